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


@pytest.fixture
def open_report(monkeypatch):
    """The flow's power report of the open mode, 3.5 uW in all."""
    monkeypatch.setattr(posts, "OPEN_POWER_REPORT", CASES / "power_open.rpt")
    return CASES / "power_open.rpt"


def power_folder(tmp_path, waves="known", start=100.7e-6, stop=120.5e-6, analog="1.250000e+01"):
    shutil.copy(CASES / f"channel_{waves}.txt", tmp_path / "power.txt")
    (tmp_path / "run.log").write_text(f"power_window {start:.6e} {stop:.6e}\npower_analog {analog}\n")
    return tmp_path


def test_power_window_agrees_with_fm(tmp_path, capsys, open_report):
    # Rising edges 101 to 120 read 10 ones, and FM toggles 10 times from edge 99 to edge 119.
    assert posts.main(["power", "--dir", str(power_folder(tmp_path)), "--vdd", "1.2"]) == 0
    assert "10 ones of SD over 19.8 clock periods" in capsys.readouterr().out


def test_power_adds_the_open_modes_logic_power_to_the_analog_supply(tmp_path, capsys, open_report):
    assert posts.main(["power", "--dir", str(power_folder(tmp_path)), "--vdd", "1.2"]) == 0
    out = capsys.readouterr().out
    found = figures(out)
    assert found["analog_power_uw"] == pytest.approx(12.5)
    assert found["logic_power_uw"] == pytest.approx(3.5)
    assert found["power_uw"] == pytest.approx(16.0)
    assert str(open_report) in out


def test_power_reads_the_report_that_it_is_given(tmp_path):
    report = tmp_path / "power_open.rpt"
    shutil.copy(CASES / "power_open.rpt", report)
    found = posts.power(power_folder(tmp_path, analog="1.000000e+01"), 1.2, report)
    assert found == pytest.approx({"analog_power_uw": 10.0, "logic_power_uw": 3.5, "power_uw": 13.5})


def test_power_without_the_flows_report_prints_no_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(posts, "OPEN_POWER_REPORT", tmp_path / "power_open.rpt")
    assert posts.main(["power", "--dir", str(power_folder(tmp_path)), "--vdd", "1.2"]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "power_open.rpt is missing" in captured.err


@pytest.mark.parametrize("old, new", [("3.500000e-06 100.0%", "7.000000e-06 100.0%"), ("unannotated     0", "unannotated     9"),
                                      ("2.950000e-06", "n/a"), ("Total ", "Sum ")])
def test_power_with_a_garbled_report_prints_no_figure(tmp_path, capsys, monkeypatch, old, new):
    report = tmp_path / "power_open.rpt"
    report.write_text((CASES / "power_open.rpt").read_text().replace(old, new))
    monkeypatch.setattr(posts, "OPEN_POWER_REPORT", report)
    assert posts.main(["power", "--dir", str(power_folder(tmp_path)), "--vdd", "1.2"]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "no logic power" in captured.err


def test_power_refuses_sd_that_drops_an_fm_edge(tmp_path, capsys, open_report):
    assert posts.main(["power", "--dir", str(power_folder(tmp_path, "dropped_edge")), "--vdd", "1.2"]) == 1
    captured = capsys.readouterr()
    assert "10 ones but FM has 11 edges" in captured.err
    assert " = " not in captured.out


@pytest.mark.parametrize("stop", [115.0e-6, 121.5e-6])
def test_power_refuses_an_average_outside_16_to_20_clock_periods(tmp_path, capsys, stop, open_report):
    assert posts.main(["power", "--dir", str(power_folder(tmp_path, stop=stop)), "--vdd", "1.2"]) == 1
    assert "clock periods, not 16 to 20" in capsys.readouterr().err


def test_power_refuses_flat_sd(tmp_path, capsys, open_report):
    assert posts.main(["power", "--dir", str(power_folder(tmp_path, "flat_sd")), "--vdd", "1.2"]) == 1
    captured = capsys.readouterr()
    assert "never toggles" in captured.err
    assert " = " not in captured.out


def test_power_refuses_a_transient_operating_point(tmp_path, capsys, open_report):
    folder = power_folder(tmp_path)
    with open(folder / "run.log", "a") as log:
        log.write("Note: Transient op started\nNote: Transient op finished successfully\n")
    assert posts.main(["power", "--dir", str(folder), "--vdd", "1.2"]) == 1
    assert "took a transient one" in capsys.readouterr().err


def test_power_needs_its_window_line(tmp_path, capsys, open_report):
    folder = power_folder(tmp_path)
    (folder / "run.log").write_text("power_analog 1.250000e+01\n")
    assert posts.main(["power", "--dir", str(folder), "--vdd", "1.2"]) == 1


@pytest.mark.parametrize("analog", [None, "nan", "-1.250000e+01", "12.5 uW"])
def test_power_needs_one_readable_analog_supply(tmp_path, capsys, open_report, analog):
    folder = power_folder(tmp_path)
    lines = [line for line in (folder / "run.log").read_text().splitlines() if not line.startswith("power_analog")]
    (folder / "run.log").write_text("\n".join(lines + ([f"power_analog {analog}"] if analog else [])) + "\n")
    assert posts.main(["power", "--dir", str(folder), "--vdd", "1.2"]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "analog" in captured.err
