import tomllib

import klayout.db as kdb
import pytest

from mazetta.checks import net_capacitance
from mazetta.extraction import rc
from mazetta.tech.sky130.layers import DRAWING, LABEL

from conftest import CASES, PDK_ROOT

EXTRACTION = CASES / "extraction"
MAGICRC = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc"
MET1_OHM_SQUARE = 0.125
WIRE_SQUARES = 50 / 0.14       # the long case's extra met1 over the short one's


def draw(name, folder):
    """tests/cases/extraction/NAME.toml as folder/NAME.gds."""
    case = tomllib.loads((EXTRACTION / f"{name}.toml").read_text())
    layout = kdb.Layout()
    layout.dbu = 0.001
    for cell_name, content in case["cell"].items():
        cell = layout.create_cell(cell_name)
        for key, shapes in content.items():
            if key == "labels":
                for label in shapes:
                    layer = layout.layer(*LABEL[label["layer"]])
                    cell.shapes(layer).insert(kdb.DText(label["text"], kdb.DTrans(*label["at"])))
            else:
                for box in shapes:
                    cell.shapes(layout.layer(*DRAWING[key])).insert(kdb.DBox(*box))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def extract(name, folder, reference="wire_reference.spice", resistive=None):
    out = folder / f"{name}_rc.spice"
    counts = rc.extract(draw(name, folder), "wire", EXTRACTION / reference, out, folder / name,
                        supplies=("VSS",), resistive=resistive, magicrc=MAGICRC)
    return rc.read_netlist(out), counts


def resistance(netlist, net):
    return sum(ohms for _, a, _, ohms in netlist.resistors if a.split("__")[0] == net)


# Magic on a drawn case

def test_wire_takes_the_reference_names_and_ports(tmp_path):
    netlist, counts = extract("wire_short", tmp_path)
    assert netlist.name == "wire" and netlist.ports == ["IN", "OUT", "VSS"]
    (_, nodes, _), = netlist.devices
    assert nodes == ["OUT__1", "IN__1", "VSS", "VSS"]
    assert counts["meshed"] == ["IN", "OUT"]


def test_supply_is_not_meshed(tmp_path):
    netlist, _ = extract("wire_short", tmp_path)
    nodes = {node for _, a, b, _ in netlist.resistors for node in (a, b)}
    assert not [node for node in nodes if node.startswith("VSS")]


def test_wire_resistance_grows_with_the_met1_squares(tmp_path):
    short, _ = extract("wire_short", tmp_path)
    long, _ = extract("wire_long", tmp_path)
    grown = resistance(long, "OUT") - resistance(short, "OUT")
    assert grown == pytest.approx(WIRE_SQUARES * MET1_OHM_SQUARE, rel=0.01)
    assert resistance(long, "IN") == pytest.approx(resistance(short, "IN"))


def test_each_net_keeps_its_capacitance_only_total(tmp_path, capsys):
    extract("wire_long", tmp_path)
    code = net_capacitance.main([str(tmp_path / "wire_long_rc.spice"),
                                 "--reference", str(tmp_path / "wire_long" / "wire_flat_c.spice")])
    assert code == 0, capsys.readouterr().out


def test_resistive_keeps_only_the_named_nets(tmp_path):
    netlist, counts = extract("wire_short", tmp_path, resistive=["OUT"])
    assert counts["meshed"] == ["OUT"]
    (_, nodes, _), = netlist.devices
    assert nodes == ["OUT__1", "IN", "VSS", "VSS"]


def test_other_device_in_the_reference_fails(tmp_path):
    with pytest.raises(rc.ExtractionError, match="is not the reference's X0"):
        extract("wire_short", tmp_path, reference="wire_reference_wide.spice")


def test_unknown_resistive_net_fails(tmp_path):
    with pytest.raises(rc.ExtractionError, match="no net GATE"):
        extract("wire_short", tmp_path, resistive=["GATE"])


def test_missing_cell_fails(tmp_path):
    gds = draw("wire_short", tmp_path)
    with pytest.raises(rc.ExtractionError, match="no cell nowire"):
        rc.run_magic(gds, "nowire", tmp_path / "work", ("VSS",), MAGICRC)


# reading Magic's netlists

def test_continuations_and_floating_capacitors():
    netlist = rc.read_netlist(EXTRACTION / "magic_rc.spice")
    assert netlist.ports == ["A", "B", "VSS"]
    (name, nodes, what), = netlist.devices
    assert nodes == ["A.t0", "B", "VSS", "VSS"]
    assert what[0] == "sky130_fd_pr__nfet_01v8" and what[-1] == "l=0.15"
    assert netlist.resistors == [("R0", "A", "A.t0", 12.5)]
    assert [floating for *_, floating in netlist.capacitors] == [False, False, True]
    assert netlist.capacitors[2][3] == pytest.approx(0.1e-15)


def test_garbled_line_fails():
    with pytest.raises(rc.ExtractionError, match="magic_rc_garbled.spice:7"):
        rc.read_netlist(EXTRACTION / "magic_rc_garbled.spice")


def test_node_names_to_nets():
    nets = {"OUTP", "a_12_n34#"}
    assert rc.net_of("OUTP.n3", nets) == "OUTP"
    assert rc.net_of("a_12_n34.t0", nets) == "a_12_n34#"
    with pytest.raises(rc.ExtractionError):
        rc.net_of("a_56_n78.t0", nets)


# names from the reference

def device(*nodes):
    return ("X0", list(nodes), ["sky130_fd_pr__nfet_01v8", "w=1", "l=0.15"])


def test_names_follow_the_reference_device_by_device():
    ours = rc.Netlist("flat", [], [device("a_1_2#", "GRP", "VSS", "VSS")])
    theirs = rc.Netlist("blk", ["VSS"], [device("b5", "grp", "VSS", "VSS")])
    assert rc.reference_names(ours, theirs) == {"a_1_2#": "b5", "GRP": "grp", "VSS": "VSS"}


def test_two_nets_on_one_reference_name_fail():
    ours = rc.Netlist("flat", [], [device("A", "B", "VSS", "VSS")])
    theirs = rc.Netlist("blk", [], [device("A", "A", "VSS", "VSS")])
    with pytest.raises(rc.ExtractionError, match="are all A"):
        rc.reference_names(ours, theirs)


def test_one_net_on_two_reference_names_fails():
    ours = rc.Netlist("flat", [], [device("A", "A", "VSS", "VSS")])
    theirs = rc.Netlist("blk", [], [device("A", "B", "VSS", "VSS")])
    with pytest.raises(rc.ExtractionError, match="net A is A"):
        rc.reference_names(ours, theirs)


# spreading the capacitance

def mesh():
    nodes = {"A": [rc.Node("A", 1, 0, 0), rc.Node("A.n0", 1, 10, 0), rc.Node("A.n1", 2, 20, 0)],
             "B": [rc.Node("B", 1, 0, 5), rc.Node("B.n0", 3, 20, 5)],
             "VSS": [rc.Node("VSS", 1, 0, 0)]}
    out = {"A": "A", "A.n0": "A__1", "A.n1": "A__2", "B": "B", "B.n0": "B__1", "VSS": "VSS"}
    return nodes, out


def test_spread_follows_the_weights_and_keeps_totals():
    nodes, out = mesh()
    pieces = rc.spread([("C0", "A", "VSS", 4e-15, False), ("C1", "A", "B", 2e-15, False),
                        ("C2", "VSS", "B", 8e-15, False)], nodes, out)
    assert pieces == pytest.approx({("A", "VSS"): 1e-15, ("A__1", "VSS"): 1e-15, ("A__2", "VSS"): 2e-15,
                                    ("B", "VSS"): 2e-15, ("B__1", "VSS"): 6e-15, ("A", "B"): 2e-15})


def test_net_kept_whole_takes_its_capacitors_at_one_node():
    nodes, out = mesh()
    out.update({"B.n0": "B"})
    pieces = rc.spread([("C0", "B", "VSS", 4e-15, False), ("C1", "A", "B", 2e-15, False)], nodes, out)
    assert pieces == pytest.approx({("B", "VSS"): 4e-15, ("A", "B"): 0.5e-15, ("A__1", "B"): 0.5e-15,
                                    ("A__2", "B"): 1e-15})


def test_capacitor_on_one_net_fails():
    nodes, out = mesh()
    with pytest.raises(rc.ExtractionError, match="both ends on A"):
        rc.spread([("C0", "A", "A", 1e-15, False)], nodes, out)
