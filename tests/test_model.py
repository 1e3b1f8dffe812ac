# ----------------------------------------------------------------------------
# test_model.py
# Model tests of the design review, findings R1 to R4, R23 and R26
# ----------------------------------------------------------------------------

import os
from dataclasses import replace

import numpy as np
import pytest

from model import adc, instances, store
from model.codes import write_codes
from model.measure import dnl_from_histogram
from model.trim import CODES, trim_from_code_files
from tests.conftest import architecture

LSB_V = instances.LSB_V


def static_codes(parameters, differential, trim=8, positive=None, negative=None):
    if positive is None:
        positive, negative = adc.nominal(parameters, 1)
    differential = np.atleast_1d(np.asarray(differential, dtype=float))
    return adc.convert(parameters, positive, negative,
                       (parameters.vmc + differential / 2)[None],
                       (parameters.vmc - differential / 2)[None],
                       trim=trim, sources=adc.STATIC)[0]


def ramp_codes(parameters, trim, positive=None, negative=None):
    pin_p, pin_n = instances.ramp_pins(parameters)
    return static_codes(parameters, pin_p - pin_n, trim, positive, negative)


def last_transition(parameters, trim=8):
    """Input at which the code reaches 1023, by bisection, V."""
    low, high = 0.5, 1.2
    for _ in range(50):
        middle = (low + high) / 2
        if static_codes(parameters, middle, trim)[0] == adc.FULL_CODE:
            high = middle
        else:
            low = middle
    return high


# ---- Sequence -------------------------------------------------------------------

def test_ideal_codes_follow_the_input(parameters):
    # Half-LSB points of an ideal transfer land on their own code.
    codes = static_codes(parameters, [0.0005, -0.0005])
    assert list(codes) == [512, 511]


def test_codes_clip_beyond_full_scale(parameters):
    codes = static_codes(parameters, [1.1, -1.1, 1.5, -1.5])
    assert list(codes) == [1023, 0, 1023, 0]


def test_noise_needs_a_seed(parameters):
    positive, negative = adc.nominal(parameters, 1)
    with pytest.raises(adc.ModelError):
        adc.convert(parameters, positive, negative, [[0.5]], [[0.5]])


# ---- R1: the one-sided tenth step ------------------------------------------------

def test_all_codes_appear(parameters):
    codes = ramp_codes(parameters, trim=8)
    assert np.array_equal(np.unique(codes), np.arange(adc.FULL_CODE + 1))


def test_without_the_dummy_step_every_other_code_goes_missing(parameters):
    # The dummy is what makes the odd codes: with a dead dummy half vanish.
    for side in (parameters.positive, parameters.negative):
        side.dummy = 1e-21
    codes = ramp_codes(parameters, trim=8)
    assert len(np.unique(codes)) < 600


# ---- R3: the top-plate capacitance sets the gain -------------------------------------

def test_five_femtofarad_on_top_moves_the_end_code_as_computed(parameters):
    extra = 5e-15
    before = last_transition(parameters)
    after = last_transition(adc.with_top_parasitic(parameters, extra))
    positive, _ = adc.nominal(parameters, 1)
    # TOP samples the pin whatever its capacitance, while each DAC step
    # scales as 1/C_eff, with C_eff = D / C_VL the capacitance that a TOP
    # step sees: more on TOP pulls the end transition inward (finding R2).
    bits, _ = adc.weights(positive, 8)
    c_eff = positive.msb[8][0] / bits[8][0]
    computed = before * extra / c_eff
    assert computed / LSB_V == pytest.approx(2.1, abs=0.3)
    assert (after - before) == pytest.approx(-computed, rel=0.05)


# ---- R4: the bridge error beside the b6 thresholds ----------------------------------

def test_trim_three_codes_below_balance():
    # The architecture's array balances at trim code 7.5; code 4 lies 3.5 Ct
    # below, three codes below the lower neighbour.
    parameters = architecture()
    codes = ramp_codes(parameters, trim=4)
    dnl = dnl_from_histogram(codes, 1, adc.FULL_CODE - 1)
    assert dnl[575 - 1] == pytest.approx(-0.87, abs=0.02)
    assert dnl[576 - 1] == pytest.approx(-0.87, abs=0.02)
    assert abs(dnl[544 - 1]) < 0.03


def test_balance_lies_between_codes_seven_and_eight(parameters):
    positive, negative = adc.nominal(parameters, 1)
    kept, residual = instances.trim(parameters, positive, negative)
    assert kept[0] in (7, 8)
    assert abs(residual[0]) < 0.13


# ---- R2: full scale at every corner ---------------------------------------------

def test_last_transition_above_full_scale_budget_with_budget_parasitic():
    # 35 fF on TOP, the budget of finding R2, leaves the last transition
    # above 0.90 V plus a 99 % offset of 3 mV.
    parameters = architecture()
    parameters = adc.with_top_parasitic(parameters, 35e-15 - 25e-15)
    assert last_transition(parameters) > 0.90 + 0.003


# ---- R23: the trim from codes keeps the DAC reading's code ---------------------------

def test_trim_from_codes_keeps_the_dac_reading_code(tmp_path):
    parameters = architecture()
    rng = np.random.default_rng(7)
    positive, negative = adc.mismatched(parameters, 1, rng)
    kept, _ = instances.trim(parameters, positive, negative)
    paths = {}
    for code in range(CODES):
        pin_p, pin_n = instances.ramp_pins(parameters)
        codes = static_codes(parameters, (pin_p - pin_n)[::4], code, positive, negative)
        paths[code] = os.path.join(tmp_path, f"trim{code:02d}.txt")
        write_codes(paths[code], codes)
    best, _ = trim_from_code_files(paths)
    assert best == kept[0]


# ---- R26: both trim procedures keep the same code at every corner --------------------

TRIM_INSTANCES = 100
TRIM_AGREEMENT = 95
TRIM_SEED = 20261


def corner_parameters(corner):
    return store.load(os.path.join(os.path.dirname(__file__), "cases",
                                   f"model_parameters_{corner}.json"))


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_both_trims_keep_the_same_code_on_the_nominal_instance(corner):
    parameters = corner_parameters(corner)
    positive, negative = adc.nominal(parameters, 1)
    kept, _ = instances.trim(parameters, positive, negative)
    assert instances.trim_by_codes(parameters, positive, negative)[0] == kept[0]


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_both_trims_agree_on_fixed_seed_instances(corner):
    # The comparator's thresholds after a high and a low decision enter the
    # code-based trim and not the DAC reading, so memory shows here.
    parameters = corner_parameters(corner)
    population = instances.Population(parameters, TRIM_INSTANCES, TRIM_SEED)
    by_codes = instances.trim_by_codes(parameters, population.positive,
                                       population.negative, population.offset)
    assert np.sum(by_codes == population.trim) >= TRIM_AGREEMENT


def test_code_based_trim_sees_a_memory_of_half_an_lsb():
    # A threshold 0.5 LSB apart after low and high decisions widens the codes
    # beside the b6 thresholds, and the code-based trim moves off the DAC
    # reading's code.
    parameters = architecture()
    positive, negative = adc.nominal(parameters, 1)
    kept, _ = instances.trim(parameters, positive, negative)
    with_memory = replace(parameters, comparator_threshold_after_low=0.5 * LSB_V)
    assert instances.trim_by_codes(with_memory, positive, negative)[0] != kept[0]


# ---- R2 at every corner, from the model bench's parameters ------------------------

@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_last_transition_above_full_scale_plus_offset(corner):
    # The 99 % comparator offset is the systematic threshold plus 2.576
    # sigma of the untrimmed spread; the last transition must clear 0.90 V
    # by that much (finding R2).
    path = os.path.join(os.path.dirname(__file__), "cases", f"model_parameters_{corner}.json")
    parameters = store.load(path)
    offset = abs(parameters.comparator_threshold) + 2.576 * parameters.comparator_offset_sigma
    assert offset > 0.01
    assert last_transition(parameters) > 0.90 + offset
