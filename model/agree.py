# ==============================================================================
# agree.py   Model against transistors: X1 replay and overload recovery
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

from meas import MeasError, cputime, wrdata
from meas.agreement import periods, recovery, rms_error_pct, segments
from model import blocks, icarus
from model.params import FULL_SCALE, loop_parameters

# The wide range's settling comes from its excursions alone, so settle is
# not run here.
PARAMETER_BLOCKS = ("excursion", "int1_dc", "int1_hold", "amp_gain", "quant_resolve")


def circuit_run(env, log):
    """The whole modulator on transistors; returns its per-period record."""
    blocks.run_deck("circuit", "benches/agree.sp", [], env, log)
    run_dir = Path(env["DIR"]) / "circuit"
    minutes = cputime.cpu_seconds((run_dir / "run.log").read_text(), "agree run.log") / 60
    table = wrdata.read(run_dir / "agree.txt")
    return periods(table, float(env["VDD"])), minutes


def model_run(image, inputs, decisions, folder, replay):
    source = Path(folder) / "replay_in.txt"
    sink = Path(folder) / f"model_{'replay' if replay else 'free'}.txt"
    source.write_text("".join(f"{level:.9e} {bit}\n" for level, bit in zip(inputs, decisions)))
    icarus.run_bench(image, {"in": source.name, "out": sink.name, "replay": int(replay)}, folder)
    record = np.loadtxt(sink, ndmin=2)
    if record.shape != (len(inputs), 3):
        raise MeasError(f"{sink.name} holds {record.shape} values for {len(inputs)} periods")
    return record[:, 0], record[:, 1], record[:, 2].astype(int)


def main():
    log = sys.stderr
    try:
        env = blocks.environment()
        folder = Path(env["DIR"]) / "model"
        netlist = Path(env["NETLIST"]).read_text()
        found = {}
        for name in PARAMETER_BLOCKS:
            for key, value in blocks.run_block(name, env, log).items():
                found[f"{name}.{key}"] = value
        parameters = loop_parameters(found, netlist, "wide", noise=False)
        sign = 1.0 if found["int1_dc.dac_step_wide_mv"] > 0 else -1.0

        (inputs, decisions, x1_circuit, _), minutes = circuit_run(env, log)
        normal, overload, after = segments(inputs, FULL_SCALE["wide"])

        image = icarus.compile_bench("replay_tb", parameters, folder, "replay")
        x1_replay, _, _ = model_run(image, inputs, decisions, folder, replay=True)
        _, _, decisions_free = model_run(image, inputs, decisions, folder, replay=False)
        x1_replay = sign * x1_replay

        full_scale = FULL_SCALE["wide"]
        error = rms_error_pct(x1_replay[normal], x1_circuit[normal], full_scale)
        error_overload = rms_error_pct(x1_replay[overload.start:], x1_circuit[overload.start:], full_scale)
        recovery_circuit = recovery(decisions, inputs, overload, after)
        recovery_model = recovery(decisions_free, inputs, overload, after)
    except (blocks.BenchError, MeasError, OSError, ValueError) as error:
        print(f"agree: {error}", file=log)
        return 1

    print("agree: X1 of the real-number model replaying the transistors' DOUT, noise off, wide range")
    print(f"x1_error_pct = {error:.4f}")
    print(f"x1_error_overload_pct = {error_overload:.4f}")
    print(f"periods_compared = {normal.stop}")
    print(f"periods_overload = {overload.stop - overload.start}")
    print(f"recovery_circuit_periods = {recovery_circuit}")
    print(f"recovery_model_periods = {recovery_model}")
    print(f"x1_peak_circuit_v = {np.abs(x1_circuit).max():.4f}")
    print(f"cpu_min = {minutes:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
