"""MOS templates for nfet_01v8 and pfet_01v8."""

import numpy as np
from laygo2.object.physical import VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from habitgrid.tech import rules
from habitgrid.tech.draw import Shapes

DEVICES = {"nfet": {"implant": "nsdm", "model": "sky130_fd_pr__nfet_01v8"},
           "pfet": {"implant": "psdm", "model": "sky130_fd_pr__pfet_01v8"}}


class ParameterError(ValueError):
    """A primitive parameter outside the technology's limits."""


def check_width(name, value_um, minimum_um=rules.MIN_WIDTH / 1000, maximum_um=rules.MAX_WIDTH / 1000):
    """Width in um: a whole number of 5 nm steps between the minimum and the maximum."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise ParameterError(f"{name} = {value_um!r} is not a number of um")
    nm = value_um * 1000
    if abs(nm - round(nm / rules.GRID) * rules.GRID) > 1e-6:
        raise ParameterError(f"{name} = {value_um} um is off the {rules.GRID} nm grid")
    if nm < minimum_um * 1000 - 1e-6:
        raise ParameterError(f"{name} = {value_um} um is under the limit of {minimum_um} um")
    if nm > maximum_um * 1000 + 1e-6:
        raise ParameterError(f"{name} = {value_um} um is over the limit of {maximum_um:g} um")
    return int(round(nm))


def check_length(name, value_um):
    """Length in um: on the 5 nm grid, from 0.15 um to 20 um, where the kit's model bins end."""
    return check_width(name, value_um, rules.MIN_LENGTH / 1000, rules.MAX_LENGTH / 1000)


def check_count(name, value, minimum=1):
    if not isinstance(value, int) or isinstance(value, bool) or value < minimum:
        raise ParameterError(f"{name} = {value!r} is not a whole number of at least {minimum}")
    return value


def pitch(length):
    """Finger pitch of a device of this length."""
    return length + rules.CONTACT_GAP


def diff_length(length, fingers):
    return 2 * rules.DIFF_END + fingers * length + (fingers - 1) * rules.CONTACT_GAP


def column_centres(length, fingers):
    """x of the source and drain contact columns."""
    first = rules.DIFF_END // 2
    inner = [rules.DIFF_END + k * pitch(length) - rules.CONTACT_GAP // 2 for k in range(1, fingers)]
    last = diff_length(length, fingers) - rules.DIFF_END // 2
    return [first, *inner, last]


def finger_left(length, k):
    return rules.DIFF_END + k * pitch(length)


def _bar_y(width, side):
    """Bottom and top of the gate bar on one side of the diffusion."""
    if side == "top":
        return width + rules.BAR_OFFSET, width + rules.BAR_OFFSET + rules.BAR_HEIGHT
    return -rules.BAR_OFFSET - rules.BAR_HEIGHT, -rules.BAR_OFFSET


def _column(shapes, x, width, net, reach=None):
    """Contacts, li1 and a met1 stub on one source or drain column."""
    half = rules.LICON // 2
    shapes.cuts("licon1", rules.LICON, x - half, rules.LICON_DIFF_ENCLOSURE, x + half, width - rules.LICON_DIFF_ENCLOSURE, rules.LICON_SPACE)
    count = max(1, (width - 2 * rules.LICON_DIFF_ENCLOSURE + rules.LICON_SPACE) // (rules.LICON + rules.LICON_SPACE))
    span = count * rules.LICON + (count - 1) * rules.LICON_SPACE
    li_bottom = (width - span) // 2 - rules.LI_END
    li_top = (width + span) // 2 + rules.LI_END
    if reach is not None:
        li_bottom, li_top = min(li_bottom, reach[0]), max(li_top, reach[1])
    shapes.rect("li1", x - half, li_bottom, x + half, li_top, net)
    mcon_top = (width + span) // 2 + rules.LI_END
    mcon_bottom = (width - span) // 2 - rules.LI_END
    shapes.cuts("mcon", rules.MCON, x - half, mcon_bottom, x + half, mcon_top, rules.MCON_PITCH - rules.MCON)
    count = max(1, (mcon_top - mcon_bottom + rules.MCON_PITCH - rules.MCON) // rules.MCON_PITCH)
    mcon_span = count * rules.MCON_PITCH - (rules.MCON_PITCH - rules.MCON)
    centre = (mcon_top + mcon_bottom) // 2
    stub_bottom = min(mcon_bottom, centre - mcon_span // 2 - 60)
    stub_top = max(mcon_top, centre + mcon_span // 2 + 60)
    return shapes.rect("met1", x - rules.STUB_WIDTH // 2, stub_bottom, x + rules.STUB_WIDTH // 2, stub_top, net)


def _bar(shapes, width, length, fingers, side, net, pad_at=None, span=None, pad_right=None):
    """Poly bar, contacts, npc and li1 strip joining the fingers of one gate net on one side."""
    bottom, top = _bar_y(width, side)
    centres = [finger_left(length, k) + length // 2 for k in fingers]
    half = rules.LICON // 2
    enclosure = rules.POLY_LICON_END
    shapes.rect("poly", min(centres) - half - enclosure, bottom, max(centres) + half + enclosure, top, net)
    licon_bottom = bottom + rules.POLY_LICON_ENCLOSURE
    for x in centres:
        shapes.rect("licon1", x - half, licon_bottom, x + half, licon_bottom + rules.LICON)
    shapes.rect("npc", min(centres) - half - rules.NPC_ENCLOSURE, licon_bottom - rules.NPC_ENCLOSURE,
                max(centres) + half + rules.NPC_ENCLOSURE, licon_bottom + rules.LICON + rules.NPC_ENCLOSURE)
    left, right = min(centres) - half - rules.LI_END, max(centres) + half + rules.LI_END
    if span is not None:
        left, right = min(left, span[0]), max(right, span[1])
    pad = None
    if pad_at is not None:
        if pad_right if pad_right is not None else side == "top":
            pad_x = pad_at + rules.PAD_OFFSET
            right = pad_x + half
        else:
            pad_x = -rules.PAD_OFFSET
            left = pad_x - half
        shapes.rect("mcon", pad_x - half, licon_bottom, pad_x + half, licon_bottom + rules.MCON)
        centre_y = licon_bottom + rules.LICON // 2
        pad = shapes.rect("met1", pad_x - rules.PAD_WIDTH // 2, centre_y - rules.PAD_HEIGHT // 2,
                          pad_x + rules.PAD_WIDTH // 2, centre_y + rules.PAD_HEIGHT // 2, net)
    shapes.rect("li1", left, licon_bottom - rules.LI_END, right, licon_bottom + rules.LICON + rules.LI_END, net)
    return (licon_bottom, licon_bottom + rules.LICON), pad


def _tie_runs(ties):
    """Runs of neighbouring tied fingers."""
    runs = []
    for k in sorted(ties):
        if runs and runs[-1][-1] == k - 1:
            runs[-1].append(k)
        else:
            runs.append([k])
    return runs


def island(device, width, length, gates, columns, ties=(), swap_pads=False):
    """One diffusion island: fingers with their gate nets and sides, and source and drain columns.

    width and length in nm; gates is a list of (net, side) per finger; columns a list of nets, one more than gates.
    The fingers listed in ties are dummies whose gate bar joins their own columns of the same net on li1, with no pad.
    A bar's pad lies beyond the right end for the top bar and the left end for the bottom bar, or the other way with swap_pads.
    Returns the shapes and the met1 connection points as (net, rect).
    """
    if device not in DEVICES:
        raise ParameterError(f"device = {device!r} is neither nfet nor pfet")
    fingers = len(gates)
    if len(columns) != fingers + 1:
        raise ValueError(f"{fingers} fingers need {fingers + 1} columns, not {len(columns)}")
    # diffusion and implant
    shapes = Shapes()
    total = diff_length(length, fingers)
    shapes.rect("diff", 0, 0, total, width)
    e = rules.IMPLANT_ENCLOSURE
    shapes.rect(DEVICES[device]["implant"], -e, -e, total + e, width + e)

    points = []
    bars = {}
    for k, (net, side) in enumerate(gates):
        if k not in ties:
            bars.setdefault((side, net), []).append(k)
    if len({side for side, _ in bars}) != len(bars):
        raise ValueError("one gate net per side of an island")

    # gate fingers
    for k, (net, side) in enumerate(gates):
        x = finger_left(length, k)
        bottom, top = -rules.POLY_ENDCAP, width + rules.POLY_ENDCAP
        if side == "top":
            top = _bar_y(width, "top")[1]
        else:
            bottom = _bar_y(width, "bottom")[0]
        shapes.rect("poly", x, bottom, x + length, top, net)

    # gate bars
    centres = column_centres(length, fingers)
    for (side, net), fingers_of_net in bars.items():
        _, pad = _bar(shapes, width, length, fingers_of_net, side, net, total, pad_right=(side == "top") != swap_pads)
        points.append((net, pad))

    # tied dummy bars and the columns they reach
    reaches = {}
    for run in _tie_runs(ties):
        net, side = gates[run[0]]
        if any(gates[k] != (net, side) for k in run):
            raise ValueError("the tied fingers of a run share one gate net and side")
        own = [c for c in range(run[0], run[-1] + 2) if columns[c] == net]
        if not own:
            raise ValueError(f"tied fingers {run} have no column on {net}")
        span = (min(centres[c] for c in own) - rules.LICON // 2, max(centres[c] for c in own) + rules.LICON // 2)
        strip, _ = _bar(shapes, width, length, run, side, net, None, span)
        for c in own:
            reaches[c] = strip

    # source and drain columns
    for c, (x, net) in enumerate(zip(centres, columns)):
        stub = _column(shapes, x, width, net, reaches.get(c))
        points.append((net, stub))
    return shapes, points


def _bbox(params):
    width, length, fingers = params["width"], params["length"], len(params["gates"])
    return np.array([[-rules.BAR_OFFSET - rules.BAR_HEIGHT, 0], [diff_length(length, fingers), width + rules.BAR_OFFSET + rules.BAR_HEIGHT]])


def _pins(params):
    shapes, _ = island(params["device"], params["width"], params["length"], params["gates"], params["columns"], params.get("ties", ()), params.get("swap_pads", False))
    return {net: pins[0] for net, pins in shapes.pins.items()}


def _generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
    shapes, points = island(params["device"], params["width"], params["length"], params["gates"], params["columns"], params.get("ties", ()), params.get("swap_pads", False))
    size = _bbox(params)[1] - _bbox(params)[0]
    instance = VirtualInstance(name=name, libname="habitgrid", cellname=f"{params['device']}_island", xy=np.array([0, 0]),
                               native_elements=dict(shapes.elements), shape=shape, pitch=pitch, unit_size=size,
                               pins={}, transform=transform, params=dict(params, points=points))
    return instance


TEMPLATES = {device: UserDefinedTemplate(_bbox, _pins, _generate, name=device) for device in DEVICES}
