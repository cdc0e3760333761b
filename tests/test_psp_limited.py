"""Step-limited PSP build against the kit's."""

import re
from pathlib import Path

import numpy as np
import pytest

from kevco import spice

CASES = Path(__file__).parent / "cases"
CORNERS = ["tt", "ss_cold", "ff_hot"]
RELATIVE, ABSOLUTE = 1e-4, 1e-12
EDGE_SECONDS, LEVEL_VOLTS, NEAR_EDGE_SECONDS = 1e-12, 1e-3, 2e-9
STOP_SECONDS = 5.30e-6


def read(path):
    rows = [line.split() for line in path.read_text().split("\n")]
    return np.array([[float(word) for word in row] for row in rows if row and not row[0][0].isalpha()])


def both(deck, corner, folder):
    output = f"{deck}.txt"
    runs = [spice.run(CASES / f"{deck}.sp", corner, folder / model, model, outputs=[output], cpu_seconds=60)
            for model in ("kit", "limited")]
    return [read(run.folder / output) for run in runs]


def within_tolerance(kit, limited, what):
    difference = np.abs(limited - kit)
    share = difference / np.maximum(RELATIVE * np.abs(kit), ABSOLUTE)
    relative = [(difference[np.abs(kit) >= floor] / np.abs(kit[np.abs(kit) >= floor])).max(initial=0) for floor in (1e-12, 1e-9)]
    print(f"{what}: {kit.size} values, largest difference {difference.max():.2e} A, largest relative difference "
          f"{relative[0]:.2e} at 1 pA or more and {relative[1]:.2e} at 1 nA or more, largest share of the tolerance {share.max():.2e}")
    return share <= 1


def crossings(time, volts, level):
    above = volts > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    return time[index] + (level - volts[index]) * (time[index + 1] - time[index]) / (volts[index + 1] - volts[index])


def same_waveform(kit, limited, names, level, until=np.inf):
    kit, limited = kit[kit[:, 0] <= until], limited[limited[:, 0] <= until]
    time = kit[:, 0]
    edges = np.concatenate([crossings(time, kit[:, column], level) for column in range(1, kit.shape[1])])
    settled = np.min(np.abs(time[:, None] - edges[None, :]), axis=1, initial=np.inf) > NEAR_EDGE_SECONDS
    failures = []
    for column, name in enumerate(names, start=1):
        kit_edges, limited_edges = crossings(time, kit[:, column], level), crossings(limited[:, 0], limited[:, column], level)
        level_error = np.abs(np.interp(time, limited[:, 0], limited[:, column]) - kit[:, column])[settled].max(initial=0)
        if len(kit_edges) != len(limited_edges):
            failures.append(f"{name}: {len(kit_edges)} edges with the kit's build, {len(limited_edges)} with the limited one")
            continue
        shift = np.abs(kit_edges - limited_edges).max(initial=0)
        print(f"{name}: {len(kit_edges)} edges, largest shift {shift * 1e12:.3f} ps, largest settled difference {level_error * 1e3:.2e} mV")
        if shift > EDGE_SECONDS or level_error > LEVEL_VOLTS:
            failures.append(f"{name}: edges {shift * 1e12:.3f} ps apart, settled levels {level_error * 1e3:.3f} mV apart")
    return failures


@pytest.mark.parametrize("corner", CORNERS)
def test_drain_current_equals_the_kit_build(corner, tmp_path):
    kit, limited = both("psp_iv", corner, tmp_path)
    assert kit.shape == limited.shape == (29 * 9, 20)
    assert np.array_equal(kit[:, :2], limited[:, :2])
    inside = within_tolerance(kit[:, 2:], limited[:, 2:], f"I-V at {corner}")
    assert inside.all(), f"{(~inside).sum()} drain currents differ by more than 1e-4 or 1 pA"


@pytest.mark.parametrize("corner", CORNERS)
def test_gate_capacitance_equals_the_kit_build(corner, tmp_path):
    kit, limited = both("psp_cv", corner, tmp_path)
    assert kit.shape == limited.shape == (25, 27)
    assert np.array_equal(kit[:, 1], limited[:, 1])

    # Check that the gates carry capacitance, not a leak (Im I = 2 pi f C)
    farads = np.abs(kit[:, 4::2]) / (2 * np.pi * 1e6)
    assert farads.min() > 0.5e-15 and farads.max() < 2e-12
    inside = within_tolerance(kit[:, 3:], limited[:, 3:], f"C-V at {corner}")
    assert inside.all(), f"{(~inside).sum()} gate currents differ by more than 1e-4 or 1 pA"


def test_steady_inverter_holds_its_output_from_the_first_step(tmp_path):
    # A build that also limits the first transient iteration stores charges
    # away from the operating point there, and this output then dips by 0.12 V.
    kit, limited = both("psp_steady", "tt", tmp_path)
    step = np.abs(np.interp(kit[:, 0], limited[:, 0], limited[:, 1]) - kit[:, 1]).max()
    print(f"steady inverter: largest difference {step * 1e3:.2e} mV")
    assert kit[:, 1].min() > 1.19
    assert step < LEVEL_VOLTS


def test_toggling_flipflop_equals_the_kit_build(tmp_path):
    kit, limited = both("psp_toggle", "tt", tmp_path)
    assert kit[-1, 0] == limited[-1, 0] == pytest.approx(1.6e-6)
    assert len(crossings(kit[:, 0], kit[:, 3], 0.6)) >= 6, "Q did not toggle"
    failures = same_waveform(kit, limited, ["clk", "rst_n", "q", "a3"], 0.6)
    assert not failures, "; ".join(failures)


@pytest.fixture(scope="module")
def flipflop_nan(tmp_path_factory):
    folder = tmp_path_factory.mktemp("flipflop_nan")
    deck, output = CASES / "flipflop_nan.sp", "flipflop_nan.txt"
    limited = spice.run(deck, "tt", folder / "limited", "limited", outputs=[output], cpu_seconds=60)
    try:
        spice.run(deck, "tt", folder / "kit", "kit", outputs=[output], cpu_seconds=60)
        message = "the kit's build ran through"
    except spice.SpiceError as error:
        message = str(error)
    print(f"kit build: {message}")
    return message, read(folder / "kit" / output), read(limited.folder / output)


def test_flipflop_deck_runs_through_with_the_limited_build(flipflop_nan):
    _, _, limited = flipflop_nan
    assert limited[-1, 0] == pytest.approx(10e-6)
    assert np.isfinite(limited).all()


def test_flipflop_deck_stops_with_the_kit_build(flipflop_nan):
    # This shows that ngspice loaded two different builds
    message, _, _ = flipflop_nan
    stop = re.search(r"Timestep too small; time = (\S+),", message)
    assert stop, message
    assert float(stop[1]) == pytest.approx(STOP_SECONDS, abs=0.01e-6)


def test_flipflop_deck_agrees_until_the_kit_build_stops(flipflop_nan):
    _, kit, limited = flipflop_nan
    assert kit[-1, 0] > 5.2e-6
    failures = same_waveform(kit, limited, ["d", "net6", "net4", "net12"], 0.6, until=5.2e-6)
    assert not failures, "; ".join(failures)


def test_spiceinit_loads_the_limited_build_in_place_of_the_kits():
    lines = spice.spiceinit("limited").split("\n")
    loaded = [Path(line.split()[1]) for line in lines if line.startswith("osdi ")]
    assert spice.LIMITED in loaded
    assert sorted(path.name for path in loaded) == ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
    assert "set num_threads=1" in lines


def test_spiceinit_of_the_kit_build_loads_the_kits_psp():
    loaded = [line.split()[1] for line in spice.spiceinit("kit").split("\n") if line.startswith("osdi ")]
    assert str(spice.LIMITED) not in loaded
    assert any(path.endswith("libs.tech/ngspice/osdi/psp103.osdi") for path in loaded)


def test_header_holds_the_corner():
    header = spice.header(spice.corner("ss_cold"), {"vin": 0.1})
    for line in ["cornerMOSlv.lib mos_ss", "cornerRES.lib res_wcs", "cornerCAP.lib cap_wcs", "cornerHBT.lib hbt_wcs",
                 "cornerDIO.lib dio_ss", "sg13g2_stdcell.spice", ".temp 0", ".param vdd=1.08", ".param vin=0.1"]:
        assert line in header, line
    assert "res_typ" in spice.header(spice.corner("tt"))


def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError, match="no corner 'nokit'"):
        spice.corner("nokit")


def test_run_parameters_override_the_decks(tmp_path):
    log = spice.run(CASES / "spice_params.sp", "ss_cold", tmp_path, params={"level": 0.1}, init=["set kevco_init_line"]).log
    assert re.search(r"v\(level_node\) = 1\.0+e-01", log)
    assert re.search(r"v\(width_node\) = 2\.0+e\+00", log)
    assert re.search(r"v\(supply_node\) = 1\.080+e\+00", log)
    assert spice.values(tmp_path / "run.log")["level_volts"] == pytest.approx(0.1)
    assert (tmp_path / ".spiceinit").read_text().endswith("set kevco_init_line\n")


def test_missing_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="wrote no nothing.txt"):
        spice.run(CASES / "spice_params.sp", "tt", tmp_path, outputs=["nothing.txt"])


def test_deck_error_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run(CASES / "spice_broken.sp", "tt", tmp_path)


def test_cpu_limit_stops_a_run(tmp_path):
    # Stretch the toggle run to about 40 times its 1.6 us, so that it cannot end inside 1 CPU-s.
    deck = tmp_path / "psp_toggle_long.sp"
    deck.write_text((CASES / "psp_toggle.sp").read_text().replace("tran 1n 1.6u", "tran 1n 64u"))
    with pytest.raises(spice.SpiceError, match="limit of 1 CPU-s"):
        spice.run(deck, "tt", tmp_path / "run", cpu_seconds=1)
