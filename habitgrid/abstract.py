"""LEF abstracts of drawn cells, read from their GDS with klayout.db."""

import klayout.db as kdb

from habitgrid.ports import pin
from habitgrid.tech.layers import gds_number

METALS = {"li1": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}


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
    # every metal that the cell uses is blocked over the whole cell but for its pins, so that a router
    # reaches a pin only on its own shape
    lines.append("  OBS")
    whole = kdb.Region(kdb.Box(0, 0, origin.width(), origin.height()))
    for metal in METALS:
        drawn = kdb.Region(cell.shapes(layout.layer(*gds_number(metal)))).transformed(shift)
        if drawn.is_empty():
            continue
        covered = sum((pins[name].get(metal, kdb.Region()) for name in ports), kdb.Region())
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      {_rect(box)}" for box in _polygons(whole - covered)]
    lines += ["  END", f"END {cell_name}"]
    return "\n".join(["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', *lines, "END LIBRARY", ""])
