"""Bias block: operating point, PSRR bench, and planted faults caught by the static tracking check.

Short: four ngspice decks in parallel (about 30 s on 2 cores)."""
from __future__ import annotations

import dataclasses
import math

import pytest

from dicml import BUILD, runner
from dicml.benches import bias_compliance, bias_psrr, divider, swing_tracking
from dicml.circuits import bias
from dicml.circuits.netlist import Circuit
from dicml.corners import TYPICAL, Corner

pytestmark = pytest.mark.filterwarnings("ignore")


def _with_device(circuit: Circuit, name: str, **changes) -> Circuit:
    c = Circuit(circuit.name, list(circuit.pins), [dataclasses.replace(d, **changes) if d.name == name else d
                                                    for d in circuit.devices])
    assert any(d.name == name for d in circuit.devices), name
    return c


@pytest.fixture(scope="module")
def sizes():
    return bias.load_sizes()


@pytest.fixture(scope="module")
def results(sizes):
    good = bias.bias_block(sizes)
    # planted faults: OTA feedback input disconnected from VR (its gate tied to VREF: loop open);
    # reference sink at half width (reference drop halved)
    open_in = _with_device(good, "MIN1", nets=("F1", "VREF", "OT", "VSS"))
    t = sizes["latch_tail"]
    half_ref = _with_device(good, "MNRS", w=t["w"] / 2, nf=t["nf"] // 2)
    decks = [swing_tracking.op_deck(TYPICAL, sizes),
             swing_tracking.op_deck(TYPICAL, sizes, block=open_in),
             swing_tracking.op_deck(TYPICAL, sizes, block=half_ref)]
    decks += bias_psrr.ac_decks([TYPICAL], sizes, "schematic", "standin")
    decks += bias_compliance.decks([TYPICAL, WORST_COMPLIANCE], sizes)
    res = runner.run(decks)
    return {"good": swing_tracking.op_summary(res[0]), "open_in": res[1], "half_ref": swing_tracking.op_summary(res[2]),
            "psrr": res[3], "compliance": res[4:6]}


# low supply, cold, slow: the highest pin voltage against the lowest VDD
WORST_COMPLIANCE = Corner("ss", 1.62, -40)


def test_block_netlist(sizes):
    c = bias.bias_block(sizes)
    assert c.name == "dicml_bias"
    assert c.pins == ["IREF"] + [f"VBN{k}" for k in range(8)] + ["VDD", "VSS"]
    assert {d.kind for d in c.devices} <= {"nfet", "pfet", "res"}
    text = c.spice()
    assert "sky130_fd_pr__res_high_po_0p69" in text and "\nV" not in text and "\nE" not in text


def test_replica_copies_the_latch(sizes):
    """The replica's load, tail and tail unit are the latch's (designs/conventional.yaml); the
    reference diode and the replica tail are made of that unit."""
    from dicml.circuits import registry
    lat = registry.get("conventional").load_sizes()
    assert sizes["res_unit"] == lat["rl"]
    m = lat["mirror"]
    assert sizes["tail_unit"] == {"w": m["w"], "l": m["l"], "nf": 1}
    dev = {d.name: d for d in bias.bias_block(sizes).devices}
    assert (dev["MNREF"].w, dev["MNREF"].l) == (m["w"], m["l"])
    assert (dev["MRT"].w, dev["MRT"].l, dev["MRT"].nets[1]) == (sizes["latch_tail"]["w"], m["l"], "VBNM")
    r = int(lat.get("tail_ratio", 4))
    assert (sizes["latch_tail"]["w"], sizes["latch_tail"]["l"], sizes["latch_tail"]["nf"]) == (m["w"] * r, m["l"], r)


def test_op_eight_outputs_near_nominal(sizes, results):
    # nominal unit current for the target single-ended swing on the latch's RL: swing_se / (4 RL); a
    # stand-in's tail is 4 units (the conventional latch's tail)
    nominal = bias_psrr.iref_nominal_a(sizes) * 1e6
    assert abs(nominal / 25.0 - 1) < 0.15
    tails = results["good"]["tail_ua"]
    assert all(abs(x / (4 * nominal) - 1) < 0.08 for x in tails), (nominal, tails)
    assert max(tails) - min(tails) < 1e-3 * nominal                 # identical without mismatch
    vbn = results["good"]["vbn_mv"]
    assert max(vbn) - min(vbn) < 0.01 and 400 < vbn[0] < 1000, vbn  # gates only: no DC drop in the tree
    assert swing_tracking.static_tracking_ok(results["good"]), results["good"]
    # RL vs its nominal estimate, and the reference sink's compression: its drain sits at ~0.4 V under
    # the pin-gated cascode (the pin must stay >= 0.25 V below VDD), so it carries 3.74 instead of
    # 3.90 x IREF (-4 %); static drop 395 vs 424 mV at tt. The latch swing itself is held by the
    # swing_tracking row (the target swing_se_mv was set from it).
    assert abs(results["good"]["swing_rep_mv"] / (2 * sizes["swing_se_mv"]) - 1) < 0.09


def test_psrr_measured(results):
    r = results["psrr"]
    v = r.value("psrr10m")
    assert math.isfinite(v) and 10 < v < 80
    p = bias_psrr.write_plot([("tt", *__import__("numpy").loadtxt(r.file("psrr.txt"))[:, :2].T)],
                             BUILD / "plots" / "bias_psrr_test.png")
    assert p.exists() and p.stat().st_size > 1000


def test_fault_reference_halved_fails_tracking(results):
    s = results["half_ref"]
    assert not swing_tracking.static_tracking_ok(s), s
    assert s["swing_rep_mv"] < 300


def test_fault_input_open_fails_tracking(results):
    r = results["open_in"]
    try:
        s = swing_tracking.op_summary(r)
    except runner.SimError:
        return                                     # no valid operating point at all: caught
    assert not swing_tracking.static_tracking_ok(s), s


def test_iref_pin_leaves_a_pfet_source_its_headroom(results):
    """The IREF pin (current sourced into it from VDD) sits well inside the rails: >= 0.25 V below
    VDD at tt and at the worst corner (the former diode stack put it at 1.78 V, above 1.62 V)."""
    for corner, r in zip((TYPICAL, WORST_COMPLIANCE), results["compliance"]):
        vpin = r.value("vpin")
        assert 0.5 < vpin < corner.vdd - 0.25, (corner, vpin)
        assert 15e-6 < abs(r.value("ipin")) < 35e-6


def test_block_bias_feeds_the_bench_nets_and_loads_the_spare_outputs(sizes):
    """BlockBias: one dicml_bias instance driving the bench's VBN nets directly, six VBN-like dummies
    (a tail gate each), the bench's reference; on the latches' VDD unless made separate (then on its
    own source)."""
    b = divider.BlockBias(sizes)
    text = b(["vbn0", "vbn1"], TYPICAL)
    assert text.count("XBKBIAS ") == 1 and ".subckt dicml_bias " in text
    assert "XBKBIAS bk_iref vbn0 vbn1 bk_spare2" in text
    assert sum(1 for l in text.splitlines() if l.startswith("XBKD")) == 6
    assert " vdd 0 dicml_bias" in text and "VBSUPB" not in text
    sep = b.separate()(["vbn0", "vbn1"], TYPICAL)
    assert "VBSUPB bk_vdd 0 1.8" in sep and " bk_vdd 0 dicml_bias" in sep
    assert "dicml_bias" in b.note
    assert divider.make_bias("ideal") is divider.ideal_bias
    with pytest.raises(ValueError, match="9 VBN nets"):
        b([f"n{k}" for k in range(9)], TYPICAL)
    d = bias.vbn_dummy(sizes)
    assert d.pins == ["VBN", "VSS"] and {x.kind for x in d.devices} == {"nfet"}


def test_ideal_bias_is_a_bench_diode_of_one_tail_unit():
    """The ideal bias: 25 µA from its own supply into a diode-connected nfet of 1.04 tail units (the
    former in-latch diode) per VBN net."""
    text = divider.ideal_bias(["vbn0"], TYPICAL)
    u = bias.tail_unit()
    assert "IREF_vbn0 vbsup vbn0 2.5e-05" in text
    w = round(u["w"] * divider.IDEAL_DIODE_UNITS, 4)
    assert f"XDREF_vbn0 vbn0 vbn0 0 0 sky130_fd_pr__nfet_01v8 w={w:g} l={u['l']:g} nf=1" in text


def test_retired_keys_are_refused(tmp_path):
    """A bias.yaml of the former current-output block, or a latch sizes file with the retired
    diode keys, is refused naming the key."""
    import yaml
    from dicml.circuits import latches
    s = yaml.safe_load(bias.DESIGN.read_text())
    s["p_top"] = {"w": 12, "l": 2}
    f = tmp_path / "bias.yaml"
    f.write_text(yaml.safe_dump(s))
    with pytest.raises(ValueError, match="p_top"):
        bias.load_sizes(f)
    with pytest.raises(ValueError, match="diode_scale"):
        latches.check_sizes({"diode_scale": 1.04}, "x.yaml")


def test_loop_break_in_an_extracted_netlist(sizes):
    """break_extracted finds VR by structure (the VDD load not on the IREF-gated cascode's drain,
    through parasitic R) and moves the OTA input gates on it to the new port VRI; a MOS capacitor
    on VR stays."""
    from dicml.benches import bias_loop
    ota, u = sizes["ota_in"], sizes["res_unit"]
    res = f"sky130_fd_pr__res_high_po_0p69 l={u['l']}"
    text = "\n".join([
        ".subckt dicml_bias IREF VBN0 VBN1 VBN2 VBN3 VBN4 VBN5 VBN6 VBN7 VDD VSS",
        f"X0 VDD a_ref# VSS {res}",
        f"X1 VDD a_vr# VSS {res}",
        "X4 a_ref# IREF.n1 rs VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5",
        "R9 IREF IREF.n1 3.5",
        "X5 a_vr#.n1 nrc rt VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5",
        "X6 VSS a_vr# VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2",
        "R1 a_vr# a_vr#.n1 12.5",
        f"X2 f2 a_vr#.n1 ot VSS sky130_fd_pr__nfet_01v8 w=4 l={ota['l']}",
        f"X3 f1 a_ref# ot VSS sky130_fd_pr__nfet_01v8 w=4 l={ota['l']}",
        ".ends dicml_bias", ""])
    out = bias_loop.break_extracted(text, sizes)
    assert out.splitlines()[0].endswith(" VSS a_vr# VRI") and ".subckt dicml_bias_lb " in out
    assert "X2 f2 VRI ot" in out and "X3 f1 a_ref# ot" in out and ".ends dicml_bias_lb" in out
    assert "X6 VSS a_vr# VSS VSS" in out
    with pytest.raises(ValueError, match="VDD loads"):
        bias_loop.break_extracted(text.replace("X4 a_ref# IREF.n1", "X4 a_ref# nrc"), sizes)
