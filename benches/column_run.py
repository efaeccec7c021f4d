#!/usr/bin/env python3
"""Whole-column bench: calibrate one pixel, preset the column from it, run the column, judge it.

ngspice can't rerun a deck that holds the sequencer's d_cosim, so the threshold and discharge
curve that the presets need come from a calibration deck run first at the same corner. The guard
run sweeps bright pixels' resets across their own hold edges and judges every kept read.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import pulses, reads, runlog, trains, waves  # noqa: E402
from measure.spice import deck_body, ngspice, ngspice_steps  # noqa: E402
from measure.waves import MeasurementError  # noqa: E402

ROWS = 16
LIGHT = [10e-9 * 10 ** (-0.2 * row) for row in range(ROWS)]  # row 0 brightest, 10 nA down to 10 pA
CLOCK = 500e-9
SLOT = 8 * CLOCK
HOLD = 5 * CLOCK
FRAME = ROWS * SLOT
CALIBRATION_LIGHT = 2e-9  # A, light_cal in benches/column_trip.sp
BRIGHT_LIGHT = 10e-9  # A, light_bright in benches/column_trip.sp
SLOW_LIGHT = 10e-12  # A, islow in benches/column_trip.sp
FIRE_AFTER_HOLD = 2e-6  # s, aim of a preset pixel's reset after its own hold edge
PREDICTION = 0.15  # share of a period by which a predicted reset may miss
EARLY = 0.5e-3  # s, first reset of a dim pixel in the long run
DIM_PERIOD = 2e-3  # s, longer periods are dim pixels in the long run
BRIGHT_PERIODS = 2  # periods that a bright pixel shows in the long run
SWEEP_CURRENT = 1e-7  # A through the swept PD once the reset switch is on
FULL_RESET = 0.1  # V below VSTI that the calibration pixel's reset must reach
SLOW_SELECT = (10e-6, 13e-6)  # s, the 10 pA calibration pixel's select pulse in benches/column_trip.sp

# Guard run: rows 0 to 8 at 10 nA, each aimed to reset at its own offset from its hold edge. The
# aim at 0.4 us lies past the range, so that one reset comes after the capture window at every
# corner. The last swept row lands at the window's end, where either verdict is right, so it comes
# last and only the dim rows' slots move with it.
GUARD_LIGHT = 10e-9
GUARD_OFFSETS = (-1.0e-6, -0.6e-6, -0.3e-6, -0.15e-6, -0.05e-6, 0.05e-6, 0.15e-6, 0.4e-6, 0.25e-6)
GUARD_RANGE = (-1.0e-6, 0.3e-6)  # s, offsets that the sweep must cover
GUARD_PHASES = 6  # least number of swept rows that land in that range
REPEAT_AIM = 0.3e-6  # s, rows aimed earlier than this are expected to be read again
PULSE_MARGIN = 0.05e-6  # s, least gap between a reset pulse's end and a repeat's select edge
LIGHT_EDGE = 0.1e-6  # s, rise of a light that steps on
RESET_PULSE = (0.1e-6, 0.5e-6)  # s, RST_N low at the sequencer
START_PULSE = (-0.3e-6, 0.2e-6)  # s from the frame's start, START high

SHORT_STEP = 20e-9  # s, largest time step of the short and guard runs
# A trip that starts as the hold strobe falls can stop a run at SHORT_STEP with "timestep too
# small" (guard run at fast); such a run is made again with steps of up to SHORT_RETRY.
SHORT_RETRY = 10e-9  # s
STEP_ASIDE = 10  # niceness of the runs other than the long one

# Long run: steps of up to LONG_STEP across the quiet spans and short steps around every predicted
# reset. ngspice's PSP devices start a rejected time step again from the failed Newton iterate, so a
# step that jumps across a trip is cut down to nothing and the run stops.
LONG_STEP = 5e-6  # s
BRIGHT_PACE = 160e-9  # s between pacing corners around a bright pixel's reset; steps stay below 0.4 of it
DIM_PACE = 800e-9  # s, the same for pixels at or below DIM_LIGHT
DIM_LIGHT = 200e-12  # A
# Shares of the time to a predicted reset by which its window opens early and closes late. On the
# redrawn pixel at typical the first resets came up to 1.85% early (row 0) and the later ones up to
# 0.57% early (row 11) or 0.56% late (row 12, whose reset at 5.77 ms fell outside a late side of
# 0.5%), so the early side takes PACE_SPREAD of the time to the first reset and PACE_REPEAT of
# the periods after it, and the late side PACE_LATE of the whole time.
PACE_LEAD = 2e-6  # s before a predicted reset, plus the early shares
PACE_SPREAD = 0.02
PACE_REPEAT = 0.01
PACE_TRAIL = 1e-6  # s after it, plus PACE_LATE of the time to it
PACE_LATE = 0.002

# ngspice's default of 1e-14 C is more than the trigger's nodes carry, so without this the
# truncation error does not shorten the steps across a trip.
LONG_CHGTOL = 1e-15  # C

# The reference has a zero-current state too, and at slow the column's operating point falls into
# it, so the column starts from the reference's nodes as the calibration run found them.
BIAS_NODES = ("vbp", "vbn", "vlim", "vrp", "xbias.pa", "xbias.pc", "xbias.pn", "xbias.nc", "xbias.ng", "xbias.nb", "xbias.rs", "xbias.su")

# A PD preset inside the trigger's hysteresis has two operating points; these pin the idle one.
IDLE = {"a": "0", "b": "{vsti}", "rst_n": "{vdd}"}


class Calibration:
    """The trigger threshold, from a DC sweep and a dim pixel's fire time, and one pixel's discharge curve."""

    def __init__(self, folder):
        ngspice(folder, "trip", deck_body(ROOT / "benches/column_trip.sp"))
        sweep = waves.load(folder / "trip_dc.raw", axis="v(v-sweep)")
        level, current = sweep.time, np.abs(sweep["i(vpds)"])
        on = np.nonzero(current > SWEEP_CURRENT)[0]
        if len(on) == 0 or on[0] == 0:
            raise MeasurementError("the swept pixel never fired, or was firing from the start")
        index = on[0]
        self.swept = float(np.interp(SWEEP_CURRENT, current[index - 1:index + 1], level[index - 1:index + 1]))

        # net current drawn from PD while idle: photodiode dark current less the pixel's leakage into PD
        self.leak_level, self.leak = level[:index][::-1], -sweep["i(vpds)"][:index][::-1]

        ramp = waves.load(folder / "trip_tran.raw")
        calibration = trains.find_resets(ramp.time, ramp["v(pdc)"])
        if len(calibration) < 2:
            raise MeasurementError(f"the calibration pixel reset {len(calibration)} times, two needed")
        first, second = calibration[0], calibration[1]
        window = (ramp.time >= first.peak_time) & (ramp.time <= second.start)
        time, level = ramp.time[window] - first.peak_time, ramp["v(pdc)"][window]
        # a dim pixel fires below where this ramp turned, so carry the curve on at its last slope
        tail = level > level[-1] + 0.01
        slope = (level[tail][-1] - level[-1]) / (time[tail][-1] - time[-1])
        self.time, self.level = np.append(time, time[-1] + 0.05 / -slope), np.append(level, level[-1] - 0.05)
        self.reset_level = first.peak
        self.dead_time = second.peak_time - second.start

        # A dim pixel fires a little below the swept threshold, PD steps once the .ic lets go, and
        # a read kicks PD up. The level that the 10 pA pixel's fire time implies holds all three.
        self.threshold = self.swept
        slow = trains.find_resets(ramp.time, ramp["v(pdl)"])
        if not slow:
            raise MeasurementError("the 10 pA calibration pixel never fired")
        start, fired = ramp["v(pdl)"][0], slow[0].start
        low, high = self.swept - 0.02, start
        for _ in range(50):
            middle = (low + high) / 2
            self.threshold = middle
            low, high = (middle, high) if self.time_to_fire(start, SLOW_LIGHT) > fired else (low, middle)
        if self.threshold < self.swept - 0.0199:
            raise MeasurementError(f"the 10 pA pixel fired more than 20 mV below the swept threshold {self.swept:.4f} V")
        self.swing_charge = self.charge_above(self.level[0])
        self.bias = {node: float(ramp[f"v({node})"][0]) for node in BIAS_NODES}

        # PD rises while its row is selected, which delays a reset that falls inside a read
        select, release = SLOW_SELECT
        self.kick = ramp.at("v(pdl)", release - 0.1e-6) - ramp.at("v(pdl)", select - 0.05e-6)
        if slow[0].start < release:
            raise MeasurementError(f"the 10 pA calibration pixel fired at {slow[0].start * 1e6:.2f} us, while it was read")

        # The switch goes on supplying the light for a while after each trip and RST_N's slow rise
        # lifts PD, so a period is a fixed time plus a charge a little larger than the curve's. The
        # periods at 2 nA and 10 nA give both, for the long run's prediction of every row's resets.
        periods = []
        for resets, light in ((calibration, CALIBRATION_LIGHT), (trains.find_resets(ramp.time, ramp["v(pdb)"]), BRIGHT_LIGHT)):
            if len(resets) < 3:
                raise MeasurementError(f"the calibration pixel at {light * 1e9:g} nA reset {len(resets)} times, three needed")
            periods.append(float(np.median(np.diff([item.start for item in resets[1:]]))))
        curve = [self.time_to_fire(self.level[0], light) for light in (CALIBRATION_LIGHT, BRIGHT_LIGHT)]
        self.period_scale = (periods[0] - periods[1]) / (curve[0] - curve[1])
        self.period_time = periods[0] - self.period_scale * curve[0]
        if not (0.9 < self.period_scale < 1.1 and -1e-6 < self.period_time < 2e-6):
            raise MeasurementError(f"the periods at 2 and 10 nA give {self.period_scale:.4f} of the curve's charge and "
                                   f"{self.period_time * 1e6:.3f} us, not a period law")

    def charge_above(self, level):
        """Photocharge that takes PD from this level down to the threshold."""
        fall = np.interp([level, self.threshold], self.level[::-1], self.time[::-1])
        return CALIBRATION_LIGHT * float(fall[1] - fall[0])

    def time_to_fire(self, level, light):
        """Time from this PD level to the threshold at a photocurrent, with the idle leakage."""
        steps = np.linspace(self.threshold, level, 200)
        charge = np.array([self.charge_above(step) for step in steps])
        current = light + np.interp(steps, self.leak_level, self.leak)
        if np.any(current <= 0):
            raise MeasurementError(f"at {light * 1e12:.1f} pA the leakage into PD stops it above the threshold")
        return float(np.trapezoid(1 / current, charge))

    def level_for(self, light, wait):
        """PD level that reaches the threshold after this long at a photocurrent."""
        low, high = self.threshold, self.level[0]
        if self.time_to_fire(high, light) < wait:
            raise MeasurementError(f"{wait * 1e6:.1f} us at {light * 1e12:.1f} pA is more than a whole swing")
        for _ in range(50):
            middle = (low + high) / 2
            low, high = (middle, high) if self.time_to_fire(middle, light) < wait else (low, middle)
        return (low + high) / 2

    def first_reset(self, light):
        return self.time_to_fire(self.level[0], light)

    def period(self, light):
        """A self-reset period at this light, from the periods at 2 and 10 nA."""
        return self.period_time + self.period_scale * self.time_to_fire(self.level[0], light)

    def kick_delay(self, light):
        """How much later a pixel fires when it is selected during its ramp."""
        return self.charge_above(self.threshold + max(self.kick, 0.0)) / light


class Schedule:
    """Each pixel's start level and light, the frame's start, the run's end and the largest time step."""

    def __init__(self, calibration, frame, end, step):
        self.start = {row: calibration.reset_level for row in range(ROWS)}
        self.light = dict(enumerate(LIGHT))
        self.on = {row: None for row in range(ROWS)}  # light from the start unless a time is set
        self.off = {row: 1.0 for row in range(ROWS)}
        self.frame, self.end, self.step = frame, end, step
        self.targets = {}  # swept rows of the guard run: aimed reset time
        self.holds = {}  # expected first hold edge of each row
        self.paced = []  # spans of short steps: start, stop and corner spacing
        self.options = ""

    def pace(self, start, stop, spacing):
        self.paced.append((max(start, 0.0), min(stop, self.end), spacing))

    def pacing_source(self):
        # Every corner is a breakpoint, and ngspice takes a tenth of the next interval as its first
        # step after one and then doubles it. The source drives nothing but its own resistor.
        edges = sorted({time for low, high, _ in self.paced for time in (low, high)})
        corners = []
        for low, high in zip(edges, edges[1:]):
            spacings = [spacing for start, stop, spacing in self.paced if start <= low and high <= stop]
            if not spacings:
                continue
            count = max(1, int(np.ceil((high - low) / min(spacings))))
            for time in np.linspace(low, high, count + 1):
                if not corners or time - corners[-1] > 10e-9:
                    corners.append(time)
        pairs = [f"{time:.10g} {1e-3 * (k % 2):g}" for k, time in enumerate(corners)]
        body = "\n".join("+ " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8))
        return [f"vpace pace 0 pwl(\n{body}\n+ )", "rpace pace 0 1meg"]

    def write(self, folder, calibration):
        lines = ["* written by benches/column_run.py from the calibration run"]
        lines += [".nodeset " + " ".join(f"v(xcol.{node})={level:.5f}" for node, level in calibration.bias.items())]
        for row in range(ROWS):
            on = LIGHT_EDGE if self.on[row] is None else self.on[row]
            dark = self.light[row] if self.on[row] is None else 0.0
            lines.append(f".param light{row}={self.light[row]:.6g} dark{row}={dark:.6g} on{row}={on:.9g} off{row}={self.off[row]:.9g}")
        lines += [f".param t_frame={self.frame:.9g} t_end={self.end:.9g} t_max={self.step:.3g}"]
        if self.options:
            lines.append(f".option {self.options}")
        for row, level in self.start.items():
            lines.append(f".ic v(pd{row})={level:.6f}")
            lines += [f".ic v(xcol.xpix{row}.{node})={value}" for node, value in IDLE.items()]
        if self.paced:
            lines += self.pacing_source()
        (folder / "presets.spice").write_text("\n".join(lines) + "\n")
        (folder / "inputs.txt").write_text(self.sequencer_inputs())

    def sequencer_inputs(self):
        """d_source lines of the sequencer's CLK, RST_N and START."""
        clock = self.frame - CLOCK
        edges = {0.0, *RESET_PULSE, self.frame + START_PULSE[0], self.frame + START_PULSE[1]}
        edges |= {clock + count * CLOCK / 2 for count in range(int(np.ceil((self.end - clock) / (CLOCK / 2))) + 1)}
        lines = ["* written by benches/column_run.py: time, CLK, RST_N, START"]
        for time in sorted(edges):
            high = time >= clock and int(np.floor((time - clock) / (CLOCK / 2) + 1e-6)) % 2 == 0
            reset = RESET_PULSE[0] <= time < RESET_PULSE[1]
            start = self.frame + START_PULSE[0] <= time < self.frame + START_PULSE[1]
            lines.append(f"{time:.12g} " + " ".join("1s" if level else "0s" for level in (high, not reset, start)))
        return "\n".join(lines) + "\n"


def preset_after_hold(calibration, plan, row, hold):
    """Preset a row so that it fires once, FIRE_AFTER_HOLD after its hold edge, unless its own light does that."""
    natural = calibration.first_reset(plan.light[row])
    if (1 - PREDICTION) * natural <= hold + reads.SETTLE:
        raise MeasurementError(f"row {row} would reset before its hold edge; the schedule does not fit")
    if (1 + PREDICTION) * natural > plan.end:
        plan.start[row] = calibration.level_for(plan.light[row], hold + FIRE_AFTER_HOLD)


def long_schedule(calibration):
    # Dim pixels fire early and again one period later. Each bright pixel shows two periods and
    # then goes dark, since a reset costs about 1.4 s of CPU and the 10 nA pixel alone would
    # reset a thousand times while the 10 pA pixel ramps once. The short run shows their trains.
    period = {row: calibration.period(LIGHT[row]) for row in range(ROWS)}
    light_off = EARLY + (1 + PREDICTION) * period[ROWS - 1]
    frame = CLOCK * np.ceil((light_off + 20e-6) / CLOCK)
    plan = Schedule(calibration, frame, frame + FRAME + 10e-6, LONG_STEP)
    plan.options = f"chgtol={LONG_CHGTOL:g}"
    for row in range(ROWS):
        if period[row] > DIM_PERIOD:
            plan.start[row] = calibration.level_for(LIGHT[row], EARLY)
            plan.off[row] = min(light_off, EARLY + (1 + PREDICTION) * period[row])
        else:
            plan.off[row] = min(light_off, (BRIGHT_PERIODS + PREDICTION) * period[row])

    # Short steps around every predicted reset. The frame, in which every light is off, is left
    # to the clock's and the sequencer's edges. The calibrated threshold holds a read kick that
    # these pixels never see before the frame, so a window opens earlier by the time to fall
    # twice the gap to the swept threshold.
    unread = calibration.threshold + 2 * (calibration.swept - calibration.threshold)
    for row in range(ROWS):
        spacing = DIM_PACE if LIGHT[row] <= DIM_LIGHT else BRIGHT_PACE
        kick = calibration.time_to_fire(unread, LIGHT[row])
        first = reset = calibration.time_to_fire(plan.start[row], LIGHT[row])
        while True:
            early = PACE_LEAD + kick + PACE_SPREAD * first + PACE_REPEAT * (reset - first)
            if reset - early >= plan.off[row]:
                break
            plan.pace(reset - early, reset + PACE_TRAIL + PACE_LATE * reset, spacing)
            reset += period[row]

    # The sequencer's clock starts half a period before the frame. A long step that lands on its
    # first edges can leave the co-simulated sequencer without a frame (seen once the calibration
    # moved the frame by 2 us), so the clock's start is met with short steps.
    plan.pace(frame - CLOCK - PACE_LEAD, frame + CLOCK, BRIGHT_PACE)
    return plan


def short_schedule(calibration):
    frame = 2.25e-6
    plan = Schedule(calibration, frame, frame + FRAME + 30e-6, SHORT_STEP)
    for row in range(ROWS):
        plan.holds[row] = frame + row * SLOT + HOLD
        preset_after_hold(calibration, plan, row, plan.holds[row])
    return plan


AIM_DECK = """
.option gmin=1e-15 rshunt=1e14
vvdd vdd_in 0 {vdd}
rvdd vdd_in vdd 1
vvsti vsti_in 0 {vsti}
rvsti vsti_in vsti 10
vvddd vddd_in 0 {vddd}
rvddd vddd_in vddd 1
xbias vdd vsti 0 vbp vbn vlim vrp bias_core
xload vdd vbp col mirror_bank
xwcol col 0 cparasitic c=100f
"""

# The hold capacitor and the follower's input load the line while a row is selected. At slow the
# select edge pulls the line from VDD to about 0.9 V, and PD stalls for half a microsecond.
AIM_HOLD = """xshift vdd vddd 0 sh shp shn level_shifter
vsh sh_in 0 pulse(0 {{vddd}} {first:.9g} 0.2n 0.2n 2.5u {spacing:.9g})
rsh sh_in sh 2k
xhold vdd 0 col hold shp shn sample_hold
xout vdd 0 hold out vbn ota_follower
cout out 0 2p
"""
AIM_SPACING = 5e-6  # s between the aim pixels' select edges

AIM_PIXEL = """xaim{k} vdd vsti vddd 0 pd{k} col rsel{k} vlim vrp rst{k} 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pixel
xwrst{k} rst{k} 0 cparasitic c=50f
xcell{k} seen{k} rst{k} vddd 0 sg13g2_inv_1
cseen{k} seen{k} 0 2f
vrsel{k} rsel{k}_in 0 pulse({{vdd}} 0 {select:.9g} 1n 1n 3u 1)
rrsel{k} rsel{k}_in rsel{k} 10k
xd{k} pd{k} 0 ddnwpsub l=8u w=8u
i{k} pd{k} 0 pwl(0 0 {on:.9g} 0 {lit:.9g} {light:.6g})
.ic v(pd{k})={level:.6f} v(xaim{k}.a)=0 v(xaim{k}.b)={{vsti}} v(xaim{k}.rst_n)={{vdd}}
"""

AIM_OFFSETS = (-1.0e-6, -0.5e-6, 0.0, 0.2e-6, 0.4e-6)  # s from the hold edge


def aim_errors(folder, calibration, light, vddd):
    """How far a selected pixel's reset lands from its aim, at a few aims around the hold edge, and
    the longest reset pulse as the sequencer's input sees it.

    The read kick and the trigger's delay at high current move a bright pixel's reset by tens of
    nanoseconds at typical and most of a microsecond at slow, more than the calibration predicts.
    Each pixel here ramps once from its reset level and is selected for 3 us through a resistor,
    on a column line with the column's hold switch and follower, as a row of the column is."""
    ramp = calibration.first_reset(light) + calibration.kick_delay(light)
    first = ramp + 4e-6
    lines, holds = [AIM_DECK, AIM_HOLD.format(first=first, spacing=AIM_SPACING)], []
    lines.append(".nodeset " + " ".join(f"v({node})={level:.5f}" for node, level in calibration.bias.items()))
    for k, offset in enumerate(AIM_OFFSETS):
        select = first + AIM_SPACING * k
        hold = select + HOLD
        on = hold + offset - ramp - LIGHT_EDGE / 2
        holds.append(hold)
        lines.append(AIM_PIXEL.format(k=k, select=select, on=on, lit=on + LIGHT_EDGE, light=light, level=calibration.reset_level))
    end = holds[-1] + 4e-6
    save = " ".join(f"v(pd{k}) v(rst{k})" for k in range(len(AIM_OFFSETS)))
    lines.append(f".tran 20n {end:.9g} 0 20n\n.control\noptran 1 1 1 0 1u 0\nsave {save}\nrun\nwrite aim.raw\n.endc")
    ngspice(folder, "aim", "\n".join(lines))
    run = waves.load(folder / "aim.raw")
    errors = []
    for k, (offset, hold) in enumerate(zip(AIM_OFFSETS, holds)):
        near = [reset.time for reset in trains.find_resets(run.time, run[f"v(pd{k})"]) if abs(reset.time - hold - offset) < 3e-6]
        if not near:
            raise MeasurementError(f"the aim pixel for {offset * 1e6:+.1f} us did not reset within 3 us of its aim")
        errors.append(near[0] - hold - offset)
    widths = [pulse.fall - pulse.rise for k in range(len(AIM_OFFSETS))
              for pulse in pulses.find_pulses(run.time, run[f"v(rst{k})"], 0.55 * vddd, 0.45 * vddd)]
    if len(widths) < len(AIM_OFFSETS):
        raise MeasurementError(f"the aim pixels gave {len(widths)} reset pulses for {len(AIM_OFFSETS)} resets")
    return errors, max(widths)


def reads_of_swept_row(offset, pulse):
    """How many times a swept row is read. A reset caught in the first read's window costs a repeat,
    and so does a reset pulse that is still high at a repeat's select edge."""
    if offset >= REPEAT_AIM:
        return 1
    count = 2
    while offset + pulse > (count - 1) * SLOT - HOLD:
        count += 1
    return count


def clear_of_select_edges(offset, pulse):
    """The offset, moved to the nearer side where the reset pulse would end too near a repeat's select
    edge to tell whether the guard sees it there."""
    for count in range(2, 4):
        edge = (count - 1) * SLOT - HOLD - pulse
        if offset < REPEAT_AIM and abs(offset - edge) < PULSE_MARGIN:
            return edge + (PULSE_MARGIN if offset > edge else -PULSE_MARGIN)
    return offset


def guard_schedule(calibration, folder, vddd):
    """Bright rows aimed at their own offsets from their hold edges. A swept row whose reset falls in
    the capture window is read again, which moves every later slot on. Every swept pixel sits dark at
    its reset level until its light steps on one whole ramp before its aim, so the frame starts one
    ramp into the run, and its light stays on until after its last read."""
    ramp = calibration.first_reset(GUARD_LIGHT) + calibration.kick_delay(GUARD_LIGHT)
    frame = 2.25e-6 + CLOCK * np.ceil(ramp / CLOCK)
    errors, pulse = aim_errors(folder, calibration, GUARD_LIGHT, vddd)
    print("aim pixels: resets landed " + ", ".join(f"{error * 1e9:+.0f} ns" for error in errors) + " from aims at "
          + ", ".join(f"{offset * 1e6:+.1f}" for offset in AIM_OFFSETS) + f" us from the hold edge; reset pulses up to {pulse * 1e9:.0f} ns")

    offsets = [clear_of_select_edges(offset, pulse) for offset in GUARD_OFFSETS]
    slots, reads_of, slot = {}, {}, 0
    for row in range(ROWS):
        slots[row] = slot
        reads_of[row] = reads_of_swept_row(offsets[row], pulse) if row < len(offsets) else 1
        slot += reads_of[row]
    plan = Schedule(calibration, frame, frame + slot * SLOT + 10e-6, SHORT_STEP)

    for row in range(ROWS):
        hold = frame + slots[row] * SLOT + HOLD
        plan.holds[row] = hold
        if row >= len(offsets):
            preset_after_hold(calibration, plan, row, hold)
            continue
        target = hold + offsets[row]
        plan.targets[row] = target
        target -= float(np.interp(offsets[row], AIM_OFFSETS, errors))
        plan.light[row] = GUARD_LIGHT
        plan.off[row] = hold + (reads_of[row] - 1) * SLOT + 2e-6
        plan.on[row] = target - ramp - LIGHT_EDGE / 2
        if plan.on[row] < LIGHT_EDGE:
            raise MeasurementError(f"swept row {row} would need its light before the run starts")
        print(f"swept row {row}: aimed {offsets[row] * 1e6:+.2f} us from its hold edge, {reads_of[row]} reads expected")
    return plan


def judge_pulses(run, resets_found, vddd):
    """Every reset on PD must show as one pulse on RST, and every pulse on RST as a reset on PD."""
    trouble = []
    for row in range(ROWS):
        found = pulses.find_pulses(run.time, run[f"v(rst{row})"], 0.6 * vddd, 0.4 * vddd)
        agreement = pulses.match(resets_found[row], found)
        widths = [pulse.fall - pulse.rise for _, pulse in agreement.matched]
        shortest = f", shortest pulse {min(widths) * 1e9:.0f} ns" if widths else ""
        print(f"pixel {row:2d}: {len(resets_found[row])} resets on PD, {len(found)} pulses on RST{shortest}")
        for reset in agreement.missing:
            trouble.append(f"pixel {row} reset at {reset.time * 1e6:.3f} us with no pulse on RST")
        for pulse in agreement.extra:
            trouble.append(f"pixel {row} pulsed RST at {pulse.rise * 1e6:.3f} us with no reset on PD")
    if trouble:
        raise MeasurementError("; ".join(trouble[:4]) + (f" and {len(trouble) - 4} more" if len(trouble) > 4 else ""))


def stopped_cost(folder):
    """Print the accepted steps and analysis time of a column run that ngspice did not finish."""
    path = folder / "column.log"
    log = path.read_text() if path.is_file() else ""
    if "Accepted timepoints" in log:
        cost = runlog.statistics(log)
        print(f"ngspice stopped after {cost['accepted']:.0f} accepted time steps ({cost['rejected']:.0f} rejected) "
              f"in {cost['seconds']:.1f} s of analysis")


def run_column(folder, calibration, plan, body):
    def deck(step):
        if step != plan.step:
            stopped_cost(folder)  # of the run at the step before, which stopped
        plan.step = step
        plan.write(folder, calibration)
        return body

    steps = (plan.step, SHORT_RETRY) if plan.step == SHORT_STEP else (plan.step,)
    try:
        return ngspice_steps(folder, "column", deck, steps)[0]
    except MeasurementError:
        stopped_cost(folder)
        raise


def paced_share(plan, resets):
    """Paced time, and the resets that fell outside every paced span."""
    def inside(time):
        return any(low <= time <= high for low, high, _ in plan.paced)

    spans = sorted((low, high) for low, high, _ in plan.paced)
    merged = []
    for low, high in spans:
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    stray = [(row, time) for row, times in resets.items() for time in times if not inside(time)]
    return sum(high - low for low, high in merged), len(merged), stray


def judge_guard(run, taken, resets, plan):
    """Print each swept row's offset and verdict; return the kept reads that are wrong and the repeats."""
    reads.mark_collisions(taken, resets)
    curve, gain = reads.settled_curve(taken)
    if not all(reads.GAIN[0] <= slope <= reads.GAIN[1] for slope in gain):
        raise MeasurementError(f"the settled column follows PD with a gain of {gain[0]:.3f} to {gain[1]:.3f}")
    wrong = reads.wrong_kept(taken, curve)
    for read in taken:
        error = read.out - curve(read.pd)
        state = "kept" if read.kept else "not kept"
        verdict = "WRONG" if read in wrong else "ok"
        print(f"row {read.row:2d}: held at {read.hold * 1e6:7.2f} us, out {read.out:.4f} V, PD {read.pd:.4f} V, "
              f"{error * 1e3:+6.1f} mV from the settled column, {state}, {verdict}{'' if read.clean else ' (' + read.why + ')'}")

    phases, late_kept = [], False
    for row, target in plan.targets.items():
        first = next((read for read in taken if read.row == row), None)
        if first is None:
            raise MeasurementError(f"swept row {row} was never read")
        near = [time for time in resets[row] if abs(time - target) < 2e-6]
        if not near:
            raise MeasurementError(f"swept row {row} did not reset within 2 us of its aim at {target * 1e6:.2f} us")
        offset = near[0] - first.hold
        phases.append(offset)
        late_kept |= offset > 0 and first.kept
        print(f"swept row {row}: reset {offset * 1e6:+.3f} us from its hold edge (aimed at {(target - plan.holds[row]) * 1e6:+.3f} us), "
              f"first read {'kept' if first.kept else 'not kept'}")

    # the sweep must reach both ends, and one reset must come after the window and leave its read kept
    low, high = GUARD_RANGE
    covered = [offset for offset in phases if low - 0.1e-6 <= offset <= high + 0.1e-6]
    if len(covered) < GUARD_PHASES or min(phases) > low + 0.2e-6 or not late_kept:
        raise MeasurementError(f"the swept resets landed at {', '.join(f'{offset * 1e6:+.2f}' for offset in phases)} us "
                               f"from their hold edges, which does not cover {low * 1e6:+.1f} to {high * 1e6:+.1f} us "
                               f"at {GUARD_PHASES} phases with a kept read after the window")
    return len(wrong), sum(not read.kept for read in taken)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", choices=["short", "long", "guard"])
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])

    # The long run has the tightest time limit of the benches that share the machine, so the
    # short and guard runs give way to it.
    if args.run != "long":
        os.nice(STEP_ASIDE)
    vsti, vddd = float(os.environ["SIGNOFF_VSTI"]), float(os.environ["SIGNOFF_VDDD"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    sequencer = ROOT / "build/rtl/readout_seq_cosim"
    if not sequencer.is_file():
        raise MeasurementError(f"{sequencer.relative_to(ROOT)} is not built; run make")
    link = folder / "seq"
    link.unlink(missing_ok=True)
    link.symlink_to(sequencer)

    calibration = Calibration(folder)
    if calibration.reset_level < vsti - FULL_RESET:
        raise MeasurementError(f"the calibration pixel's reset took PD only to {calibration.reset_level:.3f} V")
    print(f"calibration: threshold {calibration.swept:.4f} V swept, {calibration.threshold:.4f} V in effect at 10 pA, reset level {calibration.reset_level:.4f} V, "
          f"swing charge {calibration.swing_charge / 1.602e-19:.0f} e-, dead time {calibration.dead_time * 1e9:.0f} ns at 2 nA, "
          f"idle current from PD {np.interp(calibration.swept + 0.05, calibration.leak_level, calibration.leak) * 1e12:.2f} pA near the threshold, "
          f"PD {calibration.kick * 1e3:.1f} mV higher while selected, a period {calibration.period_time * 1e9:.0f} ns plus "
          f"{calibration.period_scale:.4f} of the curve's charge")
    plan = guard_schedule(calibration, folder, vddd) if args.run == "guard" else {"short": short_schedule, "long": long_schedule}[args.run](calibration)
    body = deck_body(ROOT / "benches/column.sp").replace(".include presets.spice", f".include presets.spice\n.include \"{ROOT}/spice/column.spice\"")
    log = run_column(folder, calibration, plan, body)
    cost = runlog.statistics(log)
    print(f"ngspice: {cost['accepted']:.0f} accepted time steps ({cost['rejected']:.0f} rejected) of up to {plan.step * 1e9:.0f} ns "
          f"over {plan.end * 1e6:.1f} us in {cost['seconds']:.1f} s of analysis")

    if runlog.fell_back(log):
        raise MeasurementError("the column's operating point did not converge, and ngspice's transient fallback ignores the presets")
    run = waves.load(folder / "column.raw")
    for row, level in plan.start.items():
        if abs(run[f"v(pd{row})"][0] - level) > 1e-3:
            raise MeasurementError(f"PD{row} starts at {run[f'v(pd{row})'][0]:.4f} V, not at its preset {level:.4f} V")
    found, resets, clean = {}, {}, 0
    for row in range(ROWS):
        found[row] = trains.find_resets(run.time, run[f"v(pd{row})"])
        resets[row] = [reset.time for reset in found[row]]
        least = 2 if args.run == "long" else 1
        verdict = trains.judge_train(run.time, run[f"v(pd{row})"], found[row], calibration.threshold, vsti, least=least)
        clean += verdict.clean
        times = " ".join(f"{time * 1e6:.2f}" for time in resets[row][:8]) + (" ..." if len(found[row]) > 8 else "")
        print(f"pixel {row:2d} at {plan.light[row] * 1e12:7.1f} pA: {len(found[row])} resets at {times} us; {verdict.why}")
    if plan.paced:
        span, count, stray = paced_share(plan, resets)
        print(f"steps paced over {span * 1e6:.0f} us of {plan.end * 1e6:.0f} us in {count} spans; "
              f"{len(stray)} resets fell outside them"
              + "".join(f", pixel {row} at {time * 1e6:.2f} us" for row, time in stray))
    judge_pulses(run, found, vddd)

    selects = {row: (f"v(sel{row})", f"v(pd{row})") for row in range(ROWS)}
    taken = reads.take_reads(run, "v(sh)", "v(out)", selects, vddd / 2, valid="v(valid_v)")
    if args.run == "guard":
        errors = reads.order_errors(taken, range(ROWS))
        if errors:
            raise MeasurementError("; ".join(errors))
        wrong, repeats = judge_guard(run, taken, resets, plan)
        print(f"wrong_kept = {wrong}")
        print(f"repeats = {repeats}")
        return

    correct = reads.judge_reads(taken, resets, range(ROWS))
    for read in taken:
        state = "correct" if read.correct else f"wrong ({read.why})"
        print(f"row {read.row:2d}: held at {read.hold * 1e6:7.2f} us, out {read.out:.4f} V, PD {read.pd:.4f} V, {state}")

    window = (run.time >= plan.frame) & (run.time <= plan.frame + FRAME)
    supply = sum(level * np.trapezoid(run[name][window], run.time[window]) for name, level in
                 (("i(vvdd)", vdd), ("i(vvsti)", vsti), ("i(vvddd)", vddd)))
    power = -supply / FRAME

    if args.run == "long":
        print(f"clean_trains = {clean}")
        print(f"resets_10pa = {len(resets[ROWS - 1])}")
        print(f"rows_ok = {correct}")
    else:
        print(f"fired = {clean}")
        print(f"rows_ok = {correct}")
        print(f"power_uw = {power * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"column bench failed: {error}", file=sys.stderr)
        sys.exit(1)
