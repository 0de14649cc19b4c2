#!/usr/bin/env python3
#------------------------------------------------------------------------------
# merge_fingers.py  Parallel fingers of an extracted netlist merged
#------------------------------------------------------------------------------
# usage: merge_fingers.py EXTRACTED OUT SCHEMATIC [SCHEMATIC ...]
import argparse
import pathlib
import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def logical_lines(text):
    """Lines with their '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


#------------------------------------------------------------------------------
# Merge
#------------------------------------------------------------------------------
def parse_mos(line):
    tokens = line.split()
    if len(tokens) < 6 or tokens[5] not in MOS_MODELS:
        return None
    name, drain, gate, source, bulk, model = tokens[:6]
    parameters = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise NetlistError(f"unexpected token {token!r} in {line}")
        key, value = token.split("=", 1)
        parameters[key.lower()] = value
    for key in SUMMED + ("l",):
        if key not in parameters:
            raise NetlistError(f"{name} has no {key}")
    if parameters.get("m", "1") != "1":
        raise NetlistError(f"{name} carries m={parameters['m']}, which this merge does not expect")
    return {"name": name, "d": drain, "g": gate, "s": source, "b": bulk, "model": model,
            "parameters": parameters}


def merge(lines):
    """Subcircuit lines with parallel MOS fingers of equal nets, model and length
    merged into one device; widths, junction areas and perimeters are summed and
    ng counts the fingers. Every other line is kept as it is."""
    groups, order, others = {}, [], []
    for line in lines:
        device = parse_mos(line) if line[0] in "xX" else None
        if device is None:
            others.append(line)
            continue
        fixed = tuple(sorted((k, v) for k, v in device["parameters"].items()
                             if k not in SUMMED and k != "ng"))
        key = (device["model"], device["g"], device["b"], frozenset((device["d"], device["s"])), fixed)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)

    merged = []
    for key in order:
        fingers = groups[key]
        first = fingers[0]
        totals = dict.fromkeys(SUMMED, 0.0)
        count = 0
        for finger in fingers:
            swapped = finger["d"] != first["d"]
            for parameter in SUMMED:
                source = SWAPPED[parameter] if swapped and parameter in SWAPPED else parameter
                totals[parameter] += number(finger["parameters"][source])
            count += int(finger["parameters"].get("ng", "1"))
        rest = [f"{k}={v}" for k, v in first["parameters"].items() if k not in SUMMED and k != "ng"]
        sums = [f"{k}={totals[k]:.6g}" for k in SUMMED]
        merged.append(" ".join([first["name"], first["d"], first["g"], first["s"], first["b"],
                                first["model"], *sums, f"ng={count}", *rest]))
    return merged, others


def split_subcircuit(lines):
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError("expected exactly one flat .subckt")
    return lines[starts[0]], lines[starts[0] + 1:ends[0]]


#------------------------------------------------------------------------------
# Schematic device count
#------------------------------------------------------------------------------
def schematic_count(paths, top):
    """MOS devices of the flattened schematic of subcircuit top."""
    bodies, current = {}, None
    for path in paths:
        for line in logical_lines(pathlib.Path(path).read_text()):
            lower = line.lower()
            if lower.startswith(".subckt"):
                current = line.split()[1]
                bodies[current] = []
            elif lower.startswith(".ends"):
                current = None
            elif current is not None:
                bodies[current].append(line)
    if top not in bodies:
        raise NetlistError(f"no subcircuit {top} in {', '.join(map(str, paths))}")

    def count(name, seen=()):
        if name in seen:
            raise NetlistError(f"subcircuit {name} instantiates itself")
        total = 0
        for line in bodies[name]:
            if line[0] not in "xX":
                continue
            tokens = [t for t in line.split() if "=" not in t]
            model = tokens[-1]
            multiplier = 1
            for token in line.split():
                if token.lower().startswith("m="):
                    multiplier = int(number(token.split("=", 1)[1]))
            if model in MOS_MODELS:
                total += multiplier
            elif model in bodies:
                total += multiplier * count(model, seen + (name,))
        return total

    return count(top)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("out")
    parser.add_argument("schematic", nargs="+")
    args = parser.parse_args()

    try:
        text = pathlib.Path(args.extracted).read_text()
        header, body = split_subcircuit(logical_lines(text))
        top = header.split()[1]
        devices, others = merge(body)
        magic = sum(1 for line in body if line[0] in "xX" and parse_mos(line))
        capacitors = [line for line in others if line[0] in "cC"]
        unknown = [line for line in others if line[0] not in "cC"]
        if unknown:
            raise NetlistError(f"lines neither MOS nor capacitor: {unknown[0]}")
        schematic = schematic_count(args.schematic, top)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")

    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join([
        f"* {top}, extracted by Magic through signoff extract, parallel fingers merged",
        f"* generated by scripts/merge_fingers.py from {args.extracted}; do not edit",
        header, *devices, *capacitors, f".ends {top}", ""]))
    print(f"{top}: {magic} MOS fingers extracted, {len(devices)} devices merged, "
          f"{schematic} in the schematic; {len(capacitors)} wiring capacitors, all kept")


if __name__ == "__main__":
    main()
