#!/usr/bin/env python3
"""Pixel model at one corner: parameters fitted from transistor runs, then the model's figures."""

import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import model_fit, pulses, runlog, spice, waves  # noqa: E402
from measure.model_fit import ELECTRON  # noqa: E402
from measure.waves import MeasurementError  # noqa: E402

MODEL = ROOT / "build/model/pixel_model_tb"
PIXELS = 8  # pixels in the model's bench top
WORKERS = 3  # simulations at once, one thread each
LIGHT = 1e-9  # A
RESETS = 20  # a frame
CV_LEVELS = 10
FLICKER_BAND = (1.0, 350.0)  # Hz, the band of trip_noise.sp's 1/f figure
READ_PERIOD = 64e-6
READ_WIDTH = 3e-6
READ_PHASE = 20e-6  # first select of the first phase, as pixel_read.py
READ_SPACING = 8e-6  # between phases
STATISTICS_STEP = 0.5e-6  # s, the model's longest step in the noise runs
STATISTICS_TIME = 1.0  # s of simulated time a pixel in each noise run

# the follower's source in the transistor run with reads
QUIET = 5e-6  # s around a read in which no reset may fall
SETTLED = 5e-3  # V from the final lag that counts as settled in a read
RAMP_SETTLED = 4e-6  # s after the trip, where RST_N has settled
SPAN = 1e-6  # s on either side of a point for the relaxation's slope
GRID = 50e-9  # s, the run resampled for derivatives
RELAX_LEAST = 100.0  # V/s, slower relaxation is lost in the solver's tolerance
COVER_LEAD = 1e-6  # s from the start of the read that covers a trip to the trip without it


def environment():
    try:
        corner = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("corner", "vdd", "vsti", "vddd", "temp")}
        for name in ("vdd", "vsti", "vddd", "temp"):
            corner[name] = float(corner[name])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"the corner's environment is incomplete: {error}") from None
    corner["folder"] = Path(os.environ.get("SIGNOFF_DIR", "."))
    return corner


# transistor runs

def substitute(body, old, new):
    if old not in body:
        raise MeasurementError(f"the deck has no '{old.strip()}' to replace")
    return body.replace(old, new)


def period_deck(light, stop, step):
    body = spice.deck_body(ROOT / "benches/model_period.sp")
    body = substitute(body, ".param light=1n", f".param light={light}")
    body = substitute(body, "tran 20n 330u", f"tran {step} {stop}")
    return substitute(body, "write model_period.raw", f"write model_period_{light}.raw")


def trip_noise_deck():
    return substitute(spice.deck_body(ROOT / "benches/trip_noise.sp"), ".endc", "rusage everything\n.endc")


def read_noise_deck(level):
    body = spice.deck_body(ROOT / "benches/model_read_noise.sp")
    body = substitute(body, ".param level=1.1", f".param level={level:.4f}")
    return substitute(body, ".endc", "rusage everything\n.endc")


def cover_deck(start, stop):
    """model_read.sp with one read, from `start`, and the run stopped at `stop`."""
    body = spice.deck_body(ROOT / "benches/model_read.sp")
    body = substitute(body, "pulse(0 {vddd} 30u 0.2n 0.2n 3u 64u)", f"pulse(0 {{vddd}} {start:.9e} 0.2n 0.2n 3u 1)")
    body = substitute(body, "pulse(0 {vddd} 30u 0.2n 0.2n 2.5u 64u)", f"pulse(0 {{vddd}} {start:.9e} 0.2n 0.2n 2.5u 1)")
    body = substitute(body, "tran 0.1u 340u 0 50n", f"tran 0.1u {stop:.9e} 0 50n")
    return substitute(body, "write model_read.raw", "write model_cover.raw")


def simulate(corner):
    """Every transistor run, two at a time. Returns their logs by name."""
    # mid-swing, the trip point being near 0.55 V
    middle = 0.5 * (corner["vsti"] + 0.55)
    decks = {
        "model_fit": spice.deck_body(ROOT / "benches/model_fit.sp"),
        "model_read": spice.deck_body(ROOT / "benches/model_read.sp"),
        "model_trip_noise": trip_noise_deck(),
        "model_read_noise": read_noise_deck(middle),
    }
    # The reset's release is a sharp edge, and a long step that meets it can stop ngspice, so a
    # period run that stops is made again with shorter steps.
    periods = {"model_period_100p": ("100p", "3.1m", ("0.1u", "20n")), "model_period_1n": ("1n", "360u", ("20n", "10n"))}

    def run(name):
        if name in periods:
            light, stop, steps = periods[name]
            return spice.ngspice_steps(corner["folder"], name, lambda step: period_deck(light, stop, step), steps)[0]
        return spice.ngspice(corner["folder"], name, decks[name])
    with ThreadPoolExecutor(WORKERS) as pool:
        # The read that covers a trip is placed from the unread run's own trips, so that run goes first.
        futures = {name: pool.submit(run, name) for name in
                   ("model_period_1n", "model_fit", "model_period_100p", "model_read", "model_trip_noise", "model_read_noise")}
        futures["model_period_1n"].result()
        trips = reset_starts(waves.load(corner["folder"] / "model_period_1n.raw"), corner["vdd"])
        if len(trips) < 3:
            raise MeasurementError(f"model_period_1n: the pixel reset {len(trips)} times, three needed")
        decks["model_cover"] = cover_deck(trips[1] - COVER_LEAD, trips[2] + 10e-6)
        futures["model_cover"] = pool.submit(run, "model_cover")
        logs = {name: future.result() for name, future in futures.items()}

    for name, log in logs.items():
        if runlog.fell_back(log):
            raise MeasurementError(f"{name}: the operating point did not converge and ngspice fell back to a transient one")
        cost = runlog.statistics(log)
        print(f"{name}: accepted time steps {cost['accepted']:.0f}, analysis time {cost['seconds']:.1f} s")
    return logs


def reset_starts(run, vdd):
    _, falls = pulses.crossings(run.time, run["v(xdut.rst_n)"], 0.5 * vdd)
    return np.array(falls)


def transistor_period(run, vdd, name):
    starts = reset_starts(run, vdd)
    if len(starts) < 3:
        raise MeasurementError(f"{name}: the pixel reset {len(starts)} times, three needed")
    return float(starts[2] - starts[1])


def fit_node(folder, trip):
    """C(V) from the forced ramp's current less the leakage at the same level, and the law fitted to it."""
    sweep = waves.load(folder / "model_fit_leak.raw", axis="v(v-sweep)")
    order = np.argsort(sweep.time)
    levels, leakage = sweep.time[order], sweep["i(leak)"][order]

    run = waves.load(folder / "model_fit_10n.raw")
    forced, current = run["v(cpd)"], -run["i(vcap)"]
    ramp = np.gradient(forced, run.time)
    usable = (run.time > 2e-6) & (forced > trip + 0.01) & (forced < levels[-1]) & (ramp < 0)
    if np.count_nonzero(usable) < 100:
        raise MeasurementError(f"model_fit: the forced ramp has {np.count_nonzero(usable)} points above the threshold")
    capacitance = (current[usable] - np.interp(forced[usable], levels, leakage)) / ramp[usable]
    edges = np.linspace(forced[usable].min(), forced[usable].max(), CV_LEVELS + 1)
    bins = np.clip(np.digitize(forced[usable], edges) - 1, 0, CV_LEVELS - 1)
    volts = np.array([np.mean(forced[usable][bins == k]) for k in range(CV_LEVELS)])
    farads = np.array([np.median(capacitance[bins == k]) for k in range(CV_LEVELS)])
    print("C(V) points: " + ", ".join(f"{1e15 * c:.2f} fF at {v:.3f} V" for v, c in zip(volts, farads)))

    fixed, junction, potential, grading, error = model_fit.fit_capacitance(volts, farads)
    print(f"C(V): {1e15 * farads[0]:.1f} fF at {volts[0]:.2f} V to {1e15 * farads[-1]:.1f} fF at {volts[-1]:.2f} V, "
          f"law fitted within {error:.2f}% rms")
    print(f"leakage out of PD: {1e15 * leakage.min():.1f} to {1e15 * leakage.max():.1f} fA across the swing")
    return {"capacitance_fixed": fixed, "junction_capacitance": junction, "junction_potential": potential,
            "junction_grading": grading, "leakage": float(np.mean(leakage))}


def trip_point(run, vdd, node, name):
    """Crossing of the static threshold before the second reset, the times of PD's lowest point
    after it (the trip) and of its highest (the release), and PD there, from a run of one pixel."""
    starts = reset_starts(run, vdd)
    if len(starts) < 3:
        raise MeasurementError(f"{name}: the pixel reset {len(starts)} times, three needed")
    _, falls = pulses.crossings(run.time, run["v(pd)"], node["trip_static"])
    before = [when for when in falls if starts[0] < when < starts[1]]
    if not before:
        raise MeasurementError(f"{name}: PD did not cross the static threshold before the second reset")
    cross = before[-1]
    window = (run.time >= cross) & (run.time <= cross + 2e-6)
    times, pd = run.time[window], run["v(pd)"][window]
    lowest, highest = int(np.argmin(pd)), int(np.argmax(pd))
    if not 0 < lowest < highest:
        raise MeasurementError(f"{name}: PD's lowest and highest points after the crossing are out of order")
    if times[lowest] + RAMP_SETTLED > starts[2] - 2e-6:
        raise MeasurementError(f"{name}: the ramp is too short to take the reset level from")
    return cross, times[lowest], times[highest], pd[highest]


def fit_reset(bright, dim, vdd, node):
    """Trigger delay and reset time from the second reset at 10 nA, and the reset level and the
    time for which the switch supplies the light, from the ramps at 10 nA and 100 pA.

    RST_N's rising edge couples into PD and lifts it by some 10 mV as the switch lets go, so PD's
    highest point can come after the switch has stopped supplying the light. The level and the
    hold are therefore taken from the charge that each ramp holds RAMP_SETTLED after the trip, at
    two lights, and the model's reset ends no later than the hold; the 1 nA period is left to be
    predicted."""
    cross, trip, release, peak = trip_point(bright, vdd, node, "model_fit at 10 nA")
    _, dim_trip, _, _ = trip_point(dim, vdd, node, "model_period_100p")
    law = (node["capacitance_fixed"], node["junction_capacitance"], node["junction_potential"], node["junction_grading"])
    held = [model_fit.node_charge(run.at("v(pd)", when + RAMP_SETTLED), *law) for run, when in ((bright, trip), (dim, dim_trip))]
    hold, charge = model_fit.fit_reset_hold(held, (10e-9, 100e-12), RAMP_SETTLED, node["leakage"])
    level = model_fit.node_voltage(charge, *law)
    reset_time = min(release - trip, hold)
    print(f"reset at 10 nA: PD's peak {peak:.4f} V; from the ramps at 10 nA and 100 pA {RAMP_SETTLED * 1e6:.0f} us after the trip, "
          f"level {level:.4f} V and the switch supplying the light for {1e6 * hold:.3f} us")
    return {"trip_delay": float(trip - cross), "reset_time": float(reset_time), "reset_level": level, "light_hold": hold}


def uniform(run, names):
    grid = np.arange(run.time[0], run.time[-1], GRID)
    return grid, {name: np.interp(grid, run.time, run[name]) for name in names}


def fit_source(run, vdd, node):
    """The follower source's parameters from the 1 nA run with a read every 64 us."""
    time, trace = uniform(run, ("v(pd)", "v(xdut.src)", "v(xdut.rst_n)", "v(rseln)"))
    pd, src = trace["v(pd)"], trace["v(xdut.src)"]
    lag = src - pd
    resets = reset_starts(run, vdd)
    rises, falls = pulses.crossings(run.time, run["v(rseln)"], 0.5 * vdd)
    if len(resets) < 2 or not falls:
        raise MeasurementError(f"model_read: {len(resets)} resets and {len(falls)} reads, two and one needed")

    def at(values, when):
        return float(np.interp(when, time, values))

    # a reset's jump
    follows = []
    for start in resets:
        window = (time > start) & (time < start + 2e-6)
        if not np.any(window) or start - 0.3e-6 < time[0]:
            continue
        release = time[window][int(np.argmax(pd[window]))] + 0.1e-6
        moved = at(pd, release) - at(pd, start - 0.3e-6)
        follows.append((at(src, release) - at(src, start - 0.3e-6)) / moved)
    if not follows:
        raise MeasurementError("model_read: no reset fell inside the run")
    follow = float(np.median(follows))

    # reads clear of resets, and the relaxation after each
    reads, rates, lags = [], [], []
    capacitance = lambda level: node["capacitance_fixed"] + node["junction_capacitance"] * model_fit.junction_capacitance(
        level, node["junction_potential"], node["junction_grading"])
    for start in falls:
        after = [when for when in rises if when > start]
        if not after or start - 2e-6 < time[0]:
            continue
        end = after[0]
        if np.any((resets > start - QUIET) & (resets < end + QUIET)):
            continue
        before = (time >= start - 2e-6) & (time <= start)
        slope, offset = np.polyfit(time[before], pd[before], 1)
        kick = at(pd, end) - (slope * end + offset)
        final = float(np.median(lag[(time >= end - 0.5e-6) & (time <= end)]))
        during = (time >= start) & (time <= end)
        unsettled = time[during][np.abs(lag[during] - final) > SETTLED]
        settle = (unsettled[-1] - start) / 3 if len(unsettled) else GRID
        moved = at(src, end) - at(src, start) - follow * (at(pd, end) - at(pd, start))
        reads.append((final, max(settle, GRID), kick * capacitance(at(pd, end)) / moved))

        later = [when for when in list(falls) + list(resets) if when > end + 1e-6]
        stop = min(later) - 1e-6 if later else time[-1]
        span = int(round(SPAN / GRID))
        index = np.nonzero((time > end + 0.5e-6 + SPAN) & (time < stop - SPAN))[0]
        index = index[(index >= span) & (index < len(time) - span)]
        change = (src[index + span] - src[index - span]) - follow * (pd[index + span] - pd[index - span])
        rate = -change / (2 * SPAN)
        keep = rate > RELAX_LEAST
        rates += list(rate[keep])
        lags += list(lag[index][keep])
    if not reads:
        raise MeasurementError("model_read: no read fell clear of a reset")
    rest, slope = model_fit.fit_relaxation(lags, rates)
    final, settle, couple = np.median(np.array(reads), axis=0)
    print(f"follower source: {len(reads)} reads clear of resets, {len(rates)} points of relaxation, "
          f"jump at a reset {follow:.3f} of PD's")
    return {"source_follow": follow, "source_couple": float(couple), "source_rest": rest, "source_slope": slope,
            "source_read": float(final), "source_read_time": float(settle)}


def fit_hold(folder, vdd, node):
    """The reset switch's hold on PD against SRC's coupling, from the reset inside the read of the
    covered run."""
    unread = waves.load(folder / "model_period_1n.raw")
    covered = waves.load(folder / "model_cover.raw")
    free, trips = reset_starts(unread, vdd), reset_starts(covered, vdd)
    if len(free) < 2 or len(trips) < 2:
        raise MeasurementError(f"model_cover: {len(trips)} resets with the read and {len(free)} without, two needed")
    read_end = free[1] - COVER_LEAD + READ_WIDTH
    if not free[1] - COVER_LEAD < trips[1] < read_end - 0.5e-6:
        raise MeasurementError("model_cover: the second reset does not fall inside the read")
    offset = np.arange(0.0, read_end - 0.1e-6 - trips[1], 10e-9)
    pd = np.interp(trips[1] + offset, covered.time, covered["v(pd)"])
    moved = pd - np.interp(free[1] + offset, unread.time, unread["v(pd)"])
    source = np.interp(trips[1] + offset, covered.time, covered["v(xdut.src)"])
    capacitance = node["capacitance_fixed"] + node["junction_capacitance"] * float(model_fit.junction_capacitance(
        node["reset_level"], node["junction_potential"], node["junction_grading"]))
    hold = model_fit.fit_hold(offset, moved, source, pd, node["source_follow"], node["source_couple"], capacitance,
                              node["reset_time"])
    print(f"reset inside the read: PD {1e3 * moved[-1]:+.2f} mV against a reset without one by the end of the read, "
          f"the switch takes up SRC's coupling for {1e6 * hold:.3f} us")
    return {"reset_hold": hold}


def fit(corner, logs):
    folder = corner["folder"]
    parameters = {"temperature": corner["temp"] + 273.15, "flicker_low": FLICKER_BAND[0], "flicker_high": FLICKER_BAND[1]}
    parameters["trip_static"] = model_fit.figure(logs["model_fit"], "fit_trip_static")
    parameters.update(fit_node(folder, parameters["trip_static"]))
    parameters.update(fit_reset(waves.load(folder / "model_fit_10n.raw"), waves.load(folder / "model_period_100p.raw"),
                                corner["vdd"], parameters))
    parameters.update(fit_source(waves.load(folder / "model_read.raw"), corner["vdd"], parameters))
    parameters.update(fit_hold(folder, corner["vdd"], parameters))
    parameters["trip_white"] = 1e-3 * model_fit.figure(logs["model_trip_noise"], "trip_white_mv")
    parameters["trip_flicker"] = 1e-3 * model_fit.figure(logs["model_trip_noise"], "trip_flicker_mv")
    gain = model_fit.figure(logs["model_read_noise"], "fit_read_gain")
    if not 0.5 < gain < 1.2:
        raise MeasurementError(f"model_read_noise: the read path's gain from PD is {gain:.3f}")
    parameters["read_noise_estimate"] = model_fit.figure(logs["model_read_noise"], "fit_read_output") / gain
    return parameters


# model runs

def run_model(corner, name, **options):
    """One run of the model's bench top; returns each pixel's trip times."""
    trips = corner["folder"] / f"{name}.trips"
    arguments = [str(MODEL), f"+pixel_params={corner['folder'] / 'pixel_params.txt'}", f"+trips={trips}"]
    arguments += [f"+{key}={value}" for key, value in options.items()]
    done = subprocess.run(arguments, capture_output=True, text=True, cwd=corner["folder"])
    (corner["folder"] / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or "pixel_model_tb: at least" not in done.stdout:
        lines = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
        raise MeasurementError(f"the model run {name} failed: {' / '.join(lines[-3:]) or f'exit code {done.returncode}'}")
    try:
        table = np.loadtxt(trips, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"the model run {name} left no readable trip times: {error}") from None
    if table.shape[0] == 0:
        raise MeasurementError(f"the model run {name} did not trip at all")
    if table.shape[1] != 2:
        raise MeasurementError(f"the model run {name} wrote {table.shape[1]} columns of trip times, two expected")
    return [table[table[:, 0] == pixel, 1] for pixel in range(PIXELS)]


def model_period(corner, light, stop):
    found = run_model(corner, f"period_{light:.0e}", photocurrent=light, stop=stop, pixel_noise=0)[0]
    if len(found) < 3:
        raise MeasurementError(f"the model reset {len(found)} times at {light:.0e} A, three needed")
    return float(found[2] - found[1])


def cover_check(corner):
    """A read that starts COVER_LEAD before the second trip, on the transistors and on the model:
    how late that trip comes and how much shorter the ramp after it is, s."""
    vdd = corner["vdd"]
    unread = reset_starts(waves.load(corner["folder"] / "model_period_1n.raw"), vdd)
    covered = reset_starts(waves.load(corner["folder"] / "model_cover.raw"), vdd)
    if len(covered) < 3:
        raise MeasurementError(f"model_cover: the pixel reset {len(covered)} times, three needed")
    transistors = (covered[1] - unread[1], (covered[2] - covered[1]) - (unread[2] - unread[1]))

    common = {"photocurrent": LIGHT, "pixel_noise": 0, "resets": 3, "stop": 1e-3}
    free = run_model(corner, "cover_unread", **common)[0]
    if len(free) < 3:
        raise MeasurementError(f"the model reset {len(free)} times without reads, three needed")
    read = run_model(corner, "cover_read", read_period=1.0, read_width=READ_WIDTH, read_phase=free[1] - COVER_LEAD,
                     read_spacing=0.0, **common)[0]
    if len(read) < 3:
        raise MeasurementError(f"the model reset {len(read)} times with the covering read, three needed")
    model = (read[1] - free[1], (read[2] - read[1]) - (free[2] - free[1]))
    return transistors, model


def read_spread(corner):
    """pixel_read's case on the model: 20-reset totals at eight read phases against an unread pixel."""
    common = {"photocurrent": LIGHT, "pixel_noise": 0, "resets": RESETS + 1, "stop": 5e-3}
    unread = run_model(corner, "unread", **common)[0]
    phased = run_model(corner, "phases", read_period=READ_PERIOD, read_width=READ_WIDTH, read_phase=READ_PHASE,
                       read_spacing=READ_SPACING, **common)
    total = LIGHT * (unread[RESETS] - unread[0]) / ELECTRON
    difference = np.array([LIGHT * (trips[RESETS] - trips[0]) / ELECTRON - total for trips in phased])
    print(f"model, read differences from the unread total: {', '.join(f'{value:.0f}' for value in difference)} e-")
    return float(np.std(difference)), 100 * float(np.mean(difference)) / total


def noise_runs(corner):
    """Frame totals of 20 resets with each noise source alone and together. Returns their rms
    spreads in e-, and the mean frame total."""
    reads = {"read_period": READ_PERIOD, "read_width": READ_WIDTH, "read_phase": READ_PHASE, "read_spacing": READ_SPACING}
    common = {"photocurrent": LIGHT, "stop": STATISTICS_TIME, "pixel_step": STATISTICS_STEP}
    cases = {
        "all": dict(reads),
        "shot": {"pixel_noise_sources": "shot"},
        "ktc": {"pixel_noise_sources": "ktc"},
        "white": {"pixel_noise_sources": "white"},
        "flicker": {"pixel_noise_sources": "flicker"},
        "reads": dict(reads, pixel_noise=0),
    }
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = dict(zip(cases, pool.map(lambda name: run_model(corner, f"noise_{name}", **common, **cases[name]), cases)))

    spreads = {}
    mean = None
    for name, pixels in runs.items():
        # the first two resets start from pd_start and are left out
        totals = np.concatenate([model_fit.frame_totals(trips[2:], LIGHT, RESETS) for trips in pixels])
        if len(totals) < 100:
            raise MeasurementError(f"the model run noise_{name} gave {len(totals)} frames, 100 needed")
        spreads[name] = float(np.std(totals, ddof=1))
        if name == "all":
            mean = float(np.mean(totals))
            print(f"model noise runs: {len(totals)} frames of {RESETS} resets in each, {STATISTICS_TIME:.1f} s on each of {PIXELS} pixels")
    return spreads, mean, runs["all"]


def read_noise_electrons(parameters):
    """The read's .noise estimate in electrons, on the node's capacitance at mid-swing."""
    node = parameters["capacitance_fixed"] + parameters["junction_capacitance"] * float(model_fit.junction_capacitance(
        0.5 * (parameters["reset_level"] + parameters["trip_static"]), parameters["junction_potential"], parameters["junction_grading"]))
    return parameters["read_noise_estimate"] * node / ELECTRON


def write_snr_curve(path, pixels, read):
    """SNR of frames of 1 to 20 resets from the run with every source, beside the shot-noise
    limit of the same charge, for the datasheet's plot."""
    lines = ["resets,snr_db,shot_limit_db"]
    for resets in range(1, RESETS + 1):
        totals = np.concatenate([model_fit.frame_totals(trips[2:], LIGHT, resets) for trips in pixels])
        mean = float(np.mean(totals))
        noise = math.hypot(float(np.std(totals, ddof=1)), read)
        lines.append(f"{resets},{20 * math.log10(mean / noise):.3f},{10 * math.log10(mean):.3f}")
    path.write_text("\n".join(lines) + "\n")


def main():
    os.nice(10)
    corner = environment()
    if not MODEL.is_file():
        raise MeasurementError(f"{MODEL.relative_to(ROOT)} is not built (make model)")
    report(corner, simulate(corner))


def report(corner, logs):
    folder = corner["folder"]
    vdd = corner["vdd"]

    parameters = fit(corner, logs)
    path = folder / "pixel_params.txt"
    model_fit.write_parameters(path, parameters, [
        f"Pixel model parameters fitted by benches/model_run.py at the {corner['corner']} corner",
        f"(VDD {vdd} V, VSTI {corner['vsti']} V, {corner['temp']:g} C); read_noise_estimate and the trip noise are .noise estimates.",
    ])
    model_fit.read_parameters(path)
    for name in model_fit.NAMES:
        print(f"parameter {name} {parameters[name]:.4e}")

    # period against the transistors
    reference = {
        "1n": transistor_period(waves.load(folder / "model_period_1n.raw"), vdd, "model_period_1n"),
        "10n": transistor_period(waves.load(folder / "model_fit_10n.raw"), vdd, "model_fit"),
        "100p": transistor_period(waves.load(folder / "model_period_100p.raw"), vdd, "model_period_100p"),
    }
    predicted = {"1n": model_period(corner, 1e-9, 360e-6), "10n": model_period(corner, 10e-9, 36e-6),
                 "100p": model_period(corner, 100e-12, 3.1e-3)}
    for light in reference:
        error = 100 * (predicted[light] / reference[light] - 1)
        print(f"period at {light}A: transistors {1e6 * reference[light]:.3f} us, model {1e6 * predicted[light]:.3f} us, {error:+.2f}%")

    transistors, model = cover_check(corner)
    print(f"read covering a trip: the trip comes {1e6 * transistors[0]:.3f} us late on the transistors and "
          f"{1e6 * model[0]:.3f} us on the model, the ramp after changes by {1e6 * transistors[1]:+.3f} us and "
          f"{1e6 * model[1]:+.3f} us")

    spread, gain = read_spread(corner)
    spreads, mean, frames = noise_runs(corner)
    read = read_noise_electrons(parameters)
    total = math.hypot(spreads["all"], read)
    # The 1/f part's own run is taken out of the total, which keeps both SNR figures on one set of frames.
    white = math.sqrt(total ** 2 - spreads["flicker"] ** 2)
    write_snr_curve(folder / "snr_vs_resets.csv", frames, read)

    print(f"period_error_pct = {abs(100 * (predicted['1n'] / reference['1n'] - 1)):.3f}")
    print(f"period_error_10n_pct = {abs(100 * (predicted['10n'] / reference['10n'] - 1)):.3f}")
    print(f"period_error_100p_pct = {abs(100 * (predicted['100p'] / reference['100p'] - 1)):.3f}")
    print(f"frame_charge_e = {mean:.0f}")
    print(f"noise_total_e = {total:.0f}")
    print(f"noise_shot_e = {spreads['shot']:.0f}")
    print(f"noise_ktc_e = {spreads['ktc']:.0f}")
    print(f"noise_trip_white_e = {spreads['white']:.0f}")
    print(f"noise_trip_flicker_e = {spreads['flicker']:.0f}")
    print(f"noise_read_estimate_e = {read:.0f}")
    print(f"noise_read_phase_e = {spreads['reads']:.0f}")
    print(f"snr_db = {20 * math.log10(mean / total):.2f}")
    print(f"snr_white_db = {20 * math.log10(mean / white):.2f}")
    print(f"read_spread_e = {spread:.1f}")
    print(f"read_gain_pct = {gain:.4f}")
    print(f"cover_delay_us = {1e6 * model[0]:.3f}")
    print(f"cover_delay_transistors_us = {1e6 * transistors[0]:.3f}")
    print(f"cover_ramp_us = {1e6 * model[1]:.3f}")
    print(f"cover_ramp_transistors_us = {1e6 * transistors[1]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
