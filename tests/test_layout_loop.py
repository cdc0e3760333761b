"""Loop filter layout tests."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "layout"))
import drawing  # noqa: E402
import kevco_loop  # noqa: E402


def shapes(cell, name):
    layer, datatype = drawing.LAYER[name + ".drawing"]
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]


@pytest.fixture
def channel():
    print("test: fresh cell and channel")
    drawing.begin("scratch")
    return kevco_loop.Channel()


def test_stub_of_another_net_too_close_fails(channel):
    channel.drop("PB", 10.0, 5.0)
    with pytest.raises(SystemExit, match="X1 stub at x = 10.40"):
        channel.drop("X1", 10.4, 5.0)


def test_stubs_that_share_a_net_or_keep_apart_pass(channel):
    channel.drop("PB", 10.0, 5.0)
    channel.drop("PB", 10.2, 6.0)
    channel.drop("X1", 10.8, 5.0)

    # A stub from above that ends above the first one's track clears it at the same x
    channel.drop("VSS", 10.0, 40.0)
    assert channel.reach["PB"] == [10.0, 10.2]
    assert channel.reach["X1"] == [10.8]


def test_net_reaching_one_place_fails(channel):
    for net in kevco_loop.ORDER:
        channel.land(net, 1.0)
        channel.land(net, 2.0)
    channel.reach["NC"] = [1.0]
    with pytest.raises(SystemExit, match="NC reaches fewer than two"):
        channel.draw()


def test_rectangular_cap_spreads_its_cuts_over_both_sides():
    cell = drawing.begin("scratch")
    drawing.cmim_rect(0, 0, 78, 39)
    (mim_x0, mim_y0), (mim_x1, mim_y1) = shapes(cell, "MIM")[0]
    assert (mim_x1 - mim_x0, mim_y1 - mim_y0) == pytest.approx((78, 39))
    cuts = shapes(cell, "Vmim")
    xs = sorted({round(low[0], 3) for low, _ in cuts})
    ys = sorted({round(low[1], 3) for low, _ in cuts})
    assert len(cuts) == len(xs) * len(ys)
    assert len(xs) == 61 and len(ys) == 30

    # Every cut keeps the enclosure of MIM.d
    enclosure = drawing.RULE["Mim_d"]
    assert min(xs) >= enclosure and min(ys) >= enclosure
    assert max(high[0] for _, high in cuts) <= 78 - enclosure
    assert max(high[1] for _, high in cuts) <= 39 - enclosure


def test_dogbone_gate_crosses_the_narrow_channel_only():
    cell = drawing.begin("scratch")
    device = drawing.dogbone(0, 0, 0.15, 0.13)
    active = shapes(cell, "Activ")
    channel_box = [box for box in active if box[1][1] - box[0][1] == pytest.approx(0.15)]
    assert len(channel_box) == 1
    gates = [box for box in shapes(cell, "GatPoly") if box[1][0] - box[0][0] == pytest.approx(0.13)]
    assert len(gates) == 1
    (gate_x0, gate_y0), (gate_x1, gate_y1) = gates[0]

    # The gate clears both heads by Gat.d and runs past the channel by Gat.c
    heads = [box for box in active if box[1][1] - box[0][1] == pytest.approx(0.3)]
    assert gate_x0 - heads[0][1][0] == pytest.approx(drawing.RULE["Gat_d"])
    assert heads[1][0][0] - gate_x1 == pytest.approx(drawing.RULE["Gat_d"])
    assert gate_y1 == pytest.approx(0.075 + drawing.RULE["Gat_c"])
    assert device["bar"][2] < heads[0][0][1]


def test_nand_stack_keeps_its_gates_apart(monkeypatch):
    print("test: switch gate's series nMOS pair")
    cell = drawing.begin("scratch")
    monkeypatch.setattr(kevco_loop, "channel", kevco_loop.Channel())
    end = kevco_loop.draw_nand_stack(10.0, 33.15, 38.78)
    reach = kevco_loop.channel.reach
    assert [len(reach[net]) for net in ("SWITCH", "LOOPN", "PDN")] == [1, 1, 1]

    # Each gate stub stands clear of the SWITCH stub, and the block's row ends past the last one
    assert reach["LOOPN"][0] < reach["SWITCH"][0] - kevco_loop.STUB_PITCH
    assert reach["PDN"][0] > reach["SWITCH"][0] + kevco_loop.STUB_PITCH
    assert end > reach["PDN"][0]

    # The two gate pads keep Gat.b between them
    pads = sorted(box for box in shapes(cell, "GatPoly") if box[1][0] - box[0][0] == pytest.approx(0.46))
    assert len(pads) == 2
    assert pads[1][0][0] - pads[0][1][0] >= drawing.RULE["Gat_b"]
