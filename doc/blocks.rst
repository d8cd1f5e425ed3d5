Blocks and ports
================

Every analog block is one subcircuit in ``spice/``. The assembly levels in
``spice/detector.sp`` (``summing_core``, ``summing``, ``detector``) and ``spice/rx_afe.sp``
(``rx_afe``, ``front_end``, ``clocks``) only wire blocks together and carry the
wire loads of the nets they route. They are included by the decks rather than
listed as cells. Supplies are always the last
two ports (``vdd vss``). Buses are written out bit by bit with bit 0 first
(``dout0`` is the earliest bit).

Front end
---------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Notes
   * - rx_pad
     - ``rxp rxn vdd vss``
     - kit ESD diodes plus written-out pad capacitance, 200 fF per side in all
   * - rx_term
     - ``rxp rxn vcm vdd vss``
     - 50 ohm rppd per side to ``vcm``, which an rppd divider with cmim
       decoupling holds at 0.83 VDD
   * - bias
     - ``nb vdd vss``
     - replica V/R reference; ``nb`` is the gate of an NMOS unit mirror
       (L and unit current stated in the block), shared by every tail and DAC
   * - ctle
     - ``inp inn outp outn nb vdd vss``
     - two source-degenerated stages, input DC-coupled from ``rx_term``

Detector
--------

A detector contains one summer, four tap DACs (h2, h3, h4, dc), the dLev
network with its own tap DAC, five code registers, a data slicer, an error
slicer, the h3 retiming latch, the h4 flip-flop (two latches) and three guard
delays. ``summing_core`` holds the summer, the five DACs, the dLev network and
the slicers, and takes each DAC's switch drive (``h2_q0`` to ``h2_qb5`` and so
on). ``summing`` puts a code register in front of each DAC. The split lets a
block bench put a held register in front of a DAC that keeps its code.
``held_register`` (``spice/held_register.sp``) is a ``code_register`` without
its flops: the same load-clock inverters on ``ld`` and the same switch drivers
for each bit, with the storage nodes ``s0`` to ``s5`` and ``sb0`` to ``sb5``
brought out. The deck ties them to the rails its code chooses, so the switch
gates are driven by the register's own transistors and only the supply stands
in for the flops. A held register has 28 devices against the 100 of a whole
one.

Where a bench moves a code within a run, the register is a whole one, loaded
through ``ld`` from code pins that the logic drives. Where it moves a code only
between operating points, the storage nodes are tied through the kit's wiring
resistance (``benches/code_tie.sp``, 1 ohm to the chosen rail and 1 Tohm to the
other). Those ties are moved with ``alter``, while a run is stopped or between
runs, since a reset would cost a parse of the kit's libraries. We move them in
a stopped run where an operating point per code from scratch needs gmin
stepping and scatters the results by the Newton tolerance (0.4 mV in the dac
bench). A quiet transient then carries the circuit to the next operating point.

.. list-table::
   :header-rows: 1

   * - Bench
     - Registers
     - Load clock
   * - dac
     - four held, h2's ties moved with ``alter`` through all 64 codes of each
       sign, each read 2 ns later
     - ``ld`` tied low
   * - offset
     - four held, the DC tap's ties moved with ``alter`` for each code read
       after the threshold search, read 0.74 ns later
     - ``ld`` tied low
   * - fbtiming
     - four held, ties of h2, h3 and h4 moved with ``alter`` between its four
       runs
     - ``ld`` tied low
   * - codestep
     - h2 and dLev whole, h3, h4 and dc held
     - ``lda`` from the divider, clocked through the clock buffer
   * - cal_feedthrough
     - dc whole, h2, h3, h4 and dLev held
     - ``lda`` from the divider, clocked through the clock buffer

In codestep and cal_feedthrough the bench clocks drive ``ckp`` and ``ckn``
through 50 ohm with 40 ps edges into ``clkbuf``, which feeds the divider as in
``rx_afe``. The blocks that these benches leave out load the clock and divider
outputs as gate capacitance plus their routes. The logic's code outputs are
sources through 4 kohm (the typical Liberty's ``sg13g2_dfrbp_1``) into 100 um of
route, launched on the rising ``clk250`` edge, so a code reaches the registers
about 330 ps after that edge at tt and is taken by the next ``lda`` edge, about
2.5 ns later. The divider starts in the state that raises ``lda`` on the ``cka``
edges at 1.5 ns and every 4 ns after, and the registers and the load latch
start from ``.ic`` on their storage nodes. The plain operating point keeps
those states, where ``optran`` did not.

The divider raises ``lda`` by gating ``cka`` itself. A NAND of ``cka`` and an
enable drives the same 8/4 um inverter as before, and the enable is high for
exactly one ``cka`` period in four. It comes from the load and logic master
latches, which are open only while ``cka`` is low, so it never moves while the
gate is open. ``lda`` therefore rises two gates after ``cka`` and is high for
about half a period. ``ldb`` is ``ckb`` gated the same way by a latch that
takes A's enable while ``ckb`` is low. Before this, ``lda`` was retimed
through a latch and two inverters and rose 0.23 ns (tt) to 0.32 ns (ss) after
``cka``.

The code that codestep loads reaches detector A's DACs some time after the
sampling edge, and the summer is read 20 ps before each sampling edge. The
table gives the figures of ``signoff sim signoff/lane.toml codestep --corner
C`` (schematic with the extracted summing node) with the retimed load (commit
613acb9, and c829a6d at ss with the same figures) and with the gated load
(commit 98d3c69). The ``code_step`` row allows at most 1 mV.

.. list-table::
   :header-rows: 1

   * - Corner and load
     - ``lda`` to the gates (``ld_to_q_ps``)
     - Gates move after the edge (``code_change_start_ps`` to ``code_change_after_edge_ps``)
     - Left before the next edge (``code_change_margin_ps``)
     - ``code_step_glitch_mv``
   * - tt, retimed
     - 235 ps
     - 432 to 523 ps
     - 477 ps
     - 0.113
   * - tt, gated
     - 237 ps
     - 304 to 396 ps
     - 604 ps
     - 0.021
   * - ss, retimed
     - 329 ps
     - 606 to 735 ps
     - 265 ps
     - 2.147
   * - ss, gated
     - 329 ps
     - 430 to 559 ps
     - 441 ps
     - 0.324
   * - ff, retimed
     - 172 ps
     - 315 to 383 ps
     - 617 ps
     - 0.008
   * - ff, gated
     - 171 ps
     - 222 to 291 ps
     - 709 ps
     - 0.007

The gated load moves the codes' edge against ``clk250``. The demux bench
(``signoff sim signoff/lane.toml demux --corner C``, four divider start states
each, schematic) gives ``ld_lead_ps`` from ``lda`` to the rising ``clk250``
edge and ``ldb_delay_ps`` from ``lda`` to ``ldb``. The row ``code_load_lead``
allows 500 to 1500 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``ld_lead_ps``, retimed (c829a6d)
     - ``ld_lead_ps``, gated (98d3c69)
     - ``ldb_delay_ps``, retimed
     - ``ldb_delay_ps``, gated
   * - tt
     - 979.6 to 981.0
     - 1108.7 to 1109.2
     - 446 to 449
     - 497 to 501
   * - ss
     - 973.4 to 975.5
     - 1153.5 to 1154.8
     - 426 to 432
     - 497 to 500
   * - ff
     - 986.3 to 987.4
     - 1079.5 to 1080.0
     - 461 to 463
     - 499 to 500

The NAND's input adds 8 fF to ``cka``, and 4 fF to ``ckb`` where B's load
slave latch went, and the clock buffer's delay (``clock_delay_ps``) grows by
1.1 ps at tt and 1.4 ps at ss. The enable's margins come from the codestep
deck on 98d3c69, probed at ``load_a_enable``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Enable high before ``cka`` rises
     - Enable low after ``cka`` falls
   * - ss
     - 175 ps
     - 237 ps
   * - ff
     - 341 ps
     - 125 ps

B's load latch takes the same enable and closes as ``ckb`` rises, which is at
most 17 ps ahead of the ``cka`` fall, so its hold margin is at least the second
column.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Notes
   * - summer
     - ``inp inn outp outn cal nb vdd vss``
     - input pair on the CTLE output, rppd loads; ``outp``/``outn`` are the
       summing node that the tap DACs also drive. With ``cal`` high the pair
       current is split evenly between the loads. The summer makes its own
       ``calb``, and cross-coupled cmim capacitors cancel the pair's
       gate-drain feedthrough while it is off
   * - tap_dac
     - ``outp outn q0 ... q5 qb0 ... qb5 sgn sgnb nb vss``
     - 6-bit offset-binary current steering into ``outp``/``outn`` with a
       cross-coupled sign switch. Bit n's current flows in ``ia`` while ``qn``
       is high and in ``ib`` while ``qbn`` is, and the sign switch takes ``ia``
       to ``outp`` while ``sgn`` is high. Code 32 is near zero. All devices are NMOS, so
       there is no ``vdd`` pin
   * - code_register
     - ``c0 ... c5 ld q0 ... q5 qb0 ... qb5 vdd vss``
     - load-clock buffer and six master-slave flops that take the code pins on
       the rising edge of ``ld`` and drive one DAC's switch gates, with a
       strong pull-up and a weak pull-down so that both switches of a bit
       conduct while it changes
   * - dlev_dac
     - ``thp thn thd vdd vss``
     - rppd pair that a tap_dac drives to set the error slicer's threshold
       (``thp``/``thn``), and the fixed common mode ``thd`` for the data
       slicer's auxiliary inputs
   * - slicer
     - ``inp inn thp thn clk q qb vdd vss``
     - StrongARM with main and auxiliary pairs, NAND SR latch. Evaluates while
       ``clk`` is high. ``q`` is high when ``inp - inn`` exceeds the threshold
       set by ``thp - thn``
   * - guard
     - ``d sp sn vdd vss``
     - inverter delay of at least 3 FO4 at ff from a decision to the
       complementary sign-switch drive ``sp`` (follows ``d``) and ``sn``
   * - dlatch
     - ``d ck ckb q qb vdd vss``
     - CMOS latch, transparent while ``ck`` is high

Clocking and demux
------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Notes
   * - clkbuf
     - ``ckp ckn cka ckab ckb ckbb vdd vss``
     - inverter chains from the clock pads to ``cka`` (detector A samples on
       its rising edge) and ``ckb`` (detector B), with complements
   * - divider
     - ``cka ckab ckb ckbb ck500 ck500b ck250 ck250b clk250 lda ldb vdd vss``
     - one /2 and /4 chain from ``cka`` for both demuxes and all code
       registers. ``lda`` is ``cka`` gated on the last ``cka`` rising edge
       before each rising edge of ``clk250``, ``ldb`` is ``ckb`` gated on the
       edge after it. Both are high for about half a period
   * - demux
     - ``da db cka ckab ckb ckbb ck500 ck500b ck250 ck250b q0 ... q7 vdd vss``
     - latch tree from one bit per detector at 1 GHz to 8 bits at 250 MHz.
       Bit 0 is the earliest, detector A on even bits. Outputs are stable
       around the falling edge of ``clk250``

Codes
-----

Each detector takes 30 code bits, named ``a_h2_0`` to ``a_h2_5``, ``a_h3_*``,
``a_h4_*``, ``a_dc_*`` and ``a_lev_*`` for detector A (``b_*`` for B). The
codes are static in the lane bench, tied to ``vdd`` or ``vss`` as the logic's
registers would hold them.

Wire loads
----------

Every net that runs between blocks carries an estimated wire load of 5 fF plus
0.2 fF/um of route, as the kit's ``cparasitic`` element in the assembly level
that routes it. The lane and the model's measurement decks use the same levels,
so they see the same loads, and a drawn block drops exactly its own.

.. list-table::
   :header-rows: 1

   * - Nets
     - Level
     - Route
     - Load
   * - ``rxp``, ``rxn``
     - ``front_end``
     - 100 um
     - 25 fF
   * - ``cp``, ``cn`` (CTLE to both summers)
     - ``front_end``
     - 120 um
     - 29 fF
   * - ``ckp``, ``ckn``
     - ``clocks``
     - 100 um
     - 25 fF
   * - ``cka``, ``ckab``, ``ckb``, ``ckbb``
     - ``clocks``
     - 200 um
     - 45 fF
   * - ``ck500``, ``ck500b``, ``ck250``, ``ck250b``
     - ``rx_afe``
     - 100 um
     - 25 fF
   * - ``lda``, ``ldb``
     - ``rx_afe``
     - 150 um
     - 35 fF
   * - ``dqa``, ``dqb``, ``eqa``, ``eqb``
     - ``rx_afe``
     - 80 um
     - 21 fF
   * - ``dout*``, ``eout*``, ``clk250``
     - ``rx_afe``
     - 100 um
     - 25 fF
   * - sign nets ``s2p`` to ``s4n``, ``d3``, ``d4``
     - ``detector``
     - 25 um
     - 10 fF
   * - ``m4``
     - ``detector``
     - 15 um
     - 8 fF
   * - ``sump``, ``sumn`` (route to the slicers)
     - ``summing_core``
     - 20 um
     - 4 fF
   * - ``thp``, ``thn``, ``thd``
     - ``summing_core``
     - 50 um
     - 15 fF
   * - ``dqb``, ``eqb`` (slicer complements)
     - ``summing_core``
     - 25 um
     - 10 fF

The summing node and the slicer are drawn, so their own wiring comes from
extraction and their schematics carry no estimate (see below). The slicer's
schematic never had one. The routes between the blocks of ``summing_core``
(summing node to the slicers, the dLev network's thresholds, the slicer
complements) stay estimated there, since the detector itself is not drawn.
The lane deck also loads the outputs with the logic's inputs (2 fF a flop, and
25 fF of clock root on ``clk250``).

``tests/test_wire_loads.py`` flattens ``rx_afe`` and lists every net with no
load. Only these may go without one: the code and ``cal`` inputs, which the
logic's registers hold static through a run, the code registers' outputs to
their DACs (``h2_q0`` and the like in ``summing``), which change only when a code
does, the bias line ``nb``, which the
bias block decouples with 1 pF, and nets that touch a single block (``vcm`` and
the unused latch complements ``d3b``, ``m4b``, ``d4b``).

Drawn summing node
------------------

``summing_node`` is detector A's summer with the current sources, steering
pairs and sign switches of its h2, h3, h4 and dc DACs. It is the one block that
is drawn. ``layout/summing_node.py`` places the kit's PCells (``SG13_dev``,
made by ``layout/devices.py`` in KLayout) with gdstk, and ``make layout`` writes
``build/layout/summing_node.gds``. Its ports carry exactly the schematic's names,
as labels on metal in the top cell.

.. image:: summing_node_layout.png
   :width: 600

The block is a stack of six unit arrays, bottom to top the h2, h3, h4 and dc
DACs and the two halves of the summer's tail. Every array has the same shape.
Two rows of units (nmos, w = 2 um, l = 1 um) face a channel of horizontal
Metal2 tracks, one per drain net, with the source rail (a substrate tie under
Metal1) on the far side of each row and a row of dummies beyond it. A dummy
column closes each end of a row, and with the dummy rows it makes a ring around
the active units. Every dummy has its gate, source and drain on vss. The
active gates of a row are joined by a poly bar along the channel, contacted to
the ``nb`` track in the centre column. To keep the drains of the two rows apart,
the lower row reaches the channel from its right stripe and the upper row from
its left.

Each DAC array holds 17 columns by 2 rows: 31 units for bits 1 to 5, and the
half units of bit 0 and of the two keep-alive sources (w = 1 um), which sit in
unit-sized slots. The order is common-centroid. Every slot is paired with its
point mirror about the array's centre, and both hold the same bit, so every bit
with an even count has its centroid exactly at the centre. The four single
units are paired with each other: bit 1 and bit 0 share the centre column, and
the two keep-alive sources mirror each other. The tail's 100 units fill two
arrays of 25 columns in the same way.

The switches of each DAC stand in a band to the right of its array, above the
channel, so that their stripes drop straight onto the tracks: the twelve
steering devices in bit order, then the sign switch. The sign switch's g1 and
g2 share one poly bar (``sgn``) and g3 and g4 another (``sgnb``), and their
drains rise to two output lines above the band. The summer's band sits on the
upper tail array in mirror order around the mission switch: split switch, load,
pair device, mission switch, pair device, load, split switch, then the calb
inverter with its pmos in its own well. Its gates and the loads' upper heads
rise to the ``inp``, ``inn``, ``cal``, ``calb`` and ``vdd`` lines.

Four vertical Metal3 buses on the right carry ``vdd``, ``sump``, ``vss`` and
``sumn``, with vss between the two outputs. ``nb`` has its own bus on the
left. The neutralisation cmims sit at the top, each over its own output bus,
and reach ``inp`` and ``inn`` through a via stack on their outer sides.
Every track and line runs only over its own vias, so a DAC's bit nodes are
short, and a DAC's tracks are 0.9 um apart (0.6 um elsewhere) because its bit
nodes move against each other at a carry. The output lines of a DAC sit two tracks apart. The upper one sees more
of the block above, so the h taps put ``sumn`` there and the dc tap ``sump``,
which makes up for the summer's ``sump`` stripes that cross more of its channel.
In the summer's channel the two outputs have ``vss`` between them and run over
the same span.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - area (bounding box)
     - 15,855 um2
     - ``signoff run signoff/summer.toml --only drc,lvs`` (``summing_node.area_um2``)
   * - wiring capacitance on ``sump``, ``sumn``
     - 54.8 fF, 52.9 fF
     - sum of the capacitors on each net in ``build/extracted/summing_node.spice``
       from ``signoff extract signoff/summer.toml`` on commit 4aafa7f, capacitance only
   * - of which between ``sump`` and ``sumn``
     - 7.7 fF
     - same run
   * - wiring capacitance on ``inp``, ``inn``
     - 8.3 fF, 9.8 fF
     - same run

The schematic estimate that the extracted wiring replaces was 13 fF a side.

Magic's extraction lists every unit and every finger as a device of its own,
644 in all against the schematic's 91, and 284 of them are dummies with all four
terminals on vss. In the lane that would add about 1,100 PSP devices to 2,712,
and each costs the same in every Newton iteration. ``make extracted`` therefore
runs ``signoff extract`` and then ``tools/merge_parallel.py``, which joins the
devices that share model, size, gate, bulk and the pair of source and drain
nets into one device with ``m`` and the group's mean junction areas, and drops
the dummies, which carry no current and no charge. Magic lists the fingers of
one device both ways round, so a device listed source for drain against its
group has its ``ad`` and ``as`` (and ``pd`` and ``ps``) swapped before they are
added. The merge then sums each net's junction area and perimeter over drains
and sources in what it writes and in Magic's netlist, and fails, writing
nothing, when any net differs; only ``vss``, the net of the dropped dummies,
may lose exactly their share. Every capacitor is kept. The
merged netlist holds 104 devices, and both configurations simulate it through
their ``extracted`` key, so signoff's LVS and extraction checks judge it
against the schematic and Magic's capacitance.
signoff/summer.toml judges DRC, LVS and extraction of this block, and a planted
slip in the script (``tests/faults/h3_sign_outputs_crossed.patch``, two outputs
of the h3 sign switch crossed) must fail its LVS.

It also judges one row on the extracted block, the DAC full scale, from
``benches/dac.sp``. The bench lists ``summing_node`` as its only cell, so
signoff judges the row on the extraction. Around the block it holds schematic
fixtures that the deck includes itself: the bias block (``spice/bias.sp``,
which sets ``nb`` and follows the loads' rppd) and a held code register in front
of each of the four DACs (``spice/held_register.sp``, h2 stepped through all 64
codes for each sign, h3, h4 and dc held at code 32). Their kit devices are the
ones signoff notes as in no layout. The lane's configuration runs the same
deck with the same single cell for its rows ``dac_full_scale``,
``dac_monotonic`` and ``dac_full_scale_temps``; there ``bias`` is a schematic
cell of the configuration, so signoff reports those rows on the schematic.

Drawn slicer
------------

One drawn ``slicer`` serves the data and error slicers of both detectors.
``layout/slicer.py`` takes the kit's PCells as the summing node's script does
and places them by hand about a vertical axis, and ``make layout`` writes
``build/layout/slicer.gds``. The inputs ``inp``, ``inn``, ``thp``, ``thn`` and
``clk`` leave at the bottom edge on Metal3, ``q`` and ``qb`` at the top, and
``vdd`` and ``vss`` run as Metal3 straps up both sides, tying the rails
together. The device sizes sit in one table at the top of the script.

.. image:: slicer_layout.png
   :width: 300

Bottom to top, the cell holds the two tails (``xmt`` left, ``xmta`` right),
the input channel, one row with both pairs, the ``fn``/``fp`` channel, the
latch nmos with the ``fn``/``fp`` equaliser ``xmeqf`` between its halves in a
well of its own, the ``on``/``op`` channel, the pmos row (the ``on``/``op``
equaliser ``xmeq`` on the axis, the latch pmos, the ``on``/``op`` reset
``xm7``/``xm8`` and the ``fn``/``fp`` reset ``xm9``/``xm10``), the clock channel,
the vdd tap rail and the SR stage. Each row faces a channel of horizontal
Metal2 tracks, and the contacts drop onto them on Metal1.

Each pair is split into single fingers of 2 um. From the dummy inwards each
half of the row holds ``xm1``, ``xm2a``, ``xm2`` and ``xm1a``, so both pairs are
A B B A about the axis, with a shorted dummy at each end of the row, and the
``fn`` drains (``xm1``, ``xm1a``) have the same centroid as the ``fp`` drains.
``xm1``'s drain faces inward, so the dummy beside it meets a source. All pair
drains face the ``fn``/``fp`` channel, the latch's sources drop onto it from
above, and the ``fn``/``fp`` reset drops past the latch onto it. Every device
off the axis has its mirror image on the other side, with the mirror net
(``on`` for ``op``, ``sm`` for ``sa``, ``sb`` for ``rb``, ``q`` for ``qb``).

``on`` and ``op`` swap tracks at the axis (``on`` on the lower track left of
it and on the upper one right of it), so each sees on its own side what the
other sees on the other, and ``op`` passes the crossing in Metal1. The clock
comes up a spine on the axis to ``xmeqf``'s gate, with branches to both tails
along the input channel and two mirrored risers outside the ``on``/``op``
tracks to the pmos row, so neither ``on`` nor ``op`` crosses it. In the SR
stage each output driver takes its gates from its own side (``xm15`` from
``sbb`` and ``xm18`` from ``sb``, mirrored by ``xm17`` and ``xm16``), so only ``q``
and ``qb`` cross the axis. The drivers' pmos and nmos sit one stripe apart
because their drains differ, and each inverter joins its two gates with one
poly strip across the channel. ``on`` and ``op`` rise to the SR stage on
mirrored Metal3 risers.

``fn``/``fp``, ``inp``/``inn`` and ``thp``/``thn`` lie on neighbouring tracks,
and each wire of one runs on to the farther of the two, so both nets of a pair
carry the same drawn length. ``on`` and ``op`` get the same by the crossover
(the shorter one's upper track runs on at its outer end).
``tests/test_slicer_layout.py`` checks the lengths, the mirror positions, the
A B B A order and the schematic's widths.

Magic lists 48 devices (every finger, and the 2 dummies), which
``tools/merge_parallel.py`` merges into the schematic's 32.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - area (bounding box)
     - 540 um2 (540.46, ``slicer.area_um2``)
   * - wiring capacitance on ``fn``, ``fp``
     - 5.78 fF, 5.74 fF (2.26 fF of it between them)
   * - wiring capacitance on ``on``, ``op``
     - 5.97 fF, 5.99 fF (1.97 fF between them)
   * - wiring capacitance on ``sb``, ``rb`` and ``sbb``, ``rbb``
     - 3.07 fF, 3.08 fF and 2.88 fF, 2.95 fF
   * - wiring capacitance on ``q``, ``qb``
     - 6.84 fF, 6.83 fF
   * - wiring capacitance on ``inp``, ``inn`` and ``thp``, ``thn``
     - 5.93 fF, 5.98 fF and 4.95 fF, 4.86 fF
   * - wiring capacitance on the tails ``sm``, ``sa``
     - 10.70 fF, 9.18 fF
   * - clock to ``on``, ``op``
     - 0.332 fF, 0.319 fF
   * - total wiring capacitance
     - 86.0 fF

The capacitances are the sums of the capacitors on each net in
``build/extracted/slicer_merged.spice`` from ``make extracted`` on commit
9381229, capacitance only, and the area is ``slicer.area_um2`` of
``signoff run signoff/slicer.toml --only drc,lvs,pex`` on the same commit
(not of a whole run: the whole run on it was cut off), where DRC finds no
violation and LVS matches 32 devices and 9 ports. signoff/slicer.toml judges DRC, LVS and extraction of the cell,
and a planted slip in the script (``tests/faults/slicer_aux_drains_crossed.patch``,
the auxiliary pair's drains crossed) must fail its LVS.

The tails are not balanced yet: ``sm`` carries 1.5 fF more than ``sa``, of
which 1.1 fF is to vss and the rest to the input gates (``sm`` 0.91 and 0.86 fF
to ``inp`` and ``inn``, ``sa`` 0.21 and 0.57 fF). One attempt balanced them
(sm 10.45 fF, sa 10.34 fF: the dummies' inner stripes ended on the nearest
shield, and ``sa`` ran on past the pair row beside its shield); DRC and LVS
passed, but the lane bench at ss (``signoff sim``) then stopped at the error
slicer's threshold at dLev code 56, whose ramp window no longer held the
crossing, so the drawing went back to 9381229's (design notes, balanced slicer
tails). With the tails unbalanced, the error slicer's threshold follows a
moving summer a few millivolts differently from a static one (see the
pending row on the error bits at ss).

A copy of the resolve bench's deck with a 50 mV step in place of 1 mV gives
these figures on the same commit (``signoff sim`` of one bench, schematic
against extraction; clock-to-q to ``q`` at VDD/2, resolution until ``on``
and ``op`` are VDD/2 apart):

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extraction
   * - clock-to-q, 50 mV, ss
     - 314 ps
     - 358 ps
   * - resolution, 50 mV, ss
     - 140 ps
     - 177 ps
   * - clock-to-q, 50 mV, tt
     - 226 ps
     - 253 ps
   * - resolution, 50 mV, tt
     - 103 ps
     - 126 ps
