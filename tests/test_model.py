# ==============================================================================
# test_model.py   Known answers of the real-number loop model
# ==============================================================================

import numpy as np
import pytest

from meas.spectrum import sndr
from model import icarus
from model.blocks import BenchError
from model.params import loop_parameters


RECORD = 65536
BAND = 256


def tone_run(tmp_path, parameters, amplitude_db, name):
    image = icarus.compile_bench("model_tb", parameters, tmp_path, name)
    icarus.run_bench(image, {"amplitude_db": float(amplitude_db), "tone_bin": 51, "record": RECORD,
                             "lead": 1024, "out": f"{name}.bits"}, tmp_path)
    bits = np.loadtxt(tmp_path / f"{name}.bits")
    return sndr(2 * bits - 1, 51, BAND)


def replay_run(tmp_path, parameters, inputs, decisions, name):
    image = icarus.compile_bench("replay_tb", parameters, tmp_path, name)
    (tmp_path / "in.txt").write_text("".join(f"{u} {y}\n" for u, y in zip(inputs, decisions)))
    icarus.run_bench(image, {"in": "in.txt", "out": "out.txt", "replay": 1}, tmp_path)
    return np.loadtxt(tmp_path / "out.txt", ndmin=2)


def test_ideal_loop_reaches_the_second_order_ceiling(tmp_path):
    value = tone_run(tmp_path, {"FULL_SCALE": 0.6, "DAC_STEP": 0.3}, -4, "ideal")
    assert 83.5 < value < 87


def test_input_noise_sets_the_sndr(tmp_path):
    # 1 mV rms in band against a -6 dBFS sine of 0.212 V rms gives 46.5 dB
    value = tone_run(tmp_path, {"FULL_SCALE": 0.6, "DAC_STEP": 0.3, "NOISE_UV": 1000.0}, -6, "noisy")
    assert value == pytest.approx(46.5, abs=0.6)


def test_replay_integrates_each_decision(tmp_path):
    inputs = [0.06, 0.06, -0.12, 0.0]
    decisions = [1, 0, 0, 1]
    out = replay_run(tmp_path, {"FULL_SCALE": 0.6, "DAC_STEP": 0.3}, inputs, decisions, "replay")
    steps = 0.3 * (np.array(inputs) / 0.6 - (2 * np.array(decisions) - 1))
    assert np.allclose(out[:, 0], np.cumsum(steps), atol=1e-9)


def test_leak_and_offset_follow_their_equation(tmp_path):
    leak, offset = 0.01, 0.002
    inputs = [0.0] * 6
    decisions = [0, 0, 0, 1, 1, 1]
    parameters = {"FULL_SCALE": 0.6, "DAC_STEP": 0.3, "LEAK1": leak, "OFFSET_STEP": offset}
    out = replay_run(tmp_path, parameters, inputs, decisions, "leak")
    expected, x1 = [], 0.0
    for bit in decisions:
        x1 = x1 + 0.3 * -(2 * bit - 1) + offset - leak * x1
        expected.append(x1)
    assert np.allclose(out[:, 0], expected, atol=1e-9)


def test_settling_acts_on_the_excursion_from_vcm(tmp_path):
    # The first step takes X1 from 0 to 0.3 V, the second is zero. Both
    # excursions are 0.3 V, so both periods fall short by slew * tau *
    # exp(-(window - t_slew) / tau) of their targets.
    slew, tau, window = 0.005, 5.0, 80.0
    parameters = {"FULL_SCALE": 0.6, "DAC_STEP": 0.3, "SLEW_V_NS": slew, "TAU_NS": tau, "WINDOW_NS": window}
    out = replay_run(tmp_path, parameters, [0.0, 0.6], [0, 1], "excursion")

    def settled(target):
        t_slew = abs(target) / slew - tau
        return target - np.sign(target) * slew * tau * np.exp(-(window - t_slew) / tau)

    first = settled(0.3)
    assert 0.3 - first == pytest.approx(1.68e-4, rel=0.01)
    assert out[:, 0] == pytest.approx([first, settled(first)], abs=1e-9)


def test_flicker_file_enters_the_input(tmp_path):
    from model.flicker import sequence, write
    write(tmp_path / "flicker.txt", sequence(RECORD + 1024, 1000.0, 3))
    image = icarus.compile_bench("model_tb", {"FULL_SCALE": 0.6, "DAC_STEP": 0.3}, tmp_path, "flicker")
    icarus.run_bench(image, {"amplitude_db": -6.0, "tone_bin": 51, "record": RECORD, "lead": 1024,
                             "out": "flicker.bits", "flicker": "flicker.txt"}, tmp_path)
    bits = np.loadtxt(tmp_path / "flicker.bits")
    # 1 mV rms in band, most of it at the low bins that the SNDR counts
    assert sndr(2 * bits - 1, 51, BAND) == pytest.approx(46.5, abs=1.5)


def test_a_short_flicker_file_fails(tmp_path):
    (tmp_path / "short.txt").write_text("1e-6\n" * 100)
    image = icarus.compile_bench("model_tb", {"FULL_SCALE": 0.6, "DAC_STEP": 0.3}, tmp_path, "short")
    with pytest.raises(BenchError):
        icarus.run_bench(image, {"amplitude_db": -6.0, "tone_bin": 51, "record": RECORD, "lead": 1024,
                                 "out": "short.bits", "flicker": "short.txt"}, tmp_path)


def test_clipping_holds_x1_at_its_swing(tmp_path):
    out = replay_run(tmp_path, {"FULL_SCALE": 0.6, "DAC_STEP": 0.3, "SWING1": 0.5}, [0.0] * 4, [0] * 4, "clip")
    assert np.allclose(out[:, 0], [0.3, 0.5, 0.5, 0.5])


# ------------------------------------------------------------------------------
# Parameters from block figures
# ------------------------------------------------------------------------------

FIGURES = {
    "int1_dc.dac_step_wide_mv": -600.0, "int1_dc.gain_wide": 1.001, "int1_dc.step_zero_wide_mv": 2.0,
    "int1_hold.leak1_per_period": 0.006, "excursion.wide_tau_ns": 8.0, "excursion.wide_slew_v_per_ns": 0.02,
    "excursion.wide_window_ns": 85.0, "amp_gain.a0_amp2_db": 40.0, "quant_resolve.comp_offset_mv": 0.5,
    "quant_resolve.comp_hyst_mv": 0.2, "amp_gain.swing_amp1_v": 0.9, "amp_gain.swing_amp2_v": 1.0,
    "noise.noise_white_uv": 12.0, "noise.noise_flicker_uv": 9.5,
}

LOW_FIGURES = {
    "int1_dc.dac_step_low_mv": -600.0, "int1_dc.gain_low": 1.0, "int1_dc.step_zero_low_mv": 1.0,
    "noise_low.noise_white_uv": 5.5, "noise_low.noise_flicker_uv": 8.1,
    "excursion.low_tau_ns": 7.0, "excursion.low_slew_v_per_ns": 0.2, "excursion.low_window_ns": 94.0,
    "settle.tau_ns": 6.0, "settle.slew_v_per_ns": 0.05, "settle.window_ns": 80.0,
    "settle.start_ns": 14.0, "settle.t_settle_ns": 74.0, "settle.step_v": 0.59,
}


NETLIST = """
.subckt summer INP INN X1P X1N X2P X2N VCM QP QN P1 P1B PK2 PK2B P1L P1LB
XC0P   QP   B0P  cap_cmim w=10u l=10u
XC0LP  QP   B0LP cap_cmim w=17.32u l=17.32u
XC1N   QP   X1N  cap_cmim w=14.14u l=14.14u
XC2P   QP   X2P  cap_cmim w=28.28u l=28.28u
XWQP   QP   VSS cparasitic c=20f
.ends summer
.subckt int2 X1P X1N VCM VCMI X2P X2N P1 P1B SR SRB EN2 EN2B PK2 PK2B RST RSTB VBN VBP VDD VSS
XCSP   CSP  X1P  cap_cmim w=10u l=10u
XCIP   SUMP X2P  cap_cmim w=20u l=20u
.ends int2
"""


def test_coefficients_follow_the_capacitors():
    from model.capacitors import coefficients
    wide = coefficients(NETLIST, 0.6, False)
    low = coefficients(NETLIST, 0.15, True)
    # areas 100, 300, 200 and 800 um2, edge terms of a few tenths of a percent
    assert wide["F1"] == pytest.approx(2.0, rel=0.01)
    assert wide["F2"] == pytest.approx(8.0, rel=0.01)
    assert low["F2"] == pytest.approx(8.0, rel=0.01)
    assert wide["A2"] == pytest.approx(0.25, rel=0.01)
    assert wide["SUMMER_GAIN"] == pytest.approx(0.09 / 2.12, rel=0.01)
    resized = NETLIST.replace("XC2P   QP   X2P  cap_cmim w=28.28u l=28.28u", "XC2P   QP   X2P  cap_cmim w=14.14u l=14.14u")
    assert coefficients(resized, 0.6, False)["F2"] == pytest.approx(2.0, rel=0.01)


def test_a_summer_capacitor_on_the_wrong_nodes_fails():
    from model.capacitors import coefficients
    with pytest.raises(BenchError):
        coefficients(NETLIST.replace("XC1N   QP   X1N", "XC1N   QN   X1N"), 0.6, False)
    with pytest.raises(BenchError):
        coefficients(NETLIST.replace("XCIP", "XCIX"), 0.6, False)


def test_replay_parameters_compile_without_noise(tmp_path):
    # the agreement replays DOUT with the noise off, through replay_tb
    parameters = loop_parameters(FIGURES, NETLIST, "wide", noise=False)
    assert "FLICKER_UV" not in parameters and parameters["NOISE_UV"] == 0.0
    out = replay_run(tmp_path, parameters, [0.0, 0.3, -0.3], [1, 0, 1], "replay_parameters")
    assert out.shape == (3, 3)


def test_parameters_take_the_dac_sign_into_the_offset():
    parameters = loop_parameters(FIGURES, NETLIST, "wide")
    # int1_dc's steps carry the leak of X1 at half a DAC step
    assert parameters["DAC_STEP"] == pytest.approx(0.3 * (1 - 0.003))
    assert parameters["OFFSET_STEP"] == pytest.approx(-(0.002 + 0.006 * 0.3 / 2))
    assert parameters["LEAK2"] == pytest.approx(0.0025, rel=0.01)
    assert parameters["NOISE_UV"] == 12.0
    assert parameters["FLICKER_UV"] == 9.5
    assert parameters["TAU_NS"] == 8.0
    flipped = dict(FIGURES, **{"int1_dc.dac_step_wide_mv": 600.0})
    assert loop_parameters(flipped, NETLIST, "wide")["OFFSET_STEP"] == pytest.approx(0.002 - 0.006 * 0.3 / 2)


@pytest.mark.parametrize("change", [{"int1_hold.leak1_per_period": None}, {"excursion.wide_tau_ns": float("nan")},
                                    {"noise.noise_flicker_uv": None},
                                    {"int1_dc.dac_step_wide_mv": 30.0}, {"amp_gain.swing_amp1_v": 5.0}])
def test_missing_or_implausible_figures_fail(change):
    figures = dict(FIGURES)
    for key, value in change.items():
        if value is None:
            del figures[key]
        else:
            figures[key] = value
    with pytest.raises(BenchError):
        loop_parameters(figures, NETLIST, "wide")


def test_low_range_takes_the_slowest_of_settle_and_its_excursions():
    parameters = loop_parameters(dict(FIGURES, **LOW_FIGURES), NETLIST, "low")
    assert parameters["TAU_NS"] == 7.0
    assert parameters["WINDOW_NS"] == 80.0
    # settle's 0.59 V in 74 - 14 = 60 ns, with tau 7 ns: E/S - tau + tau ln(S tau / 1e-3 E) = 60 ns
    slew = parameters["SLEW_V_NS"]
    assert 0.59 / slew - 7 + 7 * np.log(slew * 7 / 0.59e-3) == pytest.approx(60.0, rel=1e-4)
    # the wide range ignores settle
    assert loop_parameters(dict(FIGURES, **LOW_FIGURES), NETLIST, "wide")["SLEW_V_NS"] == 0.02


def test_low_range_needs_its_own_noise():
    with pytest.raises(BenchError):
        loop_parameters(dict(FIGURES, **{"int1_dc.dac_step_low_mv": 600.0, "int1_dc.gain_low": 1.0,
                                         "int1_dc.step_zero_low_mv": 1.0}), NETLIST, "low")


# ------------------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------------------

def test_decks_get_the_corner_after_their_title(tmp_path):
    from model.blocks import ROOT, compose
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include spice/ganvar.spice\n.inc /abs/file.inc\nR1 a b 1k\n")
    lines = compose(deck, "/h/header.spice", "/h/cells.spice").splitlines()
    assert lines[:3] == ["title line", ".include /h/header.spice", ".include /h/cells.spice"]
    assert lines[3] == f".include {ROOT / 'spice/ganvar.spice'}"
    assert lines[4:] == [".inc /abs/file.inc", "R1 a b 1k"]


def test_an_unknown_block_bench_fails():
    from model.blocks import bench_entry
    with pytest.raises(BenchError):
        bench_entry("no_such_bench")


def test_ngspice_failures_are_recognised():
    from model.blocks import NGSPICE_FAILURE
    for text in ("Error: no such vector x1", "doAnalyses: TRAN:  Timestep too small", "simulation(s) aborted"):
        assert NGSPICE_FAILURE.search(text)
    assert not NGSPICE_FAILURE.search("Warning: redefinition of .subckt tgate, ignored")


# ------------------------------------------------------------------------------
# Agreement with a recorded transistor run
# ------------------------------------------------------------------------------

def test_agreement_row_catches_a_first_integrator_gain_off_by_ten_percent(tmp_path):
    from pathlib import Path
    from meas.agreement import rms_error_pct, segments
    from model.agree import model_run
    record = np.loadtxt(Path(__file__).parent / "cases" / "agree" / "ss_cold_periods.txt")
    inputs, decisions, x1 = record[:, 0], record[:, 1].astype(int), record[:, 2]
    normal, _, _ = segments(inputs, 0.6)
    errors = {}
    for name, step in (("nominal", 0.3), ("gain_high", 0.33)):
        parameters = {"FULL_SCALE": 0.6, "DAC_STEP": step, "LEAK1": 0.005, "LEAK2": 0.0025}
        image = icarus.compile_bench("replay_tb", parameters, tmp_path, name)
        replayed, _, _ = model_run(image, inputs, decisions, tmp_path, replay=True)
        errors[name] = rms_error_pct(replayed[normal], x1[normal], 0.6)
    assert errors["nominal"] < 1
    assert errors["gain_high"] > 3
