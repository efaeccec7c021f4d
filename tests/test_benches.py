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
