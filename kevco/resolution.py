"""Resolution of each window mode of the channel model."""

import argparse
import concurrent.futures
import csv
import dataclasses
import math
import resource
import subprocess
import sys
import threading
import time
import tomllib

import numpy as np
from scipy.optimize import brentq

from . import loop, loop_figures, loop_model, loop_noise, model, spectrum, spice

OUT = spice.ROOT / "build/resolution"
TABLE = OUT / "resolution.csv"
LISTING = OUT / "resolution.txt"
SHARES = OUT / "loop_noise_shares.csv"
PICTURE = spice.ROOT / "doc/resolution.png"
LENGTHS = {0: 256, 1: 1024, 2: 4096, 3: 16384}
MODES = ("open", "loop")
OUTPUTS = ("count", "word")
INPUTS = 16
WINDOWS = 64
MIDDLE = 0.25
CLOCK_PERIOD = 1 / model.CLOCK_HZ
MODEL_CPU_SECONDS = 600

# Loop-mode runs, which take about 0.2 CPU-ms a clock in Icarus, several times the open mode's.
# The noisy runs span as many windows as the open mode's, because the flicker that a word holds
# grows with the span of the record about whose mean it is taken.
LOOP_INPUTS = 8
LOOP_WINDOWS = {0: 64, 1: 64, 2: 32, 3: 8}
SETTLING_CLOCKS = loop.SETTLE_CLOCKS

# kevco_sinc3's word
WORD_BITS = 43
WORD_MASK = (1 << WORD_BITS) - 1
WORD_FIRST = 3

COLUMNS = ("mode", "output", "corner", "window", "clocks", "inputs", "windows", "low_input_v", "high_input_v",
           "gain_counts_per_v", "rms_counts", "rms_uv", "quantization_counts", "quantization_uv", "model_cpu_seconds",
           "run")
TEXT_COLUMNS = ("mode", "output", "corner", "run")
SHARE_COLUMNS = ("corner", "vin", "device", "block", "share_pct", "band_uv")


def report(text):
    # Write each line at once, because the block runs print from the pool's threads too
    sys.stdout.write(f"resolution: {text}\n")
    sys.stdout.flush()


class ResolutionError(ValueError):
    """The counts or the table cannot give a resolution."""


@dataclasses.dataclass(frozen=True)
class Job:
    corner: str
    window: int
    index: int
    vin: float
    noise: bool
    mode: str = "open"


@dataclasses.dataclass
class Outcome:
    """The counts and normalised words of one model run, and its CPU-s."""

    counts: np.ndarray
    words: np.ndarray
    cpu_seconds: float


def corners():
    """The corner names of the locked limits file, in its order."""
    return [entry["name"] for entry in tomllib.loads(spice.LIMITS.read_text())["corner"]]


# Open mode

def expected_count(parameters, vin, length):
    """Edges of the ring in a window of length clocks at a constant input, 2 f(v) N T."""
    return 2 * parameters.frequency(vin) * length * CLOCK_PERIOD


def gain(parameters, vin, length):
    """Counts a volt at the input, 2 N T f'(v)."""
    return 2 * length * CLOCK_PERIOD * parameters.derivative(vin)


# Loop mode

def loop_expected_count(parameters, vin, length):
    """Ones of SD in a window at the loop's balance, N (I_in / 4) / I_d from the block runs' fits."""
    return length * parameters.copy_current(vin) / parameters.dac_current(vin)


def loop_gain(parameters, vin, length, step=1e-4):
    """Counts a volt at the input at the loop's balance."""
    return (loop_expected_count(parameters, vin + step, length)
            - loop_expected_count(parameters, vin - step, length)) / (2 * step)


def stepped_inputs(parameters, length, inputs=INPUTS, middle=MIDDLE, expected=expected_count, slope=gain):
    """Constant inputs near middle whose expected counts step by 1 / inputs across one count.

    The expected counts are the whole count below middle's plus (i + 1/2) / inputs, so the
    fractional counts lie evenly between 0 and 1 and none falls on a whole count."""
    base = math.floor(expected(parameters, middle, length))
    targets = [base + (index + 0.5) / inputs for index in range(inputs)]
    low, high = model.LOW_INPUT, model.HIGH_INPUT
    found = []
    for target in targets:
        error = lambda vin: expected(parameters, vin, length) - target
        if error(low) * error(high) > 0:
            raise ResolutionError(f"no input from {low:g} to {high:g} V gives {target:.4f} counts in {length} clocks")
        vin = brentq(error, low, high, xtol=1e-15, rtol=1e-15)
        if not slope(parameters, vin, length) > 0:
            raise ResolutionError(f"the fitted curve falls at {vin:.6f} V")
        found.append(vin)
    return found


# Counts and words

def window_counts(path, length, windows=WINDOWS):
    """The counts of windows 2 to windows + 1 of a model run.

    The first window after RUN starts from the ring's rest phase, not from the phase that the
    window before left, so its quantization error is not that of the windows that follow."""
    try:
        counts = spectrum.read_counts(path, windows + 1, length)
    except spectrum.SpectrumError as error:
        raise ResolutionError(str(error)) from None
    return counts[1:windows + 1]


def sinc3_words(bits, length):
    """kevco_sinc3's WORD at the end of each whole window of length clocks from RUN, as unsigned integers.

    Three accumulators run at the clock, each taking the next value of the one before, and three
    differences run at the window rate, all wrapping at 43 bits as the RTL does. The first two
    words hold a part kernel, so the RTL flags neither valid."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) < length or np.any((bits != 0) & (bits != 1)):
        raise ResolutionError(f"the sinc-cubed filter needs SD bits of 0 or 1 over at least one window of {length} clocks")

    # Integrate at the clock, wrapping at 64 bits and then 43
    first = np.cumsum(bits.astype(np.uint64), dtype=np.uint64) & np.uint64(WORD_MASK)
    second = np.cumsum(first, dtype=np.uint64) & np.uint64(WORD_MASK)
    third = np.cumsum(second, dtype=np.uint64) & np.uint64(WORD_MASK)

    # Difference once a window
    closed = [int(value) for value in third[length - 1::length]]
    words, delays = [], [0, 0, 0]
    for value in closed:
        first_difference = (value - delays[0]) & WORD_MASK
        second_difference = (first_difference - delays[1]) & WORD_MASK
        words.append((second_difference - delays[2]) & WORD_MASK)
        delays = [value, first_difference, second_difference]
    return words


def window_words(path, length, clocks, first=WORD_FIRST, windows=None):
    """The words of a model run from window first on, over WORD / N^2, in counts of a window.

    Word first is the earliest whose kernel starts after the first window from RUN, which holds
    the ring's rest phase in the open mode and the loop's settling span in the loop mode."""
    try:
        bits = spectrum.read_bits(path, clocks)
    except spectrum.SpectrumError as error:
        raise ResolutionError(str(error)) from None
    words = sinc3_words(bits, length)[first:]
    if windows is not None:
        if len(words) < windows:
            raise ResolutionError(f"{path} gives {len(words)} words from window {first}, fewer than {windows}")
        words = words[:windows]
    if len(words) < 2:
        raise ResolutionError(f"{path} gives fewer than two words from window {first}")
    return np.array(words, dtype=float) / length ** 2


def pooled_rms(groups):
    """The rms of every value about its own group's mean, over all groups together."""
    groups = [np.asarray(group, dtype=float) for group in groups]
    if not groups or any(group.ndim != 1 or len(group) < 2 for group in groups):
        raise ResolutionError("pooling needs at least two values in every group")
    squares = sum(float(np.sum((group - group.mean()) ** 2)) for group in groups)
    return math.sqrt(squares / sum(len(group) for group in groups))


# Model runs

def compile_models(parameters, folder, inputs=INPUTS):
    """The model compiled without noise, and with noise once for each input with its own seed."""
    quiet = model.compile_bench(model.TOP, parameters.defines(1, noise=False), folder / "quiet", model.SOURCES)
    noisy = [model.compile_bench(model.TOP, parameters.defines(1 + index), folder / f"seed_{1 + index}", model.SOURCES)
             for index in range(inputs)]
    return quiet, noisy


def prepare(corner, folder):
    """Block runs at corner on the extracted chain, and the model compiled for its runs."""
    parameters = model.block_runs(corner, folder / "blocks", spice.DRAWN, None, "kit")
    return parameters, *compile_models(parameters, folder)


def quiet_copy(parameters):
    return dataclasses.replace(parameters, sum_white_density=0.0, sum_flicker_k=0.0)


def prepare_loop(corner, folder, inputs=LOOP_INPUTS):
    """The loop mode's block runs and noise estimate at corner on the extracted chain, and its model compiled.

    Returns the parameters with the SUM noise at the estimate's input, the quiet binary, the noisy
    binaries, a seed an input, and the estimate at that input."""
    parameters = loop_model.block_runs(corner, folder / "blocks", spice.DRAWN, None, "kit")
    estimates = loop_noise.block_runs(corner, folder / "noise", spice.DRAWN, None)
    noisy = loop_figures.with_noise(dataclasses.replace(parameters), estimates)
    estimate = next((item for item in estimates if math.isclose(item.vin, loop_figures.NOISE_INPUT)), None)
    if estimate is None:
        raise ResolutionError(f"the loop-mode noise estimate at {corner} has no run at {loop_figures.NOISE_INPUT:g} V")
    report(f"{corner} loop mode: current noise at SUM {noisy.sum_white_density * 1e12:.4f} pA/rtHz white and "
           f"K = {noisy.sum_flicker_k:.4g} A^2, the estimate at {loop_figures.NOISE_INPUT:g} V")
    try:
        quiet = loop_model.compile_loop(quiet_copy(parameters), folder / "quiet")
        binaries = [loop_model.compile_loop(noisy, folder / f"seed_{1 + index}", 1 + index) for index in range(inputs)]
    except loop_model.LoopModelError as error:
        raise ResolutionError(str(error)) from None
    return noisy, quiet, binaries, estimate


def loop_windows(window, noise):
    """Counts and words an input of a loop-mode run."""
    return WINDOWS if noise else LOOP_WINDOWS[window]


def run_clocks(job):
    """Clocks from RUN of one run, and the counts and words kept from it."""
    length = LENGTHS[job.window]
    if job.mode == "open":
        return (WINDOWS + 1) * length + 2, WINDOWS, None
    windows = loop_windows(job.window, job.noise)
    return (windows + WORD_FIRST) * length + 2, windows, windows


def simulate(job, binary, folder):
    """The counts and words of one run of the model at a constant input in one window mode."""
    length = LENGTHS[job.window]
    folder.mkdir(parents=True, exist_ok=True)
    record, bits = folder / "counts.txt", folder / "sd.txt"
    clocks, counted, worded = run_clocks(job)
    arguments = [f"+clocks={clocks}", f"+middle={job.vin!r}", f"+window={job.window}", f"+counts={record}", f"+sd={bits}"]
    if job.mode == "loop":
        arguments += ["+mode=1", f"+settle={SETTLING_CLOCKS}"]
    spent = []
    text = model.run_bench(binary, arguments, folder, folder / "model.log", MODEL_CPU_SECONDS, "model", spent)
    model.fm_periods(text, folder / "model.log")
    counts = window_counts(record, length, counted)
    words = window_words(bits, length, clocks, windows=worded)
    (folder / "words.txt").write_text("".join(f"{value:.10g}\n" for value in words))
    bits.unlink()
    return Outcome(counts, words, spent[0])


def figures(mode, corner, window, inputs, noisy, quiet, gains, run):
    """The count's and the word's rows of the table from the runs with and without noise.

    noisy and quiet are (input index, Outcome) pairs, and inputs and gains are given by index."""
    length = LENGTHS[window]
    taken = [inputs[index] for index, _ in noisy]
    rows = []
    for output in OUTPUTS:
        row = {"mode": mode, "output": output, "corner": corner, "window": window, "clocks": length,
               "inputs": len(noisy), "windows": len(getattr(noisy[0][1], f"{output}s")), "low_input_v": min(taken),
               "high_input_v": max(taken), "gain_counts_per_v": float(np.mean([gains[index] for index, _ in noisy])),
               "model_cpu_seconds": float(sum(item.cpu_seconds for _, item in noisy + quiet))}
        for name, outcomes in (("rms", noisy), ("quantization", quiet)):
            values = [getattr(item, f"{output}s") for _, item in outcomes]
            row[f"{name}_counts"] = pooled_rms(values)
            row[f"{name}_uv"] = pooled_rms([np.asarray(getattr(item, f"{output}s")) / gains[index] * 1e6
                                            for index, item in outcomes])
        row["run"] = run
        rows.append(row)
    return rows


def device_shares(corner, estimate):
    """Each device's share of the loop mode's noise at SUM in the estimate, largest first."""
    total = sum(estimate.devices.values())
    if not total > 0:
        raise ResolutionError(f"the loop-mode noise estimate at {corner} gives no device power")
    return [{"corner": corner, "vin": estimate.vin, "device": device, "block": loop_noise.block_of(device),
             "share_pct": 100 * power / total, "band_uv": estimate.referred(power) * 1e6}
            for device, power in loop_noise.largest(estimate.devices, len(estimate.devices))]


def run(jobs, only=None, modes=MODES, label="an unnamed run"):
    """Every corner's block runs, then every model run, jobs at a time. Returns the table's rows and the shares."""
    names = only or corners()
    report(f"corners {', '.join(names)}, modes {', '.join(modes)}, {jobs} runs at a time")
    if "open" in modes:
        report(f"open mode: window modes {', '.join(map(str, LENGTHS))}, {INPUTS} inputs a mode, {WINDOWS} windows an "
               f"input after the first, whose count starts from the ring's rest phase")
    if "loop" in modes:
        report(f"loop mode: window modes {', '.join(map(str, LENGTHS))}, {LOOP_INPUTS} inputs a mode, "
               f"{', '.join(f'{LOOP_WINDOWS[window]} at window {window}' for window in LENGTHS)} counts and words an "
               f"input after the first counted window and from word {WORD_FIRST} in the runs without noise, and "
               f"{WINDOWS} in every window mode in the runs with noise")
    report(f"word: kevco_sinc3's WORD / N^2, in counts of a window, from word {WORD_FIRST} on, whose kernel starts "
           f"after the first window from RUN")
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    fitted, inputs, gains, results, shares = {}, {}, {}, {}, []
    lock = threading.Lock()
    expected_runs = {}

    def model_runs(mode, corner):
        parameters, quiet, noisy = fitted[mode, corner][:3]
        count = INPUTS if mode == "open" else LOOP_INPUTS
        for window in sorted(LENGTHS, reverse=True):
            length = LENGTHS[window]
            if mode == "open":
                found = stepped_inputs(parameters, length)
                slopes = [gain(parameters, vin, length) for vin in found]
            else:
                found = stepped_inputs(parameters, length, LOOP_INPUTS, expected=loop_expected_count, slope=loop_gain)
                slopes = [loop_gain(parameters, vin, length) for vin in found]
            inputs[mode, corner, window], gains[mode, corner, window] = found, slopes
            expected_runs[mode, corner, window] = 2 * count
            for index, vin in enumerate(found):
                for noise in (True, False):
                    job = Job(corner, window, index, vin, noise, mode)
                    folder = OUT / mode / corner / f"window_{window}" / f"{'noise' if noise else 'quiet'}_{index:02d}"
                    yield job, noisy[index] if noise else quiet, folder

    def finished(job, outcome):
        with lock:
            results[job] = outcome
            key = job.mode, job.corner, job.window
            done = [item for item in results if (item.mode, item.corner, item.window) == key]
            if len(done) == expected_runs[key]:
                rows = collect(*key)
                cpu = rows[0]["model_cpu_seconds"]
                for row in rows:
                    report(f"{job.mode} mode, {job.corner}, window {job.window} ({row['clocks']} clocks), {row['output']}: "
                           f"{row['rms_counts']:.3f} counts, {row['rms_uv']:.2f} uV rms; quantization alone "
                           f"{row['quantization_counts']:.3g} counts, {row['quantization_uv']:.3g} uV rms "
                           f"({cpu:.1f} CPU-s of model runs)")

    def collect(mode, corner, window):
        keys = sorted((item for item in results if (item.mode, item.corner, item.window) == (mode, corner, window)),
                      key=lambda item: item.index)
        return figures(mode, corner, window, inputs[mode, corner, window],
                       [(item.index, results[item]) for item in keys if item.noise],
                       [(item.index, results[item]) for item in keys if not item.noise], gains[mode, corner, window], label)

    def prepared(mode, corner):
        return prepare(corner, OUT / corner) if mode == "open" else prepare_loop(corner, OUT / "loop" / corner)

    pool = concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs))
    try:
        blocks = {pool.submit(prepared, mode, corner): (mode, corner) for mode in modes for corner in names}
        runs = []
        for future in concurrent.futures.as_completed(blocks):
            mode, corner = blocks[future]
            fitted[mode, corner] = future.result()
            if mode == "loop":
                found = device_shares(corner, fitted[mode, corner][3])
                shares += found
                for share in found:
                    report(f"{corner} loop mode, noise estimate at {share['vin']:g} V, device {share['device']}: "
                           f"{share['share_pct']:.2f}%, {share['band_uv']:.2f} uV rms at the input from "
                           f"{loop_noise.BAND_HZ[0]:g} to {loop_noise.BAND_HZ[1]:g} Hz")
            report(f"{mode} mode, {corner} fitted and compiled; queueing its model runs")
            for job, binary, folder in model_runs(mode, corner):
                runs.append(pool.submit(lambda job, binary, folder: finished(job, simulate(job, binary, folder)),
                                        job, binary, folder))
        for future in runs:
            future.result()
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = ended.ru_utime + ended.ru_stime - started.ru_utime - started.ru_stime
    report(f"{spent:.1f} CPU-s in all, block runs, compiles and model runs")

    rows = []
    for mode in modes:
        for corner in names:
            for window in sorted(LENGTHS):
                rows += collect(mode, corner, window)
    return rows, shares


# Table

def order(rows):
    """The rows by mode, output, corner in the locked limits' order, and window mode."""
    try:
        known = corners()
    except OSError:
        known = []
    rank = lambda corner: known.index(corner) if corner in known else len(known)
    return sorted(rows, key=lambda row: (MODES.index(row["mode"]), OUTPUTS.index(row["output"]), rank(row["corner"]),
                                         row["window"]))


def merged(rows, path=TABLE):
    """The rows with those of an earlier table at the same path whose mode and corner this run did not give."""
    if not path.is_file():
        return order(rows)
    try:
        earlier = read_table(path)
    except ResolutionError as error:
        report(f"the earlier table is not kept: {error}")
        return order(rows)
    given = {(row["mode"], row["corner"]) for row in rows}
    kept = [row for row in earlier if (row["mode"], row["corner"]) not in given]
    if kept:
        report(f"{len(kept)} rows of the earlier table are kept, each with the run that made it")
    return order(rows + kept)


def write_rows(rows, path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as file:
        writer = csv.DictWriter(file, columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.6g}" if isinstance(value, float) else value for name, value in row.items()})


def read_rows(path, columns, text_columns, what):
    """The rows of a table of this module, refused unless every column but the text ones holds a number."""
    if not path.is_file():
        raise ResolutionError(f"{path} is missing; run make resolution")
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        if tuple(reader.fieldnames or ()) != columns:
            raise ResolutionError(f"{path} has columns {reader.fieldnames}, not {', '.join(columns)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                rows.append({name: row[name] if name in text_columns else float(row[name]) for name in columns})
            except (TypeError, ValueError):
                raise ResolutionError(f"{path}:{number}: a column is not a number") from None
            yield number, rows[-1]
    if not rows:
        raise ResolutionError(f"{path} holds no {what}")


def write_table(rows, path=TABLE):
    write_rows(rows, path, COLUMNS)


def read_table(path=TABLE):
    """The rows of a resolution table, each with a mode, an output and its run."""
    rows = []
    for number, row in read_rows(path, COLUMNS, TEXT_COLUMNS, "rows"):
        if row["mode"] not in MODES or row["output"] not in OUTPUTS or not row["run"]:
            raise ResolutionError(f"{path}:{number}: no mode of {', '.join(MODES)}, output of {', '.join(OUTPUTS)} or run")
        rows.append(row)
    return rows


def write_shares(shares, path=SHARES):
    write_rows(shares, path, SHARE_COLUMNS)


def read_shares(path=SHARES):
    """The device shares of a shares table, refused unless every share is a number."""
    return [row for _, row in read_rows(path, SHARE_COLUMNS, ("corner", "device", "block"), "shares")]


def logged_shares(corner, folder=None):
    """The device shares at corner from the loop-mode noise log that make resolution left in folder."""
    log = (folder or OUT / "loop") / corner / "noise" / "run.log"
    if not log.is_file():
        raise ResolutionError(f"{log} is missing, so the loop mode's device shares at {corner} are not known")
    estimate = next((item for item in loop_noise.estimates(corner, log.read_text())
                     if math.isclose(item.vin, loop_figures.NOISE_INPUT)), None)
    if estimate is None:
        raise ResolutionError(f"{log} gives no estimate at {loop_figures.NOISE_INPUT:g} V")
    return device_shares(corner, estimate)


def all_shares(rows, given, path=SHARES):
    """The device shares of every loop-mode corner of the table: this run's, then an earlier table's, then the logs'."""
    looped = list(dict.fromkeys(row["corner"] for row in rows if row["mode"] == "loop"))
    found = {corner: [share for share in given if share["corner"] == corner] for corner in looped}
    missing = [corner for corner in looped if not found[corner]]
    if missing and path.is_file():
        try:
            earlier = read_shares(path)
        except ResolutionError as error:
            report(f"the earlier shares are not kept: {error}")
            earlier = []
        for corner in missing:
            found[corner] = [share for share in earlier if share["corner"] == corner]
    for corner in looped:
        if not found[corner]:
            report(f"{corner}: loop-mode device shares read again from its noise log")
            found[corner] = logged_shares(corner)
    return [share for corner in looped for share in found[corner]]


def runs_of(rows):
    """The runs that made the rows, in order of first use."""
    return list(dict.fromkeys(row["run"] for row in rows))


def format_table(rows, shares=()):
    named = runs_of(rows)
    label = named[0] if len(named) == 1 else "the runs numbered in the last column"
    lines = [f"Resolution of each window mode, {label}",
             "count: the window's COUNT; word: kevco_sinc3's WORD / N^2, in counts of a window",
             f"open mode: {INPUTS} inputs, {WINDOWS} counts and {WINDOWS - WORD_FIRST + 1} words an input",
             f"loop mode: {LOOP_INPUTS} inputs, whose runs without noise give "
             f"{', '.join(f'{LOOP_WINDOWS[window]} at window {window}' for window in LENGTHS)} counts and words an input, "
             f"and whose runs with noise give {WINDOWS} in every window mode",
             "inputs and windows: the inputs, and the counts or words an input, of the runs with noise"]
    lines += [f"run {number}: {text}" for number, text in enumerate(named, start=1)]
    lines += [f"{'mode':<5} {'output':<6} {'corner':<12} {'window':>6} {'clocks':>6} {'gain':>10} {'rms':>8} {'rms':>8} "
              f"{'quant.':>8} {'quant.':>8} {'inputs':>6} {'windows':>7} {'model':>8} {'run':>4}",
              f"{'':<5} {'':<6} {'':<12} {'':>6} {'':>6} {'counts/V':>10} {'counts':>8} {'uV':>8} {'counts':>8} "
              f"{'uV':>8} {'':>6} {'':>7} {'CPU-s':>8} {'':>4}"]
    for row in rows:
        lines.append(f"{row['mode']:<5} {row['output']:<6} {row['corner']:<12} {row['window']:>6.0f} {row['clocks']:>6.0f} "
                     f"{row['gain_counts_per_v']:>10.1f} {row['rms_counts']:>8.3f} {row['rms_uv']:>8.2f} "
                     f"{row['quantization_counts']:>8.3g} {row['quantization_uv']:>8.3g} {row['inputs']:>6.0f} {row['windows']:>7.0f} "
                     f"{row['model_cpu_seconds']:>8.1f} "
                     f"{named.index(row['run']) + 1:>4}")
    if shares:
        lines += ["", "Loop mode's noise at SUM by device, .noise estimate from 4 Hz to 1 kHz, at the input",
                  f"{'corner':<12} {'vin':>5} {'device':<22} {'share':>7} {'uV rms':>8}"]
        lines += [f"{share['corner']:<12} {share['vin']:>5.2f} {share['device']:<22} {share['share_pct']:>6.2f}% "
                  f"{share['band_uv']:>8.2f}" for share in shares if share["share_pct"] >= 0.01]
    return "\n".join(lines) + "\n"


def plot(path=PICTURE, table=TABLE, title="Model resolution at the input"):
    """Write a PNG of the rms at the input against the window length from the table.

    The open mode's count has a line a corner, and the loop mode and the words a line at tt."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    rows = read_table(table)
    figure = Figure(figsize=(6.4, 4.2), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()

    def draw(own, **style):
        own = sorted(own, key=lambda row: row["clocks"])
        axes.loglog([row["clocks"] for row in own], [row["rms_uv"] for row in own], marker="o", linewidth=1, **style)

    opened = [row for row in rows if row["mode"] == "open" and row["output"] == "count"]
    for corner in dict.fromkeys(row["corner"] for row in opened):
        draw([row for row in opened if row["corner"] == corner], label=f"open count, {corner}")
    for mode, output, style in (("open", "word", ":"), ("loop", "count", "-."), ("loop", "word", "--")):
        own = [row for row in rows if (row["mode"], row["output"], row["corner"]) == (mode, output, "tt")]
        if own:
            draw(own, color="black", linestyle=style, label=f"{mode} {output}, tt")
    quantized = sorted((row for row in opened if row["corner"] == "tt"), key=lambda row: row["clocks"])
    if quantized:
        axes.loglog([row["clocks"] for row in quantized], [row["quantization_uv"] for row in quantized], color="grey",
                    linestyle="--", linewidth=1, label="open count, quantization alone, tt")
    axes.set_xticks(sorted(LENGTHS.values()), [str(length) for length in sorted(LENGTHS.values())])
    axes.minorticks_off()
    axes.set_xlabel("Window length (clocks of 1 us)")
    axes.set_ylabel("rms at the input (uV)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, format="png")


def revision():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=spice.ROOT, capture_output=True,
                           text=True)
    if found.returncode:
        return "an unnamed tree"
    return f"commit {found.stdout.strip()}" + (" with changes" if dirty.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Resolution of each window mode of the channel model.")
    parser.add_argument("mode", nargs="?", choices=("run", "plot", "listing"), default="run",
                        help="run: block runs and model runs at every corner; plot: doc/resolution.png from the table; "
                             "listing: the listing again from the table and the shares")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="runs at a time, one a core (default 3)")
    parser.add_argument("--corner", action="append", help="run this corner only (repeatable)")
    parser.add_argument("--channel-mode", action="append", choices=MODES, dest="modes",
                        help="run this mode of the channel only (repeatable; default both)")
    args = parser.parse_args(argv if argv is not None else sys.argv[1:])
    try:
        if args.mode == "plot":
            named = LISTING.read_text().splitlines()[0].split(", ", 1)[-1] if LISTING.is_file() else "run unnamed"
            plot(title=f"Model resolution at the input, {named}")
            report(f"plot in {PICTURE.relative_to(spice.ROOT)}")
            return 0
        if args.mode == "listing":
            rows = read_table()
            shares = all_shares(rows, [])
            if shares:
                write_shares(shares)
            LISTING.write_text(format_table(rows, shares))
            print(LISTING.read_text(), end="")
            return 0
        if args.corner and (unknown := sorted(set(args.corner) - set(corners()))):
            raise ResolutionError(f"no corner {', '.join(unknown)} in {spice.LIMITS.relative_to(spice.ROOT)}")
        command = " ".join(["python -m kevco.resolution", *(argv if argv is not None else sys.argv[1:])])
        label = f"{command} at {revision()}"
        started = time.monotonic()
        rows, shares = run(args.jobs, args.corner, tuple(args.modes or MODES), label)
        rows = merged(rows)
        shares = all_shares(rows, shares)
        write_table(rows)
        if shares:
            write_shares(shares)
        text = format_table(rows, shares)
        LISTING.write_text(text)
        print(text, end="")
        report(f"table in {TABLE.relative_to(spice.ROOT)} and {LISTING.relative_to(spice.ROOT)}, "
               f"{(time.monotonic() - started) / 60:.1f} minutes")
    except (ResolutionError, model.ModelError, loop_model.LoopModelError, spice.SpiceError, OSError) as error:
        print(f"error: resolution: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
