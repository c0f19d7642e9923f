"""The hand-over model at its own defaults."""

import pytest

from mazetta import runs
from mazetta.checks.model_tracking import GAIN_TOLERANCE, MID_CODE, MID_TOLERANCE_MV
from mazetta.views import model_runs

from conftest import SIGNOFF


# the model as shipped

def test_defaults_track_the_signed_off_block_at_tt(tmp_path, osdi, bench_log):
    block_gain = bench_log("correlator", "small_signal", "tt")["static_gain"]
    try:
        post = runs.read_figures(SIGNOFF / "correlator" / "spec" / "static" / "tt" / "post.log", "static post log")
        block_mid = runs.single(post, f"out_code{MID_CODE}_mv")
    except runs.RunError as error:
        pytest.fail(f"no V(32) at tt in the sign-off run: {error}")
    found, offsets = model_runs.run_corner(tmp_path / "defaults", {}, osdi, benches=("small_signal",))
    assert found["small_signal.static_gain"] == pytest.approx(block_gain, rel=GAIN_TOLERANCE)
    assert offsets[str(MID_CODE)] == pytest.approx(block_mid, abs=MID_TOLERANCE_MV)

