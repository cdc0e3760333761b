"""Loop-mode settling post tests."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from kevco import counts, loop_settling

CASES = Path(__file__).parent / "cases"
VDD = 1.2

# The cases' loop: a one of 0.12 V from I_d = 1.2 uA over 1 us into C1 = 10 pF, a density of
# 0.2937, and a ring 1 / 16 of a count a clock faster for each count on C1 over the clock before
# (tests/cases/make_loop_settling.py). C1's mean voltage M then follows
# M[n + 1] = M[n] - M[n - 1] / 16 from M[0] = 8 counts and M[1] = 8 + 0.2937.
CURRENT, C1 = 1.2e-6, 10e-12
SETTLING, DENSITY, LOOP_GAIN = 8.0, 0.2937, 1 / 16


def waves(name):
    return counts.read_wrdata(CASES / f"loop_settling_{name}.txt", loop_settling.WAVES)


def mean_voltage(clock, settling=SETTLING):
    """C1's mean voltage in counts above its balance, clock edges after RUN."""
    fast, slow = sorted(np.roots([1.0, -1.0, LOOP_GAIN]).real)
    late = (settling + DENSITY - fast * settling) / (slow - fast)
    return late * slow ** clock + (settling - late) * fast ** clock


def expected_share(span):
    return float(np.mean([mean_voltage(clock) for clock in range(span - 8, span + 9)]))


def test_exponential_settling_gives_its_share():
    # About 0.112 counts at 64 clocks and 0.0013 at 128, within the bound that the start's
    # residue leaves, at each of the loop's time constants. A step taken twice too small reads
    # twice as much at 64.
    found = loop_settling.shares(waves("exponential"), VDD, CURRENT, C1)
    print("exponential settling:", found)
    assert found["step_v"] == pytest.approx(0.12)
    assert found["record_step_v"] == pytest.approx(0.12, rel=1e-3)
    assert expected_share(64) == pytest.approx(0.112, abs=0.001)
    for span in loop_settling.SPANS:
        tolerance = found[f"start_bound_{span}_counts"] + 0.02
        for clocks in loop_settling.LOOP_CLOCKS:
            assert found[f"share_{span}_tau{clocks}_counts"] == pytest.approx(expected_share(span), abs=tolerance)
        assert abs(found[f"share_{span}_counts"]) == max(abs(found[f"share_{span}_tau{clocks}_counts"])
                                                         for clocks in loop_settling.LOOP_CLOCKS)
    assert found["share_64_counts"] > 0.09
    halved = loop_settling.shares(waves("exponential"), VDD, CURRENT / 2, C1)
    assert halved["share_64_counts"] > 1.5 * expected_share(64)


def test_word_share_weighs_the_settling_with_the_kernels_rise():
    # Clock n + 1 of the first window weighs n + 1 of N^2 = 65536. The ring's first edge comes
    # in the second clock, so the first two clocks take the mean voltage of the third.
    found = loop_settling.shares(waves("exponential"), VDD, CURRENT, C1)
    expected = sum((clock + 1) * mean_voltage(max(clock, 2)) for clock in range(256)) / 256 ** 2
    assert expected == pytest.approx(0.0304, abs=1e-4)
    assert found["word_share_counts"] == pytest.approx(expected, abs=0.004)


def test_flat_record_gives_no_share():
    # The loop starts at its balance, so only the start's residue moves it, 0.004 counts at 64.
    found = loop_settling.shares(waves("flat"), VDD, CURRENT, C1)
    print("flat record:", found)
    for span in loop_settling.SPANS:
        assert abs(found[f"share_{span}_counts"]) < 0.04
    assert abs(found["word_share_counts"]) < 0.005


def test_truncated_file_fails(tmp_path, capsys):
    shutil.copy(CASES / "loop_settling_truncated.txt", tmp_path / "loop_settle.txt")
    (tmp_path / "run.log").write_text("loop_settle done\n")
    with pytest.raises(loop_settling.SettlingError, match="cut or garbled"):
        loop_settling.record(tmp_path, VDD)
    assert loop_settling.main(["post", "--dir", str(tmp_path), "--current", str(CURRENT), "--c1", str(C1)]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert captured.err.startswith("error: loop settling:")


def test_record_that_ends_early_fails():
    found = waves("exponential")
    kept = found["time"] <= 200e-6
    with pytest.raises(loop_settling.SettlingError, match="short of"):
        loop_settling.shares({name: values[kept] for name, values in found.items()}, VDD, CURRENT, C1)


def test_sd_that_drops_an_fm_edge_fails():
    found = dict(waves("exponential"))
    edges = counts.rising_crossings(found["time"], found["clk"], VDD / 2)
    read = edges[(edges > 150e-6) & (np.interp(edges, found["time"], found["sd"]) > VDD / 2)][0]
    sd = found["sd"].copy()
    sd[(found["time"] > read - 0.9e-6) & (found["time"] <= read + 1.5e-9)] = 0.0
    found["sd"] = sd
    with pytest.raises(loop_settling.SettlingError, match="FM gives a phase"):
        loop_settling.shares(found, VDD, CURRENT, C1)
