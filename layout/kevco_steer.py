# KEVCO DAC steering block layout

import sys

from drawing import begin, COLUMN, label, mos, narrow_mos, rect, rppd, RULE, short_dummy, short_mos, tap, turned, via, \
    wire, write

# Divider floor plan, drawn with the segments upright and turned to lie along x
SEGMENT_W, SEGMENT_L = 0.5, 389
SLOT_U, SLOT_PITCH = 1.36, 0.9
UPPER = [1, 2, 3, 5, 6, 7, 8, 11, 12, 14, 15, 16, 17]
LOWER = [13, 10, 4]
DUMMIES = [0, 9, 18]
SLOTS = 19
BODY_V = 2.4
RING_U = SLOT_U + SLOT_PITCH * (SLOTS - 1) + SEGMENT_W + 1.0
LEVEL = {"T1": 0.9, "T2": 1.5, "T3": 2.1, "B1": -0.9}
TOP_TIE = 2.9
ARRAY_END = BODY_V + SEGMENT_L + 0.28 + TOP_TIE + 0.36

# Dump string floor plan, a second array above the divider's ring that shares its upper strip
STRING_W, STRING_L = 1.0, 351.8
STRING_PITCH = 1.4
STRING_SEGMENTS = [1, 2, 3, 4, 5, 6, 7]
STRING_DUMMIES = [0, 8]
STRING_SLOTS = 9
STRING_U = RING_U + SLOT_U
STRING_RING_U = STRING_U + STRING_PITCH * (STRING_SLOTS - 1) + STRING_W + 0.97

# Device floor plan, in um from the block's left edge
BLOCK_X = ARRAY_END + 3.0
RIGHT = 64.0
DEVICE_BOTTOM, DEVICE_Y = 1.2, 1.5
WELL_LEFT = 27.2
ROW_A_BOTTOM, ROW_A_X, ROW_A_PITCH = 15.6, 3.0, 7.48
ROW_A = ["dummy", "A", "B", "A", "B", "A", "B", "dummy"]
ROW_B_BOTTOM, ROW_B_X, ROW_B_PITCH = 26.2, 21.9, 3.48
ROW_B = ["dummy", "A", "B", "A", "B", "dummy"]
UNIT_W = 6
TOP_TAP = 33.2
WELL_TOP = 34.0
# Keep the dump off the steered node's side, since the dump's fall at each rise would pull charge from SUM through it
LOWER_TRACKS = ["SUPPLY", "VDD", "divider_top", "dump", "LOOP", "SD", "sd_n", "cascode", "cascode_leg", "NBIAS", "loop_n",
                "steer", "SUM"]
UPPER_TRACKS = ["diode_source", "copy_source", "DIODE", "cascode", "steer"]
TRACK = {("lower", net): 14.7 - 0.6 * index for index, net in enumerate(LOWER_TRACKS)}
TRACK.update({("upper", net): 22.8 + 0.6 * index for index, net in enumerate(UPPER_TRACKS)})
RISER = {"dump": -2.8, "divider_top": -2.2, "cascode": -1.4, "steer": -0.8, "VDD": 63.0}

spans = {}
verticals = []


def centre(slot):
    return SLOT_U + SLOT_PITCH * slot + SEGMENT_W / 2


def draw_divider():
    print("layout: divider, 16 segments and 3 dummies, centroids of both parts at the middle slot")
    heads = [rppd(SLOT_U + SLOT_PITCH * slot, BODY_V, SEGMENT_W, SEGMENT_L) for slot in range(SLOTS)]
    bottom, top = heads[0][1], heads[0][2]

    # Join the implant and EXTBlock over the array, since the gaps between segments are below their notch rules
    x0, x1 = SLOT_U - RULE["Rppd_b"], SLOT_U + SLOT_PITCH * (SLOTS - 1) + SEGMENT_W + RULE["Rppd_b"]
    y0, y1 = BODY_V - 0.43 - RULE["Rppd_b"], BODY_V + SEGMENT_L + 0.43 + RULE["Rppd_b"]
    rect("pSD", x0, y0, x1, y1)
    rect("EXTBlock", x0, y0, x1, y1)

    # Chain the upper part from divider_top, alternating ends, and the lower part from the tap
    links = []
    for chain in (UPPER, [UPPER[-1]] + LOWER):
        for index in range(len(chain) - 1):
            end = top if index % 2 == 0 else bottom
            links.append((chain[index], chain[index + 1], end))
    jumps = {(3, 5): "T1", (12, 14): "T1", (8, 11): "T2", (17, 13): "T2", (10, 4): "T3", (13, 10): "B1"}
    for first, second, end in links:
        if abs(first - second) == 1:
            rect("Metal1", centre(first), end - 0.15, centre(second), end + 0.15)
            continue
        offset = LEVEL[jumps[first, second]]
        level = end + offset
        for slot in (first, second):
            via(centre(slot), end, 1, 2, "vv")
            wire(2, centre(slot), end, centre(slot), level)
            via(centre(slot), level, 2, 3, "xvh")
        wire(3, centre(first), level, centre(second), level)

    # Tie the dummies and the lower part's VSS end to the ring
    for slot in DUMMIES:
        wire(1, centre(slot), bottom, centre(slot), 0.18, COLUMN)
        wire(1, centre(slot), top, centre(slot), top + TOP_TIE + 0.18, COLUMN)
    wire(1, centre(LOWER[-1]), bottom, centre(LOWER[-1]), 0.18, COLUMN)

    # Take divider_top out past the ring towards the header
    via(centre(UPPER[0]), bottom, 1, 2, "vv")
    wire(2, centre(UPPER[0]), bottom, centre(UPPER[0]), -(BLOCK_X - ARRAY_END + RISER["divider_top"]))

    print("layout: substrate tie ring around the divider")
    ring_top = top + TOP_TIE
    tap("p", 0, 0, RING_U + 0.36, 0.36)
    tap("p", 0, ring_top, RING_U + 0.36, ring_top + 0.36)
    tap("p", 0, 0.36, 0.36, ring_top)
    tap("p", RING_U, 0.36, RING_U + 0.36, ring_top)
    return top + LEVEL["T2"]


def string_centre(slot):
    return STRING_U + STRING_PITCH * slot + STRING_W / 2


def draw_string():
    print("layout: dump string, 7 segments and 2 dummies above the divider")
    heads = [rppd(STRING_U + STRING_PITCH * slot, BODY_V, STRING_W, STRING_L) for slot in range(STRING_SLOTS)]
    bottom, top = heads[0][1], heads[0][2]
    ring_top = BODY_V + SEGMENT_L + 0.28 + TOP_TIE

    # Join the implant and EXTBlock over the string, as over the divider
    x0 = STRING_U - RULE["Rppd_b"]
    x1 = STRING_U + STRING_PITCH * (STRING_SLOTS - 1) + STRING_W + RULE["Rppd_b"]
    y0, y1 = BODY_V - 0.43 - RULE["Rppd_b"], BODY_V + STRING_L + 0.43 + RULE["Rppd_b"]
    rect("pSD", x0, y0, x1, y1)
    rect("EXTBlock", x0, y0, x1, y1)

    # Chain the segments from the dump, alternating ends, so that the dump lies at the devices' end
    for index in range(len(STRING_SEGMENTS) - 1):
        first, second = STRING_SEGMENTS[index], STRING_SEGMENTS[index + 1]
        end = top if index % 2 == 0 else bottom
        rect("Metal1", string_centre(first), end - 0.15, string_centre(second), end + 0.15)

    # Tie the dummies and the far end of the last segment to the ring
    for slot in STRING_DUMMIES:
        wire(1, string_centre(slot), bottom, string_centre(slot), 0.18, COLUMN)
        wire(1, string_centre(slot), top, string_centre(slot), ring_top + 0.18, COLUMN)
    last_end = top if len(STRING_SEGMENTS) % 2 else bottom
    wire(1, string_centre(STRING_SEGMENTS[-1]), last_end, string_centre(STRING_SEGMENTS[-1]),
         ring_top + 0.18 if last_end == top else 0.18, COLUMN)

    # Take the dump out past the ring to its riser
    dump = string_centre(STRING_SEGMENTS[0])
    via(dump, bottom, 1, 2, "vv")
    wire(2, dump, bottom, dump, -(BLOCK_X - ARRAY_END + RISER["dump"]))

    print("layout: substrate tie ring around the string")
    tap("p", RING_U + 0.36, 0, STRING_RING_U + 0.36, 0.36)
    tap("p", RING_U + 0.36, ring_top, STRING_RING_U + 0.36, ring_top + 0.36)
    tap("p", STRING_RING_U, 0.36, STRING_RING_U + 0.36, ring_top)
    return dump


# Take a terminal from Metal1 at (x, y) to its track, on Metal2 up or down and Metal3 along
def drop(net, channel, x, y, along="vv"):
    x += BLOCK_X
    track = TRACK[channel, net]
    via(x, y, 1, 2, along)
    wire(2, x, y, x, track)
    via(x, track, 2, 3, "xvh")
    spans.setdefault((channel, net), []).append(x)
    verticals.append((net, x, min(y, track), max(y, track)))


# Bring a gate bar out on Metal1 to x, clear of the device's columns, and drop it
def gate_out(device, net, x, channel="lower"):
    bar_x0, bar_x1, bar_y = device["bar"]
    rect("Metal1", BLOCK_X + min(x - 0.2, bar_x0), bar_y - 0.13, BLOCK_X + max(x + 0.2, bar_x1), bar_y + 0.13)
    drop(net, channel, x, bar_y, "hv")


def at(x):
    return BLOCK_X + x


def draw_lower_row():
    print("layout: nMOS row, XMC XMS XIL1 XIS1")

    # Draw the devices, with each gate bar on the channel side
    xmc = mos("n", at(1.0), DEVICE_BOTTOM + 5, 5, 8, 1, bar="top")
    xms = mos("n", at(10.8), DEVICE_BOTTOM + 1, 1, 0.13, 1, bar="top")
    xil1 = short_mos("n", at(23.4), DEVICE_Y, 0.15, 0.13)
    xis1 = short_mos("n", at(25.4), DEVICE_Y, 0.15, 0.13)
    local = lambda value: value - BLOCK_X

    # Take the terminals up to the lower channel
    middle = DEVICE_BOTTOM + 2.5
    drop("cascode_leg", "lower", local(xmc["columns"][0]), middle)
    drop("cascode", "lower", local(xmc["columns"][1]), middle)
    bar_x0, bar_x1, bar_y = xmc["bar"]
    drop("NBIAS", "lower", local((bar_x0 + bar_x1) / 2), bar_y, "hv")
    drop("cascode_leg", "lower", local(xms["columns"][1]), DEVICE_BOTTOM + 0.5)
    gate_out({"bar": (local(xms["bar"][0]), local(xms["bar"][1]), xms["bar"][2])}, "LOOP", 10.4)
    for device, drain, gate, out in ((xil1, "loop_n", "LOOP", 24.5), (xis1, "sd_n", "SD", 26.5)):
        drop(drain, "lower", local(device["drain"]), DEVICE_Y)
        gate_x, gate_y = device["gate"]
        rect("Metal1", gate_x - 0.2, gate_y - 0.13, at(out) + 0.2, gate_y + 0.13)
        drop(gate, "lower", out, gate_y, "hv")

    # Tie the VSS sources down to the substrate strip
    for x, y in ((xms["columns"][0], DEVICE_BOTTOM), (xil1["source"], DEVICE_Y), (xis1["source"], DEVICE_Y)):
        wire(1, x, y, x, 0.18, COLUMN)


def draw_lower_pmos():
    print("layout: pMOS row, XIL2 XIS2 XMU XMP XHD XHA and the steering pair XS1 XS2")
    local = lambda value: value - BLOCK_X

    # Inverters, pull-up and header devices, each with its VDD source on the well tie below
    small = [("XIL2", 28.4, 0.3, 0.13, "loop_n", "LOOP"), ("XIS2", 30.0, 0.3, 0.13, "sd_n", "SD"),
             ("XMU", 31.6, 0.3, 0.13, "cascode", "LOOP"), ("XHD", 43.2, 4, 0.25, "divider_top", "loop_n"),
             ("XHA", 45.0, 4, 0.25, "SUPPLY", "loop_n")]
    for name, x, w, l, drain, gate in small:
        device = mos("p", at(x), DEVICE_BOTTOM + w, w, l, 1, bar="top")
        source, column = device["columns"]
        wire(1, source, DEVICE_BOTTOM, source, 0.18, COLUMN)
        drop(drain, "lower", local(column), DEVICE_BOTTOM + w / 2)
        bar = device["bar"]
        gate_out({"bar": (local(bar[0]), local(bar[1]), bar[2])}, gate, local(source) - 0.1)

    # Cascode diode XMP, narrow and long, with its own implant
    xmp = narrow_mos(at(33.5), DEVICE_Y, 0.25, 8)
    head = 0.3
    rect("pSD", xmp["drain"] - head / 2 - 0.3, DEVICE_Y - head / 2 - 0.3, xmp["source"] + head / 2 + 0.3,
         DEVICE_Y + head / 2 + 0.3)
    drop("cascode", "lower", local(xmp["drain"]), DEVICE_Y)
    drop("cascode", "lower", local(xmp["gate_x1"]) - 0.8, xmp["bar_y"], "hv")
    drop("SUPPLY", "lower", local(xmp["source"]), DEVICE_Y)

    # Steering pair, mirrored so that the steered columns face each other
    xs1 = mos("p", at(47.0), DEVICE_BOTTOM + 1, 1, 0.13, 1, bar="top")
    xs2 = mos("p", at(48.61), DEVICE_BOTTOM + 1, 1, 0.13, 1, bar="top")
    sum_column, steer_one = xs1["columns"]
    steer_two, dump_column = xs2["columns"]
    middle = DEVICE_BOTTOM + 0.5
    rect("Metal1", steer_one - 0.13, middle - 0.13, steer_two + 0.13, middle + 0.13)
    drop("SUM", "lower", local(sum_column), middle)
    drop("steer", "lower", local(steer_one), middle)
    drop("dump", "lower", local(dump_column), middle)
    for device, gate, x in ((xs1, "sd_n", local(sum_column) - 0.55), (xs2, "SD", local(dump_column) + 0.55)):
        bar = device["bar"]
        gate_out({"bar": (local(bar[0]), local(bar[1]), bar[2])}, gate, x)


# Join the gate bars of a row's units between its end dummies on Metal1, and drop them to net at tap's bar
def join_gates(units, net, tap):
    bar_y = units[1]["bar"][2]
    rect("Metal1", units[1]["bar"][0], bar_y - 0.13, units[-2]["bar"][1], bar_y + 0.13)
    drop(net, "upper", (tap["bar"][0] + tap["bar"][1]) / 2 - BLOCK_X, bar_y, "hv")


def draw_row_a():
    print("layout: XM1 and XM3 interdigitated ABABAB with end dummies")
    top = ROW_A_BOTTOM + UNIT_W
    middle = ROW_A_BOTTOM + UNIT_W / 2
    units = [mos("p", at(ROW_A_X + ROW_A_PITCH * index), top, UNIT_W, 6, 1, bar="top") for index in range(len(ROW_A))]
    for unit, role in zip(units, ROW_A):
        source, drain = [column - BLOCK_X for column in unit["columns"]]
        if role == "dummy":
            short_dummy(unit)
            drop("VDD", "lower", source, middle)
            continue
        drop("SUPPLY", "lower", source, middle)
        drop("diode_source" if role == "A" else "copy_source", "upper", drain, middle)

    # Join the six gate bars on Metal1 into DIODE
    join_gates(units, "DIODE", units[2])


def draw_row_b():
    print("layout: cascodes XM2 and XM4 above them, ABAB with end dummies")
    top = ROW_B_BOTTOM + UNIT_W
    middle = ROW_B_BOTTOM + UNIT_W / 2
    units = [mos("p", at(ROW_B_X + ROW_B_PITCH * index), top, UNIT_W, 2, 1, bar="bottom") for index in range(len(ROW_B))]
    for unit, role in zip(units, ROW_B):
        source, drain = [column - BLOCK_X for column in unit["columns"]]
        if role == "dummy":
            short_dummy(unit)
            wire(1, unit["columns"][0], top, unit["columns"][0], TOP_TAP + 0.18, COLUMN)
            continue
        drop("diode_source" if role == "A" else "copy_source", "upper", source, middle)
        drop("DIODE" if role == "A" else "steer", "upper", drain, middle)

    # Join the four gate bars on Metal1 into cascode
    join_gates(units, "cascode", units[1])


def draw_risers(dump):
    print("layout: risers between the channels and to the well ties")

    # Join the dump from the string to its track
    x = at(RISER["dump"])
    track = TRACK["lower", "dump"]
    wire(2, x, dump, x, track)
    via(x, track, 2, 3, "xvh")
    spans.setdefault(("lower", "dump"), []).append(x)
    verticals.append(("dump", x, track, dump))

    for net in ("cascode", "steer"):
        x = at(RISER[net])
        low, high = TRACK["lower", net], TRACK["upper", net]
        wire(2, x, low, x, high)
        for channel, y in (("lower", low), ("upper", high)):
            via(x, y, 2, 3, "xvh")
            spans.setdefault((channel, net), []).append(x)
        verticals.append((net, x, low, high))

    # Join divider_top from the divider to its track
    x = at(RISER["divider_top"])
    track = TRACK["lower", "divider_top"]
    wire(2, x, centre(UPPER[0]), x, track)
    via(x, track, 2, 3, "xvh")
    spans.setdefault(("lower", "divider_top"), []).append(x)
    verticals.append(("divider_top", x, centre(UPPER[0]), track))

    # Tie the lower well strip, the VDD track and the top well strip together at the right edge
    x = at(RISER["VDD"])
    wire(2, x, 0.18, x, TOP_TAP + 0.18)
    via(x, 0.18, 1, 2, "hv")
    via(x, TOP_TAP + 0.18, 1, 2, "hv")
    via(x, TRACK["lower", "VDD"], 2, 3, "xvh")
    spans.setdefault(("lower", "VDD"), []).append(x)
    verticals.append(("VDD", x, 0.18, TOP_TAP + 0.18))


def draw_ties_and_wells():
    print("layout: ties, n-wells and tracks")
    tap("p", ARRAY_END, 0, at(WELL_LEFT - 0.6), 0.36)
    tap("n", at(WELL_LEFT + 0.3), 0, at(RIGHT - 0.3), 0.36)
    tap("n", at(ROW_A_X - 0.7), TOP_TAP, at(RIGHT - 0.3), TOP_TAP + 0.36)
    rect("NWell", at(WELL_LEFT), -0.3, at(RIGHT), ROW_A_BOTTOM)
    rect("NWell", at(ROW_A_X - 1.0), ROW_A_BOTTOM - 0.6, at(RIGHT), WELL_TOP)

    # Draw each track over the span its vias reach
    for (channel, net), xs in spans.items():
        wire(3, min(xs), TRACK[channel, net], max(xs), TRACK[channel, net])


# Refuse Metal2 verticals of two nets that come closer than the Metal2 space, pads included
def check_verticals():
    for index, (net, x, y0, y1) in enumerate(verticals):
        for other, x2, z0, z1 in verticals[index + 1:]:
            if net != other and abs(x - x2) < 0.43 and y0 - 0.36 < z1 + 0.36 and z0 - 0.36 < y1 + 0.36:
                raise SystemExit(f"layout: Metal2 of {net} at x = {x:.2f} um meets {other} at x = {x2:.2f} um")


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kevco_steer.gds"
    begin("kevco_steer")
    with turned(ARRAY_END, 0) as place:
        reference_v = draw_divider()
        dump = draw_string()
    draw_lower_row()
    draw_lower_pmos()
    draw_row_a()
    draw_row_b()
    draw_risers(dump)
    draw_ties_and_wells()
    check_verticals()

    print("layout: port labels")
    label("VDD", 1, at(40.0), TOP_TAP + 0.18)
    label("VSS", 1, at(10.0), 0.18)
    for net in ("SD", "SUM", "LOOP", "NBIAS", "SUPPLY"):
        xs = spans["lower", net]
        label(net, 3, (min(xs) + max(xs)) / 2, TRACK["lower", net])
    label("REFERENCE", 3, *place((centre(13) + centre(17)) / 2, reference_v))
    xs = spans["upper", "DIODE"]
    label("DIODE", 3, (min(xs) + max(xs)) / 2, TRACK["upper", "DIODE"])
    write(output)


if __name__ == "__main__":
    main()
