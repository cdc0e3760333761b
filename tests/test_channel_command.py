"""make channel argument tests."""

import pytest

from kevco import channel

NAMES = ["tt", "ss_cold", "ff_hot", "ss_cold_bcs", "ff_hot_wcs"]


def test_corners_come_from_the_limits():
    assert channel.corner_names() == NAMES


def test_unknown_corner_lists_the_five():
    with pytest.raises(ValueError, match="tt, ss_cold, ff_hot, ss_cold_bcs, ff_hot_wcs"):
        channel.check("nokit", 0.25, NAMES)


@pytest.mark.parametrize("vin", [-0.01, 0.51])
def test_input_outside_range_is_refused(vin):
    with pytest.raises(ValueError, match="outside"):
        channel.check("tt", vin, NAMES)


def test_command_refuses_before_simulating(capsys):
    assert channel.main(["--corner", "nokit"]) == 2
    assert "tt, ss_cold, ff_hot, ss_cold_bcs, ff_hot_wcs" in capsys.readouterr().err


@pytest.mark.parametrize("setting", [-1, 4])
def test_window_setting_outside_range_is_refused(setting):
    with pytest.raises(ValueError, match="not a setting from 0 to 3"):
        channel.check("tt", 0.25, NAMES, setting)


def test_command_refuses_a_window_setting_before_simulating(capsys):
    assert channel.main(["--window", "4"]) == 2
    assert "WINDOW = 4" in capsys.readouterr().err
