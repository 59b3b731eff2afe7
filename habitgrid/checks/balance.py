"""Balance check: two nets of an extracted cell carry the same wiring capacitance."""

import argparse
import re
import sys
from pathlib import Path

# a difference exactly on the limit passes, though the sum of the femtofarad values may round above it
ROUNDING = 1e-9

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    """The extracted netlist is missing, garbled or lacks a net."""


def value(text):
    """A SPICE number with an optional scale suffix and unit."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?f?", text.lower())
    if not found:
        raise NetlistError(f"{text!r} is not a capacitance")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def _lines(text):
    """Element lines with their continuations joined, comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"continuation with no line before it: {raw}")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def net_name(node):
    """The net of a node in lower case, as SPICE compares names; a piece split by resistance extraction is NET__N."""
    return node.split("__", 1)[0].lower()


def capacitances(path, cell):
    """Wiring capacitance in F between each pair of nets of the subckt CELL, and the set of its nets."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    inside, found, nets, pairs = False, False, set(), {}
    for line in _lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            if inside:
                nets.update(net_name(word) for word in words[2:])
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword[0] == "c":
            if len(words) < 4:
                raise NetlistError(f"{path}: capacitor line with too few fields: {line}")
            first, second = net_name(words[1]), net_name(words[2])
            farads = value(words[3])
            nets.update((first, second))
            if first != second:
                key = tuple(sorted((first, second)))
                pairs[key] = pairs.get(key, 0.0) + farads
        elif keyword[0] in "xmrdq":
            nets.update(net_name(word) for word in words[1:] if "=" not in word)
        elif keyword[0] != ".":
            raise NetlistError(f"{path}: element line not understood: {line}")
    if not found:
        raise NetlistError(f"{path}: no .subckt {cell}")
    if not pairs:
        raise NetlistError(f"{path}: subckt {cell} holds no wiring capacitance")
    return pairs, nets


def capacitance(pairs, nets, net, other=None):
    """Capacitance of net to other, or to every other net when other is None."""
    for name in (net, other):
        if name is not None and name.lower() not in nets:
            raise NetlistError(f"no net {name}")
    net = net.lower()
    if other is None:
        return sum(farads for key, farads in pairs.items() if net in key)
    return pairs.get(tuple(sorted((net, other.lower()))), 0.0)


def compare(pairs, nets, first, second, to=None, percent=None, femtofarads=None):
    """A fault line when the two nets differ by more than the tolerance, else None, and both values in fF."""
    one = capacitance(pairs, nets, first, to) * 1e15
    two = capacitance(pairs, nets, second, to) * 1e15
    where = f"to {to}" if to else "in all"
    difference = abs(one - two)
    if percent is not None:
        larger = max(one, two)
        share = 100 * difference / larger if larger else 0.0
        failed = share > percent + ROUNDING
        limit = f"{share:.2f} % apart, over {percent:g} %"
    else:
        failed = difference > femtofarads + ROUNDING
        limit = f"{difference:.3f} fF apart, over {femtofarads:g} fF"
    line = f"{first} {one:.3f} fF and {second} {two:.3f} fF {where}"
    return (f"{line}: {limit}" if failed else None), line


def pair_argument(text):
    parts = text.split(":")
    if len(parts) not in (2, 3) or not all(parts):
        raise argparse.ArgumentTypeError(f"{text!r} is not NET:NET or NET:NET:TO")
    return parts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--pair", type=pair_argument, action="append", required=True,
                        help="two nets, and the net their capacitance is taken to (all nets when left out)")
    tolerance = parser.add_mutually_exclusive_group(required=True)
    tolerance.add_argument("--percent", type=float)
    tolerance.add_argument("--femtofarads", type=float)
    args = parser.parse_args(argv)

    faults = []
    try:
        pairs, nets = capacitances(args.netlist, args.cell)
        for first, second, *to in args.pair:
            fault, line = compare(pairs, nets, first, second, to[0] if to else None, args.percent, args.femtofarads)
            print(f"{args.cell}: {line}")
            if fault:
                faults.append(fault)
    except NetlistError as error:
        faults.append(str(error))
    for fault in faults:
        print(f"FAIL {args.cell}: {fault}")
    print(f"balance {args.cell}: {'FAIL' if faults else 'PASS'}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
