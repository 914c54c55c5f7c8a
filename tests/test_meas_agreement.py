# ==============================================================================
# test_meas_agreement.py   Tests of the per-period record and comparison
# ==============================================================================

import numpy as np
import pytest

from meas import MeasError
from meas.agreement import periods, recovery, rms_error_pct, segments
from meas.wrdata import Table

VDD = 1.2
PERIOD = 100e-9
COUNT = 6


def record(decisions, inputs, x1_levels, x2_levels):
    """A synthetic run: P1E high in the first 40 ns of each period, P2 from 50 to 95 ns.

    DOUT takes decision n 5 ns after the fall of P1E in period n, so the
    next fall reads it. X1 holds level n from 90 ns of period n to 90 ns of the
    next, so its value 1 ns before P2 falls is level n. X2 takes level n 20 ns
    into period n, ahead of the fall of P1E.
    """
    time = np.arange(0, COUNT * PERIOD, 0.5e-9)
    phase = np.mod(time, PERIOD)
    index = np.floor(time / PERIOD).astype(int)
    p1e = np.where(phase < 40e-9, VDD, 0.0)
    p2 = np.where((phase > 50e-9) & (phase < 95e-9), VDD, 0.0)
    held = np.where(phase < 45e-9, index - 1, index)
    dout = np.where(held >= 0, VDD * np.asarray(decisions)[np.clip(held, 0, None)], 0.0)
    uin = np.asarray(inputs)[index]
    x1_index = np.where(phase < 90e-9, index - 1, index)
    x1 = np.where(x1_index >= 0, np.asarray(x1_levels)[np.clip(x1_index, 0, None)], 0.0)
    x2_index = np.where(phase < 20e-9, index - 1, index)
    x2 = np.where(x2_index >= 0, np.asarray(x2_levels)[np.clip(x2_index, 0, None)], 0.0)
    columns = {"time": time, "p1e": p1e, "p2": p2, "dout": dout, "uin": uin, "x1": x1, "x2": x2}
    return Table("synthetic", list(columns), columns)


def test_each_period_lines_up():
    decisions = [1, 0, 0, 1, 1, 0]
    inputs = [0.1, -0.2, 0.3, -0.4, 0.5, -0.6]
    x1_levels = [0.01, 0.02, 0.03, 0.04, 0.05, 0.06]
    x2_levels = [-0.1, -0.2, -0.3, -0.4, -0.5, -0.6]
    u, y, x1, x2 = periods(record(decisions, inputs, x1_levels, x2_levels), VDD)
    assert len(u) == COUNT - 1
    assert np.allclose(u, inputs[:COUNT - 1])
    assert list(y) == decisions[:COUNT - 1]
    assert np.allclose(x1, x1_levels[:COUNT - 1])
    assert np.allclose(x2, x2_levels[:COUNT - 1])


def test_a_period_without_p2_fails():
    table = record([1] * COUNT, [0.0] * COUNT, [0.0] * COUNT, [0.0] * COUNT)
    p2 = table.columns["p2"].copy()
    p2[(table.columns["time"] > 2 * PERIOD) & (table.columns["time"] < 3 * PERIOD)] = 0.0
    table.columns["p2"] = p2
    with pytest.raises(MeasError):
        periods(table, VDD)


def test_a_missing_column_fails():
    table = record([1] * COUNT, [0.0] * COUNT, [0.0] * COUNT, [0.0] * COUNT)
    del table.columns["x1"]
    with pytest.raises(MeasError):
        periods(table, VDD)


def test_segments_find_the_overload():
    inputs = np.full(40, 0.3)
    inputs[10:25] = 0.72
    normal, overload, after = segments(inputs, 0.6)
    assert (normal, overload, after) == (slice(0, 10), slice(10, 25), slice(25, 40))


@pytest.mark.parametrize("span", [None, (2, 10), (10, 36)])
def test_segments_fail_without_room(span):
    inputs = np.full(40, 0.3)
    if span:
        inputs[span[0]:span[1]] = 0.72
    with pytest.raises(MeasError):
        segments(inputs, 0.6)


def test_segments_fail_on_a_split_overload():
    inputs = np.full(40, 0.3)
    inputs[10:15] = 0.72
    inputs[17:20] = 0.72
    with pytest.raises(MeasError):
        segments(inputs, 0.6)


def test_rms_error_known_answer():
    circuit = np.linspace(-0.3, 0.3, 50)
    assert rms_error_pct(circuit + 0.006, circuit, 0.6) == pytest.approx(1.0)
    alternating = np.where(np.arange(50) % 2, 0.012, -0.012)
    assert rms_error_pct(circuit + alternating, circuit, 0.6) == pytest.approx(2.0)


@pytest.mark.parametrize("model, circuit", [([], []), ([0.1, 0.2], [0.1]), ([0.1, np.nan], [0.1, 0.2])])
def test_rms_error_of_bad_records_fails(model, circuit):
    with pytest.raises(MeasError):
        rms_error_pct(model, circuit, 0.6)


def test_recovery_counts_periods_until_a_decision_against_the_overload():
    inputs = np.array([0.3] * 4 + [0.72] * 4 + [0.3] * 8)
    decisions = np.array([1, 0, 1, 0] + [1] * 4 + [1, 1, 1, 0, 1, 0, 1, 1])
    assert recovery(decisions, inputs, slice(4, 8), slice(8, 16)) == 3
    negative = -inputs
    flipped = 1 - decisions
    assert recovery(flipped, negative, slice(4, 8), slice(8, 16)) == 3


def test_recovery_that_never_ends_fails():
    inputs = np.array([0.3] * 4 + [0.72] * 4 + [0.3] * 4)
    decisions = np.array([1, 0, 1, 0] + [1] * 8)
    with pytest.raises(MeasError):
        recovery(decisions, inputs, slice(4, 8), slice(8, 12))
