"""Loop window agreement tests."""

import numpy as np
import pytest

from kevco import check, loop, loop_agreement

import test_loop

C1 = 12e-12
DAC_CURRENT = 1.5e-6
PERIOD = 1e-6


def side(low, high):
    """Figures at both input ends, each as (density kHz, FM-edge kHz, LF V)."""
    return {vin: dict(zip(loop_agreement.FIGURES, values)) | {f"{name}_range": 0.0 for name in loop_agreement.FIGURES}
            for vin, values in ((0.1, low), (0.4, high))}


def test_errors_in_percent_of_the_transistors_change():
    transistors = side((55.0, 55.2, 0.30), (225.0, 224.0, 0.64))
    modelled = side((55.85, 55.2, 0.3034), (224.66, 224.0, 0.6366))
    found = loop_agreement.errors(modelled, transistors)
    assert found["density_khz"] == pytest.approx(0.85 / 170 * 100)
    assert found["lf_v"] == pytest.approx(0.0034 / 0.34 * 100)
    assert found["ring_khz"] == 0


def test_worst_input_sets_each_error_and_range():
    transistors = side((55.0, 55.0, 0.30), (225.0, 225.0, 0.64))
    modelled = side((56.7, 55.0, 0.30), (225.0, 225.0, 0.6468))
    modelled[0.4]["lf_v_range"] = 0.0017
    found = loop_agreement.errors(modelled, transistors)
    assert found["density_khz"] == pytest.approx(1.0)
    assert found["lf_v"] == pytest.approx(2.0)
    assert found["lf_v_range"] == pytest.approx(0.5)


def test_missing_input_fails():
    modelled = side((55.0, 55.0, 0.30), (225.0, 225.0, 0.64))
    del modelled[0.4]
    with pytest.raises(loop_agreement.AgreementError, match="inputs 0.1"):
        loop_agreement.errors(modelled, side((55.0, 55.0, 0.30), (225.0, 225.0, 0.64)))


def test_transistors_without_a_change_give_no_scale():
    with pytest.raises(loop_agreement.AgreementError, match="no scale"):
        loop_agreement.errors(side((55.0, 55.0, 0.30), (225.0, 225.0, 0.64)), side((55.0, 55.0, 0.30), (55.0, 225.0, 0.64)))


def balanced_trace(copy_current, clocks=500, ring_hz=150e3):
    """A first-order loop that integrates copy_current less each one of SD into C1, with FM at ring_hz."""
    edges = np.arange(clocks + 1) * PERIOD
    sd, starts, level = [], [], 0.5
    for _ in range(clocks):
        starts.append(level)
        one = level > 0.5
        sd.append(float(one))
        level += (copy_current - one * DAC_CURRENT) * PERIOD / C1
    starts.append(level)
    means = 0.5 * (np.array(starts[:-1]) + np.array(starts[1:]))
    rises = np.arange(0.3e-6, edges[-1], 1 / ring_hz)
    return loop_agreement.Trace(edges, rises, np.array(sd), means, np.array(starts))


def test_corrected_density_is_the_current_ratio_at_every_start():
    trace = balanced_trace(0.4 * DAC_CURRENT)
    found = [loop_agreement.stretch_figures(trace, C1, DAC_CURRENT, start, 256) for start in range(64, 100)]
    assert all(figures["density"] == pytest.approx(0.4, abs=1e-12) for figures in found)
    assert found[0]["density_khz"] == pytest.approx(0.4 / 2 / PERIOD / 1e3)
    assert found[0]["ring_khz"] == pytest.approx(150.0, rel=1e-6)
    ones = [float(np.sum(trace.sd[start:start + 256])) / 256 for start in range(64, 100)]
    assert max(ones) - min(ones) > 1e-3


def test_charge_with_the_wrong_sign_misses_the_ratio():
    trace = balanced_trace(0.1 * DAC_CURRENT)
    trace.held = -trace.held
    assert loop_agreement.stretch_figures(trace, C1, DAC_CURRENT, 70, 256)["density"] != pytest.approx(0.1, abs=1e-3)


def test_record_short_of_the_stretch_fails():
    with pytest.raises(loop_agreement.AgreementError, match="short of the 320"):
        loop_agreement.stretch_figures(balanced_trace(0.4 * DAC_CURRENT, clocks=300), C1, DAC_CURRENT)


def test_held_ring_gives_no_figure():
    trace = balanced_trace(0.4 * DAC_CURRENT)
    trace.fm_rises = np.array([1e-6])
    with pytest.raises(loop.NoFigure, match="FM rises 0 times"):
        loop_agreement.stretch_figures(trace, C1, DAC_CURRENT)


def record(run_at=65.52e-6, end=80e-6):
    time = np.arange(0, end, 10e-9)
    clk = test_loop.square(time, 1e6, 0.5e-6)
    run = np.where(time > run_at, test_loop.VDD, 0.0)
    sd = np.where(((time - 0.5e-6) // 1e-6) % 3 == 0, test_loop.VDD, 0.0)
    return {"time": time, "clk": clk, "run": run, "fm": test_loop.square(time, 150e3, run_at), "sd": sd,
            "lf": 0.5 + 0.1 * time / end, "sum": 0.72 + 0.01 * time / end}


def test_transistor_trace_counts_clocks_from_the_edge_before_run():
    trace = loop_agreement.transistor_trace(record(), test_loop.VDD)
    assert trace.edges[0] == pytest.approx(65.5e-6, abs=20e-9)
    assert np.diff(trace.edges) == pytest.approx(1e-6, abs=20e-9)
    assert trace.sd[:6].tolist() == [float(((65 + k) % 3) == 0) for k in range(6)]
    assert trace.held[0] == pytest.approx(0.5 - 0.72 + 0.09 * 65.5e-6 / 80e-6, abs=1e-4)
    assert trace.lf_means[0] == pytest.approx(0.5 + 0.1 * 66e-6 / 80e-6, abs=1e-4)


def test_run_far_from_a_clock_edge_is_refused():
    waves = record()
    waves["clk"] = test_loop.square(waves["time"], 1e6)
    with pytest.raises(loop.LoopError, match="not just after a clock edge"):
        loop_agreement.transistor_trace(waves, test_loop.VDD)


def test_model_trace_is_read(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("clock 0 67500.000000 0 0.72 0.73\nfm 68000.5\nclock 1 68500.000000 1 0.74 0.75\n")
    trace = loop_agreement.model_trace(path)
    assert trace.edges.tolist() == pytest.approx([67.5e-6, 68.5e-6])
    assert trace.fm_rises.tolist() == pytest.approx([68.0005e-6])
    assert trace.sd.tolist() == [0.0, 1.0]
    assert np.isnan(trace.held[0]) and trace.held[1:].tolist() == [0.73, 0.75]


@pytest.mark.parametrize("text", ["clock 0 1.0 0 0.7\n", "clock 1 1.0 0 0.7 0.7\n", "clock 0 1.0 2 0.7 0.7\n",
                                  "clock 0 1.0 0 0.7 0.7\nfm\n", "clock 0 1.0 0 0.7 x\n"])
def test_garbled_model_trace_fails(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(loop_agreement.AgreementError):
        loop_agreement.model_trace(path)


def test_spread_over_a_tenth_of_the_frequency_limit_fails(capsys):
    found = {name: 0.0 for name in loop_agreement.FIGURES} | {f"{name}_range": 0.0 for name in loop_agreement.FIGURES}
    loop_agreement.report(found | {"lf_v_range": 0.5})
    assert "lf_spread_pct = 0.5000" in capsys.readouterr().out
    with pytest.raises(loop_agreement.AgreementError, match="over a tenth"):
        loop_agreement.report(found | {"density_khz_range": 0.11})


def test_stopped_transistor_run_gives_no_figure(tmp_path):
    (tmp_path / "run.log").write_text("loop_window: LFS reached 0.03 V at 9.1e-05 s, no figure\n")
    with pytest.raises(loop.NoFigure, match="LFS reached"):
        loop_agreement.transistor_figures(tmp_path, test_loop.VDD, None, 0.4)


def test_tool_row_plans_both_windows_and_the_block_runs_at_its_corners(tmp_path):
    pending = test_loop.pending_with(tmp_path, ("kevco_loop:spec:loop_agreement_density_tt", "tool: stopped"),
                                     ("kevco_loop:spec:loop_agreement_lf_ss_cold", "tool: stopped"),
                                     ("kevco_loop:spec:loop_agreement_density_ff_hot", "tool: stopped"))
    labels = [job[0] for job in check.jobs(check.tool_rows(pending)) if job[0].startswith("loop")]
    corners = ("tt", "ss_cold", "ff_hot")
    # tt has no figures of its own, so both its windows take the 0.4 V windows' figure
    assert labels == ["loop window tt 0.1 V", "loop window tt 0.4 V", "loop window ss_cold 0.4 V", "loop window ff_hot 0.4 V",
                      "loop window ss_cold 0.1 V", "loop window ff_hot 0.1 V",
                      *(f"{check.LOOP_BLOCKS} {corner}" for corner in corners)]
