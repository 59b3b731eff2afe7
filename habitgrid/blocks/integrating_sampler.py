"""The integrating sampler: the integrator, the latch sampler above the reset delay chain and the clock buffer, wired on met3 and met4."""

import sys

from habitgrid import build
from habitgrid.blocks import integrator, latch_sampler
from habitgrid.blocks.placement import assemble, put, virtual
from habitgrid.blocks.wiring import PAD, WIRE, check_ports, landing, riser, strap_landing, wire
from habitgrid.netlist.integrating_sampler import PRIMITIVES
from habitgrid.tech import grids, rules
from habitgrid.tech.draw import Shapes
from habitgrid.tech.mos import ParameterError

NAME = "integrating_sampler"
PORTS = ["VDD", "VSS", "INP", "INN", "IBIAS", "CLK", "DOUT"]

# block nets on the ports of the two blocks and of the clock buffer
NETS = {
    "integrator": {"VDD": "VDD", "VSS": "VSS", "INP": "INP", "INN": "INN", "IBIAS": "IBIAS", "RSTN": "RSTN",
                   "OUTP": "outp", "OUTN": "outn"},
    "sampler": {"VDD": "VDD", "VSS": "VSS", "INP": "outp", "INN": "outn", "CLK": "clock", "DOUT": "DOUT"},
    "clock_first": {"VDD": "VDD", "VSS": "VSS", "A": "CLK", "Y": "clock_n"},
    "clock_second": {"VDD": "VDD", "VSS": "VSS", "A": "clock_n", "Y": "clock"},
}

# gaps between rows of logic cells and between the cells of a row, the latter the n-well spacing
ROW_GAP = 600
CELL_GAP = 1270

# rows of logic, as many as stand under the latch sampler's top edge
ROWS = 5

# the clock buffer's place, top right of the two columns of logic under the latch sampler
BUFFER_SLOT = (1, 1)

# the latch sampler stands this far right of the integrator
SAMPLER_CLEARANCE = 1000

# the outputs' tracks in the integrator's channel, and the track of their legs under the latch sampler;
# each output keeps a VSS track on either side, the one over the legs running on the latch sampler's VSS strap
CHANNEL = {"lower_shield": 20000, "outp": 21000, "outn": 22000, "upper_shield": 23000}
LEG = 24000
SHIELD_COLUMN = 1500

# the first stage's input leaves its pin sideways by this much, clear of the chain's own columns
INPUT_JOG = 2000

# the latch sampler's supply straps are landed this far inside their right ends
STRAP_INSET = 460

# a row's strap reaches this far past a supply column that it ends at
STRAP_REACH = PAD // 2 + rules.VIA_END


def stage_count(sizes):
    """The odd number of stages of the reset delay chain."""
    count = sizes[NAME].get("delay_stages")
    if not isinstance(count, int) or isinstance(count, bool) or count < 1 or count % 2 == 0:
        raise ParameterError(f"delay_stages = {count!r}, and the reset delay needs an odd number of inverters, 1 or more")
    return count


def chain_slots(count):
    """Slots (row, column) of the delay chain from its last stage back to its first.

    The last stage stands top left under the latch sampler, nearest the integrator's RSTN pin. The chain then
    fills the lower row and goes on up and down further columns right of the latch sampler.
    """
    slots = [(1, 0), (0, 0), (0, 1)]
    column = 2
    while len(slots) < count:
        rows = range(ROWS) if column % 2 == 0 else range(ROWS - 1, -1, -1)
        slots += [(row, column) for row in rows]
        column += 1
    return slots[:count]


def orientations(slots):
    """Transform of each chain slot, so that each output pin meets the next input pin.

    A stage that feeds the stage left of it keeps its input on its right, clear of the link. A stage that
    feeds the stage above or below is the mirror image of that stage, so that its output lines up with that input.
    """
    found = {slots[0]: "MY"}
    for slot, following in zip(slots[1:], slots):
        found[slot] = "R0" if slot[0] == following[0] else ("R0" if found[following] == "MY" else "MY")
    return found


def cells(sizes, library):
    """The cells of the block from the sizes tables, not yet placed, and the chain's slots from its last stage."""
    count = stage_count(sizes)
    slots = chain_slots(count)
    turns = orientations(slots)
    # the latch sampler is mirrored, because outp turns up right of outn and must reach INP without crossing it
    made = {
        "integrator": virtual("integrator", integrator.make(sizes, library), NETS["integrator"]),
        "sampler": virtual("sampler", latch_sampler.make(sizes), NETS["sampler"], "MY"),
    }
    for name in ("clock_first", "clock_second"):
        made[name] = virtual(name, build.layout("inverter", sizes["inverter"]), NETS[name], "MY")
    nets = ["CLK", *(f"delay{index}" for index in range(1, count)), "RSTN"]
    for index in range(count):
        slot = slots[count - 1 - index]
        made[f"delay{index + 1}"] = virtual(f"delay{index + 1}", build.layout("delay_inverter", sizes["delay_inverter"]),
                                            {"VDD": "VDD", "VSS": "VSS", "A": nets[index], "Y": nets[index + 1]},
                                            turns[slot])
    return made, slots


def logic_slots(made, slots):
    """The logic cells of each slot, from the left."""
    found = {BUFFER_SLOT: [made["clock_first"], made["clock_second"]]}
    for index, slot in enumerate(reversed(slots)):
        found[slot] = [made[f"delay{index + 1}"]]
    return found


def floorplan(made, slots):
    """Place the cells relative to each other; the x of the met4 columns and the y of the CLK track."""
    grid = grids.placement()
    routing = grids.routing("met4", "met3")
    block = put(grid, made["integrator"], 0, 0)

    # the latch sampler's input landings a met3 space above the legs' landings
    pin = made["sampler"].pins["INP"][0]
    offset = (pin[1] + pin[3]) // 2 - made["sampler"].extent[1]
    sampler = put(grid, made["sampler"], block.box[2] + SAMPLER_CLEARANCE, LEG + PAD + rules.MET3_SPACE - offset)

    # rows of logic from the bottom
    filled = logic_slots(made, slots)
    heights = {}
    for (row, _), group in filled.items():
        heights[row] = max([heights.get(row, 0)] + [cell.extent[3] - cell.extent[1] for cell in group])
    bottoms = [0]
    for row in range(1, ROWS):
        bottoms.append(bottoms[-1] + heights.get(row - 1, 0) + ROW_GAP)

    # IBIAS and RSTN columns beside the integrator
    tracks = {"IBIAS": grids.track_at(routing, block.box[2] + PAD)}
    tracks["RSTN"] = tracks["IBIAS"] + grids.BLOCK_PITCH
    edge = tracks["RSTN"] + grids.BLOCK_PITCH - CELL_GAP

    # columns of logic from the left, the clock and supply columns between the latch sampler and any logic right of it
    for column in sorted({column for _, column in filled} | {2}):
        if column == 2:
            right = max(edge, sampler.box[2])
            for index, net in enumerate(("clock", "VDD", "VSS")):
                tracks[net] = grids.track_at(routing, right + PAD + index * grids.BLOCK_PITCH)
            edge = max(tracks["VSS"] + grids.BLOCK_PITCH - CELL_GAP, right)
        left = edge + CELL_GAP
        for row in range(ROWS):
            x = left
            for cell in filled.get((row, column), []):
                put(grid, cell, x, bottoms[row])
                x = cell.box[2] + CELL_GAP
                edge = max(edge, cell.box[2])

    # CLK track over the clock buffer, between the VSS landings and the pins
    buffer = made["clock_first"]
    strap = buffer.pin("VSS")
    tracks["CLK"] = grids.track_at(routing, strap[3] + PAD // 2 + rules.MET3_SPACE + WIRE // 2, vertical=False)
    lowest = min(buffer.pin(net)[1] for net in ("A", "Y"))
    if tracks["CLK"] + WIRE // 2 + rules.MET3_SPACE > lowest + rules.PIN_LENGTH // 2 - PAD // 2:
        raise ValueError(f"{NAME}: no room for the CLK track between the clock buffer's VSS strap and its pins")
    return tracks


def outputs(shapes, made):
    """outp and outn from the integrator's channel to the latch sampler's inputs, mirror images below the latch sampler.

    The outputs rise side by side on the latch sampler's axis and part there on a leg each, between VSS
    shields that land on the latch sampler's lower VSS strap.
    """
    block, sampler = made["integrator"], made["sampler"]
    edge = (block.box[2] + block.pin("OUTP")[0]) // 2
    shields = sorted((box[1] + box[3]) // 2 for box in map(block.moved, block.pins["VSS"]))
    drawn = {"outp": block.centre("OUTP")[1], "outn": block.centre("OUTN")[1],
             "lower_shield": shields[0], "upper_shield": shields[-1]}
    if any(CHANNEL[name] != y for name, y in drawn.items()):
        raise ValueError(f"{NAME}: the integrator's channel is not on the tracks {CHANNEL}")
    axis = int(sampler.instance.xy[0])
    inputs = {net: sampler.centre(pin) for pin, net in (("INP", "outp"), ("INN", "outn"))}
    if inputs["outp"][0] - axis != axis - inputs["outn"][0]:
        raise ValueError(f"{NAME}: the latch sampler's inputs do not stand alike about its axis")
    strap = sampler.pin("VSS")
    strap_y = (strap[1] + strap[3]) // 2

    # outputs along the channel, up beside the axis and out along the legs to the inputs
    for net, sign in (("outp", 1), ("outn", -1)):
        x = axis + sign * grids.BLOCK_PITCH // 2
        pin = inputs[net]
        wire(shapes, "met3", [(edge, CHANNEL[net]), (x, CHANNEL[net])], net)
        riser(shapes, (x, CHANNEL[net]), net)
        wire(shapes, "met4", [(x, CHANNEL[net]), (x, LEG)], net)
        riser(shapes, (x, LEG), net)
        wire(shapes, "met3", [(x, LEG), (pin[0], LEG)], net)
        riser(shapes, (pin[0], LEG), net)
        wire(shapes, "met4", [(pin[0], LEG), pin], net, PAD)
        riser(shapes, pin, net)

    # shields: the lower one climbs right of outp and runs under its leg, the upper one under outn's leg
    x = axis + SHIELD_COLUMN
    outer = {"outp": inputs["outp"][0] + grids.BLOCK_PITCH, "outn": inputs["outn"][0] - grids.BLOCK_PITCH}
    wire(shapes, "met3", [(edge, CHANNEL["lower_shield"]), (x, CHANNEL["lower_shield"])], "VSS")
    riser(shapes, (x, CHANNEL["lower_shield"]), "VSS")
    wire(shapes, "met4", [(x, CHANNEL["lower_shield"]), (x, CHANNEL["upper_shield"])], "VSS")
    riser(shapes, (x, CHANNEL["upper_shield"]), "VSS")
    wire(shapes, "met3", [(x, CHANNEL["upper_shield"]), (outer["outp"], CHANNEL["upper_shield"])], "VSS")
    wire(shapes, "met3", [(edge, CHANNEL["upper_shield"]), (axis - SHIELD_COLUMN, CHANNEL["upper_shield"])], "VSS")

    # shields beside the rising ends, landed on the strap, and along the strap over the legs
    inner = {"outp": inputs["outp"][0] - grids.BLOCK_PITCH, "outn": inputs["outn"][0] + grids.BLOCK_PITCH}
    wire(shapes, "met3", [(inner["outn"], strap_y), (inner["outp"], strap_y)], "VSS")
    for net in ("outp", "outn"):
        x = outer[net]
        riser(shapes, (x, CHANNEL["upper_shield"]), "VSS")
        wire(shapes, "met4", [(x, CHANNEL["upper_shield"]), (x, strap_y)], "VSS")
        strap_landing(shapes, (x, strap_y), "VSS")
        riser(shapes, (x, strap_y), "VSS")
        strap_landing(shapes, (inner[net], strap_y), "VSS")


def link(shapes, source, target, net):
    """A stage's output to the next input: a met4 column from the output to the input's height and met3 across to it."""
    corner = (source[0], target[1])
    landing(shapes, source, net)
    riser(shapes, source, net)
    wire(shapes, "met4", [source, corner], net)
    riser(shapes, corner, net)
    if corner != target:
        wire(shapes, "met3", [corner, target], net)
    landing(shapes, target, net)


def chain(shapes, made, count):
    """The delay chain, each output to the next input."""
    for index in range(1, count):
        source, target = made[f"delay{index}"], made[f"delay{index + 1}"]
        link(shapes, source.centre("Y"), target.centre("A"), source.nets["Y"])


def clocks(shapes, made, tracks, right_edge):
    """CLK from the right edge to the buffer and the first stage, clock_n between the buffers, clock to the latch sampler."""
    first, second, stage = made["clock_first"], made["clock_second"], made["delay1"]

    # the first stage's input leaves sideways, away from its output, and drops to the CLK track
    pin, output = stage.centre("A"), stage.centre("Y")
    x = pin[0] + (INPUT_JOG if pin[0] > output[0] else -INPUT_JOG)
    track = tracks["CLK"]
    landing(shapes, pin, "CLK")
    wire(shapes, "met3", [pin, (x, pin[1])], "CLK")
    riser(shapes, (x, pin[1]), "CLK")
    wire(shapes, "met4", [(x, pin[1]), (x, track)], "CLK")
    riser(shapes, (x, track), "CLK")

    # the buffer's input rises from the CLK track, which runs on to the right edge
    pin = first.centre("A")
    riser(shapes, (pin[0], track), "CLK")
    wire(shapes, "met4", [(pin[0], track), pin], "CLK")
    riser(shapes, pin, "CLK")
    landing(shapes, pin, "CLK")
    wire(shapes, "met3", [(min(x, pin[0]), track), (right_edge - WIRE // 2, track)], "CLK")
    shapes.pin("CLK", "met3", right_edge - rules.PIN_LENGTH, track - WIRE // 2, right_edge, track + WIRE // 2)

    # clock_n, and clock out to the column beside the latch sampler and up to its CLK pin
    link(shapes, first.centre("Y"), second.centre("A"), "clock_n")
    start, column = second.centre("Y"), tracks["clock"]
    end = made["sampler"].centre("CLK")
    landing(shapes, start, "clock")
    wire(shapes, "met3", [start, (column, start[1])], "clock")
    riser(shapes, (column, start[1]), "clock")
    wire(shapes, "met4", [(column, start[1]), (column, end[1])], "clock")
    riser(shapes, (column, end[1]), "clock")
    wire(shapes, "met3", [(column, end[1]), end], "clock")


def reset(shapes, made, tracks, count):
    """RSTN from the last stage along its output's height to a column beside the integrator and on to its pin."""
    start = made[f"delay{count}"].centre("Y")
    end = made["integrator"].centre("RSTN")
    x = tracks["RSTN"]
    landing(shapes, start, "RSTN")
    wire(shapes, "met3", [start, (x, start[1])], "RSTN")
    riser(shapes, (x, start[1]), "RSTN")
    wire(shapes, "met4", [(x, start[1]), (x, end[1])], "RSTN")
    riser(shapes, (x, end[1]), "RSTN")
    wire(shapes, "met3", [(x, end[1]), end], "RSTN")


def rails(shapes, made, slots, tracks):
    """Each row's VDD and VSS straps joined on met1 and landed on the supply columns; the landing heights.

    Neighbouring straps of an inverter and a delay inverter stand at different heights, so their met1 bridge
    covers both.
    """
    rows = {}
    for (row, _), group in logic_slots(made, slots).items():
        rows.setdefault(row, []).extend(group)
    found = {"VDD": [], "VSS": []}
    for row, group in sorted(rows.items()):
        group.sort(key=lambda cell: cell.box[0])
        for net in ("VDD", "VSS"):
            straps = [cell.pin(net) for cell in group]
            for low, high in zip(straps, straps[1:]):
                shapes.rect("met1", low[2], min(low[1], high[1]), high[0], max(low[3], high[3]), net)

            # the supply column crosses a bridge, or the row's strap reaches out to it
            x = tracks[net]
            west = [strap for strap in straps if strap[2] <= x]
            east = [strap for strap in straps if strap[0] >= x]
            strap = west[-1] if west else east[0]
            y = (strap[1] + strap[3]) // 2
            if not (west and east):
                x0, x1 = (strap[2], x + STRAP_REACH) if west else (x - STRAP_REACH, strap[0])
                shapes.rect("met1", x0, strap[1], x1, strap[3], net)
            strap_landing(shapes, (x, y), net)
            riser(shapes, (x, y), net)
            found[net].append(y)
    return found


def supplies(shapes, made, slots, tracks):
    """Supply columns between the latch sampler and the logic right of it, joined to every row, the latch sampler and the integrator."""
    found = rails(shapes, made, slots, tracks)
    sampler, block = made["sampler"], made["integrator"]

    # the latch sampler's straps at its right side, taken in from their ends
    for net in ("VDD", "VSS"):
        straps = [box for box in sampler.rects("met1", net) if box[3] - box[1] == rules.RING_WIDTH]
        strap = min((box for box in straps if box[2] == max(item[2] for item in straps)), key=lambda box: box[1])
        point = (strap[2] - STRAP_INSET, (strap[1] + strap[3]) // 2)
        strap_landing(shapes, point, net)
        wire(shapes, "met3", [point, (tracks[net], point[1])], net)
        riser(shapes, (tracks[net], point[1]), net)
        found[net].append(point[1])

    # the integrator's VDD along its channel track
    start = block.centre("VDD")
    wire(shapes, "met3", [start, (tracks["VDD"], start[1])], "VDD")
    riser(shapes, (tracks["VDD"], start[1]), "VDD")
    found["VDD"].append(start[1])

    # columns down to the ports at the bottom edge, landings too close for a met3 space merged
    for net in ("VDD", "VSS"):
        x = tracks[net]
        heights = sorted(found[net])
        for low, high in zip(heights, heights[1:]):
            if high - low < PAD + rules.MET3_SPACE:
                for layer in ("met3", "met4"):
                    shapes.rect(layer, x - PAD // 2, low, x + PAD // 2, high, net)
        wire(shapes, "met4", [(x, WIRE // 2), (x, heights[-1])], net)
        shapes.pin(net, "met4", x - WIRE // 2, 0, x + WIRE // 2, rules.PIN_LENGTH)


def ports(shapes, made, tracks, top_edge):
    """IBIAS down beside the integrator to the bottom edge, the inputs up to the top edge, DOUT at the top edge."""
    block, sampler = made["integrator"], made["sampler"]
    start, x = block.centre("IBIAS"), tracks["IBIAS"]
    wire(shapes, "met3", [start, (x, start[1])], "IBIAS")
    riser(shapes, (x, start[1]), "IBIAS")
    wire(shapes, "met4", [(x, start[1]), (x, WIRE // 2)], "IBIAS")
    shapes.pin("IBIAS", "met4", x - WIRE // 2, 0, x + WIRE // 2, rules.PIN_LENGTH)

    for net in ("INP", "INN"):
        x0, _, x1, y1 = block.pin(net)
        shapes.rect("met4", x0, y1 - rules.PIN_LENGTH, x1, top_edge, net)
        shapes.pin(net, "met4", x0, top_edge - rules.PIN_LENGTH, x1, top_edge)

    x0, _, x1, y1 = sampler.pin("DOUT")
    shapes.rect("met3", x0, y1 - rules.PIN_LENGTH, x1, top_edge, "DOUT")
    shapes.pin("DOUT", "met3", x0, top_edge - rules.PIN_LENGTH, x1, top_edge)


def build_shapes(sizes, library):
    """The placed cells and the block wiring."""
    made, slots = cells(sizes, library)
    tracks = floorplan(made, slots)
    count = len(slots)
    shapes = Shapes()

    outputs(shapes, made)
    chain(shapes, made, count)
    reset(shapes, made, tracks, count)
    supplies(shapes, made, slots, tracks)
    right_edge = max([cell.box[2] for cell in made.values()] + [tracks["VSS"] + STRAP_REACH])
    top_edge = max(cell.box[3] for cell in made.values())
    clocks(shapes, made, tracks, right_edge)
    ports(shapes, made, tracks, top_edge)
    check_ports(NAME, PORTS, shapes)
    return made, shapes


def make(sizes, library=None):
    """The laygo2 design of the integrating sampler from the sizes tables."""
    library = library if library is not None else build.read_sizes(PRIMITIVES)
    return assemble(NAME, *build_shapes(sizes, library))


def main(argv=None):
    needs = [NAME, "integrator", "latch_sampler", "strongarm", "inverter", "sense_inverter", "nor2", "delay_inverter"]
    return build.block_command(__doc__, NAME, PORTS, make, needs, argv)


if __name__ == "__main__":
    sys.exit(main())
