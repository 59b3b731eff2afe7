"""Shape collection on laygo2 objects, and GDS output through klayout.db."""

import math

import klayout.db as kdb
import laygo2.object.database as database
import laygo2.object.physical as physical

from habitgrid.tech import rules
from habitgrid.tech.layers import gds_number

DBU_UM = 0.001

# x and y signs of the transforms that a virtual instance may take
SIGNS = {"R0": (1, 1), "MX": (1, -1), "MY": (-1, 1), "R180": (-1, -1)}


def snap(value):
    """Nearest multiple of the 5 nm grid."""
    return int(math.floor(value / rules.GRID + 0.5)) * rules.GRID


def box(x0, y0, x1, y1):
    """A laygo2 box [[left, bottom], [right, top]] from any two corners."""
    return [[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]


class Shapes:
    """Rectangles and pins gathered for a template or a design."""

    def __init__(self):
        self.elements = {}
        self.pins = {}

    def rect(self, layer, x0, y0, x1, y1, net=None):
        shape = physical.Rect(xy=box(x0, y0, x1, y1), layer=[layer, "drawing"], netname=net)
        self.elements[f"{layer}_{len(self.elements)}"] = shape
        return shape

    def pin(self, net, layer, x0, y0, x1, y1):
        self.rect(layer, x0, y0, x1, y1, net)
        self.pins.setdefault(net, []).append(physical.Pin(xy=box(x0, y0, x1, y1), layer=[layer, "pin"], netname=net))

    def cuts(self, layer, size, x0, y0, x1, y1, space):
        """An array of square cuts centred in a box, as many as fit."""
        count_x = max(1, (x1 - x0 + space) // (size + space))
        count_y = max(1, (y1 - y0 + space) // (size + space))
        start_x = snap((x0 + x1 - count_x * size - (count_x - 1) * space) / 2)
        start_y = snap((y0 + y1 - count_y * size - (count_y - 1) * space) / 2)
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * (size + space)
                y = start_y + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    def extend(self, other):
        for shape in other.elements.values():
            self.elements[f"{shape.layer[0]}_{len(self.elements)}"] = shape
        for net, pins in other.pins.items():
            self.pins.setdefault(net, []).extend(pins)

    def mirrored(self, axis):
        """A copy mirrored about the horizontal line y = axis."""
        copy = Shapes()
        for shape in self.elements.values():
            (x0, y0), (x1, y1) = shape.xy
            copy.rect(shape.layer[0], x0, 2 * axis - y0, x1, 2 * axis - y1, shape.netname)
        for net, pins in self.pins.items():
            for pin in pins:
                (x0, y0), (x1, y1) = pin.xy
                copy.pins.setdefault(net, []).append(physical.Pin(xy=box(x0, 2 * axis - y0, x1, 2 * axis - y1), layer=pin.layer, netname=net))
        return copy

    def extent(self, layers=None):
        """Bounding box of the shapes on the given layers."""
        boxes = [shape.xy for shape in self.elements.values() if layers is None or shape.layer[0] in layers]
        if not boxes:
            raise ValueError(f"no shape on {layers}")
        return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes), max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def turned(transform, box):
    """A box (x0, y0, x1, y1) turned about the origin by a laygo2 transform."""
    if transform not in SIGNS:
        raise ValueError(f"transform {transform} is not one of {sorted(SIGNS)}")
    sign_x, sign_y = SIGNS[transform]
    x0, x1 = sorted((sign_x * int(box[0]), sign_x * int(box[2])))
    y0, y1 = sorted((sign_y * int(box[1]), sign_y * int(box[3])))
    return x0, y0, x1, y1


def placed(instance, box):
    """A box of a virtual instance's own coordinates in the coordinates of the design that holds it.

    laygo2's get_element_position has no R180, so the transform is applied here instead.
    """
    x, y = (int(value) for value in instance.xy)
    x0, y0, x1, y1 = turned(instance.transform, box)
    return x + x0, y + y0, x + x1, y + y1


def design(name, shapes):
    """A laygo2 design holding the shapes and pins."""
    result = database.Design(name=name, libname="habitgrid")
    for shape in shapes.elements.values():
        result.append(shape)
    for pins in shapes.pins.values():
        for pin in pins:
            result.append(pin)
    return result


def _flatten(objects):
    """(box, layer, net, is_pin) of every rect and pin of a design, with virtual instances opened."""
    for item in objects:
        if isinstance(item, physical.VirtualInstance):
            for element in item.native_elements.values():
                if isinstance(element, (physical.Rect, physical.Pin)):
                    (x0, y0), (x1, y1) = element.bbox
                    yield placed(item, (x0, y0, x1, y1)), element.layer, element.netname, isinstance(element, physical.Pin)
        elif isinstance(item, (physical.Rect, physical.Pin)):
            (x0, y0), (x1, y1) = item.xy
            yield (int(x0), int(y0), int(x1), int(y1)), item.layer, item.netname, isinstance(item, physical.Pin)


def write_gds(dsn, path):
    """Write a laygo2 design as one flat GDS cell with its lower left corner at the origin, pins with their labels."""
    layout = kdb.Layout()
    layout.dbu = DBU_UM
    top = layout.create_cell(dsn.name)
    for (x0, y0, x1, y1), (layer_name, purpose), net, is_pin in _flatten(value for _, value in dsn.items()):
        number = layout.layer(*gds_number(layer_name, purpose))
        top.shapes(number).insert(kdb.Box(x0, y0, x1, y1))
        if is_pin:
            label = layout.layer(*gds_number(layer_name, "label"))
            top.shapes(label).insert(kdb.Text(net, kdb.Trans((x0 + x1) // 2, (y0 + y1) // 2)))
    corner = top.bbox().p1
    top.transform(kdb.Trans(-corner.x, -corner.y))
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path
