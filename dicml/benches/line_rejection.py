"""Line rejection: swing change under a supply square wave (row line_rejection).

Definition (specs/dicml.yaml, line_rejection): divide-by-2 at 2 GHz; VDD = corner supply plus a
100 mV peak-to-peak, 100 MHz square wave (50 ps edges, centred on the corner's supply). Swing per
output half-period measured as in diff_swing; figure = (max - min) of the settled swing over 20 ns,
over the swing without the square wave, in %.

Swing per output half-period: the settled differential level V(Q)-V(QB) of the divider output
(slave) is sampled at the end of each output half-period, i.e. at each CK falling edge (the slave
opens there, and its output has not yet moved); the swing of half-period k is |level_k - level_k-1|
(adjacent levels are opposite states: high minus low). Two decks per corner, with and without the
square wave, same window (4 ns settling, then 20 ns).
"""
from __future__ import annotations

import numpy as np

from dicml import runner
from dicml.benches.common import Measurement, block_netlist, deck
from dicml.benches.supply_current import EDGE_S, F_CLK, SETTLE_S, corners_of, divider_body, resolve
from dicml.benches.toggle import min_pp, toggle_errors
from dicml.benches.divider import bias_note, clock_note, crossings, ideal_bias, make_clock
from dicml.corners import Corner

ROW = "line_rejection"
F_SQ = 100e6
SQ_PP = 0.1
SQ_EDGE_S = 50e-12
WINDOW_S = 20e-9
MAX_STEP_S = 2e-12

CONTROL = """set wr_singlescale
tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}
let vout = v(q) - v(qb)
let vsup = v(vdd)
let vck = v(ck) - v(ckb)
wrdata line.txt vout vsup vck
"""


def square_vdd(corner: Corner, f_sq: float = F_SQ, pp: float = SQ_PP, edge_s: float = SQ_EDGE_S,
               delay_s: float = SETTLE_S) -> str:
    """VDD = corner supply ± pp/2, square wave, first rising edge at delay_s."""
    per = 1.0 / f_sq
    lo, hi = corner.vdd - pp / 2, corner.vdd + pp / 2
    pw = per / 2 - edge_s
    # starts at the low level; mean over whole periods is the corner supply
    return f"VDD vdd 0 PULSE({lo:.6g} {hi:.6g} {delay_s:.6g} {edge_s:.6g} {edge_s:.6g} {pw:.6g} {per:.6g})"


def half_period_swings(t, vdiff, sample_times) -> np.ndarray:
    """Levels of vdiff at sample_times (linear interpolation), then |level_k - level_{k-1}|."""
    lv = np.interp(np.asarray(sample_times, float), np.asarray(t, float), np.asarray(vdiff, float))
    return np.abs(np.diff(lv))


def line_rejection_pct(swings_wave, swings_ref) -> float:
    """(max - min) of the swing with the square wave over the mean swing without it, in %."""
    ref = float(np.mean(swings_ref))
    if ref <= 0:
        raise ValueError("reference swing is zero: the divider does not toggle")
    return 100.0 * (np.max(swings_wave) - np.min(swings_wave)) / ref


def decks(entry, corner: Corner, view: str = "schematic", f_clk: float = F_CLK, window_s: float = WINDOW_S,
          bias=ideal_bias, clock="real"):
    circuit = entry.circuit()
    sub = block_netlist(circuit, view)
    ctrl = CONTROL.format(tmax=MAX_STEP_S, tstop=SETTLE_S + window_s + 2 * EDGE_S)
    out = []
    for wave in (True, False):
        src = square_vdd(corner) if wave else None
        # the square wave is centred on the corner supply; with the real drive the clock buffer and
        # the bias block hang on the same VDD, so the clock's common mode follows the square wave
        # (with --clock ideal it stays at the nominal supply's, from ideal sources)
        body = divider_body(circuit.name, corner, entry.clock_cm(corner.vdd), f_clk, vdd_source=src,
                            data_cm=entry.data_cm(corner.vdd), bias=bias, clock=make_clock(clock, entry, view))
        tag = "square wave" if wave else "reference"
        text = deck(f"line rejection ({tag}) {circuit.name} ({view})", corner, sub, body, ctrl)
        out.append(runner.Deck(f"line_rejection {circuit.name} {view} {corner} {tag}", text))
    return out


def sample_times(t, vck, t0: float, t1: float) -> np.ndarray:
    """2 ps before each falling zero crossing of CK-CKB at the latch pins (the slave-opening edge) in
    [t0, t1]: the end of each output half-period, whatever the clock's shape and delay."""
    edges = crossings(t, vck, 0.0, -1)
    return edges[(edges >= t0) & (edges <= t1)] - 2e-12


def measure(result, f_clk: float = F_CLK, window_s: float = WINDOW_S):
    data = np.loadtxt(result.file("line.txt"))
    t, v, vck = data[:, 0], data[:, 1], data[:, 3]
    return half_period_swings(t, v, sample_times(t, vck, SETTLE_S, SETTLE_S + window_s)), t, v


def run(topology, corners=None, view: str = "schematic", short: bool = True, f_clk: float = F_CLK,
        bias=ideal_bias, clock="real") -> list[Measurement]:
    """line_rejection per corner (default: the row's corners). `short` keeps the definition's 20 ns
    window (two square-wave periods); there is nothing shorter that is still the figure."""
    name, entry = resolve(topology)
    cs = corners_of(corners, ROW)
    results = runner.run([d for c in cs for d in decks(entry, c, view, f_clk, bias=bias, clock=clock)])
    how = f"{bias_note(bias)}; {clock_note(make_clock(clock, entry, view))}"
    out = []
    for k, c in enumerate(cs):
        sw, t, v = measure(results[2 * k], f_clk)
        ref, tr, vr = measure(results[2 * k + 1], f_clk)
        n_out = int(WINDOW_S * f_clk / 2) - 1
        errs = toggle_errors(t, v, f_clk, SETTLE_S, n_out, min_pp())
        errs_ref = toggle_errors(tr, vr, f_clk, SETTLE_S, n_out, min_pp())
        note = (f"swing {np.min(sw)*1e3:.1f}..{np.max(sw)*1e3:.1f} mV with 100 mV/100 MHz on VDD, "
                f"{np.mean(ref)*1e3:.1f} mV without; {len(sw)} half-periods; {how}")
        if errs or errs_ref:
            # swing change of a divider that does not toggle is not the figure
            fig = float("nan")
            note = (f"TOGGLE ERRORS ({errs_ref}/{n_out} output periods fail the toggle_2ghz test without, "
                    f"{errs}/{n_out} with the square wave): figure invalid; " + note)
        else:
            fig = line_rejection_pct(sw, ref)
        out.append(Measurement(ROW, name, str(c), fig, view, note))
    return out
