"""Bench decks that repeat a size of a drawn block by hand must follow the block's schematic."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def schematic_size(cell, device):
    text = (ROOT / "xschem" / f"{cell}.sch").read_text()
    found = re.search(r"\{name=" + device + r" l=(\S+) w=(\S+) ", text)
    assert found, f"{device} not in xschem/{cell}.sch"
    return found.group(2), found.group(1)


def test_plateau_copy_of_the_limiter_matches_the_pixel():
    deck = (ROOT / "benches" / "pixel_10n.sp").read_text()
    found = re.search(r"^xplateau plateau vlim vsti vsti sg13_hv_pmos w=(\S+) l=(\S+)$", deck, re.M)
    assert found, "no plateau copy of MLIM in benches/pixel_10n.sp"
    assert (found.group(1), found.group(2)) == schematic_size("pixel", "MLIM")
    width, length = schematic_size("pixel", "MLIM")
    assert f"({width.rstrip('u')}/{length.rstrip('u')} um)" in deck, "the comment above the copy names another size"


def sequencer_inputs(frame, end):
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import column_run

    plan = column_run.Schedule.__new__(column_run.Schedule)
    plan.frame, plan.end = frame, end
    rows = [line.split() for line in plan.sequencer_inputs().splitlines() if not line.startswith("*")]
    return [(float(row[0]), *(state == "1s" for state in row[1:])) for row in rows]


def test_sequencer_inputs_follow_the_frame():
    frame = 2.25e-6
    rows = sequencer_inputs(frame, frame + 20e-6)
    times = [row[0] for row in rows]
    assert times == sorted(times) and times[0] == 0.0

    def state(time):
        return [row for row in rows if row[0] <= time][-1][1:]

    assert state(0.05e-6) == (False, True, False)
    assert state(0.3e-6) == (False, False, False)
    assert state(1.7e-6) == (False, True, False)
    clock = [row[0] for previous, row in zip(rows, rows[1:]) if row[1] != previous[1]]
    assert abs(clock[0] - (frame - 0.5e-6)) < 1e-12
    assert max(abs(b - a - 0.25e-6) for a, b in zip(clock, clock[1:])) < 1e-12
    assert state(frame)[2] and not state(frame + 0.25e-6)[2]
    assert state(frame)[0] and not state(frame - 0.1e-6)[0]
