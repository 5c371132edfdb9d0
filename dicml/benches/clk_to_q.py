"""Clock-to-Q delay (rows clk_to_q_tt, clk_to_q_ss).

DUT latch with ideal settled differential D (levels VDD-Iss·RL and VDD) and loaded by one identical
latch's D input; clock 1 GHz, 10 ps edges. D toggles every 2 clock periods in the middle of the hold
phase, so every other opening (CK-CKB rising through 0) edge moves Q, alternately rising and falling.
Delay = 50 % differential crossing of CK-CKB (opening edge) to the 50 % (zero) crossing of Q-QB;
the figure is the larger of the rising and falling delays (worst over the measured edges).
"""
from __future__ import annotations

import numpy as np

from dicml import runner
from dicml.benches.common import Measurement
from dicml.benches.divider import (bias_note, clock_note, crossings, ideal_bias, latch_with_load_deck, make_clock,
                                   read_wrdata)
from dicml.corners import Corner, parse_corners

ROWS = {"tt": "clk_to_q_tt", "ss": "clk_to_q_ss"}
F_CLK = 1e9
SETTLE_S = 2e-9

CONTROL = """
tran {tstep:g} {tstop:g} 0 {tmax:g}
let vck = v(ck) - v(ckb)
let vq = v(q) - v(qb)
wrdata c2q.txt vck vq
"""


def row_for(corner: Corner) -> str:
    """ss-process corners are held against clk_to_q_ss, every other corner against clk_to_q_tt."""
    return ROWS["ss"] if corner.process == "ss" else ROWS["tt"]


def clk_to_q_delays(t, vck, vq, t_start: float = SETTLE_S, f_clk: float = F_CLK):
    """(rising delays, falling delays) in s: for each opening edge after t_start, the first zero
    crossing of vq within half a clock period after it, classified by direction."""
    t = np.asarray(t, float)
    edges = crossings(t, vck, 0.0, +1)
    edges = edges[edges >= t_start]
    qr, qf = crossings(t, vq, 0.0, +1), crossings(t, vq, 0.0, -1)
    half = 0.5 / f_clk
    rising, falling = [], []
    for e in edges:
        r = qr[(qr > e) & (qr < e + half)]
        f = qf[(qf > e) & (qf < e + half)]
        if r.size:
            rising.append(r[0] - e)
        if f.size:
            falling.append(f[0] - e)
    return np.array(rising), np.array(falling)


def make_deck(topology: str, corner: Corner, view: str = "schematic", short: bool = True, bias=ideal_bias,
              sizes: dict | None = None, clock="real") -> str:
    per = 1 / F_CLK
    n_data = 2 if short else 4            # data periods (each 2 clock periods = one rise + one fall)
    tstop = SETTLE_S + n_data * 2 * per + 0.6 * per
    control = CONTROL.format(tstep=0.5e-12, tstop=tstop, tmax=1e-12)
    # D changes at 0.75 T + k·T... (mid-hold), toggling every 2 T
    return latch_with_load_deck(topology, corner, F_CLK, 4 * per, 0.75 * per, control, view, bias=bias,
                                sizes=sizes, title="clk_to_q", clock=clock)


def run(topology: str, corners=None, view: str = "schematic", short: bool = True, bias=ideal_bias,
        sizes: dict | None = None, clock="real") -> list[Measurement]:
    if corners is None:
        from dicml.benches.divider import row_corners
        corners = row_corners("clk_to_q_tt") + row_corners("clk_to_q_ss")
    else:
        corners = parse_corners(corners)
    decks = [runner.Deck(f"clk_to_q {topology} {c} {view}", make_deck(topology, c, view, short, bias, sizes, clock))
             for c in corners]
    how = f"{bias_note(bias)}; {clock_note(make_clock(clock, topology, view))}"
    out = []
    for c, r in zip(corners, runner.run(decks)):
        t, (vck, vq) = read_wrdata(r.file("c2q.txt"), 2)
        rise, fall = clk_to_q_delays(t, vck, vq)
        if rise.size == 0 or fall.size == 0:
            val, note = float("inf"), f"Q did not follow D (rising {rise.size}, falling {fall.size} edges); {how}"
        else:
            val = 1e12 * max(rise.max(), fall.max())
            note = f"rise {1e12*rise.max():.1f} ps, fall {1e12*fall.max():.1f} ps; 1 GHz clock, load latch; {how}"
        out.append(Measurement(row_for(c), topology, str(c), val, view, note))
        # the two edges beside the row (informational), so the report shows each view's own
        for edge, d in (("rise", rise), ("fall", fall)):
            if d.size:
                out.append(Measurement(f"{row_for(c)}.{edge}", topology, str(c), 1e12 * d.max(), view,
                                       f"Q {'rising' if edge == 'rise' else 'falling'}: worst of {d.size} edges, ps"))
    return out
