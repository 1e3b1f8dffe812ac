# ----------------------------------------------------------------------------
# test_measure.py
# Known-answer cases for the converter measurements
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model.measure import (RecordError, dnl_from_histogram, dnl_from_transitions,
                           fit_error_lsb, sndr_db, worst)


def quantised_sine(count, cycles, amplitude_lsb, bits=10):
    phase = 2 * math.pi * cycles * np.arange(count) / count
    centre = 2 ** (bits - 1)
    return np.floor(centre + amplitude_lsb * np.sin(phase + 0.1)).astype(int)


# ---- SNDR --------------------------------------------------------------------

def test_sndr_of_ideal_quantiser_near_theory():
    # -1 dBFS on 10 bits: 6.02 N + 1.76 - 1 = 60.96 dB
    codes = quantised_sine(4096, 1987, 512 * 10 ** (-1 / 20))
    assert sndr_db(codes, 1987) == pytest.approx(60.96, abs=0.3)


def test_sndr_of_known_noise_ratio():
    # A tone of amplitude 1 (power 0.5) and a second tone of amplitude 0.01
    # (power 5e-5) give exactly 40 dB; 20 dB or 80 dB would mean a wrong log.
    count = 64
    index = np.arange(count)
    signal = np.sin(2 * math.pi * 31 * index / count)
    spur = 0.01 * np.sin(2 * math.pi * 5 * index / count)
    assert sndr_db(signal + spur, 31) == pytest.approx(40.0, abs=1e-6)


def test_sndr_rejects_incoherent_record():
    with pytest.raises(RecordError):
        sndr_db(np.zeros(64) + np.arange(64), 32)
    with pytest.raises(RecordError):
        sndr_db([1, 2, 3], 1)


# ---- Fit error ---------------------------------------------------------------

def test_fit_error_is_zero_for_a_line():
    inputs = np.linspace(-0.9, 0.9, 12)
    codes = 511.5 + 500 * inputs
    error, gain, offset = fit_error_lsb(inputs, codes)
    assert error == pytest.approx(0, abs=1e-9)
    assert gain == pytest.approx(500)
    assert offset == pytest.approx(511.5)


def test_fit_error_of_one_code_off_by_three():
    inputs = np.linspace(-0.9, 0.9, 12)
    line = np.round(511.5 + 500 * inputs)
    for index, sign in ((3, 1), (8, -1)):
        codes = line.copy()
        codes[index] += 3 * sign
        error, _, _ = fit_error_lsb(inputs, codes)
        # The fit takes a share of the outlier, so the residual lies below 3.
        assert 2.4 < error < 3.0


def test_fit_error_picks_the_worst_in_both_orders():
    inputs = np.linspace(-0.9, 0.9, 12)
    line = 511.5 + 500 * inputs
    bumps = np.zeros(12)
    bumps[2], bumps[9] = 0.5, -1.5
    forward, _, _ = fit_error_lsb(inputs, line + bumps)
    backward, _, _ = fit_error_lsb(inputs[::-1], (line + bumps)[::-1])
    assert forward == pytest.approx(backward)
    assert 1.2 < forward < 1.6


def test_fit_error_rejects_bad_input():
    with pytest.raises(RecordError):
        fit_error_lsb([0.1, 0.2], [1, 2])
    with pytest.raises(RecordError):
        fit_error_lsb([0.1, 0.1, 0.1], [1, 2, 3])
    with pytest.raises(RecordError):
        fit_error_lsb([0.1, 0.2, 0.3], [1, 2])


# ---- DNL ---------------------------------------------------------------------

def test_ideal_quantiser_has_zero_dnl():
    levels = np.arange(1, 1024) * 1.953e-3
    assert np.max(np.abs(dnl_from_transitions(levels))) == pytest.approx(0, abs=1e-9)

    ramp = np.repeat(np.arange(1024), 16)
    assert np.max(np.abs(dnl_from_histogram(ramp, 1, 1022))) == pytest.approx(0, abs=1e-12)


def test_one_doubled_step_gives_plus_one_lsb():
    widths = np.ones(100)
    widths[40] = 2.0
    widths[60] = 0.0
    levels = np.concatenate([[0.0], np.cumsum(widths)])
    dnl = dnl_from_transitions(levels)
    assert dnl[40] == pytest.approx(1.0)
    assert dnl[60] == pytest.approx(-1.0)
    assert worst(dnl) == (pytest.approx(1.0), 40)

    counts = np.full(1024, 16)
    counts[300] = 32
    ramp = np.repeat(np.arange(1024), counts)
    dnl = dnl_from_histogram(ramp, 1, 1022)
    assert dnl[300 - 1] == pytest.approx(32 / (16 + 16 / 1022) - 1, abs=1e-6)
    assert dnl[300 - 1] > 0.95


def test_missing_code_reads_minus_one():
    ramp = np.repeat(np.arange(1024), 16)
    ramp = ramp[ramp != 500]
    dnl = dnl_from_histogram(ramp, 1, 1022)
    assert dnl[500 - 1] == pytest.approx(-1.0)


def test_worst_in_both_orders():
    assert worst([0.2, -0.7, 0.5]) == (pytest.approx(0.7), 1)
    assert worst([0.5, -0.7, 0.2]) == (pytest.approx(0.7), 1)
    assert worst([0.7, -0.2]) == (pytest.approx(0.7), 0)
    assert worst([-0.2, 0.7]) == (pytest.approx(0.7), 1)


def test_dnl_rejects_bad_levels():
    with pytest.raises(RecordError):
        dnl_from_transitions([0.0, 2.0, 1.0, 3.0])
    with pytest.raises(RecordError):
        dnl_from_transitions([0.0, 1.0])
    with pytest.raises(RecordError):
        worst([])
