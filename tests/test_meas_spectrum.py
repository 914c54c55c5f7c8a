# ==============================================================================
# test_meas_spectrum.py   Tests of the in-band SNDR
# ==============================================================================

import numpy as np
import pytest

from meas import MeasError
from meas.spectrum import peak, sndr

COUNT = 4096
BAND = 200


def tone(bin_, amplitude=1.0):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(COUNT) / COUNT)


def test_white_noise_at_known_level():
    # Noise of variance s2 over N/2 bins puts s2 * band / (N/2) in band, and
    # the tone carries A^2 / 2.
    rng = np.random.default_rng(5)
    sigma = 1e-3
    record = tone(37) + sigma * rng.standard_normal(COUNT)
    in_band = sigma**2 * (BAND - 3 - 5) / (COUNT / 2)
    expected = 10 * np.log10(0.5 / in_band)
    assert sndr(record, 37, BAND) == pytest.approx(expected, abs=0.4)


def test_halving_the_tone_costs_six_db():
    rng = np.random.default_rng(6)
    noise = 1e-3 * rng.standard_normal(COUNT)
    full = sndr(tone(37) + noise, 37, BAND)
    half = sndr(tone(37, 0.5) + noise, 37, BAND)
    assert full - half == pytest.approx(6.02, abs=0.05)


def test_harmonic_in_band_counts_and_out_of_band_does_not():
    rng = np.random.default_rng(7)
    noise = 1e-5 * rng.standard_normal(COUNT)
    inside = tone(37) + tone(111, 1e-3) + noise
    outside = tone(37) + tone(1001, 1e-3) + noise
    assert sndr(inside, 37, BAND) == pytest.approx(60.0, abs=0.1)
    assert sndr(outside, 37, BAND) > 90


def test_dc_is_left_out():
    rng = np.random.default_rng(8)
    noise = 1e-4 * rng.standard_normal(COUNT)
    assert sndr(tone(37) + 0.3 + noise, 37, BAND) == pytest.approx(sndr(tone(37) + noise, 37, BAND), abs=0.01)


@pytest.mark.parametrize("record, bin_, band", [
    (np.zeros(COUNT), 37, BAND),
    (tone(37)[:4000], 37, BAND),
    (np.full(COUNT, np.nan), 37, BAND),
    (tone(37), 2, BAND),
    (tone(37), 37, 30),
    (tone(37), 37.5, BAND),
    (tone(37), 37, COUNT),
])
def test_bad_input_fails(record, bin_, band):
    with pytest.raises(MeasError):
        sndr(record, bin_, band)


def test_peak_picks_the_largest_in_either_order():
    assert peak([-12, -6, -3], [70.0, 82.0, 79.0]) == (82.0, -6.0)
    assert peak([-3, -6, -12], [79.0, 82.0, 70.0]) == (82.0, -6.0)


def test_peak_of_a_garbled_sweep_fails():
    with pytest.raises(MeasError):
        peak([], [])
    with pytest.raises(MeasError):
        peak([-3, -6], [70.0])
    with pytest.raises(MeasError):
        peak([-3, -6], [70.0, float("nan")])
