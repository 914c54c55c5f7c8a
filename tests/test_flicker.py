# ==============================================================================
# test_flicker.py   Tests of the model's 1/f input sequence
# ==============================================================================

import numpy as np
import pytest

from model.blocks import BenchError
from model.flicker import RATE, sequence

LENGTH = 66560


def brick_wall_rms(samples, low, high):
    # two-sided FFT, so this does not share the generator's one-sided sums
    spectrum = np.fft.fft(samples)
    frequency = np.abs(np.fft.fftfreq(samples.size, 1 / RATE))
    spectrum[(frequency < low) | (frequency > high)] = 0
    return np.sqrt(np.mean(np.abs(np.fft.ifft(spectrum)) ** 2))


def test_in_band_rms_is_the_asked_value():
    samples = sequence(LENGTH, 13.6, 31)
    assert brick_wall_rms(samples, 100, 20e3) == pytest.approx(13.6e-6, rel=0.02)


def test_slope_is_ten_db_a_decade():
    samples = sequence(LENGTH, 10.0, 5)
    edges = (1e3, 1e4, 1e5, 1e6)
    power = [brick_wall_rms(samples, low, high) ** 2 for low, high in zip(edges[:-1], edges[1:])]
    # the density over each decade, in dB, against the decade's centre
    density = 10 * np.log10(np.array(power) / (0.9 * np.array(edges[1:])))
    slope = np.polyfit(np.log10(edges[:-1]), density, 1)[0]
    assert slope == pytest.approx(-10.0, abs=1.0)


def test_same_seed_same_sequence():
    assert np.array_equal(sequence(LENGTH, 5.0, 7), sequence(LENGTH, 5.0, 7))
    assert not np.array_equal(sequence(LENGTH, 5.0, 7), sequence(LENGTH, 5.0, 8))


@pytest.mark.parametrize("length, rms_uv, seed", [(100, 5.0, 1), (4096, 0.0, 1), (4096, float("nan"), 1),
                                                  (4096, None, 1), (4096, 5.0, -1), (4096, 5.0, 1.5)])
def test_bad_parameters_fail(length, rms_uv, seed):
    with pytest.raises(BenchError):
        sequence(length, rms_uv, seed)
