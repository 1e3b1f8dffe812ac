# ----------------------------------------------------------------------------
# test_trim.py
# Bridge DNL, the choice of trim code and the trim bench runner
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import converter, trim_run
from model.codes import FULL_CODE, CodeFileError, write_codes
from model.trim import (CODES, THRESHOLD_PAIRS, TrimError, bridge_dnl_from_codes,
                        bridge_dnl_lsb, choose_code, parse_steps, threshold_dnl,
                        trim_from_code_files)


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


# ---- Trim from codes ---------------------------------------------------------

def ramp_record(bridge_dnl, per_code=64, pairs=THRESHOLD_PAIRS):
    """Codes of a slow ramp through a converter with a bridge error.

    The codes beside each threshold of `pairs` have width 1 + bridge_dnl,
    or none below -1; every other inner code is 1 LSB wide. The ramp
    overranges both ends by an LSB and starts off the sample grid.
    """
    widths = np.ones(FULL_CODE - 1)
    for low, high in pairs:
        widths[[low - 1, high - 1]] = max(0.0, 1 + bridge_dnl)
    levels = np.concatenate([[0.0], np.cumsum(widths)])
    samples = int(per_code * (levels[-1] + 2))
    inputs = -1 + 0.37 / per_code + np.arange(samples) / per_code
    return np.searchsorted(levels, inputs, side="right")


def histogram_dnl(bridge_dnl, pairs=len(THRESHOLD_PAIRS)):
    """What the histogram reads: widths against the mean of codes 1 to 1022."""
    mean_width = 1 + 2 * pairs * bridge_dnl / (FULL_CODE - 1)
    return (1 + bridge_dnl) / mean_width - 1


def typical_steps(balance):
    """DAC steps at each Cc code, capacitors as in the architecture, section 5.

    Ca is 1.17 Cu and Ct is Ca/8; Cc at code 0 puts r = 1 at `balance`.
    """
    bridge, unit = 1.17, 1.17 / 8
    offset = 15 * bridge - 16 - balance * unit
    steps = {}
    for code in range(CODES):
        ratio = 16 * bridge / (16 + offset + code * unit + bridge)
        steps[code] = (0.0625, 0.0625 * 31 / 32 * ratio)
    return steps


def write_records(folder, dnl_by_code, per_code=64):
    folder.mkdir(exist_ok=True)
    paths = {}
    for code, dnl in dnl_by_code.items():
        paths[code] = folder / f"trim{code:02d}.txt"
        write_codes(paths[code], ramp_record(dnl, per_code), note=f"trim code {code}")
    return paths


def test_ramp_gives_back_the_threshold_width():
    # 0.35 LSB reads 0.343 after normalisation; 0.17, 0.70 or -0.35 fail.
    for bridge in (0.35, -0.35):
        dnl = threshold_dnl(ramp_record(bridge, per_code=1000))
        assert dnl[575] == pytest.approx(histogram_dnl(bridge), abs=0.002)
        assert dnl[576] == pytest.approx(histogram_dnl(bridge), abs=0.002)
        assert bridge_dnl_from_codes(ramp_record(bridge, per_code=1000)) == \
            pytest.approx(histogram_dnl(bridge), abs=0.002)


def test_one_pair_counts_an_eighth():
    codes = ramp_record(0.4, per_code=1000, pairs=[(575, 576)])
    dnl = threshold_dnl(codes)
    expected = histogram_dnl(0.4, pairs=1)
    assert dnl[575] == pytest.approx(expected, abs=0.002)
    assert dnl[63] == pytest.approx(1 / (1 + 2 * 0.4 / 1022) - 1, abs=0.002)
    assert bridge_dnl_from_codes(codes) == pytest.approx(0.4 / 8, abs=0.002)


def test_codes_and_steps_keep_the_same_code(tmp_path):
    # Balance between codes 7 and 8, nearer each in turn, so that the kept
    # code's DNL is negative in one case and positive in the other. Codes 0
    # to 3 sit below -1 LSB and miss the threshold codes, as at the typical
    # balance.
    for balance, kept in ((7.4, 7), (7.6, 8)):
        steps = typical_steps(balance)
        from_steps = {code: bridge_dnl_lsb(*steps[code]) for code in range(CODES)}
        assert choose_code(from_steps)[0] == kept
        assert from_steps[3] < -1 < from_steps[4]

        paths = write_records(tmp_path / f"balance{balance}", from_steps, per_code=32)
        code, residual = trim_from_code_files(paths)
        assert code == kept
        assert residual == pytest.approx(from_steps[kept], abs=0.01)


def test_choice_in_both_orders(tmp_path):
    # Unequal neighbours either side of zero, rising and falling with code;
    # the falling slope is gentle so that no code falls below -1 LSB.
    cases = ((0.2, 5.25, 5), (0.2, 5.75, 6), (-0.08, 5.25, 5), (-0.08, 5.75, 6))
    for slope, centre, kept in cases:
        dnl = {code: slope * (code - centre) for code in range(CODES)}
        assert abs(dnl[kept]) < abs(dnl[11 - kept])
        paths = write_records(tmp_path / f"set{slope}_{centre}", dnl, per_code=32)
        code, residual = trim_from_code_files(paths)
        assert code == kept
        assert residual == pytest.approx(dnl[kept], abs=0.01)


def test_missing_record_fails(tmp_path):
    paths = write_records(tmp_path, {code: 0.1 * code for code in range(CODES)}, per_code=8)
    del paths[9]
    with pytest.raises(TrimError, match=r"no code file for trim codes \[9\]"):
        trim_from_code_files(paths)
    paths[9] = tmp_path / "absent.txt"
    with pytest.raises(CodeFileError, match="no such code file"):
        trim_from_code_files(paths)


def test_truncated_record_fails(tmp_path):
    paths = write_records(tmp_path, {code: 0.1 * code for code in range(CODES)}, per_code=8)
    lines = paths[4].read_text().splitlines()
    paths[4].write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(CodeFileError, match="where the header gives"):
        trim_from_code_files(paths)


def test_missing_threshold_code_fails(tmp_path):
    codes = ramp_record(0.2)
    with pytest.raises(TrimError, match=r"codes \[575\] .* never appear"):
        threshold_dnl(codes[codes != 575])

    # A miss at Cc code 9 while code 0 reads, which no bridge error makes
    paths = write_records(tmp_path, {code: 0.1 * (code - 5) for code in range(CODES)},
                          per_code=8)
    codes = ramp_record(0.4, per_code=8)
    write_codes(paths[9], codes[codes != 575])
    with pytest.raises(TrimError, match=r"trim codes \[9\] miss threshold codes"):
        trim_from_code_files(paths)


def test_every_code_below_minus_one_fails(tmp_path):
    paths = write_records(tmp_path, {code: -1.2 for code in range(CODES)}, per_code=8)
    with pytest.raises(TrimError, match="above -1 LSB"):
        trim_from_code_files(paths)


def test_short_empty_or_stray_records_fail(tmp_path):
    codes = ramp_record(0.0, per_code=8)
    with pytest.raises(TrimError, match="both end codes"):
        threshold_dnl(codes[codes < FULL_CODE])
    with pytest.raises(TrimError, match="both end codes"):
        threshold_dnl(codes[codes > 0])
    with pytest.raises(TrimError, match="too few"):
        threshold_dnl(ramp_record(0.0, per_code=3))
    with pytest.raises(TrimError, match="both end codes"):
        threshold_dnl([])
    with pytest.raises(TrimError, match="outside"):
        threshold_dnl(np.append(codes, 1024))

    empty = tmp_path / "empty.txt"
    write_codes(empty, [])
    paths = write_records(tmp_path, {code: 0.1 * code for code in range(CODES)}, per_code=8)
    paths[0] = empty
    with pytest.raises(TrimError, match="both end codes"):
        trim_from_code_files(paths)
    paths[0].write_text("# codes 3\n0\n51x\n1023\n")
    with pytest.raises(CodeFileError, match="is not a code"):
        trim_from_code_files(paths)
