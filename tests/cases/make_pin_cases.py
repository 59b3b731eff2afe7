"""Write the pin landing check cases pins_*.gds into a folder."""

import sys
from pathlib import Path

import klayout.db as kdb

# layer numbers written out, so that a wrong layer map in the library shows up as failing cases
LAYERS = {"met1": (68, 20), "met1_pin": (68, 16), "met1_label": (68, 5),
          "met2": (69, 20), "met2_pin": (69, 16), "met2_label": (69, 5),
          "met3": (70, 20), "met3_pin": (70, 16), "met3_label": (70, 5),
          "met4": (71, 20), "met4_pin": (71, 16), "met4_label": (71, 5)}


def pin(cell, layers, net, metal, box):
    """A drawn shape, a pin shape and a label at its centre."""
    for purpose in ("", "_pin"):
        cell.shapes(layers[metal + purpose]).insert(box)
    cell.shapes(layers[metal + "_label"]).insert(kdb.Text(net, kdb.Trans(box.center().x, box.center().y)))


def write(folder, name, pins, extra=()):
    """One cell of met2 bus pins (net, x, y in nm, 400 nm by 300 nm), met1 pins and bare shapes."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    layers = {key: layout.layer(*value) for key, value in LAYERS.items()}
    for net, metal, box in pins:
        pin(cell, layers, net, metal, box)
    for layer, box in extra:
        cell.shapes(layers[layer]).insert(box)
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def bus(net, x, y, width=300):
    return (net, "met2", kdb.Box(x - 200, y - width // 2, x + 200, y + width // 2))


def main(folder):
    cases = {
        # neighbouring tracks 500 nm apart, pins 800 nm and 795 nm apart in x
        "pins_staggered": [bus("A", 0, 0), bus("B", 800, 500), bus("C", 0, 1000)],
        "pins_close": [bus("A", 0, 0), bus("B", 795, 500)],
        "pins_stacked": [bus("A", 0, 0), bus("B", 0, 500)],
        "pins_same_net": [bus("A", 0, 0), bus("A", 0, 500)],
        "pins_narrow": [bus("A", 0, 0, width=270)],
        "pins_ring": [("VSS", "met1", kdb.Box(-2000, -205, 2000, 205))],
    }
    written = [write(folder, name, pins) for name, pins in cases.items()]
    # the met2 pad of a met1 pin reaches 185 nm above its centre, the met3 pad 250 nm
    written.append(write(folder, "pins_ring_near_met2", cases["pins_ring"], [("met2", kdb.Box(-1000, 324, 1000, 624))]))
    written.append(write(folder, "pins_ring_clear_met2", cases["pins_ring"], [("met2", kdb.Box(-1000, 325, 1000, 625))]))
    written.append(write(folder, "pins_met3_near", [bus("A", 0, 0)], [("met3", kdb.Box(549, -250, 1000, 250))]))
    written.append(write(folder, "pins_met3_clear", [bus("A", 0, 0)], [("met3", kdb.Box(550, -250, 1000, 250))]))
    written.append(write(folder, "pins_unlabelled_shape", [], [("met2", kdb.Box(0, 0, 400, 300))]))

    # pins on met3 and met4 at the 300 nm wire width and 5 nm under it, beside a met2 bus of another net
    for metal in ("met3", "met4"):
        for name, width in ((f"pins_{metal}_wide", 300), (f"pins_{metal}_narrow", 295)):
            written.append(write(folder, name, [("TOP", metal, kdb.Box(2000, 0, 2000 + width, 400)), bus("A", 0, 0)]))
    written.append(write(folder, "pins_met3_beside_pad", [("TOP", "met3", kdb.Box(549, -250, 1000, 250)), bus("A", 0, 0)]))
    written.append(write(folder, "pins_met3_clear_of_pad", [("TOP", "met3", kdb.Box(550, -250, 1000, 250)), bus("A", 0, 0)]))
    layout = kdb.Layout()
    cell = layout.create_cell("pins_label_only")
    cell.shapes(layout.layer(69, 5)).insert(kdb.Text("A", kdb.Trans(0, 0)))
    layout.write(str(Path(folder) / "pins_label_only.gds"))
    return written


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ".")
