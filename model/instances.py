# ----------------------------------------------------------------------------
# instances.py
# Mismatch instances: trim, SNDR, DNL and error shares
# ----------------------------------------------------------------------------
"""The model's rows over fixed-seed mismatch instances (architecture, section 9).

Each instance draws every MIM of both sides and one comparator offset, is
trimmed by the product's procedure (model/trim.py) on its own weights, then
converts a 4096-point coherent sine at 1987/4096 fs and -1 dBFS. DNL comes
from a noise-free ramp of 32 points an LSB.
"""

import math
from dataclasses import replace

import numpy as np

from model import adc
from model.measure import dnl_from_histogram, sndr_db
from model.trim import CODES, bridge_dnl_lsb, choose_code, trim_from_codes

INSTANCES = 500
# The sixth of 500: the level that 495 instances meet
RANK = 6
RECORD = 4096
CYCLES = 1987
CLOCK_CYCLES = 12
LEVEL_DBFS = -1.0
FULL_SCALE_V = 1.0
RAMP_POINTS_PER_LSB = 32
# The code-based trim takes every fourth ramp point, eight a code, as a
# histogram test on silicon would
TRIM_RAMP_STEP = 4
RAMP_SPAN_V = 1.05
LSB_V = 2.0 * FULL_SCALE_V / 1024
CHUNK = 20

SOURCE_NAMES = ("mismatch", "comparator_noise", "kt_over_c", "tracking", "droop")


# ---- Trim ------------------------------------------------------------------------

def trim(parameters, positive, negative):
    """Kept trim code and its bridge DNL for each instance."""
    steps = [adc.bridge_steps(parameters, positive, negative, code) for code in range(CODES)]
    count = len(positive.bridge)
    kept = np.empty(count, dtype=int)
    residual = np.empty(count)
    for index in range(count):
        dnl = {code: bridge_dnl_lsb(float(steps[code][0][index]),
                                    float(steps[code][1][index]))
               for code in range(CODES)}
        kept[index], residual[index] = choose_code(dnl)
    return kept, residual


def trim_by_codes(parameters, positive, negative, offset=None):
    """Kept trim code of each instance by the product's code-based procedure
    (model/trim.py, trim_from_codes): a noise-free ramp at every Cc code,
    with the comparator's thresholds and each instance's offset."""
    pin_p, pin_n = ramp_pins(parameters)
    pin_p, pin_n = pin_p[::TRIM_RAMP_STEP], pin_n[::TRIM_RAMP_STEP]
    count = len(positive.bridge)
    records = [adc.convert(parameters, positive, negative, np.tile(pin_p, (count, 1)),
                           np.tile(pin_n, (count, 1)), trim=code, sources=adc.STATIC,
                           offset=offset)
               for code in range(CODES)]
    return np.array([trim_from_codes({code: records[code][index] for code in range(CODES)})[0]
                     for index in range(count)])


# ---- Records --------------------------------------------------------------------------

def sine_pins(parameters, count):
    """Pin voltages and slopes of the coherent -1 dBFS sine, one row an instance."""
    sample_rate = parameters.fclk / CLOCK_CYCLES
    frequency = CYCLES / RECORD * sample_rate
    amplitude = FULL_SCALE_V * 10 ** (LEVEL_DBFS / 20) / 2
    time = np.arange(RECORD) / sample_rate
    phase = 2 * math.pi * frequency * time
    wave = amplitude * np.sin(phase)
    slope = amplitude * 2 * math.pi * frequency * np.cos(phase)
    rows = np.ones((count, 1))
    return ((parameters.vmc + wave) * rows, (parameters.vmc - wave) * rows,
            slope * rows, -slope * rows)


def ramp_pins(parameters):
    differential = np.arange(-RAMP_SPAN_V, RAMP_SPAN_V, LSB_V / RAMP_POINTS_PER_LSB)
    return parameters.vmc + differential / 2, parameters.vmc - differential / 2


def worst_dnl(codes):
    """Worst |DNL| of codes 1 to 1022 from a ramp; a missing code reads 1."""
    dnl = dnl_from_histogram(codes, 1, adc.FULL_CODE - 1)
    return float(np.max(np.abs(dnl))), dnl


# ---- A set of instances -----------------------------------------------------------------

class Population:
    """Fixed-seed instances with their trim and comparator offsets."""

    def __init__(self, parameters, count=INSTANCES, seed=1):
        self.parameters = parameters
        self.count = count
        self.seed = seed
        rng = np.random.default_rng(seed)
        self.positive, self.negative = adc.mismatched(parameters, count, rng)
        self.offset = parameters.comparator_offset_sigma * rng.standard_normal(count)
        self.trim, self.trim_residual = trim(parameters, self.positive, self.negative)

    def sides(self, mismatch=True):
        if mismatch:
            return self.positive, self.negative
        return adc.nominal(self.parameters, self.count)

    def sine_codes(self, sources=adc.ALL_SOURCES, seed_offset=0, select=None):
        """Codes of the sine record; select picks instances (default all)."""
        select = np.arange(self.count) if select is None else np.atleast_1d(select)
        positive, negative = self.sides(sources.mismatch)
        positive, negative = pick(positive, select), pick(negative, select)
        pin_p, pin_n, slope_p, slope_n = sine_pins(self.parameters, len(select))
        rng = np.random.default_rng(self.seed + 1000 + seed_offset)
        trim_codes = self.trim[select] if sources.mismatch else nominal_trim(self)
        return adc.convert(self.parameters, positive, negative, pin_p, pin_n,
                           slope_p, slope_n, trim=trim_codes, sources=sources,
                           rng=rng, offset=self.offset[select])

    def sndr(self, sources=adc.ALL_SOURCES, select=None, seed_offset=0):
        codes = self.sine_codes(sources, seed_offset, select)
        return np.array([sndr_db(row, CYCLES) for row in codes])

    def ramp_codes(self, select):
        """Noise-free ramp codes of the instances `select`, one row each."""
        select = np.atleast_1d(select)
        pin_p, pin_n = ramp_pins(self.parameters)
        return adc.convert(self.parameters, pick(self.positive, select),
                           pick(self.negative, select),
                           np.tile(pin_p, (len(select), 1)),
                           np.tile(pin_n, (len(select), 1)),
                           trim=self.trim[select], sources=adc.STATIC,
                           offset=self.offset[select])

    def dnl(self):
        """Worst |DNL| of each instance, noise-free."""
        worst = np.empty(self.count)
        for start in range(0, self.count, CHUNK):
            select = np.arange(start, min(start + CHUNK, self.count))
            for row, index in zip(self.ramp_codes(select), select):
                worst[index] = worst_dnl(row)[0]
        return worst


def nominal_trim(population):
    """The trim code that the instance without mismatch keeps."""
    positive, negative = adc.nominal(population.parameters, 1)
    kept, _ = trim(population.parameters, positive, negative)
    return int(kept[0])


def pick(side, select):
    """The instances `select` of one side's capacitor sums."""
    def take(value):
        return value[select] if isinstance(value, np.ndarray) else value
    return replace(side, msb={bit: take(value) for bit, value in side.msb.items()},
                   lsb={bit: take(value) for bit, value in side.lsb.items()},
                   dummy=take(side.dummy), bridge=take(side.bridge), trim=take(side.trim))


def ranked(values, rank, lowest):
    """The rank-th lowest (or largest) value and its instance."""
    order = np.argsort(values)
    index = order[rank - 1] if lowest else order[-rank]
    return float(values[index]), int(index)


def source_shares(population, index):
    """Share of the noise and distortion power of instance `index` that each
    source gives, from runs with that source alone; quantisation is the
    ideal converter's. The shares add to 100 %."""
    def power(sources):
        codes = population.sine_codes(sources, select=[index])[0].astype(float)
        spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
        return spectrum[1:].sum() - spectrum[CYCLES]

    quantisation = power(adc.IDEAL)
    excess = {}
    for name in SOURCE_NAMES:
        alone = replace(adc.IDEAL, **{name: True})
        excess[name] = max(power(alone) - quantisation, 0.0)
    total = quantisation + sum(excess.values())
    shares = {"quantisation": 100 * quantisation / total}
    shares.update({name: 100 * value / total for name, value in excess.items()})
    return shares
