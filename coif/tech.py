"""SKY130 layers and rule values."""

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
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "poly_res": (66, 13),
}

# label and pin datatypes of the routing layers
LABEL = {
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}
PIN = {
    "li": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
}

# database unit is 1 nm; every vertex lies on the 5 nm manufacturing grid
DBU_UM = 1e-3
GRID = 5

# Rule values in nm, under the names that Magic's sky130A.tech and the
# KLayout deck sky130A_mr.drc print.
RULES = {
    "diff/tap.1": 150,      # diffusion and tap width
    "diff/tap.2": 420,      # transistor width
    "diff/tap.3": 270,      # diffusion and tap spacing
    "diff/tap.8": 180,      # nwell enclosure of p-diffusion
    "diff/tap.9": 340,      # n-diffusion spacing to nwell
    "diff/tap.10": 180,     # nwell enclosure of n-tap
    "diff/tap.11": 130,     # p-tap spacing to nwell
    "nwell.1": 840,
    "nwell.2a": 1270,
    "poly.1a": 150,
    "poly.2": 210,
    "poly.4": 75,           # poly spacing to diffusion
    "poly.5": 55,           # poly spacing to tap
    "poly.7": 250,          # diffusion extension past the gate
    "poly.8": 130,          # poly extension past the diffusion
    "licon.1": 170,
    "licon.2": 170,
    "licon.4": 90,          # diffusion contact spacing to npc
    "licon.5a": 40,         # diffusion enclosure of its contact
    "licon.5c": 60,         # the same, in one direction
    "licon.7": 120,         # tap enclosure of its contact, in one direction
    "licon.8": 50,          # poly enclosure of a poly contact
    "licon.8a": 80,         # the same, in one direction
    "licon.11": 55,         # diffusion contact to gate
    "licon.14": 190,        # poly contact to diffusion
    "licon.15": 100,        # npc enclosure of a poly contact
    "npc.1": 270,
    "npc.2": 270,
    "nsd.1": 380,           # implant width
    "nsd.2": 380,           # implant spacing
    "nsd.5a": 125,          # implant enclosure of diffusion or tap
    "li.1": 170,
    "li.3": 170,
    "li.5": 80,             # li enclosure of licon, in one direction
    "mcon.1": 170,
    "mcon.2": 190,
    "met1.1": 140,
    "met1.2": 140,
    "met1.4": 30,           # met1 enclosure of mcon
    "met1.5": 60,           # the same, in one direction
    "met1.6": 83000,        # met1 area, nm2
    "via.1a": 150,
    "via.2": 170,
    "via.4a": 55,           # met1 enclosure of via
    "via.5a": 85,           # the same, in one direction
    "met2.1": 140,
    "met2.2": 140,
    "met2.4": 55,           # met2 enclosure of via
    "met2.5": 85,           # the same, in one direction
    "via2.1a": 200,
    "via2.2": 200,
    "via2.4": 40,           # met2 enclosure of via2
    "via2.5": 85,           # the same, in one direction
    "met3.1": 300,
    "met3.2": 300,
    "met3.4": 65,           # met3 enclosure of via2
    "via3.1": 200,
    "via3.2": 200,
    "via3.4": 60,           # met3 enclosure of via3
    "via3.5": 90,           # the same, in one direction
    "met4.1": 300,
    "met4.2": 300,
    "met4.3": 65,           # met4 enclosure of via3
    "capm.1": 1000,
    "capm.2a": 840,
    "capm.3": 140,          # met3 enclosure of capm
    "capm.4": 140,          # capm enclosure of via3
    "capm.5": 140,          # capm spacing to via3
    "licon.1b": 190,        # poly resistor contact width
    "licon.1c": 2000,       # poly resistor contact length
    "licon.2b": 350,        # poly resistor contact spacing
    "poly.9": 480,          # poly resistor spacing to poly and diffusion
    "P+ poly.1a": 350,      # res_high_po body width, as Magic reads the body
    "rpm.1a": 1270,
    "rpm.3": 200,           # rpm enclosure of the resistor poly
    "LU.2": 15000,          # n-diffusion distance to a p-tap
    "LU.3": 15000,          # p-diffusion distance to an n-tap
}


def rule(name):
    return RULES[name]


# cut layers with their metal below and above
CUTS = {
    "licon": ("licon.1", "licon.2"),
    "mcon": ("mcon.1", "mcon.2"),
    "via": ("via.1a", "via.2"),
    "via2": ("via2.1a", "via2.2"),
    "via3": ("via3.1", "via3.2"),
}

# Enclosures of the res_high_po poly that no rule names; these are the
# values Magic's GDS output of sky130A.tech draws for the device.
RES_PSDM_ENCLOSURE = 110
RES_NPC_ENCLOSURE = 95
RES_CONTACT_SPACE = 520     # wider than licon.2b, as Magic's slots are

# res_high_po widths of the kit, in nm, with their model suffixes
RES_WIDTHS = {350: "0p35", 690: "0p69", 1410: "1p41", 2850: "2p85", 5730: "5p73"}

# kit model names
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RES_HIGH_PO = "sky130_fd_pr__res_high_po"
CAP_MIM = "sky130_fd_pr__cap_mim_m3_1"
