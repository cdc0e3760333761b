"""Merged extraction of a drawn block."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR = "rppd"
# The kit's rppd adds rzspec / w at each end of a segment, so a chain of N segments holds
# 2 (N - 1) more ends than one device of the summed length. At the typical sheet resistance each
# end is worth rzspec / rsh of length.
END_LENGTH = 35e-6 / 260.0
UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")


class MergeError(ValueError):
    """The extracted netlist cannot be merged."""


def number(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise MergeError(f"cannot read the value {text!r}")
    return float(match[1]) * UNIT[match[2]]


def device(line):
    """(name, nodes, model, {parameter: text}) of an X line, or None for another element."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    named = [word for word in words[1:] if "=" in word]
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise MergeError(f"cannot read the device line {line.strip()!r}")
    return words[0], plain[:-1], plain[-1], dict(word.split("=", 1) for word in named)


def schematic_devices(text, cell):
    """{name: (model, drain, gate, source, bulk, w, l)} of the MOS devices of cell's .subckt in a schematic."""
    found, inside = {}, False
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[:1] and words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        parsed = device(line.split("$")[0])
        if parsed is None or parsed[2] not in MOS or len(parsed[1]) != 4:
            continue
        name, nodes, model, values = parsed
        found[name] = (model, *(node.lower() for node in nodes), number(values["w"]), number(values["l"]))
    return found


def rename(lines, schematic):
    """lines with each merged MOS device named as the one schematic device that has its model, size and nets.

    signoff's extraction keeps the schematic's net names, so a device whose nets all match can take
    its schematic name, and a bench can probe it on the extraction as on the schematic."""
    names, count = {}, 0
    for name, (model, drain, gate, source, bulk, width, length) in schematic.items():
        key = (model, gate, bulk, frozenset((drain, source)), round(width, 12), round(length, 12))
        names[key] = None if key in names else name
    written = []
    for line in lines:
        found = device(line)
        if found is not None and found[2] in MOS:
            name, (drain, gate, source, bulk), model, values = found
            key = (model, gate.lower(), bulk.lower(), frozenset((drain.lower(), source.lower())),
                   round(number(values["w"]), 12), round(number(values["l"]), 12))
            if names.get(key):
                line = " ".join([names[key], *line.split()[1:]])
                count += 1
        written.append(line)
    return written, count


def merge(text, join=True):
    """Magic's netlist with each MOS device's fingers merged into one, rail dummies dropped and, with
    join, each chain of rppd segments joined.

    Fingers share gate, bulk, model, length and width, and join the same two nets. The merged
    device keeps its width per finger times the count as w, the count as ng, and the summed
    junction areas and perimeters on each of its two nets."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("the netlist holds no .subckt")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise MergeError("the netlist has no .ends, so it is cut short")
    groups = defaultdict(list)
    kept, dropped, fingers = [], 0, 0
    place = None
    for line in lines:
        found = device(line)
        if found is None:
            kept.append(line)
            continue
        name, nodes, model, values = found

        # Drop dummies whose every terminal sits on one net
        if len(set(nodes)) == 1:
            dropped += 1
            continue
        if model not in MOS:
            kept.append(line)
            continue
        if len(nodes) != 4:
            raise MergeError(f"{name} has {len(nodes)} terminals, not 4")
        drain, gate, source, bulk = nodes
        if any(key in values for key in ("ng", "m", "nf")):
            raise MergeError(f"{name} is already merged or multiplied")
        key = (model, gate, bulk, tuple(sorted((drain, source))), values["l"], values["w"])
        if key not in groups:
            kept.append(key)
        groups[key].append((name, drain, source, values))
        fingers += 1

    # Write one device for each group
    written = []
    for line in kept:
        if isinstance(line, str):
            written.append(line)
            continue
        members = groups[line]
        model, gate, bulk, _, length, width = line
        name, drain, source, _ = members[0]
        area, perimeter = defaultdict(float), defaultdict(float)
        for _, finger_drain, finger_source, values in members:
            area[finger_drain] += number(values["ad"])
            perimeter[finger_drain] += number(values["pd"])
            area[finger_source] += number(values["as"])
            perimeter[finger_source] += number(values["ps"])
        total = number(width) * len(members)
        written.append(f"{name} {drain} {gate} {source} {bulk} {model} w={total:.6g} l={length} ng={len(members)} "
                       f"ad={area[drain]:.6g} pd={perimeter[drain]:.6g} as={area[source]:.6g} ps={perimeter[source]:.6g} "
                       f"pre_layout=0")
    segments = chains = 0
    if join:
        written, segments, chains = join_segments(written)
    return written, fingers, len(groups), dropped, segments, chains


def subckt(lines):
    """(name, ports) of the netlist's .subckt."""
    for line in lines:
        if line.lower().startswith(".subckt"):
            words = line.split()
            return words[1], set(words[2:])
    raise MergeError("the netlist holds no .subckt")


def join_segments(lines):
    """lines with each chain of rppd segments joined into one device.

    A strap net joins two segments when it touches the ends of exactly those two, of one width and
    bulk, and nothing else but wiring capacitors. The joined device's length holds the summed
    lengths and the ends that the straps removed, and each strap's capacitors move to the nearer
    end of its chain."""
    _, outer = subckt(lines)
    ends, other = defaultdict(list), set()
    segments = {}
    for index, line in enumerate(lines):
        found = device(line)
        if found is None:
            words = line.split()
            if words and words[0][0] in "Cc":
                continue
            if words and words[0][0] in "RrLlVvIiEeGgFfHhBbDdQqMm":
                other.update(words[1:3])
            continue
        name, nodes, model, values = found
        if model != RESISTOR:
            other.update(nodes)
            continue
        if len(nodes) != 3:
            raise MergeError(f"{name} has {len(nodes)} terminals, not 3")
        segments[index] = found
        ends[nodes[0]].append(index)
        ends[nodes[1]].append(index)
        other.add(nodes[2])

    def strap(net):
        members = ends[net]
        if net in outer or net in other or len(members) != 2 or members[0] == members[1]:
            return False
        first, second = (segments[member] for member in members)
        return first[1][2] == second[1][2] and first[3]["w"] == second[3]["w"]

    # Walk each chain from an end that is not a strap
    seen, chains = set(), []
    for index, (name, nodes, _, _) in segments.items():
        outside = [net for net in nodes[:2] if not strap(net)]
        if index in seen or not outside:
            continue
        chain, straps, net, current = [], [], outside[0], index
        start = net
        while True:
            seen.add(current)
            chain.append(current)
            a, b = segments[current][1][:2]
            net = b if a == net else a
            if not strap(net):
                break
            straps.append(net)
            current = next(member for member in ends[net] if member != current)
        chains.append((chain, straps, start, net))
    for index, (name, *_) in segments.items():
        if index not in seen:
            raise MergeError(f"{name} lies on a closed loop of rppd segments")

    # Write one device for each chain and move the straps' capacitors
    moved, joined, count = {}, {}, 0
    for chain, straps, start, finish in chains:
        if len(chain) == 1:
            continue
        count += 1
        for position, net in enumerate(straps):
            moved[net] = start if position < len(straps) / 2 else finish
        name, nodes, model, values = segments[chain[0]]
        length = sum(number(segments[member][3]["l"]) for member in chain) + 2 * (len(chain) - 1) * END_LENGTH
        joined[chain[0]] = f"{name} {start} {finish} {nodes[2]} {model} l={length:.9g} w={values['w']}"
        for member in chain[1:]:
            joined[member] = None
    written = []
    for index, line in enumerate(lines):
        if index in joined:
            if joined[index] is not None:
                written.append(joined[index])
            continue
        words = line.split()
        if moved and words and words[0][0] in "Cc" and len(words) >= 4:
            first, second = (moved.get(node, node) for node in words[1:3])
            if first == second:
                continue
            line = " ".join([words[0], first, second, *words[3:]])
        written.append(line)
    return written, sum(len(chain) for chain, *_ in chains if len(chain) > 1), count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the fingers of Magic's extraction of a drawn block.")
    parser.add_argument("extracted", type=Path, help="Magic's netlist, from signoff extract")
    parser.add_argument("merged", type=Path)
    parser.add_argument("--schematic", type=Path, help="the block's schematic, whose device names the merged devices take")
    parser.add_argument("--join", action="store_true", help="join each chain of rppd segments into one device")
    args = parser.parse_args(argv)
    try:
        lines, fingers, devices, dropped, segments, chains = merge(args.extracted.read_text(), args.join)
        named = 0
        if args.schematic:
            lines, named = rename(lines, schematic_devices(args.schematic.read_text(), subckt(lines)[0]))
    except (MergeError, OSError, KeyError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    title = lines[0].lstrip("* ").split(",")[0] if lines and lines[0].startswith("*") else "netlist"
    header = (f"* {title}, generated by kevco.merge from {args.extracted.name}: {fingers} MOS fingers merged into "
              f"{devices} devices, {dropped} rail dummies dropped, {segments} rppd segments joined into {chains} "
              f"devices, {named} devices named from the schematic, wiring capacitance kept")
    body = lines[1:] if lines and lines[0].startswith("*") else lines
    args.merged.write_text("\n".join([header, *body]) + "\n")
    print(f"merge: {fingers} MOS fingers into {devices} devices, {dropped} rail dummies dropped, "
          f"{segments} rppd segments into {chains} devices, {named} devices named from the schematic, wrote {args.merged}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
