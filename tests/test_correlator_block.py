import klayout.db as kdb
import pytest

from conftest import ROOT
from mazetta.blocks.correlator import description, layout, schematic
from mazetta.primitives import cells as cell_list

BUILT = ROOT / "build" / "correlator"


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    design, inverter = description.load()
    path = tmp_path_factory.mktemp("block") / "cells.toml"
    path.write_text(description.cell_list(design, inverter))
    return cell_list.load(path), description.instances(design)


def test_every_instance_names_each_port_of_its_cell(block):
    cells, instances = block
    text = schematic.netlist(cells, instances)
    for instance in instances:
        assert sorted(instance.nets) == sorted(schematic.ports_of(text, instance.cell)), instance.name


def test_block_subcircuit_has_the_ports_of_the_plan(block):
    text = schematic.netlist(*block)
    assert schematic.ports_of(text, "correlator") == list(description.PORTS)


def test_trim_pins_reach_no_device_yet(block):
    _, instances = block
    used = {net for instance in instances for net in instance.nets.values()}
    assert not used & set(description.UNCONNECTED)
    assert set(description.PORTS) - set(description.UNCONNECTED) <= used


def test_a_net_the_cell_does_not_have_fails(block):
    cells, instances = block
    broken = [description.Instance(i.name, i.cell, {**i.nets, "X": "VSS"}) if i.name == "XRF" else i
              for i in instances]
    with pytest.raises(ValueError, match="do not match the ports"):
        schematic.netlist(cells, broken)


def test_a_record_without_the_switch_driver_fails(tmp_path):
    text = description.record.RECORD.read_text()
    start = text.index("[device.inverter_n]")
    end = text.index("[", start + 1)
    (tmp_path / "record.toml").write_text(text[:start] + text[end:])
    with pytest.raises(ValueError, match="inverter_n"):
        description.load(tmp_path / "record.toml")


def test_floorplan_is_symmetric_about_the_axis(block):
    placed, _ = layout.floorplan(*block)
    for name in ("XLOAD", "XRF", "XTAIL", "XCC", "XIC", "XGR"):
        x0, _, x1, _ = placed[name].bbox()
        assert abs(x0 + x1) <= 20, name
    left, right = placed["XQP"].bbox(), placed["XQN"].bbox()
    assert (left[0], left[2]) == (-right[2], -right[0]) and left[1] == right[1]


def _labels(path):
    if not path.is_file():
        pytest.fail(f"no block GDS at {path}; run make correlator")
    layout_db = kdb.Layout()
    layout_db.read(str(path))
    top = layout_db.cell("correlator")
    found = {}
    for index in layout_db.layer_indexes():
        info = layout_db.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (info.layer, info.datatype)
    return found


def test_ports_and_probed_nets_are_labelled_in_the_top_cell():
    labels = _labels(BUILT / "correlator.gds")
    assert set(description.PORTS) <= set(labels)
    assert {"GP", "GN", "SP", "SN", "OUTP", "OUTN"} <= set(labels)
    assert all(layer in (68, 69, 70, 71) for layer, _ in labels.values())


# trim DAC

def _dac_units(instances, fingers):
    """Sink units on each net, from the array's ports and its finger counts (two to a unit)."""
    units = {}
    for instance in instances:
        if instance.cell == "corr_dac_ring":
            for port, count in zip(("IN", *(f"OUT{index}" for index in range(1, 8))), fingers):
                units[instance.nets[port]] = units.get(instance.nets[port], 0) + count // 2
    return units


def test_dac_bits_are_binary_weighted(block):
    cells, instances = block
    units = _dac_units(instances, cells["corr_dac"][1].fingers)
    assert {bit: units[f"B{bit}"] for bit in range(6)} == {bit: 2**bit for bit in range(6)}
    assert units["DACG"] == 16
    assert units["VSS"] == 1


def test_dac_sinks_are_one_array_in_one_ring(block):
    cells, instances = block
    generator, params = cells["corr_dac"]
    assert generator == "mirror" and params.rows > 1
    assert params.fingers == (32, 64, 32, 16, 8, 4, 2, 2)
    assert [instance.name for instance in instances if instance.cell == "corr_dac_ring"] == ["XDAC"]
    assert cells["corr_dac_ring"][1].inner == "corr_dac"


def test_a_set_bit_steers_its_sinks_out_of_outp(block):
    _, instances = block
    by_name = {instance.name: instance for instance in instances}
    for bit in range(6):
        assert by_name[f"XSP{bit}"].nets["Z"] == "OUTP" and by_name[f"XSP{bit}"].nets["GN"] == f"TRIM{bit}"
        assert by_name[f"XSN{bit}"].nets["Z"] == "OUTN" and by_name[f"XSN{bit}"].nets["GN"] == f"TKB{bit}"
        # each pfet is held off, so that the nfet alone steers as the sink's cascode
        assert by_name[f"XSP{bit}"].nets["GP"] == by_name[f"XSN{bit}"].nets["GP"] == "VDD"
        assert by_name[f"XSP{bit}"].nets["A"] == by_name[f"XSN{bit}"].nets["A"] == f"B{bit}"


@pytest.mark.parametrize("series, pieces", [(22, 2), (27, 3), (12, 1), (24, 2)])
def test_dac_resistor_splits_into_equal_arrays(series, pieces):
    from dataclasses import replace
    design, _ = description.load()
    design = replace(design, dac_resistor=replace(design.dac_resistor, series=series))
    assert description.dac_resistor_pieces(design) == pieces


def test_dac_resistor_in_parallel_strings_fails():
    from dataclasses import replace
    design, _ = description.load()
    design = replace(design, dac_resistor=replace(design.dac_resistor, parallel=2))
    with pytest.raises(ValueError, match="series string"):
        description.dac_resistor_pieces(design)


def test_dac_too_wide_for_every_row_count_fails(monkeypatch):
    design, _ = description.load()
    monkeypatch.setattr(description, "DAC_WIDEST", 10.0)
    with pytest.raises(ValueError, match="within"):
        description.dac_rows(design)
