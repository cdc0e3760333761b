"""Window after a power-down tests."""

from pathlib import Path

import numpy as np
import pytest

from kevco import counts, posts, wake_record

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def known(looped):
    waves = counts.read_wrdata(CASES / "channel_known.txt", posts.WAVES)
    waves["looped"] = np.full_like(waves["time"], VDD * looped)
    return waves


def test_open_mode_count_of_the_known_window():
    count, valid = wake_record.window(known(0), VDD, loop=False)
    assert count == 128
    assert valid > 0


@pytest.mark.parametrize("looped, loop", [(1, False), (0, True)])
def test_a_count_of_the_other_mode_is_refused(looped, loop):
    with pytest.raises(wake_record.WakeRecordError, match="LOOPED"):
        wake_record.window(known(looped), VDD, loop)
