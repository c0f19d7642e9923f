"""GDS layer map of the sky130 process, as the kit's KLayout map gives it."""

# (layer, datatype) of drawn shapes
DRAWING = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "urpm": (79, 20),
    "polyres": (66, 13),
    "boundary": (235, 4),
}

# drawn layers whose name in the kit's layer properties is not NAME.drawing
KIT_NAMES = {"urpm": "urpm", "polyres": "poly.res"}

# pin shapes and text labels of the conducting layers
PIN = {
    "li1": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
    "met5": (72, 16),
}
LABEL = {
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}

# layers that carry a net and may hold a port
METALS = ("met1", "met2", "met3", "met4")


def gds_layer(name, purpose="drawing"):
    """(layer, datatype) of a layer name and purpose; unknown names raise KeyError."""
    table = {"drawing": DRAWING, "pin": PIN, "label": LABEL}[purpose]
    if name not in table:
        raise KeyError(f"layer {name!r} has no {purpose} purpose in the sky130 map")
    return table[name]
