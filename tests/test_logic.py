"""Counter testbench output tests."""

import pytest

from kevco import logic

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
    text = "reset_test clocks 600 run on edge 18 windows 2\nunknown_outputs = 0\n"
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
