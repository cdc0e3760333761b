"""Channel and power check with the step-limited PSP build."""

import argparse
import concurrent.futures
import os
import sys
import tomllib
from pathlib import Path

from . import agreement, counts, linefit, model, posts, spice

ROOT = spice.ROOT
LIMITS = ROOT / "signoff/kevco.limits.toml"
OUT = ROOT / "build/channel-check"
CHANNEL = ROOT / "benches/channel.sp"
POWER = ROOT / "benches/power.sp"
RESET = ROOT / "benches/channel_reset.sp"
RESET_CORNER, RESET_INPUT = "ss_cold", 0.1

# CPU limits that only catch a run that hangs; a window takes 15 to 30 CPU-min and the power deck about 35
WINDOW_CPU_MINUTES = 90
POWER_CPU_MINUTES = 120

# A window holds about 15 whole FM periods at 0.1 V
WINDOW_PERIODS = 12


class CheckError(RuntimeError):
    """A run or a post of the check failed."""


def rows():
    """{row name: row} of the locked rows that this check stands in for."""
    found = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    wanted = ("channel_midscale_tt", "channel_midscale", "supply_power", "model_agreement")
    if missing := [name for name in wanted if name not in found]:
        raise CheckError(f"the locked limits have no row {', '.join(missing)}")
    return {name: found[name] for name in wanted}


def corner_names(row):
    every = [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]
    return row.get("corners", every)


def jobs(table):
    """(label, deck, corner, folder, params, init, outputs, CPU minutes) of every run, longest first.

    The power deck takes about twice as long as a window, and the reset-pulse window and the
    fast corner's windows come next, so starting them first shortens the wall time."""
    found = []
    for corner in corner_names(table["supply_power"]):
        found.append((f"power {corner}", POWER, corner, OUT / f"power_{corner}", {}, [], ["power.txt"], POWER_CPU_MINUTES))
    found.append((f"reset pulse {RESET_CORNER} {RESET_INPUT:g} V", RESET, RESET_CORNER, OUT / "channel_reset", {}, [],
                  ["channel_reset.txt"], WINDOW_CPU_MINUTES))
    corners = list(dict.fromkeys(corner_names(table["channel_midscale"]) + corner_names(table["channel_midscale_tt"])))
    for corner in sorted(corners, key=lambda name: -spice.corner(name)["vdd"]):
        for vin in reversed(posts.CHANNEL_INPUTS):
            found.append((f"channel {corner} {vin:g} V", CHANNEL, corner, OUT / f"channel_{corner}_{vin:g}", {},
                          [f"set inputs = ( {vin:g} )"], [f"channel_{vin:g}.txt"], WINDOW_CPU_MINUTES))
    for corner in corner_names(table["model_agreement"]):
        found.append((f"model block runs {corner}", None, corner, OUT / f"blocks_{corner}", {}, [], [], None))
    return found


def simulate(job):
    label, deck, corner, folder, params, init, outputs, minutes = job
    print(f"channel-check: {label} starts in {folder.relative_to(ROOT)}", flush=True)
    if deck is None:
        return model.block_runs(corner, folder, spice.DRAWN, None, "limited")
    return spice.run(deck, corner, folder, "limited", params, outputs, minutes * 60, init=init, cells=spice.DRAWN)


def judge(row, value, where):
    low, high = row.get("min"), row.get("max")
    met = (low is None or value >= low) and (high is None or value <= high)
    bound = f"at most {high:g}" if high is not None else f"at least {low:g}"
    print(f"channel-check: {row['name']} at {where}: {value:.4f} {row['unit']} ({bound}), {'met' if met else 'MISSED'}",
          flush=True)
    return met


def channel_corner(corner, vdd):
    files = {vin: OUT / f"channel_{corner}_{vin:g}" / f"channel_{vin:g}.txt" for vin in posts.CHANNEL_INPUTS}
    return posts.channel_figures(files, vdd)


def power_corner(corner, vdd):
    folder = OUT / f"power_{corner}"
    posts.power(folder, vdd)
    values = spice.values(folder / "run.log")
    if "power_uw" not in values:
        raise CheckError(f"power at {corner}: the log prints no power_uw")
    print(f"power_uw = {values['power_uw']:.4f}")
    return values["power_uw"]


def agreement_corner(corner, parameters):
    """The model's frequency against FM timed over each channel window at corner."""
    files = {vin: OUT / f"channel_{corner}_{vin:g}" / f"channel_{vin:g}.txt" for vin in agreement.INPUTS}
    transistors = {vin: model.fm_frequency(path, WINDOW_PERIODS) for vin, path in files.items()}
    error = agreement.compare(parameters, transistors, OUT / f"blocks_{corner}" / "model")
    print(f"freq_error_pct = {error:.4f}")
    return error


def reset_pulse(rest_count, vdd):
    """The window after a reset pulse must count as the window from rest does."""
    count = posts.channel_window(OUT / "channel_reset" / "channel_reset.txt", vdd, RESET_INPUT)
    same = count == rest_count
    print(f"channel-check: the window after a 1 us reset pulse at {RESET_CORNER}, {RESET_INPUT:g} V counts {count}, "
          f"the window from rest {rest_count}: {'the same' if same else 'DIFFERENT'}", flush=True)
    return same


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the channel and power decks with the step-limited PSP build.")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    table = rows()
    every = jobs(table)
    print(f"channel-check: {len(every)} runs, {args.jobs} at a time", flush=True)

    # Run every deck
    failures = []
    fitted = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for job, outcome in zip(every, pool.map(lambda job: _attempt(simulate, job), every)):
            if isinstance(outcome, Exception):
                failures.append(f"{job[0]}: {outcome}")
                print(f"channel-check: {job[0]} FAILED: {outcome}", file=sys.stderr, flush=True)
            elif isinstance(outcome, model.Parameters):
                fitted[job[2]] = outcome

    # Judge the rows
    missed = []
    for corner in corner_names(table["channel_midscale"]):
        vdd = spice.corner(corner)["vdd"]
        try:
            _, error = channel_corner(corner, vdd)
        except (posts.PostError, counts.WaveformError, linefit.FitError, OSError) as problem:
            failures.append(f"channel at {corner}: {problem}")
            continue
        for name in ("channel_midscale_tt", "channel_midscale"):
            if corner in corner_names(table[name]) and not judge(table[name], error, corner):
                missed.append(f"{name} at {corner}")
    for corner in corner_names(table["supply_power"]):
        try:
            value = power_corner(corner, spice.corner(corner)["vdd"])
        except (posts.PostError, counts.WaveformError, CheckError, OSError) as problem:
            failures.append(f"power at {corner}: {problem}")
            continue
        if not judge(table["supply_power"], value, corner):
            missed.append(f"supply_power at {corner}")
    for corner in corner_names(table["model_agreement"]):
        if corner not in fitted:
            continue
        try:
            error = agreement_corner(corner, fitted[corner])
        except (model.ModelError, counts.WaveformError, OSError) as problem:
            failures.append(f"agreement at {corner}: {problem}")
            continue
        if not judge(table["model_agreement"], error, corner):
            missed.append(f"model_agreement at {corner}")
    try:
        vdd = spice.corner(RESET_CORNER)["vdd"]
        window = OUT / f"channel_{RESET_CORNER}_{RESET_INPUT:g}" / f"channel_{RESET_INPUT:g}.txt"
        if not reset_pulse(posts.channel_window(window, vdd, RESET_INPUT), vdd):
            missed.append("reset pulse window")
    except (posts.PostError, counts.WaveformError, OSError) as problem:
        failures.append(f"reset pulse: {problem}")

    # Report
    for line in failures:
        print(f"channel-check: could not judge {line}", file=sys.stderr)
    verdict = "FAIL" if failures or missed else "PASS"
    print(f"channel-check: {len(missed)} missed, {len(failures)} failed to run or read: CHANNEL-CHECK {verdict}")
    return 1 if failures or missed else 0


def _attempt(function, job):
    try:
        return function(job)
    except (spice.SpiceError, model.ModelError, OSError) as error:
        return error


if __name__ == "__main__":
    sys.exit(main())
