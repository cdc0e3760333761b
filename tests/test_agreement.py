"""Model agreement and channel-check tests."""

import math
import shutil
import subprocess

import numpy as np
import pytest

from kevco import agreement, check, counts, model, posts

CASES = model.ROOT / "tests/cases"
FAULTS = model.ROOT / "tests/faults"
RECORDED = CASES / "agreement_tt.txt"
RECORDED_SS_COLD = CASES / "agreement_ss_cold.txt"
FAST_CLOCKS = 1 << 12


def recorded(path=RECORDED, corner="tt"):
    """(Parameters, {input: transistor frequency}, {input: channel count}) of a recorded run."""
    lines = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    rows = {}
    for tag, *values in lines:
        rows.setdefault(tag, []).append([float(value) for value in values])
    (cubic,), ((duty, rest),), ((density, transconductance),) = rows["model_cubic"], rows["model_shape"], rows["model_noise"]
    parameters = model.Parameters(corner, tuple(cubic), duty, rest, density, transconductance,
                                  density * math.sqrt(model.BAND_HZ[1] - model.BAND_HZ[0]))
    transistors = {vin: frequency for vin, frequency in rows["transistor_frequency"]}
    channel = {vin: int(count) for vin, count in rows["channel_count"]}
    return parameters, transistors, channel


def patched_sources(folder, patch):
    """The model bench's sources with patch applied to a copy of the model, in folder."""
    (folder / "model").mkdir(parents=True)
    copied = folder / "model" / model.SOURCES[1].name
    shutil.copy(model.SOURCES[1], copied)
    with open(FAULTS / patch) as file:
        subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(folder)], stdin=file, check=True)
    assert copied.read_text() != model.SOURCES[1].read_text()
    return [model.SOURCES[0], copied, *model.SOURCES[2:]]


# Frequency error

FIVE = {0.1: 60e3, 0.175: 105e3, 0.25: 150e3, 0.325: 195e3, 0.4: 240e3}


def test_error_is_the_largest_difference_in_percent_of_span():
    modelled = {**FIVE, 0.175: 105e3 + 900, 0.325: 195e3 - 360}
    assert agreement.freq_error_pct(modelled, FIVE) == pytest.approx(0.5)


def test_a_model_at_twice_the_rate_is_far_off():
    doubled = {vin: 2 * frequency for vin, frequency in FIVE.items()}
    assert agreement.freq_error_pct(doubled, FIVE) == pytest.approx(240e3 / 180e3 * 100)


@pytest.mark.parametrize("first, second", [(0.175, 0.325), (0.325, 0.175)])
def test_error_picks_the_worst_input_in_either_order(first, second):
    modelled = {**FIVE, first: FIVE[first] + 1800, second: FIVE[second] - 900}
    assert agreement.freq_error_pct(dict(sorted(modelled.items(), reverse=first > second)), FIVE) == pytest.approx(1.0)


def test_error_in_percent_of_the_transistors_span_not_the_models():
    modelled = {**FIVE, 0.4: 240e3 + 18e3}
    assert agreement.freq_error_pct(modelled, FIVE) == pytest.approx(10.0)
    assert agreement.freq_error_pct(FIVE, modelled) == pytest.approx(18e3 / 198e3 * 100)


@pytest.mark.parametrize("inputs", [(0.1, 0.25, 0.4), (0.1, 0.175, 0.25, 0.325), (0.1, 0.15, 0.25, 0.325, 0.4)])
def test_error_needs_the_five_inputs(inputs):
    partial = {vin: 1e3 * (1 + vin) for vin in inputs}
    with pytest.raises(agreement.AgreementError, match="inputs"):
        agreement.freq_error_pct(partial, FIVE)
    with pytest.raises(agreement.AgreementError, match="inputs"):
        agreement.freq_error_pct(FIVE, partial)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_error_refuses_a_frequency_that_is_not_positive(value):
    with pytest.raises(agreement.AgreementError, match="not positive"):
        agreement.freq_error_pct({**FIVE, 0.25: value}, FIVE)


def test_error_refuses_a_flat_transistor_run():
    flat = {vin: 100e3 for vin in FIVE}
    with pytest.raises(agreement.AgreementError, match="span"):
        agreement.freq_error_pct(FIVE, flat)


# First-window counts

CHANNEL = {0.1: 31, 0.25: 79, 0.4: 127}


def test_counts_within_one_agree():
    assert agreement.count_misses({0.1: 32, 0.25: 78, 0.4: 127}, CHANNEL) == []


@pytest.mark.parametrize("step", [2, -2])
def test_counts_two_apart_miss_in_either_direction(step):
    assert agreement.count_misses({0.1: 31, 0.25: 79 + step, 0.4: 127}, CHANNEL) == [0.25]
    assert agreement.count_misses(CHANNEL, {0.1: 31, 0.25: 79 + step, 0.4: 127}) == [0.25]


def test_counts_of_a_model_at_twice_the_rate_miss_everywhere():
    assert agreement.count_misses({vin: 2 * count for vin, count in CHANNEL.items()}, CHANNEL) == [0.1, 0.25, 0.4]


@pytest.mark.parametrize("modelled", [{0.1: 31, 0.4: 127}, {0.1: 31, 0.25: 79, 0.4: 127, 0.175: 55},
                                      {0.1: 31, 0.25: "79", 0.4: 127}, {0.1: 31, 0.25: -1, 0.4: 127}])
def test_missing_or_garbled_counts_fail(modelled):
    with pytest.raises(agreement.AgreementError):
        agreement.count_misses(modelled, CHANNEL)


# The model from a recorded block run against the recorded transistors

def test_recorded_cases_say_where_they_come_from():
    assert RECORDED.read_text().splitlines()[0].startswith("# Copied from the log of `signoff sim")
    assert RECORDED_SS_COLD.read_text().splitlines()[0].startswith("# Copied from the log of `make channel-check`")


def test_model_agrees_with_the_recorded_transistors(tmp_path):
    parameters, transistors, channel = recorded()
    print(f"running the model at {', '.join(f'{vin:g}' for vin in agreement.INPUTS)} V")
    runs = agreement.model_runs(parameters, tmp_path, clocks=FAST_CLOCKS)
    error = agreement.freq_error_pct({vin: run.frequency for vin, run in runs.items()}, transistors)
    print(f"freq_error_pct {error:.4f}")
    assert error < 0.1
    assert agreement.count_misses({vin: runs[vin].first_count for vin in channel}, channel) == []


def test_model_with_doubled_fm_fails_the_agreement(tmp_path):
    parameters, transistors, channel = recorded()
    sources = patched_sources(tmp_path / "tree", "model_fm_doubled.patch")
    print("running the model with doubled FM")
    runs = agreement.model_runs(parameters, tmp_path / "runs", clocks=FAST_CLOCKS, sources=sources)
    for vin, run in runs.items():
        assert run.frequency == pytest.approx(2 * transistors[vin], rel=1e-3)
    error = agreement.freq_error_pct({vin: run.frequency for vin, run in runs.items()}, transistors)
    print(f"freq_error_pct {error:.4f}")
    assert error > 1.0
    assert agreement.count_misses({vin: runs[vin].first_count for vin in channel}, channel) == [0.1, 0.25, 0.4]


def test_model_without_its_xor_fails_only_the_count_comparison(tmp_path):
    parameters, transistors, channel = recorded()
    sources = patched_sources(tmp_path / "tree", "model_no_xor.patch")
    print("running the model without its XOR")
    runs = agreement.model_runs(parameters, tmp_path / "runs", clocks=FAST_CLOCKS, sources=sources)
    error = agreement.freq_error_pct({vin: run.frequency for vin, run in runs.items()}, transistors)
    print(f"freq_error_pct {error:.4f}")
    assert error < 0.1

    # Without the XOR the counter counts the clocks at which FM is high, about half of them. At
    # 0.4 V the ring runs near a quarter of the clock rate, where that is also the number of
    # edges, so only the lower inputs show the fault.
    assert agreement.count_misses({vin: runs[vin].first_count for vin in channel}, channel) == [0.1, 0.25]


def test_count_comparison_at_ss_cold_alone_fails_a_model_without_its_xor(tmp_path):
    # channel-check compares first-window counts only at the corners of its 'tool:' rows, today
    # ss_cold alone, so a counting fault must show there.
    parameters, transistors, channel = recorded(RECORDED_SS_COLD, "ss_cold")
    runs = agreement.model_runs(parameters, tmp_path / "good", clocks=FAST_CLOCKS)
    error = agreement.freq_error_pct({vin: run.frequency for vin, run in runs.items()}, transistors)
    print(f"freq_error_pct at ss_cold {error:.4f}")
    assert error < 0.1
    assert agreement.count_misses({vin: runs[vin].first_count for vin in channel}, channel) == []
    sources = patched_sources(tmp_path / "tree", "model_no_xor.patch")
    print("running the ss_cold model without its XOR")
    runs = agreement.model_runs(parameters, tmp_path / "runs", clocks=FAST_CLOCKS, sources=sources)
    print("first windows without the XOR:", {vin: runs[vin].first_count for vin in channel}, "against", channel)
    assert agreement.count_misses({vin: runs[vin].first_count for vin in channel}, channel) == [0.1, 0.25, 0.4]


# Ones of SD over the clocks of a run

def write_run(path, bits, run_edge=17, vdd=1.2):
    """An agreement run file whose SD reads bits at the clock edges after RUN rises on run_edge."""
    clocks = run_edge + 1 + len(bits)
    edges = 0.5e-6 + 1e-6 * np.arange(clocks)
    sd = np.zeros(clocks, dtype=int)
    sd[run_edge + 1:] = bits
    rows = [(0.0, 0.0, 0.0, 0.0)]
    for index, edge in enumerate(edges):
        # SD settles 0.2 us ahead of each edge, and the clock is high for half a period
        level = sd[index] * vdd
        run = vdd if edge > edges[run_edge] else 0.0
        rows += [(edge - 0.2e-6, 0.0, rows[-1][2], rows[-1][3]), (edge - 0.2e-6 + 1e-9, 0.0, level, run),
                 (edge - 0.5e-9, 0.0, level, run), (edge + 0.5e-9, vdd, level, run),
                 (edge + 0.4995e-6, vdd, level, vdd if edge >= edges[run_edge] else 0.0),
                 (edge + 0.5005e-6, 0.0, level, vdd if edge >= edges[run_edge] else 0.0)]
    rows.append((edges[-1] + 0.6e-6, 0.0, rows[-1][2], rows[-1][3]))
    path.write_text("time fm clk sd run\n" + "".join(f"{time:.12g} 0 {clk:.6g} {sd_level:.6g} {run:.6g}\n"
                                                   for time, clk, sd_level, run in rows))


def test_run_ones_counts_from_the_edge_after_run(tmp_path):
    bits = [0, 1, 1, 0, 0, 1, 0, 1, 0, 0]
    write_run(tmp_path / "run.txt", bits)
    assert agreement.run_ones(tmp_path / "run.txt", 1.2) == (len(bits), sum(bits))


def test_run_without_run_rising_is_refused(tmp_path):
    write_run(tmp_path / "run.txt", [0, 1, 0, 1], run_edge=17)
    text = (tmp_path / "run.txt").read_text().splitlines()
    flat = [text[0]] + [" ".join(line.split()[:-1] + ["0"]) for line in text[1:]]
    (tmp_path / "run.txt").write_text("\n".join(flat) + "\n")
    with pytest.raises(agreement.AgreementError, match="RUN never rises"):
        agreement.run_ones(tmp_path / "run.txt", 1.2)


def test_ones_of_a_model_without_its_xor_miss_at_ss_cold(tmp_path, capsys):
    # signoff's agreement bench compares the ones of SD over each run's clocks after RUN at every
    # corner, so a counting fault fails there. Here the good model's own ones stand for the channel's.
    parameters, _, _ = recorded(RECORDED_SS_COLD, "ss_cold")
    good = agreement.model_runs(parameters, tmp_path / "good", clocks=FAST_CLOCKS)
    clocks = {0.1: 107, 0.175: 64, 0.25: 47, 0.325: 37, 0.4: 27}
    channel = {vin: (clocks[vin], agreement.model_ones(run, clocks[vin])) for vin, run in good.items()}
    assert agreement.ones_misses(good, channel) == []
    sources = patched_sources(tmp_path / "tree", "model_no_xor.patch")
    faulty = agreement.model_runs(parameters, tmp_path / "faulty", clocks=FAST_CLOCKS, sources=sources)
    assert agreement.ones_misses(faulty, channel) == [0.1, 0.175, 0.25, 0.325, 0.4]
    assert "0.1 V, first 107 clocks after RUN" in capsys.readouterr().out


def test_ones_of_a_model_two_apart_miss_in_either_direction(tmp_path):
    parameters, _, _ = recorded(RECORDED_SS_COLD, "ss_cold")
    good = agreement.model_runs(parameters, tmp_path / "good", clocks=FAST_CLOCKS)
    for step in (2, -2):
        channel = {vin: (40, agreement.model_ones(run, 40) + (step if vin == 0.25 else 0)) for vin, run in good.items()}
        assert agreement.ones_misses(good, channel) == [0.25]


# channel-check on files made here

VDD = 1.2
CLOCK = 1e-6
FIRST_CLOCK = 0.5e-6
RUN_EDGE = 17
CLOCKS = 275
RAMP = 1e-9
CUBIC = (2.0e3, 600.0e3, 0.0, 0.0)
DUTY, REST = 0.52, 0.63


def steps(times, values, grid):
    """Levels of a signal that steps to values[i] at times[i], with 1 ns ramps, on grid."""
    order = np.searchsorted(np.asarray(times), grid, side="left")
    levels = np.concatenate([[0.0], np.asarray(values, dtype=float)])[order]
    return levels * VDD


def ring_edges(frequency, start, stop):
    """(times, levels) of FM from a ring released at start from the rest phase."""
    times, levels = [], []
    cycle = 1
    while True:
        for phase, level in ((cycle, 1), (cycle + DUTY, 0)):
            time = start + (phase - REST) / frequency
            if time > stop:
                return times, levels
            times.append(time)
            levels.append(level)
        cycle += 1


def sd_bits(edges, fm_times, fm_levels):
    """SD at each clock edge: the XOR of FM's samples at that edge and the one before, from RUN on."""
    samples = np.zeros(len(edges), dtype=int)
    for index in range(RUN_EDGE + 1, len(edges)):
        before = [level for time, level in zip(fm_times, fm_levels) if time < edges[index]]
        samples[index] = before[-1] if before else 0
    sd = np.zeros(len(edges), dtype=int)
    sd[1:] = samples[1:] ^ samples[:-1]
    return sd


def write_window(path, frequency):
    """A channel window file of a ring at frequency, as the channel deck writes it. Returns COUNT."""
    edges = FIRST_CLOCK + CLOCK * np.arange(CLOCKS)
    fm_times, fm_levels = ring_edges(frequency, edges[RUN_EDGE], edges[-1] + CLOCK)
    sd = sd_bits(edges, fm_times, fm_levels)
    last = RUN_EDGE + 256
    count = int(sd[RUN_EDGE:last].sum())
    grid = set()
    for time in [*edges, *(edges + CLOCK / 2), *fm_times]:
        grid.update((time - RAMP / 2, time + RAMP / 2))
    grid = np.unique(np.round([0.0, *(time for time in grid if time > 0)], 15))
    clock = steps(sorted([*edges, *(edges + CLOCK / 2)]), [1, 0] * CLOCKS, grid)
    columns = {"clk": clock, "sd": steps(edges + 2e-9, sd, grid), "fm": steps(fm_times, fm_levels, grid),
               "valid": steps([edges[last] + 2e-9, edges[last + 1] + 2e-9], [1, 0], grid)}
    for bit in range(counts.COUNT_BITS):
        columns[f"count{bit}"] = steps([edges[last] + 2e-9], [(count >> bit) & 1], grid)
    for bit in range(counts.LENGTH_BITS):
        columns[f"length{bit}"] = steps([0.0], [0], grid)
    names = posts.WAVES
    rows = np.column_stack([grid, *(columns[name] for name in names)])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("time " + " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows) + "\n")
    return count


def write_agreement(path, frequency, periods=3.3):
    """An agreement run file of a ring at frequency, as the agreement deck writes it, with FM
    timed from RUN and SD from FM's samples at the clock edges after it."""
    start = FIRST_CLOCK + CLOCK * RUN_EDGE
    stop = start + (periods + 0.4) / frequency
    clocks = RUN_EDGE + 1 + int((stop - start) / CLOCK)
    edges = FIRST_CLOCK + CLOCK * np.arange(clocks)
    fm_times, fm_levels = ring_edges(frequency, start, stop)
    sd = sd_bits(edges, fm_times, fm_levels)
    grid = set()
    for time in [*edges, *(edges + CLOCK / 2), *fm_times, edges[RUN_EDGE] + 2e-9]:
        grid.update((time - RAMP / 2, time + RAMP / 2))
    grid = np.unique(np.round([0.0, *(time for time in grid if time > 0)], 15))
    grid = grid[grid <= stop]
    columns = {"fm": steps(fm_times, fm_levels, grid),
               "clk": steps(sorted([*edges, *(edges + CLOCK / 2)]), [1, 0] * clocks, grid),
               "sd": steps(edges + 2e-9, sd, grid), "run": steps([edges[RUN_EDGE] + 2e-9], [1], grid)}
    rows = np.column_stack([grid, *columns.values()])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("time " + " ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows) + "\n")


def ring(vin):
    return float(np.polyval(CUBIC[::-1], vin))


STEADY_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


@pytest.fixture
def check_folder(tmp_path, monkeypatch):
    """channel-check's agreement runs at tt for a ring that follows CUBIC, and the model fitted to it."""
    monkeypatch.setattr(check, "OUT", tmp_path)
    for vin in agreement.INPUTS:
        write_agreement(check.agreement_file("tt", vin), ring(vin))
        (check.agreement_folder("tt", vin) / "run.log").write_text(STEADY_LOG)
    return model.Parameters("tt", CUBIC, DUTY, REST, 0.0, 5e-6, 0.0)


def test_agreement_runs_give_their_frequencies(check_folder):
    frequencies = check.transistor_frequencies("tt")
    assert sorted(frequencies) == sorted(agreement.INPUTS)
    for vin, frequency in frequencies.items():
        assert frequency == pytest.approx(ring(vin), rel=1e-6)


def test_check_agrees_with_a_matching_model(check_folder, capsys):
    error, misses = check.agreement_corner("tt", check_folder)
    assert error < 0.01
    assert misses == []
    out = capsys.readouterr().out
    assert "freq_error_pct = " in out
    for vin in agreement.INPUTS:
        assert f"agreement: {vin:g} V, first " in out


def test_check_with_a_doubled_model_misses_frequency_and_ones(check_folder, monkeypatch, tmp_path):
    sources = patched_sources(tmp_path / "tree", "model_fm_doubled.patch")
    original = agreement.model_runs
    monkeypatch.setattr(agreement, "model_runs", lambda *args, **kwargs: original(*args, **{**kwargs, "sources": sources}))
    error, misses = check.agreement_corner("tt", check_folder)
    assert error > 1.0
    assert misses == list(agreement.INPUTS)


def test_check_without_an_agreement_run_fails(check_folder):
    check.agreement_file("tt", 0.325).unlink()
    with pytest.raises(counts.WaveformError, match="missing"):
        check.transistor_frequencies("tt")


def test_check_refuses_a_run_from_a_transient_operating_point(check_folder):
    with open(check.agreement_folder("tt", 0.325) / "run.log", "a") as log:
        log.write("Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(counts.WaveformError, match="took a transient one"):
        check.transistor_frequencies("tt")


def test_check_with_a_cut_agreement_run_fails(check_folder):
    path = check.agreement_file("tt", 0.25)
    path.write_text(path.read_text()[: len(path.read_text()) // 2])
    with pytest.raises((counts.WaveformError, model.ModelError, agreement.AgreementError)):
        check.agreement_corner("tt", check_folder)


def test_window_file_gives_its_count(tmp_path, monkeypatch):
    monkeypatch.setattr(check, "OUT", tmp_path)
    assert write_window(check.window_file("tt", 0.25), ring(0.25)) == 77
    assert posts.channel_window(check.window_file("tt", 0.25), VDD, 0.25) == 77


# channel-check's plan

def pending_file(tmp_path, *rows):
    """A pending list with one row for each (key, reason)."""
    path = tmp_path / "pending"
    path.write_text("# test pending list, written by tests/test_agreement.py\n" +
                    "".join(f"{key}  {reason}\n" for key, reason in rows))
    return path


def labels(pending):
    return [job[0] for job in check.jobs(check.tool_rows(pending))]


CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_bcs", "ff_hot_wcs"]
STARTUP_RUNS = [f"startup {corner} {tramp} s {vin} V" for corner in CORNERS for tramp in ("1e-05", "0.001")
                for vin in ("0.1", "0.4")]
RESET_RUNS = ["reset pulse ss_cold 0.1 V", "channel ss_cold 0.1 V"]


def agreement_runs(corner):
    return [f"agreement {corner} {vin:g} V" for vin in agreement.INPUTS]


def test_plan_of_the_project_pending_list():
    rows = [row["name"] for row in check.tool_rows(check.PENDING)]
    assert {"channel_midscale_ff_hot", "channel_midscale_ss_cold", "model_agreement_ss_cold"} <= set(rows)
    assert "channel_midscale_tt" not in rows and "model_agreement_tt" not in rows
    found = labels(check.PENDING)
    assert [label for label in found if label.startswith("agreement ")] == agreement_runs("ss_cold")
    assert [label for label in found if label.startswith("channel ")] == [
        f"channel {corner} {vin} V" for vin, corner in [("0.4", "ss_cold"), ("0.4", "ff_hot"), ("0.25", "ss_cold"),
                                                        ("0.25", "ff_hot"), ("0.1", "ss_cold"), ("0.1", "ff_hot")]]
    assert [label for label in found if label.startswith("loop window ")] == [
        f"loop window {corner} {vin} V" for vin in ("0.4", "0.1") for corner in ("ss_cold", "ff_hot")]
    assert "reset pulse ss_cold 0.1 V" in found
    assert not [label for label in found if label.startswith("fault")]


def test_plan_starts_every_run_in_order_of_its_expected_cost(tmp_path):
    pending = pending_file(tmp_path, ("kevco:spec:model_agreement_ss_cold", "tool: stopped"),
                           ("kevco:spec:supply_power", "tool: stopped"), ("kevco:spec:channel_midscale_tt", "tool: stopped"),
                           ("kevco_loop:spec:loop_count_tt", "tool: stopped"), ("kevco:spec:core_startup", "tool: stopped"))
    plan = check.jobs(check.tool_rows(pending))
    costs = [check.expected_cost(job) for job in plan]
    assert costs == sorted(costs, reverse=True)
    assert plan[0][0] == "loop window tt 0.1 V" and plan[-1][0].startswith("startup ")


def test_run_without_an_expected_cost_is_refused():
    with pytest.raises(check.CheckError, match="no expected cost"):
        check.expected_cost(("unknown run tt",))


def test_plan_with_a_run_without_an_expected_cost_fails(tmp_path, monkeypatch, capsys):
    pending = pending_file(tmp_path, ("kevco:spec:core_startup", "tool: stopped"))
    costs = {name: cost for name, cost in check.EXPECTED_CPU_SECONDS.items() if name != "startup"}
    monkeypatch.setattr(check, "EXPECTED_CPU_SECONDS", costs)
    with pytest.raises(check.CheckError, match="no expected cost for the run startup tt"):
        check.jobs(check.tool_rows(pending))
    assert check.main(["-j", "1", "--pending", str(pending)]) == 1
    assert capsys.readouterr().out.strip().endswith("CHANNEL-CHECK FAIL")


def test_stand_ins_of_the_stopped_rows_start_longest_first(tmp_path):
    pending = pending_file(tmp_path, ("kevco:spec:channel_midscale_ff_hot", "tool: stopped"),
                           ("kevco:spec:channel_midscale_ss_cold", "tool: stopped"),
                           ("kevco:spec:model_agreement_ss_cold", "tool: stopped"), ("kevco:spec:core_startup", "tool: stopped"),
                           ("kevco_loop:spec:loop_count_ss_cold", "tool: stopped"),
                           ("kevco_loop:spec:loop_agreement_density_ff_hot", "tool: stopped"))
    plan = check.jobs(check.tool_rows(pending))
    assert [job[0] for job in plan[:11]] == [
        "loop window ss_cold 0.4 V", "loop window ff_hot 0.4 V", "channel ss_cold 0.4 V", "channel ff_hot 0.4 V",
        "channel ss_cold 0.25 V", "loop window ss_cold 0.1 V", "loop window ff_hot 0.1 V", "channel ff_hot 0.25 V",
        "reset pulse ss_cold 0.1 V", "channel ss_cold 0.1 V", "channel ff_hot 0.1 V"]
    assert [job[0] for job in plan[11:16]] == agreement_runs("ss_cold")
    assert [job[0] for job in plan[16:19]] == ["model block runs ss_cold", f"{check.LOOP_BLOCKS} ss_cold",
                                               f"{check.LOOP_BLOCKS} ff_hot"]
    assert [job[0] for job in plan[19:]] == STARTUP_RUNS
    costs = [check.expected_cost(job) for job in plan]
    assert costs == sorted(costs, reverse=True)


@pytest.mark.parametrize("given", [["channel ss_cold 0.1 V", "channel ss_cold 0.4 V"],
                                   ["channel ss_cold 0.4 V", "channel ss_cold 0.1 V"]])
def test_unequal_costs_start_longest_first_in_either_order(given):
    assert [job[0] for job in check.longest_first([(label,) for label in given])] == [
        "channel ss_cold 0.4 V", "channel ss_cold 0.1 V"]


def test_equal_costs_keep_the_plan_order():
    given = [("startup tt 0.001 s 0.4 V",), ("agreement ss_cold 0.1 V",), ("startup tt 1e-05 s 0.1 V",)]
    assert check.longest_first(given) == [given[1], given[0], given[2]]


def test_corner_without_a_figure_of_its_own_takes_its_kinds_largest():
    assert check.expected_cost(("channel tt 0.1 V",)) == check.expected_cost(("channel ss_cold 0.4 V",))
    assert check.expected_cost(("channel ss_cold 0.1 V",)) < check.expected_cost(("channel ss_cold 0.25 V",))
    assert check.expected_cost(("loop window tt 0.1 V",)) == check.EXPECTED_CPU_SECONDS["loop window"]


def test_plan_prints_the_order_and_runs_nothing(tmp_path, monkeypatch, capsys):
    pending = pending_file(tmp_path, ("kevco:spec:channel_midscale_ss_cold", "tool: stopped"))

    def refused(job):
        raise AssertionError(f"{job[0]} started")

    monkeypatch.setattr(check, "simulate", refused)
    assert check.main(["-j", "2", "--plan", "--pending", str(pending)]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if ". " in line and "CPU-s" in line]
    assert [line.split(". ", 1)[1].split(",")[0] for line in lines] == [
        "channel ss_cold 0.4 V", "channel ss_cold 0.25 V", "reset pulse ss_cold 0.1 V", "channel ss_cold 0.1 V"]


def test_startup_row_runs_every_corner_ramp_and_input_on_the_drawn_chain(monkeypatch, tmp_path):
    pending = pending_file(tmp_path, ("kevco:spec:core_startup", "tool: stopped"))
    assert labels(pending) == [*RESET_RUNS, *STARTUP_RUNS]
    seen = {}
    monkeypatch.setattr(check.spice, "run", lambda *args, **kwargs: seen.update(args=args, kwargs=kwargs))
    job = next(job for job in check.jobs(check.tool_rows(pending)) if job[0] == "startup ss_cold_bcs 1e-05 s 0.4 V")
    check.simulate(job)
    assert seen["args"][:2] == (check.STARTUP, "ss_cold_bcs") and seen["args"][3] == "limited"
    assert seen["args"][4] == {"tramp": 1e-05, "vin": 0.4}
    assert seen["kwargs"]["cells"] == check.spice.DRAWN


def test_startup_row_takes_the_longest_settling_and_refuses_a_run_without_figure(monkeypatch, tmp_path):
    pending = pending_file(tmp_path, ("kevco:spec:core_startup", "tool: stopped"))
    row = check.tool_rows(pending)[0]
    times = {(1e-05, 0.1): 0.3e-6, (1e-05, 0.4): 2.1e-6, (1e-3, 0.1): 0.0, (1e-3, 0.4): 1.0e-6}

    def post(bench, folder):
        for (tramp, vin), settle in times.items():
            if folder == check.startup_folder("tt", tramp, vin):
                return settle
        raise check.settle.NoFigure("FM gives 1 rising edge")

    monkeypatch.setattr(check.settle, "post", post)
    assert check.startup_corner(row, "tt") == pytest.approx(2.1)
    with pytest.raises(check.CheckError, match="no figure, because FM gives 1 rising edge"):
        check.startup_corner(row, "ss_cold")


def test_plan_of_the_agreement_row_is_signoffs_agreement_bench_and_nothing_more(tmp_path):
    pending = pending_file(tmp_path, ("kevco:spec:model_agreement_ss_cold", "tool: stopped"))
    found = labels(pending)
    assert sorted(found) == sorted([*agreement_runs("ss_cold"), "model block runs ss_cold", *RESET_RUNS])


def test_typical_window_row_plans_the_three_typical_windows(tmp_path):
    pending = pending_file(tmp_path, ("kevco:spec:channel_midscale_tt", "tool: stopped at tt"),
                           ("kevco:faults:bias_no_startup", "not caught"))
    assert sorted(labels(pending)) == sorted(["channel tt 0.4 V", "channel tt 0.25 V", "channel tt 0.1 V", *RESET_RUNS])


def test_plan_runs_the_agreement_inputs_at_the_agreement_corners_only(tmp_path):
    pending = pending_file(tmp_path, ("kevco:spec:model_agreement_tt", "tool: stopped"),
                           ("kevco:spec:model_agreement_ss_cold", "tool: stopped"))
    found = labels(pending)
    assert [label for label in found if label.startswith("agreement ")] == [*agreement_runs("tt"), *agreement_runs("ss_cold")]
    assert [label for label in found if label.startswith("model ")] == ["model block runs tt", "model block runs ss_cold"]
    assert [label for label in found if label.startswith("channel ")] == ["channel ss_cold 0.1 V"]
    assert not [label for label in found if "ff_hot" in label]


@pytest.mark.parametrize("key", ["kevco:spec:osc_fmax", "kevco_core:spec:core_linearity", "kevco:spec:no_such_row",
                                 "kevco:spec:*", "kevco:spec", "kevco_power:spec:standby_current"])
def test_tool_row_that_no_run_stands_in_for_fails(tmp_path, key, capsys):
    pending = pending_file(tmp_path, ("kevco:spec:supply_power", "tool: stopped"), (key, "tool: stopped"))
    with pytest.raises(check.CheckError, match="line 3"):
        check.tool_rows(pending)
    assert check.main(["-j", "1", "--pending", str(pending)]) == 1
    assert capsys.readouterr().out.strip().endswith("CHANNEL-CHECK FAIL")


def test_counter_wake_rows_plan_the_counter_wake_at_their_corners_and_nothing_more(tmp_path):
    pending = pending_file(tmp_path, ("kevco_power:spec:counter_wake_rail", "tool: stopped"),
                           ("kevco_power:spec:counter_wake_outputs", "tool: stopped"))
    found = labels(pending)
    assert sorted(found) == sorted(["counter wake tt", "counter wake ss_cold", "counter wake ff_hot", *RESET_RUNS])
    job = next(job for job in check.jobs(check.tool_rows(pending)) if job[0] == "counter wake ss_cold")
    assert job[1] == check.COUNTER_WAKE and job[6] == ["counter_wake.txt"]


def counter_wake_run(tmp_path, monkeypatch, waves):
    """A stand-in folder of the counter wake at tt holding a test case's log and waves."""
    monkeypatch.setattr(check, "OUT", tmp_path)
    folder = tmp_path / "counter_wake_tt"
    folder.mkdir()
    shutil.copy(CASES / "counter_wake_run.log", folder / "run.log")
    shutil.copy(CASES / waves, folder / "counter_wake.txt")


@pytest.mark.parametrize("waves, strays", [("counter_wake_held.txt", 0), ("counter_wake_count_stray.txt", 1)])
def test_counter_wake_figures_from_the_stand_in_folder(tmp_path, monkeypatch, waves, strays):
    counter_wake_run(tmp_path, monkeypatch, waves)
    found = check.counter_wake_corner("tt", 1.2)
    assert found["rail_up_us"] == pytest.approx(0.1, abs=1e-6)
    assert found["stray_outputs"] == strays


@pytest.mark.parametrize("waves, problem", [("counter_wake_late_rail.txt", "no figure, because"),
                                            ("counter_wake_truncated.txt", "before the run.s stop")])
def test_counter_wake_without_a_figure_fails_the_stand_in(tmp_path, monkeypatch, waves, problem):
    counter_wake_run(tmp_path, monkeypatch, waves)
    with pytest.raises(check.CheckError, match=problem):
        check.counter_wake_corner("tt", 1.2)


def test_rows_that_are_not_tool_rows_plan_only_the_reset_windows(tmp_path):
    pending = pending_file(tmp_path, ("kevco:spec:supply_power", "not met: 41 uW"), ("kevco:faults:x", "tool is wrong"))
    assert labels(pending) == RESET_RUNS


def test_agreement_runs_use_the_limited_build_on_the_drawn_core(monkeypatch, tmp_path):
    seen = {}
    monkeypatch.setattr(check.spice, "run", lambda *args, **kwargs: seen.update(args=args, kwargs=kwargs))
    pending = pending_file(tmp_path, ("kevco:spec:model_agreement_tt", "tool: stopped"))
    job = next(job for job in check.jobs(check.tool_rows(pending)) if job[0] == "agreement tt 0.175 V")
    check.simulate(job)
    assert seen["args"][:2] == (agreement.DECK, "tt") and seen["args"][3] == "limited"
    assert seen["kwargs"]["init"] == ["set inputs = ( 0.175 )"]
    assert seen["kwargs"]["cells"] == check.spice.DRAWN


def test_row_without_its_own_corners_is_refused(tmp_path):
    pending = pending_file(tmp_path, ("kevco:spec:model_agreement_ss_cold", "tool: stopped"))
    row = dict(check.tool_rows(pending)[0])
    del row["corners"]
    with pytest.raises(check.CheckError, match="lists no corners"):
        check.corner_names(row)


def test_unreadable_plan_fails_with_the_verdict_line(monkeypatch, capsys):
    def refused(pending):
        raise check.CheckError("the locked limits have no row model_agreement_ss_cold")

    monkeypatch.setattr(check, "tool_rows", refused)
    assert check.main(["-j", "1"]) == 1
    assert capsys.readouterr().out.strip().endswith("CHANNEL-CHECK FAIL")


# channel-check's share of the cores

def test_cores_start_with_the_jobs_given_and_grow_by_each_handed_line(tmp_path):
    handed = tmp_path / "handed"
    cores = check.Cores(3, handed, most=8)
    assert cores.allowed() == 3
    handed.write_text("5\n")
    assert cores.allowed() == 8
    handed.write_text("1\n3\n")
    assert cores.allowed() == 7
    handed.write_text("5\n3\n1\n")
    assert cores.allowed() == 8


def test_cores_without_a_file_keep_the_jobs_given(tmp_path):
    assert check.Cores(2, None, most=8).allowed() == 2
    assert check.Cores(2, tmp_path / "never_written", most=8).allowed() == 2


def test_cores_refuse_a_garbled_line(tmp_path):
    handed = tmp_path / "handed"
    handed.write_text("3\nthree\n")
    with pytest.raises(check.CheckError, match="not a number of cores"):
        check.Cores(1, handed).allowed()


def test_cores_start_one_more_run_after_a_look_with_a_whole_core_idle():
    clock = {"now": 0.0, "idle": 0.0}
    cores = check.Cores(1, None, most=4, poll_seconds=1.0, idle=lambda: (clock["now"], clock["idle"]), idle_seconds=5.0)
    cores.running = 1
    # First look opens the poll
    assert not cores.idle_core()
    clock["now"], clock["idle"] = 3.0, 3.0
    assert not cores.idle_core()
    # Half a core idle over a whole look
    clock["now"], clock["idle"] = 5.0, 2.5
    assert not cores.idle_core()
    # A core and a half idle over the next
    clock["now"], clock["idle"] = 10.0, 10.0
    assert cores.idle_core()


def test_cores_count_the_runs_started_on_idle_cores():
    clock = {"now": 0.0}

    def idle():
        clock["now"] += 5.0
        return clock["now"], 2 * clock["now"]

    cores = check.Cores(1, None, most=3, poll_seconds=0.0, idle=idle, idle_seconds=5.0)
    for _ in range(3):
        cores.acquire()
    assert cores.running == 3
    assert cores.idle_starts == 2


def test_machine_idle_reads_idle_and_iowait(tmp_path):
    stat = tmp_path / "stat"
    ticks = __import__("os").sysconf("SC_CLK_TCK")
    stat.write_text(f"cpu  100 0 50 {3 * ticks} {ticks} 0 0 0 0 0\ncpu0 1 2 3 4 5\n")
    assert check.machine_idle(stat)[1] == 4.0
    stat.write_text("intr 1 2 3\n")
    with pytest.raises(check.CheckError, match="not the CPU times"):
        check.machine_idle(stat)
    with pytest.raises(check.CheckError, match="cannot read"):
        check.machine_idle(tmp_path / "missing")


def test_runs_start_longest_first_and_take_handed_cores(tmp_path, monkeypatch):
    handed = tmp_path / "handed"
    started, running, most = [], [0], [0]
    gate = __import__("threading").Lock()

    def simulate(job):
        with gate:
            started.append(job[0])
            running[0] += 1
            most[0] = max(most[0], running[0])
            if len(started) == 2:
                handed.write_text("2\n")
        __import__("time").sleep(0.5)
        with gate:
            running[0] -= 1
        return job[0]

    monkeypatch.setattr(check, "simulate", simulate)
    every = [(f"run {index}",) for index in range(6)]
    outcomes = check.run_all(every, check.Cores(1, handed, most=8, poll_seconds=0.01))
    assert outcomes == [job[0] for job in every]
    assert started == [job[0] for job in every]
    assert 1 < most[0] <= 3
