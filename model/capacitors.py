# ==============================================================================
# capacitors.py   Loop coefficients from the netlist's capacitors
# ==============================================================================

import re

from model.blocks import BenchError

# cap_cmim of the kit: 1.5 fF/um2 of area and 0.04 fF/um of edge. The process
# corner scales the area term of every capacitor alike, so ratios are taken
# at these values.
AREA_F_PER_UM2 = 1.5e-15
EDGE_F_PER_UM = 40e-18

SIZE = re.compile(r"^([0-9.eE+-]+)(u?)$")
STATE_UNIT = 0.6


def subckt(netlist, name):
    lines, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return lines
        elif inside:
            lines.append(words)
    raise BenchError(f"the netlist holds no subcircuit {name}")


def micron(text):
    match = SIZE.match(text)
    if not match:
        raise BenchError(f"cannot read the size {text!r}")
    return float(match.group(1)) * (1.0 if match.group(2) else 1e6)


def capacitor(lines, instance, plus, minus):
    """Capacitance of a cap_cmim instance, after checking its nodes."""
    for words in lines:
        if words[0].upper() != instance:
            continue
        if words[3].lower() != "cap_cmim" or words[1].upper() != plus or words[2].upper() != minus:
            raise BenchError(f"{instance} is not a cap_cmim from {plus} to {minus}: {' '.join(words)}")
        size = dict(word.split("=", 1) for word in words[4:] if "=" in word)
        try:
            width, length = micron(size["w"]), micron(size["l"])
        except KeyError:
            raise BenchError(f"{instance} has no w or l") from None
        return AREA_F_PER_UM2 * width * length + EDGE_F_PER_UM * 2 * (width + length)
    raise BenchError(f"no capacitor {instance}")


def wire(lines, instance, node):
    for words in lines:
        if words[0].upper() == instance and words[1].upper() == node and words[3].lower() == "cparasitic":
            return float(words[4].split("=", 1)[1].rstrip("fF")) * 1e-15
    raise BenchError(f"no wire load {instance} on {node}")


def coefficients(netlist, full_scale, low_range):
    """a2, f1, f2 and the comparator gain of v, for one range, from the netlist."""
    summer = subckt(netlist, "summer")
    int2 = subckt(netlist, "int2")

    input_wide = capacitor(summer, "XC0P", "QP", "B0P")
    input_low = capacitor(summer, "XC0LP", "QP", "B0LP")
    from_x1 = capacitor(summer, "XC1N", "QP", "X1N")
    from_x2 = capacitor(summer, "XC2P", "QP", "X2P")
    total = input_wide + input_low + from_x1 + from_x2 + wire(summer, "XWQP", "QP")
    weight = (input_wide + input_low if low_range else input_wide) * full_scale

    sampling = capacitor(int2, "XCSP", "CSP", "X1P")
    integrating = capacitor(int2, "XCIP", "SUMP", "X2P")
    return {
        "A2":          sampling / integrating,
        "F1":          STATE_UNIT * from_x1 / weight,
        "F2":          STATE_UNIT * from_x2 / weight,
        "SUMMER_GAIN": weight / total,
    }
