import klayout.db as kdb
import pytest

from mazetta.checks import rings
from mazetta.tech.sky130.layers import DRAWING
from mazetta.tech.sky130.rules import rule

from conftest import CASES, case_cells

RINGS = CASES / "rings"
CELLS = RINGS / "cells.toml"
MATCHED = {"pair_small": "p", "mirror_small": "p"}


# case files to GDS

def _cells_of(name):
    return case_cells(RINGS, name)


def write_case(name, folder):
    """Write tests/cases/rings/NAME.toml as folder/NAME.gds and return its path."""
    cells = _cells_of(name)
    layout = kdb.Layout()
    layout.dbu = 0.001
    made = {cell: layout.create_cell(cell) for cell in cells}
    half = rule("licon.1") / 2
    for cell, content in cells.items():
        for key, value in content.items():
            if key == "refs":
                for ref in value:
                    trans = kdb.DCplxTrans(1, ref.get("rotation", 0), ref.get("mirror", False), *ref["at"])
                    made[cell].insert(kdb.DCellInstArray(made[ref["cell"]].cell_index(), trans))
            elif key == "cuts":
                shapes = made[cell].shapes(layout.layer(*DRAWING["licon1"]))
                for row in value:
                    for step in range(row["count"]):
                        x = row["at"][0] + step * row["step"][0]
                        y = row["at"][1] + step * row["step"][1]
                        shapes.insert(kdb.DBox(x - half, y - half, x + half, y + half))
            else:
                shapes = made[cell].shapes(layout.layer(*DRAWING[key]))
                for x0, y0, x1, y1 in value:
                    shapes.insert(kdb.DBox(x0, y0, x1, y1))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def judge(name, folder):
    """The one instance finding of a case."""
    findings = rings.check([write_case(name, folder)], rings.matched_cells(CELLS))
    assert len(findings) == 1, [finding.line() for finding in findings]
    return findings[0]


# cell list

def test_matched_cells_come_from_the_cell_list():
    assert rings.matched_cells(CELLS) == MATCHED


@pytest.mark.parametrize("case", ["cells_garbled.toml", "cells_missing_key.toml"])
def test_bad_cell_list_fails(cases, case, tmp_path, capsys):
    gds = write_case("closed", tmp_path)
    assert rings.main([str(gds), "--cells", str(cases / case)]) == 1
    assert capsys.readouterr().out.startswith("FAIL")


def test_cell_list_without_matched_primitives_fails(tmp_path):
    findings = rings.check([write_case("closed", tmp_path)], {})
    assert not findings[0].passed


# closed rings

def test_closed_ring_passes(tmp_path):
    finding = judge("closed", tmp_path)
    assert finding.passed, finding.line()
    assert (finding.cell, finding.ring, finding.place) == ("pair_small", "p", "1,1 r0")
    assert finding.coverage == pytest.approx(100)
    assert finding.gap == pytest.approx(0)


@pytest.mark.parametrize("case, coverage, gap, passed", [
    ("coverage_under", 100 * 35 / 60, 20.4 - 35 * 0.34, False),
    ("coverage_limit", 60.0, 20.4 - 36 * 0.34, True),
    ("coverage_over", 100 * 37 / 60, 20.4 - 37 * 0.34, True),
    ("no_licon", 0.0, 20.4, False),
])
def test_coverage_limit(tmp_path, case, coverage, gap, passed):
    finding = judge(case, tmp_path)
    assert finding.coverage == pytest.approx(coverage)
    assert finding.gap == pytest.approx(gap)
    assert finding.passed == passed, finding.line()
    if not passed:
        assert "coverage under 60 %" in finding.line()


@pytest.mark.parametrize("case, coverage", [
    ("gap_larger_first", 100 * 55 / 60),
    ("gap_larger_last", 100 * 55 / 60),
    ("gap_across_start", 100 * 56 / 60),
])
def test_largest_gap(tmp_path, case, coverage):
    finding = judge(case, tmp_path)
    assert finding.passed, finding.line()
    assert finding.coverage == pytest.approx(coverage)
    assert finding.gap == pytest.approx(1.02)


@pytest.mark.parametrize("case, place", [
    ("rotated", "3,1 r90"),
    ("nested_mirrored", "1,3 m0"),
])
def test_turned_instance_is_placed_by_its_transformation(tmp_path, case, place):
    finding = judge(case, tmp_path)
    assert finding.passed, finding.line()
    assert finding.place == place
    assert finding.coverage == pytest.approx(100)


def test_inner_ring_counts_beside_an_outer_one(tmp_path):
    finding = judge("outer_and_inner", tmp_path)
    assert finding.passed, finding.line()
    assert finding.coverage == pytest.approx(100)


def test_hole_edge_at_the_limit_passes(tmp_path):
    finding = judge("edge_5um", tmp_path)
    assert finding.passed, finding.line()


# rings that fail

@pytest.mark.parametrize("case, reason", [
    ("open", "ring open"),
    ("three_sides", "ring open"),
    ("two_sides", "ring missing"),
    ("missing", "ring missing"),
    ("wrong_type", "ring missing: an n ring"),
    ("inside_primitive", "ring missing"),
    ("outer_only", "ring too far"),
    ("edge_past_5um", "ring too far"),
    ("not_rectangular", "not rectangular"),
    ("no_diff", "no diff 65/20"),
])
def test_bad_ring_fails(tmp_path, case, reason):
    finding = judge(case, tmp_path)
    assert not finding.passed
    assert finding.coverage is None and finding.gap is None
    line = finding.line()
    assert line.startswith("FAIL") and reason in line, line


def test_outer_ring_reach_is_reported(tmp_path):
    assert "6.95 um" in judge("outer_only", tmp_path).reason


# files with nothing to judge, and files that cannot be read

@pytest.mark.parametrize("case, note", [
    ("primitive_alone", "the matched primitive itself"),
    ("unmatched", "nothing to judge"),
])
def test_a_file_with_nothing_to_judge_passes_on_its_own(tmp_path, case, note):
    findings = rings.check_file(write_case(case, tmp_path), rings.matched_cells(CELLS))
    assert len(findings) == 1 and findings[0].passed and not findings[0].judged
    assert note in findings[0].line()


def test_no_instance_judged_in_any_file_fails(tmp_path, capsys):
    # a GDS whose matched cells were renamed: every file passes alone, the check must not
    paths = [str(write_case(name, tmp_path)) for name in ("unmatched", "primitive_alone")]
    assert rings.main([*paths, "--cells", str(CELLS)]) == 1
    out = capsys.readouterr().out
    assert "nothing was judged" in out
    assert out.splitlines()[-1].startswith("FAIL rings: 0 instances judged in 2 files, 1 failures")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"these bytes are not a GDS stream\n" * 8)
    findings = rings.check([path], MATCHED)
    assert not findings[0].passed
    assert "cannot read" in findings[0].line()


def test_absent_gds_fails(tmp_path):
    findings = rings.check([tmp_path / "absent.gds"], MATCHED)
    assert not findings[0].passed


def test_no_gds_fails(capsys):
    assert rings.main(["--cells", str(CELLS)]) == 1
    assert "no GDS file given" in capsys.readouterr().out


# command line

def test_command_line_passes_good_files(tmp_path, capsys):
    paths = [str(write_case(name, tmp_path)) for name in ("closed", "rotated", "primitive_alone")]
    assert rings.main([*paths, "--cells", str(CELLS)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4
    assert lines[-1].startswith("PASS rings: 2 instances judged in 3 files")


def test_command_line_fails_on_any_bad_ring(tmp_path, capsys):
    paths = [str(write_case(name, tmp_path)) for name in ("closed", "missing")]
    assert rings.main([*paths, "--cells", str(CELLS)]) == 1
    out = capsys.readouterr().out
    assert "ring missing" in out
    assert out.splitlines()[-1].startswith("FAIL rings: 2 instances judged in 2 files, 1 failures")


# coverage along the centre line, against figures worked out in each test

def test_corner_cut_counts_once():
    outer, hole = kdb.Box(0, 0, 1000, 1000), kdb.Box(200, 200, 800, 800)
    corner = kdb.Box(15, 15, 185, 185)
    contacted, perimeter, gap = rings.coverage(outer, hole, [corner], 85)
    assert perimeter == 2 * 4 * 800
    assert contacted == 2 * 340
    assert gap == perimeter - contacted
