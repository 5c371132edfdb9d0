"""SKY130 GDS layer numbers (layer, datatype), in one place.

Source: /work/shared/TOOLCHAIN.md section 3 (from Magic's sky130A.tech cifinput and the KLayout deck).
"""
# drawing layers
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
HVTP = (78, 44)
LVTN = (125, 44)
RPM = (86, 20)
URPM = (79, 20)
POLYRES = (66, 13)     # poly.res: marks the resistor body of res_high_po
DIFFRES = (65, 13)
AREAID_SC = (81, 4)
PR_BOUNDARY = (235, 4)

# pin (16) and label (5) purposes of routing layers
PIN = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}
LABEL = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
SUB_PIN = (122, 16)
SUB_LABEL = (64, 59)

# routing layer names -> drawing layer
ROUTING = {"li1": LI1, "met1": MET1, "met2": MET2, "met3": MET3}


def index(layout, lp):
    """klayout layer index of (layer, datatype) lp in layout (created on first use)."""
    import klayout.db as db
    return layout.layer(db.LayerInfo(lp[0], lp[1]))
