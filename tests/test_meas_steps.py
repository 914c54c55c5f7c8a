# ==============================================================================
# test_meas_steps.py   Tests of the per-period sampler
# ==============================================================================

import numpy as np
import pytest

from meas import MeasError
from meas.steps import steps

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
