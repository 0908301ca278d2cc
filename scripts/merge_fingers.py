#!/usr/bin/env python3
"""Merge the fingers that Magic extracts as separate MOS instances back into one instance each."""
import argparse
import re
import sys

MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:hv|lv)_[np]mos)\s+(.*)$", re.I)
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise MergeError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parameters(text):
    found = {}
    for item in text.split():
        if "=" not in item:
            raise MergeError(f"cannot read the parameter {item!r}")
        name, number = item.split("=", 1)
        found[name.lower()] = number
    return found


def schematic_devices(lines):
    """{subcircuit: {(model, gate, diffusion nets, body): device name}} of a schematic, with the subcircuits
    that it instantiates flattened the way Magic names flattened nets (instance_net)."""
    bodies, ports = {}, {}
    current = None
    for line in lines:
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            ports[current] = [word.lower() for word in words[2:] if "=" not in word]
            bodies[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0].lower().startswith("x"):
            bodies[current].append([word.lower() for word in words if "=" not in word])

    def flat(cell, rename, prefix):
        found = []
        for words in bodies[cell]:
            name, nets, kind = words[0], words[1:-1], words[-1]
            mapped = [rename.get(net, f"{prefix}{net}") if net not in ("0",) else net for net in nets]
            if kind in bodies:
                inner = dict(zip(ports[kind], mapped))
                found += flat(kind, inner, f"{prefix}{name}_")
            elif MOS.match(" ".join(words[:5] + [kind, "w=1"])):
                drain, gate, source, body = mapped
                found.append(((kind, gate, frozenset((drain, source)), body), f"{prefix}{name}"))
        return found

    names = {}
    for cell in bodies:
        found = flat(cell, {port: port for port in ports[cell]}, "")
        keys = [key for key, _ in found]
        names[cell] = {key: name for key, name in found if keys.count(key) == 1}
    return names


def merge(lines, names=None):
    """Return the lines with parallel fingers merged. Fingers are parallel when they share model, gate,
    body, length and the pair of diffusion nets, in either order. Widths, finger counts and junction
    areas and perimeters add up, so the model sees the drawn diffusion. With names from the schematic,
    a merged device takes the name of the schematic device on the same nets."""
    out = []
    known = {}
    groups = {}
    order = []
    for line in lines:
        match = MOS.match(line.strip())
        if not match:
            if line.strip().lower().startswith(".ends"):
                out.extend(flush(groups, order, known))
                groups, order = {}, []
            elif line.strip().lower().startswith(".subckt"):
                known = (names or {}).get(line.split()[1].lower(), {})
            out.append(line.rstrip("\n"))
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        given = parameters(rest)
        for needed in ("w", "l", "as", "ad", "ps", "pd"):
            if needed not in given:
                raise MergeError(f"{name} has no {needed}")
        if value(given.get("m", "1")) != 1:
            raise MergeError(f"{name} has a multiplier")
        fingers = int(round(value(given.get("ng", "1"))))
        area = {"s": value(given["as"]), "d": value(given["ad"])}
        perimeter = {"s": value(given["ps"]), "d": value(given["pd"])}
        if drain > source:
            drain, source = source, drain
            area = {"s": area["d"], "d": area["s"]}
            perimeter = {"s": perimeter["d"], "d": perimeter["s"]}
        key = (model.lower(), drain, gate, source, body, given["l"])
        if key not in groups:
            groups[key] = {"name": name, "w": 0.0, "ng": 0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
            order.append(key)
        group = groups[key]
        group["w"] += value(given["w"])
        group["ng"] += fingers
        group["as"] += area["s"]
        group["ad"] += area["d"]
        group["ps"] += perimeter["s"]
        group["pd"] += perimeter["d"]
    out.extend(flush(groups, order, known))
    return out


def flush(groups, order, known):
    lines = []
    for key in order:
        model, drain, gate, source, body, length = key
        group = groups[key]
        name = known.get((model, gate.lower(), frozenset((drain.lower(), source.lower())), body.lower()), group["name"])
        lines.append(f"{name} {drain} {gate} {source} {body} {model} w={group['w'] * 1e6:.6g}u l={length}"
                     f" ng={group['ng']} as={group['as'] * 1e12:.6g}p ad={group['ad'] * 1e12:.6g}p"
                     f" ps={group['ps'] * 1e6:.6g}u pd={group['pd'] * 1e6:.6g}u pre_layout=0")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--names", help="schematic whose device names the merged devices take")
    args = parser.parse_args(argv)
    try:
        lines = open(args.source).read().splitlines()
        names = schematic_devices(open(args.names).read().splitlines()) if args.names else None
        merged = merge(lines, names)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in lines if MOS.match(line.strip()))
    after = sum(1 for line in merged if MOS.match(line.strip()))
    if before and not after:
        print("merge_fingers: no MOS instance left", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(f"* {args.target}: written by scripts/merge_fingers.py from {args.source}\n")
        handle.write("\n".join(merged) + "\n")
    print(f"{args.target}: {before} MOS instances merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
