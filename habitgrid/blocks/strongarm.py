"""The StrongARM latch core, drawn as its left half, the mirror image of that half and the crossovers at the axis."""

import sys
from dataclasses import dataclass

import laygo2.object.physical as physical

from habitgrid.build import block_command
from habitgrid.primitives import rings
from habitgrid.primitives.cell import Island, _riser, dummy_island
from habitgrid.tech import grids, rules
from habitgrid.tech.draw import Shapes, box, design
from habitgrid.tech.mos import TEMPLATES, ParameterError, check_count, check_length, check_width, diff_length

NAME = "strongarm"
PORTS = ["VDD", "VSS", "INP", "INN", "CLK", "OUTP", "OUTN"]

# nets of the left half and their images in the right half, every other net being its own image
EXCHANGE = {"INP": "INN", "INN": "INP", "P": "Q", "Q": "P", "OUTN": "OUTP", "OUTP": "OUTN"}

# the input pair is a cross-quad of one finger a half in each row, every other device one finger
FINGERS = {"input": 2, "cross_nfet": 1, "cross_pfet": 1, "precharge": 1, "tail": 1}

# dummy fingers at each outer end of each input pair row
DUMMIES = 1

# track pairs of the nfet band, the left net of the lower track first, each pair changing sides at the axis
TWISTS = [("INP", "INN"), ("P", "Q"), ("OUTN", "OUTP")]

# nets of the left half's own devices, whose pins are on the left edge
LEFT = [twist[0] for twist in TWISTS]

# tracks of the pfet band, left nets from the bottom
PFET_TRACKS = ["CLK", "OUTN", "OUTP", "P"]

# the buses of the halves stop this far from the axis, where the lower net jogs on the axis
# and the upper net drops to li1 at landings this far either side
CROSSOVER = 800
LANDING_X = 500
LANDING_HEIGHT = rules.VIA + 2 * rules.VIA_END

# half width of the core of a crossover, the only part of the cell that is not the mirror image of the other half
CORE = LANDING_X - rules.MCON // 2 - rules.LI_END

# gap from the far side of the upper input row to the tail device's diffusion, for the implant spacing
TAIL_GAP = 650


@dataclass
class Device:
    width: int
    length: int


def devices(cell):
    """Width and length in nm of each device group of the sizes table, refused where the floorplan cannot draw it."""
    found = {}
    for key, fingers in FINGERS.items():
        try:
            width, length, count = cell[f"{key}_width"], cell[f"{key}_length"], cell[f"{key}_fingers"]
        except KeyError as error:
            raise ParameterError(f"the sizes give no {error.args[0]}") from None
        check_count(f"{key}_fingers", count)
        if count != fingers:
            raise ParameterError(f"{key}_fingers = {count}, and the floorplan draws {fingers}")
        found[key] = Device(check_width(f"{key}_width", width), check_length(f"{key}_length", length))
    # the tail straddles the axis, so its diffusion edges must fall on the grid either side
    if found["tail"].width % (2 * rules.GRID):
        raise ParameterError(f"tail_width = {found['tail'].width / 1000:g} um is not a whole number of "
                             f"{2 * rules.GRID} nm steps, and the tail is centred on the axis")
    return found


def dummy_count():
    """Dummy fingers of the cell, every terminal on VSS, for the schematic writer."""
    return 2 * 2 * DUMMIES


def exchanged(net):
    return EXCHANGE.get(net, net)


def mirrored(shapes):
    """The mirror image about the axis x = 0, each net renamed to its image."""
    copy = Shapes()
    for shape in shapes.elements.values():
        (x0, y0), (x1, y1) = shape.xy
        copy.rect(shape.layer[0], -x1, y0, -x0, y1, exchanged(shape.netname))
    for net, pins in shapes.pins.items():
        for pin in pins:
            (x0, y0), (x1, y1) = pin.xy
            copy.pins.setdefault(exchanged(net), []).append(
                physical.Pin(xy=box(-x1, y0, -x0, y1), layer=pin.layer, netname=exchanged(net)))
    return copy


def _moved(xy, dx=0, dy=0, flip=False, transpose=False):
    """A box turned a quarter about the diagonal, flipped upside down and shifted, in that order."""
    (x0, y0), (x1, y1) = xy
    if transpose:
        x0, y0, x1, y1 = y0, x0, y1, x1
    if flip:
        y0, y1 = -y1, -y0
    return x0 + dx, y0 + dy, x1 + dx, y1 + dy


def _island(spec, **move):
    """Shapes and connection points of one island of the technology's template, moved into place."""
    params = {"device": spec.device, "width": spec.width, "length": spec.length, "gates": spec.gates,
              "columns": spec.columns, "ties": spec.ties, "swap_pads": spec.swap_pads}
    instance = TEMPLATES[spec.device].generate(name="island", params=params)
    shapes = Shapes()
    for element in instance.native_elements.values():
        shapes.rect(element.layer[0], *_moved(element.xy, **move), element.netname)
    points = [(net, _moved(rect.xy, **move)) for net, rect in instance.params["points"]]
    return shapes, points


def _shifted(shapes, dy):
    moved = Shapes()
    for shape in shapes.elements.values():
        (x0, y0), (x1, y1) = shape.xy
        moved.rect(shape.layer[0], x0, y0 + dy, x1, y1 + dy, shape.netname)
    return moved


def _centre(rect):
    return (rect[0] + rect[2]) // 2


def _via(shapes, x, y):
    half = rules.VIA // 2
    shapes.rect("via", x - half, y - half, x + half, y + half)


def _landing(shapes, x, y, net, li1=False):
    """A via1 on a met1 pad, and under it an mcon onto li1 where asked."""
    shapes.rect("met1", x - rules.STUB_WIDTH // 2, y - LANDING_HEIGHT // 2, x + rules.STUB_WIDTH // 2, y + LANDING_HEIGHT // 2, net)
    _via(shapes, x, y)
    if li1:
        half = rules.MCON // 2
        shapes.rect("mcon", x - half, y - half, x + half, y + half)


def _head_riser(shapes, rect, y, net):
    """A riser that stops just past its via, so that a riser of the other row can stop one track beyond in the same column.

    The landing is widened across the riser, because met1 must then enclose the via by the larger amount on its sides.
    """
    x, end = _centre(rect), rules.VIA // 2 + rules.VIA1_MET_ENCLOSURE
    side = rules.VIA // 2 + rules.VIA_END
    shapes.rect("met1", rect[0], min(rect[1], y - end), rect[2], max(rect[3], y + end), net)
    shapes.rect("met1", x - side, y - end, x + side, y + end, net)
    _via(shapes, x, y)


def _bus(shapes, net, x0, x1, y):
    shapes.rect("met2", x0, y - rules.BUS_WIDTH // 2, x1, y + rules.BUS_WIDTH // 2, net)


def _tracks(bottom, count):
    """Centres of count met2 tracks of a band whose lower edge is at bottom."""
    routing = grids.routing()
    return [grids.track_y(routing, index, bottom + rules.BUS_WIDTH // 2) for index in range(count)]


def _row(islands, flip=False):
    """Shapes and connection points of a row of the left half, each island given with the x of its left end."""
    shapes, points = Shapes(), []
    for spec, x in islands:
        island_shapes, island_points = _island(spec, dx=x, flip=flip)
        shapes.extend(island_shapes)
        points += island_points
    return shapes, points


def _crossover(over, under, low, high):
    """Shapes of the crossover of a twisted track pair at the axis.

    over runs on the lower track left of the axis and on the upper track right of it, on met2 with a jog on the axis.
    under takes the other tracks and passes beneath the jog on li1.
    """
    shapes = Shapes()
    half = rules.BUS_WIDTH // 2
    strip = rules.LI_WIDTH // 2
    reach = rules.MCON // 2 + rules.LI_END
    _bus(shapes, over, -CROSSOVER, half, low)
    shapes.rect("met2", -half, low - half, half, high + half, over)
    _bus(shapes, over, -half, CROSSOVER, high)

    _bus(shapes, under, -CROSSOVER, -LANDING_X + rules.BUS_END, high)
    _landing(shapes, -LANDING_X, high, under, li1=True)
    shapes.rect("li1", -LANDING_X - reach, high - strip, strip, high + strip, under)
    shapes.rect("li1", -strip, low - strip, strip, high + strip, under)
    shapes.rect("li1", -strip, low - strip, LANDING_X + reach, low + strip, under)
    _landing(shapes, LANDING_X, low, under, li1=True)
    _bus(shapes, under, LANDING_X - rules.BUS_END, CROSSOVER, low)

    # the over net takes landings of its own, each with an mcon on a least li1 pad, so that both nets have as much
    # met1 and li1 near the substrate and the crossover adds the same capacitance to each
    for x, y in ((-LANDING_X, low), (LANDING_X, high)):
        _landing(shapes, x, y, over, li1=True)
        shapes.rect("li1", x - reach, y - strip, x + reach, y + strip, over)
    return shapes


def _nfet_half(groups):
    """Left half of the nfet section: the input rows about the band, the cross-coupled nfet and the tail above.

    Returns the shapes, the band's track centres and bus spans, the risers that leave for the pfet section,
    the ties to the ring and the tail's clock pad.
    """
    half, ties = Shapes(), []
    pair, cross, tail = groups["input"], groups["cross_nfet"], groups["tail"]
    pair_length = diff_length(pair.length, 1)

    # the pair island's source column stands on the axis, where it joins its mirror image
    pair_x = -(pair_length - rules.DIFF_END // 2)
    dummy_x = pair_x - rules.ISLAND_GAP - diff_length(pair.length, DUMMIES)
    cross_x = dummy_x - rules.ISLAND_GAP - diff_length(cross.length, 1)
    dummy = dummy_island("nfet", pair.width, pair.length, DUMMIES, "VSS")

    # lower input row, and the cross-coupled nfet at its outer end
    lower, lower_points = _row([
        (dummy, dummy_x),
        (Island("nfet", pair.width, pair.length, [("INP", "top")], ["P", "tail"], swap_pads=True), pair_x),
    ])
    latch, latch_points = _row([(Island("nfet", cross.width, cross.length, [("OUTP", "top")], ["OUTN", "P"]), cross_x)])
    half.extend(lower)
    half.extend(latch)

    # band of twisted track pairs
    nets = [net for twist in TWISTS for net in twist]
    band_bottom = max(lower.extent()[3], latch.extent()[3]) + rules.BAND_GAP
    centres = dict(zip(nets, _tracks(band_bottom, len(nets))))
    band_top = band_bottom + len(nets) * rules.BUS_PITCH

    # upper input row, the halves exchanged, gated from the band side
    upper, upper_points = _row([
        (dummy, dummy_x),
        (Island("nfet", pair.width, pair.length, [("INN", "top")], ["Q", "tail"], swap_pads=True), pair_x),
    ], flip=True)
    dy = band_top + rules.BAND_GAP - upper.extent()[1]
    half.extend(_shifted(upper, dy))
    upper_points = [(net, (x0, y0 + dy, x1, y1 + dy)) for net, (x0, y0, x1, y1) in upper_points]

    # tail, a quarter turn of the template, so that it is its own mirror image once the mirror adds the other gate bar
    spec = Island("nfet", tail.width, tail.length, [("CLK", "bottom")], ["tail", "VSS"], swap_pads=True)
    shapes, tail_points = _island(spec, transpose=True, dx=-tail.width // 2, dy=dy + TAIL_GAP)
    half.extend(shapes)

    # risers of the input rows onto their tracks, head to head where the rows share a column, and dummies onto the ring
    for net, rect in lower_points + upper_points:
        if net in centres:
            _head_riser(half, rect, centres[net], net)
    ties += [(net, rect, "down") for net, rect in lower_points if net == "VSS"]
    ties += [(net, rect, "up") for net, rect in upper_points + tail_points if net == "VSS"]

    # source of the pair, through the band and up to the tail's drain, on the axis
    lower_tail, upper_tail, tail_drain = (next(rect for net, rect in points if net == "tail")
                                          for points in (lower_points, upper_points, tail_points))
    half.rect("met1", -rules.STUB_WIDTH // 2, lower_tail[3] - rules.STUB_WIDTH, rules.STUB_WIDTH // 2,
              upper_tail[1] + rules.STUB_WIDTH, "tail")
    half.rect("met1", -rules.STUB_WIDTH // 2, upper_tail[3] - rules.STUB_WIDTH, rules.STUB_WIDTH // 2,
              tail_drain[1] + rules.STUB_WIDTH, "tail")

    # the cross-coupled nfet's terminals rise through the band and on to the pfet section
    leaving = {}
    trunk_y = centres[nets[-1]] + rules.BUS_PITCH
    for net, rect in latch_points:
        x = _centre(rect)
        half.rect("met1", *_riser(rect, trunk_y), net)
        _via(half, x, centres[net])
        _via(half, x, trunk_y)
        leaving[net] = (x, trunk_y)

    # buses of the left half, up to the crossovers
    spans = {net: [] for net in nets}
    for net, rect in lower_points + upper_points + latch_points:
        if net in spans:
            spans[net].append(_centre(rect))
    buses = {net: (min(xs) - rules.BUS_END, -CROSSOVER) for net, xs in spans.items()}
    clock = next(rect for net, rect in tail_points if net == "CLK")
    return half, centres, buses, leaving, ties, clock


def _pfet_half(groups, leaving):
    """Left half of the pfet section in its own height: the band with the risers from below, and the pfet row above."""
    half, ties = Shapes(), []
    cross, precharge = groups["cross_pfet"], groups["precharge"]
    landing_y = 0
    centres = dict(zip(PFET_TRACKS, _tracks(landing_y + rules.BUS_PITCH - rules.BUS_WIDTH // 2, len(PFET_TRACKS))))
    band_top = centres[PFET_TRACKS[-1]] + rules.BUS_PITCH - rules.BUS_WIDTH // 2

    # the cross-coupled pfet beside the axis, then the precharge pfets of the output and of P
    cross_length, precharge_length = diff_length(cross.length, 1), diff_length(precharge.length, 1)
    cross_x = -rules.ISLAND_GAP // 2 - cross_length
    output_x = cross_x - rules.ISLAND_GAP - precharge_length
    node_x = output_x - rules.ISLAND_GAP - precharge_length
    row, points = _row([
        (Island("pfet", precharge.width, precharge.length, [("CLK", "top")], ["VDD", "P"]), node_x),
        (Island("pfet", precharge.width, precharge.length, [("CLK", "top")], ["VDD", "OUTN"]), output_x),
        (Island("pfet", cross.width, cross.length, [("OUTP", "top")], ["VDD", "OUTN"]), cross_x),
    ], flip=True)
    dy = band_top + rules.BAND_GAP - row.extent()[1]
    half.extend(_shifted(row, dy))
    points = [(net, (x0, y0 + dy, x1, y1 + dy)) for net, (x0, y0, x1, y1) in points]

    # risers of the row down to the band, the sources up to the ring
    spans = {net: [] for net in PFET_TRACKS}
    for net, rect in points:
        if net == "VDD":
            ties.append((net, rect, "up"))
            continue
        half.rect("met1", *_riser(rect, centres[net]), net)
        _via(half, _centre(rect), centres[net])
        spans[net].append(_centre(rect))

    # risers from the nfet section land below the band and climb to their tracks
    for net, (x, _) in leaving.items():
        _landing(half, x, landing_y, net)
        half.rect("met1", x - rules.STUB_WIDTH // 2, landing_y, x + rules.STUB_WIDTH // 2,
                  centres[net] + rules.BUS_WIDTH // 2 + rules.VIA_END, net)
        _via(half, x, centres[net])
        spans[net].append(x)

    buses = {net: (min(xs) - rules.BUS_END, max(xs) + rules.BUS_END) for net, xs in spans.items() if net != "CLK"}
    return half, centres, buses, ties, landing_y


def build(cell):
    """Shapes of the whole cell and the crossover windows, where the two halves are not mirror images."""
    groups = devices(cell)
    nfet, n_centres, n_buses, leaving, n_ties, clock = _nfet_half(groups)
    pfet, p_centres, p_buses, p_ties, landing_y = _pfet_half(groups, leaving)

    # a p-tap ring round the nfets, sharing its upper side with the p-tap ring round the n-well
    n_content = nfet.extent()
    p_content = pfet.extent()
    pfet_clearance = rules.RING_CLEARANCE + rules.RING_WIDTH + rules.NWELL_ENCLOSURE + rules.WELL_TO_RING + rules.RING_WIDTH
    nfet_clearance = rules.RING_CLEARANCE + rules.RING_WIDTH
    half_width = max(-n_content[0] + nfet_clearance, -p_content[0] + pfet_clearance)
    n_box = (-half_width, n_content[1] - nfet_clearance, half_width, n_content[3] + nfet_clearance)
    dy = n_box[3] - rules.RING_WIDTH + pfet_clearance - p_content[1]
    pfet = _shifted(pfet, dy)
    p_outer = (-half_width, n_box[3] - rules.RING_WIDTH, half_width, p_content[3] + dy + pfet_clearance)
    well = rings.grow(p_outer, -(rules.WELL_TO_RING + rules.RING_WIDTH))
    p_box = rings.grow(well, -rules.NWELL_ENCLOSURE)

    half = Shapes()
    half.extend(nfet)
    half.extend(pfet)

    # ties to the rings
    p_ties = [(net, (x0, y0 + dy, x1, y1 + dy), way) for net, (x0, y0, x1, y1), way in p_ties]
    for ring_box, ties in ((n_box, n_ties), (p_box, p_ties)):
        bottom, top = ring_box[1] + rules.RING_WIDTH // 2, ring_box[3] - rules.RING_WIDTH // 2
        for net, (x0, y0, x1, y1), way in ties:
            half.rect("met1", x0, bottom if way == "down" else y0, x1, y1 if way == "down" else top, net)

    # met2 trunks over the rings, from the nfet band and from the tail's clock pad
    for net, (x, y) in leaving.items():
        half.rect("met2", x - rules.STUB_WIDTH // 2, y - rules.VIA // 2 - rules.VIA_END, x + rules.STUB_WIDTH // 2,
                  landing_y + dy + rules.VIA // 2 + rules.VIA_END, net)
    x, y = _centre(clock), (clock[1] + clock[3]) // 2
    _via(half, x, y)
    half.rect("met2", x - rules.STUB_WIDTH // 2, y - rules.VIA // 2 - rules.VIA_END, x + rules.STUB_WIDTH // 2,
              p_centres["CLK"] + dy, "CLK")

    # buses and pins, the clock bus running to the axis, where its mirror image completes it
    left_edge = -half_width
    nets = [net for twist in TWISTS for net in twist]
    for index, net in enumerate(nets):
        x0, x1 = n_buses[net]
        if net in PORTS and net in LEFT:
            x0 = left_edge - rules.PIN_REACH - (index % 2) * rules.PIN_STAGGER
            half.pin(net, "met2", x0, n_centres[net] - rules.BUS_WIDTH // 2, x0 + rules.PIN_LENGTH, n_centres[net] + rules.BUS_WIDTH // 2)
        _bus(half, net, x0, x1, n_centres[net])
    for net in PFET_TRACKS:
        y = p_centres[net] + dy
        if net == "CLK":
            x0 = left_edge - rules.PIN_REACH
            half.pin(net, "met2", x0, y - rules.BUS_WIDTH // 2, x0 + rules.PIN_LENGTH, y + rules.BUS_WIDTH // 2)
            _bus(half, net, x0, 0, y)
        else:
            _bus(half, net, *p_buses[net], y)

    # the right half is the mirror image, and the crossovers, rings and supply pins are drawn whole
    shapes = Shapes()
    shapes.extend(half)
    shapes.extend(mirrored(half))
    windows = []
    for over, under in TWISTS:
        shapes.extend(_crossover(over, under, n_centres[over], n_centres[under]))
        windows.append((-CORE, n_centres[over] - rules.BUS_WIDTH // 2, CORE, n_centres[under] + rules.BUS_WIDTH // 2))
    shapes.extend(rings.ring(n_box, "ptap", "VSS"))
    shapes.extend(rings.ring(p_outer, "ptap", "VSS"))
    shapes.rect("nwell", *well)
    shapes.extend(rings.ring(p_box, "ntap", "VDD"))
    shapes.pin("VSS", "met1", n_box[0], n_box[1], n_box[2], n_box[1] + rules.RING_WIDTH)
    shapes.pin("VDD", "met1", p_box[0], p_box[1], p_box[2], p_box[1] + rules.RING_WIDTH)

    missing = [net for net in PORTS if net not in shapes.pins]
    if missing:
        raise ValueError(f"{NAME}: ports {missing} have no shape")
    return shapes, windows


def make(cell):
    """The laygo2 design of the cell from its sizes table."""
    shapes, _ = build(cell)
    return design(NAME, shapes)


def main(argv=None):
    return block_command(__doc__, NAME, PORTS, lambda cells: make(cells[NAME]), [NAME], argv)


if __name__ == "__main__":
    sys.exit(main())
