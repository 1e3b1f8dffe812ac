# ----------------------------------------------------------------------------
# trim.py
# Bridge trim procedure across the MSB-unit boundary
# ----------------------------------------------------------------------------
"""The trim keeps the Cc code with the least bridge DNL.

For each code the DAC steps one MSB unit (32 LSB) up, then the whole LSB
segment with its dummy (31 LSB) down. The code width beside a b6 threshold is
then 32 - 31 r LSB, with r the LSB-segment weight against its ideal, so

    DNL_b = 32 (1 - r') - 1,   r' = step_lsb / step_msb (ideal 31/32).

The trim reads these steps directly and never a code width at an odd
multiple of 32, which carries only 1/31 of the bridge error.
"""

CODES = 16
MSB_UNIT_LSB = 32
LSB_SEGMENT_LSB = 31


class TrimError(ValueError):
    """The trim search is incomplete or garbled."""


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
