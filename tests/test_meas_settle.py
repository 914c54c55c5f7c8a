# ==============================================================================
# test_meas_settle.py   Tests of the settling-time measurement
# ==============================================================================

import math

import numpy as np
import pytest

from meas import MeasError
from meas.settle import settling

VDD = 1.2
NS = 1e-9


def clock(time, pulses):
    """Logic waveform high between each (rise, fall) pair, 0.5 ns edges."""
    corners_t, corners_v = [0.0], [0.0]
    for rise, fall in pulses:
        corners_t += [rise - 0.25 * NS, rise + 0.25 * NS, fall - 0.25 * NS, fall + 0.25 * NS]
        corners_v += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners_t, corners_v)


def grid(stop, rng, edges, points=3000):
    """Uneven grid holding the clock corners, as the simulator's breakpoints do."""
    corners = [edge + offset for edge in edges for offset in (-0.25 * NS, 0, 0.25 * NS)]
    return np.unique(np.concatenate(([0.0, stop], corners, rng.uniform(0, stop, points))))


def exponential(time, start, tau, step, initial=0.0):
    elapsed = np.clip(time - start, 0, None)
    return initial + step * (1 - np.exp(-elapsed / tau))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("step", [0.3, -0.45])
def test_first_order_settling(step):
    tau = 5 * NS
    time = grid(200 * NS, np.random.default_rng(2), [10 * NS, 110 * NS])
    vout = exponential(time, 10 * NS, tau, step, initial=0.1)
    p2 = clock(time, [(10 * NS, 110 * NS)])

    duration, measured_step = settling(time, vout, p2, VDD)
    assert duration == pytest.approx(tau * math.log(1000), rel=0.01)
    assert measured_step == pytest.approx(step, rel=1e-6)


def test_tolerance_sets_the_band():
    tau = 5 * NS
    time = grid(200 * NS, np.random.default_rng(3), [10 * NS, 110 * NS])
    vout = exponential(time, 10 * NS, tau, 0.3)
    p2 = clock(time, [(10 * NS, 110 * NS)])
    duration, _ = settling(time, vout, p2, VDD, tolerance=1e-2)
    assert duration == pytest.approx(tau * math.log(100), rel=0.01)


def test_later_phase_is_chosen():
    time = grid(400 * NS, np.random.default_rng(4), [10 * NS, 110 * NS, 210 * NS, 310 * NS], 6000)
    p2 = clock(time, [(10 * NS, 110 * NS), (210 * NS, 310 * NS)])
    vout = exponential(time, 10 * NS, 4 * NS, 0.3) + exponential(time, 210 * NS, 8 * NS, -0.3)

    first, _ = settling(time, vout, p2, VDD)
    second, step = settling(time, vout, p2, VDD, after=150 * NS)
    assert first == pytest.approx(4 * NS * math.log(1000), rel=0.01)
    assert second == pytest.approx(8 * NS * math.log(1000), rel=0.01)
    assert step == pytest.approx(-0.3, rel=1e-5)


def test_last_excursion_counts():
    # In the band from 20 ns, out of it again between 60 and 70 ns
    time = np.array([0, 10, 20, 60, 61, 69, 70, 100, 120]) * NS
    vout = np.array([0, 0, 1, 1, 1.01, 1.01, 1, 1, 1])
    p2 = clock(time, [(10 * NS, 110 * NS)])
    duration, _ = settling(time, vout, p2, VDD)
    assert duration == pytest.approx(69.9 * NS - 10 * NS)


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

def test_ramp_never_settles():
    time = np.arange(0, 121, 5) * NS
    vout = np.clip(time - 10 * NS, 0, None) / (100 * NS)
    p2 = clock(time, [(10 * NS, 110 * NS)])
    with pytest.raises(MeasError, match="never enters"):
        settling(time, vout, p2, VDD)


def test_zero_step_fails():
    time = np.linspace(0, 120 * NS, 200)
    p2 = clock(time, [(10 * NS, 110 * NS)])
    with pytest.raises(MeasError, match="step"):
        settling(time, np.full_like(time, 0.6), p2, VDD)


def test_missing_edges_fail():
    time = np.linspace(0, 120 * NS, 200)
    vout = exponential(time, 10 * NS, 5 * NS, 0.3)
    with pytest.raises(MeasError, match="no rising edge"):
        settling(time, vout, clock(time, [(10 * NS, 110 * NS)]), VDD, after=20 * NS)
    with pytest.raises(MeasError, match="does not fall"):
        settling(time, vout, clock(time, [(10 * NS, 130 * NS)]), VDD)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_line(wrdata_file, meas_command):
    time = grid(200 * NS, np.random.default_rng(5), [10 * NS, 110 * NS])
    wrdata_file("settle.txt", {
        "time": time,
        "vout": exponential(time, 10 * NS, 5 * NS, 0.3),
        "p2": clock(time, [(10 * NS, 110 * NS)]),
    })
    result = meas_command("settle")
    assert result.returncode == 0, result.stderr
    assert result.figures["t_settle_ns"] == pytest.approx(5 * math.log(1000), rel=0.01)
    assert result.figures["step_v"] == pytest.approx(0.3, rel=1e-6)


def test_missing_file_fails(meas_command):
    result = meas_command("settle", "--file", "absent.txt")
    assert result.returncode != 0 and "absent.txt" in result.stderr
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path, meas_command):
    (tmp_path / "settle.txt").write_text(" time vout p2\n 0 0 0\n 1e-9 nan 0\n")
    result = meas_command("settle")
    assert result.returncode != 0 and "settle.txt:3" in result.stderr
    assert result.stdout == ""
