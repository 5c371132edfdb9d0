"""Device primitives drawn with klayout.db (the kit's PCells do not load).

Every function takes sizes in µm and returns a klayout.db Cell. Each cell carries its pin boxes
(terminal name -> list of met1 boxes, µm, in cell coordinates) as the cell property "pins"; read them
with `pins(cell)`. Pin bars are at least `rules.VIA_PAD` tall so a router can drop a via1 on them.

Device conventions (Magic extracts them as the kit devices; see tests/test_layout_primitives.py):
- MOS (nfet / pfet, and mos_fingers for several devices in one diffusion): vertical poly fingers
  over one horizontal diffusion; neighbouring fingers share their contact column (S D S D ...).
  Columns are li1 only and run on to their met1 bar: S columns to a bar below the device ("S"), D
  columns to a bar above it ("D"). The gates join a poly strap above the diffusion, contacted beyond
  one end of the diffusion, and an li1 riser carries the gate to a met1 bar ("G") above. Bar centres
  are on multiples of the router pitch. pfets draw their N-well; nfet bodies are the substrate.
- res_high_po: vertical poly body marked POLYRES/RPM/PSDM/NPC, contacted heads (0.19 x 2.0 licons,
  as Magic's xhrpoly), pins "A" (bottom head) and "B" (top head).
- Dummies (`tie=True`): G, D and S shorted on met1, one pin "B" (the placer ties it to the rail).
- Rings and strips: ptap_ring / ntap_ring (closed, contacted, met1 on top) and tap_strip.
"""
from __future__ import annotations

import json
import math

import klayout.db as db

from dicml import pdk
from dicml.layout import layers as L
from dicml.layout import rules as R
from dicml.layout.rules import snap

DBU = 0.001


# ---------------------------------------------------------------- helpers
def new_layout() -> db.Layout:
    ly = db.Layout()
    ly.dbu = DBU
    return ly


def box(cell: db.Cell, lp, x1, y1, x2, y2) -> db.DBox:
    b = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(L.index(cell.layout(), lp)).insert(b)
    return b


def set_pins(cell: db.Cell, pins: dict[str, list[db.DBox]], extra: dict | None = None) -> None:
    data = {"pins": {k: [[b.left, b.bottom, b.right, b.top] for b in v] for k, v in pins.items()}}
    if extra:
        data.update(extra)
    cell.set_property("dicml", json.dumps(data))


def info(cell: db.Cell) -> dict:
    raw = cell.property("dicml")
    return json.loads(raw) if raw else {"pins": {}}


def pins(cell: db.Cell) -> dict[str, list[db.DBox]]:
    """Terminal name -> list of met1 boxes (µm, cell coordinates)."""
    return {k: [db.DBox(*b) for b in v] for k, v in info(cell)["pins"].items()}


def _unique(layout: db.Layout, base: str) -> str:
    name, i = base, 1
    while layout.has_cell(name):
        i += 1
        name = f"{base}_{i}"
    return name


def _fmt(x: float) -> str:
    return f"{x:g}".replace(".", "p").replace("-", "m")


def _positions(lo: float, hi: float, size: float, space: float) -> list[float]:
    """Centres of as many `size` cuts at `space` spacing as fit in [lo, hi], centred."""
    n = int(math.floor((hi - lo + space) / (size + space) + 1e-9))
    if n < 1:
        return []
    span = n * size + (n - 1) * space
    # snap the first centre down (never outside lo: the slack is >= 0), then step on-grid pitches
    start = snap(math.floor((lo + (hi - lo - span) / 2 + size / 2) / R.GRID + 1e-9) * R.GRID)
    if start - size / 2 < lo - 1e-9:
        start = snap(start + R.GRID)
    return [snap(start + i * (size + space)) for i in range(n)]


def _cuts_centered(cell, lp, xc_list, yc_list, size):
    h = size / 2
    for x in xc_list:
        for y in yc_list:
            box(cell, lp, x - h, y - h, x + h, y + h)


# ---------------------------------------------------------------- contact / via stacks
def via_stack(cell: db.Cell, x: float, y: float, bottom: str = "met1", top: str = "met2") -> None:
    """Contact stack centred at (x, y) from `bottom` to `top` (poly, li1, met1, met2), with pads."""
    order = ["poly", "li1", "met1", "met2"]
    i0, i1 = order.index(bottom), order.index(top)
    for lo in order[i0:i1]:
        if lo == "poly":
            h = R.LICON_PAD / 2
            box(cell, L.POLY, x - h, y - h, x + h, y + h)
            _cuts_centered(cell, L.LICON, [x], [y], R.LICON_W)
            box(cell, L.LI1, x - h, y - h, x + h, y + h)
            hn = R.LICON_W / 2 + R.NPC_ENC_PLICON
            box(cell, L.NPC, x - hn, y - hn, x + hn, y + hn)
        elif lo == "li1":
            h = R.LICON_PAD / 2
            box(cell, L.LI1, x - h, y - h, x + h, y + h)
            _cuts_centered(cell, L.MCON, [x], [y], R.MCON_W)
            h = R.MCON_PAD / 2
            box(cell, L.MET1, x - h, y - h, x + h, y + h)
        elif lo == "met1":
            h = R.VIA_PAD / 2
            box(cell, L.MET1, x - h, y - h, x + h, y + h)
            _cuts_centered(cell, L.VIA1, [x], [y], R.VIA_W)
            box(cell, L.MET2, x - h, y - h, x + h, y + h)


# ---------------------------------------------------------------- MOS
def _mos(layout, kind, w, l, nf, name, pitch, tie):
    if nf < 1:
        raise ValueError("nf must be >= 1")
    l = snap(l)
    wf = snap(w / nf)
    if l < R.POLY_W:
        raise ValueError(f"l={l} below poly.1a {R.POLY_W}")
    min_wf = R.LICON_W + 2 * R.DIFF_ENC_LICON_1D
    if wf < min_wf - 1e-9:
        raise ValueError(f"finger width {wf} < {min_wf} (one licon + licon.5c)")
    base = name or f"{kind}_w{_fmt(w)}_l{_fmt(l)}_nf{nf}" + ("_dummy" if tie else "")
    if not tie:
        # fingers share their columns: S D S D ...; drawn by mos_fingers (li1 columns, gate contact
        # beyond the end of the diffusion)
        cols = ["S" if i % 2 == 0 else "D" for i in range(nf + 1)]
        return mos_fingers(layout, kind, wf, l, cols, ["G"] * nf, name=base, bottom=("S",),
                           extra={"w": w})
    # dummy: every column and the gate (strap below, contacted over the middle finger) on one bar
    # below the device; nothing above it, so routes pass over a row's end dummies
    return mos_fingers(layout, kind, wf, l, ["B"] * (nf + 1), ["G"] * nf, name=base, bottom=("B",),
                       extra={"w": w, "dummy": True}, tie_gate="B")
    cell = layout.create_cell(_unique(layout, base))

    hc = R.LICON_W / 2
    g2c = R.LICON_S_GATE + R.SAFE                       # licon edge to gate edge
    m1c = R.MCON_W / 2 + R.M1_ENC_MCON                  # half width of a met1 column
    # contact column centres and gate left edges
    xc = [snap(R.DIFF_ENC_LICON_1D + hc)]
    gates = []
    for i in range(nf):
        gl = snap(xc[-1] + hc + g2c)
        gates.append(gl)
        xc.append(snap(gl + l + g2c + hc))
    dx1 = snap(xc[-1] + hc + R.DIFF_ENC_LICON_1D)
    box(cell, L.DIFF, 0, 0, dx1, wf)

    # S/D columns: licons, li, mcons, met1
    lic_y = _positions(R.DIFF_ENC_LICON_1D, wf - R.DIFF_ENC_LICON_1D, R.LICON_W, R.LICON_S)
    li_y0 = snap(lic_y[0] - hc - R.LI_ENC_LICON_1D)
    li_y1 = snap(lic_y[-1] + hc + R.LI_ENC_LICON_1D)
    mc_y = _positions(li_y0, li_y1, R.MCON_W, R.MCON_S)
    m1_y0 = snap(mc_y[0] - R.MCON_W / 2 - R.M1_ENC_MCON_1D)
    m1_y1 = snap(mc_y[-1] + R.MCON_W / 2 + R.M1_ENC_MCON_1D)
    for x in xc:
        _cuts_centered(cell, L.LICON, [x], lic_y, R.LICON_W)
        box(cell, L.LI1, x - hc, li_y0, x + hc, li_y1)
        _cuts_centered(cell, L.MCON, [x], mc_y, R.MCON_W)

    # gate poly fingers joined by a strap above the diffusion; the strap's contact sits over the
    # middle finger and an li1 riser carries it (under the D bar) up to the G bar above the D bar
    plicon_s = R.PLICON_S_PDIFF if kind == "pfet" else R.PLICON_S_DIFF      # licon.9 / licon.14
    strap_y0 = snap(max(wf + R.POLY_EXT_GATE + R.SAFE, li_y1 + R.LI_S + R.SAFE,
                        wf + plicon_s + R.SAFE - (R.LICON_PAD - R.LICON_W) / 2))
    strap_y1 = snap(strap_y0 + R.LICON_PAD)
    hp = R.VIA_PAD / 2
    dy = snap(max(m1_y1 + R.M1_S + R.SAFE + hp, strap_y1))
    sy = snap(min(m1_y0, -R.POLY_EXT_GATE) - R.M1_S - R.SAFE - hp)
    gy = snap(dy + R.ROUTE_PITCH)
    if pitch:
        dy = snap(gy - pitch)
        sy = snap(gy - math.ceil((gy - sy) / pitch - 1e-9) * pitch)
    for gl in gates:
        box(cell, L.POLY, gl, -R.POLY_EXT_GATE, gl + l, strap_y1)
    gmid = gates[nf // 2] + l / 2
    gcx = snap(gmid)
    box(cell, L.POLY, min(gates[0], gcx - R.LICON_PAD / 2), strap_y0,
        max(gates[-1] + l, gcx + R.LICON_PAD / 2), strap_y1)
    scy = snap((strap_y0 + strap_y1) / 2)
    via_stack(cell, gcx, scy, "poly", "li1")
    box(cell, L.LI1, gcx - R.LI_W / 2, scy, gcx + R.LI_W / 2, gy)
    via_stack(cell, gcx, gy, "li1", "met1")

    s_cols = xc[0::2]
    d_cols = xc[1::2]
    half_bar = (R.ROUTE_PITCH + R.VIA_PAD) / 2       # a bar always holds one on-grid via pad
    xmid = dx1 / 2

    def bar(cols):
        return (snap(min(cols[0] - m1c, xmid - half_bar)), snap(max(cols[-1] + m1c, xmid + half_bar)))

    sx0, sx1 = bar(s_cols)
    dx0, dx1b = bar(d_cols)
    gx0, gx1 = bar(xc)
    if tie:
        sx0 = dx0 = gx0 = snap(min(sx0, dx0, gx0, xc[0] - m1c))
    sbar = box(cell, L.MET1, sx0, sy - hp, sx1, sy + hp)
    dbar = box(cell, L.MET1, dx0, dy - hp, dx1b, dy + hp)
    gbar = box(cell, L.MET1, gx0, gy - hp, gx1, gy + hp)
    for x in s_cols:
        box(cell, L.MET1, x - m1c, sy, x + m1c, m1_y1)
    for x in d_cols:
        box(cell, L.MET1, x - m1c, m1_y0, x + m1c, dy)
    if tie:
        # short G, D and S: the first (S) column's met1 runs on up through the D and G bars
        box(cell, L.MET1, xc[0] - m1c, sy, xc[0] + m1c, gy)

    # implants / well
    e = R.SDM_ENC_DIFF
    imp = L.NSDM if kind == "nfet" else L.PSDM
    box(cell, imp, -e, -e, dx1 + e, wf + e)
    if kind == "pfet":
        e = R.NWELL_ENC_PDIFF
        bb = cell.dbbox()
        box(cell, L.NWELL, bb.left - e, bb.bottom - e, bb.right + e, bb.top + e)
    if tie:
        pinmap = {"B": [sbar, dbar, gbar]}
    else:
        pinmap = {"D": [dbar], "G": [gbar], "S": [sbar]}
    set_pins(cell, pinmap, {"kind": kind, "w": w, "l": l, "nf": nf, "dummy": tie})
    return cell


def nfet(layout: db.Layout, w: float, l: float, nf: int = 1, name: str | None = None,
         pitch: float | None = None, tie: bool = False) -> db.Cell:
    """sky130_fd_pr__nfet_01v8, total width w over nf fingers. Pins D, G, S (met1); body = substrate.

    pitch: if given, the S, G and D bar centres are spaced by multiples of it (router tracks).
    tie: dummy device, G/D/S shorted together, single pin "B".
    """
    return _mos(layout, "nfet", w, l, nf, name, pitch, tie)


def pfet(layout: db.Layout, w: float, l: float, nf: int = 1, name: str | None = None,
         pitch: float | None = None, tie: bool = False) -> db.Cell:
    """sky130_fd_pr__pfet_01v8 in its own N-well (body contact: an ntap_ring around it)."""
    return _mos(layout, "pfet", w, l, nf, name, pitch, tie)


def dummy_nfet(layout, w, l, nf=1, **kw):
    return nfet(layout, w, l, nf, tie=True, **kw)


def dummy_pfet(layout, w, l, nf=1, **kw):
    return pfet(layout, w, l, nf, tie=True, **kw)


# ---------------------------------------------------------------- res_high_po
def res_high_po(layout: db.Layout, w: float, l: float, name: str | None = None) -> db.Cell:
    """sky130_fd_pr__res_high_po_<w>, body length l (µm). Pins A (bottom), B (top) on met1.

    Body centred on x = 0 and running from y = 0 to y = l.
    """
    pdk.res_model_name(w)   # validates the width
    l = snap(l)
    cell = layout.create_cell(_unique(layout, name or f"res_high_po_w{_fmt(w)}_l{_fmt(l)}"))
    hw = w / 2
    head = snap(R.LICON_RES_L + R.POLY_ENC_LICON_1D)
    py0, py1 = -head, l + head
    box(cell, L.POLY, -hw, py0, hw, py1)
    box(cell, L.POLYRES, -hw, 0, hw, l)
    e = R.RES_PSDM_ENC
    box(cell, L.PSDM, -hw - e, py0 - e, hw + e, py1 + e)
    e = R.RES_NPC_ENC
    box(cell, L.NPC, -hw - e, py0 - e, hw + e, py1 + e)
    rw = max(R.RPM_W, w + 2 * R.RPM_ENC_POLY)
    box(cell, L.RPM, -rw / 2, py0 - R.RPM_ENC_POLY, rw / 2, py1 + R.RPM_ENC_POLY)
    lic_x = _positions(-hw + R.LI_ENC_LICON_1D, hw - R.LI_ENC_LICON_1D, R.LICON_RES_W, R.LICON_S)
    mc_x = _positions(-hw, hw, R.MCON_W, R.MCON_S)
    m1hw = max(R.VIA_PAD / 2, mc_x[-1] + R.MCON_W / 2 + R.M1_ENC_MCON)
    pinmap = {}
    for pin, (y0, y1) in (("A", (py0 + R.POLY_ENC_LICON_1D, 0.0)), ("B", (l, py1 - R.POLY_ENC_LICON_1D))):
        for x in lic_x:
            box(cell, L.LICON, x - R.LICON_RES_W / 2, y0, x + R.LICON_RES_W / 2, y1)
        ly0, ly1 = y0 - R.LI_ENC_LICON_1D, y1 + R.LI_ENC_LICON_1D
        box(cell, L.LI1, -hw, ly0, hw, ly1)
        mc_y = _positions(ly0, ly1, R.MCON_W, R.MCON_S)
        _cuts_centered(cell, L.MCON, mc_x, mc_y, R.MCON_W)
        m1 = box(cell, L.MET1, -m1hw, mc_y[0] - R.MCON_W / 2 - R.M1_ENC_MCON_1D,
                 m1hw, mc_y[-1] + R.MCON_W / 2 + R.M1_ENC_MCON_1D)
        pinmap[pin] = [m1]
    set_pins(cell, pinmap, {"kind": "res", "w": w, "l": l})
    return cell


# ---------------------------------------------------------------- guard rings
TAP_RING_W = snap(R.LICON_W + 2 * R.TAP_ENC_LICON_1D)      # 0.41


def _ring(layout, w, h, ntap, name):
    """Tap ring whose strip centre lines form the rectangle (0,0)-(w,h)."""
    w, h = snap(w), snap(h)
    cell = layout.create_cell(_unique(layout, name))
    t = TAP_RING_W / 2
    strips = [(-t, -t, w + t, t), (-t, h - t, w + t, h + t), (-t, -t, t, h + t), (w - t, -t, w + t, h + t)]
    tap = db.DBox(-t, -t, w + t, h + t)
    for s in strips:
        box(cell, L.TAP, *s)
    a = R.LICON_PAD / 2
    for s in [(-a, -a, w + a, a), (-a, h - a, w + a, h + a), (-a, -a, a, h + a), (w - a, -a, w + a, h + a)]:
        box(cell, L.LI1, *s)
    hp = R.VIA_PAD / 2
    m1 = [box(cell, L.MET1, -hp, -hp, w + hp, hp), box(cell, L.MET1, -hp, h - hp, w + hp, h + hp),
          box(cell, L.MET1, -hp, -hp, hp, h + hp), box(cell, L.MET1, w - hp, -hp, w + hp, h + hp)]
    # contacts: full rows on the horizontal strips, vertical strips keep clear of the corners
    lp = R.LICON_W + R.LICON_S
    mp = R.MCON_W + R.MCON_S
    xs = _positions(-t + R.TAP_ENC_LICON_1D, w + t - R.TAP_ENC_LICON_1D, R.LICON_W, R.LICON_S)
    ys = _positions(t + R.LICON_S, h - t - R.LICON_S, R.LICON_W, R.LICON_S)
    _cuts_centered(cell, L.LICON, xs, [0, h], R.LICON_W)
    _cuts_centered(cell, L.LICON, [0, w], ys, R.LICON_W)
    xs = _positions(-hp + R.M1_ENC_MCON_1D, w + hp - R.M1_ENC_MCON_1D, R.MCON_W, R.MCON_S)
    ys = _positions(hp + R.MCON_S, h - hp - R.MCON_S, R.MCON_W, R.MCON_S)
    _cuts_centered(cell, L.MCON, xs, [0, h], R.MCON_W)
    _cuts_centered(cell, L.MCON, [0, w], ys, R.MCON_W)
    e = R.SDM_ENC_DIFF
    imp = L.NSDM if ntap else L.PSDM
    reg = db.Region(db.Box(tap.enlarged(e, e).to_itype(DBU))) - db.Region(
        db.Box(db.DBox(t + e, t + e, w - t - e, h - t - e).to_itype(DBU)))
    cell.shapes(L.index(layout, imp)).insert(reg)
    if ntap:
        e = R.NWELL_ENC_NTAP
        box(cell, L.NWELL, -t - e, -t - e, w + t + e, h + t + e)
    net = "VDD" if ntap else "VSS"
    set_pins(cell, {net: m1}, {"kind": "ntap_ring" if ntap else "ptap_ring", "w": w, "h": h})
    return cell


def ptap_ring(layout: db.Layout, w: float, h: float, name: str | None = None) -> db.Cell:
    """Substrate (p-tap, PSDM) guard ring; strip centre lines on the rectangle (0,0)-(w,h). Pin VSS."""
    return _ring(layout, w, h, False, name or f"ptap_ring_{_fmt(w)}x{_fmt(h)}")


def ntap_ring(layout: db.Layout, w: float, h: float, name: str | None = None) -> db.Cell:
    """N-well guard ring (n-tap, NSDM) with the N-well filling it. Pin VDD."""
    return _ring(layout, w, h, True, name or f"ntap_ring_{_fmt(w)}x{_fmt(h)}")


def tap_strip(layout: db.Layout, length: float, ntap: bool = False, name: str | None = None) -> db.Cell:
    """A straight contacted tap (p-tap, or n-tap with its N-well) along x from 0 to `length`, centre
    line y = 0: latch-up taps beside a device row (LU.2 / LU.3). Pin VSS (p-tap) or VDD (n-tap)."""
    length = snap(length)
    cell = layout.create_cell(_unique(layout, name or f"{'ntap' if ntap else 'ptap'}_strip_{_fmt(length)}"))
    t = TAP_RING_W / 2
    box(cell, L.TAP, 0, -t, length, t)
    a = R.LICON_PAD / 2
    box(cell, L.LI1, 0, -a, length, a)
    _cuts_centered(cell, L.LICON, _positions(R.TAP_ENC_LICON_1D, length - R.TAP_ENC_LICON_1D,
                                             R.LICON_W, R.LICON_S), [0.0], R.LICON_W)
    hp = R.VIA_PAD / 2
    m1 = box(cell, L.MET1, 0, -hp, length, hp)
    _cuts_centered(cell, L.MCON, _positions(R.M1_ENC_MCON_1D, length - R.M1_ENC_MCON_1D,
                                            R.MCON_W, R.MCON_S), [0.0], R.MCON_W)
    e = R.SDM_ENC_DIFF
    box(cell, L.NSDM if ntap else L.PSDM, -e, -t - e, length + e, t + e)
    if ntap:
        e = R.NWELL_ENC_NTAP
        box(cell, L.NWELL, -e, -t - e, length + e, t + e)
    net = "VDD" if ntap else "VSS"
    set_pins(cell, {net: [m1]}, {"kind": "tap_strip", "length": length})
    return cell


# ---------------------------------------------------------------- fingers of several devices in one diffusion
def mos_fingers(layout: db.Layout, kind: str, wf: float, l: float, cols: list[str], gates: list[str],
                name: str | None = None, pitch: float = R.ROUTE_PITCH, bottom=("S",),
                gate_side: dict[str, str] | None = None, extra: dict | None = None,
                tie_gate: str | None = None, end_dummies: tuple[bool, bool] = (False, False)) -> db.Cell:
    """Fingers of one or more devices of one kind, finger width wf and length l, in ONE diffusion.

    cols: terminal label of each contact column, left to right (len(gates) + 1 of them); two
    neighbouring fingers share the column between them, so a label that sits between two fingers
    carries one column's junction for two fingers. gates: terminal label of each finger's gate (at
    most two distinct labels). Labels are pin names (e.g. "S", "D", "D2", "G", "G2"); the caller
    maps them to nets.

    Pins: one met1 bar per label, on router tracks (centres `pitch` apart). Column labels in
    `bottom` get bars below the diffusion, the others above. Columns are li1 only (no met1 beside
    the fingers, which would couple a drain to its source neighbours) and run on past the
    diffusion to their bar, with an mcon under it; bars of labels whose columns do not overlap in x
    share a track, the others stack outwards. Gates: one label's strap runs above the diffusion,
    contacted over the middle finger where the li1 pad clears the rising columns, else beyond one
    end (`gate_side`: label -> "left" / "right"); two labels whose fingers each form one run
    (A A B B) get two straps above, each contacted at its own end; interleaved (A B B A), the second
    label's strap runs below. A gate's li1 riser carries it to its bar above the device.
    tie_gate: a dummy: the one gate's strap runs below, contacted over the middle finger and joined
    in li1 to the columns, all on the bottom label's bar; no pin above the device.
    extra: more cell properties (with the pins).
    end_dummies: (left, right): a tied dummy finger added at that end of the diffusion, sharing the
    end column, which must carry a `bottom` label (the rail the placer ties it to): its outer column
    takes the same label and its gate is contacted below the diffusion and joined in li1 to its two
    columns (as in a tied dummy cell). The row then needs no separate dummy cell at that end: one
    finger pitch instead of a dummy cell plus the gap between cells. Refused (ValueError) where a
    gate contact lies beyond that end or a second gate's strap runs below.
    """
    if len(gates) < 1 or len(cols) != len(gates) + 1:
        raise ValueError("cols must have one more entry than gates")
    glabels = list(dict.fromkeys(gates))
    if len(glabels) > 2:
        raise ValueError(f"at most two gate labels per diffusion, got {glabels}")
    real_cols, real_gates = list(cols), list(gates)
    dl, dr = end_dummies
    if dl or dr:
        if tie_gate is not None:
            raise ValueError("end_dummies: not on a tied dummy")
        for on, c in ((dl, cols[0]), (dr, cols[-1])):
            if on and c not in set(bottom):
                raise ValueError(f"end_dummies: end column {c} is not a bottom (rail) label")
        cols = ([cols[0]] if dl else []) + list(cols) + ([cols[-1]] if dr else [])
        gates = ([None] if dl else []) + list(gates) + ([None] if dr else [])
    l = snap(l)
    wf = snap(wf)
    if l < R.POLY_W:
        raise ValueError(f"l={l} below poly.1a {R.POLY_W}")
    min_wf = R.LICON_W + 2 * R.DIFF_ENC_LICON_1D
    if wf < min_wf - 1e-9:
        raise ValueError(f"finger width {wf} < {min_wf} (one licon + licon.5c)")
    nf = len(gates)
    real = [i for i in range(nf) if gates[i] is not None]       # fingers of the devices (not end dummies)
    dums = [i for i in range(nf) if gates[i] is None]
    base = name or f"{kind}_f{_fmt(wf)}_l{_fmt(l)}_" + "".join(c[0] + c[1:].lower() for c in real_cols) + \
        ("_dl" if dl else "") + ("_dr" if dr else "")
    cell = layout.create_cell(_unique(layout, base))
    hc = R.LICON_W / 2
    g2c = R.LICON_S_GATE                              # licon edge to gate edge (licon.11), exact
    m1c = R.MCON_W / 2 + R.M1_ENC_MCON
    hp = R.VIA_PAD / 2
    bar_min = R.ROUTE_PITCH + R.VIA_PAD                 # a bar always holds one on-grid via pad
    xc = [snap(R.DIFF_ENC_LICON_1D + hc)]
    gl = []
    for _ in range(nf):
        g = snap(xc[-1] + hc + g2c)
        gl.append(g)
        xc.append(snap(g + l + g2c + hc))
    dx1 = snap(xc[-1] + hc + R.DIFF_ENC_LICON_1D)
    box(cell, L.DIFF, 0, 0, dx1, wf)

    # columns: licons under li1 (the li1 is drawn with its riser below)
    lic_y = _positions(R.DIFF_ENC_LICON_1D, wf - R.DIFF_ENC_LICON_1D, R.LICON_W, R.LICON_S)
    li_y0 = snap(lic_y[0] - hc - R.LI_ENC_LICON_1D)
    li_y1 = snap(lic_y[-1] + hc + R.LI_ENC_LICON_1D)
    for x in xc:
        _cuts_centered(cell, L.LICON, [x], lic_y, R.LICON_W)

    # gate straps and their contacts beyond the ends of the diffusion
    plicon_s = R.PLICON_S_PDIFF if kind == "pfet" else R.PLICON_S_DIFF      # licon.9 / licon.14
    off = snap(max(hc + R.LI_S + R.LICON_PAD / 2, hc + R.DIFF_ENC_LICON_1D + plicon_s + hc) + R.SAFE)
    sides = dict(gate_side or {})
    two = len(glabels) == 2
    # two gates whose fingers each form one run (A A B B): both straps above, side by side, each
    # contacted at its own outer end; otherwise (A B B A) the second gate's strap runs below
    rg = [gates[i] for i in real]
    runs = [g for i, g in enumerate(rg) if i == 0 or rg[i - 1] != g]
    split = two and len(runs) == 2
    if split:
        side = {runs[0]: "left", runs[1]: "right"}
    else:
        sa = sides.get(glabels[0], "left")
        side = {glabels[0]: sa}
        if two:
            side[glabels[1]] = "right" if sa == "left" else "left"
    below = two and not split
    if dums and below:
        raise ValueError("end_dummies: a second gate's strap runs below the diffusion")
    # one gate: contacted over its middle finger where the li1 pad clears the columns beside it
    # (always when no column rises past the strap, as in a dummy; else long fingers only)
    rising = [c for c in cols if c not in set(bottom)]
    mid_f = real[len(real) // 2]
    gcx = snap(gl[mid_f] + l / 2)
    centre = tie_gate is not None or (not two and (not rising or
              gcx - xc[mid_f] >= R.LICON_PAD / 2 + R.LI_S + hc + R.SAFE - 1e-9))
    if tie_gate is not None and (two or rising or tie_gate not in cols):
        raise ValueError("tie_gate: one gate, every column on the tied bottom label")
    ya0 = snap(max(wf + R.POLY_EXT_GATE + (R.POLY_S if below else 0.0) + R.SAFE,
                   wf + plicon_s + R.SAFE - (R.LICON_PAD - R.LICON_W) / 2,
                   (li_y1 + R.LI_S + R.SAFE) if centre else 0.0))
    ya1 = snap(ya0 + R.LICON_PAD)
    yb1 = snap(min(-R.POLY_EXT_GATE - R.POLY_S - R.SAFE, -plicon_s - R.SAFE + (R.LICON_PAD - R.LICON_W) / 2))
    yb0 = snap(yb1 - R.LICON_PAD)
    on_top = {g: (k == 0 or not below) and tie_gate is None for k, g in enumerate(glabels)}
    contact = {}
    tie_pad = None
    for g in glabels:
        xcon = snap(xc[0] - off) if side[g] == "left" else snap(xc[-1] + off)
        if centre:
            xcon = gcx
        elif (dl and side[g] == "left") or (dr and side[g] == "right"):
            raise ValueError(f"end_dummies: gate {g} is contacted beyond the {side[g]} end")
        y0, y1 = (ya0, ya1) if on_top[g] else (yb0, yb1)
        fx = [gl[i] for i in range(nf) if gates[i] == g]
        box(cell, L.POLY, min(fx[0], xcon - R.LICON_PAD / 2), y0, max(fx[-1] + l, xcon + R.LICON_PAD / 2), y1)
        scy = snap((y0 + y1) / 2)
        via_stack(cell, xcon, scy, "poly", "li1")
        if tie_gate is not None:
            # the contact's li1 joins the two columns beside the finger, which run down to the bar
            box(cell, L.LI1, xc[mid_f] - hc, scy - R.LICON_PAD / 2, xc[mid_f + 1] + hc, scy + R.LICON_PAD / 2)
            tie_pad = snap(scy)
            continue
        contact[g] = (xcon, scy)
    dummy_pad = {}
    for i in range(nf):
        if gates[i] is None:
            # end dummy: poly down to a contact below the diffusion, li1 across its two columns
            x = snap(gl[i] + l / 2)
            scy = snap((yb0 + yb1) / 2)
            box(cell, L.POLY, gl[i], yb0, gl[i] + l, wf + R.POLY_EXT_GATE)
            box(cell, L.POLY, min(gl[i], x - R.LICON_PAD / 2), yb0, max(gl[i] + l, x + R.LICON_PAD / 2), yb1)
            via_stack(cell, x, scy, "poly", "li1")
            box(cell, L.LI1, xc[i] - hc, scy - R.LICON_PAD / 2, xc[i + 1] + hc, scy + R.LICON_PAD / 2)
            dummy_pad[i] = dummy_pad[i + 1] = scy
        elif on_top[gates[i]]:
            box(cell, L.POLY, gl[i], -R.POLY_EXT_GATE, gl[i] + l, ya1)
        else:
            box(cell, L.POLY, gl[i], yb0, gl[i] + l, wf + R.POLY_EXT_GATE)

    # bars: track assignment by x overlap, nearest track first
    bottom = set(bottom)
    clabels = list(dict.fromkeys(cols))
    top_l = [c for c in clabels if c not in bottom] + [g for g in glabels if g in contact]
    bot_l = [c for c in clabels if c in bottom]

    def spans(lbl):
        """Bar candidates covering the label's columns / riser: centred, or stretched to one side."""
        xs = [contact[lbl][0]] if lbl in contact and lbl not in clabels else [x for x, c in zip(xc, cols) if c == lbl]
        a, b = min(xs) - m1c, max(xs) + m1c
        if b - a >= bar_min:
            return [(snap(a), snap(b))]
        mid = (a + b) / 2
        left, right = (snap(b - bar_min), snap(b)), (snap(a), snap(a + bar_min))
        away = [left, right] if mid < (xc[0] + xc[-1]) / 2 else [right, left]
        return [(snap(mid - bar_min / 2), snap(mid + bar_min / 2))] + away

    iv: dict[str, tuple[float, float]] = {}

    def assign(labels):
        tracks: list[list[tuple[float, float]]] = []
        out = {}
        gap = R.M1_S + R.SAFE
        for lbl in labels:
            cands = spans(lbl)
            for t in range(len(tracks) + 1):
                if t == len(tracks):
                    tracks.append([])
                ok = [(a, b) for a, b in cands
                      if all(b + gap <= c + 1e-6 or d + gap <= a + 1e-6 for c, d in tracks[t])]
                if ok:
                    tracks[t].append(ok[0])
                    out[lbl], iv[lbl] = t, ok[0]
                    break
        return out

    ttop, tbot = assign(top_l), assign(bot_l)
    # bars clear the columns' li1 over the diffusion (no met1 over another net's li1)
    y_t0 = snap(li_y1 + R.M1_S + R.SAFE + hp)
    y_b0 = snap(li_y0 - R.M1_S - R.SAFE - hp)
    y_b0 = snap(y_t0 - math.ceil((y_t0 - y_b0) / pitch - 1e-9) * pitch)
    pinmap: dict[str, list[db.DBox]] = {}
    for lbl, t in ttop.items():
        y = snap(y_t0 + t * pitch)
        a, b = iv[lbl]
        pinmap[lbl] = [box(cell, L.MET1, a, y - hp, b, y + hp)]
        if lbl in contact and lbl not in clabels:
            xcon, scy = contact[lbl]
            a, hm = R.LICON_PAD / 2, R.MCON_W / 2
            # the riser ends at the mcon under the bar (no li1 pad beyond it, which could come near
            # the columns' li1 when the contact sits over a finger)
            box(cell, L.LI1, xcon - a, min(scy, y - hm), xcon + a, max(scy, y + hm))
            _cuts_centered(cell, L.MCON, [xcon], [y], R.MCON_W)
    for lbl, t in tbot.items():
        y = snap(y_b0 - t * pitch)
        a, b = iv[lbl]
        pinmap[lbl] = [box(cell, L.MET1, a, y - hp, b, y + hp)]
    # every column is li1 only: over the diffusion and on to its bar (mcon under the bar). No met1
    # runs beside the fingers, so a drain column couples to its source neighbours through li1 alone
    for k, (x, c) in enumerate(zip(xc, cols)):
        if c in ttop:
            y = snap(y_t0 + ttop[c] * pitch)
            box(cell, L.LI1, x - hc, li_y0, x + hc, snap(y + R.MCON_W / 2))
        else:
            y = snap(y_b0 - tbot[c] * pitch)
            y_lo = snap(y - R.MCON_W / 2)
            if tie_pad is not None:
                # a dummy's columns reach down to the gate contact's li1 that joins them (the bar's
                # track can lie above it: w = 1.5 um left the gate 0.02 um short of the columns)
                y_lo = min(y_lo, tie_pad)
            if k in dummy_pad:
                y_lo = min(y_lo, dummy_pad[k])
            box(cell, L.LI1, x - hc, y_lo, x + hc, li_y1)
        _cuts_centered(cell, L.MCON, [x], [y], R.MCON_W)

    e = R.SDM_ENC_DIFF
    imp = L.NSDM if kind == "nfet" else L.PSDM
    box(cell, imp, -e, -e, dx1 + e, wf + e)
    if kind == "pfet":
        e = R.NWELL_ENC_PDIFF
        bb = cell.dbbox()
        box(cell, L.NWELL, bb.left - e, bb.bottom - e, bb.right + e, bb.top + e)
    set_pins(cell, pinmap, {"kind": kind, "wf": wf, "l": l, "cols": real_cols, "gates": real_gates,
                            "nf": len(real_gates), "dummy": False, "bottom": sorted(bottom),
                            "gate_side": dict(gate_side or {}), "end_dummies": [bool(dl), bool(dr)],
                            **(extra or {})})
    return cell
