#!/usr/bin/env python3
"""Datasheet plots from the runs that signoff leaves in build/signoff."""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FuncFormatter  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff"
DOC = ROOT / "doc"
CORNERS = ("typical", "slow", "fast")
ELECTRON = 1.602176634e-19

plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "figure.dpi": 100, "axes.grid": True, "grid.alpha": 0.3})


class MissingRun(Exception):
    pass


def condition_folders(bench, config="column"):
    """Run folders of a bench, typical first, from `signoff sim` and then from a whole `signoff run`."""
    rank = {corner: i for i, corner in enumerate(CORNERS)}
    folders = []
    for spec in (RUNS / f"{config}.sim.{bench}" / "spec" / bench, RUNS / config / "spec" / bench):
        found = [path for path in spec.glob("*") if path.is_dir()] if spec.is_dir() else []
        folders += sorted(found, key=lambda path: (rank.get(path.name.split("_")[0], len(rank)), path.name))
    return folders


def find_output(bench, name, config="column"):
    for folder in condition_folders(bench, config):
        if (folder / name).is_file():
            return folder
    raise MissingRun(f"{name} is missing: run `signoff sim signoff/{config}.toml {bench} --corner typical` "
                     f"(looked in {RUNS.relative_to(ROOT)}/{config}.sim.{bench}/spec/{bench}/*/)")


def netlist(folder, cell):
    """'extracted' or 'schematic', from the header signoff writes above each cell it hands the run."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise MissingRun(f"{cells.relative_to(ROOT)} is missing, so the run's netlist is unknown")
    for line in cells.read_text().splitlines():
        if line == f"* {cell}" or line.startswith(f"* {cell},"):
            return "extracted" if "extracted" in line else "schematic"
    raise MissingRun(f"{cells.relative_to(ROOT)} holds no cell {cell}")


def condition(folder):
    """'typical, 0 C, VSTI 1.5 V' from a folder named typical_temp_0_vsti_1.5."""
    parts = folder.name.split("_")
    words = [parts[0]]
    for key, value in zip(parts[1::2], parts[2::2]):
        words.append(f"{value} C" if key == "temp" else f"{key.upper()} {value} V")
    return ", ".join(words)


def printed(log, name):
    match = re.findall(rf"^{name}\s*=\s*(\S+)", log.read_text(), re.M)
    if not match:
        raise MissingRun(f"{log.relative_to(ROOT)} prints no {name}")
    return float(match[-1])


def columns(path, count):
    """wrdata writes a time column beside every vector."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise MissingRun(f"{path.relative_to(ROOT)} does not hold {count} vectors")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(count)]


def save(figure, name, dpi=100):
    path = DOC / name
    figure.savefig(path, dpi=dpi)
    plt.close(figure)
    print(f"{path.relative_to(ROOT)}: {path.stat().st_size / 1024:.0f} kB")


# reset train at 10 nA

def reset_train():
    folder = find_output("pixel_10n", "pixel_10n_train.txt")
    time, (pd, rst) = columns(folder / "pixel_10n_train.txt", 2)
    log = folder / "run.log"
    trip = printed(log, "trip_mv") / 1e3
    dead = printed(log, "dead_time_ns")

    # the bench's crossing, and the light lost per reset counted on from it
    first = time[np.argmax(pd > 1.2)]
    after = np.nonzero((time > first) & (pd < trip))[0][0]
    cross = np.interp(trip, pd[after:after - 2:-1], time[after:after - 2:-1])
    release = cross + dead * 1e-9

    figure, (top, zoom) = plt.subplots(1, 2, figsize=(7.5, 3), gridspec_kw={"width_ratios": [3, 2]})
    for axis in (top, zoom):
        axis.plot(time * 1e6, pd, label="PD")
        axis.plot(time * 1e6, rst, label="RST")
        axis.axhline(trip, color="grey", lw=0.7, ls="--")
        axis.axvspan(cross * 1e6, release * 1e6, color="tab:red", alpha=0.25, lw=0)
        axis.set_xlabel("time (us)")
    top.set_ylabel("V")
    top.legend(loc="upper right")
    zoom.set_xlim(cross * 1e6 - 0.3, release * 1e6 + 1.0)
    zoom.annotate(f"dead time {dead:.0f} ns", (release * 1e6, 0.9 * pd.max()), xytext=(8, 0), textcoords="offset points")
    figure.suptitle(f"Reset train at 10 nA, pixel_10n, {condition(folder)}, {netlist(folder, 'pixel')} pixel; "
                    f"static trip point dashed, dead time shaded", fontsize=8)
    figure.tight_layout()
    save(figure, "plot_reset_train.png")


# period against photocurrent

def period():
    log = find_output("column_long", "command.log") / "command.log"
    text = log.read_text()
    lights, periods = [], []
    for light, times in re.findall(r"^pixel\s+\d+ at\s+([\d.]+) pA: \d+ resets at ([\d. ]+?)(?: \.\.\.)? us;", text, re.M):
        resets = np.array(times.split(), float) * 1e-6
        if len(resets) >= 2:
            lights.append(float(light) * 1e-12)
            periods.append(np.median(np.diff(resets)))
    charge = re.search(r"swing charge (\d+) e-", text)
    if len(lights) < 2 or not charge:
        raise MissingRun(f"{log.relative_to(ROOT)} holds no reset trains or no calibration line")
    lights, periods = np.array(lights), np.array(periods)

    figure, axis = plt.subplots(figsize=(5, 3.2))
    span = np.logspace(np.log10(lights.min()) - 0.1, np.log10(lights.max()) + 0.1, 50)
    axis.loglog(span, float(charge.group(1)) * ELECTRON / span, color="grey", lw=0.8,
                label=f"swing charge / I ({int(charge.group(1)):,} e-, calibration)")
    axis.loglog(lights, periods, "o", ms=4, label="median period of each pixel's train")
    axis.set_xlabel("photocurrent (A)")
    axis.set_ylabel("reset period (s)")
    axis.legend(loc="upper right")
    axis.set_title(f"Period against photocurrent, column_long, {condition(log.parent)}, {netlist(log.parent, 'pixel')} pixel")
    figure.tight_layout()
    save(figure, "plot_period.png")


# column settling after row select

def settling():
    folder = find_output("readout", "readout_settling.txt")
    time, (out, column) = columns(folder / "readout_settling.txt", 2)
    deck = (folder / "run.sp").read_text()
    edges = [float(re.search(rf"^vsel{row} \S+ 0 pulse\(0 \S+ ([\d.]+)u", deck, re.M).group(1)) * 1e-6
             for row in (1, 2)]
    hold = re.search(r"^vsh \S+ 0 pulse\(0 \S+ ([\d.]+)u \S+ \S+ ([\d.]+)u ([\d.]+)u\)", deck, re.M)
    start, width, repeat = (float(value) * 1e-6 for value in hold.groups())
    log = folder / "run.log"
    settled = [edges[0] + printed(log, "settle_fall") * 1e-6, edges[1] + printed(log, "settle_rise") * 1e-6]
    finals = [printed(log, "final1"), printed(log, "final2")]

    figure, (wave, error) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    wave.plot(time * 1e6, column, label="COL", lw=0.9)
    wave.plot(time * 1e6, out, label="OUT into 2 pF", lw=0.9)
    for i, (edge, done) in enumerate(zip(edges, settled)):
        slot = (time >= edge) & (time < edge + repeat)
        error.plot(time[slot] * 1e6, (out[slot] - finals[i]) * 1e3, color="tab:orange", lw=0.9)
        for axis in (wave, error):
            axis.axvline(edge * 1e6, color="grey", lw=0.7, ls="--")
            axis.axvline((start + width + repeat * round((edge - start) / repeat)) * 1e6, color="tab:purple", lw=0.7, ls=":")
            axis.axvspan(edge * 1e6, done * 1e6, color="tab:green", alpha=0.15, lw=0)
        wave.annotate(f"{(done - edge) * 1e6:.2f} us", (done * 1e6, np.interp(done, time, out)),
                      xytext=(4, -12), textcoords="offset points")
    error.axhspan(-2, 2, color="grey", alpha=0.15, lw=0)
    error.set_ylim(-6, 6)
    error.set_ylabel("OUT - held (mV)")
    error.set_xlim(edges[0] * 1e6 - 1, edges[1] * 1e6 + 4)
    error.set_xlabel("time (us)")
    wave.set_ylabel("V")
    wave.legend(loc="lower right")
    wave.set_title(f"Column settling to 2 mV after row select (dashed; hold edges dotted), readout, "
                   f"{condition(folder)}, {netlist(folder, 'pixel')} pixel", fontsize=7.5)
    figure.tight_layout()
    save(figure, "plot_settling.png")


# effective SNR against resets, from the model

def snr():
    # planted faults run in copies under faults/, whose curves are not the design's
    tables = sorted(path for path in RUNS.glob("**/snr_vs_resets.csv") if "faults" not in path.parts)
    if not tables:
        raise MissingRun(f"no snr_vs_resets.csv under {RUNS.relative_to(ROOT)}: the model bench must write it "
                         "(columns resets, snr_db, shot_limit_db)")
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for table in tables:
        with table.open() as handle:
            rows = list(csv.DictReader(handle))
        try:
            resets = np.array([float(row["resets"]) for row in rows])
            value = np.array([float(row["snr_db"]) for row in rows])
            shot = np.array([float(row["shot_limit_db"]) for row in rows])
        except (KeyError, ValueError) as error:
            raise MissingRun(f"{table.relative_to(ROOT)} does not have the columns resets, snr_db, shot_limit_db ({error})")
        corner = table.parent.name
        line, = axis.semilogx(resets, value, "o-", ms=3, label=f"model, {corner}")
        axis.semilogx(resets, shot, color=line.get_color(), lw=0.8, ls="--", label=f"shot-noise limit, {corner}")
    axis.axhline(64, color="red", lw=0.8, ls=":", label="limit at 20 resets")
    axis.set_xlabel("resets in a frame")
    axis.set_ylabel("effective SNR (dB)")
    axis.legend(loc="lower right", fontsize=6)
    axis.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_title(f"Effective SNR against resets at 1 nA, {tables[0].parent.parent.name} bench, real-number model",
                   fontsize=8)
    figure.tight_layout()
    save(figure, "plot_snr.png")


# drawn layouts, as layout/render.py leaves them

def layouts():
    cells = ("pixel_strip", "mirror_bank", "bias_core")
    pictures = [DOC / f"layout_{cell}.png" for cell in cells]
    missing = [path for path in pictures if not path.is_file()]
    if missing:
        raise MissingRun(f"{', '.join(str(path.relative_to(ROOT)) for path in missing)} missing: run `make pictures`")
    figure, axes = plt.subplots(1, 3, figsize=(7, 3.2), gridspec_kw={"width_ratios": [1, 0.6, 2.6]})
    for axis, cell, path in zip(axes, cells, pictures):
        axis.imshow(mpimg.imread(path), interpolation="antialiased")
        axis.set_title(cell)
        axis.axis("off")
    figure.suptitle("Drawn layouts from build/layout (four pixels at 15 um by 20 um, the column load, the reference)",
                    fontsize=8)
    figure.tight_layout()
    save(figure, "plot_layouts.png", dpi=90)


def main():
    failed = []
    for plot in (reset_train, period, settling, snr, layouts):
        try:
            plot()
        except MissingRun as error:
            failed.append(f"{plot.__name__}: {error}")
    for line in failed:
        print(line, file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
