"""Channel waveform cases."""

import sys
from pathlib import Path

VDD = 1.2
EDGE = 2e-9
PERIOD = 1e-6
FIRST_RISE = 0.5e-6
VALID_AT = 259.8e-6
END = 261e-6
COUNT_BITS = 9


def level(high):
    return VDD if high else 0.0


def clock(time):
    phase = (time - FIRST_RISE) % PERIOD
    return 0 <= phase < PERIOD / 2


def rising_edge(index):
    return FIRST_RISE + index * PERIOD


def sd_high(time, flat):
    """SD is high across every second rising edge and every fourth falling edge."""
    if flat:
        return False
    rising = round((time - FIRST_RISE) / PERIOD)
    near_rise = abs(time - rising_edge(rising)) <= 0.1e-6 and rising % 2 == 0
    falling = round((time - FIRST_RISE - PERIOD / 2) / PERIOD)
    near_fall = abs(time - (rising_edge(falling) + PERIOD / 2)) <= 0.1e-6 and falling % 4 == 0
    return near_rise or near_fall


def fm_toggles(flat, extra):
    """FM toggles once for each one of SD, in the clock period two edges before it is read.

    An extra toggle stands for an FM edge that the sample flip-flop missed."""
    if flat:
        return []
    last = round((VALID_AT - FIRST_RISE) / PERIOD)
    toggles = [rising_edge(index - 2) + PERIOD / 2 for index in range(2, last + 1, 2)]
    if extra is not None:
        toggles.append(extra)
    return sorted(toggles)


def fm_high(time, toggles):
    return sum(1 for toggle in toggles if toggle <= time) % 2 == 1


def times(toggles):
    found = {0.0, END}
    for index in range(int(END / PERIOD) + 1):
        for edge in (rising_edge(index), rising_edge(index) + PERIOD / 2):
            for offset in (-0.1e-6, 0.1e-6, 0.0):
                found.update({edge + offset - EDGE / 2, edge + offset + EDGE / 2})
    for toggle in toggles:
        found.update({toggle - EDGE / 40, toggle + EDGE / 40})
    found.update({VALID_AT - EDGE / 2, VALID_AT + EDGE / 2})
    return sorted({round(time, 15) for time in found if 0 <= time <= END})


def rows(count, flat, extra):
    sample = 0.5e-9
    toggles = fm_toggles(flat, extra)
    for time in times(toggles):
        probe = time + sample
        valid = VALID_AT <= probe <= VALID_AT + PERIOD
        bits = [level(valid and (count >> bit) & 1) if valid else 0.0 for bit in range(COUNT_BITS)]
        fm = level(fm_high(time, toggles))
        yield [time, level(clock(probe)), level(sd_high(probe, flat)), fm, level(valid), *bits]


def write(path, count, flat=False, cut=None, extra=None):
    names = ["time", "clk", "sd", "fm", "valid"] + [f"count{bit}" for bit in range(COUNT_BITS)]
    lines = [" ".join(names)] + [" ".join(f"{value:.12g}" for value in row) for row in rows(count, flat, extra)]
    text = "\n".join(lines) + "\n"
    if cut:
        text = text[: int(len(text) * cut)]
    Path(path).write_text(text)
    print(f"make_waveforms: wrote {path}")


def main(folder):
    folder = Path(folder)
    write(folder / "channel_known.txt", 128)
    write(folder / "channel_disagree.txt", 127)
    write(folder / "channel_flat_sd.txt", 0, flat=True)
    write(folder / "channel_truncated.txt", 128, cut=0.6)

    # The window's bits are read at rising edges 4 to 259, so they cover FM from edge 2 to edge 258.
    write(folder / "channel_dropped_edge.txt", 128, extra=rising_edge(101) + PERIOD / 2)
    write(folder / "channel_boundary_edge.txt", 128, extra=rising_edge(2) + 0.4e-9)
    write(folder / "channel_outside_edge.txt", 128, extra=rising_edge(2) - 0.2e-6)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
