"""Signed-off cells placed in a block as laygo2 virtual instances, on the placement grid or abutting a neighbour."""

from dataclasses import dataclass, field

import laygo2.object.physical as physical
import numpy as np

from habitgrid.tech.draw import design, placed, turned


@dataclass
class Cell:
    """A signed-off cell placed in the block as a laygo2 virtual instance, and the block nets of its ports."""
    instance: physical.VirtualInstance
    nets: dict
    extent: tuple
    pins: dict = field(default_factory=dict)

    def moved(self, box):
        """A box of the cell's own coordinates in block coordinates."""
        return placed(self.instance, box)

    def rects(self, layer, net=None):
        """Boxes of the cell's shapes on a layer, in block coordinates, of one of its own nets where given."""
        found = []
        for element in self.instance.native_elements.values():
            if element.layer[0] == layer and (net is None or element.netname == net):
                (x0, y0), (x1, y1) = element.xy
                found.append(self.moved((int(x0), int(y0), int(x1), int(y1))))
        return found

    def bus(self, net):
        """The longest met2 rectangle of a net, its bus."""
        return max(self.rects("met2", net), key=lambda box: box[2] - box[0])

    def pin(self, net):
        """The first pin shape of one of the cell's own ports, in block coordinates."""
        if net not in self.pins:
            raise ValueError(f"{self.instance.name}: no pin {net}")
        return self.moved(self.pins[net][0])

    def centre(self, net):
        x0, y0, x1, y1 = self.pin(net)
        return (x0 + x1) // 2, (y0 + y1) // 2

    @property
    def box(self):
        return self.moved(self.extent)


def _box(item):
    (x0, y0), (x1, y1) = item.xy
    return int(x0), int(y0), int(x1), int(y1)


def virtual(name, source, nets, transform="R0"):
    """A laygo2 design as a virtual instance of its rectangles, its pins kept as plain metal, at its own origin.

    The rectangles of virtual instances inside the design are taken in at their places, so that a block
    can itself be placed in a larger one.
    """
    rects, pins = {}, {}
    for key, item in source.items():
        if isinstance(item, physical.Pin):
            pins.setdefault(item.netname, []).append(_box(item))
        elif isinstance(item, physical.Rect):
            rects[key] = item
        elif isinstance(item, physical.VirtualInstance):
            for inner, element in item.native_elements.items():
                x0, y0, x1, y1 = placed(item, _box(element))
                rects[f"{key}_{inner}"] = physical.Rect(xy=[[x0, y0], [x1, y1]], layer=element.layer, netname=element.netname)
    extent = (min(int(item.xy[0][0]) for item in rects.values()), min(int(item.xy[0][1]) for item in rects.values()),
              max(int(item.xy[1][0]) for item in rects.values()), max(int(item.xy[1][1]) for item in rects.values()))
    size = np.array([extent[2] - extent[0], extent[3] - extent[1]])
    instance = physical.VirtualInstance(xy=np.array([0, 0]), libname="habitgrid", cellname=source.name, name=name,
                                        native_elements=rects, unit_size=size, transform=transform)
    return Cell(instance, nets, extent, pins)


def put(grid, cell, left, bottom):
    """Place a cell's origin on the first placement grid point that keeps its extent at or beyond (left, bottom)."""
    pitch_x = int(grid.vgrid.range[1] - grid.vgrid.range[0])
    pitch_y = int(grid.hgrid.range[1] - grid.hgrid.range[0])
    x0, y0, _, _ = turned(cell.instance.transform, cell.extent)
    grid.place(cell.instance, [-(-(left - x0) // pitch_x), -(-(bottom - y0) // pitch_y)])
    return cell


def abut(cell, left, bottom):
    """Place a cell with the lower left corner of its extent at (left, bottom)."""
    # a cell abutting another's drawn edge may fall between placement grid points, which put would round it off
    x0, y0, _, _ = turned(cell.instance.transform, cell.extent)
    cell.instance.xy = np.array([left - x0, bottom - y0])
    return cell


def assemble(name, made, shapes):
    """The laygo2 design of a block: its cells as virtual instances and the block wiring."""
    result = design(name, shapes)
    for cell in made.values():
        result.append(cell.instance)
    return result
