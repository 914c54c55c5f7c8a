# ==============================================================================
# test_meas_excursion.py   Tests of the excursion settling and its fit
# ==============================================================================

import numpy as np
import pytest

from meas import MeasError
from meas.excursion import effective_slew, envelope, fit_group, largest, phases

VDD = 1.2
NS = 1e-9
PERIOD = 195.3 * NS
HIGH = 90 * NS


def model_wave(time, rise, target, slew, tau, delay):
    """The loop model's P2 from zero: slew at a fixed rate, then settle with tau."""
    elapsed = np.clip(time - rise - delay, 0, None)
    size = abs(target)
    t_slew = max(size / slew - tau, 0.0)
    ramp = np.minimum(slew * elapsed, size - slew * tau)
    tail = size - slew * tau * np.exp(-(elapsed - t_slew) / tau)
    return np.sign(target) * np.where(elapsed < t_slew, ramp, tail)


def record(targets, slew, tau, delay=2 * NS):
    time = np.arange(0, (len(targets) + 1) * PERIOD, 0.05 * NS)
    vout = np.zeros_like(time)
    p2 = np.zeros_like(time)
    for number, target in enumerate(targets):
        rise = (number + 0.5) * PERIOD
        inside = (time >= rise) & (time < rise + HIGH)
        vout[inside] = model_wave(time[inside], rise, target, slew, tau, delay)
        after = (time >= rise + HIGH) & (time < (number + 1.5) * PERIOD)
        vout[after] = 0.0
        p2[inside] = VDD
    return time, vout, p2


def test_each_phase_is_timed_from_its_own_rise():
    time, vout, p2 = record([0.57, -0.51, 0.2], 0.012 / NS, 5 * NS)
    found = phases(time, vout, p2, VDD, 0.0, 3)
    assert [phase["excursion"] for phase in found] == pytest.approx([0.57, -0.51, 0.2], rel=1e-3)
    # slewing to within slew * tau, then ln(slew tau / 1e-3 E) time constants
    for phase, size in zip(found, (0.57, 0.51, 0.2)):
        expected = 2 * NS + size / (0.012 / NS) - 5 * NS + 5 * NS * np.log(0.06 / (1e-3 * size))
        assert phase["t_settle"] == pytest.approx(expected, rel=0.01)


def test_fit_recovers_the_model_parameters():
    slew, tau = 0.012 / NS, 5 * NS
    time, vout, p2 = record([0.57, 0.54, -0.51], slew, tau)
    fit = envelope(phases(time, vout, p2, VDD, 0.0, 3))
    assert fit["tau"] == pytest.approx(tau, rel=0.03)
    assert fit["slew"] == pytest.approx(slew, rel=0.03)


def test_effective_slew_inverts_the_model_time():
    size, tau = 0.5, 6 * NS
    for slew in (0.008 / NS, 0.02 / NS):
        duration = size / slew - tau + tau * np.log(slew * tau / (1e-3 * size))
        assert effective_slew(duration, -size, tau) == pytest.approx(slew, rel=1e-6)
    # settled within the linear part: no slew limit
    assert effective_slew(5 * tau, size, tau) > 1e9


@pytest.mark.parametrize("order", [1, -1])
def test_envelope_takes_the_slowest_in_either_order(order):
    fast = {"tau": 5 * NS, "slew": 0.05 / NS, "window": 90 * NS, "start": 1 * NS,
            "t_settle": 40 * NS, "excursion": 0.5}
    slow = {"tau": 7 * NS, "slew": 0.01 / NS, "window": 80 * NS, "start": 11 * NS,
            "t_settle": 88 * NS, "excursion": 0.55}
    fit = envelope([fast, slow][::order])
    assert fit["tau"] == 7 * NS
    assert fit["window"] == 80 * NS
    assert fit["slew"] <= 0.01 / NS
    assert largest([fast, slow][::order]) is slow


def test_too_few_phases_fail():
    time, vout, p2 = record([0.3, 0.3], 0.01 / NS, 7 * NS)
    with pytest.raises(MeasError):
        phases(time, vout, p2, VDD, 0.0, 3)


@pytest.mark.parametrize("text", ["wide", "wide:", "wide:1,x", "wide:0,2", "wide:2,2", "1x:1", "wide:8"])
def test_bad_fit_groups_fail(text):
    with pytest.raises(MeasError):
        fit_group(text, 7)


def test_fit_group_reads_its_phases():
    assert fit_group("low:3,6", 7) == ("low", [3, 6])
