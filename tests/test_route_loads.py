# ----------------------------------------------------------------------------
# test_route_loads.py
# DAC benches carry the top level's route loads
# ----------------------------------------------------------------------------
"""The model's DAC block run and the trim bench stand in for the converter's
array, so each must load the top plates, LSB nodes and bit lines as the top
level does (design review, finding R21); 4 fF on a top plate moves the full
scale by 0.36 %."""

from pathlib import Path

import pytest

from benches.bootstrap_track import spice_lines
from tests.test_vmc_settle import value

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "bogbean_sar.spice"
BENCHES = [ROOT / "benches" / "dac_steps.sp", ROOT / "benches" / "trim.sp"]


def route_loads(path):
    """Route load on each net, from the xroute_ lines."""
    loads = {}
    for line in spice_lines(path):
        fields = line.split()
        if fields[0].lower().startswith("xroute_"):
            net = fields[1].lower()
            text = [field for field in fields if field.lower().startswith("c=")]
            if len(text) != 1 or net in loads:
                raise ValueError(f"{path}: unreadable route load '{line}'")
            loads[net] = value(text[0][2:])
    return loads


def test_top_level_has_route_loads():
    loads = route_loads(TOP)
    assert loads["topp"] == pytest.approx(4e-15)
    assert len(loads) == 22


@pytest.mark.parametrize("bench", BENCHES, ids=lambda path: path.name)
def test_bench_holds_the_top_level_route_loads(bench):
    assert route_loads(bench) == route_loads(TOP)
