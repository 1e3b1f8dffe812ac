# ----------------------------------------------------------------------------
# test_model_dac.py
# C-DAC netlist reading and the parasitic solution
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from benches import model_dac

CASE = Path(__file__).parent / "cases" / "model_dac_array.spice"
CAREA = 1.5e-15
CPERIM = 40e-18


def case_parts():
    return model_dac.classify(model_dac.read_array(CASE))


def read_text(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return model_dac.read_array(path)


# ---- Netlist ------------------------------------------------------------------

def test_case_reads_every_part():
    devices = model_dac.read_array(CASE)
    # The other subcircuit and the wiring capacitors stay out.
    assert len(devices) == 74
    parts = model_dac.classify(devices)
    assert len(parts["ring"]) == 2
    for side in ("p", "n"):
        assert [len(parts[side]["msb"][bit]) for bit in (8, 7, 6, 5)] == [8, 4, 2, 1]
        assert [len(parts[side]["lsb"][bit]) for bit in (4, 3, 2, 1)] == [8, 4, 2, 1]
        bridge = parts[side]["bridge"][0]
        assert (bridge["plus"], bridge["minus"]) == (f"TOP{side.upper()}", f"VL{side.upper()}")
        assert bridge["w_um"] == pytest.approx(7.27)
        assert parts[side]["trim"][2][0]["w_um"] == pytest.approx(5.11)
    # The continuation line joins the last ring unit.
    assert parts["ring"][-1]["l_um"] == pytest.approx(6.7)


def test_values_follow_the_kit_formula():
    caps = model_dac.with_values(case_parts(), CAREA, CPERIM)
    unit = CAREA * 6.7 * 6.7 + CPERIM * 4 * 6.7
    assert caps["p"]["unit_f"] == pytest.approx(unit)
    assert caps["n"]["msb_f"][8] == pytest.approx(8 * unit)
    assert caps["p"]["bridge_f"] == pytest.approx(CAREA * 7.27 ** 2 + CPERIM * 4 * 7.27)
    assert caps["p"]["units"]["trim"][0]["area_um2"] == pytest.approx(2.53 ** 2)
    assert caps["ring_units"] == 2


def test_missing_unit_fails_with_its_count(tmp_path):
    text = CASE.read_text().replace("X37 TOPN BN8", "X37 TOPN BN7", 1)
    with pytest.raises(model_dac.ArrayError, match="N msb bit 8: 7 units, section 5 has 8"):
        model_dac.classify(read_text(tmp_path, text))


def test_stray_device_fails(tmp_path):
    text = CASE.read_text().replace(".ends\n", "X99 TOPP BP4 cap_cmim w=6.7u l=6.7u\n.ends\n")
    with pytest.raises(model_dac.ArrayError, match="X99"):
        model_dac.classify(read_text(tmp_path, text))


def test_other_instance_in_the_array_fails(tmp_path):
    text = CASE.read_text().replace(".ends\n", "Xunit TOPP BP8 unit_cell\n.ends\n")
    with pytest.raises(model_dac.ArrayError, match="other than cap_cmim"):
        read_text(tmp_path, text)


def test_kit_terms_from_two_sizes():
    (w0, l0), (w1, l1) = model_dac.CAPACITOR_SIZES_UM
    small = 1.65e-15 * w0 * l0 + 41e-18 * 2 * (w0 + l0)
    large = 1.65e-15 * w1 * l1 + 41e-18 * 2 * (w1 + l1)
    carea, cperim = model_dac.kit_terms(small, large)
    assert carea == pytest.approx(1.65e-15, rel=1e-9)
    assert cperim == pytest.approx(41e-18, rel=1e-9)


# ---- Charge equations ---------------------------------------------------------

def forward_steps(side_caps, code, cpt, cpar_vl, bottom):
    """dT and dV from the nodal equations of the two nodes, solved directly."""
    msb = sum(side_caps["msb_f"].values())
    lsb = sum(side_caps["lsb_f"].values()) + side_caps["dummy_f"]
    bridge = side_caps["bridge_f"]
    closed = sum(side_caps["trim_f"][bit] for bit in range(4) if (code >> bit) & 1)
    matrix = np.array([[msb + cpt + bridge, -bridge],
                       [-bridge, lsb + closed + cpar_vl + bridge]])
    charge = np.array([
        sum(side_caps["msb_f"][bit] * bottom.get(str(bit), 0.0) for bit in (8, 7, 6, 5)),
        sum(side_caps["lsb_f"][bit] * bottom.get(str(bit), 0.0) for bit in (4, 3, 2, 1))
        + side_caps["dummy_f"] * bottom.get("d", 0.0),
    ])
    top, vl = np.linalg.solve(matrix, charge)
    return {"top": float(top), "vl": float(vl), "bottom": bottom}


# The P side steps its LSB segment and dummy down; the N side steps the
# segment up and leaves its dummy, with bottom plates a little short of 0.5 V.
BOTTOMS = {
    "p": {"msb8": {"8": 0.4999}, "msb1": {"5": 0.49995},
          "lsb": {"4": -0.4999, "3": -0.4999, "2": -0.49995, "1": -0.49995, "d": -0.49995}},
    "n": {"msb8": {"8": -0.4999}, "msb1": {"5": -0.49995},
          "lsb": {"4": 0.4999, "3": 0.4999, "2": 0.49995, "1": 0.49995}},
}


@pytest.mark.parametrize("side", ["p", "n"])
@pytest.mark.parametrize("code", [0, 8, 15])
def test_parasitics_solve_back(side, code):
    caps = model_dac.with_values(case_parts(), CAREA, CPERIM)[side]
    cpt, cpar_vl = 27.5e-15, 36.0e-15
    steps = {name: forward_steps(caps, code, cpt, cpar_vl, bottom)
             for name, bottom in BOTTOMS[side].items()}
    solved = model_dac.solve_parasitics(caps, code, steps["msb1"], steps["lsb"])
    assert solved[0] == pytest.approx(cpt, rel=1e-9)
    assert solved[1] == pytest.approx(cpar_vl, rel=1e-9)
    # The 8 Cu step from the solution matches the forward one.
    model = model_dac.top_step(caps, code, *solved, steps["msb8"]["bottom"])
    assert model == pytest.approx(steps["msb8"]["top"], rel=1e-9)
    from_vl = model_dac.vl_from_unit_step(caps, code, steps["msb1"])
    assert from_vl == pytest.approx(cpar_vl, rel=1e-6)


def test_negative_parasitic_fails():
    caps = model_dac.with_values(case_parts(), CAREA, CPERIM)["p"]
    steps = {name: forward_steps(caps, 8, -5e-15, 30e-15, bottom)
             for name, bottom in BOTTOMS["p"].items()}
    with pytest.raises(model_dac.SolveError, match="negative"):
        model_dac.solve_parasitics(caps, 8, steps["msb1"], steps["lsb"])


def test_full_scale_of_section_5():
    # With Cpt = 0 and Ca = 16/15 Cu the reach is 1.0 V x 16 / (15 + 1).
    assert model_dac.full_scale_v(1.0, 16 / 15, 0.0, 1.0) == pytest.approx(1.0)
    # 35 fF on a 68.4 fF unit and a 1.17 Cu bridge keeps 0.96 V or more.
    unit = 68.4e-15
    assert model_dac.full_scale_v(unit, 1.17 * unit, 35e-15, 1.0) >= 0.96
