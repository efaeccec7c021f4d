Pixel model
===========

``model/pixel_model.sv`` is a real-number model of one pixel and its follower. It integrates PD as
charge on a node whose capacitance follows the MIM capacitor and a junction law, fires the reset a
fixed delay after PD crosses the trigger's static threshold, and carries the follower's source
(SRC) as a state of its own. It compiles under Verilator 5 (``--binary --timing``) and Icarus 13
(``-g2012``), and ``make model`` builds its testbench tops into ``build/model``. Every parameter
comes from transistor runs at the corner, fitted by the ``model`` bench.

Interface
---------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Type
     - Meaning
   * - ``SEED``
     - parameter
     - int
     - seed of the pixel's noise sequence
   * - ``photocurrent``
     - input
     - real
     - photocurrent out of PD, A; it may change during a run
   * - ``pd_start``
     - input
     - real
     - PD at time zero, V
   * - ``select``
     - input
     - logic
     - row selected (RSEL_N low)
   * - ``rst``
     - output
     - logic
     - high from the trip until the reset switch stops supplying the light (``light_hold``)
   * - ``pd``
     - output
     - real
     - PD, V
   * - ``source``
     - output
     - real
     - follower source, V; it drives the column line while ``select`` is high

The parameters are read at time zero from the file named by ``+pixel_params=FILE``, one
``name value`` pair a line in SI units, with ``#`` starting a comment. A missing file, an unknown or
repeated name, a missing name or a line that does not read as a name and a number stops the run
with ``$fatal``. ``pd`` and ``source`` are written at least every 10 ns and at every trip, release
and select edge, and ``rst`` rises at the trip itself.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Default
     - Effect
   * - ``+pixel_noise=0``
     - 1
     - noise-free run
   * - ``+pixel_noise_sources=LIST``
     - all
     - only the sources listed (``shot``, ``ktc``, ``white``, ``flicker``, ``read``), for the noise budget
   * - ``+pixel_step=SECONDS``
     - 10 ns
     - longest step, up to 1 us, for the bench's long noise runs

Longer steps are safe for the trip times because the crossing is interpolated, steps shrink to
10 ns near the threshold and during a reset, and the source's law is integrated in closed form.
With the typical parameters, noise-free 20-reset totals with reads at eight phases lie within
11 e- of those at 10 ns with 0.1 us steps, and within 16 e- with 1 us steps. Other testbenches
should keep the 10 ns of the interface.

Equations
---------

The node holds the charge

    Q(V) = C_f V + C_j0 phi / (1 - m) ((1 + V / phi)^(1 - m) - 1),

so its capacitance is C_f + C_j0 / (1 + V / phi)^m. Between resets

    dQ/dt = -(I_ph + I_leak) + C_c dS/dt + shot noise,

where dS is the change of SRC that does not come from PD. SRC itself moves as

    dSRC = k dPD + dS.

When the row is not selected, the follower's subthreshold current pulls the lag L = SRC - PD down
by dL/dt = -R exp((L - L_rest) / L_slope), with R = 1 mV/us. This is integrated in closed form, so
it stays stable at any step. When the row is selected, SRC settles towards PD + L_read with the time
constant tau_read, as the column load drives it.

The reset switch holds PD for the timer's hold, a little longer than it takes to pull PD up. For
t_light from the start of a reset it supplies the photocurrent, so PD stays at the level that the
reset left, and for t_hold any change of SRC is taken up by VSTI and does not reach PD. A read that starts during that time, or a reset inside a read, therefore leaves SRC high
without the kick that would have paid for it, and the following ramp is short by the charge that the
source takes back as it relaxes.

Each ramp draws its threshold V_th + n_white + n_flicker(t) at the release before it. When PD
crosses it, the reset starts t_delay later, PD settles to the reset level within the reset time
t_reset, and at the release PD takes the reset level plus kTC noise of sqrt(kT / C(V_reset)). A
reset moves SRC by k times the step of PD, which is the jump that a reset couples into SRC.

The 1/f part is a sum of first-order processes, three a decade from half a decade below
``flicker_low`` to half a decade above ``flicker_high``. Each is advanced exactly over the time
since the last trip, so the sequence is continuous across resets and frames. Its density is
K / f with K = trip_flicker^2 / ln(flicker_high / flicker_low) inside the band, and its tails add
about half as much variance again outside it. The read noise is a Gaussian offset on ``source``,
drawn at each select edge and held for the read.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
     - Source
   * - ``capacitance_fixed``, ``junction_capacitance``, ``junction_potential``, ``junction_grading``
     - F, F, V, 1
     - C_f, C_j0, phi and m of Q(V)
     - C(V) from the current of a forced voltage ramp on a second pixel (``model_fit.sp``), less the leakage at each level, in ten bins from 50 mV above the threshold to 20 mV below VSTI
   * - ``leakage``
     - A
     - idle current out of PD
     - mean over the swing of a DC sweep of the same forced pixel with its photodiode
   * - ``temperature``
     - K
     - for kTC
     - the corner
   * - ``trip_static``
     - V
     - static lower threshold
     - DC sweep of a third pixel, down from VSTI, where A passes 0.6 V
   * - ``trip_delay``, ``reset_time``
     - s
     - crossing to the start of the reset, and start of the reset to the release
     - the second reset at 10 nA, from PD's crossing, its lowest point and its peak, the
       release ending no later than t_light, since RST_N's edge lifts PD after the switch lets go
   * - ``reset_level``, ``light_hold``
     - V, s
     - PD from which the next ramp starts, and t_light
     - the charge of the 10 nA and the 100 pA ramps 4 us after their trips: both ramps must start from one level once the switch stops supplying the light
   * - ``trip_white``, ``trip_flicker``
     - V
     - trip noise above and below 350 Hz
     - ``trip_noise.sp`` (.noise estimate)
   * - ``flicker_low``, ``flicker_high``
     - Hz
     - band of ``trip_flicker``
     - 1 Hz and 350 Hz, as in ``trip_noise.sp``
   * - ``read_noise_estimate``
     - V
     - read noise referred to PD
     - .noise of the selected pixel, column load, sample-and-hold tracking and OTA into 2 pF, 350 Hz to 1 GHz, over the gain from PD (``model_read_noise.sp``)
   * - ``source_follow``
     - 1
     - k
     - median of SRC's jump over PD's at each reset in ``model_read.sp``
   * - ``source_couple``
     - F
     - C_c
     - PD's rise during each read clear of a reset, against SRC's own change
   * - ``source_rest``, ``source_slope``
     - V
     - L_rest and L_slope
     - ln of the relaxation rate against the lag after each read
   * - ``source_read``, ``source_read_time``
     - V, s
     - L_read and tau_read
     - lag at the end of each read, and a third of its settling time to 5 mV
   * - ``reset_hold``
     - s
     - t_hold
     - the reset inside the read of the covered run: the part of SRC's rise after t_hold, times C_c, matches PD's move against the unread run by the end of the read

``model_read.sp`` is a single pixel at 1 nA with the column load, the sample-and-hold and the level
shifters, read for 3 us every 64 us over 340 us, as in ``pixel_read.sp``. The covered run is the same
deck with a single read that starts 1 us before the second trip of the unread 1 nA run, so that the
read covers that trip and the reset falls inside it. No figure is fitted on itself: the 1 nA period
is predicted, and the 10 nA and 100 pA periods, whose runs give the delay, the reset level and
t_light, are printed only as checks of the fit. In the covered run the hold is fitted on the first 1.5 us after the
reset, and the delay of the covered trip and the length of the ramp after it are compared with the
model.

Bench
-----

The ``model`` bench (``benches/model_run.py``) runs seven ngspice decks three at a time through the
corner's header and netlist, writes ``pixel_params.txt`` in its run folder, reads it back, and runs
``build/model/pixel_model_tb``, which holds eight pixels. It fails if a simulation or a measure
fails, if an operating point needs ngspice's transient fallback, or if the parameter file or a
model run is bad. Every ngspice run prints its accepted steps and analysis time.

The SNR comes from seeded noise runs of 1 s on each of the eight pixels, with reads of 3 us every 64
us from phases 8 us apart, which gives about 3,800 frames of 20 resets at typical. The noise of a frame is the
spread of I times the time its 20 periods take, and the read noise estimate is added once a frame.
Each budget line is a run with that source alone. The read phase line is a noise-free run with the
reads, so it is the spread that the reads leave through SRC. ``snr_white_db`` takes the 1/f run's
variance out of the total. ``read_spread_e`` repeats ``pixel_read`` on the model, with eight phases
8 us apart from 20 us and a pixel that is never read. The ``cover_`` figures give the delay of the
covered trip and the change of the ramp after it, on the model and on the transistors. Each corner
takes about a minute and a half on three cores on a quiet machine.

Figures
-------

The figures below are from the CI run of commit 20d39c4 in a fresh clone, on the extracted pixel
with the timed reset gate, bias core, column load, sample-and-hold, follower and level shifters.
The model's seeds are fixed, and runs of the same design give the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - ``period_error_pct`` at 1 nA, predicted (limit 5, project row 2 at slow and fast)
     - 0.56
     - 0.27
     - 0.73
   * - ``period_error_10n_pct`` and ``period_error_100p_pct``, fitted runs
     - 0.35, 0.47
     - 0.00, 0.14
     - 0.47, 0.66
   * - charge of 20 resets (e-)
     - 12,973,000
     - 11,351,000
     - 14,650,000
   * - shot noise (e-)
     - 3,632
     - 3,376
     - 3,836
   * - kTC (e-)
     - 549
     - 542
     - 567
   * - white trip noise (e-)
     - 3,506
     - 1,562
     - 4,942
   * - 1/f trip noise (e-)
     - 786
     - 739
     - 805
   * - read noise, .noise estimate (e-)
     - 136
     - 136
     - 141
   * - spread left by reads at random phases (e-)
     - 897
     - 479
     - 948
   * - total noise (e-)
     - 5,212
     - 3,935
     - 6,287
   * - ``snr_db`` (limit 64, stretch 66)
     - 67.92
     - 69.20
     - 67.35
   * - ``snr_white_db``
     - 68.02
     - 69.36
     - 67.42
   * - ``light_hold`` and ``reset_hold`` (us)
     - 0.020, 0.016
     - 0.012, 0.012
     - 0.028, 0.014
   * - covered trip delayed, model / transistors (us)
     - 0.36 / 0.22
     - 0.33 / 0.78
     - 0.46 / 0.21
   * - ramp after the covered trip, model / transistors (us)
     - -0.35 / -0.29
     - -0.31 / -0.39
     - -0.45 / -0.38
   * - ``read_spread_e``, model
     - 705
     - 790
     - 1,221
   * - ``pixel_read.read_spread_e``, transistors
     - 542
     - 314
     - 2,462
   * - ``read_gain_pct``, model
     - 0.004
     - 0.008
     - 0.006

The white trip noise is the largest term after shot noise at typical and fast, where the model
bench's .noise estimate (``trip_white``) is 1.27 mV and 1.92 mV against the plan's 0.5 mV. The SNR
meets its limit and its stretch at every corner, and the 1/f part costs about 0.1 dB. The noise
runs carry a statistical uncertainty of about 1.2% on each spread, or 0.1 dB on the SNR.

The reads cost the SNR most through the resets that fall at the start of a read. There the column
lifts SRC by about 1 V while the reset switch holds PD, so PD misses that kick and pays back the
relaxation that follows, and a later ramp is short. The model follows this through ``reset_hold``.
With the timed reset gate the fit has the switch supply the light for 12 to 28 ns after the trip
(``light_hold``), and the model's read spread is above the transistors' at typical and slow and
below it at fast (model-read-spread in ``signoff/pending``). With the transistors' read spread in
place of the model's read phase line, the SNR would be 68.0 dB at typical, 69.2 dB at slow and
66.8 dB at fast.

How often a reset meets the start of a read depends on how the period beats against the 64 us of
the reads, and where the period is 5/3 of it the resets keep landing there. A sweep of the model's
SNR over 0.950 to 1.050 nA in 0.5% steps, and at typical also in 0.1% steps from 0.970 to
0.990 nA, gives at least 67.79 dB at typical (0.975 nA), 69.08 dB at slow and 66.93 dB at fast
(hand runs of ``benches/model_sweep.py`` on the parameters fitted in the CI run of commit
f467117). While the reset switch went on supplying the light for about 0.2 us after each trip,
the same sweep fell to 63.89 dB at 0.984 nA at typical (``doc/design_notes.rst``).
