# KEVCO voltage-to-current converter layout

import sys

from drawing import begin, COLUMN, label, mos, rect, rppd, tap, tie_ring, via, wire, write

# Floor plan
ROW_X = 1.36
PITCH = 2.0
SEGMENT_W, SEGMENT_L = 1, 96
RING_RIGHT = ROW_X + 10 * PITCH
FOLLOWER_X = ROW_X + 0.5
FOLLOWER_BOTTOM, FOLLOWER_TOP = 1.5, 5.5
SOURCE_Y = 5.9
DRAIN_Y = 0.8
ROW_Y = 7.2
RING_TOP = ROW_Y + SEGMENT_L + 1.4
PORT_X = -1.0


def draw_follower():
    print("layout: follower XM1, four fingers under the first segment")
    device = mos("n", FOLLOWER_X, FOLLOWER_TOP, 4, 2, 4, bar="bottom")
    columns = device["columns"]

    # Take the gate out to the left on Metal2
    bar_x0, bar_x1, bar_y = device["bar"]
    rect("Metal1", ROW_X - 0.43, bar_y - 0.13, bar_x1, bar_y + 0.13)
    via(ROW_X - 0.3, bar_y, 1, 2, "vh")
    wire(2, PORT_X, bar_y, ROW_X - 0.3, bar_y)
    label("GATE", 2, PORT_X + 0.2, bar_y)

    # Tie the sources on a short Metal1 strip facing the resistor row
    for column in columns[0::2]:
        wire(1, column, FOLLOWER_TOP, column, SOURCE_Y, COLUMN)
    rect("Metal1", ROW_X - 0.43, SOURCE_Y - 0.14, columns[-1] + 0.13, SOURCE_Y + 0.14)
    via(ROW_X - 0.3, SOURCE_Y, 1, 2, "vh")
    wire(2, PORT_X, SOURCE_Y, ROW_X - 0.3, SOURCE_Y)
    label("SRC", 2, PORT_X + 0.2, SOURCE_Y)

    # Drop the drains on Metal2 below the gate bar, away from the source strip
    middle = (FOLLOWER_TOP + FOLLOWER_BOTTOM) / 2
    for column in columns[1::2]:
        via(column, middle, 1, 2, "vv")
        wire(2, column, middle, column, DRAIN_Y)
    wire(2, columns[1], DRAIN_Y, columns[3], DRAIN_Y)
    wire(2, columns[2], DRAIN_Y, columns[2], PORT_X)
    label("DRN", 2, columns[2], PORT_X + 0.2)

    # Add a tie strip on the open side of the follower
    edge = device["x"][1] + 0.7
    tap("p", edge, 0.36, edge + 0.36, FOLLOWER_TOP)


def strap(first, second, y):
    rect("Metal1", first, y - 0.15, second, y + 0.15)


def draw_resistor():
    print("layout: rppd row, eight segments and two dummies")
    heads = [rppd(ROW_X + PITCH * index, ROW_Y, SEGMENT_W, SEGMENT_L) for index in range(10)]
    centres = [centre for centre, _, _ in heads]
    bottom, top = heads[0][1], heads[0][2]

    # Chain the segments end to end, SRC entering at the bottom of the first
    for index in range(1, 8, 2):
        strap(centres[index], centres[index + 1], top)
    for index in range(2, 9, 2):
        strap(centres[index], centres[index + 1], bottom)
    wire(1, centres[1], SOURCE_Y, centres[1], bottom, COLUMN)

    # Tie both dummies to the ring, the right one together with the VSS end of XR8
    strap(0.36, centres[0], bottom)
    strap(centres[9], RING_RIGHT, bottom)
    for index in (0, 9):
        wire(1, centres[index], top, centres[index], RING_TOP, 0.3)


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kevco_vi.gds"
    begin("kevco_vi")
    draw_follower()
    draw_resistor()
    tie_ring(RING_RIGHT, RING_TOP)
    write(output)


if __name__ == "__main__":
    main()
