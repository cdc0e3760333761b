"""Counter testbench and reset test tests."""

import shutil
import subprocess

import pytest

from kevco import logic, tools

FAULTS = logic.ROOT / "tests/faults"

GOOD = """\
logic_case random_held windows 6
logic_fail sine count 81 against 80 ones of sd in window 3
logic_fail sine count 81 against 80 FM edges in window 3
logic_case sine windows 8
model/kevco_logic_bench.sv:303: $finish called at 31401502000 (1ps)
failures = 2
"""


def test_good_output_gives_its_count():
    assert logic.figure(GOOD, "failures", "logic_fail") == 2


def test_clean_reset_test_gives_zero():
    text = "reset_test clocks 2100 run on edge 18 valid pulses 2 on edges 1042 2066\nunknown_outputs = 0\n"
    assert logic.figure(text, "unknown_outputs", "reset_unknown") == 0


def test_missing_figure_line_is_refused():
    text = "logic_case random_held windows 6\nlogic_case sine windows 8\n"
    with pytest.raises(logic.LogicError, match="0 lines give failures"):
        logic.figure(text, "failures", "logic_fail")


@pytest.mark.parametrize("value", ["3x", "-1", "2.0", "", "many"])
def test_garbled_number_is_refused(value):
    text = f"logic_case sine windows 8\nfailures = {value}\n"
    with pytest.raises(logic.LogicError):
        logic.figure(text, "failures", "logic_fail")


def test_second_figure_line_is_refused():
    with pytest.raises(logic.LogicError, match="2 lines give failures"):
        logic.figure("failures = 0\nfailures = 0\n", "failures", "logic_fail")


def test_other_figure_line_is_refused():
    # signoff would judge windows = 6 as a figure of its own.
    with pytest.raises(logic.LogicError, match="other figure lines"):
        logic.figure("windows = 6\nfailures = 0\n", "failures", "logic_fail")


def test_count_that_disagrees_with_the_listed_failures_is_refused():
    with pytest.raises(logic.LogicError, match="but 2 logic_fail lines"):
        logic.figure(GOOD.replace("failures = 2", "failures = 0"), "failures", "logic_fail")


def unknown_lines(*names):
    return "".join(f"reset_unknown {name} is x at 21201 ns\n" for name in names)


@pytest.mark.parametrize("first, second", [
    (unknown_lines("run", "count[7]"), unknown_lines()),
    (unknown_lines(), unknown_lines("run", "count[7]")),
])
def test_unknown_outputs_from_either_run(first, second):
    assert logic.unknown_outputs([first, second]) == 2


def test_unknown_output_in_both_runs_counts_once():
    both = [unknown_lines("run"), unknown_lines("run", "valid", "count[0]")]
    assert logic.unknown_outputs(both) == 3
    assert logic.unknown_outputs(both[::-1]) == 3


def test_garbled_unknown_line_is_refused():
    with pytest.raises(logic.LogicError, match="unreadable line"):
        logic.unknown_outputs(["reset_unknown run\n"])


def patched_rtl(folder, patch):
    """The top of a copy of the counter's RTL with patch applied, in folder."""
    (folder / "rtl").mkdir(parents=True)
    files = logic.design_files(logic.RTL)
    for path in files:
        shutil.copy(path, folder / "rtl")
    with open(FAULTS / patch) as file:
        subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(folder)], stdin=file, check=True)
    changed = [path.name for path in files if (folder / "rtl" / path.name).read_text() != path.read_text()]
    print(f"{patch} changed {', '.join(changed) or 'nothing'}")
    assert changed
    return folder / "rtl" / logic.RTL.name


@pytest.mark.parametrize("simulation", logic.reset_tests(), ids=lambda simulation: simulation.label)
def test_reset_test_passes_the_counter(simulation, tmp_path):
    print(f"running {simulation.label} on {logic.RTL}")
    value, text, _ = logic.simulate(simulation, tmp_path, cpu_seconds=60)
    assert value == 0
    # The power-up's release of PD adds its two edges and the wake hold to the loop mode's hold
    assert "loop mode clocks 3150 run on edge 132 valid pulses 2 on edges 1220 2244 with source 3 3" in text
    assert "reset_test clocks 2100 run on edge 18 valid pulses 2 on edges 1042 2066 with source 0 0" in text
    assert "power-down clocks 2150 run on edge 84 valid pulses 2 on edges 1108 2132 with source 3 3" in text

    # TSEL 1 is taken on the release and TSEL 2 written on edge 40 restarts the long hold, and
    # after PD the wake hold and the long hold add up
    assert "temperature clocks 2200 run on edge 105 valid pulses 2 on edges 1129 2153 with source 2 2" in text
    assert "temperature power-down clocks 2250 run on edge 132 valid pulses 2 on edges 1156 2180 with source 2 2" in text

    # RST_N low as PD falls, or pulsed soon after, keeps the wake hold after its own release
    assert "reset within power-down clocks 2150 run on edge 82 valid pulses 2 on edges 1106 2130 with source 0 0" in text
    assert "reset after power-down clocks 2150 run on edge 82 valid pulses 2 on edges 1106 2130 with source 0 0" in text
    assert not logic.unjudged([text])


def test_reset_test_fails_a_phase_left_out_of_reset(tmp_path):
    rtl = patched_rtl(tmp_path / "tree", "reset_phase_free.patch")
    on_rtl, on_gates = logic.reset_tests(rtl)

    # Icarus keeps RUN a known 0 on the RTL, so only the release check catches it there
    # RUN rises late instead, because the TSEL written on edge 1500 for a counter that should be
    # running finds RUN low and restarts the hold from a known phase. Later releases find the
    # phase where the windows left it, since neither RST_N nor PD clears it, the one whose hold
    # TSEL restarts on edge 40 runs as it should, and in the last two RUN does not rise at all.
    print(f"running {on_rtl.label} on {rtl}")
    value, text, _ = logic.simulate(on_rtl, tmp_path, cpu_seconds=60)
    assert value == 0
    found = logic.unjudged([text])
    assert found[0] == ("reset_unjudged loop mode RUN rose on edge 1629 (expected 132) and fell 0 times after, "
                        "VALID rose on edges 2717 (expected 1220 2244) with LENGTH 1 (expected 1 1), LOOPED 1 "
                        "(expected 1 1) and SOURCE 0 (expected 3 3), LENGTH left 0 on edge 2717 (expected 1220), "
                        "LOOP was wrong on 0 edges, the selects on 0, SOURCE on 0, and LOOPED rose on edge 2717 "
                        "(expected 1220), "
                        "with 0 outputs unknown")
    assert len(found) == 6
    assert found[1].startswith("reset_unjudged RUN rose on edge 1517 (expected 18)")
    assert found[2].startswith("reset_unjudged power-down RUN rose on edge 1629 (expected 84)")
    assert found[3].startswith("reset_unjudged temperature power-down RUN rose on edge 83 (expected 132)")
    assert found[4].startswith("reset_unjudged reset within power-down RUN rose on edge 0 (expected 82)")
    assert found[5].startswith("reset_unjudged reset after power-down RUN rose on edge 0 (expected 82)")

    # The gates let the unknown phase reach 27 of the 28 outputs
    # LENGTH[1] stays a known 0: the setting's bit 1 is 0 both in reset and as written (1), so
    # the cells' multiplexers give 0 though RUN and each window's end are unknown.
    print(f"running {on_gates.label} on {rtl}")
    value, text, _ = logic.simulate(on_gates, tmp_path, cpu_seconds=60)
    assert value == 27
    assert "reset_unknown length[0] is x" in text and "reset_unknown length[1]" not in text
    assert "reset_unknown ten is x" in text and "reset_unknown source[1] is x" in text
    assert len(logic.unjudged([text])) == 7


def test_bench_prints_each_figure_once(tmp_path, capsys):
    assert logic.main(["--dir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if " = " in line] == ["failures = 0", "unknown_outputs = 0"]


def test_bench_fails_the_row_when_the_gates_show_the_fault(tmp_path, capsys, monkeypatch):
    rtl = patched_rtl(tmp_path / "tree", "reset_phase_free.patch")
    monkeypatch.setattr(logic, "SIMULATIONS", (logic.SIMULATIONS[0], *logic.reset_tests(rtl),
                                               *logic.sinc3_reset_tests(counter=rtl)))
    assert logic.main(["--dir", str(tmp_path / "run")]) == 0
    captured = capsys.readouterr()
    assert "unknown_outputs = 27" in captured.out
    assert "failures = 0" in captured.out
    assert "reset_unjudged loop mode RUN rose on edge 0" in captured.err


def test_bench_gives_no_reset_figure_when_no_run_could_judge(tmp_path, capsys, monkeypatch):
    rtl = patched_rtl(tmp_path / "tree", "reset_phase_free.patch")
    on_rtl, _ = logic.reset_tests(rtl)
    monkeypatch.setattr(logic, "SIMULATIONS", (logic.SIMULATIONS[0], on_rtl))
    assert logic.main(["--dir", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert "unknown_outputs" not in captured.out
    assert "failures = 0" in captured.out
    assert "could not judge the counter" in captured.err


def test_bench_compiles_the_wrapper():
    assert logic.WRAPPER in logic.SIMULATIONS[0].benches
    assert logic.logic_bench().benches == logic.SIMULATIONS[0].benches


@pytest.mark.parametrize("patch, cases, line", [
    ("logic_window_short.patch", None, "logic_fail window_256 valid_missing at the end of window 1 of 256 clocks"),
    ("logic_window_every_clock.patch", {"window_change_mid", "window_change_edges", "loop_window_change"},
     "logic_fail window_change_mid valid_missing at the end of window 1 of 256 clocks"),
    ("logic_loop_follows_mode.patch", {"loop_hold", "mode_change_running", "mode_change_hold", "loop_window_256",
                                       "power_down_window", "power_down_loop", "tsel_open_hold", "tsel_loop",
                                       "power_down_reset_low", "power_down_reset_after"},
     "logic_fail mode_change_running loop 0 against mode 1 as last taken while run was low"),
])
def test_bench_fails_a_planted_logic_slip(patch, cases, line, tmp_path, capsys, monkeypatch):
    # As signoff plants the fault: the bench's row fails, and the reset test still judges the
    # counter and gives its figure, so the command exits 0.
    rtl = patched_rtl(tmp_path / "tree", patch)
    monkeypatch.setattr(logic, "SIMULATIONS", (logic.logic_bench(rtl), *logic.reset_tests(rtl),
                                               *logic.sinc3_reset_tests(counter=rtl)))
    print(f"running the bench and the reset test on {rtl}")
    assert logic.main(["--dir", str(tmp_path / "run")]) == 0
    out = capsys.readouterr().out
    failures = [text for text in out.splitlines() if text.startswith("logic_fail ")]
    assert failures and f"failures = {len(failures)}" in out
    assert "unknown_outputs = 0" in out
    assert line in failures

    # Taking WINDOW on every clock shows only where WINDOW changes while RUN is high, and LOOP
    # that follows MODE only where MODE changes while RUN is high or a case ends on such a change
    if cases:
        assert {text.split()[1] for text in failures} == cases


def test_bench_catches_two_count_bits_swapped_in_the_wrapper(tmp_path):
    wrapper = tmp_path / logic.WRAPPER.name
    text = logic.WRAPPER.read_text()
    assert ".count  (dout[14:0])" in text
    wrapper.write_text(text.replace(".count  (dout[14:0])", ".count  ({dout[14:2], dout[0], dout[1]})"))
    print(f"running the bench with {wrapper}")
    value, output, _ = logic.simulate(logic.logic_bench(wrapper=wrapper), tmp_path, cpu_seconds=60)
    failures = [line for line in output.splitlines() if line.startswith("logic_fail ")]
    assert value > 0 and len(failures) == value
    assert all(" cosim_dout " in line for line in failures)


def test_missing_rtl_is_refused(tmp_path):
    simulation, _ = logic.reset_tests(tmp_path / "kevco_decimator.sv")
    with pytest.raises(logic.LogicError, match="missing"):
        logic.simulate(simulation, tmp_path)


def test_gates_need_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    _, gates = logic.reset_tests()
    with pytest.raises(logic.LogicError, match="PDK_ROOT is not set"):
        logic.simulate(gates, tmp_path)


def test_counter_maps_with_term_unset_under_a_long_tmpdir(tmp_path, monkeypatch):
    # With TERM unset and a TMPDIR of 36 characters or more, Yosys waited on ABC for good.
    long_folder = tmp_path / ("long_temporary_folder_" * 3)
    long_folder.mkdir()
    monkeypatch.delenv("TERM", raising=False)
    monkeypatch.setenv("TMPDIR", str(long_folder))
    print(f"mapping {logic.RTL} with TERM unset and TMPDIR of {len(str(long_folder))} characters")
    netlist, _ = logic.synthesize(logic.RTL, tmp_path, cpu_seconds=60)
    assert "sg13g2_dfrbpq_1" in netlist.read_text()


def test_yosys_runs_get_a_short_tmpdir(monkeypatch):
    monkeypatch.setenv("TMPDIR", "/tmp/" + "x" * 60)
    assert tools.yosys_environment()["TMPDIR"] == "/tmp"


@pytest.mark.parametrize("simulation", logic.sinc3_reset_tests(), ids=lambda simulation: simulation.label)
def test_sinc3_reset_test_passes_the_filter(simulation, tmp_path):
    print(f"running {simulation.label} on {logic.SINC3_RTL}")
    value, text, _ = logic.simulate(simulation, tmp_path, cpu_seconds=60)
    assert value == 0
    # The first release owes the wake hold, since PD fell while RST_N was low
    assert "reset_test sinc3 release 1 clocks 1400 run on edge 82 valid pulses on edges 850 1106 1362" in text
    assert "reset_test sinc3 release 2 clocks 1400 run on edge 18 valid pulses on edges 786 1042 1298" in text
    assert not logic.unjudged([text])


def test_sinc3_reset_test_fails_a_word_left_out_of_reset(tmp_path):
    rtl = tmp_path / logic.SINC3_RTL.name
    text = logic.SINC3_RTL.read_text()
    cleared = "            word   <= 43'd0;\n"
    assert text.count(cleared) == 1
    rtl.write_text(text.replace(cleared, ""))

    # Every bit of WORD stays unknown until the first window closes, on the RTL and on the gates
    for simulation in logic.sinc3_reset_tests(rtl):
        print(f"running {simulation.label} on {rtl}")
        value, output, _ = logic.simulate(simulation, tmp_path, cpu_seconds=60)
        assert value == 43
        assert "reset_unknown sinc3.word[42] is x" in output and "reset_unknown sinc3.valid" not in output


def test_sinc3_reset_test_judges_the_filter_against_the_counter(tmp_path):
    rtl = tmp_path / logic.SINC3_RTL.name
    text = logic.SINC3_RTL.read_text()
    flagged = "valid   <= filled == 2'd2;"
    assert text.count(flagged) == 1
    rtl.write_text(text.replace(flagged, "valid   <= filled != 2'd0;"))
    simulation, _ = logic.sinc3_reset_tests(rtl)
    value, output, _ = logic.simulate(simulation, tmp_path, cpu_seconds=60)
    assert value == 0
    assert logic.unjudged([output])[0].startswith("reset_unjudged sinc3 release 1 RUN rose on edge 82, VALID rose on edges "
                                                  "594 850 1106 1362 (expected 850 1106 1362)")


@pytest.mark.parametrize("patch", ["logic_window_short.patch", "logic_window_every_clock.patch",
                                   "logic_loop_follows_mode.patch"])
def test_sinc3_reset_test_keeps_its_figure_under_a_counter_slip(patch, tmp_path):
    # The counter's planted slips fail its own bench, and must leave the reset test's figure,
    # which signoff needs to count the row as failed rather than in error.
    counter = patched_rtl(tmp_path / "tree", patch)
    for simulation in logic.sinc3_reset_tests(counter=counter):
        print(f"running {simulation.label} behind {counter}")
        value, output, _ = logic.simulate(simulation, tmp_path, cpu_seconds=60)
        assert value == 0
        assert not logic.unjudged([output])


def test_bench_catches_the_vp_and_vc_selects_swapped_in_the_wrapper(tmp_path):
    wrapper = tmp_path / logic.WRAPPER.name
    text = logic.WRAPPER.read_text()
    assert "assign dout[24] = !sel_p_n;" in text and "assign dout[23] = !sel_c_n;" in text
    wrapper.write_text(text.replace("assign dout[24] = !sel_p_n;", "assign dout[24] = !sel_c_n;")
                       .replace("assign dout[23] = !sel_c_n;", "assign dout[23] = !sel_p_n;"))
    print(f"running the bench with {wrapper}")
    value, output, _ = logic.simulate(logic.logic_bench(wrapper=wrapper), tmp_path, cpu_seconds=60)
    failures = [line for line in output.splitlines() if line.startswith("logic_fail ")]
    assert value > 0 and len(failures) == value
    assert all(" cosim_dout " in line for line in failures)
