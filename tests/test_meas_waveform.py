# ==============================================================================
# test_meas_waveform.py   Tests of crossings, sampling and averages
# ==============================================================================

import numpy as np
import pytest

from meas import MeasError
from meas.waveform import crossings, mean, sample


def square_wave(periods, period, high, rng):
    """0/high square wave of 50 % duty with 0.5 ns edges centred on T/2 and T."""
    corners = []
    for index in range(periods):
        start = index * period
        for centre, before, after in ((start + period / 2, 0, high), (start + period, high, 0)):
            corners += [(centre - 0.25e-9, before), (centre + 0.25e-9, after)]
    time = np.array([0.0] + [t for t, _ in corners])
    level = np.array([0.0] + [v for _, v in corners])

    # Uneven grid like the simulator's, with every corner kept
    extra = rng.uniform(0, periods * period, 40 * periods)
    grid = np.unique(np.concatenate((time, extra)))
    return grid, np.interp(grid, time, level)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossings_interpolate_each_edge():
    time = np.array([0, 1, 2, 3, 4, 5]) * 1e-9
    values = np.array([0, 0.4, 1.2, 1.2, 0.2, 0])
    assert crossings(time, values, 0.6, "rise") == pytest.approx([1.25e-9])
    assert crossings(time, values, 0.6, "fall") == pytest.approx([3.6e-9])


def test_touching_the_level_is_no_edge():
    time = np.arange(5) * 1e-9
    values = np.array([0, 0.6, 0, 0.6, 1.2])
    assert len(crossings(time, values, 0.6, "fall")) == 0
    assert crossings(time, values, 0.6, "rise") == pytest.approx([3e-9])


def test_time_running_backwards_fails():
    with pytest.raises(MeasError, match="backwards"):
        crossings([0, 2e-9, 1e-9], [0, 1, 0], 0.5, "rise")


# ------------------------------------------------------------------------------
# Sampling and averages
# ------------------------------------------------------------------------------

def test_sample_interpolates_and_stays_inside():
    time = np.array([0, 1, 3]) * 1e-9
    values = np.array([0.0, 1.0, 0.0])
    assert sample(time, values, [0.5e-9, 2e-9]) == pytest.approx([0.5, 0.5])
    with pytest.raises(MeasError, match="outside the run"):
        sample(time, values, [3.1e-9])


def test_square_wave_mean_is_half():
    period = 1 / 5.12e6
    time, idd = square_wave(20, period, 100e-6, np.random.default_rng(1))
    assert mean(time, idd, 2 * period, 18 * period) == pytest.approx(50e-6, rel=1e-12)

    # Window starting mid-period, still whole periods
    start = 3.3 * period
    assert mean(time, idd, start, start + 10 * period) == pytest.approx(50e-6, rel=1e-12)


def test_partial_window_mean_is_exact():
    time = np.array([0, 1, 2, 4]) * 1e-9
    values = np.array([0.0, 2.0, 2.0, 0.0])
    # Area from 0.5 ns to 3 ns is 0.75 + 2 + 1.5 = 4.25 V ns
    assert mean(time, values, 0.5e-9, 3e-9) == pytest.approx(4.25 / 2.5)


def test_empty_window_fails():
    with pytest.raises(MeasError, match="empty"):
        mean([0, 1e-9], [0, 1], 1e-9, 1e-9)
