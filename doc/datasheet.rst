tekne-column datasheet (draft)
==============================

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
pixel, the reference and the column load are drawn, and every bench that holds them simulates
their extracted layouts. The sample-and-hold, the follower and the level shifters are simulated
from their schematics. Unless a cell says otherwise, figures are from the last CI run.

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
     - integrating node of each pixel, for a photodiode from PD to VSS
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

At VDD 3.6 V the gates see 0.3 V more than the kit's 3.3 V rating for sg13_hv devices. Stress is
not simulated. The corners pair process with supply and temperature as follows.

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
     - 573,900 e-
     - 587,800 e- (0 C), 622,600 e- (70 C)
     - 640,000 e-
     - at least 250,000 e-
     - ``pixel_1n``, every corner, 0 and 70 C
     - extracted pixel
   * - Reset period at 1 nA
     -
     - 111 us
     -
     -
     - ``pixel_1n`` and ``column_long``, typical
     - extracted pixel
   * - Reset period from 10 nA to 10 pA
     - 11.4 us
     -
     - 10.96 ms
     -
     - ``column_long``, typical
     - extracted pixel
   * - Reset dead time at 10 nA
     - 153 ns (fast)
     - 184 to 219 ns
     - 290 ns (slow)
     - at most 200 ns (missed at slow and at typical with VSTI 1.5 V)
     - ``pixel_10n``, 0 and 70 C, VSTI 1.5 and 1.8 V
     - extracted pixel
   * - RST pulse width
     - 0.57 us
     -
     - 0.96 us
     -
     - ``column``, every corner
     - extracted pixel
   * - Pixel power at 1 nA
     -
     - 21.0 nW
     - 46.8 nW (fast, 70 C, VSTI 1.8 V)
     - at most 40 nW (missed at fast, project row)
     - ``pixel_1n``
     - extracted pixel
   * - Column power
     -
     - 29.0 uW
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
     - sigma 0.016 uA
     - 1.01 uA
     - 0.65 to 1.35 uA (project row)
     - ``bias``, typical
     - extracted reference and load
   * - Reference start-up from zero current
     - 1.3 us
     -
     - 4.2 us
     - at most 50 us
     - ``bias_startup``, every corner, 0 and 70 C
     - extracted reference and load
   * - Column settling to 2 mV from row select, slow
     - 1.14 us (0 C)
     -
     - 1.24 us (70 C)
     - at most 2 us
     - ``readout``, slow, 0 and 70 C
     - extracted pixel
   * - Column settling to 2 mV from row select, typical
     -
     - 2.50 us (see below)
     -
     - not specified
     - ``readout``, typical, 0 and 70 C
     - extracted pixel
   * - Hold pedestal
     - -1.88 mV (at 1.3 V)
     -
     - 1.75 mV (at 2.7 V)
     -
     - ``hold_track``, typical
     - schematic
   * - Follower phase margin into 2 pF
     - 88.4 degrees
     - 88.4 degrees
     -
     - at least 60 degrees
     - ``ota_loop``, every corner, 0 and 70 C
     - schematic follower, extracted reference
   * - Follower loop gain and unity-gain frequency
     -
     - 46.5 dB, 3.8 MHz
     -
     -
     - ``ota_loop``, typical, 0 and 70 C
     - schematic follower, extracted reference
   * - Follower offset at 1.25 V and 2.75 V, 20 mismatch samples
     -
     - sigma 1.73 mV and 1.89 mV
     -
     - at most 3 mV (stretch)
     - ``ota_loop``, typical
     - schematic follower, extracted reference
   * - Read spread of the 20-reset total, eight read phases
     - 2,292 e- (fast)
     - 2,309 e-
     - 6,820 e- (slow)
     - at most 2,000 e- (missed, project row)
     - ``pixel_read``, every corner
     - extracted pixel
   * - Swing mismatch, 20 samples
     -
     - sigma 4.5 mV
     -
     - at most 15 mV (stretch)
     - ``pixel_swing``, typical
     - extracted pixel
   * - Effective SNR, 20 resets at 1 nA
     - (model run pending)
     - (model run pending)
     - (model run pending)
     - at least 64 dB (66 dB stretch)
     - model
     - model
   * - Model period at 1 nA against the transistors
     - (model run pending)
     - (model run pending)
     - (model run pending)
     - within 5%
     - model
     - model
   * - Sequencer setup and hold slack at 2 MHz
     - (flow run pending)
     -
     -
     - at least 0 ns
     - stock OpenROAD flow
     - synthesised logic

The typical charge per reset, periods, load current, follower, settling, hold pedestal and trip
noise come from runs of this draft's design on the same benches, not from the CI run. At typical
the output comes within 2 mV of its level before the hold edge about 1 us after a rising select
edge. The hold edge then steps it up by 1.3 mV, and it moves another 0.6 mV when the row is
released, so against the value held at the end of the slot its last crossing of the 2 mV band is
the hold edge itself, 2.50 us after the select edge (``readout``, typical, 0 and 70 C). The row is
specified at slow only, where it is met.

In the short whole-column run all sixteen pixels self-reset cleanly and all sixteen rows are read
correctly into 2 pF at every corner (``column``). The long run shows sixteen clean trains from
10 pA to 10 nA, two resets of the 10 pA pixel and sixteen correct rows (``column_long``,
typical). No read was kept off the settled column while resets were swept from 1 us before to
0.4 us after the hold edge (``column_guard``, every corner, 7 or 8 repeats a run).

Noise
-----

For N resets the frame's charge errs by the shot noise of the total charge, by kTC and trip-point
noise once per reset, by read noise once, and by what asynchronous reads leave on the total. The
white part of the trip noise adds as the square root of N. The part below the frame rate repeats
across the resets and adds N times.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Term, 20 resets at 1 nA
     - Plan
     - Figure and source
   * - Shot noise of the total
     - 3,290 e- at 540,000 e- a reset
     - 3,390 e- at 573,900 e- a reset, the least from ``pixel_1n``
   * - White trip noise, each reset
     - 0.5 mV rms
     - 1.27 mV rms at typical (``trip_noise``, extracted pixel), 0.66 to 1.95 mV over the corners
   * - Trip noise below the frame rate (1 to 350 Hz)
     - 0.15 mV rms
     - 0.045 mV rms at typical (``trip_noise``, extracted pixel)
   * - Hold capacitor kTC, once
     - 130 uV
     - not simulated, 250 fF by design
   * - Read noise, once
     - 300 e- rms
     - not yet measured
   * - Read spread of the total
     - 2,000 e- rms
     - 2,292 to 6,820 e- (``pixel_read``, extracted pixel)
   * - Effective SNR
     - at least 64 dB
     - (model run pending)

Trip noise figures are estimates from .noise at a static bias on the trigger's threshold. The
white trip noise and the read spread are both over budget, so the effective SNR of 64 dB is
not expected to hold until the model has been run with the measured terms.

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

.. figure:: plot_layouts.png

   Drawn layouts of the pixel strip, the column load and the reference.

Each plot's title names the run and corner it was made from. ``make plots`` redraws them from the
runs in ``build/signoff``, and fails with the command to run when a run's output is missing. The
plot of the effective SNR against the number of resets, beside the shot-noise limit, is drawn
into ``plot_snr.png`` once the model bench writes its table (model run pending).

Known limitations and open items
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Item
     - State
   * - Dead time at slow
     - 216 to 290 ns at slow and up to 219 ns at typical with VSTI 1.5 V, against 200 ns. The
       trigger's first stage must change.
   * - Pixel power, hot
     - 46.8 nW at fast, 70 C, VSTI 1.8 V against the project row of 40 nW. The trigger's crowbar
       current at 1 nA is 10.2 nA at typical against a plan of 6 nA.
   * - Read spread
     - 2,292 to 6,820 e- against 2,000 e-. The follower's source must be held at a defined level
       through every reset.
   * - Trip noise
     - 0.66 to 1.95 mV rms white against 0.5 mV, so the SNR budget must be recomputed.
   * - Typical settling
     - the output's last 2 mV crossing is the hold edge at typical (2.50 us), where the row is not
       specified.
   * - RST edge
     - RST falls in about 100 ns, slower than a standard-cell input should see, because the output
       inverter is driven from B. It needs a restoring stage.
   * - Read kick
     - PD rises 14 to 23 mV while its row is selected on the drawn pixel.
   * - Select kick at slow
     - a select edge pulls the column line to about 0.9 V, and a bright pixel tripping during its
       read can fire up to 0.8 us late.
   * - Guard cost
     - a reset pulse still high at the select edge costs a slot, and with pulses of 0.6 to 1.0 us
       a reset just after a hold edge can cost two.
   * - Model
     - the real-number pixel and readout model is not built, so the effective SNR and the model's
       period agreement have no figure.
   * - Sequencer
     - its self-checking bench, its reset test and its run through the stock OpenROAD flow are not
       built yet. It runs only inside the column benches.
