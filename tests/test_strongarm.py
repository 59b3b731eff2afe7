from pathlib import Path

import klayout.db as kdb
import pytest

from habitgrid.blocks import strongarm, symmetry
from habitgrid.checks import pins, rings
from habitgrid.netlist import integrating_sampler as netlist
from habitgrid.netlist.primitives import load
from habitgrid.tech import rules
from habitgrid.tech.draw import Shapes, design, write_gds
from habitgrid.tech.layers import gds_number
from habitgrid.tech.mos import ParameterError

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "integrating_sampler.toml"
CELL = strongarm.NAME


def written(shapes, windows, path):
    """The GDS of a set of shapes, and the windows moved as write_gds moves the cell to the origin."""
    x0, y0, _, _ = shapes.extent()
    return write_gds(design(CELL, shapes), path), [(a - x0, b - y0, c - x0, d - y0) for a, b, c, d in windows]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("strongarm")
    shapes, windows = strongarm.build(load(SIZES)[CELL])
    gds, gds_windows = written(shapes, windows, folder / f"{CELL}.gds")
    netlist.write(SIZES, netlist.PRIMITIVES, folder)
    return shapes, windows, gds, gds_windows, folder / f"{CELL}.spice"


# mirror image

def test_every_net_is_the_mirror_image_of_its_twin(drawn):
    shapes, windows, *_ = drawn
    assert symmetry.faults(symmetry.design_shapes(shapes), strongarm.EXCHANGE, windows) == []


def test_written_layers_and_labels_are_mirror_images(drawn):
    _, _, gds, gds_windows, _ = drawn
    assert symmetry.gds_faults(gds, CELL, strongarm.EXCHANGE, gds_windows) == []


def test_only_the_crossover_cores_differ(drawn):
    _, _, gds, _, _ = drawn
    found = symmetry.gds_faults(gds, CELL, strongarm.EXCHANGE)
    assert sorted(fault.split(":")[0] for fault in found) == ["li1.drawing", "met2.drawing"]


def test_half_shifted_by_a_grid_step_fails(drawn, tmp_path):
    shapes, windows, *_ = drawn
    shifted = Shapes()
    for shape in shapes.elements.values():
        (x0, y0), (x1, y1) = shape.xy
        step = rules.GRID if x0 >= 0 else 0
        shifted.rect(shape.layer[0], x0 + step, y0, x1 + step, y1, shape.netname)
    gds, gds_windows = written(shifted, windows, tmp_path / "shifted.gds")
    assert symmetry.gds_faults(gds, CELL, strongarm.EXCHANGE, gds_windows) != []


# input pair

def gate_centroids(gds, names):
    """Area centroid in nm of the gates on each labelled net, and the gate count."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(CELL)
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*gds_number(name)), name)
              for name in ("diff", "poly", "licon1", "li1", "mcon", "met1", "via", "met2")}
    for name in ("poly", "li1", "met1", "met2"):
        extractor.connect(layers[name])
    for cut, lower, upper in (("licon1", "poly", "li1"), ("mcon", "li1", "met1"), ("via", "met1", "met2")):
        extractor.connect(layers[cut])
        extractor.connect(layers[cut], layers[lower])
        extractor.connect(layers[cut], layers[upper])
    extractor.extract_netlist()
    labels = {text.text.string: extractor.probe_net(layers["met2"], kdb.Point(text.text.x, text.text.y)).cluster_id
              for text in top.shapes(layout.layer(*gds_number("met2", "label"))).each() if text.is_text()}
    gates = (kdb.Region(top.begin_shapes_rec(layout.layer(*gds_number("poly")))) &
             kdb.Region(top.begin_shapes_rec(layout.layer(*gds_number("diff"))))).merged()
    found = {}
    for gate in gates.each():
        net = extractor.probe_net(layers["poly"], gate.bbox().center())
        for name in names:
            if net is not None and net.cluster_id == labels[name]:
                area, x, y, count = found.get(name, (0, 0, 0, 0))
                centre = gate.bbox().center()
                found[name] = (area + gate.area(), x + gate.area() * centre.x, y + gate.area() * centre.y, count + 1)
    return {name: ((x / area, y / area), count) for name, (area, x, y, count) in found.items()}


def test_input_pair_halves_share_a_centroid(drawn):
    _, _, gds, _, _ = drawn
    found = gate_centroids(gds, ["INP", "INN"])
    assert found["INP"][1] == found["INN"][1] == 2
    assert found["INP"][0] == pytest.approx(found["INN"][0], abs=1)


# rings and pins

def test_every_device_sits_in_its_own_ring(drawn):
    _, _, gds, _, schematic = drawn
    assert rings.check(gds, CELL, schematic) == []


def test_every_pin_takes_a_landing(drawn):
    _, _, gds, _, _ = drawn
    assert pins.faults(gds, CELL) == []
    layout = kdb.Layout()
    layout.read(str(gds))
    assert {net for net, *_ in pins.pins(layout, layout.cell(CELL))} == set(strongarm.PORTS)


# sizes the floorplan refuses

@pytest.mark.parametrize("key, value, words", [
    ("input_fingers", 4, "input_fingers = 4, and the floorplan draws 2"),
    ("cross_nfet_fingers", 2, "cross_nfet_fingers = 2, and the floorplan draws 1"),
    ("tail_width", 0.425, "tail_width = 0.425 um is not a whole number of 10 nm steps"),
    ("tail_length", 0.145, "tail_length = 0.145 um is under the limit of 0.15 um"),
])
def test_sizes_past_a_limit_are_refused(key, value, words):
    cell = dict(load(SIZES)[CELL], **{key: value})
    with pytest.raises(ParameterError, match=words):
        strongarm.devices(cell)


def test_sizes_on_the_limits_are_drawn():
    cell = dict(load(SIZES)[CELL], tail_width=0.43, tail_length=0.15)
    assert strongarm.devices(cell)["tail"] == strongarm.Device(430, 150)


def test_missing_size_is_refused():
    cell = {key: value for key, value in load(SIZES)[CELL].items() if key != "precharge_width"}
    with pytest.raises(ParameterError, match="no precharge_width"):
        strongarm.devices(cell)


# the check itself

def square(layer, net, x, size=100):
    return layer, net, kdb.Box(x, 0, x + size, size)


PAIR = {"A": "B", "B": "A"}

# a shared shape across the axis, wider than every case, so that the axis stays at x = 0
AXIS = ("met1", "S", kdb.Box(-400, 200, 400, 300))


def test_check_passes_exchanged_twins_and_fails_twins_of_one_net_in_either_order():
    assert symmetry.faults([AXIS, square("met1", "A", -300), square("met1", "B", 200)], PAIR) == []
    for net in ("A", "B"):
        found = symmetry.faults([AXIS, square("met1", net, -300), square("met1", net, 200)], PAIR)
        assert [fault.split(" unlike")[0] for fault in found] == [f"met1 {net}: 0.020000 um2"]


def test_check_fails_a_twin_one_grid_step_off():
    assert symmetry.faults([AXIS, square("met1", "A", -300), square("met1", "B", 205)], PAIR) != []


def test_check_excuses_only_what_lies_inside_a_window():
    shapes = [AXIS, square("li1", "A", 100)]
    assert symmetry.faults(shapes, PAIR, [(100, 0, 200, 100), (-200, 0, -100, 100)]) == []
    found = symmetry.faults(shapes, PAIR, [(105, 0, 200, 100), (-200, 0, -105, 100)])
    assert found and all(fault.startswith("li1 A: 0.000500 um2") for fault in found), found


def test_check_fails_bad_input(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream")
    assert "cannot read" in symmetry.gds_faults(garbled, CELL, PAIR)[0]
    assert "cannot read" in symmetry.gds_faults(tmp_path / "absent.gds", CELL, PAIR)[0]
    assert symmetry.faults([], PAIR) == ["no shapes to compare"]
    assert "but B not back to A" in symmetry.faults([AXIS], {"A": "B"})[0]


def test_check_fails_a_missing_cell(drawn):
    _, _, gds, _, _ = drawn
    assert symmetry.gds_faults(gds, "latch", PAIR) == [f"GDS {gds}: no cell named latch"]


# command

def test_command_writes_layout_and_abstract(tmp_path):
    assert strongarm.main(["--sizes", str(SIZES), "--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef")]) == 0
    assert (tmp_path / "gds" / f"{CELL}.gds").stat().st_size > 0
    assert f"MACRO {CELL}" in (tmp_path / "lef" / f"{CELL}.lef").read_text()
