"""Schematics of the integrating sampler's cells, one SPICE file per cell."""

import argparse
from pathlib import Path

from habitgrid.blocks.strongarm import dummy_count
from habitgrid.netlist import primitives
from habitgrid.netlist.primitives import SizesError, capacitor_line, device_line, load

ROOT = Path(__file__).resolve().parents[2]
SIZES = ROOT / "sizes" / "integrating_sampler.toml"
PRIMITIVES = ROOT / "sizes" / "primitives.toml"
BUILT = ROOT / "build" / "cells"
COMMAND = "python -m habitgrid.netlist.integrating_sampler"


class Lines:
    """Numbered device lines of one subckt."""

    def __init__(self):
        self.lines = []

    def mos(self, drain, gate, source, body, device, width, length, count=1):
        self.lines.append(device_line(len(self.lines) + 1, drain, gate, source, body, device, width, length, count))

    def primitive(self, cell, nets):
        """The device groups of a primitive cell, its ports and inner nets renamed."""
        for drain, gate, source, body, width, length, count in primitives.TOPOLOGIES[cell["primitive"]](cell):
            self.mos(*(nets.get(net, net) for net in (drain, gate, source, body)), cell["device"], width, length, count)

    def capacitor(self, top, bottom, cell):
        self.lines.append(capacitor_line(len(self.lines) + 1, top, bottom, cell["width"], cell["length"], 1))

    def instance(self, name, nets, cell):
        self.lines.append(f"X{name} {' '.join(nets)} {cell}")


# integrator

def tail_mirror(cell):
    """The tail's cascode mirror table, 1:1 with one dummy each side, from the integrator's sizes."""
    return {"primitive": "cascode_mirror", "device": "nfet", "ratio": 1, "dummies": 1,
            **{key: cell[f"tail_{key}"] for key in ("unit_width", "length", "cascode_width", "cascode_length")}}


def integrator(sizes, library):
    """Input pair, self-cascode tail mirror from IBIAS, PMOS reset switches and the integration capacitors."""
    lines = Lines()

    # the INP half pulls OUTN down, so OUTP stays higher when INP is above INN
    pair = library[sizes["integrator"]["pair"]]
    lines.primitive(pair, {"DP": "OUTN", "DN": "OUTP", "GP": "INP", "GN": "INN", "S": "tail"})

    # the cascode gates sit on the mirror gate, a self-cascode needing no bias branch
    lines.primitive(tail_mirror(sizes["integrator"]), {"IN": "IBIAS", "OUT": "tail", "VCASC": "IBIAS",
                                                      "mid_ref": "tail_ref", "mid_out": "tail_out"})

    switches = library[sizes["integrator"]["reset_switches"]]
    lines.primitive(switches, {"G0": "RSTN", "G1": "RSTN", "D0": "OUTP", "D1": "OUTN", "S": "VDD"})

    # bottom plates on VSS, away from the floating outputs
    capacitor = library[sizes["integrator"]["capacitor"]]
    lines.capacitor("OUTP", "VSS", capacitor)
    lines.capacitor("OUTN", "VSS", capacitor)
    return lines.lines


# strongarm latch and logic

def strongarm(sizes):
    """NMOS input pair, cross-coupled pairs on the separate nodes P and Q, four precharge pfets and the clocked tail."""
    cell = sizes["strongarm"]
    lines = Lines()

    def group(key, drain, gate, source, body, device):
        lines.mos(drain, gate, source, body, device, cell[f"{key}_width"], cell[f"{key}_length"], cell[f"{key}_fingers"])

    group("tail", "tail", "CLK", "VSS", "VSS", "nfet")
    group("input", "P", "INP", "tail", "VSS", "nfet")
    group("input", "Q", "INN", "tail", "VSS", "nfet")
    group("cross_nfet", "OUTN", "OUTP", "P", "VSS", "nfet")
    group("cross_nfet", "OUTP", "OUTN", "Q", "VSS", "nfet")
    group("cross_pfet", "OUTN", "OUTP", "VDD", "VDD", "pfet")
    group("cross_pfet", "OUTP", "OUTN", "VDD", "VDD", "pfet")
    for node in ("OUTN", "OUTP", "P", "Q"):
        group("precharge", node, "CLK", "VDD", "VDD", "pfet")

    # dummies at the ends of the input pair rows, every terminal on VSS, which LVS drops as shorted devices
    lines.mos("VSS", "VSS", "VSS", "VSS", "nfet", cell["input_width"], cell["input_length"], dummy_count())
    return lines.lines


def logic(cell):
    """A logic cell as its generator draws it, dummies included."""
    lines = Lines()
    for group in primitives.LOGIC[cell["primitive"]](cell):
        lines.mos(*group)
    return lines.lines


def latch_sampler(sizes):
    """The latch, an inverter on each output, a NOR set-reset latch and the output buffer."""
    lines = Lines()
    lines.instance("latch", ["VDD", "VSS", "INP", "INN", "CLK", "OUTP", "OUTN"], "strongarm")

    # the set-reset latch loads its inputs by its state, which gave 9 mV to 20 mV of hysteresis when it sat on
    # the latch outputs, so each output drives an inverter, which starts every decision in the same state
    lines.instance("sense_p", ["VDD", "VSS", "OUTP", "reset"], "sense_inverter")
    lines.instance("sense_n", ["VDD", "VSS", "OUTN", "set"], "sense_inverter")

    # OUTN falls when INP wins and sets the latch, both inverter outputs low hold it
    lines.instance("hold_set", ["VDD", "VSS", "set", "state", "state_n"], "nor2")
    lines.instance("hold_reset", ["VDD", "VSS", "reset", "state_n", "state"], "nor2")
    lines.instance("buffer", ["VDD", "VSS", "state_n", "DOUT"], "inverter")
    return lines.lines


def integrating_sampler(sizes):
    """Integrator, latch sampler, the clock buffer and the inverting reset delay."""
    lines = Lines()
    lines.instance("integrator", ["VDD", "VSS", "INP", "INN", "IBIAS", "RSTN", "outp", "outn"], "integrator")
    lines.instance("sampler", ["VDD", "VSS", "outp", "outn", "clock", "DOUT"], "latch_sampler")

    # clock buffer
    lines.instance("clock_first", ["VDD", "VSS", "CLK", "clock_n"], "inverter")
    lines.instance("clock_second", ["VDD", "VSS", "clock_n", "clock"], "inverter")

    # an odd chain, so RSTN falls well after the latch has decided
    stages = sizes["integrating_sampler"]["delay_stages"]
    if stages % 2 == 0:
        raise SizesError(f"delay_stages = {stages} is even, and the reset needs an inverting chain")
    nets = ["CLK", *(f"delay{index}" for index in range(1, stages)), "RSTN"]
    for index in range(stages):
        lines.instance(f"delay{index + 1}", ["VDD", "VSS", nets[index], nets[index + 1]], "delay_inverter")
    return lines.lines


def cells(sizes, library):
    """The device lines of every cell."""
    return {
        "integrator": integrator(sizes, library),
        "strongarm": strongarm(sizes),
        **{name: logic(sizes[name]) for name in ("inverter", "sense_inverter", "nor2", "delay_inverter")},
        "latch_sampler": latch_sampler(sizes),
        "integrating_sampler": integrating_sampler(sizes),
    }


def write(sizes_path=SIZES, primitives_path=PRIMITIVES, folder=BUILT):
    """Write NAME.spice for every cell of the block into a folder."""
    sizes, library = load(sizes_path), load(primitives_path)
    try:
        bodies = cells(sizes, library)
    except KeyError as error:
        raise SizesError(f"sizes file {sizes_path}: lacks or misnames {error.args[0]!r}") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, body in bodies.items():
        ports = " ".join(sizes[name]["ports"])
        text = [f"* generated by {COMMAND} from {Path(sizes_path).name}", f".subckt {name} {ports}", *body, f".ends {name}"]
        path = folder / f"{name}.spice"
        path.write_text("\n".join(text) + "\n")
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sizes", nargs="?", type=Path, default=SIZES)
    parser.add_argument("folder", nargs="?", type=Path, default=BUILT)
    args = parser.parse_args(argv)
    for path in write(args.sizes, PRIMITIVES, args.folder):
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
