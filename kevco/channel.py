"""The whole channel at one corner and input."""

import argparse
import sys
import tomllib

from . import counts, posts, spice

LIMITS = spice.ROOT / "signoff/kevco.limits.toml"
DECK = spice.ROOT / "benches/channel.sp"
LOWEST_INPUT, HIGHEST_INPUT = 0.0, 0.5
CPU_MINUTES = 90


def corner_names(limits=LIMITS):
    return [corner["name"] for corner in tomllib.loads(limits.read_text())["corner"]]


def check(corner, vin, names, setting=0):
    if corner not in names:
        raise ValueError(f"unknown corner {corner!r}; the corners are {', '.join(names)}")
    if not LOWEST_INPUT <= vin <= HIGHEST_INPUT:
        raise ValueError(f"VIN = {vin} V is outside {LOWEST_INPUT} to {HIGHEST_INPUT} V")
    if setting not in counts.SETTINGS:
        raise ValueError(f"WINDOW = {setting} is not a setting from 0 to 3")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the whole channel on transistors at one corner and input.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vin", type=float, default=0.25, help="buffered electrode voltage in volts")
    parser.add_argument("--window", type=int, default=0, help="WINDOW setting, 0 to 3 for 256 to 16384 clocks")
    args = parser.parse_args(argv)
    try:
        check(args.corner, args.vin, corner_names(), args.window)
    except ValueError as error:
        print(f"channel: {error}", file=sys.stderr)
        return 2
    clocks = counts.window_clocks(args.window)
    name = f"{args.corner}_{args.vin:g}" + (f"_window{args.window}" if args.window else "")
    folder = spice.ROOT / "build/channel" / name
    window = f"channel_{args.vin:g}.txt"
    print(f"channel: {args.corner}, VIN = {args.vin:g} V, one {clocks}-clock window in {folder}", flush=True)

    # Run the deck with the step-limited PSP build
    # The CPU limit only catches a run that hangs, and grows with the window.
    try:
        spice.run(DECK, args.corner, folder, "limited", None, [window], CPU_MINUTES * 60 * clocks // counts.WINDOW,
                  init=[f"set inputs = ( {args.vin:g} )", f"set window = {args.window}"], cells=spice.DRAWN)
        count = posts.channel_window(folder / window, spice.corner(args.corner)["vdd"], args.vin, args.window)
    except (spice.SpiceError, counts.WaveformError, OSError) as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    print(f"count = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
