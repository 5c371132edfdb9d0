"""Supply-current ripple and peak di/dt of a divide-by-2 toggling at 2 GHz (row supply_current_ripple),
with the sky130_fd_sc_hd__dlxtp_1 divide-by-2 beside it as the comparison reference.

Definition (specs/dicml.yaml, supply_current_ripple): peak-to-peak of the VDD pin current of one
divide-by-2 (two latches and their bias mirrors; the bias source is outside: ideal 25 µA sources, or
one dicml_bias block on its own supply source VBSUPB, whose mean current is reported beside the row as
'supply_current_ripple.bias_block_ua') over its mean, over 8 clock periods at 2 GHz after 4 ns settling,
no decoupling capacitance, 1 ps maximum step, no filtering. The peak |di/dt| over the same window
(waveform interpolated onto a 1 ps grid, first difference) is reported as an extra figure.

The std-cell divider is two dlxtp_1 latches on complementary rail-to-rail gates with an
sky130_fd_sc_hd__inv_1 in the loop (slave Q -> inv -> master D). It is simulated only, as the
comparison reference, and is never placed inside our blocks. Its VDD current includes VPWR and VPB
of all three cells.

The divide-by-2 frame is dicml.benches.divider's; `falling_edges`, `corners_of` and `resolve` here are
shared with line_rejection.py and vmin.py. "Toggling" is row toggle_2ghz's test,
dicml.benches.toggle.toggle_errors with its amplitude limit toggle.min_pp() (from the spec table).
"""
from __future__ import annotations

import numpy as np

from dicml import pdk, runner
from dicml.benches import divider
from dicml.benches.common import Measurement, block_netlist, deck
from dicml.benches.toggle import min_pp, toggle_errors
from dicml.corners import Corner, parse_corners

ROW = "supply_current_ripple"
STDCELL = "sky130_fd_sc_hd__dlxtp_1"
EDGE_S = divider.EDGE_S     # clock edges, 10 ps
F_CLK = 2e9
SETTLE_S = 4e-9
N_WINDOW = 8                 # clock periods in the measurement window
MAX_STEP_S = 1e-12

# ---------------------------------------------------------------------------------------------
# topology handling: a registry name or any object with .circuit(), .clock_cm(vdd), .data_cm(vdd)


def resolve(topology):
    """(name, entry) for a registry name or a registry-like object (tests use a stand-in)."""
    if isinstance(topology, str):
        from dicml.circuits import registry
        return topology, registry.get(topology)
    name = getattr(topology, "name", None) or topology.circuit().name
    return name, topology


def corners_of(corners, row_key: str):
    """Corner list from a string/list, or the spec row's corners when None."""
    if corners is None:
        from dicml.spec import load_spec
        return list(load_spec().rows[row_key].corners)
    if isinstance(corners, Corner):
        return [corners]
    if corners and all(isinstance(c, Corner) for c in corners):
        return list(corners)
    return parse_corners(corners)


# ---------------------------------------------------------------------------------------------
# the CML divide-by-2 frame: dicml.benches.divider (slave outputs q/qb, master mq/mqb; ideal bias
# from its own supply vbsup, so i(VDD) is the two latches' current only)


def divider_body(subckt: str, corner: Corner, clock_cm: float, f_clk: float = F_CLK,
                 vdd_source: str | None = None, data_cm: float | None = None, bias=divider.ideal_bias,
                 clock=None) -> str:
    return divider.divider_body(subckt, corner, clock_cm, f_clk, bias=bias, vdd_source=vdd_source, data_cm=data_cm,
                                clock=clock)


def falling_edges(f_clk: float, t0: float, t1: float) -> np.ndarray:
    """50 % crossings of the CK falling (slave-opening) edges inside [t0, t1], for divider.clock_sources
    with no delay: CK rises at 0, falls at T/2 with EDGE_S edges."""
    per = 1.0 / f_clk
    first = per / 2 + EDGE_S / 2
    k = np.arange(np.ceil((t0 - first) / per), np.floor((t1 - first) / per) + 1)
    return first + k * per


# ---------------------------------------------------------------------------------------------
# measure functions


def ripple_pct(t, i, t0: float, t1: float) -> float:
    """(max - min) / mean of i over [t0, t1], in %. Raw simulator points, no filtering."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    m = (t >= t0) & (t <= t1)
    seg = i[m]
    mean = _time_mean(t[m], seg)
    if mean == 0:
        raise ValueError("mean supply current is zero")
    return 100.0 * (seg.max() - seg.min()) / abs(mean)


def _time_mean(t, y):
    return float(np.trapezoid(y, t) / (t[-1] - t[0])) if t.size > 1 else float(y[0])


def peak_didt(t, i, t0: float, t1: float, dt: float = 1e-12) -> float:
    """Peak |di/dt| (A/s) over [t0, t1] on a uniform dt grid (linear interpolation of the raw points)."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    grid = np.arange(t0, t1 + dt / 2, dt)
    ig = np.interp(grid, t, i)
    return float(np.max(np.abs(np.diff(ig))) / dt)


def mean_current(t, i, t0, t1) -> float:
    t, i = np.asarray(t, float), np.asarray(i, float)
    m = (t >= t0) & (t <= t1)
    return _time_mean(t[m], i[m])


# ---------------------------------------------------------------------------------------------
# decks

CONTROL = """set wr_singlescale
tran {tstep:.4g} {tstop:.6g} 0 {tmax:.4g}
let isup = -i(VDD)
let vout = v(q) - v(qb)
wrdata supply.txt isup vout
"""


def _tstop(f_clk, settle_s=SETTLE_S, n_window=N_WINDOW):
    return settle_s + n_window / f_clk + 20e-12


def cml_deck(entry, corner: Corner, view: str = "schematic", f_clk: float = F_CLK, bias=divider.ideal_bias,
             clock=None) -> runner.Deck:
    """The CML divider; a bias source on its own supply (ideal_bias's vbsup, or a BlockBias made
    `separate()`), so i(VDD) holds the two latches only (their VBN pins take no current); a clock
    buffer (BufferClock made `separate()`) likewise. A block's and a buffer's own supply currents are
    written beside it (biassup.txt, clocksup.txt)."""
    circuit = entry.circuit()
    clock = divider.make_clock(clock if clock is not None else "ideal", entry, view)
    body = divider_body(circuit.name, corner, entry.clock_cm(corner.vdd), f_clk, data_cm=entry.data_cm(corner.vdd),
                        bias=bias, clock=clock)
    ctrl = CONTROL.format(tstep=MAX_STEP_S, tstop=_tstop(f_clk), tmax=MAX_STEP_S)
    sup = getattr(bias, "SUPPLY_SOURCE", None)
    if sup:
        ctrl += f"let ibsup = -i({sup})\nwrdata biassup.txt ibsup\n"
    csup = getattr(clock, "SUPPLY_SOURCE", None) if getattr(clock, "own_supply", False) else None
    if csup:
        ctrl += f"let icsup = -i({csup})\nwrdata clocksup.txt icsup\n"
    text = deck(f"supply current, divide-by-2 of {circuit.name} ({view})", corner,
                block_netlist(circuit, view), body, ctrl)
    return runner.Deck(f"supply_current {circuit.name} {view} {corner}", text)


def stdcell_deck(corner: Corner, f_clk: float = F_CLK, settle_s: float = SETTLE_S,
                 n_window: int = N_WINDOW, clock: str = "real") -> runner.Deck:
    """Two dlxtp_1 on complementary rail-to-rail gates + inv_1 in the loop; same clock period and
    window as the CML divider. clock 'real': the VCO's sine (rail to rail) through two
    sky130_fd_sc_hd__clkinv_1 in a row (CKB, then CK), as logic clocks it, the inverters on their own
    supply VCKS (outside the measured i(VDD), as the CML divider's clock buffer is); 'ideal': ideal
    pulses with EDGE_S edges straight onto the gates."""
    per = 1.0 / f_clk
    v = corner.vdd
    pw = per / 2 - EDGE_S
    if clock == "ideal":
        clk = (f"Vck ck 0 PULSE(0 {v:.6g} 0 {EDGE_S:.6g} {EDGE_S:.6g} {pw:.6g} {per:.6g})\n"
               f"Vckb ckb 0 PULSE({v:.6g} 0 0 {EDGE_S:.6g} {EDGE_S:.6g} {pw:.6g} {per:.6g})")
    elif clock == "real":
        clk = (f"VCKS vcks 0 {v:.6g}\nVCKIN ckin 0 SIN({v / 2:.6g} {v / 2:.6g} {f_clk:.6g} 0 0 180)\n"
               f"XCI1 ckin 0 0 vcks vcks ckb sky130_fd_sc_hd__clkinv_1\n"
               f"XCI2 ckb 0 0 vcks vcks ck sky130_fd_sc_hd__clkinv_1")
    else:
        raise ValueError(f"clock {clock!r}: expected 'real' or 'ideal'")
    body = f"""VDD vdd 0 {v:.6g}
XM nq ck 0 0 vdd vdd qm {STDCELL}
XS qm ckb 0 0 vdd vdd q {STDCELL}
XI q 0 0 vdd vdd nq sky130_fd_sc_hd__inv_1
{clk}
.ic v(qm)=0 v(q)=0
Vqb qb 0 {v / 2:.6g}"""
    ctrl = CONTROL.format(tstep=MAX_STEP_S, tstop=_tstop(f_clk, settle_s, n_window), tmax=MAX_STEP_S)
    text = deck(f"supply current, {STDCELL} divide-by-2 (reference, {clock} clock)", corner,
                f".include {pdk.stdcell_spice()}", body, ctrl)
    return runner.Deck(f"supply_current {STDCELL} {corner} {clock}", text)


def measure(result, f_clk: float = F_CLK, settle_s: float = SETTLE_S, n_window: int = N_WINDOW) -> dict:
    """ripple (%), didt (A/s), mean and pp (A) of the supply current over the window; raw waveforms."""
    data = np.loadtxt(result.file("supply.txt"))
    t, i, vout = data[:, 0], data[:, 1], data[:, 2]
    t0, t1 = settle_s, settle_s + n_window / f_clk
    return dict(ripple=ripple_pct(t, i, t0, t1), didt=peak_didt(t, i, t0, t1),
                mean=mean_current(t, i, t0, t1),
                pp=float(np.ptp(i[(t >= t0) & (t <= t1)])), t=t, i=i, vout=vout)


def bias_supply(result, f_clk: float = F_CLK, settle_s: float = SETTLE_S, n_window: int = N_WINDOW,
                name: str = "biassup.txt") -> dict:
    """Mean and peak-to-peak of the bias block's (or, name 'clocksup.txt', the clock buffer's) own
    supply current over the ripple window (A)."""
    data = np.loadtxt(result.file(name))
    t, i = data[:, 0], data[:, 1]
    t0, t1 = settle_s, settle_s + n_window / f_clk
    m = (t >= t0) & (t <= t1)
    return dict(mean=mean_current(t, i, t0, t1), pp=float(np.ptp(i[m])))


def run(topology, corners=None, view: str = "schematic", short: bool = True, f_clk: float = F_CLK,
        stdcell: bool = True, extras: bool = True, bias=divider.ideal_bias, clock="real") -> list[Measurement]:
    """Ripple (%) of the CML divider per corner; with `extras`, its peak di/dt (A/s, informational
    row 'supply_current_ripple.didt') and, with `stdcell` too, the dlxtp_1 divider's ripple and di/dt
    beside it (block 'sky130_fd_sc_hd__dlxtp_1': a comparison reference, not held to the limit).
    `short` has no effect: the window is the definition's 8 periods either way."""
    stdcell = stdcell and extras
    name, entry = resolve(topology)
    cs = corners_of(corners, ROW)
    if hasattr(bias, "separate"):
        bias = bias.separate()       # the bias source is outside the measured supply (row definition)
    clock = divider.make_clock(clock, entry, view)
    if hasattr(clock, "separate"):
        clock = clock.separate()     # so is the clock buffer: the divider's VDD pin only (row definition)
    decks = [cml_deck(entry, c, view, f_clk, bias, clock) for c in cs]
    if stdcell:
        decks += [stdcell_deck(c, f_clk, clock=clock.kind) for c in cs]
    results = runner.run(decks)
    out = []
    for k, c in enumerate(cs):
        m = measure(results[k], f_clk)
        n_out = N_WINDOW // 2 - 1
        errs = toggle_errors(m["t"], m["vout"], f_clk, SETTLE_S, n_out, min_pp())
        note = (f"2 GHz div-2, mean {m['mean']*1e6:.1f} uA, p-p {m['pp']*1e6:.1f} uA, 4-8 ns, 1 ps step; "
                f"{divider.bias_note(bias)} (not in i(VDD)); {divider.clock_note(clock)}")
        value = m["ripple"]
        if errs:
            # the row is defined while toggling: a divider that does not toggle has no valid figure
            note = (f"NOT TOGGLING ({errs}/{n_out} output periods fail the toggle_2ghz test): "
                    f"figure invalid, would be {m['ripple']:.2f} %; " + note)
            value = float("nan")
        out.append(Measurement(ROW, name, str(c), value, view, note))
        if extras:
            out.append(Measurement(ROW + ".didt", name, str(c), m["didt"], view,
                                   "peak |di/dt| A/s on a 1 ps grid"))
            if getattr(bias, "SUPPLY_SOURCE", None):
                b = bias_supply(results[k], f_clk)
                out.append(Measurement(ROW + ".bias_block_ua", name, str(c), b["mean"] * 1e6, view,
                                       f"dicml_bias supply current (own supply, 8 outputs: 2 latches + 6 dummies), "
                                       f"mean uA; p-p {b['pp']*1e6:.1f} uA over the same window; not in the ripple"))
            if getattr(clock, "own_supply", False):
                b = bias_supply(results[k], f_clk, name="clocksup.txt")
                out.append(Measurement(ROW + ".clock_buffer_ua", name, str(c), b["mean"] * 1e6, view,
                                       f"{clock.buffer.name} supply current (own supply), mean uA; p-p "
                                       f"{b['pp']*1e6:.1f} uA ({100 * b['pp'] / b['mean']:.1f} %) over the same "
                                       f"window; not in the ripple"))
        if stdcell:
            s = measure(results[len(cs) + k], f_clk)
            toggles = toggle_errors(s["t"], s["vout"], f_clk, SETTLE_S, 3, 0.5 * c.vdd) == 0
            how = ("VCO sine through two clkinv_1 on their own supply" if clock.kind == "real"
                   else "ideal rail-to-rail pulse clock")
            snote = (f"reference: 2x dlxtp_1 + inv_1, {how}, mean {s['mean']*1e6:.1f} uA, "
                     f"p-p {s['pp']*1e6:.1f} uA, {'toggles' if toggles else 'DOES NOT toggle'}")
            out.append(Measurement(ROW, STDCELL, str(c), s["ripple"], "schematic", snote))
            out.append(Measurement(ROW + ".didt", STDCELL, str(c), s["didt"], "schematic",
                                   "peak |di/dt| A/s on a 1 ps grid"))
    return out
