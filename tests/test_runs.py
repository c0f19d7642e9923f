"""The shared runner, figure parser, limits reader and pending reader."""

import os

import pytest

from mazetta import runs

FIGURES = "load_ohms = 760\n"


# figures

def test_reads_figures(cases):
    figures = runs.parse_figures((cases / "runs_good.out").read_text())
    assert figures == {"load_ohms": [760.61855868, 760.61855868]}


@pytest.mark.parametrize("case", ["runs_garbled.out", "runs_error.out"])
def test_garbled_or_failed_output_fails(cases, case):
    with pytest.raises(runs.RunError):
        runs.parse_figures((cases / case).read_text())


@pytest.mark.parametrize("line", ["load_ohms = nan", "load_ohms = inf", "load_ohms = -inf", "load_ohms = 7.6e+02V",
                                  "load_ohms = 7.60618.55868e+02", "tran simulation(s) aborted",
                                  "Error: no such vector load_ohms", "doAnalyses: TRAN:  Timestep too small"])
def test_a_bad_line_after_a_good_figure_fails(line):
    with pytest.raises(runs.RunError, match="line 2"):
        runs.parse_figures(FIGURES + line + "\n")


def test_a_bad_line_before_a_good_figure_fails():
    with pytest.raises(runs.RunError, match="line 1"):
        runs.parse_figures("load_ohms = 7.6x\n" + FIGURES)


def test_vectors_and_case_are_read():
    figures = runs.parse_figures("v(a) = 1.5e-01\n@m.x1.m0[gm] = 2e-3\nGain = 3\n")
    assert figures == {"v(a)": [0.15], "@m.x1.m0[gm]": [2e-3], "gain": [3.0]}


def test_a_title_that_says_error_is_not_an_error():
    assert runs.parse_figures("Circuit: * offset error of the block\n" + FIGURES) == {"load_ohms": [760.0]}


def test_a_measurement_with_its_window_is_not_a_figure():
    assert runs.parse_figures("output_mean = 1.2e-03 from= 1.5e-08 to= 1.9e-08\n") == {}


@pytest.mark.parametrize("text, count", [("", 0), (FIGURES * 2, 2)])
def test_single_needs_exactly_one_value(text, count):
    with pytest.raises(runs.RunError, match=f"{count} times"):
        runs.single(runs.parse_figures(text), "load_ohms")
    assert runs.single(runs.parse_figures(FIGURES), "LOAD_OHMS") == 760.0


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(runs.RunError, match="cannot read"):
        runs.read_figures(tmp_path / "run.log")


# one run

def test_runs_are_single_threaded(tmp_path):
    folder = runs.prepare(tmp_path / "run", ["set numdgt=10"])
    text = (folder / ".spiceinit").read_text()
    assert text.startswith("set num_threads=1\n") and text.endswith("set numdgt=10\n")


def test_a_run_writes_its_deck_and_log(tmp_path):
    deck = "* divider\nr1 a 0 1k\nr2 a b 1k\nv1 b 0 2\n.control\nop\nlet half = v(a)\nprint half\n.endc\n.end\n"
    run = runs.ngspice(tmp_path / "run", "divider.sp", deck)
    assert (tmp_path / "run" / "divider.sp").read_text() == deck
    assert (tmp_path / "run" / "divider.log").read_text() == run.log
    assert runs.single(runs.parse_figures(run.log), "half") == pytest.approx(1.0)
    assert 0 <= run.processor_seconds <= run.wall_seconds + 1


def test_an_ngspice_error_in_a_real_run_fails(tmp_path):
    deck = "* bad vector\nr1 a 0 1k\ni1 0 a dc 1m\n.control\nop\nlet volts = v(nowhere)\nprint volts\n.endc\n.end\n"
    run = runs.ngspice(tmp_path / "run", "bad.sp", deck)
    with pytest.raises(runs.RunError, match="nowhere"):
        runs.parse_figures(run.log)


def test_a_failed_exit_fails(tmp_path):
    with pytest.raises(runs.RunError, match="exited with"):
        runs.ngspice(tmp_path / "run", "missing.sp")


def test_a_run_past_its_time_fails(tmp_path):
    deck = "* long\nr1 a 0 1k\nv1 a 0 sin(0 1 1g)\n.control\ntran 1p 1m\n.endc\n.end\n"
    with pytest.raises(runs.RunError, match="ran past"):
        runs.ngspice(tmp_path / "run", "long.sp", deck, minutes=0.02)


def test_a_machine_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(runs.RunError, match="not installed"):
        runs.ngspice(tmp_path / "run", "none.sp", "* none\n.end\n")
    with pytest.raises(runs.RunError, match="not installed"):
        runs.version()
    assert os.environ["PATH"] == str(tmp_path)


# limits

LIMITS = """kind = "analog"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.8
temp = 125
res = "low"
cap = "low"
[[spec]]
name = "gain"
figure = "large_signal.conversion_gain"
min = 2.0
"""


def test_limits_are_read(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    corners, rows = runs.read_limits(tmp_path / "limits.toml")
    assert [(corner["name"], corner["res"], corner["params"]) for corner in corners] == \
        [("tt", "nom", {}), ("ss_hot", "low", {})]
    assert rows[0]["figure"] == "large_signal.conversion_gain"


@pytest.mark.parametrize("old, new", [
    ('process = "ss"', 'process = "nokit"'),
    ("vdd = 1.8\ntemp = 125", "vdd = 1.8\ntemp = true"),
    ('res = "low"', 'res = "lowest"'),
    ('name = "ss_hot"', 'name = "tt"'),
    ("min = 2.0", 'min = "2.0"'),
    ("min = 2.0", "unit = \"V/V\""),
    ('figure = "large_signal.conversion_gain"', 'figure = "conversion_gain"'),
    ("min = 2.0", "min = 2.0\ncorners = [\"ff\"]"),
    ("min = 2.0", "min = 2.0\n[[spec]]\nname = \"gain\"\nfigure = \"static.idd_ma\"\nmax = 1.5"),
    ("[[corner]]", "[corner"),
])
def test_garbled_limits_fail(tmp_path, old, new):
    assert old in LIMITS
    (tmp_path / "limits.toml").write_text(LIMITS.replace(old, new, 1))
    with pytest.raises(runs.RunError):
        runs.read_limits(tmp_path / "limits.toml")


def test_corners_alone_are_read(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS.split("[[spec]]")[0])
    assert [corner["name"] for corner in runs.read_corners(tmp_path / "limits.toml")] == ["tt", "ss_hot"]
    with pytest.raises(runs.RunError, match="no \\[\\[spec\\]\\]"):
        runs.read_limits(tmp_path / "limits.toml")


def test_limits_case_without_a_bound_fails(cases):
    with pytest.raises(runs.RunError, match="no numeric min or max"):
        runs.read_limits(cases / "limits_garbled.toml")


def test_missing_limits_fail(tmp_path):
    with pytest.raises(runs.RunError, match="cannot read"):
        runs.read_limits(tmp_path / "nokit.limits.toml")


# pending list

def test_pending_rows_and_their_items(cases):
    rows = runs.read_pending(cases / "pending_keys")
    assert rows[0] == ("correlator:spec:load_low", "unmet at the hot end in the stand-in")
    assert runs.spec_items(rows, "correlator") == ["load_low", "load_t*"]
    assert runs.spec_items(rows, "primitives") == ["load_high"]
    assert runs.pending_items(rows, "temperature", "correlator") == ["load_cold"]
    assert runs.pending_items(rows, "unbuilt", "correlator") == ["load_high"]
    assert runs.covered("load_typical", ["load_low", "load_t*"])
    assert not runs.covered("load_high", ["load_low", "load_t*"])


def test_a_whole_check_covers_every_row(tmp_path):
    (tmp_path / "pending").write_text("# rows\ncorr*:spec   every row\n")
    assert runs.spec_items(runs.read_pending(tmp_path / "pending"), "correlator") == ["*"]


@pytest.mark.parametrize("line", ["correlator:spec:gain", "nokey at all"])
def test_a_garbled_pending_row_fails(tmp_path, line):
    (tmp_path / "pending").write_text(f"correlator:spec:area   stretch\n{line}\n")
    with pytest.raises(runs.RunError, match="line 2"):
        runs.read_pending(tmp_path / "pending")


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(runs.RunError, match="cannot read"):
        runs.read_pending(tmp_path / "pending")
