"""Loop-mode dynamics bench."""

import argparse
import dataclasses
import math
import os
import re
import sys

import numpy as np

from . import model, spice

CORE = spice.ROOT / "benches/core_current.sp"
RESPONSE = spice.ROOT / "benches/loop_response.sp"
MIRROR = spice.ROOT / "benches/core_input.sp"

CLOCK_SECONDS = 1e-6
FULL_SCALE = 0.75
GUESS_SENSITIVITY = 1.25e11
LOCATE_PERIODS = 1
SLOPE_PERIODS = 2
SLOPE_SPREAD = 0.04
STEP_CLOCKS = 4096
SETTLED = 0.01
TAIL = 1e-3
SENSOR_POLE_SECONDS = 1e6 * 20e-12
CORE_CPU_MINUTES = 5
RESPONSE_CPU_MINUTES = 5
MIRROR_CPU_MINUTES = 2
NUMBER = model.NUMBER


class DynamicsError(ValueError):
    """A block run or a transfer that cannot give the loop's figures."""


@dataclasses.dataclass
class Response:
    """The loop block's figures at the balance: G_m in A/V, I_d and I_in / 4 in A, and Z(f) in V/A."""

    transconductance: float
    dac_current: float
    copy_current: float
    lfs_balance: float
    lfs_rest: float
    frequencies: np.ndarray
    impedance: np.ndarray


@dataclasses.dataclass
class Mirror:
    """The held core's PB and NB against a current drawn from IIN at the balance, in V/A."""

    frequencies: np.ndarray
    source: np.ndarray
    sink: np.ndarray


def balance_density(vin, vdd):
    return vin / (FULL_SCALE * vdd)


def balance_frequency(vin, vdd, clock=CLOCK_SECONDS):
    """The ring's frequency at the loop's balance, in Hz."""
    return balance_density(vin, vdd) / (2 * clock)


def parameter(name, environment=None):
    """The value that signoff gives a command bench's parameter name in SIGNOFF_NAME."""
    key = f"SIGNOFF_{name.upper()}"
    text = (os.environ if environment is None else environment).get(key, "")
    if not re.fullmatch(NUMBER, text.strip()):
        raise DynamicsError(f"{key} is {text!r}, not a number; run this bench with --at {name}=VALUE")
    return float(text)


# Block-run logs

def lines_of(text, tag, width):
    try:
        return model.tagged(text, tag, width)
    except model.ModelError as error:
        raise DynamicsError(str(error)) from None


def core_points(text, periods):
    """{current: frequency} from a core_current log, each timed over at least periods ring periods."""
    stalled = [line.split()[1] for line in text.splitlines() if line.startswith("core_stalled")]
    if stalled:
        raise DynamicsError(f"the ring gives fewer than {periods} periods at {', '.join(stalled)} A")
    points = {}
    for current, frequency, timed in lines_of(text, "core_point", 3):
        if timed < periods:
            raise DynamicsError(f"the ring was timed over {timed:g} periods at {current:g} A, fewer than {periods}")
        if not (0 < current < 1e-5 and 0 < frequency < 1e6):
            raise DynamicsError(f"core_point {current:g} A, {frequency:g} Hz is out of range")
        if current in points:
            raise DynamicsError(f"core_point {current:g} A is given twice")
        points[current] = frequency
    if not points:
        raise DynamicsError("the core run gives no core_point line")
    return points


def sensitivity(points, frequency):
    """(K_ring in Hz/A, balance current in A) from the line through the points, at frequency."""
    if len(points) < 2:
        raise DynamicsError(f"{len(points)} core points give no slope")
    currents = np.array(sorted(points))
    frequencies = np.array([points[current] for current in currents])
    slope, offset = np.polyfit(currents, frequencies, 1)
    if not slope > 0:
        raise DynamicsError(f"the ring's frequency falls with its current ({slope:g} Hz/A)")
    current = (frequency - offset) / slope
    span = currents[-1] - currents[0]
    if not currents[0] - span < current < currents[-1] + span:
        raise DynamicsError(f"the balance at {frequency:g} Hz lies at {current:g} A, far outside the currents "
                            f"{currents[0]:g} to {currents[-1]:g} A that were timed")
    return float(slope), float(current)


def one(text, tag):
    rows = lines_of(text, tag, 1)
    if len(rows) != 1:
        raise DynamicsError(f"the loop response gives {len(rows)} lines {tag}, not one")
    return rows[0][0]


def response(text):
    """The Response of a loop_response log."""
    missing = [line.strip() for line in text.splitlines() if line.startswith("loop_gm_missing")]
    if missing:
        raise DynamicsError(missing[0])
    transconductance, dac, copy = one(text, "loop_gm"), one(text, "loop_id"), one(text, "loop_copy")
    lfs_balance, lfs_rest = one(text, "loop_lfs_balance"), one(text, "loop_lfs_rest")
    if not 0.2e-6 < transconductance < 50e-6:
        raise DynamicsError(f"G_m of {transconductance:g} A/V is out of range")
    if not (0.2e-6 < dac < 5e-6 and 0 < copy < dac):
        raise DynamicsError(f"I_d of {dac:g} A and I_in / 4 of {copy:g} A cannot balance")
    if abs(lfs_rest - lfs_balance) > 0.005:
        raise DynamicsError(f"LFS rests at {lfs_rest:.4f} V for the .ac run, not at the balance's {lfs_balance:.4f} V")
    rows = np.array(lines_of(text, "loop_z", 3))
    if len(rows) < 20:
        raise DynamicsError(f"the loop response gives {len(rows)} lines loop_z, too few for a sweep")
    frequencies = rows[:, 0]
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise DynamicsError("the loop response's frequencies do not rise")

    # Take the impedance from the current drawn out of SUM, as I_in / 4 draws it
    impedance = -(rows[:, 1] + 1j * rows[:, 2])
    return Response(transconductance, dac, copy, lfs_balance, lfs_rest, frequencies, impedance)


def mirror(text):
    """The Mirror of a core_input log."""
    rows = np.array(lines_of(text, "mirror_input", 5))
    if len(rows) < 20:
        raise DynamicsError(f"the core input gives {len(rows)} lines mirror_input, too few for a sweep")
    if np.any(np.diff(rows[:, 0]) <= 0) or rows[0, 0] <= 0:
        raise DynamicsError("the core input's frequencies do not rise")
    source, sink = rows[:, 1] + 1j * rows[:, 2], rows[:, 3] + 1j * rows[:, 4]

    # Refuse a bench whose PB does not fall and NB rise as more current is drawn from IIN
    for name, value, sign in (("PB", source[0], -1), ("NB", sink[0], 1)):
        if not (1e4 < sign * value.real < 1e7 and abs(value.imag) < 0.01 * abs(value.real)):
            raise DynamicsError(f"{name} moves by {value:.4g} V/A at {rows[0, 0]:g} Hz for a current drawn from IIN, "
                                f"not as a diode's 1 / gm of {'-' if sign < 0 else ''}10 kohm to 10 Mohm")
    return Mirror(rows[:, 0], source, sink)


def copy_transfer(found):
    """The ring's control transfer: the mean of the source and sink copies, each against its value at the lowest frequency.

    A stage's rise takes its time from the source current and its fall from the sink current,
    and the two are equal at the balance, so the ring's frequency follows their mean."""
    return (found.source / found.source[0] + found.sink / found.sink[0]) / 2


def pole(frequencies, transfer):
    """The frequency in Hz at which the transfer's phase first falls to -45 degrees."""
    frequencies = np.asarray(frequencies, dtype=float)
    phase = np.degrees(np.unwrap(np.angle(transfer)))
    below = np.nonzero(phase <= -45)[0]
    if not below.size or below[0] == 0:
        raise DynamicsError(f"the transfer's phase never falls through -45 deg between {frequencies[0]:g} and "
                            f"{frequencies[-1]:g} Hz")
    index = below[0]
    share = (phase[index - 1] + 45) / (phase[index - 1] - phase[index])
    position = np.log(frequencies[index - 1]) + share * np.log(frequencies[index] / frequencies[index - 1])
    return float(math.exp(position))


# Loop transfer

def delay(frequencies, clock=CLOCK_SECONDS):
    """The quantizer's D = z^-1 (1 + z^-1) / 2 at z = exp(j 2 pi f T)."""
    inverse = np.exp(-2j * np.pi * np.asarray(frequencies) * clock)
    return inverse * (1 + inverse) / 2


def impedance_at(frequencies, table_frequencies, table_impedance):
    """Z at frequencies of either sign, interpolated in log magnitude and phase against log frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    size = np.abs(frequencies)
    if size.min() < table_frequencies[0] or size.max() > table_frequencies[-1]:
        raise DynamicsError(f"the transfer needs Z from {size.min():g} to {size.max():g} Hz, "
                            f"and the sweep covers {table_frequencies[0]:g} to {table_frequencies[-1]:g} Hz")
    position = np.log(table_frequencies)
    level = np.interp(np.log(size), position, np.log(np.abs(table_impedance)))
    phase = np.interp(np.log(size), position, np.unwrap(np.angle(table_impedance)))
    return np.exp(level + 1j * np.sign(frequencies) * phase)


def sampled(frequencies, table_frequencies, table_impedance, order, clock=CLOCK_SECONDS):
    """(1 / T) sum over k of Z(f + k / T) ((1 - exp(-j omega_k T)) / (j omega_k))^order.

    With order 1 this is LFS at the clock edges for a current held over each clock, and with
    order 2 the integral of LFS over the clock before each edge, which sets SD. The sum runs
    over the images that the sweep covers, paired about the Nyquist frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    table_frequencies = np.asarray(table_frequencies, dtype=float)
    if frequencies.min() <= 0 or frequencies.max() > 0.5 / clock:
        raise DynamicsError("the clocked transfer is taken between 0 Hz and the clock's Nyquist frequency")
    images = int(table_frequencies[-1] * clock - 1)
    if images < 1:
        raise DynamicsError(f"a sweep up to {table_frequencies[-1]:g} Hz holds no image of the clock")
    shifted = frequencies[:, None] + np.arange(-images, images)[None, :] / clock
    omega = 2 * np.pi * shifted
    hold = (1 - np.exp(-1j * omega * clock)) / (1j * omega)
    return np.sum(impedance_at(shifted, table_frequencies, table_impedance) * hold ** order, axis=1) / clock


def loop_gain(frequencies, table_frequencies, table_impedance, k_ring, transconductance, dac_current,
              clock=CLOCK_SECONDS, transfer=None):
    """L(f) = 2 K_ring G_m I_d times the clocked transfer of order 2.

    For C1 alone this is 2 T K_ring G_m I_d T / (C1 (1 - z^-1)) times the quantizer's D(z),
    whose phase is -90 deg - omega T. A transfer on the table's frequencies, 1 at DC, stands
    between LFS and the ring, so it multiplies Z ahead of the clock's images."""
    if transfer is not None:
        if np.shape(transfer) != np.shape(table_impedance):
            raise DynamicsError(f"a transfer of {np.size(transfer)} points does not fit Z's {np.size(table_impedance)}")
        table_impedance = np.asarray(table_impedance) * np.asarray(transfer)
    return 2 * k_ring * transconductance * dac_current * sampled(frequencies, table_frequencies, table_impedance, 2, clock)


def crossings(frequencies, gain):
    """[(frequency, phase in degrees)] where |L| crosses 1, the phase counted from the integrator's -90 degrees."""
    frequencies, gain = np.asarray(frequencies, dtype=float), np.asarray(gain)
    if len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0):
        raise DynamicsError("the loop gain needs two or more rising frequencies")
    if np.any(gain == 0) or not np.all(np.isfinite(gain)):
        raise DynamicsError("the loop gain holds a zero or a value that is not finite")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round((phase[0] + 90) / 360)
    if abs(phase[0] + 90) > 45:
        raise DynamicsError(f"the loop gain's phase at {frequencies[0]:g} Hz is {phase[0]:.1f} deg, not an integrator's "
                            f"-90 deg in negative feedback")
    level, position = np.log(np.abs(gain)), np.log(frequencies)
    found = []
    above = level > 0
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        share = level[index] / (level[index] - level[index + 1])
        at = position[index] + share * (position[index + 1] - position[index])
        found.append((float(math.exp(at)), float(phase[index] + share * (phase[index + 1] - phase[index]))))
    return found


def margin(frequencies, gain):
    """(phase margin in degrees, unity-gain frequency in Hz): the least margin over every crossing, and the first crossing."""
    found = crossings(frequencies, gain)
    if not found:
        raise DynamicsError("the loop gain never crosses 0 dB below the clock's Nyquist frequency")
    return min(180 + phase for _, phase in found), found[0][0]


# Step response

def input_current(clocks, pole_seconds=None, clock=CLOCK_SECONDS):
    """A unit step of I_in / 4 from clock 0, as each clock's mean, through an optional input pole."""
    if pole_seconds is None:
        return np.ones(clocks)
    if not pole_seconds > 0:
        raise DynamicsError(f"an input pole of {pole_seconds:g} s is not a time constant")
    start = np.arange(clocks) * clock
    return 1 - pole_seconds / clock * (np.exp(-start / pole_seconds) - np.exp(-(start + clock) / pole_seconds))


def step_response(table_frequencies, table_impedance, k_ring, transconductance, dac_current, pole_seconds=None,
                  clocks=STEP_CLOCKS, clock=CLOCK_SECONDS, transfer=None):
    """(LFS at each clock edge for a 1 A step of I_in / 4, its final value), both in V.

    The closed loop's transfer from the clock's current to LFS at the clock edges is taken to
    the time domain over clocks clocks."""
    grid = np.arange(1, clocks // 2 + 1) / (clocks * clock)
    edges = sampled(grid, table_frequencies, table_impedance, 1, clock)
    gain = loop_gain(grid, table_frequencies, table_impedance, k_ring, transconductance, dac_current, clock, transfer)
    final = 1 / (2 * clock * k_ring * transconductance * dac_current)
    closed = np.concatenate([[final], edges / (1 + gain)])
    impulse = np.fft.irfft(closed, clocks)

    # Refuse a response that runs into the record's last quarter, which is what an unstable loop's
    # transfer gives, since the transform takes it as a decaying one that runs back in time
    if np.max(np.abs(impulse[3 * clocks // 4:])) > TAIL * np.max(np.abs(impulse)):
        raise DynamicsError(f"the closed loop's response does not decay within {clocks} clocks, so the loop is unstable "
                            f"or too slow for the record")

    # Convolve with the input through transforms of twice the record, so that nothing wraps
    current = input_current(clocks, pole_seconds, clock)
    lfs = np.fft.irfft(np.fft.rfft(impulse, 2 * clocks) * np.fft.rfft(current, 2 * clocks), 2 * clocks)[:clocks]
    if abs(lfs[-1] / final - 1) > SETTLED:
        raise DynamicsError(f"the step has not settled in {clocks} clocks: {lfs[-1] / final:.4f} of its final value")
    return lfs, final


def overshoot_pct(lfs, final):
    """The step's peak above its final value, in % of the step."""
    if not final > 0:
        raise DynamicsError(f"a step to {final:g} V gives no overshoot")
    return max(0.0, (float(np.max(lfs)) - final) / final * 100)


# Bench

def core_run(corner, folder, currents, periods, build, cells, given):
    init = [f"set core_currents = ( {' '.join(f'{current:.6e}' for current in currents)} )",
            f"set core_periods = {periods}", f"set core_last = {periods + 1}"]
    run = spice.run(CORE, corner, folder, build, None, (), CORE_CPU_MINUTES * 60, init=init, cells=cells, given=given)
    points = core_points(run.log, periods)
    if len(points) != len(currents):
        raise DynamicsError(f"the core run gives {len(points)} of its {len(currents)} currents")
    return points


def figures(corner, folder, vin, vdd, cells=(), given=None, clock=CLOCK_SECONDS):
    """The loop's figures at corner and vin from block runs in folder."""
    target = balance_frequency(vin, vdd, clock)
    print(f"dynamics: {corner}, {vin:g} V, {vdd:g} V, balance density {balance_density(vin, vdd):.4f}, "
          f"ring at {target / 1e3:.2f} kHz", flush=True)

    # Locate the balance current, then time the slope around it
    guess = target / GUESS_SENSITIVITY
    located = core_run(corner, folder / "locate", [guess], LOCATE_PERIODS, "kit", cells, given)
    centre = guess * target / next(iter(located.values()))
    currents = [centre * (1 - SLOPE_SPREAD), centre * (1 + SLOPE_SPREAD)]
    points = core_run(corner, folder / "slope", currents, SLOPE_PERIODS, "kit", cells, given)
    k_ring, current = sensitivity(points, target)
    print(f"dynamics: core at {', '.join(f'{i * 1e6:.4f} uA {f / 1e3:.3f} kHz' for i, f in sorted(points.items()))}",
          flush=True)

    # Run the loop block at the balance
    init = [f"set loop_current = {current:.6e}"]
    run = spice.run(RESPONSE, corner, folder / "response", "kit", {"vin": vin}, (), RESPONSE_CPU_MINUTES * 60,
                    init=init, cells=cells, given=given)
    found = response(run.log)
    print(f"dynamics: LFS at {found.lfs_balance:.4f} V, I_in / 4 of {found.copy_current * 1e6:.4f} uA against "
          f"I_d of {found.dac_current * 1e6:.4f} uA (density {found.copy_current / found.dac_current:.4f})", flush=True)

    # Take the core mirror's input at the balance current onto Z's frequencies
    run = spice.run(MIRROR, corner, folder / "mirror", "kit", {"icore": f"{current:.6e}"}, (), MIRROR_CPU_MINUTES * 60,
                    cells=cells, given=given)
    copies = mirror(run.log)
    transfer = impedance_at(found.frequencies, copies.frequencies, copy_transfer(copies))
    source_pole = pole(copies.frequencies, copies.source / copies.source[0])
    sink_pole = pole(copies.frequencies, copies.sink / copies.sink[0])
    resistance = -copies.source[0].real
    print(f"dynamics: PB at {resistance / 1e3:.2f} kohm, pole at {source_pole / 1e3:.1f} kHz "
          f"({1 / (2 * math.pi * source_pole * resistance) * 1e12:.2f} pF), NB through it at {sink_pole / 1e3:.1f} kHz, "
          f"their mean at {pole(copies.frequencies, copy_transfer(copies)) / 1e3:.1f} kHz", flush=True)

    # Form the loop gain below the clock's Nyquist frequency
    frequencies = found.frequencies[found.frequencies < 0.5 / clock]
    table = (found.frequencies, found.impedance)
    gain = loop_gain(frequencies, *table, k_ring, found.transconductance, found.dac_current, clock, transfer)
    pm, unity = margin(frequencies, gain)
    bare_pm, bare_unity = margin(frequencies, loop_gain(frequencies, *table, k_ring, found.transconductance,
                                                        found.dac_current, clock))
    lag = -math.degrees(np.angle(impedance_at([unity], found.frequencies, transfer)[0]))
    print(f"dynamics: the mirror's input costs {bare_pm - pm:.2f} deg, {lag:.2f} deg of lag at f_u, "
          f"against {bare_pm:.2f} deg and {bare_unity / 1e3:.3f} kHz without it", flush=True)
    continuous = (2 * clock * k_ring * found.transconductance * found.dac_current
                  * impedance_at(frequencies, found.frequencies, found.impedance * transfer) * delay(frequencies, clock))
    print(f"dynamics: Z(f) D(f) with C1 left continuous would read {margin(frequencies, continuous)[0]:.2f} deg, "
          f"half a clock of delay more than the loop has", flush=True)

    # Predict the step of I_in / 4
    lfs, final = step_response(found.frequencies, found.impedance, k_ring, found.transconductance, found.dac_current,
                               clock=clock, transfer=transfer)
    sensor_lfs, sensor_final = step_response(found.frequencies, found.impedance, k_ring, found.transconductance,
                                             found.dac_current, SENSOR_POLE_SECONDS, clock=clock, transfer=transfer)
    sensor_overshoot = overshoot_pct(sensor_lfs, sensor_final)
    print(f"dynamics: through the sensor's 20 us pole the step overshoots by {sensor_overshoot:.3f} %", flush=True)
    return {"loop_phase_margin_deg": pm, "loop_unity_khz": unity / 1e3, "loop_overshoot_pct": overshoot_pct(lfs, final),
            "sensor_overshoot_pct": sensor_overshoot, "mirror_pole_khz": source_pole / 1e3,
            "mirror_lag_deg": lag,
            "k_ring_khz_per_ua": k_ring * 1e-9, "gm_us": found.transconductance * 1e6,
            "id_ua": found.dac_current * 1e6, "balance_current_ua": current * 1e6,
            "balance_frequency_khz": target / 1e3}


def report(found):
    for name, value in found.items():
        print(f"{name} = {value:.4f}")


def bench():
    """The loop_dynamics command bench of signoff, at its corner and input end."""
    folder, corner, header, netlist = model.signoff_block_runs()
    vin, vdd = parameter("vin"), parameter("vdd")
    report(figures(corner, folder / "blocks", vin, vdd, netlist, header))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin, unity-gain frequency and step of the loop mode.")
    parser.add_argument("mode", choices=("bench",), help="bench: signoff's loop_dynamics bench")
    parser.parse_args(argv)
    try:
        bench()
    except (DynamicsError, model.ModelError, spice.SpiceError, OSError) as error:
        print(f"error: dynamics: {error}", file=sys.stderr)
        print("dynamics: no figure", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
