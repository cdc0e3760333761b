"""SNR of the channel model."""

import argparse
import sys
from pathlib import Path

from . import counts, model, spectrum, spice

FIN_HZ = 100.0
BAND_HZ = model.BAND_HZ[1]
MIDDLE = (model.LOW_INPUT + model.HIGH_INPUT) / 2
AMPLITUDE = (model.HIGH_INPUT - model.LOW_INPUT) / 2
SNDR_CORNER = "tt"


class FinError(ValueError):
    """A sine frequency outside the signal band."""


def figures(parameters, folder, fin=FIN_HZ):
    """SNR and SNDR of SD and the SNR of the window counts, for a full-span sine at fin."""
    sd_file, count_file, _ = model.simulate(parameters, folder, model.RECORD_CLOCKS, fin, MIDDLE, AMPLITUDE)
    bits = spectrum.read_bits(sd_file, model.RECORD_CLOCKS)
    found = spectrum.window_counts(count_file, len(bits))
    rate = model.CLOCK_HZ
    sd = spectrum.tone_figures(bits, rate, fin, BAND_HZ)
    count = spectrum.tone_figures(found, rate / spectrum.WINDOW, fin, BAND_HZ)
    print(f"snr: {model.RECORD_CLOCKS} clocks, {fin:g} Hz sine from {model.LOW_INPUT:g} V to {model.HIGH_INPUT:g} V, "
          f"SD amplitude {sd['amplitude']:.4f}, {len(found)} window counts", flush=True)
    return {"snr_db": sd["snr_db"], "sndr_db": sd["sndr_db"], "count_snr_db": count["snr_db"]}, bits


def report(found):
    print(f"snr_db = {found['snr_db']:.2f}")
    print(f"sndr_db = {found['sndr_db']:.2f}")
    print(f"count_snr_db = {found['count_snr_db']:.2f}")


def bench():
    """The snr command bench of signoff: block runs at its corner, then the model."""
    folder, corner, header, netlist = model.signoff_block_runs()
    parameters = model.block_runs(corner, folder / "blocks", netlist, header, "kit")
    found, _ = figures(parameters, folder / "model")
    print("snr: the control-current noise in these figures is an estimate from .noise", flush=True)
    report(found)


def sndr(fin):
    """make sndr: the model's SD spectrum at tt, from block runs on the extracted core."""
    if not 0 < fin < BAND_HZ:
        raise FinError(f"FIN = {fin:g} Hz is outside the {BAND_HZ:g} Hz band")
    folder = spice.ROOT / "build/sndr" / f"fin_{fin:g}"
    parameters = model.block_runs(SNDR_CORNER, folder / "blocks", spice.DRAWN, None, "kit")
    found, bits = figures(parameters, folder / "model", fin)
    picture = folder / f"sndr_{fin:g}.png"
    spectrum.plot(picture, bits, model.CLOCK_HZ, fin, BAND_HZ,
                  f"Model SD at {SNDR_CORNER}, {fin:g} Hz full-span sine (noise estimated from .noise)")
    print(f"sndr: spectrum in {picture.relative_to(spice.ROOT)}", flush=True)
    report(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNR of the real-number channel model.")
    parser.add_argument("mode", choices=("bench", "sndr"), help="bench: signoff's snr bench; sndr: make sndr at tt")
    parser.add_argument("--fin", type=float, default=FIN_HZ, help="sine frequency in Hz (make sndr)")
    args = parser.parse_args(argv)
    try:
        if args.mode == "bench":
            bench()
        else:
            sndr(args.fin)
    except FinError as error:
        print(f"error: sndr: {error}", file=sys.stderr)
        return 2
    except (model.ModelError, spice.SpiceError, spectrum.SpectrumError, counts.WaveformError, OSError) as error:
        print(f"error: snr: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
