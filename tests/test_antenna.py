import os
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from habitgrid.checks import antenna

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import make_antenna_cases  # noqa: E402

# drawn afresh by the session fixture below, because no GDS is committed
CASES = None

NFET = "sky130_fd_pr__nfet_01v8"
DIODE = "sky130_fd_pr__diode_pw2nd_05v5"


@pytest.fixture
def magic():
    """Fails rather than skips a test that needs Magic and the kit."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not installed")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")


@pytest.fixture(scope="session", autouse=True)
def drawn_cases(tmp_path_factory):
    global CASES
    CASES = tmp_path_factory.mktemp("antenna_cases")
    make_antenna_cases.main(CASES)


def run(name, cell=None, mos_count=1):
    return antenna.check(CASES / f"{name}.gds", cell or name, mos_count)


# drawn cases

def test_generator_draws_every_case():
    drawn = sorted(path.stem for path in CASES.iterdir())
    assert drawn == sorted([*make_antenna_cases.CASES, "antenna_no_top", "antenna_unknown_layer", "antenna_garbled",
                            "antenna_truncated"])


def test_kit_rules_are_the_partial_sidewall_model():
    model, rules, _ = make_antenna_cases.kit_rules()
    assert model == "partial"
    assert make_antenna_cases.layer_rule("met1") == (make_antenna_cases.Rule("sidewall", 400, 2200, 400), 0.36)
    assert make_antenna_cases.layer_rule("met2") == (make_antenna_cases.Rule("sidewall", 400, 2200, 400), 0.36)
    assert make_antenna_cases.layer_rule("li1") == (make_antenna_cases.Rule("sidewall", 75, 0, 450), 0.1)
    assert rules["poly"].diode_constant is None


@pytest.mark.parametrize("name, factor", [(name, case[1]) for name, case in make_antenna_cases.CASES.items()])
def test_drawn_ratio_is_the_intended_share_of_the_limit(name, factor):
    layer = make_antenna_cases.CASES[name][0]
    rule, _ = make_antenna_cases.layer_rule(layer)
    ratio = make_antenna_cases.line_ratio(layer, make_antenna_cases.line_length(layer, factor))
    assert ratio / rule.ratio == pytest.approx(factor, abs=0.001)


# cases that pass

@pytest.mark.parametrize("name", [name for name, case in make_antenna_cases.CASES.items() if case[3]])
def test_case_under_the_limit_passes(magic, name):
    result = run(name)
    assert result.faults == []
    assert NFET in result.devices


def test_diode_is_extracted_as_the_kit_diode(magic):
    assert run("antenna_met1_diode").devices == (DIODE, NFET)


# cases that fail

@pytest.mark.parametrize(
    "name, plane",
    [("antenna_met1_past", "metal1"), ("antenna_li1_past", "locali"), ("antenna_met2_past", "metal2"),
     ("antenna_met1_bare", "metal1")],
)
def test_case_past_the_limit_fails(magic, name, plane):
    result = run(name)
    assert len(result.violations) == 1
    assert result.violations[0].plane == plane
    assert len(result.faults) == 1
    assert result.faults[0].startswith(f"{name}: antenna violation at plane {plane}: effective ratio ")
    assert result.faults[0].endswith("gate (0.425, 0.000) to (0.575, 0.420) um")


@pytest.mark.xfail(strict=True, reason="Magic's antennacheck starts from the plane above the gate, so poly is never checked")
def test_poly_line_past_the_limit_fails(magic):
    assert run("antenna_poly_far").faults


def gate_and_line(name, layer):
    """Gate area and the line's perimeter in um, measured on the drawn GDS."""
    layout = kdb.Layout()
    layout.read(str(CASES / f"{name}.gds"))
    cell = layout.cell(name)

    def region(gds):
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*gds))).merged()

    gate = region((66, 20)) & region((65, 20))
    return gate.area() * layout.dbu ** 2, region(make_antenna_cases.LAYERS[layer]).perimeter() * layout.dbu


@pytest.mark.parametrize(
    "name, layer, thickness, limit, cut",
    [("antenna_met1_past", "met1", 0.36, 400, 0.17 * 0.17), ("antenna_li1_past", "li1", 0.1, 75, 0.17 * 0.17)],
)
def test_magic_ratio_is_the_sidewall_area_over_the_gate_area(magic, name, layer, thickness, limit, cut):
    gate, perimeter = gate_and_line(name, layer)
    assert gate == pytest.approx(0.42 * 0.15)
    # the partial sidewall model counts the line's own perimeter times its thickness, and magic adds the cut under it
    ratio = (perimeter * thickness + cut) / gate
    assert 1.02 < ratio / limit < 1.04

    violation = run(name).violations[0]
    # magic prints every plane against the largest gate ratio of the kit, 400
    assert violation.limit == 400
    assert violation.ratio == pytest.approx(ratio * 400 / limit, rel=1e-4)


# unusable inputs

@pytest.mark.parametrize(
    "name, reason",
    [
        ("antenna_garbled", "not a GDS stream"),
        ("antenna_truncated", "cannot read: Unexpected end-of-file"),
        ("antenna_absent", "cannot read: No such file"),
    ],
)
def test_unreadable_gds_fails(name, reason):
    result = run(name)
    assert len(result.faults) == 1
    assert result.faults[0].startswith(f"{name}: GDS {CASES / f'{name}.gds'}: {reason}")


def test_absent_case_is_not_drawn():
    assert not (CASES / "antenna_absent.gds").exists()


def test_layer_that_magic_cannot_read_fails(magic):
    # the line past the limit is dropped on reading, so the gate would pass without it
    result = run("antenna_unknown_layer")
    assert result.violations == []
    assert len(result.faults) == 1
    assert result.faults[0].startswith("antenna_unknown_layer: Magic reported while reading or extracting: Error while")
    assert "layer=68 type=99" in result.faults[0]


@pytest.mark.parametrize("mos_count", [0, 2])
def test_extracted_device_count_differing_from_the_schematic_fails(magic, mos_count):
    result = run("antenna_met1_under", mos_count=mos_count)
    assert result.faults == [f"antenna_met1_under: Magic extracted 1 MOS devices where the schematic holds {mos_count}"]


def test_missing_top_cell_fails(magic):
    result = run("antenna_no_top")
    assert result.faults == [f"antenna_no_top: GDS {CASES / 'antenna_no_top.gds'}: no cell named antenna_no_top"]


# magic runs that do not finish

def stub(folder, body):
    path = folder / "magic"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def test_hung_magic_fails(tmp_path):
    result = antenna.check(CASES / "antenna_met1_under.gds", "antenna_met1_under", 1, timeout=1,
                           magic=stub(tmp_path, "sleep 30"))
    assert result.faults == ["antenna_met1_under: Magic did not finish within 1 s"]
    assert result.seconds < 10


def test_magic_stopping_early_fails(tmp_path):
    body = "echo 'Running antenna checks.'\necho 'antennacheck finished.'"
    result = antenna.check(CASES / "antenna_met1_under.gds", "antenna_met1_under", 1, magic=stub(tmp_path, body))
    assert len(result.faults) == 1
    assert result.faults[0].startswith("antenna_met1_under: Magic output ends before the final marker")


def test_magic_failing_after_a_clean_report_fails(tmp_path):
    stdout = REPORT.format(feedback=0).replace("\n", "\\n")
    stderr = errors("").replace("\n", "\\n")
    body = f"printf '{stdout}'\nprintf '{stderr}' >&2\nexit 3"
    result = antenna.check(CASES / "antenna_met1_under.gds", "antenna_met1_under", 1, magic=stub(tmp_path, body))
    assert result.faults == ["antenna_met1_under: Magic exited with status 3"]


def test_missing_magic_fails(tmp_path):
    result = antenna.check(CASES / "antenna_met1_under.gds", "antenna_met1_under", 1, magic=str(tmp_path / "magic"))
    assert result.faults == ["antenna_met1_under: cannot run " + str(tmp_path / "magic") + ": No such file or directory"]


# report parsing

REPORT = """Extracting cell into cell.ext:
Reading extract file.
Building flattened netlist.
Running antenna checks.
   100 gates analyzed.
antennacheck finished.
antenna-check: unit 0.005
antenna-check: feedback {feedback}
antenna-check: done
"""

BLOCK = """Cell: cell
Antenna violation detected at plane metal1
Effective antenna ratio 412.002 > limit 400
Gate rect (85 0) to (115 84)
Antenna rect (67 154) to (7203 220)
"""


def errors(body):
    return f"Total of 2 warnings.\n{antenna.BEGIN}\n{body}{antenna.END}\n"


def test_report_with_one_violation_is_read():
    violations, unit, faults = antenna.parse("cell", REPORT.format(feedback=3), errors(BLOCK))
    assert faults == []
    assert unit == 0.005
    assert len(violations) == 1
    assert antenna.violation_fault("cell", violations[0], unit) == (
        "cell: antenna violation at plane metal1: effective ratio 412.002 over the limit 400, "
        "gate (0.425, 0.000) to (0.575, 0.420) um")


def test_clean_report_is_read():
    assert antenna.parse("cell", REPORT.format(feedback=0), errors("")) == ([], 0.005, [])


def test_violation_of_a_subcell_names_the_instance():
    block = BLOCK.replace("Cell: cell", "Cell: xinverter_0") + BLOCK.replace("plane metal1", "plane metal2 contact")
    violations, _, faults = antenna.parse("cell", REPORT.format(feedback=6), errors(block))
    assert faults == []
    assert [(violation.plane, violation.instance) for violation in violations] == [
        ("metal1", "xinverter_0"), ("metal2 contact", None)]


@pytest.mark.parametrize(
    "stdout, stderr, fault",
    [
        (REPORT.format(feedback=0).replace("antenna-check: done\n", ""), errors(""),
         "cell: Magic output ends before the final marker"),
        (REPORT.format(feedback=0).replace("antennacheck finished.\n", ""), errors(""),
         "cell: Magic did not run antennacheck once to its end"),
        (REPORT.format(feedback=0).replace("   100 gates", "   Error: 100 gates"), errors(""),
         "cell: unparsed line of the antenna report: Error: 100 gates analyzed."),
        (REPORT.format(feedback=3), errors(BLOCK.replace("Effective antenna ratio", "Effective ratio")),
         "cell: unparsed line of the antenna report: Effective ratio 412.002 > limit 400"),
        (REPORT.format(feedback=3), errors("\n".join(BLOCK.splitlines()[:3]) + "\n"),
         "cell: the antenna report ends inside a violation block"),
        (REPORT.format(feedback=0), errors("Error: no such cell\n"),
         "cell: unparsed line of the antenna report: Error: no such cell"),
        (REPORT.format(feedback=4), errors(""), "cell: Magic marked 4 antenna feedback areas but reported no violation"),
        (REPORT.format(feedback=0), errors(BLOCK), "cell: Magic reported 1 violations but marked no feedback area"),
        (REPORT.format(feedback=0), "", "cell: Magic's report markers are missing on stderr"),
        (REPORT.format(feedback="many"), errors(""), "cell: Magic gave no internal unit or feedback count"),
    ],
)
def test_unexpected_report_fails(stdout, stderr, fault):
    _, _, faults = antenna.parse("cell", stdout, stderr)
    assert any(found.startswith(fault) for found in faults), faults


# configurations

def test_configured_layouts_of_the_primitives():
    cells = antenna.configured_layouts(ROOT / "signoff" / "primitives.toml")
    assert len(cells) == 38
    assert cells[0] == ("nmos_row", "build/gds/nmos_row.gds", "cells/nmos_row.spice")


def test_configured_layouts_of_the_integrating_sampler_come_from_its_cell_entries():
    cells = {cell: (layout, schematic)
             for cell, layout, schematic in antenna.configured_layouts(ROOT / "signoff" / "integrating_sampler.toml")}
    assert len(cells) == 8
    assert cells["integrator"] == ("build/gds/integrator.gds", "cells/integrator.spice")
    assert all(all(paths) for paths in cells.values())


def write_config(folder, cells, entries=""):
    """A configuration of the drawn cases, each with a schematic of its one nfet."""
    for cell in cells:
        (folder / f"{cell}.spice").write_text(
            f".subckt {cell} d g s b\nXM1 d g s b sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n.ends {cell}\n")
    path = folder / "antenna.toml"
    path.write_text(f'[library]\ncells = {cells!r}\nlayout = "{CASES}/{{cell}}.gds"\n'
                    f'schematic = "{folder}/{{cell}}.spice"\n'.replace("'", '"') + entries)
    return path


def command(config):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    arguments = [sys.executable, "-m", "habitgrid.checks.antenna", "--config", str(config)]
    return subprocess.run(arguments, capture_output=True, text=True, env=environment, cwd=ROOT)


def test_command_fails_on_any_cell_and_keeps_the_order(magic, tmp_path):
    entries = '[[cell]]\nname = "antenna_unlisted"\nlayout = ""\n'
    config = write_config(tmp_path, ["antenna_met1_past", "antenna_li1_under", "antenna_absent",
                                     "antenna_met1_under"], entries)
    (tmp_path / "antenna_unlisted.spice").write_text(".subckt antenna_unlisted\n.ends antenna_unlisted\n")
    done = command(config)
    assert done.returncode == 1, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert [line.split(":")[0] for line in lines[:-1]] == [
        "antenna_met1_past", "antenna_li1_under", "antenna_absent", "antenna_met1_under", "antenna_unlisted"]
    assert lines[1] == "antenna_li1_under: no antenna violation"
    assert lines[4] == "antenna_unlisted: the configuration gives no layout path"
    assert lines[-1] == "5 cells checked, 3 failed"


def test_command_fails_a_cell_without_a_schematic(magic, tmp_path):
    entries = f'[[cell]]\nname = "antenna_met1_diode"\nlayout = "{CASES}/antenna_met1_diode.gds"\nschematic = ""\n'
    done = command(write_config(tmp_path, ["antenna_met1_under"], entries))
    assert done.returncode == 1, done.stdout + done.stderr
    assert "antenna_met1_diode: the configuration gives no schematic to count its devices" in done.stdout.splitlines()


def test_command_passes_when_every_cell_passes(magic, tmp_path):
    done = command(write_config(tmp_path, ["antenna_met1_under", "antenna_met1_diode"]))
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1] == "2 cells checked, 0 failed"


def test_unreadable_configuration_fails(tmp_path):
    done = command(tmp_path / "absent.toml")
    assert done.returncode == 1
    assert done.stdout.startswith(f"cannot read configuration {tmp_path / 'absent.toml'}")
