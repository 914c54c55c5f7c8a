# ==============================================================================
# pins.py   Charge and peak current per period at the analog pins
# ==============================================================================

import sys

import numpy as np

from meas import MeasError, cli, wrdata
from meas.waveform import check_time, crossings, mean

PINS = ("vcm", "vrefp", "vrefn", "inp", "inn")
RANGES = ("low", "wide")


# ------------------------------------------------------------------------------
# Integrals
# ------------------------------------------------------------------------------

def window(time, values, start, stop):
    """Samples from start to stop, with both ends interpolated."""
    time = check_time(time)
    values = np.asarray(values, dtype=float)
    if not stop > start:
        raise MeasError(f"window {start:.6g} to {stop:.6g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasError(f"window {start:.6g} to {stop:.6g} s falls outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return grid, level


def split_charge(time, current):
    """Charge carried in each direction by a piecewise-linear current."""
    step = np.diff(time)
    first, second = current[:-1], current[1:]
    inward = np.zeros_like(step)
    outward = np.zeros_like(step)

    same = first * second >= 0
    area = 0.5 * (first + second) * step
    inward[same] = np.where(area[same] > 0, area[same], 0.0)
    outward[same] = np.where(area[same] < 0, -area[same], 0.0)

    # A segment that changes sign splits at its zero
    cross = ~same
    fraction = first[cross] / (first[cross] - second[cross])
    head = 0.5 * first[cross] * fraction * step[cross]
    tail = 0.5 * second[cross] * (1 - fraction) * step[cross]
    inward[cross] = np.maximum(head, 0) + np.maximum(tail, 0)
    outward[cross] = -np.minimum(head, 0) - np.minimum(tail, 0)
    return float(inward.sum()), float(outward.sum())


# ------------------------------------------------------------------------------
# Periods
# ------------------------------------------------------------------------------

def boundaries(time, p1, vdd, after):
    """Middle of every P1 after a given instant."""
    rises = crossings(time, p1, vdd / 2, "rise")
    falls = crossings(time, p1, vdd / 2, "fall")
    middles = []
    for rise in rises[rises > after]:
        later = falls[falls > rise]
        if len(later):
            middles.append(0.5 * (rise + later[0]))
    return np.array(middles)


def periods(time, p1, rng, vdd, after, tolerance=0.1):
    """(start, stop, range) of every clock period between two P1 middles."""
    middles = boundaries(time, p1, vdd, after)
    if len(middles) < 2:
        raise MeasError(f"{len(middles)} P1 phases after {after * 1e9:.6g} ns, at least 2 are needed")
    spans = np.diff(middles)
    nominal = np.median(spans)

    # A reset leaves a longer span, and a period that holds a RANGE edge
    # belongs to neither range, so both are left out.
    found = []
    for start, stop in zip(middles[:-1], middles[1:]):
        if abs((stop - start) / nominal - 1) > tolerance:
            continue
        inside = (time >= start) & (time <= stop)
        levels = np.concatenate((np.interp([start, stop], time, rng), rng[inside]))
        if np.all(levels > vdd / 2):
            found.append((start, stop, "low"))
        elif np.all(levels < vdd / 2):
            found.append((start, stop, "wide"))
    return found


def gap(time, leaving, entering, vdd, start, stop):
    """Non-overlap gap inside a period: one phase leaves 0.9 VDD, the next passes 0.1 VDD."""
    falls = crossings(time, leaving, 0.9 * vdd, "fall")
    falls = falls[(falls > start) & (falls < stop)]
    if len(falls) != 1:
        raise MeasError(f"{len(falls)} phase ends in the period from {start * 1e9:.6g} ns, expected 1")
    rises = crossings(time, entering, 0.1 * vdd, "rise")
    rises = rises[(rises > falls[0]) & (rises < stop)]
    if not len(rises):
        raise MeasError(f"no phase follows the one ending at {falls[0] * 1e9:.6g} ns")
    return falls[0], rises[0]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def period_table(table, vdd, after):
    time = table.real("time")
    p1, p2 = table.real("p1"), table.real("p2")
    found = periods(time, p1, table.real("rng"), vdd, after)
    rows = []
    for start, stop, name in found:
        row = {"range": name, "start": start, "stop": stop}
        gaps = {"p1_end": gap(time, p1, p2, vdd, start, stop), "p2_end": gap(time, p2, p1, vdd, start, stop)}
        for pin in PINS:
            current = table.real(f"i_{pin}")
            grid, level = window(time, current, start, stop)
            row[f"{pin}_in"], row[f"{pin}_out"] = split_charge(grid, level)
            row[f"{pin}_peak"] = float(np.max(np.abs(level)))
            for label, (begin, end) in gaps.items():
                grid, level = window(time, current, begin, end)
                drawn, returned = split_charge(grid, level)
                row[f"{pin}_{label}"] = drawn - returned
        levels = {pin: mean(time, table.real(f"v_{pin}"), start, stop) for pin in ("vcm", "inp", "inn")}
        row["common"] = 2 * levels["vcm"] - levels["inp"] - levels["inn"]
        rows.append(row)
    return rows


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def figures(rows, units_pf, least=2):
    result = []
    for name in RANGES:
        part = [row for row in rows if row["range"] == name]
        if len(part) < least:
            raise MeasError(f"{len(part)} periods on the {name} range, at least {least} are needed")
        result.append((f"periods_{name}", len(part)))
        for pin in PINS:
            drawn = np.array([row[f"{pin}_in"] for row in part])
            returned = np.array([row[f"{pin}_out"] for row in part])
            peak = np.array([row[f"{pin}_peak"] for row in part])
            result += [
                (f"{pin}_{name}_in_max_pc", 1e12 * drawn.max()),
                (f"{pin}_{name}_in_mean_pc", 1e12 * drawn.mean()),
                (f"{pin}_{name}_out_max_pc", 1e12 * returned.max()),
                (f"{pin}_{name}_out_mean_pc", 1e12 * returned.mean()),
                (f"{pin}_{name}_peak_ma", 1e3 * peak.max()),
                (f"{pin}_{name}_p1_end_pc", 1e12 * largest([row[f"{pin}_p1_end"] for row in part])),
                (f"{pin}_{name}_p2_end_pc", 1e12 * largest([row[f"{pin}_p2_end"] for row in part])),
            ]

        # Units B to D take their signal charge from VCM on each side. The
        # two sides cancel at the pin but for the common-mode term below.
        net = np.array([row["vcm_in"] - row["vcm_out"] for row in part])
        array = units_pf[name] * 1e-12 * np.array([row["common"] for row in part])
        result += [
            (f"vcm_{name}_array_pc", 1e12 * array.mean()),
            (f"vcm_{name}_vss_pc", 1e12 * (net - array).mean()),
        ]

    # VCM is only released in the gap after P2, so whatever it delivers
    # there goes through a switch that is still on to another node.
    worst = largest([row["vcm_p2_end"] for row in rows])
    result.append(("vcm_p2_end_pc", 1e12 * worst))
    return result


def main(argv=None):
    parser = cli.parser("pins", "Charge and peak current per period at the analog pins.")
    parser.add_argument("--file", default="int1_pins.txt")
    parser.add_argument("--after-ns", type=float, default=0.0, help="ignore P1 phases before this time")
    parser.add_argument("--units-low-pf", type=float, default=12.0,
                        help="units B to D per side, switched to VCM on the low range")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    def measure():
        vdd = cli.supply(args.vdd)
        if args.units_low_pf < 0:
            raise MeasError(f"--units-low-pf must not be negative, got {args.units_low_pf}")
        table = wrdata.read(cli.run_path(args.file))
        rows = period_table(table, vdd, args.after_ns * 1e-9)
        return figures(rows, {"low": args.units_low_pf, "wide": 0.0})

    return cli.finish("pins", measure)


if __name__ == "__main__":
    sys.exit(main())
