"""Control-current noise source of the model."""

import dataclasses
import math
from pathlib import Path

import numpy as np
from scipy.signal import welch

from . import model

SOURCES = [model.ROOT / "model/kevco_noise_bench.sv", model.ROOT / "model/kevco_channel_model.sv"]
TOP = "kevco_noise_bench"
CPU_SECONDS = 120
LOWEST_BIN = 10


@dataclasses.dataclass
class Section:
    corner: float
    variance: float
    kept: bool

    def density(self, frequency):
        """One-sided density of the section as a continuous first-order low-pass, in A^2/Hz."""
        return 2 * self.variance / (math.pi * self.corner) / (1 + (np.asarray(frequency) / self.corner) ** 2)


def read_samples(path, steps):
    """The samples of a noise bench file, one number a line, exactly steps of them."""
    path = Path(path)
    if not path.is_file():
        raise model.ModelError(f"{path} is missing")
    try:
        samples = np.loadtxt(path, ndmin=1)
    except ValueError as error:
        raise model.ModelError(f"{path}: {error}") from None
    if samples.ndim != 1 or len(samples) != steps or not np.all(np.isfinite(samples)):
        raise model.ModelError(f"{path} holds {samples.size} finite samples in one column, not {steps}")
    return samples


def record(folder, white, flicker, step, steps, left_out=0, seed=1):
    """(samples in A, sections) of the noise source run alone at step, drawn once a step."""
    folder = Path(folder)
    defines = {"WHITE_DENSITY": white, "FLICKER_K": flicker, "STEP": step, "LEFT_OUT": left_out, "SEED": seed}
    binary = model.compile_bench(TOP, defines, folder, SOURCES)
    out = folder / "noise.txt"
    text = model.run_bench(binary, [f"+steps={steps}", f"+out={out}"], folder, folder / "noise.log", CPU_SECONDS, "noise")
    if model.tagged(text, "noise_done", 1) != [[steps]]:
        raise model.ModelError(f"{folder / 'noise.log'} does not end with noise_done {steps}")
    rows = model.tagged(text, "noise_section", 4)
    if [int(row[0]) for row in rows] != list(range(len(rows))) or not rows:
        raise model.ModelError(f"{folder / 'noise.log'} does not list the sections in order")
    sections = [Section(corner, variance, bool(kept)) for _, corner, variance, kept in rows]
    return read_samples(out, steps), sections


def band_densities(samples, step, edges):
    """Mean one-sided density in each band between edges, with the frequencies of its bins.

    The Welch segments are long enough to put the lowest edge LOWEST_BIN bins up, where the
    Hann window's leakage from lower frequencies is negligible."""
    segment = 1 << math.ceil(math.log2(LOWEST_BIN / (edges[0] * step)))
    if segment > len(samples):
        raise model.ModelError(f"{len(samples)} samples at {step:g} s cannot resolve {edges[0]:g} Hz")
    frequency, density = welch(samples, fs=1 / step, window="hann", nperseg=segment, detrend="constant")
    bands = []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (frequency >= low) & (frequency < high)
        bands.append((frequency[inside], float(density[inside].mean())))
    return bands
