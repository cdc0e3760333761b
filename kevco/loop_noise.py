"""Loop-mode noise at SUM."""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

from . import loop, model, spice

DECK = spice.ROOT / "benches/loop_noise.sp"
OUT = spice.ROOT / "build/loop_noise"
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_bcs", "ff_hot_wcs")
INPUTS = (0.1, 0.25, 0.4)
BAND_HZ = model.BAND_HZ
DAC_FRACTION = loop.DAC_FRACTION
CPU_MINUTES = 5
LARGEST = 5
OPAMPS = ("xamp", "xdac.xamp")
BLOCK_FLOOR = 1e-4
NUMBER = model.NUMBER

# Agreement that the checks allow
DENSITY_TOLERANCE = 0.05
GAIN_TOLERANCE = 0.01
TOTAL_TOLERANCE = 0.01
COPY_RANGE = (0.05e-6, 1.0e-6)
DAC_RANGE = (0.5e-6, 3.0e-6)

DEVICE_LINE = re.compile(rf"^onoise_total_(.+?) = ({NUMBER})\s*$")
TOTAL_LINE = re.compile(rf"^onoise_total = ({NUMBER})\s*$")


class LoopNoiseError(model.ModelError):
    """The deck's log cannot give the loop mode's noise."""


@dataclasses.dataclass
class State:
    """The noise at SUM with SD held at one level, in A rms, A/rtHz and A^2 a device."""

    band_rms: float
    density: tuple
    gain: float
    devices: dict


@dataclasses.dataclass
class Estimate:
    """The loop mode's noise at SUM at one corner and input, an estimate from .noise runs."""

    corner: str
    vin: float
    vdd: float
    copy: float
    dac: float
    slope: float
    duty: float
    input_power: float
    dac_power: float
    white: float
    flicker_k: float
    input_fit: tuple
    dac_fit: tuple
    devices: dict

    @property
    def sum_power(self):
        return self.input_power + self.duty ** 2 * self.dac_power

    @property
    def white_density(self):
        return math.sqrt(self.white)

    def referred(self, power):
        """An in-band power at SUM as an rms voltage at the input."""
        return math.sqrt(power) / self.slope

    def shares(self, count=LARGEST):
        return largest(self.devices, count)

    def blocks(self):
        grouped = {}
        for device, power in self.devices.items():
            grouped[block_of(device)] = grouped.get(block_of(device), 0.0) + power
        return largest(grouped, len(grouped))

    def describe(self):
        lines = [
            f"loop_noise: {self.corner}, {self.vin:g} V, estimate from .noise with SUM held, from {BAND_HZ[0]:g} Hz "
            f"to {BAND_HZ[1]:g} Hz: input path {math.sqrt(self.input_power) * 1e12:.2f} pA rms at SUM "
            f"({self.referred(self.input_power) * 1e6:.2f} uV at the input), DAC path "
            f"{math.sqrt(self.dac_power) * 1e12:.2f} pA rms at SUM with SD high, "
            f"{self.duty * math.sqrt(self.dac_power) * 1e12:.2f} pA at the mean duty {self.duty:.4f} "
            f"({self.referred(self.duty ** 2 * self.dac_power) * 1e6:.2f} uV)",
            f"loop_noise: {self.corner}, {self.vin:g} V, estimate: sum {math.sqrt(self.sum_power) * 1e12:.2f} pA rms "
            f"at SUM, {self.referred(self.sum_power) * 1e6:.2f} uV rms at the input through "
            f"d(I_in / 4)/dVIN = {self.slope * 1e6:.4f} uA/V, S_w = ({self.white_density * 1e12:.4f} pA/rtHz)^2, "
            f"K = {self.flicker_k:.4g} A^2",
        ]
        opamps = sum(power for block, power in self.blocks() if block in OPAMPS)
        lines.append(f"loop_noise: {self.corner}, {self.vin:g} V, estimate: the two op-amps alone "
                     f"{self.referred(opamps) * 1e6:.2f} uV rms at the input")
        for name, (white, flicker) in (("input path", self.input_fit), ("DAC path with SD high", self.dac_fit)):
            lines.append(f"loop_noise: {self.corner}, {self.vin:g} V, estimate: {name} S_w = "
                         f"({math.sqrt(white) * 1e12:.4f} pA/rtHz)^2, K = {flicker:.4g} A^2")
        total = sum(self.devices.values())
        for device, power in self.shares():
            lines.append(f"loop_noise: {self.corner}, {self.vin:g} V, estimate: device {device} "
                         f"{100 * power / total:.2f}%, {self.referred(power) * 1e6:.2f} uV")
        for block, power in self.blocks():
            if power < BLOCK_FLOOR * total:
                continue
            lines.append(f"loop_noise: {self.corner}, {self.vin:g} V, estimate: block {block} "
                         f"{100 * power / total:.2f}%, {self.referred(power) * 1e6:.2f} uV")
        return "\n".join(lines)


def device_of(element):
    """The device that an element of ngspice's flattened netlist belongs to.

    A kit device is a subcircuit whose one inner element carries the noise, so
    n.xdac.xsteer.xm3.nsg13_lv_pmos belongs to xdac.xsteer.xm3, and rsensor to itself."""
    parts = element.split(".")
    return ".".join(parts[1:-1]) if len(parts) > 2 else element


def block_of(device):
    parts = device.split(".")
    return ".".join(parts[:-1]) if len(parts) > 1 else "top"


def device_powers(lines):
    """{device: in-band power at SUM in A^2} from the lines of ngspice's integrated noise plot.

    ngspice prints each element's total and then its sources as 'onoise_total_ELEMENT_SOURCE'.
    The totals of the kit's OSDI MOS devices came out wrong, so each device's power is summed
    from its sources, and the sum must give the run's onoise_total."""
    rows, total = [], None
    for line in lines:
        if match := TOTAL_LINE.match(line):
            total = float(match[1])
        elif match := DEVICE_LINE.match(line):
            rows.append((match[1], float(match[2])))
    if total is None or not rows:
        raise LoopNoiseError("the device table holds no onoise_total or no device")
    names = {name for name, _ in rows}
    powers = {}
    for name, value in rows:
        owners = [other for other in names if name != other and name.startswith(other + "_")]
        if not owners:
            continue
        device = device_of(max(owners, key=len))
        powers[device] = powers.get(device, 0.0) + value ** 2
    if not powers:
        raise LoopNoiseError("the device table names no noise source of any device")
    summed = sum(powers.values())
    if abs(math.sqrt(summed) / total - 1) > TOTAL_TOLERANCE:
        raise LoopNoiseError(f"the devices' sources sum to {math.sqrt(summed):g} A rms against an onoise_total of {total:g}")
    return powers


def largest(values, count=LARGEST):
    """The count largest (name, value) pairs, largest first."""
    return sorted(values.items(), key=lambda item: item[1], reverse=True)[:count]


def read_log(text):
    """(supply, {input: balance}, {(input, level): State}) from a loop_noise log."""
    lines = text.splitlines()
    band = model.tagged(text, "loop_noise_band", 2)
    if band != [list(BAND_HZ)]:
        raise LoopNoiseError(f"the log gives the band {band}, not one line of {BAND_HZ[0]:g} to {BAND_HZ[1]:g} Hz")
    supplies = model.tagged(text, "loop_noise_supply", 1)
    if len(supplies) != 1:
        raise LoopNoiseError(f"the log gives {len(supplies)} supply lines, not one")
    balances = {}
    for vin, copy, dac, slope, sd_high, sd_low in model.tagged(text, "loop_noise_balance", 6):
        if round(vin, 6) in balances:
            raise LoopNoiseError(f"the balance at {vin:g} V is given twice")
        balances[round(vin, 6)] = {"copy": copy, "dac": dac, "slope": slope, "sd_high": sd_high, "sd_low": sd_low}
    states = {}
    for vin, level, band_rms, low, high, gain in model.tagged(text, "loop_noise_state", 6):
        key = (round(vin, 6), int(level))
        if key in states or level not in (0, 1):
            raise LoopNoiseError(f"the state at {vin:g} V with SD {level:g} is given twice or is not 0 or 1")
        states[key] = State(band_rms, (low, high), gain, device_powers(device_table(lines, vin, int(level))))
    return supplies[0][0], balances, states


def device_table(lines, vin, level):
    """The lines between loop_noise_devices and loop_noise_devices_end of one state."""
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) == 3 and words[0] in ("loop_noise_devices", "loop_noise_devices_end"):
            try:
                here = (round(float(words[1]), 6), int(words[2]))
            except ValueError:
                raise LoopNoiseError(f"unreadable line: {line.strip()!r}") from None
            if here != (round(vin, 6), level):
                continue
            if words[0] == "loop_noise_devices":
                start = index
            elif start is not None:
                end = index
                break
    if start is None or end is None:
        raise LoopNoiseError(f"no whole device table at {vin:g} V with SD {level}")
    return lines[start + 1:end]


def estimate(corner, vin, vdd, balance, high, low):
    """The loop mode's noise at SUM from the runs with SD held high and low at one input.

    With SD low the DAC's copy flows to the dump, so that run holds the input path alone, and
    the DAC path is the difference of the two. The loop passes the DAC's mean current d I_d,
    so the DAC path's noise reaches SUM scaled by the density d, and its power by d squared."""
    duty = vin / (DAC_FRACTION * vdd)
    copy, dac, slope = balance["copy"], balance["dac"], balance["slope"]
    if not COPY_RANGE[0] < copy < COPY_RANGE[1] or not DAC_RANGE[0] < dac < DAC_RANGE[1]:
        raise LoopNoiseError(f"{corner}, {vin:g} V: I_in / 4 of {copy:g} A or I_d of {dac:g} A is out of range, no figure")
    if abs(copy / dac / duty - 1) > DENSITY_TOLERANCE:
        raise LoopNoiseError(f"{corner}, {vin:g} V: the balance gives a density of {copy / dac:.4f} against "
                             f"VIN / (0.75 VDD) = {duty:.4f}, no figure")
    if not 0 < slope or abs(slope * vin / copy - 1) > 2 * DENSITY_TOLERANCE:
        raise LoopNoiseError(f"{corner}, {vin:g} V: d(I_in / 4)/dVIN of {slope:g} A/V does not follow I_in / 4 of {copy:g} A")
    for level, state in (("high", high), ("low", low)):
        if abs(state.gain / slope - 1) > GAIN_TOLERANCE:
            raise LoopNoiseError(f"{corner}, {vin:g} V: the .noise gain with SD {level} of {state.gain:g} A/V misses "
                                 f"the balance's {slope:g} A/V")

    # Split the paths
    input_power = low.band_rms ** 2
    dac_power = high.band_rms ** 2 - input_power
    densities = [(at_high ** 2 - at_low ** 2) for at_high, at_low in zip(high.density, low.density)]
    if dac_power <= 0 or min(densities) <= 0:
        raise LoopNoiseError(f"{corner}, {vin:g} V: SUM is no noisier with SD high than low, so the DAC path is lost")

    # Fit each path and the sum at the mean duty
    input_fit = model.flicker_fit(low.density, low.band_rms)
    dac_fit = model.flicker_fit(tuple(math.sqrt(value) for value in densities), math.sqrt(dac_power))
    summed = tuple(math.sqrt(at_low ** 2 + duty ** 2 * value) for at_low, value in zip(low.density, densities))
    white, flicker = model.flicker_fit(summed, math.sqrt(input_power + duty ** 2 * dac_power))

    # Weigh each device's share the same way
    devices = {}
    for name in set(high.devices) | set(low.devices):
        at_low = low.devices.get(name, 0.0)
        devices[name] = at_low + duty ** 2 * (high.devices.get(name, 0.0) - at_low)
    return Estimate(corner, vin, vdd, copy, dac, slope, duty, input_power, dac_power, white, flicker,
                    input_fit, dac_fit, devices)


def estimates(corner, text, inputs=INPUTS):
    """An Estimate at each input from the text of a loop_noise log at corner."""
    vdd, balances, states = read_log(text)
    found = []
    for vin in inputs:
        key = round(vin, 6)
        if key not in balances or (key, 1) not in states or (key, 0) not in states:
            raise LoopNoiseError(f"the log gives no balance or no state with SD high and low at {vin:g} V")
        found.append(estimate(corner, vin, vdd, balances[key], states[(key, 1)], states[(key, 0)]))
    return found


def source(found, vin):
    """(S_w in A^2/Hz, K in A^2) of the model's current-noise source at SUM at vin.

    Both are interpolated linearly between the inputs that were run, and no input outside them
    is given."""
    ordered = sorted(found, key=lambda item: item.vin)
    if not ordered or not ordered[0].vin <= vin <= ordered[-1].vin:
        raise LoopNoiseError(f"no loop-mode noise estimate covers {vin:g} V")
    for below, above in zip(ordered, ordered[1:] + ordered[-1:]):
        if below.vin <= vin <= above.vin:
            weight = 0.0 if above.vin == below.vin else (vin - below.vin) / (above.vin - below.vin)
            return ((1 - weight) * below.white + weight * above.white,
                    (1 - weight) * below.flicker_k + weight * above.flicker_k)
    raise LoopNoiseError(f"no loop-mode noise estimate covers {vin:g} V")


def block_runs(corner, folder, cells=spice.DRAWN, given=None, model_build="kit", inputs=INPUTS):
    """Run the deck at corner and give an Estimate at each input.

    given is the text of signoff's header, and cells the netlists read ahead of the deck."""
    folder = Path(folder)
    print(f"loop_noise: block runs at {corner} in {folder}", flush=True)
    init = [f"set inputs = ( {' '.join(f'{vin:g}' for vin in inputs)} )",
            f"set band_low = {BAND_HZ[0]:g}", f"set band_high = {BAND_HZ[1]:g}"]
    run = spice.run(DECK, corner, folder, model_build, None, (), CPU_MINUTES * 60, init=init, cells=cells, given=given)
    found = estimates(corner, run.log, inputs)
    for item in found:
        print(item.describe(), flush=True)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Estimate the loop mode's noise at SUM from .noise runs of its two paths.")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="corner to run, in order (default all five)")
    parser.add_argument("--schematic", action="store_true", help="run the schematics, not the extracted blocks")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    cells = () if args.schematic else spice.DRAWN
    try:
        for corner in args.corner or CORNERS:
            block_runs(corner, args.out / corner, cells)
    except (model.ModelError, spice.SpiceError) as error:
        print(f"loop_noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
