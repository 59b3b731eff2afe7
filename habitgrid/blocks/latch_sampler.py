"""The latch sampler: the StrongARM core between two columns of logic cells, wired on met3 and met4."""

import sys

from habitgrid.blocks import strongarm
from habitgrid.blocks.placement import abut, assemble, virtual
from habitgrid.blocks.wiring import WIRE, check_ports, jumper, landing, riser, wire
from habitgrid.build import block_command
from habitgrid.primitives.logic import logic_cell
from habitgrid.tech import rules
from habitgrid.tech.draw import Shapes, design
from habitgrid.tech.mos import ParameterError

NAME = "latch_sampler"
PORTS = ["VDD", "VSS", "INP", "INN", "CLK", "DOUT"]

# instances of the schematic: cell, port nets, column and place in the column from the bottom
# the left column is the mirror image of the right one, so that OUTP and OUTN see the same wiring
INSTANCES = {
    "sense_p": ("sense_inverter", {"A": "OUTP", "Y": "reset"}, "right", 0),
    "sense_n": ("sense_inverter", {"A": "OUTN", "Y": "set"}, "left", 0),
    "hold_reset": ("nor2", {"A": "reset", "B": "state_n", "Y": "state"}, "right", 1),
    "hold_set": ("nor2", {"A": "set", "B": "state", "Y": "state_n"}, "left", 1),
    "buffer": ("inverter", {"A": "state_n", "Y": "DOUT"}, "right", 2),
}

# the middle cell of a column stands upside down, so that it shares its n-well and VDD strap with the
# cell below and its VSS strap with the cell above
FLIPPED = 1

# transforms by column and by whether the cell stands upside down
TRANSFORMS = {("right", False): "R0", ("right", True): "MX", ("left", False): "MY", ("left", True): "R180"}

# state_n leaves its gate's Y pin sideways by this much before it climbs, clear of the B pin beside it,
# and runs over the core this far above the set-reset gates' input pins
STATE_N_JOG = 700
STATE_N_RISE = 910

# the VDD jumpers land on the core's n-tap ring this far inside its corners
JUMPER_INSET = 205


def grown(box, amount):
    return box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount


def shrunk(box, amount):
    return grown(box, -amount)


def centre(box):
    return (box[0] + box[2]) // 2, (box[1] + box[3]) // 2


def logic_shapes(cells, name):
    sizes = cells[name]
    try:
        return logic_cell(name, sizes["primitive"], sizes["nfet_width"], sizes["pfet_width"], sizes["length"])
    except KeyError as error:
        raise ParameterError(f"the sizes of {name} give no {error.args[0]}") from None


def well(cell):
    """The cell's n-well in block coordinates."""
    return cell.rects("nwell")[0]


def core_cell(cells):
    """The StrongARM core, left at its own origin, so that the block's axis is the core's."""
    return virtual("latch", strongarm.make(cells["strongarm"]), {net: net for net in strongarm.PORTS})


def columns(cells, core):
    """The logic cells of both columns, each column stacked up from the bottom of the core and abutted."""
    left, bottom, right, _ = core.box
    made = {}
    tops = {"left": bottom, "right": bottom}
    for name, (cell, nets, side, level) in sorted(INSTANCES.items(), key=lambda item: item[1][3]):
        transform = TRANSFORMS[side, level == FLIPPED]
        placed = virtual(name, design(cell, logic_shapes(cells, cell)), nets, transform)
        width = placed.extent[2] - placed.extent[0]
        abut(placed, right if side == "right" else left - width, tops[side])
        made[name] = placed
        tops[side] = placed.box[3]
    return made


def supplies(shapes, core, placed):
    """Straps between the abutted rings of each column, bridges to the core's outer p-tap ring and VDD jumpers.

    The core's n-tap ring lies inside its p-tap ring, so the column's VDD reaches it on met2.
    """
    core_vss = core.pin("VSS")
    core_vdd = shrunk(well(core), rules.NWELL_ENCLOSURE)
    outer_right = core_vss[2]
    for side, sign in (("right", 1), ("left", -1)):
        stack = [placed[name] for name, spec in sorted(INSTANCES.items(), key=lambda item: item[1][3]) if spec[2] == side]

        # abutted straps of one supply merged into one, because their taps and implants stand closer than the spacing rules
        for lower, upper in zip(stack, stack[1:]):
            net = max(("VDD", "VSS"), key=lambda supply: lower.pin(supply)[1])
            if net != min(("VDD", "VSS"), key=lambda supply: upper.pin(supply)[1]):
                raise ValueError(f"{NAME}: abutted cells face each other with different supplies")
            low, high = lower.pin(net), upper.pin(net)
            joint = (max(low[0], high[0]), low[1], min(low[2], high[2]), high[3])
            for layer in ("tap", "li1", "met1"):
                shapes.rect(layer, *joint, net if layer != "tap" else None)
            implant = "nsdm" if net == "VDD" else "psdm"
            shapes.rect(implant, *grown(joint, rules.IMPLANT_ENCLOSURE))

        # VSS straps bridged to the side of the core's outer p-tap ring
        for cell in stack:
            strap = cell.pin("VSS")
            inner = strap[0] if sign > 0 else strap[2]
            edge = outer_right - rules.RING_WIDTH
            x0, x1 = sorted((sign * edge, inner + sign * rules.RING_WIDTH))
            shapes.rect("met1", x0, strap[1], x1, strap[3], "VSS")

        # VDD jumpers to the core's n-tap ring, one from each n-well of the column, the lowest two cells sharing one
        for cell in [cell for index, cell in enumerate(stack) if index != FLIPPED]:
            ring = shrunk(well(cell), rules.NWELL_ENCLOSURE)
            side_x = ring[0] + rules.RING_WIDTH // 2 if sign > 0 else ring[2] - rules.RING_WIDTH // 2
            core_x = sign * (core_vdd[2] - rules.RING_WIDTH // 2)
            if ring[3] < core_vdd[1]:
                # the cell lies below the core's n-tap ring, so the jumper climbs to its lower corner
                start = (side_x, ring[3] - JUMPER_INSET)
                end = (core_x, core_vdd[1] + JUMPER_INSET)
                jumper(shapes, [start, (side_x, end[1]), end], "VDD")
            else:
                start = (side_x, ring[1] + JUMPER_INSET)
                end = (core_x, min(core_vdd[3], ring[1]) - JUMPER_INSET)
                jumper(shapes, [start, (core_x, start[1]), end], "VDD")


def signals(shapes, core, placed):
    """Signal wiring: OUTP and OUTN, set and reset on met3 as mirror images, state on met4, the ports on met3."""
    def pin(name, net):
        return placed[name].centre(net)

    def core_pin(net):
        # the clock has a pin at each side, and the left one is used
        return centre(min(map(core.moved, core.pins[net]), key=lambda box: box[0]))

    _, bottom, _, _ = core.box
    x0, y0, x1, y1 = block_extent(core, placed)

    # core outputs to the sense inverters, and the sense outputs to the set-reset gates
    for side, output, sense, hold, decided in (("right", "OUTP", "sense_p", "hold_reset", "reset"),
                                              ("left", "OUTN", "sense_n", "hold_set", "set")):
        start, end = core_pin(output), pin(sense, "A")
        landing(shapes, start, output)
        landing(shapes, end, output)
        wire(shapes, "met3", [start, (end[0], start[1]), end], output)

        start, end = pin(sense, "Y"), pin(hold, "A")
        landing(shapes, start, decided)
        landing(shapes, end, decided)
        wire(shapes, "met3", [start, (end[0], start[1]), end], decided)

    # state on met4 from the right gate's Y to the left gate's B
    start, end = pin("hold_reset", "Y"), pin("hold_set", "B")
    landing(shapes, start, "state")
    landing(shapes, end, "state")
    riser(shapes, start, "state")
    riser(shapes, end, "state")
    wire(shapes, "met4", [start, (end[0], start[1]), end], "state")

    # state_n on met3 from the left gate's Y over the core to the right gate's B and on to the buffer
    start, near, far = pin("hold_set", "Y"), pin("hold_reset", "B"), pin("buffer", "A")
    for point in (start, near, far):
        landing(shapes, point, "state_n")
    jog = start[0] - STATE_N_JOG
    track = near[1] + STATE_N_RISE
    wire(shapes, "met3", [start, (jog, start[1]), (jog, track), (far[0], track), far], "state_n")
    wire(shapes, "met3", [(near[0], track), near], "state_n")

    # ports: the inputs down to the bottom edge, the clock to the left edge, DOUT up to the top edge
    for net in ("INP", "INN"):
        start = core_pin(net)
        landing(shapes, start, net)
        wire(shapes, "met3", [start, (start[0], bottom + WIRE // 2)], net)
        shapes.pin(net, "met3", start[0] - WIRE // 2, bottom, start[0] + WIRE // 2, bottom + rules.PIN_LENGTH)
    start = core_pin("CLK")
    landing(shapes, start, "CLK")
    wire(shapes, "met3", [start, (x0 + WIRE // 2, start[1])], "CLK")
    shapes.pin("CLK", "met3", x0, start[1] - WIRE // 2, x0 + rules.PIN_LENGTH, start[1] + WIRE // 2)
    start = pin("buffer", "Y")
    landing(shapes, start, "DOUT")
    wire(shapes, "met3", [start, (start[0], y1 - WIRE // 2)], "DOUT")
    shapes.pin("DOUT", "met3", start[0] - WIRE // 2, y1 - rules.PIN_LENGTH, start[0] + WIRE // 2, y1)


def block_extent(core, placed):
    boxes = [core.box] + [cell.box for cell in placed.values()]
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def build_shapes(cells):
    """The placed cells and the block wiring."""
    core = core_cell(cells)
    placed = columns(cells, core)
    shapes = Shapes()
    supplies(shapes, core, placed)
    signals(shapes, core, placed)

    # supply pins on the core's VSS strap and on its n-tap ring's lower strap
    shapes.pin("VSS", "met1", *core.pin("VSS"))
    shapes.pin("VDD", "met1", *core.pin("VDD"))
    check_ports(NAME, PORTS, shapes)
    return {"latch": core, **placed}, shapes


def make(cells):
    """The laygo2 design of the block from its sizes table."""
    return assemble(NAME, *build_shapes(cells))


def main(argv=None):
    needs = [NAME, "strongarm", *sorted({spec[0] for spec in INSTANCES.values()})]
    return block_command(__doc__, NAME, PORTS, make, needs, argv)


if __name__ == "__main__":
    sys.exit(main())
