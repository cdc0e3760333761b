# KEVCO loop filter and mode switch layout

import sys

from drawing import begin, cmim, cmim_rect, CONT, CONT_ACTIV, CONT_GATE, COLUMN, dogbone, label, mos, rect, rppd, RULE, \
    short_dummy, tap, via, wire, write

# Floor plan
PORT_X = -1.0
PORTS = ["VDD", "VSS", "DRN", "IIN", "SUM", "LFS", "RUN", "LOOP", "NBIAS", "PDN"]
CHANNEL_Y, TRACK_PITCH = 18.0, 0.5
ORDER = ["VDD", "PB", "X1", "X3", "PC", "DRN", "NP", "D1", "D2", "D3", "LF", "IIN", "SWITCH", "LOOPN", "LOOP", "PDN",
         "RUN", "SUM", "REF", "LOW", "TAIL", "INN", "NBIAS", "NC", "NG", "NX", "LFS", "VSS"]
TRACK = {net: CHANNEL_Y + TRACK_PITCH * index for index, net in enumerate(ORDER)}
STUB_PITCH = 0.5

# Resistor arrays
RES_W, RES_PITCH, RES_Y = 0.5, 0.9, 1.0
DIVIDER_X, DIVIDER_L, DIVIDER_UPPER, DIVIDER_LOWER = 0.5, 71.875, 32, 48
SMOOTHING_X, SMOOTHING_L, SMOOTHING_COUNT = 76.0, 71.0, 20
INPUT_X, INPUT_Y = 97.0, 34.0

# Device rows: two pMOS rows below the channel and two nMOS rows above it
MOS_X = 101.0
NTAP_LOW, NTAP_HIGH = 0.0, 16.0
MIRROR_TOP, CASCODE_TOP = 7.2, 15.0
N1_BOTTOM, PTAP_MIDDLE, N2_BOTTOM, PTAP_TOP = 33.0, 38.6, 40.0, 46.8
GAP = 1.6
DUMMY_GAP = 0.6

# Capacitors
C1_GAP = 1.2
CAP_Y = 49.6
SMALL_CAP = 26.0


# Metal3 tracks in one channel, each reached by Metal2 stubs that run straight across it
class Channel:
    def __init__(self):
        self.stubs = []
        self.reach = {net: [] for net in ORDER}

    def clear(self, x, y, net):
        low, high = sorted((y, TRACK[net]))
        for other_x, other_low, other_high, other in self.stubs:
            if other != net and abs(other_x - x) < STUB_PITCH and low - 0.6 < other_high and other_low < high + 0.6:
                return False
        return True

    def drop(self, net, x, y, along="v"):
        if not self.clear(x, y, net):
            raise SystemExit(f"layout: the {net} stub at x = {x:.2f} um meets another net's stub")
        track = TRACK[net]
        via(x, y, 1, 2, along + "v")
        wire(2, x, y, x, track)
        via(x, track, 2, 3, "xvh")
        self.stubs.append((x, *sorted((y, track)), net))
        self.reach[net].append(x)

    def land(self, net, x):
        self.reach[net].append(x)

    def draw(self):
        for net in ORDER:
            xs = self.reach[net] + ([PORT_X] if net in PORTS else [])
            if len(xs) < 2:
                raise SystemExit(f"layout: the net {net} reaches fewer than two places")
            wire(3, min(xs), TRACK[net], max(xs), TRACK[net])


channel = Channel()


def columns_of(x, l, fingers):
    first = x + CONT_ACTIV + CONT / 2
    return [first + index * (CONT + 2 * CONT_GATE + l) for index in range(fingers + 1)]


def gate_centre(device, l):
    return device["bar"][0] - 0.02 + l / 2


# Extend a gate bar past the device's right end, for a gate too short to take a stub between its columns
def gate_out(device):
    bar_x0, bar_x1, bar_y = device["bar"]
    x = device["x"][1] + 0.45
    rect("Metal1", bar_x1 - 0.1, bar_y - 0.13, x + 0.2, bar_y + 0.13)
    return x


# Connect each column to a rail or a track, and the gate to a track
def hook(device, nets, gate, l, rail_y, gate_at="centre"):
    middle = (device["top"] + device["bottom"]) / 2
    for column, net in zip(device["columns"], nets):
        if net in ("VDD", "VSS"):
            edge = device["bottom"] if rail_y < middle else device["top"]
            wire(1, column, edge, column, rail_y, COLUMN)
        elif net is not None:
            channel.drop(net, column, middle)
    if gate is not None:
        x = gate_out(device) if gate_at == "out" else gate_centre(device, l)
        channel.drop(gate, x, device["bar"][2], "h")


def join_bars(first, second):
    y = first["bar"][2]
    rect("Metal1", first["bar"][0], y - 0.13, second["bar"][1], y + 0.13)


def shorted(device, rail_y):
    short_dummy(device)
    column = device["columns"][0]
    middle = (device["top"] + device["bottom"]) / 2
    edge = device["bottom"] if rail_y < middle else device["top"]
    wire(1, column, edge, column, rail_y, COLUMN)


def draw_divider():
    print("layout: divider, 32 and 48 segments between two dummies, and the smoothing resistor, 20 segments")
    strings = [(DIVIDER_X, DIVIDER_L, DIVIDER_UPPER + DIVIDER_LOWER, {0: "VDD", DIVIDER_UPPER: "REF"}, "LOW"),
               (SMOOTHING_X, SMOOTHING_L, SMOOTHING_COUNT, {0: "LF"}, "LFS")]
    for x0, length, count, taps, end in strings:
        heads = [rppd(x0 + RES_PITCH * index, RES_Y, RES_W, length) for index in range(count + 2)]
        right = x0 + RES_PITCH * (count + 1) + RES_W
        bottom, top = heads[0][1], heads[0][2]

        # Join the implant and EXTBlock over the string, since the gaps between segments are below their notch rules
        implant = RULE["Rppd_b"]
        for layer in ("pSD", "EXTBlock"):
            rect(layer, x0 - implant, RES_Y - 0.43 - implant, right + implant, RES_Y + length + 0.43 + implant)

        # Chain the segments up and down in turn
        for segment in range(count - 1):
            first, second = heads[segment + 1][0], heads[segment + 2][0]
            y = top if segment % 2 == 0 else bottom
            rect("Metal1", first, y - 0.15, second, y + 0.15)
        for segment, net in taps.items():
            channel.drop(net, heads[segment + 1][0], bottom, "h")
        channel.drop(end, heads[count][0], bottom, "h")

        # Tie both dummies to VSS at both heads
        for index in (0, count + 1):
            for y in (bottom, top):
                channel.drop("VSS", heads[index][0], y, "h")


def draw_input_resistor():
    print("layout: XRI between SUM and the op-amp input")
    centre, bottom, top = rppd(INPUT_X, INPUT_Y, RES_W, 2)
    channel.drop("SUM", centre, bottom, "h")

    # Take the top head out sideways, so its stub clears the bottom one
    jog = centre + 1.0
    rect("Metal1", centre, top - 0.15, jog + 0.2, top + 0.15)
    channel.drop("INN", jog, top, "h")


def draw_mirror_row():
    print("layout: XL1 and XL3 as five finger pairs, XL3 in the middle, with end dummies, and the pMOS row")
    top, rail = MIRROR_TOP, NTAP_LOW + 0.18
    x = MOS_X + 1.0
    left = mos("p", x, top, 6, 8, 1)
    copy = mos("p", left["x"][1] + DUMMY_GAP, top, 6, 8, 10)
    right = mos("p", copy["x"][1] + DUMMY_GAP, top, 6, 8, 1)
    for dummy in (left, right):
        shorted(dummy, rail)

    # Sources on the rail, XL3's pair drains at the middle column
    drains = ["X1", "X1", "X3", "X1", "X1"]
    nets = []
    for index in range(11):
        nets.append("VDD" if index % 2 == 0 else drains[index // 2])
    hook(copy, nets, "PB", 8, rail)
    x = right["x"][1] + GAP

    # Draw the small pMOS devices beside them, each as (name, w, l, fingers, column nets, gate, gate place)
    row = [("XB1", 1.5, 4, 1, ["VDD", "NP"], "PB", "centre"),
           ("XB4", 0.5, 8, 1, ["VDD", "PC"], "PC", "centre"),
           ("XD2", 0.5, 0.13, 1, ["VDD", "PB"], "LOOP", "out"),
           ("XI1", 0.5, 0.5, 1, ["VDD", "LOOPN"], "LOOP", "out"),
           ("XI3", 0.3, 0.13, 1, ["VDD", "SWITCH"], "LOOPN", "out"),
           ("XI4", 0.3, 0.13, 1, ["VDD", "SWITCH"], "PDN", "out"),
           ("XA8", 0.5, 0.5, 1, ["VDD", "D2"], "LOOP", "out"),
           ("XA9", 1, 2, 1, ["VDD", "D3"], "D1", "centre"),
           ("XA3", 1, 2, 1, ["VDD", "D1"], "D1", "centre"),
           ("XA4", 1, 2, 1, ["VDD", "D2"], "D1", "centre"),
           ("XA5", 6, 2, 4, ["VDD", "LF", "VDD", "LF", "VDD"], "D2", "centre"),
           ("XSH", 1, 0.13, 1, ["LF", "SUM"], "RUN", "out")]
    for name, w, l, fingers, nets, gate, place in row:
        device = mos("p", x, top, w, l, fingers)
        hook(device, nets, gate, l, rail, place)
        x = device["x"][1] + GAP
    end = x - GAP

    # Merge the row's implant
    rect("pSD", MOS_X + 1.0 - RULE["pSD_c"], top - 6 - RULE["pSD_i"], end + RULE["pSD_c"], top + RULE["pSD_i"])
    return copy, end


def draw_cascode_row(copy):
    print("layout: XL2 and XL4 above the finger pairs, in the same order")
    top = CASCODE_TOP
    columns = copy["columns"]
    left = mos("p", columns[2] - 2.53, top, 6, 2, 2)
    middle = mos("p", columns[5] - 1.34, top, 6, 2, 1)
    right = mos("p", columns[8] - 2.53, top, 6, 2, 2)
    for device in (left, right):
        hook(device, ["X1", "DRN", "X1"], None, 2, None)
    hook(middle, ["X3", "NC"], None, 2, None)

    # Carry PC on one bar over the three, with its stub left of the first
    pc_x = columns[0] + 12.0
    y = left["bar"][2]
    rect("Metal1", pc_x - 0.2, y - 0.13, right["bar"][1], y + 0.13)
    channel.drop("PC", pc_x, y, "h")
    rect("pSD", left["x"][0] - RULE["pSD_c"], top - 6 - RULE["pSD_i"], right["x"][1] + RULE["pSD_c"], top + RULE["pSD_i"])


def draw_switch(x):
    print("layout: mode switch XS1 in its own IIN well")
    top = CASCODE_TOP
    device = mos("p", x + 1.0, top, 8, 0.13, 2)
    hook(device, ["IIN", "DRN", "IIN"], "SWITCH", 0.13, None, "out")

    # Tie the well to IIN from a strip at its left
    strip = x + 0.1
    tap("n", strip, top - 8, strip + 0.36, top)
    first = device["columns"][0]
    wire(1, first, top - 8, first, top - 8 - 0.5, COLUMN)
    rect("Metal1", strip, top - 8 - 0.63, first + 0.13, top - 8 - 0.37)
    rect("Metal1", strip, top - 8 - 0.63, strip + 0.36, top - 8)
    well_right = device["x"][1] + 1.4
    rect("NWell", strip - 0.31, top - 8 - 1.0, well_right, top + 0.9)
    return well_right


def draw_n_rows():
    print("layout: nMOS rows, XN1 and XN2 with end dummies, and XN3 and XN4 below them")
    middle_rail, top_rail = PTAP_MIDDLE + 0.18, PTAP_TOP + 0.18

    # Draw the long mirror pair as two fingers sharing VSS, between dummies
    x = MOS_X + 1.0
    left = mos("n", x, N2_BOTTOM + 6, 6, 8, 1, bar="bottom")
    pair = mos("n", left["x"][1] + DUMMY_GAP, N2_BOTTOM + 6, 6, 48, 2, bar="bottom")
    right = mos("n", pair["x"][1] + DUMMY_GAP, N2_BOTTOM + 6, 6, 8, 1, bar="bottom")
    for dummy in (left, right):
        shorted(dummy, top_rail)
    hook(pair, ["NG", "VSS", "NX"], "NG", 48, top_rail)
    end = right["x"][1]

    # Place the cascodes under the pair, between dummies, with their bars joined on NC
    bottom = N1_BOTTOM
    x = pair["columns"][0] + 1.0
    first = mos("n", x, bottom + 2, 2, 4, 1, bar="bottom")
    cascode3 = mos("n", first["x"][1] + DUMMY_GAP, bottom + 2, 2, 4, 1, bar="bottom")
    cascode4 = mos("n", cascode3["x"][1] + DUMMY_GAP, bottom + 2, 2, 4, 1, bar="bottom")
    last = mos("n", cascode4["x"][1] + DUMMY_GAP, bottom + 2, 2, 4, 1, bar="bottom")
    for dummy in (first, last):
        shorted(dummy, middle_rail)
    hook(cascode3, ["NG", "NC"], "NC", 4, middle_rail)
    hook(cascode4, ["NX", "SUM"], None, 4, middle_rail)
    join_bars(cascode3, cascode4)
    x = last["x"][1] + GAP

    # Draw the rest of the row, each as (name, w, l, fingers, column nets, gate, gate place), moving a device on
    # where one of its stubs would meet a stub of the pair above
    row = [("XB2", 0.5, 4, 1, ["VSS", "NP"], "NP", "centre"),
           ("XB3", 0.5, 4, 1, ["VSS", "PC"], "NP", "centre"),
           ("dummy", 4, 2, 1, None, None, None),
           ("XA1", 4, 2, 1, ["D1", "TAIL"], "INN", "centre"),
           ("XA2", 4, 2, 1, ["TAIL", "D2"], "REF", "centre"),
           ("dummy", 4, 2, 1, None, None, None),
           ("XA7", 5, 8, 1, ["TAIL", "LOW"], "NBIAS", "centre"),
           ("XA10", 0.5, 4, 1, ["VSS", "D3"], "D3", "centre"),
           ("XA6", 5, 4, 2, ["VSS", "LF", "VSS"], "D3", "centre"),
           ("XPD", 0.5, 0.5, 1, ["VSS", "LF"], "LOOPN", "out"),
           ("XLS", 0.5, 0.13, 1, ["VSS", "LOW"], "LOOP", "out"),
           ("XD1", 1, 0.13, 1, ["DRN", "PB"], "LOOP", "out")]
    previous = None
    for name, w, l, fingers, nets, gate, place in row:
        gap = DUMMY_GAP if name in ("XA1", "XA2") or (name == "dummy" and previous == "XA2") else GAP
        x += gap
        if nets is not None:
            while not fits(x, w, l, fingers, nets, gate, place):
                x += 0.1
        device = mos("n", x, bottom + w, w, l, fingers, bar="bottom")
        if nets is None:
            shorted(device, middle_rail)
        else:
            hook(device, nets, gate, l, middle_rail, place)
        x = device["x"][1]
        previous = name

    # Add the inverter's narrow nMOS last, drain on the left
    x += GAP
    inverter = dogbone(x, bottom + 0.15, 0.15, 0.13)
    channel.drop("LOOPN", inverter["columns"][0], bottom + 0.15)
    wire(1, inverter["columns"][1], bottom + 0.15, inverter["columns"][1], middle_rail, COLUMN)
    channel.drop("LOOP", gate_out(inverter), inverter["bar"][2], "h")
    stack_end = draw_nand_stack(inverter["x"][1] + GAP, bottom + 0.15, middle_rail)
    return max(end, stack_end)


def draw_nand_stack(x, y, rail_y):
    print("layout: the switch gate's series nMOS XI5 and XI6")
    upper = dogbone(x, y, 0.15, 0.13)
    lower = dogbone(upper["x"][1] + DUMMY_GAP, y, 0.15, 0.13)

    # Join the pair's middle heads on Metal1, as the net between the two has no track
    rect("Metal1", upper["columns"][1] - COLUMN / 2, y - 0.13, lower["columns"][0] + COLUMN / 2, y + 0.13)
    channel.drop("SWITCH", upper["columns"][0], y)
    wire(1, lower["columns"][1], y, lower["columns"][1], rail_y, COLUMN)

    # Bring XI5's gate out to the left and XI6's to the right, so that each stub clears the SWITCH stub
    bar_x0, _, bar_y = upper["bar"]
    stub = upper["x"][0] - 0.45
    rect("Metal1", stub - 0.2, bar_y - 0.13, bar_x0 + 0.1, bar_y + 0.13)
    channel.drop("LOOPN", stub, bar_y, "h")
    channel.drop("PDN", gate_out(lower), lower["bar"][2], "h")
    return lower["x"][1] + 0.65


# Whether a device's stubs at x would clear the stubs already drawn
def fits(x, w, l, fingers, nets, gate, place):
    bottom = N1_BOTTOM
    columns = columns_of(x, l, fingers)
    middle = bottom + w / 2
    for column, net in zip(columns, nets):
        if net not in ("VSS", None) and not channel.clear(column, middle, net):
            return False
    if gate is None:
        return True
    width = columns[-1] + CONT / 2 + CONT_ACTIV - x
    gate_x = x + width + 0.45 if place == "out" else columns[0] + CONT / 2 + CONT_GATE + l / 2
    return channel.clear(gate_x, bottom - 0.37, gate)


def draw_taps(p_end, n_end):
    print("layout: tie strips and the VDD well")
    tap("n", MOS_X, NTAP_LOW, p_end + 0.5, NTAP_LOW + 0.36)
    tap("n", MOS_X, NTAP_HIGH, p_end + 0.5, NTAP_HIGH + 0.36)
    rect("NWell", MOS_X - 0.31, NTAP_LOW - 0.31, p_end + 0.81, NTAP_HIGH + 0.67)
    tap("p", MOS_X, PTAP_MIDDLE, n_end + 0.5, PTAP_MIDDLE + 0.36)
    tap("p", MOS_X, PTAP_TOP, n_end + 0.5, PTAP_TOP + 0.36)
    rail_x = MOS_X + 0.4
    for y in (NTAP_LOW, NTAP_HIGH):
        channel.drop("VDD", rail_x, y + 0.18, "h")
    for y in (PTAP_MIDDLE, PTAP_TOP):
        channel.drop("VSS", rail_x, y + 0.18, "h")


def draw_small_caps():
    print("layout: Miller capacitor XCC and smoothing capacitor XCS above the nMOS rows")
    miller_x, smoothing_x = MOS_X + 2.0, MOS_X + 2.0 + SMALL_CAP + 4.0
    for x, top_net, bottom_net in ((miller_x, "D2", "LF"), (smoothing_x, "LFS", "VSS")):
        cmim(x, CAP_Y, SMALL_CAP)

        # Bring the top plate down on TopMetal1 to an island on its track
        island = x + 8.0
        via(island, TRACK[top_net], 3, 6, "xxhvh")
        rect("TopMetal1", island - 0.82, TRACK[top_net] - 0.7, island + 0.82, CAP_Y + 0.47 + 1.5)
        channel.land(top_net, island)

        # Bring the bottom plate down on Metal5, to its track or to the tie strip under it
        drop = x + 2.0
        y = TRACK[bottom_net] if bottom_net != "VSS" else PTAP_TOP + 0.18
        rect("Metal5", drop - 0.5, y - 0.35, drop + 0.5, CAP_Y - RULE["Mim_c"] + 0.1)
        if bottom_net == "VSS":
            via(drop, y, 1, 5, "hvhvh")
        else:
            via(drop, y, 3, 5, "xxhvh")
            channel.land(bottom_net, drop)


def draw_c1(x):
    print("layout: C1 as two halves, bottom plates joined on LF")
    height = 39.0
    lower, upper = 1.0, 1.0 + height + C1_GAP
    for y in (lower, upper):
        cmim_rect(x, y, 78.0, height)
    margin = RULE["Mim_c"]
    rect("Metal5", x - margin, lower - margin, x + 78.0 + margin, upper + height + margin)

    # Join both top plates on a TopMetal1 spine at the left, which lands on SUM
    spine = x - 3.4
    for y in (lower, upper):
        middle = y + height / 2
        rect("TopMetal1", spine - 0.82, middle - 0.82, x + 0.47 + 1.5, middle + 0.82)
    rect("TopMetal1", spine - 0.82, min(TRACK["SUM"] - 0.7, lower + height / 2 - 0.82), spine + 0.82, upper + height / 2 + 0.82)
    via(spine, TRACK["SUM"], 3, 6, "xxhvh")
    channel.land("SUM", spine)

    # Take LF from a tab of the bottom plate
    tab = x - 1.5
    rect("Metal5", tab - 0.35, TRACK["LF"] - 0.5, x - margin, TRACK["LF"] + 0.5)
    via(tab, TRACK["LF"], 3, 5, "xxhvh")
    channel.land("LF", tab)


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kevco_loop.gds"
    begin("kevco_loop")
    draw_divider()
    draw_input_resistor()
    copy, p_end = draw_mirror_row()
    draw_cascode_row(copy)
    switch_end = draw_switch(p_end + 3.0)
    n_end = draw_n_rows()
    draw_taps(p_end, n_end)
    draw_small_caps()
    draw_c1(max(switch_end, n_end) + 6.0)

    print("layout: channel tracks and port labels")
    channel.draw()
    for net in PORTS:
        label(net, 3, PORT_X + 0.2, TRACK[net])
    write(output)


if __name__ == "__main__":
    main()
