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
       separately as an estimate. ``tests/test_model.py`` checks the model's noise generator from
       fixed seeds: white noise gives an effective count of 20, and a known 1/f spectrum comes
       back within 10%. Bench ``model`` prints ``snr_db`` beside ``snr_white_db``, the SNR with
       the white part alone.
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
     - Bench ``model`` at every corner prints ``period_error_pct`` at 1 nA (locked row at 5% and
       project row ``model_period_tight`` at 2%), with the 10 nA and 100 pA errors beside it as
       checks of shape.

Second review, after the first column
-------------------------------------

The first column was run in CI and its waveforms and netlists were read. Two single-pixel runs
confirmed what the waveforms showed. The changes that followed (reset outputs, a guarded read, a
budget for read disturbance, the long run's cost) were reviewed again by a reviewer who had only
the specification and the plan, and two more cases came from reading the plan against the
specification. Each fix went into the plan, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 9
     - Typical, 1 nA, one pixel read for 3 us every 64 us: PD rises 40 to 120 mV while its row
       is selected, and the follower's source relaxes for tens of microseconds afterwards. Over
       20 resets the total moved by 3,500 e- rms across four read phases, against a budget that
       had no term for it.
     - serious
     - The spread of the 20-reset total across read phases is budgeted at 2,000 e- rms and its
       mean is reported as a gain error. The follower's coupling into PD and the settling of its
       source after a read are the levers, and the readout range at slow must hold.
     - Bench ``pixel_read`` at every corner: eight read phases against a run without reads. It
       prints ``read_spread_e`` (project row, at most 2,000 e-), ``read_gain_pct``,
       ``reset_spread_e`` and ``read_kick_mv``.
   * - 10
     - Slow, VSTI 1.5 V, 10 nA, period about 7.7 us: a reset 0.2 us before the hold edge leaves
       the column about 0.5 V low at the hold, some 300,000 e- of error, with VALID asserted.
       About a quarter of the reads at 10 nA fall in that window, and every bench fixed the
       phases so that it never happened.
     - serious
     - The sequencer watches the selected row's reset output and, when it saw a reset, keeps
       VALID low and reads the row again in the next slot.
     - Bench ``column_guard`` at every corner puts resets from 1 us before to 0.3 us after the
       hold edge and judges every kept read against the settled column. It prints
       ``wrong_kept`` (project row, at most 0) and ``repeats``.
   * - 11
     - VSTI 1.5 V, 10 nA: a pixel resets about seven times between two reads of its row, and
       no port carried the resets out. 8.65 nA gives one reset fewer and the same two reads.
     - serious
     - Each pixel has a reset output, an inverter of sg13_hv devices on VDDD, brought out of the
       column as RST0 to RST15 with its wire. It was added before anything was drawn.
     - ``pixel_1n`` and ``pixel_10n`` load RST with 50 fF and one standard-cell input;
       ``pixel_1n`` prints ``rst_pulse_ns``. The column bench counts the resets on every RST
       against PD and fails on any difference.
   * - 12
     - 10 nA, any corner: the guard's result is known only 3.0 to 3.5 us into the slot, after the
       hold edge at 2.5 us. A count latched on VALID includes a reset at 2.7 us that the held
       sample missed, one whole reset too high in 7 to 13% of the reads.
     - serious
     - The count outside the IP is latched on the hold edge, by the strobe that opens the
       switch, and VALID only says whether the held sample and its count are kept.
     - Bench ``seq_bench``, the sequencer with sixteen pixel models and a counter that latches on
       the hold edge, sweeps trips in 10 ns steps from 4 us before to 0.6 us after the hold edge
       and judges every kept read on its charge. It prints ``failures`` (locked row, 0).
   * - 13
     - 1 nA: the charge that a read adds to one ramp by leaving the follower's source high is
       taken from the next, because a reset restores PD but not the source. Adding 3,100 e- a
       reset as if independent gives 13,900 e- and 56.4 dB, a law that the transistors do not
       follow (four phases gave 3,500 e- rms).
     - serious
     - The budget is set on the spread of the 20-reset total. The model carries the follower's
       source through each reset as a state.
     - ``pixel_read`` on transistors. Bench ``model`` runs the same case on the model
       (``read_spread_e``) and a read that covers a trip on both, and carries the spread that
       reads at random phases leave into its noise budget. The model's spread is still below the
       transistors', which ``signoff/pending`` records. ``benches/pixel_read.py 0.9905e-9``,
       where the period is 5/3 of the read period, gave 5,305 e- before the reset gate was timed
       (hand run), and ``benches/model_sweep.py`` takes that beat in the model's SNR across 0.950
       to 1.050 nA (lowest 66.93 dB, at fast, with the timed reset gate).
   * - 14
     - Slow, 0 C, VDD 3.6 V, VDDD 1.08 V, VSTI 1.5 V, 10 nA: the RST inverter turns on after the
       reset switch, and the switch opens some 10 ns after the digital hold edge. A reset 4 ns
       before the hold edge shows on RST after it, and the kept sample is about 30 mV off.
     - serious
     - The capture window closes on the falling clock edge 250 ns after the hold edge, and the
       result is synchronised by 3.5 us into the slot.
     - ``column_guard`` includes resets up to 0.3 us after the hold edge. ``seq_bench`` delays
       each trip by 20 ns to PIXRST and opens the switch 10 ns after the digital edge, and its
       planted fault (``tests/faults/guard_closes_at_hold.patch``) closes the window at the
       digital hold edge, which the bench must catch.
   * - 15
     - The long run spent 2,702 s in analysis with steps of at most 20 ns over about 11 ms, after
       a first attempt at 50 ns stopped at a reset with "timestep too small".
     - moderate
     - The run holds 32 resets, two on every row, and crosses the quiet intervals with steps of
       up to 5 us, for at most 10 minutes of analysis.
     - ``column_long`` prints its accepted steps and analysis time; its bench limit is 15
       minutes.
   * - 16
     - Slow, 0 C: the reference gives the limiter line 15.8 nA and the pull-up line 80 nA, while
       the pixel benches forced 20 nA and 100 nA at every corner.
     - moderate
     - The pixel benches take VLIM and VRP from bias_core.
     - Every pixel row is run with the reference in the deck.

   * - 17
     - Slow, 70 C, VSTI 1.5 V, 10 nA: a limiter bias made as a difference of two rising currents
       falls with temperature and starves slow and typical at 70 C, and VLIM also biases B's
       pull-up.
     - serious
     - The limiter's plateau has a floor at every slow and typical condition, taken from the
       dead-time runs, with B's pull-up on the same line. The hot power row is judged at fast,
       0 C as well as 70 C.
     - ``pixel_10n`` prints ``plateau_na`` beside ``dead_time_ns`` at all twelve conditions, and
       ``pixel_1n`` gives the power at fast, 0 and 70 C, VSTI 1.8 V. The floors were taken from
       an ideal leg swept at every condition, and three falling or flat biases were tried (hand
       runs, doc/design_notes.rst). None was kept, because the one that met the dead time took
       the SNR at fast below 64 dB; the bias stays a ratio of the reference, and the hot power
       row stays open.
   * - 18
     - Fast, 20 resets at 1 nA: a limiter current made as a small difference of large currents
       multiplies VLIM's noise, which is most of the white trip noise, and would take the SNR to
       about 57 dB.
     - serious
     - Prefer a bias that is not a small difference, and keep the white trip noise within 1.5
       times the first drawn pixel's. A filter on VLIM is judged by the model fed the filtered
       spectrum.
     - ``trip_noise`` at every corner and ``model`` at fast with the flat bias that was tried
       (hand runs): the white trip noise rose 1.78 times at fast and the SNR fell to 63.37 dB, so
       it was not kept. With an ideal leg the white trip noise at fast is 1.86 mV against
       1.91 mV with the reference, so on the redrawn pixel it follows the limiter's current more
       than VLIM's noise. With the bias kept, ``trip_noise`` gives 1.27, 0.53 and 1.91 mV at typical,
       slow and fast, as before (hand runs of ``signoff sim``; CI runs it at typical only), and
       ``model`` runs at every corner in CI.
   * - 19
     - Power-up with a self-biased threshold leg at zero current, or with VLIM held at VSTI:
       the limiter and B's pull-up are off and nothing times them.
     - serious
     - ``bias_startup`` also times the limiter and pull-up copies and judges on the latest of
       the three, with VSTI ramped before and after VDD.
     - ``bias_startup`` now times the load current, a copy of the pixel's limiter on VLIM and a
       copy of the reset pull-up on VRP, with VDD and VSTI ramped together, VDD first and VSTI
       first, and judges the row on the latest. It found VLIM settling 37 to 70 us after the
       ramp; the VLIM leg now carries four times the current at the same density (8.5 to
       18.0 us, extracted). The planted fault ``slow_limiter_leg`` puts the former leg back and
       must fail ``reference_startup``. No self-biased leg was kept, so none has a start-up.
   * - 20
     - Column power at typical: a Vgs/R leg at 5 uA adds 16.5 uW, and a 1 uA one needs 3,000 to
       4,000 squares of rppd.
     - moderate
     - The leg takes at most 1.5 uA in all, from VSTI where it fits, and its resistor's area is
       counted.
     - No new leg was kept. The VLIM leg takes 80 nA from VSTI instead of 20 nA, and the
       reference grew from 239 um to 328 um wide (``bias_core.area_um2``, 26,050 um2, in the
       bias_core configuration). ``column`` at typical gives the column power.
   * - 21
     - Two columns abutted at 15 um: RSEL_N stopped at the select device and the sixteen RST
       pins faced the neighbour, so a row line did not pass and RST could not reach the bottom.
     - serious
     - RSEL_N runs on metal3 from edge to edge, and sixteen RST tracks on metal5 run down the
       column right of the window, each pixel shifting the bundle by one track.
     - LVS of the four-pixel strip with RST0 to RST3 at its bottom edge
       (``signoff/pixel_strip.toml``), and DRC and LVS of two column stacks abutted at 15 um
       (``column_pair`` in ``signoff/column_stack.toml``), in which the sixteen RSEL_Nk and the
       shared straps are labelled on one stack only. With the two stacks 0.5 um apart the pair's
       LVS fails with 317 nets against 292 (hand run).
   * - 22
     - Slow, 0 C, 10 nA: the reset switch supplied the light for about 300 ns after the trip,
       which a dead time ending at PD's peak missed.
     - serious
     - A timer node, DLY, drives RST_N through two inverters.
     - ``pixel_10n`` counts the light lost per reset.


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
- Fault 9: with chgtol at 0.1 fC ``pixel_read`` resolves the 20-reset total to a few hundred
  electrons, though a phase that has to run at smaller steps still moves the spread by about
  600 e-. On the schematic with the 0.3/0.75 um follower it gives 1,122, 1,749 and
  2,535 e- at typical, slow and fast, and on the extracted pixel 2,309, 6,820 and 2,292 e- (CI
  run), against 2,000 e-. PD rises 12 to 23 mV while its row is selected. The misses stand in
  ``signoff/pending``.
- Fault 10: ``column_guard`` sweeps resets from 1.0 us before to 0.4 us after the hold edge at
  every corner and keeps no wrong read (7 or 8 repeats a run, extracted pixel, CI run).
- Fault 11: every pixel has RST, and the column brings out RST0 to RST15. In the short, guard
  and long runs every reset on PD matched one pulse on RST. The pulse is 0.57 to 0.96 us on the
  extracted pixel.
- Fault 12: the sequencer's bench is not built yet.
- Fault 13: the model is not built yet. ``pixel_read`` runs the transistor case.
- Fault 14: ``column_guard`` aims its last swept reset at the end of the capture window. In CI it
  landed 0.254 to 0.262 us after the hold edge, and the read was repeated at one corner and kept
  at the other two, each judged right against the settled column.
- Fault 15: the long run stopped at large steps because the PSP transistors restart a rejected
  step from a state in which the trigger has already flipped, and ngspice's default chgtol did
  not shorten the steps at a trip. With chgtol at 1 fC and breakpoints around every predicted
  reset it takes steps of up to 2 us, and it spent 686.5 s in analysis in CI (69,570 steps)
  against the aim of 600 s. Its bench limit is 15 minutes, and the whole CI run took 1,086 s.
  In two CI runs of commit 2b92955 it did not finish within that limit. With the sequencer's clock
  through standard-cell outputs, steps of up to 5 us and two periods of each bright row it takes
  38,089 steps, 619.1 s of analysis beside three other runs (hand run of ``signoff sim``, typical).
- Fault 16: the pixel benches and the follower benches take their bias from bias_core. The
  dead time on the extracted pixel at the column's pitch is 216 to 290 ns at slow and 184 to
  219 ns at typical (CI run), and the attempts are recorded in ``doc/design_notes.rst``.
- Faults 17 to 21, on the redrawn pixel (CI run in a fresh clone, extracted): the dead time
  is 101.0 to 184.7 ns at all twelve conditions with a limiter plateau of 52.2 nA at slow, 0 C to
  91.6 nA at fast, 70 C. Pixel power at fast, VSTI 1.8 V is 55.8 nW at 0 C and 83.8 nW at 70 C.
  A falling or flat limiter bias was tried three ways, and none kept the dead time and the SNR
  at fast together; with any limiter current the hot power stays above about 56 nW, so the row
  stays open for a change in the pixel. Timed as well through VLIM and VRP, with either supply
  first, the reference's start-up was 37 to 70 us; with the VLIM leg four times stronger it is
  8.5 to 18.0 us. The strip matches in LVS with RST0 to RST3 at its
  bottom edge and its pass-through tracks as ports TRK0 to TRK14 at its top edge, and two strips
  side by side were DRC-clean with each RSEL_N joined across (hand run, before the tracks got
  their labels). The effective SNR at
  typical fell to 63.79 dB on the redrawn pixel while the model's reset level carried the light
  that the switch supplies after a trip, which put its period on 5/3 of the read period; with
  that hold in the model it is 67.54, 68.29 and 67.07 dB at typical, slow and fast (CI run of
  the redrawn VLIM leg), and the dip near 5/3 stayed below 64 dB until the reset gate was timed.
