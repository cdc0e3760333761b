"""Loop mode of the real-number model."""

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from kevco import dynamics, loop, loop_model, spice

CASES = Path(__file__).parent / "cases"
# The block runs of `make loop-model CORNER=tt` at commit df6c766, on the extracted blocks
TT = CASES / "loop_model_tt.json"
INPUTS = (0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4)


def balance_log(cold=(1.14e-6, 0.127e-6), hot=(1.12e-6, 0.125e-6), skip=None, extra=""):
    """A balance log whose I_d is flat and whose I_in / 4 is proportional to VIN, per 0.1 V at each end."""
    lines = []
    for temperature, (dac, copy) in ((0, cold), (70, hot)):
        for vin in INPUTS:
            if (temperature, vin) != skip:
                lines.append(f"balance_point {temperature} {vin:g} {dac:.6e} {copy * vin / 0.1:.6e} 0.5 0.1")
    return "\n".join(lines) + "\n" + extra


def gm_log(points=100, slope=4e-6, threshold=0.3):
    gates = np.linspace(0, 1.2, points)
    return "".join(f"gm_point {gate:.6f} {slope * max(gate - threshold, 0):.6e}\n" for gate in gates)


PATTERN = [0, 0, 1, 0, 0, 1, 1, 0, 0, 0, 1, 0, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0]


def charge_log(one=1.136e-12, zero=1e-19, rise=-5.6e-15, fall=2.2e-15, bits=PATTERN):
    lines, before = [], 0
    for index, level in enumerate(bits):
        charge = (one if level else zero) + (rise if level and not before else 0) + (fall if before and not level else 0)
        lines.append(f"dac_charge_bit {index} {level} {charge:.9e}")
        before = level
    return "\n".join(lines) + "\n"


def linear_parameters(copy=0.2e-6, dac=1e-6, rise=0.0, fall=0.0):
    """A loop with a ring of 1.25e11 Hz/A, a G_m of 4 uS from 0.3 V and flat currents."""
    gates = np.linspace(0, 1.2, 121)
    currents = np.linspace(0.1e-6, 3e-6, 8)
    return loop_model.LoopParameters(
        "tt", 1.2, 27.0, list(INPUTS), [copy] * len(INPUTS), [dac] * len(INPUTS),
        [[float(gate), float(4e-6 * max(gate - 0.3, 0))] for gate in gates],
        [[float(current), float(1.25e11 * current)] for current in currents],
        10e-12, 720e3, 1e-12, rise, fall, dac * 1e-6)


# Readers

def test_balance_takes_the_corner_temperature_on_the_line_between_the_ends():
    inputs, copy, dac = loop_model.balance_currents(balance_log(), 28.0)
    assert inputs == pytest.approx(INPUTS)
    assert dac == pytest.approx([1.132e-6] * 7, rel=1e-9)
    assert copy[0] == pytest.approx(0.1262e-6, rel=1e-6)
    assert copy[-1] == pytest.approx(4 * 0.1262e-6, rel=1e-6)
    assert loop_model.balance_currents(balance_log(), 0.0)[2][0] == pytest.approx(1.14e-6)
    assert loop_model.balance_currents(balance_log(), 70.0)[2][0] == pytest.approx(1.12e-6)


def test_balance_refuses_a_missing_garbled_or_refused_log():
    with pytest.raises(loop_model.LoopModelError, match="no balance point"):
        loop_model.balance_currents(balance_log(skip=(70, 0.25)), 27.0)
    with pytest.raises(loop_model.LoopModelError, match="unreadable"):
        loop_model.balance_currents(balance_log(extra="balance_point 0 0.1 nan 1e-7 0.5 0.1\n"), 27.0)
    with pytest.raises(loop_model.LoopModelError, match="did not reach"):
        loop_model.balance_currents("loop_balance: SD did not reach its levels, no figure\n", 27.0)
    with pytest.raises(loop_model.LoopModelError, match="do not hold"):
        loop_model.balance_currents(balance_log(), 85.0)
    with pytest.raises(loop_model.LoopModelError, match="cannot balance"):
        loop_model.balance_currents(balance_log(cold=(1.14e-6, 0.4e-6)), 27.0)


def test_gm_curve_reads_the_table_and_refuses_a_bad_one():
    curve = loop_model.gm_curve(gm_log())
    assert len(curve) == 100
    assert curve[-1] == pytest.approx([1.2, 3.6e-6])
    with pytest.raises(loop_model.LoopModelError, match="fewer than"):
        loop_model.gm_curve(gm_log(points=20))
    with pytest.raises(loop_model.LoopModelError, match="falls"):
        loop_model.gm_curve(gm_log(slope=-4e-6, threshold=-1))
    with pytest.raises(loop_model.LoopModelError, match="unreadable"):
        loop_model.gm_curve(gm_log() + "gm_point 1.3\n")
    with pytest.raises(loop_model.LoopModelError, match="under the control range"):
        loop_model.gm_curve("gm_table: kevco_gm sinks at most 1.2 uA, under the control range, no figure\n")


def test_steering_charges_come_back_from_isolated_and_paired_ones():
    one, zero, rise, fall = loop_model.steering_charges(charge_log())
    assert one == pytest.approx(1.136e-12, rel=1e-6)
    assert rise == pytest.approx(-5.6e-15, rel=1e-4)
    assert fall == pytest.approx(2.2e-15, rel=1e-4)
    swapped = loop_model.steering_charges(charge_log(rise=2.2e-15, fall=-5.6e-15))
    assert swapped[2:] == pytest.approx((2.2e-15, -5.6e-15), rel=1e-4)


def test_steering_charges_refuse_a_pattern_without_pairs_or_a_bad_log():
    with pytest.raises(loop_model.LoopModelError, match="isolated or paired"):
        loop_model.steering_charges(charge_log(bits=[0, 1, 0, 1, 0, 0, 1, 0]))
    with pytest.raises(loop_model.LoopModelError, match="unreadable"):
        loop_model.steering_charges(charge_log() + "dac_charge_bit 22 1\n")
    with pytest.raises(loop_model.LoopModelError, match="numbered"):
        loop_model.steering_charges(charge_log().replace("dac_charge_bit 3 ", "dac_charge_bit 4 "))
    with pytest.raises(loop_model.LoopModelError, match="isolated or paired"):
        loop_model.steering_charges("")
    with pytest.raises(loop_model.LoopModelError, match="more than the bit before"):
        text = charge_log().splitlines()
        text[18] = text[18].rsplit(" ", 1)[0] + " 1.3e-12"
        loop_model.steering_charges("\n".join(text))


def test_passives_deck_holds_kevco_loop_devices_and_reader_checks_them():
    deck = loop_model.passive_deck(loop_model.LOOP_CIRCUIT.read_text())
    assert deck.count(" cap_cmim w=78u l=39u") == 2
    assert deck.count(" rppd w=0.5u l=71u") == 20
    assert "XCS CS_LFS 0 cap_cmim w=26u l=26u" in deck
    assert "XRS_20 rs_rs19 RS_LFS 0 rppd" in deck
    with pytest.raises(loop_model.LoopModelError, match="no XCS"):
        loop_model.passive_deck(loop_model.LOOP_CIRCUIT.read_text().replace("XCS ", "XCT "))
    assert loop_model.passives("loop_passive 9.14e-12 7.24e5 1.018e-12\n") == {"c1": 9.14e-12, "rs": 7.24e5, "cs": 1.018e-12}
    with pytest.raises(loop_model.LoopModelError, match="rs of"):
        loop_model.passives("loop_passive 9.14e-12 -7.24e5 1.018e-12\n")
    with pytest.raises(loop_model.LoopModelError, match="not one"):
        loop_model.passives("")


def test_balance_figures_of_linear_tables():
    parameters = linear_parameters()
    current, k_ring, lfs, gm = parameters.balance(0.4)
    target = dynamics.balance_frequency(0.4, 1.2)
    assert current == pytest.approx(target / 1.25e11, rel=1e-6)
    assert k_ring == pytest.approx(1.25e11, rel=1e-6)
    assert lfs == pytest.approx(0.3 + current / 4e-6, rel=1e-6)
    assert gm == pytest.approx(4e-6, rel=1e-6)


def test_parameters_survive_a_save_and_refuse_a_garbled_file(tmp_path):
    parameters = linear_parameters()
    parameters.save(tmp_path / "saved.json")
    assert loop_model.LoopParameters.load(tmp_path / "saved.json") == parameters
    (tmp_path / "garbled.json").write_text('{"corner": "tt"}')
    with pytest.raises(loop_model.LoopModelError, match="no loop parameters"):
        loop_model.LoopParameters.load(tmp_path / "garbled.json")


# Model runs: a settling span of 64 clocks and four counted windows, 1090 clocks and under a second each

def test_model_balances_at_the_current_ratio(tmp_path):
    found = loop_model.simulate(linear_parameters(), tmp_path, 0.25, windows=4)
    print(f"linear loop: {found}")
    assert all(abs(count - 0.2 * 256) <= 2 for count in found.counts)
    assert found.frequency == pytest.approx(0.2 / 2e-6, rel=0.01)
    assert found.lf == pytest.approx(0.3 + 0.1e6 / 1.25e11 / 4e-6, abs=0.01)
    assert found.frequency * (1 - 1e-6) < found.fastest <= found.fastest_from_run < 400e3


def test_model_adds_the_steering_charge_with_its_sign(tmp_path):
    # Every one stands alone at a density of about 0.2, so each carries 0.9 pC with the edges' -0.1 pC
    less = loop_model.simulate(linear_parameters(rise=-0.06e-12, fall=-0.04e-12), tmp_path / "less", 0.25, windows=4)
    more = loop_model.simulate(linear_parameters(rise=0.06e-12, fall=0.04e-12), tmp_path / "more", 0.25, windows=4)
    print(f"steering charge: counts {less.counts} with -0.1 pC, {more.counts} with +0.1 pC")
    assert np.mean(less.counts) == pytest.approx(256 * 0.2 / 0.9, abs=1)
    assert np.mean(more.counts) == pytest.approx(256 * 0.2 / 1.1, abs=1)


def test_model_refuses_a_table_that_does_not_rise(tmp_path):
    parameters = linear_parameters()
    parameters.ring = parameters.ring[::-1]
    with pytest.raises(loop_model.LoopModelError, match="failed"):
        loop_model.simulate(parameters, tmp_path, 0.25, windows=1)
    assert "does not rise" in (tmp_path / "model.log").read_text()


@pytest.mark.parametrize("vin", [0.1, 0.4])
def test_model_at_tt_counts_the_balance(tmp_path, vin):
    parameters = loop_model.LoopParameters.load(TT)
    found = loop_model.simulate(parameters, tmp_path, vin, windows=4)
    expected = loop.expected_count(vin, parameters.vdd)
    print(f"tt, {vin:g} V: {found} against {expected:.3f}")
    assert all(abs(count - expected) <= 3.1 for count in found.counts)
    assert found.frequency == pytest.approx(dynamics.balance_frequency(vin, parameters.vdd), rel=0.01)
    assert found.lf == pytest.approx(parameters.balance(vin)[2], abs=0.01)


def test_current_noise_at_sum_moves_the_counts_and_repeats_with_its_seed(tmp_path):
    # 1.5e-10 A/rtHz is 0.11 uA rms a clock, a tenth of I_d
    quiet = loop_model.simulate(linear_parameters(), tmp_path / "quiet", 0.25, windows=8)
    parameters = dataclasses.replace(linear_parameters(), sum_white_density=1.5e-10)
    noisy = loop_model.simulate(parameters, tmp_path / "noisy", 0.25, windows=8)
    again = loop_model.simulate(parameters, tmp_path / "again", 0.25, windows=8)
    print(f"noise at SUM: counts {quiet.counts} quiet, {noisy.counts} with 0.15 nA/rtHz")
    assert noisy.counts != quiet.counts
    assert noisy == again
    assert np.mean(noisy.counts) == pytest.approx(0.2 * 256, abs=2)


# Builds of the block runs

def fake_block_runs(monkeypatch):
    """Replace spice.run with one that answers each block deck with a log and records its build."""
    builds = []

    def run(deck, corner, folder, build, params=None, outputs=(), cpu_seconds=600, init=(), cells=(), given=None):
        name = Path(deck).stem
        builds.append((name, build))
        if name == "core_current":
            currents = [float(word) for word in init[0].split("(")[1].split(")")[0].split()]
            text = "".join(f"core_point {current:.6e} {1.25e11 * current:.6e} 3\n" for current in currents)
        else:
            text = {"loop_balance": balance_log(), "gm_table": gm_log(), "dac_charge": charge_log(),
                    "loop_passives": "loop_passive 9.14e-12 7.24e5 1.018e-12\n"}[name]
        return spice.Run(Path(folder), text, 0.0)

    monkeypatch.setattr(spice, "run", run)
    return builds


@pytest.mark.parametrize("build", ["limited", "kit"])
def test_block_runs_give_every_deck_the_build_they_are_given(monkeypatch, tmp_path, build):
    builds = fake_block_runs(monkeypatch)
    loop_model.block_runs("tt", tmp_path, (), None, build)
    print(f"test: block runs with the {build} build ran {builds}")
    assert sorted({name for name, _ in builds}) == ["core_current", "dac_charge", "gm_table", "loop_balance",
                                                    "loop_passives"]
    assert {found for _, found in builds} == {build}


def test_block_runs_of_signoff_benches_keep_the_kit_build(monkeypatch, tmp_path):
    builds = fake_block_runs(monkeypatch)
    loop_model.block_runs("tt", tmp_path, (), "* header\n", vdd=1.2, temperature=27.0)
    print(f"test: signoff's block runs ran {builds}")
    assert builds and {found for _, found in builds} == {"kit"}


def test_bench_fails_without_signoff_settings(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VIN"):
        monkeypatch.delenv(name, raising=False)
    assert loop_model.main(["bench"]) == 1
    assert "no figure" in capsys.readouterr().out


def test_bench_fails_without_its_input(monkeypatch, tmp_path, capsys):
    for name in ("header", "netlist"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_VIN", raising=False)
    assert loop_model.main(["bench"]) == 1
    captured = capsys.readouterr()
    assert "SIGNOFF_VIN" in captured.err and "no figure" in captured.out
