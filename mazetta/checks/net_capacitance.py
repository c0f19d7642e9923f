"""Net capacitance check: every net of an extracted netlist carries its capacitance in a reference extraction.

python -m mazetta.checks.net_capacitance NETLIST --reference REFERENCE

A net's capacitance is the sum of the capacitors with an end on it, coupling ones included, and
the nodes NAME__1, NAME__2 of a meshed net count as NAME. Names are compared without case, as
SPICE does. Each net must be within 1 percent of the reference, a net on one side only fails,
and so does a line that is not a comment, a .subckt or .ends line, or a device, resistor or
capacitor.
"""

import argparse
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

LIMIT_PERCENT = 1.0
SCALES = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?", re.IGNORECASE)


class NetlistError(Exception):
    pass


@dataclass
class Net:
    name: str
    ours: float | None          # F
    reference: float | None     # F

    @property
    def deviation(self):
        """Percent of the reference; infinite for a net on one side only."""
        if self.ours is None or self.reference is None:
            return math.inf
        if self.reference == 0:
            return 0.0 if self.ours == 0 else math.inf
        return 100 * (self.ours - self.reference) / self.reference

    @property
    def passed(self):
        return abs(self.deviation) <= LIMIT_PERCENT

    def line(self):
        status = "PASS" if self.passed else "FAIL"
        if self.ours is None:
            return f"{status} {self.name}: only in the reference ({self.reference * 1e15:.3f} fF)"
        if self.reference is None:
            return f"{status} {self.name}: not in the reference ({self.ours * 1e15:.3f} fF)"
        return (f"{status} {self.name}: {self.ours * 1e15:.3f} fF against {self.reference * 1e15:.3f} fF, "
                f"{self.deviation:+.3f} %")


def capacitance(path):
    """Capacitance of each net of a flat netlist, by lower-case name, with the name as first written."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    totals = defaultdict(float)
    spelled = {}
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = raw.split("$")[0].strip()
        words = text.split()
        if not words or text.startswith(("*", "+")) or words[0].lower() in (".subckt", ".ends"):
            continue
        kind = words[0][0].upper()
        if kind in "XR" and len(words) >= 3:
            continue
        match = NUMBER.fullmatch(words[3]) if kind == "C" and len(words) == 4 else None
        if not match:
            raise NetlistError(f"{path}:{number}: not a line of an extracted netlist: {raw.strip()}")
        farads = float(match.group(1)) * SCALES[match.group(2).lower()]
        for node in words[1:3]:
            name = node.split("__")[0]
            spelled.setdefault(name.lower(), name)
            totals[name.lower()] += farads
    if not totals:
        raise NetlistError(f"{path}: no capacitor")
    return {spelled[key]: farads for key, farads in totals.items()}


def compare(ours, reference):
    """Every net of either side, the worst first."""
    by_key = {name.lower(): name for name in reference}
    by_key.update({name.lower(): name for name in ours})
    ours_keyed = {name.lower(): farads for name, farads in ours.items()}
    reference_keyed = {name.lower(): farads for name, farads in reference.items()}
    nets = [Net(by_key[key], ours_keyed.get(key), reference_keyed.get(key)) for key in by_key]
    return sorted(nets, key=lambda net: (-abs(net.deviation), net.name))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mazetta.checks.net_capacitance",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--reference", required=True)
    args = parser.parse_args(argv)
    try:
        nets = compare(capacitance(args.netlist), capacitance(args.reference))
    except (NetlistError, OSError) as error:
        print(f"FAIL {error}")
        return 1
    for net in nets:
        print(net.line())
    worst = nets[0]
    failed = sum(not net.passed for net in nets)
    verdict = "FAIL" if failed else "PASS"
    print(f"{verdict} {args.netlist}: {len(nets)} nets against {args.reference}, {failed} past "
          f"{LIMIT_PERCENT:g} %, worst {worst.name} at {abs(worst.deviation):.3f} %")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
