# ==============================================================================
# spectrum.py   In-band SNDR of a coherent tone
# ==============================================================================

import numpy as np

from meas import MeasError

# A Hann window spreads a coherent tone over its own bin and two either side.
SIGNAL_HALF_WIDTH = 2
DC_BINS = 3


def hann(count):
    index = np.arange(count)
    return 0.5 - 0.5 * np.cos(2 * np.pi * index / count)


def power_spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 64:
        raise MeasError(f"need a 1-D record of at least 64 samples, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise MeasError("the record holds a value that is not finite")
    count = samples.size
    if count & (count - 1):
        raise MeasError(f"the record length {count} is not a power of two")
    spectrum = np.fft.rfft(samples * hann(count))
    return np.abs(spectrum) ** 2


def sndr(samples, tone_bin, band_bins):
    """SNDR in dB of the tone at tone_bin, against every other bin up to band_bins."""
    power = power_spectrum(samples)
    count = len(samples)
    if not isinstance(tone_bin, (int, np.integer)) or tone_bin <= DC_BINS + SIGNAL_HALF_WIDTH:
        raise MeasError(f"the tone must sit on a whole bin above the DC bins, got {tone_bin}")
    if not DC_BINS < band_bins < count // 2:
        raise MeasError(f"the band edge {band_bins} lies outside the record")
    if tone_bin + SIGNAL_HALF_WIDTH > band_bins:
        raise MeasError(f"the tone at bin {tone_bin} lies outside the band of {band_bins} bins")

    band = np.zeros(power.size, dtype=bool)
    band[DC_BINS:band_bins + 1] = True
    signal = np.zeros(power.size, dtype=bool)
    signal[tone_bin - SIGNAL_HALF_WIDTH:tone_bin + SIGNAL_HALF_WIDTH + 1] = True

    signal_power = power[signal].sum()
    noise_power = power[band & ~signal].sum()
    if signal_power <= 0:
        raise MeasError("no power at the tone")
    if noise_power <= 0:
        raise MeasError("no power in the band besides the tone")
    return 10 * np.log10(signal_power / noise_power)


def peak(amplitudes_db, sndr_db):
    """Largest SNDR of a sweep and the amplitude where it falls."""
    amplitudes_db = np.asarray(amplitudes_db, dtype=float)
    sndr_db = np.asarray(sndr_db, dtype=float)
    if amplitudes_db.size == 0 or amplitudes_db.shape != sndr_db.shape:
        raise MeasError("the sweep is empty or its columns differ in length")
    if not np.all(np.isfinite(sndr_db)):
        raise MeasError("the sweep holds an SNDR that is not finite")
    best = int(np.argmax(sndr_db))
    return float(sndr_db[best]), float(amplitudes_db[best])
