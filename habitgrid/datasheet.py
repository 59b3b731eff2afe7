"""The integrating sampler's results tables, written from a named sign-off run."""

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/integrating_sampler.toml"
COMMAND = "python -m habitgrid.datasheet"
HEADER = ["row", "where", "value", "unit", "netlist"]

# figures of a cell's layout, which have no corner
LAYOUT_FIGURES = (".area_um2", ".width_um", ".height_um")

# decimals of each unit, a few more than the limits need
DECIMALS = {"bits": 0, "uA": 4, "mV": 3, "ns": 1, "dB": 1, "um2": 1}
SIGNIFICANT = 4

# the tables in the order of the datasheet
TABLES = {
    "corners": "Results per corner",
    "timing": "Reset margins per corner",
    "samples": "Monte Carlo rows",
    "stretch": "Stretch rows",
}

# a figure of values.csv and the one report.json gives for its row agree within this
AGREEMENT = 1e-9


class DatasheetError(Exception):
    """The run, its configuration or its commit cannot give the tables."""


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    samples: int
    statistic: str | None
    corners: list
    at: dict

    @property
    def swept(self):
        """The conditions of the row that take more than one value, in the order of the configuration."""
        return {key: value for key, value in self.at.items() if isinstance(value, list)}

    @property
    def layout(self):
        return self.figure.endswith(LAYOUT_FIGURES)

    @property
    def group(self):
        if self.stretch:
            return "stretch"
        if self.samples:
            return "samples"
        if self.unit == "ns":
            return "timing"
        return "corners"


@dataclass
class Config:
    path: str
    corners: list
    rows: list
    settings: dict = field(default_factory=dict)


@dataclass
class Line:
    """One line of a table: a row at one setting of its swept conditions."""
    row: Row
    condition: tuple
    label: str
    values: dict = field(default_factory=dict)


@dataclass
class Run:
    commit: str
    report: dict
    config: Config
    lines: list


# git

def git(repository, *arguments):
    return subprocess.run(["git", "-C", str(repository), *arguments], capture_output=True)


def resolve(repository, commit):
    """The full hash of a commit of the repository."""
    done = git(repository, "rev-parse", "--verify", "--quiet", f"{commit}^{{commit}}")
    if done.returncode != 0:
        raise DatasheetError(f"commit {commit} is not in the repository {repository}")
    return done.stdout.decode().strip()


def show(repository, commit, path):
    done = git(repository, "show", f"{commit}:{path}")
    if done.returncode != 0:
        raise DatasheetError(f"{path} is not tracked at commit {commit[:7]}")
    return done.stdout


def check_inputs(inputs, repository, commit):
    """Every input of the report that git tracks at the commit has the hash that the report gives."""
    tracked = set(git(repository, "ls-tree", "-r", "--name-only", commit).stdout.decode().splitlines())
    compared = 0
    for path, digest in sorted(inputs.items()):
        if path not in tracked:
            continue
        if hashlib.sha256(show(repository, commit, path)).hexdigest() != digest:
            raise DatasheetError(f"{path} at commit {commit[:7]} differs from the input that report.json hashes")
        compared += 1
    if not compared:
        raise DatasheetError(f"no input of report.json is tracked at commit {commit[:7]}")
    return compared


# configuration

def limit_of(entry, key, name):
    found = entry.get(key)
    if found is not None and not isinstance(found, (int, float)):
        raise DatasheetError(f"row {name}: {key} {found!r} is not a number")
    return found


def read_config(repository, commit, path=CONFIG):
    """Corners and specification rows of a configuration and its includes, as git holds them at the commit,
    or as the work tree holds them without one."""
    def load(name):
        try:
            if commit is None:
                return tomllib.loads((Path(repository) / name).read_text())
            return tomllib.loads(show(repository, commit, name).decode())
        except OSError as error:
            raise DatasheetError(f"cannot read {name}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{name}: {error}") from None

    main = load(path)
    included = main.get("include", [])
    files = [load(name) for name in ([included] if isinstance(included, str) else included)] + [main]

    # included rows first, as signoff prints them
    corners, rows, settings = [], [], {}
    for data in files:
        for corner in data.get("corner", []):
            corners.append(corner["name"])
            settings[corner["name"]] = corner
        for entry in data.get("spec", []):
            name = entry["name"]
            rows.append(Row(name=name, figure=entry["figure"], about=entry.get("about", ""), unit=entry.get("unit", ""),
                            minimum=limit_of(entry, "min", name), maximum=limit_of(entry, "max", name),
                            stretch=bool(entry.get("stretch")), samples=int(entry.get("samples", 0)),
                            statistic=entry.get("statistic"), corners=list(entry.get("corners", [])),
                            at=dict(entry.get("at", {}))))
    if not corners:
        raise DatasheetError(f"{path} names no corner")
    return Config(path, corners, rows, settings)


# run

def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    for key in ("verdict", "figures", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path} has no {key}")
    return report


def parse_where(text, corners):
    """Corner, settings, sample number, statistic and any other words of a where field."""
    statistic = None
    if ", " in text:
        text, statistic = text.split(", ", 1)
    tokens = text.split()
    corner = tokens.pop(0) if tokens and tokens[0] in corners else None
    settings, words, sample = {}, [], None
    while tokens:
        token = tokens.pop(0)
        if "=" in token:
            key, value = token.split("=", 1)
            settings[key] = value
        elif token == "sample" and tokens and tokens[0].isdigit():
            sample = int(tokens.pop(0))
        else:
            words.append(token)
    return corner, settings, sample, statistic, " ".join(words)


def same(first, second):
    try:
        return math.isclose(float(first), float(second), rel_tol=1e-12, abs_tol=1e-15)
    except (TypeError, ValueError):
        return str(first) == str(second)


def condition_of(row, settings, place):
    """The index of each swept condition's value in the configuration's list."""
    indices = []
    for key, choices in row.swept.items():
        if key not in settings:
            raise DatasheetError(f"{place}: row {row.name} names no {key}")
        for index, choice in enumerate(choices):
            if same(settings[key], choice):
                indices.append(index)
                break
        else:
            raise DatasheetError(f"{place}: row {row.name} has {key}={settings[key]}, "
                                 f"which the configuration does not list")
    return tuple(indices)


def label_of(row, condition, statistic, description):
    words = [f"{key} {choices[index]:g}" if isinstance(choices[index], (int, float)) else f"{key} {choices[index]}"
             for (key, choices), index in zip(row.swept.items(), condition)]
    if statistic:
        words.append(statistic)
    elif row.samples:
        words.append(f"{extreme(row)} of {row.samples} samples")
    if description:
        words.append(description)
    return ", ".join(words)


def read_values(folder, config):
    """Every value of values.csv, checked against the configuration, by row, condition, corner and sample."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    rows = {row.name: row for row in config.rows}
    found = {}
    reader = csv.reader(text.splitlines())
    if next(reader, None) != HEADER:
        raise DatasheetError(f"{path} line 1 is not the header {','.join(HEADER)}")

    for line_number, fields in enumerate(reader, start=2):
        place = f"{path} line {line_number}"
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{place} has {len(fields)} columns, not {len(HEADER)}")
        name, where, value, unit, netlist = fields
        try:
            value = float(value)
        except ValueError:
            raise DatasheetError(f"{place}: value {value!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{place}: value {value!r} is not a finite number")
        if name not in rows:
            raise DatasheetError(f"{place}: row {name} is not in the configuration")
        row = rows[name]
        if netlist != "layout":
            raise DatasheetError(f"{place}: row {name} ran on the {netlist} netlist, not the layout")
        if unit != row.unit:
            raise DatasheetError(f"{place}: row {name} is in {unit}, the configuration says {row.unit}")
        corner, settings, sample, statistic, description = parse_where(where, config.corners)
        if corner is None and not row.layout:
            raise DatasheetError(f"{place}: row {name} names no corner of the configuration in {where!r}")
        condition = condition_of(row, settings, place)
        key = (name, condition, corner, sample)
        if key in found:
            raise DatasheetError(f"{place} repeats row {name} at {where}")
        found[key] = (value, label_of(row, condition, statistic, description))
    return found


def check_complete(found, config, path):
    """Every row of the configuration at every corner and condition that it asks for."""
    for row in config.rows:
        keys = [key for key in found if key[0] == row.name]
        if not keys:
            raise DatasheetError(f"{path} has no line of row {row.name}")
        if row.layout:
            continue
        for condition in product(*(range(len(choices)) for choices in row.swept.values())):
            label = label_of(row, condition, None, "")
            at = f" ({label})" if label else ""
            if row.samples and row.statistic:
                if not any(key[1] == condition for key in keys):
                    raise DatasheetError(f"{path} has no line of row {row.name}{at}")
            elif row.samples:
                count = sum(1 for key in keys if key[1] == condition)
                if count != row.samples:
                    raise DatasheetError(f"{path} has {count} of the {row.samples} samples of row {row.name}{at}")
            else:
                for corner in row.corners or config.corners:
                    if not any(key[1] == condition and key[2] == corner for key in keys):
                        raise DatasheetError(f"{path} has no line of row {row.name} at {corner}{at}")


# worst values and limits

def extreme(row):
    if row.minimum is not None and row.maximum is None:
        return "least"
    if row.maximum is not None and row.minimum is None:
        return "greatest"
    return "worst"


def margin(row, value):
    """How far a value lies inside the row's limits, negative outside."""
    margins = []
    if row.minimum is not None:
        margins.append(value - row.minimum)
    if row.maximum is not None:
        margins.append(row.maximum - value)
    return min(margins) if margins else 0.0


def worst(row, values):
    return min(values, key=lambda value: margin(row, value))


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}"
    if row.minimum is not None:
        return f"at least {row.minimum:g}"
    if row.maximum is not None:
        return f"at most {row.maximum:g}"
    return ""


def figure_text(value, unit):
    decimals = DECIMALS.get(unit)
    text = f"{value:.{decimals}f}" if decimals is not None else f"{value:.{SIGNIFICANT}g}"
    # a value that rounds to zero is printed without its sign
    if float(text) == 0:
        text = text.lstrip("-")
    return text


# tables

def lines_of(found, config):
    """The table lines of every row in the configuration's order, each condition in the order of its list."""
    lines = []
    for row in config.rows:
        by_condition = {}
        for (name, condition, corner, _), (value, label) in found.items():
            if name != row.name:
                continue
            line = by_condition.setdefault(condition, Line(row, condition, label))
            line.values.setdefault(corner, []).append(value)
        for condition in sorted(by_condition):
            line = by_condition[condition]
            line.values = {corner: worst(row, values) for corner, values in line.values.items()}
            lines.append(line)
    return lines


def check_report(lines, report, path):
    """The worst value of each row agrees with the figure that report.json gives it."""
    for row in {line.row.name: line.row for line in lines}.values():
        values = [value for line in lines if line.row is row for value in line.values.values()]
        key = f"spec.{row.name}"
        if key not in report["figures"]:
            raise DatasheetError(f"{path} has no figure {key}")
        given = report["figures"][key]
        if not math.isclose(worst(row, values), given, rel_tol=AGREEMENT, abs_tol=AGREEMENT):
            raise DatasheetError(f"row {row.name}: values.csv gives {worst(row, values)!r} at worst, "
                                 f"{path} gives {given!r}")


def load(folder, config, report):
    """The table lines of a run folder, checked against its configuration and its report."""
    found = read_values(folder, config)
    check_complete(found, config, Path(folder) / "spec" / "values.csv")
    lines = lines_of(found, config)
    check_report(lines, report, Path(folder) / "report.json")
    return lines


def caption(title, config, commit, verdict):
    return f"{title}, ``signoff run {config.path}`` at commit {commit[:7]}, SIGNOFF {verdict}"


def cell(text):
    return f"     - {text}" if text else "     -"


def render(lines, config, commit, verdict):
    text = [f".. written by {COMMAND} from a sign-off run, do not edit", ""]
    for group, title in TABLES.items():
        members = [line for line in lines if line.row.group == group]
        if not members:
            continue
        corners = [corner for corner in config.corners if any(corner in line.values for line in members)]
        with_worst = len(corners) > 1 or any(None in line.values for line in members)
        header = ["Row", "Condition", "Limit", "Unit", *corners, *(["Worst"] if with_worst else []), "Status"]
        text += [f".. list-table:: {caption(title, config, commit, verdict)}", "   :header-rows: 1", ""]
        text.append(f"   * - {header[0]}")
        text += [cell(name) for name in header[1:]]
        for line in members:
            row = line.row
            value = worst(row, list(line.values.values()))
            status = "met" if margin(row, value) >= 0 else "missed"
            text.append(f"   * - ``{row.name}``")
            text += [cell(line.label), cell(limit_text(row)), cell(row.unit)]
            text += [cell(figure_text(line.values[corner], row.unit) if corner in line.values else "")
                     for corner in corners]
            if with_worst:
                text.append(cell(figure_text(value, row.unit)))
            text.append(cell(status))
        text.append("")
    return "\n".join(text)


def named_run(folder, commit, repository=ROOT, config_path=CONFIG, passed=True):
    """A sign-off run checked against its commit, its configuration, its report and its values."""
    full = resolve(repository, commit)
    report = read_report(folder)
    if passed and report["verdict"] != "PASS":
        raise DatasheetError(f"{Path(folder) / 'report.json'} gives the verdict {report['verdict']}, not PASS")
    check_inputs(report["inputs"], repository, full)
    config = read_config(repository, full, config_path)
    return Run(full, report, config, load(folder, config, report))


def tables(run):
    return render(run.lines, run.config, run.commit, run.report["verdict"])


# the words of the captions that may differ between two runs of the same design
CAPTION_WORDS = [(re.compile(r"at commit [0-9a-f]+"), "at commit"), (re.compile(r"SIGNOFF [A-Z]+"), "SIGNOFF")]


def comparable(text):
    lines = []
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            for pattern, replacement in CAPTION_WORDS:
                line = pattern.sub(replacement, line)
        lines.append(line)
    return lines


def compare(path, written):
    """The first line where a file differs from the tables, other than in the captions' commit and verdict."""
    try:
        committed = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    ours, theirs = comparable(written), comparable(committed)
    for line_number, (expected, held) in enumerate(zip(ours, theirs), start=1):
        if expected != held:
            raise DatasheetError(f"{path} line {line_number} is {held.strip()!r}, the run gives {expected.strip()!r}")
    if len(ours) != len(theirs):
        raise DatasheetError(f"{path} has {len(theirs)} lines, the run gives {len(ours)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of the sign-off run, holding report.json and spec/values.csv")
    parser.add_argument("--commit", required=True, help="the commit that the run was made of")
    parser.add_argument("--config", default=CONFIG, help="configuration, as git holds it at the commit")
    parser.add_argument("--repository", type=Path, default=ROOT)
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--output", type=Path)
    mode.add_argument("--check", type=Path, help="fail unless this file holds the tables")
    args = parser.parse_args(argv)

    try:
        # a check takes a run of any verdict, because the comparison leaves the captions' verdict out
        run = named_run(args.run, args.commit, args.repository, args.config, passed=args.check is None)
        written = tables(run)
        if args.check:
            compare(args.check, written)
            print(f"datasheet: {args.check} holds the tables of {args.run}, SIGNOFF {run.report['verdict']}")
        else:
            args.output.parent.mkdir(parents=True, exist_ok=True)
            args.output.write_text(written)
            print(f"datasheet: wrote {args.output}")
    except DatasheetError as error:
        print(f"FAIL datasheet: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
