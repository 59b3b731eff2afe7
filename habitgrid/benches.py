"""The integrating sampler's pattern and ripple benches, which share one 32-bit pattern."""

import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
COMMAND = "python -m habitgrid.benches"

# single bits and runs of two, a run of eight ones, a run of eight zeros, 16 of each sign
PATTERN = "10110100111111110100000000110100"

# one bit of each sign for the output figures, each after a run of the other sign
OUTPUT_BITS = (16, 26)

# DOUT must hold its level from 1 us after the rising edge that decides each bit to 0.95 of a bit after it,
# so that a DOUT lost at the falling edge, the reset release or a ripple step shows
SETTLED = "1u"
LATE = 0.95
EDGE = "1n"
INPUT_EDGE = "1u"

# the reset is taken to start when RSTN has fallen by a tenth of the supply, before the reset switches conduct
RESET_START = 0.9


class PatternError(Exception):
    """The pattern cannot drive the benches."""


def check(pattern):
    if not pattern or set(pattern) - {"0", "1"}:
        raise PatternError(f"pattern {pattern!r} is not a string of 0 and 1")
    for bit in OUTPUT_BITS:
        if bit >= len(pattern):
            raise PatternError(f"output bit {bit} lies outside the {len(pattern)}-bit pattern")
    if {pattern[bit] for bit in OUTPUT_BITS} != {"0", "1"}:
        raise PatternError(f"output bits {OUTPUT_BITS} are not one of each sign")


def points(pairs):
    """PWL continuation lines, four points to a line."""
    lines = []
    for start in range(0, len(pairs), 4):
        lines.append("+ " + " ".join(pairs[start:start + 4]))
    return lines + ["+ )"]


def clock_source(bits):
    """A 0/1 clock, high for the first half of each bit, with every edge written out."""
    # ngspice's pulse source can drop the end of an edge that starts on a whole period, and a microsecond
    # step then jumps the edge and leaves the integrator outputs 0.1 V high, so every edge is listed
    pairs = ["0 1"]
    for index in range(bits + 1):
        pairs += [f"{{{index + 0.5}*tbit}} 1", f"{{{index + 0.5}*tbit+{EDGE}}} 0",
                  f"{{{index + 1}*tbit}} 0", f"{{{index + 1}*tbit+{EDGE}}} 1"]
    return ["vphase phase 0 pwl(", *points(pairs)]


def ripple_source(bits):
    """A square wave of peak-to-peak ripple, high from ripple_phase to half a bit later in every bit."""
    # the first period starts before 0, so the wave is in step from the start for any phase below 1
    pairs = []
    for index in range(-1, bits + 1):
        pairs += [f"{{({index}+ripple_phase)*tbit}} {{-ripple/2}}", f"{{({index}+ripple_phase)*tbit+{EDGE}}} {{ripple/2}}",
                  f"{{({index + 0.5}+ripple_phase)*tbit}} {{ripple/2}}",
                  f"{{({index + 0.5}+ripple_phase)*tbit+{EDGE}}} {{-ripple/2}}"]
    return ["vripple ripple 0 pwl(", *points(pairs)]


def sign_source(pattern):
    """A PWL of +1 and -1, each edge at the start of its bit, within the reset phase."""
    signs = [1 if bit == "1" else -1 for bit in pattern]
    pairs = [f"0 {signs[0]}"]
    for index in range(1, len(signs)):
        if signs[index] != signs[index - 1]:
            pairs += [f"{{{index}*tbit}} {signs[index - 1]}", f"{{{index}*tbit+{INPUT_EDGE}}} {signs[index]}"]
    return ["vsign sign 0 pwl(", *points(pairs)]


def continued(name, terms, join):
    """A .meas param over many terms, eight to a continuation line."""
    lines = [f".meas tran {name} param='" + terms[0]]
    for start in range(1, len(terms), 8):
        lines.append(f"+ {join}" + join.join(terms[start:start + 8]))
    lines[-1] += "'"
    return lines


def reads(pattern):
    """DOUT's least and greatest level over each bit's held interval, and the count of bits held at the right level."""
    lines, terms = [], []
    for index, bit in enumerate(pattern):
        edge = index + 1
        held = f"from={{{edge}*tbit+{SETTLED}}} to={{{edge + LATE}*tbit}}"
        if bit == "1":
            lines.append(f".meas tran lowest{index} min v(dout) {held}")
            terms.append(f"(lowest{index}>vdd/2)")
        else:
            lines.append(f".meas tran highest{index} max v(dout) {held}")
            terms.append(f"(highest{index}<vdd/2)")
    return lines + continued("correct_bits", terms, "+")


def widest(name, pick, names):
    """A .meas param of the greatest or least of many measures, as a tree of pairs."""
    lines, level, depth = [], list(names), 0
    while len(level) > 1:
        depth += 1
        paired = []
        for index in range(0, len(level), 2):
            if index + 1 < len(level):
                paired.append(f"{name}_{depth}_{index // 2}")
                lines.append(f".meas tran {paired[-1]} param='{pick}({level[index]},{level[index + 1]})'")
            else:
                paired.append(level[index])
        level = paired
    return lines, level[0]


def timing(bits):
    """The latest decision and the earliest reset start after the rising edges, and the margin between them."""
    lines = []
    for edge in range(1, bits + 1):
        lines += [f".meas tran decided{edge} when v(decision)='vdd/2' rise=1 td={{{edge}*tbit}}",
                  f".meas tran delay{edge} param='decided{edge}-{edge}*tbit'",
                  f".meas tran started{edge} when v(xdut.rstn)='{RESET_START}*vdd' fall=1 td={{{edge}*tbit}}",
                  f".meas tran start{edge} param='started{edge}-{edge}*tbit'"]
    latest, last = widest("latest", "max", [f"delay{edge}" for edge in range(1, bits + 1)])
    earliest, first = widest("earliest", "min", [f"start{edge}" for edge in range(1, bits + 1)])
    return lines + latest + earliest + [f".meas tran decision_ns param='1e9*{last}'",
                                        f".meas tran reset_margin_ns param='1e9*({first}-{last})'"]


def common(pattern):
    """Clock, bias, inputs and the block, after the supply."""
    return [
        "* bias current drawn from the supply",
        "ibias vdd ibias {ibias_scale*2e-8}",
        "",
        "* clock high for the first half of each bit, a logic level on the supply as it is",
        *clock_source(len(pattern)),
        "bclock clk 0 v=v(vdd)*v(phase)",
        "",
        "* inputs at vcm plus and minus half of vid, the sign changing at bit boundaries",
        *sign_source(pattern),
        "binp inp 0 v=vcm+v(sign)*vid/2",
        "binn inn 0 v=vcm-v(sign)*vid/2",
        "",
        "xdut vdd 0 inp inn ibias clk dout integrating_sampler",
        "",
        "* the strongarm has decided once its outputs stand half the supply apart, because near the threshold",
        "* both fall together before they part",
        "bdecision decision 0 v=abs(v(xdut.xsampler.outp)-v(xdut.xsampler.outn))",
    ]


def transient(pattern):
    return [
        "* gear, because the trapezoidal rule leaves the supply current ringing after each clock edge",
        ".options method=gear",
        f".tran 1u {{{len(pattern) + 1}*tbit}} 0 1u",
    ]


def pattern_deck(pattern=PATTERN):
    check(pattern)
    start, stop = "{0.5*tbit}", f"{{{len(pattern) + 0.5}*tbit}}"
    lines = [
        f"* {len(pattern)}-bit pattern at plus and minus vid, generated by {COMMAND}, do not edit",
        ".param vid=0.006",
        ".param vcm=0.9",
        ".param tbit=1e-4",
        ".param ibias_scale=1",
        ".param vdd=1.8",
        "",
        "vsup vdd 0 {vdd}",
        "",
        *common(pattern),
        "",
        "* supply current in uA, positive",
        "bsupply supply 0 v=-1e6*i(vsup)",
        "",
        "* integrator output at the rising edge, the decision",
        "bdifference difference 0 v=1000*abs(v(xdut.outp)-v(xdut.outn))",
        "bcommon common 0 v=(v(xdut.outp)+v(xdut.outn))/2",
        "",
        *transient(pattern),
        "",
        "* each bit decided at the rising edge that ends it",
        *reads(pattern),
        "",
        "* decision and reset start after each rising edge",
        *timing(len(pattern)),
        "",
        "* whole periods from the first falling edge, because the operating point leaves the latch",
        "* balanced and drawing microamperes through the first reset phase",
        f".meas tran supply_ua avg v(supply) from={start} to={stop}",
        "",
    ]
    for bit in OUTPUT_BITS:
        sign = "plus" if pattern[bit] == "1" else "minus"
        lines += [f"* bit {bit}, {sign}",
                  f".meas tran output_{sign}_mv find v(difference) at={{{bit + 1}*tbit}}",
                  f".meas tran common_mode_{sign}_v find v(common) at={{{bit + 1}*tbit}}"]
    return "\n".join(lines + [".end", ""])


def ripple_deck(pattern=PATTERN):
    check(pattern)
    return "\n".join([
        f"* {len(pattern)}-bit pattern with a square wave on the supply, generated by {COMMAND}, do not edit",
        ".param vid=0.006",
        ".param vcm=0.9",
        ".param tbit=1e-4",
        ".param ibias_scale=1",
        ".param ripple=0.02",
        ".param ripple_phase=0",
        ".param vdd=1.8",
        "",
        "* square wave high with the clock at phase 0, late by ripple_phase of a bit otherwise",
        "vsup vdd ripple {vdd}",
        *ripple_source(len(pattern)),
        "",
        *common(pattern),
        "",
        *transient(pattern),
        "",
        "* each bit decided at the rising edge that ends it",
        *reads(pattern),
        "",
        "* decision and reset start after each rising edge",
        *timing(len(pattern)),
        ".end",
        "",
    ])


DECKS = {"pattern.sp": pattern_deck, "ripple.sp": ripple_deck}


def write(folder=BENCHES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, deck in DECKS.items():
        path = folder / name
        path.write_text(deck())
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", type=Path, default=BENCHES)
    args = parser.parse_args(argv)
    for path in write(args.folder):
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
