"""The R2 run: the sign-off correlation deck at ss_hot_rchigh again, near zero delay, with the quad-gate resistors shorted."""

import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from conftest import ROOT
from mazetta import runs
from mazetta.extraction.reduce import net_of

sys.path.insert(0, str(ROOT / "benches"))
import correlation_post  # noqa: E402
import correlation_pulse  # noqa: E402

RUN = ROOT / "build" / "signoff" / "correlator" / "spec" / "correlation" / "ss_hot_rchigh"
# the correlation rows' limits, by the figure that the correlation bench prints
LIMITS = {row["figure"].split(".", 1)[1]: row["max"]
          for row in tomllib.loads((ROOT / "signoff" / "correlator.limits.toml").read_text())["spec"]
          if row["figure"].startswith("correlation.")}
PEAK_LIMIT_PS = LIMITS["peak_delay_abs_ps"]
POST = ROOT / "benches" / "correlation_post.py"
GATES = ("gp", "gn")


def shorted(cells):
    """The extracted netlist with each resistor that ends on a quad gate, or on a node of its mesh in
    our rc netlist (gp__16), replaced by 0.01 ohm."""
    out, count = [], 0
    for line in cells.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and "res_xhigh_po" in line and \
                any(net_of(net).lower() in GATES for net in words[1:3]):
            out.append(f"R{words[0][1:]}short {words[1]} {words[2]} 0.01")
            count += 1
        else:
            out.append(line)
    return "\n".join(out) + "\n", count


# the R2 rerun needs the peak only, so it sweeps the eleven delays about zero that hold it
NEAR_STEPS = (25, 36)


def near_peak(run_sp):
    """The deck with its delay sweep cut to the steps about zero."""
    loop = "let step = 0\nwhile step < 61\n"
    assert run_sp.count(loop) == 1, "the correlation deck no longer sweeps 61 steps from step 0"
    return run_sp.replace(loop, f"let step = {NEAR_STEPS[0]}\nwhile step < {NEAR_STEPS[1]}\n")


def peak_delay_ps(folder):
    """|simulated - numpy peak| of a run folder's sweep points, the rest run taken off, as the post script takes it."""
    text = (folder / "run.log").read_text(errors="replace")
    rest = [float(value) for value in re.findall(r"^rest_run (\S+)$", text, re.M)]
    timing = [tuple(float(value) for value in found) for found in re.findall(r"^timing (\S+) (\S+) (\S+)$", text, re.M)]
    points = {float(delay): float(value) for delay, value in re.findall(r"^sweep_point (\S+) (\S+)$", text, re.M)}
    assert len(rest) == 1 and len(timing) == 1 and points, f"{folder}/run.log holds no whole sweep"
    delays = np.array(sorted(points))
    curve = np.array([points[delay] for delay in delays]) - rest[0]
    expected = correlation_post.reference(delays, correlation_pulse.read_include(folder / "run.sp"), timing[0])
    oriented = correlation_post.orient(curve, expected) * curve
    return abs(correlation_post.peak_ps(delays, oriented) - correlation_post.peak_ps(delays, expected)), delays


@pytest.mark.xfail(reason="listed miss correlator:spec:correlation_peak: 11.18 ps at ss_hot_rchigh against 10 ps "
                          "on our rc netlist of the compact layout (signoff run signoff/correlator.toml --only spec, "
                          "branch c24)", strict=True, raises=AssertionError)
def test_the_signed_off_peak_is_within_its_row():
    if not (RUN / "run.log").is_file():
        pytest.fail(f"no correlation run at {RUN}; run make signoff")
    peak, delays = peak_delay_ps(RUN)
    assert len(delays) == 61
    assert peak <= PEAK_LIMIT_PS, f"the signed-off peak sits {peak:.2f} ps from numpy's"


@pytest.mark.xfail(reason="listed miss: the signed-off peak at ss_hot_rchigh is already 11.18 ps off on our rc netlist "
                          "of the compact layout (signoff run signoff/correlator.toml --only spec, branch c24), so "
                          "shorting the quad gates cannot show their part", strict=True, raises=AssertionError)
@pytest.mark.slow
def test_shorting_the_quad_gate_resistors_moves_the_peak(tmp_path):
    if not (RUN / "run.sp").is_file():
        pytest.fail(f"no correlation run at {RUN}; run make signoff")
    # a peak already past its row shows nothing about the gate resistors
    signed_off, _ = peak_delay_ps(RUN)
    assert signed_off <= PEAK_LIMIT_PS, f"the signed-off peak sits {signed_off:.2f} ps from numpy's"
    (tmp_path / "run.sp").write_text(near_peak((RUN / "run.sp").read_text()))
    text, count = shorted((RUN / "cells.spice").read_text())
    assert count == 2, f"found {count} resistors on the quad gates, expected one on each"
    (tmp_path / "cells.spice").write_text(text)
    runs.parse_figures(runs.ngspice(tmp_path, "run.sp").log, tmp_path / "run.log")
    shorted_peak, delays = peak_delay_ps(tmp_path)
    assert list(delays) == [50.0 * (step - 30) for step in range(*NEAR_STEPS)]
    assert shorted_peak > PEAK_LIMIT_PS, f"with the gate resistors shorted the peak sits at {shorted_peak:.1f} ps"


def test_the_cut_sweep_reads_the_full_sweep_peak(tmp_path):
    # the signed-off sweep cut to the same eleven delays gives the same peak as the post script
    if not (RUN / "run.log").is_file():
        pytest.fail(f"no correlation run at {RUN}; run make signoff")
    shutil.copy(RUN / "run.sp", tmp_path / "run.sp")
    kept = [line for line in (RUN / "run.log").read_text().splitlines() if not line.startswith("sweep_point")
            or -250 <= float(line.split()[1]) <= 250]
    (tmp_path / "run.log").write_text("\n".join(kept) + "\n")
    post = subprocess.run([sys.executable, str(POST), str(RUN)], capture_output=True, text=True)
    found = runs.parse_figures(post.stdout, "correlation post script")
    # the post script prints six significant digits
    assert peak_delay_ps(tmp_path)[0] == pytest.approx(runs.single(found, "peak_delay_abs_ps"), rel=1e-5)


def test_the_short_replaces_only_gate_resistors():
    cells = "X1 gp LOP VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.38\nX2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_5p73 " \
            "l=2.38\nX3 LON gn VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.38\nX4 sp a b sky130_fd_pr__nfet_01v8 w=1\n"
    text, count = shorted(cells)
    assert count == 2
    assert "R1short gp LOP 0.01" in text and "R3short LON gn 0.01" in text
    assert "X2 VSS VSS VSS" in text and "X4 sp a b" in text


def test_the_short_finds_gate_resistors_on_mesh_nodes():
    cells = "X54 LON__1 gn__31 VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.51\n" \
            "X417 gp__16 LOP__1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.51\n" \
            "X9 gpb__2 LOP__1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.51\n"
    text, count = shorted(cells)
    assert count == 2
    assert "R54short LON__1 gn__31 0.01" in text and "R417short gp__16 LOP__1 0.01" in text
    assert "X9 gpb__2" in text



# R3: the rows hold with TRIM at code 0, where the switched-state offset is about 56 mV at tt

TT_RUN = ROOT / "build" / "signoff" / "correlator" / "spec" / "correlation" / "tt"


def at_code_zero(run_sp):
    """The deck with TRIM5 low, so every bit of the code is 0."""
    line = "vtrim_high trim_high 0 dc {vdd}"
    assert run_sp.count(line) == 1, "the correlation deck no longer sets TRIM5 from vtrim_high"
    return run_sp.replace(line, "vtrim_high trim_high 0 dc 0")


@pytest.mark.slow
def test_the_rows_hold_at_code_zero(tmp_path):
    if not (TT_RUN / "run.sp").is_file():
        pytest.fail(f"no correlation run at {TT_RUN}; run make signoff")
    (tmp_path / "run.sp").write_text(at_code_zero((TT_RUN / "run.sp").read_text()))
    shutil.copy(TT_RUN / "cells.spice", tmp_path / "cells.spice")
    runs.parse_figures(runs.ngspice(tmp_path, "run.sp").log, tmp_path / "run.log")
    post = subprocess.run([sys.executable, str(POST), str(tmp_path)], capture_output=True, text=True)
    assert post.returncode == 0, post.stderr
    found = runs.parse_figures(post.stdout, "correlation post script")
    figures = {name: runs.single(found, name) for name in (*LIMITS, "baseline_mv")}
    print(figures)
    # the rest run carries the offset of code 0, which it must take off
    assert abs(figures["baseline_mv"]) > 10 * abs(runs.single(runs.read_figures(TT_RUN / "post.log"), "baseline_mv"))
    for name, limit in LIMITS.items():
        assert figures[name] <= limit, f"{name} = {figures[name]:.3f} at code 0 against {limit}"


def test_code_zero_sets_every_bit_low():
    deck = "vtrim_high trim_high 0 dc {vdd}\nvtrim_low trim_low 0 dc 0\n"
    assert at_code_zero(deck) == "vtrim_high trim_high 0 dc 0\nvtrim_low trim_low 0 dc 0\n"
    with pytest.raises(AssertionError):
        at_code_zero("vtrim_low trim_low 0 dc 0\n")
