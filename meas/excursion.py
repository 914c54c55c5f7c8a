# ==============================================================================
# excursion.py   Settling of X1 from VCM in successive P2 phases
# ==============================================================================

import sys

import numpy as np

from meas import MeasError, cli, wrdata
from meas.settle import parameters, settling
from meas.waveform import check_time, crossings


def p2_rises(time, p2, vdd, after, count):
    """The first count rising edges of P2 after a given time."""
    rises = crossings(check_time(time), p2, vdd / 2, "rise")
    rises = rises[rises > after]
    if len(rises) < count:
        raise MeasError(f"{len(rises)} rises of p2 after {after * 1e9:.6g} ns, {count} are needed")
    return rises[:count]


def phases(time, vout, p2, vdd, after, count, tolerance=1e-3, guard=1e-9):
    """Settling time and model parameters of each of count P2 phases.

    Each phase is measured from its own rise, so its step is the excursion
    from the parked level to the value it settles at.
    """
    time = check_time(time)
    vout = np.asarray(vout, dtype=float)
    found = []
    for rise in p2_rises(time, p2, vdd, after, count):
        before = rise - 1e-9
        duration, excursion, _ = settling(time, vout, p2, vdd, tolerance, guard, before)
        fitted = parameters(time, vout, p2, vdd, guard, before)
        found.append(dict(fitted, rise=rise, t_settle=duration, excursion=excursion))
    return found


def effective_slew(duration, excursion, tau, tolerance=1e-3, ceiling=1e12):
    """Slew rate at which the loop model takes duration to settle the excursion.

    The model slews until the error is slew times tau and then settles
    exponentially, so from its start it needs E/S - tau + tau ln(S tau / (t E))
    to reach the band t E. A duration within the linear part alone needs no
    slewing, and the ceiling is returned.
    """
    size = abs(excursion)
    if not (size > 0 and tau > 0 and duration > 0 and 0 < tolerance < 1):
        raise MeasError(f"cannot fit a slew rate to {duration:.3g} s, {excursion:.3g} V, tau {tau:.3g} s")
    if duration <= tau * np.log(1 / tolerance):
        return ceiling

    def model_time(slew):
        return size / slew - tau + tau * np.log(slew * tau / (tolerance * size))

    # model_time falls with the slew rate from the linear limit S = E/tau
    # down, so bisect in the logarithm
    low, high = 1e-9 * size / tau, size / tau
    for _ in range(200):
        middle = np.sqrt(low * high)
        if model_time(middle) > duration:
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high))


def envelope(found, tolerance=1e-3):
    """Slowest fit over the phases: longest tau, shortest window, lowest slew.

    The slew rate of each phase is the one at which the model, with the
    longest tau and shortest window, settles it in the measured time.
    """
    if not found:
        raise MeasError("no phases to fit")
    tau = max(phase["tau"] for phase in found)
    window = min(phase["window"] for phase in found)
    slews = [min(phase["slew"], effective_slew(from_start(phase, window), phase["excursion"], tau, tolerance))
             for phase in found]
    return {"tau": tau, "slew": min(slews), "window": window}


def from_start(phase, window):
    """Settling time of a phase counted from the start of the fit's window.

    A phase's start and window add up to its P2 length, so the fit's window
    starts that length less the window after the rise.
    """
    duration = phase["t_settle"] - (phase["start"] + phase["window"] - window)
    if duration <= 0:
        raise MeasError(f"a phase settles {-duration * 1e9:.3g} ns before the fit's window starts")
    return duration


def largest(found):
    """The phase with the largest excursion; the later one of two equal."""
    sizes = [abs(phase["excursion"]) for phase in found]
    return found[len(sizes) - 1 - int(np.argmax(sizes[::-1]))]


def fit_group(text, count):
    """NAME:1,2,7 into the name and its phase numbers."""
    name, colon, numbers = text.partition(":")
    if not colon or not name.isidentifier():
        raise MeasError(f"a fit is NAME:PHASES, got {text!r}")
    try:
        chosen = [int(word) for word in numbers.split(",")]
    except ValueError:
        raise MeasError(f"fit phases must be whole numbers, got {text!r}") from None
    if any(not 1 <= number <= count for number in chosen) or len(set(chosen)) != len(chosen):
        raise MeasError(f"fit phases in {text!r} must be distinct and lie from 1 to {count}")
    return name, chosen


def main(argv=None):
    parser = cli.parser("excursion", "Settling from VCM in each of several P2 phases, and the slowest fit of each group.")
    parser.add_argument("--file", default="excursion.txt")
    parser.add_argument("--after-ns", type=float, default=1700.0, help="phases are counted from the first P2 after this")
    parser.add_argument("--count", type=int, default=5)
    parser.add_argument("--tolerance", type=float, default=1e-3, help="band as a fraction of the final value")
    parser.add_argument("--guard-ns", type=float, default=1.0)
    parser.add_argument("--fit", action="append", required=True,
                        help="NAME:PHASES, a fit over the phases listed (counted from 1); may repeat")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    def measure():
        if args.count < 1:
            raise MeasError(f"count must be at least 1, got {args.count}")
        vdd = cli.supply(args.vdd)
        table = wrdata.read(cli.run_path(args.file))
        found = phases(table.real("time"), table.real("vout"), table.real("p2"), vdd,
                       args.after_ns * 1e-9, args.count, args.tolerance, args.guard_ns * 1e-9)
        figures = []
        for number, phase in enumerate(found, 1):
            figures += [
                (f"excursion_{number}_v",      phase["excursion"]),
                (f"t_settle_{number}_ns",      1e9 * phase["t_settle"]),
                (f"tau_{number}_ns",           1e9 * phase["tau"]),
                (f"slew_{number}_v_per_ns",    1e-9 * phase["slew"]),
                (f"start_{number}_ns",         1e9 * phase["start"]),
                (f"window_{number}_ns",        1e9 * phase["window"]),
            ]
        groups = [fit_group(text, args.count) for text in args.fit]
        names = [name for name, _ in groups]
        if len(set(names)) != len(names):
            raise MeasError(f"fit names repeat: {' '.join(names)}")
        for name, chosen in groups:
            members = [found[number - 1] for number in chosen]
            fit = envelope(members, args.tolerance)
            peak = largest(members)
            figures += [
                (f"{name}_tau_ns",             1e9 * fit["tau"]),
                (f"{name}_slew_v_per_ns",      1e-9 * fit["slew"]),
                (f"{name}_window_ns",          1e9 * fit["window"]),
                (f"{name}_excursion_max_v",    abs(peak["excursion"])),
                (f"{name}_t_settle_peak_ns",   1e9 * peak["t_settle"]),
            ]
        return figures

    return cli.finish("excursion", measure)


if __name__ == "__main__":
    sys.exit(main())
