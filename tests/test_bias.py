"""Bias block: operating point, PSRR bench, and planted faults caught by the static tracking check.

Short: four ngspice decks in parallel (about 30 s on 2 cores)."""
from __future__ import annotations

import dataclasses
import math

import pytest

from dicml import BUILD, runner
from dicml.benches import bias_psrr, swing_tracking
from dicml.circuits import bias
from dicml.circuits.netlist import Circuit
from dicml.corners import TYPICAL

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
    res = runner.run(decks)
    return {"good": swing_tracking.op_summary(res[0]), "open_in": res[1], "half_ref": swing_tracking.op_summary(res[2]),
            "psrr": res[3]}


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
    assert abs(results["good"]["swing_rep_mv"] / (2 * sizes["swing_se_mv"]) - 1) < 0.06   # RL vs its nominal estimate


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
