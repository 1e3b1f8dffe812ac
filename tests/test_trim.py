# ----------------------------------------------------------------------------
# test_trim.py
# Bridge DNL, the choice of trim code and the trim bench runner
# ----------------------------------------------------------------------------

import pytest

from benches import converter, trim_run
from model.trim import TrimError, bridge_dnl_lsb, choose_code, parse_steps


def test_balanced_bridge_has_zero_dnl():
    assert bridge_dnl_lsb(0.0625, 0.0625 * 31 / 32) == pytest.approx(0, abs=1e-12)


def test_bridge_dnl_sign_and_coefficient():
    # An LSB segment 1 % light widens the boundary code: +0.31 LSB, not -0.31
    # and not 0.32 (the 31 of the segment against the 32 of the unit).
    step_msb = 0.0625
    assert bridge_dnl_lsb(step_msb, step_msb * 31 / 32 * 0.99) == pytest.approx(0.31, abs=1e-9)
    assert bridge_dnl_lsb(step_msb, step_msb * 31 / 32 * 1.01) == pytest.approx(-0.31, abs=1e-9)


def test_bridge_dnl_rejects_dead_step():
    with pytest.raises(TrimError):
        bridge_dnl_lsb(0.0, 0.06)


def test_choose_code_in_both_orders():
    rising = {code: -0.9 + 0.2 * code for code in range(16)}
    assert choose_code(rising) == (4, pytest.approx(-0.1))
    falling = {code: 0.9 - 0.2 * code for code in range(16)}
    assert choose_code(falling) == (4, pytest.approx(0.1))
    # Unequal neighbours either side of zero
    values = {code: 5.0 for code in range(16)}
    values[6], values[7] = -0.15, 0.05
    assert choose_code(values) == (7, pytest.approx(0.05))
    values[6], values[7] = 0.05, -0.15
    assert choose_code(values) == (6, pytest.approx(0.05))


def test_choose_code_needs_every_code():
    values = {code: 0.1 for code in range(15)}
    with pytest.raises(TrimError, match="not measured"):
        choose_code(values)


def test_parse_steps():
    lines = ["noise", "trim_step 0 0.0615 0.0596", "trim_step 1 0.0615 0.0592"]
    assert parse_steps(lines) == {0: (0.0615, 0.0596), 1: (0.0615, 0.0592)}


def test_parse_steps_rejects_garbled_lines():
    with pytest.raises(TrimError, match="garbled"):
        parse_steps(["trim_step 3 0.0615"])
    with pytest.raises(TrimError, match="garbled"):
        parse_steps(["trim_step 3 0.0615 nan-ish"])
    with pytest.raises(TrimError, match="repeated"):
        parse_steps(["trim_step 3 0.1 0.1", "trim_step 3 0.1 0.1"])


# Trim bench runner: one deck a code, one steps line a run

def test_runner_writes_one_deck_for_each_code(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    folders = trim_run.write_decks("title\n.param trimcode=8\nr1 a 0 1k\n")
    assert len(folders) == 16
    deck = (tmp_path / "code11" / "segment.sp").read_text().splitlines()
    assert deck[:3] == ["title, trim code 11", ".include header.spice", ".include cells.spice"]
    assert ".param trimcode=11" in deck and ".param trimcode=8" not in deck


def test_runner_refuses_a_deck_without_the_code_line(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(converter.RunError):
        trim_run.write_decks("title\n.param trimcode=0\n")


def test_runner_takes_exactly_one_steps_line():
    line = trim_run.steps_line(5, "noise\nbridge_steps 0.0606 0.0605\nend")
    assert parse_steps([line]) == {5: (0.0606, 0.0605)}
    with pytest.raises(converter.RunError):
        trim_run.steps_line(5, "no result here")
