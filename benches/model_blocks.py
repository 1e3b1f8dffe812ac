# ----------------------------------------------------------------------------
# model_blocks.py
# Model parameters from the block runs at one corner
# ----------------------------------------------------------------------------
"""Runs the model's block runs in a folder and turns them into adc.Parameters.

benches/model_dac.py gives every MIM of the extracted array and the top-
plate and VL parasitics that reproduce the DAC steps with the sampling
switches and comparator attached; benches/model_switch.py gives the sampling
switch's tracking error and hold droop and the comparator's offset, offset
spread and noise (.noise estimate). Each caller makes its own runs: benches
share no results.
"""

import concurrent.futures
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from benches import converter, model_dac, model_switch  # noqa: E402
from model import adc  # noqa: E402

SIDES = {"p": "positive", "n": "negative"}


# ---- C-DAC ---------------------------------------------------------------------

def side_capacitors(result, side):
    """One side's SideCapacitors from model_dac.measure's result.

    Cpt is the mean over the trim codes run. The VL parasitic falls as Ct
    close, since an open Ct's bottom plate sits on VL; a straight line in
    the closed Ct capacitance through the codes run gives its value with
    every Ct open and the share that a closed Ct takes off.
    """
    devices = result["devices"][side]["units"]
    segments = {**keyed(devices["msb"]), **keyed(devices["lsb"])}
    units = {bit: [unit["c_f"] for unit in found] for bit, found in segments.items()}
    areas = {bit: [unit["area_um2"] for unit in found] for bit, found in segments.items()}
    trim_devices = keyed(devices["trim"])
    trim = [trim_devices[bit] for bit in range(adc.TRIM_BITS)]

    parasitics = keyed(result["parasitics"])
    codes = sorted(parasitics)
    closed = [sum(unit["c_f"] for bit, unit in enumerate(trim) if (code >> bit) & 1)
              for code in codes]
    vl = [parasitics[code][side]["cpar_vl_f"] for code in codes]
    slope, intercept = np.polyfit(closed, vl, 1)
    top = float(np.mean([parasitics[code][side]["cpt_f"] for code in codes]))

    return adc.SideCapacitors(
        units=units, unit_areas=areas,
        dummy=devices["dummy"]["c_f"], dummy_area=devices["dummy"]["area_um2"],
        bridge=devices["bridge"]["c_f"], bridge_area=devices["bridge"]["area_um2"],
        trim=[unit["c_f"] for unit in trim], trim_areas=[unit["area_um2"] for unit in trim],
        top_parasitic=top, vl_parasitic=float(intercept), trim_bottom_share=float(-slope))


def keyed(mapping):
    """A dict keyed by bit or code, whether read from JSON or not."""
    return {int(key): value for key, value in mapping.items()}


def dac_figures(result, sides):
    figures = {"dac_full_scale_v": result["full_scale_v"],
               "dac_fallback_runs": result["fallback_runs"]}
    for key, side in sides.items():
        figures[f"cpt_{key}_ff"] = 1e15 * side.top_parasitic
        figures[f"cpar_vl_{key}_ff"] = 1e15 * side.vl_parasitic
        figures[f"trim_bottom_share_{key}"] = side.trim_bottom_share
        figures[f"unit_{key}_ff"] = 1e15 * side.units[8][0]
    return figures


# ---- Assembly ------------------------------------------------------------------

def parameters(folder, processes):
    """adc.Parameters at the corner of $SIGNOFF_HEADER, and the figures to
    print. The two block modules share `processes` ngspice runs, side by
    side where there are two or more, else one after the other."""
    converter.check_supplies(os.environ["SIGNOFF_HEADER"])
    os.makedirs(folder, exist_ok=True)
    dac_folder, switch_folder = os.path.join(folder, "dac"), os.path.join(folder, "switch")
    if processes < 2:
        dac = model_dac.measure(dac_folder, 1)
        switch = model_switch.measure(switch_folder, 1)
    else:
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            dac = pool.submit(model_dac.measure, dac_folder, processes // 2)
            switch = pool.submit(model_switch.measure, switch_folder,
                                 processes - processes // 2)
            dac, switch = dac.result(), switch.result()

    sides = {key: side_capacitors(dac, key) for key in SIDES}
    parameters = adc.Parameters(
        positive=sides["p"], negative=sides["n"],
        vrefp=float(os.environ["SIGNOFF_VREFP"]), vrefn=float(os.environ["SIGNOFF_VREFN"]),
        vmc=float(os.environ["SIGNOFF_VMC"]), fclk=float(os.environ["SIGNOFF_FCLK"]),
        temperature_c=float(os.environ["SIGNOFF_TEMP"]),
        **switch_terms(switch))
    figures = dac_figures(dac, sides)
    figures.update(switch_figures(switch))
    return parameters, figures


# ---- Sampling switch and comparator -------------------------------------------------

def switch_terms(result):
    """Tracking, droop and comparator fields of adc.Parameters.

    The hold runs keep a plate at its sampled level for the whole hold, and
    the leak follows the plate's own voltage, so each level's mean rate over
    the hold is the rate at that plate voltage: the pin level plus the
    tracking error that the plate holds.
    """
    coefficients = dict(result["tracking"]["coefficients"])
    hold = result["hold"]
    levels = np.asarray(hold["levels_v"], dtype=float)
    droop = np.asarray(hold["dc_v"], dtype=float)
    duration = float(hold["times_s"][-1])
    plates = levels + coefficients["c0"] + coefficients["c1"] * levels \
        + coefficients["c2"] * levels ** 2 + coefficients["c3"] * levels ** 3
    comparator = result["comparator"]
    if comparator.get("noise_label") != ".noise estimate":
        raise ValueError("the comparator noise is not labelled as a .noise estimate")
    return {
        "tracking": coefficients,
        "droop_voltages": [float(value) for value in plates],
        "droop_rates": [float(value) for value in droop[:, -1] / duration],
        "comparator_threshold": float(comparator["offset_v"]),
        "comparator_threshold_after_low": float(comparator["offset_after_low_v"]),
        "comparator_threshold_after_high": float(comparator["offset_after_high_v"]),
        "comparator_offset_sigma": float(comparator["sigma_v"]),
        "comparator_noise": float(comparator["noise_vn_rms_v"]),
    }


def switch_figures(result):
    tracking = result["tracking"]
    comparator = result["comparator"]
    hold = result["hold"]
    duration = float(hold["times_s"][-1])
    return {
        "tracking_offset_mv": 1e3 * tracking["coefficients"]["c0"],
        "tracking_delay_ns": -1e9 * tracking["coefficients"]["d1"],
        "tracking_fit_rms_lsb": tracking["rms_lsb"],
        "droop_rate_at_0v_v_per_s": float(hold["dc_v"][0][-1]) / duration,
        "comparator_threshold_mv": 1e3 * comparator["offset_v"],
        "comparator_threshold_after_low_mv": 1e3 * comparator["offset_after_low_v"],
        "comparator_threshold_after_high_mv": 1e3 * comparator["offset_after_high_v"],
        "comparator_offset_sigma_mv": 1e3 * comparator["sigma_v"],
        "comparator_noise_estimate_mv": 1e3 * comparator["noise_vn_rms_v"],
        "comparator_preamp_gain": comparator["preamp_gain"],
        "switch_fallback_runs": result["fallback_runs"],
    }
