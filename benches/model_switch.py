# ----------------------------------------------------------------------------
# model_switch.py
# Model parameters of the sampling switch and comparator
# ----------------------------------------------------------------------------
"""Block runs at the corner that give the converter's model its sampling
switch and comparator parameters.

measure(folder, processes) writes one deck a run under `folder`, each the
corner header and the cells of $SIGNOFF_HEADER and $SIGNOFF_NETLIST ahead
of a deck body from benches/, runs them with benches/converter.run_all, and
returns a dict:

- tracking: the error e = held top plate - input source at the sampling
  instant of one switch, single-ended, from a switch pair on a -1 dBFS sine
  (benches/model_track.sp) and on a slow ramp from 0 to 1 V
  (benches/model_ramp.sp); the held value is read SETTLE after the instant
  at which SAMPLE falls through VDDD/2, so that charge injection and
  feedthrough are in. The least-squares fit
  e = c0 + c1 v + c2 v^2 + c3 v^3 + d1 dv/dt + d2 v dv/dt, its rms and
  worst residual, how much each term lowers the rms, and the raw table.
- hold: the droop of a held plate from SETTLE after the sampling instant to
  0.5, 1, 2 and 4.2 us, on seven held levels, with DC pins and with pins
  moving as a full-scale sine (benches/model_hold.sp, one pair a deck).
  The plate stays at its sampled level for the whole hold, as it does in
  the converter only until the first DAC step; the leak depends on the
  plate's own voltage, not on the pin.
- comparator: the systematic offset after a low and after a high decision
  by bisection to 10 uV with the inputs on floating top plates, the
  preamplifier gain at the latch's firing moment (benches/model_offset.sp),
  the offset sigma from the kit's Pelgrom coefficients on the drawn sizes
  of circuits/comparator.spice, and the input-referred noise of
  benches/comp_noise.sp, a .noise estimate.

Every call simulates afresh in its own folder with fixed sources and no
mismatch, and reads nothing that another bench wrote.
"""

import json
import math
import os
import re
import resource
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from benches import converter  # noqa: E402
from benches.bootstrap_track import spice_lines  # noqa: E402

LSB = 2.0 / 1024

# decks
TRACK_DECK = "benches/model_track.sp"
RAMP_DECK = "benches/model_ramp.sp"
HOLD_DECK = "benches/model_hold.sp"
OFFSET_DECK = "benches/model_offset.sp"
NOISE_DECK = "benches/comp_noise.sp"
COMPARATOR = "circuits/comparator.spice"

# timing and signals, as in the decks
CLOCK_CYCLES = 12
TRACK_CYCLES = 2
TRACK_START = 1e-6  # SAMPLE buffer input rises
SETTLE = 100e-9  # held value read this long after the sampling instant
SINE_CONVERSIONS = 25
SINE_CYCLES = 12
SINE_AMPLITUDE = 0.445625  # -1 dBFS of 1 V a pin
RAMP_CONVERSIONS = 11
RAMP_STEP = 0.1  # V a conversion
SOURCE_TOLERANCE = 50e-6  # saved source against the module's own formula

# hold: P levels of the four pairs; N sits at 2 VMC - level
HOLD_LEVELS = (0.0, 0.1, 0.25, 0.5)
HOLD_TIMES = (0.5e-6, 1e-6, 2e-6, 4.2e-6)
HOLD_SWING = 0.5

# comparator: the two test inputs of the gain run, and the bisection
GAIN_STEP = 2e-3
OFFSET_FIGURES = ("preamp_gain", "fire_level_v", "integration_s", "offset_after_low_v",
                  "offset_after_high_v", "bracket_v")
NOISE_FIGURES = ("vn_rms_mv", "integration_ns", "preamp_fire_v", "pair_current_a", "pair_gm_s")

# fit terms: name and column of v (V) and slope (V/s)
TERMS = (("c0", lambda v, s: np.ones_like(v)),
         ("c1", lambda v, s: v),
         ("c2", lambda v, s: v ** 2),
         ("c3", lambda v, s: v ** 3),
         ("d1", lambda v, s: s),
         ("d2", lambda v, s: v * s))
SLOPE_SCALE = 1e6  # V/us in the solve, for a well-conditioned matrix

# Pelgrom: kit files and parameter names
MOS_MISMATCH = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
MIM_MISMATCH = "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib"
PELGROM_NAMES = {
    "sg13_lv_nmos": ("sg13g2_lv_nmos_delvto_mm", "sg13g2_lv_nmos_factuo_mm",
                     "sg13g2_lv_nmos_dw_mm", "sg13g2_lv_nmos_dl_mm"),
    "sg13_lv_pmos": ("sg13g2_lv_pmos_delvto_mm", "sg13g2_lv_pmos_factuo_mm",
                     "sg13g2_lv_pmos_dw_mm", "sg13g2_lv_pmos_dl_mm"),
}
INPUT_PAIR = ("xminput_p", "xminput_n")
# xmstack_equal is off while the latch decides, and is one device, not a pair.
LATCH_PAIRS = (("xmlatch_input_p", "xmlatch_input_n"), ("xmcross_pmos_p", "xmcross_pmos_n"),
               ("xmcross_nmos_p", "xmcross_nmos_n"), ("xmreset_p", "xmreset_n"))
INTEGRATING_CAPACITOR = "xcintegrate_p"


class ModelRunError(converter.RunError):
    """A block run gave no usable figure."""


# ---- Decks ---------------------------------------------------------------------

def deck_text(path, replacements=()):
    """A deck body behind the corner header and the cells, with exact line replacements."""
    with open(path) as handle:
        title, body = handle.read().split("\n", 1)
    for old, new in replacements:
        if old not in body:
            raise ModelRunError(f"{path}: no '{old}' to replace")
        body = body.replace(old, new, 1)
    return (f"{title}\n"
            f".include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n" + body)


# Appended to the noise deck's control section: gm/Id of the input pair at
# the frozen point, for the mobility part of the offset sigma.
PAIR_OPERATING_POINT = """
* input pair gm/Id at the frozen point
op
let current_p = -i(vhold_p)
let current_n = -i(vhold_n)
let input_level = v(input_p_source)
set current_p_value = "$&current_p"
set current_n_value = "$&current_n"
let input_up = input_level + 0.5e-3
alter vinput_p dc = $&input_up
op
let pair_current_a = ($current_p_value + $current_n_value)/2
let pair_gm_s = ((-i(vhold_p) + i(vhold_n)) - ($current_p_value - $current_n_value))/0.5e-3
echo "pair_current_a = $&pair_current_a"
echo "pair_gm_s = $&pair_gm_s"
.endc"""


def write_decks(folder):
    """Folders of every run, each holding its segment.sp."""
    runs = {
        "offset": deck_text(OFFSET_DECK),
        "track": deck_text(TRACK_DECK),
        "ramp": deck_text(RAMP_DECK),
        # The transient's step cap goes from 0.05 to 1 ns at reltol 1e-5:
        # the noise and T_int moved by 0.02 % and 0.3 % at tt, for a seventh
        # of the time. The comparator's outputs see the kit buffers.
        "noise": deck_text(NOISE_DECK, ((".option method=gear reltol=1e-4",
                                         ".option method=gear reltol=1e-5"),
                                        (".tran 0.05n", ".tran 1n"),
                                        ("sg13g2_inv_1", "sg13g2_buf_1"),
                                        ("sg13g2_inv_1", "sg13g2_buf_1"),
                                        ("\n.endc", PAIR_OPERATING_POINT))),
    }
    for moving in (0, 1):
        for level in HOLD_LEVELS:
            runs[hold_name(level, moving)] = deck_text(
                HOLD_DECK, ((".param pin_level=0\n", f".param pin_level={level:g}\n"),
                            (".param moving=0\n", f".param moving={moving}\n")))
    folders = {}
    for name, text in runs.items():
        path = os.path.join(folder, name)
        os.makedirs(path, exist_ok=True)
        with open(os.path.join(path, "segment.sp"), "w") as handle:
            handle.write(text)
        folders[name] = path
    return folders


def hold_name(level, moving):
    return f"hold_{'sine' if moving else 'dc'}_{round(level * 100):03d}"


# ---- Waveforms -------------------------------------------------------------------

def read_columns(path):
    """Named columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise ModelRunError(f"{path}: no data")
    with open(path) as handle:
        names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in handle.readline().split()]
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise ModelRunError(f"{path}: {data.shape[1]} columns, {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def falling_edges(time, signal, threshold):
    """Times at which signal falls through threshold, linear between points."""
    above = signal > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (signal[index] - threshold) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def sampling_instants(column, vddd, count):
    """The first `count` falling edges of SAMPLE at VDDD/2."""
    instants = falling_edges(column["time"], column["sample"], vddd / 2)
    if len(instants) < count:
        raise ModelRunError(f"{len(instants)} sampling edges, {count} expected")
    return instants[:count]


# ---- Tracking error ------------------------------------------------------------

def sine_source(instants, vmc, fclk, sign):
    """Level and slope of a sine pin's source at the given instants."""
    frequency = SINE_CYCLES * fclk / (SINE_CONVERSIONS * CLOCK_CYCLES)
    phase = 2 * np.pi * frequency * instants
    return (vmc + sign * SINE_AMPLITUDE * np.sin(phase),
            sign * SINE_AMPLITUDE * 2 * np.pi * frequency * np.cos(phase))


def ramp_source(instants, fclk, sign):
    """Level and slope of a ramp pin's source: k/10 V at conversion k on P."""
    conversion = CLOCK_CYCLES / fclk
    first = TRACK_START + TRACK_CYCLES / fclk
    rate = RAMP_STEP / conversion
    level = (instants - first) * rate
    if sign < 0:
        level = 1.0 - level
    return level, np.full_like(instants, sign * rate)


def tracking_rows(column, run, instants, sources):
    """Raw table rows of one pair: each pin at each sampling instant."""
    time = column["time"]
    rows = []
    for pin, (level, slope) in sources.items():
        saved = np.interp(instants, time, column[f"in{pin}_source"])
        if np.max(np.abs(saved - level)) > SOURCE_TOLERANCE:
            raise ModelRunError(f"{run}: the saved in{pin} source is "
                                f"{np.max(np.abs(saved - level)) * 1e6:.0f} uV off the formula")
        pin_level = np.interp(instants, time, column[f"in{pin}"])
        held = np.interp(instants + SETTLE, time, column[f"top{pin}"])
        for index, instant in enumerate(instants):
            rows.append({"run": run, "pin": pin, "conversion": index, "instant_s": float(instant),
                         "input_v": float(level[index]), "slope_v_per_s": float(slope[index]),
                         "pin_v": float(pin_level[index]), "held_v": float(held[index]),
                         "error_v": float(held[index] - level[index])})
    return rows


def fit_error(level, slope, error, terms=None):
    """Least-squares fit of the error on the named terms; coefficients in SI units."""
    names = [name for name, _ in TERMS] if terms is None else list(terms)
    level = np.asarray(level, dtype=float)
    scaled = np.asarray(slope, dtype=float) / SLOPE_SCALE
    error = np.asarray(error, dtype=float)
    basis = dict(TERMS)
    matrix = np.column_stack([basis[name](level, scaled) for name in names])
    if len(error) <= len(names):
        raise ModelRunError(f"{len(error)} samples are too few for {len(names)} terms")
    solution, *_ = np.linalg.lstsq(matrix, error, rcond=None)
    residual = error - matrix @ solution
    # back to V/(V/s) for the slope terms
    coefficients = {name: float(value / SLOPE_SCALE if name.startswith("d") else value)
                    for name, value in zip(names, solution)}
    return coefficients, residual


def tracking_fit(rows):
    """The fit of the raw table, its residual and the weight of each term."""
    level = np.array([row["input_v"] for row in rows])
    slope = np.array([row["slope_v_per_s"] for row in rows])
    error = np.array([row["error_v"] for row in rows])
    coefficients, residual = fit_error(level, slope, error)
    rms = float(np.sqrt(np.mean(residual ** 2)))
    # rms residual with each term left out: how much the term matters
    without = {}
    for name, _ in TERMS:
        kept = [other for other, _ in TERMS if other != name]
        _, rest = fit_error(level, slope, error, kept)
        without[name] = float(np.sqrt(np.mean(rest ** 2)) / LSB)
    # span of each term over the samples, in LSB
    span = {}
    for name, column in TERMS:
        values = coefficients[name] * column(level, slope)
        span[name] = float((np.max(values) - np.min(values)) / LSB) if name != "c0" \
            else float(abs(coefficients[name]) / LSB)
    return {
        "coefficients": coefficients,
        "units": {"c0": "V", "c1": "V/V", "c2": "1/V", "c3": "1/V^2", "d1": "s", "d2": "s/V"},
        "rms_lsb": rms / LSB,
        "worst_lsb": float(np.max(np.abs(residual)) / LSB),
        "rms_without_term_lsb": without,
        "term_span_lsb": span,
        "residual_lsb": [float(value / LSB) for value in residual],
    }


# ---- Hold droop ------------------------------------------------------------------

def droop_rows(column, vddd, vmc, level, moving):
    """Held values and droop of both plates of one hold run."""
    time = column["time"]
    instant = sampling_instants(column, vddd, 1)[0]
    if time[-1] < instant + HOLD_TIMES[-1]:
        raise ModelRunError(f"the hold run ends at {time[-1]:.3e} s, before the last reading")
    rows = []
    for pin, nominal in (("p", level), ("n", 2 * vmc - level)):
        plate = column[f"top{pin}"]
        held = float(np.interp(instant + SETTLE, time, plate))
        droop = [float(np.interp(instant + after, time, plate) - held) for after in HOLD_TIMES]
        rows.append({"level_v": round(float(nominal), 6), "held_v": held, "moving": moving,
                     "pin": pin, "droop_v": droop})
    return rows


def droop_table(rows, moving):
    """Droop at each level, the mean of the plates sampled at that level."""
    levels = sorted({row["level_v"] for row in rows if row["moving"] == moving})
    table = []
    for level in levels:
        chosen = [row["droop_v"] for row in rows if row["moving"] == moving and row["level_v"] == level]
        table.append([float(value) for value in np.mean(chosen, axis=0)])
    return levels, table


def droop_v(hold, held, after, moving=False):
    """Droop of a plate held at `held` V, `after` s from the sampling instant.

    Linear in level between the table's levels and in time between its
    times, with no droop at SETTLE and before; constant beyond the ends.
    """
    levels = np.asarray(hold["levels_v"], dtype=float)
    table = np.asarray(hold["sine_v" if moving else "dc_v"], dtype=float)
    times = np.concatenate([[hold["settle_s"]], hold["times_s"]])
    table = np.column_stack([np.zeros(len(levels)), table])
    at_levels = np.array([np.interp(after, times, row, left=0.0) for row in table])
    return float(np.interp(held, levels, at_levels))


# ---- Comparator offset sigma -------------------------------------------------

def kit_parameters(path):
    """The .param values of a kit model file."""
    return converter.header_parameters(path)


def mim_mismatch(path):
    """Relative sigma of a 1 um2 MIM (cap_carea_mm), from the kit's agauss."""
    with open(path) as handle:
        match = re.search(r"cap_carea_mm\s*=\s*'agauss\(1,\s*([0-9.eE+-]+)", handle.read())
    if not match:
        raise ModelRunError(f"{path}: no cap_carea_mm")
    return float(match.group(1))


def device_sizes(path):
    """Model, W, L (um) and multiplier of each MOS instance, and W, L of each MIM."""
    sizes = {}
    for line in spice_lines(path):
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1]
        if model in PELGROM_NAMES or model == "cap_cmim":
            sizes[words[0]] = (model, micrometres(parameters["w"]), micrometres(parameters["l"]),
                               float(parameters.get("m", 1)))
    return sizes


def micrometres(text):
    match = re.fullmatch(r"([0-9.eE+-]+)u", text)
    if not match:
        raise ModelRunError(f"size '{text}' is not in um")
    return float(match.group(1))


def offset_sigma(sizes, kit, mim_sigma, gain, pair_gm_over_id, vdda, fire_level):
    """Input-referred offset sigma of the comparator and its parts, in volts.

    Input pair: threshold (A_VT) and current factor (A_beta with the kit's W
    and L spreads) of two devices, the latter over gm/Id. Latch: the
    threshold of each pair of devices whose gates or outputs the preamplifier
    drains drive, each counted at the latch input with unit weight, divided
    by the preamplifier gain. Integrating capacitors: their MIM mismatch times
    the drain drop at firing, over the gain.
    """
    def device(name):
        if name not in sizes:
            raise ModelRunError(f"{COMPARATOR}: no device {name}")
        model, width, length, multiplier = sizes[name]
        return model, width, length, multiplier

    def threshold_sigma(name):
        model, width, length, multiplier = device(name)
        return kit[PELGROM_NAMES[model][0]] / math.sqrt(multiplier * width * length)

    model, width, length, multiplier = device(INPUT_PAIR[0])
    if device(INPUT_PAIR[1])[1:] != (width, length, multiplier):
        raise ModelRunError("the input pair's devices differ in size")
    names = PELGROM_NAMES[model]
    beta = math.sqrt((kit[names[1]] / math.sqrt(multiplier * width * length)) ** 2
                     + (kit[names[2]] * 1e6 / width) ** 2 + (kit[names[3]] * 1e6 / length) ** 2)
    latch = math.sqrt(sum(threshold_sigma(first) ** 2 + threshold_sigma(second) ** 2
                          for first, second in LATCH_PAIRS))
    _, cap_width, cap_length, _ = device(INTEGRATING_CAPACITOR)
    capacitor = math.sqrt(2) * mim_sigma / math.sqrt(cap_width * cap_length)
    parts = {
        "input_pair_threshold_v": math.sqrt(2) * threshold_sigma(INPUT_PAIR[0]),
        "input_pair_current_factor_v": math.sqrt(2) * beta / pair_gm_over_id,
        "latch_v": latch / gain,
        "integrating_capacitors_v": capacitor * (vdda - fire_level) / gain,
    }
    return math.sqrt(sum(value ** 2 for value in parts.values())), parts, latch


# ---- Measure ----------------------------------------------------------------------

def measure(folder, processes):
    """Every block run of the model at the corner of $SIGNOFF_HEADER; see the module text."""
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    vdda = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    vmc = float(os.environ["SIGNOFF_VMC"])
    fclk = float(os.environ["SIGNOFF_FCLK"])

    folders = write_decks(folder)
    names = list(folders)
    logs = dict(zip(names, converter.run_all([folders[name] for name in names], processes)))

    # tracking error
    rows = []
    column = read_columns(os.path.join(folders["track"], "track.txt"))
    instants = sampling_instants(column, vddd, SINE_CONVERSIONS)
    rows += tracking_rows(column, "sine", instants,
                          {"p": sine_source(instants, vmc, fclk, 1),
                           "n": sine_source(instants, vmc, fclk, -1)})
    column = read_columns(os.path.join(folders["ramp"], "track.txt"))
    instants = sampling_instants(column, vddd, RAMP_CONVERSIONS)
    rows += tracking_rows(column, "ramp", instants,
                          {"p": ramp_source(instants, fclk, 1), "n": ramp_source(instants, fclk, -1)})
    tracking = tracking_fit(rows)
    tracking["settle_s"] = SETTLE
    tracking["table"] = rows

    # hold droop
    droops = []
    for moving in (0, 1):
        for level in HOLD_LEVELS:
            column = read_columns(os.path.join(folders[hold_name(level, moving)], "hold.txt"))
            droops += droop_rows(column, vddd, vmc, level, moving)
    levels, dc_table = droop_table(droops, 0)
    _, sine_table = droop_table(droops, 1)
    hold = {"settle_s": SETTLE, "times_s": list(HOLD_TIMES), "levels_v": levels,
            "dc_v": dc_table, "sine_v": sine_table, "plates": droops}

    # comparator
    offset = converter.figures(logs["offset"], OFFSET_FIGURES)
    noise = converter.figures(logs["noise"], NOISE_FIGURES)
    models = os.environ["PDK_ROOT"]
    kit = kit_parameters(os.path.join(models, MOS_MISMATCH))
    mim_sigma = mim_mismatch(os.path.join(models, MIM_MISMATCH))
    sizes = device_sizes(COMPARATOR)
    gm_over_id = noise["pair_gm_s"] / noise["pair_current_a"]
    sigma, parts, latch = offset_sigma(sizes, kit, mim_sigma, offset["preamp_gain"], gm_over_id,
                                       vdda, offset["fire_level_v"])
    comparator = {
        "offset_v": (offset["offset_after_low_v"] + offset["offset_after_high_v"]) / 2,
        "offset_after_low_v": offset["offset_after_low_v"],
        "offset_after_high_v": offset["offset_after_high_v"],
        "offset_bracket_v": offset["bracket_v"],
        "preamp_gain": offset["preamp_gain"],
        "fire_level_v": offset["fire_level_v"],
        "integration_s": offset["integration_s"],
        "sigma_v": sigma,
        "sigma_parts_v": parts,
        "latch_sigma_at_drains_v": latch,
        "pair_gm_over_id_per_v": gm_over_id,
        "pelgrom": {**{name: kit[name] for pair in PELGROM_NAMES.values() for name in pair},
                    "cap_carea_mm": mim_sigma},
        "noise_vn_rms_v": noise["vn_rms_mv"] * 1e-3,
        "noise_label": ".noise estimate",
        "noise_integration_s": noise["integration_ns"] * 1e-9,
    }

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "view": "schematic" if "xswitch_input " in netlist and "xminput_p " in netlist
        else "extracted",
        "tracking": tracking,
        "hold": hold,
        "comparator": comparator,
        "fallback_runs": converter.fallbacks(list(logs.values())),
        "cpu_s": (used.ru_utime + used.ru_stime) - (start.ru_utime + start.ru_stime),
    }


def figures(result):
    """Flat 'name = value' figures of a result."""
    lines = [f"track_{name}_coefficient = {value:.6e}"
             for name, value in result["tracking"]["coefficients"].items()]
    lines += [f"track_rms_lsb = {result['tracking']['rms_lsb']:.4f}",
              f"track_worst_lsb = {result['tracking']['worst_lsb']:.4f}"]
    lines += [f"track_without_{name}_rms_lsb = {value:.4f}"
              for name, value in result["tracking"]["rms_without_term_lsb"].items()]
    hold = result["hold"]
    for kind in ("dc", "sine"):
        for level, row in zip(hold["levels_v"], hold[f"{kind}_v"]):
            for after, value in zip(hold["times_s"], row):
                lines.append(f"droop_{kind}_level{round(level * 100):03d}_{round(after * 1e9)}ns_uv"
                             f" = {value * 1e6:.3f}")
    comparator = result["comparator"]
    lines += [f"comparator_offset_mv = {comparator['offset_v'] * 1e3:.4f}",
              f"comparator_offset_after_low_mv = {comparator['offset_after_low_v'] * 1e3:.4f}",
              f"comparator_offset_after_high_mv = {comparator['offset_after_high_v'] * 1e3:.4f}",
              f"preamp_gain = {comparator['preamp_gain']:.4f}",
              f"comparator_sigma_mv = {comparator['sigma_v'] * 1e3:.4f}"]
    lines += [f"comparator_sigma_{name[:-2]}_mv = {value * 1e3:.4f}"
              for name, value in comparator["sigma_parts_v"].items()]
    lines += [f"comparator_noise_mv = {comparator['noise_vn_rms_v'] * 1e3:.4f}",
              f"fallback_runs = {result['fallback_runs']}",
              f"cpu_s = {result['cpu_s']:.1f}"]
    return lines


def main():
    folder = os.environ["SIGNOFF_DIR"]
    result = measure(folder, 2)
    with open(os.path.join(folder, "model_switch.json"), "w") as handle:
        json.dump(result, handle, indent=1)
    print("\n".join(figures(result)))
    print(f"view: {result['view']}; comparator noise is a .noise estimate")


if __name__ == "__main__":
    main()
