Corner crossings
================

The three corners of the specification pair slow with cold and low supply and fast with hot and
high supply. The runs below cross them: a process corner at the other end of a supply or of the
passives. They run outside CI with ``make crossings`` (corners in ``benches/crossings.toml``),
each block on its shortest bench, and make stops on the first run that crashes or misses a row
(``make -k crossings`` runs them all). Every figure here is from ``signoff sim`` on the bench
named. The bias reference and the column load are simulated from their extracted layouts, and
every other block from its schematic.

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
