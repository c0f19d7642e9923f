import klayout.db as kdb
import pytest

from mazetta.primitives import cells, inverter, tgate
from mazetta.tech.sky130.export import flatten
from mazetta.tech.sky130.rules import nm

PORT_LAYERS = {"A": (69, 5), "Z": (69, 5), "GN": (68, 5), "GP": (68, 5), "VDD": (68, 5), "VSS": (68, 5)}


def params(n_width=2000, p_width=4000, length=150, fingers=1, name="tgate_t"):
    return inverter.CmosParams(name=name, n_width=n_width, p_width=p_width, length=length, fingers=fingers)


def _region(boxes, layer, purpose="drawing"):
    region = kdb.Region()
    for box in boxes:
        if box.layer == layer and box.purpose == purpose:
            region.insert(kdb.Box(box.x0, box.y0, box.x1, box.y1))
    return region.merged()


SIZES = [params(), params(420, 840, 150, 1), params(1000, 2000, 180, 3), params(650, 1005, 500, 2)]


# geometry

@pytest.mark.parametrize("p", SIZES)
def test_wells_and_taps(p):
    boxes = flatten(tgate.layout(p))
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


@pytest.mark.parametrize("p", SIZES)
def test_gates_are_apart_and_outside_the_devices(p):
    design = tgate.layout(p)
    boxes = flatten(design)
    poly = _region(boxes, "poly")
    assert poly.count() == 2

    # GN below the n-diffusion, GP above the p-diffusion, each on its own met1 row
    diff = _region(boxes, "diff")
    n_diff, p_diff = diff & _region(boxes, "nsdm"), diff & _region(boxes, "psdm")
    pins = {pin.netname: kdb.Box(*(int(value) for value in pin.xy.flatten())) for pin in design.pins.values()}
    assert pins["GN"].top < n_diff.bbox().bottom
    assert pins["GP"].bottom > p_diff.bbox().top
    met1 = _region(boxes, "met1")
    gn = [str(polygon) for polygon in met1.each() if polygon.inside(pins["GN"].center())]
    gp = [str(polygon) for polygon in met1.each() if polygon.inside(pins["GP"].center())]
    assert len(gn) == len(gp) == 1 and gn != gp


@pytest.mark.parametrize("p", SIZES)
def test_gp_contacts_keep_clear_of_the_n_tap(p):
    boxes = flatten(tgate.layout(p))
    tap = _region(boxes, "tap") & _region(boxes, "nsdm")
    poly_contacts = _region(boxes, "licon1") & _region(boxes, "npc")
    assert poly_contacts.count() == 2 * max(1, p.fingers // 2)
    assert (poly_contacts.sized(nm("licon.14") - 1) & tap).is_empty()
    assert (_region(boxes, "poly").sized(nm("poly.5") - 1) & tap).is_empty()


def _pieces(design, fingers):
    """The met1 pieces that the source and drain stripes of both devices lie in, by net."""
    met1 = _region(flatten(design), "met1")
    units = [inst for inst in design.instances.values() if inst.name in ("MN", "MP")]
    pieces = {"A": set(), "Z": set()}
    for region in range(fingers + 1):
        for unit in units:
            (x0, y0), (x1, y1) = unit.pins[f"sd{region}"].xy
            stripe = kdb.Region(kdb.Box(int(x0), int(y0), int(x1), int(y1)))
            found = [polygon for polygon in met1.each() if not (kdb.Region(polygon) & stripe).is_empty()]
            assert len(found) == 1
            pieces["A" if region % 2 == 0 else "Z"].add(str(found[0]))
    return pieces, met1


@pytest.mark.parametrize("p", SIZES)
def test_sources_and_drains_join_across_the_devices(p):
    design = tgate.layout(p)
    pieces, met1 = _pieces(design, p.fingers)

    # every column reaches from the nfet to the pfet, and A and Z never share a piece
    assert not pieces["A"] & pieces["Z"]
    assert len(pieces["A"]) == (p.fingers + 2) // 2 and len(pieces["Z"]) == (p.fingers + 1) // 2

    # each net's columns meet on its own met2 row through vias on that net's pieces only
    met2 = list(_region(flatten(design), "met2").each())
    assert len(met2) == 2
    vias = [inst for inst in design.instances.values() if inst.cellname == "via_1"]
    assert len(vias) == p.fingers + 1
    rows = {}
    for via in vias:
        point = kdb.Point(int(via.xy[0]), int(via.xy[1]))
        piece = next(str(polygon) for polygon in met1.each() if polygon.inside(point))
        net = "A" if piece in pieces["A"] else "Z"
        rows.setdefault(net, set()).add(next(index for index, row in enumerate(met2) if row.inside(point)))
    assert len(rows["A"]) == len(rows["Z"]) == 1 and rows["A"] != rows["Z"]


@pytest.mark.parametrize("p", SIZES)
def test_metal_keeps_its_spacing(p):
    boxes = flatten(tgate.layout(p))
    for layer, space in (("met1", "m1.2"), ("met2", "m2.2")):
        assert _region(boxes, layer).space_check(nm(space)).is_empty(), layer


def test_layout_and_netlist_count_the_same_fingers():
    p = params(1000, 2000, 180, 3)
    poly_fingers = [box for box in flatten(tgate.layout(p)) if box.layer == "poly" and box.width == p.length]
    devices = [line for line in tgate.netlist(p).splitlines() if line.startswith("X")]
    assert len(poly_fingers) == len(devices) == 2 * p.fingers


# netlist

@pytest.mark.parametrize("case, p", [
    ("tgate_dump.spice", params(name="tgate_dump")),
    ("tgate_f3.spice", params(420, 840, 180, 3, name="tgate_x3")),
])
def test_netlist_matches_hand_written(cases, case, p):
    assert tgate.netlist(p) == (cases / case).read_text()


# GDS

def test_gds_has_ports_on_metal_at_the_middle(cases, tmp_path):
    assert cells.build(tmp_path, cases / "cells_tgate_small.toml") == ["tgate_dump", "tgate_x3"]
    for name in ("tgate_dump", "tgate_x3"):
        layout = kdb.Layout()
        layout.read(str(tmp_path / "gds" / f"{name}.gds"))
        top = layout.top_cell()
        labels = {}
        for layer_index in layout.layer_indexes():
            info = layout.get_info(layer_index)
            for shape in top.shapes(layer_index).each():
                if shape.is_text():
                    labels[shape.text.string] = (info.layer, info.datatype, shape.text.x)
        assert {port: label[:2] for port, label in labels.items()} == PORT_LAYERS
        assert len({label[2] for label in labels.values()}) == 1
    assert (tmp_path / "spice" / "tgate_dump.spice").read_text() == (cases / "tgate_dump.spice").read_text()


# bad cell entries

@pytest.mark.parametrize("case, message", [
    ("cells_tgate_missing_key.toml", "p_width is missing"),
    ("cells_tgate_unknown_key.toml", "unknown keys gate"),
    ("cells_tgate_text_width.toml", "must be a number"),
    ("cells_tgate_narrow.toml", "below the 420 nm minimum"),
    ("cells_tgate_no_fingers.toml", "fingers must be a whole number"),
    ("cells_tgate_off_grid.toml", "10 nm grid"),
    ("cells_tgate_garbled.toml", "not valid TOML"),
])
def test_cell_list_refuses_bad_tgate(cases, case, message):
    with pytest.raises(ValueError, match=message):
        cells.load(cases / case)
