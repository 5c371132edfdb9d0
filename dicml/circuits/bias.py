"""The replica-bias block `dicml_bias`: pins IREF IB0..IB7 VDD VSS.

Principle (sizes in designs/bias.yaml):

* Quiet reference stack: IREF (about 23 µA into the pin) flows through a wide nfet diode MNG into a
  copy of the latch's IBIAS diode MNREF (node RD). Every VSS-referenced bias comes from this stack and
  none from a pfet source on VDD (whose current moves with the supply at 10 MHz): RD gates the nfet
  copies (OTA tail, PB leg, reference sink) and the OTA mirror cascodes; the IREF pin (NCR) gates the
  two 100 µA cascodes.
* Reference leg = replica leg in structure: a copy of the latch tail (gate RD) under an nfet cascode
  at NCR sinks 4*IREF through one latch load RL: VREF = VDD - 4*IREF*RL. The replica: a pfet leg
  identical to the eight outputs feeds a copy of the latch's IBIAS diode (RN), mirrored 1:4 into a
  copy of the latch tail under a narrower cascode (its drain near the real latch tail's, so the
  replica sees the latch tail's compression), through one RL: VDD - VR = Iss*RL. Both OTA inputs
  thus see the same R, nearly the same C and the same supply coupling, at every corner.
* A folded-cascode OTA (nfet pair at the VDD-200 mV common mode; a pfet pair cannot work there with
  |Vth,p| ~ 1 V) compares VR with VREF and drives the gate PD of the cascoded pfet sources: replica
  leg and IB0..IB7, one matched group. The loop holds Iss*RL = 4*IREF*RL, i.e. swing = 8*IREF*RL.
  If IREF is a bandgap current V_BG/R_poly (as the benches model it), the swing is independent of
  the sheet resistance and the tail current tracks 1/RL.
* VDD-referenced bias PB: an RD copy into a pfet diode; it gates the OTA pfet sources, the fold
  cascodes and the output cascodes.
* Compensation: the nine pfet gates on PD (capacitance to VDD) are the dominant pole; they also make
  PD follow VDD above the loop bandwidth. A small MOS capacitor on VR trims the remaining 10 MHz
  error of the pfet sources.
* Start-up: no zero-current state (with no output current VR = VDD > VREF, so PD falls and turns the
  sources on); the reference stack needs only IREF. bias_startup checks it with a supply ramp.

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


def load_sizes(path: Path | str | None = None) -> dict:
    return yaml.safe_load(Path(path or DESIGN).read_text())


def _mos(name, kind, d, g, s, sz, role):
    b = "VSS" if kind == "nfet" else "VDD"
    return Device(name, kind, (d, g, s, b), float(sz["w"]), float(sz["l"]), int(sz.get("nf", 1)), role)


def _res_chain(prefix, top, bottom, n, unit, role):
    """n unit resistors in series from `top` to `bottom`."""
    nets = [top] + [f"{prefix}_{i}" for i in range(1, n)] + [bottom]
    return [Device(f"{prefix}{i}", "res", (nets[i], nets[i + 1], "VSS"), float(unit["w"]), float(unit["l"]), 1, role)
            for i in range(n)]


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
    # Reference. IREF flows through a wide nfet diode MNG (pin IREF = NCR) into a copy of the latch's
    # IBIAS diode MNREF (node RD). Every VSS-referenced bias comes from this quiet stack, never from
    # a pfet source on VDD: RD gates the nfet copies and the OTA mirror cascodes, NCR the two 100 µA
    # cascodes. The reference leg has the replica leg's structure: a copy of the latch tail (1:4 to
    # RD) under a cascode at NCR (wider: sink drain out of compression), one latch load RL:
    # VREF = VDD - 4*IREF*RL.
    c.add(_mos("MNG", "nfet", "IREF", "IREF", "RD", s["n_cr_diode"], "bias"))
    c.add(_mos("MNREF", "nfet", "RD", "RD", "VSS", s["latch_diode"], "mirror"))
    c.add(_mos("MNRS", "nfet", "RS", "RD", "VSS", s["latch_tail"], "tail"))
    c.add(_mos("MNRC", "nfet", "VREF", "IREF", "RS", s["ref_casc"], "cascode"))
    c.add(*_res_chain("RREF", "VDD", "VREF", 1, s["res_unit"], "load"))
    # Replica: an output-style pfet leg into a copy of the latch IBIAS diode (RN), 1:4 to a copy of
    # the latch tail, cascoded at NCR (drain near the latch tail's), one RL: VDD - VR = Iss*RL.
    c.add(_mos("MPTR", "pfet", "XR", "PD", "VDD", s["p_top"], "tail"))
    c.add(_mos("MPCR", "pfet", "RN", "PB", "XR", s["p_casc"], "cascode"))
    c.add(_mos("MRD", "nfet", "RN", "RN", "VSS", s["latch_diode"], "mirror"))
    c.add(_mos("MRT", "nfet", "RT", "RN", "VSS", s["latch_tail"], "tail"))
    c.add(_mos("MRC", "nfet", "VR", "IREF", "RT", s["replica_casc"], "cascode"))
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
    # Optional compensation capacitor PD -> VDD (pfet MOS cap); the nine pfet gates on PD are enough.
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
