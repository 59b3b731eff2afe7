"""Guard ring check: every MOS device sits in a closed ring of its own body tap."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb

from habitgrid.netlist.primitives import SizesError, load
from habitgrid.tech.layers import gds_number

LIMIT_UM = 5.0
MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
# other kit devices, such as MIM capacitors, have no body to ring
KIT_PREFIX = "sky130_fd_pr__"
GDS_MAGIC = b"\x00\x06\x00\x02"


def check(gds_path, cell, schematic_path, library=()):
    """Faults of CELL in the GDS against its schematic, empty when it passes.

    library names further schematics whose subckts the cell's schematic may instantiate.
    """
    faults = []
    device_count = None
    try:
        device_count = _check_layout(Path(gds_path), cell, faults)
    except Exception as error:
        faults.append(f"layout check crashed: {type(error).__name__}: {error}")

    schematic_count = None
    try:
        schematic_count = schematic_mos_count(Path(schematic_path), cell, library)
    except SchematicError as error:
        faults.append(f"schematic {schematic_path}: {error}")
    except Exception as error:
        faults.append(f"schematic check crashed: {type(error).__name__}: {error}")

    if device_count is not None and schematic_count is not None and device_count != schematic_count:
        faults.append(
            f"device count {device_count} in the GDS differs from "
            f"{schematic_count} in the schematic of {cell}"
        )
    return faults


# layout

def _check_layout(gds_path, cell_name, faults):
    """Append layout faults and return the device count, or None when the file or cell is unusable."""
    try:
        with open(gds_path, "rb") as stream:
            magic = stream.read(len(GDS_MAGIC))
    except OSError as error:
        faults.append(f"GDS {gds_path}: cannot read: {error.strerror or error}")
        return None
    if magic != GDS_MAGIC:
        faults.append(f"GDS {gds_path}: not a GDS stream (no HEADER record at the start)")
        return None

    layout = kdb.Layout()
    try:
        layout.read(str(gds_path))
    except Exception as error:
        faults.append(f"GDS {gds_path}: cannot read: {error}")
        return None

    cell = layout.cell(cell_name)
    if cell is None:
        faults.append(f"GDS {gds_path}: no cell named {cell_name}")
        return None

    regions = {
        name: kdb.Region(cell.begin_shapes_rec(layout.layer(*gds_number(name)))).merged()
        for name in ("nwell", "diff", "tap", "poly", "nsdm", "psdm")
    }
    rings = BodyRings(regions)
    limit = round(LIMIT_UM / layout.dbu)

    gates = list((regions["poly"] & regions["diff"]).merged().each())
    if not gates:
        faults.append(f"cell {cell_name}: no MOS device found")
    for gate in gates:
        fault = _check_device(gate, regions, rings, limit, layout.dbu)
        if fault:
            faults.append(fault)
    return len(gates)


def _check_device(gate, regions, rings, limit, dbu):
    """Fault line of one device, or None when its ring is good."""
    center = gate.bbox().center()
    where = f"at ({center.x * dbu:.3f}, {center.y * dbu:.3f}) um"
    gate_region = kdb.Region(gate)

    # device type from the well
    wells = list(regions["nwell"].overlapping(gate_region).each())
    if not wells:
        kind, tap_name, ring_polygons = "nfet", "p-tap", rings.ptap
    elif (gate_region - regions["nwell"]).is_empty() and len(wells) == 1:
        kind, tap_name, ring_polygons = "pfet", "n-tap", rings.ntap(wells[0])
    else:
        return f"device {where}: gate crosses the nwell edge"

    diffusions = list(regions["diff"].overlapping(gate_region).each())
    if len(diffusions) != 1:
        return f"{kind} {where}: gate lies on {len(diffusions)} diffusion polygons"
    diffusion = diffusions[0]

    holes = enclosing_holes(diffusion, ring_polygons)
    if not holes:
        return f"{kind} {where}: no closed {tap_name} ring around its diffusion"
    hole, ring = min(holes, key=lambda found: found[0].area())
    gap = ring_gap(diffusion.bbox(), hole)
    if gap > limit:
        return (
            f"{kind} {where}: nearest closed {tap_name} ring is {gap * dbu:.3f} um "
            f"from its diffusion, limit {LIMIT_UM:g} um"
        )
    # a hole with another ring's hole inside it belongs to a block's ring, not to the device;
    # holes are compared by their boxes, because a ring that touches the block ring merges with it
    box = hole.bbox()
    inner = [other for other, _ in all_holes(ring_polygons) if other != hole and box.contains(other.bbox().p1)
             and box.contains(other.bbox().p2)]
    if inner:
        return (
            f"{kind} {where}: its innermost closed {tap_name} ring also encloses {len(inner)} other "
            f"{tap_name} ring(s), so the device has no ring of its own"
        )
    return None


class BodyRings:
    """Merged body tap polygons of each kind."""

    def __init__(self, regions):
        self.regions = regions
        ptap = (regions["tap"] & regions["psdm"]) - regions["nwell"]
        self.ptap = list(ptap.merged().each())
        self.ntap_all = regions["tap"] & regions["nsdm"]
        self.ntap_by_well = {}

    def ntap(self, well):
        """n-tap polygons inside one nwell polygon."""
        key = str(well)
        if key not in self.ntap_by_well:
            inside = (self.ntap_all & kdb.Region(well)).merged()
            self.ntap_by_well[key] = list(inside.each())
        return self.ntap_by_well[key]


def all_holes(ring_polygons):
    """(hole, ring) of every hole of every tap polygon."""
    return [(kdb.Polygon(list(ring.each_point_hole(index))), ring) for ring in ring_polygons for index in range(ring.holes())]


def enclosing_holes(diffusion, ring_polygons):
    """(hole, ring) of every tap hole that contains the whole diffusion."""
    diffusion_region = kdb.Region(diffusion)
    box = diffusion.bbox()
    return [(hole, ring) for hole, ring in all_holes(ring_polygons)
            if hole.bbox().contains(box.p1) and hole.bbox().contains(box.p2)
            and (diffusion_region - kdb.Region(hole)).is_empty()]


def nearest_ring_gap(diffusion, ring_polygons):
    """Least ring gap over the tap holes that contain the whole diffusion, None when no hole does."""
    gaps = [ring_gap(diffusion.bbox(), hole) for hole, _ in enclosing_holes(diffusion, ring_polygons)]
    return min(gaps) if gaps else None


def ring_gap(box, hole):
    """Smallest of the four side gaps, each from a side of the diffusion box to the farthest hole edge in that side's shadow."""
    hole_region = kdb.Region(hole)
    outer = hole.bbox()
    shadows = (
        (kdb.Box(outer.left, box.bottom, box.left, box.top), lambda b: box.left - b.left),
        (kdb.Box(box.right, box.bottom, outer.right, box.top), lambda b: b.right - box.right),
        (kdb.Box(box.left, outer.bottom, box.right, box.bottom), lambda b: box.bottom - b.bottom),
        (kdb.Box(box.left, box.top, box.right, outer.top), lambda b: b.top - box.top),
    )
    gaps = []
    for shadow, distance in shadows:
        if shadow.empty() or shadow.width() == 0 or shadow.height() == 0:
            continue
        part = hole_region & kdb.Region(shadow)
        if not part.is_empty():
            gaps.append(distance(part.bbox()))
    return min(gaps) if gaps else 0


# schematic

class SchematicError(Exception):
    """Schematic that cannot give a MOS count."""


def _read_subckts(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SchematicError(f"cannot read: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise SchematicError("not a text file") from None
    return _parse_subckts(text)


def schematic_mos_count(path, cell, library=()):
    """MOS count of the subckt CELL, m times nf per device, through subckts of its file and of the library files.

    A subckt of the cell's own file stands over one of the same name in the library.
    """
    subckts = {}
    for other in library:
        if Path(other) == Path(path):
            continue
        try:
            subckts.update(_read_subckts(other))
        except SchematicError as error:
            raise SchematicError(f"library schematic {other}: {error}") from None
    subckts.update(_read_subckts(path))
    name = cell.lower()
    if name not in subckts:
        raise SchematicError(f"no .subckt {cell}")
    return _count(name, subckts, ())


def _parse_subckts(text):
    """Element lines of each subckt, keyed by lower-case name."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]|^[;$]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SchematicError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subckts = {}
    stack = []
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise SchematicError(f"unparsed line: {line}")
            stack.append(words[1])
            subckts[words[1]] = []
        elif words[0] == ".ends":
            if not stack:
                raise SchematicError(f".ends without .subckt: {line}")
            stack.pop()
        elif stack and words[0][0] in "xm":
            subckts[stack[-1]].append(line)
    if stack:
        raise SchematicError(f".subckt {stack[-1]} has no .ends")
    return subckts


def _count(name, subckts, parents):
    """MOS count of one subckt."""
    if name in parents:
        raise SchematicError(f"subckt {name} instantiates itself")
    total = 0
    for line in subckts[name]:
        words = re.sub(r"\s*=\s*", "=", line.lower()).split()
        positional = [w for w in words if "=" not in w and w != "params:"]
        parameters = dict(w.split("=", 1) for w in words if "=" in w)
        if words[0][0] == "m":
            if len(positional) < 6:
                raise SchematicError(f"unparsed line: {line}")
            model = positional[5]
        else:
            if len(positional) < 2:
                raise SchematicError(f"unparsed line: {line}")
            model = positional[-1]

        if model in MOS_MODELS:
            unit = 1
        elif model in subckts:
            unit = _count(model, subckts, parents + (name,))
        elif model.startswith(KIT_PREFIX):
            continue
        else:
            # an instance of an unknown subckt would count as no device and pass a cell unchecked
            raise SchematicError(f"{name} instantiates {model}, which no schematic read defines")
        total += unit * _multiplier(parameters, "m", line) * _multiplier(parameters, "nf", line)
    return total


def _multiplier(parameters, key, line):
    """Whole positive m or nf of one element line, 1 when absent."""
    if key not in parameters:
        return 1
    text = parameters[key]
    try:
        value = float(text)
    except ValueError:
        raise SchematicError(f"cannot parse {key}={text} in: {line}") from None
    if not value.is_integer() or value < 1:
        raise SchematicError(f"{key}={text} is not a whole positive number in: {line}")
    return int(value)


# cell list

class CellListError(Exception):
    """The cells to check cannot be listed, or the two lists of them differ."""


def configured_cells(config_path, sizes_path):
    """(cell, GDS, schematic) of every cell of a signoff configuration, whose list must equal the sizes file's."""
    try:
        config = tomllib.loads(Path(config_path).read_text())
    except OSError as error:
        raise CellListError(f"cannot read configuration {config_path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CellListError(f"configuration {config_path} is not valid TOML: {error}") from None
    library = config.get("library", {})
    cells = library.get("cells") or []
    layout, schematic = library.get("layout"), library.get("schematic")
    if not isinstance(cells, list) or not cells:
        raise CellListError(f"configuration {config_path} lists no cell")
    if layout is None or not schematic:
        raise CellListError(f"configuration {config_path} gives no layout or schematic path for its cells")
    # read by the loader of the build, so the list holds the cells that were drawn
    try:
        sized = list(load(sizes_path))
    except SizesError as error:
        raise CellListError(str(error)) from None

    missing = [cell for cell in cells if cell not in sized]
    extra = [cell for cell in sized if cell not in cells]
    if missing or extra:
        raise CellListError(f"cells of {config_path} and {sizes_path} differ: "
                            f"{missing or 'none'} only in the configuration, {extra or 'none'} only in the sizes file")

    # a cell's own entry overrides the library's layout, and an empty one means no layout yet
    layouts = {entry.get("name"): entry["layout"] for entry in config.get("cell", []) if "layout" in entry}
    return [(cell, layouts.get(cell, layout).format(cell=cell), schematic.format(cell=cell)) for cell in cells]


def _mos_count_or_none(schematic, cell, library=()):
    """MOS count of a schematic, None where it cannot be read, so that the full check reports why."""
    try:
        return schematic_mos_count(Path(schematic), cell, library)
    except SchematicError:
        return None


# command line

def main(argv=None):
    """Command line entry, exit status 1 on any fault."""
    parser = argparse.ArgumentParser(prog="python -m habitgrid.checks.rings", description=__doc__)
    parser.add_argument("gds", nargs="?")
    parser.add_argument("--cell")
    parser.add_argument("--schematic")
    parser.add_argument("--config", help="check every cell of a signoff configuration")
    parser.add_argument("--sizes", help="sizes file whose cells the configuration must list")
    arguments = parser.parse_args(argv)

    if arguments.config:
        if arguments.gds or arguments.cell or arguments.schematic or not arguments.sizes:
            parser.error("--config takes --sizes and no GDS, --cell or --schematic")
        try:
            cells = configured_cells(arguments.config, arguments.sizes)
        except CellListError as error:
            print(error)
            return 1
    elif arguments.gds and arguments.cell and arguments.schematic:
        cells = [(arguments.cell, arguments.gds, arguments.schematic)]
    else:
        parser.error("give a GDS with --cell and --schematic, or --config with --sizes")

    # the cells of a configuration may instantiate one another
    library = [schematic for _, _, schematic in cells] if arguments.config else []
    failed = skipped = 0
    for cell, gds, schematic in cells:
        if arguments.config and not gds:
            print(f"{cell}: not applicable, no layout yet")
            skipped += 1
            continue

        # a cell of no MOS device, such as a capacitor, has no body to ring
        if arguments.config and _mos_count_or_none(schematic, cell, library) == 0:
            print(f"{cell}: not applicable, its schematic holds no MOS device")
            skipped += 1
            continue
        faults = check(gds, cell, schematic, library)
        for fault in faults:
            print(fault)
        if faults:
            failed += 1
        else:
            print(f"{cell}: every device inside its own closed body tap ring")
    if arguments.config:
        print(f"{len(cells) - skipped} cells checked, {failed} failed, {skipped} without a layout or MOS devices")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
