# ============================================================================
# check_layout.py    Guard rings, dummies and matched groups of MOS rows
# ============================================================================
# Run as klayout -zz -r layout/check_layout.py -rd gds=PATH -rd groups=PATH
# -rd sizes=PATH. Exits 0 when every check passes, 1 on a miss and 2 when
# an input cannot be read.

import json
import math
import os
import sys
import time
import tomllib
import traceback

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds import LAYERS, InputError, read_layout  # noqa: E402

# ----------------------------------------------------------------------------
# Layers and limits
# ----------------------------------------------------------------------------

# Cont up to TopMetal1, each layer joined to the next
STACK = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
         "Via4", "Metal5", "TopVia1", "TopMetal1"]

AXES        = ("point", "vertical")
SLACK       = 1e-6     # um; centroid distances are compared with this slack
TAP_OF      = {"NMOS": "ptap", "PMOS": "ntap"}


# ----------------------------------------------------------------------------
# Arguments and input files
# ----------------------------------------------------------------------------

def argument(name):
    value = globals().get(name)
    if not value:
        raise InputError(f"no {name} given: run with -rd {name}=PATH")
    return value


def existing(path, what):
    if not os.path.isfile(path):
        raise InputError(f"{path}: {what} not found")
    if os.path.getsize(path) == 0:
        raise InputError(f"{path}: {what} is empty")
    return path


def read_groups(path):
    """Tolerance and matched groups of the groups file."""
    existing(path, "groups file")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: not a TOML file ({error})")

    unknown = set(data) - {"tolerance", "group"}
    if unknown:
        raise InputError(f"{path}: unknown keys {' '.join(sorted(unknown))}")
    tolerance = data.get("tolerance")
    if isinstance(tolerance, bool) or not isinstance(tolerance, (int, float)) or tolerance <= 0:
        raise InputError(f"{path}: tolerance must be a positive number of um")
    groups = data.get("group")
    if not isinstance(groups, list) or not groups:
        raise InputError(f"{path}: no [[group]] table")

    names = set()
    for index, group in enumerate(groups, 1):
        where = f"{path}: group {index}"
        if not isinstance(group, dict) or set(group) != {"name", "axis", "devices"}:
            raise InputError(f"{where}: name, axis and devices are expected, and nothing else")
        name, axis, devices = group["name"], group["axis"], group["devices"]
        if not isinstance(name, str) or not name.strip():
            raise InputError(f"{where}: the name must be a text")
        if name in names:
            raise InputError(f"{where}: {name} is named twice")
        names.add(name)
        if axis not in AXES:
            raise InputError(f"{where}: axis {axis!r} is none of {' '.join(AXES)}")
        if not isinstance(devices, dict) or len(devices) < 2:
            raise InputError(f"{where}: devices must map two or more devices to their cells")
        for device, cell in devices.items():
            if not isinstance(cell, str) or not cell:
                raise InputError(f"{where}: the cell of {device} must be a text")
    return float(tolerance), groups


def read_sizes(path, groups):
    """Finger count of each grouped device in the sizes file."""
    existing(path, "sizes file")
    try:
        with open(path) as handle:
            sizes = json.load(handle)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: not a JSON file ({error})")
    if not isinstance(sizes, dict):
        raise InputError(f"{path}: a table of devices is expected")

    counts = {}
    for group in groups:
        for device in group["devices"]:
            entry = sizes.get(device)
            if not isinstance(entry, dict):
                raise InputError(f"{path}: no sizes of {device}")
            ng = entry.get("ng")
            if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
                raise InputError(f"{path}: ng of {device} is not a positive whole number")
            counts[device] = ng
    return counts


# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------

def um(layout, value):
    return f"{value * layout.dbu:.3f}"


def place(layout, point):
    return f"({um(layout, point[0])}, {um(layout, point[1])}) um"


def span(layout, box):
    return (f"({um(layout, box.left)}, {um(layout, box.bottom)}; "
            f"{um(layout, box.right)}, {um(layout, box.top)}) um")


def inner_point(polygon):
    """A point inside a polygon: the mean of the corners of its first
    trapezoid, since the centre of its box may fall in a hole."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    x = sum(p.x for p in points) // len(points)
    y = sum(p.y for p in points) // len(points)
    return db.Point(x, y)


def counted(number, word, plural=None):
    return f"{number} {word}" if number == 1 else f"{number} {plural or word + 's'}"


# ----------------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------------

def connectivity(layout, top, index):
    """Net extraction over diffusion, gate poly, contacts and the metal
    stack. Resistor bodies are left out of the poly, so that a resistor
    does not join its two heads."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    extractor.threads = 2
    # Keep the cells that do not join their parent as subcircuits, so that
    # each net probed below has a full subcircuit path.
    extractor.include_floating_subcircuits = True
    regions = {name: extractor.make_layer(index[name], name) for name in ["Activ", "GatPoly", "PolyRes"] + STACK}
    diffusion = regions["Activ"] - regions["GatPoly"]
    poly = regions["GatPoly"] - regions["PolyRes"]
    extractor.register(diffusion, "diffusion")
    extractor.register(poly, "poly")

    for region in [diffusion, poly] + [regions[name] for name in STACK]:
        extractor.connect(region)
    extractor.connect(diffusion, regions["Cont"])
    extractor.connect(poly, regions["Cont"])
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(regions[lower], regions[upper])
    extractor.extract_netlist()
    return extractor, diffusion, poly


def net_at(extractor, region, point):
    """The net under a point, as the topmost net with its subcircuit path,
    so that the same net of two instances of a cell stays two nets."""
    path = []
    net = extractor.probe_net(region, point, path)
    if net is None:
        return None
    return (net.circuit().name, net.cluster_id, tuple(sub.id() for sub in path))


# ----------------------------------------------------------------------------
# Fingers and rings
# ----------------------------------------------------------------------------

def cell_path(layout, top, gates, finger):
    """Names of the cells on the instance path of the gate shape under a
    finger, the top cell's children first."""
    centre = inner_point(finger)
    shapes = top.begin_shapes_rec_overlapping(gates, finger.bbox())
    while not shapes.at_end():
        polygon = shapes.shape().polygon
        if polygon is not None and polygon.transformed(shapes.trans()).inside(centre):
            return [layout.cell(element.inst().cell_index).name for element in shapes.path()]
        shapes.next()
    return []


def ring_holes(region, kind):
    """Holes of the merged tap polygons of one kind, each with its tap."""
    holes = []
    for tap in region.each():
        for number in range(tap.holes()):
            hole = db.Polygon(list(tap.each_point_hole(number)))
            holes.append({"kind": kind, "hole": hole, "tap": tap, "area": hole.area()})
    return holes


def enclosing_hole(finger, holes):
    """The smallest ring hole of the finger's own kind that holds it."""
    box = finger.bbox()
    found = None
    for ring in holes:
        if not box.inside(ring["hole"].bbox()):
            continue
        if db.Region(finger).inside(db.Region(ring["hole"])).is_empty():
            continue
        if found is None or ring["area"] < found["area"]:
            found = ring
    return found


# ----------------------------------------------------------------------------
# Matched groups
# ----------------------------------------------------------------------------

def centroid(fingers):
    """Gate-area-weighted mean of the finger centres."""
    total = sum(f["area"] for f in fingers)
    x = sum(f["area"] * f["centre"][0] for f in fingers) / total
    y = sum(f["area"] * f["centre"][1] for f in fingers) / total
    return x, y


def find_device(device, cell, ng, fingers):
    """Live fingers of the one gate net in the cell with ng fingers, or a
    reason why there is none."""
    by_net = {}
    for finger in fingers:
        if cell in finger["cells"] and not finger["dummy"]:
            by_net.setdefault(finger["gate"], []).append(finger)
    if not by_net:
        return None, f"{device}: cell {cell} holds no live finger"
    matches = [members for members in by_net.values() if len(members) == ng]
    if not matches:
        found = " ".join(str(n) for n in sorted(len(m) for m in by_net.values()))
        return None, f"{device}: no gate net in {cell} has {counted(ng, 'live finger')} (counts {found})"
    if len(matches) > 1:
        return None, (f"{device}: {len(matches)} gate nets in {cell} have {counted(ng, 'live finger')}, "
                      f"so {device} is ambiguous")
    return matches[0], None


def arrangement(members):
    """Order of the devices along x in each ring, one bracket per ring,
    in parentheses for fingers outside any ring."""
    rings = []
    for device, fingers in members:
        for finger in fingers:
            if finger["ring"] not in rings:
                rings.append(finger["ring"])
    parts = []
    for ring in rings:
        row = sorted(((f["centre"][0], f["centre"][1], device) for device, fingers in members
                      for f in fingers if f["ring"] is ring))
        runs = []
        for _, _, device in row:
            if not runs or runs[-1] != device:
                runs.append(device)
        text = " ".join(runs)
        parts.append(f"[{text}]" if ring is not None else f"({text})")
    return " ".join(parts)


def greatest_distance(centres, axis):
    greatest = 0.0
    for index, (xa, ya) in enumerate(centres):
        for xb, yb in centres[index + 1:]:
            distance = abs(xa - xb) if axis == "vertical" else math.hypot(xa - xb, ya - yb)
            greatest = max(greatest, distance)
    return greatest


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def check():
    start = time.time()
    gds_path = argument("gds")
    groups_path = argument("groups")
    sizes_path = argument("sizes")
    tolerance, groups = read_groups(groups_path)
    counts = read_sizes(sizes_path, groups)
    layout, top = read_layout(gds_path)
    dbu = layout.dbu
    index = {name: layout.layer(db.LayerInfo(*pair)) for name, pair in LAYERS.items()}

    # Flat layers
    def flat(name):
        return db.Region(top.begin_shapes_rec(index[name]))

    activ, psd, nwell = flat("Activ"), flat("pSD"), flat("NWell")
    gates = (flat("GatPoly") - flat("PolyRes")) & activ
    if gates.is_empty():
        raise InputError(f"{gds_path}: no transistor (GatPoly over Activ) in cell {top.name}")
    holes = ring_holes((activ & psd) - nwell, "ptap") + ring_holes((activ & nwell) - psd, "ntap")

    # Nets
    extractor, diffusion, poly = connectivity(layout, top, index)
    for ring in holes:
        ring["net"] = net_at(extractor, diffusion, inner_point(ring["tap"]))

    # Fingers
    misses = []
    fingers = []
    strays = {}
    for polygon in gates.each():
        centre = inner_point(polygon)
        box = polygon.bbox()
        cells = cell_path(layout, top, index["GatPoly"], polygon)
        finger = {
            "centre": ((box.left + box.right) / 2, (box.bottom + box.top) / 2),
            "area":   polygon.area(),
            "cells":  cells,
            "group":  cells[0] if cells else top.name,
            "gate":   net_at(extractor, poly, centre),
            "ring":   None,
            "dummy":  False,
        }
        region = db.Region(polygon)
        if not region.inside(nwell).is_empty():
            finger["kind"] = "PMOS"
        elif region.interacting(nwell).is_empty():
            finger["kind"] = "NMOS"
        else:
            finger["kind"] = None
        fingers.append(finger)

        # Guard ring
        if finger["kind"] is None:
            strays.setdefault((finger["group"], "crosses"), []).append(box)
            continue
        kind = TAP_OF[finger["kind"]]
        finger["ring"] = enclosing_hole(polygon, [r for r in holes if r["kind"] == kind])
        if finger["ring"] is None:
            strays.setdefault((finger["group"], finger["kind"]), []).append(box)
        else:
            finger["dummy"] = finger["gate"] is not None and finger["gate"] == finger["ring"]["net"]

    for (group, kind), boxes in strays.items():
        extent = db.Box()
        for box in boxes:
            extent += box
        if kind == "crosses":
            misses.append(f"guard ring: {group}: {counted(len(boxes), 'finger')} in {span(layout, extent)} "
                          f"{'crosses' if len(boxes) == 1 else 'cross'} the NWell edge")
        else:
            misses.append(f"guard ring: {group}: no closed {TAP_OF[kind]} ring around "
                          f"{counted(len(boxes), kind + ' finger')} in {span(layout, extent)}")

    # Dummies at both ends of each row
    rows = []
    for ring in holes:
        row = sorted((f for f in fingers if f["ring"] is ring), key=lambda f: (f["centre"][0], f["centre"][1]))
        if row:
            rows.append(row)
    for row in rows:
        for end, finger in (("left", row[0]), ("right", row[-1])):
            if not finger["dummy"]:
                misses.append(f"dummy: {finger['group']}: no dummy at the {end} end of the row, "
                              f"live finger at {place(layout, finger['centre'])}")

    # Matched groups
    print(f"check_layout: {gds_path}, tolerance {tolerance:.3f} um")
    for group in groups:
        name, axis, devices = group["name"], group["axis"], group["devices"]
        listed = " and ".join(f"{device} in {cell}" for device, cell in devices.items())
        members = []
        absent = [cell for cell in dict.fromkeys(devices.values()) if layout.cell(cell) is None]
        for cell in absent:
            misses.append(f"matched: {name}: cell {cell} is not in the layout")
        for device, cell in devices.items():
            if cell in absent:
                continue
            found, reason = find_device(device, cell, counts[device], fingers)
            if found is None:
                misses.append(f"matched: {name}: {reason}")
                continue
            members.append((device, found))
        if len(members) < len(devices):
            print(f"group {name} (axis {axis}): {listed}, not measured")
            continue
        centres = [centroid(found) for _, found in members]
        distance = greatest_distance(centres, axis) * dbu
        print(f"group {name} (axis {axis}): {listed}, arrangement {arrangement(members)}, "
              f"greatest centroid distance {distance:.3f} um")
        for (device, found), centre in zip(members, centres):
            print(f"    {device}: {counted(len(found), 'finger')}, centroid {place(layout, centre)}")
        if distance > tolerance + SLACK:
            misses.append(f"matched: {name}: greatest centroid distance {distance:.3f} um "
                          f"exceeds the tolerance of {tolerance:.3f} um")

    # Misses and summary
    for line in misses:
        print(line)
    verdict = "pass" if not misses else "fail"
    print(f"summary: {counted(len(groups), 'group')}, {counted(len(fingers), 'finger')}, "
          f"{counted(len(rows), 'ring')} checked, {counted(len(misses), 'miss', 'misses')}, "
          f"{time.time() - start:.1f} s, {verdict}")
    return 0 if not misses else 1


try:
    status = check()
except InputError as error:
    print(f"check_layout: {error}")
    status = 2
except Exception:
    # A crash is no pass and no miss either; its trace goes to the log.
    traceback.print_exc(file=sys.stdout)
    print("check_layout: the check stopped on an internal error")
    status = 2
sys.stdout.flush()
sys.exit(status)
