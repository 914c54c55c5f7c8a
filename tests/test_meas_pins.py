# ==============================================================================
# test_meas_pins.py   Tests of the pin charge and peak current measure
# ==============================================================================

import numpy as np
import pytest

from meas import MeasError
from meas.pins import PINS, figures, largest, period_table, split_charge
from meas.wrdata import read

VDD = 1.2
PERIOD = 200e-9
EDGE = 0.5e-9
STEP = 0.05e-9
ACTIVE = (0, 1, 2, 3, 4, 5, 6, 8, 9, 10)
RANGE_EDGE = 4 * PERIOD + 150e-9


def phase(grid, highs):
    """Logic level high over each (start, stop), with 0.5 ns ramps."""
    level = np.zeros_like(grid)
    for start, stop in highs:
        rise = np.clip((grid - start) / EDGE + 0.5, 0, 1)
        fall = np.clip((stop - grid) / EDGE + 0.5, 0, 1)
        level = np.maximum(level, VDD * np.minimum(rise, fall))
    return level


def pulse(grid, centre, peak, base=1e-9):
    """Triangle of the given peak and base, charge peak * base / 2."""
    return peak * np.clip(1 - np.abs(grid - centre) / (base / 2), 0, None)


def synthetic(gap_peaks, p2_peaks, offsets=(0.0, 0.0, 0.0)):
    """A run with one VCM pulse in each gap after P2 and one inside each P2.

    Periods 0 to 3 are low range, RANGE falls inside period 4, period 7 is a
    reset without phases, and the rest are wide range.
    """
    grid = np.arange(0, 10 * PERIOD + 100e-9, STEP)
    p1 = phase(grid, [(k * PERIOD + 3e-9, k * PERIOD + 97e-9) for k in ACTIVE])
    p2 = phase(grid, [(k * PERIOD + 103e-9, k * PERIOD + 197e-9) for k in ACTIVE if k < 10])
    rng = np.where(grid < RANGE_EDGE, VDD, 0.0)

    vcm_current = np.zeros_like(grid)
    for k, gap_peak, p2_peak in zip([k for k in ACTIVE if k < 10], gap_peaks, p2_peaks):
        vcm_current += pulse(grid, k * PERIOD + 199e-9, gap_peak)
        vcm_current += pulse(grid, k * PERIOD + 150e-9, p2_peak)
    columns = {"time": grid, "i_vcm": vcm_current}
    for pin in PINS[1:]:
        columns[f"i_{pin}"] = np.zeros_like(grid)

    # VREFP draws 0.1 pC at the start of every P2 and gives it back at its end
    columns["i_vrefp"] = sum(pulse(grid, k * PERIOD + 104e-9, 0.2e-3) - pulse(grid, k * PERIOD + 196e-9, 0.2e-3)
                             for k in ACTIVE if k < 10)
    vcm_offset, inp_offset, inn_offset = offsets
    columns.update({"v_vcm": 0.6 + vcm_offset + 0 * grid, "v_inp": 0.6 + inp_offset + 0 * grid,
                    "v_inn": 0.6 + inn_offset + 0 * grid, "p1": p1, "p2": p2, "rng": rng})
    return columns


def measure(wrdata_file, columns, units_pf=12.0):
    table = read(wrdata_file("int1_pins.txt", columns))
    rows = period_table(table, VDD, 0.0)
    return rows, dict(figures(rows, {"low": units_pf, "wide": 0.0}))


GAPS = [0.2e-3, 0.6e-3, 0.4e-3, 0.2e-3, 0.1e-3, 0.3e-3, 0.1e-3, 0.5e-3, 0.2e-3]
P2S = [-0.2e-3] * 9


# ------------------------------------------------------------------------------
# Integrals
# ------------------------------------------------------------------------------

def test_split_charge_of_a_sign_change():
    drawn, returned = split_charge(np.array([0.0, 2.0]), np.array([1.0, -1.0]))
    assert drawn == pytest.approx(0.5)
    assert returned == pytest.approx(0.5)


def test_split_charge_keeps_directions_apart():
    drawn, returned = split_charge(np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, 4.0, 0.0, -2.0]))
    assert drawn == pytest.approx(4.0)
    assert returned == pytest.approx(1.0)


@pytest.mark.parametrize("values, expected", [([0.1, -0.3], -0.3), ([-0.3, 0.1], -0.3),
                                              ([0.3, -0.1], 0.3), ([-0.1, 0.3], 0.3)])
def test_largest_keeps_its_sign_in_either_order(values, expected):
    assert largest(values) == expected


# ------------------------------------------------------------------------------
# Periods and figures
# ------------------------------------------------------------------------------

def test_periods_leave_out_the_range_change_and_the_reset(wrdata_file):
    rows, result = measure(wrdata_file, synthetic(GAPS, P2S))
    assert [row["range"] for row in rows] == ["low"] * 4 + ["wide"] * 3
    assert result["periods_low"] == 4
    assert result["periods_wide"] == 3


def test_known_charges_and_peaks(wrdata_file):
    _, result = measure(wrdata_file, synthetic(GAPS, P2S))

    # Low periods 0 to 3 hold gap pulses of 0.2, 0.6, 0.4 and 0.2 mA
    assert result["vcm_low_in_max_pc"] == pytest.approx(0.3, rel=1e-3)
    assert result["vcm_low_in_mean_pc"] == pytest.approx(0.175, rel=1e-3)
    assert result["vcm_low_out_max_pc"] == pytest.approx(0.1, rel=1e-3)
    assert result["vcm_low_peak_ma"] == pytest.approx(0.6, rel=1e-3)
    assert result["vcm_low_p2_end_pc"] == pytest.approx(0.3, rel=1e-3)
    assert result["vcm_low_p1_end_pc"] == pytest.approx(0.0, abs=1e-6)

    # Wide periods 5, 8 and 9 hold 0.3, 0.5 and 0.2 mA
    assert result["vcm_wide_in_max_pc"] == pytest.approx(0.25, rel=1e-3)
    assert result["vcm_wide_peak_ma"] == pytest.approx(0.5, rel=1e-3)
    assert result["vcm_p2_end_pc"] == pytest.approx(0.3, rel=1e-3)

    assert result["vrefp_low_in_max_pc"] == pytest.approx(0.1, rel=1e-3)
    assert result["vrefp_low_out_max_pc"] == pytest.approx(0.1, rel=1e-3)
    assert result["vrefp_low_peak_ma"] == pytest.approx(0.2, rel=1e-3)


def test_reversed_current_counts_as_returned(wrdata_file):
    columns = synthetic(GAPS, P2S)
    columns["i_vcm"] = -columns["i_vcm"]
    _, result = measure(wrdata_file, columns)
    assert result["vcm_low_out_max_pc"] == pytest.approx(0.3, rel=1e-3)
    assert result["vcm_low_in_max_pc"] == pytest.approx(0.1, rel=1e-3)
    assert result["vcm_p2_end_pc"] == pytest.approx(-0.3, rel=1e-3)


def test_worst_end_of_p2_in_either_order(wrdata_file):
    _, forward = measure(wrdata_file, synthetic(GAPS, P2S))
    _, backward = measure(wrdata_file, synthetic(GAPS[::-1], P2S))
    assert forward["vcm_low_p2_end_pc"] == pytest.approx(0.3, rel=1e-3)
    assert backward["vcm_low_p2_end_pc"] == pytest.approx(0.25, rel=1e-3)
    assert backward["vcm_wide_p2_end_pc"] == pytest.approx(0.3, rel=1e-3)
    assert backward["vcm_p2_end_pc"] == pytest.approx(0.3, rel=1e-3)


def test_charge_to_vss_takes_out_the_array_common_mode(wrdata_file):
    # Inputs 10 mV below VCM on both sides: 12 pF times 20 mV to the array
    _, result = measure(wrdata_file, synthetic(GAPS, P2S, offsets=(0.0, -0.01, -0.01)))
    assert result["vcm_low_array_pc"] == pytest.approx(0.24, rel=1e-6)
    assert result["vcm_low_vss_pc"] == pytest.approx(0.175 - 0.1 - 0.24, rel=1e-3)
    assert result["vcm_wide_array_pc"] == 0


def test_differential_input_needs_no_vcm_charge(wrdata_file):
    _, result = measure(wrdata_file, synthetic(GAPS, P2S, offsets=(0.0, 0.025, -0.025)))
    assert result["vcm_low_array_pc"] == pytest.approx(0.0, abs=1e-9)
    assert result["vcm_low_vss_pc"] == pytest.approx(0.075, rel=1e-3)


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

def test_a_range_with_too_few_periods_fails(wrdata_file):
    columns = synthetic(GAPS, P2S)
    columns["rng"] = np.full_like(columns["time"], VDD)
    with pytest.raises(MeasError, match="0 periods on the wide range"):
        measure(wrdata_file, columns)


def test_missing_p2_fails(wrdata_file):
    columns = synthetic(GAPS, P2S)
    columns["p2"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasError, match="no phase follows"):
        measure(wrdata_file, columns)


def test_missing_column_fails(wrdata_file):
    columns = synthetic(GAPS, P2S)
    del columns["i_inn"]
    with pytest.raises(MeasError, match="no column 'i_inn'"):
        measure(wrdata_file, columns)


def test_command_line(wrdata_file, meas_command):
    wrdata_file("int1_pins.txt", synthetic(GAPS, P2S))
    result = meas_command("pins")
    assert result.returncode == 0, result.stderr
    assert result.figures["vcm_p2_end_pc"] == pytest.approx(0.3, rel=1e-3)


def test_command_line_without_a_file_fails(meas_command):
    result = meas_command("pins")
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_line_with_a_garbled_file_fails(tmp_path, meas_command):
    (tmp_path / "int1_pins.txt").write_text(" time i_vcm\n 0.0 zero\n")
    result = meas_command("pins")
    assert result.returncode != 0
    assert result.stdout == ""
