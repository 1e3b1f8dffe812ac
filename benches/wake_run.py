# ----------------------------------------------------------------------------
# wake_run.py
# Power-down current, wake time and first code after release
# ----------------------------------------------------------------------------
"""4 us of power-down, the release, then four conversions of one DC input.
The power-down current is the mean over the last 3 us of power-down, where
the clock runs and the logic is held in reset."""

import os
import sys

sys.path.insert(0, os.getcwd())

from benches import converter  # noqa: E402

POWER_DOWN_NS = 4000.0
CONVERSIONS = 4
INPUT_V = 0.3141
TRIM_CODE = 8

MEASURES = """\
meas tran release_time when v(pd)={half} fall=1
meas tran sample_time when v(xadc.sample)={half} rise=1
"""


def main():
    vddd = float(os.environ["SIGNOFF_VDDD"])
    fclk = float(os.environ["SIGNOFF_FCLK"])
    supplies = {"vdda": float(os.environ["SIGNOFF_VDD"]),
                "vrefp": float(os.environ["SIGNOFF_VREFP"]),
                "vrefn": float(os.environ["SIGNOFF_VREFN"]),
                "vmc": float(os.environ["SIGNOFF_VMC"])}
    period = converter.conversion_period(fclk)
    tstop_ns = POWER_DOWN_NS + 1e9 * period * (CONVERSIONS + 0.5) + 4e9 / fclk

    inputs = (f"vinp vinp_s 0 dc {{vmc+{INPUT_V / 2}}}\n"
              f"vinn vinn_s 0 dc {{vmc-{INPUT_V / 2}}}")
    folder = os.path.join(os.environ["SIGNOFF_DIR"], "wake")
    converter.write_deck(folder, "wake", inputs, tstop_ns, TRIM_CODE,
                         [(POWER_DOWN_NS, False)], measures=MEASURES.format(half=vddd / 2),
                         saves="v(pd) v(xadc.sample)")
    log = converter.run_all([folder])[0]

    times = converter.figures(log, ["release_time", "sample_time"])
    start, stop = 1e-9 * (POWER_DOWN_NS - 3000.0), 1e-9 * POWER_DOWN_NS
    charges = converter.supply_charges(folder, start, stop)
    currents = {name: parts[0] / (stop - start) for name, parts in charges.items()}
    codes, _ = converter.read_codes(folder, vddd)
    if len(codes) < CONVERSIONS:
        raise converter.RunError(f"{folder}: {len(codes)} codes, {CONVERSIONS} expected")

    pd_current = sum(abs(current) for current in currents.values())
    print(f"pd_current_na = {1e9 * pd_current:.3f}")
    print(f"fallback_runs = {converter.fallbacks([log])}")
    for name, current in currents.items():
        print(f"pd_current_{name}_na = {1e9 * abs(current):.3f}")
    print(f"start_us = {1e6 * (times['sample_time'] - times['release_time']):.4f}")
    print(f"first_code_err_lsb = {abs(codes[0] - codes[CONVERSIONS - 1])}")
    print(f"first_code = {codes[0]}")
    print(f"settled_code = {codes[CONVERSIONS - 1]}")
    print(f"pd_power_nw = {1e9 * sum(abs(supplies[name] * currents[name]) for name in supplies):.3f}")


if __name__ == "__main__":
    main()
