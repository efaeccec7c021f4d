import pytest

from measure import spice
from measure.waves import MeasurementError

RC = "v1 a 0 pulse(0 1 1u 1n 1n 5u 10u)\nr1 a b 1k\nc1 b 0 1n\n.tran 10n 20u 0 {step}\n.control\nrun\nrusage everything\n.endc"


@pytest.fixture
def corner(tmp_path, monkeypatch):
    for key, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(key, str(tmp_path / name))
    return tmp_path


def fake_ngspice(folder, refused):
    """A stand-in for ngspice that stops every deck holding the text `refused`, as ngspice does at a trip."""
    program = folder / "fake_ngspice"
    program.write_text(f"#!/bin/sh\nif grep -q '{refused}' \"$2\"; then echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-4'; "
                       "else echo 'Total analysis time (seconds) = 1'; fi\n")
    program.chmod(0o755)
    return str(program)


def test_a_deck_runs_and_leaves_its_log(corner):
    log = spice.ngspice(corner, "rc", RC.format(step="0.1u"))
    assert "Accepted timepoints" in log
    assert (corner / "rc.log").read_text() == log
    assert (corner / "rc.sp").read_text().rstrip().endswith(".end")


def test_an_error_in_the_deck_fails(corner):
    with pytest.raises(MeasurementError):
        spice.ngspice(corner, "broken", "r1 a b 1k\nq1 a b c nomodel\n.tran 10n 1u")


def test_a_stopped_run_moves_to_the_next_step(corner):
    program = fake_ngspice(corner, "20u 0 0.1u")
    log, step = spice.ngspice_steps(corner, "rc", lambda step: RC.format(step=step), ("0.1u", "20n"), program)
    assert step == "20n"
    assert "Total analysis time" in log


def test_the_last_step_stopped_fails(corner):
    program = fake_ngspice(corner, ".tran")
    with pytest.raises(MeasurementError, match="(?i)timestep too small"):
        spice.ngspice_steps(corner, "rc", lambda step: RC.format(step=step), ("0.1u", "20n"), program)


def test_other_failures_are_not_retried(corner):
    calls = []

    def body(step):
        calls.append(step)
        return "q1 a b c nomodel\n.tran 10n 1u"

    with pytest.raises(MeasurementError):
        spice.ngspice_steps(corner, "broken", body, ("0.1u", "20n"))
    assert calls == ["0.1u"]


def test_a_run_refused_by_its_judge_moves_to_the_next_step(corner):
    judged, dropped = [], []

    def accept(step):
        judged.append(step)
        if step == "0.1u":
            raise MeasurementError("a reset cut short")

    log, step = spice.ngspice_steps(corner, "rc", lambda step: RC.format(step=step), ("0.1u", "20n"),
                                    accept=accept, dropped=dropped)
    assert step == "20n" and judged == ["0.1u", "20n"]
    assert len(dropped) == 1 and "Accepted timepoints" in dropped[0]


def test_a_refused_last_step_fails(corner):
    def accept(step):
        raise MeasurementError("a reset cut short")

    with pytest.raises(MeasurementError, match="cut short"):
        spice.ngspice_steps(corner, "rc", lambda step: RC.format(step=step), ("0.1u", "20n"), accept=accept)


def test_deck_body_drops_title_and_end(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("title line\nr1 a 0 1k\n.end\n")
    assert spice.deck_body(path).strip() == "r1 a 0 1k"


def shim_reporting(folder, ahead, asked):
    """A stand-in for ngspice whose run ends after the Icarus shim was asked for an earlier time."""
    program = folder / "fake_ngspice"
    program.write_text(f"#!/bin/sh\necho 'Total analysis time (seconds) = 1'\n"
                       f"echo 'Error: time reversal ({ahead}->{asked}) in Icarus Shim VPI!' >&2\n")
    program.chmod(0o755)
    return str(program)


def test_a_picosecond_step_back_of_the_shim_is_only_reported(corner, capsys):
    program = shim_reporting(corner, "2.8751311e-05", "2.875128982e-05")
    spice.ngspice(corner, "rc", RC.format(step="0.1u"), program)
    assert "asked 1 times for an earlier time, by at most 21 ps" in capsys.readouterr().out


def test_a_longer_step_back_of_the_shim_fails(corner):
    program = shim_reporting(corner, "2.8753e-05", "2.8751e-05")
    with pytest.raises(MeasurementError, match="time reversal"):
        spice.ngspice(corner, "rc", RC.format(step="0.1u"), program)
