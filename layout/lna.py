# ============================================================================
# lna.py    Layout of the wideband current-reuse LNA on SG13G2
# ============================================================================
# Transistor groups keep to Metal1 and Metal2. Routes between them run on
# Metal3 along x and Metal4 along y, and capacitor plates are Metal5 and
# TopMetal1, so a route never meets a shape of another net on its layer.

import json
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

# ----------------------------------------------------------------------------
# Floorplan constants
# ----------------------------------------------------------------------------

RAIL      = 6.0      # height of each supply rail
Y_VBN     = RAIL + 1.2
Y_EN      = RAIL + 2.6
CORE      = RAIL + 4.0   # lowest y of anything but straps and drops
WIRE      = 0.4      # Metal3 and Metal4 signal width
PAD       = 0.35     # half the Metal pad of a 2 by 2 via stack
TRUNK     = 1.5      # gate trunks sit this far under and over y_mid
CAP_GAP   = 2.0      # Metal5 space between the plates of a capacitor pair
MIM_EDGE  = 0.6      # Metal5 plate past the MIM
ENTRY     = CAP_GAP / 2 + MIM_EDGE + 2.2   # input tabs sit this far under y_mid
FEED      = 0.7      # half height of a stage gate feed on Metal2 to Metal5
IN_STACK  = 2.4      # side of the via array from TopMetal1 to a feedback resistor
HEAD      = 0.78     # body end to via stack centre at a resistor head
GAP       = 2.0      # space between columns
MARGIN    = 2.0      # block edge to the first and last shapes
HEADROOM  = 5.0      # top of the core to the VDD rail, which keeps the rail off the IN plate

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

sizes_path = globals().get("sizes") or "build/sizes/lna.json"
output = globals().get("output") or "build/gds/lna.gds"
with open(sizes_path) as handle:
    sizes = json.load(handle)

# Model of each device as the layout draws it
MODELS = {name: "sg13_lv_pmos" for name in ("M1", "M3", "M7", "M9")}
MODELS.update({name: "sg13_lv_nmos" for name in ("M2", "M4", "M5", "M6", "M8", "M10")})
MODELS.update({name: "rppd" for name in ("R1", "R2", "RD", "RREF", "RB1", "RB2", "RB3", "RB4", "RB5")})
MODELS.update({name: "cap_cmim" for name in ("C1", "C2", "C3", "C4", "C5", "C6", "C7", "C8")})

missing = [name for name in MODELS if name not in sizes]
if missing:
    raise RuntimeError(f"{sizes_path}: no sizes for {' '.join(missing)}")
for name, model in MODELS.items():
    if sizes[name]["model"] != model:
        raise RuntimeError(f"{sizes_path}: {name} is {sizes[name]['model']}, the layout draws {model}")

# Bent resistors and repeated capacitors other than C7 are not drawn. A
# size that asks for one stops the layout, which would otherwise draw
# another circuit than the schematic.
for name, model in MODELS.items():
    if model == "rppd" and sizes[name]["b"] != 0:
        raise RuntimeError(f"{sizes_path}: {name} has {sizes[name]['b']} bends; the layout draws straight rppd only")
    if model == "cap_cmim" and name != "C7" and sizes[name]["count"] != 1:
        raise RuntimeError(f"{sizes_path}: {name} has count {sizes[name]['count']}; only C7 is drawn repeated")


def finger(name):
    return sizes[name]["w"] / sizes[name]["ng"]


def device(name, gate, drain, ng=None):
    return {"name": name, "ng": ng or sizes[name]["ng"], "finger": finger(name),
            "gate": gate, "drain": drain}


def cap_size(name):
    return sizes[name]["w"], sizes[name]["l"]


def inside(y, half, box, what):
    """Stop where a tab of half height half at y leaves the plate box."""
    if y - half < box.bottom or y + half > box.top:
        raise RuntimeError(f"{what}: the plate is too short for its tab")


layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lna")

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------


def hwire(y, x1, x2, width=WIRE, name="Metal3"):
    return draw.rect(top, name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(x, y1, y2, width=WIRE, name="Metal4"):
    return draw.rect(top, name, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def stack(x, y, bottom, top_layer):
    draw.via_stack(top, x, y, bottom, top_layer)


def head_stack(head, direction, top_layer):
    """Metal1 from a resistor head outward to a via stack; returns its centre."""
    if direction == "up":
        x, y = head.center().x, head.top + PAD
        draw.rect(top, "Metal1", head.left, head.bottom, head.right, y)
    elif direction == "down":
        x, y = head.center().x, head.bottom - PAD
        draw.rect(top, "Metal1", head.left, y, head.right, head.top)
    elif direction == "left":
        x, y = head.left - PAD, head.center().y
        draw.rect(top, "Metal1", x, head.bottom, head.right, head.top)
    else:
        x, y = head.right + PAD, head.center().y
        draw.rect(top, "Metal1", head.left, head.bottom, x, head.top)
    stack(x, y, "Metal1", top_layer)
    return x, y


def drain_stack(port, x_centre, width, doubled=False):
    """Metal2 drain exit out to a column of width about x_centre, stacked to
    Metal4. The exit of a band that Metal3 doubles is doubled as well."""
    x1, x2 = x_centre - width / 2, x_centre + width / 2
    draw.rect(top, "Metal2", min(port.left, x1), port.bottom, max(port.right, x2), port.top)
    if doubled:
        draw.rect(top, "Metal3", min(port.left, x1), port.bottom, max(port.right, x2), port.top)
    draw.stack_grid(top, db.DBox(x1, port.bottom, x2, port.top), "Metal2", "Metal4")


def gate_stacks(net, y, *port_sets):
    """Gate exits of one net extended on Metal2 to a trunk at y, stacked to
    Metal3. Exits from above and below that meet within a via stack share
    one stack and a Metal2 bridge."""
    xs = []
    for ports in port_sets:
        for box in ports["gate"][net]:
            draw.rect(top, "Metal2", box.left, min(box.bottom, y - 0.3), box.right, max(box.top, y + 0.3))
            x = box.center().x
            near = [xo for xo in xs if abs(xo - x) < 1.0]
            if near:
                draw.rect(top, "Metal2", min(x, near[0]) - PAD, y - 0.3, max(x, near[0]) + PAD, y + 0.3)
                continue
            stack(x, y, "Metal2", "Metal3")
            xs.append(x)
    return xs


def current_width(total):
    """Width of a drain column for a device of total width total.

    One um of metal for 40 um of device carries 50 uA per um of device at
    the 2 mA/um that the kit allows on Metal2 to Metal4, which is half as
    much again as the stage currents of the budget.
    """
    return draw.snap(max(1.0, min(4.0, total / 40.0)))


drops = {"VBN": [], "EN": []}      # x of each Metal4 drop to a channel track
straps = {"VSS": [], "VDD": []}    # x ranges and the y that joins a rail
extent = []                        # boxes whose union sets the block


def strap(net, x1, x2, y):
    straps[net].append((x1, x2, y))


# ----------------------------------------------------------------------------
# Transistor groups
# ----------------------------------------------------------------------------

groups = {}


def group(key, kind, name_list, islands, rail, drain_exit, reach=None, wide=(), sheets=0):
    lengths = {sizes[n]["l"] for n in name_list}
    if len(lengths) != 1:
        raise RuntimeError(f"group {key}: {' '.join(name_list)} differ in length")
    cell, ports = draw.mos_group(layout, f"lna_{key}", kind, lengths.pop(),
                                 islands, rail, drain_exit, reach, wide, sheets)
    groups[key] = (cell, ports)
    return cell, ports


# The gates of stages 1 and 2 leave across their whole strap and reach
# the far edge of the gate feed, so that their current crosses many cuts.
reach_trunk = {"EN": 1.3, "ENB": 1.3}
reach_feed = {net: 1.0 + FEED for net in ("GN1", "GP1", "GN2", "GP2")}
# M3 carries the current of M4 in few fingers, so its row takes two
# source sheets to keep its Metal1 stripes under 1 mA/um.
group("m1", "pmos", ["M1"], [[device("M1", "GP1", "D1")]], "VDD", {"D1": "right"}, reach_feed, {"GP1"}, 1)
group("m2", "nmos", ["M2"], [[device("M2", "GN1", "D1")]], "VSS", {"D1": "right"}, reach_feed, {"GN1"}, 1)
group("m3", "pmos", ["M3"], [[device("M3", "GP2", "D2")]], "VDD", {"D2": "right"}, reach_feed, {"GP2"}, 2)
group("m4", "nmos", ["M4"], [[device("M4", "GN2", "D2")]], "VSS", {"D2": "right"}, reach_feed, {"GN2"}, 1)

# The mirror reference M6 sits between the halves of M5 wherever M5 has
# an even finger count. The three share one diffusion where every part
# has an even count and one finger width, and stand as three islands
# otherwise. An odd M5 stands beside M6.
ng5, ng6 = sizes["M5"]["ng"], sizes["M6"]["ng"]
m6 = device("M6", "VBN", "VBN")
if ng5 % 2 == 0:
    half = device("M5", "G5", "D3", ng5 // 2)
    if abs(finger("M5") - finger("M6")) < 1e-9 and half["ng"] % 2 == 0 and ng6 % 2 == 0:
        cc_islands = [[half, m6, dict(half)]]
    else:
        cc_islands = [[half], [m6], [dict(half)]]
else:
    cc_islands = [[device("M5", "G5", "D3")], [m6]]
group("cc", "nmos", ["M5", "M6"], cc_islands, "VSS", {"D3": "right"}, {"G5": 2.1, "VBN": 0.9}, sheets=1)

group("m9", "pmos", ["M9"], [[device("M9", "EN", "ENB")]], "VDD", {"ENB": "right"}, reach_trunk)
group("m10", "nmos", ["M10"], [[device("M10", "EN", "ENB")]], "VSS", {"ENB": "right"}, reach_trunk)
group("m7", "pmos", ["M7"], [[device("M7", "ENB", "NREF")]], "VDD", {"NREF": "right"}, reach_trunk)
group("m8", "nmos", ["M8"], [[device("M8", "ENB", "VBN")]], "VSS", {"VBN": "right"}, reach_trunk)


def ring_height(key):
    return groups[key][1]["ring"].height()


# ----------------------------------------------------------------------------
# Height of the signal line
# ----------------------------------------------------------------------------


def mim_height(name):
    return sizes[name]["l"] + 2 * MIM_EDGE


def rb_drop(name):
    return TRUNK + HEAD + sizes[name]["l"] + HEAD + 1.0


# Each stage hangs from y_mid. Its lower capacitor, its NMOS under the
# gate trunk, the bias resistors under the trunks, the M5 row and C6 all
# have to fit between y_mid and the channel.
below = [
    max(mim_height("C1"), mim_height("C4")) + CAP_GAP / 2,
    TRUNK + 1.0 + max(ring_height("m2"), ring_height("m4")) + 1.0,
    TRUNK + 1.8 + ring_height("cc") + 1.0,
    max(rb_drop("RB1"), rb_drop("RB3"), rb_drop("RB5")),
    mim_height("C6") - 2.0,
]
y_mid = draw.snap(CORE + max(below))
y_gn = y_mid - TRUNK
y_gp = y_mid + TRUNK

# ----------------------------------------------------------------------------
# Capacitor pairs and stages
# ----------------------------------------------------------------------------


def cap_pair(x0, upper, lower):
    """Two capacitors around y_mid, their plates left aligned at x0.

    A TopMetal1 bridge joins the top plates. It crosses the edges of both
    MIMs; TopMetal1 that runs along a MIM edge closer than MIM.e fails,
    and so would a band between the plates, which TM1.b keeps 1.64 um
    from each of them.
    """
    wu, lu = cap_size(upper)
    wl, ll = cap_size(lower)
    cu = draw.capacitor(top, wu, lu, x0 + MIM_EDGE, y_mid + CAP_GAP / 2 + MIM_EDGE)
    cl = draw.capacitor(top, wl, ll, x0 + MIM_EDGE, y_mid - CAP_GAP / 2 - MIM_EDGE - ll)
    x_bridge = x0 + MIM_EDGE + 1.0
    if min(wu, wl) < 4.0:
        raise RuntimeError(f"{upper} and {lower} are too narrow for the bridge of their top plates")
    draw.rect(top, "TopMetal1", x_bridge, cl["top"].top - 0.5, x_bridge + 2.0, cu["top"].bottom + 0.5)
    extent.extend([cu["bottom"], cl["bottom"]])
    return cu, cl, x0 + max(wu, wl) + 2 * MIM_EDGE


def entry(cl, lower):
    """Height of the input tab into the top plate of a lower capacitor.

    The PCell sets its top plate inside the MIM by as much as one pitch of
    its vias, so the tab follows the plate drawn.
    """
    y_in = min(y_mid - ENTRY, cl["top"].top - 1.2)
    if y_in - 1.0 < cl["top"].bottom + 0.2:
        raise RuntimeError(f"{lower} is too short for its input tab")
    return y_in


def stage(pair, upper, lower, res, rbn, rbp, pkey, nkey, gn, gp, d):
    """One current-reuse stage beside its pair of gate coupling capacitors.
    The input enters the top plate of the lower capacitor from the left."""
    cu, cl, x_caps_right = pair
    y_in = entry(cl, lower)

    # Gate taps from the bottom plates
    x_tab = x_caps_right + 1.5
    for cap, y, net in ((cl, y_gn, gn), (cu, y_gp, gp)):
        inside(y, 0.4, cap["bottom"], net)
        draw.stack_grid(top, db.DBox(x_tab - FEED, y - FEED, x_tab + FEED, y + FEED), "Metal3", "Metal5")

    # Feedback resistor along the input tab, its input head on TopMetal1
    x_in = x_tab + 1.0
    w, l = sizes[res]["w"], sizes[res]["l"]
    r = draw.resistor(top, w, l, sizes[res]["b"], x_in + HEAD, y_in - w / 2, horizontal=True)
    head = r["heads"][0]
    array = db.DBox(head.left - IN_STACK, y_in - IN_STACK / 2, head.left, y_in + IN_STACK / 2)
    draw.stack_grid(top, array + head, "Metal1", "TopMetal1", array)
    draw.rect(top, "TopMetal1", cl["top"].right - 0.5, y_in - IN_STACK / 2, array.right, y_in + IN_STACK / 2)
    x_rr, _ = head_stack(r["heads"][1], "right", "Metal3")

    # NMOS gate bias resistor under the trunk
    x_rb = x_rr + 1.5
    wn, ln = sizes[rbn]["w"], sizes[rbn]["l"]
    rn = draw.resistor(top, wn, ln, sizes[rbn]["b"], x_rb - wn / 2, y_gn - HEAD - ln)
    head_stack(rn["heads"][1], "up", "Metal3")
    _, y_vbn_head = head_stack(rn["heads"][0], "down", "Metal4")
    vwire(x_rb, y_vbn_head, Y_VBN)
    drops["VBN"].append(x_rb)

    # Transistors, the PMOS and NMOS rings centred on one vertical axis
    x_group = x_rb + wn / 2 + 1.5
    ncell, nports = groups[nkey]
    pcell, pports = groups[pkey]
    x_axis = x_group + max(nports["ring"].width(), pports["ring"].width()) / 2
    n = draw.place_group(top, ncell, nports, x_axis - nports["ring"].width() / 2, top=y_gn - 1.0)
    p = draw.place_group(top, pcell, pports, x_axis - pports["ring"].width() / 2, bottom=y_gp + 1.0, mirror=True)
    strap("VSS", n["ring"].left, n["ring"].right, n["ring"].bottom + 0.5)
    strap("VDD", p["ring"].left, p["ring"].right, p["ring"].top - 0.5)
    extent.extend([n["ring"], p["ring"]])

    # Gate feeds. Each is doubled on Metal5 from the plate of its coupling
    # capacitor to the far end of the gate exits, and the exits join it
    # through full arrays of cuts.
    for cap, y, net, ports in ((cl, y_gn, gn, n), (cu, y_gp, gp, p)):
        exits = ports["gate"][net]
        x_end = max(box.right for box in exits)
        for box in exits:
            draw.stack_grid(top, db.DBox(box.left, y - FEED, box.right, y + FEED), "Metal2", "Metal5")
        draw.rect(top, "Metal5", cap["bottom"].right - 0.5, y - FEED, x_end, y + FEED)
        hwire(y, x_tab, x_end)

    # Drain column
    wd = current_width(sizes[pkey.replace("m", "M")]["w"])
    x_d = draw.snap(max(n["ring"].right, p["ring"].right) + 0.6 + wd / 2)
    drain_stack(n["drain"][d], x_d, wd, doubled=True)
    drain_stack(p["drain"][d], x_d, wd, doubled=True)
    y_top = p["drain"][d].top
    draw.rect(top, "Metal4", x_d - wd / 2, n["drain"][d].bottom, x_d + wd / 2, y_top)
    stack(x_d, y_in, "Metal3", "Metal4")

    # PMOS gate return. Its drain end sits on the drain line beside the
    # drain column, so the length of the resistor adds wire to the gate,
    # where the coupling capacitor makes it cheap, and not to the drain.
    wp, lp = sizes[rbp]["w"], sizes[rbp]["l"]
    x_rp = draw.snap(x_d + wd / 2 + 1.2 + wp / 2)
    rp = draw.resistor(top, wp, lp, sizes[rbp]["b"], x_rp - wp / 2, y_in + HEAD)
    head_stack(rp["heads"][0], "down", "Metal3")
    hwire(y_in, x_rr, x_rp)
    _, y_rp_top = head_stack(rp["heads"][1], "up", "Metal4")
    y_line = max(y_rp_top, p["ring"].top + 1.0)
    vwire(x_rp, y_rp_top, y_line)
    stack(x_rp, y_line, "Metal3", "Metal4")
    hwire(y_line, x_rb, x_rp)
    stack(x_rb, y_line, "Metal3", "Metal4")
    vwire(x_rb, y_line, y_gp)
    stack(x_rb, y_gp, "Metal3", "Metal4")
    extent.append(rp["box"])
    return {"x_d": x_d, "wd": wd, "right": x_rp + wp / 2 + 0.8, "y_in": y_in,
            "y_d_range": (n["drain"][d].bottom, y_top)}


def drain_reach(s, y):
    """Drain column extended on Metal4 to reach y."""
    lo, hi = s["y_d_range"]
    if not lo <= y <= hi:
        draw.rect(top, "Metal4", s["x_d"] - s["wd"] / 2, min(lo, y), s["x_d"] + s["wd"] / 2, max(hi, y))


def drain_to_plate(s, cap, y, what):
    """Drain column up to TopMetal1 and across to a top plate."""
    inside(y, 0.9, cap["top"], what)
    stack(s["x_d"], y, "Metal4", "TopMetal1")
    draw.rect(top, "TopMetal1", s["x_d"] - 0.82, y - 0.9, cap["top"].left + 0.5, y + 0.9)
    drain_reach(s, y)


def drain_to_bottom_plate(s, cap, y, what):
    """Drain column up to Metal5 and across to a bottom plate."""
    half = s["wd"] / 2
    inside(y, half, cap["bottom"], what)
    draw.stack_grid(top, db.DBox(s["x_d"] - half, y - half, s["x_d"] + half, y + half), "Metal4", "Metal5")
    draw.rect(top, "Metal5", s["x_d"], y - half, cap["bottom"].left + 0.5, y + half)
    drain_reach(s, y)


# Stage 1, with IN entering at the left edge
pair1 = cap_pair(MARGIN, "C2", "C1")
s1 = stage(pair1, "C2", "C1", "R1", "RB1", "RB2", "m1", "m2", "GN1", "GP1", "D1")
y_pin = s1["y_in"]
draw.rect(top, "TopMetal1", 0.0, y_pin - 1.0, pair1[1]["top"].left + 0.5, y_pin + 1.0)

# C3 from D1 to X2. Its bottom plate is on D1, so X2 runs from the top
# plate of C3 to C4 and C5 on TopMetal1 alone.
w3, l3 = cap_size("C3")
x3 = s1["right"] + GAP
y3 = max(CORE + MIM_EDGE, y_mid - l3 / 2)
c3 = draw.capacitor(top, w3, l3, x3 + MIM_EDGE, y3)
extent.append(c3["bottom"])
drain_to_bottom_plate(s1, c3, min(max(y_mid, c3["bottom"].bottom + 2.0), c3["bottom"].top - 2.0), "C3")
pair2 = cap_pair(c3["bottom"].right + 4.5, "C5", "C4")
y_x2 = entry(pair2[1], "C4")
inside(y_x2, 1.0, c3["top"], "C3")
draw.rect(top, "TopMetal1", c3["top"].right - 0.5, y_x2 - 1.0, pair2[1]["top"].left + 0.5, y_x2 + 1.0)

# Stage 2, with X2 from the bottom plate of C3
s2 = stage(pair2, "C5", "C4", "R2", "RB3", "RB4", "m3", "m4", "GN2", "GP2", "D2")

# ----------------------------------------------------------------------------
# Column E, C6 and C8
# ----------------------------------------------------------------------------

x_vss = s2["right"] + 1.2          # VSS strip on Metal5 for the plate of C8
x_e = x_vss + 1.0 + 1.0
w6, l6 = cap_size("C6")
w8, l8 = cap_size("C8")
c6 = draw.capacitor(top, w6, l6, x_e + MIM_EDGE, y_mid + 2.0 - MIM_EDGE - l6)
c8 = draw.capacitor(top, w8, l8, x_e + MIM_EDGE, y_mid + 4.0 + MIM_EDGE)
extent.extend([c6["bottom"], c8["bottom"]])
drain_to_plate(s2, c6, min(y_mid, c6["top"].top - 1.4), "C6")

y_c8 = c8["bottom"].center().y
draw.rect(top, "Metal5", x_vss, RAIL - 1.0, x_vss + 1.0, y_c8 + 0.5)
draw.rect(top, "Metal5", x_vss, y_c8 - 0.5, c8["bottom"].left + 0.5, y_c8 + 0.5)

x_e_right = max(c6["bottom"].right, c8["bottom"].right)
x_t6 = x_e_right + 1.5
inside(y_gn, 0.4, c6["bottom"], "C6")
draw.rect(top, "Metal5", c6["bottom"].right - 0.5, y_gn - 0.4, x_t6 + PAD, y_gn + 0.4)
stack(x_t6, y_gn, "Metal3", "Metal5")

x_c8 = x_t6 + 2.0
draw.rect(top, "TopMetal1", c8["top"].right - 0.5, y_c8 - 0.9, x_c8 + 0.82, y_c8 + 0.9)
stack(x_c8, y_c8, "Metal4", "TopMetal1")
vwire(x_c8, y_c8, Y_VBN)
drops["VBN"].append(x_c8)

# ----------------------------------------------------------------------------
# Column F1, stage 3 with the mirror reference
# ----------------------------------------------------------------------------

x_rb5 = x_c8 + 2.0
w5b, l5b = sizes["RB5"]["w"], sizes["RB5"]["l"]
rb5 = draw.resistor(top, w5b, l5b, sizes["RB5"]["b"], x_rb5 - w5b / 2, y_gn - HEAD - l5b)
head_stack(rb5["heads"][1], "up", "Metal3")
_, y_head = head_stack(rb5["heads"][0], "down", "Metal4")
vwire(x_rb5, y_head, Y_VBN)
drops["VBN"].append(x_rb5)

cell, ports = groups["cc"]
cc = draw.place_group(top, cell, ports, x_rb5 + w5b / 2 + 1.5, top=y_gn - 1.8)
strap("VSS", cc["ring"].left, cc["ring"].right, cc["ring"].bottom + 0.5)
extent.append(cc["ring"])
xs = gate_stacks("G5", y_gn, cc)
hwire(y_gn, x_t6, max(xs))
for box in cc["gate"]["VBN"]:
    y = cc["ring"].top + 0.55
    stack(box.center().x, y, "Metal2", "Metal4")
    vwire(box.center().x, y, Y_VBN)
    drops["VBN"].append(box.center().x)

wd3 = current_width(sizes["M5"]["w"])
x_d3 = draw.snap(cc["ring"].right + 0.6 + wd3 / 2)
drain_stack(cc["drain"]["D3"], x_d3, wd3, doubled=True)

wrd, lrd = sizes["RD"]["w"], sizes["RD"]["l"]
x_rd = cc["ring"].center().x
rd = draw.resistor(top, wrd, lrd, sizes["RD"]["b"], x_rd - wrd / 2, y_gp + HEAD)
head_stack(rd["heads"][0], "down", "Metal3")
hwire(y_gp, x_rd, x_d3)
stack(x_d3, y_gp, "Metal3", "Metal4")
head = rd["heads"][1]
strap("VDD", head.center().x - 1.0, head.center().x + 1.0, head.bottom)
extent.extend([rd["box"], rb5["box"]])
draw.rect(top, "Metal4", x_d3 - wd3 / 2, cc["drain"]["D3"].bottom, x_d3 + wd3 / 2, y_gp + PAD)
stack(x_d3, y_mid, "Metal4", "Metal5")

# ----------------------------------------------------------------------------
# Column F2, enable inverter and mirror switches
# ----------------------------------------------------------------------------

x_en = x_d3 + wd3 / 2 + 2.0
low = CORE + 1.0
y_g = low + max(ring_height("m10"), ring_height("m8")) + 1.0


def pair(x_left, pkey, nkey):
    pcell, pports = groups[pkey]
    ncell, nports = groups[nkey]
    p = draw.place_group(top, pcell, pports, x_left, bottom=y_g + 1.0, mirror=True)
    n = draw.place_group(top, ncell, nports, x_left, top=y_g - 1.0)
    strap("VSS", n["ring"].left, n["ring"].right, n["ring"].bottom + 0.5)
    strap("VDD", p["ring"].left, p["ring"].right, p["ring"].top - 0.5)
    extent.extend([n["ring"], p["ring"]])
    return p, n


p9, n10 = pair(x_en + 1.5, "m9", "m10")
xs = gate_stacks("EN", y_g, p9, n10)
hwire(y_g, x_en, max(xs))
stack(x_en, y_g, "Metal3", "Metal4")
vwire(x_en, y_g, Y_EN)
drops["EN"].append(x_en)

w_enb = 0.8
x_enb = draw.snap(max(p9["ring"].right, n10["ring"].right) + 0.6 + w_enb / 2)
drain_stack(p9["drain"]["ENB"], x_enb, w_enb)
drain_stack(n10["drain"]["ENB"], x_enb, w_enb)
draw.rect(top, "Metal4", x_enb - w_enb / 2, n10["drain"]["ENB"].bottom,
          x_enb + w_enb / 2, p9["drain"]["ENB"].top)
stack(x_enb, y_g, "Metal3", "Metal4")

p7, n8 = pair(x_enb + w_enb / 2 + 1.5, "m7", "m8")
xs = gate_stacks("ENB", y_g, p7, n8)
hwire(y_g, x_enb, max(xs))

# RREF stands on the drain of M7. Its upper head drops to VBN on Metal4
# over its own body, and M8 joins that drop.
wref, lref = sizes["RREF"]["w"], sizes["RREF"]["l"]
x_v = draw.snap(max(p7["ring"].right, n8["ring"].right) + 1.2)
nref = p7["drain"]["NREF"]
y_nref = nref.center().y
draw.rect(top, "Metal2", nref.left, nref.bottom, x_v + PAD, nref.top)
rref = draw.resistor(top, wref, lref, sizes["RREF"]["b"], x_v - wref / 2, y_nref + HEAD)
head_stack(rref["heads"][0], "down", "Metal2")
_, y_ref_high = head_stack(rref["heads"][1], "up", "Metal4")
vbn8 = n8["drain"]["VBN"]
draw.rect(top, "Metal2", vbn8.left, vbn8.bottom, x_v + PAD, vbn8.top)
stack(x_v, vbn8.center().y, "Metal2", "Metal4")
vwire(x_v, y_ref_high, Y_VBN)
drops["VBN"].append(x_v)
x_f2_right = x_v + 1.0
extent.append(rref["box"])

# ----------------------------------------------------------------------------
# Column G, output capacitors
# ----------------------------------------------------------------------------

w7, l7 = cap_size("C7")
count7 = sizes["C7"]["count"]
x7 = x_f2_right + GAP
y7 = max(CORE + MIM_EDGE, y_mid - l7 / 2)
c7 = []
for index in range(count7):
    # The MIMs stand 1.8 um apart so that their top plates keep TM1.b.
    c7.append(draw.capacitor(top, w7, l7, x7 + MIM_EDGE + index * (w7 + 1.8), y7))
extent.extend(c["bottom"] for c in c7)
for left, right in zip(c7[:-1], c7[1:]):
    draw.rect(top, "Metal5", left["bottom"].right - 0.1, left["bottom"].bottom,
              right["bottom"].left + 0.1, left["bottom"].top)
y_d3 = min(max(y_mid, c7[0]["bottom"].bottom + 1.0), c7[0]["bottom"].top - 1.0)
inside(y_d3, 0.5, c7[0]["bottom"], "C7")
draw.rect(top, "Metal5", x_d3 - PAD, y_d3 - 0.5, c7[0]["bottom"].left + 0.5, y_d3 + 0.5)
if abs(y_d3 - y_mid) > 1e-6:
    draw.rect(top, "Metal4", x_d3 - wd3 / 2, min(y_d3, y_mid), x_d3 + wd3 / 2, max(y_d3, y_mid))
    stack(x_d3, y_d3, "Metal4", "Metal5")
y_out = min(max(y_mid, c7[0]["top"].bottom + 1.4), c7[0]["top"].top - 1.4)
inside(y_out, 1.0, c7[0]["top"], "C7")
for left, right in zip(c7[:-1], c7[1:]):
    draw.rect(top, "TopMetal1", left["top"].right - 0.5, y_out - 1.0, right["top"].left + 0.5, y_out + 1.0)

# ----------------------------------------------------------------------------
# Block outline, rails, straps and channel
# ----------------------------------------------------------------------------

core = db.DBox()
for box in extent:
    core += box
width = draw.snap(c7[-1]["bottom"].right + MARGIN)
height = draw.snap(core.top + HEADROOM + RAIL)

for y1, y2 in ((0.0, RAIL), (height - RAIL, height)):
    draw.stack_grid(top, db.DBox(0.0, y1, width, y2), "Metal1", "TopMetal1")

# Strap cuts stop short of the rails, whose own arrays would come too near.
for x1, x2, y in straps["VSS"]:
    draw.stack_grid(top, db.DBox(x1, RAIL - 0.5, x2, y), "Metal1", "Metal2",
                    db.DBox(x1, RAIL + 0.3, x2, y))
for x1, x2, y in straps["VDD"]:
    draw.stack_grid(top, db.DBox(x1, y, x2, height - RAIL + 0.5), "Metal1", "Metal2",
                    db.DBox(x1, y, x2, height - RAIL - 0.3))

for net, y in (("VBN", Y_VBN), ("EN", Y_EN)):
    xs = drops[net]
    x_end = width - WIRE / 2 if net == "EN" else max(xs)
    hwire(y, min(xs), x_end)
    for x in xs:
        stack(x, y, "Metal3", "Metal4")

# OUT on TopMetal1 at the right edge
last = c7[-1]["top"]
draw.rect(top, "TopMetal1", last.right - 0.5, y_out - 1.0, width, y_out + 1.0)

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

draw.pin(top, "TopMetal1", db.DBox(0.0, y_pin - 0.8, 1.0, y_pin + 0.8), "IN")
draw.pin(top, "TopMetal1", db.DBox(width - 1.0, y_out - 0.8, width, y_out + 0.8), "OUT")
draw.pin(top, "Metal3", db.DBox(width - 1.0, Y_EN - WIRE / 2, width, Y_EN + WIRE / 2), "EN")
draw.pin(top, "TopMetal1", db.DBox(0.0, height - RAIL, width, height), "VDD")
draw.pin(top, "TopMetal1", db.DBox(0.0, 0.0, width, RAIL), "VSS")

layout.write(output)
print(f"lna: {width:.2f} by {height:.2f} um, y_mid {y_mid:.2f}")
