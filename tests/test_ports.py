import re
from pathlib import Path

import klayout.db as kdb
import pytest

from habitgrid import build
from habitgrid.abstract import ACCESS, MARGIN, abstract
from habitgrid.ports import SIGNALS, SUPPLIES, PortError, pin
from habitgrid.tech.layers import gds_number

ROOT = Path(__file__).resolve().parents[1]
SIZES = ("primitives.toml", "integrating_sampler.toml")


def sized_cells():
    """(name, kind, ports) of every cell of the committed sizes files, a block being its own kind."""
    found = []
    for sizes in SIZES:
        for name, cell in build.read_sizes(ROOT / "sizes" / sizes).items():
            found.append((name, cell.get("primitive", name), cell["ports"]))
    return found


@pytest.mark.parametrize("name, kind, ports", sized_cells())
def test_every_port_of_every_cell_has_a_direction(name, kind, ports):
    for port in ports:
        direction, use = pin(kind, port)
        if port in SUPPLIES:
            assert (direction, use) == ("INOUT", SUPPLIES[port])
        else:
            assert direction in ("INPUT", "OUTPUT") and use in ("SIGNAL", "ANALOG", "CLOCK")


def test_every_table_entry_is_a_port_of_some_cell():
    used = {(kind, re.sub(r"\d+$", "", port)) for _, kind, ports in sized_cells() for port in ports}
    unused = [(kind, port) for kind, table in SIGNALS.items() for port in table if (kind, port) not in used]
    assert unused == []


def test_supplies_are_power_and_ground():
    assert pin("inverter", "VDD") == ("INOUT", "POWER") and pin("inverter", "VSS") == ("INOUT", "GROUND")
    assert set(SUPPLIES) == {"VDD", "VSS"}


def test_supply_of_an_unknown_kind_fails():
    with pytest.raises(PortError, match="no port table for cells of kind nokind"):
        pin("nokind", "VDD")


def test_a_numbered_port_counts_only_for_an_array():
    assert pin("switch_array", "D3") == ("OUTPUT", "ANALOG")
    assert pin("switch_array", "G0") == ("INPUT", "SIGNAL")
    with pytest.raises(PortError, match="gives no direction for A1"):
        pin("nand2", "A1")


def lef_pin(text, port):
    block = text.split(f"  PIN {port}\n")[1].split(f"  END {port}")[0]
    return re.search(r"DIRECTION (\S+) ;", block)[1], re.search(r"USE (\S+) ;", block)[1]


def test_committed_abstract_of_the_block():
    text = (ROOT / "lef" / "integrating_sampler.lef").read_text()
    assert re.findall(r"^  PIN (\S+)$", text, re.MULTILINE) == ["VDD", "VSS", "INP", "INN", "IBIAS", "CLK", "DOUT"]
    assert {port: lef_pin(text, port) for port in ("INP", "INN", "IBIAS", "CLK", "DOUT", "VDD", "VSS")} == {
        "INP": ("INPUT", "ANALOG"), "INN": ("INPUT", "ANALOG"), "IBIAS": ("INPUT", "ANALOG"),
        "CLK": ("INPUT", "CLOCK"), "DOUT": ("OUTPUT", "SIGNAL"), "VDD": ("INOUT", "POWER"),
        "VSS": ("INOUT", "GROUND")}
    assert re.findall(r"^    LAYER (\S+) ;", text.split("  OBS\n")[1], re.MULTILINE) == [
        "li1", "met1", "met2", "met3", "met4"]


# pin access

ORDER = ["li1", "met1", "met2", "met3", "met4"]


def regions(text):
    """Each pin's shapes by layer, the obstructions by layer and the cell's outline, from LEF text."""
    def rects(block):
        found = {}
        for layer, body in re.findall(r"LAYER (\S+) ;\n((?:\s+RECT [^\n]+\n)+)", block):
            for rect in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", body):
                found.setdefault(layer, kdb.Region()).insert(kdb.Box(*(round(float(value) * 1000) for value in rect)))
        return found

    width, height = (round(float(value) * 1000) for value in re.search(r"SIZE (\S+) BY (\S+) ;", text).groups())
    pins = {name: rects(body) for name, body in re.findall(r"(?ms)^  PIN (\S+)\n(.*?)^  END \1$", text)}
    obstructions = text.split("\n  OBS\n", 1)[1].split("\n  END\n", 1)[0] + "\n"
    return pins, rects(obstructions), kdb.Box(0, 0, width, height)


def unreachable(text):
    """Pins that neither touch the outline on their own layer nor have a via stack's square clear above them."""
    pins, blocked, outline = regions(text)
    inside = kdb.Region(outline.enlarged(-1, -1))
    missing = []
    for name, shapes in pins.items():
        reached = False
        for layer, region in shapes.items():
            if not (region - inside).is_empty():
                reached = True
            column = region.sized(MARGIN)
            for upper in ORDER[ORDER.index(layer) + 1:]:
                column -= blocked.get(upper, kdb.Region())
            landing = column.sized(-ACCESS // 2 + 1).sized(ACCESS // 2 - 1)
            if not (landing & region).is_empty():
                reached = True
        if not reached:
            missing.append(name)
    return missing


@pytest.mark.parametrize("path", sorted((ROOT / "lef").glob("*.lef")), ids=lambda path: path.stem)
def test_every_pin_of_every_abstract_can_be_reached(path):
    assert unreachable(path.read_text()) == []


def pin_case(path, cover):
    """A cell with a VDD pin on met1, 2 um by 1 um, and met2 over it but for a gap of the given width."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    metal1, metal2 = layout.layer(*gds_number("met1")), layout.layer(*gds_number("met2"))
    top.shapes(metal1).insert(kdb.Box(0, 0, 10000, 10000))
    strap = kdb.Box(4000, 4000, 6000, 5000)
    top.shapes(layout.layer(*gds_number("met1", "pin"))).insert(strap)
    top.shapes(layout.layer(*gds_number("met1", "label"))).insert(kdb.Text("VDD", kdb.Trans(5000, 4500)))
    top.shapes(metal2).insert(kdb.Box(0, 0, 10000, 4000 + cover))
    top.shapes(metal2).insert(kdb.Box(0, 10000 - 100, 10000, 10000))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("cover, reached", [(0, True), (1000 + MARGIN - 140 - ACCESS - 10, True),
                                            (1000 + MARGIN - 140 - ACCESS + 10, False), (1000, False)])
def test_a_window_opens_only_where_a_via_stack_fits(tmp_path, cover, reached):
    text = abstract(pin_case(tmp_path / "case.gds", cover), "case", ["VDD"], "inverter")
    assert (unreachable(text) == []) == reached


def test_a_window_keeps_the_spacing_of_drawn_metal(tmp_path):
    text = abstract(pin_case(tmp_path / "case.gds", 300), "case", ["VDD"], "inverter")
    _, blocked, outline = regions(text)
    window = kdb.Region(outline) - blocked["met2"]
    drawn = kdb.Region(kdb.Box(0, 0, 10000, 4300)) + kdb.Region(kdb.Box(0, 9900, 10000, 10000))
    assert not window.is_empty()
    assert window.separation_check(drawn, 140).is_empty()
    assert (window & drawn.sized(139)).is_empty()


def test_a_pin_under_drawn_metal_is_found_unreachable(tmp_path):
    text = abstract(pin_case(tmp_path / "case.gds", 1000), "case", ["VDD"], "inverter")
    assert unreachable(text) == ["VDD"]

