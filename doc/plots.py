# ----------------------------------------------------------------------------
# plots.py
# Datasheet plots from the benches' run folders
# ----------------------------------------------------------------------------
"""Makes the datasheet's PNG plots from a signoff run folder.

    python3 doc/plots.py build/signoff/bogbean_sar/spec

Every plot is generated: rerun this script after the run it names.
"""

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.getcwd())

from model.codes import read_codes  # noqa: E402
from model.measure import fit_error_lsb  # noqa: E402
from model.trim import CODES, bridge_dnl_lsb, parse_steps  # noqa: E402

CORNERS = ("ss_cold", "tt", "ff_hot")
STYLE = {"figure.figsize": (6.0, 3.4), "figure.dpi": 100, "font.size": 9}


def spectrum_dbfs(codes):
    codes = np.asarray(codes, float)
    count = len(codes)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    full_scale = (512.0 * count / 2) ** 2
    level = 10 * np.log10(np.maximum(spectrum, 1e-30) / full_scale)
    return np.arange(len(spectrum)) / count * 200.0, level


def sine_spectrum(spec, out):
    """The transistors' 64-conversion record and the model's 4096-point
    record of its sndr_p1_db instance, both at tt."""
    transistors = read_codes(os.path.join(spec, "sine", "tt", "sine_codes.txt"))
    model = read_codes(os.path.join(spec, "model", "tt", "model_sine_codes.txt"))
    fig, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.4), sharey=True)
    frequency, level = spectrum_dbfs(transistors)
    left.stem(frequency[1:], level[1:], bottom=-140, basefmt=" ")
    left.set_title(f"Transistors, {len(transistors)} conversions\n(sine bench, extracted array)")
    frequency, level = spectrum_dbfs(model)
    right.plot(frequency[1:], level[1:], lw=0.6)
    right.set_title(f"Model, {len(model)} conversions, 99 % instance\n(model bench)")
    for axis in (left, right):
        axis.set_ylim(-140, 5)
        axis.set_xlabel("frequency (kHz)")
        axis.grid(alpha=0.3)
    left.set_ylabel("power (dBFS)")
    fig.suptitle("Spectrum of a -1 dBFS sine near 97 kHz at tt (signoff run)")
    fig.tight_layout()
    fig.savefig(out)


def model_folder(spec, corner, vdd=None):
    """The model bench's run folder at a corner, at its own supply or another."""
    candidates = sorted(glob.glob(os.path.join(spec, "model", f"{corner}*")))
    for folder in candidates:
        if not os.path.isfile(os.path.join(folder, "model_instances.txt")):
            continue
        name = os.path.basename(folder)
        if vdd is None and name == corner:
            return folder
        if vdd is not None and name != corner and f"{vdd:g}" in name:
            return folder
    return None


def model_dnl(spec, out):
    """DNL and INL of the dnl_p99_lsb instance at 1.08 V, each corner."""
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True)
    for corner in CORNERS:
        folder = model_folder(spec, corner, 1.08) or (
            model_folder(spec, corner) if corner == "ss_cold" else None)
        if folder is None:
            print(f"plots: no model run at 1.08 V for {corner}; not drawn")
            continue
        data = np.loadtxt(os.path.join(folder, "model_dnl.txt"))
        upper.plot(data[:, 0], data[:, 1], lw=0.6, label=corner)
        lower.plot(data[:, 0], data[:, 2], lw=0.6, label=corner)
    upper.axhspan(-0.8, 0.8, color="green", alpha=0.06)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.legend(fontsize=7)
    upper.set_title("DNL and INL of the 99 % instance at 1.08 V after trim (model bench)")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def model_sndr(spec, out):
    """SNDR of the 500 instances at each corner, as a rising distribution."""
    fig, axis = plt.subplots()
    for corner in CORNERS:
        folder = model_folder(spec, corner)
        if folder is None:
            print(f"plots: no model run for {corner}; not drawn")
            continue
        sndr = np.sort(np.loadtxt(os.path.join(folder, "model_instances.txt"))[:, 0])
        share = 100 * np.arange(1, len(sndr) + 1) / len(sndr)
        axis.plot(sndr, share, lw=1.0, label=f"{corner}, sixth lowest {sndr[5]:.2f} dB")
    axis.axvline(54, color="red", lw=0.8)
    axis.axhline(1, color="gray", lw=0.6, ls="--")
    axis.set_xlabel("SNDR (dB)")
    axis.set_ylabel("instances at or below (%)")
    axis.set_title("SNDR after trim over 500 mismatch instances (model bench)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def read_figures(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 3 and fields[1] == "=":
                try:
                    figures[fields[0]] = float(fields[2])
                except ValueError:
                    pass
    return figures


def power_bars(spec, out):
    """Analog power by supply at tt, and the charge each reference sources
    and takes back a conversion."""
    figures = read_figures(os.path.join(spec, "sine", "tt", "command.log"))
    supplies = ("vdda", "vrefp", "vrefn", "vmc")
    fig, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.2))
    left.bar(supplies, [figures[f"power_{name}_uw"] for name in supplies])
    left.axhline(3.0, color="red", lw=0.8)
    left.set_ylabel("power (uW)")
    left.set_title(f"Analog power {figures['analog_power_uw']:.3f} uW of 3 uW")
    references = supplies[1:]
    positions = np.arange(len(references))
    right.bar(positions - 0.2, [figures[f"charge_{name}_sourced_fc"] for name in references],
              0.4, label="sourced")
    right.bar(positions + 0.2, [figures[f"charge_{name}_returned_fc"] for name in references],
              0.4, label="taken back")
    right.set_xticks(positions, references)
    right.set_ylabel("charge a conversion (fC)")
    right.legend(fontsize=7)
    right.set_title("Charge by reference")
    fig.suptitle("Power at tt, 200 kS/s (sine bench, extracted array, signoff run)")
    fig.tight_layout()
    fig.savefig(out)


def twelve_error(spec, out):
    fig, axis = plt.subplots()
    for corner in CORNERS:
        path = os.path.join(spec, "twelve", corner, "twelve_codes.txt")
        if not os.path.isfile(path):
            continue
        with open(path) as handle:
            note = handle.read().splitlines()[1]
        inputs = np.array([float(value) for value in note.split()[2:]])
        codes = np.array(read_codes(path), float)
        _, gain, offset = fit_error_lsb(inputs, codes)
        axis.plot(inputs, codes - (gain * inputs + offset), "o-", label=corner)
    axis.axhspan(-2, 2, color="green", alpha=0.08)
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("error after fit (LSB)")
    axis.set_title("Twelve conversions (signoff run, extracted array)")
    axis.legend()
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def trim_dnl(spec, out):
    fig, axis = plt.subplots()
    folders = sorted(glob.glob(os.path.join(spec, "trim", "ss_cold_sample_*")))
    drawn = 0
    for folder in folders:
        with open(os.path.join(folder, "command.log")) as handle:
            steps = parse_steps(handle.read().splitlines())
        if len(steps) != CODES:
            print(f"plots: {folder} has {len(steps)} of {CODES} trim codes; not drawn")
            continue
        dnl = [bridge_dnl_lsb(*steps[code]) for code in range(CODES)]
        axis.plot(range(CODES), dnl, ".-", alpha=0.7)
        drawn += 1
    axis.axhspan(-0.25, 0.25, color="green", alpha=0.08)
    axis.set_xlabel("trim code (Cc)")
    axis.set_ylabel("bridge DNL (LSB)")
    axis.set_title(f"Bridge DNL by trim code, ss_cold, {drawn} of {len(folders)} mismatch samples"
                   "\n(signoff run, extracted array)")
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def main():
    spec = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/bogbean_sar/spec"
    plt.rcParams.update(STYLE)
    sine_spectrum(spec, "doc/sine_spectrum.png")
    twelve_error(spec, "doc/twelve_error.png")
    trim_dnl(spec, "doc/trim_dnl.png")
    model_dnl(spec, "doc/model_dnl.png")
    model_sndr(spec, "doc/model_sndr.png")
    power_bars(spec, "doc/power.png")


if __name__ == "__main__":
    main()
