# ==============================================================================
# plots.py   Datasheet curves from a sign-off run
# ==============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import wrdata                                   # noqa: E402
from meas.spectrum import hann                            # noqa: E402
from model import icarus                                  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
TONES = {51: "3.98 kHz", 205: "16.02 kHz"}
RECORD = 65536


def stamp(figure, path, run):
    figure.text(0.99, 0.01, f"doc/plots.py, {run}", ha="right", va="bottom", fontsize=6, color="grey")
    figure.savefig(path, dpi=110, metadata={"Software": "doc/plots.py", "Description": f"made from {run}"})
    plt.close(figure)
    print(f"plots.py made {path}")


def read_sweep(path):
    rows = np.genfromtxt(path, delimiter=",", names=True)
    if rows.size == 0:
        raise SystemExit(f"{path} holds no sweep")
    return rows


def sndr_plot(spec, out, run):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, range_name, limit in ((axes[0], "wide", 80), (axes[1], "low", 70)):
        for corner in CORNERS:
            rows = read_sweep(spec / "model" / corner / "model" / f"{range_name}_sweep.csv")
            for tone, style in zip(TONES, ("-", "--")):
                pick = rows["tone_bin"] == tone
                axis.plot(rows["amplitude_dbfs"][pick], rows["sndr_db"][pick], style, marker=".",
                          label=f"{corner}, {TONES[tone]}")
        axis.axhline(limit, color="black", linewidth=0.8)
        axis.set_title(f"{range_name} range")
        axis.set_xlabel("input amplitude (dBFS)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("SNDR in 20 kHz (dB)")
    axes[1].legend(fontsize=6)
    figure.tight_layout()
    stamp(figure, out / "sndr_amplitude.png", run)


def read_parameters(path):
    parameters = {}
    for line in path.read_text().splitlines():
        key, value = (part.strip() for part in line.split("="))
        parameters[key] = int(value) if key == "SEED" else float(value)
    return parameters


def spectrum_plot(spec, out, run, scratch):
    # The flicker is a sequence file of the model bench, not a parameter.
    folder = spec / "model" / "tt" / "model"
    parameters = read_parameters(folder / "params_wide.txt")
    parameters.pop("FLICKER_UV", None)
    (scratch / "flicker_wide.txt").write_text((folder / "flicker_wide.txt").read_text())
    image = icarus.compile_bench("model_tb", parameters, scratch, "spectrum")
    icarus.run_bench(image, {"amplitude_db": -6.0, "tone_bin": 51, "record": RECORD, "lead": 1024,
                             "out": "spectrum.bits", "flicker": "flicker_wide.txt"}, scratch)
    bits = 2 * np.loadtxt(scratch / "spectrum.bits") - 1
    window = hann(RECORD)
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    full_scale = (window.sum() / 2) ** 2
    frequency = np.arange(power.size) * 5.12e6 / RECORD
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] / full_scale), linewidth=0.6)
    axis.axvline(20e3, color="black", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS, Hann window")
    axis.set_title("wide range, -6 dBFS at 3.98 kHz, model at tt")
    axis.set_ylim(-160, 5)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    stamp(figure, out / "spectrum_wide.png", run)


def settle_plot(int1_spec, out, run):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        table = wrdata.read(int1_spec / "settle" / corner / "settle.txt")
        time, vout, p2 = table.real("time"), table.real("vout"), table.real("p2")
        rise = np.flatnonzero((p2[:-1] < 0.5 * p2.max()) & (p2[1:] >= 0.5 * p2.max()))
        start = time[rise[-1]]
        keep = (time >= start - 5e-9) & (time <= start + 100e-9)
        axis.plot(1e9 * (time[keep] - start), vout[keep], label=corner)
    axis.set_xlabel("time from the rise of P2 (ns)")
    axis.set_ylabel("X1, differential (V)")
    axis.set_title("int1 alone, extracted, low range, full-scale step")
    axis.axvline(80, color="black", linewidth=0.8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    stamp(figure, out / "int1_settle.png", run)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from the run folders of signoff run.")
    parser.add_argument("--spec", default="build/signoff/ganvar/spec", help="spec folder of signoff/ganvar.toml")
    parser.add_argument("--int1", default="build/signoff/int1/spec", help="spec folder of signoff/int1.toml")
    parser.add_argument("--run", required=True, help="the run that made the folders, printed on each plot")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    out = Path(args.out)
    scratch = ROOT / "build" / "plots"
    scratch.mkdir(parents=True, exist_ok=True)
    sndr_plot(Path(args.spec), out, args.run)
    spectrum_plot(Path(args.spec), out, args.run, scratch)
    settle_plot(Path(args.int1), out, args.run)


if __name__ == "__main__":
    main()
