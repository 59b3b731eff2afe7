"""Sizes of the integrating sampler, the table that sizes/integrating_sampler.toml holds."""

import argparse
import math
import os
import re
import subprocess
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from habitgrid.netlist.integrating_sampler import Lines, logic
from habitgrid.netlist.primitives import SizesError, load
from habitgrid.sizing import capacitor as capacitors
from habitgrid.sizing import mismatch, tables
from habitgrid.sizing.primitives import check_cell, check_length, check_width, render

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "integrating_sampler.limits.toml"
PRIMITIVES = ROOT / "sizes" / "primitives.toml"
OUTPUT = ROOT / "sizes" / "integrating_sampler.toml"
BUILT = ROOT / "build" / "sizes" / "integrating_sampler.toml"
COMMAND = "python -m habitgrid.sizing.integrating_sampler"

VDD = 1.8
IBIAS = 20e-9

# sampler common mode, the two points of the offset rows
SAMPLER_LOW = 1.1
SAMPLER_HIGH = 1.6
CAPACITANCE_STEP = 0.1e-12

# tail mirror, a self-cascode: the cascode gates sit on the mirror gate, so no bias branch is needed,
# and the cascodes are 20 times the mirror's W/L, which keeps the mirror fingers near saturation
TAIL_CASCODE_RATIO = 20
TAIL_CASCODE_LENGTH = 1.0

# strongarm latch, and the offset budget of the plan at both sampler common modes
STRONGARM_TARGET_MV = 3.5
SENSITIVITY_STEP = 0.01
SEARCH_SPAN = 0.02
SEARCH_STEPS = 12
STRONGARM = {
    "input": {"device": "nfet", "width": 2.5, "length": 2.0, "fingers": 2},
    "cross_nfet": {"device": "nfet", "width": 2.0, "length": 1.0, "fingers": 1},
    "cross_pfet": {"device": "pfet", "width": 2.0, "length": 1.0, "fingers": 1},
    "precharge": {"device": "pfet", "width": 1.0, "length": 0.5, "fingers": 1},
    # a weak tail keeps the input pair out of strong inversion at the high common mode, which cuts the latch
    # devices' share of the offset about threefold, for a decision about 6 ns after the clock edge at 1 mV
    "tail": {"device": "nfet", "width": 0.42, "length": 2.0, "fingers": 1},
}
INPUT_LENGTHS = (2.0, 2.5, 3.0, 3.5, 4.0)

# logic at the least widths, idle devices at 0.5 um or longer for leakage
LOGIC = {
    "inverter": {"primitive": "inverter", "nfet_width": 0.42, "pfet_width": 1.0, "length": 0.5},
    "nor2": {"primitive": "nor2", "nfet_width": 0.42, "pfet_width": 1.0, "length": 0.5},
    # the least gate on each latch output, so the sense inverters add little load to regenerate
    "sense_inverter": {"primitive": "inverter", "nfet_width": 0.42, "pfet_width": 0.42, "length": 0.5},
    "delay_inverter": {"primitive": "inverter", "nfet_width": 0.42, "pfet_width": 0.42, "length": 4.0},
}

# reset delay chain: the least odd count of delay inverters that starts the reset this long after the latest decision
RESET_MARGIN_NS = 20.0
CHAIN_LENGTHS = (3, 5, 7, 9, 11)

# latest decision after a rising edge in ns, where the strongarm outputs stand half the supply apart: the slowest
# step of the block offset search on the extracted top cell, later than every step of the 6 mV and 1 mV patterns
DECISION_NS = {"tt": 23.53, "ss_cold": 23.86, "ss_hot": 28.88, "ff_cold": 19.53, "ff_hot": 20.85, "sf": 22.52, "fs": 23.92}

# the reset starts when RSTN has fallen by a tenth of the supply, before the switches conduct; RSTN carries the two
# reset switch gates and 16.7 fF of extracted wiring, and each node inside the chain 5.1 fF to 6.5 fF
RESET_START = 0.9
RSTN_WIRING = 17e-15
STAGE_WIRING = 6e-15
CHAIN_RISE = 10e-9
CHAIN_FALL = 110e-9

# the integration starts when the reset is released, RSTN rising through VDD/2 after the falling edge, which the
# seven-stage chain does about this late at tt
RESET_RELEASE = 70e-9

PORTS = {
    "integrator": ["VDD", "VSS", "INP", "INN", "IBIAS", "RSTN", "OUTP", "OUTN"],
    "strongarm": ["VDD", "VSS", "INP", "INN", "CLK", "OUTP", "OUTN"],
    "latch_sampler": ["VDD", "VSS", "INP", "INN", "CLK", "DOUT"],
    "inverter": ["VDD", "VSS", "A", "Y"],
    "nor2": ["VDD", "VSS", "A", "B", "Y"],
    "delay_inverter": ["VDD", "VSS", "A", "Y"],
    "sense_inverter": ["VDD", "VSS", "A", "Y"],
    "integrating_sampler": ["VDD", "VSS", "INP", "INN", "IBIAS", "CLK", "DOUT"],
}


class SpecificationError(Exception):
    """A specification row, a limits file or a model file is missing or cannot be read."""


# specification

def specification(limits=LIMITS):
    """Corners with their bias scale and the pattern's operating point from the locked limits file."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except OSError as error:
        raise SpecificationError(f"cannot read limits file {limits}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecificationError(f"limits file {limits} is not valid TOML: {error}") from None
    try:
        corners = {corner["name"]: {"process": corner["process"], "temp": float(corner["temp"]),
                                    "cap": corner.get("cap", "typical"),
                                    "ibias_scale": float(corner["params"]["ibias_scale"])}
                   for corner in table["corner"]}
        rows = {row["name"]: row for row in table["spec"]}
        pattern = rows["pattern_6mv"]["at"]
        point = {"vid": float(pattern["vid"]), "vcm": float(pattern["vcm"]), "tbit": float(pattern["tbit"])}
        limit = float(rows["sampler_offset"]["max"])
    except (KeyError, TypeError, ValueError) as error:
        raise SpecificationError(f"limits file {limits} lacks or garbles {error}") from None
    return corners, point, limit


def window(tbit):
    """Integration time: the low half of the bit clock, less the reset release."""
    return tbit / 2 - RESET_RELEASE


# capacitor corners

def capacitor_corner(corner):
    """The kit's capacitor corner of a signoff corner, typical where the corner names none."""
    return {"low": "low", "high": "high"}.get(corner.get("cap"), "tt")


# integrator

def tail_current(corner):
    """Tail current at a corner, the bias current moved with process and copied 1:1."""
    return IBIAS * corner["ibias_scale"]


def integration_capacitance(corners, tbit, folder=None):
    """Capacitance that centres the sampler common mode between its two offset points over every corner."""
    time = window(tbit)
    nominal, _ = capacitors.area_terms("tt", folder)
    drops = []
    for corner in corners.values():
        density, _ = capacitors.area_terms(capacitor_corner(corner), folder)
        drops.append(tail_current(corner) / 2 * time * nominal / density)
    highest, lowest = max(drops), min(drops)

    # equal margins: VDD - highest / C - low point = high point - VDD + lowest / C
    target = (highest + lowest) / (2 * VDD - SAMPLER_LOW - SAMPLER_HIGH)
    return round(target / CAPACITANCE_STEP) * CAPACITANCE_STEP


def pair_gm_id(pair, corner_name, current):
    """gm/ID of one half of the input pair at its share of the tail current."""
    width = pair["finger_width"] * pair["fingers"]
    return tables.gm_id("nfet", corner_name, pair["length"], current / width)


def integrator_figures(pair, capacitor, corners, point, folder=None):
    """Per corner: tail current, common-mode drop, sampler common mode and differential output at the pattern's input."""
    time = window(point["tbit"])
    figures = {}
    for name, corner in corners.items():
        current = tail_current(corner)
        cap = capacitors.capacitance(capacitor["width"], capacitor["length"], capacitor_corner(corner), folder)
        drop = current / 2 * time / cap
        gm = pair_gm_id(pair, name, current / 2) * current / 2
        figures[name] = {"tail_na": current * 1e9, "capacitance_pf": cap * 1e12, "drop_v": drop,
                         "sampler_cm_v": VDD - drop, "output_mv": gm * point["vid"] * time / cap * 1e3}
    return figures


def worst(figures, key, pick=max):
    """(corner, value) of the greatest or least figure over corners."""
    name = pick(figures, key=lambda corner: figures[corner][key])
    return name, figures[name][key]


# strongarm offset by simulation

def model_lines(process):
    """The includes of one section of the kit's library."""
    try:
        return tables.model_lines(process)
    except tables.TableError as error:
        raise SpecificationError(str(error)) from None


# the pairs whose one device gets a threshold step, the device group and the gate net that steps
SHIFTED = {
    "input": ("input", "input_p", "INP"),
    "cross_nfet": ("cross_nfet", "cross_nfet_p", "OUTP"),
    "cross_pfet": ("cross_pfet", "cross_pfet_p", "OUTP"),
    "precharge_out": ("precharge", "precharge_out_n", "CLK"),
    "precharge_pq": ("precharge", "precharge_p", "CLK"),
}


def strongarm_subckt(devices, shifted=None):
    """The latch alone, with a source in series with the gate of one device when shifted names its pair."""
    def line(name, drain, gate, source, group, body):
        model = mismatch.DEVICES[group["device"]][0]
        count = group["fingers"]
        if shifted and SHIFTED[shifted][1] == name:
            gate = f"{gate}_shifted"
        return f"X{name} {drain} {gate} {source} {body} {model} W={group['width']:g} L={group['length']:g} m={count} mult={count}"

    lines = [".subckt sensed_strongarm VDD VSS INP INN CLK OUTP OUTN"]
    if shifted:
        net = SHIFTED[shifted][2]
        lines.append(f"vshift {net}_shifted {net} {{shift}}")
    lines += [
        line("tail", "tail", "CLK", "VSS", devices["tail"], "VSS"),
        line("input_p", "P", "INP", "tail", devices["input"], "VSS"),
        line("input_n", "Q", "INN", "tail", devices["input"], "VSS"),
        line("cross_nfet_p", "OUTN", "OUTP", "P", devices["cross_nfet"], "VSS"),
        line("cross_nfet_n", "OUTP", "OUTN", "Q", devices["cross_nfet"], "VSS"),
        line("cross_pfet_p", "OUTN", "OUTP", "VDD", devices["cross_pfet"], "VDD"),
        line("cross_pfet_n", "OUTP", "OUTN", "VDD", devices["cross_pfet"], "VDD"),
        line("precharge_out_n", "OUTN", "CLK", "VDD", devices["precharge"], "VDD"),
        line("precharge_out_p", "OUTP", "CLK", "VDD", devices["precharge"], "VDD"),
        line("precharge_p", "P", "CLK", "VDD", devices["precharge"], "VDD"),
        line("precharge_q", "Q", "CLK", "VDD", devices["precharge"], "VDD"),
        ".ends sensed_strongarm",
    ]
    return lines


def offset_deck(devices, corner, common_mode, shifted=None):
    """A bisection on the input offset of the latch, twelve evaluations of one clock edge each."""
    return "\n".join([
        f"* strongarm offset at {common_mode:g} V, {shifted or 'no'} device shifted",
        *model_lines(corner["process"]), f".temp {corner['temp']:g}",
        ".param vos=0", f".param shift={SENSITIVITY_STEP if shifted else 0}",
        *strongarm_subckt(devices, shifted),
        f"vdd VDD 0 {VDD}", f"vclk CLK 0 pulse(0 {VDD} 2n 0.1n 0.1n 20n 40n)",
        f"vinp INP 0 {{{common_mode} + vos / 2}}", f"vinn INN 0 {{{common_mode} - vos / 2}}",
        # the sense inverter inputs that the outputs drive, about 4 fF each
        "cload_p OUTP 0 4f", "cload_n OUTN 0 4f",
        "xlatch VDD 0 INP INN CLK OUTP OUTN sensed_strongarm",
        ".control", f"let low = -{SEARCH_SPAN}", f"let high = {SEARCH_SPAN}", f"repeat {SEARCH_STEPS}",
        "let middle = (low + high) / 2", "alterparam vos = $&middle", "reset", "tran 0.05n 15n",
        "meas tran decided find v(outp) at=14n", f"if decided > {VDD / 2}", "let high = middle", "else",
        "let low = middle", "end", "end", "let offset = 1000 * (low + high) / 2", "echo offset_mv $&offset",
        ".endc", ".end", ""])


def ngspice(deck):
    """The exit status and the log of one deck run alone in a folder of its own, one thread."""
    with tempfile.TemporaryDirectory(prefix="sizing-") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        (folder / "deck.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    return done.returncode != 0 or bool(re.search(r"(?im)^\s*(error|fatal)", log)), log


def simulate(deck):
    """The offset in mV that one bisection deck prints."""
    failed, log = ngspice(deck)
    found = re.findall(r"(?m)^offset_mv (\S+)$", log)
    if failed or not found:
        raise SpecificationError(f"ngspice failed on the strongarm offset search:\n{log[-2000:]}")
    return float(found[-1])


def sensitivities(devices, corner, common_mode, jobs=None):
    """Input offset per volt of threshold shift of one device of each pair, from bisections at one common mode."""
    shifted = list(SHIFTED)
    decks = [offset_deck(devices, corner, common_mode)] + [offset_deck(devices, corner, common_mode, key) for key in shifted]
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
        offsets = list(pool.map(simulate, decks))
    base = offsets[0]
    return {key: abs(offset - base) / (SENSITIVITY_STEP * 1e3) for key, offset in zip(shifted, offsets[1:])}, base


def device_sigma_mv(group):
    """Threshold sigma in mV of one device group, each finger with its own draw."""
    return mismatch.device_sigma(group["device"], group["width"], group["length"], 1) * 1e3 / math.sqrt(group["fingers"])


def offset_shares(devices, factors):
    """Each pair's share of the latch's input offset sigma in mV, and their root sum of squares."""
    shares = {key: factors[key] * math.sqrt(2) * device_sigma_mv(devices[SHIFTED[key][0]]) for key in factors}
    return shares, math.sqrt(sum(share ** 2 for share in shares.values()))


def strongarm_sizes(corner, target=STRONGARM_TARGET_MV, jobs=None):
    """Input pair lengthened until the summed offset meets the target at both sampler common modes."""
    devices = {key: dict(group) for key, group in STRONGARM.items()}
    for length in INPUT_LENGTHS:
        devices["input"]["length"] = length
        report = {}
        for common_mode in (SAMPLER_LOW, SAMPLER_HIGH):
            factors, systematic = sensitivities(devices, corner, common_mode, jobs)
            shares, total = offset_shares(devices, factors)
            report[common_mode] = {"shares": shares, "total": total, "systematic": systematic}
        if all(entry["total"] <= target for entry in report.values()):
            return devices, report
    raise SpecificationError(f"no strongarm input length of {INPUT_LENGTHS} meets {target} mV: "
                             f"{max(entry['total'] for entry in report.values()):.2f} mV at {length} um")


# block offset

def block_sigma(figures, vid, pair_sigma_mv, latch):
    """Per corner the block's input offset sigma in mV: the pair's, and the latch's at that corner's common mode over
    the integrator gain."""
    low, high = latch[SAMPLER_LOW]["total"], latch[SAMPLER_HIGH]["total"]
    found = {}
    for name, row in figures.items():
        share = (min(max(row["sampler_cm_v"], SAMPLER_LOW), SAMPLER_HIGH) - SAMPLER_LOW) / (SAMPLER_HIGH - SAMPLER_LOW)
        latch_mv = low + share * (high - low)
        gain = row["output_mv"] / (vid * 1e3)
        found[name] = {"gain": gain, "latch_mv": latch_mv, "sigma_mv": math.hypot(pair_sigma_mv, latch_mv / gain)}
    return found


# reset delay chain by simulation

def chain_deck(cells, switches, corner, stage_wiring=STAGE_WIRING, rstn_wiring=RSTN_WIRING):
    """Every chain length of CHAIN_LENGTHS driven by one clock edge, each node loaded with its wiring."""
    lines = [f"* reset delay chains at {corner['process']} and {corner['temp']:g} C",
             *model_lines(corner["process"]), f".temp {corner['temp']:g}",
             ".subckt delay_inverter VDD VSS A Y", *logic(cells["delay_inverter"]), ".ends delay_inverter",
             ".subckt reset_switches G0 G1 D0 D1 S VDD VSS", *switch_lines(switches), ".ends reset_switches",
             f"vdd VDD 0 {VDD}", f"vclk CLK 0 pwl(0 0 {CHAIN_RISE:g} 0 {CHAIN_RISE + 1e-9:g} {VDD} {CHAIN_FALL:g} {VDD} {CHAIN_FALL + 1e-9:g} 0)",
             # the outputs sit at the sampler common mode when the reset starts
             "voutput output 0 1.4"]
    for stages in CHAIN_LENGTHS:
        nets = ["CLK", *(f"chain{stages}_{index}" for index in range(1, stages)), f"rstn{stages}"]
        lines += [f"xchain{stages}_{index} VDD 0 {nets[index]} {nets[index + 1]} delay_inverter" for index in range(stages)]
        lines += [f"cstage{stages}_{index} {net} 0 {stage_wiring:g}" for index, net in enumerate(nets[1:-1])]
        lines += [f"xswitches{stages} rstn{stages} rstn{stages} output output VDD VDD 0 reset_switches",
                  f"cwiring{stages} rstn{stages} 0 {rstn_wiring:g}",
                  f".meas tran started{stages} when v(rstn{stages})={RESET_START * VDD:g} fall=1 td={CHAIN_RISE:g}",
                  f".meas tran start_ns_{stages} param='1e9*(started{stages}-{CHAIN_RISE:g})'",
                  f".meas tran released{stages} when v(rstn{stages})={VDD / 2:g} rise=1 td={CHAIN_FALL:g}",
                  f".meas tran release_ns_{stages} param='1e9*(released{stages}-{CHAIN_FALL:g})'"]
    return "\n".join(lines + [".tran 0.1n 250n 0 0.5n", ".end", ""])


def switch_lines(switches):
    lines = Lines()
    lines.primitive(switches, {})
    return lines.lines


def chain_timing(deck):
    """Reset start after the rising edge and release after the falling edge in ns for each chain length."""
    failed, log = ngspice(deck)
    found = {(kind, int(stages)): float(value)
             for kind, stages, value in re.findall(r"(?m)^(start|release)_ns_(\d+)\s*=\s*(\S+)", log)}
    expected = {(kind, stages) for kind in ("start", "release") for stages in CHAIN_LENGTHS}
    if failed or set(found) != expected:
        raise SpecificationError(f"ngspice failed on the reset delay chains:\n{log[-2000:]}")
    return {kind: {stages: found[kind, stages] for stages in CHAIN_LENGTHS} for kind in ("start", "release")}


def required_start(decision_ns):
    """The earliest reset start in ns that leaves the margin after the latest decision."""
    return decision_ns + RESET_MARGIN_NS


def chain_length(starts, decisions=DECISION_NS):
    """The least chain length whose reset starts late enough at every corner."""
    missing = sorted(set(decisions) - set(starts))
    if missing:
        raise SpecificationError(f"no reset start simulated at {', '.join(missing)}")
    for stages in CHAIN_LENGTHS:
        if all(starts[name][stages] >= required_start(decision) for name, decision in decisions.items()):
            return stages
    worst = min(decisions, key=lambda name: starts[name][CHAIN_LENGTHS[-1]] - required_start(decisions[name]))
    raise SpecificationError(f"no chain of {CHAIN_LENGTHS[-1]} stages starts the reset {RESET_MARGIN_NS:g} ns after "
                             f"a near-threshold decision at {worst}")


def reset_chain(corners, cells, switches, jobs=None):
    """Stage count, and per corner the reset start and release of every chain length."""
    names = [name for name in corners if name in DECISION_NS]
    decks = [chain_deck(cells, switches, corners[name]) for name in names]
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
        timing = dict(zip(names, pool.map(chain_timing, decks)))
    starts = {name: found["start"] for name, found in timing.items()}
    return chain_length(starts), timing


# supply current

# gate capacitance per area of the 1.8 V devices, from their 4.1 nm oxide
OXIDE_CAPACITANCE = 8.3e-15

def switched_capacitance(devices, logic, stages):
    """Gate capacitance in F that the clock edges charge once a bit: the latch and every logic gate."""
    # the input gates sit on the integrator outputs, which the tail current already drains
    counts = {"input": 0, "cross_nfet": 2, "cross_pfet": 2, "precharge": 4, "tail": 1}
    latch = sum(group["width"] * group["length"] * group["fingers"] * counts[key] for key, group in devices.items())
    gates = {"inverter": 3, "sense_inverter": 2, "nor2": 2, "delay_inverter": stages}
    inputs = {"inverter": 1, "sense_inverter": 1, "nor2": 2, "delay_inverter": 1}
    logic_area = sum(count * inputs[name] * (logic[name]["nfet_width"] + logic[name]["pfet_width"]) * logic[name]["length"]
                     for name, count in gates.items())
    return (latch + logic_area) * OXIDE_CAPACITANCE


def supply_budget(corners, capacitance, tbit):
    """Mean supply current per corner in nA: the bias and tail currents, and the switched capacitance once a bit."""
    return {name: {"bias_na": 2 * tail_current(corner) * 1e9, "switching_na": capacitance * VDD / tbit * 1e9}
            for name, corner in corners.items()}


# the whole table

def primitive(name, primitives=PRIMITIVES):
    try:
        return load(primitives)[name]
    except SizesError as error:
        raise SpecificationError(str(error)) from None
    except KeyError:
        raise SpecificationError(f"sizes file {primitives} has no cell {name}") from None


def cells(limits=LIMITS, primitives=PRIMITIVES, jobs=None, quiet=True):
    """Every cell of the block and its sizes, and the figures that justify them."""
    corners, point, _ = specification(limits)
    pair = primitive("input_pair", primitives)
    mirror = primitive("cascode_mirror", primitives)
    switches = primitive("reset_switches", primitives)

    # integrator, its capacitor drawn by the library cell of that capacitance
    target = integration_capacitance(corners, point["tbit"])
    capacitor = primitive("integration_capacitor", primitives)
    side = capacitors.plate_side(target)
    if (capacitor["width"], capacitor["length"]) != (side, side):
        raise SpecificationError(f"the integrator needs a plate of {side} um for {target * 1e12:.2f} pF, and the library's "
                                 f"integration_capacitor is {capacitor['width']} um by {capacitor['length']} um")
    unit_ratio = mirror["unit_width"] / mirror["length"]
    tail = {"primitive": "cascode_mirror", "device": "nfet", "unit_width": mirror["unit_width"],
            "length": mirror["length"], "cascode_width": round(TAIL_CASCODE_RATIO * unit_ratio * TAIL_CASCODE_LENGTH, 3),
            "cascode_length": TAIL_CASCODE_LENGTH, "ratio": 1, "dummies": 1,
            "ports": ["IN", "OUT", "VCASC", "VSS"]}
    figures = integrator_figures(pair, capacitor, corners, point)

    # strongarm at tt
    devices, offsets = strongarm_sizes(corners["tt"], jobs=jobs)

    # reset delay chain over every corner
    stages, timing = reset_chain(corners, LOGIC, switches, jobs)

    table = {
        "integrator": {"pair": "input_pair", "reset_switches": "reset_switches", "capacitor": "integration_capacitor",
                       **{f"tail_{key}": tail[key] for key in ("unit_width", "length", "cascode_width", "cascode_length")},
                       "ports": PORTS["integrator"]},
        "strongarm": {**{f"{key}_{field}": value for key, group in devices.items()
                         for field, value in group.items() if field != "device"},
                      "ports": PORTS["strongarm"]},
        **{name: {**sizes, "ports": PORTS[name]} for name, sizes in LOGIC.items()},
        "latch_sampler": {"ports": PORTS["latch_sampler"]},
        "integrating_sampler": {"delay_stages": stages, "ports": PORTS["integrating_sampler"]},
    }
    check_cell("tail_mirror", tail)
    for key, group in devices.items():
        check_width("strongarm", f"{key}_width", group["width"])
        check_length("strongarm", f"{key}_length", group["length"])
    for name, sizes in LOGIC.items():
        for key in ("nfet_width", "pfet_width"):
            check_width(name, key, sizes[key])
        check_length(name, "length", sizes["length"])
    supply = supply_budget(corners, switched_capacitance(devices, LOGIC, stages), point["tbit"])
    block = block_sigma(figures, point["vid"], pair["sigma_mv"], offsets)
    return table, {"integrator": figures, "strongarm": offsets, "pair_sigma_mv": pair["sigma_mv"], "supply": supply,
                   "chain": {"stages": stages, "timing": timing}, "block": block}


def report(figures):
    """Lines of the figures per corner."""
    lines = ["corner    tail nA  C pF   drop V  sampler CM V  output at 6 mV mV"]
    for name, row in figures["integrator"].items():
        lines.append(f"{name:<9} {row['tail_na']:7.1f}  {row['capacitance_pf']:5.3f}  {row['drop_v']:6.3f}  "
                     f"{row['sampler_cm_v']:12.3f}  {row['output_mv']:8.1f}")
    lines.append(f"input pair offset sigma {figures['pair_sigma_mv']:.2f} mV")
    lines.append("block offset sigma: the pair's, and the latch's over the integrator gain")
    for name, row in figures["block"].items():
        lines.append(f"  {name:<9} gain {row['gain']:5.2f}  latch {row['latch_mv']:.2f} mV  block {row['sigma_mv']:.3f} mV")
    for name, row in figures["supply"].items():
        lines.append(f"supply at {name}: {row['bias_na']:.1f} nA bias and tail, about {row['switching_na']:.2f} nA switching")
    chain = figures["chain"]
    lines.append(f"reset delay chain of {chain['stages']} stages: start after the rising edge, margin after the "
                 f"latest decision, release after the falling edge")
    for name, found in chain["timing"].items():
        start, release = found["start"][chain["stages"]], found["release"][chain["stages"]]
        lines.append(f"  {name:<9} {start:6.1f} ns  margin {start - DECISION_NS[name]:5.1f} ns  "
                     f"release {release:6.1f} ns")
    for common_mode, entry in figures["strongarm"].items():
        shares = ", ".join(f"{key} {share:.2f}" for key, share in entry["shares"].items())
        lines.append(f"strongarm at {common_mode:g} V: {entry['total']:.2f} mV sigma ({shares}), "
                     f"systematic {entry['systematic']:.3f} mV")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", type=Path, default=BUILT)
    parser.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs, one thread each")
    args = parser.parse_args(argv)
    table, figures = cells(jobs=args.jobs)
    for line in report(figures):
        print(line)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(render(table, COMMAND))
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
