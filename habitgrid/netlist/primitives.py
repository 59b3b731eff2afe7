"""Schematics of the primitive cells, one SPICE file per cell."""

import argparse
import tomllib
from pathlib import Path

from habitgrid.primitives.library import abutted_dummies, unit_order
from habitgrid.primitives.mim import MODEL as CAPACITOR

ROOT = Path(__file__).resolve().parents[2]
SIZES = ROOT / "sizes" / "primitives.toml"
CELLS = ROOT / "cells"
BUILT = ROOT / "build" / "cells"
COMMAND = "python -m habitgrid.netlist.primitives"

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
BODY = {"nfet": "VSS", "pfet": "VDD"}
UNIT_FINGERS = 2


class SizesError(Exception):
    """The sizes file is missing or cannot be read."""


def _number(value):
    return f"{value:g}"


# mult repeats m because the kit scales its mismatch draw by 1/sqrt(l w mult) and does
# not see m, so without it a group of fingers would get the spread of one finger.
# netgen drops mult, and only m multiplies in LVS.
def device_line(index, drain, gate, source, body, device, width, length, count):
    """One device group of count fingers."""
    return (f"XM{index} {drain} {gate} {source} {body} {MODELS[device]} "
            f"W={_number(width)} L={_number(length)} m={count} mult={count}")


# the top plate comes first, as Magic extracts the device, and mult repeats m,
# because the kit scales the capacitor's mismatch draw by 1/sqrt(w l mult) too
def capacitor_line(index, top, bottom, width, length, count):
    """One MIM capacitor group of count plates."""
    return (f"XC{index} {top} {bottom} {CAPACITOR} "
            f"W={_number(width)} L={_number(length)} m={count} mult={count}")


def dummies(cell, body, width, length, rows):
    """Dummy groups: an abutted dummy shares the source column beside it, the others are shorted to the body."""
    abutted = 2 * abutted_dummies(cell)
    shorted = 2 * rows * cell["dummies"] - abutted
    groups = [("S", body, body, body, width, length, abutted)] if abutted else []
    if shorted:
        groups.append((body, body, body, body, width, length, shorted))
    return groups


def mos_row(cell):
    body = BODY[cell["device"]]
    width, length = cell["finger_width"], cell["length"]
    return [("D", "G", "S", body, width, length, cell["fingers"]), *dummies(cell, body, width, length, 1)]


def differential_pair(cell):
    body = BODY[cell["device"]]
    width, length = cell["finger_width"], cell["length"]
    rows = 2 if cell["arrangement"] == "common_centroid" else 1
    return [
        ("DP", "GP", "S", body, width, length, cell["fingers"]),
        ("DN", "GN", "S", body, width, length, cell["fingers"]),
        *dummies(cell, body, width, length, rows),
    ]


# a mirror unit is two fingers sharing their drain, so the ratio stays whole with shared sources
def units(cell):
    """Fingers of the reference and of the output."""
    order = unit_order(cell["ratio"])
    return UNIT_FINGERS * order.count("R"), UNIT_FINGERS * order.count("O")


def simple_mirror(cell):
    body = BODY[cell["device"]]
    width, length = cell["unit_width"], cell["length"]
    reference, output = units(cell)
    return [
        ("IN", "IN", body, body, width, length, reference),
        ("OUT", "IN", body, body, width, length, output),
        (body, body, body, body, width, length, 2 * cell["dummies"]),
    ]


def cascode_mirror(cell):
    body = BODY[cell["device"]]
    width, length = cell["unit_width"], cell["length"]
    cascode_width, cascode_length = cell["cascode_width"], cell["cascode_length"]
    reference, output = units(cell)
    return [
        ("mid_ref", "IN", body, body, width, length, reference),
        ("mid_out", "IN", body, body, width, length, output),
        ("IN", "VCASC", "mid_ref", body, cascode_width, cascode_length, reference),
        ("OUT", "VCASC", "mid_out", body, cascode_width, cascode_length, output),
        (body, body, body, body, width, length, 2 * cell["dummies"]),
        (body, body, body, body, cascode_width, cascode_length, 2 * cell["dummies"]),
    ]


def switch_array(cell):
    body = BODY[cell["device"]]
    width, length = cell["width"], cell["length"]
    groups = []
    for index in range(cell["count"]):
        source = "S" if cell["shared_source"] else f"S{index}"
        groups.append((f"D{index}", f"G{index}", source, body, width, length, 1))
    groups.append((body, body, body, body, width, length, 2 * cell["dummies"]))
    return groups


def logic_dummies(cell):
    """One dummy at each end of each row, on islands of their own, shorted to the body of its row."""
    length = cell["length"]
    return [("VSS", "VSS", "VSS", "VSS", "nfet", cell["nfet_width"], length, 2),
            ("VDD", "VDD", "VDD", "VDD", "pfet", cell["pfet_width"], length, 2)]


def inverter(cell):
    nfet, pfet, length = cell["nfet_width"], cell["pfet_width"], cell["length"]
    return [("Y", "A", "VSS", "VSS", "nfet", nfet, length, 1),
            ("Y", "A", "VDD", "VDD", "pfet", pfet, length, 1),
            *logic_dummies(cell)]


# the A device of a series stack sits at Y, the B device at the supply
def nand2(cell):
    nfet, pfet, length = cell["nfet_width"], cell["pfet_width"], cell["length"]
    return [("Y", "A", "stack", "VSS", "nfet", nfet, length, 1),
            ("stack", "B", "VSS", "VSS", "nfet", nfet, length, 1),
            ("Y", "A", "VDD", "VDD", "pfet", pfet, length, 1),
            ("Y", "B", "VDD", "VDD", "pfet", pfet, length, 1),
            *logic_dummies(cell)]


def nor2(cell):
    nfet, pfet, length = cell["nfet_width"], cell["pfet_width"], cell["length"]
    return [("Y", "A", "VSS", "VSS", "nfet", nfet, length, 1),
            ("Y", "B", "VSS", "VSS", "nfet", nfet, length, 1),
            ("Y", "A", "stack", "VDD", "pfet", pfet, length, 1),
            ("stack", "B", "VDD", "VDD", "pfet", pfet, length, 1),
            *logic_dummies(cell)]


def mim_capacitor(cell):
    return [capacitor_line(1, "TOP", "BOTTOM", cell["width"], cell["length"], 1)]


TOPOLOGIES = {
    "mos_row": mos_row,
    "differential_pair": differential_pair,
    "simple_mirror": simple_mirror,
    "cascode_mirror": cascode_mirror,
    "switch_array": switch_array,
}

# cells of both MOS devices, each group naming its own
LOGIC = {"inverter": inverter, "nand2": nand2, "nor2": nor2}

# cells of one kit device other than a MOS group, written line by line
DEVICES = {"mim_capacitor": mim_capacitor}


def load(path=SIZES):
    """The cell table of a sizes file."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise SizesError(f"cannot read sizes file {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"sizes file {path} is not valid TOML: {error}") from None
    if not isinstance(table.get("cell"), dict) or not table["cell"]:
        raise SizesError(f"sizes file {path} has no [cell.NAME] tables")
    return table["cell"]


def subcircuit(name, cell, source=SIZES):
    """The .subckt text of one cell."""
    try:
        ports = cell["ports"]
        if cell["primitive"] in DEVICES:
            devices = DEVICES[cell["primitive"]](cell)
        elif cell["primitive"] in LOGIC:
            devices = [device_line(index, *group) for index, group in enumerate(LOGIC[cell["primitive"]](cell), 1)]
        else:
            groups = TOPOLOGIES[cell["primitive"]](cell)
            device = cell["device"]
            devices = [device_line(index, *group[:4], device, *group[4:]) for index, group in enumerate(groups, 1)]
    except KeyError as error:
        raise SizesError(f"sizes file {source}: cell {name} lacks or misnames {error.args[0]!r}") from None
    lines = [f"* generated by {COMMAND} from {Path(source).name}", f".subckt {name} {' '.join(ports)}",
             *devices, f".ends {name}"]
    return "\n".join(lines) + "\n"


def write(sizes=SIZES, folder=BUILT):
    """Write NAME.spice for every cell of the sizes file into a folder."""
    table = load(sizes)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, cell in table.items():
        path = folder / f"{name}.spice"
        path.write_text(subcircuit(name, cell, sizes))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sizes", nargs="?", type=Path, default=SIZES)
    parser.add_argument("folder", nargs="?", type=Path, default=BUILT)
    args = parser.parse_args(argv)
    for path in write(args.sizes, args.folder):
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
