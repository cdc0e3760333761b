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


def standby_arguments(folder):
    return ["standby", "--dir", str(folder), "--vdd", "1.2"]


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


def test_standby_current_with_the_counter_leakage_beside_it(tmp_path, capsys):
    folder = run_folder(tmp_path, "standby_run.log", "standby_gated.txt", "standby")
    assert power_down.standby(folder, 1.2, report=CASES / "power_open.rpt") == pytest.approx(12.5)
    output = capsys.readouterr().out
    assert figure(output, "standby_na") == pytest.approx(12.5)
    # 63 nW of leakage at 1.2 V
    assert figure(output, "logic_leakage_na") == pytest.approx(52.5, abs=0.01)


def test_standby_with_the_gated_clock_running_gives_no_figure(tmp_path, capsys):
    folder = run_folder(tmp_path, "standby_run.log", "standby_running.txt", "standby")
    with pytest.raises(power_down.settle.NoFigure, match="gated clock rose"):
        power_down.standby(folder, 1.2, report=CASES / "power_open.rpt")


@pytest.mark.parametrize("log, waves, reason", [
    ("standby_run.log", "standby_stopped.txt", "CLK rose only 0 times"),
    ("standby_negative.log", "standby_gated.txt", "cannot draw"),
    ("standby_garbled.log", "standby_gated.txt", "not a number"),
    ("standby_transient_op.log", "standby_gated.txt", "transient one"),
    ("standby_run.log", "standby_truncated.txt", "before the run's stop"),
])
def test_standby_refuses_a_stopped_clock_or_a_bad_file(tmp_path, capsys, log, waves, reason):
    folder = run_folder(tmp_path, log, waves, "standby")
    with pytest.raises((power_down.PowerDownError, power_down.settle.SettleError), match=reason):
        power_down.standby(folder, 1.2, report=CASES / "power_open.rpt")


def test_standby_without_the_flow_report_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, "standby_run.log", "standby_gated.txt", "standby")
    with pytest.raises(power_down.PowerDownError, match="no leakage"):
        power_down.standby(folder, 1.2, report=tmp_path / "missing.rpt")
