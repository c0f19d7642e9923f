"""The correlator's schematic netlist: every primitive subcircuit, then the block."""

from mazetta.primitives.cells import GENERATORS

from . import description


def ports_of(text, cell):
    """Port order of subcircuit `cell` in a netlist text."""
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(f"no .subckt {cell} in the netlist")


def netlist(cells, instances):
    """The whole netlist: `cells` as cells.load returns them, `instances` from the description."""
    texts = {name: GENERATORS[generator].netlist(params) for name, (generator, params) in cells.items()}
    used = {instance.cell for instance in instances}
    missing = used - set(texts)
    if missing:
        raise ValueError(f"instances of cells that are not described: {', '.join(sorted(missing))}")

    # a ringed cell carries its inner cell's subcircuit, so that one is not written twice
    written, lines = set(), ["* correlator: Gilbert-cell correlator with integrate-and-dump,",
                              "* written from the sizing record by python -m mazetta.blocks.correlator"]
    for name in sorted(used):
        for chunk in _subcircuits(texts[name]):
            if chunk[0] not in written:
                written.add(chunk[0])
                lines += chunk[1]
    lines.append(f".subckt {description.NAME} {' '.join(description.PORTS)}")
    for instance in instances:
        order = ports_of(texts[instance.cell], instance.cell)
        unknown = set(instance.nets) - set(order)
        if unknown or set(order) - set(instance.nets):
            raise ValueError(f"{instance.name}: nets {sorted(instance.nets)} do not match the ports {order} of {instance.cell}")
        lines.append(f"{instance.name} {' '.join(instance.nets[port] for port in order)} {instance.cell}")
    lines.append(f".ends {description.NAME}")
    return "\n".join(lines) + "\n"


def _subcircuits(text):
    """(name, lines) of each subcircuit in a netlist text, with the comment lines before it."""
    result, pending, current = [], [], None
    for line in text.splitlines():
        words = line.split()
        if current is None:
            pending.append(line)
            if words and words[0].lower() == ".subckt":
                current = (words[1], pending)
                pending = []
        else:
            current[1].append(line)
            if words and words[0].lower() == ".ends":
                result.append(current)
                current = None
    return result
