import os

import pya

# DEVICE SIZES
# Total width in um and number of fingers, all at the minimum length
DRIVER = {"pre_p": (2.5, 1), "pre_n": (1.0, 1), "out_p": (12.0, 4), "out_n": (4.0, 2)}
TRIPLER = {"switch_n": (8.0, 2), "switch_p": (8.0, 2), "bypass_n": (2.0, 1)}
LENGTH = 0.13
CAP_SIDE = 54.785  # 4.5 pF unit, two make one 9 pF flying capacitor

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
          "NWell": (31, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# Size, space and margin kept inside the box. Via arrays past three by three need 0.29 in one direction.
CUTS = {"Cont": (0.16, 0.18, 0.07), "Via1": (0.19, 0.29, 0.05), "Via2": (0.19, 0.29, 0.05),
        "Via3": (0.19, 0.29, 0.05), "Via4": (0.19, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.42),
        "TopVia2": (0.9, 1.06, 0.5)}
STACK_CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# FLOORPLAN
# Caps in two rows of four, with the devices and the flying-node tracks in the strip between
PLATE = CAP_SIDE + 1.2  # Metal5 bottom plate, 0.6 beyond the MIM
PITCH = 57.0
WIDTH = 3 * PITCH + PLATE
TOP_ROW = [("C0", "BC0"), ("D0", "BD0"), ("C1", "BC1"), ("D1", "BD1")]
BOTTOM_ROW = [("D1", "BD1"), ("C1", "BC1"), ("D0", "BD0"), ("C0", "BC0")]
# One TopMetal1 track a capacitor over a wider Metal4 track for its bottom plate, which takes
# the top track's fringe field instead of the substrate. The two long tracks lie at the edges.
TRACKS = {"C0": 57.0, "D0": 60.7, "C1": 64.4, "D1": 68.1}
TRACK_WIDTH = 2.0
SHIELD = 0.4
GAP = 0.8  # N active to P active, holding the gate bar
N_MAX = max(w / n for w, n in [DRIVER["pre_n"], DRIVER["out_n"], TRIPLER["switch_n"], TRIPLER["bypass_n"]])
P_MAX = max(w / n for w, n in [DRIVER["pre_p"], DRIVER["out_p"], TRIPLER["switch_p"]])
YB = 65.2  # device band, over the two upper tracks
YG = YB + 1.7 + N_MAX  # N active tops, gate bars above
P_TOP = YG + GAP + P_MAX
Y_STACK = max(YG + 0.9, YB + 6.55)
Y_CAPS = P_TOP + 2.9
RAILS = {"V2": (1.05, 1.65), "VDRV": (1.95, 3.15), "VDD": (3.45, 3.95), "OUT": (4.25, 4.85),
         "IN_A": (5.15, 5.55), "IN_B": (5.85, 6.25)}  # Metal3, above YB

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("core")


def snap(value):
    return round(value * 200) / 200


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def cuts(name, x1, y1, x2, y2, mx=None, my=None):
    size, space, margin = CUTS[name]
    mx, my = margin if mx is None else mx, margin if my is None else my
    room_x, room_y = x2 - x1 - 2 * mx, y2 - y1 - 2 * my
    nx, ny = int((room_x + space) / (size + space) + 1e-6), int((room_y + space) / (size + space) + 1e-6)
    if nx < 1 or ny < 1:
        raise ValueError(f"no room for {name} in {x1}, {y1}, {x2}, {y2}")
    x0 = snap(x1 + mx + (room_x - nx * size - (nx - 1) * space) / 2)
    y0 = snap(y1 + my + (room_y - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            rect(name, x, y, x + size, y + size)


def stack(low, high, x1, y1, x2, y2):
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        rect(METALS[level], x1, y1, x2, y2)
    for level in range(first, last):
        cuts(STACK_CUTS[level], x1, y1, x2, y2)


def tap(kind, x1, y1, x2, y2, contacts=None):
    rect("Activ", x1, y1, x2, y2)
    if kind == "p":
        rect("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    cuts("Cont", x1, *(contacts or (y1, x2, y2)))


def active_width(fingers):
    return 0.30 + (LENGTH + 0.38) * fingers


def mos(kind, width, fingers, xc, bottom):
    params = {"w": f"{width:g}u", "l": f"{LENGTH:g}u", "ng": str(fingers)}
    cell = layout.create_cell(kind, "SG13_dev", params)
    active = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).bbox().to_dtype(layout.dbu)
    if abs(active.width() - active_width(fingers)) > 1e-3:
        raise ValueError(f"{kind} {params} is {active.width()} um wide, not {active_width(fingers)}")
    x0 = snap(xc - active.width() / 2)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x0, bottom)))
    pitch = LENGTH + 0.38
    strips = [x0 + 0.15 + k * pitch for k in range(fingers + 1)]
    gates = [x0 + 0.34 + k * pitch for k in range(fingers)]
    return {"x0": x0, "x1": x0 + active.width(), "y0": bottom, "y1": bottom + active.height(),
            "strips": strips, "gates": gates}


def drains(device):
    # Odd strips widened and stitched to Metal2 along their length
    for x in device["strips"][1::2]:
        rect("Metal1", x - 0.105, device["y0"], x + 0.105, device["y1"])
        rect("Metal2", x - 0.105, device["y0"], x + 0.105, device["y1"])
        cuts("Via1", x - 0.105, device["y0"], x + 0.105, device["y1"], mx=0.01)


def sources(device, y_to):
    for x in device["strips"][0::2]:
        rect("Metal1", x - 0.08, min(device["y0"], y_to), x + 0.08, max(device["y1"], y_to))


# NMOS below the gate bar, PMOS above, drains on a Metal2 strap
def stage(xc, n_size, p_size, pad_side, n_to, p_to):
    n = mos("nmos", *n_size, xc, YG - n_size[0] / n_size[1])
    p = mos("pmos", *p_size, xc, YG + GAP)
    for device, y_to in ((n, n_to), (p, p_to)):
        drains(device)
        sources(device, y_to)
    drain_x = n["strips"][1::2] + p["strips"][1::2]
    rect("Metal2", min(drain_x) - 0.2, YG - 0.3, max(drain_x) + 0.2, YG)
    rect("Metal2", min(drain_x) - 0.2, YG + GAP, max(drain_x) + 0.2, YG + GAP + 0.3)
    strap = n["strips"][1]
    rect("Metal2", strap - 0.2, YG - 0.3, strap + 0.2, YG + GAP + 0.3)
    left, right = min(n["gates"] + p["gates"]), max(n["gates"] + p["gates"]) + LENGTH
    contact = left - 0.40 if pad_side == "left" else right + 0.24
    rect("GatPoly", min(left, contact - 0.07), YG + 0.18, max(right, contact + 0.23), YG + GAP - 0.18)
    rect("Cont", contact, YG + 0.32, contact + 0.16, YG + 0.48)
    rect("Metal1", contact - 0.10, YG + 0.27, contact + 0.26, YG + 0.53)
    return {"n": n, "p": p, "strap": strap, "pad": contact + 0.08, "right": max(n["x1"], p["x1"]),
            "left": min(n["x0"], p["x0"])}


def via1(x, y, wide=0.4):
    rect("Metal2", x - wide / 2, y - 0.15, x + wide / 2, y + 0.15)
    rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(x, y, wide=0.4, below=0.15):
    rect("Metal2", x - wide / 2, y - below, x + wide / 2, y + 0.15)
    rect("Metal3", x - wide / 2, y - 0.15, x + wide / 2, y + 0.15)
    rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def rail(name):
    low, high = RAILS[name]
    return YB + low, YB + high


def strap_to_rail(x, name, y_from, wide=0.5):
    low, high = rail(name)
    rect("Metal2", x - wide / 2, min(low, y_from), x + wide / 2, max(high, y_from))
    cuts("Via2", x - wide / 2, low, x + wide / 2, high)


def strap_to_row(x, wide):
    cuts("Via1", x - wide / 2, P_TOP + 0.3, x + wide / 2, P_TOP + 1.0)


def well(x1, x2, net_strap_x=None):
    rect("NWell", x1 - 0.31, YG + GAP - 0.31, x2 + 0.31, P_TOP + 1.15)
    tap("n", x1, P_TOP + 0.4, x2, P_TOP + 0.9)
    rect("Metal1", min(x1, net_strap_x), P_TOP + 0.3, max(x2, net_strap_x), P_TOP + 1.0)


def driver_places(x0):
    pre_half = active_width(max(DRIVER["pre_n"][1], DRIVER["pre_p"][1])) / 2
    pre = snap(x0 + 1.9 + pre_half)
    pre_well = pre + active_width(DRIVER["pre_p"][1]) / 2 + 0.31
    out_half = active_width(max(DRIVER["out_n"][1], DRIVER["out_p"][1])) / 2
    out = snap(pre_well + 2.0 + 0.31 + out_half)  # 2.0 um of p-well between the VDD and VDRV wells, NW.b1 asks 1.8
    return pre, out, snap(pre_well + 1.0), snap(out + out_half + 1.1)


DRIVER_WIDTH = driver_places(0.0)[3] + 0.5


def driver(x0, input_rail):
    pre_x, out_x, vdrv, stack_x = driver_places(x0)
    pre = stage(pre_x, DRIVER["pre_n"], DRIVER["pre_p"], "left", YB + 1.0, P_TOP + 0.3)
    out = stage(out_x, DRIVER["out_n"], DRIVER["out_p"], "left", YB + 1.0, P_TOP + 0.3)

    # Supplies and input
    well(pre["p"]["x0"], pre["p"]["x1"], x0)
    strap_to_rail(x0 + 0.25, "VDD", P_TOP + 1.0)
    strap_to_row(x0 + 0.25, 0.5)
    well(out["p"]["x0"], out["p"]["x1"], vdrv - 0.3)
    strap_to_rail(vdrv, "VDRV", P_TOP + 1.0, wide=0.6)
    strap_to_row(vdrv, 0.6)
    strap_to_rail(x0 + 1.1, input_rail, YG + 0.4, wide=0.4)
    rect("Metal1", x0 + 0.85, YG + 0.27, pre["pad"], YG + 0.53)
    via1(x0 + 1.1, YG + 0.4)

    # Predriver output to the output stage's gate
    via1(pre["strap"], YG + 0.4)
    rect("Metal1", pre["strap"] - 0.145, YG + 0.27, out["pad"] + 0.15, YG + 0.53)

    # Output to the bottom-plate stack
    rect("Metal2", out["strap"], YG + GAP, stack_x + 0.5, YG + GAP + 0.3)
    stack("Metal2", "Metal5", stack_x - 0.5, Y_STACK, stack_x + 0.5, Y_STACK + 1.0)
    return stack_x


def tripler_places(x0):
    switch = active_width(max(TRIPLER["switch_n"][1], TRIPLER["switch_p"][1]))
    bypass = active_width(TRIPLER["bypass_n"][1])
    d_side = snap(x0 + 3.94 + switch / 2)
    c_side = snap(d_side + switch + 0.7)
    bypass_x = snap(c_side + switch / 2 + 0.665 + bypass / 2)  # gate bar clear of the C side's pad
    out_x = snap(bypass_x + bypass / 2 + 0.6)
    return d_side, c_side, bypass_x, out_x, out_x + 1.5


TRIPLER_WIDTH = tripler_places(0.0)[4]


def tripler(x0):
    d_x, c_x, bypass_x, out_x, ring_x = tripler_places(x0)
    d_side = stage(d_x, TRIPLER["switch_n"], TRIPLER["switch_p"], "left", YB + 1.26, P_TOP + 0.3)
    c_side = stage(c_x, TRIPLER["switch_n"], TRIPLER["switch_p"], "right", YB + 1.26, P_TOP + 0.3)
    bypass = mos("nmos", *TRIPLER["bypass_n"], bypass_x, YG - TRIPLER["bypass_n"][0] / TRIPLER["bypass_n"][1])
    c_stack, d_stack = x0 + 2.4, c_side["strap"] + 1.4

    # Substrate ring
    for x in (x0, ring_x - 0.6):
        tap("p", x, YB + 0.2, x + 0.6, P_TOP + 2.0, contacts=(YB + 1.1, x + 0.6, P_TOP + 1.1))
        rect("Metal1", x, YB, x + 0.6, P_TOP + 2.3)

    # Sources on V2 below, OUT well above
    well(d_side["p"]["x0"], c_side["p"]["x1"], out_x + 0.25)
    strap_to_rail(out_x, "OUT", P_TOP + 1.0)
    strap_to_row(out_x, 0.5)
    rect("Metal1", d_side["n"]["strips"][0] - 0.2, YB + 1.26, bypass["strips"][0] + 0.2, YB + 1.52)
    for x in d_side["n"]["strips"][0::2] + c_side["n"]["strips"][0::2]:
        via1(x, YB + 1.39, wide=0.3)
        via2(x, YB + 1.39, wide=0.3, below=0.35)

    # Bypass, gate and drain on V2, source on OUT
    sources(bypass, YB + 1.26)
    drains(bypass)
    out_low, out_high = rail("OUT")
    cuts("Via2", bypass["strips"][1] - 0.105, out_low, bypass["strips"][1] + 0.105, out_high, mx=0.01)
    gate = bypass["gates"][0]
    rect("GatPoly", gate - 0.47, YG + 0.18, gate + LENGTH, YG + GAP - 0.18)
    rect("Cont", gate - 0.40, YG + 0.32, gate - 0.24, YG + 0.48)
    rect("Metal1", gate - 0.47, YG + 0.27, gate - 0.17, YG + 0.53)
    rect("Metal1", bypass["strips"][0] - 0.08, YG, bypass["strips"][0] + 0.08, YG + 0.53)

    # C and D to their stacks on Metal3, D below C
    for side, low, high, end in ((c_side, YG + 2.0, YG + 2.8, c_stack - 1.0), (d_side, YG + 1.15, YG + 1.75, d_stack)):
        x = side["strap"]
        rect("Metal2", x - 0.2, YG, x + 0.2, high)
        rect("Metal2", x - 0.4, low, x + 0.4, high)
        rect("Metal3", min(x - 0.4, end), low, max(x + 0.15, end), high)
        cuts("Via2", x - 0.4, low, x + 0.15, high)
    stack("Metal3", "TopMetal2", c_stack - 1.0, Y_STACK, c_stack + 1.0, Y_STACK + 2.0)
    stack("Metal3", "TopMetal2", d_stack - 1.0, Y_STACK, d_stack + 1.0, Y_STACK + 2.0)

    # Cross-coupled gates, C on Metal1 and D dropping from its Metal3 wire
    via1(c_side["strap"], YG + 0.4)
    rect("Metal1", d_side["pad"] - 0.18, YG + 0.27, c_side["strap"] + 0.145, YG + 0.53)
    rect("Metal2", c_side["pad"] - 0.1, YG + 0.25, c_side["pad"] + 0.1, YG + 1.7)
    rect("Via1", c_side["pad"] - 0.095, YG + 0.305, c_side["pad"] + 0.095, YG + 0.495)
    rect("Via2", c_side["pad"] - 0.095, YG + 1.355, c_side["pad"] + 0.095, YG + 1.545)
    return c_stack, d_stack


# Plate to track, Metal5 for a bottom plate, TopMetal2 for a top plate
def vertical(x, net_y, row, metal):
    half = 1.0 if metal == "Metal5" else 1.2
    if row == "top":
        plate_y, far_y = Y_CAPS, Y_CAPS + 4.9
    else:
        plate_y, far_y = PLATE, PLATE - 4.9
    rect(metal, x - half, net_y, x + half, far_y if metal == "TopMetal2" else plate_y)
    rect(metal, x - half, net_y, x + half, net_y + TRACK_WIDTH)
    if metal == "TopMetal2":
        inner = (far_y, plate_y + 0.9) if row == "top" else (far_y, plate_y - 0.9)
        cuts("TopVia2", x - half, min(inner), x + half, max(inner))
        cuts("TopVia2", x - half, net_y, x + half, net_y + TRACK_WIDTH)
    else:
        cuts("Via4", x - half, net_y, x + half, net_y + TRACK_WIDTH)
    return x - half, x + half


# CAPACITOR ARRAY
for column in range(4):
    for y in (0.0, Y_CAPS):
        cap = layout.create_cell("cmim", "SG13_dev", {"w": f"{CAP_SIDE:g}u", "l": f"{CAP_SIDE:g}u"})
        top.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(column * PITCH + 0.6, y + 0.6)))

# SUBSTRATE ROWS
tap("p", 0.3, YB + 0.2, WIDTH - 0.3, YB + 0.8)
rect("Metal1", 0.0, YB, WIDTH, YB + 1.0)
tap("p", 0.3, P_TOP + 1.4, WIDTH - 0.3, P_TOP + 2.0)
rect("Metal1", 0.0, P_TOP + 1.3, WIDTH, P_TOP + 2.3)

# SUPPLY RAILS
for name in ("V2", "VDRV", "VDD", "OUT"):
    low, high = rail(name)
    rect("Metal3", 0.0, low, WIDTH, high)

# SLICES
spans, stacks = {}, []
for slice_index, centre in enumerate((PITCH - 0.5, 3 * PITCH - 0.5)):
    x0 = snap(centre - TRIPLER_WIDTH / 2)
    c_stack, d_stack = tripler(x0)
    stacks += [c_stack, d_stack]
    c_net, d_net = ("C0", "D0") if slice_index == 0 else ("C1", "D1")
    spans.setdefault(c_net, []).append(vertical(c_stack, TRACKS[c_net], "top", "TopMetal2"))
    spans.setdefault(d_net, []).append(vertical(d_stack, TRACKS[d_net], "top", "TopMetal2"))
    left_x, right_x = x0 - 1.5 - DRIVER_WIDTH, x0 + TRIPLER_WIDTH + 1.5
    for driver_x0, (net, plate) in ((left_x, TOP_ROW[2 * slice_index]), (right_x, TOP_ROW[2 * slice_index + 1])):
        input_rail = "IN_A" if net.startswith("C") else "IN_B"
        plate_x = driver(driver_x0, input_rail)
        stacks.append(plate_x)
        spans.setdefault(plate, []).append(vertical(plate_x, TRACKS[net], "top", "Metal5"))
        low, high = rail(input_rail)
        port = {"C0": "P1_0", "D0": "P2_0", "C1": "P1_1", "D1": "P2_1"}[net]
        x_from, x_to = (0.0, driver_x0 + 1.35) if slice_index == 0 else (driver_x0 + 0.85, WIDTH)
        rect("Metal3", x_from, low, x_to, high)
        label = (0.5 if slice_index == 0 else WIDTH - 0.5, (low + high) / 2)
        top.shapes(layout.layer(30, 25)).insert(pya.DText(port, pya.DTrans(*label)))

# BOTTOM ROW DROPS
c0_top, d0_top, c1_top, d1_top, bc0_top = stacks[0], stacks[1], stacks[4], stacks[5], stacks[2]
BOTTOM_DROPS = {"D1": c0_top - 5.0, "C1": 109.0, "D0": 117.5, "C0": d1_top + 5.0}
BOTTOM_PLATE_DROPS = {"BD1": bc0_top - 4.0, "BC1": 109.0, "BD0": 117.5, "BC0": d1_top + 5.0}
for (net, plate) in BOTTOM_ROW:
    spans[net].append(vertical(BOTTOM_DROPS[net], TRACKS[net], "bottom", "TopMetal2"))
    spans[plate].append(vertical(BOTTOM_PLATE_DROPS[plate], TRACKS[net], "bottom", "Metal5"))

# TRACKS
for net, y in TRACKS.items():
    for name, metal in ((net, "TopMetal1"), ("B" + net, "Metal4")):
        edges = [x for span in spans[name] for x in span]
        margin = SHIELD if metal == "Metal4" else 0.0
        rect(metal, min(edges), y - margin, max(edges), y + TRACK_WIDTH + margin)

# PORT LABELS
labels = [("VSS", 8, 0.5, YB + 0.5), ("V2", 30, 0.5, sum(rail("V2")) / 2), ("VDRV", 30, 0.5, sum(rail("VDRV")) / 2),
          ("VDD", 30, 0.5, sum(rail("VDD")) / 2), ("OUT", 30, 0.5, sum(rail("OUT")) / 2)]
for text, number, x, y in labels:
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, pya.DTrans(x, y)))

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/core.gds")
box = top.dbbox()
print(f"core {box.width():.3f} x {box.height():.3f} um, {box.width() * box.height() / 1e6:.5f} mm2")
