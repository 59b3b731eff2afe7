"""Capacitance and plate side of the kit's MIM capacitor from its own model files."""

import functools
import math
import os
import re
from pathlib import Path

from habitgrid.primitives.mim import MODEL, check_side
from habitgrid.sizing.mismatch import ModelError, _evaluate, _number, _read
from habitgrid.tech import rules
from habitgrid.tech.mos import ParameterError

LIBRARY_FOLDER = "sky130A/libs.tech/combined"
LIBRARY_FILE = "sky130.lib.spice"
PARAMETERS = ("sw_cap_mim_ca", "sw_cap_mim_dw")

# capacitor corner and the section of the kit's library that selects it
CORNERS = {"tt": "tt", "low": "ll", "high": "hh"}


def library_folder():
    """Folder of the kit's model library."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set, so the kit's model files cannot be found")
    return Path(root) / LIBRARY_FOLDER


def _section(folder, corner):
    """The .param values and the included files of the library section of a capacitor corner."""
    if corner not in CORNERS:
        raise ValueError(f"capacitor corner {corner!r} is not one of {', '.join(CORNERS)}")
    path = Path(folder) / LIBRARY_FILE
    found = re.search(rf"(?ms)^\.lib {CORNERS[corner]}[ \t]*$(.*?)^\.endl", _read(path))
    if not found:
        raise ModelError(f"{path}: no section {CORNERS[corner]}")
    values = {name.lower(): _number(value, name, path)
              for name, value in re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)", found[1])}
    includes = re.findall(r"(?m)^\.include\s+(\S+)", found[1])

    # only the braced part of a kit parameter is read, and the rest is a process draw scaled by MC_PR_SWITCH
    if values.get("mc_pr_switch") != 0:
        raise ModelError(f"{path}: section {CORNERS[corner]} does not set MC_PR_SWITCH to 0")
    return values, includes, path


def _include(includes, pattern, path, section):
    chosen = [name for name in includes if re.search(pattern, name)]
    if len(chosen) != 1:
        raise ModelError(f"{path}: section {section} includes {len(chosen)} files matching {pattern}, not one")
    return path.parent / chosen[0]


@functools.lru_cache(maxsize=None)
def _model(folder, corner):
    """The kit's names at a corner and the expressions of the capacitor subcircuit."""
    values, includes, path = _section(folder, corner)
    section = CORNERS[corner]

    # area capacitance and edge shift
    parameters = _include(includes, r"parameters_cap_\w+\.spice$", path, section)
    text = _read(parameters)
    for name in PARAMETERS:
        found = re.search(rf"(?m)^\.param\s+{name}\s*=\s*\{{([^{{}}]*)\}}", text)
        if not found:
            raise ModelError(f"{parameters}: no parameter {name}")
        values[name] = _evaluate(found[1], values, parameters)

    # subcircuit expressions
    models = _include(includes, r"models_capacitors\.spice$", path, section)
    block = re.search(rf"(?ms)^\.subckt\s+{MODEL}\s+c0 c1\b(.*?)^\.ends", _read(models))
    if not block:
        raise ModelError(f"{models}: no subcircuit {MODEL}")
    expressions = dict(re.findall(r"(\w+)\s*=\s*\{([^{}]*)\}", re.sub(r"\n\+", " ", block[1])))
    for name in ("wc", "lc", "carea"):
        if name not in expressions:
            raise ModelError(f"{models}: subcircuit {MODEL} has no {name} expression")
    return values, expressions, models


def capacitance(width, length, corner="tt", folder=None):
    """Capacitance in F of a width by length um plate at a capacitor corner, as the kit's subcircuit gives it."""
    values, expressions, path = _model(str(folder or library_folder()), corner)

    # one plate at the nominal value: the mismatch draw is zero
    names = dict(values, w=float(width), l=float(length), mult=1.0, agauss=0.0, sw_mm_cmim=0.0)
    names["wc"] = _evaluate(expressions["wc"], names, path)
    names["lc"] = _evaluate(expressions["lc"], names, path)
    return _evaluate(expressions["carea"], names, path)


def area_terms(corner="tt", folder=None):
    """The kit's capacitance per area in F/um2 and its edge shift in um, which the side adds."""
    values, expressions, path = _model(str(folder or library_folder()), corner)
    shift = _evaluate(expressions["wc"], dict(values, w=0.0), path)
    return values["sw_cap_mim_ca"], shift


def plate_side(target, corner="tt", folder=None):
    """Side in um on the 5 nm grid of the square plate nearest a capacitance in F."""
    if isinstance(target, bool) or not isinstance(target, (int, float)) or not target > 0:
        raise ParameterError(f"capacitance = {target!r} is not a positive number of F")
    density, shift = area_terms(corner, folder)
    side = round(round((math.sqrt(target / density) - shift) * 1000 / rules.GRID) * rules.GRID / 1000, 3)
    smallest, largest = rules.CAPM_WIDTH / 1000, rules.MIM_MAX_SIDE / 1000
    if side < smallest:
        raise ParameterError(f"capacitance = {target:g} F needs a side of {side:g} um, under the limit of {smallest:g} um")
    if side > largest:
        raise ParameterError(f"capacitance = {target:g} F needs a side of {side:g} um, over the limit of {largest:g} um")
    return check_side("side", side) / 1000
