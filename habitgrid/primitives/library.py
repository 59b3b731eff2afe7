"""The primitives, each a function of its parameters."""

from habitgrid.tech import rules
from habitgrid.tech.mos import DEVICES, ParameterError, check_count, check_length, check_width
from habitgrid.primitives.cell import Island, Plan, dummy_island, make
from habitgrid.primitives.logic import inverter, nand2, nor2
from habitgrid.primitives.mim import mim_capacitor

# shortest device whose dummy gate bar may sit on the same side as its neighbour's, by the npc spacing
ABUT_MIN_LENGTH = rules.NPC_SPACE + rules.LICON + 2 * rules.NPC_ENCLOSURE - rules.CONTACT_GAP


def _body(device):
    if device not in DEVICES:
        raise ParameterError(f"device = {device!r} is neither nfet nor pfet")
    return "VDD" if device == "pfet" else "VSS"


def _supplies(device):
    return ["VDD", "VSS"] if device == "pfet" else ["VSS"]


def _dummies(device, width, length, dummies, body):
    check_count("dummies", dummies)
    return dummy_island(device, width, length, dummies, body)


def _columns(fingers, source, drains):
    """Column nets for a finger sequence in which neighbouring fingers share a source or a drain."""
    for first in (source, drains[fingers[0]]):
        columns = [first]
        for unit in fingers:
            pair = {source, drains[unit]}
            if columns[-1] not in pair:
                break
            columns.append(drains[unit] if columns[-1] == source else source)
        else:
            return columns
    raise ParameterError(f"finger order {''.join(fingers)} cannot share its source and drain columns")


def _end_sides(gates, columns, source, length, swap_pads=False):
    """Gate bar sides of the dummies at the left and right ends when they can share the diffusion, else None.

    A bar's li1 runs to its pad, so a dummy bar takes the side that no such strip crosses at its end.
    """
    if columns[0] != source or columns[-1] != source:
        return None
    sides = {side for _, side in gates}
    left_pad, right_pad = ("top", "bottom") if swap_pads else ("bottom", "top")
    left = right_pad if left_pad in sides else left_pad
    right = left_pad if right_pad in sides else right_pad
    for side, neighbour in ((left, gates[0]), (right, gates[-1])):
        if neighbour[1] == side and length < ABUT_MIN_LENGTH:
            return None
    return left, right


def _with_dummies(device, width, length, gates, columns, source, dummies, body, swap_pads=False):
    """An island and its dummies: on the same diffusion where both end columns are sources, else on islands of their own."""
    check_count("dummies", dummies)
    ends = _end_sides(gates, columns, source, length, swap_pads)
    if ends is None:
        dummy = dummy_island(device, width, length, dummies, body)
        return [dummy, Island(device, width, length, gates, columns, swap_pads=swap_pads), dummy]
    left, right = ends
    gates = [(body, left)] * dummies + gates + [(body, right)] * dummies
    columns = [body] * dummies + columns + [body] * dummies
    ties = tuple(range(dummies)) + tuple(range(len(gates) - dummies, len(gates)))
    return [Island(device, width, length, gates, columns, ties, swap_pads)]


def _row_fingers(fingers):
    return [("G", "top")] * fingers, ["S" if k % 2 == 0 else "D" for k in range(fingers + 1)]


def mos_row(name, device, finger_width, length, fingers, dummies):
    """One device of several fingers, source and drain alternating, with dummies at both ends."""
    body = _body(device)
    width, length = check_width("finger_width", finger_width), check_length("length", length)
    check_count("fingers", fingers)
    gates, columns = _row_fingers(fingers)
    row = _with_dummies(device, width, length, gates, columns, "S", dummies, body)
    ports = ["D", "G", "S", *_supplies(device)]
    return make(Plan(name, device, [row], ports, tracks=["G", "D", "S"], body_to_ring=True))


def _interdigitated(fingers):
    if fingers % 2:
        return "P" + "NNPP" * (fingers // 2) + "N"
    return "PPNN" * (fingers // 2)


def pair_order(fingers, arrangement):
    """Finger sequence of the two halves, P and N, one string per row."""
    check_count("fingers", fingers)
    if arrangement == "common_centroid":
        if fingers % 2:
            raise ParameterError(f"fingers = {fingers} is odd, and a common-centroid pair needs an even count per half")
        lower = _interdigitated(fingers // 2)
        return [lower, lower.translate(str.maketrans("PN", "NP"))]
    if arrangement == "interdigitated":
        return [_interdigitated(fingers)]
    raise ParameterError(f"arrangement = {arrangement!r} is neither interdigitated nor common_centroid")


def _pair_fingers(order, index):
    """Gates and columns of one pair row; the upper row takes the gates from the other sides, so each half has one bar toward the band."""
    near, far = ("top", "bottom") if index == 0 else ("bottom", "top")
    gates = [("GP", near) if unit == "P" else ("GN", far) for unit in order]
    return gates, _columns(order, "S", {"P": "DP", "N": "DN"})


def differential_pair(name, device, finger_width, length, fingers, arrangement, dummies):
    """Two matched halves on one diffusion with a common source, gated from bars on opposite sides."""
    body = _body(device)
    width, length = check_width("finger_width", finger_width), check_length("length", length)
    rows = []
    for index, order in enumerate(pair_order(fingers, arrangement)):
        gates, columns = _pair_fingers(order, index)
        # the upper row has its pads at the other ends, so the ring-side riser of each half runs beside a ring end
        rows.append(_with_dummies(device, width, length, gates, columns, "S", dummies, body, swap_pads=index == 1))
    ports = ["DP", "DN", "GP", "GN", "S", *_supplies(device)]
    return make(Plan(name, device, rows, ports, tracks=["GP", "DP", "S", "DN", "GN"], body_to_ring=True, equal_buses=True))


def _ratio(ratio):
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise ParameterError(f"ratio = {ratio!r} is not a whole number of units of at least 1")
    return ratio


def unit_order(ratio):
    """Reference in the middle of the output units; an odd ratio takes two reference units and twice the output units."""
    if ratio % 2:
        return "O" * ratio + "RR" + "O" * ratio
    return "O" * (ratio // 2) + "R" + "O" * (ratio // 2)


def _unit_fingers(order):
    """Each unit is two fingers sharing its drain."""
    return [unit for unit in order for _ in range(2)]


def _mirror_row(device, width, length, fingers, drains, dummies, body):
    """One island of mirror fingers with the dummies on the same diffusion, gated from the bottom bar.

    The end columns of a mirror row are sources on the body rail, so the dummies can share the diffusion,
    and every mirror finger then sees the same diffusion length on both sides.
    """
    check_count("dummies", dummies)
    columns = [body] * dummies + _columns(fingers, body, drains) + [body] * dummies
    gates = [(body, "bottom")] * dummies + [("IN", "top")] * len(fingers) + [(body, "bottom")] * dummies
    return Island(device, width, length, gates, columns)


def simple_mirror(name, device, unit_width, length, ratio, dummies):
    """Diode-connected reference unit and ratio output units, interdigitated, sources on the supply."""
    body = _body(device)
    width, length = check_width("unit_width", unit_width), check_length("length", length)
    fingers = _unit_fingers(unit_order(_ratio(ratio)))
    row = _mirror_row(device, width, length, fingers, {"R": "IN", "O": "OUT"}, dummies, body)
    ports = ["IN", "OUT", *_supplies(device)]
    return make(Plan(name, device, [[row]], ports, tracks=["IN", "OUT"]))


def cascode_mirror(name, device, unit_width, length, cascode_width, cascode_length, ratio, dummies):
    """Low-voltage cascode mirror: a mirror row, and above the bus band a cascode row biased from VCASC."""
    body = _body(device)
    width, length = check_width("unit_width", unit_width), check_length("length", length)
    cascode_w, cascode_l = check_width("cascode_width", cascode_width), check_length("cascode_length", cascode_length)
    order = unit_order(_ratio(ratio))
    mirror = _mirror_row(device, width, length, _unit_fingers(order), {"R": "XR", "O": "XO"}, dummies, body)
    left, right = order.split("R", 1)[0], order.rsplit("R", 1)[1]
    reference = "R" * order.count("R")
    cascodes = []
    for units, source, drain in ((left, "XO", "OUT"), (reference, "XR", "IN"), (right, "XO", "OUT")):
        if units:
            fingers = 2 * len(units)
            cascodes.append(Island(device, cascode_w, cascode_l, [("VCASC", "top")] * fingers, _columns(["U"] * fingers, source, {"U": drain})))
    rows = [[mirror],
            [_dummies(device, cascode_w, cascode_l, dummies, body), *cascodes, _dummies(device, cascode_w, cascode_l, dummies, body)]]
    ports = ["IN", "OUT", "VCASC", *_supplies(device)]
    return make(Plan(name, device, rows, ports, tracks=[body, "IN", "XR", "XO", "OUT", "VCASC"]))


def switch_array(name, device, width, length, count, shared_source, dummies):
    """Switches with their own gates; pairs share a source where shared_source is set."""
    body = _body(device)
    w, l = check_width("width", width), check_length("length", length)
    check_count("count", count)
    islands = []
    if shared_source:
        if count % 2:
            raise ParameterError(f"count = {count} is odd, and switches sharing a source come in pairs")
        for k in range(0, count, 2):
            islands.append(Island(device, w, l, [(f"G{k}", "top"), (f"G{k + 1}", "bottom")], [f"D{k}", "S", f"D{k + 1}"]))
        sources = ["S"]
    else:
        for k in range(count):
            islands.append(Island(device, w, l, [(f"G{k}", "top")], [f"S{k}", f"D{k}"]))
        sources = [f"S{k}" for k in range(count)]
    dummy = _dummies(device, w, l, dummies, body)
    gates, drains = [f"G{k}" for k in range(count)], [f"D{k}" for k in range(count)]
    ports = gates + drains + sources + _supplies(device)
    tracks = gates + drains + sources
    if shared_source:
        # the even switches' buses below the shared source and the odd ones' mirrored above it, each drain
        # beside its own gate only, so two switches of a pair see the same neighbours
        tracks = drains[0::2] + gates[0::2] + sources + gates[1::2][::-1] + drains[1::2][::-1]
    return make(Plan(name, device, [[dummy, *islands, dummy]], ports, tracks=tracks, body_to_ring=True))


def abutted_dummies(cell):
    """Rows of a sized cell whose dummies share the active diffusion, for the schematic writer."""
    length = check_length("length", cell["length"])
    if cell["primitive"] == "mos_row":
        rows = [_row_fingers(cell["fingers"])]
    elif cell["primitive"] == "differential_pair":
        rows = [_pair_fingers(order, index) for index, order in enumerate(pair_order(cell["fingers"], cell["arrangement"]))]
    else:
        return 0
    return sum(_end_sides(gates, columns, "S", length, index == 1) is not None for index, (gates, columns) in enumerate(rows))


KINDS = {"mos_row": mos_row, "differential_pair": differential_pair, "simple_mirror": simple_mirror,
         "cascode_mirror": cascode_mirror, "switch_array": switch_array, "mim_capacitor": mim_capacitor,
         "inverter": inverter, "nand2": nand2, "nor2": nor2}
