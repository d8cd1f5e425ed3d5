Design notes
============

Each entry is a design failure met while building the lane, with its cause and
the fix that went in. Figures are from schematic simulation in ngspice.

Front end
---------

Bias reference on the wrong tap
  The replica first took its reference from the 2/3 VDD tap of its divider,
  so the replica device sat at a VDS of 0.8 V. Channel-length modulation at
  L = 1 um then made a unit mirrored into a tail at 0.4 V carry 4.2 uA where
  5 uA was meant. The reference now comes from the VDD/3 tap, so the replica
  sits near 0.4 V like the tails, and the unit is 10.0 uA at tt.

First CTLE peaked too high
  The first cut used 0.4 and 0.8 mA a side with moderate degeneration in both
  stages. It gave 15.3 dB at tt but peaked at 1.76 GHz, and only 13.8 dB with
  a 2.05 GHz peak at ff. Moving the peak down with more Cs pushed the boost to
  about 20 dB. Stage 1 now runs at less current with a 1 kohm load, so its
  output pole sits near the stage 2 input, and the two zeros are split to
  53 MHz and 660 MHz.

Stage 2 input pair out of saturation
  With light degeneration in stage 1 (800 ohm), a DC input of 400 mV moved
  stage 1's output far enough to lift the stage 2 gate above its drain,
  giving -24 mV of margin at ff. The degeneration moved into stage 1
  (3 kohm), stage 2 stays light (300 ohm) and the output common mode rose to
  0.88 V. The least margin is now 80 mV, at ss.

Summer and tap DAC
------------------

Operating point of the tap DAC registers
  With the bias and two or more tap DACs in one deck, Newton's method gave
  NaNs and gmin stepping failed. Source stepping took 20 to 30 s a run. The
  block benches now start each register from ``.ic`` on its q and qb and find
  the operating point with ``optran`` (about 3 s).

Switch gates held by a weak keeper
  The first register held the switch gates on its slave node, so clock and
  code-pin edges moved them by 60 mV and put 1 mV of ripple on the summing
  node. The register now stores on an internal node and drives the switch
  gates through inverters.

Break-before-make in the bit switches
  When a bit changed, both of its switches were briefly off and bit 5's source
  node fell from 0.49 to 0.21 V, a 36 mV glitch with 600 ps of recovery. The
  drivers now pull up strongly and down weakly, so both switches conduct
  briefly.

Idle side of the sign switch
  At code 0 or 63 one side of the sign switch carried no current and floated
  up, and the next code change took nanoseconds to pull it down. A 5 uA
  keep-alive source now holds each side.

Full scale at ss
  With half-width unit sources and small switches the full scale at ss was
  77.8 mV, under the 80 mV row. Bits 1 to 5 are now copies of the bias unit and
  the switches are twice as wide; the ss full scale is 87 mV.

Data slicer threshold pumped up
  A capacitor on ``thd`` let the data slicer's kickback hold it 13 to 15 mV
  above its static value at the sampling edges. The capacitor was removed, so
  ``thd`` recovers before each edge, within 3 mV of ``thp`` and ``thn``.

CTLE against the real channel
-----------------------------

Front end far too hot
  The first lane measurement at tt gave a pulse cursor of 540 mV at the summer
  output, because the CTLE's gain at 1 GHz was about +10 dB and the summer
  adds 1.5. The summer swings only 310 mV and its pair is linear to about
  120 mV at its input, so it clipped, and the post-cursors h2 to h5 were
  negative because the 53 MHz zero over-equalised the mid band. The CTLE was
  retuned to a DC gain of -13.5 dB and +0.2 dB at 1 GHz (boost 13.7 dB at
  tt), with its low zero moved to 92 MHz. The cursor is now 144 mV at tt.

Stage 1 clipped on long runs
  A lightly degenerated stage 1 (600 to 700 ohm) had a linear range of about
  0.26 V, below the 0.345 V the pads reach on long PRBS runs, and compressed
  14.5%. Stage 1 now has 3.15 kohm of degeneration and 0.67 V of range.

CTLE compressed on edges
  With the low zero in stage 1, the pad's edges met an undegenerated pair and
  the CTLE ran 3.6% low at the sampling instants in transient, although the
  ac and DC checks passed. The zeros were swapped between the stages: stage 1
  bypasses its degeneration only above 1 GHz and stage 2 carries the 92 MHz
  zero. The CTLE is now within 0.6% of linear.

Output common mode high
  Loads sized from ideal 10 uA units gave 0.870 V, because the L = 1 um tails
  at a lower VDS carry about 6% less than the bias replica. The loads were
  trimmed in simulation to 0.852 V.

Lane bench
----------

Eye read at the wrong instants
  The first lane run at tt gave no bit errors and an eye of -888 mV. The
  bench took each bit's sampling edge as the first clock edge after the bit
  left the source, 11 ns too early, since the channel's delay was left out.
  Each bit's instant is now the slicer clock edge nearest its planned arrival
  (launch plus the model's sampling instant), which gave 171 mV on the same
  waveforms.

Lane too slow to simulate
  The first frontend step run took 16 minutes for 30 ns of ``rx_afe``. ngspice
  spent 93% of its time loading the PSP models of about 2,000 transistors
  (34 ms an iteration), and the operating point alone took 75 s because gmin
  and source stepping fail on the code registers. The decks now use KLU, a
  20 ps largest step in place of 5 ps, and start every code register from
  ``.ic``; the measurement decks also find their operating point by
  ``optran``. The lane deck cannot, because the transient operating point
  fails with the channel's T lines. A 344-bit lane still takes about 30
  minutes at tt, about 5 s a bit.

Front end clipped the summer
  See the CTLE notes above: the first CTLE drove a 540 mV cursor into the
  summer.

Transient operating point lost at a slicer revision
  After the slicer's last revision the frontend deck's transient operating
  point (``optran``) ended in NaNs in the error slicer, and the lane bench
  stopped at tt. The measurement decks now fall back to gmin and source
  stepping when the transient operating point fails, which converges with the
  registers held by ``.ic``.

Slicer decision read too early
  In the whole sign-off run on commit ad2810b the lane bench stopped at tt and
  ss: the summing-node measurement read the data slicer 225 ps after its edge,
  and on the fine ramp through its threshold the slicer had not resolved yet
  (0.92 V at tt). A slicer near its threshold resolves slowly, so each
  decision is now read 800 ps after its edge, just before the next one.

Error-threshold ramps beyond the summer's swing at ss
  In ``signoff sim signoff/lane.toml lane --corner ss`` on commit 06ad2c5 the
  bench stopped: the error slicer at dLev code 56 never changed on its ramp.
  At ss the front end compresses and the summer reaches only about 175 mV on
  that ramp, while code 56 puts the error threshold near -170 mV. The ramps
  now run at dLev codes 16 and 40 (about +110 and -55 mV at ss), inside the
  swing and either side of the codes the data level needs (12 to 15).

Offset and feedback-timing samples stopped at ff
  In the whole run on commit ad2810b three offset samples at ff stopped with
  a collapsed time step just after a clock edge ("Timestep too small" at the
  bias node), so the offset row had no value. Both benches now integrate with
  Gear. ``signoff sim ... offset --corner ff`` then gave all 30 samples (worst
  residual 3.84 mV) and fbtiming at ff met its rows. In the whole run on
  commit 45e7520 one offset sample at tt (sample 10) still stopped the same
  way, 155 ps after a clock edge, at the bias divider's node; every other row
  of that run was met. Rerun alone, the sample stopped again with Gear and
  50 ps, and also with 40 Newton iterations a step or a 1 TOhm shunt on every
  node; with the largest step cut to 20 ps (as in the lane decks) it ran
  through, at the same CPU time, with a residual of 1.34 mV. The offset bench
  now steps at most 20 ps.

Operating points by gmin stepping
  Every lane and measurement deck spent one to four minutes on its operating
  point: gmin stepping fails on this netlist after about 2000 iterations
  before source stepping takes over. Source stepping alone (``option
  gminsteps=0``) needs about 150 iterations and gives the same solution to
  every printed digit (lane deck at ff, both solutions printed and compared).
  The decks now go straight to it, and fall back to ngspice's default order if
  it fails.

Lane and model disagreed by 18 to 21%
  The deterministic model over-estimated the transistor eye by 18% at ff and
  21% at tt, on every bit alike: a line fitted through the 136 samples of
  detector A at ff gave transistor = 0.875 model + 2 mV, with 3.6 mV rms left.
  Two effects were missing, each read from the summing-node decks rather than
  fitted to the lane. First, the slicers' input pairs take charge from the
  summer as they turn on, so any static signal dips at the sampling instant,
  to 0.918 of its value 50 ps before the edge at ff (the tap swing of codes 0
  and 63); the pulse response came from a run with the clocks stopped.
  Second, the front end compresses at the lane's levels (0.95 of the
  small-signal line at 150 mV at ff, read on the error-threshold ramp). The
  model now scales the pulse by the first and passes the channel's part of
  each sample through the second. Recomputed on the saved waveforms and decks
  of the ff lane in the whole run on commit ad2810b, with that run's codes,
  this gives 234.4 mV against 239.7 mV on transistors (2.2%). The dip itself costs the
  receiver about 8% of its eye; a buffer between summer and slicers would win
  it back at the cost of its power, and is not in this cut. In the schematic
  lane runs of ``signoff sim`` on commit 7171b40 the ratio read 0.91 at tt,
  0.96 at ss and 0.92 at ff.

Lane too slow for a 30-minute CI
  At 4.5 to 6 CPU seconds a simulated bit (2,591 transistors, 1,850 of them in
  the code registers and the demuxes), one 344-bit lane took about 36 minutes
  a corner, and the whole sign-off run 51 minutes. The lane now runs as two
  parallel runs over successive parts of the pattern, with the clocks started
  as the eighth bit reaches the slicers; the offset bench reads 4 decisions
  (was 6) near its trim code and halves the injected differential five times
  (was six), and the demux bench reads 5 words (was 8) in each start state.
  Each run then held 40 settling bits and was rounded up to whole words, 216
  bits with the nominal channel. Since commit a2b2110 a run holds 24 settling
  bits, the model's cursor span, with the clocks started as the sixteenth bit
  reaches the slicers and no spare word, which made 196 bits with the
  channel's 11 ns then (197 in the whole run on commit 60d3d76).

Error thresholds read at the clock edge
  With the model's sampling dip in place the tt lane
  (``signoff sim signoff/lane.toml lane --corner tt`` on commit 7171b40) chose
  dLev code 15 and the error-demux check found 2 bits that disagreed with the
  summer by more than its 10 mV margin. The error thresholds had been read off
  the ramps at the clock edge, while the lane reads the summer at the sampling
  instant, 30 ps later and inside the slicers' dip: 121.0 against 113.3 mV at
  code 16. The thresholds are now read at the sampling instant. Recomputed on
  the same run's saved waveforms, the check finds no disagreement.

Margin scan stopped the short-channel lane
  On the channel's short variant the statistical eye's phase opening at
  1e-12 ran past the end of the margin scan, which spanned half a UI either
  side of the instant, and the lane bench stopped before the transistor lane
  with "the opening runs off the end of the scan" (review R30). The pulse's
  instant sat 27 ps inside the opening's early edge and 312 ps from its late
  edge. The scan now spans a UI either side, and an opening that still
  reaches an end is read there and flagged (``margin_early_open``,
  ``margin_late_open``) rather than stopping the bench.

Sampling instant early in the eye
  The instant with the largest worst-case eye under zero-forced taps lay 18
  to 50 ps ahead of the centre of the phase opening at 1e-12 on the nominal
  channel and 143 ps ahead on the short one, so a bench clock placed there
  spent its early margin first (review R31). The model now moves the instant
  to the centre of the opening with the first training's codes and trains
  again from them, and the lane bench prints what is left as
  ``margin_centre_ps``. The model bench at tt on commit b2fd795 gave a
  statistical eye of 213.8 mV against 184.9 mV before.

Error threshold off its line on the short channel
  The model and the eout check took the error threshold of a dLev code on the
  line through codes 8 and 56, which code 32 checked to within 1 mV. On the
  short channel at ss, training ran the dLev code to 11, where the summer
  swings 240 mV, and the error demux disagreed with the line's threshold in
  10 checked bits, each more than 10 mV from it. The thresholds are now
  measured at every eighth code from 8 to 56 and interpolated between them,
  and the lane bench measures the threshold again at each detector's trained
  code, which the eout check takes.

Levels deck placed from the tap table
  The first levels deck placed each code's ramp from the tap table, h3 and h4
  at the code whose weights came nearest the threshold. At tt the threshold
  at code 56 fell at the last read of its +-6 mV ramp, because at the end
  codes (0 and 63) what the two DACs add at the summer strays 2 to 4 mV
  further from the sum of their bit weights than at the middle codes. The
  ramp centres were then taken from that deck's own
  reads of the summer at tt, and every threshold fell mid-ramp. At ss the
  thresholds still moved by up to 5 mV against the summer, and the first
  step of each code read 3 to 4.5 mV where the later ones read 1.6 mV, so
  a threshold found in it was known only to about 2 mV. The settling cycle
  of each code now carries the level one step below its ramp, which brought
  the first step down to 2 to 3.5 mV, and each centre lies midway between
  where tt, ss and ff put the threshold, which keeps every threshold off the
  first step. The lane's trained-code deck still
  places its ramps from the tables, so its ramps are wider.

CI cost
-------

Block measurements run 14 times a CI
  The model, model_ramp and lane benches each measure the blocks at every
  corner, and so do the logic bench and the faults, which made the
  measurement set about 14 runs of roughly 620 CPU seconds in a whole
  sign-off run. Most of it was simulated time that no figure used. The
  front-end step ran 16.4 ns of the whole ``rx_afe`` after the step, while
  the summer is within 0.07% of its final value 4 ns after it. The phase
  sweep took 50 steps over 300 ps, while the sampling boundary lies 6 to
  12 ps past the sweep's centre at tt and at ss. The fine ramp took 40 cycles
  over 40 mV for a data threshold near -1.4 mV, and the falling
  error-threshold ramp started 300 mV above a threshold near -60 mV. The
  step is now simulated for 5 ns and held, the sweep is fine only from 36 ps
  before the centre to 60 ps after it (24 steps), the fine ramp takes 16
  cycles on the same 1 mV levels, and the falling ramp starts 14 steps
  lower. The taps deck now runs 52 ns (74 ns before, without the DC slots
  below) and the thresholds deck 96 ns (was 134 ns). The model bench
  (``signoff sim signoff/lane.toml model``, user plus system time) fell from
  740 (685 in a second run) to 567 CPU seconds at tt and from 715 to 525 at
  ss. The model_ramp bench took 821 CPU seconds at ss, against 1,069 before
  the merge, and its three short decks are unchanged. The lane bench at tt
  on commit 648d311 took 2,218 CPU seconds (2,706 before the merge, with
  longer settling) and met every lane row: no bit errors over 288 checked
  bits, a transistor eye of 244.0 mV, 7.10 pJ/bit and the model within 0.54%
  of the transistor eye. Before the merge, on commit 648eeff, it had given no
  bit errors over 272 checked bits, a transistor eye of 242.4 mV and the
  deterministic model eye within 5.1% of it. The lane itself was not cut further and is still
  about 2 CPU minutes over its 35-minute budget.

  ``tools/compare_blocks.py`` compares every field of the two measurements
  and the statistical eye they give with the same trained codes. We ran the
  model bench on the schematic at tt and ss on commit 534b95c and again on
  commit 648d311. The table gives the relative change of the main fields
  (spectra below 20 GHz, tables against their largest value). The tap table,
  the error thresholds, the bench clock delays and the summer's delay and
  common mode moved by less than 0.1%. The eye changes include the DC DAC's
  own table (below).

  .. list-table::
     :header-rows: 1

     * - Field or figure
       - tt
       - ss
     * - H(f), pad to either summer
       - 0.010%
       - 0.005%
     * - sampling offset
       - 0.40% (0.12 ps)
       - 0.31% (0.13 ps)
     * - data threshold
       - 0.55% (0.008 mV)
       - 4.7% (0.064 mV)
     * - slicer clock to output
       - 2.2%
       - 4.4%
     * - static transfer
       - 0.22%
       - 0.52%
     * - deck clock delay
       - 0.15%
       - 0.26%
     * - DC DAC table against h2's
       - 1.7%
       - 3.2%
     * - statistical eye A, B
       - -0.04%, -0.21%
       - +0.22%, +0.41%

  The new tt run trained to DC code 38 on detector A (32 before) and its
  model eye fell from 183.4 to 162.1 mV. With those codes the old
  measurement gives 163.8 mV, so the drop comes from where training
  stopped and not from the measurement.

DC trim took h2's table
  The model used h2's table for the DC DAC, so a slip in h2's sign wiring
  would have reached the DC trim as well. The taps deck now loads the DC code
  with 0 and 63 after the h2 slots and reads the summer at the sampling
  instant. h2's table is scaled to that span and polarity. The DC span is
  1.7% wider than h2's at tt and 3.2% narrower at ss, and a span outside half
  to twice h2's stops the bench.
  With the h2 sign fault (``tests/faults/h2_sign_swapped.patch``) applied to
  a copy, the model bench at tt still fails, as training ends in FAIL with
  ``range_h2`` on detector A (535 CPU seconds). On the reworked summing-node
  set (fault applied to a copy of commit 76b30ff, ``signoff sim
  signoff/lane.toml model --corner tt``, schematic, 182 CPU seconds) the taps'
  weight at code 32 read +0.58 LSB, training failed with ``range_h2``
  (``training_reason`` 2, h2 at code 0 on detector A), and the bench printed
  an ``eye_height_mv`` of -49.3 mV, so ``model_eye`` and ``model_trained``
  were both missed.

Demux bench at 823 CPU seconds a corner
  Each of the four start states simulated 33 ns for five words. With KLU
  and three words (26 ns), which still give every bit position of both
  demuxes and the eight clock edge pairs after the first word, the bench
  took 578 CPU seconds at tt (823 before the merge) and met its rows. The transient is nearly all
  of it (140 of 144 s in one start state, 1,552 time points).

Logic
-----

Calibration stalled with loaded tap codes
  In the logic bench's force case, codes were loaded during CAL (h2 40, h3 36,
  h4 30 on detector A) and force was released. No counter moved in the next
  300 words. In CAL the summer carries only the DACs, and the tap signs still
  follow the slicer's own decisions, so the slicer settled into a pattern of
  two ones in every four. That vote is a tie, which holds the DC counter, and
  CAL would have run into its time-out. The tap outputs now present code 32 in
  CAL unless force is set.

Error slicer zero stopped anywhere in its limit cycle
  In the ss model run on commit 648eeff, detector B trained to a DC code of 39
  against A's 31 and lost about 35 mV of eye, while the ramp run at ss on
  commit 2cc1efd, with its own seed, left B at 29 (both in Model and ramp
  below). We traced it in the harness on the ss measurement. CAL itself
  put both DC codes within one of the ideal 32. The spread came from z. CAL
  stepped z by half a dLev code a word, and the loop from a code to the vote
  that moves it again is about five words long, so z swung over five codes
  (29 to 34, about 34 mV). CAL stopped on the eighth reversal wherever the
  swing happened to be. In mission mode the DC loop centres the signal on the
  error slicer's zero, so an off z dragged the DC code with it (z of 34 gave a
  DC code of 39). The taps' weight at code 32 (-0.6 LSB at ss) was not the
  cause. CAL now steps by half a code until both counters have reversed four
  times and then by a sixteenth of a code for eight more reversals, so each
  trim ends on the code boundary it dithers across. Over six seeds on the ss
  measurement z now ends at 31 or 32 and the trained DC codes lie between 31
  and 34. Over the four of those seeds that we also ran before the change, the
  worse detector's eye rose from 142.2 to at least 166.5 mV. CAL takes 180 to
  250 words instead of about 145. With the change, the model bench at ss
  (commit 321791f, schematic, 704 CPU seconds) trained in 4,348 cycles to
  codes 25 28 29 34 49 (A) and 25 28 30 33 50 (B), with eyes of 178.0 and
  177.8 mV and a taps' weight at code 32 of -0.59 LSB (``tap_centre_lsb``).
  The tt and ff model runs, the ramp and the lane were not repeated then.

Positive feedback in calibration
  With the taps' code-32 weight set to +0.6 LSB (the mirror of what the model
  measures), the slicer's own decisions hold it in a band about 5 mV wide, and
  the finer step ends the trim at either edge. This stays a listed miss of the
  logic bench, since the measured weight is negative at tt and ss.

Over-range flag rested on an unsettled transfer point
  On the block measurement of commit d814436 the logic bench's over-range
  case (h2 at 1.7 times the tap full scale at tt) failed training on
  range_h2 at word 1,417. Since the thresholds deck was split, the static
  transfer's lowest point is read after 4 ns at its level and lies 14.3 mV
  higher (-203.1 against -217.4 mV at tt). The old point was read 1.5 ns
  after a 300 mV step at the summer and still carried the step's overshoot.
  On the settled transfer h2 of both detectors reaches code 63 at cycle 311
  and holds it through FINE and CHECK, and both h2 counters end at 1023, but
  no counter stays at its rail for 64 updates in a row, so training ends in
  TRACK with no range flag. Swapping only the transfer between the two
  measurements moves the outcome both ways. Sign-sign LMS at a rail steps
  the counter off it and back, so a run of updates at the counter's rail was
  the wrong test. The range run now counts updates with the tap's code at 0
  or 63, which holds while the counter dithers in its top or bottom 16
  counts.

Calibration and wire loads
--------------------------

Series switch left on in calibration
  The summer took ``cal`` and ``calb`` as two inputs, while the logic drives
  ``cal`` alone, so ``calb`` would have been tied high. The review (R15)
  showed that the series switch then stays on in calibration and the pair
  keeps part of its current, so the slicers see live data while the DC tap is
  trimmed. The summer now makes ``calb`` from ``cal`` with its own inverter,
  and ``cal`` is the only calibration input of the summer, ``summing``, the
  detector and ``rx_afe``.

Gate-drain feedthrough in calibration
  With the pair switched off, the first run of the ``cal_feedthrough`` bench
  (``signoff sim signoff/lane.toml cal_feedthrough --corner tt``) still gave
  28 mV of feedthrough (20 LSB) with the pads driven straight from the source,
  and 3.1 mV (2.2 LSB) through the channel. It was capacitive: the summer's
  output moved only on the CTLE's edges, and holding the pair's source node at
  VDD in calibration changed nothing. The edges couple through the gate-drain
  capacitance of the 32 um input devices. Cross-coupled 15 fF cmim capacitors
  from each input to the opposite output now cancel it. 10, 15, 17 and 19 fF
  gave 7.8, 1.4, 4.8 and 8.4 mV without the channel at tt, so 15 fF was kept.
  Through the channel the bench now gives 0.15, 0.52 and 0.16 LSB at tt, ss
  and ff. The h2 settling time in ``fbtiming`` at tt moved from 674 to 672 ps.

Register lost its start state at ff
  With the taps at the tt lane's codes, ``cal_feedthrough`` at ff read an
  LSB of 17 mV: one code register had not kept the state that ``.ic`` gave
  it through the transient operating point, so the 32 to 33 load also put
  that register right. The bench now loads every register from its pins at
  1 ns, long before the input moves, and reads 1.50 mV at ff.

Code-step row not judged by signoff sim at tt
  ``signoff sim ... codestep --corner tt`` reported the ``code_step`` row as
  not measured, because 0.00045 mV looked to it like a figure printed without
  its prefix. The bench now lists ``code_step_glitch_mv`` in ``as_printed``.

CI cost
-------

Offset sample spent its time on resets
  A sample took 75 s at tt (``signoff sim ... offset --corner tt --samples 2``
  on commit 8b9aac5 took 149 CPU seconds). It ran eleven transients of 2.5 to
  4.5 ns, each after an ``alterparam``, a ``reset`` and a new operating point.
  A reset costs about 1.9 s here, mostly parameter expansion of the mismatch
  models, and a nanosecond of clocked transient about 1.7 s. The slicer's
  regeneration was not the cost: a 1.5 ns run took 117 time points. The
  bench now runs once. It stops the transient just before each falling clock
  edge, reads the decision and moves the injected differential by successive
  approximation (seven decisions over 96 mV, 0.75 mV at the summer), and then
  reads the summer at the codes either side of the threshold with the clock
  stopped. On the first two tt samples the old and new benches give the same
  trim codes (27 and 29), and untrimmed offsets and residuals within 0.3 mV
  of each other, inside the old search's 0.6 mV resolution. The first 30
  samples at tt showed untrimmed offsets up to 24 mV, so the search now spans
  48 mV. With the code reads waiting 1.2 ns, 30 samples took 648 CPU seconds
  at tt, 636 at ss and 687 at ff, 21 to 23 s a sample on a machine loaded by
  other runs, against the 15 s that the plan's budget allows.

Demux bench ran alone at the end
  The demux bench took 779 CPU seconds at tt, its four divider start states
  one after another in one run, and in the whole sign-off run it was the last
  bench still going. Each start state is now a run of its own, set through the
  rows' ``at`` parameters, so the four can run side by side, and each run stops
  2 ns earlier. At tt the four runs took 823 CPU seconds and 414 s of wall time
  on three cores.

BLAS threads spun against the benches
  NumPy's OpenBLAS starts a thread per core. With the benches running side by
  side, those threads spin for their turn, and one fit of the channel ladder
  took 219 CPU seconds (110 s of wall time) where one thread takes 2.2 s. The
  lane bench fits the channel three times, and the unit tests took 200 s
  instead of 34. The benches, the Makefile and ``.ci/run`` now set
  ``OPENBLAS_NUM_THREADS`` and ``OMP_NUM_THREADS`` to 1.

Offset sample still above 15 CPU seconds
  With ``rusage`` in a copy of the ss deck (sample 1), parsing and parameter
  expansion of the mismatch models took about 3 s, the operating point 0.3 s
  and the transient 18 s: 725 time points and 2,538 Newton iterations, nine
  tenths of it device evaluation at about 6.5 ms an iteration. About 400 of
  the bench's 580 transistors are the four DACs' code registers, which sit
  still through the search. Every breakpoint restarts the time step at a
  tenth of its distance to the next one, so a decision cycle (two clock edges
  and a stop) and a code read each cost about 240 iterations. The stops sat
  20 ps before the falling clock edge, and each added a restart of its own.
  They now land on the edge's own breakpoint and read the decision from the
  SR latch, and a code read loads 0.2 ns after its pins change and reads the
  summer 1 ns after the load (0.3 and 1.2 ns before). Reads 0.8 ns and 3 ns
  after the load agreed within 1 uV at ss, while 0.6 ns picked the wrong
  code. A 30 or 40 ps largest step cut another tenth but moved the slicer's
  threshold enough to flip a decision in ss sample 2, where 10, 15 and 20 ps
  agree, so the step stays at 20 ps. The search keeps seven decisions over
  +-48 mV, because untrimmed offsets reached 25 mV at ss. Run side by side
  with the old deck, the new one takes 9 to 11% fewer Newton iterations (ss
  samples 2 and 23, ff samples 1 and 4, tt sample 10) and gives the same
  residual within 3 uV, except ss sample 23. There the first decision sat in
  the slicer's metastable band, the old deck read q 0.48 ns after the edge
  before the latch had settled, and the threshold moved by two steps of the
  search (1.5 mV), so that sample's residual went from 3.25 to 1.57 mV. The
  ss worst of 30 samples is now 2.69 mV (sample 6, spread 1.24 to 2.69 mV)
  against 3.25 mV (1.25 to 3.25 mV) in the whole run on commit 4152de7. The
  CPU time on a machine shared with other runs was 635 s for 30 samples at
  ss and 107 and 111 s for 5 at tt and ff, 21 to 22 s a sample, no better than
  the whole run's 20 to 26 s, so the plan's 15 s is still not met.

Demux and DAC benches
  The demux bench spends its time on clock and data edges rather than on
  simulated time alone (1,552 points and 8,500 iterations in 26 ns, state
  0 0 at tt). Its words are now read from the first falling clk250 edge after
  10.5 ns (was 12 ns), which still puts every bit of the earliest word after
  the first cka edge, and the clock-delay pairs start at the end of settling,
  so the run is 23 ns. Every start state still checks three words in each
  demux (four in state 1 0 at tt). ``signoff sim`` took 497, 400 and 555
  CPU seconds at tt, ss and ff on the shared machine, against 601, 461 and
  601 in the whole run on commit 4152de7, with every demux row met. The DAC sweep was left as it is. At ss a period
  of 0.6 ns a code took 96 against 107 CPU seconds for both sweeps and broke
  the least step (0.35 against 2.44 mV), because the register and the bias
  need most of the 0.8 ns to settle.
Thresholds deck set the model bench's wall time
  The lane, model and model_ramp benches measure the blocks at every corner,
  and the logic bench at tt. The faults' rerun of the model bench made the
  fault phase about twice the bench's wall time, and the 96 ns thresholds
  deck, run beside the 52 ns taps deck, set that time.

  The thresholds deck is now three: the fine ramp (24 ns), the rising ramp at
  dLev code 16 (48 ns) and the falling ramp at code 40 (34 ns). Each steps
  to its first level at 0.5 ns, before the clocks start, and holds it for
  4.5 ns before the first read, and the dLev code is tied for the whole
  deck. Our first version held the first level from the operating point,
  and in the whole run on commit 4c623be the falling deck's operating point
  failed at ff (source stepping and the default order both stopped at the
  pad diode), so the model and lane benches gave no value there. With the
  input at zero for the operating point it converges. They run three at a time with the taps deck, the fine and
  falling decks one after the other. Four at a time would save another
  6 ns of simulated time but needs a fourth core.

  The front-end deck took 145 s alone at tt: 15 s to read and expand the
  netlist, 18 s of operating point and 118 s of transient (847 time points,
  3.4 Newton iterations each, 90% of it in device evaluation). Its time
  points are set by the 20 ps step limit. A 40 ps limit saved 13% and moved
  H(f) by up to 12% of its peak below 20 GHz, so the deck was left as it was.

  With ``signoff sim signoff/lane.toml model`` on the schematic (user plus
  system time, on a machine shared with other runs):

  .. list-table::
     :header-rows: 1

     * - Run
       - tt
       - ss
     * - commit d814436, two decks
       - 573 CPU s, 7:18
       - 501 CPU s, 5:57
     * - four decks, first run
       - 569 CPU s, 4:54
       - 470 CPU s, 4:04

  The summing-node decks took 2:37 of wall time at tt and 2:17 at ss, where
  the two decks had taken about 5:30 at tt.
  Each bench still measures its own blocks, since benches share no results.

  The front end, tap tables, data threshold, sampling offset and ratio, and
  clock delays came out the same to every digit at tt and ss, since the fine
  deck is the first 24 ns of the old deck. The error thresholds moved by
  -0.06 and -0.09 mV at tt and by -0.16 and -0.06 mV at ss. The static
  transfer's lowest level moved by 14.3 mV at tt and 26.3 mV at ss, and the
  next few by 5 mV or less. The old rising ramp began 1.5 ns after a step of
  about 300 mV at the summer from the end of the fine ramp, and its first
  reads had not settled. With the same trained codes the statistical eyes
  moved by less than 0.05%. Training itself ended on codes at most one step
  apart (detector A h2 25, h3 29, h4 31, lev 14 at tt against 26, 28, 30,
  15), so the printed model eye moved from 180.3 to 184.1 mV at tt and from
  170.9 to 167.2 mV at ss. Since the same codes give the same eye to 0.05%,
  we put that 2% on where the sign-sign loops stopped. With the ramp decks stepping
  to their first level at 0.5 ns (the operating point fix above), the model
  bench at tt trained the DC codes to 36 on both detectors against 32 and 34
  before, and printed 167.0 mV (``signoff sim`` on commit ed1cab1, 634 CPU
  seconds). Every block figure the bench prints (clock delay, data
  threshold, tap full scale, sampling ratio and instant, cursor) is the
  same to the printed digits in both versions, so a sign-sign loop that
  ends a few codes elsewhere can move the model eye by about 10%. The settled transfer
  did change one outcome, the logic bench's over-range case (see Logic).

Idle code registers in the block benches
  Each tap DAC carried its own code register, about 100 of its 124
  transistors, so a bench that held a code still spent most of every Newton
  iteration on registers that never moved (about 400 of the offset bench's
  580 transistors). The register is now a leaf of its own
  (``code_register``), and ``summing`` puts one in front of each DAC in
  ``summing_core``. The flattened lane has the same devices, sizes and
  connections as before the split (compared by a device count and a hash of
  the connections). The offset, fbtiming and cal_feedthrough benches and the
  idle DACs of the dac bench now drive the DAC's switch gates from
  ``benches/held_code.sp``, a source for each pin through the register
  driver's output resistance at tt (1.30 kohm high and 2.81 kohm low for
  bits 0 to 3, down to 337 and 700 ohm for bit 5). The codestep bench, the
  dac bench's swept h2, the cal_feedthrough bench's DC DAC, the model's
  measurement decks and the lane keep their registers, since they load
  codes. The offset bench's DC DAC changes code during the search, so each
  read alters its pin sources into 40 ps edges 0.2 ns into the slot and
  reads the summer 1 ns after that, with the clock stopped. Its ``.ic`` on
  the register outputs at the crossed corners went with the registers, and
  ``robust_op`` still finds the operating point there by ``optran``. The
  crossed corners were not run again after the change.

  The kit draws each device's mismatch in netlist order, so a sample number
  gives other draws once the registers are gone, and single offset samples
  cannot be compared across the change. The same decks without mismatch (tt
  and ss models, run by hand) give trim code 31 and a residual of 3.08107 mV
  at tt against 3.08102 mV before, and code 30 and 2.22418 against
  2.22448 mV at ss. With ``signoff sim`` on the shared machine (user plus
  system time, old deck from commit 4c623be in a clean copy):

  .. list-table::
     :header-rows: 1

     * - Bench
       - Corner
       - CPU s before
       - CPU s after
       - Figures before and after
     * - offset, 5 samples
       - tt
       - 112.5
       - 34.3
       - worst residual 2.659 and 3.099 mV (other draws)
     * - offset, 5 samples
       - ss
       - 112.2
       - 34.4
       - worst residual 2.480 and 2.065 mV (other draws)
     * - dac, three temperatures
       - tt
       - 452.8
       - 207.6
       - full scale 92.756 and 92.760 mV, least step 2.7166 and 2.7171 mV
     * - dac, three temperatures
       - ss
       - 427.4
       - 167.6
       - full scale 87.026 and 87.028 mV, least step 2.3334 and 2.3371 mV
     * - fbtiming
       - tt
       - 135.3
       - 65.7
       - guard 156.87 and 156.88 ps, h2 settling 671.61 and 671.48 ps
     * - fbtiming
       - ss
       - 142.4
       - 60.5
       - guard 214.75 and 214.71 ps, h2 settling 888.66 and 888.47 ps
     * - cal_feedthrough
       - tt
       - 58.2
       - 30.0
       - 0.14089 and 0.13739 LSB
     * - cal_feedthrough
       - ss
       - 59.8
       - 30.1
       - 0.51771 and 0.51771 LSB
     * - codestep
       - tt
       - 55.1
       - 55.2
       - every figure the same
     * - codestep
       - ss
       - 56.2
       - 53.2
       - every figure the same

  An offset sample now takes about 7 CPU seconds, inside the plan's 15. Every
  other figure that these benches print moved by at most 0.37 ps in fbtiming,
  0.03 mV on its 174 mV tap steps and 0.006 mV in the dac bench, with two
  exceptions. The dac bench's ``supply_ma`` moved by up to 1% (2.318 to
  2.330 mA at tt, 2.008 to 1.987 mA at ss and -40 C), because its meter fed
  four registers before and feeds one now. The tt feedthrough's peak over
  19.5 ns fell by 10 uV (0.196 to 0.191 mV).

  At ff, run once after the change, five offset samples took 39.6 CPU
  seconds (worst residual 3.22 mV), dac 194.6, fbtiming 76.7 and
  cal_feedthrough 26.6, with every row met. With the summer fault of
  ``tests/faults/cal_select_swapped.patch`` applied to a copy, the cheaper
  cal_feedthrough bench still fails its row at tt (110 LSB).

  The lane itself did not move. A 40-bit lane deck (``model.lane.lane_deck``)
  with fixed codes (detector A h2 25, h3 29, h4 31, dc 32, dLev 14, and B the
  same but dc 34 and dLev 16), written from each tree and run by hand at tt,
  gave the same waveform at every saved node to the last digit (137 CPU
  seconds each). ``signoff sim signoff/lane.toml model --corner tt`` took
  607 CPU seconds against 629 for commit 4c623be in a clean copy, which gave
  the same figures as the model bench of a whole run on that commit. The
  block measurements agree within 3 ppm (``tools/compare_blocks.py``), and at
  the same codes the statistical eyes agree to 0.0002%. We put the 3 ppm
  on the order in which the flattened netlist now lists the devices of the
  summing decks. Still, training ended with detector A's h2 at 26 and dc at
  33 against 25 and 32, so ``stat_eye_a_mv`` went from 192.785 to 183.347 mV
  and ``eye_height_mv`` from 184.137 to 183.347 mV. Besides these, only
  ``tap_centre_lsb`` (-0.573469 to -0.57347) and ``stat_eye_b_mv`` (184.137
  to 184.138) moved, in their last printed digit, and the other 31 of the 37
  figures came out the same. ``signoff sim signoff/lane.toml lane --corner
  tt`` after the split trained to the same codes as the model bench and met
  every lane row: no bit errors in 288 bits checked, eye height 238.854 mV,
  7.104 pJ/bit, model error 0.26% and no eout mismatch (2,457 CPU seconds,
  21 minutes on a machine loaded by other runs). The lane bench was not run
  on commit 4c623be, so these figures have no same-day reference.

Offset search stopped beside its bracket
  After the registers left the offset bench, tt sample 5 ended with no trim
  code. It read codes 36, 35 and 37, and the threshold lay between 35 and
  36, but the 35 to 36 step (3.2 mV) was larger than the step it had
  estimated from the others (2.8 mV). Each read only checked the pair at its
  own estimate, which pointed at 36 and 37, so the search ran out of reads.
  It now takes any two adjacent codes read so far that straddle the
  threshold, and the sample gives code 35 and 3.10 mV.

Offset search gave up at the major carry
  In the whole run on commit f59d31c, ff sample 27 ended with no trim code
  (999 mV). Its first read, code 31, put the step from code 32 at 0.76 mV,
  since the DC DAC's mismatch leaves the 31 to 32 carry 0.75 LSB short. The
  search treated a step outside 1 to 6 mV as a code that had not loaded and
  stopped, a test that belonged to the bench's register. It now keeps the
  step used so far when one estimate falls outside that band, and the same
  deck gives code 30 and a residual of 1.99 mV.

Lane run stopped at the pad diode at ff
  In the same whole run the second lane run at ff stopped 75 ns in with
  "timestep too small" at the pad's ESD diode. The deck run by hand on
  ngspice's sparse solver stopped at the same instant, and with gear
  integration it ran through at the same cost (51.0 against 50.4 s for the
  first 8 ns at tt). The lane decks now use gear integration.

Summing-node operating point with the h2 fault at ff
  In the same run the planted fault h2_sign_swapped gave no model eye at ff,
  because the rising deck's operating point came out NaN under KLU in both
  orders, and a crash is no catch. A deck whose operating point fails in
  both orders now runs a third time on ngspice's sparse solver. It is not
  the first choice because it costs about 30% more on the lane deck.

Measurement decks carried registers that never load
  The whole run on commit d7d2a4c took 49 minutes, and its 13 sets of block
  measurements (three benches at three corners, the logic bench, and the h2
  fault at three corners) cost about a third of its CPU time. Of a summing
  deck's 830 transistors about 500 were code registers, and only the h2 and
  DC registers of the taps deck and the h2 register of the short deck ever
  load a new code. The measurement decks now hold every other DAC's switch
  gates through ``benches/held_code.sp``. Run alone at tt, a set of
  measurements went from 503 to about 235 CPU seconds (front end 88, taps
  52, rising 44, falling 28 and fine 23). The tap table moved by 0.57% of
  full scale and the model eye at the same codes by 0.8% (model bench at tt,
  schematic, compared by ``tools/compare_blocks.py``). The front-end deck
  also stops its clocks after 4 ns instead of 8 (115 to 88 CPU seconds), since
  its registers start from ``.ic`` holding their codes.

Front-end clock window missed the last ckn edge
  With the clocks stopped at 5 ns the front-end deck read edges between 1.5
  and 4.5 ns, and ckn's rising edges fall at 1.5, 2.5, 3.5 and 4.5 ns. At tt
  rounding let the 4.5 ns edge in, at ss and ff it did not, so the model,
  ramp and lane benches stopped there with too few clock edges (whole run on
  commit 7e8fb81, stopped after 18 minutes). The window now runs from
  1.25 ns to a quarter period before the clocks stop, and a test builds both
  clocks of the short front-end run. The buffered clocks follow from the
  first edge (95.4 to 96.0 ps over the first seven edges at tt), so every edge
  after the first of each clock is read.

Block benches errored on the new summing node
  The whole run on commit 6124bcd listed summing_node among the cells of the
  offset, dac, codestep and fbtiming benches while their decks still placed
  the summer and the four DACs one by one, and signoff refused those rows
  because a listed cell must be instantiated by the deck. The same run found
  that the h2 fault's patch no longer applied, since h2's line had moved
  into spice/summing_node.sp. The block benches now place one summing_node
  and add only the 4 fF route to the slicers (the dac bench 18 fF with the
  slicer inputs), so each summing node carries the same capacitance as
  before, and at tt every figure of the four benches came out as in the
  whole run on d7d2a4c to the last printed digit (offset samples 1 to 3,
  dac full scale 92.7596 mV, guard 156.885 ps, code step 0.00056436 mV).
  The h2 fault now crosses the sign pair where summing_core connects the
  summing node.

Lane runs set the critical path
  With the measurements cheaper, the whole run on commit 6124bcd spent 30 of
  its 34 spec-phase minutes waiting for the six lane runs, each about 1,070
  CPU seconds alone at tt (33,406 Newton iterations over 9,049 time points,
  11% of them rejected). Looser tolerances were tried on the tt deck of the
  whole run on d7d2a4c, each run to its end by hand: trtol 14 (twice the
  default) took 28,184 iterations and 284 rejected points, reltol 2e-3 took
  27,757, abstol 1e-10 with vntol 1e-5 took 32,416, and tmax 40 ps took
  34,404. With trtol 14 the summer moved by 0.35 mV rms over the clocked
  part of the run and by at most 1.6 mV at the sampling instants, and the
  clock edges by at most 0.8 ps. The lane decks now use trtol 14. The
  model's agreement with the lane (0.35 to 1.8% in the run on d7d2a4c) and
  the eye rows keep any larger change in view.

Front-end record started on ckn's last edge
  In the whole run on commit 468060c the model's agreement with the lane at
  ss went from 1.7% to 7.7%, with the same codes within three steps. Detector
  B's front-end response had moved by 9.4% against detector A's, which is the
  same summer on the same input. The step's record began 1 ns ahead of the
  step, and that was the instant of ckn's last falling edge, so its kick on
  detector B's summer (2 mV at ss) sat at the start of the record and went
  into the spectrum. The deck had done the same with the clocks stopped at
  8 ns, with a smaller error (3.9% between B and A at ss in the run on
  d7d2a4c). The step now comes 1.5 ns after the clocks stop, so the record
  begins 0.5 ns after the last edge, and the bench refuses a record that
  starts earlier. Run by hand at ss, B and A then agree to 0.011%.

Model and ramp
--------------

First model runs
  ``signoff sim signoff/lane.toml model --corner CORNER`` on the schematic
  netlists gave the figures below, at ss on commit 648eeff and at ff on commit
  2cc1efd. The tt run was made on the tree just before commit f016e9f, and the
  lane bench on commit 648eeff printed the same codes, cycles and eyes. Codes
  are h2, h3, h4, DC and dLev as the logic held them when ``trained`` was
  asserted, and the eyes are estimates at 1e-12 with 1 mV rms noise and 8 ps
  rms jitter. The CPU time is the whole bench's, about 95% of it the block
  measurement and about 10 s the training.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Cycles to train
       - Codes A
       - Codes B
       - Eye A (mV)
       - Eye B (mV)
       - CPU (s)
     * - tt
       - 4,257
       - 25 29 30 29 14
       - 25 28 30 31 15
       - 174.8
       - 186.0
       - 637
     * - ss
       - 4,261
       - 25 28 30 31 14
       - 26 28 29 39 17
       - 177.7
       - 142.8
       - 644
     * - ff
       - 4,245
       - 26 30 31 29 13
       - 26 30 31 32 14
       - 177.6
       - 195.2
       - 721

  Detector B's DC code of 39 at ss came from the error slicer's zero (see
  Logic). After the netlist repairs were merged (estimated wire loads in the
  level that routes each net, the summer's own cal inverter), the model bench
  at tt on commit 9ecc8b6 trained in 4,261 cycles to codes 25 29 30 32 15 (A)
  and 25 28 30 35 16 (B), with eyes of 193.8 and 183.4 mV (762 CPU seconds).

First ramp run
  The ramp was first run at ss only (``signoff sim signoff/lane.toml
  model_ramp --corner ss``, commit 2cc1efd, schematic, 1,069 CPU seconds
  against a budget of 15 minutes). The corner's own point then took its
  sampling offset from the full set and every other point from a short deck
  (see Error threshold and sampling boundary).

  .. list-table::
     :header-rows: 1

     * - Figure
       - Value
     * - least eye while adapting (``eye_height_mv``)
       - 154.2 mV, at 125 C and 1.20 V, the end of the hot ramp
     * - eye at the corner before the ramp
       - 157.3 mV (detector B)
     * - sampling-instant shift against the corner (125 C, 1.14 V)
       - -9.6 ps at -40 C and 1.20 V, -15.7 ps at 125 C and 1.20 V, +2.7 ps
         at -40 C and 1.14 V
     * - greatest minus least shift over the ramp (``clock_drift_ps``)
       - 18.4 ps
     * - cycles to train
       - 4,257

  The eye before the ramp differs from the ss model bench's 142.8 mV because
  the ramp's link has its own seed name, and in this run detector B's DC code
  settled at 29. The ramp at tt and ff was not run on that commit.

Short deck drove its input out of order
  The first short deck for the ramp put its fine threshold ramp after the
  phase sweep in time but listed it first, so the input source's PWL times
  ran backwards and the summer never followed the ramp (a flat 3.4 mV at
  125 C, tt). The inputs of every summing-node deck are now sorted by time,
  and a unit test checks that the sources of every deck kind rise in time.

Phase sweep tail on the threshold ramp
  With the fine ramp placed after the phase sweep, the sweep's 100 mV steps
  left a tail of several millivolts through the CTLE's low zero, and the
  ramp's first decision was already a one. The short deck now runs the fine
  ramp first and the sweep after it.

Sweep started on the wrong side
  In the short deck the sweep followed the threshold ramp, which ends above
  the threshold, so its first rising step crossed nothing and only 9 of the
  10 steps gave a lag (125 C, tt). The sweep now starts from a level below
  the threshold.

Tap weight from a DC sweep lost the bias
  A DC sweep of the h2 sign, meant to read the tap weight cheaply, left the
  bias in its zero-current state at the second point (singular matrix at the
  bias reference, summer output 1 nV). The short deck reads code 0 at the
  sampling instant from a sign flip in the transient instead, as the full
  taps deck does.

Ramp's short deck at ff
  In the whole run on commit 4152de7 (``.ci/run``, schematic) the
  ``model_ramp`` bench stopped at ff. That run's model figures, estimates at
  1e-12 with 1 mV rms noise and 8 ps rms jitter, were:

  .. list-table::
     :header-rows: 1

     * - Corner
       - Cycles to train
       - Model eye, worse detector (mV)
       - Least eye through the ramp (mV)
       - Clock drift through the ramp (ps)
     * - tt
       - 4,360
       - 180.3
       - 115.0, at 125 C and 1.14 V
       - 15.1
     * - ss
       - 4,321
       - 170.9
       - 166.4, at 125 C and 1.14 V
       - 21.4
     * - ff
       - 4,340
       - 184.3
       - no value
       - no value

  At 125 C the data slicer's threshold lay below the start of the short
  deck's +-8 mV fine ramp, so the ramp's first decision was already a one.
  Commit a9ff60c widened the ramp to +-12 mV in 2.7 mV steps. Run again at
  ff, the same
  bench then stopped at -40 C and 1.20 V, where the small-signal operating
  point had failed under KLU in the first run too (NaN on the slicers' tail
  nodes, which float with the clock low). ngspice had gone on to the
  transient without an error line, so ``spice.run`` now treats "operating
  point failed" as an error, and since commit cce2311 the short and small
  decks shunt every node by 1 Tohm, which moves the response by 2 ppm (the
  same deck without KLU). Run alone with ``signoff sim signoff/lane.toml
  model_ramp``, the least eye through the ramp was 114.2 mV at tt (869 CPU
  seconds) and 166.4 mV at ss (819) on commit a9ff60c, and 98.1 mV at ff
  (728), at 125 C and 1.20 V, on commit cce2311. Every ramp row was met in
  those runs.
  In the whole run on commit 4c623be the tt short deck at -40 C and 1.14 V
  failed the same way with the shunt in place. KLU was the common factor:
  the same deck converged with ngspice's own sparse solver and no NaN, so
  the short and small decks now use it.

Failed training crashed the model bench
  The model, ramp and lane benches stopped with a non-zero exit when training
  failed, so the h2 sign fault counted as a crash and not as a failing eye.
  A failed training is a result of the design. The benches now print
  ``trained`` and the logic's reason code (``training_reason``), write the
  reason in words on stderr, and go on with the codes the logic left. Rows on
  ``trained`` (and on ``range_flagged`` for the ramp) keep the failure from
  passing unseen.

  With the h2 sign fault applied to a copy of commit 321791f, ``signoff sim
  signoff/lane.toml model --corner tt`` (schematic, 685 CPU seconds) trained
  to ``failed`` with ``cal_timeout`` (``trained`` 0, ``training_reason`` 1).
  The model then took the h2 table for every DAC, so the swapped sign reached
  the DC trim too. The taps' weight at code 32 read +0.59 LSB, the DC
  counters ran to 63 in CAL, and the bench took the eye with the codes the
  logic left (32 for the taps and 63 for DC). It printed an
  ``eye_height_mv`` of -21.9 mV, so ``model_eye`` and ``model_trained`` were
  both missed with a value. The tap full scale it printed was unchanged
  (83.4 mV), since the swap flips only the sign. Before this change the same
  fault stopped the bench with a non-zero exit and the row had no value.

Crossed corners
---------------

Offset operating point lost at ss and -40 C
  In ``make crossed`` the offset bench gave no value at ``ss_cold``: from the
  nodesets alone Newton's method failed, gmin and source stepping then lost
  the code registers' states, and the first load kicked the summer by 50 mV.
  At the crossed corners the bench now holds q and qb of every register by
  ``.ic`` and finds the operating point by ``optran`` (parameter
  ``robust_op``). The locked corners keep the nodesets, since ``optran`` costs
  about a third more time a sample and gives the same residual to 0.1 uV at
  tt (sample 9).

Code-step operating point at ff, 1.14 V and 125 C
  At ``ff_hot_low`` the codestep bench's ``optran`` stopped with "timestep too
  small". The same deck with a plain operating point from the registers'
  ``.ic`` runs through, so at the crossed corners (``robust_op``) the bench now
  skips ``optran`` and gives 0.031 mV there. The locked corners keep ``optran``.

Drawn summing node
------------------

The pmos PCell draws each stripe twice
  The script maps nets onto a device's Metal1 stripes in x order. The pmos
  PCell draws every stripe twice, so the calb inverter's drain net landed on the
  duplicate of its source stripe and LVS found ``calb`` merged into ``vdd``.
  The stripes are now taken once each.

Gate contacts too close to the stripes
  A square Metal1 pad on a poly contact just above the active ended 0.145 um
  from the stripe ends (M1.b, 0.18 um). The pad is now 0.36 by 0.26 um, wider
  than tall, which keeps the minimum area and clears the stripes by 0.195 um.

Via pads on neighbouring lines
  Square 0.4 um Metal2 pads on lines 0.6 um apart left 0.2 um between them
  (M2.b, 0.21 um). Pads from Metal2 up are now 0.5 by 0.3 um, long along the
  line.

A tail array tied to vss only through the substrate
  The lower tail array's rail stopped at the array, and LVS reported that its
  sources reached vss only through the substrate. Every array's lower rail now
  runs to the vss bus and is tied to it there.

Outputs loaded with 104 fF
  The first complete layout ran every track and output line over the whole
  block width, with ``sump`` and ``sumn`` on neighbouring tracks. Extraction
  gave 104 and 101 fF, 50 fF of it between the two outputs, against the
  13 fF a side that the schematic had assumed. The tracks and lines now run
  only over their own vias, the outputs are two tracks apart with vss or an
  empty track between them, and the vss bus runs between the output buses.
  That gives 54.8 and 52.9 fF, 7.7 fF of it between the outputs (extraction
  on commit 4aafa7f).

DAC steps after a carry at ss
  To see the DAC on the drawn block before the dac bench takes it, we ran a
  copy of that bench with ``summing_node`` in place of the summer and its four
  DACs (``signoff sim`` on the extracted block, one corner at a time). With
  every track over the whole block width, the step after a carry (codes 16,
  4 and 32) came out at -0.42 mV at ss, against 2.44 mV for the schematic
  through the same deck. Removing every wiring capacitor from the extracted
  netlist gave 2.46 mV back, and removing only those on h2's bit and steering
  nodes gave 2.11 mV, so the wiring on the bit nodes slows their settling
  within the bench's 0.8 ns a code. With each track running only over its own
  vias those nodes fell from 16-35 fF to 5-27 fF, and the step at ss rose to
  0.77 mV. Much of what was left coupled neighbouring bit tracks (9.4 fF
  between bits 4 and 5), which move against each other at a carry, so the DAC
  tracks went from 0.6 to 0.9 um apart. On commit 4aafa7f the smallest step
  is 1.36, 2.55 and 2.92 mV at ss, tt and ff, and the full scale 86.9, 92.7
  and 98.0 mV.

Extraction four times the schematic's devices
  Magic's extraction of the drawn block lists every unit source and every
  finger as a device of its own: 644 nmos and pmos devices against the
  schematic's 91, 284 of them dummies with all four terminals on vss. In the
  lane, with the block in both detectors, that adds about 1,100 PSP devices to
  2,712, and each costs the same in every Newton iteration, which would have
  taken the whole CI run past its budget. ``tools/merge_parallel.py`` now joins
  devices with the same model, size, gate, bulk and pair of source and drain
  nets into one device with ``m`` and the group's mean junction areas, and
  drops the shorted dummies. All 1,161 capacitors stay. The merged netlist
  holds 104 devices, and both configurations simulate it through their
  ``extracted`` key, where signoff's LVS and extraction checks pass on it. The
  dac bench at ss gave a full scale of 86.8504 mV on the merged netlist and
  86.851 mV on Magic's own (smallest step 0.868 and 0.893 mV), in 63 CPU
  seconds against about 230.

A layout fault cannot reach a simulated row
  ``signoff extract`` writes no netlist for a layout that LVS refuses, so a
  slip that is only in the drawing is caught by LVS and never reaches a
  bench. The cal select fault of the lane is therefore planted in the
  summer's schematic and in the drawing alike, as a designer who drew the
  slipped schematic faithfully would have it. LVS then matches and the lane's
  cal_feedthrough bench sees 109.8 LSB at tt (0.040 LSB without the fault, on
  the extracted block, run by hand).

Drawn slicer
------------

Well taps and reset devices too close
  The first drawing spread four ntap1 cells evenly over each vdd rail. Their
  places fell off the 5 nm grid, and the two at the rail ends, under the
  supply straps' via stacks, gave NBL.a errors. They now sit at 2 and 6 um
  either side of the axis. The ``on`` reset pmos ``xm7`` stood 0.535 um from
  the latch pmos, so the two PCells' pSD lay 0.175 um apart (pSD.b, 0.31 um).
  It moved 0.2 um out.

Input and latch nets with unequal neighbours
  On the first clean drawing (commit f7de7e0) ``fn``/``fp`` had 7.80 and
  7.77 fF of wiring and ``on``/``op`` 7.69 and 7.60 fF, but ``inp`` had 3.88 fF
  against 3.12 fF on ``inn``, because the ``inp`` track lay beside the tail
  node's (1.20 fF to ``sm`` against 0.41 fF for ``inn``). ``thn`` and ``thp``
  were 4.42 and 3.55 fF for the same reason. The tail node moves at every
  clock edge, so the difference would couple the clock into the summing node
  differentially. The input tracks now lie between vss shields.
  Moving the SR channel's tracks then put ``rb`` beside ``op`` alone (7.70 and
  7.94 fF on ``on`` and ``op``), so a vss shield now runs beside ``on``/``op``
  there too. Each wire of a matched net also runs on to the farther of its
  pair's two tracks, which makes the drawn lengths exactly equal. On commit
  ac48de1 ``inp``/``inn`` have 4.46 and 4.41 fF, ``thn``/``thp`` 4.98 and
  4.89 fF, ``fn``/``fp`` 7.94 and 7.91 fF and ``on``/``op`` 8.30 and 8.27 fF
  (extraction, capacitance only).

Offset decisions read from the latch nodes
  The offset deck read each decision from the data slicer's q at the stop
  that ends the falling clock edge, 540 ps after the rising one. On the
  extracted slicer at ss q crossed VDD/2 about 545 ps after the edge with
  18 mV at the summer (ss sample 5), so the search took the previous decision
  and 28 of the 30 samples ended on one of two thresholds (untrimmed offsets
  within 0.1 mV of 0.4 or 24.9 mV). The deck now stops as the
  falling edge begins and reads the sign of ``op`` less ``on``, which the SR
  stage only copies. On the schematic at ss the old read had been late too
  for the decisions next to the threshold: 10 of 30 samples now end one step
  of the search (0.77 mV) lower, and the worst residual stays 2.92 mV. At tt
  and ff no schematic sample moved by 10 uV. On the extracted slicer at tt
  (the lane configuration's offset bench, which now runs the same netlist)
  samples 2 and 3 moved by one step, residuals 1.55 and 2.35 mV before and
  2.24 and 2.60 mV after. The search costs the same, 58,606 Newton iterations
  for 30 samples at tt against 58,615. Runs: ``signoff sim signoff/slicer.toml
  offset --samples 30`` at each corner with the deck of commit 0d691e3
  (before) and of 62e49fe (after), and ``signoff sim signoff/lane.toml offset
  --corner tt --samples 3`` with both decks in 62e49fe's tree.

Slicer rows on the schematic and the extraction
  The slicer configuration's own rows, from ``signoff sim signoff/slicer.toml
  BENCH --corner C``, with ``--schematic`` for the first figure of each pair
  (the summing node is extracted in both), on commit 4f314f5 (the offset rows
  on 62e49fe, with 30 mismatch samples). The decks are the same in both.

  .. list-table::
     :header-rows: 1

     * - Figure (limit)
       - tt
       - ss
       - ff
     * - worst residual offset, mV (12)
       - 3.24, 2.76
       - 2.92, 3.23
       - 3.49, 3.42
     * - sigma of the untrimmed offset, mV (16)
       - 12.68, 15.96
       - 12.72, 16.42
       - 13.22, 16.30
     * - time to resolve 1 mV, ps (150)
       - 214.3, 235.7
       - 299.7, 318.3
       - 153.1, 162.7
     * - kickback left at the next edge, mV (1.6)
       - 0.039, 0.131
       - 0.064, 0.156
       - 0.010, 0.035
     * - kickback in the aperture, mV
       - 2.32, 2.06
       - 1.76, 1.66
       - 2.80, 2.48
     * - clock to q with 1 mV, ps
       - 356.7, none
       - 499.8, none
       - 252.5, none

  The extracted slicer decides both 1 mV inputs the same way (see the next
  entry), so its q does not move and clock to q is not printed.

Systematic offset and offset spread of the drawn slicer
  The extracted slicer's threshold sits at -5.9 mV of differential input at
  tt with no mismatch, against +0.02 mV for the schematic (bisection of the
  input in a copy of the resolve deck). It comes from the wiring's coupling
  capacitors, not from the devices: without them the threshold is the
  schematic's, and with every mirrored pair of them made equal it is 0.0 mV.
  The latch and integration nodes couple unequally to their neighbours.
  ``clk`` has 0.20 fF to ``on`` and 0.32 fF to ``op``, ``fp`` has 0.26 fF to
  ``on`` where ``fn`` has 0.11 fF to ``op``, and ``fn`` and ``fp`` differ by
  0.1 to 0.3 fF in what they see of ``vss``, ``vdd``, ``sm`` and ``sa``. Made
  equal alone, the clock's pair moves the threshold to +1.0 mV and the cross
  pair to -0.7 mV, both together to +6.2 mV, so each is worth about 6 mV and
  the rest pulls the other way. The DC trim absorbs the shift (about two
  codes).

  The untrimmed offset's sigma grows on the extraction for another reason.
  We reran the 30 ss samples of the slicer configuration by hand, with the
  same mismatch draws and the slicer's wiring changed. The sigma is 14.63 mV
  with no wiring capacitance, 16.42 mV as extracted and 16.49 mV with every
  mirrored pair made equal, so the asymmetry plays no part there. What does
  is the capacitance between the two wires of each matched pair, 3.1 fF from
  ``fn`` to ``fp`` and 3.2 fF from ``on`` to ``op``, which a differential
  signal sees twice. Put to ground instead, each side keeping its total, it
  brings the sigma to 14.97 mV (15.12 and 15.23 mV for either pair alone).
  A vss shield between the two wires of each pair would do the same in the
  drawing. At tt the same draws give 14.46 mV without wiring and 15.96 mV as
  extracted. The rest of the difference from the schematic cannot be told
  from the draws, which change with the netlist: at tt seeds 1, 2 and 3 give
  15.96, 13.39 and 15.08 mV extracted against 12.68, 12.11 and 9.99 mV on the
  schematic. The sigma row misses at ss and ff until the pairs are shielded.

Resolution time over the plan's budget
  The plan budgets 150 ps to resolve 1 mV at ss. The resolve deck times from
  the clock pin's VDD/2 crossing until ``on`` and ``op`` are VDD/2 apart,
  with 1 mV from a 310 ohm, 170 fF source (the summer's output impedance at
  1 GHz from an ac run of the extracted summing node). The schematic takes
  214 ps at tt and 300 ps at ss. At ss ``fn`` and ``fp`` are down to 80 mV
  within 60 ps of the edge, when the latch nodes are only 1.8 mV apart, and
  from there the difference grows by 1.6 times every 20 ps, a regeneration
  time constant of about 42 ps (30 ps at tt). Another decade of input takes
  about 66 ps off at tt (146 ps for 10 mV, 82 ps for 100 mV). Meeting 150 ps
  at ss needs a regeneration about 2.7 times faster, or more gain ahead of the
  latch. Input capacitance plays no part: with 1 fF in place of the 170 fF
  the time was 216 ps at tt. The extraction adds 10 to 21 ps. The row is not
  met yet.

Loose first drawing slowed the latch and SR stage
  The first drawing (commit 9434b33) stacked every row on the axis in a cell
  of 914 um2 (18.1 by 50.6 um), with the ``fn``/``fp`` reset in its own well
  between the auxiliary tail and the latch and long Metal3 risers between
  the rows. Its wiring was 7.9 fF on each of ``fn``/``fp``, 8.3 fF on
  ``on``/``op``, 6.5 fF on ``sb``/``rb`` and 7.1 and 7.3 fF on ``q``/``qb``, and
  the output drivers took ``sb`` and ``rb`` from the far side of the axis. With
  the resolve deck at a 50 mV step, clock-to-q at ss was 482 ps against 355 ps
  on the schematic and resolution 206 against 136 ps (339 against 256 ps
  clock-to-q at tt), and the lane's h2 feedback no longer settled within 1 ns
  at ss. Clock to ``on`` was 0.20 fF against 0.32 fF to ``op``, so at tt the
  extraction decided -1 mV as a one.

  The cell is now 518 um2 (14.9 by 34.9 um). Both pairs share one row whose
  drains face the ``fn``/``fp`` channel right under the latch, ``xmeqf`` sits
  between the latch halves, and each output driver takes its gates from its own
  side, so only ``q`` and ``qb`` cross the axis. Removing the capacitors of one
  group of nets at a time showed where the rest goes: on commit c23adb7,
  without those of ``on``/``op`` resolution at ss fell from 178 to 133 ps, and
  without those of ``sb``, ``rb``, ``sbb`` and ``rbb`` clock-to-q fell from 430 to
  374 ps. The systematic offset followed the order of the ``on``/``op`` tracks.
  With ``on`` on the lower track (commit c6ec7d1) the extraction decided steps
  of 1, 3 and even 6 mV either way all as a one, and with the two tracks
  swapped it decided the 1 mV step as a zero both ways. With the tracks
  crossed at the axis it still got 2 mV wrong and 3 mV right, until the clock
  was taken off them. Now 0.334 and 0.320 fF of clock reach ``on`` and ``op``
  and steps of 0.5 mV either way are decided right at tt. Vss shields beside
  ``fn``/``fp`` were tried and left out, since they added 1.2 fF to each and the
  extraction then got 3 mV wrong.

  On commit 58ffa8b the wiring is 5.78 and 5.74 fF on ``fn``/``fp``, 5.59 and
  5.60 fF on ``on``/``op``, 2.71 fF on each of ``sb``/``rb``, 2.46 and 2.53 fF on
  ``sbb``/``rbb``, 6.15 and 6.14 fF on ``q``/``qb`` and 5.93 and 5.98 fF on
  ``inp``/``inn`` (4.46 and 4.41 fF before). At ss with the 50 mV step
  clock-to-q is 419 ps and resolution 172 ps (extraction), at tt 297 and
  122 ps. That is still 18% and 26% above the schematic at ss, and ``on`` to
  ``op`` (1.94 fF) and ``sb``/``sbb`` are what remain. ``sm`` carries 10.7 fF against
  9.00 fF on ``sa``, because the pair's sources drop to the farther of the two
  tail tracks.

Extraction merge and the dac bench
----------------------------------

Junction area moved between nets by the merge (review R17)
  Magic lists the fingers of one device both ways round, drain for source.
  ``tools/merge_parallel.py`` added each device's ``ad`` and ``pd`` to its
  group's drain and its ``as`` and ``ps`` to the group's source whichever way
  round the device was listed, so unequal junctions moved between nets.
  ``sump`` and ``sumn`` carried 30.2 um2 and 181 um each after the merge,
  against 23.0 um2 and 130 um in Magic's netlist. The DAC steering nodes
  (``xh2_ia`` and the like, 11.0 against 11.4 um2), the bit-4 and bit-5 source
  nets (``xh2_s5``, 16.0 against 17.4 um2), the summer's source and tail lost
  the difference. The unit test asserted the mean of the listed ``as`` values,
  which was the same fault. The merge now swaps a reversed device's ``ad`` and
  ``as``, and ``pd`` and ``ps``, before adding them. It then sums each net's
  junction area and perimeter over drains and sources in what it is about to
  write and in Magic's netlist, and exits non-zero without writing when any net
  differs. ``vss``, the net of the dropped dummies, must lose exactly their
  share. This runs in every ``make extracted``, the faults' builds too. Its test
  lists unequal junctions both ways round and checks every net, and checks that
  a missing or garbled extraction and a merge that moves junctions both fail.

  Figures at ss before and after the fix, each from ``signoff sim
  signoff/lane.toml BENCH --corner ss -j 1`` on commit 2e0d1ff with the dac
  deck of that commit and ``-D merged=`` naming the netlist merged before or
  after the fix. The "before" figures equal those of the whole run on c35940a.
  The edges are slightly faster with 7 um2 less junction on each output. The
  fault bore on no row's verdict. The lane bench was not run on its own for
  this fix. In the whole run on commit 60d3d76, which also carries the held
  codes of the lane and the new error thresholds, the worse lane eye at ss
  read 216.7 mV against 217.4 mV on c35940a (extracted summing node, schematic
  otherwise), so that figure does not isolate the merge.

  .. list-table::
     :header-rows: 1

     * - Bench, figure at ss
       - Before
       - After
     * - fbtiming ``h2_settle_ps``, ``h3_settle_ps``, ``h4_settle_ps``
       - 935.5, 764.58, 795.67 ps
       - 934.84, 762.81, 793.89 ps
     * - fbtiming ``aperture_guard_ps`` (the guard row)
       - 219.57 ps
       - 218.62 ps
     * - dac ``full_scale_mv``, ``min_step_mv``
       - 86.883, 1.4442 mV
       - 86.883, 1.4637 mV
     * - dac at -40 C ``full_scale_mv``, ``min_step_mv``
       - 86.846, 1.8681 mV
       - 86.847, 1.8888 mV
     * - dac ``summer_cin_ff``
       - 62.593 fF
       - 62.578 fF
     * - codestep ``code_step_glitch_mv``
       - 0.1567 mV
       - 0.156 mV
     * - codestep ``sign_settle_ps``
       - 435.67 ps
       - 436.66 ps

The dac bench read settling as well as the DAC
  The dac bench ran two 52 ns transients, one code every 0.8 ns through the h2
  code register, and read each code 0.78 ns after its load. It cost 38 to 44
  CPU seconds a run here and ran 12 times in a CI run. The plan calls it a dc sweep
  of all codes, both signs, and its transient read some settling as well. At ss
  code 16 read 1.2 mV short after the carry from 15, which made the smallest
  step 1.46 mV. The bias line, kicked at every load, also left the codes near
  63 about 0.6 mV short. Rerun with 3.2 ns a code, the same deck gave 87.168 mV
  full scale and a 2.563 mV smallest step at ss (92.827 and 2.758 mV at tt).
  The deck is now a ``dc`` sweep of h2's code (0 to 63) for each sign, with
  h2's switch gates driven by sources through the register driver's output
  resistance. The sweep agrees with the settled transient within 0.015 mV on
  every voltage figure and 0.05% on the gain and input capacitance. h2's register is gone from ``vddsum``, so
  ``supply_ma`` now meters only the summer and its DACs. With the register on a
  meter of its own, the 3.2 ns deck gave 2.33822 mA at tt against 2.33815 mA
  from the sweep. The figures and the CPU seconds of each run (ngspice's user
  plus system time, rerunning the run folders of ``signoff sim
  signoff/lane.toml dac --corner tt`` and ``--corner ss``, -j 1, on commit
  2e0d1ff with the merge fixed) are:

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt, transient
       - tt, dc sweep
       - ss, transient
       - ss, dc sweep
     * - ``full_scale_mv``
       - 92.672
       - 92.837
       - 86.883
       - 87.183
     * - ``min_step_mv``
       - 2.5545
       - 2.7675
       - 1.4637
       - 2.5720
     * - ``lsb_mv``
       - 1.4710
       - 1.4736
       - 1.3791
       - 1.3839
     * - ``summer_cm_v``
       - 0.83847
       - 0.83861
       - 0.80644
       - 0.80691
     * - ``supply_ma``
       - 2.3304
       - 2.3382
       - 1.9441
       - 1.9409
     * - ``summer_gain``
       - 1.5168
       - 1.5160
       - 1.3298
       - 1.3300
     * - ``summer_cin_ff``
       - 65.034
       - 65.034
       - 62.578
       - 62.577
     * - CPU seconds
       - 43.9
       - 9.6
       - 38.4
       - 7.0

  How fast h2 settles after a code change is still judged by the fbtiming and
  codestep benches.

Logic repairs
-------------

Force left the summer in calibration (review R18)
  ``cal`` was simply the CAL state, so a receiver that set force from reset
  and loaded stored codes through the registers kept its input pair split
  between the loads and never received data. ``cal`` is now low while force is
  set and on the edge after the release, and a release in CAL moves the
  sequencer to FINE, so adaptation resumes from the loaded codes instead of
  trimming over them. Without the extra flop on the release edge ``cal``
  pulsed high for one clk250 cycle and the DC trim took one coarse step.

The PRBS checker locks on a run of zeros
  x^7 + x^6 + 1 is satisfied by an all-zero sequence, so a checker that locks
  with no error would also pass a summer still in calibration, whose slicers
  read zeros. The logic bench's stored-codes case therefore compares the
  decisions with the bits sent as well.

Stale error bits after the level sign changed (review R19)
  Only one word was discarded after s changed, but the new dLev code reaches
  every error bit of a word four words later: one in the code flops, one to
  the ``lda`` or ``ldb`` load, and two in the demux, where the load lands in
  the middle of a word. The end of CAL moves the dLev code from z to z - s m
  as well and had the same gap. Four words were then discarded after either,
  and five since the logic retimes the demux words on the rising edge (see
  the flow notes).
  With the discard set back to one word the nominal run made 1,531 of its
  31,754 counter updates on stale error bits.

The model applied a new code half a word late
  The harness applied each new code to a whole group of bits three clk250
  edges on, while the circuit loads it in the middle of a word, so it reaches
  bits 4 to 7 of the group two edges on and the whole group one edge after
  that. One run of the demux deck at tt (one divider start state, schematic,
  114 CPU s) put bit 0 of a word 8.35 ns before the falling clk250 edge that
  captures it and ``lda`` 0.34 ns after bit 2's cka edge. The harness now
  splits each group between the two cycles' codes and tags every error bit
  with the sign of its threshold.

Codes read three edges after trained (review R20)
  The harness read ``code_a`` and ``code_b`` three clk250 updates after
  ``trained`` rose, on a frozen input word. It now keeps the codes as they
  stand just after the edge where ``trained`` first rises, and reads the
  counters back before the next edge.

Error threshold and sampling boundary
-------------------------------------

Thresholds carried their ramp's step (review R24)
  The rising and falling ramps at dLev codes 16 and 40 stepped 15 mV at the
  summer, so each threshold carried up to 7.5 mV of step error, and every
  threshold from the line through them was extrapolated at the codes the lane
  runs (48 to 50). Most of the 3 to 4 mV of eout margin that was left came
  from the step, not from curvature of the DAC. Three level decks now ramp
  through the threshold in 2 mV steps at codes 8 and 56, either side of what
  training sweeps, and at 32 as a check. At codes 8 and 56 the threshold lies
  near or past the summer's swing at ss, so h3 and h4 are held at codes that
  move the summer about 116 mV towards it and the input ramps only through the
  rest.

  ``signoff sim signoff/lane.toml model`` on the schematic netlists gave the
  figures below with the new decks, at tt on commit a49bc2c and at ss on
  commit 5dc8fb7 (whose level ramps held 24 steps). Codes are h2, h3, h4, DC
  and dLev, and the eyes are estimates at 1e-12 with 1 mV rms noise and 8 ps
  rms jitter.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Cycles to train
       - Codes A
       - Codes B
       - Eye A (mV)
       - Eye B (mV)
       - Thresholds at dLev 8 and 56 (mV)
       - Check error at 32 (mV)
       - Sampling offset (ps)
     * - tt
       - 4,329
       - 25 29 31 32 50
       - 26 29 31 33 50
       - 200.1
       - 190.6
       - 168.9, -177.2
       - 0.16
       - 26.6
     * - ss
       - 4,319
       - 25 29 29 30 48
       - 26 28 30 34 49
       - 178.4
       - 178.2
       - 160.9, -168.4
       - -0.06
       - 39.0

  The line through codes 16 and 40 put code 50 at -130.0 mV at tt, and the
  line through codes 8 and 56 puts it at -133.9 mV. Over codes 8 to 56 the
  old line moved by up to 6.7 mV from its step error alone. The threshold at
  code 32 lies within 0.2 mV of the new line at both corners, so the dLev DAC
  and the error slicer are linear over the codes training uses.

The dLev code moves the data threshold
  With the fine deck at dLev 32 instead of 16 the data threshold read 1.0 mV
  higher and the sampling offset 1.5 ps lower at tt, from the error slicer's
  kickback, which depends on how far the summer is from its threshold. Decks
  that read no error threshold keep dLev at 16. The lane runs at dLev 48 to
  50, so its data slicer may sit up to about 1 mV from the measured threshold.
  This is not corrected.

Sampling offset on a grid (review R21)
  The ramp's own point took its sampling offset from the full deck's 6 ps grid
  with h2 at code 32, every other point from the short deck's 10 ps grid with
  h2 at code 0, so each drift carried up to 8 ps of grid error. The boundary is
  now placed between the last step that took the new level and the first that
  did not, from the slicer's resolution times, and the corner's own point is
  measured with the same short deck as the others. A first fit of the delay
  against the log of the lag gave 31.0 or 26.8 ps depending on the number of
  points, because the delay flattens once a step has settled. Fitting against
  the summer's distance from the threshold at the candidate instant is stable
  to about 0.2 ps. The fit must group the resolution times by the direction of
  the output (about 200 ps rising, 150 ps falling), not of the input step.
  While the fit was developed (commit 4004ce7), tau came out near 17 ps at tt
  and the fit left 0.5 ps rms.

Short deck's sweep beside the boundary
  The short deck's phase sweep sat 17 to 20 ps past the boundary, so at ss
  only two or three steps were fresh and the ramp bench stopped at -40 C and
  1.14 V (fit residual 3.8 ps against tau of 30 ps). The full set now records
  the lag of its centre step and the short decks centre their sweep on the
  boundary through it, and the residual is judged against tau.

  With that change (commit b966c86), ``signoff sim signoff/lane.toml
  model_ramp --corner ss`` on the schematic ran the reworked set and four
  short decks, the corner's own (125 C, 1.14 V) among them, in 295 CPU
  seconds: 162 for the set, 85 for the short decks (17.6 own, 26.6 at -40 C
  and 1.20 V, 22.3 at 125 C and 1.20 V, 18.5 at -40 C and 1.14 V) and 48 for
  training, the ramp and its eyes. The own short deck put the sampling offset
  at 39.09 ps, where the full set put it at 39.04 ps. Every shift below is a
  short deck against the own short deck.

  .. list-table::
     :header-rows: 1

     * - Figure
       - Value
     * - least eye while adapting (``eye_height_mv``)
       - 177.3 mV, at 125 C and 1.14 V
     * - eye at the corner before the ramp
       - 182.8 mV (detector A)
     * - sampling-instant shift against the corner (125 C, 1.14 V)
       - -18.3 ps at -40 C and 1.20 V, -14.9 ps at 125 C and 1.20 V, +3.6 ps
         at -40 C and 1.14 V
     * - greatest minus least shift over the ramp (``clock_drift_ps``)
       - 21.9 ps
     * - cycles to train
       - 4,333

  The shift at -40 C and 1.20 V was -9.6 ps on commit 2cc1efd, when the
  corner's own point came from the full set. The ramp was not run at tt or ff
  on that commit, and the model bench not at ff.

Channel
-------

The channel's ladder depended on the host
  The unit test that holds the committed nominal channel to the generator
  compared text, and failed on this host against a case written on another.
  The ladder comes from a least-squares fit, and its path follows the host's
  floating-point kernels, so single elements differ by up to 20% between hosts
  while the pulse response differs by 0.21% of the cursor (0.86 mV). The lane
  wrote a fresh fit at every run, so the transistor lane depended on the host
  as well. The lane now takes the committed netlist, as the cal_feedthrough
  bench already did, and the test compares the committed netlist with a fresh
  fit by their pulse responses, within 0.5% of the cursor.

CI cost after the review
------------------------

Summing-node set reworked
  After the review the phase sweep moved into the fine deck and is fitted
  between steps, the error thresholds are measured at dLev codes 8 and 56 with
  32 as a check, and no summing-node deck has a code register (h2 and DC in
  the taps deck are stepped at the switch gates). ``tools/compare_blocks.py``
  compared the blocks of the model bench at tt on commit a49bc2c with those on
  commit 2e0d1ff, the set before the rework, with both models at the codes
  that the a49bc2c run trained. The front end moved by 0.03% of its response
  at most (its record now starts 0.3 ns ahead of the step, not 1 ns). The tap
  table moved by 0.19% of full scale, with the taps deck's two stepped
  registers gone, since a register's load kick moves the summing node far less
  than the 0.04 mV that the code step bench read at a 31 to 32 step. The DC
  table moved by 0.16%, the data threshold from -1.390 to -1.388 mV, the
  sampling dip from 0.947 to 0.946, and the sampling offset from 25.8 to 26.6
  ps, where the old figure was the middle of a 6 ps grid step. The static
  curve through 20 mV steps stays within 0.2 mV of the one through 15 mV steps
  out to 170 mV, 0.5 mV at 200 mV and 1.8 mV in saturation. The model eyes at
  the same codes moved by 0.03% (186.18 to 186.24 mV) and 0.03% (200.72 to
  200.77 mV).

  CPU seconds of each ngspice run in those two model benches at tt, user plus
  system, while other benches shared the machine:

  .. list-table::
     :header-rows: 1

     * - Deck
       - Commit 2e0d1ff
       - Commit a49bc2c
     * - front end
       - 72.9
       - 58.0
     * - taps
       - 64.2 (52 ns, two registers)
       - 15.5 (25 ns)
     * - fine and phase sweep
       - 14.4 (fine ramp only, 24 ns)
       - 23.7 (42 ns)
     * - rising ramp at dLev 16, or transfer
       - 34.5 (48 ns)
       - 24.5 (38 ns)
     * - falling ramp at dLev 40
       - 19.9 (34 ns)
       - none
     * - dLev 8, 32 and 56
       - none
       - 15.0, 14.1, 13.1 (24 ns each)
     * - the set
       - 206.0
       - 163.9
     * - whole bench
       - 223.3
       - 179.2

  The same decks on commit 4004ce7, with level ramps of 24 steps, cost 196.6
  CPU seconds at tt (front end 67.6), so a deck's CPU time moves by up to 15%
  with what else runs on the machine, and figures from different runs compare
  only roughly. With 24 steps every threshold fell in the same step at tt and
  ss, since the held offset tracks the threshold, and with 16 steps (commit
  76b30ff) the thresholds read the same to 0.01 mV.

Code registers in the lane
  The ten code registers hold constant codes through a lane run and carry no
  data, but they were about a thousand of the lane's 2,591 transistors. The
  lane now holds them as the measurement decks do, keeping each register's ld
  input inverter as the load on ``lda`` and ``ldb``, and a short deck adds the
  registers' own energy. Its first version failed with an ``.ic`` syntax
  error, because the register outputs already carried the tap prefix and the
  deck added it again. The first ld period draws about twice the energy of the
  later ones while the registers settle from their start state, so the energy
  is read over the second period, which agreed with the third within 0.2% at
  tt.

  The tables come from ``signoff sim signoff/lane.toml lane --corner tt -j 3``
  on the schematic with the extracted summing node, first on commit 2689f1b
  (registers in the deck) and then on commit a5cf9aa (held codes), on a
  machine shared with other runs.

  .. list-table::
     :header-rows: 1

     * - CPU seconds at tt
       - registers in the deck
       - held codes
     * - block measurements (five decks)
       - 215
       - 206
     * - register energy deck
       - none
       - 52
     * - two lane decks, 394 bits
       - 1,413
       - 836
     * - per simulated bit
       - 3.6
       - 2.1
     * - whole bench (bench process and ngspice)
       - 1,653
       - 1,113
     * - wall time
       - 15 min
       - 10.6 min

  .. list-table::
     :header-rows: 1

     * - Figure at tt
       - registers in the deck
       - held codes
     * - ``eye_a_mv``, ``eye_b_mv``
       - 246.6, 248.2
       - 245.8, 248.1
     * - ``model_eye_mv``
       - 240.06
       - 240.06
     * - ``model_error_pct``
       - 2.66
       - 2.35
     * - ``energy_pj_per_bit``
       - 7.153
       - 7.150
     * - ``register_energy_pj_per_bit``
       - none
       - 0.089
     * - ``bit_errors``, ``bits_checked``, ``eout_mismatches``
       - 0, 288, 0
       - 0, 288, 0

  Over the checked bits of both segments, the summer voltages of the two runs
  differ by 0.25 mV rms and 1.45 mV at most, and by 0.83 mV at most at the
  sampling instants. The runs differ by tens of millivolts only before the
  clocks start, where the registers settle from their start state. The held
  lane deck at tt solved 6,859 equations over 7,108 accepted time points (224
  rejected) with 28,378 Newton iterations, and the device evaluation was 421
  of its 422 seconds, so the cost is set by the devices and the time points
  that the clock and data edges force, not by the solver.

  At ss on commit a5cf9aa the held lane bench took 952 CPU seconds (739 for
  the two lane decks, 1.9 s a simulated bit, and 42 for the register energy
  deck) and 8.1 minutes of wall time. It met every lane row with an eye of
  216.2 mV (217.4 mV in the whole run on commit c35940a), 5.80 pJ/bit of which
  0.076 are the registers', 3.0% model error, and no bit errors or error
  demux mismatches over 272 checked bits.

  The front-end deck of the measurement set holds its registers in the same
  way, which took it from 64 to 42 CPU s at tt and moved the front-end
  response by 0.15% and the model eye by 0.15% at most (model bench at tt on
  commits f5e996a and 3cf9d0b).

Option changes that looked cheaper but were not
  Gear integration with trtol 14, tighter abstol and vntol, and a 10 ps time
  step on the demux deck changed its Newton iterations by -3% to +8%, while
  its CPU seconds moved by 10 to 16% between runs with the load from other
  runs. Deck options are compared by their time points and Newton iterations
  (ngspice's ``rusage``), not by CPU seconds alone.

A missing vector passes silently in batch mode
  In an ngspice batch run, ``print`` of a vector that does not exist prints
  nothing and exits 0. The runner's own test forces a failure with an unknown
  subcircuit instead.

Sources stood in for the held code registers
  The lane, front-end and measurement decks drove each DAC's switch gates
  from pulse sources behind the register driver's tt output resistance, at
  every corner, where the drivers are about 1.4 times weaker at ss. That put
  an ideal source in place of an IP block. Each such register is now a
  ``held_register`` (``spice/held_register.sp``): the register's own ld
  inverters and switch drivers with the same sizes, each bit's storage node
  tied to a rail by the code. A unit test compares its devices with
  ``code_register``'s, terminal for terminal. The taps deck, the only
  measurement deck that loads new codes, places whole registers for h2 and DC
  on ``lda`` of the divider block. The divider loads once every four
  half-rate periods, so its code slots grew from two periods to four and the
  deck from 25 to 45 ns. The ramp's short deck would have needed the divider
  for one load back to code 32. It now holds h2 at 0 and h3 at 63 instead,
  so it loads nothing. Run alone at tt on the model bench's blocks of commit
  29f61e4, that cost 38.2 CPU s against 32.5 (84.4 with a whole h2 register
  and the divider), and it moved the short deck's data threshold from -1.34
  to -2.00 mV and its sampling offset from 28.4 to 28.2 ps, which the ramp
  takes only as differences between short decks. At -40 C and 1.14 V the
  sampling offset moved from 38.9 to 36.2 ps, so the drift there went from
  17.6 to 15.0 ps. That comes from the registers' own drivers, not from the
  held codes: the same deck with h2 at 48 and h3 at 15 read 36.3 ps. The ramp
  bench at tt on commit 9512f35 then gave a least eye of 120.5 mV at 125 C and
  1.14 V and a clock drift of 15.0 ps, with its own trained codes, and its
  decks took 440.7 CPU s (short decks 27.9 to 33.4 each).

  The model bench at tt on commit ce546ce against the same bench on commit
  29f61e4 kept the clock delay, the data and error thresholds (within 0.002
  mV) and the sampling offset. The tap full scale went from 84.64 to 84.85
  mV, the sampling dip from 0.945 to 0.947 and the cursor from 135.2 to 135.4
  mV. Training then ended one code away on most taps, and the model eye at
  the trained codes went from 184.9 to 194.5 mV. The bench's decks took 322
  CPU s against 218: taps 91 against 19, fine 49 against 35, transfer 46
  against 33, the level decks 25 to 29 against 23 each and the front end 56
  against 62. Every summing-node deck now carries five held registers (140
  transistors), which is most of the rise outside the taps deck.

2.5 Gb/s, margin scan and power
-------------------------------

Ramp levels settled too briefly at 2.5 Gb/s
  The measurement decks started their clocks at a fixed 2 ns and read from
  two clock periods later, so at 2.5 Gb/s the first level of a ramp deck
  settled for only 3.9 ns before its first read, under the 4 ns that the
  deck's own test asks for. Every measurement deck now starts reading at
  4 ns at either rate, with its clocks started two periods earlier. The first
  level settles for 4.3 ns at 2.5 Gb/s and 4.5 ns at 2 Gb/s, and the 2 Gb/s
  decks came out the same, byte for byte, as before.

Margin scan read its error tails at bin centres
  The first margin scan summed each cumulative error tail from the centres of
  the voltage bins rather than from their outer edges, which moved the
  threshold by half a bin (50 uV) and a rate of 1e-7 by 0.11 in log10. A known
  answer in the scan's test (one grid point against Q(5)/2) showed it. The
  tails are now read at the bins' outer edges.

Zero-volt supply probes stopped the lane deck
  With a zero-volt source in series with each block's supply pin, ngspice's
  operating point of the lane deck settled on an unresolved demux latch, and
  the transient stopped with a time step of 14 fs on all three of the runner's
  fallbacks. Short trials showed it whenever the demux, divider or retiming
  latches were probed. The power run now gives each block group its own
  supply source at the same voltage, and fails if the lane's own supply still
  delivers more than 0.5% of the power, which catches a block left out.

dLev network over its power budget
  The power run at tt gave 2.07 mW for the two dLev DACs with their threshold
  loads, against the plan's 0.4 mW. The threshold loads are resistor dividers
  from vdd that draw about 0.6 mA a detector, and the plan counted the DACs
  alone. The clock buffers draw 0.8 mW less than planned, so the lane's total
  stays near the plan's 14 mW. Nothing was changed, since the energy row is
  met by half.

Logic flow
----------

Counters' logic in half a period
  The logic first captured ``dout`` and ``eout`` on the falling edge of
  clk250 and moved its counters on the next rising edge, which left the
  votes, the comparison and the counters' saturating step half a period. The
  first run of the OpenROAD flow missed setup by 2.04 ns at the slow Liberty
  corner. Taking the words from the ports on the rising edge instead needed
  hold padding of about the clock tree's latency on every demux input, which
  then sat on the critical paths (best of six runs -0.007 ns). The capture is
  on the falling edge again and a rank of retiming flops on the rising edge
  follows it, at the cost of one word of latency in every loop. The stale
  word count went from four to five and the harness attributes each update to
  the word presented two edges earlier.

Buffer chains from the timing repair
  After the tree, the repair's buffering moves put 14 ``sg13g2_buf_1`` in a
  row on the net from the checker's count of wrong bits, 1.5 ns of the 4 ns
  period at the slow corner. The count is now registered before it is added
  to the error counter, which puts the error count one word behind and takes
  the net off the critical paths.

Delay gates padded hold unevenly
  With the ports taken on the rising edge, the hold repair chose delay gates
  that were 2.6 times slower at the slow corner than at the fast one, while
  the tree's buffers are 2.2 times slower. That left 0.3 ns of extra delay on
  the demux inputs at slow. The retiming flops removed the need for that
  padding, and the delay gates are allowed again.

A fault patch went stale
  A shallower vote logic renamed the level sign that the dLev code uses, and
  the planted dLev sign fault no longer applied to the RTL. Unit tests do not
  apply the fault patches, so this showed only with ``git apply --check``.
  The patch was made again against the new RTL, and its copy of the logic
  bench's nominal case fails 9 checks.

Bench script shadowed the flow package
  ``benches/flow.py`` imported itself when it asked for the ``flow`` package,
  because Python puts the script's own folder first on its path. The bench
  now puts the project's root there.

The flow ran on one thread in CI
  ``.ci/run`` sets ``OMP_NUM_THREADS=1`` for the benches, and GNU ``nproc``
  follows it, so a flow script that took its thread count from ``nproc``
  routed on one thread in the whole run, and detailed routing alone took
  longer than the rest of the run. The script then counted the cores with
  ``getconf _NPROCESSORS_ONLN`` and gave the flow four of them at most. The
  thread count is now fixed at two in the flow's config, which costs the
  least CPU time on any host.

A lower utilisation missed setup
  At 55 % core utilisation and a placement density of 0.62 the wires grew
  with the core (18 % larger), and the slow corner's setup slack fell from
  +14 ps to -98 ps. Detailed routing's first pass left 1,726 violations
  against 1,807 at 65 % and 0.7, which saved no pass, and one
  antenna violation needed a diode and a second routing. The flow stays at
  65 % and 0.7, and the global router keeps Metal2 freer for pin access
  instead, which left 23 % fewer violations after the first pass.

Detailed routing's first pass crowded Metal2
  The flow spent most of its CPU time in detailed routing, whose first pass
  left 1,388 markers at any density, 832 of them Metal2 spacing and shorts
  beside the pins of small gates such as ``sg13g2_o21ai_1``. The tracks
  match the cells' grid and every pin had an access point. The global router
  kept 54 % of Metal2's derated capacity busy because it is the cheapest
  layer, so vertical routes ran over the Via1 pads of every row they crossed,
  while Metal4 and Metal5 stayed nearly empty. A further 252 markers were
  one net's notches, because Via2's Metal2 pad is 0.21 um wide on a 0.20 um
  wire. Global routing now leaves Metal2 to the pins (adjustment 0.9, and
  0.5 on Metal3), Metal2 wires are 0.21 um wide from global routing on
  (KLayout's copy of the LEF to match), and detailed routing reuses global
  routing's pin access. Placement stays as it was, because a LEF widened from
  the start changed it and missed setup at the slow corner by 44.5 ps. The
  first pass leaves 669 markers and routing ends after four passes instead of
  five, in 215 CPU seconds against 713 to 862. The flow took 416 CPU seconds
  against 937 to 1,092 for the same commit's base, and setup slack at the
  slow corner went from 44 to 29 ps (hold from 44 to 91 ps). The logic
  flow's notes give the runs.

Held code registers
-------------------

Registers and the divider lost their .ic under optran
  With ``lda`` from the divider, codestep's summer drifted by 0.1 mV over the
  twelve sampling instants at tt. The transient operating point of ``optran``
  had not kept the ``.ic`` states: ``lda`` started high and both loaded
  registers held other codes, so the first load moved them and kicked ``nb``
  by 0.2 mV, which took tens of nanoseconds to recover. The bench now sets
  ``.ic`` on the flops' storage nodes and the divider's load latch and uses the
  plain operating point, which keeps them. cal_feedthrough does the same.

An operating point per DAC code scattered the steps
  With held registers, the dac bench first found each of the 128 codes from
  its own operating point. Each needed gmin stepping (about 1,600 Newton
  iterations) and converged only to reltol, so adjacent steps scattered by up
  to 0.4 mV around those of the former dc sweep. The bench now moves h2's ties
  with ``alter`` in a stopped transient and reads each code 2 ns later. Steps
  agree with the dc sweep within 34 uV at tt.

Code step at ss with the load from the divider
  Once codestep took ``lda`` from the divider, the 31 to 32 step of h2 missed
  the ``code_step`` row at ss with 2.147 mV against 1 mV (0.113 mV at tt and
  0.008 mV at ff). ``lda`` was retimed through the load slave latch and two
  inverters and rose 0.31 ns after the sampling edge at ss. The register took
  another 0.33 ns, and its weak pull-downs brought the last gate down 735 ps
  after the edge, which left the summing node 265 ps to settle before the
  next. We now gate ``cka`` with a one-period enable from the load and logic
  master latches, so ``lda`` rises two gates after ``cka`` (``ldb`` likewise
  on ``ckb``). At ss the gates now move 430 to 559 ps after the edge and the
  step disturbs the summer by 0.324 mV (``signoff sim signoff/lane.toml
  codestep --corner ss`` on 98d3c69). ``code_load_lead`` grows from 973 to
  1155 ps at ss and stays inside its 500 to 1500 ps. Blocks and ports
  (Detector) gives the figures at every corner.

Gated load clock pulsed twice per load
  The first gate took ``load_a_master`` alone as its enable, as a clock gate
  usually does. That latch is high for two ``cka`` periods in four, so ``lda``
  pulsed on two successive ``cka`` edges, the second 160 ps before the
  ``clk250`` edge that launches the next code (codestep deck at ss on
  4433c65, probed).
  The enable is now ``load_a_master`` without ``logic_master``, which is high
  for exactly one period, and B's latch takes that enable rather than
  ``load_a``, which is also two periods wide.

Demux bench spent a quarter of its devices on loads
  The four slicers, six feedback latches and six guards of the demux bench
  only loaded the clocks and the decisions, and were 280 of its devices. They
  are now capacitors of their gate capacitance on those nets.

Whole registers in the measurement decks
  The taps and levels decks took their stepped codes into whole registers
  loaded from the divider's ``lda``, so each code slot had to be a whole
  number of load periods: 4 ns in the taps deck, and 8 ns with seven reads a
  code in the levels deck. The logic's code bits were launched one period
  after the start of the slot before, which suits a slot of one load period
  only. In the 8 ns slots the ``lda`` edge halfway through a slot loaded the
  next code in the middle of the reads, so code 40 read -120.94 mV (the
  threshold of code 48) and the model bench at tt on commit c829a6d failed
  with "error threshold does not follow the dLev code". The two decks also
  took 82.0 and 126.8 CPU s in that run.

  Every register of the measurement decks is now a held register. A stepped
  one has its storage nodes on ``code_tie``, and the deck stops its transient
  at each code change, moves the ties with ``alter`` and resumes. The taps
  deck is back to 2 ns slots (25 ns), the levels deck to a settling cycle and
  8 reads a code (67.5 ns), and the trained-level deck to 13 reads. The decks
  record the stepped registers' switch gates, and the bench fails on a wrong
  or half-switched code at any slicer edge that reads a slot. Note that
  ngspice reports the first stop after source stepping as "Too many
  iterations without convergence" and then carries on, and the waveforms run
  on without a gap.

  The model bench (``signoff sim signoff/lane.toml model --corner C -j 3``)
  ran on commit 88bef0e at tt and ss, schematic with the extracted summing
  node. The whole-register figures are from the failed run on c829a6d above,
  read from its waveforms where the bench stopped before printing them.

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt, held and tied
       - tt, whole (c829a6d)
       - ss, held and tied
     * - h2 weight at codes 0 and 63 (mV)
       - 84.761, -84.578
       - 84.961, -84.906
       - 81.747, -81.594
     * - ``tap_full_scale_mv``
       - 84.638
       - 84.853
       - 81.983
     * - DC DAC span (mV)
       - -171.61
       - -171.27
       - -159.24
     * - ``sampling_ratio``
       - 0.94538
       - 0.94704
       - 0.98672
     * - error thresholds at dLev 8 to 56 (mV)
       - 169.11, 111.84, 55.27, -4.16, -62.85, -120.16, -176.25
       - 170.00, 112.66, 54.44, -4.99, -120.94, -121.01, -177.21
       - 160.20, 105.69, 51.81, -3.21, -59.58, -114.26, -166.70
     * - codes A, codes B
       - 26 30 31 32 14, 25 29 31 31 13
       - not reached
       - 26 29 30 32 14, 26 28 29 33 15
     * - ``stat_eye_a_mv``, ``stat_eye_b_mv``
       - 216.06, 209.85
       - not reached
       - 195.34, 193.36
     * - CPU s, taps and levels decks in the bench
       - 37.4, 85.5
       - 82.0, 126.8
       - 27.6, 74.0
     * - ``deck_cpu_seconds``
       - 302.7
       - not reached
       - 234.5

  The thresholds at tt and ss agree within 0.01 mV with those of commit
  f9da261, whose levels deck had the same layout with the switch gates driven
  from sources. The tap full scale and the sampling ratio at tt are those of
  commit 29f61e4, whose taps deck had the same 2 ns slots, so the 0.25% that
  the whole registers added is most likely the longer settling of their 4 ns
  slots. The lane's trained-level deck, run alone on the tt blocks above at
  dLev 13 and 14, read 133.73 and 126.64 mV against 133.32 and 126.16 mV
  interpolated, in 39.0 CPU s. Run one after the other by hand at tt with
  ``rusage``, the taps deck took 35.5 CPU s (1,611 equations, 2,035 time
  points, 6,971 Newton iterations) against 98.8 s (2,667, 3,521 and 13,258)
  with whole registers, and the levels deck 69.2 s (1,623, 5,754 and 19,271)
  against 137.9 s (2,943, 5,250 and 18,785).

Deck cost for the review's CPU budget (review R28)
--------------------------------------------------

Newton iterations to 1 pA and 1 uV
  Most of every transient deck's time points are set by its 20 ps largest
  step (the lane deck at tt makes 70 a nanosecond against a floor of 50), and
  nearly all of its CPU is device evaluation, so what an option can still
  save is Newton iterations. Every deck asked for ngspice's defaults of 1 pA
  and 1 uV, far below anything a bench reads. The decks now stop at 1 nA and
  100 uV (``abstol``, ``vntol``), and the front-end and summing-node decks
  print ngspice's ``rusage`` as the lane decks do. We compared copies of the
  29f61e4 run's decks, on the same machine, at the defaults, at 100 pA and
  10 uV, and at 1 nA and 100 uV (a dash where we did not run it):

  .. list-table::
     :header-rows: 1

     * - Deck
       - Defaults
       - 100 pA, 10 uV
       - 1 nA, 100 uV
       - What 1 nA and 100 uV moved
     * - lane, tt, first 33 ns
       - 6,537
       - 6,304
       - 6,118
       - summer at the slicer edges 0.35 mV, no decision
     * - lane, ss, first 38 ns
       - 7,794
       - 7,558
       - -
       -
     * - lane as one run, tt
       - -
       - 47,792
       - 46,371
       - summer at the first segment's sampling instants 0.40 mV
     * - lane as one run, ss
       - -
       - 44,581
       - 43,150
       - the same, 0.11 mV
     * - fine, tt
       - 11,901
       - 11,216
       - 10,559
       - data threshold 0.6 uV, sampling offset 0.008 ps
     * - measurement set, tt
       - -
       - 48,889
       - 45,916
       - every field 0.04% at most
     * - measurement set, ss
       - -
       - 45,522
       - 43,556
       - every field 0.10% at most (sampling offset 0.04 ps)
     * - register energy, tt
       - 3,522
       - 3,457
       - -
       -
     * - front end, tt, transient
       - 1,950
       - 1,901
       - 1,838
       - response 0.018% of its peak

  The time points stayed the same in every deck. ``tools/compare_blocks.py``
  gave every field of the measurement set within 0.04% (tt) and 0.10% (ss)
  of the 29f61e4 run's, the largest being the data threshold (about 1 uV)
  and the sampling offset, and the statistical eyes at the same codes within
  0.012 mV. The lane bench at tt and the model bench at tt were run on
  commit 89fa48c with the floors at 100 pA and 10 uV (below), and the looser
  floors on copies of the decks only.

Two lane runs paid twice for settling
  The lane ran as two parallel runs of 16 checked words, and each carried its
  own 24 settling bits, the 21 ns before the clocks start and the demux
  latency behind its last word: 394 bits simulated for 256 checked at tt.
  Before the clocks start a nanosecond costs about 125 Newton iterations, and
  about 315 once they run. The lane is now one run of 32 words, 325 bits.

  We ran the 29f61e4 run's lane at tt and at ss again as one run on commit
  89fa48c, with the same blocks, codes, phase and pattern, and compared it
  with that run's two segments bit by bit:

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt, two runs
       - tt, one run
       - ss, two runs
       - ss, one run
     * - Newton iterations
       - 57,114
       - 47,792
       - 53,251
       - 44,581
     * - CPU seconds
       - 1,043
       - 786
       - 994
       - 746
     * - bit errors, error demux mismatches
       - 0, 0
       - 0, 0
       - 0, 0
       - 0, 0
     * - eye A, B (mV)
       - 245.37, 243.22
       - 245.37, 244.56
       - 216.67, 217.47
       - 216.77, 217.49
     * - energy per bit without the registers (pJ)
       - 6.985
       - 6.986
       - 5.686
       - 5.683

  The bits that the first segment checked agree within 0.53 mV at the
  sampling instants at tt and 0.002 mV at ss, which is what the floors of
  100 pA and 10 uV move over a whole run, since the deck is the same up to
  the first segment's end. Those of the second segment differ by up to 1.3 mV (tt) and
  1.7 mV (ss), most in its first 64 bits, because 24 bits of pattern ahead of
  them did not settle the front end as the longer run does, so the one run is
  the better reference. The iteration count fell by 16% at both corners, of
  which the floors of 100 pA and 10 uV take about 3%. With the floors now in
  use the one run takes 46,371 (tt) and 43,150 (ss), 19% fewer than the two. The CPU seconds come from
  different loads on the same machine (about 23 on 8 cores for the whole run
  and 12 for ours), so the iterations are the fair measure. On a core of its
  own the single run takes about 13 minutes against about 9 for each of the
  two parallel ones, which lengthens the lane bench's wall time by about 4
  minutes.

Lane bench with both changes
  ``signoff sim signoff/lane.toml lane --corner tt -j 3`` on commit 031c0ba
  (schematic, drawn summing node from its extraction) took 1,070 CPU s, of
  which 1,048 in the decks (1,312 in the 29f61e4 run, at a higher load) and
  803 in the one lane run (46,560 Newton iterations against 57,114 for the
  two). It met every lane row: no bit errors over 272 checked bits, every
  PRBS7 position met by both detectors, no error demux mismatch, an eye of
  244.3 mV (243.2), 7.15 pJ/bit (7.07) and the model within 1.6% (1.1%).
  Training stopped at other codes for detector A (h3 28, DC 33 and dLev 15,
  against 29, 34 and 14), which moves the energy and the eyes. With the
  29f61e4 run's codes the one run gives the same energy to 0.03%.

Other deck options
  We tried these on copies of the 29f61e4 run's decks at tt, compared by
  Newton iterations and by the summer at the slicer edges. None is in the
  decks.

  * A 40 ps largest step took 29% fewer time points but only 10% fewer
    iterations, with 157 rejected points against 34, and moved the summer by
    1.8 mV.
  * ``reltol`` of 2e-3 saved 5% and moved the summer by 0.66 mV. ``chgtol``
    of 1e-13 saved 4.5% and moved it by 1.4 mV.
  * Gear integration with ``trtol`` 14 on the fine deck took 4% more
    iterations and moved the sampling offset by 2.3 ps.
  * Clock sources without PWL corners (a tanh of a sine with the same 50%
    times and slope) took 7% fewer iterations but moved the slicer edges by
    6 ps.
  * Without the ``.ic`` lines of the held registers the front end's
    operating point took 145 iterations instead of 338 (8% of the deck) with
    every figure the same, but the lane deck's took more (270 against 185).
    The slicers' latches are bistable with the clocks stopped, and a
    different start left the summer 31 mV apart until the first clock edge,
    with no change after it.
  * An ac analysis at the front end's operating point with a 4.6 ns
    transient for the clock delay cost 33 CPU s against 49, but its response
    differed from the 50 mV step's by 1.4% of the peak between 1 and 4 GHz.

Deck benches cut to their rows
------------------------------

The deck benches demux, fbtiming and cal_feedthrough now run only as long as
their rows read, with every divider start state, tap and corner kept. We ran
each with ``signoff sim signoff/lane.toml BENCH --corner C -j 1`` on commit
dd4379a (before) and on commit a20ebea (after), schematic with the
extracted summing node. The table gives ``deck_cpu_seconds`` summed over a
bench's runs. At tt the two ran side by side at the same moment. At ss and ff
they ran one after the other on a machine that other runs loaded to between 5
and 9, so those pairs carry about a quarter of load noise.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - demux, four start states
     - 165.4
     - 149.2
     - 156.8
     - 138.7
     - 192.0
     - 170.2
   * - fbtiming
     - 43.6
     - 28.8
     - 31.7
     - 26.7
     - 60.9
     - 27.0
   * - cal_feedthrough
     - 44.3
     - 29.8
     - 40.3
     - 27.2
     - 48.3
     - 31.3

fbtiming paid for gmin stepping in every run
  At tt and ff the operating point of each of the four runs failed plain
  Newton and dynamic gmin stepping. At tt true gmin stepping reached it in
  1,766 iterations, a third of the run's, and at ff only source stepping did.
  The deck gave no start to the DAC steering nodes of the extracted summing
  node, as the dac and codestep benches do. With the same nodesets the
  operating point converges at once at every corner (36 iterations at tt).
  Each run also reset the circuit to move the code ties through
  ``alterparam``, and a reset parses the deck and the kit's libraries again
  (1.1 s). The ties and the aperture probe's steps are now moved with
  ``alter``, and each run ends 0.1 ns after its last read: the reference and
  h3 at 12 ns, h2 at 10 ns and h4 at 11 ns. The settled value of a tap is
  still read 2.9 ns after its change, so the settling that the rows measure
  is all in the run. The probe loses the slots past a run's end, delays of
  165 to 215 ps, where the aperture closes at 30 to 45 ps. At tt and ss every
  figure is the same to ten digits. With ``rusage`` added to copies of the
  tt decks, the four runs took 13,101 Newton iterations and 3,215 accepted
  time points against 20,923 and 3,436, of which the operating points 144
  iterations against 7,219. At ff, where the old deck's operating point came
  out of source stepping, the figures moved by less than 1 ps:

  .. list-table::
     :header-rows: 1

     * - fbtiming at ff
       - Before
       - After
     * - ``h2_settle_ps``, ``h3_settle_ps``, ``h4_settle_ps``
       - 607.39, 628.49, 651.65
       - 607.59, 628.23, 650.70
     * - ``h3_arrival_ps``, ``h4_arrival_ps``
       - 148.24, 147.97
       - 148.12, 148.01
     * - ``aperture_guard_ps``
       - 117.97
       - 118.01

  The rows at tt and ss read 160.39 and 218.64 ps (guard), 694.45 and
  934.80 ps (h2), 663.63 and 762.95 ps (h3), 679.77 and 793.85 ps (h4), both
  before and after. h2 at ss still settles 65 ps inside its window.

cal_feedthrough read its LSB after the input
  The DC tap's step from code 32 to 33 was loaded at 33.7 ns, after the
  feedthrough window, so the run went on to 37 ns. It is now loaded at 5.7 ns,
  while the input is still in the channel's 10.5 ns of delay, and read at 5.6
  and 8.4 ns as before against the load. From 9 to 14 ns the summer stayed
  within 1 uV of its value at 8.4 ns (tt), so the input now leaves 3 ns
  earlier, and the window and the run end at 30.5 ns. The operating point
  failed dynamic and true gmin stepping (about 2,500 iterations, 10 s at tt)
  before source stepping found it. With ``gminsteps=0`` it goes to source
  stepping at once, and an operating point with and without gmin stepping
  gives every node voltage within 10 uV at tt. With ``rusage`` added to
  copies of the tt decks, the run took 9,090 Newton iterations and 2,264
  accepted time points against 13,437 and 2,718, of which the operating
  point 202 iterations against 2,724. The window now sees the DC tap at
  code 33 rather than 32, and the input three clock periods earlier against
  the load clock, which moved the feedthrough by up to 2%:

  .. list-table::
     :header-rows: 1

     * - cal_feedthrough
       - ``feedthrough_mv`` before, after
       - ``lsb_mv`` before, after
       - ``feedthrough_lsb`` before, after
     * - tt
       - 0.08116, 0.07931
       - 1.3887, 1.3888
       - 0.0584, 0.0571
     * - ss
       - 0.45006, 0.45007
       - 1.2919, 1.2899
       - 0.3484, 0.3489
     * - ff
       - 0.29619, 0.29613
       - 1.5004, 1.5007
       - 0.1974, 0.1973

  With the summer fault (``tests/faults/cal_select_swapped.patch``) applied
  to a copy, the bench fails its row at 137.8 LSB at tt (175.3 before, where
  the LSB was read in the input's tail), 136.4 at ss and 123.2 at ff, and
  takes 28.9 CPU s at tt against 41.8 before (run one after the other).

demux ran every start state to 23 ns
  The start state decides which falling ``clk250`` edge is the first word
  after settling: 10.84 ns at tt in state 1 0, and 1, 2 or 3 ns later in
  states 0 0, 1 1 and 0 1. Every state ran to 23 ns, which the latest needs
  for its third word. Each run now stops after its own third word, 0.46 ns
  later at tt and 0.35 ns at ss (where the first edge comes 0.12 ns later),
  19.3 to 22.3 ns, 83.2 ns for the four states against 92. In state
  0 0 at tt the run took 1,194 accepted time points and 6,053 transient
  iterations against 1,348 and 6,881. Every state checks three words in each
  demux, and every row figure is the same at tt, ss and ff (``index_offset``
  0, ``word_errors`` 0, ``ld_lead_ps`` 1108.7 to 1109.2 at tt, 1153.5 to
  1154.8 at ss, 1079.5 to 1080.0 at ff). State 1 0 at tt and ff had read a
  fourth word before, so its ``supply_ma``, averaged over the words, went
  from 1.1107 to 1.0663 mA at tt and from 1.2030 to 1.1545 mA at ff.

Deck bench cost (review R34)
----------------------------

The offset, dac and codestep decks print ngspice's ``rusage`` counts beside
``deck_cpu_seconds``. We compared each change with its base on one machine by
Newton iterations, because the CPU seconds moved by up to a third with the
load beside them (about 7 on 8 cores during these runs). Each run is
``signoff sim signoff/lane.toml BENCH --corner C -j 1`` (schematic around the
extracted summing node), the base on commit 998be2d and the result on commit
8e6d6e1.

Offset operating point fell back to gmin stepping
  The offset deck set nodesets on the bias, the summer and the slicers but not
  on the DAC steering nodes, which the dac deck already starts near their
  working point. Newton's method then missed the operating point in 19 of 30
  mismatch samples at tt, 28 at ss and 27 at ff. Dynamic gmin stepping failed
  and true gmin stepping found the point after about 2,400 iterations, and the
  deck did this twice a sample, once for the untrimmed summer and once more
  for the transient. The deck now has the dac deck's nodesets and reads the
  untrimmed summer at the transient's first point, which is the same circuit.
  Every sample at tt and ss now converges from the nodesets in about 60
  iterations (one sample at ff still steps). At tt this alone took the 30
  samples from 146,244 to 61,479 iterations, and moved no residual by more
  than 5 uV and no trim code.

Offset code reads settle for 0.5 ns
  After the threshold search each trim code was read 1.24 ns after the held
  register's ties moved. The register's gates move at the stop itself, and
  the summer settles with a time constant of about 0.1 ns, so it is now read
  after 0.74 ns. The shorter reads save 5% of the iterations. Every sample
  keeps its trim code at every corner.

Dac integration
  After each code change the trapezoidal rule rang from one time step to the
  next by up to 30 uV and held every step at the 250 ps limit. We compared
  variants on a copy of the tt run against reads 4 ns after each change with
  Gear and 100 ps steps (full scale 92.8288 mV, smallest step 2.75742 mV).
  Gear with a 400 ps limit reads every code within 17 uV and every step
  within 15 uV of that reference, against 24 and 20 uV for the trapezoidal
  rule at 250 ps, with a quarter fewer iterations. Shorter slots missed the
  reference by more (66 uV on a step with 1.2 ns a code, Gear and 250 ps, and
  95 uV on a read with 1 ns and the trapezoidal rule), and so did a 670 ps
  limit (49 uV on a read), so the 2 ns slot stays.

Gmin stepping in the dac and codestep decks
  Newton's method alone misses codestep's operating point at every corner and
  the dac deck's two operating points at ss and -40 C. Both kinds of gmin
  stepping then failed, after about 2,600 iterations in codestep, before source
  stepping found the point. Both decks now set ``gminsteps=0``, so source
  stepping starts at once. It finds the same point in about 200 iterations
  (at tt every node of codestep's agrees to all printed digits).

Codestep ends after its last read
  The codestep deck ran 3.5 ns past the last sampling edge that the
  ``code_step`` row reads, to flip h3's sign through its guard and to load
  dLev code 48. Those figures fed no row. The taps' settling through their
  sign switches is judged by the fbtiming bench, and the dLev network is
  measured at every code by the model's levels measurement. The transient
  now stops at 15.6 ns, the guard's decision and dLev's bit 5 are held, and
  ``sign_settle_ps``, ``sign_step_mv``, ``dlev_span_mv``, ``threshold_cm_v``
  and ``thd_v`` are no longer printed. Their last values were:

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt
       - ss
       - ff
     * - ``sign_settle_ps``
       - 445.63
       - 488.00
       - 418.38
     * - ``sign_step_mv``
       - 179.37
       - 166.13
       - 194.55
     * - ``dlev_span_mv``
       - 255.63
       - 238.69
       - 273.84
     * - ``threshold_cm_v``, ``thd_v``
       - 0.8411, 0.8390
       - 0.8025, 0.8032
       - 0.8796, 0.8805

Cost before and after
  Newton iterations and ngspice's CPU seconds of each bench at each corner,
  summed over its runs (30 samples for offset, three temperatures for dac).
  The base runs met a lighter load than the results, so the iterations are
  the fair measure.

  .. list-table::
     :header-rows: 1

     * - Bench, corner
       - Iterations before
       - Iterations after
       - CPU s before
       - CPU s after
     * - offset, tt
       - 146,244
       - 58,615
       - 244.1
       - 103.0
     * - offset, ss
       - 195,929
       - 57,151
       - 293.4
       - 100.2
     * - offset, ff
       - 188,173
       - 62,123
       - 272.4
       - 108.5
     * - dac, tt
       - 25,659
       - 19,762
       - 36.5
       - 29.1
     * - dac, ss
       - 29,742
       - 19,563
       - 41.7
       - 27.0
     * - dac, ff
       - 25,649
       - 19,095
       - 31.3
       - 32.0
     * - codestep, tt
       - 8,304
       - 4,735
       - 36.5
       - 18.7
     * - codestep, ss
       - 8,079
       - 4,460
       - 39.9
       - 16.5
     * - codestep, ff
       - 9,006
       - 5,426
       - 38.6
       - 20.3

  The summer configuration's dac row at tt (extracted) went from 8,587 to
  6,515 iterations with the same figures as the lane's. Run side by side at
  tt, each base beside its result, the three benches took 215.7, 30.9 and
  32.9 CPU s before and 106.8, 26.0 and 16.2 after (offset, dac, codestep),
  279.5 against 149.0 in all.

Figures that moved
  .. list-table::
     :header-rows: 1

     * - Figure
       - Before
       - After
     * - ``offset.residual_mv``, worst of 30 at tt, ss, ff
       - 3.2433, 2.9341, 3.4900
       - 3.2441, 2.9209, 3.4916
     * - ``offset.residual_mv``, largest change of one sample at tt, ss, ff
       -
       - 5.8, 33.3, 3.3 uV
     * - ``dac.full_scale_mv`` at tt, -40 C and 125 C
       - 92.8084, 93.1424, 92.0081
       - 92.8224, 93.1559, 92.0230
     * - ``dac.full_scale_mv`` at ss (125 C) and -40 C
       - 87.1407, 87.0544
       - 87.1556, 87.0666
     * - ``dac.full_scale_mv`` at ff (-40 C) and 125 C
       - 98.0511, 96.0006
       - 98.0523, 96.0015
     * - ``dac.min_step_mv`` at tt, -40 C and 125 C
       - 2.7371, 2.6852, 2.7785
       - 2.7547, 2.7026, 2.7953
     * - ``dac.min_step_mv`` at ss (125 C) and -40 C
       - 2.5493, 2.3885
       - 2.5567, 2.4040
     * - ``dac.min_step_mv`` at ff (-40 C) and 125 C
       - 2.9755, 3.0012
       - 2.9716, 2.9952
     * - ``codestep.code_step_glitch_mv`` at tt, ss, ff
       - 0.02055, 0.32376, 0.0068
       - 0.02066, 0.32377, 0.0064

  The codestep figures moved because dLev's bit 5 no longer changes at
  14.95 ns. Every other figure that these benches print is unchanged to its
  printed digits, except the dac's ``lsb_mv`` (0.2 uV at most),
  ``summer_cm_v`` (18 uV) and ``supply_ma`` (0.08 uA).

Undecided slicer read and an uncounted fault
--------------------------------------------

The first whole run of the cheaper measurement set (commit ff48cb9, on two
cores) failed twice, and both were mended before the run on 289cea1.

* The ramp bench at ss stopped in its short deck at -40 C and 1.14 V with
  "logic level undecided at 12.909 ns (0.360 V)". The fourth read of the
  fine ramp put the summer at -0.47 mV, within a fraction of a millivolt of
  the data threshold, and the slicer's SR latch was still at 0.37 V when it
  was read 0.8 ns after the edge. A slicer that has not resolved by then had
  its input on the threshold, so a ramp now takes such a read's own level as
  the crossing, provided it lies between the ramp's 0s and 1s, and the phase
  sweep leaves such a step out as it does a step whose summer crosses twice.
  The same deck then gives a threshold of -0.47 mV, where halfway between its
  neighbours gives -0.48 mV.
* The h2 fault ended the model bench with an error at its first
  measurement, so ``model_eye`` had no value, and signoff counts a fault only
  where a row goes from met to missed with a value. The bench now prints the
  h2 table's fall (``h2_table_fall_mv``) and exits normally, and the fault
  is aimed at our own row ``h2_table_falls`` on that figure.

Slicer resolution at ss
-----------------------

The plan's Blocks table gives the slicer 150 ps to resolve 1 mV at ss. On
the schematic of commit 9434b33 the ``resolve`` row of signoff/slicer.toml
reads 214.3 ps at tt, 299.7 ps at ss and 153.1 ps at ff, so it is missed at
every corner. We probed the latch in the resolve bench at ss, worked out what
any sizing of this topology can reach, and tried three sizings. None comes
near 150 ps, and spice/slicer.sp is left as it was.

Where the 300 ps go
  Sixty picoseconds after the clock's VDD/2 crossing ``fn`` and ``fp`` are
  down, the latch nMOS are on, and the 1 mV input has put 1.8 mV between
  ``on`` and ``op`` (common mode 0.72 V). The other 240 ps are regeneration
  from 1.8 mV to 577 mV, 5.8 time constants of 42 ps. At the metastable point
  ``on`` and ``op`` sit at 0.53 V with ``fn`` at 8 mV, and each side carries
  only 23 uA: the latch nMOS has 63 mV of overdrive (gm 0.28 mS), the pMOS
  gm is 0.19 mS, so each node carries about 20 fF. The same latch devices
  cross-coupled with no other load regenerate with 32 ps at ss (30 ps at the
  best nMOS to pMOS ratio, 22 ps at tt), so the SR inverters, the precharge
  and equaliser devices and the stack under the latch add the remaining
  quarter. The auxiliary pair's common-mode current, which dilutes the main
  pair's differential during integration, costs nothing measurable: with its
  tail cut to 0.3 um the bench read 305 ps.

What is within reach
  Even with the bare latch's 30 ps, 60 ps of integration and 1.8 mV at the
  start give 60 + 30 x 5.8 = 234 ps. Resolving in 150 ps at ss needs either
  a time constant of 15 ps, half what the kit's low-voltage devices give at
  1.14 V and 125 C at any width, or about 30 mV on ``on``/``op`` when
  regeneration starts, a gain of 30 ahead of the latch that this topology
  has no stage for. Latch widths from 1 to 3 um (nMOS) and 2 to 6 um (pMOS)
  all read between 292 and 430 ps at ss. A 6 um nMOS read 354 ps, and 9 um
  nMOS with 6 um pMOS kept its previous decision against the 1 mV.

The three attempts each add one idea to the one before:

1. faster integration: tails ``xmt`` and ``xmta`` 8 to 16 um
2. more current at the trip point: latch pMOS ``xm5`` and ``xm6`` 2 to 3 um
3. lighter load on ``on``/``op``: SR inverter inputs ``xm11``/``xm13`` 1 to
   0.8 um and ``xm12``/``xm14`` 0.5 to 0.4 um

All figures are on the schematic, from ``signoff sim signoff/slicer.toml
BENCH --corner C --schematic`` with the attempt's sizes in spice/slicer.sp
(offset rows with 30 samples). Clock to q for 50 mV is the resolve deck
with 25 mV a side in place of 0.5 mV. The input capacitance is read from an
ac run at 1 GHz on ``inp`` with the clock held low (tracking) and held high
with 20 mV applied (decided), the clock pin's with the clock low, and the
supply current from the resolve deck with the slicer on a supply of its own,
averaged over its two timed periods at 1 GHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - Now
     - 1
     - 2
     - 3
   * - resolve at tt, ss, ff (ps)
     - 214.3, 299.7, 153.1
     - 210.1, 294.4, 148.9
     - 203.3, 286.6, 144.3
     - 199.0, 281.4, 141.1
   * - regeneration time constant at ss (ps)
     - 42.3
     - 42.1
     - 39.3
     - 38.3
   * - clock to q for 50 mV at tt, ss, ff (ps)
     - 256.2, 355.2, 185.7
     - 252.1, 349.7, 181.6
     - 256.4, 356.1, 184.7
     - 267.7, 371.3, 192.5
   * - kickback residue at tt, ss, ff (mV, at most 1.6)
     - 0.039, 0.064, 0.010
     - 0.111, 0.088, 0.099
     - 0.111, 0.089, 0.099
     - 0.111, 0.088, 0.097
   * - worst residual offset at tt, ss, ff (mV, at most 12)
     - 3.24, 2.92, 3.49
     - 3.25, 2.92, 3.49
     - 3.25, 2.77, 3.49
     - 3.25, 2.77, 3.49
   * - untrimmed offset sigma at tt, ss, ff (mV, at most 16)
     - 12.68, 12.72, 13.22
     - 12.79, 12.76, 13.24
     - 12.77, 12.86, 13.29
     - 12.72, 12.84, 13.29
   * - input capacitance at tt, clock low and high (fF)
     - 3.88, 6.94
     - 4.00, 6.97
     - 4.00, 6.98
     - 4.00, 6.98
   * - clock pin capacitance at tt (fF)
     - 21.9
     - 34.6
     - 34.6
     - 34.6
   * - supply current at tt, 50 mV and 1 mV inputs (uA)
     - 129.7, 140.2
     - 134.8, 145.4
     - 137.6, 149.1
     - 137.1, 147.8

Four slicers draw 0.62 mW at tt now (50 mV inputs, 0.67 mW with 1 mV) and
0.66 mW (0.72 mW) with attempt 2, inside their 0.8 mW. Attempt 2 is the best
that holds every figure, so the lane's fbtiming bench was run on it at ss
and ff, on the extracted summing node with the schematic slicer (lane.toml
with the slicer's layout keys taken out, since ``--schematic`` also swaps
in the summing node's schematic, whose nodes the deck's nodesets don't
name).

.. list-table::
   :header-rows: 1

   * - fbtiming figure
     - Now, ss
     - Attempt 2, ss
     - Now, ff
     - Attempt 2, ff
   * - ``h2_settle_ps``
     - 934.8
     - 934.5
     - 607.6
     - 618.7
   * - ``h3_settle_ps``
     - 762.9
     - 772.1
     - 628.2
     - 639.3
   * - ``h4_settle_ps``
     - 793.9
     - 801.9
     - 650.7
     - 666.5
   * - ``aperture_guard_ps``
     - 218.6
     - 222.3
     - 118.0
     - 117.1

Attempt 2 gains 13 ps at ss (4%), well short of the 150 ps and well inside
the 10 to 50% that the drawn cell adds. For that it triples the kickback at
tt, puts 13 fF more on each slicer's clock, and makes h3 and h4 settle 8 to
9 ps later at ss without moving h2, so it is not taken. Attempt 3 buys 5 ps
more with 15 ps of clock to q at ss, which h2 pays in full. The ``resolve``
row therefore stays open at every corner. For h2 the larger lever is the SR
stage rather than the latch: with 50 mV at ss ``on`` and ``op`` are VDD/2
apart 136 ps after the clock, and q follows 220 ps later.

SR stage sized for the drawn wiring
-----------------------------------

With the compact drawing (58ffa8b) the lane's fbtiming bench still missed
``feedback_settling_h2`` at ss: h2 had 2.24 mV left at the next sampling edge
against the 1.62 mV that 1% of its 161.7 mV step allows (``signoff sim
signoff/lane.toml fbtiming --corner ss`` on 468ffc9). The slicer's clock to q
was the cause. A copy of the resolve deck with a 50 mV input, timing each
node of the SR stage from the clock's VDD/2 crossing at ss, gave these
crossings (ps):

.. list-table::
   :header-rows: 1

   * - Node
     - Schematic, before
     - Extracted, before
     - Schematic, after
     - Extracted, after
   * - on/op VDD/2 apart
     - 136
     - 172
     - 140
     - 177
   * - sb rises
     - 167
     - 207
     - 167
     - 203
   * - sbb falls
     - 241
     - 292
     - 232
     - 270
   * - qb falls
     - 216
     - 264
     - 215
     - 258
   * - q rises
     - 355
     - 419
     - 314
     - 358

The 3 um output pmos took about 125 ps to lift q through its 68 fF load at
ss, and the 1u/0.5u inverters were slowed by 2.5 to 3 fF of drawn wire on
sb, rb, sbb and rbb, where xm18's 4 um gate also sits on sb. The output
pmos xm15 and xm17 are now 6 um, the buffer inverters xm23 to xm26 2u/1u and
the detector inverters xm11 to xm14 1.5u/0.75u. The wider detectors add a
little load on on and op (4 ps on the latch at ss), which the resolve row,
already open, pays. On the extraction fbtiming then gives h2, h3 and h4
settled in 686.7, 661.0 and 694.7 ps at tt, 914.6, 775.9 and 803.8 ps at ss
and 461.8, 637.9 and 663.7 ps at ff, with the aperture guard at 153.7, 210.4
and 113.8 ps (ea310f5, one run a corner). DRC and LVS of the slicer pass
with the new sizes.

Balanced slicer tails
---------------------

Failure: with the drawn slicer the lane bench at ss finds 3 to 6 error bits
that disagree with the summer against the measured error threshold (the
pending row on the error bits at ss). On 9381229 the extracted tails differ:
``sm`` 10.70 fF and ``sa`` 9.18 fF of wiring (sums of the capacitors on each
net in ``build/extracted/slicer_merged.spice``). The lane bench at ss on
9381229's extraction (``signoff sim signoff/lane.toml lane --corner ss``, run
again on a fresh machine, 856 CPU s) again gave 6 mismatches, with every other
row met: eye 219.5 mV, energy 5.94 pJ/bit, model agreement 2.80%, level line
0.70 mV, margin centre 1.80 ps, 256 PRBS7 bits without error.

Attempt: the dummies' inner stripes end on the nearest shield (vss:d), so no
vss wire runs beside xm1's outer sm drop (sm 10.70 to 10.44 fF), and ``sa``
runs on past the pair row to 6.95 um from the axis beside a lengthened vss:b
shield (sa 9.18 to 10.34 fF). DRC, LVS and extraction of the slicer passed
(``signoff run signoff/slicer.toml --only drc,lvs,pex``, area unchanged at
540.46 um2) and the layout tests passed.

Result: the same lane bench at ss on that extraction stopped after 107 CPU s,
before the transistor lane: the error slicer's threshold at dLev code 56 left
the window of its fine ramp (``LEVEL_PLACES`` in the measurement set, placed
from a wide scan of 9381229's extraction), "the ramp never crossed the
threshold". Balancing the tails moves the error slicer's threshold at the
code ends, so the windows must be placed again from a wide scan before the
error bits can be judged. The commit was reverted, so the drawing is
9381229's. Next: a wide level scan of the balanced cell at tt, ss and ff, new
windows, then the lane at ss.
