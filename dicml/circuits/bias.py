"""The replica-bias block `dicml_bias`: pins IREF IB0..IB7 VDD VSS.

Principle (sizes in designs/bias.yaml):

* IREF (25 µA into the pin) flows into a diode nfet MNREF; nfet copies of it
  - sink ref_ratio x IREF through RREF (n_ref latch-load units RL in series, ref_ratio*n_ref = 4)
    from VDD, cascoded: VREF = VDD - 4*IREF*RL;
  - bias the OTA tail;
  - bias the pfet cascode gate PCB (a long pfet diode).
* A replica of one latch's bias path: a cascoded pfet leg identical to the eight outputs feeds a
  copy of the latch's IBIAS diode, which mirrors 1:4 into a copy of the latch's tail, whose drain VR
  hangs on n_rl latch-load units from VDD. Its drop is Iss*RL, the latch's single-ended swing.
* A folded-cascode OTA (nfet pair at the VDD-200 mV common mode; a 5-transistor OTA cannot
  work there with |Vth,p| = 1 V) compares VR with VREF and drives the gate PD of the cascoded pfet
  sources: the replica leg and IB0..IB7 (all the same leg, all in one matched group).
  The loop holds Iss*RL = ref_ratio*IREF*RREF = 4*IREF*RL, i.e. swing = 8*IREF*RL (0.4 V at
  25 µA and RL ~ 2 kΩ), whatever the nfet mirrors do.
  If IREF is a bandgap current V_BG/R_poly (as the benches model it), the swing is independent of
  the sheet resistance and the tail current tracks 1/RL.
* Compensation: a pfet MOS capacitor from PD to VDD (dominant pole). It also makes PD follow VDD
  above the loop bandwidth, so the pfet sources' Vsg and the output currents reject the supply.
* The replica tail's drain is cascoded at a VSS-referenced voltage so the loop's set point does not
  move with VDD through the tail's channel-length modulation.
* Start-up: the loop has no zero-current state (with no output current VR = VDD > VREF, so the OTA
  output PD falls and turns the pfet sources on); the IREF diode's cascode needs NCG, which needs
  IREF, so a narrow diode-connected nfet MNSU bypasses the cascode until NCG is up (off afterwards).
  bias_startup checks it with a supply ramp from 0 V.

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


def bias_block(sizes: dict | None = None, *, loop_break: bool = False, name: str = NAME) -> Circuit:
    """The block as a Circuit. loop_break=True (phase-margin bench only) splits the replica node VR
    from the OTA input gate VRI and adds both as pins after the standard ones."""
    s = sizes or load_sizes()
    pins = list(PINS) + (["VR", "VRI"] if loop_break else [])
    c = Circuit(name if not loop_break else name + "_lb", pins)
    # loop break (phase-margin bench): replica node VR (low impedance, RL) | OTA input gate VRI
    # (high impedance), so every capacitance stays on its own side
    vri = "VRI" if loop_break else "VR"
    ngo = "PD"
    # reference
    # IREF diode with a cascode in series (gate NCG, like the reference sink's) so the diode's Vds
    # equals the sink's and the 4*IREF*RL reference drop is exact
    c.add(_mos("MNREF", "nfet", "RD", "IREF", "VSS", s["n_ref_diode"], "mirror"))
    c.add(_mos("MNREFC", "nfet", "IREF", "NCG", "RD", s["n_ref_casc"], "cascode"))
    # start-up: before NCG exists the cascode is off; this narrow diode-connected nfet then carries
    # IREF into the diode (pin at RD + Vth). In operation its Vgs = Vgs(MNREF) - Vds(MNREF) < Vth: off.
    c.add(_mos("MNSU", "nfet", "IREF", "IREF", "RD", s["n_startup"], "startup"))
    # reference sink, cascoded (gate NCG) so VREF's drop does not follow VDD through its Vds
    # The sink is ref_ratio copies of the IREF diode (RREF = n_ref load units, ref_ratio*n_ref = 4).
    k = int(s.get("ref_ratio", 1))
    u = s["n_ref_sink"]
    sink = {"w": float(u["w"]) * k, "l": u["l"], "nf": int(u.get("nf", 1)) * k}
    c.add(_mos("MNRS", "nfet", "RS", "IREF", "VSS", sink, "mirror"))
    c.add(_mos("MNRC", "nfet", "VREF", "NCG", "RS", s["n_ref_casc"], "cascode"))
    c.add(*_res_chain("RREF", "VDD", "VREF", int(s["n_ref"]), s["res_unit"], "load"))
    # folded-cascode OTA: nfet pair (VREF, VR), pfet sources at 25 µA, pfet fold cascodes, nfet mirror.
    # Its output drives the pfet mirror gate PD directly (VR high = too little current -> PD down).
    c.add(_mos("MOTAIL", "nfet", "OT", "IREF", "VSS", s["n_ota_tail"], "mirror"))
    c.add(_mos("MIN1", "nfet", "F1", "VREF", "OT", s["ota_in"], "data"))
    c.add(_mos("MIN2", "nfet", "F2", vri, "OT", s["ota_in"], "data"))
    c.add(_mos("MOS1", "pfet", "F1", "PBI", "VDD", s["p_top"], "tail"))
    c.add(_mos("MOS2", "pfet", "F2", "PBI", "VDD", s["p_top"], "tail"))
    c.add(_mos("MOC1", "pfet", "OM", "PCB", "F1", s["ota_fold_casc"], "cascode"))
    c.add(_mos("MOC2", "pfet", ngo, "PCB", "F2", s["ota_fold_casc"], "cascode"))
    # low-voltage cascoded nfet mirror (cascode gates at NCG): the OTA output follows VDD (it is the
    # pfet gate), so an uncascoded mirror's channel-length modulation would be an input offset
    # proportional to VDD, i.e. poor supply rejection of the loop
    c.add(_mos("MOM1", "nfet", "OMS1", "OM", "VSS", s["ota_nmir"], "mirror"))
    c.add(_mos("MOM2", "nfet", "OMS2", "OM", "VSS", s["ota_nmir"], "mirror"))
    c.add(_mos("MOMC1", "nfet", "OM", "NCG", "OMS1", s["ota_ncasc"], "cascode"))
    c.add(_mos("MOMC2", "nfet", ngo, "NCG", "OMS2", s["ota_ncasc"], "cascode"))
    # compensation: pfet MOS capacitor from the OTA output to VDD (dominant pole; at high frequency it
    # ties the mirror gate to VDD, so the pfet sources' Vsg -- and the output currents -- hold still)
    cc = s["c_comp"]
    c.add(Device("MCC", "pfet", ("VDD", ngo, "VDD", "VDD"), float(cc["w"]), float(cc["l"]), int(cc.get("nf", 1)), "cap"))
    # OTA source bias PBI: IREF copy into a cascoded pfet diode (same structure as the outputs)
    c.add(_mos("MNPB", "nfet", "PBI", "IREF", "VSS", s["n_ref_sink"], "mirror"))
    c.add(_mos("MPBT", "pfet", "XB", "PBI", "VDD", s["p_top"], "tail"))
    c.add(_mos("MPBC", "pfet", "PBI", "PCB", "XB", s["p_casc"], "cascode"))
    # cascode bias: IREF copy into a long pfet diode
    c.add(_mos("MNCS", "nfet", "PCB", "IREF", "VSS", s["n_ref_sink"], "mirror"))
    c.add(_mos("MPCB", "pfet", "PCB", "PCB", "VDD", s["p_casc_bias"], "mirror"))
    # outputs
    for k in range(N_OUT):
        c.add(_mos(f"MPT{k}", "pfet", f"X{k}", "PD", "VDD", s["p_top"], "tail"))
        c.add(_mos(f"MPC{k}", "pfet", f"IB{k}", "PCB", f"X{k}", s["p_casc"], "cascode"))
    # replica leg + replica latch bias path and load
    c.add(_mos("MPTR", "pfet", "XR", "PD", "VDD", s["p_top"], "tail"))
    c.add(_mos("MPCR", "pfet", "RN", "PCB", "XR", s["p_casc"], "cascode"))
    c.add(_mos("MRD", "nfet", "RN", "RN", "VSS", s["latch_diode"], "mirror"))
    # A cascode holds the replica tail's drain at a VSS-referenced voltage near the latch tail's
    # (NCR = two stacked nfet diodes fed from a PBI leg, minus one Vgs), so the replica -- and the
    # current the loop sets -- does not follow VDD through the tail's channel-length modulation.
    # NCG (a lower diode) biases the OTA's nfet mirror cascodes.
    c.add(_mos("MRC", "nfet", "VR", "NCR", "RT", s["replica_casc"], "cascode"))
    c.add(_mos("MRT", "nfet", "RT", "RN", "VSS", s["latch_tail"], "tail"))
    c.add(_mos("MPTG", "pfet", "XG", "PBI", "VDD", s["p_top"], "tail"))
    c.add(_mos("MPCG", "pfet", "NCG", "PCB", "XG", s["p_casc"], "cascode"))
    c.add(_mos("MNG1", "nfet", "NCG", "NCG", "VSS", s["n_cg_diode"], "mirror"))
    # replica cascode gate NCR: two stacked wide nfet diodes (low impedance, so the uncascoded pfet
    # source's supply dependence hardly moves it) on a plain pfet source (no headroom for a cascode)
    c.add(_mos("MPTN", "pfet", "NCR", "PBI", "VDD", s["p_top"], "tail"))
    c.add(_mos("MNG2", "nfet", "NCR", "NCR", "NCRM", s["n_cr_diode"], "mirror"))
    c.add(_mos("MNG3", "nfet", "NCRM", "NCRM", "VSS", s["n_cr_diode"], "mirror"))
    # VR's time constant (RL x C) matched to VREF's (RREF x C) with an nfet MOS capacitor on VR, so
    # a supply step reaches both OTA inputs alike (high-frequency supply rejection)
    if s.get("c_vr"):
        cv = s["c_vr"]
        c.add(Device("MCVR", "nfet", ("VSS", "VR", "VSS", "VSS"), float(cv["w"]), float(cv["l"]), int(cv.get("nf", 1)), "cap"))
    # supply-rejection capacitors: IREF (the nfet mirror gates) held to VSS, PCB (the pfet cascode
    # gates) held to VDD at high frequency
    if s.get("c_iref"):
        cv = s["c_iref"]
        c.add(Device("MCIREF", "nfet", ("VSS", "IREF", "VSS", "VSS"), float(cv["w"]), float(cv["l"]), int(cv.get("nf", 1)), "cap"))
    if s.get("c_pcb"):
        cv = s["c_pcb"]
        c.add(Device("MCPCB", "pfet", ("VDD", "PCB", "VDD", "VDD"), float(cv["w"]), float(cv["l"]), int(cv.get("nf", 1)), "cap"))
    if s.get("c_vref"):
        cv = s["c_vref"]
        c.add(Device("MCVREF", "nfet", ("VSS", "VREF", "VSS", "VSS"), float(cv["w"]), float(cv["l"]), int(cv.get("nf", 1)), "cap"))
    c.add(*_res_chain("RRL", "VDD", "VR", int(s["n_rl"]), s["res_unit"], "load"))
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
    c.add(*_res_chain("RQ", "VDD", "Q", int(s["n_rl"]), s["res_unit"], "load"))
    c.add(*_res_chain("RQB", "VDD", "QB", int(s["n_rl"]), s["res_unit"], "load"))
    return c
