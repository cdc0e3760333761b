"""Settling time of a start-up run."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import counts

BAND = 0.05
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# FM must give this many rising edges within this long of EN rising
LEAST_FM_EDGES = 2
FM_WINDOW = 50e-6

# vectors of each bench's waveform file
BENCHES = {"startup": ("isense",), "startup_core": ("isense", "fm")}


class SettleError(ValueError):
    """The run's files cannot give a settling time."""


class NoFigure(SettleError):
    """The circuit did not do its job, so the bench prints no figure and the row fails."""


def tagged_values(log_text, tag):
    """{key: value} from the one log line 'TAG KEY VALUE KEY VALUE ...'."""
    lines = [line.split() for line in log_text.splitlines() if line.split()[:1] == [tag]]
    if not lines:
        raise SettleError(f"the log has no {tag} line")
    if len(lines) > 1:
        raise SettleError(f"the log has {len(lines)} {tag} lines, not one")
    words = lines[0][1:]
    if not words or len(words) % 2:
        raise SettleError(f"unreadable {tag} line: {' '.join(lines[0])!r}")
    values = {}
    for key, text in zip(words[::2], words[1::2]):
        if not re.fullmatch(NUMBER, text):
            raise SettleError(f"{tag} {key} is {text!r}, not a number")
        values[key] = float(text)
    return values


def needed(values, tag, *keys):
    missing = [key for key in keys if key not in values]
    if missing:
        raise SettleError(f"the {tag} line gives no {', '.join(missing)}")
    return [values[key] for key in keys]


def read_waves(path, names, stop):
    """The named vectors, refused when the file is cut before the run's stop time."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SettleError(f"{path} is missing") from None
    if not text.endswith("\n"):
        raise SettleError(f"{path} does not end with a whole line; the file is cut")
    try:
        waves = counts.read_wrdata(path, names)
    except counts.WaveformError as error:
        raise SettleError(str(error)) from None
    for name, values in waves.items():
        if not np.all(np.isfinite(values)):
            raise SettleError(f"{path}: {name} holds a value that is not finite")
    if waves["time"][-1] < stop * (1 - 1e-9):
        raise SettleError(f"{path} ends at {waves['time'][-1]:.6g} s, before the run's stop at {stop:.6g} s")
    return waves


def settle_time(time, current, reference, start, band=BAND):
    """Time after start until current stays within band of reference, in seconds.

    The figure is the last time after start at which the current lies outside the band,
    interpolated to the band edge that it crosses on its way in, and 0 if it is never outside."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not reference > 0:
        raise SettleError(f"the reference {reference} A is not positive")
    if not time[0] <= start < time[-1]:
        raise SettleError(f"the start {start:.6g} s lies outside the run, {time[0]:.6g} to {time[-1]:.6g} s")
    high, low = reference * (1 + band), reference * (1 - band)

    # cut the waveform at the start
    after = time > start
    current = np.concatenate(([np.interp(start, time, current)], current[after]))
    time = np.concatenate(([start], time[after]))

    outside = (current > high) | (current < low)
    if outside[-1]:
        raise NoFigure(f"the current ends at {current[-1] / reference:.4f} of its reference, "
                       f"outside the {band:.0%} band")
    if not outside.any():
        return 0.0

    # interpolate the last entry into the band
    last = int(np.flatnonzero(outside)[-1])
    edge = high if current[last] > high else low
    fraction = (edge - current[last]) / (current[last + 1] - current[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def fm_edges(time, fm, enable, level, window=FM_WINDOW):
    """Rising edges of FM through level within window after enable."""
    edges = counts.rising_crossings(np.asarray(time), np.asarray(fm), level)
    return edges[(edges > enable) & (edges <= enable + window)]


def post(bench, folder):
    folder = Path(folder)
    try:
        log = (folder / "run.log").read_text(errors="replace")
    except FileNotFoundError:
        raise SettleError(f"{folder / 'run.log'} is missing") from None
    # Take the deck's own refusal, such as a reference that is off, as no figure
    refusal = re.search(rf"(?m)^{bench}: (.*), no figure\s*$", log)
    if refusal and "settle_run" not in log:
        raise NoFigure(f"the deck found {refusal[1]}")
    run = tagged_values(log, "settle_run")
    reference, ramp_end, stop = needed(run, "settle_run", "reference", "ramp_end", "stop")
    waves = read_waves(folder / f"{bench}.txt", BENCHES[bench], stop)
    print(f"{bench}: reference {reference:.6g} A, ramp end {ramp_end * 1e6:.6g} us, "
          f"{len(waves['time'])} points to {waves['time'][-1] * 1e6:.6g} us")

    # check the ring
    if "fm" in waves:
        enable, level = needed(tagged_values(log, "settle_fm"), "settle_fm", "enable", "level")
        edges = fm_edges(waves["time"], waves["fm"], enable, level)
        if len(edges) < LEAST_FM_EDGES:
            raise NoFigure(f"FM gives {len(edges)} rising edges within {FM_WINDOW * 1e6:g} us of EN, "
                           f"fewer than {LEAST_FM_EDGES}")
        print(f"{bench}: FM rises at {', '.join(f'{edge * 1e6:.3f}' for edge in edges)} us, "
              f"EN at {enable * 1e6:.3f} us")

    settle = settle_time(waves["time"], waves["isense"], reference, ramp_end)
    print(f"{bench}: the current ends at {waves['isense'][-1] / reference:.4f} of its reference")
    print(f"settle_us = {settle * 1e6:.4f}")
    return settle


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling time of a start-up run from its files.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder or not Path(folder).is_dir():
            raise SettleError("no run folder: set SIGNOFF_DIR or pass --dir")
        post(args.bench, folder)
    except NoFigure as reason:
        print(f"{args.bench}: no figure, because {reason}")
        return 0
    except (SettleError, OSError) as error:
        print(f"error: {args.bench} settle post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
