"""The correlator's layout: primitive cells in a floorplan symmetric about x = 0, wired on met3 and met4.

Every pin of a placed cell is reached by a via stack up to met3 at a site on its own wire,
then a met3 column runs to its net's met4 trunk. Trunks run across the block between the two
capacitor arrays, which are the only cells that draw met3 and met4, so columns and trunks can
pass over every other cell.
"""

from dataclasses import dataclass

import klayout.db as kdb
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect, Text

from mazetta.primitives.cells import GENERATORS
from mazetta.tech.sky130.export import Placement, as_drawing, drawing_boxes, placed_box
from mazetta.tech.sky130.library import LIBNAME, LIBRARY
from mazetta.tech.sky130.rules import nm

from . import description

# routing widths, nm; nets that carry the core's current get wider trunks
COLUMN_WIDTH = 400
TRUNK_WIDTH = 400
WIDE_TRUNKS = {"VDD": 1600, "VSS": 1600, "VDD_DAC": 800, "VSS_DAC": 800, "VDD_SW": 800, "VSS_SW": 800, "VDD_INV": 800, "VSS_INV": 800, "VSS_CAP": 800, "TAIL": 1000, "SP": 800, "SN": 800}
# met3 keeps the wide-metal spacing (m3.3cd) everywhere, since the capacitor plates are wide
SPACE = {"met1": nm("m1.2"), "met2": nm("m2.2"), "met3": 400, "met4": 400}
STEP = 230                 # site search step along a wire
CAPM_SPACE = 1340          # unrelated met3 from a MIM top plate, as Magic's rule deck asks
CAP_STUB = 3500            # met4 stub from a capacitor's top-plate join out to its via3
ROW_GAP = 4000             # between rows of the floorplan

# The outputs' trunks keep this far from every other net's trunk, since each fF there costs
# bandwidth; the DAC's bit nets had run beside them at the minimum space.
QUIET = {"OUTP", "OUTN"}
QUIET_SPACE = 1500

# labels in the top cell besides the ports: nets that benches probe and faults keep
PROBED = ("GP", "GN", "SP", "SN", "TAIL", "GRP", "GRN", "RFCM", "DACG")


@dataclass
class Placed:
    instance: object        # description.Instance
    x: int
    y: int
    transform: str
    boxes: list             # every drawn box of the cell, in block coordinates
    pins: dict              # port -> Box in block coordinates

    def bbox(self):
        return (min(box.x0 for box in self.boxes), min(box.y0 for box in self.boxes),
                max(box.x1 for box in self.boxes), max(box.y1 for box in self.boxes))


# floorplan, top row first: (instances, their transforms, the gap below the row); every row
# is centred on x = 0. The loads, the quads, the DAC's switches and the integrator resistors
# sit in the rows around the outputs, the DAC and its resistor above them and the capacitors
# below. The switch strip holds the same cells on both sides of the integrator resistors, so
# the quads are mirror images about the axis; the inverters sit in the gate resistors' row.
ITEM_GAP = 3000            # between cells in one row
CAP_GAP = 6000             # beside the coupling capacitors, for their top plates' stubs
OUTPUT_GAP = 6000          # between the loads and the row of the quads and switches, for the outputs' trunks
SWITCH_GAP = 3000          # between the DAC's switches, for their columns
SWITCH_WIDTH = 1740
ROW_SHIFT = {}
# cells moved across to sit under another cell, and by how much more: each inverter half a switch
# pitch beside the switch it drives, so that its columns pass between the switches' columns
ALIGNED = {f"XI{bit}": (f"XSN{bit}", (SWITCH_WIDTH + SWITCH_GAP) // 2) for bit in range(6)}
# rows placed so that one cell sits on the axis, by the row's first cell
CENTRED = {}

FLOORPLAN = (
    (("XIC",), ("R0",), ROW_GAP),
    *(((f"XDR{piece}",), ("R0",), ROW_GAP) for piece in range(2)),
    (("XDAC",), ("R0",), ROW_GAP),
    (("XLOAD",), ("R0",), OUTPUT_GAP),
    ((*(f"XSP{bit}" for bit in reversed(range(6))), "XQP", "XIR", "XQN", *(f"XSN{bit}" for bit in range(6))),
     ("R0",) * 6 + ("R0", "R0", "MY") + ("R0",) * 6, ROW_GAP),
    (tuple(f"XI{bit}" for bit in range(6)), ("R0",) * 6, ROW_GAP),
    (("XGR",), ("R0",), ROW_GAP),
    (("XRF",), ("R0",), ROW_GAP),
    (("XTAIL",), ("R0",), ROW_GAP),
    (("XRRT", "XRRB", "XDRF", "XRB", "XDINV", "XTG", "XRT", "XDLO", "XRLB", "XRLT"), ("R0",) * 10, ROW_GAP),
    (("XCC",), ("R0",), ROW_GAP),
)
# row's item gap by its first cell
ROW_ITEM_GAP = {"XSP5": SWITCH_GAP, "XCC": CAP_GAP}


def _drawings(cells, instances):
    """Register every cell that an instance uses; returns name -> Drawing."""
    drawings = {}
    for name in sorted({instance.cell for instance in instances}):
        generator, params = cells[name]
        drawings[name] = as_drawing(GENERATORS[generator].layout(params))
    return drawings


def _place(drawing, x, y, transform):
    spot = Placement(drawing.name, (x, y), transform)
    boxes = [placed_box(box, spot) for box in drawing_boxes(drawing.name)]
    pins = {port: placed_box(box, spot) for port, box in drawing.pins.items()}
    return boxes, pins


def floorplan(cells, instances):
    """Every instance placed, rows stacked downward from y = 0, each row centred on x = 0."""
    drawings = _drawings(cells, instances)
    by_name = {instance.name: instance for instance in instances}
    placed, top = {}, 0
    for names, transforms, gap in FLOORPLAN:
        transforms = [transform for name, transform in zip(names, transforms) if name in by_name]
        names = [name for name in names if name in by_name]
        if not names:
            continue
        item_gap = ROW_ITEM_GAP.get(names[0], ITEM_GAP)
        # sizes of the row's cells as drawn at the origin
        shapes = []
        for name, transform in zip(names, transforms):
            boxes, _ = _place(drawings[by_name[name].cell], 0, 0, transform)
            x0, y0 = min(b.x0 for b in boxes), min(b.y0 for b in boxes)
            x1, y1 = max(b.x1 for b in boxes), max(b.y1 for b in boxes)
            shapes.append((x0, y0, x1, y1))
        width = sum(x1 - x0 for x0, _, x1, _ in shapes) + item_gap * (len(names) - 1)
        height = max(y1 - y0 for _, y0, _, y1 in shapes)
        left = -width // 2 + ROW_SHIFT.get(names[0], 0) if names else 0
        if names and names[0] in CENTRED:
            index = names.index(CENTRED[names[0]])
            before = sum(x1 - x0 for x0, _, x1, _ in shapes[:index]) + item_gap * index
            left = -before - (shapes[index][2] - shapes[index][0]) // 2
        for name, transform, (x0, y0, x1, y1) in zip(names, transforms, shapes):
            x = _snap(left - x0)
            y = _snap(top - height + (height - (y1 - y0)) // 2 - y0)
            boxes, pins = _place(drawings[by_name[name].cell], x, y, transform)
            placed[name] = Placed(by_name[name], x, y, transform, boxes, pins)
            left += x1 - x0 + item_gap
        top -= height + gap
    for name, (under, offset) in ALIGNED.items():
        if name in placed and under in placed:
            cell = placed[name]
            shift = _snap((sum(placed[under].bbox()[0::2]) - sum(cell.bbox()[0::2])) // 2 + offset)
            boxes, pins = _place(drawings[cell.instance.cell], cell.x + shift, cell.y, cell.transform)
            placed[name] = Placed(cell.instance, cell.x + shift, cell.y, cell.transform, boxes, pins)
    return placed, drawings


def _snap(value, grid=10):
    return int(round(value / grid)) * grid


def _region(boxes, layer):
    region = kdb.Region()
    for box in boxes:
        if box.layer == layer and box.purpose == "drawing":
            region.insert(kdb.Box(box.x0, box.y0, box.x1, box.y1))
    return region.merged()


def _quiet_pair(net, other):
    """Two nets of which one is an output."""
    return net != other and bool({net, other} & QUIET)


class Router:
    """met3 columns and met4 trunks; keeps every shape it draws by net to check spacing."""

    def __init__(self, placed):
        self.placed = placed
        every = [box for cell in placed.values() for box in cell.boxes]
        self.cell_shapes = {layer: _region(every, layer) for layer in ("met1", "met2", "met3", "met4", "capm")}
        self.drawn = []          # (layer, net, kdb.Box)
        self.by_layer = {}       # layer -> list of (net, kdb.Box)
        self.buckets = {}        # layer -> {(column, row): indices into by_layer[layer]}
        self.problems = []
        self.trunks = {}

    def _clear(self, layer, net, shape, own):
        """True when `shape` keeps its spacing from the cells' shapes (less `own`) and from every
        drawn shape that it does not touch."""
        grown = kdb.Region(shape).sized(SPACE[layer] - 1)
        hits = self.cell_shapes[layer] & grown
        if not own.is_empty():
            hits -= own
            # the pin's own metal is either overlapped or kept at its spacing
            near = own & grown
            if not near.is_empty() and (own & kdb.Region(shape)).is_empty():
                return False
        if not hits.is_empty():
            return False
        # met3 that is not the pin's own keeps its distance from a MIM top plate, unless the
        # plate sits on the pin's own met3 (a shorted dummy is related metal)
        if layer == "met3":
            beyond = kdb.Region(shape) - own
            plates = self.cell_shapes["capm"] - own if not own.is_empty() else self.cell_shapes["capm"]
            if not (plates & beyond.sized(CAPM_SPACE - 1)).is_empty():
                return False
        reach = grown.bbox()
        quiet_reach = shape.enlarged(QUIET_SPACE, QUIET_SPACE)
        shapes = self.by_layer.get(layer, [])
        for index in sorted(self._near(layer, quiet_reach if layer == "met4" else reach)):
            other, box = shapes[index]
            if layer == "met4" and _quiet_pair(net, other) and box.overlaps(quiet_reach):
                return False
            if not box.overlaps(reach):
                continue
            # another net anywhere near, or the same net near without touching (a notch)
            if other != net or not box.touches(shape):
                return False
        return True

    def off_plates(self, cut):
        """True when a via3 cut keeps its space from every MIM top plate, so that it lands on met3."""
        return (self.cell_shapes["capm"] & kdb.Region(cut).sized(nm("capm.5") - 1)).is_empty()

    def draw(self, layer, net, box):
        self.drawn.append((layer, net, box))
        shapes = self.by_layer.setdefault(layer, [])
        buckets = self.buckets.setdefault(layer, {})
        for key in _bucket_keys(box):
            buckets.setdefault(key, []).append(len(shapes))
        shapes.append((net, box))

    def _near(self, layer, area):
        """Indices of the drawn shapes on `layer` in the buckets that `area` touches."""
        buckets = self.buckets.get(layer, {})
        found = set()
        for key in _bucket_keys(area):
            found.update(buckets.get(key, ()))
        return found


BUCKET = 5000              # side of the router's square buckets of drawn shapes, nm


def _bucket_keys(box):
    """The buckets that a box touches, edges included."""
    return [(column, row) for column in range(box.left // BUCKET, box.right // BUCKET + 1)
            for row in range(box.bottom // BUCKET, box.top // BUCKET + 1)]


def _own_wire(placed_cell, layer, pin):
    """The merged shape of `layer` in the cell that holds the pin's centre."""
    region = _region(placed_cell.boxes, layer)
    centre = kdb.Point((pin.x0 + pin.x1) // 2, (pin.y0 + pin.y1) // 2)
    for polygon in region.each():
        if polygon.inside(centre):
            return kdb.Region(polygon)
    raise ValueError(f"{placed_cell.instance.name}: no {layer} under pin at {centre}")


def _stack(layer, x, y, horizontal):
    """Shapes of a via stack from `layer` up to a met3 pad at (x, y), as (layer, box).

    The met2 pad of via2 is 0.28 um across, wider than a 0.26 um track, so it is long along
    the wire and across it only as wide as it must be.
    """
    def box(along, across):
        half_x, half_y = (along, across) if horizontal else (across, along)
        return kdb.Box(x - half_x, y - half_y, x + half_x, y + half_y)

    shapes = []
    if layer == "met1":
        shapes += [("met1", box(160, 130)), ("via", box(75, 75))]
    if layer in ("met1", "met2"):
        shapes += [("met2", box(185, 140)), ("via2", box(100, 100))]
    shapes.append(("met3", box(COLUMN_WIDTH // 2, COLUMN_WIDTH // 2)))
    return shapes


def _candidates(wire, centre, offsets=(0,), horizontal=True, limit=600, reach=16):
    """Sites for a via stack: grid points on the wire nearest the pin's centre first, each also
    shifted across the wire by the given offsets; then points past the wire's two ends, each with
    the extension of the wire that reaches it. Returns (x, y, extension or None)."""
    bbox = wire.bbox()
    points = []
    # a large plate (a capacitor's dummy ring) is sampled coarsely but all round
    step = STEP if min(bbox.width(), bbox.height()) < 10000 else 5 * STEP
    if step > STEP:
        limit = None
    x0 = bbox.left - (bbox.left - centre.x) % step
    for x in range(x0, bbox.right + 1, step):
        y0 = bbox.bottom - (bbox.bottom - centre.y) % step
        for y in range(y0, bbox.top + 1, step):
            if wire.interacting(kdb.Region(kdb.Box(x - 5, y - 5, x + 5, y + 5))).is_empty():
                continue
            for rank, offset in enumerate(offsets):
                dx, dy = (0, offset) if horizontal else (offset, 0)
                points.append((abs(x - centre.x) + abs(y - centre.y), rank, x + dx, y + dy))
    points.sort()
    result = [(x, y, None) for _, _, x, y in points[:limit]]

    # past the ends of a narrow wire, along the line through the pin's centre
    if min(bbox.width(), bbox.height()) > 2000:
        return result
    if horizontal:
        line = (wire & kdb.Region(kdb.Box(bbox.left, centre.y - 5, bbox.right, centre.y + 5))).bbox()
    else:
        line = (wire & kdb.Region(kdb.Box(centre.x - 5, bbox.bottom, centre.x + 5, bbox.top))).bbox()
    if line.empty():
        return result
    half = 130
    for k in range(1, reach + 1):
        for side in (1, -1):
            if horizontal:
                end = line.right if side > 0 else line.left
                x, y = end + side * k * STEP, centre.y
                extension = kdb.Box(min(end, x) - 10, y - half, max(end, x) + 10, y + half)
            else:
                end = line.top if side > 0 else line.bottom
                x, y = centre.x, end + side * k * STEP
                extension = kdb.Box(x - half, min(end, y) - 10, x + half, max(end, y) + 10)
            for offset in offsets:
                dx, dy = (0, offset) if horizontal else (offset, 0)
                result.append((x + dx, y + dy, extension))
    return result


class Access:
    """Where one pin reaches met3: the column's foot, the shapes that get it there, and the
    pin's own met3 if the pin is on met3."""

    def __init__(self, net, x, y, shapes, own=None):
        self.net, self.x, self.y, self.shapes = net, x, y, shapes
        self.own = own if own is not None else kdb.Region()


def _column(x, y, trunk_y):
    """met3 from a stack's pad to the trunk, at least 0.6 um long for m3.6."""
    half = COLUMN_WIDTH // 2
    low, high = min(y, trunk_y) - half, max(y, trunk_y) + half
    if high - low < 600:
        low, high = (low + high) // 2 - 300, (low + high) // 2 + 300
    return kdb.Box(x - half, low, x + half, high)


def _trunk_via(x, trunk_y):
    """The via3 where a column meets its trunk."""
    return kdb.Box(x - 100, trunk_y - 100, x + 100, trunk_y + 100)


def _access_options(router, placed_cell, port, net):
    """Every legal access of a pin, nearest its label first."""
    pin = placed_cell.pins[port]
    layer = pin.layer
    wire = _own_wire(placed_cell, layer, pin)
    centre = kdb.Point((pin.x0 + pin.x1) // 2, (pin.y0 + pin.y1) // 2)
    if layer == "met4":
        # a capacitor's top-plate join: a met4 stub out of the array, then down to met3
        x0, _, x1, _ = placed_cell.bbox()
        outward = -1 if centre.x < (x0 + x1) // 2 else 1
        end = centre.x + outward * CAP_STUB
        stub = kdb.Box(min(centre.x, end) - 200, centre.y - 200, max(centre.x, end) + 200, centre.y + 200)
        shapes = [("met4", stub), ("via3", kdb.Box(end - 100, centre.y - 100, end + 100, centre.y + 100)),
                  ("met3", kdb.Box(end - 200, centre.y - 200, end + 200, centre.y + 200))]
        if all(router._clear(l, net, s, wire if l == "met4" else kdb.Region()) for l, s in shapes if l in SPACE):
            yield Access(net, end, centre.y, shapes)
        return
    own = {layer: wire}
    bbox = wire.bbox()
    horizontal = bbox.width() >= bbox.height()
    for x, y, extension in _candidates(wire, centre, offsets=(0, 10, -10) if layer == "met2" else (0,),
                                       horizontal=horizontal):
        shapes = _stack(layer, x, y, horizontal)
        if extension is not None:
            shapes.insert(0, (layer, extension))
        if all(router._clear(l, net, s, own.get(l, kdb.Region())) for l, s in shapes if l in SPACE):
            yield Access(net, x, y, shapes, own.get("met3"))


def route(placed, net_order):
    """Route every net in order; returns the router with its shapes, trunks and problems."""
    router = Router(placed)
    pins = {}
    for cell in placed.values():
        for port, net in cell.instance.nets.items():
            pins.setdefault(net, []).append((cell, port))
    router.trunks = {}
    for net in net_order:
        if net not in pins:
            continue
        ys = sorted((cell.pins[port].y0 + cell.pins[port].y1) // 2 for cell, port in pins[net])
        middle = ys[len(ys) // 2]
        width = WIDE_TRUNKS.get(net, TRUNK_WIDTH)
        options = {}
        for step in range(400):
            trunk_y = _snap(middle + (step + 1) // 2 * 700 * (1 if step % 2 else -1), 5)
            chosen = _accesses(router, pins[net], net, trunk_y, options)
            if chosen is None:
                continue
            xs = [option.x for option in chosen]
            low, high = min(xs) - width // 2, max(xs) + width // 2
            if high - low < 800:
                low, high = (low + high) // 2 - 400, (low + high) // 2 + 400
            trunk = kdb.Box(low, trunk_y - width // 2, high, trunk_y + width // 2)
            if not router._clear("met4", net, trunk, kdb.Region()):
                continue
            vias = []
            for option in chosen:
                for layer, shape in option.shapes:
                    router.draw(layer, net, shape)
                router.draw("met3", net, _column(option.x, option.y, trunk_y))
                # columns of one net that touch share a via
                if all(abs(option.x - x) >= COLUMN_WIDTH + 300 for x in vias):
                    vias.append(option.x)
                    router.draw("via3", net, _trunk_via(option.x, trunk_y))
            router.draw("met4", net, trunk)
            router.trunks[net] = trunk
            break
        else:
            router.problems.append(f"net {net} could not be routed")
    return router


def _accesses(router, pins, net, trunk_y, options):
    """One access for every pin of a net whose column reaches trunk_y clear of other nets, or None.

    `options` caches each pin's legal accesses, which do not depend on the trunk.
    """
    chosen, shapes = [], []
    for cell, port in pins:
        key = (cell.instance.name, port)
        if key not in options:
            options[key] = list(_access_options(router, cell, port, net))
        for option in options[key]:
            column = _column(option.x, option.y, trunk_y)
            candidate = option.shapes + [("met3", column)]
            # A via3 on a capacitor's top plate would join the trunk to the plate, not to the
            # column's met3 under it, so the column must meet the trunk beside the plates.
            if (router._clear("met3", net, column, option.own) and _fits(candidate, shapes)
                    and router.off_plates(_trunk_via(option.x, trunk_y))):
                chosen.append(option)
                shapes += candidate
                break
        else:
            return None
    return chosen


def _fits(new, old):
    """Shapes of one net either touch or keep their spacing, layer by layer."""
    for layer, box in new:
        if layer not in SPACE:
            continue
        reach = box.enlarged(SPACE[layer] - 1, SPACE[layer] - 1)
        for other_layer, other in old:
            if other_layer == layer and other.overlaps(reach) and not other.touches(box):
                return False
    return True


# Each supply has up to five trunks: one for the DAC's sinks and its resistor, one for the DAC's
# inverters, routed first along their rails, one for the switch strip (the DAC's switches and
# the integrator resistors), one for the capacitors and one for the core; one trunk cannot
# reach them all.
# A met3 strap past the block's edge joins each supply's trunks (VSS left, VDD right).
SPLIT_SUPPLIES = {"VSS": -1, "VDD": 1}
SUPPLY_GROUPS = {"corr_dac_ring": "_DAC", "corr_dac_res": "_DAC",
                 "corr_dac_inv": "_INV", "corr_dac_sw": "_SW", "corr_int_res": "_SW", "corr_dac_sw_msb": "_SW",
                 "corr_cpl_cap": "_CAP", "corr_int_cap": "_CAP"}
STRAP_MARGIN = 2000        # from the outermost shape to the strap's edge
STRAP_WIDTH = 1600


def _net_of(name):
    """The block's net of a routed net name."""
    for suffix in set(SUPPLY_GROUPS.values()):
        if name.endswith(suffix) and name.removesuffix(suffix) in SPLIT_SUPPLIES:
            return name.removesuffix(suffix)
    return name


def _split_supplies(placed):
    """Cells of the supply groups with their supply pins on their group's own nets."""
    for cell in placed.values():
        suffix = SUPPLY_GROUPS.get(cell.instance.cell)
        if suffix:
            nets = {port: net + suffix if net in SPLIT_SUPPLIES else net
                    for port, net in cell.instance.nets.items()}
            cell.instance = description.Instance(cell.instance.name, cell.instance.cell, nets)


def _straps(router, placed):
    """Join each supply's trunks by a met3 strap past the block's edge."""
    every = [box for cell in placed.values() for box in cell.boxes]
    drawn = [box for _, _, box in router.drawn]
    for net, side in SPLIT_SUPPLIES.items():
        trunks = [name for name in router.trunks if _net_of(name) == net]
        if len(trunks) < 2:
            continue
        if side < 0:
            edge = min(min(box.x0 for box in every), min(box.left for box in drawn))
            x = edge - STRAP_MARGIN - STRAP_WIDTH // 2
        else:
            edge = max(max(box.x1 for box in every), max(box.right for box in drawn))
            x = edge + STRAP_MARGIN + STRAP_WIDTH // 2
        ends = []
        for trunk_net in trunks:
            trunk = router.trunks[trunk_net]
            low, high = sorted((x, trunk.left if side < 0 else trunk.right))
            extension = kdb.Box(low - STRAP_WIDTH // 2, trunk.bottom, high + STRAP_WIDTH // 2, trunk.top)
            if not router._clear("met4", trunk_net, extension, kdb.Region()):
                router.problems.append(f"the {net} strap's met4 at y = {trunk.center().y} is not clear")
            router.draw("met4", trunk_net, extension)
            y = trunk.center().y
            router.draw("via3", trunk_net, kdb.Box(x - 100, y - 100, x + 100, y + 100))
            ends.append(y)
        strap = kdb.Box(x - STRAP_WIDTH // 2, min(ends) - 300, x + STRAP_WIDTH // 2, max(ends) + 300)
        if not router._clear("met3", net, strap, kdb.Region()):
            router.problems.append(f"the {net} strap's met3 is not clear")
        router.draw("met3", net, strap)


# nets of the small cells first, where the pins have few sites, and the integrator's, whose
# columns cross the DAC; then the DAC, the core and the supplies
NET_ORDER = ("RFCM", "LOCM", "DUMPB", "DUMP", "RFS", "LOS", "IBIAS", "INTP", "INTN", "OUTP", "OUTN",
             "VSS_INV", "VDD_INV", *(f"TKB{bit}" for bit in range(6)),
             *(f"TRIM{bit}" for bit in range(6)), "VSS_SW", "VDD_SW", "VSS_DAC", "VDD_DAC", "VSS_CAP",
             "DR1", "DR2", "DR3", "DACG", *(f"B{bit}" for bit in range(6)),
             "SP", "SN", "TAIL",
             "GP", "GN", "GRP", "GRN", "LOP", "LON", "RFP", "RFN", "VSS", "VDD")


def layout(cells, instances):
    """The block as a laygo2 design: placed cells, routing and labels."""
    placed, drawings = floorplan(cells, instances)
    _split_supplies(placed)
    router = route(placed, NET_ORDER)
    _straps(router, placed)
    if router.problems:
        raise ValueError("; ".join(router.problems))
    design = Design(name=description.NAME, libname=LIBNAME)
    for name, cell in placed.items():
        instance = LIBRARY.template(cell.instance.cell).generate(name=name, transform=cell.transform)
        instance.xy = [cell.x, cell.y]
        design.append(instance)
    for index, (layer, net, box) in enumerate(router.drawn):
        design.append(Rect(xy=[[box.left, box.bottom], [box.right, box.top]], layer=[layer, "drawing"],
                           name=f"R{index}", netname=_net_of(net)))
    for net in description.PORTS + PROBED:
        if net not in router.trunks:
            continue
        trunk = router.trunks[net]
        x = _snap((trunk.left + trunk.right) // 2)
        y = (trunk.bottom + trunk.top) // 2
        if net in description.PORTS:
            design.append(Pin(xy=[[x - 60, y - 60], [x + 60, y + 60]], layer=["met4", "pin"], netname=net, name=net))
        else:
            design.append(Text(xy=[[x, y], [x, y]], layer=["met4", "label"], text=net, name=f"T{net}"))
    _unconnected_ports(design, placed)
    return design


def _unconnected_ports(design, placed):
    """A labelled met4 stub for each port that no device uses yet, at the block's left edge."""
    left = min(cell.bbox()[0] for cell in placed.values()) - 4000
    top = max(cell.bbox()[3] for cell in placed.values())
    for index, net in enumerate(description.UNCONNECTED):
        y = top - 2000 - index * 1400
        design.append(Rect(xy=[[left, y - 300], [left + 2000, y + 300]], layer=["met4", "drawing"],
                           name=f"U{index}", netname=net))
        design.append(Pin(xy=[[left + 940, y - 60], [left + 1060, y + 60]], layer=["met4", "pin"],
                          netname=net, name=net))
