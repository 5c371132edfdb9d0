"""Differential swing (row diff_swing) and tail current (row tail_current).

Divide-by-2 at a 250 MHz clock so both states settle. Swing: V(Q)-V(QB) of the slave sampled at the
end of each output half-period (just before each slave-opening edge, CK falling), mean of the positive
samples minus mean of the negative samples, in mV (peak-to-peak differential, 2·Iss·RL).
Tail current: mean over 8 clock periods of the slave latch's ground current i(VSS1), in µA:
every VBN-gated tail (boost and keep-alive included). The VBN pin is a gate, so nothing of the bias
reaches VSS1 (the ideal bias's bench diode and the block's devices return to ground elsewhere).
Corners: short = the diff_swing row's corners; full = tt/ss/ff × -40/27/125 °C × 1.62/1.8/1.98 V.
Both forms run the same deck at a corner (8 measured periods): the hot swings drift from period to
period under the sine clock, and with 4 periods in the short form a figure at its limit came out on
the other side of it in CI's check than in the study's (boosted, ff:1.62:125: 357.1 against 355.3 mV).
"""
from __future__ import annotations

import itertools

import numpy as np

from dicml import runner
from dicml.benches.common import Measurement
from dicml.benches.divider import (bias_note, clock_note, crossings, divider_deck, ideal_bias, make_clock, read_wrdata,
                                   row_corners)
from dicml.corners import Corner, parse_corners

F_CLK = 250e6
SETTLE_PERIODS = 2
MEASURED_PERIODS = 8
SAMPLE_BEFORE_PERIODS = 0.25    # sample a quarter period before the slave-opening clock crossing

CONTROL = """
tran {tstep:g} {tstop:g} 0 {tmax:g}
let vout = v(q) - v(qb)
let ivss = i(VSS1)
let vck = v(ck) - v(ckb)
wrdata swing.txt vout ivss vck
"""


def full_grid() -> list[Corner]:
    return [Corner(p, v, t) for p, t, v in itertools.product(("tt", "ss", "ff"), (-40, 27, 125), (1.62, 1.8, 1.98))]


def swing_levels(t, v, vck, f_clk: float = F_CLK, t_start: float = SETTLE_PERIODS / F_CLK):
    """(high, low) mean settled differential levels (V), sampled a quarter clock period before
    each falling zero crossing of CK-CKB at the latch pins (the slave opening), i.e. in the middle
    of the slave's hold half-period, where a pulse clock is flat and a sine clock at its peak:
    the clock pair is fully steered there whatever the clock's edges."""
    ts = crossings(t, vck, 0.0, -1) - SAMPLE_BEFORE_PERIODS / f_clk
    ts = ts[(ts > t_start) & (ts <= t[-1])]
    s = np.interp(ts, t, v)
    hi, lo = s[s > 0], s[s < 0]
    if hi.size == 0 or lo.size == 0:
        return float(s.mean()), float(s.mean())     # not toggling: swing 0
    return float(hi.mean()), float(lo.mean())


def make_deck(topology: str, corner: Corner, view: str = "schematic", short: bool = True, bias=ideal_bias,
              sizes: dict | None = None, clock="real") -> str:
    n = MEASURED_PERIODS           # the same in both forms (module docstring)
    tstop = (SETTLE_PERIODS + n) / F_CLK
    control = CONTROL.format(tstep=5e-12, tstop=tstop, tmax=20e-12)
    return divider_deck(topology, corner, F_CLK, control, view, bias=bias, sizes=sizes, title="swing", clock=clock)


def read(result):
    """(t, V(Q)-V(QB), i(VSS1), CK-CKB) of a swing deck's run."""
    t, (v, i, vck) = read_wrdata(result.file("swing.txt"), 3)
    return t, v, i, vck


def tail_current(t, i) -> float:
    """Mean of one latch's ground current i(VSS1) (A) over the settled part of a swing deck's run."""
    m = t >= SETTLE_PERIODS / F_CLK
    return float(np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0]))


def levels(result) -> tuple[float, float]:
    """swing_levels of a swing deck's run."""
    t, v, _, vck = read(result)
    return swing_levels(t, v, vck)


def run(topology: str, corners=None, view: str = "schematic", short: bool = True, bias=ideal_bias,
        sizes: dict | None = None, clock="real") -> list[Measurement]:
    if corners is None:
        corners = row_corners("diff_swing") if short else full_grid()
    else:
        corners = parse_corners(corners)
    decks = [runner.Deck(f"swing {topology} {c} {view}", make_deck(topology, c, view, short, bias, sizes, clock))
             for c in corners]
    out = []
    how = f"{bias_note(bias)}; {clock_note(make_clock(clock, topology, view))}"
    for c, r in zip(corners, runner.run(decks)):
        t, v, i, vck = read(r)
        hi, lo = swing_levels(t, v, vck)
        out.append(Measurement("diff_swing", topology, str(c), 1e3 * (hi - lo), view,
                               f"hold levels {1e3*hi:+.0f}/{1e3*lo:+.0f} mV, divide-by-2 at 250 MHz; {how}"))
        out.append(Measurement("tail_current", topology, str(c), 1e6 * tail_current(t, i), view,
                               f"mean i(VSS) of one latch (all VBN-gated tails) while toggling; {how}"))
    return out
