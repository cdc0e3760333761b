"""Energy per reading tests."""

import pytest

from kevco import energy


def test_holds_come_from_the_rtl():
    assert energy.holds() == {"WAKE_HOLD_CLOCKS": 64, "OPEN_HOLD_CLOCKS": 16, "LOOP_HOLD_CLOCKS": 64,
                              "LOOP_SETTLE_CLOCKS": 64}


def test_reading_clocks_in_both_modes():
    # 2 + 2 + 64 + 16 + 16384 in the open mode, and 2 + 2 + 64 + 64 + 64 + 16384 in the loop mode
    assert energy.reading_clocks(16384, loop=False) == 16468
    assert energy.reading_clocks(16384, loop=True) == 16580


def test_reading_clocks_of_a_temperature_reading():
    # 2 + 2 + 64 + 64 + 16384 in the open mode with kevco_temp on, and the loop mode's hold is long already
    assert energy.reading_clocks(16384, loop=False, temperature=True) == 16516
    assert energy.reading_clocks(16384, loop=True, temperature=True) == 16580


def test_reading_energy_of_a_known_power():
    # 18 uW for 16468 us
    assert energy.reading_energy_uj(18.0, 16384, loop=False) == pytest.approx(0.296424)


def test_average_power_adds_the_standby_between_readings():
    # 0.3 uJ a second plus 25 nA at 1.2 V for the rest of the second
    assert energy.average_power_uw(0.3, 25.0, 1.2, 1.0, 0.0165) == pytest.approx(0.3 + 0.03 * 0.9835)


@pytest.mark.parametrize("arguments", [(0.3, -1.0, 1.2, 1.0, 0.01), (0.3, 25.0, 1.2, 1.0, 2.0)])
def test_average_power_refuses_a_negative_standby_or_a_reading_longer_than_its_period(arguments):
    with pytest.raises(energy.EnergyError):
        energy.average_power_uw(*arguments)


def test_rtl_without_a_hold_fails(tmp_path):
    rtl = tmp_path / "kevco_counter.sv"
    rtl.write_text("localparam int OPEN_HOLD_CLOCKS = 16;\n")
    with pytest.raises(energy.EnergyError, match="WAKE_HOLD_CLOCKS"):
        energy.holds(rtl)


def test_zero_power_fails():
    with pytest.raises(energy.EnergyError):
        energy.reading_energy_uj(0.0, 16384, loop=True)
