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
    every corner. The limiter was made a 3:1 copy of the VLIM leg (about 60 nA) and MN1
    shortened to 2 um, which gave 134 to 182 ns at typical (``pixel_10n``). It still missed at
    VSTI 1.5 V at the slow corner, and the crowbar current at 1 nA was 12.5 nA at typical against
    the budget of 6 nA, so ``power_nw`` was 24 nW instead of the planned 15 nW. Later attempts are
    under the dead time at slow below.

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

Pixel benches biased from ideal currents
    The pixel benches forced 20 nA into VLIM and 100 nA into VRP at every corner, which the
    column never does (the reference gives the limiter line 15.8 nA at slow and 0 C). They now
    take VLIM and VRP from ``bias_core`` with ``mirror_bank`` as the column load and the gates of
    the other fifteen pixels as a capacitor on each line. The reference found its working state
    at every corner without a ``.nodeset``, and no pixel bench fell back to a transient
    operating point. With the same pixel, the dead time at slow, 0 C and
    VSTI 1.5 V stayed at 262 ns, but pixel power at fast, 70 C and VSTI 1.8 V went from 50.1 to
    59.4 nW (``pixel_1n``), because the reference gives the 3:1 limiter more than 60 nA there.
    The white trip noise went from 0.23 to 0.88 mV at typical (``trip_noise``), because the
    reference's own noise on VLIM now reaches the limiter.

Trip noise sweep landed on the switched branch
    With ``bias_core`` in the deck, the fine sweep around the threshold in ``trip_noise``
    started from an operating point with A already high, and the measurement failed. An
    operating point inside the hysteresis can land on either branch, whatever the nodeset says,
    so the fine sweep now runs from 1.2 V down in 20 uV steps.

Dead time at slow, second and third attempts
    195 ns of the 259 ns at slow, 0 C and VSTI 1.5 V pass before A reaches mid-rail. At the
    trip MP1 and MN1 carry about 20 nA each and VT stays at 1.47 V, so A rises only on their
    difference, which grows with PD's slope. The second attempt added a feedback pMOS
    (0.3/1 um) from VSTI to A, gated by B. It gave 236 ns, but pixel power at fast, 70 C and
    VSTI 1.8 V rose from 59 to 107 nW: after a reset B climbs back slowly through MP3, and the
    feedback device fights MN1 all that time. It was dropped. The third attempt lowers A's
    capacitance by making MNR minimum width (0.3 um), which gave 242 ns with the 3:1 limiter.
    The limiter then went to 2:1 (MLIM 2 um) to cut the crowbar current, and the dead time at
    slow, 0 C and VSTI 1.5 V is 249.7 ns (216.7 ns at 70 C), still over 200 ns. Every other
    condition is met, with 194.7 ns at slow, 0 C and VSTI 1.8 V as the closest
    (``pixel_10n``). The RST pulse is 462 to 633 ns at every corner at 1 nA and 10 nA.

Crowbar against dead time
    The limiter sets both the crowbar current at 1 nA and the trip current at slow. The table
    gives pixel power at fast, 70 C and VSTI 1.8 V and the dead time at slow, 0 C and VSTI
    1.5 V, with MNR at 0.3 um (``pixel_1n`` and ``pixel_10n``, hand runs of their decks).

    ============  ===========  ==============
    MLIM          power (nW)   dead time (ns)
    ============  ===========  ==============
    1 um, 1:1     29.7         289
    1.5 um        38.3         263
    2 um, 2:1     46.2         250
    3 um, 3:1     59.3         242
    ============  ===========  ==============

    At 1.5 um the fast power meets 40 nW, but the dead time at typical, 0 C and VSTI 1.5 V goes
    to 201 ns and at slow, 0 C and VSTI 1.8 V to 220 ns, both of which were met. We keep 2 um,
    which holds every dead-time condition that was met before, and pixel power at fast, 70 C
    and VSTI 1.8 V is 46.2 nW against the 40 nW row (21.1 nW at typical).

A read changes the charge per reset
    ``pixel_read`` runs one pixel at 1 nA for 21 resets, read for 3 us every 64 us at eight
    phases 8 us apart, and once never read, each on its own column line with a ``mirror_bank``
    load, 100 fF of wire and the sample-and-hold. Selecting the row lifts SRC from about a
    threshold above PD to the follower's level at 1 uA, and the follower's gate couples that step
    into PD. After the read SRC relaxes for tens of microseconds, so the charge moves between
    ramps and mostly cancels over 20 resets. What does not cancel is a reset that falls inside a
    read. The reset restores PD but the lift it had from the read is lost, and the drop of SRC at
    the end of the read is taken from the next ramp. With the 1/2 um follower the kick was 75 mV
    or more and the spread across phases 11,348 e- at typical.

    A 0.5/1 um follower gave 595 e- at typical but 42,766 e- at slow, where a reset that began
    with a read ended at 1.30 V instead of 1.50 V and moved the total by 140,000 e-. The follower
    is now 0.4/1 um, a fifth of the first one's gate area, and its readout range is kept (COL
    from 1.438 to 2.768 V at fast against 1.443 to 2.775 V before, hand DC sweep). Narrower
    followers (0.35/1 and 0.3/0.9 um) made ``readout`` settle in 2.5 us at slow and 70 C,
    because the output then crossed the 2 mV band again at the hold edge. The figures with the
    0.4/1 um follower are below (``pixel_read``). At typical one phase stopped at a trip and was
    rerun with 20 ns steps.

    =========  ==============  ================  ==============  ============
    corner     read_spread_e   read_gain_pct     read_kick_mv    reset spread
    =========  ==============  ================  ==============  ============
    typical    2,460           -0.0022           20.3 to 28.7    1,989 e-
    slow       774             -0.096            15.9 to 22.4    2,021 e-
    fast       2,448           -0.018            23.4 to 37.2    2,366 e-
    =========  ==============  ================  ==============  ============

    Without reads the spread per reset is 39 to 66 e- at typical and slow and 680 e- at fast.
    At slow every phase loses about 11,000 e- to the reads, which shows as a gain error of
    0.1% and not as spread. Typical and fast still miss the 2,000 e- row, because with 21
    resets and a 3 us read every 64 us about one reset in each run falls inside a read. A smaller kick needs a smaller follower than the readout allows, or
    a source that settles before the next reset.

pixel_read stopped at a trip
    With time steps over 0.1 us, and now and then even at 0.1 us, ngspice stopped the run with
    "timestep too small" on the photodiode or the reference as the trigger tripped, with gear and
    with trap alike. Each phase is therefore a run of its own, and a run that stops is made again
    with steps of up to 20 ns. A corner takes about 5 minutes of analysis (260 to 340 s for
    350,000 to 440,000 accepted time points). Writing a run without naming its vectors stored
    every node (125 MB a phase), which the measurement could not load.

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
