"""The R2 run: the sign-off correlation deck at ss_hot_rchigh again, with the quad-gate resistors shorted."""

import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from mazetta import runs

RUN = ROOT / "build" / "signoff" / "correlator" / "spec" / "correlation" / "ss_hot_rchigh"
POST = ROOT / "benches" / "correlation_post.py"
GATES = ("gp", "gn")


def shorted(cells):
    """The extracted netlist with each resistor that ends on a quad gate replaced by 0.01 ohm."""
    out, count = [], 0
    for line in cells.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and "res_xhigh_po" in line and \
                any(net.lower() in GATES for net in words[1:3]):
            out.append(f"R{words[0][1:]}short {words[1]} {words[2]} 0.01")
            count += 1
        else:
            out.append(line)
    return "\n".join(out) + "\n", count


def figures(text):
    found = runs.parse_figures(text, "correlation post script")
    return {name: runs.single(found, name) for name in found}


@pytest.mark.slow
def test_shorting_the_quad_gate_resistors_moves_the_peak(tmp_path):
    if not (RUN / "run.sp").is_file():
        pytest.fail(f"no correlation run at {RUN}; run make signoff")
    shutil.copy(RUN / "run.sp", tmp_path / "run.sp")
    text, count = shorted((RUN / "cells.spice").read_text())
    assert count == 2, f"found {count} resistors on the quad gates, expected one on each"
    (tmp_path / "cells.spice").write_text(text)
    runs.ngspice(tmp_path, "run.sp")
    post = subprocess.run([sys.executable, str(POST), str(tmp_path)], capture_output=True, text=True)
    assert post.returncode == 0, post.stderr
    shorted_peak = figures(post.stdout)["peak_delay_abs_ps"]

    signed = figures(subprocess.run([sys.executable, str(POST), str(RUN)], capture_output=True, text=True).stdout)
    assert signed["peak_delay_abs_ps"] <= 10
    assert shorted_peak > 10, f"with the gate resistors shorted the peak sits at {shorted_peak:.1f} ps"


def test_the_short_replaces_only_gate_resistors():
    cells = "X1 gp LOP VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.38\nX2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_5p73 " \
            "l=2.38\nX3 LON gn VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.38\nX4 sp a b sky130_fd_pr__nfet_01v8 w=1\n"
    text, count = shorted(cells)
    assert count == 2
    assert "R1short gp LOP 0.01" in text and "R3short LON gn 0.01" in text
    assert "X2 VSS VSS VSS" in text and "X4 sp a b" in text

