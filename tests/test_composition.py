import gdstk
import klayout.db as kdb
import pytest

from mazetta.checks import composition
from mazetta.primitives import cells as cell_list
from mazetta.tech.sky130.layers import DRAWING, LABEL, PIN

from conftest import CASES, case_cells

COMPOSITION = CASES / "composition"
CELLS = COMPOSITION / "cells.toml"
PRIMITIVES = {"pair_comp", "res_small", "cap_small", "pair_comp_ring"}


# case files to GDS

def _cells_of(name):
    return case_cells(COMPOSITION, name)


def _layer(layout, key):
    name, _, purpose = key.partition(".")
    table = {"": DRAWING, "pin": PIN, "label": LABEL}[purpose]
    return layout.layer(*table[name])


def write_case(name, folder):
    """Write tests/cases/composition/NAME.toml as folder/NAME.gds and return its path."""
    cells = _cells_of(name)
    layout = kdb.Layout()
    layout.dbu = 0.001
    made = {cell: layout.create_cell(cell) for cell in cells}
    for cell, content in cells.items():
        for key, value in content.items():
            if key == "refs":
                for ref in value:
                    trans = kdb.DCplxTrans(1, ref.get("rotation", 0), ref.get("mirror", False), *ref["at"])
                    index = made[ref["cell"]].cell_index()
                    if "count" in ref:
                        columns, rows = ref["count"]
                        dx, dy = ref["pitch"]
                        made[cell].insert(kdb.DCellInstArray(index, trans, kdb.DVector(dx, 0),
                                                             kdb.DVector(0, dy), columns, rows))
                    else:
                        made[cell].insert(kdb.DCellInstArray(index, trans))
            elif key == "labels":
                for label in value:
                    shapes = made[cell].shapes(layout.layer(*LABEL[label["layer"]]))
                    shapes.insert(kdb.DText(label["text"], kdb.DTrans(*label["at"])))
            else:
                shapes = made[cell].shapes(_layer(layout, key))
                for x0, y0, x1, y1 in value:
                    shapes.insert(kdb.DBox(x0, y0, x1, y1))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def judge(name, folder, top=None):
    return composition.check(write_case(name, folder), PRIMITIVES, top)


def failures(findings):
    return [finding.line() for finding in findings if not finding.passed]


# cell list

def test_primitives_come_from_the_cell_list():
    assert composition.primitive_names(CELLS) == PRIMITIVES


@pytest.mark.parametrize("case, words", [
    ("cells_garbled.toml", "not valid TOML"),
    ("cells_empty.toml", "names no"),
    ("cells_absent.toml", "does not exist"),
])
def test_bad_cell_list_fails(cases, case, words, tmp_path, capsys):
    gds = write_case("clean", tmp_path)
    assert composition.main([str(gds), "--cells", str(cases / case)]) == 1
    out = capsys.readouterr().out
    assert out.startswith("FAIL composition") and words in out, out


def test_no_primitive_to_look_for_fails(tmp_path):
    findings = composition.check(write_case("clean", tmp_path), set())
    assert failures(findings) == [f"FAIL {tmp_path / 'clean.gds'}: the cell list names no primitive"]


# clean blocks

def test_clean_block_passes(tmp_path):
    findings = judge("clean", tmp_path)
    assert not failures(findings)
    children = {finding.subject: finding.count for finding in findings if finding.kind == "instance"}
    assert children == {"pair_comp": 1, "res_small": 1}
    shapes = {finding.subject: finding.count for finding in findings if finding.kind == "shape"}
    assert shapes == {
        "li1 67/20": 1, "mcon 67/44": 1, "met1 68/20": 1, "via 68/44": 1, "met2 69/20": 1,
        "via2 69/44": 1, "met3 70/20": 1, "via3 70/44": 1, "met4 71/20": 1, "via4 71/44": 1,
        "met5 72/20": 1, "met1.pin 68/16": 1, "met2.pin 69/16": 1, "met5.pin 72/16": 1,
        "met1.label 68/5": 1, "met2.label 69/5": 1, "met5.label 72/5": 1,
    }


def test_array_counts_every_instance(tmp_path):
    findings = judge("arrayed", tmp_path)
    assert not failures(findings)
    children = {finding.subject: finding.count for finding in findings if finding.kind == "instance"}
    assert children == {"pair_comp": 6, "cap_small": 1}
    assert composition.summary(findings).startswith("PASS composition: 7 primitive instances")


# shapes in the top cell

@pytest.mark.parametrize("case, layer", [
    ("diff_in_top", "diff 65/20"),
    ("poly_in_top", "poly 66/20"),
    ("capm_in_top", "capm 89/44"),
    ("urpm_in_top", "urpm 79/20"),
    ("boundary_in_top", "boundary 235/4"),
])
def test_device_layer_in_the_top_cell_fails(tmp_path, case, layer):
    findings = judge(case, tmp_path)
    bad = [finding for finding in findings if not finding.passed]
    assert len(bad) == 1, failures(findings)
    assert (bad[0].subject, bad[0].count) == (layer, 1)
    assert bad[0].line().endswith(": device layer in the top cell")


@pytest.mark.parametrize("case", ["diff_lower_first", "diff_lower_last"])
def test_lower_left_shape_gives_the_place(tmp_path, case):
    line, = failures(judge(case, tmp_path))
    assert line.endswith("block: diff 65/20, 2 shapes at 1,1: device layer in the top cell"), line


# children of the top cell

def test_unlisted_child_fails(tmp_path):
    line, = failures(judge("unlisted_child", tmp_path))
    assert line.endswith("block: custom, 1 instance at 10,0: not a primitive"), line


def test_primitive_inside_a_wrapper_fails(tmp_path):
    findings = judge("nested", tmp_path)
    assert failures(findings) == [f"FAIL {tmp_path / 'nested.gds'} block: wrapper, 1 instance at 2,0: not a primitive"]


def test_routing_without_primitives_fails(tmp_path):
    line, = failures(judge("routing_only", tmp_path))
    assert "no primitive placed" in line


def test_undefined_primitive_fails(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    block = library.new_cell("block")
    block.add(gdstk.Reference("pair_comp", (0, 0)))
    block.add(gdstk.rectangle((0, 3), (14, 3.3), *DRAWING["met1"]))
    path = tmp_path / "undefined.gds"
    library.write_gds(str(path))
    line, = failures(composition.check(path, PRIMITIVES))
    assert "pair_comp, 1 instance at 0,0: primitive referenced but not defined" in line


# top cell

def test_two_top_cells_without_top_fail(tmp_path):
    line, = failures(judge("two_tops", tmp_path))
    assert "2 top cells (block_a, block_b), name one with --top" in line


def test_top_option_picks_one_of_two(tmp_path):
    findings = judge("two_tops", tmp_path, "block_b")
    assert not failures(findings)
    assert [finding.subject for finding in findings if finding.kind == "instance"] == ["res_small"]


@pytest.mark.parametrize("top, words", [
    ("wrapper", "wrapper is not a top cell of the GDS, block places it"),
    ("nosuch", "no cell nosuch in the GDS"),
])
def test_top_option_naming_no_top_cell_fails(tmp_path, top, words):
    line, = failures(judge("nested", tmp_path, top))
    assert words in line


# files that cannot be read

def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"these bytes are not a GDS stream\n" * 8)
    line, = failures(composition.check(path, PRIMITIVES))
    assert "cannot read the GDS" in line


def test_absent_gds_fails(tmp_path, capsys):
    assert composition.main([str(tmp_path / "absent.gds"), "--cells", str(CELLS)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out == [f"FAIL {tmp_path / 'absent.gds'}: no GDS file there",
                   "FAIL composition: 0 primitive instances, 0 shapes in the top cell, 1 failures"]


def test_empty_gds_fails(tmp_path):
    path = tmp_path / "empty.gds"
    kdb.Layout().write(str(path))
    line, = failures(composition.check(path, PRIMITIVES))
    assert "holds no cell" in line


# command line

def test_command_line_passes_a_clean_block(tmp_path, capsys):
    assert composition.main([str(write_case("clean", tmp_path)), "--cells", str(CELLS)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 + 17 + 1
    assert all(line.startswith("PASS") for line in lines)
    assert lines[-1] == "PASS composition: 2 primitive instances, 17 shapes in the top cell, 0 failures"


def test_command_line_fails_on_a_device_shape(tmp_path, capsys):
    assert composition.main([str(write_case("diff_in_top", tmp_path)), "--cells", str(CELLS)]) == 1
    out = capsys.readouterr().out
    assert "diff 65/20, 1 shape at 5,5: device layer in the top cell" in out
    assert out.splitlines()[-1] == "FAIL composition: 2 primitive instances, 2 shapes in the top cell, 1 failures"


# a real ringed primitive from the generators

@pytest.fixture
def ringed_gds(tmp_path):
    cell_list.build(tmp_path / "built", CELLS, only=["pair_comp_ring"])
    return tmp_path / "built" / "gds" / "pair_comp_ring.gds"


def test_block_of_ringed_primitives_passes(ringed_gds, tmp_path):
    layout = kdb.Layout()
    layout.read(str(ringed_gds))
    ringed = layout.cell("pair_comp_ring")
    block = layout.create_cell("block")
    for x in (0, 20):
        block.insert(kdb.DCellInstArray(ringed.cell_index(), kdb.DTrans(float(x), 0.0)))
    block.shapes(layout.layer(*DRAWING["met1"])).insert(kdb.DBox(0, -2, 30, -1.7))
    path = tmp_path / "block.gds"
    layout.write(str(path))

    findings = composition.check(path, composition.primitive_names(CELLS))
    assert not failures(findings)
    assert [(finding.subject, finding.count) for finding in findings if finding.kind == "instance"] \
        == [("pair_comp_ring", 2)]


def test_ringed_primitive_as_its_own_top_fails_on_the_ring_template(ringed_gds):
    findings = composition.check(ringed_gds, composition.primitive_names(CELLS), "pair_comp_ring")
    line, = failures(findings)
    assert "pring_" in line and line.endswith(": not a primitive"), line
    assert [finding.subject for finding in findings if finding.kind == "instance" and finding.passed] == ["pair_comp"]
