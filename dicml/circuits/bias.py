"""The replica-bias block `dicml_bias`: pins IREF VBN0..VBN7 VDD VSS.

It distributes a VOLTAGE, the latch tail gate bias VBN (Maneatis-style replica bias): a loop sets the
gate voltage of a replica of the latch tail so that the replica's load drop Iss*RL equals a reference
drop made from IREF; the latch tails are gated by that voltage directly. The whole path from the loop
to a latch tail is nfet gates and VSS-referenced capacitors, so VDD reaches the tail current only
through the tail's own drain (the latch's line rejection), not through the bias.

Principle (sizes in designs/bias.yaml):

* Quiet reference stack: IREF (about 23 µA, sourced into the pin) flows through ncr_units latch
  loads' worth of res_high_po into a diode-connected tail unit MNREF (node RD). RD gates the nfet
  copies (OTA tail, PB leg, reference sink) and the OTA mirror cascodes; the IREF pin (top of the
  resistors) gates the reference cascode, the tap NRC the replica cascode. The pin sits a diode Vgs
  plus ncr_units*IREF*RL above VSS (1.25-1.33 V), so a reference source on VDD keeps >= 0.29 V of
  compliance at 1.62 V (bench iref_compliance).
* Reference leg: a copy of the latch tail (tail_ratio units, gate RD) under an nfet cascode (gate:
  the pin) sinks tail_ratio*IREF through one latch load RL: VREF = VDD - 4*IREF*RL.
* Replica leg: a copy of the latch tail gated by VBN (the amplifier's output) under a cascode of the
  same size (gate NRC, ncr_gap units lower, so its drain sits near the real latch tail's), through one
  RL: VR = VDD - Iss*RL. Both amplifier inputs see the same R, the same C and the same supply.
* A folded-cascode OTA (nfet pair at the VDD-200 mV common mode: |Vth,p| ~ 1 V rules out a pfet pair;
  pfet sources and fold cascodes gated by PB, a cascoded nfet mirror with its cascode gates at RD)
  compares VR with VREF; its output is the main VBN node (VBNM). VR high (too little tail current)
  -> VBN rises. The loop holds Iss*RL = 4*IREF*RL, i.e. swing = 8*IREF*RL; with IREF a bandgap
  current V_BG/R_poly (as the benches model it) the swing is sheet-resistance free.
* Compensation: the nfet MOS capacitor c_comp on VBNM (to VSS) is the dominant pole and holds VBNM
  to VSS above the loop bandwidth (the OTA output is a high impedance).
* Distribution tree: VBNM -> eight branches, each a res_high_po (filter_r) into its own output pin
  VBNk with an nfet MOS capacitor (filter_c) to VSS: a first-order low-pass of a few MHz, so one
  latch's tail-gate kick (its drain swings at the clock) is filtered before it reaches VBNM and the
  other branches, and supply/ground noise on VBNM is filtered on the way out. No DC current flows in
  the branches (gates only), so they add no DC error.
* VDD-referenced bias PB: an RD copy into a pfet diode; it gates the OTA pfet sources and fold cascodes.
* Start-up: no zero-current state (with VBN = 0 the replica carries nothing, VR = VDD > VREF, so
  VBN rises); the reference stack and the cascode gates need only IREF. bias_startup checks it.

Only nfet_01v8, pfet_01v8 and res_high_po devices; no ideal element inside.
"""
from __future__ import annotations

from pathlib import Path

import yaml

from dicml import ROOT
from dicml.circuits.netlist import Circuit, Device

NAME = "dicml_bias"
N_OUT = 8
PINS = ["IREF"] + [f"VBN{k}" for k in range(N_OUT)] + ["VDD", "VSS"]
DESIGN = ROOT / "designs" / "bias.yaml"
UNIT_CURRENT_NOMINAL_A = 25e-6   # one tail unit at VBN


LATCH = "conventional"     # the latch whose bias input the replica copies (designs/<LATCH>.yaml)


def latch_copy(topology: str = LATCH, latch_sizes: dict | None = None) -> dict:
    """The replica's copy of one latch: its load RL (`res_unit`), its tail (`latch_tail`, device M1)
    and one tail unit (`tail_unit`: one finger of M1, the device VBN is defined on), taken from the
    devices of the latch circuit itself, so the copy follows designs/<topology>.yaml (mirror unit,
    tail_ratio, rl) without retyping."""
    from dicml.circuits import registry  # noqa: PLC0415 (registry -> latches; bias is below neither)
    topo = registry.get(topology)
    lat = topo.build(latch_sizes if latch_sizes is not None else topo.load_sizes())
    dev = {d.name: d for d in lat.devices}
    missing = [n for n in ("RL1", "M1") if n not in dev]
    if missing:
        raise KeyError(f"latch {topology}: no device(s) {missing} to copy (load RL1, tail M1)")

    def mos(d):
        return {"w": float(d.w), "l": float(d.l), "nf": int(d.nf)}
    t = dev["M1"]
    return {"res_unit": {"w": float(dev["RL1"].w), "l": float(dev["RL1"].l)},
            "latch_tail": mos(t), "tail_unit": {"w": round(float(t.w) / t.nf, 4), "l": float(t.l), "nf": 1}}


def tail_unit() -> dict:
    """The tail unit VBN is defined on ({w, l, nf=1}), from the committed latch the block copies."""
    s = yaml.safe_load(DESIGN.read_text()) or {}
    return latch_copy(s.get("latch", LATCH))["tail_unit"]


def load_sizes(path: Path | str | None = None) -> dict:
    """designs/bias.yaml plus the latch copy (`latch_copy`). The copy is derived, never stored: a
    bias.yaml that sets res_unit, latch_tail or tail_unit itself is refused, and so are keys of the
    former current-output block (a bias.yaml written for it would silently mean something else)."""
    where = Path(path or DESIGN)
    s = yaml.safe_load(where.read_text())
    if not isinstance(s, dict):
        raise ValueError(f"{where}: expected a mapping of bias block sizes")
    retired = sorted(set(s) & set(RETIRED_KEYS))
    if retired:
        raise ValueError(f"{where}: key(s) {retired} belong to the former current-output block "
                         f"({RETIRED_KEYS[retired[0]]}); remove them")
    need = sorted(set(REQUIRED_KEYS) - set(s))
    if need:
        raise ValueError(f"{where}: missing key(s) {need}")
    copy = latch_copy(s.get("latch", LATCH))
    clash = sorted(set(copy) & set(s))
    if clash:
        raise ValueError(f"{where}: {clash} are copied from the latch (latch_copy), not set here")
    s.update(copy)
    return s


REQUIRED_KEYS = ("swing_se_mv", "ncr_units", "ncr_gap", "replica_casc", "ref_casc", "ota_bias", "ota_in", "ota_src",
                 "ota_fold_casc", "ota_nmir", "ota_ncasc", "filter_r")
RETIRED_KEYS = {
    "p_top": "the pfet output sources are gone: the block distributes the gate voltage VBN",
    "p_casc": "the pfet output cascodes are gone: the block distributes the gate voltage VBN",
    "c_vr": "the VR trim capacitor balanced the pfet outputs' supply terms, which are gone",
    "c_vref": "the VREF trim capacitor balanced the pfet outputs' supply terms, which are gone",
    "latch_pair": "the stand-in latch takes its pair from the latch (data group)",
}


def _mos(name, kind, d, g, s, sz, role):
    b = "VSS" if kind == "nfet" else "VDD"
    return Device(name, kind, (d, g, s, b), float(sz["w"]), float(sz["l"]), int(sz.get("nf", 1)), role)


def _res_chain(prefix, top, bottom, n, unit, role):
    """n unit resistors in series from `top` to `bottom`."""
    nets = [top] + [f"{prefix}_{i}" for i in range(1, n)] + [bottom]
    return [Device(f"{prefix}{i}", "res", (nets[i], nets[i + 1], "VSS"), float(unit["w"]), float(unit["l"]), 1, role)
            for i in range(n)]


def _seg_l(s, units: float) -> float:
    """Body length of one res_high_po with the resistance of `units` latch loads in series (the model's
    heads, ~525 Ω at w = 0.69 µm, counted once instead of `units` times)."""
    u = s["res_unit"]
    w, l = float(u["w"]), float(u["l"])
    head = 525.0 * 0.69 / w
    r = units * (325.0 * l / w + head)
    return round((r - head) * w / 325.0, 2)


def _cap(name, kind, net, sz):
    """MOS capacitor: gate on `net`, drain/source/body on the rail of its kind."""
    rail = "VSS" if kind == "nfet" else "VDD"
    return Device(name, kind, (rail, net, rail, rail), float(sz["w"]), float(sz["l"]), int(sz.get("nf", 1)), "cap")


def bias_block(sizes: dict | None = None, *, loop_break: bool = False, name: str = NAME) -> Circuit:
    """The block as a Circuit. loop_break=True (phase-margin bench only) splits the replica node VR
    from the OTA input gate VRI and adds both as pins after the standard ones."""
    s = sizes or load_sizes()
    pins = list(PINS) + (["VR", "VRI"] if loop_break else [])
    c = Circuit(name if not loop_break else name + "_lb", pins)
    # loop break (phase-margin bench): replica node VR (low impedance, RL) | OTA input gate VRI
    # (high impedance), so every capacitance stays on its own side
    vri = "VRI" if loop_break else "VR"
    unit, tail = s["tail_unit"], s["latch_tail"]
    # Reference stack: IREF through ncr_units latch loads' worth of res_high_po (RNCA: pin -> NRC,
    # RNCB: NRC -> RD; one resistor per segment, which lays out smaller than a string of units) into
    # a diode-connected tail unit MNREF (RD). The pin is the reference cascode's gate, the tap NRC
    # (ncr_gap units lower) the replica cascode's.
    gap = float(s["ncr_gap"])
    w = float(s["res_unit"]["w"])
    c.add(Device("RNCA", "res", ("IREF", "NRC", "VSS"), w, _seg_l(s, gap), 1, "bias"))
    c.add(Device("RNCB", "res", ("NRC", "RD", "VSS"), w, _seg_l(s, float(s["ncr_units"]) - gap), 1, "bias"))
    c.add(_mos("MNREF", "nfet", "RD", "RD", "VSS", unit, "mirror"))
    # Reference leg: a latch tail copy at RD (tail_ratio x IREF) under a cascode, one latch load RL.
    c.add(_mos("MNRS", "nfet", "RS", "RD", "VSS", tail, "tail"))
    c.add(_mos("MNRC", "nfet", "VREF", "IREF", "RS", s["ref_casc"], "cascode"))
    c.add(*_res_chain("RREF", "VDD", "VREF", 1, s["res_unit"], "load"))
    # Replica leg: a latch tail copy gated by the loop's VBN (VBNM) under a cascode of the same size
    # (gate NRC: its drain near the real latch tail's), one latch load RL: VDD - VR = Iss*RL.
    c.add(_mos("MRT", "nfet", "RT", "VBNM", "VSS", tail, "tail"))
    c.add(_mos("MRC", "nfet", "VR", "NRC", "RT", s["replica_casc"], "cascode"))
    c.add(*_res_chain("RRL", "VDD", "VR", 1, s["res_unit"], "load"))
    # Folded-cascode OTA. VR on MIN1 (the mirror's diode side), VREF on MIN2 (the output side):
    # VR high -> MIN1 takes more of F1 -> less into the mirror diode OM -> the output VBNM rises.
    c.add(_mos("MOTAIL", "nfet", "OT", "RD", "VSS", s["ota_bias"], "mirror"))
    c.add(_mos("MIN1", "nfet", "F1", vri, "OT", s["ota_in"], "data"))
    c.add(_mos("MIN2", "nfet", "F2", "VREF", "OT", s["ota_in"], "data"))
    c.add(_mos("MOS1", "pfet", "F1", "PB", "VDD", s["ota_src"], "tail"))
    c.add(_mos("MOS2", "pfet", "F2", "PB", "VDD", s["ota_src"], "tail"))
    c.add(_mos("MOC1", "pfet", "OM", "PB", "F1", s["ota_fold_casc"], "cascode"))
    c.add(_mos("MOC2", "pfet", "VBNM", "PB", "F2", s["ota_fold_casc"], "cascode"))
    c.add(_mos("MOM1", "nfet", "OMS1", "OM", "VSS", s["ota_nmir"], "mirror"))
    c.add(_mos("MOM2", "nfet", "OMS2", "OM", "VSS", s["ota_nmir"], "mirror"))
    c.add(_mos("MOMC1", "nfet", "OM", "RD", "OMS1", s["ota_ncasc"], "cascode"))
    c.add(_mos("MOMC2", "nfet", "VBNM", "RD", "OMS2", s["ota_ncasc"], "cascode"))
    # VDD-referenced bias PB: an RD copy into a pfet diode of the OTA source's size.
    c.add(_mos("MNPB", "nfet", "PB", "RD", "VSS", s["ota_bias"], "mirror"))
    c.add(_mos("MPBD", "pfet", "PB", "PB", "VDD", s["ota_src"], "tail"))
    # Compensation: nfet MOS capacitor VBNM -> VSS (optional: the eight branch capacitors behind
    # their resistors also load VBNM at the loop's unity-gain frequency).
    if s.get("c_comp"):
        c.add(_cap("MCC", "nfet", "VBNM", s["c_comp"]))
    # Distribution tree: eight RC low-passes VBNM -> VBNk (res_high_po + nfet MOS capacitor to VSS).
    # Shared stage (optional keys filter_rs, filter_cs): VBNM -> RFS -> VBNF with a large nfet MOS
    # capacitor MCFS to VSS; then one res_high_po per output VBNF -> VBNk (filter_r) and, optionally,
    # a small capacitor at each pin (filter_c). Outside the loop: the replica is gated by VBNM.
    src = "VBNM"
    if s.get("filter_rs"):
        rs = s["filter_rs"]
        n = int(rs.get("n", 1))       # in n series segments of l each (a long bar widens the block)
        nets = ["VBNM"] + [f"VBNS{j}" for j in range(1, n)] + ["VBNF"]
        for j in range(n):
            c.add(Device(f"RFS{j}", "res", (nets[j], nets[j + 1], "VSS"), float(rs["w"]), float(rs["l"]), 1, "filter"))
        src = "VBNF"
    if s.get("filter_cs"):
        c.add(_cap("MCFS", "nfet", src, s["filter_cs"]))
    fr = s["filter_r"]
    for k in range(N_OUT):
        c.add(Device(f"RF{k}", "res", (src, f"VBN{k}", "VSS"), float(fr["w"]), float(fr["l"]), 1, "filter"))
        if s.get("filter_c"):
            c.add(_cap(f"MCF{k}", "nfet", f"VBN{k}", s["filter_c"]))
    return c


def standin_latch(sizes: dict | None = None, name: str = "bias_standin") -> Circuit:
    """Stand-in for a latch's bias path: the latch's tail (gate VBN), a fully steered nfet pair (the
    latch's data device) and two RL loads; same pins as a latch."""
    from dicml.circuits import registry  # noqa: PLC0415
    s = sizes or load_sizes()
    c = Circuit(name, ["D", "DB", "CK", "CKB", "Q", "QB", "VBN", "VDD", "VSS"])
    c.add(_mos("MT", "nfet", "T", "VBN", "VSS", s["latch_tail"], "tail"))
    lat = registry.get(s.get("latch", LATCH)).load_sizes()["data"]
    # one finger per device (w=6 nf=2 l=0.15 hits a model-bin fatal at ff -40, see docs/notes.md)
    pair = {"w": float(lat["w"]), "l": float(lat["l"]), "nf": int(lat.get("nf", 1))}
    c.add(_mos("MP1", "nfet", "QB", "D", "T", pair, "data"))
    c.add(_mos("MP2", "nfet", "Q", "DB", "T", pair, "data"))
    c.add(*_res_chain("RQ", "VDD", "Q", 1, s["res_unit"], "load"))
    c.add(*_res_chain("RQB", "VDD", "QB", 1, s["res_unit"], "load"))
    return c


def vbn_dummy(sizes: dict | None = None, name: str = "dicml_vbn_dummy") -> Circuit:
    """A load like one latch's VBN input, for a block output no latch uses in a bench: the latch's
    tail device's gate (drain, source and body on VSS: full gate capacitance, a little more than a
    tail in saturation). Pins VBN VSS."""
    s = sizes or load_sizes()
    c = Circuit(name, ["VBN", "VSS"])
    c.add(_mos("MT", "nfet", "VSS", "VBN", "VSS", s["latch_tail"], "tail"))
    return c
