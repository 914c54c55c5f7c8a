# ==============================================================================
# params.py   Loop-model parameters from block-bench figures
# ==============================================================================

from meas import MeasError
from meas.excursion import effective_slew, from_start
from model.blocks import BenchError, need
from model.capacitors import coefficients

FULL_SCALE = {"wide": 0.6, "low": 0.15}

def loop_parameters(found, netlist, range_name, noise=True):
    """Parameters of ganvar_model for one range, from the block figures and the netlist."""
    if range_name not in FULL_SCALE:
        raise BenchError(f"unknown range {range_name}")

    dac_step = need(found, f"int1_dc.dac_step_{range_name}_mv", -800, 800) / 2e3
    if abs(dac_step) < 0.15:
        raise BenchError(f"DAC step of {dac_step} V is far below the 0.3 V of the design")
    sign = 1.0 if dac_step > 0 else -1.0

    # int1_dc's first two steps start from X1 = -D and from X1 = 0, so each of
    # its DAC and offset steps carries the leak of X1 at D/2. It is taken out,
    # because the model leaks X1 itself.
    leak = need(found, "int1_hold.leak1_per_period", -0.02, 0.1)
    offset_step = need(found, f"int1_dc.step_zero_{range_name}_mv", -50, 50) / 1e3 - leak * dac_step / 2

    a0_amp2 = 10 ** (need(found, "amp_gain.a0_amp2_db", 10, 80) / 20)
    capacitors = coefficients(netlist, FULL_SCALE[range_name], range_name == "low")
    noise_bench = "noise" if range_name == "wide" else "noise_low"
    timing = settling(found, range_name)

    parameters = {
        "FULL_SCALE":  FULL_SCALE[range_name],
        "DAC_STEP":    abs(dac_step) * (1 - leak / 2),
        "INPUT_GAIN":  need(found, f"int1_dc.gain_{range_name}", 0.8, 1.2),
        "OFFSET_STEP": sign * offset_step,
        "LEAK1":       leak,
        "TAU_NS":      timing["TAU_NS"],
        "SLEW_V_NS":   timing["SLEW_V_NS"],
        "WINDOW_NS":   timing["WINDOW_NS"],
        "A2":          capacitors["A2"],
        "LEAK2":       capacitors["A2"] / a0_amp2,
        "F1":          capacitors["F1"],
        "F2":          capacitors["F2"],
        "SUMMER_GAIN": capacitors["SUMMER_GAIN"],
        "COMP_OFFSET": need(found, "quant_resolve.comp_offset_mv", -20, 20) / 1e3,
        "COMP_HYST":   need(found, "quant_resolve.comp_hyst_mv", -5, 20) / 1e3,
        "SWING1":      need(found, "amp_gain.swing_amp1_v", 0.3, 2.4),
        "SWING2":      need(found, "amp_gain.swing_amp2_v", 0.3, 2.4),
        "NOISE_UV":    need(found, f"{noise_bench}.noise_white_uv", 0.5, 200) if noise else 0.0,
    }

    # The flicker is no parameter of the testbenches: the model bench writes
    # its sequence to a file, and a replay runs with no noise.
    if noise:
        parameters["FLICKER_UV"] = need(found, f"{noise_bench}.noise_flicker_uv", 0.1, 200)
    return parameters


# Benches whose phases start X1 from VCM, from zero and from about 0.9 of
# full scale. The low range reuses settle's step from zero.
# Figure prefixes of the settling fits of each range
SETTLING_FITS = {"wide": ("excursion.wide_",), "low": ("settle.", "excursion.low_")}


def settling(found, range_name):
    """Slowest settling over the range's benches: longest tau, lowest slew, shortest window.

    The excursion bench prints its own fits. settle's single step is fitted
    here the same way, its slew rate being the one at which the model takes
    the measured time to settle.
    """
    fits = SETTLING_FITS[range_name]
    tau = max(need(found, f"{fit}tau_ns", 0.5, 30) for fit in fits)
    window = min(need(found, f"{fit}window_ns", 30, 98) for fit in fits)
    slews = []
    for fit in fits:
        slew = need(found, f"{fit}slew_v_per_ns", 1e-3, 10)
        if fit == "settle.":
            phase = {"t_settle": need(found, "settle.t_settle_ns", 5, 98) * 1e-9,
                     "start":    need(found, "settle.start_ns", 0, 60) * 1e-9,
                     "window":   need(found, "settle.window_ns", 30, 98) * 1e-9}
            try:
                duration = from_start(phase, window * 1e-9)
                fitted = effective_slew(duration, need(found, "settle.step_v", -2, 2), tau * 1e-9)
            except MeasError as error:
                raise BenchError(f"settle: {error}") from None
            slew = min(slew, fitted * 1e-9)
        slews.append(slew)
    return {"TAU_NS": tau, "SLEW_V_NS": min(slews), "WINDOW_NS": window}


def ideal_parameters(range_name):
    return {"FULL_SCALE": FULL_SCALE[range_name], "DAC_STEP": 0.3}
