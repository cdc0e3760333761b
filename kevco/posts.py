"""Posts of the osc_sweep, channel and power benches."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import counts, flow, linefit

SWEEP_INPUTS = (0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4)
CHANNEL_INPUTS = (0.1, 0.25, 0.4)
LEAST_COUNT_SPAN = 61
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PostError(ValueError):
    """The run's files cannot give a figure."""


def run_folder(given=None):
    folder = Path(given or os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        raise PostError("no run folder: set SIGNOFF_DIR or pass --dir")
    return folder


def supply(given=None):
    text = given if given is not None else os.environ.get("SIGNOFF_VDD")
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PostError(f"the supply {text!r} is not a number: set SIGNOFF_VDD or pass --vdd") from None
    if not 0.5 < value < 2.0:
        raise PostError(f"the supply {value} V is out of range")
    return value


def tagged_points(log_text, tag):
    """{input: frequency} from the log's lines 'TAG INPUT FREQUENCY'."""
    points = {}
    for line in log_text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != 3 or not all(re.fullmatch(NUMBER, word) for word in words[1:]):
            raise PostError(f"unreadable line: {line.strip()!r}")
        key, value = round(float(words[1]), 6), float(words[2])
        if key in points:
            raise PostError(f"{tag} {key} is given twice")
        if not value > 0:
            raise PostError(f"{tag} {key} has frequency {value}")
        points[key] = value
    return points


def osc_sweep(folder):
    text = (folder / "run.log").read_text(errors="replace")
    points = tagged_points(text, "osc_point")
    missing = [vin for vin in SWEEP_INPUTS if round(vin, 6) not in points]
    if missing:
        raise PostError(f"no oscillator frequency at {', '.join(f'{vin:g} V' for vin in missing)}")
    inputs = list(SWEEP_INPUTS)
    frequencies = [points[round(vin, 6)] for vin in inputs]
    figures = {
        "lin_pct": linefit.best_fit_deviation_pct(inputs, frequencies),
        "f_hi_khz": frequencies[-1] / 1e3,
        "span_khz": linefit.span(inputs, frequencies) / 1e3,
    }
    supplies = tagged_points(text, "osc_supply")
    skipped = re.search(r"(?m)^osc_supply_skipped in mismatch sample \d+", text)
    if skipped and supplies:
        raise PostError("the log both skips and gives supply points")
    if skipped:
        print(f"osc_sweep: {skipped[0]}, so no supply sensitivity")
    elif len(supplies) < 2:
        raise PostError("fewer than two supply points")
    else:
        figures["vdd_sens_pct_per_v"] = linefit.relative_slope_pct_per_unit(
            list(supplies), list(supplies.values()), points[round(0.25, 6)])
    print(f"osc_sweep: {len(inputs)} points, {frequencies[0]:.1f} Hz to {frequencies[-1]:.1f} Hz")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


WAVES = (["clk", "sd", "fm", "valid"] + [f"length{bit}" for bit in range(counts.LENGTH_BITS)]
         + [f"count{bit}" for bit in range(counts.COUNT_BITS)])


def channel(folder, vdd):
    counts.steady_start(folder / "run.log")
    channel_figures({vin: folder / f"channel_{vin:g}.txt" for vin in CHANNEL_INPUTS}, vdd)


def channel_figures(files, vdd):
    """Counts and midscale error from the window files of the three inputs, refused as the bench says."""
    found = {}
    for vin in CHANNEL_INPUTS:
        found[vin] = counts.checked_count(counts.read_wrdata(files[vin], WAVES), vdd)
        print(f"channel: {vin:g} V gives {found[vin]} counts, equal to the ones of SD and to the FM edges")
    low, middle, high = (found[vin] for vin in CHANNEL_INPUTS)
    if high - low < LEAST_COUNT_SPAN:
        raise PostError(f"the count span {high - low} is under {LEAST_COUNT_SPAN} counts")
    error = abs(linefit.endpoint_error(list(found), list(found.values()), CHANNEL_INPUTS[1]))
    print(f"count_lo = {low}")
    print(f"count_mid = {middle}")
    print(f"count_hi = {high}")
    print(f"mid_error_counts = {error:.4f}")
    return found, error


def channel_window(path, vdd, vin, setting=0):
    count = counts.checked_count(counts.read_wrdata(path, WAVES), vdd, setting)
    clocks = counts.window_clocks(setting)
    print(f"channel: {vin:g} V gives {count} counts in {clocks} clocks, equal to the ones of SD and to the FM edges")
    return count


POWER_WAVES = ["clk", "sd", "fm"]
POWER_PERIODS = (16, 20)

# The logic block's share of the supply power
# The deck runs the counter through d_cosim, which draws no current, so the share is added here
# from the power report that make flow writes: the routed counter at the typical corner, with
# the activity of a gate-level run in the open mode at 0.4 V. The path is the project's, so that
# signoff's run folder finds it.
OPEN_POWER_REPORT = flow.ROOT / "build/flow" / flow.OPEN_POWER_REPORT


def tagged_value(text, tag):
    """The number of the log's one line 'TAG NUMBER'."""
    found = re.findall(rf"(?m)^{tag} (\S+)\s*$", text)
    if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
        raise PostError(f"the log gives no single readable {tag} line")
    return float(found[0])


def power(folder, vdd, report=None):
    """Analog, logic and total supply power in uW of a power run, refused where SD disagrees with FM."""
    counts.steady_start(folder / "run.log")
    text = (folder / "run.log").read_text(errors="replace")
    found = re.findall(rf"(?m)^power_window ({NUMBER}) ({NUMBER})\s*$", text)
    if len(found) != 1:
        raise PostError("the log gives no single averaging window")
    start, stop = map(float, found[0])
    analog_uw = tagged_value(text, "power_analog")
    if not analog_uw > 0:
        raise PostError(f"the analog supply power is {analog_uw} uW")

    # Check the window and SD against FM
    waves = counts.read_wrdata(folder / "power.txt", POWER_WAVES)
    level = vdd / 2
    edges = counts.rising_crossings(waves["time"], waves["clk"], level)
    period = float(np.median(np.diff(edges)))
    periods = (stop - start) / period
    if not POWER_PERIODS[0] <= periods <= POWER_PERIODS[1]:
        raise PostError(f"the average runs over {periods:.1f} clock periods, not {POWER_PERIODS[0]} to {POWER_PERIODS[1]}")
    inside = np.flatnonzero((edges > start) & (edges <= stop))
    if len(inside) == 0:
        raise PostError("no clock edge lies in the averaging window")
    ones = counts.sd_ones(waves, level, edges[inside])
    fm_edges = counts.fm_edges_checked(waves, level, edges, int(inside[0]), int(inside[-1]), ones)

    # Add the routed counter's share
    report = Path(report or OPEN_POWER_REPORT)
    try:
        logic_uw = flow.logic_power_uw(report)
    except flow.FlowError as error:
        raise PostError(f"no logic power: {error}; make flow writes it") from None
    figures = {"analog_power_uw": analog_uw, "logic_power_uw": logic_uw, "power_uw": analog_uw + logic_uw}

    print(f"power: {ones} ones of SD over {periods:.1f} clock periods, equal to the FM edges they cover ({fm_edges})")
    print(f"analog_power_uw = {figures['analog_power_uw']:.3f}")
    print(f"power: the logic's share is {logic_uw:.3f} uW, the total of the flow's power report {report} "
          f"in the open mode at 0.4 V", flush=True)
    print(f"logic_power_uw = {figures['logic_power_uw']:.3f}")
    print(f"power_uw = {figures['power_uw']:.3f}", flush=True)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a bench run from its files.")
    parser.add_argument("bench", choices=("osc_sweep", "channel", "power"))
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", help="supply in volts (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        folder = run_folder(args.dir)
        if args.bench == "osc_sweep":
            osc_sweep(folder)
        elif args.bench == "channel":
            channel(folder, supply(args.vdd))
        else:
            power(folder, supply(args.vdd))
    except (PostError, linefit.FitError, counts.WaveformError, OSError) as error:
        print(f"error: {args.bench} post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
