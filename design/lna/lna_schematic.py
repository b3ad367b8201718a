#!/usr/bin/env python3
# ============================================================================
# lna_schematic.py    Generator of the LNA schematic
# ============================================================================

import collections
import sys

# ----------------------------------------------------------------------------
# Kit symbols
# ----------------------------------------------------------------------------

NMOS      = "sg13g2_pr/sg13_lv_nmos.sym"
PMOS      = "sg13g2_pr/sg13_lv_pmos.sym"
RESISTOR  = "sg13g2_pr/rppd.sym"
CAPACITOR = "sg13g2_pr/cap_cmim.sym"

# Pin centres of the kit's symbols, in the order of the netlist nodes
PINS = {
    NMOS:      {"D": (20, -30), "G": (-20, 0), "S": (20, 30),  "B": (20, 0)},
    PMOS:      {"D": (20, 30),  "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    RESISTOR:  {"P": (0, -30),  "M": (0, 30)},
    CAPACITOR: {"c0": (0, -30), "c1": (0, 30)},
}

# Body boxes that no wire may cross, as x1 y1 x2 y2
BODIES = {
    NMOS:      (-20, -30, 20, 30),
    PMOS:      (-20, -30, 20, 30),
    RESISTOR:  (-8, -30, 8, 30),
    CAPACITOR: (-10, -30, 10, 30),
}

BULK = (20, 0)    # MOS bulk pin, whose stub runs inside the body box

# ----------------------------------------------------------------------------
# Labels and ports
# ----------------------------------------------------------------------------

LABELS = {
    "pin":  "devices/lab_pin.sym",
    "wire": "devices/lab_wire.sym",
}

# Port symbol and instance name of each pin of lna.sym
PORTS = {
    "IN":  ("devices/ipin.sym",  "p1"),
    "EN":  ("devices/ipin.sym",  "p2"),
    "OUT": ("devices/opin.sym",  "p3"),
    "VDD": ("devices/iopin.sym", "p4"),
    "VSS": ("devices/iopin.sym", "p5"),
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Devices in the order of the file, with the nets of their pins in the
# order of PINS. A drawing that puts a pin on another net fails.
DEVICES = [
    ("C2",   CAPACITOR, ("IN",   "GP1")),
    ("C1",   CAPACITOR, ("IN",   "GN1")),
    ("M1",   PMOS,      ("D1",   "GP1", "VDD", "VDD")),
    ("M2",   NMOS,      ("D1",   "GN1", "VSS", "VSS")),
    ("R1",   RESISTOR,  ("IN",   "D1")),
    ("RB2",  RESISTOR,  ("GP1",  "D1")),
    ("RB1",  RESISTOR,  ("GN1",  "VBN")),
    ("C3",   CAPACITOR, ("X2",   "D1")),
    ("C5",   CAPACITOR, ("X2",   "GP2")),
    ("C4",   CAPACITOR, ("X2",   "GN2")),
    ("M3",   PMOS,      ("D2",   "GP2", "VDD", "VDD")),
    ("M4",   NMOS,      ("D2",   "GN2", "VSS", "VSS")),
    ("R2",   RESISTOR,  ("X2",   "D2")),
    ("RB4",  RESISTOR,  ("GP2",  "D2")),
    ("RB3",  RESISTOR,  ("GN2",  "VBN")),
    ("C6",   CAPACITOR, ("D2",   "G5")),
    ("RB5",  RESISTOR,  ("G5",   "VBN")),
    ("M5",   NMOS,      ("D3",   "G5",  "VSS", "VSS")),
    ("RD",   RESISTOR,  ("VDD",  "D3")),
    ("C7",   CAPACITOR, ("OUT",  "D3")),
    ("M7",   PMOS,      ("NREF", "ENB", "VDD", "VDD")),
    ("RREF", RESISTOR,  ("NREF", "VBN")),
    ("M6",   NMOS,      ("VBN",  "VBN", "VSS", "VSS")),
    ("M8",   NMOS,      ("VBN",  "ENB", "VSS", "VSS")),
    ("C8",   CAPACITOR, ("VBN",  "VSS")),
    ("M9",   PMOS,      ("ENB",  "EN",  "VDD", "VDD")),
    ("M10",  NMOS,      ("ENB",  "EN",  "VSS", "VSS")),
]

# Property blocks, whose values come from design/lna/sizes.tcl
MOS_PROPERTIES = """name={name}
l="tcleval([device_size {name} l]u)"
w="tcleval([device_size {name} w]u)"
ng="tcleval([device_size {name} ng])"
m=1
model={model}
spiceprefix=X
"""

RESISTOR_PROPERTIES = """name={name}
w="tcleval([device_size {name} w]u)"
l="tcleval([device_size {name} l]u)"
b="tcleval([device_size {name} b])"
model=rppd
body=VSS
m=1
spiceprefix=X
"""

CAPACITOR_PROPERTIES = """name={name}
model=cap_cmim
w="tcleval([device_size {name} w]u)"
l="tcleval([device_size {name} l]u)"
m=1
spiceprefix=X
"""

PROPERTIES = {
    NMOS:      MOS_PROPERTIES,
    PMOS:      MOS_PROPERTIES,
    RESISTOR:  RESISTOR_PROPERTIES,
    CAPACITOR: CAPACITOR_PROPERTIES,
}

# ----------------------------------------------------------------------------
# File header
# ----------------------------------------------------------------------------

HEADER = """v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* lna.sch    Wideband current-reuse LNA, schematic
* ============================================================================
*
* Every device value comes from design/lna/sizes.tcl through device_size.
* design/lna/lna_schematic.py writes this file. Change the drawing there,
* not in xschem, and write the file again with it.
}
G {}
K {}
V {}
S {}
E {}"""

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

GRID = 10    # every wire end lies on this grid


class SchematicError(Exception):
    pass


def transform(offset, x, y, rotation, mirror):
    dx, dy = offset
    if mirror:
        dx = -dx
    if rotation == 0:
        return (x + dx, y + dy)
    if rotation == 1:
        return (x - dy, y + dx)
    if rotation == 2:
        return (x - dx, y - dy)
    return (x + dy, y - dx)


def on_interior(point, wire):
    x1, y1, x2, y2 = wire
    if x1 == x2 == point[0]:
        return min(y1, y2) < point[1] < max(y1, y2)
    if y1 == y2 == point[1]:
        return min(x1, x2) < point[0] < max(x1, x2)
    return False


def crosses(first, second):
    first_horizontal = first[1] == first[3]
    second_horizontal = second[1] == second[3]

    # Collinear wires that overlap
    if first_horizontal == second_horizontal:
        if first_horizontal and first[1] == second[1]:
            low = max(min(first[0], first[2]), min(second[0], second[2]))
            high = min(max(first[0], first[2]), max(second[0], second[2]))
            return low < high
        if not first_horizontal and first[0] == second[0]:
            low = max(min(first[1], first[3]), min(second[1], second[3]))
            high = min(max(first[1], first[3]), max(second[1], second[3]))
            return low < high
        return False

    # Wires at right angles
    across, along = (first, second) if first_horizontal else (second, first)
    return (min(across[0], across[2]) < along[0] < max(across[0], across[2])
            and min(along[1], along[3]) < across[1] < max(along[1], along[3]))


def split_at_ends(wires):
    ends = set()
    for wire in wires:
        ends.add((wire[0], wire[1]))
        ends.add((wire[2], wire[3]))

    # Each wire splits at every wire end on its interior, in order from its start
    pieces = []
    for wire in wires:
        start = (wire[0], wire[1])
        inner = [end for end in ends if on_interior(end, wire)]
        inner.sort(key=lambda end: abs(end[0] - start[0]) + abs(end[1] - start[1]))
        points = [start] + inner + [(wire[2], wire[3])]
        for a, b in zip(points, points[1:]):
            pieces.append((a[0], a[1], b[0], b[1]))
    return pieces


def show(wire):
    return "(%d, %d) to (%d, %d)" % wire

# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

class Schematic:
    def __init__(self):
        self.devices = {}    # name: symbol, x, y, rotation, mirror
        self.ports = []      # net, x, y, mirror
        self.labels = []     # symbol, name, net, x, y, rotation
        self.wires = []      # x1, y1, x2, y2
        self.texts = []      # text, x, y, size

    # Drawing
    def device(self, name, x, y, rotation=0, mirror=0):
        symbols = {entry[0]: entry[1] for entry in DEVICES}
        if name not in symbols:
            raise SchematicError("%s is not a device of the LNA" % name)
        if name in self.devices:
            raise SchematicError("%s is drawn twice" % name)
        symbol = symbols[name]
        self.devices[name] = (symbol, x, y, rotation, mirror)
        return {pin: transform(offset, x, y, rotation, mirror)
                for pin, offset in PINS[symbol].items()}

    def path(self, *points):
        for a, b in zip(points, points[1:]):
            if a == b:
                raise SchematicError("wire of no length at (%d, %d)" % a)
            if a[0] != b[0] and a[1] != b[1]:
                raise SchematicError("diagonal wire from (%d, %d) to (%d, %d)" % (a + b))
            self.wires.append((a[0], a[1], b[0], b[1]))

    def port(self, net, x, y, mirror=0):
        if net not in PORTS:
            raise SchematicError("%s is not a pin of the LNA" % net)
        self.ports.append((net, x, y, mirror))

    def label(self, kind, net, x, y, rotation=0):
        if kind not in LABELS:
            raise SchematicError("%s is not a kind of label" % kind)
        name = "l%d" % (len(self.labels) + 1)
        self.labels.append((LABELS[kind], name, net, x, y, rotation))

    def text(self, content, x, y, size=0.35):
        self.texts.append((content, x, y, size))

    # Connection points
    def device_pins(self):
        pins = []
        for name, (symbol, x, y, rotation, mirror) in self.devices.items():
            for pin, offset in PINS[symbol].items():
                pins.append((transform(offset, x, y, rotation, mirror), "%s %s" % (name, pin)))
        return pins

    def named_points(self):
        points = [((x, y), net, "port %s" % net) for net, x, y, mirror in self.ports]
        points += [((x, y), net, "label %s %s" % (name, net))
                   for symbol, name, net, x, y, rotation in self.labels]
        return points

    # Checks
    def check(self):
        errors = []
        for name, symbol, expected in DEVICES:
            if name not in self.devices:
                errors.append("%s is not drawn" % name)
        drawn = collections.Counter(port[0] for port in self.ports)
        for net in PORTS:
            if drawn[net] != 1:
                errors.append("pin %s is drawn %d times" % (net, drawn[net]))

        device_pins = self.device_pins()
        named = self.named_points()

        # Device pins and ports on the interior of a wire
        ports = [(point, who) for point, net, who in named if who.startswith("port")]
        for point, who in device_pins + ports:
            for wire in self.wires:
                if on_interior(point, wire):
                    errors.append("%s at (%d, %d) sits inside wire %s"
                                  % ((who,) + point + (show(wire),)))

        wires = split_at_ends(self.wires)

        # Crossing and overlapping wires
        for i in range(len(wires)):
            for j in range(i + 1, len(wires)):
                if crosses(wires[i], wires[j]):
                    errors.append("wire %s crosses wire %s" % (show(wires[i]), show(wires[j])))

        # Wires through device bodies
        for name, (symbol, x, y, rotation, mirror) in self.devices.items():
            corner = transform(BODIES[symbol][:2], x, y, rotation, mirror)
            other = transform(BODIES[symbol][2:], x, y, rotation, mirror)
            left, right = sorted((corner[0], other[0]))
            top, bottom = sorted((corner[1], other[1]))
            bulk = transform(BULK, x, y, rotation, mirror) if symbol in (NMOS, PMOS) else None
            for wire in wires:
                low_x, high_x = sorted((wire[0], wire[2]))
                low_y, high_y = sorted((wire[1], wire[3]))
                if low_x < right and high_x > left and low_y < bottom and high_y > top:
                    if bulk not in ((wire[0], wire[1]), (wire[2], wire[3])):
                        errors.append("wire %s runs through %s" % (show(wire), name))

        # Dangling wire ends and unconnected pins
        ends = collections.Counter()
        for wire in wires:
            ends[(wire[0], wire[1])] += 1
            ends[(wire[2], wire[3])] += 1
        pins = collections.Counter(point for point, who in device_pins)
        pins.update(point for point, net, who in named)
        for point, count in ends.items():
            if count == 1 and pins[point] == 0:
                errors.append("dangling wire end (%d, %d)" % point)
        for point, who in device_pins + [(point, who) for point, net, who in named]:
            named_point = who.startswith(("port", "label"))
            if named_point and any(on_interior(point, wire) for wire in wires):
                continue
            if ends[point] == 0 and pins[point] < 2:
                errors.append("%s at (%d, %d) is not connected" % ((who,) + point))

        # Grid
        for wire in wires:
            if any(value % GRID for value in wire):
                errors.append("wire %s is off the %d grid" % (show(wire), GRID))

        # Nets
        net_of, net_errors = self.nets(wires, named)
        errors += net_errors
        for wire in wires:
            if net_of((wire[0], wire[1])) is None:
                errors.append("wire %s has no net name" % show(wire))
        pin_points = dict((who, point) for point, who in device_pins)
        for name, symbol, expected in DEVICES:
            if name not in self.devices:
                continue
            found = tuple(net_of(pin_points["%s %s" % (name, pin)]) for pin in PINS[symbol])
            if found != expected:
                shown = " ".join(net or "unnamed" for net in found)
                errors.append("%s pins are on %s, not %s" % (name, shown, " ".join(expected)))

        if errors:
            raise SchematicError("\n".join(errors))
        return wires, net_of

    def nets(self, wires, named):
        parent = {}

        def find(point):
            parent.setdefault(point, point)
            while parent[point] != point:
                parent[point] = parent[parent[point]]
                point = parent[point]
            return point

        def union(a, b):
            parent[find(a)] = find(b)

        # Wires, then labels on a wire's interior
        for wire in wires:
            union((wire[0], wire[1]), (wire[2], wire[3]))
        for point, net, who in named:
            find(point)
            for wire in wires:
                if on_interior(point, wire):
                    union(point, (wire[0], wire[1]))

        # Labels of one name join their nets
        first = {}
        for point, net, who in named:
            if net in first:
                union(point, first[net])
            else:
                first[net] = point

        # Name of each net
        names = collections.defaultdict(set)
        for point, net, who in named:
            names[find(point)].add(net)
        errors = ["one net is named %s" % " and ".join(sorted(found))
                  for found in names.values() if len(found) > 1]

        def net_of(point):
            found = names.get(find(point))
            return "/".join(sorted(found)) if found else None

        return net_of, errors

    # Output
    def render(self):
        wires, net_of = self.check()
        lines = [HEADER]
        for content, x, y, size in self.texts:
            lines.append("T {%s} %d %d 0 0 %g %g {}" % (content, x, y, size, size))
        for wire in wires:
            lines.append("N %d %d %d %d {lab=%s}" % (wire + (net_of((wire[0], wire[1])),)))
        for net, x, y, mirror in sorted(self.ports, key=lambda port: PORTS[port[0]][1]):
            symbol, name = PORTS[net]
            lines.append("C {%s} %d %d 0 %d {name=%s lab=%s}" % (symbol, x, y, mirror, name, net))
        for name, symbol, expected in DEVICES:
            symbol, x, y, rotation, mirror = self.devices[name]
            model = symbol.split("/")[1].replace(".sym", "")
            block = PROPERTIES[symbol].format(name=name, model=model)
            lines.append("C {%s} %d %d %d %d {%s}" % (symbol, x, y, rotation, mirror, block))
        for symbol, name, net, x, y, rotation in self.labels:
            lines.append("C {%s} %d %d %d 0 {name=%s sig_type=std_logic lab=%s}"
                         % (symbol, x, y, rotation, name, net))
        return "\n".join(lines) + "\n"

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

Y_VDD    = 0      # VDD rail of the signal path
Y_PMOS   = 160    # PMOS row
Y_MIDDLE = 300    # signal line
Y_NMOS   = 440    # NMOS row
Y_VSS    = 640    # VSS rail of the signal path


def inverter_stage(schematic, x, pmos_capacitor, nmos_capacitor, feedback, pmos_bias, nmos_bias,
                   pmos, nmos, pmos_gate, nmos_gate):
    x_gate = x + 240
    x_mos = x + 400
    upper = schematic.device(pmos_capacitor, x + 30, Y_PMOS, 3, 1)
    lower = schematic.device(nmos_capacitor, x + 90, Y_NMOS, 3, 1)
    resistor = schematic.device(feedback, x + 170, Y_MIDDLE, 3, 0)
    upper_bias = schematic.device(pmos_bias, x_gate, Y_PMOS + 50)
    lower_bias = schematic.device(nmos_bias, x_gate, Y_NMOS + 90)
    top = schematic.device(pmos, x_mos, Y_PMOS)
    bottom = schematic.device(nmos, x_mos, Y_NMOS)

    # Input node
    schematic.path(upper["c0"], (x, Y_MIDDLE), (x, Y_NMOS), lower["c0"])
    schematic.path((x, Y_MIDDLE), resistor["P"])

    # Gates and their bias
    schematic.path(upper["c1"], (x_gate, Y_PMOS), top["G"])
    schematic.path(lower["c1"], (x_gate, Y_NMOS), bottom["G"])
    schematic.path((x_gate, Y_PMOS), upper_bias["P"])
    schematic.path(upper_bias["M"], (x_gate, Y_MIDDLE))
    schematic.path((x_gate, Y_NMOS), lower_bias["P"])
    schematic.path(lower_bias["M"], (x_gate, Y_NMOS + 140))
    schematic.label("pin", "VBN", x_gate, Y_NMOS + 140)

    # Output node
    schematic.path(resistor["M"], (x_gate, Y_MIDDLE), (x_mos + 20, Y_MIDDLE))
    schematic.path(top["D"], (x_mos + 20, Y_MIDDLE), bottom["D"])

    # Supplies
    schematic.path(top["S"], (x_mos + 20, Y_VDD))
    schematic.path(top["B"], (x_mos + 30, Y_PMOS), (x_mos + 30, Y_VDD))
    schematic.path(bottom["S"], (x_mos + 20, Y_VSS))
    schematic.path(bottom["B"], (x_mos + 30, Y_NMOS), (x_mos + 30, Y_VSS))
    schematic.label("wire", pmos_gate, x + 180, Y_PMOS)
    schematic.label("wire", nmos_gate, x + 360, Y_NMOS)
    return (x_mos + 20, Y_MIDDLE)


def draw_lna():
    schematic = Schematic()

    # Stage 1 and the coupling to stage 2
    x_stage2 = 1020
    schematic.port("IN", -100, Y_MIDDLE)
    schematic.path((-100, Y_MIDDLE), (100, Y_MIDDLE))
    drain1 = inverter_stage(schematic, 100, "C2", "C1", "R1", "RB2", "RB1", "M1", "M2",
                            "GP1", "GN1")
    coupling = schematic.device("C3", 740, Y_MIDDLE, 1, 0)
    schematic.path(drain1, coupling["c1"])
    schematic.path(coupling["c0"], (x_stage2, Y_MIDDLE))
    schematic.label("wire", "D1", 640, Y_MIDDLE)
    schematic.label("wire", "X2", 940, Y_MIDDLE)

    # Stage 2
    drain2 = inverter_stage(schematic, x_stage2, "C5", "C4", "R2", "RB4", "RB3", "M3", "M4",
                            "GP2", "GN2")

    # Stage 3 gate
    x_gate5 = x_stage2 + 620
    coupling = schematic.device("C6", x_gate5 - 80, Y_MIDDLE, 3, 1)
    schematic.path(drain2, coupling["c0"])
    schematic.label("wire", "D2", x_gate5 - 140, Y_MIDDLE)
    bias = schematic.device("RB5", x_gate5, Y_NMOS + 50)
    stage3 = schematic.device("M5", x_gate5 + 160, Y_NMOS)
    schematic.path(coupling["c1"], (x_gate5, Y_MIDDLE), (x_gate5, Y_NMOS), stage3["G"])
    schematic.path((x_gate5, Y_NMOS), bias["P"])
    schematic.path(bias["M"], (x_gate5, Y_NMOS + 100))
    schematic.label("pin", "VBN", x_gate5, Y_NMOS + 100)
    schematic.label("wire", "G5", x_gate5, Y_MIDDLE + 80, 3)

    # Stage 3 drain and output
    x_drain3 = x_gate5 + 180
    load = schematic.device("RD", x_drain3, 130)
    schematic.path((x_drain3, Y_VDD), load["P"])
    schematic.path(load["M"], (x_drain3, Y_MIDDLE), stage3["D"])
    schematic.path(stage3["S"], (x_drain3, Y_VSS))
    schematic.path(stage3["B"], (x_drain3 + 10, Y_NMOS), (x_drain3 + 10, Y_VSS))
    coupling = schematic.device("C7", x_drain3 + 160, Y_MIDDLE, 1, 0)
    schematic.path((x_drain3, Y_MIDDLE), coupling["c1"])
    schematic.label("wire", "D3", x_drain3 + 100, Y_MIDDLE)
    x_output = x_drain3 + 320
    schematic.path(coupling["c0"], (x_output, Y_MIDDLE))
    schematic.port("OUT", x_output, Y_MIDDLE)

    # Each supply rail breaks at every tap, since the checks refuse a pin on
    # the interior of a wire.
    x_vss = x_drain3 + 60
    schematic.port("VDD", -300, Y_VDD, 1)
    schematic.path((-300, Y_VDD), (520, Y_VDD), (530, Y_VDD), (x_stage2 + 420, Y_VDD),
                   (x_stage2 + 430, Y_VDD), (x_drain3, Y_VDD))
    schematic.port("VSS", -100, Y_VSS, 1)
    schematic.path((-100, Y_VSS), (520, Y_VSS), (530, Y_VSS), (x_stage2 + 420, Y_VSS),
                   (x_stage2 + 430, Y_VSS), (x_drain3, Y_VSS), (x_drain3 + 10, Y_VSS),
                   (x_vss, Y_VSS))

    # Titles and the note on IN
    schematic.text("Stage 1: current-reuse inverter M1 M2 with shunt feedback R1", 320, -80)
    schematic.text("Stage 2: current-reuse inverter M3 M4 with shunt feedback R2",
                   x_stage2 + 220, -80)
    schematic.text("Stage 3: common source M5 with load RD", x_gate5 + 260, -80)
    schematic.text("IN is DC-coupled, and the board holds the DC block.", -260, 330, 0.25)

    draw_bias(schematic, x_vss)
    return schematic


def draw_bias(schematic, x_vss):
    y_vdd = Y_VSS + 160
    y_vss = y_vdd + 420
    y_enable = y_vdd + 190

    # Enable inverter
    schematic.path((-300, Y_VDD), (-300, y_vdd))
    schematic.port("EN", -100, y_enable)
    schematic.path((-100, y_enable), (100, y_enable))
    top = schematic.device("M9", 200, y_vdd + 100)
    bottom = schematic.device("M10", 200, y_vdd + 280)
    schematic.path((100, y_vdd + 100), (100, y_enable), (100, y_vdd + 280))
    schematic.path((100, y_vdd + 100), top["G"])
    schematic.path((100, y_vdd + 280), bottom["G"])
    schematic.path(top["D"], (220, y_enable), bottom["D"])
    schematic.path(top["S"], (220, y_vdd))
    schematic.path(top["B"], (230, y_vdd + 100), (230, y_vdd))
    schematic.path(bottom["S"], (220, y_vss))
    schematic.path(bottom["B"], (230, y_vdd + 280), (230, y_vss))
    schematic.path((220, y_enable), (480, y_enable))
    schematic.path((480, y_vdd + 100), (480, y_enable), (480, y_vdd + 340))
    schematic.label("wire", "ENB", 400, y_enable)

    # Mirror, switches and decoupling
    switch = schematic.device("M7", 700, y_vdd + 100)
    reference = schematic.device("RREF", 720, y_vdd + 230)
    pulldown = schematic.device("M8", 540, y_vdd + 340)
    mirror = schematic.device("M6", 700, y_vdd + 340)
    decoupling = schematic.device("C8", 960, y_vdd + 340, 0, 1)
    schematic.path((480, y_vdd + 100), switch["G"])
    schematic.path((480, y_vdd + 340), pulldown["G"])
    schematic.path(switch["S"], (720, y_vdd))
    schematic.path(switch["B"], (730, y_vdd + 100), (730, y_vdd))
    schematic.path(switch["D"], reference["P"])
    schematic.label("wire", "NREF", 720, y_vdd + 150, 3)
    schematic.path(reference["M"], (720, y_vdd + 290), mirror["D"])
    schematic.path(pulldown["D"], (560, y_vdd + 290), (660, y_vdd + 290), (720, y_vdd + 290),
                   (960, y_vdd + 290), decoupling["c0"])
    schematic.path(mirror["G"], (660, y_vdd + 340), (660, y_vdd + 290))
    schematic.label("wire", "VBN", 840, y_vdd + 290)
    schematic.path(pulldown["S"], (560, y_vss))
    schematic.path(pulldown["B"], (570, y_vdd + 340), (570, y_vss))
    schematic.path(mirror["S"], (720, y_vss))
    schematic.path(mirror["B"], (730, y_vdd + 340), (730, y_vss))
    schematic.path(decoupling["c1"], (960, y_vss))

    # Bias rails and their tie to the signal path's VSS rail
    schematic.path((-300, y_vdd), (220, y_vdd), (230, y_vdd), (720, y_vdd), (730, y_vdd))
    schematic.path((220, y_vss), (230, y_vss), (560, y_vss), (570, y_vss), (720, y_vss),
                   (730, y_vss), (960, y_vss), (x_vss, y_vss))
    schematic.path((x_vss, Y_VSS), (x_vss, y_vss))

    # Block titles
    schematic.text("Enable inverter M9 M10", 0, y_vdd - 80)
    schematic.text("Bias mirror M6 with reference RREF, switches M7 M8 and decoupling C8",
                   500, y_vdd - 80)

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: lna_schematic.py OUTPUT")

    # Every check runs before the file opens, so a failed drawing writes nothing
    try:
        text = draw_lna().render()
    except SchematicError as error:
        sys.exit("lna_schematic.py: the drawing fails its checks\n%s" % error)
    try:
        with open(arguments[0], "w", encoding="ascii", newline="\n") as handle:
            handle.write(text)
    except OSError as error:
        sys.exit("lna_schematic.py: %s" % error)


if __name__ == "__main__":
    main(sys.argv[1:])
