"""Datasheet from the last sign-off run."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import gdstk
import numpy as np

from . import counts, energy, flow, linefit, loop, model, posts, resolution, spectrum, spice, temperature

ROOT = spice.ROOT
LIMITS = ROOT / "signoff/kevco.limits.toml"
CORE_LIMITS = ROOT / "signoff/kevco_core.limits.toml"
LOOP_LIMITS = ROOT / "signoff/kevco_loop.limits.toml"
POWER_LIMITS = ROOT / "signoff/kevco_power.limits.toml"
TEMP_LIMITS = ROOT / "signoff/kevco_temp.limits.toml"
TEMP_CORNERS = ROOT / "build/temp/corners.log"
LOOP_RECORDS = ROOT / "build/loop"
LOOP_RECORDED = (("counts", "make loop-counts"), ("step", "make loop-step"), ("fastest", "make loop-fastest"),
                 ("to_open", "make loop-to-open"), ("temp_window", "make temp-window"))
DOC = ROOT / "doc"
# Each drawn block with its own configuration, which is named after the block but for the core
CONFIGS = {"kevco_osc_core": "kevco_core", "kevco_loop": "kevco_filter"}
DRAWN = tuple((block, CONFIGS.get(block, block)) for block in spice.BLOCKS)
STARTUP_FROM_US = 190
LONG_WINDOW = ROOT / "build/channel/tt_0.25_window1"
LONG_SETTING, LONG_INPUT, LONG_CORNER = 1, 0.25, "tt"
MODEL_ROWS = ("model_snr", "model_sndr_stretch", "model_agreement_tt", "model_agreement_ss_cold", "model_agreement_ff_hot")
LOGIC_ROWS = ("logic_bench", "logic_reset", "flow_setup_slack", "flow_hold_slack", "flow_route_violations")
# One count is one oscillator edge, so the 256-clock count is 2 f (256 us)
COUNT_SECONDS = 2 * 256 / model.CLOCK_HZ
SPAN_VOLTS = posts.SWEEP_INPUTS[-1] - posts.SWEEP_INPUTS[0]
PH_VOLTS = 0.059

# The electrode's Nernst slope moves by 1/T, 0.335 %/K at 25 C
NERNST_PER_K = 1 / 298.15
TEMP_STEP_K = 10.0
ISOPOTENTIAL_DISTANCES = (1, 2, 3)
CALIBRATION_TEMP = 27.0
SUPPLY_STEP = 0.01
PLOT_SIZE = (6, 4)
CORNER_COLOURS = ("tab:blue", "tab:green", "tab:red", "tab:purple", "tab:brown")
SUPPLY_STYLES = ("-", "--")
TEMP_MARKERS = ("v", "^")
# The model's long window runs in this clone's build, because the run being read may belong to
# another tree and must not be written to
MODEL_SCRATCH = ROOT / "build/datasheet"
STAND_IN = re.compile(r"^channel-check: (\w+) at (\w+): ([-+0-9.eE]+) (.+?) \((at (?:most|least) [-+0-9.eE]+)\), (met|MISSED)$")


class DatasheetError(RuntimeError):
    """The run's files cannot give the datasheet."""


def read_values(run):
    path = run / "spec/values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run signoff first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value", "unit", "netlist"} <= set(rows[0]):
        raise DatasheetError(f"{path} has no rows or lacks a column")
    return rows


def locked_rows():
    return [row for path in (LIMITS, CORE_LIMITS) for row in tomllib.loads(path.read_text())["spec"]]


def source(row, netlist):
    if row == "wake":
        return "extracted bias, op-amp, V-I converter and core, with the kit's buffer and inverter from their SPICE netlists"
    if row.startswith("standby") or row == "wake_loop":
        return "extracted chain of all seven blocks, with the kit's standard cells from their SPICE netlists"
    if row.startswith("loop_opamp"):
        return "the loop block's extraction, with the drawn bias block's"
    if row.startswith("loop_model"):
        return "model, from block runs on the extracted chain, with the estimated noise at SUM"
    if row.startswith("loop_agreement"):
        return "model against the channel in the loop mode on transistors, extracted chain"
    if row.startswith("loop_"):
        return "extracted chain of all seven blocks, with the kit's standard cells from their SPICE netlists"
    if row in ("temp_error_tt", "temp_supply_tt"):
        return "kevco_temp's schematic, with the loop mode's extracted blocks and the kit's standard cells from their SPICE netlists"
    if row == "temp_startup_tt":
        return "kevco_temp's schematic, with the extracted bias, op-amp and V-I converter and the co-simulated counter"
    if row.startswith("temp_") or row.startswith("mux_"):
        return "kevco_temp's schematic"
    if row.startswith("model_agreement"):
        return "model against the whole channel on transistors, extracted chain"
    if row in MODEL_ROWS:
        return "model, from block runs on the extracted chain"
    if row == "logic_reset":
        return "RTL and its gate netlist in the kit's cells"
    if row in LOGIC_ROWS:
        return "RTL" if row.startswith("logic") else "routed counter"
    # signoff names a run "schematic" when any cell in it has no layout, which with every block
    # drawn leaves only the kit's standard cells, and "configured" when it simulates the netlists
    # that [library] names, which are the merged extractions
    if netlist in ("layout", "configured"):
        return "extracted chain"
    if netlist == "schematic":
        if row == "supply_power":
            return ("extracted chain, the kit's standard cells from their SPICE netlists, and the routed counter "
                    "from the flow's power report")
        return "extracted chain, the kit's standard cells from their SPICE netlists"
    return netlist


def bound(spec):
    if "max" in spec and "min" in spec:
        return f"from {spec['min']:g} to {spec['max']:g}"
    if "max" in spec:
        return f"at most {spec['max']:g}"
    return f"at least {spec['min']:g}"


def worst(spec, entries):
    """The entry nearest to the row's bound, or beyond it."""
    pick = max if "max" in spec else min
    return pick(entries, key=lambda entry: float(entry["value"]))


def stand_in(check_log):
    """{(row, corner): (value, unit, bound, met)} from the log of make channel-check."""
    found = {}
    if check_log and check_log.is_file():
        for line in check_log.read_text(errors="replace").splitlines():
            if match := STAND_IN.match(line.strip()):
                found[(match[1], match[2])] = (float(match[3]), match[4], match[5], match[6] == "met")
    return found


def signoff_items(run):
    """{row: text} of signoff's spec items that did not pass, from its report."""
    path = run / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    items = json.loads(path.read_text()).get("checks", {}).get("spec", {}).get("items", [])
    return {item["name"]: item.get("text", "") for item in items if item.get("status") != "pass"}


def slack_corners(run):
    """{row: where} of the slack rows, naming the Liberty and RC corner that the flow found worst."""
    log = run / "spec/flow/tt/command.log"
    if not log.is_file():
        raise DatasheetError(f"{log} is missing; the flow bench did not run")
    try:
        found = flow.read_worst_lines(log.read_text(errors="replace"))
    except flow.FlowError as error:
        raise DatasheetError(f"{log}: {error}") from None
    return {f"flow_{side}_slack": f"{corner} corner, {liberty}, {rc} RC" for side, (_, corner, liberty, rc) in found.items()}


def loop_rows():
    return tomllib.loads(LOOP_LIMITS.read_text())["spec"]


def power_rows():
    return tomllib.loads(POWER_LIMITS.read_text())["spec"]


def temp_rows():
    return tomllib.loads(TEMP_LIMITS.read_text())["spec"]


def temp_corners(log=TEMP_CORNERS):
    """{corner: (worst error, supply shift)} in K from the log of make temp-corners."""
    if not log.is_file():
        raise DatasheetError(f"{log} is missing; run make temp-corners")
    found = {}
    for match in re.finditer(r"(?m)^temp_corners: (\w+): worst error ([-+0-9.eE]+) K over 0 to 70 C, the reading at "
                             r"27 C moves by ([-+0-9.eE]+) K over the other supplies$", log.read_text(errors="replace")):
        found[match[1]] = (float(match[2]), float(match[3]))
    if not found:
        raise DatasheetError(f"{log} gives no corner's figures")
    return found


def temp_corner_table(found):
    lines = ["| Corner | Trimmed at | Worst error over 0 to 70 C | Reading at 27 C over the other supplies |",
             "|---|---|---|---|"]
    for name, (error, shift) in found.items():
        lines.append(f"| {name} | {spice.corner(name)['vdd']:g} V, 27 C | {error:.3f} K | {shift:.3f} K |")
    return "\n".join(lines)


def ph_correction_table(error_k, corner_error_k=None):
    """pH error of a reading after a 10 K change of temperature, without and with the temperature mode's correction."""
    head = "| Distance from the isopotential point | Without correction | Corrected, tt | Corrected, worst other corner |"
    lines = [head, "|---|---|---|---|"]
    for distance in ISOPOTENTIAL_DISTANCES:
        plain = distance * NERNST_PER_K * TEMP_STEP_K
        tt = "no figure" if error_k is None else f"{distance * NERNST_PER_K * error_k:.4f} pH"
        other = "no figure" if corner_error_k is None else f"{distance * NERNST_PER_K * corner_error_k:.4f} pH"
        lines.append(f"| {distance} pH | {plain:.3f} pH | {tt} | {other} |")
    return "\n".join(lines)


def logged_figure(log, name, hint=""):
    """The number of the one line 'NAME = NUMBER' of a run's log."""
    if not log.is_file():
        raise DatasheetError(f"{log} is missing{hint}")
    found = re.findall(rf"(?m)^{name} = ([-+0-9.eE]+)\s*$", log.read_text(errors="replace"))
    if len(found) != 1:
        raise DatasheetError(f"{log} gives no single {name}")
    return float(found[0])


def energy_table(open_power, loop_power, standby, vdd=1.2, window=16384, period=1.0):
    """Energy of a reading with its wake and holds in each mode, and the average power at one reading a period."""
    lines = ["| Mode | Running power | Clocks from PD's fall | Energy of a reading | Target | Average power at one reading a second | Target |",
             "|---|---|---|---|---|---|---|"]
    for name, power, loop_mode, energy_target, average_target in (("open", open_power, False, 0.3, 0.5),
                                                                   ("loop", loop_power, True, 0.5, 0.7)):
        if power is None or standby is None:
            lines.append(f"| {name} | no figure in this run | | | | | |")
            continue
        clocks = energy.reading_clocks(window, loop_mode)
        reading = energy.reading_energy_uj(power, window, loop_mode)
        average = energy.average_power_uw(reading, standby, vdd, period, clocks * energy.CLOCK_SECONDS)
        lines.append(f"| {name} | {power:.2f} uW | {clocks} | {reading:.3f} uJ | at most {energy_target:g} uJ | "
                     f"{average:.3f} uW | at most {average_target:g} uW |")
    return "\n".join(lines)


def results_table(values, stand_ins, corners, open_items=None, places=None, rows=None):
    lines = ["| Row | Limit | Worst | Where | From | Status |", "|---|---|---|---|---|---|"]
    for spec in rows or locked_rows():
        entries = [entry for entry in values if entry["row"] == spec["name"] and entry["value"] not in ("", None)]
        expected = spec.get("corners", corners[:1] if spec.get("samples") else corners)
        missing = [corner for corner in expected if not any(entry["where"].split()[0] == corner for entry in entries)]
        mine = {corner: figure for (row, corner), figure in stand_ins.items() if row == spec["name"]}
        limit = f"{bound(spec)} {spec['unit']}"
        stretch = " (stretch, gates nothing)" if spec.get("stretch") else ""
        if missing and mine:
            corner, (value, _, _, _) = (max if "max" in spec else min)(mine.items(), key=lambda item: item[1][0])
            met = all(figure[3] for figure in mine.values())
            why = (open_items or {}).get(spec["name"], "").split(",")[0] or f"no figure at {', '.join(missing)}"
            lines.append(f"| {spec['name']} | {limit} | {value:.4g} {spec['unit']} | {corner} | step-limited PSP build, extracted chain | "
                         f"{'met' if met else 'missed'} in make channel-check; signoff's row with the kit's model: {why} |")
        elif entries:
            pick = worst(spec, entries)
            value = float(pick["value"])
            met = value <= spec["max"] if "max" in spec else value >= spec["min"]
            gap = f"; no figure at {', '.join(missing)}" if missing else ""
            where = (places or {}).get(spec["name"], pick["where"])
            lines.append(f"| {spec['name']} | {limit} | {value:.4g} {spec['unit']} | {where} | {source(spec['name'], pick['netlist'])} "
                         f"| {'met' if met else 'missed'}{stretch}{gap} |")
        else:
            lines.append(f"| {spec['name']} | {limit} | | | | no figure in this run |")
    return "\n".join(lines)


def locked(name):
    return next(row for row in locked_rows() if row["name"] == name)


def sweep_ends(run):
    """{(corner, vdd, temp): (inputs, frequencies)} of osc_sweep at every corner and supply and temperature end."""
    spec = locked("osc_linearity")
    corners = spec.get("corners", [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]])
    inputs = np.array(posts.SWEEP_INPUTS)
    ends = {}
    for corner in corners:
        for vdd in spec["at"]["vdd"]:
            for temp in spec["at"]["temp"]:
                log = run / f"spec/osc_sweep/{corner}_temp_{float(temp)}_vdd_{float(vdd)}/run.log"
                if not log.is_file():
                    raise DatasheetError(f"{log} is missing; osc_sweep did not run at {end_name(corner, vdd, temp)}")
                try:
                    points = posts.tagged_points(log.read_text(errors="replace"), "osc_point")
                except posts.PostError as error:
                    raise DatasheetError(f"{log}: {error}") from None
                if missing := [vin for vin in inputs if round(vin, 6) not in points]:
                    raise DatasheetError(f"{log} gives {len(points)} points, none at {', '.join(f'{vin:g} V' for vin in missing)}")
                ends[corner, float(vdd), float(temp)] = (inputs, np.array([points[round(vin, 6)] for vin in inputs]))
    return ends


def end_name(corner, vdd=None, temp=None):
    parts = [corner]
    if vdd is not None:
        parts.append(f"{vdd:g} V")
    if temp is not None:
        parts.append(f"{temp:g} C")
    return ", ".join(parts)


def transfer_figures(ends):
    """{end: figures} of the 256-clock count: gain, count at the lowest input, span, and bow from either line."""
    figures = {}
    for end, (inputs, frequencies) in ends.items():
        counted = COUNT_SECONDS * frequencies
        endpoint_line = np.interp(inputs, inputs[[0, -1]], counted[[0, -1]])
        figures[end] = {
            "gain": float(np.polyfit(inputs, counted, 1)[0]),
            "count_low": float(counted[0]),
            "span": float(counted[-1] - counted[0]),
            "lin_pct": linefit.best_fit_deviation_pct(inputs, frequencies),
            "endpoint_bow": float(np.max(np.abs(counted - endpoint_line))),
        }
    return figures


def worst_linearity(figures):
    return max(figures, key=lambda end: figures[end]["lin_pct"])


def end_values(figures, position):
    """The lowest and highest supply (position 1) or temperature (position 2) of the ends."""
    found = sorted({end[position] for end in figures})
    return found[0], found[-1]


def relative_slopes(figures, position, scale):
    """{end less the stepped part: change of gain between the lowest and highest supply (position 1)
    or temperature (position 2), on the mean of its two values, per unit of that part, times scale}."""
    lowest, highest = end_values(figures, position)
    found = {}
    for end in figures:
        before, after = end[:position], end[position + 1:]
        low, high = figures[before + (lowest,) + after]["gain"], figures[before + (highest,) + after]["gain"]
        found[before + after] = (high - low) / ((high + low) / 2 * (highest - lowest)) * scale
    return found


def temperature_coefficients(figures):
    """{(corner, vdd): ppm/K} of the gain between the temperature ends."""
    return relative_slopes(figures, 2, 1e6)


def supply_sensitivities(figures):
    """{(corner, temp): %/V} of the gain between the supply ends."""
    return relative_slopes(figures, 1, 100)


def worst_residue(name, candidates):
    """(name, where, counts, pH) of the candidate {where: (counts, gain)} that is largest in pH."""
    where, (residue, gain) = max(candidates.items(), key=lambda item: abs(item[1][0] / item[1][1]))
    return name, where, residue, residue / (gain * PH_VOLTS)


def calibration_residues(figures):
    """What a two-point calibration at 27 C and the channel's own supply leaves, at its worst end."""
    coefficients, sensitivities = temperature_coefficients(figures), supply_sensitivities(figures)
    cold, hot = end_values(figures, 2)
    lowest, highest = end_values(figures, 1)
    low_input = f"{posts.SWEEP_INPUTS[0]:g} V"
    rows = []

    # Take the bow of each end from either line
    rows.append(worst_residue("Bow from the best-fit line", {
        end_name(*end): (figure["lin_pct"] / 100 * figure["span"], figure["gain"]) for end, figure in figures.items()}))
    rows.append(worst_residue(f"Bow from the line through {low_input} and {posts.SWEEP_INPUTS[-1]:g} V", {
        end_name(*end): (figure["endpoint_bow"], figure["gain"]) for end, figure in figures.items()}))

    # Move from 27 C to each temperature end, taking both as linear in temperature
    for target in (hot, cold):
        step = target - CALIBRATION_TEMP
        gains, lows = {}, {}
        for (corner, vdd), coefficient in coefficients.items():
            colder, hotter = figures[corner, vdd, cold], figures[corner, vdd, hot]
            gain = (colder["gain"] + hotter["gain"]) / 2
            gains[end_name(corner, vdd)] = (coefficient * 1e-6 * step * gain * SPAN_VOLTS, gain)
            lows[end_name(corner, vdd)] = ((hotter["count_low"] - colder["count_low"]) / (hot - cold) * step, gain)
        rows.append(worst_residue(f"Gain across the span, {CALIBRATION_TEMP:g} to {target:g} C", gains))
        rows.append(worst_residue(f"Count at {low_input}, {CALIBRATION_TEMP:g} to {target:g} C", lows))

    # Step the supply at each temperature end
    gains, lows = {}, {}
    for (corner, temp), sensitivity in sensitivities.items():
        low, high = figures[corner, lowest, temp], figures[corner, highest, temp]
        gain = (low["gain"] + high["gain"]) / 2
        gains[end_name(corner, temp=temp)] = (sensitivity / 100 * SUPPLY_STEP * gain * SPAN_VOLTS, gain)
        lows[end_name(corner, temp=temp)] = ((high["count_low"] - low["count_low"]) / (highest - lowest) * SUPPLY_STEP, gain)
    step = f"{SUPPLY_STEP * 1e3:g} mV more supply"
    rows.append(worst_residue(f"Gain across the span, {step}", gains))
    rows.append(worst_residue(f"Count at {low_input}, {step}", lows))
    return rows


def gain_table(figures):
    lines = ["| Corner | Supply | Temperature | Gain | Count at 0.1 V | Span | Deviation from the best-fit line |",
             "|---|---|---|---|---|---|---|"]
    for (corner, vdd, temp), figure in figures.items():
        lines.append(f"| {corner} | {vdd:g} V | {temp:g} C | {figure['gain']:.1f} counts/V | {figure['count_low']:.2f} | "
                     f"{figure['span']:.2f} counts | {figure['lin_pct']:.3f}% |")
    return "\n".join(lines)


def drift_table(figures):
    coefficients, sensitivities = temperature_coefficients(figures), supply_sensitivities(figures)
    vdds, temps = end_values(figures, 1), end_values(figures, 2)
    heads = [f"Temperature coefficient at {vdd:g} V" for vdd in vdds] + [f"Supply sensitivity at {temp:g} C" for temp in temps]
    lines = ["| Corner | " + " | ".join(heads) + " |", "|---" * (len(heads) + 1) + "|"]
    for corner in dict.fromkeys(corner for corner, _, _ in figures):
        cells = [f"{coefficients[corner, vdd]:.0f} ppm/K" for vdd in vdds] + [f"{sensitivities[corner, temp]:.1f} %/V" for temp in temps]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def loop_drifts(loop_run, figure="gain_drift_signed_ppm_per_k"):
    """{(corner, vdd): signed ppm/K} of the loop mode's gain between 0 C and 70 C, or of the
    figure named, from the balance runs at each corner and supply end (not the mismatch samples)."""
    found = {}
    for log in sorted((loop_run / "spec/loop_balance").glob("*_vdd_*/post.log")):
        corner, vdd = log.parent.name.rsplit("_vdd_", 1)
        if "_sample_" in corner:
            continue
        drift = spice.values(log).get(figure)
        if drift is None:
            raise DatasheetError(f"{log} gives no {figure}")
        found[corner, float(vdd)] = drift
    if not found:
        raise DatasheetError(f"{loop_run} holds no balance run; run signoff on kevco_loop.toml first")
    return found


def drift_comparison_table(figures, drifts, steering):
    """The open mode's gain drift and the loop mode's at each corner and supply end, and what each
    leaves across the span at 70 C after a calibration at 27 C, in counts and pH, with the share of
    the loop mode's drift that the DAC's steering charge gives."""
    coefficients = temperature_coefficients(figures)
    cold, hot = end_values(figures, 2)
    step = hot - CALIBRATION_TEMP
    lines = ["| Corner | Supply | Open mode's drift | Left at 70 C | Loop mode's drift | Left at 70 C | Of which steering |",
             "|---|---|---|---|---|---|---|"]
    for (corner, vdd), loop_drift in drifts.items():
        if (corner, vdd) not in coefficients:
            raise DatasheetError(f"osc_sweep gives no temperature ends at {end_name(corner, vdd)}")
        if (corner, vdd) not in steering:
            raise DatasheetError(f"the balance runs give no steering drift at {end_name(corner, vdd)}")
        open_gain = (figures[corner, vdd, cold]["gain"] + figures[corner, vdd, hot]["gain"]) / 2
        loop_gain = loop.expected_count(1.0, vdd)
        cells = []
        for drift, gain, places in ((coefficients[corner, vdd], open_gain, 0), (loop_drift, loop_gain, 1)):
            residue = drift * 1e-6 * step * gain * SPAN_VOLTS
            cells += [f"{drift:.{places}f} ppm/K", f"{residue:.2f} counts, {residue / (gain * PH_VOLTS):.3f} pH"]
        cells.append(f"{steering[corner, vdd]:.1f} ppm/K")
        lines.append(f"| {corner} | {vdd:g} V | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def calibration_table(rows):
    lines = ["| Residue | Worst at | Counts | pH |", "|---|---|---|---|"]
    for name, where, residue, ph in rows:
        lines.append(f"| {name} | {where} | {residue:.2f} | {ph:.3f} |")
    return "\n".join(lines)


def figure_axes(size=(6, 3.5)):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=size, dpi=100)
    FigureCanvasAgg(figure)
    return figure, figure.add_subplot()


def save(figure, axes, path, title, xlabel, ylabel, legend=True):
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.3)
    if legend:
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, format="png")


def end_legends(axes, corners, vdds, temps, location=None, extra=()):
    """One legend of the corners' colours and one of the ends' line styles and markers, with extra handles.

    Without a location both go in rows below the axes."""
    from matplotlib.lines import Line2D

    colours = [Line2D([], [], color=CORNER_COLOURS[index], linewidth=2, label=corner) for index, corner in enumerate(corners)]
    styles = [Line2D([], [], color="black", linewidth=0.8, linestyle=SUPPLY_STYLES[vdd_index], marker=TEMP_MARKERS[temp_index],
                     markersize=4, label=f"{vdd:g} V, {temp:g} C")
              for vdd_index, vdd in enumerate(vdds) for temp_index, temp in enumerate(temps)]
    if location:
        axes.add_artist(axes.legend(handles=colours, fontsize=7, loc=location[0]))
        axes.legend(handles=styles + list(extra), fontsize=7, loc=location[1])
        return
    axes.add_artist(axes.legend(handles=colours, fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.14),
                                ncol=len(colours), frameon=False, handlelength=1.5, columnspacing=1.2))
    axes.legend(handles=styles + list(extra), fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.22),
                ncol=3, frameon=False, columnspacing=1.2)


def plot_transfer(ends, figures):
    """doc/transfer.png and doc/linearity.png from osc_sweep at every corner and end."""
    corners = list(dict.fromkeys(corner for corner, _, _ in ends))
    vdds = sorted({vdd for _, vdd, _ in ends})
    temps = sorted({temp for _, _, temp in ends})
    figure, axes = figure_axes(PLOT_SIZE)
    residue_figure, residue_axes = figure_axes(PLOT_SIZE)

    # Draw each end, coloured by corner
    for (corner, vdd, temp), (inputs, frequencies) in ends.items():
        style = {"color": CORNER_COLOURS[corners.index(corner)], "linestyle": SUPPLY_STYLES[vdds.index(vdd)],
                 "marker": TEMP_MARKERS[temps.index(temp)], "markersize": 4, "linewidth": 0.8}
        axes.plot(inputs, frequencies / 1e3, **style)
        slope, offset = np.polyfit(inputs, frequencies, 1)
        span = frequencies[-1] - frequencies[0]
        residue_axes.plot(inputs, (frequencies - (slope * inputs + offset)) / span * 100, **style)

    # Add the count's scale and the legends to the transfer
    counted = axes.secondary_yaxis("right", functions=(lambda khz: khz * 1e3 * COUNT_SECONDS, lambda count: count / COUNT_SECONDS / 1e3))
    counted.set_ylabel("256-clock count")
    end_legends(axes, corners, vdds, temps, ("upper left", "lower right"))
    save(figure, axes, DOC / "transfer.png", "Oscillator frequency at every corner and end, extracted chain", "VIN (V)",
         "f (kHz)", legend=False)

    # Mark both linearity limits and name the worst end
    from matplotlib.lines import Line2D

    limits = []
    for name, colour in (("osc_linearity", "black"), ("osc_linearity_stretch", "tab:orange")):
        spec = locked(name)
        for sign in (1, -1):
            residue_axes.axhline(sign * spec["max"], color=colour, linestyle=":", linewidth=1.5)
        limits.append(Line2D([], [], color=colour, linestyle=":", linewidth=1.5, label=f"{name}, {bound(spec)}%"))
    worst_end = worst_linearity(figures)
    residue_axes.set_ylim(-1.25 * locked("osc_linearity")["max"], 1.25 * locked("osc_linearity")["max"])
    end_legends(residue_axes, corners, vdds, temps, extra=limits)
    save(residue_figure, residue_axes, DOC / "linearity.png",
         f"Deviation from the best-fit line, worst {figures[worst_end]['lin_pct']:.2f}% at {end_name(*worst_end)}", "VIN (V)",
         "% of span", legend=False)


def plot_spectrum(run):
    path = run / "spec/snr/tt/model/sd.txt"
    bits = spectrum.read_bits(path, model.RECORD_CLOCKS)
    spectrum.plot(DOC / "sd_spectrum.png", bits, model.CLOCK_HZ, 100.0, model.BAND_HZ[1],
                  "Model SD at tt, 100 Hz full-span sine, estimated noise")


def plot_loop_spectrum(loop_run):
    path = loop_run / "spec/loop_figures/tt/sine/sd.txt"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run signoff on kevco_loop.toml first")
    bits = spectrum.read_bits(path, model.RECORD_CLOCKS)
    spectrum.plot(DOC / "loop_sd_spectrum.png", bits, model.CLOCK_HZ, 100.0, model.BAND_HZ[1],
                  "Model SD in the loop mode at tt, 100 Hz full-span sine, estimated noise")


def plot_startup(run):
    path = run / "spec/startup_core/tt_tramp_1e-05_vin_0.4/startup_core.txt"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    waves = counts.read_wrdata(path, ["isense", "fm"])
    figure, axes = figure_axes()
    time = waves["time"] * 1e6
    shown = time >= STARTUP_FROM_US
    axes.plot(time[shown], waves["isense"][shown] * 1e6, linewidth=0.8, label="V-I current (uA)")
    axes.plot(time[shown], waves["fm"][shown], linewidth=0.5, label="FM (V)")
    save(figure, axes, DOC / "startup.png", "Chain start-up at tt, 10 us supply ramp from 200 us, 0.4 V",
         "time (us)", "")


def value(values, row, corner="tt"):
    for entry in values:
        if entry["row"] == row and entry["where"].split()[0] == corner and entry["value"] not in ("", None):
            return float(entry["value"])
    return None


def supply_budget(core_run, values):
    """Supply noise in the band that alone gives 50 dB, and the one that takes 3 dB off the model's SNR at tt.

    The supply steps come from kevco_core.toml's osc_sweep at tt, the one run at 1.2 V and 27 C."""
    log = core_run / "spec/osc_sweep/tt/run.log"
    if not log.is_file():
        raise DatasheetError(f"{log} is missing")
    text = log.read_text(errors="replace")
    supplies = posts.tagged_points(text, "osc_supply")
    points = posts.tagged_points(text, "osc_point")
    if len(supplies) < 2 or any(round(vin, 6) not in points for vin in (0.1, 0.25, 0.4)):
        raise DatasheetError(f"{log} gives no supply steps or lacks an input")
    centre = points[0.25]
    sensitivity = linefit.relative_slope_pct_per_unit(list(supplies), list(supplies.values()), centre) / 100
    span = points[0.4] - points[0.1]
    signal_rms = span / 2 / math.sqrt(2)
    per_volt = abs(sensitivity) * centre
    alone = signal_rms / 10 ** (50 / 20) / per_volt
    snr = value(values, "model_snr")
    equal = signal_rms / 10 ** (snr / 20) / per_volt if snr else None
    return sensitivity * 100, alone, equal, snr


def flow_figure(run, reader):
    """A figure of the routed counter, read from the flow bench's log by reader."""
    log = run / "spec/flow/tt/command.log"
    if not log.is_file():
        raise DatasheetError(f"{log} is missing; the flow bench did not run")
    try:
        return reader(log.read_text(errors="replace"))
    except flow.FlowError as error:
        raise DatasheetError(f"{log}: {error}") from None


def routed_area(run):
    """(cell area in um2, utilization in %) of the routed counter, from the flow bench's log."""
    return flow_figure(run, flow.read_area_line)


def routed_power(run, mode="loop"):
    """Logic power in uW of the routed counter in mode at 0.4 V, from the flow bench's log."""
    return flow_figure(run, lambda log: flow.read_power_line(log, mode))


def block_parameters(run, corner):
    """The model's parameters at corner, fitted from the snr bench's block runs in run."""
    blocks = run / f"spec/snr/{corner}/blocks"
    logs = [blocks / "sweep/run.log", blocks / "noise/run.log"]
    if missing := [str(path) for path in logs if not path.is_file()]:
        raise DatasheetError(f"missing {', '.join(missing)}; the snr bench did not run at {corner}")
    sweep, noise = (path.read_text(errors="replace") for path in logs)
    try:
        return model.fit_logs(corner, sweep, noise)
    except model.ModelError as error:
        raise DatasheetError(f"{blocks}: {error}") from None


def long_window(run, folder=LONG_WINDOW):
    """(channel count, model count) of the 1024-clock window at tt and 0.25 V.

    The channel's count comes from the run of make channel in folder, refused as its post
    refuses it. The model's is its first window in the same mode, from the snr bench's block
    runs at the same corner in run."""
    path = folder / f"channel_{LONG_INPUT:g}.txt"
    vdd = spice.corner(LONG_CORNER)["vdd"]
    channel = counts.checked_count(counts.read_wrdata(path, posts.WAVES), vdd, LONG_SETTING)
    clocks = counts.window_clocks(LONG_SETTING)
    try:
        _, record, _ = model.simulate(block_parameters(run, LONG_CORNER), MODEL_SCRATCH / "long_window",
                                      clocks + 16, middle=LONG_INPUT, window=LONG_SETTING, sd=False)
        modelled = model.first_count(record, clocks)
    except model.ModelError as error:
        raise DatasheetError(f"the model's long window: {error}") from None
    return channel, modelled


RESOLUTION_TEXT = """The tables give the model's resolution in each window mode, in both modes, with the window's COUNT and with kevco_sinc3's WORD. Resolution is the rms of the output about its own mean, pooled over constant inputs near 0.25 V whose fractional counts step evenly across one count (16 inputs in the open mode and 8 in the loop mode), and it is given in counts of a window and at the input, through the window's gain at those inputs. The word is taken as WORD / N^2 for a window of N clocks, which is the count of a window at a constant density, so both outputs share one scale. It is computed from the model's SD exactly as kevco_sinc3 computes it, from the fourth window after RUN on, so that no word's kernel holds the first window (the ring's rest phase in the open mode, the loop's settling span in the loop mode). The first count is left out for the same reason. Each run with noise gives 64 counts, and 64 words in the loop mode and 62 in the open mode, because the flicker that a figure holds grows with the span of the record about whose mean it is taken. The quantization part alone comes from the same inputs with the model's noise sources at zero, over fewer windows in the loop mode (the listing of `make resolution` gives each count). The open mode's noise is the control-current noise S(f) = S_w + K / f, fitted to the .noise densities of the ring-sink replica at 4 Hz and 1 kHz with the ring held, and the loop mode's is the current noise at SUM of the loop-mode noise estimate at 0.25 V. Below 4 Hz both shapes are extrapolations of their fits, and the longest windows depend on them most, so their figures are estimates. The last column names the run that made each row, listed below the tables."""

RESOLUTION_LIMIT_TEXT = """Flicker sets the word in every window mode and in both modes, so a longer window gives the word little more resolution. In the loop mode it is the flicker of the current copies and of the two op-amps, the input path's and the DAC's, at SUM, and the listing of `make resolution` gives each device's share at every corner. A resolution of a few microvolts needs that flicker gone. The architecture's chopped loop mode chops both op-amps and swaps the copies in turn, which moves their flicker to the chop frequency of 62.5 kHz, where the word's nulls remove it. A lower-noise input pair alone would leave the copies' flicker."""

RESOLUTION_GROUPS = (("open", "count", "Open mode, window count"), ("open", "word", "Open mode, sinc-cubed word"),
                     ("loop", "count", "Loop mode, window count"), ("loop", "word", "Loop mode, sinc-cubed word"))


def resolution_text(table):
    """The resolution paragraph, tables and plot, which say so where make resolution was not run."""
    if not table.is_file() and not table.with_suffix(".txt").is_file():
        return "`make resolution` was not run for this datasheet, so it gives no resolution table here."
    modes, _ = resolution_tables(table)
    return (f"{RESOLUTION_TEXT}\n\n{modes}\n\n{RESOLUTION_LIMIT_TEXT}\n\n"
            f"![Resolution against window length](resolution.png)")


def long_window_text(run, folder, long_label, label):
    """The paragraph on the 1024-clock transistor window, which says so where that run was not made."""
    command = f"`make channel CORNER={LONG_CORNER} VIN={LONG_INPUT:g} WINDOW={LONG_SETTING}`"
    if not folder.is_dir():
        return (f"{command}, one 1024-clock window of the whole channel on transistors, was not run for this datasheet, "
                f"so it gives no count here.")
    channel_count, model_count = long_window(run, folder)
    return (f"{command} ran one 1024-clock window of the whole channel on transistors, with the step-limited PSP build on "
            f"the extracted chain, in {long_label}. It counted {channel_count}, equal to the ones of SD and to the FM edges "
            f"that those bits cover, with LENGTH 1. The model at tt, from the snr bench's block runs in {label}, counts "
            f"{model_count} in its first 1024-clock window at the same input.")


def resolution_tables(table=resolution.TABLE):
    """The resolution tables of each mode and output at every corner, with the runs that made them, and the plot."""
    try:
        rows = resolution.read_table(table)
        resolution.plot(DOC / "resolution.png", table)
    except resolution.ResolutionError as error:
        raise DatasheetError(str(error)) from None
    listing = table.with_suffix(".txt")
    if not listing.is_file():
        raise DatasheetError(f"{listing} is missing; run make resolution")
    label = listing.read_text().splitlines()[0].removeprefix("Resolution of each window mode, ")
    runs = resolution.runs_of(rows)
    parts = []
    for mode, output, title in RESOLUTION_GROUPS:
        own = [row for row in rows if (row["mode"], row["output"]) == (mode, output)]
        if not own:
            parts.append(f"{title}: `make resolution` gave no row.")
            continue
        lines = [f"{title}:", "",
                 "| Corner | WINDOW | Clocks | Reading rate | Gain | Resolution | At the input | Quantization alone | "
                 "At the input | Run |",
                 "|---|---|---|---|---|---|---|---|---|---|"]
        for row in own:
            rate = model.CLOCK_HZ / row["clocks"]
            lines.append(f"| {row['corner']} | {row['window']:.0f} | {row['clocks']:.0f} | {rate:.4g} Hz | "
                         f"{row['gain_counts_per_v']:.1f} counts/V | {row['rms_counts']:.3f} counts rms | "
                         f"{row['rms_uv']:.1f} uV rms | {row['quantization_counts']:.3g} counts rms | "
                         f"{row['quantization_uv']:.3g} uV rms | {runs.index(row['run']) + 1} |")
        parts.append("\n".join(lines))
    looped = {(row["corner"], row["window"]) for row in rows if row["mode"] == "loop"}
    for corner in dict.fromkeys(corner for corner, _ in sorted(looped)):
        if absent := [window for window in resolution.LENGTHS if (corner, window) not in looped]:
            parts.append(f"The loop mode has no row at {corner} in window modes {', '.join(map(str, absent))}: "
                         f"`make resolution` did not run them.")
    parts.append("Runs: " + "; ".join(f"{number}, `{text.split(' at ', 1)[0]}` at {text.split(' at ', 1)[-1]}"
                                       for number, text in enumerate(runs, start=1)) + ".")
    return "\n\n".join(parts), label


def write(run, core_run, label, check_log, blocks_label=None, long_folder=LONG_WINDOW,
          long_label="a run of make channel CORNER=tt VIN=0.25 WINDOW=1", resolution_table=resolution.TABLE,
          loop_run=ROOT / "build/signoff/kevco_loop", loop_label=None, loop_records=LOOP_RECORDS,
          loop_records_label="runs of the make targets", power_run=ROOT / "build/signoff/kevco_power", power_label=None,
          temp_run=ROOT / "build/signoff/kevco_temp", temp_label=None, temp_corners_log=TEMP_CORNERS,
          temp_corners_label="a run of make temp-corners"):
    values = read_values(run) + read_values(core_run)
    corners = [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]
    modelled = next(row for row in locked_rows() if row["name"] == "model_snr").get("corners", corners)
    ends = sweep_ends(run)
    figures = transfer_figures(ends)
    plot_transfer(ends, figures)
    worst_end = worst_linearity(figures)
    plot_spectrum(run)
    plot_loop_spectrum(loop_run)
    plot_startup(run)
    sensitivity, alone, equal, snr = supply_budget(core_run, values)
    sndr = value(values, "model_sndr_stretch")
    counted = count_snr(run)
    found = stand_in(check_log)
    power = value(values, "supply_power")
    if power is None and ("supply_power", "tt") in found:
        power = found[("supply_power", "tt")][0]
    power_text = f"{power:.1f} uW at tt and 0.4 V, logic included" if power is not None else "no figure in this run"
    area, utilization = routed_area(run)
    logic_power = routed_power(run)
    open_logic_power = routed_power(run, "open")
    long_text = long_window_text(run, long_folder, long_label, label)
    modes = resolution_text(resolution_table)
    loop_corners = [corner["name"] for corner in tomllib.loads(LOOP_LIMITS.read_text())["corner"]]
    loop_results = results_table(read_values(loop_run), found, loop_corners, signoff_items(loop_run), rows=loop_rows())
    power_corners = [corner["name"] for corner in tomllib.loads(POWER_LIMITS.read_text())["corner"]]
    power_values = read_values(power_run)
    power_results = results_table(power_values, found, power_corners, signoff_items(power_run), rows=power_rows())
    standby = value(power_values, "standby_current_tt")
    loop_power = value(read_values(loop_run), "loop_power_tt")
    if loop_power is None and ("loop_power_tt", "tt") in found:
        loop_power = found[("loop_power_tt", "tt")][0]
    loop_drift_table = drift_comparison_table(figures, loop_drifts(loop_run),
                                              loop_drifts(loop_run, "steering_drift_signed_ppm_per_k"))
    temp_corners_found = temp_corners(temp_corners_log)
    temp_values = read_values(temp_run)
    temp_corner_list = [corner["name"] for corner in tomllib.loads(TEMP_LIMITS.read_text())["corner"]]
    temp_error = value(temp_values, "temp_error_tt")
    temp_power = value(temp_values, "temp_power_tt")
    pair = None
    if loop_power is not None and temp_power is not None:
        pair = 2 * energy.reading_energy_uj(loop_power + temp_power, 16384, True)
    text = TEMPLATE.format(
        temp_results=results_table(temp_values, found, temp_corner_list, signoff_items(temp_run), rows=temp_rows()),
        temp_label=temp_label or label, temp_corners_label=temp_corners_label,
        temp_corner_table=temp_corner_table(temp_corners_found),
        ph_table=ph_correction_table(temp_error, max(error for error, _ in temp_corners_found.values())),
        temp_pair=("no figure in this run" if pair is None else f"{pair:.2f} uJ"),
        power_results=power_results, power_label=power_label or label,
        energy_table=energy_table(power, loop_power, standby),
        loop_drift_table=loop_drift_table,
        loop_results=loop_results, loop_label=loop_label or label, loop_recorded=loop_recorded(loop_records),
        loop_records_label=loop_records_label,
        label=label,
        results=results_table(values, found, corners, signoff_items(run), slack_corners(run)), power=power_text,
        sensitivity=sensitivity, alone=alone * 1e3, equal=(equal or float("nan")) * 1e3,
        snr=snr if snr is not None else float("nan"), sndr=sndr if sndr is not None else float("nan"),
        count_snr=counted, noise_table=noise_table(run, values, modelled),
        layout_table=layout_table(run.parent), blocks_label=blocks_label or label, area=area, utilization=utilization,
        logic_power=logic_power, open_logic_power=open_logic_power, sinc3=sinc3_text(run.parent),
        long_text=long_text, modes=modes,
        gain_table=gain_table(figures), drift_table=drift_table(figures),
        calibration_table=calibration_table(calibration_residues(figures)), worst_end=end_name(*worst_end),
        worst_deviation=figures[worst_end]["lin_pct"], linearity=bound(locked("osc_linearity")),
        linearity_stretch=bound(locked("osc_linearity_stretch")), calibration_temp=CALIBRATION_TEMP,
        ph_mv=PH_VOLTS * 1e3, ph_volts=PH_VOLTS, nernst_pct=NERNST_PER_K * 100,
        design_offset=temperature.DESIGN_OFFSET_K, supply_step_mv=SUPPLY_STEP * 1e3, span_volts=SPAN_VOLTS,
        count_us=COUNT_SECONDS * 1e6, window_us=COUNT_SECONDS / 2 * 1e6)
    (DOC / "datasheet.md").write_text(text)
    print(f"datasheet: wrote {(DOC / 'datasheet.md').relative_to(ROOT)} and its plots from {run}", flush=True)


def loop_recorded(folder=LOOP_RECORDS):
    """The figure lines of each recorded loop-mode run, from the log of its make target."""
    lines = []
    for name, target in LOOP_RECORDED:
        log = folder / f"{name}.log"
        found = [line.removeprefix("loop_record: ") for line in log.read_text(errors="replace").splitlines()
                 if line.startswith("loop_record: ")] if log.is_file() else []
        if not found:
            lines.append(f"- `{target}`: no figure, because {log.relative_to(ROOT) if log.is_relative_to(ROOT) else log} "
                         "holds none")
        lines += [f"- `{target}`: {line}" for line in found]
    return "\n".join(lines)


def layout_table(folder):
    """One line for each drawn block, from the report of its own signoff run under folder."""
    lines = ["| Block | Configuration | Size | Area | Wiring | Row on the block alone | Worst | Verdict |",
             "|---|---|---|---|---|---|---|---|"]
    for cell, config in DRAWN:
        path = folder / config / "report.json"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing; run signoff on signoff/{config}.toml")
        report = json.loads(path.read_text())
        figures = report.get("figures", {})
        gds = ROOT / f"build/layout/{cell}.gds"
        if not gds.is_file():
            raise DatasheetError(f"{gds} is missing; run make layout")
        (x0, y0), (x1, y1) = gdstk.read_gds(str(gds)).top_level()[0].bounding_box()
        rows = tomllib.loads((ROOT / f"signoff/{config}.limits.toml").read_text())["spec"]
        for spec in rows:
            figure = figures.get(f"spec.{spec['name']}")
            if figure is None or f"{cell}.area_um2" not in figures:
                raise DatasheetError(f"{path} gives no figure of {spec['name']} or of the area of {cell}")
            lines.append(f"| {cell} | signoff/{config}.toml | {x1 - x0:.1f} um x {y1 - y0:.1f} um | "
                         f"{figures[f'{cell}.area_um2']:.0f} um2 | {figures.get(f'{cell}.wiring_fF', float('nan')):.0f} fF | "
                         f"{spec['name']} ({bound(spec)} {spec['unit']}) | {figure:.4g} {spec['unit']} | SIGNOFF {report.get('verdict')} |")
    return "\n".join(lines)


def sinc3_text(folder):
    """The sinc-cubed decimator's paragraph, from the report of its own signoff run under folder."""
    path = folder / "kevco_sinc3" / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run signoff on signoff/kevco_sinc3.toml")
    report = json.loads(path.read_text())
    figures = report.get("figures", {})
    names = ("synth_cells", "registers", "cell_area_um2", "setup_slack_ns", "hold_slack_ns", "power_mw", "router_violations")
    if missing := [name for name in names if name not in figures]:
        raise DatasheetError(f"{path} gives no {', '.join(missing)}")
    return (f"kevco_sinc3 sits beside the channel, never inside it. It filters SD with a sinc-cubed kernel over the window "
            f"that WINDOW selects and gives WORD with 3 log2(N) + 1 bits, 43 bits at 16384 clocks, with LENGTH and a VALID "
            f"pulse. It restarts whenever RUN rises or the window length changes, and flags no word valid until three "
            f"windows of one length have passed. The stock OpenROAD flow routes its {figures['synth_cells']:.0f} cells "
            f"({figures['registers']:.0f} flip-flops, {figures['cell_area_um2']:.0f} um2) with "
            f"{figures['router_violations']:.0f} violations, and signoff's own timing with 5% derates gives "
            f"{figures['setup_slack_ns']:.2f} ns of setup slack and {figures['hold_slack_ns']:.3f} ns of hold slack at "
            f"worst over the slow, typical and fast corners. It draws {figures['power_mw'] * 1e3:.1f} uW at 1 MHz at the "
            f"typical corner with the activity of a second-order modulator's SD at the loop mode's density at 0.4 V, "
            f"0.444, which toggles SD on 89% of the clocks, in signoff's power report of its workload run. That is not in loop_power_tt. signoff/kevco_sinc3.toml ended SIGNOFF {report.get('verdict')}.")


def noise_table(run, values, corners):
    lines = ["| Corner | SNR on SD | SNDR on SD | SNR of the 256-clock count |", "|---|---|---|---|"]
    for corner in corners:
        snr, sndr = value(values, "model_snr", corner), value(values, "model_sndr_stretch", corner)
        if snr is None or sndr is None:
            raise DatasheetError(f"the run gives no model_snr or model_sndr_stretch at {corner}")
        lines.append(f"| {corner} | {snr:.2f} dB | {sndr:.2f} dB | {count_snr(run, corner):.2f} dB |")
    return "\n".join(lines)


def count_snr(run, corner="tt"):
    return logged_figure(run / f"spec/snr/{corner}/command.log", "count_snr_db")


TEMPLATE = """# KEVCO datasheet

This file is generated by `make datasheet` (kevco/datasheet.py) from {label}. Edit the generator, not this file.

KEVCO is a referenceless pH readout channel for IHP SG13G2 (sg13_lv devices). An op-amp and an nMOS follower force the buffered electrode voltage across an rppd resistor, a wide-swing cascode pMOS mirror copies the follower current into a five-stage current-starved ring oscillator loaded by cap_cmim, and a level restorer squares the ring's output (FM). At each edge of the 1 MHz clock a flip-flop samples FM, and the XOR of two successive samples gives SD, which is 1 whenever the oscillator changed state. SD carries the oscillator frequency with first-order shaped quantization noise, and a counter sums it over a window of 256 to 16384 clocks. To first order the frequency follows VIN / (R C VDD), and it also moves with the MOS corner. No voltage reference is needed, because the system's two-point buffer calibration removes gain and offset at its own supply. Offsets and gain in this datasheet are quoted before that calibration.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VIN | input | buffered electrode voltage, 0.1 to 0.4 V |
| CLK | input | 1 MHz system clock |
| RST_N | input | asynchronous reset, low holds the ring and the counter |
| PD | input | asynchronous power-down, high stops every analog current and the channel's clock |
| WINDOW[1:0] | input | window of 256, 1024, 4096 or 16384 clocks (0 to 3), a static setting synchronous to CLK |
| MODE | input | 0 for the open mode, 1 for the loop mode, a static setting that takes effect at the next RST_N pulse |
| TSEL[1:0] | input | the input that the channel converts: 0 or 3 the electrode (VIN), 1 the PTAT voltage VP, 2 the fraction VC of a pnp's VEB, a static setting that takes effect at the next RST_N pulse. TSEL 1 and 2 turn kevco_temp on and hold RUN low for 64 clocks |
| SD | output | one bit a clock, 1 when the oscillator changed state |
| FM | output | restored oscillator output |
| COUNT[14:0] | output | ones of SD over the last window, at most the window's length |
| LENGTH[1:0] | output | the WINDOW setting that COUNT was taken with |
| LOOPED | output | the mode that COUNT was taken in |
| SOURCE[1:0] | output | the TSEL setting that the counter took, which every count since RUN rose was taken with |
| VALID | output | high for one clock when COUNT is new |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 70 C |
| Input | 0.1 to 0.4 V, from a source of 1 Mohm and 20 pF |
| Clock | 1 MHz |
| Corners | tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, wcs resistors and capacitors), ff_hot (ff, 1.32 V, 70 C, bcs), and for the oscillator and start-up rows ss_cold_bcs (ss, 1.08 V, 0 C, bcs) and ff_hot_wcs (ff, 1.32 V, 70 C, wcs) |

A conversion starts on the 18th clock edge after RST_N rises. RUN then starts the ring, the two flip-flops and the counter on the same edge, and VALID pulses once a window. One count is one oscillator edge. The counter takes WINDOW on the edge on which RUN rises and again at each window boundary, so a change takes effect from the next window, and LENGTH tells which setting the presented COUNT was taken with. Every row of the specification is judged at WINDOW = 0, the 256-clock window.

## Performance

The table gives the worst figure of each row of the specification over the corners, the supply and temperature ends and the mismatch samples. The column From says whether the figure comes from the model, the extracted chain of all seven drawn blocks or the routed counter. The kit's standard cells (the flip-flops, the XOR and the buffers) have no layout of their own, so they run from the kit's SPICE netlists wherever a row needs them. The counter is co-simulated in every transistor deck. A row that signoff's own run with the kit's PSP model could not finish is taken from `make channel-check` of the same CI run, which uses the step-limited PSP build, and its From column says so.

{results}

## Window modes

WINDOW sets the trade between reading rate and resolution. A pH reading changes over seconds, so the system can take a long window where it needs a fine reading and the 256-clock window where it needs a fast one. A count holds at most one SD bit a clock, so COUNT[14:0] never wraps, even for an input beyond 0.4 V.

{modes}

{long_text}

## Loop mode

In the loop mode (MODE high) the ring no longer sets the gain. A 1-bit current DAC driven by SD feeds the count back, and a loop filter integrates the difference between a quarter of the input current and the DAC's current before a transconductor sets the ring's control current. Both currents come from the same kind of V-I converter with the same rppd resistor, and the DAC's input is 0.1875 VDD from a resistor divider, so the density of SD balances at VIN / (0.75 VDD). At 1.2 V a 256-clock window then counts about 28 to 114 for 0.1 to 0.4 V. The count follows VIN / VDD, so the system's two-point calibration at its own supply still applies. In the open mode (MODE low) every block of the loop mode is off, and every row of the specification above is judged there.

The counter takes MODE while RUN is low, so you change the mode with an RST_N pulse. In the loop mode RUN rises on the 66th clock edge after RST_N, which gives the loop's op-amps 64 clocks to start while the ring is held. The counter then counts no SD bit over the first 64 clocks after RUN, which hold the loop's settling, and every window that follows comes with VALID, and with LOOPED high.

The loop mode's rows are the project's own (signoff/kevco_loop.toml), not the specification's. Each runs at the corners of the table, each corner at its own supply and temperature. The balance rows of gain error, DC linearity and gain drift also run at both supply ends of each corner, the drift from both temperature ends, and the mismatch rows over ten samples at tt. The table is from {loop_label}. Every row runs on the merged extraction of all seven drawn blocks. The real-number model runs the loop mode from block runs at each corner (the guide Model of the loop mode). The loop_agreement rows read the loop window bench's own windows at 0.1 and 0.4 V and the model beside them over the counted window's 256 clocks after the settling span. The loop_agreement_density rows compare the running loop's density of SD, its ones corrected by the charge that C1 holds at the stretch's ends, with the model's, each given as the ring frequency that it makes. By C1's charge balance that density is I_in / I_d with the DAC's steering charge whatever the ring does, so these rows check the model's copy and DAC currents and its steering charge. The loop_agreement_lf rows compare the mean LF, which follows the ring's f(I), kevco_gm's curve and the smoothing pole, so they are the loop mode's check of the ring and kevco_gm in the model. loop_model_snr and loop_model_linearity come from the model alone, with the current noise at SUM from the loop mode's noise estimate (the guide Loop-mode noise estimate), so they are estimates. The SNR misses its target of 70 dB, because the flicker of the current copies and of the two op-amps sets the noise at SUM. `signoff/pending` lists it with its three attempts (the design note on the loop mode's SNR). The loop mode's resolution in each window mode, with the count and with the sinc-cubed word, is in the section on the window modes.

{loop_results}

The table sets the open mode's gain drift, from the osc_sweep runs of {label}, beside the loop mode's, from the balance runs of {loop_label}, which hold each corner and supply end at 0 C and at 70 C in one run. Each residue is what a calibration at {calibration_temp:g} C leaves across the span at 70 C: the drift times the step from {calibration_temp:g} C, times the mode's gain and the {span_volts:g} V span. The loop mode's gain is 256 / (0.75 VDD) counts/V. Its drift holds the charge that the DAC's steering adds at each run of ones, from a transient of the DAC at each temperature in the same run, and the last column gives that part alone.

{loop_drift_table}

The model's SD in the loop mode, from the loop_figures run at tt of {loop_label}, beside the open mode's spectrum under Noise. Above the band the second-order shaping rises at 40 dB a decade. In the band the floor rises towards low frequencies with the flicker of the two current paths into SUM, which is an estimate from .noise.

![Loop-mode SD spectrum](loop_sd_spectrum.png)

These runs are recorded, not run in CI, with the step-limited PSP build on the extracted chain, from {loop_records_label}:

{loop_recorded}

## Power-down

PD is asynchronous. While it is high, the bias reference, both op-amps and the loop mode's blocks draw no current, the mode switch is open, RUN and LOOP are low, the counter is cleared behind a header on its own supply with its outputs held at their cleared levels, and the channel's clock is stopped by a kit clock gate, so only leakage flows. When PD falls, a two-flop release lifts the counter's clear after two clocks, and the counter then waits for its own two-flop synchronizer and a wake hold of 64 clocks, then the hold of its mode (16 clocks in the open mode, 64 in the loop mode), so RUN rises on the 84th clock edge after PD falls in the open mode and on the 132nd in the loop mode. The clock gate is an AND gate, so where PD falls while CLK is high it passes a late rising edge, which the release takes as its first, and RUN rises one edge sooner. The first count after a wake is a good one. PD sets a wake flag that only the rise of RUN clears, so the wake hold follows every power-down, whatever RST_N does before, during or after it. Hold PD high while the supply ramps, because the flag and the release take their level only from PD.

The rows are the project's own (signoff/kevco_power.toml), from {power_label}. The standby bench runs the whole channel with the mapped counter on transistors behind its header and CLK running, and takes the mean supply current from 10.7 us to 20.7 us after PD rises. The counter's wake bench runs the same netlist through a power-down and six clocks past PD's fall, and judges when the counter's rail is back within 5% of VDD against the release of PD, and whether any of the counter's 28 outputs leaves its cleared level. The wake bench starts the bias, the op-amp, the V-I converter, kevco_loop's mode switch and the core from zero with PD high, and PD falls at 200 us with the supply steady. Its figure is the last time after PD's fall at which the follower's current lies outside 0.05% of its running value, and the input's 20 us pole (1 Mohm and 20 pF) sets most of it, because the op-amp's input pair moves the input by about a millivolt as its tail turns on. The loop mode's wake adds the loop's blocks, with LOOP rising on the fourth clock edge after PD's fall, and judges the DAC's I_d and the input copy I_in / 4.

{power_results}

The table gives the energy of one reading of 16384 clocks from PD's fall to the close of the first counted window, at the running power of supply_power and of loop_power_tt (both at 0.4 V, the highest input, so they bound the wake and the holds, where the ring is held), and the average power at one reading a second with the standby current at tt, the counter's leakage included, between readings.

{energy_table}

## Temperature mode

The electrode's slope is the Nernst slope, which moves by {nernst_pct:.3f} %/K, so a pH meter corrects it from a temperature reading. KEVCO reads its own die temperature with the loop mode and no reference. kevco_temp holds a PTAT core of two pnpMPA at a current density ratio of 8, forced to equal currents by an nMOS-input OTA, so that I R1 is UT ln 8. A copy of that current into R2 of the same rppd gives VP, which rises with temperature. A third pnp on another copy and a divider of equal segments give VC, 5/11 of its VEB, which falls with temperature. VP equals VC near 0.32 V at 27 C. A mux takes the op-amp's input to the electrode, to VP or to VC. Its select switches are pMOS with their gates at VDD when open, so they leak at junction level into the electrode's 1 Mohm.

You form mu = d_P / (d_P + d_C) from two loop-mode counts, one with TSEL at 1 and one with TSEL at 2, and read T = A mu + B, with B from the design ({design_offset:.2f} K) and A trimmed once at 27 C at your own supply. VDD, R and the conversion's gain cancel in mu, and the conversion's offset cancels at 27 C, where VP equals VC. Convert both in the loop mode, whose DC linearity keeps mu's error far below the open mode's bow. Each conversion starts with an RST_N pulse that sets TSEL, and kevco_temp is on only while TSEL is 1 or 2, with the 64-clock hold before RUN for it to start and settle. PD turns it off with the rest.

The rows are the project's own (signoff/kevco_temp.toml), from {temp_label}. This is a first cut on the schematic of kevco_temp at the typical corner. The temperature balance runs the loop mode's balance deck with TSEL at 1 and at 2 on one netlist, from 0 to 70 C in 10 K steps at 1.2 V, and at 27 C at 1.08, 1.2 and 1.32 V. pnpMPA is a Gummel-Poon model whose forward beta rises from about 0.87 to 1.52 over 0 to 70 C, and the kit gives it no mismatch parameters, so no mismatch sample could vary the pnps.

{temp_results}

The other corners are a first look, not rows, each trimmed at 27 C at its own supply, from {temp_corners_label}, with the kit's model on the drawn blocks and kevco_temp's schematic.

{temp_corner_table}

The table gives the pH error of a reading after a 10 K change of skin temperature, without the correction and with it, where the corrected slope keeps only the temperature mode's worst error. A pair of 16384-clock temperature conversions in the loop mode, each with its wake and holds at loop_power_tt plus kevco_temp's power, costs {temp_pair}.

{ph_table}

## Logic

The decimation counter is the channel's only logic. It is mapped to the kit's standard cells and routed by the stock OpenROAD flow with no violation, and it takes {area:.0f} um2 of cells at {utilization:.0f}% utilization, in {label}. Its slack rows are in the performance table. At 0.4 V it draws {logic_power:.2f} uW at 1 MHz in the loop mode and {open_logic_power:.2f} uW in the open mode, from OpenROAD's power reports at the typical Liberty corner with the activity of a gate-level run of the routed netlist in each mode. loop_power_tt adds the loop mode's figure to the loop window's analog supply, and supply_power adds the open mode's to the power deck's.

{sinc3}

## Transfer

![Oscillator frequency against input](transfer.png)

![Deviation from the best-fit line](linearity.png)

Both plots come from osc_sweep at every corner, each at both supply ends and both temperature ends, in {label}. The colour gives the corner, the line style the supply and the marker the temperature. The dotted lines are the limits of osc_linearity ({linearity} % of span) and of its stretch row osc_linearity_stretch ({linearity_stretch} % of span). The worst end is {worst_end}, at {worst_deviation:.3f}% of span.

The table gives the 256-clock count at each end, from the same runs. The count is 2 f ({window_us:.0f} us), so the gain is {count_us:.0f} us times the slope of the best-fit line of f against VIN, and the count at 0.1 V is {count_us:.0f} us times f there. The span is the count at 0.4 V less the count at 0.1 V.

{gain_table}

The gain's temperature coefficient at each supply end is the change of gain between the temperature ends, divided by the arithmetic mean of the two gains and by the temperature step. The supply sensitivity at each temperature end is the change between the supply ends, divided by the mean of the two gains and by the supply step.

{drift_table}

## Calibration

The system's two-point buffer calibration at {calibration_temp:g} C and at the channel's own supply removes the gain and the offset of the count. The table gives what remains when the temperature or the supply moves after you calibrate, from the osc_sweep runs of {label}. Each residue is given at the end where it is largest in pH. One pH is {ph_mv:.0f} mV of VIN, so at a gain G it is {ph_volts:g} V times G in counts.

The bow remains at any temperature and supply. From the best-fit line it is the deviation in % of span times the span in counts. A calibration with its two buffers at 0.1 V and 0.4 V leaves the bow from the line through those two points instead. The gain rows are the temperature coefficient times the step from {calibration_temp:g} C to each temperature end, or the supply sensitivity times {supply_step_mv:g} mV, times G times {span_volts:g} V. Both assume that the gain moves linearly between the ends. The count at 0.1 V drifts as well, and its rows scale the change between the ends to the same steps.

{calibration_table}

## Noise

The model gives these figures in the 1 kHz band for a full-span 100 Hz sine, with harmonics 2 to 5 excluded from the SNR, over 2^18 clocks. The band's noise is the mean noise of its bins outside the window lobes of the tone and the harmonics (217 of 262) times all 262 bins. The control-current noise of the model is an estimate from a .noise run with the ring held, because ngspice has no periodic noise analysis and its devices are silent in transient.

{noise_table}

![Model SD spectrum](sd_spectrum.png)

The spectrum is that of the snr bench's model run at tt, in {label}.

The plain 256-clock count is a first-order decimator, and its own SNR at tt is {count_snr:.1f} dB. The system therefore needs a sinc-squared decimator on SD to keep the modulator's SNR.

The supply sets the gain. At tt the frequency at 0.25 V moves by {sensitivity:.0f} %/V of supply, where 1/VDD alone would give -83 %/V. Each ring node swings to within about 80 mV of the far rail before the next stage answers, and the ring sources' current sags near the end of each swing by more at a higher supply (see the design note on the ring's supply sensitivity). Supply noise of {alone:.2f} mV rms in the 1 kHz band alone limits the SNR to 50 dB, and {equal:.2f} mV rms equals the modulator's own noise and takes 3 dB off its SNR. You must keep the supply's noise in the band well below these figures.

## Start-up

![Start-up of the analog chain](startup.png)

The plot is the startup_core run at tt with the 10 us ramp and 0.4 V, in {label}. The bench ramps the supply from zero with no operating point. EN is held low until the ramp ends, and FM starts within 50 us at every corner.

## Layout

Every analog block is drawn with gdstk, one script a block in layout/, and checked alone in its own configuration: zero DRC errors in the kit's deck, an LVS match, a LEF view that Magic writes from the GDS, and the block's own row at all five corners. A block whose verdict is SIGNOFF OPEN misses its own row, and `signoff/pending` gives the reason. The chain's rows above run on the merged extraction of all seven blocks. The figures of this table come from {blocks_label}.

{layout_table}

The pictures are drawn by `make layout-png` from the GDS that `make layout` writes.

![Bias reference](layout_kevco_bias.png)

![Op-amp](layout_kevco_opamp.png)

![V-I converter](layout_kevco_vi.png)

![Oscillator core](layout_kevco_osc_core.png)

![Loop filter and mode switch](layout_kevco_loop.png)

![DAC steering block](layout_kevco_steer.png)

![Transconductor](layout_kevco_gm.png)

## Comparison

The table compares KEVCO with the referenceless first-order modulator of "An Integrated ISFETs Instrumentation System in Standard CMOS Technology" (Chan, Premanode and Toumazou), from its abstract, Section VI.C and Table II.

| Quantity | Reference design | KEVCO |
|---|---|---|
| Process | 0.18 um CMOS | IHP SG13G2, sg13_lv |
| Supply | 3.3 V analog, 1.8 V logic | 1.08 to 1.32 V |
| Sampling clock | 500 kHz | 1 MHz |
| Band | 1 kHz | 1 kHz |
| Resolution | 8 bits, SQNR about 45 dB predicted | SNR {snr:.1f} dB at tt from the model |
| Power | under 80 uW static | {power} |
| Oscillator | log-domain VCO | current-starved ring with an op-amp V-I converter |
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from the last sign-off run.")
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/kevco", help="signoff's out folder of kevco.toml")
    parser.add_argument("--label", default=None, help="how the datasheet names the run")
    parser.add_argument("--core-run", type=Path, default=ROOT / "build/signoff/kevco_core", help="signoff's out folder of kevco_core.toml")
    parser.add_argument("--check-log", type=Path, default=ROOT / "build/channel-check.log")
    parser.add_argument("--long-window", type=Path, default=LONG_WINDOW, help="run folder of make channel WINDOW=1 at tt, 0.25 V")
    parser.add_argument("--long-label", default="a run of make channel CORNER=tt VIN=0.25 WINDOW=1",
                        help="how the datasheet names the run of the 1024-clock window")
    parser.add_argument("--resolution", type=Path, default=resolution.TABLE, help="table of make resolution")
    parser.add_argument("--loop-run", type=Path, default=ROOT / "build/signoff/kevco_loop",
                        help="signoff's out folder of kevco_loop.toml")
    parser.add_argument("--loop-label", default=None, help="how the datasheet names the run of kevco_loop.toml")
    parser.add_argument("--loop-records", type=Path, default=LOOP_RECORDS, help="folder of the recorded loop-mode logs")
    parser.add_argument("--loop-records-label", default="runs of the make targets",
                        help="how the datasheet names the recorded loop-mode runs")
    parser.add_argument("--power-run", type=Path, default=ROOT / "build/signoff/kevco_power",
                        help="signoff's out folder of kevco_power.toml")
    parser.add_argument("--power-label", default=None, help="how the datasheet names the run of kevco_power.toml")
    parser.add_argument("--temp-run", type=Path, default=ROOT / "build/signoff/kevco_temp",
                        help="signoff's out folder of kevco_temp.toml")
    parser.add_argument("--temp-label", default=None, help="how the datasheet names the run of kevco_temp.toml")
    parser.add_argument("--temp-corners", type=Path, default=TEMP_CORNERS, help="log of make temp-corners")
    parser.add_argument("--temp-corners-label", default="a run of make temp-corners",
                        help="how the datasheet names the run of make temp-corners")
    args = parser.parse_args(argv)
    label = args.label or f"the signoff run in {args.run}"
    try:
        write(args.run, args.core_run, label, args.check_log, long_folder=args.long_window,
              long_label=args.long_label, resolution_table=args.resolution, loop_run=args.loop_run,
              loop_label=args.loop_label, loop_records=args.loop_records, loop_records_label=args.loop_records_label,
              power_run=args.power_run, power_label=args.power_label, temp_run=args.temp_run, temp_label=args.temp_label,
              temp_corners_log=args.temp_corners, temp_corners_label=args.temp_corners_label)
    except (DatasheetError, posts.PostError, linefit.FitError, spectrum.SpectrumError, counts.WaveformError,
            spice.SpiceError, OSError) as error:
        print(f"error: datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
