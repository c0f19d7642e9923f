import klayout.db as kdb
import pytest

from mazetta.tech.sky130.library import LIBRARY

from mazetta.primitives import cells, inverter
from mazetta.tech.sky130 import templates
from mazetta.tech.sky130.export import flatten
from mazetta.tech.sky130.rules import nm


def params(n_width=420, p_width=840, length=150, fingers=1, name="inverter_t"):
    return inverter.CmosParams(name=name, n_width=n_width, p_width=p_width, length=length, fingers=fingers)


def _region(boxes, layer):
    region = kdb.Region()
    for box in boxes:
        if box.layer == layer and box.purpose == "drawing":
            region.insert(kdb.Box(box.x0, box.y0, box.x1, box.y1))
    return region.merged()


# geometry

@pytest.mark.parametrize("p", [params(), params(1000, 2000, 180, 3), params(650, 1005, 500, 2)])
def test_wells_and_taps(p):
    boxes = flatten(inverter.layout(p))
    diff, tap = _region(boxes, "diff"), _region(boxes, "tap")
    nwell, nsdm, psdm = _region(boxes, "nwell"), _region(boxes, "nsdm"), _region(boxes, "psdm")
    n_diff, p_diff = diff & nsdm, diff & psdm
    n_tap, p_tap = tap & nsdm, tap & psdm
    assert n_diff.count() == p_diff.count() == n_tap.count() == p_tap.count() == 1

    # pfet and n-tap inside one n-well, nfet and p-tap outside it
    assert nwell.count() == 1
    assert (p_diff.sized(nm("diff/tap.8")) - nwell).is_empty()
    assert (n_tap.sized(nm("diff/tap.10")) - nwell).is_empty()
    assert (n_diff.sized(nm("diff/tap.9")) & nwell).is_empty()
    assert (p_tap.sized(nm("diff/tap.11")) & nwell).is_empty()
    assert nwell.width_check(nm("nwell.1")).is_empty()

    # stacked from the bottom: p-tap, nfet, pfet, n-tap
    levels = [region.bbox().center().y for region in (p_tap, n_diff, p_diff, n_tap)]
    assert levels == sorted(levels)


def test_gate_contacts_keep_clear_of_the_p_diffusion():
    boxes = flatten(inverter.layout(params()))
    p_diff = _region(boxes, "diff") & _region(boxes, "psdm")
    poly_contacts = _region(boxes, "licon1") & _region(boxes, "npc")
    assert poly_contacts.count() == 1
    assert (poly_contacts.sized(nm("licon.9 + psdm.5a") - 1) & p_diff).is_empty()


def test_pfet_gate_row_stays_on_the_routing_grid():
    unit = LIBRARY.mos("p", 2, 840, 150, "bottom")
    gate = unit.pins()["g"]
    assert (gate.xy[0][1] + gate.xy[1][1]) // 2 == templates.GATE_ROW_Y


def test_devices_are_templates_and_gates_share_a_row():
    design = inverter.layout(params())
    devices = {inst.name: inst for inst in design.instances.values() if inst.name in ("MN", "MP")}
    assert devices["MN"].cellname.startswith("nmos") and devices["MP"].cellname.startswith("pmos")
    rows = [(inst.pins["g"].xy[0][1] + inst.pins["g"].xy[1][1]) // 2 for inst in devices.values()]
    assert rows[0] == rows[1]


def test_layout_and_netlist_count_the_same_fingers():
    p = params(1000, 2000, 180, 3)
    poly_fingers = [box for box in flatten(inverter.layout(p)) if box.layer == "poly" and box.width == p.length]
    devices = [line for line in inverter.netlist(p).splitlines() if line.startswith("X")]
    assert len(poly_fingers) == len(devices) == 2 * p.fingers


# netlist

@pytest.mark.parametrize("case, p", [
    ("inverter_dac.spice", params(name="inverter_dac")),
    ("inverter_f3.spice", params(1000, 2000, 180, 3, name="inverter_x3")),
])
def test_netlist_matches_hand_written(cases, case, p):
    assert inverter.netlist(p) == (cases / case).read_text()


# GDS

def test_gds_has_ports_on_metal(cases, tmp_path):
    assert cells.build(tmp_path, cases / "cells_inverter_small.toml") == ["inverter_dac", "inverter_x3"]
    for name in ("inverter_dac", "inverter_x3"):
        layout = kdb.Layout()
        layout.read(str(tmp_path / "gds" / f"{name}.gds"))
        top = layout.top_cell()
        labels = {}
        for layer_index in layout.layer_indexes():
            info = layout.get_info(layer_index)
            for shape in top.shapes(layer_index).each():
                if shape.is_text():
                    labels[shape.text.string] = (info.layer, info.datatype)
        assert labels == {"A": (68, 5), "Y": (69, 5), "VDD": (68, 5), "VSS": (68, 5)}
    assert (tmp_path / "spice" / "inverter_dac.spice").read_text() == (cases / "inverter_dac.spice").read_text()


# bad cell entries

@pytest.mark.parametrize("case, message", [
    ("cells_inverter_missing_key.toml", "p_width is missing"),
    ("cells_inverter_unknown_key.toml", "unknown keys drive"),
    ("cells_inverter_text_width.toml", "must be a number"),
    ("cells_inverter_narrow.toml", "below the 420 nm minimum"),
    ("cells_inverter_no_fingers.toml", "fingers must be a whole number"),
    ("cells_inverter_off_grid.toml", "10 nm grid"),
    ("cells_inverter_garbled.toml", "not valid TOML"),
])
def test_cell_list_refuses_bad_inverter(cases, case, message):
    with pytest.raises(ValueError, match=message):
        cells.load(cases / case)


@pytest.mark.parametrize("kwargs", [
    dict(fingers=0), dict(fingers=1.0), dict(n_width=300), dict(p_width=842), dict(length=100), dict(name="inv x"),
])
def test_inverter_refuses_bad_parameters(kwargs):
    values = dict(n_width=420, p_width=840, length=150, fingers=1, name="inverter_t")
    values.update(kwargs)
    with pytest.raises((ValueError, TypeError)):
        inverter.CmosParams(**values)
