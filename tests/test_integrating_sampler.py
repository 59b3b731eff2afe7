from pathlib import Path

import klayout.db as kdb
import pytest

from habitgrid.blocks import integrating_sampler, integrator, latch_sampler, placement, symmetry
from habitgrid.checks import pins, rings
from habitgrid.netlist import integrating_sampler as netlist
from habitgrid.netlist.primitives import load
from habitgrid.tech import grids, rules
from habitgrid.tech.draw import Shapes, write_gds
from habitgrid.tech.mos import ParameterError

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "integrating_sampler.toml"
CELL = integrating_sampler.NAME
OUTPUTS = {"outp": "outn", "outn": "outp"}
CLOCKS = ["RSTN", "clock", "clock_n", "CLK"]


@pytest.fixture(scope="module")
def build():
    """The block's shapes at a given chain length, the integrator and the latch sampler drawn once for all."""
    blocks = {}

    def once(name, make):
        def made(*args):
            if name not in blocks:
                blocks[name] = make(*args)
            return blocks[name]
        return made

    library = load(netlist.PRIMITIVES)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(integrator, "make", once("integrator", integrator.make))
        patch.setattr(latch_sampler, "make", once("latch_sampler", latch_sampler.make))

        def shapes_at(stages=None):
            sizes = load(SIZES)
            if stages is not None:
                sizes[CELL]["delay_stages"] = stages
            return integrating_sampler.build_shapes(sizes, library)
        yield shapes_at


@pytest.fixture(scope="module")
def drawn(build, tmp_path_factory):
    folder = tmp_path_factory.mktemp(CELL)
    made, shapes = build()
    gds = write_gds(placement.assemble(integrating_sampler.NAME, made, shapes), folder / f"{CELL}.gds")
    netlist.write(SIZES, netlist.PRIMITIVES, folder)
    return made, shapes, gds, folder


@pytest.fixture(scope="module", params=[3, 9])
def placed(request, build):
    made, _ = build(request.param)
    return request.param, made


def wiring(shapes):
    """(layer, net, box) of the block wiring, pins left out."""
    return [(layer, net, box) for layer, net, box in symmetry.design_shapes(shapes) if not layer.endswith(".pin")]


def logic_metal(made):
    """(layer, block net, box) of the logic cells' metal on their ports."""
    found = []
    for name, cell in made.items():
        if name in ("integrator", "sampler"):
            continue
        for element in cell.instance.native_elements.values():
            if element.netname in cell.nets:
                (x0, y0), (x1, y1) = element.xy
                box = cell.moved((int(x0), int(y0), int(x1), int(y1)))
                found.append((element.layer[0], cell.nets[element.netname], kdb.Box(*box)))
    return found


def crossing(found, net, other):
    """Area in um2 where a wire of net crosses one of other on the next layer up or down."""
    regions = {}
    for layer, name, shape in found:
        regions.setdefault((layer, name), kdb.Region()).insert(shape)
    metals = ["met2", "met3", "met4"]
    area = 0
    for lower, upper in zip(metals, metals[1:]):
        for one, two in ((net, other), (other, net)):
            first = regions.get((lower, one), kdb.Region()).merged()
            second = regions.get((upper, two), kdb.Region()).merged()
            area += (first & second).area()
    return area / 1e6


def fan_out(made):
    """The window under the latch sampler above the channel, where the outputs part to its inputs."""
    sampler = made["sampler"].box
    axis = int(made["sampler"].instance.xy[0])
    half = (sampler[2] - sampler[0]) // 3
    return kdb.Box(axis - half, integrating_sampler.LEG - rules.LANDING, axis + half, sampler[1] + rules.LANDING)


def clipped(found, window):
    kept = []
    for layer, net, shape in found:
        part = shape & window
        if not part.empty() and part.area() > 0:
            kept.append((layer, net, part))
    return kept


# placement

def test_cells_stand_on_the_placement_grid(placed):
    _, made = placed
    pitch = grids.CONTACTED_POLY_PITCH
    assert {name: int(cell.instance.xy[0]) % pitch for name, cell in made.items()} == {name: 0 for name in made}
    assert all(int(cell.instance.xy[1]) % rules.GRID == 0 for cell in made.values())


def test_cells_do_not_overlap(placed):
    _, made = placed
    boxes = [kdb.Box(*cell.box) for cell in made.values()]
    assert all((one & two).empty() for index, one in enumerate(boxes) for two in boxes[index + 1:])


def facing(one, two):
    """The space between two boxes that face each other side by side or one above the other, else None."""
    if min(one[3], two[3]) > max(one[1], two[1]):
        return kdb.Box(min(one[2], two[2]), max(one[1], two[1]), max(one[0], two[0]), min(one[3], two[3]))
    if min(one[2], two[2]) > max(one[0], two[0]):
        return kdb.Box(max(one[0], two[0]), min(one[3], two[3]), min(one[2], two[2]), max(one[1], two[1]))
    return None


def test_each_stage_faces_the_next_with_no_cell_or_slot_between(placed):
    stages, made = placed
    chain = [made[f"delay{index}"] for index in range(1, stages + 1)]
    assert f"delay{stages + 1}" not in made
    for one, two in zip(chain, chain[1:]):
        space = facing(one.box, two.box)
        assert space is not None
        assert min(space.width(), space.height()) < min(one.box[2] - one.box[0], one.box[3] - one.box[1])
        others = [kdb.Box(*cell.box) for cell in made.values() if cell not in (one, two)]
        assert all((space & other).empty() or (space & other).area() == 0 for other in others)


def test_last_stage_stands_nearest_the_reset_pin(placed):
    stages, made = placed
    pin = made["integrator"].centre("RSTN")
    distance = {name: abs(cell.box[0] - pin[0]) + abs((cell.box[1] + cell.box[3]) // 2 - pin[1])
                for name, cell in made.items() if name.startswith("delay")}
    assert min(distance, key=distance.get) == f"delay{stages}"


# outputs

def test_outputs_mirror_each_other_under_the_latch_sampler(drawn):
    made, shapes, *_ = drawn
    assert symmetry.faults(clipped(wiring(shapes), fan_out(made)), OUTPUTS) == []


def test_output_leg_moved_by_a_grid_step_fails(drawn):
    made, shapes, *_ = drawn
    moved = Shapes()
    for shape in shapes.elements.values():
        (x0, y0), (x1, y1) = shape.xy
        step = rules.GRID if shape.netname == "outn" and shape.layer[0] == "met4" else 0
        moved.rect(shape.layer[0], x0 + step, y0, x1 + step, y1, shape.netname)
    faults = symmetry.faults(clipped(wiring(moved), fan_out(made)), OUTPUTS)
    assert [fault.split(":")[0] for fault in faults] == ["met4 outn", "met4 outp"]


def test_outputs_run_side_by_side_between_shields(drawn):
    _, shapes, *_ = drawn
    channel = integrating_sampler.CHANNEL
    spans = {}
    for layer, net, box in wiring(shapes):
        if layer == "met3" and box.height() == rules.MET3_WIDTH and box.center().y in channel.values():
            spans.setdefault(box.center().y, []).append((net, box.left, box.right))
    first = {y: min(found, key=lambda item: item[1]) for y, found in spans.items()}
    assert [first[channel[name]][0] for name in ("lower_shield", "outp", "outn", "upper_shield")] == \
        ["VSS", "outp", "outn", "VSS"]
    start = first[channel["outp"]][1]
    assert {first[channel[name]][1] for name in ("lower_shield", "outp", "outn", "upper_shield")} == {start}
    ends = {name: first[channel[name]][2] for name in ("lower_shield", "outp", "outn")}
    assert ends["lower_shield"] > ends["outp"] > ends["outn"]
    assert ends["outp"] - ends["outn"] == grids.BLOCK_PITCH


def test_reset_and_clocks_cross_both_outputs_alike(drawn):
    made, shapes, *_ = drawn
    found = wiring(shapes) + logic_metal(made)
    assert {net: crossing(found, net, "outp") for net in CLOCKS} == {net: crossing(found, net, "outn") for net in CLOCKS}


def test_reset_crossing_one_output_only_is_seen(drawn):
    made, shapes, *_ = drawn
    found = wiring(shapes) + logic_metal(made)
    column = next(shape for layer, net, shape in found if layer == "met4" and net == "outp")
    found.append(("met3", "RSTN", kdb.Box(column.left, column.center().y, column.right, column.center().y + rules.MET3_WIDTH)))
    assert crossing(found, "RSTN", "outp") > crossing(found, "RSTN", "outn")


# rings, pins and ports

def test_every_device_sits_in_its_own_ring(drawn):
    *_, gds, folder = drawn
    library = sorted(folder.glob("*.spice"))
    assert rings.check(gds, CELL, folder / f"{CELL}.spice", library) == []


def test_every_pin_takes_a_landing_and_every_port_has_one(drawn):
    *_, gds, _ = drawn
    assert pins.faults(gds, CELL) == []
    layout = kdb.Layout()
    layout.read(str(gds))
    assert {net for net, *_ in pins.pins(layout, layout.cell(CELL))} == set(integrating_sampler.PORTS)


def test_ports_lie_on_the_block_edges(drawn):
    made, shapes, *_ = drawn
    boxes = [cell.box for cell in made.values()] + [(box.left, box.bottom, box.right, box.top) for _, _, box in wiring(shapes)]
    x0, y0 = min(box[0] for box in boxes), min(box[1] for box in boxes)
    x1, y1 = max(box[2] for box in boxes), max(box[3] for box in boxes)
    edges = {}
    for net in integrating_sampler.PORTS:
        (a, b), (c, d) = shapes.pins[net][0].xy
        edges[net] = [name for name, touches in (("left", a == x0), ("bottom", b == y0), ("right", c == x1),
                                                  ("top", d == y1)) if touches]
    assert edges == {**{net: ["top"] for net in ("INP", "INN", "DOUT")},
                     **{net: ["bottom"] for net in ("VDD", "VSS", "IBIAS")}, "CLK": ["right"]}


# sizes

@pytest.mark.parametrize("stages", [8, 0])
def test_stage_count_that_is_not_odd_and_positive_is_refused(stages):
    sizes = load(SIZES)
    sizes[CELL]["delay_stages"] = stages
    with pytest.raises(ParameterError, match=f"delay_stages = {stages}, .* odd number"):
        integrating_sampler.stage_count(sizes)


def test_missing_cell_table_is_refused(tmp_path):
    text = SIZES.read_text()
    start = text.index("[cell.delay_inverter]")
    end = text.index("[cell.", start + 1)
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(text[:start] + text[end:])
    with pytest.raises(SystemExit, match=r"no \[cell.delay_inverter\] table"):
        integrating_sampler.main(["--sizes", str(sizes), "--gds", str(tmp_path), "--lef", str(tmp_path)])
