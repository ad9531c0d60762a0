"""A drawn cell's extracted netlist with each transistor's fingers as one device, for simulation."""

import re
import sys

# the kit's transistors, as Magic names them
TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_")
JUNCTION = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    """A transistor line: name, terminals (d g s b), model and its parameters; None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "xX" or not TRANSISTOR.match(words[5]):
        return None
    values = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep:
            raise MergeError(f"unparsed word '{word}' in: {line}")
        values[key.lower()] = value
    for key in JUNCTION + ("w", "l"):
        if key not in values:
            raise MergeError(f"no {key} in: {line}")
    if "nf" in values or "m" in values or "mult" in values:
        raise MergeError(f"already a multi-finger device: {line}")
    return {"name": words[0], "nodes": words[1:5], "model": words[5], "values": values}


def subckt_line(text, path):
    """The first .subckt line's name and ports."""
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[1], [word for word in words[2:] if "=" not in word]
    raise MergeError(f"no .subckt line in {path}")


def merge(text, name, ports):
    """The cell as `name` with the schematic's `ports` in their order. Fingers in parallel (same model, gate, bulk, drain-source pair, length and finger width) become one
    device of the summed width with nf fingers and the summed junctions; a transistor whose four terminals
    are one net (a shorted dummy) carries nothing and is dropped. Other lines pass unchanged."""
    out, groups, order = [], {}, []
    dropped = 0
    for line in logical_lines(text):
        if line.split()[:1] and line.split()[0].lower() == ".subckt":
            if sorted(subckt_line(line, "the extraction")[1]) != sorted(ports):
                raise MergeError(f"the extraction's ports differ from the schematic's: {line}")
            out.append(f".subckt {name} {' '.join(ports)}")
            continue
        device = parse_device(line)
        if device is None:
            if line.strip().lower().startswith(".ends"):
                out.append(None)           # the merged devices go just before .ends
            out.append(line)
            continue
        d, g, s, b = device["nodes"]
        if d == g == s == b:
            dropped += 1
            continue
        values = device["values"]
        key = (device["model"], g, b, frozenset((d, s)), values["l"], values["w"])
        if key not in groups:
            groups[key] = {"device": device, "count": 0, "sums": dict.fromkeys(JUNCTION, 0.0)}
            order.append(key)
        group = groups[key]
        swapped = d != group["device"]["nodes"][0]
        for name in JUNCTION:
            # a finger drawn the other way round has its drain and source areas exchanged
            source = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if swapped else name
            group["sums"][name] += float(values[source])
        group["count"] += 1
    if None not in out:
        raise MergeError("no .ends line")
    merged = []
    for index, key in enumerate(order):
        group = groups[key]
        device, count, sums = group["device"], group["count"], group["sums"]
        d, g, s, b = device["nodes"]
        width = float(device["values"]["w"]) * count
        junctions = " ".join(f"{name}={sums[name]:.6g}" for name in JUNCTION)
        merged.append(f"XM{index} {d} {g} {s} {b} {device['model']} {junctions} "
                      f"w={width:.6g} l={device['values']['l']} nf={count}")
    at = out.index(None)
    out[at:at + 1] = merged
    return "\n".join(out) + "\n", len(order), sum(group["count"] for group in groups.values()), dropped


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice SCHEMATIC.spice OUT.spice", file=sys.stderr)
        return 2
    with open(argv[0]) as handle:
        text = handle.read()
    with open(argv[1]) as handle:
        name, ports = subckt_line(handle.read(), argv[1])
    merged, devices, fingers, dropped = merge(text, name, ports)
    with open(argv[2], "w") as handle:
        handle.write(f"* written by scripts/merge_fingers.py from {argv[0]}: {fingers} fingers as {devices} "
                     f"devices, {dropped} shorted dummies dropped\n")
        handle.write(merged)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (MergeError, OSError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
