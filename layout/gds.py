# ============================================================================
# gds.py    Layer table and GDS reading of the layout scripts
# ============================================================================

import os

import klayout.db as db

# ----------------------------------------------------------------------------
# Drawn layers
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "pSD":       (14, 0),
    "NWell":     (31, 0),
    "Metal1":    (8, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "MIM":       (36, 0),
    "Vmim":      (129, 0),
    "PolyRes":   (128, 0),
}


class InputError(Exception):
    """An input that cannot be read; the script measures nothing."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_layout(path):
    """The layout of a GDS file and its one top cell."""
    if not path:
        raise InputError("no gds given: run with -rd gds=PATH")
    if not os.path.isfile(path):
        raise InputError(f"{path}: GDS not found")
    if os.path.getsize(path) == 0:
        raise InputError(f"{path}: GDS is empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        message = str(error).splitlines()[0].replace(" in Layout.read", "")
        raise InputError(f"{path}: the GDS cannot be read ({message})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells, one is expected")
    return layout, tops[0]


def merged(layout, cell, pair):
    """The merged shapes of one layer, given as (number, datatype), under a
    cell; empty when the layout does not have the layer."""
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()
