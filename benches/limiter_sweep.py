#!/usr/bin/env python3
"""The pixel's figures against an ideal limiter bias: VLIM from one 1/8 um pMOS diode on VSTI (a
finger of the reference's VLIM diode) fed by an ideal current, in place of the reference's VLIM.

    build/venv/bin/python benches/limiter_sweep.py BENCH LEGS CONDITION...

BENCH is pixel_10n, pixel_1n or trip_noise, run first with signoff sim so that
build/signoff/column.sim.BENCH/spec/BENCH/CONDITION holds the condition's deck and cells. LEGS are
the diode's currents in nA, comma-separated (the limiter's plateau is about 3.3 times the leg).
Each run goes into build/limiter_sweep/BENCH/CONDITION_LEG/, four at a time, one thread each.
pixel_1n runs also print the pixel's power from each supply.
"""

import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORKERS = 4
BIAS = "xbias vdd vsti 0 vbp vbn vlim vrp bias_core"
# The reference's own VLIM keeps a load like the pixels' gates: left bare, its node once stopped a
# pixel_1n run with a time step too small.
LEG = ("xbias vdd vsti 0 vbp vbn vlim_reference vrp bias_core\ncreference vlim_reference vsti 1p\n"
       "xleg vlim vlim vsti vsti sg13_hv_pmos w=1u l=8u\nileg vlim 0 dc {leg}n")
POWER = "let power_nw = pavg * 1e9"
SUPPLIES = POWER + """
let supply_vdd = -v(vddp) * i(vddpix)
let supply_vsti = -v(vstip) * i(vstipix)
let supply_vddd = -v(vdddp) * i(vdddpix)
meas tran avg_vdd avg supply_vdd from=t2 to=t3
meas tran avg_vsti avg supply_vsti from=t2 to=t3
meas tran avg_vddd avg supply_vddd from=t2 to=t3
let vdd_nw = avg_vdd * 1e9
let vsti_nw = avg_vsti * 1e9
let vddd_nw = avg_vddd * 1e9
echo "vdd_nw = $&vdd_nw"
echo "vsti_nw = $&vsti_nw"
echo "vddd_nw = $&vddd_nw"
"""
FIGURES = ("plateau_na", "trip_mv", "dead_time_ns", "rst_pulse_ns", "power_nw", "vdd_nw", "vsti_nw", "vddd_nw",
           "trip_white_mv", "trip_flicker_mv")


class SweepError(Exception):
    pass


def run(bench, condition, leg):
    source = ROOT / "build/signoff" / f"column.sim.{bench}"
    deck_folder = source / "spec" / bench / condition
    if not (deck_folder / "run.sp").is_file():
        raise SweepError(f"{deck_folder}/run.sp does not exist: run signoff sim for {bench} first")
    folder = ROOT / "build/limiter_sweep" / bench / f"{condition}_{leg:g}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(deck_folder / "cells.spice", folder)
    shutil.copy(source / "spice/.spiceinit", folder)
    deck = (deck_folder / "run.sp").read_text()
    if deck.count(BIAS) != 1:
        raise SweepError(f"{deck_folder}/run.sp has no single line '{BIAS}'")
    deck = deck.replace(BIAS, LEG.format(leg=leg))
    if bench == "pixel_1n":
        if deck.count(POWER) != 1:
            raise SweepError(f"{deck_folder}/run.sp has no single line '{POWER}'")
        deck = deck.replace(POWER, SUPPLIES)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SweepError(f"ngspice failed in {folder}")
    values = dict(re.findall(r"^(\w+) = ([-+\d.eE]+)", done.stdout, re.M))
    return {name: float(values[name]) for name in FIGURES if name in values}


def main():
    if len(sys.argv) < 4:
        raise SweepError("usage: limiter_sweep.py BENCH LEGS CONDITION...")
    bench, conditions = sys.argv[1], sys.argv[3:]
    legs = [float(leg) for leg in sys.argv[2].split(",")]
    jobs = [(condition, leg) for condition in conditions for leg in legs]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: run(bench, *job), jobs))
    for (condition, leg), figures in zip(jobs, results):
        if not figures:
            raise SweepError(f"{bench} at {condition}, {leg:g} nA printed no figure")
        print(condition, f"leg_na = {leg:g}", " ".join(f"{name} = {value:.4g}" for name, value in figures.items()))


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        print(f"limiter_sweep: {error}", file=sys.stderr)
        sys.exit(1)
