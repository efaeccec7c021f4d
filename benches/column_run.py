#!/usr/bin/env python3
"""Whole-column bench: calibrate one pixel, preset the column from it, run the column, judge it.

ngspice can't rerun a deck that holds the sequencer's d_cosim, so the threshold and discharge
curve that the presets need come from a calibration deck run first at the same corner.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import reads, trains, waves  # noqa: E402
from measure.waves import MeasurementError  # noqa: E402

ROWS = 16
LIGHT = [10e-9 * 10 ** (-0.2 * row) for row in range(ROWS)]  # row 0 brightest, 10 nA down to 10 pA
CLOCK = 500e-9
SLOT = 8 * CLOCK
HOLD = 5 * CLOCK
FRAME = ROWS * SLOT
CALIBRATION_LIGHT = 2e-9  # A, light_cal in benches/column_trip.sp
SLOW_LIGHT = 10e-12  # A, islow in benches/column_trip.sp
FIRE_AFTER_HOLD = 2e-6  # s, aim of a preset pixel's reset after its own hold edge
PREDICTION = 0.15  # share of a period by which a predicted reset may miss
EARLY = 0.5e-3  # s, first reset of a dim pixel in the long run
DIM_PERIOD = 2e-3  # s, longer periods are dim pixels in the long run
BRIGHT_PERIODS = 3  # periods that a bright pixel shows in the long run
SWEEP_CURRENT = 1e-7  # A through the swept PD once the reset switch is on

# Largest time steps, tried in turn. At 50 ns ngspice now and then stops at a reset with "timestep
# too small"; 20 ns has carried every reset so far but makes the long run over twice as slow.
STEPS = (50e-9, 20e-9)

# The reference has a zero-current state too, and at slow the column's operating point falls into
# it, so the column starts from the reference's nodes as the calibration run found them.
BIAS_NODES = ("vbp", "vbn", "vlim", "vrp", "xbias.pa", "xbias.pc", "xbias.pn", "xbias.nc", "xbias.ng", "xbias.nb", "xbias.rs", "xbias.su")

# A PD preset inside the trigger's hysteresis has two operating points; these pin the idle one.
IDLE = {"a": "0", "b": "{vsti}", "rst_n": "{vdd}"}


def ngspice(folder, name, body):
    """Run a deck with the corner's models and the cells; fail on any error."""
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n.include \"{os.environ['SIGNOFF_HEADER']}\"\n.include \"{os.environ['SIGNOFF_NETLIST']}\"\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    trouble = re.findall(r"(?im)^.*(?:\berror\b|timestep too small|simulation\(s\) aborted|no such vector).*$", log)
    if done.returncode or trouble:
        raise MeasurementError(f"ngspice failed on {name}: {'; '.join(trouble[:3]) or f'exit code {done.returncode}'}")
    return log


def deck_body(path):
    """A deck's lines after its title."""
    return path.read_text().split("\n", 1)[1]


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
        found = trains.find_resets(ramp.time, ramp["v(pdc)"])
        if len(found) < 2:
            raise MeasurementError(f"the calibration pixel reset {len(found)} times, two needed")
        first, second = found[0], found[1]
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


def schedule(calibration, long_run):
    """Initial PD levels, each pixel's light-off time, frame start, run end and largest time step."""
    start = {row: calibration.reset_level for row in range(ROWS)}
    if long_run:
        # Dim pixels fire early and again one period later. Each bright pixel shows three periods
        # and then goes dark, since a reset costs about 1.4 s of CPU and the 10 nA pixel alone
        # would reset a thousand times while the 10 pA pixel ramps once.
        period = {row: calibration.first_reset(LIGHT[row]) + calibration.dead_time for row in range(ROWS)}
        light_off = EARLY + (1 + PREDICTION) * period[ROWS - 1]
        off = {}
        for row in range(ROWS):
            if period[row] > DIM_PERIOD:
                start[row] = calibration.level_for(LIGHT[row], EARLY)
                off[row] = light_off
            else:
                off[row] = min(light_off, (BRIGHT_PERIODS + PREDICTION) * period[row])
        frame = CLOCK * np.ceil((light_off + 20e-6) / CLOCK)
        return start, off, frame, frame + FRAME + 10e-6, STEPS

    frame = 2.25e-6
    end = frame + FRAME + 30e-6
    for row in range(ROWS):
        hold = frame + row * SLOT + HOLD
        natural = calibration.first_reset(LIGHT[row])
        if (1 - PREDICTION) * natural <= hold + reads.SETTLE:
            raise MeasurementError(f"row {row} would reset before its hold edge; the schedule does not fit")
        if (1 + PREDICTION) * natural > end:
            start[row] = calibration.level_for(LIGHT[row], hold + FIRE_AFTER_HOLD)
    return start, {row: 1.0 for row in range(ROWS)}, frame, end, STEPS[-1:]


def write_presets(folder, calibration, start, off, frame, end, step):
    lines = ["* written by benches/column_run.py from the calibration run"]
    lines += [".nodeset " + " ".join(f"v(xcol.{node})={level:.5f}" for node, level in calibration.bias.items())]
    lines += [f".param light{row}={LIGHT[row]:.6g} off{row}={off[row]:.9g}" for row in range(ROWS)]
    lines += [f".param t_frame={frame:.9g} t_end={end:.9g} t_max={step:.3g}"]
    for row, level in start.items():
        lines.append(f".ic v(pd{row})={level:.6f}")
        lines += [f".ic v(xcol.xpix{row}.{node})={value}" for node, value in IDLE.items()]
    (folder / "presets.spice").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", choices=["short", "long"])
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vsti, vddd = float(os.environ["SIGNOFF_VSTI"]), float(os.environ["SIGNOFF_VDDD"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    sequencer = ROOT / "build/rtl/readout_seq_cosim"
    if not sequencer.is_file():
        raise MeasurementError(f"{sequencer.relative_to(ROOT)} is not built; run make")
    link = folder / "seq"
    link.unlink(missing_ok=True)
    link.symlink_to(sequencer)

    calibration = Calibration(folder)
    print(f"calibration: threshold {calibration.swept:.4f} V swept, {calibration.threshold:.4f} V in effect at 10 pA, reset level {calibration.reset_level:.4f} V, "
          f"swing charge {calibration.swing_charge / 1.602e-19:.0f} e-, dead time {calibration.dead_time * 1e9:.0f} ns at 2 nA, "
          f"idle current from PD {np.interp(calibration.swept + 0.05, calibration.leak_level, calibration.leak) * 1e12:.2f} pA near the threshold")
    start, off, frame, end, steps = schedule(calibration, args.run == "long")
    body = deck_body(ROOT / "benches/column.sp").replace(".include presets.spice", f".include presets.spice\n.include \"{ROOT}/spice/column.spice\"")
    for step in steps:
        write_presets(folder, calibration, start, off, frame, end, step)
        try:
            log = ngspice(folder, "column", body)
            break
        except MeasurementError as error:
            if "timestep too small" not in str(error).lower() or step == steps[-1]:
                raise
            print(f"ngspice stopped at a reset with time steps up to {step * 1e9:.0f} ns; running again with smaller steps")
    if cpu := re.search(r"Total analysis time \(seconds\) = (\S+)", log):
        print(f"ngspice analysis time {float(cpu[1]):.1f} s")

    if "Transient op started" in log:
        raise MeasurementError("the column's operating point did not converge, and ngspice's transient fallback ignores the presets")
    run = waves.load(folder / "column.raw")
    for row, level in start.items():
        if abs(run[f"v(pd{row})"][0] - level) > 1e-3:
            raise MeasurementError(f"PD{row} starts at {run[f'v(pd{row})'][0]:.4f} V, not at its preset {level:.4f} V")
    resets, clean = {}, 0
    for row in range(ROWS):
        found = trains.find_resets(run.time, run[f"v(pd{row})"])
        resets[row] = [reset.time for reset in found]
        least = 2 if args.run == "long" else 1
        verdict = trains.judge_train(run.time, run[f"v(pd{row})"], found, calibration.threshold, vsti, least=least)
        clean += verdict.clean
        times = " ".join(f"{time * 1e6:.2f}" for time in resets[row][:8]) + (" ..." if len(found) > 8 else "")
        print(f"pixel {row:2d} at {LIGHT[row] * 1e12:7.1f} pA: {len(found)} resets at {times} us; {verdict.why}")

    taken = reads.take_reads(run, "v(sh)", "v(out)", {row: (f"v(sel{row})", f"v(pd{row})") for row in range(ROWS)}, vddd / 2)
    correct = reads.judge_reads(taken, resets, range(ROWS))
    for read in taken:
        state = "correct" if read.correct else f"wrong ({read.why})"
        print(f"row {read.row:2d}: held at {read.hold * 1e6:7.2f} us, out {read.out:.4f} V, PD {read.pd:.4f} V, {state}")

    window = (run.time >= frame) & (run.time <= frame + FRAME)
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
