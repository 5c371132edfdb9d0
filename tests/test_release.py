"""Release views (issue 8): xschem symbols + divide-by-2 bench, LEF read back by KLayout, behavioural
Verilog in iverilog. Runs in well under a minute (one ngspice transient of ~6 s)."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest
from conftest import needs

from dicml import BUILD
from dicml import release as R
from dicml.release import lef, symbol, verilog
from dicml.release.__main__ import build_xschem, latch_and_bias, main as release_main

TOPOLOGY = "conventional"
need = lambda tool: needs(tool, pdk=tool != "iverilog")     # xschem and ngspice read the kit


@pytest.fixture(scope="module")
def design():
    return latch_and_bias(TOPOLOGY)


# ------------------------------------------------------------------ symbols
def test_symbol_pin_sides(design):
    _, latch, blk = design
    g = symbol.symbol_geometry(latch.pins)
    x0, y0, x1, y1 = g["body"]
    for p in ("D", "DB", "CK", "CKB", "VBN"):
        assert g["pins"][p][0] < x0
    for p in ("Q", "QB"):
        assert g["pins"][p][0] > x1
    assert g["pins"]["VDD"][1] < y0 and g["pins"]["VSS"][1] > y1
    gb = symbol.symbol_geometry(blk.pins)
    assert all(gb["pins"][f"VBN{k}"][0] > gb["body"][2] for k in range(8))
    text = symbol.symbol_text(latch.name, latch.pins)
    assert "type=subcircuit" in text and 'format="@name @pinlist @symname"' in text
    assert re.findall(r"^B 5 .*\{name=(\w+) ", text, re.M) == list(latch.pins)   # @pinlist order


@need("xschem")
@pytest.mark.parametrize("which", ["latch", "bias"])
def test_symbol_netlists_as_subckt_instance(design, tmp_path, which):
    """A schematic with one instance of the generated symbol, every pin labelled n_<pin>: xschem's
    netlist line must list the nets in Circuit.pins order and name the cell."""
    c = design[1] if which == "latch" else design[2]
    symbol.write_symbol(c, tmp_path)
    g = symbol.symbol_geometry(c.pins)
    lines = [symbol.XSCHEM_HEADER, "G {}", "K {}", "V {}", "S {}", "E {}", f"C {{{c.name}.sym}} 0 0 0 0 {{name=x7}}"]
    for k, p in enumerate(c.pins):
        x, y = g["pins"][p]
        lines.append(symbol._lab(f"n_{p.lower()}", x, y, symbol.pin_side(p), k))
    sch = tmp_path / "one.sch"
    sch.write_text("\n".join(lines) + "\n")
    text = R.xschem_netlist(sch, tmp_path).read_text()
    want = "x7 " + " ".join(f"n_{p.lower()}" for p in c.pins) + f" {c.name}"
    assert want in text.splitlines(), text
    assert f".subckt {c.name}" not in text          # no empty subckt: the cell netlist is included


@need("xschem")
@need("ngspice")
def test_xschem_divider_divides(design, tmp_path):
    from dicml.benches.divider import CLOCK_DIFF_PP
    topo, latch, blk = design
    f_clk = 1e9
    x = build_xschem(topo, latch, blk, tmp_path, clock_pp=CLOCK_DIFF_PP, f_clk=f_clk)
    net = x["netlist"].read_text()
    assert re.search(rf"^x1 qb q ck ckb mq mqb vbn0 vdd 0 {latch.name}$", net, re.M)
    assert re.search(rf"^x2 mq mqb ckb ck q qb vbn1 vdd 0 {latch.name}$", net, re.M)
    assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt" in net
    R.run_ngspice(x["netlist"])
    d = R.divide_check(x["netlist"].parent / "divider.wave", f_clk)
    assert d["ok"], d
    assert abs(d["q_period_s"] - 2 / f_clk) < 0.05 / f_clk


def test_divide_check_rejects_decay_and_follow():
    t = np.linspace(0, 12e-9, 6001)
    ck = 0.2 * np.sign(np.sin(2 * np.pi * 1e9 * t + 1e-3))
    decay = 0.2 * np.exp(-t / 0.5e-9) * np.sign(np.sin(2 * np.pi * 0.5e9 * t + 1e-3))   # dies out
    follow = ck.copy()                                                                  # no division
    good = 0.2 * np.sign(np.sin(2 * np.pi * 0.5e9 * t + 1e-3))
    import tempfile, os
    res = {}
    for name, q in (("decay", decay), ("follow", follow), ("good", good)):
        with tempfile.NamedTemporaryFile("w", suffix=".wave", delete=False) as f:
            np.savetxt(f, np.column_stack([t, ck, t, q]))
        res[name] = R.divide_check(f.name, 1e9)["ok"]
        os.unlink(f.name)
    assert res == {"decay": False, "follow": False, "good": True}


# ------------------------------------------------------------------ LEF
def _draw_gds(path, boundary=True):
    """A small hierarchical cell: met1/li1/met2 pins with labels, drawn metal in a child cell."""
    ly = db.Layout()
    ly.dbu = 0.001
    top, sub = ly.create_cell("tcell"), ly.create_cell("tsub")
    L = lambda l, d: ly.layer(l, d)
    sub.shapes(L(68, 20)).insert(db.DBox(0, 0, 5, 0.5))
    sub.shapes(L(69, 20)).insert(db.DBox(1, 1, 1.3, 4))
    top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(1, 1))))
    top.shapes(L(67, 20)).insert(db.DBox(-1, -1, 0.5, 0.5))
    pins = {"D": ((68, 16), db.DBox(1, 1, 1.4, 1.4)), "Q": ((67, 16), db.DBox(-1, -1, -0.6, -0.6)),
            "VDD": ((69, 16), db.DBox(2, 2, 2.3, 4.5)), "VSS": ((68, 16), db.DBox(5.5, 1, 6, 1.5))}
    for name, ((l, d), box) in pins.items():
        top.shapes(L(l, 20)).insert(box)
        top.shapes(L(l, d)).insert(box)
        top.shapes(L(l, 5)).insert(db.DText(name, db.DTrans(box.center() - db.DPoint(0, 0))))
    if boundary:
        top.shapes(L(235, 4)).insert(db.DBox(-2, -1.5, 8, 6))
    ly.write(str(path))
    return pins


@pytest.mark.parametrize("boundary", [True, False])
def test_lef_drawn_reads_back(tmp_path, boundary):
    gds = tmp_path / "t.gds"
    pins = _draw_gds(gds, boundary)
    out = lef.write_lef(gds, tmp_path / "t.lef", "tcell")
    text = out.read_text()
    assert "CLASS BLOCK ;" in text and "LAYER li1 ;" in text and "LAYER met2 ;" in text
    assert re.search(r"PIN VDD\s+DIRECTION INOUT ;\s+USE POWER ;", text)
    assert re.search(r"PIN VSS\s+DIRECTION INOUT ;\s+USE GROUND ;", text)
    assert "OBS" in text
    ly = db.Layout(); ly.read(str(gds)); bb = ly.top_cell().dbbox()
    ll = db.DPoint(-2, -1.5) if boundary else bb.p1
    size = (10.0, 7.5) if boundary else (bb.width(), bb.height())
    back = lef.read_back(out)["tcell"]
    assert set(back["pins"]) == set(pins)
    assert back["size"] == pytest.approx(size, abs=1e-3)
    for name, (_, box) in pins.items():
        want = box.moved(db.DVector(-ll.x, -ll.y))
        got = back["pins"][name]
        assert any(abs(g.left - want.left) < 1e-3 and abs(g.top - want.top) < 1e-3 and
                   abs(g.right - want.right) < 1e-3 and abs(g.bottom - want.bottom) < 1e-3 for g in got), (name, got, want)


def test_lef_reads_with_tech_lef(tmp_path):
    """The layer names are the kit's tech LEF names: reading with the tech LEF maps them, no new layers."""
    tlef = R.pdk_root() / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    tech_layers = set(re.findall(r"^LAYER (\S+)", open(tlef).read(), re.M))
    gds = tmp_path / "t.gds"
    _draw_gds(gds)
    out = lef.write_lef(gds, tmp_path / "t.lef", "tcell")
    used = set(re.findall(r"LAYER (\S+) ;", out.read_text()))
    assert used <= tech_layers, used - tech_layers
    back = lef.read_back(out, tlef)["tcell"]
    assert set(back["pins"]) == {"D", "Q", "VDD", "VSS"}


def test_lef_label_without_pin_shape_is_an_error(tmp_path):
    ly = db.Layout(); top = ly.create_cell("bad")
    top.shapes(ly.layer(68, 20)).insert(db.DBox(0, 0, 1, 1))
    top.shapes(ly.layer(68, 5)).insert(db.DText("D", db.DTrans(db.DVector(0.5, 0.5))))
    ly.write(str(tmp_path / "bad.gds"))
    with pytest.raises(ValueError, match="no 68/16 pin shape"):
        lef.abstract_from_gds(tmp_path / "bad.gds")


@pytest.mark.parametrize("which", ["latch", "bias"])
def test_lef_of_real_layout(design, tmp_path, which):
    c = design[1] if which == "latch" else design[2]
    # the layout is built here (a clean clone has no build/gds): the LEF must read back from it
    from dicml.layout import cells
    gds, _ = cells.build(c.name, tmp_path / "gds")
    gds = Path(gds)
    out = lef.write_lef(gds, tmp_path / f"{c.name}.lef", c.name, pin_order=list(c.pins))
    back = lef.read_back(out)[c.name]
    assert set(back["pins"]) == set(c.pins)
    ly = db.Layout(); ly.read(str(gds)); cell = ly.cell(c.name)
    bli = ly.find_layer(235, 4)
    bb = (db.Region(cell.begin_shapes_rec(bli)).bbox().to_dtype(ly.dbu)
          if bli is not None and not db.Region(cell.begin_shapes_rec(bli)).is_empty() else cell.dbbox())
    assert back["size"] == pytest.approx((bb.width(), bb.height()), abs=1e-3)


# ------------------------------------------------------------------ Verilog
def test_verilog_ports_follow_pins(design, tmp_path):
    _, latch, blk = design
    for c, mod in ((latch, "dicml_latch"), (blk, "dicml_bias")):
        text = verilog.write_verilog(c, tmp_path / f"{mod}.v").read_text()
        assert f"module {mod} " in text
        ports = re.findall(r"^\s+(?:input|output|inout)\s+(?:wire|reg)\s+(\w+)", text, re.M)
        assert ports == list(c.pins)
    lt = (tmp_path / "dicml_latch.v").read_text()
    assert re.search(r"input wire D,", lt) and re.search(r"output wire Q,", lt) and "inout wire VBN" in lt


def _models(design, tmp_path, mutate=None):
    _, latch, blk = design
    ml = verilog.write_verilog(latch, tmp_path / "dicml_latch.v")
    if mutate:
        ml.write_text(mutate(ml.read_text()))
    return [ml, verilog.write_verilog(blk, tmp_path / "dicml_bias.v")]


@need("iverilog")
def test_verilog_tb_passes(design, tmp_path):
    r = R.run_verilog_tb(_models(design, tmp_path), tmp_path)
    assert r["ok"], r["log"]
    assert r["pass"] >= 60 and r["fail"] == 0


@need("iverilog")
@pytest.mark.parametrize("mutation", ["clock", "dd", "race"])
def test_verilog_tb_catches_broken_model(design, tmp_path, mutation):
    """The test bench fails a model that tracks on the wrong clock phase, ignores D==DB, or has no
    hold-race X."""
    mut = {
        "clock": lambda s: s.replace("TRACK = 2'b10, HOLD = 2'b01", "TRACK = 2'b01, HOLD = 2'b10"),
        "dd": lambda s: s.replace("st = data_ok() ? D : 1'bx", "st = D"),
        "race": lambda s: s.replace("if (t_data == $time) st = 1'bx;", ";")
                           .replace("if (ck_now === HOLD && t_close == $time) st = 1'bx;", ";"),
    }[mutation]
    r = R.run_verilog_tb(_models(design, tmp_path, mut), tmp_path)
    assert not r["ok"] and r["fail"] > 0, r["log"]


# ------------------------------------------------------------------ make release prerequisites
def test_release_names_missing_gds(tmp_path, capsys):
    # --review: past the unmet-list gate (tests/test_release_gate.py) whatever the list holds
    rc = release_main(["--topology", TOPOLOGY, "--gds-dir", str(tmp_path / "nogds"),
                       "--out", str(tmp_path / "out"), "--no-sim", "--review"])
    assert rc == 2
    err = capsys.readouterr().err
    assert "missing prerequisite" in err and "make gds TOP=" in err
