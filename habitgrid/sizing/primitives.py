"""Sizes of the primitive cells, the table that sizes/primitives.toml holds."""

import argparse
import math
from pathlib import Path

from habitgrid.primitives import logic, mim
from habitgrid.primitives.library import unit_order
from habitgrid.sizing import capacitor, mismatch, tables
from habitgrid.tech import mos, rules

GRID = rules.GRID / 1000

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "sizes" / "primitives.toml"
BUILT = ROOT / "build" / "sizes" / "primitives.toml"
COMMAND = "python -m habitgrid.sizing.primitives"

# input pair
PAIR_FINGER_WIDTH = 2.0
PAIR_FINGERS = 4
PAIR_LENGTH = 3.0
PAIR_LENGTH_STEP = 0.25
# 1 mV puts the 6 mV input of the sampler rows at six sigma
PAIR_SIGMA_TARGET_MV = 1.0

# mirror units
UNIT_CURRENT = 20e-9
UNIT_FINGERS = 2
UNIT_WIDTHS = tuple(0.5 * step for step in range(1, 9))
UNIT_MAX_LENGTH = 20.0
MIRROR_CORNER = "tt"
# the locked seeds of the pair row read 1.3 times its prediction, so 1.2 % keeps the 2 % row with room
MIRROR_SIGMA_TARGET_PCT = 1.2

# integration capacitors of the integrator, and a small plate
INTEGRATION_CAPACITANCE = 1.2e-12
SMALL_CAPACITANCE = 0.1e-12

PORTS = {
    "mos_row_nfet": ["D", "G", "S", "VSS"],
    "mos_row_pfet": ["D", "G", "S", "VDD", "VSS"],
    "differential_pair": ["DP", "DN", "GP", "GN", "S", "VSS"],
    "simple_mirror_nfet": ["IN", "OUT", "VSS"],
    "simple_mirror_pfet": ["IN", "OUT", "VDD", "VSS"],
    "cascode_mirror": ["IN", "OUT", "VCASC", "VSS"],
}

WIDTH_KEYS = ("finger_width", "unit_width", "cascode_width", "width", "nfet_width", "pfet_width")
LENGTH_KEYS = ("length", "cascode_length")


class SizeError(ValueError):
    """A size breaks a rule of the technology."""


def check_width(cell, name, value):
    """Fail unless a width is on the 5 nm grid and at least the minimum."""
    try:
        mos.check_width(name, value)
    except mos.ParameterError as error:
        raise SizeError(f"{cell}: {error}") from None


def check_length(cell, name, value):
    """Fail unless a length is on the 5 nm grid and at least the minimum."""
    try:
        mos.check_length(name, value)
    except mos.ParameterError as error:
        raise SizeError(f"{cell}: {error}") from None


def check_cell(name, cell):
    """Apply the width and length rules to every size of a cell."""
    if cell.get("primitive") == "mim_capacitor":
        try:
            mim.check_plate(cell["width"], cell["length"])
        except mos.ParameterError as error:
            raise SizeError(f"{name}: {error}") from None
        return
    for key in WIDTH_KEYS:
        if key in cell:
            check_width(name, key, cell[key])
    for key in LENGTH_KEYS:
        if key in cell:
            check_length(name, key, cell[key])


def on_grid(value):
    return round(round(value / GRID) * GRID, 3)


def input_pair():
    """The integrator input pair, lengthened until the pair sigma meets its target."""
    length = PAIR_LENGTH
    while True:
        sigma = mismatch.pair_sigma_mv("nfet", PAIR_FINGER_WIDTH, length, PAIR_FINGERS)
        if sigma <= PAIR_SIGMA_TARGET_MV:
            break
        length = on_grid(length + PAIR_LENGTH_STEP)
    return {
        "primitive": "differential_pair",
        "device": "nfet",
        "finger_width": PAIR_FINGER_WIDTH,
        "length": length,
        "fingers": PAIR_FINGERS,
        # two rows with the halves exchanged, so the centroids coincide and gradients cancel
        "arrangement": "common_centroid",
        "dummies": 1,
        "ports": PORTS["differential_pair"],
        "sigma_mv": round(sigma, 2),
    }


def mim_plate(width, length, target=None):
    """A MIM capacitor cell and its capacitance in fF at the capacitor corners."""
    cell = {"primitive": "mim_capacitor", "width": width, "length": length, "ports": list(mim.PORTS)}
    if target is not None:
        cell["target_ff"] = round(target * 1e15, 1)
    for corner in capacitor.CORNERS:
        cell[f"capacitance_{corner}_ff"] = round(capacitor.capacitance(width, length, corner) * 1e15, 1)
    return cell


def mim_capacitor(target):
    """The square MIM capacitor nearest a capacitance in F."""
    side = capacitor.plate_side(target)
    return mim_plate(side, side, target)


def mirror_fingers(ratio):
    """Fingers of the reference and of the output of a mirror, two to a unit."""
    order = unit_order(ratio)
    return UNIT_FINGERS * order.count("R"), UNIT_FINGERS * order.count("O")


def mirror_sigma_pct(device, width, length, ratio, current=UNIT_CURRENT, folder=tables.FOLDER):
    """Sigma in % of the signed output ratio error of a mirror, every finger with its own threshold draw."""
    reference, output = mirror_fingers(ratio)
    gm_id = tables.gm_id(device, MIRROR_CORNER, length, current / UNIT_FINGERS / width, folder)
    sigma = mismatch.device_sigma(device, width, length, 1)
    return 100 * gm_id * sigma * math.sqrt(1 / reference + 1 / output)


def mirror_candidates(device, ratio, current=UNIT_CURRENT, folder=tables.FOLDER):
    """(width, length, sigma_pct) of every unit on the width steps at the table lengths."""
    refused = {length for _, length in tables.refused(device, folder)}
    candidates = []
    for length in tables.lengths(device, MIRROR_CORNER, folder):
        if length > UNIT_MAX_LENGTH:
            continue
        for width in UNIT_WIDTHS:
            # a finger of the table's own width fails the kit's parameter check where the table was refused
            if width == tables.WIDTH and length in refused:
                continue
            candidates.append((width, length, mirror_sigma_pct(device, width, length, ratio, current, folder)))
    return candidates


def least_area(candidates, target):
    """The (width, length, sigma_pct) of least gate area meeting the target, the lower sigma between equal areas."""
    candidates = list(candidates)
    meeting = [candidate for candidate in candidates if candidate[2] <= target]
    if not meeting:
        if not candidates:
            raise SizeError(f"no mirror unit to choose from for a target of {target} %")
        width, length, sigma = min(candidates, key=lambda candidate: candidate[2])
        raise SizeError(f"no mirror unit of {len(candidates)} meets {target} %, "
                        f"the best is {width} um by {length} um at {sigma:.2f} %")
    return min(meeting, key=lambda candidate: (round(candidate[0] * candidate[1], 6), candidate[2]))


def mirror_unit(device, ratio, current=UNIT_CURRENT, target=MIRROR_SIGMA_TARGET_PCT, folder=tables.FOLDER):
    """Unit width, length and predicted sigma in % of the least gate area that meets the target."""
    return least_area(mirror_candidates(device, ratio, current, folder), target)


def mirror(primitive, device, ratio, ports, cascode=None):
    """A mirror cell sized by mirror_unit, with its cascodes as given."""
    width, length, _ = mirror_unit(device, ratio)
    cell = {"primitive": primitive, "device": device, "unit_width": width, "length": length}
    if cascode:
        cell["cascode_width"], cell["cascode_length"] = cascode
    cell.update({"ratio": ratio, "dummies": 1, "ports": ports})
    return cell


def cells():
    """Every primitive cell and its sizes."""
    table = {
        "nmos_row": {"primitive": "mos_row", "device": "nfet", "finger_width": 1.0, "length": 0.5, "fingers": 4,
                     "dummies": 1, "ports": PORTS["mos_row_nfet"]},
        "pmos_row": {"primitive": "mos_row", "device": "pfet", "finger_width": 2.0, "length": 0.15, "fingers": 2,
                     "dummies": 1, "ports": PORTS["mos_row_pfet"]},
        "input_pair": input_pair(),
        "small_pair": {"primitive": "differential_pair", "device": "nfet", "finger_width": 1.0, "length": 1.0,
                       "fingers": 2, "arrangement": "interdigitated", "dummies": 1,
                       "ports": PORTS["differential_pair"]},
        "simple_mirror": mirror("simple_mirror", "nfet", 2, PORTS["simple_mirror_nfet"]),
        "simple_mirror_pmos": mirror("simple_mirror", "pfet", 3, PORTS["simple_mirror_pfet"]),
        "cascode_mirror": mirror("cascode_mirror", "nfet", 4, PORTS["cascode_mirror"], cascode=(1.0, 1.0)),
        "cascode_mirror_small": {"primitive": "cascode_mirror", "device": "nfet", "unit_width": 0.5, "length": 2.0,
                                 "cascode_width": 0.5, "cascode_length": 0.5, "ratio": 2, "dummies": 1,
                                 "ports": PORTS["cascode_mirror"]},
        "reset_switches": {"primitive": "switch_array", "device": "pfet", "width": 1.0, "length": 0.5, "count": 2,
                           "shared_source": True, "dummies": 1,
                           "ports": ["G0", "G1", "D0", "D1", "S", "VDD", "VSS"]},
        "nmos_switches": {"primitive": "switch_array", "device": "nfet", "width": 0.42, "length": 0.15, "count": 4,
                          "shared_source": False, "dummies": 1,
                          "ports": ["G0", "G1", "G2", "G3", "D0", "D1", "D2", "D3", "S0", "S1", "S2", "S3", "VSS"]},
        "integration_capacitor": mim_capacitor(INTEGRATION_CAPACITANCE),
        "small_capacitor": mim_capacitor(SMALL_CAPACITANCE),
    }
    table.update(range_cells())
    table.update(logic_cells())
    for name, cell in table.items():
        check_cell(name, cell)

    # predicted random ratio error of every mirror at the unit current
    for cell in table.values():
        if cell["primitive"] in ("simple_mirror", "cascode_mirror"):
            sigma = mirror_sigma_pct(cell["device"], cell["unit_width"], cell["length"], cell["ratio"])
            cell["sigma_pct"] = round(sigma, 2)
    return table


def _ports(primitive, device, count=0, shared=False):
    supplies = ["VDD", "VSS"] if device == "pfet" else ["VSS"]
    if primitive == "switch_array":
        sources = ["S"] if shared else [f"S{k}" for k in range(count)]
        return [f"G{k}" for k in range(count)] + [f"D{k}" for k in range(count)] + sources + supplies
    signals = {"mos_row": ["D", "G", "S"], "differential_pair": ["DP", "DN", "GP", "GN", "S"],
               "simple_mirror": ["IN", "OUT"], "cascode_mirror": ["IN", "OUT", "VCASC"]}
    return signals[primitive] + supplies


def range_cells():
    """Cells at the edges of the parameter ranges, drawn and signed off so that every generator is tried beyond its block sizes."""
    rows = [("nmos_row_minimum", "nfet", 0.42, 0.15, 1, 1), ("nmos_row_wide", "nfet", 5.0, 0.15, 8, 2),
            ("pmos_row_long", "pfet", 0.42, 4.0, 3, 1), ("pmos_row_single", "pfet", 3.3, 0.5, 1, 3)]
    pairs = [("pair_minimum", "nfet", 0.42, 0.15, 1, "interdigitated", 1),
             ("pair_odd", "nfet", 0.42, 0.15, 3, "interdigitated", 1),
             ("pmos_pair", "pfet", 1.5, 0.6, 5, "interdigitated", 2),
             ("centroid_pair_wide", "nfet", 2.0, 0.5, 4, "common_centroid", 1),
             ("pmos_centroid_pair", "pfet", 0.5, 0.15, 2, "common_centroid", 1)]
    mirrors = [("mirror_unity", "nfet", 0.42, 0.15, 1, 1), ("mirror_ratio5", "nfet", 2.5, 1.0, 5, 1),
               ("pmos_mirror_ratio4", "pfet", 0.6, 0.15, 4, 2)]
    cascodes = [("cascode_mirror_unity", "nfet", 0.42, 0.15, 0.42, 4.0, 1),
                ("cascode_mirror_long", "nfet", 3.0, 8.0, 3.0, 0.15, 3),
                ("pmos_cascode_mirror", "pfet", 1.0, 1.0, 1.0, 0.5, 2)]
    switches = [("pmos_switches_shared", "pfet", 0.42, 0.15, 4, True, 1),
                ("nmos_switch_single", "nfet", 3.0, 2.0, 1, False, 2)]
    plates = [("capacitor_minimum", 1.0, 1.0), ("capacitor_largest", 30.0, 30.0), ("capacitor_narrow", 1.5, 30.0)]
    table = {}
    for name, device, width, length, fingers, dummies in rows:
        table[name] = {"primitive": "mos_row", "device": device, "finger_width": width, "length": length,
                       "fingers": fingers, "dummies": dummies, "ports": _ports("mos_row", device)}
    for name, device, width, length, fingers, arrangement, dummies in pairs:
        table[name] = {"primitive": "differential_pair", "device": device, "finger_width": width, "length": length,
                       "fingers": fingers, "arrangement": arrangement, "dummies": dummies,
                       "ports": _ports("differential_pair", device)}
    for name, device, width, length, ratio, dummies in mirrors:
        table[name] = {"primitive": "simple_mirror", "device": device, "unit_width": width, "length": length,
                       "ratio": ratio, "dummies": dummies, "ports": _ports("simple_mirror", device)}
    for name, device, width, length, cascode_width, cascode_length, ratio in cascodes:
        table[name] = {"primitive": "cascode_mirror", "device": device, "unit_width": width, "length": length,
                       "cascode_width": cascode_width, "cascode_length": cascode_length, "ratio": ratio,
                       "dummies": 1, "ports": _ports("cascode_mirror", device)}
    for name, device, width, length, count, shared, dummies in switches:
        table[name] = {"primitive": "switch_array", "device": device, "width": width, "length": length,
                       "count": count, "shared_source": shared, "dummies": dummies,
                       "ports": _ports("switch_array", device, count, shared)}
    for name, width, length in plates:
        table[name] = mim_plate(width, length)
    return table


def logic_cells():
    """Each logic cell at its least sizes and at one long or wide size."""
    sizes = [("inverter_minimum", "inverter", 0.42, 0.42, 0.15), ("inverter_long", "inverter", 0.42, 0.42, 4.0),
             ("nand2_minimum", "nand2", 0.42, 0.42, 0.15), ("nand2_wide", "nand2", 2.0, 3.0, 0.5),
             ("nor2_minimum", "nor2", 0.42, 0.42, 0.15), ("nor2_long", "nor2", 0.42, 0.84, 2.0)]
    return {name: {"primitive": kind, "nfet_width": nfet_width, "pfet_width": pfet_width, "length": length,
                   "ports": logic.ports(kind)}
            for name, kind, nfet_width, pfet_width, length in sizes}


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    if isinstance(value, float):
        return repr(value)
    return str(value)


def render(table, command=COMMAND):
    """TOML text of the cell table."""
    lines = [f"# generated by {command}, do not edit"]
    for name, cell in table.items():
        lines += ["", f"[cell.{name}]"]
        lines += [f"{key} = {_value(value)}" for key, value in cell.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", type=Path, default=BUILT)
    output = parser.parse_args(argv).output
    output.parent.mkdir(parents=True, exist_ok=True)
    table = cells()
    output.write_text(render(table))
    for name, cell in table.items():
        if "sigma_pct" in cell:
            print(f"{name}: {cell['unit_width']} um by {cell['length']} um units, ratio {cell['ratio']}, "
                  f"sigma {cell['sigma_pct']} %")
        if cell["primitive"] == "mim_capacitor":
            print(f"{name}: {cell['width']} um by {cell['length']} um, {cell['capacitance_tt_ff']} fF at tt, "
                  f"{cell['capacitance_low_ff']} fF low, {cell['capacitance_high_ff']} fF high")
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
