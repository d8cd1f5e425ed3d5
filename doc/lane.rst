Lane bench
==========

The lane bench (``benches/lane.py``, bench ``lane`` of ``signoff/lane.toml``)
runs once per corner. It measures the blocks on transistors, sets the tap
codes from the resulting pulse response, and then simulates the whole
transistor lane with PRBS7 through the SPICE channel. Everything it simulates
goes through the corner's ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, with
``spice/detector.sp`` and ``spice/rx_afe.sp`` included on top.

Measurements
------------

Front end
  ``rx_afe_held`` (``rx_afe`` with its code registers held, as in the lane
  deck described below) runs with its bench clocks for 4 ns, and then with
  both clocks low. The
  buffered clocks follow from the first edge (95.4 to 96.0 ps over the first
  seven edges at tt), so the delay is read on every edge after the first of
  each clock. The step comes 0.8 ns after the clocks stop, so the record that
  starts 0.3 ns ahead of it begins 0.5 ns after ckn's last edge and its kick on
  detector B's summer has died away. A 50 mV differential step
  behind 50 ohm per side is applied at the pads and simulated for 5 ns, by
  which time the summer is within 0.07% of its final value at tt. The bench
  holds each waveform at its last value out to a 16 ns record and fails if the
  summer still moves by 1% of its step in the last nanosecond. The step
  responses at the pads and at both summer outputs give the front-end
  response from pad to each summer, H(f), and the input impedance Z(f), both
  by the ratio of the spectra of their derivatives. The same run gives the delay from each bench
  clock edge to ``cka`` and ``ckb`` at the slicers, and the summer common mode.

Summing node
  Six decks run three at a time, each with the pads, termination, bias, CTLE,
  clock buffer, detector A's summing node (summer, five tap DACs, dLev
  network, data and error slicers) and detector B's summer as the second CTLE
  load. No deck has a code register. Each DAC's switch gates are driven
  through the registers' output resistance (``benches/held_code.sp``), held
  at one code or, for h2 and DC in the taps deck and h2 in the short deck of
  the ramp, stepped with real edges 0.35 ns after a sampling edge, where a
  register loaded from ``lda`` would change them. That leaves out about two
  thirds of a deck's transistors. A register's load kick moves the summing
  node far less than the 0.04 mV that the code step bench reads at a 31 to 32
  step, and at tt the tap table moved by 0.19% of full scale when the two
  stepped registers went out of the taps deck. The lane holds its codes in the
  same way (see below).

  The taps deck steps the h2 code through 0, 1, 2, 4, 8, 16, 32 and 63 and
  flips the h2 sign 0.1 ns after the sampling edge between two samples, so
  each tap weight is read at the sampling instant one period after the flip.
  The other codes follow from the bits' weights, and code 63 must agree with
  their sum to 2% of full scale. The deck then steps the DC code through 0
  and 63 (its sign is tied high) and reads the summer at the sampling
  instant. Their difference is the DC DAC's own span, and the model scales
  h2's table to that span and polarity.

  The fine deck ramps the input slowly through the data slicer's threshold
  (1 mV a cycle over 16 cycles) and then steps it at phases around the
  sampling edge, 10 ps apart from 35 ps before the expected instant to 65 ps
  after it and 30 ps apart out to 150 ps either side. Decisions take the new
  level while the summer crosses the threshold early enough, and the lag of
  the crossing behind the slicer clock at which they stop is the slicer's
  sampling offset. It lies between the last step that took the new level and
  the first that did not, and we place it there from the slicer's resolution
  times. Near the boundary the slicer sees little of either level and
  resolves slowly, as c - tau ln|v| in the summer's distance v from the
  threshold at the sampling instant, with c for each direction of the output.
  The three timed steps nearest the boundary on each side are fitted, the
  instant that fits best is the offset, and the bench fails if the fit leaves
  more than a quarter of tau rms or tau outside 3 to 80 ps (at tt tau is about
  17 ps and the fit leaves 0.5 ps). The deck also records the lag of the
  crossing for a step at the sweep's centre, and the ramp's short decks
  centre their sweep on the boundary through it. The
  first step past the boundary repeats the decision before it, so its output
  does not change and it has no time. The sweep follows the fine ramp because
  its 100 mV steps leave a tail of several millivolts through the CTLE's low
  zero for a few nanoseconds.

  The transfer deck ramps the input over the summer's whole swing in 30 steps
  of 20 mV (at the summer, as the small-signal gain predicts), read 50 ps
  before each edge, and gives the static transfer. Three level decks ramp it
  through the error slicer's threshold at dLev codes 8 and 56, either side of
  the codes that training sweeps, and at code 32 between them. The model and
  the lane's eout check take the line through codes 8 and 56, and the bench
  prints how far the threshold measured at code 32 lies from that line
  (``level_check_error_mv``). The thresholds at codes 8 and 56 lie near or
  past the summer's swing at ss (about +-175 mV), so these decks hold h3 and
  h4 at codes that move the summer about 116 mV towards the threshold (53 for
  code 8, 10 for code 56, 32 for the check) and the input ramps only through
  the rest, 16 steps of 2 mV centred where tt put the threshold. The threshold
  is read at the summer at the sampling instant, where the lane reads it, so
  the offset only places the ramp. Each ramp deck finds its operating point
  with the input at zero, steps to its first level at 0.5 ns and holds it for
  4.5 ns before the first read, and the dLev code is held for the whole deck.
  The decks that read no error threshold hold dLev at 16. The error slicer's
  kickback depends on how far the summer is from its threshold, and with dLev
  at 32 in the fine deck the data threshold read 1.0 mV higher and the
  sampling offset 1.5 ps lower at tt.

  The taps deck runs 25 ns, the fine deck 42 ns, the transfer deck 38 ns and
  each level deck 24 ns.

Model and codes
---------------

``model/pulse.py`` cascades the channel from ``model/channel.py`` (without
the receiver's own pad, which is in Z) with the measured H(f) and Z(f) to
get the response at each summer output to one +1 symbol (0.8 V of EMF for one
UI, 30 ps edges). ``model/stateye.py`` picks the sampling instant that
maximises the worst-case eye with zero-forced, quantised h2 to h4. The codes
that the lane runs with are the ones the real logic trains on the model at
the same corner (see the model notes), as ``code_a`` and ``code_b`` stand
just after the clk250 edge on which ``trained`` first rises. The zero-forced codes (h2 to h4
nearest minus their cursors, the DC tap nearest the data slicer's threshold,
the dLev code nearest the data level) are printed as ``zero_forced_*``
figures for comparison only.

The pulse comes from a run with the clocks stopped, but the slicers' input
pairs take charge from the summer as they turn on, so the summer's signal
dips at the sampling instant. The taps deck reads that dip as the ratio r of
the tap swing between codes 0 and 63 at the sampling instant to the same
swing 50 ps before the edge (0.91 at tt, 0.96 at ss, 0.92 at ff in the
schematic lane runs of ``signoff sim`` on commit 7171b40), and the
pulse is scaled by it. The transfer deck's ramp, read 50 ps before
each edge, gives the front end's static transfer C against
the line of its slope at zero. The model's summer sample of bit k is then

.. math::

   y_k = r\,C\!\left(\tfrac{1}{r}\sum_j r h_j a_{k-j}\right) + \sum_{i=2}^{4} w_i a_{k-i} + w_{dc}

with h the pulse's cursors, a the symbols sent and w the tap weights that
the taps deck measured at the sampling instant. The error thresholds are
read off their ramps at the sampling instant too, where the lane reads the
summer.

Transistor lane
---------------

The source is PRBS7, 800 mVppd into a matched 100 ohm load (EMF 1.6 Vppd,
50 ohm per side, common mode at the termination's 5/6 VDD, 30 ps linear
edges). It drives the SPICE channel and ``rx_afe``. The clocks are CMOS levels
through 50 ohm with 40 ps edges, placed so that detector A's sampling instant,
after the measured clock delay and sampling offset, falls on the model's
instant for the even bits.

The ten code registers hold constant codes through a run and carry no data,
yet they are about a thousand of the lane's 2,591 transistors. The lane deck
therefore places ``rx_afe_held``, a copy of ``rx_afe`` that ``model/measure.py``
builds at run time from ``spice/rx_afe.sp`` and ``spice/detector.sp``. In it,
every register is replaced by ``held_code`` at that detector's trained code
(``benches/held_code.sp``, the same fixture as in the measurement decks) and
by the register's own ld input inverter (the two transistors of
``code_register`` whose gate is ``ld``), so ``lda`` and ``ldb`` see the same
gates and route as before. Everything else, from the pads to the demux
outputs, is the netlist that the other benches simulate.

The registers still draw supply current on every ld edge, and the energy row
must include it. A short deck at the same corner places two copies of
``rx_afe``'s clock buffers, divider and divided-clock routes, each with its own
bench clocks. One copy loads ``lda`` and ``ldb`` with the ten real registers
at the lane's codes, the other with the ten ld input inverters, and each set
has a supply of its own. The difference of the two supplies' mean current,
over the second ld period of an 11 ns run, is added to the lane's energy and
printed as ``register_energy_pj_per_bit`` (0.089 pJ/bit at tt). The first ld
period draws about twice as much while the registers settle from their start,
and the second and third periods agreed within 0.2% at tt.

The 32 checked words are shared by two runs that the bench starts side by
side, one thread each. Each run holds 24 settling bits, so that every checked
bit has the model's whole cursor span of pattern bits behind it, up to 6 more
bits before the first whole word (a word starts on an even bit), its 16 words
of 8 bits, and then the channel's delay and an 8 ns allowance for the demux,
so that the last checked bit reaches a word. With the 11 ns of the nominal
channel that is 196 bits a run, where it was 216. The second run starts its
pattern 128 bits further on than the first, so the checked bits of the two
follow on through the pattern: each detector meets every one of PRBS7's 127
positions (the bench prints ``pattern_positions_a`` and ``_b`` and fails if
either is short of 127; the second review's case S2). The clocks start as the
sixteenth bit reaches the slicers, so that the channel's delay is not
simulated with every clocked node switching. The 8 clocked bits before the
first checked one are twice the DFE's reach, so every tap already follows a
real decision.

Every run's operating point goes straight to source stepping. gmin stepping
fails on this netlist after about 2000 iterations, one to four minutes,
before source stepping takes over; alone, source stepping needs about 150
iterations and reaches the same solution to every printed digit (lane deck
at ff, read by comparing both). Where it fails, the deck is run again in
ngspice's default order.

The lane decks integrate with gear's method, since trapezoidal integration
stopped at the pad's ESD diode at ff, and with twice ngspice's default
truncation-error factor (trtol 14). On the tt deck that took 16% fewer Newton
iterations and moved the summer by 0.35 mV rms, and by 1.6 mV at most at the
sampling instants, against the default (runs by hand, described in the design
notes).

The demux outputs are read at every falling edge of ``clk250``, as the logic
captures them. A level within 30% of mid-rail counts as an error. The bench
searches the even offsets of the sent sequence for the one with the fewest
errors (detector A must carry bit 0 of each word). Only offsets that put the
last bit of the first word 1 to 20 ns before its capture are tried: PRBS7's
period is odd, so a one-bit slip reads like a shift of 127 bits, and a
later copy of an offset could compare fewer words. The errors are counted
over every whole word after the settling bits. The eyes, the error demux
check and the model's eye are taken over the bits of both runs together;
energy is the mean of the two runs weighted by their checked bits, plus the
registers' own energy.

Run time
--------

Every ngspice run writes its user and system CPU seconds to ``NAME.cpu``
beside its log and prints them on stderr, so each bench log shows what each
deck cost. The lane decks also end with ngspice's ``rusage`` report (time
points, Newton iterations, load time).

The tables below come from ``signoff sim signoff/lane.toml lane --corner tt
-j 3`` on the schematic with the extracted summing node, first on commit
2689f1b (registers in the deck) and then on commit a5cf9aa (held codes), on a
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

A held lane deck at tt solves 6,859 equations over 7,108 accepted time points
(224 rejected) with 28,378 Newton iterations, and the device evaluation is
421 of its 422 seconds. The cost is set by the devices and the time points
that the clock and data edges force, not by the solver.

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
   * - ``bit_errors``, ``bits_checked``, ``eout_mismatches``
     - 0, 288, 0
     - 0, 288, 0

Over the checked bits of both segments, the summer voltages of the two runs
differ by 0.25 mV rms and 1.45 mV at most, and by 0.83 mV at most at the
sampling instants. The runs differ by tens of millivolts only before the
clocks start, where the registers settle from their start state.

At ss on commit a5cf9aa the held lane bench took 952 CPU seconds (739 for the
two lane decks, 1.9 s a simulated bit, and 42 for the register energy deck)
and 8.1 minutes of wall time. It met every lane row with an eye of 216.2 mV
(217.4 mV in the whole run on commit c35940a), 5.80 pJ/bit of which 0.076 are
the registers', 3.0% model error, and no bit errors or error demux mismatches
over 272 checked bits.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``bit_errors``, ``bits_checked``
     - demux output bits that differ from those sent, and the bits compared
   * - ``eye_height_mv``
     - inner eye at each summer output at its sampling instant over the
       checked bits (lowest one less highest zero), worse detector
   * - ``model_error_pct``
     - the model's deterministic eye over the same bits, codes and instants,
       against the transistor eye
   * - ``energy_pj_per_bit``
     - mean supply current times VDD over the checked words, times one UI,
       plus ``register_energy_pj_per_bit``
   * - ``register_energy_pj_per_bit``
     - the code registers' own supply energy per bit beyond their ld input
       inverters, from the register energy deck
   * - ``eout_mismatches``
     - error demux bits that disagree with the summer voltage against the
       measured error threshold, 10 mV margin
   * - ``clock_delay_ps``, ``sampling_offset_ps``, ``summer_cm_v``
     - clock path delay, slicer sampling offset and summer common mode
   * - ``sampling_ratio``
     - the summer's signal at the sampling instant over its value 50 ps
       before the edge, from the taps deck
   * - ``pattern_positions_a``, ``pattern_positions_b``
     - PRBS7 positions that each detector's checked bits cover (127 needed)
   * - ``code_a_*``, ``code_b_*``, ``words_to_train``, ``stat_eye_mv``
     - codes trained on the model, the cycles it took, and the model's
       statistical eye at 1e-12 with those codes
   * - ``trained``, ``training_reason``
     - 1 if the logic trained on the model, and the logic's reason code if it
       failed. The lane then runs with the codes the logic left, and its rows
       judge them
   * - ``segments``, ``bits_simulated``, ``word_offset_bits_0`` and ``_1``
     - parallel runs, bits simulated in all, and each run's word alignment
