# KEVCO op-amp layout

import sys

from drawing import begin, cmim, COLUMN, label, mos, rect, rppd, short_dummy, tap, via, wire, write

# Floor plan
RIGHT = 56.6
LEFT_TAP = 2.2
OUTPUT_X, BIAS_X = 3.0, 39.3
NMOS_BOTTOM = 1.2
MIRROR_TAP = 6.3
MIRROR_BOTTOM = 7.2
MIRROR_X = 12.28
DUMMY_GAP = 0.6
PAIR_X, PAIR_PITCH = 17.96, 3.48
PAIR_ORDER = ["dummy", "A", "B", "B", "A", "dummy"]
PAIR_BOTTOM = 13.6
SHIFT_X = 42.0
WELL_BOTTOM = 13.0
TAIL_TAP, SHIFT_TAP = 19.0, 19.3
SUPPLY_BOTTOM = 22.4
SUPPLY_X = {"XM7": 7.0, "XM5": 27.0, "XMB2": 42.0}
SUPPLY_TAP = 28.0
TRACK = {"D1": 12.1, "D2": 12.4, "INP": 20.8}
RESISTOR_X, RESISTOR_Y = 0.8, 1.0
CAP_X, CAP_Y, CAP = 5.5, 33.0, 48.0
PLATE_TAB = 31.5
PULL_DOWN_X, PULL_UP_X, SWITCH_X = 37.4, 38.5, 53.0
SWITCH_TOP = 15.0
PD_Y, PDN_X = 9.0, 55.8
COPY_Y, PB2_X = 12.2, 50.4


def draw_output_row():
    print("layout: output device XM6 and bias copy XMB1")
    output = mos("n", OUTPUT_X, NMOS_BOTTOM + 4, 4, 8, 4)
    copy = mos("n", BIAS_X, NMOS_BOTTOM + 10, 10, 8, 2)

    # Tie the sources to the bottom row of ties
    for device in (output, copy):
        for column in device["columns"][::2]:
            wire(1, column, NMOS_BOTTOM, column, 0.18, COLUMN)

    # Lift the XM6 drains to Metal4 for OUT
    middle = NMOS_BOTTOM + 2
    drains = output["columns"][1::2]
    for column in drains:
        via(column, middle, 1, 4, "vvvh")
    wire(4, drains[0], middle, drains[-1], middle)

    # Carry NBIAS on the XMB1 gate bar to the right edge
    bar_x1, bar_y = copy["bar"][1:]
    rect("Metal1", bar_x1, bar_y - 0.13, RIGHT, bar_y + 0.13)

    # Take COPY up from the XMB1 drain
    copy_x = copy["columns"][1]
    via(copy_x, NMOS_BOTTOM + 5, 1, 2, "vv")
    return output, copy_x, bar_y


def draw_mirror():
    print("layout: load mirror XM3 and XM4 between two dummies")
    top = MIRROR_BOTTOM + 4
    left = mos("n", OUTPUT_X, top, 4, 8, 1)
    pair = mos("n", MIRROR_X, top, 4, 8, 2)
    right = mos("n", pair["x"][1] + DUMMY_GAP, top, 4, 8, 1)

    # Short the dummies to VSS
    for dummy in (left, right):
        short_dummy(dummy)
        column = dummy["columns"][0]
        wire(1, column, MIRROR_BOTTOM, column, MIRROR_TAP + 0.18, COLUMN)

    # Tie the diode XM3 to the bar and the shared source to the row's ties
    # The bar stops 0.08 um short of the diode column, a notch that M1.b flags, so it is filled.
    d1, source, d2 = pair["columns"]
    bar_x0, bar_y = pair["bar"][0], pair["bar"][2]
    wire(1, d1, top, d1, bar_y, COLUMN)
    rect("Metal1", d1, bar_y - 0.13, bar_x0, bar_y + 0.13)
    wire(1, source, MIRROR_BOTTOM, source, MIRROR_TAP + 0.18, COLUMN)
    via(d2, MIRROR_BOTTOM + 2, 1, 2, "vv")
    return pair, right["x"][1]


def draw_pair():
    print("layout: input pair XM1 and XM2 as ABBA with end dummies")
    units = [mos("p", PAIR_X + PAIR_PITCH * index, PAIR_BOTTOM + 4, 4, 2, 1, bar="bottom")
             for index in range(len(PAIR_ORDER))]
    end = units[-1]["x"][1]

    # Cover the row with one implant, and give it the TAIL well and tie strip
    rect("pSD", PAIR_X - 0.18, PAIR_BOTTOM - 0.3, end + 0.18, PAIR_BOTTOM + 4.3)
    rect("NWell", PAIR_X - 0.46, WELL_BOTTOM, end + 0.46, TAIL_TAP + 0.6)
    tap("n", PAIR_X - 0.2, TAIL_TAP, end + 0.2, TAIL_TAP + 0.36)

    # Tie every source and both dummies to TAIL
    drains = {"A": [], "B": []}
    gates = {"A": [], "B": []}
    for unit, role in zip(units, PAIR_ORDER):
        source, drain = unit["columns"]
        wire(1, source, PAIR_BOTTOM + 4, source, TAIL_TAP + 0.18, COLUMN)
        if role == "dummy":
            short_dummy(unit)
            continue
        via(drain, PAIR_BOTTOM + 2, 1, 2, "vv")
        drains[role].append(drain)
        gates[role].append(unit["bar"])

    # Join the B bars on Metal1 and take INP up between them
    b_first, b_second = gates["B"]
    bar_y = b_first[2]
    rect("Metal1", b_first[1], bar_y - 0.13, b_second[0], bar_y + 0.13)
    inp_x = (units[2]["x"][1] + units[3]["x"][0]) / 2
    via(inp_x, bar_y, 1, 2, "vv")
    wire(2, inp_x, bar_y, inp_x, TRACK["INP"])
    via(inp_x, TRACK["INP"], 2, 3, "xvh")
    wire(3, 0.3, TRACK["INP"], inp_x, TRACK["INP"])

    # Join the A bars on Metal3, which also carries INN to the left edge
    a_centres = [(bar[0] + bar[1]) / 2 for bar in gates["A"]]
    for x in a_centres:
        via(x, bar_y, 1, 3, "hvh")
    wire(3, 0.3, bar_y, a_centres[-1], bar_y)
    return drains, bar_y


def draw_shift():
    print("layout: level shift XMB3 in its own PB well")
    device = mos("p", SHIFT_X, PAIR_BOTTOM + 5, 5, 4, 2, bar="bottom")
    x0, x1 = device["x"]

    # Tie the sources and the well to PB, and the diode to its bar
    rect("NWell", x0 - 0.5, WELL_BOTTOM, x1 + 0.5, SHIFT_TAP + 0.6)
    tap("n", x0 - 0.24, SHIFT_TAP, x1 + 0.24, SHIFT_TAP + 0.36)
    left, diode, right = device["columns"]
    for column in (left, right):
        wire(1, column, PAIR_BOTTOM + 5, column, SHIFT_TAP + 0.18, COLUMN)
    wire(1, diode, PAIR_BOTTOM, diode, device["bar"][2], COLUMN)
    return device


def draw_supply_row():
    print("layout: XM7, XM5 and the PB diode XMB2 in the VDD well")
    top = SUPPLY_BOTTOM + 5
    devices = {name: mos("p", x, top, 5, 4, 4 if name == "XM7" else 2, bar="bottom")
               for name, x in SUPPLY_X.items()}

    # Tie the sources and the well to VDD
    x0, x1 = devices["XM7"]["x"][0], devices["XMB2"]["x"][1]
    rect("NWell", x0 - 0.5, SUPPLY_BOTTOM - 0.6, x1 + 0.5, SUPPLY_TAP + 0.6)
    tap("n", x0 - 0.24, SUPPLY_TAP, x1 + 0.24, SUPPLY_TAP + 0.36)
    for device in devices.values():
        for column in device["columns"][::2]:
            wire(1, column, top, column, SUPPLY_TAP + 0.18, COLUMN)

    # Join the three gate bars into PB
    bar_y = devices["XM7"]["bar"][2]
    rect("Metal1", devices["XM7"]["bar"][0], bar_y - 0.13, devices["XMB2"]["bar"][1], bar_y + 0.13)
    diode = devices["XMB2"]["columns"][1]
    wire(1, diode, SUPPLY_BOTTOM, diode, bar_y, COLUMN)

    # Drop the XM5 drain to the TAIL tie strip
    tail_x = devices["XM5"]["columns"][1]
    via(tail_x, SUPPLY_BOTTOM + 2.5, 1, 2, "vv")
    wire(2, tail_x, SUPPLY_BOTTOM + 2.5, tail_x, TAIL_TAP + 0.18)
    via(tail_x, TAIL_TAP + 0.18, 1, 2, "hv")

    # Lift the XM7 drains to Metal4 for OUT
    middle = SUPPLY_BOTTOM + 2.5
    drains = devices["XM7"]["columns"][1::2]
    for column in drains:
        via(column, middle, 1, 4, "vvvh")
    wire(4, drains[0], middle, drains[-1], middle)
    return bar_y


def draw_substrate_ties(mirror_end):
    print("layout: substrate ties")
    tap("p", LEFT_TAP, 0, RIGHT, 0.36)
    tap("p", LEFT_TAP, MIRROR_TAP, mirror_end, MIRROR_TAP + 0.36)
    tap("p", LEFT_TAP, 0.36, LEFT_TAP + 0.36, MIRROR_TAP)


def draw_pull_down():
    print("layout: OUT pull-down XMD beside XM6")
    device = mos("n", PULL_DOWN_X, NMOS_BOTTOM + 1.0, 0.5, 0.13, 1)
    source, drain = device["columns"]
    wire(1, source, device["bottom"], source, 0.18, COLUMN)

    # Lift the drain to Metal4 for OUT
    middle = (device["top"] + device["bottom"]) / 2
    via(drain, middle, 1, 4, "vvvh")

    # Take PD from a stub left of the bar up to its track
    bar_x0, bar_y = device["bar"][0], device["bar"][2]
    entry = PULL_DOWN_X + 0.05
    rect("Metal1", entry - 0.2, bar_y - 0.13, bar_x0, bar_y + 0.13)
    via(entry, bar_y, 1, 2, "hv")
    wire(2, entry, bar_y, entry, PD_Y)
    via(entry, PD_Y, 2, 3, "xvh")
    wire(3, entry, PD_Y, RIGHT, PD_Y)
    return drain, middle


def draw_switch(copy_x, shift_bar_y):
    print("layout: bias copy switch XMS right of the level shift")
    device = mos("n", SWITCH_X, SWITCH_TOP, 1, 0.13, 1, bar="bottom")
    pb2, copy = device["columns"]
    middle = SWITCH_TOP - 0.5

    # Bring COPY from the XMB1 drain under the bar to the right column
    via(copy, middle, 1, 2, "vv")
    wire(2, copy_x, NMOS_BOTTOM + 5, copy_x, COPY_Y)
    wire(2, copy_x, COPY_Y, copy, COPY_Y)
    wire(2, copy, COPY_Y, copy, middle)

    # Feed PB2 from the left column to the level shift bar
    via(pb2, middle, 1, 2, "vv")
    wire(2, pb2, middle, PB2_X, middle)
    wire(2, PB2_X, middle, PB2_X, shift_bar_y)
    via(PB2_X, shift_bar_y, 1, 2, "hv")
    return device


def draw_pull_up(pb_y):
    print("layout: PB pull-up XMU in the VDD well between XM5 and XMB2")
    top = SUPPLY_BOTTOM + 5
    device = mos("p", PULL_UP_X, top, 0.5, 0.13, 1, bar="bottom")
    source, drain = device["columns"]
    wire(1, source, top, source, SUPPLY_TAP + 0.18, COLUMN)

    # Drop the drain on Metal2 past the bar to the PB bar of the row
    middle = top - 0.25
    via(drain, middle, 1, 2, "vv")
    wire(2, drain, middle, drain, pb_y)
    via(drain, pb_y, 1, 2, "hv")
    return device


def draw_compensation():
    print("layout: nulling resistor and Miller capacitor")
    centre, bottom, top = rppd(RESISTOR_X, RESISTOR_Y, 0.5, 80)

    # Place the capacitor over the device rows
    cmim(CAP_X, CAP_Y, CAP)

    # Strap the resistor's top head to the top plate on TopMetal1
    # The strap reaches 0.65 um past the via centre to give TopVia1 the 0.42 um enclosure of TV1.d.
    via(centre, top, 1, 6, "hvvvh")
    plate = CAP_X + 0.47
    rect("TopMetal1", centre - 0.82, top - 1.5, plate + 1.5, top + 0.65)
    return centre, bottom


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kevco_opamp.gds"
    begin("kevco_opamp")
    output_device, copy_x, nbias_y = draw_output_row()
    pair, mirror_end = draw_mirror()
    drains, inn_y = draw_pair()
    shift = draw_shift()
    pb_y = draw_supply_row()
    draw_substrate_ties(mirror_end)
    pull_down_x, pull_down_y = draw_pull_down()
    switch = draw_switch(copy_x, shift["bar"][2])
    pull_up = draw_pull_up(pb_y)
    resistor_x, resistor_y = draw_compensation()

    print("layout: D1, D2, PB, PB2 and OUT wiring")
    # Join the XM1 drains on Metal3 and drop D1 onto the mirror bar
    a_first, a_second = drains["A"]
    mirror_bar_y = pair["bar"][2]
    wire(2, a_first, PAIR_BOTTOM + 2, a_first, mirror_bar_y)
    via(a_first, mirror_bar_y, 1, 2, "hv")
    wire(2, a_second, PAIR_BOTTOM + 2, a_second, TRACK["D1"])
    for x in (a_first, a_second):
        via(x, TRACK["D1"], 2, 3, "xvh")
    wire(3, a_first, TRACK["D1"], a_second, TRACK["D1"])

    # Join the XM2 drains on Metal2 and run D2 down past the XM4 drain to the XM6 gate
    b_first, b_second = drains["B"]
    for x in (b_first, b_second):
        wire(2, x, PAIR_BOTTOM + 2, x, TRACK["D2"])
    wire(2, b_first, TRACK["D2"], b_second, TRACK["D2"])
    d2_x = pair["columns"][2]
    gate_y = output_device["bar"][2]
    wire(2, d2_x, TRACK["D2"], d2_x, gate_y)
    via(d2_x, gate_y, 1, 2, "hv")

    # Bring the resistor's bottom head to the XM6 gate bar
    via(resistor_x, resistor_y, 1, 2, "hv")
    entry = output_device["bar"][0] + 0.4
    wire(2, resistor_x, resistor_y, resistor_x, gate_y)
    wire(2, resistor_x, gate_y, entry, gate_y)
    via(entry, gate_y, 1, 2, "hh")

    # Tie PB from the level shift's well tie up to the supply row bar
    jumper = SHIFT_X + 2.0
    wire(1, jumper, SHIFT_TAP + 0.18, jumper, pb_y, COLUMN)

    print("layout: PD and PDN wiring")
    # Join the XMD drain to the XM6 drains on Metal4
    last_drain = output_device["columns"][-2]
    wire(4, last_drain, NMOS_BOTTOM + 2, pull_down_x, NMOS_BOTTOM + 2)
    wire(4, pull_down_x, NMOS_BOTTOM + 2, pull_down_x, pull_down_y)

    # Run PDN from a stub left of the XMU bar to a spine on Metal3 that drops to the XMS bar
    up_x0, up_y = pull_up["bar"][0], pull_up["bar"][2]
    up_entry = PULL_UP_X - 0.5
    rect("Metal1", up_entry - 0.2, up_y - 0.13, up_x0, up_y + 0.13)
    via(up_entry, up_y, 1, 3, "hvh")
    wire(3, up_entry, up_y, PDN_X, up_y)
    switch_x1, switch_y = switch["bar"][1:]
    rect("Metal1", switch_x1, switch_y - 0.13, PDN_X + 0.2, switch_y + 0.13)
    via(PDN_X, switch_y, 1, 3, "hvh")
    wire(3, PDN_X, switch_y, PDN_X, up_y)

    # Run OUT up on Metal4 to a tab of the bottom plate
    out_x = output_device["columns"][1]
    wire(4, out_x, NMOS_BOTTOM + 2, out_x, PLATE_TAB)
    via(out_x, PLATE_TAB, 4, 5, "vvvvh")
    rect("Metal5", out_x - 0.35, PLATE_TAB, out_x + 0.35, CAP_Y - 0.5)

    # Label the ports last, in the subcircuit's order, so that the LEF view lists them so
    label("VDD", 1, 30.0, SUPPLY_TAP + 0.18)
    label("VSS", 1, 20.0, 0.18)
    label("INP", 3, 0.4, TRACK["INP"])
    label("INN", 3, 0.4, inn_y)
    label("OUT", 4, out_x, PLATE_TAB - 1.0)
    label("NBIAS", 1, RIGHT - 0.2, nbias_y)
    label("PD", 3, RIGHT - 0.2, PD_Y)
    label("PDN", 3, PDN_X, (switch_y + up_y) / 2)

    write(output)


if __name__ == "__main__":
    main()
