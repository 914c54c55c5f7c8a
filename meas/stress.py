# ==============================================================================
# stress.py   Largest terminal voltage of every MOS in a subcircuit
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np

from meas import MeasError, cli, wrdata

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def devices(text, subckt):
    """MOS instances of one subcircuit as (name, drain, gate, source) and its port list."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, found, body = None, [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            ports = [word.lower() for word in words[2:] if "=" not in word]
            body = True
        elif body and keyword == ".ends":
            break
        elif body and keyword.startswith("x") and len(words) >= 6 and words[5].lower() in MOS_MODELS:
            found.append((words[0].lower(), words[1].lower(), words[2].lower(), words[3].lower()))
    if ports is None:
        raise MeasError(f"no subcircuit {subckt!r}")
    if not found:
        raise MeasError(f"subcircuit {subckt!r} holds no MOS of {', '.join(MOS_MODELS)}")
    return ports, found


def worst(table, instances, mos, ground="vss", supply="vdd"):
    """Largest |Vgs|, |Vgd| or |Vds| over time, with the device that holds it."""
    zero = np.zeros(len(table))

    def node(instance, name):
        if name == ground:
            return zero
        if name == supply:
            return table.real(supply)
        return table.real(f"{instance}_{name}")

    best = (-1.0, None)
    for instance in instances:
        for name, drain, gate, source in mos:
            vd, vg, vs = node(instance, drain), node(instance, gate), node(instance, source)
            for pair, difference in (("gs", vg - vs), ("gd", vg - vd), ("ds", vd - vs)):
                peak = float(np.max(np.abs(difference)))
                if peak > best[0]:
                    best = (peak, f"{instance}.{name} v{pair}")
    return best


def main(argv=None):
    parser = cli.parser("stress", "Largest gate-source, gate-drain or drain-source voltage of every MOS "
                        "of a subcircuit, over every saved instance, as a ratio to the supply.")
    parser.add_argument("--file", required=True)
    parser.add_argument("--netlist", required=True, help="SPICE file holding the subcircuit")
    parser.add_argument("--subckt", required=True)
    parser.add_argument("--instances", required=True, help="comma-separated column prefixes")
    parser.add_argument("--name", default="stress")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    def measure():
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", args.name):
            raise MeasError(f"{args.name!r} cannot start a figure name")
        instances = [word.strip().lower() for word in args.instances.split(",") if word.strip()]
        if not instances:
            raise MeasError("no instances given")
        vdd = cli.supply(args.vdd)
        path = Path(args.netlist)
        try:
            text = path.read_text()
        except OSError as error:
            raise MeasError(f"{path}: {error.strerror}") from None
        _, mos = devices(text, args.subckt)
        table = wrdata.read(cli.run_path(args.file))
        peak, where = worst(table, instances, mos)
        print(f"stress: largest {peak:.4f} V at {where}", file=sys.stderr)
        return [(f"{args.name}_ratio", peak / vdd), (f"{args.name}_v", peak)]

    return cli.finish("stress", measure)


if __name__ == "__main__":
    sys.exit(main())
