"""Agreement of the model's loop mode with the transistors."""

import argparse
import sys
from pathlib import Path

from . import counts, loop, loop_model, model, spice

DECK = spice.ROOT / "benches/loop_agreement.sp"
INPUTS = (0.1, 0.4)
WAVES = ["clk", "fm", "run", "lf"]
RUN_CPU_MINUTES = 30


class AgreementError(ValueError):
    """The model's and the transistors' loop figures cannot be compared."""


def transistor_figures(folder, vdd):
    """Mean ring frequency in kHz and mean LF in V over the settled part of one transistor run."""
    folder = Path(folder)
    counts.steady_start(folder / "run.log")
    loop.refuse((folder / "run.log").read_text(errors="replace"), "loop_agreement")
    return loop.settled_figures(counts.read_wrdata(folder / "loop_agreement.txt", WAVES), vdd)


def errors(modelled, transistors, inputs=INPUTS):
    """(frequency error in % of the span, LF error in % of LF's range) over the inputs.

    Both take the transistors' span between the lowest and the highest input as the scale."""
    for what, found in (("model", modelled), ("transistor run", transistors)):
        if sorted(found) != sorted(inputs):
            raise AgreementError(f"the {what} gives inputs {', '.join(f'{vin:g}' for vin in sorted(found))}, "
                                 f"not {', '.join(f'{vin:g}' for vin in inputs)} V")
    low, high = min(inputs), max(inputs)
    span = transistors[high]["ring_khz"] - transistors[low]["ring_khz"]
    swing = transistors[high]["lf_v"] - transistors[low]["lf_v"]
    if not span > 0 or not swing > 0:
        raise AgreementError(f"the transistors' ring moves by {span:g} kHz and LF by {swing:g} V from {low:g} to "
                             f"{high:g} V, so they give no scale")
    frequency = max(abs(modelled[vin]["ring_khz"] - transistors[vin]["ring_khz"]) for vin in inputs) / span * 100
    lf = max(abs(modelled[vin]["lf_v"] - transistors[vin]["lf_v"]) for vin in inputs) / swing * 100
    return frequency, lf


def model_figures(parameters, folder, inputs=INPUTS):
    """{input: figures} of the model's loop mode after its settling span."""
    found = {}
    for vin in inputs:
        result = loop_model.simulate(parameters, Path(folder) / f"model_{vin:g}", vin)
        found[vin] = {"ring_khz": result.frequency / 1e3, "lf_v": result.lf}
    return found


def compare(parameters, transistors, folder):
    """Print both sides at each input, and return the two errors."""
    modelled = model_figures(parameters, folder)
    for vin in INPUTS:
        print(f"loop_agreement: {vin:g} V, model {modelled[vin]['ring_khz']:.3f} kHz and LF {modelled[vin]['lf_v']:.4f} V, "
              f"transistors {transistors[vin]['ring_khz']:.3f} kHz and LF {transistors[vin]['lf_v']:.4f} V over the "
              f"settled part from {transistors[vin]['settled_from_us']:.1f} us", flush=True)
    return errors(modelled, transistors)


def report(frequency, lf):
    print(f"freq_error_pct = {frequency:.4f}")
    print(f"lf_error_pct = {lf:.4f}")


def bench():
    """The loop_agreement command bench of signoff: block runs, the model, and the channel at both input ends."""
    folder, corner, header, netlist, (vdd, temperature) = loop_model.signoff_bench(("vdd", "temp"))
    parameters = loop_model.block_runs(corner, folder / "blocks", netlist, header, vdd=vdd, temperature=temperature)
    transistors = {}
    for vin in INPUTS:
        print(f"loop_agreement: channel in the loop mode at {corner}, {vin:g} V, kit's PSP build", flush=True)
        run = spice.run(DECK, corner, folder / f"channel_{vin:g}", "kit", {"vin": vin}, ["loop_agreement.txt"],
                        RUN_CPU_MINUTES * 60, cells=netlist, given=header)
        transistors[vin] = transistor_figures(run.folder, vdd)
    report(*compare(parameters, transistors, folder / "model"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model's loop mode against the channel on transistors.")
    parser.add_argument("mode", choices=("bench",), help="bench: signoff's loop_agreement bench")
    parser.parse_args(argv)
    try:
        bench()
    except loop.NoFigure as reason:
        print(f"loop_agreement: no figure, because {reason}")
        return 0
    except (AgreementError, loop.LoopError, loop_model.LoopModelError, model.ModelError, spice.SpiceError,
            counts.WaveformError, OSError) as error:
        print(f"error: loop_agreement: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
