"""Differential swing (row diff_swing) and tail current (row tail_current).

Divide-by-2 at a 250 MHz clock so both states settle. Swing: V(Q)-V(QB) of the slave sampled at the
end of each output half-period (just before each slave-opening edge, CK falling), mean of the positive
samples minus mean of the negative samples, in mV (peak-to-peak differential, 2·Iss·RL).
Tail current: mean over 8 clock periods (short: 4) of the slave latch's ground current i(VSS1), in µA:
every VBN-gated tail (boost and keep-alive included). The VBN pin is a gate, so nothing of the bias
reaches VSS1 (the ideal bias's bench diode and the block's devices return to ground elsewhere).
Corners: short = the diff_swing row's corners; full = tt/ss/ff × -40/27/125 °C × 1.62/1.8/1.98 V.
"""
from __future__ import annotations

import itertools

import numpy as np

from dicml import runner
from dicml.benches.common import Measurement
from dicml.benches.divider import (EDGE_S, bias_note, divider_deck, ideal_bias, read_wrdata,
                                   row_corners)
from dicml.corners import Corner, parse_corners

F_CLK = 250e6
SETTLE_PERIODS = 2
SAMPLE_BEFORE_S = 0.1e-9

CONTROL = """
tran {tstep:g} {tstop:g} 0 {tmax:g}
let vout = v(q) - v(qb)
let ivss = i(VSS1)
wrdata swing.txt vout ivss
"""


def full_grid() -> list[Corner]:
    return [Corner(p, v, t) for p, t, v in itertools.product(("tt", "ss", "ff"), (-40, 27, 125), (1.62, 1.8, 1.98))]


def swing_levels(t, v, f_clk: float = F_CLK, t_start: float = SETTLE_PERIODS / F_CLK):
    """(high, low) mean settled differential levels (V), sampled SAMPLE_BEFORE_S before each CK
    falling edge (slave opening) after t_start."""
    per = 1 / f_clk
    first = per / 2 + EDGE_S / 2
    k0 = max(0, int(np.ceil((t_start - first) / per)))
    ts = first + np.arange(k0, int((t[-1] - first) / per) + 1) * per - SAMPLE_BEFORE_S
    ts = ts[(ts > t_start) & (ts <= t[-1])]
    s = np.interp(ts, t, v)
    hi, lo = s[s > 0], s[s < 0]
    if hi.size == 0 or lo.size == 0:
        return float(s.mean()), float(s.mean())     # not toggling: swing 0
    return float(hi.mean()), float(lo.mean())


def make_deck(topology: str, corner: Corner, view: str = "schematic", short: bool = True, bias=ideal_bias,
              sizes: dict | None = None) -> str:
    n = 4 if short else 8
    tstop = (SETTLE_PERIODS + n) / F_CLK
    control = CONTROL.format(tstep=5e-12, tstop=tstop, tmax=20e-12)
    return divider_deck(topology, corner, F_CLK, control, view, bias=bias, sizes=sizes, title="swing")


def run(topology: str, corners=None, view: str = "schematic", short: bool = True, bias=ideal_bias,
        sizes: dict | None = None) -> list[Measurement]:
    if corners is None:
        corners = row_corners("diff_swing") if short else full_grid()
    else:
        corners = parse_corners(corners)
    decks = [runner.Deck(f"swing {topology} {c} {view}", make_deck(topology, c, view, short, bias, sizes))
             for c in corners]
    out = []
    t0 = SETTLE_PERIODS / F_CLK
    for c, r in zip(corners, runner.run(decks)):
        t, (v, i) = read_wrdata(r.file("swing.txt"), 2)
        hi, lo = swing_levels(t, v)
        out.append(Measurement("diff_swing", topology, str(c), 1e3 * (hi - lo), view,
                               f"hold levels {1e3*hi:+.0f}/{1e3*lo:+.0f} mV, divide-by-2 at 250 MHz; {bias_note(bias)}"))
        m = t >= t0
        span = t[m][-1] - t[m][0]
        itail = float(np.trapezoid(i[m], t[m]) / span)
        out.append(Measurement("tail_current", topology, str(c), 1e6 * itail, view,
                               f"mean i(VSS) of one latch (all VBN-gated tails) while toggling; {bias_note(bias)}"))
    return out
