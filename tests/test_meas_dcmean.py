# ==============================================================================
# test_meas_dcmean.py   Tests of the decimated DC check
# ==============================================================================

import numpy as np
import pytest

from meas import MeasError
from meas.dcmean import check, decimate
from meas.wrdata import read

VDD = 1.2
PERIOD = 1 / 5.12e6
EDGE = 0.5e-9


def ideal_loop(level, periods):
    x1 = x2 = 0.0
    bits = []
    for _ in range(periods):
        x2 = x2 + 0.25 * x1
        y = 1.0 if level + 2 * x1 + 8 * x2 >= 0 else -1.0
        x1 = x1 + 0.5 * (level - y)
        bits.append(y)
    return np.array(bits)


def logic(edges, grid):
    """Logic waveform from (centre, new level) edges with 0.5 ns ramps."""
    time, level = [0.0], [edges[0][1]]
    for centre, new in edges[1:]:
        time += [centre - EDGE / 2, centre + EDGE / 2]
        level += [level[-1], new]
    return np.interp(grid, time, level)


def dc_run(wrdata_file, vin, full_scale, periods=160, loop_level=None):
    """Ideal loop written as the DC bench's wrdata file."""
    level = vin / full_scale if loop_level is None else loop_level
    bits = ideal_loop(level, periods)
    instants = (9 + np.arange(periods) + 0.5) * PERIOD - 4e-9
    p1e = [(0.0, VDD)]
    for fall in instants:
        p1e += [(fall, 0.0), (fall + PERIOD / 2, VDD)]
    dout = [(0.0, 0.0)] + [(fall + 3e-9, VDD * (bit > 0)) for fall, bit in zip(instants, bits)]
    grid = np.arange(0, instants[-1] + 20e-9, 0.5e-9)
    columns = {"time": grid, "dout": logic(dout, grid), "p1e": logic(p1e, grid), "uin": np.full_like(grid, vin)}
    return read(wrdata_file("dc.txt", columns))


def test_sinc2_of_the_ideal_loop_meets_its_input():
    bits = ideal_loop(1 / 3, 159)
    sinc, plain = decimate(bits, 32, 64)
    assert sinc == pytest.approx(1 / 3, abs=5e-4)
    assert abs(plain - 1 / 3) > 1e-3


@pytest.mark.parametrize("vin, full_scale", [(0.05, 0.15), (-0.3, 0.6)])
def test_known_inputs_give_no_error(wrdata_file, vin, full_scale):
    result = check(dc_run(wrdata_file, vin, full_scale), VDD, full_scale)
    assert result["periods"] == 160
    assert result["dc_in_mv"] == pytest.approx(1e3 * vin)
    assert result["dc_out_mv"] == pytest.approx(1e3 * vin, abs=0.05e-2 * 1e3 * full_scale)
    assert result["error_pct"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("shift", [0.01, -0.01])
def test_an_offset_of_one_percent_is_read_with_its_sign(wrdata_file, shift):
    result = check(dc_run(wrdata_file, 0.05, 0.15, loop_level=0.05 / 0.15 + shift), VDD, 0.15)
    assert result["error_pct"] == pytest.approx(100 * shift, abs=0.05)


def test_an_inverted_bitstream_is_caught(wrdata_file):
    result = check(dc_run(wrdata_file, 0.05, 0.15, loop_level=-0.05 / 0.15), VDD, 0.15)
    assert result["error_pct"] == pytest.approx(-200 / 3, abs=0.1)


def test_too_few_periods_fail(wrdata_file):
    with pytest.raises(MeasError, match="a sinc2 of length 64 needs 127"):
        check(dc_run(wrdata_file, 0.05, 0.15, periods=140), VDD, 0.15)


def test_missing_column_fails(wrdata_file):
    table = dc_run(wrdata_file, 0.05, 0.15)
    del table.columns["uin"]
    with pytest.raises(MeasError, match="no column 'uin'"):
        check(table, VDD, 0.15)


def test_command_line(wrdata_file, meas_command):
    dc_run(wrdata_file, -0.3, 0.6)
    result = meas_command("dcmean", "--full-scale", "0.6")
    assert result.returncode == 0, result.stderr
    assert result.figures["error_pct"] == pytest.approx(0.0, abs=0.05)


def test_command_line_without_a_file_fails(meas_command):
    result = meas_command("dcmean", "--full-scale", "0.15")
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_line_with_a_garbled_file_fails(tmp_path, meas_command):
    (tmp_path / "dc.txt").write_text(" time dout p1e uin\n 0.0 1.2 x 0.05\n")
    result = meas_command("dcmean", "--full-scale", "0.15")
    assert result.returncode != 0
    assert result.stdout == ""
