import pytest

from mazetta.checks import net_capacitance

from conftest import CASES

EXTRACTION = CASES / "extraction"
REFERENCE = EXTRACTION / "reference.spice"


def check(name, capsys, reference=REFERENCE):
    code = net_capacitance.main([str(EXTRACTION / name), "--reference", str(reference)])
    lines = capsys.readouterr().out.splitlines()
    return code, lines


def test_sums_every_capacitor_on_a_net():
    totals = net_capacitance.capacitance(EXTRACTION / "inside.spice")
    assert totals["A"] == pytest.approx(12.119e-15)
    assert totals["VSS"] == pytest.approx(160.119e-15)
    assert set(totals) == {"A", "B", "VSS", "D"}


def test_just_inside_passes(capsys):
    code, lines = check("inside.spice", capsys)
    assert code == 0
    assert "PASS A: 12.119 fF against 12.000 fF, +0.992 %" in lines
    assert lines[-1].endswith("worst A at 0.992 %")


def test_just_past_fails(capsys):
    code, lines = check("past.spice", capsys)
    assert code == 1
    assert "FAIL A: 12.121 fF against 12.000 fF, +1.008 %" in lines
    assert lines[-1].startswith("FAIL")


@pytest.mark.parametrize("name, worst", [("a_worse.spice", "A"), ("b_worse.spice", "B")])
def test_worst_of_unequal_deviations_in_either_order(name, worst, capsys):
    code, lines = check(name, capsys)
    assert code == 0
    assert lines[0].startswith(f"PASS {worst}: ")
    assert lines[-1].endswith(f"worst {worst} at 0.800 %")


def test_net_missing_from_ours_fails(capsys):
    code, lines = check("missing_net.spice", capsys)
    assert code == 1
    assert "FAIL D: only in the reference (100.000 fF)" in lines


def test_net_missing_from_the_reference_fails(capsys):
    code, lines = check("extra_net.spice", capsys)
    assert code == 1
    assert "FAIL E: not in the reference (0.100 fF)" in lines


def test_names_differ_only_in_case(tmp_path, capsys):
    lower = tmp_path / "lower.spice"
    lower.write_text((EXTRACTION / "inside.spice").read_text().replace(" A", " a").replace(" B ", " b "))
    assert net_capacitance.main([str(lower), "--reference", str(REFERENCE)]) == 0


@pytest.mark.parametrize("name", ["garbled_value.spice", "garbled_short.spice", "garbled_source.spice",
                                  "no_capacitor.spice", "absent.spice"])
def test_unreadable_netlist_fails(name, capsys):
    code, lines = check(name, capsys)
    assert code == 1
    assert lines == [lines[0]] and lines[0].startswith("FAIL")


def test_unreadable_reference_fails(capsys):
    code, lines = check("inside.spice", capsys, reference=EXTRACTION / "garbled_value.spice")
    assert code == 1
    assert "garbled_value.spice:9" in lines[0]
