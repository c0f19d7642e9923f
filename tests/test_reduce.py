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


# a meshed supply

SUPPLY = CASES / "extraction" / "reduce_supply.spice"
QUIET = CASES / "extraction" / "reduce_quiet.spice"
LOOP_OHMS = 600         # Rw3, the tap diffusion beside the metal
METAL_OHMS = 3 * 0.4    # Rw0 to Rw2 in series


def supply_reduced(tmp_path, source=SUPPLY, **options):
    counts = reduce.reduce(source, tmp_path / "out.spice", **options)
    netlist = read_netlist(tmp_path / "out.spice")
    return {tuple(sorted((a, b))): ohms for _, a, b, ohms in netlist.resistors}, netlist, counts


def test_a_dummy_on_supply_mesh_nodes_goes(tmp_path):
    _, netlist, counts = supply_reduced(tmp_path, supplies=("VSS",))
    assert [name for name, _, _ in netlist.devices] == ["X0"] and counts["dropped"] == 1


def test_the_supply_metal_is_not_merged(tmp_path):
    resistors, netlist, counts = supply_reduced(tmp_path, supplies=("VSS",))
    assert counts["pruned"] == 1
    assert resistors == pytest.approx({("VSS", "VSS__3"): METAL_OHMS})
    assert netlist.devices[0][1] == ["OUT", "IN", "VSS__3", "VSS__3"]


def test_without_the_option_the_metal_merges_away(tmp_path):
    resistors, netlist, _ = supply_reduced(tmp_path)
    assert resistors == pytest.approx({("VSS", "VSS__4"): 700})
    assert netlist.devices[0][1][2] == "VSS"


@pytest.mark.parametrize("factor, pruned", [(0.99, True), (1.01, False)])
def test_the_loop_is_pruned_from_the_limit(tmp_path, factor, pruned):
    resistors, _, counts = supply_reduced(tmp_path, supplies=("VSS",), prune_ohms=LOOP_OHMS * factor)
    inner = 1 / (1 / (METAL_OHMS - 0.4) + 1 / LOOP_OHMS)
    assert counts["pruned"] == (1 if pruned else 0)
    assert resistors[("VSS", "VSS__3")] == pytest.approx(METAL_OHMS if pruned else 0.4 + inner, rel=1e-5)


def test_the_spanning_tree_keeps_a_body_tied_by_diffusion_alone():
    kept, pruned = reduce.prune(read_netlist(SUPPLY).resistors, ("VSS",), 1)
    assert [name for name, *_ in kept] == ["Rw0", "Rw1", "Rw2", "Rw4"] and pruned == 1


@pytest.mark.parametrize("first, second, target", [(10, 20, "VSS__1"), (20, 10, "VSS__2")])
def test_quiet_pins_move_to_the_neighbour_of_most_conductance(tmp_path, first, second, target):
    text = QUIET.read_text().replace("VSS__1 10", f"VSS__1 {first}").replace("VSS__2 20", f"VSS__2 {second}")
    (tmp_path / "quiet.spice").write_text(text)
    resistors, netlist, counts = supply_reduced(tmp_path, tmp_path / "quiet.spice", supplies=("VSS",))
    assert counts["moved"] == 1
    assert [nodes[3] for _, nodes, _ in netlist.devices] == [target, target]
    assert resistors == pytest.approx({("VSS", "VSS__1"): 1, ("VSS", "VSS__2"): 1, ("VSS__1", "VSS__2"): 30})


def test_a_node_with_a_current_pin_stays(tmp_path):
    text = QUIET.read_text().replace("X1 OUT IN VSS__2 VSS__3", "X1 OUT IN VSS__3 VSS__3")
    (tmp_path / "quiet.spice").write_text(text)
    _, netlist, counts = supply_reduced(tmp_path, tmp_path / "quiet.spice", supplies=("VSS",))
    assert counts["moved"] == 0 and netlist.devices[1][1][2:] == ["VSS__3", "VSS__3"]


def test_quiet_pins_stay_without_the_option(tmp_path):
    _, netlist, counts = supply_reduced(tmp_path, QUIET, merge_ohms=0)
    assert counts["moved"] == 0 and [nodes[3] for _, nodes, _ in netlist.devices] == ["VSS__3", "VSS__3"]


def test_a_device_of_unknown_pins_on_a_supply_fails(tmp_path):
    text = SUPPLY.read_text().replace(".ends supply", "X2 VSS__4 OUT sky130_fd_pr__diode_pw2nd_05v5 area=1\n.ends supply")
    (tmp_path / "supply.spice").write_text(text)
    with pytest.raises(ExtractionError, match="which of its pins carry current is not known"):
        reduce.reduce(tmp_path / "supply.spice", tmp_path / "out.spice", supplies=("VSS",))


def test_the_supply_keeps_its_dc_resistance_when_nothing_is_pruned(tmp_path, ngspice):
    deck = ".include {}\nvin in 0 0\nvout out 0 0\nX1 in out 0 supply\nidrive 0 x1.vss__3 1m\n" \
           ".control\nop\nlet ohms = v(x1.vss__3) / 1m\nprint ohms\n.endc"
    reduce.reduce(SUPPLY, tmp_path / "out.spice", supplies=("VSS",), prune_ohms=1e6)
    assert ngspice(deck.format(SUPPLY))["ohms"] == pytest.approx(ngspice(deck.format(tmp_path / "out.spice"))["ohms"],
                                                                rel=1e-5)


def test_a_supply_that_is_no_port_fails(tmp_path):
    with pytest.raises(ExtractionError, match="VDD is not a port"):
        reduce.reduce(SUPPLY, tmp_path / "out.spice", supplies=("VDD",))


@pytest.mark.parametrize("line", ["Rw3 VSS__1 VSS__3 x600", "Rw3 VSS__1 VSS__3 0", "Rw3 VSS__1 VSS__3"])
def test_a_garbled_supply_resistor_fails(tmp_path, line):
    (tmp_path / "supply.spice").write_text(SUPPLY.read_text().replace("Rw3 VSS__1 VSS__3 600", line))
    with pytest.raises(ExtractionError):
        reduce.reduce(tmp_path / "supply.spice", tmp_path / "out.spice", supplies=("VSS",), prune_ohms=1e6)


def test_the_command_takes_a_supply_and_refuses_a_zero_prune(tmp_path, capsys):
    out = tmp_path / "out.spice"
    assert reduce.main([str(SUPPLY), str(out), "--supplies", "VSS"]) == 0
    assert "1 supply resistors pruned" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        reduce.main([str(SUPPLY), str(out), "--supplies", "VSS", "--prune-ohms", "0"])
