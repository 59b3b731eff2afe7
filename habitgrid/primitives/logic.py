"""Logic cells: an nfet row in a p-tap ring under a pfet row in an n-well with its n-tap ring, joined on met2."""

from habitgrid.tech import grids, rules
from habitgrid.tech.draw import Shapes, design
from habitgrid.tech.mos import check_length, check_width
from habitgrid.primitives import rings
from habitgrid.primitives.cell import Island, _row, _shift, dummy_island

# column nets of each row from left to right, finger k lying between columns k and k + 1, so A is always beside Y
ROWS = {
    "inverter": {"nfet": ["Y", "VSS"], "pfet": ["Y", "VDD"]},
    "nand2": {"nfet": ["Y", "stack", "VSS"], "pfet": ["Y", "VDD", "Y"]},
    "nor2": {"nfet": ["Y", "VSS", "Y"], "pfet": ["Y", "stack", "VDD"]},
}
INPUTS = {"inverter": ["A"], "nand2": ["A", "B"], "nor2": ["A", "B"]}
BODY = {"nfet": "VSS", "pfet": "VDD"}

# links stand 0.43 um apart between a gate pad and the next column, so they are only as wide as a via1 needs
LINK_WIDTH = rules.VIA + 2 * rules.VIA1_MET_ENCLOSURE
LINK_END = rules.VIA // 2 + rules.VIA_END
RING_REACH = rules.RING_CLEARANCE + rules.RING_WIDTH
# from the p-tap ring of the nfets to the n-tap ring of the pfets
RING_GAP = rules.WELL_TO_RING + rules.NWELL_ENCLOSURE


def ports(kind):
    return ["VDD", "VSS", *INPUTS[kind], "Y"]


def islands(kind, device, width, length):
    """A row: the logic fingers on one island between a dummy island at each end.

    No row has the body rail on both end columns, so the dummies stand on islands of their own.
    The first input takes the bar toward the other row and the second the bar away from it.
    """
    gates = list(zip(INPUTS[kind], ("top", "bottom")))
    dummy = dummy_island(device, width, length, 1, BODY[device])
    return [dummy, Island(device, width, length, gates, ROWS[kind][device]), dummy]


def _half(row, body, signals):
    """One row with its met1 risers and via1 landings, the other row above it.

    A net with several columns in the row is joined by a met2 bus on a track nearer the row,
    so the via1 landings of the single-column nets above stay clear of it.
    Returns the shapes, the body stubs and the landing (columns, y) of each signal.
    """
    shapes, points = _row(row, grids.placement())
    found = {}
    for net, rect in points:
        found.setdefault(net, []).append(rect)
    inner = shapes.extent()[3] + rules.BAND_GAP + LINK_WIDTH // 2
    shared = any(len(found.get(net, [])) > 1 for net in signals)
    outer = inner + rules.BUS_PITCH if shared else inner

    landings = {}
    for net in signals:
        rects = found.get(net)
        if not rects:
            raise ValueError(f"row has no column or gate pad on {net}")
        y = inner if len(rects) > 1 else outer
        xs = []
        for x0, y0, x1, y1 in rects:
            x = (x0 + x1) // 2
            shapes.rect("met1", x0, y0, x1, y + LINK_END, net)
            shapes.rect("via", x - rules.VIA // 2, y - rules.VIA // 2, x + rules.VIA // 2, y + rules.VIA // 2)
            xs.append(x)
        if len(xs) > 1:
            shapes.rect("met2", min(xs) - LINK_END, y - LINK_WIDTH // 2, max(xs) + LINK_END, y + LINK_WIDTH // 2, net)
        landings[net] = (xs, y)
    ties = [rect for net, rect in points if net == body]
    return shapes, ties, landings


def logic_cell(name, kind, nfet_width, pfet_width, length):
    """The shapes of one logic cell, with VSS on the bottom side of the p-tap ring and VDD on the top side of the n-tap ring."""
    widths = {"nfet": check_width("nfet_width", nfet_width), "pfet": check_width("pfet_width", pfet_width)}
    length = check_length("length", length)
    signals = [*INPUTS[kind], "Y"]

    # rows, the pfet row mirrored above the nfet row
    lower, lower_ties, lower_landings = _half(islands(kind, "nfet", widths["nfet"], length), "VSS", signals)
    upper, upper_ties, upper_landings = _half(islands(kind, "pfet", widths["pfet"], length), "VDD", signals)
    upper = upper.mirrored(0)
    upper_ties = [(x0, -y1, x1, -y0) for x0, y0, x1, y1 in upper_ties]
    upper_landings = {net: (xs, -y) for net, (xs, y) in upper_landings.items()}

    # rings, the n-well ring a well spacing above the p-tap ring
    lx0, ly0, lx1, ly1 = lower.extent()
    ux0, uy0, ux1, uy1 = upper.extent()
    left, right = min(lx0, ux0) - RING_REACH, max(lx1, ux1) + RING_REACH
    lower_ring = (left, ly0 - RING_REACH, right, ly1 + RING_REACH)
    dy = lower_ring[3] + RING_GAP + RING_REACH - uy0
    upper, upper_ties = _shift(upper, [(None, rect) for rect in upper_ties], 0, dy)
    upper_ties = [rect for _, rect in upper_ties]
    upper_landings = {net: (xs, y + dy) for net, (xs, y) in upper_landings.items()}
    upper_ring = (left, uy0 + dy - RING_REACH, right, uy1 + dy + RING_REACH)

    shapes = Shapes()
    shapes.extend(lower)
    shapes.extend(upper)
    shapes.extend(rings.ring(lower_ring, "ptap", "VSS"))
    shapes.extend(rings.ring(upper_ring, "ntap", "VDD"))
    shapes.rect("nwell", *rings.grow(upper_ring, rules.NWELL_ENCLOSURE))

    # body stubs onto the far side of each ring
    for x0, y0, x1, y1 in lower_ties:
        shapes.rect("met1", x0, lower_ring[1] + rules.RING_WIDTH // 2, x1, y1, "VSS")
    for x0, y0, x1, y1 in upper_ties:
        shapes.rect("met1", x0, y0, x1, upper_ring[3] - rules.RING_WIDTH // 2, "VDD")

    # met2 links over the ring straps, from a landing of the nfet row to one of the pfet row in the same column
    links = []
    for net in signals:
        (low_xs, low_y), (up_xs, up_y) = lower_landings[net], upper_landings[net]
        common = sorted(set(low_xs) & set(up_xs))
        if not common:
            raise ValueError(f"{name}: {net} has no column in both rows")
        x = common[0]
        shapes.rect("met2", x - LINK_WIDTH // 2, low_y - LINK_END, x + LINK_WIDTH // 2, up_y + LINK_END, net)
        links.append((x, net))

    # pins of neighbouring links alternate between two heights, so each can take a met3 landing
    middle = lower_ring[3] + RING_GAP // 2 // rules.GRID * rules.GRID
    for index, (x, net) in enumerate(sorted(links)):
        y = middle + (rules.PIN_STAGGER // 2 if index % 2 else -rules.PIN_STAGGER // 2)
        shapes.pin(net, "met2", x - rules.BUS_WIDTH // 2, y - rules.PIN_LENGTH // 2, x + rules.BUS_WIDTH // 2, y + rules.PIN_LENGTH // 2)
    shapes.pin("VSS", "met1", lower_ring[0], lower_ring[1], lower_ring[2], lower_ring[1] + rules.RING_WIDTH)
    shapes.pin("VDD", "met1", upper_ring[0], upper_ring[3] - rules.RING_WIDTH, upper_ring[2], upper_ring[3])
    return shapes


def inverter(name, nfet_width, pfet_width, length):
    """Y is not A."""
    return design(name, logic_cell(name, "inverter", nfet_width, pfet_width, length))


def nand2(name, nfet_width, pfet_width, length):
    """Y is not (A and B), the nfets in series with the A device at Y and the pfets in parallel."""
    return design(name, logic_cell(name, "nand2", nfet_width, pfet_width, length))


def nor2(name, nfet_width, pfet_width, length):
    """Y is not (A or B), the pfets in series with the A device at Y and the nfets in parallel."""
    return design(name, logic_cell(name, "nor2", nfet_width, pfet_width, length))
