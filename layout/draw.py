# ============================================================================
# draw.py    Drawing procedures for SG13G2 layouts over klayout.db
# ============================================================================
# Coordinates are in um. Every value that reaches the layout is snapped to
# the 5 nm grid of the kit.

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gds  # noqa: E402

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------

LAYERS = gds.LAYERS

PIN_PURPOSE  = 2
TEXT_PURPOSE = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

GRID          = 0.005
CONT          = 0.16     # Cnt.a
VIA           = 0.19     # V1.a, Vn.a
VIA_SPACE     = 0.22     # V1.b, Vn.b
VIA_ARRAY     = 0.29     # V1.b1 in arrays of 3 by 3 and more
TOPVIA        = 0.42     # TV1.a, TV1.b, TV1.d
TAP_WIDTH     = 1.0      # an ntap1 of 0.5 um fails NBL.a and NBL.b

# Row geometry, measured from the top edge of the diffusion of a row drawn
# with its gates up: poly strap, gate contacts and Metal1 strap, then the
# space to the inner edge of the ring.
STRAP_POLY    = (0.16, 0.46)
STRAP_CONT    = (0.23, 0.39)
STRAP_METAL   = (0.18, 0.44)
RING_GATE_GAP = 0.84
RING_RAIL_GAP = 0.60
RING_SIDE_GAP = 0.50
EXIT_REACH    = 1.20

# Rows with source sheets split their diffusion between Metal2 sheets of
# sources and a drain band, so that each Metal1 stripe carries only the
# part of its current that it collects beyond its own vias. The lowest
# sheet joins the wide strap to the rail, and M2.f then asks 0.6 um
# between it and the drain band.
SHEET_SPACE   = 0.60
BAND_SPACE    = 0.30
SOURCE_STRIPE = 0.30     # M1.b holds 0.18 um beside lines up to 0.3 um
DRAIN_STRIPE  = 0.30

SG13 = "SG13_dev"


def snap(value):
    return round(value / GRID) * GRID


def layer(layout, name, purpose=0):
    number, datatype = LAYERS[name]
    return layout.layer(number, purpose if purpose else datatype)


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

def rect(cell, name, x1, y1, x2, y2, purpose=0):
    if x2 < x1:
        x1, x2 = x2, x1
    if y2 < y1:
        y1, y2 = y2, y1
    box = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    cell.shapes(layer(cell.layout(), name, purpose)).insert(box)
    return box


def rect_box(cell, name, box, purpose=0):
    return rect(cell, name, box.left, box.bottom, box.right, box.top, purpose)


def pin(cell, name, box, label):
    """Pin shape and label of a port on one metal.

    The label goes on the pin purpose, where Magic takes it for a port,
    and on the text purpose, where the KLayout decks look for it.
    """
    rect_box(cell, name, box, PIN_PURPOSE)
    text = db.DText(label, db.DTrans(box.center().x, box.center().y))
    cell.shapes(layer(cell.layout(), name, TEXT_PURPOSE)).insert(text)
    cell.shapes(layer(cell.layout(), name, PIN_PURPOSE)).insert(text)


# ----------------------------------------------------------------------------
# PCells
# ----------------------------------------------------------------------------

def pcell(cell, name, params, x=0.0, y=0.0, mirror=False, rotation=0):
    """Instance of a SG13_dev PCell; params are strings as the kit expects."""
    layout = cell.layout()
    library = db.Library.library_by_name(SG13)
    if library is None:
        raise RuntimeError("library SG13_dev is not loaded: set KLAYOUT_PATH to the kit's klayout folder")
    declaration = library.layout().pcell_declaration(name)
    if declaration is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    known = {p.name for p in declaration.get_parameters()}
    unknown = set(params) - known
    if unknown:
        raise ValueError(f"PCell {name}: unknown parameters {sorted(unknown)}")
    variant = layout.add_pcell_variant(library, declaration.id(), params)
    trans = db.DCplxTrans(1.0, rotation, mirror, snap(x), snap(y))
    return cell.insert(db.DCellInstArray(variant, trans))


def instance_boxes(instance, name):
    """Merged shapes of one layer of an instance, in the parent's coordinates."""
    layout = instance.cell.layout()
    region = db.Region(instance.cell.begin_shapes_rec(layer(layout, name))).merged()
    trans = instance.dcplx_trans
    return sorted((trans * p.bbox().to_dtype(layout.dbu) for p in region.each()),
                  key=lambda b: (b.left, b.bottom))


def um(value):
    return f"{snap(value):.3f}u"


def via_stack(cell, x, y, bottom, top, columns=2, rows=2):
    """Kit via stack centred on x, y, from one metal to a higher one.

    Two by two is the least array whose landing pads on the middle metals
    meet the least area of M2.d to M5.d.
    """
    if METALS.index(top) <= METALS.index(bottom):
        raise ValueError(f"via stack from {bottom} to {top} does not go up")
    params = {"b_layer": bottom, "t_layer": top,
              "vn_columns": columns, "vn_rows": rows,
              "vt1_columns": max(1, (columns - 1) // 2), "vt1_rows": max(1, (rows - 1) // 2)}
    return pcell(cell, "via_stack", params, x, y)


def cut(cell, name, xc, yc, size=VIA):
    """One square cut; the centre is snapped first so that the size stays exact."""
    xc, yc, half = snap(xc), snap(yc), size / 2.0
    return rect(cell, name, xc - half, yc - half, xc + half, yc + half)


def _cut_positions(low, high, size, pitch):
    count = max(1, int((high - low - size + 1e-6) // pitch) + 1)
    # Keep the first centre on the grid and step by a pitch on the grid.
    start = snap((low + high) / 2.0 - ((count - 1) * pitch) / 2.0)
    return [start + index * pitch for index in range(count)]


def via_column(cell, name, x, y1, y2):
    """One column of cuts centred on x between y1 and y2."""
    ys = _cut_positions(y1, y2, VIA, VIA + VIA_SPACE)
    for yc in ys:
        cut(cell, name, x, yc)
    return len(ys)


def via_row(cell, name, y, x1, x2):
    """One row of cuts centred on y between x1 and x2."""
    xs = _cut_positions(x1, x2, VIA, VIA + VIA_SPACE)
    for xc in xs:
        cut(cell, name, xc, y)
    return len(xs)


def via_grid(cell, name, box, margin=0.06):
    """Cuts filling a box, with the wider space that arrays of 3 by 3 need."""
    pitch = VIA + VIA_ARRAY
    for xc in _cut_positions(box.left + margin, box.right - margin, VIA, pitch):
        for yc in _cut_positions(box.bottom + margin, box.top - margin, VIA, pitch):
            cut(cell, name, xc, yc)


def topvia_grid(cell, box):
    """TopVia1 array inside a box of Metal5 and TopMetal1."""
    for xc in _cut_positions(box.left + TOPVIA, box.right - TOPVIA, TOPVIA, 2 * TOPVIA):
        for yc in _cut_positions(box.bottom + TOPVIA, box.top - TOPVIA, TOPVIA, 2 * TOPVIA):
            cut(cell, "TopVia1", xc, yc, TOPVIA)


def stack_grid(cell, box, bottom, top, cuts=None):
    """Metal from bottom to top over one box, joined by arrays of cuts over
    the box or over the part of it given as cuts."""
    first, last = METALS.index(bottom), METALS.index(top)
    for index in range(first, last + 1):
        rect_box(cell, METALS[index], box)
    for index in range(first, last):
        if METALS[index] == "Metal5":
            topvia_grid(cell, cuts or box)
        else:
            via_grid(cell, f"Via{index + 1}", cuts or box)


# ----------------------------------------------------------------------------
# Taps and rings
# ----------------------------------------------------------------------------

def ring(cell, kind, inner, width=TAP_WIDTH, gap=0.1):
    """Closed tap ring around a box: ptap1 on the substrate, ntap1 in NWell.

    The four sides are separate PCells. They stop a gap short of each
    other, which keeps the contact arrays of two PCells apart whatever
    their lengths, and plain diffusion closes each corner.
    """
    name = {"ptap": "ptap1", "ntap": "ntap1"}[kind]
    x1, y1, x2, y2 = inner.left, inner.bottom, inner.right, inner.top
    outer = db.DBox(snap(x1 - width), snap(y1 - width), snap(x2 + width), snap(y2 + width))

    # Sides
    full = outer.width()
    side = (y2 - y1) - 2 * gap
    pcell(cell, name, {"w": um(full), "l": um(width)}, outer.left, outer.bottom)
    pcell(cell, name, {"w": um(full), "l": um(width)}, outer.left, y2)
    pcell(cell, name, {"w": um(width), "l": um(side)}, outer.left, y1 + gap)
    pcell(cell, name, {"w": um(width), "l": um(side)}, x2, y1 + gap)

    # Corners
    for xa in (outer.left, x2):
        for ya in (y1, y2 - gap):
            rect(cell, "Activ", xa, ya, xa + width, ya + gap)
            if kind == "ptap":
                rect(cell, "pSD", xa - 0.03, ya - 0.03, xa + width + 0.03, ya + gap + 0.03)

    # Metal1 over the whole ring, as four rectangles. A region made with
    # DBox.to_itype came out rounded to whole microns in this KLayout.
    rect(cell, "Metal1", outer.left, outer.bottom, outer.right, y1)
    rect(cell, "Metal1", outer.left, y2, outer.right, outer.top)
    rect(cell, "Metal1", outer.left, y1, x1, y2)
    rect(cell, "Metal1", x2, y1, outer.right, y2)
    if kind == "ntap":
        rect_box(cell, "NWell", outer.enlarged(0.24, 0.24))
    return outer


# ----------------------------------------------------------------------------
# MOS rows
# ----------------------------------------------------------------------------

def _island_pieces(island, rail):
    """PCells of one island: the net of each finger and each column, and
    the outer column that each dummy finger is tied to.

    An island whose devices all have an even finger count is one PCell
    with a dummy finger at each end, so every device starts and ends on a
    source column at the rail. A device with an odd count ends on its
    drain, where a dummy finger would be a live transistor; it gets a
    separate one-finger dummy device at each end instead.
    """
    even = all(seg["ng"] % 2 == 0 for seg in island)
    if not even and len(island) > 1:
        raise ValueError("an island with an odd finger count holds one device only")

    columns = [rail]
    for seg in island:
        for index in range(seg["ng"]):
            columns.append(seg["drain"] if index % 2 == 0 else rail)
    fingers = [seg["gate"] for seg in island for _ in range(seg["ng"])]

    if even:
        ng = len(fingers) + 2
        return [([rail] + fingers + [rail], [rail] + columns + [rail], {0: 0, ng - 1: ng})]
    return [([rail], [rail, rail], {0: 0}),
            (fingers, columns, {}),
            ([rail], [rail, rail], {0: 1})]


def check_finger(name, finger):
    if abs(finger / GRID - round(finger / GRID)) > 1e-6:
        raise ValueError(f"{name}: a finger of {finger} um is off the 5 nm grid")
    if finger < 0.3 - 1e-9 and abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise ValueError(f"{name}: a finger of {finger} um under 0.3 um must be a multiple of 10 nm")


def mos_group(layout, name, kind, length, islands, rail, drain_exit, gate_reach=None, wide_gates=(),
              source_sheets=0):
    """One row of MOS islands inside its tap ring, drawn with gates up.

    islands is a list of lists of devices {name, ng, finger, gate, drain};
    the devices of one island share their finger width. Sources join the
    ring on the rail side. Gates leave across the top of the ring and
    drains across a side, both on Metal2; gate_reach gives the length of a
    gate exit past the ring by net. The exit of a net in wide_gates spans
    its whole strap. With one source sheet, the sources also join a Metal2
    sheet that covers the lower part of the row and the rail side of the
    ring. With two, a second sheet over the upper part of the row returns
    over the side of the ring away from the drain exit. Returns the cell
    and its ports in the cell's coordinates.
    """
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"{name}: no MOS kind {kind}")
    gate_reach = gate_reach or {}
    cell = layout.create_cell(name)

    # Diffusion pieces. Islands of unequal finger width are centred on
    # the middle of the narrowest, so that a device between the halves of
    # another shares their centroid in y as well as in x.
    shortest = min(island[0]["finger"] for island in islands)
    x = 0.0
    columns = []      # (x centre, net, Metal1 box)
    ends = set()      # x centres of the outer columns of each piece
    outers = []       # the first and last column of each piece, left to right
    groups = []       # (net, finger x centres, tie column or None, diffusion top, columns of the piece)
    actives = []
    for island in islands:
        finger = island[0]["finger"]
        if any(abs(seg["finger"] - finger) > 1e-9 for seg in island):
            raise ValueError(f"{name}: the devices of one island differ in finger width")
        check_finger(name, finger)
        for fingers, nets, dummies in _island_pieces(island, rail):
            ng = len(fingers)
            inst = pcell(cell, kind, {"w": um(finger * ng), "l": um(length), "ng": str(ng)})
            activ = instance_boxes(inst, "Activ")[0]
            lift = snap((shortest - finger) / 2)
            inst.transform(db.DTrans(db.DVector(snap(x - activ.left), snap(lift - activ.bottom))))
            activ = instance_boxes(inst, "Activ")[0]
            stripes = instance_boxes(inst, "Metal1")
            polys = instance_boxes(inst, "GatPoly")
            if len(stripes) != ng + 1 or len(polys) != ng:
                raise RuntimeError(f"{name}: PCell drew {len(stripes)} columns and {len(polys)} gates for ng {ng}")
            for box, net in zip(stripes, nets):
                columns.append((box.center().x, net, box))
            ends.update((stripes[0].center().x, stripes[-1].center().x))
            outers.append((columns[-ng - 1], columns[-1]))
            start = 0
            for index in range(1, ng + 1):
                if index == ng or index in dummies or start in dummies or fingers[index] != fingers[start]:
                    centres = [polys[k].center().x for k in range(start, index)]
                    tie = stripes[dummies[start]] if start in dummies else None
                    piece = list(zip(stripes, nets))
                    groups.append((fingers[start], centres, tie, activ.top, piece))
                    start = index
            actives.append(activ)
            x = activ.right + 0.21
    w_max = max(a.top for a in actives)
    w_min = min(a.top for a in actives)
    x_left = min(a.left for a in actives)
    x_right = max(a.right for a in actives)
    y_low = min(a.bottom for a in actives)

    # Ring
    inner = db.DBox(x_left - RING_SIDE_GAP, y_low - RING_RAIL_GAP, x_right + RING_SIDE_GAP, w_max + RING_GATE_GAP)
    if kind == "pmos" and inner.height() < 2.0:
        # The hole of the nBuLay ring must stay wider than NBL.b.
        inner = db.DBox(inner.left, inner.bottom, inner.right, inner.bottom + 2.0)
    outer = ring(cell, "ptap" if kind == "nmos" else "ntap", inner)

    # Sources to the ring. Only inner columns are widened, because the
    # outer columns of two pieces side by side would leave a notch.
    for xc, net, box in columns:
        if net == rail:
            left, right = box.left, box.right
            if source_sheets and xc not in ends:
                left, right = xc - SOURCE_STRIPE / 2, xc + SOURCE_STRIPE / 2
            rect(cell, "Metal1", left, inner.bottom, right, box.top)

    # Rail columns of neighbouring pieces. Where two face each other, the
    # gap between them is filled, so that the last source of an odd device
    # gets vias to the sheets; a lone outer column cannot take them.
    joints = []
    if source_sheets:
        for (_, left), (right, _) in zip(outers, outers[1:]):
            if left[1] == rail and right[1] == rail:
                rect(cell, "Metal1", left[2].left, inner.bottom, right[2].right, min(left[2].top, right[2].top))
                joints.append(snap((left[0] + right[0]) / 2))
    sources = [xc for xc, net, box in columns if net == rail and xc not in ends] + joints

    # Source sheets. One sheet balances the stripes: a source stripe
    # carries what it collects above the sheet and a drain stripe what it
    # collects below the split. Two sheets put the drain band in the middle,
    # with a height that gives both stripes the same share.
    split = None
    if source_sheets not in (0, 1, 2):
        raise ValueError(f"{name}: {source_sheets} source sheets cannot be drawn")
    if source_sheets:
        if source_sheets == 1:
            # Short fingers keep a drain band of one via, 0.3 um high.
            band_top = w_min - 0.1
            split = snap(min((w_min + SHEET_SPACE) / 2, band_top - 0.3))
        else:
            height = (w_min - SHEET_SPACE - BAND_SPACE) / 2
            split = snap((w_min - height) / 2)
            band_top = snap(split + height)
        sheet_top = split - SHEET_SPACE
        if sheet_top < 0 or band_top - split < 0.3 - 1e-9 or (source_sheets == 2 and w_min - band_top < 0.7):
            raise ValueError(f"{name}: fingers of {w_min} um are too short for {source_sheets} source sheets")
        sides = set(drain_exit.values())
        if source_sheets == 2 and len(sides) != 1:
            raise ValueError(f"{name}: two source sheets need every drain to leave on one side")
        return_left = source_sheets == 2 and sides == {"right"}
        return_right = source_sheets == 2 and sides == {"left"}
        rect(cell, "Metal2", outer.left if return_left else x_left, outer.bottom,
             outer.right if return_right else x_right, sheet_top)
        for xc in sources:
            via_column(cell, "Via1", xc, inner.bottom + 0.05, sheet_top - 0.05)

    # Upper sheet, returned over the side of the ring
    if source_sheets == 2:
        upper = band_top + BAND_SPACE
        rect(cell, "Metal2", outer.left if return_left else x_left, upper,
             outer.right if return_right else x_right, w_min - 0.1)
        if return_left:
            rect(cell, "Metal2", outer.left, outer.bottom, x_left - BAND_SPACE, upper)
        else:
            rect(cell, "Metal2", x_right + BAND_SPACE, outer.bottom, outer.right, upper)
        for xc in sources:
            via_column(cell, "Via1", xc, upper + 0.05, w_min - 0.15)

    # Gate straps
    ports = {"gate": {}, "drain": {}, "ring": outer}
    diode_columns = []
    diode_nets = set()
    for net, centres, tie, w, piece in groups:
        xa, xb = min(centres) - 0.15, max(centres) + 0.15
        rect(cell, "GatPoly", xa, w + STRAP_POLY[0], xb, w + STRAP_POLY[1])
        for xc in centres:
            rect(cell, "GatPoly", xc - 0.065, w, xc + 0.065, w + STRAP_POLY[0])
            rect(cell, "Cont", xc - CONT / 2, w + STRAP_CONT[0], xc + CONT / 2, w + STRAP_CONT[1])
        ma, mb = min(centres) - 0.13, max(centres) + 0.13
        # A diode ties every drain column of its piece to its own strap,
        # the one past the last finger of an odd count too.
        diodes = [box for box, cnet in piece if cnet == net and net != rail]
        for box in diodes:
            ma, mb = min(ma, box.left), max(mb, box.right)
            diode_columns.append((box, w))
            diode_nets.add(net)
        if len(centres) == 1 and tie is None and not diodes:
            # A lone finger needs a strap wide enough for the via endcaps
            # and for the least Metal1 area.
            ma, mb = centres[0] - 0.18, centres[0] + 0.18
        if tie is not None:
            rect(cell, "Metal1", tie.left, tie.top, tie.right, w + STRAP_METAL[1])
            ma, mb = min(ma, tie.left), max(mb, tie.right)
            rect(cell, "Metal1", ma, w + STRAP_METAL[0], mb, w + STRAP_METAL[1])
            continue
        rect(cell, "Metal1", ma, w + STRAP_METAL[0], mb, w + STRAP_METAL[1])

        # Gate exit over the ring
        xc = snap((ma + mb) / 2.0)
        ym = w + (STRAP_METAL[0] + STRAP_METAL[1]) / 2.0
        span = max(VIA, mb - ma - 0.1 if net in wide_gates else min(mb - ma - 0.1, 1.6))
        via_row(cell, "Via1", ym, xc - span / 2, xc + span / 2)
        exit_box = rect(cell, "Metal2", xc - span / 2 - 0.05, ym - 0.15, xc + span / 2 + 0.05,
                        outer.top + gate_reach.get(net, EXIT_REACH))
        ports["gate"].setdefault(net, []).append(
            db.DBox(exit_box.left, outer.top, exit_box.right, exit_box.top))

    # Diode drains up to their own gate strap
    for box, w in diode_columns:
        rect(cell, "Metal1", box.left, box.top, box.right, w + STRAP_METAL[0] + 0.01)

    # Drain bands, clear of the Metal2 of the gate exits over the lowest
    # diffusion of the row. They may reach 0.3 um under the diffusion,
    # which leaves room for a via on the narrowest finger.
    drains = []
    for xc, net, box in columns:
        if net != rail and net not in drains and net not in diode_nets:
            drains.append(net)
    if drains:
        band_space = 0.3
        band_low, band_high = (-0.3, w_min - 0.1) if split is None else (split, band_top)
        stripe = 0.21 if split is None else DRAIN_STRIPE
        height = (band_high - band_low - band_space * (len(drains) - 1)) / len(drains)
        if height < 0.3 - 1e-9:
            raise ValueError(f"{name}: fingers of {w_min} um leave no room for {len(drains)} drain bands")
        for index, net in enumerate(drains):
            ya = snap(band_low + index * (height + band_space))
            yb = snap(ya + height)
            side = drain_exit[net]
            xa = outer.left - EXIT_REACH if side == "left" else x_left
            xb = outer.right + EXIT_REACH if side == "right" else x_right
            rect(cell, "Metal2", xa, ya, xb, yb)
            if split is not None:
                # The band of a signal row carries the whole drain current
                # to its exit, more than Metal2 alone takes, so Metal3
                # doubles it. Its cuts stay over the diffusion, clear of
                # the via stack that takes the exit.
                rect(cell, "Metal3", xa, ya, xb, yb)
                via_grid(cell, "Via2", db.DBox(x_left, ya, x_right, yb))
            for xc, dnet, box in columns:
                if dnet == net:
                    # With source sheets the drain stripe is widened over the
                    # whole diffusion, since below the split it carries current.
                    ylow, yhigh = (ya, yb) if split is None else (box.bottom, box.top)
                    rect(cell, "Metal1", xc - stripe / 2, ylow, xc + stripe / 2, yhigh)
                    via_column(cell, "Via1", xc, ya + 0.05, yb - 0.05)
            edge = outer.left if side == "left" else outer.right
            ports["drain"][net] = db.DBox(min(edge, xa if side == "left" else xb), ya,
                                          max(edge, xa if side == "left" else xb), yb)
    return cell, ports


# ----------------------------------------------------------------------------
# Passive devices
# ----------------------------------------------------------------------------

def resistor(cell, w, l, bends, x, y, horizontal=False):
    """rppd with the lower left corner of its body at x, y, upright or
    turned to lie along x. Returns its two Metal1 heads, the lower or the
    left first, and its extent."""
    params = {"w": um(w), "l": um(l), "b": str(bends), "ps": "0.18u"}
    inst = pcell(cell, "rppd", params, 0, 0, rotation=90 if horizontal else 0)
    body = instance_boxes(inst, "PolyRes")
    if not body:
        raise RuntimeError(f"rppd w {w} l {l} drew no body")
    corner = db.DBox()
    for box in body:
        corner += box
    inst.transform(db.DTrans(db.DVector(snap(x - corner.left), snap(y - corner.bottom))))
    heads = instance_boxes(inst, "Metal1")
    if len(heads) != 2:
        raise RuntimeError(f"rppd w {w} l {l} drew {len(heads)} heads")
    heads.sort(key=(lambda b: b.left) if horizontal else (lambda b: b.bottom))
    return {"heads": heads, "box": inst.dbbox()}


def capacitor(cell, w, l, x, y):
    """cmim with the lower left corner of its MIM at x, y; returns the MIM,
    the top plate (PLUS, TopMetal1) and the bottom plate (MINUS, Metal5)."""
    if w * l > 5625.0 + 1e-6:
        raise ValueError(f"cmim {w} by {l} um exceeds the 5625 um2 of MIM.g")
    inst = pcell(cell, "cmim", {"w": um(w), "l": um(l)}, x, y)
    return {"mim": instance_boxes(inst, "MIM")[0],
            "top": instance_boxes(inst, "TopMetal1")[0],
            "bottom": instance_boxes(inst, "Metal5")[0],
            "box": inst.dbbox()}


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

def place(parent, child, x, y, mirror=False):
    """Instance of a drawn cell; mirror flips it about the x axis."""
    trans = db.DCplxTrans(1.0, 0, mirror, snap(x), snap(y))
    parent.insert(db.DCellInstArray(child.cell_index(), trans))
    return trans


def place_group(parent, child, ports, left, top=None, bottom=None, mirror=False):
    """Place a tap group by the outer edges of its ring: left, and top or,
    mirrored, bottom. Returns its ports in the parent's coordinates."""
    ring_box = ports["ring"]
    if mirror:
        trans = place(parent, child, left - ring_box.left, bottom + ring_box.top, mirror=True)
    else:
        trans = place(parent, child, left - ring_box.left, top - ring_box.top)
    return moved_ports(trans, ports)


def moved_ports(trans, ports):
    """Ports of a placed cell in the parent's coordinates."""
    out = {}
    for key, value in ports.items():
        if isinstance(value, dict):
            out[key] = {net: ([trans * b for b in boxes] if isinstance(boxes, list) else trans * boxes)
                        for net, boxes in value.items()}
        else:
            out[key] = trans * value
    return out
