"""dicml's own grid router: met1 (preferred horizontal) and met2 (preferred vertical) with via1.

A Lee/Dijkstra maze router on a uniform track grid (rules.ROUTE_PITCH). Each grid node is reserved
as a via landing pad (rules.VIA_PAD), so a wire, a pad and a via all occupy one grid node and two
nodes of different nets on neighbouring tracks are always rules.M1_S / M2_S apart:
  pitch 0.50 - pad 0.32 = 0.18 >= 0.14 (m1.2, m2.2); via pitch 0.50 - 0.15 >= 0.17 (via.2).
Drawn, only via nodes (and lone nodes) get the full pad; wires between nodes are WIRE_W (m1.1/m2.1)
wide, which takes wiring C off the signal nets (conventional latch, extracted: Q 3.56 -> 3.39 fF,
QB 3.78 -> 3.56 fF, clock-to-Q 61.50 -> 60.93 ps at tt).
A node is usable by net N on a layer only if every existing shape within spacing + pad/2 of it
belongs to N and overlaps the pad, or the pad lies inside it (so no same-net slivers or notches
either); this holds box by box, also inside one multi-box piece of metal (see add_shape). A device pin is
reached at grid nodes whose met1 pad lies inside the pin's met1 box. li1 is used only inside the
primitives (contacts, gate straps); routing is met1/met2.

`route(...)` raises RoutingError naming every net it could not connect.
"""
from __future__ import annotations

import heapq
from dataclasses import dataclass, field

import numpy as np
import klayout.db as db

from dicml.layout import layers as L
from dicml.layout import rules as R
from dicml.layout.rules import snap

MET1, MET2 = 0, 1
LAYERS = (L.MET1, L.MET2)
COST_PREF, COST_NONPREF, COST_VIA = 1.0, 4.0, 3.0
# a step onto a node whose neighbouring track holds another net's metal (a wire running alongside
# foreign metal at minimum pitch couples to it): extra cost, so parallel runs go one track apart
# where that is cheap
COST_ADJ = 1.0
# a met1 step over a device's li1 / poly (columns, gate straps): extra cost, so routes pass beside
# devices rather than over them (met1 over li1 is the largest overlap capacitance on these layers)
COST_OVER = 1.0
# a step of net A next to (one track) or over / under metal of a net that A is kept apart from
# (route(..., apart=...): a supply beside a current mirror's reference net couples supply steps
# into every tail the mirror feeds): extra cost on top of COST_ADJ
COST_APART = 4.0
EPS = 1e-6
# width of a routed wire between two grid nodes (m1.1 / m2.1); via landings keep the full pad
WIRE_W = max(R.M1_W, R.M2_W)


class RoutingError(RuntimeError):
    def __init__(self, nets, detail=""):
        self.nets = list(nets)
        super().__init__(f"unroutable nets: {', '.join(self.nets)}" + (f" ({detail})" if detail else ""))


@dataclass
class Terminal:
    net: str
    label: str
    boxes: list          # met1 DBoxes


@dataclass
class Routed:
    net: str
    nodes: list = field(default_factory=list)     # (layer, i, j) path nodes
    edges: list = field(default_factory=list)     # ((l,i,j),(l,i,j))


class Grid:
    def __init__(self, bbox: db.DBox, pitch: float = R.ROUTE_PITCH):
        self.p = pitch
        self.x0 = snap(round(bbox.left / pitch) * pitch)
        self.y0 = snap(round(bbox.bottom / pitch) * pitch)
        self.nx = int(round((bbox.right - self.x0) / pitch)) + 1
        self.ny = int(round((bbox.top - self.y0) / pitch)) + 1
        self.xs = self.x0 + np.arange(self.nx) * pitch
        self.ys = self.y0 + np.arange(self.ny) * pitch

    def xy(self, i, j):
        return snap(self.x0 + i * self.p), snap(self.y0 + j * self.p)

    def irange(self, lo, hi, coords):
        """indices k with lo < coords[k] < hi (open interval)."""
        a = int(np.searchsorted(coords, lo + EPS, side="left"))
        b = int(np.searchsorted(coords, hi - EPS, side="right"))
        return a, b


class Router:
    def __init__(self, grid: Grid, nets: list[str]):
        self.g = grid
        self.nets = list(nets)
        self.nid = {n: k + 1 for k, n in enumerate(self.nets)}   # 0 = unknown / foreign
        shape = (2, grid.nx, grid.ny)
        self.near = np.zeros(shape, np.int32)                   # shapes within clearance
        self.ok = {n: np.zeros(shape, np.int32) for n in self.nets}   # ... of which same net + overlapping
        self.adj = np.zeros(shape, np.int32)                    # shapes within one track beyond clearance
        self.adj_own = {n: np.zeros(shape, np.int32) for n in self.nets}  # ... of which this net
        self.occ = np.full(shape, -1, np.int32)                 # routed owner (net id) or -1
        self.access = {}                                        # label -> set of met1 nodes
        self.over = np.zeros(shape, np.float64)                 # extra cost of a node (COST_OVER)
        self.apart: dict[str, set[str]] = {}                    # net -> nets it keeps apart from
        self.quiet: dict[str, np.ndarray] = {}                  # net -> nodes near its device poly

    # ------------------------------------------------------------ obstacles
    def add_shape(self, layer: int, boxes, net: str | None):
        """One connected piece of metal (a box or a list of boxes that touch) owned by `net`.

        Nodes within spacing of it are unusable by other nets. For `net` a node is usable only if
        its pad merges cleanly with the piece: the pad lies inside one box of the piece (adds no
        metal), or it overlaps *every* box of the piece that it comes within spacing of. Overlapping
        one box of a piece is not enough: the pad could still face another box of the same piece
        across a gap below m1.2 (a notch in the merged polygon), e.g. a pad on a tied dummy's drain
        column 0.135 from its source column.
        """
        if isinstance(boxes, db.DBox):
            boxes = [boxes]
        g = self.g
        d = R.M1_S + R.VIA_PAD / 2          # m1.2 == m2.2
        h = R.VIA_PAD / 2
        near = np.zeros((g.nx, g.ny), bool)
        over = np.zeros((g.nx, g.ny), bool)
        bad = np.zeros((g.nx, g.ny), bool)      # near a box of the piece without overlapping it
        inside = np.zeros((g.nx, g.ny), bool)   # pad entirely inside one box of the piece
        for b in boxes:
            nb = np.zeros((g.nx, g.ny), bool)
            ob = np.zeros((g.nx, g.ny), bool)
            i0, i1 = g.irange(b.left - d, b.right + d, g.xs)
            j0, j1 = g.irange(b.bottom - d, b.top + d, g.ys)
            if i0 < i1 and j0 < j1:
                nb[i0:i1, j0:j1] = True
            k0, k1 = g.irange(b.left - h, b.right + h, g.xs)
            m0, m1 = g.irange(b.bottom - h, b.top + h, g.ys)
            if k0 < k1 and m0 < m1:
                ob[k0:k1, m0:m1] = True
            a0, a1 = g.irange(b.left + h - EPS * 2, b.right - h + EPS * 2, g.xs)
            c0, c1 = g.irange(b.bottom + h - EPS * 2, b.top - h + EPS * 2, g.ys)
            if a0 < a1 and c0 < c1:
                inside[a0:a1, c0:c1] = True
            near |= nb
            over |= ob
            bad |= nb & ~ob
        self.near[layer] += near
        adj = np.zeros((g.nx, g.ny), bool)
        da = d + g.p
        for b in boxes:
            i0, i1 = g.irange(b.left - da, b.right + da, g.xs)
            j0, j1 = g.irange(b.bottom - da, b.top + da, g.ys)
            if i0 < i1 and j0 < j1:
                adj[i0:i1, j0:j1] = True
        self.adj[layer] += adj
        if net in self.adj_own:
            self.adj_own[net][layer] += adj
        if net in self.ok:
            good = near & (inside | (over & ~bad))
            # a pad that overlaps one box and comes near another of the same piece is not always a
            # notch (e.g. it sits on a bar beside a column that rises from that bar): decide those
            # few nodes exactly, by a spacing check of the piece with the pad merged in
            amb = near & over & bad & ~inside
            if amb.any():
                good |= self._exact_ok(boxes, amb)
            self.ok[net][layer] += good

    def _exact_ok(self, boxes, cand):
        """Nodes of `cand` where piece + pad has no m1.2/m2.2 space or notch error near the pad."""
        g = self.g
        dbu = 0.001
        h = R.VIA_PAD / 2
        d = int(round(R.M1_S / dbu))
        piece = db.Region()
        for b in boxes:
            piece.insert(db.Box(int(round(b.left / dbu)), int(round(b.bottom / dbu)),
                                int(round(b.right / dbu)), int(round(b.top / dbu))))
        piece.merge()
        out = np.zeros(cand.shape, bool)
        for i, j in zip(*np.nonzero(cand)):
            x, y = g.xy(i, j)
            pad = db.Box(int(round((x - h) / dbu)), int(round((y - h) / dbu)),
                         int(round((x + h) / dbu)), int(round((y + h) / dbu)))
            merged = (piece + db.Region(pad)).merged()
            viol = merged.space_check(d)
            window = db.Region(pad.enlarged(d, d))
            if viol.edges().interacting(window).is_empty():
                out[i, j] = True
        return out

    def add_terminal(self, t: Terminal):
        g = self.g
        h = R.VIA_PAD / 2
        nodes = set()
        for b in t.boxes:
            i0, i1 = g.irange(b.left + h - EPS * 2, b.right - h + EPS * 2, g.xs)
            j0, j1 = g.irange(b.bottom + h - EPS * 2, b.top - h + EPS * 2, g.ys)
            for i in range(i0, i1):
                for j in range(j0, j1):
                    nodes.add((MET1, i, j))
        self.access[t.label] = nodes

    def usable(self, net, node) -> bool:
        l, i, j = node
        o = self.occ[l, i, j]
        if o != -1 and o != self.nid[net]:
            return False
        if o == self.nid[net]:
            return True
        return self.near[l, i, j] == self.ok[net][l, i, j]

    # ------------------------------------------------------------ search
    def add_soft(self, boxes, layer: int = MET1, cost: float = COST_OVER):
        """Nodes whose pad overlaps one of `boxes` cost `cost` more on `layer`."""
        g = self.g
        h = R.VIA_PAD / 2
        for b in boxes:
            i0, i1 = g.irange(b.left - h, b.right + h, g.xs)
            j0, j1 = g.irange(b.bottom - h, b.top + h, g.ys)
            if i0 < i1 and j0 < j1:
                self.over[layer, i0:i1, j0:j1] = cost

    def add_quiet(self, net: str, boxes):
        """Device shapes of `net` below the metal (a mirror's gate poly): nodes within one track
        of them count as near the net for COST_APART, on both layers."""
        g = self.g
        a = self.quiet.setdefault(net, np.zeros((g.nx, g.ny), bool))
        da = R.M1_S + R.VIA_PAD / 2 + g.p
        for b in boxes:
            i0, i1 = g.irange(b.left - da, b.right + da, g.xs)
            j0, j1 = g.irange(b.bottom - da, b.top + da, g.ys)
            if i0 < i1 and j0 < j1:
                a[i0:i1, j0:j1] = True

    def _step_costs(self, net):
        """Nodes next to another net's drawn metal (for `net`), and nodes next to, over or under
        drawn metal of the nets `net` keeps apart from."""
        foreign = self.adj > self.adj_own[net]
        far = np.zeros_like(foreign)
        for o in self.apart.get(net, ()):
            if o in self.adj_own:
                a = self.adj_own[o] > 0
                far |= a | a[::-1]          # either layer: met2 over met1 couples too
            if o in self.quiet:
                far |= self.quiet[o][None, :, :]
        return foreign, far

    def _adj_cost(self, net, node, static) -> float:
        """COST_OVER of the node, plus COST_ADJ next to another net's drawn or routed metal, plus
        COST_APART next to / over metal of a net kept apart from `net`."""
        l, i, j = node
        foreign, far = static
        c = self.over[l, i, j]
        if far[l, i, j]:
            c += COST_APART
        nid = self.nid[net]
        keep = {self.nid[o] for o in self.apart.get(net, ()) if o in self.nid}
        if keep:
            if self.occ[1 - l, i, j] in keep:
                c += COST_APART
            else:
                g = self.g
                for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                    ni, nj = i + di, j + dj
                    if 0 <= ni < g.nx and 0 <= nj < g.ny and self.occ[l, ni, nj] in keep:
                        c += COST_APART
                        break
        if foreign[l, i, j]:
            return c + COST_ADJ
        g = self.g
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            ni, nj = i + di, j + dj
            if 0 <= ni < g.nx and 0 <= nj < g.ny:
                o = self.occ[l, ni, nj]
                if o != -1 and o != nid:
                    return c + COST_ADJ
        return c

    def _neighbours(self, node):
        l, i, j = node
        g = self.g
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            ni, nj = i + di, j + dj
            if 0 <= ni < g.nx and 0 <= nj < g.ny:
                pref = (dj == 0) if l == MET1 else (di == 0)
                yield (l, ni, nj), COST_PREF if pref else COST_NONPREF
        yield (1 - l, i, j), COST_VIA

    def _search(self, net, sources, targets, static=None):
        """A* from the tree to the nearest target node (heuristic: distance to the targets' bbox)."""
        if static is None:
            static = self._step_costs(net)
        ti = [t[1] for t in targets]
        tj = [t[2] for t in targets]
        i0, i1, j0, j1 = min(ti), max(ti), min(tj), max(tj)

        def h(n):
            di = i0 - n[1] if n[1] < i0 else (n[1] - i1 if n[1] > i1 else 0)
            dj = j0 - n[2] if n[2] < j0 else (n[2] - j1 if n[2] > j1 else 0)
            return (di + dj) * COST_PREF

        dist = {}
        prev = {}
        pq = []
        for s in sources:
            if self.usable(net, s):
                dist[s] = 0.0
                heapq.heappush(pq, (h(s), 0.0, s))
        while pq:
            f, d, u = heapq.heappop(pq)
            if d > dist.get(u, 1e18):
                continue
            if u in targets:
                path = [u]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return path[::-1]
            for v, c in self._neighbours(u):
                if v[0] != u[0] and not self.usable(net, (v[0], u[1], u[2])):
                    continue
                nd = d + c + self._adj_cost(net, v, static)
                if nd >= dist.get(v, 1e18):
                    continue
                if not self.usable(net, v):
                    continue
                dist[v] = nd
                prev[v] = u
                heapq.heappush(pq, (nd + h(v), nd, v))
        return None

    def route_net(self, net, labels) -> Routed:
        r = Routed(net)
        # a terminal that no grid node can reach (its met1 holds no via pad on a track) would be
        # left unconnected without a word: refuse the placement instead
        blind = [lb for lb in labels if not self.access.get(lb)]
        if blind:
            raise RoutingError([net], f"pin {', '.join(blind)} lies on no router track")
        if not labels:
            return r
        tree = set(n for n in self.access[labels[0]] if self.usable(net, n))
        if not tree:
            raise RoutingError([net], f"pin {labels[0]} has no free access node")
        todo = list(labels[1:])
        static = self._step_costs(net)
        while todo:
            targets = {}
            for lb in todo:
                for n in self.access[lb]:
                    targets.setdefault(n, lb)
            # a pin that already touches the tree is connected
            hit = [lb for lb in todo if self.access[lb] & tree]
            if hit:
                for lb in hit:
                    todo.remove(lb)
                    tree |= {n for n in self.access[lb] if self.usable(net, n)}
                continue
            path = self._search(net, tree, set(targets), static)
            if path is None:
                raise RoutingError([net], f"cannot reach {', '.join(todo)}")
            lb = targets[path[-1]]
            todo.remove(lb)
            for a, b in zip(path, path[1:]):
                r.edges.append((a, b))
            for n in path:
                r.nodes.append(n)
                self.occ[n] = self.nid[net]
            tree |= set(path)
            tree |= {n for n in self.access[lb] if self.usable(net, n)}
        return r

    def release(self, r: Routed):
        for n in r.nodes:
            self.occ[n] = -1


def draw(cell: db.Cell, grid: Grid, routes: list[Routed], router: Router) -> None:
    """Draw routed nets: pads at every used node, wires between neighbours, via1 at layer changes.

    A node that a shape of the same net (a device pin, an obstacle) reaches within clearance also
    keeps the full pad (`router.ok`): that shape overlaps the pad, not necessarily the narrow wire,
    and a wire beside it would leave a same-net notch under m1.2 (seen on the boosted latch: a
    0.06 um gap between a pin bar and a wire turning beside it)."""
    ly = cell.layout()
    h = R.VIA_PAD / 2
    hw = WIRE_W / 2
    hv = R.VIA_W / 2
    for r in routes:
        regs = [db.Region(), db.Region()]
        # a full pad only where a via lands (via.4a/5a, m2.4/5) or on a node no wire reaches;
        # between nodes a wire of WIRE_W (less C to substrate and to the neighbouring tracks)
        wired = {n for a, b in r.edges if a[0] == b[0] for n in (a, b)}
        pads = {n for a, b in r.edges if a[0] != b[0] for n in (a, b)} | (set(r.nodes) - wired)
        pads |= {n for n in r.nodes if router.ok[r.net][n] > 0}
        for (l, i, j) in pads:
            x, y = grid.xy(i, j)
            regs[l].insert(db.DBox(x - h, y - h, x + h, y + h).to_itype(ly.dbu))
        for a, b in r.edges:
            if a[0] != b[0]:
                x, y = grid.xy(a[1], a[2])
                cell.shapes(L.index(ly, L.VIA1)).insert(db.DBox(x - hv, y - hv, x + hv, y + hv))
                continue
            xa, ya = grid.xy(a[1], a[2])
            xb, yb = grid.xy(b[1], b[2])
            regs[a[0]].insert(db.DBox(min(xa, xb) - hw, min(ya, yb) - hw, max(xa, xb) + hw,
                                      max(ya, yb) + hw).to_itype(ly.dbu))
        for l in (MET1, MET2):
            cell.shapes(L.index(ly, LAYERS[l])).insert(regs[l].merged())


def route(cell: db.Cell, terminals: list[Terminal], area: db.DBox, obstacles=(),
          attempts: int = 6, soft=(), apart=(), quiet=(), soft_met2=()) -> list[Routed]:
    """Connect every net's terminals inside `area`.

    terminals: device pins (met1 boxes, net). obstacles: extra (layer index 0/1, DBox, net|None).
    All met1 shapes of the pins count as obstacles for other nets. soft: DBoxes (device li1 / poly)
    that met1 routes avoid where it is cheap (COST_OVER); soft_met2: the same for met2. apart: net pairs (a, b) whose routes
    keep off each other's metal where it is cheap (COST_APART, both ways); quiet: (net, DBox)
    device shapes (gate poly) that count as that net's metal for `apart`. Routes are drawn into `cell`.
    """
    by_net: dict[str, list[Terminal]] = {}
    for t in terminals:
        by_net.setdefault(t.net, []).append(t)
    nets = [n for n, ts in by_net.items() if len(ts) > 1]
    grid = Grid(area)

    def fresh():
        rt = Router(grid, list(by_net))
        for t in terminals:
            for b in t.boxes:
                rt.add_shape(MET1, b, t.net)
        for l, b, n in obstacles:      # b: a DBox or a list of touching DBoxes
            rt.add_shape(l, b, n)
        for t in terminals:
            rt.add_terminal(t)
        rt.add_soft(soft)
        rt.add_soft(soft_met2, MET2)
        for n, b in quiet:
            rt.add_quiet(n, [b])
        for a, b in apart:
            rt.apart.setdefault(a, set()).add(b)
            rt.apart.setdefault(b, set()).add(a)
        return rt

    def span(n):
        bb = db.DBox()
        for t in by_net[n]:
            for b in t.boxes:
                bb += b
        return bb.width() + bb.height()

    order = sorted(nets, key=span)
    failed: list[str] = []
    for _ in range(attempts):
        rt = fresh()
        routes, failed = [], []
        for n in order:
            try:
                routes.append(rt.route_net(n, [t.label for t in by_net[n]]))
            except RoutingError:
                failed.append(n)
        if not failed:
            draw(cell, grid, routes, rt)
            return routes
        order = failed + [n for n in order if n not in failed]
    raise RoutingError(failed)
