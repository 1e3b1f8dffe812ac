# ----------------------------------------------------------------------------
# memory_run.py
# Code memory of the previous conversion, whole converter
# ----------------------------------------------------------------------------
"""Full-scale and mid-scale inputs in three segments of three conversions
after a lead-in. Each input's code after a different input is compared with
its code after itself; any difference is memory of the previous conversion
(LSB-node reset, top-plate residue). A conversion's predecessor is the one
before it in its segment, or the segment's lead-in, so the segments can run
side by side."""

import os
import sys

sys.path.insert(0, os.getcwd())

from benches import converter  # noqa: E402

FULL_V = 0.90
MID_V = 0.0131
TRIM_CODE = 8
PROCESSES = 3

# Lead-in and inputs of each segment
SEGMENTS = (
    (MID_V, (MID_V, FULL_V, FULL_V)),
    (FULL_V, (MID_V, -FULL_V, -FULL_V)),
    (-FULL_V, (MID_V, FULL_V, -FULL_V)),
)

# Pairs of (segment, position): the same input after another input, and
# after itself
PAIRS = (
    ((1, 0), (0, 0)),  # mid-scale after +full against after itself
    ((2, 0), (0, 0)),  # mid-scale after -full
    ((0, 1), (0, 2)),  # +full after mid-scale
    ((2, 1), (0, 2)),  # +full after mid-scale, third segment
    ((1, 1), (1, 2)),  # -full after mid-scale
    ((2, 2), (1, 2)),  # -full after +full
)


def main():
    vddd = float(os.environ["SIGNOFF_VDDD"])
    fclk = float(os.environ["SIGNOFF_FCLK"])
    period = converter.conversion_period(fclk)
    count = len(SEGMENTS[0][1])
    tstop_ns = converter.first_sample_ns(fclk) + 1e9 * period * (count + 1) + 3e9 / fclk

    inputs = [converter.step_inputs([lead, *values], fclk) for lead, values in SEGMENTS]
    folders, logs = converter.run_segments("memory", inputs, tstop_ns, TRIM_CODE,
                                           PROCESSES)
    codes = []
    for folder in folders:
        segment, times = converter.segment_codes(folder, vddd, count)
        converter.check_timing(times, fclk, folder)
        codes.append(segment)

    differences = [abs(codes[after_other[0]][after_other[1]] - codes[after_self[0]][after_self[1]])
                   for after_other, after_self in PAIRS]
    print(f"memory_lsb = {max(differences)}")
    print(f"fallback_runs = {converter.fallbacks(logs)}")
    print("codes: " + " | ".join(" ".join(str(code) for code in segment) for segment in codes))


if __name__ == "__main__":
    main()
