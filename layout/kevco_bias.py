# KEVCO bias reference layout

import sys

from drawing import begin, cmim, COLUMN, label, mos, narrow_mos, rect, rppd, RULE, short_dummy, span, tap, turned, via, \
    wire, write

# Floor plan of the device rows, drawn with the rows along x and turned upright into the block
ROW_GAP = 0.5
N_START = 0.2
N_BOTTOM, N_WIDTH = 0.86, 10
NR_TRACK = N_BOTTOM + 0.6
PB_TRACK = N_BOTTOM + N_WIDTH - 0.6
WELL_BOTTOM = 11.7
P_BOTTOM, P_WIDTH = 12.4, 4
START_WIDTH = 1
SU_TRACK = P_BOTTOM + 0.5
NB_TRACK = P_BOTTOM + P_WIDTH - 0.6
NTAP = 17.0
WELL_TOP = NTAP + 0.36 + RULE["NW_e"]
SU_X = 105.6
LEAK_Y = 5.5
ISLAND = 7.4

# Power-down clamps of SU and NBIAS, one pair of fingers below XMS3 with the SU finger under the SU line
CLAMP_TOP, CLAMP_WIDTH = 3.0, 0.5
CLAMP_X = SU_X - 0.15
CLAMP_VIA = CLAMP_TOP - CLAMP_WIDTH / 2

# Resistor column, drawn upright beside the rows
RES_X = 18.2
RES_PITCH = 1.4
RES_Y = 0.61
RES_LENGTH = 110
END = 2 * RES_Y + RES_LENGTH
CAP = 8.0

# Footer under the string's foot, in block coordinates
FOOT_TOP, FOOT_WIDTH = -0.55, 1.0
FOOT_BAR = FOOT_TOP - FOOT_WIDTH - 0.37
FOOT_STRAP = FOOT_TOP - FOOT_WIDTH / 2
TIE_BOTTOM = FOOT_BAR - 0.18


def draw_nmos_row():
    print("layout: nMOS row 2A 2B 1 2C 2D with end dummies")

    # Place the units, with 2A and 2B sharing one Activ, 2C and 2D another
    x = N_START
    top = N_BOTTOM + N_WIDTH
    devices = []
    for fingers in (1, 4, 2, 4, 1):
        devices.append(mos("n", x, top, N_WIDTH, 8, fingers))
        x = devices[-1]["x"][1] + ROW_GAP
    left_dummy, pair_ab, diode, pair_cd, right_dummy = devices

    # Tie the dummies and the XM1 sources down to the substrate strip
    for dummy in (left_dummy, right_dummy):
        short_dummy(dummy)
        wire(1, dummy["columns"][0], N_BOTTOM, dummy["columns"][0], 0.18, COLUMN)
    for column in diode["columns"][0::2]:
        wire(1, column, N_BOTTOM, column, 0.18, COLUMN)
    drain = diode["columns"][1]
    wire(1, drain, top, drain, diode["bar"][2], COLUMN)

    # Collect sources on NR and drains on PBIAS, both on Metal2 across the fingers
    for device in (pair_ab, pair_cd):
        for index, column in enumerate(device["columns"]):
            via(column, NR_TRACK if index % 2 == 0 else PB_TRACK, 1, 2, "vh")
    wire(2, pair_ab["columns"][0], NR_TRACK, pair_cd["columns"][-1], NR_TRACK)

    # Join the gate bars of the five matched units
    bar_y = pair_ab["bar"][2]
    rect("Metal1", pair_ab["bar"][0], bar_y - 0.13, pair_cd["bar"][1], bar_y + 0.13)
    return {"nr": pair_ab["columns"][0], "pb": pair_ab["columns"][1], "bar_y": bar_y, "centre": sum(diode["x"]) / 2}


def draw_pmos_row(centre):
    print("layout: pMOS mirror, XM3 and XM4 interdigitated, with end dummies, and the PBIAS pull-up")

    # Centre the pair over XM1
    pair_x = centre - span(4, 4) / 2
    top = P_BOTTOM + P_WIDTH
    pair = mos("p", pair_x, top, P_WIDTH, 4, 4, bar="bottom")
    left = mos("p", pair_x - ROW_GAP - span(1, 4), top, P_WIDTH, 4, 1, bar="bottom")
    right = mos("p", pair["x"][1] + ROW_GAP, top, P_WIDTH, 4, 1, bar="bottom")

    # Put XMU beyond the left dummy, its drain on the PBIAS track below
    pull_up = mos("p", left["x"][0] - ROW_GAP - span(1, 0.25), P_BOTTOM + START_WIDTH, START_WIDTH, 0.25, 1, bar="bottom")
    rect("pSD", pull_up["x"][0] - RULE["pSD_c"], P_BOTTOM - RULE["pSD_i"], right["x"][1] + RULE["pSD_c"], top + RULE["pSD_i"])
    pull_up_source, pull_up_drain = pull_up["columns"]
    wire(1, pull_up_source, P_BOTTOM + START_WIDTH, pull_up_source, NTAP + 0.18, COLUMN)
    via(pull_up_drain, SU_TRACK, 1, 2, "vv")
    wire(2, pull_up_drain, PB_TRACK, pull_up_drain, SU_TRACK)

    # Lead the XMU gate out past its source, where the PDN riser is clear of the drain's
    pdn_x = pull_up["x"][0] - 0.5
    rect("Metal1", pdn_x - 0.2, pull_up["bar"][2] - 0.13, pull_up["bar"][1], pull_up["bar"][2] + 0.13)
    via(pdn_x, pull_up["bar"][2], 1, 3, "hvv")

    # Fingers run XM3 XM4 XM4 XM3, so the outer columns are NBIAS and the middle one the PBIAS diode
    outer, source, diode, _, _ = pair["columns"]
    for column in pair["columns"][1::2]:
        wire(1, column, top, column, NTAP + 0.18, COLUMN)
    wire(1, diode, P_BOTTOM, diode, pair["bar"][2], COLUMN)
    for column in pair["columns"][0::4]:
        via(column, NB_TRACK, 1, 2, "vh")
    for dummy in (left, right):
        short_dummy(dummy)
        wire(1, dummy["columns"][0], top, dummy["columns"][0], NTAP + 0.18, COLUMN)
    return {"left": pull_up["x"][0], "bar_y": pair["bar"][2], "centre": diode, "outer": outer, "gap": (outer + source) / 2,
            "pdn": (pdn_x, pull_up["bar"][2])}


def draw_startup(row):
    print("layout: start-up leg, its header and clamps, and its cap")

    # Put XMS2, the header XMS4 and XMS1 at the far end of the well, with the XMS1 gate bar under the SU line
    top = P_BOTTOM + START_WIDTH
    inject_x = SU_X - 0.7
    header = mos("p", inject_x - ROW_GAP - span(1, 0.25), top, START_WIDTH, 0.25, 1, bar="bottom")
    lift = mos("p", header["x"][0] - 0.82 - span(1, 4), top, START_WIDTH, 4, 1, bar="bottom")
    inject = mos("p", inject_x, top, START_WIDTH, 2, 1, bar="bottom")
    rect("pSD", lift["x"][0] - RULE["pSD_c"], P_BOTTOM - RULE["pSD_i"], inject["x"][1] + RULE["pSD_c"], top + RULE["pSD_i"])
    for device in (lift, header):
        source = device["columns"][0]
        wire(1, source, top, source, NTAP + 0.18, COLUMN)

    # Strap the header's drain to the XMS1 source over the Activ
    rect("Metal1", header["columns"][1] - COLUMN / 2, top - 0.1, inject["columns"][0] + COLUMN / 2, top + 0.2)

    # PBIAS reaches the XMS2 gate by the nMOS drain track
    gate_x = (lift["bar"][0] + lift["bar"][1]) / 2
    via(gate_x, lift["bar"][2], 1, 2, "hv")
    wire(2, gate_x, PB_TRACK, gate_x, lift["bar"][2])
    wire(2, row["pb"], PB_TRACK, gate_x, PB_TRACK)

    # XMS1 drains into NBIAS on the mirror's drain track
    drain = inject["columns"][1]
    via(drain, SU_TRACK, 1, 2, "vv")
    wire(2, drain, SU_TRACK, drain, NB_TRACK)

    # Gather SU from the XMS2 drain, the XMS1 gate, the XMS3 drain and the XMS5 drain on one Metal2 line
    leak = narrow_mos(SU_X, LEAK_Y, 0.15, 2)
    clamps = mos("n", CLAMP_X, CLAMP_TOP, CLAMP_WIDTH, 0.13, 2)
    lift_drain = lift["columns"][1]
    via(lift_drain, SU_TRACK, 1, 2, "vh")
    wire(2, lift_drain, SU_TRACK, SU_X, SU_TRACK)
    via(SU_X, inject["bar"][2], 1, 2, "hv")
    via(SU_X, LEAK_Y, 1, 2, "vv")
    via(SU_X, CLAMP_VIA, 1, 2, "vv")
    wire(2, SU_X, CLAMP_VIA, SU_X, SU_TRACK)

    # Take NBIAS down to the XMD drain, and the shared source to the substrate strip
    _, ground, nbias = clamps["columns"]
    via(nbias, CLAMP_VIA, 1, 2, "vv")
    wire(2, nbias, CLAMP_VIA, nbias, NB_TRACK)
    wire(1, ground, CLAMP_TOP - CLAMP_WIDTH, ground, 0.18, COLUMN)

    # Bring PD from the header's gate down to the clamps' gate bar on Metal3
    pd_x = (header["bar"][0] + header["bar"][1]) / 2
    clamp_gate = (clamps["bar"][0] + clamps["bar"][1]) / 2
    via(pd_x, header["bar"][2], 1, 3, "hhh")
    wire(3, pd_x, header["bar"][2], pd_x, clamps["bar"][2])
    wire(3, pd_x, clamps["bar"][2], clamp_gate, clamps["bar"][2])
    via(clamp_gate, clamps["bar"][2], 1, 3, "hvh")

    # Tie the XMS3 gate and source to a substrate strip at the end of the rows
    tie = END - 0.4
    rect("Metal1", leak["gate_x1"] - 0.3, LEAK_Y - 0.2, leak["source"] + COLUMN / 2, leak["bar_y"] + 0.13)
    wire(1, leak["source"], LEAK_Y, tie, LEAK_Y)
    tap("p", tie - 0.18, 0.36, tie + 0.18, WELL_BOTTOM - RULE["NW_f"] - 0.3)

    # Place the cap at the end, with its top plate lifted from an island below it
    x = END - 0.02 - RULE["Mim_c"] - CAP
    y = WELL_TOP - RULE["Mim_c"] - CAP
    cmim(x, y, CAP)
    via(SU_X, ISLAND, 2, 6, "xvhvh")
    rect("TopMetal1", SU_X - 0.82, ISLAND - 0.7, SU_X + 0.82, y + 1.5)

    # Drop the bottom plate to the strip in the Metal5 margin, beside the MIM rather than under it
    via(tie, y + 1.2, 1, 5, "vhvhh")
    return {"drain": drain, "right": inject["x"][1], "pd": (pd_x, LEAK_Y + 2.5)}


def draw_rows():
    row = draw_nmos_row()
    mirror = draw_pmos_row(row["centre"])
    startup = draw_startup(row)

    print("layout: mirror wiring, ties and n-well")

    # Join NBIAS to the nMOS gate bar and PBIAS to the nMOS drain track
    wire(2, mirror["outer"], NB_TRACK, startup["drain"], NB_TRACK)
    via(mirror["centre"], row["bar_y"], 1, 2, "hv")
    wire(2, mirror["centre"], row["bar_y"], mirror["centre"], NB_TRACK)
    via(mirror["gap"], mirror["bar_y"], 1, 2, "hv")
    wire(2, mirror["gap"], PB_TRACK, mirror["gap"], mirror["bar_y"])

    # Draw one well for every pMOS, and the ties of both rows
    well_left, well_right = mirror["left"] - RULE["NW_c"], startup["right"] + RULE["NW_c"]
    rect("NWell", well_left, WELL_BOTTOM, well_right, WELL_TOP)
    tap("n", well_left + RULE["NW_e"], NTAP, well_right - RULE["NW_e"], NTAP + 0.36)
    tap("p", 0.05, 0, END - 0.05, 0.36)
    return {**row, "pdn": mirror["pdn"], "pd": startup["pd"]}


def draw_resistors(nr_end, tie_x):
    print("layout: rppd string, four segments between two dummies")
    heads = []
    for index in range(6):
        heads.append(rppd(RES_X + index * RES_PITCH, RES_Y, 1, RES_LENGTH))

    # Join the implant and EXTBlock over the string, since the gaps between segments are below their notch rules
    rect("pSD", RES_X - RULE["Rppd_b"], 0, RES_X + 5 * RES_PITCH + 1 + RULE["Rppd_b"], END)
    rect("EXTBlock", RES_X - RULE["Rppd_b"], 0, RES_X + 5 * RES_PITCH + 1 + RULE["Rppd_b"], END)
    bottom, top = heads[0][1], heads[0][2]

    # Run the string XR4 XR3 XR2 XR1 from the tie column outwards, its foot RF under XR4 and the dummy on VSS
    for first, y in ((1, top), (2, bottom), (3, top)):
        rect("Metal1", heads[first][0] - 0.48, y - 0.15, heads[first + 1][0] + 0.48, y + 0.15)
    for y in (bottom, top):
        rect("Metal1", tie_x, y - 0.15, heads[0][0], y + 0.15)

    # Bring NR down the tie column to the XR1 head
    nr_x, nr_y = nr_end
    wire(2, nr_x, nr_y, tie_x, nr_y)
    wire(2, tie_x, nr_y, tie_x, bottom)
    wire(2, tie_x, bottom, heads[4][0], bottom)
    via(heads[4][0], bottom, 1, 2, "hh")

    # Feed the outer dummy from the tie column over the top heads
    outer = heads[5][0]
    via(tie_x, top, 1, 2, "vh")
    wire(2, tie_x, top, outer, top)
    for y in (bottom, top):
        via(outer, y, 1, 2, "hh")
    wire(2, outer, bottom, outer, top)
    return {"foot": heads[1][0], "bottom": bottom}


def draw_footer(string, tie_x, pdn):
    print("layout: footer XMF under the string's foot")

    # Centre the two fingers' shared drain under the XR4 head
    footer = mos("n", string["foot"] - span(2, 0.13) / 2, FOOT_TOP, FOOT_WIDTH, 0.13, 2, bar="bottom")
    left, drain, right = footer["columns"]
    wire(1, drain, FOOT_TOP, drain, string["bottom"], COLUMN)

    # Join both sources on Metal2 over the drain, and the near one to the tie column on Metal1
    for column in (left, right):
        via(column, FOOT_STRAP, 1, 2, "vh")
    wire(2, left, FOOT_STRAP, right, FOOT_STRAP)
    wire(1, tie_x, FOOT_STRAP, left, FOOT_STRAP)
    tap("p", tie_x - 0.18, TIE_BOTTOM, tie_x + 0.18, 0.05)

    # Run PDN from the XMU gate down the empty corner and along the bottom to the footer's gate bar
    pdn_x, pdn_y = pdn
    gate_x = (footer["bar"][0] + footer["bar"][1]) / 2
    wire(3, pdn_x, pdn_y, pdn_x, footer["bar"][2])
    wire(3, pdn_x, footer["bar"][2], gate_x, footer["bar"][2])
    via(gate_x, footer["bar"][2], 1, 3, "hhh")


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kevco_bias.gds"
    begin("kevco_bias")
    with turned(WELL_TOP, 0) as place:
        row = draw_rows()
    tie_x = place(0, 0.18)[0]
    string = draw_resistors(place(row["nr"], NR_TRACK), tie_x)
    pdn = place(*row["pdn"])
    draw_footer(string, tie_x, pdn)

    print("layout: port labels")
    label("VDD", 1, *place(70, NTAP + 0.18))
    label("VSS", 1, *place(50, 0.18))
    label("NBIAS", 2, *place(80, NB_TRACK))
    label("PBIAS", 2, *place(98, PB_TRACK))
    label("PD", 3, *place(*row["pd"]))
    label("PDN", 3, pdn[0], 20)
    write(output)


if __name__ == "__main__":
    main()
