"""The MIM capacitor sky130_fd_pr__cap_mim_m3_1: a capm plate on a met3 bottom plate, its top plate joined to met4."""

from habitgrid.tech import rules
from habitgrid.tech.draw import Shapes, design
from habitgrid.tech.mos import ParameterError, check_width

MODEL = "sky130_fd_pr__cap_mim_m3_1"
PORTS = ["TOP", "BOTTOM"]


def check_side(name, value_um):
    """A plate side in um: on the 5 nm grid, from the capm width to the largest side."""
    return check_width(name, value_um, rules.CAPM_WIDTH / 1000, rules.MIM_MAX_SIDE / 1000)


def check_plate(width, length):
    """Width and length of a plate in nm, each side in range and neither over the aspect ratio limit."""
    sides = {"width": check_side("width", width), "length": check_side("length", length)}
    for name, other in (("width", "length"), ("length", "width")):
        limit = rules.CAPM_MAX_ASPECT * sides[other]
        if sides[name] > limit:
            raise ParameterError(f"{name} = {sides[name] / 1000:g} um is over the limit of {rules.CAPM_MAX_ASPECT} "
                                 f"times the {other}, {limit / 1000:g} um")
    return sides["width"], sides["length"]


def mim_capacitor(name, width, length):
    """A capm plate of width by length um, with a via3 array under a met4 top plate.

    The bottom plate leaves on a met3 tab to the left and the top plate on a met4 tab upwards,
    so that a block reaches each on its own layer without running over the other plate.
    """
    x, y = check_plate(width, length)
    shapes = Shapes()

    # plates
    shapes.rect("capm", 0, 0, x, y)
    margin = rules.MET3_CAPM_ENCLOSURE
    shapes.rect("met3", -margin, -margin, x + margin, y + margin, "BOTTOM")
    inset = rules.CAPM_VIA3_ENCLOSURE - rules.MET4_VIA3_ENCLOSURE
    shapes.rect("met4", inset, inset, x - inset, y - inset, "TOP")

    # via3 array
    keep = rules.CAPM_VIA3_ENCLOSURE
    shapes.cuts("via3", rules.VIA3, keep, keep, x - keep, y - keep, rules.VIA3_SPACE)

    # tabs and pins
    half = rules.LANDING // 2
    reach = margin + rules.PIN_REACH
    middle_x, middle_y = x // 2 // rules.GRID * rules.GRID, y // 2 // rules.GRID * rules.GRID
    shapes.rect("met3", -reach, middle_y - half, -margin, middle_y + half, "BOTTOM")
    shapes.pin("BOTTOM", "met3", -reach, middle_y - half, -reach + rules.PIN_LENGTH, middle_y + half)
    shapes.rect("met4", middle_x - half, y - inset, middle_x + half, y + reach, "TOP")
    shapes.pin("TOP", "met4", middle_x - half, y + reach - rules.PIN_LENGTH, middle_x + half, y + reach)
    return design(name, shapes)
