import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import static_post  # noqa: E402


def sweep(step=1.1, offset=4.0, changes=None):
    """Outputs of a DAC whose output falls by `step` per code, with some steps changed."""
    outputs, value = [], offset + 32 * step
    for code in range(64):
        outputs.append(value)
        value -= (changes or {}).get(code, step)
    return outputs


def log_text(outputs, kind="trim_point"):
    return "\n".join(f"{kind} {code} {value:.6f}" for code, value in enumerate(outputs)) + "\n"


def run_folder(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return tmp_path


def test_even_sweep_by_hand():
    # 31 steps of 1.1 mV up from code 32 and 32 down to code 0
    values = static_post.figures(static_post.parse_log(log_text(sweep())))
    assert values["trim_range_up_mv"] == pytest.approx(31 * 1.1, abs=1e-5)
    assert values["trim_range_down_mv"] == pytest.approx(32 * 1.1, abs=1e-5)
    assert values["trim_step_max_mv"] == pytest.approx(1.1, abs=1e-5)
    assert values["trim_step_min_mv"] == pytest.approx(1.1, abs=1e-5)
    assert values["out_code32_mv"] == pytest.approx(4.0, abs=1e-5)
    # the sweep's ends and quarters, which a swapped sweep would exchange
    assert values["out_code0_mv"] == pytest.approx(4.0 + 32 * 1.1, abs=1e-5)
    assert values["out_code16_mv"] == pytest.approx(4.0 + 16 * 1.1, abs=1e-5)
    assert values["out_code48_mv"] == pytest.approx(4.0 - 16 * 1.1, abs=1e-5)
    assert values["out_code63_mv"] == pytest.approx(4.0 - 31 * 1.1, abs=1e-5)


def test_step_just_past_the_row():
    values = static_post.figures(sweep(changes={31: 2.01}))
    assert values["trim_step_max_mv"] == pytest.approx(2.01)
    assert values["trim_step_max_code"] == 31


def test_step_just_under_the_monotonic_row():
    values = static_post.figures(sweep(changes={15: 0.29}))
    assert values["trim_step_min_mv"] == pytest.approx(0.29)


def test_reversed_step_reads_negative():
    values = static_post.figures(sweep(changes={31: -0.5}))
    assert values["trim_step_min_mv"] == pytest.approx(-0.5)


@pytest.mark.parametrize("first, second", [(1.6, 1.9), (1.9, 1.6)])
def test_largest_and_smallest_in_both_orders(first, second):
    values = static_post.figures(sweep(changes={10: first, 40: second, 20: 0.6, 50: 0.4}))
    assert values["trim_step_max_mv"] == pytest.approx(1.9)
    assert values["trim_step_max_code"] == (10 if first > second else 40)
    assert values["trim_step_min_mv"] == pytest.approx(0.4)
    assert values["trim_step_min_code"] == 50


@pytest.mark.parametrize("first, second", [(0.4, 0.6), (0.6, 0.4)])
def test_smallest_in_both_orders(first, second):
    values = static_post.figures(sweep(changes={5: first, 60: second}))
    assert values["trim_step_min_code"] == (5 if first < second else 60)


def test_missing_code_fails():
    lines = log_text(sweep()).splitlines()
    del lines[17]
    with pytest.raises(static_post.SweepError, match="missing"):
        static_post.parse_log("\n".join(lines))


def test_repeated_code_fails():
    text = log_text(sweep()) + "trim_point 3 1.0\n"
    with pytest.raises(static_post.SweepError, match="twice"):
        static_post.parse_log(text)


@pytest.mark.parametrize("line", ["trim_point 3 nan", "trim_point 3", "trim_point three 1.0", "trim_point 2.5 1.0"])
def test_garbled_line_fails(line):
    lines = log_text(sweep()).splitlines()
    lines[3] = line
    with pytest.raises(static_post.SweepError):
        static_post.parse_log("\n".join(lines))


def test_empty_log_fails():
    with pytest.raises(static_post.SweepError):
        static_post.parse_log("idd_ma = 1.0\n")


def test_missing_run_folder_fails(tmp_path):
    assert static_post.main([str(tmp_path)]) == 1


# both sweeps from one run folder

def test_switched_and_rest_sweeps_print_apart(tmp_path, capsys):
    # the switched step is larger than the step at rest, where the quads' drains load the outputs
    folder = run_folder(tmp_path, log_text(sweep(step=1.78)) + log_text(sweep(step=1.38), "rest_point"))
    assert static_post.main([str(folder)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["trim_step_max_mv"]) == pytest.approx(1.78)
    assert float(printed["rest_trim_step_max_mv"]) == pytest.approx(1.38)
    assert float(printed["trim_range_down_mv"]) == pytest.approx(32 * 1.78, abs=1e-4)
    assert float(printed["rest_trim_range_up_mv"]) == pytest.approx(31 * 1.38, abs=1e-4)


@pytest.mark.parametrize("kind", ["trim_point", "rest_point"])
def test_either_sweep_missing_fails(tmp_path, capsys, kind):
    text = log_text(sweep(), kind)
    assert static_post.main([str(run_folder(tmp_path, text))]) == 1
    assert "missing" in capsys.readouterr().err


def test_a_garbled_rest_sweep_fails(tmp_path, capsys):
    rest = log_text(sweep(), "rest_point").replace("rest_point 7 ", "rest_point 7 x")
    assert static_post.main([str(run_folder(tmp_path, log_text(sweep()) + rest))]) == 1
    assert "garbled" in capsys.readouterr().err


def test_a_mismatch_sample_needs_no_rest_sweep(tmp_path, capsys):
    folder = run_folder(tmp_path, "mismatch_sample 1\n" + log_text(sweep(step=1.78)))
    assert static_post.main([str(folder)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["trim_step_max_mv"]) == pytest.approx(1.78)
    assert not any(name.startswith("rest_") for name in printed)


def test_a_mismatch_sample_with_a_rest_sweep_fails(tmp_path, capsys):
    text = "mismatch_sample 1\n" + log_text(sweep()) + log_text(sweep(), "rest_point")
    assert static_post.main([str(run_folder(tmp_path, text))]) == 1
    assert "mismatch sample" in capsys.readouterr().err
