"""Tool run limit tests."""

import os
import sys
import time

import pytest

from kevco import tools


def test_tool_that_hangs_is_stopped_with_its_name(tmp_path):
    started = time.monotonic()
    with pytest.raises(tools.ToolError, match=r"^sleep: still running after its wall-time limit of 1 s"):
        tools.run(["sleep", "30"], tmp_path, tmp_path / "sleep.log", cpu_seconds=5, wall_seconds=1)
    assert time.monotonic() - started < 10


def test_wall_stop_ends_the_tool_children_too(tmp_path):
    marker = tmp_path / "child_lived"
    with pytest.raises(tools.ToolError, match="wall-time limit"):
        tools.run(["sh", "-c", f"(sleep 3; touch {marker}) & wait"], tmp_path, tmp_path / "sh.log", cpu_seconds=5,
                  wall_seconds=1)
    time.sleep(3.5)
    assert not marker.exists()


def test_tool_shares_the_callers_session_in_a_group_of_its_own(tmp_path):
    probe = "import os; print(os.getsid(0), os.getpgid(0), os.getpid())"
    session, group, pid = map(int, tools.run([sys.executable, "-c", probe], tmp_path, tmp_path / "ids.log",
                                             cpu_seconds=5).text.split())
    assert session == os.getsid(0)
    assert group == pid != os.getpgid(0)


def test_tool_that_spins_stops_at_its_cpu_limit(tmp_path):
    with pytest.raises(tools.ToolError, match=r"stopped at its limit of 1 CPU-s"):
        tools.run([sys.executable, "-c", "while True: pass"], tmp_path, tmp_path / "spin.log", cpu_seconds=1,
                  wall_seconds=30, name="spin")


def test_tool_output_and_exit_code_are_returned(tmp_path):
    result = tools.run(["sh", "-c", "echo made; exit 3"], tmp_path, tmp_path / "sh.log", cpu_seconds=5)
    assert (result.text, result.returncode) == ("made\n", 3)
    assert (tmp_path / "sh.log").read_text() == "made\n"


def test_missing_tool_is_refused(tmp_path):
    with pytest.raises(tools.ToolError, match="no_such_tool is not on PATH"):
        tools.run(["no_such_tool"], tmp_path, tmp_path / "x.log", cpu_seconds=5)


def test_wall_limit_follows_the_cpu_limit():
    assert tools.wall_limit(60) == 300
