"""Direction of every port of each kind of cell, which the abstracts and the behavioural models take."""

import re

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}

# signal ports by kind of cell; a gate or a load plate is an input, a drain or a decision an output
SIGNALS = {
    "mos_row": {"D": "OUTPUT", "G": "INPUT", "S": "INPUT"},
    "differential_pair": {"DP": "OUTPUT", "DN": "OUTPUT", "GP": "INPUT", "GN": "INPUT", "S": "INPUT"},
    "simple_mirror": {"IN": "INPUT", "OUT": "OUTPUT"},
    "cascode_mirror": {"IN": "INPUT", "OUT": "OUTPUT", "VCASC": "INPUT"},
    "switch_array": {"G": "INPUT", "D": "OUTPUT", "S": "INPUT"},
    "mim_capacitor": {"TOP": "INPUT", "BOTTOM": "INPUT"},
    "inverter": {"A": "INPUT", "Y": "OUTPUT"},
    "nand2": {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"},
    "nor2": {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"},
    "strongarm": {"INP": "INPUT", "INN": "INPUT", "CLK": "INPUT", "OUTP": "OUTPUT", "OUTN": "OUTPUT"},
    "latch_sampler": {"INP": "INPUT", "INN": "INPUT", "CLK": "INPUT", "DOUT": "OUTPUT"},
    "integrator": {"INP": "INPUT", "INN": "INPUT", "IBIAS": "INPUT", "RSTN": "INPUT", "OUTP": "OUTPUT",
                   "OUTN": "OUTPUT"},
    "integrating_sampler": {"INP": "INPUT", "INN": "INPUT", "IBIAS": "INPUT", "CLK": "INPUT", "DOUT": "OUTPUT"},
}

# the switches of an array are numbered, G0 to G3, and each takes its letter's direction
NUMBERED = {"switch_array"}


class PortError(ValueError):
    """A port that the table gives no direction."""


def pin(kind, port):
    """(direction, use) of one port of a cell of the given kind."""
    if port in SUPPLIES:
        return "INOUT", SUPPLIES[port]
    if kind not in SIGNALS:
        raise PortError(f"no port table for cells of kind {kind}")
    name = re.sub(r"\d+$", "", port) if kind in NUMBERED else port
    if name not in SIGNALS[kind]:
        raise PortError(f"the port table of {kind} gives no direction for {port}")
    return SIGNALS[kind][name], "SIGNAL"
