"""The trim search, the ngspice session's checks and the offset bench on the extracted block."""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from mazetta import runs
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


def approximate(measure):
    readings = search.Readings(measure, "offset")
    code, flagged = search.approximate(readings)
    return code, flagged, readings


def test_positive_offset():
    # 10 - 1.2 * (c - 32) = 0 at c = 40.33. The search keeps 32 (+10), drops 48 (-9.2), keeps
    # 40 (+0.4), drops 44 (-4.4), 42 (-2.0) and 41 (-0.8). Of 39 (+1.6), 40 (+0.4) and 41 (-0.8), 40 wins.
    measure, calls = line(10, 1.2)
    code, flagged, readings = approximate(measure)
    assert (code, flagged) == (40, False)
    assert list(readings.values) == [32, 48, 40, 44, 42, 41, 39]
    assert sorted(calls) == sorted(set(calls))


def test_negative_offset():
    # -10 - 1.2 * (c - 32) = 0 at c = 23.67. The search keeps 16 (+9.2), 20 (+4.4), 22 (+2.0) and
    # 23 (+0.8). Of 22 (+2.0), 23 (+0.8) and 24 (-0.4), 24 wins.
    measure, calls = line(-10, 1.2)
    code, flagged, readings = approximate(measure)
    assert (code, flagged) == (24, False)
    assert len(calls) == len(set(calls)) == len(readings.values)


def test_just_inside_the_top():
    # 37.0 - 1.2 * 31 = -0.2 at code 63, so the top code still trims and is not flagged
    assert approximate(line(37.0, 1.2)[0])[:2] == (63, False)


def test_just_past_the_top():
    # 37.4 - 1.2 * 31 = +0.2 at code 63: more current should leave OUTP, and there is none
    code, flagged, readings = approximate(line(37.4, 1.2)[0])
    assert (code, flagged) == (63, True)
    assert list(readings.values) == [32, 48, 56, 60, 62, 63]


def test_just_inside_the_bottom():
    # -38.2 + 1.2 * 32 = +0.2 at code 0; of 0 (+0.2) and 1 (-1.0), 0 wins unflagged
    assert approximate(line(-38.2, 1.2)[0])[:2] == (0, False)


def test_just_past_the_bottom():
    # -38.6 + 1.2 * 32 = -0.2 at code 0
    code, flagged, readings = approximate(line(-38.6, 1.2)[0])
    assert (code, flagged) == (0, True)
    assert 0 in readings.values


def test_tie_takes_the_lower_code():
    # the search ends at 40 (+0.5 kept, 41 at -0.5 dropped); 39 lies further off
    assert approximate(line(10, 1.2, c40=0.5, c41=-0.5)[0])[0] == 40


@pytest.mark.parametrize("above, below, code", [(0.3, -0.6, 40), (0.6, -0.3, 41)])
def test_unequal_neighbours(above, below, code):
    assert approximate(line(10, 1.2, c40=above, c41=below)[0])[0] == code


def test_code_below_can_win():
    # a step that goes the wrong way (39 at +0.1 under 40 at +0.4) is still taken
    assert approximate(line(10, 1.2, c39=0.1)[0])[0] == 39


def test_direction_is_one_constant():
    assert search.SLOPE_SIGN == -1


def test_not_a_number_fails():
    with pytest.raises(ValueError, match="code 32"):
        search.calibrate(lambda code: math.nan, lambda code: 0.0)


def test_running_not_a_number_fails():
    with pytest.raises(ValueError, match="running mean at code 32"):
        search.calibrate(line(10, 1.2)[0], lambda code: math.inf)


# the walk on the running mean


def walk(measure, start, step=None):
    readings = search.Readings(measure, "running mean")
    code, flagged = search.walk(readings, start, step)
    return code, flagged, list(readings.values)


def test_walk_one_code_each_way():
    # 10 - 1.2 * (c - 32) crosses at 40.33: up from 38 (+2.4) through 39 (+1.2), 40 (+0.4), 41 (-0.8)
    assert walk(line(10, 1.2)[0], 38) == (40, False, [38, 39, 40, 41])
    # and down from 43 (-3.2) through 42 (-2.0), 41 (-0.8), 40 (+0.4)
    assert walk(line(10, 1.2)[0], 43) == (40, False, [43, 42, 41, 40])


@pytest.mark.parametrize("above, below, code", [(0.3, -0.6, 40), (0.6, -0.3, 41)])
def test_walk_keeps_the_smaller(above, below, code):
    # the bracket is 40 and 41 whichever side the walk comes from
    measure = line(10, 1.2, c40=above, c41=below)[0]
    assert walk(measure, 38)[0] == code
    assert walk(measure, 43)[0] == code


def test_walk_tie_takes_the_lower_code():
    assert walk(line(10, 1.2, c40=0.5, c41=-0.5)[0], 38)[0] == 40


def test_walk_stops_at_zero():
    assert walk(line(10, 1.2, c40=0.0)[0], 40) == (40, False, [40])
    assert walk(line(10, 1.2, c39=0.0)[0], 37)[:2] == (39, False)


def test_stride_from_the_step():
    # from 32 (+10) a step of -1.2 mV predicts 8.33 codes, so the walk reads 41 (-0.8), then
    # 40 (+0.4) on the way back, and stops
    assert walk(line(10, 1.2)[0], 32, -1.2) == (40, False, [32, 41, 40])


def test_stride_that_falls_short():
    # a step estimate twice too large lands at 37 (+3.6), and the walk goes on up
    assert walk(line(10, 1.2)[0], 32, -2.4) == (40, False, [32, 37, 38, 39, 40, 41])


def test_stride_that_overshoots():
    # a step estimate half too small lands at 49 (-10.4), and the walk comes back down
    code, flagged, read = walk(line(10, 1.2)[0], 32, -0.6)
    assert (code, flagged) == (40, False)
    assert read == [32, 49, 48, 47, 46, 45, 44, 43, 42, 41, 40]


@pytest.mark.parametrize("step", [1.2, 0.0, None])
def test_step_of_the_wrong_sign_is_not_used(step):
    assert walk(line(10, 1.2)[0], 38, step) == (40, False, [38, 39, 40, 41])


def test_stride_stays_in_the_range():
    # +30 at 57 predicts 25 codes up; the walk reads 63 (+22.8), which still asks for more
    assert walk(line(60, 1.2)[0], 32 + 25, -1.2) == (63, True, [57, 63])


def test_walk_just_inside_the_top():
    # 37.0 - 1.2 * 31 = -0.2 at 63: 62 (+1.0) and 63 (-0.2) bracket, unflagged
    assert walk(line(37.0, 1.2)[0], 60) == (63, False, [60, 61, 62, 63])


def test_walk_just_past_the_top():
    assert walk(line(37.4, 1.2)[0], 60) == (63, True, [60, 61, 62, 63])


def test_walk_just_inside_the_bottom():
    assert walk(line(-38.2, 1.2)[0], 3) == (0, False, [3, 2, 1, 0])


def test_walk_just_past_the_bottom():
    assert walk(line(-38.6, 1.2)[0], 3) == (0, True, [3, 2, 1, 0])


def test_walk_from_the_end_asking_outwards():
    assert walk(line(60, 1.2)[0], 63) == (63, True, [63])
    assert walk(line(-60, 1.2)[0], 0) == (0, True, [0])


@pytest.mark.parametrize("switched, leak, step, code", [(0.5, -6.0, -1.5, 28), (0.5, 6.0, -1.5, 36), (0.5, 0.0, -1.5, 32),
                                                        (0.5, -6.0, 1.5, 32), (0.5, -6.0, None, 32), (0.0, 80.0, -1.5, 63),
                                                        (0.0, -80.0, -1.5, 0)])
def test_predicted_start(switched, leak, step, code):
    # from 32 at +0.5 mV with -6 mV of leak, 5.5 mV at 1.5 mV a code is 3.67 codes down
    assert search.predict(32, switched, leak, step) == code


def test_running_mean_chooses_the_code():
    # The switched-state mean 10 - 1.2 * (c - 32) trims to 40, but with the template running the
    # output sits 6 mV lower, so the running mean crosses at 35.33. The walk starts at the
    # predicted 35 (+0.4) and reads 36 (-0.8).
    switched = line(10, 1.2)[0]
    result = search.calibrate(switched, lambda code: switched(code) - 6)
    assert (result.approximated, result.start, result.code) == (40, 35, 35)
    assert result.offset_mv == pytest.approx(0.4)
    assert result.untrimmed_mv == pytest.approx(4.0)
    assert not result.out_of_range
    assert list(result.running) == [32, 35, 36]


def test_running_mean_past_the_range():
    # the switched-state mean trims inside the range, the running mean lies past the top
    switched = line(30, 1.2)[0]
    result = search.calibrate(switched, lambda code: switched(code) + 8)
    assert (result.code, result.out_of_range) == (63, True)
    assert result.offset_mv == pytest.approx(30 + 8 - 1.2 * 31)


def test_running_mean_back_inside_the_range():
    # the switched-state mean lies past the top, the running mean trims at 61 (+0.2 at 61, -1.0 at 62)
    switched = line(37.4, 1.2)[0]
    result = search.calibrate(switched, lambda code: switched(code) - 2.4)
    assert (result.approximated, result.code, result.out_of_range) == (63, 61, False)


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


class FakeTransient(session.Session):
    """The session's transient over made-up waveforms."""

    def __init__(self, vectors):
        self.vdd = 1.8
        self.vectors = vectors
        self.commands = []

    def _run(self, text):
        self.commands.append(text)
        return 0, []

    def _data(self, name):
        return self.vectors.get(name)


def ramp_vectors():
    return {"time": [0.0, 1e-9, 2e-9], "outp": [1.30, 1.31, 1.32], "outn": [1.30, 1.30, 1.30],
            "intp": [1.30, 1.30, 1.30], "intn": [1.30, 1.30, 1.30]}


START = {"outp": 1.3171, "outn": 1.3235, "intp": 1.3171, "intn": 1.3235}


def test_session_transient():
    fake = FakeTransient(ramp_vectors())
    table, seconds = fake.transient(START, 20e-12, 1.709e-9)
    assert table == ramp_vectors()
    assert seconds >= 0
    assert "alter vstart_outp dc = 1.3171" in fake.commands
    assert "tran 20p 1709p 0 20p" in fake.commands
    # the operating points' reltol comes back after the transient
    assert fake.commands.index("option reltol=0.001") < fake.commands.index("tran 20p 1709p 0 20p")
    assert fake.commands[-1] == "option reltol=1e-05"


@pytest.mark.parametrize("change, message", [(("intn", None), "no vector intn"), (("outp", [1.3, math.nan, 1.3]), "not finite"),
                                             (("time", [0.0, 1e-9]), "not one count")])
def test_session_transient_garbled_fails(change, message):
    vectors = ramp_vectors()
    name, value = change
    vectors[name] = value
    with pytest.raises(session.SimulationError, match=message):
        FakeTransient(vectors).transient(START, 20e-12, 1.709e-9)


def test_session_transient_needs_every_start():
    with pytest.raises(ValueError, match="start levels"):
        FakeTransient(ramp_vectors()).transient({"outp": 1.3, "outn": 1.3}, 20e-12, 1.709e-9)


def test_mc_header_is_signoffs():
    assert mc.header(1) == SIGNOFF_HEADER
    assert mc.header(1, "tt") == SIGNOFF_HEADER


def test_mc_header_at_a_corner():
    text = mc.header(7, "ss_hot_rclow")
    assert text.startswith("* ss_hot_rclow sample 7\n")
    assert text.endswith(".option seed=7\n.temp 125\n.param vdd=1.8\n")
    assert models.header("ss", "low", "low", mismatch=True) in text


def test_mc_unknown_corner_fails():
    with pytest.raises(ValueError, match="nocorner"):
        mc.header(1, "nocorner")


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
    found = runs.parse_figures(done.stdout, "probe")
    return {name: runs.single(found, name) for name in found}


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


# half the switched-state step at tt (1.78 mV)
HALF_STEP_MV = 0.89


def calibrated(done, folder):
    """The figures the bench printed, checked for their names, and its calibration.json."""
    assert done.returncode == 0, done.stderr[-2000:]
    found = runs.parse_figures(done.stdout, "offset bench")
    figures = {name: runs.single(found, name) for name in found}
    assert list(figures) == list(mc.FIGURES)
    assert len(done.stdout.splitlines()) == len(mc.FIGURES)
    record = json.loads((folder / "calibration.json").read_text())
    running = {one["code"]: one["output_mv"] for one in record["transients"]}
    code = int(figures["code"])
    assert float(figures["trimmed_mv"]) == pytest.approx(running[code], abs=1e-4)
    assert len(record["transients"]) == int(figures["transients"])
    log = (folder / "calibration.log").read_text()
    assert f"final code {code}," in log
    return figures, record, running


def brackets(running, code):
    """Whether a neighbour of code was read with the running mean of the other sign."""
    return any(other in running and running[other] * running[code] <= 0 for other in (code - 1, code + 1))


def test_sample_35_trims_with_the_template_running(tmp_path):
    # on the compact layout the switched-state mean trims sample 35 at code 35, and the running
    # mean at code 32 (+5.3 mV) moves the loop on to code 37
    done = bench(sample_header(tmp_path, 35), extracted(), tmp_path / "run")
    figures, record, running = calibrated(done, tmp_path / "run")
    code = int(figures["code"])
    print(f"sample 35: code {code} at {figures['trimmed_mv']} mV, running means {running}")
    assert record["result"]["approximated"] == 35
    assert abs(float(figures["trimmed_mv"])) <= HALF_STEP_MV
    assert brackets(running, code)
    assert figures["out_of_range"] == 0
    assert float(figures["untrimmed_mv"]) == pytest.approx(running[32], abs=1e-4)


def test_quad_offset_at_rest_moves_the_code(tmp_path):
    # Without mismatch, 15 mV on one quad device moves the output at rest by about 31 mV but the
    # switched-state mean by about 3.6 mV. The running mean carries part of the first, so the
    # loop ends codes away from where the switched-state mean crosses.
    netlist = extracted()
    text, fingers = shift_quad(netlist, 0.015)
    assert fingers > 0
    shifted = tmp_path / "correlator_shifted.spice"
    shifted.write_text(text)
    header = tmp_path / "header.spice"
    header.write_text(f"* tt, no mismatch\n{models.header('tt')}.temp 27\n.param vdd=1.8\n")

    done = bench(header, shifted, tmp_path / "run")
    figures, record, running = calibrated(done, tmp_path / "run")
    at_rest = probe(header, shifted, tmp_path / "probe", rest=True)["rest_mv"]
    code = int(figures["code"])
    switched = {int(one): value for one, value in record["switched_mv"].items()}
    print(f"15 mV on {fingers} fingers: at rest {at_rest:.2f} mV, switched {switched[32]:.2f} mV and running "
          f"{figures['untrimmed_mv']} mV at code 32; code {code} against {record['result']['approximated']} "
          f"on the switched-state mean")
    assert abs(at_rest) > 20
    assert abs(float(figures["trimmed_mv"])) <= HALF_STEP_MV
    assert brackets(running, code)
    assert abs(switched[code]) > 2 * HALF_STEP_MV
    assert abs(code - record["result"]["approximated"]) >= 2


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
