"""SPICE netlist of a Yosys-mapped counter."""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")

# Supply of each module that does not run from VDD
RAILS = {"kevco_counter": "VDDC"}


class NetlistError(ValueError):
    """The mapped netlist cannot be written as kit cells."""


def cell_ports(spice_text):
    """{cell: [ports in order]} of every .subckt in the kit's netlist."""
    found = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)$", spice_text):
        found[match[1]] = [word for word in match[2].split() if "=" not in word]
    if not found:
        raise NetlistError("the kit's netlist holds no .subckt")
    return found


def port_nodes(module):
    """{bit: SPICE node} of the module's ports, and the (port, node) pairs of ports that share a bit.

    A bus bit i of port p is node Pi. Where two ports share one bit, such as two outputs that Yosys
    drives from one cell, the first port names the node and the others are tied to it."""
    nodes, shared = {}, []
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            label = name.upper() + (str(index) if len(bits) > 1 else "")
            if bit in nodes:
                shared.append((label, nodes[bit]))
            else:
                nodes[bit] = label
    return nodes, shared


def spice_ports(module):
    """The subcircuit's ports: inputs, then outputs with buses from the top bit, then supplies."""
    order = []
    for direction in ("input", "output"):
        for name, port in module["ports"].items():
            if port["direction"] != direction:
                continue
            bits = port["bits"]
            order += [name.upper() + (str(index) if len(bits) > 1 else "") for index in reversed(range(len(bits)))]
    return order + list(SUPPLIES)


def node_namer(nodes, what):
    """A function that names a bit's node, a port's label or nBIT, and refuses a constant."""
    def node(bit):
        if isinstance(bit, str):
            raise NetlistError(f"a {what} input is tied to the constant {bit!r}; map constants to tie cells")
        return nodes.setdefault(bit, f"n{bit}")
    return node


def cell_subckt(name, module, kit_ports):
    """Lines of one module of kit cells as a subcircuit with ports ... VDD VSS."""
    nodes, shared = port_nodes(module)
    node = node_namer(nodes, "cell")

    lines = [f".subckt {name} {' '.join(spice_ports(module))}"]
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit_ports:
            raise NetlistError(f"cell {cell_name} is a {kind}, which the kit does not have")
        connections = {port: bits for port, bits in cell["connections"].items()}
        wanted = [port for port in kit_ports[kind] if port not in SUPPLIES]
        if sorted(connections) != sorted(wanted):
            raise NetlistError(f"cell {cell_name} ({kind}) has ports {sorted(connections)}, the kit's {sorted(wanted)}")
        words = []
        for port in kit_ports[kind]:
            if port in SUPPLIES:
                words.append(port)
                continue
            bits = connections[port]
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name} port {port} has {len(bits)} bits")
            words.append(node(bits[0]))
        lines.append(f"x{index}_{kind.removeprefix('sg13g2_')} {' '.join(words)} {kind}")

    # Tie each port that shares another port's node
    lines += [f"v_{port.lower()} {port} {node} 0" for port, node in shared]
    lines.append(f".ends {name}")
    return lines


def instance_words(cell_name, cell, module, node):
    """Nodes of one instance of a module, in the order of the module's subcircuit ports."""
    connections = cell["connections"]
    ports = module["ports"]
    if sorted(connections) != sorted(ports):
        raise NetlistError(f"instance {cell_name} ({cell['type']}) connects {sorted(connections)}, "
                           f"the module's ports are {sorted(ports)}")
    words = []
    for direction in ("input", "output"):
        for name, port in ports.items():
            if port["direction"] != direction:
                continue
            bits = connections[name]
            if len(bits) != len(port["bits"]):
                raise NetlistError(f"instance {cell_name} port {name} has {len(bits)} bits, "
                                   f"the module's {len(port['bits'])}")
            words += [node(bit) for bit in reversed(bits)]
    unknown = sorted({port["direction"] for port in ports.values()} - {"input", "output"})
    if unknown:
        raise NetlistError(f"module {cell['type']} has {unknown[0]} ports, which the writer does not take")
    return words


def to_spice(design, top, kit_ports, rails=None, subckt=None):
    """SPICE text of the top module and of each module that it instantiates.

    A top of kit cells becomes one subcircuit with ports ... VDD VSS. A top of module instances
    becomes a subcircuit of kit cells for each module, with ports ... VDD VSS, and the top with
    its signal ports followed by the modules' own rails, VDD and VSS, where each instance runs
    from the rail that rails names for its module, or from VDD. subckt, where given, names the top's
    subcircuit in place of the module."""
    rails = RAILS if rails is None else rails
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"the netlist has no module {top}")
    module = modules[top]
    cells = sorted(module.get("cells", {}).items())
    instances = [(name, cell) for name, cell in cells if cell["type"] in modules]
    if not instances:
        lines = [f"* {top} as kit cells", "", *cell_subckt(top, module, kit_ports)]
        return "\n".join(lines) + "\n"

    # Refuse cells outside every module, and modules below the first level
    for name, cell in cells:
        if cell["type"] not in modules:
            raise NetlistError(f"the top holds cell {name} ({cell['type']}), which runs from no module's rail")
    used = sorted({cell["type"] for _, cell in instances})
    for kind in used:
        for name, cell in modules[kind].get("cells", {}).items():
            if cell["type"] in modules:
                raise NetlistError(f"module {kind} instantiates module {cell['type']} in cell {name}, "
                                   "and only one level of modules is written")

    # Write each module, then the top
    lines = [f"* {top} as kit cells, one subcircuit a module", ""]
    for kind in used:
        lines += [*cell_subckt(kind, modules[kind], kit_ports), ""]
    nodes, shared = port_nodes(module)
    node = node_namer(nodes, "module")

    gated = []
    for _, cell in instances:
        rail = rails.get(cell["type"], "VDD")
        if rail not in gated and rail not in SUPPLIES:
            gated.append(rail)
    signals = spice_ports(module)[:-len(SUPPLIES)]
    title = subckt or top
    lines.append(f".subckt {title} {' '.join([*signals, *gated, *SUPPLIES])}")
    for name, cell in instances:
        words = instance_words(name, cell, modules[cell["type"]], node)
        lines.append(f"x{name} {' '.join(words)} {rails.get(cell['type'], 'VDD')} VSS {cell['type']}")
    lines += [f"v_{port.lower()} {port} {node} 0" for port, node in shared]
    lines.append(f".ends {title}")
    return "\n".join(lines) + "\n"


def rail_pairs(words):
    """{module: rail} from words of the form module=RAIL."""
    found = {}
    for word in words:
        module, equals, rail = word.partition("=")
        if not equals or not module or not re.fullmatch(r"[A-Za-z_]\w*", rail) or rail in SUPPLIES:
            raise NetlistError(f"unreadable rail {word!r}; give module=RAIL with a rail other than VDD and VSS")
        found[module] = rail
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist of kit cells as a SPICE subcircuit.")
    parser.add_argument("json", help="netlist from write_json")
    parser.add_argument("kit", help="the kit's cell netlist, sg13g2_stdcell.spice")
    parser.add_argument("out", help="SPICE file to write")
    parser.add_argument("--top", default="kevco_decimator")
    parser.add_argument("--subckt", help="name of the top's subcircuit (default the top module's)")
    parser.add_argument("--rail", action="append", metavar="MODULE=RAIL",
                        help="supply of a module that does not run from VDD (default kevco_counter=VDDC)")
    args = parser.parse_args(argv)
    try:
        rails = RAILS if args.rail is None else rail_pairs(args.rail)
        design = json.loads(Path(args.json).read_text())
        print(f"netlist: writing {args.top} from {args.json}", flush=True)
        text = to_spice(design, args.top, cell_ports(Path(args.kit).read_text()), rails, args.subckt)
        instantiated = {cell["type"] for cell in design["modules"][args.top]["cells"].values()}
        if missing := sorted(set(rails) - instantiated):
            raise NetlistError(f"{args.top} instantiates no {missing[0]}, which has a rail of its own")
    except (OSError, json.JSONDecodeError, NetlistError, KeyError, TypeError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    subckts = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt ")]
    print(f"netlist: wrote {args.out} with {text.count(chr(10) + 'x')} cells and instances in {', '.join(subckts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
