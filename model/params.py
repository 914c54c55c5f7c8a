# ==============================================================================
# params.py   Loop-model parameters from block-bench figures
# ==============================================================================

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
    noise_name = "noise.noise_uv" if range_name == "wide" else "noise_low.noise_uv"

    return {
        "FULL_SCALE":  FULL_SCALE[range_name],
        "DAC_STEP":    abs(dac_step) * (1 - leak / 2),
        "INPUT_GAIN":  need(found, f"int1_dc.gain_{range_name}", 0.8, 1.2),
        "OFFSET_STEP": sign * offset_step,
        "LEAK1":       leak,
        "TAU_NS":      need(found, "settle.tau_ns", 0.5, 30),
        "SLEW_V_NS":   need(found, "settle.slew_v_per_ns", 1e-3, 10),
        "WINDOW_NS":   need(found, "settle.window_ns", 30, 98),
        "A2":          capacitors["A2"],
        "LEAK2":       capacitors["A2"] / a0_amp2,
        "F1":          capacitors["F1"],
        "F2":          capacitors["F2"],
        "SUMMER_GAIN": capacitors["SUMMER_GAIN"],
        "COMP_OFFSET": need(found, "quant_resolve.comp_offset_mv", -20, 20) / 1e3,
        "COMP_HYST":   need(found, "quant_resolve.comp_hyst_mv", -5, 20) / 1e3,
        "SWING1":      need(found, "amp_gain.swing_amp1_v", 0.3, 2.4),
        "SWING2":      need(found, "amp_gain.swing_amp2_v", 0.3, 2.4),
        "NOISE_UV":    need(found, noise_name, 0.5, 200) if noise else 0.0,
    }


def ideal_parameters(range_name):
    return {"FULL_SCALE": FULL_SCALE[range_name], "DAC_STEP": 0.3}
