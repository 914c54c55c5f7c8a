# ==============================================================================
# cli.py   Shared command-line handling for the post scripts
# ==============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

from meas import MeasError


def run_path(name):
    path = Path(name)
    run_dir = os.environ.get("SIGNOFF_DIR")
    if run_dir and not path.is_absolute():
        path = Path(run_dir) / path
    return path


def supply(option):
    if option is not None:
        value, source = option, "--vdd"
    else:
        text = os.environ.get("SIGNOFF_VDD")
        if text is None or not text.strip():
            raise MeasError("no supply voltage: set SIGNOFF_VDD or give --vdd")
        try:
            value = float(text)
        except ValueError:
            raise MeasError(f"SIGNOFF_VDD is not a number: {text!r}") from None
        source = "SIGNOFF_VDD"
    if not math.isfinite(value) or value <= 0:
        raise MeasError(f"{source} must be a positive voltage, got {value}")
    return value


def parser(prog, description):
    return argparse.ArgumentParser(prog=f"python3 -m meas.{prog}", description=description)


def figure_line(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    if not math.isfinite(value):
        raise MeasError(f"{name} came out as {value}")
    return f"{name} = {value:.6g}"


def finish(prog, measure):
    # Figures are formatted in full before any is printed, so a failure never
    # leaves a partial set on stdout.
    try:
        lines = [figure_line(name, value) for name, value in measure()]
    except MeasError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
