"""Rows of MOS islands, met2 buses and guard rings assembled into one cell."""

from dataclasses import dataclass, field

from habitgrid.tech import grids, rules
from habitgrid.tech.draw import Shapes, design
from habitgrid.tech.mos import TEMPLATES
from habitgrid.primitives import rings


@dataclass
class Island:
    device: str
    width: int
    length: int
    gates: list
    columns: list
    ties: tuple = ()
    swap_pads: bool = False


@dataclass
class Plan:
    """What a primitive asks of the cell builder."""
    name: str
    device: str
    rows: list
    ports: list
    tracks: list = field(default_factory=list)
    body_to_ring: bool = False
    equal_buses: bool = False


def dummy_island(device, width, length, count, body):
    return Island(device, width, length, [(body, "top")] * count, [body] * (count + 1), tuple(range(count)))


def _row(islands, placement):
    """Islands placed left to right on the placement grid; shapes and connection points."""
    shapes, points, x = Shapes(), [], 0
    for index, spec in enumerate(islands):
        params = {"device": spec.device, "width": spec.width, "length": spec.length,
                  "gates": spec.gates, "columns": spec.columns, "ties": spec.ties, "swap_pads": spec.swap_pads}
        instance = TEMPLATES[spec.device].generate(name=f"island{index}", params=params)
        placement.place(instance, [0, 0])
        left = grids.place_x(placement, x + (rules.ISLAND_GAP // 2 if index else 0))
        for element in instance.native_elements.values():
            (x0, y0), (x1, y1) = element.xy
            shapes.rect(element.layer[0], x0 + left, y0, x1 + left, y1, element.netname)
        for net, rect in instance.params["points"]:
            (x0, y0), (x1, y1) = rect.xy
            points.append((net, (x0 + left, y0, x1 + left, y1)))
        right = left + max(element.xy[1][0] for element in instance.native_elements.values())
        x = right + rules.ISLAND_GAP // 2
    return shapes, points


def _shift(shapes, points, dx, dy):
    moved = Shapes()
    for element in shapes.elements.values():
        (x0, y0), (x1, y1) = element.xy
        moved.rect(element.layer[0], x0 + dx, y0 + dy, x1 + dx, y1 + dy, element.netname)
    return moved, [(net, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)) for net, (x0, y0, x1, y1) in points]


def _flip(shapes, points):
    """Mirror a row upside down about y = 0."""
    flipped = shapes.mirrored(0)
    return flipped, [(net, (x0, -y1, x1, -y0)) for net, (x0, y0, x1, y1) in points]


def _track_order(preferred, lower, upper):
    """Nets of the lower row only at the bottom of the band, shared ones next, the upper row's at the top."""
    every = list(dict.fromkeys(preferred + lower + upper))
    rank = {net: (net in upper) + (net not in lower) for net in every}
    return sorted(every, key=lambda net: rank[net])


def _riser(rect, y):
    x0, y0, x1, y1 = rect
    return x0, min(y0, y - rules.BUS_WIDTH // 2 - rules.VIA_END), x1, max(y1, y + rules.BUS_WIDTH // 2 + rules.VIA_END)


def _clear_offset(lower_points, upper_points, centres, centre):
    """Shift of the upper row on the placement grid, nearest centre, that keeps its met1 risers clear of the lower row's.

    Risers of one net may meet only where they stand in the same column, so that they merge into one.
    """
    lower = [(net, _riser(rect, centres[net])) for net, rect in lower_points]
    upper = [(net, _riser(rect, centres[net])) for net, rect in upper_points]
    pitch = grids.CONTACTED_POLY_PITCH
    centre = round(centre / pitch) * pitch
    for step in range(0, 200):
        for dx in (centre + step * pitch, centre - step * pitch):
            if all((net == other and (x0 + dx, x1 + dx) == (a0, a1)) or x1 + dx + rules.MET1_SPACE <= a0 or a1 + rules.MET1_SPACE <= x0 + dx
                   or y1 + rules.MET1_SPACE <= b0 or b1 + rules.MET1_SPACE <= y0
                   for net, (x0, y0, x1, y1) in upper for other, (a0, b0, a1, b1) in lower):
                return dx
    raise ValueError("no offset of the upper row keeps the met1 risers apart")


def build(plan):
    """Shapes of the whole cell: rows, buses, rings and pins."""
    placement = grids.placement()
    routing = grids.routing()
    body = "VDD" if plan.device == "pfet" else "VSS"

    # rows and bus band
    lower, lower_points = _row(plan.rows[0], placement)
    top = lower.extent()[3]
    upper, upper_points = None, []
    if len(plan.rows) > 1:
        upper, upper_points = _row(plan.rows[1], placement)
    nets = _track_order(plan.tracks, [net for net, _ in lower_points], [net for net, _ in upper_points])
    if plan.body_to_ring:
        nets = [net for net in nets if net != body]

    band_bottom = top + rules.BAND_GAP
    centres = {net: grids.track_y(routing, index, band_bottom + rules.BUS_WIDTH // 2) for index, net in enumerate(nets)}
    band_top = band_bottom + len(nets) * rules.BUS_PITCH

    def banded(row_points):
        return [(net, rect) for net, rect in row_points if net in centres]

    # upper row, mirrored above the band
    shapes = Shapes()
    shapes.extend(lower)
    ring_ties = [(net, rect, "down") for net, rect in lower_points if net not in centres]
    points = banded(lower_points)
    if upper is not None:
        flipped, flipped_points = _flip(upper, upper_points)
        dy = band_top + rules.BAND_GAP - flipped.extent()[1]
        centre = (lower.extent()[2] - flipped.extent()[2]) // 2
        raised = [(net, (x0, y0 + dy, x1, y1 + dy)) for net, (x0, y0, x1, y1) in flipped_points]
        dx = _clear_offset(banded(lower_points), banded(raised), centres, centre)
        moved, moved_points = _shift(flipped, flipped_points, dx, dy)
        shapes.extend(moved)
        points += banded(moved_points)
        ring_ties += [(net, rect, "up") for net, rect in moved_points if net not in centres]

    # risers and vias
    spans = {}
    for net, (x0, y0, x1, y1) in points:
        y = centres[net]
        shapes.rect("met1", *_riser((x0, y0, x1, y1), y), net)
        xc = (x0 + x1) // 2
        shapes.rect("via", xc - rules.VIA // 2, y - rules.VIA // 2, xc + rules.VIA // 2, y + rules.VIA // 2)
        spans.setdefault(net, []).append(xc)

    # guard rings
    content = shapes.extent()
    ring_shapes, edges = rings.surround(content, plan.device)
    shapes.extend(ring_shapes)
    left_edge = edges["outer"][0]

    # body stubs straight onto the body ring, so no body bus runs beside a signal bus
    ring_bottom, ring_top = edges["body"][1] + rules.RING_WIDTH // 2, edges["body"][3] - rules.RING_WIDTH // 2
    for net, (x0, y0, x1, y1), direction in ring_ties:
        shapes.rect("met1", x0, ring_bottom if direction == "down" else y0, x1, y1 if direction == "down" else ring_top, net)

    # buses, the body tie and port pins
    for index, net in enumerate(nets):
        y = centres[net]
        xs = spans.get(net, [])
        if plan.equal_buses:
            # every bus runs to the same end, so matched nets see the same met2 length
            xs = xs and [*xs, max(x for net_xs in spans.values() for x in net_xs)]
        x0 = min(xs) - rules.BUS_END if xs else content[0]
        x1 = max(xs) + rules.BUS_END if xs else content[2]
        if net == body:
            ring_x = edges["body"][0] + rules.RING_WIDTH // 2
            x0 = ring_x - rules.VIA // 2 - rules.VIA_END - 10
            shapes.rect("via", ring_x - rules.VIA // 2, y - rules.VIA // 2, ring_x + rules.VIA // 2, y + rules.VIA // 2)
        elif net in plan.ports:
            # pins of neighbouring tracks alternate between two columns, so each can take a met3 landing
            x0 = left_edge - rules.PIN_REACH - (index % 2) * rules.PIN_STAGGER
            shapes.pin(net, "met2", x0, y - rules.BUS_WIDTH // 2, x0 + rules.PIN_LENGTH, y + rules.BUS_WIDTH // 2)
        shapes.rect("met2", x0, y - rules.BUS_WIDTH // 2, x1, y + rules.BUS_WIDTH // 2, net)

    for net, rect in edges["pins"].items():
        shapes.pin(net, "met1", *rect)
    missing = [net for net in plan.ports if net not in shapes.pins]
    if missing:
        raise ValueError(f"{plan.name}: ports {missing} have no shape")
    return shapes


def make(plan):
    """The laygo2 design of a plan."""
    return design(plan.name, build(plan))
