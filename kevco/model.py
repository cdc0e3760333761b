"""Real-number channel model and its block runs."""

import dataclasses
import math
import os
import re
import shutil
from pathlib import Path

import numpy as np

from . import counts, posts, spectrum, spice, tools

ROOT = spice.ROOT
SWEEP = ROOT / "benches/osc_sweep.sp"
NOISE = ROOT / "benches/control_noise.sp"
SOURCES = [ROOT / "model/kevco_model_bench.sv", ROOT / "model/kevco_channel_model.sv", ROOT / "rtl/kevco_decimator.sv"]
TOP = "kevco_model_bench"

CLOCK_HZ = 1.0e6
RECORD_CLOCKS = 1 << 18
BAND_HZ = (4.0, 1000.0)
LOW_INPUT, HIGH_INPUT = 0.1, 0.4
SWEEP_CPU_MINUTES = 20
NOISE_CPU_MINUTES = 2
MODEL_CPU_SECONDS = 300
COMPILE_CPU_SECONDS = 60
LEAST_MODEL_PERIODS = 6
LEVEL = 0.6
NUMBER = posts.NUMBER


class ModelError(RuntimeError):
    """A block run, the fit or the model run cannot give the model."""


@dataclasses.dataclass
class Parameters:
    """The model's parameters at one corner, with the block-run figures they come from."""

    corner: str
    coefficients: tuple
    duty: float
    rest_phase: float
    noise_density: float
    transconductance: float
    band_rms: float

    def frequency(self, vin):
        return float(np.polyval(self.coefficients[::-1], vin))

    def span(self):
        return self.frequency(HIGH_INPUT) - self.frequency(LOW_INPUT)

    def defines(self, seed=1):
        f0, f1, f2, f3 = self.coefficients
        return {"F0": f0, "F1": f1, "F2": f2, "F3": f3, "DUTY": self.duty, "REST_PHASE": self.rest_phase,
                "WHITE_DENSITY": self.noise_density, "FLICKER_K": 0.0, "TRANSCONDUCTANCE": self.transconductance, "SEED": seed}

    def describe(self):
        f0, f1, f2, f3 = self.coefficients
        return (f"model at {self.corner}: f(v) = {f0:.6g} + {f1:.6g} v + {f2:.6g} v^2 + {f3:.6g} v^3 Hz, duty {self.duty:.4f}, "
                f"rest phase {self.rest_phase:.4f}, control-current noise {self.noise_density * 1e12:.3f} pA/rtHz "
                f"white in the band ({self.band_rms * 1e12:.1f} pA rms from {BAND_HZ[0]:g} Hz to {BAND_HZ[1]:g} Hz, "
                f"an estimate from .noise with the ring held), transconductance {self.transconductance * 1e6:.4f} uA/V")


def tagged(text, tag, width):
    """Rows of the log's lines 'TAG NUMBER ...' with width numbers each."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != width + 1 or not all(re.fullmatch(NUMBER, word) for word in words[1:]):
            raise ModelError(f"unreadable line: {line.strip()!r}")
        rows.append([float(word) for word in words[1:]])
    return rows


def sweep_figures(text):
    """({input: frequency}, {input: (duty, first-edge delay in periods)}) from an osc_sweep log."""
    try:
        points = posts.tagged_points(text, "osc_point")
    except posts.PostError as error:
        raise ModelError(f"osc_sweep: {error}") from None
    shapes = {round(row[0], 6): (row[1], row[2]) for row in tagged(text, "osc_shape", 3)}
    missing = [vin for vin in posts.SWEEP_INPUTS if round(vin, 6) not in points or round(vin, 6) not in shapes]
    if missing:
        raise ModelError(f"osc_sweep gives no frequency or shape at {', '.join(f'{vin:g} V' for vin in missing)}")
    return points, shapes


def noise_figures(text):
    """Control current, transconductance and in-band rms current from a control_noise log."""
    found = {}
    for tag, width in (("control_band", 2), ("control_current", 1), ("control_transconductance", 1),
                       ("control_band_rms", 1)):
        rows = tagged(text, tag, width)
        if len(rows) != 1:
            raise ModelError(f"control_noise gives {len(rows)} lines {tag}, not one")
        found[tag] = rows[0]
    band = tuple(found["control_band"])
    if band != BAND_HZ:
        raise ModelError(f"control_noise integrated from {band[0]:g} Hz to {band[1]:g} Hz, not over the signal band")
    current, = found["control_current"]
    transconductance, = found["control_transconductance"]
    band_rms, = found["control_band_rms"]
    if not (0.1e-6 < current < 10e-6 and 0.5e-6 < transconductance < 50e-6 and 0 < band_rms < 1e-6):
        raise ModelError(f"control_noise gives {current:g} A, {transconductance:g} A/V and {band_rms:g} A rms, out of range")
    return {"current": current, "transconductance": transconductance, "band_rms": band_rms}


def fit(corner, points, shapes, noise):
    inputs = np.array(sorted(points))
    frequencies = np.array([points[vin] for vin in inputs])
    coefficients = tuple(float(value) for value in np.polyfit(inputs, frequencies, 3)[::-1])
    duty = float(np.mean([shapes[vin][0] for vin in inputs]))
    rest_phase = 1.0 - float(np.mean([shapes[vin][1] for vin in inputs]))
    if not 0.2 < duty < 0.8:
        raise ModelError(f"the ring's duty of {duty:.3f} is out of range")
    if not duty <= rest_phase < 1.0:
        raise ModelError(f"a held ring would rest at phase {rest_phase:.3f}, where FM is high")
    density = noise["band_rms"] / math.sqrt(BAND_HZ[1] - BAND_HZ[0])
    return Parameters(corner, coefficients, duty, rest_phase, density, noise["transconductance"], noise["band_rms"])


def block_runs(corner, folder, cells=(), given=None, model="kit"):
    """Run the seven-point sweep and the control-current noise at corner, and fit the model.

    given is the text of signoff's header, and cells the netlists read ahead of the decks."""
    folder = Path(folder)
    init = [f"set band_low = {BAND_HZ[0]:g}", f"set band_high = {BAND_HZ[1]:g}"]
    print(f"model: block runs at {corner} in {folder}", flush=True)
    sweep = spice.run(SWEEP, corner, folder / "sweep", model, None, (), SWEEP_CPU_MINUTES * 60,
                      init=["set model_sweep"], cells=cells, given=given)
    noise = spice.run(NOISE, corner, folder / "noise", model, None, (), NOISE_CPU_MINUTES * 60,
                      init=init, cells=cells, given=given)
    points, shapes = sweep_figures(sweep.log)
    parameters = fit(corner, points, shapes, noise_figures(noise.log))
    print(parameters.describe(), flush=True)
    return parameters


def signoff_block_runs():
    """Block runs through the header and netlist that signoff gives a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    if missing := [name for name in names if not os.environ.get(name)]:
        raise ModelError(f"{', '.join(missing)} not set; signoff runs this bench")
    folder, corner = Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"]
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    if not header.is_file() or not netlist.is_file():
        raise ModelError(f"no header {header} or netlist {netlist}")
    return folder, corner, header.read_text(), [netlist]


def simulate(parameters, folder, clocks=RECORD_CLOCKS, fin=0.0, middle=0.25, amplitude=0.0, seed=1, sources=SOURCES):
    """Run the model in Icarus. Returns the SD file, the count file and FM's mean frequency.

    The frequency is timed from the model's own FM edges over the whole periods of the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ModelError(f"{tool} is not on PATH")
    binary = folder / "model.vvp"
    binary.unlink(missing_ok=True)
    defines = [f"-P{TOP}.{name}={value!r}" for name, value in parameters.defines(seed).items()]
    try:
        compiled = tools.run(["iverilog", "-g2012", "-s", TOP, *defines, "-o", str(binary), *map(str, sources)], folder,
                             folder / "compile.log", COMPILE_CPU_SECONDS)
    except tools.ToolError as error:
        raise ModelError(str(error)) from error
    if compiled.returncode or not binary.is_file():
        raise ModelError(f"iverilog failed: {compiled.text.strip()[-400:]}")
    sd, record = folder / "sd.txt", folder / "counts.txt"
    arguments = [f"+clocks={clocks}", f"+fin={fin!r}", f"+middle={middle!r}", f"+amplitude={amplitude!r}",
                 f"+sd={sd}", f"+counts={record}"]
    try:
        ran = tools.run(["vvp", "-n", str(binary), *arguments], folder, folder / "model.log", MODEL_CPU_SECONDS)
    except tools.ToolError as error:
        raise ModelError(str(error)) from error
    text = ran.text
    if ran.returncode or re.search(r"(?im)^(error|fatal)|model_error", text):
        raise ModelError(f"the model run failed (exit code {ran.returncode}); see {folder / 'model.log'}")
    return sd, record, fm_periods(text, folder / "model.log")


def fm_periods(text, where, least_periods=LEAST_MODEL_PERIODS):
    """Mean frequency over the whole FM periods that a model bench log gives."""
    found = tagged(text, "model_fm_periods", 2)
    if len(found) != 1:
        raise ModelError(f"{where} gives {len(found)} lines model_fm_periods, not one")
    periods, seconds = found[0]
    if periods != int(periods) or periods < least_periods or not seconds > 0:
        raise ModelError(f"{where}: {periods:g} whole FM periods in {seconds:g} s, fewer than {least_periods}")
    return periods / seconds


def first_count(path):
    """COUNT of the first window in a model bench count file, read as the snr bench reads it."""
    try:
        return int(spectrum.read_counts(path, 1)[0])
    except spectrum.SpectrumError as error:
        raise ModelError(str(error)) from None


def fm_frequency(path, least_periods=6):
    """Mean FM frequency over the whole periods in an ngspice wrdata file of fm."""
    waves = counts.read_wrdata(path, ["fm"])
    edges = counts.rising_crossings(waves["time"], waves["fm"], LEVEL)
    if len(edges) - 1 < least_periods:
        raise ModelError(f"{path}: {max(len(edges) - 1, 0)} whole FM periods, fewer than {least_periods}")
    return (len(edges) - 1) / (edges[-1] - edges[0])
