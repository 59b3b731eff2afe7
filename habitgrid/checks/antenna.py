"""Antenna check: Magic's antennacheck finds no gate whose wiring breaks the sky130A antenna rules."""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from habitgrid.checks.rings import MOS_MODELS, SchematicError, schematic_mos_count

GDS_MAGIC = b"\x00\x06\x00\x02"
TIMEOUT_S = 600
PARALLEL = 2
CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

MARK = "antenna-check:"
BEGIN = f"{MARK} report begins"
END = f"{MARK} report ends"
DONE = f"{MARK} done"

# magic reads the copy in its own folder, where extraction also writes its .ext files
SCRIPT = """crashbackups stop
drc off
gds read layout.gds
if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} {{
    puts "{mark} no cell {cell}"
    quit -noprompt
}}
load {cell}
select top cell
extract no all
extract all
feedback clear
puts stderr "{begin}"
antennacheck debug
antennacheck
puts stderr "{end}"
puts "{mark} unit [cif scale out]"
puts "{mark} feedback [feedback count]"
puts "{done}"
quit -noprompt
"""

# violation report of antennacheck debug, one block a gate net and plane
CELL_LINE = re.compile(r"Cell: (\S+)")
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
VIOLATION_LINES = (
    re.compile(r"Antenna violation detected at plane (\w+)( contact)?"),
    re.compile(rf"Effective antenna ratio {NUMBER} > limit {NUMBER}"),
    re.compile(r"Gate rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)"),
    re.compile(r"Antenna rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)"),
)
PROGRESS = re.compile(r"\s*\d+ gates analyzed\.")
WARNING_COUNT = re.compile(r"Total of \d+ warnings?\.")
READING_ERROR = re.compile(r"(?i)\berror\b")


@dataclass
class Violation:
    """One antenna violation as Magic reports it, rectangles in internal units."""

    plane: str
    ratio: float
    limit: float
    gate: tuple
    antenna: tuple
    instance: str | None = None

    def describe(self, unit):
        left, bottom, right, top = (value * unit for value in self.gate)
        where = f" in {self.instance}" if self.instance else ""
        # magic scales every plane's ratio to the largest gate ratio of the kit, so its limit reads 400 on li1 too
        return (f"antenna violation at plane {self.plane}{where}: effective ratio {self.ratio:g} over the limit "
                f"{self.limit:g}, gate ({left:.3f}, {bottom:.3f}) to ({right:.3f}, {top:.3f}) um")


@dataclass
class Result:
    """Outcome of one cell, which passes when it has no fault."""

    cell: str
    layout: str
    faults: list = field(default_factory=list)
    violations: list = field(default_factory=list)
    devices: tuple = ()
    seconds: float = 0.0


def check(gds_path, cell, mos_count, timeout=TIMEOUT_S, magic="magic"):
    """Result of one cell of a GDS file, whose schematic holds mos_count MOS devices."""
    start = time.monotonic()
    result = Result(cell, str(gds_path))
    try:
        with tempfile.TemporaryDirectory(prefix="antenna_") as folder:
            _check_in(Path(gds_path), cell, mos_count, Path(folder), timeout, magic, result)
    except Exception as error:
        result.faults.append(f"{cell}: antenna check crashed: {type(error).__name__}: {error}")
    result.seconds = time.monotonic() - start
    return result


def _check_in(gds_path, cell, mos_count, folder, timeout, magic, result):
    # copied first, so that a layout rebuilt meanwhile is read whole by both readers
    copy = folder / "layout.gds"
    try:
        shutil.copyfile(gds_path, copy)
    except OSError as error:
        result.faults.append(f"{cell}: GDS {gds_path}: cannot read: {error.strerror or error}")
        return
    fault = _unreadable(copy, gds_path)
    if fault:
        result.faults.append(f"{cell}: GDS {gds_path}: {fault}")
        return
    if not CELL_NAME.fullmatch(cell):
        result.faults.append(f"{cell}: the cell name cannot be passed to Magic")
        return
    if "PDK_ROOT" not in os.environ:
        result.faults.append(f"{cell}: PDK_ROOT is not set, so the sky130A Magic setup cannot be found")
        return
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

    (folder / "antenna.tcl").write_text(SCRIPT.format(cell=cell, mark=MARK, begin=BEGIN, end=END, done=DONE))
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), "antenna.tcl"]
    try:
        stdout, stderr, status = _run(command, folder, timeout)
    except OSError as error:
        result.faults.append(f"{cell}: cannot run {magic}: {error.strerror or error}")
        return
    except subprocess.TimeoutExpired:
        result.faults.append(f"{cell}: Magic did not finish within {timeout:g} s")
        return

    if f"{MARK} no cell {cell}" in stdout.splitlines():
        result.faults.append(f"{cell}: GDS {gds_path}: no cell named {cell}")
        return
    violations, unit, faults = parse(cell, stdout, stderr)
    if status != 0:
        faults.append(f"{cell}: Magic exited with status {status}")
    result.violations = violations
    result.faults.extend(violation_fault(cell, violation, unit) for violation in violations)
    result.faults.extend(faults)
    result.devices = extracted_devices(folder)

    # a layer that magic could not read, or a device it did not find, leaves gates unchecked
    extracted = sum(count for model, count in extracted_counts(folder).items() if model.lower() in MOS_MODELS)
    if not faults and extracted != mos_count:
        result.faults.append(f"{cell}: Magic extracted {extracted} MOS devices where the schematic holds {mos_count}")


def _unreadable(copy, original):
    """Why a GDS file cannot be read, None when KLayout reads it whole."""
    with open(copy, "rb") as stream:
        if stream.read(len(GDS_MAGIC)) != GDS_MAGIC:
            return "not a GDS stream (no HEADER record at the start)"
    try:
        kdb.Layout().read(str(copy))
    except Exception as error:
        return f"cannot read: {str(error).replace(str(copy), str(original))}"
    return None


def _run(command, folder, timeout):
    """stdout, stderr and exit status of Magic, killed with its process group on timeout."""
    process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True, errors="replace", start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise
    return stdout, stderr, process.returncode


def violation_fault(cell, violation, unit):
    return f"{cell}: {violation.describe(unit)}"


# output

def parse(cell, stdout, stderr):
    """(violations, internal unit in um, faults) of one Magic run.

    The run counts only when stdout ends in the final marker after a finished antennacheck, and every stderr line
    of the report is part of a violation block.
    """
    faults = []
    lines = [line.rstrip() for line in stdout.splitlines() if line.strip()]
    if not lines or lines[-1] != DONE:
        tail = " | ".join(lines[-3:]) or "no output"
        return [], None, [f"{cell}: Magic output ends before the final marker, last lines: {tail}"]

    # stdout of the check itself
    if lines.count("Running antenna checks.") != 1 or lines.count("antennacheck finished.") != 1:
        return [], None, [f"{cell}: Magic did not run antennacheck once to its end"]
    first, last = lines.index("Running antenna checks."), lines.index("antennacheck finished.")
    if last < first:
        return [], None, [f"{cell}: Magic did not run antennacheck once to its end"]
    for line in lines[first + 1:last]:
        if not PROGRESS.fullmatch(line):
            faults.append(f"{cell}: unparsed line of the antenna report: {line.strip()}")
    values = {}
    for line in lines[last + 1:-1]:
        match = re.fullmatch(rf"{MARK} (unit|feedback) (\S+)", line)
        if not match or match[1] in values:
            faults.append(f"{cell}: unparsed line after the antenna report: {line.strip()}")
            continue
        values[match[1]] = match[2]
    try:
        unit = float(values["unit"])
        feedback = int(values["feedback"])
    except (KeyError, ValueError):
        return [], None, faults + [f"{cell}: Magic gave no internal unit or feedback count after antennacheck"]

    # stderr between the markers
    errors = [line.rstrip() for line in stderr.splitlines() if line.strip()]
    if errors.count(BEGIN) != 1 or errors.count(END) != 1 or errors.index(END) < errors.index(BEGIN):
        return [], None, faults + [f"{cell}: Magic's report markers are missing on stderr"]

    # reading and extraction may only count their warnings, because an error there drops shapes unseen
    outside = errors[:errors.index(BEGIN)] + errors[errors.index(END) + 1:]
    reported = [line for line in lines[:first] if READING_ERROR.search(line)]
    reported += [line for line in outside if not WARNING_COUNT.fullmatch(line.strip())]
    faults.extend(f"{cell}: Magic reported while reading or extracting: {line.strip()}" for line in reported)
    violations, report_faults = parse_violations(cell, errors[errors.index(BEGIN) + 1:errors.index(END)])
    faults.extend(report_faults)

    # every violation marks its gate and wiring as feedback areas
    if feedback and not violations and not report_faults:
        faults.append(f"{cell}: Magic marked {feedback} antenna feedback areas but reported no violation")
    if violations and not feedback:
        faults.append(f"{cell}: Magic reported {len(violations)} violations but marked no feedback area")
    return violations, unit, faults


def parse_violations(cell, lines):
    """(violations, faults) of the report lines of antennacheck debug."""
    violations, faults = [], []
    index = 0
    while index < len(lines):
        instance = None
        match = CELL_LINE.fullmatch(lines[index].strip())
        if match:
            instance = None if match[1] == cell else match[1]
            index += 1
        chunk = lines[index:index + 4]
        block = [pattern.fullmatch(line.strip()) for pattern, line in zip(VIOLATION_LINES, chunk)]
        if not all(block):
            bad = next(line for line, found in zip(chunk, block) if not found)
            faults.append(f"{cell}: unparsed line of the antenna report: {bad.strip()}")
            break
        if len(block) < 4:
            faults.append(f"{cell}: the antenna report ends inside a violation block")
            break
        plane, ratio, gate, antenna = block
        violations.append(Violation(
            plane=plane[1] + (" contact" if plane[2] else ""),
            ratio=float(ratio[1]),
            limit=float(ratio[2]),
            gate=tuple(int(value) for value in gate.groups()),
            antenna=tuple(int(value) for value in antenna.groups()),
            instance=instance,
        ))
        index += 4
    return violations, faults


def extracted_counts(folder):
    """Number of devices of each model in the .ext files that extraction wrote."""
    counts = {}
    for path in Path(folder).glob("*.ext"):
        for line in path.read_text(errors="replace").splitlines():
            words = line.split()
            if len(words) > 2 and words[0] == "device":
                counts[words[2]] = counts.get(words[2], 0) + 1
    return counts


def extracted_devices(folder):
    """Device models in the .ext files that extraction wrote."""
    return tuple(sorted(extracted_counts(folder)))


# cell list

class ConfigError(Exception):
    """The cells of a configuration cannot be listed."""


def configured_layouts(config_path):
    """(cell, layout, schematic) of every cell of a signoff configuration, a cell's own entry over the library's."""
    try:
        config = tomllib.loads(Path(config_path).read_text())
    except OSError as error:
        raise ConfigError(f"cannot read configuration {config_path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"configuration {config_path} is not valid TOML: {error}") from None
    library = config.get("library", {})
    cells = list(library.get("cells") or [])
    entries = config.get("cell", [])
    if not isinstance(entries, list) or any(not isinstance(entry, dict) or "name" not in entry for entry in entries):
        raise ConfigError(f"configuration {config_path} has a [[cell]] entry without a name")
    cells += [entry["name"] for entry in entries if entry["name"] not in cells]
    if not cells:
        raise ConfigError(f"configuration {config_path} lists no cell")
    own = {entry["name"]: entry for entry in entries}

    def path(cell, key):
        return own.get(cell, {}).get(key, library.get(key, "")).format(cell=cell)

    return [(cell, path(cell, "layout"), path(cell, "schematic")) for cell in cells]


def check_all(cells, timeout=TIMEOUT_S, magic="magic"):
    """Results of (cell, layout, schematic) in their order, two Magic runs at a time.

    The schematics of all the cells are read together, because a block's schematic instantiates its cells.
    """
    library = [schematic for _, _, schematic in cells if schematic]

    def one(entry):
        cell, layout, schematic = entry
        if not layout:
            return Result(cell, layout, [f"{cell}: the configuration gives no layout path"])
        if not schematic:
            return Result(cell, layout, [f"{cell}: the configuration gives no schematic to count its devices"])
        try:
            mos_count = schematic_mos_count(Path(schematic), cell, library)
        except SchematicError as error:
            return Result(cell, layout, [f"{cell}: schematic {schematic}: {error}"])
        return check(layout, cell, mos_count, timeout, magic)

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        return list(pool.map(one, cells))


# command line

def main(argv=None):
    """Command line entry, exit status 1 on any fault."""
    parser = argparse.ArgumentParser(prog="python -m habitgrid.checks.antenna", description=__doc__)
    parser.add_argument("gds", nargs="?")
    parser.add_argument("--cell")
    parser.add_argument("--schematic")
    parser.add_argument("--config", help="check every cell of a signoff configuration")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds a Magic run may take")
    arguments = parser.parse_args(argv)

    if arguments.config:
        if arguments.gds or arguments.cell or arguments.schematic:
            parser.error("--config takes no GDS, --cell or --schematic")
        try:
            cells = configured_layouts(arguments.config)
        except ConfigError as error:
            print(error)
            return 1
    elif arguments.gds and arguments.cell and arguments.schematic:
        cells = [(arguments.cell, arguments.gds, arguments.schematic)]
    else:
        parser.error("give a GDS with --cell and --schematic, or --config")

    failed = 0
    for result in check_all(cells, arguments.timeout):
        for fault in result.faults:
            print(fault)
        if result.faults:
            failed += 1
        else:
            print(f"{result.cell}: no antenna violation")
    if arguments.config:
        print(f"{len(cells)} cells checked, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
