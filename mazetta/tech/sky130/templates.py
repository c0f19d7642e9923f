"""Our own unit templates: transistors, taps, contacts and vias, drawn as rectangles in nm."""

import math

from .geometry import Drawing, snap_down
from .rules import nm

# placement pitch of columns and rows
COLUMN = 230
ROW = 200

# gate row and diffusion offsets inside a transistor unit
GATE_ROW_Y = 200
DIFF_Y = 500


def cut_centres(start, stop, size, space):
    """Centres of as many cuts as fit between start and stop, centred, on the 5 nm grid."""
    length = stop - start
    if length < size:
        return []
    count = (length - size) // (size + space) + 1
    span = (count - 1) * (size + space) + size
    first = start + (length - span) / 2 + size / 2
    # keep the whole column on the grid so that cuts stay one pitch apart
    first = snap_down(first)
    return [first + index * (size + space) for index in range(count)]


def finger_pitch(length):
    """Distance between poly fingers: a whole number of columns that fits a diffusion contact."""
    needed = length + 2 * nm("licon.11") + nm("licon.1")
    needed = max(needed, length + nm("poly.2"))
    return COLUMN * math.ceil(needed / COLUMN)


def check_mos_params(fingers, width, length):
    for name, value in (("fingers", fingers), ("width", width), ("length", length)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise TypeError(f"transistor {name} must be an integer (nm), got {value!r}")
    if fingers < 1:
        raise ValueError(f"transistor needs at least one finger, got {fingers}")
    if width < 420:
        raise ValueError(f"finger width {width} nm is below the 420 nm minimum of nfet_01v8 and pfet_01v8")
    if length < nm("poly.1a"):
        raise ValueError(f"gate length {length} nm is below poly.1a")
    if width % 5 or length % 10:
        raise ValueError("finger width must be on the 5 nm grid and length on a 10 nm grid")


GATE_SIDES = {"top": "t", "bottom": "b", "both": "tb"}


def mos(kind, fingers, width, length, gate="bottom"):
    """A transistor unit of `fingers` poly fingers with every diffusion region contacted to met1.

    Regions sit at x = 0, pitch, 2 pitch, ...; the diffusion reaches past the placement box
    by half a contact so that units placed side by side share their end regions exactly.
    The gate is contacted above the diffusion, below it, or on both sides ("both"), where the
    top pad is pin g and the bottom one g_bottom.
    """
    if kind not in ("n", "p"):
        raise ValueError(f"transistor kind must be 'n' or 'p', got {kind!r}")
    if gate not in GATE_SIDES:
        raise ValueError(f"gate side must be 'top', 'bottom' or 'both', got {gate!r}")
    check_mos_params(fingers, width, length)

    pitch = finger_pitch(length)
    name = f"{kind}mos_f{fingers}_w{width}_l{length}_{GATE_SIDES[gate]}"
    drawing = Drawing(name)
    licon = nm("licon.1")
    half = licon // 2

    # a gate contact keeps further from p-diffusion than from n-diffusion
    gate_gap = half + (nm("licon.14") if kind == "n" else nm("licon.9 + psdm.5a"))
    diff_y = max(DIFF_Y, GATE_ROW_Y + gate_gap)

    # diffusion and its implant
    end = half + nm("licon.5a")
    diff_top = diff_y + width
    total = fingers * pitch
    drawing.add("diff", -end, diff_y, total + end, diff_top)
    implant = "nsdm" if kind == "n" else "psdm"
    grow = nm("nsd.5a") if kind == "n" else nm("psd.5a")
    drawing.add(implant, -end - grow, diff_y - grow, total + end + grow, diff_top + grow)
    if kind == "p":
        well = nm("diff/tap.8")
        drawing.add("nwell", -end - well, diff_y - well, total + end + well, diff_top + well)

    # gate rows sit on the row grid
    top_row = ROW * math.ceil((diff_top + max(300, gate_gap)) / ROW)
    height = top_row + ROW
    drawing.size = (total, height)

    # diffusion contacts, li1 and met1 stripes
    li_end = nm("li.5")
    cut_lo = diff_y + li_end
    cut_hi = diff_top - li_end
    cuts = cut_centres(cut_lo, cut_hi, licon, nm("licon.2"))
    mcon = nm("ct.1_a")
    met1_half = 130
    for region in range(fingers + 1):
        x = region * pitch
        for y in cuts:
            drawing.add("licon1", x - half, y - half, x + half, y + half)
        li_y0 = cuts[0] - half - li_end
        li_y1 = cuts[-1] + half + li_end
        drawing.add("li1", x - half, li_y0, x + half, li_y1)
        end_m1 = nm("m1.5")
        for y in cut_centres(li_y0 + end_m1, li_y1 - end_m1, mcon, nm("ct.2")):
            drawing.add("mcon", x - half, y - half, x + half, y + half)
        drawing.pins[f"sd{region}"] = drawing.add("met1", x - met1_half, li_y0, x + met1_half, li_y1)

    # poly fingers, the gate bars and their contacts
    bar_half = half + nm("licon.8")
    cap = nm("poly.8")
    if fingers == 1:
        contacts_x = [pitch // 2]
    else:
        contacts_x = [region * pitch for region in range(1, fingers, 2)]
    finger_x = [(index * 2 + 1) * pitch // 2 for index in range(fingers)]
    low = GATE_ROW_Y - bar_half if gate != "top" else diff_y - cap
    high = top_row + bar_half if gate != "bottom" else diff_top + cap
    for x in finger_x:
        drawing.add("poly", x - length // 2, low, x + length // 2, high)
    sides = {"top": [("g", top_row)], "bottom": [("g", GATE_ROW_Y)],
             "both": [("g", top_row), ("g_bottom", GATE_ROW_Y)]}[gate]
    for pin, gate_y in sides:
        poly_side = half + nm("licon.8a")
        bar_x0 = min(finger_x[0] - length // 2, contacts_x[0] - poly_side)
        bar_x1 = max(finger_x[-1] + length // 2, contacts_x[-1] + poly_side)
        drawing.add("poly", bar_x0, gate_y - bar_half, bar_x1, gate_y + bar_half)
        npc_grow = 100
        drawing.add("npc", contacts_x[0] - half - npc_grow, gate_y - half - npc_grow,
                    contacts_x[-1] + half + npc_grow, gate_y + half + npc_grow)
        for x in contacts_x:
            drawing.add("licon1", x - half, gate_y - half, x + half, gate_y + half)
            drawing.add("mcon", x - half, gate_y - half, x + half, gate_y + half)
        pad_side = half + 90
        drawing.add("li1", contacts_x[0] - pad_side, gate_y - half, contacts_x[-1] + pad_side, gate_y + half)
        m1_side = half + nm("m1.5")
        drawing.pins[pin] = drawing.add("met1", contacts_x[0] - m1_side, gate_y - 115,
                                        contacts_x[-1] + m1_side, gate_y + 115)
    return drawing


def tap(kind, columns):
    """A body tap strip `columns` columns long, contacted to a met1 line at y = ROW."""
    if kind not in ("n", "p"):
        raise ValueError(f"tap kind must be 'n' or 'p', got {kind!r}")
    if isinstance(columns, bool) or not isinstance(columns, int) or columns < 2:
        raise ValueError(f"a tap needs at least 2 columns, got {columns!r}")
    name = f"{kind}tap_c{columns}"
    drawing = Drawing(name)
    length = columns * COLUMN
    drawing.size = (length, 2 * ROW)
    licon = nm("licon.1")
    half = licon // 2
    edge = nm("licon.7")
    y = ROW
    tap_half = half + edge
    drawing.add("tap", 0, y - tap_half, length, y + tap_half)
    implant = "psdm" if kind == "p" else "nsdm"
    grow = nm("psd.5a") if kind == "p" else nm("nsd.5a")
    drawing.add(implant, -grow, y - tap_half - grow, length + grow, y + tap_half + grow)
    if kind == "n":
        well = nm("diff/tap.10")
        drawing.add("nwell", -well, y - tap_half - well, length + well, y + tap_half + well)
    cuts = cut_centres(edge, length - edge, licon, nm("licon.2"))
    for x in cuts:
        drawing.add("licon1", x - half, y - half, x + half, y + half)
    li_x0 = cuts[0] - half - nm("li.5")
    li_x1 = cuts[-1] + half + nm("li.5")
    drawing.add("li1", li_x0, y - half, li_x1, y + half)
    end_m1 = nm("m1.5")
    for x in cut_centres(li_x0 + end_m1, li_x1 - end_m1, nm("ct.1_a"), nm("ct.2")):
        drawing.add("mcon", x - half, y - half, x + half, y + half)
    drawing.pins["b"] = drawing.add("met1", li_x0, y - 115, li_x1, y + 115)
    return drawing


def via_stack(name, cut, size, lower, lower_pad, upper, upper_pad):
    """A single cut centred on the origin with its landing pads on both layers."""
    drawing = Drawing(name)
    half = size // 2
    drawing.add(cut, -half, -half, half, half)
    drawing.add(lower, -lower_pad[0] // 2, -lower_pad[1] // 2, lower_pad[0] // 2, lower_pad[1] // 2)
    drawing.add(upper, -upper_pad[0] // 2, -upper_pad[1] // 2, upper_pad[0] // 2, upper_pad[1] // 2)
    return drawing


def mcon_via():
    size = nm("ct.1_a")
    return via_stack("via_mcon", "mcon", size, "li1", (size, size + 2 * 90),
                     "met1", (size + 2 * nm("791_m1.4"), size + 2 * nm("m1.5")))


def via1():
    size = nm("via.1a_a")
    return via_stack("via_1", "via", size, "met1", (size + 2 * nm("via.4a"), size + 2 * nm("via.5a")),
                     "met2", (size + 2 * nm("m2.5"), size + 2 * nm("m2.4")))


def via2():
    size = nm("via2.1a_a")
    return via_stack("via_2", "via2", size, "met2", (size + 2 * nm("via2.5"), size + 2 * nm("via2.4")),
                     "met3", (size + 2 * nm("m3.4"), size + 2 * nm("m3.4")))


# res_xhigh_po comes in these body widths only (the kit's model subcircuits)
XHIGH_PO_WIDTHS = (350, 690, 1410, 2850, 5730)
XHIGH_PO_MODELS = {350: "0p35", 690: "0p69", 1410: "1p41", 2850: "2p85", 5730: "5p73"}

# Magic writes resistor contact slots 0.52 um apart, which also meets the contact-count rule
RES_SLOT_SPACE = 520
RES_GAP = 500  # least space between neighbouring resistor bodies in an array


def xhigh_po_pitch(width):
    """Unit pitch of a resistor array: an even number of columns, so the body centre is on a column."""
    return 2 * COLUMN * math.ceil((width + RES_GAP) / (2 * COLUMN))


def xhigh_po(width, length):
    """One res_xhigh_po unit standing upright: heads at the bottom (pin r0) and top (pin r1).

    The poly starts at y = 0. The model's l is the length of the resistor marker, which
    reaches from one contact row to the other, as Magic reads it back.
    """
    for name, value in (("width", width), ("length", length)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise TypeError(f"resistor {name} must be an integer (nm), got {value!r}")
    if width not in XHIGH_PO_WIDTHS:
        raise ValueError(f"res_xhigh_po width {width} nm is not one of {XHIGH_PO_WIDTHS}")
    if length < 500 or length % 10:
        raise ValueError(f"res_xhigh_po length {length} nm must be at least 500 nm on a 10 nm grid")

    pitch = xhigh_po_pitch(width)
    name = f"xhigh_po_w{width}_l{length}"
    drawing = Drawing(name)
    head = nm("licon.1c + li.5")
    border = nm("li.5")
    slot_width = nm("licon.1b + 2 * li.5") - 2 * border
    slot_length = head - 2 * border
    marker = border  # the marker reaches the contact's inner edge
    total = length + 2 * (head - marker)
    x0 = (pitch - width) // 2
    x1 = x0 + width

    # poly, its marker, implants and nitride cut; the implants fill the pitch so that units in a row merge
    drawing.add("poly", x0, 0, x1, total)
    drawing.add("polyres", x0, head - marker, x1, total - head + marker)
    drawing.add("psdm", 0, -nm("psd.5a"), pitch, total + nm("psd.5a"))
    drawing.add("npc", 0, -95, pitch, total + 95)
    urpm_grow = 200
    middle = (x0 + x1) // 2
    half = max(pitch, nm("urpm.1a")) // 2
    drawing.add("urpm", middle - half, -urpm_grow, middle + half, total + urpm_grow)

    # contact slots, li1 and met1 on each head
    count = (width - 2 * border + RES_SLOT_SPACE) // (slot_width + RES_SLOT_SPACE)
    span = count * slot_width + (count - 1) * RES_SLOT_SPACE
    first = x0 + (width - span) // 2
    first -= first % 5
    for pin, y0 in (("r0", border), ("r1", total - head + border)):
        for index in range(count):
            x = first + index * (slot_width + RES_SLOT_SPACE)
            drawing.add("licon1", x, y0, x + slot_width, y0 + slot_length)
        # li1 covers the whole head, which is how Magic reads a resistor contact back
        li_x0, li_x1 = min(x0, first - border), max(x1, first + span + border)
        li_y0, li_y1 = y0 - border, y0 + slot_length + border
        drawing.add("li1", li_x0, li_y0, li_x1, li_y1)
        mcon = nm("ct.1_a")
        inset_x, inset_y = nm("791_m1.4"), nm("m1.5")
        for x in cut_centres(li_x0 + inset_x, li_x1 - inset_x, mcon, nm("ct.2")):
            for y in cut_centres(li_y0 + inset_y, li_y1 - inset_y, mcon, nm("ct.2")):
                drawing.add("mcon", x - mcon // 2, y - mcon // 2, x + mcon // 2, y + mcon // 2)
        drawing.pins[pin] = drawing.add("met1", li_x0, li_y0, li_x1, li_y1)

    drawing.size = (pitch, ROW * math.ceil(total / ROW))
    return drawing


def ring_width():
    """Width of a tap ring: one contact and its tap enclosure on both sides."""
    return nm("licon.1") + 2 * nm("licon.7")


def ring(kind, width, height):
    """A closed tap ring around the hole (0, 0)-(width, height), contacted to a met1 ring.

    A p ring is tap in psdm on the substrate; an n ring is tap in nsdm with an n-well that
    covers the ring and the whole hole, for the PMOS devices it wraps.
    """
    if kind not in ("n", "p"):
        raise ValueError(f"ring kind must be 'n' or 'p', got {kind!r}")
    for name, value in (("width", width), ("height", height)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1000 or value % 5:
            raise ValueError(f"ring {name} {value!r} nm must be at least 1000 nm on the 5 nm grid")
    drawing = Drawing(f"{kind}ring_{width}x{height}")
    band = ring_width()
    centre = band // 2

    def frame(layer, inner, outer):
        """Four sides from `inner` outside the hole to `outer`, overlapping at the corners."""
        drawing.add(layer, -outer, -outer, width + outer, -inner)
        drawing.add(layer, -outer, height + inner, width + outer, height + outer)
        drawing.add(layer, -outer, -inner, -inner, height + inner)
        drawing.add(layer, width + inner, -inner, width + outer, height + inner)

    frame("tap", 0, band)
    implant, grow = ("psdm", nm("psd.5a")) if kind == "p" else ("nsdm", nm("nsd.5a"))
    frame(implant, -grow, band + grow)
    if kind == "n":
        well = nm("diff/tap.10") + band
        drawing.add("nwell", -well, -well, width + well, height + well)

    # contacts along the horizontal sides run into the corners, the vertical ones stop short
    licon, mcon = nm("licon.1"), nm("ct.1_a")
    along = {"licon1": (licon, nm("licon.2")), "mcon": (mcon, nm("ct.2"))}
    for cut, (size, space) in along.items():
        half = size // 2
        for y in (-centre, height + centre):
            for x in cut_centres(-band + nm("licon.7"), width + band - nm("licon.7"), size, space):
                drawing.add(cut, x - half, y - half, x + half, y + half)
        for x in (-centre, width + centre):
            for y in cut_centres(-centre + half + space, height + centre - half - space, size, space):
                drawing.add(cut, x - half, y - half, x + half, y + half)

    # li1 and met1 rings on the centre line
    end = nm("licon.7") - nm("li.5")
    for layer, half in (("li1", licon // 2), ("met1", 115)):
        drawing.add(layer, -band + end, -centre - half, width + band - end, -centre + half)
        drawing.add(layer, -band + end, height + centre - half, width + band - end, height + centre + half)
        drawing.add(layer, -centre - half, -band + end, -centre + half, height + band - end)
        drawing.add(layer, width + centre - half, -band + end, width + centre + half, height + band - end)
    drawing.pins["ring"] = drawing.boxes[-4]
    drawing.size = (width + 2 * band, height + 2 * band)
    return drawing
