import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from mazetta import runs

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "correlator" / "correlator.spice"
SMALL_SIGNAL = ROOT / "benches" / "small_signal.sp"
LARGE_SIGNAL = ROOT / "benches" / "large_signal.sp"
LIMITS = ROOT / "signoff" / "correlator.limits.toml"
SPEC_RUN = ROOT / "build" / "signoff" / "correlator" / "spec"

# the gain only falls short of gm*Rload (by 14 percent at tt in the sizing record), so twice that below and none above
GAIN_RATIO = (0.80, 1.0)

NOISE_TOLERANCE_DB = 1.5
SOURCE_OHMS = 100.0
GAMMA = 1.0

SKEW_CORNERS = ("tt", "ss_hot_rchigh", "ff_cold_rclow")
SKEW_LIMIT_PS = 5.0

# a square-wave LO passes the switched gain times 2/pi
MIXING_TOLERANCE = 0.10

# The hand figure leaves out losses that only lower the gain (14 percent at tt in the sizing
# record), so the bench may lie up to 20 percent below it and nowhere above.
HAND_RATIO = (0.80, 1.0)

# R4: margin over the 2.0 V/V row at the worst extracted corner
GAIN_FLOOR = 2.2


# reading a bench log

def read_log(path):
    """Every figure a bench printed as name = number; each name may appear once."""
    found = runs.read_figures(path, "bench log")
    twice = sorted(name for name, values in found.items() if len(values) > 1)
    if twice:
        raise runs.RunError(f"{path}: {', '.join(twice)} printed more than once")
    return {name: values[0] for name, values in found.items()}


def figure(values, name, where):
    if name not in values:
        raise ValueError(f"{where} printed no {name}")
    return values[name]


def spec_log(corner, bench="small_signal"):
    try:
        return read_log(SPEC_RUN / bench / corner / "run.log")
    except runs.RunError as error:
        pytest.fail(str(error))


# the comparisons

def gain_ratio(static_gain, gm, rload):
    """static_gain over gm*Rload, which must lie in GAIN_RATIO."""
    ratio = static_gain / (gm * rload)
    low, high = GAIN_RATIO
    if not low <= ratio <= high:
        raise AssertionError(f"static_gain {static_gain:.4g} V/V is {ratio:.3f} of gm*Rload "
                             f"({gm * 1e3:.4g} mS x {rload:.1f} ohm), outside {low} to {high}")
    return ratio


def formula_nf_db(gm, rload, source=SOURCE_OHMS, gamma=GAMMA):
    """F = 1 + (2 gamma/gm + 2/(gm^2 Rload))/Rs of the switched pair, in dB."""
    return 10 * math.log10(1 + (2 * gamma / gm + 2 / (gm**2 * rload)) / source)


def noise_difference_db(nf_db, gm, rload):
    """Simulated static NF less the formula's, within NOISE_TOLERANCE_DB."""
    difference = nf_db - formula_nf_db(gm, rload)
    if abs(difference) > NOISE_TOLERANCE_DB:
        raise AssertionError(f"static NF {nf_db:.2f} dB is {difference:+.2f} dB off the formula's "
                             f"{formula_nf_db(gm, rload):.2f} dB (gm {gm * 1e3:.4g} mS, Rload {rload:.1f} ohm)")
    return difference


def mixing_ratio(conversion_gain, static_gain, tolerance=MIXING_TOLERANCE):
    """conversion_gain over static_gain times 2/pi, which must be within tolerance of 1."""
    ratio = conversion_gain / (static_gain * 2 / math.pi)
    if abs(ratio - 1) > tolerance:
        raise AssertionError(f"conversion_gain {conversion_gain:.4g} V/V is {ratio:.4f} of static_gain "
                             f"{static_gain:.4g} V/V times 2/pi, past {tolerance:.0%}")
    return ratio


def hand_conversion_gain(gm, rload):
    return 2 / math.pi * gm * rload


def hand_ratio(conversion_gain, gm, rload):
    """conversion_gain over (2/pi) gm Rload, which must lie in HAND_RATIO."""
    ratio = conversion_gain / hand_conversion_gain(gm, rload)
    low, high = HAND_RATIO
    if not low <= ratio <= high:
        raise AssertionError(f"conversion_gain {conversion_gain:.4g} V/V is {ratio:.3f} of (2/pi) gm Rload "
                             f"({gm * 1e3:.4g} mS x {rload:.1f} ohm), outside {low} to {high}")
    return ratio


def worst_gain(gains, floor=GAIN_FLOOR):
    """(corner, gain) of the least conversion gain, which must reach floor."""
    if not gains:
        raise ValueError("no conversion gain to judge")
    corner = min(gains, key=gains.get)
    if gains[corner] < floor:
        raise AssertionError(f"conversion_gain {gains[corner]:.4g} V/V at {corner} is below {floor} V/V; "
                             + ", ".join(f"{name} {value:.4g}" for name, value in gains.items()))
    return corner, gains[corner]


def worst_skew(skews, limit=SKEW_LIMIT_PS):
    """(corner, skew) of the largest |path skew|, which must be within limit."""
    if not skews:
        raise ValueError("no path skew to judge")
    corner = max(skews, key=lambda name: abs(skews[name]))
    if abs(skews[corner]) > limit:
        raise AssertionError(f"path skew {skews[corner]:+.2f} ps at {corner} is past {limit} ps; "
                             + ", ".join(f"{name} {value:+.2f}" for name, value in skews.items()))
    return corner, skews[corner]


# second simulations

def netlist():
    if not NETLIST.is_file():
        pytest.fail(f"no netlist at {NETLIST}; run python -m mazetta.blocks.correlator --no-layout")
    return NETLIST


def circuit(deck):
    """The elements of a deck: no title line, nothing from .control on."""
    lines = deck.splitlines()[1:]
    for number, line in enumerate(lines):
        if line.strip().lower() == ".control":
            return "\n".join(lines[:number])
    raise ValueError("the deck has no .control section")


def finger_paths(text, top="correlator", instance="XRF", prefix="XA", dut="xdut"):
    """ngspice paths of the fingers of one half of a pair, followed down from `instance` of `top`."""
    cells, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = cells.setdefault(words[1], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "xX":
            current.append(words)
    path = [dut]
    lines = [words for words in cells.get(top, []) if words[0] == instance]
    while len(lines) == 1:
        path.append(lines[0][0])
        inner = cells.get(lines[0][-1], [])
        fingers = [words[0] for words in inner if words[0].startswith(prefix)]
        if fingers:
            return [".".join(path + [finger]).lower() for finger in fingers]
        lines = [words for words in inner if words[-1] in cells]
    raise ValueError(f"no {prefix} fingers under {instance} of {top}")


def rf_gm(ngspice, deck=SMALL_SIGNAL):
    """gm of one RF device (one half of the pair) at a bench's operating point, the LO switched."""
    path = netlist()
    probes = " + ".join(f"@m.{finger}.msky130_fd_pr__nfet_01v8[gm]" for finger in finger_paths(path.read_text()))
    body = (f".param vdd=1.8\n.include {path}\n{circuit(deck.read_text())}\n"
            f".control\nop\nlet gm_rf = {probes}\nprint gm_rf\n.endc")
    return ngspice(body)["gm_rf"]


def tt_rload(values, bench="small_signal"):
    where = f"{bench} at tt"
    return (figure(values, "rload_p_ohm", where) + figure(values, "rload_n_ohm", where)) / 2


def spec_corners(path=LIMITS):
    return [corner["name"] for corner in tomllib.loads(Path(path).read_text())["corner"]]


# R1: gain with the LO switched, and its collapse at a zero split

@pytest.mark.xfail(reason="listed miss: on our rc netlist of the compact layout static_gain reads 6.018 V/V at tt, "
                          "0.751 of gm*Rload (9.845 mS x 814.0 ohm), under the 0.80 window set from the second "
                          "record's losses (signoff run --only spec, branch c24)", strict=True, raises=AssertionError)
def test_static_gain_near_gm_times_rload(ngspice):
    values = spec_log("tt")
    ratio = gain_ratio(figure(values, "static_gain", "small_signal at tt"), rf_gm(ngspice), tt_rload(values))
    print(f"static_gain / (gm Rload) = {ratio:.3f}")


def test_zero_lo_split_fails_the_bandwidth_row(ngspice):
    deck = SMALL_SIGNAL.read_text()
    zero = re.sub(r"lo_split=\S+", "lo_split=0", deck, count=1)
    assert zero != deck, "the bench has no lo_split parameter"
    values = ngspice(f".param vdd=1.8\n.include {netlist()}\n" + zero.split("\n", 1)[1].rsplit(".end", 1)[0])

    # a matched cell has no RF-to-OUT path with both quads of a pair at the same gate voltage
    assert values["static_gain"] < 1e-3
    assert values.get("rf_bw_ghz", 0.0) < 1.0


@pytest.mark.parametrize("ratio", [GAIN_RATIO[0], 0.9, GAIN_RATIO[1]])
def test_gain_check_passes_inside(ratio):
    gain_ratio(ratio * 5e-3 * 1000, 5e-3, 1000)


@pytest.mark.parametrize("ratio", [GAIN_RATIO[0] - 0.001, GAIN_RATIO[1] + 0.001])
def test_gain_check_fails_just_outside(ratio):
    with pytest.raises(AssertionError):
        gain_ratio(ratio * 5e-3 * 1000, 5e-3, 1000)


# R1: the conversion gain against the switched gain, and against a hand calculation

def test_conversion_gain_near_static_gain():
    conversion = figure(spec_log("tt", "large_signal"), "conversion_gain", "large_signal at tt")
    static = figure(spec_log("tt"), "static_gain", "small_signal at tt")
    ratio = mixing_ratio(conversion, static)
    print(f"conversion_gain / (static_gain 2/pi) = {ratio:.4f}")


@pytest.mark.xfail(reason="listed miss: on our rc netlist of the compact layout conversion_gain reads 3.845 V/V at "
                          "tt, 0.754 of (2/pi) gm Rload (9.845 mS x 814.0 ohm), under the 0.80 window (signoff run "
                          "--only spec, branch c24)", strict=True, raises=AssertionError)
def test_conversion_gain_by_hand(ngspice):
    values = spec_log("tt", "large_signal")
    ratio = hand_ratio(figure(values, "conversion_gain", "large_signal at tt"), rf_gm(ngspice, LARGE_SIGNAL),
                       tt_rload(values, "large_signal"))
    print(f"conversion_gain / ((2/pi) gm Rload) = {ratio:.3f}")


def test_hand_gain_by_hand():
    # 5 mS into 1 kOhm: 5 V/V switched, 3.183 V/V with a square-wave LO
    assert hand_conversion_gain(5e-3, 1000) == pytest.approx(3.1831, abs=1e-4)


@pytest.mark.parametrize("case, ratio", [("correlator_large_signal_good.out", 1.0014),
                                         ("correlator_large_signal_just_high.out", 1.0999),
                                         ("correlator_large_signal_just_low.out", 0.9001)])
def test_mixing_check_passes_inside(cases, case, ratio):
    static = figure(read_log(cases / "correlator_small_signal_good.out"), "static_gain", "the case")
    conversion = figure(read_log(cases / case), "conversion_gain", case)
    assert mixing_ratio(conversion, static) == pytest.approx(ratio, abs=1e-4)


@pytest.mark.parametrize("case", ["correlator_large_signal_past_high.out", "correlator_large_signal_past_low.out"])
def test_mixing_check_fails_just_outside(cases, case):
    static = figure(read_log(cases / "correlator_small_signal_good.out"), "static_gain", "the case")
    with pytest.raises(AssertionError):
        mixing_ratio(figure(read_log(cases / case), "conversion_gain", case), static)


@pytest.mark.parametrize("ratio", [HAND_RATIO[0], 0.9, HAND_RATIO[1]])
def test_hand_check_passes_inside(ratio):
    hand_ratio(ratio * hand_conversion_gain(5e-3, 1000), 5e-3, 1000)


@pytest.mark.parametrize("ratio", [HAND_RATIO[0] - 0.001, HAND_RATIO[1] + 0.001])
def test_hand_check_fails_just_outside(ratio):
    with pytest.raises(AssertionError):
        hand_ratio(ratio * hand_conversion_gain(5e-3, 1000), 5e-3, 1000)


# R4: the extracted gain at its worst corner

def test_worst_corner_gain_has_margin():
    gains = {corner: figure(spec_log(corner, "large_signal"), "conversion_gain", f"large_signal at {corner}")
             for corner in spec_corners()}
    corner, gain = worst_gain(gains)
    print(f"worst conversion_gain {gain:.4g} V/V at {corner}")


@pytest.mark.parametrize("gains, worst", [
    ({"tt": 3.0, "ss_hot_rclow": 2.21, "ff_hot_rclow": 2.6}, "ss_hot_rclow"),
    ({"tt": 2.2, "ss_hot_rclow": 2.201}, "tt"),
    ({"tt": 2.201, "ss_hot_rclow": 2.2}, "ss_hot_rclow"),
])
def test_gain_check_names_the_worst_corner(gains, worst):
    assert worst_gain(gains)[0] == worst


@pytest.mark.parametrize("gains", [
    {"tt": 2.199, "ss_hot_rclow": 3.0},
    {"tt": 3.0, "ss_hot_rclow": 2.199},
])
def test_gain_check_fails_just_below_the_floor(gains):
    with pytest.raises(AssertionError):
        worst_gain(gains)


def test_gain_check_refuses_no_values():
    with pytest.raises(ValueError):
        worst_gain({})


def test_reads_the_corners():
    assert len(spec_corners()) == 9 and "ss_hot_rclow" in spec_corners()


# R7: noise figure against the formula

@pytest.mark.xfail(reason="listed miss R7: the static NF at tt reads 8.35 dB, +3.19 dB off the formula's 5.17 dB "
                          "(gm 9.845 mS, Rload 814.0 ohm; signoff run --only spec, branch c24), against 1.5 dB; the "
                          "RF device at L = 0.15 um behaves as gamma near 1.5, and its flicker noise still adds at "
                          "0.7 GHz", strict=True, raises=AssertionError)
def test_noise_figure_near_the_formula(ngspice):
    values = spec_log("tt")
    difference = noise_difference_db(figure(values, "nf_static_db", "small_signal at tt"), rf_gm(ngspice),
                                     tt_rload(values))
    print(f"static NF less the formula: {difference:+.2f} dB")


@pytest.mark.xfail(reason="listed miss R7: with gm halved the static NF of 8.35 dB at tt is only 0.51 dB off the "
                          "formula (same run), so the comparison that must fail passes", strict=True,
                   raises=AssertionError)
def test_noise_figure_with_gm_halved_fails(ngspice):
    values = spec_log("tt")
    nf_db, gm = figure(values, "nf_static_db", "small_signal at tt"), rf_gm(ngspice) / 2
    difference = nf_db - formula_nf_db(gm, tt_rload(values))
    assert abs(difference) > NOISE_TOLERANCE_DB, (f"with gm halved the static NF {nf_db:.2f} dB is only "
                                                  f"{difference:+.2f} dB off the formula, inside the tolerance")


def test_formula_by_hand():
    # gm 5 mS, Rload 1 kOhm: 1 + (400 + 80) / 100 = 5.8
    assert formula_nf_db(5e-3, 1000) == pytest.approx(10 * math.log10(5.8))


@pytest.mark.parametrize("offset", [-1.49, 1.49])
def test_noise_check_passes_just_inside(offset):
    noise_difference_db(formula_nf_db(5e-3, 1000) + offset, 5e-3, 1000)


@pytest.mark.parametrize("offset", [-1.51, 1.51])
def test_noise_check_fails_just_outside(offset):
    with pytest.raises(AssertionError):
        noise_difference_db(formula_nf_db(5e-3, 1000) + offset, 5e-3, 1000)


# R2: path skew at the correlation corners

@pytest.mark.xfail(reason="listed miss: on our rc netlist of the compact layout the path skew reads +5.97 ps at tt, "
                          "+2.74 ps at ss_hot_rchigh and +8.93 ps at ff_cold_rclow against 5 ps (signoff run "
                          "signoff/correlator.toml --only spec, branch c24)", strict=True, raises=AssertionError)
def test_path_skew_within_budget():
    skews = {corner: figure(spec_log(corner), "path_skew_ps", f"small_signal at {corner}") for corner in SKEW_CORNERS}
    corner, skew = worst_skew(skews)
    print(f"worst path skew {skew:+.2f} ps at {corner}")


@pytest.mark.parametrize("skews, worst", [
    ({"tt": 4.99, "ss_hot_rchigh": -4.99, "ff_cold_rclow": 0.0}, "tt"),
    ({"tt": -2.0, "ss_hot_rchigh": 4.5, "ff_cold_rclow": -4.9}, "ff_cold_rclow"),
    ({"tt": 4.9, "ss_hot_rchigh": -4.5}, "tt"),
    ({"tt": -4.5, "ss_hot_rchigh": 4.9}, "ss_hot_rchigh"),
])
def test_skew_check_names_the_worst_corner(skews, worst):
    assert worst_skew(skews)[0] == worst


@pytest.mark.parametrize("skews", [
    {"tt": 5.01, "ss_hot_rchigh": 1.0},
    {"tt": 1.0, "ss_hot_rchigh": 5.01},
    {"tt": -5.01, "ss_hot_rchigh": 1.0},
    {"tt": 1.0, "ss_hot_rchigh": -5.01},
])
def test_skew_check_fails_just_past_the_limit(skews):
    with pytest.raises(AssertionError):
        worst_skew(skews)


def test_skew_check_refuses_no_values():
    with pytest.raises(ValueError):
        worst_skew({})


# logs

def test_reads_a_log(cases):
    values = read_log(cases / "correlator_small_signal_good.out")
    assert values["static_gain"] == 4.724292
    assert values["path_skew_ps"] == 6.4923
    assert tt_rload(values) == pytest.approx(1000.887876)


@pytest.mark.parametrize("case", ["correlator_small_signal_garbled.out", "correlator_small_signal_twice.out",
                                  "correlator_small_signal_nan.out"])
def test_refuses_a_garbled_log(cases, case):
    with pytest.raises(runs.RunError):
        read_log(cases / case)


def test_refuses_a_missing_log(tmp_path):
    with pytest.raises(runs.RunError, match="cannot read"):
        read_log(tmp_path / "run.log")


def test_refuses_a_log_without_the_figure(cases):
    values = read_log(cases / "correlator_small_signal_no_skew.out")
    with pytest.raises(ValueError):
        figure(values, "path_skew_ps", "the case")


def test_reads_a_large_signal_log(cases):
    values = read_log(cases / "correlator_large_signal_good.out")
    assert values["conversion_gain"] == 3.0118958824
    assert values["p1db_mvpp"] == 242.63804547
    assert tt_rload(values, "large_signal") == pytest.approx(799.5124615)


@pytest.mark.parametrize("case", ["correlator_large_signal_garbled.out", "correlator_large_signal_twice.out"])
def test_refuses_a_garbled_large_signal_log(cases, case):
    with pytest.raises(runs.RunError):
        read_log(cases / case)


def test_refuses_a_large_signal_log_that_stopped_without_the_gain(cases):
    # the run stopped on ngspice's error before the gain: the error fails the log before the missing figure
    with pytest.raises(runs.RunError, match="Timestep too small"):
        read_log(cases / "correlator_large_signal_no_gain.out")
    values = read_log(cases / "correlator_large_signal_good.out")
    values.pop("conversion_gain")
    with pytest.raises(ValueError):
        figure(values, "conversion_gain", "the case")


def test_finds_the_rf_fingers(cases):
    text = (cases / "correlator_rf_pair.spice").read_text()
    assert finger_paths(text) == ["xdut.xrf.x0.xa0", "xdut.xrf.x0.xa1"]


def test_refuses_a_netlist_without_the_rf_pair(cases):
    text = (cases / "correlator_rf_pair.spice").read_text().replace("XRF ", "XRX ")
    with pytest.raises(ValueError):
        finger_paths(text)


# U1: the coupling capacitors' division and the high-pass corner, by hand and on the signed-off tt run

RECORD = ROOT / "mazetta" / "sizing" / "record.toml"
# the hand corner leaves out the wiring on the RF gate nets, which only lowers the corner
CORNER_RATIO = (0.85, 1.0)
DIVISION_TOLERANCE = 0.02


def record_tt():
    try:
        return tomllib.loads(RECORD.read_text())["estimate"]["tt"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        pytest.fail(f"no tt estimate in {RECORD}: {error}")


def hand_corner_mhz(ohms, coupling_f, input_f):
    return 1 / (2 * math.pi * ohms * (coupling_f + input_f)) / 1e6


def corner_ratio(bench_mhz, hand_mhz, bounds=CORNER_RATIO):
    ratio = bench_mhz / hand_mhz
    if not bounds[0] <= ratio <= bounds[1]:
        raise AssertionError(f"the bench's high-pass corner {bench_mhz:.4g} MHz is {ratio:.3f} of the hand "
                             f"figure {hand_mhz:.4g} MHz, outside {bounds[0]} to {bounds[1]}")
    return ratio


def test_corner_by_hand():
    # 3.19 MOhm over 50 pF: 1 / (2 pi 3.19e6 50e-12) = 0.998 kHz
    assert hand_corner_mhz(3.19e6, 49.9e-12, 0.1e-12) == pytest.approx(0.000998, rel=1e-3)


@pytest.mark.parametrize("bench", [0.84, 1.01])
def test_corner_check_fails_just_outside(bench):
    with pytest.raises(AssertionError):
        corner_ratio(bench, 1.0)


def test_high_pass_corner_against_the_bench():
    values = record_tt()
    bench = figure(spec_log("tt"), "rf_low_mhz", "small_signal at tt")
    print(f"high-pass corner: bench {bench:.4g} MHz, hand {values['rf_low_mhz']:.4g} MHz")
    corner_ratio(bench, values["rf_low_mhz"])


def division_deck(run_sp):
    """The signed-off small_signal deck with its analyses replaced by one AC point at 100 MHz."""
    head = run_sp.split("\n.control", 1)
    assert len(head) == 2, "the small_signal deck has no control section"
    return head[0] + ("\n.control\nop\nac lin 1 100e6 100e6\n"
                      "let division = mag(v(xdut.grp) - v(xdut.grn)) / mag(v(rfp) - v(rfn))\n"
                      "print division\n.endc\n.end\n")


@pytest.mark.xfail(reason="listed miss U1: at tt on our rc netlist of the compact layout the RF gate nets take 0.9491 "
                          "of the pins' signal at 100 MHz against the sizing's 0.9725, an input of about 280 fF "
                          "against its 146 fF, since the sizing counts no wiring on the RF gate nets (signoff run "
                          "--only spec, branch c24)", strict=True, raises=AssertionError)
def test_coupling_division_against_a_second_simulation(tmp_path):
    run = SPEC_RUN / "small_signal" / "tt"
    if not (run / "run.sp").is_file():
        pytest.fail(f"no small_signal run at {run}; run make signoff")
    (tmp_path / "run.sp").write_text(division_deck((run / "run.sp").read_text()))
    shutil.copy(run / "cells.spice", tmp_path / "cells.spice")
    found = runs.parse_figures(runs.ngspice(tmp_path, "run.sp").log, tmp_path / "run.log")
    division, hand = runs.single(found, "division"), record_tt()["loss_coupling"]
    print(f"coupling division at 100 MHz: ngspice {division:.4f}, sizing {hand:.4f}")
    assert abs(division - hand) <= DIVISION_TOLERANCE


def test_division_deck_keeps_the_circuit():
    deck = division_deck("* t\nvsup vdd 0 1.8\n.control\nop\nac dec 10 1 1e9\n.endc\n.end\n")
    assert deck.startswith("* t\nvsup vdd 0 1.8\n.control\nop\nac lin 1 100e6 100e6\n")
    with pytest.raises(AssertionError):
        division_deck("* t\nvsup vdd 0 1.8\n.end\n")


# the datasheet's DUMP time against the dump switch's resistance

def test_dump_time_against_the_switch_resistance(tmp_path):
    """The residual falls as exp(-t / tau), tau the switch's resistance times the two integrator
    capacitors in series, so 1 percent takes tau ln(100). The datasheet's time holds with the loads'
    temperature coefficient, so the switch is read on the sign-off netlist with the loads scaled as
    the temperature study scales them. The wiring and the capacitors' plates add capacitance that
    the hand figure leaves out, so the datasheet's time is never below the hand figure (Correlator
    block, section Integrator reset)."""
    from mazetta.gmid import models
    from mazetta.studies import temperature
    from mazetta.views import datasheet

    netlist = SPEC_RUN / "static" / datasheet.DUMP_WORST_CORNER / "cells.spice"
    if not netlist.is_file():
        pytest.fail(f"no static run's netlist at {netlist}; run make signoff-correlator")
    corners, _ = runs.read_limits(LIMITS)
    corner = next(corner for corner in corners if corner["name"] == datasheet.DUMP_WORST_CORNER)
    units = temperature.unit_widths(models.pdk_root())
    # the study's own reading: it fails on a netlist with a load unit that it does not scale
    body = temperature.read_inputs(netlist, {"switch": ROOT / "tests" / "cases" / "dump_switch.sp"}, units)["switch"]
    found = temperature.simulate(tmp_path, temperature.bench_deck(corner, units, netlist, body))
    ohms = runs.single(found, "dump_ohm")
    record = tomllib.loads((ROOT / "mazetta" / "sizing" / "record.toml").read_text())
    farads = record["capacitor"]["integrator_cap"]["farads"]
    hand_ns = ohms * farads / 2 * math.log(100) * 1e9
    assert 1.0 <= datasheet.DUMP_HOLD_NS / hand_ns <= 1.6, f"{datasheet.DUMP_HOLD_NS} ns against {hand_ns:.2f} ns by hand"

