"""Agreement of the channel model with the transistors."""

import argparse
import sys
from pathlib import Path

from . import counts, model, posts, spice

DECK = spice.ROOT / "benches/agreement.sp"
INPUTS = posts.CHANNEL_INPUTS
MODEL_CLOCKS = 1 << 16
BENCH_PERIODS = 6
CHANNEL_CPU_MINUTES = 80


def model_frequencies(parameters, folder):
    """{input: mean FM frequency} of the model held at each input."""
    found = {}
    for vin in INPUTS:
        _, _, found[vin] = model.simulate(parameters, Path(folder) / f"model_{vin:g}", MODEL_CLOCKS, 0.0, vin, 0.0)
    return found


def compare(parameters, transistors, folder):
    """Print the model's and the transistors' frequencies, and return the largest error in % of span."""
    modelled = model_frequencies(parameters, folder)
    for vin in INPUTS:
        print(f"agreement: {vin:g} V, model {modelled[vin] / 1e3:.3f} kHz, transistors {transistors[vin] / 1e3:.3f} kHz",
              flush=True)
    return model.agreement_pct(modelled, transistors)


def bench():
    """The agreement command bench of signoff: block runs, the model, and the channel at three inputs."""
    folder, corner, header, netlist = model.signoff_block_runs()
    parameters = model.block_runs(corner, folder / "blocks", netlist, header, "kit")
    outputs = [f"agreement_{vin:g}.txt" for vin in INPUTS]
    print(f"agreement: whole channel at {corner}, {', '.join(f'{vin:g}' for vin in INPUTS)} V, kit's PSP build", flush=True)
    run = spice.run(DECK, corner, folder / "channel", "kit", None, outputs, CHANNEL_CPU_MINUTES * 60,
                    cells=netlist, given=header)
    transistors = {vin: model.fm_frequency(run.folder / f"agreement_{vin:g}.txt", BENCH_PERIODS) for vin in INPUTS}
    print(f"freq_error_pct = {compare(parameters, transistors, folder / 'model'):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model against the whole channel on transistors.")
    parser.add_argument("mode", choices=("bench",), help="bench: signoff's agreement bench")
    parser.parse_args(argv)
    try:
        bench()
    except (model.ModelError, spice.SpiceError, counts.WaveformError, OSError) as error:
        print(f"error: agreement: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
