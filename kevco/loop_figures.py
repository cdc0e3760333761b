"""Loop-mode figures from the model: SNR, SNDR and the long windows' linearity."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import counts, linefit, loop_model, loop_noise, model, snr, spectrum, spice

SINE_CLOCKS = model.RECORD_CLOCKS
LINEARITY_INPUTS = (0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4)
LINEARITY_WINDOW = 3
LINEARITY_WINDOWS = 1
NOISE_INPUT = snr.MIDDLE


class FiguresError(ValueError):
    """The model's loop-mode runs cannot give a figure."""


def with_noise(parameters, estimates, vin=NOISE_INPUT):
    """The parameters with the current noise at SUM of the loop-noise estimate at vin."""
    white, flicker = loop_noise.source(estimates, vin)
    parameters.sum_white_density = float(np.sqrt(white))
    parameters.sum_flicker_k = float(flicker)
    return parameters


def sine(parameters, folder, fin=snr.FIN_HZ, clocks=SINE_CLOCKS):
    """SNR and SNDR of SD in the band for the full-span sine at fin."""
    folder = Path(folder)
    sd_file, record = folder / "sd.txt", folder / "counts.txt"
    arguments = [f"+clocks={clocks}", f"+fin={fin!r}", f"+middle={snr.MIDDLE!r}", f"+amplitude={snr.AMPLITUDE!r}",
                 f"+sd={sd_file}", f"+counts={record}"]
    loop_model.run_bench(parameters, folder, arguments)
    try:
        bits = spectrum.read_bits(sd_file, clocks)
        found = spectrum.tone_figures(bits, model.CLOCK_HZ, fin, snr.BAND_HZ)
    except spectrum.SpectrumError as error:
        raise FiguresError(str(error)) from None
    print(f"loop_figures: {clocks} clocks, {fin:g} Hz sine from {model.LOW_INPUT:g} V to {model.HIGH_INPUT:g} V, "
          f"SD amplitude {found['amplitude']:.4f}", flush=True)
    return found["snr_db"], found["sndr_db"]


def linearity(parameters, folder, inputs=LINEARITY_INPUTS, window=LINEARITY_WINDOW, windows=LINEARITY_WINDOWS):
    """Deviation of the mean count from its best-fit line over the inputs, in % of span."""
    means = []
    for vin in inputs:
        result = loop_model.simulate(parameters, Path(folder) / f"long_{vin:g}", vin, windows, window=window)
        means.append(float(np.mean(result.counts)))
        print(f"loop_figures: {vin:g} V, {windows} windows of {counts.window_clocks(window)} clocks, "
              f"mean count {means[-1]:.2f}", flush=True)
    try:
        return linefit.best_fit_deviation_pct(list(inputs), means)
    except linefit.FitError as error:
        raise FiguresError(str(error)) from None


def report(found):
    print("loop_figures: the current noise at SUM is an estimate from .noise of the two paths into it", flush=True)
    for name, value in found.items():
        print(f"{name} = {value:.4f}")


def figures(corner, folder, cells, header, vdd=None, temperature=None):
    folder = Path(folder)
    parameters = loop_model.block_runs(corner, folder / "blocks", cells, header, vdd=vdd, temperature=temperature)
    estimates = loop_noise.block_runs(corner, folder / "noise", cells, header)
    parameters = with_noise(parameters, estimates)
    print(f"loop_figures: current noise at SUM {parameters.sum_white_density * 1e12:.3f} pA/rtHz white and "
          f"K = {parameters.sum_flicker_k:.3g} A^2, the estimate at {NOISE_INPUT:g} V", flush=True)
    snr_db, sndr_db = sine(parameters, folder / "sine")
    return {"snr_db": snr_db, "sndr_db": sndr_db, "lin_pct": linearity(parameters, folder / "long")}


def bench():
    """The loop_figures command bench of signoff, at its corner."""
    folder, corner, header, netlist, (vdd, temperature) = loop_model.signoff_bench(("vdd", "temp"))
    report(figures(corner, folder, netlist, header, vdd, temperature))


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model's loop-mode SNR, SNDR and long-window linearity.")
    parser.add_argument("mode", nargs="?", choices=("run", "bench"), default="run",
                        help="run: at a corner on the extracted chain; bench: signoff's command bench")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        if args.mode == "bench":
            bench()
        else:
            report(figures(args.corner, spice.ROOT / "build/loop_figures" / args.corner, spice.DRAWN, None))
    except (FiguresError, loop_model.LoopModelError, model.ModelError, spice.SpiceError, OSError) as error:
        print(f"error: loop_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
