# ----------------------------------------------------------------------------
# bootstrap_track.py
# Figures of the bootstrapped switch tracking bench
# ----------------------------------------------------------------------------
"""Post script of benches/bootstrap_track.sp.

Reads the data files that the deck writes into its run folder
(SIGNOFF_DIR) and prints track_err_lsb, ron_ohm, feedthrough_lsb,
power_uw, vout_cap_ff and hold_droop_lsb. The timing constants repeat
those of the deck.
"""

import os

import numpy as np

# timing and signal, as in the deck
PERIOD = 5e-6
TRACK_START = 1.0005e-6  # 50 % of the first rising edge
SAMPLE_TIME = 1.8335e-6  # 50 % of the first falling edge
CONVERSIONS = 16
SINE_FREQUENCY = 96.875e3
HOLD_SETTLE = 10e-9  # held value read this long after the falling edge
LSB = 2.0 / 1024

# Ron: test current and read-out points within each track phase
RON_CURRENT = 10e-6
RON_WITHOUT = 390e-9
RON_WITH = 689.5e-9

# feedthrough: step times and read-out offsets
FEED_STEPS = (3.3335e-6, 8.3335e-6)
FEED_BEFORE = 30e-9
FEED_AFTER = 100e-9

# power: one full conversion in steady state (conversion 14)
POWER_CONVERSION = 14

# VOUT load: ramp of 0.1 V in 50 ns from 3 us, read in its middle
LOAD_SLOPE = 0.1 / 50e-9
LOAD_RAMP = (3.01e-6, 3.04e-6)
LOAD_STILL = (2.90e-6, 2.99e-6)


def load(name):
    """Return time and the voltage columns of a wrdata file."""
    data = np.loadtxt(os.path.join(os.environ["SIGNOFF_DIR"], name))
    return data[:, 0], data[:, 1::2]


def at(time, values, instants):
    """Interpolate each column of values at the given instants."""
    return np.stack([np.interp(instants, time, column) for column in values.T], axis=1)


def tracking():
    """Worst residual of the held differential values after a gain and phase fit."""
    time, values = load("track.txt")
    instants = SAMPLE_TIME + PERIOD * np.arange(CONVERSIONS)
    held = at(time, values, instants + HOLD_SETTLE)
    difference = held[:, 0] - held[:, 1]
    # gain and delay of the sine, as the sine and cosine terms of a linear fit
    phase = 2 * np.pi * SINE_FREQUENCY * instants
    basis = np.column_stack([np.sin(phase), np.cos(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, difference, rcond=None)
    residual = difference - basis @ coefficients
    # droop: change of the held value up to the next track phase
    before_track = at(time, values, instants + PERIOD - (SAMPLE_TIME - TRACK_START) - 10e-9)
    droop = (before_track[:, 0] - before_track[:, 1]) - difference
    return np.max(np.abs(residual)) / LSB, np.max(np.abs(droop)) / LSB


def on_resistance():
    """Worst Ron over the input staircase from 0 to 1 V."""
    time, values = load("ron.txt")
    starts = TRACK_START + PERIOD * np.arange(CONVERSIONS)
    without = at(time, values, starts + RON_WITHOUT)
    with_current = at(time, values, starts + RON_WITH)
    drop = (with_current[:, 1] - with_current[:, 0]) - (without[:, 1] - without[:, 0])
    return np.max(drop / RON_CURRENT)


def feedthrough():
    """Worst change of the held differential value across a full-scale input step."""
    time, values = load("feed.txt")
    steps = np.array(FEED_STEPS)
    before = at(time, values, steps - FEED_BEFORE)
    after = at(time, values, steps + FEED_AFTER)
    change = (after[:, 0] - after[:, 1]) - (before[:, 0] - before[:, 1])
    return np.max(np.abs(change)) / LSB


def integral(time, values):
    """Trapezoidal integral on the solver's own time points."""
    return np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time))


def window_mean(time, values, window):
    """Time average of values over a window."""
    inside = (time >= window[0]) & (time <= window[1])
    return integral(time[inside], values[inside]) / (time[inside][-1] - time[inside][0])


def power():
    """VDDA power of the main pair: charge of one conversion times VDDA over the period."""
    time, values = load("supply.txt")
    start = TRACK_START + PERIOD * POWER_CONVERSION - 100e-9
    inside = (time >= start) & (time <= start + PERIOD)
    charge = -integral(time[inside], values[inside, 1])
    level = np.mean(values[inside, 0])
    return charge * level / PERIOD


def load_capacitance():
    """Capacitance on VOUT in hold: ramp current, less the leakage before the ramp."""
    time, values = load("load.txt")
    current = window_mean(time, values[:, 0], LOAD_RAMP) - window_mean(time, values[:, 0], LOAD_STILL)
    return -current / LOAD_SLOPE


def main():
    track_error, droop = tracking()
    print(f"track_err_lsb = {track_error:.4f}")
    print(f"ron_ohm = {on_resistance():.1f}")
    print(f"feedthrough_lsb = {feedthrough():.4f}")
    print(f"power_uw = {power() * 1e6:.4f}")
    print(f"vout_cap_ff = {load_capacitance() * 1e15:.3f}")
    print(f"hold_droop_lsb = {droop:.4f}")


if __name__ == "__main__":
    main()
