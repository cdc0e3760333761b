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


BODIES = Path(__file__).parent / "cases" / "merge_bodies.spice"


def capacitance(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0][0] == "C":
            key = tuple(sorted(words[1:3]))
            found[key] = found.get(key, 0.0) + float(words[3])
    return found


def test_bodies_move_to_the_ends_of_their_segments():
    lines, count, moved, lost = merge.move_bodies(BODIES.read_text().splitlines())
    found = capacitance(lines)
    assert count == 3
    assert not any(line.startswith("Rfloat") for line in lines)
    assert not any("body" in line for line in lines if not line.startswith("*"))

    # Each body's 4 fF to VSS lands half on each end, and the shared middle gets both halves
    assert found[("A", "VSS")] == pytest.approx(1e-15 + 2e-15)
    assert found[("VSS", "mid")] == pytest.approx(4e-15)
    assert found[("B", "VSS")] == pytest.approx(2e-15 + 3e-15 + 1e-17)
    assert moved == pytest.approx(4e-15 * 2 + 2e-16 * 4 + 1e-16 + 3e-15 + 1e-17)

    # The dummy body's part to its own rail, and each body's part to its own ends, vanish
    assert lost == pytest.approx(3e-15 + 4 * 1e-16 + 0.25e-16)


def test_a_body_of_no_segment_fails():
    text = BODIES.read_text().replace("X2 VSS VSS VSS rppd l=10u w=1u\n", "")
    with pytest.raises(merge.MergeError, match="belongs to no single rppd segment"):
        merge.move_bodies(text.splitlines())
