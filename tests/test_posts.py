"""Bench post tests."""

import shutil
from pathlib import Path

import pytest

from kevco import posts

CASES = Path(__file__).parent / "cases"


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def sweep_folder(tmp_path, drop=None):
    lines = (CASES / "osc_sweep_run.log").read_text().splitlines()
    (tmp_path / "run.log").write_text("\n".join(line for line in lines if line != drop) + "\n")
    return tmp_path


def test_osc_sweep_figures(tmp_path, capsys):
    assert posts.main(["osc_sweep", "--dir", str(sweep_folder(tmp_path))]) == 0
    found = figures(capsys.readouterr().out)
    # The middle point sits 1 kHz above a 625 kHz/V line, and the fit leaves it 6/7 of that off.
    assert found["lin_pct"] == pytest.approx(6 / 7 * 1000 / 187500 * 100, abs=1e-4)
    assert found["f_hi_khz"] == pytest.approx(250.0)
    assert found["span_khz"] == pytest.approx(187.5)
    assert found["vdd_sens_pct_per_v"] == pytest.approx((156700 - 157800) / 0.02 / 157250 * 100, abs=1e-3)


def test_osc_sweep_with_a_missing_point_prints_no_figure(tmp_path, capsys):
    assert posts.main(["osc_sweep", "--dir", str(sweep_folder(tmp_path, "osc_point 0.3 187500"))]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "0.3 V" in captured.err


@pytest.mark.parametrize("line", ["osc_point 0.45 nan", "osc_supply_skipped in mismatch sample 4"])
def test_osc_sweep_refuses_a_garbled_point_or_a_log_that_skips_and_steps(tmp_path, capsys, line):
    folder = sweep_folder(tmp_path)
    with open(folder / "run.log", "a") as log:
        log.write(line + "\n")
    assert posts.main(["osc_sweep", "--dir", str(folder)]) == 1
    assert " = " not in capsys.readouterr().out


def channel_folder(tmp_path, middle="known"):
    for vin in posts.CHANNEL_INPUTS:
        shutil.copy(CASES / f"channel_{middle if vin == 0.25 else 'known'}.txt", tmp_path / f"channel_{vin:g}.txt")
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    return tmp_path


def test_channel_refuses_a_span_under_61_counts(tmp_path, capsys):
    assert posts.main(["channel", "--dir", str(channel_folder(tmp_path)), "--vdd", "1.2"]) == 1
    captured = capsys.readouterr()
    assert "span 0" in captured.err
    assert "mid_error_counts" not in captured.out


def test_channel_refuses_a_transient_operating_point(tmp_path, capsys):
    folder = channel_folder(tmp_path)
    (folder / "run.log").write_text("Note: Transient op started\nNote: Transient op finished successfully\n")
    assert posts.main(["channel", "--dir", str(folder), "--vdd", "1.2"]) == 1
    assert "took a transient one" in capsys.readouterr().err


@pytest.mark.parametrize("middle", ["disagree", "flat_sd", "truncated"])
def test_channel_refuses_a_bad_window(tmp_path, capsys, middle):
    assert posts.main(["channel", "--dir", str(channel_folder(tmp_path, middle)), "--vdd", "1.2"]) == 1
    assert "mid_error_counts" not in capsys.readouterr().out


def test_channel_window_count(capsys):
    assert posts.channel_window(CASES / "channel_known.txt", 1.2, 0.25) == 128
    assert "0.25 V gives 128 counts" in capsys.readouterr().out


def test_channel_needs_a_supply(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert posts.main(["channel", "--dir", str(channel_folder(tmp_path))]) == 1


def test_osc_sweep_in_a_later_mismatch_sample_skips_the_supply_figure(tmp_path, capsys):
    lines = [line for line in (CASES / "osc_sweep_run.log").read_text().splitlines() if not line.startswith("osc_supply")]
    (tmp_path / "run.log").write_text("\n".join(lines + ["osc_supply_skipped in mismatch sample 4"]) + "\n")
    assert posts.main(["osc_sweep", "--dir", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert "vdd_sens_pct_per_v" not in found
    assert found["f_hi_khz"] == pytest.approx(250.0)


def power_folder(tmp_path, waves="known", start=100.7e-6, stop=120.5e-6):
    shutil.copy(CASES / f"channel_{waves}.txt", tmp_path / "power.txt")
    (tmp_path / "run.log").write_text(f"power_uw = 15.0\npower_window {start:.6e} {stop:.6e}\n")
    return tmp_path


def test_power_window_agrees_with_fm(tmp_path, capsys):
    # Rising edges 101 to 120 read 10 ones, and FM toggles 10 times from edge 99 to edge 119.
    assert posts.main(["power", "--dir", str(power_folder(tmp_path)), "--vdd", "1.2"]) == 0
    assert "10 ones of SD over 19.8 clock periods" in capsys.readouterr().out


def test_power_refuses_sd_that_drops_an_fm_edge(tmp_path, capsys):
    assert posts.main(["power", "--dir", str(power_folder(tmp_path, "dropped_edge")), "--vdd", "1.2"]) == 1
    assert "10 ones but FM has 11 edges" in capsys.readouterr().err


@pytest.mark.parametrize("stop", [115.0e-6, 121.5e-6])
def test_power_refuses_an_average_outside_16_to_20_clock_periods(tmp_path, capsys, stop):
    assert posts.main(["power", "--dir", str(power_folder(tmp_path, stop=stop)), "--vdd", "1.2"]) == 1
    assert "clock periods, not 16 to 20" in capsys.readouterr().err


def test_power_refuses_flat_sd(tmp_path, capsys):
    assert posts.main(["power", "--dir", str(power_folder(tmp_path, "flat_sd")), "--vdd", "1.2"]) == 1
    assert "never toggles" in capsys.readouterr().err


def test_power_refuses_a_transient_operating_point(tmp_path, capsys):
    folder = power_folder(tmp_path)
    with open(folder / "run.log", "a") as log:
        log.write("Note: Transient op started\nNote: Transient op finished successfully\n")
    assert posts.main(["power", "--dir", str(folder), "--vdd", "1.2"]) == 1
    assert "took a transient one" in capsys.readouterr().err


def test_power_needs_its_window_line(tmp_path, capsys):
    folder = power_folder(tmp_path)
    (folder / "run.log").write_text("power_uw = 15.0\n")
    assert posts.main(["power", "--dir", str(folder), "--vdd", "1.2"]) == 1
