# ============================================================================
# lef.py    LEF abstract of a block from its GDS
# ============================================================================
# Every metal that the block draws lies under an obstruction that covers
# the whole cell on that layer, with the pins cut out. No route of the
# level above then passes over the RF nodes. TopMetal2, which the block
# does not draw, stays free for the supply grid of the tile.

import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and pins
# ----------------------------------------------------------------------------

METALS = [
    ("Metal1",    8),
    ("Metal2",    10),
    ("Metal3",    30),
    ("Metal4",    50),
    ("Metal5",    67),
    ("TopMetal1", 126),
    ("TopMetal2", 134),
]
DRAWING = 0
PIN     = 2
TEXT    = 25

# Direction and use of each pin, by name
PIN_KINDS = {
    "IN":  ("INPUT",  "SIGNAL"),
    "OUT": ("OUTPUT", "SIGNAL"),
    "EN":  ("INPUT",  "SIGNAL"),
    "VDD": ("INOUT",  "POWER"),
    "VSS": ("INOUT",  "GROUND"),
}


def fail(message):
    print(f"lef.py: {message}", file=sys.stderr)
    sys.exit(1)


def um(value):
    # Rounding first keeps a tiny negative from printing as -0.000.
    return f"{round(value, 3) + 0.0:.3f}"


def rect_line(box, indent):
    return " " * indent + f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"


def rectangles(region, dbu):
    """Rectangles of a Manhattan region, sorted for a stable file."""
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                fail(f"a shape at {piece.bbox().to_dtype(dbu)} is not Manhattan")
            boxes.append(piece.bbox().to_dtype(dbu))
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

gds = globals().get("gds")
output = globals().get("output")
cell_name = globals().get("cell")
if not gds or not output or not cell_name:
    fail("give -rd gds=PATH -rd output=PATH -rd cell=NAME")

layout = db.Layout()
try:
    layout.read(gds)
except Exception as error:  # noqa: BLE001
    fail(f"{gds}: {error}")
top = layout.cell(cell_name)
if top is None:
    fail(f"{gds}: no cell {cell_name}")
dbu = layout.dbu


def region(number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

# A pin is a shape on the pin purpose of a metal with a label of the pin
# purpose inside it.
pins = {}
for name, number in METALS:
    index = layout.find_layer(number, PIN)
    if index is None:
        continue
    # Pins are the top cell's own. The kit's PCells draw pin shapes of
    # their own terminals in their cells, which are no pins of the block.
    shapes = db.Region(top.shapes(index)).merged()
    labels = []
    for shape in top.shapes(index).each():
        if shape.is_text():
            labels.append((shape.text.string, shape.text.trans.disp))
    for polygon in shapes.each():
        names = {text for text, point in labels if polygon.inside(point) or polygon.bbox().contains(point)}
        if len(names) != 1:
            fail(f"{name} pin shape at {polygon.bbox().to_dtype(dbu)} carries labels {sorted(names)}")
        label = names.pop()
        if label not in PIN_KINDS:
            fail(f"{label}: no direction is known for this pin")
        drawn = region(number, DRAWING)
        if not (db.Region(polygon) - drawn).is_empty():
            fail(f"pin {label} on {name} is not covered by drawn {name}")
        pins.setdefault(label, []).append((name, db.Region(polygon)))

missing = sorted(set(PIN_KINDS) - set(pins))
if missing:
    fail(f"{gds}: no pin shape for {' '.join(missing)}")

# ----------------------------------------------------------------------------
# Outline and obstructions
# ----------------------------------------------------------------------------

outline = top.bbox()
if outline.empty():
    fail(f"{gds}: cell {cell_name} is empty")
origin = outline.to_dtype(dbu)
cover = db.Region(outline)

obstructions = []
for name, number in METALS:
    if region(number, DRAWING).is_empty():
        continue
    blocked = cover.dup()
    for pin_shapes in pins.values():
        for layer_name, shape in pin_shapes:
            if layer_name == name:
                blocked -= shape
    obstructions.append((name, rectangles(blocked, dbu)))

# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

lines = [
    "# " + "=" * 76,
    f"# {cell_name}.lef    Abstract of the {cell_name} block",
    "# " + "=" * 76,
    f"# Generated by layout/lef.py from the GDS of cell {cell_name}.",
    "",
    "VERSION 5.8 ;",
    'BUSBITCHARS "[]" ;',
    'DIVIDERCHAR "/" ;',
    "",
    "UNITS",
    "    DATABASE MICRONS 1000 ;",
    "END UNITS",
    "",
    f"MACRO {cell_name}",
    "    CLASS BLOCK ;",
    f"    ORIGIN {um(-origin.left)} {um(-origin.bottom)} ;",
    f"    FOREIGN {cell_name} {um(origin.left)} {um(origin.bottom)} ;",
    f"    SIZE {um(origin.width())} BY {um(origin.height())} ;",
    "    SYMMETRY X Y ;",
]
for label in sorted(pins):
    direction, use = PIN_KINDS[label]
    lines += [f"    PIN {label}", f"        DIRECTION {direction} ;", f"        USE {use} ;", "        PORT"]
    for name, _ in METALS:
        boxes = [box for layer_name, shape in pins[label] if layer_name == name
                 for box in rectangles(shape, dbu)]
        if boxes:
            lines.append(f"            LAYER {name} ;")
            lines += [rect_line(box, 16) for box in boxes]
    lines += ["        END", f"    END {label}"]
lines.append("    OBS")
for name, boxes in obstructions:
    lines.append(f"        LAYER {name} ;")
    lines += [rect_line(box, 12) for box in boxes]
lines += ["    END", f"END {cell_name}", "", "END LIBRARY", ""]

with open(output, "w") as handle:
    handle.write("\n".join(lines))
print(f"lef.py: {cell_name} {um(origin.width())} by {um(origin.height())} um, "
      f"{len(pins)} pins, obstructions on {len(obstructions)} metals")
