"""Agreement of the channel model with the transistors."""

import argparse
import dataclasses
import sys
from pathlib import Path

from . import counts, model, posts, spectrum, spice

DECK = spice.ROOT / "benches/agreement.sp"
INPUTS = (0.1, 0.175, 0.25, 0.325, 0.4)
WINDOW_INPUTS = posts.CHANNEL_INPUTS
MODEL_CLOCKS = 1 << 16
BENCH_PERIODS = 2
COUNT_TOLERANCE = 1
CHANNEL_CPU_MINUTES = 80


class AgreementError(ValueError):
    """The model's and the transistors' figures cannot be compared."""


# The last clock edge of a run must lie this far before its end, so that SD is written there
END_MARGIN = 2e-9


@dataclasses.dataclass
class ModelRun:
    frequency: float
    first_count: int
    sd: Path


def keyed(values, inputs, what):
    """values keyed by the inputs, refused unless it holds exactly those inputs."""
    found = {round(float(vin), 6): value for vin, value in values.items()}
    wanted = [round(vin, 6) for vin in inputs]
    if sorted(found) != sorted(wanted):
        raise AgreementError(f"{what} gives inputs {', '.join(f'{vin:g}' for vin in sorted(found)) or 'none'}, "
                             f"not {', '.join(f'{vin:g}' for vin in wanted)} V")
    return found


def model_runs(parameters, folder, inputs=INPUTS, clocks=MODEL_CLOCKS, sources=model.SOURCES):
    """{input: ModelRun} of the model held at each input, timed from its own FM edges."""
    found = {}
    for vin in inputs:
        sd, record, frequency = model.simulate(parameters, Path(folder) / f"model_{vin:g}", clocks, 0.0, vin, 0.0,
                                               sources=sources)
        found[vin] = ModelRun(frequency, model.first_count(record), sd)
    return found


def freq_error_pct(modelled, transistors, inputs=INPUTS):
    """Largest |f_model - f_transistors| over the inputs, in % of the transistors' span over them."""
    modelled = keyed(modelled, inputs, "the model")
    transistors = keyed(transistors, inputs, "the transistor run")
    for what, values in (("model", modelled), ("transistor", transistors)):
        if bad := [vin for vin, value in values.items() if not value > 0]:
            raise AgreementError(f"the {what} frequency at {', '.join(f'{vin:g}' for vin in bad)} V is not positive")
    low, high = min(transistors), max(transistors)
    span = transistors[high] - transistors[low]
    if not span > 0:
        raise AgreementError(f"the transistors' frequency span from {low:g} to {high:g} V is {span:g} Hz")
    return max(abs(modelled[vin] - transistors[vin]) for vin in transistors) / span * 100.0


def count_misses(modelled, channel, inputs=WINDOW_INPUTS, tolerance=COUNT_TOLERANCE):
    """Inputs at which the model's first-window count differs from the channel's by more than tolerance."""
    modelled = keyed(modelled, inputs, "the model's first windows")
    channel = keyed(channel, inputs, "the channel's windows")
    for what, values in (("model", modelled), ("channel", channel)):
        if bad := [vin for vin, value in values.items() if not isinstance(value, int) or value < 0]:
            raise AgreementError(f"the {what} count at {', '.join(f'{vin:g}' for vin in bad)} V is not a count")
    return [vin for vin in sorted(channel) if abs(modelled[vin] - channel[vin]) > tolerance]


def run_ones(path, vdd):
    """(clocks, ones of SD) of a whole-channel run, from its first clock edge after RUN rises.

    The counter reads its first SD bit on the clock edge after the one on which RUN rises, and
    the model bench records its first bit on that edge too."""
    waves = counts.read_wrdata(path, ["clk", "sd", "run"])
    level = vdd / 2
    run = counts.rising_crossings(waves["time"], waves["run"], level)
    if len(run) == 0:
        raise AgreementError(f"{path}: RUN never rises")
    edges = counts.rising_crossings(waves["time"], waves["clk"], level)
    edges = edges[(edges > run[0]) & (edges < waves["time"][-1] - END_MARGIN)]
    if len(edges) < 2:
        raise AgreementError(f"{path}: {len(edges)} clock edges after RUN rises")
    return len(edges), counts.sd_ones(waves, level, edges)


def model_ones(run, clocks):
    """Ones of the model's SD over its first clocks after RUN rises."""
    try:
        bits = spectrum.read_bits(run.sd)
    except spectrum.SpectrumError as error:
        raise AgreementError(str(error)) from None
    if len(bits) < clocks:
        raise AgreementError(f"{run.sd} holds {len(bits)} bits, fewer than the {clocks} clocks of the transistor run")
    return int(bits[:clocks].sum())


def ones_misses(runs, channel, tolerance=COUNT_TOLERANCE):
    """Inputs at which the model's ones of SD differ by more than tolerance from the channel's
    over the same clocks, with channel as {input: (clocks, ones)}."""
    channel = keyed(channel, INPUTS, "the channel's runs")
    runs = keyed(runs, INPUTS, "the model")
    misses = []
    for vin in sorted(channel):
        clocks, ones = channel[vin]
        modelled = model_ones(runs[vin], clocks)
        missed = abs(modelled - ones) > tolerance
        print(f"agreement: {vin:g} V, first {clocks} clocks after RUN, model {modelled} ones of SD, channel {ones} "
              f"(at most {tolerance} apart), {'MISSED' if missed else 'met'}", flush=True)
        if missed:
            misses.append(vin)
    return misses


def compare(parameters, transistors, folder, sources=model.SOURCES):
    """Print the model's and the transistors' frequencies. Returns the error in % of span and the model runs."""
    runs = model_runs(parameters, folder, sources=sources)
    transistors = keyed(transistors, INPUTS, "the transistor run")
    for vin in INPUTS:
        print(f"agreement: {vin:g} V, model {runs[vin].frequency / 1e3:.3f} kHz from its FM edges, "
              f"transistors {transistors[round(vin, 6)] / 1e3:.3f} kHz", flush=True)
    return freq_error_pct({vin: run.frequency for vin, run in runs.items()}, transistors), runs


def bench():
    """The agreement command bench of signoff: block runs, the model, and the channel at five inputs."""
    folder, corner, header, netlist = model.signoff_block_runs()
    parameters = model.block_runs(corner, folder / "blocks", netlist, header, "kit")
    outputs = [f"agreement_{vin:g}.txt" for vin in INPUTS]
    print(f"agreement: whole channel at {corner}, {', '.join(f'{vin:g}' for vin in INPUTS)} V, kit's PSP build", flush=True)
    run = spice.run(DECK, corner, folder / "channel", "kit", None, outputs, CHANNEL_CPU_MINUTES * 60,
                    cells=netlist, given=header)
    counts.steady_start(run.folder / "run.log")
    files = {vin: run.folder / f"agreement_{vin:g}.txt" for vin in INPUTS}
    transistors = {vin: model.fm_frequency(path, BENCH_PERIODS) for vin, path in files.items()}
    error, runs = compare(parameters, transistors, folder / "model")

    # Compare the counting too, which FM's frequency cannot show
    vdd = spice.corner(corner)["vdd"]
    if misses := ones_misses(runs, {vin: run_ones(path, vdd) for vin, path in files.items()}):
        raise AgreementError(f"the model's ones of SD miss the channel's at {', '.join(f'{vin:g}' for vin in misses)} V")
    print(f"freq_error_pct = {error:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model against the whole channel on transistors.")
    parser.add_argument("mode", choices=("bench",), help="bench: signoff's agreement bench")
    parser.parse_args(argv)
    try:
        bench()
    except (AgreementError, model.ModelError, spice.SpiceError, counts.WaveformError, OSError) as error:
        print(f"error: agreement: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
