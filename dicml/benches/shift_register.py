"""4-bit master-slave shift register on one bias block (transistor-level pattern test).

Eight latches of one topology, all biased by the block's VBN0..VBN7 (IREF as in bias_psrr.iref_lines),
wired as four master-slave stages: master k (transparent while CK high) samples at the CK falling
edge, slave k (transparent while CK low) drives stage k+1. Clock: ideal differential 2 GHz, 10 ps
edges, at the topology's clock common mode. D: ideal CML-level PWL (VDD / VDD-0.2 V, 10 ps edges)
carrying PRBS7 (x^7+x^6+1, seed all ones), one bit per clock period, changing on the CK rising edge
(half a period from the sampling edge).

Read-out: V(Q4)-V(QB4) sampled 20 ps before each CK falling edge (end of the last slave's hold).
Sample m holds bit m-4 (four stages, one clock period each). errors = samples from bit SKIP on that
differ from the written bit; the figure is bit-exact when errors = 0. The delay that fits best is
reported beside it. Corners: tt and ss:1.62:125.
"""
from __future__ import annotations

import numpy as np

from dicml import runner
from dicml.benches.bias_psrr import iref_lines
from dicml.benches.common import Measurement, block_netlist, deck
from dicml.benches.divider import clock_note, make_clock, read_wrdata
from dicml.circuits import bias, registry
from dicml.corners import parse_corners

F_CLK = 2e9
EDGE = 10e-12
STAGES = 4
DELAY_BITS = STAGES
SKIP = 6                       # bits ignored at the start (pipeline fill, bias settling)
DEFAULT_CORNERS = "tt:1.8:27,ss:1.62:125"


def prbs7(n: int, seed: int = 0x7F) -> list[int]:
    s, out = seed, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        out.append((s >> 6) & 1)
        s = ((s << 1) | b) & 0x7F
    return out


def data_pwl(bits, hi, lo, per, edge=EDGE):
    """Differential PWL pair: bit k valid on [k*per, (k+1)*per), edges at multiples of per."""
    pd, pn = [(0.0, hi if bits[0] else lo)], [(0.0, lo if bits[0] else hi)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = k * per
            a, b = (hi, lo) if bits[k - 1] else (lo, hi)
            pd += [(t, a), (t + edge, b)]
            pn += [(t, b), (t + edge, a)]
    f = lambda pts: " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)
    return f"PWL({f(pd)})", f"PWL({f(pn)})"


def make_deck(topology, corner, sizes, n_bits, view="schematic", iref="vbg", clock="real"):
    """With the real drive, each master-slave stage has its own clock buffer (as a clock tree gives
    each pair of latches), all fed by one VCO, their tails on a second dicml_bias (the eight outputs
    of the first carry the eight latches); with the ideal clock, one ideal pulse clock on all."""
    topo = registry.get(topology)
    lat = topo.circuit()
    blk = bias.bias_block(sizes)
    clk = make_clock(clock, topo, view)
    per = 1 / F_CLK
    v = corner.vdd
    dcm = topo.data_cm(v)
    hi, lo = dcm + registry.SWING_SE / 2, dcm - registry.SWING_SE / 2
    bits = prbs7(n_bits)
    pd, pn = data_pwl(bits, hi, lo, per)
    ib = [f"vbn{k}" for k in range(bias.N_OUT)]
    body = [f"VDD vdd 0 {v:g}", iref_lines(sizes, iref),
            f"XBIAS iref {' '.join(ib)} vdd 0 {blk.name}",
            f"VDIN d1 0 {pd}", f"VDINB db1 0 {pn}"]
    if clk.kind == "ideal":
        body.append(clk.sources(corner, f_hz=F_CLK))
    else:
        body += [clk.defs(), iref_lines(sizes, iref, node="ck_iref", prefix="CKB"),
                 f"XCKBIAS ck_iref {' '.join(f'vbnck{k}' for k in range(bias.N_OUT))} vdd 0 {blk.name}",
                 bias.vbn_dummy(sizes).spice()]
        body += [f"XCKD{k} vbnck{k} 0 {bias.vbn_dummy(sizes).name}" for k in range(STAGES, bias.N_OUT)]
        # one VCO into every stage's buffer: stage s's buffer input is the VCO's (ideal) sine
        body.append(clk.sources(corner, f_hz=F_CLK, ck="ck1", ckb="ckb1", tag="1", vbn="vbnck0"))
        for s_ in range(2, STAGES + 1):
            body.append(f"XCKBUF{s_} ckin1 ckinb1 ck{s_} ckb{s_} vbnck{s_ - 1} vdd 0 {clk.defs_name}")
    for s in range(1, STAGES + 1):
        ck, ckb = ("ck", "ckb") if clk.kind == "ideal" else (f"ck{s}", f"ckb{s}")
        body.append(f"XM{s} d{s} db{s} {ck} {ckb} m{s} mb{s} vbn{2*s-2} vdd 0 {lat.name}")
        body.append(f"XS{s} m{s} mb{s} {ckb} {ck} d{s+1} db{s+1} vbn{2*s-1} vdd 0 {lat.name}")
    tstop = n_bits * per
    ctl = f"""
tran 2p {tstop:g} 0 5p
let vout = v(d{STAGES+1}) - v(db{STAGES+1})
wrdata sr.txt vout
"""
    subckts = block_netlist(blk, view) + block_netlist(lat, view)
    return deck(f"shift register {topology}", corner, subckts, "\n".join(body), ctl), bits


def read_bits(t, v, n_bits, per=1 / F_CLK):
    ts = (np.arange(n_bits) + 0.5) * per - 20e-12
    return (np.interp(ts, t, v) > 0).astype(int)


def errors(read, bits, delay=DELAY_BITS, skip=SKIP):
    m = np.arange(skip + delay, len(read))
    return int(np.count_nonzero(read[m] != np.asarray(bits)[m - delay])), len(m)


def run(topology: str = "conventional", corners=None, view: str = "schematic", short: bool = True,
        sizes: dict | None = None, clock="real") -> list[Measurement]:
    corners = parse_corners(corners or DEFAULT_CORNERS)
    sizes = sizes or bias.load_sizes()
    n_bits = 48 if short else 127 + 16
    made = [make_deck(topology, c, sizes, n_bits, view, clock=clock) for c in corners]
    res = runner.run([runner.Deck(f"shift_register {topology} {c}", d) for c, (d, _) in zip(corners, made)])
    out = []
    for c, r, (_, bits) in zip(corners, res, made):
        t, (v,) = read_wrdata(r.file("sr.txt"), 1)
        rd = read_bits(t, v, n_bits)
        err, n = errors(rd, bits)
        best = min(range(0, 9), key=lambda d: errors(rd, bits, d)[0])
        out.append(Measurement("shift_register", topology, str(c), err, view,
                               f"PRBS7 {n} bits at 2 GHz through 4 master-slave stages on dicml_bias; "
                               f"pipeline delay {DELAY_BITS} (best fit {best}); "
                               f"{clock_note(make_clock(clock, topology, view))}"))
    return out
