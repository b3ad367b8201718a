# ============================================================================
# latchup.py    Substrate tie distance of rule LU.b on a layout
# ============================================================================

import math
import os
import sys
import traceback

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds import InputError, merged, read_layout  # noqa: E402

# ----------------------------------------------------------------------------
# Layers and limit
# ----------------------------------------------------------------------------

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)

LIMIT       = 20.0     # um, LU.b
DIGISUB_GAP = 0.001    # um of PWell cut along each DigiSub edge
REACH       = 10       # dbu beyond the bisection bound where ties are kept

# Exit codes
PASSED      = 0
MISSED      = 1
UNREADABLE  = 2


# ----------------------------------------------------------------------------
# Derived layers of the kit's DRC deck
# ----------------------------------------------------------------------------

# N+ Activ in PWell (nact_fet) and substrate ties (ptap) as the deck derives
# them. The deck cuts a strip of 1 nm along each DigiSub edge out of PWell.
def derived_layers(layout, cell):
    activ = merged(layout, cell, ACTIV)
    psd = merged(layout, cell, PSD)
    digisub = merged(layout, cell, DIGISUB)
    digisub_gap = digisub - digisub.sized(-max(1, round(DIGISUB_GAP / layout.dbu)))

    chip = db.Region(cell.bbox())
    pwell = chip - merged(layout, cell, PWELL_BLOCK) - merged(layout, cell, NWELL) - digisub_gap

    nactiv = activ - (psd + merged(layout, cell, NSD_BLOCK))
    pactiv = activ & psd
    return activ, nactiv & pwell, pactiv & pwell


# ----------------------------------------------------------------------------
# Euclidean reach of the ties
# ----------------------------------------------------------------------------

# A polygon of n corners on a circle of radius r / cos(pi / n) holds the disk
# of radius r. The corner count doubles until the polygon reaches at most
# half a database unit past the disk, and one unit is added to cover the
# rounding of the corners to the grid.
def disk(radius):
    count = 16
    while radius * (1 / math.cos(math.pi / count) - 1) > 0.5:
        count *= 2
    outer = radius / math.cos(math.pi / count) + 1
    points = [db.Point(round(outer * math.cos(2 * math.pi * k / count)),
                       round(outer * math.sin(2 * math.pi * k / count))) for k in range(count)]
    return db.Polygon(points)


def band(edge, half_width):
    scale = half_width / edge.length()
    normal_x, normal_y = -edge.dy() * scale, edge.dx() * scale
    corners = [(edge.p1, 1), (edge.p2, 1), (edge.p2, -1), (edge.p1, -1)]
    return db.Polygon([db.Point(round(point.x + side * normal_x), round(point.y + side * normal_y))
                       for point, side in corners])


# The ties grown by the radius, as each tie with a band along each edge and
# a disk on each corner. Region.minkowski_sum gives the same region but
# takes some fifty times as long.
def reach(ties, radius):
    corner = disk(radius)
    grown = db.Region()
    for polygon in ties.each():
        grown.insert(polygon)
        for edge in polygon.each_edge():
            grown.insert(band(edge, radius + 1))
            grown.insert(corner.moved(edge.p1.x, edge.p1.y))
    return grown


# Parts of the area farther than the radius from every tie
def beyond(area, ties, radius):
    return area - reach(ties, radius)


def segment_distance(point, edge):
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    share = 0.0 if length == 0 else max(0.0, min(1.0, ((point[0] - ax) * dx + (point[1] - ay) * dy) / length))
    return math.hypot(point[0] - ax - share * dx, point[1] - ay - share * dy)


def tie_distance(point, ties):
    return min(segment_distance(point, edge) for edge in ties.edges().each())


# Corners of the remaining parts and the centres of their boxes, each with
# its exact distance to the nearest tie. The farthest is the place.
def farthest_point(remaining, ties):
    candidates = []
    for polygon in remaining.each():
        for edge in polygon.each_edge():
            candidates.append((edge.p1.x, edge.p1.y))
        centre = polygon.bbox().center()
        if polygon.inside(centre):
            candidates.append((centre.x, centre.y))
    measured = [(tie_distance(point, ties), -point[0], -point[1]) for point in candidates]
    distance, x, y = max(measured)
    return distance, (-x, -y)


# Bisection on the radius in database units. Each step keeps only the area
# still beyond the lower bound and the ties within reach of it.
def greatest_distance(nplus, ties):
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height()))
    remaining = nplus
    near = ties
    while high - low > 1:
        middle = (low + high) // 2
        left = beyond(remaining, near, middle)
        if left.is_empty():
            high = middle
        else:
            low = middle
            remaining = left
        near = ties.interacting(remaining.sized(high + REACH))
    return farthest_point(remaining, near)


# ----------------------------------------------------------------------------
# Rule LU.b
# ----------------------------------------------------------------------------

def counted(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def point_text(point, dbu):
    return f"({point[0] * dbu:.3f}, {point[1] * dbu:.3f})"


# The deck flags only an N+ area that no part of the grown ties touches.
# This script measures every part of each area, as the rule text asks, so
# it can miss where the deck passes.
def check(path):
    layout, cell = read_layout(path)
    dbu = layout.dbu
    activ, nplus, ties = derived_layers(layout, cell)
    if activ.is_empty():
        raise InputError(f"{path}: no Activ ({ACTIV[0]}/{ACTIV[1]}) in cell {cell.name}")
    if nplus.is_empty():
        raise InputError(f"{path}: no N+ Activ in PWell in cell {cell.name}, so LU.b has nothing to measure")

    print(f"latchup.py: {path}, cell {cell.name}, {counted(nplus.count(), 'N+ Activ area')} in PWell, "
          f"{counted(ties.count(), 'substrate tie')}")

    box = nplus.bbox()
    if ties.is_empty():
        print(f"LU.b: no substrate tie for the N+ Activ in PWell between "
              f"{point_text((box.left, box.bottom), dbu)} and {point_text((box.right, box.top), dbu)}")
        return MISSED

    distance, place = greatest_distance(nplus, ties)
    distance_um = round(distance * dbu, 3)
    print(f"LU.b    greatest distance {distance_um:.3f} um at {point_text(place, dbu)}, limit {LIMIT:g} um")
    if distance_um > LIMIT:
        print(f"LU.b: N+ Activ in PWell at {point_text(place, dbu)} lies {distance_um:.3f} um from the nearest "
              f"substrate tie, over the limit of {LIMIT:g} um")
        return MISSED
    return PASSED


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

try:
    status = check(globals().get("gds"))
except InputError as error:
    print(f"latchup.py: {error}")
    status = UNREADABLE
except Exception:
    print(f"latchup.py: the measurement stopped on an error\n{traceback.format_exc()}")
    status = UNREADABLE
sys.exit(status)
