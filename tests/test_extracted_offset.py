import math
import os
from pathlib import Path

import pytest

from habitgrid.sizing import extracted_offset as offset
from habitgrid.sizing import integrating_sampler as sizing
from habitgrid.sizing import mismatch

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "extracted_offset"
MAGIC = CASES / "magic_format.spice"
SCHEMATIC = CASES / "schematic_format.spice"
GARBLED = CASES / "garbled.spice"
STRONGARM = ROOT / "cells" / "strongarm.spice"
JOBS = min(4, os.cpu_count() or 1)


@pytest.fixture(scope="module")
def corner():
    corners, _, _ = sizing.specification()
    return corners["tt"]


# parsing

def test_magic_format():
    cell = offset.read(MAGIC, "flat_sampler")
    assert cell.ports == ["VDD", "VSS", "INP", "INN", "CLK", "DOUT"]
    assert len(cell.devices) == 18
    first = cell.devices[0]
    assert (first.name, first.drain, first.gate, first.source, first.body) == ("X0", "p", "INP", "tail", "VSS")
    assert (first.kind, first.width, first.length, first.fingers, first.line) == ("nfet", 2.5, 2.0, 1, 3)

    # the continuation line joins its device
    joined = next(device for device in cell.devices if device.name == "X9")
    assert (joined.kind, joined.width, joined.length, joined.line) == ("pfet", 1.0, 0.5, 12)
    assert {"outp", "outn", "p", "q", "tail", "doutn"} <= set(cell.nets)
    assert sum(text.startswith("Cw") for _, text, _ in cell.body) == 4


def test_schematic_format_with_m_and_mult():
    cell = offset.read(SCHEMATIC, "pair_sampler")
    fingers = {device.name: device.fingers for device in cell.devices}
    assert fingers == {"XM1": 1, "XM2": 2, "XM3": 3, "XM4": 1, "XM5": 4}
    spaced = cell.devices[2]
    assert (spaced.width, spaced.length) == (2.5, 2.0)

    # one draw per finger
    single = mismatch.device_sigma("nfet", 2.5, 2.0, 1) * 1e3
    assert offset.device_sigma_mv(cell.devices[1]) == pytest.approx(single / math.sqrt(2), rel=1e-12)
    assert offset.device_sigma_mv(cell.devices[2]) == pytest.approx(single / math.sqrt(3), rel=1e-12)


@pytest.mark.parametrize("cell, line, message", [
    ("width_word", 3, "w=wide, which is not a plain number"),
    ("no_length", 7, "XM1 has no L"),
    ("stray_token", 11, "cannot read device XM1"),
    ("three_nets", 15, "cannot read device XM1"),
    ("m_and_mult", 19, "m=2 and mult=1"),
    ("half_finger", 23, "m=1.5, not a whole number"),
    ("hierarchical", 27, "instantiates strongarm, .* not flat"),
    ("diode", 31, "cannot read D1"),
    ("twice", 36, "a second device XM1, after the one on line 35"),
    ("no_clock", 43, "has no port CLK"),
    ("no_ends", 47, "has no .ends"),
])
def test_garbled_netlist_fails(cell, line, message):
    with pytest.raises(offset.OffsetError, match=f"garbled.spice:{line}: .*{message}"):
        offset.read(GARBLED, cell)


def test_size_outside_the_kit_fails_on_its_line():
    cell = offset.read(GARBLED, "out_of_range")
    with pytest.raises(offset.OffsetError, match="garbled.spice:40: XM1: .*length = 0.1"):
        offset.device_sigma_mv(cell.devices[0])


def test_missing_file_fails(tmp_path):
    with pytest.raises(offset.OffsetError, match="absent.spice: cannot read the netlist"):
        offset.read(tmp_path / "absent.spice", "strongarm")


def test_missing_subckt_fails():
    with pytest.raises(offset.OffsetError, match="schematic_format.spice: no subckt nosuch; .* other, pair_sampler"):
        offset.read(SCHEMATIC, "nosuch")


def test_command_exits_non_zero_with_the_file(tmp_path):
    with pytest.raises(SystemExit) as stopped:
        offset.main([str(tmp_path / "absent.spice"), "--cell", "strongarm", "--probe", "OUTP", "--common-mode", "1.1"])
    assert "absent.spice" in str(stopped.value.code)


# probe and loads

def test_probe_on_a_port_and_inside_the_instance():
    assert offset.probe_vector(offset.read(STRONGARM, "strongarm"), "outp") == "v(OUTP)"
    assert offset.probe_vector(offset.read(MAGIC, "flat_sampler"), "OUTP") == "v(xdut.OUTP)"
    with pytest.raises(offset.OffsetError, match="magic_format.spice:2: subckt flat_sampler has no net OUTX"):
        offset.probe_vector(offset.read(MAGIC, "flat_sampler"), "OUTX")


@pytest.mark.parametrize("load, message", [("OUTP", "not NET=VALUE"), ("OUTP=4 fF", "not NET=VALUE"),
                                           ("INP=4f", "not on a free port"), ("P=4f", "not on a free port")])
def test_load_refused(load, message):
    with pytest.raises(offset.OffsetError, match=message):
        offset.parse_loads(offset.read(STRONGARM, "strongarm"), [load])


# shares

def test_dummy_left_out():
    cell = offset.read(SCHEMATIC, "pair_sampler")
    stepped = {device.name: 1.0 for device in cell.devices if device.name != "XM5"}
    rows, left_out, _ = offset.shares(cell, 0.0, stepped)
    assert [(device.name, reason) for device, reason in left_out] == [("XM5", "drain, gate and source all on VSS")]
    assert "XM5" not in {row["device"].name for row in rows}


@pytest.mark.parametrize("order", [1, -1])
def test_root_sum_square_of_unequal_shares_in_either_order(order):
    cell = offset.read(SCHEMATIC, "pair_sampler")
    cell.devices = [device for device in cell.devices if device.name in ("XM2", "XM3")][::order]

    # 10 mV steps moving the offset by 3 mV and 1 mV
    rows, _, total = offset.shares(cell, 0.5, {"XM2": 3.5, "XM3": -0.5})
    first = 0.3 * offset.device_sigma_mv(cell.devices[::order][0])
    second = 0.1 * offset.device_sigma_mv(cell.devices[::order][1])
    assert [row["device"].name for row in rows] == ["XM2", "XM3"]
    assert [row["share_mv"] for row in rows] == pytest.approx([first, second], rel=1e-9)
    assert total == pytest.approx(math.sqrt(first ** 2 + second ** 2), rel=1e-9)


def test_change_under_one_search_step_is_an_upper_bound():
    cell = offset.read(SCHEMATIC, "pair_sampler")
    cell.devices = cell.devices[:1]
    rows, _, total = offset.shares(cell, 0.1, {"XM1": 0.1})
    assert rows[0]["bound"]
    assert rows[0]["sensitivity"] == pytest.approx(offset.RESOLUTION_MV / offset.STEP_MV)
    assert total > 0


# against ngspice

def test_total_agrees_with_the_sizing_code(corner):
    cell = offset.read(STRONGARM, "strongarm")
    loads = offset.parse_loads(cell, ["OUTP=4f", "OUTN=4f"])
    base, stepped = offset.offsets(cell, corner, 1.1, "OUTP", loads, JOBS)
    _, _, total = offset.shares(cell, base, stepped)

    devices = {key: dict(group) for key, group in sizing.STRONGARM.items()}
    factors, _ = sizing.sensitivities(devices, corner, 1.1, JOBS)
    _, expected = sizing.offset_shares(devices, factors)
    assert total == pytest.approx(expected, rel=0.05)


def test_internal_probe_of_a_flat_sampler(corner):
    cell = offset.read(MAGIC, "flat_sampler")
    found = offset.simulate(offset.offset_deck(cell, corner, 1.1, "OUTP", {}), "flat_sampler")
    assert abs(found) < offset.SEARCH_SPAN * 1e3


def test_probe_falling_for_a_positive_input_fails(corner):
    cell = offset.read(STRONGARM, "strongarm")
    deck = offset.offset_deck(cell, corner, 1.1, "OUTN", {"OUTP": "4f", "OUTN": "4f"})
    with pytest.raises(offset.OffsetError, match="strongarm: the search found no threshold"):
        offset.simulate(deck, "strongarm")
