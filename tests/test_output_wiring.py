"""The output wiring reader, on small netlists written for it in tests/cases/wiring."""

from pathlib import Path

import pytest

from mazetta.checks import output_wiring

CASES = Path(__file__).parent / "cases" / "wiring"


def test_just_over_the_budget_fails(capsys):
    assert output_wiring.main([str(CASES / "just_over.spice")]) == 1
    assert "FAIL OUTP: 15.01 fF" in capsys.readouterr().out


def test_just_under_the_budget_passes():
    assert output_wiring.main([str(CASES / "just_under.spice")]) == 0


@pytest.mark.parametrize("case, worst, other", [("p_worse", "OUTP", "OUTN"), ("n_worse", "OUTN", "OUTP")])
def test_the_larger_output_is_reported_first(case, worst, other):
    measured = output_wiring.outputs(CASES / f"{case}.spice")
    assert [output.name for output in measured] == [worst, other]
    assert measured[0].femtofarads == pytest.approx(12.0)
    assert measured[1].femtofarads == pytest.approx(8.0)


def test_coupling_between_the_outputs_counts_on_both():
    measured = {output.name: output.femtofarads for output in output_wiring.outputs(CASES / "p_worse.spice")}
    assert measured == pytest.approx({"OUTP": 12.0, "OUTN": 8.0})


def test_a_meshed_net_counts_all_its_nodes():
    measured = {output.name: output.femtofarads for output in output_wiring.outputs(CASES / "meshed.spice")}
    assert measured == pytest.approx({"OUTP": 14.0, "OUTN": 10.0})


def test_a_missing_output_fails(capsys):
    assert output_wiring.main([str(CASES / "missing_net.spice")]) == 1
    assert "FAIL OUTN: not in the netlist" in capsys.readouterr().out


def test_a_garbled_line_fails(capsys):
    assert output_wiring.main([str(CASES / "garbled.spice")]) == 1
    assert "not a line of an extracted netlist" in capsys.readouterr().out


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert output_wiring.main([str(tmp_path / "none.spice")]) == 1
    assert "no netlist" in capsys.readouterr().out


def test_a_listed_miss_is_open(capsys):
    assert output_wiring.main([str(CASES / "just_over.spice"), "--pending", str(CASES / "pending_listed")]) == 0
    assert "OPEN" in capsys.readouterr().out


def test_a_miss_listed_under_another_key_fails():
    assert output_wiring.main([str(CASES / "just_over.spice"), "--pending", str(CASES / "pending_other")]) == 1


def test_a_listed_missing_net_still_fails():
    assert output_wiring.main([str(CASES / "missing_net.spice"), "--pending", str(CASES / "pending_listed")]) == 1


@pytest.mark.parametrize("pending", ["pending_garbled", "no_such_list"])
def test_a_garbled_or_missing_pending_list_fails(pending):
    assert output_wiring.main([str(CASES / "just_over.spice"), "--pending", str(CASES / pending)]) == 1
