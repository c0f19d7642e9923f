import numpy as np
import pytest

from mazetta.gmid import lookup, models, sweep

FAMILY = sweep.FAMILIES["nfet_01v8_w4"]


# model cards

def test_header_writes_includes_only(kit):
    text = models.header("ss")
    assert ".lib" not in text
    assert "parameters_fet_ss.spice" in text and "parameters_res_nom.spice" in text


def test_header_swaps_the_passive_corner(kit):
    text = models.header("ff", "low", "low")
    assert "parameters_res_low.spice" in text and "res_low__cap_low.spice" in text
    assert "res_nom" not in text and "res_typical" not in text


@pytest.mark.parametrize("process, res", [("nokit", "nom"), ("tt", "typical"), ("", "nom")])
def test_header_refuses_unknown_corners(kit, process, res):
    with pytest.raises(ValueError):
        models.header(process, res, "nom")


def test_header_refuses_a_passive_pair_the_kit_lacks(kit):
    with pytest.raises(FileNotFoundError):
        models.header("tt", "low", "nom")


def test_header_fails_without_the_kit(tmp_path):
    with pytest.raises(FileNotFoundError):
        models.header("tt", root=tmp_path)


# sweep deck and its output

def test_deck_has_every_length_and_every_vsb(kit):
    deck = sweep.deck(FAMILY, "tt", 27)
    for index, length in enumerate(FAMILY.lengths):
        assert f"xm{index} d g 0 b sky130_fd_pr__nfet_01v8 w=4.0 l={length} " in deck
    assert deck.count("wrdata vsb") == len(sweep.VSB)


def test_pfet_deck_sweeps_negative_voltages(kit):
    deck = sweep.deck(sweep.FAMILIES["pfet_01v8_w4"], "tt", 27)
    assert "dc vg 0 -1.8 -0.025 vd 0 -1.8 -0.05" in deck
    assert "alter vb dc = 0.8" in deck


def test_shared_diffusion_geometry():
    # 0.46 um finger pitch at L = 0.15 um leaves a 0.31 um region, half of it per finger
    assert sweep.geometry(4.0, 0.15) == pytest.approx({"ad": 0.62, "as": 0.62, "pd": 0.31, "ps": 0.31})


def _output(rows=None, shift=0.0, drop=None):
    vgs, vds = sweep.axis(*sweep.VGS), sweep.axis(*sweep.VDS)
    names = ["v(g)", "v(d)", "v(b)"] + [f"{sweep.probe(FAMILY.device, i)}[{part}]"
                                        for i in range(len(FAMILY.lengths))
                                        for q in sweep.QUANTITIES for part in sweep.PARTS[q]]
    if drop:
        names.remove(drop)
    lines = [" ".join(names)]
    for d in vds:
        for g in vgs:
            lines.append(" ".join([f"{g + shift:g}", f"{d:g}", "-0.2"] + ["1e-6"] * (len(names) - 3)))
    return "\n".join(lines[: rows + 1] if rows else lines)


def test_parse_reads_a_whole_grid():
    result = sweep.parse(_output(), FAMILY, 0.2)
    assert result["id"].shape == (len(FAMILY.lengths), len(sweep.axis(*sweep.VGS)), len(sweep.axis(*sweep.VDS)))
    # cgg adds four op parameters of 1e-6 each
    assert result["cgg"][0, 0, 0] == pytest.approx(4e-6)


@pytest.mark.parametrize("text", ["", "v(g) v(d)\n1 2 3\n", _output(rows=100)])
def test_parse_refuses_short_or_garbled_output(text):
    with pytest.raises(ValueError):
        sweep.parse(text, FAMILY, 0.2)


def test_parse_refuses_a_missing_column():
    with pytest.raises(ValueError):
        sweep.parse(_output(drop=f"{sweep.probe(FAMILY.device, 2)}[gds]"), FAMILY, 0.2)


def test_parse_refuses_another_grid():
    with pytest.raises(ValueError):
        sweep.parse(_output(shift=0.01), FAMILY, 0.2)
    with pytest.raises(ValueError):
        sweep.parse(_output(), FAMILY, 0.4)


def test_parse_refuses_words_in_the_numbers():
    with pytest.raises(ValueError):
        sweep.parse(_output().replace("1e-6", "nan?", 1), FAMILY, 0.2)


# lookup

def test_lookup_at_a_grid_point_is_the_stored_value(tables):
    table = lookup.load(str(tables), "nfet_01v8_w4", "tt_27")
    raw = np.load(tables / "nfet_01v8_w4_tt_27.npz")
    i, b, g, d = 3, 1, 32, 18
    expected = raw["gm"][i, b, g, d] / raw["id"][i, b, g, d]
    point = (float(raw["length"][i]), float(raw["vgs"][g]), float(raw["vds"][d]), float(raw["vsb"][b]))
    assert table.lookup("gm_id", *point) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("point", [(0.1, 0.8, 0.9, 0.0), (0.15, 1.9, 0.9, 0.0), (0.15, 0.8, -0.1, 0.0),
                                   (0.15, 0.8, 0.9, 0.9), (1.5, 0.8, 0.9, 0.0)])
def test_lookup_refuses_points_outside_the_grid(tables, point):
    table = lookup.load(str(tables), "nfet_01v8_w4", "tt_27")
    with pytest.raises(lookup.OutsideGrid):
        table.lookup("id_w", *point)


def test_lookup_refuses_a_figure_where_no_current_flows(tables):
    table = lookup.load(str(tables), "nfet_01v8_w4", "tt_27")
    with pytest.raises(lookup.OutsideGrid):
        table.lookup("gm_id", 0.15, 0.8, 0.0)


def test_vgs_search_inverts_the_lookup(tables):
    table = lookup.load(str(tables), "nfet_01v8_w4", "ss_125")
    vgs = table.vgs("gm_id", 12.0, 0.18, 0.6, 0.2)
    assert table.lookup("gm_id", 0.18, vgs, 0.6, 0.2) == pytest.approx(12.0, rel=1e-6)
    vgs = table.vgs("id_w", 5e-6, 0.5, 0.3)
    assert table.lookup("id_w", 0.5, vgs, 0.3) == pytest.approx(5e-6, rel=1e-6)


def test_vgs_search_refuses_an_unreachable_value(tables):
    table = lookup.load(str(tables), "nfet_01v8_w4", "tt_27")
    with pytest.raises(lookup.OutsideGrid):
        table.vgs("gm_id", 60.0, 0.15, 0.9)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        lookup.Table(tmp_path / "nfet_01v8_w4_tt_27.npz")


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_text("not a table\n")
    with pytest.raises(ValueError):
        lookup.Table(path)


def test_a_table_without_a_quantity_fails(tables, tmp_path):
    raw = dict(np.load(tables / "nfet_01v8_w4_tt_27.npz"))
    del raw["gds"]
    np.savez(tmp_path / "short.npz", **raw)
    with pytest.raises(ValueError):
        lookup.Table(tmp_path / "short.npz")


def test_a_table_with_a_non_finite_value_fails(tables, tmp_path):
    raw = dict(np.load(tables / "nfet_01v8_w4_tt_27.npz"))
    raw["gm"] = raw["gm"].copy()
    raw["gm"][0, 0, 5, 5] = np.nan
    np.savez(tmp_path / "nan.npz", **raw)
    with pytest.raises(ValueError):
        lookup.Table(tmp_path / "nan.npz")


def test_unknown_family_or_corner_is_refused(tables):
    with pytest.raises(ValueError):
        lookup.path(tables, "nokit_nfet", "tt_27")
    with pytest.raises(ValueError):
        lookup.path(tables, "nfet_01v8_w4", "tt_85")


# second simulation: an interpolated point against a direct operating point

@pytest.mark.parametrize("corner, process, temp", [("tt_27", "tt", 27), ("ss_125", "ss", 125)])
def test_table_point_matches_a_direct_operating_point(tables, ngspice, corner, process, temp):
    # off the grid in VGS, VDS and VSB
    length, vgs, vds, vsb = 0.18, 0.8125, 0.625, 0.3
    shape = " ".join(f"{key}={value:.6g}" for key, value in sweep.geometry(4.0, length).items())
    device = sweep.probe("nfet_01v8", 0)
    values = ngspice(f"vg g 0 {vgs}\nvd d 0 {vds}\nvb b 0 {-vsb}\n"
                     f"xm0 d g 0 b sky130_fd_pr__nfet_01v8 w=4 l={length} nf=1 {shape}\n"
                     f".control\nop\nprint {device}[id] {device}[gm]\n.endc", process=process, temp=temp)
    table = lookup.load(str(tables), "nfet_01v8_w4", corner)
    current, gm = values[f"{device}[id]"], values[f"{device}[gm]"]
    assert table.lookup("id_w", length, vgs, vds, vsb) * 4 == pytest.approx(current, rel=0.02)
    assert table.lookup("gm_id", length, vgs, vds, vsb) == pytest.approx(gm / current, rel=0.02)
