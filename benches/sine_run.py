# ----------------------------------------------------------------------------
# sine_run.py
# Coherent near-Nyquist sine record on transistors, SNDR and power
# ----------------------------------------------------------------------------
"""64 conversions of a -1 dBFS sine at 31/64 fs (96.875 kHz), run as sixteen
segments of four conversions, each with one lead-in conversion."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from benches import converter  # noqa: E402
from model.codes import write_codes  # noqa: E402
from model.measure import sndr_db  # noqa: E402

RECORD = 64
CYCLES = 31
SEGMENTS = 16
LEVEL_DBFS = -1.0
FULL_SCALE_V = 1.0
TRIM_CODE = 8

# ngspice runs at a time: the sine runs at tt alone, beside the other
# benches' corners
PROCESSES = 4


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    fclk = float(os.environ["SIGNOFF_FCLK"])
    supplies = {"vdda": vdd, "vrefp": float(os.environ["SIGNOFF_VREFP"]),
                "vrefn": float(os.environ["SIGNOFF_VREFN"]),
                "vmc": float(os.environ["SIGNOFF_VMC"])}
    period = converter.CLOCK_CYCLES / fclk
    frequency = CYCLES / RECORD / period
    amplitude = FULL_SCALE_V * 10 ** (LEVEL_DBFS / 20) / 2
    per_segment = RECORD // SEGMENTS

    # Lead-in, then the segment's conversions, then one period of margin
    tstop_ns = (converter.RELEASE_NS + 1e9 * period * (per_segment + 1.5)
                + 3e9 / fclk)

    segments = []
    for segment in range(SEGMENTS):
        # Shift the input phase so that the segments join into one record.
        first = segment * per_segment - 1
        phase = 360.0 * frequency * first * period
        segments.append(
            f"vinp vinp_s 0 sin({{vmc}} {amplitude} {frequency} 0 0 {phase:.6f})\n"
            f"vinn vinn_s 0 sin({{vmc}} {-amplitude} {frequency} 0 0 {phase:.6f})")
    folders, logs = converter.run_segments("sine", segments, tstop_ns, TRIM_CODE,
                                           PROCESSES)

    # Charge of each supply: drawn, sourced, returned
    codes = []
    charge = {name: np.zeros(3) for name in supplies}
    window = 0.0
    for folder in folders:
        measured, times = converter.segment_codes(folder, vddd, per_segment)
        codes.extend(measured)
        start, stop = times[0], times[0] + per_segment * period
        for name, parts in converter.supply_charges(folder, start, stop).items():
            charge[name] += parts
        window += stop - start
    conversions = window / period

    write_codes(os.path.join(os.environ["SIGNOFF_DIR"], "sine_codes.txt"), codes,
                note=f"sine {frequency:.1f} Hz, {LEVEL_DBFS} dBFS, trim {TRIM_CODE}")

    powers = {name: abs(supplies[name] * charge[name][0] / window) for name in supplies}
    sndr = sndr_db(codes, CYCLES)
    print(f"sndr_db = {sndr:.2f}")
    print(f"fallback_runs = {converter.fallbacks(logs)}")
    print(f"enob_bits = {(sndr - 1.76) / 6.02:.2f}")
    print(f"analog_power_uw = {1e6 * sum(powers.values()):.4f}")
    for name, power in powers.items():
        print(f"power_{name}_uw = {1e6 * power:.4f}")
    # A reference can source charge in one phase and take it back in another,
    # so its net figure alone hides how hard it is worked.
    for name in ("vrefp", "vrefn", "vmc"):
        drawn, sourced, returned = 1e15 * charge[name] / conversions
        print(f"charge_{name}_drawn_fc = {drawn:.3f}")
        print(f"charge_{name}_sourced_fc = {sourced:.3f}")
        print(f"charge_{name}_returned_fc = {returned:.3f}")
    print(f"code_min = {min(codes)}")
    print(f"code_max = {max(codes)}")
    if not math.isfinite(sndr):
        sys.exit("sine_run: SNDR is not finite")


if __name__ == "__main__":
    main()
