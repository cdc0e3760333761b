"""Counter testbench and reset tests in Icarus."""

import argparse
import dataclasses
import os
import re
import sys
from pathlib import Path

from . import tools

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/kevco_decimator.sv"
MODULES = ("kevco_counter.sv", "kevco_always_on.sv")
WRAPPER = ROOT / "rtl/kevco_decimator_cosim.sv"
SINC3_RTL = ROOT / "rtl/kevco_sinc3.sv"
STDCELL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
LIBERTY = STDCELL / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = (STDCELL / "verilog/sg13g2_stdcell.v", STDCELL / "verilog/sg13g2_udp.v")
CPU_SECONDS = 120
ERROR = re.compile(r"^\s*(error|fatal|vvp error|internal error)\b|segmentation fault|core dumped", re.I)
NUMBER_LINE = re.compile(r"(?<![\w.])([A-Za-z_]\w*)\s*=\s*[-+.\d]")


class LogicError(RuntimeError):
    """A simulation that could not run, failed, or left no figure."""


@dataclasses.dataclass(frozen=True)
class Simulation:
    label: str
    top: str
    benches: tuple
    figure: str
    failure: str
    rtl: Path = RTL
    gates: bool = False
    cells: bool = False


def design_files(rtl):
    """The files of a design whose top is rtl: the decimator's modules beside it, then rtl itself."""
    rtl = Path(rtl)
    if rtl.name != RTL.name:
        return (rtl,)
    return (*(rtl.parent / name for name in MODULES), rtl)


def reset_tests(rtl=RTL):
    """The reset test on the RTL and on its Yosys netlist in the kit's cells."""
    bench = (ROOT / "model/kevco_reset_test.sv",)
    return (Simulation("reset_test", "kevco_reset_test", bench, "unknown_outputs", "reset_unknown", rtl),
            Simulation("reset_test_gates", "kevco_reset_test", bench, "unknown_outputs", "reset_unknown", rtl, True))


def sinc3_reset_tests(rtl=SINC3_RTL, counter=RTL):
    """The sinc-cubed decimator's reset test behind the counter, on its RTL and on its Yosys netlist."""
    bench = (ROOT / "model/kevco_sinc3_reset_test.sv", *design_files(counter))
    return (Simulation("sinc3_reset_test", "kevco_sinc3_reset_test", bench, "unknown_outputs", "reset_unknown", rtl,
                       cells=True),
            Simulation("sinc3_reset_test_gates", "kevco_sinc3_reset_test", bench, "unknown_outputs", "reset_unknown", rtl,
                       True))


def logic_bench(rtl=RTL, wrapper=WRAPPER):
    """The counter bench around the model, with the d_cosim wrapper checked beside it."""
    benches = (ROOT / "model/kevco_logic_bench.sv", ROOT / "model/kevco_channel_model.sv", wrapper)
    return Simulation("logic_bench", "kevco_logic_bench", benches, "failures", "logic_fail", rtl)


SIMULATIONS = (
    logic_bench(),
    *reset_tests(),
    *sinc3_reset_tests(),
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


def unknown_outputs(texts):
    """Outputs that went unknown in any of the reset test's runs, from their reset_unknown lines."""
    names = set()
    for text in texts:
        for line in text.splitlines():
            words = line.split()
            if words[:1] != ["reset_unknown"]:
                continue
            if len(words) < 3 or words[2] != "is":
                raise LogicError(f"unreadable line {line.strip()!r}")
            names.add(words[1])
    return len(names)


def unjudged(texts):
    """The reset_unjudged lines of the reset test's runs, each a release that went wrong."""
    return [line.strip() for text in texts for line in text.splitlines() if line.split()[:1] == ["reset_unjudged"]]


def run(command, folder, log, cpu_seconds, relay=False, env=None):
    """(output, CPU seconds) of command, run under CPU and wall-time limits."""
    label = Path(command[0]).name
    try:
        result = tools.run(command, folder, log, cpu_seconds, env=env)
    except tools.ToolError as error:
        raise LogicError(str(error)) from error
    text = result.text
    if relay:
        for line in text.splitlines():
            if not NUMBER_LINE.search(line):
                print(line, flush=True)

    # Check the exit and the log
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise LogicError(f"{label}: {errors[0]}; see {log}")
    if result.returncode:
        last = [line.strip() for line in text.splitlines() if line.strip()][-1:]
        raise LogicError(f"{label}: exit code {result.returncode}{', ' + last[0] if last else ''}; see {log}")
    return text, result.cpu_seconds


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LogicError("PDK_ROOT is not set, so the kit's cells cannot be found")
    return Path(root)


def synthesize(rtl, folder, cpu_seconds=CPU_SECONDS):
    """(Verilog netlist of rtl in the kit's cells, CPU seconds), written in folder; the top is named as the file.

    The modules that rtl instantiates are read from beside it, and the netlist is flat."""
    liberty = kit() / LIBERTY
    if not liberty.is_file():
        raise LogicError(f"missing {liberty}")
    netlist = folder / f"{rtl.stem}_cells.v"
    netlist.unlink(missing_ok=True)

    # Map as the Makefile's cells target does, but flat, then write Verilog for Icarus
    # The kit's cells are read first, so that an RTL that instantiates one (a clock gate) elaborates.
    files = design_files(rtl)
    if missing := [str(path) for path in files if not path.is_file()]:
        raise LogicError(f"missing {', '.join(missing)}")
    script = (f"read_liberty -lib {liberty}; read_slang {' '.join(map(str, files))}; synth -top {rtl.stem} -flatten; "
              f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; "
              "hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean -purge; "
              f"write_verilog -noattr -noexpr {netlist}")
    _, used = run(["yosys", "-q", "-p", script], folder, folder / f"{rtl.stem}_yosys.log", cpu_seconds,
                  env=tools.yosys_environment())
    if not netlist.is_file() or "sg13g2_" not in netlist.read_text():
        raise LogicError(f"yosys wrote no netlist in the kit's cells at {netlist}")
    return netlist, used


def simulate(simulation, folder, cpu_seconds=CPU_SECONDS):
    """(figure, output, CPU seconds) of one simulation, compiled and run in folder."""
    binary = folder / f"{simulation.label}.vvp"
    binary.unlink(missing_ok=True)
    sources = (*simulation.benches, *design_files(simulation.rtl))
    if missing := [str(path) for path in sources if not path.is_file()]:
        raise LogicError(f"missing {', '.join(missing)}")

    # Replace the RTL by its netlist in the kit's cells, or add the cells that the RTL holds
    # The cells' own Verilog models are used, not Yosys's simlib. Icarus prints "sorry" for
    # their edge-sensitive ifnone paths and ignores the specify blocks, which is harmless at
    # zero delay.
    used = 0.0
    if simulation.gates or simulation.cells:
        models = [kit() / path for path in CELL_MODELS]
        if missing := [str(path) for path in models if not path.is_file()]:
            raise LogicError(f"missing {', '.join(missing)}")
        sources = (*sources, *models)
    if simulation.gates:
        netlist, used = synthesize(simulation.rtl, folder, cpu_seconds)
        sources = (*simulation.benches, netlist, *models)

    # Compile and run
    command = ["iverilog", "-g2012", "-s", simulation.top, "-o", str(binary), *map(str, sources)]
    _, compiled = run(command, folder, folder / f"{simulation.label}_compile.log", cpu_seconds)
    if not binary.is_file():
        raise LogicError(f"iverilog wrote no {binary}")
    text, ran = run(["vvp", "-n", str(binary)], folder, folder / f"{simulation.label}.log", cpu_seconds, relay=True)
    return figure(text, simulation.figure, simulation.failure), text, used + compiled + ran


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the counter testbench and the reset test in Icarus.")
    parser.add_argument("--dir", type=Path, help="work folder (default $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--cpu-seconds", type=float, default=CPU_SECONDS, help="CPU limit of each tool run")
    args = parser.parse_args(argv)
    folder = args.dir or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Run all, so that one failure still leaves the other figure
    outputs = {}
    failed = set()
    for simulation in SIMULATIONS:
        print(f"logic: {simulation.label} in {folder}", flush=True)
        try:
            value, text, used = simulate(simulation, folder, args.cpu_seconds)
        except (LogicError, OSError) as error:
            print(f"logic: {simulation.label}: {error}", file=sys.stderr, flush=True)
            failed.add(simulation.figure)
            continue
        print(f"logic: {simulation.label} ran in {used:.1f} CPU-s and listed {value} {simulation.failure} lines", flush=True)
        outputs.setdefault(simulation.figure, []).append((value, text))

    # Print each figure once
    # The reset test's figure counts each output once, though the RTL and the gates both list it.
    # A release that went wrong leaves no figure unless an output went unknown, because a zero
    # would pass a counter that was never judged, while a count above zero fails the row.
    for name, results in outputs.items():
        if name in failed:
            continue
        if name == "unknown_outputs":
            texts = [text for _, text in results]
            value, wrong = unknown_outputs(texts), unjudged(texts)
            for line in wrong:
                print(f"logic: {line}", file=sys.stderr, flush=True)
            if wrong and not value:
                print("logic: the reset test could not judge the counter, so it gives no figure", file=sys.stderr, flush=True)
                failed.add(name)
                continue
        else:
            value = results[0][0]
        print(f"{name} = {value}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
