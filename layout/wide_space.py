# ============================================================================
# wide_space.py    Metal space beside wide lines on a layout
# ============================================================================

import math
import os
import sys
import traceback

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds import InputError, merged, read_layout  # noqa: E402

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

IND = (27, 0)

# Each rule: its metal, the width a line must pass, the parallel run the
# space must pass, and the least space, all in um. Width and run are
# exceeded, not met, as the rule text says "wider than" and "more than".
RULES = [
    # rule      metal         width    run     space
    ("M1.e",    "Metal1",      0.30,    1.0,    0.22),
    ("M1.f",    "Metal1",     10.0,    10.0,    0.60),
    ("M2.e",    "Metal2",      0.39,    1.0,    0.24),
    ("M2.f",    "Metal2",     10.0,    10.0,    0.60),
    ("M3.e",    "Metal3",      0.39,    1.0,    0.24),
    ("M3.f",    "Metal3",     10.0,    10.0,    0.60),
    ("M4.e",    "Metal4",      0.39,    1.0,    0.24),
    ("M4.f",    "Metal4",     10.0,    10.0,    0.60),
    ("M5.e",    "Metal5",      0.39,    1.0,    0.24),
    ("M5.f",    "Metal5",     10.0,    10.0,    0.60),
    ("TM2.bR",  "TopMetal2",   5.0,    50.0,    5.00),
]

# TM2.bR is not checked within IND, so its wide lines are taken outside IND.
OUTSIDE_IND = {"TM2.bR"}

# Exit codes
PASSED      = 0
MISSED      = 1
UNREADABLE  = 2


# ----------------------------------------------------------------------------
# Space beside wide lines
# ----------------------------------------------------------------------------

# Parts of the metal wider than the width. Shrinking by half the width
# removes a line of exactly that width, so only wider lines come back.
def wide_lines(metal, width):
    half = width // 2
    return metal.sized(-half).sized(half)


# Facing edges of the metal closer than the distance, notches included. The
# projection metric trims each pair to the parts that face each other, and
# shielding keeps out pairs that look through other metal. The run beside a
# wide line is the longest part of either edge that lies on the edge of a
# wide line.
#
# Region.separation_check of the metal against its wide lines is not used,
# because an edge of a wide line that lies on an edge of the metal shields
# the pair, and the check then misses pairs such as the notch beside a wide
# line.
def facing_pairs(metal, wide_edges, distance, run):
    pairs = metal.space_check(distance, False, db.Region.Projection, None, run + 1, None, True)
    kept = []
    for pair in pairs.each():
        beside = [part.length() for edge in (pair.first, pair.second) for part in (db.Edges(edge) & wide_edges).each()]
        if beside and max(beside) > run:
            kept.append(pair)
    return kept


# The closest pair beside a wide line over a run above the run, found by
# doubling the search distance from twice the limit up to the size of the
# layout. None when no metal faces a wide line over such a run.
def least_space(metal, wide, run, space):
    wide_edges = wide.edges()
    box = metal.bbox()
    ceiling = math.hypot(box.width(), box.height())
    distance = 2 * space
    while True:
        pairs = facing_pairs(metal, wide_edges, distance, run)
        if pairs:
            return min(pairs, key=lambda pair: (pair.distance(), pair.bbox().center().x, pair.bbox().center().y))
        if distance > ceiling:
            return None
        distance *= 2


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

def number(value):
    return f"{value:g}"


def check_rule(rule, metal, ind, dbu):
    name, layer, width, run, space = rule
    width_dbu, run_dbu, space_dbu = (round(value / dbu) for value in (width, run, space))

    if metal.is_empty():
        print(f"{name:<8}no {layer}")
        return True
    lines = metal - ind if name in OUTSIDE_IND else metal
    wide = wide_lines(lines, width_dbu)
    if wide.is_empty():
        where = " outside IND" if name in OUTSIDE_IND else ""
        print(f"{name:<8}no line wider than {number(width)} um{where}")
        return True
    pair = least_space(metal, wide, run_dbu, space_dbu)
    if pair is None:
        print(f"{name:<8}no metal beside a line wider than {number(width)} um over a run above {number(run)} um")
        return True

    found = pair.distance() * dbu
    centre = pair.bbox().center()
    place = f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})"
    print(f"{name:<8}least space {found:.3f} um at {place}, limit {number(space)} um")
    if pair.distance() < space_dbu:
        print(f"{name}: space {found:.3f} um at {place} beside a line wider than {number(width)} um "
              f"over a run above {number(run)} um, under the limit of {number(space)} um")
        return False
    return True


def check(path):
    layout, cell = read_layout(path)
    metals = {name: merged(layout, cell, layer) for name, layer in METALS.items()}
    if all(metal.is_empty() for metal in metals.values()):
        listed = ", ".join(f"{layer[0]}/{layer[1]}" for layer in METALS.values())
        raise InputError(f"{path}: no metal ({listed}) in cell {cell.name}")
    ind = merged(layout, cell, IND)

    print(f"wide_space.py: {path}, cell {cell.name}")
    held = [check_rule(rule, metals[rule[1]], ind, layout.dbu) for rule in RULES]
    return PASSED if all(held) else MISSED


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

try:
    status = check(globals().get("gds"))
except InputError as error:
    print(f"wide_space.py: {error}")
    status = UNREADABLE
except Exception:
    print(f"wide_space.py: the measurement stopped on an error\n{traceback.format_exc()}")
    status = UNREADABLE
sys.exit(status)
