"""Loop-mode dynamics bench."""

import math

import numpy as np
import pytest

from kevco import dynamics

T = 1e-6
C1 = 10e-12
K_RING = 1.25e11
ID = 1.14e-6


def transconductance_for(unity_hz):
    """G_m that puts f_u = K_ring G_m I_d T / (pi C1) at unity_hz."""
    return unity_hz * math.pi * C1 / (K_RING * ID * T)


def sweep(per_decade=100, top_decade=8):
    return np.logspace(1, top_decade, (top_decade - 1) * per_decade + 1)


def below_nyquist(frequencies):
    return frequencies[frequencies < 0.5 / T]


def integrator(frequencies, smoothing_seconds=0.0):
    frequencies = np.asarray(frequencies)
    return 1 / (2j * np.pi * frequencies * C1 * (1 + 2j * np.pi * frequencies * smoothing_seconds))


def by_hand(unity_hz):
    """Crossing and margin of a * z^-1 (1 + z^-1) / (2 (1 - z^-1)), whose phase is -90 deg - omega T."""
    crossing = math.atan(math.pi * unity_hz * T) / (math.pi * T)
    return 90 - 360 * crossing * T, crossing


def gain_of(table, impedance, unity_hz):
    return dynamics.loop_gain(below_nyquist(table), table, impedance, K_RING, transconductance_for(unity_hz), ID, T)


def test_clocked_integrator_sees_the_quantizer_delay():
    print("test: C1 alone against 2 pi f_u T D(z) / (1 - z^-1)")
    table = sweep()
    frequencies = below_nyquist(table)
    gain = gain_of(table, integrator(table), 30e3)
    inverse = np.exp(-2j * np.pi * frequencies * T)
    expected = 2 * math.pi * 30e3 * T * dynamics.delay(frequencies, T) / (1 - inverse)
    assert np.max(np.abs(gain / expected - 1)) < 1e-3
    at = np.argmin(np.abs(frequencies - 40e3))
    assert np.degrees(np.angle(gain[at])) == pytest.approx(-90 - 360 * frequencies[at] * T, abs=0.05)


@pytest.mark.parametrize("unity_hz", [12e3, 30e3])
def test_margin_of_an_ideal_integrator_with_the_quantizer_delay(unity_hz):
    print(f"test: integrator margin at {unity_hz:g} Hz")
    table = sweep()
    pm, unity = dynamics.margin(below_nyquist(table), gain_of(table, integrator(table), unity_hz))
    expected_pm, expected_unity = by_hand(unity_hz)
    assert pm == pytest.approx(expected_pm, abs=0.02)
    assert unity == pytest.approx(expected_unity, rel=2e-3)


def test_smoothing_pole_costs_its_phase_at_the_crossing():
    print("test: smoothing pole at 200 kHz")
    table = sweep()
    smoothing = 1 / (2 * math.pi * 200e3)
    pm, unity = dynamics.margin(below_nyquist(table), gain_of(table, integrator(table, smoothing), 30e3))
    plain, _ = by_hand(unity)
    assert pm == pytest.approx(plain - math.degrees(math.atan(unity / 200e3)), abs=0.05)


def single_pole(frequencies, pole_hz):
    return 1 / (1 + 1j * np.asarray(frequencies) / pole_hz)


@pytest.mark.parametrize("pole_hz", [300e3, 800e3])
def test_a_single_pole_in_the_transfer_costs_its_angle(pole_hz):
    print(f"test: transfer pole at {pole_hz:g} Hz")
    table = sweep()
    frequencies = below_nyquist(table)
    gm = transconductance_for(30e3)
    plain = dynamics.loop_gain(frequencies, table, integrator(table), K_RING, gm, ID, T)
    slowed = dynamics.loop_gain(frequencies, table, integrator(table), K_RING, gm, ID, T, single_pole(table, pole_hz))
    at = np.argmin(np.abs(frequencies - 30e3))
    shift = np.degrees(np.angle(slowed[at] / plain[at]))
    assert shift == pytest.approx(-math.degrees(math.atan(frequencies[at] / pole_hz)), abs=0.02)
    pm, unity = dynamics.margin(frequencies, slowed)
    assert pm == pytest.approx(90 - 360 * unity * T - math.degrees(math.atan(unity / pole_hz)), abs=0.02)


def test_a_transfer_off_the_table_is_refused():
    print("test: transfer of the wrong length")
    table = sweep()
    with pytest.raises(dynamics.DynamicsError, match="does not fit"):
        dynamics.loop_gain(below_nyquist(table), table, integrator(table), K_RING, 1e-6, ID, T,
                           single_pole(table[:-1], 1e6))


def test_pole_is_found_where_the_phase_reaches_45_degrees():
    print("test: pole frequency")
    table = sweep(20, 8)
    assert dynamics.pole(table, single_pole(table, 650e3)) == pytest.approx(650e3, rel=2e-3)
    assert dynamics.pole(table, single_pole(table, 650e3) ** 2) == pytest.approx(650e3 * math.tan(math.pi / 8), rel=2e-3)
    with pytest.raises(dynamics.DynamicsError, match="never falls"):
        dynamics.pole(table, 1 / single_pole(table, 650e3))


def test_positive_feedback_gives_no_margin():
    print("test: swapped sign")
    table = sweep()
    with pytest.raises(dynamics.DynamicsError, match="negative feedback"):
        dynamics.margin(below_nyquist(table), -gain_of(table, integrator(table), 30e3))


def test_a_loop_gain_under_0_db_gives_no_margin():
    print("test: no crossing")
    table = sweep()
    gain = gain_of(table, integrator(table), 30e3)
    high = below_nyquist(table) > 1e5
    with pytest.raises(dynamics.DynamicsError, match="never crosses"):
        dynamics.margin(below_nyquist(table)[high], gain[high])


def three_crossings(first_phase, last_phase):
    """A loop gain that crosses 0 dB at 10, 20 and 40 kHz, with the given phases at the first and last."""
    frequencies = np.logspace(3, 5.5, 2000)
    level = np.interp(np.log10(frequencies), [3, 4, math.log10(2e4), math.log10(4e4), 5.5], [1, 0, 0, 0, -1])
    level = level + 0.3 * np.interp(np.log10(frequencies), [4, math.log10(1.4e4), math.log10(2e4), math.log10(2.8e4),
                                                            math.log10(4e4)], [0, -1, 0, 1, 0])
    phase = np.interp(np.log10(frequencies), [3, 4, math.log10(4e4), 5.5], [-90, first_phase, last_phase, -200])
    return frequencies, 10 ** level * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first_phase, last_phase, worst", [(-100, -150, 30), (-150, -100, 30)])
def test_margin_is_the_worst_crossing_in_either_order(first_phase, last_phase, worst):
    print(f"test: crossings at {first_phase} and {last_phase} deg")
    frequencies, gain = three_crossings(first_phase, last_phase)
    assert len(dynamics.crossings(frequencies, gain)) == 3
    pm, unity = dynamics.margin(frequencies, gain)
    assert pm == pytest.approx(worst, abs=0.5)
    assert unity == pytest.approx(1e4, rel=0.01)


def recursion(unity_hz, clocks):
    """LFS at each clock edge for a 1 A step, from the loop's difference equations."""
    gm = transconductance_for(unity_hz)
    lfs, sd = np.zeros(clocks), np.zeros(clocks)
    for n in range(1, clocks):
        lfs[n] = lfs[n - 1] + T / C1 * (1 - ID * sd[n - 1])
        sd[n] = 2 * K_RING * gm * T * (lfs[n - 1] + lfs[n]) / 2
    return lfs


def test_step_matches_the_difference_equations_of_an_ideal_integrator():
    print("test: step against the difference equations")
    frequencies = sweep()
    gm = transconductance_for(100e3)
    lfs, final = dynamics.step_response(frequencies, integrator(frequencies), K_RING, gm, ID, clocks=4096, clock=T)
    expected = recursion(100e3, 4096)
    assert final == pytest.approx(1 / (2 * T * K_RING * gm * ID))
    assert np.max(np.abs(lfs[:400] - expected[:400])) < 1e-3 * final
    assert dynamics.overshoot_pct(expected, final) > 1
    assert dynamics.overshoot_pct(lfs, final) == pytest.approx(dynamics.overshoot_pct(expected, final), abs=0.01)


def test_second_order_step_has_its_known_overshoot():
    print("test: second-order overshoot")
    frequencies = sweep()
    unity = 1e3
    smoothing = 1 / (2 * math.pi * unity)
    damping = 1 / (2 * math.sqrt(2 * math.pi * unity * smoothing))
    expected = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    lfs, final = dynamics.step_response(frequencies, integrator(frequencies, smoothing), K_RING,
                                        transconductance_for(unity), ID, clocks=16384, clock=T)
    assert expected == pytest.approx(16.3, abs=0.05)
    assert dynamics.overshoot_pct(lfs, final) == pytest.approx(expected, abs=0.3)


def test_input_pole_slows_the_step_and_keeps_its_final_value():
    print("test: sensor pole")
    frequencies = sweep()
    gm = transconductance_for(100e3)
    plain, final = dynamics.step_response(frequencies, integrator(frequencies), K_RING, gm, ID, clock=T)
    slowed, slowed_final = dynamics.step_response(frequencies, integrator(frequencies), K_RING, gm, ID, 20e-6, clock=T)
    assert slowed_final == final
    assert dynamics.overshoot_pct(slowed, final) < dynamics.overshoot_pct(plain, final)
    current = dynamics.input_current(200, 20e-6, T)
    assert current[0] == pytest.approx(1 - 20 * (1 - math.exp(-1 / 20)))
    assert current[-1] == pytest.approx(1, abs=1e-4)


def test_unstable_step_is_refused():
    print("test: unstable step")
    frequencies = sweep()
    with pytest.raises(dynamics.DynamicsError, match="unstable"):
        dynamics.step_response(frequencies, integrator(frequencies), K_RING, transconductance_for(400e3), ID, clock=T)


def test_sensitivity_and_balance_current_from_two_points_in_either_order():
    print("test: K_ring and balance current")
    line = {0.48e-6: 1.25e11 * 0.48e-6 + 500.0, 0.52e-6: 1.25e11 * 0.52e-6 + 500.0}
    for points in (line, dict(reversed(list(line.items())))):
        k_ring, current = dynamics.sensitivity(points, 62500.0)
        assert k_ring == pytest.approx(1.25e11)
        assert current == pytest.approx((62500.0 - 500.0) / 1.25e11)


def test_sensitivity_refuses_a_falling_ring_and_a_far_balance():
    print("test: bad core points")
    with pytest.raises(dynamics.DynamicsError, match="falls"):
        dynamics.sensitivity({0.48e-6: 61000.0, 0.52e-6: 60000.0}, 60500.0)
    with pytest.raises(dynamics.DynamicsError, match="outside"):
        dynamics.sensitivity({0.48e-6: 60000.0, 0.52e-6: 65000.0}, 120000.0)
    with pytest.raises(dynamics.DynamicsError, match="no slope"):
        dynamics.sensitivity({0.48e-6: 60000.0}, 60000.0)


CORE_LOG = "spice: run\ncore_point 4.800000e-07 6.000000e+04 3\ncore_point 5.200000e-07 6.500000e+04 3\n"


def test_core_log_gives_its_points():
    print("test: core log")
    assert dynamics.core_points(CORE_LOG, 3) == {4.8e-7: 6.0e4, 5.2e-7: 6.5e4}


@pytest.mark.parametrize("text, match", [
    ("", "no core_point"),
    (CORE_LOG + "core_stalled 5.6e-07\n", "fewer than 3 periods"),
    (CORE_LOG.replace("6.500000e+04", "6.5e+04x"), "unreadable"),
    (CORE_LOG.replace("6.500000e+04 3", "6.500000e+04"), "unreadable"),
    (CORE_LOG.replace(" 3\n", " 2\n"), "fewer than 3"),
    (CORE_LOG + "core_point 4.800000e-07 6.000000e+04 3\n", "twice"),
])
def test_core_log_missing_or_garbled_fails(text, match):
    print(f"test: core log refused ({match})")
    with pytest.raises(dynamics.DynamicsError, match=match):
        dynamics.core_points(text, 3)


SOURCE_POLE = 700e3
SINK_POLE = 5e6
DIODE = 90e3


def mirror_log(frequencies=None, source_sign=-1):
    """PB and NB of a diode of 1 / gm = DIODE with one pole, and NB's copy with a second."""
    frequencies = sweep(20, 8) if frequencies is None else frequencies
    source = source_sign * DIODE * single_pole(frequencies, SOURCE_POLE)
    sink = DIODE * single_pole(frequencies, SOURCE_POLE) * single_pole(frequencies, SINK_POLE)
    return "".join(f"mirror_input {f:.6e} {p.real:.6e} {p.imag:.6e} {n.real:.6e} {n.imag:.6e}\n"
                   for f, p, n in zip(frequencies, source, sink))


def response_log(frequencies=None, rest=0.6012):
    frequencies = sweep(20, 8) if frequencies is None else frequencies
    lines = ["loop_gm 4.1e-06", "loop_lfs_balance 0.6010", "loop_id 1.14e-06", "loop_copy 3.1e-07", f"loop_lfs_rest {rest}"]
    lines += [f"loop_z {f:.6e} {z.real:.6e} {z.imag:.6e}" for f, z in zip(frequencies, -integrator(frequencies))]
    return "\n".join(lines) + "\n"


def test_response_log_gives_z_from_the_current_drawn_out_of_sum():
    print("test: response log")
    found = dynamics.response(response_log())
    assert found.transconductance == pytest.approx(4.1e-6)
    assert found.dac_current == pytest.approx(1.14e-6)
    assert np.allclose(found.impedance, integrator(found.frequencies), rtol=1e-5)


@pytest.mark.parametrize("text, match", [
    (response_log().replace("loop_gm 4.1e-06\n", ""), "0 lines loop_gm"),
    (response_log().replace("loop_gm 4.1e-06", "loop_gm_missing: kevco_gm does not reach 1e-6 A"), "does not reach"),
    (response_log().replace("loop_id 1.14e-06", "loop_id 1.14e-06 3"), "unreadable"),
    (response_log(rest=0.65), "not at the balance"),
    (response_log(sweep(20, 8)[:10]), "too few"),
    ("\n".join(sorted(response_log().splitlines(), key=lambda line: line.startswith("loop_z 1.0"))), "rise"),
])
def test_response_log_missing_or_garbled_fails(text, match):
    print(f"test: response log refused ({match})")
    with pytest.raises(dynamics.DynamicsError, match=match):
        dynamics.response(text)


def test_mirror_log_gives_the_mean_of_the_two_copies():
    print("test: mirror log")
    frequencies = sweep(20, 8)
    found = dynamics.mirror(mirror_log(frequencies))
    assert found.source[0].real == pytest.approx(-DIODE, rel=1e-5)
    expected = single_pole(frequencies, SOURCE_POLE) * (1 + single_pole(frequencies, SINK_POLE)) / 2
    assert np.allclose(dynamics.copy_transfer(found), expected, rtol=1e-4, atol=1e-7)
    assert dynamics.pole(frequencies, found.source / found.source[0]) == pytest.approx(SOURCE_POLE, rel=2e-3)


@pytest.mark.parametrize("text, match", [
    ("spice: run\n", "0 lines mirror_input"),
    (mirror_log(sweep(20, 8)[:10]), "too few"),
    (mirror_log().replace("mirror_input 1.000000e+01", "mirror_input 1.000000e+01 0"), "unreadable"),
    (mirror_log().replace("mirror_input 1.000000e+01", "mirror_input 1.0e+03"), "rise"),
    (mirror_log(source_sign=1), "PB moves"),
    (mirror_log().replace("mirror_input 1.000000e+01 -9.000000e+04", "mirror_input 1.000000e+01 9.000000e+04"), "PB moves"),
])
def test_mirror_log_missing_or_garbled_fails(text, match):
    print(f"test: mirror log refused ({match})")
    with pytest.raises(dynamics.DynamicsError, match=match):
        dynamics.mirror(text)


def test_parameters_come_from_signoff_and_must_be_numbers():
    print("test: parameters")
    assert dynamics.parameter("vin", {"SIGNOFF_VIN": "0.4", "SIGNOFF_VDD": "1.2"}) == 0.4
    for environment in ({}, {"SIGNOFF_VIN": ""}, {"SIGNOFF_VIN": "0.4 V"}):
        with pytest.raises(dynamics.DynamicsError, match="SIGNOFF_VIN"):
            dynamics.parameter("vin", environment)


def fake_runs(builds, mirror_text):
    def run(deck, corner, folder, build, params=None, outputs=(), cpu_seconds=600, init=(), cells=(), given=None):
        builds.append((deck.stem, build, params))
        if deck.stem == "core_current":
            currents = [float(word) for word in init[0].split("(")[1].split(")")[0].split()]
            text = "".join(f"core_point {current:.6e} {K_RING * current:.6e} 2\n" for current in currents)
        elif deck.stem == "core_input":
            text = mirror_text
        else:
            text = response_log()
        return dynamics.spice.Run(folder, text, 0.0)

    return run


def test_signoff_bench_runs_the_core_and_the_loop_block_with_the_kit_build(monkeypatch, tmp_path):
    builds = []
    monkeypatch.setattr(dynamics.spice, "run", fake_runs(builds, mirror_log()))
    found = dynamics.figures("tt", tmp_path, 0.25, 1.2, (), "* header\n")
    print(f"test: dynamics ran {[name for name, _, _ in builds]}, {found['loop_phase_margin_deg']:.2f} deg")
    assert [name for name, _, _ in builds] == ["core_current", "core_current", "loop_response", "core_input"]
    assert {build for _, build, _ in builds} == {"kit"}
    assert float(builds[3][2]["icore"]) == pytest.approx(found["balance_current_ua"] * 1e-6, rel=1e-5)
    assert found["mirror_pole_khz"] == pytest.approx(SOURCE_POLE / 1e3, rel=2e-3)
    unity = found["loop_unity_khz"] * 1e3
    expected_lag = -math.degrees(np.angle(single_pole(unity, SOURCE_POLE) * (1 + single_pole(unity, SINK_POLE)) / 2))
    assert found["mirror_lag_deg"] == pytest.approx(expected_lag, abs=0.01)


def test_signoff_bench_fails_without_the_mirror_lines(monkeypatch, tmp_path):
    print("test: dynamics without mirror_input lines")
    monkeypatch.setattr(dynamics.spice, "run", fake_runs([], "spice: run\n"))
    with pytest.raises(dynamics.DynamicsError, match="0 lines mirror_input"):
        dynamics.figures("tt", tmp_path, 0.25, 1.2, (), "* header\n")
