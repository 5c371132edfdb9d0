"""The replica-bias block `dicml_bias`: pins IREF IB0..IB7 VDD VSS.

Principle (sizes in designs/bias.yaml):

* Quiet reference stack: IREF (about 23 µA, sourced into the pin) flows through ncr_units latch
  loads' worth of res_high_po into a copy of the latch's IBIAS diode MNREF (node RD). Every VSS-referenced
  bias comes from this stack and none from a pfet source on VDD (whose current moves with the
  supply at 10 MHz): RD gates the nfet copies (OTA tail, PB leg, reference sink) and the OTA mirror
  cascodes; the IREF pin (top of the resistors) gates the reference cascode, the tap NRC the replica
  cascode. The pin sits a diode Vgs plus ncr_units*IREF*RL above VSS (1.25-1.33 V), so a
  reference source on VDD keeps >= 0.29 V of compliance at 1.62 V (bench iref_compliance).
* Reference leg = replica leg in structure: a copy of the latch tail (gate RD) under an nfet cascode
  (gate: the pin) sinks 4*IREF through one latch load RL: VREF = VDD - 4*IREF*RL. The replica: a pfet
  leg identical to the eight outputs feeds a copy of the latch's IBIAS diode (RN), mirrored 1:4 into
  a copy of the latch tail under a cascode of the same size, gated ncr_gap units lower on the resistors
  (its drain near the real latch tail's, so the replica sees the latch tail's compression), through
  one RL: VDD - VR = Iss*RL. Both OTA inputs see the same R, the same C and the same supply coupling.
* A folded-cascode OTA (nfet pair at the VDD-200 mV common mode; a pfet pair cannot work there with
  |Vth,p| ~ 1 V) compares VR with VREF and drives the gate PD of the cascoded pfet sources: replica
  leg and IB0..IB7, one matched group. The loop holds Iss*RL = 4*IREF*RL, i.e. swing = 8*IREF*RL.
  If IREF is a bandgap current V_BG/R_poly (as the benches model it), the swing is independent of
  the sheet resistance and the tail current tracks 1/RL.
* VDD-referenced bias PB: an RD copy into a pfet diode; it gates the OTA pfet sources, the fold
  cascodes and the output cascodes.
* Compensation: the nine pfet gates on PD and c_comp (capacitance to VDD) are the dominant pole; they
  also make PD follow VDD above the loop bandwidth. A small MOS capacitor on VR (c_vr) cancels part
  of the remaining 10 MHz error of the pfet sources (their drain-source voltage follows VDD only
  about 80-95 %: at 1.62 V the cascode bias cannot be made exact); see designs/bias.yaml for its spread.
* Start-up: no zero-current state (with no output current VR = VDD > VREF, so PD falls and turns the
  sources on); the reference stack and both cascode gates need only IREF. bias_startup checks it with a supply ramp.

Only nfet_01v8, pfet_01v8 and res_high_po devices; no ideal element inside.
"""
from __future__ import annotations

from pathlib import Path

import yaml

from dicml import ROOT
from dicml.circuits.netlist import Circuit, Device

NAME = "dicml_bias"
N_OUT = 8
PINS = ["IREF"] + [f"IB{k}" for k in range(N_OUT)] + ["VDD", "VSS"]
DESIGN = ROOT / "designs" / "bias.yaml"
IBIAS_NOMINAL_A = 25e-6


LATCH = "conventional"     # the latch whose bias input the replica copies (designs/<LATCH>.yaml)


def latch_copy(topology: str = LATCH, latch_sizes: dict | None = None) -> dict:
    """The replica's copy of one latch: its load RL (`res_unit`), IBIAS diode (`latch_diode`) and tail
    (`latch_tail`), taken from the devices of the latch circuit itself (RL1, MB, M1), so the copy
    follows designs/<topology>.yaml (mirror unit, diode_scale, tail_ratio, rl) without retyping."""
    from dicml.circuits import registry  # noqa: PLC0415 (registry -> latches; bias is below neither)
    topo = registry.get(topology)
    lat = topo.circuit(latch_sizes if latch_sizes is not None else topo.load_sizes())
    dev = {d.name: d for d in lat.devices}
    missing = [n for n in ("RL1", "MB", "M1") if n not in dev]
    if missing:
        raise KeyError(f"latch {topology}: no device(s) {missing} to copy (load RL1, IBIAS diode MB, tail M1)")

    def mos(d):
        return {"w": float(d.w), "l": float(d.l), "nf": int(d.nf)}
    return {"res_unit": {"w": float(dev["RL1"].w), "l": float(dev["RL1"].l)},
            "latch_diode": mos(dev["MB"]), "latch_tail": mos(dev["M1"])}


def load_sizes(path: Path | str | None = None) -> dict:
    """designs/bias.yaml plus the latch copy (`latch_copy`). The copy is derived, never stored: a
    bias.yaml that sets res_unit, latch_diode or latch_tail itself is refused."""
    s = yaml.safe_load(Path(path or DESIGN).read_text())
    copy = latch_copy(s.get("latch", LATCH))
    clash = sorted(set(copy) & set(s))
    if clash:
        raise ValueError(f"{path or DESIGN}: {clash} are copied from the latch (latch_copy), not set here")
    s.update(copy)
    return s


def _mos(name, kind, d, g, s, sz, role):
    b = "VSS" if kind == "nfet" else "VDD"
    return Device(name, kind, (d, g, s, b), float(sz["w"]), float(sz["l"]), int(sz.get("nf", 1)), role)


def _res_chain(prefix, top, bottom, n, unit, role):
    """n unit resistors in series from `top` to `bottom`."""
    nets = [top] + [f"{prefix}_{i}" for i in range(1, n)] + [bottom]
    return [Device(f"{prefix}{i}", "res", (nets[i], nets[i + 1], "VSS"), float(unit["w"]), float(unit["l"]), 1, role)
            for i in range(n)]


def _seg_l(s, units: int) -> float:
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
    # Reference. IREF (sourced into the pin by the reference, e.g. a pfet mirror on VDD) flows through
    # ncr_units latch loads' worth of res_high_po (RNCA: pin -> NRC, RNCB: NRC -> RD; one resistor
    # per segment, which lays out smaller than a string of units) into a copy of the
    # latch's IBIAS diode MNREF (node RD). The string lifts the pin by ncr_units*IREF*RL (424 mV for
    # 8 units) above the diode: the pin is the reference cascode's gate, the tap NRC (ncr_gap units
    # lower) the replica cascode's. Every VSS-referenced bias comes from this quiet stack and none
    # from a pfet source on VDD: RD gates the nfet copies and the OTA mirror cascodes. With IREF =
    # V_BG/R_poly the lift is sheet-free; the pin sits at 1.25-1.33 V, leaving a reference source
    # >= 0.29 V below VDD at every corner (row iref_compliance).
    # The reference leg has the replica leg's structure: a copy of the latch tail (1:4 to RD) under
    # a cascode (the replica's size: both OTA inputs see the same drain capacitance), one latch load
    # RL: VREF = VDD - 4*IREF*RL.
    gap = int(s["ncr_gap"])
    w = float(s["res_unit"]["w"])
    c.add(Device("RNCA", "res", ("IREF", "NRC", "VSS"), w, _seg_l(s, gap), 1, "bias"))
    c.add(Device("RNCB", "res", ("NRC", "RD", "VSS"), w, _seg_l(s, int(s["ncr_units"]) - gap), 1, "bias"))
    c.add(_mos("MNREF", "nfet", "RD", "RD", "VSS", s["latch_diode"], "mirror"))
    c.add(_mos("MNRS", "nfet", "RS", "RD", "VSS", s["latch_tail"], "tail"))
    c.add(_mos("MNRC", "nfet", "VREF", "IREF", "RS", s["ref_casc"], "cascode"))
    c.add(*_res_chain("RREF", "VDD", "VREF", 1, s["res_unit"], "load"))
    # Replica: an output-style pfet leg into a copy of the latch IBIAS diode (RN), 1:4 to a copy of
    # the latch tail, cascoded from the tap NRC (drain near the latch tail's), one RL: VDD - VR = Iss*RL.
    c.add(_mos("MPTR", "pfet", "XR", "PD", "VDD", s["p_top"], "tail"))
    c.add(_mos("MPCR", "pfet", "RN", "PB", "XR", s["p_casc"], "cascode"))
    c.add(_mos("MRD", "nfet", "RN", "RN", "VSS", s["latch_diode"], "mirror"))
    c.add(_mos("MRT", "nfet", "RT", "RN", "VSS", s["latch_tail"], "tail"))
    c.add(_mos("MRC", "nfet", "VR", "NRC", "RT", s["replica_casc"], "cascode"))
    c.add(*_res_chain("RRL", "VDD", "VR", 1, s["res_unit"], "load"))
    # Folded-cascode OTA: nfet pair at the VDD - 200 mV common mode (|Vth,p| ~ 1 V rules out a pfet
    # pair), pfet sources and fold cascodes (both gate PB), a low-voltage cascoded nfet mirror (cascode
    # gates at RD). Output = PD, the pfet sources' gate: VR high (too little current) -> PD falls.
    c.add(_mos("MOTAIL", "nfet", "OT", "RD", "VSS", s["latch_diode"], "mirror"))
    c.add(_mos("MIN1", "nfet", "F1", "VREF", "OT", s["ota_in"], "data"))
    c.add(_mos("MIN2", "nfet", "F2", vri, "OT", s["ota_in"], "data"))
    c.add(_mos("MOS1", "pfet", "F1", "PB", "VDD", s["ota_src"], "tail"))
    c.add(_mos("MOS2", "pfet", "F2", "PB", "VDD", s["ota_src"], "tail"))
    c.add(_mos("MOC1", "pfet", "OM", "PB", "F1", s["ota_fold_casc"], "cascode"))
    c.add(_mos("MOC2", "pfet", "PD", "PB", "F2", s["ota_fold_casc"], "cascode"))
    c.add(_mos("MOM1", "nfet", "OMS1", "OM", "VSS", s["ota_nmir"], "mirror"))
    c.add(_mos("MOM2", "nfet", "OMS2", "OM", "VSS", s["ota_nmir"], "mirror"))
    c.add(_mos("MOMC1", "nfet", "OM", "RD", "OMS1", s["ota_ncasc"], "cascode"))
    c.add(_mos("MOMC2", "nfet", "PD", "RD", "OMS2", s["ota_ncasc"], "cascode"))
    # Compensation capacitor PD -> VDD (pfet MOS cap) beside the nine pfet gates: lowers the loop's
    # unity-gain frequency a little and ties PD to VDD above it (10 MHz PSRR at ss, see c_comp).
    if s.get("c_comp"):
        c.add(_cap("MCC", "pfet", "PD", s["c_comp"]))
    # VDD-referenced bias PB: an RD copy into a pfet diode of the OTA source's size. It gates the
    # OTA pfet sources and, as it sits where the cascode gates need to be, the fold cascodes and the
    # output cascodes too (one leg instead of two).
    c.add(_mos("MNPB", "nfet", "PB", "RD", "VSS", s["latch_diode"], "mirror"))
    c.add(_mos("MPBD", "pfet", "PB", "PB", "VDD", s["ota_src"], "tail"))
    # 10 MHz supply-rejection trim: small nfet MOS capacitor on VR (optional one on VREF)
    if s.get("c_vr"):
        c.add(_cap("MCVR", "nfet", "VR", s["c_vr"]))
    if s.get("c_vref"):
        c.add(_cap("MCVREF", "nfet", "VREF", s["c_vref"]))
    # Outputs: the replica's cascoded pfet leg, eight times (one matched group with the replica).
    for j in range(N_OUT):
        c.add(_mos(f"MPT{j}", "pfet", f"X{j}", "PD", "VDD", s["p_top"], "tail"))
        c.add(_mos(f"MPC{j}", "pfet", f"IB{j}", "PB", f"X{j}", s["p_casc"], "cascode"))
    return c


def standin_latch(sizes: dict | None = None, name: str = "bias_standin") -> Circuit:
    """Stand-in for a latch's bias path (until the real latches exist): IBIAS diode nfet, 1:4 tail,
    a fully steered nfet pair and two RL loads; same pins as a latch."""
    s = sizes or load_sizes()
    c = Circuit(name, ["D", "DB", "CK", "CKB", "Q", "QB", "IBIAS", "VDD", "VSS"])
    c.add(_mos("MD", "nfet", "IBIAS", "IBIAS", "VSS", s["latch_diode"], "mirror"))
    c.add(_mos("MT", "nfet", "T", "IBIAS", "VSS", s["latch_tail"], "tail"))
    pair = s["latch_pair"]
    c.add(_mos("MP1", "nfet", "QB", "D", "T", pair, "data"))
    c.add(_mos("MP2", "nfet", "Q", "DB", "T", pair, "data"))
    c.add(*_res_chain("RQ", "VDD", "Q", 1, s["res_unit"], "load"))
    c.add(*_res_chain("RQB", "VDD", "QB", 1, s["res_unit"], "load"))
    return c


def ibias_dummy(sizes: dict | None = None, name: str = "dicml_ibias_dummy") -> Circuit:
    """A load like one latch's IBIAS input, for a bias output no latch uses in a bench: the latch's
    IBIAS diode and its 1:4 tail device's gate (drain, source and body on VSS). Pins IBIAS VSS."""
    s = sizes or load_sizes()
    c = Circuit(name, ["IBIAS", "VSS"])
    c.add(_mos("MD", "nfet", "IBIAS", "IBIAS", "VSS", s["latch_diode"], "mirror"))
    c.add(_mos("MT", "nfet", "VSS", "IBIAS", "VSS", s["latch_tail"], "tail"))
    return c
