# ==============================================================================
# test_meas_leak.py   Tests of the integrator leak fit
# ==============================================================================

import numpy as np
import pytest

from meas import MeasError
from meas.leak import leak_fit, period_levels

VDD = 1.2
NS = 1e-9

# Hold pattern of int1_hold: up to about +0.53 V and down to -0.53 V, with
# hold pairs of opposite 0.12 V steps at zero and at both levels, each pair
# one step after the move to its level
SCHEDULE = [-0.12, 0.12, -0.12, 0.12, -0.12, 0.12, -0.12,
            0.531, 0.12, -0.12, 0.12, -0.12, -0.47, -0.47,
            0.12, -0.12, 0.12, -0.12]
PAIRS = [2, 4, 9, 10, 15, 16]


def integrate(schedule, leak, offset=0.0):
    levels = [0.0]
    for step in schedule:
        levels.append(levels[-1] + step + offset - leak * levels[-1])
    return np.array(levels)


def clocked_run(levels, period=200 * NS):
    """X1 moves to each level in its own P2 (100 to 180 ns of each period) and holds."""
    corners_t, clock_v, x1_v = [0.0], [0.0], [levels[0]]
    for index, level in enumerate(levels[1:]):
        start = index * period
        rise, fall = start + 100 * NS, start + 180 * NS
        corners_t += [rise - 0.25 * NS, rise + 0.25 * NS, rise + 40 * NS, fall + 0.25 * NS]
        clock_v += [0.0, VDD, VDD, 0.0]
        x1_v += [x1_v[-1], x1_v[-1], level, level]
    corners_t, clock_v, x1_v = map(np.array, (corners_t, clock_v, x1_v))
    time = np.unique(np.concatenate((corners_t, np.arange(0, len(levels) * period, 3 * NS))))
    return time, np.interp(time, corners_t, x1_v), np.interp(time, corners_t, clock_v)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("leak, offset", [(0.004, 0.0), (0.0015, 0.8e-3), (-0.002, -0.5e-3)])
def test_leak_of_a_step_series(leak, offset):
    levels = integrate(SCHEDULE, leak, offset)
    found, residual, held, nets = leak_fit(levels, PAIRS)
    assert found == pytest.approx(leak, rel=1e-6, abs=1e-9)
    assert residual < 1e-9
    assert np.ptp(held) > 0.8
    assert nets == pytest.approx(offset - leak * held, abs=1e-12)


def test_decay_is_positive_on_both_sides():
    # the level decays toward zero, by 2 mV per period at +/-0.5 V
    levels = np.array([0.38, 0.5, 0.38, 0.496, 0.376, 0.06, -0.06, 0.06, -0.06, -0.38, -0.5, -0.38, -0.496])
    found, _, held, nets = leak_fit(levels, [1, 6, 10])
    assert held == pytest.approx([0.44, 0.0, -0.44])
    assert nets == pytest.approx([-0.002, 0.0, 0.002])
    assert found == pytest.approx(0.002 / 0.44, rel=1e-9)


def test_residual_of_an_outlying_pair():
    # +/-L and zero, one pair each, the zero pair 1.5 mV off the line
    levels = np.array([0.34, 0.46, 0.34, 0.46, 0.06, -0.06, 0.06, -0.06, 0.063, -0.46, -0.34, -0.46, -0.34])
    found, residual, _, nets = leak_fit(levels, [1, 6, 10])
    assert nets == pytest.approx([0.0, 0.0015, 0.0])
    assert found == pytest.approx(0.0, abs=1e-12)
    assert residual == pytest.approx(2 / 3 * 0.0015, rel=1e-9)


def test_levels_from_the_waveform():
    levels = integrate(SCHEDULE, 0.003)
    time, x1, p2 = clocked_run(levels)
    assert period_levels(time, x1, p2, VDD) == pytest.approx(levels, abs=1e-12)
    later = period_levels(time, x1, p2, VDD, after=450 * NS)
    assert later == pytest.approx(levels[2:], abs=1e-12)


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

def test_pair_that_moves_the_level_fails():
    levels = integrate(SCHEDULE, 0.003)
    with pytest.raises(MeasError, match="steps 6 and 7"):
        leak_fit(levels, [2, 4, 6])
    with pytest.raises(MeasError, match="steps 12 and 13"):
        leak_fit(levels, [2, 9, 12])


def test_pair_right_after_a_move_fails():
    levels = integrate(SCHEDULE, 0.003)
    with pytest.raises(MeasError, match="follows a step of 0.53"):
        leak_fit(levels, [2, 4, 8])
    with pytest.raises(MeasError, match="follows a step of -0.4"):
        leak_fit(levels, [2, 9, 14])
    with pytest.raises(MeasError, match="steps -1 to 1"):
        leak_fit(levels, [0, 2, 9])


def test_too_few_or_wrong_pairs_fail():
    levels = integrate(SCHEDULE, 0.003)
    with pytest.raises(MeasError, match="at least 3"):
        leak_fit(levels, [2, 9])
    with pytest.raises(MeasError, match="repeat"):
        leak_fit(levels, [2, 9, 9])
    with pytest.raises(MeasError, match="the run has 18"):
        leak_fit(levels, [2, 9, 17])


def test_pairs_at_one_level_fail():
    levels = integrate(SCHEDULE, 0.003)
    with pytest.raises(MeasError, match="span"):
        leak_fit(levels, [2, 4, 3])


def test_clock_without_edges_fails():
    time, x1, _ = clocked_run(integrate(SCHEDULE, 0.003))
    with pytest.raises(MeasError, match="no rise edge"):
        period_levels(time, x1, np.zeros_like(time), VDD)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def hold_file(wrdata_file, leak=0.003):
    time, x1, p2 = clocked_run(integrate(SCHEDULE, leak, 0.4e-3))
    wrdata_file("hold.txt", {"time": time, "x1": x1, "p2": p2})


def test_command_line(wrdata_file, meas_command):
    hold_file(wrdata_file)
    result = meas_command("leak", "--file", "hold.txt", "--column", "x1", "--clock", "p2",
                          "--pairs", "2,4,9,10,15,16")
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["leak1_per_period", "leak1_fit_residual_mv"]
    assert result.figures["leak1_per_period"] == pytest.approx(0.003, rel=1e-4)
    assert result.figures["leak1_fit_residual_mv"] == pytest.approx(0.0, abs=1e-6)


def test_command_line_schedule_mismatch_fails(wrdata_file, meas_command):
    hold_file(wrdata_file)
    result = meas_command("leak", "--file", "hold.txt", "--column", "x1", "--clock", "p2",
                          "--pairs", "2,4,6")
    assert result.returncode != 0 and "do not hold" in result.stderr
    assert result.stdout == ""


def test_command_line_bad_pairs_fail(wrdata_file, meas_command):
    hold_file(wrdata_file)
    result = meas_command("leak", "--file", "hold.txt", "--column", "x1", "--clock", "p2",
                          "--pairs", "2;4;8")
    assert result.returncode != 0 and "--pairs" in result.stderr
    assert result.stdout == ""


def test_missing_column_fails(wrdata_file, meas_command):
    hold_file(wrdata_file)
    result = meas_command("leak", "--file", "hold.txt", "--column", "x2", "--clock", "p2",
                          "--pairs", "2,4,9")
    assert result.returncode != 0 and "no column 'x2'" in result.stderr
    assert result.stdout == ""


def test_missing_file_fails(meas_command):
    result = meas_command("leak", "--file", "absent.txt", "--column", "x1", "--clock", "p2",
                          "--pairs", "2,4,8")
    assert result.returncode != 0 and "absent.txt" in result.stderr
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path, meas_command):
    (tmp_path / "hold.txt").write_text(" time x1 p2\n 0 0 0\n 1e-9 0.1 1.2\n 2e-9 0.2 x\n")
    result = meas_command("leak", "--file", "hold.txt", "--column", "x1", "--clock", "p2",
                          "--pairs", "2,4,8")
    assert result.returncode != 0 and "hold.txt:4" in result.stderr
    assert result.stdout == ""
