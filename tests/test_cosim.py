"""Co-simulated counter port order tests."""

import json
import os

import numpy as np
import pytest

from kevco import counts, loop, spice, tools

ROOT = spice.ROOT
SUBCKT = ROOT / "benches/kevco_decimator_cosim.spice"
LIBRARY = ROOT / "build/cosim/kevco_decimator.so"
CELLS = ROOT / "build/netlist/kevco_decimator.spice"
TRANSISTORS = ROOT / "circuits/kevco_decimator.spice"
MAPPED = ROOT / "build/netlist/kevco_decimator.json"
VDD = 1.2
CPU_SECONDS = 60

# Clock edges at 0.5 us and every 1 us after, with RST_N released between two of them
FIRST_EDGE_US = 0.5
RELEASE_US = 2.25
RUN_EDGE = 18
LOOP_RUN_EDGE = 66

# Ports of the counter's subcircuit, which circuits/kevco_channel.spice instantiates
PORTS = ("CLK RST_N PD SD WINDOW1 WINDOW0 MODE TSEL1 TSEL0 RUN LOOP TEN TEN_N SEL_EL SEL_P_N SEL_C_N "
         + " ".join(f"COUNT{bit}" for bit in reversed(range(counts.COUNT_BITS)))
         + " LENGTH1 LENGTH0 LOOPED SOURCE1 SOURCE0 VALID VDD VSS").split()
SELECTS = ("ten", "ten_n", "sel_el", "sel_p_n", "sel_c_n")

# Output pins of the kit's cells
CELL_OUTPUTS = {"Y", "X", "Q", "Q_N", "L_HI", "L_LO"}

# ten, ten_n, sel_el, sel_p_n and sel_c_n of each TSEL
DECODED = {0: (0, 1, 1, 1, 1), 1: (1, 0, 0, 0, 1), 2: (1, 0, 0, 1, 0), 3: (0, 1, 1, 1, 1)}

# The bridges' own delays are 10 ps in and 200 ps out, so the outputs lead the next edge by far.
EDGE_TOLERANCE_US = 0.01
RAIL_SHARE = 0.1

NAMES = ["run", "loop", "valid", "looped", "length0", "length1", "source0", "source1", *SELECTS,
         *[f"count{bit}" for bit in range(counts.COUNT_BITS)]]

DECK = """\
* KEVCO co-simulated counter with SD high on every clock
.param vdd={vdd}
{subckt}
vsupply vdd 0 {{vdd}}
vclk clk 0 pulse(0 {{vdd}} {first}u 1n 1n 499n 1u)
vrst rst_n 0 pwl(0 0 {release}u 0 {rise}u {{vdd}})
vsd sd 0 {{vdd}}
vwindow1 window1 0 {window1}
vwindow0 window0 0 {window0}
vmode mode 0 {mode}
vtsel1 tsel1 0 {tsel1}
vtsel0 tsel0 0 {tsel0}
vpd pd 0 0
xcount clk rst_n pd sd window1 window0 mode tsel1 tsel0 run loop ten ten_n sel_el sel_p_n sel_c_n {outputs} length1 length0
+ looped source1 source0 valid vdd 0 kevco_decimator
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n {stop}u 0 20n
wrdata cosim.txt {names}
quit
.endc
.end
"""


def edge_us(number):
    """Time of the given clock edge after the release of RST_N, in us."""
    edges_before = int(np.ceil(RELEASE_US - FIRST_EDGE_US))
    return FIRST_EDGE_US + edges_before + number - 1


def run_edge(tsel):
    """The edge after the release on which RUN rises in the open mode: the long hold where TSEL turns kevco_temp on."""
    return LOOP_RUN_EDGE if tsel in (1, 2) else RUN_EDGE


def run_counter(setting, folder, subckt=SUBCKT, mode=0, tsel=0):
    """Waveforms of the co-simulated counter alone with WINDOW = setting, MODE = mode and TSEL = tsel, run to just
    past its first counted window."""
    if not LIBRARY.is_file():
        raise AssertionError(f"missing {LIBRARY}; run make cosim")
    start = LOOP_RUN_EDGE + loop.SETTLE_CLOCKS if mode else run_edge(tsel)
    stop = edge_us(start + counts.window_clocks(setting)) + 5
    deck = DECK.format(vdd=VDD, subckt="\n".join(spice.inline(subckt)), first=FIRST_EDGE_US, release=RELEASE_US,
                       rise=RELEASE_US + 0.001, window1=VDD * (setting >> 1), window0=VDD * (setting & 1),
                       mode=VDD * mode, tsel1=VDD * (tsel >> 1), tsel0=VDD * (tsel & 1),
                       outputs=" ".join(f"count{bit}" for bit in reversed(range(counts.COUNT_BITS))),
                       stop=stop, names=" ".join(NAMES))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    print(f"running the co-simulated counter with WINDOW = {setting}, MODE = {mode} and TSEL = {tsel} to {stop:g} us "
          f"in {folder}", flush=True)
    result = tools.run(["ngspice", "-b", "run.sp"], folder, folder / "run.log", CPU_SECONDS,
                       env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    errors = [line.strip() for line in result.text.splitlines() if spice.ERROR.search(line)]
    assert not errors and result.returncode == 0, f"ngspice: {errors[:1] or result.returncode}; see {folder}/run.log"
    print(f"ngspice ran in {result.cpu_seconds:.1f} CPU-s", flush=True)
    return counts.read_wrdata(folder / "cosim.txt", NAMES)


def rail(waves, name, at):
    """The logic level of one output at time at, refused unless it sits near a rail."""
    volts = float(np.interp(at, waves["time"], waves[name]))
    if volts < RAIL_SHARE * VDD:
        return 0
    if volts > (1 - RAIL_SHARE) * VDD:
        return 1
    raise AssertionError(f"{name} is {volts:.3f} V at {at * 1e6:.2f} us, at no rail")


def word(waves, name, bits, at):
    return sum(rail(waves, f"{name}{bit}", at) << bit for bit in range(bits))


def first_window(waves, setting, rise=RUN_EDGE):
    """(COUNT, LENGTH) at the first VALID, once RUN and VALID have risen on their edges."""
    time = waves["time"] * 1e6
    level = VDD / 2

    # RUN rises on the given edge after the release, the 18th unless kevco_temp is on
    run = counts.rising_crossings(time, waves["run"], level)
    assert len(run) == 1 and abs(run[0] - edge_us(rise)) < EDGE_TOLERANCE_US, f"RUN rose at {run} us"

    # VALID rises on the window's last edge and falls on the next
    closing = edge_us(rise + counts.window_clocks(setting))
    valid = counts.rising_crossings(time, waves["valid"], level)
    assert len(valid) == 1 and abs(valid[0] - closing) < EDGE_TOLERANCE_US, f"VALID rose at {valid} us, not {closing} us"
    fell = counts.crossings(time, waves["valid"], level, rising=False)
    assert len(fell) == 1 and abs(fell[0] - closing - 1) < EDGE_TOLERANCE_US, f"VALID fell at {fell} us"

    # Read every bit in the middle of the VALID pulse
    at = (closing + 0.5) * 1e-6
    count = word(waves, "count", counts.COUNT_BITS, at)
    length = word(waves, "length", counts.LENGTH_BITS, at)
    print(f"WINDOW = {setting}: COUNT {count} and LENGTH {length} at the first VALID", flush=True)
    assert rail(waves, "run", at) == 1
    assert rail(waves, "loop", at) == 0 and rail(waves, "looped", at) == 0
    return count, length


@pytest.mark.parametrize("setting", [1, 0])
def test_cosim_counter_counts_its_window_in_port_order(setting, tmp_path):
    # With SD high on every clock the count is the window's length, 1024 or 256.
    waves = run_counter(setting, tmp_path)
    assert first_window(waves, setting) == (counts.window_clocks(setting), setting)


def test_cosim_check_catches_two_count_bits_swapped(tmp_path):
    # COUNT10 and COUNT9 swapped in the d_cosim instance's output vector put 1024 on COUNT9.
    lines = SUBCKT.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("acount "))
    assert lines[index].count(" count10_d count9_d ") == 1
    lines[index] = lines[index].replace(" count10_d count9_d ", " count9_d count10_d ")
    subckt = tmp_path / SUBCKT.name
    subckt.write_text("\n".join(lines) + "\n")
    waves = run_counter(1, tmp_path / "run", subckt)
    assert first_window(waves, 1) == (512, 1)


def test_cosim_counter_counts_the_loop_modes_first_window_after_its_settling_span(tmp_path):
    # In the loop mode LOOP rises on the second edge and RUN on the 66th, and the settling span
    # after it changes no output. VALID rises once, at the close of the first window after the span, with LOOPED high.
    waves = run_counter(0, tmp_path, mode=1)
    time = waves["time"] * 1e6
    level = VDD / 2
    clocks = counts.window_clocks(0)

    run = counts.rising_crossings(time, waves["run"], level)
    assert len(run) == 1 and abs(run[0] - edge_us(LOOP_RUN_EDGE)) < EDGE_TOLERANCE_US, f"RUN rose at {run} us"
    loop_rise = counts.rising_crossings(time, waves["loop"], level)
    assert len(loop_rise) == 1 and abs(loop_rise[0] - edge_us(2)) < EDGE_TOLERANCE_US, f"LOOP rose at {loop_rise} us"

    # Read the outputs just after the settling span's last edge
    settled = (edge_us(LOOP_RUN_EDGE + loop.SETTLE_CLOCKS) + 0.5) * 1e-6
    found = (word(waves, "count", counts.COUNT_BITS, settled), rail(waves, "looped", settled), rail(waves, "valid", settled))
    print(f"MODE = 1: COUNT {found[0]}, LOOPED {found[1]} and VALID {found[2]} at the settling span's end", flush=True)
    assert found == (0, 0, 0)

    # VALID pulses once, at the close of the first window
    closing = edge_us(LOOP_RUN_EDGE + loop.SETTLE_CLOCKS + clocks)
    valid = counts.rising_crossings(time, waves["valid"], level)
    assert len(valid) == 1 and abs(valid[0] - closing) < EDGE_TOLERANCE_US, f"VALID rose at {valid} us, not {closing} us"
    first = (closing + 0.5) * 1e-6
    assert word(waves, "count", counts.COUNT_BITS, first) == clocks and rail(waves, "looped", first) == 1


def subckts(text):
    """{name: (ports, lines inside)} of every subcircuit in a SPICE text."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name = words[1]
            found[name] = (words[2:], [])
        elif words[:1] == [".ends"]:
            name = None
        elif name:
            found[name][1].append(line)
    return found


def test_cosim_subcircuit_ports_follow_the_mapped_netlist():
    # circuits/kevco_channel.spice instantiates the co-simulated subcircuit or the transistor view
    # with the same nodes, and the transistor view runs the mapped cells from its header's rail.
    ports = next(line.split()[2:] for line in SUBCKT.read_text().splitlines() if line.startswith(".subckt "))
    assert ports == PORTS
    view = subckts(TRANSISTORS.read_text())
    assert view["kevco_decimator"][0] == PORTS
    if not CELLS.is_file():
        raise AssertionError(f"missing {CELLS}; run make cells")
    mapped = subckts(CELLS.read_text())
    print(f"subcircuits of {CELLS}: {', '.join(mapped)}", flush=True)
    assert mapped["kevco_decimator_cells"][0] == [*PORTS[:-2], "VDDC", "VDD", "VSS"]
    cells = [line.split() for line in view["kevco_decimator"][1] if line.split()[-1:] == ["kevco_decimator_cells"]]
    assert len(cells) == 1 and cells[0][1:-1] == [*PORTS[:-2], "vddc", "VDD", "VSS"]


def test_mapped_counter_runs_from_the_gated_rail():
    if not CELLS.is_file():
        raise AssertionError(f"missing {CELLS}; run make cells")
    mapped = subckts(CELLS.read_text())
    assert sorted(mapped) == ["kevco_always_on", "kevco_counter", "kevco_decimator_cells"]
    for name in ("kevco_always_on", "kevco_counter"):
        assert mapped[name][0][-2:] == ["VDD", "VSS"]
    instances = {line.split()[-1]: line.split()[-3:-1] for line in mapped["kevco_decimator_cells"][1]
                 if line.startswith("x")}
    print(f"rails of the top's instances: {instances}", flush=True)
    assert instances == {"kevco_counter": ["VDDC", "VSS"], "kevco_always_on": ["VDD", "VSS"]}


def driven_bits(module):
    return {bit for cell in module["cells"].values() for pin, bits in cell["connections"].items()
            if pin in CELL_OUTPUTS for bit in bits}


def test_mapped_counter_drives_every_output():
    # The always-on cells drive every output of the top through their holds. In the counter TEN_N
    # and SEL_EL have one decode, so the mapping may drive both from one cell.
    if not MAPPED.is_file():
        raise AssertionError(f"missing {MAPPED}; run make cells")
    modules = json.loads(MAPPED.read_text())["modules"]
    top = modules["kevco_decimator"]
    kinds = {cell["type"]: cell for cell in top["cells"].values()}
    assert sorted(kinds) == ["kevco_always_on", "kevco_counter"]
    for name in kinds:
        module = modules[name]
        outputs = {port: spec["bits"] for port, spec in module["ports"].items() if spec["direction"] == "output"}
        shared = sorted(port for port, bits in outputs.items()
                        if any(bits == other for key, other in outputs.items() if key != port))
        print(f"checking {len(outputs)} outputs of {name}, with one driver shared by {', '.join(shared) or 'none'}",
              flush=True)
        assert not [port for port, bits in outputs.items() if not set(bits) <= driven_bits(module)]

    # Every output of the top comes from an output of the always-on cells
    held = kinds["kevco_always_on"]
    ports = modules["kevco_always_on"]["ports"]
    from_holds = {bit for port, bits in held["connections"].items() if ports[port]["direction"] == "output"
                  for bit in bits}
    outputs = {name: port["bits"] for name, port in top["ports"].items() if port["direction"] == "output"}
    assert set(outputs) >= {*SELECTS, "source", "count", "length", "looped", "valid", "run", "loop"}
    assert not [name for name, bits in outputs.items() if not set(bits) <= from_holds]


def test_mapped_holds_are_one_gate_each():
    # A powered-down counter's outputs float, so each held output must come from one two-input
    # cell whose other input, shared by all 28, decides it alone.
    if not MAPPED.is_file():
        raise AssertionError(f"missing {MAPPED}; run make cells")
    module = json.loads(MAPPED.read_text())["modules"]["kevco_always_on"]
    drivers = {bit: cell for cell in module["cells"].values() for pin, bits in cell["connections"].items()
               if pin in CELL_OUTPUTS for bit in bits}
    ports = module["ports"]
    shared, held = set(), 0
    for name, port in ports.items():
        if port["direction"] != "output" or name in ("clear_n", "waking"):
            continue
        for index, bit in enumerate(port["bits"]):
            cell = drivers[bit]
            inputs = [bits[0] for pin, bits in cell["connections"].items() if pin not in CELL_OUTPUTS]
            gated = ports[f"gated_{name}"]["bits"][index]
            assert len(inputs) == 2 and gated in inputs, f"{name}[{index}] comes from {cell['type']} on {inputs}"
            shared |= set(inputs) - {gated}
            held += 1
    print(f"checked {held} held outputs of kevco_always_on, on {len(shared)} shared net", flush=True)
    assert held == 28 and len(shared) == 1


def test_mapped_subcircuit_connects_every_port():
    if not CELLS.is_file():
        raise AssertionError(f"missing {CELLS}; run make cells")
    for name, (ports, lines) in subckts(CELLS.read_text()).items():
        nodes = {node for line in lines if line.startswith("x") for node in line.split()[1:-1]}
        nodes |= {line.split()[1] for line in lines if line.startswith("v_") and line.split()[2] in nodes}
        print(f"checking that the {len(ports)} ports of {name} in {CELLS} reach a cell", flush=True)
        assert [port for port in ports if port not in nodes] == []


@pytest.mark.parametrize("tsel", [1, 2, 3])
def test_cosim_counter_presents_tsel_on_its_selects_and_source(tsel, tmp_path):
    # TSEL 1 and 2 turn kevco_temp on and hold RUN low for 64 clocks, and TSEL 3 is the electrode
    # as TSEL 0 is. The selects and SOURCE follow the taken TSEL from the second edge, before
    # the first count.
    waves = run_counter(0, tmp_path, tsel=tsel)
    before = (edge_us(1) + 0.5) * 1e-6
    taken = (edge_us(2) + 0.5) * 1e-6

    # The operating point holds the reset state, kevco_temp off and the electrode selected
    assert tuple(rail(waves, name, 0.0) for name in SELECTS) == DECODED[0]
    assert tuple(rail(waves, name, before) for name in SELECTS) == DECODED[0]
    selects = tuple(rail(waves, name, taken) for name in SELECTS)
    print(f"TSEL = {tsel}: TEN, TEN_N, SEL_EL, SEL_P_N and SEL_C_N {selects} after the second edge", flush=True)
    assert selects == DECODED[tsel]
    assert word(waves, "source", 2, before) == 0
    assert word(waves, "source", 2, taken) == tsel

    assert first_window(waves, 0, run_edge(tsel)) == (counts.window_clocks(0), 0)
    at = (edge_us(run_edge(tsel) + counts.window_clocks(0)) + 0.5) * 1e-6
    assert word(waves, "source", 2, at) == tsel
    assert tuple(rail(waves, name, at) for name in SELECTS) == DECODED[tsel]
