# ==============================================================================
# test_meas_int1dc.py   Tests of the offset and range-ratio solver
# ==============================================================================

import subprocess
import sys

import pytest

from meas import MeasError
from meas.int1dc import figures

PATTERN = [(0, 1), (0, -1), (0, 1), (1, 1), (-1, -1)]


def ends_of_p2(dac, gain, offset_step, start=0.0):
    level, samples = start, []
    for u, y in PATTERN:
        level += dac * (gain * u - y) + offset_step
        samples.append(level)
    return samples


def as_dict(pairs):
    return dict(pairs)


def test_known_offset_and_ratio():
    # 1 mV of input offset on the low range, low gain 0.2 % above wide
    dac = 0.3
    low = ends_of_p2(dac, 1.002, dac * 1.002 * 1e-3 / 0.15)
    wide = ends_of_p2(dac, 1.0, 0.0, start=0.1)
    result = as_dict(figures(low + wide, {"low": 0.15, "wide": 0.6}))
    assert result["offset_mv"] == pytest.approx(1.0, rel=1e-9)
    assert result["offset_wide_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["ratio_error_pct"] == pytest.approx(0.2, rel=1e-9)
    assert result["dac_step_low_mv"] == pytest.approx(600.0, rel=1e-9)


def test_offset_sign_and_ratio_order():
    dac = 0.3
    low = ends_of_p2(dac, 1.0, -dac * 2e-3 / 0.15)
    wide = ends_of_p2(dac, 1.004, 0.0)
    result = as_dict(figures(low + wide, {"low": 0.15, "wide": 0.6}))
    assert result["offset_mv"] == pytest.approx(-2.0, rel=1e-9)
    assert result["ratio_error_pct"] == pytest.approx(100 * (1 / 1.004 - 1), rel=1e-9)


def test_steps_at_full_scale():
    dac = 0.3
    low = ends_of_p2(dac, 1.01, 0.0)
    result = as_dict(figures(low + low, {"low": 0.15, "wide": 0.6}))
    assert result["step_pos_low_mv"] == pytest.approx(1e3 * dac * 0.01, rel=1e-9)
    assert result["step_neg_low_mv"] == pytest.approx(-1e3 * dac * 0.01, rel=1e-9)


def test_wrong_count_fails():
    with pytest.raises(MeasError):
        figures([0.0] * 9, {"low": 0.15, "wide": 0.6})


def test_zero_dac_step_fails():
    with pytest.raises(MeasError):
        figures([0.0] * 10, {"low": 0.15, "wide": 0.6})


def run_cli(tmp_path, text):
    path = tmp_path / "int1_dc.txt"
    if text is not None:
        path.write_text(text)
    return subprocess.run(
        [sys.executable, "-m", "meas.int1dc", "--file", str(path), "--vdd", "1.2"],
        capture_output=True, text=True)


def test_cli_end_to_end(tmp_path):
    dac = 0.3
    levels = ends_of_p2(dac, 1.001, 0.0) + ends_of_p2(dac, 1.0, 0.0)
    lines = [" time            x1              p2"]
    period = 200e-9
    for index, level in enumerate(levels):
        start = index * period
        previous = levels[index - 1] if index else 0.0
        for offset, x1, p2 in ((1e-9, previous, 0.0), (100e-9, previous, 0.0),
                               (101e-9, previous, 1.2), (150e-9, level, 1.2),
                               (179e-9, level, 1.2), (180e-9, level, 0.0)):
            lines.append(f" {start + offset: .8e} {x1: .8e} {p2: .8e}")
    result = run_cli(tmp_path, "\n".join(lines) + "\n")
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["ratio_error_pct"]) == pytest.approx(0.1, rel=1e-6)


def test_cli_missing_file(tmp_path):
    result = run_cli(tmp_path, None)
    assert result.returncode != 0
    assert result.stdout == ""


def test_cli_garbled_file(tmp_path):
    result = run_cli(tmp_path, " time x1 p2\n 0.0 zero 1.2\n")
    assert result.returncode != 0
    assert result.stdout == ""
