"""Reduction of an rc netlist: shorted dummies, fast mesh nodes and tiny resistors."""

import pytest

from mazetta.extraction import reduce
from mazetta.extraction.rc import ExtractionError, read_netlist

from conftest import CASES

CHAIN = CASES / "extraction" / "reduce_chain.spice"
# OUT__1 sees 1/100 + 1/300 S and 4 fF, a time constant of 0.3 ps
CHAIN_TAU_PS = 4e-15 / (1 / 100 + 1 / 300) * 1e12


def reduced(tmp_path, **options):
    counts = reduce.reduce(CHAIN, tmp_path / "out.spice", **options)
    return read_netlist(tmp_path / "out.spice"), counts


def test_a_shorted_dummy_goes_and_a_working_device_stays(tmp_path):
    netlist, counts = reduced(tmp_path, tau_ps=0, merge_ohms=0)
    assert [name for name, _, _ in netlist.devices] == ["X0"] and counts["dropped"] == 1


def test_a_chain_node_becomes_the_series_resistance(tmp_path):
    netlist, counts = reduced(tmp_path, tau_ps=CHAIN_TAU_PS * 1.01, merge_ohms=0)
    assert counts["eliminated"] == 1
    (_, a, b, ohms), = netlist.resistors
    assert {a, b} == {"OUT", "OUT__2"} and ohms == pytest.approx(400)


def test_its_capacitance_goes_to_its_neighbours_by_conductance(tmp_path):
    netlist, _ = reduced(tmp_path, tau_ps=CHAIN_TAU_PS * 1.01, merge_ohms=0)
    caps = {tuple(sorted((a, b))): farads for _, a, b, farads, _ in netlist.capacitors}
    # three quarters of each capacitor to OUT (100 ohm), a quarter to OUT__2 (300 ohm)
    assert caps[("OUT", "VSS")] == pytest.approx(2e-15 + 0.75e-15)
    assert caps[("OUT__2", "VSS")] == pytest.approx(0.25e-15)
    assert caps[("IN", "OUT")] == pytest.approx(2.25e-15)
    assert caps[("IN", "OUT__2")] == pytest.approx(0.75e-15)
    assert sum(caps.values()) == pytest.approx(6e-15)


def test_a_node_just_slower_than_tau_stays(tmp_path):
    netlist, counts = reduced(tmp_path, tau_ps=CHAIN_TAU_PS * 0.99, merge_ohms=0)
    assert counts["eliminated"] == 0 and len(netlist.resistors) == 2


def test_device_terminals_and_named_nodes_stay(tmp_path):
    netlist, _ = reduced(tmp_path, tau_ps=1e6, merge_ohms=0)
    nodes = {node for _, a, b, _ in netlist.resistors for node in (a, b)}
    assert nodes == {"OUT", "OUT__2"}


@pytest.mark.parametrize("ohms, merged", [(99.9, False), (100.1, True)])
def test_resistors_under_the_threshold_merge(tmp_path, ohms, merged):
    netlist, _ = reduced(tmp_path, tau_ps=0, merge_ohms=ohms)
    nodes = {node for _, a, b, _ in netlist.resistors for node in (a, b)}
    assert ("OUT__1" not in nodes) == merged
    if merged:
        (_, a, b, value), = netlist.resistors
        assert {a, b} == {"OUT", "OUT__2"} and value == pytest.approx(300)


@pytest.mark.parametrize("first, second", [(100, 300), (300, 100)])
def test_the_named_node_outlives_a_merge_in_either_order(tmp_path, first, second):
    text = CHAIN.read_text().replace("Rw0 OUT OUT__1 100", f"Rw0 OUT__1 OUT {first}").replace(
        "Rw1 OUT__1 OUT__2 300", f"Rw1 OUT__2 OUT__1 {second}")
    (tmp_path / "chain.spice").write_text(text)
    reduce.reduce(tmp_path / "chain.spice", tmp_path / "out.spice", tau_ps=0, merge_ohms=1000)
    netlist = read_netlist(tmp_path / "out.spice")
    assert netlist.resistors == [] and netlist.devices[0][1][0] == "OUT"


def test_the_reduction_keeps_the_dc_resistance(tmp_path, ngspice):
    # a second simulation: the port-to-device resistance of the mesh, before and after
    deck = ".include {}\nvin in 0 0\nvout out 0 0\nX1 in out 0 chain\nidrive 0 x1.out__2 1m\n" \
           ".control\nop\nlet ohms = v(x1.out__2) / 1m\nprint ohms\n.endc"
    reduce.reduce(CHAIN, tmp_path / "out.spice", tau_ps=1e6, merge_ohms=0)
    assert ngspice(deck.format(CHAIN))["ohms"] == pytest.approx(400, rel=1e-6)
    assert ngspice(deck.format(tmp_path / "out.spice"))["ohms"] == pytest.approx(400, rel=1e-6)


@pytest.mark.parametrize("line", ["Rw1 OUT__1 OUT__2 x300", "Rw1 OUT__1 OUT__2 0"])
def test_a_garbled_or_zero_resistor_fails(tmp_path, line):
    (tmp_path / "chain.spice").write_text(CHAIN.read_text().replace("Rw1 OUT__1 OUT__2 300", line))
    with pytest.raises(ExtractionError):
        reduce.reduce(tmp_path / "chain.spice", tmp_path / "out.spice", tau_ps=1e6, merge_ohms=0)


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert reduce.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "no netlist" in capsys.readouterr().err
