#!/usr/bin/env python3
"""Charge per reset of pixel_read's pixels, with and without reads."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import waves  # noqa: E402
from measure.waves import MeasurementError  # noqa: E402

RESETS = 21
LIGHT = 1e-9  # A, iph in benches/pixel_read.sp
ELECTRON = 1.602177e-19
SELECT = 3e-6  # s, select pulse width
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
    return found[:RESETS]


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


PHASES = ("20u", "28u", "36u", "44u", "52u", "60u", "68u", "76u")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    runs = [waves.load(folder / f"pixel_read_{phase}.raw") for phase in PHASES]
    unread = waves.load(folder / "pixel_read_none.raw")

    totals = []
    spreads = []
    lifted = []
    for name, run in zip(PHASES + ("none",), runs + [unread]):
        resets = reset_times(run)
        charge = LIGHT * np.diff(resets) / ELECTRON
        totals.append(float(np.sum(charge)))
        spreads.append(float(np.std(charge)))
        if name != "none":
            lifted += kicks(run, resets)
        print(f"{'unread' if name == 'none' else 'read from ' + name + 's'}: mean charge per reset {np.mean(charge):.0f} e-, "
              f"spread {spreads[-1]:.0f} e-, 20-reset total {totals[-1]:.0f} e-")
    if not lifted:
        raise MeasurementError("no read fell clear of a reset, so the kick was not measured")
    difference = np.array(totals[:-1]) - totals[-1]

    log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    times = [float(value) for value in re.findall(r"(?i)total analysis time \(seconds\) = (\S+)", log)]
    points = [int(value) for value in re.findall(r"(?i)transient timepoints\s*=\s*(\d+)", log)]
    print(f"accepted time points {sum(points)}, analysis time {sum(times):.1f} s, over {len(times)} runs")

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
