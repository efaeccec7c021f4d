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
     - high from the trip until the reset switch releases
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
     - the second reset at 10 nA, from PD's crossing, its lowest point and its peak
   * - ``reset_level``
     - V
     - PD from which the next ramp starts
     - the charge of the 10 nA ramp 4 us after the release, carried back to the release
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

``model_read.sp`` is a single pixel at 1 nA with the column load, the sample-and-hold and the level
shifters, read for 3 us every 64 us over 340 us, as in ``pixel_read.sp``. No figure is fitted on
itself: the 1 nA and 100 pA periods are predicted, and the 10 nA period, whose run gives the delay
and the reset level, is printed only as a check of shape.

Bench
-----

The ``model`` bench (``benches/model_run.py``) runs six ngspice decks two at a time through the
corner's header and netlist, writes ``pixel_params.txt`` in its run folder, reads it back, and runs
``build/model/pixel_model_tb``, which holds eight pixels. It fails if a simulation or a measure
fails, if an operating point needs ngspice's transient fallback, or if the parameter file or a
model run is bad. Every ngspice run prints its accepted steps and analysis time.

The SNR comes from seeded noise runs of 1 s on each of the eight pixels, with reads of 3 us every
64 us from phases 8 us apart, which gives about 3,500 frames of 20 resets. The noise of a frame is
the spread of I times the time its 20 periods take, and the read noise estimate is added once a
frame. Each budget line is a run with that source alone. The read phase line is a noise-free run
with the reads, so it is the spread that the reads leave through SRC. ``snr_white_db`` takes the
1/f run's variance out of the total. ``read_spread_e`` repeats ``pixel_read`` on the model, with
eight phases 8 us apart from 20 us and a pixel that is never read. Each corner takes about two and
a half minutes on two cores.

Figures
-------

All figures below are from ``signoff sim signoff/column.toml model`` on the extracted pixel,
bias core and column load, with the sample-and-hold, OTA and level shifters from their schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - period at 1 nA, transistors (us)
     - 110.81
     - 97.03
     - 125.03
   * - ``period_error_pct`` (limit 5, project row 2 at slow and fast)
     - 0.67
     - 0.92
     - 0.33
   * - ``period_error_10n_pct``
     - 0.33
     - 0.03
     - 0.50
   * - ``period_error_100p_pct``
     - 0.94
     - 1.26
     - 0.54
   * - charge of 20 resets (e-)
     - 13,926,890
     - 12,223,880
     - 15,660,754
   * - shot noise (e-)
     - 3,737
     - 3,559
     - 3,952
   * - kTC (e-)
     - 561
     - 551
     - 579
   * - white trip noise (e-)
     - 3,611
     - 1,869
     - 4,933
   * - 1/f trip noise (e-)
     - 607
     - 572
     - 620
   * - read noise, .noise estimate (e-)
     - 143
     - 142
     - 149
   * - spread left by reads at random phases (e-)
     - 971
     - 919
     - 1,055
   * - total noise (e-)
     - 5,293
     - 4,121
     - 6,581
   * - ``snr_db`` (limit 64, stretch 66)
     - 68.40
     - 69.44
     - 67.53
   * - ``snr_white_db``
     - 68.46
     - 69.53
     - 67.57
   * - ``read_spread_e``, model
     - 538
     - 762
     - 216
   * - ``pixel_read.read_spread_e``, transistors, as recorded in the README
     - 2,309
     - 6,820
     - 2,292

The white trip noise is the largest term after shot noise at typical and fast, where
``trip_noise`` gives 1.27 mV and 1.86 mV against the plan's 0.5 mV (0.62 mV at slow). The SNR meets
its limit and its stretch at every corner, and the 1/f part costs less than 0.1 dB. The noise runs
carry a statistical uncertainty of about 1.2% on each spread, or 0.1 dB on the SNR.

The model's read spread is three to nine times smaller than the transistors'. A hand run of
``pixel_read.sp`` at 60 us and typical shows one cause. There, a read covers a trip, which comes
0.40 us late, and the next ramp is 0.57 us short. After that reset SRC stays 0.33 to 0.43 V above
PD for over 16 us, where the law fitted on reads clear of resets relaxes it within a few
microseconds. The model takes the delay but not the short ramp that follows. Until the source's
law is fitted on reads that meet a reset as well, the model's read spread and its read phase line
in the SNR budget are low, and the transistor figure stands. Put in place of the model's read phase
line, the transistors' spread gives 67.8 dB at typical, 63.8 dB at slow and 67.1 dB at fast, so the
slow corner would miss the SNR limit by its read spread alone.

Tests
-----

``tests/test_model.py`` runs the noise generator's top, ``build/model/pixel_noise_tb``, and the
model's top on the files in ``tests/cases``. White noise gives an effective count of 18 to 22 over
20 draws, the 1/f density is within 10% of K / f from 3 to 300 Hz, and the sum of 20 draws of 1/f
noise 100 us apart grows by more than 200 in variance. The model must stop on a missing parameter
file, a value written with its unit, an unknown name, a missing name and a repeated name. The fits
in ``measure/model_fit.py`` are checked on known answers and on input that must be refused.
