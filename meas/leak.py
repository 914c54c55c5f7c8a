# ==============================================================================
# leak.py   First-integrator leak against its output level
# ==============================================================================

import re
import sys

import numpy as np

from meas import MeasError, cli, wrdata
from meas.waveform import crossings, sample

# a pair nets less than this fraction of its smaller step
HOLD_LIMIT   = 0.25
LEAST_PAIRS  = 3
LEAST_SPREAD = 0.1      # V between the lowest and highest level


def period_levels(time, values, clock, vdd, guard=1e-9, after=0.0):
    """Levels just before the first clock rise after a given time and before each fall after it."""
    if guard < 0:
        raise MeasError(f"guard must not be negative, got {guard}")
    rises = crossings(time, clock, vdd / 2, "rise")
    rises = rises[rises > after]
    if not len(rises):
        raise MeasError(f"clock has no rise edge after {after * 1e9:.6g} ns")
    falls = crossings(time, clock, vdd / 2, "fall")
    falls = falls[falls > rises[0]]
    return sample(time, values, np.concatenate(([rises[0] - guard], falls - guard)))


def leak_fit(levels, pairs):
    """Loss per period against the level, from pairs of opposite steps that hold the level.

    Step k runs from levels[k] to levels[k + 1]. A pair k, k + 1 nets the
    charge lost over two periods, and its level is the mean of the levels
    ahead of both steps. The net change per period is fitted linearly
    against that level, and the leak is the negative slope, positive when
    the level decays. Every pair must follow a step no larger than its own,
    because X1 is still settling at the end of a step to a new level.
    """
    levels = np.asarray(levels, dtype=float)
    steps = np.diff(levels)
    if len(pairs) < LEAST_PAIRS:
        raise MeasError(f"{len(pairs)} hold pairs, at least {LEAST_PAIRS} are needed")
    if len(set(pairs)) != len(pairs):
        raise MeasError(f"hold pairs {pairs} repeat a step")

    held, nets = [], []
    for first in pairs:
        if first < 1 or first + 1 >= len(steps):
            raise MeasError(f"hold pair {first} needs steps {first - 1} to {first + 1}, the run has {len(steps)}")
        ahead, down, up = steps[first - 1], steps[first], steps[first + 1]
        net = down + up
        if down * up >= 0 or abs(net) > HOLD_LIMIT * min(abs(down), abs(up)):
            raise MeasError(f"steps {first} and {first + 1} ({down:.4g}, {up:.4g} V) do not hold a level")
        if abs(ahead) > (1 + HOLD_LIMIT) * max(abs(down), abs(up)):
            raise MeasError(f"hold pair {first} follows a step of {ahead:.4g} V, which is still settling")
        held.append(0.5 * (levels[first] + levels[first + 1]))
        nets.append(0.5 * net)

    held, nets = np.array(held), np.array(nets)
    if held.max() - held.min() < LEAST_SPREAD:
        raise MeasError(f"hold levels span {held.max() - held.min():.3g} V, at least {LEAST_SPREAD} V are needed")
    slope, intercept = np.polyfit(held, nets, 1)
    residual = float(np.max(np.abs(nets - (intercept + slope * held))))
    return -slope, residual, held, nets


def pair_list(text):
    try:
        pairs = [int(word) for word in text.split(",")]
    except ValueError:
        raise MeasError(f"--pairs takes step numbers with commas between them, got {text!r}") from None
    return pairs


def main(argv=None):
    parser = cli.parser("leak", "Loss per period of an integrator against its level, from hold pairs.")
    parser.add_argument("--file", required=True)
    parser.add_argument("--column", required=True, help="integrator output")
    parser.add_argument("--clock", required=True, help="integrating phase")
    parser.add_argument("--pairs", required=True, help="first step of each hold pair, counted from 0")
    parser.add_argument("--guard-ns", type=float, default=1.0, help="sample this long before each edge")
    parser.add_argument("--after-ns", type=float, default=0.0, help="steps start at the first pulse after this time")
    parser.add_argument("--name", default="leak1", help="figure prefix")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    def measure():
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", args.name):
            raise MeasError(f"{args.name!r} cannot start a figure name")
        pairs = pair_list(args.pairs)
        vdd = cli.supply(args.vdd)
        table = wrdata.read(cli.run_path(args.file))
        levels = period_levels(table.real("time"), table.real(args.column), table.real(args.clock),
                               vdd, args.guard_ns * 1e-9, args.after_ns * 1e-9)
        leak, residual, _, _ = leak_fit(levels, pairs)
        return [(f"{args.name}_per_period", leak), (f"{args.name}_fit_residual_mv", 1e3 * residual)]

    return cli.finish("leak", measure)


if __name__ == "__main__":
    sys.exit(main())
