# ----------------------------------------------------------------------------
# bootstrap_track.py
# Figures of the bootstrapped switch tracking bench
# ----------------------------------------------------------------------------
"""Post script of benches/bootstrap_track.sp.

Reads the data files that the deck writes into its run folder
(SIGNOFF_DIR) and prints track_err_lsb, ron_ohm, feedthrough_lsb,
power_uw, vout_cap_ff, hold_droop_lsb, the VDDA current of one switch in
hold (hold_current_na, the power-down state), the charge that VMC sources
and takes back in one conversion of the main pair (vmc_sourced_fc,
vmc_returned_fc), and the largest gate-source,
gate-drain and drain-source voltage of any device of the main and stress
pairs (max_vgs_v, max_vgd_v, max_vds_v). max_full_scale_v is the largest of
the three while both pins and both held plates stay within 0 to 1 V. The
timing constants and the stress pattern repeat those of the deck; the
devices and their nodes are read from the netlist of the run.
"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from benches import converter  # noqa: E402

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

# device voltages: instances whose every device is checked
STRESSED = ("xswitch_p", "xswitch_n", "xstress_p", "xstress_n")
CELL = "bootstrap_switch"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# stress pair: (P, N) pin levels of conversions 0 to 7, repeated; None is VDDA
STRESS_LEVELS = ((0.5, 0.5), (0.0, 1.0), (1.0, 0.0), (0.0, None), (None, 0.0),
                 (0.0, 1.0), (-0.05, 1.0), (1.0, -0.05)) * 2
LEVEL_CHANGE = 3.5e-6  # levels change at 3.5 + 5 (k - 1) us

# hold current: one microsecond late in the hold of conversion 13
HOLD_CURRENT_WINDOW = (SAMPLE_TIME + 13 * PERIOD + 3.0e-6, SAMPLE_TIME + 13 * PERIOD + 4.0e-6)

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


def vmc_charge():
    """Charge that VMC sources and takes back in one conversion of the main pair."""
    time, values = load("vmc.txt")
    start = TRACK_START + PERIOD * POWER_CONVERSION - 100e-9
    _, sourced, returned = converter.window_charge(time, values[:, 0], start, start + PERIOD)
    return sourced, returned


def hold_current():
    """VDDA current of one switch of the main pair, late in a hold phase."""
    time, values = load("supply.txt")
    return -window_mean(time, values[:, 1], HOLD_CURRENT_WINDOW) / 2


def load_capacitance():
    """Capacitance on VOUT in hold: ramp current, less the leakage before the ramp."""
    time, values = load("load.txt")
    current = window_mean(time, values[:, 0], LOAD_RAMP) - window_mean(time, values[:, 0], LOAD_STILL)
    return -current / LOAD_SLOPE


def spice_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+") and lines:
                lines[-1] += " " + line.lstrip()[1:]
            else:
                lines.append(line.strip())
    return lines


def cell_devices(lines):
    """Ports of the cell and its MOS devices as (name, drain, gate, source)."""
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == CELL:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x") and len(words) > 5 and words[5] in MOS_MODELS:
            devices.append((words[0], words[1], words[2], words[3]))
    if ports is None or not devices:
        sys.exit(f"no MOS devices of {CELL} in the run's netlist")
    return ports, devices


def instance_nets(lines, name):
    """Top-level nets on the ports of one instance of the cell."""
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words[0] == name and words[-1] == CELL:
            return words[1:-1]
    sys.exit(f"instance {name} of {CELL} is not in the deck")


def full_scale_mask(time):
    """True where the stress pair's pins and held plates all lie within 0 to 1 V."""
    def inside(level):
        return level is not None and 0.0 <= level <= 1.0

    changes = np.floor((time - LEVEL_CHANGE) / PERIOD).astype(int) + 1
    samplings = np.floor((time - SAMPLE_TIME) / PERIOD).astype(int)
    last = len(STRESS_LEVELS) - 1
    good = np.array([all(inside(level) for level in pair) for pair in STRESS_LEVELS])
    pins = good[np.clip(changes, 0, last)]
    held = np.where(samplings < 0, True, good[np.clip(samplings, 0, last)])
    return pins & held


def device_voltages():
    """Largest |Vgs|, |Vgd| and |Vds| of any device, with where and when, and the full-scale maximum."""
    folder = os.environ["SIGNOFF_DIR"]
    ports, devices = cell_devices(spice_lines(os.path.join(folder, "cells.spice")))
    deck = spice_lines(os.path.join(folder, "run.sp"))
    with open(os.path.join(folder, "stress.txt")) as handle:
        names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in handle.readline().split()]
    data = np.loadtxt(os.path.join(folder, "stress.txt"), skiprows=1)
    column = {name: data[:, index] for index, name in enumerate(names)}
    time = column["time"]
    calm = full_scale_mask(time)
    worst, full_scale = {}, 0.0
    for instance in STRESSED:
        counted = calm if instance.startswith("xstress") else np.ones_like(calm)
        nets = dict(zip(ports, instance_nets(deck, instance)))

        def node(local):
            net = nets.get(local, f"{instance}.{local}")
            if net == "0":
                return np.zeros_like(time)
            if net not in column:
                sys.exit(f"node {net} of {instance} is not saved")
            return column[net]

        for device, drain, gate, source in devices:
            pairs = {"vgs": (gate, source), "vgd": (gate, drain), "vds": (drain, source)}
            for figure, (first, second) in pairs.items():
                voltage = np.abs(node(first) - node(second))
                index = int(np.argmax(voltage))
                if figure not in worst or voltage[index] > worst[figure][0]:
                    worst[figure] = (voltage[index], f"{instance}.{device}", time[index])
                full_scale = max(full_scale, float(np.max(voltage[counted])))
    return worst, full_scale


def main():
    track_error, droop = tracking()
    print(f"track_err_lsb = {track_error:.4f}")
    print(f"ron_ohm = {on_resistance():.1f}")
    print(f"feedthrough_lsb = {feedthrough():.4f}")
    print(f"power_uw = {power() * 1e6:.4f}")
    print(f"vout_cap_ff = {load_capacitance() * 1e15:.3f}")
    print(f"hold_droop_lsb = {droop:.4f}")
    print(f"hold_current_na = {hold_current() * 1e9:.3f}")
    sourced, returned = vmc_charge()
    print(f"vmc_sourced_fc = {sourced * 1e15:.3f}")
    print(f"vmc_returned_fc = {returned * 1e15:.3f}")
    worst, full_scale = device_voltages()
    for figure, (voltage, device, instant) in worst.items():
        print(f"max_{figure}_v = {voltage:.4f}")
        print(f"worst {figure}: {device} at {instant * 1e6:.4f} us")
    print(f"max_full_scale_v = {full_scale:.4f}")


if __name__ == "__main__":
    main()
