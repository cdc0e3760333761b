# KEVCO transconductor layout

import sys

from drawing import begin, COLUMN, label, mos, rect, rppd, tie_ring, via, wire, write

# Floor plan
SEGMENTS = 6
SEGMENT_W, SEGMENT_L = 1, 102
PITCH = 2.0
INPUT_X = 1.2
ROW_X = INPUT_X + 2.53 - SEGMENT_W / 2
ROW_Y = 5.4
DEVICE_TOP = 3.8
SWITCH_TOP = 2.5
DRAIN_Y = 2.8
RING_RIGHT = ROW_X + PITCH * (SEGMENTS - 1) + SEGMENT_W + 0.97
RING_TOP = ROW_Y + SEGMENT_L + 1.4
PORT_X = -1.0


def draw_input():
    print("layout: input device XG1 below the first segment")
    device = mos("n", INPUT_X, DEVICE_TOP, 2, 2, 1, bar="bottom")
    drain, source = device["columns"]

    # Take the gate out to the left on Metal2
    bar_x0, bar_x1, bar_y = device["bar"]
    rect("Metal1", INPUT_X - 0.45, bar_y - 0.13, bar_x1, bar_y + 0.13)
    via(INPUT_X - 0.25, bar_y, 1, 2, "hh")
    wire(2, PORT_X, bar_y, INPUT_X - 0.25, bar_y)
    label("LFS", 2, PORT_X + 0.2, bar_y)

    # Take the drain out to the left on Metal2, above the gate line
    via(drain, DRAIN_Y, 1, 2, "vh")
    wire(2, PORT_X, DRAIN_Y, drain, DRAIN_Y)
    label("IIN", 2, PORT_X + 0.2, DRAIN_Y)
    return source


def draw_resistor(source):
    print(f"layout: rppd row, {SEGMENTS} segments of {SEGMENT_L} um")
    heads = [rppd(ROW_X + PITCH * index, ROW_Y, SEGMENT_W, SEGMENT_L) for index in range(SEGMENTS)]
    centres = [centre for centre, _, _ in heads]
    bottom, top = heads[0][1], heads[0][2]

    # Chain the segments end to end, GS entering at the bottom of the first
    for index in range(0, SEGMENTS - 1):
        y = top if index % 2 == 0 else bottom
        rect("Metal1", centres[index], y - 0.15, centres[index + 1], y + 0.15)
    wire(1, source, DEVICE_TOP, source, bottom, COLUMN)
    return centres[-1], bottom


def draw_switch(end_x, end_y):
    print("layout: switch XG2 below the last segment")
    x = end_x - 0.66
    device = mos("n", x, SWITCH_TOP, 0.5, 0.13, 1, bar="top")
    source, drain = device["columns"]

    # Tie the source down to the substrate strip
    wire(1, source, SWITCH_TOP - 0.5, source, 0.18, COLUMN)

    # Lift GX from the drain to the last segment on Metal2, over the gate bar
    via(drain, SWITCH_TOP - 0.25, 1, 2, "vv")
    wire(2, drain, SWITCH_TOP - 0.25, drain, end_y)
    via(drain, end_y, 1, 2, "hh")

    # Take the gate out to the right on Metal2
    bar_y = device["bar"][2]
    gate_x = x + 1.4
    rect("Metal1", device["bar"][0], bar_y - 0.13, gate_x + 0.13, bar_y + 0.13)
    via(gate_x, bar_y, 1, 2, "vh")
    return gate_x, bar_y


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kevco_gm.gds"
    begin("kevco_gm")
    source = draw_input()
    end_x, end_y = draw_resistor(source)
    gate_x, gate_y = draw_switch(end_x, end_y)
    tie_ring(RING_RIGHT, RING_TOP)

    # Label LOOP last, so that the ports keep the subcircuit's order
    port_x = RING_RIGHT + 1.36
    wire(2, gate_x, gate_y, port_x, gate_y)
    label("LOOP", 2, port_x - 0.2, gate_y)
    write(output)


if __name__ == "__main__":
    main()
