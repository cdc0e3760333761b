"""Count extraction tests."""

from pathlib import Path

import pytest

from kevco import counts, posts

CASES = Path(__file__).parent / "cases"


def waves(name):
    return counts.read_wrdata(CASES / f"channel_{name}.txt", posts.WAVES)


def test_known_count_is_read_at_rising_edges():
    # SD is high across 128 rising edges and 64 falling edges of the window, so
    # a count of falling edges gives 64 and a count of both gives 192.
    assert counts.window_count(waves("known"), 1.2) == (128, 128)
    assert counts.checked_count(waves("known"), 1.2) == 128


def test_count_that_disagrees_with_sd_is_refused():
    assert counts.window_count(waves("disagree"), 1.2) == (127, 128)
    with pytest.raises(counts.WaveformError, match="COUNT is 127"):
        counts.checked_count(waves("disagree"), 1.2)


def test_sd_that_drops_an_fm_edge_is_refused():
    # COUNT equals the ones of SD, because the same flip-flops make both, but FM has 129 edges.
    with pytest.raises(counts.WaveformError, match="128 ones but FM has 129 edges"):
        counts.checked_count(waves("dropped_edge"), 1.2)


def test_fm_edge_within_1_ns_of_a_boundary_clock_edge_may_differ_by_one():
    assert counts.checked_count(waves("boundary_edge"), 1.2) == 128


def test_fm_edge_before_the_window_is_not_counted():
    assert counts.checked_count(waves("outside_edge"), 1.2) == 128


def test_flat_sd_is_refused():
    with pytest.raises(counts.WaveformError, match="never toggles"):
        counts.checked_count(waves("flat_sd"), 1.2)


def test_truncated_file_fails():
    with pytest.raises(counts.WaveformError):
        counts.checked_count(waves("truncated"), 1.2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(counts.WaveformError, match="missing"):
        counts.read_wrdata(tmp_path / "none.txt", posts.WAVES)


def test_garbled_number_fails(tmp_path):
    text = (CASES / "channel_known.txt").read_text().splitlines()
    text[10] = text[10].replace(" ", " x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(counts.WaveformError, match="not a number"):
        counts.read_wrdata(tmp_path / "garbled.txt", posts.WAVES)


def test_missing_vector_fails():
    with pytest.raises(counts.WaveformError, match="no vector"):
        counts.read_wrdata(CASES / "channel_known.txt", ["clk", "vin"])


def test_rising_crossings_are_interpolated():
    import numpy as np
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.2, 1.2, 0.0, 1.2])
    assert counts.rising_crossings(time, signal, 0.6).tolist() == pytest.approx([0.5, 3.5])
