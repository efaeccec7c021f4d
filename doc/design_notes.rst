Design notes
============

Each design failure met while building the column, with its cause and fix. Figures name the run
that made them. They come from schematic netlists unless an entry says extracted.

Pixel
-----

Reset output could not hang on RST_N
    The reset output was first an inverter on VDDD with its gate on RST_N. RST_N only reaches
    0.33 V at typical and 0 C, because MNR lets go as soon as PD passes the upper threshold and
    the pull-up brings RST_N back at once, so the VDDD pMOS never turned on (RST reached
    0.47 V, ``pixel_1n``, typical, 0 C, VSTI 1.5 V). The inverter is now driven from B, which
    idles at VSTI, above VDDD, and falls to 0 V for the reset. The pulse is 470 to 640 ns wide at
    every corner on the schematic (``pixel_1n``). Its falling edge follows B's slow recovery
    and takes about 100 ns, which a restoring stage should sharpen.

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

    With the pixel at 15 um by 20 um, the phase at 28 us stopped at typical at 2.12 ms with steps
    of up to 20 ns too, naming the bench photodiode (extracted). The same deck with steps of up
    to 10 ns ran to the end (334,638 accepted time points, 334 s of analysis, hand run), so the
    bench now tries 10 ns after 20 ns.

Read spread moved with the time step
    ``pixel_read`` ran with ngspice's default chgtol of 10 fC, more charge than the trigger's
    nodes ever hold, so the truncation error on A and B never cut the step and the largest step
    alone set how finely each trip and each reset were followed. With steps of up to 0.1 us the
    charge per reset scattered by about 100 e- from ramp to ramp and lay about 100 e- below a run
    with 20 ns steps. A phase that had stopped and run again at 20 ns therefore sat some 2,000 e-
    away from the others, which made up much of the 4,260 e- at typical. Every run now sets
    chgtol to 0.1 fC with steps of up to 0.1 us. Unread, the spread per reset fell from 39 to
    680 e- to 0.6 e- at typical and 1.3 e- at fast.

    The table compares the 20-reset total of one phase (reads from 20 us, typical, schematic) with
    a run at steps of up to 10 ns and the default chgtol.

    ===================  ==========  ================  ====================
    largest step         chgtol      total against     ramps against
                                     10 ns (e-)        10 ns, rms (e-)
    ===================  ==========  ================  ====================
    20 ns                10 fC       -339              7
    0.1 us               1 aC        -359              8
    0.1 us               0.1 fC      +16               9
    0.5 us               1 aC        not measured      two partial resets
    ===================  ==========  ================  ====================

    At 0.5 us one reset took PD only to 0.69 V, so the bench now fails a run in which PD does not
    come within 50 mV of VSTI after every reset. The whole bench at typical gave 1,596 e- with
    1 aC and 1,706 e- with 0.1 fC, and no phase's difference from the unread total moved by more
    than 492 e- between the two. A corner takes 790 to 1,020 s of analysis for 580,000 to 680,000
    accepted time steps.

Which reads move the total
    To see which reads leave charge behind, we ran two ramps at typical with a single read placed
    against the second trip and compared them with the same ramps unread (hand runs, schematic,
    0.4/1 um follower). A read that ends before the trip, or begins after the reset, moves the
    two ramps by at most a few hundred electrons. Three cases do not cancel.

    ============================================  ===========  ========================================
    read against the second trip                  two ramps    cause
    ============================================  ===========  ========================================
    read ends 0.5 us after the unread trip        +2,760 e-    the fast part of SRC's fall at the
                                                               release drags PD 4.4 mV past the
                                                               threshold before the trigger responds
    trip 0.3 us before the read ends              -2,669 e-    SRC is driven up with PD by the whole
                                                               reset and relaxes over the next ramp
    read begins with the trip                     -8,103 e-    the reset swallows the select's kick and
                                                               SRC is left near 2.0 V
    ============================================  ===========  ========================================

    Each case scales with the follower's gate capacitance, and with the capacitance of SRC in
    series with it. A 0.3/0.75 um follower gave +1,516, -2,114 and -5,108 e-, and a 0.3/0.45 um
    one at most -3,091 e- but lowered COL at the bottom of the range to 1.315 V at fast. Halving
    the select to 2 um reduced them by at most a further 19%.

Read spread with a 0.3/0.75 um follower
    The follower is now 0.3/0.75 um, the same W/L of 0.4 at minimum width, with 56% of the gate
    area of the 0.4/1 um one. COL spans 1.404 to 2.728 V at fast (PD from 0.45 to 1.8 V) and
    1.475 to 2.513 V at slow, where the load keeps 0.487 V, against 1.437 to 2.767 V and 1.495 to
    2.535 V with the 0.4/1 um follower (hand DC sweep). ``readout`` settles in 1.133 us at slow
    and 0 C and in 1.225 us at 70 C, and the short ``column`` run at slow fires 16 pixels and
    reads 16 rows, unlike the 0.3/0.9 um follower, which settled in 2.5 us earlier. The figures
    below come from ``pixel_read`` with chgtol at 0.1 fC (schematic), follower sizes in um.

    ==========  =======  =============  =============  ============  =============
    follower    corner   read_spread_e  read_gain_pct  read_kick_mv  reset spread
    ==========  =======  =============  =============  ============  =============
    0.4/1       typical  1,706          -0.0045        20.7 to 28.5  2,311 e-
    0.4/1       slow     2,051          -0.1077        15.8 to 22.8  2,274 e-
    0.4/1       fast     2,118          0.0037         24.0 to 37.7  2,155 e-
    0.3/0.75    typical  1,122          -0.0109        12.2 to 16.8  1,401 e-
    0.3/0.75    slow     1,749          -0.0996        9.8 to 14.0   1,523 e-
    0.3/0.75    fast     2,535          -0.0082        14.2 to 22.2  1,391 e-
    ==========  =======  =============  =============  ============  =============

    With the 0.4/1 um follower the row missed at slow and fast. With 0.3/0.75 um the kick fell by
    about 40% at every corner and slow and typical are met, but fast still misses and came out
    worse, because one phase (reads from 68 us) lost 6,293 e- and another 3,077 e-. About one
    reset in each run meets a read, so with eight phases the figure rests on which of the three
    cases above each phase happens to hit, and a change of the period by a few tenths of a
    percent deals them out afresh. Smaller errors in each case need a still smaller follower,
    which the range at fast does not allow (0.3/0.45 um clamped COL near 1.315 V, with a gain of
    0.28 at the bottom of the range), or a source that is held at a defined level through every
    reset.

Dead time met with a stronger first stage and a 1 um reset switch
    The dead time at slow, 0 C and VSTI 1.5 V is set by A, which rises on the difference of
    MP1's and MN1's currents as PD falls. The time to reach MN3's threshold goes as
    sqrt(2 C_A dV n Ut / (I dPD/dt)), so it needs more current at the trip or less capacitance
    on A. At that condition VT sits only 33 mV below VSTI, so MLIM is not saturated and MP1
    itself sets the current. The first stage was made twice as strong (MP1 0.3/2.5 um, MN1
    0.5/1 um) and the reset switch MRS went to 1 um, which lets PD reach VSTI in about 10 ns.

    The attempts were first run on the extracted netlist of the earlier pixel with edited device
    lines (``pixel_10n`` and ``pixel_1n`` decks, hand runs), worst dead time over the twelve
    conditions and power at 1 nA.

    ==============================================  =========  ========  ==================
    change                                          dead time  typical   fast, 70 C, 1.8 V
    ==============================================  =========  ========  ==================
    first stage and MRS as above, MLIM 3.5/8 um     193.1 ns   33.4 nW   74.8 nW
    the same, MLIM 4/8 um                           190.8 ns   35.7 nW
    the same, MLIM 4.5/8 um                         189.0 ns   37.7 nW
    MP1 0.6/2.5 um and MN1 1/1 um, MLIM 3.5/8 um    198.0 ns   38.1 nW
    MP1 0.45/2.5 um and MN1 0.75/1 um               190.9 ns   36.1 nW
    C2 2.4 um square                                191.7 ns   32.9 nW   74.2 nW
    MLIM 2.2/5 um, which fits beside the window     192.6 ns   34.0 nW   76.4 nW
    ==============================================  =========  ========  ==================

    A wider first stage carries more current at the trip but adds more junction capacitance on
    A, and a wider limiter hardly helps at slow and 0 C, where it is not saturated. MLIM 3.5/8 um
    did not fit beside the window with MP3, so it is 2.2/5 um with about the same W/L.

    On the redrawn pixel the dead time is 184.0 ns at slow, 0 C, VSTI 1.5 V, 155.4 ns at slow,
    70 C, VSTI 1.5 V, and 99.4 to 138.5 ns elsewhere (``pixel_10n``, every corner, hand run of
    ``signoff sim``, extracted). The 180 ns aim at slow and 0 C is missed by 4 ns. The limiter's
    plateau, printed by the bench from a copy of MLIM on the same VLIM, is 52.2, 52.3, 74.3 and
    74.4 nA at slow (0 C and 70 C, VSTI 1.5 and 1.8 V), 57.6 to 82.0 nA at typical and 64.4 to
    91.6 nA at fast. Pixel power at 1 nA is 34.1 nW at typical and 55.8 and 84.0 nW at fast, 0 and
    70 C, VSTI 1.8 V, so the hot power row stays open until the limiter's bias falls with process
    and temperature.

Reset output gated from RST_N
    The reset output inverter was moved onto RST_N, to take its gates off B and shorten the
    pulse. On the schematic at slow, 0 C, VSTI 1.5 V it failed. MNR lets go as soon as PD rises
    through the threshold, which the 1 um reset switch now does within a few nanoseconds, so
    RST_N bottoms at 0.26 V at 10 nA and 0.35 V at 1 nA. MOP needs RST_N below about 0.23 V at
    VDDD 1.08 V, and RST peaked at 0.46 V with a 2 um MOP and 0.15 V at 1 nA (``pixel_10n`` and
    ``pixel_1n``, hand runs). A weaker RST_N pull-up (0.5/8 um) brought the 10 nA pulse back but
    not the 1 nA one, and a smaller C2 made it worse. On the extracted netlist it worked only
    because of A's wiring. Driving the inverter from B costs 1.3 ns of dead time on the
    schematic (168.6 against 167.3 ns), so the output stays on B, with MOP 1 um drawn as two
    fingers.

Faster release of RST_N
    A 2 um RST_N pull-up was tried to shorten the time the reset switch holds PD after the
    release (the model's ``reset_hold`` went from 0.12 us to 0.33 us with the 1 um switch). The
    dead time rose to 354 ns at fast, 70 C and 234 ns at slow, 70 C, VSTI 1.5 V, because RST_N's
    faster climb couples through MRS and keeps PD above VSTI for some 250 ns. It was dropped.

Reset held on after the trip
    ``pixel_10n`` used to end the dead time at PD's highest point after the trip. Counted in
    charge, from the periods at 10 and 5 nA with the deeper trip's charge taken out, the light
    lost per reset was 233.8 to 413.2 ns on the drawn pixel (slow, typical and fast, 0 and 70 C,
    VSTI 1.5 and 1.8 V, hand runs of ``signoff sim``, extracted), 122 to 282 ns of it after the
    trip. Once MNR let go, RST_N climbed back through MPR alone into C2 at about 4 V/us, so
    the reset switch stayed partly on and went on supplying the light for some 300 ns. The bench
    now counts the light lost per reset, and the reset gate was rebuilt as a timer that lets go
    of PD in one sharp edge. Each attempt below was first run on the extracted pixel with its
    device lines edited and 0.2 to 0.5 fF of wiring on each new node (hand runs of the
    ``pixel_10n`` and ``pixel_1n`` decks), worst dead time at slow, 0 C and VSTI 1.5 V.

    First, a keeper on RST_N: an inverter from RST_N drives a pMOS that holds RST_N at VDD and
    snaps it up once the VRP pull-up passes the inverter's threshold, with C2 removed. With the
    keeper 0.3/6 um the dead time was 108.9 to 186.9 ns at all twelve conditions, but with
    0.3/3 um the sweep's operating point failed in gmin and source stepping, and its solution
    had MNR and the keeper in balance with RST_N at 1.36 V and PD at the trip, a state in which
    a dim pixel can stall. Buffering the keeper from MRS's gate failed to converge as well. It was
    dropped.

    Second, RST_N straight from MNR with its source on B, MPR 0.3/2 um and no C2, with no new
    devices: 201.6 ns, with 32.4 nW at typical. RST_N still climbs through the switch's turn-off
    on the pull-up alone, and a faster pull-up left the reset incomplete (PD 1.466 V instead of
    1.5 V with 0.3/1 um).

    Third, a timer node DLY (MNR into B, MPR on VRP) driving RST_N through two inverters:
    187.0 ns, but 47.2 nW at typical, because DLY crosses the first inverter's threshold
    slowly and both inverters conduct for tens of nanoseconds at each release. Weaker inverters
    cut that to 38.8 to 41.5 nW, but then a short A left DLY's lowest point, and so the hold,
    to a race with PD's rise (202 to 234 ns). With MNR's source on VSS the reset began before B
    had fallen, B stalled near 0.5 V and RST gave no pulse.

    The fix keeps the two inverters and couples RST_N's edges back into DLY through a 1/1 um
    pMOS (MCF). The falling edge drives DLY below ground whatever A does, so every hold starts
    from the same level (within 15 mV at 5 and 10 nA), and the rising edge lifts DLY past the
    first inverter at once. MNR conducts only once B has fallen, so the reset still waits for
    the trigger. On the redrawn pixel the dead time is 106.8 to 183.4 ns (``pixel_10n``, every
    condition, hand runs of ``signoff sim``, extracted), 10.2 to 16.2 ns of it after the trip.

The planted narrow reset switch no longer moves the dead time
    ``narrow_reset_switch`` halves MRS's width. With RST_N held at 0 V through the whole hold,
    the 0.5 um switch still restores PD before the release, and the dead time on the patched
    layout was 185.5 ns at slow, 0 C and VSTI 1.5 V (hand run on a copy). The fault stays listed
    as not caught. ``long_reset_timer``, a 3 um MPR, came with the timer and gave 218.9 ns there.

Operating point with a free PD
    With the new reset gate, ``pixel_10n``'s sweep of the static threshold failed to converge at
    slow, 0 C and VSTI 1.8 V while the pixel under test sat beside it with PD free, because a free
    node has no idle operating point and the solver searched through the timer's high-gain
    chain. A third pixel at 5 nA made it worse. The bench now runs one pixel at 5 nA and then at
    10 nA, and holds PD at VSTI through 1 kOhm for the sweep. ``model_fit.sp`` does the same. In
    ``column_trip.sp`` the unselected followers' sources float at DC, and the sweep settled on a
    point 2.2 nA off at PD (slow); a 1e15 Ohm shunt on every node fixed it.

Bias reference
--------------

Pair units shared one mismatch draw
    The pair's K = 8 side (M2) and its cascode (MNCB) were single instances with m=8, so a
    mismatch run gave the eight units one draw and no spread between them. They are now eight
    instances each, as they are drawn. LVS merges them again, so the drawn reference still
    matches.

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

VLIM took up to 70 us to start
    ``bias_startup`` timed only the column load current. Timed as well through copies of the
    pixel's limiter on VLIM and of the reset pull-up on VRP, with VDD and VSTI ramped together, VDD
    first and VSTI first, VLIM settled 37 to 70 us after the later ramp (extracted reference, hand
    run of ``signoff sim``; limit 50 us at slow, 0 C): the 20 nA leg slews VLIM down by about
    0.7 V onto the 1 pF of sixteen pixels' gates. The VLIM diode and its sink are now four
    fingers each of the former 1/8 um and 0.5/41 um devices, carrying 80 nA at the same density,
    so the pixels see the same VLIM; the latest of the three currents now settles in 8.5 to
    18.0 us. Single devices 4/8 um and 2/41 um were tried first and raised the limiter's plateau
    by 25 to 44% (52.2 to 74.4 nA at slow, 0 C), because the narrow sink carries less than its
    W/L says; the fingers keep it. The leg costs 60 nA more from VSTI, and the four separate
    sinks, whose 0.5 um fingers the generator cannot join, widen the reference from 239 um to
    328 um.

Limiter bias that falls from slow and cold to fast and hot
    The limiter's current sets the dead time at slow, the crowbar current at fast and, as these
    runs show, the white trip noise at fast. Today's VLIM is a ratio of the reference's current,
    and the limiter's plateau rises from 52.2 nA at slow, 0 C to 91.6 nA at fast, 70 C. Three
    attempts to make it fall were run on the extracted pixel and reference in copies of the CI
    decks (hand runs; the first with ``benches/limiter_sweep.py``, the other two with decks that
    were not kept). None gives a design that keeps the locked rows, so the
    bias stays a ratio of the reference and the hot power row stays open.

    First, an ideal leg: VLIM from a 1/8 um diode fed by an ideal current, swept at every
    condition (``benches/limiter_sweep.py`` on the decks of ``pixel_10n``, ``pixel_1n`` and
    ``trip_noise``). The plateau is 3.3 times the leg. The dead time
    needs at least about 12 nA at slow, 0 C, VSTI 1.5 V (198.5 ns at 11 nA, 187.0 ns at 14 nA),
    11 nA at slow, 70 C (192.8 ns), 8 nA at typical (191.8 and 199.4 ns at 0 and 70 C) and
    7 nA at fast (193.7 to 204.9 ns at 6 nA, 165.2 to 176.9 ns at 8 nA). Pixel power at fast,
    VSTI 1.8 V:

    ======  ==========  ===========  ==========  ===========
    leg     0 C total   0 C, VDDD    70 C total  70 C, VDDD
    ======  ==========  ===========  ==========  ===========
    5 nA    35.9 nW     17.1 nW      60.3 nW     38.6 nW
    9 nA    39.0 nW     10.4 nW      56.3 nW     22.8 nW
    14 nA   46.9 nW     7.3 nW       62.2 nW     15.4 nW
    20 nA   56.9 nW     5.4 nW       72.3 nW     11.3 nW
    ======  ==========  ===========  ==========  ===========

    At fast, 70 C no leg current reaches 40 nW: less current cuts the first stage's crowbar
    from VSTI but slows B's pull-up, which is on the same VLIM, and the output inverter then
    conducts from VDDD for longer while B climbs (the reset pulse grows from 1.1 to 4.1 us).
    The least is about 56 nW near 7 to 9 nA. At fast, 0 C the row is met only between about
    7.5 nA (dead time) and 9 nA (power), while slow, 0 C needs 12 nA or more.

    Second, threshold-referenced legs, characterised at slow, typical and fast, 0 and 70 C
    (operating point): a Vgs/R leg on rppd and stacks of two diodes driving a third device, in
    weak and in strong inversion. Each falls with temperature about as much as it falls from
    slow to fast, because the threshold's drift over 0 to 70 C (78 mV for the hv nMOS) is close
    to its spread between slow and fast (91 mV at 0 C), and rppd's corners take back much of the
    rest. The Vgs/R leg gave 0.95 between slow and fast at 0 C and 0.87 from 0 to 70 C at slow;
    a weak-inversion stack gave 1.37 from slow to fast at 0 C but 0.50 from 0 to 70 C at slow,
    which starves slow, 70 C. Adding the reference's current to flatten the temperature also
    takes the process ratio back to about 1.0.

    Third, a flat bias from a stack fed by the reference (two 0.5/20 um pMOS diodes from VDD on a
    VBN copy, a 0.3/100 um pMOS at twice their Vsg into a 2/4 um diode, and a 0.5/9 um copy as
    the VLIM sink). At the four conditions run (slow, VSTI 1.5 V and fast, VSTI 1.8 V, each at 0
    and 70 C) the limiter's plateau was 43.7 to 45.7 nA and the worst dead time 186.0 ns (slow,
    0 C), and pixel power 45.5 nW at fast, 0 C,
    61.1 nW at fast, 70 C and 28.0 nW at typical. But the white trip noise rose from 1.27 to
    1.82 mV at typical, 0.53 to 0.59 mV at slow and 1.91 to 3.41 mV at fast (``trip_noise``),
    1.78 times at fast, and the model's SNR at fast fell from 66.91 dB to 63.37 dB, below the
    locked 64 dB (``model`` at fast, hand run on a copy with the stack in the schematic of
    bias_core; white trip noise 8,729 e- against 4,933 e-).

    The trip noise follows the limiter's current and not the bias's own noise: with the ideal
    leg at fast the white trip noise is 4.37, 3.25, 2.41, 2.08 and 1.86 mV at 10, 14, 20, 24 and
    27.7 nA (against 1.91 mV with the reference at about 27.7 nA), about the current to the power
    -0.84. Keeping the SNR stretch of 66 dB at fast allows the white trip noise to rise about
    1.19 times, which needs a plateau of about 74 nA at fast, 70 C and gives about 75 nW there.
    The hot power is therefore out of reach through the limiter's bias while the dead time and
    the SNR are kept. It needs a change in the pixel: B's pull-up off VLIM, or an output stage
    that does not conduct while B recovers, and a first stage whose noise does not rest on the
    limiter current.

Bias reference and column load layout
-------------------------------------

Both blocks are drawn by Magic scripts in ``layout/`` from the kit's own device generators. In
``bias_core`` the K = 8 pair is one row: M1 (two 25 um fingers) sits between the two halves of M2
(eight fingers each), with a shorted dummy at each end. MPA, MPB and MPN share one array of twelve
10/8 um fingers whose drains run A B N A N B A, so all three have the same centroid. R1 is four
55 um rppd segments in series. Every net has a metal3 track in the channel under each row and a
metal4 spine at the right, where the ports are labelled. The column load is four 10/8 um
devices, the unit of the core's array, stacked so that it fits the 15 um column pitch (11 um by
51 um). With both blocks extracted, the column load current is 0.813 to 1.007 uA at slow,
0.896 to 1.111 uA at typical and 0.999 to 1.238 uA at fast (``bias``, 0 and 70 C), within 0.5% of
the schematic, and the load current settles in 1.3 to 4.2 us (``bias_startup``, every corner,
before it timed VLIM and VRP too).

Note that the reference does not fit the column pitch: it is 328 um by 79 um, mostly the
0.5/200 um start-up pull-up, the four 0.5/41 um VLIM sinks and R1.

Gate vias too close to the stripes
    With the generator's own gate vias (``viagate 100``), the metal2 pads over the gate contacts
    came 0.105 um from the ends of the source and drain stripes, against 0.21 um (M2.b, five
    errors in the first ``mirror_bank``). The generator now draws the gate contacts in metal1
    only, the top ring segment has no contacts (``gtc 0``), and the script puts one via1 on the
    top gate bar.

Gate contacted at one end only
    Contacting the gates at the top alone (``botc 0``) left the p+ implant short of the gate at
    the bottom edge (pSD.i, four errors). The gates are contacted at both ends.

Via1 painted over the generator's stripe vias
    The first ``bias_core`` put a via1 pad on every source and drain stripe. The generator had
    already filled the stripes with via1, and the merged cuts came out closer than 0.22 um
    (V1.b, 82 errors). The stripes are now reached in metal2 alone.

R1 was no device
    Magic writes the rppd body without EXTBlock (111/0), so LVS saw no resistor and RS was left
    with one connection. ``layout/extblock.py`` adds the layer over each body, grown by 0.18 um,
    after Magic writes the GDS. Grown separately, the four segments left gaps of 0.12 um between
    their blocks (EXTB.b needs 0.31 um), so the blocks are merged across the segments.

Metal2 sliver at R1's top end
    The jog from the first segment to the RS drop started at the drop's centre line, which left a
    0.1 um stub of metal2 (M2.a). The jogs now cover the whole drop width and match the height of
    the segment's contact pad.

Pixel and strip layout
----------------------

The pixel is drawn by ``layout/pixel.tcl`` at the column's pitch of 15 um by 20 um. Its
devices are painted by hand from the procedures in ``layout/draw.tcl``, without a ring around
each device, and share one n-well for each potential: VSTI, VDD, SRC and VDDD. Each well holds
one tap. The device sizes sit in one table at the top of the script, and every placement that
depends on a size is computed from it. The photodiode window (8 um by 8 um) is kept in the lower
left corner, free of devices and metal.

The VSTI well stands beside the window. MLIM and the two halves of MP3 are upright on one VLIM
gate band, MP1 stands at the right with its drain at the top, and MBYP and MRS lie above the
band. The VDD well runs across the top with MPR lying down and MSEL as two 2 um fingers. Left
of the VSTI well, above the window, sit the SRC well with MSF and the VDDD well with MOP. MOP
is drawn as two upright 0.5 um fingers on one drain, because a single 1 um device would bring
the VDDD well within 1.8 um of the VSTI well. The nMOS devices and the substrate tap lie in the
1.8 um gap between the VSTI and VDD wells, where MN3 and MNR share one diffusion. The SRC well
has room up to x = 3.2 um and y = 13.7 um for a follower of up to 1/2 um.

Metal1 joins the devices, metal2 runs up and down and metal3 across. The seven shared lines
(VSS, VSTI, VLIM, VRP, VDD, COL, VDDD) run the full height on metal4 right of the window, so that
pixels stack by abutment. Both MIM capacitors sit above the window, C2 at the left and C1 above
it, with their Metal5 plates joined to VSS through a metal4 stub to the VSS line. Their top
plates leave on TopMetal1 to a Metal5 island right of C2 and come down there to RST_N and PD.
C2 is generated with a cap_surround of 0.68 um and C1 with 0.36 um, which shrinks their
TopMetal1 so that the two strips keep 1.64 um apart. Every well keeps 0.9 um from each edge of
the pixel (the script stops otherwise), so two pixels side by side or stacked keep the 1.8 um
between unlike wells.

The sixteen RST lines of a column run down the column on metal5, in a bundle of sixteen
tracks right of the window. The tracks are 0.2 um wide at a pitch of 0.41 um, with position 0
at x = 8.62 um next to the window and position 15 at x = 14.77 um. Every pixel is drawn the
same way. Its own RST comes up from MON and MOP on metal3 and joins the bundle at position 0
through a 0.2 um wide metal4 landing, which keeps 0.23 um from the VSS line. A track that enters
at the top edge on position i leaves at the bottom edge on position i + 1, through a jog that
climbs by 0.42 um from one track to the next. So the RST of the pixel k rows up from the
bottom of a column reaches the column's bottom edge on position k. The jogs take the upper
6 um of the bundle.
Position 15 at the top edge is left open. The fifteen tracks that pass through are ports of
the pixel, ``TRK0`` to ``TRK14``, labelled at the top edge on positions 0 to 14, so that a
netlist of the column joins each to the RST line that it carries: the pixel's ``TRKi`` is the
RST of the pixel i + 1 rows up.

RSEL_N crosses the whole pixel on metal3 at y = 16.9 um, from the left edge to the right edge,
so that the row line passes from column to column when columns abut at 15 um.

=============  =========  ==============================================
Port           Layer      Place
=============  =========  ==============================================
RST            metal5     bottom edge, position 0 (x = 8.52 to 8.72 um)
RSEL_N         metal3     left edge, y = 16.8 to 17.0 um
PD             metal3     right of MSF, y = 11.6 to 11.8 um
TRK0 to TRK14  metal5     top edge, positions 0 to 14
shared lines   metal4     bottom edge, one line each
=============  =========  ==============================================

``layout/pixel_strip.tcl`` stacks four pixels at a pitch of 20 um and labels the shared lines at
the bottom, each pixel's PD and RSEL_N with its row number (``PD0``, ``RSEL_N0`` and so on), and
``RST0`` to ``RST3`` at the strip's bottom edge on positions 0 to 3. Pixel 0 is at the bottom,
so position k carries the RST of pixel k. Positions 4 to 15 at the bottom come from the strip's
top edge, where the strip labels the tracks ``TRK0`` to ``TRK14`` as the pixel does, and
``spice/pixel_strip.spice`` joins the pixels' tracks the same way. Both cells are clean in DRC and match in LVS
(``signoff run signoff/pixel_strip.toml --only drawn``). Two strips placed side by side at
15 um were clean in the kit's DRC decks too (hand run), and their RSEL_N lines join into one
metal3 shape across the seam.

.. image:: layout_pixel_strip.png

Figures of the drawn pixel at 15 um by 20 um (``signoff sim`` runs of ``signoff/pixel_strip.toml``):

===============  =======  ===================  =================  ==========  ============
Bench            Corner   Condition            Figure             Schematic   Extracted
===============  =======  ===================  =================  ==========  ============
``pixel_1n``     typical  27 C, VSTI 1.65 V    charge (e-)                    693,380
``pixel_1n``     typical  0 C, VSTI 1.5 V      charge (e-)                    589,227
``pixel_1n``     typical  70 C, VSTI 1.5 V     charge (e-)                    624,140
``pixel_1n``     typical  27 C, VSTI 1.65 V    power (nW)                     20.9
``pixel_1n``     typical  27 C, VSTI 1.65 V    RST pulse (ns)                 677
``pixel_1n``     slow     0 C, VSTI 1.5 V      charge (e-)                    606,183
``pixel_1n``     fast     70 C, VSTI 1.8 V     power (nW)                     46.8
``pixel_10n``    typical  four conditions      dead time (ns)                 184 to 219
``pixel_10n``    slow     four conditions      dead time (ns)     186 to 251  217 to 290
``pixel_10n``    fast     four conditions      dead time (ns)                 153 to 174
``strip_reset``  typical  27 C, VSTI 1.65 V    charge (e-)                    693,363
``pixel_read``   typical  27 C, VSTI 1.65 V    read spread (e-)               3,232
``pixel_read``   typical  27 C, VSTI 1.65 V    read kick (mV)                 19.3 to 28.5
===============  =======  ===================  =================  ==========  ============

The four conditions of ``pixel_10n`` are 0 and 70 C at VSTI 1.5 and 1.8 V. The schematic
figure at slow is the column's run with MP3 split in two (``signoff/column.toml``). In
``strip_reset`` one pixel of the strip is lit and the other three stay dark, and none of them
resets. In ``pixel_read`` the sample-and-hold and the level shifter are still schematics, and
the follower was still 0.4/1 um. The pixel's rows are now judged in ``signoff/column.toml``,
whose CI run is quoted in the README. The
read spread at typical is larger than the 1,391 e- of the pixel at 15 um by 45 um, while the kick
is about half of the 43 to 56 mV seen there. The figures in this table were run on the
pixel as drawn before the present sizes.

With the present sizes the extracted pixel carries 125 fF of wiring capacitance
(``signoff extract signoff/pixel_strip.toml pixel``). Of that, 77 fF is the coupling of the 15
pass-through RST tracks, which float in the pixel's own netlist, and 48 fF is on the pixel's
own nets, against 49 fF before the RST bundle. A has 0.78 fF, B 2.4 fF, RST_N 5.9 fF and PD
6.3 fF. RST_N gained from the lane that now also reaches MON and MOP and from C2's TopMetal1
strip over its own plate (2.4 fF of the total is to VSS).

Pixel does not fit 15 um by 20 um
    The pixel holds five well potentials (VSTI, VDD, SRC, VDDD and the substrate). Thick-oxide
    n-wells of different nets need 1.8 um of p-well between them, and the generator's n-well
    reaches 0.77 um beyond its fixed box, so two unlike pMOS rows are at least 3.3 um apart.
    Above the 8.5 um taken by the window, the five rows and their well gaps need about 21 um of
    height before any wiring, and the lanes of the channels add about 22 um (32 lanes at
    0.7 um). The pixel is therefore drawn at 15 um by 45 um. Reaching 20 um would need shared
    wells without a ring for each device, and wiring over the devices instead of in channels.

Dead time doubled on the extracted pixel
    With the drawn pixel, ``pixel_10n`` gives 302 to 561 ns across the three corners against 128
    to 263 ns on the schematic (limit 200 ns), so the row now misses at every corner. The trigger's nodes carry wiring capacitance that the
    schematic does not have: 5.9 fF on A, 8.5 fF on B and 8.8 fF on RST_N. A and B rise on the
    small difference between two currents near the trip, so this capacitance adds directly to
    the delay. The first layout had 8.9 fF on A, 16.3 fF on B and 16.8 fF on RST_N and gave
    356 to 443 ns at typical. We put the A and B lines among their own devices, placed the trigger's rows
    side by side and moved RST_N's line 0.7 um away from VDDD. That halved the wiring on B and
    RST_N but gained only 15 to 30 ns at typical. Meeting all the trigger's nets in one channel
    gave 361 to 452 ns and dropped the charge per reset at 0 C to 485,529 e-, so it was reverted. About half
    of what is left on A and B is to the substrate (3.0 fF and 3.5 fF), from the gate bars and
    drain pads beside each device's own guard ring. The reset output pulse also widens from
    577 ns to 1,488 ns (``pixel_1n``, typical), because B has more to charge after each reset.
    The row is still missed. A trigger drawn compactly, without a ring around each device, or
    more current in the trigger stages would be needed.

Wells at the side edges
    In the pixel at 15 um by 45 um the row wells started 0.13 um inside the left edge and MP3's
    well ended at the right edge. Two columns placed side by side at a 15 um pitch would have
    broken the n-well spacing rules (NW.b, NW.b1). The pixel at 20 um keeps every well 0.9 um
    inside each edge.

Pixel at the column's pitch
    The 15 um by 45 um pixel was redrawn at 15 um by 20 um. Each potential has one well and one
    tap, the devices have no rings, the nMOS devices sit in the gap between two wells, and the
    caps lie over the devices. MP3 (0.3/16 um) did not fit in the VSTI well, which is about
    12 um tall beside the window, so it became two 0.3/8 um devices in series (MP3A and MP3B)
    on the same gate band as MLIM. On the schematic the dead time at slow, 0 C and VSTI 1.5 V
    was 250.5 ns against 250.4 ns before (``pixel_10n``). The wiring fell from 131 fF to 49 fF,
    and the extracted dead time from 302 to 622 ns to 153 to 315 ns (``pixel_10n``, every
    corner).

Dead time set by the wiring on A
    With 1.13 fF of wiring on A the extracted dead time at slow, 0 C and VSTI 1.5 V was
    315 ns. A hand run of that netlist without A's wiring gave 216 ns, and without the wiring of
    A, B, RST_N and VT together 217 ns, so A alone sets it. At the trip the first stage carries
    about 25 nA, and A rises on the difference between MP1's and MN1's currents. That
    difference grows with PD's slope, so the time to reach MN3's threshold goes with the square
    root of A's capacitance. A now runs straight up from MP1's drain to a poly strap under MN3
    and MNR, with MN1's drain beside it. That gave 0.84 fF on A and 290.5 ns (``pixel_10n``,
    slow, extracted). Typical now misses only at VSTI 1.5 V (219 ns at 0 C, 201 ns at 70 C),
    and fast is met (153 to 174 ns).

Dead time at slow, extracted attempts
    These hand runs change the sizes in the extracted netlist of the 20 um pixel. They give the
    dead time at slow, 0 C and VSTI 1.5 V (``pixel_10n``) and the power at fast, 70 C and VSTI
    1.8 V (``pixel_1n``). The first five rows used the netlist with 1.13 fF on A, and the rest
    the netlist with 0.84 fF.

    ==================================  ==============  ===========
    change                              dead time (ns)  power (nW)
    ==================================  ==============  ===========
    none, 1.13 fF on A                  314.5           47.0
    MN3 and MNR 1/0.45 um               372.0           47.3
    MP3A and MP3B 0.3/16 um             315.4           50.8
    MPR 1/16 um                         314.3           46.8
    MN1 1/2 um and MP1 0.6/5 um         314.1           50.5
    MP1 0.3/10 um                       391.8           41.0
    none, 0.84 fF on A                  290.5           46.8
    MLIM 1.5 um                         309.2           39.2
    MP1 0.3/3 um and MN1 0.5/3 um       277.0           49.7
    the same with MLIM 1.6 um           295.6           43.1
    ==================================  ==============  ===========

    Wider MN3 and MNR load A more than they speed up B. A weaker pull-up on B or on RST_N does
    not move the trip, which waits for A to reach MN3's threshold. In weak inversion a wider
    first stage carries the same limited current with the same transconductance. Only more
    limiter current or less capacitance on A shortens the trip, and the limiter current also
    sets the crowbar at fast. A 1.5 um limiter meets 40 nW at fast (39.2 nW) but lengthens the
    dead time at slow, and on the schematic it breaks conditions that are met now, so MLIM
    stays at 2 um. Without any wiring on A the dead time is still 216 ns, so the row at slow
    needs more than sizes and layout.

Gate vias shorted to the guard rings
    A via lifted 0.2 um above the gate bar of the 0.45 um devices touched the ring's top
    metal1, which the generator draws even with ``gtc 0``. LVS saw VSTI, VSS, VDDD and most
    inner nets as one net. The via now sits on the bar itself with a 0.2 um wide metal2 pad,
    which clears the stripes by 0.215 um.

Gate vias with no cut
    The narrow gate via was first painted as a 0.19 um square. Magic writes a via1 cut only
    into a painted area of at least 0.2 um, so the gates of eight devices were open in LVS.

Metal1 area on thin stripes
    On 0.3 um stripes the generator leaves 0.063 um2 of metal1 (M1.d needs 0.09, eight errors).
    The script grows the pad outwards and adds a 0.16 um strip towards the gate, which keeps
    0.18 um from both the gate bar and the gate via.

Rings too close together
    With 0.3 um between fixed boxes, the rings' metal1 and contacts of neighbouring devices were
    0.14 um apart (Cnt.b and M1.b, 63 errors). The gap is now 0.55 um. MRS then no longer fitted
    beside MLIM and MP3, so it moved to the row of MP1 and MBYP.

TopMetal1 short of the top-plate via
    The TopMetal1 strip from C1 ended 0.31 um past its TopVia1 (TV1.d needs 0.42 um). It now
    runs 0.49 um past it.

Notches between lanes and via pads
    Lanes 0.3 um wide left 0.13 um notches between the 0.4 um via pads at their ends (M3.b).
    The lanes are now as wide as the pads.

Thick-oxide notch between MRS and MN1
    With MRS at 1 um the thick-oxide shape that Magic grows around the devices left a notch
    between MRS and MN1 (TGO.e needs 0.86 um). A mask hint from y = 12.0 um closed it but left a
    0.84 um hole right of MRS. The pixel now sets a THKOX mask hint over x = 10.5 to 12.9 um
    and y = 11.0 to 14.2 um, which fills both. The strip reads the pixel's GDS with ``gds maskhints yes``, otherwise
    Magic grows the shape again without the hint and the notch comes back in each pixel.

Metal2 notches on short drops
    The RST_N drop from MNR to its lane and the PD jog from MRS over to MN1's gate were
    0.2 um wires between 0.3 um via pads, which left notches of 0.05 um (M2.b). Both are now
    0.3 um wide.

Metal4 stub past the VSS line
    The stub that joins the MIM plates to the VSS line was first drawn with the wire procedure,
    which extends a wire by half its width at each end. The 0.6 um wide stub therefore ended
    0.15 um from the VSTI line (M4.b). It is now a rectangle that ends at the VSS line's edge.

TopMetal1 overlap read as a narrow shape
    C1's top-plate strip overlapped the plate's TopMetal1 by only 0.14 um, and the deck
    reported that overlap as a 0.14 um wide shape (TM1.a). A second piece of TopMetal1 now
    overlaps the plate by 1.7 um along its lower edge.

Metal5 beside the next column's plate
    In the hand run of two strips side by side, the last RST track (position 15, right edge at
    14.87 um) was 0.23 um from C2's Metal5 plate in the next column. A wide Metal5 shape needs
    0.24 um (M5.e). C2 moved 0.03 um to the right, together with its top-plate island, which
    gives 0.26 um.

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

Settling at typical ends on the hold edge
    At typical the readout bench gives 2.50 us at 0 C and 2.51 us at 70 C for the rising step
    (``readout``, extracted pixel), against 2 us. The output is within 2 mV of its level before
    the hold edge about 1 us after the select edge, but the hold edge steps it up by 1.3 mV and
    the row's release by another 0.6 mV. Measured against the value held at the end of the
    slot, the last crossing of the 2 mV band is therefore the hold edge. ``hold_track`` gives a
    pedestal of 1.75 mV at 2.7 V and -1.88 mV at 1.3 V at typical. The row is specified at slow,
    where it is met, so nothing is changed yet. A smaller pedestal needs a change to the switch,
    which is an open item.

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
    a reset at 3.0 ms with "timestep too small". The bench then reran the column deck with steps
    of up to 20 ns when that happened, estimated from the 1 ms slice at about 45 minutes. That
    rerun is gone since the run paces its steps around each reset (see "Large steps stop the
    whole column at a trip").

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

Large steps stop the whole column at a trip
    With steps of up to 1 us the whole column stopped with "timestep too small" as a pixel neared
    its trip, and ngspice named a bench photodiode (for example ``d.xd0.douter``). The photodiode is
    not the cause. With every kit junction replaced by a linear 18 fF capacitor, a 60 us slice at
    typical with steps of up to 500 ns stopped at the first bright trip just the same, with no
    device named (hand runs, schematic). Earlier, a 40 us slice without the junction's
    capacitance-only diodes had run to its end, and the long run on the 18 fF stand-in had stopped
    at 9.9 us.

    The stop comes from the way ngspice retries a step. A step that jumps across a trip fails to
    converge, and ngspice tries it again at an eighth of its length. The built-in devices start each
    retry from their own prediction, but the PSP transistors, which are loaded through OSDI, start
    from the last Newton iterate of the failed attempt, in which the trigger has already flipped.
    Every retry then fails down to steps of 1e-18 s. The diode is named only because the built-in
    devices report the last one that failed its convergence test, and the PSP transistors report
    nothing. An ``itl4`` of 100 or trapezoidal integration did not help. An ``abstol`` of 1 nA
    carried the 60 us slice at 1 us, which shows that the retries fail on current tolerances, but it
    would loosen every solution in the run, so it is not used.

    Steps short enough to resolve the trip seldom fail. In the 60 us slice at typical, largest steps
    of 50, 100 and 200 ns passed, and 300 ns, 500 ns and 1 us stopped. Pixels at 158 pA and below
    passed their first trips with steps of up to 2 us, and those at 630 pA stopped (hand slices,
    schematic). In whole runs, though, the 100 pA pixel stopped at 1.01 ms with 2 us steps, and with
    a breakpoint every 400 ns around the dim pixels' resets the 63 pA pixel still stopped at 3.21 ms
    with steps of 50 to 100 ns. ngspice's default ``chgtol`` of 1e-14 C is more than the trigger's
    nodes carry, so the truncation error does not shorten the steps while the trigger flips.

    The long run now takes steps of up to 2 us with ``chgtol`` at 1e-15 C. A pacing source in the
    bench, a PWL source driving its own resistor, puts a breakpoint every 160 ns around each
    predicted reset of a pixel above 200 pA and over the frame, and every 400 ns around the resets
    of dimmer pixels. After a breakpoint ngspice takes a tenth of the next interval as its step and
    then doubles it, so the steps stay below 64 ns and 160 ns in those windows. A window opens 2 us
    plus 2% of the predicted time before the reset, and earlier still by the time the pixel takes to
    fall 4 mV (twice the gap between the calibrated and the swept threshold), because a pixel that
    is not read before the frame fires without the read kick that the calibration holds. It closes 1
    us plus 0.5% of the predicted time after the reset. In the whole run the resets landed from 96
    us early (the 10 pA pixel's second reset, 0.9%) to 0.5 us late (the 10 nA pixel's third), inside
    windows of 2.24 ms in all.

    The run passed on its first attempt with 68,206 accepted steps, 10,746 rejected and 505 s of
    analysis (``column_long``, typical, schematic pixel), against 264,405 steps and 1,578 s at 50
    ns. A second run took the same steps in 540 s on a busier machine. The frame alone takes about
    18,700 of those steps, and leaving it unpaced saved only 1,900 of them with the same reads. With
    1% instead of 2% the run took 59,790 steps and 477 s, but the 10 pA pixel's second reset then
    used 64% of its window's lead, so the windows stay at 2%. The bench prints how much of the run
    is paced and every reset that fell outside a window, and a stop fails the run, since no rerun
    fits in its 15 minutes.

    ``pixel_swing`` stopped in the same way in mismatch sample 14, during a trip at 115.6 us with 20
    ns steps. With ``chgtol`` at 1e-15 C the truncation error follows the trip, and all 20 samples
    run, with a swing sigma of 10.6 mV (typical, schematic).

Select edge pulls the column line below its range at slow
    At slow the column line sits at VDD between rows, and the select edge pulls it down through the
    selected follower to about 0.9 V before the load brings it back to about 1.8 V. The selected PD
    stalls for about half a microsecond meanwhile, so a bright pixel that trips during its read
    fires 0.55 to 0.79 us later than its ramp alone gives, against about 50 ns earlier at typical
    (``column_guard``, schematic). A bench that aims a reset at a read must take that from a run
    with the hold switch and follower on the line. The guard bench runs five aim pixels on such a
    line first, and corrects its presets by what they show.

Column with the drawn pixel
    With the drawn pixel in the column configuration, the short run at slow stopped with a time
    reversal in the Icarus shim of the co-simulated sequencer, and the guard bench at typical
    aimed two of its swept pixels 3.7 us early. Both causes are described below ("Icarus shim
    asked for an earlier time" and "Guard bench with the drawn pixel"). Once they were mended the
    column's benches moved to the drawn pixel, which is now at the column's pitch, so every column
    figure comes from the extracted pixel.

Read bench too short for the drawn pixel
    ``pixel_read`` ran 2.5 ms, which held 21 resets on the schematic. The extracted pixel holds
    about 15% more charge a reset, and at fast only 19 resets fitted. The run is now 3.2 ms.

Guard bench with the drawn pixel
    With the extracted pixel in the column, the drawn pixel's reset pulse is 1.4 us long at typical
    and 1.9 us at slow, against 0.5 us on the schematic. A swept row that resets just after its hold
    edge then still holds RST high at its repeat's select edge, so the guard withholds VALID a second
    time and the row is read three times (``column_guard``, typical). The bench had planned two
    reads, so every later swept row was aimed one slot early and landed 3.7 us before its hold edge.
    Its light also went off in the middle of a select window, and that read was flagged 16.6 mV
    below the settled column. The read was right. The settled column is fitted through reads of
    pixels that ramp at 10 nA, and the column's output lags such a pixel by about 120 ns, which is
    16.6 mV of PD. The bench now takes the longest reset pulse from its aim pixels, expects a
    further repeat while a pulse is high at a repeat's select edge, keeps each swept light on until
    after that row's last read, and moves an aim by up to 50 ns where a pulse would end within 50 ns
    of a select edge. The aim at the window's end (0.25 us) goes last, because either verdict is
    right there. With these changes wrong_kept was 0 at typical (9 repeats) and slow (13 repeats)
    on the extracted 15 um by 43 um pixel.

Icarus shim asked for an earlier time
    With the drawn pixel the short run at slow stopped once with "time reversal (28.751311 us to
    28.75128982 us) in Icarus Shim VPI". After a rejected step ngspice asked the co-simulated
    sequencer for a time 21 ps before the one it had reached. The shim reports this and waits for
    ngspice to catch up, and the run went on to its end. The bench now counts these reports, prints
    them, and fails only on a step back of 1 ns or more, twice the sequencer's clock-to-output
    delay in the deck. A first limit of 0.1 ns failed the guard run at fast in CI, where ngspice
    stepped back 287 ps. The short run then passed at slow with
    16 rows read (extracted pixel, 464 s of analysis).

Calibration stopped on the drawn pixel
    With the pixel at the column's pitch in the column, the calibration deck stopped at typical
    with "timestep too small" at 276 us, naming the swept bench photodiode, with steps of up to
    0.2 us. It is the same stop as in the long run ("Large steps stop the whole column at a
    trip"), and the same setting mends it: with ``chgtol`` at 1 fC the calibration runs through,
    and the long run then passed on the extracted pixel with 69,570 accepted steps and 730 s of
    analysis while three other benches shared the machine (``column_long``, typical).

Benches that share the machine with the long run
    In CI every configuration runs at once, and the long run's bench limit of 15 minutes is the
    tightest. ``pixel_read`` now runs three of its nine phases at a time, which takes one corner
    from about 17 minutes to about 7 (990 s of analysis at fast on the extracted pixel), and both
    ``pixel_read`` and the short and guard runs of the column lower their own priority, so that
    the long run keeps a core to itself. CI also runs every configuration but the column's at a
    lower priority. A first CI run without these settings stopped the long run at its limit of
    15 minutes, because it had shared the machine with over twenty other simulations.

    Once the column's benches took the drawn pixel, ``pixel_1n``, ``pixel_10n`` and
    ``pixel_read`` in ``signoff/pixel_strip.toml`` simulated exactly the netlist that the
    column's own runs of them simulate, which doubled the most expensive bench. The strip's
    configuration therefore keeps only its DRC, LVS and ``strip_reset``, and the pixel's rows are
    judged once, in ``signoff/column.toml``.

    In the next CI run one phase of ``pixel_read`` at typical stopped at 0.1 us, and the bench
    ran the other eight again at 20 ns so that every phase took the same step. That took 12 more
    minutes and ended less than four minutes inside the bench's limit. With chgtol at 0.1 fC
    the 20-reset total of one phase had moved by 16 e- between steps of 0.1 us and 10 ns (see
    "Read spread moved with the time step"), so only the phase that stopped runs again now, and
    the bench prints which phases took smaller steps. That is not enough on the drawn pixel. In
    the following CI run the same phase stopped, ran again alone at 20 ns, and the read spread
    at typical came out at 2,309 e-, against 1,714 e- with every phase at 20 ns. The figure
    therefore still moves by about 600 e- with the step of one phase, and the bench needs
    breakpoints around each trip, as the long run has, before its phases can take one step at
    an acceptable cost.

Readout operating point at slow and 70 C
    With the drawn pixel in the column, the readout bench's operating point failed at slow and
    70 C, and only ngspice's transient fallback found it, which the bench does not accept. The
    fallback showed the reference's node ``pc`` at 1.17 V against its guess of 1.50 V, the
    typical level. The guess now follows VDD like the others (VDD less 1.8 V), and the operating
    point converges at both temperatures, with settling of 1.14 us at 0 C and 1.24 us at 70 C
    (hand runs of the CI decks, extracted pixel).

Readout operating point after the schematics were redrawn
    When the leaf schematics were redrawn, two of the pixel's internal nets (VT and B_PULLUP)
    lost their labels and came out as net1 and net2. The extracted pixel takes its net names from
    the schematic, so its wiring capacitors were listed in another order, and the readout
    bench's operating point at slow and 70 C failed again in CI, with the same devices on the
    same nets. The labels are back, and the bench now allows 1,000 Newton iterations for the
    direct solve. With the reordered netlist that solve converges without gmin or source
    stepping and gives the same settling, 1.24 us (hand run of the CI deck, extracted pixel).

Read bench at the default gmin
    ``pixel_read.sp`` was written with ngspice's default gmin of 1e-12 S, where every other pixel
    deck sets 1e-15 S. That conductance across each junction at PD adds a few picoamperes at
    1 nA, so the periods differed from the model bench's by 0.5 to 1% and moved the beat of
    the trips against the 64 us reads. With 1e-15 S the read spread is 1,174 e- at typical and
    3,098 e- at slow, against 1,973 e- and 6,809 e- before (``pixel_read``, extracted pixel).

Open RST tracks made the whole column six times slower
    With the redrawn pixel in the column, the short, guard and long runs of the column all ran
    past their bench limits in CI and in a hand run of ``signoff run``. The first 5 us of the
    short run at typical took 61.6 s of transient analysis for 793 accepted steps, 45.3 s of
    them in factoring the matrix. The fifteen RST tracks that pass through each drawn pixel came
    out of the extraction as nets of their own with nothing but coupling capacitors on them, so
    the column deck held 240 such open nodes. With the same tracks tied to VSS the same 5 us
    took 10.7 s, and with each joined to the RST line that it carries 12.3 s, both with the same
    793 accepted steps (hand runs of the CI deck at typical). The tracks are now ports of the
    pixel and of the strip (``TRK0`` to ``TRK14``), ``spice/column.spice`` joins each to its RST
    line, and the single-pixel decks tie them to VSS, where the other pixels' RST lines idle.
    The joined tracks couple each RST line into every pixel below it, and the whole-column deck
    now uses ngspice's KLU solver, which took the same 5 us in 9.2 s against 12.3 s (792 against
    793 accepted steps, hand runs at typical).

Calibration reset cut short at fast
    With the redrawn pixel the short run at fast stopped before simulating the column: "row 0
    would reset before its hold edge". The calibration deck ran with steps of up to 0.2 us, and
    at fast its pixel's 10 ns pull of PD to VSTI was cut short, so the calibration took a reset
    level of 0.950 V and a swing of 248,890 e- (CI run). The guard run at fast went on with that
    calibration. The calibration deck now takes steps of up to 20 ns, and the bench refuses a
    calibration whose reset stays more than 0.1 V below VSTI.

Dim rows reset outside their paced windows
    In CI the long run on the redrawn pixel stopped with "timestep too small" at 8.41 ms, and in
    hand runs at 5.78 ms and 11.04 ms, each time as row 12 (40 pA) reset with steps that had
    grown to 0.6 to 1.3 us. Its resets came at 3.135, 5.772, 8.409 and 11.042 ms, a period of
    2.6365 ms, against 2.6209 ms from the calibration, so each one fell just after its window
    closed (5.7715 and 8.4055 ms), whose late side was 1 us plus 0.5% of the time to the reset.
    Halving the dim rows' pacing (200 ns) only moved the stop to 11.04 ms, and tying the pixels'
    tracks to VSS did not mend it either (stop at 5.78 ms). With a late side of 1.5% the run
    passed, but took 75,942 accepted steps and 819 s of analysis on a quiet machine, too close to
    the bench's limit of 15 minutes for CI. Every reset of that run against its prediction: the
    first resets came up to 1.85% early, the later ones up to 0.57% early (bright rows) or 0.56%
    late (dim rows). So a window now opens 2% of the time to the first reset plus 1% of the
    periods after it early, and closes 0.8% of the time to it late.

CI's length set by the read bench at fast
    In a CI run of the redrawn pixel the spec stage took 1,330 s and the whole run 1,827 s, over
    the 30 minutes that CI has. ``pixel_read`` at fast ended last: nine phases three at a time,
    and three of them ran again at 20 ns after 0.1 us steps cut a reset short (2,498 s of
    analysis). Five phases at a time, so that the nine take two rounds, was tried in the next CI
    run: the long run then gave no result within its limit of 15 minutes (it had passed in 728.8 s
    of analysis with three). The read bench is back at three phases at a time; the long run's
    margin and CI's length stay open (long-run-time).

Sequencer logic
---------------

Stock flow ran out of hold buffers
    The first run of ``flow/seq_flow.py`` stopped in clock tree synthesis with RSZ-0060: the
    hold repair had inserted 103 buffers, its limit, and 31 endpoints still missed hold by up
    to 0.8 ns. The SDC's clock uncertainty of 1 ns applied to hold as well as setup, and with
    the 0.1 ns hold margin every register-to-register path needed more than a nanosecond of
    delay. The uncertainty is now 0.5 ns on setup alone. The flow then finished with no routing
    violations, a worst setup slack of 149.39 ns (slow) and a worst hold slack of 0.186 ns
    (fast), both with the 5% derate (``seq_flow``).

Read disturbance of the pixel model
    The first version of ``seq_bench`` required every kept read to give the pixel's charge
    within 2,000 e-, and 818 checks failed with the sequencer unchanged. Clean reads were off
    by up to 4,900 e-, and reads taken 2.5 to 3.5 us after a reset by up to 9,190 e-, always
    with PD higher than the photocurrent alone would leave it. The model couples the source's
    pull-up during a read into PD (``source_couple``), and after a reset the source has further
    to rise. The guard cannot remove this, so the tolerance is 15,000 e-, which still catches
    the window closed at the digital hold edge. With the model's second version the worst
    errors are 5,499 e- on clean reads and 9,524 e- on any kept read, and the planted fault
    leaves kept reads 69,100 to 114,500 e- off.

Reset pulses shorter than the bench's delay were lost
    With the redrawn pixel's typical fit, ``seq_bench`` counted no reset at all (0 clean reads,
    0 repeats, 251 late trips) with ``reset_time`` at 11 ns, and passed with 24 ns. The bench
    delayed the model's reset onto PIXRST with an intra-assignment delay of 20 ns, and in
    Verilator the falling edge of a pulse shorter than that delay cancelled its rising edge.
    Each edge is now delayed on its own, and the bench passes on the new fit with 0 late trips
    (``seq_bench``, hand run). A PIXRST as wide as the pixel's RST line (925 ns at typical) was
    tried too: a trip that lands a few ns from its aim near the point where its pulse meets the
    select edge then repeats a row that the plan did not expect, the following rows' trips land a
    slot off, and 25 to 44 trips came late, so that bench was not kept (guard-select-edge).

Pixel model
-----------

Model period 3.2% short
    The first fit took the reset level from PD's peak after the second reset at 10 nA, 1.650 V at
    typical, and the model's periods came out 3.2%, 4.1% and 2.9% short at 1 nA, 10 nA and
    100 pA (``model``, typical, extracted pixel). At 1 nA PD goes on rising for 0.6 us after the
    release, from 1.650 V to 1.662 V, while RST_N climbs back to VDD and couples into PD through
    the reset switch, and it barely falls for about 2 us. A 10 nA ramp hides this. The reset level
    is now carried back to the release from the ramp's charge 4 us later (1.693 V), and the errors
    are 0.67%, 0.33% and 0.94%.

C(V) from operating points near the threshold
    C(V) was first taken from ``.ac`` at ten operating points of a forced PD. The point 20 mV above
    the static threshold, and then even the one 50 mV above it, settled on the trigger's switched
    branch, where the reset switch conducts and the forced source sank 21 uA. A downward DC sweep
    now gives the leakage, and C(V) comes from the current of a forced ramp in the 10 nA
    transient, both of which follow the idle branch down to 10 mV above the threshold.

Model lost trips with long steps
    The noise runs let the model take steps of 0.5 us. A select edge could move PD to just above
    the threshold while the main loop still waited for its next step, and the main loop then took
    the trip and the release at the same instant. The pulse on ``rst`` had no width, so the
    testbench missed the reset and a frame seemed one reset short. At typical this gave an SNR of
    40 dB that was not the pixel's (``model``, typical). A second process now takes the steps that a
    select edge makes necessary before the main loop's next one, and no period of a 1 s run is
    longer than 115 us.

Model read spread below the transistors'
    The model's ``read_spread_e`` was 216 to 762 e- against 2,292 to 6,820 e- from ``pixel_read`` on
    the extracted pixel. In ``pixel_read`` at 68 us (typical, extracted) a reset 0.15 us before a
    read starts makes the next ramp 1.17 us short, and a read that covers a trip delays it and makes
    the next ramp 0.56 us short. The source's relaxation is not the cause. After every read SRC
    settles to PD plus 0.334 V within 20 us, in the transistors and the model alike, and stays there
    while the follower drags it down with PD. The cause is the reset switch. RST_N climbs back
    slowly, so the switch still holds PD when the column lifts SRC by about 1 V just after a reset.
    PD misses that kick but pays back the relaxation after the read, and the ramp is short. The
    model let go of PD at its 25 ns release and took the kick. It now holds PD for ``reset_hold``
    after the start of a reset, fitted on a read that covers a trip in the bench's own transistor
    run. The covered ramp comes out 0.58 us short against 0.56 us (``model``, typical, extracted),
    and ``read_spread_e`` is 1,381, 1,145 and 613 e- at typical, slow and fast, against 1,973 e- from a
    rerun of ``pixel_read`` at typical and 6,820 and 2,292 e- at slow and fast.

Reset hold taken from PD's peak
    The first fit took the hold from PD's peak after each reset at 1 nA, 0.61 us at typical. The
    model's ``read_spread_e`` came to 2,639 e-, but the covered ramp was 0.92 us short against
    0.56 us on the transistors (``model``, typical, extracted), so the model took up too much of
    the kick. PD goes on rising after the switch has stopped holding it against a fast change. The
    hold is now fitted on the covered reset itself: only the part of SRC's rise after the hold,
    times C_c, may reach PD, and it must match PD's move against the unread run. This gives
    0.12 us at typical, 0.14 us at slow and 0.13 us at fast.

Reset hold past the source's whole rise
    With the planted fault short_trigger_input, the model bench stopped at slow: PD ended 0.27 mV
    below the unread run, where the fit expected a rise, and the fit raised an error instead of a
    hold. A move below the unread run means that none of SRC's rise reached PD, so the switch held
    it to the end of the rise; the fit now returns that time, and refuses a move below by more
    than a quarter of what the whole rise would couple. The fault then gives 57.54 dB at typical
    and 63.8 dB at slow and fails ``effective_snr`` (``model``, hand run on a copy with the patch).

Read spread that the model still misses
    At slow ``pixel_read`` gives a period of 96.46 us, close to one and a half read periods, so its
    trips walk through the read window by only 0.46 us every two ramps. The read at 52 us meets six
    trips in a row and its total is 35,274 e- below the unread one, against about 14,500 e- at the
    other phases. The model's period is 0.9% longer and misses that run of trips. With its current
    set to give the period of ``pixel_read``, the model's spread is 1,446 e- at slow, 705 e- at
    typical and 2,220 e- at fast (hand runs on the bench's parameter files). The model also lacks
    the transistors' loss of about 480 e- a read at slow (``read_gain_pct`` of -0.145% against
    0.002%), and a read that covers a trip delays it by 0.86 us on the transistors against 0.37 us
    on the model at slow. Both are open.

Jump of SRC at the select edge
    In ``pixel_read`` SRC reaches PD plus 0.95 V within 50 ns of the select edge, because the idle
    column sits near VDD and shares its charge into SRC. A model that lifted SRC at once raised
    ``read_spread_e`` from 1,381 to 1,692 e- at typical, but the kick at the select edge then pushed
    back every crossing that would have come in the first 70 ns or so after it. With the trigger's
    172 ns delay, ``seq_bench`` found no trip swept from -2,331 to -2,260 ns of the hold edge, 170 to
    240 ns after the select edge, and failed. The level of the column before a read
    depends on the row read before it, which a pixel model does not know, so the model keeps the
    settling with tau_read, and ``seq_bench`` gives failures = 0 again.

Model's period on a beat with the reads
    On the redrawn pixel the model's SNR at typical was 63.79 dB, below its limit, with a total of
    8,620 e- against 5,880 e- from its parts. Its period at 1 nA was 106.87 us, 1.15% longer than
    the transistors' 105.66 us and almost exactly 5/3 of the 64 us read period, so in the model a
    reset kept landing at the start of a read: in one phase of ``read_spread_e`` six of twenty
    resets did, and that phase lost 22,912 e-. The transistors, 0.95% off that ratio, met it once
    a run. The cause was the reset level, taken from the 10 nA ramp 4 us after the release: the
    reset switch goes on supplying the light for about 0.2 us after the trip, and at 10 nA that
    charge lifted the fitted level by 26 mV above what a 1 nA ramp shows. The model now keeps PD
    where the reset left it for ``light_hold`` after the trip, and takes ``light_hold`` and the
    level together from the charge of the 10 nA and 100 pA ramps 4 us after their trips, so the
    1 nA period stays a prediction: -0.55% at typical, -0.23% at slow and -0.71% at fast. Its RST
    output now stays high until then, which is what ``seq_bench`` takes as the start of a ramp;
    with RST falling at the 10 ns release the bench counted 0.2 us of light that PD never saw and
    failed 9 kept reads of the 10 nA row (worst 16,661 e- against 15,000 e-), and with it falling
    at ``light_hold`` it has no failures (worst 10,847 e-). The SNR is 67.43 dB at typical,
    68.38 dB at slow and 66.91 dB at fast (``model``, hand runs of ``signoff sim``, extracted
    pixel). The beat itself is real: ``benches/pixel_read.py 0.9905e-9``, at the light where the
    transistors' period is 5/3 of the read period, gives a read spread of 5,305 e- (typical, hand
    run), and the model near its own 5/3 light gives 3,116 to 5,149 e-. ``benches/model_sweep.py``
    takes the model's SNR over 0.950 to 1.050 nA, and it falls to 64.07 dB at 0.984 nA at typical;
    on the parameters fitted after the VLIM leg was redrawn (CI run of commit d52451e) the same
    sweep gave 63.89 dB there. With the timed reset gate its lowest is 67.79 dB at typical,
    69.08 dB at slow and 66.93 dB at fast (hand runs on the parameters fitted in the CI run of
    commit f467117).

Read bench ran on past its last reset
    ``pixel_read`` ran 3.2 ms, while 21 resets at 1 nA on the redrawn pixel end at 2.41 ms at fast,
    the longest period, and at 1.85 ms at slow. The run now ends at 2.7 ms, which cuts its cost by
    about a sixth at every corner and leaves 12% spare at fast. At fast three of the nine runs cut
    a reset short with steps of up to 0.1 us and ran again at 20 ns, which took 162,000 steps a run
    against 56,000. They now run again at 50 ns first, which resets fully in all three with 82,000
    steps a run: the bench took 707,560 steps against 946,879, and its spread at fast moved from
    5,045 to 4,961 e- (hand runs of ``signoff sim``).

Read bench at fast ran most phases twice
    In the CI runs of commits 4bed67a and d52451e five of the nine phases of ``pixel_read`` at fast
    had a reset cut short by 0.1 us steps and ran again at 50 ns. The fast corner then ended about
    five minutes after every other bench, and the whole CI run took 2,095 s on a slow host (limit
    30 minutes). At fast every phase now starts at 50 ns: 719,604 steps and 1,032 s of analysis
    instead of 895,030 steps and 2,133 to 2,660 s, 6.1 minutes on a quiet machine, and the phases
    share one step. The read spread at fast is 4,977 e- against 4,947 e- with mixed steps (hand run
    of ``signoff sim``, and the CI run of commit efff5d5). In that CI run the fast corner took
    2,059 s of analysis for the same steps and still ended last, about 3.5 minutes after the
    guard runs; the whole run took 1,890 s.

Long run's windows from one light's curve
    The long run's windows were set from the 2 nA calibration pixel's curve plus its dead time. In
    the long run at typical the later periods of every row came from 2.5% shorter (10 nA) to 0.7%
    longer (250 pA) than that predicts: a period is a fixed time plus a charge a little larger than
    the curve's, and the curve at one light can't tell the two apart. The calibration deck now has
    a 10 nA pixel too, and the periods at 2 and 10 nA give both: 282 ns plus 1.0108 of the curve's
    charge at typical. Carried over the resets of that run, every reset then came early or on
    time, so a window's late side is now 1 us plus 0.2% of the time to the reset, against 0.8%,
    and its early side is unchanged. The next long run paced 1,382 us of the run against 1,856 us
    and took 57,669 accepted steps against 63,433, in 553.2 s of analysis (typical, hand run of
    ``signoff sim`` beside one other run), and 623.1 s in the CI run of commit 6073932 in a fresh
    clone, whose whole run took 1,382 s. Every reset fell inside its window; the nearest to a
    window's end came 3.5 us before it closed, and the nearest to its start 8.7 us after it
    opened.

Dim rows reset more often than the long run needs
    Each dim row's light stayed on until the 10 pA row's second reset, so the 40 pA and 25 pA rows
    reset five and three times, against the two that the long run means a dim row to show, and
    their later windows, each some 50 to 120 us of short steps, cost about 5,000 steps. Each dim
    row's light now goes off 1.15 periods after its first reset. The long run then paced 1,013 us
    and took 52,370 accepted steps and 610.7 s of analysis (typical, hand run of ``signoff sim``),
    with every row's train clean and both resets of the 10 pA row. In the CI runs before this,
    with the machine slower, the same 57,669 steps had taken 798.4 s and 827.7 s of analysis, the
    latter ending 900 s after the run started, at its bench limit.

Long run at its limit on a busy machine
    In two CI runs of commit 2b92955 in a fresh clone, the long run did not finish within its 15
    minutes, where the same 53,258 steps had taken 655.9 to 763.7 s of analysis before. The
    cost of a step is the transistors' evaluation (603 s of 747 s in one run), and it grows by up
    to half when the other benches share the machine, so the steps had to come down. Of the
    53,258, the frame took 18,490, and of those the clock took about 20 at each of its 296 edges:
    a pulse source's edges are breakpoints, after which ngspice restarts from a tenth of the next
    interval, and the ramp's second corner comes a few picoseconds after the first. The quiet spans
    took 6,465 steps of 2 us.

    CLK, RST_N and START now come from a digital source through standard-cell outputs, whose edges
    set no breakpoints of that kind. Driving the sequencer straight from the digital source failed:
    ngspice hands a digital event to the co-simulated sequencer as soon as a step reaches past it,
    and when that step is rejected it asks the sequencer for a time up to 11.8 ns earlier (short
    run, typical, three times in the first 14 us), which the bench refuses above 1 ns. Through the
    cell outputs the sequencer sees each edge where an analog step crosses its input threshold, as
    before. The long run now also takes steps of up to 5 us in the quiet spans, each bright row
    shows two periods instead of three, and the frame, in which every light is off, is no longer
    paced. It took 38,089 accepted steps and 619.1 s of analysis beside three other runs (typical,
    hand run of ``signoff sim``, schematic sample-and-hold, follower and level shifters), with every
    train clean, both resets of the 10 pA row and every row read correctly. The short run at typical
    took 16,828 steps against 20,353, with every read within 0.2 mV of the CI run of commit efff5d5.

Long run over its limit with the timed reset gate
    In the CI run of commit f467117 the long run did not finish within its 15 minutes. The
    calibration deck's 10 nA pixel reset through the whole 100 us, at some 450 steps a reset,
    though only its first four resets are used; its light now goes off at 60 us, and the
    calibration took 40 s instead of 60 s. The frame then began 2 us earlier, a long step landed
    on the sequencer clock's first edges and the hold strobe never fell (long run at typical, hand
    run of ``signoff sim``), so the clock's start is now met with short steps, as a reset is. That
    run passed with 42,281 accepted steps and 651.5 s of analysis. With the dim rows' resets paced
    at 0.8 us instead of 0.4 us it took 38,702 steps and 566.9 s (hand run on a quiet machine),
    with every train clean, both resets of the 10 pA row and every row read correctly.

Model period run stopped at fast
    In the same CI run the planted fault ``short_trigger_input`` gave no effective SNR at fast: the
    ``model`` bench's 100 pA period run stopped with "timestep too small" at 1.35 ms on steps of up
    to 0.1 us, at the release of a reset. A period run that stops is now made again with steps of
    up to 20 ns (100 pA) or 10 ns (1 nA).

Guard run stopped at a hold edge
    In the CI run of commit 0209b4e the guard run at fast stopped with "timestep too small" at
    96.77 us on steps of up to 20 ns, as the 39.8 pA pixel began its trip 50 ns after a hold
    edge. The calibration had moved the run's aims by about 1 ns against the run of commit
    f467117, which passed. A short or guard run that stops is now made again with steps of up to
    10 ns; the guard run at fast then passed with 26,418 accepted steps and 455.0 s of analysis,
    after 18,034 steps and 305.4 s of the stopped run, with no wrong kept read and 7 repeats (hand
    run of ``signoff sim``).

Hold capacitor's planted slip out of the column's reach
    Once the column's benches simulated the drawn sample-and-hold, the planted fault
    ``hold_cap_decimal``, which widens the hold MIM tenfold in the schematic, no longer moved
    ``column_settling`` (CI run of commit 10ec282). The same slip can't be drawn as written,
    because the kit's MIM generator draws at most 30 um: a 30 um plate, 2.3 times the capacitance,
    gave 1.38 and 1.50 us against 1.03 and 1.15 us (hand run of ``readout`` at slow on a copy).
    The fault stays in as a listed miss, and the drawn block has its own, ``swapped_hold_strobes``,
    which exchanges SH and SH_N in the layout's labels and the schematic's pins alike. LVS still
    matches, and the settling went to 3.60 and 3.89 us (hand run of ``readout`` at slow on a copy).
