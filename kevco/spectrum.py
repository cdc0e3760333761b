"""Tone figures of the SD and count streams."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.signal.windows import blackmanharris

WINDOW = 256
FULL_COUNT = 256
HARMONICS = (2, 3, 4, 5)
LOBE_BINS = 4
NOISE_BINS = 32
DECIMAL = re.compile(r"[0-9]+")


class SpectrumError(ValueError):
    """The samples or their file cannot give a figure."""


def _lines(path):
    path = Path(path)
    if not path.exists():
        raise SpectrumError(f"{path} is missing")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise SpectrumError(f"{path} is not text") from None
    if not lines:
        raise SpectrumError(f"{path} is empty")
    return path, lines


def read_bits(path, expected=None):
    """The SD bits of a model file, one 0 or 1 a line."""
    path, lines = _lines(path)
    if set(lines) - {"0", "1"}:
        number = next(number for number, line in enumerate(lines, start=1) if line not in ("0", "1"))
        raise SpectrumError(f"{path}:{number}: {lines[number - 1]!r} is not 0 or 1")
    if expected is not None and len(lines) != expected:
        raise SpectrumError(f"{path} is cut short or too long, with {len(lines)} bits, not {expected}")
    return np.array([line == "1" for line in lines], dtype=float)


def read_counts(path, least=None, full=FULL_COUNT):
    """The window counts of a model file, one count a line from 0 to full, the window's length in clocks."""
    path, lines = _lines(path)
    values = []
    for number, line in enumerate(lines, start=1):
        if not DECIMAL.fullmatch(line) or int(line) > full:
            raise SpectrumError(f"{path}:{number}: {line!r} is not a count from 0 to {full}")
        values.append(int(line))
    if least is not None and len(values) < least:
        raise SpectrumError(f"{path} is cut short, with {len(values)} counts, fewer than {least}")
    return np.array(values, dtype=float)


def window_counts(path, clocks):
    """The window counts of a model file, checked against the clocks of its SD file."""
    # Allow one window fewer than the SD holds, because the last window may be cut
    windows = clocks // WINDOW
    counts = read_counts(path, windows - 1)
    if len(counts) > windows:
        raise SpectrumError(f"{path} holds {len(counts)} counts, more than the {windows} windows of SD")
    return counts


def _power_spectrum(samples, rate):
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or len(x) < 2 * NOISE_BINS:
        raise SpectrumError(f"{x.size} samples, at least {2 * NOISE_BINS} in one row needed")
    if not np.all(np.isfinite(x)):
        raise SpectrumError("a sample is not a finite number")
    if not (math.isfinite(rate) and rate > 0):
        raise SpectrumError(f"the sample rate {rate} is not a positive number")

    # Window the record without its mean
    # Subtract the window-weighted mean, not the plain one. It zeroes the windowed DC bin, and
    # with it the whole main lobe of the mean, which would otherwise leak into bins 1 to 3.
    window = blackmanharris(len(x), sym=False)
    transform = np.fft.rfft((x - np.sum(x * window) / np.sum(window)) * window)

    # Scale to the power in each bin of a one-sided spectrum
    # The scale is the window energy, not its coherent gain, so a main lobe sums to the power
    # of its tone wherever the tone falls between bins, and noise bins sum to the variance.
    power = 2.0 * np.abs(transform) ** 2 / (len(x) * np.sum(window ** 2))
    power[0] /= 2.0
    if len(x) % 2 == 0:
        power[-1] /= 2.0
    return power, rate / len(x)


def _lobe(centre, size):
    return np.arange(max(centre - LOBE_BINS, 0), min(centre + LOBE_BINS, size - 1) + 1)


def tone_figures(samples, rate, fin, band, harmonics=HARMONICS):
    """SNR and SNDR in dB of a sine at fin over the band from the first bin to band Hz, and the sine's amplitude.

    The power of a tone is the sum over its window main lobe, so the figures hold for a fin
    that falls between two bins. Harmonics above the band are neither noise nor distortion.
    The noise is that of the whole band: every bin of the tone's and the harmonics' lobes is
    given the mean noise power of the bins that are kept."""
    power, width = _power_spectrum(samples, rate)
    if not math.isfinite(fin):
        raise SpectrumError(f"the tone frequency {fin} is not a finite number")
    if not 0 < band < rate / 2:
        raise SpectrumError(f"the band of {band} Hz is not between DC and half the rate, {rate / 2} Hz")
    top = int(math.floor(band / width + 1e-9))
    centre = int(round(fin / width))
    if not (2 * LOBE_BINS < centre and centre + LOBE_BINS <= top):
        raise SpectrumError(f"the main lobe of the tone at {fin} Hz is not inside the band from "
                            f"{(2 * LOBE_BINS + 1) * width:.2f} Hz to {band} Hz")

    # Mark the bins of the tone, its harmonics and the noise
    signal = np.zeros(len(power), dtype=bool)
    signal[_lobe(centre, len(power))] = True
    distortion = np.zeros(len(power), dtype=bool)
    for order in harmonics:
        if order * fin <= band:
            distortion[_lobe(int(round(order * fin / width)), len(power))] = True
    distortion &= ~signal
    noise = np.zeros(len(power), dtype=bool)
    noise[1:top + 1] = True
    noise &= ~(signal | distortion)
    if np.count_nonzero(noise) < NOISE_BINS:
        raise SpectrumError(f"the record is too short for a band of {band} Hz, with {np.count_nonzero(noise)} "
                            f"bins of noise where {NOISE_BINS} are needed")

    # Sum the powers
    signal_power = float(power[signal].sum())
    kept_power = float(power[noise].sum())
    if signal_power <= 0 or kept_power <= 0:
        raise SpectrumError("the band holds no tone or no noise")

    # Scale the noise to the whole band
    # The lobes of a 100 Hz tone take 45 of the 262 bins of a 2^18-clock record, so the kept bins
    # alone read the band's noise a sixth low. The harmonics' power is their lobes' excess over the
    # mean, so SNDR counts the noise under them once, and it can be negative where none stands out.
    noise_bins = int(np.count_nonzero(noise))
    band_bins = top
    mean_noise = kept_power / noise_bins
    noise_power = mean_noise * band_bins
    harmonic_power = float(power[distortion].sum()) - mean_noise * np.count_nonzero(distortion)
    return {
        "snr_db": 10 * math.log10(signal_power / noise_power),
        "sndr_db": 10 * math.log10(signal_power / (noise_power + harmonic_power)),
        "amplitude": math.sqrt(2 * signal_power),
        "signal_bin": centre,
        "bin_hz": width,
        "signal_power": signal_power,
        "harmonic_power": harmonic_power,
        "noise_power": noise_power,
        "noise_bins": noise_bins,
        "band_bins": band_bins,
    }


def density_db(samples, rate):
    """Frequencies and the one-sided power spectral density in dB re 1 unit squared a hertz."""
    power, width = _power_spectrum(samples, rate)
    density = np.maximum(power / width, np.finfo(float).tiny)
    return np.arange(len(power)) * width, 10 * np.log10(density)


def plot(path, samples, rate, fin, band, title):
    """Write a PNG of the spectrum on a log frequency axis with the band edge marked."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    frequency, density = density_db(samples, rate)
    figure = Figure(figsize=(6, 3.5), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.semilogx(frequency[1:], density[1:], linewidth=0.5)
    axes.axvline(band, color="tab:red", linestyle="--", linewidth=1, label=f"band edge {band:g} Hz")
    axes.axvline(fin, color="tab:green", linestyle=":", linewidth=1, label=f"tone {fin:g} Hz")
    axes.set_xlim(frequency[1], frequency[-1])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSD (dB re 1/Hz)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(path, format="png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNR and SNDR of the SD stream and of the window counts.")
    parser.add_argument("sd", help="SD file, one bit a clock")
    parser.add_argument("--rate", type=float, default=1e6, help="clock rate in Hz (default 1e6)")
    parser.add_argument("--fin", type=float, default=100.0, help="tone frequency in Hz (default 100)")
    parser.add_argument("--band", type=float, default=1000.0, help="band edge in Hz (default 1000)")
    parser.add_argument("--counts", help="count file, one count a window")
    parser.add_argument("--clocks", type=int, help="clocks in the run, which the SD file must hold")
    parser.add_argument("--plot", help="PNG of the SD spectrum to write")
    args = parser.parse_args(argv)
    try:
        bits = read_bits(args.sd, args.clocks)
        figures = tone_figures(bits, args.rate, args.fin, args.band)
        print(f"snr_db = {figures['snr_db']:.2f}")
        print(f"sndr_db = {figures['sndr_db']:.2f}")

        if args.counts:
            counts = window_counts(args.counts, len(bits))
            count_figures = tone_figures(counts, args.rate / WINDOW, args.fin, args.band)
            print(f"count_snr_db = {count_figures['snr_db']:.2f}")

        if args.plot:
            plot(args.plot, bits, args.rate, args.fin, args.band, f"SD spectrum, {Path(args.sd).name}")
    except (SpectrumError, OSError) as error:
        print(f"error: spectrum: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
