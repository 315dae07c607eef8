"""SKY130 layout rules and layers."""

# GDS layer and datatype of each drawn layer
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "boundary": (235, 4),
}

# label and pin purposes of the routing layers
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

# Minimum values in nm, keyed by the kit's rule names. Each entry is
# (value, meaning) so that a drawing step can cite the rule it keeps.
RULES = {
    "nwell.1": (840, "nwell width"),
    "nwell.2a": (1270, "nwell spacing"),
    "difftap.1": (150, "diff or tap width"),
    "difftap.2": (420, "transistor width"),
    "difftap.3": (270, "diff or tap spacing"),
    "difftap.8": (180, "nwell enclosure of P+ diff"),
    "difftap.9": (340, "N+ diff spacing to nwell"),
    "difftap.10": (180, "nwell enclosure of N+ tap"),
    "difftap.11": (130, "P+ tap spacing to nwell"),
    "poly.1a": (150, "poly width"),
    "poly.2": (210, "poly spacing"),
    "poly.4": (75, "poly spacing to diff"),
    "poly.5": (55, "poly spacing to tap"),
    "poly.7": (250, "diff extension past the gate"),
    "poly.8": (130, "poly extension past diff"),
    "licon.1": (170, "licon size"),
    "licon.2": (170, "licon spacing"),
    "licon.4": (90, "diff licon spacing to npc"),
    "licon.5a": (40, "diff enclosure of licon"),
    "licon.5c": (60, "diff enclosure of licon in one direction"),
    "licon.7": (120, "tap enclosure of licon in one direction"),
    "licon.8": (50, "poly enclosure of licon"),
    "licon.8a": (80, "poly enclosure of licon in one direction"),
    "licon.9": (110, "poly licon spacing to psdm"),
    "licon.11": (55, "diff licon spacing to gate"),
    "licon.14": (190, "poly licon spacing to diff"),
    "licon.15": (100, "npc enclosure of poly licon"),
    "npc.1": (270, "npc width"),
    "npc.2": (270, "npc spacing"),
    "nsd.1": (380, "nsdm width"),
    "nsd.2": (380, "nsdm spacing"),
    "nsd.5a": (125, "nsdm enclosure of diff"),
    "psd.5a": (125, "psdm enclosure of diff"),
    "li.1": (170, "li width"),
    "li.3": (170, "li spacing"),
    "li.5": (80, "li enclosure of licon in one direction"),
    "li.6": (56100, "li area in nm2"),
    "ct.1": (170, "mcon size"),
    "ct.2": (190, "mcon spacing"),
    "m1.1": (140, "met1 width"),
    "m1.2": (140, "met1 spacing"),
    "m1.4": (30, "met1 enclosure of mcon"),
    "m1.5": (60, "met1 enclosure of mcon in one direction"),
    "m1.6": (83000, "met1 area in nm2"),
    "via.1a": (150, "via1 size"),
    "via.2": (170, "via1 spacing"),
    "via.4a": (55, "met1 enclosure of via1"),
    "via.5a": (85, "met1 enclosure of via1 in one direction"),
    "m2.1": (140, "met2 width"),
    "m2.2": (140, "met2 spacing"),
    "m2.4": (55, "met2 enclosure of via1"),
    "m2.5": (85, "met2 enclosure of via1 in one direction"),
    "m2.6": (67600, "met2 area in nm2"),
    "via2.1a": (200, "via2 size"),
    "via2.2": (200, "via2 spacing"),
    "via2.4": (40, "met2 enclosure of via2"),
    "via2.5": (85, "met2 enclosure of via2 in one direction"),
    "m3.1": (300, "met3 width"),
    "m3.2": (300, "met3 spacing"),
    "m3.4": (65, "met3 enclosure of via2"),
    "m3.6": (240000, "met3 area in nm2"),
}

# manufacturing grid in nm
GRID = 5


def rule(name):
    """Value of one rule in nm."""
    try:
        return RULES[name][0]
    except KeyError:
        raise KeyError(f"no rule named {name!r} in the sky130 rule table") from None


def snap(value):
    """Round a length in nm up to the manufacturing grid."""
    return -(-int(round(value)) // GRID) * GRID
