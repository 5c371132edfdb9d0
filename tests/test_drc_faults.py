"""Planted DRC fault: a poly-spacing cut (two poly shapes closer than poly.2) must be caught by the
KLayout deck and by Magic, with the rule named and the one-line FAIL verdict / exit code. A run that
cannot be trusted fails whatever it counted: a top cell that is not in the GDS (Magic would check an
empty new cell), KLayout exiting non-zero although it wrote a report."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest
from conftest import needs, require_module

db = require_module("klayout.db")

from dicml.layout import layers as L  # noqa: E402
from dicml.layout import primitives as P  # noqa: E402
from dicml.layout import rules as R  # noqa: E402
from dicml.layout.place import guard_block  # noqa: E402
from dicml.verify.drc import main as drc_main  # noqa: E402
from dicml.verify.drc import run_klayout_drc, run_magic_drc  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
OUT = REPO / "build" / "test" / "drc_faults"
needs_klayout = needs("klayout")
needs_magic = needs("magic")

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
    report = OUT / "drc" / "cut_none" / "cut_none.klayout.lyrdb"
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


# ------------------------------------------------------------------ the run itself decides, not only its counts

@needs_magic
def test_magic_top_cell_not_in_gds_fails():
    """Magic's `load` of a cell the GDS does not hold makes an empty cell whose DRC finds nothing:
    the run must fail and name the missing cell."""
    gds = write_cut("cut_none_m", None)
    res = run_magic_drc(gds, "dicml_no_such_cell", verbose=False)
    assert not res.passed, res.summary()
    assert "top cell dicml_no_such_cell is not in cut_none_m.gds (Magic's gds read did not bring it in)" \
        in res.errors, res.summary()
    assert res.summary().splitlines()[-1].startswith("DRC FAIL dicml_no_such_cell: 0 violations; magic: top cell")
    assert run_magic_drc(gds, "cut_none_m", verbose=False).passed        # the cell that is there


def _fake_klayout(monkeypatch, rc: int):
    """subprocess.run in dicml.verify.drc: write a valid report with no violations, exit with rc."""
    import klayout.rdb as rdb

    from dicml.verify import drc

    def fake_run(cmd, **kw):
        args = dict(a.split("=", 1) for a in cmd[cmd.index("-rd") + 1::2])
        rep = rdb.ReportDatabase("fake sky130A_mr.drc")
        rep.top_cell_name = args["top_cell"]
        rep.save(args["report"])
        return subprocess.CompletedProcess(cmd, rc, stdout="fake klayout\n",
                                           stderr="ERROR: fake abort\n" if rc else "")
    monkeypatch.setattr(drc.subprocess, "run", fake_run)


@needs()     # the kit: the deck's path comes from it
@pytest.mark.parametrize("rc", [1, 0])
def test_klayout_return_code_decides_with_a_report(monkeypatch, rc):
    """The same valid, empty report: rc 1 fails (naming the rc), rc 0 passes."""
    gds = write_cut("cut_rc", None)
    _fake_klayout(monkeypatch, rc)
    res = run_klayout_drc(gds, "cut_rc", verbose=False)
    assert res.report.is_file() and res.total == 0
    if rc:
        assert not res.passed
        assert any("rc 1" in e for e in res.errors), res.summary()
        assert "fake abort" in res.log
        assert res.summary().splitlines()[-1].startswith("DRC FAIL cut_rc: 0 violations; klayout: KLayout exited with rc 1")
    else:
        assert res.passed, res.summary()


@needs_klayout
def test_klayout_top_cell_not_in_gds_fails():
    gds = write_cut("cut_none_k", None)
    res = run_klayout_drc(gds, "dicml_no_such_cell", verbose=False)
    assert not res.passed, res.summary()
    assert any("dicml_no_such_cell" in e for e in res.errors), res.summary()


@needs("klayout", "magic")
def test_cli_both_top_cell_not_in_gds():
    gds = write_cut("cut_none_b", None)
    p = subprocess.run([sys.executable, "-m", "dicml.verify.drc", "--gds", str(gds), "--top", "missing", "--both"],
                       capture_output=True, text=True, cwd=REPO)
    assert p.returncode == 1, p.stdout + p.stderr
    last = p.stdout.strip().splitlines()[-1]
    assert last.startswith("DRC FAIL missing: "), p.stdout
    assert "klayout: top cell missing is not in" in last and "magic: top cell missing is not in" in last
    assert sum(line.startswith("DRC ") for line in p.stdout.splitlines()) == 1
