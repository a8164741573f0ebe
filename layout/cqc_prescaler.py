# ----------------------------------------------------------------------------
# cqc_prescaler.py   Layout of the injection-locked prescaler
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pya

UNIT = 1000
GRID = 5

PITCH = 0.5
TRACK = 0.29
RAIL = 0.44
SD_GAP = 0.6
RAIL_GAP = 0.6
GATE_GAP = 0.33
X_VSS = 1.0
X_VDD = 1.6
X_LEFT = 5.0

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


library = pya.Library.library_by_name("SG13_dev")
if library is None:
    fail("the kit's PCell library SG13_dev is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

layout = pya.Layout()
layout.dbu = 1.0 / UNIT
layout.technology_name = "sg13g2"
top = layout.create_cell("cqc_prescaler")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return int(round(value * UNIT / GRID)) * GRID


def rect(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y, m1=TRACK, m2=TRACK):
    square("Via1", x, y, 0.19)
    square("Metal1", x, y, m1)
    square("Metal2", x, y, m2)


_landings = {}
stubs = []


def landing(net, x, y):
    """Via1 onto a track; a stub that lands beside another stub of its net shares that via."""
    for other_x, other_net in _landings.get(snap(y), []):
        if abs(other_x - x) < 0.5:
            if other_net != net:
                fail(f"{net} lands on {other_net} at ({x:.2f}, {y:.2f})")
            rect("Metal1", min(x, other_x) - TRACK / 2, y - TRACK / 2, max(x, other_x) + TRACK / 2, y + TRACK / 2)
            return
    _landings.setdefault(snap(y), []).append((x, net))
    via1(x, y)


def via2(x, y):
    square("Via2", x, y, 0.19)
    square("Metal2", x, y, TRACK)
    square("Metal3", x, y, TRACK)


def port(net, channel, x):
    label(net, x, channel.add(net, x))


def label(net, x, y, metal="Metal2"):
    square(f"{metal}.pin", x, y, TRACK)
    top.shapes(layer[f"{metal}.text"]).insert(pya.Text(net, pya.Trans(snap(x), snap(y))))


# ----------------------------------------------------------------------------
# Devices: kind, total width, length, fingers, drain, gate, source
# ----------------------------------------------------------------------------
# Mirror devices of m units are drawn as fingers of 1 um, split in PCells of
# at most 32 fingers that LVS merges back into one device.

DEVICES = {
    # Current DAC mirror
    "MD1":  ("p", 24, 1, 24, "ipre", "ipre", "vdd"),
    "MD4":  ("p", 20, 1, 20, "ipre_mode", "ipre", "vdd"),
    "MD3a": ("p", 31, 1, 31, "vring", "ipre", "vdd"),
    "MD3b": ("p", 31, 1, 31, "vring", "ipre", "vdd"),
    "MC0":  ("p", 1, 1, 1, "vring", "gate0", "vdd"),
    "MC1":  ("p", 2, 1, 2, "vring", "gate1", "vdd"),
    "MC2":  ("p", 4, 1, 4, "vring", "gate2", "vdd"),
    "MC3":  ("p", 8, 1, 8, "vring", "gate3", "vdd"),
    "MC4":  ("p", 16, 1, 16, "vring", "gate4", "vdd"),
    "MC5":  ("p", 32, 1, 32, "vring", "gate5", "vdd"),
    "MC6a": ("p", 32, 1, 32, "vring", "gate6", "vdd"),
    "MC6b": ("p", 32, 1, 32, "vring", "gate6", "vdd"),

    # Bias switches
    "MD2":  ("p", 0.5, 0.13, 1, "ipre", "pdb", "vdd"),
    "MD5":  ("p", 2, 0.13, 1, "ipre", "mode", "ipre_mode"),

    # Ring, stage A
    "MA1":  ("p", 1, 0.13, 1, "an", "bn", "vring"),
    "MA2":  ("n", 1, 0.13, 1, "an", "bn", "tail_a"),
    "MA3":  ("p", 1, 0.13, 1, "ap", "bp", "vring"),
    "MA4":  ("n", 1, 0.13, 1, "ap", "bp", "tail_a"),
    "MA5":  ("p", 1, 0.13, 1, "an", "ap", "vring"),
    "MA6":  ("n", 1, 0.13, 1, "an", "ap", "tail_a"),
    "MA7":  ("p", 1, 0.13, 1, "ap", "an", "vring"),
    "MA8":  ("n", 1, 0.13, 1, "ap", "an", "tail_a"),

    # Ring, stage B
    "MB1":  ("p", 1, 0.13, 1, "bn", "ap", "vring"),
    "MB2":  ("n", 1, 0.13, 1, "bn", "ap", "tail_b"),
    "MB3":  ("p", 1, 0.13, 1, "bp", "an", "vring"),
    "MB4":  ("n", 1, 0.13, 1, "bp", "an", "tail_b"),
    "MB5":  ("p", 1, 0.13, 1, "bn", "bp", "vring"),
    "MB6":  ("n", 1, 0.13, 1, "bn", "bp", "tail_b"),
    "MB7":  ("p", 1, 0.13, 1, "bp", "bn", "vring"),
    "MB8":  ("n", 1, 0.13, 1, "bp", "bn", "tail_b"),

    # Injectors and tail keepers
    "MIA":  ("n", 1, 0.13, 1, "tail_a", "gate_a", "vss"),
    "MIB":  ("n", 1, 0.13, 1, "tail_b", "gate_b", "vss"),
    "MTA":  ("n", 0.15, 0.3, 1, "tail_a", "vdd", "vss"),
    "MTB":  ("n", 0.15, 0.3, 1, "tail_b", "vdd", "vss"),

    # Power-down force
    "MFA":  ("n", 0.3, 0.13, 1, "ap", "pd", "vss"),
    "MFB":  ("p", 0.15, 2, 1, "an", "vdd", "vdd"),
    "MFC":  ("n", 0.3, 0.13, 1, "an", "vss", "vss"),
    "MFD":  ("p", 0.15, 2, 1, "ap", "vdd", "vdd"),

    # Injection gating
    "MXAP": ("p", 0.6, 0.13, 1, "inj_a", "inj", "vdd"),
    "MXAN": ("n", 0.3, 0.13, 1, "inj_a", "inj", "vss"),
    "MGA1": ("p", 0.6, 0.13, 1, "gate_a", "inj_a", "vdd"),
    "MGA2": ("p", 0.6, 0.13, 1, "gate_a", "inj_en", "vdd"),
    "MGA3": ("n", 0.6, 0.13, 1, "gate_a", "inj_a", "ga_mid"),
    "MGA4": ("n", 0.6, 0.13, 1, "ga_mid", "inj_en", "vss"),
    "MXBP": ("p", 0.6, 0.13, 1, "inj_b", "injb", "vdd"),
    "MXBN": ("n", 0.3, 0.13, 1, "inj_b", "injb", "vss"),
    "MGB1": ("p", 0.6, 0.13, 1, "gate_b", "inj_b", "vdd"),
    "MGB2": ("p", 0.6, 0.13, 1, "gate_b", "inj_en", "vdd"),
    "MGB3": ("n", 0.6, 0.13, 1, "gate_b", "inj_b", "gb_mid"),
    "MGB4": ("n", 0.6, 0.13, 1, "gb_mid", "inj_en", "vss"),
    "MPDP": ("p", 0.3, 0.13, 1, "pdb", "pd", "vdd"),
    "MPDN": ("n", 0.15, 0.13, 1, "pdb", "pd", "vss"),

    # Output buffer
    "MOAP": ("p", 0.4, 0.13, 1, "out_b", "ap", "vdd"),
    "MOAN": ("n", 1.6, 0.13, 1, "out_b", "ap", "vss"),
    "MODP": ("p", 0.4, 0.13, 1, "dummy", "an", "vdd"),
    "MODN": ("n", 1.6, 0.13, 1, "dummy", "an", "vss"),
    "MOBP": ("p", 2, 0.13, 1, "out", "out_b", "vdd"),
    "MOBN": ("n", 1, 0.13, 1, "out", "out_b", "vss"),
}

# Capacitor DAC switches, one set for each ring node
for index, node in enumerate(["ap", "an", "bp", "bn"]):
    DEVICES[f"MT{index}1"] = ("n", 1.6, 0.13, 1, f"{node}_trim1", "cap1", "vss")
    DEVICES[f"MT{index}0"] = ("n", 0.8, 0.13, 1, f"{node}_trim0", "cap0", "vss")
    DEVICES[f"MP{index}1"] = ("p", 0.15, 4, 1, f"{node}_trim1", "cap1", "vring")
    DEVICES[f"MP{index}0"] = ("p", 0.15, 4, 1, f"{node}_trim0", "cap0", "vring")

# Current DAC bits
for bit in range(7):
    DEVICES[f"MS{bit}"] = ("n", 0.3, 0.13, 1, f"gate{bit}", f"cur{bit}", "ipre")
    DEVICES[f"MW{bit}"] = ("n", 0.15, 0.13, 1, f"curb{bit}", f"cur{bit}", "vss")
    DEVICES[f"MR{bit}"] = ("p", 0.5, 0.13, 1, f"gate{bit}", f"curb{bit}", "ipre")
    DEVICES[f"MV{bit}"] = ("p", 0.3, 0.13, 1, f"curb{bit}", f"cur{bit}", "vdd")
    DEVICES[f"MU{bit}"] = ("p", 0.3, 0.13, 1, f"gate{bit}", f"cur{bit}", "vdd")

# MIM capacitors: side, top plate, bottom plate
CAPACITORS = {"CD1": (10, "vdd", "ipre")}
for index, node in enumerate(["ap", "an", "bp", "bn"]):
    CAPACITORS[f"CT{index}1"] = (5.5, node, f"{node}_trim1")
    CAPACITORS[f"CT{index}0"] = (3.85, node, f"{node}_trim0")


# ----------------------------------------------------------------------------
# PCell geometry
# ----------------------------------------------------------------------------

MODELS = {"n": "nmos", "p": "pmos"}
_cells = {}


def um(value):
    return f"{value:g}u"


def device_cell(kind, width, length, fingers):
    key = (kind, width, length, fingers)
    if key not in _cells:
        cell = layout.create_cell(MODELS[kind], "SG13_dev",
                                  {"w": um(width), "l": um(length), "ng": str(fingers), "m": "1"})
        if cell is None:
            fail(f"the kit has no PCell {MODELS[kind]}")
        boxes = {}
        for name in ("Activ", "GatPoly", "Metal1"):
            found = set()
            for shape in cell.begin_shapes_rec(layer[name]):
                box = shape.shape().box.transformed(shape.trans())
                found.add((box.left / UNIT, box.bottom / UNIT, box.right / UNIT, box.top / UNIT))
            boxes[name] = sorted(found)
        stripes, gates = boxes["Metal1"], boxes["GatPoly"]
        if len(stripes) != fingers + 1 or len(gates) != fingers:
            fail(f"PCell {key} drew {len(stripes)} contact stripes and {len(gates)} gates")
        _cells[key] = {
            "cell": cell, "stripes": stripes, "gates": gates,
            "left": min(box[0] for box in boxes["Activ"]), "right": max(box[2] for box in boxes["Activ"]),
            "activ_top": max(box[3] for box in boxes["Activ"]), "metal_top": max(box[3] for box in stripes),
        }
    return _cells[key]


def gate_geometry(geometry):
    """Contact height and bar top above the device, in the PCell's own frame."""
    contact = max(geometry["metal_top"] + 0.23, geometry["activ_top"] + 0.14)
    return contact, contact + 0.21


# ----------------------------------------------------------------------------
# Channels, rails, rows
# ----------------------------------------------------------------------------

class Channel:
    """Horizontal Metal2 tracks at y0 + direction * PITCH * index, one net or more per index."""

    def __init__(self, name, tracks):
        self.name = name
        self.tracks = {}
        for index, nets in enumerate(tracks):
            for net in nets.split("|"):
                if net:
                    self.tracks[net] = index
        self.count = len(tracks)
        self.points = {}
        self.y0 = None
        self.direction = 1

    def place(self, y0, direction):
        self.y0, self.direction = y0, direction

    def span(self):
        return PITCH * max(self.count - 1, 0)

    def y(self, net):
        if net not in self.tracks:
            fail(f"net {net} has no track in channel {self.name}")
        return self.y0 + self.direction * PITCH * self.tracks[net]

    def add(self, net, x):
        self.points.setdefault(net, []).append(x)
        return self.y(net)

    def draw(self):
        used = {}
        if globals().get("debug"):
            for net, xs in sorted(self.points.items(), key=lambda item: (self.tracks[item[0]], min(item[1]))):
                print(f"{self.name:16} {self.tracks[net]} {net:10} {min(xs):7.2f} {max(xs):7.2f}")
        for net, xs in self.points.items():
            low, high = min(xs), max(xs)
            if high - low < 0.3:
                high = low + 0.3
            index = self.tracks[net]
            for other, (other_low, other_high) in used.get(index, {}).items():
                if low < other_high + 0.21 + TRACK and other_low < high + 0.21 + TRACK:
                    fail(f"channel {self.name}: {net} {low:.2f}..{high:.2f} and {other} {other_low:.2f}..{other_high:.2f} overlap on track {index}")
            used.setdefault(index, {})[net] = (low, high)
            y = self.y(net)
            rect("Metal2", low - TRACK / 2, y - TRACK / 2, high + TRACK / 2, y + TRACK / 2)
        for net in self.tracks:
            if net in self.points and len(self.points[net]) < 2:
                fail(f"channel {self.name}: {net} has a single connection")


class Rail:
    """A tap strip under a Metal1 rail: ptap for vss, ntap in the well otherwise."""

    def __init__(self, net, kind):
        self.net, self.kind = net, kind
        self.y = None
        self.low, self.high = None, None

    def cover(self, low, high):
        self.low = low if self.low is None else min(self.low, low)
        self.high = high if self.high is None else max(self.high, high)

    def draw(self):
        low, high, y = self.low, self.high, self.y
        rect("Activ", low, y - RAIL / 2, high, y + RAIL / 2)
        rect("Metal1", low, y - RAIL / 2, high, y + RAIL / 2)
        x = low + 0.3
        while x + 0.3 <= high:
            square("Cont", x, y, 0.16)
            x += 0.68
        if self.kind == "ptap":
            rect("pSD", low - 0.03, y - RAIL / 2 - 0.03, high + 0.03, y + RAIL / 2 + 0.03)

    def stack(self, x):
        via1(x, self.y, m1=TRACK, m2=0.39)
        square("Via2", x, self.y, 0.19)
        square("Metal3", x, self.y, TRACK)


class Row:
    """PCells in a row. direction +1 puts the gates above and the contacts below, -1 the reverse."""

    def __init__(self, kind, items, x0=X_LEFT):
        self.kind, self.items, self.x0 = kind, items, x0
        self.devices = {}
        x = x0
        for item in items:
            if isinstance(item, (int, float)):
                x += item
                continue
            if isinstance(item, tuple):
                x = item[1]
                continue
            name, swap = (item[1:], True) if item.startswith("~") else (item, False)
            kind, width, length, fingers, drain, gate, source = DEVICES[name]
            if kind != self.kind:
                fail(f"{name} is not of kind {self.kind}")
            geometry = device_cell(kind, width, length, fingers)
            origin = x - geometry["left"]
            self.devices[name] = (origin, geometry, swap)
            x = origin + geometry["right"] + 0.5
        self.right = x - 0.5
        self.depth = max(gate_geometry(geometry)[1] for _, geometry, _ in self.devices.values())
        self.height = max(geometry["activ_top"] for _, geometry, _ in self.devices.values())

    def x(self, name, side="centre"):
        origin, geometry, _ = self.devices[name]
        return origin + {"left": geometry["left"], "right": geometry["right"],
                         "centre": (geometry["left"] + geometry["right"]) / 2}[side]

    def place(self, y, direction, contacts, gates, rail):
        self.y, self.direction = y, direction
        self.contacts, self.gates, self.rail = contacts, gates, rail

    def local(self, x0, y0, x1, y1):
        return (x0, self.y + self.direction * y0, x1, self.y + self.direction * y1)

    def draw(self):
        for name, (origin, geometry, swap) in self.devices.items():
            kind, width, length, fingers, drain, gate, source = DEVICES[name]
            transform = pya.Trans(pya.Trans.R0 if self.direction > 0 else pya.Trans.M0, snap(origin), snap(self.y))
            top.insert(pya.CellInstArray(geometry["cell"].cell_index(), transform))

            # Source and drain stubs to their tracks or to the rail
            for index, (left, bottom, right, _) in enumerate(geometry["stripes"]):
                net = (source, drain)[(index + swap) % 2]
                x = origin + (left + right) / 2
                if net == self.rail.net:
                    depth = (self.rail.y - self.y) * self.direction
                    rect("Metal1", *self.local(origin + left, bottom, origin + right, depth))
                    continue
                y = self.contacts.add(net, x)
                depth = (y - self.y) * self.direction
                rect("Metal1", *self.local(origin + left, bottom, origin + right, depth))
                landing(net, x, y)

            # Gate contacts, bar and stub to the gate track
            contact, bar_top = gate_geometry(geometry)
            centres = [origin + (left + right) / 2 for left, _, right, _ in geometry["gates"]]
            for left, _, right, top_edge in geometry["gates"]:
                rect("GatPoly", *self.local(origin + left, top_edge - 0.01, origin + right, contact + 0.23))
                centre = origin + (left + right) / 2
                rect("GatPoly", *self.local(centre - 0.15, contact - 0.07, centre + 0.15, contact + 0.23))
                rect("Cont", *self.local(centre - 0.08, contact, centre + 0.08, contact + 0.16))
            rect("GatPoly", *self.local(centres[0] - 0.15, contact - 0.07, centres[-1] + 0.15, contact + 0.23))
            rect("Metal1", *self.local(centres[0] - 0.13, contact - 0.05, centres[-1] + 0.13, bar_top))
            x = centres[len(centres) // 2]
            y = self.gates.add(gate, x)
            depth = (y - self.y) * self.direction
            rect("Metal1", *self.local(x - 0.08, contact, x + 0.08, depth))
            landing(gate, x, y)
            stubs.append((name, gate, x, *sorted((self.y + self.direction * contact, y))))

        # Wells and implant
        lows = [self.x(name, "left") for name in self.devices]
        highs = [self.x(name, "right") for name in self.devices]
        self.rail.cover(min(lows) - 0.3, max(highs) + 0.3)
        if self.kind == "p":
            rect("pSD", *self.local(min(lows) - 0.18, -0.3, max(highs) + 0.18, self.height + 0.3))


# ----------------------------------------------------------------------------
# Verticals and capacitors
# ----------------------------------------------------------------------------

verticals = []
rails_stacks = []


def vertical(net, x, *stops):
    """A Metal3 wire at x joining the net's tracks in channels, rails and points (y)."""
    ys = []
    for stop in stops:
        if isinstance(stop, Channel):
            y = stop.add(net, x)
            via2(x, y)
        elif isinstance(stop, Rail):
            if stop.net != net:
                fail(f"vertical {net} stops on the {stop.net} rail")
            stop.cover(x - 0.4, x + 0.4)
            y = stop.y
            rails_stacks.append((stop, x))
        else:
            y = stop
        ys.append(y)
    low, high = min(ys), max(ys)
    verticals.append((net, x, low, high))
    rect("Metal3", x - TRACK / 2, low - TRACK / 2, x + TRACK / 2, high + TRACK / 2)


def capacitor(name, x, y):
    """A MIM at (x, y); returns the x and y of the bottom-plate and top-plate stacks."""
    side, top_net, bottom_net = CAPACITORS[name]
    cell = layout.create_cell("cmim", "SG13_dev", {"w": um(side), "l": um(side)})
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(snap(x), snap(y))))

    # Bottom plate: a Metal5 tab below the plate
    bottom_x, bottom_y = x + side / 2 - 0.5, y - 1.1
    rect("Metal5", bottom_x - 0.5, y - 1.6, bottom_x + 0.5, y - 0.5)
    metal_stack(bottom_x, bottom_y)

    # Top plate: TopMetal1 up to a Metal5 island above the plate
    top_x, top_y = x + side / 2 + 0.5, y + side + 1.4
    rect("TopMetal1", top_x - 0.82, y + side - 1.0, top_x + 0.82, top_y + 0.82)
    square("TopVia1", top_x, top_y, 0.42)
    square("Metal5", top_x, top_y, 0.82)
    metal_stack(top_x, top_y)
    return (bottom_x, bottom_y, bottom_net), (top_x, top_y, top_net)


def metal_stack(x, y):
    square("Via4", x, y, 0.19)
    square("Metal4", x, y, 0.39)
    square("Via3", x, y, 0.19)
    square("Metal3", x, y, 0.39)


# ----------------------------------------------------------------------------
# Floorplan, bottom to top: mirror, DAC bits, gating, ring, capacitors
# ----------------------------------------------------------------------------

vdd_rails = []
vss_rails = []

# Mirror rows
mirror_a = Row("p", ["MC6a", "MC6b"])
mirror_b = Row("p", ["MD3a", "MD3b"])
mirror_c = Row("p", ["MC5", "MD1"])
mirror_d = Row("p", ["MD4", "MC4", "MC3", "MC2", "MC1", "MC0"])
gates_a = Channel("mirror_a_gates", ["gate6"])
drains_a = Channel("mirror_a_drains", ["vring"])
rail_ab = Rail("vdd", "ntap")
drains_b = Channel("mirror_b_drains", ["vring"])
gates_bc = Channel("mirror_bc_gates", ["ipre", "gate5"])
drains_c = Channel("mirror_c_drains", ["vring", "ipre"])
rail_cd = Rail("vdd", "ntap")
drains_d = Channel("mirror_d_drains", ["vring", "ipre_mode"])
gates_d = Channel("mirror_d_gates", ["ipre", "gate0", "gate1", "gate2", "gate3", "gate4"])
vdd_rails += [rail_ab, rail_cd]

# DAC bits: one column of five switches for each bit, then the bias switches
bits_n_items, bits_p_items = [], []
for bit in range(7):
    bits_n_items += [("at", 8.0 + 5.5 * bit), f"MS{bit}", f"MW{bit}"]
    bits_p_items += [("at", 8.0 + 5.5 * bit), f"MR{bit}", f"MV{bit}", f"MU{bit}"]
bits_p_items += [("at", 8.0 + 5.5 * 7 + 1.0), "MD2", "MD5"]
bits_n = Row("n", bits_n_items, x0=8.0)
bits_p = Row("p", bits_p_items, x0=8.0)
bits_rail_n = Rail("vss", "ptap")
bits_low = Channel("bits_low", ["gate0|gate1|gate2|gate3|gate4|gate5|gate6",
                                "curb0|curb1|curb2|curb3|curb4|curb5|curb6", "ipre"])
bits_gates = Channel("bits_gates", ["cur0|cur1|cur2|cur3|cur4|cur5|cur6",
                                    "curb0|curb1|curb2|curb3|curb4|curb5|curb6", "pdb|mode"])
bits_high = Channel("bits_high", ["gate0|gate1|gate2|gate3|gate4|gate5|gate6",
                                  "curb0|curb1|curb2|curb3|curb4|curb5|curb6", "ipre", "ipre_mode"])
bits_rail_p = Rail("vdd", "ntap")
vss_rails.append(bits_rail_n)
vdd_rails.append(bits_rail_p)

# Gating, power-down, output buffer and capacitor switches. Stage A's switches
# lie under stage A's capacitors, stage B's under stage B's.
logic_n = Row("n", [("at", 5.0), "MT20", ("at", 11.5), "MT21", ("at", 23.5), "MT00", ("at", 30.0), "MT01",
                    ("at", 41.0), "MGA4", "MGA3", "MXAN", 0.6, "MPDN", "MFA", "MFC", 0.6,
                    "MOAN", "MODN", "MOBN", 0.6, "MXBN", "~MGB3", "MGB4",
                    ("at", 66.5), "MT11", ("at", 73.0), "MT10", ("at", 85.0), "MT31", ("at", 91.5), "MT30"])
logic_p = Row("p", [("at", 5.0), "MP20", "MP21", ("at", 21.5), "MP00", "MP01",
                    ("at", 41.0), "MGA2", "MGA1", "MXAP", 0.25, "MPDP", "MFD", "MFB", 0.6,
                    "MOAP", "MODP", "MOBP", 0.6, "MXBP", "MGB1", "MGB2",
                    ("at", 66.5), "MP11", "MP10", ("at", 83.5), "MP31", "MP30"])
logic_rail_n = Rail("vss", "ptap")
logic_low = Channel("logic_low", ["ap_trim1|ga_mid|pdb|out_b|gb_mid|an_trim1",
                                  "ap_trim0|gate_a|ap|dummy|gate_b|an_trim0",
                                  "bp_trim1|inj_a|an|out|inj_b|bn_trim1",
                                  "bp_trim0|bn_trim0"])
logic_gates = Channel("logic_gates", ["cap1", "cap0", "inj_en", "inj_a|pd|ap|inj_b", "injb",
                                      "inj|an", "vss|out_b", "vdd"])
logic_high = Channel("logic_high", ["ap_trim1|gate_a|pdb|out_b|gate_b|an_trim1",
                                    "ap_trim0|inj_a|ap|dummy|an_trim0",
                                    "bp_trim1|an|out|bn_trim1",
                                    "bp_trim0|inj_b|bn_trim0", "vring"])
logic_rail_p = Rail("vdd", "ntap")
vss_rails.append(logic_rail_n)
vdd_rails.append(logic_rail_p)

# Ring: stage A left, stage B its mirror image on the right
RING_X = 41.0
ring_n = Row("n", ["MTA", 0.3, "MA2", "MA6", "MIA", "MA8", "MA4", 0.4,
                   "~MB4", "~MB8", "~MIB", "~MB6", "~MB2", 0.3, "~MTB"], x0=RING_X)
ring_p = Row("p", [ring_n.x("MA2", "left") - RING_X, "MA1", "MA5", 1.31, "MA7", "MA3", 0.4,
                   "~MB3", "~MB7", 1.31, "~MB5", "~MB1"], x0=RING_X)
ring_rail_n = Rail("vss", "ptap")
ring_low = Channel("ring_low", ["tail_a|tail_b", "", "an|bn", "", "ap|bp"])
ring_gates = Channel("ring_gates", ["gate_a|gate_b", "an", "", "ap", "bn", "", "bp", "vdd"])
ring_high = Channel("ring_high", ["ap", "an", "", "bp", "bn"])
ring_rail_p = Rail("vring", "ntap")
vss_rails.append(ring_rail_n)


def pair(y, rail_n, low, row_n, gates, row_p, high, rail_p):
    """An NMOS row with its gates up and a PMOS row with its gates down, sharing one gate channel."""
    y = rail_n.y = y + RAIL / 2
    low.place(y + RAIL_GAP + low.span(), -1)
    row_n.place(low.y0 + SD_GAP, 1, low, gates, rail_n)
    gates.place(row_n.y + row_n.depth + GATE_GAP, 1)
    row_p.place(gates.y0 + gates.span() + GATE_GAP + row_p.depth, -1, high, gates, rail_p)
    high.place(row_p.y + SD_GAP, 1)
    rail_p.y = high.y0 + high.span() + RAIL_GAP
    return rail_p.y + RAIL / 2


def mirror_rows(y):
    gates_a.place(y + 0.2, 1)
    mirror_a.place(gates_a.y0 + GATE_GAP + mirror_a.depth, -1, drains_a, gates_a, rail_ab)
    drains_a.place(mirror_a.y + SD_GAP, 1)
    rail_ab.y = drains_a.y0 + RAIL_GAP
    drains_b.place(rail_ab.y + RAIL_GAP, 1)
    mirror_b.place(drains_b.y0 + SD_GAP, 1, drains_b, gates_bc, rail_ab)
    gates_bc.place(mirror_b.y + mirror_b.depth + GATE_GAP, 1)
    mirror_c.place(gates_bc.y0 + gates_bc.span() + GATE_GAP + mirror_c.depth, -1, drains_c, gates_bc, rail_cd)
    drains_c.place(mirror_c.y + SD_GAP, 1)
    rail_cd.y = drains_c.y0 + drains_c.span() + RAIL_GAP
    drains_d.place(rail_cd.y + RAIL_GAP + drains_d.span(), -1)
    mirror_d.place(drains_d.y0 + SD_GAP, 1, drains_d, gates_d, rail_cd)
    gates_d.place(mirror_d.y + mirror_d.depth + GATE_GAP, 1)
    return gates_d.y0 + gates_d.span() + 0.5


mirror_top = mirror_rows(0.0)
bits_top = pair(mirror_top, bits_rail_n, bits_low, bits_n, bits_gates, bits_p, bits_high, bits_rail_p)
logic_top = pair(bits_top + 0.6, logic_rail_n, logic_low, logic_n, logic_gates, logic_p, logic_high, logic_rail_p)
ring_top = pair(logic_top + 0.6, ring_rail_n, ring_low, ring_n, ring_gates, ring_p, ring_high, ring_rail_p)
cap_y = ring_top + 3.1

rows = [mirror_a, mirror_b, mirror_c, mirror_d, bits_n, bits_p, logic_n, logic_p, ring_n, ring_p]
channels = [gates_a, drains_a, drains_b, gates_bc, drains_c, drains_d, gates_d, bits_low, bits_gates,
            bits_high, logic_low, logic_gates, logic_high, ring_low, ring_gates, ring_high]
rails = [rail_ab, rail_cd, bits_rail_n, bits_rail_p, logic_rail_n, logic_rail_p, ring_rail_n, ring_rail_p]

for row in rows:
    row.draw()


# ----------------------------------------------------------------------------
# Verticals
# ----------------------------------------------------------------------------

# DAC bits: curb within the column, gate down to its mirror device
for bit in range(7):
    column = bits_p.x(f"MU{bit}", "right")
    vertical(f"curb{bit}", column + 0.45, bits_low, bits_gates, bits_high)
    mirror_gates = {5: gates_bc, 6: gates_a}.get(bit, gates_d)
    vertical(f"gate{bit}", column + 0.95, mirror_gates, bits_low, bits_high)
    port(f"cur{bit}", bits_gates, bits_n.x(f"MS{bit}", "left") - 0.4)

port("mode", bits_gates, bits_p.x("MD5", "right") + 0.5)

# Bias: ipre through the bits and the mirror, ipre_mode from MD5 to MD4
bias_x = bits_p.x("MD5", "right") + 1.2
vertical("ipre", bias_x, gates_bc, drains_c, gates_d, bits_low, bits_high)
vertical("ipre_mode", bias_x + 0.5, drains_d, bits_high)
port("ipre", bits_low, bias_x)
vertical("pdb", bits_p.x("MD2", "centre") - 1.1, bits_gates, logic_low, logic_high)

# Ring supply from the mirror drains to the ring's well
vring_x = 64.0
vertical("vring", vring_x, drains_a, drains_b, drains_c, drains_d, logic_high, ring_rail_p)

# Gating and buffer columns
vertical("inj_a", logic_n.x("MGA3", "right") + 0.25, logic_low, logic_gates, logic_high)
vertical("gate_a", logic_n.x("MGA3", "left") - 0.25, logic_low, logic_high, ring_gates)
vertical("inj_b", logic_n.x("MGB3", "left") - 0.25, logic_low, logic_gates, logic_high)
vertical("gate_b", logic_n.x("MGB3", "right") + 0.25, logic_low, logic_high, ring_gates)
vertical("out_b", logic_n.x("MOBN", "left") - 0.3, logic_low, logic_gates, logic_high)
vertical("dummy", logic_n.x("MODN", "left") - 0.3, logic_low, logic_high)
vertical("out", logic_n.x("MOBN", "right") + 0.3, logic_low, logic_high)
vertical("vss", logic_n.x("MFC", "right") + 0.35, logic_rail_n, logic_gates)
vertical("vdd", logic_n.x("MPDN", "left") + 0.3, logic_gates, logic_rail_p)
port("out", logic_low, logic_n.x("MOBN", "right") + 0.3)
port("inj", logic_gates, logic_n.x("MXAN", "centre") - 0.5)
port("injb", logic_gates, logic_n.x("MXBN", "centre") + 0.5)
port("pd", logic_gates, logic_n.x("MPDN", "left") - 0.3)
port("inj_en", logic_gates, logic_n.x("MGA4", "left") - 0.3)
port("cap1", logic_gates, X_LEFT - 0.5)
port("cap0", logic_gates, X_LEFT - 0.5)

# Ring nodes: stage A's pair left of the centre, stage B's mirrored
centre = (ring_n.x("MA4", "right") + ring_n.x("MB4", "left")) / 2
for net, offset in (("an", -1.7), ("ap", -0.7), ("bn", 1.7), ("bp", 0.7)):
    stops = [ring_low, ring_gates, ring_high]
    if net in ("an", "ap"):
        stops += [logic_low, logic_gates, logic_high]
    vertical(net, centre + offset, *stops)
vertical("vdd", ring_n.x("MTA", "left") - 0.6, ring_gates, logic_rail_p)
vertical("vdd", ring_n.x("MTB", "right") + 0.6, ring_gates, logic_rail_p)


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

# Each node's capacitors on the side its track leaves the ring: stage A's
# pair apart, so that ap and an never run side by side, and stage B likewise
stacks = []
for group, start, step in ((["CT01", "CT00", "CT21", "CT20"], 40.2, -1),
                           (["CT11", "CT10", "CT31", "CT30"], 59.8, 1)):
    x = start
    for name in group:
        side = CAPACITORS[name][0]
        left = x if step > 0 else x - side
        stacks += capacitor(name, left, cap_y)
        x += step * (side + 1.7)

for x, y, net in stacks:
    if net in ("ap", "an", "bp", "bn"):
        vertical(net, x, ring_high, y)
    else:
        vertical(net, x, logic_low, logic_high, y)

# Bias capacitor over the mirror, from ipre to vdd
bias_cap = capacitor("CD1", 75.0, rail_ab.y + 0.5)
(bottom_x, bottom_y, _), (top_x, top_y, _) = bias_cap
vertical("ipre", bottom_x, gates_d, bottom_y)
vertical("vdd", top_x, rail_cd, top_y)


# ----------------------------------------------------------------------------
# Supply spines, rails, tracks, wells
# ----------------------------------------------------------------------------

for rail in vss_rails:
    rail.cover(X_VSS - 0.4, rail.high)
    rails_stacks.append((rail, X_VSS))
for rail in vdd_rails:
    rail.cover(X_VDD - 0.4, rail.high)
    rails_stacks.append((rail, X_VDD))
for net, x in (("vss", X_VSS), ("vdd", X_VDD)):
    ys = [rail.y for rail in rails if rail.net == net]
    rect("Metal3", x - TRACK / 2, min(ys) - TRACK / 2, x + TRACK / 2, max(ys) + TRACK / 2)
    label(net, x, max(ys), "Metal3")
    verticals.append((net, x, min(ys), max(ys)))

for rail, x in rails_stacks:
    rail.stack(x)
for rail in rails:
    rail.draw()
for channel in channels:
    channel.draw()

# Wells: the mirror's and each PMOS row's, reaching over its ntap rail
rect("NWell", X_VDD - 0.7, gates_a.y0 + GATE_GAP, max(row.right for row in rows[:4]) + 0.8,
     gates_d.y0 - GATE_GAP + 0.2)
for row, rail in ((bits_p, bits_rail_p), (logic_p, logic_rail_p), (ring_p, ring_rail_p)):
    rect("NWell", rail.low - 0.3, row.y - row.height - 0.31, rail.high + 0.3, rail.y + RAIL / 2 + 0.3)

# Gate stubs from the two rows of a shared channel must clear each other's landings
for index, (name, net, x, low, high) in enumerate(stubs):
    for other, other_net, other_x, other_low, other_high in stubs[index + 1:]:
        if net != other_net and abs(x - other_x) < 0.41 and low < other_high + 0.33 and other_low < high + 0.33:
            fail(f"gate stubs of {name} and {other} at x={x:.2f} and {other_x:.2f} meet")

# Metal3 wires must not meet another net's
for index, (net, x, low, high) in enumerate(verticals):
    for other, other_x, other_low, other_high in verticals[index + 1:]:
        if net != other and abs(x - other_x) < TRACK + 0.21 and low < other_high + 0.5 and other_low < high + 0.5:
            fail(f"Metal3 of {net} at x={x:.2f} meets {other} at x={other_x:.2f}")


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

gds = globals().get("gds") or fail("pass -rd gds=PATH")
layout.write(gds)
bbox = top.dbbox()
print(f"cqc_prescaler: {bbox.width():.2f} um x {bbox.height():.2f} um = {bbox.width() * bbox.height():.0f} um2")

png = globals().get("png")
if png:
    view = pya.LayoutView()
    view.load_layout(gds, "sg13g2")
    view.load_layer_props(str(Path(os.environ["KLAYOUT_PATH"]) / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 900)
