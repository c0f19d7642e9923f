"""The trim search, the ngspice session's checks and the offset bench on the extracted block."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from mazetta.calibration import mc, search, session
from mazetta.gmid import models

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "correlator.spice"

# the header signoff wrote for sample 1 at tt
SIGNOFF_HEADER = """* tt sample 1
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1
.temp 27
.param vdd=1.8
"""


def line(untrimmed, step, **overrides):
    """offset(code) = untrimmed - step * (code - 32), with some codes replaced; counts the calls."""
    calls = []

    def measure(code):
        calls.append(code)
        return overrides.get(f"c{code}", untrimmed - step * (code - 32))

    return measure, calls


def test_positive_offset():
    # 10 - 1.2 * (c - 32) = 0 at c = 40.33. The search keeps 32 (+10), drops 48 (-9.2), keeps
    # 40 (+0.4), drops 44 (-4.4), 42 (-2.0) and 41 (-0.8). Of 39 (+1.6), 40 (+0.4) and 41 (-0.8), 40 wins.
    measure, calls = line(10, 1.2)
    result = search.calibrate(measure)
    assert result.code == 40
    assert result.offset_mv == pytest.approx(0.4)
    assert result.untrimmed_mv == 10
    assert not result.out_of_range
    assert result.measured == [32, 48, 40, 44, 42, 41, 39]
    assert sorted(calls) == sorted(set(calls))


def test_negative_offset():
    # -10 - 1.2 * (c - 32) = 0 at c = 23.67. The search keeps 16 (+9.2), 20 (+4.4), 22 (+2.0) and
    # 23 (+0.8). Of 22 (+2.0), 23 (+0.8) and 24 (-0.4), 24 wins.
    measure, calls = line(-10, 1.2)
    result = search.calibrate(measure)
    assert result.code == 24
    assert result.offset_mv == pytest.approx(-0.4)
    assert result.untrimmed_mv == -10
    assert not result.out_of_range
    assert len(calls) == len(set(calls)) == len(result.measured)


def test_just_inside_the_top():
    # 37.0 - 1.2 * 31 = -0.2 at code 63, so the top code still trims and is not flagged
    result = search.calibrate(line(37.0, 1.2)[0])
    assert (result.code, result.out_of_range) == (63, False)
    assert result.offset_mv == pytest.approx(-0.2)


def test_just_past_the_top():
    # 37.4 - 1.2 * 31 = +0.2 at code 63: more current should leave OUTP, and there is none
    measure, calls = line(37.4, 1.2)
    result = search.calibrate(measure)
    assert (result.code, result.out_of_range) == (63, True)
    assert result.offset_mv == pytest.approx(0.2)
    assert result.measured == [32, 48, 56, 60, 62, 63]


def test_just_inside_the_bottom():
    # -38.2 + 1.2 * 32 = +0.2 at code 0; of 0 (+0.2) and 1 (-1.0), 0 wins unflagged
    result = search.calibrate(line(-38.2, 1.2)[0])
    assert (result.code, result.out_of_range) == (0, False)
    assert result.offset_mv == pytest.approx(0.2)


def test_just_past_the_bottom():
    # -38.6 + 1.2 * 32 = -0.2 at code 0
    result = search.calibrate(line(-38.6, 1.2)[0])
    assert (result.code, result.out_of_range) == (0, True)
    assert result.offset_mv == pytest.approx(-0.2)
    assert 0 in result.measured


def test_tie_takes_the_lower_code():
    # the search ends at 40 (+0.5 kept, 41 at -0.5 dropped); 39 lies further off
    result = search.calibrate(line(10, 1.2, c40=0.5, c41=-0.5)[0])
    assert (result.code, result.offset_mv) == (40, 0.5)


@pytest.mark.parametrize("above, below, code", [(0.3, -0.6, 40), (0.6, -0.3, 41)])
def test_unequal_neighbours(above, below, code):
    result = search.calibrate(line(10, 1.2, c40=above, c41=below)[0])
    assert result.code == code


def test_code_below_can_win():
    # a step that goes the wrong way (39 at +0.1 under 40 at +0.4) is still taken
    result = search.calibrate(line(10, 1.2, c39=0.1)[0])
    assert (result.code, result.offset_mv) == (39, 0.1)


def test_direction_is_one_constant():
    assert search.SLOPE_SIGN == -1


def test_not_a_number_fails():
    with pytest.raises(ValueError, match="code 32"):
        search.calibrate(lambda code: math.nan)


class FakeSession(session.Session):
    """The session's checks over made-up ngspice output."""

    def __init__(self, printed=(), vectors=None, status=0):
        self.vdd = 1.8
        self.printed = list(printed)
        self.status = status
        self.vectors = vectors or {}
        self.commands = []
        self.split = None

    def _run(self, text):
        self.commands.append(text)
        if text.startswith("alter vlo"):
            self.split = float(text.split("=")[1])
        return (self.status, self.printed) if text == "op" else (0, [])

    def _data(self, name):
        value = self.vectors.get(name, {}).get(self.split)
        return None if value is None else [value]


def good_vectors():
    # +300 mV: 0.905 - 0.9 = +5 mV, -300 mV: 0.898 - 0.9 = -2 mV, so the mean is +1.5 mV
    return {"vdd": {0.3: 1.8, -0.3: 1.8}, "outp": {0.3: 0.905, -0.3: 0.898}, "outn": {0.3: 0.9, -0.3: 0.9}}


def test_session_mean_of_the_two_peaks():
    fake = FakeSession(printed=["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"], vectors=good_vectors())
    assert fake.offset_mv(40) == pytest.approx(1.5)
    assert [one for one in fake.commands if one.startswith("alter vtrim")] == [
        "alter vtrim5 dc = 1.8", "alter vtrim4 dc = 0", "alter vtrim3 dc = 1.8",
        "alter vtrim2 dc = 0", "alter vtrim1 dc = 0", "alter vtrim0 dc = 0"]


@pytest.mark.parametrize("printed", [["Error: unknown subckt: xdut rfp rfn correlator"],
                                     ["Warning: singular matrix:  check node xdut.tail"],
                                     ["doAnalyses: TRAN:  Timestep too small"],
                                     ["Warning: no convergence in gmin stepping"],
                                     ["simulation(s) aborted"]])
def test_session_error_text_fails(printed):
    with pytest.raises(session.SimulationError):
        FakeSession(printed=printed, vectors=good_vectors()).offset_mv(32)


def test_session_return_code_fails():
    with pytest.raises(session.SimulationError, match="returned 1"):
        FakeSession(vectors=good_vectors(), status=1).offset_mv(32)


def test_session_missing_vector_fails():
    vectors = good_vectors()
    del vectors["outn"]
    with pytest.raises(session.SimulationError, match="no vector outn"):
        FakeSession(vectors=vectors).offset_mv(32)


def test_session_not_a_number_fails():
    vectors = good_vectors()
    vectors["outp"][-0.3] = math.nan
    with pytest.raises(session.SimulationError, match="outp is nan"):
        FakeSession(vectors=vectors).offset_mv(32)


def test_session_wrong_supply_fails():
    vectors = good_vectors()
    vectors["vdd"][0.3] = 1.62
    with pytest.raises(session.SimulationError, match="supply"):
        FakeSession(vectors=vectors).offset_mv(32)


def test_session_without_the_library_fails(tmp_path):
    with pytest.raises(session.SimulationError, match="cannot load"):
        session.Session(tmp_path / "offset.sp", 1.8, library=tmp_path / "libngspice.so")


def test_code_outside_the_dac_fails():
    with pytest.raises(ValueError):
        FakeSession(vectors=good_vectors()).offset_mv(64)


def test_mc_header_is_signoffs():
    assert mc.header(1) == SIGNOFF_HEADER


def test_histogram_counts_every_sample():
    # bins of 2 mV from -3: -3 and -1.5, then 0 and 0.5, then 2 and the top value 3
    rows = mc.histogram([-3.0, -1.5, 0.0, 0.5, 2.0, 3.0], bins=3)
    assert [int(row.split()[4]) for row in rows] == [2, 2, 2]


def test_bench_without_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(SIGNOFF_HEADER)
    done = bench(header, tmp_path / "missing.spice", tmp_path / "run")
    assert done.returncode != 0
    assert "missing.spice" in done.stderr
    assert not done.stdout


def test_bench_without_supply_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(SIGNOFF_HEADER.replace(".param vdd=1.8\n", ""))
    done = bench(header, tmp_path / "correlator.spice", tmp_path / "run", SIGNOFF_VDD="")
    assert done.returncode != 0
    assert "no .param vdd" in done.stderr


# ngspice runs below; each loads the extracted block in about a second


def extracted():
    if not EXTRACTED.is_file():
        pytest.fail(f"no extracted netlist at {EXTRACTED}; run make signoff first, which builds it")
    return EXTRACTED


def bench(header, netlist, folder, **environment):
    """The offset bench as signoff starts it: from the project's root, told by SIGNOFF_*."""
    told = os.environ | {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
                         "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"} | environment
    return subprocess.run([sys.executable, "-m", "mazetta.calibration"], cwd=ROOT, env=told, capture_output=True, text=True)


# one session in its own process: the offset at code 32, switched and at rest
PROBE = """
import os, sys
from mazetta.calibration import session, testbench
from mazetta import runs
folder = runs.prepare(sys.argv[3])
(folder / "offset.sp").write_text(testbench.deck(sys.argv[1], sys.argv[2]))
os.chdir(folder)
probe = session.Session(folder / "offset.sp", 1.8)
print("switched_mv =", probe.offset_mv(32))
if sys.argv[4] == "rest":
    print("rest_mv =", probe.output_mv(0))
"""


def probe(header, netlist, folder, rest=False):
    done = subprocess.run([sys.executable, "-c", PROBE, str(header), str(netlist), str(folder), "rest" * rest], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def sample_header(tmp_path, seed):
    path = tmp_path / f"header_{seed}.spice"
    path.write_text(mc.header(seed))
    return path


def shift_quad(netlist, volts):
    """The block with the threshold of one quad device (OUTP, gate GP, source SP, all fingers) raised by volts."""
    lines, fingers = [], 0
    for row in netlist.read_text().splitlines():
        words = row.split()
        if len(words) > 5 and words[0].lower().startswith("x") and "nfet" in words[5] and words[2] == "gp" \
                and {words[1], words[3]} == {"OUTP", "sp"}:
            words[2] = "gp_shifted"
            row = " ".join(words)
            fingers += 1
        elif row.lower().startswith(".ends"):
            lines.append(f"vshift gp gp_shifted dc {volts}")
        lines.append(row)
    return "\n".join(lines) + "\n", fingers


def test_quad_offset_is_switched_out(tmp_path):
    netlist = extracted()
    text, fingers = shift_quad(netlist, 0.015)
    assert fingers > 0
    shifted = tmp_path / "correlator_shifted.spice"
    shifted.write_text(text)
    header = tmp_path / "header.spice"
    header.write_text(f"* tt, no mismatch\n{models.header('tt')}.temp 27\n.param vdd=1.8\n")

    done = bench(header, shifted, tmp_path / "run")
    assert done.returncode == 0, done.stderr[-2000:]
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert list(figures) == ["untrimmed_mv", "trimmed_mv", "trimmed_abs_mv", "code", "out_of_range", "measured_codes"]
    assert len(done.stdout.splitlines()) == 6
    at_rest = probe(header, shifted, tmp_path / "probe", rest=True)["rest_mv"]
    print(f"15 mV on {fingers} fingers: at rest {at_rest:.2f} mV, switched {figures['untrimmed_mv']} mV, "
          f"code {figures['code']}")
    assert abs(int(figures["code"]) - 32) <= 3
    assert figures["out_of_range"] == "0"
    assert abs(at_rest) > 5
    log = (tmp_path / "run" / "calibration.log").read_text()
    assert len(log.splitlines()) == int(figures["measured_codes"]) + 2


def test_same_seed_same_offset(tmp_path):
    netlist = extracted()
    first = probe(sample_header(tmp_path, 1), netlist, tmp_path / "first")["switched_mv"]
    again = probe(sample_header(tmp_path, 1), netlist, tmp_path / "again")["switched_mv"]
    other = probe(sample_header(tmp_path, 2), netlist, tmp_path / "other")["switched_mv"]
    print(f"seed 1: {first:.4f} and {again:.4f} mV, seed 2: {other:.4f} mV")
    assert first == again
    assert abs(first - other) > 1e-3


def test_wrong_cell_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(extracted().read_text().replace(".subckt correlator ", ".subckt correlator_old ", 1))
    done = bench(sample_header(tmp_path, 1), garbled, tmp_path / "run")
    assert done.returncode != 0
    assert "offset bench failed" in done.stderr
    assert not done.stdout


def test_failed_samples_are_named(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(extracted().read_text().replace(".subckt correlator ", ".subckt correlator_old ", 1))
    done = subprocess.run([sys.executable, "-m", "mazetta.calibration.mc", "--netlist", str(garbled), "--samples", "2",
                           "--jobs", "2", "--out", str(tmp_path / "mc"), "--report", str(tmp_path / "report.rst")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "sample 1 failed" in done.stderr and "sample 2 failed" in done.stderr
    assert not (tmp_path / "report.rst").exists()
