"""The static bench's trim step at rest at tt against the hand calculation I_unit times the differential Rout at rest."""

import sys
from pathlib import Path

import pytest

from mazetta import runs
from mazetta.sizing import record

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import static_post  # noqa: E402
from test_correlator_benches import read_log  # noqa: E402

STATIC_TT = ROOT / "build" / "signoff" / "correlator" / "spec" / "static" / "tt" / "run.log"
VDD = 1.8
TOLERANCE = 0.10


def hand_step_mv(vdd, dacg_v, reference_ohms, reference_units, rout_diff_ohms):
    """One code moves one unit from one output to the other: I_unit times the differential
    resistance, which is 2 * Rout for two separate outputs."""
    unit_current = (vdd - dacg_v) / reference_ohms / reference_units
    return unit_current * rout_diff_ohms * 1e3


def compare(hand, simulated, outputs):
    """Fails when the bench's mean step is off the hand step, or the code moves the output upward."""
    if outputs[0] <= outputs[-1]:
        raise ValueError(f"code 0 reads {outputs[0]:.3f} mV and code 63 {outputs[-1]:.3f} mV: "
                         f"the output must fall as the code rises")
    if abs(simulated / hand - 1) > TOLERANCE:
        raise ValueError(f"mean step {simulated:.4f} mV against {hand:.4f} mV from the hand formula")


def test_step_at_tt_by_hand():
    if not STATIC_TT.is_file():
        pytest.fail(f"no static run at {STATIC_TT}; run signoff run signoff/correlator.toml first")
    text = STATIC_TT.read_text(errors="replace")
    values = read_log(STATIC_TT)
    # rout_diff_ohm is measured at rest, so the hand step is held to the sweep at rest
    outputs = static_post.parse_log(text, "rest_point")
    figures = static_post.figures(outputs)
    simulated = (figures["trim_range_up_mv"] + figures["trim_range_down_mv"]) / 63
    design = record.load()
    hand = hand_step_mv(VDD, values["dacg_v"], design.dac_resistor.ohms(temp=27), design.dac_reference_units,
                        values["rout_diff_ohm"])
    compare(hand, simulated, outputs)


def test_hand_step_by_hand():
    # 1.0 V across 70 kohm into 16 units is 0.893 uA a unit, which moves 0.893 uA * 2 * 700 ohm
    assert hand_step_mv(1.8, 0.8, 70e3, 16, 1400.0) == pytest.approx(1.25, rel=1e-3)


@pytest.mark.parametrize("ratio", [0.91, 1.09])
def test_compare_passes_inside(ratio):
    compare(1.2, 1.2 * ratio, [30.0, -30.0])


@pytest.mark.parametrize("ratio", [0.89, 1.11, 0.5, 2.0])
def test_compare_fails_just_outside(ratio):
    with pytest.raises(ValueError, match="mean step"):
        compare(1.2, 1.2 * ratio, [30.0, -30.0])


def test_compare_fails_a_swapped_sense():
    with pytest.raises(ValueError, match="must fall"):
        compare(1.2, 1.2, [-30.0, 30.0])


def test_missing_log_fails(tmp_path):
    with pytest.raises(runs.RunError, match="cannot read"):
        read_log(tmp_path / "run.log")
