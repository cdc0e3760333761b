"""Loop-mode agreement tests."""

import pytest

from kevco import check, loop_agreement

import test_loop


def side(low_khz, low_lf, high_khz, high_lf):
    return {0.1: {"ring_khz": low_khz, "lf_v": low_lf}, 0.4: {"ring_khz": high_khz, "lf_v": high_lf}}


def test_errors_in_percent_of_the_transistors_span():
    transistors = side(55.0, 0.30, 225.0, 0.64)
    modelled = side(55.85, 0.3034, 224.66, 0.6366)
    frequency, lf = loop_agreement.errors(modelled, transistors)
    assert frequency == pytest.approx(0.85 / 170 * 100)
    assert lf == pytest.approx(0.0034 / 0.34 * 100)


def test_worst_input_sets_each_error_in_either_order():
    transistors = side(55.0, 0.30, 225.0, 0.64)
    low = loop_agreement.errors(side(56.7, 0.30, 225.0, 0.64), transistors)
    high = loop_agreement.errors(side(55.0, 0.30, 226.7, 0.6468), transistors)
    assert low[0] == pytest.approx(1.0) and low[1] == 0
    assert high[0] == pytest.approx(1.0) and high[1] == pytest.approx(2.0)


def test_missing_input_fails():
    modelled = side(55.0, 0.30, 225.0, 0.64)
    del modelled[0.4]
    with pytest.raises(loop_agreement.AgreementError, match="inputs 0.1"):
        loop_agreement.errors(modelled, side(55.0, 0.30, 225.0, 0.64))


def test_transistors_without_a_span_give_no_scale():
    with pytest.raises(loop_agreement.AgreementError, match="no scale"):
        loop_agreement.errors(side(55.0, 0.30, 225.0, 0.64), side(55.0, 0.30, 55.0, 0.64))


def test_transistor_run_is_read_from_its_settled_part(tmp_path):
    waves = test_loop.settled_waves(ring_hz=140e3, lf=0.48)
    (tmp_path / "run.log").write_text("loop_agreement done\n")
    with open(tmp_path / "loop_agreement.txt", "w") as out:
        out.write("time clk fm run lf\n")
        for row in zip(waves["time"][::10], waves["fm"][::10], waves["fm"][::10], waves["run"][::10], waves["lf"][::10]):
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    figures = loop_agreement.transistor_figures(tmp_path, test_loop.VDD)
    assert figures["ring_khz"] == pytest.approx(140.0, rel=2e-3)
    assert figures["lf_v"] == pytest.approx(0.48, abs=1e-3)


def test_stopped_transistor_run_gives_no_figure(tmp_path):
    (tmp_path / "run.log").write_text("loop_agreement: LFS reached 0.03 V at 9.1e-05 s, no figure\n")
    with pytest.raises(loop_agreement.loop.NoFigure, match="LFS reached"):
        loop_agreement.transistor_figures(tmp_path, test_loop.VDD)


def test_tool_row_plans_both_inputs_and_the_block_runs_at_its_corners(tmp_path):
    pending = test_loop.pending_with(tmp_path, ("kevco_loop:spec:loop_agreement_frequency_tt", "tool: stopped"),
                                     ("kevco_loop:spec:loop_agreement_lf", "tool: stopped"))
    labels = [job[0] for job in check.jobs(check.tool_rows(pending)) if job[0].startswith("loop")]
    corners = ("tt", "ss_cold", "ff_hot")
    assert labels == [*(f"loop agreement {corner} {vin} V" for corner in corners for vin in ("0.1", "0.4")),
                          *(f"{check.LOOP_BLOCKS} {corner}" for corner in corners)]
