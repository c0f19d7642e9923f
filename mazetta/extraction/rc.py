"""Wiring resistance on every signal net of a block, with the supplies as capacitance only.

python -m mazetta.extraction.rc --gds GDS --cell CELL --reference CELL.spice --out CELL_rc.spice
    [--work FOLDER] [--supplies VDD VSS] [--resistive NET ...]

Magic (rc.tcl) flattens the cell and writes two netlists of it: with capacitance only, and with
every net but the supplies meshed by extresist. The reference is the capacitance-only netlist
that `signoff extract` writes from the same layout. Its devices come in Magic's order, so device
by device its terminals give each of our nets the name that sign-off uses, and its .subckt line
gives the ports in the schematic's order. A meshed net's nodes are NAME__1, NAME__2 and so on,
and the node at its label (for a net with no label, the node nearest Magic's point for the net)
keeps NAME, so benches probe the same nodes on both netlists.

We keep no capacitor of Magic's rc netlist. It leaves the lumped capacitance of a labelled net at
the label node, drops that of an unlabelled net along with every coupling capacitor to it, and
adds extresist's own estimate of the capacitance to substrate at each mesh node, marked
FLOATING. The capacitors of the capacitance-only netlist take their place, so each net carries
exactly its capacitance-only total. A capacitor between a meshed net and a supply, or a net
without mesh, is spread over the meshed net's nodes in proportion to extresist's estimate at
each. A capacitor between two meshed nets joins their named nodes. Spreading those too (half
along each net, each piece to the nearest node of the other) gave the correlator of 2026-12-20
42,815 capacitors in place of 8,144, moved its bandwidth at ss_cold_rchigh by 0.1 percent and
made the small_signal run 4.6 times as long.

--resistive keeps the mesh of the named nets only (names as in the reference) and joins every
other net back into one node, to find which nets carry a loss.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

SCRIPT = Path(__file__).with_name("rc.tcl")
SUPPLIES = ("VDD", "VSS")
MAGIC_SECONDS = 1800
SUFFIXES = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9}


class ExtractionError(Exception):
    pass


@dataclass
class Netlist:
    """A flat extracted netlist; a device is (name, nodes, model and parameters)."""
    name: str = ""
    ports: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)     # (name, a, b, ohms)
    capacitors: list = field(default_factory=list)    # (name, a, b, farads, floating)


@dataclass
class Node:
    name: str
    weight: float       # extresist's capacitance to substrate, aF
    x: float
    y: float


# reading

def value(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?\w*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES[match.group(2) or ""]


def _lines(path):
    """Logical lines with their numbers: continuations joined, comments and blank lines left out."""
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise ExtractionError(f"{path}:{number}: continuation with nothing before it")
            lines[-1][1] = f"{lines[-1][1]} {text[1:].strip()}"
        else:
            lines.append([number, text])
    return lines


def read_netlist(path):
    """One flat .subckt of Magic's or signoff's; any other line is an error."""
    if not Path(path).is_file():
        raise ExtractionError(f"no netlist at {path}")
    netlist = Netlist()
    ended = False
    for number, text in _lines(path):
        body, _, comment = text.partition("$")
        words = body.split()
        where = f"{path}:{number}"
        kind = words[0][0].upper()
        try:
            if words[0].lower() == ".subckt" and len(words) >= 2 and not netlist.name:
                netlist.name, netlist.ports = words[1], words[2:]
            elif words[0].lower() == ".ends" and netlist.name and not ended:
                ended = True
            elif ended or not netlist.name:
                raise ValueError("outside the .subckt")
            elif kind == "X" and len(words) >= 3:
                terminals = [word for word in words[1:] if "=" not in word]
                parameters = words[1 + len(terminals):]
                if len(terminals) < 2 or any("=" not in word for word in parameters):
                    raise ValueError("not a device")
                netlist.devices.append((words[0], terminals[:-1], [terminals[-1]] + parameters))
            elif kind == "R" and len(words) == 4:
                netlist.resistors.append((words[0], words[1], words[2], value(words[3])))
            elif kind == "C" and len(words) == 4:
                netlist.capacitors.append((words[0], words[1], words[2], value(words[3]),
                                           "FLOATING" in comment))
            else:
                raise ValueError("not a device, resistor or capacitor")
        except ValueError as error:
            raise ExtractionError(f"{where}: {error}: {text}") from None
    if not netlist.name:
        raise ExtractionError(f"{path}: no .subckt")
    if not ended:
        raise ExtractionError(f"{path}: no .ends")
    return netlist


def read_mesh(path):
    """extresist's nodes (.res.ext rnode lines) in file order."""
    if not Path(path).is_file():
        raise ExtractionError(f"no extresist output at {path}")
    nodes = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if words and words[0] == "rnode":
            try:
                nodes.append(Node(words[1].strip('"'), float(words[3]), float(words[4]), float(words[5])))
            except (IndexError, ValueError):
                raise ExtractionError(f"{path}:{number}: not an rnode line: {line}") from None
    return nodes


def read_points(path):
    """Magic's point for each node of an .ext file."""
    points = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if words and words[0] == "node":
            try:
                points[words[1].strip('"')] = (float(words[4]), float(words[5]))
            except (IndexError, ValueError):
                raise ExtractionError(f"{path}:{number}: not a node line: {line}") from None
    return points


# names

def nets_of(netlist):
    """Every net on a device or on a capacitor that is not zero."""
    nets = {node for _, nodes, _ in netlist.devices for node in nodes}
    nets |= {node for _, a, b, farads, _ in netlist.capacitors if farads for node in (a, b)}
    return nets


def reference_names(ours, reference):
    """Our net names to the reference's, device by device."""
    if len(ours.devices) != len(reference.devices):
        raise ExtractionError(f"{len(ours.devices)} devices against {len(reference.devices)} in the reference")
    names = {}
    for (name, nodes, what), (theirs, their_nodes, their_what) in zip(ours.devices, reference.devices):
        if what != their_what or len(nodes) != len(their_nodes):
            raise ExtractionError(f"device {name} ({' '.join(what)}) is not the reference's {theirs} "
                                  f"({' '.join(their_what)})")
        for node, their_node in zip(nodes, their_nodes):
            if names.setdefault(node, their_node) != their_node:
                raise ExtractionError(f"net {node} is {names[node]} at one device of the reference and "
                                      f"{their_node} at {theirs}")
    taken = defaultdict(list)
    for node, their_node in names.items():
        taken[their_node].append(node)
    for their_node, nodes in taken.items():
        if len(nodes) > 1:
            raise ExtractionError(f"nets {', '.join(sorted(nodes))} are all {their_node} in the reference")
    if missing := sorted(nets_of(ours) - set(names)):
        raise ExtractionError(f"nets with no device, so no name in the reference: {', '.join(missing)}")
    if missing := sorted(nets_of(reference) - set(names.values())):
        raise ExtractionError(f"reference nets that no device of ours reaches: {', '.join(missing)}")
    if missing := [port for port in reference.ports if port not in names.values()]:
        raise ExtractionError(f"reference ports on no device of ours: {', '.join(missing)}")
    return names


def net_of(node, nets):
    """The capacitance-only net of an rc node: OUTP.n3 is on OUTP, a_12_n34.t0 on a_12_n34#."""
    if node in nets:
        return node
    stem = node.rpartition(".")[0]
    for net in (stem, f"{stem}#"):
        if stem and net in nets:
            return net
    raise ExtractionError(f"rc node {node} is on no net of the capacitance-only netlist")


# the mesh

def meshes(rc, mesh_nodes, points, nets):
    """Each net's nodes, the node that keeps the net's name first."""
    found = defaultdict(list)
    for node in mesh_nodes:
        found[net_of(node.name, nets)].append(node)
    used = {node for _, nodes, _ in rc.devices for node in nodes}
    used |= {node for _, a, b, _ in rc.resistors for node in (a, b)}
    known = {node.name for node in mesh_nodes}
    for node in sorted(used - known):
        if node not in nets:
            raise ExtractionError(f"rc node {node} is neither an extresist node nor a net")
    result = {}
    for net in nets:
        nodes = found.get(net)
        if not nodes:
            result[net] = [Node(net, 1.0, 0.0, 0.0)]
            continue
        x, y = points.get(net, (nodes[0].x, nodes[0].y))
        named = [node for node in nodes if node.name == net]
        first = named[0] if named else min(nodes, key=lambda node: (node.x - x) ** 2 + (node.y - y) ** 2)
        result[net] = [first] + [node for node in nodes if node is not first]
    return result


def node_names(mesh, names, resistive):
    """Output name of every rc node: NAME on the first node of a net, NAME__k on the others, and
    NAME on all of them for a net kept whole."""
    out = {}
    for net, nodes in mesh.items():
        name = names[net]
        whole = resistive is not None and name not in resistive
        for index, node in enumerate(nodes):
            out[node.name] = name if whole or index == 0 else f"{name}__{index}"
    return out


def spread(capacitors, mesh, out):
    """Capacitance-only capacitors on the mesh, as {(node, node): farads}."""
    groups = {}
    for net, nodes in mesh.items():
        weights = defaultdict(float)
        for node in nodes:
            weights[out[node.name]] += max(node.weight, 0.0)
        total = sum(weights.values())
        groups[net] = {name: weight / total if total else 1 / len(weights) for name, weight in weights.items()}

    pieces = defaultdict(float)
    for name, a, b, farads, _ in capacitors:
        if not farads:
            continue
        if a == b:
            raise ExtractionError(f"capacitor {name} has both ends on {a}")
        meshed = [net for net in (a, b) if len(groups[net]) > 1]
        if len(meshed) != 1:
            pieces[tuple(sorted((next(iter(groups[a])), next(iter(groups[b])))))] += farads
            continue
        other = next(iter(groups[b if meshed[0] == a else a]))
        for node, weight in groups[meshed[0]].items():
            if weight > 0:
                pieces[tuple(sorted((node, other)))] += farads * weight
    return pieces


# Magic

def run_magic(gds, cell, work, supplies, magicrc):
    """Magic's two netlists of the flattened cell, and its run time in seconds."""
    work.mkdir(parents=True, exist_ok=True)
    flat = f"{cell}_flat"
    outputs = [work / f"{flat}{suffix}" for suffix in (".ext", ".res.ext", "_c.spice", "_rc.spice")]
    for path in outputs:
        path.unlink(missing_ok=True)
    if not Path(gds).is_file():
        raise ExtractionError(f"no GDS at {gds}")
    if not Path(magicrc).is_file():
        raise ExtractionError(f"no Magic start-up file at {magicrc}")
    environment = {**os.environ, "CELL": cell, "GDS": str(Path(gds).resolve()), "SUPPLIES": " ".join(supplies)}
    log = work / "magic.log"
    start = time.monotonic()
    try:
        with open(log, "w") as stream:
            subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(SCRIPT)],
                           cwd=work, env=environment, stdin=subprocess.DEVNULL, stdout=stream,
                           stderr=subprocess.STDOUT, timeout=MAGIC_SECONDS, check=False)
    except FileNotFoundError:
        raise ExtractionError("magic is not installed") from None
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"Magic ran past {MAGIC_SECONDS} s; see {log}") from None
    seconds = time.monotonic() - start
    text = log.read_text(errors="replace")
    if "RC DONE" not in text:
        tail = "\n".join(text.splitlines()[-15:])
        raise ExtractionError(f"Magic did not finish; the end of {log}:\n{tail}")
    for path in outputs:
        if not path.is_file():
            raise ExtractionError(f"Magic wrote no {path}")
    return outputs, seconds


# writing

def build(c_only, rc, mesh_nodes, points, reference, supplies, resistive=None):
    """The rc netlist under the reference's names, as text, and its counts."""
    names = reference_names(c_only, reference)
    nets = set(names)
    if missing := [supply for supply in supplies if supply not in nets]:
        raise ExtractionError(f"no supply net {', '.join(missing)} in the extraction")
    if resistive is not None and (unknown := sorted(set(resistive) - set(names.values()))):
        raise ExtractionError(f"no net {', '.join(unknown)} in the reference")
    if len(rc.devices) != len(c_only.devices):
        raise ExtractionError(f"{len(rc.devices)} devices with resistance against {len(c_only.devices)} without")

    mesh = meshes(rc, mesh_nodes, points, nets)
    out = node_names(mesh, names, resistive)

    lines = [f"* {reference.name}, wiring resistance on every net but {' and '.join(supplies)}, "
             "written by python -m mazetta.extraction.rc",
             f".subckt {reference.name} {' '.join(reference.ports)}"]
    for (name, nodes, what), (_, plain, _) in zip(rc.devices, c_only.devices):
        if [net_of(node, nets) for node in nodes] != plain:
            raise ExtractionError(f"device {name} sits on other nets with resistance than without")
        lines.append(" ".join([name] + [out[node] for node in nodes] + what))

    meshed = set()
    count = 0
    for _, a, b, ohms in rc.resistors:
        if net_of(a, nets) != net_of(b, nets):
            raise ExtractionError(f"a wiring resistor joins {a} and {b}")
        if out[a] == out[b]:
            continue
        meshed.add(names[net_of(a, nets)])
        lines.append(f"Rw{count} {out[a]} {out[b]} {ohms:.6g}")
        count += 1

    pieces = spread(c_only.capacitors, mesh, out)
    for index, ((a, b), farads) in enumerate(sorted(pieces.items())):
        lines.append(f"Cw{index} {a} {b} {farads:.6g}")
    lines.append(f".ends {reference.name}")
    counts = {"devices": len(rc.devices), "resistors": count, "capacitors": len(pieces),
              "nodes": len(set(out.values())), "meshed": sorted(meshed)}
    return "\n".join(lines) + "\n", counts


def extract(gds, cell, reference, out, work, supplies=SUPPLIES, resistive=None, magicrc=None):
    magicrc = magicrc or Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    (ext, res_ext, c_spice, rc_spice), seconds = run_magic(gds, cell, Path(work), supplies, magicrc)
    text, counts = build(read_netlist(c_spice), read_netlist(rc_spice), read_mesh(res_ext), read_points(ext),
                         read_netlist(reference), supplies, resistive)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return {**counts, "magic_seconds": seconds, "bytes": len(text.encode())}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mazetta.extraction.rc", description=__doc__.splitlines()[0])
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--reference", required=True, help="signoff extract's netlist of the same layout")
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", help="Magic's folder (default: build/rcx/CELL)")
    parser.add_argument("--supplies", nargs="+", default=list(SUPPLIES))
    parser.add_argument("--resistive", nargs="+", help="keep resistance on these nets only")
    parser.add_argument("--magicrc")
    args = parser.parse_args(argv)
    try:
        counts = extract(args.gds, args.cell, args.reference, args.out, args.work or f"build/rcx/{args.cell}",
                         args.supplies, args.resistive, args.magicrc)
    except ExtractionError as error:
        print(f"rc extraction failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}: {counts['devices']} devices, {counts['resistors']} resistors on "
          f"{len(counts['meshed'])} nets, {counts['capacitors']} capacitors, {counts['nodes']} nodes, "
          f"{counts['bytes']} bytes; Magic took {counts['magic_seconds']:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
