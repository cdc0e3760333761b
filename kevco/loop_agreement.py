"""Loop window and model agreement."""

import argparse
import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

from . import counts, dynamics, loop, loop_model, model, spice

DECK = spice.ROOT / "benches/loop_window.sp"
# The cheaper window runs first, because a stop of the kit's model in either voids the bench
INPUTS = (0.1, 0.4)
COUNTED_INPUT = 0.4
WAVES = ["clk", "sd", "fm", "run", "lf", "sum"]
RUN_CPU_MINUTES = 180

# Both sides are read over the counted window's clocks, after the settling span from RUN, by
# the same code. The frequency row takes the loop's density from the ones of SD, each one an
# FM edge, corrected by the charge that C1 holds at the stretch's ends, which no start phase of
# SD's pattern moves. The model also slides the stretch over SPREAD_OFFSETS later starts to
# show how far the phase moves each figure.
STRETCH_START = loop.SETTLE_CLOCKS
STRETCH_CLOCKS = counts.WINDOW
SPREAD_OFFSETS = 128
LEAST_STRETCH_EDGES = 3

# A frequency spread over a tenth of its row's limit would leave the row unable to tell the
# model from the transistors, so the bench refuses it
SPREAD_SHARE = 0.1
FREQUENCY_LIMIT_PCT = 1.0


class AgreementError(ValueError):
    """The model's and the transistors' loop figures cannot be compared."""


# Stretch figures, shared by both sides

@dataclasses.dataclass
class Trace:
    """A loop-mode record from RUN's clock edge: the edges, FM's rising edges, and SD, LF's mean and
    the voltage across C1 at the start of each clock period, in s and V."""

    edges: np.ndarray
    fm_rises: np.ndarray
    sd: np.ndarray
    lf_means: np.ndarray
    held: np.ndarray


def stretch_figures(trace, c1, dac_current, start=STRETCH_START, clocks=STRETCH_CLOCKS):
    """Figures of the clocks start to start + clocks after RUN: the ring's frequency in kHz from
    FM's rising edges, LF's mean in V, and the density with its ring frequency in kHz.

    Over N clocks C1 (V_end - V_start) = (N I_in - ones I_d) T for the voltage V across C1, so the
    ones of SD plus C1 (V_end - V_start) / (I_d T) give N I_in / I_d, whatever phase SD's pattern
    starts in."""
    end = start + clocks
    if len(trace.edges) < end + 1 or len(trace.held) < end + 1 or len(trace.sd) < end:
        raise AgreementError(f"the record holds {len(trace.edges) - 1} clocks after RUN, short of the {end} "
                             f"that the stretch needs")
    first, last = trace.edges[start], trace.edges[end]
    rises = trace.fm_rises[(trace.fm_rises >= first) & (trace.fm_rises < last)]
    if len(rises) < LEAST_STRETCH_EDGES:
        raise loop.NoFigure(f"FM rises {len(rises)} times over the stretch")
    period = (last - first) / clocks
    held = c1 * (trace.held[end] - trace.held[start]) / (dac_current * period)
    density = (float(np.sum(trace.sd[start:end])) + held) / clocks
    return {"ring_khz": float((len(rises) - 1) / (rises[-1] - rises[0]) / 1e3),
            "lf_v": float(np.mean(trace.lf_means[start:end])), "density": float(density),
            "density_khz": float(density / (2 * period) / 1e3), "from_us": float(first * 1e6),
            "to_us": float(last * 1e6)}


def clock_means(time, values, edges):
    """Mean of a waveform over each period between consecutive clock edges."""
    means = []
    for first, last in zip(edges, edges[1:]):
        inside = (time > first) & (time < last)
        points = np.concatenate(([first], time[inside], [last]))
        levels = np.interp(points, time, values)
        means.append(float(np.trapezoid(levels, points) / (last - first)))
    return np.array(means)


def transistor_trace(waves, vdd):
    """The Trace of a loop window record, with SD read in the middle of each clock period.

    C1's voltage is LF less SUM, because the integrator's op-amp lets SUM move by tens of
    millivolts at each change of SD, and LF alone then misreads the charge that C1 holds."""
    level = vdd / 2
    time = waves["time"]
    risen = counts.rising_crossings(time, waves["run"], level)
    if len(risen) == 0:
        raise loop.LoopError("RUN never rises")
    clocks = counts.rising_crossings(time, waves["clk"], level)

    # RUN rises just after the clock edge that registers it
    before = clocks[clocks <= risen[0]]
    if len(before) == 0 or risen[0] - before[-1] > 0.5 * dynamics.CLOCK_SECONDS:
        raise loop.LoopError(f"RUN rises at {risen[0] * 1e6:.3f} us, not just after a clock edge")
    edges = clocks[clocks >= before[-1]]
    middles = 0.5 * (edges[:-1] + edges[1:])
    fm_rises = counts.rising_crossings(time, waves["fm"], level)
    return Trace(edges, fm_rises[fm_rises >= edges[0]], (np.interp(middles, time, waves["sd"]) > level).astype(float),
                 clock_means(time, waves["lf"], edges), np.interp(edges, time, waves["lf"] - waves["sum"]))


def model_trace(path):
    """The Trace of a model trace file."""
    clocks, rises = [], []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["clock"] and len(words) == 6 and all(re.fullmatch(loop.NUMBER, word) for word in words[1:]):
            clocks.append([float(word) for word in words[1:]])
        elif words[:1] == ["fm"] and len(words) == 2 and re.fullmatch(loop.NUMBER, words[1]):
            rises.append(float(words[1]) * 1e-9)
        else:
            raise AgreementError(f"{path}: unreadable line {line.strip()!r}")
    if not clocks or [int(row[0]) for row in clocks] != list(range(len(clocks))):
        raise AgreementError(f"{path}: the clocks are not numbered from 0 at RUN")
    rows = np.array(clocks)
    if not set(rows[:, 2]) <= {0.0, 1.0}:
        raise AgreementError(f"{path}: SD is not 0 or 1")

    # Each line gives LF at its period's end, which is the next period's start, and the model
    # holds SUM fixed, so LF's changes are C1's
    return Trace(rows[:, 1] * 1e-9, np.array(rises), rows[:, 2], rows[:, 3], np.concatenate(([np.nan], rows[:, 4])))


def model_run_trace(parameters, folder, vin, clocks, seed=1):
    """The Trace of a model run of clocks after RUN in the loop mode."""
    folder = Path(folder)
    path = folder / "trace.txt"
    arguments = [f"+clocks={clocks}", f"+middle={float(vin)!r}", f"+counts={folder / 'counts.txt'}", "+no_sd",
                 f"+settle={loop_model.SETTLING_CLOCKS}", f"+trace={path}"]
    loop_model.run_bench(parameters, folder, arguments, seed)
    return model_trace(path)


# Both sides

FIGURES = ("density_khz", "ring_khz", "lf_v")


def transistor_figures(folder, vdd, parameters, vin):
    """Stretch figures of one transistor loop window, with the loop model's C1 and I_d at vin."""
    folder = Path(folder)
    counts.steady_start(folder / "run.log")
    loop.refuse((folder / "run.log").read_text(errors="replace"), "loop_window")
    path = folder / "loop_window.txt"
    if not path.is_file():
        raise loop.LoopError(f"{path} is missing")
    trace = transistor_trace(counts.read_wrdata(path, WAVES), vdd)
    return stretch_figures(trace, parameters.c1, parameters.dac_current(vin))


def model_figures(parameters, folder, inputs=INPUTS, offsets=SPREAD_OFFSETS):
    """{input: figures} of the model over the transistors' stretch, with each figure's range over
    the later starts."""
    found = {}
    for vin in inputs:
        where = Path(folder) / f"model_{vin:g}"
        trace = model_run_trace(parameters, where, vin, STRETCH_START + offsets + STRETCH_CLOCKS + 1)
        slid = [stretch_figures(trace, parameters.c1, parameters.dac_current(vin), STRETCH_START + offset)
                for offset in range(offsets)]
        found[vin] = slid[0] | {f"{name}_range": max(row[name] for row in slid) - min(row[name] for row in slid)
                                for name in FIGURES}
    return found


def scale(transistors, name, inputs=INPUTS):
    """The transistors' change of a figure from the lowest to the highest input."""
    low, high = min(inputs), max(inputs)
    change = transistors[high][name] - transistors[low][name]
    if not change > 0:
        raise AgreementError(f"the transistors' {name} moves by {change:g} from {low:g} to {high:g} V, so it gives "
                             f"no scale")
    return change


def errors(modelled, transistors, inputs=INPUTS):
    """{figure: worst model error over the inputs in % of the transistors' change over them,
    and figure_range: the model's largest range over the stretch's starts in the same scale}."""
    for what, found in (("model", modelled), ("transistor run", transistors)):
        if sorted(found) != sorted(inputs):
            raise AgreementError(f"the {what} gives inputs {', '.join(f'{vin:g}' for vin in sorted(found))}, "
                                 f"not {', '.join(f'{vin:g}' for vin in sorted(inputs))} V")
    result = {}
    for name in FIGURES:
        change = scale(transistors, name, inputs)
        result[name] = max(abs(modelled[vin][name] - transistors[vin][name]) for vin in inputs) / change * 100
        result[f"{name}_range"] = max(modelled[vin][f"{name}_range"] for vin in inputs) / change * 100
    return result


def compare(parameters, transistors, folder):
    """Print both sides at each input, and return the errors and ranges of errors()."""
    modelled = model_figures(parameters, folder)
    for vin in INPUTS:
        model_side, channel = modelled[vin], transistors[vin]
        print(f"loop_agreement: {vin:g} V, clocks {STRETCH_START} to {STRETCH_START + STRETCH_CLOCKS} after RUN "
              f"({channel['from_us']:.1f} to {channel['to_us']:.1f} us on transistors): density "
              f"{model_side['density']:.5f} against {channel['density']:.5f}, its ring frequency "
              f"{model_side['density_khz']:.3f} against {channel['density_khz']:.3f} kHz, FM's edges "
              f"{model_side['ring_khz']:.3f} against {channel['ring_khz']:.3f} kHz, LF {model_side['lf_v']:.4f} against "
              f"{channel['lf_v']:.4f} V. Over {SPREAD_OFFSETS} later starts the model's density moves by "
              f"{model_side['density_khz_range']:.4f} kHz, FM's edges by {model_side['ring_khz_range']:.3f} kHz and LF by "
              f"{model_side['lf_v_range'] * 1e3:.2f} mV", flush=True)
    return errors(modelled, transistors)


def report(found):
    print(f"density_error_pct = {found['density_khz']:.4f}")
    print(f"density_spread_pct = {found['density_khz_range']:.4f}")
    print(f"edge_freq_error_pct = {found['ring_khz']:.4f}")
    print(f"edge_freq_spread_pct = {found['ring_khz_range']:.4f}")
    print(f"lf_error_pct = {found['lf_v']:.4f}")
    print(f"lf_spread_pct = {found['lf_v_range']:.4f}")
    if found["density_khz_range"] > SPREAD_SHARE * FREQUENCY_LIMIT_PCT:
        raise AgreementError(f"the stretch's start moves the model's density by {found['density_khz_range']:.4f}% of "
                             f"the span, over a tenth of the row's {FREQUENCY_LIMIT_PCT:g}%, so the row cannot judge it")


def bench():
    """signoff's loop_window command bench: the counted window at 0.4 V, the window at 0.1 V, the
    loop model's block runs, and the model against both windows."""
    folder, corner, header, netlist, (vdd, temperature) = loop_model.signoff_bench(("vdd", "temp"))
    runs = {}
    for vin in INPUTS:
        print(f"loop_window: channel in the loop mode at {corner}, {vin:g} V, kit's PSP build", flush=True)
        runs[vin] = spice.run(DECK, corner, folder / f"channel_{vin:g}", "kit", {"vin": vin}, ["loop_window.txt"],
                              RUN_CPU_MINUTES * 60, cells=netlist, given=header).folder
        if vin == COUNTED_INPUT:
            loop.print_window(loop.window_result(runs[vin], vdd, vin))
    parameters = loop_model.block_runs(corner, folder / "blocks", netlist, header, vdd=vdd, temperature=temperature)
    transistors = {vin: transistor_figures(runs[vin], vdd, parameters, vin) for vin in INPUTS}
    report(compare(parameters, transistors, folder / "model"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="The loop window on transistors, and the model's loop mode beside it.")
    parser.add_argument("mode", choices=("bench",), help="bench: signoff's loop_window bench")
    parser.parse_args(argv)
    try:
        bench()
    except loop.NoFigure as reason:
        print(f"loop_window: no figure, because {reason}")
        return 0
    except (AgreementError, loop.LoopError, loop_model.LoopModelError, model.ModelError, spice.SpiceError,
            counts.WaveformError, OSError) as error:
        print(f"error: loop_window: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
