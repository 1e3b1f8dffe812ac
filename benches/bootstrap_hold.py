# ----------------------------------------------------------------------------
# bootstrap_hold.py
# Hold droop and power-down figures of the switch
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

For the power-down switch it reads power_down.txt and prints, at each pin
level, the current that VMC and VDDA source into the switch, the current
of the plate's own VMC source and switch_middle, each current the mean
over the last 2 us of the level, and the worst of the switch's two
currents (pd_vmc_current_na, pd_vdda_current_na). It prints the VMC
current and switch_middle late in the hold before power-down and in the
first hold after the release, both with the pin at -0.05 V, and the
largest gate-source, gate-drain or drain-source voltage of any device of
the switch in power-down with the pin at -0.05 V (pd_max_device_v).
"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from benches.bootstrap_track import cell_devices, instance_nets, spice_lines  # noqa: E402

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

# power-down switch: pin levels and their reading windows, as in the deck
POWER_DOWN_LEVELS = (("below_ground", (9e-6, 11e-6)), ("ground", (13e-6, 15e-6)),
                     ("one_volt", (17e-6, 19e-6)), ("near_vmc", (21e-6, 23e-6)))
POWER_DOWN_STRESS = (3.05e-6, 11e-6)  # power-down with the pin at -0.05 V, after the entry edge
HOLD_BEFORE = (2.5e-6, 3e-6)  # hold before power-down, pin at -0.05 V
HOLD_AFTER = (24.6e-6, 25e-6)  # first hold after the release, pin at -0.05 V
POWER_DOWN_SWITCH = "xpd_switch"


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


def power_down_columns():
    """Named columns of power_down.txt."""
    path = os.path.join(os.environ["SIGNOFF_DIR"], "power_down.txt")
    with open(path) as handle:
        names = [re.sub(r"^[vi]\((.*)\)$", r"\1", name) for name in handle.readline().split()]
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, index] for index, name in enumerate(names)}


def power_down_voltage(column, start, end):
    """Largest |Vgs|, |Vgd| or |Vds| of any device of the power-down switch in a window."""
    folder = os.environ["SIGNOFF_DIR"]
    ports, devices = cell_devices(spice_lines(os.path.join(folder, "cells.spice")))
    nets = dict(zip(ports, instance_nets(spice_lines(os.path.join(folder, "run.sp")), POWER_DOWN_SWITCH)))
    time = column["time"]
    inside = (time >= start) & (time <= end)

    def node(local):
        net = nets.get(local, f"{POWER_DOWN_SWITCH}.{local}")
        if net == "0":
            return np.zeros(np.count_nonzero(inside))
        if net not in column:
            sys.exit(f"node {net} of {POWER_DOWN_SWITCH} is not saved")
        return column[net][inside]

    worst = (0.0, "")
    for device, drain, gate, source in devices:
        for pair, (first, second) in {"vgs": (gate, source), "vgd": (gate, drain),
                                      "vds": (drain, source)}.items():
            voltage = float(np.max(np.abs(node(first) - node(second))))
            if voltage > worst[0]:
                worst = (voltage, f"{device} {pair}")
    return worst


def power_down():
    """Currents of the power-down switch at each pin level, and its largest device voltage."""
    column = power_down_columns()
    time = column["time"]
    # current that each source delivers into the circuit
    vmc, vdda, bottom = -column["vvmc_pd"], -column["vsupply_pd"], -column["vbottom_pd"]
    middle = column[f"{POWER_DOWN_SWITCH}.switch_middle"]
    worst_vmc, worst_vdda = 0.0, 0.0
    for name, (start, end) in POWER_DOWN_LEVELS:
        current_vmc = window_mean(time, vmc, start, end)
        current_vdda = window_mean(time, vdda, start, end)
        print(f"pd_vmc_current_{name}_na = {current_vmc * 1e9:.4f}")
        print(f"pd_vdda_current_{name}_na = {current_vdda * 1e9:.4f}")
        print(f"pd_plate_current_{name}_na = {window_mean(time, bottom, start, end) * 1e9:.4f}")
        print(f"pd_middle_{name}_v = {np.interp(end, time, middle):.4f}")
        worst_vmc = max(worst_vmc, abs(current_vmc))
        worst_vdda = max(worst_vdda, abs(current_vdda))
    print(f"pd_vmc_current_na = {worst_vmc * 1e9:.4f}")
    print(f"pd_vdda_current_na = {worst_vdda * 1e9:.4f}")
    for name, (start, end) in (("before", HOLD_BEFORE), ("after", HOLD_AFTER)):
        print(f"pd_hold_{name}_vmc_current_na = {window_mean(time, vmc, start, end) * 1e9:.4f}")
        print(f"pd_hold_{name}_middle_v = {np.interp(end, time, middle):.4f}")
    voltage, where = power_down_voltage(column, *POWER_DOWN_STRESS)
    print(f"pd_max_device_v = {voltage:.4f}")
    print(f"worst power-down device: {where}")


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
    power_down()


if __name__ == "__main__":
    main()
