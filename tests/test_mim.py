import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from habitgrid import build
from habitgrid.abstract import abstract
from habitgrid.netlist import primitives as netlist
from habitgrid.primitives import mim
from habitgrid.sizing import capacitor, tables
from habitgrid.sizing import primitives as sizing
from habitgrid.tech import rules
from habitgrid.tech.draw import write_gds
from habitgrid.tech.layers import gds_number
from habitgrid.tech.mos import ParameterError

ROOT = Path(__file__).resolve().parents[1]
KIT_FILES = ["sky130.lib.spice", "continuous/parameters_cap_nom.spice", "continuous/models_capacitors.spice"]


def regions(gds, name):
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(name)
    return {layer: kdb.Region(top.begin_shapes_rec(layout.layer(*gds_number(layer)))).merged()
            for layer in ("capm", "met3", "via3", "met4")}


def sizes(region):
    return {(polygon.bbox().width(), polygon.bbox().height()) for polygon in region.each()}


def enclosure(outer, inner):
    """Least distance in nm by which outer encloses every shape of inner, 0 where it does not."""
    low, high = 0, 10000
    if not (inner - outer).is_empty():
        return 0
    while low < high:
        middle = (low + high + 1) // 2
        if (inner.sized(middle) - outer).is_empty():
            low = middle
        else:
            high = middle - 1
    return low


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mim")
    sizes = {"integration": (24.345, 24.345), "narrow": (1.5, 30.0), "minimum": (1.0, 1.0)}
    return {name: regions(write_gds(mim.mim_capacitor(name, *size), folder / f"{name}.gds"), name)
            for name, size in sizes.items()}


# plate side from a capacitance

def test_side_of_the_integration_capacitor_by_hand():
    # 1.2 pF at 2.0 fF/um2 is 600 um2, a 24.49 um square less the kit's 0.15 um edge shift
    assert capacitor.area_terms("tt") == pytest.approx((2.0e-15, 0.15))
    assert capacitor.plate_side(1.2e-12) == pytest.approx(math.sqrt(1.2e-12 / 2.0e-15) - 0.15, abs=0.0025)
    assert capacitor.plate_side(1.2e-12) == 24.345


def test_corners_order_the_capacitance():
    values = [capacitor.capacitance(24.345, 24.345, corner) for corner in ("low", "tt", "high")]
    assert values == sorted(values)
    assert values[1] == pytest.approx(1.2e-12, rel=1e-4)
    assert values[0] == pytest.approx(1.78e-15 * (24.345 + 0.055) ** 2, rel=1e-9)
    assert values[2] == pytest.approx(2.23e-15 * (24.345 + 0.245) ** 2, rel=1e-9)


@pytest.mark.parametrize("corner, section", [("tt", "tt"), ("low", "ll"), ("high", "hh")])
def test_ngspice_reads_the_predicted_capacitance(tmp_path, corner, section):
    deck = ["* mim capacitor at 1 MHz", *tables.model_lines(section),
            f"X1 top 0 {mim.MODEL} W=24.345 L=24.345 m=1 mult=1", "V1 top 0 dc 0 ac 1",
            ".control", "ac lin 1 1e6 1e6", "let farad = abs(imag(i(v1))) / (2 * pi * 1e6)", "print farad",
            ".endc", ".end", ""]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (tmp_path / "mim.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "mim.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    found = re.findall(r"(?m)^farad\s*=\s*(\S+)", done.stdout)
    assert done.returncode == 0 and found, (done.stdout + done.stderr)[-2000:]
    assert float(found[-1]) == pytest.approx(capacitor.capacitance(24.345, 24.345, corner), rel=0.02)


def test_sized_capacitors():
    table = sizing.cells()
    cell = table["integration_capacitor"]
    assert (cell["width"], cell["length"], cell["capacitance_tt_ff"]) == (24.345, 24.345, 1200.0)
    assert table["small_capacitor"]["capacitance_tt_ff"] == pytest.approx(100.0, abs=0.1)
    assert (table["capacitor_largest"]["width"], table["capacitor_largest"]["length"]) == (30.0, 30.0)


# limits

LARGEST = capacitor.capacitance(30.0, 30.0)
SMALLEST = capacitor.capacitance(1.0, 1.0)


@pytest.mark.parametrize("target, side", [(LARGEST, 30.0), (SMALLEST, 1.0)])
def test_capacitance_on_the_limit_accepted(target, side):
    assert capacitor.plate_side(target) == side


@pytest.mark.parametrize("target, words", [
    (capacitor.capacitance(30.005, 30.005), "needs a side of 30.005 um, over the limit of 30 um"),
    (capacitor.capacitance(0.995, 0.995), "needs a side of 0.995 um, under the limit of 1 um"),
    (0.0, "capacitance = 0.0 is not a positive number"),
    (-1e-12, "capacitance = -1e-12 is not a positive number"),
    ("1p", "capacitance = '1p' is not a positive number"),
])
def test_capacitance_past_the_limit_refused(target, words):
    with pytest.raises(ParameterError, match=re.escape(words)):
        capacitor.plate_side(target)


@pytest.mark.parametrize("width, length", [(1.0, 1.0), (30.0, 30.0), (1.5, 30.0), (30.0, 1.5), (1.495, 29.9), (1.005, 1.0)])
def test_plate_on_the_limit_builds(width, length):
    assert mim.check_plate(width, length) == (round(width * 1000), round(length * 1000))


@pytest.mark.parametrize("width, length, words", [
    (0.995, 1.0, "width = 0.995 um is under the limit of 1.0 um"),
    (1.0, 0.995, "length = 0.995 um is under the limit of 1.0 um"),
    (30.005, 30.0, "width = 30.005 um is over the limit of 30 um"),
    (30.0, 30.005, "length = 30.005 um is over the limit of 30 um"),
    (1.0025, 1.0, "width = 1.0025 um is off the 5 nm grid"),
    (1.495, 30.0, "length = 30 um is over the limit of 20 times the width, 29.9 um"),
    (30.0, 1.495, "width = 30 um is over the limit of 20 times the length, 29.9 um"),
    ("2", 2.0, "width = '2' is not a number of um"),
])
def test_plate_past_the_limit_refused(width, length, words):
    with pytest.raises(ParameterError, match=re.escape(words)):
        mim.mim_capacitor("refused", width, length)


def test_sizes_file_plate_past_the_limit_refused():
    with pytest.raises(sizing.SizeError, match=re.escape("plate: width = 30.005 um is over the limit of 30 um")):
        sizing.check_cell("plate", sizing.mim_plate(30.005, 30.0))


# kit model files

def kit_copy(folder):
    source = capacitor.library_folder()
    for name in KIT_FILES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / name, folder / name)
    return folder


def test_copied_model_files_give_the_same_figure(tmp_path):
    assert capacitor.capacitance(6.92, 6.92, "tt", kit_copy(tmp_path)) == capacitor.capacitance(6.92, 6.92)


@pytest.mark.parametrize("missing", KIT_FILES)
def test_missing_model_file_fails(tmp_path, missing):
    (kit_copy(tmp_path) / missing).unlink()
    with pytest.raises(capacitor.ModelError, match=f"cannot read model file .*{re.escape(Path(missing).name)}"):
        capacitor.capacitance(6.92, 6.92, "tt", tmp_path)


@pytest.mark.parametrize("name, old, new, words", [
    ("continuous/parameters_cap_nom.spice", "sw_cap_mim_ca = {2e-15", "sw_cap_mim_ca = {2x-15", "cannot parse '2x-15"),
    ("continuous/parameters_cap_nom.spice", ".param sw_cap_mim_dw", "* sw_cap_mim_dw", "no parameter sw_cap_mim_dw"),
    ("continuous/models_capacitors.spice", ".subckt  sky130_fd_pr__cap_mim_m3_1 ", ".subckt  cap_mim_m3_1 ",
     "no subcircuit sky130_fd_pr__cap_mim_m3_1"),
    ("continuous/models_capacitors.spice", "carea = {sw_cap_mim_ca", "carea = {sw_cap_mim_xa", "unknown name sw_cap_mim_xa"),
    ("sky130.lib.spice", ".lib tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0",
     ".lib tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=1", "does not set MC_PR_SWITCH to 0"),
    ("sky130.lib.spice", ".lib tt\n", ".lib typical\n", "no section tt"),
])
def test_garbled_model_file_fails(tmp_path, name, old, new, words):
    path = kit_copy(tmp_path) / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(capacitor.ModelError, match=re.escape(words)):
        capacitor.capacitance(6.92, 6.92, "tt", tmp_path)


def test_missing_pdk_root_and_unknown_corner_fail(monkeypatch):
    with pytest.raises(ValueError, match="capacitor corner 'ss'"):
        capacitor.capacitance(6.92, 6.92, "ss")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(capacitor.ModelError, match="PDK_ROOT"):
        capacitor.capacitance(6.92, 6.92)


# layout

@pytest.mark.parametrize("name", ["integration", "narrow", "minimum"])
def test_enclosures_measured_on_the_gds(drawn, name):
    layers = drawn[name]
    assert not layers["capm"].is_empty() and not layers["via3"].is_empty()
    assert enclosure(layers["met3"], layers["capm"]) >= rules.MET3_CAPM_ENCLOSURE
    assert enclosure(layers["capm"], layers["via3"]) >= rules.CAPM_VIA3_ENCLOSURE
    assert enclosure(layers["met4"], layers["via3"]) >= rules.MET4_VIA3_ENCLOSURE
    assert sizes(layers["via3"]) == {(rules.VIA3, rules.VIA3)}
    assert layers["via3"].space_check(rules.VIA3_SPACE).is_empty()
    for metal, width in (("met3", rules.MET3_WIDTH), ("met4", rules.MET4_WIDTH)):
        assert layers[metal].width_check(width).is_empty()


def test_capm_is_the_plate_asked_for(drawn):
    assert sizes(drawn["narrow"]["capm"]) == {(1500, 30000)} and drawn["narrow"]["capm"].count() == 1


def test_enclosure_measure_catches_a_short_margin(tmp_path, monkeypatch):
    monkeypatch.setattr(rules, "MET3_CAPM_ENCLOSURE", 135)
    monkeypatch.setattr(rules, "MET4_VIA3_ENCLOSURE", 60)
    # five cuts fill a 2.08 um plate at the capm enclosure exactly
    layers = regions(write_gds(mim.mim_capacitor("short", 2.08, 2.08), tmp_path / "short.gds"), "short")
    assert enclosure(layers["met3"], layers["capm"]) == 135
    assert enclosure(layers["met4"], layers["via3"]) == 60
    assert enclosure(layers["via3"], layers["met4"]) == 0


def test_ports_lie_on_their_own_metals(tmp_path):
    gds = write_gds(mim.mim_capacitor("plate", 6.92, 6.92), tmp_path / "plate.gds")
    text = abstract(gds, "plate", mim.PORTS, "mim_capacitor")
    top = text.split("  PIN TOP\n", 1)[1].split("  END TOP", 1)[0]
    bottom = text.split("  PIN BOTTOM\n", 1)[1].split("  END BOTTOM", 1)[0]
    assert re.findall(r"LAYER (\S+) ;", top) == ["met4"] and re.findall(r"LAYER (\S+) ;", bottom) == ["met3"]
    assert re.findall(r"LAYER (\S+) ;", text.split("  OBS\n", 1)[1]) == ["met3", "met4"]


def test_schematic_puts_the_top_plate_first():
    cell = build.read_sizes(ROOT / "sizes" / "primitives.toml")["integration_capacitor"]
    lines = netlist.subcircuit("integration_capacitor", cell).splitlines()
    assert lines[1:] == [".subckt integration_capacitor TOP BOTTOM",
                         f"XC1 TOP BOTTOM {mim.MODEL} W=24.345 L=24.345 m=1 mult=1",
                         ".ends integration_capacitor"]
