# ==============================================================================
# test_meas_noise.py   Tests of the white, flicker and total noise figures
# ==============================================================================

import math

import numpy as np
import pytest

from meas import MeasError
from meas.noise import band_flicker, entries, main, noise_gain

SUMMARY = """
No. of Data Rows : 1
inoise_total = 5.0e-05
onoise_total = 5.0e-05
onoise_total_n.xdut.xm11.nsg13_lv_pmos = 3.5e-05
onoise_total_n.xdut.xm11.nsg13_lv_pmos_flicker = 0.0e+00
onoise_total_n.xdut.xm11.nsg13_lv_pmos_flicker = 3.0e-05
onoise_total_n.xdut.xm11.nsg13_lv_pmos_igs = 3.0e-05
onoise_total_n.xdut.xm12.nsg13_lv_pmos_flicker = 4.0e-05
onoise_total_n.xdut.xm12.nsg13_lv_pmos_igd = 4.0e-05
onoise_total_n.xbias.xr1.nr1_1overf = 0.0e+00
onoise_total_rdcp = 1.0e-10
inoise_total_n.xdut.xm12.nsg13_lv_pmos_flicker = 9.0e-03
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def gain_file(tmp_path, values, frequency=None):
    frequency = np.geomspace(100, 20e3, len(values)) if frequency is None else frequency
    rows = "".join(f" {f:.10e} {g:.10e} {0.0:.10e}\n" for f, g in zip(frequency, values))
    return write(tmp_path, "gain.txt", " frequency gain gain\n" + rows)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_flicker_adds_every_flicker_entry_as_squares(tmp_path):
    flicker, gate, total = band_flicker(entries(write(tmp_path, "band.txt", SUMMARY)))
    # both entries of xm11 count, the input-referred entry and igs/igd do not
    assert flicker == pytest.approx(5.0e-5)
    assert gate == pytest.approx(5.0e-5)
    assert total == pytest.approx(5.0e-5)


def test_noise_gain_is_the_mean_over_a_flat_band():
    frequency = np.geomspace(100, 20e3, 24)
    response = np.where(frequency < 1e3, 3.0, 1.6) * np.exp(1j * 0.1)
    assert noise_gain(frequency, response, 2e3, 20e3) == pytest.approx(1.6)
    with pytest.raises(MeasError):
        noise_gain(frequency, response, 100, 20e3)


def test_total_refers_flicker_by_the_gain(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path, "white.txt", "noise_white_uv = 1.2e+01\n")
    write(tmp_path, "p2_band.txt", SUMMARY)
    gain_file(tmp_path, [2.0] * 24)
    assert main([]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["noise_flicker_uv"]) == pytest.approx(25.0)
    assert float(figures["noise_uv"]) == pytest.approx(math.hypot(12.0, 25.0), rel=1e-5)
    assert float(figures["noise_white_uv"]) == pytest.approx(12.0)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_a_summary_without_flicker_entries_fails(tmp_path):
    text = "\n".join(line for line in SUMMARY.splitlines() if "flicker" not in line and "1overf" not in line)
    with pytest.raises(MeasError):
        band_flicker(entries(write(tmp_path, "band.txt", text)))


def test_a_summary_without_its_total_fails(tmp_path):
    text = SUMMARY.replace("onoise_total = 5.0e-05\n", "")
    with pytest.raises(MeasError):
        band_flicker(entries(write(tmp_path, "band.txt", text)))


@pytest.mark.parametrize("text", ["", "onoise_total = 1e-5\nonoise_total_m1_flicker = abc\n",
                                  "onoise_total = 1e-5\nonoise_total_m1_flicker = -1e-6\n"])
def test_garbled_summaries_fail(tmp_path, text):
    with pytest.raises(MeasError):
        band_flicker(entries(write(tmp_path, "band.txt", text)))


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path, "white.txt", "noise_white_uv = 1.2e+01\n")
    write(tmp_path, "p2_band.txt", SUMMARY)
    assert main([]) == 1
