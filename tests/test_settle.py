"""Start-up settle post tests."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from kevco import settle

CASES = Path(__file__).parent / "cases"


def run_folder(tmp_path, waves, bench="startup", log="settle_run.log"):
    shutil.copy(CASES / log, tmp_path / "run.log")
    shutil.copy(CASES / waves, tmp_path / f"{bench}.txt")
    return tmp_path


def figure(text):
    values = [float(line.split(" = ")[1]) for line in text.splitlines() if line.startswith("settle_us = ")]
    assert len(values) == 1, text
    return values[0]


def refused(folder, capsys, bench="startup"):
    assert settle.main([bench, "--dir", str(folder)]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert captured.err.startswith(f"error: {bench} settle post:")
    return captured.err


def no_figure(folder, capsys, bench="startup"):
    # The circuit did not do its job: the post exits 0 and prints no figure, so the row fails.
    assert settle.main([bench, "--dir", str(folder)]) == 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert f"{bench}: no figure, because" in captured.out
    return captured.out


def test_overshoot_gives_its_late_return(tmp_path, capsys):
    # The current leaves the band upwards 5 us after the ramp and returns for good at 70.8333 us.
    # The last exit would give 5 us, a return read at the lower edge about 80 us.
    assert settle.main(["startup", "--dir", str(run_folder(tmp_path, "settle_overshoot.txt"))]) == 0
    assert figure(capsys.readouterr().out) == pytest.approx(60.8333, abs=1e-3)


def test_slow_entry_without_overshoot(tmp_path, capsys):
    # 30 us ln 20 after the ramp, where the last exit from the band would give nothing.
    assert settle.main(["startup", "--dir", str(run_folder(tmp_path, "settle_slow.txt"))]) == 0
    assert figure(capsys.readouterr().out) == pytest.approx(30 * math.log(20), abs=1e-3)


@pytest.mark.parametrize("case, level", [("settle_dead.txt", "0.1000"), ("settle_high.txt", "1.0600")])
def test_current_that_never_settles_gives_no_figure(tmp_path, capsys, case, level):
    output = no_figure(run_folder(tmp_path, case), capsys)
    assert f"ends at {level} of its reference" in output


@pytest.mark.parametrize("case, reason", [("settle_truncated.txt", "whole line"), ("settle_short.txt", "before the run's stop")])
def test_truncated_file_fails(tmp_path, capsys, case, reason):
    assert reason in refused(run_folder(tmp_path, case), capsys)


def test_truncated_case_is_cut_inside_a_line():
    assert not (CASES / "settle_truncated.txt").read_text().endswith("\n")


def test_garbled_file_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, "settle_overshoot.txt")
    lines = (folder / "startup.txt").read_text().splitlines()
    lines[300] = lines[300].split()[0] + " 1.0e-06x"
    (folder / "startup.txt").write_text("\n".join(lines) + "\n")
    refused(folder, capsys)


def test_missing_waveform_fails(tmp_path, capsys):
    shutil.copy(CASES / "settle_run.log", tmp_path / "run.log")
    assert "missing" in refused(tmp_path, capsys)


def test_log_without_reference_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, "settle_overshoot.txt")
    (folder / "run.log").write_text("settle_run ramp_end 1e-05 stop 0.00016\n")
    assert "reference" in refused(folder, capsys)


def test_current_inside_the_band_gives_zero():
    time = np.linspace(0, 100e-6, 101)
    current = np.where(time < 10e-6, 0.0, 1.02e-6)
    assert settle.settle_time(time, current, 1e-6, 20e-6) == 0.0


def test_crossing_between_the_ramp_end_and_the_next_point():
    # The current is 0.9 of the reference at the ramp's end (30 us) and 1.0 at 40 us, so it
    # crosses 0.95 at 35 us.
    time = np.array([0, 20e-6, 40e-6, 60e-6])
    current = np.array([0, 0.8e-6, 1.0e-6, 1.0e-6])
    assert settle.settle_time(time, current, 1e-6, 30e-6) == pytest.approx(5e-6, rel=1e-9)


def test_core_running_ring_gives_the_figure(tmp_path, capsys):
    folder = run_folder(tmp_path, "settle_core_running.txt", "startup_core", "settle_core_run.log")
    assert settle.main(["startup_core", "--dir", str(folder)]) == 0
    output = capsys.readouterr().out
    rises = output.split("FM rises at ")[1].split(" us")[0].split(", ")
    assert [float(rise) for rise in rises] == pytest.approx([15.8, 31.8, 47.8], abs=0.01)
    assert figure(output) == pytest.approx(60.8333, abs=1e-3)


def test_core_ring_with_one_rise_in_50_us_gives_no_figure(tmp_path, capsys):
    # One rise at 40 us and one fall at 50 us lie within 50 us of EN, and the next rise is at 62 us.
    folder = run_folder(tmp_path, "settle_core_late.txt", "startup_core", "settle_core_run.log")
    assert "FM gives 1 rising edges" in no_figure(folder, capsys, "startup_core")


def test_core_needs_its_fm_line(tmp_path, capsys):
    folder = run_folder(tmp_path, "settle_core_running.txt", "startup_core", "settle_run.log")
    assert "settle_fm" in refused(folder, capsys, "startup_core")


def test_deck_that_refuses_its_reference_gives_no_figure(tmp_path, capsys):
    (tmp_path / "run.log").write_text("startup: reference outside 30% of n UT ln(K) / R, no figure\n")
    assert "reference outside 30%" in no_figure(tmp_path, capsys)
