"""Planted DRC fault: a poly-spacing cut (two poly shapes closer than poly.2) must be caught by the
KLayout deck and by Magic, with the rule named and the one-line FAIL verdict / exit code."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

from dicml.layout import layers as L  # noqa: E402
from dicml.layout import primitives as P  # noqa: E402
from dicml.layout import rules as R  # noqa: E402
from dicml.layout.place import guard_block  # noqa: E402
from dicml.verify.drc import main as drc_main  # noqa: E402
from dicml.verify.drc import run_klayout_drc, run_magic_drc  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
OUT = REPO / "build" / "test" / "drc_faults"
HAVE_PDK = bool(os.environ.get("PDK_ROOT")) and Path(os.environ.get("PDK_ROOT", "/x"), "sky130A").is_dir()
needs_klayout = pytest.mark.skipif(not (shutil.which("klayout") and HAVE_PDK), reason="needs klayout + PDK")
needs_magic = pytest.mark.skipif(not (shutil.which("magic") and HAVE_PDK), reason="needs magic + PDK")

CUT = 0.15          # µm, below poly.2 (0.21)


def write_cut(name: str, cut: float | None) -> Path:
    """A guarded nfet; with `cut`, a second poly line runs beside its gate `cut` µm away."""
    ly = P.new_layout()
    dev = P.nfet(ly, 1.0, 0.15, 1)
    top = guard_block(ly, [dev], name)
    if cut is not None:
        poly = db.Region(dev.begin_shapes_rec(ly.find_layer(*L.POLY)))
        inst = next(top.each_inst())
        gate = min((inst.dcplx_trans * p.to_dtype(ly.dbu).bbox() for p in poly.each()), key=lambda b: b.width())
        x1 = gate.left - cut
        P.box(top, L.POLY, x1 - R.POLY_W, gate.bottom, x1, gate.bottom + 0.5)
    OUT.mkdir(parents=True, exist_ok=True)
    gds = OUT / f"{name}.gds"
    ly.write(str(gds))
    return gds


@needs_klayout
def test_clean_reference_passes_and_old_report_is_deleted(capsys):
    gds = write_cut("cut_none", None)
    report = OUT / "drc" / "cut_none.klayout.lyrdb"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("stale")
    assert drc_main(["--gds", str(gds), "--top", "cut_none"]) == 0
    assert report.read_text()[:5] != "stale"
    assert capsys.readouterr().out.strip().splitlines()[-1] == "DRC PASS cut_none"


@needs_klayout
def test_poly_spacing_cut_caught_by_klayout(capsys):
    gds = write_cut("cut_poly", CUT)
    res = run_klayout_drc(gds, "cut_poly")
    out = capsys.readouterr().out.strip().splitlines()
    assert res.counts.get("poly.2", 0) >= 1, res.summary()
    assert any("poly.2" in line for line in out)
    assert out[-1] == f"DRC FAIL cut_poly: {res.total} violations"


@needs_magic
def test_poly_spacing_cut_caught_by_magic():
    gds = write_cut("cut_poly_m", CUT)
    res = run_magic_drc(gds, "cut_poly_m", verbose=False)
    assert res.counts.get("poly.2", 0) >= 1, res.summary()
    assert not res.passed


@needs_klayout
def test_cli_exit_code_and_last_line():
    gds = write_cut("cut_cli", CUT)
    p = subprocess.run([sys.executable, "-m", "dicml.verify.drc", "--gds", str(gds), "--top", "cut_cli"],
                       capture_output=True, text=True, cwd=REPO)
    assert p.returncode == 1
    assert p.stdout.strip().splitlines()[-1].startswith("DRC FAIL cut_cli:")
    assert "poly.2" in p.stdout
