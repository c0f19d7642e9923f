import re
from pathlib import Path

import pytest

from mazetta import runs
from mazetta.gmid import models
from mazetta.studies import res_tempco
from mazetta.studies import temperature as study

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "correlator.limits.toml"
CORNERS = ["ss_cold_rclow", "ss_cold_rchigh", "ss_hot_rclow", "ss_hot_rchigh",
           "ff_cold_rclow", "ff_cold_rchigh", "ff_hot_rclow", "ff_hot_rchigh"]


@pytest.fixture
def units():
    return study.unit_widths(models.pdk_root())


def _corners():
    corners, _ = runs.read_limits(LIMITS)
    return study.study_corners(corners)


def _figures(values, corners=CORNERS):
    """Figures of bench res as the runs would give them: one list of load_ohms per corner."""
    return {"res": {name: {"load_ohms": list(value)} for name, value in zip(corners, values)}}


MIN_ROW = {"name": "load_low", "figure": "res.load_ohms", "min": 750.0, "unit": "ohm"}
MAX_ROW = {"name": "load_high", "figure": "res.load_ohms", "max": 1500.0, "unit": "ohm"}


# corners, rows and the coefficient

def test_study_runs_the_four_hot_and_four_cold_corners():
    assert [corner["name"] for corner in _corners()] == CORNERS


def test_corners_without_a_hot_and_cold_end_fail():
    with pytest.raises(study.StudyError):
        study.study_corners([{"name": "tt", "temp": 27}, {"name": "warm", "temp": 60}])


def test_body_factor_follows_the_sheet():
    # 1 + tc1 * 100 + 2.7e-6 * 100^2 with tc1 = -1.32e-3, -1.47e-3 and -1.62e-3
    assert study.body_factor(125, "low") == pytest.approx(0.895)
    assert study.body_factor(125, "nom") == pytest.approx(0.880)
    assert study.body_factor(125, "high") == pytest.approx(0.865)
    # -1.47e-3 * -65 + 2.7e-6 * 65^2
    assert study.body_factor(-40, "nom") == pytest.approx(1.1069575)
    assert study.body_factor(25, "high") == 1


def test_heads_of_the_combined_model_do_not_follow_length(kit):
    text = (kit / "libs.tech/combined/continuous/models_resistors.spice").read_text()
    body = re.search(r"\.subckt\s+sky130_fd_pr__res_xhigh_po\s(.*?)\.ends", text, re.S)[1]
    head = re.search(r"rhead0\s*=\s*\{(.*?)\}", body)[1]
    assert "weff" in head
    assert not re.search(r"\bl\b|leff", head)
    assert re.search(r"rbody0\s*=\s*\{[^}]*\bleff\b", body)
    assert re.search(r"leff\s*=\s*\{l-0\.0592\}", body)


def test_every_width_named_unit_is_wrapped(units):
    assert sorted(units) == [f"sky130_fd_pr__res_xhigh_po_{tag}" for tag in ("0p35", "0p69", "1p41", "2p85", "5p73")]
    for name, (ports, width) in units.items():
        assert name.endswith(f"{width:.2f}".replace(".", "p"))
    text = study.wrappers(125, "low", units)
    for name, (ports, width) in units.items():
        assert f".subckt {name} {ports}\n" in text
        assert f"w={width:g} mult=mult\n.ends {name}" in text
    assert "* 0.895000000}" in text


def test_header_puts_the_wrappers_ahead_of_the_models(units):
    text = study.header(_corners()[2], units)
    assert text.startswith("* run at ss, 1.8 V, 125 C, res low, cap low\n")
    assert text.index(".subckt sky130_fd_pr__res_xhigh_po_1p41") < text.index(".include")
    assert "parameters_res_low.spice" in text and "rescap/res_low__cap_low.spice" in text
    assert text.endswith(".option seed=1\n.temp 125\n.param vdd=1.8\n")


def test_netlist_units_that_are_not_wrapped_are_found(units):
    text = ("X0 a b s sky130_fd_pr__res_xhigh_po_1p41 l=2.68\n"
            "X1 b c s sky130_fd_pr__res_xhigh_po w=1.41 l=2.68\n"
            "X2 c d s sky130_fd_pr__res_xhigh_po_9p99 l=2\n")
    assert study.unwrapped_units(text, units) == (["sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_xhigh_po_9p99"], 1)


def test_deck_body_drops_title_models_and_end():
    deck = "* a bench\n.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\nxdut a b res_load\n.control\nop\n.endc\n.end\n"
    assert study.deck_body(deck) == "xdut a b res_load\n.control\nop\n.endc\n"


def test_deck_body_writes_in_a_file_from_the_bench_folder(tmp_path):
    (tmp_path / "table.inc").write_text(".param record_centre=3n\nbpulse pulse 0 v=0\n")
    deck = "* a bench\n.include table.inc\n.include other.inc\nxdut a b res_load\n.end\n"
    assert study.deck_body(deck, tmp_path) == \
        ".param record_centre=3n\nbpulse pulse 0 v=0\n.include other.inc\nxdut a b res_load\n"
    # without the bench's folder the line stays, for ngspice to find or fail on
    assert study.deck_body(deck).startswith(".include table.inc\n")


def test_rows_out_of_scope_are_listed():
    _, rows = runs.read_limits(LIMITS)
    figures = {bench: {name: {} for name in CORNERS} for bench in study.BENCHES}
    judged = {}
    skipped = {}
    for row in rows:
        names, reason = study.scope(row, figures, _corners())
        (judged if names else skipped)[row["name"]] = names or reason
    assert sorted(judged) == ["gain", "linear_range", "noise_figure", "rf_bandwidth", "supply_current",
                              "trim_monotonic", "trim_range_down", "trim_range_up", "trim_step"]
    assert skipped["trimmed_offset"] == "its bench (offset) is not rerun by the study"
    assert skipped["trim_step_mismatch"] == "it is judged over mismatch samples, which the study runs for no bench"
    assert skipped["correlation_peak"] == "its bench (correlation) is not rerun by the study"
    assert skipped["area"] == "its bench (correlator) is not rerun by the study"
    row = {"name": "typical", "figure": "static.idd_ma", "max": 1.5, "corners": ["tt"]}
    assert study.scope(row, figures, _corners()) == (None, "it holds only at tt")


# runs

def test_an_ngspice_error_in_a_real_run_fails(tmp_path):
    deck = "* bad vector\nr1 a 0 1k\ni1 0 a dc 1m\n.control\nop\nlet volts = v(nowhere)\nprint volts\n.endc\n.end\n"
    with pytest.raises(runs.RunError, match="nowhere"):
        study.simulate(tmp_path / "run", deck)


# judging

@pytest.mark.parametrize("row, value, met", [
    (MIN_ROW, 750.01, True), (MIN_ROW, 749.99, False),
    (MAX_ROW, 1499.99, True), (MAX_ROW, 1500.01, False),
])
def test_a_figure_just_past_a_limit_fails(row, value, met):
    values = [[1000.0]] * 7 + [[value]]
    judged, _ = study.judge([row], _figures(values), _corners())
    assert judged[0]["verdict"] == ("met" if met else "unmet")
    assert judged[0]["value"] == value and judged[0]["corner"] == CORNERS[-1]
    assert study.failing(judged) == ([] if met else [row["name"]])


def test_a_lone_max_met_only_by_a_negative_figure_fails():
    judged, _ = study.judge([MAX_ROW], _figures([[1000.0]] * 7 + [[-1.0]]), _corners())
    assert judged[0]["verdict"] == "unmet"


def test_a_missing_corner_fails():
    figures = _figures([[1000.0]] * 7, CORNERS[:7])
    with pytest.raises(study.StudyError, match="ff_hot_rchigh"):
        study.judge([MIN_ROW], figures, _corners())


def test_a_missing_figure_fails():
    figures = _figures([[1000.0]] * 8)
    del figures["res"]["ss_hot_rclow"]["load_ohms"]
    judged, _ = study.judge([MIN_ROW], figures, _corners())
    assert judged[0]["verdict"] == "unmet" and judged[0]["unprinted"] == ["ss_hot_rclow"]
    assert study.failing(judged) == ["load_low"]
    assert study.worst_text(judged[0]) == "not printed (ss_hot_rclow)"


def test_a_missing_figure_of_a_pending_row_does_not_fail():
    figures = {"res": {name: {} for name in CORNERS}}
    judged, _ = study.judge([MIN_ROW], figures, _corners(), ["load_low"])
    assert judged[0]["verdict"] == "unmet (pending)" and study.failing(judged) == []
    assert study.worst_text(judged[0]) == "not printed (8 corners)"


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_worst_corner_is_picked_in_either_order(first, second):
    values = [[1000.0]] * 8
    values[first], values[second] = [800.0], [850.0]
    values[4 + first], values[4 + second] = [1450.0], [1400.0]
    judged, _ = study.judge([MIN_ROW, MAX_ROW], _figures(values), _corners())
    assert (judged[0]["value"], judged[0]["corner"]) == (800.0, CORNERS[first])
    assert (judged[1]["value"], judged[1]["corner"]) == (1450.0, CORNERS[4 + first])


@pytest.mark.parametrize("values", [[790.0, 1450.0], [1450.0, 790.0]])
def test_worst_value_within_a_run_is_picked_in_either_order(values):
    judged, _ = study.judge([MIN_ROW, MAX_ROW], _figures([[1000.0]] * 7 + [values]), _corners())
    assert judged[0]["value"] == 790.0 and judged[1]["value"] == 1450.0


def test_row_with_both_limits_takes_the_value_nearest_past_either():
    row = {"name": "window", "figure": "res.load_ohms", "min": 900.0, "max": 1100.0}
    judged, _ = study.judge([row], _figures([[1000.0]] * 6 + [[910.0], [1095.0]]), _corners())
    assert (judged[0]["value"], judged[0]["verdict"]) == (1095.0, "met")


def test_pending_keys(cases):
    patterns = study.read_pending(cases / "pending_keys", "correlator")
    assert patterns == ["load_low", "load_t*", "load_cold"]
    assert runs.covered("load_typical", patterns)
    assert not runs.covered("load_high", patterns)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(runs.RunError):
        study.read_pending(tmp_path / "pending", "correlator")


def test_a_pending_row_unmet_does_not_fail_but_is_reported():
    judged, _ = study.judge([MIN_ROW, MAX_ROW], _figures([[700.0]] * 8), _corners(), ["load_low"])
    assert judged[0]["verdict"] == "unmet (pending)"
    assert study.failing(judged) == []
    text = study.report(judged, [], [], _corners(), "python -m mazetta.studies.temperature", "today", "ngspice")
    assert re.search(r"^load_low\s+>= 750 ohm\s+700 \(ss_cold_rclow\)\s+unmet \(pending\)$", text, re.M)


def test_a_stretch_row_unmet_does_not_fail():
    row = {**MAX_ROW, "stretch": True}
    judged, _ = study.judge([row], _figures([[1600.0]] * 8), _corners())
    assert judged[0]["verdict"] == "unmet (stretch)" and study.failing(judged) == []


# the bare unit

@pytest.mark.parametrize("wrapped, met", [(101.9, True), (98.1, True), (102.1, False), (97.9, False)])
def test_bare_unit_tolerance(wrapped, met):
    if met:
        study.bare_unit_deviation(wrapped, 100.0)
    else:
        with pytest.raises(study.StudyError):
            study.bare_unit_deviation(wrapped, 100.0)


def test_ngspice_keeps_the_first_subckt_of_a_name(tmp_path):
    # the reason why the wrappers go ahead of the model includes
    deck = ("* two definitions\n.subckt unit a b\nr1 a b 1k\n.ends unit\n.subckt unit a b\nr1 a b 2k\n.ends unit\n"
            "x1 n 0 unit\ni1 0 n dc 1m\n.control\nop\nlet volts = v(n)\nprint volts\n.endc\n.end\n")
    assert study.simulate(tmp_path / "run", deck)["volts"] == [pytest.approx(1.0)]


def test_the_wrapped_unit_is_the_one_simulated(tmp_path, units):
    wrapped = study.bare_unit(tmp_path / "wrapped", "nom", 125.0, units=units)
    kit = study.bare_unit(tmp_path / "kit", "nom", 125.0)
    log = next((tmp_path / "wrapped").glob("*/run.log")).read_text()
    assert "redefinition of .subckt sky130_fd_pr__res_xhigh_po_2p85, ignored" in log
    for unit in study.BARE_UNITS:
        # the body is scaled by 0.88 and the heads keep their own coefficient
        assert 0.86 < wrapped[unit] / kit[unit] < 0.9


def test_the_wrapped_unit_passes_the_bare_unit_check(tmp_path, units):
    checked = study.check_bare_unit(tmp_path, units)
    assert len(checked) == 4
    by_size = {(unit, res): generic for unit, res, _, _, generic, _ in checked}
    # the plan's figures for the unit 5.73 um wide and 2.85 um long
    assert by_size[((5.73, 2.85), "low")] == pytest.approx(773, rel=0.01)
    assert by_size[((5.73, 2.85), "high")] == pytest.approx(1313, rel=0.01)


def test_an_unwrapped_unit_fails_the_bare_unit_check(tmp_path):
    with pytest.raises(study.StudyError, match="bare-unit check failed"):
        study.check_bare_unit(tmp_path, None)


def test_bare_unit_against_the_resistor_study_hand_calculation(tmp_path, units):
    unit = (res_tempco.WIDTH, res_tempco.LENGTH)
    room = study.bare_unit(tmp_path, "nom", 27.0, units=units)[unit]
    hot = study.bare_unit(tmp_path, "nom", 125.0, units=units)[unit]
    change = 100 * (hot / room - 1)
    assert change == pytest.approx(res_tempco.hand_change_pct(125), abs=res_tempco.HAND_TOLERANCE_PCT)


def test_generic_files_match_the_whole_kit_section(tmp_path):
    assert study.bare_unit(tmp_path, "low", 125.0, "ngspice") == \
        study.bare_unit(tmp_path, "low", 125.0, "ngspice_section")


def test_unknown_model_set_fails(tmp_path):
    with pytest.raises(study.StudyError):
        study.bare_unit(tmp_path, "low", 125.0, "nokit")


# against sign-off and end to end

def test_unwrapped_header_reproduces_sign_off(tmp_path, bench_log):
    expected = bench_log("primitives", "resistors", "ss_hot_rchigh")
    corner = next(corner for corner in _corners() if corner["name"] == "ss_hot_rchigh")
    cells = ROOT / "build/signoff/primitives/spec/resistors/ss_hot_rchigh/cells.spice"
    body = study.deck_body((ROOT / "benches/resistors.sp").read_text())
    figures = study.simulate(tmp_path / "run", study.bench_deck(corner, None, cells, body))
    assert figures["ra_load_ohms"] == [pytest.approx(expected["ra_load_ohms"], rel=1e-9)]
    assert figures["ra_int_ohms"] == [pytest.approx(expected["ra_int_ohms"], rel=1e-9)]


def _main(cases, tmp_path, minimum, pending):
    limits = tmp_path / "limits.toml"
    limits.write_text((cases / "temperature_limits.toml").read_text().replace("min = 750", f"min = {minimum}"))
    report = tmp_path / "report.rst"
    code = study.main(["--netlist", str(cases / "temperature_res_load.spice"), "--limits", str(limits),
                       "--pending", str(pending), "--bench", f"res={cases / 'temperature_res_load.sp'}",
                       "--out", str(tmp_path / "out"), "--report", str(report)])
    return code, report.read_text() if report.is_file() else None


def test_study_end_to_end(cases, tmp_path):
    empty = tmp_path / "pending"
    empty.write_text("")
    code, text = _main(cases, tmp_path, 750, empty)
    assert code == 0
    assert re.search(r"^load_low\s+>= 750 ohm\s+760\.6 \(ss_hot_rclow\)\s+met$", text, re.M)
    assert re.search(r"^load_high\s+<= 1500 ohm\s+1280 \(ff_cold_rchigh\)\s+met$", text, re.M)
    assert "- load_mismatch (res.load_ohms), because it is judged over mismatch samples" in text
    assert "- gain (large_signal.conversion_gain), because its bench (large_signal) is not rerun" in text
    assert "``python -m mazetta.studies.temperature --netlist" in text

    code, text = _main(cases, tmp_path, 900, empty)
    assert code == 1
    assert re.search(r"^load_low\s.*\s+unmet$", text, re.M)

    code, text = _main(cases, tmp_path, 900, cases / "pending_keys")
    assert code == 0
    assert re.search(r"^load_low\s.*\s+unmet \(pending\)$", text, re.M)


def test_study_without_its_netlist_fails(cases, tmp_path):
    code = study.main(["--netlist", str(tmp_path / "nokit.spice"), "--limits", str(cases / "temperature_limits.toml"),
                       "--pending", str(cases / "pending_keys"),
                       "--bench", f"res={cases / 'temperature_res_load.sp'}", "--out", str(tmp_path / "out"),
                       "--report", str(tmp_path / "report.rst")])
    assert code == 1 and not (tmp_path / "report.rst").exists()
    assert not (tmp_path / "out").exists()


def test_study_without_its_deck_fails(cases, tmp_path):
    code = study.main(["--netlist", str(cases / "temperature_res_load.spice"),
                       "--limits", str(cases / "temperature_limits.toml"), "--pending", str(cases / "pending_keys"),
                       "--bench", f"res={tmp_path / 'nokit.sp'}", "--out", str(tmp_path / "out"),
                       "--report", str(tmp_path / "report.rst")])
    assert code == 1 and not (tmp_path / "out").exists()


# post scripts, as signoff runs them

def test_post_figures_are_read_from_the_run_folder(tmp_path):
    (tmp_path / "run.log").write_text("".join(f"{kind} {code} {35.0 - step * code:.4f}\n" for code in range(64)
                                              for kind, step in (("trim_point", 1.4), ("rest_point", 1.1))))
    figures = study.post_figures(tmp_path, "python3 benches/static_post.py")
    assert figures["trim_step_max_mv"] == pytest.approx([1.4], abs=1e-4)
    assert figures["rest_trim_step_max_mv"] == pytest.approx([1.1], abs=1e-4)
    assert (tmp_path / "post.log").is_file()


def test_a_failing_post_script_fails(tmp_path):
    (tmp_path / "run.log").write_text("trim_point 0 1.0\n")
    with pytest.raises(study.StudyError, match="exited"):
        study.post_figures(tmp_path, "python3 benches/static_post.py")


def test_a_post_script_that_prints_nothing_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no figure"):
        study.post_figures(tmp_path, "true")


def test_a_post_script_that_cannot_start_fails(tmp_path):
    with pytest.raises(study.StudyError, match="cannot run"):
        study.post_figures(tmp_path, "no_such_program_here")


@pytest.mark.parametrize("post", ["static", "unknown=python3 x.py"])
def test_post_for_no_running_bench_fails(tmp_path, post, capsys):
    argv = ["--netlist", str(tmp_path / "none.spice"), "--bench", "static=benches/static.sp", "--post", post,
            "--out", str(tmp_path / "out"), "--report", str(tmp_path / "report.rst")]
    assert study.main(argv) == 1
    assert "--post" in capsys.readouterr().err


# command benches over mismatch samples

THREE_SIGMA_ROW = {"name": "trimmed", "figure": "offset.trimmed_mv", "max": 5.0, "statistic": "3sigma", "samples": 40}
WORST_ROW = {"name": "trimmed_worst", "figure": "offset.trimmed_abs_mv", "max": 5.0, "samples": 40}
SAMPLE_CORNERS = ["ss_hot_rclow", "ss_cold_rchigh"]


def _sampled(hot, cold, figure="trimmed_mv"):
    return {"offset": {"ss_hot_rclow": {figure: list(hot)}, "ss_cold_rchigh": {figure: list(cold)}}}


def test_three_sigma_by_hand():
    # mean 1, sample deviation 1: the ends are -2 and 4
    assert study.three_sigma([0.0, 1.0, 2.0]) == pytest.approx(4.0)
    assert study.three_sigma([0.0, -1.0, -2.0]) == pytest.approx(4.0)
    with pytest.raises(study.StudyError):
        study.three_sigma([1.0])


@pytest.mark.parametrize("spread, met", [(1.66, True), (1.67, False)])
def test_a_three_sigma_just_past_the_limit_fails(spread, met):
    # three samples about zero with a sample deviation equal to spread: 3 sigma is 3 * spread
    judged, _ = study.judge([THREE_SIGMA_ROW], _sampled([-spread, 0.0, spread], [0.0, 0.1, -0.1]),
                            _corners(), sampled=("offset",))
    assert judged[0]["verdict"] == ("met" if met else "unmet")
    assert judged[0]["corner"] == "ss_hot_rclow"


def test_three_sigma_holds_the_lower_end_too():
    judged, _ = study.judge([THREE_SIGMA_ROW], _sampled([-4.0, -3.0, -2.0], [0.0, 0.1, -0.1]),
                            _corners(), sampled=("offset",))
    assert judged[0]["value"] == pytest.approx(6.0) and judged[0]["verdict"] == "unmet"


@pytest.mark.parametrize("hot, cold, corner", [([4.9, 5.1], [1.0, 2.0], "ss_hot_rclow"),
                                               ([1.0, 2.0], [5.1, 4.9], "ss_cold_rchigh")])
def test_the_worst_sample_is_picked_at_either_corner(hot, cold, corner):
    judged, _ = study.judge([WORST_ROW], _sampled(hot, cold, "trimmed_abs_mv"), _corners(), sampled=("offset",))
    assert (judged[0]["value"], judged[0]["corner"], judged[0]["verdict"]) == (5.1, corner, "unmet")


def test_sample_rows_wait_for_a_sampled_bench():
    _, skipped = study.judge([THREE_SIGMA_ROW], _sampled([1.0, 2.0], [1.0, 2.0]), _corners())
    assert "no bench" in skipped[0][1]


OFFSET = ("python3 -c \"import os; seed = int(os.environ['SIGNOFF_SEED']); "
          "print(f'trimmed_mv = {seed / 10}'); print(f'trimmed_abs_mv = {seed / 10}')\"")


def test_samples_run_the_command_with_a_header_per_seed(tmp_path, units):
    corners = [corner for corner in _corners() if corner["name"] in SAMPLE_CORNERS]
    figures = study.run_samples(tmp_path, {"offset": OFFSET}, corners, tmp_path / "correlator.spice", units, 3)
    assert figures["offset"]["ss_cold_rchigh"]["trimmed_mv"] == [0.1, 0.2, 0.3]
    header = (tmp_path / "offset" / "ss_hot_rclow_sample_2" / "header.spice").read_text()
    assert ".option seed=2" in header and header.index("res_xhigh_po body scaled") < header.index(".include")
    assert models.header("ss", "low", "low", mismatch=True) in header


@pytest.mark.parametrize("command, says", [
    ("python3 -c \"print('trimmed_mv = 1.0x')\"", "not a number"),
    ("python3 -c \"print('trimmed_mv = 1.0'); print('trimmed_mv = 1.0')\"", "2 times"),
    ("python3 -c \"import sys; sys.exit(3)\"", "exited with 3"),
    ("no_such_command_nokit", "cannot run"),
])
def test_a_bad_sample_run_fails(tmp_path, units, command, says):
    corners = [corner for corner in _corners() if corner["name"] in SAMPLE_CORNERS]
    with pytest.raises(study.StudyError, match=says):
        study.run_samples(tmp_path, {"offset": command}, corners, tmp_path / "correlator.spice", units, 2)
