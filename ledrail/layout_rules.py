import math
import os
import sys
import time

import klayout.db as kdb

from ledrail import LedrailError

# KIT LAYERS
# GDS layer and datatype as in sg13g2.lyp and the deck's layers_def.drc
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULE VALUES
# From sg13g2_tech_default.json, in um
LU_B_REACH = 20.0               # LU.b
CIRCLE_POINTS = 256             # reach polygon, 1.5 nm short of a circle at 20 um


class WideRule:
    """Least space beside the part of a metal wider than width, over a parallel run above run."""

    def __init__(self, figure, rule, layers, space, width, run, excluded=None):
        self.figure = figure
        self.rule = rule
        self.layers = layers
        self.space = space
        self.width = width
        self.run = run
        self.excluded = excluded


MIDDLE_METALS = ["Metal2", "Metal3", "Metal4", "Metal5"]

WIDE_RULES = [
    WideRule("m1_wide_space", "M1.e", ["Metal1"], 0.22, 0.3, 1.0),
    WideRule("m1_wide10_space", "M1.f", ["Metal1"], 0.6, 10.0, 10.0),
    WideRule("mx_wide_space", "Mn.e", MIDDLE_METALS, 0.24, 0.39, 1.0),
    WideRule("mx_wide10_space", "Mn.f", MIDDLE_METALS, 0.6, 10.0, 10.0),
    # The kit leaves inductor TopMetal2 out of the wide part of TM2.bR
    WideRule("tm2_wide_space", "TM2.bR", ["TopMetal2"], 5.0, 5.0, 50.0, excluded="IND"),
]

SHOWN_MARKERS = 5               # marker locations written to stderr for each rule


# LAYOUT

class Design:
    """The flattened shapes of one cell of a GDS, layer by layer, in database units."""

    def __init__(self, path, cell_name=None):
        if not os.path.isfile(path):
            raise LedrailError(f"{path}: no such file")
        self.layout = kdb.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise LedrailError(f"{path}: not a readable GDS ({str(error).strip()})") from None
        self.cell = self.top_cell(path, cell_name)
        self.dbu = self.layout.dbu
        self.regions = {}

        if len(self.empty_layers()) == len(LAYERS):
            raise LedrailError(f"{path}: cell {self.cell.name} holds no shapes on any layer that the rules read")

    def top_cell(self, path, cell_name):
        if cell_name:
            cell = self.layout.cell(cell_name)
            if cell is None:
                raise LedrailError(f"{path}: no cell named {cell_name}")
            return cell
        tops = self.layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(cell.name for cell in tops)) or "none"
            raise LedrailError(f"{path}: name the cell to check, the top cells are {names}")
        return tops[0]

    def region(self, name):
        if name not in self.regions:
            layer, datatype = LAYERS[name]
            index = self.layout.find_layer(layer, datatype)
            if index is None:
                region = kdb.Region()
            else:
                region = kdb.Region(self.cell.begin_shapes_rec(index))
            region.merge()
            self.regions[name] = region
        return self.regions[name]

    def empty_layers(self):
        return [name for name in LAYERS if self.region(name).is_empty()]

    def units(self, microns):
        units = round(microns / self.dbu)
        if abs(units - microns / self.dbu) > 1e-6:
            raise LedrailError(f"{microns:g} um is off the {self.dbu:g} um database grid")
        return int(units)

    def microns(self, units):
        return units * self.dbu


# LATCH-UP LU.b

def circle(radius):
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(kdb.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return kdb.Polygon(points)


def n_active(design):
    """N+ Activ in PWell, as the deck's nact_fet."""
    activ = design.region("Activ")
    implant = design.region("pSD") + design.region("nSD.block")
    well = design.region("NWell") + design.region("PWell.block")
    return (activ - implant - well).merged()


def substrate_ties(design):
    """P+ Activ in PWell that holds a contact under Metal1."""
    pactiv = design.region("Activ") & design.region("pSD")
    well = design.region("NWell") + design.region("PWell.block")
    contacts = design.region("Cont") & design.region("Metal1")
    return (pactiv - well).merged().overlapping(contacts)


def out_of_reach(nactive, ties, radius):
    if ties.is_empty():
        return nactive.dup()
    return nactive - ties.minkowski_sum(circle(radius))


def worst_distance(nactive, ties, reach, reached):
    """Farthest any point of N+ Activ lies from a tie, in database units, found by halving."""
    if nactive.is_empty():
        return 0
    if ties.is_empty():
        return math.inf
    if reached:
        low, high = 0, reach
    else:
        # Only what lies beyond the reach can set a larger distance
        nactive = out_of_reach(nactive, ties, reach)
        box = nactive.bbox() + ties.bbox()
        low, high = reach, int(math.ceil(math.hypot(box.width(), box.height()))) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if out_of_reach(nactive, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(design, figures, markers):
    nactive = n_active(design)
    ties = substrate_ties(design)
    reach = design.units(LU_B_REACH)
    outside = out_of_reach(nactive, ties, reach)
    failing = nactive.interacting(outside)

    figures["lu_b"] = failing.count()
    worst = worst_distance(nactive, ties, reach, outside.is_empty())
    figures["lu_b_worst_um"] = design.microns(worst) if math.isfinite(worst) else math.inf
    markers["LU.b"] = outside

    if nactive.is_empty():
        note("LU.b: no N+ Activ outside NWell, nothing to judge")
    elif ties.is_empty():
        note("LU.b: no substrate tie (P+ Activ in PWell with a contact under Metal1) in the cell")


# WIDE METAL SPACING

def wide_space(design, rule):
    """Gap markers where a metal comes closer than rule.space to the wide part of the same metal."""
    half = design.units(rule.width / 2)
    space = design.units(rule.space)
    # Add one grid step to the run, as the kit's deck does, since a projection equal to the limit passes it
    run = design.units(rule.run) + 1
    found = kdb.Region()
    for name in rule.layers:
        metal = design.region(name)
        source = metal - design.region(rule.excluded) if rule.excluded else metal
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue
        # Unshielded, so two wide lines facing each other are both seen
        pairs = metal.separation_check(wide, space, metrics=kdb.Metrics.Euclidian, min_projection=run, shielded=False)
        found += pairs.polygons()
    return found.merged()


# REPORT

def note(text):
    print(f"ledrail.layout_rules: {text}", file=sys.stderr)


def show_markers(design, markers):
    for rule, region in markers.items():
        for polygon in list(region.each())[:SHOWN_MARKERS]:
            box = polygon.bbox()
            corners = ", ".join(f"{design.microns(value):.3f}" for value in (box.left, box.bottom, box.right, box.top))
            note(f"{rule} at ({corners}) um")
        if region.count() > SHOWN_MARKERS:
            note(f"{rule}: {region.count() - SHOWN_MARKERS} more")


def check(path, cell_name=None):
    """Violation counts of LU.b and the wide-metal spacing rules, keyed by figure name."""
    design = Design(path, cell_name)
    empty = design.empty_layers()
    if empty:
        note(f"no shapes on {', '.join(empty)}")
    figures = {}
    markers = {}
    latchup(design, figures, markers)
    for rule in WIDE_RULES:
        found = wide_space(design, rule)
        figures[rule.figure] = found.count()
        markers[rule.rule] = found
    return design, figures, markers


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python3 -m ledrail.layout_rules GDS [CELL]", file=sys.stderr)
        return 2
    try:
        design, figures, markers = check(*argv)
    except LedrailError as error:
        note(str(error))
        return 1
    show_markers(design, markers)
    for name, value in figures.items():
        text = f"{value:.3f}" if isinstance(value, float) else str(value)
        print(f"{name} = {text}")
    print(f"cpu_s = {time.process_time():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
