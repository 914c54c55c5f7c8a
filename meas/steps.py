# ==============================================================================
# steps.py   Samples of a waveform just before each clock edge
# ==============================================================================

import re
import sys

from meas import MeasError, cli, wrdata
from meas.waveform import crossings, sample


def steps(time, values, clock, vdd, edge="fall", guard=1e-9):
    if guard < 0:
        raise MeasError(f"guard must not be negative, got {guard}")
    edges = crossings(time, clock, vdd / 2, edge)
    if not len(edges):
        raise MeasError(f"clock has no {edge} edge")
    instants = edges - guard
    return instants, sample(time, values, instants)


def main(argv=None):
    parser = cli.parser("steps", "Samples of a column just before each chosen edge of a clock column.")
    parser.add_argument("--file", required=True)
    parser.add_argument("--column", required=True, help="waveform to sample")
    parser.add_argument("--clock", required=True, help="logic column whose edges set the instants")
    parser.add_argument("--edge", choices=("rise", "fall"), default="fall")
    parser.add_argument("--guard-ns", type=float, default=1.0, help="sample this long before each edge")
    parser.add_argument("--name", help="figure prefix, the column name by default")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    def measure():
        prefix = args.name or args.column
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", prefix):
            raise MeasError(f"{prefix!r} cannot start a figure name, give --name")
        vdd = cli.supply(args.vdd)
        table = wrdata.read(cli.run_path(args.file))
        _, values = steps(
            table.real("time"), table.real(args.column), table.real(args.clock), vdd,
            args.edge, args.guard_ns * 1e-9)
        return [(f"{prefix}_sample_{index}", value) for index, value in enumerate(values)]

    return cli.finish("steps", measure)


if __name__ == "__main__":
    sys.exit(main())
