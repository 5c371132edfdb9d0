"""Layout primitives, placement and routing: KLayout deck and Magic DRC clean, Magic extracts the kit
devices with the drawn sizes, the router connects a small Circuit and names unroutable nets.

GDS goes to build/test/layout/ (git-ignored). Each DRC run holds several instances (one GDS per
device kind) to keep the run short.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest
from conftest import needs, require_module, require_tool

db = require_module("klayout.db")

from dicml import pdk  # noqa: E402
from dicml.tools import tool_env  # noqa: E402
from dicml.circuits.netlist import Circuit, Device  # noqa: E402
from dicml.layout import primitives as P  # noqa: E402
from dicml.layout import rules as R  # noqa: E402
from dicml.layout.cells import layout_circuit, layout_netlist  # noqa: E402
from dicml.layout.place import guard_block  # noqa: E402
from dicml.layout.router import MET1, Grid, Router, RoutingError, Terminal, route  # noqa: E402
from dicml.verify.drc import run_klayout_drc, run_magic_drc  # noqa: E402
from dicml.verify.guardring import check_guard_rings  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
OUT = REPO / "build" / "test" / "layout"
needs_klayout = needs("klayout")
needs_magic = needs("magic")

# (kind, list of parameter tuples) -- one GDS per kind
CASES = {
    "nfet": [(0.42, 0.15, 1), (1.0, 0.15, 1), (2.0, 0.5, 2), (4.0, 0.15, 4), (3.0, 1.0, 3)],
    "pfet": [(1.0, 0.15, 1), (2.0, 0.15, 2), (1.5, 0.5, 3)],
    "res": [(0.35, 1.0), (0.69, 3.0), (0.69, 10.0), (1.41, 5.0), (2.85, 2.0)],
    "dummy": [(1.0, 0.15, 1), (2.0, 0.5, 2), (1.5, 0.15, 1)],
}


_BUILT: dict[str, tuple[Path, str, list[str]]] = {}


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_dummy_is_one_piece_at_every_finger_width(kind):
    """A tied dummy's gate contact, columns and bar are one piece of li1 + met1 at every finger
    width on the grid (w = 1.5 um once left the gate contact's li1 0.02 um below the columns: a
    floating gate and an li.3 error, found by the extracted clock-to-Q going singular)."""
    bad = []
    for k in range(0, 80):
        wf = R.snap(0.29 + 0.05 * k)
        ly = P.new_layout()
        c = P.nfet(ly, wf, 0.15, 1, tie=True) if kind == "nfet" else P.pfet(ly, wf, 0.15, 1, tie=True)
        li = db.Region(c.begin_shapes_rec(ly.layer(67, 20))).merged()
        if li.count() != 1:
            bad.append(wf)
    assert not bad, f"dummy li1 in more than one piece at wf = {bad}"


def build_block(kind: str) -> tuple[Path, str, list[str]]:
    """One guarded block per kind, written once per test session: (gds, top, primitive cell names)."""
    if kind in _BUILT:
        return _BUILT[kind]
    ly = P.new_layout()
    cells = []
    for par in CASES[kind]:
        if kind == "nfet":
            cells.append(P.nfet(ly, *par))
        elif kind == "pfet":
            cells.append(P.pfet(ly, *par))
        elif kind == "res":
            cells.append(P.res_high_po(ly, *par))
        else:
            cells.append(P.dummy_nfet(ly, *par))
    top = f"prim_{kind}"
    guard_block(ly, cells, top, nwell=(kind == "pfet"))
    OUT.mkdir(parents=True, exist_ok=True)
    gds = OUT / f"{top}.gds"
    ly.write(str(gds))
    _BUILT[kind] = (gds, top, [c.name for c in cells])
    return _BUILT[kind]


def test_rules_have_ids_and_grid():
    assert R.RULES["poly.2"].value == 0.21
    assert R.RULES["rpm.1a"].value == 1.27
    assert R.snap(0.1234) == 0.125 and R.snap(-0.0026) == -0.005
    for r in R.RULES.values():
        assert r.id and r.value > 0


@pytest.mark.parametrize("kind", list(CASES))
def test_pins_exposed_on_met1(kind):
    ly = P.new_layout()
    c = {"nfet": P.nfet, "pfet": P.pfet, "res": P.res_high_po, "dummy": P.dummy_nfet}[kind](ly, *CASES[kind][0])
    pins = P.pins(c)
    want = {"nfet": {"D", "G", "S"}, "pfet": {"D", "G", "S"}, "res": {"A", "B"}, "dummy": {"B"}}[kind]
    assert set(pins) == want
    m1 = db.Region(c.begin_shapes_rec(ly.find_layer(68, 20)))
    for boxes in pins.values():
        for b in boxes:
            assert min(b.width(), b.height()) >= R.VIA_PAD - 1e-9      # a via1 lands on every pin
            assert (db.Region(b.to_itype(ly.dbu)) - m1).is_empty()     # pin box is drawn met1


@needs_klayout
@pytest.mark.parametrize("kind", list(CASES))
def test_primitives_klayout_drc_clean(kind, capsys):
    gds, top, _ = build_block(kind)
    res = run_klayout_drc(gds, top)
    assert res.passed, res.summary()
    assert capsys.readouterr().out.strip().splitlines()[-1] == f"DRC PASS {top}"


@needs_magic
@pytest.mark.parametrize("kind", list(CASES))
def test_primitives_magic_drc_clean(kind):
    gds, top, _ = build_block(kind)
    res = run_magic_drc(gds, top, verbose=False)
    assert res.passed, res.summary()


def _magic_extract(gds: Path, top: str) -> str:
    d = OUT / f"{top}.ext"
    d.mkdir(parents=True, exist_ok=True)
    script = d / "ext.tcl"
    script.write_text(f"gds read {gds}\nload {top}\nselect top cell\nextract path {d}\nextract all\n"
                      f"ext2spice lvs\next2spice -p {d} -o {d}/{top}.spice\nquit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(pdk.magicrc()), str(script)],
                   cwd=d, capture_output=True, text=True, stdin=subprocess.DEVNULL, env=tool_env(d))
    return (d / f"{top}.spice").read_text()


def _subckt_devices(text: str) -> dict[str, list[str]]:
    out, cur = {}, None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            cur = line.split()[1]
            out[cur] = []
        elif line.startswith(".ends"):
            cur = None
        elif cur and line.startswith("X"):
            out[cur].append(line)
    return out


@needs_magic
@pytest.mark.parametrize("kind", ["nfet", "pfet", "res"])
def test_magic_extracts_kit_devices(kind):
    gds, top, cells = build_block(kind)
    subs = _subckt_devices(_magic_extract(gds, top))
    for c, par in zip(cells, CASES[kind]):
        devs = subs[c]
        if kind == "res":
            w, l = par
            assert len(devs) == 1
            assert f"{pdk.res_model_name(w)} l={l:g}" in devs[0], devs
            continue
        w, l, nf = par
        model = pdk.NFET if kind == "nfet" else pdk.PFET
        assert len(devs) == nf, devs                      # Magic writes one device per finger
        for line in devs:
            assert model in line
            assert float(re.search(r" w=([\d.]+)", line).group(1)) == pytest.approx(w / nf)
            assert float(re.search(r" l=([\d.]+)", line).group(1)) == pytest.approx(l)


# ------------------------------------------------------------------ place + route a small circuit
def diffpair() -> Circuit:
    c = Circuit("t_diffpair", ["INP", "INN", "OUTP", "OUTN", "IBIAS", "VDD", "VSS"])
    c.add(Device("M1", "nfet", ("OUTN", "INP", "TAIL", "VSS"), 2, 0.15, 2, "data"),
          Device("M2", "nfet", ("OUTP", "INN", "TAIL", "VSS"), 2, 0.15, 2, "data"),
          Device("M3", "nfet", ("TAIL", "IBIAS", "VSS", "VSS"), 4, 0.5, 4, "tail"),
          Device("MB", "nfet", ("IBIAS", "IBIAS", "VSS", "VSS"), 1, 0.5, 1, "bias_mirror"),
          Device("MP", "pfet", ("OUTP", "OUTN", "VDD", "VDD"), 1, 0.15, 1, "load"),
          Device("R1", "res", ("VDD", "OUTN", "VSS"), 0.69, 3.0, role="load"),
          Device("R2", "res", ("VDD", "OUTP", "VSS"), 0.69, 3.0, role="load"))
    return c


@pytest.fixture(scope="module")
def routed_diffpair():
    c = diffpair()
    ly, top = layout_circuit(c)
    OUT.mkdir(parents=True, exist_ok=True)
    gds = OUT / f"{top.name}.gds"
    ly.write(str(gds))
    return c, gds, top.name, layout_circuit.last_placement


def _dev(name, nets, role, nf=2, w=2.0):
    return Device(name, "nfet", nets + ("VSS",), w, 0.15, nf, role)


def test_pair_fingers_share_columns():
    """A matched pair sharing a net is planned as one diffusion: other roles in two-finger units
    with every drain column between two fingers; clock/tail roles finger by finger, A B B A."""
    from dicml.layout.place import pair_fingers
    a, b = _dev("M1", ("OUTN", "INP", "TAIL"), "data"), _dev("M2", ("OUTP", "INN", "TAIL"), "data")
    cols, gates, lab, bottom = pair_fingers(a, b)
    assert cols == ["S", "D", "S", "D2", "S"] and gates == ["G", "G", "G2", "G2"]
    assert (lab["D"], lab["D2"], lab["S"], lab["G"], lab["G2"]) == ("OUTN", "OUTP", "TAIL", "INP", "INN")
    assert bottom == {"S", "S2"}
    # four fingers a side: the two-finger units go A B B A, drains still shared
    a4, b4 = _dev("M1", a.nets[:3], "data", nf=4, w=4.0), _dev("M2", b.nets[:3], "data", nf=4, w=4.0)
    cols, gates, _, _ = pair_fingers(a4, b4)
    assert cols == ["S", "D", "S", "D2", "S", "D2", "S", "D", "S"]
    assert gates == ["G", "G", "G2", "G2", "G2", "G2", "G", "G"]
    # the brief's common-centroid pairs
    c, d = _dev("M2", ("ST", "CK", "TAIL"), "clock"), _dev("M3", ("SH", "CKB", "TAIL"), "clock")
    cols, gates, _, _ = pair_fingers(c, d)
    assert gates == ["G", "G2", "G2", "G"] and cols == ["D", "S", "D2", "S", "D"]
    # nothing shared: no single diffusion
    assert pair_fingers(_dev("M5", ("A", "G", "B"), "cascode"), _dev("M6", ("C", "G2", "E"), "cascode")) is None


def clock_pair() -> Circuit:
    c = Circuit("t_ckpair", ["CK", "CKB", "ST", "SH", "IBIAS", "VDD", "VSS"])
    c.add(Device("M2", "nfet", ("ST", "CK", "TAIL", "VSS"), 5, 0.15, 2, "clock"),
          Device("M3", "nfet", ("SH", "CKB", "TAIL", "VSS"), 5, 0.15, 2, "clock"),
          Device("M1", "nfet", ("TAIL", "IBIAS", "VSS", "VSS"), 12, 1.5, 4, "tail"),
          Device("MB", "nfet", ("IBIAS", "IBIAS", "VSS", "VSS"), 3, 1.5, 1, "bias_mirror"),
          Device("R1", "res", ("VDD", "ST", "VSS"), 0.69, 3.0, role="load"),
          Device("R2", "res", ("VDD", "SH", "VSS"), 0.69, 3.0, role="load"))
    return c


def test_common_centroid_and_dummies():
    """The clock pair is one diffusion A B B A (common centroid), with a tied dummy at each end of
    its row (a dummy cell, or a finger of the end cell's own diffusion where its outer column is
    on the rail); every dummy is tied to its rail."""
    c = clock_pair()
    ly, top = layout_circuit(c, verbose=False)
    pl = layout_circuit.last_placement
    ck = [p for p in pl.placed if p.device is not None and p.device.role == "clock"]
    assert len(ck) == 1, [p.name for p in ck]                  # both devices in one cell
    info = P.info(ck[0].cell)
    assert info["gates"] == ["G", "G2", "G2", "G"]
    assert {ck[0].nets[g] for g in ("G", "G2")} == {"CK", "CKB"}
    y = (ck[0].trans * ck[0].cell.dbbox()).center().y
    row = sorted((p for p in pl.placed if p.device is not None and p.device.kind == "nfet"
                  and (p.trans * p.cell.dbbox()).contains(db.DPoint((p.trans * p.cell.dbbox()).center().x, y))),
                 key=lambda p: p.trans.disp.x)
    names = [p.name for p in row]
    assert ck[0].name in names, names

    def dummy_end(p, side):
        """A tied dummy cell, or a cell whose own end-dummy finger faces that end of the row."""
        if p.name.startswith("DUMMY"):
            return True
        ends = P.info(p.cell).get("end_dummies", [False, False])
        mirrored = p.trans.is_mirror()
        return bool(ends[(0 if side == "left" else 1) ^ int(mirrored)])
    assert dummy_end(row[0], "left") and dummy_end(row[-1], "right"), names
    assert all(d.nets == ("VSS",) * 4 for d in pl.dummies if d.kind == "nfet")
    assert all(d.nets == ("VDD",) * 4 for d in pl.dummies if d.kind == "pfet")


@needs_magic
def test_pair_extracts_with_one_shared_drain_column():
    """A two-finger-a-side pair in one diffusion: Magic extracts four devices, and each drain net's
    junction is one contact column shared by two fingers (not two end columns of separate cells)."""
    from dicml.verify.pex import net_parasitics, run_pex
    wf = 2.0
    ly = P.new_layout()
    cell = P.mos_fingers(ly, "nfet", wf, 0.15, ["S", "D", "S", "D2", "S"], ["G", "G", "G2", "G2"])
    top = guard_block(ly, [cell], "t_pairdiff")
    inst = next(top.each_inst())
    for lbl, boxes in P.pins(cell).items():
        b = inst.dcplx_trans * boxes[0]
        top.shapes(ly.layer(68, 16)).insert(b)
        top.shapes(ly.layer(68, 5)).insert(db.DText(lbl, db.DTrans(b.center().x, b.center().y)))
    d = OUT / "pairdiff"
    d.mkdir(parents=True, exist_ok=True)
    gds = d / "t_pairdiff.gds"
    ly.write(str(gds))
    sch = d / "t_pairdiff.spice"
    sch.write_text(".subckt t_pairdiff D D2 G G2 S\n"
                   "XM1 D G S VSUBS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=2\n"
                   "XM2 D2 G2 S VSUBS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=2\n.ends\n")
    r = run_pex(gds, "t_pairdiff", sch, outdir=d / "pex", simulate=False)
    assert r.passed, r.line()
    assert r.n_devices == 4
    text = r.netlist.read_text()
    assert text.count(f" w={wf:g} ") == 4
    par = net_parasitics(text, sch.read_text())
    column = (R.LICON_W + 2 * R.LICON_S_GATE) * wf           # one interior contact column
    for n in ("D", "D2"):
        assert par[n]["ad"] == pytest.approx(column, rel=1e-3), (n, par[n])
    # three source columns: two at the ends, one shared in the middle
    end = (R.DIFF_ENC_LICON_1D + R.LICON_W + R.LICON_S_GATE) * wf
    assert par["S"]["ad"] == pytest.approx(column + 2 * end, rel=1e-3)


@needs_klayout
def test_routed_circuit_klayout_drc_and_guardring(routed_diffpair):
    c, gds, top, pl = routed_diffpair
    assert run_klayout_drc(gds, top, verbose=False).passed
    ly = db.Layout()
    ly.read(str(gds))
    assert check_guard_rings(ly.cell(top)).passed


@needs_magic
def test_routed_circuit_magic_drc_and_ports(routed_diffpair):
    c, gds, top, pl = routed_diffpair
    assert run_magic_drc(gds, top, verbose=False).passed
    text = _magic_extract(gds, top)
    head = next(line for line in text.splitlines() if line.startswith(f".subckt {top} "))
    assert set(head.split()[2:]) == set(c.pins)


@needs_magic
def test_routed_circuit_lvs(routed_diffpair):
    from dicml.verify import lvs
    require_tool("netgen")
    c, gds, top, pl = routed_diffpair
    sch = OUT / f"{top}.spice"
    sch.write_text(layout_netlist(c, pl).spice())
    r = lvs.run_lvs(gds, top, sch, workdir=OUT / "lvs")
    assert r.passed, r.reason


def test_unroutable_net_is_named():
    ly = P.new_layout()
    cell = ly.create_cell("blocked")
    # net A's second pin is walled in by a foreign met1 ring: no free access node
    ta = Terminal("A", "p1", [db.DBox(0.34, 0.34, 1.16, 0.66)])
    tb = Terminal("A", "p2", [db.DBox(4.34, 4.34, 5.16, 4.66)])
    wall = [db.DBox(3.5, 3.5, 6.0, 3.7), db.DBox(3.5, 5.3, 6.0, 5.5),
            db.DBox(3.5, 3.5, 3.7, 5.5), db.DBox(5.8, 3.5, 6.0, 5.5)]
    tc = Terminal("B", "q1", wall)
    # the wall also on met2 so nothing passes over it
    obst = [(1, wall, None)]
    with pytest.raises(RoutingError) as e:
        route(cell, [ta, tb, tc], db.DBox(0, 0, 7, 7), obstacles=obst)
    assert "A" in e.value.nets and "B" not in e.value.nets


# ------------------------------------------------------------------ same-net notches (m1.2)
def _met_space_errors(cell, lp=None) -> int:
    """m1.2-style space + notch errors of the merged (flattened) met1 of `cell`, in Python."""
    from dicml.layout import layers as L
    ly = cell.layout()
    r = db.Region(cell.begin_shapes_rec(ly.find_layer(*(lp or L.MET1))))
    r.merge()
    return r.space_check(int(round(R.M1_S / ly.dbu))).size()


def test_router_pad_near_other_box_of_same_piece():
    """A piece of metal made of several boxes (a tied dummy: S bar, tie column, drain column).

    A pad that overlaps one box of the piece (the drain column) but faces another (the tie column)
    0.135 away makes a notch in the merged polygon: m1.2. The router used to accept it because the
    pad overlapped *some* box of the piece (folded latch, 1 x m1.2).
    """
    g = Grid(db.DBox(0, 0, 6, 4))
    rt = Router(g, ["A"])
    bar = db.DBox(0.415, 0.34, 1.235, 0.66)
    tie_col = db.DBox(0.475, 0.5, 0.705, 3.0)
    drain_col = db.DBox(0.945, 0.92, 1.175, 3.0)
    rt.add_shape(MET1, [bar, tie_col, drain_col], "A")
    assert not rt.usable("A", (MET1, 2, 2))      # (1.0, 1.0): on drain col, 0.135 from tie col
    assert not rt.usable("A", (MET1, 2, 4))      # (1.0, 2.0): same
    assert rt.usable("A", (MET1, 2, 1))          # (1.0, 0.5): inside the bar, adds no metal
    assert rt.usable("A", (MET1, 3, 2))          # (1.5, 1.0): clear of the piece

    # near a column but buried in the bar it rises from: no notch, must stay usable
    rt2 = Router(g, ["A"])
    rt2.add_shape(MET1, [db.DBox(0.34, 0.34, 1.6, 0.66), db.DBox(1.02, 0.5, 1.25, 3.0)], "A")
    assert rt2.usable("A", (MET1, 3, 1))         # (1.5, 0.5): pad sticks out of the bar end


def test_routed_tied_dummy_no_notch():
    """Route a net that has to leave a tied dummy's bar upwards; the drawn met1 has no m1.2 error."""
    ly = P.new_layout()
    cell = ly.create_cell("notch")
    bar = db.DBox(0.415, 0.34, 1.235, 0.66)
    piece = [bar, db.DBox(0.475, 0.5, 0.705, 3.0), db.DBox(0.945, 0.92, 1.175, 3.0)]
    for b in piece:
        cell.shapes(ly.layer(68, 20)).insert(b)
    ta = Terminal("A", "dummy.B", [bar])
    tb = Terminal("A", "far", [db.DBox(3.84, 0.84, 4.66, 1.16)])
    wall = [db.DBox(1.6, 0.0, 2.0, 0.75)]           # foreign metal: the wire cannot stay on y = 0.5
    for b in wall:
        cell.shapes(ly.layer(68, 20)).insert(b)
    tc = Terminal("B", "wall", wall)
    route(cell, [ta, tb, tc], db.DBox(0, 0, 6, 4), obstacles=[(MET1, piece, "A")])
    assert _met_space_errors(cell) == 0


def notch_circuit() -> Circuit:
    """Eleven devices of the folded latch (as sized when the bug was found) whose layout had a VSS
    route land on a tied dummy's drain column 0.135 from its tie column (1 x m1.2)."""
    c = Circuit("t_notch", ["D", "DB", "CK", "CKB", "Q", "QB", "IBIAS", "VDD", "VSS"])
    c.add(Device("M3", "nfet", ("QB", "D", "ST", "VSS"), 2.0, 0.15, 1, "data"),
          Device("M4", "nfet", ("Q", "DB", "ST", "VSS"), 2.0, 0.15, 1, "data"),
          Device("M6", "nfet", ("Q", "QB", "SH", "VSS"), 4.0, 0.15, 2, "hold"),
          Device("MB", "nfet", ("IBIAS", "IBIAS", "VSS", "VSS"), 8.0, 0.5, 4, "bias_mirror"),
          Device("MN0", "nfet", ("PB", "IBIAS", "VSS", "VSS"), 2.0, 0.5, 1, "tail"),
          Device("M1", "pfet", ("GT", "CKB", "PT", "VDD"), 4.0, 0.15, 2, "clock"),
          Device("M2", "pfet", ("GH", "CK", "PT", "VDD"), 4.0, 0.15, 2, "clock"),
          Device("M7", "nfet", ("GT", "GT", "VSS", "VSS"), 2.0, 0.15, 1, "mirror"),
          Device("M8", "nfet", ("GH", "GH", "VSS", "VSS"), 2.0, 0.15, 1, "mirror"),
          Device("M9", "nfet", ("ST", "GT", "VSS", "VSS"), 2.0, 0.15, 1, "fold_tail"),
          Device("M10", "nfet", ("SH", "GH", "VSS", "VSS"), 2.0, 0.15, 1, "fold_tail"))
    return c


@pytest.fixture(scope="module")
def routed_notch():
    c = notch_circuit()
    ly, top = layout_circuit(c, verbose=False)
    OUT.mkdir(parents=True, exist_ok=True)
    gds = OUT / f"{top.name}.gds"
    ly.write(str(gds))
    yield c, gds, top, ly          # keep the layout alive with its cell


def test_notch_circuit_met_spacing(routed_notch):
    from dicml.layout import layers as L
    c, gds, top, ly = routed_notch
    assert _met_space_errors(top) == 0
    assert _met_space_errors(top, L.MET2) == 0


@needs_klayout
@needs_magic
def test_notch_circuit_drc_clean(routed_notch):
    c, gds, top, ly = routed_notch
    k = run_klayout_drc(gds, top.name, verbose=False)
    m = run_magic_drc(gds, top.name, verbose=False)
    assert k.passed, k.summary()
    assert m.passed, m.summary()


# The registered cells (four latches and the bias block) are signed off in tests/test_signoff.py.


# ------------------------------------------------------------------ end dummies in the diffusion
# (wf, l, cols, gates, gate_side, end_dummies): long and short fingers, one or two ends, a pair
END_DUMMY_CASES = [
    (6.5, 1.5, ["S", "D", "S", "D", "S"], ["G"] * 4, {}, (True, True)),
    (6.76, 1.5, ["D", "S"], ["G"], {}, (False, True)),
    (0.8, 1.5, ["S", "D"], ["G"], {}, (True, False)),
    (1.0, 0.15, ["S", "D", "S"], ["G"] * 2, {"G": "left"}, (False, True)),
    (0.42, 0.15, ["S", "D", "S"], ["G"] * 2, {"G": "right"}, (True, False)),
    (2.0, 0.15, ["S", "D", "S", "D2", "S"], ["G", "G", "G2", "G2"], {}, (False, False)),
]


def _end_dummy_block():
    ly = P.new_layout()
    cells = [P.mos_fingers(ly, "nfet", wf, l, cols, gates, gate_side=side, end_dummies=ed)
             for wf, l, cols, gates, side, ed in END_DUMMY_CASES]
    guard_block(ly, cells, "prim_enddummy")
    OUT.mkdir(parents=True, exist_ok=True)
    gds = OUT / "prim_enddummy.gds"
    ly.write(str(gds))
    return gds, "prim_enddummy", [c.name for c in cells]


def test_end_dummies_share_the_rail_column_and_refuse_elsewhere():
    """An end-dummy finger adds one finger pitch (not a dummy cell plus the gap between cells) and
    its outer column takes the end column's (rail) label; a signal end column, a gate contact
    beyond that end or a second gate's strap below are refused."""
    ly = P.new_layout()
    plain = P.mos_fingers(ly, "nfet", 6.5, 1.5, ["S", "D", "S"], ["G"] * 2)
    both = P.mos_fingers(ly, "nfet", 6.5, 1.5, ["S", "D", "S"], ["G"] * 2, end_dummies=(True, True))
    dummy = P.nfet(ly, 6.5, 1.5, 1, tie=True)
    pitch = 1.5 + 2 * R.LICON_S_GATE + R.LICON_W
    grow = both.dbbox().width() - plain.dbbox().width()
    assert grow == pytest.approx(2 * pitch, abs=0.02)
    assert grow < 2 * (dummy.dbbox().width() + 0.3)
    assert P.info(both)["cols"] == ["S", "D", "S"] and P.info(both)["end_dummies"] == [True, True]
    with pytest.raises(ValueError):
        P.mos_fingers(ly, "nfet", 2.0, 0.15, ["S", "D"], ["G"], end_dummies=(False, True))   # D end
    with pytest.raises(ValueError):
        P.mos_fingers(ly, "nfet", 1.0, 0.15, ["S", "D", "S"], ["G"] * 2, gate_side={"G": "left"},
                      end_dummies=(True, False))
    with pytest.raises(ValueError):
        P.mos_fingers(ly, "nfet", 2.0, 0.15, ["S", "D", "S2", "D", "S"], ["G", "G2", "G2", "G"],
                      bottom=("S", "S2"), end_dummies=(True, False))


@needs_klayout
def test_end_dummies_klayout_drc_clean():
    gds, top, _ = _end_dummy_block()
    res = run_klayout_drc(gds, top, verbose=False)
    assert res.passed, res.summary()


@needs_magic
def test_end_dummies_magic_drc_clean_and_extract_tied():
    """Magic: DRC clean; each end dummy extracts as one more device of the finger size with gate,
    drain and source on the end column's net."""
    gds, top, cells = _end_dummy_block()
    res = run_magic_drc(gds, top, verbose=False)
    assert res.passed, res.summary()
    subs = _subckt_devices(_magic_extract(gds, top))
    for c, (wf, l, cols, gates, side, ed) in zip(cells, END_DUMMY_CASES):
        devs = subs[c]
        assert len(devs) == len(gates) + sum(ed), devs
        tied = [d for d in devs if len(set(d.split()[1:4])) == 1]
        assert len(tied) == sum(ed), devs
        for d in devs:
            assert float(re.search(r" w=([\d.]+)", d).group(1)) == pytest.approx(wf)


def test_mirror_reference_kept_apart_from_the_other_rail():
    """The router keeps a mirror's reference net (gate of a D = G device) apart from the rail its
    diode does not sit on: IBIAS of an nfet diode from VDD (not from VSS); and a gate of a VSS-sourced
    nfet (IBIAS: M3, MB) from VDD and from the gate of a pfet diode on VDD (PB, which follows VDD)."""
    from dicml.layout.cells import apart_pairs
    c = diffpair()
    c.add(Device("MPD", "pfet", ("PB", "PB", "VDD", "VDD"), 1, 0.5, 1, "bias_mirror"))
    assert set(apart_pairs(c)) == {("VDD", "IBIAS"), ("PB", "IBIAS"), ("VSS", "PB")}


def test_tail_unit_devices_keep_the_bias_blocks_finger():
    """A VBN-gated device is drawn with the bias block's unit finger (not folded to FOLD_MAX_W):
    folded 6.5 um units carried 8 % less current at the same VBN. Others still fold."""
    from dicml.layout.place import FOLD_MAX_W, fold
    unit = Device("M1", "nfet", ("TAIL", "VBN", "VSS", "VSS"), 26.0, 1.5, 4, "tail")
    assert fold(unit).nf == 4 and fold(unit).w / fold(unit).nf == 6.5
    other = Device("MX", "nfet", ("X", "G", "VSS", "VSS"), 26.0, 1.5, 4, "tail")
    assert fold(other).w / fold(other).nf <= FOLD_MAX_W
