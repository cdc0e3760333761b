"""Posts of the standby and wake benches."""

import argparse
import os
import sys
from pathlib import Path

from . import counts, flow, settle

# Band of the wake figure, 0.06 count at 0.4 V in a 256-clock window
WAKE_BAND = 0.0005

# CLK must run through the standby run, and the gated clock must not
LEAST_CLOCK_EDGES = 15

# The routed counter's leakage, which does not depend on the activity of the report's run, at
# the supply of the report's typical library
LEAKAGE_REPORT = flow.ROOT / "build/flow" / flow.OPEN_POWER_REPORT
LEAKAGE_SUPPLY = 1.2

WAKE_WAVES = {"wake": ("isense",), "wake_loop": ("dac", "copy")}


class PowerDownError(ValueError):
    """The run's files cannot give a figure."""


def read_log(folder):
    path = Path(folder) / "run.log"
    try:
        counts.steady_start(path)
    except counts.WaveformError as error:
        raise PowerDownError(str(error)) from None
    return path.read_text(errors="replace")


def standby(folder, vdd, report=None):
    """Mean standby supply current in nA, refused where CLK stopped or the gated clock ran within the mean."""
    folder = Path(folder)
    text = read_log(folder)
    run = settle.tagged_values(text, "standby_run")
    start, stop, current = settle.needed(run, "standby_run", "start", "stop", "current")
    if not current > 0:
        raise PowerDownError(f"the standby current is {current} nA, which a powered chain cannot draw")

    # Check that CLK ran and the gate held the channel's clock over the mean
    waves = settle.read_waves(folder / "standby.txt", ("clk", "gated"), stop)
    level = vdd / 2
    inside = lambda edges: edges[(edges >= start) & (edges <= stop)]
    clock_edges = inside(counts.rising_crossings(waves["time"], waves["clk"], level))
    gated_edges = inside(counts.rising_crossings(waves["time"], waves["gated"], level))
    print(f"standby: from {start * 1e6:g} to {stop * 1e6:g} us CLK rose {len(clock_edges)} times, the gated clock "
          f"{len(gated_edges)} times")
    if len(clock_edges) < LEAST_CLOCK_EDGES:
        raise PowerDownError(f"CLK rose only {len(clock_edges)} times, fewer than {LEAST_CLOCK_EDGES}")
    if len(gated_edges):
        raise settle.NoFigure(f"the gated clock rose {len(gated_edges)} times with PD high")

    # Print the routed counter's leakage beside it
    report = Path(report or LEAKAGE_REPORT)
    try:
        leakage_uw = flow.leakage_power_uw(report)
    except flow.FlowError as error:
        raise PowerDownError(f"no leakage of the routed counter: {error}; make flow writes it") from None
    leakage_na = leakage_uw * 1e3 / LEAKAGE_SUPPLY
    print(f"standby: the routed counter leaks {leakage_uw * 1e3:.2f} nW, {leakage_na:.2f} nA, at the typical corner "
          f"of the flow's power report {report}, beside the transistor chain's current")
    print(f"logic_leakage_na = {leakage_na:.3f}")
    print(f"standby_na = {current:.4f}", flush=True)
    return current


def wake(bench, folder):
    """Time from PD's fall until every current stays within WAKE_BAND of its running value, in us."""
    folder = Path(folder)
    text = read_log(folder)
    refusal = [line for line in text.splitlines() if line.startswith(f"{bench}: ") and line.endswith(", no figure")]
    if refusal and f"{bench}_run" not in text:
        raise settle.NoFigure(f"the deck found {refusal[0][len(bench) + 2:-len(', no figure')]}")
    names = WAKE_WAVES[bench]
    run = settle.tagged_values(text, f"{bench}_run")
    fall, stop = settle.needed(run, f"{bench}_run", "fall", "stop")
    references = settle.needed(run, f"{bench}_run", *(f"reference_{name}" for name in names)) \
        if len(names) > 1 else settle.needed(run, f"{bench}_run", "reference")
    waves = settle.read_waves(folder / f"{bench}.txt", names, stop)
    print(f"{bench}: PD falls at {fall * 1e6:.6g} us, {len(waves['time'])} points to {waves['time'][-1] * 1e6:.6g} us")
    times = []
    for name, reference in zip(names, references):
        current = waves[name]
        times.append(settle.settle_time(waves["time"], current, reference, fall, WAKE_BAND))
        print(f"{bench}: {name} ends at {current[-1] / reference:.6f} of its reference {reference:.6g} A, "
              f"within {WAKE_BAND:.2%} from {times[-1] * 1e6:.3f} us after PD falls")
    figure = max(times) * 1e6
    print(f"wake_us = {figure:.3f}", flush=True)
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the standby and wake benches from their files.")
    parser.add_argument("bench", choices=("standby", *WAKE_WAVES))
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", help="supply in volts (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        folder = Path(args.dir or os.environ.get("SIGNOFF_DIR", ""))
        if not str(folder) or not folder.is_dir():
            raise PowerDownError("no run folder: set SIGNOFF_DIR or pass --dir")
        if args.bench == "standby":
            vdd = float(args.vdd or os.environ.get("SIGNOFF_VDD", "nan"))
            if not 0.5 < vdd < 2.0:
                raise PowerDownError("no supply: set SIGNOFF_VDD or pass --vdd")
            standby(folder, vdd)
        else:
            wake(args.bench, folder)
    except settle.NoFigure as reason:
        print(f"{args.bench}: no figure, because {reason}")
        return 0
    except (PowerDownError, settle.SettleError, counts.WaveformError, OSError, ValueError) as error:
        print(f"error: {args.bench} post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
