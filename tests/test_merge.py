"""Merged extraction tests."""

from pathlib import Path

import pytest

from kevco import merge

CASE = Path(__file__).parent / "cases" / "merge_fingers.spice"


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("X")}


def test_fingers_merge_with_areas_on_their_own_nets():
    lines, fingers, count, dropped, segments, chains = merge.merge(CASE.read_text())
    found = devices(lines)
    assert (fingers, count, dropped, segments, chains) == (3, 2, 1, 0, 0)
    words = found["X1"]
    values = dict(word.split("=") for word in words if "=" in word)
    assert words[1:5] == ["a", "g", "VDD", "VDD"]
    assert float(values["w"]) == pytest.approx(12e-6)
    assert values["ng"] == "2"

    # X2 is drawn with drain and source swapped, so its as lands on the drain net a
    assert float(values["ad"]) == pytest.approx(2.5e-12, rel=1e-9, abs=0)
    assert float(values["as"]) == pytest.approx(4e-12, rel=1e-9, abs=0)
    assert float(values["pd"]) == pytest.approx(16e-6)
    assert float(values["ps"]) == pytest.approx(20e-6)


def test_other_length_stays_apart_and_dummy_goes():
    lines, *_ = merge.merge(CASE.read_text())
    found = devices(lines)
    assert "X0" not in found and "X2" not in found
    assert found["X3"][found["X3"].index("ng=1")] == "ng=1"
    assert any(line.startswith("X4 a VDD VSS rppd") for line in lines)
    assert "Cw0 a VSS 1.5e-15" in lines


def test_cut_netlist_fails():
    text = CASE.read_text().replace(".ends cell\n", "")
    with pytest.raises(merge.MergeError, match="cut short"):
        merge.merge(text)


def test_garbled_value_fails():
    text = CASE.read_text().replace("ad=2p", "ad=2q")
    with pytest.raises(merge.MergeError, match="cannot read"):
        merge.merge(text)


SEGMENTS = Path(__file__).parent / "cases" / "merge_segments.spice"


def test_segment_chain_joins_with_its_ends_and_wiring_moved():
    lines, _, _, dropped, segments, chains = merge.merge(SEGMENTS.read_text())
    found = devices(lines)
    assert (dropped, segments, chains) == (1, 3, 1)
    words = found["X1"]
    assert words[1:5] == ["A", "B", "VSS", "rppd"]
    values = dict(word.split("=") for word in words if "=" in word)

    # Two straps remove four ends of rzspec / rsh each
    assert float(values["l"]) == pytest.approx(250e-6 + 4 * 35e-6 / 260.0)
    assert values["w"] == "0.5u"
    assert "X2" not in found and "X3" not in found

    # s1 lies nearer A and s2 nearer B
    assert "Cw0 A VSS 2e-15" in lines and "Cw1 B VSS 3e-15" in lines
    assert "Cw2 A B 1e-16" in lines and "Cw4 body VSS 5e-15" in lines

    # A capacitor from a strap to the end that it moves to goes
    assert "Cw3 A B 4e-16" in lines
    assert not any(line.startswith("Cw5") for line in lines)


def test_strap_touched_by_another_device_or_width_stays():
    lines, *_ = merge.merge(SEGMENTS.read_text())
    found = devices(lines)
    assert found["X4"][1:3] == ["B", "t1"] and found["X5"][1:3] == ["t1", "VSS"]
    assert found["X7"][1:3] == ["G", "A"]
    assert "X8" not in found


def test_chain_of_other_widths_stays_apart():
    text = SEGMENTS.read_text().replace("X2 s2 s1 VSS rppd l=100u w=0.5u", "X2 s2 s1 VSS rppd l=100u w=1u")
    lines, _, _, _, segments, chains = merge.merge(text)
    assert (segments, chains) == (0, 0)
    assert "Cw0 s1 VSS 2e-15" in lines


def test_closed_loop_of_segments_fails():
    text = SEGMENTS.read_text().replace("X3 s2 B VSS", "X3 s2 s3 VSS").replace(
        "X4 B t1", "X9 s3 s1 VSS rppd l=1u w=0.5u\nX4 B t1")
    text = text.replace("X1 A s1 VSS rppd l=100u w=0.5u\n", "")
    with pytest.raises(merge.MergeError, match="closed loop"):
        merge.merge(text)


SCHEMATIC = """* cell
.subckt cell VDD VSS A B G
XM1 a g VDD VDD sg13_lv_pmos w=12u l=2u ng=2 $ pair
XM2 B g a VDD sg13_lv_pmos w=6u l=1u ng=1 $ other length
XM3 b2 g a VDD sg13_lv_pmos w=6u l=1u ng=1 $ same size and gate as XM2, another drain
.ends cell
"""


def test_merged_devices_take_the_names_of_the_schematic_devices_with_their_nets():
    lines, *_ = merge.merge(CASE.read_text())
    named, count = merge.rename(lines, merge.schematic_devices(SCHEMATIC, "cell"))
    found = devices(named)
    assert count == 2
    assert found["XM1"][1:5] == ["a", "g", "VDD", "VDD"]
    assert found["XM2"][1:5] == ["B", "g", "a", "VDD"]
    assert "X1" not in found and "X3" not in found


def test_schematic_of_another_cell_names_nothing():
    lines, *_ = merge.merge(CASE.read_text())
    named, count = merge.rename(lines, merge.schematic_devices(SCHEMATIC, "other"))
    assert count == 0 and named == lines


def test_two_schematic_devices_of_one_signature_name_neither():
    twin = SCHEMATIC.replace("XM3 b2 g a VDD", "XM3 B g a VDD")
    lines, *_ = merge.merge(CASE.read_text())
    named, count = merge.rename(lines, merge.schematic_devices(twin, "cell"))
    assert count == 1 and "X3" in devices(named)
