#!/usr/bin/env python3
"""Charge per reset of one pixel read at eight phases, against the same pixel never read.

Each phase is its own run of benches/pixel_read.sp. A phase that ngspice stops runs again with
smaller steps. The bench runs at 1 nA; a light given as the first argument, in A, replaces it, for
the beat of the period with the reads (doc/model.rst).
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import pulses, reads, runlog, spice, waves  # noqa: E402
from measure.waves import MeasurementError  # noqa: E402

RESETS = 21
PHASES = ("20u", "28u", "36u", "44u", "52u", "60u", "68u", "76u")  # select delays, 8 us apart
STEPS = ("0.1u", "50n", "20n", "10n")  # largest time steps, tried in turn
# At fast the reset is short enough that 0.1 us steps cut it short in most phases (five of nine in
# CI), so there every phase starts at 50 ns: the phases share one step, and no run is wasted.
FIRST_STEP = {"fast": "50n"}
WORKERS = 3  # ngspice runs at once, one thread each
LIGHT = 1e-9  # A, iph in benches/pixel_read.sp
ELECTRON = 1.602177e-19
SLOPE_SPAN = 2e-6  # s before a select over which PD's own slope is fitted
QUIET = 5e-6  # s around a read in which no reset may fall for its kick to count
RESET_LIFT = 0.3  # V, a rise of PD within one read that only a reset makes
FULL_RESET = 0.05  # V below VSTI that PD must reach after each reset
RESET_SPAN = 5e-6  # s after a reset's RST edge in which PD must get there


def reset_times(run, vsti):
    level = 0.5 * float(np.median(run["v(vddd)"]))
    found = np.array(pulses.crossings(run.time, run["v(rst)"], level)[0])
    if len(found) < RESETS:
        raise MeasurementError(f"the pixel reset {len(found)} times, {RESETS} needed")

    # Steps that are too large for the reset pulse leave PD far below VSTI, a reset the pixel never makes.
    for when in found[:RESETS]:
        after = (run.time >= when) & (run.time <= when + RESET_SPAN)
        if np.max(run["v(pd)"][after]) < vsti - FULL_RESET:
            raise MeasurementError(f"the reset at {when * 1e6:.2f} us took PD only to {np.max(run['v(pd)'][after]):.3f} V")
    return found


def kicks(run, resets):
    """PD's rise during each select above the line its own slope was following."""
    half = 0.5 * float(np.median(run["v(vdd)"]))
    starts = reads.falling_edges(run.time, run["v(rseln)"], half)
    ends = np.array(pulses.crossings(run.time, run["v(rseln)"], half)[0])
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


def deck(phase):
    """The bench deck's body for a read phase (None: never read), as a function of the largest step."""
    body = spice.deck_body(ROOT / "benches/pixel_read.sp")
    body = body.replace(".param phase=20u", f".param phase={phase or '20u'}")
    if "iph pd 0 1n" not in body:
        raise MeasurementError("benches/pixel_read.sp has no 'iph pd 0 1n' to set the light on")
    body = body.replace("iph pd 0 1n", f"iph pd 0 {LIGHT:.6g}")
    if phase is None:
        body = body.replace(".param high={vddd}", ".param high=0")
    body = body.replace("write pixel_read.raw", f"write {name(phase)}.raw")
    return lambda step: body.replace("tran 0.1u 2.7m", f"tran 0.1u 2.7m 0 {step}")


def name(phase):
    return f"pixel_read_{phase or 'none'}"


def run_phase(folder, phase, vsti, steps):
    """One phase, with each largest step in turn until ngspice carries the run to its end and every
    reset takes PD up to VSTI. A step too large for the reset pulse leaves a reset that the pixel
    never makes, so that phase too runs again with smaller steps. Returns the log, the step that
    carried the run, the logs of the runs dropped for a short reset, and the run with its reset
    times."""
    dropped, found = [], {}

    def accept(step):
        run = waves.load(folder / f"{name(phase)}.raw")
        found["resets"] = reset_times(run, vsti)
        found["run"] = run

    log, taken = spice.ngspice_steps(folder, name(phase), deck(phase), steps, accept=accept, dropped=dropped)
    return log, taken, dropped, found


def simulate(folder, phases, vsti, steps):
    """Run every phase, a few runs at a time. A phase that ngspice stops, or whose resets the steps
    cut short, runs again alone with smaller steps, because running every phase again does not fit
    in the bench's time. The spread then moves by up to about 600 e-, so the bench prints which
    phases took smaller steps."""
    with ThreadPoolExecutor(WORKERS) as pool:
        done = dict(zip(phases, pool.map(lambda phase: run_phase(folder, phase, vsti, steps), phases)))
    logs = {phase: log for phase, (log, _, _, _) in done.items()}
    for phase, log in logs.items():
        if runlog.fell_back(log):
            raise MeasurementError(f"{name(phase)}: the operating point did not converge and ngspice fell back to a transient one")
    # the cost counts the runs whose resets were cut short too
    cost = [runlog.statistics(log) for log in logs.values()]
    cost += [runlog.statistics(log) for _, _, dropped, _ in done.values() for log in dropped]
    taken_steps = sorted({step for _, step, _, _ in done.values()}, key=STEPS.index)
    for step in taken_steps[1:]:
        print(f"steps of up to {step}s in {', '.join(name(phase) for phase, (_, taken, _, _) in done.items() if taken == step)}")
    runs = {phase: found for phase, (_, _, _, found) in done.items()}
    return "/".join(taken_steps), sum(item["accepted"] for item in cost), sum(item["seconds"] for item in cost), runs


def main():
    global LIGHT
    if len(sys.argv) > 2:
        raise MeasurementError("usage: pixel_read.py [LIGHT]")
    if len(sys.argv) == 2:
        try:
            LIGHT = float(sys.argv[1])
        except ValueError:
            raise MeasurementError(f"the light {sys.argv[1]!r} is not a number of amperes") from None
        if not 1e-12 <= LIGHT <= 1e-7:
            raise MeasurementError(f"the light {LIGHT:g} A is outside 1 pA to 100 nA")
    # gives way to the whole-column long run, which has the tightest time limit
    os.nice(15)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vsti = float(os.environ["SIGNOFF_VSTI"])
    steps = STEPS[STEPS.index(FIRST_STEP.get(os.environ.get("SIGNOFF_CORNER", ""), STEPS[0])):]
    step, points, seconds, runs = simulate(folder, PHASES + (None,), vsti, steps)
    print(f"accepted time steps {points:.0f}, analysis time {seconds:.1f} s, over {len(PHASES) + 1} phases with every run done again counted, with steps of up to {step}s")

    totals = []
    spreads = []
    lifted = []
    for phase in PHASES + (None,):
        run, resets = runs[phase]["run"], runs[phase]["resets"]
        charge = LIGHT * np.diff(resets[:RESETS]) / ELECTRON
        totals.append(float(np.sum(charge)))
        spreads.append(float(np.std(charge)))
        if phase is not None:
            lifted += kicks(run, resets)
        print(f"{f'read from {phase}s' if phase else 'unread'}: mean charge per reset {np.mean(charge):.0f} e-, "
              f"spread {spreads[-1]:.0f} e-, 20-reset total {totals[-1]:.0f} e-")
    if not lifted:
        raise MeasurementError("no read fell clear of a reset, so the kick was not measured")
    difference = np.array(totals[:-1]) - totals[-1]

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
