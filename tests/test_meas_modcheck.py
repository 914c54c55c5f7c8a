# ==============================================================================
# test_meas_modcheck.py   Tests of the whole-modulator check
# ==============================================================================

import numpy as np
import pytest

from meas import MeasError
from meas.modcheck import check
from meas.wrdata import read

VDD = 1.2
PERIOD = 1 / 5.12e6
RESET = 2
EDGE = 0.5e-9


def ideal_loop(inputs):
    x1 = x2 = 0.0
    bits = []
    for u in inputs:
        x2 = x2 + 0.25 * x1
        y = 1.0 if u + 2 * x1 + 8 * x2 >= 0 else -1.0
        x1 = x1 + 0.5 * (u - y)
        bits.append(y)
    return np.array(bits)


def logic(corners, grid):
    """Logic waveform from (centre, new level) edges with 0.5 ns ramps."""
    time, level = [0.0], [corners[0][1]]
    for centre, new in corners[1:]:
        time += [centre - EDGE / 2, centre + EDGE / 2]
        level += [level[-1], new]
    return np.interp(grid, time, level)


def modulator_run(wrdata_file, samples=256, amplitude=0.5, full_scale=0.6, invert=False):
    """Ideal loop written as the transistor bench's wrdata file."""
    instants = (RESET + np.arange(samples) + 0.5) * PERIOD - 4e-9
    inputs = amplitude * np.sin(2 * np.pi * 20e3 * (instants - instants[0]))
    bits = ideal_loop(inputs)
    if invert:
        bits = -bits

    # P1E is high through reset, then falls at each sampling instant
    p1e = [(0.0, VDD)]
    for index, fall in enumerate(instants):
        p1e.append((fall, 0.0))
        p1e.append(((RESET + index + 1) * PERIOD + 3e-9, VDD))

    # DOUT follows each decision 3 ns after its sampling instant
    dout = [(0.0, 0.0)] + [(fall + 3e-9, VDD * (bit > 0)) for fall, bit in zip(instants, bits)]

    # Supply current of 100 uA in the second half of every period
    stop = (RESET + samples + 0.5) * PERIOD - 10e-9
    idd = [(0.0, 0.0)]
    for index in range(RESET + samples + 1):
        idd += [((index + 0.5) * PERIOD, 100e-6), ((index + 1) * PERIOD, 0.0)]

    edges = np.array([centre for centre, _ in p1e[1:] + dout[1:] + idd[1:]])
    grid = np.concatenate((edges - EDGE / 2, edges + EDGE / 2, instants, np.arange(0, stop, 15e-9), [stop]))
    grid = np.unique(grid[grid <= stop])
    columns = {
        "time": grid,
        "dout": logic(dout, grid),
        "p1e": logic(p1e, grid),
        "uin": full_scale * amplitude * np.sin(2 * np.pi * 20e3 * (grid - instants[0])),
        "idd": logic(idd, grid),
    }
    return wrdata_file("mod.txt", columns)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.fixture
def ideal(wrdata_file):
    return read(modulator_run(wrdata_file))


def test_ideal_loop_passes(ideal):
    figures = check(ideal, VDD, 0.6)
    assert figures["periods"] == 256
    assert figures["error_pct"] < 0.2
    assert figures["idd_ua"] == pytest.approx(50, rel=1e-5)


@pytest.mark.parametrize("full_scale", [0.3, 1.2])
def test_full_scale_off_by_two_fails(ideal, full_scale):
    assert check(ideal, VDD, full_scale)["error_pct"] > 15


def test_inverted_bitstream_fails(wrdata_file):
    table = read(modulator_run(wrdata_file, invert=True))
    assert check(table, VDD, 0.6)["error_pct"] > 60


@pytest.mark.parametrize("delay", [0, 2])
def test_wrong_delay_is_visible(ideal, delay):
    # A one-period slip of a 20 kHz sine at -6 dBFS costs about 1 % of full scale
    right = check(ideal, VDD, 0.6)["error_pct"]
    assert check(ideal, VDD, 0.6, delay=delay)["error_pct"] > right + 0.7


def test_supply_current_sign(wrdata_file):
    table = read(modulator_run(wrdata_file))
    table.columns["idd"] = -table.columns["idd"]
    with pytest.raises(MeasError, match="must be positive"):
        check(table, VDD, 0.6)


def test_too_few_periods_fail(wrdata_file):
    table = read(modulator_run(wrdata_file, samples=159))
    with pytest.raises(MeasError, match="159 falls of p1e.*at least 160"):
        check(table, VDD, 0.6)
    assert check(table, VDD, 0.6, skip=31)["periods"] == 159


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_line(wrdata_file, meas_command):
    modulator_run(wrdata_file)
    result = meas_command("modcheck", "--full-scale", "0.6")
    assert result.returncode == 0, result.stderr
    assert set(result.figures) == {"error_pct", "idd_ua", "periods"}
    assert result.figures["periods"] == 256
    assert result.figures["idd_ua"] == pytest.approx(50, rel=1e-5)


def test_vdd_option_overrides_environment(wrdata_file, meas_command):
    modulator_run(wrdata_file)
    assert meas_command("modcheck", "--full-scale", "0.6", vdd="3.3").returncode != 0
    result = meas_command("modcheck", "--full-scale", "0.6", "--vdd", "1.2", vdd="3.3")
    assert result.returncode == 0, result.stderr


def test_no_supply_fails(wrdata_file, meas_command):
    modulator_run(wrdata_file)
    result = meas_command("modcheck", "--full-scale", "0.6", vdd=None)
    assert result.returncode != 0 and "SIGNOFF_VDD" in result.stderr
    assert result.stdout == ""


def test_missing_file_fails(meas_command):
    result = meas_command("modcheck", "--full-scale", "0.6", "--file", "absent.txt")
    assert result.returncode != 0 and "absent.txt" in result.stderr
    assert result.stdout == ""


def test_garbled_file_fails(wrdata_file, meas_command):
    path = modulator_run(wrdata_file)
    lines = path.read_text().splitlines()
    lines[500] = lines[500][:30]
    path.write_text("\n".join(lines) + "\n")
    result = meas_command("modcheck", "--full-scale", "0.6")
    assert result.returncode != 0 and "mod.txt:501" in result.stderr
    assert result.stdout == ""


def test_missing_column_fails(wrdata_file, meas_command):
    table = read(modulator_run(wrdata_file))
    wrdata_file("mod.txt", {name: table.column(name) for name in table.names if name != "idd"})
    result = meas_command("modcheck", "--full-scale", "0.6")
    assert result.returncode != 0 and "no column 'idd'" in result.stderr
