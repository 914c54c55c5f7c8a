# ==============================================================================
# test_meas_steps.py   Tests of the per-period sampler
# ==============================================================================

import numpy as np
import pytest

from meas import MeasError
from meas.steps import first_step, steps

VDD = 1.2
NS = 1e-9


def integrator_run(periods=4):
    """x1 ramps by 0.1 V in each P2 (100 to 180 ns of a 200 ns period) and holds otherwise."""
    corners_t, clock_v, x1_v = [0.0], [0.0], [0.0]
    for index in range(periods):
        start = index * 200 * NS
        rise, fall = start + 100 * NS, start + 180 * NS
        corners_t += [rise - 0.25 * NS, rise + 0.25 * NS, fall - 0.25 * NS, fall + 0.25 * NS]
        clock_v += [0.0, VDD, VDD, 0.0]
        level = x1_v[-1]
        x1_v += [level, level + 0.01, level + 0.1, level + 0.1]
    time = np.unique(np.concatenate((corners_t, np.arange(0, periods * 200 * NS, 7 * NS))))
    return time, np.interp(time, corners_t, x1_v), np.interp(time, corners_t, clock_v)


def test_samples_before_each_fall():
    time, x1, p2 = integrator_run()
    instants, values = steps(time, x1, p2, VDD)
    assert instants == pytest.approx((np.arange(4) * 200 + 179) * NS)

    # 1 ns before the fall the ramp is 0.75 ns short of its top
    expected = 0.1 * (np.arange(4) + 1) - 0.09 * 0.75 / 79.5
    assert values == pytest.approx(expected, abs=1e-12)


def test_rising_edges_give_other_samples():
    time, x1, p2 = integrator_run()
    _, falls = steps(time, x1, p2, VDD, edge="fall")
    instants, rises = steps(time, x1, p2, VDD, edge="rise")
    assert instants == pytest.approx((np.arange(4) * 200 + 99) * NS)
    assert rises == pytest.approx(0.1 * np.arange(4), abs=1e-12)
    assert np.all(falls - rises > 0.09)


def test_guard_before_start_fails():
    time, x1, p2 = integrator_run()
    with pytest.raises(MeasError, match="outside the run"):
        steps(time, x1, p2, VDD, edge="rise", guard=150 * NS)


def test_clock_without_edges_fails():
    time, x1, _ = integrator_run()
    with pytest.raises(MeasError, match="no fall edge"):
        steps(time, x1, np.zeros_like(time), VDD)


# ------------------------------------------------------------------------------
# First step after reset
# ------------------------------------------------------------------------------

def stepped_run(first, later, count=5):
    """x1 steps by first in the P2 of period 0 and by later in each one after."""
    corners_t, clock_v, x1_v = [0.0], [0.0], [0.0]
    for index in range(count):
        start = index * 200 * NS
        rise, fall = start + 100 * NS, start + 180 * NS
        level = x1_v[-1]
        step = first if index == 0 else later
        corners_t += [rise - 0.25 * NS, rise + 0.25 * NS, rise + 40 * NS, fall + 0.25 * NS]
        clock_v += [0.0, VDD, VDD, 0.0]
        x1_v += [level, level, level + step, level + step]
    corners_t, clock_v, x1_v = map(np.array, (corners_t, clock_v, x1_v))
    time = np.unique(np.concatenate((corners_t, np.arange(0, count * 200 * NS, 3 * NS))))
    clock = np.interp(time, corners_t, clock_v)
    return time, np.interp(time, corners_t, x1_v), clock


@pytest.mark.parametrize("first, expected", [(-0.06, -50.0), (-0.1212, 1.0), (-0.12, 0.0)])
def test_first_step_against_later(first, expected):
    time, x1, p2 = stepped_run(first, -0.12)
    error, deltas = first_step(time, x1, p2, VDD, 5)
    assert error == pytest.approx(expected, abs=1e-6)
    assert deltas[0] == pytest.approx(first, abs=1e-9)
    assert deltas[1:] == pytest.approx(np.full(4, -0.12), abs=1e-9)


def test_first_step_starts_after_the_given_time():
    time, x1, p2 = stepped_run(-0.06, -0.12, count=6)
    error, deltas = first_step(time, x1, p2, VDD, 5, after=150 * NS)
    assert error == pytest.approx(0.0, abs=1e-6)
    assert len(deltas) == 5


def test_first_step_against_later_ones_of_its_sign():
    # alternating steps with an offset: -0.11 and +0.13, the first half lost
    time, x1, p2 = stepped_run(-0.055, 0.0, count=6)
    steps_by_period = [-0.055, 0.13 - 0.055, -0.11, 0.13, -0.11, 0.13]
    levels = np.concatenate(([0.0], np.cumsum(steps_by_period)))
    corners_t = np.ravel([(k * 200 + 120, k * 200 + 140) for k in range(6)]) * NS
    x1 = np.interp(time, corners_t, np.ravel([(levels[k], levels[k + 1]) for k in range(6)]))
    error, deltas = first_step(time, x1, p2, VDD, 6)
    assert deltas[0] == pytest.approx(-0.055, abs=1e-9)
    assert error == pytest.approx(-50.0, abs=1e-6)


def test_first_step_needs_a_later_step_of_its_sign():
    time, x1, p2 = stepped_run(0.12, -0.12)
    with pytest.raises(MeasError, match="no later step"):
        first_step(time, x1, p2, VDD, 5)
    with pytest.raises(MeasError, match="later step"):
        first_step(time, x1, p2, VDD, 1)
    with pytest.raises(MeasError, match="6 needed"):
        first_step(time, x1, p2, VDD, 6)


def offset_run(offset=0.0025, step=-0.12, count=5):
    """One pulse that only sets the offset level, a reset to zero, then steps from that level."""
    corners_t, clock_v, x1_v = [0.0], [0.0], [0.0]
    levels = [offset, 0.0] + [offset + step * (k + 1) for k in range(count)]
    for index, level in enumerate(levels):
        start = index * 200 * NS
        rise, fall = start + 100 * NS, start + 180 * NS
        pulse = index != 1
        corners_t += [rise - 0.25 * NS, rise + 0.25 * NS, rise + 40 * NS, fall + 0.25 * NS]
        clock_v += [0.0, VDD if pulse else 0.0, VDD if pulse else 0.0, 0.0]
        x1_v += [x1_v[-1], x1_v[-1], level, level]
    corners_t, clock_v, x1_v = map(np.array, (corners_t, clock_v, x1_v))
    time = np.unique(np.concatenate((corners_t, np.arange(0, len(levels) * 200 * NS, 3 * NS))))
    return time, np.interp(time, corners_t, x1_v), np.interp(time, corners_t, clock_v)


def test_first_step_from_the_offset_level():
    time, x1, p2 = offset_run()
    error, deltas = first_step(time, x1, p2, VDD, 5, after=300 * NS)
    assert deltas[0] == pytest.approx(0.0025 - 0.12, abs=1e-9)
    assert error == pytest.approx(100 * (0.1175 / 0.12 - 1), abs=1e-6)

    error, deltas = first_step(time, x1, p2, VDD, 5, after=300 * NS, origin_after=50 * NS)
    assert deltas[0] == pytest.approx(-0.12, abs=1e-9)
    assert error == pytest.approx(0.0, abs=1e-6)

    # an offset of the other sign moves the figure the other way
    time, x1, p2 = offset_run(offset=-0.0025)
    error, _ = first_step(time, x1, p2, VDD, 5, after=300 * NS)
    assert error == pytest.approx(100 * (0.1225 / 0.12 - 1), abs=1e-6)


def test_origin_must_precede_the_steps():
    time, x1, p2 = offset_run()
    with pytest.raises(MeasError, match="must come before"):
        first_step(time, x1, p2, VDD, 5, after=300 * NS, origin_after=300 * NS)
    with pytest.raises(MeasError, match="no clock fall between"):
        first_step(time, x1, p2, VDD, 5, after=300 * NS, origin_after=290 * NS)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_line(wrdata_file, meas_command):
    time, x1, p2 = integrator_run()
    wrdata_file("int1.txt", {"time": time, "x1": x1, "p2": p2})
    result = meas_command("steps", "--file", "int1.txt", "--column", "x1", "--clock", "p2")
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == [f"x1_sample_{index}" for index in range(4)]
    assert result.figures["x1_sample_2"] == pytest.approx(0.3 - 0.09 * 0.75 / 79.5, rel=1e-5)

    renamed = meas_command("steps", "--file", "int1.txt", "--column", "x1", "--clock", "p2",
                           "--edge", "rise", "--name", "x1p")
    assert renamed.figures["x1p_sample_3"] == pytest.approx(0.3, rel=1e-6)


def test_command_line_first_step(wrdata_file, meas_command):
    time, x1, p2 = stepped_run(-0.084, -0.12)
    wrdata_file("int1.txt", {"time": time, "x1": x1, "p2": p2})
    result = meas_command("steps", "--file", "int1.txt", "--column", "x1", "--clock", "p2",
                          "--first-of", "5")
    assert result.returncode == 0, result.stderr
    assert result.figures["first_step_error_pct"] == pytest.approx(-30.0, abs=1e-4)
    assert result.figures["x1_step_0"] == pytest.approx(-0.084, abs=1e-7)


def test_command_line_first_step_from_origin(wrdata_file, meas_command):
    time, x1, p2 = offset_run(offset=0.003)
    wrdata_file("int1.txt", {"time": time, "x1": x1, "p2": p2})
    result = meas_command("steps", "--file", "int1.txt", "--column", "x1", "--clock", "p2",
                          "--first-of", "5", "--after-ns", "300", "--origin-after-ns", "50")
    assert result.returncode == 0, result.stderr
    assert result.figures["first_step_error_pct"] == pytest.approx(0.0, abs=1e-4)
    assert result.figures["x1_step_0"] == pytest.approx(-0.12, abs=1e-7)


def test_missing_column_fails(wrdata_file, meas_command):
    time, x1, p2 = integrator_run()
    wrdata_file("int1.txt", {"time": time, "x1": x1, "p2": p2})
    result = meas_command("steps", "--file", "int1.txt", "--column", "x2", "--clock", "p2")
    assert result.returncode != 0 and "no column 'x2'" in result.stderr


def test_missing_file_fails(meas_command):
    result = meas_command("steps", "--file", "absent.txt", "--column", "x1", "--clock", "p2")
    assert result.returncode != 0 and "absent.txt" in result.stderr
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path, meas_command):
    (tmp_path / "int1.txt").write_text(" time x1 p2\n 0 0 0\n 1e-9 0.1 1.2\n 2e-9 0.2\n")
    result = meas_command("steps", "--file", "int1.txt", "--column", "x1", "--clock", "p2")
    assert result.returncode != 0 and "int1.txt:4" in result.stderr
    assert result.stdout == ""
