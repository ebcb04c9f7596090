import os
import sys

import klayout.db as kdb

# Numbers written out again here, so that a wrong one in ledrail.layout_rules shows up
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "TopMetal2": (134, 0),
}


class Drawing:
    """A single cell named core in a 1 nm grid, drawn in microns."""

    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("core")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(kdb.DBox(left, bottom, right, top))


# LATCH-UP

def n_fet(drawing, left, bottom):
    drawing.box("Activ", left, bottom, left + 2, bottom + 2)


def tie(drawing, left, bottom, contact=True, metal=True, well=False):
    drawing.box("Activ", left, bottom, left + 2, bottom + 2)
    drawing.box("pSD", left - 0.2, bottom - 0.2, left + 2.2, bottom + 2.2)
    if contact:
        drawing.box("Cont", left + 0.92, bottom + 0.92, left + 1.08, bottom + 1.08)
    if metal:
        drawing.box("Metal1", left + 0.5, bottom + 0.5, left + 1.5, bottom + 1.5)
    if well:
        drawing.box("NWell", left - 1, bottom - 1, left + 3, bottom + 3)


def tie_beside(gap, **options):
    """N+ Activ whose far edge lies gap um from the tie on its right."""
    drawing = Drawing()
    n_fet(drawing, 0, 0)
    tie(drawing, gap, 0, **options)
    return drawing.layout


def tie_diagonal(gap):
    """Tie whose corner lies gap um from the far corner of the N+ Activ, along 45 degrees."""
    drawing = Drawing()
    n_fet(drawing, 0, 0)
    step = gap / 2 ** 0.5
    tie(drawing, step, step)
    return drawing.layout


def n_tap_alone():
    """N+ Activ inside NWell is a well tap, not a latch-up victim."""
    drawing = Drawing()
    n_fet(drawing, 0, 0)
    drawing.box("NWell", -1, -1, 3, 3)
    return drawing.layout


# WIDE METAL

def pair(layer, wide, narrow, gap, length, neighbour_length=None):
    """A line wide um across beside a line narrow um across, gap um apart, both running up."""
    drawing = Drawing()
    drawing.box(layer, 0, 0, wide, length)
    left = wide + gap
    drawing.box(layer, left, 0, left + narrow, neighbour_length or length)
    return drawing.layout


# BROKEN FILES

def empty_core():
    return Drawing().layout


def two_tops():
    drawing = Drawing()
    drawing.box("Metal1", 0, 0, 1, 1)
    drawing.layout.create_cell("spare")
    return drawing.layout


def write_garbled(folder):
    drawing = Drawing()
    drawing.box("Metal1", 0, 0, 1, 1)
    path = os.path.join(folder, "garbled.gds")
    drawing.layout.write(path)
    with open(path, "rb") as handle:
        content = handle.read()
    with open(path, "wb") as handle:
        handle.write(content[: len(content) // 2])

    with open(os.path.join(folder, "text.gds"), "w") as handle:
        handle.write("this is not a stream file\n")


CASES = {
    "lu_inside": lambda: tie_beside(19.9),
    "lu_outside": lambda: tie_beside(20.1),
    "lu_no_contact": lambda: tie_beside(10.0, contact=False),
    "lu_no_metal": lambda: tie_beside(10.0, metal=False),
    "lu_tie_in_well": lambda: tie_beside(10.0, well=True),
    "lu_diagonal_inside": lambda: tie_diagonal(19.9),
    "lu_diagonal_outside": lambda: tie_diagonal(20.5),
    "lu_tap_only": n_tap_alone,
    "m1_021": lambda: pair("Metal1", 0.5, 0.16, 0.21, 5),
    "m1_023": lambda: pair("Metal1", 0.5, 0.16, 0.23, 5),
    "m1_narrow_021": lambda: pair("Metal1", 0.3, 0.16, 0.21, 5),
    "m1_short_run": lambda: pair("Metal1", 0.5, 0.16, 0.21, 5, neighbour_length=0.9),
    "m1_run_15": lambda: pair("Metal1", 0.5, 0.16, 0.21, 5, neighbour_length=1.5),
    "m1_wide10_059": lambda: pair("Metal1", 12, 0.3, 0.59, 20),
    "m3_023": lambda: pair("Metal3", 0.5, 0.2, 0.23, 5),
    "m3_025": lambda: pair("Metal3", 0.5, 0.2, 0.25, 5),
    "m3_both_wide_023": lambda: pair("Metal3", 0.5, 0.5, 0.23, 5),
    "m3_both_wide_025": lambda: pair("Metal3", 0.5, 0.5, 0.25, 5),
    "m3_wide10_059": lambda: pair("Metal3", 12, 0.3, 0.59, 20),
    "m3_wide10_061": lambda: pair("Metal3", 12, 0.3, 0.61, 20),
    "tm2_49": lambda: pair("TopMetal2", 6, 2, 4.9, 60),
    "tm2_51": lambda: pair("TopMetal2", 6, 2, 5.1, 60),
    "empty": empty_core,
    "two_tops": two_tops,
}


def write_all(folder):
    for name, build in CASES.items():
        build().write(os.path.join(folder, f"{name}.gds"))
    write_garbled(folder)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_layouts.py FOLDER")
    write_all(sys.argv[1])
