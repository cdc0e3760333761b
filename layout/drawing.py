# SG13G2 drawing primitives

import json
import math
import os
import re
from contextlib import contextmanager

import gdstk

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")
GRID = 0.005


# Read layers and rules from the kit
def kit_layers():
    text = open(os.path.join(TECH, "sg13g2.lyp")).read()
    pairs = re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+)/(\d+)</source>", text)
    return {name: (int(layer), int(datatype)) for name, layer, datatype in pairs}


LAYER = kit_layers()
RULE = json.load(open(os.path.join(TECH, "drc", "rule_decks", "sg13g2_tech_default.json")))["drc_rules"]
METAL = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUT = ["Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1"]

CONT = RULE["Cnt_a"]
CONT_PITCH = CONT + RULE["Cnt_b1"]
CONT_ACTIV = RULE["Cnt_c"]
CONT_GATE = RULE["Cnt_f"]
END_COLUMN = CONT_ACTIV + CONT + CONT_GATE
INNER_COLUMN = 2 * CONT_GATE + CONT
COLUMN = CONT + 2 * 0.05
BAR_GAP = 0.22
BAR = CONT + 2 * RULE["Cnt_d"]
VIA = RULE["V1_a"]
TOPVIA = RULE["TV1_a"]
WIRE = 0.22
PAD_LENGTH = 0.72

# The cell that every call draws into; each script draws one cell
cell = None


def begin(name):
    global cell
    cell = gdstk.Cell(name)
    print(f"layout: drawing {name}")
    return cell


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(name, x0, y0, x1, y1):
    layer, datatype = LAYER[name + ".drawing"]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer, datatype=datatype))


def wire(metal, x0, y0, x1, y1, width=WIRE):
    half = width / 2
    rect(METAL[metal], min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def label(text, metal, x, y):
    layer, datatype = LAYER[METAL[metal] + ".text"]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=datatype))


def pad(metal, x, y, along):
    if metal == 5:
        half = 0.35
        rect("Metal5", x - half, y - half, x + half, y + half)
        return
    width, length = (COLUMN, 0.4) if metal == 1 else (WIRE, PAD_LENGTH)
    dx, dy = (length / 2, width / 2) if along == "h" else (width / 2, length / 2)
    rect(METAL[metal], x - dx, y - dy, x + dx, y + dy)


# Stack vias from metal low to metal high; along gives each metal's pad direction (h or v), Metal1 first
def via(x, y, low, high, along="vvhvh"):
    for metal in range(low, high):
        size = TOPVIA if metal == 5 else VIA
        rect(CUT[metal], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for level in (metal, metal + 1):
            if level <= 5:
                pad(level, x, y, along[level - 1])


def contact_line(low, high, across, vertical):
    count = max(1, int((high - low - CONT) / CONT_PITCH + 1e-6) + 1)
    start = (low + high) / 2 - (count - 1) * CONT_PITCH / 2
    for index in range(count):
        along = start + index * CONT_PITCH
        x, y = (across, along) if vertical else (along, across)
        rect("Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)


def contact_row(x0, x1, y):
    contact_line(x0, x1, y, vertical=False)


def contact_column(x, y0, y1):
    contact_line(y0, y1, x, vertical=True)


# Width of a MOS with vertical fingers
def span(fingers, l):
    return 2 * END_COLUMN + fingers * l + (fingers - 1) * INNER_COLUMN


# Draw a MOS with vertical fingers and one gate bar; returns its column x and bar geometry
def mos(kind, x, top, w, l, fingers, bar="top"):
    bottom = top - w
    width = span(fingers, l)
    rect("Activ", x, bottom, x + width, top)
    if kind == "p":
        rect("pSD", x - RULE["pSD_c"], bottom - RULE["pSD_i"], x + width + RULE["pSD_c"], top + RULE["pSD_i"])

    columns, gates = [], []
    left = x
    for index in range(fingers + 1):
        center = left + (CONT_ACTIV + CONT / 2 if index == 0 else CONT_GATE + CONT / 2)
        columns.append(center)
        contact_column(center, bottom + CONT_ACTIV, top - CONT_ACTIV)
        rect("Metal1", center - COLUMN / 2, bottom, center + COLUMN / 2, top)
        left = center + CONT / 2 + CONT_GATE
        if index < fingers:
            gates.append((left, left + l))
            left += l

    bar_x0, bar_x1 = gates[0][0], gates[-1][1]
    if bar_x1 - bar_x0 < 0.46:
        middle = (bar_x0 + bar_x1) / 2
        bar_x0, bar_x1 = middle - 0.23, middle + 0.23
    sign = 1 if bar == "top" else -1
    edge = top if bar == "top" else bottom
    near, far = edge + sign * BAR_GAP, edge + sign * (BAR_GAP + BAR)
    for gate_x0, gate_x1 in gates:
        rect("GatPoly", gate_x0, edge - sign * (w + RULE["Gat_c"]), gate_x1, near)
    rect("GatPoly", bar_x0, near, bar_x1, far)
    bar_y = (near + far) / 2
    contact_row(bar_x0 + RULE["Cnt_d"], bar_x1 - RULE["Cnt_d"], bar_y)
    rect("Metal1", bar_x0 + 0.02, bar_y - 0.13, bar_x1 - 0.02, bar_y + 0.13)
    return {"columns": columns, "bar": (bar_x0 + 0.02, bar_x1 - 0.02, bar_y), "x": (x, x + width),
            "top": top, "bottom": bottom}


# Draw an rppd resistor with its body from (x, y) up; returns the head centres
def rppd(x, y, w, l):
    head = 0.43
    rect("GatPoly", x, y - head, x + w, y + l + head)
    rect("PolyRes", x, y, x + w, y + l)
    rect("SalBlock", x - RULE["Sal_c"], y, x + w + RULE["Sal_c"], y + l)
    implant = RULE["Rppd_b"]
    rect("pSD", x - implant, y - head - implant, x + w + implant, y + l + head + implant)
    rect("EXTBlock", x - implant, y - head - implant, x + w + implant, y + l + head + implant)
    rect("EXTBlock", x - RULE["Sal_c"], y, x + w + RULE["Sal_c"], y + l)
    spacing = RULE["Rppd_c"]
    for centre in (y - spacing - CONT / 2, y + l + spacing + CONT / 2):
        contact_row(x + RULE["Cnt_d"], x + w - RULE["Cnt_d"], centre)
        rect("Metal1", x + 0.02, centre - 0.15, x + w - 0.02, centre + 0.15)
    return x + w / 2, y - spacing - CONT / 2, y + l + spacing + CONT / 2


# Draw a square cap_cmim with its top plate on TopMetal1 and its own bottom plate
def cmim(x, y, size):
    cmim_rect(x, y, size, size)


# Draw a substrate (p) or well (n) tie strip
def tap(kind, x0, y0, x1, y1):
    rect("Activ", x0, y0, x1, y1)
    if kind == "p":
        grow = RULE["pSD_c1"] + 0.02
        rect("pSD", x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    rect("Metal1", x0, y0, x1, y1)
    if x1 - x0 > y1 - y0:
        contact_row(x0 + 0.1, x1 - 0.1, (y0 + y1) / 2)
    else:
        contact_column((x0 + x1) / 2, y0 + 0.1, y1 - 0.1)


# Tie every column and the bar of a dummy together
def short_dummy(device):
    x0, x1 = device["x"]
    bar_x0, bar_x1, bar_y = device["bar"]
    rect("Metal1", x0 + 0.04, bar_y - 0.13, x1 - 0.04, bar_y + 0.13)
    edge = device["top"] if bar_y > device["top"] else device["bottom"]
    for column in device["columns"]:
        wire(1, column, edge, column, bar_y, COLUMN)


# Draw into a scratch cell, then add its shapes to the block a quarter turn counter-clockwise and moved by (dx, dy);
# yields the same map for single points, such as labels drawn afterwards
@contextmanager
def turned(dx, dy):
    global cell
    block, cell = cell, gdstk.Cell("turned")
    yield lambda x, y: (dx - y, dy + x)
    scratch, cell = cell, block
    for polygon in scratch.polygons:
        block.add(polygon.rotate(math.pi / 2).translate(dx, dy))


# Draw an nMOS narrower than a contacted Activ, with square heads and the gate contacted above the channel
def narrow_channel(x, y, w, l):
    """(head, gate_x0, gate_x1, right) of a channel narrower than a contacted Activ, whose square
    heads are drawn centred at x and at right."""
    head = CONT + 2 * RULE["Cnt_c"]
    gate_x0 = x + head / 2 + RULE["Gat_d"]
    gate_x1 = gate_x0 + l
    right = gate_x1 + RULE["Gat_d"] + head / 2
    for centre in (x, right):
        rect("Activ", centre - head / 2, y - head / 2, centre + head / 2, y + head / 2)
        rect("Cont", centre - CONT / 2, y - CONT / 2, centre + CONT / 2, y + CONT / 2)
        rect("Metal1", centre - COLUMN / 2, y - 0.2, centre + COLUMN / 2, y + 0.2)
    rect("Activ", x, y - w / 2, right, y + w / 2)
    return head, gate_x0, gate_x1, right


def narrow_mos(x, y, w, l):
    head, gate_x0, gate_x1, right = narrow_channel(x, y, w, l)

    # Contact the gate on a bar above the heads, near the source end
    near = y + head / 2 + BAR_GAP
    rect("GatPoly", gate_x0, y - w / 2 - RULE["Gat_c"], gate_x1, near + BAR)
    bar_y = near + BAR / 2
    contact_row(gate_x1 - 1.0, gate_x1 - RULE["Cnt_d"], bar_y)
    rect("Metal1", gate_x1 - 1.02, bar_y - 0.13, gate_x1 - 0.02, bar_y + 0.13)
    return {"drain": x, "source": right, "bar_y": bar_y, "gate_x1": gate_x1}



# Draw a cap_cmim of width by height with its top plate on TopMetal1 and its own bottom plate
def cmim_rect(x, y, width, height):
    rect("MIM", x, y, x + width, y + height)
    margin = RULE["Mim_c"]
    rect("Metal5", x - margin, y - margin, x + width + margin, y + height + margin)

    # Inset the top plate and space the Vmim cuts as the kit's cmim PCell does
    inset = 0.47
    rect("TopMetal1", x + inset, y + inset, x + width - inset, y + height - inset)
    pitch = 2 * TOPVIA + 0.42
    starts = []
    for size, origin in ((width, x), (height, y)):
        count = int((size - 2 * (inset + TOPVIA) - TOPVIA) / pitch) + 1
        starts.append([origin + size / 2 + (index - (count - 1) / 2) * pitch for index in range(count)])
    for cx in starts[0]:
        for cy in starts[1]:
            rect("Vmim", cx - TOPVIA / 2, cy - TOPVIA / 2, cx + TOPVIA / 2, cy + TOPVIA / 2)


# Draw a short nMOS narrower than a contacted Activ, with square heads centred on y and a gate pad below them
def dogbone(x, y, w, l):
    head = CONT + 2 * RULE["Cnt_c"]
    gate_x0 = x + head + RULE["Gat_d"]
    gate_x1 = gate_x0 + l
    right = gate_x1 + RULE["Gat_d"]
    columns = []
    for left in (x, right):
        centre = left + head / 2
        columns.append(centre)
        rect("Activ", left, y - head / 2, left + head, y + head / 2)
        rect("Cont", centre - CONT / 2, y - CONT / 2, centre + CONT / 2, y + CONT / 2)
        rect("Metal1", centre - COLUMN / 2, y - 0.2, centre + COLUMN / 2, y + 0.2)
    rect("Activ", x, y - w / 2, right + head, y + w / 2)

    # Widen the gate into a contacted pad below the heads
    middle = (gate_x0 + gate_x1) / 2
    near = y - head / 2 - BAR_GAP
    far = near - BAR
    rect("GatPoly", gate_x0, near, gate_x1, y + w / 2 + RULE["Gat_c"])
    rect("GatPoly", middle - 0.23, far, middle + 0.23, near)
    bar_y = (near + far) / 2
    rect("Cont", middle - CONT / 2, bar_y - CONT / 2, middle + CONT / 2, bar_y + CONT / 2)
    rect("Metal1", middle - 0.21, bar_y - 0.13, middle + 0.21, bar_y + 0.13)
    return {"columns": columns, "bar": (middle - 0.21, middle + 0.21, bar_y), "x": (x, right + head),
            "top": y + head / 2, "bottom": y - head / 2}

# Draw a minimum-length MOS narrower than a contacted Activ, with square heads and its gate contacted on a pad above
# the channel; the pad's Metal1 reaches 0.2 um to each side
def short_mos(kind, x, y, w, l):
    head, gate_x0, gate_x1, right = narrow_channel(x, y, w, l)
    if kind == "p":
        rect("pSD", x - head / 2 - RULE["pSD_c"], y - head / 2 - RULE["pSD_i"], right + head / 2 + RULE["pSD_c"],
             y + head / 2 + RULE["pSD_i"])

    # Widen the gate into a contact pad above the heads
    gate_x = (gate_x0 + gate_x1) / 2
    near = y + head / 2 + BAR_GAP
    rect("GatPoly", gate_x0, y - w / 2 - RULE["Gat_c"], gate_x1, near)
    rect("GatPoly", gate_x - BAR / 2, near, gate_x + BAR / 2, near + BAR)
    pad_y = near + BAR / 2
    rect("Cont", gate_x - CONT / 2, pad_y - CONT / 2, gate_x + CONT / 2, pad_y + CONT / 2)
    rect("Metal1", gate_x - 0.2, pad_y - 0.13, gate_x + 0.2, pad_y + 0.13)
    return {"drain": x, "source": right, "gate": (gate_x, pad_y)}


# Write the cell to its own GDS and print its size
# Draw a substrate tie ring from the origin to right and top, labelled VSS at its bottom
def tie_ring(right, top):
    print("layout: substrate tie ring")
    tap("p", 0, 0, right + 0.36, 0.36)
    tap("p", 0, top, right + 0.36, top + 0.36)
    tap("p", 0, 0.36, 0.36, top)
    tap("p", right, 0.36, right + 0.36, top)
    label("VSS", 1, right / 2, 0.18)


def write(path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library = gdstk.Library("kevco", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"layout: wrote {path}, {x1 - x0:.1f} um x {y1 - y0:.1f} um")
