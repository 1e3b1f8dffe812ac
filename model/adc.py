# ----------------------------------------------------------------------------
# adc.py
# Behavioural model of the converter from its charge equations
# ----------------------------------------------------------------------------
"""The split C-DAC, the Vmc sequence, the sampling switch and the comparator.

Each side is a two-node network (architecture, section 5). TOP carries the
MSB units (bits 8 to 5), its parasitic Cpt and the bridge Ca to VL; VL
carries the LSB units (bits 4 to 1), the dummy, Cc and Ca. Cc is the VL
parasitic plus the closed trim capacitors. A bottom-plate step dV on a
capacitor C moves TOP by

    dTOP = C dV C_VL / D    (C on TOP)
    dTOP = C dV Ca   / D    (C on VL)
    D    = C_TOP C_VL - Ca^2,
    C_TOP = sum(MSB) + Cpt + Ca,   C_VL = sum(LSB) + dummy + Cc + Ca.

TOP samples the pin with VL held at VMC, so after the switch opens TOP
holds the sampled pin voltage and VL stays at VMC until the first step.
The comparator sees the difference of the two top plates.

Every array here has a leading axis of instances, so one call converts a
record on 500 mismatch instances at once.
"""

from dataclasses import dataclass, field, replace

import numpy as np

BITS = 10
FULL_CODE = 2 ** BITS - 1
BOLTZMANN = 1.380649e-23

# Units a bit, MSB segment on TOP and LSB segment on VL
MSB_UNITS = {8: 8, 7: 4, 6: 2, 5: 1}
LSB_UNITS = {4: 8, 3: 4, 2: 2, 1: 1}
TRIM_BITS = 4

# Kit MIM matching: sigma(C)/C = 1 % / sqrt(area in um2)
MIM_MATCHING = 0.01


class ModelError(ValueError):
    """Parameters or inputs that the model cannot take."""


# ---- Parameters ----------------------------------------------------------------

@dataclass
class SideCapacitors:
    """Drawn capacitors of one side, F, with their areas, um2.

    units[bit] lists the unit capacitors of a bit; trim lists Ct0 to Ct3.
    top_parasitic and vl_parasitic come from the block run, not the netlist.
    An open Ct returns its bottom plate to VL, so that plate's own parasitic
    sits on VL until the Ct closes: trim_bottom_share is that parasitic as a
    share of Ct, which a closed Ct takes off VL.
    """
    units: dict
    unit_areas: dict
    dummy: float
    dummy_area: float
    bridge: float
    bridge_area: float
    trim: list
    trim_areas: list
    top_parasitic: float
    vl_parasitic: float
    trim_bottom_share: float = 0.0


@dataclass
class Parameters:
    """Everything the model takes at one corner."""
    positive: SideCapacitors
    negative: SideCapacitors
    vrefp: float
    vrefn: float
    vmc: float
    fclk: float
    temperature_c: float
    # Tracking error e = c0 + c1 v + c2 v^2 + c3 v^3 + d1 dv/dt + d2 v dv/dt
    tracking: dict = field(default_factory=dict)
    # Rate of change of a held top plate (V/s) against its present voltage
    droop_voltages: list = field(default_factory=list)
    droop_rates: list = field(default_factory=list)
    # Decision high when TOPP - TOPN exceeds the threshold (V); after the
    # first comparison it follows the previous decision.
    comparator_threshold: float = 0.0
    comparator_threshold_after_low: float = 0.0
    comparator_threshold_after_high: float = 0.0
    comparator_offset_sigma: float = 0.0
    comparator_noise: float = 0.0


@dataclass
class Sources:
    """Error sources switched on for a run; quantisation is always there."""
    mismatch: bool = True
    comparator_noise: bool = True
    kt_over_c: bool = True
    tracking: bool = True
    droop: bool = True
    offset: bool = True


ALL_SOURCES = Sources()
STATIC = Sources(comparator_noise=False, kt_over_c=False)
IDEAL = Sources(False, False, False, False, False, False)


# ---- Capacitor instances ---------------------------------------------------------

@dataclass
class SideInstances:
    """Capacitor sums of one side, one entry an instance."""
    msb: dict
    lsb: dict
    dummy: np.ndarray
    bridge: np.ndarray
    trim: np.ndarray          # (instances, 4)
    top_parasitic: float
    vl_parasitic: float
    trim_bottom_share: float


def draw(value, area, count, rng):
    """count draws of one MIM capacitor, each its own mismatch."""
    sigma = MIM_MATCHING / np.sqrt(area)
    return value * (1 + sigma * rng.standard_normal(count))


def side_instances(side, count, rng=None):
    """Capacitor sums of `count` instances; without rng, the drawn values."""
    def one(value, area):
        if rng is None:
            return np.full(count, float(value))
        return draw(value, area, count, rng)

    def bit_sum(bit):
        return sum(one(value, area)
                   for value, area in zip(side.units[bit], side.unit_areas[bit]))

    return SideInstances(
        msb={bit: bit_sum(bit) for bit in MSB_UNITS},
        lsb={bit: bit_sum(bit) for bit in LSB_UNITS},
        dummy=one(side.dummy, side.dummy_area),
        bridge=one(side.bridge, side.bridge_area),
        trim=np.stack([one(value, area) for value, area
                       in zip(side.trim, side.trim_areas)], axis=1),
        top_parasitic=side.top_parasitic,
        vl_parasitic=side.vl_parasitic,
        trim_bottom_share=side.trim_bottom_share,
    )


# ---- Weights ---------------------------------------------------------------------

def trim_capacitance(side, code):
    """Cc less the VL parasitic: the closed Ct, less their bottom plates'
    parasitic, which leaves VL as they close."""
    bits = np.array([(code >> bit) & 1 for bit in range(TRIM_BITS)], dtype=float)
    return (1 - side.trim_bottom_share) * (side.trim @ bits)


def top_capacitance(side):
    """C_TOP: every capacitor on TOP while the input is sampled."""
    return sum(side.msb.values()) + side.top_parasitic + side.bridge


def weights(side, code):
    """dTOP per volt of bottom-plate step: MSB bits, LSB bits and dummy."""
    c_top = top_capacitance(side)
    c_vl = (sum(side.lsb.values()) + side.dummy + side.vl_parasitic
            + trim_capacitance(side, code) + side.bridge)
    determinant = c_top * c_vl - side.bridge ** 2
    msb = {bit: side.msb[bit] * c_vl / determinant for bit in MSB_UNITS}
    lsb = {bit: side.lsb[bit] * side.bridge / determinant for bit in LSB_UNITS}
    dummy = side.dummy * side.bridge / determinant
    return {**msb, **lsb}, dummy


def bridge_steps(parameters, positive, negative, code):
    """The trim bench's two differential steps, V: 1 Cu up (P to VREFP, N to
    VREFN), then the LSB segment and the P dummy down."""
    up = parameters.vrefp - parameters.vmc
    down = parameters.vmc - parameters.vrefn
    bits_p, dummy_p = weights(positive, code)
    bits_n, _ = weights(negative, code)
    step_msb = up * bits_p[5] + down * bits_n[5]
    step_lsb = (down * sum(bits_p[bit] for bit in LSB_UNITS)
                + up * sum(bits_n[bit] for bit in LSB_UNITS) + down * dummy_p)
    return step_msb, step_lsb


# ---- Sampling ----------------------------------------------------------------------

def tracking_error(parameters, voltage, slope):
    c = parameters.tracking
    return (c.get("c0", 0.0) + c.get("c1", 0.0) * voltage + c.get("c2", 0.0) * voltage ** 2
            + c.get("c3", 0.0) * voltage ** 3
            + (c.get("d1", 0.0) + c.get("d2", 0.0) * voltage) * slope)


def droop_rate(parameters, plate):
    """Rate of change of a held plate at its present voltage, V/s.

    Leakage grows exponentially as a plate nears VSSA, so between two levels
    of the same sign the rate is interpolated in its logarithm; beyond the
    table it keeps the end values.
    """
    if not parameters.droop_rates:
        return np.zeros_like(plate)
    levels = np.asarray(parameters.droop_voltages, dtype=float)
    rates = np.asarray(parameters.droop_rates, dtype=float)
    plate = np.clip(plate, levels[0], levels[-1])
    index = np.clip(np.searchsorted(levels, plate) - 1, 0, len(levels) - 2)
    same_sign = (rates[:-1] * rates[1:]) > 0
    linear = np.interp(plate, levels, rates)
    if not same_sign.any():
        return linear
    # Log-linear between levels of the same sign; the logarithm of a zero
    # rate only reaches intervals that take the linear branch.
    with np.errstate(divide="ignore", invalid="ignore"):
        logarithmic = np.sign(rates[index]) * np.exp(np.interp(plate, levels, np.log(np.abs(rates))))
    return np.where(same_sign[index], logarithmic, linear)


def comparison_times(fclk):
    """CMPCLK rises half a period after the sample, then every period."""
    return [(index + 0.5) / fclk for index in range(BITS)]


# ---- Conversion ----------------------------------------------------------------------

def convert(parameters, positive, negative, pin_p, pin_n, slope_p=None, slope_n=None,
            trim=8, sources=ALL_SOURCES, rng=None, offset=None):
    """Codes of pin voltages (instances, samples) by the SAR sequence.

    trim is one code or one code an instance; offset, if given, is one
    comparator threshold shift an instance (V), added to the systematic one.
    """
    pin_p = np.atleast_2d(np.asarray(pin_p, dtype=float))
    pin_n = np.atleast_2d(np.asarray(pin_n, dtype=float))
    if pin_p.shape != pin_n.shape:
        raise ModelError("the two pins' records differ in shape")
    slope_p = np.zeros_like(pin_p) if slope_p is None else np.atleast_2d(slope_p)
    slope_n = np.zeros_like(pin_n) if slope_n is None else np.atleast_2d(slope_n)
    noisy = sources.comparator_noise or sources.kt_over_c
    if noisy and rng is None:
        raise ModelError("noise needs a seeded generator")

    # Sampled top plates
    held_p, held_n = pin_p.copy(), pin_n.copy()
    if sources.tracking:
        held_p = held_p + tracking_error(parameters, pin_p, slope_p)
        held_n = held_n + tracking_error(parameters, pin_n, slope_n)
    if sources.kt_over_c:
        kt = BOLTZMANN * (parameters.temperature_c + 273.15)
        held_p = held_p + np.sqrt(kt / top_capacitance(positive))[:, None] \
            * rng.standard_normal(held_p.shape)
        held_n = held_n + np.sqrt(kt / top_capacitance(negative))[:, None] \
            * rng.standard_normal(held_n.shape)

    # Per-instance weights at the trim code
    codes_trim = np.broadcast_to(np.asarray(trim), (pin_p.shape[0],))
    weights_p = {bit: np.empty(pin_p.shape[0]) for bit in (*MSB_UNITS, *LSB_UNITS, 0)}
    weights_n = {bit: np.empty(pin_p.shape[0]) for bit in (*MSB_UNITS, *LSB_UNITS, 0)}
    for code in np.unique(codes_trim):
        chosen = codes_trim == code
        bits_p, dummy_p = weights(positive, int(code))
        bits_n, dummy_n = weights(negative, int(code))
        for bit in (*MSB_UNITS, *LSB_UNITS):
            weights_p[bit][chosen] = np.broadcast_to(bits_p[bit], chosen.shape)[chosen]
            weights_n[bit][chosen] = np.broadcast_to(bits_n[bit], chosen.shape)[chosen]
        weights_p[0][chosen] = np.broadcast_to(dummy_p, chosen.shape)[chosen]
        weights_n[0][chosen] = np.broadcast_to(dummy_n, chosen.shape)[chosen]

    own_offset = np.zeros((pin_p.shape[0], 1))
    if sources.offset and offset is not None:
        own_offset = np.asarray(offset, dtype=float)[:, None]

    up = parameters.vrefp - parameters.vmc
    down = parameters.vmc - parameters.vrefn
    top_p = np.zeros_like(held_p)
    top_n = np.zeros_like(held_n)
    leak_p = np.zeros_like(held_p)
    leak_n = np.zeros_like(held_n)
    codes = np.zeros(pin_p.shape, dtype=int)
    higher_p = None
    last_time = 0.0
    for index, time in enumerate(comparison_times(parameters.fclk)):
        bit = BITS - 1 - index
        # Leak since the last comparison at the plates' present voltages
        if sources.droop:
            leak_p += droop_rate(parameters, held_p + top_p + leak_p) * (time - last_time)
            leak_n += droop_rate(parameters, held_n + top_n + leak_n) * (time - last_time)
        last_time = time
        difference = held_p + top_p + leak_p - (held_n + top_n + leak_n)
        if sources.offset:
            if higher_p is None:
                threshold = parameters.comparator_threshold
            else:
                threshold = np.where(higher_p, parameters.comparator_threshold_after_high,
                                     parameters.comparator_threshold_after_low)
            difference = difference - threshold - own_offset
        if sources.comparator_noise:
            difference = difference + parameters.comparator_noise \
                * rng.standard_normal(difference.shape)
        higher_p = difference > 0
        codes |= higher_p.astype(int) << bit

        # Next step: the higher side down to VREFN, the lower side up to VREFP
        if bit >= 2:
            step = bit - 1
            w_p, w_n = weights_p[step][:, None], weights_n[step][:, None]
            top_p += np.where(higher_p, -down, up) * w_p
            top_n += np.where(higher_p, up, -down) * w_n
        elif bit == 1:
            # One-sided tenth step: the higher side's dummy alone (finding R1)
            top_p += np.where(higher_p, -down, 0.0) * weights_p[0][:, None]
            top_n += np.where(higher_p, 0.0, -down) * weights_n[0][:, None]
    return codes


# ---- Instances and trim ----------------------------------------------------------------

def nominal(parameters, count=1):
    return (side_instances(parameters.positive, count),
            side_instances(parameters.negative, count))


def mismatched(parameters, count, rng):
    return (side_instances(parameters.positive, count, rng),
            side_instances(parameters.negative, count, rng))


def with_top_parasitic(parameters, extra):
    """The parameters with `extra` F more on both top plates."""
    return replace(parameters,
                   positive=replace(parameters.positive,
                                    top_parasitic=parameters.positive.top_parasitic + extra),
                   negative=replace(parameters.negative,
                                    top_parasitic=parameters.negative.top_parasitic + extra))
