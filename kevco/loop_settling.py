"""Settling of the loop mode's first count after RUN."""

import argparse
import concurrent.futures
import json
import sys
from pathlib import Path

import numpy as np

from . import counts, loop, loop_model, spice

DECK = spice.ROOT / "benches/loop_settle.sp"
OUT = spice.ROOT / "build/loop_settling"
WAVES = ["clk", "sd", "fm", "run", "lf", "sum", "lfs"]
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_bcs", "ff_hot_wcs")
INPUTS = (0.1, 0.4)
SPANS = (64, 128)
RUN_CPU_MINUTES = 60
BLOCK_CPU_MINUTES = 10

# The settled level is LF's mean trajectory over the record's last clocks, and each span's is its
# mean over the clocks within AVERAGE_CLOCKS of the span's end
SETTLED_CLOCKS = 40
AVERAGE_CLOCKS = 8

# The ring's phase is interpolated between FM edges, so its residue may leave [0, 1) by a little
RESIDUE_SLACK = 0.05

# The loop's time constants in clocks, for unity-gain frequencies of 40, 20 and 10 kHz
LOOP_CLOCKS = (4, 8, 16)


class SettlingError(ValueError):
    """The record cannot give the settling of a first count."""


def clock_grid(waves, vdd):
    """(clock edges from the edge before RUN's, the period) where edges[1] is the edge on which RUN rises."""
    level = vdd / 2
    time = waves["time"]
    edges = counts.rising_crossings(time, waves["clk"], level)
    risen = counts.rising_crossings(time, waves["run"], level)
    if len(edges) < 3 or len(risen) == 0:
        raise SettlingError("the record holds no RUN rise within its clock edges")
    period = float(np.median(np.diff(edges)))
    index = int(np.count_nonzero(edges < risen[0])) - 1
    if index < 1 or risen[0] - edges[index] > period / 2:
        raise SettlingError(f"RUN rises at {risen[0] * 1e6:.3f} us, on no clock edge of the record")
    return edges[index - 1:], period


def ring_phase(time, lfs, fm_times, at):
    """The ring's phase in FM edges at the times at, between the FM edges that hold them.

    One SD one moves LFS by about a tenth of a volt, which at 0.1 V nearly halts the ring and
    then lets it speed up again, so the phase is not linear in time between two edges. The
    ring's rate is taken as affine in LFS, LFS less an offset, and the offset is the slope of
    LFS's integral over each whole ring period against the period's length, since every period
    holds the same phase. Between two edges the phase then follows the integral of the rate."""
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (lfs[1:] + lfs[:-1]) / 2)])
    spans, areas = [], []
    for first, last in zip(fm_times[:-2], fm_times[2:]):
        spans.append(last - first)
        areas.append(np.interp(last, time, integral) - np.interp(first, time, integral))
    offset = np.polyfit(spans, areas, 1)[0] if len(spans) > 2 else 0.0
    inside = (time >= fm_times[0]) & (time <= fm_times[-1])
    floor = float(np.min(lfs[inside])) - 0.01
    offset = min(offset, floor)

    # Integrate the rate and scale it to one edge between two edges
    rate = np.concatenate([[0.0], np.cumsum(np.diff(time) * (lfs[1:] + lfs[:-1] - 2 * offset) / 2)])
    edges_at = np.interp(fm_times, time, rate)
    index = np.clip(np.searchsorted(fm_times, at, side="right") - 1, 0, len(fm_times) - 2)
    reached = np.interp(at, time, rate)
    share = (reached - edges_at[index]) / (edges_at[index + 1] - edges_at[index])
    return index + 1 + np.clip(share, 0.0, 1.0)


def trajectory(waves, vdd, step):
    """(clocks after RUN, C1's voltage at each clock edge, its part without SD's quantization, the
    residue of the ring's phase, SD's bit over each clock), over the clocks that FM's edges cover.

    C1 holds LF - SUM, which moves by step per one of SD against the copy's steady charge. The
    bit that SD holds over clock n covers the FM edges from edge n - 1 to edge n, so C1's
    voltage at edge n carries the residue r(n) of the ring's phase at edge n - 1 over the ones
    charged so far, a value in [0, 1)."""
    if not step > 0:
        raise SettlingError(f"the step of a one is {step} V, not positive")
    level = vdd / 2
    time = waves["time"]
    edges, _ = clock_grid(waves, vdd)
    before, run_edge, clocks = edges[0], edges[1], edges[1:]
    held = np.interp(clocks, time, waves["lf"] - waves["sum"])

    # Read the ones of SD charged before each edge as the counter reads them
    bits = np.interp(clocks[1:], time, waves["sd"]) > level
    charged = np.concatenate([[0], np.cumsum(bits)])

    # Find the ring's phase in FM edges since RUN
    fm_times = np.sort(np.concatenate([counts.crossings(time, waves["fm"], level, rising)
                                       for rising in (True, False)]))
    fm_times = fm_times[fm_times > before]
    if len(fm_times) < 4:
        raise SettlingError(f"FM gives {len(fm_times)} edges after RUN")
    if np.any(fm_times <= run_edge):
        raise SettlingError("FM moved before the edge on which RUN rose")
    reads = np.concatenate([[before], clocks[:-1]])
    known = (reads >= fm_times[0]) & (reads <= fm_times[-1])
    known[-1] = False
    phase = ring_phase(time, waves["lfs"], fm_times, reads)
    residue = phase - charged
    outside = known & ((residue < -RESIDUE_SLACK) | (residue > 1 + RESIDUE_SLACK))
    if np.any(outside):
        first = int(np.flatnonzero(outside)[0])
        raise SettlingError(f"SD holds {charged[first]} ones by clock {first} after RUN, but FM gives a phase of "
                            f"{phase[first]:.3f} edges")
    numbers = np.arange(len(clocks))
    return (numbers[known], held[known], held[known] - step * residue[known], residue[known],
            np.append(bits, False)[known])


def lowpass(values, clocks):
    """values through a first-order low-pass of the given time constant in clocks, started at one half."""
    found = np.empty(len(values))
    found[0] = 0.5
    for index in range(1, len(values)):
        found[index] = found[index - 1] + (values[index - 1] - found[index - 1]) / clocks
    return found


def mean_trajectories(smooth, residue, step):
    """{time constant: C1's mean trajectory} for each of the loop's time constants in LOOP_CLOCKS.

    The ring follows C1's whole voltage V, quantization included, so below the loop's bandwidth
    the loop takes the residue's slow part off the part without quantization, and SD's pattern
    near a density of one half or one ninth beats slowly by a fraction of a count. The mean
    trajectory therefore adds the residue back through a first-order low-pass of the loop's time
    constant. That lies between 4 and 16 clocks where the loop's unity-gain frequency lies
    between 40 and 10 kHz, so each of them gives a trajectory and the worst one is taken. The
    low-pass starts at the residue's mean of one half, which leaves at most half a count times
    the loop's decay since its first clock."""
    return {clocks: smooth + step * lowpass(residue, clocks) for clocks in LOOP_CLOCKS}


def shares(waves, vdd, current, c1, spans=SPANS, settled=SETTLED_CLOCKS, average=AVERAGE_CLOCKS, window=counts.WINDOW):
    """The settling share in counts of a first count that starts each span's clocks after RUN.

    A window's count is N d - (V_end - V_start) / step with step = I_d T / C1, so a window that
    starts where C1's mean trajectory lies above its settled level counts that much more. Also
    gives the step, the settled level, the spread of the mean trajectory over the settled
    clocks and its drift there, both in counts, the step of a one read
    from the record itself, and the share of kevco_sinc3's first word, whose windows start on
    the edge on which RUN rises.

    The word sums SD with the kernel h, so by the same balance its settling share is the sum of
    (h[n] - h[n - 1]) times the trajectory's deviation. Over the first window h[n] - h[n - 1]
    is n + 1, and the word of a constant density is N^2 times the count, so the share is given
    in counts of a window. The clocks before the ring's first edge take the first known
    deviation, and the clocks after the record none."""
    _, period = clock_grid(waves, vdd)
    step = current * period / c1
    numbers, held, smooth, residue, bits = trajectory(waves, vdd, step)
    tail = numbers >= numbers[-1] - settled + 1
    if np.count_nonzero(tail) < settled or numbers[-1] - settled + 1 <= max(spans) + average:
        raise SettlingError(f"the record's trajectory ends {numbers[-1]} clocks after RUN, short of {settled} settled "
                            f"clocks after the span of {max(spans)}")
    found = {"step_v": step}
    for clocks, mean in mean_trajectories(smooth, residue, step).items():
        level = float(np.mean(mean[tail]))
        found[f"settled_{clocks}_v"] = level
        for span in spans:
            near = np.abs(numbers - span) <= average
            if np.count_nonzero(near) < 2 * average + 1:
                raise SettlingError(f"the trajectory lacks clocks about {span} clocks after RUN")
            found[f"share_{span}_tau{clocks}_counts"] = float((np.mean(mean[near]) - level) / step)
        found[f"spread_{clocks}_counts"] = float(np.std(mean[tail]) / step)
        slope = np.polyfit(numbers[tail], mean[tail], 1)[0]
        found[f"drift_{clocks}_counts_per_64"] = float(slope * 64 / step)

        # Weigh the deviation with the word's kernel over its first window
        deviation = np.zeros(window)
        inside = numbers < window
        deviation[numbers[inside]] = (mean[inside] - level) / step
        deviation[:numbers[0]] = deviation[numbers[0]]
        found[f"word_share_{clocks}_counts"] = float(np.sum((np.arange(window) + 1) * deviation) / window ** 2)

    # Take each figure's worst over the time constants
    def worst(name):
        values = [found[name.format(clocks)] for clocks in LOOP_CLOCKS]
        return max(values, key=abs)

    for span in spans:
        found[f"share_{span}_counts"] = worst(f"share_{span}_tau{{}}_counts")
        found[f"start_bound_{span}_counts"] = float(0.5 * np.exp(-(span - average - numbers[0]) / max(LOOP_CLOCKS)))
    found["spread_counts"] = max(found[f"spread_{clocks}_counts"] for clocks in LOOP_CLOCKS)
    found["drift_counts_per_64"] = worst("drift_{}_counts_per_64")
    found["word_share_counts"] = worst("word_share_{}_counts")
    found["settled_v"] = found[f"settled_{max(LOOP_CLOCKS)}_v"]

    # Read the step of a one from C1's moves over the settled clocks
    moves, ones = np.diff(held[tail]), bits[tail][:-1]
    if ones.all() or not ones.any():
        raise SettlingError("SD never toggles over the settled clocks")
    found["record_step_v"] = float(np.mean(moves[~ones]) - np.mean(moves[ones]))
    return found


def step_from_blocks(folder, corner, vin, build="limited"):
    """(I_d at vin in A, C1 in F) from the balance and passives block runs of the loop model."""
    folder = Path(folder)
    point = spice.corner(corner)
    seconds = BLOCK_CPU_MINUTES * 60
    ran = spice.run(loop_model.BALANCE, corner, folder / "balance", build, None, (), seconds, cells=spice.DRAWN)
    inputs, _, dac = loop_model.balance_currents(ran.log, point["temp"])
    deck = folder / "passives" / "loop_passives.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(loop_model.passive_deck(loop_model.LOOP_CIRCUIT.read_text()))
    ran = spice.run(deck, corner, deck.parent, build, None, (), seconds)
    c1 = loop_model.passives(ran.log)["c1"]
    currents = {f"{value:g}": float(np.interp(value, inputs, dac)) for value in ([vin] if np.isscalar(vin) else vin)}
    (folder / "step.json").write_text(json.dumps({"currents": currents, "c1": c1}, indent=1) + "\n")
    return currents, c1


def saved_step(folder):
    """(I_d at each input, C1) that step_from_blocks saved in folder."""
    try:
        found = json.loads((Path(folder) / "step.json").read_text())
        return {key: float(value) for key, value in found["currents"].items()}, float(found["c1"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SettlingError(f"{folder} holds no block-run step: {error}") from None


def record(folder, vdd):
    folder = Path(folder)
    counts.steady_start(folder / "run.log")
    loop.refuse((folder / "run.log").read_text(errors="replace"), "loop_settle")
    try:
        return counts.read_wrdata(folder / "loop_settle.txt", WAVES)
    except counts.WaveformError as error:
        raise SettlingError(str(error)) from None


def report(corner, vin, current, c1, found, cpu_seconds=None):
    step = found["step_v"]
    spent = f", {cpu_seconds:.1f} CPU-s" if cpu_seconds is not None else ""
    print(f"loop_settling: {corner}, {vin:g} V: I_d {current * 1e6:.4f} uA, C1 {c1 * 1e12:.3f} pF, a one {step * 1e3:.2f} mV "
          f"({found['record_step_v'] * 1e3:.2f} mV in the record), settled LF - SUM {found['settled_v']:.4f} V, spread "
          f"{found['spread_counts']:.4f} counts, worst share over time constants of {', '.join(map(str, LOOP_CLOCKS))} clocks "
          + ", ".join(f"{found[f'share_{span}_counts']:+.4f} counts at {span} clocks" for span in SPANS)
          + f", drift {found['drift_counts_per_64']:+.4f} counts a 64 clocks, word share {found['word_share_counts']:+.4f} "
          f"counts{spent}", flush=True)


def run_all(jobs, corners=CORNERS, inputs=INPUTS, simulate=True):
    """The settling runs and the block runs at every corner and input, jobs at a time, and their table."""
    points = [(corner, vin) for corner in corners for vin in inputs]
    spent = {}

    def channel(point):
        corner, vin = point
        folder = OUT / f"{corner}_{vin:g}"
        if simulate:
            ran = spice.run(DECK, corner, folder, "limited", {"vin": vin}, ["loop_settle.txt"], RUN_CPU_MINUTES * 60,
                            cells=spice.DRAWN)
            spent[point] = ran.cpu_seconds
        return folder

    def blocks(corner):
        folder = OUT / f"blocks_{corner}"
        return step_from_blocks(folder, corner, inputs) if simulate else saved_step(folder)

    def result(future, label):
        try:
            return future.result()
        except (spice.SpiceError, loop_model.LoopModelError, SettlingError) as error:
            print(f"loop_settling: {label} failed: {error}", flush=True)
            return None

    # Start the channel runs first, since they are the longest
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        folders = {point: pool.submit(channel, point) for point in points}
        steps = {corner: pool.submit(blocks, corner) for corner in corners}
        folders = {point: result(future, f"the run at {point[0]}, {point[1]:g} V") for point, future in folders.items()}
        steps = {corner: result(future, f"the block runs at {corner}") for corner, future in steps.items()}
    rows = []
    for corner, vin in points:
        if folders[corner, vin] is None or steps[corner] is None:
            continue
        currents, c1 = steps[corner]
        vdd = spice.corner(corner)["vdd"]
        try:
            found = shares(record(folders[corner, vin], vdd), vdd, currents[f"{vin:g}"], c1)
        except (SettlingError, counts.WaveformError, loop.LoopError) as error:
            print(f"loop_settling: {corner}, {vin:g} V gives no figure: {error}", flush=True)
            continue
        report(corner, vin, currents[f"{vin:g}"], c1, found, spent.get((corner, vin)))
        rows.append((corner, vin, found))
    if len(rows) < len(points):
        raise SettlingError(f"{len(points) - len(rows)} of {len(points)} runs gave no figure")
    worst = {span: max(abs(found[f"share_{span}_counts"]) for _, _, found in rows) for span in SPANS}
    print("loop_settling: largest share " + ", ".join(f"{value:.4f} counts at {span} clocks" for span, value in worst.items())
          + f", largest word share {max(abs(found['word_share_counts']) for _, _, found in rows):.4f} counts", flush=True)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling share of the loop mode's first count after RUN.")
    parser.add_argument("mode", choices=("post", "run"), help="post: one run folder; run: every corner and input")
    parser.add_argument("--dir", type=Path, help="run folder of the post")
    parser.add_argument("--corner", default="tt", help="corner of the post's run")
    parser.add_argument("--vin", type=float, default=0.4, help="input of the post's run in volts")
    parser.add_argument("--current", type=float, help="I_d in A for the post")
    parser.add_argument("--c1", type=float, help="C1 in F for the post")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--posted", action="store_true", help="run: read the runs already in build/loop_settling")
    args = parser.parse_args(argv)
    try:
        if args.mode == "run":
            run_all(args.jobs, simulate=not args.posted)
        else:
            if args.dir is None or args.current is None or args.c1 is None:
                raise SettlingError("the post needs --dir, --current and --c1")
            vdd = spice.corner(args.corner)["vdd"]
            found = shares(record(args.dir, vdd), vdd, args.current, args.c1)
            report(args.corner, args.vin, args.current, args.c1, found)
            for name, value in found.items():
                print(f"{name} = {value:.6g}")
    except (SettlingError, loop.LoopError, loop_model.LoopModelError, spice.SpiceError, counts.WaveformError,
            OSError) as error:
        print(f"error: loop settling: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
