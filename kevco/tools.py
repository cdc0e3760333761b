"""External tool runs under CPU and wall-time limits."""

import dataclasses
import math
import os
import resource
import shutil
import signal
import subprocess
import time
from pathlib import Path

# Yosys's ABC hangs under a long TMPDIR where TERM is unset or dumb (see the design note on the
# Yosys hang), so every Yosys run gets this short one.
YOSYS_TMPDIR = "/tmp"

TAIL_LINES = 20
POLL_SECONDS = 0.2


class ToolError(RuntimeError):
    """A tool that could not start, ran past a limit, or failed."""


@dataclasses.dataclass
class Result:
    text: str
    cpu_seconds: float
    returncode: int


def wall_limit(cpu_seconds):
    """The wall-time limit that goes with a CPU limit.

    A run limited by CPU time gives the same verdict on a loaded machine, so the wall limit
    allows four runs to share each core before it catches a run that hangs."""
    return 4 * cpu_seconds + 60


def yosys_environment(environment=None):
    return dict(environment if environment is not None else os.environ, TMPDIR=YOSYS_TMPDIR)


def tail(text, lines=TAIL_LINES):
    return "\n".join(text.splitlines()[-lines:])


def run(command, cwd, log, cpu_seconds, wall_seconds=None, env=None, name=None):
    """Run command with its output in log, under both limits, and return its Result.

    The tool runs in a process group of its own, so that a wall-time stop ends its children too
    (yosys and yosys-abc, make and openroad). It stays in the caller's session, because the
    kernel's autogroup scheduler gives each session an equal share of a busy machine. With a
    session for each run, channel-check's runs took a whole share each and starved signoff's
    runs, which share signoff's session. The CPU limit is set on the started process, not in a
    preexec function, which is unsafe where other threads run (channel-check runs its decks
    from threads), and every child that the tool starts later inherits it. A non-zero exit is
    returned, not raised, for the caller's own message."""
    name = name or Path(command[0]).name
    wall_seconds = wall_seconds or wall_limit(cpu_seconds)
    if not shutil.which(command[0], path=(env or os.environ).get("PATH")):
        raise ToolError(f"{name}: {command[0]} is not on PATH")

    log = Path(log)
    with open(log, "w") as output:
        try:
            process = subprocess.Popen(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=output,
                                       stderr=subprocess.STDOUT, process_group=0)
        except OSError as error:
            raise ToolError(f"{name} does not start: {error}") from error
    try:
        resource.prlimit(process.pid, resource.RLIMIT_CPU, (math.ceil(cpu_seconds), math.ceil(cpu_seconds) + 10))
    except ProcessLookupError:
        pass
    started = time.monotonic()
    while not (finished := os.wait4(process.pid, os.WNOHANG))[0]:
        if time.monotonic() - started > wall_seconds:
            stop(process)
            text = log.read_text(errors="replace")
            raise ToolError(f"{name}: still running after its wall-time limit of {wall_seconds:g} s, so it was stopped; "
                            f"see {log}\n{tail(text)}")
        time.sleep(POLL_SECONDS)
    _, status, usage = finished
    process.returncode = os.waitstatus_to_exitcode(status)
    used = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")

    # Only the CPU limit sends SIGXCPU, and its hard limit sends SIGKILL.
    if process.returncode == -signal.SIGXCPU or (process.returncode == -signal.SIGKILL and used >= cpu_seconds):
        raise ToolError(f"{name}: stopped at its limit of {cpu_seconds:g} CPU-s; see {log}\n{tail(text)}")
    stop(process, reaped=True)
    return Result(text, used, process.returncode)


def stop(process, reaped=False):
    """End the tool's whole process group, and reap the tool unless that was done."""
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except (ProcessLookupError, PermissionError):
        pass
    if not reaped:
        os.wait4(process.pid, 0)
        process.returncode = -signal.SIGKILL
