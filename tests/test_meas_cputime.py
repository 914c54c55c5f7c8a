# ==============================================================================
# test_meas_cputime.py   Tests of the run-time reader
# ==============================================================================

import pytest

from meas import MeasError
from meas.cputime import cpu_seconds

LOG = """No. of Data Rows : 5341
Total analysis time (seconds) = 912.5
Note: Simulation executed from .control section
"""


def test_known_time():
    assert cpu_seconds(LOG) == pytest.approx(912.5)


def test_command_line_in_minutes(tmp_path, meas_command):
    (tmp_path / "run.log").write_text(LOG)
    result = meas_command("cputime")
    assert result.returncode == 0, result.stderr
    assert result.figures == {"cpu_min": pytest.approx(15.2083, rel=1e-5)}


def test_missing_line_fails():
    with pytest.raises(MeasError, match="0 analysis-time lines"):
        cpu_seconds("No. of Data Rows : 5341\n")


def test_two_lines_fail():
    with pytest.raises(MeasError, match="2 analysis-time lines"):
        cpu_seconds(LOG + LOG)


def test_garbled_number_fails():
    with pytest.raises(MeasError, match="log:2: analysis time is not a number"):
        cpu_seconds(LOG.replace("912.5", "9x2"))


def test_missing_log_fails(meas_command):
    result = meas_command("cputime", "--log", "absent.log")
    assert result.returncode != 0 and "absent.log" in result.stderr
    assert result.stdout == ""
