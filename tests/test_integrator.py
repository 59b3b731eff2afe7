from pathlib import Path

import klayout.db as kdb
import pytest

from habitgrid.blocks import integrator, placement, symmetry
from habitgrid.checks import pins, rings
from habitgrid.netlist import integrating_sampler as netlist
from habitgrid.netlist.primitives import load
from habitgrid.tech import grids, rules
from habitgrid.tech.draw import Shapes, write_gds

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "integrating_sampler.toml"
CELL = integrator.NAME
OUTPUTS = {"OUTP": "OUTN", "OUTN": "OUTP"}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("integrator")
    made, shapes = integrator.build_shapes(load(SIZES), load(netlist.PRIMITIVES))
    gds = write_gds(placement.assemble(integrator.NAME, made, shapes), folder / f"{CELL}.gds")
    netlist.write(SIZES, netlist.PRIMITIVES, folder)
    return made, shapes, gds, folder


def block_shapes(made, shapes):
    """(layer, block net, box) of the wiring and of every placed cell's metal."""
    found = [(layer, net, box) for layer, net, box in symmetry.design_shapes(shapes) if not layer.endswith(".pin")]
    for cell in made.values():
        for element in cell.instance.native_elements.values():
            (x0, y0), (x1, y1) = element.xy
            box = cell.moved((int(x0), int(y0), int(x1), int(y1)))
            found.append((element.layer[0], cell.nets.get(element.netname, element.netname), kdb.Box(*box)))
    return found


def capacitor_window(made):
    """The capacitors, the gap between them and the wiring above the channel's VSS track."""
    left, right = made["capacitor_p"].box, made["capacitor_n"].box
    return kdb.Box(left[0], left[1] - 2 * rules.LANDING, right[2], right[3])


def clipped(found, window):
    kept = []
    for layer, net, shape in found:
        part = shape & window
        if not part.empty() and part.area() > 0:
            kept.append((layer, net, part))
    return kept


# placement

def test_cells_stand_on_the_placement_grid(drawn):
    made, *_ = drawn
    pitch = grids.CONTACTED_POLY_PITCH
    assert {name: int(cell.instance.xy[0]) % pitch for name, cell in made.items()} == {name: 0 for name in made}


def test_cells_do_not_overlap(drawn):
    made, *_ = drawn
    boxes = [kdb.Box(*cell.box) for cell in made.values()]
    assert all((one & two).empty() for index, one in enumerate(boxes) for two in boxes[index + 1:])


# capacitors and outputs

def test_capacitors_and_their_outputs_mirror_each_other(drawn):
    made, shapes, *_ = drawn
    found = clipped(block_shapes(made, shapes), capacitor_window(made))
    assert symmetry.faults(found, OUTPUTS) == []


def test_output_stub_moved_by_a_grid_step_fails(drawn):
    made, shapes, *_ = drawn
    moved = Shapes()
    for shape in shapes.elements.values():
        (x0, y0), (x1, y1) = shape.xy
        step = rules.GRID if shape.netname == "OUTN" and shape.layer[0] == "met4" else 0
        moved.rect(shape.layer[0], x0 + step, y0, x1 + step, y1, shape.netname)
    found = clipped(block_shapes(made, moved), capacitor_window(made))
    assert [fault.split(":")[0] for fault in symmetry.faults(found, OUTPUTS)] == ["met4 OUTN", "met4 OUTP"]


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


def test_reset_crosses_both_outputs_alike(drawn):
    made, shapes, *_ = drawn
    found = block_shapes(made, shapes)
    assert crossing(found, "RSTN", "OUTP") == crossing(found, "RSTN", "OUTN") > 0


def test_reset_crossing_one_output_only_is_seen(drawn):
    made, shapes, *_ = drawn
    found = block_shapes(made, shapes)
    column = next(shape for layer, net, shape in found if layer == "met4" and net == "OUTP")
    found.append(("met3", "RSTN", kdb.Box(column.left, column.bottom, column.right, column.bottom + rules.MET3_WIDTH)))
    assert crossing(found, "RSTN", "OUTP") > crossing(found, "RSTN", "OUTN")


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
    assert {net for net, *_ in pins.pins(layout, layout.cell(CELL))} == set(integrator.PORTS)


def test_ports_lie_on_the_block_edges(drawn):
    made, shapes, *_ = drawn
    boxes = [cell.box for cell in made.values()] + [(int(s.xy[0][0]), int(s.xy[0][1]), int(s.xy[1][0]), int(s.xy[1][1]))
                                                   for s in shapes.elements.values()]
    x0, y0 = min(box[0] for box in boxes), min(box[1] for box in boxes)
    x1, y1 = max(box[2] for box in boxes), max(box[3] for box in boxes)
    edges = {}
    for net in integrator.PORTS:
        (a, b), (c, d) = shapes.pins[net][0].xy
        edges[net] = [name for name, touches in (("left", a == x0), ("bottom", b == y0), ("right", c == x1),
                                                  ("top", d == y1)) if touches]
    assert edges == {"INP": ["top"], "INN": ["top"], **{net: ["right"] for net in
                                                         ("VDD", "VSS", "IBIAS", "RSTN", "OUTP", "OUTN")}}


def test_channel_ports_stand_in_track_order(drawn):
    _, shapes, *_ = drawn
    right = sorted((int(pin.xy[0][1]), net) for net in integrator.PORTS for pin in shapes.pins[net]
                   if net not in ("INP", "INN", "IBIAS"))
    assert [net for _, net in right] == list(integrator.CHANNEL.values())
    assert {y2 - y1 for (y1, _), (y2, _) in zip(right, right[1:])} == {grids.BLOCK_PITCH}


# sizes

def test_column_off_its_bus_is_refused(monkeypatch):
    monkeypatch.setitem(integrator.COLUMNS, "tail", 60000)
    with pytest.raises(ValueError, match="off the S bus of pair"):
        integrator.build_shapes(load(SIZES), load(netlist.PRIMITIVES))


def test_missing_cell_table_is_refused(tmp_path):
    text = SIZES.read_text()
    start = text.index("[cell.integrator]")
    end = text.index("[cell.", start + 1)
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(text[:start] + text[end:])
    with pytest.raises(SystemExit, match=r"no \[cell.integrator\] table"):
        integrator.main(["--sizes", str(sizes), "--gds", str(tmp_path), "--lef", str(tmp_path)])
