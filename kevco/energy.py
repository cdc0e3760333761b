"""Energy of a reading with its wake and holds, and the average power at a reading rate."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/kevco_counter.sv"
CLOCK_SECONDS = 1e-6
RELEASE_CLOCKS = 2
SYNC_CLOCKS = 2
HOLDS = ("WAKE_HOLD_CLOCKS", "OPEN_HOLD_CLOCKS", "LOOP_HOLD_CLOCKS", "LOOP_SETTLE_CLOCKS")


class EnergyError(ValueError):
    """The figures cannot give an energy."""


def holds(rtl=RTL):
    """{name: clocks} of the decimator's holds, read from its RTL."""
    text = Path(rtl).read_text()
    found = {}
    for name in HOLDS:
        values = re.findall(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if len(values) != 1:
            raise EnergyError(f"{rtl} gives {len(values)} values of {name}, not one")
        found[name] = int(values[0])
    return found


def reading_clocks(window_clocks, loop, rtl=RTL, temperature=False):
    """Clocks from PD's fall to the close of the first counted window: the release, the synchronizer, the wake hold,
    the mode's hold, the loop mode's settling span and the window.

    temperature is a reading of VP or VC (TSEL 1 or 2), which gets the loop mode's hold in the open mode too."""
    found = holds(rtl)
    clocks = RELEASE_CLOCKS + SYNC_CLOCKS + found["WAKE_HOLD_CLOCKS"] + window_clocks
    if loop:
        return clocks + found["LOOP_HOLD_CLOCKS"] + found["LOOP_SETTLE_CLOCKS"]
    return clocks + found["LOOP_HOLD_CLOCKS" if temperature else "OPEN_HOLD_CLOCKS"]


def reading_energy_uj(power_uw, window_clocks, loop, rtl=RTL, temperature=False):
    """Energy in uJ of one reading at the running power, which bounds the wake and the holds too."""
    if not power_uw > 0:
        raise EnergyError(f"the running power is {power_uw} uW")
    return power_uw * reading_clocks(window_clocks, loop, rtl, temperature) * CLOCK_SECONDS


def average_power_uw(energy_uj, standby_na, vdd, period_seconds, reading_seconds):
    """Average power in uW at one reading every period_seconds, with the standby current between readings."""
    if not 0 < reading_seconds < period_seconds:
        raise EnergyError(f"a reading of {reading_seconds} s does not fit in a period of {period_seconds} s")
    if standby_na < 0:
        raise EnergyError(f"the standby current is {standby_na} nA")
    return (energy_uj + standby_na * 1e-3 * vdd * (period_seconds - reading_seconds)) / period_seconds
