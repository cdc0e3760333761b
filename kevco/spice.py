"""ngspice runs with the step-limited PSP build."""

import argparse
import dataclasses
import os
import re
import shutil
import sys
import tomllib
from pathlib import Path

from . import tools

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/kevco.limits.toml"
CONFIG = ROOT / "signoff/kevco.toml"
LIMITED = ROOT / "build/osdi/psp103.osdi"
BLOCKS = ("kevco_bias", "kevco_opamp", "kevco_vi", "kevco_osc_core", "kevco_loop", "kevco_steer", "kevco_gm")
DRAWN = [ROOT / f"build/extracted/{block}_merged.spice" for block in BLOCKS]
MODELS = ("limited", "kit")
PARTS = ("res", "cap", "hbt")
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                   r"no such command|unable to open|undefined parameter|unknown (subckt|model)|too (few|many) parameters|osdi\((err|fatal)\)",
                   re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?![\w.])", re.M)


class SpiceError(RuntimeError):
    """A run that could not start, failed, or left no output."""


@dataclasses.dataclass
class Run:
    folder: Path
    log: str
    cpu_seconds: float


def kit():
    if "PDK_ROOT" not in os.environ:
        raise SpiceError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    if not folder.is_dir():
        raise SpiceError(f"the kit is not at {folder}")
    return folder


def corner(name):
    for entry in tomllib.loads(LIMITS.read_text())["corner"]:
        if entry["name"] == name:
            return {"name": name, "process": entry["process"], "vdd": entry["vdd"], "temp": entry["temp"],
                    **{part: entry.get(part, "typ") for part in PARTS}, "params": entry.get("params", {})}
    raise SpiceError(f"no corner {name!r} in {LIMITS.relative_to(ROOT)}")


def spiceinit(model):
    if model not in MODELS:
        raise SpiceError(f"model is one of {', '.join(MODELS)}, not {model!r}")
    osdi = kit() / "libs.tech/ngspice/osdi"
    psp = LIMITED if model == "limited" else osdi / "psp103.osdi"
    files = [osdi / "mosvar.osdi", psp, osdi / "psp103_nqs.osdi", osdi / "r3_cmc.osdi"]
    if missing := [str(path) for path in files if not path.is_file()]:
        raise SpiceError(f"missing {', '.join(missing)}" + ("; run make osdi" if str(LIMITED) in missing else ""))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in files]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def stdcells():
    return f".include {kit()}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def header(point, params=None):
    models = kit() / "libs.tech/ngspice/models"
    process = point["process"]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", **{part.upper(): f"{part}_{point[part]}" for part in PARTS},
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    lines.append(f".include {models}/sg13g2_bondpad.lib")

    # Include the kit's cells, which signoff adds by name
    lines.append(stdcells())
    options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")
    lines += [f".option seed=1 {options}".rstrip(), f".temp {point['temp']}"]
    lines += parameters(point, params)
    return "\n".join(lines) + "\n"


def parameters(point, params=None):
    values = {"vdd": point["vdd"], **point["params"], **(params or {})}
    return [f".param {name}={value}" for name, value in values.items()]


def inline(path, top=True):
    # Read project files in and replace $ROOT, as signoff does, so that a
    # bench's d_cosim library and relative includes are found from any folder.
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), path.read_text(errors="replace"))
    lines = text.split("\n")
    if top and lines and not lines[0].startswith("*"):
        lines[0] = "* " + lines[0]
    kept = []
    for line in lines:
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        other = (path.parent / match[1]).resolve() if match else None
        if other and other.is_file() and other.is_relative_to(ROOT):
            kept += inline(other, top=False)
        elif other and other.is_file():
            kept.append(f".include {other}")
        elif line.strip().lower() != ".end":
            kept.append(line)
    return kept


def given_header(text, params=None):
    """A header that signoff wrote for a command bench, with the kit's cells, and its parameters."""
    lines = text.rstrip().split("\n")
    extra = [f".param {key}={value}" for key, value in (params or {}).items()]
    repeated = [line for line in lines if line.lower().startswith(".param")] + extra
    return "\n".join([*lines, stdcells(), *extra]), repeated


def write(deck, name, folder, model="limited", params=None, init=(), cells=(), given=None):
    """Write run.sp and .spiceinit in folder.

    given is the text of a header that signoff wrote, which then takes the place of the one
    built from the locked corner, and cells then holds signoff's netlist."""
    deck, folder, point = Path(deck), Path(folder), corner(name)
    folder.mkdir(parents=True, exist_ok=True)
    if missing := [str(path) for path in cells if not Path(path).is_file()]:
        raise SpiceError(f"missing {', '.join(missing)}; run make layout")
    (folder / ".spiceinit").write_text(spiceinit(model) + "".join(f"{line}\n" for line in init))
    others = ", ".join(f"{part} {point[part]}" for part in PARTS if point[part] != "typ")
    title = f"* {deck.stem} at {name}: {point['process']}, {point['vdd']:g} V, {point['temp']:g} C{', ' + others if others else ''}, {model} PSP build"

    # Repeat the parameters after the deck, because the last .param wins.
    # ngspice then forgets one of the last parameters for each one defined
    # twice, so spare ones are written last.
    spares = ".param " + " ".join(f"kevco_spare{n}=0" for n in range(100))
    # Read drawn cells in ahead of the deck. ngspice keeps the first .subckt of a name, so
    # they take the place of the schematics that the deck includes.
    drawn = [f".include {Path(path).resolve()}" for path in cells]
    if given is None:
        top, repeated = header(point, params).rstrip(), parameters(point, params)
    else:
        top, repeated = given_header(given, params)
    body = [title, top, *drawn, *inline(deck), *repeated, spares, ".end"]
    (folder / "run.sp").write_text("\n".join(body) + "\n")
    return folder / "run.sp"


def run(deck, name, folder, model="limited", params=None, outputs=(), cpu_seconds=600, init=(), cells=(), given=None):
    folder = Path(folder)
    write(deck, name, folder, model, params, init, cells, given)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    label = f"{Path(deck).stem} at {name}, {model} build"

    # Limit CPU time, so that a loaded machine gives the same verdict, and wall time, which
    # catches a run that hangs
    if not shutil.which("ngspice") or not shutil.which("stdbuf"):
        raise SpiceError(f"{label}: ngspice or stdbuf is not on PATH")
    try:
        result = tools.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], folder, folder / "run.log", cpu_seconds,
                           env=os.environ | {"SPICE_USERINIT_DIR": str(folder)}, name=f"ngspice ({label})")
    except tools.ToolError as error:
        raise SpiceError(str(error)) from error
    text = result.text

    # Check the exit, the log and the outputs
    errors = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if errors or result.returncode:
        raise SpiceError(f"{label}: {errors[0] if errors else f'exit code {result.returncode}'}; see {folder}/run.log")
    if missing := [output for output in outputs if not (folder / output).is_file() or not (folder / output).stat().st_size]:
        raise SpiceError(f"{label}: wrote no {', '.join(missing)}; see {folder}/run.log")
    print(f"spice: {label} ran through in {result.cpu_seconds:.1f} CPU-s ({folder})", flush=True)
    return Run(folder, text, result.cpu_seconds)


def values(log):
    """{name: last value} of the lines "name = number" in a log."""
    found = {}
    for match in VALUE.finditer(Path(log).read_text(errors="replace")):
        found[match[1].lower()] = float(match[2])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run an ngspice deck at a corner with the step-limited PSP build.")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--model", choices=MODELS, default="limited", help="which psp103.osdi ngspice loads")
    parser.add_argument("--out", type=Path, help="run folder (default build/spice/DECK_CORNER_MODEL)")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--output", action="append", default=[], help="a file that the deck must write")
    parser.add_argument("--cpu-minutes", type=float, default=30)
    args = parser.parse_args(argv)
    params = dict(item.split("=", 1) for item in args.param)
    folder = args.out or ROOT / "build/spice" / f"{args.deck.stem}_{args.corner}_{args.model}"
    try:
        run(args.deck, args.corner, folder, args.model, params, args.output, args.cpu_minutes * 60)
    except SpiceError as error:
        print(f"spice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
