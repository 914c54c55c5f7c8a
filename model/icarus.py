# ==============================================================================
# icarus.py   Compile and run the model testbenches in Icarus
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

from model.blocks import ROOT, BenchError, figures

SOURCES = {
    "model_tb":  ["model/ganvar_model.sv", "model/model_tb.sv"],
    "replay_tb": ["model/ganvar_model.sv", "model/replay_tb.sv"],
}


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def compile_bench(top, parameters, folder, name):
    """Build one testbench with its model parameters; returns the image path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(image)]
    for key, value in parameters.items():
        command.append(f"-P{top}.{key}={value!r}" if isinstance(value, float) else f"-P{top}.{key}={value}")
    command += [str(ROOT / source) for source in SOURCES[top]]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed on {top}: {result.stderr.strip()}")
    return image


def run_bench(image, plusargs, folder):
    command = [tool("vvp"), "-n", str(image)] + [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "$finish called" not in result.stdout + result.stderr:
        raise BenchError(f"vvp {image.name} {' '.join(command[3:])} failed: {(result.stdout + result.stderr).strip()}")
    return figures(result.stdout)
