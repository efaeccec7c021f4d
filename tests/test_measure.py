import shutil
import subprocess
from pathlib import Path

import pytest

from measure import reads, trains, waves
from measure.waves import MeasurementError

CASES = Path(__file__).parent / "cases"


def simulate(name, folder):
    """Run a case deck in a scratch folder and load the raw file that it writes."""
    shutil.copy(CASES / f"{name}.sp", folder)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / f"{name}.raw"


def test_known_period(tmp_path):
    run = waves.load(simulate("ramp_period", tmp_path))
    found = trains.find_resets(run.time, run["v(pd)"])
    assert len(found) == 5
    assert trains.period(found) == pytest.approx(10e-6, rel=0.005)
    assert [reset.trip for reset in found] == pytest.approx([0.5] * 5, abs=0.01)
    assert [reset.peak for reset in found] == pytest.approx([1.6] * 5, abs=0.01)
    verdict = trains.judge_train(run.time, run["v(pd)"], found, threshold=0.5, vsti=1.6, least=5)
    assert verdict.clean, verdict.why


def test_reset_times_are_the_rising_edges(tmp_path):
    run = waves.load(simulate("ramp_period", tmp_path))
    found = trains.find_resets(run.time, run["v(pd)"])
    assert [reset.time for reset in found] == pytest.approx([10e-6 * n - 10e-9 for n in range(1, 6)], abs=20e-9)


def test_swapped_edges_give_no_resets(tmp_path):
    run = waves.load(simulate("swapped_edges", tmp_path))
    found = trains.find_resets(run.time, run["v(pd)"])
    assert found == []
    with pytest.raises(MeasurementError):
        trains.period(found)
    assert not trains.judge_train(run.time, run["v(pd)"], found, threshold=0.5, vsti=1.6).clean


def test_wrong_threshold_is_not_clean(tmp_path):
    run = waves.load(simulate("ramp_period", tmp_path))
    found = trains.find_resets(run.time, run["v(pd)"])
    assert not trains.judge_train(run.time, run["v(pd)"], found, threshold=0.7, vsti=1.6).clean
    assert not trains.judge_train(run.time, run["v(pd)"], found, threshold=0.5, vsti=1.8).clean


def test_dead_time_from_threshold_to_release(tmp_path):
    run = waves.load(simulate("ramp_period", tmp_path))
    found = trains.find_resets(run.time, run["v(pd)"])
    # 0.55 V is passed 0.45 us before the trip, and the edge takes 20 ns
    assert trains.dead_times(run.time, run["v(pd)"], found, 0.55) == pytest.approx([0.4737e-6] * 5, rel=0.02)


def test_truncated_raw_file_fails(tmp_path):
    whole = simulate("ramp_period", tmp_path).read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(whole[: len(whole) - 4000])
    with pytest.raises(MeasurementError):
        waves.load(cut)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        waves.load(tmp_path / "absent.raw")


def test_garbled_raw_file_fails(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: not a raw file\nNo. Points: 3\n")
    with pytest.raises(MeasurementError):
        waves.load(garbled)


def frame(name, folder):
    run = waves.load(simulate(name, folder))
    found = {row: [reset.time for reset in trains.find_resets(run.time, run[f"v(pd{row})"])] for row in range(4)}
    taken = reads.take_reads(run, "v(sh)", "v(out)", {row: (f"v(sel{row})", f"v(pd{row})") for row in range(4)}, 0.6)
    return taken, found


def test_reads_in_order_are_clean(tmp_path):
    taken, found = frame("read_in_order", tmp_path)
    assert [read.row for read in taken] == [0, 1, 2, 3]
    assert reads.judge_reads(taken, found, range(4)) == 4
    assert [read.out for read in taken[1:]] == pytest.approx([2.0, 1.7, 1.5], abs=1e-3)


def test_reversed_rows_show_the_collision(tmp_path):
    taken, found = frame("read_reversed", tmp_path)
    assert [read.row for read in taken] == [3, 2, 1, 0]
    reads.judge_reads(taken, found, [3, 2, 1, 0])
    collided = {read.row: read for read in taken}
    assert not collided[0].clean
    assert "before its hold edge" in collided[0].why
    assert all(collided[row].clean for row in (1, 2, 3))


def test_rows_out_of_order_are_not_counted(tmp_path):
    taken, found = frame("read_reversed", tmp_path)
    assert reads.judge_reads(taken, found, range(4)) == 0


def test_two_selected_rows_fail(tmp_path):
    run = waves.load(simulate("read_in_order", tmp_path))
    with pytest.raises(MeasurementError):
        reads.take_reads(run, "v(sh)", "v(out)", {0: ("v(sel0)", "v(pd0)"), 1: ("v(sel0)", "v(pd1)")}, 0.6)


def line_of_reads(gain, offset, levels):
    return [reads.Read(row, 4e-6 * row, gain * level + offset, level) for row, level in enumerate(levels)]


def test_a_read_off_the_follower_line_is_wrong():
    taken = line_of_reads(0.92, 0.85, [1.6, 1.3, 1.0, 0.8, 0.7, 0.65])
    taken[3].out += 0.03
    assert reads.judge_reads(taken, {}, range(6)) == 5
    assert not taken[3].correct and "off the curve" in taken[3].why


def test_a_stuck_output_is_wrong():
    taken = line_of_reads(0.0, 1.4, [1.6, 1.3, 1.0, 0.8])
    assert reads.judge_reads(taken, {}, range(4)) == 0
    assert "gain" in taken[0].why
