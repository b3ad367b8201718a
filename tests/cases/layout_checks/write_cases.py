# ============================================================================
# write_cases.py    GDS cases of the layout check, drawn from plain shapes
# ============================================================================
# Run as klayout -zz -r tests/cases/layout_checks/write_cases.py
# -rd folder=PATH. The shapes stand in for the kit's PCells, so the
# cases need no PDK; only connectivity and enclosure matter, not DRC.

import os
import sys

import klayout.db as db

LAYERS = {
    "Activ":   (1, 0),
    "GatPoly": (5, 0),
    "Cont":    (6, 0),
    "pSD":     (14, 0),
    "NWell":   (31, 0),
    "Metal1":  (8, 0),
    "Via1":    (19, 0),
    "Metal2":  (10, 0),
}

# ----------------------------------------------------------------------------
# Row geometry, in um
# ----------------------------------------------------------------------------

PITCH        = 0.50     # finger pitch
GATE         = 0.13     # gate length
EDGE         = 0.25     # diffusion edge to the outer gates
ISLAND_SPACE = 0.50     # diffusion space between islands
OVERHANG     = 0.18     # gate poly below the diffusion
PAD          = 0.30     # poly pad and Metal1 strip over each gate
BUS_FIRST    = 0.80     # diffusion top to the first gate bus
BUS_STEP     = 0.50     # one gate bus over the next
BUS_HALF     = 0.15     # half height of a Metal2 gate bus
RING_SPACE   = 0.50     # row to the inner edge of its ring
RING_WIDTH   = 0.50
GAP          = 0.21     # Act.b, the least Activ space of the kit

# Placement of the matched cells and the rows of the ring and dummy cases.
# The fingers of MP centre 0.25 um left of those of MN in their cells, so
# the cell of MP stands 0.25 um right of the cell of MN.
PAIR_N       = (0.0, 0.0)
PAIR_P       = (0.25, 8.0)
MIRROR       = (15.0, 0.0)
ROW_A        = (0.0, 20.0)
ROW_B        = (15.0, 20.0)


def box(cell, name, x1, y1, x2, y2):
    layout = cell.layout()
    index = layout.layer(db.LayerInfo(*LAYERS[name]))
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def frame(cell, name, outer, inner, gap=False):
    """Four sides between two boxes; with gap, the bottom side is cut
    in its middle by the least Activ space."""
    if gap:
        middle = outer.center().x
        box(cell, name, outer.left, outer.bottom, middle - GAP / 2, inner.bottom)
        box(cell, name, middle + GAP / 2, outer.bottom, outer.right, inner.bottom)
    else:
        box(cell, name, outer.left, outer.bottom, outer.right, inner.bottom)
    box(cell, name, outer.left, inner.top, outer.right, outer.top)
    box(cell, name, outer.left, inner.bottom, inner.left, inner.top)
    box(cell, name, inner.right, inner.bottom, outer.right, inner.top)


# ----------------------------------------------------------------------------
# One MOS row
# ----------------------------------------------------------------------------

def row(layout, name, kind, islands, ring="closed", ring_kind=None):
    """A cell of MOS islands with gates up, inside a tap ring.

    islands is a list of (width, fingers), each finger (net, shift) with
    net "rail" for a dummy tied to the ring. Live gates of one net meet on
    a Metal2 bus of their own. ring is "closed", "gap" or None, and
    ring_kind puts the ring of the other kind around the row.
    """
    cell = layout.create_cell(name)
    ring_kind = ring_kind or ("ptap" if kind == "nmos" else "ntap")
    nets = []
    for _, fingers in islands:
        for net, _ in fingers:
            if net != "rail" and net not in nets:
                nets.append(net)
    tallest = max(width for width, _ in islands)
    level = {net: tallest + BUS_FIRST + index * BUS_STEP for index, net in enumerate(nets)}
    bus_top = max(level.values(), default=tallest + BUS_FIRST) + BUS_HALF

    # Islands and gates
    x = 0.0
    strips = []
    buses = {}
    for width, fingers in islands:
        right = x + 2 * EDGE + (len(fingers) - 1) * PITCH + GATE
        box(cell, "Activ", x, 0.0, right, width)
        if kind == "pmos":
            box(cell, "pSD", x - 0.1, -0.1, right + 0.1, width + 0.1)
        for index, (net, shift) in enumerate(fingers):
            left = x + EDGE + index * PITCH + shift
            centre = left + GATE / 2
            box(cell, "GatPoly", left, -OVERHANG, left + GATE, width + 0.2)
            box(cell, "GatPoly", centre - PAD / 2, width + 0.2, centre + PAD / 2, width + 0.5)
            box(cell, "Cont", centre - 0.08, width + 0.27, centre + 0.08, width + 0.43)
            strips.append((centre, width + 0.2, net))
            if net != "rail":
                low, high = buses.get(net, (centre, centre))
                buses[net] = (min(low, centre), max(high, centre))
        x = right + ISLAND_SPACE
    x_right = x - ISLAND_SPACE

    # Ring
    inner = db.DBox(-RING_SPACE, -OVERHANG - RING_SPACE, x_right + RING_SPACE, bus_top + RING_SPACE)
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    if ring is not None:
        frame(cell, "Activ", outer, inner, gap=(ring == "gap"))
        frame(cell, "Metal1", outer, inner)
        box(cell, "Cont", outer.left + 0.17, 0.0, outer.left + 0.33, 0.16)
        if ring_kind == "ptap":
            frame(cell, "pSD", outer.enlarged(0.03, 0.03), inner.enlarged(-0.03, -0.03))
    if kind == "pmos" and ring_kind == "ntap":
        box(cell, "NWell", outer.left - 0.3, outer.bottom - 0.3, outer.right + 0.3, outer.top + 0.3)
    elif kind == "pmos":
        box(cell, "NWell", inner.left + 0.2, inner.bottom + 0.2, inner.right - 0.2, inner.top - 0.2)

    # Gate straps: dummies up to the ring, live gates up to their bus
    for centre, bottom, net in strips:
        top = inner.top if net == "rail" else level[net] + BUS_HALF
        box(cell, "Metal1", centre - PAD / 2, bottom, centre + PAD / 2, top)
        if net != "rail":
            y = level[net]
            box(cell, "Via1", centre - 0.095, y - 0.095, centre + 0.095, y + 0.095)
    for net, (low, high) in buses.items():
        box(cell, "Metal2", low - PAD / 2, level[net] - BUS_HALF, high + PAD / 2, level[net] + BUS_HALF)
    return cell


def fingers(*nets, shifts=None):
    shifts = shifts or {}
    return [(net, shifts.get(index, 0.0)) for index, net in enumerate(nets)]


def place(top, cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def new_case():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("top")


def base(pair_offset=0.0, mirror_shift=0.0, mirror_cell="mirror", reference=("r",), taller=None):
    """The matched groups of groups.toml: MP over MN on one vertical line,
    and MX in two halves around MR in one row. pair_offset moves MP along
    x, mirror_shift moves MR along x, reference gives the gate nets of the
    fingers between the halves, and taller sets the width of MR on an
    island of its own."""
    layout, top = new_case()
    pair_n = row(layout, "pair_n", "nmos", [(1.0, fingers("rail", "b", "b", "b", "rail"))])
    pair_p = row(layout, "pair_p", "pmos", [(1.0, fingers("rail", "a", "a", "rail"))])
    place(top, pair_n, *PAIR_N)
    place(top, pair_p, PAIR_P[0] + pair_offset, PAIR_P[1])

    if taller is None:
        middle = len(reference) // 2
        nets = ("rail", "x", "x") + tuple(reference) + ("x", "x", "rail")
        mirror = row(layout, mirror_cell, "nmos", [(1.0, fingers(*nets, shifts={3 + middle: mirror_shift}))])
    else:
        half = fingers("rail", "x", "x", "rail")
        mirror = row(layout, mirror_cell, "nmos", [(1.0, half), (taller, fingers("rail", "r", "rail")), (1.0, half)])
    place(top, mirror, *MIRROR)
    return layout, top


def with_rows(layout, top, *rows):
    for cell, origin in rows:
        place(top, cell, *origin)
    return layout


def nmos_row(layout, name, ring="closed"):
    return row(layout, name, "nmos", [(1.0, fingers("rail", "c", "c", "rail"))], ring)


def write(folder, name, layout):
    layout.write(os.path.join(folder, name))


def write_cases(folder):
    # Rings
    layout, top = base()
    write(folder, "base.gds", layout)
    layout, top = base()
    write(folder, "ring_closed.gds", with_rows(layout, top, (nmos_row(layout, "row_a"), ROW_A)))
    layout, top = base()
    write(folder, "ring_gap.gds", with_rows(layout, top, (nmos_row(layout, "row_a", "gap"), ROW_A)))
    layout, top = base()
    wrong = row(layout, "row_a", "pmos", [(1.0, fingers("rail", "c", "c", "rail"))], ring_kind="ptap")
    write(folder, "ring_wrong_kind.gds", with_rows(layout, top, (wrong, ROW_A)))

    # Rings in both orders
    layout, top = base()
    write(folder, "ring_open_left.gds", with_rows(layout, top, (nmos_row(layout, "row_a", None), ROW_A),
                                                 (nmos_row(layout, "row_b"), ROW_B)))
    layout, top = base()
    write(folder, "ring_open_right.gds", with_rows(layout, top, (nmos_row(layout, "row_b", None), ROW_B),
                                                  (nmos_row(layout, "row_a"), ROW_A)))

    # Dummies
    for name, nets in (("dummies_both.gds", ("rail", "c", "c", "c", "rail")),
                       ("dummy_left_missing.gds", ("c", "c", "c", "rail")),
                       ("dummy_right_missing.gds", ("rail", "c", "c", "c"))):
        layout, top = base()
        write(folder, name, with_rows(layout, top, (row(layout, "row_a", "pmos", [(1.0, fingers(*nets))]), ROW_A)))

    # Matched groups, just inside and just past 0.1 um, in both orders
    for side, sign in (("right", 1.0), ("left", -1.0)):
        for limit, offset in (("inside", 0.100), ("past", 0.105)):
            write(folder, f"pair_{limit}_{side}.gds", base(pair_offset=sign * offset)[0])
            write(folder, f"mirror_{limit}_{side}.gds", base(mirror_shift=sign * offset)[0])
    write(folder, "mirror_taller_inside.gds", base(taller=1.2)[0])
    write(folder, "mirror_taller_past.gds", base(taller=1.21)[0])

    # Layouts that the check cannot judge
    write(folder, "cell_missing.gds", base(mirror_cell="mirror_old")[0])
    write(folder, "device_missing.gds", base(reference=("r", "r"))[0])
    write(folder, "device_ambiguous.gds", base(reference=("r", "r", "r", "r"))[0])
    layout, top = new_case()
    cell = layout.create_cell("ring_only")
    outer = db.DBox(0.0, 0.0, 4.0, 4.0)
    frame(cell, "Activ", outer, outer.enlarged(-RING_WIDTH, -RING_WIDTH))
    frame(cell, "pSD", outer.enlarged(0.03, 0.03), outer.enlarged(-RING_WIDTH - 0.03, -RING_WIDTH - 0.03))
    place(top, cell, 0.0, 0.0)
    write(folder, "no_transistor.gds", layout)

    # Empty and garbled files. The garbled file is the base case cut in
    # half, which keeps a valid GDS header in front of broken records.
    open(os.path.join(folder, "empty.gds"), "wb").close()
    with open(os.path.join(folder, "base.gds"), "rb") as handle:
        data = handle.read()
    with open(os.path.join(folder, "garbled.gds"), "wb") as handle:
        handle.write(data[:len(data) // 2])


target = globals().get("folder")
if not target:
    print("write_cases: no folder given: run with -rd folder=PATH")
    sys.exit(2)
os.makedirs(target, exist_ok=True)
write_cases(target)
print(f"write_cases: wrote the cases in {target}")
