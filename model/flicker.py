# ==============================================================================
# flicker.py   Seeded 1/f input sequence for the loop model
# ==============================================================================

import math

import numpy as np

from model.blocks import BenchError

RATE = 5.12e6
BAND = (100.0, 20e3)


def band_rms(samples, band=BAND, rate=RATE):
    """Rms of the part of a sequence that lies in the band, from its whole-record spectrum."""
    samples = np.asarray(samples, dtype=float)
    spectrum = np.fft.rfft(samples)
    frequency = np.fft.rfftfreq(samples.size, 1 / rate)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    # each bin below Nyquist stands for its negative twin as well
    power = 2 * np.sum(np.abs(spectrum[inside]) ** 2) / samples.size ** 2
    return math.sqrt(power)


def sequence(length, rms_uv, seed, band=BAND, rate=RATE):
    """Length samples, in volts, of Gaussian noise with a 1/f spectrum.

    The sequence is scaled so that its own in-band part has exactly rms_uv.
    The spectrum keeps its 1/f shape from the lowest bin to half the rate.
    """
    if not isinstance(length, (int, np.integer)) or length < 1024:
        raise BenchError(f"a flicker sequence needs at least 1024 samples, got {length}")
    if not (isinstance(rms_uv, (int, float)) and math.isfinite(rms_uv) and rms_uv > 0):
        raise BenchError(f"flicker rms must be a positive number of uV, got {rms_uv!r}")
    if not isinstance(seed, (int, np.integer)) or isinstance(seed, bool) or seed < 0:
        raise BenchError(f"flicker seed must be a whole number, got {seed!r}")
    low, high = band
    if not 0 < low < high <= rate / 2:
        raise BenchError(f"band from {low} to {high} Hz does not fit below {rate / 2} Hz")
    if low * length < rate:
        raise BenchError(f"{length} samples hold no bin below {low} Hz")

    white = np.random.default_rng(seed).standard_normal(length)
    spectrum = np.fft.rfft(white)
    frequency = np.fft.rfftfreq(length, 1 / rate)
    shape = np.zeros_like(frequency)
    shape[1:] = 1 / np.sqrt(frequency[1:])
    shaped = np.fft.irfft(spectrum * shape, length)
    return shaped * (1e-6 * rms_uv / band_rms(shaped, band, rate))


def write(path, samples):
    with open(path, "w") as out:
        out.writelines(f"{value:.6e}\n" for value in samples)
