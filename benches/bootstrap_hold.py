# ----------------------------------------------------------------------------
# bootstrap_hold.py
# Hold droop figures of the switch pair near VMC
# ----------------------------------------------------------------------------
"""Post script of benches/bootstrap_hold.sp.

Reads hold.txt from the run folder (SIGNOFF_DIR) and prints, for each of
the four sampled levels, the change of the held differential value over
one hold phase of the converter, and the largest of them as
hold_leak_lsb. The change is the slope of a straight-line fit over the
settled part of each hold, times the length of the hold phase.
"""

import os
import sys

import numpy as np

# timing, as in the deck
PERIOD = 5e-6
SAMPLE_TIME = 1.8335e-6  # 50 % of the first falling edge of SAMPLE
TRACK_TIME = 833e-9  # SAMPLE high, 50 % to 50 %
WINDOW_START = 50e-9  # after sampling: the bottom plates have moved
WINDOW_END = 0.85e-6 + PERIOD - SAMPLE_TIME  # 50 ns before the pins change
HOLD = PERIOD - TRACK_TIME
LSB = 2.0 / 1024

# sampled (P, N) pin levels of the four conversions
CASES = (("10", 1.0, 0.0), ("01", 0.0, 1.0), ("95", 0.95, 0.05), ("05", 0.05, 0.95))


def droop(time, difference, start, end):
    """Change of the held value over one hold phase, from a line fit over the window."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 10:
        sys.exit(f"too few time points between {start:.4g} and {end:.4g} s")
    slope = np.polyfit(time[inside], difference[inside], 1)[0]
    return slope * HOLD


def main():
    data = np.loadtxt(os.path.join(os.environ["SIGNOFF_DIR"], "hold.txt"))
    time, difference = data[:, 0], data[:, 1] - data[:, 2]
    worst = 0.0
    for index, (name, _, _) in enumerate(CASES):
        sampled = SAMPLE_TIME + PERIOD * index
        change = droop(time, difference, sampled + WINDOW_START, sampled + WINDOW_END) / LSB
        print(f"hold_droop_{name}_lsb = {change:.4f}")
        worst = max(worst, abs(change))
    print(f"hold_leak_lsb = {worst:.4f}")


if __name__ == "__main__":
    main()
