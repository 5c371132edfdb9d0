"""Placement of a Circuit's devices: matched groups in one diffusion, rows by stack level, dummies,
guard rings.

Rules of the placer (all geometry on the router's track pitch, rules.ROUTE_PITCH):
- Devices that share kind, role and size form a matched group. A group of two devices that share a
  net (a differential pair's common source, a mirror's rail) is drawn as ONE diffusion
  (primitives.mos_fingers), so neighbouring fingers share their contact columns:
  * roles in CC_ROLES (clock, tail: the brief's common-centroid pairs) interleave finger by finger,
    A B B A (A B B A A B B A ...), common centroid and mirror-symmetric;
  * other pairs interleave in two-finger units, each unit's drain column between its two fingers
    (S D S): every drain column is shared, the least drain junction the fingers allow; units go
    A B B A when there are two or more per side.
  A group that cannot share a diffusion (no common net) falls back to separate cells, halves
  A B B A. Other devices are placed one by one (their own fingers share diffusion in the primitive).
- Rows follow the current path: a device's stack level is 0 when its source is on the rail and one
  more than the device whose drain feeds its source; nfets fill rows by level from the bottom
  (tail, then clock pair, then the pairs on top), so the nets between levels run straight up.
  Within a row the order and mirroring of the cells minimise the x-extent of every signal net over
  the rows placed so far; rows are centred on one axis.
- Resistors lie turned horizontal in a block above the nfet rows, each with its signal head over
  its net's other pins; pfets sit in an N-well with an n-tap ring, above the resistors or beside the
  nfet rows (pfet_side). Every MOS row gets a tied dummy device (G=D=S=bulk rail) at each end. Tap
  strips go below rows only where the rings alone leave a diffusion outside the latch-up reach
  (LU.2/LU.3, checked as Magic grows it). Fingers wider than FOLD_MAX_W are folded.
- One substrate (p-tap) ring surrounds the whole block. All pin bars sit on router tracks.
"""
from __future__ import annotations

import itertools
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
# Long-channel devices (mirrors, tails: l >= LONG_L) may keep fingers up to FOLD_MAX_W_LONG (a
# placement option, `tall`): a 1:4 mirror of 6.5 um units at l = 1.5 folded to 4 um fingers made
# one 26 um row (8 fingers of 1.5 um gate pitch plus dummies) and a 444 um2 latch.
LONG_L = 0.5
FOLD_MAX_W_LONG = 8.0
# gate nets of the bias's unit devices (VBN in a latch, VBN/VBNM... in the bias block)
UNIT_GATE_PREFIX = "VBN"
# resistors standing beside MOS rows keep this from them: poly.9 (resistor poly to diffusion) with
# the resistor's RPM enclosure inside its box; routes to a head arrive from above or below
RES_GAP = snap(R.RES_S_DIFF + R.SAFE)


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

    def end_dummies(self, cell, left: bool, right: bool, rail_labels):
        """The cell redrawn with a tied dummy finger at its left / right end (sharing an end column
        whose label is in rail_labels), or None where the primitive cannot (see
        primitives.mos_fingers end_dummies) or the cell is not a plain finger cell."""
        if not (left or right):
            return cell
        inf = P.info(cell)
        if "cols" not in inf or inf.get("dummy") or any(inf.get("end_dummies", ())):
            return None
        cols = inf["cols"]
        if (left and cols[0] not in rail_labels) or (right and cols[-1] not in rail_labels):
            return None
        key = ("end_dummies", cell.name, left, right)
        if key not in self.cache:
            extra = {k: inf[k] for k in ("w",) if k in inf}
            try:
                self.cache[key] = P.mos_fingers(
                    self.ly, inf["kind"], inf["wf"], inf["l"], cols, inf["gates"], pitch=R.ROUTE_PITCH,
                    bottom=tuple(inf["bottom"]), gate_side=inf.get("gate_side") or None, extra=extra,
                    end_dummies=(left, right))
            except ValueError:
                self.cache[key] = None
        return self.cache[key]

    def lvt(self, cell):
        """A copy of a MOS cell with LVTN over its diffusion (grown by lvtn.4b across the fingers and
        to the implant's edge along them): its gates extract as nfet_01v8_lvt. Magic reads the
        threshold implant per cell, so the LVTN must lie in the device's own cell (a box in the
        parent cell leaves the gates standard); a copy, since cells are shared by size."""
        key = ("lvt", cell.name)
        if key not in self.cache:
            c = self.ly.create_cell(P._unique(self.ly, cell.name + "_lvt"))
            c.copy_shapes(cell)
            for inst in cell.each_inst():
                c.insert(inst.cell_inst)
            c.set_property("dicml", cell.property("dicml"))
            d = c.dbbox_per_layer(self.ly.find_layer(*L.DIFF))
            e = R.LVTN_ENC_GATE
            P.box(c, L.LVTN, d.left - R.SDM_ENC_DIFF, d.bottom - e, d.right + R.SDM_ENC_DIFF, d.top + e)
            self.cache[key] = c
        return self.cache[key]

    def fingers(self, kind, wf, l, cols, gates, bottom, side):
        key = ("fingers", kind, round(wf, 4), round(l, 4), tuple(cols), tuple(gates),
               tuple(sorted(bottom)), tuple(sorted(side.items())))
        if key not in self.cache:
            self.cache[key] = P.mos_fingers(self.ly, kind, wf, l, cols, gates, pitch=R.ROUTE_PITCH,
                                            bottom=bottom, gate_side=side)
        return self.cache[key]


def _groups(devs: list[Device]) -> list[list[Device]]:
    order, groups = [], {}
    for d in devs:
        key = (d.kind, d.vt, d.role, round(d.w, 4), round(d.l, 4), d.nf)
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


def _bar_y(cell) -> float:
    """y of one pin bar of the cell (every bar of a primitive sits on the same track lattice)."""
    return next(iter(P.pins(cell).values()))[0].center().y


def fold(d: Device, max_w: float = FOLD_MAX_W, tall: bool = False) -> Device:
    """The device as laid out: fingers no wider than max_w (nf a multiple of the schematic nf);
    tall: long-channel devices (l >= LONG_L) up to FOLD_MAX_W_LONG.

    A device gated by a tail-bias net (VBN...) is always drawn `tall`: its current at VBN is defined
    by the bias block's unit finger, so the latch must draw the same finger width as the block does
    (measured: the conventional latch's 6.5 um units folded to 3.25 um fingers carried 8 % less at
    the same VBN, 90.8 against 98.8 uA, with LVS clean since the total width matches)."""
    if d.kind != "res" and d.nets[1].upper().startswith(UNIT_GATE_PREFIX):
        tall = True
    if tall and d.l >= LONG_L - 1e-9:
        max_w = max(max_w, FOLD_MAX_W_LONG)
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




CC_ROLES = ("clock", "tail")       # brief: clock and tail pairs in common centroid, with dummies
RAILS = ("VSS", "VDD")


def _cc(k: int) -> list[str]:
    """k fingers (or units) per side, common centroid: A B B A A B B A ... (A B for k odd's tail)."""
    out: list[str] = []
    for i in range(k):
        out += ["A", "B"] if i % 2 == 0 else ["B", "A"]
    return out


def _chain(order: list[str], term: dict[str, tuple[str, str]], bottom: set[str]):
    """Orient each finger of `order` (device letters) so that neighbours share their column.

    term: letter -> (drain label, source label). Returns the column labels of the chain with the
    fewest drain (non-bottom) columns, or None if the order cannot be one diffusion."""
    best = None
    for first in (0, 1):
        d, s = term[order[0]]
        cols = [d, s] if first == 0 else [s, d]
        ok = True
        for f in order[1:]:
            d, s = term[f]
            if cols[-1] == d:
                cols.append(s)
            elif cols[-1] == s:
                cols.append(d)
            else:
                ok = False
                break
        if ok:
            cost = sum(1 for c in cols if c not in bottom)
            if best is None or cost < best[0]:
                best = (cost, cols)
    return None if best is None else best[1]


def pair_fingers(a: Device, b: Device):
    """Finger plan of a matched pair in one diffusion: (cols, gates, labels, bottom) or None.

    labels: pin label -> net. Device a's terminals are D, G, S; b's are D2, G2, S2 unless they are
    the same net as a's (a shared source column is then one label, S)."""
    if a.nf != b.nf or a.kind != b.kind:
        return None
    na = {"D": a.nets[0], "G": a.nets[1], "S": a.nets[2]}
    lab = dict(na)

    def label(net, own):
        for k in ("S", "D"):
            if na[k] == net:
                return k
        lab[own] = net
        return own

    bd, bs = label(b.nets[0], "D2"), label(b.nets[2], "S2")
    if bd == bs or (bd == "D2" and bs == "S2"):
        return None                       # nothing shared, or b's D and S on one net
    gb = "G" if b.nets[1] == a.nets[1] else "G2"
    if gb == "G2":
        lab["G2"] = b.nets[1]
    term = {"A": ("D", "S"), "B": (bd, bs)}
    bottom = {"S", "S2"}
    k = a.nf
    orders = []
    if a.role not in CC_ROLES:
        units = [x for u in _cc(k // 2) for x in (u, u)]
        if k % 2:
            units = ["A"] + units + ["B"]
        orders.append(units)
    orders.append(_cc(k))
    for order in orders:
        cols = _chain(order, term, bottom)
        if cols is not None:
            gates = ["G" if f == "A" else gb for f in order]
            return cols, gates, lab, bottom
    return None


@dataclass
class _Unit:
    """One cell in a row: a device, half a device, a merged pair or a dummy."""
    name: str
    device: Device
    cell: db.Cell
    nets: dict[str, str]
    mirror: bool = False
    level: int = 0
    group: int = 0
    width: float = 0.0
    flippable: bool = False
    alt: tuple | None = None      # a merged pair's two devices as cells of their own (to split it)


def _finger_w(u: _Unit) -> float:
    return P.info(u.cell).get("wf", u.device.w / u.device.nf)


def _levels(devs: list[Device], rail: str) -> dict[str, int]:
    """Stack level of each MOS device: 0 if its source (or drain) is on the rail, else one more
    than the highest device whose drain / source net is its source net."""
    lvl: dict[str, int] = {}
    net_l = {rail: 0}
    for _ in range(len(devs) + 1):
        changed = False
        for d in devs:
            dn, sn = d.nets[0], d.nets[2]
            if sn in net_l:
                v = net_l[sn]
            elif dn in net_l and dn == rail:
                v = 0
            else:
                continue
            if lvl.get(d.name) != v:
                lvl[d.name] = v
                changed = True
            if dn not in RAILS and net_l.get(dn, -1) < v + 1:
                net_l[dn] = v + 1
                changed = True
        if not changed:
            break
    for d in devs:
        lvl.setdefault(d.name, 0)
    return lvl


def _units(ly, cells, devs: list[Device], rail: str) -> list[_Unit]:
    """Cells to place for devs: merged pairs where a pair shares a net, else halves / devices."""
    lvl = _levels(devs, rail)
    out: list[_Unit] = []
    for gi, g in enumerate(_groups(devs)):
        plan = pair_fingers(g[0], g[1]) if len(g) == 2 else None
        if plan is not None:
            cols, gates, lab, bottom = plan
            a, b = g
            side = {}
            for gl in {x for x in gates}:
                net = lab[gl]
                xs = [i for i, c in enumerate(cols) if lab.get(c) == net]
                if xs:      # a gate on one of the pair's own drains (cross-coupled): contact that side
                    side[gl] = "left" if sum(xs) / len(xs) < (len(cols) - 1) / 2 else "right"
            if "G" not in side and "G2" in side:
                side["G"] = "left" if side["G2"] == "right" else "right"
            c = cells.fingers(a.kind, a.w / a.nf, a.l, cols, gates, bottom, side)
            lv = max(lvl[a.name], lvl[b.name])
            # not for the brief's common-centroid roles: those stay one interleaved diffusion
            alt = None if a.role in CC_ROLES else tuple(
                _Unit(d.name, d, cells.get(d.kind, d.w, d.l, d.nf), _pin_nets(d), level=lv, group=gi)
                for d in (a, b))
            out.append(_Unit(f"{a.name}+{b.name}", a, c, dict(lab), level=lv, group=gi, flippable=True,
                             alt=alt))
            continue
        for name, d in _sequence(g):
            c = cells.get(d.kind, d.w, d.l, d.nf)
            # a device of its own may be mirrored (its rail column outwards at a row end, or its
            # drain towards its net); matched groups' halves keep their mirror symmetry
            out.append(_Unit(name, d, c, _pin_nets(d), level=max(lvl[x.name] for x in g), group=gi,
                             flippable=len(g) == 1))
    for u in out:
        u.width = u.cell.dbbox().width()
        for h in (u.alt or ()):
            h.width = h.cell.dbbox().width()
    return out


def _unit_pins(u: _Unit, x_left: float, mirror: bool) -> list[tuple[str, float]]:
    """(net, x centre) of every pin bar of u placed with its bbox left edge at x_left."""
    bb = u.cell.dbbox()
    out = []
    for pin, boxes in P.pins(u.cell).items():
        net = u.nets.get(pin, u.nets.get("B"))
        for b in boxes:
            rel = (bb.right - b.center().x) if mirror else (b.center().x - bb.left)
            out.append((net, x_left + rel))
    return out


def _hpwl(fixed: dict[str, list[float]], seq, x0: float, ends=None, edge_nets=()) -> float:
    """Sum over signal nets of the x-extent of their pins: `fixed` (rows below) plus the row
    `seq` [(unit, mirrored)] placed from x0. An edge net (one a resistor standing beside the row
    will serve) also reaches the nearer end of the row, `ends` = (left, right)."""
    xs = {n: list(v) for n, v in fixed.items()}
    x = x0
    for u, m in seq:
        for net, px in _unit_pins(u, x, m):
            if net not in RAILS:
                xs.setdefault(net, []).append(px)
        x += u.width + DEV_GAP
    total = 0.0
    for n, v in xs.items():
        if n in edge_nets and ends:
            total += min(max(v + [e]) - min(v + [e]) for e in ends)
        elif len(v) > 1:
            total += max(v) - min(v)
    return total


def _arrangements(blocks):
    """Candidate rows [(unit, mirrored)]: every order of the blocks and mirroring of the merged
    pairs; a pair that may split also goes as two cells placed mirror-symmetrically around the
    rest (A ... B or B ... A), nested in every order (few blocks only)."""
    n = len(blocks)
    split_ok = [k for k in range(n) if blocks[k][0].alt is not None]
    subsets = [()]
    if n <= 4:
        subsets = [c for r in range(len(split_ok) + 1) for c in itertools.combinations(split_ok, r)]
    for shells in subsets:
        centre = [k for k in range(n) if k not in shells]
        for corder in itertools.permutations(centre):
            cflip = [k for k in corder if blocks[k][0].flippable]
            for bits in itertools.product((False, True), repeat=len(cflip)):
                mir = dict(zip(cflip, bits))
                core = [(u, mir.get(k, False) if u.flippable else False) for k in corder for u in blocks[k]]
                for sorder in itertools.permutations(shells):
                    for sflip in itertools.product((False, True), repeat=len(shells)):
                        seq = list(core)
                        for k, f in zip(sorder, sflip):
                            a, b = blocks[k][0].alt
                            if f:
                                a, b = b, a
                            seq = [(a, False)] + seq + [(b, True)]
                        yield seq


def _order_row(row: list[_Unit], fixed: dict[str, list[float]], x_center: float, pad: float,
               edge_nets=(), end_saving=None) -> list[_Unit]:
    """Order the groups of a row, mirror its merged pairs and split pairs around the rest where that
    minimises the x-extent of the signal nets over this row and the rows below (exhaustive for a
    few groups, else pairwise swaps). The row is centred on x_center; pad: the dummies' width.
    end_saving(unit, mirrored, row_side): row width saved when that end cell takes its dummy as a
    finger of its own (a rail column outwards), counted END_WEIGHT x against the nets' extent."""
    blocks: list[list[_Unit]] = []
    for u in row:
        if blocks and blocks[-1][0].group == u.group and not u.flippable:
            blocks[-1].append(u)
        else:
            blocks.append([u])
    n = len(blocks)

    def cost(seq):
        total = sum(u.width for u, _ in seq) + (len(seq) - 1) * DEV_GAP
        x0 = x_center - total / 2
        c = _hpwl(fixed, seq, x0, (x0 - pad, x0 + total + pad), edge_nets)
        if end_saving is not None:
            c -= END_WEIGHT * (end_saving(*seq[0], "left") + end_saving(*seq[-1], "right"))
        return c

    if n <= 4:
        best = min(_arrangements(blocks), key=cost)
    else:
        order, mirrors = list(range(n)), [False] * n

        def seq_of():
            return [(u, mirrors[k] if u.flippable else False) for k in order for u in blocks[k]]

        cur = cost(seq_of())
        for _ in range(3):
            improved = False
            for i in range(n):
                if blocks[i][0].flippable:
                    mirrors[i] = not mirrors[i]
                    c = cost(seq_of())
                    if c < cur - 1e-9:
                        cur, improved = c, True
                    else:
                        mirrors[i] = not mirrors[i]
                for j in range(i + 1, n):
                    order[i], order[j] = order[j], order[i]
                    c = cost(seq_of())
                    if c < cur - 1e-9:
                        cur, improved = c, True
                    else:
                        order[i], order[j] = order[j], order[i]
            if not improved:
                break
        best = seq_of()
    out = []
    for u, m in best:
        u.mirror = m
        out.append(u)
    return out


# Row width saved by an end cell's own dummy finger, in µm of net extent per µm of row (the widest
# row sets the block's width: ~20 um2 per um on a latch, K_WIRE (cells.py) prices 1 um of wire 5 um2)
END_WEIGHT = 2.0


def _end_saving_fn(cells, kind, rail):
    """end_saving for _order_row: dummy cell + gap less the finger the end cell grows by."""
    memo = {}

    def f(u: _Unit, mirror: bool, side: str) -> float:
        end = 0 if (side == "left") != mirror else 1
        key = (u.cell.name, end)
        if key not in memo:
            rail_labels = {k for k, n in u.nets.items() if n == rail}
            c = cells.end_dummies(u.cell, end == 0, end == 1, rail_labels)
            dmy = cells.get(kind, _finger_w(u), u.device.l, 1, True).dbbox().width() + DEV_GAP
            memo[key] = 0.0 if c is None else max(0.0, dmy - (c.dbbox().width() - u.cell.dbbox().width()))
        return memo[key]
    return f


def _pins_x(placed_out) -> dict[str, list[float]]:
    fixed: dict[str, list[float]] = {}
    for it in placed_out:
        if isinstance(it, Placed) and it.device is not None:
            for pin, boxes in it.pin_boxes().items():
                net = it.nets.get(pin)
                if net and net not in RAILS:
                    fixed.setdefault(net, []).extend(b.center().x for b in boxes)
    return fixed


def _row_width(cells, kind, row: list[_Unit]) -> float:
    """Width of a row of units with a tied dummy like its end fingers at each end."""
    w = sum(u.width for u in row) + (len(row) + 1) * DEV_GAP
    for u in (row[0], row[-1]):
        w += cells.get(kind, _finger_w(u), u.device.l, 1, True).dbbox().width()
    return w


def _join_lone(rows: list[list[_Unit]], cells, kind) -> list[list[_Unit]]:
    """A row holding one lone cell (a small device the wrap left on its own, e.g. a keep-alive
    bleeder beside a wide mirror) joins another row of its kind where it fits without making that
    row wider than the widest row or taller than its tallest cell: a row of its own costs a
    channel and two dummies. It joins the row sharing most of its signal nets (then the narrowest);
    its stack level no longer decides its row (the row's order puts it beside its nets)."""
    if len(rows) < 2:
        return rows
    rows = [list(r) for r in rows]
    changed = True
    while changed:
        changed = False
        widest = max(_row_width(cells, kind, r) for r in rows)
        for i, r in enumerate(rows):
            if len(r) != 1 or r[0].alt is not None:
                continue
            u = r[0]
            h = u.cell.dbbox().height()
            nets = {n for n in u.nets.values() if n not in RAILS}
            best = None
            for j, other in enumerate(rows):
                if j == i or h > max(x.cell.dbbox().height() for x in other) + 1e-9:
                    continue
                if _row_width(cells, kind, other + [u]) > widest + 1e-9:
                    continue
                shared = len(nets & {n for x in other for n in x.nets.values()})
                key = (-shared, _row_width(cells, kind, other))
                if best is None or key < best[0]:
                    best = (key, j)
            if best is not None:
                rows[best[1]].append(u)
                del rows[i]
                changed = True
                break
    return rows


def _cell_end(u: _Unit, row_side: str) -> int:
    """Which end of u's cell (0 left, 1 right) faces `row_side` of the row (mirrored cells swap)."""
    return 0 if (row_side == "left") != u.mirror else 1


def _absorb_ends(cells, inner: list[_Unit], rail: str) -> set[str]:
    """Give the row's end cells a tied dummy finger of their own where their outer column is on the
    rail (primitives.mos_fingers end_dummies); returns the row sides ("left", "right") so served.
    Each unit's cell is replaced by its variant (and its width updated)."""
    ends = [("left", inner[0]), ("right", inner[-1])]
    out: set[str] = set()
    for u in {id(x): x for _, x in ends}.values():
        if u.device is not None and u.device.vt:
            # a tied dummy finger in a low-threshold device's diffusion would be a standard-threshold
            # gate within lvtn.3b (0.415 µm) of it: such an end gets a separate dummy cell
            continue
        sides = {_cell_end(u, s): s for s, x in ends if x is u}
        rail_labels = {k for k, n in u.nets.items() if n == rail}
        want = (0 in sides, 1 in sides)
        for a, b in (want, (want[0], False), (False, want[1])):
            if not (a or b):
                continue
            c = cells.end_dummies(u.cell, a, b, rail_labels)
            if c is not None:
                u.cell = c
                u.width = c.dbbox().width()
                out |= {sides[e] for e, on in ((0, a), (1, b)) if on}
                break
    return out


def _lvtn_boxes(ly, row_items) -> list[db.DBox]:
    """LVTN (low-threshold implant) over each run of neighbouring low-threshold cells of a row: their
    diffusion's extent, grown by lvtn.4b across the fingers and to the implant's edge along the row:
    it joins the LVTN each such cell carries (_Cells.lvt) into one shape across the gaps between
    them (lvtn.2). A standard device's gate stays at least DEV_GAP plus two end columns away
    (lvtn.3a, 0.36 µm)."""
    li = ly.find_layer(*L.DIFF)
    out, cur = [], None
    for it in row_items:
        lvt = isinstance(it, Placed) and it.device is not None and bool(it.device.vt)
        if not lvt:
            if cur is not None:
                out.append(cur)
            cur = None
            continue
        b = it.trans * it.cell.dbbox_per_layer(li)
        cur = b if cur is None else cur + b
    if cur is not None:
        out.append(cur)
    e, x = R.LVTN_ENC_GATE, R.SDM_ENC_DIFF
    return [db.DBox(snap(b.left - x), snap(b.bottom - e), snap(b.right + x), snap(b.top + e)) for b in out]


def _mos_rows(ly, cells, devs, kind, rail, y0, dummies, placed_out, channel=CHANNEL, row_max_w=ROW_MAX_W,
              x_center=0.0, strips=False, row_boxes=None, edge_nets=(), pack=False):
    """Place MOS devices in rows by stack level starting at y0 (bottom), each row centred on
    x_center. Returns the top y of the rows (plus the channel); row_boxes collects, per row, its box
    and the range of its entries in placed_out; edge_nets: nets that resistors standing beside the top
    row will join at one of its ends (the row's order takes them there)."""
    if not devs:
        return y0
    units = _units(ly, cells, devs, rail)
    rows: list[list[_Unit]] = []
    # one row per stack level (wrapped when too wide); packed: levels in order share rows as
    # long as they fit
    levels = [sorted({u.level for u in units})] if pack else [[lv] for lv in sorted({u.level for u in units})]
    for lvs in levels:
        cur, cur_w = [], 0.0
        for u in [u for lv in lvs for u in units if u.level == lv]:
            # a row wraps between cells, but never inside a common-centroid quad of halves
            quad = cur and cur[-1].group == u.group and u.name.endswith(("_a", "_b")) and \
                cur[-1].name.endswith(("_a", "_b"))
            if cur and not quad and cur_w + u.width > row_max_w:
                rows.append(cur)
                cur, cur_w = [], 0.0
            cur.append(u)
            cur_w += u.width + DEV_GAP
        if cur:
            rows.append(cur)
    rows = _join_lone(rows, cells, kind)
    y = y0
    imp = L.NSDM if kind == "nfet" else L.PSDM
    strip_ys = []
    all_bb = db.DBox()
    for k, row in enumerate(rows):
        if k > 0 and strips:
            ys = _grid_up(y + TAP_STRIP_CLEAR)
            strip_ys.append(ys)
            y = snap(ys + R.ROUTE_PITCH - R.VIA_PAD / 2)
        pad = cells.get(kind, _finger_w(row[0]), row[0].device.l, 1, True).dbbox().width() + DEV_GAP
        inner = _order_row(row, _pins_x(placed_out), x_center, pad, edge_nets if k == len(rows) - 1 else (),
                           end_saving=_end_saving_fn(cells, kind, rail))
        # a dummy like the finger beside it at each end: a finger of the end cell's own diffusion
        # where its outer column is on the rail (_absorbed), else a tied dummy cell
        absorbed = _absorb_ends(cells, inner, rail)
        du = []
        for side, end in (("left", inner[0]), ("right", inner[-1])):
            d = Device(f"DUMMY{len(dummies)}", kind, (rail, rail, rail, rail), _finger_w(end), end.device.l, 1,
                       "dummy")
            dummies.append(d)
            if side in absorbed:
                continue
            du.append(_Unit(d.name, d, cells.get(kind, d.w, d.l, 1, True), {"B": rail}))
            du[-1].width = du[-1].cell.dbbox().width()
            du[-1].mirror = side == "right"          # the dummies' tie strips face outwards
        items = ([du[0]] if "left" not in absorbed else []) + inner + ([du[-1]] if "right" not in absorbed else [])
        for u in items:
            if u.device is not None and u.device.vt:
                u.cell = cells.lvt(u.cell)
        total = sum(u.width for u in items) + (len(items) - 1) * DEV_GAP
        x = snap(x_center - total / 2)
        start = len(placed_out)
        # diffusions on one baseline (cell y = 0), each cell lifted by less than a track so that its
        # bars sit on the router's tracks
        yd = max(y - u.cell.dbbox().bottom for u in items)
        ty = {id(u): snap(_grid_up(yd + _bar_y(u.cell)) - _bar_y(u.cell)) for u in items}
        row_bb = db.DBox()
        imp_bb = db.DBox()
        li = ly.find_layer(*imp)
        for u in items:
            bb = u.cell.dbbox()
            if u.mirror:
                t = db.DTrans(db.DTrans.M90, snap(x + bb.right), ty[id(u)])
            else:
                t = db.DTrans(snap(x - bb.left), ty[id(u)])
            placed_out.append(Placed(u.name, u.device, u.cell, t, dict(u.nets)))
            row_bb += t * bb
            imp_bb += t * u.cell.dbbox_per_layer(li)
            x = snap(x + bb.width() + DEV_GAP)
        placed_out.append(("implant", imp, imp_bb))
        for b in _lvtn_boxes(ly, placed_out[start:]):
            placed_out.append(("implant", L.LVTN, b))
        all_bb += row_bb
        if row_boxes is not None:
            row_boxes.append((row_bb + imp_bb, start, len(placed_out)))
        y = snap(row_bb.top + channel)
    st = P.tap_strip(ly, snap(all_bb.width()), ntap=(kind == "pfet")) if strip_ys else None
    for k, ys in enumerate(strip_ys):
        placed_out.append(Placed(f"TAPS{k}_{kind}", None, st, db.DTrans(snap(all_bb.left), ys), {rail: rail}))
    return y


def _res_block(ly, cells, devs, y0, x_lo, x_hi, placed_out, channel=CHANNEL):
    """Resistors turned horizontal, in lines stacked on the track grid above y0. Each resistor's
    signal head (the end not on a rail) goes as near as the block allows to the x centre of its net's
    pins placed so far, the body running towards the block's middle; a resistor takes the lowest
    line where it fits. One PSDM/NPC/RPM rectangle covers the block (merged markers, no rpm.2/psdm.1
    gaps)."""
    if not devs:
        return y0
    r90, r270 = db.DTrans(db.DTrans.R90), db.DTrans(db.DTrans.R270)
    bbs = [r90 * cells.get("res", d.w, d.l, 1).dbbox() for d in devs]
    pitch_y = _grid_up(max(max(b.height() for b in bbs) - 2 * R.RPM_ENC_POLY
                           + R.POLY_S, R.VIA_PAD + R.M1_S) + R.SAFE)
    pitch_y = max(pitch_y, _grid_up(max(d.w for d in devs) + R.POLY_S + R.SAFE))
    gap = snap(R.POLY_S + R.M1_S + R.SAFE)
    ybase = _grid_up(y0 - min(b.bottom for b in bbs))
    fixed = _pins_x(placed_out)
    mid = (x_lo + x_hi) / 2
    lines: list[list[tuple[float, float]]] = []
    bb_all = db.DBox()
    marks = {lp: db.DBox() for lp in (L.PSDM, L.NPC, L.RPM)}
    for d in devs:
        c = cells.get("res", d.w, d.l, 1)
        pins = P.pins(c)
        sig = [(p, n) for p, n in _pin_nets(d).items() if n not in RAILS]
        target = None
        if sig and fixed.get(sig[0][1]):
            xs = fixed[sig[0][1]]
            target = sum(xs) / len(xs)
        opts = []
        for rot in (r90, r270):
            bb = rot * c.dbbox()
            w = bb.width()
            if target is None:
                xl = mid - w / 2
            else:
                hx = (rot * pins[sig[0][0]][0]).center().x - bb.left     # head x from the left edge
                xl = target - hx
            xl = min(max(xl, x_lo), max(x_lo, x_hi - w))
            head = xl + ((rot * pins[sig[0][0]][0]).center().x - bb.left) if sig else xl
            cost = abs(head - target) if target is not None else 0.0
            # body towards the middle on a tie
            cost += 1e-3 * abs(xl + w / 2 - mid)
            opts.append((cost, rot, snap(xl), w))
        opts.sort(key=lambda o: o[0])
        _, rot, xl, w = opts[0]
        for k, ln in enumerate(lines + [[]]):
            spots = sorted(ln)
            cand = xl
            for a, b in spots:          # push right past overlaps in this line
                if cand < b + gap and cand + w + gap > a:
                    cand = snap(b + gap)
            if k < len(lines) and cand + w > max(x_hi, x_lo + w) + 1e-6:
                continue
            if k == len(lines):
                lines.append([])
            lines[k].append((cand, cand + w))
            bb = rot * c.dbbox()
            t = db.DTrans(db.DVector(snap(cand - bb.left), snap(ybase + k * pitch_y))) * rot
            placed_out.append(Placed(d.name, d, c, t, _pin_nets(d)))
            bb_all += t * c.dbbox()
            for lp in marks:
                marks[lp] += t * c.dbbox_per_layer(ly.find_layer(*lp))
            break
    for lp, b in marks.items():
        placed_out.append(("implant", lp, b))
    return snap(bb_all.top + channel)


def _res_column(ly, cells, devs, row_boxes, placed_out, channel=CHANNEL, sides=("left", "right")):
    """Resistors standing upright beside the MOS rows, signal heads (the ends not on a rail) at the
    top, level with the top row. Each resistor goes to the side (of `sides`) nearer the x centre of
    its net's pins, in order of that centre, so its head lands next to the pins it serves; the rows
    it stands beside shift sideways where the rows below leave room, so the columns do not stick out.
    One PSDM/NPC/RPM rectangle covers each side's column. Returns the box of all resistors."""
    if not devs:
        return db.DBox()
    gap = RES_GAP
    fixed = _pins_x(placed_out)

    def key(d):
        xs = [x for n in _pin_nets(d).values() if n not in RAILS for x in fixed.get(n, [])]
        return sum(xs) / len(xs) if xs else 0.0

    rows = [r for r in row_boxes if not r[0].empty()]
    r0, r180 = db.DTrans(db.DTrans.R0), db.DTrans(db.DTrans.R180)
    info = []
    for d in devs:
        nets = _pin_nets(d)
        rot = r180 if nets["A"] not in RAILS and nets["B"] in RAILS else r0
        info.append((d, rot, rot * cells.get("res", d.w, d.l, 1).dbbox()))
    pitch = _grid_up(max(max(b.width() for _, _, b in info) - 2 * R.RPM_ENC_POLY + R.POLY_S,
                         R.VIA_PAD + R.M1_S) + R.SAFE)
    pitch = max(pitch, _grid_up(max(d.w for d in devs) + R.POLY_S + R.SAFE))
    height = max(b.height() for _, _, b in info)
    y_top = max(r[0].top for r in rows) if rows else height
    y_bot = y_top - height
    beside = [r for r in rows if r[0].bottom < y_top + channel and r[0].top > y_bot - channel] or rows
    below = [r for r in rows if r not in beside]
    bl, br = min(r[0].left for r in beside), max(r[0].right for r in beside)
    mid = (bl + br) / 2
    # each resistor to the side where its head adds least to its net's x-extent (all 2^n splits
    # for a few resistors, else by the side of its net's pins)
    def extent_cost(assign):
        cost = 0.0
        for side in ("left", "right"):
            grp = [it for it, sd in zip(order, assign) if sd == side]
            for k, (d, rot, bb) in enumerate(grp):
                w = pitch * (len(grp) - 1) + bb.width()
                x = (br + gap + k * pitch + bb.width() / 2) if side == "right" else \
                    (bl - gap - w + k * pitch + bb.width() / 2)
                for n in _pin_nets(d).values():
                    if n in RAILS:
                        continue
                    xs = fixed.get(n, []) + [x]
                    cost += max(xs) - min(xs)
            cost += 1e-3 * abs(sum(1 for a in assign if a == "left") - sum(1 for a in assign if a == "right"))
        return cost

    order = sorted(info, key=lambda it: key(it[0]))
    if len(sides) == 1:
        best = [sides[0]] * len(order)
    elif len(order) <= 6:
        best = min(itertools.product(("left", "right"), repeat=len(order)), key=extent_cost)
    else:
        best = ["left" if key(it[0]) < mid else "right" for it in order]
    groups = {"left": [], "right": []}
    for it, sd in zip(order, best):
        groups[sd].append(it)
    wid = {k: (pitch * (len(v) - 1) + max(b.width() for _, _, b in v) + gap) if v else 0.0
           for k, v in groups.items()}
    # shift the rows beside the columns so the columns stay within the rows below, if they can
    shift = 0.0
    if below:
        lo = min(r[0].left for r in below) - (bl - wid["left"])        # shift >= lo keeps the left in
        hi = max(r[0].right for r in below) - (br + wid["right"])      # shift <= hi keeps the right in
        shift = snap(min(max(0.0, lo), hi) if lo <= hi else (lo + hi) / 2)
    if shift:
        for k, (bb, i0, i1) in enumerate(row_boxes):
            if (bb, i0, i1) in beside:
                for i in range(i0, i1):
                    it = placed_out[i]
                    if isinstance(it, Placed):
                        placed_out[i] = Placed(it.name, it.device, it.cell, db.DTrans(shift, 0) * it.trans, it.nets)
                    else:
                        placed_out[i] = (it[0], it[1], it[2].moved(shift, 0))
                row_boxes[k] = (bb.moved(shift, 0), i0, i1)
        bl, br = bl + shift, br + shift
    bb_all = db.DBox()
    for side, grp in groups.items():
        if not grp:
            continue
        # resistor heads (body centre lines) on router tracks
        b0 = grp[0][2]
        if side == "right":
            x0 = _grid_up(br + gap - b0.left) + b0.left
        else:
            x0 = _grid_down(bl - wid["left"] - b0.left) + b0.left
        marks = {lp: db.DBox() for lp in (L.PSDM, L.NPC, L.RPM)}
        for k, (d, rot, bb) in enumerate(grp):
            c = cells.get("res", d.w, d.l, 1)
            t = db.DTrans(db.DVector(snap(x0 + k * pitch - bb.left), snap(y_top - bb.top))) * rot
            placed_out.append(Placed(d.name, d, c, t, _pin_nets(d)))
            bb_all += t * c.dbbox()
            for lp in marks:
                marks[lp] += t * c.dbbox_per_layer(ly.find_layer(*lp))
        for lp, b in marks.items():
            placed_out.append(("implant", lp, b))
    return bb_all


# Clearance of an n-tap ring's centre line from the layers of the pfet rows it encloses (µm):
# p-diff to tap (difftap.3), the rows' psdm off the ring's nsdm (nsd.5a on both), poly to tap
# (poly.5), li1 and met1 to the ring's li1 / met1 (li.3, m1.2), npc to the ring's licons (licon.4).
_T = P.TAP_RING_W / 2
NRING_CLEAR = {
    L.DIFF: snap(R.DIFF_S + _T + R.SAFE),
    L.PSDM: snap(R.SDM_ENC_DIFF + _T + R.SAFE),
    L.POLY: snap(R.POLY_S_TAP + _T + R.SAFE),
    L.LI1: snap(R.LI_S + R.LICON_PAD / 2 + R.SAFE),
    L.MET1: snap(R.M1_S + R.VIA_PAD / 2 + R.SAFE),
    L.NPC: snap(R.DLICON_S_NPC + R.LICON_W / 2 + R.SAFE),
}


def _clear_box(layout, items, clear: dict, extra: float = 0.0) -> db.DBox:
    """The smallest box whose edges keep `clear[layer] + extra` from every shape of `items`
    (Placed cells and ("implant", layer, box) entries) on that layer."""
    out = db.DBox()
    for it in items:
        for lp, c in clear.items():
            if isinstance(it, Placed):
                li = layout.find_layer(*lp)
                if li is None:
                    continue
                b = it.cell.dbbox_per_layer(li)
                if b.empty():
                    continue
                b = it.trans * b
            elif it[1] == lp and not it[2].empty():
                b = it[2]
            else:
                continue
            out += b.enlarged(c + extra, c + extra)
    return out


def lu_missing(top: db.Cell) -> db.Region:
    """Diffusion outside the latch-up reach of the contacted taps, grown as Magic grows it
    (LU.2: n-diff within LU_TAP_DIST of a p-tap, not across an N-well; LU.3: p-diff of a well within
    it of an n-tap of that well), less rules.LU_MARGIN."""
    ly = top.layout()

    def reg(lp):
        li = ly.find_layer(*lp)
        return db.Region() if li is None else db.Region(top.begin_shapes_rec(li)).merged()

    dbu = ly.dbu
    diff, tap, licon, nwell = reg(L.DIFF), reg(L.TAP), reg(L.LICON), reg(L.NWELL)
    reach_d = R.LU_TAP_DIST - R.LU_MARGIN
    out = db.Region()
    for well, step, src in ((False, R.LU_STEP_PTAP, (licon & tap) - nwell),
                            (True, R.LU_STEP_NTAP, (licon & tap) & nwell)):
        reach, done = src, 0.0
        while done < reach_d - 1e-9:
            s = min(step, reach_d - done)
            reach = reach.sized(int(round(s / dbu)))
            reach = (reach & nwell) if well else (reach - nwell)
            done += s
        dev = (diff & nwell) if well else (diff - nwell)
        out += dev - reach
    return out


def place(layout: db.Layout, circuit: Circuit, name: str | None = None, channel: float = CHANNEL,
          ring_space: float = CHANNEL, row_max_w: float | None = None,
          nring_space: float | None = None, pfet_side: bool = False, strips: bool | None = None,
          res_beside: bool = False, pack: bool = False, tall: bool = False) -> Placement:
    """channel: routing space between rows; ring_space: extra routing space inside each guard ring
    (beyond rules.GUARD_MARGIN), nring_space the same for the n-tap ring (default ring_space);
    row_max_w: row wrap width (default: about a square block); pfet_side: the N-well region goes
    beside the nfet rows instead of above the resistors; strips: tap strips between MOS rows
    (default: only if the rings alone leave a diffusion outside the latch-up reach); res_beside:
    the resistors stand upright beside the nfet rows instead of lying in a block above them; pack:
    stack levels share MOS rows while they fit (denser, the nets between levels run sideways);
    tall: long-channel fingers up to FOLD_MAX_W_LONG (see fold)."""
    if strips is None:
        args = (layout, circuit, name, channel, ring_space, row_max_w, nring_space, pfet_side)
        pl = place(*args, strips=False, res_beside=res_beside, pack=pack, tall=tall)
        if lu_missing(pl.top).is_empty():
            return pl
        _delete_tree(layout, pl.top)
        return place(*args, strips=True, res_beside=res_beside, pack=pack, tall=tall)
    if nring_space is None:
        nring_space = ring_space
    top = layout.create_cell(name or circuit.name)
    cells = _Cells(layout)
    if circuit.instances:
        raise NotImplementedError(f"{circuit.name}: subcircuit instances are not placed (flatten first)")
    circuit = Circuit(circuit.name, circuit.pins, [fold(d, tall=tall) for d in circuit.devices], circuit.instances)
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
    row_boxes: list = []
    edge = {n for d in rs for n in d.nets[:2] if n not in RAILS} if res_beside else set()
    y = _mos_rows(layout, cells, nf, "nfet", "VSS", 0.0, dummies, items, channel, row_max_w, strips=strips,
                  row_boxes=row_boxes, edge_nets=edge, pack=pack)

    def extent(its):
        bb = db.DBox()
        for it in its:
            if isinstance(it, Placed):
                bb += it.trans * it.cell.dbbox()
        return bb if not bb.empty() else db.DBox(-0.5, 0, 0.5, 0)

    pl = Placement(top, dummies=dummies)

    def shifted(its, dx, dy):
        return [Placed(it.name, it.device, it.cell, db.DTrans(dx, dy) * it.trans, it.nets)
                if isinstance(it, Placed) else (it[0], it[1], it[2].moved(dx, dy)) for it in its]

    def pfet_region(ring_x0, ring_y0, x_center):
        """pfet rows in an N-well with an n-tap ring whose lower-left centre line is (ring_x0, ring_y0).

        The ring keeps NRING_CLEAR from the rows' own layers (not from their cells' boxes, which
        carry each pfet's N-well: the ring's N-well holds them anyway), plus nring_space."""
        pitems: list = []
        m = R.GUARD_MARGIN + nring_space
        _mos_rows(layout, cells, pf, "pfet", "VDD", ring_y0 + m, dummies, pitems, channel, row_max_w,
                  x_center=x_center, strips=strips, pack=pack)
        need = _clear_box(layout, pitems, NRING_CLEAR, nring_space)
        # rows down onto the ring as far as they may, by whole tracks (their bars stay on tracks)
        dy = -_grid_down(need.bottom - ring_y0)
        if dy < 0:
            pitems = shifted(pitems, 0.0, dy)
            need = need.moved(0, dy)
        if ring_x0 is None:
            ring_x0 = _grid_down(need.left)
        else:
            # shift the rows right so they clear the ring's left side
            dx = _grid_up(max(0.0, ring_x0 - need.left))
            if dx:
                pitems = shifted(pitems, dx, 0.0)
                need = need.moved(dx, 0)
        x0 = min(ring_x0, _grid_down(need.left))
        x1 = _grid_up(need.right)
        y1 = _grid_up(need.top)
        ring = P.ntap_ring(layout, x1 - x0, y1 - ring_y0)
        pl.rings.append(Placed("NTAP_RING", None, ring, db.DTrans(x0, ring_y0), {"VDD": "VDD"}))
        items.extend(pitems)
        return db.DBox(x0, ring_y0, x1, y1)

    nb = extent(items)
    if rs and res_beside:
        col = _res_column(layout, cells, rs, row_boxes, items, channel, ("left",) if pfet_side else ("left", "right"))
        y = max(y, snap(col.top + channel))
        rs = []
        nb = extent(items)
    if pf and pfet_side:
        # N-well region beside the nfet rows, resistors above both
        reg = pfet_region(_grid_up(nb.right + R.GUARD_MARGIN + channel), 0.0, nb.right)
        y = max(y, snap(reg.top + P.TAP_RING_W / 2 + R.NWELL_ENC_NTAP + channel))
        allb = extent(items)
        _res_block(layout, cells, rs, y, allb.left, allb.right, items, channel)
    else:
        y = _res_block(layout, cells, rs, y, nb.left, nb.right, items, channel)
        if pf:
            pfet_region(None, _grid_up(y), nb.center().x)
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
    # substrate ring around everything: GUARD_MARGIN from everything outside the N-well regions,
    # the p-tap rule (difftap.11) from the N-well edges
    bb = top.dbbox()
    m = R.GUARD_MARGIN + ring_space
    wells = [it for it in items if isinstance(it, Placed) and it.device is not None and it.device.kind == "pfet"]
    if pl.rings:
        well = db.DBox()
        for r in pl.rings:
            well += r.trans * r.cell.dbbox_per_layer(layout.find_layer(*L.NWELL))
        inside = [it for it in items if (isinstance(it, Placed) and it in wells)
                  or (not isinstance(it, Placed) and well.contains(it[2].center()))]
        outside = [it for it in items if not any(it is x for x in inside)]
        bb = extent(outside) if any(isinstance(it, Placed) for it in outside) else db.DBox()
        for it in outside:
            if not isinstance(it, Placed) and not it[2].empty():
                bb += it[2]
        bb = bb.enlarged(m, m) if not bb.empty() else bb
        bb += well.enlarged(*(2 * [R.PTAP_S_NWELL + P.TAP_RING_W / 2 + R.SAFE + ring_space]))
        m = 0.0
    x0, y0 = _grid_down(bb.left - m), _grid_down(bb.bottom - m)
    x1, y1 = _grid_up(bb.right + m), _grid_up(bb.top + m)
    ring = P.ptap_ring(layout, x1 - x0, y1 - y0)
    sub = Placed("PTAP_RING", None, ring, db.DTrans(x0, y0), {"VSS": "VSS"})
    top.insert(db.DCellInstArray(ring.cell_index(), sub.trans))
    pl.rings.append(sub)
    pl.ring_box = db.DBox(x0, y0, x1, y1)
    # cells drawn for alternatives the placement did not take (a pair's split halves, dummy sizes)
    for c in list(cells.cache.values()):
        if c is not None and c.is_top():
            layout.delete_cell(c.cell_index())
    return pl


def _delete_tree(layout: db.Layout, top: db.Cell) -> None:
    """Delete a trial placement's top cell and the cells only it used."""
    layout.prune_cell(top.cell_index(), -1)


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
