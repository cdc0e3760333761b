"""Loop-mode posts."""

from pathlib import Path

import numpy as np
import pytest

from kevco import check, counts, loop, loop_record


VDD = 1.2
CASES = Path(__file__).parent / "cases"
LOGIC_UW = 3.0
PERIOD = 1e-6
FIRST_EDGE = 0.5e-6
STEP = 20e-9


def loop_waves(count_edges=66 + loop.SETTLE_CLOCKS + 256, looped=True, counted_ua=10.0, other_ua=50.0, drop_fm=None, count_offset=0):
    """A loop-mode run whose SD is high at every edge k with k % 9 in (0, 4), from edge 66 on.

    FM toggles half a clock after edge k - 2 for each one read at edge k, VALID rises 0.3 us after
    the edge that closes the window ending at count_edges, and the supply draws counted_ua over
    the counted window's bits and other_ua elsewhere."""
    stop = FIRST_EDGE + (count_edges + 2) * PERIOD
    time = np.arange(0.0, stop, STEP)
    index = np.floor((time - FIRST_EDGE) / PERIOD + 0.5).astype(int)
    phase = (time - FIRST_EDGE) % PERIOD
    clk = np.where(phase < PERIOD / 2, VDD, 0.0)
    ones_at = [k for k in range(66, count_edges + 1) if k % 9 in (0, 4)]
    sd = np.where(np.isin(index, ones_at), VDD, 0.0)
    toggles = sorted(FIRST_EDGE + (k - 2) * PERIOD + PERIOD / 2 + 5e-9 for k in ones_at if k != drop_fm)
    fm = np.where(np.searchsorted(toggles, time) % 2 == 1, VDD, 0.0)
    closes = FIRST_EDGE + (count_edges - 1) * PERIOD
    valid = np.where(time > closes + 0.3e-6, VDD, 0.0)
    window = [k for k in ones_at if count_edges - 256 <= k < count_edges]
    count = len(window) + count_offset
    waves = {"time": time, "clk": clk, "sd": sd, "fm": fm, "valid": valid,
             "looped": np.full_like(time, VDD if looped else 0.0)}
    for bit in range(counts.COUNT_BITS):
        waves[f"count{bit}"] = np.where(time > closes + 0.3e-6, VDD * ((count >> bit) & 1), 0.0)
    for bit in range(counts.LENGTH_BITS):
        waves[f"length{bit}"] = np.zeros_like(time)
    start, end = FIRST_EDGE + (count_edges - 258) * PERIOD, FIRST_EDGE + (count_edges - 2) * PERIOD
    waves["supply"] = np.where((time >= start) & (time <= end), counted_ua, other_ua) * 1e-6
    return waves, len(window)


def test_window_gives_the_count_its_error_and_the_counted_windows_power():
    waves, ones = loop_waves()
    figures = loop.window_figures(waves, VDD, 0.25, LOGIC_UW)
    assert figures["count"] == ones
    assert figures["expected_count"] == pytest.approx(256 * 0.25 / 0.9)
    assert figures["count_error_counts"] == pytest.approx(abs(ones - 256 * 0.25 / 0.9))
    assert figures["analog_power_uw"] == pytest.approx(12.0, rel=0.01)
    assert figures["logic_power_uw"] == LOGIC_UW
    assert figures["power_uw"] == pytest.approx(12.0 + LOGIC_UW, rel=0.01)


def test_error_is_a_distance_on_either_side():
    waves, ones = loop_waves()
    low = loop.window_figures(waves, VDD, (ones + 3) * 0.75 * VDD / 256, LOGIC_UW)["count_error_counts"]
    high = loop.window_figures(waves, VDD, (ones - 3) * 0.75 * VDD / 256, LOGIC_UW)["count_error_counts"]
    assert low == pytest.approx(3) and high == pytest.approx(3)


def test_count_that_differs_from_sd_is_refused():
    waves, _ = loop_waves(count_offset=1)
    with pytest.raises(loop.LoopError, match="COUNT is"):
        loop.window_figures(waves, VDD, 0.4, LOGIC_UW)


def test_valid_before_the_settling_span_and_a_window_is_refused():
    waves, _ = loop_waves(count_edges=322)
    with pytest.raises(loop.LoopError, match="before the loop mode's settling span"):
        loop.window_figures(waves, VDD, 0.4, LOGIC_UW)


def test_count_without_looped_is_refused():
    waves, _ = loop_waves(looped=False)
    with pytest.raises(loop.LoopError, match="LOOPED is low"):
        loop.window_figures(waves, VDD, 0.4, LOGIC_UW)


@pytest.mark.parametrize("dropped", [103, 301])
def test_missed_fm_edge_in_the_span_or_the_window_is_refused(dropped):
    waves, _ = loop_waves(drop_fm=dropped)
    with pytest.raises(counts.WaveformError, match="FM has"):
        loop.window_figures(waves, VDD, 0.4, LOGIC_UW)


def test_startup_errors_in_percent_of_each_reference():
    values = loop.startup_line("x\nloop_startup run_at 9.55e-05 id_ref 1.1e-06 id_run 1.045e-06 copy_ref 2e-07 copy_run 2.2e-07\n")
    figures = loop.startup_figures(values)
    assert figures["id_error_pct"] == pytest.approx(5.0)
    assert figures["copy_error_pct"] == pytest.approx(10.0)


@pytest.mark.parametrize("text", ["", "loop_startup id_ref 1e-6\n", "loop_startup id_ref x\n",
                                  "loop_startup id_ref 1e-6 id_run 1e-6\nloop_startup id_ref 1e-6 id_run 1e-6\n"])
def test_startup_line_that_cannot_be_read_is_refused(text):
    with pytest.raises(loop.LoopError):
        loop.startup_figures(loop.startup_line(text))


def test_startup_without_a_running_reference_is_refused():
    with pytest.raises(loop.LoopError, match="running state"):
        loop.startup_figures({"id_ref": 0.0, "id_run": 1e-6, "copy_ref": 1e-7, "copy_run": 1e-7})


def test_loop_tool_rows_plan_the_window_first_and_the_startup_runs(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# test pending list, written by tests/test_loop.py\n"
                       "kevco_loop:spec:loop_count_tt  tool: stopped\n"
                       "kevco_loop:spec:loop_power_tt  tool: stopped\n"
                       "kevco_loop:spec:loop_startup_copy  tool: stopped\n")
    rows = check.tool_rows(pending)
    assert [row["name"] for row in rows] == ["loop_count_tt", "loop_power_tt", "loop_startup_copy"]
    labels = [job[0] for job in check.jobs(rows)]
    assert labels == ["loop window tt 0.1 V", "loop window tt 0.4 V", "reset pulse ss_cold 0.1 V", "channel ss_cold 0.1 V",
                      "loop startup ss_cold", "loop startup ff_hot", f"{check.LOOP_BLOCKS} tt"]


def test_loop_row_without_a_stand_in_is_refused(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("kevco_loop:spec:loop_opamp_pm_shorted  tool: stopped\n")
    with pytest.raises(check.CheckError, match="which no run of this check gives"):
        check.tool_rows(pending)


def square(time, frequency, start=0.0):
    return np.where((time >= start) & (((time - start) * frequency) % 1 < 0.5), VDD, 0.0)


def test_fastest_ring_is_the_shortest_period_not_half_of_it():
    time = np.arange(0.0, 100e-6, 5e-9)
    fm = np.where(time < 50e-6, square(time, 100e3), square(time, 250e3, 50e-6))
    fastest = loop_record.ring_fmax({"time": time, "fm": fm}, VDD / 2, 0.0)
    assert fastest == pytest.approx(250e3, rel=0.01)


def test_fastest_ring_without_edges_is_refused():
    time = np.arange(0.0, 10e-6, 5e-9)
    with pytest.raises(loop.LoopError, match="fewer than two edges"):
        loop_record.ring_fmax({"time": time, "fm": np.zeros_like(time)}, VDD / 2, 0.0)


def step_waves(tau=10e-6, step_at=200e-6, stop=450e-6, ringing=None, height=0.2):
    """LFS stepping by height at step_at, as a single pole of tau, or as a second-order step of
    the damping and natural frequency in ringing."""
    time = np.arange(0.0, stop, 10e-9)
    clk = np.where(((time - FIRST_EDGE) % PERIOD) < PERIOD / 2, VDD, 0.0)
    run = np.where(time > 65.6e-6, VDD, 0.0)
    since = np.maximum(time - step_at, 0.0)
    if ringing is None:
        rise = 1 - np.exp(-since / tau)
    else:
        damping, natural = ringing
        damped = natural * np.sqrt(1 - damping ** 2)
        rise = 1 - np.exp(-damping * natural * since) * (np.cos(damped * since)
                                                          + damping / np.sqrt(1 - damping ** 2) * np.sin(damped * since))
    lfs = 0.5 + height * np.where(time > step_at, rise, 0.0)
    index = np.floor((time - FIRST_EDGE) / PERIOD + 0.5).astype(int)
    ones_at = [k for k in range(60, int(stop / PERIOD) + 2) if k % 3 == 0]
    sd = np.where(np.isin(index, ones_at), VDD, 0.0)
    toggles = sorted(FIRST_EDGE + (k - 2) * PERIOD + PERIOD / 2 + 5e-9 for k in ones_at)
    fm = np.where(np.searchsorted(toggles, time) % 2 == 1, VDD, 0.0)
    return {"time": time, "clk": clk, "sd": sd, "fm": fm, "lfs": lfs, "run": run}


def test_step_settles_in_three_time_constants_to_five_percent():
    figures = loop_record.step_figures(step_waves(), VDD)
    assert figures["lfs_before_v"] == pytest.approx(0.5, abs=1e-4)
    assert figures["lfs_after_v"] == pytest.approx(0.7, abs=1e-4)
    assert figures["settle_us"] == pytest.approx(30.0, abs=1.5)


def test_slower_step_settles_later():
    assert loop_record.step_figures(step_waves(tau=20e-6), VDD)["settle_us"] == pytest.approx(60.0, abs=1.5)


def test_single_pole_step_has_no_overshoot():
    assert loop_record.step_figures(step_waves(), VDD)["overshoot_pct"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("height", [0.2, -0.1])
def test_overshoot_of_a_second_order_step_in_either_direction(height):
    damping = 0.5
    expected = 100 * np.exp(-damping * np.pi / np.sqrt(1 - damping ** 2))
    waves = step_waves(ringing=(damping, 2 * np.pi * 20e3), height=height)
    assert loop_record.step_figures(waves, VDD)["overshoot_pct"] == pytest.approx(expected, abs=0.5)


def test_less_damped_step_overshoots_more():
    light = loop_record.step_figures(step_waves(ringing=(0.3, 2 * np.pi * 20e3)), VDD)["overshoot_pct"]
    heavy = loop_record.step_figures(step_waves(ringing=(0.7, 2 * np.pi * 20e3)), VDD)["overshoot_pct"]
    assert light == pytest.approx(37.2, abs=0.7) and heavy == pytest.approx(4.6, abs=0.5)


def test_step_that_never_moved_is_refused():
    with pytest.raises(loop.LoopError, match="did not move"):
        loop_record.step_figures(step_waves(height=0.0), VDD)


@pytest.mark.parametrize("looped, refused", [(False, False), (True, True)])
def test_open_window_after_the_loop_mode_needs_looped_low(looped, refused):
    waves, ones = loop_waves(count_edges=274, looped=looped)
    waves["valid"] = np.where(waves["time"] > FIRST_EDGE + 273 * PERIOD + 0.3e-6, VDD, 0.0)
    if refused:
        with pytest.raises(loop.LoopError, match="LOOPED is high"):
            loop_record.to_open_figures(waves, VDD)
    else:
        assert loop_record.to_open_figures(waves, VDD) == ones


def test_deck_that_found_a_rail_gives_no_figure(tmp_path):
    (tmp_path / "run.log").write_text("loop_window: LFS reached 0.02 V at 1.2e-04 s, no figure\n")
    with pytest.raises(loop.NoFigure, match="LFS reached"):
        loop.window_result(tmp_path, VDD, 0.4)


def test_window_without_its_file_is_an_error_not_a_refusal(tmp_path):
    (tmp_path / "run.log").write_text("loop_window done\n")
    with pytest.raises(loop.LoopError, match="missing") as raised:
        loop.window_result(tmp_path, VDD, 0.4)
    assert not isinstance(raised.value, loop.NoFigure)


def test_window_from_a_transient_operating_point_is_an_error_not_a_refusal(tmp_path):
    waves, _ = loop_waves()
    write_waves(tmp_path / "loop_window.txt", waves)
    (tmp_path / "run.log").write_text("Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(counts.WaveformError, match="took a transient one"):
        loop.window_result(tmp_path, VDD, 0.4)


def test_startup_that_never_ran_gives_no_figure(tmp_path, capsys):
    (tmp_path / "run.log").write_text("loop_startup: RUN never rose, no figure\n")
    assert loop.main(["startup", "--dir", str(tmp_path)]) == 0
    assert "no figure, because the deck found RUN never rose" in capsys.readouterr().out


def write_waves(path, waves):
    names = [name for name in waves if name != "time"]
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{waves[name][index]:.9g}" for name in ["time", *names]) for index in range(len(waves["time"]))]
    path.write_text("\n".join(lines) + "\n")


def pending_with(tmp_path, *rows):
    pending = tmp_path / "pending"
    pending.write_text("# test pending list, written by tests/test_loop.py\n" + "".join(f"{key}  {reason}\n" for key, reason in rows))
    return pending


@pytest.mark.parametrize("key", ["kevco_loop:faults:dac_steering_swapped", "kevco:faults:opamp_pair_default_size"])
def test_tool_row_of_a_planted_fault_has_no_stand_in_and_is_refused(tmp_path, key):
    with pytest.raises(check.CheckError, match="line 2"):
        check.tool_rows(pending_with(tmp_path, (key, "tool: stopped")))


BALANCE_INPUTS = (0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4)


STEERING_BITS = (0, 1, 1, 0, 0, 1, 0, 1, 0)


def charge_lines(temperature, rise=0.0, fall=0.0, current=1e-6, copy=0.3e-6, bits=STEERING_BITS):
    """The steering transient's lines of a balance log: SUM's level and each bit's charge into SUM,
    from its level and the edge that starts it."""
    lines = [f"balance_sum {temperature} 0.72"]
    for index, level in enumerate(bits):
        before = bits[index - 1] if index else 0
        charge = (current - copy if level else -copy) * PERIOD + (rise if level > before else fall if level < before else 0.0)
        lines.append(f"balance_charge_bit {temperature} {index} {level} {charge:.12e}")
    return lines


def balance_log(gains=(1.0, 1.0), offsets_mv=(0.0, 0.0), bow=0.0, order=None, drop=None, extra="", charges=((0.0, 0.0), (0.0, 0.0))):
    """A balance run's log with I_d of 1 uA, whose density at each temperature has the given gain,
    offset and a bump of bow in density at 0.25 V alone, and whose steering transient at each
    temperature gives charges (q_rise, q_fall)."""
    lines, steering = [], []
    for temperature, gain, offset, (rise, fall) in zip((0, 70), gains, offsets_mv, charges):
        for vin in BALANCE_INPUTS:
            density = gain * (vin - offset / 1e3) / (0.75 * VDD) + (bow if vin == 0.25 else 0.0)
            lines.append(f"balance_point {temperature} {vin} 1e-06 {density * 1e-6:.12e} {0.5 - vin + temperature / 1e3:.4f} 0.4")
        steering += charge_lines(temperature, rise, fall)
    if order is not None:
        lines = [lines[index] for index in order]
    if drop is not None:
        del lines[drop]
    return "ngspice run\n" + "\n".join(lines + steering) + "\n" + extra


def balance_of(text):
    return loop.balance_figures(loop.balance_points(text), VDD, loop.balance_charges(text)[0])


def test_balance_gives_gain_offset_and_bow_of_a_known_density():
    bow = 0.002
    figures = balance_of(balance_log(gains=(1.004, 1.004), offsets_mv=(3.0, 3.0), bow=bow))
    assert figures["gain_0c"] == pytest.approx(1.004, abs=1e-9)
    assert figures["gain_error_0c_pct"] == pytest.approx(0.4, abs=1e-6)
    assert figures["offset_70c_mv"] == pytest.approx(3.0 - bow / 7 / (1.004 / 0.9) * 1e3, rel=1e-6)
    span = 1.004 * 0.3 / 0.9
    assert figures["lin_pct"] == pytest.approx(6 / 7 * bow / span * 100, rel=1e-6)
    assert figures["id_mid_0c_ua"] == pytest.approx(1.0)
    assert figures["follower_vds_min_mv"] == pytest.approx(100.0)


def test_balance_drift_is_the_gain_change_a_kelvin_in_ppm():
    figures = balance_of(balance_log(gains=(1.0, 1.0 + 70 * 30e-6)))
    assert figures["gain_drift_signed_ppm_per_k"] == pytest.approx(30.0, rel=1e-6)
    assert figures["gain_drift_ppm_per_k"] == pytest.approx(30.0, rel=1e-6)
    falling = balance_of(balance_log(gains=(1.0, 1.0 - 70 * 30e-6)))
    assert falling["gain_drift_signed_ppm_per_k"] == pytest.approx(-30.0, rel=1e-6)
    assert falling["gain_drift_ppm_per_k"] == pytest.approx(30.0, rel=1e-6)


@pytest.mark.parametrize("gains, worst", [((1.006, 0.997), 0.6), ((0.997, 1.006), 0.6), ((0.992, 1.003), 0.8)])
def test_balance_gain_error_is_the_larger_magnitude_of_either_temperature(gains, worst):
    assert balance_of(balance_log(gains=gains))["gain_error_pct"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("bows", [(0.003, 0.0), (0.0, 0.003)])
def test_balance_linearity_is_the_worse_of_either_temperature(bows):
    cold = balance_log(bow=bows[0]).splitlines()[1:8]
    hot = balance_log(bow=bows[1]).splitlines()[8:15]
    figures = balance_of("\n".join(cold + hot + charge_lines(0) + charge_lines(70)) + "\n")
    assert figures["lin_pct"] == pytest.approx(6 / 7 * 0.003 / (0.3 / 0.9) * 100, rel=1e-6)


def test_balance_points_in_any_order_give_the_same_figures():
    plain = balance_of(balance_log(gains=(1.01, 0.99), bow=0.001))
    shuffled = balance_of(balance_log(gains=(1.01, 0.99), bow=0.001, order=[13, 2, 7, 0, 11, 5, 9, 1, 12, 3, 8, 6, 10, 4]))
    assert shuffled == pytest.approx(plain)


@pytest.mark.parametrize("text, message", [
    (balance_log(drop=3), "no balance point at 0.25 V and 0 C"),
    (balance_log(drop=13), "no balance point at 0.4 V and 70 C"),
    (balance_log(extra="balance_point 70 0.4 1e-06 x 0.2 0.4\n"), "unreadable"),
    (balance_log(extra="balance_point 70 0.4 1e-06\n"), "unreadable"),
    (balance_log(extra="balance_point 70 0.4 1e-06 4e-07 0.2 0.4\n"), "given twice"),
    (balance_log(extra="balance_point 27 0.25 1e-06 4e-07 0.2 0.4\n"), "outside the sweep"),
    ("ngspice stopped\n", "no balance point"),
])
def test_balance_log_that_cannot_be_read_is_refused(text, message):
    with pytest.raises(loop.LoopError, match=message):
        balance_of(text)


def test_balance_without_dac_current_gives_no_figure():
    text = balance_log().replace("balance_point 70 0.1 1e-06", "balance_point 70 0.1 -2e-09")
    with pytest.raises(loop.NoFigure, match="no current"):
        balance_of(text)



def test_steering_charge_of_a_lone_one_scales_the_gain_by_one_over_one_plus_its_share():
    # 5 fC out of SUM at each run of ones against I_d T of 1 pC, so every density reads 0.5% high
    figures = balance_of(balance_log(charges=((-7e-15, 2e-15), (-6e-15, 2e-15))))
    print(f"test: steering charges give {figures}")
    cold, hot = 1 / (1 - 0.005), 1 / (1 - 0.004)
    assert figures["steering_rise_0c_fc"] == pytest.approx(-7.0, abs=1e-6)
    assert figures["steering_fall_70c_fc"] == pytest.approx(2.0, abs=1e-6)
    assert figures["gain_0c"] == pytest.approx(cold, rel=1e-9)
    assert figures["gain_70c"] == pytest.approx(hot, rel=1e-9)
    assert figures["steering_gain_0c_pct"] == pytest.approx((cold - 1) * 100, rel=1e-6)
    assert figures["gain_error_pct"] == pytest.approx((cold - 1) * 100, rel=1e-6)
    drift = (hot / cold - 1) / 70 * 1e6
    assert figures["steering_drift_signed_ppm_per_k"] == pytest.approx(drift, rel=1e-6)
    assert figures["gain_drift_signed_ppm_per_k"] == pytest.approx(drift, rel=1e-6)
    assert figures["dc_gain_drift_signed_ppm_per_k"] == pytest.approx(0.0, abs=1e-6)
    assert figures["offset_0c_mv"] == pytest.approx(0.0, abs=1e-6)


def test_steering_charge_into_sum_lowers_the_gain_and_adds_to_the_dc_drift():
    figures = balance_of(balance_log(gains=(1.0, 1.0 + 70 * 10e-6), charges=((3e-15, 1e-15), (3e-15, 1e-15))))
    assert figures["gain_0c"] == pytest.approx(1 / 1.004, rel=1e-9)
    assert figures["steering_gain_70c_pct"] == pytest.approx((1 / 1.004 - 1) * 100, rel=1e-6)
    assert figures["steering_drift_ppm_per_k"] == pytest.approx(0.0, abs=1e-6)
    assert figures["gain_drift_signed_ppm_per_k"] == pytest.approx(10.0, rel=1e-6)


def test_steered_density_above_one_half_counts_the_runs_of_zeros():
    density = loop.steered_density(np.array([0.2, 0.7]), -0.01)
    assert density == pytest.approx([0.2 / 0.99, (0.7 + 0.01) / 1.01], rel=1e-12)
    # Both branches meet at one half
    assert loop.steered_density(np.array([0.5 * 1.02]), 0.02) == pytest.approx([0.5], rel=1e-12)


def dropped(text, prefix):
    return "".join(line + "\n" for line in text.splitlines() if not line.startswith(prefix))


@pytest.mark.parametrize("text, message", [
    (dropped(balance_log(), "balance_charge_bit 70 "), "no steering bits at 70 C"),
    (dropped(balance_log(), "balance_charge_bit 0 3 "), "not numbered"),
    (dropped(balance_log(), "balance_sum 0 "), "no SUM level"),
    (balance_log(extra="balance_charge_bit 0 9 1 x\n"), "unreadable"),
    (balance_log(extra="balance_charge_bit 0 9 2 1e-13\n"), "unreadable"),
    (balance_log(extra="balance_charge_bit 0 9 1\n"), "unreadable"),
    (balance_log(extra="balance_charge_bit 0 6 0 -3e-13\n"), "given twice"),
    (balance_log(extra="balance_charge_bit 27 0 0 -3e-13\n"), "outside the sweep"),
    (balance_log(extra="balance_sum 70 0.72\n"), "given twice"),
    (balance_log(extra="balance_sum 70\n"), "unreadable"),
    (balance_log(extra="balance_charge_bit 0 9 0 -3e-13\n"), "different numbers"),
])
def test_steering_lines_missing_or_garbled_are_refused(text, message):
    with pytest.raises(loop.LoopError, match=message):
        balance_of(text)


def test_steering_transient_that_misses_the_dc_step_or_its_own_fit_is_refused():
    # A transient whose level step is half of the balance's I_d T
    halved = "".join(line + "\n" for line in charge_lines(0, current=0.5e-6)[1:])
    text = dropped(balance_log(), "balance_charge_bit 0 ") + halved
    with pytest.raises(loop.LoopError, match="steps by"):
        balance_of(text)
    lines = balance_log(charges=((-7e-15, 2e-15), (-7e-15, 2e-15))).splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("balance_charge_bit 0 5 "))
    words = lines[index].split()
    lines[index] = " ".join(words[:4] + [f"{float(words[4]) + 3e-15:.12e}"])
    with pytest.raises(loop.LoopError, match="more than the bit before"):
        balance_of("\n".join(lines) + "\n")
    with pytest.raises(loop.LoopError, match="lacks"):
        balance_of(dropped(balance_log(), "balance_charge_bit") + "\n".join(
            charge_lines(0, bits=(0, 1, 0, 1, 0, 1, 0))[1:] + charge_lines(70, bits=(0, 1, 0, 1, 0, 1, 0))[1:]) + "\n")


def test_balance_run_without_its_steering_lines_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text(dropped(balance_log(), "balance_charge_bit"))
    assert loop.main(["balance", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "no steering bits" in capsys.readouterr().err


# A balance log of kevco_steer with XS1 and XS2 swapped, of known currents
SWAPPED = CASES / "loop_balance_steering_swapped.log"


def swapped_lines(convert=None):
    """The swapped case's lines, with each point's I_d and I_in / 4 passed through convert, and the
    steering bits' charges following the converted point at 0.25 V."""
    lines, middle = [], {}
    for line in SWAPPED.read_text().splitlines():
        words = line.split()
        if convert and words[:1] == ["balance_point"]:
            words[3:5] = (f"{value:.9e}" for value in convert(float(words[3]), float(words[4])))
            line = " ".join(words)
            if words[2] == "0.25":
                middle[words[1]] = (float(words[3]), float(words[4]))
        if convert and words[:1] == ["balance_charge_bit"]:
            current, copy = middle[words[1]]
            words[4] = f"{((current - copy) if words[3] == '1' else -copy) * PERIOD:.9e}"
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def printed_balance(tmp_path, capsys, text):
    (tmp_path / "run.log").write_text(text)
    code = loop.main(["balance", "--dir", str(tmp_path), "--vdd", "1.2"])
    out = capsys.readouterr()
    return code, dict(line.split(" = ") for line in out.out.splitlines() if " = " in line), out


def test_swapped_steering_prints_the_gain_of_the_wrong_sign(tmp_path, capsys):
    code, printed, out = printed_balance(tmp_path, capsys, SWAPPED.read_text())
    print(f"test: swapped steering gives {printed}")
    assert code == 0
    assert float(printed["gain_0c"]) == pytest.approx(-1.003, abs=1e-6)
    assert float(printed["gain_70c"]) == pytest.approx(-1.005, abs=1e-6)
    assert float(printed["gain_error_pct"]) == pytest.approx(200.5, abs=1e-3)
    assert float(printed["id_mid_0c_ua"]) == pytest.approx(-1.125, abs=1e-6)
    assert "feedback is positive" in out.out
    assert not {"lin_pct", "gain_drift_ppm_per_k", "lin_0c_pct"} & set(printed)


def test_same_currents_steered_right_meet_their_gain(tmp_path, capsys):
    # Undo the swap: I_d = -I_D and I_in / 4 = I_COPY - I_D
    code, printed, _ = printed_balance(tmp_path, capsys, swapped_lines(lambda dac, copy: (-dac, copy - dac)))
    print(f"test: the same currents steered right give {printed}")
    assert code == 0
    assert float(printed["gain_0c"]) == pytest.approx(1.003, abs=1e-6)
    assert float(printed["gain_error_pct"]) == pytest.approx(0.5, abs=1e-4)
    assert float(printed["gain_drift_ppm_per_k"]) == pytest.approx(0.002 / 1.003 / 70 * 1e6, rel=1e-4)


def test_copy_and_dac_both_reversed_fail_the_gain_with_a_value(tmp_path, capsys):
    # A copy that sources I_in / 4 and a DAC that sinks I_d on the ones balance at the right
    # density, but their feedback is positive
    code, printed, _ = printed_balance(tmp_path, capsys, swapped_lines(lambda dac, copy: (dac, dac - copy)))
    print(f"test: a reversed copy and DAC give {printed}")
    assert code == 0
    assert float(printed["gain_0c"]) == pytest.approx(-1.003, abs=1e-6)
    assert float(printed["gain_error_pct"]) == pytest.approx(200.5, abs=1e-3)
    assert "lin_pct" not in printed


def test_swapped_log_truncated_or_with_a_step_of_either_sign_is_refused(tmp_path, capsys):
    truncated = "\n".join(SWAPPED.read_text().splitlines()[:12]) + "\n"
    code, printed, out = printed_balance(tmp_path, capsys, truncated)
    assert code == 1 and not printed and "no balance point" in out.err
    mixed = SWAPPED.read_text().replace("balance_point 0 0.25 -1.125000000e-06 -8.115625000e-07",
                                        "balance_point 0 0.25 1.125000000e-06 3.115625000e-07")
    code, printed, out = printed_balance(tmp_path, capsys, mixed)
    print(f"test: a step of either sign gives: {out.out.strip()}")
    assert code == 0 and not printed and "changes sign" in out.out


def test_balance_run_prints_every_figure_and_a_broken_log_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text(balance_log(gains=(1.002, 1.003)))
    assert loop.main(["balance", "--dir", str(tmp_path), "--vdd", "1.2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["gain_error_pct"]) == pytest.approx(0.3, abs=1e-4)
    assert float(printed["gain_drift_ppm_per_k"]) == pytest.approx(0.001 / 1.002 / 70 * 1e6, rel=1e-4)
    assert set(printed) >= {"gain_0c", "gain_70c", "lin_pct", "offset_0c_mv", "offset_70c_mv"}
    (tmp_path / "run.log").write_text(balance_log(drop=0))
    assert loop.main(["balance", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "no balance point" in capsys.readouterr().err


def test_wander_of_a_ripple_is_its_peak_in_percent_of_the_step():
    waves = step_waves()
    # a period of 25 us averages out of the 50 us means of each level, and four clocks keep 0.958 of it
    ripple = 0.02 * np.sin(2 * np.pi * waves["time"] / 25e-6)
    waves["lfs"] = waves["lfs"] + ripple
    figures = loop_record.step_figures(waves, VDD)
    assert figures["wander_before_pct"] == pytest.approx(9.58, abs=0.2)
    assert figures["wander_after_pct"] == pytest.approx(9.58, abs=0.2)
    assert loop_record.step_figures(step_waves(), VDD)["wander_before_pct"] == pytest.approx(0.0, abs=1e-3)


def test_missing_power_report_leaves_no_logic_share(tmp_path):
    with pytest.raises(loop.LoopError, match="no logic power"):
        loop.logic_power(tmp_path / "power.rpt")
