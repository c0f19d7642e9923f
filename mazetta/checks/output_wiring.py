"""Extracted wiring capacitance on each output of a block, held to the budget of its floor plan.

python -m mazetta.checks.output_wiring NETLIST [--nets OUTP OUTN] [--pending signoff/pending]

The wiring of a net is every capacitor of the extracted netlist with an end on it, to ground,
to a supply or to another net (once), with the nodes of a meshed net counted as the net; the
devices' own capacitance is in their models and not in the netlist. Each output must carry at
most LIMIT_FF, and a net that the netlist does not have fails. With --pending, an output over the
budget is listed rather than failed when the pending list holds PENDING_KEY; a missing net still fails.
"""

import argparse
import sys
from dataclasses import dataclass

from mazetta import runs

from .net_capacitance import NetlistError, capacitance

LIMIT_FF = 15.0
PENDING_KEY = "goal:correlator:output_wiring"
OUTPUTS = ("OUTP", "OUTN")


@dataclass
class Output:
    name: str
    farads: float | None

    @property
    def femtofarads(self):
        return None if self.farads is None else self.farads * 1e15

    @property
    def passed(self):
        return self.farads is not None and self.femtofarads <= LIMIT_FF

    def line(self):
        status = "PASS" if self.passed else "FAIL"
        if self.farads is None:
            return f"{status} {self.name}: not in the netlist"
        return f"{status} {self.name}: {self.femtofarads:.2f} fF of wiring (at most {LIMIT_FF:g} fF)"


def outputs(path, nets=OUTPUTS):
    """Each output's wiring, the largest first; a net missing from the netlist has none."""
    found = {name.lower(): farads for name, farads in capacitance(path).items()}
    measured = [Output(net, found.get(net.lower())) for net in nets]
    return sorted(measured, key=lambda output: (output.farads is not None, -(output.farads or 0.0)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mazetta.checks.output_wiring",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--nets", nargs="+", default=list(OUTPUTS))
    parser.add_argument("--pending", help="pending list whose row PENDING_KEY lists the budget as missed")
    args = parser.parse_args(argv)
    try:
        measured = outputs(args.netlist, args.nets)
        listed = args.pending and PENDING_KEY in dict(runs.read_pending(args.pending))
    except (NetlistError, OSError, runs.RunError) as error:
        print(f"FAIL {error}")
        return 1
    for output in measured:
        print(output.line())
    worst = measured[0]
    verdict = "PASS" if all(output.passed for output in measured) else "FAIL"
    shown = "missing" if worst.farads is None else f"{worst.femtofarads:.2f} fF"
    if verdict == "FAIL" and listed and worst.farads is not None:
        print(f"OPEN {args.netlist}: worst output {worst.name}, {shown}, listed as {PENDING_KEY}")
        return 0
    print(f"{verdict} {args.netlist}: worst output {worst.name}, {shown}")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
