"""Loop mode of the real-number model."""

import argparse
import dataclasses
import json
import re
import sys
from pathlib import Path

import numpy as np

from . import counts, dynamics, loop, model, spice

ROOT = spice.ROOT
BALANCE = ROOT / "benches/loop_balance.sp"
GM_TABLE = ROOT / "benches/gm_table.sp"
CHARGE = ROOT / "benches/dac_charge.sp"
LOOP_CIRCUIT = ROOT / "circuits/kevco_loop.spice"
OUT = ROOT / "build/loop_model"

INPUTS = (0.1, 0.25, 0.4)
SETTLING_CLOCKS = loop.SETTLE_CLOCKS
COUNTED_WINDOWS = 16
SUM_FRACTION = 0.6
RING_POINTS = 7
RING_PERIODS = 2
RING_SPAN = (0.5, 1.3)
PASSIVE_HZ = 1e3
LEAST_GM_POINTS = 50
CHARGE_FIT_SHARE = 0.01
BLOCK_CPU_MINUTES = 10
MODEL_CPU_SECONDS = 300
NUMBER = model.NUMBER

# kevco_loop's C1, Rs and Cs, and the ports of each that the passives deck drives
PASSIVES = {"c1": (r"XC1[AB]", {"SUM": "C1_SUM", "LF": "C1_LF"}),
            "rs": (r"XRS_\d+", {"LF": "RS_LF", "LFS": "RS_LFS"}),
            "cs": (r"XCS", {"LFS": "CS_LFS"})}
PASSIVE_RANGES = {"c1": (2e-12, 40e-12), "rs": (100e3, 5e6), "cs": (0.2e-12, 5e-12)}


class LoopModelError(ValueError):
    """A block run or a model run that cannot give the loop mode's figures."""


@dataclasses.dataclass
class LoopParameters:
    """The loop mode's parameters at one corner, in A, A/V, F, ohm, C and Hz."""

    corner: str
    vdd: float
    temperature: float
    inputs: list
    copy: list
    dac: list
    gm: list
    ring: list
    c1: float
    rs: float
    cs: float
    rise_charge: float
    fall_charge: float
    one_charge: float
    sum_white_density: float = 0.0
    sum_flicker_k: float = 0.0

    def copy_current(self, vin):
        return float(np.polyval(fitted(self.inputs, self.copy)[::-1], vin))

    def dac_current(self, vin):
        return float(np.polyval(fitted(self.inputs, self.dac)[::-1], vin))

    def balance(self, vin):
        """(control current, K_ring in Hz/A, LFS, G_m in A/V) where the ring runs at the balance density."""
        target = dynamics.balance_frequency(vin, self.vdd)
        currents, frequencies = np.array(self.ring).T
        current = float(np.interp(target, frequencies, currents))
        k_ring = slope_at(currents, frequencies, current)
        gates, sunk = np.array(self.gm).T
        lfs = float(np.interp(current, sunk, gates))
        return current, k_ring, lfs, slope_at(gates, sunk, lfs)

    def defines(self, folder, seed=1):
        """The model bench's parameters, with the two tables written into folder."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        tables = {"GM_TABLE": (folder / "gm_table.txt", self.gm), "RING_TABLE": (folder / "ring_table.txt", self.ring)}
        for path, rows in tables.values():
            path.write_text("".join(f"{x:.9e} {y:.9e}\n" for x, y in rows))
        copy, dac = fitted(self.inputs, self.copy), fitted(self.inputs, self.dac)
        found = {"SEED": seed, "C1": self.c1, "RS": self.rs, "CS": self.cs, "SUM_LEVEL": SUM_FRACTION * self.vdd,
                 "RISE_CHARGE": self.rise_charge, "FALL_CHARGE": self.fall_charge,
                 "SUM_WHITE_DENSITY": self.sum_white_density, "SUM_FLICKER_K": self.sum_flicker_k}
        found |= {f"COPY{power}": value for power, value in enumerate(copy)}
        found |= {f"DAC{power}": value for power, value in enumerate(dac)}
        found |= {name: str(path) for name, (path, _) in tables.items()}
        return found

    def save(self, path):
        Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            found = json.loads(Path(path).read_text())
            return cls(**found)
        except (OSError, ValueError, TypeError) as error:
            raise LoopModelError(f"{path} holds no loop parameters: {error}") from None


def fitted(inputs, values):
    """Coefficients, lowest power first, of the cubic through the points."""
    return [float(value) for value in np.polyfit(inputs, values, 3)[::-1]]


def slope_at(xs, ys, x):
    """The slope of the table's segment that holds x."""
    index = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    return float((ys[index + 1] - ys[index]) / (xs[index + 1] - xs[index]))


# Block-run logs

def tagged(text, tag, width):
    try:
        return model.tagged(text, tag, width)
    except model.ModelError as error:
        raise LoopModelError(str(error)) from None


def refused(text, bench):
    found = re.search(rf"(?m)^{bench}: (.*), no figure\s*$", text)
    if found:
        raise LoopModelError(f"{bench} found {found[1]}")


def balance_currents(text, temperature):
    """(inputs, I_in / 4, I_d) at temperature from a balance log, taken on the line between its 0 C and 70 C points."""
    try:
        loop.refuse(text, "loop_balance")
        points = loop.balance_points(text)
    except loop.LoopError as error:
        raise LoopModelError(f"loop_balance: {error}") from None
    low, high = loop.BALANCE_TEMPS
    if not low <= temperature <= high:
        raise LoopModelError(f"the balance runs at {low:g} C and {high:g} C, which do not hold {temperature:g} C")
    share = (temperature - low) / (high - low)
    cold, hot = (np.array(points[end])[:, :3] for end in (low, high))
    rows = cold + share * (hot - cold)
    inputs, dac, copy = rows[:, 0], rows[:, 1], rows[:, 2]
    if not (np.all(dac > 0.2e-6) and np.all(dac < 5e-6) and np.all(copy > 0) and np.all(copy < dac)):
        raise LoopModelError("the balance gives an I_d or I_in / 4 that cannot balance")
    return [float(value) for value in inputs], [float(value) for value in copy], [float(value) for value in dac]


def gm_curve(text, least=LEAST_GM_POINTS):
    """[(LFS, sunk current)] from a gm_table log, LFS rising."""
    refused(text, "gm_table")
    rows = tagged(text, "gm_point", 2)
    if len(rows) < least:
        raise LoopModelError(f"the gm table gives {len(rows)} points, fewer than {least}")
    gates, currents = np.array(rows).T
    if np.any(np.diff(gates) <= 0):
        raise LoopModelError("the gm table's LFS does not rise")
    if np.any(np.diff(currents) < 0):
        raise LoopModelError("kevco_gm's current falls as LFS rises")
    return [[float(gate), float(current)] for gate, current in rows]


def ring_currents(gm, vdd, low=min(INPUTS), high=max(INPUTS), points=RING_POINTS):
    """Currents that cover the loop's swing: the balance at both input ends, guessed with
    1.25e11 Hz/A, and the current at LF's start from 0.6 VDD."""
    gates, sunk = np.array(gm).T
    start = float(np.interp(SUM_FRACTION * vdd, gates, sunk))
    ends = [dynamics.balance_frequency(vin, vdd) / dynamics.GUESS_SENSITIVITY for vin in (low, high)] + [start]
    return list(np.linspace(RING_SPAN[0] * min(ends), RING_SPAN[1] * max(ends), points))


def passive_deck(circuit_text):
    """A deck that measures C1, Rs and Cs with kevco_loop's own device lines, each at 0.6 VDD."""
    lines = ["* KEVCO loop passives at the corner", ""]
    for name, (pattern, ports) in PASSIVES.items():
        devices = [line for line in circuit_text.splitlines() if re.match(rf"{pattern}\s", line)]
        if not devices:
            raise LoopModelError(f"kevco_loop holds no {pattern} for {name}")
        driven, *held = ports.values()
        lines.append(f"* {name}, driven at {driven}")
        lines.append(f"V{name} {driven} 0 dc {{{SUM_FRACTION} * vdd}} ac 1")
        lines += [f"V{name}_held {node} 0 dc {{{SUM_FRACTION} * vdd}}" for node in held]
        for device in devices:
            words = device.split("$")[0].split()
            renamed = [ports.get(word, "0" if word == "VSS" else f"{name}_{word}") for word in words[1:]]
            model_at = next(index for index, word in enumerate(words) if word in ("cap_cmim", "rppd"))
            lines.append(" ".join([words[0], *renamed[:model_at - 1], *words[model_at:]]))
        lines.append("")
    omega = f"(2 * pi * {PASSIVE_HZ:g})"
    lines += [".control", "set num_threads=1", f"ac lin 1 {PASSIVE_HZ:g} {PASSIVE_HZ:g}",
              f"let c1 = imag(i(vc1_held)) / {omega}", "let rs = real(1 / i(vrs_held))",
              f"let cs = -imag(i(vcs)) / {omega}",
              'echo "loop_passive $&c1 $&rs $&cs"', ".endc", "", ".end", ""]
    return "\n".join(lines)


def passives(text):
    """{c1, rs, cs} from a passives log."""
    rows = tagged(text, "loop_passive", 3)
    if len(rows) != 1:
        raise LoopModelError(f"the passives run gives {len(rows)} lines loop_passive, not one")
    found = dict(zip(("c1", "rs", "cs"), rows[0]))
    for name, (least, most) in PASSIVE_RANGES.items():
        if not least < found[name] < most:
            raise LoopModelError(f"{name} of {found[name]:g} is out of range")
    return found


def steering_charges(text):
    """(charge of a one, charge of a zero, extra charge at a rise and at a fall of SD), in C, from a dac_charge log.

    Each bit's charge into SUM is fitted as that of its level and of the edge that starts it,
    which isolated and paired ones tell apart."""
    refused(text, "dac_charge")
    rows = tagged(text, "dac_charge_bit", 3)
    if [row[0] for row in rows] != list(range(len(rows))) or any(row[1] not in (0, 1) for row in rows):
        raise LoopModelError("the dac_charge bits are not numbered from 0 or not 0 or 1")
    levels = [int(row[1]) for row in rows]
    lacking = "the dac_charge pattern lacks isolated or paired ones, so the edges' charge is not known"
    if len({(before, level) for before, level in zip(levels, levels[1:])}) < 4:
        raise LoopModelError(lacking)
    try:
        one, zero, rise, fall, worst = loop.edge_charges(levels, [row[2] for row in rows])
    except loop.LoopError:
        raise LoopModelError(lacking) from None
    if not 0.1e-12 < one < 5e-12:
        raise LoopModelError(f"a one carries {one:g} C, out of range")
    if worst > CHARGE_FIT_SHARE * one:
        raise LoopModelError(f"a bit's charge misses its level and edge by {worst:g} C, so it depends on more than the bit before")
    return one, zero, rise, fall


# Block runs

def block_runs(corner, folder, cells=None, given=None, build="kit", vdd=None, temperature=None):
    """Run the loop's block runs at corner in folder and return its LoopParameters.

    given is the text of signoff's header, whose supply and temperature vdd and temperature
    then give, and cells the netlists read ahead of the decks."""
    cells = spice.DRAWN if cells is None else cells
    folder = Path(folder)
    point = spice.corner(corner)
    vdd = point["vdd"] if vdd is None else vdd
    temperature = point["temp"] if temperature is None else temperature
    seconds = BLOCK_CPU_MINUTES * 60
    print(f"loop_model: block runs at {corner} ({vdd:g} V, {temperature:g} C) in {folder}", flush=True)

    # Read I_in / 4 and I_d from the balance
    ran = spice.run(BALANCE, corner, folder / "balance", build, None, (), seconds, cells=cells, given=given)
    inputs, copy, dac = balance_currents(ran.log, temperature)

    # Read kevco_gm's curve, then time the ring across the loop's swing
    ran = spice.run(GM_TABLE, corner, folder / "gm", build, None, (), seconds, cells=cells, given=given)
    gm = gm_curve(ran.log)
    currents = ring_currents(gm, vdd)
    try:
        points = dynamics.core_run(corner, folder / "ring", currents, RING_PERIODS, build, cells, given)
    except dynamics.DynamicsError as error:
        raise LoopModelError(f"core_current: {error}") from None
    ring = [[float(current), float(points[current])] for current in sorted(points)]
    if np.any(np.diff(np.array(ring)[:, 1]) <= 0):
        raise LoopModelError("the ring's frequency does not rise with its current")

    # Measure C1, Rs and Cs from kevco_loop's own lines
    deck = folder / "passives" / "loop_passives.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(passive_deck(LOOP_CIRCUIT.read_text()))
    ran = spice.run(deck, corner, deck.parent, build, None, (), seconds, given=given)
    found = passives(ran.log)

    # Fit the steering's charge
    ran = spice.run(CHARGE, corner, folder / "charge", build, None, (), seconds, cells=cells, given=given)
    one, _, rise, fall = steering_charges(ran.log)

    parameters = LoopParameters(corner, vdd, temperature, inputs, copy, dac, gm, ring, found["c1"], found["rs"],
                                found["cs"], rise, fall, one)
    parameters.save(folder / "loop_parameters.json")
    return parameters


def describe(parameters):
    lines = [f"loop_model: {parameters.corner}, C1 {parameters.c1 * 1e12:.4f} pF, Rs {parameters.rs / 1e3:.2f} kohm, "
             f"Cs {parameters.cs * 1e12:.4f} pF, steering charge {parameters.rise_charge * 1e15:+.3f} fC at a rise and "
             f"{parameters.fall_charge * 1e15:+.3f} fC at a fall of SD, a one {parameters.one_charge * 1e12:.5f} pC"]
    for vin in INPUTS:
        current, k_ring, lfs, gm = parameters.balance(vin)
        lines.append(f"loop_model: {vin:g} V, I_in / 4 {parameters.copy_current(vin) * 1e6:.5f} uA, "
                     f"I_d {parameters.dac_current(vin) * 1e6:.5f} uA, balance at {current * 1e6:.4f} uA and "
                     f"LFS {lfs:.4f} V, K_ring {k_ring * 1e-9:.2f} kHz/uA, G_m {gm * 1e6:.3f} uS")
    return "\n".join(lines)


# Model runs

@dataclasses.dataclass
class Result:
    """A model run: after the settling span the mean ring frequency and the fastest period's, in Hz, the mean LF
    in V and the window counts, and the fastest period's frequency from RUN, in Hz."""

    frequency: float
    fastest: float
    fastest_from_run: float
    lf: float
    counts: list


def compile_loop(parameters, folder, seed=1):
    """The model bench compiled for the loop mode, with the open mode's ring noise off."""
    folder = Path(folder)
    defines = model.Parameters(parameters.corner, (0.0, 0.0, 0.0, 0.0), 0.5, 0.6, 0.0, 5e-6, 0.0).defines(seed, False)
    defines |= parameters.defines(folder, seed)
    try:
        return model.compile_bench(model.TOP, defines, folder, model.SOURCES)
    except model.ModelError as error:
        raise LoopModelError(str(error)) from None


def run_bench(parameters, folder, arguments, seed=1, cpu_seconds=MODEL_CPU_SECONDS):
    """The log of a model bench run in the loop mode with the given arguments."""
    folder = Path(folder)
    binary = compile_loop(parameters, folder, seed)
    try:
        return model.run_bench(binary, [*arguments, "+mode=1"], folder, folder / "model.log", cpu_seconds, "model")
    except model.ModelError as error:
        raise LoopModelError(str(error)) from None


def simulate(parameters, folder, vin, windows=COUNTED_WINDOWS, seed=1, cpu_seconds=MODEL_CPU_SECONDS, window=0):
    """The Result of a run of the model bench in the loop mode, timed from the model's own FM edges."""
    folder = Path(folder)
    record = folder / "counts.txt"
    # The counter counts nothing over the loop's settling span after RUN
    clocks = SETTLING_CLOCKS + counts.window_clocks(window) * windows + 2
    arguments = [f"+clocks={clocks}", f"+middle={float(vin)!r}", f"+counts={record}", "+no_sd", f"+settle={SETTLING_CLOCKS}",
                 f"+window={window}"]
    text = run_bench(parameters, folder, arguments, seed, cpu_seconds)
    try:
        frequency = model.fm_periods(text, folder / "model.log")
    except model.ModelError as error:
        raise LoopModelError(str(error)) from None
    lf, fastest = tagged(text, "model_lf_mean", 2), tagged(text, "model_fastest_ring", 2)
    if len(lf) != 1 or len(fastest) != 1:
        raise LoopModelError(f"{folder / 'model.log'} gives {len(lf)} lines model_lf_mean and {len(fastest)} lines "
                             f"model_fastest_ring, not one of each")
    window_counts = [int(line) for line in record.read_text().split()]
    if len(window_counts) != windows:
        raise LoopModelError(f"{record} holds {len(window_counts)} counts, not the {windows} windows after the settling span")
    return Result(frequency, fastest[0][0], fastest[0][1], lf[0][0], window_counts)


def run_corner(corner, windows=COUNTED_WINDOWS, folder=None, parameters=None):
    folder = Path(folder or OUT / corner)
    if parameters is None:
        parameters = block_runs(corner, folder / "blocks")
    print(describe(parameters), flush=True)
    results = {}
    for vin in INPUTS:
        found = simulate(parameters, folder / f"model_{vin:g}", vin, windows)
        expected = loop.expected_count(vin, parameters.vdd)
        worst = max(abs(count - expected) for count in found.counts)
        results[vin] = found
        print(f"loop_model: {corner}, {vin:g} V, ring {found.frequency / 1e3:.4f} kHz against "
              f"{dynamics.balance_frequency(vin, parameters.vdd) / 1e3:.4f} kHz at the balance, fastest period "
              f"{found.fastest / 1e3:.1f} kHz ({found.fastest_from_run / 1e3:.1f} kHz from RUN), mean LF {found.lf:.4f} V, counts {' '.join(map(str, found.counts))} "
              f"against {expected:.3f}, worst {worst:.3f} off", flush=True)
    return parameters, results


def signoff_bench(names):
    """signoff's folder, corner, header and netlist for a command bench, and the named parameters' values."""
    folder, corner, header, netlist = model.signoff_block_runs()
    try:
        values = [dynamics.parameter(name) for name in names]
    except dynamics.DynamicsError as error:
        raise LoopModelError(str(error)) from None
    return folder, corner, header, netlist, values


def bench():
    """The loop_model command bench of signoff, at its corner and input."""
    folder, corner, header, netlist, (vin, vdd, temperature) = signoff_bench(("vin", "vdd", "temp"))
    parameters = block_runs(corner, folder / "blocks", netlist, header, vdd=vdd, temperature=temperature)
    print(describe(parameters), flush=True)
    found = simulate(parameters, folder / "model", vin)
    expected = loop.expected_count(vin, vdd)
    print(f"loop_model: counts {' '.join(map(str, found.counts))} against {expected:.3f}", flush=True)
    print(f"model_count_error_counts = {max(abs(count - expected) for count in found.counts):.4f}")
    print(f"model_ring_error_pct = {(found.frequency / dynamics.balance_frequency(vin, vdd) - 1) * 100:.4f}")
    print(f"model_lf_v = {found.lf:.5f}")
    print(f"model_fastest_khz = {found.fastest_from_run / 1e3:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block runs and runs of the model's loop mode at a corner.")
    parser.add_argument("mode", nargs="?", choices=("run", "bench"), default="run",
                        help="run: block runs and the model at 0.1, 0.25 and 0.4 V; bench: signoff's command bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--windows", type=int, default=COUNTED_WINDOWS, help="counted windows after the settling span")
    parser.add_argument("--parameters", type=Path, help="loop parameters saved by an earlier block run")
    parser.add_argument("--out", type=Path, help="run folder (default build/loop_model/CORNER)")
    args = parser.parse_args(argv)
    try:
        if args.mode == "bench":
            bench()
        else:
            given = LoopParameters.load(args.parameters) if args.parameters else None
            run_corner(args.corner, args.windows, args.out, given)
    except (LoopModelError, model.ModelError, spice.SpiceError, OSError) as error:
        print(f"error: loop_model: {error}", file=sys.stderr)
        print("loop_model: no figure", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
