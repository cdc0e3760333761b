"""Standby and wake post tests."""

import math
import shutil
from pathlib import Path

import pytest

from kevco import power_down

CASES = Path(__file__).parent / "cases"


def run_folder(tmp_path, log, waves, bench):
    shutil.copy(CASES / log, tmp_path / "run.log")
    shutil.copy(CASES / waves, tmp_path / f"{bench}.txt")
    return tmp_path


def figure(text, name):
    values = [float(line.split(" = ")[1]) for line in text.splitlines() if line.startswith(f"{name} = ")]
    assert len(values) == 1, text
    return values[0]


def refused(arguments, capsys):
    assert power_down.main(arguments) == 1
    captured = capsys.readouterr()
    assert "wake_us = " not in captured.out
    assert captured.err.startswith(f"error: {arguments[0]} post:")
    return captured.err


def standby_arguments(folder, bench="standby"):
    return [bench, "--dir", str(folder), "--vdd", "1.2"]


def test_wake_of_a_known_exponential(tmp_path, capsys):
    # 1% low at PD's fall with a 10 us time constant enters the 0.05% band 10 ln 20 us later.
    folder = run_folder(tmp_path, "wake_run.log", "wake_slow.txt", "wake")
    assert power_down.main(["wake", "--dir", str(folder)]) == 0
    assert figure(capsys.readouterr().out, "wake_us") == pytest.approx(10 * math.log(20), abs=0.05)


@pytest.mark.parametrize("case, tau", [("wake_loop_dac_late.txt", 20), ("wake_loop_copy_late.txt", 20)])
def test_loop_wake_takes_the_later_current_in_either_order(tmp_path, capsys, case, tau):
    folder = run_folder(tmp_path, "wake_loop_run.log", case, "wake_loop")
    assert power_down.main(["wake_loop", "--dir", str(folder)]) == 0
    assert figure(capsys.readouterr().out, "wake_us") == pytest.approx(tau * math.log(20), abs=0.05)


def test_wake_that_ends_outside_the_band_gives_no_figure(tmp_path, capsys):
    folder = run_folder(tmp_path, "wake_run.log", "wake_offset.txt", "wake")
    assert power_down.main(["wake", "--dir", str(folder)]) == 0
    output = capsys.readouterr().out
    assert "wake: no figure, because" in output
    assert " = " not in output


@pytest.mark.parametrize("log, waves", [("wake_run.log", "wake_truncated.txt"),
                                        ("wake_transient_op.log", "wake_slow.txt")])
def test_cut_file_or_transient_operating_point_fails(tmp_path, capsys, log, waves):
    folder = run_folder(tmp_path, log, waves, "wake")
    refused(["wake", "--dir", str(folder)], capsys)


def test_standby_current_of_the_whole_channel(tmp_path, capsys):
    folder = run_folder(tmp_path, "standby_run.log", "standby_gated.txt", "standby")
    assert power_down.standby(folder, 1.2) == pytest.approx(12.5)
    output = capsys.readouterr().out
    assert figure(output, "standby_na") == pytest.approx(12.5)
    assert "rail stayed under 1.20 mV" in output


def test_standby_with_the_counter_rail_up_gives_no_figure(tmp_path, capsys):
    folder = run_folder(tmp_path, "standby_rail_up.log", "standby_gated.txt", "standby")
    with pytest.raises(power_down.settle.NoFigure, match="gated rail reached 0.95 V"):
        power_down.standby(folder, 1.2)


def test_standby_with_the_gated_clock_running_gives_no_figure(tmp_path, capsys):
    folder = run_folder(tmp_path, "standby_run.log", "standby_running.txt", "standby")
    with pytest.raises(power_down.settle.NoFigure, match="gated clock rose"):
        power_down.standby(folder, 1.2)


@pytest.mark.parametrize("log, waves, reason", [
    ("standby_run.log", "standby_stopped.txt", "CLK rose only 0 times"),
    ("standby_negative.log", "standby_gated.txt", "cannot draw"),
    ("standby_garbled.log", "standby_gated.txt", "not a number"),
    ("standby_transient_op.log", "standby_gated.txt", "transient one"),
    ("standby_run.log", "standby_truncated.txt", "before the run's stop"),
    ("standby_no_rail.log", "standby_gated.txt", "rail"),
])
def test_standby_refuses_a_stopped_clock_or_a_bad_file(tmp_path, capsys, log, waves, reason):
    folder = run_folder(tmp_path, log, waves, "standby")
    with pytest.raises((power_down.PowerDownError, power_down.settle.SettleError), match=reason):
        power_down.standby(folder, 1.2)


# Wake decks against the channel

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "circuits/kevco_channel.spice"
WAKE_DECKS = [ROOT / "benches/wake.sp", ROOT / "benches/wake_loop.sp"]
BLOCKS = ("kevco_bias", "kevco_vi", "kevco_loop", "kevco_osc_core")


def ports(block):
    words = next(line.split() for line in (ROOT / f"circuits/{block}.spice").read_text().splitlines()
                 if line.lower().startswith(f".subckt {block} "))
    return words[2:]


def instances(path):
    """{block: {port: node}} of the open chain's blocks in path, with the nodes of a 0 V sense source joined."""
    lines = [line.split("$")[0].split() for line in path.read_text().splitlines()]
    lines = [words for words in lines if words and not words[0].startswith("*")]
    joined = {}
    for words in lines:
        if words[0][0] in "vV" and len(words) == 4 and words[3] == "0" and "0" not in words[1:3]:
            joined[words[2].lower()] = words[1].lower()
    found = {}
    for words in lines:
        if words[0][0] in "xX" and words[-1] in BLOCKS:
            block = words[-1]
            nodes = [joined.get(node.lower(), node.lower()) for node in words[1:-1]]
            found[block] = dict(zip(ports(block), nodes))
    return found


def held_low(path, node):
    if node == "0":
        return True
    return any(words[0][0] == "v" and words[1:4] == [node, "0", "0"]
               for words in (line.lower().split() for line in path.read_text().splitlines()) if len(words) == 4)


@pytest.mark.parametrize("deck", WAKE_DECKS, ids=lambda path: path.stem)
def test_wake_deck_reaches_the_core_through_the_mode_switch_as_the_channel_does(deck):
    print(f"checking {deck.name} against {CHANNEL.name}")
    for path in (CHANNEL, deck):
        blocks = instances(path)
        follower, switch, core, bias = (blocks[name] for name in ("kevco_vi", "kevco_loop", "kevco_osc_core", "kevco_bias"))
        assert switch["DRN"] == follower["DRN"], path.name
        assert switch["IIN"] == core["IIN"] != follower["DRN"], path.name
        assert switch["PDN"] == bias["PDN"], path.name
        assert switch["RUN"] == core["EN"] or held_low(path, switch["RUN"]) and held_low(path, core["EN"]), path.name


def test_open_mode_wake_holds_run_and_loop_low():
    blocks = instances(WAKE_DECKS[0])
    assert held_low(WAKE_DECKS[0], blocks["kevco_loop"]["RUN"])
    assert held_low(WAKE_DECKS[0], blocks["kevco_loop"]["LOOP"])


# Counter wake behind its header

def test_counter_wake_with_its_outputs_held(tmp_path, capsys):
    folder = run_folder(tmp_path, "counter_wake_run.log", "counter_wake_held.txt", "counter_wake")
    assert power_down.main(standby_arguments(folder, "counter_wake")) == 0
    output = capsys.readouterr().out
    # The first point after PD's fall, 0.1 us later, is within 5% of VDD
    assert figure(output, "rail_up_us") == pytest.approx(0.1, abs=1e-6)
    assert figure(output, "stray_outputs") == 0
    # The late edge crosses half the supply between the points at 19.7 and 19.8 us, the next edge between
    # 20.4 and 20.5 us
    assert "the release of PD comes at 0.7500 us" in output


@pytest.mark.parametrize("case, name", [("counter_wake_count_stray.txt", "count3"),
                                        ("counter_wake_select_stray.txt", "sel_el")])
def test_counter_wake_counts_an_output_that_left_its_cleared_level_low_or_high(tmp_path, capsys, case, name):
    folder = run_folder(tmp_path, "counter_wake_run.log", case, "counter_wake")
    assert power_down.main(standby_arguments(folder, "counter_wake")) == 0
    output = capsys.readouterr().out
    assert figure(output, "stray_outputs") == 1
    assert f"left their cleared level: {name}" in output


def test_counter_wake_with_the_rail_up_after_the_release_gives_no_figure(tmp_path, capsys):
    folder = run_folder(tmp_path, "counter_wake_run.log", "counter_wake_late_rail.txt", "counter_wake")
    assert power_down.main(standby_arguments(folder, "counter_wake")) == 0
    output = capsys.readouterr().out
    assert "counter_wake: no figure, because the counter's gated rail was up only" in output
    assert " = " not in output


@pytest.mark.parametrize("log, waves", [("counter_wake_run.log", "counter_wake_truncated.txt"),
                                        ("standby_transient_op.log", "counter_wake_held.txt")])
def test_counter_wake_refuses_a_cut_file_or_a_bad_log(tmp_path, capsys, log, waves):
    folder = run_folder(tmp_path, log, waves, "counter_wake")
    assert power_down.main(standby_arguments(folder, "counter_wake")) == 1
    assert capsys.readouterr().err.startswith("error: counter_wake post:")
