Board channel
=============

The lane is driven through our own model of a board trace, an edge-coupled
stripline pair in FR-4 with skin-effect and dielectric loss and 200 fF of pad
and ESD capacitance on each side at both ends. Its length is solved so that the
differential insertion loss is 14.0 dB at 1 GHz, the Nyquist frequency at
2 Gb/s, in a 100 ohm differential system with the end caps in place. The
scikit-rf model and the pulse response are in ``model/channel.py``, and
``model/spice_channel.py`` turns the same parameters into the SPICE subcircuit
that the transistor lane simulates.

Model
-----

Each mode of the pair is a uniform RLGC line. The series resistance per side is
R_dc times sqrt(1 + jf/f_s). It equals R_dc at DC, and above the skin corner f_s
it rises as the square root of frequency with an equal internal reactance, as
K(1 + j)sqrt(f). The dielectric follows the wideband Debye (Djordjevic-Sarkar)
law between 1e4 and 1e12 rad/s, pinned to eps_r and tan delta at 1 GHz, so G
rises in proportion to frequency and the model stays causal. The even and odd
modes are combined into a single-ended four-port (``txp txn rxp rxn``). Because
the pair is symmetric, Sdd21 is exactly the odd-mode S21, and the even mode only
shapes the common-mode response.

.. list-table:: Nominal channel (per side where it applies)
   :header-rows: 1

   * - Parameter
     - Value
   * - Length
     - 1.626 m, solved for 14.0 dB at 1 GHz
   * - Odd / even mode impedance
     - 50 / 57 ohm at 1 GHz (100 ohm differential)
   * - eps_r
     - 4.0 at 1 GHz (3.74 at the high-frequency limit)
   * - tan delta
     - 0.020 at 1 GHz
   * - L, C (odd mode)
     - 333.6 nH/m, 133.4 pF/m
   * - R_dc
     - 9.83 ohm/m (0.10 mm by 17.5 um copper)
   * - Skin coefficient K
     - 1.8 mohm/(m sqrt(Hz)), trace and return planes, skin corner 14.9 MHz
   * - R and G at 1 GHz
     - 57.3 ohm/m, 16.8 mS/m
   * - End caps
     - 200 fF per side at each end
   * - Delay
     - 10.85 ns at 1 GHz, 10.49 ns first arrival
   * - Sdd21 at 1 GHz
     - -14.00 dB (model), -14.00 dB (SPICE ac)

.. figure:: channel_loss.png

   The magnitude of Sdd21 of the nominal channel with both end caps, from the scikit-rf model
   and from an ngspice ac run of the SPICE subcircuit. Made by
   ``python3 -m model.channel --plot doc/channel_loss.png``.

Pulse response
--------------

``pulse_response(ui)`` gives the response to one symbol of 1 V, that is the
voltage the source would put across a matched load. The source is 50 ohm per
side with 30 ps linear edges, the load is 50 ohm per side, and both end caps are
in. It is the inverse FFT of Sdd21 times the symbol's spectrum, on a grid of
UI/64 over 128 ns. The cursor is taken at the peak. At 2 Gb/s (UI 500 ps) the
model gives these samples, as fractions of the cursor:

.. list-table::
   :header-rows: 1

   * - Channel
     - Loss at 1 GHz
     - Length
     - Cursor (V per V)
     - h-1
     - h1
     - h2
     - h3
     - h4
   * - short
     - 7.0 dB
     - 0.812 m
     - 0.674
     - 0.008
     - 0.172
     - 0.064
     - 0.034
     - 0.021
   * - nominal
     - 14.0 dB
     - 1.626 m
     - 0.410
     - 0.069
     - 0.416
     - 0.186
     - 0.105
     - 0.067
   * - long
     - 24.0 dB
     - 2.788 m
     - 0.216
     - 0.267
     - 0.681
     - 0.407
     - 0.262
     - 0.181

The variants differ only in length. ``variant("long")`` is the one meant for
the logic bench's case with a large h2. Any other channel can be made with
``solve_length(loss_db)`` or with ``Trace(length=...)``, and
``python3 -m model.channel --variant NAME`` prints its figures.
``differential_abcd(freq)`` gives the channel without the receiver's end cap,
since the lane's rx_pad supplies that one.

SPICE channel
-------------

A ladder that carried the whole 10.5 ns of delay would need hundreds of
sections to stay accurate up to a few GHz, so we take the delay out. Each side
is a 16-section RLGC pi ladder followed by a lossless T line
(``z0=50 td=10.49n rel=10``) that carries the first-arrival delay. The ladder
holds the loss, the dispersion and the line's impedance. Its series path has
R, L, parallel R-L sections (skin effect) and parallel R-C sections, which give
the DC resistance and the rise in line impedance below about 30 MHz. Its shunt
path has C and series R-C branches (dielectric loss). ngspice's LTRA, TXL and
CPL are not used, because LTRA stalls and the other two give no valid ac
analysis.

The ladder is electrically short, so it has to be matched on its own. As a
result the fit spreads each loss evenly over the two paths, and both the series
resistance and the shunt conductance rise between sqrt(f) and f. The values
come from a fit in two steps. We first fit the element sums that an exact
16-section ladder of the delay-free line would need, then move every value and
corner frequency together to match the model line's S21 and S11 from 100 kHz
to 10 GHz. Every value stays positive, so the ladder is passive.

The subcircuit is ``.subckt channel txp txn rxp rxn`` with 762 R, L, C and T
elements. It holds the transmitter-end caps and leaves out the receiver-end
caps, which the lane's rx_pad provides. It is written at run time, for example
``python3 -m model.channel --spice build/lane/channel.sp``, and ``--rx-cap``
adds the receiver-end caps for the comparison below. The two sides are not
coupled, which is exact for the differential signal. The common mode sees
25 ohm instead of the model's 28.5 ohm.

The pulse response of the SPICE channel, with the receiver-end caps added, was
compared with the model's inverse FFT at every 7.8 ps sample after the pulse
starts, using ``python3 -m model.channel --compare --variant NAME``. No delay
alignment was needed.

.. list-table::
   :header-rows: 1

   * - Channel
     - Model cursor
     - SPICE cursor
     - Worst error, all samples
     - Worst error, h-1 to h4
     - SPICE loss at 1 GHz
   * - short
     - 0.6736 V
     - 0.6737 V
     - 0.013% of cursor
     - 0.012% of cursor
     - 7.00 dB
   * - nominal
     - 0.4095 V
     - 0.4096 V
     - 0.018% of cursor
     - 0.017% of cursor
     - 14.00 dB
   * - long
     - 0.2163 V
     - 0.2165 V
     - 0.18% of cursor
     - 0.15% of cursor
     - 24.00 dB

``tests/test_channel.py`` repeats the nominal comparison with a bound of 2% of
the cursor. A 100 ns transient of the channel alone, carrying PRBS7 at 2 Gb/s
with a 1 ps step and a 5 ps largest step, took 3.6 s of CPU time in ngspice 45.
The lane itself has not been run with this channel here.
