"""Write the antenna check cases antenna_*.gds into a folder.

tests/test_antenna.py draws the cases afresh into a temporary folder on every run, so no GDS is committed. The
line lengths follow from the antenna rules of the sky130A Magic tech file, read under $PDK_ROOT.
"""

import os
import random
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

GRID = 0.005

# layer numbers written out, so that a wrong layer map in the library shows up as failing cases
LAYERS = {
    "diff": (65, 20),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "areaid_diode": (81, 23),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
}

# line layers from the gate up, with their magic type names in the antenna and height rules
STACK = ["li1", "met1", "met2"]
MAGIC_TYPES = {"poly": ("poly", "allpoly"), "li1": ("li", "allli"), "met1": ("m1", "allm1"), "met2": ("m2", "allm2")}

# the nfet at the kit's least width and length
GATE_WIDTH = 0.42
GATE_LENGTH = 0.15
GATE_AREA = GATE_WIDTH * GATE_LENGTH

# contacted pad above the gate, which every line starts from
PAD = kdb.DBox(0.335, 0.77, 0.665, 1.10)
CUT = kdb.DBox(0.415, 0.85, 0.585, 1.02)
VIA = kdb.DBox(0.425, 0.86, 0.575, 1.01)
DIODE_SIDE = 0.6

# magic adds the cut area of the contact under a line to the line's own antenna area
CUT_UNDER = {"poly": 0.0, "li1": CUT.area(), "met1": CUT.area(), "met2": VIA.area()}

# shares of the limit
PAST = 1.03
UNDER = 0.97
FAR = 3.0


# kit rules

@dataclass(frozen=True)
class Rule:
    """One antenna rule of the Magic tech file."""

    kind: str
    ratio: float
    diode_constant: float | None
    diode_per_area: float


def tech_path():
    if "PDK_ROOT" not in os.environ:
        raise RuntimeError("PDK_ROOT is not set, so the sky130A Magic tech file cannot be found")
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


def kit_rules(path=None):
    """(model, antenna rules by Magic type, thickness by Magic type) of the tech file's extract section."""
    model, rules, thicknesses = None, {}, {}
    inside = False
    for raw in Path(path or tech_path()).read_text().splitlines():
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if not inside:
            inside = words == ["extract"]
            continue
        if words == ["end"]:
            break
        if words[0] == "model":
            model = words[1]
        elif words[0] == "antenna":
            rule = _antenna_rule(words, raw)
            for name in words[1].split(","):
                if rules.setdefault(name, rule) != rule:
                    raise ValueError(f"two antenna rules for {name} in the tech file")
        elif words[0] == "height":
            for name in words[1].split(","):
                thicknesses[name] = float(words[3])
    if model not in ("partial", "cumulative") or not rules:
        raise ValueError(f"no antenna model or rules in the extract section of {path or tech_path()}")
    return model, rules, thicknesses


def _antenna_rule(words, raw):
    if len(words) not in (5, 6) or words[2] not in ("sidewall", "surface"):
        raise ValueError(f"unparsed antenna rule: {raw.strip()}")
    diode_constant = None if words[4] == "none" else float(words[4])
    return Rule(words[2], float(words[3]), diode_constant, float(words[5]) if len(words) == 6 else 0.0)


def layer_rule(layer, path=None):
    """(rule, thickness) of one drawn line layer."""
    model, rules, thicknesses = kit_rules(path)
    antenna_name, height_name = MAGIC_TYPES[layer]
    rule = rules[antenna_name]
    if model != "partial" or rule.kind != "sidewall":
        raise ValueError(f"the cases assume the partial sidewall model, the tech file gives {model} {rule.kind}")
    return rule, thicknesses[height_name]


# line lengths

def line_ratio(layer, length, path=None):
    """Antenna ratio of a line from the pad, as Magic counts it on the line's own plane."""
    rule, thickness = layer_rule(layer, path)
    sidewall = 2 * (length + PAD.height()) * thickness
    return (sidewall + CUT_UNDER[layer]) / GATE_AREA


def line_length(layer, factor, path=None):
    """Length on the grid of a line whose ratio is factor times the layer's limit."""
    rule, thickness = layer_rule(layer, path)
    sidewall = factor * rule.ratio * GATE_AREA - CUT_UNDER[layer]
    return round((sidewall / thickness / 2 - PAD.height()) / GRID) * GRID


# drawing

class Case:
    """One layout under construction."""

    def __init__(self, name, cell_name=None):
        self.name = name
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(cell_name or name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, box):
        self.cell.shapes(self.layers[layer]).insert(box)

    def nfet(self):
        """Diffusion, implant and gate, with the gate's poly rising to a contacted pad under li1."""
        diffusion = kdb.DBox(0, 0, 1.0, GATE_WIDTH)
        self.box("diff", diffusion)
        self.box("nsdm", diffusion.enlarged(0.125, 0.125))
        self.box("poly", kdb.DBox(0.425, -0.13, 0.425 + GATE_LENGTH, PAD.bottom))
        self.box("poly", PAD)
        self.box("licon1", CUT)
        self.box("npc", CUT.enlarged(0.1, 0.1))

    def line(self, layer, length):
        """The gate's line, with the pads and cuts that bring the gate up to its layer."""
        if layer == "poly":
            self.box("poly", kdb.DBox(PAD.left, PAD.bottom, PAD.left + length, PAD.top))
            return
        for pad in STACK[:STACK.index(layer)]:
            self.box(pad, PAD)
        if layer != "li1":
            self.box("mcon", CUT)
        if layer == "met2":
            self.box("via", VIA)
        self.box(layer, kdb.DBox(PAD.left, PAD.bottom, PAD.left + length, PAD.top))

    def diode(self, x):
        """n+ diode to the substrate under the line at x, tied to the line through li1 and mcon."""
        y = PAD.center().y
        diffusion = kdb.DBox(x - DIODE_SIDE / 2, y - DIODE_SIDE / 2, x + DIODE_SIDE / 2, y + DIODE_SIDE / 2)
        self.box("diff", diffusion)
        self.box("nsdm", diffusion.enlarged(0.125, 0.125))
        self.box("areaid_diode", diffusion)
        self.box("licon1", CUT.moved(x - CUT.center().x, 0))

    def diode_metal(self, x):
        """li1 pad and mcon of the diode, which the bare case keeps so that its metal is the same."""
        self.box("li1", PAD.moved(x - PAD.center().x, 0))
        self.box("mcon", CUT.moved(x - CUT.center().x, 0))

    def write(self, folder):
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        options.gds2_libname = "GENERATED_BY_MAKE_ANTENNA_CASES"
        path = Path(folder) / f"{self.name}.gds"
        self.layout.write(str(path), options)
        return path


def gate_on_line(folder, name, layer, factor, diode=None, cell_name=None):
    """Write one gate on a line of factor times the layer's limit, with a diode or its metal alone near the end."""
    case = Case(name, cell_name)
    case.nfet()
    length = line_length(layer, factor)
    case.line(layer, length)
    if diode is not None:
        x = PAD.left + length - 0.5
        case.diode_metal(x)
        if diode:
            case.diode(x)
    return case.write(folder)


# cases

# name: line layer, share of the layer's limit, diode (None for none, False for its metal alone), passes
CASES = {
    "antenna_met1_past": ("met1", PAST, None, False),
    "antenna_met1_under": ("met1", UNDER, None, True),
    "antenna_li1_past": ("li1", PAST, None, False),
    "antenna_li1_under": ("li1", UNDER, None, True),
    "antenna_met2_past": ("met2", PAST, None, False),
    "antenna_met2_under": ("met2", UNDER, None, True),
    "antenna_met1_diode": ("met1", FAR, True, True),
    "antenna_met1_bare": ("met1", FAR, False, False),
    "antenna_poly_far": ("poly", FAR, None, False),
}


def main(folder):
    """Write every case into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # with a diode the limit grows by at least the diode constant, so the far line must stay under it
    rule, _ = layer_rule("met1")
    if FAR * rule.ratio >= rule.diode_constant:
        raise ValueError(f"the diode case at {FAR * rule.ratio:g} is not under the diode constant {rule.diode_constant:g}")

    for name, (layer, factor, diode, _) in CASES.items():
        gate_on_line(folder, name, layer, factor, diode)

    # a readable GDS whose only cell has another name
    gate_on_line(folder, "antenna_no_top", "met1", UNDER, cell_name="antenna_other")

    # the failing met1 line moved to a datatype that the kit's GDS input does not know
    layout = kdb.Layout()
    layout.read(str(folder / "antenna_met1_past.gds"))
    layout.cell("antenna_met1_past").name = "antenna_unknown_layer"
    layout.move_layer(layout.layer(*LAYERS["met1"]), layout.layer(LAYERS["met1"][0], 99))
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    options.gds2_libname = "GENERATED_BY_MAKE_ANTENNA_CASES"
    layout.write(str(folder / "antenna_unknown_layer.gds"), options)

    # fixed seed so the file is the same on every run
    (folder / "antenna_garbled.gds").write_bytes(random.Random(7).randbytes(512))
    whole = (folder / "antenna_met1_under.gds").read_bytes()
    (folder / "antenna_truncated.gds").write_bytes(whole[: len(whole) // 2])


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_antenna_cases.py FOLDER")
    main(sys.argv[1])
