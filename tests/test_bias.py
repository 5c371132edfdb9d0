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
    open_in = _with_device(good, "MIN2", nets=("F2", "VREF", "OT", "VSS"))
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
    assert c.pins == ["IREF"] + [f"IB{k}" for k in range(8)] + ["VDD", "VSS"]
    assert {d.kind for d in c.devices} <= {"nfet", "pfet", "res"}
    text = c.spice()
    assert "sky130_fd_pr__res_high_po_0p69" in text and "\nV" not in text and "\nE" not in text


def test_replica_copies_the_latch(sizes):
    """The replica's load, IBIAS diode and tail are the latch's (designs/conventional.yaml)."""
    from dicml.circuits import registry
    lat = registry.get("conventional").load_sizes()
    assert sizes["res_unit"] == lat["rl"]
    m = lat["mirror"]
    scale = float(lat.get("diode_scale", 1.0))
    assert sizes["latch_diode"]["w"] == pytest.approx(m["w"] * scale) and sizes["latch_diode"]["l"] == m["l"]
    r = int(lat.get("tail_ratio", 4))
    assert (sizes["latch_tail"]["w"], sizes["latch_tail"]["l"], sizes["latch_tail"]["nf"]) == (m["w"] * r, m["l"], r)


def test_op_eight_outputs_near_nominal(sizes, results):
    # nominal IBIAS for a 200 mV single-ended swing on the latch's RL: swing_se / (4 RL) (22.5 µA with
    # RL = 2.22 kΩ; the contract's 25 µA assumes RL = 2 kΩ)
    nominal = bias_psrr.iref_nominal_a(sizes) * 1e6
    ib = results["good"]["ib_ua"]
    assert all(abs(x / nominal - 1) < 0.06 for x in ib), (nominal, ib)
    assert abs(nominal / 25.0 - 1) < 0.15
    assert max(ib) - min(ib) < 1e-3 * nominal                       # identical without mismatch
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
    """BlockBias: one dicml_bias instance, IBIAS nets through ammeters, six IBIAS-like dummies, the
    bench's reference; on the latches' VDD unless made separate (then on its own source)."""
    b = divider.BlockBias(sizes)
    text = b(["ib0", "ib1"], TYPICAL)
    assert text.count("XBKBIAS ") == 1 and ".subckt dicml_bias " in text
    assert "VIBA_ib0 bk_ib0 ib0 0" in text and "VIBA_ib1 bk_ib1 ib1 0" in text
    assert sum(1 for l in text.splitlines() if l.startswith("XBKD")) == 6
    assert " vdd 0 dicml_bias" in text and "VBSUPB" not in text
    sep = b.separate()(["ib0", "ib1"], TYPICAL)
    assert "VBSUPB bk_vdd 0 1.8" in sep and " bk_vdd 0 dicml_bias" in sep
    assert b.ibias_expr("ib1") == "i(VIBA_ib1)" and "dicml_bias" in b.note
    assert divider.make_bias("ideal") is divider.ideal_bias
    with pytest.raises(ValueError, match="9 IBIAS nets"):
        b([f"n{k}" for k in range(9)], TYPICAL)
    d = bias.ibias_dummy(sizes)
    assert d.pins == ["IBIAS", "VSS"] and {x.kind for x in d.devices} == {"nfet"}


def test_loop_break_in_an_extracted_netlist(sizes):
    """break_extracted finds VR by structure (the VDD load not on the IREF-gated cascode's drain,
    through parasitic R) and moves the OTA input gates on it to the new port VRI; a MOS capacitor
    on VR stays."""
    from dicml.benches import bias_loop
    ota, u = sizes["ota_in"], sizes["res_unit"]
    res = f"sky130_fd_pr__res_high_po_0p69 l={u['l']}"
    text = "\n".join([
        ".subckt dicml_bias IREF IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7 VDD VSS",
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
