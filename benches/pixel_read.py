#!/usr/bin/env python3
"""Charge per reset of one pixel read at eight phases, against the same pixel never read.

Each phase is its own run of benches/pixel_read.sp. A run that ngspice stops with "timestep too
small" as the trigger trips is made again with smaller steps, as the column bench does.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import waves  # noqa: E402
from measure.waves import MeasurementError  # noqa: E402

RESETS = 21
PHASES = ("20u", "28u", "36u", "44u", "52u", "60u", "68u", "76u")  # select delays, 8 us apart
STEPS = ("0.1u", "20n", "10n")  # largest time steps, tried in turn
LIGHT = 1e-9  # A, iph in benches/pixel_read.sp
ELECTRON = 1.602177e-19
SLOPE_SPAN = 2e-6  # s before a select over which PD's own slope is fitted
QUIET = 5e-6  # s around a read in which no reset may fall for its kick to count
RESET_LIFT = 0.3  # V, a rise of PD within one read that only a reset makes


def rising_edges(time, signal, level):
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - signal[index]) * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])


def falling_edges(time, signal, level):
    return rising_edges(time, -signal, -level)


def reset_times(run):
    level = 0.5 * float(np.median(run["v(vddd)"]))
    found = rising_edges(run.time, run["v(rst)"], level)
    if len(found) < RESETS:
        raise MeasurementError(f"the pixel reset {len(found)} times, {RESETS} needed")
    return found


def kicks(run, resets):
    """PD's rise during each select above the line its own slope was following."""
    half = 0.5 * float(np.median(run["v(vdd)"]))
    select = run["v(rseln)"]
    starts = falling_edges(run.time, select, half)
    ends = rising_edges(run.time, select, half)
    pd = run["v(pd)"]
    found = []
    for start in starts:
        after = ends[ends > start]
        if not len(after) or start - SLOPE_SPAN < run.time[0]:
            continue
        end = after[0]
        if np.any((resets > start - SLOPE_SPAN - QUIET) & (resets < end + QUIET)):
            continue
        before = (run.time >= start - SLOPE_SPAN) & (run.time <= start)
        slope, offset = np.polyfit(run.time[before], pd[before], 1)
        during = (run.time >= start) & (run.time <= end)
        if np.ptp(pd[during]) > RESET_LIFT:
            raise MeasurementError(f"PD jumped {np.ptp(pd[during]):.2f} V during the read at {start * 1e6:.1f} us with no reset on RST")
        found.append(float(np.max(pd[during] - (slope * run.time[during] + offset))))
    return found


def simulate(folder, name, phase):
    """One run of the deck at a read phase (None: never read); its waves, time points and analysis time."""
    body = (ROOT / "benches/pixel_read.sp").read_text().split("\n", 1)[1]
    body = body.replace(".param phase=20u", f".param phase={phase or '20u'}")
    if phase is None:
        body = body.replace(".param high={vddd}", ".param high=0")
    body = body.replace("write pixel_read.raw", f"write {name}.raw")
    for step in STEPS:
        deck = folder / f"{name}.sp"
        deck.write_text(f"* {name}\n.include \"{os.environ['SIGNOFF_HEADER']}\"\n.include \"{os.environ['SIGNOFF_NETLIST']}\"\n"
                        + body.replace("tran 0.1u 3.2m", f"tran 0.1u 3.2m 0 {step}"))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"{name}.log").write_text(log)
        trouble = re.findall(r"(?im)^.*(?:\berror\b|timestep too small|simulation\(s\) aborted|no such vector).*$", log)
        if not done.returncode and not trouble:
            break
        if "timestep too small" not in " ".join(trouble).lower() or step == STEPS[-1]:
            raise MeasurementError(f"ngspice failed on {name}: {'; '.join(trouble[:3]) or f'exit code {done.returncode}'}")
        print(f"{name}: ngspice stopped with steps up to {step}s; running again with smaller steps")
    if "Transient op started" in log:
        raise MeasurementError(f"{name}: the operating point did not converge and ngspice fell back to a transient one")
    points = re.search(r"(?i)transient timepoints\s*=\s*(\d+)", log)
    seconds = re.search(r"(?i)total analysis time \(seconds\) = (\S+)", log)
    if not points or not seconds:
        raise MeasurementError(f"{name}: ngspice printed no time points or analysis time")
    return waves.load(folder / f"{name}.raw"), int(points[1]), float(seconds[1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    points = 0
    seconds = 0.0
    runs = []
    for phase in PHASES + (None,):
        run, count, analysis = simulate(folder, f"pixel_read_{phase or 'none'}", phase)
        runs.append(run)
        points += count
        seconds += analysis
    unread = runs.pop()

    totals = []
    spreads = []
    lifted = []
    for name, run in zip(PHASES + ("none",), runs + [unread]):
        resets = reset_times(run)
        charge = LIGHT * np.diff(resets[:RESETS]) / ELECTRON
        totals.append(float(np.sum(charge)))
        spreads.append(float(np.std(charge)))
        if name != "none":
            lifted += kicks(run, resets)
        print(f"{'unread' if name == 'none' else 'read from ' + name + 's'}: mean charge per reset {np.mean(charge):.0f} e-, "
              f"spread {spreads[-1]:.0f} e-, 20-reset total {totals[-1]:.0f} e-")
    if not lifted:
        raise MeasurementError("no read fell clear of a reset, so the kick was not measured")
    difference = np.array(totals[:-1]) - totals[-1]

    print(f"accepted time points {points}, analysis time {seconds:.1f} s, over {len(PHASES) + 1} runs")

    print(f"read differences from the unread total: {', '.join(f'{value:.0f}' for value in difference)} e-")
    print(f"reset_spread_e = {max(spreads[:-1]):.1f}")
    print(f"reset_spread_unread_e = {spreads[-1]:.1f}")
    print(f"read_spread_e = {float(np.std(difference)):.1f}")
    print(f"read_gain_pct = {100 * float(np.mean(difference)) / totals[-1]:.4f}")
    print(f"read_kick_mv = {1e3 * max(lifted):.2f}")
    print(f"read_kick_least_mv = {1e3 * min(lifted):.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"pixel_read: {error}", file=sys.stderr)
        sys.exit(1)
