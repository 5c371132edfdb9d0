"""Planted faults (issue 7): each is planted by a command into a copy under build/faults/<name>/, and
the named check must FAIL on it with the expected reason while the same check PASSES on the clean
design in the same run. Nothing here edits a source file or build/gds: the clean design is rebuilt by
the project's own generators into build/faults/clean/.

    python -m dicml.faults plant <name> [--top conventional]   plant one fault, print what changed
    python -m dicml.faults run [--top conventional] [--only a,b]  plant + check all, summary table
    python -m dicml.faults list

The five faults and the checks that must catch them:
  tail_half_width     schematic: the tail device (role 'tail') at half width, through a copy of the
                      sizes (designs/<topology>.yaml -> build/faults/tail_half_width/sizes.yaml).
                      spec rows diff_swing (swing bench) and toggle_2ghz (toggle bench), tt, short;
                      clk_to_q_tt (clock-to-Q bench) is measured and shown but informational: with
                      half the tail current the zero crossing of Q-QB comes earlier (see INFORMATIONAL).
  cross_coupled_open  layout copy: the poly contact (licon on the gate strap) of every part of one hold
                      device (role 'hold', gate on an output) is removed, so its gate floats.
                      LVS (Magic + netgen); hold test on the Magic R-C extraction of the faulty GDS.
  output_short_vdd    layout copy: a metal bar from a Q terminal to a VDD terminal.
                      LVS; spec row diff_swing measured by the swing bench on the R-C extraction.
  poly_spacing        layout copy: one poly shape extended towards its neighbour until they are
                      0.15 µm apart (poly.2: 0.21). KLayout sky130A_mr.drc, rule poly.2 named.
  guard_ring_deleted  layout copy: the left side of the substrate (p-tap) guard ring removed (tap,
                      psdm, licon). dicml's guard-ring rule GR.1, naming the cell and the open side.
"""
from __future__ import annotations

import argparse
import contextlib
import copy
import re
import shutil
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from dicml import BUILD

FAULT_DIR = BUILD / "faults"
CLEAN_DIR = FAULT_DIR / "clean"
FAULTS = ("tail_half_width", "cross_coupled_open", "output_short_vdd", "poly_spacing", "guard_ring_deleted")
CUT_UM = 0.15            # poly spacing planted (poly.2 = 0.21)
PEX_RTOL = 100           # coarse extresist tolerance: the faults do not need fine R networks
BENCH_CORNER = "tt"      # the one corner the schematic/PEX faults need


class FaultError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------------------
# results

@dataclass
class CheckRow:
    fault: str
    check: str
    expected: str                 # what the faulty design must show
    clean_passed: bool = False
    clean_detail: str = ""
    fault_failed: bool = False    # the check failed on the faulty copy ...
    reason_ok: bool = False       # ... with the expected reason
    fault_detail: str = ""
    required: bool = True         # False: shown in the table, not counted (see INFORMATIONAL)

    @property
    def caught(self) -> bool:
        return self.clean_passed and self.fault_failed and self.reason_ok

    def verdict(self) -> str:
        if self.caught:
            return "CAUGHT"
        if not self.required:
            return "not caught (informational)"
        if not self.fault_failed:
            return "MISSED (check passed on the fault)"
        if not self.reason_ok:
            return "MISSED (failed for another reason)"
        return "NO (clean design fails the same check)"


@dataclass
class Planted:
    name: str
    top: str                      # cell name
    topology: str
    dir: Path
    clean_gds: Path | None = None
    clean_spice: Path | None = None
    gds: Path | None = None       # the faulty copy
    spice: Path | None = None     # its schematic (the clean one, copied)
    sizes: Path | None = None
    clean_sizes: Path | None = None
    circuit_edit: bool = False    # tail_half_width done on the Circuit (no sizes key halves it)
    what: str = ""


# ------------------------------------------------------------------------------------------------
# names

def resolve_top(top: str) -> tuple[str, str]:
    """(topology, cell name) for a topology or latch cell name."""
    from dicml.circuits import registry
    if top in registry.TOPOLOGIES:
        return top, registry.get(top).circuit().name
    for name, t in registry.TOPOLOGIES.items():
        if t.sizes_path.exists() and t.circuit().name == top:
            return name, top
    raise FaultError(f"--top {top!r}: not a latch topology with committed sizes nor its cell name "
                     f"(known: {', '.join(registry.TOPOLOGIES)})")


# ------------------------------------------------------------------------------------------------
# clean design (rebuilt by the project's generator, so the copy matches `make gds`)

_clean_cache: dict[str, tuple] = {}


def build_clean(topology: str) -> tuple:
    """build/faults/clean/<cell>.gds and .spice (as `make gds` writes them), plus the placement."""
    if topology in _clean_cache:
        return _clean_cache[topology][:3]
    from dicml.circuits import registry
    from dicml.layout import cells
    CLEAN_DIR.mkdir(parents=True, exist_ok=True)
    circ = registry.get(topology).circuit()
    with contextlib.redirect_stdout(sys.stderr):
        ly, top = cells.layout_circuit(circ)      # what `make gds` runs (dicml.layout.cells.build)
    pl = cells.layout_circuit.last_placement
    gds = CLEAN_DIR / f"{circ.name}.gds"
    ly.write(str(gds))
    (CLEAN_DIR / f"{circ.name}.spice").write_text(cells.layout_netlist(circ, pl).spice())
    out = (gds, CLEAN_DIR / f"{circ.name}.spice", pl, ly)      # ly kept alive: pl refers to its cells
    _clean_cache[topology] = out
    return out[:3]


def _fresh_dir(name: str) -> Path:
    d = FAULT_DIR / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def _copy_layout(p: Planted, topology: str):
    gds, sch, pl = build_clean(topology)
    p.clean_gds, p.clean_spice = gds, sch
    p.gds, p.spice = p.dir / gds.name, p.dir / sch.name
    shutil.copyfile(gds, p.gds)
    shutil.copyfile(sch, p.spice)
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(p.gds))
    return ly, ly.cell(p.top), pl


def _find_inst(top, placed):
    """The instance of `top` that realises a Placed (same cell name and placement)."""
    import klayout.db as db
    want = db.DCplxTrans(placed.trans)
    for inst in top.each_inst():
        if inst.cell.name == placed.cell.name and inst.dcplx_trans == want:
            return inst
    raise FaultError(f"instance {placed.name} ({placed.cell.name} at {placed.trans}) not found in the GDS copy")


def _variant(ly, cell, suffix: str):
    """A copy of `cell` (shapes only) named <cell>_<suffix>, for the fault to edit."""
    name = f"{cell.name}_{suffix}"
    if ly.has_cell(name):
        return ly.cell(name)
    new = ly.create_cell(name)
    new.copy_shapes(cell)
    return new


# ------------------------------------------------------------------------------------------------
# planting

def plant_tail_half_width(p: Planted) -> Planted:
    """A copy of the sizes in which the role-'tail' device has half its width, everything else equal."""
    from dicml.circuits import registry
    topo = registry.get(p.topology)
    sizes = topo.load_sizes()
    clean = topo.circuit(sizes)
    tails = {d.name: d for d in clean.devices if d.role == "tail"}
    if not tails:
        raise FaultError(f"{clean.name}: no device with role 'tail'")
    others = {d.name: d for d in clean.devices if d.role != "tail"}

    def halved(sz):
        c = topo.circuit(sz)
        t = {d.name: d for d in c.devices if d.role == "tail"}
        o = {d.name: d for d in c.devices if d.role != "tail"}
        return (o == others and t.keys() == tails.keys()
                and all(abs(t[k].w - tails[k].w / 2) < 1e-6 and t[k].l == tails[k].l for k in t))

    # the tail is `ratio` copies of the mirror unit: halve the ratio (or the tail group's width)
    tried = []
    for key in ("tail_ratio", "ptail_ratio", "fold_ratio"):
        if key in sizes and int(sizes[key]) % 2 == 0:
            cand = copy.deepcopy(sizes)
            cand[key] = int(sizes[key]) // 2
            tried.append(key)
            if halved(cand):
                break
    else:
        cand = None
        if "tail" in sizes:
            cand = copy.deepcopy(sizes)
            cand["tail"]["w"] = float(sizes["tail"]["w"]) / 2
            tried.append("tail.w")
        if cand is None or not halved(cand):
            cand = None
    if cand is None:
        # no sizes key halves the tail alone (e.g. a ratio of 1): edit the Circuit itself, through a
        # fault topology registered for this run (sizes unchanged, sizes.yaml is their copy)
        p.circuit_edit = True
        cand = copy.deepcopy(sizes)
        tried.append("Circuit edit")
    p.clean_sizes = p.dir / "clean_sizes.yaml"
    p.sizes = p.dir / "sizes.yaml"
    p.clean_sizes.write_text(yaml.safe_dump({"topology": p.topology, "sizes": sizes}, sort_keys=False))
    p.sizes.write_text(yaml.safe_dump({"topology": p.topology, "fault": p.name, "sizes": cand}, sort_keys=False))
    fc = fault_topology(p).circuit(cand) if p.circuit_edit else topo.circuit(cand)
    (p.dir / f"{fc.name}.spice").write_text(fc.spice())
    (p.dir / f"{fc.name}.clean.spice").write_text(clean.spice())
    p.spice = p.dir / f"{fc.name}.spice"
    ft = {d.name: d for d in fc.devices if d.role == "tail"}
    p.what = "; ".join(f"tail {k}: w {tails[k].w:g} -> {ft[k].w:g} um (nf {tails[k].nf} -> {ft[k].nf})"
                       for k in tails) + (" by editing the Circuit" if p.circuit_edit else f" via sizes key {tried[-1]}")
    return p


def half_tail(c):
    """The Circuit with every role-'tail' device at half width (half the fingers when even)."""
    from dicml.circuits.netlist import Device
    devs = []
    for d in c.devices:
        if d.role == "tail":
            nf = d.nf // 2 if d.nf % 2 == 0 else d.nf
            d = Device(d.name, d.kind, d.nets, round(d.w / 2, 4), d.l, nf, d.role)
        devs.append(d)
    c.devices = devs
    return c


def fault_topology(p: Planted):
    """A registry entry '<topology>__<fault>' whose circuit is the topology's with half-width tails,
    registered for this process only (the benches look topologies up by name)."""
    from dicml.circuits import registry
    base = registry.get(p.topology)
    name = f"{p.topology}__{p.name}"
    if name not in registry.TOPOLOGIES:
        registry.TOPOLOGIES[name] = registry.Topology(
            name, lambda sz, _b=base: half_tail(_b.build(sz)), base.clock_cm, base.data_cm,
            f"{base.description} [fault {p.name}]", vbn_check=False, clock_buffer=base.clock_buffer)   # a half-width tail breaks the unit rule on purpose
    return registry.TOPOLOGIES[name]


def plant_cross_coupled_open(p: Planted) -> Planted:
    """Remove the gate contact of one hold device (all its parts): its gate poly floats."""
    import klayout.db as db
    from dicml.layout import layers as L
    ly, top, pl = _copy_layout(p, p.topology)
    outs = {"Q", "QB"}
    holds = [q for q in pl.placed if q.device is not None and q.device.role == "hold"
             and q.nets.get("G") in outs]
    if not holds:
        raise FaultError(f"{p.top}: no placed hold device with its gate on Q/QB")
    victim = sorted({q.device.name for q in holds})[0]
    parts = [q for q in holds if q.device.name == victim]
    li_licon, li_poly, li_diff = (ly.find_layer(*L.LICON), ly.find_layer(*L.POLY), ly.find_layer(*L.DIFF))
    cut = 0
    for q in parts:
        inst = _find_inst(top, q)
        var = _variant(ly, inst.cell, "gatecut")
        if var.shapes(li_licon).size() == inst.cell.shapes(li_licon).size():
            poly = db.Region(var.shapes(li_poly))
            diff = db.Region(var.shapes(li_diff))
            for s in list(var.shapes(li_licon).each()):
                r = db.Region(s.polygon)
                if not (r & poly).is_empty() and (r & diff).is_empty():
                    var.shapes(li_licon).erase(s)
                    cut += 1
        inst.cell_index = var.cell_index()
    if cut == 0:
        raise FaultError(f"{p.top}: no poly contact found in {victim}")
    ly.write(str(p.gds))
    p.what = (f"{victim} ({', '.join(q.name for q in parts)}; gate net {parts[0].nets['G']}): "
              f"{cut} poly licon(s) deleted in cell copy -> gate floats")
    return p


def _net_met1_boxes(pl, net: str):
    return [(label, b) for n, label, boxes in pl.terminals() if n == net for b in boxes]


def plant_output_short_vdd(p: Planted) -> Planted:
    """A straight metal bar from a Q terminal to a VDD terminal, touching nothing else."""
    import klayout.db as db
    from dicml.layout import layers as L
    from dicml.layout import rules as R
    ly, top, pl = _copy_layout(p, p.topology)
    dbu = ly.dbu
    m1 = db.Region(top.begin_shapes_rec(ly.find_layer(*L.MET1))).merged()
    m2 = db.Region(top.begin_shapes_rec(ly.find_layer(*L.MET2))).merged()
    hp = R.VIA_PAD / 2
    cands = []
    for la, a in _net_met1_boxes(pl, "Q"):
        for lb, b in _net_met1_boxes(pl, "VDD"):
            # horizontal bar where the y spans overlap, vertical where the x spans overlap
            y0, y1 = max(a.bottom, b.bottom), min(a.top, b.top)
            x0, x1 = max(a.left, b.left), min(a.right, b.right)
            if y1 - y0 >= 2 * hp:
                yc = (y0 + y1) / 2
                l, r = (a, b) if a.right <= b.left else (b, a)
                if l.right <= r.left:
                    cands.append((r.left - l.right, la, lb, a, b,
                                  db.DBox(l.right - hp, yc - hp, r.left + hp, yc + hp)))
            if x1 - x0 >= 2 * hp:
                xc = (x0 + x1) / 2
                lo, hi = (a, b) if a.top <= b.bottom else (b, a)
                if lo.top <= hi.bottom:
                    cands.append((hi.bottom - lo.top, la, lb, a, b,
                                  db.DBox(xc - hp, lo.top - hp, xc + hp, hi.bottom + hp)))
    cands.sort(key=lambda c: c[0])
    for _, la, lb, a, b, bar in cands:
        bi = db.Region(bar.to_itype(dbu))
        ends = db.Region(a.to_itype(dbu)) + db.Region(b.to_itype(dbu))
        own = m1.interacting(ends)
        # met1: the bar may touch only the two terminals' own met1 polygons
        if (m1 - own).interacting(bi.sized(int(round(R.M1_S / dbu)))).is_empty():
            top.shapes(ly.find_layer(*L.MET1)).insert(bar)
            ly.write(str(p.gds))
            p.what = f"met1 bar {bar} from {la} (Q) to {lb} (VDD)"
            return p
        # met2 over the bar, with via1 at both ends on the terminals
        if m2.interacting(bi.sized(int(round(R.M2_S / dbu)))).is_empty():
            top.shapes(ly.find_layer(*L.MET2)).insert(bar)
            hv = R.VIA_W / 2
            for end in (a, b):
                c = (bar & end).center() if not (bar & end).empty() else end.center()
                top.shapes(ly.find_layer(*L.VIA1)).insert(db.DBox(c.x - hv, c.y - hv, c.x + hv, c.y + hv))
            ly.write(str(p.gds))
            p.what = f"met2 bar {bar} with via1 from {la} (Q) to {lb} (VDD)"
            return p
    raise FaultError(f"{p.top}: no clear straight met1/met2 path between a Q and a VDD terminal "
                     f"({len(cands)} candidates)")


def plant_poly_spacing(p: Planted) -> Planted:
    """Extend one poly shape towards its nearest neighbour (away from diff and contacts) until the
    two are CUT_UM apart."""
    import klayout.db as db
    from dicml.layout import layers as L
    from dicml.layout import rules as R
    ly, top, pl = _copy_layout(p, p.topology)
    dbu = ly.dbu

    def reg(lp):
        li = ly.find_layer(*lp)
        return db.Region() if li is None else db.Region(top.begin_shapes_rec(li)).merged()

    poly, diff, licon = reg(L.POLY), reg(L.DIFF), reg(L.LICON)
    keepout = reg(L.POLYRES) + reg(L.RPM)      # no edits near resistors
    near = diff.sized(int(round(0.1 / dbu))) + licon.sized(int(round(0.06 / dbu)))
    pairs = poly.space_check(int(round(1.0 / dbu)), False, db.Metrics.Projection)
    cut = int(round(CUT_UM / dbu))
    best = None
    for ep in pairs.each():
        e1, e2 = ep.first, ep.second
        d = ep.distance()
        if d < int(round(R.POLY_S / dbu)) or d <= cut:
            continue
        if e1.dx() == 0 and e2.dx() == 0:           # vertical edges, horizontal gap
            ylo = max(min(e1.y1, e1.y2), min(e2.y1, e2.y2))
            yhi = min(max(e1.y1, e1.y2), max(e2.y1, e2.y2))
            if yhi - ylo < int(round(R.POLY_W / dbu)):
                continue
            yc, h = (ylo + yhi) // 2, min(yhi - ylo, int(round(0.3 / dbu))) // 2
            xa, xb = sorted((e1.x1, e2.x1))
            box = db.Box(xa, yc - h, xb - cut, yc + h)
        elif e1.dy() == 0 and e2.dy() == 0:         # horizontal edges, vertical gap
            xlo = max(min(e1.x1, e1.x2), min(e2.x1, e2.x2))
            xhi = min(max(e1.x1, e1.x2), max(e2.x1, e2.x2))
            if xhi - xlo < int(round(R.POLY_W / dbu)):
                continue
            xc, h = (xlo + xhi) // 2, min(xhi - xlo, int(round(0.3 / dbu))) // 2
            ya, yb = sorted((e1.y1, e2.y1))
            box = db.Box(xc - h, ya, xc + h, yb - cut)
        else:
            continue
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            continue
        br = db.Region(box)
        if not (br & near).is_empty() or not (br & keepout.sized(int(round(0.5 / dbu)))).is_empty():
            continue
        if best is None or d < best[0]:
            best = (d, box)
    if best is None:
        raise FaultError(f"{p.top}: no pair of poly shapes found to bring below poly.2")
    d, box = best
    top.shapes(ly.find_layer(*L.POLY)).insert(box)
    ly.write(str(p.gds))
    p.what = (f"poly box {box.to_dtype(dbu)} added: two poly shapes {d * dbu:.3f} um apart now "
              f"{CUT_UM} um apart (poly.2 {R.POLY_S})")
    return p


def plant_guard_ring_deleted(p: Planted) -> Planted:
    """Remove the left side of the substrate ring (tap, psdm, licon) in a copy of the ring cell."""
    import klayout.db as db
    from dicml.layout import layers as L
    ly, top, pl = _copy_layout(p, p.topology)
    dbu = ly.dbu
    rings = [r for r in pl.rings if r.name == "PTAP_RING"]
    if not rings:
        raise FaultError(f"{p.top}: placement has no PTAP_RING")
    inst = _find_inst(top, rings[0])
    var = _variant(ly, inst.cell, "noleft")
    tap = db.Region(var.shapes(ly.find_layer(*L.TAP)))
    bb = tap.bbox()
    # the left strip: everything left of the ring's inner edge (its narrowest x extent of tap at mid-height)
    mid = db.Region(db.Box(bb.left, bb.center().y - 1, bb.right, bb.center().y + 1))
    left_part = min((pp.bbox() for pp in (tap & mid).each()), key=lambda b: b.left)
    cutbox = db.Box(bb.left - int(round(1.0 / dbu)), bb.bottom - int(round(1.0 / dbu)),
                    left_part.right + int(round(0.3 / dbu)), bb.top + int(round(1.0 / dbu)))
    removed = []
    for lp in (L.TAP, L.PSDM, L.LICON):
        li = ly.find_layer(*lp)
        if li is None:
            continue
        r = db.Region(var.shapes(li))
        kept = r - db.Region(cutbox)
        if kept.area() != r.area():
            removed.append(f"{lp[0]}/{lp[1]}")
        var.shapes(li).clear()
        var.shapes(li).insert(kept)
    inst.cell_index = var.cell_index()
    ly.write(str(p.gds))
    wb = (inst.dcplx_trans * cutbox.to_dtype(dbu))
    p.what = f"substrate ring left side removed (layers {', '.join(removed)}) in x={wb.left:g}..{wb.right:g} um"
    return p


PLANTERS = {
    "tail_half_width": plant_tail_half_width,
    "cross_coupled_open": plant_cross_coupled_open,
    "output_short_vdd": plant_output_short_vdd,
    "poly_spacing": plant_poly_spacing,
    "guard_ring_deleted": plant_guard_ring_deleted,
}


def plant(name: str, top: str = "conventional") -> Planted:
    """Plant fault `name` into build/faults/<name>/ (one run per fault at a time: dicml.tools.cell_lock)."""
    from dicml.tools import cell_lock
    with cell_lock("fault", name):
        return _plant(name, top)


def _plant(name: str, top: str) -> Planted:
    if name not in PLANTERS:
        raise FaultError(f"unknown fault {name!r}; expected one of {', '.join(FAULTS)}")
    topology, cell = resolve_top(top)
    p = Planted(name, cell, topology, _fresh_dir(name))
    PLANTERS[name](p)
    (p.dir / "FAULT.txt").write_text(f"fault {name} planted into {p.gds or p.sizes}\n{p.what}\n")
    return p


# ------------------------------------------------------------------------------------------------
# checks (each returns (passed, reason) for one design; the caller runs it on clean and fault)

def _spec_row(key: str):
    from dicml.spec import load_spec
    return load_spec().rows[key]


def spec_verdict(m) -> tuple[bool, str]:
    row = _spec_row(m.row)
    ok, margin = row.check(m.value)
    val = f"{m.value:.4g} {row.unit}"
    if ok:
        return True, f"{m.row} {val} within {row.limit_text()} ({m.corner}, {m.view})"
    return False, f"{m.row} {val} outside {row.limit_text()} ({m.corner}, {m.view}; {m.note})"


def _bench(mod: str, row: str, topology: str, sizes=None, netlist: Path | None = None):
    """Run one bench at BENCH_CORNER (short form) and return the Measurement of `row`. With `netlist`
    the bench runs on that extracted netlist (view 'extracted')."""
    import importlib
    bench = importlib.import_module(f"dicml.benches.{mod}")
    kw = {"short": True}
    if sizes is not None:
        kw["sizes"] = sizes
    # the sim cache publishes each run by one rename (dicml.runner.publish): a concurrent identical
    # run never deletes a finished folder, so no retry is needed
    with _extracted(netlist):
        ms = bench.run(topology, [BENCH_CORNER], view="extracted" if netlist else "schematic", **kw)
    for m in ms:
        if m.row == row:
            return m
    raise FaultError(f"bench {mod} measured no {row}")


_tls = threading.local()
_patch_lock = threading.Lock()
_patch_users = 0


@contextlib.contextmanager
def _extracted(netlist: Path | None):
    """Point the benches' 'extracted' view at `netlist` for this thread (the benches read
    build/pex/<cell>/ by default; a fault's extraction lives under build/faults/). Thread-local, so
    the clean and the faulty netlist can be simulated side by side."""
    global _patch_users
    if netlist is None:
        yield
        return
    from dicml.benches import common, divider
    _tls.text = Path(netlist).read_text()
    with _patch_lock:
        if _patch_users == 0:
            orig = common.block_netlist
            _tls_orig[0] = (divider.block_netlist, orig)

            def block_netlist(circuit, view="schematic"):
                text = getattr(_tls, "text", None)
                if view == "extracted" and text is not None:
                    # the latch under test is the fault's (or clean) extraction; the bench's other
                    # cells (the clock buffer) stay schematic, the same for the clean and the
                    # faulty run, so the comparison sees the latch alone
                    return text if _defines(text, circuit.name) else orig(circuit, "schematic")
                return orig(circuit, view)

            divider.block_netlist = common.block_netlist = block_netlist
        _patch_users += 1
    try:
        yield
    finally:
        _tls.text = None
        with _patch_lock:
            _patch_users -= 1
            if _patch_users == 0:
                divider.block_netlist, common.block_netlist = _tls_orig[0]


_tls_orig: list = [None]


def _defines(text: str, name: str) -> bool:
    """Does the netlist text define subcircuit `name`?"""
    return re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s", text, re.M | re.I) is not None


def _pair(clean_key: tuple, clean_fn, fault_fn):
    """(clean result, fault result), computed side by side; the clean one once per run."""
    if clean_key in _clean_results:
        return _clean_results[clean_key], fault_fn()
    with ThreadPoolExecutor(max_workers=2) as pool:
        fc, ff = pool.submit(clean_fn), pool.submit(fault_fn)
        c, f = fc.result(), ff.result()
    _clean_results[clean_key] = c
    return c, f


def lvs_verdict(gds: Path, top: str, sch: Path, work: Path) -> tuple[bool, str]:
    from dicml.verify import lvs
    r = lvs.run_lvs(gds, top, sch, work)
    return r.passed, r.line()


def label_nets(gds: Path, top: str) -> dict[str, set[str]]:
    """Pin label -> the set of pin labels on the same metal net (li1/mcon/met1/via1/met2 of `top`,
    flattened; poly and diffusion are left out, so devices and resistors do not join nets)."""
    import klayout.db as db
    from dicml.layout import layers as L
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)

    def reg(lp):
        li = ly.find_layer(*lp)
        return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()

    stack = [reg(L.LI1), reg(L.MCON), reg(L.MET1), reg(L.VIA1), reg(L.MET2)]
    labels = {}
    for lab_lp, layer_k in ((L.LABEL["met1"], 2), (L.LABEL["met2"], 4), (L.LABEL["li1"], 0)):
        li = ly.find_layer(*lab_lp)
        if li is None:
            continue
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                pt = it.trans() * sh.text.trans.disp
                labels[sh.text.string] = (layer_k, db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
            it.next()

    def flood(k, box):
        cur = [db.Region() for _ in stack]
        cur[k] = stack[k].interacting(db.Region(box))
        while True:
            n = sum(r.count() for r in cur)
            for i in range(len(stack)):
                grown = cur[i]
                for j in (i - 1, i + 1):
                    if 0 <= j < len(stack):
                        grown = grown + stack[i].interacting(cur[j])
                cur[i] = grown.merged()
            if sum(r.count() for r in cur) == n:
                return cur

    out = {}
    for name, (k, box) in labels.items():
        net = flood(k, box)
        out[name] = {o for o, (k2, b2) in labels.items() if not (net[k2] & db.Region(b2)).is_empty()}
    return out


def pex_netlist(gds: Path, top: str, sch: Path, out: Path) -> Path:
    """Magic R-C extraction by dicml.verify.pex (coarse extresist tolerance PEX_RTOL, no op check)
    -> <out>/<top>.pex.spice with the schematic's pins.

    Pins shorted together in layout (a planted short) leave Magic one port for the merged net; the
    netlist is then wrapped in a subckt with the full pin list in which each lost pin is joined to
    the port it is shorted to (found from the labels' metal nets) by a 0 V source."""
    from dicml.verify import lvs, pex
    r = pex.run_pex(gds, top, sch, out, simulate=False, rtol=PEX_RTOL)
    if r.passed:
        return r.netlist
    if "ports differ" not in r.reason:
        raise FaultError(f"PEX of {gds}: {r.reason}")
    pins = lvs.subckt_pins(Path(sch).read_text(), top)
    r = pex.run_pex(gds, top, None, out, simulate=False, rtol=PEX_RTOL)
    if not r.passed:
        raise FaultError(f"PEX of {gds}: {r.reason}")
    ports = {q.lower(): q for q in r.ports}
    groups = label_nets(gds, top)
    alias, notes = {}, []
    for pin in pins:
        if pin.lower() in ports:
            continue
        to = sorted(o for o in groups.get(pin, ()) if o.lower() in ports)
        if not to:
            raise FaultError(f"PEX of {gds}: pin {pin} is no port and shares a net with none")
        alias[pin] = ports[to[0].lower()]
        notes.append(f"{pin} = {alias[pin]}")
    inner = f"{top}__extracted"
    text = r.netlist.read_text()
    text = re.sub(rf"^(\s*\.subckt\s+){re.escape(top)}\b", rf"\g<1>{inner}", text, flags=re.M | re.I)
    text = re.sub(rf"^(\s*\.ends\s+){re.escape(top)}\b", rf"\g<1>{inner}", text, flags=re.M | re.I)
    wrap = [f"* {top}: extracted ports {' '.join(r.ports)}; pins shorted in layout: {', '.join(notes)}",
            f".subckt {top} {' '.join(pins)}",
            f"Xext {' '.join(r.ports)} {inner}"]
    wrap += [f"Vshort_{p} {p} {q} 0" for p, q in alias.items()]
    wrap.append(f".ends {top}")
    r.netlist.write_text(text + "\n" + "\n".join(wrap) + "\n")
    return r.netlist


def hold_verdict(netlist: Path, topology: str) -> tuple[bool, str]:
    from dicml.benches import hold
    r = hold.run(topology, [BENCH_CORNER], netlist=netlist)[0]
    return r.passed, r.line()


def drc_verdict(gds: Path, top: str, report: Path) -> tuple[bool, str, dict]:
    from dicml.verify import drc
    r = drc.run_klayout_drc(gds, top, report=report, verbose=False)
    rules = ", ".join(f"{k} x{v}" for k, v in sorted(r.counts.items()))
    line = f"DRC PASS {top}" if r.passed else f"DRC FAIL {top}: {r.verdict()}" + (f" ({rules})" if rules else "")
    return r.passed, line, dict(r.counts)


def guard_verdict(gds: Path, top: str) -> tuple[bool, str, list[str]]:
    from dicml.verify import guardring
    r = guardring.check_gds(gds, top, verbose=False)
    return r.passed, (f"GUARDRING PASS {top}" if r.passed else
                      f"GUARDRING FAIL {top}: " + "; ".join(r.problems)), r.problems


# ------------------------------------------------------------------------------------------------
# per fault: plant, run the check on clean and fault, judge

_clean_results: dict[tuple, tuple] = {}


def _clean(key: tuple, fn):
    """A clean-design check result, computed once per run (every fault sees the same clean design)."""
    if key not in _clean_results:
        _clean_results[key] = fn()
    return _clean_results[key]


def _row(fault, check, expected, clean, faulty, pattern) -> CheckRow:
    cr = CheckRow(fault, check, expected)
    cr.clean_passed, cr.clean_detail = clean[0], clean[1]
    cr.fault_failed, cr.fault_detail = (not faulty[0]), faulty[1]
    cr.reason_ok = cr.fault_failed and re.search(pattern, faulty[1]) is not None
    return cr


def _limit(row: str) -> str:
    """The spec row's limit as the checker prints it (the one table, specs/dicml.yaml)."""
    from dicml.spec import load_spec
    return load_spec().rows[row].limit_text()


# The expected failure reasons (regular expressions on the one-line verdicts); tests assert these.
# The limits come from the spec: a verdict against any other limit does not match.
EXPECTED = {
    ("tail_half_width", "spec diff_swing"): r"^diff_swing [-\d.e+]+ mV outside " + re.escape(_limit("diff_swing")),
    ("tail_half_width", "spec clk_to_q_tt"): r"^clk_to_q_tt ([-\d.e+]+|inf) ps outside " + re.escape(_limit("clk_to_q_tt")),
    ("tail_half_width", "spec toggle_2ghz"): r"^toggle_2ghz [1-9]\d* errors outside " + re.escape(_limit("toggle_2ghz")),
    ("cross_coupled_open", "LVS"): r"^LVS FAIL \S+: .*(nets layout \d+ vs schematic \d+|[Nn]etlists do not match|"
                                   r"[Gg]raphs do not match|unmatched)",
    ("cross_coupled_open", "hold test (PEX)"): r"^HOLD FAIL \S+ .*state [+-] lost",
    ("output_short_vdd", "LVS"): r"^LVS FAIL \S+: .*pin mismatch: schematic pins not ports in layout.*\b(Q|VDD)\b",
    ("output_short_vdd", "spec diff_swing (PEX)"): r"^diff_swing [-\d.e+]+ mV outside " + re.escape(_limit("diff_swing")),
    ("poly_spacing", "KLayout DRC"): r"^DRC FAIL \S+: \d+ violations \(.*\bpoly\.2 x\d+",
    ("guard_ring_deleted", "guard-ring rule"): r"^GUARDRING FAIL (\S+): \1: GR\.1 substrate ring: left side open at x<",
}
# Checks shown but not required to catch their fault. clk_to_q_tt measures the delay to the zero
# crossing of Q-QB with ideal full-swing data: half the tail current halves the output swing and the
# zero crossing comes EARLIER (conventional, tt: 54.8 ps clean, 50.3 ps with the fault; 51.9 ps even
# with D at the faulty stage's own half swing). The delay the fault does break is the at-speed one:
# the divide-by-2 at 2 GHz (toggle_2ghz) fails. Remove the entry to make clk_to_q_tt required again.
INFORMATIONAL = {("tail_half_width", "spec clk_to_q_tt")}
EXPECTED_TEXT = {
    ("tail_half_width", "spec diff_swing"): f"FAIL: swing outside {_limit('diff_swing')}",
    ("tail_half_width", "spec clk_to_q_tt"): f"FAIL: delay outside {_limit('clk_to_q_tt')}",
    ("tail_half_width", "spec toggle_2ghz"): "FAIL: no divide-by-2 at 2 GHz",
    ("cross_coupled_open", "LVS"): "FAIL: netlists differ",
    ("cross_coupled_open", "hold test (PEX)"): "FAIL: state lost in hold",
    ("output_short_vdd", "LVS"): "FAIL: Q/VDD one net",
    ("output_short_vdd", "spec diff_swing (PEX)"): "FAIL: swing collapses",
    ("poly_spacing", "KLayout DRC"): "FAIL: poly.2",
    ("guard_ring_deleted", "guard-ring rule"): "FAIL: GR.1 <cell>: left side open",
}


def check_fault(name: str, top: str = "conventional", p: Planted | None = None) -> list[CheckRow]:
    """Plant (unless given) and check fault `name`, holding its folder's lock throughout."""
    from dicml.tools import cell_lock
    with cell_lock("fault", name):
        return _check_fault(name, top, p)


def _check_fault(name: str, top: str = "conventional", p: Planted | None = None) -> list[CheckRow]:
    p = p or plant(name, top)
    t, cell = p.topology, p.top
    rows = []

    def add(check, clean, faulty):
        rows.append(_row(name, check, EXPECTED_TEXT[(name, check)], clean, faulty, EXPECTED[(name, check)]))
        rows[-1].required = (name, check) not in INFORMATIONAL

    def guarded(fn):
        """A check that cannot run counts as failed, with the error as its reason (never as caught:
        the expected reason will not match)."""
        try:
            return fn()
        except Exception as e:
            return False, f"ERROR {type(e).__name__}: {e}"

    if name == "tail_half_width":
        from dicml.circuits import registry
        clean_sz = registry.get(t).load_sizes(p.clean_sizes)
        fault_sz = registry.get(t).load_sizes(p.sizes)
        ft = fault_topology(p).name if p.circuit_edit else t
        for mod, row in (("swing", "diff_swing"), ("toggle", "toggle_2ghz"), ("clk_to_q", "clk_to_q_tt")):
            c, f = _pair(("bench", t, mod, row),
                         lambda: guarded(lambda: spec_verdict(_bench(mod, row, t, clean_sz))),
                         lambda: guarded(lambda: spec_verdict(_bench(mod, row, ft, fault_sz))))
            add(f"spec {row}", c, f)
    elif name in ("cross_coupled_open", "output_short_vdd"):
        c, f = _pair(("lvs", cell),
                     lambda: guarded(lambda: lvs_verdict(p.clean_gds, cell, p.clean_spice, CLEAN_DIR / "lvs" / cell)),
                     lambda: guarded(lambda: lvs_verdict(p.gds, cell, p.spice, p.dir / "lvs")))
        add("LVS", c, f)
        clean_pex = _clean(("pex", cell), lambda: pex_netlist(p.clean_gds, cell, p.clean_spice,
                                                              CLEAN_DIR / "pex" / cell))
        fault_pex = guarded(lambda: (True, pex_netlist(p.gds, cell, p.spice, p.dir / "pex")))
        if name == "cross_coupled_open":
            check, fn = "hold test (PEX)", lambda n: hold_verdict(n, t)
            key = ("hold", cell)
        else:
            check, fn = "spec diff_swing (PEX)", lambda n: spec_verdict(_bench("swing", "diff_swing", t, netlist=n))
            key = ("swing_pex", cell)
        c, f = _pair(key, lambda: guarded(lambda: fn(clean_pex)),
                     lambda: guarded(lambda: fn(fault_pex[1])) if fault_pex[0] else fault_pex)
        add(check, c, f)
    elif name == "poly_spacing":
        c, f = _pair(("drc", cell),
                     lambda: guarded(lambda: drc_verdict(p.clean_gds, cell, CLEAN_DIR / f"{cell}.klayout.lyrdb")[:2]),
                     lambda: guarded(lambda: drc_verdict(p.gds, cell, p.dir / f"{cell}.klayout.lyrdb")[:2]))
        add("KLayout DRC", c, f)
    elif name == "guard_ring_deleted":
        c = _clean(("guard", cell), lambda: guard_verdict(p.clean_gds, cell)[:2])
        add("guard-ring rule", c, guard_verdict(p.gds, cell)[:2])
    else:
        raise FaultError(f"unknown fault {name!r}")
    return rows


def format_table(rows: list[CheckRow]) -> str:
    head = ["fault", "check", "expected on fault", "clean", "fault", "caught"]
    lines = [head]
    for r in rows:
        lines.append([r.fault, r.check, r.expected, "PASS" if r.clean_passed else "FAIL",
                      "FAIL" if r.fault_failed else "PASS", r.verdict()])
    w = [max(len(l[i]) for l in lines) for i in range(len(head))]
    out = ["  ".join(c.ljust(w[i]) for i, c in enumerate(l)).rstrip() for l in lines]
    out.insert(1, "  ".join("-" * x for x in w))
    return "\n".join(out)


def run_all(top: str = "conventional", only: list[str] | None = None) -> tuple[list[CheckRow], list[str]]:
    rows, errors = [], []
    for name in only or FAULTS:
        t0 = time.time()
        try:
            p = plant(name, top)
            print(f"[{name}] planted: {p.what}", flush=True)
            rs = check_fault(name, top, p)
        except Exception as e:   # a fault that cannot be planted or checked is not caught
            errors.append(f"{name}: {type(e).__name__}: {e}")
            print(f"[{name}] ERROR {type(e).__name__}: {e}", flush=True)
            rows.append(CheckRow(name, "(plant/check)", "-", False, str(e), False, False, str(e)))
            continue
        for r in rs:
            print(f"[{name}] {r.check}: clean: {r.clean_detail}", flush=True)
            print(f"[{name}] {r.check}: fault: {r.fault_detail}  -> {r.verdict()}", flush=True)
        print(f"[{name}] {time.time() - t0:.1f} s", flush=True)
        rows += rs
    return rows, errors


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m dicml.faults", description=__doc__.splitlines()[0],
                                 epilog=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    a_pl = sub.add_parser("plant", help="plant one fault into build/faults/<name>/")
    a_pl.add_argument("name", choices=FAULTS)
    a_pl.add_argument("--top", default="conventional", help="latch topology or its cell name")
    a_run = sub.add_parser("run", help="plant and check every fault; summary table; exit 1 unless all caught")
    a_run.add_argument("--top", default="conventional")
    a_run.add_argument("--only", default=None, help="comma-separated subset of the faults")
    sub.add_parser("list", help="the fault names")
    a = ap.parse_args(argv)
    if a.cmd == "list":
        print("\n".join(FAULTS))
        return 0
    if a.cmd == "plant":
        try:
            p = plant(a.name, a.top)
        except FaultError as e:
            print(f"FAULT ERROR {a.name}: {e}")
            return 2
        print(f"planted {p.name} into {p.gds or p.sizes}: {p.what}")
        return 0
    only = [s.strip() for s in a.only.split(",")] if a.only else None
    t0 = time.time()
    rows, errors = run_all(a.top, only)
    print()
    print(format_table(rows))
    req = [r for r in rows if r.required]
    ok = bool(req) and all(r.caught for r in req) and not errors
    n = sum(r.caught for r in req)
    info = len(rows) - len(req)
    print(f"FAULTS {'PASS' if ok else 'FAIL'}: {n}/{len(req)} required checks caught their fault with the "
          f"clean design passing" + (f" ({info} informational not counted)" if info else "")
          + f" ({time.time() - t0:.0f} s)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
