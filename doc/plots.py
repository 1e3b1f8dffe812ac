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


def sine_spectrum(spec, out):
    codes = np.array(read_codes(os.path.join(spec, "sine", "tt", "sine_codes.txt")), float)
    count = len(codes)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    full_scale = (512.0 * count / 2) ** 2
    level = 10 * np.log10(np.maximum(spectrum, 1e-30) / full_scale)
    frequency = np.arange(len(spectrum)) / count * 200.0
    fig, axis = plt.subplots()
    axis.stem(frequency[1:], level[1:], bottom=-140, basefmt=" ")
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_title("Sine record, 64 conversions, tt (signoff run, extracted array)")
    axis.grid(alpha=0.3)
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


if __name__ == "__main__":
    main()
