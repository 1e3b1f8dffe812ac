# ----------------------------------------------------------------------------
# trim.py
# Bridge trim procedure across the MSB-unit boundary
# ----------------------------------------------------------------------------
"""The trim keeps the Cc code with the least bridge DNL.

For each code the DAC steps one MSB unit (32 LSB) up, then the whole LSB
segment with its dummy (31 LSB) down. The code width beside a b6 threshold is
then 32 - 31 r LSB, with r the LSB-segment weight against its ideal, so

    DNL_b = 32 (1 - r') - 1,   r' = step_lsb / step_msb (ideal 31/32).

The trim bench reads these steps directly and never a code width at an odd
multiple of 32, which carries only 1/31 of the bridge error. Silicon shows no
DAC step, so the product trims from codes instead (trim_from_code_files):
each Cc code's ramp histogram gives the widths of the codes beside the eight
b6 thresholds, 64k - 1 and 64k for odd k.
"""

import numpy as np

from model.codes import FULL_CODE, read_codes
from model.measure import dnl_from_histogram

CODES = 16
MSB_UNIT_LSB = 32
LSB_SEGMENT_LSB = 31


class TrimError(ValueError):
    """The trim search is incomplete or garbled."""


class MissingThresholdCode(TrimError):
    """A code beside a b6 threshold never appears in a ramp record."""


def bridge_dnl_lsb(step_msb, step_lsb):
    if step_msb <= 0:
        raise TrimError(f"MSB-unit step {step_msb} is not positive")
    ratio = step_lsb / step_msb
    return MSB_UNIT_LSB * (1 - ratio) - 1


def choose_code(dnl_by_code):
    """The trim code with the least |DNL_b|, and that DNL_b."""
    missing = [code for code in range(CODES) if code not in dnl_by_code]
    if missing:
        raise TrimError(f"trim codes {missing} were not measured")
    best = min(range(CODES), key=lambda code: (abs(dnl_by_code[code]), code))
    return best, dnl_by_code[best]


def parse_steps(lines):
    """Trim steps from bench lines 'trim_step CODE STEP_MSB STEP_LSB'."""
    steps = {}
    for line in lines:
        if not line.startswith("trim_step"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise TrimError(f"garbled trim line '{line}'")
        try:
            code = int(fields[1])
            step_msb, step_lsb = float(fields[2]), float(fields[3])
        except ValueError:
            raise TrimError(f"garbled trim line '{line}'") from None
        if not 0 <= code < CODES or code in steps:
            raise TrimError(f"trim code {code} out of range or repeated")
        steps[code] = (step_msb, step_lsb)
    return steps


# ---- Trim from codes ---------------------------------------------------------

THRESHOLD_PAIRS = [(64 * k - 1, 64 * k) for k in range(1, 16, 2)]
MIN_COUNT = 4


def threshold_dnl(codes):
    """DNL of the 16 codes beside the b6 thresholds, from a ramp record.

    The ramp has a flat density and overranges both ends, so the end codes
    absorb the overrange and stay out of the width normalisation. Below four
    counts a code, count rounding alone can move the bridge figure by more
    than half a trim step.
    """
    codes = np.asarray(codes, dtype=int)
    if codes.size and (codes.min() < 0 or codes.max() > FULL_CODE):
        raise TrimError(f"codes outside 0 to {FULL_CODE}")
    counts = np.bincount(codes, minlength=FULL_CODE + 1)
    if counts[0] == 0 or counts[FULL_CODE] == 0:
        raise TrimError(f"the ramp does not reach both end codes, 0 and {FULL_CODE}")
    if counts[1:FULL_CODE].mean() < MIN_COUNT:
        raise TrimError(f"{codes.size} codes are too few: at least {MIN_COUNT} a code")
    missing = [code for pair in THRESHOLD_PAIRS for code in pair if counts[code] == 0]
    if missing:
        raise MissingThresholdCode(f"codes {missing} beside the b6 thresholds never appear")
    dnl = dnl_from_histogram(codes, 1, FULL_CODE - 1)
    return {code: float(dnl[code - 1]) for pair in THRESHOLD_PAIRS for code in pair}


def bridge_dnl_from_codes(codes):
    """Bridge DNL of one Cc code: the mean DNL of the threshold codes.

    The bridge error is common to the eight thresholds and falls equally on
    both codes of a pair, while unit mismatch, noise and count rounding
    differ from code to code. The mean keeps the sign, cuts the random part
    by four and estimates the common part that the DAC reading measures, so
    both paths keep the same code. The worst pair would add MSB mismatch that
    no Cc code corrects.
    """
    return float(np.mean(list(threshold_dnl(codes).values())))


def trim_from_code_files(paths):
    """The Cc code with the least bridge DNL, from one code file a Cc code."""
    missing = [code for code in range(CODES) if code not in paths]
    if missing:
        raise TrimError(f"no code file for trim codes {missing}")
    return trim_from_codes({code: read_codes(paths[code]) for code in range(CODES)})


def trim_from_codes(records):
    """The Cc code with the least bridge DNL, from one ramp record a Cc code.

    A bridge DNL at or below -1 LSB removes the threshold codes, and a
    histogram bounds it there but cannot measure it. Such a Cc code takes
    -1 LSB and cannot be kept. Since DNL_b rises with the Cc code, only a run
    from code 0 may miss threshold codes; a miss elsewhere is a bad record.
    """
    missing = [code for code in range(CODES) if code not in records]
    if missing:
        raise TrimError(f"no ramp record for trim codes {missing}")

    dnl, saturated = {}, []
    for code in range(CODES):
        try:
            dnl[code] = bridge_dnl_from_codes(records[code])
        except MissingThresholdCode:
            dnl[code] = -1.0
            saturated.append(code)
    if saturated != list(range(len(saturated))):
        raise TrimError(f"trim codes {saturated} miss threshold codes, "
                        "which only a run from code 0 may")

    best, residual = choose_code(dnl)
    if best in saturated:
        raise TrimError("no trim code brings the bridge DNL above -1 LSB")
    return best, residual
