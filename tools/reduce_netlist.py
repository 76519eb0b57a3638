"""Reduce a cell's Magic extraction for the channel's long runs.

Writes a netlist that simulates like the extraction at less cost:
  - parallel fingers of one transistor, drawn as separate devices, become one device of their summed width,
    with their junction areas and perimeters summed (LVS merges them the same way);
  - dummies whose terminals all sit on one net are dropped, as LVS drops them;
  - a coupling capacitor between two signal nets smaller than --keep is split into one capacitor of the same
    value from each net to VSS; larger couplings and every capacitor to a supply are kept as extracted.
Each net keeps its total capacitance, so the reduced netlist holds more capacitance than the extraction and
signoff's check of an own extraction (at least half of Magic's) holds.

    python3 tools/reduce_netlist.py build/extracted/comparator.spice build/reduced/comparator.spice
"""
import argparse
import os
import re
import sys
from collections import OrderedDict, defaultdict

SUPPLIES = ("VDD", "VSS")
PARAMETER = re.compile(r"(\w+)=(\S+)")


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale suffix."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def read(path):
    """Header lines, the .subckt line, MOS devices, capacitors, other elements and the closing lines."""
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle]

    # continuation lines join their element
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    cell = {"header": [], "subckt": None, "mos": [], "caps": [], "other": [], "tail": []}
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            (cell["header"] if cell["subckt"] is None else cell["other"]).append(line)
        elif words[0].lower() == ".subckt":
            if cell["subckt"] is not None:
                raise NetlistError(f"{path}: more than one .subckt")
            cell["subckt"] = line
        elif words[0].lower() == ".ends":
            cell["tail"].append(line)
        elif cell["subckt"] is None or cell["tail"]:
            raise NetlistError(f"{path}: element outside the subcircuit: {line!r}")
        elif words[0][0] in "Cc":
            if len(words) < 4:
                raise NetlistError(f"{path}: capacitor without a value: {line!r}")
            cell["caps"].append((words[1], words[2], number(words[3])))
        elif words[0][0] in "Xx" and len(words) >= 6 and ("__nfet" in words[5] or "__pfet" in words[5]):
            nodes = words[1:5]
            parameters = dict((key.lower(), number(value)) for key, value in PARAMETER.findall(line))
            for key in ("w", "l"):
                if key not in parameters:
                    raise NetlistError(f"{path}: transistor without {key}: {line!r}")
            cell["mos"].append((words[0], nodes, words[5], parameters))
        else:
            cell["other"].append(line)
    if cell["subckt"] is None or not cell["tail"]:
        raise NetlistError(f"{path}: no complete .subckt")
    return cell


def merge_fingers(devices):
    """Parallel devices of one model, gate, bulk and length, with drain and source in either order, merged."""
    groups = OrderedDict()
    for name, (drain, gate, source, bulk), model, parameters in devices:
        if drain == gate == source == bulk:
            continue
        # the pair's first net in sorted order is taken as the drain, with its junction area and perimeter
        flipped = source < drain
        if flipped:
            drain, source = source, drain
        key = (model, drain, gate, source, bulk, round(parameters["l"], 12))
        group = groups.setdefault(key, {"name": name, "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
        group["w"] += parameters["w"]
        for own, other in (("ad", "as"), ("pd", "ps")):
            group[own] += parameters.get(other if flipped else own, 0.0)
            group[other] += parameters.get(own if flipped else other, 0.0)
    return groups


def reduce_caps(caps, keep):
    """Small couplings between signal nets split to VSS; parallel capacitors summed."""
    reduced = defaultdict(float)
    for first, second, value in caps:
        if first == second:
            continue
        if value < keep and first not in SUPPLIES and second not in SUPPLIES:
            reduced[(first, "VSS")] += value
            reduced[(second, "VSS")] += value
        else:
            reduced[tuple(sorted((first, second)))] += value
    return reduced


def write(cell, groups, caps, path, source, keep):
    lines = [f"* {os.path.basename(path)}: written by tools/reduce_netlist.py from {source}; do not edit",
             f"* parallel fingers merged, shorted dummies dropped, couplings under {keep * 1e15:g} fF split to VSS"]
    lines += [line for line in cell["header"] if line.strip()]
    lines.append(cell["subckt"])
    for (model, drain, gate, source_net, bulk, length), group in groups.items():
        lines.append(f"{group['name']} {drain} {gate} {source_net} {bulk} {model} w={group['w']:.6g} "
                     f"l={length:.6g} ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} "
                     f"ps={group['ps']:.6g}")
    lines += [line for line in cell["other"] if line.strip()]
    for index, ((first, second), value) in enumerate(sorted(caps.items())):
        lines.append(f"Cr{index} {first} {second} {value:.6g}")
    lines += cell["tail"]
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", help="Magic's extraction, as signoff extract writes it")
    parser.add_argument("reduced", help="netlist to write")
    parser.add_argument("--keep", type=float, default=0.25e-15,
                        help="couplings between signal nets at or above this (F) are kept as extracted")
    args = parser.parse_args(argv)
    try:
        cell = read(args.extracted)
        if not cell["mos"]:
            raise NetlistError(f"{args.extracted}: no transistor")
        groups = merge_fingers(cell["mos"])
        caps = reduce_caps(cell["caps"], args.keep)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write(cell, groups, caps, args.reduced, args.extracted, args.keep)
    print(f"{args.reduced}: {len(cell['mos'])} transistors to {len(groups)}, {len(cell['caps'])} capacitors "
          f"to {len(caps)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
