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
