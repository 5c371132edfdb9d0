"""PEX tooling (dicml.verify.pex): Magic R-C extraction, port order, units, ngspice op check.

Test cells are drawn by tests/test_lvs.py's klayout.db helpers, written under build/test/pex/.
"""
from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import needs, require_module

require_module("klayout.db")

from dicml.verify import pex  # noqa: E402
from dicml.verify.lvs import VerifyError, subckt_pins  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_lvs import (BUILD, REPO, draw_nfet, draw_pair, draw_res, needs_tools, nfet_circuit,  # noqa: E402
                      pair_circuit, res_circuit, write_gds, write_sch)

needs_ngspice = needs("ngspice")


def case_dir(name: str) -> Path:
    d = BUILD / "pex" / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def pex_case(name, draw, draw_kw, circuit, bias):
    d = case_dir(name)
    gds = write_gds(d / f"{circuit.name}.gds", draw, circuit.name, **draw_kw)
    sch = write_sch(d / f"{circuit.name}.spice", circuit)
    return pex.run_pex(gds, circuit.name, sch, outdir=d / "out", bias=bias), sch


@needs_tools
@needs_ngspice
def test_nfet_pex_port_order_counts_and_op():
    r, sch = pex_case("nfet", draw_nfet, dict(nf=2), nfet_circuit("pnfet", w=2.0, nf=2),
                      bias=dict(D=1.8, G=1.2, S=0, B=0))
    assert r.passed, r.line()
    text = r.netlist.read_text()
    # same name and port order as the schematic (Magic itself wrote "G S D B")
    assert subckt_pins(text, "pnfet") == ["D", "G", "S", "B"] == r.ports
    assert r.n_devices == 2 and r.n_r > 0 and r.n_c > 0
    assert r.models == {"sky130_fd_pr__nfet_01v8": 2}
    assert not r.unit_fix  # Magic writes µm already (ext2spice scale off in the kit magicrc)
    assert " w=1 " in text and " l=0.15" in text
    # the drain current agrees with the schematic within the parasitic-R drop (units are right:
    # w=1e-6 would give ~0 A, w in metres read as µm would be 1e6 times too large)
    i_pex, i_sch = r.sim_currents["D"], r.sch_currents["D"]
    assert i_sch < -1e-4
    assert 0.7 < i_pex / i_sch <= 1.0 + 1e-6, (i_pex, i_sch)
    assert r.line().startswith("PEX PASS pnfet:")


@needs_tools
@needs_ngspice
def test_res_pex_value():
    r, _ = pex_case("res", draw_res, dict(w=0.69, lb=4.0), res_circuit("pres", w=0.69, l=4.0),
                    bias=dict(A=1.0, B=0.0, SUB=0.0))
    assert r.passed, r.line()
    assert r.models == {"sky130_fd_pr__res_high_po_0p69": 1}
    assert "sky130_fd_pr__res_high_po_0p69 l=4" in r.netlist.read_text()
    i_pex, i_sch = r.sim_currents["A"], r.sch_currents["A"]
    assert abs(i_pex / i_sch - 1) < 0.1, (i_pex, i_sch)


@needs_tools
@needs_ngspice
def test_hierarchical_pair_is_flattened():
    r, _ = pex_case("pair", draw_pair, {}, pair_circuit("ppair"),
                    bias=dict(D1=1.8, D2=1.8, G1=1.2, G2=1.0, S=0, B=0))
    assert r.passed, r.line()
    text = r.netlist.read_text()
    assert text.lower().count(".subckt") == 1
    assert r.ports == ["D1", "G1", "D2", "G2", "S", "B"]
    assert r.n_devices == 4 and r.n_r > 10 and r.n_c > 10


@needs_tools
def test_port_mismatch_fails():
    d = case_dir("ports")
    gds = write_gds(d / "pp.gds", draw_pair, "pp", drop_pin="G2")
    sch = write_sch(d / "pp.spice", pair_circuit("pp"))
    r = pex.run_pex(gds, "pp", sch, outdir=d / "out", simulate=False)
    assert not r.passed and "G2" in r.reason, r.line()
    assert not r.netlist.exists()


# Magic's negative junction share (seen on the bias block: `X3 ... as=-76.7 ps=-329.7` on a VSS dummy)
RAW_NEG = """* NGSPICE file created from t.ext - technology: sky130A

.subckt t D G VSS
X0 D G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.2 as=0.6 ps=4.2 w=2 l=0.15
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=-76.7 ps=-329.7 w=2 l=0.15
.ends
"""


@needs()     # the kit (model names)
def test_postprocess_clamps_negative_junction_on_a_shorted_terminal():
    """A negative as/ps on a terminal that sits on the device's own body net (a tied dummy) is
    clamped to 0 and reported: that junction is shorted, its capacitance changes nothing."""
    text, st = pex.postprocess(RAW_NEG, "t", ["D", "G", "VSS"])
    x3 = next(ln for ln in text.splitlines() if ln.startswith("X3 "))
    assert "as=0" in x3.split() and "ps=0" in x3.split() and "ad=0.4" in x3, x3
    assert "-76.7" not in text and "-329.7" not in text
    assert len(st["clamped"]) == 1 and st["clamped"][0].startswith("X3:")
    assert "as=-76.7" in st["clamped"][0] and "ps=-329.7" in st["clamped"][0]
    x0 = next(ln for ln in text.splitlines() if ln.startswith("X0 "))
    assert "as=0.6" in x0 and "ad=0.6" in x0


@needs()     # the kit (model names)
def test_postprocess_fails_on_negative_junction_of_a_signal_net():
    """The same on a signal terminal (drain on D, body VSS) cannot be repaired: the true share is
    unknown and a clamp would hide capacitance, so the extraction fails and names the device."""
    bad = RAW_NEG.replace("X0 D G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.2",
                          "X0 D G VSS VSS sky130_fd_pr__nfet_01v8 ad=-0.6 pd=-4.2")
    with pytest.raises(VerifyError, match=r"negative junction ad=-0.6 on X0 \(drain net D"):
        pex.postprocess(bad, "t", ["D", "G", "VSS"])
    # a suffixed body node (extresist) is still the body net
    ok = RAW_NEG.replace("X3 VSS VSS VSS VSS", "X3 VSS.t2 VSS VSS.n1 VSS")
    text, st = pex.postprocess(ok, "t", ["D", "G", "VSS"])
    assert len(st["clamped"]) == 1


@needs_tools
def test_cli():
    d = case_dir("cli")
    gds = write_gds(d / "pcli.gds", draw_nfet, "pcli", nf=2)
    sch = write_sch(d / "pcli.spice", nfet_circuit("pcli"))
    p = subprocess.run([sys.executable, "-m", "dicml.verify.pex", "--gds", str(gds), "--top", "pcli",
                        "--schematic", str(sch), "--outdir", str(d / "out"), "--no-sim"],
                       capture_output=True, text=True, cwd=REPO)
    assert p.returncode == 0, p.stdout + p.stderr
    assert p.stdout.strip().splitlines()[-1].startswith("PEX PASS pcli:")


# ------------------------------------------------------------------ post-processing (no tools)

RAW = """* NGSPICE file created from t.ext - technology: sky130A

.subckt t G S D B
X0 D.t0 G S B sky130_fd_pr__nfet_01v8 ad=5.3e-13 pd=3.06e-06 as=5.3e-13 ps=3.06e-06 w=1e-06 l=1.5e-07
R0 D D.t0 12.5
C0 G D 0.05f
C1 D B 0.1f $ **FLOATING
.ends
"""


@needs()     # the kit (model names)
def test_postprocess_si_units_and_order():
    text, st = pex.postprocess(RAW, "t", ["D", "G", "S", "B"])
    assert ".subckt t D G S B" in text
    assert st["n_r"] == 1 and st["n_c"] == 2 and st["n_dev"] == 1
    assert abs(st["c_ff"] - 0.15) < 1e-9
    assert "w=1 " in text and "l=0.15" in text and "ad=0.53" in text and "pd=3.06" in text
    assert st["unit_fix"]


@needs()     # the kit (model names)
def test_postprocess_rejects_unknown_model_and_bad_ports():
    bad = RAW.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8")
    with pytest.raises(VerifyError, match="not defined"):
        pex.postprocess(bad, "t", None)
    with pytest.raises(VerifyError, match="missing in layout: Q"):
        pex.postprocess(RAW, "t", ["D", "G", "S", "B", "Q"])


@needs_tools
@needs_ngspice
def test_finger_forms_in_ngspice():
    """Magic extracts fingers as separate w=<finger> devices. In the combined lib, `w=<total> nf=N`
    is not the same as N parallel w=<finger> devices (at l=0.5: about -12 % drain current), while
    `w=<finger> nf=1 m=N` is. Simulates Magic's device-only (LVS) netlist of a 4-finger nfet against
    both schematic forms; the PEX adds the wiring R on top (about -9 % in this li1-only cell)."""
    from dicml.verify import lvs
    d = case_dir("forms")
    gds = write_gds(d / "pm.gds", draw_nfet, "pm", nf=4, wf=1.0, l=0.5)
    forms = {"m": "w=1 l=0.5 nf=1 m=4", "nf": "w=4 l=0.5 nf=4"}
    for k, params in forms.items():
        (d / f"{k}.spice").write_text(f".subckt pm D G S B\nXM1 D G S B sky130_fd_pr__nfet_01v8 {params}\n.ends pm\n")
    r = lvs.run_lvs(gds, "pm", d / "m.spice", workdir=d / "lvs")
    assert r.passed, r.line()
    assert lvs.run_lvs(gds, "pm", d / "nf.spice", workdir=d / "lvs_nf").passed
    ports = ["D", "G", "S", "B"]
    bias = dict(D=1.8, G=1.2, S=0, B=0)
    cur = {}
    for k, inc, order in (("layout", r.layout_netlist, r.layout_ports),  # Magic's own port order
                          ("m", d / "m.spice", ports), ("nf", d / "nf.spice", ports)):
        deck = d / f"op_{k}.sp"
        deck.write_text(pex.op_deck("pm", order, inc.resolve(), bias=bias))
        cur[k] = pex.run_op(deck, order)["D"]
    print("drain currents:", cur)
    assert abs(cur["m"] / cur["layout"] - 1) < 0.005, cur
    p = pex.run_pex(gds, "pm", d / "m.spice", outdir=d / "pex", bias=bias)
    assert p.passed, p.line()
    assert 0.8 < p.sim_currents["D"] / cur["layout"] <= 1.0, (p.sim_currents, cur)


# ------------------------------------------------------------------ the winning latch's parasitics

# Bounds on the extracted wiring C (fF, to every other net and the substrate) of the conventional
# latch's critical nets, set from the layout of this change with room for resizing (measured at
# the time: Q 3.72, QB 4.04, ST 2.75, SH 3.12, TAIL 2.72 fF; before it, Q 10.6 and QB 8.3 fF).
# TAIL is not bounded: its C costs no clock-to-Q
# (deleting it from the extracted netlist moved nothing), and a larger mirror gives it more
# (4.2 fF at mirror unit 6.5 um).
WIRING_C_BOUND_FF = {"Q": 4.5, "QB": 4.5, "ST": 4.0, "SH": 4.0}


@needs_tools
def test_conventional_latch_wiring_c_and_drain_junction_bounds():
    """The conventional latch as `make gds` builds it: the wiring C of Q, QB and the pair / tail
    source nodes stays under WIRING_C_BOUND_FF, and the output drain junction is no more than one
    contact column per two fingers (the columns shared), as the kit rules draw them."""
    from dicml.circuits.registry import TOPOLOGIES
    from dicml.layout import rules as R
    from dicml.layout.cells import build
    from dicml.layout.place import fold
    d = case_dir("conventional")
    gds, top = build("conventional", d)
    r = pex.run_pex(gds, top, gds.with_suffix(".spice"), outdir=d / "out", simulate=False)
    assert r.passed, r.line()
    par = pex.net_parasitics(r.netlist.read_text(), gds.with_suffix(".spice").read_text())
    for net, bound in WIRING_C_BOUND_FF.items():
        assert par[net]["c_ff"] <= bound, f"{net}: wiring C {par[net]['c_ff']:.2f} fF > {bound} fF"
    # the tail gate bias keeps away from VDD (cells.apart_pairs): 0.5 fF from a VDD route beside
    # the (then) mirror's gate strap cost 0.27 % of line rejection at ss:1.62:125
    assert par["VBN"]["to"].get("VDD", 0.0) <= 0.15, par["VBN"]["to"]
    circ = TOPOLOGIES["conventional"].circuit()
    col = R.LICON_W + 2 * R.LICON_S_GATE
    end = R.DIFF_ENC_LICON_1D + R.LICON_W + R.LICON_S_GATE
    for net in ("Q", "QB"):
        shared = 0.0
        for dv in (fold(x) for x in circ.devices if x.kind == "nfet" and x.nets[0] == net):
            wf = dv.w / dv.nf
            shared += (dv.nf // 2) * col * wf + (dv.nf % 2) * end * wf
        assert par[net]["ad"] <= shared * (1 + 1e-3), (net, par[net]["ad"], shared)
