# ----------------------------------------------------------------------------
# memory_run.py
# Code memory of the previous conversion, whole converter
# ----------------------------------------------------------------------------
"""Full-scale and mid-scale inputs in three segments of four conversions,
each from a power-down release. Each input's code after a different input is compared with
its code after itself; any difference is memory of the previous conversion
(LSB-node reset, top-plate residue). A conversion's predecessor is the one
before it in its segment, and the first conversion of a segment only sets
the predecessor of the second, so the segments can run side by side."""

import os
import sys

sys.path.insert(0, os.getcwd())

from benches import converter  # noqa: E402

FULL_V = 0.90
MID_V = 0.0131
TRIM_CODE = 8

# First conversion and compared inputs of each segment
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
    count = len(SEGMENTS[0][1])
    tstop_ns = converter.segment_stop_ns(fclk, count + 1)

    inputs = [converter.step_inputs([lead, *values], fclk) for lead, values in SEGMENTS]
    folders, logs = converter.run_segments("memory", inputs, tstop_ns, TRIM_CODE)
    codes = []
    for folder in folders:
        segment, times = converter.segment_codes(folder, vddd, count + 1)
        converter.check_timing(times, fclk, folder)
        codes.append(segment[1:])

    differences = [abs(codes[after_other[0]][after_other[1]] - codes[after_self[0]][after_self[1]])
                   for after_other, after_self in PAIRS]
    print(f"memory_lsb = {max(differences)}")
    print(f"fallback_runs = {converter.fallbacks(logs)}")
    print("codes: " + " | ".join(" ".join(str(code) for code in segment) for segment in codes))


if __name__ == "__main__":
    main()
