"""Window-mode resolution tests."""

import math

import numpy as np
import pytest

from kevco import loop_model, loop_noise, model, resolution

CUBIC = (1.0e3, 600.0e3, 40.0e3, -20.0e3)


def parameters():
    return model.Parameters("tt", CUBIC, 0.52, 0.63, 2.1e-12, 5.05e-6, 3.0e-10, 1.7e-20)


def loop_parameters():
    inputs = [0.1, 0.2, 0.3, 0.4]
    dac = 1.8e-6
    return loop_model.LoopParameters("tt", 1.2, 27.0, inputs, [dac * vin / 0.9 for vin in inputs], [dac] * 4, [], [],
                                     9.1e-12, 721e3, 1.02e-12, 0.0, 0.0, 1.8e-12)


def test_pooled_rms_of_two_inputs_in_either_order():
    # About its mean of 11, the first input is 1 count off in every window, and the second,
    # about 21, is 3 counts off in a quarter of its windows and 1 in the rest.
    first = [10, 12] * 32
    second = [20, 20, 20, 24] * 16
    expected = math.sqrt((64 * 1 + 64 * 3) / 128)
    assert resolution.pooled_rms([first, second]) == pytest.approx(expected, rel=1e-12)
    assert resolution.pooled_rms([second, first]) == pytest.approx(expected, rel=1e-12)


def test_pooled_rms_weighs_each_window_once():
    first = [10, 12] * 8
    second = [20, 20, 20, 24] * 16
    expected = math.sqrt((16 * 1 + 64 * 3) / 80)
    assert resolution.pooled_rms([first, second]) == pytest.approx(expected, rel=1e-12)
    assert resolution.pooled_rms([second, first]) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("groups", [[], [[1.0, 2.0], [3.0]], [[[1.0, 2.0]]]])
def test_pooled_rms_needs_two_values_in_each_group(groups):
    with pytest.raises(resolution.ResolutionError):
        resolution.pooled_rms(groups)


def test_pooled_rms_of_two_valued_counts_is_that_of_their_share():
    # A count that is 80 in three windows of four and 81 in the rest has an rms of sqrt(p (1 - p))
    counts = [80, 80, 80, 81] * 16
    assert resolution.pooled_rms([counts]) == pytest.approx(math.sqrt(0.25 * 0.75), rel=1e-12)


@pytest.mark.parametrize("window", sorted(resolution.LENGTHS))
def test_inputs_step_the_expected_count_by_a_sixteenth(window):
    fitted = parameters()
    length = resolution.LENGTHS[window]
    inputs = resolution.stepped_inputs(fitted, length)
    expected = np.array([resolution.expected_count(fitted, vin, length) for vin in inputs])
    whole = math.floor(resolution.expected_count(fitted, resolution.MIDDLE, length))
    print(f"window {window}: inputs from {inputs[0]:.7f} to {inputs[-1]:.7f} V, counts from {expected[0]:.5f}")
    assert len(inputs) == 16
    assert np.diff(expected) == pytest.approx(np.full(15, 1 / 16), abs=1e-9)
    assert expected - whole == pytest.approx((np.arange(16) + 0.5) / 16, abs=1e-9)
    assert all(abs(vin - resolution.MIDDLE) < 1 / resolution.gain(fitted, resolution.MIDDLE, length) for vin in inputs)


def test_gain_is_the_window_times_the_cubic_slope():
    fitted = parameters()
    slope = CUBIC[1] + 2 * CUBIC[2] * 0.25 + 3 * CUBIC[3] * 0.25 ** 2
    assert resolution.gain(fitted, 0.25, 4096) == pytest.approx(2 * 4096e-6 * slope, rel=1e-12)


def test_window_counts_leave_out_the_first_window(tmp_path):
    path = tmp_path / "counts.txt"
    path.write_text("".join(f"{value}\n" for value in [5070] + [5079, 5080] * 32))
    counts = resolution.window_counts(path, 16384)
    assert len(counts) == 64 and counts[0] == 5079 and counts[-1] == 5080


@pytest.mark.parametrize("values, message", [
    ([5079] * 64, "fewer than 65"),
    ([5079] * 30 + ["50x9"] + [5079] * 34, "not a count"),
    ([5079] * 64 + [16385], "from 0 to 16384"),
    ([], "empty"),
])
def test_garbled_or_short_count_file_fails(tmp_path, values, message):
    path = tmp_path / "counts.txt"
    path.write_text("".join(f"{value}\n" for value in values))
    with pytest.raises(resolution.ResolutionError, match=message):
        resolution.window_counts(path, 16384)


def table_rows(modes=("open", "loop"), corners=("tt", "ss_cold"), run="run A"):
    return [{"mode": mode, "output": output, "corner": corner, "window": window, "clocks": length, "inputs": 16,
             "windows": 64, "low_input_v": 0.25, "high_input_v": 0.2501, "gain_counts_per_v": 1.25 * length,
             "rms_counts": 0.5 * length ** 0.6, "rms_uv": 400.0 / length ** 0.4, "quantization_counts": 0.41,
             "quantization_uv": 330.0 / length, "model_cpu_seconds": 12.5, "run": run}
            for mode in modes for output in resolution.OUTPUTS for corner in corners
            for window, length in resolution.LENGTHS.items()]


def test_table_is_read_back_and_plotted(tmp_path):
    rows = table_rows()
    table = tmp_path / "resolution.csv"
    resolution.write_table(rows, table)
    found = resolution.read_table(table)
    assert [(row["mode"], row["output"], row["corner"]) for row in found] == \
        [(row["mode"], row["output"], row["corner"]) for row in rows]
    assert found[5]["rms_uv"] == pytest.approx(rows[5]["rms_uv"], rel=1e-5)
    assert found[-1]["run"] == "run A"
    picture = tmp_path / "resolution.png"
    resolution.plot(picture, table)
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_a_later_run_replaces_only_its_own_mode_and_corner(tmp_path):
    table = tmp_path / "resolution.csv"
    resolution.write_table(table_rows(), table)
    later = table_rows(modes=("open",), corners=("tt",), run="run B")
    rows = resolution.merged(later, table)
    assert len(rows) == 32
    assert {row["run"] for row in rows if (row["mode"], row["corner"]) == ("open", "tt")} == {"run B"}
    assert {row["run"] for row in rows if (row["mode"], row["corner"]) != ("open", "tt")} == {"run A"}
    listing = resolution.format_table(rows)
    assert "run 1: run B" in listing and "run 2: run A" in listing


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "resolution.csv"
    table.write_text(",".join(resolution.COLUMNS) + "\nopen,count,tt,3,16384,16,64,0.25,0.2501,20480,1.2,5x,0.41,20,9,run\n")
    with pytest.raises(resolution.ResolutionError, match="not a number"):
        resolution.read_table(table)
    table.write_text(",".join(resolution.COLUMNS) + "\nopen,sum,tt,3,16384,16,64,0.25,0.2501,20480,1.2,5,0.41,20,9,run\n")
    with pytest.raises(resolution.ResolutionError, match="no mode"):
        resolution.read_table(table)
    table.write_text("corner,window,clocks\ntt,3,16384\n")
    with pytest.raises(resolution.ResolutionError, match="columns"):
        resolution.read_table(table)
    with pytest.raises(resolution.ResolutionError, match="missing"):
        resolution.read_table(tmp_path / "none.csv")


def kernel(length):
    box = np.ones(length, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


@pytest.mark.parametrize("length", [16, 64, 256])
def test_sinc3_words_equal_a_direct_convolution(length):
    bits = np.random.default_rng(7).integers(0, 2, 9 * length)
    words = resolution.sinc3_words(bits, length)
    direct = np.convolve(bits, kernel(length))
    print(f"{length} clocks: words {words[2:5]} against the convolution {direct[3 * length - 1:6 * length - 1:length]}")
    assert len(words) == 9
    for index in range(2, 9):
        assert words[index] == direct[(index + 1) * length - 1]


def test_sinc3_first_words_hold_a_part_kernel():
    length = 32
    bits = np.ones(5 * length, dtype=int)
    words = resolution.sinc3_words(bits, length)
    assert words[0] < words[1] < words[2] == length ** 3


@pytest.mark.parametrize("length, pattern", [(256, [1, 0, 0, 0]), (1024, [1, 1, 0, 1, 0, 0, 0, 0]), (16384, [1])])
def test_a_constant_density_gives_d_n_cubed_after_three_windows(length, pattern):
    # A density of one at 16384 clocks gives 2^42, the largest word, in 43 bits
    density = sum(pattern) / len(pattern)
    bits = np.tile(pattern, 4 * length // len(pattern))
    words = resolution.sinc3_words(bits, length)
    print(f"{length} clocks at density {density}: words {words}")
    assert words[2] == words[3] == density * length ** 3


def test_window_words_are_normalised_to_counts_of_a_window(tmp_path):
    path = tmp_path / "sd.txt"
    length = 256
    path.write_text("".join(f"{bit}\n" for bit in [1, 0, 0, 0] * (6 * length // 4) + [0, 1]))
    words = resolution.window_words(path, length, 6 * length + 2)
    assert words == pytest.approx(np.full(3, length / 4), rel=1e-12)
    with pytest.raises(resolution.ResolutionError, match="fewer than 4"):
        resolution.window_words(path, length, 6 * length + 2, windows=4)


@pytest.mark.parametrize("text, message", [("0\n1\n" * 10, "cut short"), ("0\n2\n" * 1025, "not 0 or 1"),
                                           ("", "empty")])
def test_garbled_or_short_sd_file_fails(tmp_path, text, message):
    path = tmp_path / "sd.txt"
    path.write_text(text)
    with pytest.raises(resolution.ResolutionError, match=message):
        resolution.window_words(path, 256, 2050)


def test_loop_inputs_step_the_balance_count_by_an_eighth():
    fitted = loop_parameters()
    inputs = resolution.stepped_inputs(fitted, 4096, 8, expected=resolution.loop_expected_count,
                                       slope=resolution.loop_gain)
    expected = np.array([resolution.loop_expected_count(fitted, vin, 4096) for vin in inputs])
    assert np.diff(expected) == pytest.approx(np.full(7, 1 / 8), abs=1e-9)
    # I_in / 4 over I_d is VIN / (0.75 VDD) here, so the gain is N / (0.75 VDD)
    assert resolution.loop_gain(fitted, 0.25, 4096) == pytest.approx(4096 / (0.75 * 1.2), rel=1e-6)


def test_device_shares_sum_to_the_whole():
    estimate = loop_noise.Estimate("tt", 0.25, 1.2, 0.2e-6, 0.8e-6, 1.25e-6, 0.2778, 1e-21, 1e-21, 1e-25, 1e-22,
                                   (1e-25, 1e-22), (1e-25, 1e-22), {"xamp.xm1": 3e-21, "xloop.xl3": 1e-21})
    shares = resolution.device_shares("tt", estimate)
    assert [share["device"] for share in shares] == ["xamp.xm1", "xloop.xl3"]
    assert [share["share_pct"] for share in shares] == pytest.approx([75.0, 25.0])
    assert shares[0]["band_uv"] == pytest.approx(math.sqrt(3e-21) / 1.25e-6 * 1e6)
    assert shares[0]["block"] == "xamp"


def test_quiet_model_counts_take_the_two_values_around_the_expected_count(tmp_path):
    fitted = parameters()
    length = resolution.LENGTHS[1]
    vin = resolution.stepped_inputs(fitted, length)[4]
    expected = resolution.expected_count(fitted, vin, length)
    binary = model.compile_bench(model.TOP, fitted.defines(1, noise=False), tmp_path, model.SOURCES)
    print(f"running the quiet model at {vin:.6f} V for 65 windows of {length} clocks")
    counts = resolution.simulate(resolution.Job("tt", 1, 4, vin, False), binary, tmp_path / "run").counts
    print(f"expected {expected:.4f} counts, mean {counts.mean():.4f}, values {sorted(set(counts))}")
    assert len(counts) == 64
    assert set(counts) == {math.floor(expected), math.ceil(expected)}
    assert counts.mean() == pytest.approx(expected, abs=1 / 64)


def test_quiet_and_noisy_models_are_compiled_apart(tmp_path):
    # With a flicker part 10^4 times the fit at tt, the noisy counts wander by several counts
    fitted = parameters()
    fitted.flicker_k = 1.7e-16
    quiet, noisy = resolution.compile_models(fitted, tmp_path, inputs=2)
    vin = resolution.stepped_inputs(fitted, 256)[8]
    expected = resolution.expected_count(fitted, vin, 256)
    print(f"running the quiet model and two noisy ones at {vin:.6f} V for 65 windows of 256 clocks")
    calm = resolution.simulate(resolution.Job("tt", 0, 8, vin, False), quiet, tmp_path / "quiet_run").counts
    first, second = (resolution.simulate(resolution.Job("tt", 0, 8, vin, True), binary, tmp_path / f"noisy_{index}").counts
                     for index, binary in enumerate(noisy))
    print(f"rms {resolution.pooled_rms([calm]):.3f}, {resolution.pooled_rms([first]):.3f} and "
          f"{resolution.pooled_rms([second]):.3f} counts")
    assert set(calm) == {math.floor(expected), math.ceil(expected)}
    assert resolution.pooled_rms([first]) > 1 and resolution.pooled_rms([second]) > 1
    assert not np.array_equal(first, second)


def test_figures_weigh_each_input_by_its_own_gain():
    # Two noisy inputs of eight, each 2 counts about its mean in every word, at gains of 1e4 and 2e4 counts/V
    inputs = [0.25 + index * 1e-5 for index in range(8)]
    gains = [1e4 * (1 + (index == 4)) for index in range(8)]
    noisy = [(index, resolution.Outcome(np.array([8.0, 12.0] * 4), np.array([8.0, 12.0] * 4), 10.0)) for index in (0, 4)]
    quiet = [(index, resolution.Outcome(np.array([10.0, 11.0] * 4), np.array([10.0, 10.0, 10.0, 10.1] * 2), 1.0))
             for index in range(8)]
    rows = resolution.figures("loop", "ss_cold", 3, inputs, noisy, quiet, gains, "run A")
    count, word = rows
    assert (count["output"], word["output"]) == ("count", "word")
    assert count["inputs"] == 2 and count["windows"] == 8 and count["high_input_v"] == inputs[4]
    assert count["rms_counts"] == pytest.approx(2.0)
    assert count["rms_uv"] == pytest.approx(math.sqrt((2e2 ** 2 + 1e2 ** 2) / 2))
    assert count["quantization_counts"] == pytest.approx(0.5)
    assert word["quantization_counts"] == pytest.approx(math.sqrt(0.25 * 0.75) * 0.1)
    assert count["model_cpu_seconds"] == pytest.approx(28.0)


def test_loop_runs_with_noise_span_as_many_windows_in_every_window_mode():
    assert [resolution.loop_windows(window, True) for window in resolution.LENGTHS] == [64] * 4
    assert [resolution.loop_windows(window, False) for window in resolution.LENGTHS] == [64, 64, 32, 8]


def test_run_pairs_every_mode_corner_and_window_with_its_runs(monkeypatch):
    # Stand in for the block runs and the model, so that only the bookkeeping runs
    fitted_open, fitted_loop = parameters(), loop_parameters()
    monkeypatch.setattr(resolution, "prepare", lambda corner, folder: (fitted_open, "quiet", [f"seed_{index}" for index in range(16)]))
    monkeypatch.setattr(resolution, "prepare_loop", lambda corner, folder: (fitted_loop, "quiet", [f"seed_{index}" for index in range(8)], None))
    monkeypatch.setattr(resolution, "device_shares", lambda corner, estimate: [])
    seen = []

    def simulate(job, binary, folder):
        seen.append((job, binary))
        words = resolution.run_clocks(job)[1]
        values = np.array([0.0, 1.0] * (words // 2)) * (2 if job.noise else 1)
        return resolution.Outcome(values, values / 2, 1.0)

    monkeypatch.setattr(resolution, "simulate", simulate)
    rows, _ = resolution.run(2, ["tt", "ss_cold"], label="run A")
    keys = [(row["mode"], row["corner"], row["window"], row["output"]) for row in rows]
    assert len(keys) == len(set(keys)) == 16 + 16
    loop_long = next(row for row in rows if (row["mode"], row["corner"], row["window"], row["output"]) == ("loop", "ss_cold", 3, "word"))
    assert loop_long["inputs"] == 8 and loop_long["windows"] == 64
    assert sum(1 for job, _ in seen if job.mode == "loop") == 2 * 4 * 16
    assert loop_long["rms_counts"] == pytest.approx(0.5) and loop_long["quantization_counts"] == pytest.approx(0.25)
    assert sum(1 for job, _ in seen if job.mode == "open") == 2 * 4 * 32
    assert all(binary == ("quiet" if not job.noise else f"seed_{job.index}") for job, binary in seen)


def test_shares_of_a_corner_that_this_run_left_out_are_kept_or_read_again(tmp_path, monkeypatch):
    path = tmp_path / "shares.csv"
    earlier = [{"corner": "tt", "vin": 0.25, "device": "xloop.xl3", "block": "xloop", "share_pct": 25.8, "band_uv": 28.5}]
    resolution.write_shares(earlier, path)
    rows = table_rows(modes=("loop",), corners=("tt", "ss_cold"))
    given = [dict(earlier[0], corner="ss_cold", share_pct=30.0)]
    found = resolution.all_shares(rows, given, path)
    assert [(share["corner"], share["share_pct"]) for share in found] == [("tt", 25.8), ("ss_cold", 30.0)]
    monkeypatch.setattr(resolution, "OUT", tmp_path)
    with pytest.raises(resolution.ResolutionError, match="missing"):
        resolution.all_shares(rows, given, tmp_path / "none.csv")


def test_garbled_shares_fail(tmp_path):
    path = tmp_path / "shares.csv"
    path.write_text(",".join(resolution.SHARE_COLUMNS) + "\ntt,0.25,xloop.xl3,xloop,2x,28.5\n")
    with pytest.raises(resolution.ResolutionError, match="not a number"):
        resolution.read_shares(path)
