"""Merged extraction of the drawn blocks."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")
FLOAT = re.compile(r"Rfloat\S*\s+(\S+)\s+0\s+\S+$", re.IGNORECASE)
CAPACITOR = re.compile(r"(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)$")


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


def bodies(lines):
    """{body net: (end, end)} for each floating rppd body that Magic writes as a net of its own.

    A live segment's body is the floating net coupled to both of its ends. Segments are matched
    where only one body fits, and else where one body couples to both ends at least twice as
    strongly as any other, until none is left. A body left over belongs to a rail dummy."""
    floating = [match[1] for match in map(FLOAT.match, lines) if match]
    coupled = defaultdict(lambda: defaultdict(float))
    for match in map(CAPACITOR.match, lines):
        if match:
            coupled[match[2]][match[3]] += number(match[4])
            coupled[match[3]][match[2]] += number(match[4])
    live, rails = [], set()
    for line in lines:
        found = device(line)
        if found and found[2] == "rppd":
            ends = tuple(found[1][:2])
            if ends[0] == ends[1]:
                rails.add(ends[0])
            else:
                live.append(ends)

    # Match each live segment to its body
    owner, left = {}, set(floating)
    while live:
        fits = {ends: sorted((min(coupled[net][end] for end in ends), net) for net in left
                             if set(ends) <= set(coupled[net]))[::-1] for ends in live}
        ends = next((ends for ends, nets in fits.items() if len(nets) == 1), None)
        if ends is None:
            clear = [ends for ends, nets in fits.items() if len(nets) > 1 and nets[0][0] >= 2 * nets[1][0]]
            if not clear:
                raise MergeError(f"cannot tell the rppd body of the segment {' to '.join(live[0])}")
            ends = max(clear, key=lambda ends: fits[ends][0][0] / fits[ends][1][0])
        net = fits[ends][0][1]
        owner[net] = ends
        left.discard(net)
        live.remove(ends)

    # Give each leftover body to its rail dummy
    for net in left:
        rail = [name for name in rails if name in coupled[net]]
        if len(rail) != 1:
            raise MergeError(f"the floating net {net} belongs to no single rppd segment")
        owner[net] = (rail[0], rail[0])
    return owner


def move_bodies(lines):
    """Lines with each rppd body's capacitors moved half to each end of its segment.

    The body is the resistor itself, so its capacitance belongs on the segment's ends. A part
    that lands between a body and one of its own ends vanishes, and parallel parts add up."""
    owner = bodies(lines)
    if not owner:
        return lines, 0, 0.0, 0.0
    total, moved, lost = defaultdict(float), 0.0, 0.0
    kept, first = [], None
    for line in lines:
        match = FLOAT.match(line)
        if match and match[1] in owner:
            continue
        match = CAPACITOR.match(line)
        if not match or not (match[2] in owner or match[3] in owner):
            kept.append(line)
            continue
        first = len(kept) if first is None else first
        value = number(match[4])
        moved += value
        shares = [{end: 0.5 for end in owner[net]} if net in owner else {net: 1.0} for net in (match[2], match[3])]
        for one, weight in shares[0].items():
            for other, share in shares[1].items():
                if one == other:
                    lost += value * weight * share
                else:
                    total[tuple(sorted((one, other)))] += value * weight * share
    written = [f"Cb{index} {one} {other} {value:.6g}" for index, ((one, other), value) in enumerate(sorted(total.items()))]
    return kept[:first] + written + kept[first:], len(owner), moved, lost


def merge(text):
    """Magic's netlist with each MOS device's fingers merged into one, and rail dummies dropped.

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
    return written, fingers, len(groups), dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the fingers of Magic's extraction of the drawn core.")
    parser.add_argument("extracted", type=Path, help="Magic's netlist, from signoff extract")
    parser.add_argument("merged", type=Path)
    args = parser.parse_args(argv)
    try:
        lines, count, moved, lost = move_bodies(args.extracted.read_text().splitlines())
        lines, fingers, devices, dropped = merge("\n".join(lines))
    except (MergeError, OSError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    title = lines[0].lstrip("* ").split(",")[0] if lines and lines[0].startswith("*") else "netlist"
    header = (f"* {title}, generated by kevco.merge from {args.extracted.name}: {fingers} MOS fingers merged into "
              f"{devices} devices, {dropped} rail dummies dropped, {moved * 1e15:.2f} fF of {count} rppd bodies "
              f"moved to their segments' ends, {lost * 1e15:.2f} fF of it between a body and its own end")
    body = lines[1:] if lines and lines[0].startswith("*") else lines
    args.merged.write_text("\n".join([header, *body]) + "\n")
    print(f"merge: {fingers} MOS fingers into {devices} devices, {dropped} rail dummies dropped, "
          f"{count} rppd bodies moved ({moved * 1e15:.2f} fF), wrote {args.merged}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
