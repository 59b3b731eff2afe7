import hashlib
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from habitgrid import datasheet

CASE = Path(__file__).parent / "cases" / "datasheet"
sys.path.insert(0, str(CASE))
import make_table  # noqa: E402

# where each case file stands in the checkout of the case
TRACKED = {
    "integrating_sampler.toml": "signoff/integrating_sampler.toml",
    "integrating_sampler.limits.toml": "signoff/integrating_sampler.limits.toml",
    "pattern.sp": "benches/pattern.sp",
}

# the case's run hashes a stand-in for the layout, which the fixtures build
LAYOUT = "build/gds/integrating_sampler.gds"
LAYOUT_TEXT = b"integrating_sampler layout of the datasheet case\n"

# a committer of the case's own commits, which git needs
COMMITTER = {"GIT_AUTHOR_NAME": "datasheet case", "GIT_AUTHOR_EMAIL": "case@localhost",
             "GIT_COMMITTER_NAME": "datasheet case", "GIT_COMMITTER_EMAIL": "case@localhost"}


def git(folder, *arguments):
    subprocess.run(["git", "-C", str(folder), "-c", "commit.gpgsign=false", *arguments], check=True,
                   capture_output=True, env=os.environ | COMMITTER)


@pytest.fixture
def checkout(tmp_path):
    """A clean checkout of one commit holding the case's configuration and bench, and the layout built from it."""
    folder = tmp_path / "checkout"
    for name, path in TRACKED.items():
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASE / name, folder / path)
    git(folder, "init", "-q")
    git(folder, "add", ".")
    git(folder, "commit", "-q", "-m", "datasheet case")
    (folder / LAYOUT).parent.mkdir(parents=True)
    (folder / LAYOUT).write_bytes(LAYOUT_TEXT)
    return folder


@pytest.fixture
def run(checkout):
    """The case's trimmed sign-off run, laid out in the checkout as signoff leaves it."""
    folder = checkout / "build" / "signoff" / "integrating_sampler"
    (folder / "spec").mkdir(parents=True)
    report = json.loads((CASE / "report.json").read_text())
    report["inputs"][LAYOUT] = hashlib.sha256(LAYOUT_TEXT).hexdigest()
    (folder / "report.json").write_text(json.dumps(report, indent=1))
    shutil.copy(CASE / "values.csv", folder / "spec" / "values.csv")
    (folder / "spec" / "table.md").write_text(make_table.table(CASE))
    return folder


def write(run, tmp_path, commit="HEAD"):
    output = tmp_path / "results.rst"
    status = datasheet.main([str(run), "--commit", commit, "--output", str(output)])
    return status, output


def check(run, output, commit="HEAD"):
    return datasheet.main([str(run), "--commit", commit, "--check", str(output)])


def values(run):
    return run / "spec" / "values.csv"


def tables(text):
    """Each list-table of a text as its header and its rows of cells."""
    found, table = [], None
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            table = {"caption": line.split("::", 1)[1].strip(), "rows": []}
            found.append(table)
        elif line.startswith("   * - "):
            table["rows"].append([line[len("   * - "):]])
        elif line.startswith("     -"):
            table["rows"][-1].append(line[len("     -"):].strip())
    for table in found:
        table["header"], table["rows"] = table["rows"][0], table["rows"][1:]
    return found


def cell(text, row, column, condition=None):
    for table in tables(text):
        for cells in table["rows"]:
            if cells[0] == f"``{row}``" and (condition is None or cells[1] == condition):
                return cells[table["header"].index(column)]
    raise AssertionError(f"no row {row} in the tables")


def test_tables_name_the_run_and_are_marked_as_written(run, checkout, tmp_path):
    status, output = write(run, tmp_path)
    assert status == 0
    text = output.read_text()
    assert text.splitlines()[0] == ".. written by python -m habitgrid.datasheet from a sign-off run, do not edit"
    commit = subprocess.run(["git", "-C", str(checkout), "rev-parse", "HEAD"], capture_output=True,
                            text=True).stdout[:7]
    captions = [table["caption"] for table in tables(text)]
    assert len(captions) == 4
    for caption in captions:
        assert caption.endswith(f"``signoff run signoff/integrating_sampler.toml`` at commit {commit}, SIGNOFF PASS")


def test_every_row_is_written_in_the_order_of_the_configuration(run, tmp_path):
    _, output = write(run, tmp_path)
    names = [cells[0] for table in tables(output.read_text()) for cells in table["rows"]]
    assert names == ["``supply_current``", "``sampler_systematic_offset``", "``sampler_systematic_offset``",
                     "``reset_margin_6mv``", "``sampler_offset``", "``sampler_offset``",
                     "``block_reset_margin_mismatch``", "``sine_rejection``", "``sine_rejection``", "``area``"]
    text = output.read_text()
    assert cell(text, "sampler_offset", "tt", "vcm_sampler 1.6, sigma of 30 samples") == "1.998"
    assert cell(text, "block_reset_margin_mismatch", "tt") == "33.3"
    assert cell(text, "area", "Status") == "missed"


def test_missing_report_fails(run, tmp_path, capsys):
    (run / "report.json").unlink()
    assert write(run, tmp_path)[0] == 1
    assert f"cannot read {run / 'report.json'}" in capsys.readouterr().out


def test_missing_values_fail(run, tmp_path, capsys):
    values(run).unlink()
    assert write(run, tmp_path)[0] == 1
    assert f"cannot read {values(run)}" in capsys.readouterr().out


@pytest.mark.parametrize("dropped, words", [
    ("sampler_offset,", "has no line of row sampler_offset"),
    ("supply_current,ff_hot ", "has no line of row supply_current at ff_hot"),
    ("sine_rejection,ss_hot cycles=4 ", "has no line of row sine_rejection at ss_hot (cycles 4)"),
    ("block_reset_margin_mismatch,tt tbit=0.0001 vcm=0.9 sample 2,", "has 2 of the 3 samples of row "
                                                                      "block_reset_margin_mismatch"),
])
def test_missing_row_fails(run, tmp_path, capsys, dropped, words):
    kept = [line for line in values(run).read_text().splitlines() if not line.startswith(dropped)]
    values(run).write_text("\n".join(kept) + "\n")
    assert write(run, tmp_path)[0] == 1
    out = capsys.readouterr().out
    assert str(values(run)) in out and words in out


@pytest.mark.parametrize("line, words", [
    ("supply_current,ss_hot tbit=0.0001 vcm=0.9 vid=0.006,0.035,uA", "line 3 has 4 columns, not 5"),
    ("supply_current,ss_hot tbit=0.0001 vcm=0.9 vid=0.006,0.0357uA,uA,layout", "line 3: value '0.0357uA' is not a number"),
    ("supply_current,ss_hot tbit=0.0001 vcm=0.9 vid=0.006,,uA,layout", "line 3: value '' is not a number"),
    ("supply_current,ss_hot tbit=0.0001 vcm=0.9 vid=0.006,0.0357,uA,schematic",
     "line 3: row supply_current ran on the schematic netlist, not the layout"),
])
def test_garbled_line_fails(run, tmp_path, capsys, line, words):
    lines = values(run).read_text().splitlines()
    lines[2] = line
    values(run).write_text("\n".join(lines) + "\n")
    assert write(run, tmp_path)[0] == 1
    assert f"{values(run)} {words}" in capsys.readouterr().out


def test_unknown_commit_fails(run, tmp_path, capsys):
    assert write(run, tmp_path, "0123456789abcdef")[0] == 1
    assert "commit 0123456789abcdef is not in the repository" in capsys.readouterr().out


def test_report_not_passed_fails(run, tmp_path, capsys):
    report = json.loads((run / "report.json").read_text())
    report["verdict"] = "FAIL"
    (run / "report.json").write_text(json.dumps(report))
    assert write(run, tmp_path)[0] == 1
    assert f"{run / 'report.json'} gives the verdict FAIL, not PASS" in capsys.readouterr().out


def test_report_and_values_that_disagree_fail(run, tmp_path, capsys):
    report = json.loads((run / "report.json").read_text())
    report["figures"]["spec.supply_current"] = 0.047
    (run / "report.json").write_text(json.dumps(report))
    assert write(run, tmp_path)[0] == 1
    assert "row supply_current: values.csv gives 0.05942546 at worst" in capsys.readouterr().out


@pytest.mark.parametrize("row, where, worst", [
    ("supply_current", ("tt ", "ff_hot "), "0.0594"),
    ("sampler_systematic_offset", ("tt vcm_sampler=1.6", "ff_hot vcm_sampler=1.6"), "-0.122"),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_two_corners_in_either_order(run, tmp_path, row, where, worst, reverse):
    lines = values(run).read_text().splitlines()
    chosen = [line for line in lines if line.startswith(tuple(f"{row},{place}" for place in where))]
    assert len(chosen) == 2
    first, second = (lines.index(line) for line in chosen)
    if reverse:
        lines[first], lines[second] = lines[second], lines[first]
    values(run).write_text("\n".join(lines) + "\n")
    _, output = write(run, tmp_path)
    condition = "vcm_sampler 1.6" if row == "sampler_systematic_offset" else ""
    assert cell(output.read_text(), row, "Worst", condition) == worst



# provenance of the run

def set_input(run, path, digest):
    report = json.loads((run / "report.json").read_text())
    report["inputs"][path] = digest
    (run / "report.json").write_text(json.dumps(report))


@pytest.mark.parametrize("place, words", [
    ("run", "does not lie at CHECKOUT/build/signoff/integrating_sampler"),
    ("elsewhere/build/signoff/integrating_sampler", "is not the top of a git work tree"),
    ("checkout/sub/build/signoff/integrating_sampler", "is not the top of a git work tree"),
    ("checkout/build/signoff/other", "does not lie at CHECKOUT/build/signoff/integrating_sampler"),
])
def test_run_folder_outside_a_checkout_fails(run, tmp_path, capsys, place, words):
    moved = tmp_path / place
    shutil.copytree(run, moved)
    assert write(moved, tmp_path)[0] == 1
    assert words in capsys.readouterr().out


def test_checkout_at_another_commit_fails(run, checkout, tmp_path, capsys):
    git(checkout, "commit", "-q", "--allow-empty", "-m", "leave the inputs as they are")
    assert write(run, tmp_path, "HEAD~1")[0] == 1
    out = capsys.readouterr().out
    assert f"the checkout {checkout} is at commit" in out and "not at the named commit" in out


def test_run_of_the_commit_before_a_changed_input_fails(run, checkout, tmp_path, capsys):
    (checkout / "benches" / "pattern.sp").write_text("* a changed deck\n.end\n")
    git(checkout, "commit", "-q", "-a", "-m", "change the deck")
    assert write(run, tmp_path, "HEAD")[0] == 1
    assert "benches/pattern.sp in the checkout" in capsys.readouterr().out
    assert write(run, tmp_path, "HEAD~1")[0] == 1
    assert "not at the named commit" in capsys.readouterr().out


@pytest.mark.parametrize("path", ["benches/pattern.sp", "signoff/integrating_sampler.limits.toml"])
def test_changed_tracked_file_fails(run, checkout, tmp_path, capsys, path):
    with open(checkout / path, "a") as stream:
        stream.write("\n")
    assert write(run, tmp_path)[0] == 1
    assert "has changes to tracked files since commit" in capsys.readouterr().out


def test_untracked_file_passes(run, checkout, tmp_path):
    (checkout / "notes.txt").write_text("not part of the design\n")
    assert write(run, tmp_path)[0] == 0


def test_build_file_changed_after_the_run_fails(run, checkout, tmp_path, capsys):
    (checkout / LAYOUT).write_bytes(LAYOUT_TEXT + b"moved\n")
    assert write(run, tmp_path)[0] == 1
    assert f"{LAYOUT} in the checkout {checkout} differs from the input that report.json hashes" \
        in capsys.readouterr().out


def test_missing_build_file_fails(run, checkout, tmp_path, capsys):
    (checkout / LAYOUT).unlink()
    assert write(run, tmp_path)[0] == 1
    assert f"input {LAYOUT} of report.json cannot be read in the checkout" in capsys.readouterr().out


def test_build_hashes_of_zeros_fail(run, tmp_path, capsys):
    set_input(run, LAYOUT, "0" * 64)
    assert write(run, tmp_path)[0] == 1
    assert f"{LAYOUT} in the checkout" in capsys.readouterr().out


def test_input_outside_the_checkout_fails(run, tmp_path, capsys):
    set_input(run, "../outside.gds", hashlib.sha256(b"").hexdigest())
    assert write(run, tmp_path)[0] == 1
    assert "input ../outside.gds of report.json lies outside the checkout" in capsys.readouterr().out


# where fields of values.csv

def replace_line(run, start, line):
    """values.csv with the line that starts so replaced, or with the line added where there is none."""
    lines = values(run).read_text().splitlines()
    chosen = [index for index, held in enumerate(lines) if held.startswith(start)]
    assert len(chosen) <= 1
    if chosen:
        lines[chosen[0]] = line
    else:
        lines.append(line)
    values(run).write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("start, line, words", [
    ("supply_current,tt ", "supply_current,tt tbit=0.0001 vcm=0.9 vid=0.012,0.04721743,uA,layout",
     "row supply_current has vid=0.012, where the configuration sets vid = 0.006"),
    ("supply_current,tt ", "supply_current,tt tbit=0.0001 vcm=0.9 vid=0.006 ripple=0.1,0.04721743,uA,layout",
     "row supply_current has ripple=0.1, a condition that the configuration does not set for it"),
    ("supply_current,tt ", "supply_current,tt tbit=0.0001 vcm=0.9,0.04721743,uA,layout",
     "row supply_current names no vid"),
    ("sine_rejection,tt cycles=4 ", "sine_rejection,tt cycles=2 tbit=0.0001 vcm=0.9 vsin=0.006,51.0795,dB,layout",
     "row sine_rejection has cycles=2, where the configuration sets cycles = [1, 4]"),
    ("supply_current,tt ", "supply_current,tt tbit=0.0001 vcm=0.9 vid=0.006 vid=0.012,0.04721743,uA,layout",
     "row supply_current has 'vid=0.012' in"),
    ("supply_current,tt ", "supply_current,tt tbit=0.0001 vcm=0.9 vid=0.006 late,0.04721743,uA,layout",
     "row supply_current has 'late' in"),
])
def test_setting_other_than_the_configuration_fails(run, tmp_path, capsys, start, line, words):
    replace_line(run, start, line)
    assert write(run, tmp_path)[0] == 1
    assert words in capsys.readouterr().out


@pytest.mark.parametrize("start, line, words", [
    ("-", "sine_rejection,ff_hot cycles=1 tbit=0.0001 vcm=0.9 vsin=0.006,60.0,dB,layout",
     "row sine_rejection is not run at ff_hot, only at tt, ss_hot"),
    ("block_reset_margin_mismatch,tt tbit=0.0001 vcm=0.9 sample 3,",
     "block_reset_margin_mismatch,ff_hot tbit=0.0001 vcm=0.9 sample 99,35.71462,ns,layout",
     "row block_reset_margin_mismatch is not run at ff_hot, only at tt"),
    ("sampler_offset,\"tt vcm_sampler=1.1,",
     "sampler_offset,\"ff_hot vcm_sampler=1.1, sigma of 30 samples\",1.6,mV,layout",
     "row sampler_offset is not run at ff_hot, only at tt"),
    ("area,", "area,tt,9479.77055,um2,layout", "row area is a figure of the layout"),
])
def test_line_at_a_corner_the_row_does_not_name_fails(run, tmp_path, capsys, start, line, words):
    replace_line(run, start, line)
    assert write(run, tmp_path)[0] == 1
    assert words in capsys.readouterr().out


@pytest.mark.parametrize("start, line, words", [
    ("block_reset_margin_mismatch,tt tbit=0.0001 vcm=0.9 sample 3,",
     "block_reset_margin_mismatch,tt tbit=0.0001 vcm=0.9 sample 99,35.71462,ns,layout",
     "row block_reset_margin_mismatch gives sample 99, outside its samples 1 to 3"),
    ("block_reset_margin_mismatch,tt tbit=0.0001 vcm=0.9 sample 3,",
     "block_reset_margin_mismatch,tt tbit=0.0001 vcm=0.9 sample 0,35.71462,ns,layout",
     "row block_reset_margin_mismatch gives sample 0, outside its samples 1 to 3"),
    ("block_reset_margin_mismatch,tt tbit=0.0001 vcm=0.9 sample 3,",
     "block_reset_margin_mismatch,tt tbit=0.0001 vcm=0.9,35.71462,ns,layout",
     "row block_reset_margin_mismatch names no sample, where it has 3"),
    ("block_reset_margin_mismatch,tt tbit=0.0001 vcm=0.9 sample 3,",
     "block_reset_margin_mismatch,tt tbit=0.0001 vcm=0.9 sample 2,35.71462,ns,layout",
     "repeats row block_reset_margin_mismatch"),
    ("supply_current,tt ", "supply_current,tt tbit=0.0001 vcm=0.9 vid=0.006 sample 1,0.04721743,uA,layout",
     "row supply_current gives sample 1, where it has no samples"),
    ("sampler_offset,\"tt vcm_sampler=1.1,", "sampler_offset,\"tt vcm_sampler=1.1, mean of 30 samples\",1.6,mV,layout",
     "row sampler_offset gives the statistic 'mean of 30 samples', where the configuration asks for "
     "'sigma of 30 samples'"),
    ("sampler_offset,\"tt vcm_sampler=1.1,", "sampler_offset,\"tt vcm_sampler=1.1, sigma of 29 samples\",1.6,mV,layout",
     "row sampler_offset gives the statistic 'sigma of 29 samples'"),
    ("sampler_offset,\"tt vcm_sampler=1.1,", "sampler_offset,tt vcm_sampler=1.1,1.6,mV,layout",
     "row sampler_offset gives no statistic"),
    ("sampler_offset,\"tt vcm_sampler=1.1,", "sampler_offset,\"tt vcm_sampler=1.1 sample 4, sigma of 30 samples\",1.6,"
                                             "mV,layout",
     "row sampler_offset gives sample 4, where it gives the sigma of 30 samples"),
    ("reset_margin_6mv,tt ", "reset_margin_6mv,\"tt tbit=0.0001 vcm=0.9 vid=0.006, sigma of 3 samples\",48.1543,ns,"
                             "layout",
     "row reset_margin_6mv gives the statistic 'sigma of 3 samples', which it does not have"),
])
def test_sample_or_statistic_other_than_the_row_fails(run, tmp_path, capsys, start, line, words):
    replace_line(run, start, line)
    assert write(run, tmp_path)[0] == 1
    assert words in capsys.readouterr().out


# the run's own table.md

@pytest.mark.parametrize("mode", ["output", "check"])
@pytest.mark.parametrize("old, new, words", [
    ("| 0.059425 | uA | ff_hot", "| 0.059525 | uA | ff_hot",
     "row supply_current is worst at 0.059525 uA, the tables give 0.0594"),
    ("| 44.871 | 51.446 |", "| 44.871 | 51.546 |",
     "row sine_rejection has 51.546 dB in Greatest, the tables give 51.4"),
    ("| 33.274 | 35.715 |", "| 33.474 | 35.715 |",
     "row block_reset_margin_mismatch lies between 33.474 and 35.715 ns, the tables give 33.3 to 33.3"),
    ("| 9479.8 | 9479.8 | missed (stretch) |", "| 9479.8 | 9479.8 | met (stretch) |",
     "row area is met, the tables say missed"),
])
def test_table_that_differs_in_one_figure_fails(run, tmp_path, capsys, mode, old, new, words):
    _, output = write(run, tmp_path)
    table = run / "spec" / "table.md"
    assert old in table.read_text()
    table.write_text(table.read_text().replace(old, new))
    status = write(run, tmp_path)[0] if mode == "output" else check(run, output)
    assert status == 1
    assert f"{table}: {words}" in capsys.readouterr().out


def test_table_within_its_rounding_passes(run, tmp_path):
    table = run / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 0.059425 | uA | ff_hot", "| 0.05944 | uA | ff_hot"))
    assert write(run, tmp_path)[0] == 0


def test_table_without_a_row_fails(run, tmp_path, capsys):
    table = run / "spec" / "table.md"
    table.write_text("".join(line for line in table.read_text().splitlines(keepends=True)
                             if not line.startswith("| bounding box")))
    assert write(run, tmp_path)[0] == 1
    assert f"{table} has no line of row area, whose words are 'bounding box of the block'" in capsys.readouterr().out


def test_missing_table_fails(run, tmp_path, capsys):
    (run / "spec" / "table.md").unlink()
    assert write(run, tmp_path)[0] == 1
    assert f"cannot read {run / 'spec' / 'table.md'}" in capsys.readouterr().out


# the committed tables

def test_check_passes_on_the_written_tables_of_another_commit(run, checkout, tmp_path, capsys):
    _, output = write(run, tmp_path)
    git(checkout, "commit", "-q", "--allow-empty", "-m", "leave the inputs as they are")
    output.write_text(output.read_text().replace("SIGNOFF PASS", "SIGNOFF OPEN"))
    assert check(run, output) == 0
    assert "which agree with its spec/table.md" in capsys.readouterr().out


def test_check_fails_on_a_changed_figure(run, tmp_path, capsys):
    _, output = write(run, tmp_path)
    output.write_text(output.read_text().replace("     - 0.0594\n", "     - 0.0595\n", 1))
    assert check(run, output) == 1
    assert "is '- 0.0595', the run gives '- 0.0594'" in capsys.readouterr().out
