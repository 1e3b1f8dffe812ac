# ----------------------------------------------------------------------------
# test_vmc_settle.py
# VMC-settling bench holds the top level's switch widths
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from benches.bootstrap_track import spice_lines

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "bogbean_sar.spice"
DECK = ROOT / "benches" / "vmc_settle.sp"
DAC_BENCHES = [ROOT / "benches" / "lsb_reset.sp", ROOT / "benches" / "trim.sp"]

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
CELLS = ["8", "7", "6", "5", "4", "3", "2", "1", "d"]


def value(text):
    """Number of a SPICE value such as 0.6u."""
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnumk]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE value: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def switch_widths(path, side):
    """Widths of the side's bottom-plate and dummy switches, by cell."""
    lines = spice_lines(path)
    params = {}
    for line in lines:
        if line.lower().startswith(".param"):
            for name, text in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]):
                params[name.lower()] = text
    widths = {}
    pattern = re.compile(rf"^(xbp_?{side}(\d)|xdm_?{side})\s", re.IGNORECASE)
    for line in lines:
        match = pattern.match(line)
        if not match:
            continue
        cell = match.group(2) or "d"
        found = {}
        for name, text in re.findall(r"(wrefp|wrefn|wmc)\s*=\s*(\S+)", line, re.IGNORECASE):
            reference = re.fullmatch(r"\{(\w+)\}", text)
            if reference:
                text = params[reference.group(1).lower()]
            found[name.lower()] = value(text)
        widths[cell] = found
    return widths


def test_deck_holds_the_top_level_widths():
    top = switch_widths(TOP, "p")
    deck = switch_widths(DECK, "p")
    assert sorted(top) == sorted(CELLS)
    assert sorted(deck) == sorted(CELLS)
    for cell in CELLS:
        assert set(deck[cell]) == set(top[cell]), cell
        for name, width in top[cell].items():
            assert abs(deck[cell][name] - width) < 1e-12, (cell, name)


def test_both_sides_of_the_top_level_match():
    assert switch_widths(TOP, "p") == switch_widths(TOP, "n")


def test_every_vmc_width_is_given():
    for widths in switch_widths(TOP, "p").values():
        assert "wmc" in widths


def test_other_dac_benches_hold_the_top_level_bit_widths():
    top = switch_widths(TOP, "p")
    for path in DAC_BENCHES:
        deck = switch_widths(path, "p")
        for cell in CELLS[:-1]:
            assert deck[cell] == top[cell], (path.name, cell)
