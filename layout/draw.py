# Drawing primitives shared by the cell scripts, all in um
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = None
cells = {}


def start(name):
    """The top cell that every primitive below draws into."""
    global top
    top = layout.create_cell(name)
    return top


def write():
    layout.write(f"build/gds/{top.name}.gds")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def wire(layer, width, *points):
    """Manhattan wire through the points, with square ends that cover each point."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(text, snap(x), snap(y)))


def place(name, x, y, rotation=0, **params):
    """One kit PCell, made once for each set of parameters."""
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cells[key].cell_index(), db.DTrans(rotation, False, snap(x), snap(y))))


def via(x, y, bottom, upper):
    """One via of each level from bottom to upper, centred on (x, y).

    The kit's stack leaves 0.29 x 0.2 um on the metals in between, under their minimum area,
    so those get a square pad."""
    place("via_stack", x, y, b_layer=bottom, t_layer=upper,
          vn_columns=1, vn_rows=1, vt1_columns=1, vt1_rows=1)
    for layer in STACK[STACK.index(bottom) + 1:STACK.index(upper)]:
        rect(layer, x - 0.195, y - 0.195, x + 0.195, y + 0.195)


def poly_contact(x, y):
    """Contact on poly that is already drawn around (x, y), with a Metal1 pad of minimum area."""
    rect("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    via(x, y, "GatPoly", "Metal1")
    rect("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)


def gate_contact(x, y, gate_x1, gate_x2, gate_edge):
    """Poly landing with one contact at (x, y), joined to a gate end at gate_edge."""
    rect("GatPoly", gate_x1, gate_edge, gate_x2, y)
    poly_contact(x, y)


def strip(x0, i, pitch):
    """Centre x of source/drain strip i of a PCell MOS whose Activ starts at x0."""
    return x0 + 0.15 + i * pitch


def mos_pitch(length):
    return 0.16 + 0.22 + length
