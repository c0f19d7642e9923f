"""Design rules that the generators use, named as in the kit's rule decks.

Each entry gives the deck that states it (the KLayout deck
libs.tech/klayout/drc/sky130A_mr.drc or the Magic technology file
libs.tech/magic/sky130A.tech) and its value in um or um2. The test
tests/test_tech.py reads both decks and compares every value.
"""

KLAYOUT_DECK = "libs.tech/klayout/drc/sky130A_mr.drc"
MAGIC_TECH = "libs.tech/magic/sky130A.tech"

# name: (deck, value)
RULES = {
    # diffusion and tap
    "difftap.1_a": ("klayout", 0.15),     # diff width
    "difftap.1_c": ("klayout", 0.15),     # tap width
    "difftap.3": ("klayout", 0.27),       # diff and tap spacing
    "diff/tap.8": ("magic", 0.18),        # nwell enclosure of p-diff
    "diff/tap.9": ("magic", 0.34),        # n-diff to nwell
    "diff/tap.10": ("magic", 0.18),       # nwell enclosure of n-tap
    "diff/tap.11": ("magic", 0.13),       # p-tap to nwell
    "nwell.1": ("klayout", 0.84),
    "nwell.2a": ("klayout", 1.27),
    # implants
    "nsdm.1": ("klayout", 0.38),          # spacing
    "nsdm.2": ("klayout", 0.38),          # width
    "psdm.1": ("klayout", 0.38),
    "psdm.2": ("klayout", 0.38),
    "nsd.5a": ("magic", 0.125),           # implant edge beyond its diffusion
    "psd.5a": ("magic", 0.125),
    "npc.1": ("klayout", 0.27),
    "npc.2": ("klayout", 0.27),
    # poly
    "poly.1a": ("klayout", 0.15),
    "poly.2": ("klayout", 0.21),
    "poly.4": ("magic", 0.075),           # poly to diffusion
    "poly.5": ("magic", 0.055),           # poly to tap
    "poly.7": ("magic", 0.25),            # diffusion beyond the gate
    "poly.8": ("magic", 0.13),            # poly end cap beyond diffusion
    "poly.9": ("magic", 0.48),            # poly resistor to diffusion and to other poly
    # poly resistor implant and its contacts
    "urpm.1a": ("klayout", 1.27),
    "urpm.2": ("klayout", 0.84),
    "licon.1b + 2 * li.5": ("magic", 0.35),   # resistor contact with its li1 enclosure, across
    "licon.1c + li.5": ("magic", 2.16),       # resistor head beyond the body
    # local interconnect contact
    "licon.1": ("magic", 0.17),           # size
    "licon.2": ("klayout", 0.17),         # spacing
    "licon.4": ("klayout", 0.09),         # diffusion contact to npc
    "licon.5a": ("magic", 0.04),          # diffusion enclosure
    "licon.5c": ("magic", 0.06),          # diffusion enclosure, one direction
    "licon.7": ("magic", 0.12),           # tap enclosure, one direction
    "licon.8": ("magic", 0.05),           # poly enclosure
    "licon.8a": ("magic", 0.08),          # poly enclosure, one direction
    "licon.11": ("magic", 0.055),         # diffusion contact to gate
    "licon.14": ("magic", 0.19),          # poly contact to diffusion
    "licon.9 + psdm.5a": ("magic", 0.235),  # poly contact to p-diffusion
    # local interconnect
    "li.1": ("klayout", 0.17),
    "li.3": ("klayout", 0.17),
    "li.5": ("klayout", 0.08),            # enclosure of licon, one direction
    "li.6": ("klayout", 0.0561),          # area
    # mcon and met1
    "ct.1_a": ("klayout", 0.17),          # mcon size
    "ct.2": ("klayout", 0.19),
    "791_m1.4": ("klayout", 0.03),        # met1 enclosure of mcon
    "m1.5": ("klayout", 0.06),            # met1 enclosure of mcon, one direction
    "m1.1": ("klayout", 0.14),
    "m1.2": ("klayout", 0.14),
    "m1.6": ("klayout", 0.083),
    # via and met2
    "via.1a_a": ("klayout", 0.15),
    "via.2": ("klayout", 0.17),
    "via.4a": ("klayout", 0.055),         # met1 enclosure
    "via.5a": ("klayout", 0.085),         # met1 enclosure, one direction
    "m2.1": ("klayout", 0.14),
    "m2.2": ("klayout", 0.14),
    "m2.4": ("klayout", 0.055),
    "m2.5": ("klayout", 0.085),
    "m2.6": ("klayout", 0.0676),
    "met2.3b": ("magic", 3.005),          # met2 wider than this needs more space to its neighbours
    # via2 and met3
    "via2.1a_a": ("klayout", 0.2),
    "via2.2": ("klayout", 0.2),
    "via2.4": ("klayout", 0.04),          # met2 enclosure
    "via2.5": ("klayout", 0.085),         # met2 enclosure on two adjacent edges, as the deck checks it
    "m3.1": ("klayout", 0.3),
    "m3.2": ("klayout", 0.3),
    "m3.4": ("klayout", 0.065),           # met3 enclosure of via2
    "m3.6": ("klayout", 0.24),
    # MIM capacitor (capm over a met3 bottom plate)
    "capm.2a": ("klayout", 0.84),         # spacing
    "capm.2b": ("klayout", 1.2),          # spacing of bottom plates, each capm grown by capm.3
    "capm.3": ("klayout", 0.14),          # met3 enclosure of capm
    "capm.4": ("klayout", 0.14),          # capm enclosure of via3
    "capm.5": ("klayout", 0.14),          # capm to via3 outside it
    "capm.8 - via2.4": ("magic", 0.1),    # capm to via2, Magic's via2 being the cut grown by via2.4
    "capm.11": ("magic", 1.34),           # capm to unrelated met3; the KLayout deck's 0.5 is looser
    # via3 and met4
    "via3.1_a": ("klayout", 0.2),
    "via3.2": ("klayout", 0.2),
    "via3.5": ("klayout", 0.09),          # met3 enclosure on two adjacent edges
    "m4.3": ("klayout", 0.065),           # met4 enclosure of via3
    "m4.5ab": ("klayout", 0.4),           # spacing to met4 wider than 3 um
}


def rule(name):
    """Value of a rule in um (um2 for areas)."""
    if name not in RULES:
        raise KeyError(f"no sky130 rule named {name!r}")
    return RULES[name][1]


def nm(name):
    """Value of a length rule in integer nm."""
    return int(round(rule(name) * 1000))
