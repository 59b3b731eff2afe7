from pathlib import Path

import klayout.db as kdb
import pytest

from habitgrid.blocks import latch_sampler, placement, strongarm, symmetry
from habitgrid.checks import pins, rings
from habitgrid.netlist import integrating_sampler as netlist
from habitgrid.netlist.primitives import load
from habitgrid.tech import rules
from habitgrid.tech.draw import Shapes, write_gds

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "integrating_sampler.toml"
CELL = latch_sampler.NAME

# nets whose wiring mirrors its twin's, besides the core's own
TWINS = {**strongarm.EXCHANGE, "set": "reset", "reset": "set"}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch_sampler")
    cells = load(SIZES)
    made, wiring = latch_sampler.build_shapes(cells)
    gds = write_gds(placement.assemble(CELL, made, wiring), folder / f"{CELL}.gds")
    netlist.write(SIZES, netlist.PRIMITIVES, folder)
    _, windows = strongarm.build(cells["strongarm"])
    top = max(made[name].box[3] for name in ("sense_p", "sense_n"))
    return flattened(made, wiring), windows, gds, folder, top


def flattened(made, wiring):
    """The block wiring and every placed cell's shapes in block coordinates, on block nets."""
    shapes = Shapes()
    for cell in made.values():
        for element in cell.instance.native_elements.values():
            (x0, y0), (x1, y1) = element.xy
            shapes.rect(element.layer[0], *cell.moved((x0, y0, x1, y1)), cell.nets.get(element.netname, element.netname))
    shapes.extend(wiring)
    return shapes


def lower_band(shapes, top):
    """Shapes from the bottom of the block to the top of the sense inverters, clipped."""
    band = kdb.Box(-10 ** 7, -10 ** 7, 10 ** 7, top)
    clipped = []
    for layer, net, box in symmetry.design_shapes(shapes):
        part = box & band
        if not part.empty() and part.area() > 0:
            clipped.append((layer, net, part))
    return clipped


# mirror image

def test_sense_inverters_and_their_wiring_mirror_each_other(drawn):
    shapes, windows, _, _, top = drawn
    assert symmetry.faults(lower_band(shapes, top), TWINS, windows) == []


def test_output_wire_moved_by_a_grid_step_fails(drawn):
    shapes, windows, _, _, top = drawn
    moved = Shapes()
    for shape in shapes.elements.values():
        (x0, y0), (x1, y1) = shape.xy
        step = rules.GRID if shape.netname == "OUTP" and shape.layer[0] == "met3" else 0
        moved.rect(shape.layer[0], x0 + step, y0, x1 + step, y1, shape.netname)
    found = symmetry.faults(lower_band(moved, top), TWINS, windows)
    assert [fault.split(":")[0] for fault in found] == ["met3 OUTN", "met3 OUTP"]


def test_set_and_reset_wires_mirror_each_other_to_the_latch(drawn):
    shapes, *_ = drawn
    boxes = {net: sorted((int(s.xy[0][0]), int(s.xy[0][1]), int(s.xy[1][0]), int(s.xy[1][1]))
                         for s in shapes.elements.values() if s.netname == net and s.layer[0] == "met3")
             for net in ("set", "reset")}
    assert boxes["set"] and sorted((-x1, y0, -x0, y1) for x0, y0, x1, y1 in boxes["reset"]) == boxes["set"]


# rings, pins and ports

def test_every_device_sits_in_its_own_ring(drawn):
    _, _, gds, folder, _ = drawn
    library = sorted(folder.glob("*.spice"))
    assert rings.check(gds, CELL, folder / f"{CELL}.spice", library) == []


def test_every_device_of_the_block_is_counted(drawn):
    _, _, _, folder, _ = drawn
    library = sorted(folder.glob("*.spice"))
    core = rings.schematic_mos_count(folder / "strongarm.spice", "strongarm")
    counted = rings.schematic_mos_count(folder / f"{CELL}.spice", CELL, library)
    logic = sum(rings.schematic_mos_count(folder / f"{cell}.spice", cell)
                for cell, *_ in latch_sampler.INSTANCES.values())
    assert counted == core + logic


def test_every_pin_takes_a_landing_and_every_port_has_one(drawn):
    _, _, gds, _, _ = drawn
    assert pins.faults(gds, CELL) == []
    layout = kdb.Layout()
    layout.read(str(gds))
    assert {net for net, *_ in pins.pins(layout, layout.cell(CELL))} == set(latch_sampler.PORTS)


def test_ports_lie_on_the_block_edges(drawn):
    shapes, *_ = drawn
    x0, y0, x1, y1 = shapes.extent()
    edges = {}
    for net in ("INP", "INN", "CLK", "DOUT"):
        (a, b), (c, d) = shapes.pins[net][0].xy
        edges[net] = [name for name, touches in (("left", a == x0), ("bottom", b == y0), ("right", c == x1),
                                                  ("top", d == y1)) if touches]
    assert edges == {"INP": ["bottom"], "INN": ["bottom"], "CLK": ["left"], "DOUT": ["top"]}


# sizes

def test_missing_cell_table_is_refused(tmp_path):
    text = SIZES.read_text()
    start = text.index("[cell.nor2]")
    end = text.index("[cell.", start + 1)
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(text[:start] + text[end:])
    with pytest.raises(SystemExit, match=r"no \[cell.nor2\] table"):
        latch_sampler.main(["--sizes", str(sizes), "--gds", str(tmp_path), "--lef", str(tmp_path)])
