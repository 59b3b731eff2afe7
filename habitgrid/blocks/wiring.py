"""Block wiring over signed-off cells: met3 and met4 paths, and the via stacks that land them on a cell's metal."""

from habitgrid.tech import rules

# met3 and met4 wires, and the square pads where they change layer
WIRE = rules.MET3_WIDTH
PAD = rules.LANDING


def square(shapes, layer, point, size, net=None):
    x, y, half = *point, size // 2
    shapes.rect(layer, x - half, y - half, x + half, y + half, net)


def landing(shapes, point, net):
    """A via2 and a met3 pad on a met2 pin."""
    square(shapes, "via2", point, rules.VIA2)
    square(shapes, "met3", point, PAD, net)


def riser(shapes, point, net):
    """A via3 between met3 and met4 pads."""
    square(shapes, "met3", point, PAD, net)
    square(shapes, "via3", point, rules.VIA3)
    square(shapes, "met4", point, PAD, net)


def strap_landing(shapes, point, net):
    """A via1, a met2 pad, a via2 and a met3 pad on a met1 strap."""
    square(shapes, "via", point, rules.VIA)
    square(shapes, "met2", point, rules.VIA2 + 2 * rules.VIA2_MET2_END, net)
    landing(shapes, point, net)


def jumper(shapes, points, net):
    """A met2 path between two via1 landings on met1."""
    for point in (points[0], points[-1]):
        square(shapes, "via", point, rules.VIA)
        square(shapes, "met1", point, rules.VIA + 2 * rules.VIA_END, net)
        square(shapes, "met2", point, rules.VIA + 2 * rules.VIA_END, net)
    wire(shapes, "met2", points, net, rules.STUB_WIDTH)


def wire(shapes, layer, points, net, width=WIRE):
    """A path of straight segments through the points."""
    half = width // 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"{net}: segment from ({x0}, {y0}) to ({x1}, {y1}) is not straight")
        shapes.rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half, net)


def check_ports(name, ports, shapes):
    """Fail unless every port of a block has a pin shape."""
    missing = [net for net in ports if net not in shapes.pins]
    if missing:
        raise ValueError(f"{name}: ports {missing} have no shape")
