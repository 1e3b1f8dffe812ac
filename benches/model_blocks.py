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

from benches import model_dac  # noqa: E402
try:
    from benches import model_switch  # noqa: E402
except ImportError:
    model_switch = None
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
    units = {int(bit): [unit["c_f"] for unit in devices["msb"][bit]] for bit in devices["msb"]}
    units.update({int(bit): [unit["c_f"] for unit in devices["lsb"][bit]]
                  for bit in devices["lsb"]})
    areas = {int(bit): [unit["area_um2"] for unit in devices["msb"][bit]]
             for bit in devices["msb"]}
    areas.update({int(bit): [unit["area_um2"] for unit in devices["lsb"][bit]]
                  for bit in devices["lsb"]})
    trim = [devices["trim"][str(bit)] for bit in range(adc.TRIM_BITS)]

    parasitics = result["parasitics"]
    codes = sorted(int(code) for code in parasitics)
    closed = [sum(unit["c_f"] for bit, unit in enumerate(trim) if (code >> bit) & 1)
              for code in codes]
    vl = [parasitics[str(code)][side]["cpar_vl_f"] for code in codes]
    slope, intercept = np.polyfit(closed, vl, 1)
    top = float(np.mean([parasitics[str(code)][side]["cpt_f"] for code in codes]))

    return adc.SideCapacitors(
        units=units, unit_areas=areas,
        dummy=devices["dummy"]["c_f"], dummy_area=devices["dummy"]["area_um2"],
        bridge=devices["bridge"]["c_f"], bridge_area=devices["bridge"]["area_um2"],
        trim=[unit["c_f"] for unit in trim], trim_areas=[unit["area_um2"] for unit in trim],
        top_parasitic=top, vl_parasitic=float(intercept), trim_bottom_share=float(-slope))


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
    print. The two block modules run side by side, each with `processes`
    ngspice runs at most."""
    os.makedirs(folder, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        dac = pool.submit(model_dac.measure, os.path.join(folder, "dac"), processes)
        switch = pool.submit(model_switch.measure, os.path.join(folder, "switch"), processes)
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


def switch_terms(result):
    raise NotImplementedError


def switch_figures(result):
    raise NotImplementedError
