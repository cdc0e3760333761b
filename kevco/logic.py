"""Counter testbench and reset test in Icarus."""

import argparse
import dataclasses
import os
import re
import resource
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/kevco_decimator.sv"
CPU_SECONDS = 120
ERROR = re.compile(r"^\s*(error|fatal|vvp error|internal error)\b|segmentation fault|core dumped", re.I)
NUMBER_LINE = re.compile(r"(?<![\w.])([A-Za-z_]\w*)\s*=\s*[-+.\d]")


class LogicError(RuntimeError):
    """A simulation that could not run, failed, or left no figure."""


@dataclasses.dataclass(frozen=True)
class Simulation:
    label: str
    top: str
    sources: tuple
    figure: str
    failure: str


SIMULATIONS = (
    Simulation("logic_bench", "kevco_logic_bench",
               (ROOT / "model/kevco_logic_bench.sv", ROOT / "model/kevco_channel_model.sv", RTL),
               "failures", "logic_fail"),
    Simulation("reset_test", "kevco_reset_test", (ROOT / "model/kevco_reset_test.sv", RTL),
               "unknown_outputs", "reset_unknown"),
)


def figure(text, name, failure):
    """The count on the one line "name = N" of a simulator's output.

    Every line of the form "name = number" is judged by signoff, so any other such line is an
    error, and N must equal the number of lines that begin with failure."""
    lines = text.splitlines()
    others = sorted({match[1] for line in lines for match in NUMBER_LINE.finditer(line) if match[1] != name})
    if others:
        raise LogicError(f"the output has other figure lines ({', '.join(others)})")
    found = [line.strip() for line in lines if re.search(rf"(?<![\w.]){re.escape(name)}\s*=", line)]
    if len(found) != 1:
        raise LogicError(f"{len(found)} lines give {name}, exactly one expected")
    value = re.fullmatch(rf"{re.escape(name)} = (\d+)", found[0])
    if not value:
        raise LogicError(f"the line {found[0]!r} does not give a count")
    listed = sum(1 for line in lines if line.split(" ", 1)[0] == failure)
    if int(value[1]) != listed:
        raise LogicError(f"{name} = {value[1]}, but {listed} {failure} lines")
    return int(value[1])


def run(command, folder, log, cpu_seconds, relay=False):
    """Output of command, run under a CPU limit, as text."""

    # Limit CPU time, not wall time, so that a loaded machine gives the same verdict. The
    # limit is set in the child before exec, so that iverilog's own children inherit it.
    def limit():
        resource.setrlimit(resource.RLIMIT_CPU, (int(cpu_seconds), int(cpu_seconds) + 10))

    label = Path(command[0]).name
    try:
        process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace", preexec_fn=limit)
    except OSError as error:
        raise LogicError(f"{label} does not start: {error}") from error
    lines = []
    with open(log, "w") as file:
        for line in process.stdout:
            file.write(line)
            lines.append(line)
            if relay and not NUMBER_LINE.search(line):
                print(line, end="", flush=True)
    process.stdout.close()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    used = usage.ru_utime + usage.ru_stime
    text = "".join(lines)

    # Check the exit and the log
    # Only the CPU limit sends SIGXCPU, and its hard limit sends SIGKILL.
    if process.returncode == -signal.SIGXCPU or (process.returncode == -signal.SIGKILL and used >= cpu_seconds):
        raise LogicError(f"{label} stopped at its limit of {cpu_seconds:g} CPU-s; see {log}")
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise LogicError(f"{label}: {errors[0]}; see {log}")
    if process.returncode:
        last = [line.strip() for line in text.splitlines() if line.strip()][-1:]
        raise LogicError(f"{label}: exit code {process.returncode}{', ' + last[0] if last else ''}; see {log}")
    return text, used


def simulate(simulation, folder, cpu_seconds=CPU_SECONDS):
    """(figure, CPU seconds) of one simulation, compiled and run in folder."""
    binary = folder / f"{simulation.label}.vvp"
    binary.unlink(missing_ok=True)
    if missing := [str(path) for path in simulation.sources if not path.is_file()]:
        raise LogicError(f"missing {', '.join(missing)}")

    # Compile and run
    command = ["iverilog", "-g2012", "-s", simulation.top, "-o", str(binary), *map(str, simulation.sources)]
    run(command, folder, folder / f"{simulation.label}_compile.log", cpu_seconds)
    if not binary.is_file():
        raise LogicError(f"iverilog wrote no {binary}")
    text, used = run(["vvp", "-n", str(binary)], folder, folder / f"{simulation.label}.log", cpu_seconds, relay=True)
    return figure(text, simulation.figure, simulation.failure), used


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the counter testbench and the reset test in Icarus.")
    parser.add_argument("--dir", type=Path, help="work folder (default $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--cpu-seconds", type=float, default=CPU_SECONDS, help="CPU limit of each tool run")
    args = parser.parse_args(argv)
    folder = args.dir or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Run both, so that one failure still leaves the other figure
    failed = False
    for simulation in SIMULATIONS:
        print(f"logic: {simulation.label} in {folder}", flush=True)
        try:
            value, used = simulate(simulation, folder, args.cpu_seconds)
        except (LogicError, OSError) as error:
            print(f"logic: {simulation.label}: {error}", file=sys.stderr, flush=True)
            failed = True
            continue
        print(f"logic: {simulation.label} ran in {used:.1f} CPU-s", flush=True)
        print(f"{simulation.figure} = {value}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
