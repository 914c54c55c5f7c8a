# ==============================================================================
# reset.py   Comparator input at the start and end of each summer reset
# ==============================================================================

import re
import sys

import numpy as np

from meas import MeasError, cli, wrdata
from meas.waveform import crossings, sample

WINDOW = re.compile(r"^([A-Za-z_]\w*):([-+]?\d+\.?\d*):([-+]?\d+\.?\d*)$")
PREFIX = re.compile(r"^[A-Za-z_]\w*$")


def resets(time, values, reset, vdd, start, stop, guard=0.5e-9):
    """Values just before each reset begins and just before it ends.

    A reset ends at each fall of the reset line inside the window and begins
    at the last rise before that fall.
    """
    if guard < 0:
        raise MeasError(f"guard must not be negative, got {guard}")
    if not stop > start:
        raise MeasError(f"window {start * 1e9:.6g} to {stop * 1e9:.6g} ns is empty")
    falls = crossings(time, reset, vdd / 2, "fall")
    falls = falls[(falls > start) & (falls < stop)]
    if not len(falls):
        raise MeasError(f"the reset line does not fall between {start * 1e9:.6g} and {stop * 1e9:.6g} ns")
    rises = crossings(time, reset, vdd / 2, "rise")
    begins = []
    for fall in falls:
        before = rises[rises < fall]
        if not len(before):
            raise MeasError(f"the reset that ends at {fall * 1e9:.6g} ns has no rise before it")
        begins.append(before[-1])
    begins = np.array(begins)
    return sample(time, values, begins - guard), sample(time, values, falls - guard)


def window_figures(name, begin, end, prefix="reset"):
    largest_begin = float(np.max(np.abs(begin)))
    largest_end = float(np.max(np.abs(end)))
    if largest_begin <= 0:
        raise MeasError(f"{name}: every reset starts from zero, so nothing was reset")
    return [(f"{prefix}_start_{name}_mv", 1e3 * largest_begin),
            (f"{prefix}_end_{name}_mv", 1e3 * largest_end),
            (f"{prefix}_ratio_{name}_pct", 100 * largest_end / largest_begin)]


def parse_window(text):
    match = WINDOW.match(text)
    if not match:
        raise MeasError(f"window {text!r} is not NAME:START_NS:STOP_NS")
    return match.group(1), float(match.group(2)) * 1e-9, float(match.group(3)) * 1e-9


def main(argv=None):
    parser = cli.parser("reset", "Largest value at the start and end of each reset, per window.")
    parser.add_argument("--file", default="summer_reset.txt")
    parser.add_argument("--value", default="vq", help="column of the reset node, QP - QN by default")
    parser.add_argument("--reset", default="sr", help="column of the reset line")
    parser.add_argument("--prefix", default="reset", help="first word of the figure names")
    parser.add_argument("--window", action="append", required=True, help="NAME:START_NS:STOP_NS, repeatable")
    parser.add_argument("--periods", type=int, required=True, help="resets that each window must hold")
    parser.add_argument("--guard-ns", type=float, default=0.5, help="read this long before each edge")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    def measure():
        if not PREFIX.match(args.prefix):
            raise MeasError(f"{args.prefix!r} cannot start a figure name")
        vdd = cli.supply(args.vdd)
        table = wrdata.read(cli.run_path(args.file))
        time, values, reset = table.scale, table.real(args.value), table.real(args.reset)
        windows = [parse_window(text) for text in args.window]
        names = [name for name, _, _ in windows]
        if len(set(names)) != len(names):
            raise MeasError(f"window names repeat: {', '.join(names)}")
        figures = []
        for name, start, stop in windows:
            begin, end = resets(time, values, reset, vdd, start, stop, args.guard_ns * 1e-9)
            if len(end) != args.periods:
                raise MeasError(f"{name}: {len(end)} resets end in the window, {args.periods} expected")
            figures += window_figures(name, begin, end, args.prefix)
        return figures

    return cli.finish("reset", measure)


if __name__ == "__main__":
    sys.exit(main())
