"""dicml's guard-ring rule (dicml.verify.guardring): passes on a guarded block, fails with the open
side named when a ring or one side of it is deleted."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest
from conftest import require_module

db = require_module("klayout.db")

from dicml.layout import layers as L  # noqa: E402
from dicml.layout import primitives as P  # noqa: E402
from dicml.layout.place import guard_block  # noqa: E402
from dicml.verify.guardring import check_guard_rings  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
OUT = REPO / "build" / "test" / "guardring"


def block(nwell=False):
    ly = P.new_layout()
    cells = [P.pfet(ly, 2.0, 0.15, 2)] if nwell else [P.nfet(ly, 2.0, 0.15, 2), P.res_high_po(ly, 0.69, 3.0)]
    top = guard_block(ly, cells, "gr_pblock" if nwell else "gr_block", nwell=nwell)
    return ly, top


def delete_tap(top, ring_kind, side=None):
    """Flatten, then delete the tap of the ring (all of it, or one side) of kind ptap/ntap."""
    ly = top.layout()
    ring = next(i for i in top.each_inst() if i.cell.name.startswith(ring_kind))
    li = ly.find_layer(*L.TAP)
    rb = ring.dcplx_trans * ring.cell.dbbox_per_layer(li)      # the ring's tap outline
    top.flatten(True)
    for s in list(top.shapes(li).each()):
        b = s.dbbox()
        if not rb.contains(b.p1) or not rb.contains(b.p2):
            continue
        vertical = b.height() > b.width()
        if side is None or (side == "left" and vertical and abs(b.left - rb.left) < 0.01) or \
                (side == "right" and vertical and abs(b.right - rb.right) < 0.01) or \
                (side == "top" and not vertical and abs(b.top - rb.top) < 0.01) or \
                (side == "bottom" and not vertical and abs(b.bottom - rb.bottom) < 0.01):
            s.delete()


def test_guarded_block_passes():
    for nwell in (False, True):
        ly, top = block(nwell)
        res = check_guard_rings(top)
        assert res.passed, res.summary()
        assert res.summary().splitlines()[-1] == f"GUARDRING PASS {top.name}"


def test_deleted_substrate_ring_fails():
    ly, top = block()
    delete_tap(top, "ptap_ring")
    res = check_guard_rings(top)
    assert not res.passed
    assert res.summary().splitlines()[-1].startswith(f"GUARDRING FAIL {top.name}:")
    assert {"left", "right", "top", "bottom"} <= {s for p in res.problems for s in
                                                 ("left", "right", "top", "bottom") if f"{s} side open" in p}


@pytest.mark.parametrize("side", ["left", "right", "top", "bottom"])
def test_one_side_deleted_is_named(side):
    ly, top = block()
    delete_tap(top, "ptap_ring", side)
    res = check_guard_rings(top)
    assert not res.passed
    assert len(res.problems) == 1 and f"GR.1 substrate ring: {side} side open" in res.problems[0], res.problems
    assert res.problems[0].startswith(top.name)


def test_nwell_without_ntap_ring_fails():
    ly, top = block(nwell=True)
    delete_tap(top, "ntap_ring", "top")
    res = check_guard_rings(top)
    assert not res.passed
    assert any("GR.2" in p and "top side open" in p for p in res.problems), res.problems


def test_cli(tmp_path):
    ly, top = block()
    OUT.mkdir(parents=True, exist_ok=True)
    good = OUT / "gr_good.gds"
    ly.write(str(good))
    delete_tap(top, "ptap_ring", "left")
    bad = OUT / "gr_bad.gds"
    ly.write(str(bad))
    for gds, rc, word in ((good, 0, "PASS"), (bad, 1, "FAIL")):
        p = subprocess.run([sys.executable, "-m", "dicml.verify.guardring", "--gds", str(gds), "--top", "gr_block"],
                           capture_output=True, text=True, cwd=REPO)
        assert p.returncode == rc, p.stdout + p.stderr
        assert p.stdout.strip().splitlines()[-1].startswith(f"GUARDRING {word} gr_block")
