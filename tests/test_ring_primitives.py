import klayout.db as kdb
import pytest

from mazetta.primitives import cells, rings
from mazetta.tech.sky130 import templates
from mazetta.tech.sky130.export import write_gds


def _region(drawing, layer):
    region = kdb.Region()
    for box in drawing.on(layer):
        region.insert(kdb.Box(box.x0, box.y0, box.x1, box.y1))
    return region.merged()


# the ring template

@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_is_closed_on_tap_li1_and_met1(kind):
    drawing = templates.ring(kind, 6000, 4000)
    for layer in ("tap", "li1", "met1"):
        merged = list(_region(drawing, layer).each())
        assert len(merged) == 1, layer
        assert merged[0].holes() == 1, layer
    hole = kdb.Box(0, 0, 6000, 4000)
    assert _region(drawing, "tap").inside(kdb.Region(hole)).is_empty()


def test_ring_implant_and_well():
    p_ring, n_ring = templates.ring("p", 6000, 4000), templates.ring("n", 6000, 4000)
    assert p_ring.on("psdm") and not p_ring.on("nsdm") and not p_ring.on("nwell")
    assert n_ring.on("nsdm") and not n_ring.on("psdm")
    well = n_ring.on("nwell")
    assert len(well) == 1 and well[0].x0 < -templates.ring_width() and well[0].x1 > 6000 + templates.ring_width()


def test_ring_contacts_sit_on_the_tap_without_crowding():
    drawing = templates.ring("p", 6000, 4000)
    tap = _region(drawing, "tap")
    cuts = _region(drawing, "licon1")
    assert (cuts - tap).is_empty()
    # no two cuts closer than licon.2: merging cuts grown by half of it leaves them apart
    grown = kdb.Region([kdb.Box(box.x0 - 84, box.y0 - 84, box.x1 + 84, box.y1 + 84) for box in drawing.on("licon1")])
    assert grown.merged().count() == len(drawing.on("licon1"))


@pytest.mark.parametrize("width, height", [(900, 4000), (4000, 995), ("4000", 4000)])
def test_ring_refuses_bad_sizes(width, height):
    with pytest.raises(ValueError):
        templates.ring("p", width, height)


def test_ring_refuses_an_unknown_kind():
    with pytest.raises(ValueError, match="ring kind"):
        templates.ring("x", 4000, 4000)


# ringed cells

def test_ringed_pair_wraps_its_cell(cases, tmp_path):
    loaded = cells.load(cases / "cells_ring_pair.toml")
    generator, params = loaded["pair_small_ring"]
    assert (generator, params.inner, params.kind) == ("ringed", "pair_small", "p")
    path = write_gds(rings.layout(params), tmp_path / "ring.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell("pair_small_ring")
    children = {layout.cell(inst.cell_index).name for inst in top.each_inst()}
    assert "pair_small" in children
    assert any(name.startswith("pring_") for name in children)
    # every device of the inner cell lies inside the ring's hole, within 5 um of it
    diff = kdb.Region(top.begin_shapes_rec(layout.layer(65, 20))).bbox()
    tap = kdb.Region(top.begin_shapes_rec(layout.layer(65, 44)))
    ring = [polygon for polygon in tap.merged().each() if polygon.holes()]
    assert len(ring) == 1
    hole = kdb.Polygon(list(ring[0].each_point_hole(0))).bbox()
    assert hole.contains(diff.p1) and hole.contains(diff.p2)
    assert max(diff.left - hole.left, hole.right - diff.right, diff.bottom - hole.bottom, hole.top - diff.top) <= 5000


def test_ringed_netlist_matches_hand_written(cases):
    _, params = cells.load(cases / "cells_ring_pair.toml")["pair_small_ring"]
    assert rings.netlist(params) == (cases / "ring_pair_small.spice").read_text()


def test_ringed_ports_are_the_inner_ports(cases, tmp_path):
    _, params = cells.load(cases / "cells_ring_pair.toml")["pair_small_ring"]
    design = rings.layout(params)
    assert sorted(pin.netname for pin in design.pins.values()) == sorted(["DA", "GA", "DB", "GB", "S", "B"])


@pytest.mark.parametrize("case, message", [
    ("cells_ring_unknown_cell.toml", "not a cell listed before it"),
    ("cells_ring_listed_after.toml", "not a cell listed before it"),
    ("cells_ring_no_kind.toml", "has no ring kind"),
    ("cells_ring_missing_cell.toml", "cell is missing"),
])
def test_bad_ringed_entries_fail(cases, case, message):
    with pytest.raises(ValueError, match=message):
        cells.load(cases / case)
