"""Divide-by-2 toggle at 2 GHz (row toggle_2ghz).

Two latches in a master-slave loop, ideal differential 2 GHz clock with 10 ps edges. After 4 ns of
start-up, the next N output periods (short 16, full 64) are checked: an expected output period is the
window [t0 + k·2T, t0 + (k+1)·2T) with t0 the first rising zero crossing of V(Q)-V(QB) after 4 ns; a
window is correct when it holds exactly one rising and one falling crossing and its peak-to-peak is at
least 70 % of the diff_swing row minimum. errors = windows that are not correct (a divider that never
crosses after 4 ns has N errors).
"""
from __future__ import annotations

import numpy as np

from dicml import runner
from dicml.benches.common import Measurement
from dicml.benches.divider import (bias_note, clock_note, crossings, divider_deck, ideal_bias, make_clock,
                                   read_wrdata, row_corners,
                                   spec_row)
from dicml.corners import Corner, parse_corners

ROW = "toggle_2ghz"
F_CLK = 2e9
SETTLE_S = 4e-9

CONTROL = """
tran {tstep:g} {tstop:g} 0 {tmax:g}
let vout = v(q) - v(qb)
wrdata toggle.txt vout
"""


def min_pp_v() -> float:
    try:
        return 0.7 * spec_row("diff_swing").min * 1e-3
    except Exception:
        return 0.7 * 0.340


def toggle_errors(t, v, f_clk: float = F_CLK, t_start: float = SETTLE_S, n: int = 16,
                  min_pp: float | None = None) -> int:
    """Errors as in the module doc."""
    min_pp = min_pp_v() if min_pp is None else min_pp
    t, v = np.asarray(t, float), np.asarray(v, float)
    per_out = 2.0 / f_clk
    rise = crossings(t, v, 0.0, +1)
    fall = crossings(t, v, 0.0, -1)
    rise_after = rise[rise >= t_start]
    if rise_after.size == 0:
        return n
    t0 = rise_after[0] - per_out / 4         # windows centred so the rising edge sits a quarter in
    errors = 0
    for k in range(n):
        a, b = t0 + k * per_out, t0 + (k + 1) * per_out
        if b > t[-1]:
            errors += 1
            continue
        nr = np.count_nonzero((rise >= a) & (rise < b))
        nf = np.count_nonzero((fall >= a) & (fall < b))
        seg = v[(t >= a) & (t < b)]
        if nr != 1 or nf != 1 or seg.size == 0 or seg.max() - seg.min() < min_pp:
            errors += 1
    return errors


def make_deck(topology: str, corner: Corner, view: str = "schematic", short: bool = True, bias=ideal_bias,
              f_clk: float = F_CLK, sizes: dict | None = None, clock="real") -> str:
    n = 16 if short else 64
    tstop = SETTLE_S + (n + 1.5) * 2 / f_clk
    control = CONTROL.format(tstep=1e-12, tstop=tstop, tmax=2e-12)
    return divider_deck(topology, corner, f_clk, control, view, bias=bias, sizes=sizes, title="toggle", clock=clock)


def run(topology: str, corners=None, view: str = "schematic", short: bool = True, bias=ideal_bias,
        sizes: dict | None = None, f_clk: float = F_CLK, clock="real") -> list[Measurement]:
    corners = parse_corners(corners) if corners else row_corners(ROW)
    n = 16 if short else 64
    decks = [runner.Deck(f"toggle {topology} {c} {view}", make_deck(topology, c, view, short, bias, f_clk, sizes, clock))
             for c in corners]
    how = f"{bias_note(bias)}; {clock_note(make_clock(clock, topology, view))}"
    out = []
    for c, r in zip(corners, runner.run(decks)):
        t, (v,) = read_wrdata(r.file("toggle.txt"), 1)
        e = toggle_errors(t, v, f_clk, SETTLE_S, n)
        out.append(Measurement(ROW, topology, str(c), float(e), view,
                               f"{e}/{n} output periods wrong at {f_clk/1e9:g} GHz; {how}"))
    return out
