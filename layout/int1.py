# ==============================================================================
# int1.py   First integrator drawn from the kit's PCells
# ==============================================================================

import math
import os
import re

import pya

ROOT = os.getcwd()
OUT = globals().get("out", "build/gds/int1.gds")

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0),    "GatPoly": (5, 0),  "Cont": (6, 0),     "pSD": (14, 0),
    "NWell": (31, 0),   "Metal1": (8, 0),   "Via1": (19, 0),    "Metal2": (10, 0),
    "Via2": (29, 0),    "Metal3": (30, 0),  "Via3": (49, 0),    "Metal4": (50, 0),
    "Via4": (66, 0),    "Metal5": (67, 0),  "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal4.pin": (50, 2),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

WIRE        = 0.4     # wires and pads on Metal2 to Metal5
TRACK       = 0.25    # channel tracks on Metal4
TRACK_PITCH = 0.5
RISER       = 0.3     # device risers to the channel
RISER_PITCH = 0.6
SLOT_PITCH  = 0.8     # capacitor verticals
TAP_REACH   = 12.0    # an NMOS shares the last substrate tap within this distance
VIA         = 0.19
MIM_GAP     = 2.0     # keeps 0.6 um between the Metal5 plates
STRIP       = 3.0     # dummy strip width
FINGER_MAX  = 10.0    # finger width, um
SEGMENT_MAX = 16.0    # active width of one device, keeps every point near its tap
HALF        = 36.5    # half of a unit capacitor, um

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("int1")
layer = {name: ly.layer(*gds) for name, gds in LAYERS.items()}


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, low, high):
    """Via stack with pads from metal index low to high (1 to 5)."""
    for level in range(low, high + 1):
        square(METALS[level - 1], x, y, WIRE)
    for level in range(low, high):
        square("Via%d" % level, x, y, VIA)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def read_subckt(name):
    lines = []
    for raw in open(os.path.join(ROOT, "spice", name + ".spice")):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, params, instances, inside = [], {}, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
            for word in words[2:]:
                if "=" in word:
                    key, text = word.split("=", 1)
                    params[key] = text
                else:
                    ports.append(word)
        elif inside and words[0].lower() == ".ends":
            break
        elif inside:
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            instances.append({"name": words[0], "nodes": nodes[:-1], "model": nodes[-1], "params": values})
    return ports, params, instances


def value(text, env=None):
    """A size in um from a SPICE value or brace expression."""
    expr = text.strip("{}")
    expr = re.sub(r"(\d+(?:\.\d*)?)([fpnum])", lambda m: "(%s*%g)" % (m.group(1), SCALE[m.group(2)]), expr)
    return eval(expr, {}, dict(env or {})) * 1e6


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

class Row:
    """A row of devices beside the track channel; local +y points at the channel."""

    def __init__(self, mirrored):
        self.mirrored = mirrored
        self.x = 0.0
        self.origin_y = 0.0
        self.items = []
        self.taps = {}      # kind and body: x of the last tap


rows = {"A": Row(True), "B": Row(False)}
risers = []     # (x, y, net, metal) in global coordinates, each runs to its track
forbidden = []  # x intervals of the capacitor verticals


class Drawing:
    """Shapes of one device in local coordinates, placed once its row is known."""

    def __init__(self):
        self.shapes = []
        self.cells = []
        self.ends = []
        self.tap = None
        self.kind = self.body = None

    def rect(self, name, x1, y1, x2, y2):
        self.shapes.append((name, x1, y1, x2, y2))

    def square(self, name, x, y, size):
        self.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def riser(self, x, y, net, low):
        self.ends.append((x, y, net, low))


def finger_count(w, l, ng):
    longest = FINGER_MAX if l < 0.5 else 2 * FINGER_MAX
    fingers = max(ng, int(math.ceil(w / longest - 1e-9)))
    while round(w * 1000) % fingers or (round(w * 1000) // fingers) % 5:
        fingers += 1
    return fingers


def mos(kind, w, l, ng, d, g, s, b):
    """One device as segments that fit the row, each a Drawing."""
    fingers = finger_count(w, l, ng)
    width = w / fingers
    pitch = l + 0.38
    per_segment = max(1, int((SEGMENT_MAX - 0.3) / pitch))
    count = int(math.ceil(fingers / per_segment))
    base, extra = divmod(fingers, count)
    return [mos_segment(kind, width, l, base + (1 if i < extra else 0), d, g, s, b) for i in range(count)]


def mos_segment(kind, width, l, fingers, d, g, s, b):
    draw = Drawing()
    params = {"w": "%.3fu" % (width * fingers), "l": "%.3fu" % l, "ng": str(fingers)}
    cell = ly.create_cell("nmos" if kind == "n" else "pmos", "SG13_dev", params)
    draw.cells.append(cell)
    stripes = sorted({(round(s.dbox.left, 3), round(s.dbox.right, 3)) for s in cell.shapes(ly.find_layer(8, 0)).each()})
    polys = sorted({(round(s.dbox.left, 3), round(s.dbox.right, 3)) for s in cell.shapes(ly.find_layer(5, 0)).each()})
    active = max(x2 for _, x2 in stripes) + 0.07
    x_source = (stripes[0][0] + stripes[0][1]) / 2
    x_drain = max((stripes[1][0] + stripes[1][1]) / 2, x_source + RISER_PITCH)
    x_gate = x_drain + RISER_PITCH
    right = max(active, x_gate + 0.2)
    height = max(width, 0.8)

    # Body tap. An NMOS carries its substrate tap apart, so that the row can
    # leave it out where a tap is near.
    tap = Drawing()
    tap.rect("Activ", -1.1, 0, -0.6, height)
    tap.rect("Metal1", -1.1, 0, -0.6, height)
    contacts = max(1, int((height - 0.30) / 0.36) + 1)
    start = (height - (contacts - 1) * 0.36) / 2
    for i in range(contacts):
        tap.square("Cont", -0.85, start + i * 0.36, 0.16)
    if kind == "n":
        tap.rect("pSD", -1.2, -0.1, -0.5, height + 0.1)
    else:
        tap.rect("NWell", -1.45, -0.31, -0.5, max(width, height) + 0.31)
        draw.rect("NWell", -0.5, -0.31, right + 0.31, max(width, height) + 0.31)
    draw.tap, draw.kind, draw.body, draw.well = tap, kind, b, max(width, height) + 0.31
    tap.square("Via1", -0.85, height / 2, VIA)
    tap.square("Metal2", -0.85, height / 2, WIRE)
    tap.riser(-0.85, height / 2, b, 2)

    # sources below the active, drains across its middle
    middle = width / 2
    for i, (x1, x2) in enumerate(stripes):
        centre = (x1 + x2) / 2
        if i % 2 == 0:
            draw.rect("Metal1", x1, -0.75, x2, 0)
            draw.rect("Metal1", centre - 0.13, -0.75, centre + 0.13, -0.35)
            draw.square("Via1", centre, -0.55, VIA)
        else:
            draw.rect("Metal1", centre - 0.13, middle - 0.2, centre + 0.13, middle + 0.2)
            draw.square("Via1", centre, middle, VIA)
    first_drain = (stripes[1][0] + stripes[1][1]) / 2
    last_source = (stripes[-1 - (len(stripes) - 1) % 2][0] + stripes[-1 - (len(stripes) - 1) % 2][1]) / 2
    last_drain = (stripes[-1 - len(stripes) % 2][0] + stripes[-1 - len(stripes) % 2][1]) / 2
    draw.rect("Metal2", x_source - 0.2, -0.75, max(last_source + 0.13, x_source + 0.2), -0.35)
    draw.rect("Metal2", first_drain - 0.13, middle - 0.2, max(last_drain + 0.13, x_drain + 0.2), middle + 0.2)
    draw.riser(x_source, -0.55, s, 2)
    draw.riser(x_drain, middle, d, 2)

    # Gates joined above the active, clear of the drain pads on a narrow finger
    gate_y = max(width, 0.6) + 0.35
    draw.rect("GatPoly", polys[0][0] - 0.1, width + 0.14, polys[-1][1] + 0.1, gate_y + 0.21)
    for x1, x2 in polys:
        draw.square("Cont", (x1 + x2) / 2, gate_y, 0.16)
    draw.rect("Metal1", (polys[0][0] + polys[0][1]) / 2 - 0.13, gate_y - 0.13,
              max(x_gate + 0.2, (polys[-1][0] + polys[-1][1]) / 2 + 0.13), gate_y + 0.13)
    draw.square("Via1", x_gate, gate_y, VIA)
    draw.square("Metal2", x_gate, gate_y, WIRE)
    draw.riser(x_gate, gate_y, g, 2)

    draw.left = -0.1
    draw.right = right + (0.9 if kind == "p" else 0.3)
    draw.top = max(max(width, height) + 0.6, gate_y + 0.45)
    return draw


def small_cap(w, l, plus, minus):
    """A cap_cmim beside the row, both plates taken to risers."""
    draw = Drawing()
    cell = ly.create_cell("cmim", "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l})
    draw.cells.append(cell)
    draw.rect("Metal5", w + 0.6, -0.6, w + 2.0, 0.2)
    draw.riser(w + 1.6, -0.2, minus, 5)
    plate = cell.dbbox_per_layer(ly.find_layer(126, 0))
    draw.rect("TopMetal1", plate.right - 1.0, plate.top - 1.7, w + 3.6, plate.top)
    via_y = plate.top - 0.85
    draw.rect("Metal5", w + 2.6, via_y - 0.31, w + 3.22, via_y + 0.31)
    draw.square("TopVia1", w + 2.91, via_y, 0.42)
    draw.riser(w + 2.91, via_y, plus, 5)
    draw.left, draw.right, draw.top = -1.0, w + 5.4, l + 0.6
    return draw


def emit(row, draw):
    """Places a Drawing at the row's cursor; a capacitor in the upper row keeps clear of the verticals."""
    keep_clear = row.mirrored and any(shape[0] == "Metal5" for shape in draw.shapes)

    def fit():
        x = row.x - draw.left
        moved = keep_clear
        while moved:
            moved = False
            for x1, x2 in forbidden:
                if x + draw.left < x2 and x + draw.right > x1:
                    x = x2 - draw.left
                    moved = True
        return x

    # A device shares the last tap of its kind and body if it is near. A PMOS
    # does only right after another on the same body, whose NWell it joins.
    x = fit()
    last = row.items[-1][1] if row.items else None
    tap = row.taps.get((draw.kind, draw.body))
    near = tap is not None and x + draw.right - tap <= TAP_REACH
    if draw.kind == "p":
        near = near and last is not None and (last.kind, last.body) == ("p", draw.body)
    if draw.tap and not near:
        draw.shapes += draw.tap.shapes
        draw.ends += draw.tap.ends
        draw.left = -1.6 if draw.kind == "p" else -1.4
        x = fit()
        row.taps[(draw.kind, draw.body)] = x - 0.85
    elif draw.kind == "p":
        # into the last PMOS's margin, 0.7 um from its active, in one NWell
        x = row.x - 0.2
        draw.rect("NWell", row.x - 0.9 - x, -0.31, 0, max(draw.well, last.well))
    row.x = x + draw.right
    row.items.append((x, draw))


def realise(row):
    for x, draw in row.items:
        y0 = row.origin_y
        sign = -1 if row.mirrored else 1
        for name, x1, y1, x2, y2 in draw.shapes:
            rect(name, x + x1, y0 + sign * y1, x + x2, y0 + sign * y2)
        for cell in draw.cells:
            trans = pya.DTrans(pya.DTrans.M0 if row.mirrored else pya.DTrans.R0, pya.DVector(x, y0))
            top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        for xr, yr, net, low in draw.ends:
            gx, gy = x + xr, y0 + sign * yr
            if row.mirrored:
                stack(gx, gy, min(low, 3), max(low, 3))
                risers.append((gx, gy, net, "Metal3"))
            else:
                stack(gx, gy, low, 5)
                risers.append((gx, gy, net, "Metal5"))


# ------------------------------------------------------------------------------
# Subcircuits
# ------------------------------------------------------------------------------

def grouped(devices, nets, row):
    """Devices with the same kind and body kept together, the row's last group first."""
    def group(device):
        return ("p" if "pmos" in device["model"] else "n", nets[device["nodes"][3]])
    last = row.items[-1][1] if row.items else None
    order = []
    for device in devices:
        if group(device) not in order:
            order.append(group(device))
    if last and (last.kind, last.body) in order:
        order.remove((last.kind, last.body))
        order.insert(0, (last.kind, last.body))
    return [device for g in order for device in devices if group(device) == g]


def draw_tgate(instance, row):
    devices, nets, env = local_nets(instance, "tgate")
    for device in grouped(devices, nets, row):
        emit_device(device, nets, row, env)


def mos_of(device, nets, env=None):
    d, g, s, b = (nets[node] for node in device["nodes"])
    kind = "n" if "nmos" in device["model"] else "p"
    p = device["params"]
    return mos(kind, value(p["w"], env), value(p["l"], env), int(p.get("ng", "1")), d, g, s, b)


def mos_split(device, nets):
    """The device as two equal halves, each in its own segments."""
    p = device["params"]
    ng = int(p.get("ng", "1"))
    half = dict(device, params=dict(p, w="%gu" % (value(p["w"]) / 2), ng=str(max(1, ng // 2))))
    return mos_of(half, nets) + mos_of(half, nets)


def local_nets(instance, name):
    """Port nets of the instance, and its own nets under the instance's name."""
    ports, defaults, devices = read_subckt(name)
    nets = {}
    for device in devices:
        for node in device["nodes"]:
            nets.setdefault(node, instance["name"] + "." + node)
    nets.update(zip(ports, instance["nodes"]))
    env = {key: value(text) * 1e-6 for key, text in defaults.items()}
    env.update({key: value(text, env) * 1e-6 for key, text in instance["params"].items()})
    return devices, nets, env


def shorter(first, second):
    return first if first.x <= second.x else second


def pick(first, second):
    """The first row until it reaches the capacitors' width, then the second, then the shorter."""
    for row in (first, second):
        if row.x < cap_width - 10.0:
            return row
    return shorter(first, second)


def emit_device(device, nets, row, env=None):
    if device["model"] == "cap_cmim":
        plus, minus = (nets[node] for node in device["nodes"])
        w, l = (value(device["params"][key], env) for key in ("w", "l"))
        emit(row, small_cap(w, l, plus, minus))
    else:
        for segment in mos_of(device, nets, env):
            emit(row, segment)


def draw_svma1(instance, lower, upper):
    devices, nets, env = local_nets(instance, "svma1")

    # Each input pair is interleaved A B B A in the lower row, so both
    # devices share a centroid. A pair is found by its gates on IP and IN.
    paired = set()
    for first in devices:
        if first["model"] == "cap_cmim" or first["nodes"][1] != "IP":
            continue
        for second in devices:
            if second["nodes"][1] == "IN" and second["model"] == first["model"] and second["params"] == first["params"]:
                a, b = mos_split(first, nets), mos_split(second, nets)
                order = []
                for i in range(0, len(a) // 2):
                    order += [a[i], b[i], b[-1 - i], a[-1 - i]]
                for segment in order:
                    emit(lower, segment)
                paired |= {first["name"], second["name"]}
                break

    # Devices reached from the pairs through the amplifier's own nets
    # (mirrors, tails and their gate switches) sit in the upper row over the
    # pairs, so those nets span no more than the pairs do. The rest follow.
    def own(device):
        return {nets[node] for node in device["nodes"] if nets[node].startswith(instance["name"] + ".")}

    reached = set().union(*(own(device) for device in devices if device["name"] in paired))
    near = []
    for _ in devices:
        for device in devices:
            if device["name"] not in paired and device not in near and own(device) & reached:
                near.append(device)
                reached |= own(device)
    for device in near:
        emit_device(device, nets, upper, env)
    for device in devices:
        if device["name"] not in paired and device not in near:
            emit_device(device, nets, pick(upper, lower), env)


def draw_bootsw(instance, lower, upper):
    devices, nets, env = local_nets(instance, "bootsw")
    row = shorter(lower, upper)
    devices = [device for device in devices if device["model"] not in ("cparasitic", "cap_cmim")]
    for device in grouped(devices, nets, row):
        if "nmos" in device["model"] and nets[device["nodes"][3]] != "VSS":
            raise SystemExit("int1.py: %s.%s has its body off VSS, which this process can't isolate"
                             % (instance["name"], device["name"]))
        emit_device(device, nets, row, env)


# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

ports, _, instances = read_subckt("int1")
caps = {i["name"]: i for i in instances if i["model"] == "cap_cmim"}
PITCH_Y = HALF + MIM_GAP

# Sixteen halves of both sides. Each unit's two halves sit point-symmetric
# about the array centre, so every unit and every group shares one centroid.
ARRAY = [
    ["XCAP1", "XCBP1", "XCBN3", "XCBN5"],
    ["XCBP3", "XCBP5", "XCAN1", "XCBN1"],
    ["XCBN2", "XCAN2", "XCBP6", "XCBP4"],
    ["XCBN6", "XCBN4", "XCBP2", "XCAP2"],
]
INTEGRATING = [
    ["XCIP1", "XCIN1"],
    ["XCIN2", "XCIP2"],
    ["XCIN3", "XCIP3"],
    ["XCIP4", "XCIN4"],
]
# Boot capacitors join the columns beside Cint1, which keeps the device rows low.
for instance in instances:
    if instance["model"] == "bootsw":
        devices, nets, env = local_nets(instance, "bootsw")
        for device in devices:
            if device["model"] == "cap_cmim":
                sizes = {key: "%gu" % value(device["params"][key], env) for key in ("w", "l")}
                nodes = [nets[node] for node in device["nodes"]]
                caps[instance["name"] + "." + device["name"]] = {"nodes": nodes, "params": sizes}
placed = {name for row in ARRAY + INTEGRATING for name in row}
others = [name for name in caps if name not in placed]

verticals = []  # (x, y_top, net) on Metal3, down to the track
shields = []    # x of the VSS verticals between the array's plate groups

# top plates and summing nodes
top_plates = {caps[name]["nodes"][0] for row in ARRAY for name in row}
summing = {caps[name]["nodes"][0] for row in INTEGRATING for name in row}
sensitive = top_plates | summing


def plate_nets(names, shielded=False):
    """Plate nets in slot order; None is a VSS shield ahead of each plate group."""
    nets = []
    for name in names:
        for net in caps[name]["nodes"][:2]:
            if net not in nets:
                nets.append(net)
    if not shielded:
        return nets
    return ([None] + [net for net in nets if net in top_plates]
            + [None] + [net for net in nets if net not in top_plates])


def cap_column(x_left, names, y_top, width=0, shielded=False):
    """A column of capacitors from y_top down, its channel on the left; returns its right edge."""
    nets = plate_nets(names, shielded)
    slots = {net: x_left + 0.8 + i * SLOT_PITCH for i, net in enumerate(nets) if net}
    shields.extend(x_left + 0.8 + i * SLOT_PITCH for i, net in enumerate(nets) if net is None)
    channel = 0.8 + max(len(nets), width) * SLOT_PITCH + 1.6
    x_plate = x_left + channel + 0.6   # the MIM's left edge
    right_edge = x_plate
    tops = {}
    y = y_top
    for name in names:
        w, l = (value(caps[name]["params"][key]) for key in ("w", "l"))
        y -= l
        cell = ly.create_cell("cmim", "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l})
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x_plate, y))))
        right_edge = max(right_edge, x_plate + w + 0.6)
        plus, minus = caps[name]["nodes"][:2]
        inset = min(5.0, l / 2 - 1.5)

        # bottom plate straight out on Metal5
        yb = y + inset
        rect("Metal5", slots[minus] - 0.2, yb - 0.31, x_plate - 0.6, yb + 0.31)
        stack(slots[minus], yb, 3, 5)
        tops[minus] = max(tops.get(minus, -1e9), yb)

        # top plate over TopVia1 onto Metal5
        yt = y + l - inset
        x_via = x_plate - 0.6 - 0.7 - 0.31
        rect("TopMetal1", x_via - 0.63, yt - 1.0, x_plate + 1.0, yt + 1.0)
        square("TopVia1", x_via, yt, 0.42)
        rect("Metal5", slots[plus] - 0.2, yt - 0.31, x_via + 0.31, yt + 0.31)
        stack(slots[plus], yt, 3, 5)
        tops[plus] = max(tops.get(plus, -1e9), yt)
        y -= MIM_GAP
    for net, x in slots.items():
        verticals.append((x, tops[net], net))
    forbidden.append((x_left, x_left + channel))
    return right_edge


def dummy(x, y, w, l, outward):
    """A shorted dummy strip; its plates meet on Metal5 on the outer side."""
    cell = ly.create_cell("cmim", "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
    cx, cy = x + w / 2, y + l / 2
    if outward == "up":
        rect("Metal5", cx - 1.0, y + l, cx + 1.0, y + l + 2.6)
        rect("TopMetal1", cx - 1.0, y + l - 1.0, cx + 1.0, y + l + 2.6)
        square("TopVia1", cx, y + l + 1.9, 0.42)
    elif outward == "down":
        rect("Metal5", cx - 1.0, y - 2.6, cx + 1.0, y)
        rect("TopMetal1", cx - 1.0, y - 2.6, cx + 1.0, y + 1.0)
        square("TopVia1", cx, y - 1.9, 0.42)
    elif outward == "left":
        rect("Metal5", x - 2.6, cy - 1.0, x, cy + 1.0)
        rect("TopMetal1", x - 2.6, cy - 1.0, x + 1.0, cy + 1.0)
        square("TopVia1", x - 1.9, cy, 0.42)
    else:
        rect("Metal5", x + w, cy - 1.0, x + w + 2.6, cy + 1.0)
        rect("TopMetal1", x + w - 1.0, cy - 1.0, x + w + 2.6, cy + 1.0)
        square("TopVia1", x + w + 1.9, cy, 0.42)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

CAP_BOTTOM = 0.0

# array columns with a dummy ring
ring_left = 0.0
x = ring_left + STRIP + 0.6 + 0.6        # right edge of the left strips' Metal5
array_bottom = CAP_BOTTOM + STRIP + 0.6 + 1.2 + 0.6
array_top = array_bottom + 4 * PITCH_Y - MIM_GAP
# Every channel of a block is as wide as its widest, so the columns keep one
# pitch and each half's partner lies exactly opposite the centre.
column_edges = [x]
width = max(len(plate_nets([row[column] for row in ARRAY], True)) for column in range(4))
for column in range(4):
    x = cap_column(x, [ARRAY[row][column] for row in range(4)], array_top, width, True)
    column_edges.append(x)
strip_right = x + 1.2 + 0.6

# top and bottom strips run over every column and its channel
ring_low = CAP_BOTTOM
ring_high = array_top + 0.6 + 1.2 + 0.6
ring_x2 = strip_right + STRIP
for index in range(4):
    x1 = column_edges[index] + 1.4 if index else ring_left + 0.6
    x2 = column_edges[index + 1] - 0.6
    dummy(x1, ring_low, x2 - x1 - 0.0, STRIP, "down")
    dummy(x1, ring_high, x2 - x1 - 0.0, STRIP, "up")
for row in range(4):
    y = array_bottom + row * PITCH_Y
    dummy(ring_left + 0.6, y, STRIP, HALF, "left")
    dummy(strip_right, y, STRIP, HALF, "right")

# Metal5 ring joining every dummy plate
rect("Metal5", ring_left - 2.0, ring_low - 2.6, ring_x2 + 2.6, ring_low)
rect("Metal5", ring_left - 2.0, ring_high + STRIP, ring_x2 + 2.6, ring_high + STRIP + 2.6)
rect("Metal5", ring_left - 2.0, ring_low - 2.6, ring_left + 0.0, ring_high + STRIP + 2.6)
rect("Metal5", ring_x2 + 0.6, ring_low - 2.6, ring_x2 + 2.6, ring_high + STRIP + 2.6)
ring_drop = ring_left - 1.0
stack(ring_drop, ring_low - 1.3, 3, 5)
verticals.append((ring_drop, ring_low - 1.3, "VSS"))
forbidden.append((ring_drop - 1.0, ring_drop + 1.0))

# Shields run on Metal3 from ring to ring and on down to the channel on Metal5
ring_top_band = ring_high + STRIP + 1.3
ring_bottom_band = ring_low - 1.3
for x_shield in shields:
    rect("Metal3", x_shield - WIRE / 2, ring_bottom_band, x_shield + WIRE / 2, ring_top_band)
    stack(x_shield, ring_top_band, 3, 5)
    stack(x_shield, ring_bottom_band, 3, 5)

# integrating capacitors beside the ring, then any other capacitor of int1
x = ring_x2 + 2.6
width = max(len(plate_nets([row[column] for row in INTEGRATING])) for column in range(2))
for column in range(2):
    x = cap_column(x, [INTEGRATING[row][column] for row in range(4)], array_top, width)
column, height = [], 0.0
for name in others + [None]:
    l = value(caps[name]["params"]["l"]) if name else None
    if column and (name is None or height + l > array_top - array_bottom):
        x = cap_column(x, column, array_top)
        column, height = [], 0.0
    if name:
        column.append(name)
        height += l + MIM_GAP

# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------

# SVMA1 comes first, at the left end of both rows, with its mirrors over its
# pairs. With its mirrors far from its pairs, the mirror gates carried about
# 50 fF more each and the extracted settling at tt rose from 71 to 89 ns.
# The switches, mostly on capacitor plates, fill the upper row to the width
# of the capacitors and then the shorter row, so few capacitor nets need a
# second track for the lower row.
cap_width = x
for instance in instances:
    if instance["model"] == "svma1":
        draw_svma1(instance, rows["B"], rows["A"])
for instance in instances:
    row = pick(rows["A"], rows["B"])
    if instance["model"] == "tgate":
        draw_tgate(instance, row)
    elif instance["model"] == "bootsw":
        draw_bootsw(instance, row, row)
    elif instance["model"] in ("sg13_lv_nmos", "sg13_lv_pmos"):
        emit_device(instance, {net: net for net in instance["nodes"]}, row)
    elif instance["model"] not in ("svma1", "cap_cmim", "cparasitic"):
        raise SystemExit("int1.py: no drawing for %s (%s)" % (instance["name"], instance["model"]))

# ------------------------------------------------------------------------------
# Track channel between the rows
# ------------------------------------------------------------------------------

row_a = rows["A"]
row_b = rows["B"]
cap_nets = {net for _, _, net in verticals}
left_edge = min(x + draw.left for row in rows.values() for x, draw in row.items) - 1.0

# A capacitor net that the lower row reaches gets a second, lower track. A
# riser from below then never passes the end of a capacitor vertical, which
# lands on the upper tracks.
lower = sorted({net for x, draw in row_b.items for _, _, net, _ in draw.ends if net in cap_nets})


def key(net, row):
    return net + "~" if row is row_b and net in lower else net


spans = {}
for x, _, net in verticals:
    spans.setdefault(net, []).append(x)
for row in rows.values():
    for x, draw in row.items:
        for xr, _, net, _ in draw.ends:
            spans.setdefault(key(net, row), []).append(x + xr)
for net in ports:
    spans.setdefault(net, [left_edge])

# The two tracks are joined on Metal3 where both run and no riser of the
# upper row comes down.
taken = [x + xr for x, draw in row_a.items for xr, _, _, _ in draw.ends]
links = {}
for net in lower:
    upper_span, lower_span = spans[net], spans[net + "~"]
    low = max(min(upper_span), min(lower_span))
    high = min(max(upper_span), max(lower_span))
    centre = (low + high) / 2
    for step in range(100000):
        x = round(centre + (step // 2 + 1) * 0.05 * (1 if step % 2 else -1), 3)
        if all(abs(x - t) >= RISER_PITCH for t in taken) and all(abs(x - t) >= SLOT_PITCH for t in links.values()):
            break
    links[net] = x
    spans[net].append(x)
    spans[net + "~"].append(x)


def pack(nets):
    """Left-edge packing: nets whose spans don't overlap share a track."""
    tracks = []
    for net in sorted(nets, key=lambda net: min(spans[net])):
        for track in tracks:
            if max(spans[track[-1]]) + 2.5 < min(spans[net]):
                track.append(net)
                break
        else:
            tracks.append([net])
    return tracks


# The bias lines run between the supplies, with a free track below, so no
# clock edge couples into them.
quiet = [["VSS"], ["VBN"], ["VDD"], ["VBP"], []]
placed_nets = {net for track in quiet for net in track}

# Top plates and summing nodes run in groups of their own between VSS
# shields, one group for each side. The bottom plates of units B to D move
# with the input on the low range only, so their coupling to a top plate
# shifted the low range's charge against the wide range's by over 1 %.
# Coupling to VSS leaves the ratio as it is.
SHIELD = "shield"
side = {net: net for net in summing}
for instance in instances:
    nodes = set(instance["nodes"])
    for node in summing & nodes:
        side.update({net: node for net in top_plates & nodes})
upper_sensitive = [net for net in spans if net in cap_nets and net in sensitive]
upper_others = [net for net in spans if net in cap_nets and net not in sensitive and net != "VSS"]
lower_sensitive = [net for net in spans if net.endswith("~") and net[:-1] in sensitive]
rest = [net for net in spans
        if net not in cap_nets and net not in placed_nets and net not in lower_sensitive]
tracks = [[SHIELD]]
for node in sorted(summing):
    tracks += pack([net for net in upper_sensitive if side[net] == node]) + [[SHIELD]]
tracks += pack(upper_others) + [[SHIELD]]
for node in sorted(summing):
    tracks += pack([net for net in lower_sensitive if side[net[:-1]] == node]) + [[SHIELD]]
tracks = tracks[:-1] + quiet + pack(rest)
track_index = {net: i for i, track in enumerate(tracks) for net in track if net != SHIELD}

row_a.origin_y = ring_low - 2.6 - 2.4
channel_top = row_a.origin_y - max(draw.top for _, draw in row_a.items) - 0.8
track_y = {net: channel_top - 0.6 - i * TRACK_PITCH for net, i in track_index.items()}
shield_y = [channel_top - 0.6 - i * TRACK_PITCH for i, track in enumerate(tracks) if track == [SHIELD]]
channel_bottom = channel_top - 0.6 - len(tracks) * TRACK_PITCH - 0.2
row_b.origin_y = channel_bottom - 0.8 - max(draw.top for _, draw in row_b.items)
realise(row_a)
realise(row_b)


def track_via(x, y, metal, width):
    """A vertical meets its track; neither widens, so the neighbours keep their space."""
    rect("Metal4", x - WIRE / 2, y - TRACK / 2, x + WIRE / 2, y + TRACK / 2)
    rect("Metal%d" % metal, x - width / 2, y - WIRE / 2, x + width / 2, y + WIRE / 2)
    square("Via%d" % min(metal, 4), x, y, VIA)


# Capacitor verticals leave Metal3 below the ring, so the upper row can use
# Metal3 under them.
below_ring = ring_low - 2.6 - 1.0
lines = {"Metal3": [], "Metal5": []}
for x, y, net, metal in risers:
    y_track = track_y[key(net, row_a if metal == "Metal3" else row_b)]
    rect(metal, x - RISER / 2, y, x + RISER / 2, y_track)
    track_via(x, y_track, 3 if metal == "Metal3" else 5, RISER)
    lines[metal].append((x, min(y, y_track), max(y, y_track), net))
for x, y, net in verticals:
    rect("Metal3", x - WIRE / 2, y, x + WIRE / 2, below_ring)
    stack(x, below_ring, 3, 5)
    rect("Metal5", x - WIRE / 2, below_ring, x + WIRE / 2, track_y[net])
    track_via(x, track_y[net], 5, WIRE)
    lines["Metal5"].append((x, track_y[net], below_ring, net))
for net, x in links.items():
    y1, y2 = track_y[net + "~"], track_y[net]
    rect("Metal3", x - WIRE / 2, y1, x + WIRE / 2, y2)
    track_via(x, y1, 3, WIRE)
    track_via(x, y2, 3, WIRE)
    lines["Metal3"].append((x, y1, y2, net))

for x in shields:
    rect("Metal5", x - WIRE / 2, shield_y[0], x + WIRE / 2, ring_bottom_band)
    track_via(x, shield_y[0], 5, WIRE)
    lines["Metal5"].append((x, shield_y[0], ring_bottom_band, "VSS"))

# Shield and VSS tracks meet Metal3 links beyond both ends of the channel
link_left = left_edge - 1.0
link_right = max(max(xs) for xs in spans.values()) + 1.2
vss_y = shield_y + [track_y[net] for net in ("VSS", "VSS~") if net in track_y]
for x in (link_left, link_right):
    rect("Metal3", x - WIRE / 2, min(vss_y), x + WIRE / 2, max(vss_y))
    for y in vss_y:
        track_via(x, y, 3, WIRE)
    lines["Metal3"].append((x, min(vss_y), max(vss_y), "VSS"))
for y in shield_y:
    rect("Metal4", link_left - WIRE / 2, y - TRACK / 2, link_right + WIRE / 2, y + TRACK / 2)
for net in ("VSS", "VSS~"):
    if net in spans:
        spans[net] += [link_left, link_right]

# verticals of different nets must not meet
for group in lines.values():
    group.sort()
    for i, (x, y1, y2, net) in enumerate(group):
        for xo, yo1, yo2, other in group[i + 1:]:
            if xo - x >= RISER_PITCH - 1e-6:
                break
            if other != net and yo1 < y2 + 0.5 and y1 < yo2 + 0.5:
                raise SystemExit("int1.py: %s and %s meet at x = %.2f" % (net, other, x))

# tracks, with each port labelled at the left end of its own
for net, xs in spans.items():
    x1, x2, y = min(xs), max(max(xs), min(xs) + 1.0), track_y[net]
    rect("Metal4", x1 - WIRE / 2, y - TRACK / 2, x2 + WIRE / 2, y + TRACK / 2)
    if net in ports:
        rect("Metal4.pin", x1 - WIRE / 2, y - TRACK / 2, x1 + WIRE / 2, y + TRACK / 2)
        top.shapes(layer["Metal4.pin"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x1, y))))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
box = top.dbbox()
print("int1: %.1f x %.1f um, %.0f um2, %d tracks, %d risers" % (box.width(), box.height(), box.width() * box.height(), len(tracks), len(risers)))
