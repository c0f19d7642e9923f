from pathlib import Path

import klayout.db as kdb
import pytest

from mazetta import runs
from mazetta.primitives import cells, mirror
from mazetta.tech.sky130 import templates
from mazetta.tech.sky130.export import flatten
from mazetta.tech.sky130.library import LIBRARY
from mazetta.tech.sky130.rules import nm

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "mirror.sp"

# the signoff run of the project's cell list, which `make signoff` writes
SIGNOFF_RUN = ROOT / "build" / "signoff" / "primitives"
CELL_LIST = cells.DEFAULT_CELLS

# bench name part -> mirror cell
BENCH_CELLS = {"tail": "mirror_tail", "bias": "mirror_bias"}
DRAWN = {"tail": 24, "bias": 4}
# ratios the bench-log cases in tests/cases were written for
CASE_DRAWN = {"tail": 25, "bias": 4}


def params(fingers=(4, 16), width=2000, length=1000, dummies=1, name="mirror_t"):
    return mirror.MirrorParams(name=name, width=width, length=length, fingers=fingers, dummies=dummies)


# reading the bench log

def bench_ratios(text):
    """Output over input current of each bench mirror, from the lines the bench printed."""
    values = runs.parse_figures(text, "mirror bench log")
    ratios = {}
    for part in BENCH_CELLS:
        currents = [runs.single(values, name, "the mirror bench") for name in (f"iin_{part}_ua", f"iout_{part}_ua")]
        if currents[0] <= 0:
            raise ValueError(f"iin_{part}_ua = {currents[0]} is not a forced input current")
        ratios[part] = currents[1] / currents[0]
    return ratios


def check_ratios(text, drawn, limit_pct):
    """Fail for every mirror whose measured ratio is off its drawn one by more than limit_pct."""
    errors = {part: 100 * (ratio / drawn[part] - 1) for part, ratio in bench_ratios(text).items()}
    off = {part: error for part, error in errors.items() if abs(error) > limit_pct}
    if off:
        raise AssertionError(f"ratio error over {limit_pct} %: "
                             + ", ".join(f"{part} {error:+.3f} %" for part, error in off.items()))
    return errors


def drawn_ratios():
    loaded = cells.load(CELL_LIST)
    ratios = {}
    for part, name in BENCH_CELLS.items():
        if name not in loaded or loaded[name][0] != "mirror":
            pytest.fail(f"{CELL_LIST} has no mirror cell {name}")
        fingers = loaded[name][1].fingers
        ratios[part] = fingers[1] / fingers[0]
    return ratios


# unit order

@pytest.mark.parametrize("fingers, dummies, expected", [
    ((2, 50), 1, "D" + "1" * 12 + "I" + "1" * 13 + "D"),
    ((4, 16), 1, "D" "11I1111I11" "D"),
    ((4, 8), 2, "DD" "1I11I1" "DD"),
    ((4, 8, 16), 1, "D" "212I212212I212" "D"),
    ((6, 2, 2), 1, "D" "I1I2I" "D"),
    ((2, 2, 2), 1, "D" "1I2" "D"),
    ((2, 6), 1, "D" "1I11" "D"),
    ((2,), 1, "D" "I" "D"),
    ((4,), 1, "D" "II" "D"),
    ((6,), 2, "DD" "III" "DD"),
])
def test_unit_sequence(fingers, dummies, expected):
    assert mirror.unit_sequence(params(fingers, dummies=dummies)) == expected


def _centroids(sequence):
    core = sequence.strip("D")
    return {role: sum(i for i, r in enumerate(core) if r == role) / core.count(role) for role in set(core)}, \
        (len(core) - 1) / 2


@pytest.mark.parametrize("fingers", [(4, 16), (4, 8), (4, 8, 16), (6, 4, 4), (4, 12, 8), (8, 24), (12, 24)])
def test_devices_share_one_centroid(fingers):
    centroids, centre = _centroids(mirror.unit_sequence(params(fingers)))
    assert all(value == centre for value in centroids.values())


@pytest.mark.parametrize("fingers", [(2, 50), (2, 6), (6, 10, 4), (2, 4, 6)])
def test_odd_unit_counts_stay_within_half_a_unit(fingers):
    centroids, centre = _centroids(mirror.unit_sequence(params(fingers)))
    assert all(abs(value - centre) <= 0.5 for value in centroids.values())
    assert any(value != centre for value in centroids.values())


@pytest.mark.parametrize("fingers", [(2, 8), (2, 50), (4, 16), (8, 24), (12, 24), (4, 8, 16), (2,), (10,)])
def test_units_count_the_fingers(fingers):
    sequence = mirror.unit_sequence(params(fingers))
    assert [sequence.count(role) for role in mirror.roles(params(fingers))] == [count // 2 for count in fingers]


@pytest.mark.parametrize("fingers", [(4, 16), (8, 24), (12, 24), (4, 8, 16), (8, 40)])
def test_input_units_are_spread(fingers):
    core = mirror.unit_sequence(params(fingers)).strip("D")
    assert "II" not in core
    pairs = len(core) // 2
    steps = sorted({int(abs(index - (len(core) - 1) / 2)) for index, role in enumerate(core) if role == "I"})
    spacing = pairs / len(steps)
    assert steps[0] < spacing
    assert all(int(spacing) <= b - a <= -int(-spacing // 1) for a, b in zip(steps, steps[1:]))


@pytest.mark.parametrize("fingers, dummies", [((4, 16), 1), ((2, 50), 2), ((4, 8, 16), 1), ((2,), 1), ((6,), 2)])
def test_layout_places_units_in_sequence_order(fingers, dummies):
    p = params(fingers, width=3000, length=500, dummies=dummies)
    units = sorted((inst for inst in mirror.layout(p).instances.values() if inst.cellname.startswith("nmos")),
                   key=lambda inst: inst.xy[0])
    sequence = mirror.unit_sequence(p)
    assert len(units) == len(sequence)
    for role, inst in zip(sequence, units):
        assert inst.name.endswith(role)
        assert inst.cellname.endswith("_b" if role == "D" else "_t")
    pitch = units[1].xy[0] - units[0].xy[0]
    assert all(b.xy[0] - a.xy[0] == pitch for a, b in zip(units, units[1:]))


def test_top_cell_holds_only_routing_vias_and_pins():
    design = mirror.layout(params((2, 50), width=5000, length=500))
    assert {inst.cellname.split("_")[0] for inst in design.instances.values()} == {"nmos", "ptap", "via"}
    assert {rect.layer[0] for rect in design.rects.values()} == {"met1", "met2"}


def test_met2_plates_stay_under_the_wide_metal_width():
    design = mirror.layout(params((2, 50), width=5000, length=500))
    met2 = [box for box in flatten(design) if box.layer == "met2" and box.purpose == "drawing"]
    assert max(min(box.width, box.height) for box in met2) < 3000


@pytest.mark.parametrize("p", [params((4, 16)), params((2,), width=500, length=150), params((6,), width=1000)])
def test_each_input_drain_is_tied_to_the_gate_row(p):
    design = mirror.layout(p)
    inputs = [inst for inst in design.instances.values() if (inst.name or "").endswith("I")]
    gate_y = inputs[0].pins["g"].xy[0][1]
    jumpers = [box for box in flatten(design) if box.layer == "met1" and box.height > box.width]
    for inst in inputs:
        x = (inst.pins["sd1"].xy[0][0] + inst.pins["sd1"].xy[1][0]) // 2
        assert any(box.x0 < x < box.x1 and box.y0 <= inst.pins["sd1"].xy[1][1] and box.y1 >= gate_y
                   for box in jumpers)


def test_layout_and_netlist_count_the_same_fingers():
    p = params((4, 8, 16), width=3000, length=500)
    poly_fingers = [box for box in flatten(mirror.layout(p)) if box.layer == "poly" and box.width == p.length]
    assert len(poly_fingers) == len(mirror.fingers(p)) == 2 * len(mirror.unit_sequence(p))


def _merged(boxes, layer):
    region = kdb.Region()
    for box in boxes:
        if box.layer == layer and box.purpose == "drawing":
            region.insert(kdb.Box(box.x0, box.y0, box.x1, box.y1))
    return region.merged()


@pytest.mark.parametrize("p", [params((2,), width=500, length=150), params((2,), width=420, length=150),
                               params((6,), width=1000, length=300, dummies=2)])
def test_diode_reaches_its_gates_on_met1_only(p):
    design = mirror.layout(p)
    vias = [tuple(inst.xy) for inst in design.instances.values() if inst.cellname == "via_1"]
    units = [inst for inst in design.instances.values() if inst.cellname.startswith("nmos")]
    drains = {(inst.pins["sd1"].xy[0][0] + inst.pins["sd1"].xy[1][0]) // 2
              for inst in units if inst.name.endswith("I")}
    assert vias and not {x for x, _ in vias} & drains

    # the source pads that overhang a short stripe keep the met1 and met2 spacing
    boxes = flatten(design)
    for layer, space in (("met1", "m1.2"), ("met2", "m2.2")):
        assert _merged(boxes, layer).space_check(nm(space)).is_empty(), layer


def test_a_diode_stripe_too_short_for_a_pad_still_gets_one_track():
    unit = LIBRARY.mos("n", 2, 500, 150, "top")
    unit_y = mirror.UNIT_ROW * templates.ROW
    assert len(mirror.track_rows(unit, unit_y, 1)) == 1
    with pytest.raises(ValueError, match="tracks"):
        mirror.track_rows(unit, unit_y, 2)


def test_vias_are_not_stacked_twice():
    design = mirror.layout(params((4, 16)))
    spots = [(inst.cellname, tuple(inst.xy)) for inst in design.instances.values() if inst.cellname.startswith("via")]
    assert len(spots) == len(set(spots))


@pytest.mark.parametrize("fingers, width, length", [((4, 8, 16), 2000, 1000), ((2, 2), 500, 150),
                                                     ((2, 4, 2, 2), 500, 8000)])
def test_narrow_fingers_run_their_tracks_under_the_units(fingers, width, length):
    p = params(fingers, width=width, length=length)
    assert mirror.below(p)
    design = mirror.layout(p)
    units = [inst for inst in design.instances.values() if inst.cellname.startswith("nmos")]
    stripe_bottom = min(inst.pins["sd0"].xy[0][1] for inst in units)
    tracks = [box for box in flatten(design) if box.layer == "met2" and box.purpose == "drawing"
              and box.width > 4 * box.height]
    assert len({box.y0 for box in tracks}) == mirror.tracks_needed(p)
    assert min((box.y0 + box.y1) / 2 for box in tracks) < stripe_bottom
    # every unit, dummies too, takes its gate contact on top, and the dummies tie gate to source
    assert all(inst.cellname.endswith("_t") for inst in units)
    assert all(finger.gate == "S" for finger in mirror.fingers(p) if finger.name.startswith("XD"))
    boxes = flatten(design)
    for layer, space in (("met1", "m1.2"), ("met2", "m2.2")):
        assert _merged(boxes, layer).space_check(nm(space)).is_empty(), layer


def test_wide_fingers_keep_their_tracks_over_the_diffusion():
    p = params((2, 48), width=5100, length=500)
    assert not mirror.below(p)
    assert all(finger.gate == "B" for finger in mirror.fingers(p) if finger.name.startswith("XD"))


# netlist

@pytest.mark.parametrize("case, p", [
    ("mirror_f4_f8.spice", params((4, 8), 2000, 500, name="mirror_small")),
    ("mirror_two_outputs.spice", params((2, 2, 2), 3000, 250, name="mirror_pair_out")),
    ("mirror_diode.spice", params((2,), 500, 150, name="diode_replica")),
    ("mirror_diode_f6.spice", params((6,), 1000, 300, dummies=2, name="diode_x3")),
])
def test_netlist_matches_hand_written(cases, case, p):
    assert mirror.netlist(p) == (cases / case).read_text()


# GDS

def _labels(path):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    box = top.bbox()
    labels = {}
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        for shape in top.shapes(layer_index).each():
            if shape.is_text():
                labels[shape.text.string] = (info.layer, info.datatype, shape.text.x)
    return labels, (box.left + box.right) // 2


def test_gds_has_ports_on_metal_at_the_middle(cases, tmp_path):
    assert cells.build(tmp_path, cases / "cells_mirror_small.toml") == ["mirror_small", "mirror_pair_out"]
    expected = {
        "mirror_small": {"IN": (69, 5), "OUT": (69, 5), "S": (69, 5), "B": (68, 5)},
        "mirror_pair_out": {"IN": (69, 5), "OUT1": (69, 5), "OUT2": (69, 5), "S": (69, 5), "B": (68, 5)},
    }
    for name, ports in expected.items():
        labels, middle = _labels(tmp_path / "gds" / f"{name}.gds")
        assert {port: label[:2] for port, label in labels.items()} == ports
        assert all(label[2] == middle for label in labels.values())
    assert (tmp_path / "spice" / "mirror_small.spice").read_text() == (cases / "mirror_f4_f8.spice").read_text()


def test_diode_gds_has_its_ports_at_the_middle(cases, tmp_path):
    assert cells.build(tmp_path, cases / "cells_mirror_diode.toml") == ["diode_replica", "diode_x3"]
    for name in ("diode_replica", "diode_x3"):
        labels, middle = _labels(tmp_path / "gds" / f"{name}.gds")
        assert {port: label[:2] for port, label in labels.items()} == {"IN": (68, 5), "S": (69, 5), "B": (68, 5)}
        assert all(label[2] == middle for label in labels.values())
    assert (tmp_path / "spice" / "diode_replica.spice").read_text() == (cases / "mirror_diode.spice").read_text()


def test_one_device_is_a_diode(cases):
    generator, p = cells.load(cases / "cells_mirror_one_device.toml")["mirror_x"]
    assert generator == "mirror" and p.fingers == (4,) and p.outputs == 0
    assert mirror.ports(p) == ("IN", "S", "B")
    devices = [line.split() for line in mirror.netlist(p).splitlines() if line.startswith("X")]
    assert {tuple(device[1:4]) for device in devices if device[0].startswith("XI")} == {("IN", "IN", "S")}


# bad cell entries

@pytest.mark.parametrize("case, message", [
    ("cells_mirror_odd_fingers.toml", "even whole numbers"),
    ("cells_mirror_no_fingers.toml", "at least the input"),
    ("cells_mirror_odd_diode.toml", "even whole numbers"),
    ("cells_mirror_float_fingers.toml", "even whole numbers"),
    ("cells_mirror_text_fingers.toml", "must be a list"),
    ("cells_mirror_missing_key.toml", "length is missing"),
    ("cells_mirror_unknown_key.toml", "unknown keys ratio"),
    ("cells_mirror_off_grid.toml", "off the 5 nm grid"),
    ("cells_mirror_off_gate_grid.toml", "10 nm grid"),
    ("cells_mirror_no_dummies.toml", "at least one dummy"),
    ("cells_mirror_garbled.toml", "not valid TOML"),
])
def test_cell_list_refuses_bad_mirror(cases, case, message):
    with pytest.raises(ValueError, match=message):
        cells.load(cases / case)


@pytest.mark.parametrize("kwargs", [
    dict(fingers=(2, True)), dict(fingers=(0, 4)), dict(fingers=(2,) * 11), dict(width=300),
    dict(length=100), dict(name="mirror x"), dict(dummies=1.0), dict(fingers=()), dict(fingers=(0,)),
    dict(fingers=(1,)), dict(fingers=4),
])
def test_mirror_refuses_bad_parameters(kwargs):
    values = dict(fingers=(4, 16), width=2000, length=1000, dummies=1, name="mirror_t")
    values.update(kwargs)
    with pytest.raises((ValueError, TypeError)):
        mirror.MirrorParams(**values)


# ratio against the drawn one: the schematic (second simulation) and the extracted signoff run

def test_schematic_ratio_is_the_drawn_one(ngspice):
    loaded = cells.load(CELL_LIST)
    missing = [name for name in BENCH_CELLS.values() if name not in loaded]
    if missing:
        pytest.fail(f"{CELL_LIST} has no cell {', '.join(missing)}")
    netlists = "".join(mirror.netlist(loaded[name][1]) for name in BENCH_CELLS.values())
    deck = BENCH.read_text().splitlines()
    body = "\n".join(line for line in deck[1:] if line.strip().lower() != ".end")
    values = ngspice(f".param vdd=1.8\n{netlists}{body}")
    printed = "\n".join(f"{name} = {value}" for name, value in values.items())
    errors = check_ratios(printed, drawn_ratios(), 0.2)
    assert set(errors) == set(BENCH_CELLS)


def test_extracted_ratio_holds_at_tt():
    log = SIGNOFF_RUN / "spec" / "mirror" / "tt" / "run.log"
    if not log.is_file():
        pytest.fail(f"no signoff log at {log}; run make signoff")
    check_ratios(log.read_text(), drawn_ratios(), 1.0)


def test_bench_drawn_ratios_follow_the_cells():
    assert drawn_ratios() == DRAWN


# the log check itself

def test_ratios_just_inside_the_limit_pass(cases):
    errors = check_ratios((cases / "mirror_bench_inside.out").read_text(), CASE_DRAWN, 1.0)
    assert errors["tail"] == pytest.approx(-0.99) and errors["bias"] == pytest.approx(0.99)


@pytest.mark.parametrize("case, part", [("mirror_bench_tail_over.out", "tail"), ("mirror_bench_bias_over.out", "bias")])
def test_a_ratio_just_past_the_limit_fails(cases, case, part):
    with pytest.raises(AssertionError, match=rf"over 1.0 %: {part} [+-]1.010 %$"):
        check_ratios((cases / case).read_text(), CASE_DRAWN, 1.0)


@pytest.mark.parametrize("case, message", [
    ("mirror_bench_missing.out", "iout_tail_ua 0 times"),
    ("mirror_bench_garbled.out", "not a number"),
])
def test_bad_bench_log_fails(cases, case, message):
    with pytest.raises(runs.RunError, match=message):
        bench_ratios((cases / case).read_text())


# several rows in one cell

def _array(rows=8, fingers=(32, 64, 32, 16, 8, 4, 2, 2)):
    return mirror.MirrorParams(name="mirror_rows", width=500, length=4000, fingers=fingers, rows=rows)


def test_rows_give_every_row_the_same_input_units():
    grid = mirror.unit_grid(_array())
    assert len(grid) == 8 and len({len(row) for row in grid}) == 1
    assert {row.count("I") for row in grid} == {2}


def test_rows_put_each_even_device_on_the_centre():
    grid = [row.strip("D") for row in mirror.unit_grid(_array())]
    centre = ((len(grid) - 1) / 2, (len(grid[0]) - 1) / 2)
    for role in "I12345":
        places = [(r, c) for r, row in enumerate(grid) for c, slot in enumerate(row) if slot == role]
        assert sum(r for r, _ in places) / len(places) == pytest.approx(centre[0])
        assert sum(c for _, c in places) / len(places) == pytest.approx(centre[1])


def test_rows_count_the_fingers_in_layout_and_netlist():
    p = _array()
    poly = [box for box in flatten(mirror.layout(p)) if box.layer == "poly" and box.width == p.length]
    assert len(poly) == len(mirror.fingers(p)) == sum(2 * len(row) for row in mirror.unit_grid(p))


@pytest.mark.parametrize("fingers, rows", [((30, 64, 32, 16, 8, 4, 2, 2), 8), ((32, 64, 32, 16, 8, 4, 2, 4), 8)])
def test_rows_that_cannot_be_filled_equally_fail(fingers, rows):
    with pytest.raises(ValueError):
        _array(rows, fingers)
