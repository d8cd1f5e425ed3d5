Model
=====

The model is how we train the real logic and estimate the lane's error rate
without simulating millions of bits on transistors. It is built at each
corner from the same block measurements that the lane bench makes
(``model/measure.py``, described in the lane bench notes), so a change to a
circuit in ``spice/`` reaches the model through its own measurements. The
bench ``model`` trains ``rx_digital`` on it and prints the statistical eye
with the codes the logic found. The bench ``model_ramp`` does the same and
then keeps the logic adapting through a temperature ramp and a supply step.
The lane bench trains in the same way and then runs the transistor lane with
those codes.

Pulse responses and sampling phase
----------------------------------

Each detector's pulse response h(t) at its summer output is the channel from
``model/channel.py`` cascaded with the front-end response and input impedance
measured on transistors, for one symbol of 0.8 V EMF and 30 ps edges, and
scaled by the summer's sampling dip r (see the lane bench notes). Detector A
samples at the instant that maximises the worst-case eye with zero-forced,
quantised h2 to h4 (``stateye.pick_phase``). Detector B samples later by the
measured skew between ``cka`` and ``ckb``. The cursors h[-2] to h[24] are the
pulse sampled one UI apart around the instant.

Both detectors take detector A's summing-node measurement: the tap table w(c)
(what a DAC adds at the summer for a decision of 1, per code), the data
slicer's threshold T, the error thresholds per dLev code, and the summer's
static curve C at the sampling instant. The error threshold of a dLev code
lies on the line through the thresholds measured at codes 8 and 56, which
bracket the codes training sweeps (about 10 to 54). The threshold measured at
code 32 checks that line. Every bench that measures the blocks prints its
distance from it as ``level_check_error_mv``, and the row ``level_line``
holds it within 3 mV at every corner, against the 10 mV that the lane's eout
check keeps clear of the threshold. The DC DAC is the same cell as the
taps with its sign tied high. We read its span between codes 0 and 63 in the
taps deck and scale h2's table to it, so a DC DAC wired or biased apart from
h2 reaches the model's DC trim (at tt the DC span is 1.7% wider than h2's).

Training on the model
---------------------

``model/uisim.py`` gives the logic 8 data and 8 error decisions each clk250
cycle. Detector A takes the even bits of PRBS7 and B the odd bits. The summer
voltage of bit k is

.. math::

   y_k = r\,C\!\left(\tfrac{1}{r}\sum_{j=-2}^{24} h_j a_{k-j}\right)
         + \sum_{n=2}^{4} w(c_n)\,\hat a_{k-n} + w(c_{dc}) + n_k

where a is the symbol sent (+1 or -1), the hat marks the detector's own past
decision, so a wrong decision feeds back as it would in the circuit, and n is
Gaussian noise of 1 mV rms from a generator seeded by a readable name
(``model-tt``, ``model_ramp-ss``). The data decision is y > T and the error
decision is y above the error threshold of the dLev code. In calibration the
pair carries no signal and only the DAC terms and noise remain.
``model/training.py`` runs ``rx_digital`` in Icarus under cocotb against this
link through CAL, COARSE, FINE and CHECK. The model bench stops once
``trained`` or ``failed`` is asserted, or after 16,384 cycles.

A training that fails is a result of the design, not of the bench. The bench
prints ``trained`` (1 or 0) and ``training_reason``, the logic's reason code
from the STATUS register (0 when it reports none), writes the reason in words
on stderr, and goes on to the eye with the codes the logic left. The row on
``trained`` then fails alongside whatever the eye row shows. Only a
simulation or harness that fails stops the bench with a non-zero exit. The
ramp and lane benches treat training the same way.

Statistical eye
---------------

``stateye.statistical_eye`` computes the eye height at a bit error rate of
1e-12 for each detector with its trained codes. Decision feedback is taken as
correct, so each of h2 to h4 meets its own symbol together with its DAC and
leaves the residual h_n + w(c_n). Every other cursor (h[-2], h[-1], h1 and
h5 on) is an independent +1 or -1 symbol, and their sum forms the ISI
distribution on a 20 uV grid. For each cursor sign and each of the eight
feedback patterns the distribution is shifted, passed through C, and the DC
weight less T is added. Noise is Gaussian with 1 mV rms. Sampling jitter is
Gaussian with 8 ps rms and moves the sampling instant, so the distribution is
worked out at 65 phase offsets over plus and minus 8 sigma and weighted by the
Gaussian. The tap weights do not move with the jitter.

The ones' contour is the level below which a one falls with probability
1e-12, and the zeros' contour the level a zero exceeds with that probability.
Both are read relative to the data threshold, and the eye height is twice the
smaller of the two margins, so a residual offset after the DC trim closes the
eye on one side. For a single cursor h0 with no ISI and no jitter this gives
2(h0 - 7.03 mV). The bench prints the smaller eye of the two detectors as
``eye_height_mv``. ``stateye.bathtub`` gives the error rate at the threshold
against the sampling phase, with the same noise and jitter, for the plots.

A rate from the model is an estimate. It assumes the noise and jitter above,
Gaussian to 1e-12, and no other impairment. The transistor lane runs a few
hundred bits and proves no low error rate.

Temperature ramp and supply step
--------------------------------

The bench clock stays fixed, and there is no CDR, so the sampling instant
moves with the clock path's delay as temperature and supply change. The
``model_ramp`` bench makes the corner's full measurement and then short
decks at -40 and 125 C at both supplies of the step (1.20 and 1.14 V at tt and
ss, 1.26 and 1.20 V at ff), each through the corner's own models with its own
``.temp`` and supply, and one more at the corner's own temperature and
supply. A short deck is the summing-node deck with an AC analysis of the
front end, one tap code (0) read at the sampling instant, a 9-cycle ramp
through the data slicer's threshold, and a 10-step phase sweep 10 ps apart
whose boundary is fitted between steps from the slicer's resolution times
(see the lane bench notes). At ss one costs 18 to 27 CPU seconds, against
about 160 for the full set.

Every change is taken between two short decks, the point's and the corner's
own, so both carry the same phase grid, h2 code and ramp. Before, the
corner's own point took its sampling offset from the full set (a 6 ps grid
with h2 at code 32) and every other point from the short deck (a 10 ps grid
with h2 at code 0), and each drift carried up to 8 ps of grid error. The
short deck's sweep is centred on the boundary that the full set found, and
the bench prints the own point's offset as ``own_sampling_offset_ps`` beside
the full set's ``sampling_offset_ps``.

At each temperature and supply the model moves the full measurement by what
the short decks changed against the corner's own point:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Moved by
   * - pulse responses (both detectors)
     - the change of the pulse computed from the short decks' AC responses
   * - sampling instants (both detectors)
     - the change of the delay from ckp to ``cka`` plus the slicer's
       sampling offset
   * - tap table, error thresholds
     - the ratio of the code-0 weight, about the table's middle and about the
       data threshold
   * - data threshold
     - the change of the threshold on the short ramp

Between the points the changes are interpolated linearly in temperature at
each supply and then linearly in supply. The summer's static curve and its
sampling dip stay as the corner measured them.

After training at the corner's own temperature and supply, the link moves in
2,048 cycles to -40 C at the higher supply, ramps to 125 C in 4,096 cycles,
drops to the lower supply at once, holds for 1,024 cycles and ramps back to
-40 C in 4,096 cycles, while the logic keeps adapting in TRACK. The views move
every 16 cycles. The statistical eye is worked out every 256 cycles, and
every 16 cycles for 256 cycles after the step, with the codes the logic held
then. The bench prints the least of these as ``eye_height_mv``, the
sampling-instant shift at each point as ``drift_*_ps`` (a short deck against
the short deck at the corner's own point, at every corner), and the spread of
the shift over the ramp as ``clock_drift_ps``. It prints ``trained`` as 0 if the logic has not trained
when the ramp starts, and ``range_flagged`` as 1 if the logic flags a range
error on the way, and each has a row of its own.

Results
-------

The table gives the model bench's figures from ``signoff sim signoff/lane.toml
model --corner CORNER`` on the schematic netlists, at ss on commit 648eeff
and at ff on commit 2cc1efd. The tt run was made on the tree just before
commit f016e9f, and the lane bench on commit 648eeff printed the same codes,
cycles and eyes. Codes are h2, h3, h4, DC and dLev as the
logic held them when ``trained`` was asserted. The eyes are estimates from
the model at 1e-12 with 1 mV rms noise and 8 ps rms jitter.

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

Every corner meets the specification's 20 mV with a wide margin. Note that
at ss detector B's DC code trained to 39, 8 codes above A's, which cost B
about 35 mV of its eye. CAL had left B's error slicer zero two codes off, and
the DC loop follows that zero in mission mode. CAL now ends each trim with a
finer step (see the logic notes). With that change the model bench at ss
(commit 321791f, 704 CPU seconds) trained in 4,348 cycles to codes 25 28 29
34 49 (A) and 25 28 30 33 50 (B), with eyes of 178.0 and 177.8 mV. The taps'
weight at code 32 in that run was -0.59 LSB (``tap_centre_lsb``). The tt and
ff model runs, the ramp and the lane were not repeated after the change. The CPU time is that of the
whole bench, and about 95% of it is the block measurement. Training takes
about 10 CPU seconds.

The lane bench at tt (``signoff sim signoff/lane.toml lane --corner tt``,
commit 648eeff, 2,706 CPU seconds) trained the same codes and ran the
transistor lane with them: no bit errors over 272 checked bits, a transistor
eye of 242.4 mV, and the deterministic model eye within 5.1% of it. A run of
this length proves no low error rate.

After the netlist repairs were merged (estimated wire loads in the level
that routes each net, the summer's own cal inverter), the model bench at tt
on commit 9ecc8b6 trained in 4,261 cycles to codes 25 29 30 32 15 (A) and
25 28 30 35 16 (B), with eyes of 193.8 and 183.4 mV (762 CPU seconds). The ss
and ff model runs, the ramp and the lane above were made before that merge.

The whole sign-off run on commit 4152de7 (``.ci/run``, schematic) gave these
model figures, estimates at 1e-12 with 1 mV rms noise and 8 ps rms jitter:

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

At ff the ramp bench stopped in its short deck at 125 C, where the data
slicer's threshold lay below the start of the +-8 mV fine ramp. Commit
a9ff60c widens that ramp to +-12 mV, and commit cce2311 shunts every node of
the short decks by 1 Tohm, because their AC operating point failed under KLU
at ff, -40 C and 1.20 V. Run alone with ``signoff sim signoff/lane.toml
model_ramp``, the least eye through the ramp was 114.2 mV at tt (869 CPU
seconds) and 166.4 mV at ss (819) on a9ff60c, and 98.1 mV at ff (728), at
125 C and 1.20 V, on cce2311. Every ramp row was met in those runs.

``doc/training_tt.png`` shows the codes of both detectors against clk250
cycles in the tt model run of that whole run, and ``doc/bathtub_ss.png`` the
bathtub of both detectors with their trained codes in its ss model run. Both
are drawn by ``make plots`` from the ``model.npz`` that the bench saves in its
run folder.

The ramp was run at ss only (``signoff sim signoff/lane.toml model_ramp
--corner ss``, commit 2cc1efd, 1,069 CPU seconds, against a budget of 15
minutes). Its figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - least eye while adapting (``eye_height_mv``)
     - 154.2 mV, at 125 C and 1.20 V, the end of the hot ramp
   * - eye at the corner before the ramp
     - 157.3 mV (detector B)
   * - sampling-instant shift against the corner (125 C, 1.14 V)
     - -9.6 ps at -40 C and 1.20 V, -15.7 ps at 125 C and 1.20 V, +2.7 ps at
       -40 C and 1.14 V
   * - greatest minus least shift over the ramp (``clock_drift_ps``)
     - 18.4 ps
   * - cycles to train
     - 4,257

The eye before the ramp differs from the ss model bench's 142.8 mV because
the ramp's link has its own seed name, and in this run detector B's DC code
settled at 29. The ramp at tt and ff was not run.

The measurement set was then reworked: the phase sweep moved to the fine
deck and is fitted between steps, the error thresholds are measured at dLev
codes 8 and 56 with 32 as a check, and no deck has a code register (see the
lane bench notes). ``signoff sim signoff/lane.toml model`` on the schematic
netlists gave, at tt on commit a49bc2c and at ss on commit 5dc8fb7 (whose
level ramps held 24 steps, see below):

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

The line through codes 16 and 40 that the model took before put code 50 at
-130.0 mV at tt, and the line through codes 8 and 56 puts it at -133.9 mV.
The old ramps stepped 15 mV at the summer, so each of the two thresholds
carried up to 7.5 mV of step error, and the line moved by up to 6.7 mV over
codes 8 to 56. The level decks step 2 mV, and the threshold at code 32 lies
within 0.2 mV of the new line at both corners, so the dLev DAC and the error
slicer are linear over the codes training uses.

``tools/compare_blocks.py`` compared the blocks of the tt run above with those
of the model bench at tt on commit 2e0d1ff, the set before the rework, with
both models at the codes that run trained. The front end moved by 0.03% of
its response at most (its record now starts 0.3 ns ahead of the step, not
1 ns). The tap table moved by 0.19% of full scale and the DC table by 0.16%,
the data threshold from -1.390 to -1.388 mV, the sampling dip from 0.947 to
0.946, and the sampling offset from 25.8 to 26.6 ps, where the old figure was
the middle of a 6 ps grid step. The static curve through 20 mV steps stays
within 0.2 mV of the one through 15 mV steps out to 170 mV, 0.5 mV at
200 mV and 1.8 mV in saturation. The model eyes at the same codes moved by
0.03% (186.18 to 186.24 mV) and 0.03% (200.72 to 200.77 mV).

CPU seconds of each ngspice run in the model bench at tt, user plus system,
while other benches shared the machine:

.. list-table::
   :header-rows: 1

   * - Deck
     - Before (commit 2e0d1ff)
     - After (commit a49bc2c)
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
with what else runs on the machine and figures from different runs compare
only roughly. The level ramps hold 16 steps because the held offset tracks
the threshold: with 24 steps every threshold fell in the same step at tt and
ss, and the thresholds read the same to 0.01 mV with 16.

``signoff sim signoff/lane.toml model_ramp --corner ss`` on commit b966c86
(schematic) ran the reworked set and four short decks, the corner's own
(125 C, 1.14 V) among them, in 295 CPU seconds: 162 for the set, 85 for the
short decks (17.6 own, 26.6 at -40 C and 1.20 V, 22.3 at 125 C and 1.20 V,
18.5 at -40 C and 1.14 V) and 48 for training, the ramp and its eyes. The
own short deck put the sampling offset at 39.09 ps, where the full set put it
at 39.04 ps. Every shift below is a short deck against the own short deck.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - least eye while adapting (``eye_height_mv``)
     - 177.3 mV, at 125 C and 1.14 V
   * - eye at the corner before the ramp
     - 182.8 mV (detector A)
   * - sampling-instant shift against the corner (125 C, 1.14 V)
     - -18.3 ps at -40 C and 1.20 V, -14.9 ps at 125 C and 1.20 V, +3.6 ps at
       -40 C and 1.14 V
   * - greatest minus least shift over the ramp (``clock_drift_ps``)
     - 21.9 ps
   * - cycles to train
     - 4,333

The shift at -40 C and 1.20 V was -9.6 ps on commit 2cc1efd, when the
corner's own point came from the full set. The ramp was not run at tt or ff
on the reworked set, and the model bench not at ff.

Faults
------

``tests/faults/h2_sign_swapped.patch`` swaps the sign pair of the h2 DAC in
the summing node, so h2 adds to its post-cursor instead of cancelling it.
Signoff applies it to a copy and reruns the ``model_eye`` row at every
corner.

With the patch applied to a copy of commit 321791f,
``signoff sim signoff/lane.toml model --corner tt`` (685 CPU seconds) trained
to ``failed`` with ``cal_timeout`` (``trained`` 0, ``training_reason`` 1). The
model takes the h2 table for every DAC, so the swapped sign reaches the DC
trim too. The taps' weight at code 32 reads +0.59 LSB, the DC counters ran to
63 in CAL, and the bench took the eye with the codes the logic left (32 for
the taps and 63 for DC). It printed an ``eye_height_mv`` of -21.9 mV, so the
``model_eye`` row was missed with a value, and ``model_trained`` was missed
too. The tap full scale
it printed was unchanged (83.4 mV), since the swap flips only the sign.
Before the benches printed a failed training as a result, the same fault
stopped the bench with a non-zero exit and the row had no value.

With the reworked set, the patch applied to a copy of commit 76b30ff and
``signoff sim signoff/lane.toml model --corner tt`` (182 CPU seconds) read
the taps' weight at code 32 as +0.58 LSB, and training failed with
``range_h2`` (``training_reason`` 2, h2 at code 0 on detector A). The bench
printed an ``eye_height_mv`` of -49.3 mV, so ``model_eye`` and
``model_trained`` were both missed.
