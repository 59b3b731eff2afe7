import os
import re
import subprocess
from pathlib import Path

import pytest

from habitgrid import benches
from habitgrid.netlist import integrating_sampler as netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DELAY = CASES / "bench_stand_in_delay.spice"
MODELS = "sky130A/libs.tech/combined"

# n UT ln 1.5 at 27 C for n from 1.2 to 1.6
WIDE_INPUT_OFFSET_MV = (-16.78, -12.58)


def model_lines():
    """The includes of the kit's tt section, as signoff writes them."""
    folder = Path(os.environ["PDK_ROOT"]) / MODELS
    text = (folder / "sky130.lib.spice").read_text()
    found = re.search(r"(?ms)^\.lib tt[ \t]*$(.*?)^\.endl", text)
    assert found, f"no section tt in {folder / 'sky130.lib.spice'}"
    return [f".include {folder / line.split()[1]}" if line.startswith(".include ") else line
            for line in found[1].splitlines() if line.startswith(".")]


def run(folder, deck, cells, **parameters):
    """A bench deck at tt and 27 C with its cells, each parameter set as signoff sets it, last."""
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    body = [line for line in deck.splitlines()[1:] if line.strip().lower() != ".end"]
    lines = ["* sampler bench test", *model_lines(), ".temp 27", *(f".include {cell}" for cell in cells), *body,
             *(f".param {name}={value}" for name, value in parameters.items()), ".end", ""]
    (folder / "test.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "test.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    return done.stdout + done.stderr


def figures(log, name):
    return [float(value) for value in re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)]


def errors(log):
    return re.findall(r"(?im)^\s*(?:error|fatal)\b.*$", log)


@pytest.fixture(scope="module")
def schematics(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    return netlist.write(folder=folder)


# generated decks

@pytest.mark.parametrize("name", sorted(benches.DECKS))
def test_committed_deck_is_generated(name):
    assert (ROOT / "benches" / name).read_text() == benches.DECKS[name](), f"run python -m {benches.__name__}"


def test_pattern_has_both_signs_and_long_runs():
    assert benches.PATTERN.count("1") == benches.PATTERN.count("0") == 16
    assert "1" * 8 in benches.PATTERN and "0" * 8 in benches.PATTERN
    assert "1" * 9 not in benches.PATTERN and "0" * 9 not in benches.PATTERN


@pytest.mark.parametrize("pattern", ["", "1011x100" * 4, "1 0" * 11, "10" * 8])
def test_garbled_pattern_is_refused(pattern):
    with pytest.raises(benches.PatternError):
        benches.pattern_deck(pattern)


def test_output_bits_of_one_sign_are_refused():
    with pytest.raises(benches.PatternError):
        benches.pattern_deck("1" * 32)


# ripple source

@pytest.mark.parametrize("phase", [0, 0.25, 0.75])
def test_ripple_is_high_for_half_a_bit_from_its_phase(tmp_path, phase):
    times = [0.1, 0.2, 0.4, 0.6, 0.8, 0.9, 3.1, 3.2, 3.3, 3.6]
    deck = ["* ripple source", f".param tbit=1e-4 ripple=0.02 ripple_phase={phase}", *benches.ripple_source(4),
            "rload ripple 0 1k", ".tran 1u 0.4m",
            *(f".meas tran level{index} find v(ripple) at={time * 1e-4}" for index, time in enumerate(times)), ".end"]
    (tmp_path / "ripple.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "ripple.sp"], cwd=tmp_path, capture_output=True, text=True)
    levels = [figures(done.stdout, f"level{index}") for index in range(len(times))]
    assert levels == [[0.01 if (time - phase) % 1 < 0.5 else -0.01] for time in times]


# pattern bench

@pytest.mark.parametrize("level, bit", [("low", "0"), ("high", "1")])
def test_pattern_counts_a_dout_that_never_toggles(tmp_path, level, bit):
    # 24 ones and 8 zeros, so a count of the wrong level shows
    pattern = "1101" * 8
    log = run(tmp_path, benches.pattern_deck(pattern), [CASES / f"bench_block_dout_{level}.spice", DELAY])
    assert not errors(log), errors(log)
    assert figures(log, "correct_bits") == [pattern.count(bit)]


@pytest.mark.parametrize("pattern", ["1101" * 8, "0010" * 8])
def test_timing_takes_the_latest_decision_and_the_earliest_reset(tmp_path, pattern):
    # decisions 7 ns after the edge for a one and 12 ns for a zero, the reset 30 ns and 25 ns, each plus the
    # half of the 1 ns clock edge and the stand-in's 0.1 ns filter
    log = run(tmp_path, benches.pattern_deck(pattern), [CASES / "bench_block_timing.spice", DELAY])
    assert not errors(log), errors(log)
    assert figures(log, "decision_ns") == [pytest.approx(12.6, abs=0.3)]
    assert figures(log, "reset_margin_ns") == [pytest.approx(25.6 - 12.6, abs=0.3)]


def test_decision_waits_for_the_outputs_to_part(tmp_path):
    # both outputs fall to 0.8 V 7 ns after the edge and part 15 ns after it, so the decision is the later time
    log = run(tmp_path, benches.pattern_deck(), [CASES / "bench_block_parting.spice", DELAY])
    assert not errors(log), errors(log)
    assert figures(log, "decision_ns") == [pytest.approx(15.6, abs=0.3)]
    assert figures(log, "reset_margin_ns") == [pytest.approx(30 - 15, abs=0.3)]


# DOUT inverted for the whole low half of the clock, or for the 0.7 us after each falling edge
FLIPS = {
    "low_half": ["bflip DOUT VSS v=(v(CLK) > v(VDD)/2) ? v(held) : v(VDD)-v(held)"],
    "glitch": ["rslow CLK slow 1k", "cslow slow VSS 1n",
               "bflip DOUT VSS v=(v(CLK) < v(VDD)/2 && v(slow) > v(VDD)/2) ? v(VDD)-v(held) : v(held)"],
}


def flipped(schematics, folder, flip):
    """The schematic top with DOUT inverted for part of each bit, the cells as they are."""
    top = next(path for path in schematics if path.name == "integrating_sampler.spice")
    text = top.read_text().replace("clock DOUT latch_sampler", "clock held latch_sampler")
    text = text.replace(".ends integrating_sampler", "\n".join([*FLIPS[flip], ".ends integrating_sampler"]))
    (folder / top.name).write_text(text)
    return [path for path in schematics if path != top] + [folder / top.name]


@pytest.mark.parametrize("deck, flip", [(benches.pattern_deck, "low_half"), (benches.ripple_deck, "low_half"),
                                        (benches.pattern_deck, "glitch")])
def test_dout_lost_after_the_falling_edge_counts_none(schematics, tmp_path, deck, flip):
    log = run(tmp_path, deck(), flipped(schematics, tmp_path, flip))
    assert not errors(log), errors(log)
    assert figures(log, "correct_bits") == [0]


# offset bench

def test_offset_of_a_wider_inp_device(tmp_path):
    log = run(tmp_path, (ROOT / "benches" / "offset.sp").read_text(), [CASES / "bench_sampler_inp_wide.spice"],
              vcm_sampler=1.6)
    assert not errors(log), errors(log)
    [offset] = figures(log, "offset_mv")
    assert WIDE_INPUT_OFFSET_MV[0] < offset < WIDE_INPUT_OFFSET_MV[1]
    assert len(figures(log, "hysteresis_mv")) == 1


def test_offset_fails_when_dout_never_flips(tmp_path):
    log = run(tmp_path, (ROOT / "benches" / "offset.sp").read_text(), [CASES / "bench_sampler_dout_low.spice"])
    assert any("stays low" in line for line in errors(log)), log[-2000:]
    assert figures(log, "offset_mv") == []
