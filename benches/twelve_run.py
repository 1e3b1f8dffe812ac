# ----------------------------------------------------------------------------
# twelve_run.py
# Twelve conversions across full scale on transistors
# ----------------------------------------------------------------------------
"""Twelve DC inputs across full scale, one a conversion, and then +1.1 V and
-1.1 V, beyond full scale with each pin at the edge of its range (-0.05 and
1.05 V), which must clip to 1023 and 0. The fourteen conversions run as two
segments of seven, each from a power-down release. The error is taken after
a least-squares offset and gain fit.

The twelve inputs lie 0.1636 V apart from -0.90 V, each moved up by a
twelfth of an LSB more than the one before, so that they meet their codes
at twelve quantisation phases and an error under half an LSB shows at any
gain (design review, finding R30).

The bench also makes the model's own block runs at the corner and converts
the same twelve inputs in the model with no mismatch and no noise, at the
same trim code, and prints the largest code difference, model_diff_lsb."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from benches import converter, model_blocks  # noqa: E402
from model import adc  # noqa: E402
from model.codes import write_codes  # noqa: E402
from model.measure import fit_error_lsb  # noqa: E402

LSB_V = 2.0 / 1024
INPUTS_V = np.linspace(-0.90, 0.90, 12) + np.arange(12) / 12 * LSB_V
SEGMENTS = 2
TRIM_CODE = 8
OVER_RANGE = (("plus_1p1", 1.1, 1023), ("minus_1p1", -1.1, 0))

# Least full scale that the top-plate parasitic budget of design review R2
# (35 fF) allows
FULL_SCALE_BUDGET_V = 0.96


def main():
    vddd = float(os.environ["SIGNOFF_VDDD"])
    fclk = float(os.environ["SIGNOFF_FCLK"])
    values = [*INPUTS_V, *(value for _, value, _ in OVER_RANGE)]
    per_segment = len(values) // SEGMENTS
    tstop_ns = converter.segment_stop_ns(fclk, per_segment)

    segments = [converter.step_inputs(values[index:index + per_segment], fclk)
                for index in range(0, len(values), per_segment)]
    folders, logs = converter.run_segments("twelve", segments, tstop_ns, TRIM_CODE)

    converted = []
    for folder in folders:
        measured, times = converter.segment_codes(folder, vddd, per_segment)
        converter.check_timing(times, fclk, folder)
        converted.extend(measured)
    codes, over_codes = converted[:len(INPUTS_V)], converted[len(INPUTS_V):]

    write_codes(os.path.join(os.environ["SIGNOFF_DIR"], "twelve_codes.txt"), codes,
                note="inputs " + " ".join(f"{value:+.6f}" for value in INPUTS_V))

    error, gain, offset = fit_error_lsb(INPUTS_V, codes)
    ideal = 511.5 + INPUTS_V / LSB_V
    print(f"max_err_lsb = {error:.3f}")
    print(f"fallback_runs = {converter.fallbacks(logs)}")
    print(f"full_scale_v = {512 / gain:.4f}")
    print(f"full_scale_budget_v = {FULL_SCALE_BUDGET_V:.4f}")
    print(f"offset_lsb = {offset - 511.5:.3f}")
    print(f"code_at_minus_0p9 = {codes[0]}")
    print(f"code_at_plus_0p9 = {codes[-1]}")
    print(f"max_ideal_diff_lsb = {np.max(np.abs(np.asarray(codes) - ideal)):.2f}")
    print("codes: " + " ".join(str(code) for code in codes))
    misses = 0
    for (name, _, clip), code in zip(OVER_RANGE, over_codes):
        print(f"code_at_{name} = {code}")
        misses += code != clip
    print(f"over_range_misses = {misses}")

    # Model of the same inputs
    parameters, _ = model_blocks.parameters(
        os.path.join(os.environ["SIGNOFF_DIR"], "model"), converter.pool_size())
    model_codes = model_twelve(parameters)
    difference = np.asarray(model_codes) - np.asarray(codes)
    print("model_codes: " + " ".join(str(code) for code in model_codes))
    print("model_minus_transistors: " + " ".join(str(value) for value in difference))
    print(f"model_diff_lsb = {np.max(np.abs(difference))}")
    print(f"cpu_s = {converter.children_cpu_s():.1f}")


def model_twelve(parameters):
    """Model codes of the twelve inputs: no mismatch, no noise, the bench's
    trim code."""
    positive, negative = adc.nominal(parameters, 1)
    pins_p = parameters.vmc + INPUTS_V / 2
    pins_n = parameters.vmc - INPUTS_V / 2
    return [int(code) for code in adc.convert(parameters, positive, negative, pins_p[None],
                                              pins_n[None], trim=TRIM_CODE,
                                              sources=adc.STATIC)[0]]


if __name__ == "__main__":
    main()
