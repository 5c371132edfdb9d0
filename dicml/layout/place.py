"""Placement of a Circuit's devices: rows of matched groups, common centroid, dummies, guard rings.

Rules of the placer (all geometry on the router's track pitch, rules.ROUTE_PITCH):
- Devices that share kind, role and size form a matched group. A group of two devices with an even
  finger count is split into halves and placed A B B A (common centroid, mirror-symmetric about the
  group centre: the two differential halves are mirror images in position); with an odd finger count
  it is placed A B. Other devices follow one by one.
- nfets fill rows at the bottom; resistors lie turned horizontal in a block above them; pfets sit in
  an N-well with an n-tap ring, above the resistors or beside the nfet rows (pfet_side). Every MOS
  row gets a tied dummy device (G=D=S=bulk rail) at each end and, but for the first row, a tap strip
  below it (latch-up reach, LU.2/LU.3). Fingers wider than FOLD_MAX_W are folded.
- One substrate (p-tap) ring surrounds the whole block. All pin bars sit on router tracks.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

from dicml.circuits.netlist import Circuit, Device
from dicml.layout import layers as L
from dicml.layout import primitives as P
from dicml.layout import rules as R
from dicml.layout.rules import snap

DEV_GAP = snap(R.DIFF_S + R.SAFE + R.SAFE)     # bbox-to-bbox gap of neighbours in a row (0.31)
CHANNEL = snap(3 * R.ROUTE_PITCH)              # routing channel between rows / stacks
# a row's tap strip sits this far above the previous channel's start (its implant clears the rows)
TAP_STRIP_CLEAR = snap(P.TAP_RING_W / 2 + R.SDM_ENC_DIFF + R.SAFE)
ROW_MAX_W = 14.0                               # a row wraps beyond this width (µm)
# Fingers wider than this are folded into more fingers (a multiple of the schematic nf, so the
# parity that common centroid needs is kept). LVS is unaffected: the kit's netgen setup merges
# parallel fingers (w add) and Magic extracts one device per finger anyway.
FOLD_MAX_W = 4.0


@dataclass
class Placed:
    name: str                  # instance name (device name, _a/_b for halves, DUMMY*)
    device: Device             # the (possibly half / dummy) device it realises
    cell: db.Cell
    trans: db.DTrans
    nets: dict[str, str]       # pin name -> net

    def pin_boxes(self) -> dict[str, list[db.DBox]]:
        return {k: [self.trans * b for b in v] for k, v in P.pins(self.cell).items()}


@dataclass
class Placement:
    top: db.Cell
    placed: list[Placed] = field(default_factory=list)
    rings: list[Placed] = field(default_factory=list)
    dummies: list[Device] = field(default_factory=list)
    ring_box: db.DBox | None = None       # centre-line box of the outer substrate ring

    def terminals(self):
        """(net, label, [met1 boxes]) per device terminal and ring."""
        out = []
        for p in self.placed + self.rings:
            for pin, boxes in p.pin_boxes().items():
                out.append((p.nets[pin], f"{p.name}.{pin}", boxes))
        return out


def _pin_nets(dev: Device) -> dict[str, str]:
    if dev.kind == "res":
        return {"A": dev.nets[0], "B": dev.nets[1]}
    return {"D": dev.nets[0], "G": dev.nets[1], "S": dev.nets[2]}


class _Cells:
    """One primitive cell per distinct size (shared by all instances)."""

    def __init__(self, layout):
        self.ly = layout
        self.cache = {}

    def get(self, kind, w, l, nf, tie=False):
        key = (kind, round(w, 4), round(l, 4), nf, tie)
        if key not in self.cache:
            if kind == "res":
                self.cache[key] = P.res_high_po(self.ly, w, l)
            elif kind == "nfet":
                self.cache[key] = P.nfet(self.ly, w, l, nf, pitch=R.ROUTE_PITCH, tie=tie)
            else:
                self.cache[key] = P.pfet(self.ly, w, l, nf, pitch=R.ROUTE_PITCH, tie=tie)
        return self.cache[key]


def _groups(devs: list[Device]) -> list[list[Device]]:
    order, groups = [], {}
    for d in devs:
        key = (d.kind, d.role, round(d.w, 4), round(d.l, 4), d.nf)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(d)
    return [groups[k] for k in order]


def _sequence(group: list[Device]) -> list[tuple[str, Device]]:
    """Instance names + devices in row order for one matched group."""
    if len(group) == 2 and group[0].nf >= 2 and group[0].nf % 2 == 0:
        a, b = group
        half = lambda d: Device(d.name, d.kind, d.nets, d.w / 2, d.l, d.nf // 2, d.role)  # noqa: E731
        return [(f"{a.name}_a", half(a)), (f"{b.name}_a", half(b)),
                (f"{b.name}_b", half(b)), (f"{a.name}_b", half(a))]
    return [(d.name, d) for d in group]


def _grid_up(x, p=R.ROUTE_PITCH):
    return snap(math.ceil(x / p - 1e-9) * p)


def _grid_down(x, p=R.ROUTE_PITCH):
    return snap(math.floor(x / p + 1e-9) * p)


def _gate_y(cell) -> float:
    g = P.pins(cell).get("G") or P.pins(cell)["B"][2:3]
    return g[0].center().y


def fold(d: Device, max_w: float = FOLD_MAX_W) -> Device:
    """The device as laid out: fingers no wider than max_w (nf a multiple of the schematic nf)."""
    if d.kind == "res" or d.w / d.nf <= max_w + 1e-9:
        return d
    k = math.ceil(d.w / d.nf / max_w - 1e-9)
    return Device(d.name, d.kind, d.nets, d.w, d.l, d.nf * k, d.role)


def _square_width(cells, devs, channel) -> float:
    """Row wrap width for a roughly square block: sqrt(total row length x typical row pitch)."""
    mos = [d for d in devs if d.kind != "res"]
    if not mos:
        return ROW_MAX_W
    total, hs, widest = 0.0, [], 0.0
    for d in mos:
        bb = cells.get(d.kind, d.w, d.l, d.nf).dbbox()
        total += bb.width() + DEV_GAP
        widest = max(widest, bb.width())
        hs.append(bb.height())
    dmy = cells.get(mos[0].kind, mos[0].w / mos[0].nf, mos[0].l, 1, True).dbbox().width() + DEV_GAP
    pitch = sum(hs) / len(hs) + channel + R.ROUTE_PITCH
    w = math.sqrt(total * pitch)
    return max(w, widest + 2 * dmy, 4 * R.ROUTE_PITCH)


def _mos_rows(ly, cells, devs, kind, rail, y0, dummies, placed_out, channel=CHANNEL, row_max_w=ROW_MAX_W,
              x_start=0.0):
    """Place MOS devices in rows starting at y0 (bottom). Returns the top y of the rows."""
    if not devs:
        return y0
    seq = []
    for g in _groups(devs):
        seq.append(_sequence(g))
    # wrap groups into rows
    # wrap into rows: common-centroid quads stay whole, other groups may split between devices
    units = []
    for grp in seq:
        if len(grp) == 4 and grp[0][0].endswith("_a"):
            units.append(grp)
        else:
            units.extend([[it] for it in grp])
    rows, cur, cur_w = [], [], 0.0
    for u in units:
        uw = sum(cells.get(d.kind, d.w, d.l, d.nf).dbbox().width() + DEV_GAP for _, d in u)
        if cur and cur_w + uw > row_max_w:
            rows.append(cur)
            cur, cur_w = [], 0.0
        cur.extend(u)
        cur_w += uw
    if cur:
        rows.append(cur)
    y = y0
    imp = L.NSDM if kind == "nfet" else L.PSDM
    strips = []
    all_bb = db.DBox()
    for k, row in enumerate(rows):
        # latch-up tap strip under every row but the first (the guard ring is right below that one;
        # the next row's strip or the ring covers each row's top)
        if k > 0:
            ys = _grid_up(y + TAP_STRIP_CLEAR)
            strips.append(ys)
            y = snap(ys + R.ROUTE_PITCH - R.VIA_PAD / 2)
        first, last = row[0][1], row[-1][1]
        dl = Device(f"DUMMY{len(dummies)}", kind, (rail, rail, rail, rail), first.w / first.nf, first.l, 1, "dummy")
        dummies.append(dl)
        dr = Device(f"DUMMY{len(dummies)}", kind, (rail, rail, rail, rail), last.w / last.nf, last.l, 1, "dummy")
        dummies.append(dr)
        items = [(dl.name, dl, True)] + [(n, d, False) for n, d in row] + [(dr.name, dr, True)]
        # vertical: every cell's gate bar on one grid line, high enough that all S bars clear y
        cl = [cells.get(d.kind, d.w, d.l, d.nf, tie) for _, d, tie in items]
        gy = _grid_up(max(y - c.dbbox().bottom + _gate_y(c) for c in cl))
        x = x_start
        row_bb = db.DBox()
        imp_bb = db.DBox()
        for (name, d, tie), c in zip(items, cl):
            bb = c.dbbox()
            t = db.DTrans(snap(x - bb.left), snap(gy - _gate_y(c)))
            nets = {"B": rail} if tie else _pin_nets(d)
            placed_out.append(Placed(name, d, c, t, nets))
            row_bb += t * bb
            li = ly.find_layer(*imp)
            imp_bb += t * c.dbbox_per_layer(li)
            x = snap(x + bb.width() + DEV_GAP)
        placed_out.append(("implant", imp, imp_bb))
        all_bb += row_bb
        y = snap(row_bb.top + channel)
    # one tap strip under every row, all as wide as the widest row (LU.2 / LU.3 reach)
    st = P.tap_strip(ly, snap(all_bb.width()), ntap=(kind == "pfet")) if strips else None
    for k, ys in enumerate(strips):
        placed_out.append(Placed(f"TAPS{k}_{kind}", None, st, db.DTrans(snap(all_bb.left), ys), {rail: rail}))
    return y


def _res_block(ly, cells, devs, y0, width, placed_out, channel=CHANNEL):
    """Resistors turned horizontal (R90), as many per line as fit in `width`, lines stacked on the
    track grid; one PSDM/NPC/RPM rectangle covers the block (merged markers, no rpm.2/psdm.1 gaps)."""
    if not devs:
        return y0
    rot = db.DTrans(db.DTrans.R90)
    bbs = [rot * cells.get("res", d.w, d.l, 1).dbbox() for d in devs]
    pitch_y = _grid_up(max(max(b.height() for b in bbs) - 2 * R.RPM_ENC_POLY
                           + R.POLY_S, R.VIA_PAD + R.M1_S) + R.SAFE)
    pitch_y = max(pitch_y, _grid_up(max(d.w for d in devs) + R.POLY_S + R.SAFE))
    gap = snap(R.POLY_S + R.M1_S + R.SAFE)
    y = _grid_up(y0 - min(b.bottom for b in bbs))
    x = 0.0
    bb_all = db.DBox()
    marks = {lp: db.DBox() for lp in (L.PSDM, L.NPC, L.RPM)}
    for d, bb in zip(devs, bbs):
        if x > 0 and x + bb.width() > width:
            x = 0.0
            y = snap(y + pitch_y)
        c = cells.get("res", d.w, d.l, 1)
        t = db.DTrans(db.DTrans.R90, snap(x - bb.left), y)
        placed_out.append(Placed(d.name, d, c, t, _pin_nets(d)))
        bb_all += t * c.dbbox()
        for lp in marks:
            marks[lp] += t * c.dbbox_per_layer(ly.find_layer(*lp))
        x = snap(x + bb.width() + gap)
    for lp, b in marks.items():
        placed_out.append(("implant", lp, b))
    return snap(bb_all.top + channel)


def place(layout: db.Layout, circuit: Circuit, name: str | None = None, channel: float = CHANNEL,
          ring_space: float = CHANNEL, row_max_w: float | None = None,
          nring_space: float | None = None, pfet_side: bool = False) -> Placement:
    """channel: routing space between rows; ring_space: extra routing space inside each guard ring
    (beyond rules.GUARD_MARGIN), nring_space the same for the n-tap ring (default ring_space);
    row_max_w: row wrap width (default: about a square block); pfet_side: the N-well region goes
    beside the nfet rows instead of above the resistors."""
    if nring_space is None:
        nring_space = ring_space
    top = layout.create_cell(name or circuit.name)
    cells = _Cells(layout)
    if circuit.instances:
        raise NotImplementedError(f"{circuit.name}: subcircuit instances are not placed (flatten first)")
    circuit = Circuit(circuit.name, circuit.pins, [fold(d) for d in circuit.devices], circuit.instances)
    nf = [d for d in circuit.devices if d.kind == "nfet"]
    rs = [d for d in circuit.devices if d.kind == "res"]
    pf = [d for d in circuit.devices if d.kind == "pfet"]
    for d in rs:
        if d.nets[2] != "VSS":
            raise ValueError(f"{d.name}: res body must be VSS (substrate), got {d.nets[2]}")
    for d in nf:
        if d.nets[3] != "VSS":
            raise ValueError(f"{d.name}: nfet body must be VSS, got {d.nets[3]}")
    for d in pf:
        if d.nets[3] != "VDD":
            raise ValueError(f"{d.name}: pfet body must be VDD, got {d.nets[3]}")
    items: list = []
    dummies: list[Device] = []
    if row_max_w is None:
        row_max_w = _square_width(cells, circuit.devices, channel)
    y = _mos_rows(layout, cells, nf, "nfet", "VSS", 0.0, dummies, items, channel, row_max_w)

    def right_of(its):
        return max([it.trans * it.cell.dbbox() for it in its if isinstance(it, Placed)],
                   key=lambda b: b.right, default=db.DBox(0, 0, 0, 0)).right

    pl = Placement(top, dummies=dummies)

    def pfet_region(ring_x0, ring_y0):
        """pfet rows in an N-well with an n-tap ring whose lower-left centre line is (ring_x0, ring_y0)."""
        pitems: list = []
        m = R.GUARD_MARGIN + nring_space
        _mos_rows(layout, cells, pf, "pfet", "VDD", ring_y0 + m, dummies, pitems, channel, row_max_w,
                  x_start=ring_x0 + m)
        bb = db.DBox()
        for it in pitems:
            if isinstance(it, Placed):
                bb += it.trans * it.cell.dbbox()
        x0 = min(ring_x0, _grid_down(bb.left - m))
        x1 = _grid_up(bb.right + m)
        y1 = _grid_up(bb.top + m)
        ring = P.ntap_ring(layout, x1 - x0, y1 - ring_y0)
        pl.rings.append(Placed("NTAP_RING", None, ring, db.DTrans(x0, ring_y0), {"VDD": "VDD"}))
        items.extend(pitems)
        return db.DBox(x0, ring_y0, x1, y1)

    if pf and pfet_side:
        # N-well region beside the nfet rows, resistors above both
        nb = pfet_region(_grid_up(right_of(items) + R.GUARD_MARGIN + channel), 0.0)
        y = max(y, snap(nb.top + P.TAP_RING_W / 2 + R.NWELL_ENC_NTAP + channel))
        _res_block(layout, cells, rs, y, max(right_of(items), 1.0), items, channel)
    else:
        y = _res_block(layout, cells, rs, y, max(right_of(items), 1.0), items, channel)
        if pf:
            pfet_region(0.0, _grid_up(y))
    for it in items:
        if isinstance(it, Placed):
            pl.placed.append(it)
            top.insert(db.DCellInstArray(it.cell.cell_index(), it.trans))
        else:
            _, lp, b = it
            if not b.empty():
                P.box(top, lp, b.left, b.bottom, b.right, b.top)
    for r in pl.rings:
        top.insert(db.DCellInstArray(r.cell.cell_index(), r.trans))
    # substrate ring around everything
    bb = top.dbbox()
    m = R.GUARD_MARGIN + ring_space
    x0, y0 = _grid_down(bb.left - m), _grid_down(bb.bottom - m)
    x1, y1 = _grid_up(bb.right + m), _grid_up(bb.top + m)
    ring = P.ptap_ring(layout, x1 - x0, y1 - y0)
    sub = Placed("PTAP_RING", None, ring, db.DTrans(x0, y0), {"VSS": "VSS"})
    top.insert(db.DCellInstArray(ring.cell_index(), sub.trans))
    pl.rings.append(sub)
    pl.ring_box = db.DBox(x0, y0, x1, y1)
    return pl


BLOCK_GAP = snap(R.RPM_S + R.SAFE * 2)         # neighbours in a test/primitive block (0.88)


def guard_block(layout: db.Layout, cells: list[db.Cell], name: str, nwell: bool = False,
                gap: float = BLOCK_GAP) -> db.Cell:
    """A block holding `cells` side by side, with an n-tap ring (if nwell) and a substrate ring.

    Used to check primitives on their own: Magic's full DRC wants taps near every device (LU.2/LU.3)
    and a metal-connected n-tap in every N-well (nwell.4).
    """
    top = layout.create_cell(name)
    x = 0.0
    for c in cells:
        bb = c.dbbox()
        t = db.DTrans(_grid_up(x - bb.left), snap(-bb.bottom))
        top.insert(db.DCellInstArray(c.cell_index(), t))
        x = (t * bb).right + gap
    if nwell:
        bb = top.dbbox()
        m = R.GUARD_MARGIN
        x0, y0 = _grid_down(bb.left - m), _grid_down(bb.bottom - m)
        x1, y1 = _grid_up(bb.right + m), _grid_up(bb.top + m)
        ring = P.ntap_ring(layout, x1 - x0, y1 - y0)
        top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans(x0, y0)))
    bb = top.dbbox()
    m = R.GUARD_MARGIN
    x0, y0 = _grid_down(bb.left - m), _grid_down(bb.bottom - m)
    x1, y1 = _grid_up(bb.right + m), _grid_up(bb.top + m)
    ring = P.ptap_ring(layout, x1 - x0, y1 - y0)
    top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans(x0, y0)))
    return top
