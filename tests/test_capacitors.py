import re
from pathlib import Path

import klayout.db as kdb
import pytest

from mazetta import runs
from mazetta.primitives import capacitors, cells
from mazetta.sizing.resistor import MIM_DENSITY, MIM_DW, mim
from mazetta.tech.sky130 import rules
from mazetta.tech.sky130.export import flatten

ROOT = Path(__file__).resolve().parents[1]

# the signoff run that the hand calculation is held against
SIGNOFF_LOG = ROOT / "build/signoff/primitives/spec/capacitors/tt/run.log"

# bench figure prefix of each cell in benches/capacitors.sp
BENCH_NAMES = {"cap_integrator": "integrator", "cap_coupling": "coupling"}
HAND_TOLERANCE_PCT = 5.0


def params(unit=3000, columns=2, rows="ABBA", name="cap_t"):
    return capacitors.CapArrayParams(name=name, unit=unit, columns=columns, rows=rows)


def _placed_units(p):
    """(role, column, row) of every capacitor unit in the layout, from the instance names and places."""
    found = []
    for instance in capacitors.layout(p).instances.values():
        if not instance.cellname.startswith(("capm_unit", "capm_dummy")):
            continue
        role = instance.name[1]
        assert (role == "D") == instance.cellname.startswith("capm_dummy")
        found.append((role, int(instance.xy[0]) // p.pitch, int(instance.xy[1]) // p.pitch))
    return found


# unit order

@pytest.mark.parametrize("columns, rows, expected", [
    (2, "ABBA", ["DDDD", "DAAD", "DBBD", "DBBD", "DAAD", "DDDD"]),
    (3, "BBAABB", ["DDDDD", "DBBBD", "DBBBD", "DAAAD", "DAAAD", "DBBBD", "DBBBD", "DDDDD"]),
])
def test_unit_grid(columns, rows, expected):
    assert capacitors.unit_grid(params(columns=columns, rows=rows)) == expected


@pytest.mark.parametrize("columns, rows", [(2, "ABBA"), (4, "ABBA"), (3, "BBAABB"), (2, "ABBAABBA")])
def test_groups_share_one_centroid_as_placed(columns, rows):
    placed = _placed_units(params(columns=columns, rows=rows))
    centre = {}
    for group in "AB":
        spots = [(column, row) for role, column, row in placed if role == group]
        centre[group] = (sum(c for c, _ in spots) / len(spots), sum(r for _, r in spots) / len(spots))
    assert centre["A"] == centre["B"] == ((columns + 1) / 2, (len(rows) + 1) / 2)


@pytest.mark.parametrize("columns, rows", [(2, "ABBA"), (4, "ABBA"), (3, "BBAABB")])
def test_dummy_ring_is_complete(columns, rows):
    placed = {(column, row): role for role, column, row in _placed_units(params(columns=columns, rows=rows))}
    width, height = columns + 2, len(rows) + 2
    assert len(placed) == width * height
    for (column, row), role in placed.items():
        on_ring = column in (0, width - 1) or row in (0, height - 1)
        assert (role == "D") == on_ring, (column, row)


def test_every_ring_neighbour_pair_is_linked():
    p = params(columns=3, rows="ABBA")
    design = capacitors.layout(p)
    links = [instance for instance in design.instances.values() if instance.cellname.startswith("capm_link")]
    width, height = p.columns + 2, len(p.rows) + 2
    assert len(links) == 2 * (width - 1) + 2 * (height - 1)


def test_ratio_follows_the_rows():
    assert params(rows="ABBA").ratio == 1
    assert params(rows="BBAABB").ratio == 0.5


@pytest.mark.parametrize("rows", ["ABBA", "BBAABB"])
def test_both_groups_see_mirrored_wiring(rows):
    p = params(columns=3, rows=rows)
    design = capacitors.layout(p)
    width = (p.columns + 2) * p.pitch
    wires = {"A": [], "B": []}
    for rect in design.rects.values():
        if rect.layer[0] not in ("met2", "met4"):
            continue
        (x0, y0), (x1, y1) = sorted(tuple(int(v) for v in point) for point in rect.xy)
        if x1 <= 0 or x0 >= width:
            group = "A" if x1 <= 0 else "B"
        else:
            group = p.rows[y0 // p.pitch - 1]
        wires[group].append((rect.layer[0], x0, x1, y1 - y0))
    mirror = lambda found: sorted((layer, width - x1, width - x0, height) for layer, x0, x1, height in found)
    joins = {group: [wire for wire in found if wire[2] - wire[1] == capacitors.JOIN] for group, found in wires.items()}
    strips = {group: [wire for wire in found if wire not in joins[group]] for group, found in wires.items()}
    assert len(joins["A"]) == len(joins["B"]) == 2
    assert mirror(joins["A"]) == sorted(joins["B"])
    assert len(strips["A"]) == 2 * p.rows.count("A") and len(strips["B"]) == 2 * p.rows.count("B")
    assert set(mirror(strips["A"])) == set(strips["B"])


# geometry against the rules

def _boxes(design, layer):
    return [box for box in flatten(design) if box.layer == layer and box.purpose == "drawing"]


def test_capm_squares_and_gaps():
    p = params(unit=5440, columns=4)
    squares = _boxes(capacitors.layout(p), "capm")
    assert len(squares) == (p.columns + 2) * (len(p.rows) + 2)
    assert all(box.width == box.height == p.unit for box in squares)
    xs = sorted({box.x0 for box in squares})
    assert all(b - a == p.pitch for a, b in zip(xs, xs[1:]))
    assert capacitors.GAP >= rules.nm("capm.11") + rules.nm("capm.3")
    assert capacitors.GAP >= rules.nm("capm.2b") + 2 * rules.nm("capm.3")


def test_via3_sit_in_capm_or_clear_of_it():
    design = capacitors.layout(params(unit=5440, columns=2))
    squares = _boxes(design, "capm")
    for cut in _boxes(design, "via3"):
        assert cut.width == cut.height == rules.nm("via3.1_a")
        margins = [min(cut.x0 - box.x0, box.x1 - cut.x1, cut.y0 - box.y0, box.y1 - cut.y1) for box in squares]
        if max(margins) >= 0:
            assert max(margins) >= rules.nm("capm.4")
        else:
            for box in squares:
                gap = max(box.x0 - cut.x1, cut.x0 - box.x1, box.y0 - cut.y1, cut.y0 - box.y1)
                assert gap >= rules.nm("capm.5")


def test_via2_clear_of_capm():
    design = capacitors.layout(params(unit=5440, columns=3))
    cuts = _boxes(design, "via2")
    assert cuts
    for cut in cuts:
        for box in _boxes(design, "capm"):
            gap = max(box.x0 - cut.x1, cut.x0 - box.x1, box.y0 - cut.y1, cut.y0 - box.y1)
            assert gap >= rules.nm("capm.8 - via2.4") + rules.nm("via2.4")


def test_smallest_unit_builds():
    smallest = -(-capacitors.SMALLEST_UNIT // 10) * 10
    assert _boxes(capacitors.layout(params(unit=smallest)), "capm")
    with pytest.raises(ValueError, match="below"):
        params(unit=smallest - 10)


# netlist

def test_netlist_matches_hand_written(cases):
    assert capacitors.netlist(params(name="cap_small")) == (cases / "cap_small.spice").read_text()


def test_netlist_counts_the_drawn_units():
    p = params(columns=3, rows="BBAABB")
    devices = [line for line in capacitors.netlist(p).splitlines() if line.startswith("X")]
    assert len(devices) == len(_boxes(capacitors.layout(p), "capm"))
    plates = {line.split()[0][1]: tuple(line.split()[1:3]) for line in devices}
    assert plates == {"A": ("TA", "BA"), "B": ("TB", "BB"), "D": ("D", "D")}
    assert sum(line.startswith("XA") for line in devices) * 2 == sum(line.startswith("XB") for line in devices)


# cell list entries

@pytest.mark.parametrize("case, message", [
    ("cells_cap_missing_rows.toml", "rows is missing"),
    ("cells_cap_garbled.toml", "not valid TOML"),
    ("cells_cap_bad_rows.toml", "pattern of A and B"),
    ("cells_cap_rows_number.toml", "pattern"),
    ("cells_cap_centroid.toml", "one centroid"),
    ("cells_cap_off_grid.toml", "off the 5 nm grid"),
    ("cells_cap_odd_unit.toml", "10 nm grid"),
    ("cells_cap_small_unit.toml", "below"),
    ("cells_cap_one_column.toml", "at least 2"),
    ("cells_cap_unknown_key.toml", "unknown keys"),
    ("cells_cap_text_unit.toml", "must be a number"),
])
def test_cell_list_refuses_bad_entries(cases, case, message):
    with pytest.raises(ValueError, match=message):
        cells.load(cases / case)


@pytest.mark.parametrize("kwargs", [
    dict(rows="A"), dict(rows="AB"), dict(rows=""), dict(rows="abba"), dict(columns=True),
    dict(unit=5440.0), dict(name="cap x"),
])
def test_array_refuses_bad_parameters(kwargs):
    values = dict(name="cap_t", unit=5440, columns=4, rows="ABBA")
    values.update(kwargs)
    with pytest.raises((ValueError, TypeError)):
        capacitors.CapArrayParams(**values)


def test_cell_list_reads_small_arrays(cases):
    loaded = cells.load(cases / "cells_cap_small.toml")
    assert loaded["cap_small"] == ("cap_array", params(name="cap_small"))
    assert loaded["cap_third"] == ("cap_array", params(4000, 3, "BBAABB", "cap_third"))


# GDS written from the description

def test_gds_has_ports_on_metal_at_their_wires(cases, tmp_path):
    assert cells.build(tmp_path, cases / "cells_cap_small.toml") == ["cap_small", "cap_third"]
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "cap_small.gds"))
    top = layout.top_cell()
    labels = {}
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        for shape in top.shapes(layer_index).each():
            if shape.is_text():
                labels[shape.text.string] = (info.layer, info.datatype, shape.text.x, shape.text.y)
    layers = {net: value[:2] for net, value in labels.items()}
    assert layers == {"TA": (71, 5), "TB": (71, 5), "BA": (69, 5), "BB": (69, 5), "D": (70, 5)}
    p = params(name="cap_small")
    pitch_um = p.pitch / 1000
    width = (p.columns + 2) * p.pitch * layout.dbu
    # TA and BA joins left of the array, TB and BB right of it, each label halfway up the A or B rows
    assert labels["TA"][2] * layout.dbu < 0 and labels["BA"][2] < labels["TA"][2]
    assert labels["TB"][2] * layout.dbu > width and labels["BB"][2] > labels["TB"][2]
    middle_y = (len(p.rows) + 2) / 2 * pitch_um
    for net in ("TA", "BA", "TB", "BB"):
        assert labels[net][3] * layout.dbu == pytest.approx(middle_y, abs=0.001)
    assert labels["D"][2] * layout.dbu == pytest.approx(width / 2, abs=0.001)
    assert (tmp_path / "spice" / "cap_small.spice").read_text() == (cases / "cap_small.spice").read_text()


# hand calculation against the model card and the signoff run

def _card_value(text, name):
    match = re.search(rf"\.param {name} = \{{([-+.\de]+)\+corner_factor\*([-+.\de]+)\}}", text)
    if not match:
        raise ValueError(f"no {name} in the model card")
    return float(match.group(1)) + float(match.group(2))  # corner_factor is 1 in the corner files


@pytest.mark.parametrize("cap", ["nom", "low", "high"])
def test_mim_densities_are_the_kit_card(kit, cap):
    text = (kit / f"libs.tech/combined/continuous/parameters_cap_{cap}.spice").read_text()
    assert _card_value(text, "sw_cap_mim_ca") == pytest.approx(MIM_DENSITY[cap], rel=1e-9)
    assert _card_value(text, "sw_cap_mim_dw") * 1e6 == pytest.approx(MIM_DW[cap], rel=1e-9)
    model = (kit / "libs.tech/combined/continuous/models_capacitors.spice").read_text()
    assert "wc = {w+sw_cap_mim_dw*1e6}" in model and "carea = {sw_cap_mim_ca*wc*lc" in model


def test_hand_capacitance_of_a_group():
    # 4 units of 3 um: 2 fF/um2 x 9 um2, 0.15 fF/um x 12 um of edge, 0.045 fF of corners
    p = params()
    assert capacitors.hand_capacitance(p, "A") == pytest.approx(4 * (18 + 1.8 + 0.045) * 1e-15)
    assert capacitors.hand_capacitance(p, "B", "high") == pytest.approx(4 * mim(3, 3, "high"))
    assert capacitors.hand_capacitance(params(rows="BBAABB"), "B") == 2 * capacitors.hand_capacitance(
        params(rows="BBAABB"), "A")


def _figures(path):
    """Every 'name = number' of a bench log, in order, by name."""
    return runs.read_figures(path, "capacitors bench log")


def _check_against_hand(figures, loaded, tolerance=HAND_TOLERANCE_PCT):
    """Each group's measured capacitance within tolerance percent of the hand calculation."""
    for cell, prefix in BENCH_NAMES.items():
        if cell not in loaded:
            raise ValueError(f"the cell list has no {cell}")
        array = loaded[cell][1]
        for group in "AB":
            name = f"{prefix}_{group.lower()}_ff"
            if len(figures.get(name, [])) != 1:
                raise ValueError(f"the bench log has {len(figures.get(name, []))} values of {name}, not 1")
            hand = capacitors.hand_capacitance(array, group) * 1e15
            error = abs(figures[name][0] / hand - 1) * 100
            if error > tolerance:
                raise ValueError(f"{name} = {figures[name][0]:.1f} fF is {error:.2f} % from the hand {hand:.1f} fF")


def test_signoff_capacitances_match_the_hand_calculation():
    _check_against_hand(_figures(SIGNOFF_LOG), cells.load())


def _loaded_pair():
    entry = {"integrator": params(5440, 4, name="cap_integrator"), "coupling": params(10390, 4, name="cap_coupling")}
    return {f"cap_{key}": ("cap_array", value) for key, value in entry.items()}


def _log_with(scale_a=1.0, scale_b=1.0):
    loaded = _loaded_pair()
    figures = {}
    for cell, prefix in BENCH_NAMES.items():
        for group, scale in (("A", scale_a), ("B", scale_b)):
            hand = capacitors.hand_capacitance(loaded[cell][1], group) * 1e15
            figures[f"{prefix}_{group.lower()}_ff"] = [hand * scale]
    return figures, loaded


@pytest.mark.parametrize("scale_a, scale_b", [(1.049, 0.951), (0.951, 1.049)])
def test_hand_check_passes_just_inside(scale_a, scale_b):
    _check_against_hand(*_log_with(scale_a, scale_b))


@pytest.mark.parametrize("scale_a, scale_b", [(1.051, 1.0), (1.0, 1.051), (0.949, 1.0), (1.0, 0.949)])
def test_hand_check_fails_just_outside(scale_a, scale_b):
    with pytest.raises(ValueError, match="from the hand"):
        _check_against_hand(*_log_with(scale_a, scale_b))


def test_hand_check_refuses_missing_and_repeated_figures():
    figures, loaded = _log_with()
    del figures["coupling_b_ff"]
    with pytest.raises(ValueError, match="0 values of coupling_b_ff"):
        _check_against_hand(figures, loaded)
    figures, loaded = _log_with()
    figures["integrator_a_ff"] *= 2
    with pytest.raises(ValueError, match="2 values"):
        _check_against_hand(figures, loaded)
    figures, loaded = _log_with()
    del loaded["cap_coupling"]
    with pytest.raises(ValueError, match="no cap_coupling"):
        _check_against_hand(figures, loaded)


def test_bench_log_reader(cases, tmp_path):
    figures = _figures(cases / "capacitors_tt.out")
    assert figures["integrator_a_ff"] == [511.179]
    assert figures["ratio_error_pct"] == [0.0115, 0.0145]
    with pytest.raises(runs.RunError, match="not a number"):
        _figures(cases / "capacitors_garbled.out")
    with pytest.raises(runs.RunError, match="cannot read"):
        _figures(tmp_path / "absent.log")
