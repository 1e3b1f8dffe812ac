# ----------------------------------------------------------------------------
# timing_run.py
# CPU cost of whole-converter transients, four conversions
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())

from benches import converter  # noqa: E402

CONVERSIONS = 4

# SAMPLE edges of the second conversion, 10 to 90 % of VDDD, at the
# switches' input
MEASURES = """\
meas tran sample_rise trig v(xadc.sample) val={low} rise=2 targ v(xadc.sample) val={high} rise=2
meas tran sample_fall trig v(xadc.sample) val={high} fall=2 targ v(xadc.sample) val={low} fall=2
"""


def main():
    vddd = float(os.environ["SIGNOFF_VDDD"])
    fclk = float(os.environ["SIGNOFF_FCLK"])
    period = converter.conversion_period(fclk)
    tstop_ns = converter.first_sample_ns(fclk) + 1e9 * period * CONVERSIONS + 3e9 / fclk

    values = [0.7, -0.3, 0.05, -0.85]
    inputs = converter.step_inputs(values, fclk)
    folder = os.path.join(os.environ["SIGNOFF_DIR"], "timing")
    converter.write_deck(folder, "timing", inputs, tstop_ns, 8, [(converter.RELEASE_NS, False)],
                         measures=MEASURES.format(low=0.1 * vddd, high=0.9 * vddd),
                         saves="v(xadc.sample)")
    log = converter.run_all([folder], 1)[0]
    edges = converter.figures(log, ["sample_rise", "sample_fall"])

    codes, times = converter.read_codes(folder, vddd)
    converter.check_timing(times, fclk, folder)
    cpu = converter.usage(log, "Total analysis time")
    points = converter.usage(log, "Transient timepoints")
    rejected = converter.usage(log, "Rejected timepoints")
    iterations = converter.usage(log, "Transient iterations")
    load = converter.usage(log, "Transient load time")
    conversions = tstop_ns * 1e-9 / period
    print(f"cpu_s = {cpu:.1f}")
    print(f"fallback_runs = {converter.fallbacks([log])}")
    print(f"cpu_s_per_conversion = {cpu / conversions:.1f}")
    print(f"points_per_conversion = {points / conversions:.0f}")
    print(f"rejected_points = {rejected:.0f}")
    print(f"iterations_per_point = {iterations / points:.2f}")
    print(f"device_load_share = {load / cpu:.2f}")
    print(f"sample_rise_ns = {1e9 * edges['sample_rise']:.3f}")
    print(f"sample_fall_ns = {1e9 * edges['sample_fall']:.3f}")
    print("codes: " + " ".join(str(code) for code in codes))


if __name__ == "__main__":
    main()
