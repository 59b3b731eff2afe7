import os
import re
import subprocess
from pathlib import Path

import pytest

from habitgrid.netlist import integrating_sampler as netlist
from habitgrid.sizing.tables import model_lines

ROOT = Path(__file__).resolve().parents[1]
DECK = (ROOT / "benches" / "block_offset.sp").read_text()
PORTS = "VDD VSS INP INN IBIAS CLK DOUT"
TBIT = 1e-4
VDD = 1.8


def control_value(name):
    found = re.search(rf"(?m)^let {name} = (\S+)$", DECK)
    assert found, f"benches/block_offset.sp sets no {name}"
    return float(found[1])


# the search range and its bits as the deck sets them
RANGE_MV = 1000 * control_value("range")
BISECTIONS = int(control_value("bisections"))
BITS = BISECTIONS + 2
RESOLUTION_MV = 2 * RANGE_MV / 2 ** BISECTIONS


def run(folder, deck, cells, **parameters):
    """The deck at tt and 27 C with its cells, each parameter set last as signoff sets it; ngspice's status and log."""
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    body = [line for line in deck.splitlines()[1:] if line.strip().lower() != ".end"]
    lines = ["* block offset bench test", *model_lines("tt"), ".temp 27", *(f".include {cell}" for cell in cells), *body,
             *(f".param {name}={value}" for name, value in parameters.items()), ".end", ""]
    (folder / "test.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "test.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    assert "Circuit: * block offset bench test" in log, log[-3000:]
    return done.returncode, log


def figures(log, name):
    return [float(value) for value in re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)]


def errors(log):
    return re.findall(r"(?im)^\s*(?:error|fatal)\b.*$", log)


def passed(result):
    status, log = result
    assert status == 0 and not errors(log), log[-3000:]
    return log


def stand_in(folder, name, lines):
    """An integrating_sampler of ideal sources, with the inner nets that the bench probes."""
    text = [f"* {name}", f".subckt integrating_sampler {PORTS}", "rbias IBIAS VSS 1meg", "xsampler VDD VSS latch_outputs",
            *lines, ".ends integrating_sampler", ""]
    path = folder / f"{name}.spice"
    path.write_text("\n".join(text))
    return path


def held_outputs(folder):
    path = folder / "latch_outputs.spice"
    path.write_text(".subckt latch_outputs VDD VSS\nroutp outp VDD 1k\nroutn outn VDD 1k\n.ends latch_outputs\n")
    return path


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12e} {level}" for time, level in points) + ")"


@pytest.fixture(scope="module")
def schematics(tmp_path_factory):
    return netlist.write(folder=tmp_path_factory.mktemp("cells"))


@pytest.fixture(scope="module")
def schematic_log(schematics, tmp_path_factory):
    return passed(run(tmp_path_factory.mktemp("schematic"), DECK, schematics))


# schematic top at tt

def test_schematic_offset_is_near_zero(schematic_log):
    [offset] = figures(schematic_log, "offset_mv")
    assert abs(offset) < 0.5
    [decision] = figures(schematic_log, "decision_ns")
    assert decision > 0
    assert len(figures(schematic_log, "reset_margin_ns")) == 1


def test_source_in_series_with_inp_moves_the_offset(schematics, schematic_log, tmp_path):
    deck, count = re.subn(r"(?m)^xdut vdd 0 inp inn ", "vshift inp_shifted inp dc 0.002\nxdut vdd 0 inp_shifted inn ", DECK)
    assert count == 1, "the deck has no xdut line to insert the source into"
    [shifted] = figures(passed(run(tmp_path, deck, schematics)), "offset_mv")
    [offset] = figures(schematic_log, "offset_mv")
    assert abs(shifted - offset + 2) <= RESOLUTION_MV + 0.1


# stand-ins

@pytest.mark.parametrize("level, net, message", [("low", "VSS", "DOUT stays low at plus"),
                                                 ("high", "VDD", "DOUT stays high at minus")])
def test_dout_that_never_moves_gives_no_offset(tmp_path, level, net, message):
    cell = stand_in(tmp_path, f"dout_{level}", [f"rdout DOUT {net} 1k", "rreset RSTN VDD 1k"])
    _, log = run(tmp_path, DECK, [held_outputs(tmp_path), cell])
    assert any(message in line for line in errors(log)), log[-3000:]
    assert figures(log, "offset_mv") == []


def timing_stand_in(folder, decisions_ns, resets_ns, threshold_mv):
    """DOUT from a comparator, a StrongARM output falling over 1 ns and RSTN falling over 1 ns at known delays."""
    falling = {"outp": [(0, VDD)], "outn": [(0, VDD)]}
    reset = [(0, 0), (0.5 * TBIT, 0), (0.5 * TBIT + 1e-9, VDD)]
    for edge, (decision, start) in enumerate(zip(decisions_ns, resets_ns), start=1):
        time, precharge = edge * TBIT, (edge + 0.5) * TBIT
        output = falling["outp" if edge % 2 else "outn"]
        output += [(time + decision * 1e-9, VDD), (time + (decision + 1) * 1e-9, 0), (precharge, 0), (precharge + 1e-9, VDD)]
        reset += [(time + start * 1e-9, VDD), (time + (start + 1) * 1e-9, 0), (precharge, 0), (precharge + 1e-9, VDD)]
    latch = folder / "latch_timing.spice"
    latch.write_text("\n".join([".subckt latch_outputs VDD VSS", f"voutp outp VSS {pwl(falling['outp'])}",
                                f"voutn outn VSS {pwl(falling['outn'])}", ".ends latch_outputs", ""]))
    cell = stand_in(folder, "timing", [f"bdout DOUT VSS v=v(INP)-v(INN)>{threshold_mv / 1000:g} ? {VDD} : 0",
                                       f"vreset RSTN VSS {pwl(reset)}"])
    return [latch, cell]


# a bench that takes the first or the last edge, or swaps the latest and the earliest, fails one order
@pytest.mark.parametrize("order", ["rising", "falling"])
def test_latest_decision_and_earliest_reset(tmp_path, order):
    decisions = [4 + 0.5 * edge for edge in range(BITS)]
    resets = [20 + 0.25 * edge for edge in range(BITS)]
    if order == "falling":
        decisions, resets = decisions[::-1], resets[::-1]
    log = passed(run(tmp_path, DECK, timing_stand_in(tmp_path, decisions, resets, 3.1), tbit=TBIT))

    # the falling output crosses half the supply half way down, RSTN crosses 0.9 of it a tenth of the way
    latest = max(decisions) + 0.5
    assert figures(log, "decision_ns") == [pytest.approx(latest, abs=1e-3)]
    assert figures(log, "reset_margin_ns") == [pytest.approx(min(resets) + 0.1 - latest, abs=1e-3)]
    assert figures(log, "offset_mv") == [pytest.approx(3.1, abs=RESOLUTION_MV)]


# garbled decks

def test_zero_bit_time_fails(schematics, tmp_path):
    _, log = run(tmp_path, DECK, schematics, tbit=0)
    assert any("tbit is 0 s" in line for line in errors(log)), log[-3000:]
    assert figures(log, "offset_mv") == []


def test_missing_cell_fails(tmp_path):
    status, log = run(tmp_path, DECK, [])
    assert status != 0
    assert any("unknown subckt" in line and "integrating_sampler" in line for line in errors(log)), log[-3000:]
    assert figures(log, "offset_mv") == []
