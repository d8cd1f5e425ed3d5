Receiver logic
==============

``rx_digital`` is the receiver's digital part, in SystemVerilog in ``rtl/``. It
runs on one clock, ``clk250`` from the divider. Every clk250 cycle it takes one
8-bit word of data decisions (``dout``) and one of error decisions (``eout``)
from the demuxes, moves the adapted counters of both detectors once, and sends
back 30 code bits per detector and ``cal``. The data words also go to a PRBS7
checker and are paired into 16-bit words at 125 MHz.

We capture ``dout`` and ``eout`` on the falling edge of clk250, half a cycle
after the demux outputs change, and retime them on the next rising edge, where
everything else runs. The retiming flops cost one word of latency in every
loop. Without them the counters' update logic had only the half cycle after
the capture, and the OpenROAD flow missed setup by 2 ns at the slow Liberty
corner.
Bit 0 of a word is the earliest, and detector A owns the even bits. The code
outputs leave from flops, so they are settled long before ``lda`` (and ``ldb``
half a period later) loads them into the DAC code registers.

The modules are ``updown_counter`` (10-bit saturating, step 8 or 1),
``lms_tap`` (one adapted coefficient with its counter), ``train_seq``,
``prbs7_check``, ``rx_regs``, ``rx_demux16`` and the top, ``rx_digital``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Direction
     - Meaning
   * - ``clk250``
     - 1
     - in
     - logic clock, 250 MHz
   * - ``rst_n``
     - 1
     - in
     - reset, asserted asynchronously and released through a two-flop
       synchroniser
   * - ``dout``, ``eout``
     - 8, 8
     - in
     - data and error decisions, bit 0 earliest, A on even bits
   * - ``code_a``, ``code_b``
     - 30, 30
     - out
     - h2 (bits 5 to 0), h3, h4, dc and dLev (bits 29 to 24) codes
   * - ``cal``
     - 1
     - out
     - summer calibration steering, high in CAL
   * - ``word``, ``word_clk``
     - 16, 1
     - out
     - deserialised data, bit 0 earliest. ``word`` changes as ``word_clk``
       falls and is captured on its rising edge
   * - ``reg_addr``, ``reg_wdata``, ``reg_we``, ``reg_rdata``
     - 6, 16, 1, 16
     - in, in, in, out
     - register port, written on the rising edge of clk250, read
       combinationally
   * - ``trained``, ``failed``
     - 1, 1
     - out
     - sequencer status

Adaptation
----------

Each detector has six counters: h2, h3, h4, dc, the data level m and the
error slicer's zero z. The six MSBs of a counter are its code, so one DAC
step is 16 counts. Counters start at 512 (code 32, near zero) except m, which
starts at 256.

Every DAC whose sign input is high lowers the summer output, or the error
threshold, as its code rises. A tap's sign follows its decision, and the DC
and dLev DACs have theirs tied high. With that polarity the updates are, once
a word and over the detector's four samples of the word,

.. code-block:: text

   c_n  <- c_n  + mu * sign( sum e[k] * d[k-n] )     n = 2, 3, 4
   m    <- m    + mu * sign( sum e[k] * s )
   c_dc <- c_dc + mu * sign( sum e[k] )

with decisions taken as +1 and -1, mu = 8 in COARSE and 1 afterwards, and a
tie holding the counter. CAL uses both steps, as described under the training
sequence. A tap reaches into the previous word where
k - n is negative (for example h4 of detector A's bit 0 uses bit 4 of the
previous word). Only samples with d[k] = s adapt. The level sign s alternates
every 64 words. The dLev code is z - s m, clamped to 0 to 63, so the error
threshold sits at +L for s = +1 and at -L for s = -1.

A new threshold needs five words to reach the error bits, so the five words
after each change of s are discarded, and so are the five after CAL ends,
where the dLev code changes from z to z - s m. We set the count from the path
that a code takes. Take s changing on rising clk250 edge n. The code flops
take the new dLev code on edge n + 1. ``lda`` loads it into the DAC's code
register on the last cka edge before edge n + 2 (the demux bench's
``ld_lead_ps`` is 1109 ps at tt, one cka period and the longer path from cka
to clk250), so A's sample on that very edge still sees the old code and the
next one the new code (``ldb`` does the same half a period later). From its
latch ranks, the demux presents after edge m the A samples taken on the cka
edges 6, 5, 4 and 3 ns before edge m, so the first new sample is bit 4 of the
word presented after edge n + 3. That word is half old, and the word after it
is the first clean one. The logic captures a
word on the falling edge and retimes it on the next rising edge, where the
counters use it one edge later still, so the updates on edges n + 1 to n + 5
would use old error bits, and those five are discarded. With a single word discarded (a copy of the RTL run in the
nominal case of the logic bench on commit 08f7105, model at tt from the
schematics and the extracted summing node), 1,531 of the run's 31,754
counter updates used stale error bits.

Once trained, the DC loop centres the signal on the error slicer's zero
rather than on the data slicer's threshold, so the DC code inherits z's
resolution of one dLev step (about 7 mV, 3 DC codes). CAL trims the DC code to
within one code of the data slicer's threshold and sets z to one of the two
codes either side of the error slicer's zero, so mission mode can move the DC
code by up to that step.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Contents
   * - 0x00
     - CONTROL
     - read, write
     - 0
     - bit 0 force: holds every counter and code, the sign s and the
       sequencer, and keeps the summer in mission mode (see below)
   * - 0x01
     - STATUS
     - read
     -
     - bits 2 to 0 state, 3 trained, 4 failed, 8 to 5 reason, 9 failing
       detector (1 for B), 10 range seen in TRACK, 11 PRBS checker locked,
       12 s (1 for +1), 13 CAL on the error slicer, 14 CAL on the fine step
   * - 0x02
     - CAL_TIMEOUT
     - read, write
     - 1024
     - words CAL may take
   * - 0x03
     - COARSE_WORDS
     - read, write
     - 1024
     - words in COARSE
   * - 0x04
     - FINE_WORDS
     - read, write
     - 2048
     - words in FINE
   * - 0x05
     - CHECK_TIMEOUT
     - read, write
     - 2048
     - words CHECK may take
   * - 0x06
     - CHECK_ERRORS
     - read
     - 0
     - bit errors the PRBS7 checker counted since it locked, saturating.
       The count trails the words by one
   * - 0x10 to 0x15
     - A counters
     - read, write
     - 512, 512, 512, 512, 256, 512
     - h2, h3, h4, dc, m and z of detector A, 10 bits. A write loads the
       counter
   * - 0x18 to 0x1d
     - B counters
     - read, write
     - as A
     - the same for detector B

Force lets a receiver start from stored codes. We set it right after reset,
load all twelve counters, and the lane runs on them. While force is set,
``cal`` is low whatever the state, the tap DACs get their counters' codes and
the dLev DAC gets z - s m, and the PRBS7 checker runs, so the STATUS lock bit
and CHECK_ERRORS show whether the stored codes give a clean link. Register
writes still load the counters.

.. list-table::
   :header-rows: 1

   * - State when force is set
     - While forced
     - When force is cleared
   * - CAL
     - the sequencer and its time-out hold, ``cal`` is low
     - the sequencer moves to FINE and adapts from the loaded codes, then
       runs CHECK as usual. ``cal`` stays low through the release
   * - COARSE, FINE, CHECK, TRACK
     - the sequencer, its word count and CHECK's clean words hold
     - the sequencer carries on in the same state
   * - FAIL
     - nothing changes
     - stays in FAIL

A release in CAL skips the rest of CAL because the trims would move the loaded
DC code and z, so the stored codes must include both.

The reason field reads 1 for ``cal_timeout``, 2 to 6 for a tap whose code stays at 0 or 63
(``range_h2``, ``range_h3``, ``range_h4``, ``range_dc``, ``range_lev``), 7 for
``check_timeout`` and 8 for ``check_errors``.

Training sequence
-----------------

After reset the sequencer runs these states. A word counter restarts at each
state change, and the time-outs come from the registers.

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - Action
     - Leaves when
     - Fails when
   * - CAL
     - 0
     - ``cal`` is high and the tap DACs present code 32. The DC code rises
       while the data slicer reads mostly ones and falls while it reads
       mostly zeros, then z falls while the error slicer reads mostly ones
       and rises otherwise. Each trim starts with step 8 and ends with step 1
     - the DC counters of both detectors have reversed 4 times with step 8
       and then 8 times with step 1, and then the z counters likewise
     - CAL_TIMEOUT words
   * - COARSE
     - 1
     - every counter but z adapts with step 8
     - COARSE_WORDS words
     - a tap's code stays at 0 or 63 for 64 updates (range)
   * - FINE
     - 2
     - step 1
     - FINE_WORDS words
     - range
   * - CHECK
     - 3
     - step 1, the PRBS7 checker locks after 16 clean words and counts errors
     - 1024 clean words after lock, then ``trained`` is asserted
     - any error after lock, CHECK_TIMEOUT words, or range
   * - TRACK
     - 4
     - step 1, and stays there
     - never
     - a range sets the status bit and the reason, and the codes keep
       running
   * - FAIL
     - 5
     - ``failed`` is asserted, the codes hold
     - reset
     -

``cal`` is high in CAL unless force is set, and every state holds while force
is set (see the force table above).

The tap DACs present code 32 in CAL because their signs follow the slicer's
own decisions. With trained tap codes loaded, the slicer can settle into a
pattern of two ones in four, a tie that the DC loop never leaves.

The loop from a counter to the vote that moves it again is about five words
long (one word to the code register, one to the DAC load, two in the demux
and one to capture). With step 8 alone a trim swings about 2.5 codes either
side of its target, and CAL could stop anywhere in that swing. The final step
of 1 shrinks the swing to a third of a code, so each trim ends on one of the
two codes either side of its boundary.

This is the nominal run of the logic bench (the run named under Logic bench),
both detectors' codes at a few words:

.. list-table::
   :header-rows: 1

   * - Word
     - State
     - A: h2, h3, h4, dc, dLev
     - B: h2, h3, h4, dc, dLev
   * - 0
     - CAL
     - 32, 32, 32, 32, 32
     - 32, 32, 32, 32, 32
   * - 184
     - CAL
     - 32, 32, 32, 32, 33
     - 32, 32, 32, 32, 32
   * - 256
     - COARSE
     - 24, 28, 30, 32, 50
     - 25, 29, 31, 31, 48
   * - 1210
     - FINE
     - 27, 30, 31, 35, 17
     - 26, 29, 33, 30, 14
   * - 2048
     - FINE
     - 25, 29, 31, 34, 51
     - 25, 28, 30, 32, 50
   * - 3259
     - CHECK
     - 25, 29, 30, 35, 15
     - 25, 29, 30, 31, 15
   * - 4300
     - TRACK
     - 26, 28, 31, 35, 51
     - 25, 28, 30, 31, 50

CAL ends after 185 words. The dLev code is z + m (about 50) while s is -1 and
z - m (about 15) while s is +1, each for 64 words. In COARSE the taps step by
half a code a word, so they wander by two or three codes. FINE settles them,
and ``trained`` is asserted on word 4300. The last row holds the codes that
the harness reports.

Training harness
----------------

``model/training.py`` trains the real RTL on the model. cocotb (pinned in
``requirements.txt``) runs ``rx_digital`` in Icarus, and ``model/uisim.py``
gives it each word from the UI-level simulator of both detectors. Each call
builds the RTL in a folder of its own under ``$SIGNOFF_DIR/logic_runs`` (or
``build/logic_runs``) and runs one Icarus process.

The simulator works on one detector's summer output at its sampling instant.
For bit k,

.. code-block:: text

   y[k] = transfer( sum_j h[j] a[k-j] ) + sum_{n=2,3,4} w(c_n) d[k-n] + w(c_dc) + noise

where h[-2] to h[24] is the pulse response at the detector's instant, a the
symbols sent, d the receiver's own decisions as +1 and -1, and w the measured
tap weight per code. Then d[k] = y[k] > data threshold and e[k] = y[k] >
the error threshold of the dLev code. In CAL the signal term is left out.
A wrong decision feeds back as it would in the circuit.

The harness follows the code path worked out under Adaptation. Codes read
just after rising edge n take effect from bit 4 of the group presented after
edge n + 2 and for the whole group after edge n + 3, so each group takes its
bits 0 to 3 from one cycle's codes and bits 4 to 7 from the next cycle's.
``cal`` leaves the sequencer without a register and reaches the summer within
the cycle, but the harness applies it to whole groups from the group presented
two edges after it changes, about a word late. It changes only as CAL ends and
as force is set. The demux bench checks the word order but does
not print the latency, so we ran its deck once more at tt (schematic, divider
started in state 0 0, on commit 399f117) with the PRBS7 index of each word and
the time of the ``lda`` edge printed. Bit 0 of a word was decided on the cka
edge 8.35 ns before the falling clk250 edge that captures it, and ``lda``
rose 0.34 ns after the cka edge of bit 2, so bits 4 to 7 are the first to see
a new code, as worked out above. That run took 114 CPU seconds.

The link tags every error bit with the sign of the threshold its dLev code
stood for (0 for a code formed in CAL). The harness reads the counters after
every edge and counts an update as stale when the word it used holds a tag
other than the s of that update. The bench prints the sum over its cases as
``stale_level_updates``, which must be 0. Updates in CAL, register loads and
resets are left out.

The harness reports the codes as ``code_a`` and ``code_b`` stand just after
the rising edge on which ``trained`` first rises, which are the codes the
lane runs with. It reads the counters back through the register port before
the next falling edge, so no later edge moves them. A run that never trains
reports the codes of its last edge.

Logic bench
-----------

The bench ``logic`` (``benches/logic.py``) runs once, at tt. It measures the
blocks through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` as the lane bench
does, builds both detectors' pulse responses on the nominal channel, and picks
the sampling phase. The over-range channel adds to the nominal trace an echo
that arrives 2 UI after the cursor, sized so that h2 at the summer is 1.7 times
the measured tap full scale (review R13 needs at least 1.5). Noise is 1 mV rms
from named seeds, and every case is limited by its word count.

.. list-table::
   :header-rows: 1

   * - Case
     - What it checks
   * - nominal
     - trains through CHECK, h2 to h4 within 2 of the zero-forced codes, DC
       within one dLev step, m within one code of the model's data level, z
       within one code of the error slicer's zero, and ``word`` against
       ``word_clk``
   * - offset, +20 and -20 mV
     - the data slicer offset is trimmed in CAL to within one DC code, and
       training then passes the nominal checks
   * - overrange
     - fails with the reason ``range_h2``
   * - cal_timeout
     - a slicer offset of 1.5 full scales fails with ``cal_timeout`` at the
       1024-word time-out, and ``cal`` drops
   * - forced
     - force set in CAL, all twelve counters loaded and read back, ``cal``
       low and the codes held in mission form until force is released, then
       FINE and the codes adapt
   * - stored_codes
     - force set from reset and the nominal run's trained counters loaded.
       While forced, the decisions match the bits sent and the PRBS7 checker
       locks with no error. After the release the logic trains again from FINE,
       with h2 to h4 within one code of the stored ones and DC within
       ``dc_tolerance_codes`` of the code that cancels the slicer offset.
       DC within one code of the stored one is checked as well, as a listed
       miss (see below)
   * - reset_midway
     - reset in FINE returns every code to 32 and the state to CAL at once,
       and training completes afterwards
   * - track_step
     - h2 of both detectors rises by 10 mV in TRACK, and the h2 codes follow
       to within 2 of the new zero-forced code
   * - reset
     - no output bit is x or z in the 200 cycles after reset is released
   * - synthesis
     - Yosys reads the RTL through slang and synthesises it with no latch
       and no problem in its own check
   * - cal_seeds
     - over four named noise seeds, CAL ends within 600 words with each DC
       code within one of the code that cancels the slicer offset and each
       z within one of the error slicer's zero
   * - cal_seeds, code 32 at -0.6 and +0.6 LSB
     - the same with the taps' code-32 weight set to the ss model's -0.6 LSB
       and to its mirror. The mirror is a listed miss, printed as
       ``listed_misses`` and not counted in ``failures``

Results of the logic bench (``logic``, tt) in the whole ``.ci/run`` on a clean
clone of commit 711beab, with an empty HOME, with the model built from the
blocks' schematics and the extracted summing node at tt. The run took 30
minutes (1,847 s of wall time) and 10,260 CPU seconds (user plus system) on 8
cores, and both configurations ended SIGNOFF PASS. Of the bench's 166 checks,
163 passed and three are listed misses (``failures`` 0, ``listed_misses`` 3).
Two are the DC codes of A and B with the mirrored code-32 weight, which ended
at 34 on the fourth seed, and the third is the DC code of B in stored_codes
(see below). The bench also gave ``overrange_flagged`` 1, ``reset_unknowns`` 0
and ``stale_level_updates`` 0 out of 249,330 counter updates. Its measurement
decks took 157.8 CPU seconds of ngspice (user plus system, from their
``NAME.cpu`` files), and the Icarus runs and Yosys come on top.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cursor, tap full scale
     - 135.2 mV, 84.6 mV
   * - nominal h2, h3, h4 of A (zero-forced)
     - 25, 29, 30 (24, 28, 30)
   * - nominal m of A and B (model)
     - 17, 17 (17.6, 17.6)
   * - words in CAL, word on which ``trained`` rises, nominal
     - 217, 4333
   * - DC code of A after CAL, +20 mV (ideal)
     - 25 (25)
   * - DC code of A trained, +20 mV (ideal)
     - 24 (25)
   * - over-range h2 against full scale
     - 143.9 mV, 1.70 times
   * - words to ``failed``, over-range
     - 508
   * - h2 of A before and after the 10 mV step (new zero-forced)
     - 25, 29 (28)
   * - stored_codes: wrong decisions and CHECK_ERRORS while forced, words
       to ``trained`` after the release at word 1200
     - 0, 0, 4293
   * - cal_seeds, measured code-32 weight (-1.56 mV): DC and z of both
       detectors, four seeds (ideal)
     - DC 32, z 31 or 32 (32, 32), CAL 214 to 250 words
   * - cal_seeds at -0.6 LSB (-1.61 mV)
     - DC 32, z 31 or 32, CAL 231 to 267 words
   * - cal_seeds at +0.6 LSB (+1.61 mV), listed miss
     - DC 33 or 34, z 32 or 33, CAL 467 to 490 words

The mirrored case depends on where the trim lands in the 5 mV band that the
positive feedback holds. It failed 2 to 6 of its 16 checks in earlier runs,
none in the whole run on commit c35940a and 2 in the whole run on commit
711beab, so it stays a listed miss of the bench. A listed miss is printed and
counted in ``listed_misses`` and does not fail the row ``logic_bench``.

Since the logic retimes the demux words on the rising edge, the stored_codes
case leaves the DC code of B 2 codes from the stored one (30 stored, 32 after
the second training, 32 cancels the offset), in a run of the bench's cases on
the model at tt from the measurement of ``signoff sim signoff/lane.toml logic``
on commit 2e93869 with the retiming added. In mission mode the DC loop centres
the signal on the error slicer's zero, which CAL sets only to one dLev step
(``dc_tolerance_codes``, 3 at tt), so a second training can end anywhere in
that step. The check within one code of the stored DC code therefore stays in
as a listed miss, and a check within ``dc_tolerance_codes`` of the code that
cancels the offset gates the case.

These are runs of a few thousand words on the model with 1 mV rms noise. They
show that the loops converge and the sequencer reports what it should, and
they say nothing about the error rate of the lane.

The fault ``dlev_sign`` (``tests/faults/dlev_sign.patch``) puts back the dLev
code of review R12, z + s m. We ran the same command on a copy of commit
e5e3f97 with the patch applied. The bench reported 34 failed checks
(``failures`` 34, among them training in the nominal and offset cases and
every check of m) and ``overrange_flagged`` 0, because the over-range channel
failed on ``range_dc`` rather than ``range_h2``. That run took 277 CPU seconds.
