# ----------------------------------------------------------------------------
# measure.py
# SNDR, fit error and DNL of converter records
# ----------------------------------------------------------------------------

import math

import numpy as np


class RecordError(ValueError):
    """A record cannot be measured as given."""


# ---- Dynamic figures ---------------------------------------------------------

def sndr_db(codes, cycles):
    """SNDR of a coherent record of `cycles` input periods, no window.

    The signal is the one FFT bin at `cycles`; noise and distortion are every
    other bin but DC, up to fs/2.
    """
    samples = np.asarray(codes, dtype=float)
    count = len(samples)
    if count < 8:
        raise RecordError(f"{count} samples are too few for an SNDR")
    if not 0 < cycles < count / 2 or math.gcd(int(cycles), count) != 1:
        raise RecordError(f"{cycles} cycles in {count} samples is not coherent")

    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if signal <= 0:
        raise RecordError("no signal in the record")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


# ---- Static figures ----------------------------------------------------------

def fit_error_lsb(inputs, codes):
    """Worst |code - fit| after a least-squares offset and gain fit."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or len(inputs) < 3:
        raise RecordError("a fit needs at least three inputs, each with a code")
    if np.ptp(inputs) == 0:
        raise RecordError("a fit needs more than one input value")
    gain, offset = np.polyfit(inputs, codes, 1)
    residual = codes - (gain * inputs + offset)
    return float(np.max(np.abs(residual))), float(gain), float(offset)


def dnl_from_transitions(levels):
    """DNL of each inner code from its two transition levels.

    levels[k] is the input at which the code changes from k to k + 1. A code
    that never appears has width 0, so its DNL is -1.
    """
    levels = np.asarray(levels, dtype=float)
    if len(levels) < 3:
        raise RecordError("DNL needs at least three transition levels")
    if np.any(np.diff(levels) < 0):
        raise RecordError("transition levels are not in order")
    widths = np.diff(levels)
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    return widths / step - 1


def dnl_from_histogram(codes, first, last):
    """DNL of codes first to last from a uniform ramp's code histogram.

    The end codes first - 1 and last + 1 absorb the overrange and are left
    out; so a missing inner code reads -1.
    """
    codes = np.asarray(codes, dtype=int)
    if last - first < 2:
        raise RecordError("DNL needs at least three inner codes")
    counts = np.bincount(codes, minlength=last + 2)[first:last + 1].astype(float)
    if counts.sum() == 0:
        raise RecordError("no code of the range appears")
    return counts / counts.mean() - 1


def worst(values):
    """Largest magnitude of a sequence, with its index."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        raise RecordError("nothing to take a worst of")
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), index
