Model
=====

The model is how we train the real logic and estimate the lane's error rate
without simulating millions of bits on transistors. It is built at each
corner from the same block measurements that the lane bench makes
(``model/measure.py``, described in the lane bench notes), so a change to a
circuit in ``spice/`` reaches the model through its own measurements. The
bench ``model`` trains ``rx_digital`` on it and prints the statistical eye
with the codes the logic found, at the centre of the eye's phase opening.
The bench ``model_ramp`` does the same and then keeps the logic adapting
through a temperature ramp and a supply step.
The lane bench trains in the same way and then runs the transistor lane with
those codes.

Pulse responses and sampling phase
----------------------------------

Each detector's pulse response h(t) at its summer output is the channel from
``model/channel.py`` cascaded with the front-end response and input impedance
measured on transistors, for one symbol of 0.8 V EMF and 30 ps edges, and
scaled by the summer's sampling dip r (see the lane bench notes). We first
place detector A's instant where the worst-case eye with zero-forced,
quantised h2 to h4 is largest (``stateye.pick_phase``), printed as
``pulse_instant_ps``. Detector B samples later by the measured skew between
``cka`` and ``ckb``. The cursors h[-2] to h[24] are the pulse sampled one UI
apart around the instant.

The pulse's instant favours the cursor over timing margin. On the nominal
channel it lay 18 to 50 ps ahead of the centre of the phase opening at 1e-12,
and 143 ps ahead on the short channel variant (review R31). Once the logic
has trained there, we therefore move both instants by the same amount to the
centre of the phase opening that the two detectors share with the trained
codes, and train again from the codes the logic holds (see below). The bench
prints the move as ``instant_move_ps`` and the instant that the eye, the
margins and the lane take as ``sampling_instant_ps``, with ``cursor_mv`` and
the ``zero_forced_*`` codes at that instant. Moving both instants together is
what a move of the bench clock does.

Both detectors take detector A's summing-node measurement: the tap table w(c)
(what a DAC adds at the summer for a decision of 1, per code), the data
slicer's threshold T, the error thresholds per dLev code, and the summer's
static curve C at the sampling instant. The error threshold is measured at
every eighth dLev code from 8 to 56, which bracket the codes training sweeps
(about 10 to 54), and the model takes any other code on straight lines
between them (see the lane bench notes). A line through codes 8 and 56 alone
missed the transistors by more than 10 mV at code 11 on the short channel at
ss, where the summer swings 240 mV, so the data level adapted against a
threshold the circuit does not have. The lane bench measures the threshold
once more at each detector's trained code and prints its distance from the
interpolation, and the row ``level_line`` holds the larger of the two within
3 mV at every corner, against the 10 mV that the lane's eout check keeps
clear of the threshold. The DC DAC is the same cell as the taps with its
sign tied high. We read its span between codes 0 and 63 in the taps deck and
scale h2's table to it, so a DC DAC wired or biased apart from h2 reaches the
model's DC trim. Every code register of these decks is a held register. The
taps and levels decks move their stepped codes by moving the registers'
storage-node ties with ``alter`` in a stopped transient, with no divider and
no whole register, because they read static weights and thresholds after the
codes have settled (see the lane bench notes).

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
link through CAL, COARSE, FINE and CHECK. Each run stops once
``trained`` or ``failed`` is asserted, or after 16,384 cycles, and reports
the codes on ``code_a`` and ``code_b`` just after the clk250 edge where
``trained`` first rises.

The first run trains at the pulse's instant. With its codes the bench works
out the margin scan below, moves the instants to the centre of the shared
phase opening, and runs the logic again on a link at the moved instants with
a seed of its own (``model-tt centred``). The second run starts from reset.
Force is set on cycle 2, the twelve counters that the first run read back
are loaded on cycles 3 to 14, and force is released on cycle 15, so the
sequencer leaves CAL for FINE and adapts from the loaded codes through FINE
and CHECK, as a receiver that starts from stored codes does (see the logic
notes). The codes that the eye, the margins and the lane take are those at
the edge where ``trained`` first rises in the second run.

We restart from the stored codes rather than let the first run go on
tracking at the moved instant, because only a new CHECK ends in a trained
report on the codes the lane takes. The second run costs about 3,100 words
against about 4,400 for the first. ``words_to_train`` and
``words_to_retrain`` are the cycles of the two trained edges, each counted
from its own reset, and ``training_cpu_seconds`` and
``retrain_cpu_seconds`` are the user plus system time of each Icarus run. If
the detectors share no phase opening at 1e-12 the instants stay at the
pulse's instant, and the bench says so on stderr.

A training that fails is a result of the design, not of the bench. The bench
prints ``trained``, which is 1 only when both runs trained, and
``training_reason``, the logic's reason code from the STATUS register for the
first run that did not train (0 when it reports none). It writes the reason
in words on stderr and goes on to the eye with the codes the logic left. The row on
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
``model_ramp`` bench makes the corner's full measurement and then short decks
at -40 and 125 C at both supplies of the step (1.20 and 1.14 V at tt and ss,
1.26 and 1.20 V at ff), each through the corner's own models with its own
``.temp`` and supply, and one more at the corner's own temperature and supply
where that is none of the four (at tt). A short deck is the summing-node deck
with an AC analysis of the front end, one tap code (0) read at the sampling
instant, a 9-cycle ramp through the data slicer's threshold, and a 10-step
phase sweep 10 ps apart whose boundary is fitted between steps from the
slicer's resolution times (see the lane bench notes). It holds h2 at code 0
all through and h3 at 63 against it, so it moves no code and every register
is held at its code. The pair's centre error leaves a millivolt or
so on the summer, the same in every short deck, so it drops out of the
differences below.

Every change is taken between two short decks, the point's and the corner's
own, so both carry the same phase grid, h2 code and ramp. The short deck's
sweep is centred on the boundary that the full set found, and the bench
prints the own point's offset as ``own_sampling_offset_ps`` beside the full
set's ``sampling_offset_ps``.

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

The ramp bench makes its first training at the corner with the seed
``model_ramp-tt`` (at tt), moves the instants in the same way, and then runs
the second training and the ramp in one Icarus run with the seed
``model_ramp-tt centred``. The bench clock is placed at the centred instant,
and the logic must report trained before the ramp starts at cycle 8,192.

After training at the corner's own temperature and supply, the link moves in
2,048 cycles to -40 C at the higher supply, ramps to 125 C in 4,096 cycles,
drops to the lower supply at once, holds for 1,024 cycles and ramps back to
-40 C in 4,096 cycles, while the logic keeps adapting in TRACK. The views move
every 16 cycles. The statistical eye is worked out every 256 cycles, and
every 16 cycles for 256 cycles after the step, with the codes the logic held
then. The bench prints the least of these as ``eye_height_mv``, the
sampling-instant shift at each point as ``drift_*_ps`` (a short deck against
the short deck at the corner's own point, at every corner), and the spread of
the shift over the ramp as ``clock_drift_ps``. It prints ``trained`` as 0 if
the logic has not trained when the ramp starts, and ``range_flagged`` as 1 if
the logic flags a range error on the way, and each has a row of its own. The
codes it prints are those held in the last cycle before the ramp (8,191), and
``corner_eye_mv`` is the eye with them at the corner.

Faults
------

``tests/faults/h2_sign_swapped.patch`` swaps the sign pair of the h2 DAC in
the summing node, so h2 adds to its post-cursor instead of cancelling it.
Signoff applies it to a copy, runs ``make extracted`` there and reruns our
own row ``h2_table_falls`` at every corner. The swap sits where
``summing_core`` places the summing node, so the taps deck measures it. The
h2 table must fall from code 0 to 63, since the logic's sign-sign updates
settle only on a table that falls with the code, and on a rising one they
drive h2 to a rail (``range_h2``). The model bench prints that fall as
``h2_table_fall_mv`` (about 170 mV at tt, read at the sampling instant). It
reads the sign first, from the taps deck ahead of the edge, because the
reversed DAC also moves the data threshold off the fine ramp and the error
thresholds off their ramps, which read only what tt, ss and ff need. The
taps deck therefore runs alone after the front end, and the fine, levels
and transfer decks start only once the sign is read. Under the fault the
bench at tt takes 39 CPU s (``signoff sim signoff/lane.toml model --corner
tt`` on a patched copy), against 84 with all four decks run together in the
whole run of b896232. Without the fault the bench took 96 CPU s at tt, as
before (98 in that run). With
the fault the bench prints the fall it found there and ends with a plain
message and no eye, so ``h2_table_falls`` fails at every corner.

Signoff counts a fault as caught only where a row goes from met to missed
with a value, and a bench that exits with an error gives none. The first
whole run of this change aimed the fault at ``model_eye`` and stopped the
bench with an error, so the fault was not counted (run on ff48cb9). The
bench now prints the figure and exits normally. Rerun with
``signoff run signoff/lane.toml --only faults`` on 289cea1, the row read
-179.2, -165.7 and -194.7 mV at tt, ss and ff, after 64, 64 and 68 CPU
seconds. On commit dd4379a the bench measured the whole set, trained to a
failure (``range_h2``) and printed an eye of -78.9 mV after 172.9 s at tt.

Cost of the measurement set
---------------------------

Every bench that builds the model pays for one measurement set at its
corner, and the whole run pays for fifteen. The set reads each figure from
as few simulated nanoseconds as the corners need (see the lane bench notes
for the decks):

* The front end comes from an AC analysis of ``rx_afe_held`` with the clocks
  held low, followed in the same deck by 2.75 ns of clocks for the clock
  path's delays, where it used to come from a 10.8 ns transient with a
  50 mV step.
* The static transfer comes from 31 operating points in one DC sweep with
  the clocks held low, where a 38 ns transient ramp used to read it.
* The fine ramp reads 4 levels where it read 16, and the phase sweep takes
  10 steps where it took 18, each reaching one step past what tt, ss and ff
  need.
* The levels deck reads 4 to 7 levels a code where it read 10, and the
  trained levels deck 7 where it read 13. R35 asked for this: ten reads a
  code were there only so that the h2 fault still gave the model a figure.
* The summing-node decks step at most 50 ps where they stepped 20 ps, and
  every deck of the set goes straight to source stepping, with the code
  registers' outputs as node sets.

We ran the model bench at tt on commit dd4379a and on this change one after
the other, twice, on one machine with other benches beside them (``signoff
sim signoff/lane.toml model --corner tt -j 1``). The table gives the second
pair, with the change at commit 791a633. The CPU seconds are the ngspice
runs' user plus system time from the ``NAME.cpu`` files.

.. list-table::
   :header-rows: 1

   * - Deck
     - Newton iterations before
     - after
     - CPU s before
     - after
   * - front end
     - 2,020
     - 1,217
     - 29.6
     - 21.5
   * - taps
     - 6,287
     - 5,548
     - 13.2
     - 11.1
   * - fine
     - 10,534
     - 4,747
     - 20.8
     - 9.6
   * - transfer
     - 9,322
     - 271
     - 19.8
     - 1.4
   * - levels
     - 20,634
     - 11,372
     - 44.3
     - 24.2
   * - set (``deck_cpu_seconds``)
     - 48,797
     - 23,155
     - 127.7
     - 67.7

The first pair, with the change at commit b5312ef before the node sets,
gave 118.5 and 67.2 s, so the set costs 53 to 57% of what it did, and the bench (``bench_cpu_seconds``, with Icarus and Python) 58 to 62%
(143.1 and 133.6 s before, 83.1 and 82.9 s after). What holds the rest is
the front end's two operating points (about 190 iterations each, 9 s, since
an operating point's iteration costs twice a transient one), the levels
deck's seven codes with a settling cycle each, and the taps deck, whose ten
slots of two periods are unchanged. A bisection would read fewer error
levels, but the CTLE's peaking makes a probe's step read 2.3 times its
static size at the next instant (see the lane bench notes).

The transfer from operating points agrees with the transient ramp's to 0.3
mV within +-100 mV of the small-signal prediction and to 0.8 mV within
+-150 mV, and the operating points compress more beyond, by 1.9 mV at +200
mV and 4.3 mV at +250 mV, where the ramp's 1 ns steps have not settled
through the CTLE's low zero. ``tests/test_block_sweeps.py`` checks the sweep
against a slow transient ramp on a diode clamp, within ngspice's relative
tolerance. The pulse from the small-signal front end lies within 0.22 mV of
the one from the step (peak 149.18 against 149.26 mV at tt). With the codes
that the old run's training ended on, the new measurement gives statistical
eyes of 188.3 and 196.8 mV where the old one gave 187.2 and 195.1 mV
(``tools/compare_blocks.py``, which now compares spectra on the old
measurement's grid). The responses differ by 2.2% of their peak below 20
GHz, most of it near 10 GHz, where the step's spectrum was weakest.

The model figures moved as below at tt (the same bench, commit dd4379a
against commit 791a633). Training stops where the logic first reports
trained, so a threshold that moves by a fraction of a millivolt can leave a
code one step away, and the eye moves with it.

.. list-table::
   :header-rows: 1

   * - Figure
     - before
     - after
   * - ``clock_delay_ps``, ``clock_skew_ps``
     - 96.68, 0.63
     - 96.75, 1.02
   * - ``summer_cm_v``
     - 0.8452
     - 0.8455
   * - ``sampling_offset_ps``
     - 27.36
     - 29.33
   * - ``slicer_threshold_mv``
     - -1.400
     - -1.359
   * - ``tap_full_scale_mv``, ``tap_centre_lsb``
     - 84.43, -0.581
     - 84.25, -0.563
   * - error thresholds at dLev 8, 32 and 56 (mV)
     - 168.87, -4.15, -176.02
     - 168.35, -4.15, -175.49
   * - ``sampling_ratio``
     - 0.9432
     - 0.9436
   * - ``sampling_instant_ps``, ``cursor_mv``
     - 11,255.6, 139.43
     - 11,256.0, 139.45
   * - codes A
     - 26 30 31 32 14
     - 26 29 31 30 13
   * - codes B
     - 25 28 31 31 12
     - 25 29 31 33 14
   * - statistical eye A, B (mV)
     - 215.2, 203.8
     - 208.6, 212.8
   * - ``margin_phase_ps``, ``margin_centre_ps``
     - 337.7, +0.8
     - 332.2, +2.9
   * - ``margin_threshold_mv``
     - 212.9
     - 217.1

At ss and ff the same bench ran on commit dd4379a at the start of this work
and on commit 13279ed at its end, with other benches beside them, so their
CPU seconds are not a pair.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss before
     - ss after
     - ff before
     - ff after
   * - ``clock_delay_ps``, ``clock_skew_ps``
     - 130.45, 1.05
     - 132.35, 1.15
     - 74.78, 0.48
     - 74.73, 0.41
   * - ``sampling_offset_ps``
     - 39.35
     - 39.92
     - 19.54
     - 20.07
   * - ``slicer_threshold_mv``
     - -1.368
     - -1.432
     - -1.256
     - -1.256
   * - ``tap_full_scale_mv``
     - 81.97
     - 82.34
     - 91.66
     - 90.91
   * - error thresholds at dLev 8, 48 and 56 (mV)
     - 160.17, -114.97, -166.84
     - 160.10, -112.54, -166.74
     - 180.58, -128.44, -188.35
     - 180.60, -128.38, -189.75
   * - ``sampling_ratio``
     - 0.9866
     - 0.9873
     - 0.9420
     - 0.9390
   * - codes A
     - 25 29 30 33 15
     - 26 28 30 29 14
     - 27 30 32 32 15
     - 27 30 32 32 15
   * - codes B
     - 25 28 30 33 15
     - 26 28 30 33 14
     - 26 30 32 30 14
     - 26 30 32 28 13
   * - statistical eye A, B (mV)
     - 193.7, 195.5
     - 183.8, 193.7
     - 221.4, 203.3
     - 219.9, 190.9
   * - ``margin_phase_ps``, ``margin_centre_ps``
     - 335.9, -0.9
     - 324.3, +0.0
     - 331.2, -3.4
     - 318.6, -2.4
   * - ``deck_cpu_seconds``
     - 139.5
     - 60.3
     - 148.4
     - 85.2

Both detectors trained at every corner (``trained`` 1), and the eye, the
training and the centred margin hold. Every other error threshold moved by
0.1 mV at most. The two that moved more did so within a step of their
ramps: at ss the old ramp read code 48 as a one at -113.55 mV, just after
its first step, and the new one reads it as a zero at -113.36 mV, and at ff
code 56 flipped between levels 0.19 mV apart. We measured the thresholds at
trained codes once more on these blocks (``measure.trained_levels``, 7
reads), as the lane bench does: they lie within 1.83 mV of the interpolation
at tt (codes 13 and 14), ss (14 and 50) and ff (13 and 15), where the old
measurement on the old blocks, with 13 reads, lay within 1.47 mV. Both are
set by the 1.7 mV steps of the two ramps. The deck took 9.3 to 9.7 CPU
seconds against 17.1 to 18.3 with 13 reads.

The ramp bench (``model_ramp``) at tt, run on commit 13279ed and then on
commit dd4379a, still trained, flagged no range error and held its eye.
Its short decks took the same step limit and operating-point order and cost
12.9 to 16.0 CPU seconds against 15.4 to 18.2 before.

.. list-table::
   :header-rows: 1

   * - Figure
     - before
     - after
   * - ``own_sampling_offset_ps``
     - 28.11
     - 28.74
   * - drift at -40 C and 125 C, 1.20 V (ps)
     - +0.95, +0.83
     - +1.08, -0.85
   * - drift at -40 C and 125 C, 1.14 V (ps)
     - +16.16, +12.46
     - +15.31, +11.38
   * - ``clock_drift_ps``
     - 16.15
     - 16.17
   * - ``corner_eye_mv``
     - 214.8
     - 213.0
   * - least eye while adapting (``eye_height_mv``)
     - 144.1, at 125 C and 1.14 V
     - 143.2, at 125 C and 1.14 V
   * - ``deck_cpu_seconds``, ``bench_cpu_seconds``
     - 211.9, 250.1
     - 140.4, 179.2

The stretch bench ``lane_2g5`` measures the blocks at 2.5 Gb/s at tt. Run
model-only by hand (``benches/lane.py --gbps 2.5 --model-only`` with the tt
header and cells of the runs above) on commit dd4379a and then on this
change, the set cost 117.6 and 63.1 CPU seconds. Every threshold lay inside
its ramp, code 24's between the first two reads, and moved by 0.34 mV at
most. The sampling offset moved from 28.78 to 28.87 ps, the data threshold
from -1.049 to -1.004 mV and the sampling ratio from 0.9419 to 0.9459, and
the eye with the trained codes from 166.6 to 173.8 mV. The logic bench at
tt, which measures the set for its own model, met all four of its rows.

The summer's step delay, which only centres the fine deck's sweep, moved
from 47.1 to 43.6 ps, and the data slicer's median clock-to-output time
from 205 to 213 ps, since most of the fine deck's decisions now lie near the
threshold. Every tap weight moved by 0.29 mV at most and the DC DAC's span
from -171.4 to -171.1 mV. The error thresholds moved by 0.52 mV at most.

Results
-------

The figures below come from the whole ``.ci/run`` on a clean clone of commit
711beab, with an empty HOME. Every block was simulated from its schematic
except the drawn summing node, which was simulated from its extraction with
parallel devices merged (``make extracted``). The run's values table marks
the rows "met on the schematic", because the other blocks are not drawn. The
run took 30 minutes (1,847 s of wall time) and 10,260 CPU seconds (user plus
system) on 8 cores, and both configurations ended SIGNOFF PASS. Every row of
the model and ramp benches was met, and so were the six rows of the logic's
OpenROAD flow, which the whole run on commit 60d3d76 had left open.

The model bench (``model``) measured the blocks and trained the logic at each
corner as below. Codes are h2, h3, h4, DC and dLev. The eyes are estimates at
1e-12 with 1 mV rms noise and 8 ps rms jitter, and the row ``model_eye``
takes the smaller of the two. The sampling instant is on the time axis of the
pulse, which starts when the symbol leaves the source.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``clock_delay_ps``
     - 95.57
     - 129.02
     - 73.99
   * - ``sampling_offset_ps``
     - 26.19
     - 38.57
     - 19.75
   * - ``sampling_instant_ps``
     - 11,217
     - 11,263
     - 11,192
   * - ``cursor_mv``
     - 135.2
     - 125.9
     - 136.7
   * - ``sampling_ratio``
     - 0.945
     - 0.987
     - 0.942
   * - error threshold at dLev 8, 32 and 56 (mV)
     - 170.73, -3.96, -177.10
     - 160.79, -3.80, -168.28
     - 181.09, -4.09, -189.87
   * - ``level_check_error_mv``
     - -0.78
     - -0.05
     - +0.30
   * - ``words_to_train``
     - 4,380
     - 4,366
     - 4,354
   * - codes A
     - 26 29 30 34 14
     - 25 28 29 32 14
     - 27 30 32 33 16
   * - codes B
     - 26 28 30 32 14
     - 26 28 30 33 15
     - 27 30 32 31 15
   * - statistical eye A, B (mV)
     - 184.9, 198.5
     - 192.6, 183.5
     - 185.4, 185.1

Both detectors trained at every corner (``trained`` 1). The dLev code
alternates between z + m and z - m with the level sign every 64 words (see the
logic notes), and the codes held at the trained edge carry the sign that stood
then. In this run that was the positive data level at every corner (dLev 14
to 16), so the lane checked its error decisions on the same side of the
threshold line at every corner. The ngspice runs of the measurement set took
162.4, 146.9 and 185.7 CPU seconds at tt, ss and ff (user plus system, from
the ``NAME.cpu`` files), with the front-end deck 36 to 41 of them. At ff the
dLev 8 level deck found no operating point under KLU in either order and ran
through on ngspice's own sparse solver, in the model, ramp and lane benches
alike. Its two attempts under KLU took 10.2 of the 185.7 seconds in the model
bench.

The ramp bench (``model_ramp``) made the same measurement, trained with its
own seed, and ran the ramp. The higher and lower supplies are 1.20 and
1.14 V at tt and ss, and 1.26 and 1.20 V at ff. The corner's own point is
27 C and 1.20 V at tt, 125 C and 1.14 V at ss, and -40 C and 1.26 V at ff.
Each drift is a short deck against the short deck at the own point.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``words_to_train``
     - 4,371
     - 4,344
     - 4,353
   * - codes A at the ramp's start
     - 26 29 31 33 50
     - 25 29 29 33 49
     - 26 30 31 33 49
   * - codes B at the ramp's start
     - 25 29 31 32 49
     - 25 29 29 33 50
     - 26 30 31 31 48
   * - ``corner_eye_mv``
     - 188.7
     - 184.3
     - 196.2
   * - least eye while adapting (``eye_height_mv``)
     - 124.1, at 125 C and 1.14 V
     - 182.5, at 125 C and 1.14 V
     - 91.1, at 125 C and 1.20 V
   * - ``sampling_offset_ps``, ``own_sampling_offset_ps``
     - 26.19, 28.35
     - 38.57, 39.30
     - 19.75, 19.85
   * - drift at -40 C, higher supply (ps)
     - +1.2
     - -19.0
     - 0 (own point)
   * - drift at 125 C, higher supply (ps)
     - +1.1
     - -15.2
     - +2.5
   * - drift at -40 C, lower supply (ps)
     - +17.6
     - +2.9
     - +8.0
   * - drift at 125 C, lower supply (ps)
     - +12.0
     - 0 (own point)
     - +8.9
   * - ``clock_drift_ps``
     - 17.6
     - 21.9
     - 8.9
   * - ``range_flagged``
     - 0
     - 0
     - 0

The supply step moves the sampling instant far more than temperature does,
and the least eye falls where the lower supply and the hot end meet. A short
deck took 18.5 to 24.4 CPU seconds, against 146.9 to 185.7 for the full set
in the model bench.

The h2 sign fault was caught at every corner of the same run. Training failed
in COARSE with ``range_h2`` (``training_reason`` 2, on detector B at tt and ff
and A at ss, h2 at code 0 on both detectors), the taps' weight at code 32
read +0.58, +0.64 and +0.56 LSB, and the bench printed an ``eye_height_mv``
of -72.9, -131.3 and -83.3 mV at tt, ss and ff.

Error thresholds at every eighth code
-------------------------------------

The table above comes from the run before the levels deck, when the model
took the line through codes 8 and 56. The levels deck was then run in the
model bench at each corner by hand (``signoff sim signoff/lane.toml model
--corner X -j 3``, commit f9da261), on the same netlists as above: the drawn
summing node from its merged extraction and every other block from its
schematic. The thresholds are in mV.

.. list-table::
   :header-rows: 1

   * - dLev code
     - tt
     - ss
     - ff
   * - 8
     - 169.12
     - 160.20
     - 180.68
   * - 16
     - 111.84
     - 105.69
     - 120.29
   * - 24
     - 55.27
     - 51.81
     - 59.12
   * - 32
     - -4.16
     - -3.21
     - -5.15
   * - 40
     - -62.85
     - -59.58
     - -66.53
   * - 48
     - -120.16
     - -114.26
     - -128.42
   * - 56
     - -176.25
     - -166.70
     - -188.33

At every corner each threshold lies within 1.7 mV of the old line through
codes 8 and 56 (the whole run on commit 711beab at ss and ff, the model bench
on commit 29f61e4 at tt), and within 2.1 mV of a line through its own codes
8 and 56. Measured on a static summer, the threshold is therefore nearly
straight in the code. The lane on the short channel at ss checked every
error bit against the thresholds measured at its trained codes (see the lane
bench notes).

The trained codes and eyes moved as below, against the same bench on commit
29f61e4 at tt and the whole run on commit 711beab at ss and ff. Training
stops where the logic first reports trained, so a threshold that moves by a
millivolt can leave a tap one code away, and the statistical eye (an
estimate at 1e-12 with 1 mV rms noise and 8 ps rms jitter) moves with it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - codes A
     - 26 29 31 35 14 (was 26 29 30 34 14)
     - 25 29 30 33 50 (was 25 28 29 32 14)
     - 26 29 31 33 15 (was 27 30 32 33 16)
   * - codes B
     - 25 29 31 31 14 (was 26 28 30 32 14)
     - 26 28 30 34 49 (was 26 28 30 33 15)
     - 27 30 31 31 14 (was 27 30 32 31 15)
   * - statistical eye A, B (mV)
     - 177.9, 193.0 (was 184.9, 198.5)
     - 183.2, 178.0 (was 192.6, 183.5)
     - 198.5, 190.6 (was 185.4, 185.1)
   * - ``words_to_train``
     - 4,399 (was 4,380)
     - 4,340 (was 4,366)
     - 4,354 (was 4,354)

At ss the logic reported trained while the negative data level stood, so
both detectors carry dLev 49 and 50 there.

The levels deck replaces three level decks of 24 ns with one of 67.5 ns. Run
by hand with ``rusage`` at tt on the same netlists, the three old decks took
20,008 Newton iterations over 5,528 accepted time points (363 rejected), and
the levels deck 19,360 over 5,417 (334 rejected), so it costs about 3% less.
The CPU seconds follow the machine's load more than the deck. The old decks
took 68.2 s in the model bench at tt on commit 29f61e4, and the levels deck
73.9, 52.9 and 56.4 s at tt, ss and ff on commit f9da261, while the other
decks of the same tt run took 13% longer than on 29f61e4. The measurement
set (``deck_cpu_seconds``) came to 225.4 s before and 246.3, 211.4 and 218.2
s after.

Margin scan
-----------

The model bench also works out each detector's error rate over the sampling
phase and the decision threshold with its trained codes
(``stateye.margin_scan``), from the same measurement and pulse responses as
the eye, so it runs no deck of its own. The phase runs over a UI either side
of the detector's own instant (-500 to +500 ps in 5 ps steps at 2 Gb/s) and
the threshold
over 1.2 times the larger cursor either side of the trained decision level
(the data threshold less the DC weight, referred to the summer output) in
1 mV steps. Each point takes the statistical eye's distributions, with the
decisions fed back taken as correct, 1 mV rms noise and 8 ps rms jitter, and
reads both error tails at the moved threshold. The voltage grid is 100 uV,
five times coarser than the eye's, which moves the 1e-12 edges by less than a
picosecond against the bathtub. Rates under 1e-30 read as 1e-30. The bench
scans twice, once with the first training's codes to find the centre and
once with the codes the lane takes. A scan of both detectors took 8.0 CPU
seconds on the tt blocks of the model bench on commit b2fd795, against 2.9 s
for the scan half as wide at ss on commit 5b225bc, with the machine more
heavily loaded this time.

The scan used to span half a UI either side, and on the short channel the
opening ran past its end and stopped the bench (review R30). An opening that
still reaches an end of the scan is now read at that end, so its width is a
lower bound. The bench then prints ``margin_early_open``,
``margin_late_open`` or ``margin_threshold_open`` as 1, names the detector
on stderr, and carries on.

The bench prints these figures from the grid:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``margin_phase_a_ps``, ``margin_phase_b_ps``
     - width of the phase interval about the detector's instant in which the
       rate at the trained threshold stays at or below 1e-12
   * - ``margin_phase_ps``
     - the smaller of the two
   * - ``margin_centre_a_ps``, ``margin_centre_b_ps``
     - centre of each interval, from the model's phase
   * - ``margin_early_ps``, ``margin_late_ps``, ``margin_centre_ps``
     - edges and centre of the interval that both detectors share, which is
       what a move of the bench clock sees. The lane bench's
       ``margin_centre_ps`` has our own row ``margin_centre``, within 10 ps
       of zero at every corner (review R31)
   * - ``margin_early_open``, ``margin_late_open``
     - 1 where a detector's phase interval reaches that end of the scan
   * - ``margin_threshold_mv``
     - the smaller width of the threshold interval at the model's phase in
       which the rate stays at or below 1e-12
   * - ``margin_threshold_centre_mv``
     - centre of that interval (the same detector's), from the trained level
   * - ``margin_threshold_open``
     - 1 where a detector's threshold interval reaches an end of the scan

``margin_threshold_mv`` is not the eye height. The eye height is twice the
smaller margin of the two contours about the trained level, while the
threshold interval takes the sum of both tails wherever its centre lies.
``model.npz`` holds the grid as ``margin_phases`` (s), ``margin_thresholds``
(V) and ``margin_log10_ber_a``, ``margin_log10_ber_b`` (phase by threshold),
with ``margin_noise_rms`` and ``margin_jitter_rms``. The lane bench prints
the same figures, since it runs the model first.

The figures below come from the model bench of the whole run on commit
711beab described under Results, before the instant was centred, with the
drawn summing node from its merged extraction and every other block from its
schematic. Every figure comes from the model, with the trained codes of that
run, and the phases are relative to the pulse's instant.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``margin_phase_a_ps``, ``margin_phase_b_ps``
     - 333.0, 343.4
     - 343.7, 337.2
     - 336.8, 337.0
   * - ``margin_phase_ps``
     - 333.0
     - 337.2
     - 336.8
   * - ``margin_centre_a_ps``, ``margin_centre_b_ps``
     - +40.4, +36.8
     - +14.4, +19.0
     - +50.2, +49.5
   * - ``margin_early_ps``, ``margin_late_ps``
     - -126.1, +206.9
     - -149.6, +186.3
     - -118.2, +218.0
   * - ``margin_centre_ps``
     - +40.4
     - +18.3
     - +49.9
   * - ``margin_threshold_mv``
     - 196.2
     - 188.6
     - 192.1
   * - ``margin_threshold_centre_mv``
     - -5.2
     - -2.2
     - -2.9
   * - ``eye_height_mv`` (for comparison)
     - 184.9
     - 183.5
     - 185.1

The opening at 1e-12 is about two thirds of the UI at every corner. The
model's phase maximises the worst-case eye with zero-forced taps, and it lies
18 to 50 ps ahead of the opening's centre, nearer the early edge, so the
phase with the tallest eye is not the one with the most timing margin. The
best threshold lies 2.2 to 5.2 mV below the trained level. This is why the
instant is now centred, with the results under Centred instant below.

``make margin-phases`` checks the scan on transistors. It runs the lane bench
at tt through ``corners/margin.toml``, whose benches ``lane_phase_early``,
``lane_phase_late`` and ``lane_phase_beyond`` pass ``--phase-offset-ps`` to
``benches/lane.py``. The option moves the bench clocks, and with them both
detectors' sampling instants, from the centred instant, and everything else
(measurement, training seed, codes, run length and checks) stays as in the
lane bench, whose figures keep their names. Each run has its own folder under
``build/margin/``, and ``tools/margin_phases.py`` writes
``build/margin/summary.md`` from their figures.

The runs below were made before the instant was centred, with offsets of
-110, +180 and -190 ps about the pulse's instant, taken from the tt scan of
the model bench on commit 5b225bc. Its shared opening ran from -129.5 to
+206.1 ps, so -110 and +180 ps lay inside it about 20 and 26 ps from each
edge, and -190 ps lay 60 ps past the early edge, where the model's rate is
about 1e-1 and its eye over the PRBS7 bits that the lane checks is closed.
About the centred instant the tt opening runs from -169.6 to +167.5 ps
(model bench on commit b2fd795), so ``corners/margin.toml`` now holds -150,
+145 and -230 ps, the same distances from the edges. Those three runs have
not been made again.

The three runs were made once on commit c98a629 (``make margin-phases``),
one after another. Every figure in the table comes from the transistor lane
at tt, with the drawn summing node from its merged extraction and every other
block from its schematic, except the model's rate, which is the tt scan read
at the offset on the trained threshold, and the model's deterministic eye,
which the lane bench works out over the same bits, codes and measured
sampling instants with noise and jitter off. Each run simulated 394 bits in
two segments and checked the words after the settling bits. The runs took
906, 872 and 845 CPU seconds (user plus system, early, late and beyond).

.. list-table::
   :header-rows: 1

   * - Bench
     - Offset (ps)
     - Model log10 BER, A and B
     - Bits simulated
     - Bits checked
     - Bit errors
     - Transistor eye A, B (mV)
     - Model deterministic eye (mV)
   * - ``lane_phase_early``
     - -110
     - -24.7, under -30
     - 394
     - 288
     - 0
     - 121.0, 128.6
     - 123.2
   * - ``lane_phase_late``
     - +180
     - under -30, under -30
     - 394
     - 272
     - 0
     - 145.3, 140.6
     - 138.2
   * - ``lane_phase_beyond``
     - -190
     - -1.0, -1.2
     - 394
     - 288
     - 27
     - -36.3, -34.0
     - -14.0

The error slicers agreed with the summer at every checked bit in all three
runs (``eout_mismatches`` 0). Inside the opening the smaller transistor eye
lies within 2.5 mV of the model's deterministic eye (121.0 against 123.2 mV
early and 140.6 against 138.2 mV late), and no bit was wrong. Past the early
edge the transistor lane made 27 errors in 288 bits, about one in ten, where
the model's rate is 0.07 to 0.09. Its eye is 22 mV more closed than the
model's deterministic eye. At that phase the eye moves by about 1.8 mV a
picosecond, and the circuit feeds its own wrong decisions back through the
taps where the model feeds back the symbols sent. A few hundred bits show that the eye is open or closed at each phase. They
prove no low error rate, which rests on the model alone.

Centred instant
---------------

We ran the model bench once at each corner, one at a time, with the instant
centred and the second training in place (``signoff sim signoff/lane.toml
model --corner X -j 3 --out build/runs/model_X``), at tt on commit b2fd795
and at ss and ff on commit 5d6fc02, which differs only in printing the
trainings' CPU seconds. The drawn summing node came from its merged
extraction and every other block from its schematic. The "before" figures
are those of the whole run on commit 711beab under Results, whose tree
equals that of commit 29f61e4 for these benches. The block measurements and
the first training came out the same, to the word, so every change below
comes from the move and the second training. Codes are h2, h3, h4, DC and
dLev. The eyes are estimates at 1e-12 with 1 mV rms noise and 8 ps rms
jitter, and the margins are phases from the instant that the eye takes.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt
     - ss before
     - ss
     - ff before
     - ff
   * - ``sampling_instant_ps``
     - 11,217
     - 11,257.4
     - 11,263
     - 11,281.3
     - 11,192
     - 11,241.9
   * - ``instant_move_ps``
     -
     - +40.4
     -
     - +18.3
     -
     - +49.9
   * - ``cursor_mv``
     - 135.2
     - 139.9
     - 125.9
     - 127.4
     - 136.7
     - 143.0
   * - codes A
     - 26 29 30 34 14
     - 26 29 31 32 14
     - 25 28 29 32 14
     - 26 28 29 31 13
     - 27 30 32 33 16
     - 26 30 32 33 14
   * - codes B
     - 26 28 30 32 14
     - 25 29 31 33 13
     - 26 28 30 33 15
     - 25 28 30 34 14
     - 27 30 32 31 15
     - 26 30 32 31 13
   * - ``words_to_train``, ``words_to_retrain``
     - 4,380
     - 4,380, 3,107
     - 4,366
     - 4,366, 3,107
     - 4,354
     - 4,354, 3,107
   * - statistical eye A, B (mV)
     - 184.9, 198.5
     - 220.0, 213.8
     - 192.6, 183.5
     - 192.5, 190.3
     - 185.4, 185.1
     - 212.8, 209.0
   * - ``margin_phase_ps``
     - 333.0
     - 338.9
     - 337.2
     - 331.8
     - 336.8
     - 336.7
   * - ``margin_early_ps``, ``margin_late_ps``
     - -126.1, +206.9
     - -169.6, +167.5
     - -149.6, +186.3
     - -168.0, +163.8
     - -118.2, +218.0
     - -171.0, +164.9
   * - ``margin_centre_ps``
     - +40.4
     - -1.1
     - +18.3
     - -2.1
     - +49.9
     - -3.0
   * - ``margin_threshold_mv``
     - 196.2
     - 217.5
     - 188.6
     - 198.7
     - 192.1
     - 217.5
   * - ``margin_threshold_centre_mv``
     - -5.2
     - -1.6
     - -2.2
     - +2.8
     - -2.9
     - +4.0

Each move equals the first scan's ``margin_centre_ps`` on commit 711beab to
0.1 ps, since the first training is the same. The worse detector's eye grew
by 28.9 mV at tt, 6.8 mV at ss and 23.9 mV at ff, because the pulse's instant
sat where the opening's early edge is steep and the 8 ps of jitter costs most.
The second training moved each code by at most two, and the opening's centre
then lay 1.1 to 3.0 ps ahead of the instant, inside the 10 ps that the row
``margin_centre`` allows. The width of the phase opening hardly changed. The
second training took 3,107 words at every corner, because FINE lasts 2,048
words from the release on cycle 15 and CHECK ends 1,024 clean words after its
lock. It took 2.8 and 2.9 CPU seconds in Icarus at ss and ff against 3.6 and
3.2 s for the first. The bench as a whole took 282.2, 212.8 and 238.4 CPU
seconds (user plus system of signoff and everything it ran) at tt, ss and
ff, of which ngspice took 239.2, 183.9 and 208.6 (``deck_cpu_seconds``),
with a load average near 38 on the 8 cores. The two margin scans of both
detectors take about 8 CPU seconds each.

The lane bench at tt ran on commit b29aa3c, whose code is that of 5d6fc02
(``signoff sim signoff/lane.toml lane --corner tt -j 3 --out
build/runs/lane_tt``), after the model benches and alone. It trained as the
model bench at tt did, to the same codes, instant and margins, and ran the
transistor lane at the centred instant. The "before" column is the lane
bench of the whole run on commit 711beab (see the lane notes). Both are from
the schematic with the extracted summing node.

.. list-table::
   :header-rows: 1

   * - Figure, lane bench at tt
     - before
     - centred
   * - ``sampling_instant_ps``
     - 11,217
     - 11,257.4
   * - ``bits_simulated``, ``bits_checked``
     - 394, 288
     - 394, 288
   * - ``bit_errors``, ``eout_mismatches``
     - 0, 0
     - 0, 0
   * - ``eye_a_mv``, ``eye_b_mv`` (transistors)
     - 245.4, 243.2
     - 239.3, 244.0
   * - ``model_eye_mv``
     - 240.6
     - 239.7
   * - ``model_error_pct``
     - 1.07
     - 0.16
   * - ``energy_pj_per_bit``, ``register_energy_pj_per_bit``
     - 7.074, 0.088
     - 7.106, 0.088
   * - ``margin_centre_ps`` (model)
     - +40.4
     - -1.1
   * - ``lane_clock_delay_ps``
     - 95.40
     - 95.34

The transistor eye of detector A fell by 6.1 mV and B's rose by 0.8 mV. These
eyes are deterministic, over 288 bits with no noise or jitter, and such an
eye is tallest nearer the pulse's instant, while the statistical eye at
1e-12 also pays for the jitter on the steep early edge. The model's
deterministic eye moved with them and now lies 0.4 mV from the transistor
eye. No error was found in 288 checked bits, which proves no low error rate.

The bench took 1,475.4 CPU seconds (user plus system of signoff and
everything it ran), with ngspice 1,433.7 of them and the two trainings 5.1
and 4.1 s in Icarus. The lane decks took 570.9 and 581.8 s for 7,099 and
7,102 accepted time points (29,007 and 29,048 Newton iterations), against
860.8 s for both decks and 6,971 to 7,111 points in the whole run, so the
extra time comes from the load on the machine rather than from the decks.

We also ran the ramp bench once at tt (``signoff sim signoff/lane.toml
model_ramp --corner tt -j 3 --out build/runs/ramp_tt``) on commit cb5fc91,
whose model code is that of dd77ede, against the ramp bench of the whole run
on commit 711beab. Its first training took 4,371 words as before. With its
own seed the first training's codes differ a little from the model bench's,
so the move came out at +38.3 ps. ss and ff were not run.

.. list-table::
   :header-rows: 1

   * - Figure, ramp bench at tt
     - before
     - centred
   * - ``instant_move_ps``, ``words_to_retrain``
     -
     - +38.3, 3,107
   * - codes A at the ramp's start
     - 26 29 31 33 50
     - 26 29 30 33 50
   * - codes B at the ramp's start
     - 25 29 31 32 49
     - 26 29 30 32 50
   * - ``corner_eye_mv``
     - 188.7
     - 215.6
   * - least eye while adapting (``eye_height_mv``)
     - 124.1, at 125 C and 1.14 V
     - 143.0, at 125 C and 1.14 V
   * - ``clock_drift_ps``, ``range_flagged``
     - 17.6, 0
     - 17.6, 0

The drifts at the four points came out as before. The bench took 375.6 CPU
seconds (user plus system), ngspice 300.7 of them. The first training took
4.6 s in Icarus and the run that holds the second training and the ramp
19.1 s.

Plots
-----

``doc/training_tt.png`` shows the codes of both detectors against clk250
cycles in the tt model run of the whole run on commit 711beab, and
``doc/bathtub_ss.png`` the bathtub of both detectors with their trained codes
in its ss model run. ``doc/margin_ss.png`` shows the margin scan of both
detectors in the same ss model run, as contours of log10 BER over phase and
threshold with the model's sampling point marked. All three are drawn by
``make plots`` from the ``model.npz`` that the bench saves in its run folder.
They come from that run, before the instant was centred, and have not been
redrawn. Drawn from a run with the centred instant, the training plot shows
the second training after the first, past a dashed line, and the bathtub and
the scan are about the centred instant.
