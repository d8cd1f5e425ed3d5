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
block bench hold a DAC still without simulating its register, and the drawn
summing node will replace part of ``summing_core`` while the registers stay
schematic. The offset, fbtiming and cal_feedthrough benches and the dac
bench's idle DACs drive the switch gates from ``benches/held_code.sp``, a
source for each pin through the register driver's output resistance, and so
cost about a third to a half of the CPU time they took with the registers. Benches
that load a code keep the register.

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
       registers. ``lda`` rises on the last ``cka`` rising edge before each
       rising edge of ``clk250``, ``ldb`` rises on the ``ckb`` edge after it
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
   * - ``sump``, ``sumn``
     - ``summing_core``
     - 60 um
     - 17 fF
   * - ``thp``, ``thn``, ``thd``
     - ``summing_core``
     - 50 um
     - 15 fF
   * - ``dqb``, ``eqb`` (slicer complements)
     - ``summing_core``
     - 25 um
     - 10 fF

The summing node's own loads (``sump``, ``sumn``) sit in ``summing_core``, part
of which the drawn summing node will replace. Note that the threshold and
slicer-complement loads sit there too, since the dLev network and the slicers
are still inside ``summing_core``, and they must stay when the drawn block comes in.
The lane deck also loads the outputs with the logic's inputs (2 fF a flop, and
25 fF of clock root on ``clk250``).

``tests/test_wire_loads.py`` flattens ``rx_afe`` and lists every net with no
load. Only these may go without one: the code and ``cal`` inputs, which the
logic's registers hold static through a run, the code registers' outputs to
their DACs (``h2_q0`` and the like in ``summing``), which change only when a code
does, the bias line ``nb``, which the
bias block decouples with 1 pF, and nets that touch a single block (``vcm`` and
the unused latch complements ``d3b``, ``m4b``, ``d4b``).
