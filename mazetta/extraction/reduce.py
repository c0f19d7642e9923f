"""Fewer nodes in an rc netlist: shorted dummies out, fast mesh nodes eliminated, tiny resistors merged.

python -m mazetta.extraction.reduce IN.spice OUT.spice [--tau-ps 5] [--merge-ohms 1]

Three steps, in this order:
- A device whose terminals all sit on one node carries no current and only capacitance from that
  node to itself, so it goes. LVS drops such shorted dummies too.
- A mesh node (NAME__k) that no device touches is eliminated when its time constant, its capacitance
  over the conductance of its resistors, is under tau and it has at most MAX_DEGREE resistors. Its
  resistors become the star-mesh equivalent among its neighbours, which keeps every DC solution, and
  each of its capacitors is split over its neighbours in proportion to their conductance to it, as
  TICER does. On the correlator of 2026-12-20 at 5 ps this left every static and small_signal figure
  within the printed digits of the full mesh.
- A wiring resistor under merge_ohms joins its two nodes into one, the net's named node first. This is
  not exact: it drops the metal's last ohm, which moved the correlator's figures by up to 0.5 percent.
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


def mesh_node(name):
    return "__" in name


def drop_shorted(devices):
    """The devices that have two or more distinct terminals, and how many were dropped."""
    kept = [device for device in devices if len(set(device[1])) > 1]
    return kept, len(devices) - len(kept)


def merge(resistors, capacitors, devices, below_ohms):
    """Join the nodes of every resistor under below_ohms; a named node outlives a mesh node."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for _, a, b, ohms in resistors:
        if ohms < below_ohms:
            a, b = find(a), find(b)
            if a != b:
                if mesh_node(a) and not mesh_node(b):
                    a, b = b, a
                if not mesh_node(a) and not mesh_node(b) and a != b:
                    raise ExtractionError(f"a resistor of {ohms:g} ohm joins two named nodes, {a} and {b}")
                parent[b] = a
    resistors = [(name, find(a), find(b), ohms) for name, a, b, ohms in resistors if ohms >= below_ohms]
    capacitors = [(name, find(a), find(b), farads, floating) for name, a, b, farads, floating in capacitors]
    devices = [(name, [find(node) for node in nodes], what) for name, nodes, what in devices]
    return resistors, capacitors, devices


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
        neighbours = conductance[node]
        if len(neighbours) > max_degree:
            continue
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
        del conductance[node]
        gone.add(node)
        for neighbour, _ in items:
            if mesh_node(neighbour) and neighbour not in touched:
                heapq.heappush(queue, (tau(neighbour), neighbour))
    return conductance, capacitance, len(gone)


def pairs(table):
    """Each unordered pair of a symmetric table once, in a fixed order."""
    return sorted((a, b, value) for a, row in table.items() for b, value in row.items() if a < b)


def reduce(text_path, out_path, tau_ps=TAU_PS, merge_ohms=MERGE_OHMS):
    netlist = read_netlist(text_path)
    devices, dropped = drop_shorted(netlist.devices)
    resistors, capacitors, devices = merge(netlist.resistors, netlist.capacitors, devices, merge_ohms)
    conductance, capacitance, gone = eliminate(resistors, capacitors, devices, tau_ps * 1e-12)
    lines = [f"* {netlist.name}, reduced by python -m mazetta.extraction.reduce (mesh nodes under {tau_ps:g} ps "
             f"eliminated, resistors under {merge_ohms:g} ohm merged, shorted dummies out) from {Path(text_path).name}",
             f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    lines += [" ".join([name, *nodes, *what]) for name, nodes, what in devices]
    resistor_pairs, capacitor_pairs = pairs(conductance), pairs(capacitance)
    lines += [f"Rw{index} {a} {b} {1 / g:.6g}" for index, (a, b, g) in enumerate(resistor_pairs)]
    lines += [f"Cw{index} {a} {b} {farads:.6g}" for index, (a, b, farads) in enumerate(capacitor_pairs)]
    lines.append(f".ends {netlist.name}")
    Path(out_path).write_text("\n".join(lines) + "\n")
    nodes = {node for _, row in conductance.items() for node in row} | {node for _, found, _ in devices for node in found}
    nodes |= {node for row in capacitance.values() for node in row}
    return {"devices": len(devices), "dropped": dropped, "eliminated": gone, "resistors": len(resistor_pairs),
            "capacitors": len(capacitor_pairs), "nodes": len(nodes)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mazetta.extraction.reduce", description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--tau-ps", type=float, default=TAU_PS, help="eliminate mesh nodes faster than this")
    parser.add_argument("--merge-ohms", type=float, default=MERGE_OHMS, help="merge the nodes of smaller resistors")
    args = parser.parse_args(argv)
    if args.tau_ps < 0 or args.merge_ohms < 0:
        parser.error("--tau-ps and --merge-ohms take 0 or more")
    try:
        counts = reduce(args.netlist, args.out, args.tau_ps, args.merge_ohms)
    except ExtractionError as error:
        print(f"reduction failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}: {counts['devices']} devices ({counts['dropped']} shorted dummies out), "
          f"{counts['eliminated']} mesh nodes eliminated, {counts['resistors']} resistors, "
          f"{counts['capacitors']} capacitors, {counts['nodes']} nodes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
