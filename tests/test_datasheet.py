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
    rows = 0
    for cell, config in datasheet.DRAWN:
        assert f"| {cell} | signoff/{config}.toml |" in table
        rows += len(tomllib.loads((datasheet.ROOT / f"signoff/{config}.limits.toml").read_text())["spec"])
    assert table.count("SIGNOFF PASS") == rows > len(datasheet.DRAWN)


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


def test_routed_power_from_the_flow_log(tmp_path):
    log = tmp_path / "spec/flow/tt/command.log"
    log.parent.mkdir(parents=True)
    log.write_text("flow: design area 4754 um2 (39% utilization)\nflow: logic power 4.227 uW at 1 MHz in the loop mode at "
                   "0.4 V (sg13g2_stdcell_typ_1p20V_25C.lib, nominal RC, build/flow/power.rpt)\n")
    assert datasheet.routed_power(tmp_path) == pytest.approx(4.227)
    with pytest.raises(datasheet.DatasheetError, match="open mode"):
        datasheet.routed_power(tmp_path, "open")
    with open(log, "a") as text:
        text.write("flow: open mode logic power 3.105 uW at 1 MHz at 0.4 V (sg13g2_stdcell_typ_1p20V_25C.lib, nominal RC, "
                   "build/flow/power_open.rpt)\n")
    assert datasheet.routed_power(tmp_path, "open") == pytest.approx(3.105)
    assert datasheet.routed_power(tmp_path) == pytest.approx(4.227)
    log.write_text("flow: design area 4754 um2 (39% utilization)\n")
    with pytest.raises(datasheet.DatasheetError, match="logic power"):
        datasheet.routed_power(tmp_path)


def test_routed_area_without_its_line_fails(tmp_path):
    log = tmp_path / "spec/flow/tt/command.log"
    log.parent.mkdir(parents=True)
    log.write_text("flow: worst setup slack 798.1808 ns\n")
    with pytest.raises(datasheet.DatasheetError, match="design area"):
        datasheet.routed_area(tmp_path)


def test_long_window_without_the_channel_run_fails(tmp_path):
    with pytest.raises(datasheet.counts.WaveformError, match="missing"):
        datasheet.long_window(tmp_path / "run", tmp_path / "channel")


def test_long_window_that_was_not_run_is_said_so_and_a_folder_without_its_file_fails(tmp_path):
    text = datasheet.long_window_text(tmp_path / "run", tmp_path / "channel", "a run", "the rehearsal")
    assert "was not run for this datasheet" in text and "counted" not in text
    (tmp_path / "channel").mkdir()
    with pytest.raises(datasheet.counts.WaveformError, match="missing"):
        datasheet.long_window_text(tmp_path / "run", tmp_path / "channel", "a run", "the rehearsal")


def test_resolution_that_was_not_run_is_said_so_and_a_table_without_its_listing_fails(tmp_path):
    assert "was not run for this datasheet" in datasheet.resolution_text(tmp_path / "resolution.csv")
    (tmp_path / "resolution.csv").write_text("corner,window\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.resolution_text(tmp_path / "resolution.csv")


def test_block_parameters_without_the_snr_runs_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="snr bench did not run at tt"):
        datasheet.block_parameters(tmp_path, "tt")


def test_resolution_tables_without_the_table_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make resolution"):
        datasheet.resolution_tables(tmp_path / "resolution.csv")


CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_bcs", "ff_hot_wcs")
SLOPE_HZ_PER_V = 781250.0
TEMP_COEFFICIENT = -200e-6
SUPPLY_COEFFICIENT = -1.0
INTERCEPT_HZ = -2000.0


def sweep_folder(run, corner, vdd, temp):
    return run / f"spec/osc_sweep/{corner}_temp_{temp}_vdd_{vdd}"


def slope(corner, vdd, temp):
    return (SLOPE_HZ_PER_V * (1 + 0.1 * CORNERS.index(corner)) * (1 + TEMP_COEFFICIENT * temp)
            * (1 + SUPPLY_COEFFICIENT * (vdd - 1.08)))


def write_sweeps(run, bow_hz=0.0):
    """osc_sweep logs at every corner and end, linear in VIN with a bow symmetric about 0.25 V."""
    for corner in CORNERS:
        for vdd in (1.08, 1.32):
            for temp in (0.0, 70.0):
                folder = sweep_folder(run, corner, vdd, temp)
                folder.mkdir(parents=True)
                lines = [f"osc_point {vin:g} {slope(corner, vdd, temp) * vin + INTERCEPT_HZ + bow_hz * ((vin - 0.25) / 0.15) ** 2:.6f}\n"
                         f"osc_shape {vin:g} 0.52 0.37" for vin in datasheet.posts.SWEEP_INPUTS]
                (folder / "run.log").write_text("\n".join(lines) + "\nosc_supply -0.01 183617\nosc_supply 0.01 178876\n")
    sample = run / "spec/osc_sweep/tt_sample_1"
    sample.mkdir()
    (sample / "run.log").write_text("osc_point 0.1 1000\n")


def test_sweep_ends_read_every_corner_and_end(tmp_path):
    write_sweeps(tmp_path)
    ends = datasheet.sweep_ends(tmp_path)
    assert len(ends) == 20
    inputs, frequencies = ends["ff_hot", 1.32, 70.0]
    assert inputs.tolist() == list(datasheet.posts.SWEEP_INPUTS)
    assert frequencies[0] == pytest.approx(slope("ff_hot", 1.32, 70.0) * 0.1 + INTERCEPT_HZ)


def test_gain_and_count_of_a_linear_sweep(tmp_path):
    write_sweeps(tmp_path)
    figures = datasheet.transfer_figures(datasheet.sweep_ends(tmp_path))

    # The count over 256 clocks of 1 us is 2 f (256 us)
    tt = figures["tt", 1.08, 0.0]
    assert tt["gain"] == pytest.approx(400.0)
    assert tt["count_low"] == pytest.approx(512e-6 * (SLOPE_HZ_PER_V * 0.1 + INTERCEPT_HZ))
    assert tt["span"] == pytest.approx(400.0 * 0.3)
    assert tt["lin_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["ff_hot_wcs", 1.32, 70.0]["gain"] == pytest.approx(512e-6 * slope("ff_hot_wcs", 1.32, 70.0))


def test_coefficient_and_sensitivity_on_the_mean_gain(tmp_path):
    write_sweeps(tmp_path)
    figures = datasheet.transfer_figures(datasheet.sweep_ends(tmp_path))
    coefficients = datasheet.temperature_coefficients(figures)
    sensitivities = datasheet.supply_sensitivities(figures)

    # A gain of g0 (1 + a T) gives (g70 - g0) / (mean x 70 K) = a / (1 + 35 K a)
    assert set(coefficients) == {(corner, vdd) for corner in CORNERS for vdd in (1.08, 1.32)}
    for value in coefficients.values():
        assert value == pytest.approx(TEMP_COEFFICIENT / (1 + 35 * TEMP_COEFFICIENT) * 1e6)
    assert set(sensitivities) == {(corner, temp) for corner in CORNERS for temp in (0.0, 70.0)}
    for value in sensitivities.values():
        assert value == pytest.approx(SUPPLY_COEFFICIENT / (1 + 0.12 * SUPPLY_COEFFICIENT) * 100)


def test_bow_of_a_quadratic_sweep(tmp_path):
    bow_hz = 4000.0
    write_sweeps(tmp_path, bow_hz)
    figures = datasheet.transfer_figures(datasheet.sweep_ends(tmp_path))
    tt = figures["tt", 1.08, 0.0]

    # A bow symmetric about the middle leaves the best-fit slope alone, and the squares' mean over
    # the seven inputs is 4/9 of the bow, so the ends lie 5/9 of it above the best-fit line
    assert tt["gain"] == pytest.approx(400.0)
    assert tt["count_low"] == pytest.approx(512e-6 * (SLOPE_HZ_PER_V * 0.1 + INTERCEPT_HZ + bow_hz))
    assert tt["lin_pct"] == pytest.approx(5 / 9 * bow_hz / (SLOPE_HZ_PER_V * 0.3) * 100)
    assert tt["endpoint_bow"] == pytest.approx(512e-6 * bow_hz)

    rows = {name: (where, residue, ph) for name, where, residue, ph in datasheet.calibration_residues(figures)}
    where, residue, ph = rows["Bow from the line through 0.1 V and 0.4 V"]

    # Every end bows by the same count, which is most pH where the gain is lowest
    assert where == "tt, 1.32 V, 70 C"
    assert residue == pytest.approx(512e-6 * bow_hz)
    assert ph == pytest.approx(residue / (figures["tt", 1.32, 70.0]["gain"] * 0.059))
    where, residue, _ = rows["Bow from the best-fit line"]
    assert residue == pytest.approx(figures[where_end(where)]["lin_pct"] / 100 * figures[where_end(where)]["span"])


def where_end(where):
    corner, vdd, temp = where.split(", ")
    return corner, float(vdd.removesuffix(" V")), float(temp.removesuffix(" C"))


def test_calibration_drifts_of_a_linear_sweep(tmp_path):
    write_sweeps(tmp_path)
    figures = datasheet.transfer_figures(datasheet.sweep_ends(tmp_path))
    rows = {name: (where, residue, ph) for name, where, residue, ph in datasheet.calibration_residues(figures)}
    coefficient = TEMP_COEFFICIENT / (1 + 35 * TEMP_COEFFICIENT)
    sensitivity = SUPPLY_COEFFICIENT / (1 + 0.12 * SUPPLY_COEFFICIENT)

    # One pH is the gain times 59 mV, so a gain drift over the 0.3 V span is the same in pH at every corner
    assert rows["Gain across the span, 27 to 70 C"][2] == pytest.approx(coefficient * 43 * 0.3 / 0.059)
    assert rows["Gain across the span, 27 to 0 C"][2] == pytest.approx(coefficient * -27 * 0.3 / 0.059)
    assert rows["Gain across the span, 10 mV more supply"][2] == pytest.approx(sensitivity * 0.01 * 0.3 / 0.059)

    # With a fixed intercept the count at 0.1 V moves as 0.1 V times the gain does
    where, residue, ph = rows["Count at 0.1 V, 27 to 70 C"]
    corner, vdd = where.split(", ")
    cold, hot = figures[corner, float(vdd.removesuffix(" V")), 0.0], figures[corner, float(vdd.removesuffix(" V")), 70.0]
    assert residue == pytest.approx((hot["count_low"] - cold["count_low"]) / 70 * 43)
    assert residue == pytest.approx(0.1 * (hot["gain"] - cold["gain"]) / 70 * 43)
    assert ph == pytest.approx(0.1 * coefficient * 43 / 0.059)
    assert rows["Bow from the best-fit line"][1] == pytest.approx(0.0, abs=1e-6)


def test_a_missing_end_is_named(tmp_path):
    write_sweeps(tmp_path)
    (sweep_folder(tmp_path, "ss_cold_bcs", 1.32, 0.0) / "run.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="ss_cold_bcs_temp_0.0_vdd_1.32/run.log is missing"):
        datasheet.sweep_ends(tmp_path)


def test_a_short_log_is_named(tmp_path):
    write_sweeps(tmp_path)
    log = sweep_folder(tmp_path, "ff_hot", 1.08, 70.0) / "run.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("osc_point 0.35 ")))
    with pytest.raises(datasheet.DatasheetError, match=r"ff_hot_temp_70.0_vdd_1.08/run.log gives 6 points, none at 0.35 V"):
        datasheet.sweep_ends(tmp_path)


def test_plots_of_every_end(tmp_path, monkeypatch):
    write_sweeps(tmp_path / "run", 4000.0)
    monkeypatch.setattr(datasheet, "DOC", tmp_path)
    ends = datasheet.sweep_ends(tmp_path / "run")
    datasheet.plot_transfer(ends, datasheet.transfer_figures(ends))
    for name in ("transfer.png", "linearity.png"):
        assert (tmp_path / name).stat().st_size > 10000


def test_loop_records_give_each_figure_line_and_name_a_missing_log(tmp_path):
    (tmp_path / "counts.log").write_text("make noise\nloop_record: tt, 0.4 V: count 114 against 113.78\nother\n"
                                         "loop_record: midscale at tt 71 counts\n")
    (tmp_path / "step.log").write_text("loop_record: tt, step from 0.1 to 0.4 V\n")
    lines = datasheet.loop_recorded(tmp_path).splitlines()
    assert lines[:3] == ["- `make loop-counts`: tt, 0.4 V: count 114 against 113.78",
                         "- `make loop-counts`: midscale at tt 71 counts", "- `make loop-step`: tt, step from 0.1 to 0.4 V"]
    assert lines[3].startswith("- `make loop-fastest`: no figure, because")
    assert lines[4].startswith("- `make loop-to-open`: no figure, because")
    assert lines[5].startswith("- `make temp-window`: no figure, because") and len(lines) == 6


def test_loop_rows_come_from_the_loop_configuration():
    names = [row["name"] for row in datasheet.loop_rows()]
    assert names[:4] == ["loop_count_tt", "loop_count_ss_cold", "loop_count_ff_hot", "loop_power_tt"]
    assert "osc_fmax" not in names


def balance_log(folder, name, text):
    (folder / name).mkdir(parents=True)
    (folder / name / "post.log").write_text(text)


def test_loop_drifts_take_each_corner_and_supply_but_no_sample(tmp_path):
    runs = tmp_path / "spec/loop_balance"
    balance_log(runs, "tt_vdd_1.08", "gain_drift_ppm_per_k = 3\ngain_drift_signed_ppm_per_k = -3\n")
    balance_log(runs, "ff_hot_wcs_vdd_1.32", "gain_drift_signed_ppm_per_k = 12.5\n")
    balance_log(runs, "tt_sample_3_vdd_1.2", "gain_drift_signed_ppm_per_k = 40\n")
    assert datasheet.loop_drifts(tmp_path) == {("ff_hot_wcs", 1.32): 12.5, ("tt", 1.08): -3.0}


def test_loop_drift_without_its_signed_line_fails(tmp_path):
    balance_log(tmp_path / "spec/loop_balance", "tt_vdd_1.08", "gain_drift_ppm_per_k = 3\n")
    with pytest.raises(datasheet.DatasheetError, match="gives no gain_drift_signed"):
        datasheet.loop_drifts(tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="holds no balance run"):
        datasheet.loop_drifts(tmp_path / "empty")


def test_drift_comparison_gives_each_modes_residue_at_70_c():
    # The open mode's gain falls from 330 to 310 counts/V between 0 and 70 C, -904.8 ppm/K on their mean
    figures = {("tt", 1.2, 0.0): {"gain": 330.0}, ("tt", 1.2, 70.0): {"gain": 310.0}}
    table = datasheet.drift_comparison_table(figures, {("tt", 1.2): 20.0}, {("tt", 1.2): -1.25}).splitlines()
    open_drift = -20 / (320 * 70) * 1e6
    open_counts = open_drift * 1e-6 * 43 * 320 * 0.3
    loop_gain = 256 / 0.9
    loop_counts = 20e-6 * 43 * loop_gain * 0.3
    assert table[2] == (f"| tt | 1.2 V | {open_drift:.0f} ppm/K | {open_counts:.2f} counts, {open_counts / (320 * 0.059):.3f} pH "
                        f"| 20.0 ppm/K | {loop_counts:.2f} counts, {loop_counts / (loop_gain * 0.059):.3f} pH | -1.2 ppm/K |")
    with pytest.raises(datasheet.DatasheetError, match="no temperature ends"):
        datasheet.drift_comparison_table(figures, {("ff_hot", 1.32): 1.0}, {("ff_hot", 1.32): 0.0})
    with pytest.raises(datasheet.DatasheetError, match="no steering drift"):
        datasheet.drift_comparison_table(figures, {("tt", 1.2): 20.0}, {})


def test_loop_steering_drift_is_read_by_its_own_name(tmp_path):
    runs = tmp_path / "spec/loop_balance"
    balance_log(runs, "tt_vdd_1.08", "gain_drift_signed_ppm_per_k = -3\nsteering_drift_signed_ppm_per_k = 0.5\n")
    assert datasheet.loop_drifts(tmp_path, "steering_drift_signed_ppm_per_k") == {("tt", 1.08): 0.5}
    balance_log(runs, "ss_cold_vdd_1.08", "gain_drift_signed_ppm_per_k = -3\n")
    with pytest.raises(datasheet.DatasheetError, match="gives no steering_drift_signed"):
        datasheet.loop_drifts(tmp_path, "steering_drift_signed_ppm_per_k")


def test_sinc3_paragraph_from_its_report(tmp_path):
    figures = {"synth_cells": 2905, "registers": 322, "cell_area_um2": 41742.1, "setup_slack_ns": 789.848,
               "hold_slack_ns": 0.107433, "power_mw": 0.0157017, "router_violations": 0}
    (tmp_path / "kevco_sinc3").mkdir()
    (tmp_path / "kevco_sinc3/report.json").write_text(json.dumps({"verdict": "PASS", "figures": figures}))
    text = datasheet.sinc3_text(tmp_path)
    assert "2905 cells (322 flip-flops, 41742 um2)" in text and "15.7 uW" in text and "0.107 ns" in text
    del figures["power_mw"]
    (tmp_path / "kevco_sinc3/report.json").write_text(json.dumps({"verdict": "PASS", "figures": figures}))
    with pytest.raises(datasheet.DatasheetError, match="power_mw"):
        datasheet.sinc3_text(tmp_path)


def test_resolution_tables_give_each_mode_and_output_with_its_run(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "DOC", tmp_path)
    rows = [{"mode": mode, "output": output, "corner": corner, "window": window, "clocks": length, "inputs": 8,
             "windows": 8, "low_input_v": 0.249, "high_input_v": 0.251, "gain_counts_per_v": length / 0.9,
             "rms_counts": 0.4, "rms_uv": 300.0 / length, "quantization_counts": 0.01, "quantization_uv": 2.0,
             "model_cpu_seconds": 10.0, "run": f"python -m kevco.resolution --channel-mode {mode} at commit abc1234"}
            for mode in ("open", "loop") for output in ("count", "word") for corner in ("tt", "ss_cold")
            for window, length in datasheet.resolution.LENGTHS.items() if corner == "tt" or window in (0, 3)]
    table = tmp_path / "resolution.csv"
    datasheet.resolution.write_table(rows, table)
    table.with_suffix(".txt").write_text(datasheet.resolution.format_table(rows))
    text, _ = datasheet.resolution_tables(table)
    for title in ("Open mode, window count", "Open mode, sinc-cubed word", "Loop mode, window count",
                  "Loop mode, sinc-cubed word"):
        assert f"{title}:" in text
    assert "| tt | 3 | 16384 | 61.04 Hz |" in text
    assert "no row at ss_cold in window modes 1, 2" in text
    assert "1, `python -m kevco.resolution --channel-mode open` at commit abc1234" in text
    assert "2, `python -m kevco.resolution --channel-mode loop` at commit abc1234" in text


def test_energy_table_of_known_powers():
    # 18 uW for 16468 clocks is 0.2964 uJ, and 25 nA of standby at 1.2 V adds 0.0295 uW
    table = datasheet.energy_table(18.0, 28.0, 25.0)
    assert "| open | 18.00 uW | 16468 | 0.296 uJ | at most 0.3 uJ | 0.326 uW | at most 0.5 uW |" in table
    assert "| loop | 28.00 uW | 16580 | 0.464 uJ | at most 0.5 uJ | 0.494 uW | at most 0.7 uW |" in table


def test_energy_table_without_a_power_says_so():
    assert "| open | no figure in this run |" in datasheet.energy_table(None, 28.0, 25.0)


def test_temp_corners_from_their_log(tmp_path):
    log = tmp_path / "corners.log"
    log.write_text("temp_corners: ss_cold, trimmed at 1.08 V\n"
                   "temp_corners: ss_cold: worst error 0.578 K over 0 to 70 C, the reading at 27 C moves by 0.319 K over "
                   "the other supplies\n"
                   "temp_corners: ff_hot: worst error 0.481 K over 0 to 70 C, the reading at 27 C moves by 0.155 K over "
                   "the other supplies\n")
    found = datasheet.temp_corners(log)
    assert found == {"ss_cold": (0.578, 0.319), "ff_hot": (0.481, 0.155)}
    table = datasheet.temp_corner_table(found)
    assert "| ss_cold | 1.08 V, 27 C | 0.578 K | 0.319 K |" in table


def test_temp_corners_without_their_log_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make temp-corners"):
        datasheet.temp_corners(tmp_path / "corners.log")
    (tmp_path / "corners.log").write_text("temp_corners: nothing here\n")
    with pytest.raises(datasheet.DatasheetError, match="no corner"):
        datasheet.temp_corners(tmp_path / "corners.log")


def test_ph_correction_of_a_10_k_step():
    table = datasheet.ph_correction_table(0.5, None)
    assert "| 2 pH | 0.067 pH | 0.0034 pH | no figure |" in table
