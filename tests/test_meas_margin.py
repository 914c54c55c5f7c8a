# ==============================================================================
# test_meas_margin.py   Tests of the phase-margin measurement
# ==============================================================================

import math

import numpy as np
import pytest

from meas import MeasError
from meas.margin import phase_margin

FREQUENCY = np.logspace(3, 10, 141)


def poles(gain, *corners):
    """Loop gain with real poles, unity crossing and exact phase margin."""
    def magnitude(f):
        return gain / math.prod(math.hypot(1, f / corner) for corner in corners)

    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    unity = math.sqrt(low * high)
    margin = 180 - sum(math.degrees(math.atan(unity / corner)) for corner in corners)

    loop_gain = np.full(len(FREQUENCY), gain, dtype=complex)
    for corner in corners:
        loop_gain /= 1 + 1j * FREQUENCY / corner
    return loop_gain, unity, margin


def write_loop(wrdata_file, name, loop_gain, frequency=FREQUENCY):
    return wrdata_file(name, {"frequency": frequency, "lg": loop_gain})


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_two_pole_loop():
    loop_gain, unity, margin = poles(1000, 1e5, 200e6)
    assert 55 < margin < 75
    measured_unity, measured_margin = phase_margin(FREQUENCY, loop_gain)
    assert measured_unity == pytest.approx(unity, rel=0.01)
    assert measured_margin == pytest.approx(margin, abs=0.3)


def test_unstable_loop_is_negative():
    # Three poles take the phase past -180 before unity, so unwrapping matters
    loop_gain, unity, margin = poles(1000, 1e5, 1e6, 3e6)
    assert margin < -20
    measured_unity, measured_margin = phase_margin(FREQUENCY, loop_gain)
    assert measured_unity == pytest.approx(unity, rel=0.01)
    assert measured_margin == pytest.approx(margin, abs=0.5)


def test_lowest_crossing_is_taken():
    # A resonance lifts |T| back above unity after the first crossing
    loop_gain, unity, _ = poles(1000, 1e5, 200e6)
    loop_gain = loop_gain * np.where(FREQUENCY > 5 * unity, 50, 1)
    assert phase_margin(FREQUENCY, loop_gain)[0] == pytest.approx(unity, rel=0.01)


def test_inverted_loop_fails():
    loop_gain, _, _ = poles(1000, 1e5, 200e6)
    with pytest.raises(MeasError, match="not positive"):
        phase_margin(FREQUENCY, -loop_gain)


def test_loop_below_unity_fails():
    loop_gain, _, _ = poles(0.8, 1e5, 200e6)
    with pytest.raises(MeasError, match="below unity from the start"):
        phase_margin(FREQUENCY, loop_gain)


def test_loop_without_crossing_fails():
    loop_gain, _, _ = poles(1e9, 1e3, 1e9)
    with pytest.raises(MeasError, match="stays above unity"):
        phase_margin(FREQUENCY, loop_gain)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.fixture
def loops(wrdata_file):
    cases = {
        "lg_dm_wide": poles(1000, 1e5, 200e6),
        "lg_dm_low": poles(1000, 1e5, 60e6),
        "lg_cm_wide": poles(300, 1e5, 20e6),
        "lg_cm_low": poles(300, 1e5, 50e6),
    }
    for name, (loop_gain, _, _) in cases.items():
        write_loop(wrdata_file, f"{name}.txt", loop_gain)
    return {name: (unity, margin) for name, (_, unity, margin) in cases.items()}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_file_in_either_order(loops, meas_command, order):
    dm = ["lg_dm_wide.txt", "lg_dm_low.txt"][::order]
    cm = ["lg_cm_wide.txt", "lg_cm_low.txt"][::order]
    result = meas_command("margin", "--dm", *dm, "--cm", *cm)
    assert result.returncode == 0, result.stderr
    figures = result.figures

    assert loops["lg_dm_low"][1] < loops["lg_dm_wide"][1] - 10
    assert loops["lg_cm_wide"][1] < loops["lg_cm_low"][1] - 10
    assert figures["pm_dm_deg"] == pytest.approx(loops["lg_dm_low"][1], abs=0.3)
    assert figures["pm_cm_deg"] == pytest.approx(loops["lg_cm_wide"][1], abs=0.3)
    for name, (unity, margin) in loops.items():
        assert figures[f"pm_{name}_deg"] == pytest.approx(margin, abs=0.3)
        assert figures[f"ugf_{name}_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert len(figures) == 10


def test_patterns_expand_in_run_folder(loops, meas_command):
    result = meas_command("margin", "--dm", "lg_dm_*.txt", "--cm", "lg_cm_w*.txt")
    assert result.returncode == 0, result.stderr
    assert sorted(result.figures) == sorted([
        "pm_dm_deg", "pm_cm_deg", "pm_lg_dm_low_deg", "ugf_lg_dm_low_mhz",
        "pm_lg_dm_wide_deg", "ugf_lg_dm_wide_mhz", "pm_lg_cm_wide_deg", "ugf_lg_cm_wide_mhz"])


def test_pattern_without_match_fails(loops, meas_command):
    result = meas_command("margin", "--dm", "lg_dm_*.txt", "--cm", "lg_cx_*.txt")
    assert result.returncode != 0 and "lg_cx_*.txt" in result.stderr
    assert result.stdout == ""


def test_same_file_twice_fails(loops, meas_command):
    result = meas_command("margin", "--dm", "lg_dm_wide.txt", "--cm", "lg_*_wide.txt")
    assert result.returncode != 0 and "same figure names" in result.stderr


def test_missing_file_fails(loops, meas_command):
    result = meas_command("margin", "--dm", "lg_dm_wide.txt", "absent.txt", "--cm", "lg_cm_low.txt")
    assert result.returncode != 0 and "absent.txt" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    (" frequency       lg              lg             \n", "no data"),
    (" frequency lg lg\n 1e3 10 0\n 1e4 5 -1 2\n", ":3: 4 fields"),
    (" frequency lg\n 1e3 10\n 1e4 0.1\n", "'lg' is real"),
    (" time lg lg\n 1e3 10 0\n 1e4 0.1 -1\n", "AC result"),
    (" frequency lg lg\n 1e4 10 0\n 1e3 0.1 -1\n", "rising"),
])
def test_garbled_file_fails(tmp_path, loops, meas_command, text, message):
    (tmp_path / "lg_cm_bad.txt").write_text(text)
    result = meas_command("margin", "--dm", "lg_dm_wide.txt", "--cm", "lg_cm_low.txt", "lg_cm_bad.txt")
    assert result.returncode != 0 and message in result.stderr
    assert result.stdout == ""
