"""The search over the sizing choices, and the checks that a sized design must pass."""

import math
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace

from mazetta.gmid.lookup import OutsideGrid
from .build import DAC_FINGER, DAC_UNIT_FINGERS, Choice, build, dac_parts
from .design import Condition, Figures, area_um2, evaluate, trim
from .resistor import Array, Unit, unit_length
from mazetta.roots import solve

GAIN_MARGIN = 1.1
STEP_MARGIN = 0.9
HIGHPASS_MHZ = 2.0
SUPPLY_MARGIN_MA = 0.2
BANDWIDTH_MARGIN = 1.1
SKEW_BUDGET_PS = 5.0
SKEW_CORNERS = ("tt", "ss_hot_rchigh", "ff_cold_rclow")
LOAD_OFFSET_BUDGET_MV = 3.0
LOAD_DROP = 0.5
LINEAR_MARGIN = 1.1
TRIM_SIGMAS = 3.0

SHARES = (0.0, 0.25, 0.5, 0.75, 1.0)
GM_ID_RF = (10.0, 12.0, 14.0, 16.0)
QUAD_WIDTHS = (16.0, 24.0, 32.0, 48.0)
QUAD_LENGTHS = (0.15, 0.18, 0.25)
DAC_LENGTHS = (2.0, 4.0, 8.0)
DAC_STEPS = tuple(round(1.0 + 0.05 * index, 2) for index in range(13))
LOAD_WIDTHS = (1.41, 2.85, 5.73)
LOAD_TARGETS = (700.0, 750.0, 800.0, 900.0)
LOAD_SERIES = (1, 2, 3)
# coupling losses tried from the smallest up; a larger one (a smaller capacitor) is kept only
# while the design misses no more than with the smallest
COUPLING_LOSSES = (0.0275, 0.035, 0.05)


def conditions(spec):
    """Every signoff corner, and each but tt again with the loads' temperature coefficient."""
    found = []
    for corner in spec.corners:
        found.append(Condition(corner))
        if corner.temp != 27:
            found.append(Condition(corner, "ngspice"))
    return found


@dataclass(frozen=True)
class Check:
    name: str
    figure: str
    bound: str
    limit: float
    corners: tuple = ()

    def applies(self, condition):
        """Checks limited to named corners apply there without the temperature coefficient only."""
        return not self.corners or condition in self.corners


def checks(spec):
    """What the sizing must reach at every condition, from the specification's limits."""
    gain = spec.limit("gain", "min") * GAIN_MARGIN
    supply = spec.limit("supply_current", "max") - SUPPLY_MARGIN_MA
    bandwidth = spec.limit("rf_bandwidth", "min") * BANDWIDTH_MARGIN
    return [
        Check("gain", "conversion_gain", "min", gain),
        Check("supply", "idd_ma", "max", supply),
        Check("bandwidth", "rf_bw_rc_ghz", "min", bandwidth),
        Check("tail headroom", "headroom_tail_v", "min", 0.0),
        Check("RF pair headroom", "headroom_rf_v", "min", 0.0),
        Check("quad headroom", "headroom_quad_v", "min", 0.0),
        Check("skew", "path_skew_abs_ps", "max", SKEW_BUDGET_PS, SKEW_CORNERS),
        Check("step in 3 sigma", "trim_step_max_3s_mv", "max", spec.limit("trim_step", "max") * STEP_MARGIN),
        Check("monotonic in 3 sigma", "trim_step_min_3s_mv", "min", spec.limit("trim_monotonic", "min")),
        Check("range in 3 sigma", "trim_range_min_3s_mv", "min", max(spec.limit("trim_range_up", "min"),
                                                                      spec.limit("trim_range_down", "min"))),
        Check("DAC unit sigma", "dac_unit_sigma_ratio", "max", 1.0),
        Check("offset budget", "offset_budget_ratio", "max", 0.25),
        Check("linear range", "p1db_mvpp", "min", spec.limit("linear_range", "min") * LINEAR_MARGIN),
        Check("high-pass corner", "rf_low_mhz", "max", HIGHPASS_MHZ),
    ]


def unit_sigma_ratio(values, largest, smallest, sigmas=TRIM_SIGMAS):
    """A DAC unit's sigma over the most it may have before the 31 to 32 step leaves its rows.

    That step's sigma is the square root of 63 times the unit's, with the reference's and
    the resistors' share added; the step must stay under `largest` and over `smallest`.
    """
    step = values["trim_step_mv"]
    common = values["dac_common_sigma_pct"] / 100
    transition = min((largest / step - 1) / sigmas, (1 - smallest / step) / sigmas)
    if transition <= common:
        return math.inf
    allowed = math.sqrt(transition**2 - common**2) / math.sqrt(63)
    return values["dac_unit_sigma_pct"] / 100 / allowed


@dataclass
class Assessment:
    design: object
    results: list
    misses: list
    worst: dict


def assess(design, tables, spec, detail=False, only=None):
    """Figures at every condition (or those in `only`), each check's worst, and what misses."""
    results = [evaluate(design, tables, condition, detail=detail) for condition in only or conditions(spec)]
    return summarise(design, results, checks(spec), spec)


def summarise(design, results, selected, spec):
    largest, smallest = spec.limit("trim_step", "max") * STEP_MARGIN, spec.limit("trim_monotonic", "min")
    for figures in results:
        if not figures.problems:
            figures.values["path_skew_abs_ps"] = abs(figures.values["path_skew_ps"])
            figures.values["dac_unit_sigma_ratio"] = unit_sigma_ratio(figures.values, largest, smallest)
    smallest_range = min((f.values["trim_range_min_3s_mv"] for f in results if not f.problems), default=math.nan)
    for figures in results:
        if not figures.problems:
            figures.values["offset_budget_ratio"] = figures.values["offset_switched_mv"] / smallest_range
    misses, worst = [], {}
    for figures in results:
        if figures.problems:
            misses.append((figures.condition, "no operating point", figures.problems[0], math.inf))
    for check in selected:
        scored = [(figures.values[check.figure], figures.condition) for figures in results
                  if not figures.problems and check.figure in figures.values and check.applies(figures.condition)]
        if not scored:
            continue
        value, where = min(scored) if check.bound == "min" else max(scored)
        worst[check.name] = (value, where, check)
        shortfall = (check.limit - value) if check.bound == "min" else (value - check.limit)
        if shortfall > 0:
            scale = abs(check.limit) or 1.0
            misses.append((where, check.name, f"{value:.4g} against {check.bound} {check.limit:.4g}", shortfall / scale))
    return Assessment(design, results, misses, worst)


def smallest_tail(choice, tables, spec, low=0.6, high=1.5, step=0.01):
    """The least tail current at tt, on a 10 uA grid, that keeps the gain check everywhere.

    The gain is watched at its usual worst conditions and its crossing found on the
    logarithms; every condition is then checked, and any that fails joins the watch.
    """
    gain_check = next(check for check in checks(spec) if check.name == "gain")
    every = conditions(spec)
    watch = [condition for condition in every if condition.name in ("ss_hot_rclow+tc", "ff_hot_rclow+tc")]

    def margins(tail, where):
        design = build(replace(choice, tail_ma=tail), tables, spec)
        found = []
        for condition in where:
            figures = evaluate(design, tables, condition, detail=False)
            found.append(None if figures.problems else math.log(figures.values["conversion_gain"] / gain_check.limit))
        return found

    def shortfall(tail, where):
        found = margins(tail, where)
        return None if None in found else min(found)

    def passing(log_tail):
        found = shortfall(math.exp(log_tail), watch)
        return -1.0 if found is None else found

    for _ in range(len(every)):
        top = shortfall(high, watch)
        if top is None or top < 0:
            return None
        bottom = shortfall(low, watch)
        if bottom is not None and bottom >= 0:
            tail = low
        else:
            root = math.exp(solve(passing, math.log(low), math.log(high), steps=30, tolerance=step / high / 2))
            tail = math.ceil(root / step - 1e-9) * step
            while passing(math.log(tail)) < 0:
                tail += step
        tail = round(tail, 4)
        failing = [condition for condition, margin in zip(every, margins(tail, every))
                   if margin is None or margin < 0]
        if not failing:
            return tail
        watch.append(failing[0])
    return None


def load_options(drop=LOAD_DROP, budget=LOAD_OFFSET_BUDGET_MV, target=1000.0):
    """Load arrays near 1 kOhm: their offset from mismatch, output capacitance and area."""
    options = []
    for width in LOAD_WIDTHS:
        for series in LOAD_SERIES:
            parallel = 4 * series
            length = round(unit_length(width, target * parallel / series), 2)
            if length < 0.5:
                continue
            array = Array(Unit(width, length), series, parallel)
            offset = drop * math.sqrt(2) * array.sigma() * 1e3
            options.append({"array": array, "offset_mv": offset, "cap_ff": array.output_capacitance() * 1e15,
                            "area_um2": array.area, "ohms": array.ohms(temp=27), "fits": offset <= budget})
    return options


def choose_load(options):
    fitting = [option for option in options if option["fits"]]
    if not fitting:
        raise ValueError("no load array meets the offset budget")
    return min(fitting, key=lambda option: (round(option["cap_ff"], 1), option["area_um2"]))["array"]


def _tail_job(args):
    choice, tables, spec = args
    tail = smallest_tail(choice, tables, spec)
    if tail is None:
        return choice, None, None
    chosen = replace(choice, tail_ma=tail)
    return chosen, tail, assess(build(chosen, tables, spec), tables, spec)


def _assess_job(args):
    choice, tables, spec = args
    try:
        return choice, assess(build(choice, tables, spec), tables, spec)
    except ValueError as error:
        return choice, error


def _pool(jobs):
    return ProcessPoolExecutor(max_workers=max(1, min(jobs or os.cpu_count() or 1, 8)))


def dac_assessment(design, reference, choice, tables, spec):
    """The trim checks of a design with another DAC unit and step, its outputs where `reference` found them."""
    unit, resistor = dac_parts(choice, tables, spec.corner("tt"), design.quad)
    variant = replace(design, dac_unit=unit, dac_resistor=resistor)
    wanted = {"step in 3 sigma", "monotonic in 3 sigma", "range in 3 sigma", "DAC unit sigma", "offset budget"}
    results = []
    for condition, old in zip(conditions(spec), reference.results):
        figures = Figures(old.condition, dict(old.values), list(old.problems))
        if not figures.problems:
            try:
                figures.values.update(trim(variant, tables, condition, old.values["switched_out_ohm"], old.values["out_v"]))
            except (OutsideGrid, ValueError) as error:
                figures.problems.append(str(error))
        results.append(figures)
    return summarise(variant, results, [check for check in checks(spec) if check.name in wanted], spec)


PRODUCT_GAIN, PRODUCT_BANDWIDTH = "ff_hot_rclow+tc", "ss_cold_rchigh+tc"


def gain_bandwidth(assessment):
    """Gain at ff_hot_rclow times the bandwidth at ss_cold_rchigh, both with the loads' coefficient
    and the bandwidth with the rc factor; (gain, bandwidth, product) or None where a figure is missing."""
    found = {f.condition: f.values for f in assessment.results if not f.problems}
    if PRODUCT_GAIN not in found or PRODUCT_BANDWIDTH not in found:
        return None
    gain = found[PRODUCT_GAIN]["conversion_gain"]
    bandwidth = found[PRODUCT_BANDWIDTH]["rf_bw_rc_ghz"]
    return gain, bandwidth, gain * bandwidth


def score(assessment):
    """Misses first, then the estimated area."""
    if assessment is None:
        return (math.inf, math.inf)
    return (sum(miss[3] for miss in assessment.misses), round(area_um2(assessment.design)))


def search(tables, spec, jobs=None):
    """Each load target in turn, keeping the one whose design misses least and then is smallest."""
    tried = []
    for target in LOAD_TARGETS:
        final, design, assessment, record = _search_at(tables, spec, jobs, target)
        tried.append((score(assessment), target, final, design, assessment, record))
    best = min(tried, key=lambda item: item[0])
    record = best[5]
    record["targets"] = [(target, assessment) for _, target, _, _, assessment, _ in tried]
    return best[2], best[3], best[4], record


def _search_at(tables, spec, jobs, target):
    """Staged: loads, then tail and bias share with the RF pair's gm/ID, then quads, then the DAC."""
    record = {}
    options = load_options(target=target)
    load = choose_load(options)
    record["loads"] = options
    base = Choice(load=load, tail_ma=1.0, share=0.5, gm_id_rf=12.0, quad_width=32.0, quad_length=0.18,
                  dac_step_mv=1.3, dac_length=8.0)
    with _pool(jobs) as pool:
        # tail current for each share and gm/ID
        grid = [replace(base, share=share, gm_id_rf=gm_id) for share in SHARES for gm_id in GM_ID_RF]
        bias = list(pool.map(_tail_job, [(choice, tables, spec) for choice in grid]))
        record["bias"] = bias
        best = min(bias, key=lambda item: score(item[2]))
        base = best[0]

        # quads at that bias
        quads = [replace(base, quad_width=width, quad_length=length) for width in QUAD_WIDTHS for length in QUAD_LENGTHS]
        record["quads"] = list(pool.map(_assess_job, [(choice, tables, spec) for choice in quads]))
        usable = [(choice, result) for choice, result in record["quads"] if not isinstance(result, Exception)]
        chosen = min(usable, key=lambda item: (score(item[1])[0], -item[1].worst["gain"][0]))[0]

        # tail again for the chosen quads
        base, tail, _ = _tail_job((chosen, tables, spec))
        if tail is None:
            base = chosen

    # DAC unit and step, on the bias and loads just chosen
    design = build(base, tables, spec)
    reference = assess(design, tables, spec)
    record["dac"] = [(choice, dac_assessment(design, reference, choice, tables, spec))
                     for choice in (replace(base, dac_length=length, dac_step_mv=step)
                                    for length in DAC_LENGTHS for step in DAC_STEPS)]
    def trim_score(item):
        choice, result = item
        missed = sum(miss[3] for miss in result.misses)
        margins = [abs(result.worst[name][0] / result.worst[name][2].limit - 1)
                   for name in ("step in 3 sigma", "monotonic in 3 sigma", "range in 3 sigma")]
        unit_area = choice.dac_length * DAC_FINGER * DAC_UNIT_FINGERS
        return (missed, unit_area, -round(min(margins), 2))

    final = min(record["dac"], key=trim_score)[0]

    # coupling capacitors: as small as the gain allows
    record["coupling"] = []
    settled = None
    for loss in COUPLING_LOSSES:
        trial = replace(final, coupling_loss=loss)
        result = assess(build(trial, tables, spec), tables, spec)
        record["coupling"].append((trial, result))
        missed = sum(miss[3] for miss in result.misses)
        if settled is None:
            settled = missed
        elif missed > settled + 1e-9:
            break
        final = trial
    design = build(final, tables, spec)
    return final, design, assess(design, tables, spec, detail=True), record
