"""Flow report parsing tests."""

import pytest

from kevco import flow

TIMING = """\
Startpoint: sync[0]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: sync[1]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: min
             0.1411   data required time
            -0.2556   data arrival time
-------------------------------------------------------------
             0.1145   slack (MET)

worst slack max 799.4141
worst slack min 0.1145
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 80.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""

DRC_REPORT = """\
violation type: Metal Spacing
\tsrcs: net:_087_ net:VDD
\tbbox = (69.9800, 45.5050) - (70.0800, 45.6800) on Layer Metal2
violation type: Short
\tsrcs: net:_087_ net:_093_
\tbbox = (72.3800, 43.5800) - (72.5800, 43.7800) on Layer Metal2
"""


def test_known_slacks():
    assert flow.worst_slack(TIMING, "max") == pytest.approx(799.4141)
    assert flow.worst_slack(TIMING, "min") == pytest.approx(0.1145)


def test_missing_slack_line():
    text = TIMING.replace("worst slack min 0.1145\n", "")
    with pytest.raises(flow.FlowError, match="no 'worst slack min' line"):
        flow.worst_slack(text, "min")


def test_garbled_slack():
    text = TIMING.replace("worst slack min 0.1145", "worst slack min 0.11.45")
    with pytest.raises(flow.FlowError, match="unreadable slack line"):
        flow.worst_slack(text, "min")


def test_untimed_slack():
    text = TIMING.replace("worst slack max 799.4141", "worst slack max 1e+30")
    with pytest.raises(flow.FlowError, match="no path was timed"):
        flow.worst_slack(text, "max")


def test_repeated_slack():
    with pytest.raises(flow.FlowError, match="not one"):
        flow.worst_slack(TIMING + "worst slack max 3.0\n", "max")


def test_route_violations():
    assert flow.route_violations(ROUTE_LOG, DRC_REPORT) == 2
    assert flow.route_violations(ROUTE_LOG.replace("= 2.", "= 0."), "") == 0


def test_route_disagreement():
    with pytest.raises(flow.FlowError, match="counts 2 violations and its report lists 0"):
        flow.route_violations(ROUTE_LOG, "")


def test_route_garbled():
    with pytest.raises(flow.FlowError, match="unreadable violation line"):
        flow.log_violations(ROUTE_LOG.replace("= 2.", "= two."))


def test_route_unfinished():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.log_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(flow.FlowError, match="routing completed"):
        flow.log_violations(ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""))


SPEF = """\
*SPEF "ieee 1481-1999"
*DESIGN "kevco_decimator"
*DIVIDER /
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET clk 0.00412
*CONN
*P clk I
*END
"""


def test_capacitance_is_scaled_at_the_rc_corners():
    slow = flow.scale_capacitance(SPEF, flow.CAPACITANCE_SCALE["maximum"])
    fast = flow.scale_capacitance(SPEF, flow.CAPACITANCE_SCALE["minimum"])
    assert "*C_UNIT 1.12 PF\n" in slow and "*R_UNIT 1 OHM\n" in slow
    assert "*C_UNIT 0.88 PF\n" in fast
    assert slow.replace("*C_UNIT 1.12 PF", "*C_UNIT 1 PF") == SPEF


def test_capacitance_scale_keeps_the_unit():
    assert "*C_UNIT 0.5 FF\n" in flow.scale_capacitance(SPEF.replace("1 PF", "1 FF"), 0.5)


@pytest.mark.parametrize("spef, message", [
    (SPEF.replace("*C_UNIT 1 PF\n", ""), "0 C_UNIT lines"),
    (SPEF.replace("*C_UNIT 1 PF\n", "*C_UNIT 1 PF\n*C_UNIT 1 PF\n"), "2 C_UNIT lines"),
    (SPEF.replace("*C_UNIT 1 PF", "*C_UNIT one PF"), "unreadable SPEF unit line"),
    (SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 OHM"), "unreadable SPEF unit line"),
    (SPEF.split("*D_NET")[0], "holds no net"),
])
def test_garbled_spef_is_refused(spef, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.scale_capacitance(spef, 1.12)


@pytest.mark.parametrize("slacks", [
    {"slow": (799.1, 0.31), "fast": (799.6, 0.12)},
    {"fast": (799.6, 0.12), "slow": (799.1, 0.31)},
])
def test_worst_corner_in_either_order(slacks):
    assert flow.worst(slacks, 0) == ("slow", 799.1)
    assert flow.worst(slacks, 1) == ("fast", 0.12)


def test_worst_of_nothing_is_refused():
    with pytest.raises(flow.FlowError, match="no corner was timed"):
        flow.worst({}, 0)


def test_worst_lines_read_back():
    log = "\n".join(["flow: timing at the fast corner", flow.worst_line("setup", "slow", -0.1),
                     flow.worst_line("hold", "fast", 0.1234), "setup_slack_ns = -0.1000"])
    assert flow.worst_line("setup", "slow", -0.1) == (
        "flow: worst setup slack -0.1000 ns at the slow corner (sg13g2_stdcell_slow_1p08V_125C.lib, maximum RC)")
    assert flow.read_worst_lines(log) == {
        "setup": (-0.1, "slow", "sg13g2_stdcell_slow_1p08V_125C.lib", "maximum"),
        "hold": (0.1234, "fast", "sg13g2_stdcell_fast_1p32V_m40C.lib", "minimum"),
    }


@pytest.mark.parametrize("log, message", [
    (flow.worst_line("setup", "slow", 1.0), "no worst hold slack line"),
    (flow.worst_line("setup", "slow", 1.0).replace("maximum RC", "max RC") + "\n"
     + flow.worst_line("hold", "fast", 0.1), "unreadable worst-slack line"),
    ("\n".join([flow.worst_line("setup", "slow", 1.0)] * 2 + [flow.worst_line("hold", "fast", 0.1)]),
     "two worst setup slack lines"),
])
def test_garbled_worst_lines_are_refused(log, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.read_worst_lines(log)


FINAL_REPORT = """\
==========================================================================
finish report_design_area
--------------------------------------------------------------------------
Design area 4754 um^2 39% utilization.
"""


def test_design_area():
    assert flow.design_area(FINAL_REPORT) == (4754.0, 39.0)
    assert flow.design_area(FINAL_REPORT.replace("4754", "4754.25")) == (4754.25, 39.0)
    line = flow.AREA_LINE.format(area=4754.0, utilization=39.0)
    assert line == "flow: design area 4754 um2 (39% utilization)"
    assert "=" not in line


@pytest.mark.parametrize("report, message", [
    (FINAL_REPORT.replace("Design area 4754 um^2 39% utilization.\n", ""), "no 'Design area' line"),
    (FINAL_REPORT + "Design area 4754 um^2 39% utilization.\n", "2 'Design area' lines"),
    (FINAL_REPORT.replace("4754 um^2", "4754 mm^2"), "unreadable design area line"),
    (FINAL_REPORT.replace("39%", "many%"), "unreadable design area line"),
    (FINAL_REPORT.replace("4754 um^2", "0 um^2"), "no cell was placed"),
])
def test_garbled_design_area_is_refused(report, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.design_area(report)


def test_printed_area_line_is_read_back():
    line = flow.AREA_LINE.format(area=4754.0, utilization=39.0)
    assert flow.read_area_line(f"flow: worst setup slack 1.0000 ns\n{line}\n") == (4754.0, 39.0)


@pytest.mark.parametrize("log", ["flow: done\n", "flow: design area 4754 um2\n",
                                 "flow: design area 1 um2 (2% utilization)\nflow: design area 1 um2 (2% utilization)\n"])
def test_missing_garbled_or_repeated_area_line_is_refused(log):
    with pytest.raises(flow.FlowError, match="design area lines"):
        flow.read_area_line(log)


POWER = """\
Annotated 1054 pin activities.
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           3.179480e-06 3.253201e-08 2.755384e-08 3.239566e-06  76.6%
Combinational        7.664713e-08 9.298206e-08 3.250291e-08 2.021321e-07   4.8%
Clock                3.433680e-07 4.383463e-07 3.162195e-09 7.848765e-07  18.6%
------------------------------------------------------------------------
Total                3.599496e-06 5.638603e-07 6.321894e-08 4.226575e-06 100.0%
                            85.2%        13.3%         1.5%
vcd          1054
unannotated     0
"""


def test_power_is_the_total_row():
    assert flow.total_power(POWER) == pytest.approx(4.226575e-06)
    assert flow.unannotated_pins(POWER) == 0


def test_power_report_read_in_microwatts(tmp_path):
    (tmp_path / "power.rpt").write_text(POWER)
    assert flow.logic_power_uw(tmp_path / "power.rpt") == pytest.approx(4.226575)


def test_power_with_unannotated_pins_fails(tmp_path):
    (tmp_path / "power.rpt").write_text(POWER.replace("unannotated     0", "unannotated     12"))
    with pytest.raises(flow.FlowError, match="12 pins without activity"):
        flow.logic_power_uw(tmp_path / "power.rpt")


def test_power_row_whose_parts_miss_its_total_fails():
    with pytest.raises(flow.FlowError, match="do not add up"):
        flow.total_power(POWER.replace("4.226575e-06 100.0%", "8.453150e-06 100.0%"))


@pytest.mark.parametrize("text", ["", POWER + "Total 1 2 3 6 100.0%\n", POWER.replace("6.321894e-08", "n/a")])
def test_power_report_without_one_readable_total_fails(text):
    with pytest.raises(flow.FlowError):
        flow.total_power(text)


def test_power_line_read_back():
    line = flow.POWER_LINE.format(power=4.2266, liberty=flow.TYPICAL_LIBERTY, source="build/flow/power.rpt")
    assert flow.read_power_line(f"flow: timing\n{line}\n") == pytest.approx(4.227)
    with pytest.raises(flow.FlowError):
        flow.read_power_line("flow: timing\n")


def test_open_mode_power_line_is_not_read_as_the_loop_modes():
    loop = flow.POWER_LINE.format(power=4.2266, liberty=flow.TYPICAL_LIBERTY, source="build/flow/power.rpt")
    open_mode = flow.OPEN_POWER_LINE.format(power=3.1, liberty=flow.TYPICAL_LIBERTY, source="build/flow/power_open.rpt")
    assert flow.read_power_line(f"{loop}\n{open_mode}\n") == pytest.approx(4.227)


def test_each_mode_writes_its_own_power_report(tmp_path):
    assert flow.power_files(tmp_path, "loop")[3] == tmp_path / flow.POWER_REPORT
    assert flow.power_files(tmp_path, "open")[3] == tmp_path / flow.OPEN_POWER_REPORT
    assert len({path for mode in flow.POWER_MODES for path in flow.power_files(tmp_path, mode)}) == 4 * len(flow.POWER_MODES)
