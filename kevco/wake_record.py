"""Recorded window after a power-down, in both modes, against the same window from rest."""

import argparse
import concurrent.futures
import sys

import numpy as np

from . import counts, posts, spice

DECK = spice.ROOT / "benches/power_down_window.sp"
OUT = spice.ROOT / "build/power_down"
CORNER, INPUT = "tt", 0.25
CPU_MINUTES = 180
WAVES = posts.WAVES + ["looped"]
PERIOD = 1e-6

# Close of the first counted window, and a clock to spare, after a power-down from 1 us to 101 us and from rest
STOPS = {(False, True): 441.5e-6, (True, True): 553.5e-6, (False, False): 274.5e-6, (True, False): 386.5e-6}


class WakeRecordError(RuntimeError):
    """A run cannot give its count."""


def folder(loop, after_power_down):
    return OUT / f"{'loop' if loop else 'open'}_{'after_power_down' if after_power_down else 'from_rest'}"


def run(loop, after_power_down):
    params = {"vin": INPUT, "mode": int(loop)}
    if not after_power_down:
        params["sleep_at"] = 0
    spice.run(DECK, CORNER, folder(loop, after_power_down), "limited", params, ["power_down_window.txt"],
              CPU_MINUTES * 60, init=[f"set stop = {STOPS[loop, after_power_down]:.4g}"], cells=spice.DRAWN)


def window(waves, vdd, loop):
    """The first window's count, refused where LOOPED is not the mode's."""
    count = counts.checked_count(waves, vdd)
    level = vdd / 2
    valid = counts.rising_crossings(waves["time"], waves["valid"], level)
    looped = np.interp(valid[0] + 0.25 * PERIOD, waves["time"], waves["looped"]) > level
    if looped != loop:
        raise WakeRecordError(f"LOOPED is {int(looped)} with the {'loop' if loop else 'open'} mode's count")
    return count, float(valid[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="A 256-clock window after a 100 us power-down in both modes, at tt "
                                                 "and 0.25 V, against the same window from rest.")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--no-run", action="store_true", help="read the last runs' files only")
    args = parser.parse_args(argv)
    cases = [(loop, after) for loop in (False, True) for after in (True, False)]
    try:
        if not args.no_run:
            with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
                list(pool.map(lambda case: run(*case), cases))
        vdd = spice.corner(CORNER)["vdd"]
        missed = []
        for loop in (False, True):
            found = {}
            for after in (True, False):
                path = folder(loop, after)
                counts.steady_start(path / "run.log")
                found[after] = window(counts.read_wrdata(path / "power_down_window.txt", WAVES), vdd, loop)
            (after_count, after_valid), (rest_count, rest_valid) = found[True], found[False]
            verdict = "the same as" if after_count == rest_count else "NOT the same as"
            mode = "loop" if loop else "open"
            print(f"wake_record: {CORNER}, {INPUT:g} V, {mode} mode: the first window after a 100 us power-down "
                  f"counts {after_count} with VALID at {after_valid * 1e6:.1f} us, {verdict} the window from rest, "
                  f"{rest_count} with VALID at {rest_valid * 1e6:.1f} us", flush=True)
            if after_count != rest_count:
                missed.append(mode)
    except (spice.SpiceError, counts.WaveformError, WakeRecordError, OSError) as error:
        print(f"error: wake_record: {error}", file=sys.stderr)
        return 1
    if missed:
        print(f"error: wake_record: the window after a power-down does not count as from rest in the "
              f"{' and '.join(missed)} mode", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
