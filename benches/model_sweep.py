#!/usr/bin/env python3
"""The model's effective SNR against light around 1 nA, from the parameters that the model bench
fitted at a corner: the same noise run as that bench's, at each light.

    build/venv/bin/python benches/model_sweep.py RUN_FOLDER [LOW HIGH STEP]

RUN_FOLDER holds a model bench run's pixel_params.txt (for example
build/signoff/column/spec/model/typical). Lights are in A, by default 0.950 nA to 1.050 nA in 0.5%
steps. The runs go into build/model_sweep/<folder name>/, one folder a light, three at a time.
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_run  # noqa: E402
from measure import model_fit  # noqa: E402
from measure.waves import MeasurementError  # noqa: E402

WORKERS = 3


def snr_at(params, light, work):
    """SNR of 20-reset frames at one light, with the reads of the model bench's noise run."""
    folder = work / f"{light:.4e}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pixel_params.txt").write_text(params.read_text())
    corner = {"folder": folder}
    reads = {"read_period": model_run.READ_PERIOD, "read_width": model_run.READ_WIDTH,
             "read_phase": model_run.READ_PHASE, "read_spacing": model_run.READ_SPACING}
    pixels = model_run.run_model(corner, "all", photocurrent=light, stop=model_run.STATISTICS_TIME,
                                 pixel_step=model_run.STATISTICS_STEP, **reads)
    totals = np.concatenate([model_fit.frame_totals(trips[2:], light, model_run.RESETS) for trips in pixels])
    values = model_fit.read_parameters(folder / "pixel_params.txt")
    noise = math.hypot(float(np.std(totals, ddof=1)), model_run.read_noise_electrons(values))
    period = float(np.median(np.diff(pixels[0])))
    return period, 20 * math.log10(float(np.mean(totals)) / noise)


def main():
    if len(sys.argv) not in (2, 5):
        raise MeasurementError("usage: model_sweep.py RUN_FOLDER [LOW HIGH STEP]")
    params = Path(sys.argv[1]) / "pixel_params.txt"
    if not params.is_file():
        raise MeasurementError(f"{params} does not exist: run the model bench first")
    low, high, step = (float(value) for value in sys.argv[2:]) if len(sys.argv) == 5 else (0.95e-9, 1.05e-9, 0.005e-9)
    lights = np.arange(low, high + 0.5 * step, step)
    work = ROOT / "build/model_sweep" / Path(sys.argv[1]).name
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda light: snr_at(params, light, work), lights))
    print("light_na period_us period_over_read snr_db")
    for light, (period, snr) in zip(lights, results):
        print(f"{1e9 * light:.4f} {1e6 * period:.3f} {period / model_run.READ_PERIOD:.4f} {snr:.2f}")
    worst = int(np.argmin([snr for _, snr in results]))
    print(f"lowest_snr_db = {results[worst][1]:.2f} at {1e9 * lights[worst]:.4f} nA")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        sys.exit(1)
