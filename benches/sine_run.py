# ----------------------------------------------------------------------------
# sine_run.py
# Coherent near-Nyquist sine record on transistors, SNDR and power
# ----------------------------------------------------------------------------
"""64 conversions of a -1 dBFS sine at 31/64 fs (96.875 kHz), run as sixteen
segments of four conversions, each from a power-down release."""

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

    tstop_ns = converter.segment_stop_ns(fclk, per_segment)

    segments = []
    for segment in range(SEGMENTS):
        # Shift the input phase so that the segments join into one record.
        first = segment * per_segment
        phase = 360.0 * frequency * first * period
        segments.append(
            f"vinp vinp_s 0 sin({{vmc}} {amplitude} {frequency} 0 0 {phase:.6f})\n"
            f"vinn vinn_s 0 sin({{vmc}} {-amplitude} {frequency} 0 0 {phase:.6f})")
    folders, logs = converter.run_segments("sine", segments, tstop_ns, TRIM_CODE)

    # Charge of each supply: drawn, sourced, returned
    codes = []
    charge = {name: np.zeros(3) for name in supplies}
    window = 0.0
    for folder in folders:
        measured, times = converter.segment_codes(folder, vddd, per_segment)
        converter.check_timing(times, fclk, folder)
        codes.extend(measured)
        # Whole periods, each from a DRDY fall, which lies in the tracking
        # phase, to the next
        stop = times[-1]
        start = stop - per_segment * period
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
    print(f"cpu_s = {converter.children_cpu_s():.1f}")
    if not math.isfinite(sndr):
        sys.exit("sine_run: SNDR is not finite")


if __name__ == "__main__":
    main()
