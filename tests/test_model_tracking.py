import shutil

import pytest

from mazetta.checks import model_tracking
from mazetta.views import model_runs

CORNERS = ["tt", "ss_hot_rchigh", "ff_cold_rclow"]
STEP_MV = 1.2
MID_MV = -0.6


def figures(gains, step=STEP_MV, mid=MID_MV):
    codes = {code: mid - (code - 32) * step for code in (0, 16, 32, 48, 63)}
    return {"gain": dict(gains), "codes": {corner: dict(codes) for corner in gains}}


BLOCK_GAIN = {"tt": 3.012, "ss_hot_rchigh": 2.925, "ff_cold_rclow": 3.383}


def scaled(factor, corner="ss_hot_rchigh"):
    return {key: value * factor if key == corner else value for key, value in BLOCK_GAIN.items()}


def failing(items):
    return sorted((item.name, item.corner) for item in items if not item.passed)


def static_logs(cases, folder, case):
    for corner in CORNERS:
        (folder / "spec" / "static" / corner).mkdir(parents=True, exist_ok=True)
        shutil.copy(cases / "model_tracking" / case, folder / "spec" / "static" / corner / "run.log")


@pytest.fixture
def run(tmp_path, cases):
    """A sign-off run folder: the case report and values, and a static log with a DAC at every corner."""
    folder = tmp_path / "signoff"
    shutil.copytree(cases / "model_tracking" / "signoff", folder)
    static_logs(cases, folder, "static_dac.out")
    return folder


def check(cases, run, model=None, pending=None):
    model = model or cases / "model_tracking" / "model.json"
    extra = ["--pending", str(pending)] if pending else []
    return model_tracking.main(["--signoff", str(run), "--model", str(model),
                                "--limits", str(cases / "model_tracking" / "limits.toml")] + extra)


def without_dac(cases, run):
    static_logs(cases, run, "static_no_dac.out")


# gain

def test_matching_model_passes():
    block = figures(BLOCK_GAIN)
    assert failing(model_tracking.compare(block, figures(BLOCK_GAIN), CORNERS)) == []


@pytest.mark.parametrize("factor, passes", [(1.09, True), (0.91, True), (1.11, False), (0.89, False)])
def test_gain_limit_both_ways(factor, passes):
    items = model_tracking.compare(figures(BLOCK_GAIN), figures(scaled(factor)), CORNERS)
    assert failing(items) == ([] if passes else [("gain", "ss_hot_rchigh")])


def test_worst_gain_in_either_order():
    block = figures(BLOCK_GAIN)
    first = {**BLOCK_GAIN, "tt": BLOCK_GAIN["tt"] * 1.05, "ff_cold_rclow": BLOCK_GAIN["ff_cold_rclow"] * 0.92}
    second = {**BLOCK_GAIN, "tt": BLOCK_GAIN["tt"] * 0.92, "ff_cold_rclow": BLOCK_GAIN["ff_cold_rclow"] * 1.05}
    assert model_tracking.worst(model_tracking.compare(block, figures(first), CORNERS), "gain").corner == "ff_cold_rclow"
    assert model_tracking.worst(model_tracking.compare(block, figures(second), CORNERS), "gain").corner == "tt"


def test_missing_gain_fails():
    block = figures(BLOCK_GAIN)
    model = figures({key: value for key, value in BLOCK_GAIN.items() if key != "tt"})
    assert ("gain", "tt") in failing(model_tracking.compare(block, model, CORNERS))


# trim

def test_unit_step_twelve_percent_high_fails():
    items = model_tracking.compare(figures(BLOCK_GAIN), figures(BLOCK_GAIN, step=STEP_MV * 1.12), CORNERS)
    assert failing(items) == sorted((f"trim_code{code}", corner) for code in (0, 16, 48, 63) for corner in CORNERS)


@pytest.mark.parametrize("factor, passes", [(1.09, True), (0.91, True), (1.11, False), (0.89, False)])
def test_unit_step_limit_both_ways(factor, passes):
    items = model_tracking.compare(figures(BLOCK_GAIN), figures(BLOCK_GAIN, step=STEP_MV * factor), CORNERS)
    assert failing(items) == ([] if passes else
                              sorted((f"trim_code{code}", corner) for code in (0, 16, 48, 63) for corner in CORNERS))


@pytest.mark.parametrize("error_mv, passes", [(0.3, True), (-0.3, True), (0.6, False), (-0.6, False)])
def test_mid_code_error(error_mv, passes):
    items = model_tracking.compare(figures(BLOCK_GAIN), figures(BLOCK_GAIN, mid=MID_MV + error_mv), CORNERS)
    assert failing(items) == ([] if passes else sorted(("trim_code32", corner) for corner in CORNERS))


def test_block_without_dac_is_not_measured(cases, run, capsys):
    without_dac(cases, run)
    assert check(cases, run) == 1
    out = capsys.readouterr().out
    assert "PASS gain at tt" in out
    assert "FAIL trim_code0 at tt: not measured on the block" in out
    assert "FAIL trim_code32 at ff_cold_rclow: not measured on the block" in out


# whole check on case files

def test_case_run_passes(cases, run, capsys):
    assert check(cases, run) == 0
    out = capsys.readouterr().out
    assert "MODEL TRACKING PASS: 18 of 18 items pass" in out
    # by hand from the case's gains: 3.0119 / 3.3830 - 1 at ff_cold_rclow, the corner farthest from tt
    assert "a model fixed at tt would be -11.0 % off at ff_cold_rclow" in out


def test_pending_trim_leaves_check_open(cases, run, capsys):
    without_dac(cases, run)
    assert check(cases, run, pending=cases / "model_tracking" / "pending_trim") == 0
    out = capsys.readouterr().out
    assert "FAIL trim_code16 at tt: not measured on the block (pending)" in out
    assert "MODEL TRACKING OPEN: 3 of 18 items pass, 15 failing items pending" in out


def test_pending_trim_does_not_cover_gain(cases, run, capsys):
    without_dac(cases, run)
    (run / "spec" / "values.csv").write_text(
        (run / "spec" / "values.csv").read_text().replace("gain,tt,3.0118958824", "gain,tt,3.5"))
    assert check(cases, run, pending=cases / "model_tracking" / "pending_trim") == 1
    assert "FAIL gain at tt" in capsys.readouterr().out


def test_stale_pending_row_fails(cases, run, capsys):
    assert check(cases, run, pending=cases / "model_tracking" / "pending_trim") == 1
    assert "nothing under it fails; remove it" in capsys.readouterr().out


def test_missing_report_fails(cases, run, capsys):
    (run / "report.json").unlink()
    assert check(cases, run) == 1
    assert "cannot read the sign-off report" in capsys.readouterr().out


@pytest.mark.parametrize("case, says", [("report_garbled.json", "not JSON"),
                                        ("report_partial.json", "did not simulate the specification")])
def test_garbled_or_partial_report_fails(cases, run, capsys, case, says):
    shutil.copy(cases / "model_tracking" / case, run / "report.json")
    assert check(cases, run) == 1
    assert says in capsys.readouterr().out


def test_garbled_values_fail(cases, run, capsys):
    shutil.copy(cases / "model_tracking" / "values_garbled.csv", run / "spec" / "values.csv")
    assert check(cases, run) == 1
    assert "gain is not a number" in capsys.readouterr().out


def test_missing_static_log_fails(cases, run, capsys):
    shutil.rmtree(run / "spec" / "static" / "tt")
    assert check(cases, run) == 1
    assert "cannot read the sign-off static log" in capsys.readouterr().out


@pytest.mark.parametrize("case", ["model_garbled.json", "no_such_model.json"])
def test_missing_or_garbled_model_fails(cases, run, capsys, case):
    assert check(cases, run, cases / "model_tracking" / case) == 1
    assert "FAIL model tracking" in capsys.readouterr().out


# the model itself

# every corner figure given, so that the case does not follow the model's defaults
TT = {"gain": 4.7, "bandwidth": 1.3e9, "idd": 1.0125e-3, "out_cm": 1.4189, "locm": 1.3469, "rload": 799.5,
      "rf_bias": 18.9e3, "trim_step": 1.18e-3}


def test_model_meets_its_parameters(tmp_path, osdi):
    found, offsets = model_runs.run_corner(tmp_path / "tt", TT, osdi)
    assert found["small_signal.static_gain"] == pytest.approx(TT["gain"], rel=0.01)
    assert found["small_signal.rf_bw_ghz"] == pytest.approx(TT["bandwidth"] / 1e9, rel=0.02)
    assert found["static.idd_ma"] == pytest.approx(TT["idd"] * 1e3, rel=1e-3)
    assert found["static.out_cm_v"] == pytest.approx(TT["out_cm"], abs=1e-3)
    # switching LO: 2/pi of the gain, less the coupling loss that the 10 MHz gain carries
    assert found["large_signal.conversion_gain"] == pytest.approx(TT["gain"] * 2 / 3.14159 / 0.981, rel=0.01)
    assert offsets["0"] - offsets["63"] == pytest.approx(63 * 1.18, rel=1e-3)


def test_model_with_high_unit_step_fails(tmp_path, osdi):
    nominal = model_runs.run_corner(tmp_path / "nominal", TT, osdi, benches=())[1]
    high = model_runs.run_corner(tmp_path / "high", {**TT, "trim_step": 1.18e-3 * 1.12}, osdi, benches=())[1]
    block = {"gain": {"tt": 3.0}, "codes": {"tt": {int(code): value for code, value in nominal.items()}}}
    model = {"gain": {"tt": 3.0}, "codes": {"tt": {int(code): value for code, value in high.items()}}}
    assert failing(model_tracking.compare(block, model, ["tt"])) == [
        ("trim_code0", "tt"), ("trim_code16", "tt"), ("trim_code48", "tt"), ("trim_code63", "tt")]


def test_model_runs_fail_without_model_or_logs(tmp_path, cases, run, osdi, capsys):
    limits = str(cases / "model_tracking" / "limits.toml")
    assert model_runs.main(["--osdi", str(tmp_path / "none.osdi"), "--signoff", str(run),
                            "--limits", limits, "--out", str(tmp_path / "out")]) == 1
    assert "no compiled model" in capsys.readouterr().err
    # the case run has static logs but no small_signal ones
    assert model_runs.main(["--osdi", str(osdi), "--signoff", str(run),
                            "--limits", limits, "--out", str(tmp_path / "out")]) == 1
    assert "cannot read the sign-off small_signal run.log at tt" in capsys.readouterr().err
