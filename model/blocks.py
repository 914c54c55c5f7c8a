# ==============================================================================
# blocks.py   Block benches that parameterise the loop model
# ==============================================================================

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r"^(\.inc(?:lude)?)\s+(\S+)\s*$", re.IGNORECASE)
NGSPICE_FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                             r"no such vector|cannot recover", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    """A block bench that did not run, or did not print what the model needs."""


# Block benches of the model, each run with the deck and post script that its
# configuration gives it, so the model sees what signoff judges.
BLOCKS = ("settle", "excursion", "int1_dc", "int1_hold", "amp_gain", "quant_resolve", "noise", "noise_low")
CONFIGURATIONS = ("signoff/ganvar.toml", "benches/review.toml")


def bench_entry(name):
    """Deck and post commands of a bench, from the first configuration that holds it."""
    for config in CONFIGURATIONS:
        for bench in tomllib.loads((ROOT / config).read_text()).get("bench", []):
            if bench.get("name") == name:
                if "deck" not in bench:
                    raise BenchError(f"{config}: bench {name} has no deck")
                return bench["deck"], [bench["post"]] if "post" in bench else []
    raise BenchError(f"no configuration holds a bench {name}")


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
    deck, posts = bench_entry(name)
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
