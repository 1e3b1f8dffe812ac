# ----------------------------------------------------------------------------
# test_model_switch.py
# Tracking fit and hold table of the model's block runs
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from benches import model_switch
from benches.model_switch import ModelRunError

ROOT = Path(__file__).resolve().parent.parent
LSB = 2.0 / 1024
FCLK = 2.4e6
VMC = 0.5
VDDD = 1.2


def synthetic_error(level, slope):
    """A tracking error with every term of the fit."""
    return (-6e-3 + 2e-4 * level - 3e-4 * level ** 2 + 1e-4 * level ** 3
            - 1.8e-9 * slope + 4e-11 * level * slope)


def sample_grid():
    """Levels and slopes of the sine and ramp runs at 2.4 MHz."""
    instants = 1.8335e-6 + 5e-6 * np.arange(25)
    sine = [model_switch.sine_source(instants, VMC, FCLK, sign) for sign in (1, -1)]
    ramp_instants = 1.8335e-6 + 5e-6 * np.arange(11)
    ramp = [model_switch.ramp_source(ramp_instants, FCLK, sign) for sign in (1, -1)]
    level = np.concatenate([part[0] for part in sine + ramp])
    slope = np.concatenate([part[1] for part in sine + ramp])
    return level, slope


# ---- Fit -----------------------------------------------------------------------

def test_fit_recovers_every_term():
    level, slope = sample_grid()
    coefficients, residual = model_switch.fit_error(level, slope, synthetic_error(level, slope))
    expected = {"c0": -6e-3, "c1": 2e-4, "c2": -3e-4, "c3": 1e-4, "d1": -1.8e-9, "d2": 4e-11}
    for name, value in expected.items():
        assert coefficients[name] == pytest.approx(value, rel=1e-6, abs=1e-15)
    assert np.max(np.abs(residual)) < 1e-12


def test_sine_and_ramp_sources():
    # The sine passes VMC with its full slope at t = 0; the ramp gives k/10 V.
    level, slope = model_switch.sine_source(np.array([0.0]), VMC, FCLK, 1)
    frequency = 12 * FCLK / (25 * 12)
    assert level[0] == pytest.approx(VMC)
    assert slope[0] == pytest.approx(0.445625 * 2 * math.pi * frequency)
    first = 1e-6 + 2 / FCLK
    level, slope = model_switch.ramp_source(first + 5e-6 * np.arange(11), FCLK, -1)
    assert level == pytest.approx(1.0 - 0.1 * np.arange(11))
    assert slope == pytest.approx(np.full(11, -0.1 / 5e-6))


def rows_from(level, slope, error):
    return [{"input_v": float(v), "slope_v_per_s": float(s), "error_v": float(e)}
            for v, s, e in zip(level, slope, error)]


def test_tracking_fit_weighs_the_terms():
    # Only an offset and a delay: leaving either out raises the rms, the others do not.
    level, slope = sample_grid()
    error = -6e-3 - 1.8e-9 * slope
    result = model_switch.tracking_fit(rows_from(level, slope, error))
    assert result["rms_lsb"] < 1e-9
    assert result["worst_lsb"] < 1e-9
    assert result["rms_without_term_lsb"]["c0"] > 0.5
    assert result["rms_without_term_lsb"]["d1"] > 0.05
    for name in ("c1", "c2", "c3", "d2"):
        assert result["rms_without_term_lsb"][name] < 1e-9
    assert result["term_span_lsb"]["c0"] == pytest.approx(6e-3 / LSB)


def test_tracking_fit_residual_in_lsb():
    level, slope = sample_grid()
    noise = np.random.default_rng(7).normal(0, 20e-6, len(level))
    result = model_switch.tracking_fit(rows_from(level, slope, synthetic_error(level, slope) + noise))
    residual = np.array(result["residual_lsb"])
    assert result["rms_lsb"] == pytest.approx(np.sqrt(np.mean(residual ** 2)))
    assert result["worst_lsb"] == pytest.approx(np.max(np.abs(residual)))
    assert 0.005 < result["rms_lsb"] < 0.012


def test_fit_needs_more_samples_than_terms():
    with pytest.raises(ModelRunError):
        model_switch.fit_error([0.1, 0.2], [0.0, 0.0], [0.0, 0.0])


# ---- Waveform reading ------------------------------------------------------------

def write_columns(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    np.savetxt(path, data, header=header, comments="")


def sample_wave(time, falls):
    """SAMPLE high for 833 ns before each fall, with 1 ns edges."""
    wave = np.zeros_like(time)
    for fall in falls:
        rise = fall - 833e-9
        wave += np.interp(time, [rise - 0.5e-9, rise + 0.5e-9, fall - 0.5e-9, fall + 0.5e-9],
                          [0, VDDD, VDDD, 0], left=0, right=0)
    return wave


def test_sampling_instants_at_half_vddd(tmp_path):
    time = np.linspace(0, 12e-6, 120001)
    falls = [1.8338e-6, 6.8338e-6]
    path = tmp_path / "track.txt"
    write_columns(path, {"time": time, "sample": sample_wave(time, falls)})
    column = model_switch.read_columns(path)
    assert model_switch.sampling_instants(column, VDDD, 2) == pytest.approx(falls, abs=1e-13)
    with pytest.raises(ModelRunError):
        model_switch.sampling_instants(column, VDDD, 3)


def test_tracking_rows_read_the_plate_after_settling():
    time = np.linspace(0, 12e-6, 120001)
    falls = np.array([1.8338e-6, 6.8338e-6])
    level, slope = model_switch.ramp_source(time, FCLK, 1)
    # plate: the pin until the fall, then the held value less 1 mV, settling in 20 ns
    plate = level.copy()
    for fall in falls:
        held = np.interp(fall, time, level) - 1e-3
        after = time >= fall
        plate[after] = held + 0.2e-3 * np.exp(-(time[after] - fall) / 5e-9)
    column = {"time": time, "sample": sample_wave(time, falls), "inp_source": level, "inp": level,
              "topp": plate}
    instants = model_switch.sampling_instants(column, VDDD, 2)
    sources = {"p": model_switch.ramp_source(instants, FCLK, 1)}
    rows = model_switch.tracking_rows(column, "ramp", instants, sources)
    assert [row["error_v"] for row in rows] == pytest.approx([-1e-3, -1e-3], abs=1e-9)
    # a source that is not the module's formula is refused
    column["inp_source"] = level + 1e-3
    with pytest.raises(ModelRunError, match="off the formula"):
        model_switch.tracking_rows(column, "ramp", instants, sources)


# ---- Hold table ------------------------------------------------------------------

def hold_columns(level, slope_p, slope_n):
    """A hold run whose plates droop linearly from the sampling instant."""
    time = np.linspace(0, 6.2e-6, 6201)
    fall = 1.8338e-6
    after = np.clip(time - fall, 0, None)
    return {"time": time, "sample": sample_wave(time, [fall]),
            "topp": level + slope_p * after, "topn": 2 * VMC - level + slope_n * after}


def test_droop_rows_and_table():
    rows = []
    for moving in (0, 1):
        for level in model_switch.HOLD_LEVELS:
            slope = 100.0 * (1 - level) + moving  # V/s
            rows += model_switch.droop_rows(hold_columns(level, slope, -slope), VDDD, VMC, level, moving)
    levels, table = model_switch.droop_table(rows, 0)
    assert levels == [0.0, 0.1, 0.25, 0.5, 0.75, 0.9, 1.0]
    times = np.array(model_switch.HOLD_TIMES) - model_switch.SETTLE
    assert table[0] == pytest.approx(100.0 * times, rel=1e-6)
    assert table[-1] == pytest.approx(-100.0 * times, rel=1e-6)
    # 0.5 V is sampled by both plates of the last pair, and their mean is kept
    assert table[3] == pytest.approx(np.zeros(4), abs=1e-12)
    _, moving_table = model_switch.droop_table(rows, 1)
    assert moving_table[1] == pytest.approx((100.0 * 0.9 + 1) * times, rel=1e-6)


def test_droop_rows_need_the_whole_hold():
    columns = hold_columns(0.1, 1.0, 1.0)
    short = {name: values[:5000] for name, values in columns.items()}
    with pytest.raises(ModelRunError):
        model_switch.droop_rows(short, VDDD, VMC, 0.1, 0)


def test_droop_v_interpolates_level_and_time():
    hold = {"settle_s": 100e-9, "times_s": [0.5e-6, 1e-6, 2e-6, 4.2e-6], "levels_v": [0.0, 0.1, 1.0],
            "dc_v": [[40e-6, 90e-6, 190e-6, 410e-6], [0, 0, 0, 0], [-4e-6, -9e-6, -19e-6, -41e-6]],
            "sine_v": [[0, 0, 0, 0]] * 3}
    assert model_switch.droop_v(hold, 0.0, 1e-6) == pytest.approx(90e-6)
    assert model_switch.droop_v(hold, 0.05, 1e-6) == pytest.approx(45e-6)
    assert model_switch.droop_v(hold, 0.0, 0.75e-6) == pytest.approx(65e-6)
    assert model_switch.droop_v(hold, 0.0, 0.3e-6) == pytest.approx(40e-6 * 0.2 / 0.4)
    assert model_switch.droop_v(hold, 1.0, 50e-9) == 0.0
    assert model_switch.droop_v(hold, 1.0, 9e-6) == pytest.approx(-41e-6)
    assert model_switch.droop_v(hold, 0.0, 1e-6, moving=True) == 0.0


# ---- Offset sigma --------------------------------------------------------------

def test_offset_sigma_on_the_drawn_sizes():
    sizes = model_switch.device_sizes(ROOT / "circuits" / "comparator.spice")
    assert sizes["xminput_p"] == ("sg13_lv_nmos", 2.0, 0.2, 1.0)
    kit = {"sg13g2_lv_nmos_delvto_mm": 0.0039, "sg13g2_lv_nmos_factuo_mm": 0.005,
           "sg13g2_lv_nmos_dw_mm": 4e-9, "sg13g2_lv_nmos_dl_mm": 2e-9,
           "sg13g2_lv_pmos_delvto_mm": 0.0022, "sg13g2_lv_pmos_factuo_mm": 0.0033,
           "sg13g2_lv_pmos_dw_mm": 4e-9, "sg13g2_lv_pmos_dl_mm": 2e-9}
    sigma, parts, latch = model_switch.offset_sigma(sizes, kit, 0.01, gain=10.0,
                                                    pair_gm_over_id=25.0, vdda=1.2, fire_level=0.6)
    assert parts["input_pair_threshold_v"] == pytest.approx(math.sqrt(2) * 0.0039 / math.sqrt(0.4))
    beta = math.sqrt((0.005 / math.sqrt(0.4)) ** 2 + (4e-3 / 2) ** 2 + (2e-3 / 0.2) ** 2)
    assert parts["input_pair_current_factor_v"] == pytest.approx(math.sqrt(2) * beta / 25.0)
    assert parts["latch_v"] == pytest.approx(latch / 10.0)
    assert parts["integrating_capacitors_v"] == pytest.approx(
        math.sqrt(2) * 0.01 / 3 * 0.6 / 10.0)
    assert sigma == pytest.approx(math.sqrt(sum(value ** 2 for value in parts.values())))
