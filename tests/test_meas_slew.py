# ==============================================================================
# test_meas_slew.py   Tests of the slew-drive measurement
# ==============================================================================

import numpy as np
import pytest

from meas import MeasError, slew
from meas.slew import slew_drive

VDD = 1.2
NS = 1e-9
UA = 1e-6


def clock(time, rise, fall):
    return np.interp(time, [0, rise - 0.25 * NS, rise + 0.25 * NS, fall - 0.25 * NS, fall + 0.25 * NS],
                     [0, 0, VDD, VDD, 0])


def bump(time, rest, peak, centre):
    """Current at rest with one smooth peak inside P2."""
    return rest + (peak - rest) * np.exp(-((time - centre) / (8 * NS)) ** 2)


def case(step, peaks, rests=(24 * UA, 26 * UA, 18 * UA, 20 * UA)):
    time = np.linspace(0, 200 * NS, 4001)
    p2 = clock(time, 10 * NS, 105 * NS)
    vout = step * np.clip((time - 12 * NS) / (40 * NS), 0, 1)
    names = ("src_p", "src_n", "snk_p", "snk_n")
    currents = {name: bump(time, rest, peak, 35 * NS) for name, rest, peak in zip(names, rests, peaks)}
    return time, vout, p2, currents


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_rising_step_takes_positive_source_and_negative_sink():
    time, vout, p2, currents = case(0.6, (80 * UA, 30 * UA, 19 * UA, 70 * UA))
    figures, step = slew_drive(time, vout, p2, currents, VDD)
    assert step == pytest.approx(0.6, rel=1e-3)
    assert figures["src"][0] == pytest.approx(80 * UA, rel=1e-3)
    assert figures["src"][1] == pytest.approx(24 * UA, rel=1e-3)
    assert figures["src"][2] == pytest.approx(80 / 24, rel=1e-3)
    assert figures["snk"][0] == pytest.approx(70 * UA, rel=1e-3)
    assert figures["snk"][2] == pytest.approx(70 / 20, rel=1e-3)


def test_falling_step_takes_the_other_pair():
    time, vout, p2, currents = case(-0.6, (30 * UA, 90 * UA, 60 * UA, 21 * UA))
    figures, _ = slew_drive(time, vout, p2, currents, VDD)
    assert figures["src"][0] == pytest.approx(90 * UA, rel=1e-3)
    assert figures["src"][2] == pytest.approx(90 / 26, rel=1e-3)
    assert figures["snk"][0] == pytest.approx(60 * UA, rel=1e-3)
    assert figures["snk"][2] == pytest.approx(60 / 18, rel=1e-3)


@pytest.mark.parametrize("peaks", [(80 * UA, 0, 0, 50 * UA), (50 * UA, 0, 0, 80 * UA)])
def test_smallest_is_taken_in_either_order(tmp_path, capsys, peaks):
    time, vout, p2, currents = case(0.6, peaks, rests=(20 * UA, 20 * UA, 20 * UA, 20 * UA))
    path = tmp_path / "slew.txt"
    columns = np.column_stack([time, vout, p2] + [currents[name] for name in ("src_p", "src_n", "snk_p", "snk_n")])
    np.savetxt(path, columns, header="time vout p2 src_p src_n snk_p snk_n", comments="")
    assert slew.main(["--file", str(path), "--vdd", str(VDD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["slew_peak_min_ua"]) == pytest.approx(50, rel=1e-3)
    assert float(printed["slew_ratio_min"]) == pytest.approx(2.5, rel=1e-3)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_dead_probe_fails():
    time, vout, p2, currents = case(0.6, (80 * UA, 30 * UA, 19 * UA, 70 * UA))
    currents["snk_n"] = np.zeros_like(time)
    with pytest.raises(MeasError, match="dead"):
        slew_drive(time, vout, p2, currents, VDD)


def test_missing_column_fails(tmp_path, capsys):
    time, vout, p2, currents = case(0.6, (80 * UA, 30 * UA, 19 * UA, 70 * UA))
    path = tmp_path / "slew.txt"
    np.savetxt(path, np.column_stack([time, vout, p2, currents["src_p"]]), header="time vout p2 src_p", comments="")
    assert slew.main(["--file", str(path), "--vdd", str(VDD)]) == 1
    assert "no column" in capsys.readouterr().err


def test_no_step_fails():
    time, _, p2, currents = case(0.6, (80 * UA, 30 * UA, 19 * UA, 70 * UA))
    with pytest.raises(MeasError, match="too small"):
        slew_drive(time, np.zeros_like(time), p2, currents, VDD)


def test_no_p2_fails():
    time, vout, _, currents = case(0.6, (80 * UA, 30 * UA, 19 * UA, 70 * UA))
    with pytest.raises(MeasError, match="no rising edge"):
        slew_drive(time, vout, np.zeros_like(time), currents, VDD)
