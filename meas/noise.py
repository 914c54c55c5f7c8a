# ==============================================================================
# noise.py   In-band white, flicker and total noise from .noise summaries
# ==============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np

from meas import MeasError, cli, wrdata

ENTRY = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
OUTPUT_PREFIX = "onoise_total_"
FLICKER_SUFFIXES = ("_flicker", "_1overf")
GATE_CURRENT_SUFFIXES = ("_igs", "_igd")
GAIN_SPREAD = 0.05


def entries(path):
    """Every 'name = value' line of an ngspice print, in order, repeats kept.

    PSP lists two flicker sources of a device under the same name, so the
    lines are not folded into a dictionary.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasError(f"cannot read {path}: {error.strerror}") from None
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        match = ENTRY.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasError(f"{path}:{number}: not a number: {match.group(2)!r}") from None
        if not math.isfinite(value) or value < 0:
            raise MeasError(f"{path}:{number}: {match.group(1)} = {value}")
        found.append((match.group(1).lower(), value))
    if not found:
        raise MeasError(f"{path}: no 'name = value' lines")
    return found


def scalar(found, name, source="print"):
    values = [value for key, value in found if key == name]
    if len(values) != 1:
        raise MeasError(f"{source}: {len(values)} entries named {name}, expected one")
    return values[0]


def output_sum(found, suffixes):
    """Root sum of squares of the integrated output entries with these suffixes."""
    terms = [value for key, value in found
             if key.startswith(OUTPUT_PREFIX) and key.endswith(suffixes)]
    return math.sqrt(sum(value * value for value in terms)), len(terms)


def band_flicker(found, source="print"):
    """Flicker and gate-current parts of the output noise over the band, in volts rms.

    The suffixed entries are the sources of each device; each gives its own
    rms, so they add as squares. Only the flicker entries are kept.
    """
    total = scalar(found, "onoise_total", source)
    flicker, count = output_sum(found, FLICKER_SUFFIXES)
    if count == 0:
        raise MeasError(f"{source}: no flicker entries (is the summary printed with 'print all'?)")
    gate, _ = output_sum(found, GATE_CURRENT_SUFFIXES)
    if flicker > total * (1 + 1e-6):
        raise MeasError(f"{source}: flicker of {flicker:.4g} V exceeds the output total of {total:.4g} V")
    return flicker, gate, total


def noise_gain(frequency, response, low, high, spread=GAIN_SPREAD):
    """Mean magnitude of the response from low to high, which must be flat."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if inside.sum() < 2:
        raise MeasError(f"fewer than two gain points from {low:g} to {high:g} Hz")
    band = magnitude[inside]
    gain = float(np.mean(band))
    if not gain > 0:
        raise MeasError("the noise gain is zero")
    if (band.max() - band.min()) > spread * gain:
        raise MeasError(f"noise gain runs from {band.min():.4g} to {band.max():.4g} over the band")
    return gain


def main(argv=None):
    parser = cli.parser("noise", "Folded white, in-band flicker and total input-referred noise.")
    parser.add_argument("--white", default="white.txt", help="print of noise_white_uv")
    parser.add_argument("--band", default="p2_band.txt", help="print all of the in-band noise summary")
    parser.add_argument("--gain", default="gain.txt", help="wrdata of the noise-gain response")
    parser.add_argument("--gain-from-hz", type=float, default=2e3)
    parser.add_argument("--gain-to-hz", type=float, default=20e3)
    args = parser.parse_args(argv)

    def measure():
        if not 0 < args.gain_from_hz < args.gain_to_hz:
            raise MeasError(f"gain read from {args.gain_from_hz} to {args.gain_to_hz} Hz")
        white_path = cli.run_path(args.white)
        white = scalar(entries(white_path), "noise_white_uv", str(white_path))
        band_path = cli.run_path(args.band)
        flicker, gate, total = band_flicker(entries(band_path), str(band_path))
        table = wrdata.read(cli.run_path(args.gain))
        gain = noise_gain(table.scale, table.complex("gain"), args.gain_from_hz, args.gain_to_hz)

        flicker_uv = 1e6 * flicker / gain
        return [
            ("noise_gain_lf",          gain),
            ("x1_band_total_uv",       1e6 * total),
            ("x1_flicker_uv",          1e6 * flicker),
            ("x1_gate_current_uv",     1e6 * gate),
            ("noise_white_uv",         white),
            ("noise_flicker_uv",       flicker_uv),
            ("noise_uv",               math.hypot(white, flicker_uv)),
        ]

    return cli.finish("noise", measure)


if __name__ == "__main__":
    sys.exit(main())
