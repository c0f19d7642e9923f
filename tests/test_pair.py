import klayout.db as kdb
import pytest

from mazetta.primitives import cells, pair
from mazetta.tech.sky130.export import flatten


def params(fingers=8, width=3250, length=150, dummies=1, name="pair_t"):
    return pair.PairParams(name=name, width=width, length=length, fingers=fingers, dummies=dummies)


# finger order

@pytest.mark.parametrize("fingers, dummies, expected", [
    (4, 1, "D" "ABBA" "D"),
    (8, 1, "D" "ABBA" "BAAB" "D"),
    (12, 2, "DD" "ABBA" "BAAB" "ABBA" "DD"),
    (16, 1, "D" "ABBA" "BAAB" "ABBA" "BAAB" "D"),
])
def test_unit_sequence(fingers, dummies, expected):
    assert pair.unit_sequence(params(fingers, dummies=dummies)) == expected


@pytest.mark.parametrize("fingers", [4, 8, 12])
def test_halves_share_one_centroid(fingers):
    sequence = pair.unit_sequence(params(fingers))
    centre = {role: sum(i for i, r in enumerate(sequence) if r == role) / sequence.count(role) for role in "AB"}
    assert centre["A"] == centre["B"] == (len(sequence) - 1) / 2


@pytest.mark.parametrize("fingers, dummies", [(4, 1), (8, 1), (12, 2)])
def test_layout_places_units_in_sequence_order(fingers, dummies):
    p = params(fingers, dummies=dummies)
    design = pair.layout(p)
    units = sorted((inst for inst in design.instances.values() if inst.cellname.startswith("nmos")),
                   key=lambda inst: inst.xy[0])
    gate_side = {"A": "t", "B": "b", "D": "b"}
    sequence = pair.unit_sequence(p)
    assert len(units) == len(sequence)
    for role, inst in zip(sequence, units):
        assert inst.name.endswith(role)
        assert inst.cellname.endswith("_" + gate_side[role])
    pitch = units[1].xy[0] - units[0].xy[0]
    assert all(b.xy[0] - a.xy[0] == pitch for a, b in zip(units, units[1:]))


def test_fingers_follow_the_units():
    names = [finger.name[:2] for finger in pair.fingers(params(4))]
    assert names == ["XD", "XD", "XA", "XA", "XB", "XB", "XB", "XB", "XA", "XA", "XD", "XD"]


# netlist

@pytest.mark.parametrize("case, p", [
    ("pair_f4.spice", params(4, 1000, 150, name="pair_small")),
    ("pair_f8.spice", params(8, 2500, 300, name="pair_wide")),
])
def test_netlist_matches_hand_written(cases, case, p):
    assert pair.netlist(p) == (cases / case).read_text()


def test_layout_and_netlist_count_the_same_fingers():
    p = params(8)
    poly_fingers = [box for box in flatten(pair.layout(p)) if box.layer == "poly" and box.width == p.length]
    assert len(poly_fingers) == len(pair.fingers(p)) == 2 * len(pair.unit_sequence(p))


# bad generator input

@pytest.mark.parametrize("kwargs", [
    dict(fingers=6), dict(fingers=0), dict(width=300), dict(length=100), dict(dummies=0),
    dict(width=3252), dict(name="pair x"), dict(fingers=8.0),
])
def test_pair_refuses_bad_parameters(kwargs):
    values = dict(fingers=8, width=3250, length=150, dummies=1, name="pair_t")
    values.update(kwargs)
    with pytest.raises((ValueError, TypeError)):
        pair.PairParams(**values)


def test_narrow_fingers_leave_too_few_tracks():
    with pytest.raises(ValueError, match="tracks"):
        pair.layout(params(4, width=700))


@pytest.mark.parametrize("case, message", [
    ("cells_missing_key.toml", "length is missing"),
    ("cells_garbled.toml", "not valid TOML"),
    ("cells_nokit.toml", "nokit"),
    ("cells_bad_fingers.toml", "multiple of 4"),
    ("cells_unknown_generator.toml", "unknown generator"),
    ("cells_off_grid.toml", "off the 5 nm grid"),
    ("cells_text_width.toml", "must be a number"),
    ("cells_unknown_key.toml", "unknown keys"),
    ("cells_empty.toml", "names no"),
])
def test_cell_list_refuses_bad_input(cases, case, message):
    with pytest.raises(ValueError, match=message):
        cells.load(cases / case)


def test_missing_cell_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cells.load(tmp_path / "absent.toml")


def test_project_cell_list_reads():
    import tomllib
    from conftest import ROOT

    loaded = cells.load()
    signed = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["library"]["cells"]
    assert sorted(loaded) == sorted(signed)
    assert loaded["pair_rf"][1] == pair.PairParams("pair_rf", 9900, 150, 8)


# GDS written from the description

def test_gds_has_ports_on_metal(cases, tmp_path):
    built = cells.build(tmp_path, cases / "cells_two_pairs.toml")
    assert built == ["pair_small", "pair_wide"]
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "pair_wide.gds"))
    top = layout.top_cell()
    assert top.name == "pair_wide"
    labels = {}
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        for shape in top.shapes(layer_index).each():
            if shape.is_text():
                labels[shape.text.string] = (info.layer, info.datatype)
    assert labels == {"DA": (69, 5), "DB": (69, 5), "S": (69, 5), "GA": (68, 5), "GB": (68, 5), "B": (68, 5)}
    assert (tmp_path / "spice" / "pair_wide.spice").read_text() == (cases / "pair_f8.spice").read_text()


def test_gds_build_refuses_unknown_cell(cases, tmp_path):
    with pytest.raises(ValueError, match="pair_none"):
        cells.build(tmp_path, cases / "cells_two_pairs.toml", only=["pair_none"])


def test_vias_are_not_stacked_twice():
    design = pair.layout(params(8))
    spots = [(inst.cellname, tuple(inst.xy)) for inst in design.instances.values() if inst.cellname.startswith("via")]
    assert len(spots) == len(set(spots))
