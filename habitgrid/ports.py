"""Direction and use of every port of each kind of cell, which the abstracts and the behavioural models take."""

import re

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}

# a gate or a load plate is an input, a drain or a decision an output
IN, OUT = ("INPUT", "ANALOG"), ("OUTPUT", "ANALOG")
LOGIC_IN, LOGIC_OUT, CLOCK = ("INPUT", "SIGNAL"), ("OUTPUT", "SIGNAL"), ("INPUT", "CLOCK")

# signal ports by kind of cell
SIGNALS = {
    "mos_row": {"D": OUT, "G": IN, "S": IN},
    "differential_pair": {"DP": OUT, "DN": OUT, "GP": IN, "GN": IN, "S": IN},
    "simple_mirror": {"IN": IN, "OUT": OUT},
    "cascode_mirror": {"IN": IN, "OUT": OUT, "VCASC": IN},
    "switch_array": {"G": LOGIC_IN, "D": OUT, "S": IN},
    "mim_capacitor": {"TOP": IN, "BOTTOM": IN},
    "inverter": {"A": LOGIC_IN, "Y": LOGIC_OUT},
    "nand2": {"A": LOGIC_IN, "B": LOGIC_IN, "Y": LOGIC_OUT},
    "nor2": {"A": LOGIC_IN, "B": LOGIC_IN, "Y": LOGIC_OUT},
    "strongarm": {"INP": IN, "INN": IN, "CLK": CLOCK, "OUTP": LOGIC_OUT, "OUTN": LOGIC_OUT},
    "latch_sampler": {"INP": IN, "INN": IN, "CLK": CLOCK, "DOUT": LOGIC_OUT},
    "integrator": {"INP": IN, "INN": IN, "IBIAS": IN, "RSTN": LOGIC_IN, "OUTP": OUT, "OUTN": OUT},
    "integrating_sampler": {"INP": IN, "INN": IN, "IBIAS": IN, "CLK": CLOCK, "DOUT": LOGIC_OUT},
}

# the switches of an array are numbered, G0 to G3, and each takes its letter's direction
NUMBERED = {"switch_array"}


class PortError(ValueError):
    """A port that the table gives no direction."""


def pin(kind, port):
    """(direction, use) of one port of a cell of the given kind."""
    if kind not in SIGNALS:
        raise PortError(f"no port table for cells of kind {kind}")
    if port in SUPPLIES:
        return "INOUT", SUPPLIES[port]
    name = re.sub(r"\d+$", "", port) if kind in NUMBERED else port
    if name not in SIGNALS[kind]:
        raise PortError(f"the port table of {kind} gives no direction for {port}")
    return SIGNALS[kind][name]
