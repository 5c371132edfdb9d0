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


def _dev_vec(inst: str, dev: str, kind: str, what: str) -> str:
    model = "sky130_fd_pr__nfet_01v8" if kind == "nfet" else "sky130_fd_pr__pfet_01v8"
    return f"@m.{inst}.x{dev.lower()}.m{model}[{what}]"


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
            "vth": _dev_vec("x1", data.name, data.kind, "vth"),
            "vgs": _dev_vec("x1", data.name, data.kind, "vgs"),
            "vds_data": _dev_vec("x1", data.name, data.kind, "vds"),
            "vdsat_data": _dev_vec("x1", data.name, data.kind, "vdsat"),
            "vdsat_tail": _dev_vec("x1", tail.name, tail.kind, "vdsat"),
            "vds_tail": _dev_vec("x1", tail.name, tail.kind, "vds"),
            "id_data": _dev_vec("x1", data.name, data.kind, "id"),
            "id_hold": _dev_vec("x1", hold.name, hold.kind, "id"),
            "gm_hold": _dev_vec("x1", hold.name, hold.kind, "gm"),
            "gm_data": _dev_vec("x1", data.name, data.kind, "gm"),
            "gds_tail": _dev_vec("x1", tail.name, tail.kind, "gds"),
            "cgg_data": _dev_vec("x1", data.name, data.kind, "cgg"),
            "cgg_hold": _dev_vec("x1", hold.name, hold.kind, "cgg"),
            "cbd_data": _dev_vec("x1", data.name, data.kind, "capbd"),
            "cbd_hold": _dev_vec("x1", hold.name, hold.kind, "capbd"),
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
