# ==============================================================================
# int1dc.py   First-integrator offset, range ratio and steps
# ==============================================================================

import sys

from meas import MeasError, cli, wrdata
from meas.steps import steps

# Per range, the bench runs five periods with input u and DAC level y:
#   period   0    1    2    3    4
#   u        0    0    0   +1   -1
#   y       +1   -1   +1   +1   -1
# With a step s(u, y) = a (g u - y) + o, periods 1 to 4 give the DAC step a,
# the offset step o and the input gain g relative to the DAC.
PERIODS = 5
RANGES = ("low", "wide")


def solve(samples):
    if len(samples) != PERIODS:
        raise MeasError(f"expected {PERIODS} samples a range, got {len(samples)}")
    s1, s2, s3, s4 = (samples[k] - samples[k - 1] for k in range(1, PERIODS))
    if s1 == s2:
        raise MeasError("the DAC step is zero")
    dac = (s1 - s2) / 2
    offset_step = (s1 + s2) / 2
    gain = 1 + (s3 - s4) / (s1 - s2)
    if gain == 0:
        raise MeasError("the input gain is zero")
    return {"dac": dac, "offset_step": offset_step, "gain": gain, "pos": s3, "neg": s4}


def figures(samples, full_scale):
    expected = PERIODS * len(RANGES)
    if len(samples) != expected:
        raise MeasError(f"expected {expected} ends of P2, got {len(samples)}")
    result = []
    solved = {}
    for index, name in enumerate(RANGES):
        part = solve(samples[index * PERIODS:(index + 1) * PERIODS])
        solved[name] = part
        offset = full_scale[name] * part["offset_step"] / (part["dac"] * part["gain"])
        label = "" if name == "low" else "_wide"
        result.append((f"offset{label}_mv", 1e3 * offset))
        result += [
            (f"dac_step_{name}_mv", 2e3 * part["dac"]),
            (f"step_pos_{name}_mv", 1e3 * part["pos"]),
            (f"step_zero_{name}_mv", 1e3 * part["offset_step"]),
            (f"step_neg_{name}_mv", 1e3 * part["neg"]),
            (f"gain_{name}", part["gain"]),
        ]
    ratio = solved["low"]["gain"] / solved["wide"]["gain"] - 1
    result.append(("ratio_error_pct", 100 * ratio))
    return result


def main(argv=None):
    parser = cli.parser("int1dc", "Offset and low-to-wide ratio of the first integrator.")
    parser.add_argument("--file", default="int1_dc.txt")
    parser.add_argument("--after-ns", type=float, default=0.0, help="ignore P2 edges before this time")
    parser.add_argument("--fs-low", type=float, default=0.15)
    parser.add_argument("--fs-wide", type=float, default=0.6)
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    def measure():
        vdd = cli.supply(args.vdd)
        table = wrdata.read(cli.run_path(args.file))
        instants, values = steps(table.real("time"), table.real("x1"), table.real("p2"), vdd)
        values = values[instants > args.after_ns * 1e-9]
        return figures(list(values), {"low": args.fs_low, "wide": args.fs_wide})

    return cli.finish("int1dc", measure)


if __name__ == "__main__":
    sys.exit(main())
