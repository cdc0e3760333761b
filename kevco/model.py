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
SOURCES = [ROOT / "model/kevco_model_bench.sv", ROOT / "model/kevco_channel_model.sv", ROOT / "rtl/kevco_decimator.sv",
           ROOT / "rtl/kevco_counter.sv", ROOT / "rtl/kevco_always_on.sv"]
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
BAND_TOLERANCE_DB = 1.0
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
    white_density: float
    transconductance: float
    band_rms: float
    flicker_k: float = 0.0

    def frequency(self, vin):
        return float(np.polyval(self.coefficients[::-1], vin))

    def span(self):
        return self.frequency(HIGH_INPUT) - self.frequency(LOW_INPUT)

    def derivative(self, vin):
        return float(np.polyval(np.polyder(self.coefficients[::-1]), vin))

    def flicker_corner(self):
        """The frequency at which the flicker part equals the white part, in Hz."""
        white = self.white_density ** 2
        return self.flicker_k / white if white > 0 else math.inf

    def band_miss_db(self):
        """The fit's power over the band against the .noise total, in dB."""
        return 10 * math.log10(band_power(self.white_density ** 2, self.flicker_k) / self.band_rms ** 2)

    def defines(self, seed=1, noise=True):
        f0, f1, f2, f3 = self.coefficients
        white, flicker = (self.white_density, self.flicker_k) if noise else (0.0, 0.0)
        return {"F0": f0, "F1": f1, "F2": f2, "F3": f3, "DUTY": self.duty, "REST_PHASE": self.rest_phase,
                "WHITE_DENSITY": white, "FLICKER_K": flicker, "TRANSCONDUCTANCE": self.transconductance, "SEED": seed}

    def describe(self):
        f0, f1, f2, f3 = self.coefficients
        return (f"model at {self.corner}: f(v) = {f0:.6g} + {f1:.6g} v + {f2:.6g} v^2 + {f3:.6g} v^3 Hz, duty {self.duty:.4f}, "
                f"rest phase {self.rest_phase:.4f}, control-current noise S(f) = S_w + K / f with "
                f"S_w = ({self.white_density * 1e12:.3f} pA/rtHz)^2 and K = {self.flicker_k:.4g} A^2, 1/f corner "
                f"{self.flicker_corner():.4g} Hz, {self.band_miss_db():+.2f} dB against the .noise total of "
                f"{self.band_rms * 1e12:.1f} pA rms from {BAND_HZ[0]:g} Hz to {BAND_HZ[1]:g} Hz (an estimate with the "
                f"ring held, and below {BAND_HZ[0]:g} Hz an extrapolation of the fit), transconductance "
                f"{self.transconductance * 1e6:.4f} uA/V")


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
    """Control current, transconductance, in-band rms current and the densities at the band's ends from a control_noise log."""
    found = {}
    for tag, width in (("control_band", 2), ("control_current", 1), ("control_transconductance", 1),
                       ("control_band_rms", 1), ("control_density", 2)):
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
    low, high = found["control_density"]
    if not (0.1e-6 < current < 10e-6 and 0.5e-6 < transconductance < 50e-6 and 0 < band_rms < 1e-6):
        raise ModelError(f"control_noise gives {current:g} A, {transconductance:g} A/V and {band_rms:g} A rms, out of range")
    if not (0 < low < 1e-6 and 0 < high < 1e-6):
        raise ModelError(f"control_noise gives densities of {low:g} and {high:g} A/rtHz, out of range")
    return {"current": current, "transconductance": transconductance, "band_rms": band_rms, "density": (low, high)}


def band_power(white, flicker, band=BAND_HZ):
    """Power of S(f) = white + flicker / f over the band, in A^2."""
    low, high = band
    return white * (high - low) + flicker * math.log(high / low)


def flicker_fit(density, band_rms, band=BAND_HZ, tolerance_db=BAND_TOLERANCE_DB):
    """(S_w, K) of S(f) = S_w + K / f through the densities at the band's ends, held to the band's total."""
    (low, high), (at_low, at_high) = band, density
    flicker = (at_low ** 2 - at_high ** 2) / (1 / low - 1 / high)
    white = at_high ** 2 - flicker / high
    if flicker < 0 or white < 0:
        raise ModelError(f"the densities of {at_low:g} A/rtHz at {low:g} Hz and {at_high:g} A/rtHz at {high:g} Hz "
                         f"give S_w = {white:g} A^2/Hz and K = {flicker:g} A^2, and neither may be negative")
    miss = 10 * math.log10(band_power(white, flicker, band) / band_rms ** 2)
    if abs(miss) > tolerance_db:
        raise ModelError(f"the fit S_w + K / f holds {miss:+.2f} dB against the .noise total of {band_rms:g} A rms "
                         f"from {low:g} Hz to {high:g} Hz, more than {tolerance_db:g} dB")
    return white, flicker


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
    white, flicker = flicker_fit(noise["density"], noise["band_rms"])
    return Parameters(corner, coefficients, duty, rest_phase, math.sqrt(white), noise["transconductance"],
                      noise["band_rms"], flicker)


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
    parameters = fit_logs(corner, sweep.log, noise.log)
    print(parameters.describe(), flush=True)
    return parameters


def fit_logs(corner, sweep_log, noise_log):
    """The model's parameters at corner from the texts of an osc_sweep and a control_noise log."""
    points, shapes = sweep_figures(sweep_log)
    return fit(corner, points, shapes, noise_figures(noise_log))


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


def compile_bench(top, defines, folder, sources):
    """Compile a bench in Icarus with its parameters set, and return the binary."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ModelError(f"{tool} is not on PATH")
    binary = folder / f"{top}.vvp"
    binary.unlink(missing_ok=True)
    settings = [f'-P{top}.{name}="{value}"' if isinstance(value, str) else f"-P{top}.{name}={value!r}"
                for name, value in defines.items()]
    try:
        compiled = tools.run(["iverilog", "-g2012", "-s", top, *settings, "-o", str(binary), *map(str, sources)], folder,
                             folder / "compile.log", COMPILE_CPU_SECONDS)
    except tools.ToolError as error:
        raise ModelError(str(error)) from error
    if compiled.returncode or not binary.is_file():
        raise ModelError(f"iverilog failed: {compiled.text.strip()[-400:]}")
    return binary


def run_bench(binary, arguments, folder, log, cpu_seconds, tag, spent=None):
    """Run a compiled bench, and return its log text unless it failed. A list given as spent gains the run's CPU-s."""
    try:
        ran = tools.run(["vvp", "-n", str(binary), *arguments], folder, log, cpu_seconds)
    except tools.ToolError as error:
        raise ModelError(str(error)) from error
    if spent is not None:
        spent.append(ran.cpu_seconds)
    if ran.returncode or re.search(rf"(?im)^(error|fatal)|{tag}_error", ran.text):
        raise ModelError(f"the {tag} run failed (exit code {ran.returncode}); see {log}")

    # Icarus only warns of an argument that it cannot read, and runs on with the default
    if re.search(r"(?i)invalid \w+ value passed to \$value\$plusargs", ran.text):
        raise ModelError(f"the {tag} bench could not read one of its arguments; see {log}")
    return ran.text


def simulate(parameters, folder, clocks=RECORD_CLOCKS, fin=0.0, middle=0.25, amplitude=0.0, seed=1, sources=SOURCES,
             window=0, noise=True, sd=True, cpu_seconds=MODEL_CPU_SECONDS):
    """Run the model in Icarus. Returns the SD file (None without sd), the count file and FM's mean frequency.

    The frequency is timed from the model's own FM edges over the whole periods of the run."""
    folder = Path(folder)
    binary = compile_bench(TOP, parameters.defines(seed, noise), folder, sources)
    sd_file, record = folder / "sd.txt", folder / "counts.txt"
    arguments = [f"+clocks={clocks}", f"+fin={fin!r}", f"+middle={middle!r}", f"+amplitude={amplitude!r}",
                 f"+sd={sd_file}", f"+counts={record}", f"+window={window}"]
    if not sd:
        sd_file.unlink(missing_ok=True)
        sd_file = None
        arguments.append("+no_sd")
    text = run_bench(binary, arguments, folder, folder / "model.log", cpu_seconds, "model")
    return sd_file, record, fm_periods(text, folder / "model.log")


def fm_periods(text, where, least_periods=LEAST_MODEL_PERIODS):
    """Mean frequency over the whole FM periods that a model bench log gives."""
    found = tagged(text, "model_fm_periods", 2)
    if len(found) != 1:
        raise ModelError(f"{where} gives {len(found)} lines model_fm_periods, not one")
    periods, seconds = found[0]
    if periods != int(periods) or periods < least_periods or not seconds > 0:
        raise ModelError(f"{where}: {periods:g} whole FM periods in {seconds:g} s, fewer than {least_periods}")
    return periods / seconds


def first_count(path, full=spectrum.FULL_COUNT):
    """COUNT of the first window in a model bench count file, read as the snr bench reads it.

    full is the window's length in clocks, the largest count it can hold."""
    try:
        return int(spectrum.read_counts(path, 1, full)[0])
    except spectrum.SpectrumError as error:
        raise ModelError(str(error)) from None


def fm_frequency(path, least_periods=6):
    """Mean FM frequency over the whole periods in an ngspice wrdata file of fm."""
    waves = counts.read_wrdata(path, ["fm"])
    edges = counts.rising_crossings(waves["time"], waves["fm"], LEVEL)
    if len(edges) - 1 < least_periods:
        raise ModelError(f"{path}: {max(len(edges) - 1, 0)} whole FM periods, fewer than {least_periods}")
    return (len(edges) - 1) / (edges[-1] - edges[0])
