Corner crossings
================

The three corners of the specification pair slow with cold and low supply and fast with hot and
high supply. The runs below cross them: a process corner at the other end of a supply or of the
passives. They run outside CI with ``make crossings`` (corners in ``benches/crossings.toml``),
each block on its shortest bench, and make stops on the first run that crashes or misses a row
(``make -k crossings`` runs them all). Every figure here is from ``signoff sim`` on the bench
named. The bias reference, the column load and the pixel are simulated from their extracted
layouts, and every other block from its schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - VSTI
     - VDDD
     - Passives
   * - ``slow_high``
     - ss
     - 3.6 V
     - 0 C
     - 1.8 V
     - 1.08 V
     - wcs
   * - ``fast_low``
     - ff
     - 3.0 V
     - 70 C
     - 1.5 V
     - 1.08 V
     - bcs
   * - ``fast_wcs``
     - ff
     - 3.6 V
     - 70 C
     - 1.8 V
     - 1.32 V
     - wcs
   * - ``slow_bcs``
     - ss
     - 3.0 V
     - 0 C
     - 1.5 V
     - 1.08 V
     - bcs

Rows that name both temperature ends run at 0 and 70 C at each of these corners too.

Bias, load, follower and sample-and-hold
----------------------------------------

Every row held at every crossing.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - slow_high
     - fast_low
     - fast_wcs
     - slow_bcs
   * - ``bias``
     - load current, 0 and 70 C (uA)
     - 0.814, 1.009
     - 0.997, 1.236
     - 0.813, 1.008
     - 0.999, 1.238
   * - ``bias``
     - load current over 20 mismatch samples (uA)
     - 0.787 to 0.837
     - 1.204 to 1.263
     - 0.981 to 1.030
     - 0.967 to 1.027
   * - ``bias_startup``
     - start-up, worst end (us)
     - 2.31
     - 2.84
     - 1.67
     - 3.91
   * - ``ota_loop``
     - phase margin, worst end (degrees)
     - 88.4
     - 88.4
     - 88.4
     - 88.3
   * - ``ota_loop``
     - offset sigma at 1.25 V, 20 samples (mV)
     - 1.75
     - 1.71
     - 1.75
     - 1.71
   * - ``hold_track``
     - settling of the hold path (us)
     - 0.94
     - 0.63
     - 0.78
     - 0.76
   * - ``hold_track``
     - pedestal (mV)
     - 2.14
     - 2.46
     - 2.25
     - 1.97
   * - ``hold_track``
     - level shifter delay (ns)
     - 2.32
     - 1.39
     - 1.05
     - 1.84

The level shifter at slow, 0 C, VDD 3.6 V and VDDD 1.08 V, the case the first review left open,
switches in 2.3 ns.

Pixel
-----

The pixel's rows held at every crossing but its power, which is specified at typical and is
above 40 nW wherever fast transistors meet 70 C or VSTI at 1.8 V, as at the fast corner itself
(``pixel_power_hot`` in the open items). Hand runs of ``signoff sim benches/crossings.toml`` on
the pixel with the timed reset gate.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - slow_high
     - fast_low
     - fast_wcs
     - slow_bcs
   * - ``pixel_10n``
     - dead time, 0 and 70 C, VSTI 1.5 and 1.8 V (ns)
     - 140.2 to 185.1
     - 104.6 to 114.1
     - 122.6 to 137.7
     - 120.3 to 164.1
   * - ``pixel_1n``
     - charge per reset at VSTI 1.5 V, 0 and 70 C (e-)
     - 569,000, 601,000
     - 538,000, 568,000
     - 621,000, 657,000
     - 495,000, 523,000
   * - ``pixel_1n``
     - pixel power at 1 nA, 70 C, VSTI 1.8 V (nW)
     - 50.7
     - 77.7
     - 77.8
     - 53.9
