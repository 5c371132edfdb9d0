"""Hand analysis as code, with device quantities read from ngspice operating points.

Formulas (lvf-mcml-dlatch-45nm-paper.txt, Sec. 2-3, and the SKY130 latch note):
  swing              V_swing = 2·Iss·RL                                     (1)
  data common mode   V_CMD = V_DD - V_swing/4                               (5)
  folded headroom    V_DS(mirror) = V_CMD - V_GS(data) > V_DSsat(mirror)     (2)
                     V_DS(data) = V_DD - V_swing/2 - (V_CMD - V_GS) > V_DSsat (3)
                     |V_DS(p-tail)| = V_DD - (V_CMCLK + |V_GS(clock)|) > |V_DSsat(p-tail)|  (4)
  minimum supply     V_DD,min = V_swing/4 + V_TH + 2·V_ov                   (8), (11)
                     stacked latches (conventional, boosted) carry one more saturated device
                     (clock pair over tail):  V_swing/4 + V_TH + 3·V_ov
  regeneration       gm(hold) · RL > 1
V_TH, V_ov = V_GS - V_TH, V_DSsat and gm come from ngspice `op` of the actual sized latch at each
corner: track mode with D = DB for the data pair and tail, hold mode (balanced, the metastable
point) for the hold pair's gm.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from dicml import runner
from dicml.benches.common import deck
from dicml.circuits.netlist import Circuit
from dicml.corners import Corner

UNIT_CURRENT_NOMINAL = 25e-6   # A, one tail unit at VBN (docs/architecture.md)


def swing(iss: float, rl: float) -> float:
    """Peak-to-peak differential swing (V) of a resistor-loaded CML stage."""
    return 2.0 * iss * rl


def vdd_min(v_swing: float, vth: float, vov: float, saturated_stack: int = 2) -> float:
    """Minimum supply (V): V_swing/4 + V_TH + n·V_ov; n = 2 for folded latches (paper eq. 8/11)."""
    return v_swing / 4.0 + vth + saturated_stack * vov


def clock_buffer_levels(i_tail: float, rl: float, vdd: float, rc: float = 0.0, low: bool = False) -> tuple[float, float]:
    """(differential peak-to-peak, output common mode) in V of a resistor-loaded CML clock buffer
    whose tail current i_tail (A) is steered fully (dicml.circuits.clkbuf): each output swings
    i_tail·RL, so the differential peak-to-peak is 2·i_tail·RL; the common mode is
    VDD - i_tail·RC - i_tail·RL/2 with loads to VDD through a level-shift resistor RC, or
    i_tail·RL/2 above VSS with loads to VSS (`low`)."""
    pp = 2.0 * i_tail * rl
    cm = i_tail * rl / 2 if low else vdd - i_tail * rc - i_tail * rl / 2
    return pp, cm


def regenerates(gm: float, rl: float) -> tuple[bool, float]:
    """Cross-coupled pair regenerates when its loop gain gm·R exceeds 1."""
    loop_gain = gm * rl
    return loop_gain > 1.0, loop_gain


# Saturated devices between the data pair's source and VSS, per topology (V_ov terms in V_DD,min).
SATURATED_STACK = {"conventional": 3, "boosted": 3, "folded": 2, "lvfolded": 2}


@dataclass
class OpPoint:
    corner: Corner
    vth: float          # data-pair device, V
    vgs: float
    vov: float
    vdsat_data: float
    vdsat_tail: float   # the device under the data pair (clock device, or the folded tail)
    vds_data: float
    vds_tail: float
    iss: float          # current steered between the outputs (2 × one load's current at balance), A
    rl: float           # Ω, from the load's drop at balance
    gm_hold: float      # S, hold device at the balanced hold point
    gds_tail: float     # S
    gm_data: float      # S, data device at balance in track
    c_out: float        # F, capacitance on one output: next stage's data gate, own hold gate, drains


def _dev_vec(inst: str, dev, what: str) -> str:
    """ngspice vector of an op quantity of Device `dev` (its model: nfet_01v8, _lvt or pfet_01v8)."""
    return f"@m.{inst}.x{dev.name.lower()}.m{dev.model}[{what}]"


def _first(circuit: Circuit, role: str):
    for d in circuit.devices:
        if d.role == role:
            return d
    raise ValueError(f"{circuit.name}: no device with role {role!r}; hand analysis needs roles data, hold, tail, load")


def op_decks(circuit: Circuit, corner: Corner, clock_cm: float, data_cm: float, clock_swing: float = 0.4):
    """Two op decks: track (CK > CKB) and hold (CK < CKB), inputs balanced."""
    data, hold = _first(circuit, "data"), _first(circuit, "hold")
    # the device that carries the data pair's current under it: its V_DSsat is the eq. (7) term
    tail = _first(circuit, "fold_tail") if any(d.role == "fold_tail" for d in circuit.devices) else _first(circuit, "clock")
    out = []
    for mode, ck in (("track", +1), ("hold", -1)):
        from dicml.benches.divider import ideal_bias  # noqa: PLC0415 (benches import hand's callers)
        body = f"""X1 d db ck ckb q qb vbn vdd 0 {circuit.name}
Vdd vdd 0 {corner.vdd}
{ideal_bias(["vbn"], corner)}
Vd d 0 {data_cm}
Vdb db 0 {data_cm}
Vck ck 0 {clock_cm + ck * clock_swing / 4}
Vckb ckb 0 {clock_cm - ck * clock_swing / 4}"""
        vecs = {
            "vth": _dev_vec("x1", data, "vth"),
            "vgs": _dev_vec("x1", data, "vgs"),
            "vds_data": _dev_vec("x1", data, "vds"),
            "vdsat_data": _dev_vec("x1", data, "vdsat"),
            "vdsat_tail": _dev_vec("x1", tail, "vdsat"),
            "vds_tail": _dev_vec("x1", tail, "vds"),
            "id_data": _dev_vec("x1", data, "id"),
            "id_hold": _dev_vec("x1", hold, "id"),
            "gm_hold": _dev_vec("x1", hold, "gm"),
            "gm_data": _dev_vec("x1", data, "gm"),
            "gds_tail": _dev_vec("x1", tail, "gds"),
            "cgg_data": _dev_vec("x1", data, "cgg"),
            "cgg_hold": _dev_vec("x1", hold, "cgg"),
            "cbd_data": _dev_vec("x1", data, "capbd"),
            "cbd_hold": _dev_vec("x1", hold, "capbd"),
        }
        lets = "\n".join(f"let {k} = {v}" for k, v in vecs.items())
        control = f"""op
{lets}
let vq = v(vdd) - v(q)
print {' '.join(vecs)} vq"""
        out.append(runner.Deck(f"hand op {circuit.name} {mode} {corner}",
                               deck(f"hand analysis op ({mode})", corner, circuit.spice(), body, control)))
    return out


def op_points(circuit: Circuit, corners: list[Corner], clock_cm, data_cm) -> list[OpPoint]:
    decks = [d for c in corners for d in op_decks(circuit, c, clock_cm(c.vdd), data_cm(c.vdd))]
    results = runner.run(decks)
    points = []
    for i, corner in enumerate(corners):
        track, hold = results[2 * i], results[2 * i + 1]
        t = track.values
        # At balance one load carries the current of the data and hold devices on its output: Iss/2.
        i_load = abs(t["id_data"]) + abs(t["id_hold"])
        iss = 2.0 * i_load
        rl = t["vq"] / i_load
        vth, vgs = abs(t["vth"]), abs(t["vgs"])
        points.append(OpPoint(corner, vth, vgs, vgs - vth, abs(t["vdsat_data"]), abs(t["vdsat_tail"]),
                              abs(t["vds_data"]), abs(t["vds_tail"]), iss, rl, abs(hold.value("gm_hold")),
                              abs(t["gds_tail"]), abs(t["gm_data"]),
                              # the next latch's data gate + this latch's hold gate + both drain junctions
                              abs(t["cgg_data"]) + abs(hold.value("cgg_hold")) + abs(t["cbd_data"]) + abs(t["cbd_hold"])))
    return points


def table(topology: str, points: list[OpPoint]) -> list[dict]:
    rows = []
    for p in points:
        v_sw = swing(p.iss, p.rl)
        ok, loop_gain = regenerates(p.gm_hold, p.rl)
        vcmd = p.corner.vdd - v_sw / 4
        rows.append({
            "corner": str(p.corner),
            "Iss_uA": p.iss * 1e6,
            "RL_kohm": p.rl / 1e3,
            "swing_mV": v_sw * 1e3,
            "VTH_V": p.vth,
            "Vov_V": p.vov,
            "VDSsat_tail_V": p.vdsat_tail,
            "VDD_min_V": vdd_min(v_sw, p.vth, p.vov, SATURATED_STACK.get(topology, 2)),
            # (3): data device stays saturated with its drain at the low output level.
            "headroom_data_V": (p.corner.vdd - v_sw / 2 - (vcmd - p.vgs)) - p.vdsat_data,
            # tail keeps its saturation margin at this corner's op
            "headroom_tail_V": p.vds_tail - p.vdsat_tail,
            "gmR_hold": loop_gain,
            "C_out_fF": p.c_out * 1e15,
            # output pole alone: a lower bound on clock-to-Q
            "t_out_ps": 0.69 * p.rl * p.c_out * 1e12,
            # swing change for a 100 mV supply step through the tail's output conductance
            "line_pct": 100.0 * p.gds_tail * 0.1 / p.iss,
            "regenerates": ok,
        })
    return rows


def format_table(topology: str, rows: list[dict]) -> str:
    cols = list(rows[0])
    out = [f"hand analysis: {topology} (V_TH, V_ov, V_DSsat, gm from ngspice op of the sized latch)",
           "  ".join(f"{c:>15}" for c in cols)]
    for r in rows:
        out.append("  ".join(f"{v:>15.4g}" if isinstance(v, float) else f"{str(v):>15}" for v in r.values()))
    return "\n".join(out)


def mismatch_decks(circuit: Circuit, runs: int = 30, seed0: int = 100) -> runner.Deck:
    """Fixed-seed mismatch MC of one data-pair device pair and one load-resistor pair (tt_mm):
    the Pelgrom numbers behind the offset estimate."""
    from dicml.corners import TYPICAL
    data = _first(circuit, "data")
    load = _first(circuit, "load")
    body = f"""XA da g 0 0 {data.model} w={data.w:g} l={data.l:g} nf={data.nf}
XB db g 0 0 {data.model} w={data.w:g} l={data.l:g} nf={data.nf}
Vda da 0 0.9
Vdb db 0 0.9
Vg g 0 0.9
XRA 0 ra 0 {load.model} l={load.l:g}
XRB 0 rb 0 {load.model} l={load.l:g}
Ira 0 ra 50u
Irb 0 rb 50u"""
    control = f"""let run = 0
let dvth = vector({runs})
let dr = vector({runs})
while run < {runs}
  let s = {seed0} + run
  setseed $&s
  mc_source
  op
  let dvth[run] = @m.xa.m{data.model}[vth] - @m.xb.m{data.model}[vth]
  let dr[run] = (v(ra) - v(rb)) / v(ra)
  let run = run + 1
end
let sigma_dvth = sqrt(mean(dvth * dvth) - mean(dvth) * mean(dvth))
let sigma_dr = sqrt(mean(dr * dr) - mean(dr) * mean(dr))
print sigma_dvth sigma_dr"""
    return runner.Deck(f"hand mismatch {circuit.name}", deck("hand mismatch", TYPICAL, "", body, control, mismatch=True))


def offset_estimate(p: OpPoint, sigma_dvth: float, sigma_dr: float) -> float:
    """3σ input-referred offset (V): threshold mismatch of the pair, plus the load mismatch
    (Iss/2)·ΔR divided by the stage gain gm·RL, in quadrature."""
    sigma = (sigma_dvth ** 2 + ((p.iss / 2) * sigma_dr / p.gm_data) ** 2) ** 0.5
    return 3 * sigma


# ---------------------------------------------------------------------------------------------
# Supply-current ripple and line rejection under the real clock drive (issue 15)
#
# Where the VDD pin current goes (KCL over one latch): i_VDD = (2·V_DD - V_Q - V_QB)/RL, the load
# currents, and every electron they carry ends in VSS, either through the tail device's channel (its
# DC current I) or as displacement current into a node capacitance to ground. So the pin current
# moves only when an internal node moves:
#     i_VDD(t) = I + Σ_k C_k·dV_k/dt          (nodes TAIL, ST, SH, Q, QB; caps to VSS)
# A sine-like clock commutes the clock pair slowly. The tail node follows the higher clock gate less
# a V_GS: steered, V_high - V_GS(I); at a crossing both devices carry I/2 at the common mode,
# V_cm - V_GS(I/2). It dips by about the clock's single-ended amplitude a less
# V_GS(I) - V_GS(I/2) twice a clock period, and both latches of a divider dip together. Its
# capacitance is mostly the tail device's drain (junction capbd + overlap cgdo: 26 µm of width at
# L = 1.5 µm). As |sin|, the dip's slope jumps from -ΔV_T·ω to +ΔV_T·ω at each crossing, so the
# tail's displacement current swings 2·C_T·ΔV_T·ω peak to peak per latch, and the divider's VDD pin
# twice that (`tail_displacement_pp`). The source nodes ST/SH float up by ΔV_S while their pair is
# off and give the charge C_S·ΔV_S back, fast, when it turns on; between master and slave these
# move in opposite directions and cancel to first order, leaving their rise/fall asymmetry.
# Line rejection with the clock common mode following VDD: the tail node follows VDD 1:1, so the
# tail current changes by g_ds·ΔV (the tail's V_DS headroom at 1.62 V sets g_ds); the swing is
# I·RL once settled, so its static change is the tail current's. At 2 GHz the swing is not settled
# at ss:1.62:125, and the settling's speed moves with VDD: the rest of the measured figure.

def tail_dip(a_se: float, vgs_full: float, vgs_half: float) -> float:
    """Tail-node dip at a clock crossing without a clamp (V): a - (V_GS(I) - V_GS(I/2)), ≥ 0."""
    return max(0.0, a_se - (vgs_full - vgs_half))


def tail_displacement_pp(c_tail: float, dv_tail: float, f_clk: float, n_latches: int = 1) -> float:
    """Peak-to-peak displacement current (A) of n tail nodes dipping by dv_tail as |sin| at each
    crossing of an f_clk clock: 2·C_T·ΔV_T·ω each, all in phase."""
    return n_latches * 2.0 * c_tail * dv_tail * 2.0 * math.pi * f_clk


def line_static_pct(i_tail_lo: float, i_tail_hi: float) -> float:
    """Static swing change (%) for the 100 mV supply step: the tail current's relative change
    between VDD - 50 mV and VDD + 50 mV (swing = I·RL once settled)."""
    return 100.0 * abs(i_tail_hi - i_tail_lo) / (0.5 * (i_tail_hi + i_tail_lo))


@dataclass
class CommutationPoint:
    corner: Corner
    v_tail_steered: float     # V, tail node with the clock steered (buffer input held)
    v_tail_cross: float       # V, tail node with the clock at its crossing (buffer input balanced)
    v_st_on: float            # V, track source with its pair on (steered into track)
    v_st_off: float           # V, track source with its pair off (steered into hold)
    c_tail: float             # F, tail device drain: capbd + cgdo
    clock_se_amp: float       # V, clock single-ended amplitude a (steered: (V_CK - V_CKB)/2)
    i_tail: float             # A, tail device current (steered)
    i_tail_lo: float          # A, at VDD - 50 mV (clock buffer and bias block on the same VDD)
    i_tail_hi: float          # A, at VDD + 50 mV
    gds_tail: float           # S

    @property
    def dv_tail(self) -> float:
        return self.v_tail_steered - self.v_tail_cross

    @property
    def dv_source(self) -> float:
        return self.v_st_off - self.v_st_on


def commutation_decks(topology: str, corner: Corner, view: str = "schematic") -> list[runner.Deck]:
    """Op decks of one latch on the bias block, clocked by its own buffer with the buffer's input
    held: steered into track (+1), at the crossing (0), steered into hold (-1), and steered into track
    at VDD ∓ 50 mV (buffer, block and latch on that VDD). D high, DB low at the data levels."""
    from dicml.benches.common import block_netlist
    from dicml.benches.divider import BlockBias, BufferClock
    from dicml.circuits import registry
    from dicml.corners import Corner as _C
    topo = registry.get(topology)
    circuit = topo.circuit()
    tail = _first(circuit, "tail")
    clock = BufferClock(topo.clock_buffer, view)
    out = []
    for tag, level, dv in (("track", 1, 0.0), ("cross", 0, 0.0), ("hold", -1, 0.0), ("track_lo", 1, -0.05),
                           ("track_hi", 1, 0.05)):
        c = _C(corner.process, round(corner.vdd + dv, 4), corner.temp_c)
        dcm = topo.data_cm(c.vdd)
        body = "\n".join([
            f"VDD vdd 0 {c.vdd:g}", "VSS0 vss0 0 0",
            BlockBias()(["vbn0", *clock.vbn_nets], c),
            clock.defs(), clock.sources(c, level=level),
            f"Vd d 0 {dcm + 0.1:.6g}", f"Vdb db 0 {dcm - 0.1:.6g}",
            f"X1 d db ck ckb q qb vbn0 vdd vss0 {circuit.name}"])
        vec = {"vt": "v(x1.tail)", "vst": "v(x1.st)", "vck": "v(ck) - v(ckb)",
               "capbd": _dev_vec("x1", tail, "capbd"), "cgdo": _dev_vec("x1", tail, "cgdo"),
               "id_tail": _dev_vec("x1", tail, "id"), "gds_tail": _dev_vec("x1", tail, "gds")}
        lets = "\n".join(f"let {k} = {v}" for k, v in vec.items())
        control = f"op\n{lets}\nprint {' '.join(vec)}"
        out.append(runner.Deck(f"hand commutation {circuit.name} {tag} {c} {view}",
                               deck(f"hand commutation op ({tag})", c, block_netlist(circuit, view), body, control)))
    return out


def commutation_points(topology: str, corners: list[Corner], view: str = "schematic") -> list[CommutationPoint]:
    decks = [d for c in corners for d in commutation_decks(topology, c, view)]
    res = runner.run(decks)
    out = []
    for i, c in enumerate(corners):
        tr, cr, ho, lo, hi = (r.values for r in res[5 * i:5 * i + 5])
        # the tail unit is m copies: the op quantities are per instance of the first copy when
        # expanded; capbd/cgdo of an m= instance are of the whole device
        out.append(CommutationPoint(
            c, tr["vt"], cr["vt"], tr["vst"], ho["vst"], abs(tr["capbd"]) + abs(tr["cgdo"]),
            abs(tr["vck"]) / 2, abs(tr["id_tail"]), abs(lo["id_tail"]), abs(hi["id_tail"]), abs(tr["gds_tail"])))
    return out


# ---------------------------------------------------------------------------------------------
# Resistor corners (issue 27): the replica holds the swing I·RL (IREF = V_BG/R_poly, so
# 8·IREF·RL does not move with the sheet); the tail current then moves as 1/RL.

def resistor_corner_current(i_nom: float, rl_nom: float, rl_corner: float) -> float:
    """Tail current (A) at a resistor corner with the swing held: I·RL constant."""
    return i_nom * rl_nom / rl_corner


def nominal_current_for(i_limit: float, rl_nom: float, rl_low: float) -> float:
    """The largest nominal tail current (A) that keeps the low-RL corner at or under i_limit."""
    return i_limit * rl_low / rl_nom


def rl_values(rl_w: float, rl_l: float, corners: list[Corner]) -> dict[str, float]:
    """RL (Ω) of a lone res_high_po of the latch's load size at each corner (ngspice op, 1 V)."""
    from dicml.circuits.netlist import Device
    r = Device("RX", "res", ("a", "0", "0"), rl_w, rl_l)
    decks = [runner.Deck(f"hand RL {c}", deck("lone RL", c, "", r.spice() + "\nVA a 0 1",
                                             "op\nlet r = -1 / i(VA)\nprint r")) for c in corners]
    return {str(c): res.value("r") for c, res in zip(corners, runner.run(decks, progress=False))}


# ---------------------------------------------------------------------------------------------
# Offset against clock-to-Q (issue 27): what 3σ + |mean| ≤ limit costs in clock-to-Q.
#
# The kit draws σ(ΔV_TH) per device as slope/sqrt(W·L) with a slope of its own for each W/L bin
# (`sky130_fd_pr__nfet_01v8.pm3.spice`: vth0, voff, nfactor, toxe), so the input offset of the data
# pair goes as A(L)/sqrt(W·L) with an effective A(L) that falls as L grows. `make tradeoff`
# measures, on the extracted view with 200 runs each, σ and clock-to-Q over the data pair's W at
# each L; A(L) = σ·sqrt(W·L) comes out flat in W at each L (the data pair sets the offset; the hold
# pair, loads and tail add little), and clock-to-Q grows about linearly with W at each L (the data
# pair's gate hangs on the driving latch's output). Needed: σ ≤ (limit - |mean|)/3, so
# W·L ≥ (3·A(L)/(limit - |mean|))². The bound takes at each measured L the most favourable A(L)
# (the smallest measured) and clock-to-Q line (through the measured points, extended to the W
# needed with the smallest slope measured at that L), and |mean| = 0: no design of that family
# reaches the limit faster.

def offset_speed_bound(rows: list[dict], offset_limit_mv: float, hold_w_um: float, rl_l_um: float) -> dict:
    """The fastest clock-to-Q (ps) at which the data pair holds 3σ ≤ offset_limit_mv, per measured
    data length, from `make tradeoff`'s rows (reports/offset_tradeoff.csv) at this hold width and
    load length. Returns {"per_length": {L: {...}}, "clk_to_q_ps": the smallest, "length_um": its L}."""
    by_l: dict[float, list[dict]] = {}
    for r in rows:
        if float(r["hold_w_um"]) == hold_w_um and float(r["rl_l_um"]) == rl_l_um:
            by_l.setdefault(float(r["data_l_um"]), []).append(r)
    per_length = {}
    for length, pts in sorted(by_l.items()):
        if len(pts) < 2:
            continue            # one point gives no clock-to-Q slope in W
        pts = sorted(pts, key=lambda r: float(r["data_w_um"]))
        a_eff = min(float(r["sigma_mV"]) * math.sqrt(float(r["data_w_um"]) * length) for r in pts)
        w_needed = (3 * a_eff / offset_limit_mv) ** 2 / length
        slopes = [(float(b["clk_to_q_tt_ps"]) - float(a["clk_to_q_tt_ps"])) / (float(b["data_w_um"]) - float(a["data_w_um"]))
                  for a, b in zip(pts, pts[1:])]
        slope = min(slopes)
        # from the measured point nearest in W, along the smallest slope
        near = min(pts, key=lambda r: abs(float(r["data_w_um"]) - w_needed))
        c2q = float(near["clk_to_q_tt_ps"]) + slope * (w_needed - float(near["data_w_um"]))
        per_length[length] = {"a_eff_mv_um": a_eff, "w_needed_um": w_needed, "slope_ps_per_um": slope,
                              "clk_to_q_ps": c2q}
    if not per_length:
        raise ValueError(f"offset_speed_bound: no data length with two points at hold {hold_w_um} µm, RL {rl_l_um} µm")
    best = min(per_length, key=lambda k: per_length[k]["clk_to_q_ps"])
    return {"per_length": per_length, "clk_to_q_ps": per_length[best]["clk_to_q_ps"], "length_um": best}
