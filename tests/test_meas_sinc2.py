# ==============================================================================
# test_meas_sinc2.py   Tests of the sinc2 filter and comparison
# ==============================================================================

import numpy as np
import pytest

from meas import MeasError
from meas.sinc2 import difference, sinc2, taps, worst_error


@pytest.mark.parametrize("length", [1, 4, 64])
def test_impulse_response(length):
    weights = taps(length)
    assert len(weights) == 2 * length - 1
    assert weights.sum() == pytest.approx(1, abs=1e-14)
    assert weights.max() == pytest.approx(1 / length)
    assert weights[length - 1] == weights.max()
    assert np.array_equal(weights, weights[::-1])


def test_impulse_through_filter():
    length = 4
    impulse = np.zeros(20)
    impulse[10] = 1
    expected = np.array([1, 2, 3, 4, 3, 2, 1]) / 16
    assert np.allclose(sinc2(impulse, length)[4:11], expected)


def test_constant_passes_exactly():
    out = sinc2(np.full(300, 0.37), 64)
    assert len(out) == 300 - 126
    assert np.allclose(out, 0.37, rtol=0, atol=1e-14)


def test_ramp_is_delayed_by_length_minus_one():
    length = 16
    ramp = 0.01 * np.arange(100)
    out = sinc2(ramp, length)
    assert len(out) == 100 - 2 * length + 2
    assert np.allclose(out, ramp[length - 1:length - 1 + len(out)], rtol=0, atol=1e-12)


def test_too_short_fails():
    assert len(sinc2(np.ones(127), 64)) == 1
    with pytest.raises(MeasError, match="126 samples"):
        sinc2(np.ones(126), 64)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def test_comparison_sign_and_size():
    length = 8
    measured = np.full(40, 0.5)
    reference = np.full(40, 0.2)
    assert np.allclose(difference(measured, reference, length), 0.3)
    assert np.allclose(difference(reference, measured, length), -0.3)
    assert worst_error(reference, measured, length) == pytest.approx(0.3)


def test_comparison_needs_equal_lengths():
    with pytest.raises(MeasError, match="40 and 39"):
        worst_error(np.zeros(40), np.zeros(39), 8)
