# ==============================================================================
# test_meas_wrdata.py   Tests of the wrdata reader
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from meas import MeasError
from meas.wrdata import read

CASES = Path(__file__).parent / "cases" / "meas"


# ------------------------------------------------------------------------------
# Files written by ngspice (cases/meas/rc.sp)
# ------------------------------------------------------------------------------

def test_transient_layout():
    table = read(CASES / "rc_tran.txt")
    assert table.names == ["time", "v(a)", "v(b)", "idd"]
    assert len(table) == 50
    assert table.scale is table.column("time")
    assert table.scale[-1] == pytest.approx(30e-9)
    assert np.allclose(table.real("idd"), -table.real("v(b)") / 10e3, rtol=1e-12, atol=0)


def test_ac_layout():
    table = read(CASES / "rc_ac.txt")
    assert table.names == ["frequency", "v(b)", "lg_mag", "lg"]
    assert not np.iscomplexobj(table.scale)
    assert table.scale[0] == 1e6 and table.scale[-1] == 1e10

    loop_gain = table.complex("lg")
    assert loop_gain[0] == pytest.approx(9.09061249e-01 - 5.19254571e-03j)
    assert np.array_equal(loop_gain, table.complex("V(B)"))
    assert np.allclose(np.abs(loop_gain), table.real("lg_mag"), rtol=1e-7)


@pytest.mark.parametrize("name", ["rc_tran.txt", "rc_ac.txt"])
def test_writer_matches_ngspice(wrdata_file, name):
    original = CASES / name
    table = read(original)
    copy = wrdata_file(name, {name: table.column(name) for name in table.names})
    assert copy.read_text() == original.read_text()


# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------

def test_missing_column_names_the_others(wrdata_file):
    table = read(wrdata_file("a.txt", {"time": [0, 1], "vout": [1, 2]}))
    with pytest.raises(MeasError, match="no column 'p2'.*time vout"):
        table.column("p2")


def test_real_and_complex_are_kept_apart(wrdata_file):
    table = read(wrdata_file("a.txt", {"frequency": [1, 2], "lg": [1 + 1j, 2], "mag": [1, 2]}))
    with pytest.raises(MeasError, match="is complex"):
        table.real("lg")
    with pytest.raises(MeasError, match="is real"):
        table.complex("mag")


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

GOOD = " time            vout           \n 0.0e+00  1.0e+00 \n 1.0e-09  2.0e+00 \n"


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    (" time            vout           \n", "no data"),
    (" 0.0e+00  1.0e+00 \n 1.0e-09  2.0e+00 \n", "wr_vecnames"),
    (GOOD + " 2.0e-09 \n", r":4: 1 fields where the header names 2 columns"),
    (GOOD + " 2.0e-09  3.0e+00  4.0e+00 \n", r":4: 3 fields"),
    (GOOD + " 2.0e-09  3.0e+0x \n", r":4: not a number: '3.0e\+0x'"),
    (GOOD + " 2.0e-09 -nan \n", r":4: nan in column 2"),
    (GOOD + " 2.0e-09 -inf \n", r":4: -inf in column 2"),
    (GOOD + "\n 2.0e-09  3.0e+00 \n", r":4: 0 fields"),
    (" time vout time vout\n 0 1 0 2\n", "'time' is repeated .*wr_singlescale"),
    (" time lg lg lg\n 0 1 0 2\n", "'lg' is repeated"),
])
def test_garbled_files_fail(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasError, match=message):
        read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasError, match="cannot read .*absent.txt"):
        read(tmp_path / "absent.txt")
