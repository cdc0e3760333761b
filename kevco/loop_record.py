"""Recorded loop-mode runs: counts over the input range, an input step, and the fastest ring."""

import argparse
import concurrent.futures
import os
import sys

import numpy as np

from . import counts, linefit, loop, spice

WINDOW_DECK = spice.ROOT / "benches/loop_window.sp"
STEP_DECK = spice.ROOT / "benches/loop_step.sp"
OUT = spice.ROOT / "build/loop"
COUNT_INPUTS = (0.1, 0.25, 0.4)
FASTEST_CORNER, FASTEST_INPUTS = "ss_cold_bcs", (0.1, 0.4)
STEP_AT, STEP_FROM, STEP_TO = 200e-6, 0.1, 0.4
CPU_MINUTES = 180

# No clock may hold two ring transitions, which a ring over 400 kHz would give
FASTEST_RING = 400e3
SETTLE_BAND = 0.05
SMOOTHING = 10e-6
STEP_WAVES = ["clk", "sd", "fm", "lfs", "run"]


def ring_fmax(waves, level, start):
    """The highest ring frequency after start, from each pair of successive FM edges of one direction."""
    time, fm = waves["time"], waves["fm"]
    fastest = 0.0
    for rising in (True, False):
        edges = counts.crossings(time, fm, level, rising)
        edges = edges[edges > start]
        if len(edges) >= 2:
            fastest = max(fastest, 1 / float(np.min(np.diff(edges))))
    if not fastest:
        raise loop.LoopError("FM gives fewer than two edges of one direction")
    return fastest


def window_run(corner, vin, simulate=True):
    folder = OUT / f"window_{corner}_{vin:g}"
    if simulate:
        spice.run(WINDOW_DECK, corner, folder, "limited", {"vin": vin}, ["loop_window.txt"], CPU_MINUTES * 60,
                  cells=spice.DRAWN)
    vdd = spice.corner(corner)["vdd"]
    waves = counts.read_wrdata(folder / "loop_window.txt", loop.WAVES)
    figures = loop.window_figures(waves, vdd, vin)
    figures["ring_fmax_khz"] = ring_fmax(waves, vdd / 2, 0.0) / 1e3
    return figures


def step_figures(waves, vdd, step_at=STEP_AT):
    """LFS before and after the step, its settling time from the step, the fastest ring and SD against FM."""
    level = vdd / 2
    time, lfs = waves["time"], waves["lfs"]
    risen = counts.rising_crossings(time, waves["run"], level)
    if len(risen) == 0:
        raise loop.LoopError("RUN never rises")
    edges = counts.rising_crossings(time, waves["clk"], level)
    first = int(np.count_nonzero(edges <= risen[0])) + 2
    last = len(edges) - 1
    ones = counts.sd_ones(waves, level, edges[first:last + 1])
    counts.fm_edges_checked(waves, level, edges, first, last, ones)

    # Average LFS over ten whole clocks, so that the pattern of SD in its ripple cancels
    def mean(start, stop):
        inside = (time >= start) & (time <= stop)
        return float(np.trapezoid(lfs[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    before, after = mean(step_at - 50e-6, step_at), mean(time[-1] - 50e-6, time[-1])
    centres = edges[(edges > step_at) & (edges < time[-1] - SMOOTHING)]
    smoothed = np.array([mean(centre - SMOOTHING / 2, centre + SMOOTHING / 2) for centre in centres])
    outside = np.flatnonzero(np.abs(smoothed - after) > SETTLE_BAND * abs(after - before))
    settle = float(centres[outside[-1]] - step_at) if len(outside) else 0.0
    return {"lfs_before_v": before, "lfs_after_v": after, "settle_us": settle * 1e6, "ones": ones,
            "ring_fmax_khz": ring_fmax(waves, level, risen[0]) / 1e3}


def step_run(corner="tt", simulate=True):
    folder = OUT / f"step_{corner}"
    if simulate:
        spice.run(STEP_DECK, corner, folder, "limited", None, ["loop_step.txt"], CPU_MINUTES * 60, cells=spice.DRAWN)
    waves = counts.read_wrdata(folder / "loop_step.txt", STEP_WAVES)
    return step_figures(waves, spice.corner(corner)["vdd"])


def report_window(corner, vin, figures):
    print(f"loop_record: {corner}, {vin:g} V: count {figures['count']} against {figures['expected_count']:.2f}, "
          f"{figures['count_error_counts']:.2f} counts apart, settling window {figures['settling_count']}, "
          f"SD equal to the FM edges in both windows, fastest ring {figures['ring_fmax_khz']:.1f} kHz, "
          f"analog power {figures['analog_power_uw']:.2f} uW", flush=True)


def counts_over_range(jobs, simulate=True):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        found = dict(zip(COUNT_INPUTS, pool.map(lambda vin: window_run("tt", vin, simulate), COUNT_INPUTS)))
    for vin, figures in found.items():
        report_window("tt", vin, figures)
    values = [found[vin]["count"] for vin in COUNT_INPUTS]
    error = linefit.endpoint_error(list(COUNT_INPUTS), values, COUNT_INPUTS[1])
    print(f"loop_record: midscale at tt {values[1]} counts, {error:+.2f} counts from the line through "
          f"{values[0]} and {values[2]}")


def fastest(jobs, simulate=True):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        found = dict(zip(FASTEST_INPUTS, pool.map(lambda vin: window_run(FASTEST_CORNER, vin, simulate), FASTEST_INPUTS)))
    for vin, figures in found.items():
        report_window(FASTEST_CORNER, vin, figures)
        verdict = "under" if figures["ring_fmax_khz"] * 1e3 < FASTEST_RING else "NOT under"
        print(f"loop_record: the fastest ring at {FASTEST_CORNER}, {vin:g} V is {verdict} {FASTEST_RING / 1e3:g} kHz")


def step(jobs, simulate=True):
    figures = step_run(simulate=simulate)
    print(f"loop_record: tt, step from {STEP_FROM:g} to {STEP_TO:g} V at {STEP_AT * 1e6:g} us: LFS from "
          f"{figures['lfs_before_v']:.4f} V to {figures['lfs_after_v']:.4f} V, averaged over {SMOOTHING * 1e6:g} us within "
          f"{SETTLE_BAND:.0%} of the step "
          f"{figures['settle_us']:.1f} us after it, fastest ring {figures['ring_fmax_khz']:.1f} kHz, "
          f"{figures['ones']} ones of SD equal to the FM edges")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Recorded loop-mode runs on the drawn chain with the step-limited PSP build.")
    parser.add_argument("run", choices=("counts", "step", "fastest"))
    parser.add_argument("-j", "--jobs", type=int, default=min(3, os.cpu_count() or 1))
    parser.add_argument("--posts-only", action="store_true", help="read the runs already in build/loop, and simulate nothing")
    args = parser.parse_args(argv)
    try:
        {"counts": counts_over_range, "step": step, "fastest": fastest}[args.run](max(1, args.jobs), not args.posts_only)
    except (spice.SpiceError, loop.LoopError, counts.WaveformError, linefit.FitError, OSError) as error:
        print(f"loop_record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
