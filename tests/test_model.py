"""The pixel model's noise generator, its parameter file, and the fits that feed it."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import model_fit
from measure.waves import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
NOISE = ROOT / "build/model/pixel_noise_tb"
MODEL = ROOT / "build/model/pixel_model_tb"


def draws(tmp_path, **options):
    out = tmp_path / "draws.txt"
    arguments = [str(NOISE), f"+out={out}"] + [f"+{key}={value}" for key, value in options.items()]
    done = subprocess.run(arguments, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return np.loadtxt(out)


def spectrum(values, rate, length):
    """One-sided density by Welch's method, Hann windows overlapping by half."""
    window = np.hanning(length)
    segments = [values[i:i + length] for i in range(0, len(values) - length + 1, length // 2)]
    power = np.mean([np.abs(np.fft.rfft((part - part.mean()) * window)) ** 2 for part in segments], axis=0)
    return np.fft.rfftfreq(length, 1 / rate), 2 * power / (rate * np.sum(window ** 2))


# noise generator

def test_white_noise_adds_as_twenty_over_twenty_resets(tmp_path):
    values = draws(tmp_path, white=0.5e-3, sources="white", count=20 * 4000)
    frames = values.reshape(-1, 20).sum(axis=1)
    count = np.var(frames) / np.var(values)
    assert abs(np.std(values) / 0.5e-3 - 1) < 0.02
    assert 18 < count < 22


def test_flicker_noise_follows_its_one_over_f_density(tmp_path):
    rms, low, high, rate = 1e-3, 1.0, 350.0, 10e3
    values = draws(tmp_path, flicker=rms, low=low, high=high, sources="flicker", interval=1 / rate, count=2 ** 19)
    frequency, density = spectrum(values, rate, 2 ** 15)
    expected = rms ** 2 / np.log(high / low)
    for start, stop in ((3, 30), (30, 300)):
        band = (frequency >= start) & (frequency < stop)
        power = np.sum(density[band]) * (frequency[1] - frequency[0])
        assert abs(power / (expected * np.log(stop / start)) - 1) < 0.1


def test_flicker_noise_repeats_across_resets(tmp_path):
    # Twenty draws 100 us apart see nearly the same 1/f value, so their sum grows as 20, not sqrt(20).
    values = draws(tmp_path, flicker=1e-3, sources="flicker", interval=100e-6, count=20 * 2000)
    frames = values.reshape(-1, 20).sum(axis=1)
    assert np.var(frames) / np.var(values) > 200


def test_noise_sequence_is_seeded(tmp_path):
    first = draws(tmp_path, white=1e-3, flicker=1e-3, count=200)
    second = draws(tmp_path, white=1e-3, flicker=1e-3, count=200)
    assert np.array_equal(first, second)


# parameter file

def model(tmp_path, parameters):
    arguments = [str(MODEL), "+pixel_noise=0", "+stop=50e-6", f"+trips={tmp_path / 'trips.txt'}"]
    if parameters is not None:
        arguments.append(f"+pixel_params={parameters}")
    return subprocess.run(arguments, capture_output=True, text=True, timeout=60)


def test_model_runs_on_the_typical_parameters(tmp_path):
    done = model(tmp_path, CASES / "pixel_params_typical.txt")
    assert done.returncode == 0, done.stdout + done.stderr
    trips = np.loadtxt(tmp_path / "trips.txt", ndmin=2)
    assert len(trips) == 8


@pytest.mark.parametrize("case, message", [
    (None, "no parameter file"),
    ("pixel_params_absent.txt", "cannot open"),
    ("pixel_params_unit.txt", "does not read as"),
    ("pixel_params_unknown.txt", "unknown parameter"),
    ("pixel_params_short.txt", "has no value for 'source_read_time'"),
    ("pixel_params_twice.txt", "given twice"),
])
def test_model_stops_on_a_bad_parameter_file(tmp_path, case, message):
    done = model(tmp_path, None if case is None else CASES / case)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr


def test_parameter_file_reads_back(tmp_path):
    values = model_fit.read_parameters(CASES / "pixel_params_typical.txt")
    model_fit.write_parameters(tmp_path / "params.txt", values, ["test"])
    assert model_fit.read_parameters(tmp_path / "params.txt") == pytest.approx(values, rel=1e-6)
    with pytest.raises(MeasurementError):
        model_fit.read_parameters(CASES / "pixel_params_unit.txt")


# fits

def test_capacitance_fit_recovers_a_junction_law():
    volts = np.linspace(0.6, 1.6, 10)
    capacitances = 70e-15 + 30e-15 * model_fit.junction_capacitance(volts, 0.8, 0.4)
    fixed, junction, potential, grading, error = model_fit.fit_capacitance(volts, capacitances)
    law = (fixed, junction, potential, grading)
    swing = model_fit.node_charge(1.6, *law) - model_fit.node_charge(0.6, *law)
    expected = model_fit.node_charge(1.6, 70e-15, 30e-15, 0.8, 0.4) - model_fit.node_charge(0.6, 70e-15, 30e-15, 0.8, 0.4)
    assert error < 0.1
    assert swing == pytest.approx(expected, rel=1e-3)
    assert fixed == pytest.approx(70e-15, rel=0.05)
    assert model_fit.node_voltage(model_fit.node_charge(1.1, *law), *law) == pytest.approx(1.1, abs=1e-9)


def test_capacitance_fit_refuses_a_negative_point():
    volts = np.linspace(0.6, 1.6, 10)
    capacitances = np.full(10, 100e-15)
    capacitances[3] = -1e-15
    with pytest.raises(MeasurementError):
        model_fit.fit_capacitance(volts, capacitances)


def test_relaxation_fit_recovers_the_law():
    lag = np.linspace(0.25, 0.6, 50)
    rate = model_fit.RELAX_RATE * np.exp((lag - 0.3) / 0.04)
    rest, slope = model_fit.fit_relaxation(lag, rate)
    assert rest == pytest.approx(0.3, abs=1e-6)
    assert slope == pytest.approx(0.04, rel=1e-6)


def test_relaxation_fit_refuses_a_swapped_sign():
    lag = np.linspace(0.25, 0.6, 50)
    with pytest.raises(MeasurementError):
        model_fit.fit_relaxation(lag, model_fit.RELAX_RATE * np.exp(-(lag - 0.3) / 0.04))


def test_figures_refuse_a_garbled_line():
    assert model_fit.figure("fit_trip_static = 0.5834\n", "fit_trip_static") == pytest.approx(0.5834)
    with pytest.raises(MeasurementError):
        model_fit.figure("fit_trip_static = 0.58V\n", "fit_trip_static")
    with pytest.raises(MeasurementError):
        model_fit.figure("trip_mv = 583\n", "fit_trip_static")


def test_frame_totals():
    trips = np.arange(41) * 100e-6
    totals = model_fit.frame_totals(trips, 1e-9, 20)
    assert totals == pytest.approx([20 * 1e-13 / model_fit.ELECTRON] * 2)
    with pytest.raises(MeasurementError):
        model_fit.frame_totals(trips[:10], 1e-9, 20)


def covered_reset(hold, couple=0.7e-15, capacitance=100e-15, follow=0.15):
    """SRC slewing up after a reset, and PD moved only by the part of the rise after the hold."""
    offset = np.arange(0, 1.5e-6, 10e-9)
    pd = np.full_like(offset, 1.65)
    source = 1.65 + 0.9 * np.clip(offset / 0.6e-6, 0, 1)
    rise = source - follow * pd
    after = np.interp(np.maximum(offset, hold), offset, rise)
    moved = couple / capacitance * (after - np.interp(hold, offset, rise))
    return offset, moved, source, pd


def test_hold_fit_recovers_the_hold():
    for hold in (0.15e-6, 0.3e-6):
        offset, moved, source, pd = covered_reset(hold)
        assert model_fit.fit_hold(offset, moved, source, pd, 0.15, 0.7e-15, 100e-15, 25e-9) == pytest.approx(hold, abs=20e-9)
    offset, moved, source, pd = covered_reset(0.0)
    assert model_fit.fit_hold(offset, moved, source, pd, 0.15, 0.7e-15, 100e-15, 25e-9) == pytest.approx(25e-9, abs=1e-12)


def test_hold_fit_takes_a_small_move_below_as_a_hold_past_the_rise():
    offset, moved, source, pd = covered_reset(2.0e-6)
    end_of_rise = 0.6e-6
    for below in (0.0, -0.3e-3):
        hold = model_fit.fit_hold(offset, moved + below, source, pd, 0.15, 0.7e-15, 100e-15, 25e-9)
        assert hold == pytest.approx(end_of_rise, abs=20e-9)


def test_hold_fit_refuses_bad_input():
    offset, moved, source, pd = covered_reset(0.2e-6)
    with pytest.raises(MeasurementError):
        model_fit.fit_hold(offset, -moved - 1e-3, source, pd, 0.15, 0.7e-15, 100e-15, 25e-9)
    garbled = source.copy()
    garbled[50] = np.nan
    with pytest.raises(MeasurementError):
        model_fit.fit_hold(offset, moved, garbled, pd, 0.15, 0.7e-15, 100e-15, 25e-9)
    with pytest.raises(MeasurementError):
        model_fit.fit_hold(offset[::-1], moved, source, pd, 0.15, 0.7e-15, 100e-15, 25e-9)
    with pytest.raises(MeasurementError):
        model_fit.fit_hold(offset, moved, source[::-1], pd, 0.15, 0.7e-15, 100e-15, 25e-9)


def ramp_charges(hold, level_charge, lights, settle, leakage=50e-15):
    """Node charge `settle` after the trip at each light, with the switch supplying the light for `hold`."""
    return [level_charge - (light + leakage) * (settle - hold) for light in lights]


def test_light_hold_fit_recovers_hold_and_level():
    for hold in (0.1e-6, 0.25e-6):
        held = ramp_charges(hold, 170e-15, (10e-9, 100e-12), 4e-6)
        found, charge = model_fit.fit_reset_hold(held, (10e-9, 100e-12), 4e-6, 50e-15)
        assert found == pytest.approx(hold, abs=1e-12)
        assert charge == pytest.approx(170e-15, rel=1e-9)


def test_light_hold_fit_refuses_what_no_switch_gives():
    with pytest.raises(MeasurementError):
        model_fit.fit_reset_hold(ramp_charges(-0.1e-6, 170e-15, (10e-9, 100e-12), 4e-6), (10e-9, 100e-12), 4e-6, 50e-15)
    with pytest.raises(MeasurementError):
        model_fit.fit_reset_hold(ramp_charges(5e-6, 170e-15, (10e-9, 100e-12), 4e-6), (10e-9, 100e-12), 4e-6, 50e-15)
    with pytest.raises(MeasurementError):
        model_fit.fit_reset_hold([160e-15, 161e-15], (1e-9, 1.05e-9), 4e-6, 50e-15)
