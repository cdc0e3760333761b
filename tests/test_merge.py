"""Merged extraction tests."""

from pathlib import Path

import pytest

from kevco import merge

CASE = Path(__file__).parent / "cases" / "merge_fingers.spice"


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("X")}


def test_fingers_merge_with_areas_on_their_own_nets():
    lines, fingers, count, dropped = merge.merge(CASE.read_text())
    found = devices(lines)
    assert (fingers, count, dropped) == (3, 2, 1)
    words = found["X1"]
    values = dict(word.split("=") for word in words if "=" in word)
    assert words[1:5] == ["a", "g", "VDD", "VDD"]
    assert float(values["w"]) == pytest.approx(12e-6)
    assert values["ng"] == "2"

    # X2 is drawn with drain and source swapped, so its as lands on the drain net a
    assert float(values["ad"]) == pytest.approx(2.5e-12)
    assert float(values["as"]) == pytest.approx(4e-12)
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
