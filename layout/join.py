# ==============================================================================
# join.py   Parallel MOS segments of an extraction joined
# ==============================================================================

# Magic writes every drawn finger as a device of its own. Segments that share
# their four nets, model, length and finger width become one device with w
# summed, ng the finger count and the junction areas summed by terminal. The
# kit divides the outer fringe capacitance (cfrw) by ng, while each ng = 1
# segment carries it whole, so the fringe that the segments held beyond the
# joined device is written back as gate-drain and gate-source capacitors.
# The joined netlist then simulates like Magic's.

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}
AREAS = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class JoinError(Exception):
    """A netlist or model card that cannot be read."""


def value(text):
    match = NUMBER.match(text.strip().lower())
    if not match or match.group(2) not in SCALE:
        raise JoinError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def spice(number):
    return f"{number:.6g}"


# ------------------------------------------------------------------------------
# Kit fringe capacitance
# ------------------------------------------------------------------------------

def fringe_per_width(card_text):
    """cfrw of each MOS model at ng = 1, in F per um of finger width."""
    found = {}
    for cell, model in MOS_MODELS.items():
        start = re.search(rf"^\.model\s+{model}\s", card_text, re.MULTILINE | re.IGNORECASE)
        if not start:
            raise JoinError(f"model {model} is not in the kit's parameter file")
        end = re.search(r"^\.model\s", card_text[start.end():], re.MULTILINE | re.IGNORECASE)
        block = card_text[start.end():start.end() + end.start()] if end else card_text[start.end():]
        match = re.search(r"\bcfrw\s*=\s*'\s*([-+0-9.eE]+)\s*/\s*ng\s*'", block)
        if not match:
            raise JoinError(f"no cfrw of the form 'C / ng' in model {model}")
        found[cell] = float(match.group(1))
    return found


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(fields):
    name, drain, gate, source, bulk, model = fields[:6]
    params = OrderedDict()
    for item in fields[6:]:
        if "=" not in item:
            raise JoinError(f"{name}: parameter without a value: {item!r}")
        key, text = item.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l") + AREAS:
        if key not in params:
            raise JoinError(f"{name}: no {key}")
    if "m" in params and value(params["m"]) != 1:
        raise JoinError(f"{name}: m = {params['m']} is not joined")
    return {"name": name, "d": drain, "g": gate, "s": source, "b": bulk, "model": model,
            "params": params, "ng": int(round(value(params.get("ng", "1"))))}


def join(text, fringe):
    """The netlist with its parallel segments joined; returns (text, segments, devices)."""
    out, groups, order = [], {}, []
    segments = 0
    for line in logical_lines(text):
        fields = line.split()
        if not fields or not fields[0][0] in "Xx" or len(fields) < 6 or fields[5] not in MOS_MODELS:
            out.append(line)
            continue
        device = parse_mos(fields)
        segments += 1
        width = value(device["params"]["w"]) / device["ng"]
        key = (device["model"], device["g"], device["b"], frozenset((device["d"], device["s"])),
               device["params"]["l"], spice(width),
               tuple(sorted((k, v) for k, v in device["params"].items() if k not in ("w", "ng") + AREAS)))
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(key)
        groups[key].append(device)

    lines, fringe_lines = [], []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        members = groups[item]
        first = members[0]
        drain, source = first["d"], first["s"]
        total = {key: 0.0 for key in AREAS}
        width = fingers = 0
        segment_fringe = 0.0
        for device in members:
            same = device["d"] == drain
            for key in AREAS:
                target = key if same else {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key]
                total[target] += value(device["params"][key])
            width += value(device["params"]["w"])
            fingers += device["ng"]
            segment_fringe += value(device["params"]["w"]) / device["ng"]
        params = OrderedDict(first["params"])
        params["w"] = spice(width)
        params["ng"] = str(fingers)
        for key in AREAS:
            params[key] = spice(total[key])
        text_params = " ".join(f"{key}={val}" for key, val in params.items())
        lines.append(f"{first['name']} {drain} {first['g']} {source} {first['b']} {first['model']} {text_params}")

        # Outer fringe of the segments beyond the joined device, per side
        extra = fringe[first["model"]] * (segment_fringe - width / fingers) * 1e6
        if extra > 0:
            if first["g"] != drain:
                fringe_lines.append(f"Cf{len(fringe_lines)} {first['g']} {drain} {spice(extra)}")
            if first["g"] != source:
                fringe_lines.append(f"Cf{len(fringe_lines)} {first['g']} {source} {spice(extra)}")

    for index, line in enumerate(lines):
        if re.match(r"^\.ends\b", line, re.IGNORECASE):
            lines[index:index] = fringe_lines
            break
    else:
        raise JoinError("no .ends line")
    return "\n".join(lines) + "\n", segments, len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/join.py", description=__doc__)
    parser.add_argument("netlist", help="Magic's extracted netlist")
    parser.add_argument("output", help="joined netlist to write")
    parser.add_argument("--models", required=True, help="the kit's sg13g2_moslv_parm.lib")
    args = parser.parse_args(argv)
    try:
        fringe = fringe_per_width(Path(args.models).read_text())
        text, segments, devices = join(Path(args.netlist).read_text(), fringe)
    except (JoinError, OSError) as error:
        print(f"join: {error}", file=sys.stderr)
        return 1
    header = f"* generated by layout/join.py from {args.netlist}: {segments} MOS segments joined into {devices}\n"
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(header + text)
    print(f"join: {segments} MOS segments joined into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
