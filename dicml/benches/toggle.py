"""Divide-by-2 toggle at 2 GHz (row toggle_2ghz), and the one toggle test every bench uses.

Two latches in a master-slave loop, clocked as the row's definition says (the real drive by default:
a sine into the topology's clock buffer; `clock="ideal"` for the 10 ps pulse clock). `toggle_errors`
is row toggle_2ghz's test, and the test of "toggles correctly" wherever another row relies on it
(supply_voltage through vmin.py, line_rejection, the ripple of supply_current.py): there is no
other copy. `min_pp` is its amplitude limit, 70 % (KEEP_FRACTION) of the diff_swing row's minimum,
read from the spec table every time (an unreadable spec raises its SpecError: no fallback figure).
"""
from __future__ import annotations

import numpy as np

from dicml import runner
from dicml.benches.common import Measurement
from dicml.benches.divider import (bias_note, clock_note, crossings, divider_deck, ideal_bias, make_clock,
                                   read_wrdata, row_corners)
from dicml.corners import Corner, parse_corners

ROW = "toggle_2ghz"
F_CLK = 2e9
SETTLE_S = 4e-9

CONTROL = """
tran {tstep:g} {tstop:g} 0 {tmax:g}
let vout = v(q) - v(qb)
wrdata toggle.txt vout
"""


KEEP_FRACTION = 0.7      # a toggling or held output must reach 70 % of the diff_swing row's minimum
PERIOD_TOL = 0.2         # an output period may differ from two clock periods by 20 % of a clock period


def min_pp(spec=None) -> float:
    """The toggle test's amplitude limit, in V: KEEP_FRACTION of row diff_swing's minimum (mV) of
    `spec` (default: the project's spec table, dicml.spec.load_spec()). No fallback: a spec that
    cannot be read raises its own SpecError naming the file."""
    if spec is None:
        from dicml.spec import load_spec
        spec = load_spec()
    return KEEP_FRACTION * spec.rows["diff_swing"].min * 1e-3


def toggle_errors(t, v, f_clk: float = F_CLK, t_start: float = SETTLE_S, n_periods: int = 16,
                  min_pp_v: float | None = None) -> int:
    """Errors of row toggle_2ghz: of the n_periods output periods after t_start, those that are not a
    correct divide-by-2 period. v is V(Q)-V(QB); min_pp_v the amplitude limit in V (default
    `min_pp()`, from the spec).

    This is the union of the two tests the project used to carry (toggle.py's window test and
    supply_current.py's period test), so it is the stricter of both. With r_0 the first rising zero
    crossing at or after t_start and r_1, r_2, ... the rising crossings after it, output period k
    (k = 0 .. n_periods-1) is correct only if all of:
      - window test: the fixed window [t0 + k·2T, t0 + (k+1)·2T), t0 = r_0 - 2T/4 (T = 1/f_clk),
        lies inside the data and holds exactly one rising and one falling zero crossing (catches a
        divide-by-1, a stuck output, and a phase that drifts off the 2T grid over several periods);
      - period test: r_{k+1} exists and r_{k+1} - r_k is two clock periods within PERIOD_TOL·T
        (catches a single period that is too short or too long, which the windows let through
        until the drift piles up);
      - amplitude: V(Q)-V(QB) spans at least min_pp_v peak to peak both over the window and over
        [r_k, r_{k+1}].
    An output that never crosses rising after t_start has n_periods errors."""
    min_pp_v = min_pp() if min_pp_v is None else float(min_pp_v)
    t, v = np.asarray(t, float), np.asarray(v, float)
    per = 1.0 / f_clk
    per_out = 2.0 * per
    rise = crossings(t, v, 0.0, +1)
    fall = crossings(t, v, 0.0, -1)
    rise_after = rise[rise >= t_start]
    if rise_after.size == 0:
        return n_periods
    t0 = rise_after[0] - per_out / 4         # windows placed so the rising edge sits a quarter in

    def spans(a, b, closed):
        seg = v[(t >= a) & ((t <= b) if closed else (t < b))]
        return seg.size > 0 and seg.max() - seg.min() >= min_pp_v

    errors = 0
    for k in range(n_periods):
        a, b = t0 + k * per_out, t0 + (k + 1) * per_out
        window_ok = (b <= t[-1] and np.count_nonzero((rise >= a) & (rise < b)) == 1
                     and np.count_nonzero((fall >= a) & (fall < b)) == 1 and spans(a, b, closed=False))
        period_ok = (k + 1 < rise_after.size
                     and abs(rise_after[k + 1] - rise_after[k] - per_out) <= PERIOD_TOL * per
                     and spans(rise_after[k], rise_after[k + 1], closed=True))
        if not (window_ok and period_ok):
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
