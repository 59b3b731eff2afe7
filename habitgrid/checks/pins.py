"""Pin landing check: a block can land a via2 and a met3 pad on every met1 and met2 pin, and a wire on every other pin."""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from habitgrid.tech import rules
from habitgrid.tech.layers import gds_number

PIN_METALS = ("met1", "met2", "met3", "met4")

# a pin on a block's own routing layers is a landing as it is, at least as wide as the layer's wire
WIDTHS = {"met3": rules.MET3_WIDTH, "met4": rules.MET4_WIDTH}
SPACES = {"met2": rules.MET2_SPACE, "met3": rules.MET3_SPACE, "met4": rules.MET4_SPACE}


def _square(centre, size):
    half = size // 2
    return kdb.Box(centre.x - half, centre.y - half, centre.x + half, centre.y + half)


def pins(layout, cell):
    """(net, metal, landing point, pin shape) of every labelled pin shape of the cell."""
    found = []
    for metal in PIN_METALS:
        shapes = kdb.Region(cell.begin_shapes_rec(layout.layer(*gds_number(metal, "pin")))).merged()
        for text in cell.shapes(layout.layer(*gds_number(metal, "label"))).each():
            if not text.is_text():
                continue
            point = kdb.Point(text.text.x, text.text.y)
            under = shapes.interacting(kdb.Region(_square(point, 2)))
            if under.is_empty():
                raise ValueError(f"label {text.text.string} on {metal} has no pin shape under it")
            found.append((text.text.string, metal, point, under))
    return found


def stack(metal, point, pin=None):
    """Cuts and pads of a landing at a point of a pin: a via2 and a met3 pad on met1 or met2, the pin itself above."""
    if metal in WIDTHS:
        return {metal: pin.bbox()}
    shapes = {"via2": _square(point, rules.VIA2), "met3": _square(point, rules.LANDING)}
    if metal == "met1":
        shapes["via"] = _square(point, rules.VIA)
        shapes["met2"] = _square(point, rules.VIA2 + 2 * rules.VIA2_MET2_END)
    return shapes


def _enclosed(cut, region, amount_x, amount_y):
    return (kdb.Region(cut.enlarged(amount_x, amount_y)) - region).is_empty()


def _distance(one, two):
    dx = max(two.left - one.right, one.left - two.right, 0)
    dy = max(two.bottom - one.top, one.bottom - two.top, 0)
    return (dx * dx + dy * dy) ** 0.5


def faults(gds_path, cell_name):
    """Faults of landing a stack on every pin of CELL, empty when it passes."""
    layout = kdb.Layout()
    try:
        layout.read(str(gds_path))
    except Exception as error:
        return [f"GDS {gds_path}: cannot read: {error}"]
    cell = layout.cell(cell_name)
    if cell is None:
        return [f"GDS {gds_path}: no cell named {cell_name}"]
    try:
        found_pins = pins(layout, cell)
    except ValueError as error:
        return [f"cell {cell_name}: {error}"]
    if not found_pins:
        return [f"cell {cell_name}: no pin found"]
    landings = [(net, metal, stack(metal, point, pin)) for net, metal, point, pin in found_pins]

    drawn = {name: kdb.Region(cell.begin_shapes_rec(layout.layer(*gds_number(name)))).merged()
             for name in ("met1", "met2", "met3")}
    found = []
    for (net, metal, shapes), (_, _, point, pin) in zip(landings, found_pins):
        where = f"{net} at ({point.x / 1000:.3f}, {point.y / 1000:.3f})"

        # a pin on met3 or met4 takes a wire of the layer's width
        if metal in WIDTHS:
            width = WIDTHS[metal]
            if not pin.width_check(width).is_empty():
                found.append(f"{where}: {metal} pin narrower than the {metal} width of {width / 1000:.3f} um")
            continue

        # enclosures of the cuts
        met2 = drawn["met2"] + kdb.Region(shapes["met2"]) if "met2" in shapes else drawn["met2"]
        ends = rules.VIA2_MET2_END
        side = rules.VIA2_MET2_ENCLOSURE
        if not (_enclosed(shapes["via2"], met2, ends, side) or _enclosed(shapes["via2"], met2, side, ends)):
            found.append(f"{where}: via2 not enclosed by met2 ({side} nm all round, {ends} nm at two opposite ends)")
        if not _enclosed(shapes["via2"], kdb.Region(shapes["met3"]), rules.VIA2_MET3_ENCLOSURE, rules.VIA2_MET3_ENCLOSURE):
            found.append(f"{where}: via2 not enclosed by the met3 pad by {rules.VIA2_MET3_ENCLOSURE} nm")
        if "via" in shapes:
            amount = rules.VIA1_MET_ENCLOSURE
            if not _enclosed(shapes["via"], drawn["met1"], amount, amount):
                found.append(f"{where}: via1 not enclosed by met1 by {amount} nm")
            if not _enclosed(shapes["via"], kdb.Region(shapes["met2"]), amount, amount):
                found.append(f"{where}: via1 not enclosed by the met2 pad by {amount} nm")

            # a met2 pad of its own must stand clear of the cell's met2
            pad = kdb.Region(shapes["met2"])
            near = drawn["met2"].interacting(pad.sized(rules.MET2_SPACE - 1))
            if not near.is_empty():
                found.append(f"{where}: met2 pad within {rules.MET2_SPACE} nm of the cell's met2")

        # met3 pad size and the cell's own met3
        pad = shapes["met3"]
        if min(pad.width(), pad.height()) < rules.MET3_WIDTH or pad.area() < rules.MET3_MIN_AREA:
            found.append(f"{where}: met3 pad under the width or area rule")
        if not drawn["met3"].interacting(kdb.Region(pad).sized(rules.MET3_SPACE - 1)).is_empty():
            found.append(f"{where}: met3 pad within {rules.MET3_SPACE} nm of the cell's met3")

    # landings of different nets
    for index, (net, _, shapes) in enumerate(landings):
        for other, _, others in landings[index + 1:]:
            if other == net:
                continue
            for layer, space in SPACES.items():
                if layer in shapes and layer in others:
                    gap = _distance(shapes[layer], others[layer])
                    if gap < space:
                        found.append(f"{layer} pads of {net} and {other} are {gap / 1000:.3f} um apart, under {space / 1000:.3f} um")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", required=True)
    args = parser.parse_args(argv)
    found = faults(args.gds, args.cell)
    for fault in found:
        print(f"FAIL {args.cell}: {fault}")
    print(f"pins {args.cell}: {'FAIL' if found else 'PASS'}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
