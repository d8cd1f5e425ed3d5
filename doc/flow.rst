Logic flow
==========

``rx_digital`` goes from RTL to a routed block through the stock
OpenROAD-flow-scripts flow in ``$FLOW_HOME`` with the ihp-sg13g2 platform.
``flow/run.sh`` runs the flow's make with ``DESIGN_CONFIG`` set to
``flow/config.mk`` and every output under ``build/flow`` (or the folder that
signoff gives the bench). Nothing is copied from the flow or written into it.
The bench ``flow`` (``benches/flow.py``, also ``make flow``) runs the script
and then times the routed block (``6_final.odb`` with the flow's extracted
``6_final.spef``) in one OpenROAD session per Liberty corner (slow, typical
and fast), as sign-off does, reading ``flow/rx_digital.sdc``. Each session
times the block at the clk250 periods of the three modes, 4 ns, 3.2 ns and
2.5 ns, one after the other. Only the 4 ns figures at the slow and fast
corners are rows. ``make flow-picture`` draws ``doc/flow_layout.png`` from
``6_final.gds``.

.. image:: flow_layout.png
   :width: 600

The picture is the routed block of commit f949ce7 (run 3 under CPU time).

Constraints
-----------

The SDC is read by the flow and, with ``::clock_tree_built`` set, by the
bench's timing sessions. Before the tree is built the clock is ideal and
``word_clk`` is held close to clk250 like the other outputs. After the tree
the flow reads the SDC again in ``flow/post_cts.tcl``, so the port budgets
count the real tree, and repairs timing against it.

.. list-table::
   :header-rows: 1

   * - Item
     - Constraint
     - Why
   * - ``clk250``
     - 4 ns, propagated after the tree, uncertainty 0.1 ns setup and
       0.05 ns hold
     - the divider's 250 MHz clock
   * - derate
     - 0.95 early and 1.05 late on cell and net delays
     - on-chip variation
   * - ``dout``, ``eout``
     - input delay 0.05 to 0.35 ns after the rising edge
     - the demux changes them 73 to 250 ps after clk250 rises (demux
       testbench at ss and ff, all four divider starts), plus 0.1 ns of route.
       The logic captures them on the falling edge
   * - ``code_a``
     - output delay -max 1.7 ns, -min 0.3 ns at 4 ns
     - loaded by ``lda``, which rises 0.5 to 1.5 ns before the next rising
       clk250 edge, with 0.2 ns of setup and hold for the code register
   * - ``code_b``
     - output delay -max 1.3 ns, -min -0.2 ns at 4 ns
     - loaded by ``ldb``, 0.4 to 0.5 ns after ``lda`` (426 to 461 ps in the
       demux testbench)
   * - ``cal``
     - -max 1.7 ns, -min -0.2 ns
     - steers the summer with the codes, so it keeps both windows
   * - ``word``
     - against the generated clock ``word_clk`` on its port, -max 1.0 ns,
       -min -1.0 ns, hold multicycle 1
     - a user captures ``word`` on the rising edge of ``word_clk``
   * - ``reg_addr``, ``reg_wdata``, ``reg_we``
     - input delay 0.2 to 0.8 ns
     - register port on clk250
   * - ``reg_rdata``, ``trained``, ``failed``
     - output delay -max 0.8 ns, -min 0 ns
     - register port and status on clk250
   * - ``rst_n``
     - ``set_max_delay -ignore_clock_latency`` 2 ns and no hold check
     - asserted asynchronously, released through the synchroniser
   * - load and drive
     - 30 fF on every output, ``sg13g2_buf_4`` on the inputs and
       ``sg13g2_buf_8`` on ``clk250``
     - about 100 um of route and a gate on each side

Code outputs (second review S1)
  The codes leave from flops on a rising clk250 edge at the logic's own clock
  pins, so the launch includes the clock tree, and the output delays count
  from clk250 at the divider, which is where ``lda`` and ``ldb`` are timed. The
  divider raises ``lda`` on the last cka edge before the next rising clk250
  edge, 500 to 1500 ps ahead of it (our own row ``code_load_lead``, 1080 to
  1155 ps in the demux testbench at ff and ss on commit 98d3c69). A code must
  therefore settle 1.5 ns plus the register's 0.2 ns of setup before the next
  edge. ``ldb`` comes up to 0.5 ns after ``lda`` and can reach the next rising
  edge, so ``code_b`` and ``cal`` must hold for 0.2 ns after the edge that
  launches them. The 0.2 ns covers two inverter delays from ``ld`` to the code
  register's switch clocks at ss, and the route.

Forwarded word clock (second review S3)
  ``word_clk`` is a register toggling on every rising clk250 edge, and
  ``word`` changes on the edges where ``word_clk`` falls. The SDC makes
  ``word_clk`` a generated clock (divide by 2) on its output port, so
  ``word`` is timed against the clock as it leaves the block, with the tree
  and both output buffers in it. Setup then checks the change against the
  next rising ``word_clk`` edge, one clk250 period later, which is the real
  relation. The default hold check would compare a change against the rising
  ``word_clk`` edge on the same clk250 edge, which never happens, so a hold
  multicycle of one clk250 period moves it to the rising edge before the
  change. Both together hold ``word`` within a window around the falling
  edge of ``word_clk``.

Other clock periods
  The SDC takes the period from ``::clk250_period`` and is 4 ns when it is
  not set, so the flow always builds the block for 2 Gb/s. ``lda`` comes on a
  ``cka`` edge and ``ldb`` on the ``ckb`` edge after it, so we scale their
  window with the period. ``lda`` leads the next rising edge by an eighth to
  three eighths of a period, and ``ldb`` follows ``lda`` by a tenth to an
  eighth. The code register's 0.2 ns of setup and hold stays. The demux
  words' input delays, the register port, the ``word`` window, the reset
  bound and the uncertainty are delays of circuits and routes and stay too.
  The falling-edge capture moves with the clock by itself.

  .. list-table::
     :header-rows: 1

     * - Output delay (ns)
       - 4 ns
       - 3.2 ns
       - 2.5 ns
     * - ``code_a``, ``cal`` -max
       - 1.7
       - 1.4
       - 1.1375
     * - ``code_a`` -min
       - 0.3
       - 0.2
       - 0.1125
     * - ``code_b`` -max
       - 1.3
       - 1.08
       - 0.8875
     * - ``code_b``, ``cal`` -min
       - -0.2
       - -0.2
       - -0.2

  Sourcing the SDC again replaces each of its constraints, so one session
  can time the periods in turn. A fresh session for 3.2 ns alone and for
  2.5 ns alone gave the same slack to the last digit at all three corners. The bench keeps one Liberty corner a session, because with
  several loaded the latency of the generated ``word_clk`` mixes them.

Demux words on the falling edge
  The logic captures ``dout`` and ``eout`` on the falling edge, half a period
  clear of their change on either side, and retimes them on the next rising
  edge before any logic sees them. Without the retiming flops the counters'
  update logic had only the half period after the capture, and the first run
  of the flow missed setup by 2.0 ns at the slow corner. The flops cost one
  word of latency in every loop, so five words are discarded after the level
  sign changes instead of four (see the logic notes).

Settings
--------

These differ from the platform's defaults.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Why
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``
     - reads the SystemVerilog as the logic bench's Yosys check does
   * - ``CORNERS``
     - ``slow fast`` with ``SLOW_LIB_FILES`` and ``FAST_LIB_FILES``
     - the stock flow repairs one corner otherwise
   * - ``SETUP_SLACK_MARGIN``, ``HOLD_SLACK_MARGIN``
     - 0.05 ns and 0.05 ns, and 0.25 ns of setup margin in the repair after
       the tree
     - the repair on global routing's estimate, which read 0.2 ns worse than
       the routed block, is left out (``SKIP_INCREMENTAL_REPAIR``)
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - the SDC is read again after the tree, then timing is repaired and the
       placement legalised
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 200 um
     - Liberty's fanout limit of 8 binds the clock tree too, and the longer
       distance leaves one buffer less in the tree
   * - ``CORE_UTILIZATION``, ``CORE_MARGIN``, ``PLACE_DENSITY``
     - 65 %, 20 um, 0.7
     - short wires, and the power ring needs 20 um outside the core. At 55 %
       and 0.62 the slow corner missed setup (see CPU time below)
   * - ``MAKE_TRACKS``, ``FASTROUTE_TCL``
     - tracks 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer
       adjustment 0.3, and 0.5 on Metal2
     - the platform's tracks miss the cells' grid, and global routes kept off
       Metal2 leave it to the pins, where detailed routing's first pass
       leaves most of its violations
   * - ``NUM_CORES``, ``OR_SEED``
     - 2, 1
     - two threads cost the least CPU time, and every count tried (2, 3, 4
       and 8) gave the same figures. The router's seed is fixed so that a run
       can be repeated
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1 sg13g2_fill_2``
     - no decap cells
   * - ``SKIP_REPORT_METRICS``, ``PWR_NETS_VOLTAGES``, ``GND_NETS_VOLTAGES``
     - 1, empty, empty
     - the flow's own metrics reports and drop analysis are left out for CPU
       time

Timing closure
--------------

The slow Liberty corner (1.08 V, 125 C) binds. The counters' update logic
(the votes of four samples, the comparison and the saturating step) is about
13 gates deep, and at the slow corner each costs 0.15 to 0.35 ns with its
wires, against a 4 ns period less 0.35 ns of clock-to-output, 0.2 ns of setup
and 0.1 ns of uncertainty. Each run below is the whole flow and the bench's
timing at the slow corner.

.. list-table::
   :header-rows: 1

   * - Change
     - Worst setup slack at slow
   * - demux words captured on the falling edge and used by the counters on
       the next rising edge, as first written
     - -2.04 ns after the tree, not routed
   * - demux words taken from the ports on the rising edge, their inputs
       padded for hold (commit 26fdc38)
     - -0.27 ns
   * - counters' next values, the checker's sum and the register read made
       shallower, 0.25 ns of setup margin after the tree, no repair on global
       routing's estimate
     - -0.14 ns
   * - a registered copy of s and of the discard flag for each detector, denser
       placement (commit 14af882)
     - -0.13 ns
   * - history pairs of the checker XORed a word ahead, hold padded with
       buffers instead of delay gates
     - -0.06 ns
   * - hold margin 0.02 ns instead of 0.05 ns (commit a065e6f)
     - -0.022 ns
   * - clock tree buffers 200 um apart instead of 100 um (commit ef4cd54)
     - -0.007 ns
   * - falling-edge capture again with rising-edge retiming flops, hold margin
       0.05 ns, utilisation 50% and density 0.6 (commit 2e93869 with the
       retiming)
     - -0.168 ns
   * - the checker's count of wrong bits registered before it is added, and
       the repair after the tree without buffering moves
     - -0.062 ns
   * - the registered count, buffering moves kept, utilisation 65% and
       density 0.7 (commit 909a275)
     - +0.014 ns

With the ports taken on the rising edge, their hold padding of about the
clock tree's latency (0.71 ns at slow) sat in front of the counters' logic on
the critical paths. The retiming flops take that padding away, since half a
period separates the capture from the demux's change on either side. The
worst paths now run from the registered discard flag through the votes into
the DC counters, and the checker's error count, which had 14 buffers in a
row from the repair's buffering on its critical net, is a word behind. The
last two runs at utilisation 65% gave the same figures to the last digit with
two and three flow threads, so the result does not follow the thread count.

Results
-------

The bench ``flow`` run by hand (``python3 benches/flow.py`` with its own
output folder) on commit f949ce7 gave the figures below. They come from the
routed logic's static timing with its extracted parasitics, one Liberty
corner a session. ``signoff sim signoff/lane.toml flow --corner tt -j 2`` on
commit 8c8edd8 repeated every figure to the last digit and judged the six
rows met. The bench was not run in a whole run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - ``route_violations``
     - 0
     - ``flow_violations``, at most 0
   * - ``derate_pct``
     - 5.0
     - ``flow_derate``, at least 5
   * - ``setup_slack_slow_ns``
     - 0.0441
     - ``setup_slow``, at least 0
   * - ``hold_slack_slow_ns``
     - 0.0443
     - ``hold_slow``, at least 0
   * - ``setup_slack_fast_ns``
     - 1.3053
     - ``setup_fast``, at least 0
   * - ``hold_slack_fast_ns``
     - 0.0676
     - ``hold_fast``, at least 0
   * - ``cells``
     - 5,071 standard cells, fill and taps left out
     -
   * - ``cell_area_um2``
     - 72,073 um2 in a core of 96,856 um2
     -

The slow corner's setup slack is 44 ps, so small changes to the logic or the
flow's settings can take it below zero, as the runs above and below show. The flow's
own DRC (``make drc``) and ``make lvs`` were not run, the latter because it
fails as installed. Metal fill and the flow's drop analysis were left out
too. The SPEF is the flow's single OpenRCX extraction, which every corner
reads.

Faster modes
~~~~~~~~~~~~

The same run timed the block at the other modes' periods. These are printed
figures, not rows (for example ``setup_slack_slow_3p2_ns``). Slack is in ns.

.. list-table::
   :header-rows: 1

   * - Period
     - Corner
     - Setup slack
     - Hold slack
   * - 4 ns
     - typical
     - 0.8692
     - 0.0555
   * - 3.2 ns
     - slow
     - -0.7559
     - 0.0443
   * - 3.2 ns
     - typical
     - 0.1020
     - 0.0555
   * - 3.2 ns
     - fast
     - 0.5726
     - 0.0676
   * - 2.5 ns
     - slow
     - -1.4559
     - 0.0443
   * - 2.5 ns
     - typical
     - -0.5980
     - 0.0555
   * - 2.5 ns
     - fast
     - -0.1274
     - 0.0676

At 3.2 ns the logic closes at the typical and fast corners and misses setup
by 0.76 ns at the slow corner, on 169 endpoints. The worst are the DC
counters' next values (``detectors[0].dc_trim``), the same paths that bind
at 4 ns, followed by the register read to ``reg_rdata`` (-0.74 ns), the
code flops and the sequencer. Hold does not depend on the period and stays
met. At 2.5 ns the logic misses at every corner, and at the fast corner only
the 15 ``reg_rdata`` outputs miss, because their 0.8 ns output delay takes a
third of the period. The 2.5 Gb/s mode therefore needs the logic pipelined for 3.2 ns
before it can hold at the slow corner.

CPU time
--------

Detailed routing is most of the flow's CPU time. Its first pass leaves well
over a thousand spacing and short violations, nearly all on Metal2 where the
cells' pins are reached. The next two passes take about as long as the first
whatever the count, and only the fourth, which repairs what is left, follows
the count. Each run below is the whole bench on this machine, one flow at a
time, while other work held the load average between 6 and 37 on its 8
cores. The CPU seconds are user plus system of the flow's make, and of its
detailed routing step in parentheses. Under that load run 2 took 1.8 to 2
times the CPU seconds that the same routed block took on an idle machine, so
we compare runs by their violations and passes first.

.. list-table::
   :header-rows: 1

   * - Run
     - Settings
     - Route violations after each pass
     - CPU minutes of the first four passes
     - Flow CPU s
     - Setup and hold slack at slow, ns
   * - 1 (commit 064f45b with these settings)
     - 55 %, density 0.62, Metal2 adjustment 0.3
     - 1,726, 785, 667, 15, 0, then 7 and 0 in a second routing after one
       antenna diode
     - 8.2, 6.9, 8.6, 3.0
     - about 2,655 (2,204)
     - -0.0979, 0.0952
   * - 2 (commit 3fc4f70)
     - 65 %, density 0.7, Metal2 adjustment 0.3
     - 1,807, 846, 826, 2, 0
     - 13.5, 9.6, 8.8, 2.2
     - 2,636 (2,220)
     - 0.0143, 0.0479
   * - 3 (commit f949ce7)
     - 65 %, density 0.7, Metal2 adjustment 0.5
     - 1,388, 638, 533, 3, 0
     - 6.8, 6.7, 6.3, 1.8
     - 1,852 (1,476)
     - 0.0441, 0.0443
   * - 4 (commit 8c8edd8, through ``signoff sim``)
     - as run 3
     - as run 3
     - not read
     - 1,985 (1,569)
     - as run 3

Every run had two threads and the router's seed 1. Run 2 gave the same
figures as the earlier runs with four threads and no fixed seed, and its
first pass left the same 1,807 violations as the whole run on 29f61e4.

The lower utilisation of run 1 left only 4 % fewer violations after the
first pass. It gave a core 18 % larger with longer wires, missed setup at the
slow corner by 98 ps, and left one antenna violation whose diode cost a
second pin access and routing (about 390 CPU seconds). A lower density is
therefore not the way to fewer violations in this block. Run 3 keeps run 2's
placement, which came out the same to the repair's last figure, and only
raises the global router's adjustment on Metal2, so global routes move to
Metal4 (demand 2,026 against 1,078) and Metal2's drops by 11 %. The first
pass then left 23 % fewer violations and every pass after it fewer too, and
the slow corner's setup slack grew by 30 ps. We keep run 3. It also took the
fewest CPU seconds and 22 minutes of wall time against 45 for run 2, though
the load differed between the runs, so that saving is not proven by these
runs alone. Run 4 repeated run 3 with the same seed and gave the same
violations after every pass and the same figures, in 18 minutes.

Two threads are the cheapest count. On an idle machine the flow took 1,330
to 1,450 CPU seconds with two or three threads and 1,809 with eight, and the
whole run on a fresh clone of commit 29f61e4 spent 3,221 on the flow with four
threads (detailed routing alone 2,483). The thread count is fixed at two in
``flow/config.mk``, so the flow takes the same two threads on a 2-core CI
machine and on a larger one. The whole run was not repeated with these
settings, so its CPU time against commit 29f61e4 is not measured here. The
repair on global routing's estimate (360 CPU seconds in the first run), the
flow's metrics reports and its drop analysis are left out.
