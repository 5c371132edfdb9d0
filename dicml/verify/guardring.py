"""dicml's own layout rule: guard rings (R-C extraction cannot show a missing ring).

GR.1  every block (top cell) is enclosed by a closed substrate ring: p-tap (tap AND psdm, outside
      N-well) whose hole holds all of the block's diffusion and poly.
GR.2  every N-well holds a closed n-tap ring (tap AND nsdm) inside it whose hole holds all p-diffusion
      (diff AND psdm) in that well.

Where a ring is missing, the report names the side that is open and the span of the gap (µm).
Ends with one line `GUARDRING PASS <cell>` or `GUARDRING FAIL <cell>: N problems`.

    python -m dicml.verify.guardring --gds build/gds/X.gds --top X
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from dicml.layout import layers as L


@dataclass
class GuardResult:
    cell: str
    problems: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.problems

    def summary(self) -> str:
        lines = [f"  {p}" for p in self.problems]
        lines.append(f"GUARDRING PASS {self.cell}" if self.passed
                     else f"GUARDRING FAIL {self.cell}: {len(self.problems)} problems")
        return "\n".join(lines)


def _region(cell: db.Cell, lp) -> db.Region:
    ly = cell.layout()
    li = ly.find_layer(lp[0], lp[1])
    if li is None:
        return db.Region()
    r = db.Region(cell.begin_shapes_rec(li))
    r.merge()
    return r


def _closed_around(ring: db.Region, target: db.Box) -> bool:
    """True if some polygon of `ring` has a hole that contains `target`."""
    for poly in ring.each_merged():
        for h in range(poly.holes()):
            hole = db.Polygon(list(poly.each_point_hole(h)))
            if (db.Region(target) - db.Region(hole)).is_empty():
                return True
    return False


def _gaps(cover: list[tuple[int, int]], lo: int, hi: int) -> list[tuple[int, int]]:
    cover = sorted(cover)
    gaps, pos = [], lo
    for a, b in cover:
        if a > pos:
            gaps.append((pos, min(a, hi)))
        pos = max(pos, b)
        if pos >= hi:
            break
    if pos < hi:
        gaps.append((pos, hi))
    return [(a, b) for a, b in gaps if b > a]


def _open_sides(ring: db.Region, target: db.Box, limit: db.Box, dbu: float, what: str) -> list[str]:
    """For each side of target: do ring shapes beyond that side (inside `limit`) cover its full span?"""
    out = []
    sides = {
        "left": (db.Box(limit.left, target.bottom, target.left, target.top), 1),
        "right": (db.Box(target.right, target.bottom, limit.right, target.top), 1),
        "bottom": (db.Box(target.left, limit.bottom, target.right, target.bottom), 0),
        "top": (db.Box(target.left, target.top, target.right, limit.top), 0),
    }
    for side, (zone, vertical) in sides.items():
        if zone.empty() or zone.width() <= 0 or zone.height() <= 0:
            out.append(f"{what}: no room for a ring on the {side} side")
            continue
        part = ring & db.Region(zone)
        if vertical:
            cover = [(p.bbox().bottom, p.bbox().top) for p in part.each()]
            lo, hi = target.bottom, target.top
        else:
            cover = [(p.bbox().left, p.bbox().right) for p in part.each()]
            lo, hi = target.left, target.right
        for a, b in _gaps(cover, lo, hi):
            if vertical:
                xv = target.left * dbu if side == "left" else target.right * dbu
                cmp_ = "<" if side == "left" else ">"
                out.append(f"{what}: {side} side open at x{cmp_}{xv:g} y={a * dbu:g}..{b * dbu:g}")
            else:
                yv = target.bottom * dbu if side == "bottom" else target.top * dbu
                cmp_ = "<" if side == "bottom" else ">"
                out.append(f"{what}: {side} side open at y{cmp_}{yv:g} x={a * dbu:g}..{b * dbu:g}")
    return out


def check_guard_rings(cell: db.Cell) -> GuardResult:
    ly = cell.layout()
    dbu = ly.dbu
    res = GuardResult(cell.name)
    tap = _region(cell, L.TAP)
    diff = _region(cell, L.DIFF)
    poly = _region(cell, L.POLY)
    nwell = _region(cell, L.NWELL)
    psdm = _region(cell, L.PSDM)
    nsdm = _region(cell, L.NSDM)
    ptap = (tap & psdm) - nwell
    ntap = tap & nsdm & nwell
    devices = diff + poly
    if devices.is_empty():
        res.problems.append("GR.1: block has no devices (no diff or poly)")
        return res
    target = devices.bbox()
    everything = cell.bbox().enlarged(1, 1)
    if not _closed_around(ptap, target):
        sides = _open_sides(ptap, target, everything, dbu, "GR.1 substrate ring")
        if not sides:
            sides = ["GR.1 substrate ring: p-tap surrounds the block but is not one closed ring"]
        res.problems += [f"{cell.name}: {s}" for s in sides]
    pdiff = diff & psdm
    for well in nwell.each_merged():
        wr = db.Region(well)
        inside = pdiff & wr
        if inside.is_empty():
            continue
        t = inside.bbox()
        rings = ntap & wr
        if not _closed_around(rings, t):
            wb = well.bbox()
            sides = _open_sides(rings, t, wb, dbu, f"GR.2 n-tap ring in N-well at "
                                f"({wb.left * dbu:g},{wb.bottom * dbu:g})-({wb.right * dbu:g},{wb.top * dbu:g})")
            if not sides:
                sides = ["GR.2 n-tap ring: not one closed ring"]
            res.problems += [f"{cell.name}: {s}" for s in sides]
    return res


def check_gds(gds, top: str, verbose: bool = True) -> GuardResult:
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        raise KeyError(f"{gds}: no cell {top}")
    res = check_guard_rings(ly.cell(top))
    if verbose:
        print(res.summary())
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    a = ap.parse_args(argv)
    res = check_gds(Path(a.gds), a.top)
    return 0 if res.passed else 1


if __name__ == "__main__":
    sys.exit(main())
