tekne-column datasheet
======================

tekne-column is a column of sixteen self-resetting pixels on IHP SG13G2, with its own bias
reference, column load, sample-and-hold, output follower, level shifters and a row sequencer. It
is made to be tiled at a 15 um pitch by an implantable imaging sensor. Each pixel integrates its
photocurrent on a 67 fF MIM capacitor and resets itself to VSTI whenever its Schmitt trigger sees
the node fall to about 0.6 V. The frame's charge is the number of resets times the charge per
reset plus the difference of two reads, so the well is recycled instead of filled. Every reset
comes out as a VDDD pulse on its own RST pin, where a counter outside the IP counts it.

A row is read through its pMOS source follower onto the shared column line, sampled on 250 fF
and buffered by a five-transistor OTA follower into 2 pF. The sequencer reads the sixteen rows in
4 us slots on a 2 MHz clock and repeats any read during which the selected pixel reset. All
analog devices are sg13_hv MOS, rppd resistors and cap_cmim capacitors.

Figures below come from ``signoff sim`` runs of the committed design on the bench named. The
pixel, the reference, the column load, the sample-and-hold, the follower and the level shifters
are drawn, and every bench that holds them simulates their extracted layouts. Figures marked model come from the real-number pixel model, fitted at each
corner by the ``model`` bench to its own transistor runs of the extracted pixel. Unless a cell says
otherwise, figures are from the CI run named in the README.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 62

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 3.3 V
     - analog supply: reference, column load, reset gates, row select, follower
   * - VSTI
     - supply
     - 1.65 V
     - reset level of PD and supply of each pixel's trigger
   * - VDDD
     - supply
     - 1.2 V
     - logic supply of the RST outputs and the level shifters' inputs
   * - VSS
     - ground
     - 0 V
     - common ground and substrate
   * - PD0 to PD15
     - analog
     - 0.45 V to VSTI
     - integrating node of each pixel, for a photodiode from PD to VSS (figures are for the
       kit's ddnwpsub diode of 8 um by 8 um, see Operating conditions)
   * - SEL0 to SEL15
     - input
     - VDDD logic
     - row select, active high, from the sequencer
   * - SH
     - input
     - VDDD logic
     - sample-and-hold, tracks while high and holds on the falling edge
   * - OUT
     - output
     - 1.25 V to 2.75 V
     - held column level, drives up to 2 pF
   * - RST0 to RST15
     - output
     - VDDD logic
     - one high pulse for each reset of the pixel, for 50 fF of wire and one standard-cell input

Column stack
------------

The column is also drawn as one placeable block, ``column_stack``, 15 um wide and 445.95 um
tall, which a sensor tiles at the 15 um pitch. The four-pixel strips sit on top (row k at
y = 125.95 + 20k um, row 0 nearest the readout), and below them the column load, the
sample-and-hold and the follower, all inside the 15 um width. The row-select level shifters and
the reference stay at the array's edge, so the stack takes the shifted selects and the bias
lines. Straps cross the stack from edge to edge, so that neighbouring stacks join them by
abutment. Its LEF abstract is ``build/layout/column_stack.lef``.

.. list-table::
   :header-rows: 1
   :widths: 18 10 16 56

   * - Port
     - Layer
     - Edge
     - Position (um)
   * - RST0 to RST15
     - Metal5
     - bottom
     - x = 8.62 + 0.41k, 0.2 wide
   * - OUT
     - Metal4
     - bottom
     - x 0.8 to 1.2
   * - VBN
     - Metal3
     - strap
     - y 0.8 to 1.2
   * - VSS
     - Metal3
     - strap
     - y 1.8 to 2.6, and y 120.55 to 121.15
   * - SH_N, SH
     - Metal2
     - strap
     - y 43.6 to 43.9, and y 44.3 to 44.6
   * - VDD
     - Metal3
     - strap
     - y 119.55 to 120.15
   * - VBP, VRP, VLIM
     - Metal3
     - strap
     - y 121.55 to 121.95, 122.35 to 122.75, and 123.15 to 123.55
   * - VSTI, VDDD
     - Metal3
     - strap
     - y 123.85 to 124.45, and 124.75 to 125.35
   * - RSEL_N0 to RSEL_N15
     - Metal3
     - strap
     - y = 142.75 + 20k to 142.95 + 20k
   * - PD0 to PD15
     - Metal3
     - inside
     - x 2.32 to 2.92, y = 137.55 + 20k to 137.75 + 20k

The top strip's fifteen spare RST tracks end open on Metal5 at the top edge (x 8.52 to 14.46),
so a block placed above must keep Metal5 clear there.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - VDD
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VSTI
     - 1.5
     - 1.65
     - 1.8
     - V
   * - VDDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Photocurrent on PD
     - 0.01
     -
     - 10
     - nA
   * - Load on OUT
     -
     -
     - 2
     - pF
   * - Sequencer clock
     -
     - 2
     -
     - MHz

Pixel figures are for the kit's ddnwpsub diode of 8 um by 8 um from PD to VSS beside the
photocurrent. A photodiode of another capacitance moves the period at a given light, and with it
the beat against the reads (Noise, the sweep from 0.950 to 1.050 nA). With a plain 15 fF capacitor
in its place the read spread at fast was 11,089 e- against 3,909 e- with the diode (hand runs of
``benches/pixel_read.py`` at sixteen read phases 4 us apart, on the pixel before its reset gate was
rebuilt), which takes the effective SNR at fast below its 64 dB row.

At VDD 3.6 V a device that is off between VDD and VSS sees 0.3 V more than the kit's 3.3 V rating
for sg13_hv devices, and switching edges in the pixel and the level shifters take some devices
beyond that. Stress is not simulated. The corners pair process with supply and temperature as
follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Passives
     - VDD
     - VSTI
     - VDDD
     - Temperature
   * - typical
     - tt
     - typ
     - 3.3 V
     - 1.65 V
     - 1.2 V
     - 27 C, and 0 and 70 C where a row asks for both ends
   * - slow
     - ss
     - wcs
     - 3.0 V
     - 1.5 V
     - 1.08 V
     - 0 C, and 70 C where a row asks for both ends
   * - fast
     - ff
     - bcs
     - 3.6 V
     - 1.8 V
     - 1.32 V
     - 70 C, and 0 C where a row asks for both ends

Electrical characteristics
--------------------------

Minimum and maximum are taken over the corners that the bench runs, including both temperature
ends and both VSTI ends where the row asks for them. Project rows are the project's own limits,
beyond the specification.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 10 12 18 14

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Limit
     - Bench and condition
     - Netlist
   * - Charge per reset at 1 nA, VSTI 1.5 V
     - 538,700 e-
     - 552,100 e- (0 C), 584,000 e- (70 C)
     - 600,400 e-
     - at least 250,000 e-
     - ``pixel_1n``, every corner, 0 and 70 C
     - extracted pixel
   * - Reset period at 1 nA
     -
     - 104.5 us
     -
     -
     - ``pixel_1n`` and ``column_long``, typical
     - extracted pixel
   * - Reset period from 10 nA to 10 pA
     - 10.5 us
     -
     - 10.37 ms
     -
     - ``column_long``, typical
     - extracted pixel
   * - Reset dead time at 10 nA, the light lost per reset
     - 106.8 ns (fast)
     - 125.7 to 136.1 ns
     - 183.4 ns (slow, 0 C, VSTI 1.5 V)
     - at most 200 ns
     - ``pixel_10n``, 0 and 70 C, VSTI 1.5 and 1.8 V
     - extracted pixel
   * - RST pulse width
     - 0.75 us
     - 0.89 us
     - 1.14 us
     -
     - ``pixel_1n`` and ``pixel_10n``, every corner
     - extracted pixel
   * - Pixel power at 1 nA
     -
     - 37.0 nW
     - 88.0 nW (fast, 70 C, VSTI 1.8 V), 60.8 nW at 0 C
     - at most 40 nW (missed at fast, project row)
     - ``pixel_1n``
     - extracted pixel
   * - Column power
     -
     - 30.0 uW
     -
     - at most 40 uW
     - ``column``, typical
     - extracted pixel
   * - Column load current
     - 0.81 uA
     - 0.90 uA (0 C), 1.11 uA (70 C)
     - 1.24 uA
     - 0.65 to 1.35 uA
     - ``bias``, every corner, 0 and 70 C
     - extracted reference and load
   * - Column load current, 20 mismatch samples
     - 0.95 uA
     - sigma 0.014 uA
     - 1.00 uA
     - 0.65 to 1.35 uA (project row)
     - ``bias``, typical
     - extracted reference and load
   * - Reference start-up from zero current: the latest of the load current, VLIM and VRP,
       with VDD and VSTI ramped together, VDD first and VSTI first
     - 8.5 us
     -
     - 18.0 us
     - at most 50 us
     - ``bias_startup``, every corner, 0 and 70 C
     - extracted reference and load
   * - Column settling from row select to 2 mV of the value held at the end of the slot, slow
     - 1.03 us (0 C)
     -
     - 1.15 us (70 C)
     - at most 2 us
     - ``readout``, slow, 0 and 70 C
     - extracted pixel
   * - Column settling from row select to 2 mV of the value held at the end of the slot,
       typical
     -
     - 2.50 us (see below)
     -
     - not specified
     - ``readout``, typical, 0 and 70 C
     - extracted pixel
   * - Hold pedestal
     - -1.52 mV (at 1.3 V)
     -
     - 1.30 mV (at 2.7 V)
     -
     - ``hold_track``, typical (``signoff/sample_hold.toml``)
     - extracted sample-and-hold, follower and level shifter
   * - Follower phase margin into 2 pF
     - 88.5 degrees
     - 88.5 degrees
     -
     - at least 60 degrees
     - ``ota_loop``, every corner, 0 and 70 C
     - extracted follower and reference
   * - Follower loop gain and unity-gain frequency
     -
     - 46.3 dB, 3.7 MHz
     -
     -
     - ``ota_loop``, typical, 0 and 70 C
     - extracted follower and reference
   * - Follower offset at 1.25 V and 2.75 V, 20 mismatch samples
     -
     - sigma 1.71 mV and 1.62 mV
     -
     - at most 3 mV (stretch)
     - ``ota_loop``, typical
     - extracted follower and reference
   * - Read spread of the 20-reset total, eight read phases
     - 
     - 542 e-
     - 314 e- (slow), 2,462 e- (fast)
     - at most 2,000 e- (project row, missed at fast)
     - ``pixel_read``, every corner
     - extracted pixel
   * - Idle leakage into PD over its range
     -
     - 0.008 pA
     - 0.294 pA (fast)
     - at most 0.5 pA (project row)
     - ``pixel_leak``, every corner
     - extracted pixel
   * - Swing mismatch, 20 samples
     -
     - sigma 12.51 mV
     -
     - at most 15 mV (stretch)
     - ``pixel_swing``, typical
     - extracted pixel
   * - Effective SNR, 20 resets at 1 nA
     - 67.35 dB (fast)
     - 67.92 dB
     - 69.20 dB (slow)
     - at least 64 dB (66 dB stretch)
     - ``model``, every corner
     - model
   * - Model period at 1 nA against the transistors
     -
     - 0.56%
     - 0.73% (fast)
     - within 5%, 2% at slow and fast (project row)
     - ``model``, every corner
     - model against extracted pixel
   * - Sequencer setup and hold slack at 2 MHz, 5% derate
     - hold 0.186 ns (fast library)
     -
     - setup 149.39 ns (slow library)
     - at least 0 ns
     - ``seq_flow``, stock OpenROAD flow, no routing violations
     - routed sequencer

The typical charge per reset, periods, load current, follower, settling and hold pedestal come
from ``signoff sim`` runs of the same benches at typical on the committed design. At typical
the output comes within 2 mV of its level before the hold edge about 1 us after a rising select
edge. The hold edge then steps it up by 1.3 mV, and it moves another 0.6 mV when the row is
released, so against the value held at the end of the slot its last crossing of the 2 mV band is
the hold edge itself, 2.50 us after the select edge (``readout``, typical, 0 and 70 C). The row is
specified at slow only, where it is met.

In the short whole-column run all sixteen pixels self-reset cleanly and all sixteen rows are read
correctly into 2 pF at every corner (``column``). The long run shows sixteen clean trains from
10 pA to 10 nA, two resets of the 10 pA pixel and sixteen correct rows (``column_long``,
typical). No read was kept off the settled column while resets were swept from 1 us before to
0.4 us after the hold edge (``column_guard``, every corner, 7 to 9 repeats a run).

Noise
-----

For N resets the frame's charge errs by the shot noise of the total charge, by kTC and trip-point
noise once per reset, by read noise once, and by what asynchronous reads leave on the total. The
white part of the trip noise adds as the square root of N. The part below the frame rate repeats
across the resets and adds N times.

The ``model`` bench draws every term from seeded sequences over about 3,800 frames of 20 resets (typical)
at 1 nA a corner, and each line below is a run with that source alone. The read noise is an estimate
from .noise on the selected pixel, the column, the sample-and-hold and the follower into 2 pF, and
the trip noise is an estimate from .noise at the trigger's threshold. The last noise line is what
reads at random phases leave on the total through the follower's source, on the model.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Term, 20 resets at 1 nA (model)
     - Plan
     - Typical
     - Slow
     - Fast
   * - Charge of 20 resets
     - 10.8 Me-
     - 12.97 Me-
     - 11.35 Me-
     - 14.65 Me-
   * - Shot noise of the total
     - 3,290 e-
     - 3,632 e-
     - 3,376 e-
     - 3,836 e-
   * - kTC at each reset
     - 660 e-
     - 549 e-
     - 542 e-
     - 567 e-
   * - White trip noise
     - 1,680 e-
     - 3,506 e-
     - 1,562 e-
     - 4,942 e-
   * - Trip noise below the frame rate
     - 2,250 e-
     - 786 e-
     - 739 e-
     - 805 e-
   * - Read noise, once (.noise estimate)
     - 300 e-
     - 136 e-
     - 136 e-
     - 141 e-
   * - Spread left by reads at random phases
     - 2,000 e-
     - 897 e-
     - 479 e-
     - 948 e-
   * - Total
     -
     - 5,212 e-
     - 3,935 e-
     - 6,287 e-
   * - Effective SNR (limit 64 dB)
     - 67.8 dB
     - 67.92 dB
     - 69.20 dB
     - 67.35 dB
   * - SNR with the white trip part alone
     -
     - 68.02 dB
     - 69.36 dB
     - 67.42 dB

The plan's white trip noise was 0.5 mV rms a reset, and the trigger gives 0.53 to 1.92 mV
(``trip_noise`` and ``model``, extracted pixel), so it is the largest term after shot noise at
typical and fast. The part below the frame rate is 0.053 to 0.067 mV against a plan of 0.15 mV.
The model's read spread is above the transistors' at typical and slow and below it at fast (705,
790 and 1,221 e- against 542, 314 and 2,462 e-; ``model-read-spread`` in the open items). With
``pixel_read``'s figure in place of the model's read line the SNR is still above 64 dB at every
corner: 68.0 dB at typical, 69.2 dB at slow and 66.8 dB at fast.

The reads cost most where a reset falls at the start of a read, and how often that happens depends
on how the period beats against the 64 us of the reads. Over 0.950 to 1.050 nA, which holds the
light whose period is 5/3 of the read period, the model's SNR stays at 67.79 dB or more at
typical, 69.08 dB at slow and 66.93 dB at fast (hand runs of ``benches/model_sweep.py`` on the
parameters fitted in the CI run of commit f467117, in 0.5% steps and at typical also in 0.1%
steps from 0.970 to 0.990 nA), because the switch now lets go of PD at once after a reset. The mean change of the total that reads leave is a gain error
of -0.010% at typical, -0.14% at slow and -0.011% at fast (``pixel_read``). The swing spread over mismatch, sigma 12.51 mV on a swing of about 1.1 V
(``pixel_swing``, typical), is a fixed-pattern gain error of about 1.1% and is not part of the
temporal noise, since there is no trim.

Read timing
-----------

The sequencer (``rtl/readout_seq.sv``) drives SEL and SH through the level shifters and watches the
sixteen RST outputs. A slot is eight clock periods of 500 ns. The external reset counter latches
the row's count on the hold edge, the same strobe that opens the switch, so a held sample and its
count belong to the same instant.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Time in slot
     - Event
   * - 0
     - SEL of the row rises, SH rises, the hold switch tracks the column line and the guard
       window opens
   * - 2.5 us
     - SH falls (hold edge). OUT holds the sample and the counter latches the row's count
   * - 2.75 us
     - the guard window closes on the falling clock edge after the hold edge
   * - 3.0 us
     - SEL falls, rows are break-before-make
   * - 3.5 us
     - the guard's result is synchronised and VALID rises if no reset was seen in the window
   * - 4.0 us
     - the slot ends. A row whose pixel reset in the window is read again in the next slot

A frame of sixteen rows takes 64 us plus 4 us for each repeated read. The period at 10 nA is at
least 7.6 us, so a repeat cannot collide again. The window closes 250 ns after the hold edge
because the RST inverter turns on later than the reset switch and the switch opens some 10 ns
after the digital edge.

Plots
-----

.. figure:: plot_reset_train.png

   Reset train at 10 nA with the dead time shaded (``pixel_10n``, extracted pixel).

.. figure:: plot_period.png

   Reset period against photocurrent from 10 pA to 10 nA, with the calibrated swing charge over
   the current for reference (``column_long``, typical, extracted pixel).

.. figure:: plot_settling.png

   Column line and output after two row selects, with the output's error against its held value
   (``readout``, extracted pixel).

.. figure:: plot_snr.png

   Effective SNR against the number of resets in a frame at 1 nA, beside the shot-noise limit of
   the same charge (``model``, every corner, real-number model).

.. figure:: plot_layouts.png

   Drawn layouts of the pixel strip, the column load and the reference.

Each plot's title names the run and corner it was made from. ``make plots`` redraws them from the
runs in ``build/signoff``, and fails with the command to run when a run's output is missing.

Known limitations and open items
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Item
     - State
   * - Pixel power, hot
     - 60.8 nW at fast, 0 C and 88.0 nW at fast, 70 C, VSTI 1.8 V against the project row of
       40 nW. It is out of reach through the limiter's bias: below about
       56 nW at fast, 70 C with any limiter current, and a lower current at fast raises the white
       trip noise and takes the SNR there below its stretch. It needs a change in the pixel
       (``doc/design_notes.rst``).
   * - Read spread
     - 2,462 e- at fast against 2,000 e-, met at typical (542 e-) and slow (314 e-). The
       follower's source must be held at a defined level through every reset.
   * - Trip noise
     - 0.53 to 1.92 mV rms white against the plan's 0.5 mV. The effective SNR is still met.
   * - Typical settling
     - the output's last 2 mV crossing is the hold edge at typical (2.50 us), where the row is not
       specified.
   * - RST edge
     - RST falls in 280 to 347 ns (``pixel_1n``, every condition), slower than a standard-cell
       input should see, because the output inverter is driven from B. It needs a restoring stage.
   * - Read kick
     - PD rises 10.5 to 22.4 mV while its row is selected (``pixel_read``).
   * - Select kick at slow
     - a select edge pulls the column line to about 0.9 V, and a bright pixel tripping during its
       read can fire up to 0.8 us late.
   * - Guard cost
     - a reset pulse still high at the select edge costs a slot, and with pulses of 0.75 to 1.14 us
       a reset just after a hold edge can cost two.
   * - Model read spread
     - the model's run of ``pixel_read``'s case gives 705 e- at typical, 790 e- at slow and
       1,221 e- at fast against the transistors' 542 e-, 314 e- and 2,462 e-.
   * - Sequencer bench
     - it runs the model with the typical parameter file and its noise off, and judges each kept
       read on its charge within 15,000 e-, because the model couples the read kick into PD.
