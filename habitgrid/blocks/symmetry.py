"""Mirror check: a layout is its own mirror image about a vertical axis, with the nets of its two halves exchanged."""

import klayout.db as kdb

from habitgrid.tech.layers import LAYERS

# a label is compared as a small square about its point
LABEL_HALF = 1


class SymmetryError(Exception):
    """A layout that cannot be read, or a cell that is not in it."""


def design_shapes(shapes):
    """(layer, net, box) of every rectangle and pin of a Shapes collection, pins under the layer's pin purpose."""
    found = []
    for shape in shapes.elements.values():
        (x0, y0), (x1, y1) = shape.xy
        found.append((shape.layer[0], shape.netname, kdb.Box(int(x0), int(y0), int(x1), int(y1))))
    for net, pins in shapes.pins.items():
        for pin in pins:
            (x0, y0), (x1, y1) = pin.xy
            found.append((f"{pin.layer[0]}.pin", net, kdb.Box(int(x0), int(y0), int(x1), int(y1))))
    return found


def gds_shapes(path, cell_name):
    """(layer, None, polygon) of every shape of a GDS cell, flattened, and (layer, text, square) of every label."""
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise SymmetryError(f"GDS {path}: cannot read: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise SymmetryError(f"GDS {path}: no cell named {cell_name}")
    names = {number: f"{name}.{purpose}" for name, purposes in LAYERS.items() for purpose, number in purposes.items()}
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = names.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")
        for shape in cell.begin_shapes_rec(index).each():
            item = shape.shape()
            if item.is_text():
                point = shape.trans() * item.text.trans.disp.to_p()
                found.append((layer, item.text.string, kdb.Box(point.x - LABEL_HALF, point.y - LABEL_HALF,
                                                               point.x + LABEL_HALF, point.y + LABEL_HALF)))
            elif item.is_box() or item.is_polygon() or item.is_path():
                found.append((layer, None, item.polygon.transformed(shape.trans())))
    return found


def faults(shapes, exchange, windows=()):
    """Faults of a layout against its mirror image about the vertical axis through the middle of its extent.

    shapes are (layer, net, box or polygon) in database units, net being None for a shape that carries none.
    exchange maps each net of one half to its image in the other, both ways, and any other net is its own image.
    A difference inside one of the windows, boxes (x0, y0, x1, y1), is not a fault.
    """
    for net, image in exchange.items():
        if exchange.get(image) != net:
            return [f"exchange maps {net} to {image}, but {image} not back to {net}"]
    regions = {}
    for layer, net, shape in shapes:
        regions.setdefault((layer, net), kdb.Region()).insert(shape)
    if not regions:
        return ["no shapes to compare"]

    extent = kdb.Box()
    for region in regions.values():
        extent += region.bbox()
    twice_axis = extent.left + extent.right
    mirror = kdb.Trans(kdb.Trans.M90, twice_axis, 0)
    excused = kdb.Region()
    for window in windows:
        excused.insert(kdb.Box(*(int(value) for value in window)))

    found = []
    for (layer, net), region in sorted(regions.items(), key=lambda item: (item[0][0], item[0][1] or "")):
        image = regions.get((layer, exchange.get(net, net)), kdb.Region()).transformed(mirror)
        difference = ((region ^ image) - excused).merged()
        if difference.is_empty():
            continue
        where = difference.bbox()
        name = f"{layer} {net}" if net is not None else layer
        found.append(f"{name}: {difference.area() / 1e6:.6f} um2 unlike its mirror image about x = "
                     f"{twice_axis / 2000:.4f} um, within ({where.left / 1000:.3f}, {where.bottom / 1000:.3f}) to "
                     f"({where.right / 1000:.3f}, {where.top / 1000:.3f}) um")
    return found


def gds_faults(path, cell_name, exchange, windows=()):
    """Faults of a GDS cell against its mirror image, the labels exchanged as the nets, and an unreadable file as a fault."""
    try:
        shapes = gds_shapes(path, cell_name)
    except SymmetryError as error:
        return [str(error)]
    return faults(shapes, exchange, windows)
