# ----------------------------------------------------------------------------
# wake_run.py
# Power-down current, wake time and first code after release
# ----------------------------------------------------------------------------
"""Power-down at four pin conditions, the release, then four conversions of
one DC input. Each condition holds for 2.5 us and its current is the mean
over the last 1.5 us, where the clock runs and the logic is held in reset.
The last condition is the converted input itself, so that the release sees
the pins where the first conversion wants them."""

import os
import sys

sys.path.insert(0, os.getcwd())

from benches import converter  # noqa: E402

WINDOW_NS = 2500.0
SETTLE_NS = 1000.0
CONVERSIONS = 4
INPUT_V = 0.3141
TRIM_CODE = 8

# Pin levels in power-down, VINP and VINN; None stands for the converted
# input about VMC.
PIN_CONDITIONS = (("both_minus_0p05", -0.05, -0.05),
                  ("both_0", 0.0, 0.0),
                  ("split_0_1p0", 0.0, 1.0),
                  ("near_vmc", None, None))

MEASURES = """\
meas tran release_time when v(pd)={half} fall=1
meas tran sample_time when v(xadc.sample)={half} rise=1
"""


def pin_sources():
    """PWL pins that step through the conditions, edges of 1 ns."""
    levels = {"vinp": [], "vinn": []}
    for index, (_, positive, negative) in enumerate(PIN_CONDITIONS):
        for name, level, sign in (("vinp", positive, 1), ("vinn", negative, -1)):
            text = f"{{vmc{sign * INPUT_V / 2:+.6f}}}" if level is None else f"{level:.4f}"
            points = levels[name]
            if index == 0:
                points.append(f"0 {text}")
            else:
                time_ns = index * WINDOW_NS
                points.append(f"{time_ns:.1f}n {points[-1].split()[-1]}")
                points.append(f"{time_ns + converter.EDGE_NS:.1f}n {text}")
    return (f"vinp vinp_s 0 pwl({' '.join(levels['vinp'])})\n"
            f"vinn vinn_s 0 pwl({' '.join(levels['vinn'])})")


def main():
    vddd = float(os.environ["SIGNOFF_VDDD"])
    fclk = float(os.environ["SIGNOFF_FCLK"])
    supplies = {"vdda": float(os.environ["SIGNOFF_VDD"]),
                "vrefp": float(os.environ["SIGNOFF_VREFP"]),
                "vrefn": float(os.environ["SIGNOFF_VREFN"]),
                "vmc": float(os.environ["SIGNOFF_VMC"])}
    period = converter.conversion_period(fclk)
    power_down_ns = WINDOW_NS * len(PIN_CONDITIONS)
    tstop_ns = power_down_ns + 1e9 * period * (CONVERSIONS + 0.5) + 4e9 / fclk

    folder = os.path.join(os.environ["SIGNOFF_DIR"], "wake")
    converter.write_deck(folder, "wake", pin_sources(), tstop_ns, TRIM_CODE,
                         [(power_down_ns, False)], measures=MEASURES.format(half=vddd / 2),
                         saves="v(pd) v(xadc.sample)")
    log = converter.run_all([folder], 1)[0]

    times = converter.figures(log, ["release_time", "sample_time"])
    codes, _ = converter.read_codes(folder, vddd)
    if len(codes) < CONVERSIONS:
        raise converter.RunError(f"{folder}: {len(codes)} codes, {CONVERSIONS} expected")

    # Current of each supply in each condition
    by_condition = {}
    for index, (name, _, _) in enumerate(PIN_CONDITIONS):
        stop = 1e-9 * (index + 1) * WINDOW_NS
        start = stop - 1e-9 * (WINDOW_NS - SETTLE_NS)
        charges = converter.supply_charges(folder, start, stop)
        by_condition[name] = {supply: parts[0] / (stop - start)
                              for supply, parts in charges.items()}
    totals = {name: sum(abs(current) for current in currents.values())
              for name, currents in by_condition.items()}
    worst = max(totals, key=totals.get)

    print(f"pd_current_na = {1e9 * totals[worst]:.3f}")
    print(f"fallback_runs = {converter.fallbacks([log])}")
    for name, total in totals.items():
        print(f"pd_current_{name}_na = {1e9 * total:.3f}")
    print(f"pd_worst_condition = {[name for name, _, _ in PIN_CONDITIONS].index(worst)}")
    for supply, current in by_condition[worst].items():
        print(f"pd_current_{supply}_na = {1e9 * abs(current):.3f}")
    print(f"start_us = {1e6 * (times['sample_time'] - times['release_time']):.4f}")
    print(f"first_code_err_lsb = {abs(codes[0] - codes[CONVERSIONS - 1])}")
    print(f"first_code = {codes[0]}")
    print(f"settled_code = {codes[CONVERSIONS - 1]}")
    power = sum(abs(supplies[supply] * current) for supply, current in by_condition[worst].items())
    print(f"pd_power_nw = {1e9 * power:.3f}")
    print(f"cpu_s = {converter.children_cpu_s():.1f}")


if __name__ == "__main__":
    main()
