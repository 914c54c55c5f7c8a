# ==============================================================================
# steps.py   Samples of a waveform just before each clock edge
# ==============================================================================

import re
import sys

import numpy as np

from meas import MeasError, cli, wrdata
from meas.leak import period_levels
from meas.waveform import crossings, sample


def steps(time, values, clock, vdd, edge="fall", guard=1e-9):
    if guard < 0:
        raise MeasError(f"guard must not be negative, got {guard}")
    edges = crossings(time, clock, vdd / 2, edge)
    if not len(edges):
        raise MeasError(f"clock has no {edge} edge")
    instants = edges - guard
    return instants, sample(time, values, instants)


def first_step(time, values, clock, vdd, count, guard=1e-9, after=0.0, origin_after=None):
    """First step after a given time against the mean of the later ones of its sign.

    A step is the change of values from just before one clock fall to just
    before the next, the first one from just before the first rise. Steps of
    the other sign are left out, because an offset makes them differ in size.

    With origin_after, the first step is counted instead from the level just
    before the first fall after that time, which must come before the first
    rise after the given time. A run that turns the amplifier on once with no
    charge there gives the level that its offset alone sets.
    """
    if count < 2:
        raise MeasError(f"a first step needs at least one later step, count is {count}")
    levels = period_levels(time, values, clock, vdd, guard, after)
    if len(levels) - 1 < count:
        raise MeasError(f"{len(levels) - 1} clock pulses after {after * 1e9:.6g} ns, {count} needed")
    levels = levels[:count + 1]
    if origin_after is not None:
        if origin_after >= after:
            raise MeasError(f"the origin run at {origin_after * 1e9:.6g} ns must come before {after * 1e9:.6g} ns")
        falls = crossings(time, clock, vdd / 2, "fall")
        falls = falls[falls > origin_after]
        rises = crossings(time, clock, vdd / 2, "rise")
        first_rise = rises[rises > after][0]
        if not len(falls) or falls[0] >= first_rise:
            raise MeasError(f"no clock fall between {origin_after * 1e9:.6g} ns and the first step")
        levels[0] = sample(time, values, np.array([falls[0] - guard]))[0]
    deltas = np.diff(levels)
    if abs(deltas[0]) < 1e-6:
        raise MeasError(f"first step of {deltas[0]:.3g} V is no step")
    same = deltas[1:][np.sign(deltas[1:]) == np.sign(deltas[0])]
    if not len(same):
        raise MeasError(f"no later step of the sign of the first in {', '.join(f'{step:.4g}' for step in deltas)} V")
    return 100 * (deltas[0] / float(np.mean(same)) - 1), deltas


def main(argv=None):
    parser = cli.parser("steps", "Samples of a column just before each chosen edge of a clock column.")
    parser.add_argument("--file", required=True)
    parser.add_argument("--column", required=True, help="waveform to sample")
    parser.add_argument("--clock", required=True, help="logic column whose edges set the instants")
    parser.add_argument("--edge", choices=("rise", "fall"), default="fall")
    parser.add_argument("--guard-ns", type=float, default=1.0, help="sample this long before each edge")
    parser.add_argument("--name", help="figure prefix, the column name by default")
    parser.add_argument("--first-of", type=int, help="also compare the first of this many steps with the rest")
    parser.add_argument("--after-ns", type=float, default=0.0, help="steps start at the first pulse after this time")
    parser.add_argument("--origin-after-ns", type=float,
                        help="count the first step from the level before the first fall after this time")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    def measure():
        prefix = args.name or args.column
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", prefix):
            raise MeasError(f"{prefix!r} cannot start a figure name, give --name")
        vdd = cli.supply(args.vdd)
        table = wrdata.read(cli.run_path(args.file))
        time, column, clock = table.real("time"), table.real(args.column), table.real(args.clock)
        _, values = steps(time, column, clock, vdd, args.edge, args.guard_ns * 1e-9)
        figures = [(f"{prefix}_sample_{index}", value) for index, value in enumerate(values)]
        if args.first_of is not None:
            error, deltas = first_step(
                time, column, clock, vdd, args.first_of, args.guard_ns * 1e-9, args.after_ns * 1e-9,
                None if args.origin_after_ns is None else args.origin_after_ns * 1e-9)
            figures += [(f"{prefix}_step_{index}", value) for index, value in enumerate(deltas)]
            figures.append(("first_step_error_pct", error))
        return figures

    return cli.finish("steps", measure)


if __name__ == "__main__":
    sys.exit(main())
