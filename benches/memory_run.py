# ----------------------------------------------------------------------------
# memory_run.py
# Code memory of the previous conversion, whole converter
# ----------------------------------------------------------------------------
"""Full-scale and mid-scale inputs alternate with repeats in one segment of
eleven conversions, the first a lead-in. Each input's code after a different
input is compared with its code after itself; any difference is memory of
the previous conversion (LSB-node reset, top-plate residue)."""

import os
import sys

sys.path.insert(0, os.getcwd())

from benches import converter  # noqa: E402

FULL_V = 0.90
MID_V = 0.0131
TRIM_CODE = 8

# Input sequence after the lead-in, and the pairs (after another input,
# after itself) of positions that must give the same code
SEQUENCE = (MID_V, FULL_V, MID_V, -FULL_V, MID_V, FULL_V, FULL_V, -FULL_V, -FULL_V, MID_V)
PAIRS = ((2, 0), (4, 0), (9, 0), (1, 6), (3, 8), (7, 8))


def main():
    vddd = float(os.environ["SIGNOFF_VDDD"])
    fclk = float(os.environ["SIGNOFF_FCLK"])
    period = converter.conversion_period(fclk)
    tstop_ns = converter.first_sample_ns(fclk) + 1e9 * period * (len(SEQUENCE) + 1) + 3e9 / fclk

    inputs = converter.step_inputs([SEQUENCE[0], *SEQUENCE], fclk)
    folders, logs = converter.run_segments("memory", [inputs], tstop_ns, TRIM_CODE)
    codes, times = converter.segment_codes(folders[0], vddd, len(SEQUENCE))
    converter.check_timing(times, fclk, folders[0])

    differences = [abs(codes[after_other] - codes[after_self]) for after_other, after_self in PAIRS]
    print(f"memory_lsb = {max(differences)}")
    print(f"fallback_runs = {converter.fallbacks(logs)}")
    print("codes: " + " ".join(str(code) for code in codes))


if __name__ == "__main__":
    main()
