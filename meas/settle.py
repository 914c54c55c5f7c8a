# ==============================================================================
# settle.py   Settling time of a step within one P2 phase
# ==============================================================================

import sys

import numpy as np

from meas import MeasError, cli, wrdata
from meas.waveform import check_time, crossings, p2_window, sample

SMALLEST_STEP = 1e-6

# Settling parameters of the loop model
DEPARTURE    = 0.01     # start, fraction of the step
FIT_UPPER    = 0.05     # tail fit, fractions of the step
FIT_LOWER    = 1e-3
FIT_BANDS    = 21
SLOPE_SPAN   = 1e-9     # slew read over this span, seconds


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


def phase_starts(time, p2, vdd, after, count, stride=1):
    """Instants just before every stride-th rise of P2 after a given time, count of them."""
    rises = crossings(check_time(time), p2, vdd / 2, "rise")
    chosen = rises[rises > after][::stride][:count]
    if len(chosen) < count:
        raise MeasError(f"{len(chosen)} of the {count} P2 phases asked for follow {after * 1e9:.6g} ns")
    return chosen - 1e-9


def _last_exit(grid, error, band):
    outside = np.flatnonzero(error > band)
    last = outside[-1]
    if last == len(grid) - 2:
        raise MeasError(f"error never falls below {band:.3g} V before {grid[-1] * 1e9:.6g} ns")
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return grid[last] + fraction * (grid[last + 1] - grid[last])


def parameters(time, vout, p2, vdd, guard=1e-9, after=0.0, span=SLOPE_SPAN):
    """Time constant, slew rate, start and window of a step in the first P2 after a given time.

    Returns seconds and volts per second. The start is the first instant at
    which vout has moved 1 % of the step from its level at the rise of P2, in
    the direction of the step, and the window runs from there to the fall.
    """
    if span <= 0:
        raise MeasError(f"slope span must be positive, got {span}")
    time = check_time(time)
    vout = np.asarray(vout, dtype=float)

    rise, stop = p2_window(time, p2, vdd, guard, after)
    fall = stop + guard
    initial, final = sample(time, vout, [rise, stop])
    step = final - initial
    if abs(step) < SMALLEST_STEP:
        raise MeasError(f"step of {step:.3g} V, too small to measure")

    inside = (time > rise) & (time < stop)
    grid = np.concatenate(([rise], time[inside], [stop]))
    level = np.concatenate(([initial], vout[inside], [final]))

    # start, against the step only, because SVMA1 can kick X1 the other way
    # as it turns on
    travel = np.sign(step) * (level - initial)
    edge = DEPARTURE * abs(step)
    moved = np.flatnonzero(travel > edge)
    if not len(moved) or moved[0] == len(grid) - 1:
        raise MeasError(f"vout never moves {DEPARTURE:.0%} of the step before {stop * 1e9:.6g} ns")
    first = moved[0]
    fraction = (edge - travel[first - 1]) / (travel[first] - travel[first - 1])
    start = grid[first - 1] + fraction * (grid[first] - grid[first - 1])

    # Tail time constant. The last exits from log-spaced bands are fitted
    # instead of the error itself, because the step rings and its error
    # passes through zero between the band edges.
    error = np.abs(level - final)
    bands = np.geomspace(FIT_UPPER, FIT_LOWER, FIT_BANDS)
    exits = np.array([_last_exit(grid, error, band * abs(step)) for band in bands])
    tau, _ = np.polyfit(-np.log(bands), exits, 1)
    if not tau > 0:
        raise MeasError(f"tail fit gives a time constant of {tau * 1e9:.3g} ns")

    # slew over a fixed span, so that one short simulator step cannot set it
    half = span / 2
    centres = grid[(grid >= start + half) & (grid <= stop - half)]
    if not len(centres):
        raise MeasError(f"window from {start * 1e9:.6g} to {stop * 1e9:.6g} ns is shorter than the slope span")
    slopes = (np.interp(centres + half, time, vout) - np.interp(centres - half, time, vout)) / span
    slew = float(np.max(np.abs(slopes)))

    return {"tau": tau, "slew": slew, "start": start - rise, "window": fall - start}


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
    parser.add_argument("--parameters", action="store_true",
                        help="also print the tail time constant, slew rate, start and window")
    parser.add_argument("--count", type=int, default=1,
                        help="time this many P2 phases and report the slowest")
    parser.add_argument("--stride", type=int, default=1, help="take every this many P2 phases")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    def measure():
        if args.count < 1 or args.stride < 1:
            raise MeasError(f"count and stride must be at least 1, got {args.count} and {args.stride}")
        if args.parameters and args.count > 1:
            raise MeasError("--parameters fits a single phase, so it needs a count of 1")
        if (args.ideal_step is None) != (args.array_ratio is None):
            raise MeasError("give both --ideal-step and --array-ratio, or neither")
        vdd = cli.supply(args.vdd)
        table = wrdata.read(cli.run_path(args.file))
        time = table.real("time")
        timed = []
        for after in phase_starts(time, table.real("p2"), vdd, args.after_ns * 1e-9, args.count, args.stride):
            duration, step, window = settling(
                time, table.real("vout"), table.real("p2"), vdd, args.tolerance, args.guard_ns * 1e-9, after)
            checked = None
            if args.ideal_step is not None:
                checked = step_error(time, table.real("vsum"), step, window, args.ideal_step, args.array_ratio)
            timed.append((duration, step, checked))

        # The step is the slowest phase's, the charge check the worst phase's.
        slowest = max(timed, key=lambda phase: phase[0])
        figures = [("t_settle_ns", 1e9 * slowest[0]), ("step_v", slowest[1])]
        if args.ideal_step is not None:
            error, expected = max((phase[2] for phase in timed), key=lambda check: abs(check[0]))
            figures += [("step_expected_v", expected), ("step_error_pct", error)]
        if args.count > 1:
            figures += [(f"t_settle_{number}_ns", 1e9 * phase[0]) for number, phase in enumerate(timed, 1)]
        if args.parameters:
            found = parameters(time, table.real("vout"), table.real("p2"), vdd,
                               args.guard_ns * 1e-9, args.after_ns * 1e-9)
            figures += [
                ("tau_ns",        1e9 * found["tau"]),
                ("slew_v_per_ns", 1e-9 * found["slew"]),
                ("start_ns",      1e9 * found["start"]),
                ("window_ns",     1e9 * found["window"]),
            ]
        return figures

    return cli.finish("settle", measure)


if __name__ == "__main__":
    sys.exit(main())
