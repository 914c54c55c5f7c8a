# ==============================================================================
# test_meas_reset.py   Tests of the summer reset reading
# ==============================================================================

import numpy as np
import pytest

from meas import MeasError
from meas.reset import resets, window_figures

VDD = 1.2
NS = 1e-9
TAU = 20 * NS


def summer_run(levels, tau=TAU):
    """QP - QN of a summer whose reset runs from 110 to 190 ns of each 200 ns period.

    Each period collects levels[k] on top of what the last reset left, and
    the reset decays it with time constant tau.
    """
    time = np.arange(0, len(levels) * 200 * NS, 0.25 * NS)
    value = np.zeros_like(time)
    left = 0.0
    for index, level in enumerate(levels):
        start = index * 200 * NS
        held = left + level
        collect = (time >= start) & (time < start + 110 * NS)
        value[collect] = left + level * np.clip((time[collect] - start) / (50 * NS), 0, 1)
        during = (time >= start + 110 * NS) & (time < start + 190 * NS)
        value[during] = held * np.exp(-(time[during] - start - 110 * NS) / tau)
        left = held * np.exp(-80 * NS / tau)
        after = (time >= start + 190 * NS) & (time < start + 200 * NS)
        value[after] = left
    edges = np.ravel([(k * 200 + 109.9, k * 200 + 110.1, k * 200 + 189.9, k * 200 + 190.1)
                      for k in range(len(levels))]) * NS
    reset = np.interp(time, edges, np.tile([0.0, VDD, VDD, 0.0], len(levels)))
    return time, value, reset


def test_start_and_end_of_each_reset():
    levels = [0.2, -0.1, 0.05]
    time, value, reset = summer_run(levels)
    begin, end = resets(time, value, reset, VDD, 0, 600 * NS)
    kept = np.exp(-80 * NS / TAU)
    held = [0.2, 0.2 * kept - 0.1]
    held.append(held[1] * kept + 0.05)
    assert begin == pytest.approx(held, abs=1e-4)

    # read 0.5 ns before the fall, so half a nanosecond of decay is still to come
    assert end == pytest.approx(np.array(held) * np.exp(-79.5 * NS / TAU), abs=1e-5)


def test_ending_edge_is_the_fall():
    # reading at the rise would give the held value, a hundred times the residual
    time, value, reset = summer_run([0.2])
    begin, end = resets(time, value, reset, VDD, 0, 200 * NS)
    assert end[0] == pytest.approx(0.2 * np.exp(-79.5 * NS / TAU), rel=1e-3)
    assert begin[0] / end[0] > 40


def test_slower_reset_leaves_more():
    time, value, reset = summer_run([0.2], tau=2 * TAU)
    _, slow = resets(time, value, reset, VDD, 0, 200 * NS)
    time, value, reset = summer_run([0.2])
    _, fast = resets(time, value, reset, VDD, 0, 200 * NS)
    assert slow[0] / fast[0] == pytest.approx(np.exp(79.5 * NS / (2 * TAU)), rel=1e-3)


def test_window_keeps_its_resets():
    time, value, reset = summer_run([0.2, -0.1, 0.05, 0.3])
    _, end = resets(time, value, reset, VDD, 250 * NS, 600 * NS)
    assert len(end) == 2
    with pytest.raises(MeasError, match="does not fall"):
        resets(time, value, reset, VDD, 800 * NS, 900 * NS)
    with pytest.raises(MeasError, match="is empty"):
        resets(time, value, reset, VDD, 600 * NS, 250 * NS)


@pytest.mark.parametrize("levels", [[0.05, -0.2], [-0.2, 0.05]])
def test_largest_of_either_sign_in_either_order(levels):
    time, value, reset = summer_run(levels, tau=60 * NS)
    begin, end = resets(time, value, reset, VDD, 0, 400 * NS)
    figures = dict(window_figures("wide", begin, end))
    assert figures["reset_start_wide_mv"] == pytest.approx(1e3 * np.max(np.abs(begin)))
    assert figures["reset_end_wide_mv"] == pytest.approx(1e3 * np.max(np.abs(end)))
    assert figures["reset_start_wide_mv"] > 150
    assert figures["reset_ratio_wide_pct"] == pytest.approx(
        100 * np.max(np.abs(end)) / np.max(np.abs(begin)))


def test_nothing_to_reset_fails():
    with pytest.raises(MeasError, match="starts from zero"):
        window_figures("low", np.zeros(3), np.zeros(3))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_line(wrdata_file, meas_command):
    time, value, reset = summer_run([0.2, -0.1, 0.05, 0.25, -0.2, 0.1])
    wrdata_file("summer_reset.txt", {"time": time, "vq": value, "sr": reset})
    result = meas_command("reset", "--window", "wide:0:600", "--window", "low:600:1200", "--periods", "3")
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["reset_start_wide_mv", "reset_end_wide_mv", "reset_ratio_wide_pct",
                                    "reset_start_low_mv", "reset_end_low_mv", "reset_ratio_low_pct"]
    assert result.figures["reset_start_wide_mv"] == pytest.approx(200, abs=0.1)
    _, end = resets(time, value, reset, VDD, 600 * NS, 1200 * NS)
    assert result.figures["reset_end_low_mv"] == pytest.approx(1e3 * np.max(np.abs(end)), rel=1e-5)
    assert result.figures["reset_end_low_mv"] == pytest.approx(
        result.figures["reset_start_low_mv"] * np.exp(-79.5 * NS / TAU), rel=1e-3)


def test_wrong_count_fails(wrdata_file, meas_command):
    time, value, reset = summer_run([0.2, -0.1, 0.05])
    wrdata_file("summer_reset.txt", {"time": time, "vq": value, "sr": reset})
    result = meas_command("reset", "--window", "wide:0:600", "--periods", "4")
    assert result.returncode != 0 and "3 resets end in the window, 4 expected" in result.stderr


@pytest.mark.parametrize("window", ["wide:0", "wide:a:600", "9x:0:600"])
def test_garbled_window_fails(wrdata_file, meas_command, window):
    time, value, reset = summer_run([0.2])
    wrdata_file("summer_reset.txt", {"time": time, "vq": value, "sr": reset})
    result = meas_command("reset", "--window", window, "--periods", "1")
    assert result.returncode != 0 and "is not NAME:START_NS:STOP_NS" in result.stderr


def test_missing_file_or_column_fails(wrdata_file, meas_command):
    result = meas_command("reset", "--window", "wide:0:600", "--periods", "3")
    assert result.returncode != 0 and "cannot read" in result.stderr
    time, value, reset = summer_run([0.2])
    wrdata_file("summer_reset.txt", {"time": time, "vq": value})
    result = meas_command("reset", "--window", "wide:0:200", "--periods", "1")
    assert result.returncode != 0 and "no column 'sr'" in result.stderr


def test_garbled_file_fails(tmp_path, meas_command):
    (tmp_path / "summer_reset.txt").write_text(" time vq sr\n 0 0.1 nonsense\n")
    result = meas_command("reset", "--window", "wide:0:600", "--periods", "1")
    assert result.returncode != 0 and "not a number" in result.stderr


def test_command_line_prefix_and_columns(wrdata_file, meas_command):
    time, value, reset = summer_run([0.3, -0.2])
    _, plate, pk2 = summer_run([0.1, 0.05], tau=2 * TAU)
    wrdata_file("summer_reset.txt", {"time": time, "vq": value, "sr": reset, "b0": plate, "pk2": pk2})
    result = meas_command("reset", "--prefix", "plate", "--value", "b0", "--reset", "pk2",
                          "--window", "wide:0:400", "--periods", "2")
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["plate_start_wide_mv", "plate_end_wide_mv", "plate_ratio_wide_pct"]
    assert result.figures["plate_start_wide_mv"] == pytest.approx(100, abs=0.1)
    assert result.figures["plate_ratio_wide_pct"] == pytest.approx(
        100 * np.exp(-79.5 * NS / (2 * TAU)), rel=1e-3)

    garbled = meas_command("reset", "--prefix", "1plate", "--window", "wide:0:400", "--periods", "2")
    assert garbled.returncode != 0 and "cannot start a figure name" in garbled.stderr
