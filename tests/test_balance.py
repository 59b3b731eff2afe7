import re
from pathlib import Path

import pytest

from habitgrid.checks import balance
from test_benches import simulate

CASES = Path(__file__).parent / "cases" / "balance_cases.spice"


def run(cell, *arguments):
    return balance.main([str(CASES), "--cell", cell, *arguments])


def test_on_limit_passes():
    assert run("on_limit", "--pair", "GP:GN:VSS", "--percent", "5") == 0
    assert run("on_limit", "--pair", "DP:DN", "--femtofarads", "0.3") == 0


@pytest.mark.parametrize("cell, share, difference", [
    ("past_limit", ("GP:GN:VSS", "5"), ("DP:DN", "0.3")),
    ("past_limit_swapped", ("GP:GN:VSS", "5"), ("DP:DN", "0.3")),
    ("outputs_past_limit", ("INP:INN", "5"), ("OUTP:OUTN", "2")),
    ("outputs_past_limit_swapped", ("INP:INN", "5"), ("OUTP:OUTN", "2")),
])
def test_just_past_limit_fails_in_either_order(cell, share, difference, capsys):
    assert run(cell, "--pair", share[0], "--percent", share[1]) == 1
    assert f"5.10 % apart, over {share[1]} %" in capsys.readouterr().out
    assert run(cell, "--pair", difference[0], "--femtofarads", difference[1]) == 1
    assert f"{float(difference[1]) + 0.001:.3f} fF apart, over {difference[1]} fF" in capsys.readouterr().out


def test_integrator_outputs_and_inputs_on_limit_pass():
    assert run("outputs_on_limit", "--pair", "OUTP:OUTN", "--femtofarads", "2") == 0
    assert run("outputs_on_limit", "--pair", "INP:INN", "--percent", "5") == 0


def test_integrator_output_missing_fails(capsys):
    assert run("outputs_on_limit", "--pair", "OUTP:OUTX", "--femtofarads", "2") == 1
    assert "no net OUTX" in capsys.readouterr().out


def test_totals_and_single_pair():
    pairs, nets = balance.capacitances(CASES, "on_limit")
    assert balance.capacitance(pairs, nets, "DN") == pytest.approx(2.0e-15)
    assert balance.capacitance(pairs, nets, "DN", "VSS") == pytest.approx(0.3e-15)
    assert balance.capacitance(pairs, nets, "GP", "S") == 0.0


def test_pieces_of_a_net_are_summed_and_continuations_read():
    pairs, nets = balance.capacitances(CASES, "pieces")
    assert balance.capacitance(pairs, nets, "P", "VSS") == pytest.approx(3e-15)
    assert balance.capacitance(pairs, nets, "P") == pytest.approx(3e-15)
    assert run("pieces", "--pair", "P:Q:VSS", "--femtofarads", "0") == 0


@pytest.mark.parametrize("cell, pair, words", [
    ("on_limit", "GP:GX:VSS", "no net GX"),
    ("on_limit", "GP:GN:VDD", "no net VDD"),
    ("garbled", "P:Q", "'1farad' is not a capacitance"),
    ("short_line", "P:Q", "capacitor line with too few fields"),
    ("empty", "P:Q", "holds no wiring capacitance"),
    ("absent", "P:Q", "no .subckt absent"),
])
def test_bad_input_fails(cell, pair, words, capsys):
    assert run(cell, "--pair", pair, "--percent", "5") == 1
    assert words in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    assert balance.main([str(tmp_path / "absent.spice"), "--cell", "x", "--pair", "P:Q", "--percent", "5"]) == 1
    assert "cannot read" in capsys.readouterr().out


def test_bad_pair_argument_refused():
    with pytest.raises(SystemExit):
        run("on_limit", "--pair", "GP", "--percent", "5")


def test_net_names_compare_without_case():
    # signoff writes the matched inner nets of a layout in lower case
    pairs, nets = balance.capacitances(CASES, "lower_case")
    assert balance.capacitance(pairs, nets, "P", "VSS") == pytest.approx(8.759e-15)
    assert balance.capacitance(pairs, nets, "Q") == pytest.approx(8.827e-15)
    assert run("lower_case", "--pair", "P:Q", "--femtofarads", "0.3") == 0
    assert run("lower_case", "--pair", "P:Q", "--femtofarads", "0.031") == 1


def test_total_against_an_ngspice_probe(tmp_path):
    # a 1 V AC source on one net, every other net held at ground, draws j 2 pi f C of the net's total
    pairs, nets = balance.capacitances(CASES, "wiring")
    body = [f".include {CASES}", "vprobe p 0 dc 0 ac 1", "x1 p 0 0 0 0 wiring",
            ".control", "ac lin 1 1meg 1meg", "let farads = imag(-i(vprobe)) / (2 * pi * 1e6)",
            "echo probe $&farads", ".endc"]
    log = simulate(tmp_path, "tt", body)
    probe = float(re.search(r"(?m)^probe (\S+)$", log)[1])
    assert probe == pytest.approx(balance.capacitance(pairs, nets, "P"), rel=1e-3)
    assert probe == pytest.approx(5.22e-15, rel=1e-3)
