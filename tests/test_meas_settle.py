# ==============================================================================
# test_meas_settle.py   Tests of the settling-time measurement
# ==============================================================================

import math

import numpy as np
import pytest

from meas import MeasError
from meas.settle import parameters, settling, step_error

VDD = 1.2
NS = 1e-9


def clock(time, pulses):
    """Logic waveform high between each (rise, fall) pair, 0.5 ns edges."""
    corners_t, corners_v = [0.0], [0.0]
    for rise, fall in pulses:
        corners_t += [rise - 0.25 * NS, rise + 0.25 * NS, fall - 0.25 * NS, fall + 0.25 * NS]
        corners_v += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners_t, corners_v)


def grid(stop, rng, edges, points=3000):
    """Uneven grid holding the clock corners, as the simulator's breakpoints do."""
    corners = [edge + offset for edge in edges for offset in (-0.25 * NS, 0, 0.25 * NS)]
    return np.unique(np.concatenate(([0.0, stop], corners, rng.uniform(0, stop, points))))


def exponential(time, start, tau, step, initial=0.0):
    elapsed = np.clip(time - start, 0, None)
    return initial + step * (1 - np.exp(-elapsed / tau))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("step", [0.3, -0.45])
def test_first_order_settling(step):
    tau = 5 * NS
    time = grid(200 * NS, np.random.default_rng(2), [10 * NS, 110 * NS])
    vout = exponential(time, 10 * NS, tau, step, initial=0.1)
    p2 = clock(time, [(10 * NS, 110 * NS)])

    duration, measured_step, _ = settling(time, vout, p2, VDD)
    final = 0.1 + step
    assert duration == pytest.approx(tau * math.log(abs(step) / (1e-3 * abs(final))), rel=0.01)
    assert measured_step == pytest.approx(step, rel=1e-6)


def test_band_follows_the_final_value():
    # From 0.5 V to 0.6 V the band is 0.6 mV, not 0.1 mV of the step
    tau = 5 * NS
    time = grid(200 * NS, np.random.default_rng(6), [10 * NS, 110 * NS])
    vout = exponential(time, 10 * NS, tau, 0.1, initial=0.5)
    p2 = clock(time, [(10 * NS, 110 * NS)])
    duration, _, _ = settling(time, vout, p2, VDD)
    assert duration == pytest.approx(tau * math.log(0.1 / 0.6e-3), rel=0.01)
    assert duration < 0.8 * tau * math.log(1000)


def test_tolerance_sets_the_band():
    tau = 5 * NS
    time = grid(200 * NS, np.random.default_rng(3), [10 * NS, 110 * NS])
    vout = exponential(time, 10 * NS, tau, 0.3)
    p2 = clock(time, [(10 * NS, 110 * NS)])
    duration, _, _ = settling(time, vout, p2, VDD, tolerance=1e-2)
    assert duration == pytest.approx(tau * math.log(100), rel=0.01)


def test_later_phase_is_chosen():
    time = grid(400 * NS, np.random.default_rng(4), [10 * NS, 110 * NS, 210 * NS, 310 * NS], 6000)
    p2 = clock(time, [(10 * NS, 110 * NS), (210 * NS, 310 * NS)])
    vout = exponential(time, 10 * NS, 4 * NS, 0.3) + exponential(time, 210 * NS, 8 * NS, -0.6)

    first, _, _ = settling(time, vout, p2, VDD)
    second, step, _ = settling(time, vout, p2, VDD, after=150 * NS)
    assert first == pytest.approx(4 * NS * math.log(1000), rel=0.01)
    # the second step falls from 0.3 V to -0.3 V, so its band is 0.3 mV
    assert second == pytest.approx(8 * NS * math.log(2000), rel=0.01)
    assert step == pytest.approx(-0.6, rel=1e-5)


def test_last_excursion_counts():
    # In the band from 20 ns, out of it again between 60 and 70 ns
    time = np.array([0, 10, 20, 60, 61, 69, 70, 100, 120]) * NS
    vout = np.array([0, 0, 1, 1, 1.01, 1.01, 1, 1, 1])
    p2 = clock(time, [(10 * NS, 110 * NS)])
    duration, _, _ = settling(time, vout, p2, VDD)
    assert duration == pytest.approx(69.9 * NS - 10 * NS)


# ------------------------------------------------------------------------------
# Settling parameters
# ------------------------------------------------------------------------------

def slewed_step(time, begin, slope, tau, step, initial=0.0):
    """Ramp at slope from begin until the error is slope * tau, then an exponential of tau."""
    direction = math.copysign(1.0, step)
    knee = begin + (abs(step) - slope * tau) / slope
    ramp = initial + direction * slope * np.clip(time - begin, 0, None)
    tail = initial + step - direction * slope * tau * np.exp(-np.clip(time - knee, 0, None) / tau)
    return np.where(time < knee, ramp, tail)


@pytest.mark.parametrize("step, slope, tau, delay", [
    (0.6, 0.025e9, 6 * NS, 3 * NS),
    (-0.45, 0.04e9, 4 * NS, 7 * NS),
])
def test_parameters_of_a_slewed_step(step, slope, tau, delay):
    time = grid(200 * NS, np.random.default_rng(7), [10 * NS, 110 * NS], 5000)
    vout = slewed_step(time, 10 * NS + delay, slope, tau, step, initial=0.02)
    p2 = clock(time, [(10 * NS, 110 * NS)])

    found = parameters(time, vout, p2, VDD)
    start = delay + 0.01 * abs(step) / slope
    assert found["tau"] == pytest.approx(tau, rel=0.02)
    assert found["slew"] == pytest.approx(slope, rel=0.02)
    assert found["start"] == pytest.approx(start, rel=0.02)
    assert found["window"] == pytest.approx(100 * NS - start, rel=0.02)


def test_kick_against_the_step_is_not_the_start():
    # X1 first dips 60 mV at 0.12 V/ns as the amplifier turns on, then slews up
    time = grid(200 * NS, np.random.default_rng(8), [10 * NS, 110 * NS], 5000)
    vout = slewed_step(time, 13 * NS, 0.025e9, 6 * NS, 0.6)
    kick = np.interp(time, [10 * NS, 10.5 * NS, 13 * NS], [0.0, -0.06, 0.0], left=0, right=0)
    p2 = clock(time, [(10 * NS, 110 * NS)])

    found = parameters(time, vout + kick, p2, VDD)
    assert found["start"] == pytest.approx(3 * NS + 0.24 * NS, rel=0.02)
    assert found["slew"] == pytest.approx(0.025e9, rel=0.02)


def test_ringing_tail_gives_its_envelope():
    time = grid(200 * NS, np.random.default_rng(9), [10 * NS, 110 * NS], 5000)
    elapsed = np.clip(time - 20 * NS, 0, None)
    ringing = 0.3 * np.exp(-elapsed / (6 * NS)) * np.cos(2 * np.pi * elapsed / (15 * NS))
    vout = np.where(time < 10 * NS, 0.0, 0.6 - ringing)
    p2 = clock(time, [(10 * NS, 110 * NS)])
    assert parameters(time, vout, p2, VDD)["tau"] == pytest.approx(6 * NS, rel=0.1)


def test_parameters_of_the_later_phase():
    time = grid(400 * NS, np.random.default_rng(10), [10 * NS, 110 * NS, 210 * NS, 310 * NS], 8000)
    vout = (slewed_step(time, 12 * NS, 0.05e9, 3 * NS, 0.3)
            + slewed_step(time, 215 * NS, 0.02e9, 8 * NS, -0.6))
    p2 = clock(time, [(10 * NS, 110 * NS), (210 * NS, 310 * NS)])
    found = parameters(time, vout, p2, VDD, after=150 * NS)
    assert found["tau"] == pytest.approx(8 * NS, rel=0.02)
    assert found["slew"] == pytest.approx(0.02e9, rel=0.02)
    assert found["start"] == pytest.approx(5 * NS + 0.3 * NS, rel=0.02)


# ------------------------------------------------------------------------------
# Step against the expected charge
# ------------------------------------------------------------------------------

def summing_run(step, sum_move, sum_start=0.0):
    time = np.linspace(0, 120 * NS, 601)
    p2 = clock(time, [(10 * NS, 110 * NS)])
    vout = exponential(time, 10 * NS, 4 * NS, step)
    vsum = sum_start + exponential(time, 10 * NS, 4 * NS, sum_move)
    return time, vout, p2, vsum


def test_finite_gain_is_accounted():
    # 3 % short of 0.6 V with the summing nodes 6 mV against it, array/Cint = 2
    time, vout, p2, vsum = summing_run(0.582, -0.006)
    _, step, window = settling(time, vout, p2, VDD)
    error, expected = step_error(time, vsum, step, window, 0.6, 2.0)
    assert expected == pytest.approx(0.582, abs=1e-4)
    assert error == pytest.approx(0.0, abs=0.05)


def test_summing_start_away_from_reset_level():
    # The summing nodes start P2 9 mV off the level of the reset top plates and
    # end 2 mV below it. The plates take 2 * (-2 mV) and Cint1 -11 mV.
    time, vout, p2, vsum = summing_run(0.585, -0.011, sum_start=0.009)
    _, step, window = settling(time, vout, p2, VDD)
    error, expected = step_error(time, vsum, step, window, 0.6, 2.0)
    assert expected == pytest.approx(0.585, abs=1e-4)
    assert error == pytest.approx(0.0, abs=0.05)


def test_lost_sample_fails_the_step():
    time, vout, p2, vsum = summing_run(0.291, -0.003)
    _, step, window = settling(time, vout, p2, VDD)
    error, _ = step_error(time, vsum, step, window, 0.6, 2.0)
    assert error == pytest.approx(100 * (0.291 / 0.591 - 1), abs=0.05)


def test_summing_move_of_wrong_sign_shows():
    # the same step with the summing nodes moving with it is 6 % short
    time, vout, p2, vsum = summing_run(0.582, 0.006)
    _, step, window = settling(time, vout, p2, VDD)
    error, _ = step_error(time, vsum, step, window, 0.6, 2.0)
    assert error == pytest.approx(100 * (0.582 / 0.618 - 1), abs=0.05)


def test_bad_step_arguments_fail():
    time, vout, p2, vsum = summing_run(0.582, -0.006)
    _, step, window = settling(time, vout, p2, VDD)
    with pytest.raises(MeasError, match="ideal step"):
        step_error(time, vsum, step, window, 0.0, 2.0)
    with pytest.raises(MeasError, match="ratio"):
        step_error(time, vsum, step, window, 0.6, -1.0)


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

def test_ramp_never_settles():
    time = np.arange(0, 121, 5) * NS
    vout = np.clip(time - 10 * NS, 0, None) / (100 * NS)
    p2 = clock(time, [(10 * NS, 110 * NS)])
    with pytest.raises(MeasError, match="never enters"):
        settling(time, vout, p2, VDD)


def test_zero_step_fails():
    time = np.linspace(0, 120 * NS, 200)
    p2 = clock(time, [(10 * NS, 110 * NS)])
    with pytest.raises(MeasError, match="step"):
        settling(time, np.full_like(time, 0.6), p2, VDD)


def test_missing_edges_fail():
    time = np.linspace(0, 120 * NS, 200)
    vout = exponential(time, 10 * NS, 5 * NS, 0.3)
    with pytest.raises(MeasError, match="no rising edge"):
        settling(time, vout, clock(time, [(10 * NS, 110 * NS)]), VDD, after=20 * NS)
    with pytest.raises(MeasError, match="does not fall"):
        settling(time, vout, clock(time, [(10 * NS, 130 * NS)]), VDD)


def test_parameters_of_a_ramp_fail():
    time = np.arange(0, 121, 0.5) * NS
    vout = np.clip(time - 10 * NS, 0, None) / (100 * NS)
    p2 = clock(time, [(10 * NS, 110 * NS)])
    with pytest.raises(MeasError, match="never falls"):
        parameters(time, vout, p2, VDD)


def test_parameters_of_no_step_fail():
    time = np.linspace(0, 120 * NS, 200)
    p2 = clock(time, [(10 * NS, 110 * NS)])
    with pytest.raises(MeasError, match="too small"):
        parameters(time, np.full_like(time, 0.3), p2, VDD)
    with pytest.raises(MeasError, match="span"):
        parameters(time, exponential(time, 10 * NS, 5 * NS, 0.3), p2, VDD, span=0)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_line(wrdata_file, meas_command):
    time = grid(200 * NS, np.random.default_rng(5), [10 * NS, 110 * NS])
    wrdata_file("settle.txt", {
        "time": time,
        "vout": exponential(time, 10 * NS, 5 * NS, 0.3),
        "p2": clock(time, [(10 * NS, 110 * NS)]),
    })
    result = meas_command("settle")
    assert result.returncode == 0, result.stderr
    assert result.figures["t_settle_ns"] == pytest.approx(5 * math.log(1000), rel=0.01)
    assert result.figures["step_v"] == pytest.approx(0.3, rel=1e-6)
    assert "step_error_pct" not in result.figures


def test_command_line_step_check(wrdata_file, meas_command):
    time, vout, p2, vsum = summing_run(0.582, -0.006)
    wrdata_file("settle.txt", {"time": time, "vout": vout, "p2": p2, "vsum": vsum})
    result = meas_command("settle", "--ideal-step", "0.6", "--array-ratio", "2")
    assert result.returncode == 0, result.stderr
    assert result.figures["step_error_pct"] == pytest.approx(0.0, abs=0.05)
    assert result.figures["step_expected_v"] == pytest.approx(0.582, abs=1e-4)


def test_step_check_without_summing_nodes_fails(wrdata_file, meas_command):
    time, vout, p2, _ = summing_run(0.582, -0.006)
    wrdata_file("settle.txt", {"time": time, "vout": vout, "p2": p2})
    result = meas_command("settle", "--ideal-step", "0.6", "--array-ratio", "2")
    assert result.returncode != 0 and "vsum" in result.stderr
    assert result.stdout == ""
    half = meas_command("settle", "--ideal-step", "0.6")
    assert half.returncode != 0 and "both" in half.stderr


def test_missing_file_fails(meas_command):
    result = meas_command("settle", "--file", "absent.txt")
    assert result.returncode != 0 and "absent.txt" in result.stderr
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path, meas_command):
    (tmp_path / "settle.txt").write_text(" time vout p2\n 0 0 0\n 1e-9 nan 0\n")
    result = meas_command("settle")
    assert result.returncode != 0 and "settle.txt:3" in result.stderr
    assert result.stdout == ""


def test_command_line_parameters(wrdata_file, meas_command):
    time = grid(200 * NS, np.random.default_rng(11), [10 * NS, 110 * NS], 5000)
    wrdata_file("settle.txt", {
        "time": time,
        "vout": slewed_step(time, 14 * NS, 0.025e9, 6 * NS, 0.6),
        "p2": clock(time, [(10 * NS, 110 * NS)]),
    })
    plain = meas_command("settle")
    assert plain.returncode == 0, plain.stderr
    assert "tau_ns" not in plain.figures

    result = meas_command("settle", "--parameters")
    assert result.returncode == 0, result.stderr
    assert result.figures["t_settle_ns"] == pytest.approx(plain.figures["t_settle_ns"])
    assert result.figures["tau_ns"] == pytest.approx(6, rel=0.02)
    assert result.figures["slew_v_per_ns"] == pytest.approx(0.025, rel=0.02)
    assert result.figures["start_ns"] == pytest.approx(4.24, rel=0.02)
    assert result.figures["window_ns"] == pytest.approx(95.76, rel=0.02)


def test_parameters_without_clock_fail(wrdata_file, meas_command):
    time = grid(200 * NS, np.random.default_rng(12), [10 * NS, 110 * NS])
    wrdata_file("settle.txt", {"time": time, "vout": slewed_step(time, 14 * NS, 0.025e9, 6 * NS, 0.6)})
    result = meas_command("settle", "--parameters")
    assert result.returncode != 0 and "p2" in result.stderr
    assert result.stdout == ""


def test_parameters_of_a_garbled_file_fail(tmp_path, meas_command):
    (tmp_path / "settle.txt").write_text(" time vout p2\n 0 0 0\n 1e-9 0.1\n")
    result = meas_command("settle", "--parameters")
    assert result.returncode != 0 and "settle.txt:3" in result.stderr
    assert result.stdout == ""


def test_parameters_of_a_missing_file_fail(meas_command):
    result = meas_command("settle", "--parameters", "--file", "absent.txt")
    assert result.returncode != 0 and "absent.txt" in result.stderr
    assert result.stdout == ""


# ------------------------------------------------------------------------------
# Several phases
# ------------------------------------------------------------------------------

def alternating_run(taus):
    """X1 parked at zero between P2 phases of 100 ns every 200 ns.

    Even phases step from zero to 0.3 V with the time constant taus[k // 2],
    odd phases creep to 2 mV with a time constant of 20 ns.
    """
    count = 2 * len(taus)
    edges = [edge for k in range(count) for edge in (k * 200 * NS + 10 * NS, k * 200 * NS + 110 * NS)]
    time = grid(count * 200 * NS, np.random.default_rng(8), edges, 1500 * count)
    p2 = clock(time, [(k * 200 * NS + 10 * NS, k * 200 * NS + 110 * NS) for k in range(count)])
    vout = np.zeros_like(time)
    for k in range(count):
        start = k * 200 * NS + 10 * NS
        inside = (time >= start) & (time < start + 100 * NS)
        if k % 2 == 0:
            vout[inside] = exponential(time[inside], start, taus[k // 2], 0.3)
        else:
            vout[inside] = exponential(time[inside], start, 20 * NS, 0.002)
    return time, vout, p2


@pytest.mark.parametrize("taus", [(4 * NS, 6 * NS, 5 * NS), (6 * NS, 4 * NS, 5 * NS)])
def test_command_line_slowest_of_every_other_phase(wrdata_file, meas_command, taus):
    time, vout, p2 = alternating_run(taus)
    wrdata_file("settle.txt", {"time": time, "vout": vout, "p2": p2})
    result = meas_command("settle", "--count", "3", "--stride", "2")
    assert result.returncode == 0, result.stderr
    expected = [1e9 * tau * math.log(1000) for tau in taus]
    assert result.figures["t_settle_ns"] == pytest.approx(max(expected), rel=0.01)
    assert [result.figures[f"t_settle_{k}_ns"] for k in (1, 2, 3)] == pytest.approx(expected, rel=0.01)
    assert result.figures["step_v"] == pytest.approx(0.3, rel=1e-3)


def test_command_line_stride_one_times_the_return(wrdata_file, meas_command):
    # the return creeps to the end of its P2, so it is the slowest phase
    time, vout, p2 = alternating_run((4 * NS, 6 * NS))
    wrdata_file("settle.txt", {"time": time, "vout": vout, "p2": p2})
    result = meas_command("settle", "--count", "2")
    assert result.returncode == 0, result.stderr
    assert result.figures["t_settle_1_ns"] == pytest.approx(4 * math.log(1000), rel=0.01)
    assert result.figures["t_settle_2_ns"] > 90
    assert result.figures["t_settle_ns"] == result.figures["t_settle_2_ns"]
    assert result.figures["step_v"] == pytest.approx(0.002, rel=0.05)


def test_command_line_too_few_phases_or_bad_counts_fail(wrdata_file, meas_command):
    time, vout, p2 = alternating_run((4 * NS, 6 * NS))
    wrdata_file("settle.txt", {"time": time, "vout": vout, "p2": p2})
    result = meas_command("settle", "--count", "3", "--stride", "2")
    assert result.returncode != 0 and "2 of the 3 P2 phases" in result.stderr
    for args in (("--count", "0"), ("--stride", "0"), ("--count", "2", "--stride", "2", "--parameters")):
        result = meas_command("settle", *args)
        assert result.returncode != 0 and result.stdout == ""
