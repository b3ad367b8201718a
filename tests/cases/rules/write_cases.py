# ============================================================================
# write_cases.py    Small layouts for the tests of the rule scripts
# ============================================================================

import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Folder and layers
# ----------------------------------------------------------------------------

folder = globals().get("folder")
if not folder:
    print("write_cases: no folder given: run with -rd folder=PATH")
    sys.exit(2)
os.makedirs(folder, exist_ok=True)

LAYERS = {
    "Activ":       (1, 0),
    "nSD:block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell:block": (46, 21),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

PSD_ENCLOSURE = 0.1     # um of pSD around the Activ of a tie

# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

# One top cell "case" of rectangles in um, with an optional child cell
# placed at an offset
def write_case(name, rectangles, child=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, box in rectangles:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    if child is not None:
        child_rectangles, (x, y) = child
        cell = layout.create_cell("child")
        for layer, box in child_rectangles:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    options = db.SaveLayoutOptions()
    options.gds2_libname = "write_cases.py"
    layout.write(os.path.join(folder, f"{name}.gds"), options)


def write_text(name, text):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)


# ----------------------------------------------------------------------------
# LU.b cases
# ----------------------------------------------------------------------------

def tie(x1, y1, x2, y2):
    margin = PSD_ENCLOSURE
    return [("Activ", (x1, y1, x2, y2)), ("pSD", (x1 - margin, y1 - margin, x2 + margin, y2 + margin))]


def nplus(x1, y1, x2, y2):
    return [("Activ", (x1, y1, x2, y2))]


# A tie ring of 1 um around a square hole from (1, 1) to (side + 1, side + 1)
def tie_ring(side):
    far = side + 2
    return (tie(0, 0, far, 1) + tie(0, far - 1, far, far)
            + tie(0, 1, 1, far - 1) + tie(far - 1, 1, far, far - 1))


# Farthest corner (12.94, 16.92) and (13.06, 17.08) from the tie corner
# (1, 1), at 0.6 and 0.8 of 19.9 and 20.1 um, which a square or octagon
# sizing of the tie would take as inside 20 um.
write_case("lu_corner_inside", tie(0, 0, 1, 1) + nplus(10, 10, 12.94, 16.92))
write_case("lu_corner_past",   tie(0, 0, 1, 1) + nplus(10, 10, 13.06, 17.08))

# A strip between two ties, farthest at its middle, not at a corner
write_case("lu_between_inside", tie(0, -1, 1, 1) + tie(40.8, -1, 41.8, 1) + nplus(1.5, -0.2, 40.3, 0.2))
write_case("lu_between_past",   tie(0, -1, 1, 1) + tie(41.2, -1, 42.2, 1) + nplus(1.5, -0.2, 40.7, 0.2))

# The same strip at 20.000 um and one grid step past it
write_case("lu_between_at",   tie(0, -1, 1, 1) + tie(41, -1, 42, 1) + nplus(1.5, -0.2, 40.5, 0.2))
write_case("lu_between_step", tie(0, -1, 1, 1) + tie(41.01, -1, 42.01, 1) + nplus(1.5, -0.2, 40.5, 0.2))

# A square inside a tie ring, farthest at its centre
write_case("lu_ring_inside", tie_ring(39.8) + nplus(19.9, 19.9, 21.9, 21.9))
write_case("lu_ring_past",   tie_ring(40.2) + nplus(20.1, 20.1, 22.1, 22.1))

# Two areas at 18.0 and 19.5 um from one tie, the nearer drawn first and
# then the farther, each on either side of the tie
write_case("lu_greater_right", tie(0, 0, 1, 1) + nplus(-10.8, -14.4, -10.3, -13.9) + nplus(12.2, 16.1, 12.7, 16.6))
write_case("lu_greater_left",  tie(0, 0, 1, 1) + nplus(-11.7, -15.6, -11.2, -15.1) + nplus(11.3, 14.9, 11.8, 15.4))

# Activ that is no N+ Activ in PWell, and P+ Activ that is no tie
write_case("lu_nwell_nplus", tie(0, 0, 1, 1) + nplus(5, 5, 6, 6)
           + nplus(40, 40, 41, 41) + [("NWell", (39, 39, 42, 42))])
write_case("lu_nsd_block", tie(0, 0, 1, 1) + nplus(5, 5, 6, 6)
           + nplus(40, 40, 41, 41) + [("nSD:block", (39.7, 39.7, 41.3, 41.3))])
write_case("lu_pwell_block", tie(0, 0, 1, 1) + nplus(5, 5, 6, 6)
           + nplus(40, 40, 41, 41) + [("PWell:block", (39, 39, 42, 42))])
write_case("lu_nwell_pplus", tie(0, 0, 1, 1) + nplus(20, 20, 20.5, 20.5)
           + tie(22, 22, 23, 23) + [("NWell", (21.5, 21.5, 23.5, 23.5))])

# A tie in a placed child cell
write_case("lu_child", nplus(32, 2, 33, 3), child=(tie(0, 0, 1, 1), (30, 0)))

# Missing layers
write_case("lu_no_tie",   nplus(0, 0, 2, 2))
write_case("lu_no_nplus", tie(0, 0, 1, 1))

# ----------------------------------------------------------------------------
# Wide line cases
# ----------------------------------------------------------------------------

# A wide line from (x, y), as long as the length, and a neighbour of the
# given width above it from the same x, as long as the run. The run is then
# the parallel run of the pair.
def line_pair(layer, x, y, width, length, run, space, neighbour):
    top = y + width + space
    return [(layer, (x, y, x + length, y + width)), (layer, (x, top, x + run, top + neighbour))]


# rule name, metal, width, run, space, neighbour width, all in um
RULES = [
    ("m1e",  "Metal1",     0.30,  1.0, 0.22, 0.16),
    ("m1f",  "Metal1",    10.0,  10.0, 0.60, 0.16),
    ("m2e",  "Metal2",     0.39,  1.0, 0.24, 0.20),
    ("m2f",  "Metal2",    10.0,  10.0, 0.60, 0.20),
    ("m5e",  "Metal5",     0.39,  1.0, 0.24, 0.20),
    ("m5f",  "Metal5",    10.0,  10.0, 0.60, 0.20),
    ("tm2b", "TopMetal2",  5.0,  50.0, 5.00, 2.00),
]

STEP = 0.005    # um, one grid step of the kit

def on_grid(value):
    return round(value / STEP) * STEP


# Past the limit each case has a space of one step under it, so that it
# fails wherever the rule applies. The wide line is wider by a tenth of the
# width in the space and run cases and always longer by a tenth of the run,
# so that its length never decides whether it is wide.
for name, layer, width, run, space, neighbour in RULES:
    wide, long, under = on_grid(width * 1.1), on_grid(run * 1.1), space - STEP
    cases = {
        "space_at":    (wide,         long,       space),
        "space_under": (wide,         long,       under),
        "width_below": (width - STEP, long,       under),
        "width_at":    (width,        long,       under),
        "width_above": (width + STEP, long,       under),
        "run_below":   (wide,         run - STEP, under),
        "run_at":      (wide,         run,        under),
        "run_above":   (wide,         run + STEP, under),
    }
    for case, (line_width, line_run, line_space) in cases.items():
        write_case(f"ws_{name}_{case}", line_pair(layer, 0, 0, line_width, long, line_run, line_space, neighbour))

# A wide line shorter than its neighbour, so that its own length is the run
write_case("ws_m1e_short_wide_at",    line_pair("Metal1", 0, 0, 0.33, 1.0, 2.0, 0.215, 0.16))
write_case("ws_m1e_short_wide_above", line_pair("Metal1", 0, 0, 0.33, 1.005, 2.0, 0.215, 0.16))

# The Mn rules on Metal3 and Metal4
for layer in ("Metal3", "Metal4"):
    number = layer[-1]
    write_case(f"ws_m{number}e_space_under", line_pair(layer, 0, 0, 0.43, 1.1, 1.1, 0.235, 0.2))
    write_case(f"ws_m{number}f_space_under", line_pair(layer, 0, 0, 11.0, 11.0, 11.0, 0.595, 0.2))

# Two pairs at 0.25 and 0.23 um, the wider space drawn first, each on
# either side
write_case("ws_least_right", line_pair("Metal1", 0, 0, 0.5, 2, 2, 0.25, 0.2)
           + line_pair("Metal1", 10, 0, 0.5, 2, 2, 0.23, 0.2))
write_case("ws_least_left",  line_pair("Metal1", 10, 0, 0.5, 2, 2, 0.25, 0.2)
           + line_pair("Metal1", 0, 0, 0.5, 2, 2, 0.23, 0.2))

# A notch of 0.2 um between the wide and the narrow arm of one U-shaped line
write_case("ws_m1e_notch", [("Metal1", (0, 0, 3, 0.5)), ("Metal1", (2.8, 0, 3, 0.9)),
                            ("Metal1", (0, 0.7, 3, 0.9))])

# Two wide lines side by side
write_case("ws_m2e_both_wide", line_pair("Metal2", 0, 0, 0.5, 2, 2, 0.235, 0.5))

# A wide TopMetal2 line under IND, where TM2.bR does not apply
write_case("ws_tm2b_ind", line_pair("TopMetal2", 0, 0, 5.5, 55, 55, 4.995, 2) + [("IND", (-1, -1, 56, 6.5))])

# Layouts without metal
write_case("ws_no_metal", [("Activ", (0, 0, 1, 1))])

# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------

write_case("empty_cell", [])
write_text("empty.gds", "")
write_text("garbled.gds", "Garbled stream data written by write_cases.py\n")

# A good stream cut short
with open(os.path.join(folder, "lu_corner_inside.gds"), "rb") as handle:
    stream = handle.read()
with open(os.path.join(folder, "truncated.gds"), "wb") as handle:
    handle.write(stream[:len(stream) // 2])

print(f"write_cases: wrote the cases in {folder}")
