"""Datasheet figure tests."""

import json
import math
import tomllib

import pytest

from kevco import datasheet

SWEEP_LOG = """osc_point 0.1 60000
osc_point 0.25 150000
osc_point 0.4 240000
osc_supply -0.01 151500
osc_supply 0.01 148500
"""


def entries(*pairs):
    return [{"row": "r", "where": where, "value": str(value), "unit": "u", "netlist": "layout"} for where, value in pairs]


@pytest.mark.parametrize("pairs", [(("tt", 1.0), ("ff_hot", 3.0)), (("ff_hot", 3.0), ("tt", 1.0))])
def test_worst_of_a_max_row_in_either_order(pairs):
    assert datasheet.worst({"max": 5}, entries(*pairs))["where"] == "ff_hot"


@pytest.mark.parametrize("pairs", [(("tt", 66.0), ("ss_cold", 72.5)), (("ss_cold", 72.5), ("tt", 66.0))])
def test_worst_of_a_min_row_in_either_order(pairs):
    assert datasheet.worst({"min": 50}, entries(*pairs))["where"] == "tt"


def test_supply_budget_of_a_known_sweep(tmp_path):
    log = tmp_path / "spec/osc_sweep/tt/run.log"
    log.parent.mkdir(parents=True)
    log.write_text(SWEEP_LOG)
    values = [{"row": "model_snr", "where": "tt", "value": "70", "unit": "dB", "netlist": "schematic"}]
    sensitivity, alone, equal, snr = datasheet.supply_budget(tmp_path, values)

    # -1 % per 10 mV is -100 %/V, so 1 V moves 150 kHz, against a signal of 90 kHz / sqrt(2) rms
    assert sensitivity == pytest.approx(-100.0)
    assert alone == pytest.approx(90e3 / math.sqrt(2) / 10 ** 2.5 / 150e3)
    assert equal == pytest.approx(90e3 / math.sqrt(2) / 10 ** 3.5 / 150e3)
    assert snr == 70


def test_supply_budget_without_steps_fails(tmp_path):
    log = tmp_path / "spec/osc_sweep/tt/run.log"
    log.parent.mkdir(parents=True)
    log.write_text(SWEEP_LOG.split("osc_supply")[0])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.supply_budget(tmp_path, [])


def test_stand_in_lines_of_the_check_log(tmp_path):
    log = tmp_path / "check.log"
    log.write_text("channel-check: channel_midscale at ss_cold: 1.0000 counts (at most 3), met\n"
                   "channel-check: supply_power at tt: 14.0700 uW (at most 40), MISSED\n"
                   "channel-check: channel_midscale at tt: garbled counts\n")
    found = datasheet.stand_in(log)
    assert found == {("channel_midscale", "ss_cold"): (1.0, "counts", "at most 3", True),
                     ("supply_power", "tt"): (14.07, "uW", "at most 40", False)}


def test_a_corner_without_a_figure_is_named(monkeypatch):
    monkeypatch.setattr(datasheet, "locked_rows", lambda: [{"name": "r", "max": 3, "unit": "counts"}])
    table = datasheet.results_table(entries(("tt", 1.0)), {}, ["tt", "ss_cold"])
    assert "| r | at most 3 counts | 1 counts | tt | extracted chain | met; no figure at ss_cold |" in table


def test_slack_rows_name_their_liberty_corner(tmp_path):
    log = tmp_path / "spec/flow/tt/command.log"
    log.parent.mkdir(parents=True)
    log.write_text("flow: worst hold slack 0.1147 ns at the fast corner (sg13g2_stdcell_fast_1p32V_m40C.lib, minimum RC)\n"
                   "flow: worst setup slack 798.5724 ns at the slow corner (sg13g2_stdcell_slow_1p08V_125C.lib, maximum RC)\n")
    places = datasheet.slack_corners(tmp_path)
    assert places["flow_setup_slack"] == "slow corner, sg13g2_stdcell_slow_1p08V_125C.lib, maximum RC"
    assert places["flow_hold_slack"] == "fast corner, sg13g2_stdcell_fast_1p32V_m40C.lib, minimum RC"


def test_slack_rows_without_the_flow_log_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="flow bench did not run"):
        datasheet.slack_corners(tmp_path)


def write_reports(folder, verdict="PASS"):
    for cell, config in datasheet.DRAWN:
        rows = tomllib.loads((datasheet.ROOT / f"signoff/{config}.limits.toml").read_text())["spec"]
        figures = {f"{cell}.area_um2": 1000.0, f"{cell}.wiring_fF": 50.0} | {f"spec.{row['name']}": 1.0 for row in rows}
        (folder / config).mkdir(parents=True)
        (folder / config / "report.json").write_text(json.dumps({"verdict": verdict, "figures": figures}))


def test_layout_table_gives_each_drawn_block(tmp_path):
    write_reports(tmp_path)
    table = datasheet.layout_table(tmp_path)
    for cell, config in datasheet.DRAWN:
        assert f"| {cell} | signoff/{config}.toml |" in table
    assert table.count("SIGNOFF PASS") == len(datasheet.DRAWN)


def test_layout_table_refuses_a_missing_report(tmp_path):
    write_reports(tmp_path)
    (tmp_path / "kevco_vi/report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="kevco_vi"):
        datasheet.layout_table(tmp_path)


def test_routed_area_from_the_flow_log(tmp_path):
    log = tmp_path / "spec/flow/tt/command.log"
    log.parent.mkdir(parents=True)
    log.write_text("flow: worst setup slack 798.1808 ns\nflow: design area 4754 um2 (39% utilization)\nsetup_slack_ns = 798.1808\n")
    assert datasheet.routed_area(tmp_path) == (4754.0, 39.0)


def test_routed_area_without_its_line_fails(tmp_path):
    log = tmp_path / "spec/flow/tt/command.log"
    log.parent.mkdir(parents=True)
    log.write_text("flow: worst setup slack 798.1808 ns\n")
    with pytest.raises(datasheet.DatasheetError, match="design area"):
        datasheet.routed_area(tmp_path)


def test_long_window_without_the_channel_run_fails(tmp_path):
    with pytest.raises(datasheet.counts.WaveformError, match="missing"):
        datasheet.long_window(tmp_path / "run", tmp_path / "channel")


def test_block_parameters_without_the_snr_runs_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="snr bench did not run at tt"):
        datasheet.block_parameters(tmp_path, "tt")


def test_resolution_tables_without_the_table_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make resolution"):
        datasheet.resolution_tables(tmp_path / "resolution.csv")
