# ==============================================================================
# settle.py   Settling time of a step within one P2 phase
# ==============================================================================

import sys

import numpy as np

from meas import MeasError, cli, wrdata
from meas.waveform import check_time, p2_window, sample

SMALLEST_STEP = 1e-6


def settling(time, vout, p2, vdd, tolerance=1e-3, guard=1e-9, after=0.0):
    """Time from the rise of P2 until vout stays within tolerance of its final value."""
    if not 0 < tolerance < 1:
        raise MeasError(f"tolerance must lie between 0 and 1, got {tolerance}")
    if guard < 0:
        raise MeasError(f"guard must not be negative, got {guard}")
    time = check_time(time)
    vout = np.asarray(vout, dtype=float)

    start, stop = p2_window(time, p2, vdd, guard, after)

    initial, final = sample(time, vout, [start, stop])
    step = final - initial
    if abs(step) < SMALLEST_STEP:
        raise MeasError(f"step of {step:.3g} V, too small to settle")

    # The band is a fraction of the final value, which equals a fraction of
    # the step only when the step starts at zero.
    band = tolerance * abs(final)

    # Error against the final value on the window's own grid
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.concatenate(([initial], vout[inside], [final]))
    outside = np.flatnonzero(np.abs(level - final) > band)
    last = outside[-1]

    # The end point lies in the band by definition, so at least one simulated
    # point must do the same before it counts as settled.
    if last == len(grid) - 2:
        raise MeasError(
            f"vout never enters the {tolerance:.3g} band before {stop * 1e9:.6g} ns")

    target = final + np.sign(level[last] - final) * band
    fraction = (target - level[last]) / (level[last + 1] - level[last])
    instant = grid[last] + fraction * (grid[last + 1] - grid[last])
    return instant - start, step, (start, stop)


def step_error(time, sum_diff, step, window, ideal, array_ratio):
    """Step against the expected charge, in percent.

    Because the amplifier gain is finite, the summing nodes end P2 away from
    the VCMI level at which the array's top plates were reset, and they move
    during P2. Both leave charge on the array and the integrating capacitor
    rather than at the output, so the step expected from the sampled charge is
    ideal + (after - before) + array_ratio * after, with sum_diff taken
    against the reset level.
    """
    if ideal == 0:
        raise MeasError("the ideal step must not be zero")
    if array_ratio < 0:
        raise MeasError(f"array ratio must not be negative, got {array_ratio}")
    before, after = sample(time, sum_diff, list(window))
    expected = ideal + (after - before) + array_ratio * after
    if expected * ideal <= 0:
        raise MeasError(f"summing-node move of {after - before:.3g} V leaves no expected step")
    return 100 * (step - expected) / expected, expected


def main(argv=None):
    parser = cli.parser("settle", "Settling time of vout within the first P2 phase after a given time.")
    parser.add_argument("--file", default="settle.txt")
    parser.add_argument("--tolerance", type=float, default=1e-3, help="band as a fraction of the final value")
    parser.add_argument("--guard-ns", type=float, default=1.0, help="final value taken this long before P2 falls")
    parser.add_argument("--after-ns", type=float, default=0.0, help="first P2 rise after this time")
    parser.add_argument("--ideal-step", type=float, help="differential step for an ideal amplifier, volts")
    parser.add_argument("--array-ratio", type=float, help="array capacitance over the integrating capacitance")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    def measure():
        vdd = cli.supply(args.vdd)
        table = wrdata.read(cli.run_path(args.file))
        time = table.real("time")
        duration, step, window = settling(
            time, table.real("vout"), table.real("p2"), vdd,
            args.tolerance, args.guard_ns * 1e-9, args.after_ns * 1e-9)
        figures = [("t_settle_ns", 1e9 * duration), ("step_v", step)]
        if (args.ideal_step is None) != (args.array_ratio is None):
            raise MeasError("give both --ideal-step and --array-ratio, or neither")
        if args.ideal_step is not None:
            error, expected = step_error(
                time, table.real("vsum"), step, window, args.ideal_step, args.array_ratio)
            figures += [("step_expected_v", expected), ("step_error_pct", error)]
        return figures

    return cli.finish("settle", measure)


if __name__ == "__main__":
    sys.exit(main())
