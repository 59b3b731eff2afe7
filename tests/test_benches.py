import math
import os
import re
import statistics
import subprocess
import tomllib
from pathlib import Path

import pytest

from habitgrid.sizing import primitives as sizing
from habitgrid.sizing.tables import model_lines

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def simulate(folder, section, body, seed=None, may_fail=()):
    """Run a deck at 27 C and return its log."""
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    deck = ["* test deck", *model_lines(section), ".temp 27"]
    if seed is not None:
        deck.append(f".option seed={seed}")
    (folder / "test.sp").write_text("\n".join(deck + body + [".end", ""]))
    done = subprocess.run(["ngspice", "-b", "test.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr

    # a measure named in may_fail may fail and then prints no figure
    checked = "\n".join(line for line in log.splitlines()
                        if not any(re.match(rf"Error: measure\s+{name}\s", line) for name in may_fail))
    assert done.returncode == 0 and not re.search(r"(?im)^\s*(error|fatal)", checked), log[-3000:]
    return log


def figure(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    assert found, f"ngspice printed no {name}"
    return float(found[-1])


def bench(folder, deck, cell_file, may_fail=(), **parameters):
    text = (ROOT / "benches" / deck).read_text()
    for name, value in parameters.items():
        text, count = re.subn(rf"(?m)^\.param {name}=.*$", f".param {name}={value}", text)
        assert count == 1, f"{deck} has no .param {name}"
    (folder / deck).write_text(text)
    return simulate(folder, "tt", [f".include {cell_file}", f".include {folder / deck}"], may_fail=may_fail)


def compliance_limit():
    rows = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "mirror_compliance")


def test_mirror_bench_on_schematic(tmp_path):
    log = bench(tmp_path, "mirror.sp", ROOT / "cells" / "cascode_mirror.spice")
    assert figure(log, "ratio_error_pct") < 2.0
    assert figure(log, "ratio_deviation_pct") == pytest.approx(figure(log, "ratio_error_pct"), abs=1e-6)
    assert figure(log, "iout_na") == pytest.approx(80, rel=0.02)
    assert 0.05 < figure(log, "compliance_v") < compliance_limit()


def test_mirror_bench_fails_an_output_3pct_low(tmp_path):
    log = bench(tmp_path, "mirror.sp", CASES / "bench_mirror_3pct_low.spice")
    assert figure(log, "iout_na") < 80
    assert figure(log, "ratio_deviation_pct") < -2.0
    assert figure(log, "ratio_error_pct") == pytest.approx(-figure(log, "ratio_deviation_pct"), abs=1e-6)
    assert figure(log, "ratio_error_pct") > 2.0

    # compliance is judged against the cell's own current, so a low ratio leaves it as it was
    assert 0.05 < figure(log, "compliance_v") < compliance_limit()


@pytest.mark.parametrize("step, within", [(0.01, True), (-0.01, False)])
def test_mirror_compliance_just_past(tmp_path, step, within):
    cell = ROOT / "cells" / "cascode_mirror.spice"
    log = bench(tmp_path, "mirror.sp", cell)
    compliance, held = figure(log, "compliance_v"), figure(log, "iout_na")
    moved = figure(bench(tmp_path, "mirror.sp", cell, vout=round(compliance + step, 4)), "iout_na")
    assert (abs(moved / held - 1) < 0.01) == within


def test_mirror_compliance_by_hand(tmp_path):
    # 80 nA (1 - 0.05 exp(-v / 30 mV)) is within 1 % of its value at 0.9 V from 30 mV ln 5
    log = bench(tmp_path, "mirror.sp", CASES / "bench_mirror_settling.spice")
    assert figure(log, "compliance_v") == pytest.approx(0.03 * math.log(5), abs=0.002)


def test_mirror_compliance_takes_the_last_settling(tmp_path):
    # a 2 % dip centred on 0.25 V is back within 1 % at 0.25 V + 30 mV sqrt(ln 2)
    log = bench(tmp_path, "mirror.sp", CASES / "bench_mirror_dip.spice")
    assert figure(log, "compliance_v") == pytest.approx(0.25 + 0.03 * math.sqrt(math.log(2)), abs=0.002)


@pytest.mark.parametrize("case", ["bench_mirror_never_settles.spice", "bench_mirror_late_rise.spice"])
def test_mirror_compliance_unsettled_fails_the_row(tmp_path, case):
    # with no settled point below 0.3 V the held point itself is printed, never a blank
    log = bench(tmp_path, "mirror.sp", CASES / case)
    assert figure(log, "compliance_v") == pytest.approx(0.9)
    assert figure(log, "compliance_v") > compliance_limit()


def test_pair_bench_on_schematic(tmp_path):
    log = bench(tmp_path, "pair.sp", ROOT / "cells" / "input_pair.spice")
    assert abs(figure(log, "offset_mv")) < 0.01


def test_pair_bench_sign_and_size(tmp_path):
    # five fingers on DP against four: -n UT ln 1.25 in weak inversion, n from 1.2 to 1.6
    log = bench(tmp_path, "pair.sp", CASES / "bench_pair_dp_wide.spice")
    assert -9.23 < figure(log, "offset_mv") < -6.92


def test_pair_sigma_against_monte_carlo(tmp_path):
    # each copy of the pair gets its own draw, so one run of 30 copies holds 30 samples
    copies = 30
    body = [f".include {ROOT / 'cells' / 'input_pair.spice'}",
            ".options gmin=1e-15 abstol=1e-15 reltol=1e-6 vntol=1e-8"]
    for index in range(copies):
        # a loop of high gain holds the drain currents equal, so v(o) is the offset
        body += [f"vdp{index} dp{index} 0 1.2", f"vdn{index} dn{index} 0 1.2",
                 f"x{index} dp{index} dn{index} gp{index} gn{index} s{index} 0 input_pair",
                 f"itail{index} s{index} 0 2e-8",
                 f"bloop{index} o{index} 0 v=1e10*(i(vdp{index})-i(vdn{index}))",
                 f"bgp{index} gp{index} 0 v=0.9+v(o{index})/2", f"bgn{index} gn{index} 0 v=0.9-v(o{index})/2"]
    body += [".control", "op", *(f"echo offset{index} $&v(o{index})" for index in range(copies)), ".endc"]
    log = simulate(tmp_path, "tt_mm", body, seed=1)
    offsets = [float(value) * 1e3 for value in re.findall(r"(?m)^offset\d+ (\S+)$", log)]
    assert len(offsets) == copies
    assert len(set(offsets)) == copies
    pair = sizing.input_pair()
    assert statistics.stdev(offsets) == pytest.approx(pair["sigma_mv"], rel=0.15)


# seed 1 gives 1.49 % over its first 30 copies against 1.17 % predicted, while 300 and 1000 copies read 1.15 % to 1.29 %
@pytest.mark.parametrize("copies, tolerance", [
    pytest.param(30, 0.2, marks=pytest.mark.xfail(strict=True, reason="30 samples of seed 1 read 27 % over the prediction")),
    (300, 0.15),
])
def test_mirror_sigma_against_monte_carlo(tmp_path, copies, tolerance):
    # each copy of the mirror gets its own draws, so one run holds as many samples as copies
    body = [f".include {ROOT / 'cells' / 'cascode_mirror.spice'}",
            ".options gmin=1e-15 abstol=1e-15 reltol=1e-6 vntol=1e-8", "vsup vdd 0 1.8"]
    for index in range(copies):
        body += [f"iin{index} vdd in{index} 2e-8", f"ibias{index} vdd vcasc{index} 6e-8",
                 f"xbias{index} vcasc{index} vcasc{index} 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 m=1 mult=1",
                 f"vout{index} out{index} 0 0.9", f"x{index} in{index} out{index} vcasc{index} 0 cascode_mirror"]
    body += [".control", "op", *(f"echo iout{index} $&i(vout{index})" for index in range(copies)), ".endc"]
    log = simulate(tmp_path, "tt_mm", body, seed=1)
    deviations = [100 * (-float(value) / 8e-8 - 1) for value in re.findall(r"(?m)^iout\d+ (\S+)$", log)]
    assert len(deviations) == copies
    # printed to six digits, so a few of 300 draws may coincide
    assert len(set(deviations)) > 0.95 * copies
    cell = sizing.cells()["cascode_mirror"]
    assert statistics.stdev(deviations) == pytest.approx(cell["sigma_pct"], rel=tolerance)


# logic cells

LOGIC = ["inverter_minimum", "inverter_long", "nand2_minimum", "nand2_wide", "nor2_minimum", "nor2_long"]
LOAD = 5e-15


def logic_bench(folder, replaced=None):
    """The logic bench at tt on the committed schematics, a cell taken from another file where replaced names one."""
    files = [(replaced or {}).get(name, ROOT / "cells" / f"{name}.spice") for name in LOGIC]
    (folder / "logic_cells.spice").write_text("".join(path.read_text() for path in files))
    return bench(folder, "logic.sp", folder / "logic_cells.spice")


@pytest.fixture(scope="module")
def logic_log(tmp_path_factory):
    return logic_bench(tmp_path_factory.mktemp("logic"))


def test_logic_bench_prints_every_figure(logic_log):
    for name in LOGIC:
        assert 10 < figure(logic_log, f"{name}_delay_ps") < 10000, name
        assert figure(logic_log, f"{name}_leak_pa") > 0, name


def test_logic_bench_prints_nothing_else(logic_log):
    printed = re.findall(r"(?m)^(\w+)\s*=\s*\S+", logic_log)
    assert sorted(printed) == sorted(f"{name}_{kind}" for name in LOGIC for kind in ("delay_ps", "leak_pa"))


def test_logic_bench_fails_an_output_that_never_rises(tmp_path):
    with pytest.raises(AssertionError, match="inverter_minimum_rise"):
        logic_bench(tmp_path, {"inverter_minimum": CASES / "bench_logic_no_pfet.spice"})


def test_logic_leakage_is_that_of_the_off_pfet(tmp_path, logic_log):
    # with its input high the supply feeds the off pfet's source alone, and the on nfet has no voltage across it
    body = [".options gmin=1e-15 abstol=1e-14", "vd d 0 0", "vg g 0 1.8", "vs s 0 1.8",
            "xm d g s s sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=1 mult=1",
            ".control", "op", "echo leak $&i(vs)", ".endc"]
    log = simulate(tmp_path, "tt", body)
    alone = -float(re.search(r"(?m)^leak (\S+)$", log)[1]) * 1e12
    assert figure(logic_log, "inverter_minimum_leak_pa") == pytest.approx(alone, rel=0.05)


def crossings(times, values, level):
    """Times at which a sampled waveform crosses a level, rising or falling, by linear interpolation."""
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found




def inverter_alone(folder, cell):
    """Fall and rise delays in ps from the waveform, and supply currents with the input low and high in pA."""
    body = [f".include {cell}", ".options gmin=1e-15 abstol=1e-14",
            "vdd vdd 0 1.8", "vin in 0 pwl(0 0 2n 0 3n 1.8 22n 1.8 23n 0)", "x1 vdd 0 in y inverter_minimum",
            f"cload y 0 {LOAD}", "vlow low 0 1.8", "xlow low 0 0 ylow inverter_minimum",
            "vhigh high 0 1.8", "xhigh high 0 vdd yhigh inverter_minimum",
            ".tran 1p 42n 0 10p", ".control", "run", "wrdata waves.txt v(in) v(y)",
            "let low = i(vlow)[0]", "let high = i(vhigh)[0]", "echo low $&low", "echo high $&high", ".endc"]
    log = simulate(folder, "tt", body)
    rows = [[float(value) for value in line.split()] for line in (folder / "waves.txt").read_text().splitlines()]
    times, inputs, outputs = [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]
    input_edges, output_edges = crossings(times, inputs, 0.9), crossings(times, outputs, 0.9)
    assert len(input_edges) == len(output_edges) == 2
    fall, rise = [1e12 * (end - start) for start, end in zip(input_edges, output_edges)]
    low, high = (-1e12 * float(re.search(rf"(?m)^{level} (\S+)$", log)[1]) for level in ("low", "high"))
    return fall, rise, low, high


@pytest.mark.parametrize("reversed_cell", [False, True])
def test_logic_figures_are_the_slower_edge_and_the_larger_leakage(tmp_path, logic_log, reversed_cell):
    cell, log = ROOT / "cells" / "inverter_minimum.spice", logic_log
    if reversed_cell:
        # the drawn inverter_minimum rises slower than it falls and leaks more with its input high
        cell = CASES / "bench_logic_reversed_inverter.spice"
        log = logic_bench(tmp_path, {"inverter_minimum": cell})
    fall, rise, low, high = inverter_alone(tmp_path, cell)

    # each pair 30 % apart or more, the larger on the side that the cell sets
    assert (fall > 1.3 * rise, low > 1.3 * high, rise > 1.3 * fall, high > 1.3 * low) == (
        reversed_cell, reversed_cell, not reversed_cell, not reversed_cell)
    assert figure(log, "inverter_minimum_delay_ps") == pytest.approx(max(fall, rise), rel=0.03)
    assert figure(log, "inverter_minimum_leak_pa") == pytest.approx(max(low, high), rel=0.05)
