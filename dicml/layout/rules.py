"""SKY130 design rules used by dicml's layout generators, each tagged with its rule ID.

Values are read from the kit's KLayout deck ($PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc)
and, for rules that deck does not check (enclosures, gate overhangs, well rules), from the rule IDs
quoted in Magic's sky130A.tech DRC section. All values in µm. Generators use the named constants
below, never bare numbers; `RULES` maps rule ID -> Rule for reports and tests.
"""
from __future__ import annotations

from dataclasses import dataclass

GRID = 0.005  # manufacturing grid (x.1b OFFGRID checks)


@dataclass(frozen=True)
class Rule:
    id: str
    value: float
    what: str


RULES: dict[str, Rule] = {}


def _r(rule_id: str, value: float, what: str) -> float:
    RULES[rule_id] = Rule(rule_id, value, what)
    return value


# wells
NWELL_W = _r("nwell.1", 0.84, "min nwell width")
NWELL_S = _r("nwell.2a", 1.27, "min nwell spacing")
NWELL_ENC_PDIFF = _r("difftap.8", 0.18, "nwell enclosure of p-diff")
NDIFF_S_NWELL = _r("difftap.9", 0.34, "n-diff spacing to nwell")
NWELL_ENC_NTAP = _r("difftap.10", 0.18, "nwell enclosure of n-tap")
PTAP_S_NWELL = _r("difftap.11", 0.13, "p-tap spacing to nwell")
# diffusion / tap
DIFF_W = _r("difftap.1", 0.15, "min diff/tap width")
DIFF_S = _r("difftap.3", 0.27, "min diff/tap spacing")
# poly
POLY_W = _r("poly.1a", 0.15, "min poly width (= min L)")
POLY_S = _r("poly.2", 0.21, "min poly spacing")
POLY_S_DIFF = _r("poly.4", 0.075, "poly on field spacing to diff")
POLY_S_TAP = _r("poly.5", 0.055, "poly spacing to diffusion tap")
DIFF_EXT_GATE = _r("poly.7", 0.25, "diff extension beyond gate")
POLY_EXT_GATE = _r("poly.8", 0.13, "poly endcap beyond diff")
# licon
LICON_W = _r("licon.1", 0.17, "licon size (square)")
LICON_RES_W = _r("licon.1b", 0.19, "res_high_po head licon width")
LICON_RES_L = _r("licon.1c", 2.0, "res_high_po head licon length")
LICON_S = _r("licon.2", 0.17, "licon spacing")
DIFF_ENC_LICON = _r("licon.5a", 0.04, "diff enclosure of licon")
DIFF_ENC_LICON_1D = _r("licon.5c", 0.06, "diff enclosure of licon, one direction")
TAP_ENC_LICON_1D = _r("licon.7", 0.12, "tap enclosure of licon, one direction")
POLY_ENC_LICON = _r("licon.8", 0.05, "poly enclosure of licon")
POLY_ENC_LICON_1D = _r("licon.8a", 0.08, "poly enclosure of licon, one direction")
LICON_S_GATE = _r("licon.11", 0.055, "diff licon spacing to gate")
PLICON_S_DIFF = _r("licon.14", 0.19, "poly licon spacing to diff")
NPC_ENC_PLICON = _r("licon.15", 0.1, "npc enclosure of poly licon")
DLICON_S_NPC = _r("licon.4", 0.09, "diff licon spacing to npc")
PLICON_S_PDIFF = _r("licon.9", 0.235, "poly licon spacing to p-diff (licon.9 + psdm.5a)")
NPC_W = _r("npc.1", 0.27, "min npc width")
# implants
SDM_ENC_DIFF = _r("nsd.5a", 0.125, "n/psdm enclosure of diff/tap")
SDM_W = _r("nsdm.2", 0.38, "min n/psdm width")
SDM_S = _r("nsdm.1", 0.38, "min n/psdm spacing")
LVTN_ENC_GATE = _r("lvtn.4b", 0.18, "min enclosure of a low-threshold gate by lvtn")
LVTN_W = _r("lvtn.1a", 0.38, "min lvtn width")
LVTN_S = _r("lvtn.2", 0.38, "min lvtn spacing")
LVTN_S_FET = _r("lvtn.3a", 0.36, "min spacing of a low-threshold FET to a standard FET")
# local interconnect
LI_W = _r("li.1", 0.17, "min li width")
LI_S = _r("li.3", 0.17, "min li spacing")
LI_ENC_LICON_1D = _r("li.5", 0.08, "li enclosure of licon, two adjacent edges")
LI_AREA = _r("li.6", 0.0561, "min li area")
# mcon / met1
MCON_W = _r("ct.1", 0.17, "mcon size")
MCON_S = _r("ct.2", 0.19, "mcon spacing")
M1_W = _r("m1.1", 0.14, "min met1 width")
M1_S = _r("m1.2", 0.14, "min met1 spacing")
M1_ENC_MCON = _r("m1.4", 0.03, "met1 enclosure of mcon")
M1_ENC_MCON_1D = _r("m1.5", 0.06, "met1 enclosure of mcon, two adjacent edges")
M1_AREA = _r("m1.6", 0.083, "min met1 area")
# via / met2
VIA_W = _r("via.1a", 0.15, "via size")
VIA_S = _r("via.2", 0.17, "via spacing")
M1_ENC_VIA = _r("via.4a", 0.055, "met1 enclosure of via")
M1_ENC_VIA_1D = _r("via.5a", 0.085, "met1 enclosure of via, two adjacent edges")
M2_W = _r("m2.1", 0.14, "min met2 width")
M2_S = _r("m2.2", 0.14, "min met2 spacing")
M2_ENC_VIA = _r("m2.4", 0.055, "met2 enclosure of via")
M2_ENC_VIA_1D = _r("m2.5", 0.085, "met2 enclosure of via, two adjacent edges")
M2_AREA = _r("m2.6", 0.0676, "min met2 area")
# precision poly resistor
RPM_W = _r("rpm.1a", 1.27, "min rpm width")
RPM_S = _r("rpm.2", 0.84, "min rpm spacing")
RPM_ENC_POLY = _r("rpm.3", 0.2, "rpm enclosure of precision poly")
RES_S_POLY = _r("rpm.7", 0.4, "precision resistor to unrelated poly (rpm.3 + rpm.7, Magic)")
RES_S_NDIFF = _r("rpm.6", 0.525, "precision resistor to n+ diff (rpm.3 + rpm.6 + nsd.5a, Magic)")
RES_S_DIFF = _r("poly.9", 0.48, "precision resistor to diffusion")
# Magic's rule text quotes 2.16 for the head; the drawn head is licon.1c + licon.8a = 2.08 beyond
# POLYRES, exactly as Magic's own res_high_po generator draws it (Magic DRC and extraction pass).
RES_HEAD_EXT = _r("licon.1c+li.5", 2.16, "poly contact extends poly resistor (Magic rule text)")
# res_high_po marker enclosures used by Magic's xhrpoly generator (sky130::sky130_fd_pr__res_high_po_draw)
RES_PSDM_ENC = _r("psd.xhrpoly", 0.11, "psdm enclosure of res_high_po poly (Magic generator)")
RES_NPC_ENC = _r("npc.xhrpoly", 0.095, "npc enclosure of res_high_po poly (Magic tech: xpc surrounds by 0.095)")
# latch-up
LU_TAP_DIST = _r("LU.2", 15.0, "n-diff must be within this distance of a p-tap")
# Magic grows the tap reach in steps no wider than an N-well (p-tap, nwell.1) or an N-well gap
# (n-tap, nwell.2a) so the reach never jumps a well; dicml checks its placements the same way
LU_STEP_PTAP = NWELL_W
LU_STEP_NTAP = NWELL_S

# Conventions dicml adds (not kit rules); named so generators carry no bare numbers.
SAFE = 0.02            # extra margin added to minimum spacings that Magic and KLayout round differently
ROUTE_PITCH = 0.5      # router track pitch
LU_MARGIN = 1.0        # the placer keeps every diffusion this much inside the LU.2/LU.3 reach


def snap(x: float, grid: float = GRID) -> float:
    """Round x (µm) to the manufacturing grid."""
    return round(round(x / grid) * grid, 6)


def snap_up(x: float, grid: float = GRID) -> float:
    import math
    return round(math.ceil(x / grid - 1e-9) * grid, 6)


# met1/met2 landing pad of a via1: 0.085 enclosure on all sides covers via.4a/via.5a/m2.4/m2.5
VIA_PAD = snap(VIA_W + 2 * M1_ENC_VIA_1D)                 # 0.32
MCON_PAD = snap(MCON_W + 2 * M1_ENC_MCON_1D)              # 0.29 (met1 over an mcon)
LICON_PAD = snap(LICON_W + 2 * LI_ENC_LICON_1D)           # 0.33 (li over a licon, also poly pad)

# Clearance from a block's bounding box (which includes its implants, wells and RPM) to the
# centre line of a guard-ring strip: covers poly.9 and psd.1 (res to tap 0.48 from the poly; RPM already
# extends 0.2 beyond it), difftap.3 + nsd.5a implant clearance, and m1.2 to the ring's met1.
# psdm of the ring against psdm of a resistor (nsdm.1/psdm.1 spacing) sets it:
# ring half width 0.205 + implant enclosure 0.125 + implant spacing 0.38.
GUARD_MARGIN = snap(max(RES_S_DIFF, (LICON_W + 2 * TAP_ENC_LICON_1D) / 2 + SDM_ENC_DIFF + SDM_S) + SAFE)  # 0.73
