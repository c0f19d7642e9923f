import re

import pytest

from mazetta import tech
from mazetta.tech.sky130 import geometry, layers, rules, templates
from mazetta.tech.sky130.grids import all_grids, placement, routing_met1_met2
from mazetta.tech.sky130.library import LIBRARY


# rule values against the kit's decks

def _klayout_rules(kit):
    text = (kit / rules.KLAYOUT_DECK).read_text()
    found = {}
    for match in re.finditer(r'\.output\("([^"]+)",\s*"[^"]*?:\s*([0-9.]+)um', text):
        found.setdefault(match.group(1), set()).add(float(match.group(2)))
    return found


def _magic_rules(kit):
    text = (kit / rules.MAGIC_TECH).read_text()
    section = text[text.index("\ndrc\n"):]
    section = section[:section.index("\nend\n")]
    statements = re.sub(r"\\\n", " ", section).splitlines()
    found = {}
    for statement in statements:
        names = re.findall(r"\(([^()]+)\)\"", statement)
        numbers = re.findall(r"\s(\d+)\s", statement.split('"')[0] + " ")
        if names and numbers:
            found.setdefault(names[-1], set()).add(int(numbers[0]) / 1000)
    return found


def test_rules_are_the_kit_values(kit):
    decks = {"klayout": _klayout_rules(kit), "magic": _magic_rules(kit)}
    for name, (deck, value) in rules.RULES.items():
        assert name in decks[deck], f"{name} is not in the kit's {deck} deck"
        assert value in decks[deck][name], f"{name} = {value}, the {deck} deck says {sorted(decks[deck][name])}"


def test_rule_parser_sees_a_changed_value(kit):
    assert 0.16 not in _klayout_rules(kit)["li.1"]
    assert 0.26 not in _magic_rules(kit)["poly.7"]


def test_unknown_rule_fails():
    with pytest.raises(KeyError):
        rules.rule("poly.99")


def test_layers_are_in_the_kit_layer_properties(kit):
    text = (kit / "libs.tech/klayout/tech/sky130A.lyp").read_text()
    names = set(re.findall(r"<name>(\S+) - (\d+)/(\d+)</name>", text))
    kit_layers = {(name, int(layer), int(datatype)) for name, layer, datatype in names}
    for name, (layer, datatype) in layers.DRAWING.items():
        if name == "boundary":
            continue
        kit_name = layers.KIT_NAMES.get(name, f"{name}.drawing")
        assert (kit_name, layer, datatype) in kit_layers, name
    for name, (layer, datatype) in layers.PIN.items():
        assert (f"{name}.pin", layer, datatype) in kit_layers, name


def test_unknown_layer_fails():
    with pytest.raises(KeyError):
        layers.gds_layer("met9")
    with pytest.raises(KeyError):
        layers.gds_layer("poly", "pin")


# the kit name

def test_wrong_kit_fails():
    assert tech.load("sky130").NAME == "sky130"
    with pytest.raises(ValueError, match="nokit"):
        tech.load("nokit")


# grid snapping

def test_placement_grid_maps_both_ways():
    grid = placement()
    assert list(grid[3, 2]) == [690, 400]
    assert list(grid.mn([690, 400])) == [3, 2]


def test_placement_grid_snaps_off_grid_points():
    grid = placement()
    assert list(grid.xy <= [700, 410]) == [3, 2]
    assert list(grid.xy >= [700, 410]) == [4, 3]
    assert list(grid.mn([700, 410])) == [None, None]


def test_routing_grids():
    grids = all_grids()
    assert set(grids) == {"placement", "routing_li1_met1", "routing_met1_met2", "routing_met2_met3"}
    layers_used = set()
    for name, grid in grids.items():
        if name == "placement":
            continue
        layers_used.add(grid.vlayer[0][0])
        layers_used.add(grid.hlayer[0][0])
    assert layers_used == {"li1", "met1", "met2", "met3"}
    grid = routing_met1_met2()
    assert list(grid[2, 3]) == [460, 600]
    assert grid.vwidth[0] == 260 and grid.hwidth[0] == 260


def test_snap_refuses_off_grid_values():
    assert geometry.snap(1001) == 1000
    with pytest.raises(ValueError):
        geometry.snap(1003)
    with pytest.raises(ValueError):
        geometry.Box("met1", 0, 0, 102, 100)
    with pytest.raises(TypeError):
        geometry.Box("met1", 0, 0, 100.0, 100)
    with pytest.raises(ValueError):
        geometry.Box("met1", 0, 0, 0, 100)


# template geometry

def _inside(inner, outer, margin_x, margin_y):
    return (inner.x0 - outer.x0 >= margin_x and outer.x1 - inner.x1 >= margin_x
            and inner.y0 - outer.y0 >= margin_y and outer.y1 - inner.y1 >= margin_y)


def _overlaps(first, second):
    return first.x0 < second.x1 and second.x0 < first.x1 and first.y0 < second.y1 and second.y0 < first.y1


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("fingers, width, length, gate", [
    (1, 420, 150, "bottom"), (2, 3250, 150, "top"), (2, 6000, 300, "bottom"), (3, 1000, 500, "top"),
    (2, 3250, 150, "both"),
])
def test_transistor_unit_geometry(kind, fingers, width, length, gate):
    drawing = templates.mos(kind, fingers, width, length, gate)
    pitch = templates.finger_pitch(length)
    assert pitch % templates.COLUMN == 0
    assert drawing.size[0] == fingers * pitch
    assert drawing.size[1] % templates.ROW == 0

    diff = drawing.on("diff")
    assert len(diff) == 1
    diff = diff[0]
    assert diff.height == width

    # fingers: width l, one pitch apart, crossing the diffusion
    fingers_drawn = sorted((box for box in drawing.on("poly") if box.width == length), key=lambda b: b.x0)
    assert len(fingers_drawn) == fingers
    assert [b.x0 for b in fingers_drawn] == [index * pitch + (pitch - length) // 2 for index in range(fingers)]
    for box in fingers_drawn:
        assert box.y0 <= diff.y0 - rules.nm("poly.8") and box.y1 >= diff.y1 + rules.nm("poly.8")

    # diffusion contacts: size, spacing, enclosure, distance to the gate
    contacts = [box for box in drawing.on("licon1") if _overlaps(box, diff)]
    assert contacts
    for box in contacts:
        assert box.width == box.height == rules.nm("licon.1")
        assert _inside(box, diff, rules.nm("licon.5a"), rules.nm("licon.5c"))
        for finger in fingers_drawn:
            gap = max(finger.x0 - box.x1, box.x0 - finger.x1)
            assert gap >= rules.nm("licon.11")
    columns = {}
    for box in contacts:
        columns.setdefault(box.x0, []).append(box.y0)
    assert len(columns) == fingers + 1
    for ys in columns.values():
        ys.sort()
        assert all(b - a >= rules.nm("licon.1") + rules.nm("licon.2") for a, b in zip(ys, ys[1:]))

    # the implant and, for a pfet, the well
    implant = drawing.on("nsdm" if kind == "n" else "psdm")[0]
    assert _inside(diff, implant, rules.nm("nsd.5a"), rules.nm("nsd.5a"))
    if kind == "p":
        assert _inside(diff, drawing.on("nwell")[0], rules.nm("diff/tap.8"), rules.nm("diff/tap.8"))
    else:
        assert not drawing.on("nwell")

    # the gate contact rows on the chosen sides, enclosed by poly and npc
    gate_contacts = [box for box in drawing.on("licon1") if not _overlaps(box, diff)]
    assert gate_contacts
    above = {box.y0 > diff.y1 for box in gate_contacts}
    assert above == {"top": {True}, "bottom": {False}, "both": {True, False}}[gate]
    for box in gate_contacts:
        assert min(abs(box.y0 - diff.y1), abs(diff.y0 - box.y1)) >= rules.nm("licon.14")
        assert any(_inside(box, bar, rules.nm("licon.8"), rules.nm("licon.8")) for bar in drawing.on("poly"))
        assert any(_inside(box, npc, 100, 100) for npc in drawing.on("npc"))
    gates = {"g", "g_bottom"} if gate == "both" else {"g"}
    assert set(drawing.pins) == gates | {f"sd{region}" for region in range(fingers + 1)}


@pytest.mark.parametrize("arguments", [
    ("x", 2, 1000, 150), ("n", 0, 1000, 150), ("n", 2, 300, 150), ("n", 2, 1000, 100),
    ("n", 2, 1000.0, 150), ("n", 2, 1002, 150), ("n", True, 1000, 150),
])
def test_transistor_unit_refuses_bad_input(arguments):
    with pytest.raises((ValueError, TypeError)):
        templates.mos(*arguments)


def test_transistor_unit_refuses_bad_gate_side():
    with pytest.raises(ValueError):
        templates.mos("n", 2, 1000, 150, "left")


@pytest.mark.parametrize("kind", ["n", "p"])
def test_tap_geometry(kind):
    drawing = templates.tap(kind, 10)
    strip = drawing.on("tap")[0]
    assert strip.width == 10 * templates.COLUMN
    contacts = drawing.on("licon1")
    assert len(contacts) >= 5
    for box in contacts:
        assert _inside(box, strip, rules.nm("licon.7"), rules.nm("licon.7"))
    implant = drawing.on("psdm" if kind == "p" else "nsdm")[0]
    assert _inside(strip, implant, rules.nm("psd.5a"), rules.nm("psd.5a"))
    assert bool(drawing.on("nwell")) == (kind == "n")


@pytest.mark.parametrize("columns", [1, 0, 2.5, "4"])
def test_tap_refuses_bad_length(columns):
    with pytest.raises(ValueError):
        templates.tap("p", columns)


@pytest.mark.parametrize("name, cut, size, lower, upper", [
    ("via_mcon", "mcon", 170, "li1", "met1"),
    ("via_1", "via", 150, "met1", "met2"),
    ("via_2", "via2", 200, "met2", "met3"),
])
def test_via_templates(name, cut, size, lower, upper):
    drawing = LIBRARY.drawings[name]
    cut_box = drawing.on(cut)[0]
    assert cut_box.width == cut_box.height == size
    assert (cut_box.x0 + cut_box.x1, cut_box.y0 + cut_box.y1) == (0, 0)
    assert _inside(cut_box, drawing.on(lower)[0], 0, 0)
    assert _inside(cut_box, drawing.on(upper)[0], 0, 0)


def test_via1_enclosures():
    drawing = LIBRARY.drawings["via_1"]
    cut = drawing.on("via")[0]
    met1 = drawing.on("met1")[0]
    met2 = drawing.on("met2")[0]
    assert _inside(cut, met1, rules.nm("via.4a"), rules.nm("via.5a"))
    assert _inside(cut, met2, rules.nm("m2.5"), rules.nm("m2.4"))
