import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import correlation_post as post  # noqa: E402
import correlation_pulse as pulse  # noqa: E402

LIMITS = ROOT / "signoff" / "correlator.limits.toml"
DELAYS = np.arange(-1500.0, 1501.0, 50.0)
# the bench's timing: template start, DUMP low, window end, in seconds
TIMING = (1e-9, 0.5e-9, 7.5e-9)


def limit(row):
    rows = {spec["name"]: spec for spec in tomllib.loads(LIMITS.read_text())["spec"]}
    return rows[row]["max"]


def numpy_curve(shift_ps=0.0):
    """numpy's curve with the pulse arriving shift_ps late, as a block with that much RF lag would give."""
    return post.reference(DELAYS - shift_ps, pulse.read_include(), TIMING)


def as_block(curve, gain=-3.6, rest_mv=0.0):
    """A curve as the bench prints it: inverted and scaled like the block, with its rest run on top."""
    return gain * np.asarray(curve) / np.abs(curve).max() + rest_mv


def log_text(int_mv, rest_mv=0.27):
    lines = ["timing 1E-09 5E-10 7.5E-09", f"rest_run {rest_mv!r}"]
    lines += [f"sweep_point {delay:g} {float(value)!r}" for delay, value in zip(DELAYS, int_mv)]
    return "\n".join(lines) + "\n"


# pulse and template

def test_committed_pwl_file_is_what_the_generator_writes():
    assert pulse.INCLUDE.read_text() == pulse.include_text()


def test_pulse_is_100_mvpp_and_odd():
    values = pulse.pulse()
    assert values.max() - values.min() == pytest.approx(0.1, rel=1e-9)
    assert values == pytest.approx(-values[::-1], abs=1e-12)


def test_pulse_changes_sign_where_the_5th_derivative_does():
    # zeros of x^5 - 10 x^3 + 15 x: 0, +-sqrt(5 - sqrt(10)) and +-sqrt(5 + sqrt(10)) sigma
    times = pulse.times() - pulse.RECORD / 2
    values = pulse.pulse()
    inner = np.abs(times) < 4 * pulse.SIGMA
    found = post.sign_changes_ps(times[inner] * 1e12, values[inner])
    roots = sorted(sign * math.sqrt(5 + side * math.sqrt(10)) for sign in (-1, 1) for side in (-1, 1))
    expected = [root * pulse.SIGMA * 1e12 for root in roots[:2]] + [0.0] + [root * pulse.SIGMA * 1e12 for root in roots[2:]]
    assert found == pytest.approx(expected, abs=0.5)


def test_template_is_the_limited_sign_of_the_pulse():
    values, template = pulse.pulse(), pulse.template()
    assert np.abs(template).max() == pytest.approx(pulse.TEMPLATE_V)
    strong = np.abs(values) > 0.001 * np.abs(values).max()
    assert np.all(np.sign(template[strong]) == np.sign(values[strong]))
    limited = np.abs(values) >= np.abs(values).max() / pulse.LIMITER_GAIN
    assert np.abs(template[limited]) == pytest.approx(pulse.TEMPLATE_V)


def test_pwl_file_reads_back_the_samples_it_was_written_from():
    samples = pulse.read_include()
    for name, values in (("bpulse", pulse.pulse()), ("btemplate", pulse.template())):
        times, read = samples[name]
        # the flat points 1 ns out hold the end values
        assert read[0] == read[1] and read[-1] == read[-2]
        assert np.interp(pulse.times(), times, read) == pytest.approx(values, abs=1e-7)


def test_small_pwl_file_reads_exactly(cases):
    samples = pulse.read_include(cases / "correlation_small.inc")
    times, values = samples["bpulse"]
    assert list(times) == [0.0, 1e-11, 2e-11, 3e-11]
    assert list(values) == [0.0, 0.05, -0.05, 0.0]
    assert list(samples["btemplate"][1]) == [0.0, 0.3, -0.3, 0.0]


@pytest.mark.parametrize("case", ["correlation_garbled.inc", "correlation_unordered.inc", "correlation_no_template.inc",
                                  "nokit.inc"])
def test_garbled_or_missing_pwl_file_fails(cases, case):
    with pytest.raises((ValueError, FileNotFoundError)):
        pulse.read_include(cases / case)


# numpy reference

def test_reference_of_two_triangles_matches_the_closed_form(cases):
    samples = pulse.read_include(cases / "correlation_small.inc")
    # product of the two PWLs in closed form: 3 segments of 10 ps, then the overlap at 10 ps delay
    curve = post.reference([0.0, 10.0], samples, (1e-9, 0.0, 2e-9))
    assert curve[0] == pytest.approx(10e-12 * 0.05, rel=1e-9)
    assert curve[1] == pytest.approx(-10e-12 * 0.1 / 6, rel=1e-9)


def test_reference_peaks_at_zero_and_changes_sign_four_times():
    curve = numpy_curve()
    assert post.peak_ps(DELAYS, curve) == pytest.approx(0.0, abs=0.01)
    changes = post.sign_changes_ps(DELAYS, curve)
    assert len(changes) == 4
    assert changes == pytest.approx([-change for change in changes[::-1]], abs=0.01)


def test_reference_refuses_an_empty_window():
    with pytest.raises(ValueError):
        post.reference(DELAYS, pulse.read_include(), (1e-9, 7.5e-9, 0.5e-9))


# peak by parabola

@pytest.mark.parametrize("shift", [8.0, 12.0, -8.0, -12.0])
def test_shifted_curve_reads_its_shift_within_half_a_ps(shift):
    values = post.figures(DELAYS, as_block(numpy_curve(shift)), 0.0, numpy_curve())
    assert values["peak_delay_ps"] == pytest.approx(shift, abs=0.5)
    assert values["polarity"] == -1


def test_8_ps_passes_and_12_ps_fails_the_peak_row():
    reference = numpy_curve()
    assert post.figures(DELAYS, as_block(numpy_curve(8.0)), 0.0, reference)["peak_delay_abs_ps"] <= limit("correlation_peak")
    assert post.figures(DELAYS, as_block(numpy_curve(12.0)), 0.0, reference)["peak_delay_abs_ps"] > limit("correlation_peak")


@pytest.mark.parametrize("shift, passes", [(9.6, True), (10.4, False)])
def test_peak_just_inside_and_just_past_the_row(shift, passes):
    value = post.figures(DELAYS, as_block(numpy_curve(shift)), 0.0, numpy_curve())["peak_delay_abs_ps"]
    assert (value <= limit("correlation_peak")) == passes


def _two_peaks(first, second):
    curve = -np.ones_like(DELAYS)
    curve[DELAYS == -500] = first
    curve[DELAYS == -550] = curve[DELAYS == -450] = first - 1
    curve[DELAYS == 300] = second
    curve[DELAYS == 250] = curve[DELAYS == 350] = second - 2
    return curve


@pytest.mark.parametrize("first, second, expected", [(3.0, 2.0, -500.0), (2.0, 3.0, 300.0)])
def test_peak_is_the_greater_of_two_in_either_order(first, second, expected):
    assert post.peak_ps(DELAYS, _two_peaks(first, second)) == pytest.approx(expected)


def test_peak_off_centre_of_its_neighbours():
    # parabola through (-50, 0), (0, 4), (50, 2): vertex at 50 * (0 - 2) / (2 * (0 - 8 + 2)) = 8.33 ps
    curve = -np.ones_like(DELAYS)
    curve[DELAYS == -50], curve[DELAYS == 0], curve[DELAYS == 50] = 0.0, 4.0, 2.0
    assert post.peak_ps(DELAYS, curve) == pytest.approx(25 / 3)


# sign changes

def test_sign_change_by_linear_interpolation():
    assert post.sign_changes_ps(np.array([0.0, 50.0, 100.0]), np.array([1.0, -3.0, -1.0])) == [12.5]


def test_point_at_exactly_zero_counts_once():
    assert post.sign_changes_ps(np.array([0.0, 50.0, 100.0]), np.array([1.0, 0.0, -1.0])) == [50.0]
    assert post.sign_changes_ps(np.array([0.0, 50.0, 100.0]), np.array([1.0, 0.0, 1.0])) == []


def test_missing_sign_change_counts_the_whole_sweep():
    reference = numpy_curve()
    curve = reference.copy()
    outer = DELAYS < -1073
    curve[outer] = -np.abs(curve[outer])
    assert len(post.sign_changes_ps(DELAYS, curve)) == 3
    values = post.figures(DELAYS, as_block(curve), 0.0, reference)
    assert values["crossing_error_ps"] == 3000
    assert values["crossing_error_ps"] > limit("correlation_sign_changes")


def test_extra_sign_change_counts_the_whole_sweep():
    reference = numpy_curve()
    curve = reference.copy()
    curve[DELAYS == 1500] = -curve[DELAYS == 1500]
    assert len(post.sign_changes_ps(DELAYS, curve)) == 5
    assert post.figures(DELAYS, as_block(curve), 0.0, reference)["crossing_error_ps"] == 3000


@pytest.mark.parametrize("shift, passes", [(24.0, True), (26.5, False)])
def test_sign_changes_just_inside_and_just_past_the_row(shift, passes):
    value = post.figures(DELAYS, as_block(numpy_curve(shift)), 0.0, numpy_curve())["crossing_error_ps"]
    assert value == pytest.approx(shift, abs=1.0)
    assert (value <= limit("correlation_sign_changes")) == passes


def test_crossing_error_takes_the_worst_of_unequal_errors_in_either_order():
    assert post.crossing_error_ps([-400.0, 400.0], [-410.0, 403.0]) == pytest.approx(10.0)
    assert post.crossing_error_ps([-400.0, 400.0], [-403.0, 410.0]) == pytest.approx(10.0)


# shape

def _with_orthogonal_error(reference, share):
    """reference plus an error orthogonal to it, whose shape error is share of numpy's peak."""
    error = np.sin(DELAYS / 1500 * 7 * np.pi)
    error -= np.dot(error, reference) / np.dot(reference, reference) * reference
    rms = math.sqrt(np.mean(reference**2))
    # shape = rms(reference) * e / sqrt(1 + e^2) / peak for an error of e times the reference's norm
    target = share * np.abs(reference).max() / rms
    size = target / math.sqrt(1 - target**2)
    return reference + size * error * np.linalg.norm(reference) / np.linalg.norm(error)


@pytest.mark.parametrize("share, passes", [(0.098, True), (0.102, False)])
def test_shape_just_inside_and_just_past_the_row(share, passes):
    reference = numpy_curve()
    value = post.figures(DELAYS, as_block(_with_orthogonal_error(reference, share)), 0.0, reference)["shape_error_pct"]
    assert value == pytest.approx(100 * share, rel=1e-6)
    assert (value <= limit("correlation_shape")) == passes


def test_shape_ignores_scale_and_polarity():
    reference = numpy_curve()
    assert post.figures(DELAYS, 7.0 * reference, 0.0, reference)["shape_error_pct"] == pytest.approx(0, abs=1e-9)
    assert post.figures(DELAYS, -0.01 * reference, 0.0, reference)["shape_error_pct"] == pytest.approx(0, abs=1e-9)


# rest run

def test_constant_without_its_rest_run_fails_the_rows():
    # about 12 percent of the peak, as a residual offset integrates over the window
    reference = numpy_curve()
    curve = as_block(reference, rest_mv=0.43)
    without = post.figures(DELAYS, curve, 0.0, reference)
    assert without["crossing_error_ps"] > limit("correlation_sign_changes")
    assert without["shape_error_pct"] > limit("correlation_shape")
    subtracted = post.figures(DELAYS, curve, 0.43, reference)
    assert subtracted["peak_delay_abs_ps"] == pytest.approx(0, abs=0.01)
    assert subtracted["crossing_error_ps"] == pytest.approx(0, abs=0.01)
    assert subtracted["shape_error_pct"] == pytest.approx(0, abs=1e-6)
    assert subtracted["baseline_mv"] == 0.43


def test_flat_curve_fails():
    with pytest.raises(ValueError):
        post.figures(DELAYS, np.full(DELAYS.shape, 0.27), 0.27, numpy_curve())


# the bench's log

def test_reads_the_tt_log(cases):
    rest, timing, delays, int_mv = post.parse_log((cases / "correlation_tt.out").read_text())
    assert rest == 0.26795
    assert timing == (1e-9, 5e-10, 7.5e-9)
    assert list(delays) == list(DELAYS)
    assert int_mv[30] == -11.1565


@pytest.mark.parametrize("case", ["correlation_no_rest.out", "correlation_garbled_rest.out", "correlation_nan_rest.out",
                                  "correlation_two_rest.out", "correlation_missing_point.out", "correlation_no_timing.out"])
def test_missing_or_garbled_log_fails(cases, case):
    with pytest.raises(ValueError):
        post.parse_log((cases / case).read_text())


def test_point_printed_twice_fails(cases):
    text = (cases / "correlation_tt.out").read_text() + "sweep_point 0 -11.2\n"
    with pytest.raises(ValueError):
        post.parse_log(text)


def test_post_script_prints_the_figures_of_a_run(tmp_path, cases, capsys):
    (tmp_path / "run.log").write_text((cases / "correlation_tt.out").read_text())
    assert post.main([str(tmp_path), "--samples", str(pulse.INCLUDE)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("peak_delay_abs_ps", "crossing_error_ps", "shape_error_pct", "baseline_mv"):
        assert math.isfinite(float(printed[name]))
    assert float(printed["baseline_mv"]) == 0.26795


@pytest.mark.parametrize("case", ["correlation_no_rest.out", "correlation_garbled_rest.out"])
def test_post_script_fails_without_a_good_rest_run(tmp_path, cases, case):
    (tmp_path / "run.log").write_text((cases / case).read_text())
    assert post.main([str(tmp_path), "--samples", str(pulse.INCLUDE)]) == 1


def test_post_script_fails_without_its_run(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main([]) == 1
    assert post.main([str(tmp_path / "nokit")]) == 1
    # a run.log without the run.sp that holds its samples
    (tmp_path / "run.log").write_text(log_text(as_block(numpy_curve())))
    assert post.main([str(tmp_path)]) == 1


def test_post_script_reads_the_samples_from_the_run_deck(tmp_path):
    (tmp_path / "run.log").write_text(log_text(as_block(numpy_curve(8.0), rest_mv=0.27)))
    # run.sp as signoff writes it: comments out, continuation lines joined
    text = pulse.INCLUDE.read_text().replace("\n+", " ")
    (tmp_path / "run.sp").write_text("\n".join(line for line in text.splitlines() if not line.startswith("*")))
    delays, int_mv, rest, reference = post.read_run(tmp_path)
    assert post.figures(delays, int_mv, rest, reference)["peak_delay_ps"] == pytest.approx(8.0, abs=0.5)


# datasheet plot

def _runs(folder, cases, corners):
    run_deck = "\n".join(line for line in pulse.INCLUDE.read_text().replace("\n+", " ").splitlines()
                         if not line.startswith("*"))
    for corner in corners:
        (folder / corner).mkdir(parents=True)
        (folder / corner / "run.log").write_text((cases / "correlation_tt.out").read_text())
        (folder / corner / "run.sp").write_text(run_deck)
    return folder


def test_plot_names_its_generator_and_run(tmp_path, cases):
    import correlation_plot

    runs = _runs(tmp_path / "runs", cases, correlation_plot.CORNERS)
    out = tmp_path / "correlation.svg"
    assert correlation_plot.main(["--runs", str(runs), "--out", str(out)]) == 0
    text = out.read_text()
    assert "generated by benches/correlation_plot.py from" in text and str(runs) in text
    assert "ss_hot_rchigh: peak" in text


def test_plot_fails_without_a_corner(tmp_path, cases):
    import correlation_plot

    runs = _runs(tmp_path / "runs", cases, correlation_plot.CORNERS[:2])
    assert correlation_plot.main(["--runs", str(runs), "--out", str(tmp_path / "correlation.svg")]) == 1
    assert not (tmp_path / "correlation.svg").exists()
