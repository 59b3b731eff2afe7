import re
import shutil
import subprocess
from pathlib import Path

import pytest

from habitgrid import ports, stimulus

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
MODEL = ROOT / "verilog" / "integrating_sampler.v"
TESTBENCH = ROOT / "verilog" / "integrating_sampler_testbench.v"

# run.log of the pattern bench at tt with vid 6 mV, from the sign-off run of .ci/run at commit ffd2fbf on the
# extracted top cell, renamed from .log so that git does not ignore it
SIGNOFF = CASES / "signoff_pattern_tt_vid_6mv.txt"

READ = re.compile(r"(?m)^(lowest|highest)(\d+)\s*=\s*(\S+)")

HAND_CHECK = """
`timescale 1ns / 1ps

module hand_check;

  parameter real DIFFERENCE = 0.006;
  parameter SUPPLY = 1'b1;
  parameter real OFFSET = 0.0;

  wire VDD = SUPPLY;
  wire VSS = 1'b0;
  real INP = 0.9;
  real INN = 0.9;
  real IBIAS = 20e-9;
  logic CLK = 1'b1;
  wire DOUT;

  integrating_sampler #(.OFFSET(OFFSET)) dut (.VDD, .VSS, .INP, .INN, .IBIAS, .CLK, .DOUT);

  initial begin
    #10 INP = 0.9 + DIFFERENCE / 2;
    INN = 0.9 - DIFFERENCE / 2;
    #70 CLK = 1'b0;
    #49930 CLK = 1'b1;
    $strobe("integral = %.6f", dut.integral);
    #999 $strobe("before = %b", DOUT);
    #1 $strobe("after = %b", DOUT);
    #1 $finish;
  end

endmodule
"""

def compile_verilog(folder, sources, name, *options):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are not installed"
    done = subprocess.run(["iverilog", "-g2012", *options, "-o", str(folder / name), *map(str, sources)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / name


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    return compile_verilog(tmp_path_factory.mktemp("verilog"), [MODEL, TESTBENCH], "testbench")


@pytest.fixture(scope="module")
def bench():
    return stimulus.read(stimulus.PATTERN)


def simulate(simulator, path, bench, *plusargs):
    return subprocess.run(["vvp", "-n", str(simulator), f"+stimulus={path}",
                           f"+bit={bench.parameters['tbit'] * 1e9}", *plusargs], capture_output=True, text=True)


def levels(text):
    """Each bit's DOUT figure by bit number, as (name, level), the level None where DOUT was unknown."""
    return {int(number): (kind + number, None if value == "x" else float(value))
            for kind, number, value in READ.findall(text)}


def mismatches(model, signoff, supply):
    """The bits of the sign-off run that the model leaves unknown, unread or on the other side of half the supply."""
    wrong = []
    for bit, (_, level) in sorted(signoff.items()):
        _, found = model.get(bit, (None, None))
        if found is None or (found > supply / 2) != (level > supply / 2):
            wrong.append(bit)
    return wrong


def swapped(path, folder):
    lines = [line.split() for line in path.read_text().splitlines()]
    inverted = folder / "inverted.stimulus"
    inverted.write_text("".join(f"{time} {clock} {inn} {inp}\n" for time, clock, inp, inn in lines))
    return inverted


@pytest.fixture
def pattern(tmp_path):
    return stimulus.write(stimulus.PATTERN, tmp_path / "pattern.stimulus")


def test_signoff_run_reads_all_bits(bench):
    signoff = levels(SIGNOFF.read_text())
    assert sorted(signoff) == list(range(32))
    assert all((level > bench.parameters["vdd"] / 2) == name.startswith("lowest")
               for name, level in signoff.values())


def test_model_agrees_with_signoff(simulator, bench, pattern):
    done = simulate(simulator, pattern, bench)
    assert done.returncode == 0, done.stdout + done.stderr
    model, signoff = levels(done.stdout), levels(SIGNOFF.read_text())
    assert sorted(model) == list(range(32))
    assert [name for name, _ in model.values()] == [name for name, _ in signoff.values()]
    assert mismatches(model, signoff, bench.parameters["vdd"]) == []


def test_inverted_input_mismatches_every_bit(simulator, bench, pattern, tmp_path):
    done = simulate(simulator, swapped(pattern, tmp_path), bench)
    assert done.returncode == 0, done.stdout + done.stderr
    wrong = mismatches(levels(done.stdout), levels(SIGNOFF.read_text()), bench.parameters["vdd"])
    assert wrong == list(range(32))


@pytest.mark.parametrize("line, text", [(5, "150000.500 0 0.897 abc"), (3, "100000.500 1 0.9029")])
def test_garbled_stimulus_stops_at_its_line(simulator, bench, pattern, tmp_path, line, text):
    lines = pattern.read_text().splitlines()
    lines[line - 1] = text
    garbled = tmp_path / "garbled.stimulus"
    garbled.write_text("\n".join(lines) + "\n")
    done = simulate(simulator, garbled, bench)
    assert done.returncode != 0
    assert f"FATAL: {TESTBENCH}" in done.stdout
    assert f"{garbled}:{line}: expected time in ns, CLK 0 or 1, INP and INN in V, read {text}" in done.stdout
    assert not READ.search(done.stdout)


def test_stimulus_cut_within_a_line_stops(simulator, bench, pattern, tmp_path):
    text = pattern.read_text()
    cut = tmp_path / "cut.stimulus"
    cut.write_text(text[:text.rindex(" ", 0, text.index("\n", 100))])
    done = simulate(simulator, cut, bench)
    assert done.returncode != 0
    assert re.search(rf"{cut}:\d+: expected time in ns", done.stdout)


def test_missing_stimulus_stops(simulator, bench, tmp_path):
    done = simulate(simulator, tmp_path / "absent.stimulus", bench)
    assert done.returncode != 0
    assert f"cannot open stimulus file {tmp_path / 'absent.stimulus'}" in done.stdout


def test_first_bit_without_whole_low_phase_is_unknown(simulator, bench, tmp_path):
    started_low = tmp_path / "started_low.stimulus"
    started_low.write_text("0.000 0 0.903 0.897\n50000.000 1 0.903 0.897\n100000.000 0 0.903 0.897\n"
                           "150000.000 1 0.903 0.897\n300000.000 1 0.903 0.897\n")
    done = simulate(simulator, started_low, bench)
    assert done.returncode == 0, done.stdout + done.stderr
    assert levels(done.stdout) == {0: ("lowest0", None), 1: ("lowest1", 1.8)}


def test_no_bias_gives_unknown(simulator, bench, pattern):
    done = simulate(simulator, pattern, bench, "+bias=0")
    assert done.returncode == 0, done.stdout + done.stderr
    model = levels(done.stdout)
    assert sorted(model) == list(range(32))
    assert all(level is None for _, level in model.values())


# the signed-off bias range is 14 nA to 26 nA
@pytest.mark.parametrize("bias, known", [(13.9e-9, False), (14.1e-9, True), (25.9e-9, True), (26.1e-9, False)])
def test_bias_range(simulator, bench, pattern, bias, known):
    done = simulate(simulator, pattern, bench, f"+bias={bias}")
    assert done.returncode == 0, done.stdout + done.stderr
    model = levels(done.stdout)
    assert sorted(model) == list(range(32))
    assert all((level is not None) == known for _, level in model.values())


@pytest.mark.parametrize("difference, supply, offset, decided",
                         [(0.006, 1, 0.0, "1"), (-0.006, 1, 0.0, "0"), (0.0, 1, 0.0, "x"), (0.006, 0, 0.0, "x"),
                          (0.006, 1, 0.0061, "0"), (0.006, 1, 0.0059, "1")])
def test_integral_by_hand(tmp_path, difference, supply, offset, decided):
    source = tmp_path / "hand_check.v"
    source.write_text(HAND_CHECK)
    simulator = compile_verilog(tmp_path, [MODEL, source], "hand_check", "-s", "hand_check",
                                f"-Phand_check.DIFFERENCE={difference}", f"-Phand_check.SUPPLY={supply}",
                                f"-Phand_check.OFFSET={offset}")
    done = subprocess.run(["vvp", "-n", str(simulator)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    # 49.93 us of low phase less the reset hold, in ns
    integral = float(re.search(r"integral = (\S+)", done.stdout)[1])
    assert integral == pytest.approx((difference - offset) * (49930 - 90), rel=1e-6)
    assert "before = x" in done.stdout
    assert f"after = {decided}" in done.stdout


def test_stimulus_edges_and_input_steps(bench):
    rows = stimulus.events(bench)
    assert rows[0] == (0.0, 1, 0.903, 0.897)
    assert rows[-1][0] == bench.stop
    rising = [time for (_, before, *_), (time, after, *_) in zip(rows, rows[1:]) if (before, after) == (0, 1)]
    tbit = bench.parameters["tbit"]
    assert rising == pytest.approx([(bit + 1) * tbit + 0.5e-9 for bit in range(32)])

    # each input step falls while the clock resets the integrator
    for (_, _, before, _), (time, clock, after, _) in zip(rows, rows[1:]):
        if abs(after - before) > 1e-3:
            assert clock == 1, f"input step at {time} s with CLK low"


def test_unreadable_deck_names_its_line(tmp_path):
    text = stimulus.PATTERN.read_text()
    lines = text.splitlines()
    number = next(index for index, line in enumerate(lines, 1) if "{5*tbit+1u}" in line)
    lines[number - 1] = lines[number - 1].replace("{5*tbit+1u}", "{5*tbit+1x}")
    deck = tmp_path / "pattern.sp"
    deck.write_text("\n".join(lines) + "\n")
    expected = f"{deck}:{number}: cannot evaluate '{{5*tbit+1x}}'"
    with pytest.raises(stimulus.DeckError, match=f"^{re.escape(expected)}$"):
        stimulus.read(deck)


def test_deck_without_sign_source(tmp_path):
    deck = tmp_path / "pattern.sp"
    deck.write_text(stimulus.PATTERN.read_text().replace("vsign sign 0", "vother sign 0"))
    with pytest.raises(stimulus.DeckError, match="no PWL source vsign"):
        stimulus.read(deck)


def test_missing_deck(tmp_path):
    with pytest.raises(stimulus.DeckError, match="cannot read .*absent.sp"):
        stimulus.read(tmp_path / "absent.sp")


SCENARIO = """
`timescale 1ns / 1ps

module scenario;

  logic supply = 1'b1;
  wire VDD = supply;
  wire VSS = 1'b0;
  real INP = 0.9;
  real INN = 0.9;
  real IBIAS = 20e-9;
  logic CLK = 1'b1;
  wire DOUT;

  integrating_sampler dut (.VDD, .VSS, .INP, .INN, .IBIAS, .CLK, .DOUT);

  task automatic difference(real volts);
    INP = 0.9 + volts / 2;
    INN = 0.9 - volts / 2;
  endtask

  // one bit of 50 us low phase, ending on a rising edge
  task automatic bit_of(real volts);
    difference(volts);
    #100 CLK = 1'b0;
    #50000 CLK = 1'b1;
    #1001;
  endtask

  initial begin
    bit_of(0.006);
    $strobe("before = %b", DOUT);
BODY
    $strobe("after = %b", DOUT);
    #1 $finish;
  end

endmodule
"""


def run_scenario(tmp_path, body):
    source = tmp_path / "scenario.v"
    source.write_text(SCENARIO.replace("BODY", body))
    simulator = compile_verilog(tmp_path, [MODEL, source], "scenario", "-s", "scenario")
    done = subprocess.run(["vvp", "-n", str(simulator)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


# the sign of the integral, not of the input at the edge
@pytest.mark.parametrize("first, second, decided", [(0.006, -0.006, "1"), (-0.006, 0.006, "0")])
def test_input_step_within_low_phase(tmp_path, first, second, decided):
    body = f"""
    difference({first});
    #100 CLK = 1'b0;
    #40000 difference({second});
    #10000 CLK = 1'b1;
    #1001;
"""
    output = run_scenario(tmp_path, body)
    assert "before = 1" in output
    assert f"after = {decided}" in output


@pytest.mark.parametrize("low, decided", [(89, "x"), (91, "0")])
def test_low_phase_shorter_than_reset_hold(tmp_path, low, decided):
    body = f"""
    difference(-0.006);
    #100 CLK = 1'b0;
    #{low} CLK = 1'b1;
    #1001;
"""
    assert f"after = {decided}" in run_scenario(tmp_path, body)


@pytest.mark.parametrize("body", [
    "    difference(-0.006);\n    #100 CLK = 1'b0;\n    #100 CLK = 1'bx;\n    #100 CLK = 1'b1;\n    #1001;\n",
    "    difference(-0.006);\n    #100 CLK = 1'b0;\n    #25000 CLK = 1'bz;\n    #100 CLK = 1'b0;\n"
    "    #25000 CLK = 1'b1;\n    #1001;\n",
    "    #100 CLK = 1'bx;\n    #100 CLK = 1'b1;\n    #1001;\n",
], ids=["low_to_x_to_high", "z_within_low_phase", "x_within_high_phase"])
def test_unknown_clock_drops_the_decision(tmp_path, body):
    output = run_scenario(tmp_path, body)
    assert "before = 1" in output
    assert "after = x" in output


@pytest.mark.parametrize("body", [
    "    #100 supply = 1'b0;\n    #100 supply = 1'b1;\n    #1;\n",
    "    #100 supply = 1'b0;\n    #100 supply = 1'b1;\n    bit_of(-0.006);\n",
    "    difference(-0.006);\n    #100 CLK = 1'b0;\n    #25000 supply = 1'b0;\n    #100 supply = 1'b1;\n"
    "    #25000 CLK = 1'b1;\n    #1001;\n",
    "    difference(-0.006);\n    #100 CLK = 1'b0;\n    #25000 IBIAS = 30e-9;\n    #100 IBIAS = 20e-9;\n"
    "    #25000 CLK = 1'b1;\n    #1001;\n",
    "    difference(-0.006);\n    #100 CLK = 1'b0;\n    #50000 CLK = 1'b1;\n    #500 supply = 1'b0;\n"
    "    #100 supply = 1'b1;\n    #501;\n",
    "    difference(-0.006);\n    #1 supply = 1'b0;\n    #100 CLK = 1'b0;\n    #100 supply = 1'b1;\n"
    "    #49900 CLK = 1'b1;\n    #1001;\n",
], ids=["supply_drop_in_high_phase", "supply_drop_before_a_whole_bit", "supply_drop_in_low_phase",
        "bias_excursion_in_low_phase", "supply_drop_before_the_decision_lands", "supply_restored_after_falling_edge"])
def test_power_loss_drops_the_decision(tmp_path, body):
    output = run_scenario(tmp_path, body)
    assert "before = 1" in output
    assert "after = x" in output if "bit_of" not in body else "after = 0" in output


def test_later_edge_replaces_decision_on_its_way(tmp_path):
    body = """
    difference(-0.006);
    #100 CLK = 1'b0;
    #5000 CLK = 1'b1;
    #200 CLK = 1'b0;
    difference(0.006);
    #300 CLK = 1'b1;
    #600 $strobe("first due = %b", DOUT);
    #399 $strobe("second before = %b", DOUT);
    #2;
"""
    output = run_scenario(tmp_path, body)
    assert "before = 1" in output
    assert "first due = x" in output
    assert "second before = x" in output
    assert "after = 1" in output


def test_model_ports_follow_the_schematic_and_the_port_table():
    header = re.search(r"(?s)module integrating_sampler\s*#\(.*?\)\s*\((.*?)\);", MODEL.read_text())[1]
    declared = re.findall(r"(input|output|inout)\s+(real|logic|wire)\s+(\w+)", header)
    schematic = (ROOT / "cells" / "integrating_sampler.spice").read_text()
    assert [name for *_, name in declared] == re.search(r"(?m)^\.subckt integrating_sampler (.+)$", schematic)[1].split()
    kinds = {"ANALOG": "real", "POWER": "wire", "GROUND": "wire", "SIGNAL": "logic", "CLOCK": "logic"}
    for direction, kind, name in declared:
        table_direction, use = ports.pin("integrating_sampler", name)
        assert (direction.upper(), kind) == (table_direction, kinds[use]), name

