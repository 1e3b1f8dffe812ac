# ----------------------------------------------------------------------------
# bootstrap_hold.py
# Hold droop figures of the switch pair near VMC
# ----------------------------------------------------------------------------
"""Post script of benches/bootstrap_hold.sp.

Reads hold.txt from the run folder (SIGNOFF_DIR) and prints, for each of
the four sampled levels, the change of the held differential value over
one hold phase of the converter, and the largest of them as
hold_leak_lsb. The change is the slope of a straight-line fit over the
settled part of each hold, times the length of the hold phase. It also
prints the largest current that the pair draws from VMC late in a hold,
where the pins stand at their extremes (hold_vmc_current_na), and, for
the second pair, the change of the held differential value over the
first comparison, while the top plates stand at the sampled pin levels
(early_droop_lsb, the slope over that window times its length).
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
VMC_WINDOW = (3.0e-6, 4.0e-6)  # after sampling, for the VMC current
FIRST_COMPARISON = 416.7e-9  # sampling to the first DAC step
EARLY_WINDOW = (50e-9, 400e-9)  # after sampling, before that step
LSB = 2.0 / 1024

# sampled (P, N) pin levels of the four conversions
CASES = (("10", 1.0, 0.0), ("01", 0.0, 1.0), ("95", 0.95, 0.05), ("05", 0.05, 0.95))


def droop(time, difference, start, end, length=HOLD):
    """Change of the held value over a given length, from a line fit over the window."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 10:
        sys.exit(f"too few time points between {start:.4g} and {end:.4g} s")
    slope = np.polyfit(time[inside], difference[inside], 1)[0]
    return slope * length


def window_mean(time, values, start, end):
    """Time average over a window, trapezoidal on the solver's own time points."""
    inside = (time >= start) & (time <= end)
    span = time[inside]
    return np.sum(0.5 * (values[inside][1:] + values[inside][:-1]) * np.diff(span)) / (span[-1] - span[0])


def main():
    data = np.loadtxt(os.path.join(os.environ["SIGNOFF_DIR"], "hold.txt"))
    time, difference, vmc_current = data[:, 0], data[:, 1] - data[:, 2], data[:, 3]
    early_difference = data[:, 4] - data[:, 5]
    worst, worst_current, worst_early = 0.0, 0.0, 0.0
    for index, (name, _, _) in enumerate(CASES):
        sampled = SAMPLE_TIME + PERIOD * index
        change = droop(time, difference, sampled + WINDOW_START, sampled + WINDOW_END) / LSB
        print(f"hold_droop_{name}_lsb = {change:.4f}")
        worst = max(worst, abs(change))
        current = window_mean(time, vmc_current, sampled + VMC_WINDOW[0], sampled + VMC_WINDOW[1])
        worst_current = max(worst_current, abs(current))
        early = droop(time, early_difference, sampled + EARLY_WINDOW[0], sampled + EARLY_WINDOW[1],
                      FIRST_COMPARISON) / LSB
        print(f"early_droop_{name}_lsb = {early:.4f}")
        worst_early = max(worst_early, abs(early))
    print(f"hold_leak_lsb = {worst:.4f}")
    print(f"early_droop_lsb = {worst_early:.4f}")
    print(f"hold_vmc_current_na = {worst_current * 1e9:.3f}")


if __name__ == "__main__":
    main()
