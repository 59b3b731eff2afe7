import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from habitgrid import build
from habitgrid.checks import pins
from habitgrid.primitives import logic
from habitgrid.tech.draw import write_gds

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import make_pin_cases  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pin_cases")
    make_pin_cases.main(folder)
    return folder


@pytest.fixture(scope="module")
def sized_cells(tmp_path_factory):
    """Every cell of the sizes file, drawn once."""
    folder = tmp_path_factory.mktemp("sized")
    table = build.read_sizes(ROOT / "sizes" / "primitives.toml")
    return {name: write_gds(build.layout(name, spec), folder / f"{name}.gds") for name, spec in table.items()}


def test_every_pin_of_every_sized_cell_takes_a_landing(sized_cells):
    found = {name: pins.faults(path, name) for name, path in sized_cells.items()}
    assert {name: faults for name, faults in found.items() if faults} == {}


def test_every_pin_of_every_sample_cell_takes_a_landing(cell):
    assert pins.faults(cell.gds, cell.name) == []


def test_every_pin_of_every_logic_cell_takes_a_landing(logic_cell):
    assert pins.faults(logic_cell.gds, logic_cell.name) == []
    layout = kdb.Layout()
    layout.read(str(logic_cell.gds))
    found = [net for net, *_ in pins.pins(layout, layout.cell(logic_cell.name))]
    assert sorted(found) == sorted(logic.ports(logic_cell.kind))


def test_landings_cover_every_port(sized_cells):
    table = build.read_sizes(ROOT / "sizes" / "primitives.toml")
    for name, path in sized_cells.items():
        layout = kdb.Layout()
        layout.read(str(path))
        assert sorted({net for net, *_ in pins.pins(layout, layout.cell(name))}) == sorted(table[name]["ports"])


@pytest.mark.parametrize("case", ["pins_staggered", "pins_same_net", "pins_ring", "pins_ring_clear_met2", "pins_met3_clear",
                                  "pins_met3_wide", "pins_met4_wide", "pins_met3_clear_of_pad"])
def test_good_case_passes(cases, case):
    assert pins.faults(cases / f"{case}.gds", case) == []


@pytest.mark.parametrize("case, words", [
    ("pins_close", "met3 pads of A and B are 0.295 um apart"),
    ("pins_stacked", "met3 pads of A and B are 0.000 um apart"),
    ("pins_narrow", "via2 not enclosed by met2"),
    ("pins_ring_near_met2", "met2 pad within 140 nm"),
    ("pins_met3_near", "met3 pad within 300 nm"),
    ("pins_unlabelled_shape", "no pin found"),
    ("pins_label_only", "label A on met2 has no pin shape"),
    ("pins_met3_narrow", "TOP at (2.147, 0.200): met3 pin narrower than the met3 width of 0.300 um"),
    ("pins_met4_narrow", "TOP at (2.147, 0.200): met4 pin narrower than the met4 width of 0.300 um"),
    ("pins_met3_beside_pad", "met3 pads of A and TOP are 0.299 um apart, under 0.300 um"),
])
def test_bad_case_fails(cases, case, words):
    found = pins.faults(cases / f"{case}.gds", case)
    assert any(words in fault for fault in found), found


def test_unreadable_and_missing_cell_fail(cases, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream")
    assert "cannot read" in pins.faults(garbled, "garbled")[0]
    assert "cannot read" in pins.faults(tmp_path / "absent.gds", "absent")[0]
    assert "no cell named pins_x" in pins.faults(cases / "pins_staggered.gds", "pins_x")[0]


def test_command_exit_status(cases):
    assert pins.main([str(cases / "pins_staggered.gds"), "--cell", "pins_staggered"]) == 0
    assert pins.main([str(cases / "pins_close.gds"), "--cell", "pins_close"]) == 1
