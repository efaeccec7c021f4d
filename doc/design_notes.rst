Design notes
============

Each design failure met while building the column, with its cause and fix. Figures name the run
that made them. All of them come from schematic netlists.

Pixel
-----

Reset racing the trigger
    With a plain starved inverter as the trigger, the reset began before the trigger output had
    switched fully, so PD rose only about 90 mV a reset. A second stage (MP3, MN3) whose output
    opens the bypass pMOS makes the output switch fully before the reset starts.

Dead time of 320 to 440 ns
    Near the threshold the trigger output rises only on the small difference between the limiter
    current and MN1's, so the delay is set by the current at the trip, not by the output's
    capacitance (about 1.4 fF). At the planned 20 nA limiter the dead time was 320 to 440 ns at
    every corner. The limiter is now a 3:1 copy of the VLIM leg (about 60 nA) and MN1 is
    shortened to 2 um, which gives 134 to 182 ns at typical (``pixel_10n``). It still misses at
    VSTI 1.5 V at the slow corner, and the crowbar current at 1 nA is 12.5 nA at typical against
    the budget of 6 nA, so ``power_nw`` is 24 nW instead of the planned 15 nW.

Feedback pMOS stole the limiter current
    A 6T-style feedback pMOS on the trigger output drew the limiter current away from the first
    stage and pushed the trip point down to about 0.14 V. It was dropped.

Partial resets at slow and 0 C
    Without a capacitor on RST_N, the reset gate rose again within about 10 ns of PD crossing the
    upper threshold, so PD reached only 0.9 to 1.4 V and the charge per reset fell to 19,763 e-.
    A 13 fF MIM (C2) on RST_N holds the reset switch on until PD is at VSTI, and the charge per
    reset at slow and 0 C is back to 497,000 e- (``pixel_1n``, with the earlier photodiode).

Wider reset switch leaked
    Widening the reset switch to 1.5 um made resets more complete but tripled the idle leakage at
    fast and 70 C to 1.31 pA, so it stays at 0.5 um (0.44 pA, ``pixel_leak`` at fast).

First reset at t = 0
    An ``.ic`` on PD alone sometimes started the trigger already switched, because PD inside the
    hysteresis has two operating points. The pixel and column decks also set A, B and RST_N to
    their idle levels.

Bias reference
--------------

Start-up stayed partly on
    The first start-up pull-up (0.5/50 um, gate on VSTI) drew 0.15 to 0.23 uA, and the sense
    device (10/1 um) could not hold the start-up node low against it at fast and 0 C, so the
    start-up device kept 3.2 nA flowing into the core. A 0.5/200 um pull-up and a 20/1 um sense
    device fixed it; the start-up current afterwards is below 0.001 nA (``bias_startup``).

Pair left weak inversion
    At W/L of 40 the pair reached an inversion coefficient of 0.11 at fast and 70 C (from
    gm n Vt / I with n of 1.33). It was widened to W/L of 50.

VLIM leg 12% low
    The VLIM sink was first sized by W/L from the 4 um VBN device (0.5/47 um), which gave 17.5 nA
    instead of 20 nA, because devices of very different length do not scale as W/L. Shortening
    it to 41 um gives 20.0 nA at typical.

Sample-and-hold and follower
----------------------------

Hold pedestal of 6 mV
    With a 1 um pMOS switch the pedestal was 6.1 mV when holding 2.7 V, because only the pMOS
    conducts near the top of the range and nothing cancels its charge injection. Halving the
    switch to 0.5 um brought both ends of the range to about 2 mV (``hold_track``, typical).

Follower gain of 39 dB and 15 mV of offset
    The first follower (20/1 um pair, 2/0.5 um mirror) had 39 dB of loop gain and up to 15 mV of
    systematic offset from the mirror's drain-voltage mismatch. A 40/2 um pair and a 2/1 um
    mirror give 46 dB and offsets within 5.6 mV, with the phase margin still above 88 degrees
    (``ota_loop``, every corner).

Droop read from the wrong node
    Droop measured on the hold node right after the hold edge read 0.3 to 0.4 mV. That was the
    input pair's gate capacitance being pulled while the follower settled the pedestal, not
    leakage. Droop is now read at the output from 0.2 us after the edge, and the early part
    counts as pedestal.

Tail current misread
    A hand check seemed to show 3.3 uA from the 8.5 um tail. The reference current had been
    subtracted from a supply that does not carry it. The tail gives 4.2 uA at typical.

Bench voided by deck parameters in .control
    The first ``hold_track`` run failed because its ``.control`` block used ``vdd`` and
    ``vddd``, which are deck parameters and not vectors there. The half-rail levels are now taken
    from node voltages at the start of the run.

Column benches
--------------

Presets could not be computed inside the column deck
    The short run presets each dim pixel from the trigger's threshold and the node's discharge
    curve, found at the same corner. Found with ``.control`` commands in the column deck itself,
    they would need ``alterparam`` and ``reset`` before the transient, and ``reset`` breaks the
    sequencer's d_cosim instance (it reports zero ports afterwards and the strobes never move).
    The column benches therefore run a calibration deck first (``benches/column_trip.sp``), and
    ``benches/column_run.py`` writes the presets that the column deck includes.

Bench photodiode leaked more than the signal
    The plan put the kit's ``dantenna`` (n+ to substrate, 8 um by 8 um) on PD as the bench
    photodiode. Its model carries a soft-breakdown term (bv 11.64 V, nbv 48.9) that draws 18 to
    65 pA at 0 C, 44 to 145 pA at 27 C and 140 to 395 pA at 70 C across PD's range of 0.3 to
    1.8 V (hand run, typical models). That is several times the 10 pA signal, so the dim pixels
    reset on the diode's dark current and the 10 pA case was never exercised. The first column
    run showed it as a discharge 1.7 times faster than the photocurrent at 100 pA. The benches
    now use the kit's n-well to substrate junction (``ddnwpsub``) of the same size, the usual
    CMOS photodiode, which leaks 5 fA at 27 C and 0.45 pA at 70 C and adds 18 fF at 1 V
    instead of 46 fF. The MIM capacitor alone still holds the charge per reset.

Sequencer stayed unknown with the clock held
    The sequencer's flops reset asynchronously on RST_N's falling edge. In the column run RST_N
    started low and the clock was held until the frame, so the flops never saw a reset edge or
    a clock edge and their outputs stayed unknown: the strobes never moved. The benches now
    start RST_N high and pull it low for 0.4 us, as a power-on reset would. The sequencer's
    Icarus reset test, when it is written, must start from the same state.

Preset operating point did not converge
    With sixteen PD nodes held by ``.ic`` near the trigger threshold, the whole column's
    operating point failed at typical (gmin and source stepping both gave up), and at slow it
    failed even with no ``.ic`` at all. ngspice then falls back to a transient operating point
    that ignores the presets, so the first slow run started every PD in the wrong place and
    read as three pixels fired. The idle followers' sources are held only by femtoamperes at
    0 C, which leaves the matrix badly conditioned. ``rshunt=1e14``, 10 fS from every node to
    ground, lets it converge at every corner; at PD that is 15 fA, 0.15% of the 10 pA signal.
    The column bench now fails when ngspice reports the transient fallback or when a PD does
    not start at its preset.

Column line clamped at the bottom of the swing
    At fast, the first column run read rows 5 to 15, whose PD lay between 0.54 and 0.56 V, as
    nearly one value: 21 mV of PD moved the output by 2.8 mV. The follower's source still tracked
    PD, but the row-select pMOS, its well at VDD (3.6 V) and its source near 1.4 V, needed about
    1.4 V of gate drive at the load current, so it took up the difference and clamped COL near
    1.40 V. The follower is now 1/2 um instead of 1/0.5 um, which raises its VSG by about 0.3 V,
    and the select is 4 um wide instead of 1 um. A DC sweep of PD then gives COL of 1.44 to
    2.73 V at fast and 1.50 to 2.54 V at slow (PD from 0.45 V to 1.5 V at slow and 1.8 V at
    fast), linear within 3% throughout, and the load keeps 0.46 V at slow (hand run).

Long run would have taken over an hour
    The plan put about 3,500 resets in the long run and expected 10 to 15 minutes. A 1 ms slice
    of the whole column with the clock held took 442 s for 259 resets with ngspice's default
    maximum step of 20 ns, and 391 s with a 50 ns step, so a reset costs about 1.5 s of CPU and
    the long run with every pixel lit to the end would take 75 to 90 minutes. Larger steps do not
    help: at 100 ns to 2 us the solver stopped with "timestep too small" at a reset, with or
    without the photodiodes, decoupling or ideal supplies, while a lone pixel ran. The long run
    therefore lets each bright pixel show three periods before its light goes off, while pixels
    with periods over 2 ms start near their threshold, fire early and fire again one period
    later. Every train is still judged while its light is on, and the whole column is dark
    while the frame is read. With steps of up to 50 ns and ``rshunt=1e15`` it spent 1,100 s in
    analysis at typical. Once ``rshunt`` became 1e14 for the slow corner, the same run stopped at
    a reset at 3.0 ms with "timestep too small". The bench now reruns the column deck with steps
    of up to 20 ns when that happens, the setting under which no run had stopped. From the 1 ms
    slice, that rerun is estimated at about 45 minutes.

Reference started in its zero-current state at slow
    At slow the whole column's operating point, with the PD presets, found the beta multiplier
    in its zero-current state and then failed to converge. The calibration run, which starts the
    same reference from its own operating point, now passes its bias-line levels to the column
    deck as ``.nodeset`` values.

A read kicks the pixel's PD up
    Selecting a pixel swings its follower's source, and the follower's gate capacitance couples
    part of that swing into PD. The calibration pixel, read once at 10 pA, fires as if its
    threshold were 1.7 mV lower than the DC sweep's at typical and 8.5 mV lower at slow. At slow
    that pushes the presets of pixels 10 to 15 below the static threshold, so they fire at the
    start of the short run instead of just after their hold edges. Each still fires once and
    reads cleanly (``column``, slow). The kick is an error in the charge of the frame in which a
    pixel is read, up to about 1% of the swing at slow, and is not in the error budget yet.

Run stopped at a select edge once the reset outputs were loaded
    When every reset output got its wire and one ``sg13g2_inv_1`` input, the short run at typical
    stopped at 58.2523 us, 2.3 ns after the select edge of row 14, with "timestep too small" and
    ngspice naming the input node of that row's level shifter (``xcol.xsel14.a_n``). Driving the
    reset inverter from RST_N instead of B, or putting 2 pF on VDDD, stopped the run at the same
    instant. Taking the cells out, or loading each cell's output with 2 fF or with a second cell,
    let it pass (hand runs to 62 us, schematic), and with 2 fF on each output the short run passed
    at typical and slow. The same stop came back at fast, at the same instant, after a change to the
    co-simulation wrapper alone, so the loads only moved the solver's path. The stop comes 2.3 ns
    after a clock edge, where the sequencer's outputs reach their bridges, and the fast run also
    showed ngspice handing the sequencer one clock edge twice (next entry). At fast the stop
    reproduces in a hand run to 62 us, and neither ``minbreak`` of 1 ps or 10 ps nor the
    co-simulation's ``irreversible=1`` moved it. It went away with 0.5 ns instead of 0.2 ns edges on
    the bridges, and with 0.5 ns from clock to output in the co-simulation, so it depends on where
    the sequencer's output events fall against the bridges' ramps. The deck now gives the sequencer
    0.5 ns from clock to output, inside the 0.2 to 0.5 ns of the kit's flip-flops at typical, and
    the short run passes at fast (198 s of analysis, 21,326 accepted steps). What in ngspice
    collapses the step is not known, so another timing can bring the stop back. The 2 fF loads stay,
    since each output drives a counter input and its wire.

Sequencer saw one clock edge twice at fast
    In the short run at fast, row 9's slot lasted seven clocks instead of eight, so row 9 was
    neither kept nor read again and every later hold edge came 0.5 us early (``rows_ok`` 0). A
    trace of the Icarus side showed two rising edges of CLK at one instant, 41.751 us, after a
    rejected time step had handed the edge over again. Bridging the guard from the reset cells'
    outputs instead of RST gave the same slot. The co-simulation wrapper now drops any CLK edge
    within 100 ns of the previous one, which the logic on chip never sees.

Readout bench started from the transient fallback
    At slow and 0 C the ``readout`` deck's operating point failed gmin and source stepping, and
    ngspice's transient fallback supplied the start that settle_us was measured from. The deck
    now sets ``rshunt=1e14`` and ``.nodeset`` values for the reference (the typical levels, taken
    from the rail each one sits under) and for row 1, whose PD lies inside the trigger's
    hysteresis. The operating point then converges by dynamic gmin stepping, and settle_us is
    1.095 us (schematic). The deck turns the fallback off with ``optran 1 1 1 0 1u 0``, so a
    failed operating point is an error that voids the run. With the old settings that is what
    happens.

Reset output edges are slower than a standard-cell input allows
    The reset output inverter is driven from B, the trigger's second stage, which rises on the
    VLIM-biased pull-up alone and stalls on the inverter's Miller capacitance. In the short run at
    typical every RST pulse is 515 to 560 ns wide and rises in 7.6 ns, but falls in 96 to 100 ns
    (90% to 10%, schematic). The kit's cells are characterised up to 2.5 ns of input transition,
    so a counter or the sequencer's guard can see a slow fall as several edges. RST_N, which the
    plan names as the inverter's input, rises at about 6 V/us after a reset, so it too would give
    an edge of tens of nanoseconds. The pixel needs a restoring stage on its output, and the column
    benches do not judge the edge yet.

Bench photodiode stops the whole column at large steps
    With steps of up to 1 us the whole column stops with "timestep too small" as a pixel nears
    its trip, and ngspice names a bench photodiode (for example ``d.xd0.douter``). A 40 us slice at
    typical with steps of up to 1 us stopped at 28 us. With each kit n-well junction replaced by 18
    fF it ran to the end in 1,225 steps, and removing only the junction's capacitance-only diodes
    (``doutcapcorner``, ``doutcaparea``) was enough. A gmin of 1e-12, or keeping every light on, did
    not help (hand runs, schematic). That stand-in did not carry the long run, though. With 18 fF
    and 10 fA/V of leakage on every PD, in its calibration too, the long run stopped at 9.9 us, at
    the first bright reset, with steps of up to 1 us and no node named. The long run therefore still
    reruns at 20 ns when its 50 ns attempt stops, and why a lone pixel on the same junction runs
    with large steps is not yet known. With the guard and the reset checks in place, the long run
    then passed on its first attempt at 50 ns (264,405 accepted steps, 7,001 rejected, 1,578 s of
    analysis, typical), still well over the 10 minutes it is meant to take.

Select edge pulls the column line below its range at slow
    At slow the column line sits at VDD between rows, and the select edge pulls it down through the
    selected follower to about 0.9 V before the load brings it back to about 1.8 V. The selected PD
    stalls for about half a microsecond meanwhile, so a bright pixel that trips during its read
    fires 0.55 to 0.79 us later than its ramp alone gives, against about 50 ns earlier at typical
    (``column_guard``, schematic). A bench that aims a reset at a read must take that from a run
    with the hold switch and follower on the line. The guard bench runs five aim pixels on such a
    line first, and corrects its presets by what they show.
