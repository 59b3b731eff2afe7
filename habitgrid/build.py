"""Layouts and abstracts of every primitive cell from sizes/primitives.toml."""

import argparse
import sys
from pathlib import Path

from habitgrid.abstract import abstract
from habitgrid.netlist.primitives import SizesError, load
from habitgrid.ports import PortError
from habitgrid.primitives.library import KINDS
from habitgrid.tech.draw import write_gds
from habitgrid.tech.mos import ParameterError

PARAMETERS = {
    "mos_row": ["device", "finger_width", "length", "fingers", "dummies"],
    "differential_pair": ["device", "finger_width", "length", "fingers", "arrangement", "dummies"],
    "simple_mirror": ["device", "unit_width", "length", "ratio", "dummies"],
    "cascode_mirror": ["device", "unit_width", "length", "cascode_width", "cascode_length", "ratio", "dummies"],
    "switch_array": ["device", "width", "length", "count", "shared_source", "dummies"],
    "mim_capacitor": ["width", "length"],
    "inverter": ["nfet_width", "pfet_width", "length"],
    "nand2": ["nfet_width", "pfet_width", "length"],
    "nor2": ["nfet_width", "pfet_width", "length"],
}


def read_sizes(path):
    """The cell tables of a sizes file."""
    try:
        return load(path)
    except SizesError as error:
        raise SystemExit(str(error)) from None


def layout(name, spec):
    """The laygo2 design of one cell from its table."""
    kind = spec.get("primitive")
    if kind not in KINDS:
        raise SystemExit(f"{name}: primitive {kind!r} is not one of {sorted(KINDS)}")
    missing = [key for key in PARAMETERS[kind] if key not in spec]
    if missing:
        raise SystemExit(f"{name}: missing {missing}")
    return KINDS[kind](name, **{key: spec[key] for key in PARAMETERS[kind]})


def write_views(design, name, ports, kind, gds_folder, lef_folder):
    """The GDS and the LEF abstract of one cell, written into their folders."""
    Path(gds_folder).mkdir(parents=True, exist_ok=True)
    Path(lef_folder).mkdir(parents=True, exist_ok=True)
    gds = write_gds(design, Path(gds_folder) / f"{name}.gds")
    try:
        text = abstract(gds, name, ports, kind)
    except PortError as error:
        raise SystemExit(f"{name}: {error}") from None
    Path(lef_folder, f"{name}.lef").write_text(text)
    return gds


def block_command(description, name, ports, make, needs, argv=None):
    """Command line of a block generator: the block's layout and abstract from the tables that it needs."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--sizes", default="sizes/integrating_sampler.toml")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="build/lef")
    args = parser.parse_args(argv)
    cells = read_sizes(args.sizes)
    for needed in needs:
        if needed not in cells:
            raise SystemExit(f"{args.sizes}: no [cell.{needed}] table")
    if cells[name].get("ports") != ports:
        raise SystemExit(f"{args.sizes}: ports of {name} are {cells[name].get('ports')}, and the layout draws {ports}")
    try:
        design = make(cells)
    except ParameterError as error:
        raise SystemExit(f"{name}: {error}") from None
    gds = write_views(design, name, ports, name, args.gds, args.lef)
    print(f"{name}: {gds}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", default="sizes/primitives.toml")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    cells = read_sizes(args.sizes)
    chosen = args.cells or list(cells)
    for name in chosen:
        if name not in cells:
            raise SystemExit(f"{name}: not in {args.sizes}")
        try:
            design = layout(name, cells[name])
        except ParameterError as error:
            raise SystemExit(f"{name}: {error}") from None
        gds = write_views(design, name, cells[name]["ports"], cells[name]["primitive"], args.gds, args.lef)
        print(f"{name}: {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
