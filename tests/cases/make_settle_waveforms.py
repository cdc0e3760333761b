"""Start-up waveform cases."""

import math
import sys
from pathlib import Path

REFERENCE = 1e-6
RAMP_END = 10e-6
STOP = 160e-6
STEP = 0.2e-6
VDD = 1.2
EDGE = 2e-9


def piecewise(points):
    """A current through the (time in us, fraction of the reference) corners, held after the last."""
    def current(time):
        us = time * 1e6
        for (t0, y0), (t1, y1) in zip(points, points[1:]):
            if t0 <= us <= t1:
                return REFERENCE * (y0 + (y1 - y0) * (us - t0) / (t1 - t0))
        return REFERENCE * points[-1][1]
    return current


# Rises into the band at 13.75 us, leaves it upwards at 15 us and returns for good at 70.8333 us.
overshoot = piecewise([(0, 0), (10, 0.2), (14, 1.0), (20, 1.3), (81, 1.0), (160, 1.0)])


def slow(time):
    """Enters the band from below at 10 + 30 ln 20 = 99.872 us and never overshoots."""
    return REFERENCE * (1 - math.exp(-max(time - RAMP_END, 0) / 30e-6))


# A dead chain that leaks a tenth of the reference to the end.
dead = piecewise([(0, 0), (10, 0.1), (160, 0.1)])

# Overshoots and ends 6% high, just outside the band.
high = piecewise([(0, 0), (10, 0.5), (20, 1.3), (60, 1.06), (160, 1.06)])


def square(rises, width=5e-6):
    """FM at VDD for width after each rise, at 0 V otherwise."""
    def level(time):
        return VDD if any(rise <= time < rise + width for rise in rises) else 0.0
    return level


# FM rises twice within 50 us of EN at 10 us, as a ring at 0.1 V does.
running = square([15.8e-6 + index * 16e-6 for index in range(9)])

# FM first rises 30 us after EN and next at 62 us, so one rise and one fall lie in the window.
late = square([40e-6, 62e-6, 84e-6, 106e-6, 128e-6, 150e-6], width=10e-6)


def times(stop=STOP):
    return [index * STEP for index in range(int(round(stop / STEP)) + 1)]


def edges_of(fm, grid):
    """The grid with a point either side of each FM step, EDGE apart."""
    found = set(grid)
    for t0, t1 in zip(grid, grid[1:]):
        if fm(t0) != fm(t1):
            low, high = t0, t1
            while high - low > EDGE / 4:
                middle = (low + high) / 2
                if fm(middle) == fm(t0):
                    low = middle
                else:
                    high = middle
            found.update({high - EDGE / 2, high + EDGE / 2})
    return sorted(found)


def write(path, current, fm=None, stop=STOP, cut=None):
    grid = times(stop)
    if fm is None:
        lines = [" time isense"] + [f" {time:.9e} {current(time):.9e}" for time in grid]
    else:
        ramp = lambda time: 0.0 if time < RAMP_END else fm(time)
        grid = edges_of(ramp, grid)
        lines = [" time isense fm"] + [f" {time:.9e} {current(time):.9e} {ramp(time):.9e}" for time in grid]
    text = "\n".join(lines) + "\n"
    if cut:
        text = text[: int(len(text) * cut)]
    Path(path).write_text(text)
    print(f"make_settle_waveforms: wrote {path}")


def write_log(path, fm=False):
    lines = [f"settle_run reference {REFERENCE:g} ramp_end {RAMP_END:g} stop {STOP:g}"]
    if fm:
        lines.append(f"settle_fm enable {RAMP_END:g} level {VDD / 2:g}")
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"make_settle_waveforms: wrote {path}")


def main(folder):
    folder = Path(folder)
    write_log(folder / "settle_run.log")
    write_log(folder / "settle_core_run.log", fm=True)
    write(folder / "settle_overshoot.txt", overshoot)
    write(folder / "settle_slow.txt", slow)
    write(folder / "settle_dead.txt", dead)
    write(folder / "settle_high.txt", high)
    write(folder / "settle_truncated.txt", overshoot, cut=0.6)
    write(folder / "settle_short.txt", overshoot, stop=120e-6)
    write(folder / "settle_core_running.txt", overshoot, fm=running)
    write(folder / "settle_core_late.txt", overshoot, fm=late)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
