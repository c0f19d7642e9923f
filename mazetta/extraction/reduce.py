"""Fewer nodes in an rc netlist: shorted dummies out, tiny resistors merged, fast mesh nodes eliminated.

python -m mazetta.extraction.reduce IN.spice OUT.spice [--tau-ps 5] [--merge-ohms 1]
    [--supplies VSS ...] [--prune-ohms 300]

Three steps, in this order:
- A device whose terminals all sit on one net (NAME and NAME__k) is a shorted dummy, so it goes.
  LVS drops such dummies too.
- A wiring resistor under merge_ohms joins its two nodes into one, the net's named node first. This is
  not exact: it drops the metal's last ohm, which moved the correlator's figures by up to 0.5 percent.
- A mesh node (NAME__k) that no device touches is eliminated when its time constant, its capacitance
  over the conductance of its resistors, is under tau and it has at most MAX_DEGREE resistors. Its
  resistors become the star-mesh equivalent among its neighbours, which keeps every DC solution, and
  each of its capacitors is split over its neighbours in proportion to their conductance to it, as
  TICER does. On the correlator of 2026-12-20 at 5 ps this left every static and small_signal figure
  within the printed digits of the full mesh.

A meshed supply (--supplies) carries no capacitance on its mesh nodes and is handled apart. Its
resistors are never merged, because its drop is the sum of many sub-ohm pieces of metal. Before
the elimination, its resistors of prune_ohms or more that lie outside its spanning tree of least
resistance go. These are the tap diffusion beside the metal, and their loops are what fills the
mesh as it is eliminated. After the elimination, the supply's mesh nodes left are eliminated
fewest resistors first, up to MAX_DEGREE, and so are the nodes that only quiet pins touch
(bodies, gates and capacitor plates, which carry no DC current). Such pins move to the node's
neighbour of most conductance. On the correlator of 2026-12-20 this left 343 of VSS's 80,547
nodes and 1,154 of its 138,723 resistors, and with nothing merged the supply current at tt moved
by 0.007 percent against the unreduced mesh.
"""

import argparse
import heapq
import sys
from collections import defaultdict
from pathlib import Path

from mazetta.extraction.rc import ExtractionError, read_netlist

MAX_DEGREE = 8
TAU_PS = 5.0
MERGE_OHMS = 1.0
PRUNE_OHMS = 300.0
# device pins that carry no DC current, by model
QUIET_PINS = {"sky130_fd_pr__nfet": (1, 3), "sky130_fd_pr__pfet": (1, 3), "sky130_fd_pr__res": (2,),
              "sky130_fd_pr__cap": (0, 1)}


def mesh_node(name):
    return "__" in name


def net_of(node):
    """The net of a node: OUT__2 is on OUT."""
    return node.rpartition("__")[0] if mesh_node(node) else node


def drop_shorted(devices):
    """The devices on two or more nets, and how many were dropped."""
    kept = [device for device in devices if len({net_of(node) for node in device[1]}) > 1]
    return kept, len(devices) - len(kept)


def finder(parent):
    """The root of a node in the union-find forest parent (child to parent), halving paths on the way."""
    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node
    return find


def prune(resistors, supplies, from_ohms=PRUNE_OHMS):
    """Resistors less those of a supply of from_ohms or more outside its spanning tree of least
    resistance, and how many went."""
    parent = {}
    find = finder(parent)

    tree = set()
    for index, (_, a, b, _) in sorted(enumerate(resistors), key=lambda item: (item[1][3], item[0])):
        if net_of(a) in supplies:
            a, b = find(a), find(b)
            if a != b:
                parent[b] = a
                tree.add(index)
    kept = [resistor for index, resistor in enumerate(resistors)
            if net_of(resistor[1]) not in supplies or resistor[3] < from_ohms or index in tree]
    return kept, len(resistors) - len(kept)


def quiet_nodes(devices, supplies):
    """The supplies' mesh nodes whose every device pin carries no DC current."""
    quiet, loud = set(), set()
    for name, nodes, what in devices:
        pins = next((pins for prefix, pins in QUIET_PINS.items() if what[0].startswith(prefix)), None)
        for index, node in enumerate(nodes):
            if mesh_node(node) and net_of(node) in supplies:
                if pins is None:
                    raise ExtractionError(f"device {name} ({what[0]}) is on {net_of(node)}, and which of its pins "
                                          "carry current is not known")
                (quiet if index in pins else loud).add(node)
    return quiet - loud


def merge(resistors, capacitors, devices, below_ohms, supplies=()):
    """Join the nodes of every resistor under below_ohms but a supply's; a named node outlives a mesh node."""
    parent = {}
    find = finder(parent)

    for _, a, b, ohms in resistors:
        if ohms < below_ohms and net_of(a) not in supplies:
            a, b = find(a), find(b)
            if a != b:
                if mesh_node(a) and not mesh_node(b):
                    a, b = b, a
                if not mesh_node(a) and not mesh_node(b) and a != b:
                    raise ExtractionError(f"a resistor of {ohms:g} ohm joins two named nodes, {a} and {b}")
                parent[b] = a
    resistors = [(name, find(a), find(b), ohms) for name, a, b, ohms in resistors
                 if ohms >= below_ohms or net_of(a) in supplies]
    capacitors = [(name, find(a), find(b), farads, floating) for name, a, b, farads, floating in capacitors]
    devices = [(name, [find(node) for node in nodes], what) for name, nodes, what in devices]
    return resistors, capacitors, devices


def star_mesh(conductance, capacitance, node):
    """Eliminate one node: its resistors become the star-mesh equivalent among its neighbours and each
    capacitor is split over them by their conductance to it. Its neighbours with their conductances."""
    neighbours = conductance.pop(node)
    total = sum(neighbours.values())
    items = list(neighbours.items())
    for index, (first, g_first) in enumerate(items):
        del conductance[first][node]
        for second, g_second in items[index + 1:]:
            added = g_first * g_second / total
            conductance[first][second] = conductance[first].get(second, 0.0) + added
            conductance[second][first] = conductance[second].get(first, 0.0) + added
    for other, farads in capacitance.pop(node, {}).items():
        del capacitance[other][node]
        for neighbour, g in items:
            if neighbour != other:
                share = farads * g / total
                capacitance[neighbour][other] = capacitance[neighbour].get(other, 0.0) + share
                capacitance[other][neighbour] = capacitance[other].get(neighbour, 0.0) + share
    return items


def eliminate(resistors, capacitors, devices, tau_s, max_degree=MAX_DEGREE):
    """Conductances and capacitances by node pair after eliminating the fast mesh nodes, and how many went."""
    conductance = defaultdict(dict)
    for _, a, b, ohms in resistors:
        if a != b:
            if not ohms > 0:
                raise ExtractionError(f"a wiring resistor of {ohms} ohm between {a} and {b}")
            conductance[a][b] = conductance[a].get(b, 0.0) + 1 / ohms
            conductance[b][a] = conductance[b].get(a, 0.0) + 1 / ohms
    capacitance = defaultdict(dict)
    for _, a, b, farads, _ in capacitors:
        if a != b and farads:
            capacitance[a][b] = capacitance[a].get(b, 0.0) + farads
            capacitance[b][a] = capacitance[b].get(a, 0.0) + farads
    touched = {node for _, nodes, _ in devices for node in nodes}

    def tau(node):
        total = sum(conductance[node].values())
        return sum(capacitance[node].values()) / total if total else float("inf")

    # fastest first; a node's time constant grows as its neighbours go, so stale entries are pushed again
    queue = [(tau(node), node) for node in list(conductance) if mesh_node(node) and node not in touched]
    heapq.heapify(queue)
    gone = set()
    while queue:
        stamp, node = heapq.heappop(queue)
        if node in gone:
            continue
        now = tau(node)
        if now > stamp:
            heapq.heappush(queue, (now, node))
            continue
        if now >= tau_s:
            break
        if len(conductance[node]) > max_degree:
            continue
        items = star_mesh(conductance, capacitance, node)
        gone.add(node)
        for neighbour, _ in items:
            if mesh_node(neighbour) and neighbour not in touched:
                heapq.heappush(queue, (tau(neighbour), neighbour))
    return conductance, capacitance, len(gone)


def eliminate_quiet(conductance, capacitance, devices, supplies, max_degree=MAX_DEGREE):
    """Eliminate the supplies' mesh nodes left without capacitance, fewest resistors first, the quiet
    ones among them too; how many went, and where the pins of each quiet node went."""
    touched = {node for _, nodes, _ in devices for node in nodes}
    quiet = quiet_nodes(devices, supplies)
    fixed = touched - quiet

    def open_node(node):
        return (mesh_node(node) and net_of(node) in supplies and node not in fixed and node in conductance
                and not capacitance.get(node))

    queue = [(len(conductance[node]), node) for node in list(conductance) if open_node(node)]
    heapq.heapify(queue)
    gone = 0
    moves = {}
    while queue:
        stamp, node = heapq.heappop(queue)
        if not open_node(node):
            continue
        if len(conductance[node]) != stamp:
            heapq.heappush(queue, (len(conductance[node]), node))
            continue
        if not 0 < stamp <= max_degree:
            continue
        items = star_mesh(conductance, capacitance, node)
        gone += 1
        # the pins go where the node's potential nearly is; a quiet pin draws no current, so the
        # DC solution is unchanged
        if node in touched:
            moves[node] = max(items, key=lambda item: (item[1], item[0]))[0]
            if moves[node] not in quiet:
                fixed.add(moves[node])
        for neighbour, _ in items:
            if open_node(neighbour):
                heapq.heappush(queue, (len(conductance[neighbour]), neighbour))
    return gone, moves


def pairs(table):
    """Each unordered pair of a symmetric table once, in a fixed order."""
    return sorted((a, b, value) for a, row in table.items() for b, value in row.items() if a < b)


def reduce(text_path, out_path, tau_ps=TAU_PS, merge_ohms=MERGE_OHMS, supplies=(), prune_ohms=PRUNE_OHMS):
    netlist = read_netlist(text_path)
    if missing := [supply for supply in supplies if supply not in netlist.ports]:
        raise ExtractionError(f"supply {', '.join(missing)} is not a port of {netlist.name}")
    devices, dropped = drop_shorted(netlist.devices)
    resistors, pruned = prune(netlist.resistors, supplies, prune_ohms)
    resistors, capacitors, devices = merge(resistors, netlist.capacitors, devices, merge_ohms, supplies)
    conductance, capacitance, gone = eliminate(resistors, capacitors, devices, tau_ps * 1e-12)
    quiet_gone, moves = eliminate_quiet(conductance, capacitance, devices, supplies)

    def moved(node):
        while node in moves:
            node = moves[node]
        return node

    devices = [(name, [moved(node) for node in nodes], what) for name, nodes, what in devices]
    meshed = f", {' and '.join(supplies)} pruned from {prune_ohms:g} ohm" if supplies else ""
    lines = [f"* {netlist.name}, reduced by python -m mazetta.extraction.reduce (mesh nodes under {tau_ps:g} ps "
             f"eliminated, resistors under {merge_ohms:g} ohm merged{meshed}, shorted dummies out) "
             f"from {Path(text_path).name}",
             f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    lines += [" ".join([name, *nodes, *what]) for name, nodes, what in devices]
    resistor_pairs, capacitor_pairs = pairs(conductance), pairs(capacitance)
    lines += [f"Rw{index} {a} {b} {1 / g:.6g}" for index, (a, b, g) in enumerate(resistor_pairs)]
    lines += [f"Cw{index} {a} {b} {farads:.6g}" for index, (a, b, farads) in enumerate(capacitor_pairs)]
    lines.append(f".ends {netlist.name}")
    Path(out_path).write_text("\n".join(lines) + "\n")
    nodes = {node for _, row in conductance.items() for node in row} | {node for _, found, _ in devices for node in found}
    nodes |= {node for row in capacitance.values() for node in row}
    return {"devices": len(devices), "dropped": dropped, "pruned": pruned, "moved": len(moves),
            "eliminated": gone + quiet_gone, "resistors": len(resistor_pairs), "capacitors": len(capacitor_pairs), "nodes": len(nodes)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mazetta.extraction.reduce", description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--tau-ps", type=float, default=TAU_PS, help="eliminate mesh nodes faster than this")
    parser.add_argument("--merge-ohms", type=float, default=MERGE_OHMS, help="merge the nodes of smaller resistors")
    parser.add_argument("--supplies", nargs="+", default=[], help="meshed supplies, kept apart from the merge")
    parser.add_argument("--prune-ohms", type=float, default=PRUNE_OHMS,
                        help="prune a supply's resistors from this value outside its spanning tree")
    args = parser.parse_args(argv)
    if args.tau_ps < 0 or args.merge_ohms < 0 or args.prune_ohms <= 0:
        parser.error("--tau-ps and --merge-ohms take 0 or more, --prune-ohms more than 0")
    try:
        counts = reduce(args.netlist, args.out, args.tau_ps, args.merge_ohms, args.supplies, args.prune_ohms)
    except ExtractionError as error:
        print(f"reduction failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}: {counts['devices']} devices ({counts['dropped']} shorted dummies out), "
          f"{counts['pruned']} supply resistors pruned, {counts['eliminated']} mesh nodes eliminated "
          f"({counts['moved']} with quiet pins), "
          f"{counts['resistors']} resistors, "
          f"{counts['capacitors']} capacitors, {counts['nodes']} nodes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
