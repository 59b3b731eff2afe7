import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from habitgrid.checks import rings

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import make_ring_cases  # noqa: E402

# the cases are drawn at test time, because no GDS is committed
CASES = None


@pytest.fixture(scope="module", autouse=True)
def cases(tmp_path_factory):
    global CASES
    CASES = tmp_path_factory.mktemp("ring_cases")
    make_ring_cases.main(CASES)
    return CASES


def run(case, cell=None, schematic=None):
    cell = cell or f"rings_{case}"
    schematic = CASES / f"rings_{schematic or case}.spice"
    return rings.check(CASES / f"rings_{case}.gds", cell, schematic)


# cases that pass

@pytest.mark.parametrize("case", ["nfet_good", "pfet_good", "fingers", "within", "hier", "hier_pairs", "block_good"])
def test_good_case_passes(case):
    assert run(case) == []


# geometry faults

@pytest.mark.parametrize(
    "case, fault",
    [
        ("cut", "nfet at (0.500, 0.500) um: no closed p-tap ring around its diffusion"),
        ("nested", "nfet at (6.500, 0.500) um: nearest closed p-tap ring is 10.000 um from its diffusion, limit 5 um"),
        ("nfet_ntap", "nfet at (0.500, 0.500) um: no closed p-tap ring around its diffusion"),
        ("pfet_ntap_outside", "pfet at (0.500, 0.500) um: no closed n-tap ring around its diffusion"),
        ("pfet_ptap_only", "pfet at (0.500, 0.500) um: no closed n-tap ring around its diffusion"),
        ("past", "nfet at (0.500, 0.500) um: nearest closed p-tap ring is 5.005 um from its diffusion, limit 5 um"),
        ("block_bare", "nfet at (20.500, 0.500) um: its innermost closed p-tap ring also encloses 1 other p-tap ring(s), "
                       "so the device has no ring of its own"),
        ("block_bare_apart", "nfet at (20.500, 0.500) um: its innermost closed p-tap ring also encloses 1 other "
                             "p-tap ring(s), so the device has no ring of its own"),
        ("straddle", "device at (0.500, 0.500) um: gate crosses the nwell edge"),
        ("nfet_ring_in_well", "nfet at (0.500, 0.500) um: no closed p-tap ring around its diffusion"),
        ("empty", "cell rings_empty: no MOS device found"),
    ],
)
def test_bad_geometry_fails(case, fault):
    assert run(case) == [fault]


# unusable inputs

@pytest.mark.parametrize(
    "name, reason",
    [
        ("rings_truncated.gds", "cannot read: Unexpected end-of-file"),
        ("rings_garbled.gds", "not a GDS stream"),
        ("rings_oasis.gds", "not a GDS stream"),
        ("rings_absent.gds", "cannot read: No such file"),
    ],
)
def test_unreadable_gds_fails(name, reason):
    faults = rings.check(CASES / name, "rings_nfet_good", CASES / "rings_nfet_good.spice")
    assert len(faults) == 1
    assert faults[0].startswith(f"GDS {CASES / name}: {reason}")


def test_missing_top_cell_fails():
    faults = rings.check(CASES / "rings_nfet_good.gds", "rings_absent", CASES / "rings_nfet_good.spice")
    assert f"GDS {CASES / 'rings_nfet_good.gds'}: no cell named rings_absent" in faults


# schematic count

def test_fewer_devices_than_schematic_fails():
    assert run("nfet_good", schematic="count_high") == [
        "device count 1 in the GDS differs from 2 in the schematic of rings_nfet_good"
    ]


def test_more_devices_than_schematic_fails():
    assert run("fingers", schematic="fingers_count") == [
        "device count 4 in the GDS differs from 3 in the schematic of rings_fingers"
    ]


@pytest.mark.parametrize(
    "schematic, reason",
    [
        ("bad_m", "cannot parse m={mult}"),
        ("bad_nf", "nf=1.5 is not a whole positive number"),
        ("pfet_good", "no .subckt rings_nfet_good"),
        ("absent", "cannot read: No such file"),
    ],
)
def test_bad_schematic_fails(schematic, reason):
    faults = run("nfet_good", schematic=schematic)
    assert len(faults) == 1
    assert faults[0].startswith(f"schematic {CASES / f'rings_{schematic}.spice'}: {reason}")


def test_schematic_count_multiplies_m_nf_and_subckts():
    assert rings.schematic_mos_count(CASES / "rings_fingers.spice", "rings_fingers") == 4
    assert rings.schematic_mos_count(CASES / "rings_hier.spice", "RINGS_HIER") == 2


def test_unit_subckt_of_two_devices_instantiated_twice_counts_four():
    assert rings.schematic_mos_count(CASES / "rings_hier_pairs.spice", "rings_hier_pairs") == 4
    assert rings.schematic_mos_count(CASES / "rings_hier_pairs.spice", "rings_hier_pair") == 2


def test_subckt_of_a_library_schematic_is_counted():
    library = [CASES / "rings_unit_pair.spice"]
    assert rings.schematic_mos_count(CASES / "rings_hier_split.spice", "rings_hier_pairs", library) == 4
    assert rings.check(CASES / "rings_hier_pairs.gds", "rings_hier_pairs", CASES / "rings_hier_split.spice", library) == []


def test_subckt_of_the_own_file_stands_over_the_library():
    library = [CASES / "rings_unit_single.spice"]
    assert rings.schematic_mos_count(CASES / "rings_hier_pairs.spice", "rings_hier_pairs", library) == 4
    assert rings.schematic_mos_count(CASES / "rings_hier_split.spice", "rings_hier_pairs", library) == 2


def test_subckt_that_no_schematic_defines_fails():
    schematic = CASES / "rings_hier_split.spice"
    faults = rings.check(CASES / "rings_hier_pairs.gds", "rings_hier_pairs", schematic)
    assert faults == [f"schematic {schematic}: rings_hier_pairs instantiates rings_hier_pair, which no schematic read defines"]


def test_unreadable_library_schematic_fails():
    missing = CASES / "rings_absent_library.spice"
    with pytest.raises(rings.SchematicError, match="library schematic .*rings_absent_library.spice: cannot read"):
        rings.schematic_mos_count(CASES / "rings_hier_split.spice", "rings_hier_pairs", [missing])


def test_kit_capacitor_counts_no_device():
    assert rings.schematic_mos_count(CASES / "rings_capacitor.spice", "rings_capacitor") == 0


def test_m_element_lines_are_counted():
    assert rings.schematic_mos_count(CASES / "rings_m_element.spice", "rings_nfet_good") == 1
    assert run("nfet_good", schematic="m_element") == []
    assert run("nfet_good", schematic="m_element_two") == [
        "device count 1 in the GDS differs from 2 in the schematic of rings_nfet_good"
    ]


# ring distance

DIFFUSION = kdb.Box(0, 0, 1000, 1000)


@pytest.mark.parametrize(
    "hole, gap",
    [
        (kdb.Box(-800, -6000, 7000, 7000), 800),
        (kdb.Box(-6000, -6000, 1700, 7000), 700),
        (kdb.Box(-6000, -600, 7000, 7000), 600),
        (kdb.Box(-6000, -6000, 7000, 1500), 500),
        (kdb.Box(-2000, -3000, 4000, 2000), 1000),
    ],
)
def test_ring_gap_is_nearest_side(hole, gap):
    assert rings.ring_gap(DIFFUSION, kdb.Polygon(hole)) == gap


def test_ring_gap_follows_hole_shape():
    # hole reaches farther left along the lower half of the side
    hole = kdb.Polygon([kdb.Point(x, y) for x, y in [(-6000, -7000), (-6000, 500), (-7000, 500),
                                                     (-7000, 8000), (8000, 8000), (8000, -7000)]])
    assert rings.ring_gap(DIFFUSION, hole) == 7000


def ring(inner, width=410):
    outer = inner.enlarged(width, width)
    return next((kdb.Region(outer) - kdb.Region(inner)).each())


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_ring_wins_in_either_order(order):
    near = ring(kdb.Box(-1000, -1000, 2000, 2000))
    far = ring(kdb.Box(-10000, -10000, 11000, 11000))
    polygons = [near, far][::order]
    assert rings.nearest_ring_gap(kdb.Polygon(DIFFUSION), polygons) == 1000


def test_hole_not_holding_whole_diffusion_is_no_ring():
    beside = ring(kdb.Box(500, -1000, 3000, 2000))
    assert rings.nearest_ring_gap(kdb.Polygon(DIFFUSION), [beside]) is None


# failure handling

def test_crash_is_a_fault(monkeypatch):
    def broken(regions):
        raise RuntimeError("planted")

    monkeypatch.setattr(rings, "BodyRings", broken)
    assert run("nfet_good") == ["layout check crashed: RuntimeError: planted"]


def command(case, schematic=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    arguments = [sys.executable, "-m", "habitgrid.checks.rings", str(CASES / f"rings_{case}.gds"),
                 "--cell", f"rings_{case}", "--schematic", str(CASES / f"rings_{schematic or case}.spice")]
    return subprocess.run(arguments, capture_output=True, text=True, env=environment, cwd=ROOT)


def test_command_exit_status():
    good = command("nfet_good")
    assert good.returncode == 0, good.stdout + good.stderr

    bad = command("nested")
    assert bad.returncode == 1
    assert bad.stdout.splitlines() == [
        "nfet at (6.500, 0.500) um: nearest closed p-tap ring is 10.000 um from its diffusion, limit 5 um"
    ]


# cell list of the configuration

CONFIG = ROOT / "signoff" / "primitives.toml"
SIZES = ROOT / "sizes" / "primitives.toml"


def test_configured_cells_are_the_sized_cells():
    cells = rings.configured_cells(CONFIG, SIZES)
    assert len(cells) == 38
    assert cells[0] == ("nmos_row", "build/gds/nmos_row.gds", "cells/nmos_row.spice")


def test_spaced_header_still_lists_every_cell(tmp_path):
    # a header written [ cell.NAME ] is valid TOML, and once made a sed over the file list nothing
    text = SIZES.read_text().replace("[cell.input_pair]", "[ cell.input_pair ]")
    assert "[ cell.input_pair ]" in text
    (tmp_path / "sizes.toml").write_text(text)
    assert [cell for cell, _, _ in rings.configured_cells(CONFIG, tmp_path / "sizes.toml")] == \
        [cell for cell, _, _ in rings.configured_cells(CONFIG, SIZES)]


def test_cell_lists_that_differ_fail(tmp_path):
    text = SIZES.read_text()
    (tmp_path / "short.toml").write_text(text.replace("[cell.input_pair]", "[other.input_pair]"))
    with pytest.raises(rings.CellListError, match=r"\['input_pair'\] only in the configuration, none only in the sizes"):
        rings.configured_cells(CONFIG, tmp_path / "short.toml")
    (tmp_path / "long.toml").write_text(text + "\n[cell.stray]\nprimitive = \"mos_row\"\n")
    with pytest.raises(rings.CellListError, match=r"none only in the configuration, \['stray'\] only in the sizes"):
        rings.configured_cells(CONFIG, tmp_path / "long.toml")


@pytest.mark.parametrize("config, words", [
    ("[library]\ncells = []\nlayout = \"a\"\nschematic = \"b\"\n", "lists no cell"),
    ("[library]\nlayout = \"a\"\nschematic = \"b\"\n", "lists no cell"),
    ("[library]\ncells = [\"nmos_row\"]\n", "no layout or schematic path"),
    ("[library]\ncells = [\"nmos_row\"]\nlayout = \"a\"\n", "no layout or schematic path"),
    ("[library\ncells = 1\n", "is not valid TOML"),
])
def test_unusable_configuration_fails(tmp_path, config, words):
    (tmp_path / "config.toml").write_text(config)
    with pytest.raises(rings.CellListError, match=words):
        rings.configured_cells(tmp_path / "config.toml", SIZES)


def test_missing_files_fail(tmp_path):
    with pytest.raises(rings.CellListError, match="cannot read configuration"):
        rings.configured_cells(tmp_path / "absent.toml", SIZES)
    with pytest.raises(rings.CellListError, match="cannot read sizes file"):
        rings.configured_cells(CONFIG, tmp_path / "absent.toml")
    (tmp_path / "empty.toml").write_text("# no cells\n")
    with pytest.raises(rings.CellListError, match="no \\[cell.NAME\\] tables"):
        rings.configured_cells(CONFIG, tmp_path / "empty.toml")


def test_configured_command_fails_on_a_list_that_differs(tmp_path, capsys):
    (tmp_path / "short.toml").write_text(SIZES.read_text().replace("[cell.input_pair]", "[other.input_pair]"))
    assert rings.main(["--config", str(CONFIG), "--sizes", str(tmp_path / "short.toml")]) == 1
    assert "differ" in capsys.readouterr().out


def test_cell_without_mos_devices_is_reported_not_applicable(tmp_path, capsys):
    (tmp_path / "sizes.toml").write_text('[cell.small_capacitor]\nprimitive = "mim_capacitor"\n')
    (tmp_path / "config.toml").write_text(f'[library]\ncells = ["small_capacitor"]\nlayout = "{tmp_path}/{{cell}}.gds"\n'
                                          f'schematic = "{ROOT}/cells/{{cell}}.spice"\n')
    assert rings.main(["--config", str(tmp_path / "config.toml"), "--sizes", str(tmp_path / "sizes.toml")]) == 0
    out = capsys.readouterr().out
    assert "small_capacitor: not applicable, its schematic holds no MOS device" in out
    assert "0 cells checked, 0 failed, 1 without a layout or MOS devices" in out


def test_mos_cell_without_its_gds_fails_in_a_configuration(tmp_path, capsys):
    (tmp_path / "sizes.toml").write_text('[cell.nmos_row]\nprimitive = "mos_row"\n')
    (tmp_path / "config.toml").write_text(f'[library]\ncells = ["nmos_row"]\nlayout = "{tmp_path}/{{cell}}.gds"\n'
                                          f'schematic = "{ROOT}/cells/{{cell}}.spice"\n')
    assert rings.main(["--config", str(tmp_path / "config.toml"), "--sizes", str(tmp_path / "sizes.toml")]) == 1
    assert "cannot read" in capsys.readouterr().out


def test_cell_without_a_layout_yet_is_reported_not_applicable(tmp_path, capsys):
    (tmp_path / "sizes.toml").write_text('[cell.nmos_row]\nprimitive = "mos_row"\n[cell.small_capacitor]\nprimitive = "mim_capacitor"\n')
    (tmp_path / "config.toml").write_text(f'[library]\ncells = ["nmos_row", "small_capacitor"]\nlayout = ""\n'
                                          f'schematic = "{ROOT}/cells/{{cell}}.spice"\n'
                                          f'[[cell]]\nname = "small_capacitor"\nlayout = "{tmp_path}/{{cell}}.gds"\n')
    cells = rings.configured_cells(tmp_path / "config.toml", tmp_path / "sizes.toml")
    assert [gds for _, gds, _ in cells] == ["", f"{tmp_path}/small_capacitor.gds"]
    assert rings.main(["--config", str(tmp_path / "config.toml"), "--sizes", str(tmp_path / "sizes.toml")]) == 0
    assert "nmos_row: not applicable, no layout yet" in capsys.readouterr().out
