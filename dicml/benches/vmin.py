"""Minimum supply of the divide-by-2 (row supply_voltage), printed beside the hand formula.

Definition (specs/dicml.yaml, supply_voltage): the lowest supply at which the divide-by-2 still
toggles correctly at the row's clock (tt, 27 °C, 2 GHz); it must lie at or below the row's `min`
(compare: lowest_working).

"Toggles correctly" is row toggle_2ghz's test, the one dicml.benches.toggle.toggle_errors: after
4 ns, each of the next N output periods (short 16, full 64) is two clock periods long, with
V(Q)-V(QB) crossing zero and reaching toggle.min_pp() peak-to-peak (70 % of the diff_swing row
minimum). The stimulus common modes follow the supply under test (registry clock_cm(vdd),
data_cm(vdd)).

Search, parallel bisection on a 10 mV grid from 0.90 to 1.80 V: each round is one runner.run call
of as many supplies as the runner has cores (at least 2), spread evenly over the untried grid
points inside the bracket (highest failing, lowest passing); the first round includes the top of the
grid. The result is the lowest passing supply of the grid, provided every supply tried above it
passes too. Per round the bracket shrinks by a factor cores + 1: on 2 cores about 5 rounds of 2
decks, on 8 cores at most 3 rounds (a full 91-point sweep gives the same supply wherever passing is monotone
in VDD; tests/test_benches_extra.py holds the two against each other).

Hand value: dicml.hand (V_DD,min = V_swing/4 + V_TH + n·V_ov, with V_TH and V_ov from the sized
latch's ngspice op at tt) through `formula_vdd_min`; the hook returns None if dicml.hand is absent.
"""
from __future__ import annotations

import numpy as np

from dicml import runner
from dicml.benches.common import Measurement, block_netlist, deck
from dicml.benches.supply_current import F_CLK, SETTLE_S, divider_body, resolve
from dicml.benches.toggle import min_pp, toggle_errors
from dicml.benches.divider import bias_note, clock_note, ideal_bias, make_clock
from dicml.corners import Corner

ROW = "supply_voltage"
CORNER = Corner("tt", 1.8, 27.0)
N_SHORT, N_FULL = 16, 64
MAX_STEP_S = 2e-12
GRID = tuple(np.round(np.arange(0.9, 1.8 + 1e-9, 0.01), 3))   # supplies the search may try (V)

CONTROL = """set wr_singlescale
tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}
let vout = v(q) - v(qb)
wrdata vout.txt vout
"""


def passes(vmin_v: float) -> bool:
    """Row supply_voltage holds the *measured V_DD,min* against its lower supply limit (spec
    `compare: lowest_working`: value <= row.min); NaN (never toggles) fails."""
    from dicml.spec import load_spec
    return vmin_v == vmin_v and load_spec().rows[ROW].check(vmin_v)[0]


def toggle_deck(entry, vdd: float, n_periods: int, view: str = "schematic", f_clk: float = F_CLK,
                corner: Corner = CORNER, bias=ideal_bias, clock="real") -> runner.Deck:
    c = corner.with_vdd(round(float(vdd), 4))
    circuit = entry.circuit()
    body = divider_body(circuit.name, c, entry.clock_cm(c.vdd), f_clk, data_cm=entry.data_cm(c.vdd), bias=bias,
                        clock=make_clock(clock, entry, view))
    tstop = SETTLE_S + (2 * n_periods + 2) / f_clk
    ctrl = CONTROL.format(tmax=MAX_STEP_S, tstop=tstop)
    text = deck(f"vmin toggle {circuit.name} ({view})", c, block_netlist(circuit, view), body, ctrl)
    return runner.Deck(f"vmin {circuit.name} {view} {c}", text)


def errors_of(result, n_periods: int, f_clk: float = F_CLK) -> int:
    data = np.loadtxt(result.file("vout.txt"))
    return toggle_errors(data[:, 0], data[:, 1], f_clk, SETTLE_S, n_periods, min_pp())


def lowest_passing(vdds, passes) -> float | None:
    """Lowest supply of a grid above which (inclusive) every point passes; None if the top fails."""
    order = np.argsort(vdds)[::-1]
    low = None
    for i in order:
        if not passes[i]:
            break
        low = float(vdds[i])
    return low


def lowest_tried(tried: dict) -> float | None:
    """lowest_passing over the supplies tried so far ({vdd: errors}, 0 errors = pass)."""
    vs = np.array(sorted(tried))
    return lowest_passing(vs, [tried[v] == 0 for v in vs])


def next_round(grid, tried: dict, width: int) -> list[float]:
    """The supplies of the next round: `width` untried grid points spread evenly inside the bracket
    (highest tried failure below the lowest passing supply, lowest passing supply); the top of the
    grid first. [] when the bracket holds no untried point, or the top fails."""
    top = max(grid)
    if top not in tried:
        rest = [v for v in grid if v != top]
        return [top] + [rest[int(k * len(rest) / width)] for k in range(1, width)]
    low = lowest_tried(tried)
    if low is None:
        return []
    failed_below = [v for v in tried if v < low]
    fail = max(failed_below) if failed_below else -np.inf
    inside = [v for v in grid if fail < v < low and v not in tried]
    if len(inside) <= width:
        return inside
    return [inside[int((k + 1) * len(inside) / (width + 1))] for k in range(width)]


def search(entry, view: str = "schematic", n_periods: int = N_SHORT, f_clk: float = F_CLK,
           grid=GRID, corner: Corner = CORNER, bias=ideal_bias, width: int | None = None, simulate=None,
           clock="real"):
    """(vmin, {vdd: errors}) by parallel bisection; vmin None when even the top of the grid fails.
    `simulate(vdds) -> [errors]` runs one round (default: the toggle decks through the runner)."""
    width = max(2, width or runner.default_jobs())
    grid = sorted(float(v) for v in grid)
    if simulate is None:
        def simulate(vdds):
            res = runner.run([toggle_deck(entry, v, n_periods, view, f_clk, corner, bias, clock) for v in vdds])
            return [errors_of(r, n_periods, f_clk) for r in res]
    tried: dict[float, int] = {}
    while vdds := next_round(grid, tried, width):
        tried.update(zip(vdds, simulate(vdds)))
    return lowest_tried(tried), tried


def formula_vdd_min(topology_name: str, entry, corner: Corner = CORNER):
    """Hand value of V_DD,min (V) at `corner`, or None if dicml.hand is not there (hook)."""
    try:
        from dicml import hand
    except ImportError:
        return None
    pts = hand.op_points(entry.circuit(), [corner], entry.clock_cm, entry.data_cm)
    rows = hand.table(topology_name, pts)
    return float(rows[0]["VDD_min_V"])


def run(topology, corners=None, view: str = "schematic", short: bool = True, f_clk: float = F_CLK,
        extras: bool = True, bias=ideal_bias, clock="real") -> list[Measurement]:
    """supply_voltage: measured V_DD,min (tt, 27 °C, 2 GHz), one Measurement at corner 'tt:1.8:27',
    with the formula value in its note and (with `extras`) as informational row
    'supply_voltage.formula'. Held by Row.check with the row's `compare: lowest_working` (value <= row.min), as `passes()`. `corners`:
    only the first one's process and temperature are used (the row defines tt, 27 °C); None = tt."""
    name, entry = resolve(topology)
    corner = CORNER
    if corners:
        from dicml.benches.supply_current import corners_of
        c0 = corners_of(corners, ROW)[0]
        corner = Corner(c0.process, CORNER.vdd, c0.temp_c)
    n = N_SHORT if short else N_FULL
    vmin, tried = search(entry, view, n, f_clk, corner=corner, bias=bias, clock=clock)
    how = f"{bias_note(bias)}; {clock_note(make_clock(clock, entry, view))}"
    formula = formula_vdd_min(name, entry, corner)
    grid = ", ".join(f"{v:g}:{'ok' if e == 0 else e}" for v, e in sorted(tried.items()))
    ftxt = f"formula {formula:.3f} V" if formula is not None else "formula: dicml.hand not available"
    if vmin is None:
        value, note = float("nan"), f"does not toggle even at {max(tried):g} V; {ftxt}; grid {grid}; {how}"
    else:
        value, note = vmin, f"{ftxt}; {n} output periods at 2 GHz; grid (V:errors) {grid}; {how}"
    out = [Measurement(ROW, name, str(corner), value, view, note)]
    if formula is not None and extras:
        out.append(Measurement(ROW + ".formula", name, str(corner), formula, view,
                               "hand: V_swing/4 + V_TH + n*V_ov from ngspice op"))
    return out
