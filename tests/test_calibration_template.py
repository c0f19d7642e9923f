"""The running mean: transient decks, waveform reading and means, the loop's callback and the reference check."""

import json
import math
import struct
import subprocess
import sys
from pathlib import Path

import pytest

from mazetta import runs
from mazetta.calibration import session, template, testbench

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "correlator.spice"

START = {"outp": 1.3171, "outn": 1.3235, "intp": 1.3171, "intn": 1.3235}


def raw_text(names, rows, plot="Transient Analysis", flags="real", points=None):
    """An ngspice binary raw file of real vectors, rows of one value per name."""
    head = [f"Title: * test", "Date: today", f"Plotname: {plot}", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    head += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    return ("\n".join(head) + "\nBinary:\n").encode() + body


NAMES = ["time", "v(outp)", "v(outn)", "v(intp)", "v(intn)"]
ROWS = [[0.0, 1.30, 1.30, 1.30, 1.30], [1e-9, 1.32, 1.30, 1.30, 1.30], [2e-9, 1.30, 1.30, 1.31, 1.30]]


def test_reads_a_raw_file(tmp_path):
    path = tmp_path / "transient.raw"
    path.write_bytes(raw_text(NAMES, ROWS))
    table = template.read_raw(path)
    assert list(table) == ["time", "outp", "outn", "intp", "intn"]
    assert table["outp"] == [1.30, 1.32, 1.30]


@pytest.mark.parametrize("garble, message", [
    (lambda data: data[:-4], "bytes of data"),
    (lambda data: data + b"\0" * 8, "bytes of data"),
    (lambda data: data.replace(b"Binary:\n", b"Values:\n"), "no binary plot"),
    (lambda data: data.replace(b"No. Points: 3", b"No. Points: x"), "how many"),
    (lambda data: data.replace(b"Transient Analysis", b"Operating Point"), "not one real transient"),
    (lambda data: data.replace(b"Flags: real", b"Flags: complex"), "not one real transient"),
    (lambda data: data.replace(b"No. Variables: 5", b"No. Variables: 6"), "names"),
    (lambda data: data.replace(struct.pack("<d", 1.32), struct.pack("<d", math.nan)), "not finite")])
def test_garbled_raw_fails(tmp_path, garble, message):
    path = tmp_path / "transient.raw"
    path.write_bytes(garble(raw_text(NAMES, ROWS)))
    with pytest.raises(session.SimulationError, match=message):
        template.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(session.SimulationError, match="no waveforms"):
        template.read_raw(tmp_path / "transient.raw")


def test_window_mean_is_exact():
    # 0 to 2 over the first second, 2 for one, back to 0: from 0.5 to 2.5 the area is
    # 0.75 + 2 + 0.75 over 2
    assert template.window_mean([0, 1, 2, 3], [0, 2, 2, 0], 0.5, 2.5) == pytest.approx(1.75)
    assert template.window_mean([0, 1, 2, 3], [0, 2, 2, 0], 0, 3) == pytest.approx(4 / 3)


@pytest.mark.parametrize("start, stop", [(-0.1, 2.0), (1.0, 3.1), (2.0, 1.0)])
def test_window_outside_the_waveform_fails(start, stop):
    with pytest.raises(session.SimulationError, match="spans"):
        template.window_mean([0, 1, 2, 3], [0, 2, 2, 0], start, stop)


def test_time_out_of_order_fails():
    with pytest.raises(session.SimulationError, match="out of order"):
        template.window_mean([0, 2, 1, 3], [0, 2, 2, 0], 0.5, 2.5)


def test_window_means_need_every_node():
    table = {"time": [0.0, 1e-8], "outp": [1.3, 1.3], "outn": [1.3, 1.3], "intp": [1.3, 1.3]}
    with pytest.raises(session.SimulationError, match="intn"):
        template.window_means(table, template.SHORT)


def test_windows_open_in_the_low_half():
    for form in (template.SHORT, template.REFERENCE):
        start, stop = form.window()
        assert start / testbench.PERIOD_S % 1 == pytest.approx(template.WINDOW_PHASE)
        assert (stop - start) / testbench.PERIOD_S == pytest.approx(form.mean_periods)
    # the reference runs past five of the integrator's 20 ns before its window
    assert template.REFERENCE.window()[0] > 5 * 20e-9


def test_reference_deck_starts_from_its_own_operating_point(tmp_path):
    lines = template.deck(tmp_path / "header.spice", tmp_path / "correlator.spice", 31).splitlines()
    assert lines.count("vlo lo 0 dc 0 pulse(-0.3 0.3 0 50p 50p 438.28125p 976.5625p)") == 1
    assert [line for line in lines if line.startswith("vtrim")] == [
        "vtrim5 trim5 0 dc 0", "vtrim4 trim4 0 dc {vdd}", "vtrim3 trim3 0 dc {vdd}",
        "vtrim2 trim2 0 dc {vdd}", "vtrim1 trim1 0 dc {vdd}", "vtrim0 trim0 0 dc {vdd}"]
    assert "vhold hold 0 dc 0" in lines
    assert not any("pulse(1 0" in line for line in lines)
    assert ".option reltol=0.001" in lines
    assert ".save v(outp) v(outn) v(intp) v(intn)" in lines
    assert any(line.startswith(".tran 10p ") for line in lines)
    assert lines[-1] == ".end"
    for line in ("elop_half lop_half 0 lo 0 0.5", "elon_half lon_half 0 lo 0 -0.5", "elop lop lop_half locm 0 1"):
        assert line in lines


def test_deck_from_start_levels(tmp_path):
    lines = template.deck(tmp_path / "header.spice", tmp_path / "correlator.spice", 32, template.SHORT, START).splitlines()
    assert "vhold hold 0 dc 0 pulse(1 0 0 1p 1p 1 2)" in lines
    assert "vstart_outn start_outn 0 dc 1.3235" in lines
    assert "sstart_intp intp start_intp hold 0 startswitch" in lines
    stop = testbench.picoseconds(template.SHORT.window()[1])
    assert f".tran 20p {stop} 0 20p" in lines


@pytest.mark.parametrize("start", [{"outp": 1.3, "outn": 1.3, "intp": 1.3}, dict(START, intn=math.nan)])
def test_deck_with_bad_start_fails(tmp_path, start):
    with pytest.raises(ValueError, match="start levels"):
        template.deck(tmp_path / "header.spice", tmp_path / "correlator.spice", 32, template.SHORT, start)


def test_code_outside_the_dac_fails(tmp_path):
    with pytest.raises(ValueError, match="code 64"):
        template.deck(tmp_path / "header.spice", tmp_path / "correlator.spice", 64)


def test_changed_bench_fails(tmp_path, monkeypatch):
    plain = testbench.deck
    monkeypatch.setattr(testbench, "deck", lambda header, netlist: plain(header, netlist).replace("vtrim3 trim3 0 dc 0", "vtrim3 trim3 0 dc 1.8"))
    with pytest.raises(ValueError, match="vtrim3 trim3 0 dc 0"):
        template.deck(tmp_path / "header.spice", tmp_path / "correlator.spice", 32)


@pytest.mark.parametrize("short, reference, agree", [(1.0, 1.29, True), (1.0, 1.31, False), (1.29, 1.0, True), (1.31, 1.0, False),
                                                     (-1.0, -1.29, True), (-1.0, -0.69, False)])
def test_agreement_limit(short, reference, agree):
    assert template.compare(short, reference)["agree"] is agree


def test_difference_is_short_less_reference():
    assert template.compare(-1.0, -1.2)["difference_mv"] == pytest.approx(0.2)


def test_compare_not_a_number_fails():
    with pytest.raises(ValueError):
        template.compare(math.nan, 1.0)


# the loop's callback over made-up operating points and transients


class Sample:
    """Operating points with the rest output 30 mV below the switched-state mean, and transients
    that end at that mean less 6 mV plus a shift, whatever their start."""

    def __init__(self, shift_mv=0.0):
        self.shift = shift_mv * 1e-3
        self.starts = []

    def levels(self, code, split):
        switched = 0.010 - 0.0017 * (code - 32)
        outp = 1.32 + switched / 2 + (-0.015 if split == 0 else 0.01 if split > 0 else -0.01)
        outn = 1.32 - switched / 2 + (0.015 if split == 0 else -0.01 if split > 0 else 0.01)
        return outp, outn

    def simulate(self, code, start, form):
        self.starts.append(dict(start))
        high, low = self.levels(code, 0.3), self.levels(code, -0.3)
        running = [(one + other) / 2 + sign * (-0.003 + self.shift / 2) for one, other, sign in zip(high, low, (1, -1))]
        start_time, stop = form.window()
        table = {"time": [0.0, stop]}
        for node, level in zip(("outp", "outn", "intp", "intn"), running + running):
            table[node] = [level, level]
        return table, 1.5


def test_first_transient_guesses_the_leak():
    sample = Sample()
    running = template.Running(sample.levels, sample.simulate)
    assert running(32) == pytest.approx(10.0 - 6.0)
    # switched +10 mV and rest -20 mV, so the guess is 10 + 0.2 * (-30) = +4 mV
    first = sample.starts[0]
    assert (first["outp"] - first["outn"]) * 1e3 == pytest.approx(4.0)
    assert first["intp"] == first["outp"] and first["intn"] == first["outn"]
    assert len(running.runs) == 1


def test_later_transients_start_from_the_last_leak():
    sample = Sample()
    running = template.Running(sample.levels, sample.simulate)
    running(32)
    assert running(30) == pytest.approx(10.0 + 3.4 - 6.0)
    started = sample.starts[1]
    assert (started["outp"] - started["outn"]) * 1e3 == pytest.approx(7.4)
    assert running.runs[-1].cpu_seconds == 1.5


@pytest.mark.parametrize("shift, runs", [(-1.9, 1), (-2.1, 2), (1.9, 1), (2.1, 2)])
def test_far_start_runs_again(shift, runs):
    # the guess is off by the shift, and a start more than 2 mV off runs again from the means
    sample = Sample(shift)
    running = template.Running(sample.levels, sample.simulate)
    assert running(32) == pytest.approx(4.0 + shift)
    assert len(running.runs) == runs


def test_garbled_transient_fails():
    sample = Sample()

    def simulate(code, start, form):
        table, seconds = sample.simulate(code, start, form)
        del table["outn"]
        return table, seconds

    with pytest.raises(session.SimulationError, match="outn"):
        template.Running(sample.levels, simulate)(32)


# ngspice runs below


def test_simulate_and_read_a_real_run(tmp_path):
    deck = "* rc\nv1 in 0 pulse(0 1 0 1n 1n 4n 10n)\nr1 in out 1k\nc1 out 0 1p\n.save v(in) v(out)\n.tran 0.1n 20n\n.end\n"
    printed, seconds = template.simulate(tmp_path, deck, "rc", 60)
    table = template.read_raw(tmp_path / "rc.raw")
    assert list(table) == ["time", "in", "out"]
    assert table["time"][-1] == pytest.approx(20e-9)
    # the 1 ns time constant leaves out at its input's mean over whole periods, near 0.5 V
    assert template.window_mean(table["time"], table["in"], 0, 20e-9) == pytest.approx(0.5, abs=1e-3)
    assert seconds >= 0


def test_simulate_reports_an_error(tmp_path):
    with pytest.raises(runs.RunError, match="not a valid"):
        template.simulate(tmp_path, "* bad\nr1 in out\n.tran 0.1n 1n\n.end\n", "bad", 60)


def run(netlist, out, report, seed=35, corner="tt", states=()):
    return subprocess.run([sys.executable, "-m", "mazetta.calibration.template", "--netlist", str(netlist), "--seed", str(seed),
                           "--corner", corner, "--out", str(out), "--report", str(report),
                           *(word for state in states for word in ("--state", state))],
                          cwd=ROOT, capture_output=True, text=True)


def test_missing_netlist_fails(tmp_path):
    done = run(tmp_path / "missing.spice", tmp_path / "out", tmp_path / "report.json")
    assert done.returncode == 1
    assert "missing.spice" in done.stderr
    assert not (tmp_path / "report.json").exists()


def test_unknown_corner_fails(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"no extracted netlist at {EXTRACTED}; run make signoff first, which builds it")
    done = run(EXTRACTED, tmp_path / "out", tmp_path / "report.json", corner="nocorner")
    assert done.returncode == 1
    assert "nocorner" in done.stderr


# about 10 s of calibration and one reference transient of about 200 s, at the code that the loop keeps


@pytest.mark.slow
def test_short_form_against_the_reference(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"no extracted netlist at {EXTRACTED}; run make signoff first, which builds it")
    done = run(EXTRACTED, tmp_path / "out", tmp_path / "report.json", states=["trimmed"])
    assert done.returncode in (0, 2), done.stderr[-2000:]
    print(done.stdout)
    report = json.loads((tmp_path / "report.json").read_text())
    assert [row["state"] for row in report["codes"]] == ["trimmed"]
    for row in report["codes"]:
        assert row["agree"], (f"code {row['code']}: short {row['short_mv']:.4f} mV, reference {row['reference_mv']:.4f} mV, "
                              f"{row['difference_mv']:+.4f} against {template.AGREEMENT_MV} mV")
    assert done.returncode == 0
