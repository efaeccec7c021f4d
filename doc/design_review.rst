Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the
plan. They worked concrete cases through it by hand and reported the faults below, each with its
failing case. Every fix went into the plan before the circuits were drawn, and no limit was eased.
The last column names the bench or run that covers each fault. Where that run has not been made
yet, the entry says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Slow, 0 C, rppd at wcs: with the pair bodies on VSS the slope factor cancels, so
       I = Vt ln(K)/R. The first R of 76 kOhm gave 0.59 uA, below the 0.65 uA limit.
     - serious
     - R = 57 kOhm (about 220 squares of rppd) with K = 8, for 0.94 uA typical, 0.78 uA slow
       and cold, 1.19 uA fast and hot. The pair stays at an inversion coefficient of 0.1 or less,
       and the OTA tail is ratioed again to stay at 4 uA.
     - Bench ``bias`` prints ``ir_vt`` (I R / Vt, about 2.08 for K = 8) beside
       ``load_current_ua`` at every corner and both temperature ends.
   * - 2
     - Fast, 70 C, idle pixel with the reset gate at VSTI: the reset switch leaks 23 to 38 pA,
       more than the 10 pA signal, so the dimmest pixel never resets.
     - serious
     - The reset gate idles at VDD (gate stage on VDD, pull-up from VRP, pull-down from the
       trigger), and the reset switch's well is on VSTI.
     - Bench ``pixel_leak`` at the fast corner sweeps PD across its range and prints
       ``leak_pa`` (target below 0.5 pA). The 10 pA pixel's resets are counted in
       ``column_long``.
   * - 3
     - Typical, 10 pA: one period is about 14 ms, so a 13 ms run shows a single reset, and
       ngspice's default gmin of 1e-12 S adds about 3 pA at PD.
     - serious
     - ``gmin=1e-15`` in every deck that holds a pixel. The long run lasts about 18 ms and is
       scheduled from the calibrated period, and it fails when the second reset and the frame do
       not fit.
     - Bench ``pixel_slope`` prints ``slope_err_pct``, the slope at 10 pA against I / C(V)
       (target 2%). ``column_long`` prints ``resets_10pa``.
   * - 4
     - The long run with the 2 MHz clock running throughout takes 750,000 to 900,000 time
       points, which alone fills the CI budget.
     - serious
     - The clock and START are held until the 10 pA pixel's second reset, then the light steps
       off and one frame is read. The time steps then follow the pixels' resets.
     - ``column`` and ``column_long`` print ngspice's analysis time. The long run's wall time is
       in the README, and its bench has a minutes limit.
   * - 5
     - Pixels at 1 to 10 nA reset every 14 to 140 us, so in a third of the frames some pixel
       resets within 2 us of its own hold edge and its read is wrong, at a corner chosen by chance.
     - serious
     - Rows are read brightest first, every pixel starts just after a reset, and dim pixels are
       preset from the calibrated threshold and discharge curve to fire after their hold edge.
       In the long run the light steps off before the frame. The measurement flags a read whose
       pixel reset within 2 us before its hold edge.
     - ``tests/test_measure.py``: a synthetic frame read in order is clean, and the same rows in
       reversed order show the collision on the bright row.
   * - 6
     - Worst corner, 1 nA, 20 resets: the trigger's threshold noise is mostly flicker, repeats
       across the resets of a frame and adds 20 times, not sqrt(20) times, giving 64 to 65 dB.
     - serious
     - The budget splits the white part (0.5 mV rms a reset) from the part below the frame rate
       (0.15 mV rms), and the trigger's input device is sized by area for the second.
     - Bench ``trip_noise``, a .noise run at the threshold, prints the white and 1/f parts
       separately as an estimate. The model's noise generator tests come with the model.
   * - 7
     - Slow, 0 C, VSTI 1.5 V, 10 nA: a limiter of 20 nA takes 150 to 280 ns to lift the trigger
       output, and a larger one makes the crowbar current cost 27 to 41 nW a pixel.
     - serious
     - A standing limiter of 20 nA from VLIM, and a bypass pMOS that the trigger's regeneration
       turns on for the output edge.
     - ``pixel_10n`` prints ``dead_time_ns`` at every corner and both VSTI ends; ``pixel_1n``
       prints ``power_nw`` and ``crowbar_na``; the crowbar at fast, 70 C and VSTI 1.8 V is a
       crossing run of ``pixel_1n``.
   * - 8
     - Fast, 1 nA: a linear slope puts the model's period 3.8 to 5.2% from the transistors.
     - moderate
     - The model holds PD as charge against voltage, MIM plus the kit's junction law fitted at
       each corner, with the idle leakage.
     - Comes with the model (``model.period_error_pct``), which is not built yet.

What the runs showed
--------------------

All from schematic netlists, in the CI run's ``signoff run`` and ``make review``, on the bench named.

- Fault 1: ``ir_vt`` is 2.14 to 2.16 at every corner and both temperature ends, 3 to 4% above
  ln 8, and the load current stays within 0.82 to 1.24 uA (``bias``).
- Fault 2: the idle pixel draws 0.44 pA net from PD at fast and 70 C (``pixel_leak``), below
  the 0.5 pA target with little margin. The 10 pA pixel fires in the short run at fast.
- Fault 3: the slope at 10 pA is within 0.12% of I / C(V) at typical (``pixel_slope``). The
  bench photodiode of the plan, the kit's ``dantenna``, turned out to leak 44 to 395 pA, and was
  replaced (``doc/design_notes.rst``).
- Fault 4: a 1 ms slice of the whole column took 442 s for 259 resets, so the long run as
  planned would take 75 to 90 minutes. It was restructured before it was set up, and now spends
  2,702 s in analysis in CI at steps of up to 20 ns (``column_long``, typical).
- Fault 5: the measurement tests pass, including the collision in reversed order.
- Fault 6: 0.23 mV rms white and 0.054 mV rms below 350 Hz at typical (``trip_noise``,
  estimated from .noise), inside the budget of 0.5 and 0.15 mV.
- Fault 7: the dead time at 10 nA is met at typical and fast but is 260 ns at slow, 0 C,
  VSTI 1.5 V (``pixel_10n``). The limiter had to be 60 nA rather than 20 nA, and the crowbar
  current at 1 nA is 12.5 nA at typical and 24.1 nA at fast, 70 C, VSTI 1.8 V (a crossing run,
  ``make crossings``) against a budget of 6 nA. The pixel power row is met at 24 nW at typical. Both misses stand in ``signoff/pending``.
- Fault 8: not covered yet; the model is not built.
