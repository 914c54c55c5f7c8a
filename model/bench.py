# ==============================================================================
# bench.py   Model bench: block benches, then SNDR sweeps
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

from meas import MeasError
from meas.spectrum import peak, sndr
from model import blocks, flicker, icarus
from model.params import ideal_parameters, loop_parameters

RECORD = 65536
LEAD = 1024
BAND_BINS = RECORD * 20e3 / 5.12e6
TONE_BINS = (51, 205)                        # 3.98 kHz and 16.02 kHz
AMPLITUDES_DB = tuple(range(-12, 0))
SEEDS = {"wide": (11, 31), "low": (23, 37)}    # white, flicker


def sweep(image, folder, label, log, flicker_file=None):
    """SNDR over amplitude and tone; returns the rows and the largest states."""
    rows = []
    x1_peak = x2_peak = 0.0
    for tone in TONE_BINS:
        for index, amplitude in enumerate(AMPLITUDES_DB):
            out = Path(folder) / f"{label}_{tone}_{-amplitude}.bits"
            plusargs = {"amplitude_db": float(amplitude), "tone_bin": tone,
                        "record": RECORD, "lead": LEAD, "out": out.name}
            if flicker_file is not None:
                plusargs["flicker"] = flicker_file
            found = icarus.run_bench(image, plusargs, folder)
            bits = np.loadtxt(out)
            if bits.size != RECORD or not np.isin(bits, (0, 1)).all():
                raise MeasError(f"{out.name} holds {bits.size} values, not {RECORD} bits")
            value = sndr(2 * bits - 1, tone, int(BAND_BINS))
            rows.append((tone, amplitude, value))
            x1_peak = max(x1_peak, found["x1_peak_v"])
            x2_peak = max(x2_peak, found["x2_peak_v"])
            out.unlink()
    with open(Path(folder) / f"{label}_sweep.csv", "w") as table:
        table.write("tone_bin,amplitude_dbfs,sndr_db\n")
        table.writelines(f"{tone},{amplitude},{value:.3f}\n" for tone, amplitude, value in rows)
    best, where = peak([row[1] for row in rows], [row[2] for row in rows])
    print(f"{label}: peak {best:.2f} dB at {where} dBFS, x1 {x1_peak:.3f} V, x2 {x2_peak:.3f} V", file=log)
    return best, where, x1_peak, x2_peak


def settling_row(found, x1_peak, log):
    """Wide-range settling at the largest excursion, if it covers the sweep's peak."""
    reached = found["excursion.wide_excursion_max_v"]
    if reached < x1_peak:
        print(f"model: excursion reaches {reached:.4f} V, below the sweep's X1 peak of "
              f"{x1_peak:.4f} V, so t_settle_wide_ns is not given", file=log)
        return []
    return [f"excursion_wide_max_v = {reached:.4f}",
            f"t_settle_wide_ns = {found['excursion.wide_t_settle_peak_ns']:.4f}"]


def main():
    log = sys.stderr
    try:
        env = blocks.environment()
        folder = Path(env["DIR"]) / "model"
        folder.mkdir(parents=True, exist_ok=True)
        netlist = Path(env["NETLIST"]).read_text()
        found = {}
        for name in blocks.BLOCKS:
            for key, value in blocks.run_block(name, env, log).items():
                found[f"{name}.{key}"] = value

        lines = []
        peaks = {}
        for range_name in ("wide", "low"):
            parameters = loop_parameters(found, netlist, range_name)
            parameters["SEED"] = SEEDS[range_name][0]
            flicker_uv = parameters.pop("FLICKER_UV")
            flicker_file = f"flicker_{range_name}.txt"
            flicker.write(folder / flicker_file,
                          flicker.sequence(LEAD + RECORD, flicker_uv, SEEDS[range_name][1]))
            image = icarus.compile_bench("model_tb", parameters, folder, range_name)
            with open(folder / f"params_{range_name}.txt", "w") as record:
                record.writelines(f"{key} = {value!r}\n" for key, value in parameters.items())
                record.write(f"FLICKER_UV = {flicker_uv!r}\n")
            best, where, x1_peak, x2_peak = sweep(image, folder, range_name, log, flicker_file)
            peaks[range_name] = x1_peak
            lines += [
                f"sndr_{range_name}_db = {best:.3f}",
                f"peak_amplitude_{range_name}_dbfs = {where:.0f}",
                f"x1_peak_{range_name}_v = {x1_peak:.4f}",
                f"x2_peak_{range_name}_v = {x2_peak:.4f}",
            ]
            for key in ("DAC_STEP", "INPUT_GAIN", "OFFSET_STEP", "LEAK1", "LEAK2", "SWING1", "SWING2",
                        "TAU_NS", "SLEW_V_NS", "WINDOW_NS"):
                lines.append(f"model_{range_name}_{key.lower()} = {parameters[key]:.6g}")

        image = icarus.compile_bench("model_tb", ideal_parameters("wide"), folder, "ideal")
        ideal, ideal_where, _, _ = sweep(image, folder, "ideal", log)
        lines.append(f"sqnr_ideal_db = {ideal:.3f}")
        for bench, prefix in (("noise", "noise"), ("noise_low", "noise_low")):
            for part in ("", "_white", "_flicker"):
                lines.append(f"{prefix}{part}_uv = {found[f'{bench}.noise{part}_uv']:.4f}")
        lines += settling_row(found, peaks["wide"], log)
    except (blocks.BenchError, MeasError, OSError, ValueError) as error:
        print(f"model: {error}", file=log)
        return 1

    print("model: peak SNDR from the real-number model, noise from the .noise estimates of the block benches "
          "(folded white and in-band flicker)")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
