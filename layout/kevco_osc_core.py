# KEVCO oscillator core layout

import sys

from drawing import begin, cmim, COLUMN, label, mos, rect, rppd, RULE, short_dummy, tap, via, wire, write

# Floor plan
ORIGIN = 23.0
SLOT = 9.6
SOURCE_TOP, CASCODE_TOP, CASCODE_SHIFT = 7.2, 21.3, 2.0
CHANNEL_A = ["VDD", "t1", "t2", "t3", "t4", "t5", "t3m", "nc", "x1m", "x3m", "s1", "s2", "s3", "s4", "s5"]
CHANNEL_B = ["PB", "NB", "c1", "c2", "c3", "c4", "c5"]
TRACK_A = {net: 7.75 + 0.5 * index for index, net in enumerate(CHANNEL_A)}
TRACK_B = {net: 22.35 + 0.5 * index for index, net in enumerate(CHANNEL_B)}
WELL_TAP = 25.9
STRIP_Y = 26.65
DEVICE_TOP = 28.0
TAP_B = 28.75
SINK_BOTTOM = 29.9
TAP_C = 34.3
RING = {"R0": 35.2, "R1": 35.7, "R2": 36.2, "EN": 36.7}
PLATE_TOP = 37.3
ISLAND = 38.6
STAGE_PITCH = 31.0
CAP = 26.4
DEGENERATION_X, DEGENERATION_PITCH, DEGENERATION_TOP = 4.2, 2.6, 6.5
DEGENERATION_W, DEGENERATION_L = 4.3, 1.0
DEGENERATION_WELL, DEGENERATION_RAIL = 3.4, 3.6
ARRAY = ["P5", "P4", "P3", "P2", "P1", "M3", "M1", "M1", "M3", "P1", "P2", "P3", "P4", "P5"]

spans = {}


def reach(net, x):
    spans.setdefault(net, []).append(x)


def slot(index):
    return ORIGIN + SLOT * index


def nets_of(device):
    if device == "M1":
        return "VDD", "x1m", "PB"
    if device == "M3":
        return "t3m", "x3m", "NB"
    stage = device[1]
    return "t" + stage, "s" + stage, "c" + stage


def stub_to_track(column, edge, net):
    y = TRACK_A[net]
    wire(1, column, edge, column, y, COLUMN)
    via(column, y, 1, 2, "vh")
    reach(net, column)


def draw_array():
    print("layout: mirror array, 14 matched units and 2 dummies")
    source_bars, cascode_bars, stubs = [], [], []
    for index in range(17):
        x = slot(index)
        if index in (0, 16):
            lower = mos("p", x, SOURCE_TOP, 6, 4, 2, bar="bottom")
            upper = mos("p", x + CASCODE_SHIFT, CASCODE_TOP, 6, 2, 2, bar="top")
            short_dummy(lower)
            short_dummy(upper)
            stub_to_track(lower["columns"][0], SOURCE_TOP, "VDD")
            stub_to_track(upper["columns"][0], CASCODE_TOP - 6, "VDD")
            continue
        if index == 15:
            lower = mos("p", x, SOURCE_TOP, 6, 4, 1, bar="bottom")
            upper = mos("p", x + CASCODE_SHIFT, CASCODE_TOP, 1, 4, 1, bar="top")
            stub_to_track(lower["columns"][0], SOURCE_TOP, "VDD")
            stub_to_track(lower["columns"][1], SOURCE_TOP, "nc")
            stub_to_track(upper["columns"][0], CASCODE_TOP - 1, "VDD")
            diode = upper["columns"][1]
            wire(1, diode, CASCODE_TOP, diode, upper["bar"][2], COLUMN)
            source_bars.append(lower["bar"])
            cascode_bars.append((upper["bar"][0], diode + COLUMN / 2, upper["bar"][2]))
            continue
        source, drain, output = nets_of(ARRAY[index - 1])
        lower = mos("p", x, SOURCE_TOP, 6, 4, 2, bar="bottom")
        upper = mos("p", x + CASCODE_SHIFT, CASCODE_TOP, 6, 2, 2, bar="top")
        left, middle, right = lower["columns"]
        stub_to_track(left, SOURCE_TOP, source)
        stub_to_track(right, SOURCE_TOP, source)
        stub_to_track(middle, SOURCE_TOP, drain)
        left, middle, right = upper["columns"]
        stub_to_track(left, CASCODE_TOP - 6, drain)
        stub_to_track(right, CASCODE_TOP - 6, drain)
        via(middle, CASCODE_TOP - 0.3, 1, 2, "vv")
        wire(2, middle, CASCODE_TOP - 0.3, middle, TRACK_B[output])
        via(middle, TRACK_B[output], 2, 3)
        reach(output, middle)
        stubs.append(middle)
        source_bars.append(lower["bar"])
        cascode_bars.append(upper["bar"])

    # Join the implant and the gate bars of each row
    for top, w in ((SOURCE_TOP, 6), (CASCODE_TOP, 6)):
        rect("pSD", slot(0) - RULE["pSD_c"], top - w - RULE["pSD_i"], slot(16) + 9.06 + RULE["pSD_c"], top + RULE["pSD_i"])
    for bars in (source_bars, cascode_bars):
        y = bars[0][2]
        rect("Metal1", bars[0][0], y - 0.13, bars[-1][1], y + 0.13)

    # Take PC out on Metal3 from the diode at the end of the row
    pc_x = cascode_bars[-1][1] - COLUMN / 2
    via(pc_x, cascode_bars[-1][2], 1, 3, "hhh")
    return source_bars[0][2], pc_x, cascode_bars[-1][2], stubs


def draw_well(right):
    print("layout: n-well and its tie ring")
    left = ORIGIN - 1.0
    rect("NWell", left - 0.24, -0.24, right + 0.24, WELL_TAP + 0.6)
    tap("n", left, 0, right, 0.36)
    tap("n", left, WELL_TAP, right, WELL_TAP + 0.36)
    tap("n", left, 0.36, left + 0.36, WELL_TAP)
    tap("n", right - 0.36, 0.36, right, WELL_TAP)
    for x in (left + 0.18, right - 0.18):
        via(x, TRACK_A["VDD"], 1, 2, "vh")
        reach("VDD", x)
    label("VDD", 1, ORIGIN + 4, 0.18)
    return left + 0.18


def draw_degeneration(well_x):
    print("layout: six triode pMOS degeneration devices, and the input resistor")

    # Run a substrate tie up to the stage rows, and cap it beside the input resistor
    rect("Metal1", 0, -5.0, 0.36, TAP_C + 0.36)
    tap("p", 0, -5.0, 0.36, 7.86)
    tap("p", 0.36, 7.5, 2.6, 7.86)

    # Place the input resistor between PB and IIN
    centre, bottom, top = rppd(1.5, 4.4, 0.5, 2)
    via(centre, top, 1, 3, "hhv")
    wire(3, centre, top, centre, TRACK_B["PB"])
    reach("PB", centre)
    via(centre, bottom, 1, 2, "hh")
    wire(2, centre, bottom, -0.6, bottom)
    label("IIN", 2, -0.4, bottom)

    # Widen the array's n-well to the left, with a tie strip joined to its left tie
    rect("NWell", DEGENERATION_WELL, -5.24, ORIGIN - 1.0, DEGENERATION_TOP + 0.7)
    tap("n", DEGENERATION_WELL + 0.5, -4.6, ORIGIN - 1.4, -4.24)
    rect("Metal1", ORIGIN - 1.6, -4.6, ORIGIN - 0.64, -4.24)
    rect("Metal1", ORIGIN - 1.0, -4.6, ORIGIN - 0.64, 0.36)

    # Draw each device with its source on a VDD rail, its drain up to its track and its gate at VSS
    bars, sources = [], []
    for index, net in enumerate(("t1", "t2", "t3", "t4", "t5", "t3m")):
        device = mos("p", DEGENERATION_X + DEGENERATION_PITCH * index, DEGENERATION_TOP, DEGENERATION_W, DEGENERATION_L, 1,
                     bar="bottom")
        source, drain = device["columns"]
        via(source, DEGENERATION_RAIL, 1, 2, "vh")
        via(drain, DEGENERATION_TOP - 0.3, 1, 3, "vhv")
        wire(3, drain, DEGENERATION_TOP - 0.3, drain, TRACK_A[net])
        via(drain, TRACK_A[net], 2, 3, "xhv")
        reach(net, drain)
        bars.append(device["bar"])
        sources.append(source)
    wire(2, sources[0], DEGENERATION_RAIL, well_x, DEGENERATION_RAIL)
    via(well_x, DEGENERATION_RAIL, 1, 2, "vv")
    bar_y = bars[0][2]
    rect("Metal1", 0.36, bar_y - 0.13, bars[-1][1], bar_y + 0.13)


# Draw a pMOS and nMOS side by side with a common gate bar and a drain strip below
def inverter(x, pmos, nmos, gap=1.5):
    p = mos("p", x, DEVICE_TOP, *pmos)
    n_x = p["x"][1] + gap
    n = mos("n", n_x, DEVICE_TOP, *nmos)
    rect("NWell", x - 0.31, WELL_TAP + 0.4, p["x"][1] + 0.31, DEVICE_TOP + 0.31)
    p_drain, n_drains = p["columns"][1], n["columns"][0::2]
    for column, device in [(p_drain, p)] + [(drain, n) for drain in n_drains]:
        wire(1, column, device["bottom"], column, STRIP_Y, COLUMN)
    rect("Metal1", p_drain - 0.13, STRIP_Y - 0.13, n_drains[-1] + 0.13, STRIP_Y + 0.13)

    # Join the outer sources of a two-finger pMOS on Metal2, above the drain strip
    if len(p["columns"]) == 3:
        first, _, last = p["columns"]
        for column in (first, last):
            via(column, DEVICE_TOP - 0.5, 1, 2, "vv")
        wire(2, first, DEVICE_TOP - 0.5, last, DEVICE_TOP - 0.5)
    bar_y = p["bar"][2]
    rect("Metal1", p["bar"][0], bar_y - 0.13, n["bar"][1], bar_y + 0.13)
    output, gate = p["x"][1] + 0.45, n_x - 0.45
    via(output, STRIP_Y, 1, 2, "hv")
    via(gate, bar_y, 1, 2, "hv")
    return {"p": p, "n": n, "output": output, "gate": gate, "bar_y": bar_y,
            "p_source": p["columns"][0], "n_source": n["columns"][1]}


# Tie an inverter's sources to the rails
def rails(cell):
    source, bottom = cell["p_source"], cell["p"]["bottom"]
    wire(1, source, bottom, source, WELL_TAP + 0.18, COLUMN)
    source, n = cell["n_source"], cell["n"]
    middle = (n["top"] + n["bottom"]) / 2
    via(source, middle, 1, 2, "vv")
    wire(2, source, middle, source, TAP_B + 0.18)
    via(source, TAP_B + 0.18, 1, 2, "hv")


# Draw a sink nMOS with its gate bar below and its source tied up to the top row of ties
def sink(x, w):
    device = mos("n", x, SINK_BOTTOM + w, w, 4, 1, bar="bottom")
    source = device["columns"][0]
    wire(1, source, SINK_BOTTOM + w, source, TAP_C + 0.18, COLUMN)
    return device


def draw_stages(stubs):
    print("layout: five ring stages, their sinks and caps")
    stages, drains = [], []
    for stage in range(1, 6):
        base = ORIGIN + STAGE_PITCH * (stage - 1)
        x = base + 12.0 + (1.31 if stage == 1 else 0)
        # Keep the stage's source riser clear of the cascode drain stubs in channel B
        while any(abs(x + 0.15 - stub) < 0.6 for stub in stubs):
            x += 0.1
        cell = inverter(x, (1, 0.5, 2), (1, 0.5, 2))
        cell["base"] = base

        # Bring the cascode output up to the pMOS source
        source, track = cell["p_source"], "c%d" % stage
        via(source, DEVICE_TOP - 0.5, 1, 2, "vv")
        wire(2, source, TRACK_B[track], source, DEVICE_TOP - 0.5)
        via(source, TRACK_B[track], 2, 3, "xvh")
        reach(track, source)
        drain = cell["n_source"]

        # Stage 1 holds its node high and opens its sink while EN is low
        if stage == 1:
            hold = mos("p", x - 1.31, DEVICE_TOP, 0.5, 0.13, 1)
            rect("NWell", x - 1.62, WELL_TAP + 0.4, x, DEVICE_TOP + 0.31)
            rect("pSD", x - 1.31, DEVICE_TOP - 1 - RULE["pSD_i"], x, DEVICE_TOP + RULE["pSD_i"])
            hold_source, hold_drain = hold["columns"]
            wire(1, hold_source, hold["bottom"], hold_source, WELL_TAP + 0.18, COLUMN)
            wire(1, hold_drain, hold["bottom"], hold_drain, STRIP_Y, COLUMN)
            rect("Metal1", hold_drain - 0.13, STRIP_Y - 0.13, cell["p"]["columns"][1], STRIP_Y + 0.13)
            enable_x = cell["n"]["x"][1] + 0.6
            enable = mos("n", enable_x, DEVICE_TOP, 1, 0.13, 1)
            first, drain = enable["columns"]

            # Link the switch source to the enable device on Metal2, over the switch's outer drain
            for column in (cell["n_source"], first):
                via(column, DEVICE_TOP - 0.5, 1, 2, "vv")
            wire(2, cell["n_source"], DEVICE_TOP - 0.5, first, DEVICE_TOP - 0.5)
            bar_x0, bar_x1, bar_y = enable["bar"]
            rect("Metal1", bar_x0, bar_y - 0.13, enable_x + 1.3, bar_y + 0.13)
            for enable_via in (hold["bar"][0] + 0.21, enable_x + 1.15):
                via(enable_via, bar_y, 1, 2, "hv")
                wire(2, enable_via, bar_y, enable_via, RING["EN"])
                via(enable_via, RING["EN"], 2, 3, "xvh")
            wire(3, -0.6, RING["EN"], enable_x + 1.15, RING["EN"])
            label("EN", 3, -0.4, RING["EN"])

        # Place the sink above its switch
        via(drain, DEVICE_TOP - 0.5, 1, 2, "vv")
        device = sink(drain - 4.53, 4)
        via(drain, SINK_BOTTOM + 2, 1, 2, "vv")
        wire(2, drain, DEVICE_TOP - 0.5, drain, SINK_BOTTOM + 2)
        drains.append(device)
        stages.append(cell)
        cmim(base + 1.0, PLATE_TOP - RULE["Mim_c"] - CAP, CAP)
    return stages, drains


# Draw the ring's node wiring and take each node up to its cap
def draw_ring_wiring(stages, restorer_gate):
    print("layout: ring nodes and cap top plates")
    # Link each output to the next gate on one of three Metal3 tracks; OUT also feeds the restorer
    links = [("R0", 0, 1), ("R1", 1, 2), ("R0", 2, 3), ("R1", 3, 4), ("R2", 4, 0)]
    for track, source, target in links:
        y = RING[track]
        ends = [stages[source]["output"], stages[target]["gate"]] + ([restorer_gate] if source == 3 else [])
        wire(3, min(ends), y, max(ends), y)
        for x in ends:
            via(x, y, 2, 3, "xvh")
        for x in ends[1:]:
            wire(2, x, stages[0]["bar_y"], x, y)

    # Lift each node to an island beside the plate, where TopMetal1 comes down from the top plate
    for cell in stages:
        output = cell["output"]
        wire(2, output, STRIP_Y, output, ISLAND)
        via(output, ISLAND, 2, 6, "xvhvh")
        rect("TopMetal1", output - 0.82, PLATE_TOP - 2.5, output + 0.82, ISLAND + 0.7)


def draw_restorer(x):
    print("layout: level restorer")
    first = inverter(x, (0.5, 2, 1), (0.5, 4, 1))
    second = inverter(first["n"]["x"][1] + 1.5, (1.12, 0.13, 1), (0.74, 0.13, 1))
    for cell in (first, second):
        rails(cell)
    # Pass mid to the second gate on Metal3
    hop = 27.4
    wire(2, first["output"], STRIP_Y, first["output"], hop)
    via(first["output"], hop, 2, 3, "xvh")
    wire(3, first["output"], hop, second["gate"], hop)
    via(second["gate"], hop, 2, 3, "xvh")
    wire(2, second["gate"], hop, second["gate"], second["bar_y"])
    label("FM", 1, second["output"], STRIP_Y)
    return first["gate"], second["n"]["x"][1]


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kevco_osc_core.gds"
    begin("kevco_osc_core")
    source_bar, pc_x, pc_y, stubs = draw_array()
    right = slot(16) + 9.06 + 1.0
    well_x = draw_well(right)

    # Drop PB from its Metal3 track to the source gate bar between the two input units
    pb_x = slot(8) - 0.27
    via(pb_x, source_bar, 1, 3, "hhv")
    wire(3, pb_x, source_bar, pb_x, TRACK_B["PB"])
    reach("PB", pb_x)
    draw_degeneration(well_x)

    stages, drains = draw_stages(stubs)
    restorer_gate, restorer_end = draw_restorer(stages[-1]["n"]["x"][1] + 3.0)
    draw_ring_wiring(stages, restorer_gate)

    print("layout: nMOS bias devices and sink dummies")

    # Put the NB diode beside the middle sink, at the centroid of the five, and join every sink gate to it
    # The gate bar carries NB to the end of the row, where it rises to its track as before.
    nb_x = drains[-1]["x"][1] + 0.75
    diode = sink(drains[2]["x"][1] + 1.5, 4)
    nb_column = diode["columns"][1]
    wire(1, nb_column, SINK_BOTTOM, nb_column, diode["bar"][2], COLUMN)
    bar_y = diode["bar"][2]
    rect("Metal1", drains[0]["bar"][0], bar_y - 0.13, nb_x + 0.25, bar_y + 0.13)
    via(nb_x, bar_y, 1, 2, "hv")
    wire(2, nb_x, TRACK_B["NB"], nb_x, bar_y)
    via(nb_x, TRACK_B["NB"], 2, 3, "xvh")
    reach("NB", nb_x)


    # Add the PC bias pair, fed nc from XM8 and returning PC to the cascode row
    copy = sink(drains[-1]["x"][1] + 1.5 + 4.68 + 1.5, 1)
    nc_column = copy["columns"][1]
    wire(1, nc_column, SINK_BOTTOM, nc_column, bar_y, COLUMN)
    bias = sink(copy["x"][1] + 1.5, 1)
    pc_column = bias["columns"][1]
    nc_x = max(right + 1.3, restorer_end + 1.0)
    rect("Metal1", copy["bar"][0], bar_y - 0.13, nc_x + 0.2, bar_y + 0.13)
    via(nc_x, bar_y, 1, 2, "hv")
    wire(2, nc_x, TRACK_A["nc"], nc_x, bar_y)
    reach("nc", nc_x)
    via(pc_column, SINK_BOTTOM + 0.5, 1, 2, "vv")
    wire(2, pc_column, pc_y, pc_column, SINK_BOTTOM + 0.5)
    via(pc_column, pc_y, 2, 3, "xvh")
    wire(3, pc_x, pc_y, pc_column, pc_y)

    dummies = [sink(drains[0]["x"][0] - 1.5 - 4.68, 4), sink(nc_x + 1.0, 4)]
    for device in dummies:
        short_dummy(device)
    end = dummies[-1]["x"][1] + 1.0

    print("layout: tracks, ties, cap bottom plates")
    # Draw each track over the span its vias reach
    for net, xs in spans.items():
        if net in TRACK_A:
            wire(2, min(xs), TRACK_A[net], max(xs), TRACK_A[net])
        else:
            wire(3, min(xs), TRACK_B[net], max(xs), TRACK_B[net])
    # Ring the stage rows with substrate ties
    tap("p", 0, TAP_B, end, TAP_B + 0.36)
    tap("p", 0, TAP_C, end, TAP_C + 0.36)
    for x in (dummies[0]["x"][0] - 1.0, end - 0.36):
        tap("p", x, TAP_B + 0.36, x + 0.36, TAP_C)
    label("VSS", 1, ORIGIN + 4, TAP_C + 0.18)

    # Join the bottom plates in one Metal5 sheet, tied down to VSS at two points a stage
    last = ORIGIN + STAGE_PITCH * 4 + 1.0 + CAP
    rect("Metal5", ORIGIN + 1.0 - RULE["Mim_c"], PLATE_TOP - 2 * RULE["Mim_c"] - CAP, last + RULE["Mim_c"], PLATE_TOP)
    for cell in stages:
        for x in (cell["base"] + 3.0, cell["base"] + 26.0):
            via(x, TAP_C + 0.18, 1, 5, "hhhvh")

    write(output)


if __name__ == "__main__":
    main()
