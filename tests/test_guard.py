import shutil
import subprocess
from pathlib import Path

import pytest

from measure import pulses, reads, runlog, trains, waves
from measure.waves import MeasurementError

CASES = Path(__file__).parent / "cases"


def simulate(name, folder):
    shutil.copy(CASES / f"{name}.sp", folder)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / f"{name}.raw", done.stdout + done.stderr


# reset outputs against PD

def pulses_against_pd(folder, trace):
    raw, _ = simulate("reset_pulses", folder)
    run = waves.load(raw)
    found = trains.find_resets(run.time, run["v(pd)"])
    return pulses.match(found, pulses.find_pulses(run.time, run[trace], 0.72, 0.48)), found


def test_pulses_in_step_with_the_resets(tmp_path):
    agreement, found = pulses_against_pd(tmp_path, "v(rst)")
    assert len(found) == 5 and agreement.agrees
    # rises through 0.72 V 3 ns into its 5 ns edge, falls through 0.48 V 60 ns into its 100 ns edge
    widths = [pulse.fall - pulse.rise for _, pulse in agreement.matched]
    assert widths == pytest.approx([0.562e-6] * 5, abs=2e-9)


def test_a_missing_pulse_is_found(tmp_path):
    agreement, _ = pulses_against_pd(tmp_path, "v(gap)")
    assert not agreement.agrees
    assert [reset.time for reset in agreement.missing] == pytest.approx([30e-6], abs=0.1e-6)
    assert agreement.extra == []


def test_an_extra_pulse_is_found(tmp_path):
    agreement, _ = pulses_against_pd(tmp_path, "v(more)")
    assert not agreement.agrees
    assert [pulse.rise for pulse in agreement.extra] == pytest.approx([15e-6], abs=0.01e-6)
    assert agreement.missing == []


def test_inverted_pulses_fail(tmp_path):
    raw, _ = simulate("reset_pulses", tmp_path)
    run = waves.load(raw)
    with pytest.raises(MeasurementError):
        pulses.find_pulses(run.time, run["v(low)"], 0.72, 0.48)


def test_pulses_of_mismatched_traces_fail():
    with pytest.raises(MeasurementError):
        pulses.find_pulses([0, 1e-6, 2e-6], [0, 1.2], 0.6)
    with pytest.raises(MeasurementError):
        pulses.find_pulses([0, 1e-6, 2e-6], [0, 1.2, 0], 0.4, 0.6)


# guarded reads

def guarded_frame(folder):
    raw, _ = simulate("guarded_frame", folder)
    run = waves.load(raw)
    rows = {row: (f"v(sel{row})", f"v(pd{row})") for row in range(4)}
    return reads.take_reads(run, "v(sh)", "v(out)", rows, 0.6, valid="v(valid)")


def test_a_read_that_is_not_kept_is_read_again(tmp_path):
    taken = guarded_frame(tmp_path)
    assert [read.row for read in taken] == [0, 1, 1, 2, 3]
    assert [read.kept for read in taken] == [True, False, True, True, True]
    assert reads.order_errors(taken, range(4)) == []
    assert reads.judge_reads(taken, {}, range(4)) == 4
    assert not taken[1].correct and "read again" in taken[1].why


def test_a_row_that_is_not_read_again_is_an_error(tmp_path):
    taken = guarded_frame(tmp_path)
    taken[3].kept = False
    errors = reads.order_errors(taken, range(4))
    assert any("row 2" in error for error in errors)
    assert reads.judge_reads(taken, {}, range(4)) == 0


def test_a_wrong_kept_read_is_counted(tmp_path):
    taken = guarded_frame(tmp_path)
    curve, gain = reads.settled_curve(taken)
    assert gain == pytest.approx([1.0, 1.0], abs=0.01)
    assert reads.wrong_kept(taken, curve) == []

    # a kept read 30 mV low is wrong; the same error on a read that is not kept is not counted
    taken[2].out -= 0.03
    taken[1].out -= 0.03
    assert reads.wrong_kept(taken, curve) == [taken[2]]


def test_a_collision_that_is_kept_is_wrong(tmp_path):
    taken = guarded_frame(tmp_path)
    # row 3's pixel reset 0.4 us before its hold edge and the column was still 0.2 V low
    taken[4].out -= 0.2
    reads.mark_collisions(taken, {3: [taken[4].hold - 0.4e-6]})
    assert not taken[4].clean
    curve, _ = reads.settled_curve(taken)
    assert reads.wrong_kept(taken, curve) == [taken[4]]


def test_a_missing_valid_trace_fails(tmp_path):
    raw, _ = simulate("guarded_frame", tmp_path)
    run = waves.load(raw)
    rows = {row: (f"v(sel{row})", f"v(pd{row})") for row in range(4)}
    with pytest.raises(MeasurementError):
        reads.take_reads(run, "v(sh)", "v(out)", rows, 0.6, valid="v(valid_v)")


# run statistics

def test_time_steps_match_the_points_written(tmp_path):
    raw, log = simulate("rusage_small", tmp_path)
    cost = runlog.statistics(log)
    assert cost["accepted"] == len(waves.load(raw).time)
    assert cost["rejected"] >= 0 and cost["seconds"] > 0
    assert not runlog.fell_back(log)


def test_a_log_without_rusage_fails():
    with pytest.raises(MeasurementError):
        runlog.statistics("Note: Simulation executed from .control section\n")


def test_a_garbled_count_fails():
    log = "Accepted timepoints = 12x\nRejected timepoints = 0\nTotal analysis time (seconds) = 0.1\n"
    with pytest.raises(MeasurementError):
        runlog.statistics(log)


def test_the_transient_fallback_is_seen():
    assert runlog.fell_back("Warning: source stepping failed\nNote: Transient op started\n")
