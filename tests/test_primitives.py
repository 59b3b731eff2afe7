import re
from pathlib import Path

import klayout.db as kdb
import laygo2.object.physical as physical
import pytest

from habitgrid import build
from habitgrid.abstract import abstract
from habitgrid.checks import rings
from habitgrid.netlist import primitives as netlist
from habitgrid.ports import PortError
from habitgrid.primitives import library, logic
from habitgrid.tech.draw import write_gds
from habitgrid.tech.layers import gds_number
from habitgrid.tech.mos import ParameterError

CASES = Path(__file__).resolve().parent / "cases"
CONDUCTORS = ["poly", "tap", "li1", "met1", "met2"]
CUTS = [("licon1", ["poly", "tap", "sd"], "li1"), ("mcon", ["li1"], "met1"), ("via", ["met1"], "met2")]


def body_net_name(cell):
    return "VDD" if cell.parameters["device"] == "pfet" else "VSS"


def read(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def regions(gds):
    """Merged region of every drawing layer of the top cell."""
    layout, top = read(gds)
    names = ["nwell", "diff", "tap", "poly", "psdm", "nsdm"]
    return {name: kdb.Region(top.begin_shapes_rec(layout.layer(*gds_number(name)))).merged() for name in names}


def inside_point(polygon):
    """A point inside a rectilinear polygon."""
    part = next(iter(polygon.decompose_trapezoids(kdb.Polygon.TD_simple)))
    return part.bbox().center()


class Nets:
    """Connectivity of a written cell through the cuts, source and drain split from the gates."""

    def __init__(self, gds):
        self.layout, self.top = read(gds)
        self.extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.top, []))
        self.layers = {}
        for name in ["diff", *CONDUCTORS, *[cut for cut, _, _ in CUTS]]:
            self.layers[name] = self.extractor.make_layer(self.layout.layer(*gds_number(name)), name)
        self.layers["sd"] = self.layers["diff"] - self.layers["poly"]
        self.extractor.register(self.layers["sd"], "sd")
        for name in [*CONDUCTORS, "sd"]:
            self.extractor.connect(self.layers[name])
        for cut, lowers, upper in CUTS:
            self.extractor.connect(self.layers[cut])
            self.extractor.connect(self.layers[cut], self.layers[upper])
            for lower in lowers:
                self.extractor.connect(self.layers[cut], self.layers[lower])
        self.extractor.extract_netlist()

    def at(self, layer, point):
        net = self.extractor.probe_net(self.layers[layer], point)
        return None if net is None else net.cluster_id

    def label(self, name):
        """Net of the pin labelled name, on whichever metal carries the label."""
        for metal in ["li1", "met1", "met2"]:
            for shape in self.top.shapes(self.layout.layer(*gds_number(metal, "label"))).each():
                if shape.is_text() and shape.text.string == name:
                    return self.at(metal, kdb.Point(shape.text.x, shape.text.y))
        raise AssertionError(f"no label {name}")

    def pieces(self, window, layers):
        """(layer, point, net) of every piece of the given layers inside a window."""
        found = []
        for layer in layers:
            clipped = self.layers[layer] & kdb.Region(window)
            for polygon in clipped.each():
                point = inside_point(polygon)
                found.append((layer, point, self.at(layer, point)))
        return found


# dummies

def gates(layers, in_well=None):
    """Gate polygons, only those in the n-well or only those outside it when in_well is given."""
    found = (layers["poly"] & layers["diff"]).merged()
    if in_well is not None:
        found = found.interacting(layers["nwell"]) if in_well else found.not_interacting(layers["nwell"])
    return list(found.each())


def dummy_ends(gds, body_name, dummies, source_name=None, in_well=None):
    """Per row of fingers, the end finger pieces off the body net, the finger count, and whether an inner finger is on it.

    The inner side of the innermost dummy may sit on the source net, where the dummies share the source column.
    """
    nets = Nets(gds)
    body = nets.label(body_name)
    assert body is not None
    source = nets.label(source_name) if source_name else body
    layers = regions(gds)
    rows = {}
    for polygon in gates(layers, in_well):
        box = polygon.bbox()
        rows.setdefault((box.bottom, box.top), []).append(box)
    found = []
    for _, row in sorted(rows.items()):
        row.sort(key=lambda box: box.left)
        stray = []
        for index, box in enumerate(row[:dummies] + row[-dummies:]):
            middle = box.center().y
            outer, inner = kdb.Point(box.left - 20, middle), kdb.Point(box.right + 20, middle)
            if index >= dummies:
                outer, inner = inner, outer
            innermost = index in (dummies - 1, dummies)
            stray += [(layer, str(point)) for layer, point in [("poly", box.center()), ("sd", outer)] if nets.at(layer, point) != body]
            if nets.at("sd", inner) not in ({body, source} if innermost else {body}):
                stray.append(("sd", str(inner)))
        inner = {nets.at("poly", box.center()) for box in row[dummies:-dummies]}
        found.append((stray, len(row), body in inner or None in inner))
    return found


def test_end_fingers_are_dummies_tied_to_body(cell):
    source = "S" if cell.kind in ("mos_row", "differential_pair") else None
    rows = dummy_ends(cell.gds, body_net_name(cell), cell.parameters["dummies"], source)
    two_rows = cell.kind == "cascode_mirror" or cell.parameters.get("arrangement") == "common_centroid"
    assert len(rows) == (2 if two_rows else 1)
    for stray, count, inner_on_body in rows:
        assert stray == []
        assert count > 2 * cell.parameters["dummies"]
        assert not inner_on_body


def test_untied_dummy_is_caught(tmp_path, cells):
    layout, top = read(cells["nmos_row"].gds)
    top.shapes(layout.layer(*gds_number("mcon"))).clear()
    layout.write(str(tmp_path / "untied.gds"))
    [(stray, _, _)] = dummy_ends(tmp_path / "untied.gds", "VSS", 1, "S")
    assert {layer for layer, _ in stray} == {"poly", "sd"}


def test_dummy_on_the_drain_is_caught(cells):
    # the inner side of an abutted dummy is the source column, never the drain
    [(stray, _, _)] = dummy_ends(cells["nmos_row"].gds, "VSS", 1, "D")
    assert stray and {layer for layer, _ in stray} == {"sd"}


def test_end_fingers_tied_in_laygo2_shapes(cell):
    body = body_net_name(cell)
    dummies = cell.parameters["dummies"]
    rects = [item for _, item in cell.design.items() if type(item) is physical.Rect]
    diffs = [item.xy.tolist() for item in rects if item.layer[0] == "diff"]
    rows = {}
    for item in rects:
        if item.layer[0] != "poly":
            continue
        (x0, y0), (x1, y1) = item.xy.tolist()
        for (a0, b0), (a1, b1) in diffs:
            if a0 < x0 and x1 < a1 and y0 < b0 and b1 < y1:
                rows.setdefault((b0, b1), []).append((x0, item.netname))
    assert rows
    for row in rows.values():
        row.sort()
        nets = [net for _, net in row]
        assert set(nets[:dummies] + nets[-dummies:]) == {body}
        assert body not in nets[dummies:-dummies]


# differential pair

def neighbour_kinds(rows):
    """Neighbours of each half over every row as same half, other half or dummy, with a dummy at both ends of a row."""
    kinds = {"P": set(), "N": set()}
    for order in [rows] if isinstance(rows, str) else rows:
        padded = "D" + order + "D"
        for index in range(1, len(padded) - 1):
            for neighbour in (padded[index - 1], padded[index + 1]):
                kinds[padded[index]].add("dummy" if neighbour == "D" else "same" if neighbour == padded[index] else "other")
    return kinds


@pytest.mark.parametrize("arrangement, fingers", [
    ("interdigitated", 2), ("interdigitated", 3), ("interdigitated", 4), ("interdigitated", 5),
    ("common_centroid", 2), ("common_centroid", 4), ("common_centroid", 6),
])
def test_pair_halves_have_same_neighbours(arrangement, fingers):
    rows = library.pair_order(fingers, arrangement)
    assert sum(row.count("P") for row in rows) == sum(row.count("N") for row in rows) == fingers
    kinds = neighbour_kinds(rows)
    assert kinds["P"] == kinds["N"], rows


@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_common_centroid_pair_shares_centroid(fingers):
    rows = library.pair_order(fingers, "common_centroid")
    positive = [(index, row) for row, order in enumerate(rows) for index, unit in enumerate(order) if unit == "P"]
    negative = [(index, row) for row, order in enumerate(rows) for index, unit in enumerate(order) if unit == "N"]
    assert len(positive) == len(negative) == fingers
    assert sum(x for x, _ in positive) == sum(x for x, _ in negative)
    assert sum(y for _, y in positive) == sum(y for _, y in negative)


def test_neighbour_kinds_tell_halves_apart():
    assert neighbour_kinds("PPNN") == {"P": {"dummy", "same", "other"}, "N": {"dummy", "same", "other"}}
    assert neighbour_kinds("PNNP") == {"P": {"dummy", "other"}, "N": {"same", "other"}}
    assert neighbour_kinds(["PN", "NP"]) == {"P": {"dummy", "other"}, "N": {"dummy", "other"}}
    assert neighbour_kinds("NNPP") != neighbour_kinds("NPPN")


@pytest.mark.parametrize("name", ["pair_interdigitated", "pair_centroid"])
def test_pair_gate_fingers_match_in_laygo2_shapes(cells, name):
    cell = cells[name]
    rects = [item for _, item in cell.design.items() if type(item) is physical.Rect]
    diffs = [item.xy for item in rects if item.layer[0] == "diff"]
    fingers = {"GP": [], "GN": []}
    for item in rects:
        if item.layer[0] != "poly" or item.netname not in fingers:
            continue
        (x0, y0), (x1, y1) = item.xy
        if any(a[0] <= x0 and x1 <= b[0] and y0 < a[1] and b[1] < y1 for a, b in diffs):
            fingers[item.netname].append((int(x1 - x0), int(y1 - y0)))
    assert len(fingers["GP"]) == len(fingers["GN"]) == cell.parameters["fingers"]
    assert sorted(fingers["GP"]) == sorted(fingers["GN"])


@pytest.mark.parametrize("name", ["pair_interdigitated", "pair_centroid"])
def test_pair_gates_match_in_gds(cells, name):
    cell = cells[name]
    nets = Nets(cell.gds)
    layers = regions(cell.gds)
    halves = {nets.label("GP"): "P", nets.label("GN"): "N"}
    assert len(halves) == 2
    gates = []
    for polygon in (layers["poly"] & layers["diff"]).merged().each():
        net = nets.at("poly", inside_point(polygon))
        if net in halves:
            box = polygon.bbox()
            gates.append((box.bottom, box.left, halves[net], box.width(), box.height()))
    gates.sort()
    rows = {}
    for bottom, _, half, _, _ in gates:
        rows[bottom] = rows.get(bottom, "") + half
    assert list(rows.values()) == library.pair_order(cell.parameters["fingers"], cell.parameters["arrangement"])
    sizes = {half: sorted((width, height) for _, _, unit, width, height in gates if unit == half) for half in "PN"}
    assert sizes["P"] == sizes["N"]


# guard rings

def only_hole(region, what):
    """The hole of a region that must be one polygon with one hole."""
    polygons = list(region.each())
    assert len(polygons) == 1, f"{what}: {len(polygons)} polygons"
    assert polygons[0].holes() == 1, f"{what}: {polygons[0].holes()} holes"
    return kdb.Region(kdb.Polygon(list(polygons[0].each_point_hole(0))))


def test_rings_closed_round_every_diffusion(cell):
    layers = regions(cell.gds)
    ptap = (layers["tap"] & layers["psdm"]).merged()
    ntap = (layers["tap"] & layers["nsdm"]).merged()
    assert not layers["diff"].is_empty()
    if cell.parameters["device"] == "nfet":
        hole = only_hole(ptap, "p-tap")
        assert (layers["diff"] - hole).is_empty()
        assert ntap.is_empty()
        assert layers["nwell"].is_empty()
    else:
        inner = only_hole(ntap, "n-tap")
        outer = only_hole(ptap, "p-tap")
        assert (layers["diff"] - inner).is_empty()
        assert (ntap - layers["nwell"]).is_empty()
        assert (ptap & layers["nwell"]).is_empty()
        assert (layers["nwell"] - outer).is_empty()


def test_cut_ring_is_caught(tmp_path, cells):
    layout, top = read(cells["nmos_row"].gds)
    tap = layout.layer(*gds_number("tap"))
    ring = kdb.Region(top.shapes(tap)).merged()
    box = ring.bbox()
    cut = kdb.Box(box.center().x - 100, box.bottom, box.center().x + 100, box.top)
    top.shapes(tap).clear()
    top.shapes(tap).insert(ring - kdb.Region(cut))
    layout.write(str(tmp_path / "cut.gds"))
    layers = regions(tmp_path / "cut.gds")
    with pytest.raises(AssertionError, match="p-tap"):
        only_hole((layers["tap"] & layers["psdm"]).merged(), "p-tap")


# logic cells

def logic_schematic(cell, folder):
    """The schematic that the netlist writer gives a sample logic cell."""
    path = folder / f"{cell.name}.spice"
    path.write_text(netlist.subcircuit(cell.name, dict(primitive=cell.kind, **cell.parameters, ports=logic.ports(cell.kind))))
    return path


def test_logic_devices_pass_the_ring_check(logic_cell, tmp_path):
    assert rings.check(logic_cell.gds, logic_cell.name, logic_schematic(logic_cell, tmp_path)) == []


def test_logic_rings_closed_round_each_row(logic_cell):
    layers = regions(logic_cell.gds)
    ptap = ((layers["tap"] & layers["psdm"]) - layers["nwell"]).merged()
    ntap = (layers["tap"] & layers["nsdm"]).merged()
    nfets = layers["diff"].not_interacting(layers["nwell"])
    pfets = layers["diff"].interacting(layers["nwell"])
    assert not nfets.is_empty() and not pfets.is_empty()
    assert (nfets - only_hole(ptap, "p-tap")).is_empty()
    assert (pfets - only_hole(ntap, "n-tap")).is_empty()
    assert (pfets - layers["nwell"]).is_empty()
    assert (ntap - layers["nwell"]).is_empty()
    assert (layers["tap"] & layers["psdm"] & layers["nwell"]).is_empty()


@pytest.mark.parametrize("body, in_well", [("VSS", False), ("VDD", True)])
def test_logic_end_fingers_are_dummies_tied_to_body(logic_cell, body, in_well):
    [(stray, count, inner_on_body)] = dummy_ends(logic_cell.gds, body, 1, in_well=in_well)
    assert stray == []
    assert count == len(logic.INPUTS[logic_cell.kind]) + 2
    assert not inner_on_body


def gate_neighbours(gds, in_well):
    """(left, gate, right) nets of every finger of a row that is not on a supply, left to right, by their pin names."""
    nets = Nets(gds)
    labels = [shape.text.string for metal in ("met1", "met2")
              for shape in nets.top.shapes(nets.layout.layer(*gds_number(metal, "label"))).each() if shape.is_text()]
    names = {nets.label(name): name for name in labels}
    found = []
    for polygon in sorted(gates(regions(gds), in_well), key=lambda polygon: polygon.bbox().left):
        box = polygon.bbox()
        middle = box.center().y
        left, right = kdb.Point(box.left - 20, middle), kdb.Point(box.right + 20, middle)
        gate = names.get(nets.at("poly", box.center()), "inner")
        if gate not in ("VDD", "VSS"):
            found.append((names.get(nets.at("sd", left), "inner"), gate, names.get(nets.at("sd", right), "inner")))
    return found


LOGIC_ROWS = {
    "inverter": {False: [("Y", "A", "VSS")], True: [("Y", "A", "VDD")]},
    "nand2": {False: [("Y", "A", "inner"), ("inner", "B", "VSS")], True: [("Y", "A", "VDD"), ("VDD", "B", "Y")]},
    "nor2": {False: [("Y", "A", "VSS"), ("VSS", "B", "Y")], True: [("Y", "A", "inner"), ("inner", "B", "VDD")]},
}


@pytest.mark.parametrize("in_well", [False, True])
def test_logic_fingers_in_order_with_a_at_y(logic_cell, in_well):
    assert gate_neighbours(logic_cell.gds, in_well) == LOGIC_ROWS[logic_cell.kind][in_well]


@pytest.mark.parametrize("kind, in_well, supply", [("nand2", False, "VSS"), ("nor2", True, "VDD")])
def test_swapped_series_stack_is_caught(monkeypatch, tmp_path, kind, in_well, supply):
    monkeypatch.setitem(logic.INPUTS, kind, ["B", "A"])
    gds = write_gds(library.KINDS[kind]("swapped", 0.42, 0.42, 0.5), tmp_path / "swapped.gds")
    assert gate_neighbours(gds, in_well) == [("Y", "B", "inner"), ("inner", "A", supply)]


def test_logic_supply_pins_on_outer_ring_sides(logic_cell):
    layout, top = read(logic_cell.gds)
    heights = {}
    for shape in top.shapes(layout.layer(*gds_number("met1", "label"))).each():
        heights[shape.text.string] = shape.text.y
    assert heights["VSS"] < top.bbox().bottom + 1000 and heights["VDD"] > top.bbox().top - 1000


# abstract

def lef_pins(text):
    return re.findall(r"^  PIN (\S+)$", text, re.MULTILINE)


def test_abstract_pin_per_port_and_size(cell, tmp_path):
    ports = sorted({item.netname for _, item in cell.design.items() if isinstance(item, physical.Pin)})
    assert body_net_name(cell) in ports
    text = abstract(cell.gds, cell.name, ports, cell.kind)
    assert sorted(lef_pins(text)) == ports
    for port in ports:
        block = text.split(f"  PIN {port}\n", 1)[1].split(f"  END {port}\n", 1)[0]
        assert "RECT" in block, port
    layout, top = read(cell.gds)
    width, height = re.search(r"SIZE (\S+) BY (\S+) ;", text).groups()
    assert round(float(width) * 1000) == top.bbox().width()
    assert round(float(height) * 1000) == top.bbox().height()


def test_abstract_of_logic_cell_names_its_ports(logic_cell):
    ports = logic.ports(logic_cell.kind)
    text = abstract(logic_cell.gds, logic_cell.name, ports, logic_cell.kind)
    assert lef_pins(text) == ports
    assert "USE POWER" in text.split("  PIN VDD\n")[1].split("  END VDD")[0]
    assert "USE GROUND" in text.split("  PIN VSS\n")[1].split("  END VSS")[0]


def pin_block(text, port):
    return text.split(f"  PIN {port}\n")[1].split(f"  END {port}")[0]


def test_abstract_of_row_names_its_ports(cells):
    text = abstract(cells["nmos_row"].gds, "nmos_row", ["D", "G", "S", "VSS"], "mos_row")
    assert lef_pins(text) == ["D", "G", "S", "VSS"]
    assert "USE GROUND" in pin_block(text, "VSS")


@pytest.mark.parametrize("port, direction, use", [("D", "OUTPUT", "ANALOG"), ("G", "INPUT", "ANALOG"),
                                                  ("S", "INPUT", "ANALOG"), ("VSS", "INOUT", "GROUND")])
def test_abstract_takes_directions_from_the_port_table(cells, port, direction, use):
    block = pin_block(abstract(cells["nmos_row"].gds, "nmos_row", ["D", "G", "S", "VSS"], "mos_row"), port)
    assert f"DIRECTION {direction} ;" in block and f"USE {use} ;" in block


def test_numbered_switch_ports_take_their_letter(cells):
    ports = ["G0", "G1", "G2", "D0", "D1", "D2", "S0", "S1", "S2", "VDD", "VSS"]
    text = abstract(cells["switches_separate"].gds, "switches_separate", ports, "switch_array")
    assert "DIRECTION INPUT ;" in pin_block(text, "G2") and "DIRECTION OUTPUT ;" in pin_block(text, "D0")
    assert "DIRECTION INPUT ;" in pin_block(text, "S1")


def test_abstract_refuses_a_port_that_the_table_lacks(cells):
    with pytest.raises(PortError, match="of nand2 gives no direction for D"):
        abstract(cells["nmos_row"].gds, "nmos_row", ["D", "G", "S", "VSS"], "nand2")
    with pytest.raises(PortError, match="no port table for cells of kind nokind"):
        abstract(cells["nmos_row"].gds, "nmos_row", ["D", "G", "S", "VSS"], "nokind")


def test_obstructions_and_pins_cover_every_metal(cells):
    text = abstract(cells["nmos_row"].gds, "nmos_row", ["D", "G", "S", "VSS"], "mos_row")
    layout, top = read(cells["nmos_row"].gds)
    shift = kdb.Trans(-top.bbox().left, -top.bbox().bottom)
    blocked = {}
    for layer, box in re.findall(r"LAYER (\S+) ;\n((?:\s+RECT [^\n]+\n)+)", text):
        for rect in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", box):
            edges = [round(float(value) * 1000) for value in rect]
            blocked.setdefault(layer, kdb.Region()).insert(kdb.Box(*edges))
    for metal in ("li1", "met1", "met2"):
        drawn = kdb.Region(top.shapes(layout.layer(*gds_number(metal)))).transformed(shift)
        assert not drawn.is_empty()
        assert (drawn - blocked[metal]).is_empty(), metal
    assert "met3" not in blocked


def test_abstract_refuses_port_without_pin(cells):
    with pytest.raises(ValueError, match="GATE"):
        abstract(cells["nmos_row"].gds, "nmos_row", ["D", "G", "GATE", "S", "VSS"], "mos_row")


def without(gds, path, purpose, net):
    """A copy of a cell with the pin shapes or labels of one net removed."""
    layout, top = read(gds)
    for metal in ["li1", "met1", "met2"]:
        labels = top.shapes(layout.layer(*gds_number(metal, "label")))
        points = [kdb.Point(shape.text.x, shape.text.y) for shape in labels.each() if shape.text.string == net]
        target = top.shapes(layout.layer(*gds_number(metal, purpose)))
        doomed = [shape for shape in target.each()
                  if (shape.is_text() and shape.text.string == net)
                  or (not shape.is_text() and any(shape.bbox().contains(point) for point in points))]
        for shape in doomed:
            target.erase(shape)
    layout.write(str(path))
    return path


@pytest.mark.parametrize("purpose", ["label", "pin"])
def test_abstract_refuses_port_missing_from_gds(cells, tmp_path, purpose):
    gds = without(cells["nmos_row"].gds, tmp_path / "nmos_row.gds", purpose, "G")
    with pytest.raises(ValueError, match=r"\bG\b"):
        abstract(gds, "nmos_row", ["D", "G", "S", "VSS"], "mos_row")


def test_abstract_refuses_missing_cell(cells):
    with pytest.raises(ValueError, match="nmos_row_x"):
        abstract(cells["nmos_row"].gds, "nmos_row_x", ["D"], "mos_row")


# sizes file

@pytest.mark.parametrize("name, reason", [
    ("primitives_absent.toml", "cannot read sizes file"),
    ("primitives_garbled.toml", "is not valid TOML"),
    ("primitives_no_cells.toml", "no [cell.NAME] tables"),
    ("primitives_empty_cell.toml", "no [cell.NAME] tables"),
])
def test_unusable_sizes_file_fails_with_its_name(name, reason):
    with pytest.raises(SystemExit) as error:
        build.read_sizes(CASES / name)
    assert str(CASES / name) in str(error.value)
    assert reason in str(error.value)


def test_sizes_file_cells_read():
    cells = build.read_sizes(CASES / "primitives_accepted.toml")
    assert list(cells) == ["row_on_limits"]
    assert cells["row_on_limits"]["finger_width"] == 0.42


# parameter limits

ON_LIMIT = {
    "mos_row": dict(device="nfet", finger_width=0.42, length=0.15, fingers=1, dummies=1),
    "differential_pair": dict(device="nfet", finger_width=0.42, length=0.15, fingers=1, arrangement="interdigitated",
                              dummies=1),
    "simple_mirror": dict(device="pfet", unit_width=0.42, length=0.15, ratio=1, dummies=1),
    "cascode_mirror": dict(device="nfet", unit_width=0.42, length=0.15, cascode_width=0.42, cascode_length=0.15,
                           ratio=1, dummies=1),
    "switch_array": dict(device="pfet", width=0.42, length=0.15, count=1, shared_source=False, dummies=1),
    "inverter": dict(nfet_width=0.42, pfet_width=0.42, length=0.15),
    "nand2": dict(nfet_width=0.42, pfet_width=0.42, length=0.15),
    "nor2": dict(nfet_width=0.42, pfet_width=0.42, length=0.15),
}

LIMITS = [
    ("mos_row", "finger_width", 0.42, 0.415, "0.42 um"),
    ("mos_row", "finger_width", 0.425, 0.4225, "5 nm grid"),
    ("mos_row", "length", 0.15, 0.145, "0.15 um"),
    ("mos_row", "length", 0.155, 0.1525, "5 nm grid"),
    ("mos_row", "fingers", 1, 0, "at least 1"),
    ("mos_row", "fingers", 2, 1.5, "whole number"),
    ("mos_row", "dummies", 1, 0, "at least 1"),
    ("mos_row", "device", "pfet", "nmos", "nfet"),
    ("differential_pair", "finger_width", 0.42, 0.415, "0.42 um"),
    ("differential_pair", "length", 0.15, 0.145, "0.15 um"),
    ("differential_pair", "fingers", 1, 0, "at least 1"),
    ("differential_pair", "dummies", 1, 0, "at least 1"),
    ("differential_pair", "arrangement", "interdigitated", "centroid", "common_centroid"),
    ("differential_pair", "device", "pfet", "pmos", "pfet"),
    ("simple_mirror", "unit_width", 0.42, 0.415, "0.42 um"),
    ("simple_mirror", "length", 0.15, 0.145, "0.15 um"),
    ("simple_mirror", "ratio", 1, 0, "at least 1"),
    ("simple_mirror", "ratio", 2, 2.5, "whole number"),
    ("simple_mirror", "ratio", 1, True, "whole number"),
    ("simple_mirror", "dummies", 1, 0, "at least 1"),
    ("cascode_mirror", "unit_width", 0.42, 0.415, "0.42 um"),
    ("cascode_mirror", "length", 0.15, 0.145, "0.15 um"),
    ("cascode_mirror", "cascode_width", 0.42, 0.415, "0.42 um"),
    ("cascode_mirror", "cascode_length", 0.15, 0.145, "0.15 um"),
    ("cascode_mirror", "cascode_length", 0.155, 0.1525, "5 nm grid"),
    ("cascode_mirror", "ratio", 1, 0, "at least 1"),
    ("cascode_mirror", "ratio", 3, 2.5, "whole number"),
    ("cascode_mirror", "dummies", 1, 0, "at least 1"),
    ("switch_array", "width", 0.42, 0.415, "0.42 um"),
    ("switch_array", "length", 0.15, 0.145, "0.15 um"),
    ("switch_array", "count", 1, 0, "at least 1"),
    ("switch_array", "dummies", 1, 0, "at least 1"),
    ("simple_mirror", "device", "nfet", "nfet_01v8", "pfet"),
    ("cascode_mirror", "device", "pfet", "pfet_01v8", "nfet"),
    ("switch_array", "device", "nfet", "switch", "pfet"),
]

# both ends of every logic size, the widest devices drawn once for each device, because they take seconds
LIMITS += [(kind, parameter, on_limit, past, limit) for kind in ("inverter", "nand2", "nor2")
           for parameter, on_limit, past, limit in [
               ("nfet_width", 0.42, 0.415, "0.42 um"), ("nfet_width", 0.425, 0.4225, "5 nm grid"),
               ("pfet_width", 0.42, 0.415, "0.42 um"), ("length", 0.15, 0.145, "0.15 um"),
               ("length", 20, 20.005, "20 um"), ("length", 0.155, 0.1525, "5 nm grid")]]
LIMITS += [("nand2", "nfet_width", 100, 100.005, "100 um"), ("nor2", "pfet_width", 100, 100.005, "100 um")]


def build_cell(kind, **changes):
    return library.KINDS[kind]("limit", **dict(ON_LIMIT[kind], **changes))


def diffusion_count(design):
    return sum(1 for _, item in design.items() if type(item) is physical.Rect and item.layer[0] == "diff")


@pytest.mark.parametrize("kind, parameter, on_limit, past, limit", LIMITS)
def test_parameter_on_limit_builds(kind, parameter, on_limit, past, limit):
    assert diffusion_count(build_cell(kind, **{parameter: on_limit})) >= 1


@pytest.mark.parametrize("kind, parameter, on_limit, past, limit", LIMITS)
def test_parameter_past_limit_refused(kind, parameter, on_limit, past, limit):
    with pytest.raises(ParameterError) as error:
        build_cell(kind, **{parameter: past})
    message = str(error.value)
    assert f"{parameter} = " in message
    assert str(past) in message
    assert limit in message


@pytest.mark.parametrize("on_limit, past, diffusions", [(2, 3, 6), (2, 1, 6), (4, 5, 4)])
def test_common_centroid_finger_count(on_limit, past, diffusions):
    # four fingers end on sources, and at 0.15 um only the upper row's dummies can share them
    assert diffusion_count(build_cell("differential_pair", arrangement="common_centroid", fingers=on_limit)) == diffusions
    with pytest.raises(ParameterError, match=f"fingers = {past} is odd"):
        build_cell("differential_pair", arrangement="common_centroid", fingers=past)


@pytest.mark.parametrize("on_limit, past", [(2, 3), (2, 1), (4, 5)])
def test_shared_source_switch_count(on_limit, past):
    assert diffusion_count(build_cell("switch_array", shared_source=True, count=on_limit)) == on_limit // 2 + 2
    with pytest.raises(ParameterError, match=f"count = {past} is odd"):
        build_cell("switch_array", shared_source=True, count=past)


# mirror centroids

def mirror_centroids(design, body):
    """Mean x of the reference fingers and of the output fingers of a mirror row, from the drain each finger drives."""
    rects = [item for _, item in design.items() if type(item) is physical.Rect]
    columns = [(item.xy[0][0], item.xy[1][0], item.xy[0][1], item.xy[1][1], item.netname)
               for item in rects if item.layer[0] == "li1" and item.netname]
    diffs = [item.xy.tolist() for item in rects if item.layer[0] == "diff"]
    centres = {"reference": [], "output": []}
    for item in rects:
        if item.layer[0] != "poly" or item.netname != "IN":
            continue
        (x0, y0), (x1, y1) = item.xy.tolist()
        crossed = [(b0, b1) for (a0, b0), (a1, b1) in diffs if a0 < x0 and x1 < a1 and y0 < b0 and b1 < y1]
        if not crossed:
            continue
        middle = (crossed[0][0] + crossed[0][1]) / 2
        beside = [column for column in columns if column[2] < middle < column[3] and column[1] - column[0] < x1 - x0 + 400]
        left = max((column for column in beside if column[1] <= x0), key=lambda column: column[1])
        right = min((column for column in beside if column[0] >= x1), key=lambda column: column[0])
        drain = right[4] if left[4] == body else left[4]
        centres["reference" if drain in ("IN", "XR") else "output"].append((x0 + x1) / 2)
    return {kind: sum(xs) / len(xs) for kind, xs in centres.items()}, {kind: len(xs) for kind, xs in centres.items()}


MIRRORS = [("simple_mirror", dict(device="nfet", unit_width=1.0, length=1.0, ratio=ratio, dummies=1)) for ratio in (1, 2, 3, 4, 5)] + \
          [("cascode_mirror", dict(device="pfet", unit_width=0.5, length=0.5, cascode_width=0.5, cascode_length=0.5, ratio=ratio, dummies=2))
           for ratio in (1, 3, 4)]


@pytest.mark.parametrize("kind, parameters", MIRRORS)
def test_mirror_centroids_coincide(kind, parameters):
    design = library.KINDS[kind]("mirror", **parameters)
    centres, counts = mirror_centroids(design, "VDD" if parameters["device"] == "pfet" else "VSS")
    assert counts["output"] == parameters["ratio"] * counts["reference"]
    assert centres["reference"] == pytest.approx(centres["output"], abs=1)


def test_sized_mirror_centroids_coincide():
    table = build.read_sizes(Path(__file__).resolve().parents[1] / "sizes" / "primitives.toml")
    mirrors = {name: spec for name, spec in table.items() if spec["primitive"] in ("simple_mirror", "cascode_mirror")}
    assert len(mirrors) >= 8
    for name, spec in mirrors.items():
        centres, counts = mirror_centroids(build.layout(name, spec), "VDD" if spec["device"] == "pfet" else "VSS")
        assert counts["output"] == spec["ratio"] * counts["reference"], name
        assert centres["reference"] == pytest.approx(centres["output"], abs=1), name


def test_off_centre_mirror_is_caught(monkeypatch):
    # the reference unit beside the middle, as odd ratios were once drawn
    monkeypatch.setattr(library, "unit_order", lambda ratio: "O" * (ratio // 2) + "R" + "O" * (ratio - ratio // 2))
    design = library.simple_mirror("mirror", "nfet", 1.0, 1.0, 3, 1)
    centres, counts = mirror_centroids(design, "VSS")
    assert counts == {"reference": 2, "output": 6}
    assert abs(centres["reference"] - centres["output"]) > 500
