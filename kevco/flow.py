"""Stock OpenROAD flow on the counter."""

import argparse
import math
import os
import re
import shutil
import sys
from pathlib import Path

from . import tools

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "kevco_decimator"
PLATFORM = "ihp-sg13g2"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TAIL_LINES = 40

# Limits of each flow step and timing run; the whole flow takes about 2 CPU-min
STEP_CPU_SECONDS = 1200
STEP_WALL_SECONDS = 2400

STAGES = [
    ("synthesis", "synth"),
    ("floorplan", "floorplan"),
    ("placement", "place"),
    ("clock tree", "cts"),
    ("routing", "route"),
    ("finishing", "finish"),
]

CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", "maximum"),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", "minimum"),
}

# Scale the capacitance of the flow's SPEF at the RC corners
# The platform's extraction rules (IHP_rcx_patterns.rules) are nominal only. The kit's max and
# min magic rule sets lie about 11% from nominal in capacitance, and signoff's timing scales
# the nominal extraction's capacitance by these factors, leaving resistance nominal.
CAPACITANCE_SCALE = {"maximum": 1.12, "minimum": 0.88}

# Log line of each worst slack, read by the datasheet
WORST_LINE = "flow: worst {side} slack {slack:.4f} ns at the {corner} corner ({liberty}, {rc} RC)"
WORST_PATTERN = re.compile(r"flow: worst (setup|hold) slack (-?\d+\.\d{4}) ns at the (\w+) corner "
                           r"\((\S+\.lib), (maximum|minimum) RC\)")

# Line of the routed cell area, which is no "name = number" line because signoff judges those
AREA_LINE = "flow: design area {area:g} um2 ({utilization:g}% utilization)"
AREA_PATTERN = re.compile(rf"Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.?")
PRINTED_AREA = re.compile(rf"flow: design area ({NUMBER}) um2 \(({NUMBER})% utilization\)")

# A slack this large means that no path was timed
UNTIMED = 1e20

# Power at the typical corner, from gate-level runs of the routed netlist at 0.4 V in each mode
# The activity bench's MODE parameter selects the mode. The loop mode's files keep their names,
# which the loop window reads, and the open mode's carry the suffix _open.
ACTIVITY_BENCH = ROOT / "model" / "kevco_power_activity.sv"
ACTIVITY_TOP = "kevco_power_activity"
TYPICAL_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
POWER_MODES = {"loop": 1, "open": 0}
POWER_REPORT = "power.rpt"
OPEN_POWER_REPORT = "power_open.rpt"
POWER_LINE = "flow: logic power {power:.3f} uW at 1 MHz in the loop mode at 0.4 V ({liberty}, nominal RC, {source})"
POWER_PATTERN = re.compile(rf"flow: logic power ({NUMBER}) uW at 1 MHz in the loop mode")
OPEN_POWER_LINE = "flow: open mode logic power {power:.3f} uW at 1 MHz at 0.4 V ({liberty}, nominal RC, {source})"
OPEN_POWER_PATTERN = re.compile(rf"flow: open mode logic power ({NUMBER}) uW at 1 MHz at 0.4 V")

TIMING_SCRIPT = """\
# KEVCO counter timing at one corner

read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]

# Derate cells and nets by 5%
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# Report paths and worst slacks
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


POWER_SCRIPT = """\
# KEVCO counter power in the {mode} mode

read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
read_vcd -scope {scope} {vcd}
report_activity_annotation
report_power -digits 6
"""


class FlowError(RuntimeError):
    """The flow or one of its reports cannot give a figure."""


def worst_slack(report, side):
    """Worst slack in ns from the one 'worst slack max|min X' line of a timing report."""
    lines = [line.split() for line in report.splitlines() if line.split()[:3] == ["worst", "slack", side]]
    if not lines:
        raise FlowError(f"the timing report has no 'worst slack {side}' line")
    if len(lines) > 1:
        raise FlowError(f"the timing report has {len(lines)} 'worst slack {side}' lines, not one")
    words = lines[0]
    if len(words) != 4 or not re.fullmatch(NUMBER, words[3]):
        raise FlowError(f"unreadable slack line: {' '.join(words)!r}")
    value = float(words[3])
    if not math.isfinite(value) or abs(value) >= UNTIMED:
        raise FlowError(f"the worst {side} slack is {words[3]}, so no path was timed")
    return value


def scale_capacitance(spef, factor):
    """SPEF text with every capacitance scaled by factor, through its one C_UNIT line."""
    if "*D_NET" not in spef:
        raise FlowError("the SPEF holds no net")
    header = spef[:spef.index("*D_NET")]
    lines = re.findall(r"^\*C_UNIT\b.*$", header, re.M)
    if len(lines) != 1:
        raise FlowError(f"the SPEF header has {len(lines)} C_UNIT lines, not one")
    found = re.fullmatch(rf"\*C_UNIT\s+({NUMBER})\s+(FF|PF)\s*", lines[0])
    if not found or float(found[1]) <= 0:
        raise FlowError(f"unreadable SPEF unit line: {lines[0]!r}")
    unit = f"*C_UNIT {float(found[1]) * factor:g} {found[2]}"
    return spef.replace(lines[0], unit, 1)


def worst(slacks, index):
    """(corner, slack) with the least slack at index of each corner's (setup, hold); the first corner on a tie."""
    if not slacks:
        raise FlowError("no corner was timed")
    corner = min(slacks, key=lambda name: slacks[name][index])
    return corner, slacks[corner][index]


def worst_line(side, corner, slack):
    liberty, rc = CORNERS[corner]
    return WORST_LINE.format(side=side, slack=slack, corner=corner, liberty=liberty, rc=rc)


def read_worst_lines(log):
    """{side: (slack, corner, Liberty file, RC corner)} from the worst-slack lines of a flow log."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("flow: worst "):
            continue
        match = WORST_PATTERN.fullmatch(line.strip())
        if not match:
            raise FlowError(f"unreadable worst-slack line: {line.strip()!r}")
        side, slack, corner, liberty, rc = match.groups()
        if side in found:
            raise FlowError(f"the log has two worst {side} slack lines")
        found[side] = (float(slack), corner, liberty, rc)
    if missing := [side for side in ("setup", "hold") if side not in found]:
        raise FlowError(f"the log has no worst {missing[0]} slack line")
    return found


def read_area_line(log):
    """(cell area in um2, utilization in %) from the design area line of a flow log."""
    found = [PRINTED_AREA.fullmatch(line.strip()) for line in log.splitlines() if line.startswith("flow: design area")]
    if len(found) != 1 or not found[0]:
        raise FlowError(f"the log has {len(found)} design area lines, or one that cannot be read, not one readable line")
    return float(found[0][1]), float(found[0][2])


def log_violations(log):
    """Violations after the detailed router's last iteration, from its log."""
    counts = []
    for line in log.splitlines():
        if "Number of violations" not in line:
            continue
        found = re.fullmatch(r"\s*\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*", line)
        if not found:
            raise FlowError(f"unreadable violation line: {line.strip()!r}")
        counts.append(int(found.group(1)))
    if not counts:
        raise FlowError("the detailed router's log has no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("the detailed router's log does not say that routing completed")
    return counts[-1]


def report_violations(report):
    """Violations listed in the detailed router's DRC report."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[:1].isspace():
            raise FlowError(f"unexpected line in the DRC report: {line.strip()!r}")
    return count


def route_violations(log, report):
    counted = log_violations(log)
    listed = report_violations(report)
    if counted != listed:
        raise FlowError(f"the router's log counts {counted} violations and its report lists {listed}")
    return counted


def design_area(log):
    """(cell area in um2, utilization in %) from the one 'Design area' line of the final report's log."""
    lines = [line.strip() for line in log.splitlines() if line.startswith("Design area")]
    if not lines:
        raise FlowError("the final report's log has no 'Design area' line")
    if len(lines) > 1:
        raise FlowError(f"the final report's log has {len(lines)} 'Design area' lines, not one")
    found = AREA_PATTERN.fullmatch(lines[0])
    if not found:
        raise FlowError(f"unreadable design area line: {lines[0]!r}")
    area, utilization = float(found[1]), float(found[2])
    if area <= 0:
        raise FlowError(f"the design area is {found[1]} um^2, so no cell was placed")
    return area, utilization


def power_parts(report):
    """Internal, switching, leakage and total power in W from the one 'Total' row of an OpenSTA power report."""
    rows = [line.split() for line in report.splitlines() if line.split()[:1] == ["Total"]]
    if len(rows) != 1:
        raise FlowError(f"the power report has {len(rows)} 'Total' rows, not one")
    words = rows[0]
    if len(words) != 6 or not all(re.fullmatch(NUMBER, word) for word in words[1:5]) or words[5] != "100.0%":
        raise FlowError(f"unreadable power row: {' '.join(words)!r}")
    internal, switching, leakage, total = (float(word) for word in words[1:5])
    if total <= 0 or not math.isclose(internal + switching + leakage, total, rel_tol=1e-3):
        raise FlowError(f"the power row's parts do not add up to its total: {' '.join(words)!r}")
    return internal, switching, leakage, total


def total_power(report):
    """Total power in W from the one 'Total' row of an OpenSTA power report."""
    return power_parts(report)[3]


def leakage_power_uw(path):
    """Leakage power in uW from a power report that the flow wrote."""
    leakage = power_parts(read(path))[2]
    if not leakage > 0:
        raise FlowError(f"{path} gives a leakage power of {leakage} W")
    return leakage * 1e6


def unannotated_pins(report):
    """Pins that the VCD left without activity, from report_activity_annotation."""
    rows = [line.split() for line in report.splitlines() if line.split()[:1] == ["unannotated"]]
    if len(rows) != 1 or len(rows[0]) != 2 or not rows[0][1].isdigit():
        raise FlowError("the power report has no readable 'unannotated' line")
    return int(rows[0][1])


def read_power_line(log, mode="loop"):
    """Logic power in uW in mode from the one logic power line of that mode in a flow log."""
    start, pattern = ("flow: logic power", POWER_PATTERN) if mode == "loop" else ("flow: open mode logic power",
                                                                                 OPEN_POWER_PATTERN)
    found = [pattern.match(line.strip()) for line in log.splitlines() if line.startswith(start)]
    if len(found) != 1 or not found[0]:
        raise FlowError(f"the log has {len(found)} logic power lines of the {mode} mode, or one that cannot be read, "
                        f"not one readable line")
    return float(found[0][1])


def logic_power_uw(path):
    """Logic power in uW from a power report that the flow wrote, every pin annotated."""
    text = read(path)
    if missing := unannotated_pins(text):
        raise FlowError(f"{path} leaves {missing} pins without activity")
    return total_power(text) * 1e6


def read(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise FlowError(f"{path} is missing") from None


def tail(path, lines=TAIL_LINES):
    try:
        text = Path(path).read_text(errors="replace")
    except FileNotFoundError:
        return ""
    return "\n".join(text.splitlines()[-lines:])


def run_logged(command, log_path, cwd, env=None):
    """Run command under CPU and wall-time limits, and add its output to the log."""
    step_log = Path(log_path).with_suffix(".step.log")
    try:
        result = tools.run(command, cwd, step_log, STEP_CPU_SECONDS, STEP_WALL_SECONDS, env=env)
    except tools.ToolError as error:
        raise FlowError(str(error)) from error
    finally:
        with open(log_path, "a") as log:
            log.write(f"\n$ {' '.join(str(word) for word in command)}\n")
            log.write(step_log.read_text(errors="replace") if step_log.is_file() else "")
    return result.returncode


def run_flow(work, log_path):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    env = dict(tools.yosys_environment(), FLOW_HOME=flow_home)
    for stage, target in STAGES:
        print(f"flow: {stage}", flush=True)
        # Run each stage's steps one at a time, also where a parallel make of the project calls the flow
        command = ["make", "-j1", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                   "NUM_CORES=1", target]
        if run_logged(command, log_path, work, env):
            raise FlowError(f"make {target} failed")


def time_corner(work, results, corner, log_path):
    liberty_file, rc = CORNERS[corner]
    liberty = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / PLATFORM / "lib" / liberty_file
    nominal = results / "6_final.spef"
    spef = work / f"timing_{corner}.spef"
    inputs = {"liberty": liberty, "odb": results / "6_final.odb", "sdc": SDC, "spef": spef}
    for path in (liberty, inputs["odb"], SDC, nominal):
        if not Path(path).is_file():
            raise FlowError(f"{path} is missing")

    # Write the corner's parasitics
    spef.write_text(scale_capacitance(read(nominal), CAPACITANCE_SCALE[rc]))

    script = work / f"timing_{corner}.tcl"
    report = work / f"timing_{corner}.rpt"
    script.write_text(TIMING_SCRIPT.format(**inputs))
    report.unlink(missing_ok=True)
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", "-log", str(report), str(script)]
    if run_logged(command, log_path, work):
        raise FlowError(f"timing at the {corner} corner failed")
    text = read(report)
    return worst_slack(text, "max"), worst_slack(text, "min")


def power_files(work, mode):
    """(VCD, compiled bench, OpenROAD script, power report) of one mode's power run in work."""
    suffix = "" if mode == "loop" else f"_{mode}"
    return (work / f"activity{suffix}.vcd", work / f"activity{suffix}.vvp", work / f"power{suffix}.tcl",
            work / f"power{suffix}.rpt")


def power(work, results, log_path, mode="loop"):
    """Logic power in uW at the typical corner, with the activity of a gate-level run in mode at 0.4 V."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise FlowError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    models = [Path(kit) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog" / name for name in CELL_MODELS]
    liberty = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / PLATFORM / "lib" / TYPICAL_LIBERTY
    netlist, odb, spef = results / "6_final.v", results / "6_final.odb", results / "6_final.spef"
    for path in (*models, liberty, netlist, odb, spef, ACTIVITY_BENCH):
        if not Path(path).is_file():
            raise FlowError(f"{path} is missing")

    # Record the routed netlist's activity
    vcd, binary, script, report = power_files(work, mode)
    vcd.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", f"-P{ACTIVITY_TOP}.MODE={POWER_MODES[mode]}", "-o", str(binary),
               str(ACTIVITY_BENCH), str(netlist), *map(str, models)]
    if run_logged(command, log_path, work) or run_logged(["vvp", "-n", str(binary)], log_path, work):
        raise FlowError(f"the gate-level activity run in the {mode} mode failed")
    if not vcd.is_file():
        raise FlowError(f"the activity run in the {mode} mode wrote no {vcd.name}")

    # Report power from it
    script.write_text(POWER_SCRIPT.format(mode=mode, liberty=liberty, odb=odb, sdc=SDC, spef=spef,
                                          scope=f"{ACTIVITY_TOP}/dut", vcd=vcd))
    report.unlink(missing_ok=True)
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", "-log", str(report), str(script)]
    if run_logged(command, log_path, work):
        raise FlowError(f"the power report in the {mode} mode failed")
    return logic_power_uw(report)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the stock ORFS flow on the counter and time the routed block.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/flow"),
                        help="work folder (default: $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args(argv)

    work = Path(args.dir).resolve()
    log_path = work / "flow.log"
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # Start from an empty flow tree
    # A rerun in the same folder would otherwise keep stages that make thinks are up to date,
    # though config.mk or the SDC changed.
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    log_path.unlink(missing_ok=True)
    print(f"flow: {DESIGN} on {PLATFORM} in {work}, log in {log_path.name}", flush=True)

    try:
        run_flow(work, log_path)

        print("flow: detailed route violations", flush=True)
        violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))

        # The finish stage reports the routed cells' area, fill cells left out
        area, utilization = design_area(read(logs / "6_report.log"))

        slacks = {}
        for corner in CORNERS:
            print(f"flow: timing at the {corner} corner", flush=True)
            slacks[corner] = time_corner(work, results, corner, log_path)
            setup, hold = slacks[corner]
            print(f"flow: {corner} corner with {CORNERS[corner][1]} RC, setup slack {setup:.4f} ns, "
                  f"hold slack {hold:.4f} ns", flush=True)

        logic_uw = {}
        for mode in POWER_MODES:
            print(f"flow: power in the {mode} mode", flush=True)
            logic_uw[mode] = power(work, results, log_path, mode)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        last = tail(log_path)
        if last:
            print(f"flow: last lines of {log_path}:\n{last}", file=sys.stderr)
        return 1

    # Report the worst corner of each slack, then the figures
    setup_corner, setup = worst(slacks, 0)
    hold_corner, hold = worst(slacks, 1)
    print(worst_line("setup", setup_corner, setup), flush=True)
    print(worst_line("hold", hold_corner, hold), flush=True)
    print(AREA_LINE.format(area=area, utilization=utilization), flush=True)
    print(POWER_LINE.format(power=logic_uw["loop"], liberty=TYPICAL_LIBERTY, source=f"{work / POWER_REPORT}"), flush=True)
    print(OPEN_POWER_LINE.format(power=logic_uw["open"], liberty=TYPICAL_LIBERTY, source=f"{work / OPEN_POWER_REPORT}"),
          flush=True)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"loop_logic_power_uw = {logic_uw['loop']:.3f}")
    print(f"open_logic_power_uw = {logic_uw['open']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
