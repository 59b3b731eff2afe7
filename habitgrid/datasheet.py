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

# the columns of the run's spec/table.md, and the significant digits of its figures
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
TABLE_SIGNIFICANT = 5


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
    checkout: Path
    report: dict
    config: Config
    lines: list


# git

def git(folder, *arguments):
    return subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True)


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


def checkout_of(folder, name):
    """The git work tree that holds the run folder as build/signoff/NAME."""
    folder = Path(folder).resolve()
    checkout = folder.parents[2] if len(folder.parents) > 2 else folder
    if folder != checkout / "build" / "signoff" / name:
        raise DatasheetError(f"the run folder {folder} does not lie at CHECKOUT/build/signoff/{name}, "
                             f"so no checkout names its commit")
    done = git(checkout, "rev-parse", "--show-toplevel")
    if done.returncode != 0 or Path(done.stdout.decode().strip()).resolve() != checkout:
        raise DatasheetError(f"{checkout}, which holds the run folder {folder}, is not the top of a git work tree")
    return checkout


def check_checkout(checkout, commit):
    """The checkout stands at the commit, and none of its tracked files has changed."""
    done = git(checkout, "rev-parse", "--verify", "--quiet", "HEAD")
    head = done.stdout.decode().strip()
    if done.returncode != 0 or head != commit:
        raise DatasheetError(f"the checkout {checkout} is at commit {head[:7] or 'none'}, "
                             f"not at the named commit {commit[:7]}")
    done = git(checkout, "status", "--porcelain", "--untracked-files=no")
    if done.returncode != 0:
        raise DatasheetError(f"git status failed in {checkout}: {done.stderr.decode().strip()}")
    changed = [line[3:] for line in done.stdout.decode().splitlines()]
    if changed:
        more = f" and {len(changed) - 5} more" if len(changed) > 5 else ""
        raise DatasheetError(f"the checkout {checkout} has changes to tracked files since commit {commit[:7]}: "
                             f"{', '.join(changed[:5])}{more}")


def check_inputs(inputs, checkout):
    """Every input of the report, tracked or built, lies in the checkout with the hash that the report gives."""
    if not inputs:
        raise DatasheetError("report.json names no input")
    for path, digest in sorted(inputs.items()):
        if Path(path).is_absolute() or ".." in Path(path).parts:
            raise DatasheetError(f"input {path} of report.json lies outside the checkout {checkout}")
        try:
            held = hashlib.sha256((checkout / path).read_bytes()).hexdigest()
        except OSError as error:
            raise DatasheetError(f"input {path} of report.json cannot be read in the checkout {checkout}: "
                                 f"{error.strerror}") from None
        if held != digest:
            raise DatasheetError(f"{path} in the checkout {checkout} differs from the input that report.json hashes, "
                                 f"so it changed after the run or the run is of another commit")
    return len(inputs)


# configuration

def limit_of(entry, key, name):
    found = entry.get(key)
    if found is not None and not isinstance(found, (int, float)):
        raise DatasheetError(f"row {name}: {key} {found!r} is not a number")
    return found


def read_config(repository, commit, path=CONFIG):
    """Corners and specification rows of a configuration and its includes, as git holds them at the commit."""
    def load(name):
        try:
            return tomllib.loads(show(repository, commit, name).decode())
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
    for row in rows:
        # signoff gives each sample of a row whose statistic is worst a line of its own
        if row.statistic == "worst":
            row.statistic = None
        unknown = [corner for corner in row.corners if corner not in corners]
        if unknown:
            raise DatasheetError(f"row {row.name} names the corner {unknown[0]}, which {path} does not define")
    return Config(path, corners, rows, settings)


def typical(config):
    """The corner of the rows with samples, the first of typical process as signoff chooses it."""
    for name in config.corners:
        setting = config.settings[name]
        if (str(setting.get("process", name)).lower() == "tt"
                and all(setting.get(part, "typ") == "typ" for part in ("res", "cap", "hbt"))):
            return name
    return config.corners[0]


def corners_of(row, config):
    """The corners that a row runs at, none for a figure of the layout."""
    if row.layout:
        return [None]
    if row.samples and not row.corners:
        return [typical(config)]
    return row.corners or config.corners


# run

def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    for key in ("name", "verdict", "figures", "inputs"):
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
        # a repeated setting or sample stays among the other words, which a simulated row must not have
        if "=" in token and token.split("=", 1)[0] not in settings:
            key, value = token.split("=", 1)
            settings[key] = value
        elif token == "sample" and sample is None and tokens and tokens[0].isdigit():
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
    """The index of each swept condition's value in its list, where every other setting is the fixed one."""
    # signoff writes the names of the conditions in lower case
    at = {key.lower(): value for key, value in row.at.items()}
    for key, value in settings.items():
        if key not in at:
            raise DatasheetError(f"{place}: row {row.name} has {key}={value}, a condition that the configuration "
                                 f"does not set for it")
        choices = at[key] if isinstance(at[key], list) else [at[key]]
        if not any(same(value, choice) for choice in choices):
            raise DatasheetError(f"{place}: row {row.name} has {key}={value}, where the configuration sets "
                                 f"{key} = {at[key]}")
    for key in at:
        if key not in settings:
            raise DatasheetError(f"{place}: row {row.name} names no {key}")
    indices = []
    for key, choices in row.swept.items():
        indices.append(next(index for index, choice in enumerate(choices) if same(settings[key.lower()], choice)))
    return tuple(indices)


def check_sample(row, sample, statistic, place):
    """A line of a row with a statistic gives it over all the samples, a line of a row without one gives one sample."""
    if row.statistic:
        wanted = f"{row.statistic} of {row.samples} samples"
        if sample is not None:
            raise DatasheetError(f"{place}: row {row.name} gives sample {sample}, where it gives the {wanted}")
        if statistic != wanted:
            given = f"the statistic {statistic!r}" if statistic else "no statistic"
            raise DatasheetError(f"{place}: row {row.name} gives {given}, where the configuration asks for {wanted!r}")
        return
    if statistic:
        raise DatasheetError(f"{place}: row {row.name} gives the statistic {statistic!r}, which it does not have")
    if row.samples and sample is None:
        raise DatasheetError(f"{place}: row {row.name} names no sample, where it has {row.samples}")
    if not row.samples and sample is not None:
        raise DatasheetError(f"{place}: row {row.name} gives sample {sample}, where it has no samples")
    if row.samples and not 1 <= sample <= row.samples:
        raise DatasheetError(f"{place}: row {row.name} gives sample {sample}, outside its samples 1 to {row.samples}")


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
        if row.layout:
            if corner is not None or settings or sample is not None or statistic:
                raise DatasheetError(f"{place}: row {name} is a figure of the layout, which has no corner, "
                                     f"condition or sample, and {where!r} gives one")
        elif corner is None:
            raise DatasheetError(f"{place}: row {name} names no corner of the configuration in {where!r}")
        elif description:
            raise DatasheetError(f"{place}: row {name} has {description!r} in {where!r}, which is no corner, "
                                 f"condition or sample")
        elif corner not in corners_of(row, config):
            raise DatasheetError(f"{place}: row {name} is not run at {corner}, only at "
                                 f"{', '.join(corners_of(row, config))}")
        condition = condition_of(row, settings, place)
        check_sample(row, sample, statistic, place)
        key = (name, condition, corner, sample)
        if key in found:
            raise DatasheetError(f"{place} repeats row {name} at {where}")
        found[key] = (value, label_of(row, condition, statistic, description))
    return found


def check_complete(found, config, path):
    """Every row of the configuration at every corner and condition that it asks for, with all its samples."""
    for row in config.rows:
        keys = [key for key in found if key[0] == row.name]
        if not keys:
            raise DatasheetError(f"{path} has no line of row {row.name}")
        if row.layout:
            continue
        for condition in product(*(range(len(choices)) for choices in row.swept.values())):
            label = label_of(row, condition, None, "")
            at = f" ({label})" if label else ""
            for corner in corners_of(row, config):
                count = sum(1 for key in keys if key[1] == condition and key[2] == corner)
                if row.samples and not row.statistic and count != row.samples:
                    raise DatasheetError(f"{path} has {count} of the {row.samples} samples of row {row.name} "
                                         f"at {corner}{at}")
                if not count:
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


# the run's own table

def table_cells(line):
    """The cells of a line of a markdown table, with signoff's escaped bars restored."""
    parts = re.split(r"(?<!\\)\|", line.strip())
    if len(parts) < 3 or parts[0] or parts[-1]:
        return None
    return [part.strip().replace("\\|", "|") for part in parts[1:-1]]


def read_table(folder):
    """The cells of each line of the run's spec/table.md, by the words of its row."""
    path = Path(folder) / "spec" / "table.md"
    try:
        text = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if not text or table_cells(text[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path} line 1 is not the header | {' | '.join(TABLE_HEADER)} |")
    found = {}
    for line_number, line in enumerate(text[2:], start=3):
        cells = table_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path} line {line_number} is not a line of {len(TABLE_HEADER)} cells")
        entry = dict(zip(TABLE_HEADER, cells))
        if entry["Row"] in found:
            raise DatasheetError(f"{path} line {line_number} repeats the row {entry['Row']!r}")
        found[entry["Row"]] = entry
    return path, found


def written_figures(text):
    """The figures and the statuses of each row of written tables, by the row's name."""
    tables = []
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            tables.append([])
        elif line.startswith("   * - ") and tables:
            tables[-1].append([line[len("   * - "):]])
        elif line.startswith("     -") and tables and tables[-1]:
            tables[-1][-1].append(line[len("     -"):].strip())
    found = {}
    for header, *lines in (table for table in tables if table):
        # corner figures and the worst
        for cells in lines:
            by_column = dict(zip(header, cells))
            figures, statuses = found.setdefault(cells[0].strip("`"), ([], []))
            figures += [by_column[column] for column in header[4:-1] if by_column[column]]
            statuses.append(by_column["Status"])
    return found


def half_digit(value, significant):
    return 0.5 * 10 ** (math.floor(math.log10(abs(value))) + 1 - significant) if value else 0.0


def rounding(written, unit):
    """Half the last digit of a figure of the tables."""
    decimals = DECIMALS.get(unit)
    return 0.5 * 10 ** -decimals if decimals is not None else half_digit(float(written), SIGNIFICANT)


def close(written, listed, unit):
    """A figure of the tables and one of table.md are the same value, each within its rounding."""
    step = rounding(written, unit) + half_digit(float(listed), TABLE_SIGNIFICANT)
    return abs(float(written) - float(listed)) <= step * (1 + 1e-9)


def compare_table(written, config, folder):
    """Each row's worst, least and greatest figure and its status agree in the written tables and the run's table.md."""
    path, listed = read_table(folder)
    rows = {row.name: row for row in config.rows}
    figures = written_figures(written)
    if not figures:
        raise DatasheetError("the written tables give no figure to compare with table.md")
    for name, (texts, statuses) in figures.items():
        row = rows[name]
        words = row.about or row.name
        if words not in listed:
            raise DatasheetError(f"{path} has no line of row {name}, whose words are {words!r}")
        entry = listed[words]
        if entry["Unit"] != row.unit:
            raise DatasheetError(f"{path}: row {name} is in {entry['Unit']}, the tables in {row.unit}")
        try:
            least, greatest = float(entry["Least"]), float(entry["Greatest"])
            float(entry["Worst"])
        except ValueError:
            raise DatasheetError(f"{path}: row {name} lacks a figure in Worst, Least or Greatest") from None

        # rounding may part two values that tie at both ends of a two-sided limit, and table.md may hold either
        least_margin = min(margin(row, float(text)) for text in texts)
        worst_texts = [text for text in texts
                       if margin(row, float(text)) <= least_margin + 2 * rounding(text, row.unit)]
        if not any(close(text, entry["Worst"], row.unit) for text in worst_texts):
            raise DatasheetError(f"{path}: row {name} is worst at {entry['Worst']} {row.unit}, "
                                 f"the tables give {worst_texts[0]}")

        # a row of samples without a statistic shows only the worst sample of each corner in the tables
        lowest, highest = min(texts, key=float), max(texts, key=float)
        if row.samples and not row.statistic:
            if ((float(lowest) < least and not close(lowest, entry["Least"], row.unit))
                    or (float(highest) > greatest and not close(highest, entry["Greatest"], row.unit))):
                raise DatasheetError(f"{path}: row {name} lies between {entry['Least']} and {entry['Greatest']} "
                                     f"{row.unit}, the tables give {lowest} to {highest}")
        else:
            for key, text in (("Least", lowest), ("Greatest", highest)):
                if not close(text, entry[key], row.unit):
                    raise DatasheetError(f"{path}: row {name} has {entry[key]} {row.unit} in {key}, "
                                         f"the tables give {text}")

        status = "missed" if "missed" in statuses else "met"
        held = entry["Status"].split()[0] if entry["Status"] else ""
        if held in ("met", "missed") and held != status:
            raise DatasheetError(f"{path}: row {name} is {held}, the tables say {status}")
    return len(figures)


def named_run(folder, commit, config_path=CONFIG, passed=True):
    """A sign-off run checked against the checkout that holds it, its configuration, its report and its values."""
    report = read_report(folder)
    checkout = checkout_of(folder, report["name"])
    full = resolve(checkout, commit)
    check_checkout(checkout, full)
    if passed and report["verdict"] != "PASS":
        raise DatasheetError(f"{Path(folder) / 'report.json'} gives the verdict {report['verdict']}, not PASS")
    check_inputs(report["inputs"], checkout)
    config = read_config(checkout, full, config_path)
    return Run(full, checkout, report, config, load(folder, config, report))


def tables(run, folder):
    """The written tables of a run, after their figures are compared with the run's own table.md."""
    written = render(run.lines, run.config, run.commit, run.report["verdict"])
    compare_table(written, run.config, folder)
    return written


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
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--output", type=Path)
    mode.add_argument("--check", type=Path, help="fail unless this file holds the tables")
    args = parser.parse_args(argv)

    try:
        # a check takes a run of any verdict, because the comparison leaves the captions' verdict out
        run = named_run(args.run, args.commit, args.config, passed=args.check is None)
        written = tables(run, args.run)
        if args.check:
            compare(args.check, written)
            print(f"datasheet: {args.check} holds the tables of {args.run}, which agree with its spec/table.md, "
                  f"SIGNOFF {run.report['verdict']}")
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
