"""Circuit -> klayout cell: place, route, label the pins.

    layout, top = layout_circuit(circuit)
    write_gds(circuit, "build/gds/<name>.gds")

Pins: each Circuit pin gets a met1 text label (68/5) over a met1 pin-purpose box (68/16) on one of
its net's terminals, so Magic extracts it as a port.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from dicml.circuits.netlist import Circuit
from dicml.layout import layers as L
from dicml.layout import primitives as P
from dicml.layout import rules as R
from dicml.layout.place import Placement, place
from dicml.layout.router import MET1, Routed, RoutingError, Terminal, route


def _met1_obstacles(pl: Placement):
    """Every met1 box of every placed cell, tagged with the net of the pin it is connected to."""
    out = []
    ly = pl.top.layout()
    li = ly.find_layer(*L.MET1)
    for p in pl.placed + pl.rings:
        boxes = []
        it = p.cell.begin_shapes_rec(li)
        while not it.at_end():
            boxes.append(p.trans * it.shape().dbbox().transformed(it.dtrans()))
            it.next()
        merged = db.Region()
        for b in boxes:
            merged.insert(b.to_itype(ly.dbu))
        merged.merge()
        polys = list(merged.each())
        tag = [None] * len(polys)
        for pin, pboxes in p.pin_boxes().items():
            for pb in pboxes:
                pr = db.Region(pb.to_itype(ly.dbu))
                for k, poly in enumerate(polys):
                    if not (db.Region(poly) & pr).is_empty():
                        tag[k] = p.nets[pin]
        groups = [[] for _ in polys]
        for b in boxes:
            br = db.Region(b.to_itype(ly.dbu))
            for k, poly in enumerate(polys):
                if not (db.Region(poly) & br).is_empty():
                    groups[k].append(b)
                    break
        for k, grp in enumerate(groups):
            out.append((MET1, grp, tag[k]))
    return out


def _device_boxes(pl: Placement):
    """li1 and poly of every placed device (for the router's COST_OVER), merged per cell."""
    ly = pl.top.layout()
    out = []
    for lp in (L.LI1, L.POLY):
        li = ly.find_layer(*lp)
        if li is None:
            continue
        for p in pl.placed:
            if p.device is None:
                continue
            r = db.Region(p.cell.begin_shapes_rec(li)).merged()
            for poly in r.each():
                out.append(p.trans * poly.bbox().to_dtype(ly.dbu))
    return out


def _res_bodies(pl: Placement):
    """The resistor bodies (POLYRES) of the placement: met2 keeps off them where it is cheap, so a
    straight path from a resistor's signal head to its supply head stays clear (the planted
    Q-VDD short of dicml.faults needs one), and supply routes leave a head beside the body."""
    ly = pl.top.layout()
    li = ly.find_layer(*L.POLYRES)
    if li is None:
        return []
    return [p.trans * p.cell.dbbox_per_layer(li) for p in pl.placed
            if p.device is not None and p.device.kind == "res"]


def layout_netlist(circuit: Circuit, pl: Placement) -> Circuit:
    """The circuit as laid out: the schematic devices plus the placer's tied dummies (for LVS)."""
    c = Circuit(circuit.name, list(circuit.pins), list(circuit.devices), list(circuit.instances))
    c.add(*pl.dummies)
    return c


# (channel between rows, extra space inside the substrate ring, inside the n-tap ring), tried in
# order: the most compact style that routes wins
STYLES = [(2 * R.ROUTE_PITCH, 0.0, 0.0), (2 * R.ROUTE_PITCH, R.ROUTE_PITCH, 0.0), (2 * R.ROUTE_PITCH, R.ROUTE_PITCH, R.ROUTE_PITCH),
          (3 * R.ROUTE_PITCH, R.ROUTE_PITCH, R.ROUTE_PITCH),
          (3 * R.ROUTE_PITCH, 3 * R.ROUTE_PITCH, 3 * R.ROUTE_PITCH),
          (5 * R.ROUTE_PITCH, 4 * R.ROUTE_PITCH, 4 * R.ROUTE_PITCH)]


ROW_WIDTH_FACTORS = (0.5, 0.65, 0.8, 1.0, 1.3, 1.7, 2.2, 3.0)     # row wrap widths tried, relative to a square block


# Among the placements that route, the one with the least area + K_WIRE x signal wire wins (signal
# wire: routed length of every net but the supplies, um). Wiring capacitance costs speed, so a
# placement may spend up to K_WIRE um2 of area to save 1 um of signal wire. Measured on the
# conventional latch: rows per stack level 358 um2 with 38.5 um of signal wire against packed rows
# 303 um2 with 53.5 um (score 550 against 571); extracted clock-to-Q at tt 76.4 ps against 78.6 ps.
K_WIRE = 5.0


# placements routed per style, best estimated score first (routing takes seconds per placement on
# the bias block; the estimate ranks the winner among the first few on every registered cell)
ROUTE_TRIES = 6


def _hpwl(pl: Placement) -> float:
    """Half-perimeter of every signal net's terminals (µm): the wire estimate before routing."""
    nets: dict[str, db.DBox] = {}
    for net, _, boxes in pl.terminals():
        if net in ("VDD", "VSS"):
            continue
        for b in boxes:
            c = b.center()
            nets[net] = nets.get(net, db.DBox()) + db.DBox(c, c)
    return sum(b.width() + b.height() for b in nets.values())


def _gate_poly(pl: Placement, nets) -> list:
    """(net, box) of the merged poly of every placed device whose gates are all on one of `nets`."""
    ly = pl.top.layout()
    li = ly.find_layer(*L.POLY)
    out = []
    if li is None:
        return out
    for p in pl.placed:
        if p.device is None or p.device.kind == "res":
            continue
        gl = [k for k in P.pins(p.cell) if k.startswith("G")]
        gn = {p.nets.get(k) for k in gl}
        if len(gn) != 1 or not gn & set(nets):
            continue
        for poly in db.Region(p.cell.begin_shapes_rec(li)).merged().each():
            out.append((next(iter(gn)), p.trans * poly.bbox().to_dtype(ly.dbu)))
    return out


def apart_pairs(circuit: Circuit) -> list[tuple[str, str]]:
    """(rail, net) pairs the router keeps apart: a current mirror's reference net (the gate of a
    diode-connected device, D = G) and the rail its diode does NOT sit on. A supply step coupled
    into the reference moves every output of the mirror: on the conventional latch 0.5 fF from a
    VDD route beside the IBIAS bar cost 0.27 % of line rejection at ss:1.62:125 (measured by
    deleting that capacitor from the extracted netlist). Coupling to the diode's own rail is not
    such a path (the diode's gate-source voltage is what the mirror copies).
    Also every gate voltage of an nfet whose source is VSS (the latch's VBN pin, whose diode is in the
    bias block, and the block's VBN nodes), kept apart from VDD: VDD coupled onto a tail gate moves
    the tail current directly (bias_psrr, line rejection). At the frequencies that matter the gate of
    a pfet diode on VDD (e.g. the bias block's PB) moves with VDD, so such a net counts as VDD here:
    1.4 fF from PB beside the block's VBN node was its largest path from VDD at 10 MHz in extraction."""
    out = []
    like_vdd = ["VDD"] + sorted({d.nets[1] for d in circuit.devices
                                 if d.kind == "pfet" and d.nets[0] == d.nets[1] and d.nets[2] == "VDD"})
    for d in circuit.devices:
        if d.kind == "res" or d.nets[1] in ("VDD", "VSS"):
            continue
        if d.nets[0] == d.nets[1]:
            rails = [r for r in ("VDD", "VSS") if r != d.nets[2]]
        elif d.kind == "nfet" and d.nets[2] == "VSS":
            rails = [r for r in like_vdd if r != d.nets[1]]
        else:
            continue
        for rail in rails:
            if (rail, d.nets[1]) not in out:
                out.append((rail, d.nets[1]))
    return out


def complement_pairs(circuit: Circuit) -> list[tuple[str, str]]:
    """(net, net) pairs of a differential pair's two halves: the drains of two matched devices
    (same kind, role and size) on one source net. Such nets swing in opposite directions, so a
    capacitor between them counts about twice (Miller) in the delay of both; the router keeps their
    routes apart (COST_APART) where that is cheap. Conventional latch, extracted, tt: Q-QB 0.90 ->
    0.71 fF, clock-to-Q 60.93 -> 60.30 ps (Q/QB and ST/SH; the gate pairs D/DB, CK/CKB as well
    changed no route)."""
    out = []
    groups: dict[tuple, list] = {}
    for d in circuit.devices:
        if d.kind == "res":
            continue
        groups.setdefault((d.kind, d.role, round(d.w, 4), round(d.l, 4), d.nf, d.nets[2]), []).append(d)
    for g in groups.values():
        if len(g) != 2:
            continue
        a, b = g
        p = (a.nets[0], b.nets[0])
        if p[0] != p[1] and not set(p) & {"VDD", "VSS"} and p not in out and p[::-1] not in out:
            out.append(p)
    return out


def _signal_wire(routes) -> float:
    """Routed length (µm) of every net but the supplies (a proxy for the wiring capacitance)."""
    return sum(R.ROUTE_PITCH for r in routes if r.net not in ("VDD", "VSS")
               for a, b in r.edges if a[0] == b[0])


def layout_circuit(circuit: Circuit, verbose: bool = True, styles=None, factors=ROW_WIDTH_FACTORS):
    """Place and route `circuit`; returns (layout, top cell). Prints the block area.

    For the most compact placement style that routes, tries a few row widths, the pfet region above
    or beside, the resistors above or beside, rows per stack level or packed; keeps the one
    with the least area + K_WIRE x signal wire. Placements that come out the same are routed once. Raises the last RoutingError (naming the nets) if nothing routes.
    """
    from dicml.layout.place import _Cells, _square_width, fold
    err = None
    for channel, ring_space, nring_space in (styles or STYLES):
        cands = []
        seen = set()
        probe = P.new_layout()
        w0 = _square_width(_Cells(probe), [fold(d) for d in circuit.devices], channel)
        has_pfet = any(d.kind == "pfet" for d in circuit.devices)
        has_res = any(d.kind == "res" for d in circuit.devices)
        # tall long-channel fingers only where they change something
        has_tall = any(fold(d, tall=True).nf != fold(d).nf for d in circuit.devices)
        placed = []
        for f, side, rb, pk, tl in [(f, s, b, k, t) for f in factors for s in ((False, True) if has_pfet else (False,))
                                    for b in ((False, True) if has_res else (False,)) for k in (False, True)
                                    for t in ((False, True) if has_tall else (False,))]:
            ly = P.new_layout()
            pl = place(ly, circuit, channel=channel, ring_space=ring_space, row_max_w=w0 * f,
                       nring_space=nring_space, pfet_side=side, res_beside=rb, pack=pk, tall=tl)
            sig = tuple(sorted((p.name, p.cell.name, str(p.trans)) for p in pl.placed + pl.rings))
            if sig in seen:
                continue
            seen.add(sig)
            a = area_um2(pl.top)
            placed.append((a + K_WIRE * _hpwl(pl), a, ly, pl))
        # route in order of the score estimated with half-perimeter wire, at most ROUTE_TRIES that
        # route; a placement whose area alone reaches the best score cannot win
        best_score = None
        for _, a, ly, pl in sorted(placed, key=lambda t: t[0]):
            if best_score is not None and (a >= best_score or len(cands) >= ROUTE_TRIES):
                break
            terms = [Terminal(net, label, boxes) for net, label, boxes in pl.terminals()]
            try:
                routes = route(pl.top, terms, pl.ring_box, obstacles=_met1_obstacles(pl),
                               soft=_device_boxes(pl), apart=apart_pairs(circuit) + complement_pairs(circuit),
                               quiet=_gate_poly(pl, {b for _, b in apart_pairs(circuit)}),
                               soft_met2=_res_bodies(pl))
            except RoutingError as e:
                err = e
                continue
            w = _signal_wire(routes)
            cands.append((a, w, ly, pl, terms, routes))
            score = a + K_WIRE * w
            best_score = score if best_score is None else min(best_score, score)
        if not cands:
            if verbose:
                print(f"  route: channel {channel:g} ring {ring_space:g}: {err}; widening")
            continue
        a, wire, ly, pl, terms, routes = min(cands, key=lambda c: (c[0] + K_WIRE * c[1], c[0]))
        _label_pins(pl, circuit, terms, routes)
        bb = pl.top.dbbox()
        if verbose:
            print(f"AREA {pl.top.name}: {bb.width():.2f} x {bb.height():.2f} um = {a:.1f} um2")
        pl.top.set_property("dicml_area_um2", a)
        layout_circuit.last_placement = pl
        return ly, pl.top
    raise err


def _label_pins(pl: Placement, circuit: Circuit, terms: list[Terminal], routes: list[Routed]):
    ly = pl.top.layout()
    h = R.VIA_PAD / 2
    for pin in circuit.pins:
        cands = [t for t in terms if t.net == pin]
        if not cands:
            raise ValueError(f"{circuit.name}: pin {pin} has no device terminal in the layout")
        # prefer a ring for supplies, else the first terminal; label the centre of its first box
        t = cands[0]
        b = t.boxes[0]
        c = b.center()
        if b.width() > b.height():
            pb = db.DBox(b.left, c.y - h, min(b.right, b.left + 2 * h), c.y + h)
        else:
            pb = db.DBox(c.x - h, b.bottom, c.x + h, min(b.top, b.bottom + 2 * h))
        pl.top.shapes(L.index(ly, L.PIN["met1"])).insert(pb)
        pl.top.shapes(L.index(ly, L.LABEL["met1"])).insert(db.DText(pin, db.DTrans(pb.center().x, pb.center().y)))


def area_um2(cell: db.Cell) -> float:
    bb = cell.dbbox()
    return bb.width() * bb.height()


def write_gds(circuit: Circuit, path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly, top = layout_circuit(circuit)
    ly.write(str(path))
    return path


# ---------------------------------------------------------------- CLI: make gds
def known_circuits() -> dict[str, "callable"]:
    """Buildable cells: registered latch topologies (by topology and by cell name), the bias block and
    the clock buffers."""
    out = {}
    try:
        from dicml.circuits.registry import TOPOLOGIES
        for name, topo in TOPOLOGIES.items():
            if topo.sizes_path.exists():
                out[name] = topo.circuit
    except ImportError:
        pass
    try:
        from dicml.circuits import bias
        if bias.DESIGN.exists():
            out[bias.NAME] = bias.bias_block
    except ImportError:
        pass
    from dicml.circuits import clkbuf
    for name, buf in clkbuf.BUFFERS.items():
        if buf.sizes_path.exists():
            out[name] = buf.circuit
    return out


def build(name: str, outdir: Path) -> tuple[Path, str]:
    """Write <outdir>/<cell>.gds and <outdir>/<cell>.spice (schematic as laid out, dummies included)."""
    makers = known_circuits()
    circ = None
    if name in makers:
        circ = makers[name]()
    else:
        for maker in makers.values():
            c = maker()
            if c.name == name:
                circ = c
                break
    if circ is None:
        raise KeyError(f"unknown cell {name!r}; known: {', '.join(makers)}")
    from dicml.tools import cell_lock
    with cell_lock("gds", circ.name):      # two runs on one cell: the second waits (dicml.tools)
        gds, _, _ = write_circuit(circ, outdir)
    print(f"GDS {gds} (top {circ.name})")
    return gds, circ.name


def write_circuit(circ: Circuit, outdir: Path, verbose: bool = True):
    """Lay out `circ` into <outdir>/<cell>.gds and write <outdir>/<cell>.spice (the schematic as laid
    out, the placer's dummies included); returns (gds path, spice path, area in µm² of the top cell's
    bounding box)."""
    outdir = Path(outdir)
    ly, top = layout_circuit(circ, verbose=verbose)
    outdir.mkdir(parents=True, exist_ok=True)
    gds = outdir / f"{circ.name}.gds"
    ly.write(str(gds))
    sch = outdir / f"{circ.name}.spice"
    sch.write_text(layout_netlist(circ, layout_circuit.last_placement).spice())
    return gds, sch, area_um2(top)


def main(argv=None) -> int:
    import argparse
    import sys
    ap = argparse.ArgumentParser(description="Place and route dicml cells into GDS")
    ap.add_argument("--top", help="topology or cell name; default: all known cells")
    ap.add_argument("--out", default="build/gds")
    ap.add_argument("--list", action="store_true", help="print the known cell names")
    ap.add_argument("--cell-name", action="store_true", help="print the cell name of --top and exit")
    a = ap.parse_args(argv)
    if a.list:
        print(" ".join(known_circuits()))
        return 0
    names = [a.top] if a.top else list(known_circuits())
    if a.cell_name:
        m = known_circuits()
        print(m[a.top]().name if a.top in m else a.top)
        return 0
    bad = []
    for n in names:
        try:
            build(n, Path(a.out))
        except Exception as e:   # report every failing cell, then fail
            print(f"GDS FAIL {n}: {e}", file=sys.stderr)
            bad.append(n)
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
