"""Posts of the standby and wake benches."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import counts, settle

# Band of the wake figure, 0.06 count at 0.4 V in a 256-clock window
WAKE_BAND = 0.0005

# CLK must run through the standby run, and the gated clock must not
LEAST_CLOCK_EDGES = 8

# The counter's gated rail must rest near VSS over the mean, a tenth of the supply at most
RAIL_SHARE = 0.1

WAKE_WAVES = {"wake": ("isense",), "wake_loop": ("dac", "copy")}

# The counter's outputs that clear low, and those that clear high
CLEARED_LOW = ("run", "loop", "ten", "valid", "looped", "length0", "length1", "source0", "source1",
               *(f"count{bit}" for bit in range(counts.COUNT_BITS)))
CLEARED_HIGH = ("ten_n", "sel_el", "sel_p_n", "sel_c_n")

# A rail within 5% of the supply is up
RAIL_UP = 0.95

# The rail and the holds are judged from 1 us after PD rises, once XCD has emptied the rail
ASLEEP_AFTER = 1e-6

# The release of PD clears the counter on the second edge of the gated clock after PD falls
RELEASE_EDGE = 2


class PowerDownError(ValueError):
    """The run's files cannot give a figure."""


def read_log(folder):
    path = Path(folder) / "run.log"
    try:
        counts.steady_start(path)
    except counts.WaveformError as error:
        raise PowerDownError(str(error)) from None
    return path.read_text(errors="replace")


def standby(folder, vdd):
    """Mean standby supply current in nA, refused where CLK stopped, the gated clock ran within the
    mean or the counter's gated rail stayed up."""
    folder = Path(folder)
    text = read_log(folder)
    run = settle.tagged_values(text, "standby_run")
    start, stop, current, rail = settle.needed(run, "standby_run", "start", "stop", "current", "rail")
    if not current > 0:
        raise PowerDownError(f"the standby current is {current} nA, which a powered chain cannot draw")

    # Check that CLK ran and the gate held the channel's clock over the mean
    waves = settle.read_waves(folder / "standby.txt", ("clk", "gated"), stop)
    level = vdd / 2
    inside = lambda edges: edges[(edges >= start) & (edges <= stop)]
    clock_edges = inside(counts.rising_crossings(waves["time"], waves["clk"], level))
    gated_edges = inside(counts.rising_crossings(waves["time"], waves["gated"], level))
    print(f"standby: from {start * 1e6:g} to {stop * 1e6:g} us CLK rose {len(clock_edges)} times, the gated clock "
          f"{len(gated_edges)} times, and the counter's gated rail stayed under {rail * 1e3:.2f} mV")
    if len(clock_edges) < LEAST_CLOCK_EDGES:
        raise PowerDownError(f"CLK rose only {len(clock_edges)} times, fewer than {LEAST_CLOCK_EDGES}")
    if len(gated_edges):
        raise settle.NoFigure(f"the gated clock rose {len(gated_edges)} times with PD high")
    if not rail < RAIL_SHARE * vdd:
        raise settle.NoFigure(f"the counter's gated rail reached {rail:.4g} V with PD high")
    print(f"standby_na = {current:.4f}", flush=True)
    return current


def counter_wake(folder, vdd):
    """Time from PD's fall until the counter's gated rail stays up, in us, refused where the rail
    rose after the release of PD or stayed up in power-down; and the outputs that left their
    cleared levels."""
    folder = Path(folder)
    text = read_log(folder)
    run = settle.tagged_values(text, "counter_wake_run")
    sleep, wake, stop = settle.needed(run, "counter_wake_run", "sleep", "wake", "stop")
    waves = settle.read_waves(folder / "counter_wake.txt", ("clk", "pd", "rail", *CLEARED_LOW, *CLEARED_HIGH), stop)
    time, rail = waves["time"], waves["rail"]
    if not sleep + ASLEEP_AFTER < wake < time[-1]:
        raise PowerDownError(f"PD falls at {wake:.6g} s, outside the run from {sleep:.6g} to {time[-1]:.6g} s")

    # Rail in power-down and after the release
    asleep = (time > sleep + ASLEEP_AFTER) & (time < wake)
    rail_asleep = float(np.max(rail[asleep]))
    edges = counts.rising_crossings(time, waves["clk"], vdd / 2)
    edges = edges[edges >= wake]
    if len(edges) < RELEASE_EDGE:
        raise PowerDownError(f"the gated clock rose {len(edges)} times after PD fell, fewer than {RELEASE_EDGE}")
    release = edges[RELEASE_EDGE - 1]
    down = np.flatnonzero((time >= wake) & (rail < RAIL_UP * vdd))
    if len(down) and down[-1] == len(time) - 1:
        raise settle.NoFigure(f"the counter's gated rail is at {rail[-1]:.4g} V at the end of the run")
    rail_up = time[down[-1] + 1] if len(down) else wake
    print(f"counter_wake: PD falls at {wake * 1e6:g} us, the gated rail rests under {rail_asleep * 1e3:.2f} mV "
          f"before, stays within {1 - RAIL_UP:.0%} of VDD from {(rail_up - wake) * 1e6:.4f} us after, and the "
          f"release of PD comes at {(release - wake) * 1e6:.4f} us")
    if not rail_asleep < RAIL_SHARE * vdd:
        raise settle.NoFigure(f"the counter's gated rail reached {rail_asleep:.4g} V with PD high")
    if not rail_up < release:
        raise settle.NoFigure(f"the counter's gated rail was up only {(rail_up - release) * 1e6:.4f} us after its clear released")

    # Outputs held at their cleared levels from PD's rise to the end
    held = time > sleep + ASLEEP_AFTER
    strays = [name for name in CLEARED_LOW if np.max(waves[name][held]) > RAIL_SHARE * vdd]
    strays += [name for name in CLEARED_HIGH if np.min(waves[name][held]) < (1 - RAIL_SHARE) * vdd]
    print(f"counter_wake: outputs that left their cleared level: {', '.join(strays) or 'none'}")
    print(f"rail_up_us = {(rail_up - wake) * 1e6:.4f}")
    print(f"stray_outputs = {len(strays)}", flush=True)
    return (rail_up - wake) * 1e6, len(strays)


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
    parser.add_argument("bench", choices=("standby", "counter_wake", *WAKE_WAVES))
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", help="supply in volts (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        folder = Path(args.dir or os.environ.get("SIGNOFF_DIR", ""))
        if not str(folder) or not folder.is_dir():
            raise PowerDownError("no run folder: set SIGNOFF_DIR or pass --dir")
        if args.bench in ("standby", "counter_wake"):
            vdd = float(args.vdd or os.environ.get("SIGNOFF_VDD", "nan"))
            if not 0.5 < vdd < 2.0:
                raise PowerDownError("no supply: set SIGNOFF_VDD or pass --vdd")
            (standby if args.bench == "standby" else counter_wake)(folder, vdd)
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
