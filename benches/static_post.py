"""Trim figures of the static bench from its 64-code sweep.

Reads the trim_point lines (code, mean of V(OUTP) - V(OUTN) at the two switched LO states, in mV)
and the rest_point lines (code, the same with the LO at rest) from run.log in the run folder
($SIGNOFF_DIR, or the folder given), and prints the trim rows' figures from the first and the
same figures prefixed rest_ from the second, as name = number. A mismatch sample's run has no
rest sweep and says so.
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import post_entry  # noqa: E402

CODES = 64
MID_CODE = 32
# a higher code steers more current out of OUTP, so the output falls as the code rises
DIRECTION = -1
# the model's tracking check reads these codes
PRINTED_CODES = (0, 16, 32, 48, 63)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SweepError(ValueError):
    pass


def parse_log(text, kind="trim_point"):
    """Output in mV by code, from every line of a run.log that starts with kind."""
    points = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != kind:
            continue
        if len(words) != 3 or not all(re.fullmatch(NUMBER, word) for word in words[1:]):
            raise SweepError(f"garbled line: {line.strip()!r}")
        code, value = float(words[1]), float(words[2])
        if not math.isfinite(value) or code != int(code):
            raise SweepError(f"not a code and a finite output: {line.strip()!r}")
        code = int(code)
        if code in points:
            raise SweepError(f"code {code} is printed twice")
        points[code] = value
    missing = sorted(set(range(CODES)) - set(points))
    if missing:
        raise SweepError(f"{len(missing)} codes missing from the {kind} sweep, the first {missing[0]}")
    extra = sorted(set(points) - set(range(CODES)))
    if extra:
        raise SweepError(f"codes outside 0 to {CODES - 1}: {extra}")
    return [points[code] for code in range(CODES)]


def figures(outputs):
    """The trim rows' figures, each change taken in the trim direction."""
    if len(outputs) != CODES:
        raise SweepError(f"a sweep needs {CODES} codes, got {len(outputs)}")
    steps = [DIRECTION * (outputs[code + 1] - outputs[code]) for code in range(CODES - 1)]
    largest = max(range(len(steps)), key=lambda index: steps[index])
    smallest = min(range(len(steps)), key=lambda index: steps[index])
    values = {
        "trim_range_up_mv": DIRECTION * (outputs[CODES - 1] - outputs[MID_CODE]),
        "trim_range_down_mv": DIRECTION * (outputs[MID_CODE] - outputs[0]),
        "trim_step_max_mv": steps[largest],
        "trim_step_min_mv": steps[smallest],
        "trim_step_max_code": largest,
        "trim_step_min_code": smallest,
    }
    for code in PRINTED_CODES:
        values[f"out_code{code}_mv"] = outputs[code]
    return values


def both_sweeps(folder):
    """The switched sweep's figures, then the rest sweep's under rest_ names; a mismatch sample has no rest sweep."""
    text = (folder / "run.log").read_text(errors="replace")
    values = figures(parse_log(text))
    sampled = re.search(r"^mismatch_sample 1\s*$", text, re.M)
    if sampled:
        if re.search(r"^rest_point ", text, re.M):
            raise SweepError("a mismatch sample printed a sweep at rest")
        return values
    values.update({f"rest_{name}": value for name, value in figures(parse_log(text, "rest_point")).items()})
    return values


def main(argv=None):
    args = post_entry.parser(__doc__.split("\n")[0]).parse_args(argv)
    return post_entry.run("static_post", args.folder, both_sweeps)


if __name__ == "__main__":
    sys.exit(main())
