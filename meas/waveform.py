# ==============================================================================
# waveform.py   Crossings, sampling and averages on a transient grid
# ==============================================================================

import numpy as np

from meas import MeasError


def check_time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasError(f"{len(time)} time points, at least 2 are needed")
    if np.any(np.diff(time) < 0):
        step = int(np.argmax(np.diff(time) < 0))
        raise MeasError(f"time runs backwards after {time[step]:.6g} s")
    return time


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings(time, values, level, edge):
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    time = check_time(time)
    values = np.asarray(values, dtype=float)

    # A sample exactly at the level counts as below it, so a waveform that
    # only touches the level gives no edge.
    above = values > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# ------------------------------------------------------------------------------
# Sampling and averages
# ------------------------------------------------------------------------------

def sample(time, values, instants):
    time = check_time(time)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasError(
            f"sampling instants {instants.min():.6g} to {instants.max():.6g} s "
            f"fall outside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    return np.interp(instants, time, np.asarray(values, dtype=float))


def mean(time, values, start, stop):
    time = check_time(time)
    values = np.asarray(values, dtype=float)
    if not stop > start:
        raise MeasError(f"averaging window {start:.6g} to {stop:.6g} s is empty")
    ends = sample(time, values, [start, stop])

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.concatenate(([ends[0]], values[inside], [ends[1]]))
    area = np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid))
    return area / (stop - start)


def p2_window(time, p2, vdd, guard, after):
    """First P2 high time after a given instant, less a guard at its end."""
    rises = crossings(time, p2, vdd / 2, "rise")
    rises = rises[rises > after]
    if not len(rises):
        raise MeasError(f"no rising edge of p2 after {after * 1e9:.6g} ns")
    start = rises[0]
    falls = crossings(time, p2, vdd / 2, "fall")
    falls = falls[falls > start]
    if not len(falls):
        raise MeasError(f"p2 does not fall after its rise at {start * 1e9:.6g} ns")
    stop = falls[0] - guard
    if stop <= start:
        raise MeasError(f"p2 is high for {(falls[0] - start) * 1e9:.6g} ns, no longer than the guard")
    return start, stop
