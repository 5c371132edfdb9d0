"""Device primitives drawn with klayout.db (the kit's PCells do not load).

Every function takes sizes in µm and returns a klayout.db Cell. Each cell carries its pin boxes
(terminal name -> list of met1 boxes, µm, in cell coordinates) as the cell property "pins"; read them
with `pins(cell)`. Pin bars are at least `rules.VIA_PAD` tall so a router can drop a via1 on them.

Device conventions (Magic extracts them as the kit devices; see tests/test_layout_primitives.py):
- MOS: vertical poly fingers over one horizontal diffusion; contact columns alternate S, D, S, ...
  S columns join a met1 bar below the device ("S"), D columns a met1 bar above it ("D"). The gates
  join a poly strap above the diffusion, contacted over the middle finger; an li1 riser carries the
  gate under the D bar up to a third met1 bar ("G") above it. With `pitch`, the three bar centres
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
    if wf < min_wf:
        raise ValueError(f"finger width {wf} < {min_wf} (one licon + licon.5c)")
    base = name or f"{kind}_w{_fmt(w)}_l{_fmt(l)}_nf{nf}" + ("_dummy" if tie else "")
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
