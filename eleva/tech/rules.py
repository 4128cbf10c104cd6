# Design rules in nm, keyed by the rule names of the kit's KLayout deck or Magic's tech file
RULES = {
    "difftap.1": 150,   # diff width
    "difftap.3": 270,   # diff and tap spacing
    "poly.1a": 150,     # poly width
    "poly.2": 210,      # poly spacing
    "poly.4": 75,       # poly on field to diff
    "poly.7": 250,      # diff overhang of gate
    "poly.8": 130,      # poly overhang of gate
    "licon.1": 170,     # contact size
    "licon.2": 170,     # contact spacing
    "licon.5a": 40,     # diff enclosure of contact
    "licon.5c": 60,     # diff enclosure of contact, one direction
    "licon.7": 120,     # tap enclosure of contact, one direction
    "licon.8": 50,      # poly enclosure of contact
    "licon.8a": 80,     # poly enclosure of contact, one direction
    "licon.11": 55,     # diff contact to gate
    "licon.14": 190,    # poly contact to diff
    "li.1": 170,        # li width
    "li.3": 170,        # li spacing
    "li.5": 80,         # li enclosure of contact, one direction
    "mcon.1": 170,      # mcon size
    "ct.2": 190,        # mcon spacing
    "m1.1": 140,        # met1 width
    "m1.2": 140,        # met1 spacing
    "m1.4": 30,         # met1 enclosure of mcon
    "m1.5": 60,         # met1 enclosure of mcon, one direction
    "via.1a_a": 150,    # via size
    "via.2": 170,       # via spacing
    "via.4a": 55,       # met1 enclosure of via
    "via.5a": 85,       # met1 enclosure of via, one direction
    "m2.1": 140,        # met2 width
    "m2.2": 140,        # met2 spacing
    "m2.4": 55,         # met2 enclosure of via
    "m2.5": 85,         # met2 enclosure of via, one direction
    "via2.1a_a": 200,   # via2 size
    "diff/tap.8": 180,  # n-well enclosure of p diffusion
    "diff/tap.10": 180, # n-well enclosure of n tap
    "nsd.5a": 125,      # implant enclosure of diff
    "nsdm.2": 380,      # implant width
    "lvtn.1a": 380,     # lvtn width
}


def rule(name):
    return RULES[name]
