"""The integrator: the two MIM capacitors side by side, the reset switches and the input pair beside them, the tail mirror under both."""

import sys

from habitgrid import build
from habitgrid.blocks.placement import assemble, put, virtual
from habitgrid.blocks.wiring import PAD, WIRE, check_ports, landing, riser, strap_landing, wire
from habitgrid.netlist.integrating_sampler import PRIMITIVES, tail_mirror
from habitgrid.primitives.library import cascode_mirror
from habitgrid.tech import grids, rules
from habitgrid.tech.draw import Shapes

NAME = "integrator"
PORTS = ["VDD", "VSS", "INP", "INN", "IBIAS", "RSTN", "OUTP", "OUTN"]

# the cells and the block nets on their ports, as in the schematic
NETS = {
    "capacitor_p": {"TOP": "OUTP", "BOTTOM": "VSS"},
    "capacitor_n": {"TOP": "OUTN", "BOTTOM": "VSS"},
    "switches": {"G0": "RSTN", "G1": "RSTN", "D0": "OUTP", "D1": "OUTN", "S": "VDD"},
    "pair": {"DP": "OUTN", "DN": "OUTP", "GP": "INP", "GN": "INN", "S": "tail"},
    "tail": {"IN": "IBIAS", "VCASC": "IBIAS", "OUT": "tail"},
}

# the capacitors face each other with their bottom plate tabs across at least this gap, and each top plate leaves
# into the gap on a met4 stub, so that OUTP and OUTN are wired as mirror images down to the channel
CAPACITOR_GAP = 1800
GAP_WIRE_OFFSET = 500
STUB_HEIGHT = 750

# channel of met3 tracks between the tail mirror and the cells above it, lowest first, and their nets;
# OUTP and OUTN run between two VSS shields, so each has VSS and the other output beside it, and RSTN
# and VDD lie beside neither
CHANNEL = {"RSTN": "RSTN", "VDD": "VDD", "lower_shield": "VSS", "OUTP": "OUTP", "OUTN": "OUTN", "upper_shield": "VSS"}
SHIELDS = ["lower_shield", "upper_shield"]

# the bottom plates are joined by a VSS strip under them, and other met3 keeps this far from a plate and its strip,
# the VSS track included, because the plate spacing rules take no account of the net
PLATE_CLEARANCE = 1200
STRIP_HEIGHT = 500

# the devices stand this far right of the capacitors, the pair this far above the switches
DEVICE_CLEARANCE = 1500
PAIR_GAP = 600

# met4 columns over the switches and the pair, on tracks from this far inside their left edges; RSTN takes
# the gate pins, left of the drain buses, and a column is reused where its wires do not overlap
COLUMN_ORIGIN = 250
COLUMNS = {"RSTN": 0, "OUTP": 3, "OUTN": 4, "VDD": 5, "INP": 1, "INN": 5, "tail": 15}

# the VSS strip lands on the switches' p-tap ring left of the VDD column, and a met1 bridge joins that ring
# to the tail mirror's further right, with the shields landed on it
STRIP_LANDING = 2000
BRIDGE_OFFSET = 8250
BRIDGE_WIDTH = 4000


def cells(sizes, library):
    """The cells of the block from the sizes tables, not yet placed."""
    integrator = sizes[NAME]
    tail = tail_mirror(integrator)
    capacitor = build.layout(integrator["capacitor"], library[integrator["capacitor"]])
    made = {
        "capacitor_p": virtual("capacitor_p", capacitor, NETS["capacitor_p"], "MY"),
        "capacitor_n": virtual("capacitor_n", capacitor, NETS["capacitor_n"]),
        "switches": virtual("switches", build.layout(integrator["reset_switches"], library[integrator["reset_switches"]]),
                            NETS["switches"]),
        "pair": virtual("pair", build.layout(integrator["pair"], library[integrator["pair"]]), NETS["pair"]),
        "tail": virtual("tail", cascode_mirror("tail_mirror", **{key: tail[key] for key in build.PARAMETERS["cascode_mirror"]}),
                        NETS["tail"], "MY"),
    }
    return made


def floorplan(made, routing):
    """Place the cells relative to each other; the channel's track centres, and the bottom and top of the VSS strip."""
    grid = grids.placement()
    tail = put(grid, made["tail"], 0, 0)

    # channel tracks over the tail mirror, the plates a clearance above the highest
    first = grids.track_at(routing, tail.box[3] + PAD // 2 + WIRE // 2, vertical=False)
    tracks = {name: first + index * grids.BLOCK_PITCH for index, name in enumerate(CHANNEL)}
    strip_bottom = max(tracks.values()) + PAD // 2 + PLATE_CLEARANCE
    plates = strip_bottom + STRIP_HEIGHT

    left = put(grid, made["capacitor_p"], 0, plates)
    right = put(grid, made["capacitor_n"], left.box[2] + CAPACITOR_GAP, plates)

    # the switches' lower p-tap ring side lies on the VSS strip, the pair above the switches
    switches = made["switches"]
    ring_bottom = ring_sides(switches, "VSS")[1] - switches.box[1]
    switches = put(grid, switches, right.box[2] + DEVICE_CLEARANCE, strip_bottom - ring_bottom)
    put(grid, made["pair"], switches.box[0], switches.box[3] + PAIR_GAP)
    return tracks, (strip_bottom, plates)


def ring_sides(cell, net, bottom=True):
    """The lowest (or highest) horizontal met1 side of a cell's ring on a net."""
    sides = [box for box in cell.rects("met1", net) if box[2] - box[0] > 4 * (box[3] - box[1])]
    return min(sides, key=lambda box: box[1]) if bottom else max(sides, key=lambda box: box[3])


def column(cell, net):
    """x of a net's met4 column over a cell of the device column."""
    origin = cell.box[0] + COLUMN_ORIGIN
    routing = grids.routing("met4", "met3", (origin, 0))
    return grids.track_at(routing, origin + COLUMNS[net] * grids.BLOCK_PITCH)


def land(shapes, cell, net, x):
    """A via2, met3 pad, via3 and met4 pad on the bus of one of the cell's nets at x; the landing point."""
    bus = cell.bus(net)
    if not bus[0] + PAD // 2 <= x <= bus[2] - PAD // 2:
        raise ValueError(f"{NAME}: column x = {x} is off the {net} bus of {cell.instance.name}, {bus[0]} to {bus[2]}")
    point = (x, (bus[1] + bus[3]) // 2)
    landing(shapes, point, cell.nets[net])
    riser(shapes, point, cell.nets[net])
    return point


def outputs(shapes, made, tracks, right_edge):
    """OUTP and OUTN: top plate stubs into the gap, down to the channel, along it to the devices and the right edge."""
    left, right = made["capacitor_p"], made["capacitor_n"]
    axis = (left.box[2] + right.box[0]) // (2 * rules.GRID) * rules.GRID
    plates = left.box[1]
    stub = plates + STUB_HEIGHT
    for cell, net, sign in ((left, "OUTP", -1), (right, "OUTN", 1)):
        plate = max(cell.rects("met4", "TOP"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        edge = plate[2] if sign < 0 else plate[0]
        x = axis + sign * GAP_WIRE_OFFSET
        shapes.rect("met4", min(edge + sign * PAD, x - sign * WIRE // 2), stub - PAD // 2,
                    max(edge + sign * PAD, x - sign * WIRE // 2), stub + PAD // 2, net)
        wire(shapes, "met4", [(x, stub), (x, tracks[net])], net)
        riser(shapes, (x, tracks[net]), net)
        wire(shapes, "met3", [(x, tracks[net]), (right_edge - WIRE // 2, tracks[net])], net)
        if sign < 0:
            for shield in SHIELDS:
                wire(shapes, "met3", [(x, tracks[shield]), (right_edge - WIRE // 2, tracks[shield])], CHANNEL[shield])


def build_shapes(sizes, library):
    """The placed cells and the block wiring."""
    made = cells(sizes, library)
    tracks, (strip_bottom, plates) = floorplan(made, grids.routing("met4", "met3"))
    tail, switches, pair = made["tail"], made["switches"], made["pair"]
    shapes = Shapes()
    right_edge = max(cell.box[2] for cell in made.values()) + PAD // 2
    top_edge = max(cell.box[3] for cell in made.values())

    # output wiring, and the columns that land it on the switches and the pair
    outputs(shapes, made, tracks, right_edge)
    for net, switch_net, pair_net in (("OUTP", "D0", "DN"), ("OUTN", "D1", "DP")):
        x = column(switches, net)
        land(shapes, switches, switch_net, x)
        top = land(shapes, pair, pair_net, x)
        riser(shapes, (x, tracks[net]), net)
        wire(shapes, "met4", [(x, tracks[net]), top], net)

    # reset gates down to their track and along it to the right edge
    x = column(switches, "RSTN")
    land(shapes, switches, "G0", x)
    top = land(shapes, switches, "G1", x)
    riser(shapes, (x, tracks["RSTN"]), "RSTN")
    wire(shapes, "met4", [(x, tracks["RSTN"]), top], "RSTN")
    wire(shapes, "met3", [(x, tracks["RSTN"]), (right_edge - WIRE // 2, tracks["RSTN"])], "RSTN")

    # the switches' source joins their n-tap ring where its bus crosses the ring's left side
    source = switches.bus("S")
    ring_left = min((box for box in switches.rects("met1", "VDD") if box[3] - box[1] > box[2] - box[0]), key=lambda box: box[0])
    point = ((ring_left[0] + ring_left[2]) // 2, (source[1] + source[3]) // 2)
    shapes.rect("via", point[0] - rules.VIA // 2, point[1] - rules.VIA // 2, point[0] + rules.VIA // 2, point[1] + rules.VIA // 2)
    x = column(switches, "VDD")
    ring = ring_sides(switches, "VDD")
    top = (x, (ring[1] + ring[3]) // 2)
    strap_landing(shapes, top, "VDD")
    riser(shapes, top, "VDD")
    riser(shapes, (x, tracks["VDD"]), "VDD")
    wire(shapes, "met4", [(x, tracks["VDD"]), top], "VDD")
    wire(shapes, "met3", [(x, tracks["VDD"]), (right_edge - WIRE // 2, tracks["VDD"])], "VDD")

    # tail node straight down from the pair's source bus to the mirror's output bus
    x = column(pair, "tail")
    top = land(shapes, pair, "S", x)
    bottom = land(shapes, tail, "OUT", x)
    wire(shapes, "met4", [bottom, top], "tail")

    # inputs up to the top edge, INN's column reaching down to the GP bus, so that each input crosses
    # both drain buses and the other gate bus once
    low = (pair.bus("GP")[1] + pair.bus("GP")[3]) // 2
    for net, pair_net in (("INP", "GP"), ("INN", "GN")):
        x = column(pair, net)
        land(shapes, pair, pair_net, x)
        wire(shapes, "met4", [(x, low), (x, top_edge - WIRE // 2)], net)
        shapes.pin(net, "met4", x - WIRE // 2, top_edge - rules.PIN_LENGTH, x + WIRE // 2, top_edge)

    # bias on the mirror's input and cascode gate pins at the right edge
    points = []
    for net in ("IN", "VCASC"):
        pin = max(tail.rects("met2", net), key=lambda box: (box[2], box[0]))
        points.append(((pin[0] + pin[2]) // 2, (pin[1] + pin[3]) // 2))
        landing(shapes, points[-1], "IBIAS")
    wire(shapes, "met3", points, "IBIAS")
    middle = (points[0][1] + points[1][1]) // 2
    wire(shapes, "met3", [(points[0][0], middle), (right_edge - WIRE // 2, middle)], "IBIAS")
    shapes.pin("IBIAS", "met3", right_edge - rules.PIN_LENGTH, middle - WIRE // 2, right_edge, middle + WIRE // 2)

    # VSS: a strip joining the bottom plates, landed on the switches' ring, which is bridged to the pair's and the tail's
    ring = ring_sides(switches, "VSS")
    strip_x = switches.box[0] + STRIP_LANDING
    shapes.rect("met3", made["capacitor_p"].box[0], strip_bottom, strip_x + PAD // 2, plates, "VSS")
    strap_landing(shapes, (strip_x, (strip_bottom + plates) // 2), "VSS")
    bridge_x = switches.box[0] + BRIDGE_OFFSET
    below = ring_sides(tail, "VSS", bottom=False)
    shapes.rect("met1", bridge_x - BRIDGE_WIDTH // 2, below[1], bridge_x + BRIDGE_WIDTH // 2, ring[3], "VSS")
    high = ring_sides(switches, "VSS", bottom=False)
    above = ring_sides(pair, "VSS")
    shapes.rect("met1", max(high[0], above[0]), high[1], min(high[2], above[2]), above[3], "VSS")
    for shield in SHIELDS:
        strap_landing(shapes, (bridge_x, tracks[shield]), "VSS")

    # channel ports at the right edge
    for name, net in CHANNEL.items():
        y = tracks[name]
        shapes.pin(net, "met3", right_edge - rules.PIN_LENGTH, y - WIRE // 2, right_edge, y + WIRE // 2)
    check_ports(NAME, PORTS, shapes)
    return made, shapes


def make(sizes, library=None):
    """The laygo2 design of the integrator from the sizes tables."""
    library = library if library is not None else build.read_sizes(PRIMITIVES)
    return assemble(NAME, *build_shapes(sizes, library))


def main(argv=None):
    return build.block_command(__doc__, NAME, PORTS, make, [NAME], argv)


if __name__ == "__main__":
    sys.exit(main())
