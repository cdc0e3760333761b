"""Steering block layout tests."""

import re
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import drawing  # noqa: E402
import kevco_steer  # noqa: E402
from kevco import merge  # noqa: E402


def segments(pattern=r"XR[UL]\d+", block="kevco_steer"):
    text = (ROOT / f"circuits/{block}.spice").read_text()
    return [line for line in text.splitlines() if re.match(pattern + r" .* rppd ", line)]


def sizes(line):
    values = dict(word.split("=") for word in line.split() if "=" in word)
    return values["w"], values["l"]


# Length in um of a string of rppd segments, with each end counted as its length of body
def resistive_length(lines):
    total = 0.0
    for line in lines:
        width, length = (float(value.rstrip("u")) for value in sizes(line))
        total += length / width + 2 * merge.END_LENGTH * 1e6
    return total


def test_divider_parts_share_the_middle_slot_as_centroid():
    print("test: divider slots and centroids")
    upper, lower = kevco_steer.UPPER, kevco_steer.LOWER
    assert (len(upper), len(lower)) == (13, 3)
    assert sorted(upper + lower + kevco_steer.DUMMIES) == list(range(kevco_steer.SLOTS))
    middle = (kevco_steer.SLOTS - 1) / 2
    assert sum(upper) / len(upper) == pytest.approx(middle)
    assert sum(lower) / len(lower) == pytest.approx(middle)


def test_schematic_segments_are_the_drawn_units():
    print("test: schematic divider against the drawn units")
    found = segments()
    assert len(found) == 16
    for line in found:
        assert sizes(line) == (f"{kevco_steer.SEGMENT_W:g}u", f"{kevco_steer.SEGMENT_L:g}u")
    assert 13 * kevco_steer.SEGMENT_L == pytest.approx(5057)
    assert 3 * kevco_steer.SEGMENT_L == pytest.approx(1167)


def test_schematic_dump_string_is_the_drawn_string():
    print("test: schematic dump string against the drawn segments")
    found = segments(r"XRD\d+")
    assert len(found) == len(kevco_steer.STRING_SEGMENTS) == 7
    assert sorted(kevco_steer.STRING_SEGMENTS + kevco_steer.STRING_DUMMIES) == list(range(kevco_steer.STRING_SLOTS))
    for line in found:
        assert sizes(line) == (f"{kevco_steer.STRING_W:g}u", f"{kevco_steer.STRING_L:g}u")


def test_dump_string_is_three_point_two_times_the_converter_resistor():
    print("test: dump string against 3.2 times kevco_vi's R, ends included")
    string = resistive_length(segments(r"XRD\d+"))
    converter = resistive_length(segments(r"XR\d+", "kevco_vi"))
    assert len(segments(r"XR\d+", "kevco_vi")) == 8
    assert string / converter == pytest.approx(3.2, rel=2e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_close_verticals_of_two_nets_are_refused_in_either_order(monkeypatch, order):
    print("test: Metal2 verticals of two nets 0.3 um apart")
    monkeypatch.setattr(kevco_steer, "verticals", [("a", 1.0, 0.0, 5.0), ("b", 1.3, 2.0, 8.0)][::order])
    with pytest.raises(SystemExit, match="meets"):
        kevco_steer.check_verticals()


@pytest.mark.parametrize("verticals", [
    [("a", 1.0, 0.0, 5.0), ("b", 1.5, 2.0, 8.0)],
    [("a", 1.0, 0.0, 5.0), ("a", 1.1, 2.0, 8.0)],
    [("a", 1.0, 0.0, 1.0), ("b", 1.0, 3.0, 4.0)]])
def test_verticals_apart_in_x_or_y_or_of_one_net_pass(monkeypatch, verticals):
    print("test: Metal2 verticals that keep their space")
    monkeypatch.setattr(kevco_steer, "verticals", verticals)
    kevco_steer.check_verticals()


def shapes(cell, name):
    layer, datatype = drawing.LAYER[name + ".drawing"]
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]


@pytest.mark.parametrize("kind", ["n", "p"])
def test_short_mos_gate_has_the_drawn_width_and_length(kind):
    print(f"test: short_mos {kind}, 0.15 um by 0.13 um")
    cell = drawing.begin("short")
    device = drawing.short_mos(kind, 0, 0, 0.15, 0.13)
    channel = gdstk.boolean(shapes(cell, "GatPoly"), shapes(cell, "Activ"), "and")
    assert len(channel) == 1
    (x0, y0), (x1, y1) = channel[0].bounding_box()
    assert (x1 - x0, y1 - y0) == (pytest.approx(0.13), pytest.approx(0.15))
    assert device["drain"] < x0 < x1 < device["source"]
    assert device["gate"][1] > 0.15 + drawing.BAR_GAP
    assert bool(shapes(cell, "pSD")) == (kind == "p")
