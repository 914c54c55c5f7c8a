# ==============================================================================
# slew.py   Peak output-device currents of SVMA1 during a P2 step
# ==============================================================================

import sys

import numpy as np

from meas import MeasError, cli, wrdata
from meas.waveform import check_time, p2_window, sample

SMALLEST_STEP = 1e-6
SMALLEST_CURRENT = 1e-7

# Device columns by output and direction
SOURCES = {"p": "src_p", "n": "src_n"}
SINKS = {"p": "snk_p", "n": "snk_n"}


def drive(time, current, start, stop, name):
    """Peak inside the window and the quiescent value at its end."""
    current = np.asarray(current, dtype=float)
    if not np.all(np.isfinite(current)):
        raise MeasError(f"{name} holds a value that is not finite")
    (quiescent,) = sample(time, current, [stop])
    if quiescent < SMALLEST_CURRENT:
        raise MeasError(f"{name} carries {quiescent * 1e6:.3g} uA at the end of P2, the probe is dead or reversed")
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasError(f"no sample of {name} inside P2")
    peak = float(np.max(current[inside]))
    return peak, quiescent


def slew_drive(time, vout, p2, currents, vdd, guard=1e-9, after=0.0):
    """Peaks of the two devices that drive the step, with their ratios.

    A rising differential output is pulled up by the source of the positive
    output and pulled down by the sink of the negative one, and a falling
    output by the other two.
    """
    if guard < 0:
        raise MeasError(f"guard must not be negative, got {guard}")
    time = check_time(time)
    vout = np.asarray(vout, dtype=float)
    start, stop = p2_window(time, p2, vdd, guard, after)

    initial, final = sample(time, vout, [start, stop])
    step = final - initial
    if abs(step) < SMALLEST_STEP:
        raise MeasError(f"step of {step:.3g} V, too small to judge the slew drive")
    source_side, sink_side = ("p", "n") if step > 0 else ("n", "p")

    figures = {}
    for kind, column in (("src", SOURCES[source_side]), ("snk", SINKS[sink_side])):
        if column not in currents:
            raise MeasError(f"no current {column} was given")
        peak, quiescent = drive(time, currents[column], start, stop, column)
        figures[kind] = (peak, quiescent, peak / quiescent)
    return figures, step


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = cli.parser("slew", "Peak current of the SVMA1 output devices that drive the first P2 step.")
    parser.add_argument("--file", default="slew.txt")
    parser.add_argument("--guard-ns", type=float, default=1.0, help="quiescent value taken this long before P2 falls")
    parser.add_argument("--after-ns", type=float, default=0.0, help="first P2 rise after this time")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    def measure():
        vdd = cli.supply(args.vdd)
        table = wrdata.read(cli.run_path(args.file))
        currents = {name: table.real(name) for name in list(SOURCES.values()) + list(SINKS.values())}
        figures, _ = slew_drive(
            table.real("time"), table.real("vout"), table.real("p2"), currents, vdd,
            args.guard_ns * 1e-9, args.after_ns * 1e-9)
        source, sink = figures["src"], figures["snk"]
        return [
            ("slew_src_peak_ua", 1e6 * source[0]),
            ("slew_src_rest_ua", 1e6 * source[1]),
            ("slew_src_ratio", source[2]),
            ("slew_snk_peak_ua", 1e6 * sink[0]),
            ("slew_snk_rest_ua", 1e6 * sink[1]),
            ("slew_snk_ratio", sink[2]),
            ("slew_ratio_min", min(source[2], sink[2])),
            ("slew_peak_min_ua", 1e6 * min(source[0], sink[0])),
        ]

    return cli.finish("slew", measure)


if __name__ == "__main__":
    sys.exit(main())
