Crossed corners
===============

The locked corners pair slow transistors with a hot, low supply and fast
transistors with a cold, high supply. The specification's ranges (1.2 V plus or
minus 5%, -40 to 125 C) and the PDK's separate passive corners allow other
pairings, and we ran each block's shortest bench at four of them once, outside
CI. ``corners/crossed.toml`` includes the lane's configuration, so the cells,
benches and rows are the same, and adds only these corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - rppd, cmim
   * - ``ss_cold``
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - ``ff_hot_low``
     - ff
     - 1.14 V
     - 125 C
     - bcs
   * - ``ss_bcs``
     - ss
     - 1.20 V
     - 27 C
     - bcs
   * - ``ff_wcs``
     - ff
     - 1.20 V
     - 27 C
     - wcs

Every figure below comes from ``make crossed``, with the benches and netlists
as in commit d0ed2e8, which runs ``signoff sim corners/crossed.toml BENCH
--corner CORNER`` for every bench and corner on the schematic netlists.
The offset bench takes 3 fixed-seed mismatch samples at each corner and shows
the worst, and the dac bench runs at the corner's own temperature only. The
demux rows take the worst of the four divider start states. At these corners
the offset bench finds its operating point by optran with the registers held
by ``.ic``, because at ss and -40 C the nodesets alone fail (see the design
notes).

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - ``return_loss`` (dB)
     - at least 15
     - 24.47
     - 25.13
     - 24.64
     - 24.22
   * - ``ctle_boost`` (dB)
     - at least 12
     - 14.39
     - 12.24
     - 12.84
     - 14.44
   * - ``ctle_saturation`` (mV)
     - at least 0
     - 61.3
     - 55.8
     - 79.0
     - 94.8
   * - ``dac_full_scale`` (mV)
     - at least 80
     - 86.97
     - 87.15
     - 93.16
     - 91.61
   * - ``dac_monotonic`` (mV)
     - at least 0
     - 2.33
     - 2.69
     - 2.64
     - 2.78
   * - ``code_step`` (mV)
     - at most 1
     - 0.014
     - 0.031
     - 0.017
     - 0.0009
   * - ``offset`` (mV, 3 samples)
     - at most 12
     - 2.94
     - 1.95
     - 2.76
     - 2.83
   * - ``demux_index`` (bits)
     - exactly 0
     - 0
     - 0
     - 0
     - 0
   * - ``demux_words``
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - ``code_load_lead`` (ps)
     - 500 to 1500
     - 972.9
     - 984.0
     - 974.8
     - 983.9
   * - ``feedback_guard`` (ps)
     - at least 0
     - 205.2
     - 144.5
     - 185.4
     - 130.8
   * - ``feedback_settling_h2`` (ps)
     - at most 1000
     - 852.5
     - 640.8
     - 752.5
     - 632.1
   * - ``feedback_settling_h3`` (ps)
     - at most 1000
     - 676.9
     - 620.1
     - 614.6
     - 626.1
   * - ``feedback_settling_h4`` (ps)
     - at most 1000
     - 700.7
     - 662.7
     - 657.7
     - 661.2
   * - ``cal_feedthrough`` (LSB)
     - at most 1
     - 0.66
     - 0.10
     - 0.04
     - 0.31

Every row is met. At ``ff_hot_low`` the codestep bench first gave no value,
because its transient operating point (``optran``) stopped with "timestep too
small". That was a bench failure, not a block failure. At the crossed corners
the bench now takes the plain operating point from the registers' ``.ic``
(``robust_op``), and ``signoff sim corners/crossed.toml codestep --corner
ff_hot_low`` gave 0.031 mV. The other crossed corners' code-step figures come
from the earlier runs with ``optran`` and were not run again. At tt the bench
still uses ``optran`` and gives 0.00056 mV, as before.

The tightest figures are the CTLE boost at ``ff_hot_low`` (12.24 dB against
12) and the h2 settling at ``ss_cold`` (853 ps against 1000). The lane itself
was not run at these corners.
