"""LEF abstracts of drawn cells, read from their GDS with klayout.db."""

import klayout.db as kdb

from habitgrid.ports import pin
from habitgrid.tech import rules
from habitgrid.tech.layers import gds_number

METALS = {"li1": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}
SPACE = {"li1": rules.LI_SPACE, "met1": rules.MET1_SPACE, "met2": rules.MET2_SPACE, "met3": rules.MET3_SPACE,
         "met4": rules.MET4_SPACE}

# a via stack lands in a square of via2 or via3 with its met3 or met4 enclosure, and its pads may
# overhang the pin below by a margin
ACCESS = 330
MARGIN = 100


def _um(value):
    return f"{value / 1000:.3f}"


def _rect(box):
    return f"RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;"


def _polygons(region):
    """Rectangles covering a region exactly."""
    boxes = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(kdb.Polygon.TD_simple):
            if not part.is_box():
                raise ValueError(f"non-rectangular metal at {part.bbox()}")
            boxes.append(part.bbox())
    return boxes


def access_windows(pins, drawn, used):
    """On each used metal, the columns over the pins below it that are clear of drawn metal on every layer
    between, each wide enough for a via stack."""
    windows = {metal: kdb.Region() for metal in used}
    for shapes in pins.values():
        for metal, region in shapes.items():
            column = region.sized(MARGIN)
            for upper in used[used.index(metal) + 1:] if metal in used else []:
                column = (column - drawn[upper].sized(SPACE[upper])).sized(-ACCESS // 2).sized(ACCESS // 2)
                if column.is_empty():
                    break
                windows[upper] += column
    return windows


def abstract(gds_path, cell_name, ports, kind):
    """The LEF text of one cell: size, a PIN per port on its labelled pin shapes, and OBS over each metal it uses.

    The directions come from the port table of the cell's kind.
    """
    directions = {port: pin(kind, port) for port in ports}
    layout = kdb.Layout()
    layout.read(str(gds_path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{gds_path} has no cell {cell_name}")
    cell.flatten(True)
    origin = cell.bbox()
    lines = [f"MACRO {cell_name}", "  CLASS BLOCK ;", f"  FOREIGN {cell_name} ;", "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {_um(origin.width())} BY {_um(origin.height())} ;"]
    shift = kdb.Trans(-origin.left, -origin.bottom)
    pins = {}
    for metal in METALS:
        labels = cell.shapes(layout.layer(*gds_number(metal, "label")))
        shapes = kdb.Region(cell.shapes(layout.layer(*gds_number(metal, "pin")))).transformed(shift)
        for text in labels.each():
            if not text.is_text():
                continue
            name = text.text.string
            point = kdb.Region(kdb.Box(text.text.x - 1, text.text.y - 1, text.text.x + 1, text.text.y + 1)).transformed(shift)
            under = shapes.interacting(point)
            if under.is_empty():
                raise ValueError(f"{cell_name}: label {name} on {metal} has no pin shape under it")
            pins.setdefault(name, {}).setdefault(metal, kdb.Region())
            pins[name][metal] += under
    missing = [port for port in ports if port not in pins]
    if missing:
        raise ValueError(f"{cell_name}: ports without a labelled pin shape: {missing}")
    for name in ports:
        direction, use = directions[name]
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, region in pins[name].items():
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        {_rect(box)}" for box in _polygons(region)]
        lines += ["    END", f"  END {name}"]
    # every metal that the cell uses is blocked over the whole cell but for its pins and a column over
    # each pin that is clear of drawn metal, so that a router reaches a pin only on its own shape or by
    # a via stack straight down onto it
    lines.append("  OBS")
    whole = kdb.Region(kdb.Box(0, 0, origin.width(), origin.height()))
    drawn = {metal: kdb.Region(cell.shapes(layout.layer(*gds_number(metal)))).transformed(shift) for metal in METALS}
    used = [metal for metal in METALS if not drawn[metal].is_empty()]
    windows = access_windows(pins, drawn, used)
    for metal in used:
        covered = sum((pins[name].get(metal, kdb.Region()) for name in ports), kdb.Region())
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      {_rect(box)}" for box in _polygons(whole - covered - windows[metal])]
    lines += ["  END", f"END {cell_name}"]
    return "\n".join(["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', *lines, "END LIBRARY", ""])
