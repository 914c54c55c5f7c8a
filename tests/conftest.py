# ==============================================================================
# conftest.py   Shared fixtures for the project tests
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


# ------------------------------------------------------------------------------
# Measurement scripts
# ------------------------------------------------------------------------------

def write_wrdata(path, columns):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names, blocks = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            blocks += [values.real, values.imag]
        else:
            names.append(name)
            blocks.append(values.astype(float))
    header = " " + " ".join(f"{name:<15}" for name in names)
    rows = ["".join(f"{value: .8e} " for value in row) for row in np.column_stack(blocks)]
    path.write_text("\n".join([header] + rows) + "\n")
    return path


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        assert name not in figures, f"figure {name} printed twice"
        figures[name] = float(value)
    return figures


@pytest.fixture
def wrdata_file(tmp_path):
    def write(name, columns):
        return write_wrdata(tmp_path / name, columns)
    return write


@pytest.fixture
def meas_command(tmp_path):
    def run(module, *args, vdd="1.2"):
        env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
        env.pop("SIGNOFF_VDD", None)
        if vdd is not None:
            env["SIGNOFF_VDD"] = vdd
        result = subprocess.run(
            [sys.executable, "-m", f"meas.{module}", *args],
            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
        result.figures = parse_figures(result.stdout) if result.returncode == 0 else {}
        return result
    return run
