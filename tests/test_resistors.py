import gdstk
import pytest

from mazetta.primitives import cells, resistors
from mazetta.sizing.resistor import Unit
from mazetta.tech.sky130 import templates
from mazetta.tech.sky130.export import write_gds


def params(series=(3, 3), parallel=(2, 2), width=1410, length=2680, dummies=1, name="res_t"):
    return resistors.ResArrayParams(name=name, width=width, length=length, series=tuple(series),
                                    parallel=tuple(parallel), dummies=dummies)


def centroid(sequence, role):
    places = [index for index, unit in enumerate(sequence) if unit == role]
    return sum(places) / len(places)


# unit order

@pytest.mark.parametrize("series, parallel, dummies, expected", [
    ((1, 1), (1, 1), 1, "D" "AB" "D"),
    ((2, 2), (1, 1), 2, "DD" "ABAB" "DD"),
    ((3, 3), (2, 2), 1, "D" "ABABABABABAB" "D"),
    ((1, 1), (2, 1), 1, "D" "ABA" "D"),
    ((1, 1), (4, 2), 1, "D" "ABAABA" "D"),
])
def test_unit_sequence(series, parallel, dummies, expected):
    assert resistors.unit_sequence(params(series, parallel, dummies=dummies)) == expected


def test_equal_groups_are_turned_by_half_a_turn():
    p = params((3, 3), (2, 2))
    members = resistors.units(p)
    last = len(members) - 1
    swap = str.maketrans("AB", "BA")
    by_position = {unit.position: unit for unit in members}
    for unit in members:
        if unit.name.startswith("XA"):
            turned = by_position[last - unit.position]
            assert turned.name == unit.name.translate(swap)
            assert (turned.top, turned.bottom) == (unit.bottom.translate(swap), unit.top.translate(swap))


@pytest.mark.parametrize("parallel", [(4, 2), (2, 6), (6, 4)])
def test_unequal_even_groups_share_the_centre(parallel):
    sequence = resistors.unit_sequence(params((1, 1), parallel))
    assert centroid(sequence, "A") == centroid(sequence, "B") == (len(sequence) - 1) / 2


def _strings(members, group):
    """Paths from terminal 1 to terminal 2 through the group's units, each as a list of units."""
    edges = [(unit.bottom, unit.top, unit.name) for unit in members if unit.name[1] == group]
    paths = []

    def walk(node, used):
        if node == f"{group}2":
            paths.append(used)
            return
        for a, b, name in edges:
            if name in used:
                continue
            if a == node:
                walk(b, used + [name])
            elif b == node:
                walk(a, used + [name])

    walk(f"{group}1", [])
    return paths


@pytest.mark.parametrize("series, parallel", [((3, 3), (2, 2)), ((2, 5), (3, 1)), ((4, 4), (1, 1)), ((1, 2), (3, 2))])
def test_groups_are_strings_of_series_units_in_parallel(series, parallel):
    members = resistors.units(params(series, parallel))
    for index, group in enumerate("AB"):
        strings = _strings(members, group)
        assert len(strings) == parallel[index]
        assert all(len(path) == series[index] for path in strings)
        assert sorted(name for path in strings for name in path) == sorted(
            unit.name for unit in members if unit.name[1] == group)


def test_dummies_are_shorted_to_the_substrate():
    members = resistors.units(params(dummies=2))
    dummies = [unit for unit in members if unit.name.startswith("XD")]
    assert [unit.position for unit in dummies] == [0, 1, len(members) - 2, len(members) - 1]
    assert all(unit.bottom == unit.top == "B" for unit in dummies)


@pytest.mark.parametrize("series, parallel", [((3, 3), (2, 2)), ((2, 2), (1, 1)), ((1, 1), (2, 1))])
def test_no_two_groups_share_a_gap_between_terminals(series, parallel):
    p = params(series, parallel)
    for side in ("bottom", "top"):
        order = resistors._tracks(p, side)
        for lower, upper in zip(order, order[1:]):
            if lower is None or upper is None:
                continue
            groups = {lower[-1] if lower.startswith("chain_") else lower[0], upper[-1] if upper.startswith("chain_") else upper[0]}
            terminals = [net for net in (lower, upper) if not net.startswith("chain_")]
            assert not (len(terminals) == 2 and len(groups) == 2), f"{side}: {lower} next to {upper}"


# netlist

@pytest.mark.parametrize("case, p", [
    ("res_array_2s1p.spice", params((2, 2), (1, 1), 690, 6340, name="res_x")),
    ("res_array_unequal.spice", params((1, 1), (2, 1), 1410, 2680, name="res_y")),
])
def test_netlist_matches_hand_written(cases, case, p):
    assert resistors.netlist(p) == (cases / case).read_text()


# layout

def test_units_are_placed_in_sequence_order_at_one_pitch():
    p = params((3, 3), (2, 2))
    design = resistors.layout(p)
    placed = sorted((inst for inst in design.instances.values() if inst.cellname.startswith("xhigh_po")),
                    key=lambda inst: inst.xy[0])
    sequence = resistors.unit_sequence(p)
    assert len(placed) == len(sequence)
    assert all(inst.cellname == "xhigh_po_w1410_l2680" for inst in placed)
    roles = [next(ch for ch in inst.name[1:] if ch.isalpha()) for inst in placed]
    assert "".join(roles) == sequence
    pitch = templates.xhigh_po_pitch(1410)
    assert all(b.xy[0] - a.xy[0] == pitch for a, b in zip(placed, placed[1:]))


def test_every_port_is_labelled_on_metal(tmp_path):
    p = params((2, 2), (1, 1), 690, 6340, name="res_x")
    path = write_gds(resistors.layout(p), tmp_path / "res_x.gds")
    top = next(cell for cell in gdstk.read_gds(str(path)).cells if cell.name == "res_x")
    assert sorted(label.text for label in top.labels) == sorted(resistors.ports(p))
    assert {label.layer for label in top.labels} <= {68, 69}


def test_unit_template_geometry():
    drawing = templates.xhigh_po(1410, 2680)
    marker = drawing.on("polyres")[0]
    poly = drawing.on("poly")[0]
    assert marker.height == 2680
    assert marker.width == poly.width == 1410
    slots = drawing.on("licon1")
    assert all((slot.width, slot.height) == (190, 2000) for slot in slots)
    assert len(slots) == 4
    # each slot's inner edge is the marker's end
    assert {slot.y1 for slot in slots if slot.y0 < marker.y0} == {marker.y0}
    assert {slot.y0 for slot in slots if slot.y0 > marker.y0} == {marker.y1}


@pytest.mark.parametrize("width, slots", [(350, 1), (690, 1), (1410, 2), (2850, 4), (5730, 8)])
def test_slot_count_follows_width(width, slots):
    assert len(templates.xhigh_po(width, 2000).on("licon1")) == 2 * slots


# cell entries

def test_cell_list_reads_an_array(cases):
    _, p = cells.load(cases / "cells_res_arrays.toml")["res_pair"]
    assert (p.width, p.length, p.series, p.parallel, p.dummies) == (1410, 2680, (3, 3), (12, 12), 1)


@pytest.mark.parametrize("case, message", [
    ("cells_res_missing_series.toml", "series is missing"),
    ("cells_res_unknown_key.toml", "unknown keys connection"),
    ("cells_res_series_not_list.toml", "must be a list"),
    ("cells_res_zero_parallel.toml", "at least 1"),
    ("cells_res_bad_width.toml", "not a res_xhigh_po width"),
    ("cells_res_off_grid.toml", "off the 5 nm grid"),
    ("cells_res_group_counts.toml", "one entry per group"),
    ("cells_res_garbled.toml", "must be a number"),
    ("cells_res_short.toml", "at least 500 nm"),
])
def test_bad_entries_fail(cases, case, message):
    with pytest.raises(ValueError, match=message):
        cells.load(cases / case)


# hand calculation against the signoff run at tt

@pytest.mark.parametrize("cell, width, length, series, parallel", [
    ("load", 5.73, 8.99, 1, 4),
    ("gate", 5.73, 2.38, 1, 1),
    ("int", 0.69, 6.34, 2, 1),
])
def test_array_resistance_against_sheet_and_heads(bench_log, cell, width, length, series, parallel):
    """Sheet resistance times squares plus two heads per unit, from the model card, within 5 percent."""
    figures = bench_log("primitives", "resistors", "tt")
    hand = Unit(width, length).ohms() * series / parallel
    for group in "ab":
        measured = figures[f"r{group}_{cell}_ohms"]
        assert measured == pytest.approx(hand, rel=0.05), f"{cell} {group}: {measured:.1f} ohm against {hand:.1f}"
