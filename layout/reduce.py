"""The slice netlist that the converter benches simulate, reduced from Magic's extraction.

Magic writes every drawn finger as a transistor of its own, which made the whole
converter 70% slower than its schematic. Alike fingers in parallel are written once
with a multiplier, and coupling capacitors below a threshold are dropped, as Magic's
own cthresh does. Fingers joined into one multi-finger device of their summed width
gave the first latch a time constant 11% shorter than Magic's netlist, so unlike fingers
stay apart. Loose nets, which touch no device terminal and no port, are removed
with their capacitors and the 1e15 ohm resistor that ties each to ground: they are
the resistor bodies, whose capacitance to the substrate the kit's r3_cmc model
already carries. The rsil segments of a preamp load are joined into one device of
their summed length, as in the schematic. Every other element is kept as extracted.
"""

import argparse
import re
import sys
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rsil", "rppd", "rhigh")
RAILS = ("avdd", "avss")
COUPLING_THRESHOLD = 0.1e-15


class NetlistError(ValueError):
    """An extracted netlist that can't be read."""


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[afpnum]?)", text.lower())
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    scale = 1e6 if match.group(2) == "meg" else SCALE[match.group(2)]
    return float(match.group(1)) * scale


def parameters(tokens):
    result = {}
    for token in tokens:
        if "=" not in token:
            raise NetlistError(f"unreadable parameter {token!r}")
        name, text = token.split("=", 1)
        result[name.lower()] = text
    return result


def merge_fingers(devices):
    """Alike parallel fingers as one device with a multiplier; devices are (name, d, g, s, b, model, parameters).

    Fingers are alike when they share model, gate, bulk, length, width, both diffusion
    nets and the junction on each net. A finger with drain and source swapped is turned
    round with its junctions. Fingers that differ in any of these stay apart, so that
    the model still sees each finger's own geometry.
    """
    groups = {}
    order = []
    for name, drain, gate, source, bulk, model, params in devices:
        count = int(params.get("m", "1"))
        junctions = [(value(params["ad"]), value(params["pd"])), (value(params["as"]), value(params["ps"]))]
        if drain > source or (drain == source and junctions[0] > junctions[1]):
            drain, source = source, drain
            junctions.reverse()
        key = (model, gate, bulk, params["l"], value(params["w"]), params.get("ng", "1"), drain, source, *junctions)
        if key not in groups:
            groups[key] = [name, 0]
            order.append(key)
        groups[key][1] += count

    merged = []
    for key in order:
        model, gate, bulk, length, width, fingers, drain, source, (drain_area, drain_perimeter), (source_area, source_perimeter) = key
        name, count = groups[key]
        merged.append((name, drain, gate, source, bulk, model,
                       f"w={width:.6g} l={length} ng={fingers} m={count} ad={drain_area:.6g} pd={drain_perimeter:.6g} "
                       f"as={source_area:.6g} ps={source_perimeter:.6g} pre_layout=0"))
    return merged


def terminals(tokens):
    """The nets of a device line: a transistor has four, any other subcircuit three."""
    if len(tokens) > 5 and tokens[5] in MOS_MODELS:
        return tokens[1:5]
    if len(tokens) < 4:
        raise NetlistError(f"unreadable device {' '.join(tokens)!r}")
    return tokens[1:4]


def loose_nets(lines):
    """Nets on capacitors or ground ties only: no device terminal and no port."""
    wired = set()
    seen = set()
    for line in lines:
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            wired.update(tokens[2:])
        elif tokens[0][0] in "Xx":
            wired.update(terminals(tokens))
        elif tokens[0][0] in "CcRr" and len(tokens) >= 3:
            seen.update(tokens[1:3])
    return seen - wired - {"0"}


def join_series(lines):
    """Resistor segments in series joined into one device of their summed length.

    A joint is a net on exactly two resistor ends of one model, width and bulk, and on
    nothing else but capacitors. Each capacitor on a joint is split in halves between
    the two ends of its chain. Returns the new lines and the number of joints removed.
    """
    ports = set()
    uses = {}
    resistors = {}
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            ports.update(tokens[2:])
        elif tokens[0][0] in "Xx":
            nets = terminals(tokens)
            for net in nets:
                uses.setdefault(net, []).append(index)
            if len(tokens) > 4 and tokens[4] in RESISTOR_MODELS:
                params = parameters(tokens[5:])
                resistors[index] = (tokens[1], tokens[2], (tokens[3], tokens[4], params.get("w")), value(params["l"]))

    def is_joint(net):
        users = uses.get(net, [])
        if net in ports or len(users) != 2 or not all(index in resistors for index in users):
            return False
        first, second = (resistors[index] for index in users)
        return first[2] == second[2] and users[0] != users[1]

    joints = {net for net in uses if is_joint(net)}
    chains = []
    placed = set()
    for index in resistors:
        if index in placed:
            continue
        # walk both ways from this segment through its joints
        chain = [index]
        placed.add(index)
        ends = []
        for start in resistors[index][:2]:
            net = start
            while net in joints:
                following = next((other for other in uses[net] if other not in placed), None)
                if following is None:
                    raise NetlistError(f"resistor segments close a loop at {net}")
                chain.append(following)
                placed.add(following)
                near, far = resistors[following][:2]
                net = far if near == net else near
            ends.append(net)
        chains.append((chain, ends))

    end_of = {}
    replaced = {}
    for chain, ends in chains:
        if len(chain) == 1:
            continue
        head = lines[chain[0]].split()
        length = sum(resistors[index][3] for index in chain)
        params = [token for token in head[5:] if not token.lower().startswith("l=")]
        replaced[chain[0]] = " ".join([head[0], ends[0], ends[1], head[3], head[4], f"l={length * 1e6:.6g}u", *params])
        for index in chain[1:]:
            replaced[index] = None
        for index in chain:
            for net in resistors[index][:2]:
                if net in joints:
                    end_of[net] = tuple(ends)

    result = []
    for index, line in enumerate(lines):
        if index in replaced:
            if replaced[index] is not None:
                result.append(replaced[index])
            continue
        tokens = line.split()
        if tokens and tokens[0][0] in "Cc" and len(tokens) == 4 and set(tokens[1:3]) & joints:
            halves = [tokens[1:3], tokens[1:3]]
            for side in range(2):
                for position in range(2):
                    if halves[side][position] in joints:
                        halves[side] = list(halves[side])
                        halves[side][position] = end_of[halves[side][position]][side]
            half = value(tokens[3]) / 2
            for side, (first, second) in enumerate(halves):
                if first != second:
                    result.append(f"{tokens[0]}_{side} {first} {second} {half:.6g}")
            continue
        result.append(line)
    return result, len(joints)


def reduce(text, threshold=COUPLING_THRESHOLD):
    """Reduced netlist text and a summary (devices before and after, capacitance kept, loose nets)."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in Magic's extraction")
    if sum(line.lower().startswith(".subckt") for line in lines) != 1:
        raise NetlistError("expected exactly one .subckt")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends: the netlist is cut off")

    lines, joined = join_series(lines)
    loose = loose_nets(lines)
    devices = []
    body = []
    total = kept = 0.0
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0][0] in "Rr" and len(tokens) >= 3 and set(tokens[1:3]) & loose:
            continue
        if tokens and tokens[0][0] in "Xx" and len(tokens) > 5 and tokens[5] in MOS_MODELS:
            devices.append((tokens[0], *tokens[1:6], parameters(tokens[6:])))
            body.append(None)
            continue
        if tokens and tokens[0][0] in "Cc":
            if len(tokens) != 4:
                raise NetlistError(f"unreadable capacitor {line!r}")
            capacitance = value(tokens[3])
            total += capacitance
            to_rail = tokens[1] in RAILS or tokens[2] in RAILS
            if set(tokens[1:3]) & loose or (capacitance < threshold and not to_rail):
                continue
            kept += capacitance
        body.append(line)

    if not devices:
        raise NetlistError("no transistors found")
    merged = merge_fingers(devices)

    # the joined devices take the place of the first transistor line
    first = body.index(None)
    written = [line for line in body[:first]] + [" ".join(device) for device in merged]
    written += [line for line in body[first:] if line is not None]
    summary = {"transistors_before": len(devices), "transistors_after": len(merged),
               "capacitance_ff": 1e15 * total, "kept_ff": 1e15 * kept, "loose_nets": len(loose),
               "joints": joined}
    return "\n".join(written) + "\n", summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reduce Magic's extraction of the slice for simulation.")
    parser.add_argument("source", help="netlist written by signoff extract")
    parser.add_argument("target")
    parser.add_argument("--threshold", type=float, default=COUPLING_THRESHOLD, help="coupling capacitors below this are dropped (F)")
    arguments = parser.parse_args(argv)
    try:
        text, summary = reduce(Path(arguments.source).read_text(), arguments.threshold)
    except (NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    Path(arguments.target).write_text(f"* reduced by layout/reduce.py from {arguments.source}\n" + text)
    print(f"{arguments.target}: {summary['transistors_before']} transistors joined into {summary['transistors_after']}, "
          f"{summary['kept_ff']:.1f} of {summary['capacitance_ff']:.1f} fF kept, {summary['loose_nets']} loose nets removed, "
          f"{summary['joints']} resistor joints joined")
    return 0


if __name__ == "__main__":
    sys.exit(main())
