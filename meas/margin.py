# ==============================================================================
# margin.py   Phase margin from AC loop-gain files
# ==============================================================================

import glob
import os
import re
import sys

import numpy as np

from meas import MeasError, cli, wrdata


def phase_margin(frequency, loop_gain, source="loop gain"):
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if len(frequency) < 2:
        raise MeasError(f"{source}: {len(frequency)} frequency points, at least 2 are needed")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasError(f"{source}: frequencies must be positive and rising")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasError(f"{source}: loop gain is exactly zero at some frequency")
    if magnitude[0] <= 1:
        raise MeasError(f"{source}: |T| = {magnitude[0]:.4g} at {frequency[0]:.4g} Hz, below unity from the start")

    # A loop gain that starts near 180 degrees would give a margin near 360,
    # so the sign convention is checked before anything is measured.
    if loop_gain[0].real <= 0:
        raise MeasError(
            f"{source}: T is not positive at {frequency[0]:.4g} Hz "
            f"(phase {np.degrees(np.angle(loop_gain[0])):.1f} deg), check the loop-gain sign")

    below = np.flatnonzero(magnitude < 1)
    if not len(below):
        raise MeasError(f"{source}: |T| stays above unity up to {frequency[-1]:.4g} Hz")
    high = below[0]
    low = high - 1

    # Unity crossing, log-log interpolation
    log_f = np.log(frequency)
    log_m = np.log(magnitude)
    fraction = -log_m[low] / (log_m[high] - log_m[low])
    log_unity = log_f[low] + fraction * (log_f[high] - log_f[low])

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase_unity = phase[low] + fraction * (phase[high] - phase[low])
    return float(np.exp(log_unity)), float(180.0 + phase_unity)


# ------------------------------------------------------------------------------
# Files and patterns
# ------------------------------------------------------------------------------

def expand(patterns):
    base = os.environ.get("SIGNOFF_DIR") or "."
    paths = []
    for pattern in patterns:
        if not glob.has_magic(pattern):
            paths.append(cli.run_path(pattern))
            continue
        matches = sorted(glob.glob(pattern, root_dir=base))
        if not matches:
            raise MeasError(f"no file matches {pattern} in {base}")
        paths.extend(cli.run_path(match) for match in matches)
    return paths


def tag(path):
    name = path.stem
    if not re.fullmatch(r"[A-Za-z0-9_]+", name) or name in ("dm", "cm"):
        raise MeasError(f"{path}: file name {name!r} cannot be used in a figure name")
    return name


def file_margin(path):
    table = wrdata.read(path)
    if table.scale_name != "frequency":
        raise MeasError(f"{path}: scale is {table.scale_name!r}, an AC result is needed")
    return phase_margin(table.scale, table.complex("lg"), str(path))


def margins(dm_patterns, cm_patterns):
    groups = {"dm": expand(dm_patterns), "cm": expand(cm_patterns)}
    seen = {}
    worst = {}
    figures = []
    for mode, paths in groups.items():
        for path in paths:
            name = tag(path)
            if name in seen:
                raise MeasError(f"{path} and {seen[name]} give the same figure names")
            seen[name] = path
            unity, margin = file_margin(path)
            figures += [(f"pm_{name}_deg", margin), (f"ugf_{name}_mhz", unity / 1e6)]
            worst[mode] = min(worst.get(mode, margin), margin)
    return [(f"pm_{mode}_deg", worst[mode]) for mode in groups] + figures


def main(argv=None):
    parser = cli.parser("margin", "Phase margins of differential and common-mode loop gains.")
    parser.add_argument("--dm", nargs="+", required=True, metavar="FILE", help="differential loop-gain files")
    parser.add_argument("--cm", nargs="+", required=True, metavar="FILE", help="common-mode loop-gain files")
    args = parser.parse_args(argv)
    return cli.finish("margin", lambda: margins(args.dm, args.cm))


if __name__ == "__main__":
    sys.exit(main())
