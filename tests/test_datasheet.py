import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from habitgrid import datasheet

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "datasheet"

# where each case file stands in the repository of the case
TRACKED = {
    "integrating_sampler.toml": "signoff/integrating_sampler.toml",
    "integrating_sampler.limits.toml": "signoff/integrating_sampler.limits.toml",
    "pattern.sp": "benches/pattern.sp",
}

# a committer of the case's own commits, which git needs
COMMITTER = {"GIT_AUTHOR_NAME": "datasheet case", "GIT_AUTHOR_EMAIL": "case@localhost",
             "GIT_COMMITTER_NAME": "datasheet case", "GIT_COMMITTER_EMAIL": "case@localhost"}


def git(folder, *arguments):
    subprocess.run(["git", "-C", str(folder), "-c", "commit.gpgsign=false", *arguments], check=True,
                   capture_output=True, env=os.environ | COMMITTER)


@pytest.fixture
def repository(tmp_path):
    """A repository holding the case's configuration and bench in one commit."""
    folder = tmp_path / "repository"
    for name, path in TRACKED.items():
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASE / name, folder / path)
    git(folder, "init", "-q")
    git(folder, "add", ".")
    git(folder, "commit", "-q", "-m", "datasheet case")
    return folder


@pytest.fixture
def run(tmp_path):
    """A run folder laid out as signoff leaves it, from the case's trimmed report and values."""
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASE / "report.json", folder / "report.json")
    shutil.copy(CASE / "values.csv", folder / "spec" / "values.csv")
    shutil.copy(CASE / "table.md", folder / "spec" / "table.md")
    return folder


@pytest.fixture
def named_run(run, repository):
    """The project's own sign-off run where a whole one exists, else the case, with its configuration."""
    real = Path(os.environ.get("DATASHEET_RUN", ROOT / "build" / "signoff" / "integrating_sampler"))
    if all((real / name).exists() for name in ("report.json", "spec/values.csv", "spec/table.md")):
        return real, datasheet.read_config(ROOT, None)
    return run, datasheet.read_config(repository, "HEAD")


def write(run, repository, tmp_path, commit="HEAD"):
    output = tmp_path / "results.rst"
    status = datasheet.main([str(run), "--commit", commit, "--repository", str(repository), "--output", str(output)])
    return status, output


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


def test_tables_name_the_run_and_are_marked_as_written(run, repository, tmp_path):
    status, output = write(run, repository, tmp_path)
    assert status == 0
    text = output.read_text()
    assert text.splitlines()[0] == ".. written by python -m habitgrid.datasheet from a sign-off run, do not edit"
    commit = subprocess.run(["git", "-C", str(repository), "rev-parse", "HEAD"], capture_output=True,
                            text=True).stdout[:7]
    captions = [table["caption"] for table in tables(text)]
    assert len(captions) == 4
    for caption in captions:
        assert caption.endswith(f"``signoff run signoff/integrating_sampler.toml`` at commit {commit}, SIGNOFF PASS")


def test_every_row_is_written_in_the_order_of_the_configuration(run, repository, tmp_path):
    _, output = write(run, repository, tmp_path)
    names = [cells[0] for table in tables(output.read_text()) for cells in table["rows"]]
    assert names == ["``supply_current``", "``sampler_systematic_offset``", "``sampler_systematic_offset``",
                     "``reset_margin_6mv``", "``sampler_offset``", "``sampler_offset``",
                     "``block_reset_margin_mismatch``", "``sine_rejection``", "``sine_rejection``", "``area``"]
    text = output.read_text()
    assert cell(text, "sampler_offset", "tt", "vcm_sampler 1.6, sigma of 30 samples") == "1.998"
    assert cell(text, "block_reset_margin_mismatch", "tt") == "33.3"
    assert cell(text, "area", "Status") == "missed"


def test_missing_report_fails(run, repository, tmp_path, capsys):
    (run / "report.json").unlink()
    assert write(run, repository, tmp_path)[0] == 1
    assert f"cannot read {run / 'report.json'}" in capsys.readouterr().out


def test_missing_values_fail(run, repository, tmp_path, capsys):
    values(run).unlink()
    assert write(run, repository, tmp_path)[0] == 1
    assert f"cannot read {values(run)}" in capsys.readouterr().out


@pytest.mark.parametrize("dropped, words", [
    ("sampler_offset,", "has no line of row sampler_offset"),
    ("supply_current,ff_hot ", "has no line of row supply_current at ff_hot"),
    ("sine_rejection,ss_hot cycles=4 ", "has no line of row sine_rejection at ss_hot (cycles 4)"),
    ("block_reset_margin_mismatch,tt tbit=0.0001 vcm=0.9 sample 2,", "has 2 of the 3 samples of row "
                                                                      "block_reset_margin_mismatch"),
])
def test_missing_row_fails(run, repository, tmp_path, capsys, dropped, words):
    kept = [line for line in values(run).read_text().splitlines() if not line.startswith(dropped)]
    values(run).write_text("\n".join(kept) + "\n")
    assert write(run, repository, tmp_path)[0] == 1
    out = capsys.readouterr().out
    assert str(values(run)) in out and words in out


@pytest.mark.parametrize("line, words", [
    ("supply_current,ss_hot tbit=0.0001 vcm=0.9 vid=0.006,0.035,uA", "line 3 has 4 columns, not 5"),
    ("supply_current,ss_hot tbit=0.0001 vcm=0.9 vid=0.006,0.0357uA,uA,layout", "line 3: value '0.0357uA' is not a number"),
    ("supply_current,ss_hot tbit=0.0001 vcm=0.9 vid=0.006,,uA,layout", "line 3: value '' is not a number"),
    ("supply_current,ss_hot tbit=0.0001 vcm=0.9 vid=0.006,0.0357,uA,schematic",
     "line 3: row supply_current ran on the schematic netlist, not the layout"),
])
def test_garbled_line_fails(run, repository, tmp_path, capsys, line, words):
    lines = values(run).read_text().splitlines()
    lines[2] = line
    values(run).write_text("\n".join(lines) + "\n")
    assert write(run, repository, tmp_path)[0] == 1
    assert f"{values(run)} {words}" in capsys.readouterr().out


def test_wrong_commit_fails_naming_the_file(run, repository, tmp_path, capsys):
    (repository / "benches" / "pattern.sp").write_text("* a changed deck\n.end\n")
    git(repository, "commit", "-q", "-a", "-m", "change the deck")
    assert write(run, repository, tmp_path, "HEAD")[0] == 1
    assert "benches/pattern.sp at commit" in capsys.readouterr().out
    assert write(run, repository, tmp_path, "HEAD~1")[0] == 0


def test_unknown_commit_fails(run, repository, tmp_path, capsys):
    assert write(run, repository, tmp_path, "0123456789abcdef")[0] == 1
    assert "commit 0123456789abcdef is not in the repository" in capsys.readouterr().out


def test_report_not_passed_fails(run, repository, tmp_path, capsys):
    report = json.loads((run / "report.json").read_text())
    report["verdict"] = "FAIL"
    (run / "report.json").write_text(json.dumps(report))
    assert write(run, repository, tmp_path)[0] == 1
    assert f"{run / 'report.json'} gives the verdict FAIL, not PASS" in capsys.readouterr().out


def test_report_and_values_that_disagree_fail(run, repository, tmp_path, capsys):
    report = json.loads((run / "report.json").read_text())
    report["figures"]["spec.supply_current"] = 0.047
    (run / "report.json").write_text(json.dumps(report))
    assert write(run, repository, tmp_path)[0] == 1
    assert "row supply_current: values.csv gives 0.05942546 at worst" in capsys.readouterr().out


def test_worst_figure_agrees_with_the_run_table(named_run):
    folder, config = named_run
    lines = datasheet.load(folder, config, datasheet.read_report(folder))
    text = datasheet.render(lines, config, "0" * 40, "PASS")
    row = next(row for row in config.rows if row.name == "supply_current")
    listed = next(line for line in (folder / "spec" / "table.md").read_text().splitlines()
                  if line.startswith(f"| {row.about} |"))
    # the datasheet rounds to four decimals, table.md to five significant digits
    assert float(cell(text, "supply_current", "Worst")) == pytest.approx(float(listed.split(" | ")[2]), abs=5e-5)
    assert cell(text, "supply_current", "ff_hot") == cell(text, "supply_current", "Worst")


@pytest.mark.parametrize("row, where, worst", [
    ("supply_current", ("tt ", "ff_hot "), "0.0594"),
    ("sampler_systematic_offset", ("tt vcm_sampler=1.6", "ff_hot vcm_sampler=1.6"), "-0.122"),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_two_corners_in_either_order(run, repository, tmp_path, row, where, worst, reverse):
    lines = values(run).read_text().splitlines()
    chosen = [line for line in lines if line.startswith(tuple(f"{row},{place}" for place in where))]
    assert len(chosen) == 2
    first, second = (lines.index(line) for line in chosen)
    if reverse:
        lines[first], lines[second] = lines[second], lines[first]
    values(run).write_text("\n".join(lines) + "\n")
    _, output = write(run, repository, tmp_path)
    condition = "vcm_sampler 1.6" if row == "sampler_systematic_offset" else ""
    assert cell(output.read_text(), row, "Worst", condition) == worst


def test_check_passes_on_the_written_tables_of_another_commit(run, repository, tmp_path, capsys):
    _, output = write(run, repository, tmp_path)
    git(repository, "commit", "-q", "--allow-empty", "-m", "leave the inputs as they are")
    text = output.read_text().replace("SIGNOFF PASS", "SIGNOFF OPEN")
    output.write_text(text)
    assert datasheet.main([str(run), "--commit", "HEAD", "--repository", str(repository), "--check", str(output)]) == 0


def test_check_fails_on_a_changed_figure(run, repository, tmp_path, capsys):
    _, output = write(run, repository, tmp_path)
    output.write_text(output.read_text().replace("     - 0.0594\n", "     - 0.0595\n", 1))
    assert datasheet.main([str(run), "--commit", "HEAD", "--repository", str(repository), "--check", str(output)]) == 1
    assert "is '- 0.0595', the run gives '- 0.0594'" in capsys.readouterr().out
