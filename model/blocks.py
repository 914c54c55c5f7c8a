# ==============================================================================
# blocks.py   Block benches that parameterise the loop model
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r"^(\.inc(?:lude)?)\s+(\S+)\s*$", re.IGNORECASE)
NGSPICE_FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                             r"no such vector|cannot recover", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    """A block bench that did not run, or did not print what the model needs."""


# Each block bench: its deck and the post scripts that signoff runs after it
BLOCKS = {
    "settle":        ("benches/settle.sp",
                      ["python3 -m meas.settle --after-ns 1700 --ideal-step 0.6 --array-ratio 2"]),
    "int1_dc":       ("benches/int1_dc.sp", ["python3 -m meas.int1dc --after-ns 1700"]),
    "int1_hold":     ("benches/int1_hold.sp",
                      ["python3 -m meas.steps --file int1_hold.txt --column x1 --clock p2 --name x1 "
                       "--first-of 6 --after-ns 1700"]),
    "amp_gain":      ("benches/amp_gain.sp", []),
    "quant_resolve": ("benches/quant_resolve.sp", []),
    "noise":         ("benches/noise.sp", []),
    "noise_low":     ("benches/noise_low.sp", []),
}


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR", "VDD", "CORNER")}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this through signoff") from None


def compose(deck, header, netlist):
    """The deck with the corner's header and netlist, and includes from the project root."""
    lines = (ROOT / deck).read_text().splitlines()
    if not lines:
        raise BenchError(f"{deck} is empty")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not Path(match.group(2)).is_absolute():
            line = f"{match.group(1)} {ROOT / match.group(2)}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_block(name, env, log=sys.stderr):
    deck, posts = BLOCKS[name]
    return run_deck(name, deck, posts, env, log)


def run_deck(name, deck, posts, env, log=sys.stderr):
    """One deck in its own folder under SIGNOFF_DIR, then its post scripts."""
    folder = Path(env["DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(compose(deck, env["HEADER"], env["NETLIST"]))

    child = dict(os.environ, SIGNOFF_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as output:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, env=child).returncode
    text = (folder / "run.log").read_text(errors="replace")
    failure = NGSPICE_FAILURE.search(text)
    if status != 0 or failure:
        reason = f"exit status {status}" if status else f"'{failure.group(0).strip()}'"
        raise BenchError(f"{name}: ngspice failed at {env['CORNER']} ({reason}), see {folder / 'run.log'}")
    found = figures(text)

    for post in posts:
        result = subprocess.run(post, shell=True, cwd=ROOT, env=child, capture_output=True, text=True)
        (folder / "post.log").open("a").write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{name}: '{post}' failed: {result.stderr.strip()}")
        found.update(figures(result.stdout))
    print(f"{name}: {len(found)} figures at {env['CORNER']}", file=log)
    return found


def need(found, name, low, high):
    """A figure that must be present, finite and inside a plausible range."""
    if name not in found:
        raise BenchError(f"no figure {name}")
    value = found[name]
    if not math.isfinite(value) or not low <= value <= high:
        raise BenchError(f"{name} = {value} lies outside {low} to {high}")
    return value
