"""Sinc-cubed decimator testbench tests."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from kevco import tools

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/kevco_sinc3.sv"
BENCH = ROOT / "model/kevco_sinc3_bench.sv"
FAULT = ROOT / "tests/faults/sinc3_no_restart.patch"
TESTS = ("windows", "run", "extremes", "densities", "workload")
CPU_SECONDS = 300
CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")


def cell_models():
    """The kit's Verilog models, for the clock gate that the RTL holds."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's cells cannot be found"
    models = [Path(root) / CELLS / name for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
    assert all(path.is_file() for path in models), models
    return [str(path) for path in models]


def build(rtl, folder):
    """The bench compiled by Verilator around rtl, in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    print(f"building the bench around {rtl}")
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "--build-jobs", "1", "--top-module", "kevco_sinc3_bench",
               "--Mdir", str(folder / "obj"), "-o", "bench", str(BENCH), str(rtl), *cell_models()]
    result = tools.run(command, folder, folder / "verilator.log", CPU_SECONDS)
    assert result.returncode == 0, tools.tail(result.text)
    return folder / "obj" / "bench"


def run(program, test, folder):
    """(last line, whole output) of one run of the bench."""
    print(f"running the bench's {test} test")
    result = tools.run([str(program), f"+test={test}", "+period_ns=1000"], folder, folder / f"{test}.log", 60)
    lines = [line for line in result.text.splitlines() if line.strip() and not line.startswith("- ")]
    return lines[-1], result.text


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return build(RTL, tmp_path_factory.mktemp("clean"))


@pytest.mark.parametrize("test", TESTS)
def test_bench_passes_the_filter(clean, test, tmp_path):
    last, text = run(clean, test, tmp_path)
    assert last == "BENCH PASS"
    assert "sinc3_fail" not in text


def test_unknown_test_fails(clean, tmp_path):
    last, text = run(clean, "other", tmp_path)
    assert last == "BENCH FAIL"
    assert "sinc3_fail unknown test other" in text


def test_bench_fails_a_filter_that_keeps_running_across_a_new_length(tmp_path):
    tree = tmp_path / "tree"
    (tree / "rtl").mkdir(parents=True)
    shutil.copy(RTL, tree / "rtl")
    assert FAULT.read_text().startswith("Deliberate test bug")
    with open(FAULT) as patch:
        subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(tree)], stdin=patch, check=True)
    rtl = tree / "rtl" / RTL.name
    assert rtl.read_text() != RTL.read_text()

    # Every test that changes the length fails, and the words after each change come too often
    program = build(rtl, tmp_path / "faulty")
    failed = []
    for test in TESTS:
        last, text = run(program, test, tmp_path)
        if last == "BENCH FAIL":
            failed.append(test)
            assert "mismatches" in text
    assert failed == ["windows", "extremes", "densities"]
