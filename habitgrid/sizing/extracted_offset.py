"""Each MOS device's share of the input offset sigma of a StrongARM-based sampler, from its flat netlist."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from habitgrid.sizing import integrating_sampler as sizing
from habitgrid.sizing import mismatch

# the search of the sizing code, so that both routes give the same figure
SEARCH_SPAN = sizing.SEARCH_SPAN
SEARCH_STEPS = sizing.SEARCH_STEPS
STEP_MV = sizing.SENSITIVITY_STEP * 1e3
RESOLUTION_MV = 2 * SEARCH_SPAN * 1e3 / 2 ** SEARCH_STEPS
VDD = sizing.VDD
# the decision is read 19 ns into the 20 ns evaluation, because at 14 ns, where the sizing code reads it, the
# extracted latch_sampler has not decided near its threshold at 1.1 V and the offset with no step read 0.56 mV
DECISION_TIME = 21e-9

DRIVEN_PORTS = ("VDD", "VSS", "INP", "INN", "CLK")
MODELS = {model: kind for kind, (model, _) in mismatch.DEVICES.items()}
PASSIVES = ("c", "r", "l")
LOAD_VALUE = re.compile(r"(?i)^\d+(\.\d*)?(e[-+]?\d+)?(f|p|n|u|m)?f?$")
RUN_TIMEOUT = 600


class OffsetError(Exception):
    """A netlist, a load, a corner or an ngspice run that the offset figures cannot be drawn from."""


@dataclass(frozen=True)
class Device:
    """One MOS instance of the netlist, W and L in um, fingers the m of the line."""
    path: Path
    line: int
    name: str
    drain: str
    gate: str
    source: str
    body: str
    kind: str
    width: float
    length: float
    fingers: int

    @property
    def where(self):
        return f"{self.path}:{self.line}"

    def dummy(self):
        return self.drain.casefold() == self.gate.casefold() == self.source.casefold()


@dataclass
class Cell:
    """The subckt of one cell: its ports, its devices and every body line in netlist order."""
    path: Path
    name: str
    line: int
    header: str
    ports: list
    devices: list = field(default_factory=list)
    body: list = field(default_factory=list)
    nets: dict = field(default_factory=dict)

    def port(self, name):
        """The port as the netlist spells it, or None."""
        return next((port for port in self.ports if port.casefold() == name.casefold()), None)


# netlist

def _logical_lines(path):
    """(line number, text) with continuation lines joined to the line they continue."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise OffsetError(f"{path}: cannot read the netlist: {error.strerror}") from None
    except UnicodeDecodeError:
        raise OffsetError(f"{path}: the netlist is not text") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines:
                raise OffsetError(f"{path}:{number}: a continuation line with no line before it")
            lines[-1][1] += " " + stripped[1:].strip()
        else:
            lines.append([number, stripped])
    return [(number, re.sub(r"\s*=\s*", "=", text)) for number, text in lines]


def _number(path, number, name, key, text):
    try:
        return float(text)
    except ValueError:
        raise OffsetError(f"{path}:{number}: {name} has {key}={text}, which is not a plain number") from None


def _fingers(path, number, name, parameters):
    """The count of independent fingers, m, refused where the kit's mult says otherwise."""
    counts = {}
    for key in ("m", "mult"):
        if key in parameters:
            value = _number(path, number, name, key, parameters[key])
            if not math.isfinite(value) or value < 1 or value != int(value):
                raise OffsetError(f"{path}:{number}: {name} has {key}={parameters[key]}, not a whole number of 1 or more")
            counts[key] = int(value)
    fingers = counts.get("m", 1)

    # the kit scales its draw by mult while ngspice builds m copies, so the two must agree
    if counts.get("mult", fingers) != fingers:
        raise OffsetError(f"{path}:{number}: {name} has m={fingers} and mult={counts['mult']}, "
                          f"so the count of independent fingers is unclear")
    return fingers


def _device(path, number, text):
    tokens = text.split()
    name = tokens[0]
    positional = [token for token in tokens if "=" not in token]
    models = [index for index, token in enumerate(tokens) if token.casefold() in MODELS]
    if not models:
        raise OffsetError(f"{path}:{number}: {name} instantiates {positional[-1]}, which is not a MOS device of "
                          f"{', '.join(MODELS)}, so the netlist is not flat")
    model = tokens[models[0]]
    if models != [5] or len(positional) != 6:
        raise OffsetError(f"{path}:{number}: cannot read device {name}, which needs drain, gate, source and "
                          f"body before {model} and only NAME=VALUE after it")
    parameters = {}
    for token in tokens[6:]:
        key, _, value = token.partition("=")
        if not key or not value:
            raise OffsetError(f"{path}:{number}: cannot read {token!r} of device {name}")
        parameters[key.casefold()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise OffsetError(f"{path}:{number}: device {name} has no {key.upper()}")
    return Device(path, number, name, *tokens[1:5], MODELS[model.casefold()],
                  _number(path, number, name, "w", parameters["w"]), _number(path, number, name, "l", parameters["l"]),
                  _fingers(path, number, name, parameters))


def read(path, cell):
    """The subckt named cell of a flat netlist, Magic's extracted format or a schematic."""
    path = Path(path)
    lines = _logical_lines(path)
    starts = [(number, text) for number, text in lines
              if text.casefold().startswith(".subckt ") and text.split()[1].casefold() == cell.casefold()]
    if not starts:
        found = [text.split()[1] for _, text in lines if text.casefold().startswith(".subckt ") and len(text.split()) > 1]
        raise OffsetError(f"{path}: no subckt {cell}; the netlist holds {', '.join(found) or 'none'}")
    if len(starts) > 1:
        raise OffsetError(f"{path}:{starts[1][0]}: a second subckt {cell}, after the one on line {starts[0][0]}")

    # ports
    number, header = starts[0]
    ports = [token for token in header.split()[2:] if "=" not in token]
    found = Cell(path, header.split()[1], number, header, ports)
    for port in ports:
        found.nets[port.casefold()] = port

    # body up to .ends
    index = lines.index((number, header)) + 1
    while True:
        if index == len(lines):
            raise OffsetError(f"{path}:{found.line}: subckt {cell} has no .ends")
        number, text = lines[index]
        index += 1
        if not text or text.startswith("*"):
            continue
        first = text.split()[0].casefold()
        if first == ".ends":
            break
        if first.startswith("x"):
            device = _device(path, number, text)
            earlier = next((other for other in found.devices if other.name.casefold() == device.name.casefold()), None)
            if earlier:
                raise OffsetError(f"{path}:{number}: a second device {device.name}, after the one on line {earlier.line}")
            found.devices.append(device)
            found.body.append((number, text, device))
            nets = (device.drain, device.gate, device.source, device.body)
        elif first[0] in PASSIVES and len(text.split()) >= 4:
            found.body.append((number, text, None))
            nets = text.split()[1:3]
        else:
            raise OffsetError(f"{path}:{number}: cannot read {text.split()[0]}; a flat netlist here holds MOS "
                              f"devices of the kit, capacitors, resistors and inductors")
        for net in nets:
            found.nets.setdefault(net.casefold(), net)

    # driven ports
    for port in DRIVEN_PORTS:
        if not found.port(port):
            raise OffsetError(f"{path}:{found.line}: subckt {found.name} has no port {port}")
    if not found.devices:
        raise OffsetError(f"{path}:{found.line}: subckt {found.name} has no MOS device")
    return found


def device_sigma_mv(device):
    """Threshold sigma in mV of one netlist device, each finger with its own draw."""
    try:
        sigma = mismatch.device_sigma(device.kind, device.width, device.length, 1)
    except ValueError as error:
        raise OffsetError(f"{device.where}: {device.name}: {error}") from None
    return sigma * 1e3 / math.sqrt(device.fingers)


# deck

def _stepped_net(cell):
    name = "stepped_gate"
    while name.casefold() in cell.nets:
        name += "_"
    return name


def subckt_lines(cell, stepped=None):
    """The subckt again, with a source in series with the gate of the stepped device."""
    lines = [cell.header]
    if stepped:
        net = _stepped_net(cell)
        lines.append(f"vstep {net} {stepped.gate} {{shift}}")
    for _, text, device in cell.body:
        if stepped and device is stepped:
            tokens = text.split()
            tokens[2] = net
            text = " ".join(tokens)
        lines.append(text)
    lines.append(f".ends {cell.name}")
    return lines


def parse_loads(cell, loads):
    """{port: value} of the --load options, each on a port that the deck leaves free."""
    found = {}
    for entry in loads or []:
        net, equals, value = entry.partition("=")
        port = cell.port(net)
        if not equals or not LOAD_VALUE.match(value):
            raise OffsetError(f"load {entry!r} is not NET=VALUE with a capacitance such as 4f")
        if not port or port.casefold() in (name.casefold() for name in DRIVEN_PORTS):
            free = [port for port in cell.ports if port.casefold() not in (name.casefold() for name in DRIVEN_PORTS)]
            raise OffsetError(f"{cell.path}:{cell.line}: load {entry!r} is not on a free port of {cell.name}, "
                              f"which are {', '.join(free) or 'none'}")
        if port in found:
            raise OffsetError(f"load on {port} is given twice")
        found[port] = value
    return found


def probe_vector(cell, probe):
    """The ngspice vector of the probe net, a port at the top level or an internal net inside the instance."""
    port = cell.port(probe)
    if port:
        return "v(0)" if port.casefold() == "vss" else f"v({port})"
    if probe.casefold() not in cell.nets:
        raise OffsetError(f"{cell.path}:{cell.line}: subckt {cell.name} has no net {probe}")
    return f"v(xdut.{cell.nets[probe.casefold()]})"


def offset_deck(cell, corner, common_mode, probe, loads, stepped=None):
    """A bisection on the input offset of the cell, twelve evaluations of one clock edge each."""
    nodes = ["0" if port.casefold() == "vss" else port for port in cell.ports]
    return "\n".join([
        # title, models and the cell
        f"* {cell.name} offset at {common_mode:g} V, {stepped.name if stepped else 'no'} device stepped",
        *sizing.model_lines(corner["process"]), f".temp {corner['temp']:g}",
        ".param vos=0", f".param shift={sizing.SENSITIVITY_STEP if stepped else 0}",
        *subckt_lines(cell, stepped),

        # sources and loads
        f"vdd {cell.port('VDD')} 0 {VDD}", f"vclk {cell.port('CLK')} 0 pulse(0 {VDD} 2n 0.1n 0.1n 20n 40n)",
        f"vinp {cell.port('INP')} 0 {{{common_mode} + vos / 2}}", f"vinn {cell.port('INN')} 0 {{{common_mode} - vos / 2}}",
        *(f"cload_{port} {port} 0 {value}" for port, value in loads.items()),
        f"xdut {' '.join(nodes)} {cell.name}",

        # bisection
        ".control", f"let low = -{SEARCH_SPAN}", f"let high = {SEARCH_SPAN}", f"repeat {SEARCH_STEPS}",
        "let middle = (low + high) / 2", "alterparam vos = $&middle", "reset", f"tran 0.05n {DECISION_TIME + 1e-9:g}",
        f"meas tran decided find {probe_vector(cell, probe)} at={DECISION_TIME:g}", f"if decided > {VDD / 2}",
        "let high = middle", "else", "let low = middle", "end", "end",
        "let offset = 1000 * (low + high) / 2", "echo offset_mv $&offset",
        "let low_mv = 1000 * low", "let high_mv = 1000 * high", "echo bounds_mv $&low_mv $&high_mv",
        ".endc", ".end", ""])


def simulate(deck, where):
    """The offset in mV that one bisection deck finds, refused where the search stays at an end of its span."""
    # one thread a run
    with tempfile.TemporaryDirectory(prefix="extracted-offset-") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        (folder / "offset.sp").write_text(deck)
        try:
            done = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=folder, capture_output=True, text=True,
                                  timeout=RUN_TIMEOUT, env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
        except FileNotFoundError:
            raise OffsetError(f"{where}: ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise OffsetError(f"{where}: ngspice took over {RUN_TIMEOUT} s") from None

    # result and bounds
    log = done.stdout + done.stderr
    offset = re.findall(r"(?m)^offset_mv (\S+)$", log)
    bounds = re.findall(r"(?m)^bounds_mv (\S+) (\S+)$", log)
    if done.returncode != 0 or not offset or not bounds or re.search(r"(?im)^\s*(error|fatal)", log):
        raise OffsetError(f"{where}: ngspice failed on the offset search:\n{log[-2000:]}")
    low, high = (float(value) for value in bounds[-1])

    # a bound that never moved means every decision went one way
    span_mv = SEARCH_SPAN * 1e3
    if low <= -span_mv + RESOLUTION_MV / 2 or high >= span_mv - RESOLUTION_MV / 2:
        raise OffsetError(f"{where}: the search found no threshold within ±{span_mv:g} mV "
                          f"(it ended at {low:.3f} mV to {high:.3f} mV); the probe may not rise for a positive input")
    return float(offset[-1])


# figures

def offsets(cell, corner, common_mode, probe, loads, jobs=None):
    """The offset in mV with no step, and {device name: offset} with each active device stepped in turn."""
    active = [device for device in cell.devices if not device.dummy()]
    runs = [(offset_deck(cell, corner, common_mode, probe, loads), f"{cell.path}:{cell.line}")]
    runs += [(offset_deck(cell, corner, common_mode, probe, loads, device), f"{device.where}: {device.name} stepped")
             for device in active]
    with ThreadPoolExecutor(max_workers=jobs or min(4, os.cpu_count() or 1)) as pool:
        found = list(pool.map(lambda run: simulate(*run), runs))
    return found[0], {device.name: offset for device, offset in zip(active, found[1:])}


def root_sum_square(values):
    return math.sqrt(sum(value ** 2 for value in values))


def shares(cell, base, stepped):
    """Rows of each active device's share in mV sorted by share, the left-out devices, and the total."""
    rows, left_out = [], []
    for device in cell.devices:
        if device.dummy():
            left_out.append((device, f"drain, gate and source all on {device.gate}"))
            continue
        if device.name not in stepped:
            raise OffsetError(f"{device.where}: no stepped offset of {device.name}")
        change = abs(stepped[device.name] - base)

        # a change under one search step reads as zero, so the step stands in as an upper bound
        bound = change < RESOLUTION_MV / 2
        sensitivity = (RESOLUTION_MV if bound else change) / STEP_MV
        sigma = device_sigma_mv(device)
        rows.append({"device": device, "sensitivity": sensitivity, "sigma_mv": sigma,
                     "share_mv": sensitivity * sigma, "bound": bound})
    rows.sort(key=lambda row: row["share_mv"], reverse=True)
    return rows, left_out, root_sum_square(row["share_mv"] for row in rows)


def report(cell, corner_name, common_mode, probe, base, rows, left_out, total):
    """Lines of one common mode's table."""
    lines = [f"{cell.name} from {cell.path} at {common_mode:g} V, {corner_name}, probe {probe}: "
             f"offset {base:.3f} mV with no step",
             f"{'device':<10} {'drain':<8} {'gate':<8} {'source':<8} {'W um':>6} {'L um':>6} {'m':>3} "
             f"{'sensitivity':>11} {'sigma mV':>9} {'share mV':>9}"]
    for row in rows:
        device = row["device"]
        mark = "<=" if row["bound"] else ""
        lines.append(f"{device.name:<10} {device.drain:<8} {device.gate:<8} {device.source:<8} {device.width:>6g} "
                     f"{device.length:>6g} {device.fingers:>3} {mark + format(row['sensitivity'], '.4f'):>11} "
                     f"{row['sigma_mv']:>9.2f} {mark + format(row['share_mv'], '.3f'):>9}")
    if any(row["bound"] for row in rows):
        lines.append(f"<= moved the offset by less than the search step of {RESOLUTION_MV:.4f} mV, taken at that step")
    for device, reason in left_out:
        lines.append(f"left out {device.name} ({device.where}): {reason}")
    lines.append(f"total {total:.2f} mV sigma at {common_mode:g} V")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cell", required=True, help="subckt name")
    parser.add_argument("--probe", required=True, help="net that rises when INP is above INN at the decision")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--common-mode", type=float, action="append", required=True, help="V, once per common mode")
    parser.add_argument("--load", action="append", default=[], help="NET=VALUE, a capacitance on a free port")
    parser.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs, one thread each")
    parser.add_argument("--limits", type=Path, default=sizing.LIMITS)
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error(f"--jobs {args.jobs} is not 1 or more")
    try:
        cell = read(args.netlist, args.cell)
        loads = parse_loads(cell, args.load)
        probe_vector(cell, args.probe)
        for device in cell.devices:
            if not device.dummy():
                device_sigma_mv(device)
        corners, _, _ = sizing.specification(args.limits)
        if args.corner not in corners:
            raise OffsetError(f"{args.limits}: no corner {args.corner}; the corners are {', '.join(corners)}")
        for common_mode in args.common_mode:
            start = time.monotonic()
            base, stepped = offsets(cell, corners[args.corner], common_mode, args.probe, loads, args.jobs)
            rows, left_out, total = shares(cell, base, stepped)
            for line in report(cell, args.corner, common_mode, args.probe, base, rows, left_out, total):
                print(line)
            print(f"{len(stepped) + 1} searches in {time.monotonic() - start:.1f} s")
    except (OffsetError, sizing.SpecificationError, mismatch.ModelError) as error:
        sys.exit(f"extracted_offset: {error}")


if __name__ == "__main__":
    main()
