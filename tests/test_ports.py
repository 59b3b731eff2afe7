import re
from pathlib import Path

import pytest

from habitgrid import build
from habitgrid.ports import SIGNALS, SUPPLIES, PortError, pin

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
        assert direction in ("INPUT", "OUTPUT") if use == "SIGNAL" else direction == "INOUT"


def test_every_table_entry_is_a_port_of_some_cell():
    used = {(kind, re.sub(r"\d+$", "", port)) for _, kind, ports in sized_cells() for port in ports}
    unused = [(kind, port) for kind, table in SIGNALS.items() for port in table if (kind, port) not in used]
    assert unused == []


def test_supplies_are_power_and_ground():
    assert pin("inverter", "VDD") == ("INOUT", "POWER") and pin("inverter", "VSS") == ("INOUT", "GROUND")
    assert set(SUPPLIES) == {"VDD", "VSS"}


def test_a_numbered_port_counts_only_for_an_array():
    assert pin("switch_array", "D3") == ("OUTPUT", "SIGNAL")
    with pytest.raises(PortError, match="gives no direction for A1"):
        pin("nand2", "A1")


def lef_pin(text, port):
    block = text.split(f"  PIN {port}\n")[1].split(f"  END {port}")[0]
    return re.search(r"DIRECTION (\S+) ;", block)[1], re.search(r"USE (\S+) ;", block)[1]


def test_committed_abstract_of_the_block():
    text = (ROOT / "lef" / "integrating_sampler.lef").read_text()
    assert re.findall(r"^  PIN (\S+)$", text, re.MULTILINE) == ["VDD", "VSS", "INP", "INN", "IBIAS", "CLK", "DOUT"]
    assert {port: lef_pin(text, port) for port in ("INP", "INN", "IBIAS", "CLK", "DOUT", "VDD", "VSS")} == {
        "INP": ("INPUT", "SIGNAL"), "INN": ("INPUT", "SIGNAL"), "IBIAS": ("INPUT", "SIGNAL"),
        "CLK": ("INPUT", "SIGNAL"), "DOUT": ("OUTPUT", "SIGNAL"), "VDD": ("INOUT", "POWER"),
        "VSS": ("INOUT", "GROUND")}
    assert re.findall(r"^    LAYER (\S+) ;", text.split("  OBS\n")[1], re.MULTILINE) == [
        "li1", "met1", "met2", "met3", "met4"]
