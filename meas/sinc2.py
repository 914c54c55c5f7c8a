# ==============================================================================
# sinc2.py   Sinc2 filter and bitstream comparison
# ==============================================================================

import numpy as np

from meas import MeasError


def taps(length):
    if length < 1:
        raise MeasError(f"sinc2 length must be at least 1, got {length}")
    box = np.ones(length)
    return np.convolve(box, box) / length**2


def sinc2(values, length):
    values = np.asarray(values, dtype=float)
    weights = taps(length)
    if len(values) < len(weights):
        raise MeasError(
            f"{len(values)} samples, a sinc2 of length {length} needs at least {len(weights)}")
    return np.convolve(values, weights, mode="valid")


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def difference(measured, reference, length):
    if len(measured) != len(reference):
        raise MeasError(f"sequences of {len(measured)} and {len(reference)} samples")
    return sinc2(measured, length) - sinc2(reference, length)


def worst_error(measured, reference, length):
    return float(np.max(np.abs(difference(measured, reference, length))))
