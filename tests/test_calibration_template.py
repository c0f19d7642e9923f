"""The switched-state offset against a transient with the template clock running."""

import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from mazetta.calibration import session, template, testbench

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "correlator.spice"

# the end of what ngspice printed for seed 1 at code 32
PRINTOUT = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Initial Transient Solution
output_mean         =  -1.428087e-03 from=  1.562500e-08 to=  1.953125e-08
integrator_mean     =  -5.012660e-03 from=  1.562500e-08 to=  1.953125e-08
"""

OUTPUT_LINE = "output_mean         =  -1.428087e-03 from=  1.562500e-08 to=  1.953125e-08"


def test_means_in_mv():
    assert template.readings(PRINTOUT) == pytest.approx({"transient_mv": -1.428087, "integrator_mv": -5.01266})


def test_missing_mean_fails():
    with pytest.raises(session.SimulationError, match="0 lines of output_mean"):
        template.readings(PRINTOUT.replace(OUTPUT_LINE + "\n", ""))


def test_repeated_mean_fails():
    with pytest.raises(session.SimulationError, match="2 lines of output_mean"):
        template.readings(PRINTOUT + OUTPUT_LINE + "\n")


@pytest.mark.parametrize("line", ["output_mean = failed from= 1.5625e-08 to= 1.953125e-08",
                                  "output_mean = nan from= 1.5625e-08 to= 1.953125e-08",
                                  "output_mean = -1.428087e-03",
                                  "output_mean = -1.428087e-03 from= 1.5625e-08"])
def test_garbled_mean_fails(line):
    with pytest.raises(session.SimulationError, match="output_mean"):
        template.readings(PRINTOUT.replace(OUTPUT_LINE, line))


def test_failed_measurement_fails():
    printed = PRINTOUT.replace(OUTPUT_LINE, "Error: measure  output_mean  avg(TRIG) : no such vector as 'v(pa_00)'")
    with pytest.raises(session.SimulationError, match="no such vector"):
        template.readings(printed)


@pytest.mark.parametrize("start, fails", [("1.563400e-08", False), ("1.563600e-08", True), ("1.561600e-08", False),
                                          ("1.561400e-08", True)])
def test_window_within_one_step(start, fails):
    # 9 ps off the asked start passes and 11 ps fails, on either side
    printed = PRINTOUT.replace("from=  1.562500e-08", f"from=  {start}", 1)
    if fails:
        with pytest.raises(session.SimulationError, match="spans"):
            template.readings(printed)
    else:
        assert template.readings(printed)["transient_mv"] == pytest.approx(-1.428087)


@pytest.mark.parametrize("switched, transient, agree", [
    # 0.5 mV governs below 5 mV
    (1.0, 1.49, True), (1.0, 1.51, False), (1.0, 0.51, True), (1.0, 0.49, False),
    (-1.0, -1.49, True), (-1.0, -1.51, False),
    # 10 percent governs above 5 mV
    (20.0, 21.99, True), (20.0, 22.01, False), (-20.0, -18.01, True), (-20.0, -17.99, False)])
def test_agreement_limits(switched, transient, agree):
    assert template.compare(switched, transient)["agree"] is agree


@pytest.mark.parametrize("switched, tolerance", [(4.0, 0.5), (6.0, 0.6), (-6.0, 0.6), (-4.0, 0.5)])
def test_tolerance_is_the_larger(switched, tolerance):
    assert template.compare(switched, switched)["tolerance_mv"] == pytest.approx(tolerance)


def test_difference_is_transient_less_switched():
    assert template.compare(-1.0, -1.4)["difference_mv"] == pytest.approx(-0.4)
    assert template.compare(-1.4, -1.0)["difference_mv"] == pytest.approx(0.4)


def test_not_a_number_fails():
    with pytest.raises(ValueError):
        template.compare(math.nan, 1.0)


def test_deck_clocks_the_lo(tmp_path):
    text = template.deck(tmp_path / "header.spice", tmp_path / "correlator.spice", 31)
    lines = text.splitlines()
    assert lines.count("vlo lo 0 pulse(-0.3 0.3 0 50p 50p 438.28125p 976.5625p)") == 1
    assert [line for line in lines if line.startswith("vtrim")] == [
        "vtrim5 trim5 0 dc 0", "vtrim4 trim4 0 dc {vdd}", "vtrim3 trim3 0 dc {vdd}",
        "vtrim2 trim2 0 dc {vdd}", "vtrim1 trim1 0 dc {vdd}", "vtrim0 trim0 0 dc {vdd}"]
    assert ".nodeset v(outp)=1.37 v(outn)=1.37 v(locm)=1.33" in lines
    assert not any(line.startswith(".option reltol") for line in lines)
    assert ".tran 10p 19531.25p 0 10p" in lines
    assert ".meas tran output_mean avg par('v(outp)-v(outn)') from=15625p to=19531.25p" in lines
    assert lines[-1] == ".end"
    # the LOP and LON split stays the bench's own
    for line in ("elop_half lop_half 0 lo 0 0.5", "elon_half lon_half 0 lo 0 -0.5", "elop lop lop_half locm 0 1"):
        assert line in lines


def test_window_is_whole_periods_after_6_ns():
    start, stop = template.WINDOW_S
    assert start >= 6e-9
    assert start / template.PERIOD_S == round(start / template.PERIOD_S)
    assert stop / template.PERIOD_S == round(stop / template.PERIOD_S)
    assert stop > start


def test_code_outside_the_dac_fails(tmp_path):
    with pytest.raises(ValueError, match="code 64"):
        template.deck(tmp_path / "header.spice", tmp_path / "correlator.spice", 64)


def test_changed_bench_fails(tmp_path, monkeypatch):
    plain = testbench.deck
    monkeypatch.setattr(testbench, "deck", lambda header, netlist: plain(header, netlist).replace("vlo lo 0 dc 0", "vlo lo 0 dc 0.3"))
    with pytest.raises(ValueError, match="vlo lo 0 dc 0"):
        template.deck(tmp_path / "header.spice", tmp_path / "correlator.spice", 32)


def run(netlist, out, report, seed=1):
    return subprocess.run([sys.executable, "-m", "mazetta.calibration.template", "--netlist", str(netlist), "--seed", str(seed),
                           "--out", str(out), "--report", str(report)], cwd=ROOT, capture_output=True, text=True)


def test_missing_netlist_fails(tmp_path):
    done = run(tmp_path / "missing.spice", tmp_path / "out", tmp_path / "report.json")
    assert done.returncode == 1
    assert "missing.spice" in done.stderr
    assert not (tmp_path / "report.json").exists()


# about 6 s of calibration and two transients of about 45 s side by side


@pytest.mark.xfail(reason="listed miss S2: on the layout of be41f9e the transient with the template running reads "
                          "3.308 mV at code 32 against 1.371 mV for the switched-state mean, and 1.612 against "
                          "-0.403 mV at the trimmed code 33 (seed 1, tt), about 2 mV apart against 0.5 mV; the "
                          "calibration does not read the transient yet (unbuilt:case:trim_with_template)",
                   strict=True, raises=AssertionError)
def test_seed_1_agrees_with_the_clock(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"no extracted netlist at {EXTRACTED}; run make signoff first, which builds it")
    done = run(EXTRACTED, tmp_path / "out", tmp_path / "report.json")
    assert done.returncode in (0, 2), done.stderr[-2000:]
    print(done.stdout)
    report = json.loads((tmp_path / "report.json").read_text())
    assert [row["state"] for row in report["codes"]] == ["untrimmed", "trimmed"]
    assert report["codes"][0]["code"] == 32
    for row in report["codes"]:
        assert row["agree"], (f"code {row['code']}: switched {row['switched_mv']:.4f} mV, transient "
                              f"{row['transient_mv']:.4f} mV, {row['difference_mv']:+.4f} against {row['tolerance_mv']:.4f}")
    assert done.returncode == 0
