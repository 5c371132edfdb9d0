"""Latch topologies: every registered topology builds, keeps the pin contract and the allowed device
set, and simulates an operating point at tt; the conventional latch divides by 2 at tt."""
import re

import pytest

from dicml import pdk, runner
from dicml.benches import divider, toggle
from dicml.circuits import registry
from dicml.circuits.latches import PINS
from dicml.corners import Corner
from dicml.spec import load_spec

TOPOS = sorted(registry.TOPOLOGIES)
ALLOWED = {pdk.NFET, pdk.PFET} | {pdk.res_model_name(w) for w in pdk.RES_HIGH_PO_WIDTHS_UM}
ROLES = {"tail", "clock", "data", "hold", "load", "bias_mirror", "bias_feed", "mirror", "fold_tail", "equalizer", "boost",
         "bleed"}
TT = Corner("tt", 1.8, 27)


@pytest.mark.parametrize("name", TOPOS)
def test_builds_with_contract(name):
    c = registry.get(name).circuit()
    assert c.name == f"dicml_latch_{name}"
    assert c.pins == PINS
    assert not c.instances
    for d in c.devices:
        assert d.model in ALLOWED, d
        assert d.role in ROLES, d
        if d.kind == "nfet":
            assert d.nets[3] == "VSS"
        if d.kind == "pfet":
            assert d.nets[3] == "VDD"
    roles = {d.role for d in c.devices}
    assert {"tail", "clock", "data", "hold", "load"} <= roles
    # the VBN contract: VBN only gates nfets (no diode on it inside the latch: the bias block's
    # output, or the bench's ideal bias, defines it)
    on_vbn = [d for d in c.devices if "VBN" in d.nets]
    assert on_vbn and all(d.kind == "nfet" and d.nets[1] == "VBN" and d.nets[0] != "VBN" for d in on_vbn), on_vbn
    text = c.spice()
    assert not re.search(r"^\s*[VIEGBHFS]", text, re.M), "ideal element inside a latch"


@pytest.mark.parametrize("name", TOPOS)
def test_op_at_tt(name):
    res = runner.run([runner.Deck(f"test op {name}", divider.op_deck(name, TT))], progress=False)[0]
    ivss = res.value("ivss0")           # all tails (the ideal bias's bench diode returns to ground, not VSS0)
    # A sanity bound on the static op point, not the row's figure: tail_current is the mean over 8
    # clock periods while toggling, held to the row's `max` (95 µA, the brief's less the 5 % margin)
    # by the swing bench. Here the op at tt is held to the brief's own figure (brief_max, 100 µA): the
    # conventional latch's op draws 98.8 µA, within the brief but above the margin limit.
    tail = load_spec().rows["tail_current"]
    assert 60e-6 < ivss <= tail.brief_max * 1e-6, \
        f"{name}: tail current {1e6*ivss:.1f} µA, above row tail_current's brief {tail.brief_text()}"
    vq, vqb = res.value("q"), res.value("qb")
    assert vq > vqb + 0.1, f"{name}: track with D high must give Q high (q={vq:.3f}, qb={vqb:.3f})"


def test_conventional_divides_by_two_at_tt():
    (m,) = toggle.run("conventional", ["tt"], short=True)
    assert m.row == "toggle_2ghz" and m.value == 0, m


@pytest.mark.parametrize("nf", [1, 2, 4])
def test_schematic_mos_lines_carry_shared_diffusion_junctions(nf):
    """Pre-layout junction estimate: nf fingers sharing S D S ... columns. Totals over the m=nf
    instances give int((nf+1)/2) drain and int(nf/2)+1 source columns of DIFF_COLUMN_UM."""
    from dicml.circuits.netlist import DIFF_COLUMN_UM, Device
    line = Device("M1", "nfet", ("d", "g", "s", "VSS"), 2.0 * nf, 0.15, nf).spice()
    p = {k: float(v) for k, v in re.findall(r"\b(ad|as|pd|ps|m)=([0-9.e+-]+)", line)}
    assert p["m"] == nf
    assert p["ad"] * nf == pytest.approx((nf + 1) // 2 * 2.0 * DIFF_COLUMN_UM, rel=1e-3)
    assert p["as"] * nf == pytest.approx((nf // 2 + 1) * 2.0 * DIFF_COLUMN_UM, rel=1e-3)
    assert p["pd"] * nf == pytest.approx(2 * ((nf + 1) // 2) * (2.0 + DIFF_COLUMN_UM), rel=1e-3)
    assert 0.27 < DIFF_COLUMN_UM < 0.3      # licon.1 + 2 x licon.11


def test_a_finger_below_the_kits_bins_is_refused():
    from dicml.circuits.netlist import Device
    with pytest.raises(ValueError, match="below the kit's smallest 0.42/0.15"):
        Device("MKH", "nfet", ("SH", "VBN", "VSS", "VSS"), 0.37, 1.5, 1)
    Device("MKH", "nfet", ("SH", "VBN", "VSS", "VSS"), 0.42, 1.5, 1)


def test_vbn_contract_refuses_a_foreign_length():
    """A VBN-gated device at another length than the bias block's tail unit carries an undefined
    current at VBN: circuit() refuses it, naming the device."""
    topo = registry.get("conventional")
    s = dict(topo.load_sizes())
    s["mirror"] = dict(s["mirror"], l=1.0)
    with pytest.raises(ValueError, match="VBN-gated device M1"):
        topo.circuit(s)


def test_threshold_flavour_only_for_nfets_and_named_in_the_model():
    from dicml.circuits.netlist import Device
    assert Device("M2", "nfet", ("d", "g", "s", "VSS"), 2.0, 0.15, 1, "clock", "lvt").model == "sky130_fd_pr__nfet_01v8_lvt"
    assert Device("M2", "nfet", ("d", "g", "s", "VSS"), 2.0, 0.15).model == "sky130_fd_pr__nfet_01v8"
    with pytest.raises(ValueError, match="threshold flavour 'lvt' for a pfet"):
        Device("MP", "pfet", ("d", "g", "s", "VDD"), 2.0, 0.15, 1, "x", "lvt")
    with pytest.raises(ValueError, match="threshold flavour 'hvt'"):
        Device("M2", "nfet", ("d", "g", "s", "VSS"), 2.0, 0.15, 1, "clock", "hvt")


def test_tail_clamp_option_adds_m8_from_the_tail_into_the_hold_source():
    topo = registry.get("conventional")
    s = dict(topo.load_sizes())
    assert "M8" not in {d.name for d in topo.circuit().devices}      # the committed sizes do not use it
    s["tail_clamp"] = {"w": 1.0, "l": 0.15, "nf": 1}
    m8 = {d.name: d for d in topo.circuit(s).devices}["M8"]
    assert (m8.nets, m8.w, m8.l, m8.vt) == (("SH", "VDD", "TAIL", "VSS"), 1.0, 0.15, "")
