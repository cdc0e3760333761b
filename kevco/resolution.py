"""Resolution of each window mode of the channel model."""

import argparse
import concurrent.futures
import csv
import dataclasses
import math
import subprocess
import sys
import threading
import tomllib

import numpy as np
from scipy.optimize import brentq

from . import model, spectrum, spice

OUT = spice.ROOT / "build/resolution"
TABLE = OUT / "resolution.csv"
LISTING = OUT / "resolution.txt"
PICTURE = spice.ROOT / "doc/resolution.png"
LENGTHS = {0: 256, 1: 1024, 2: 4096, 3: 16384}
INPUTS = 16
WINDOWS = 64
MIDDLE = 0.25
CLOCK_PERIOD = 1 / model.CLOCK_HZ
MODEL_CPU_SECONDS = 600
COLUMNS = ("corner", "window", "clocks", "inputs", "windows", "low_input_v", "high_input_v", "gain_counts_per_v",
           "rms_counts", "rms_uv", "quantization_counts", "quantization_uv")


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


def corners():
    """The corner names of the locked limits file, in its order."""
    return [entry["name"] for entry in tomllib.loads(spice.LIMITS.read_text())["corner"]]


def expected_count(parameters, vin, length):
    """Edges of the ring in a window of length clocks at a constant input, 2 f(v) N T."""
    return 2 * parameters.frequency(vin) * length * CLOCK_PERIOD


def gain(parameters, vin, length):
    """Counts a volt at the input, 2 N T f'(v)."""
    return 2 * length * CLOCK_PERIOD * parameters.derivative(vin)


def stepped_inputs(parameters, length, inputs=INPUTS, middle=MIDDLE):
    """Constant inputs near middle whose expected counts step by 1 / inputs across one count.

    The expected counts are the whole count below middle's plus (i + 1/2) / inputs, so the
    fractional counts lie evenly between 0 and 1 and none falls on a whole count."""
    base = math.floor(expected_count(parameters, middle, length))
    targets = [base + (index + 0.5) / inputs for index in range(inputs)]
    low, high = model.LOW_INPUT, model.HIGH_INPUT
    found = []
    for target in targets:
        error = lambda vin: expected_count(parameters, vin, length) - target
        if error(low) * error(high) > 0:
            raise ResolutionError(f"no input from {low:g} to {high:g} V gives {target:.4f} counts in {length} clocks")
        vin = brentq(error, low, high, xtol=1e-15, rtol=1e-15)
        if not gain(parameters, vin, length) > 0:
            raise ResolutionError(f"the fitted cubic falls at {vin:.6f} V")
        found.append(vin)
    return found


def window_counts(path, length, windows=WINDOWS):
    """The counts of windows 2 to windows + 1 of a model run.

    The first window after RUN starts from the ring's rest phase, not from the phase that the
    window before left, so its quantization error is not that of the windows that follow."""
    try:
        counts = spectrum.read_counts(path, windows + 1, length)
    except spectrum.SpectrumError as error:
        raise ResolutionError(str(error)) from None
    return counts[1:windows + 1]


def pooled_rms(groups):
    """The rms of every value about its own group's mean, over all groups together."""
    groups = [np.asarray(group, dtype=float) for group in groups]
    if not groups or any(group.ndim != 1 or len(group) < 2 for group in groups):
        raise ResolutionError("pooling needs at least two values in every group")
    squares = sum(float(np.sum((group - group.mean()) ** 2)) for group in groups)
    return math.sqrt(squares / sum(len(group) for group in groups))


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


def simulate(job, binary, folder):
    """The counts of one run of the model at a constant input in one window mode."""
    length = LENGTHS[job.window]
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / "counts.txt"
    arguments = [f"+clocks={(WINDOWS + 1) * length + 2}", f"+middle={job.vin!r}", f"+window={job.window}",
                 f"+counts={record}", "+no_sd"]
    text = model.run_bench(binary, arguments, folder, folder / "model.log", MODEL_CPU_SECONDS, "model")
    model.fm_periods(text, folder / "model.log")
    return window_counts(record, length)


def figures(parameters, window, inputs, noisy, quiet):
    """One row of the table from the counts of the runs with and without noise."""
    length = LENGTHS[window]
    gains = [gain(parameters, vin, length) for vin in inputs]
    row = {"corner": parameters.corner, "window": window, "clocks": length, "inputs": len(inputs), "windows": WINDOWS,
           "low_input_v": min(inputs), "high_input_v": max(inputs), "gain_counts_per_v": float(np.mean(gains))}
    for name, counts in (("rms", noisy), ("quantization", quiet)):
        row[f"{name}_counts"] = pooled_rms(counts)
        row[f"{name}_uv"] = pooled_rms([np.asarray(group) / scale * 1e6 for group, scale in zip(counts, gains)])
    return row


def run(jobs, only=None):
    """Every corner's block runs, then every model run, jobs at a time. Returns the table's rows."""
    names = only or corners()
    report(f"corners {', '.join(names)}, window modes {', '.join(map(str, LENGTHS))}, {INPUTS} inputs a mode, "
           f"{WINDOWS} windows an input after the first, {jobs} runs at a time")
    report("the first window after RUN starts from the ring's rest phase, so every run's first count is left out")
    fitted, inputs, results = {}, {}, {}
    lock = threading.Lock()

    def model_runs(corner):
        parameters, quiet, noisy = fitted[corner]
        for window in sorted(LENGTHS, reverse=True):
            inputs[corner, window] = stepped_inputs(parameters, LENGTHS[window])
            for index, vin in enumerate(inputs[corner, window]):
                for noise in (True, False):
                    job = Job(corner, window, index, vin, noise)
                    folder = OUT / corner / f"window_{window}" / f"{'noise' if noise else 'quiet'}_{index:02d}"
                    yield job, noisy[index] if noise else quiet, folder

    def finished(job, counts):
        with lock:
            results[job] = counts
            done = [key for key in results if (key.corner, key.window) == (job.corner, job.window)]
            if len(done) == 2 * INPUTS:
                parameters = fitted[job.corner][0]
                row = figures(parameters, job.window, inputs[job.corner, job.window],
                              [results[key] for key in sorted(done, key=lambda key: key.index) if key.noise],
                              [results[key] for key in sorted(done, key=lambda key: key.index) if not key.noise])
                report(f"{job.corner} window {job.window} ({row['clocks']} clocks): {row['rms_counts']:.3f} counts, "
                       f"{row['rms_uv']:.1f} uV rms; quantization alone {row['quantization_counts']:.3f} counts")

    pool = concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs))
    try:
        blocks = {pool.submit(prepare, corner, OUT / corner): corner for corner in names}
        runs = []
        for future in concurrent.futures.as_completed(blocks):
            corner = blocks[future]
            fitted[corner] = future.result()
            report(f"{corner} fitted and compiled; queueing its {2 * INPUTS * len(LENGTHS)} model runs")
            for job, binary, folder in model_runs(corner):
                runs.append(pool.submit(lambda job, binary, folder: finished(job, simulate(job, binary, folder)),
                                        job, binary, folder))
        for future in runs:
            future.result()
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()

    rows = []
    for corner in names:
        parameters = fitted[corner][0]
        for window in LENGTHS:
            keys = sorted((key for key in results if (key.corner, key.window) == (corner, window)), key=lambda key: key.index)
            rows.append(figures(parameters, window, inputs[corner, window], [results[key] for key in keys if key.noise],
                                [results[key] for key in keys if not key.noise]))
    return rows


def write_table(rows, path=TABLE):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as file:
        writer = csv.DictWriter(file, COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.6g}" if isinstance(value, float) else value for name, value in row.items()})


def read_table(path=TABLE):
    """The rows of a resolution table, refused unless every column holds a number."""
    if not path.is_file():
        raise ResolutionError(f"{path} is missing; run make resolution")
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise ResolutionError(f"{path} has columns {reader.fieldnames}, not {', '.join(COLUMNS)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                rows.append({name: row[name] if name == "corner" else float(row[name]) for name in COLUMNS})
            except (TypeError, ValueError):
                raise ResolutionError(f"{path}:{number}: a column is not a number") from None
    if not rows:
        raise ResolutionError(f"{path} holds no rows")
    return rows


def format_table(rows, label):
    lines = [f"Resolution of each window mode, {label}",
             f"{'corner':<12} {'window':>6} {'clocks':>6} {'gain':>10} {'rms':>8} {'rms':>8} {'quant.':>8} {'quant.':>8}",
             f"{'':<12} {'':>6} {'':>6} {'counts/V':>10} {'counts':>8} {'uV':>8} {'counts':>8} {'uV':>8}"]
    for row in rows:
        lines.append(f"{row['corner']:<12} {row['window']:>6.0f} {row['clocks']:>6.0f} {row['gain_counts_per_v']:>10.1f} "
                     f"{row['rms_counts']:>8.3f} {row['rms_uv']:>8.2f} {row['quantization_counts']:>8.3f} "
                     f"{row['quantization_uv']:>8.2f}")
    return "\n".join(lines) + "\n"


def plot(path=PICTURE, table=TABLE, title="Model resolution at the input"):
    """Write a PNG of the rms at the input against the window length, a line a corner, from the table."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    rows = read_table(table)
    figure = Figure(figsize=(6, 3.8), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    for corner in dict.fromkeys(row["corner"] for row in rows):
        own = sorted((row for row in rows if row["corner"] == corner), key=lambda row: row["clocks"])
        axes.loglog([row["clocks"] for row in own], [row["rms_uv"] for row in own], marker="o", linewidth=1,
                    label=corner)
    quantized = sorted((row for row in rows if row["corner"] == "tt"), key=lambda row: row["clocks"])
    if quantized:
        axes.loglog([row["clocks"] for row in quantized], [row["quantization_uv"] for row in quantized], color="black",
                    linestyle="--", linewidth=1, label="quantization alone, tt")
    axes.set_xticks(sorted(LENGTHS.values()), [str(length) for length in sorted(LENGTHS.values())])
    axes.minorticks_off()
    axes.set_xlabel("Window length (clocks of 1 us)")
    axes.set_ylabel("rms at the input (uV)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=8)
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
    parser.add_argument("mode", nargs="?", choices=("run", "plot"), default="run",
                        help="run: block runs and model runs at every corner; plot: doc/resolution.png from the table")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="runs at a time, one a core (default 3)")
    parser.add_argument("--corner", action="append", help="run this corner only (repeatable)")
    args = parser.parse_args(argv)
    try:
        if args.mode == "plot":
            named = LISTING.read_text().splitlines()[0].split(", ", 1)[-1] if LISTING.is_file() else "run unnamed"
            plot(title=f"Model resolution at the input, {named}")
            report(f"plot in {PICTURE.relative_to(spice.ROOT)}")
            return 0
        if args.corner and (unknown := sorted(set(args.corner) - set(corners()))):
            raise ResolutionError(f"no corner {', '.join(unknown)} in {spice.LIMITS.relative_to(spice.ROOT)}")
        label = f"make resolution at {revision()}"
        rows = run(args.jobs, args.corner)
        write_table(rows)
        text = format_table(rows, label)
        LISTING.write_text(text)
        print(text, end="")
        report(f"table in {TABLE.relative_to(spice.ROOT)} and {LISTING.relative_to(spice.ROOT)}")
    except (ResolutionError, model.ModelError, spice.SpiceError, OSError) as error:
        print(f"error: resolution: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
