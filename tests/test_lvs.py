"""LVS tooling (dicml.verify.lvs): Magic extraction + netgen with the kit setup.

The GDS test cells are drawn here with klayout.db (no dependence on dicml.layout), written under
build/test/lvs/. The schematics come from dicml.circuits.netlist, the form the project writes.
"""
from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import needs, require_module

db = require_module("klayout.db")

from dicml.circuits.netlist import Circuit, Device  # noqa: E402
from dicml.verify import lvs  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
BUILD = REPO / "build" / "test"

needs_tools = needs("magic", "netgen")

# --------------------------------------------------------------------------- test-cell drawing
# layer/datatype (TOOLCHAIN.md §3)
LAY = dict(diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), li=(67, 20), lipin=(67, 16),
           lilbl=(67, 5), nsdm=(93, 44), psdm=(94, 20), npc=(95, 20), rpm=(86, 20), polyres=(66, 13))


def um(x: float) -> int:
    return int(round(x * 1000))


class Draw:
    def __init__(self, ly, name):
        self.ly, self.cell = ly, ly.create_cell(name)

    def box(self, lay, x1, y1, x2, y2):
        self.cell.shapes(self.ly.layer(*LAY[lay])).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    def pin(self, name, x1, y1, x2, y2):
        """li1 shape + pin-purpose shape + text label (a label alone is not a port)."""
        self.box("li", x1, y1, x2, y2)
        self.box("lipin", x1, y1, x2, y2)
        self.cell.shapes(self.ly.layer(*LAY["lilbl"])).insert(
            db.Text(name, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))

    def licon_column(self, xc, y1, y2):
        n = max(1, int(((y2 - y1) - 0.17) // 0.34) + 1)
        y = y1 + ((y2 - y1) - (2 * n - 1) * 0.17) / 2
        for i in range(n):
            self.box("licon", xc - 0.085, y + i * 0.34, xc + 0.085, y + i * 0.34 + 0.17)


SD = 0.53  # source/drain region length


def draw_nfet(ly, name, wf=1.0, l=0.15, nf=2, cut_source=False, short_gs=False):
    """nfet with nf fingers of width wf; pins D (top comb), G (poly strap, left), S (bottom comb),
    B (p-tap, left). cut_source: the S comb is opened between fingers. short_gs: li from G to S."""
    d = Draw(ly, name)
    gates = [SD + i * (SD + l) for i in range(nf)]
    regions = [0.0] + [g + l for g in gates]
    xend = regions[-1] + SD
    d.box("diff", 0, 0, xend, wf)
    d.box("nsdm", -0.125, -0.125, xend + 0.125, wf + 0.125)
    for g in gates:
        d.box("poly", g, -0.13, g + l, wf + 0.6)
    d.box("poly", -0.9, wf + 0.3, gates[-1] + l, wf + 0.6)
    d.box("licon", -0.8, wf + 0.365, -0.63, wf + 0.535)
    d.box("npc", -0.9, wf + 0.265, -0.53, wf + 0.635)
    d.pin("G", -0.85, wf + 0.30, -0.58, wf + 0.60)
    centres = [x + SD / 2 for x in regions]
    for i, xc in enumerate(centres):
        d.licon_column(xc, 0.06, wf - 0.06)
        if i % 2 == 0:
            d.box("li", xc - 0.115, -0.6, xc + 0.115, wf)
        else:
            d.box("li", xc - 0.115, 0, xc + 0.115, wf + 1.2)
    s_x = centres[0::2]
    if cut_source and len(s_x) > 1:
        d.box("li", s_x[0] - 0.115, -0.6, s_x[0] + 0.115, -0.3)          # first S column alone
        d.box("li", s_x[1] - 0.115, -0.6, s_x[-1] + 0.115, -0.3)         # the rest, not joined
    else:
        d.box("li", s_x[0] - 0.115, -0.6, s_x[-1] + 0.115, -0.3)
    d.pin("S", s_x[0] - 0.115, -0.6, s_x[0] + 0.115, -0.3)
    d_x = centres[1::2]
    d.box("li", d_x[0] - 0.115, wf + 0.9, d_x[-1] + 0.115, wf + 1.2)
    d.pin("D", d_x[0] - 0.115, wf + 0.9, d_x[0] + 0.115, wf + 1.2)
    d.box("tap", -1.0, 0, -0.6, wf)
    d.box("psdm", -1.125, -0.125, -0.475, wf + 0.125)
    d.licon_column(-0.8, 0.06, wf - 0.06)
    d.box("li", -0.915, -0.6, -0.685, wf)
    d.pin("B", -0.915, -0.6, -0.685, -0.3)
    if short_gs:
        d.box("li", -0.58, wf + 0.30, s_x[0] - 0.115 + 0.05, wf + 0.47)   # G pad -> ...
        d.box("li", s_x[0] - 0.115 - 0.2, -0.6, s_x[0] - 0.115 + 0.05, wf + 0.47)  # ... down to S
    return d.cell


def draw_res(ly, name, w=0.69, lb=4.0):
    """res_high_po of width w and body length lb (POLYRES 66/13 marks the body) with
    0.19 x 2.0 licon heads; pins A (bottom), B (top), SUB (p-tap)."""
    d = Draw(ly, name)
    hl = 2.16
    ext = max(0.2, (1.27 - w) / 2)  # rpm.1a: RPM width >= 1.27
    d.box("poly", 0, -hl, w, lb + hl)
    d.box("polyres", 0, 0, w, lb)
    d.box("rpm", -ext, -hl - 0.2, w + ext, lb + hl + 0.2)
    d.box("psdm", -0.11, -hl - 0.11, w + 0.11, lb + hl + 0.11)
    d.box("npc", -0.1, -hl - 0.1, w + 0.1, lb + hl + 0.1)
    xc = w / 2
    for y in (-hl + 0.08, lb + 0.08):
        d.box("licon", xc - 0.095, y, xc + 0.095, y + 2.0)
        d.box("li", xc - 0.17, y - 0.08, xc + 0.17, y + 2.08)
    d.pin("A", xc - 0.17, -hl, xc + 0.17, -hl + 0.4)
    d.pin("B", xc - 0.17, lb + hl - 0.4, xc + 0.17, lb + hl)
    d.box("tap", -2.0, 0, -1.6, 1.0)
    d.box("psdm", -2.125, -0.125, -1.475, 1.125)
    d.licon_column(-1.8, 0.06, 0.94)
    d.pin("SUB", -1.915, 0, -1.685, 1.0)
    return d.cell


def draw_pair(ly, name="pair", open_tail=False, short_drains=False, drop_pin=None):
    """Hierarchical: two instances of a 2-finger nfet cell sharing S; top pins D1 G1 D2 G2 S B.
    open_tail: the second device's source is not joined to S. short_drains: li bridge D1-D2.
    drop_pin: leave that top pin label out."""
    sub = draw_nfet(ly, name + "_nf2", nf=2)
    top = Draw(ly, name)
    pin = (lambda n, *b: top.box("li", *b) if n == drop_pin else top.pin(n, *b))
    for i, x in enumerate((0.0, 4.0)):
        top.cell.insert(db.CellInstArray(sub.cell_index(), db.Trans(um(x), 0)))
        pin(f"D{i + 1}", x + 0.83, 1.9, x + 1.06, 2.2)
        pin(f"G{i + 1}", x - 0.85, 1.3, x - 0.58, 1.6)
    top.box("li", 0.15, -1.2, 2.5 if open_tail else 4.5, -0.9)
    top.box("li", 0.15, -0.9, 0.5, -0.3)
    top.box("li", 4.15, -0.9, 4.5, -0.3)
    if open_tail:
        top.box("li", 3.0, -1.2, 4.5, -0.9)  # the stub stays, just not joined
    pin("S", 1.0, -1.2, 1.4, -0.9)
    pin("B", -0.915, -0.6, -0.685, -0.3)
    if short_drains:
        top.box("li", 0.83, 1.9, 5.06, 2.2)
    return top.cell


def write_gds(path: Path, draw, *args, **kw) -> Path:
    ly = db.Layout()
    ly.dbu = 0.001
    draw(ly, *args, **kw)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


# --------------------------------------------------------------------------- schematics (project form)

def nfet_circuit(name, w=2.0, l=0.15, nf=2) -> Circuit:
    c = Circuit(name, ["D", "G", "S", "B"])
    c.add(Device("M1", "nfet", ("D", "G", "S", "B"), w=w, l=l, nf=nf))
    return c


def res_circuit(name, w=0.69, l=4.0) -> Circuit:
    c = Circuit(name, ["A", "B", "SUB"])
    c.add(Device("R1", "res", ("A", "B", "SUB"), w=w, l=l))
    return c


def pair_circuit(name="pair", w=2.0) -> Circuit:
    c = Circuit(name, ["D1", "G1", "D2", "G2", "S", "B"])
    c.add(Device("M1", "nfet", ("D1", "G1", "S", "B"), w=w, l=0.15, nf=2),
          Device("M2", "nfet", ("D2", "G2", "S", "B"), w=w, l=0.15, nf=2))
    return c


def write_sch(path: Path, circuit: Circuit) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(circuit.spice())
    return path


def case_dir(name: str) -> Path:
    d = BUILD / "lvs" / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def lvs_case(name, draw, draw_kw, circuit):
    d = case_dir(name)
    top = circuit.name
    gds = write_gds(d / f"{top}.gds", draw, top, **draw_kw)
    sch = write_sch(d / f"{top}.spice", circuit)
    return lvs.run_lvs(gds, top, sch, workdir=d / "run")


# --------------------------------------------------------------------------- passing cases

@needs_tools
def test_nfet_two_fingers_pass():
    r = lvs_case("nfet_nf2", draw_nfet, dict(nf=2), nfet_circuit("tnfet2", w=2.0, nf=2))
    assert r.passed, r.line()
    assert r.line() == "LVS PASS tnfet2"
    # Magic extracted the two fingers as two w=1 devices, netgen merged them (w add).
    text = r.layout_netlist.read_text()
    assert text.count("sky130_fd_pr__nfet_01v8") == 2 and " w=1 " in text
    assert "Circuits match uniquely" in r.report.read_text()


@needs_tools
def test_nfet_four_fingers_total_width_pass():
    r = lvs_case("nfet_nf4", draw_nfet, dict(nf=4, wf=0.5), nfet_circuit("tnfet4", w=2.0, nf=4))
    assert r.passed, r.line()


@needs_tools
def test_res_high_po_pass():
    r = lvs_case("res", draw_res, dict(w=0.69, lb=4.0), res_circuit("tres", w=0.69, l=4.0))
    assert r.passed, r.line()
    assert "sky130_fd_pr__res_high_po_0p69 l=4" in r.layout_netlist.read_text()


@needs_tools
def test_hierarchical_pair_pass():
    r = lvs_case("pair", draw_pair, {}, pair_circuit("tpair"))
    assert r.passed, r.line()
    assert set(r.layout_ports) == {"D1", "G1", "D2", "G2", "S", "B"}


# --------------------------------------------------------------------------- planted faults

@needs_tools
def test_width_20pct_is_property_error():
    r = lvs_case("nfet_w20", draw_nfet, dict(nf=2), nfet_circuit("tnfetw", w=2.4, nf=2))
    assert not r.passed
    # the schematic writes fingers as m parallel devices of the finger width (netlist.Device.spice),
    # so netgen compares per-finger widths: 1 µm drawn against 1.2 µm
    assert "property errors" in r.reason and "w circuit1: 1 circuit2: 1.2" in r.reason
    assert r.line().startswith("LVS FAIL tnfetw: property errors")


@needs_tools
def test_res_length_20pct_is_property_error():
    r = lvs_case("res_l20", draw_res, dict(w=0.69, lb=4.0), res_circuit("tresl", w=0.69, l=4.8))
    assert not r.passed and "property errors" in r.reason, r.line()


@needs_tools
def test_res_wrong_width_model_fails():
    r = lvs_case("res_w", draw_res, dict(w=0.69, lb=4.0), res_circuit("tresw", w=1.41, l=4.0))
    assert not r.passed, r.line()


@needs_tools
def test_open_net_fails():
    r = lvs_case("pair_open", draw_pair, dict(open_tail=True), pair_circuit("tpairo"))
    assert not r.passed and "property" not in r.reason, r.line()


@needs_tools
def test_open_finger_fails():
    r = lvs_case("nfet_open", draw_nfet, dict(nf=2, cut_source=True), nfet_circuit("tnfeto"))
    assert not r.passed, r.line()


@needs_tools
def test_shorted_nets_fail():
    r = lvs_case("pair_short", draw_pair, dict(short_drains=True), pair_circuit("tpairs"))
    assert not r.passed, r.line()


@needs_tools
def test_gate_source_short_fails():
    r = lvs_case("nfet_short", draw_nfet, dict(nf=2, short_gs=True), nfet_circuit("tnfets"))
    assert not r.passed, r.line()


@needs_tools
def test_missing_pin_label_fails():
    r = lvs_case("pair_nopin", draw_pair, dict(drop_pin="G2"), pair_circuit("tpairp"))
    assert not r.passed, r.line()
    assert "G2" in r.reason or "pin" in r.reason.lower()


@needs_tools
def test_black_box_of_own_cell_fails():
    d = case_dir("blackbox")
    gds = write_gds(d / "tbb.gds", draw_nfet, "tbb", nf=2)
    sch = d / "tbb.spice"
    # the schematic instantiates a subcircuit that is defined nowhere: netgen makes it a black box
    sch.write_text(".subckt tbb D G S B\nX1 D G S B my_missing_cell\n.ends tbb\n")
    r = lvs.run_lvs(gds, "tbb", sch, workdir=d / "run")
    assert not r.passed and "black box" in r.reason and "my_missing_cell" in r.reason, r.line()


@needs_tools
def test_missing_top_cell_fails():
    d = case_dir("notop")
    gds = write_gds(d / "x.gds", draw_nfet, "x_nfet", nf=2)
    sch = write_sch(d / "x.spice", nfet_circuit("x_other"))
    r = lvs.run_lvs(gds, "x_other", sch, workdir=d / "run")
    assert not r.passed and "not found" in r.reason, r.line()


# --------------------------------------------------------------------------- stale reports

PASS_REPORT = "Final result: Circuits match uniquely.\n.\n"


def _fake_netgen(d: Path, body: str) -> str:
    p = d / "fake_netgen"
    p.write_text("#!/bin/sh\n" + body)
    p.chmod(0o755)
    return str(p)


@needs_tools
def test_stale_report_is_not_trusted(tmp_path_factory):
    d = case_dir("stale")
    gds = write_gds(d / "tstale.gds", draw_nfet, "tstale", nf=2)
    # schematic W is wrong: a real run would FAIL
    sch = write_sch(d / "tstale.spice", nfet_circuit("tstale", w=3.0))
    run = d / "run"
    run.mkdir()
    report = run / "tstale.lvs.report"
    # 1. an old PASS report and a netgen that writes nothing: the old report is deleted, not read
    report.write_text(PASS_REPORT)
    r = lvs.run_lvs(gds, "tstale", sch, workdir=run, netgen=_fake_netgen(d, "exit 0\n"))
    assert not r.passed and "no report" in r.reason, r.line()
    assert not report.exists()
    # (no file time is consulted: a report that exists after the run was written by it, because
    # the old one was deleted before the run; issue 17)
    # 2. the real netgen on the same inputs: a fresh report, and the W error is found
    r = lvs.run_lvs(gds, "tstale", sch, workdir=run)
    assert not r.passed and "property errors" in r.reason, r.line()


# --------------------------------------------------------------------------- CLI

@needs_tools
def test_cli_exit_codes_and_last_line():
    d = case_dir("cli")
    gds = write_gds(d / "tcli.gds", draw_nfet, "tcli", nf=2)
    good = write_sch(d / "good.spice", nfet_circuit("tcli", w=2.0))
    bad = write_sch(d / "bad.spice", nfet_circuit("tcli", w=2.4))
    for sch, rc, last in ((good, 0, "LVS PASS tcli"), (bad, 1, "LVS FAIL tcli: property errors")):
        p = subprocess.run([sys.executable, "-m", "dicml.verify.lvs", "--gds", str(gds), "--top", "tcli",
                            "--schematic", str(sch), "--workdir", str(d / "run")],
                           capture_output=True, text=True, cwd=REPO)
        assert p.returncode == rc, p.stdout + p.stderr
        assert p.stdout.strip().splitlines()[-1].startswith(last), p.stdout


# --------------------------------------------------------------------------- report parsing (no tools)

def test_parse_report_rules():
    ok = "Cell pin lists are equivalent.\n\nFinal result: Circuits match uniquely.\n.\n"
    assert lvs.parse_report(ok, "x")[0]
    prop = ("Netlists match uniquely with property errors.\n"
            "sky130_fd_pr__nfet_01v8:0 vs. sky130_fd_pr__nfet_01v8:M1:\n"
            " w circuit1: 2   circuit2: 2.4   (delta=18.2%, cutoff=1%)\n\n"
            "Final result: Circuits match uniquely.\nProperty errors were found.\n")
    passed, reason, props, _ = lvs.parse_report(prop, "x")
    assert not passed and props and "2.4" in props[0]
    bad = "Final result: Netlists do not match.\n"
    assert not lvs.parse_report(bad, "x")[0]
    assert not lvs.parse_report("", "x")[0]
    bb = ("Circuit 1 cell mycell and Circuit 2 cell mycell are black boxes.\n" + ok)
    passed, reason, _, boxes = lvs.parse_report(bb, "x")
    assert not passed and boxes == ["mycell"]
    kit = ("Circuit 1 cell sky130_fd_pr__nfet_01v8 and Circuit 2 cell sky130_fd_pr__nfet_01v8 "
           "are black boxes.\n" + ok)
    assert lvs.parse_report(kit, "x")[0]


# --------------------------------------------------------------------------- finger forms

@needs_tools
def test_multiplier_form_also_matches_fingers():
    """netgen treats `nf=1 m=4` (per-finger w) like `w=<total> nf=4`: both match 4 fingers."""
    d = case_dir("mform")
    gds = write_gds(d / "tm.gds", draw_nfet, "tm", nf=4, wf=0.5)
    for m, w, ok in ((4, 0.5, True), (3, 0.5, False), (4, 0.6, False)):
        sch = d / f"m{m}_w{w}.spice"
        sch.write_text(f".subckt tm D G S B\nXM1 D G S B sky130_fd_pr__nfet_01v8 w={w} l=0.15 nf=1 m={m}\n"
                       ".ends tm\n")
        r = lvs.run_lvs(gds, "tm", sch, workdir=d / f"run_{m}_{w}")
        assert r.passed is ok, r.line()


# --------------------------------------------------------------------------- dicml.layout.primitives

def _primitive_case(name, make, circuit_pins, device):
    """Top cell = one primitive + a tap ring, pins labelled on met1 (68/20 + 68/16 + 68/5)."""
    from dicml.layout import primitives as P
    ly = P.new_layout()
    top = ly.create_cell(name)
    dev = make(P, ly)
    top.insert(db.DCellInstArray(dev.cell_index(), db.DTrans(0, 0)))
    bb = dev.dbbox()
    ring = (P.ntap_ring if device.kind == "pfet" else P.ptap_ring)(ly, bb.width() + 3, bb.height() + 3)
    off = db.DVector(bb.left - 1.5, bb.bottom - 1.5)
    top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans(off)))
    labels = {k: v[0] for k, v in P.pins(dev).items()}
    labels.update({k: v[0].moved(off) for k, v in P.pins(ring).items()})
    for pin, b in labels.items():
        for lay in ((68, 20), (68, 16)):
            top.shapes(ly.layer(*lay)).insert(b)
        top.shapes(ly.layer(68, 5)).insert(db.DText(pin, db.DTrans(b.center().x, b.center().y)))
    d = case_dir(name)
    gds = d / f"{name}.gds"
    ly.write(str(gds))
    c = Circuit(name, circuit_pins)
    c.add(device)
    sch = write_sch(d / f"{name}.spice", c)
    return lvs.run_lvs(gds, name, sch, workdir=d / "run")


@needs_tools
@pytest.mark.parametrize("kind,w,l,nf", [("nfet", 2.0, 0.15, 2), ("pfet", 4.0, 0.5, 4)])
def test_primitives_mos_pass(kind, w, l, nf):
    body = "VDD" if kind == "pfet" else "VSS"
    r = _primitive_case(f"prim_{kind}", lambda P, ly: getattr(P, kind)(ly, w, l, nf), ["D", "G", "S", body],
                        Device("M1", kind, ("D", "G", "S", body), w=w, l=l, nf=nf))
    assert r.passed, r.line()


@needs_tools
def test_primitives_res_pass():
    r = _primitive_case("prim_res", lambda P, ly: P.res_high_po(ly, 0.69, 5.0), ["A", "B", "VSS"],
                        Device("R1", "res", ("A", "B", "VSS"), w=0.69, l=5.0))
    assert r.passed, r.line()
