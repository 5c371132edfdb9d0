"""Input-referred offset by fixed-seed mismatch Monte Carlo (row offset_3sigma).

Definition (specs/dicml.yaml, offset_3sigma): static track-mode offset: clock held in track, the
differential input DC voltage at which V(Q)-V(QB) = 0, found by a DC sweep of D-DB at the data
common mode. Fixed-seed mismatch Monte Carlo (`<process>_mm` model section, seeds 100..): N_FULL =
200 runs in the full form, figure = 3·σ + |mean| in mV; below that (CI's 30 runs, N_DEFAULT) the
figure is the one-sided 90 % upper confidence bound of 3·σ + |mean|, σ bounded by chi-square with
N-1 degrees of freedom (`sigma_upper`): 30 runs raise σ by 21 %, so a small sample cannot pass a
latch that a large one fails.

Monte Carlo (verified in shared/TOOLCHAIN.md): for run i the deck does `setseed 100+i` then
`mc_source` (re-parse: fresh AGAUSS draws), so run i's sample depends only on its seed. The N runs are
cut into decks of CHUNK consecutive seeds, run in parallel by dicml.runner; the result does not depend
on the core count or the chunking.

Devices with a multiplier `m=K` are written as K instances first (`expand_multipliers`): the kit's
mismatch model does not scale with m, so a multiplied device would carry the mismatch of one unit.

Each run's DC sweep (vid = D-DB from -SPAN to +SPAN, D/DB = data_cm ± vid/2) is appended to
sweep.txt beside the deck (columns vid, V(Q)-V(QB), seed); `zero_crossing` finds the offset.

Decision offset (extra figure 'offset_3sigma.decision', reported beside): the DC input at which the
latch, tracking and then switched to hold by a 10 ps clock edge, is left balanced (regenerates to
neither side), found per run by bisection of 10 short transients (±100 mV to 0.2 mV); it adds the clock feed-through and
the hold pair's kick-back to the static offset.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from dicml import BUILD, one_plot_at_a_time, runner
from dicml.benches import divider
from dicml.benches.common import expand_multipliers, Measurement, block_netlist, deck
from dicml.benches.supply_current import corners_of, resolve
from dicml.corners import Corner

ROW = "offset_3sigma"
SEED0 = 100
N_DEFAULT = 30            # runs of the short form (CI)
N_FULL = 200              # runs of the full form (the study): from here on the figure is 3σ + |mean| itself
CONFIDENCE = 0.90         # below N_FULL the figure is this one-sided upper confidence bound of 3σ + |mean|
CHUNK = 5                 # runs per deck (fixed, so decks and cache keys do not depend on the core count)
SPAN = 0.1                # V, DC sweep of vid from -SPAN to +SPAN
STEP = 0.5e-3             # V
PLOTS = BUILD / "plots"

BODY = """{bias}
VDD vdd 0 {vdd:.6g}
{clock}
VCM cm 0 {dcm:.6g}
VID vid 0 0
ED d cm vid 0 0.5
EDB db cm vid 0 -0.5
XD d db ck ckb q qb vbn0 vdd 0 {subckt}"""

CONTROL = """set wr_singlescale
set appendwrite
let run = {first}
while run < {stop}
  let s = run
  setseed $&s
  mc_source
  dc vid {lo:.6g} {hi:.6g} {step:.6g}
  let vo = v(q) - v(qb)
  let seed = 0 * vo + s
  wrdata sweep.txt vo seed
  echo "MC_RUN_DONE $&s"
  let run = run + 1
end
"""

# Decision offset: clock in track until T_EDGE, then hold; sign of V(Q)-V(QB) at T_END.
T_EDGE = 0.3e-9
T_END = 0.8e-9
BISECT = 10
DECISION_CHUNK = 2       # runs per decision deck (each run is BISECT transients)
DECISION_BODY = """{bias}
VDD vdd 0 {vdd:.6g}
{clock}
VCM cm 0 {dcm:.6g}
VID vid 0 0
ED d cm vid 0 0.5
EDB db cm vid 0 -0.5
XD d db ck ckb q qb vbn0 vdd 0 {subckt}
XL q qb ck ckb lq lqb vbn1 vdd 0 {subckt}"""

DECISION_CONTROL = """let run = {first}
while run < {stop}
  let s = run
  setseed $&s
  mc_source
  let lo = {lo:.6g}
  let hi = {hi:.6g}
  let it = 0
  while it < {bisect}
    let mid = (lo + hi) / 2
    alter vid dc = $&mid
    tran 2p {tend:.6g} 0 2p
    let vo = v(q) - v(qb)
    meas tran vend find vo at={tend:.6g}
    if vend > 0
      let hi = mid
    else
      let lo = mid
    end
    let it = it + 1
  end
  let dec = (lo + hi) / 2
  echo "DECISION_RUN $&s $&dec"
  let run = run + 1
end
"""


def zero_crossing(x, y) -> float:
    """The x where y crosses zero (linear interpolation); with several crossings, the one nearest
    x = 0. Raises ValueError when y does not change sign."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    exact = np.nonzero(y == 0)[0]
    s = np.sign(y)
    idx = np.nonzero(s[:-1] * s[1:] < 0)[0]
    cands = [x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]) for i in idx] + [x[i] for i in exact]
    if not cands:
        raise ValueError(f"no zero crossing of the output over the sweep {x.min():g}..{x.max():g}")
    return float(min(cands, key=abs))


def sigma_upper(sigma: float, n: int, confidence: float = CONFIDENCE) -> float:
    """One-sided upper confidence bound of a normal population's σ from the sample σ of n runs:
    σ·sqrt((n-1)/χ²_{1-confidence, n-1}) (the population's σ lies below it with probability
    `confidence`)."""
    from scipy.stats import chi2
    if n < 2:
        raise ValueError("a confidence bound on σ needs at least 2 runs")
    return sigma * math.sqrt((n - 1) / chi2.ppf(1.0 - confidence, n - 1))


def summarize(offsets_v, n_full: int = N_FULL) -> dict:
    """mean, σ (sample, ddof=1), 3σ+|mean| ('point_mV'), the one-sided 90 % upper bound of σ
    ('sigma_upper_mV', chi-square) and of 3σ+|mean| ('bound_mV'), all in mV. 'figure_mV' is the
    row's figure: the bound below n_full runs (a small sample cannot pass a latch a large one
    fails), 3σ+|mean| itself from n_full runs on."""
    o = np.asarray(offsets_v, float) * 1e3
    sigma = float(np.std(o, ddof=1)) if o.size > 1 else 0.0
    mean = float(np.mean(o))
    point = 3 * sigma + abs(mean)
    su = sigma_upper(sigma, int(o.size)) if o.size > 1 else float("inf")
    bound = 3 * su + abs(mean)
    return {"n": int(o.size), "mean_mV": mean, "sigma_mV": sigma, "point_mV": point, "sigma_upper_mV": su,
            "bound_mV": bound, "figure_mV": bound if o.size < n_full else point}


def seed_chunks(n: int, chunk: int = CHUNK) -> list[tuple[int, int]]:
    return [(SEED0 + a, SEED0 + min(a + chunk, n)) for a in range(0, n, chunk)]


def _stimulus(entry, corner: Corner, clock, bias, nets: list[str], **shape) -> dict:
    """The bench's bias, supply, data common mode and clock (the ClockFn `clock`, static in track or
    stepping to hold: `shape` is ClockFn.sources' level= or step_at=)."""
    clock_text = "\n".join(l for l in (clock.defs().strip(), clock.sources(corner, **shape)) if l)
    return dict(bias=bias(nets + list(clock.vbn_nets), corner), vdd=corner.vdd, clock=clock_text,
                dcm=entry.data_cm(corner.vdd))


def static_decks(entry, corner: Corner, n: int, view: str = "schematic", chunk: int = CHUNK,
                 bias=divider.ideal_bias, clock="real") -> list[runner.Deck]:
    circuit = entry.circuit()
    body = BODY.format(subckt=circuit.name, **_stimulus(entry, corner, divider.make_clock(clock, entry, view), bias,
                                                        ["vbn0"], level=+1))
    decks = []
    for first, stop in seed_chunks(n, chunk):
        ctrl = CONTROL.format(first=first, stop=stop, lo=-SPAN, hi=SPAN, step=STEP)
        text = deck(f"static offset MC seeds {first}..{stop - 1} {circuit.name} ({view})", corner,
                    expand_multipliers(block_netlist(circuit, view)), body, ctrl, mismatch=True)
        decks.append(runner.Deck(f"offset MC {circuit.name} {view} {corner} seeds {first}-{stop - 1}", text))
    return decks


def decision_decks(entry, corner: Corner, n: int, view: str = "schematic", chunk: int = DECISION_CHUNK,
                   bias=divider.ideal_bias, clock="real") -> list[runner.Deck]:
    circuit = entry.circuit()
    body = DECISION_BODY.format(subckt=circuit.name, **_stimulus(entry, corner, divider.make_clock(clock, entry, view),
                                                                 bias, ["vbn0", "vbn1"], step_at=T_EDGE))
    decks = []
    for first, stop in seed_chunks(n, chunk):
        ctrl = DECISION_CONTROL.format(first=first, stop=stop, lo=-SPAN, hi=SPAN, bisect=BISECT, tend=T_END)
        text = deck(f"decision offset MC seeds {first}..{stop - 1} {circuit.name} ({view})", corner,
                    expand_multipliers(block_netlist(circuit, view)), body, ctrl, mismatch=True)
        decks.append(runner.Deck(f"decision offset MC {circuit.name} {view} {corner} seeds {first}-{stop - 1}", text))
    return decks


def read_sweeps(path: Path) -> dict[int, tuple[np.ndarray, np.ndarray]]:
    """seed -> (vid, V(Q)-V(QB)) from one deck's sweep.txt."""
    data = np.atleast_2d(np.loadtxt(path))
    out = {}
    for seed in np.unique(data[:, 2]).astype(int):
        rows = data[data[:, 2].astype(int) == seed]
        out[int(seed)] = (rows[:, 0], rows[:, 1])
    return out


def static_offsets(results) -> dict[int, float]:
    offs = {}
    for r in results:
        for seed, (x, y) in read_sweeps(r.file("sweep.txt")).items():
            try:
                offs[seed] = zero_crossing(x, y)
            except ValueError as e:
                raise ValueError(f"{r.path}: seed {seed}: {e}") from None
    return dict(sorted(offs.items()))


def decision_offsets(results) -> dict[int, float]:
    offs = {}
    for r in results:
        for line in r.stdout.splitlines():
            if line.startswith("DECISION_RUN"):
                _, seed, v = line.split()
                offs[int(float(seed))] = float(v)
    return dict(sorted(offs.items()))


@one_plot_at_a_time
def histogram(offsets_mv, title: str, path: Path, extra=None) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    path.parent.mkdir(parents=True, exist_ok=True)
    fig, ax = plt.subplots(figsize=(6, 4))
    allv = np.concatenate([np.asarray(offsets_mv, float), np.asarray(extra if extra is not None else [], float)])
    bins = np.linspace(allv.min(), allv.max(), max(8, int(math.sqrt(len(offsets_mv))) * 3) + 1)
    ax.hist(offsets_mv, bins=bins, alpha=0.7, label="static (track)")
    if extra is not None and len(extra):
        ax.hist(extra, bins=bins, alpha=0.5, label="decision (track-to-hold)")
    ax.set_xlabel("input-referred offset (mV)")
    ax.set_ylabel("runs")
    ax.set_title(title, fontsize=9)
    ax.legend()
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
    return path


def run(topology, corners=None, view: str = "schematic", short: bool = True, n: int | None = None,
        decision: bool | None = None, plot: bool = True, chunk: int = CHUNK, runs: int | None = None,
        extras: bool = True, bias=divider.ideal_bias, clock="real") -> list[Measurement]:
    """offset_3sigma per corner (default: the row's corners) from an N-run fixed-seed mismatch MC
    (N = `n` or `runs`, else N_DEFAULT = 30 in the short form and N_FULL = 200 in the full form). The
    figure is 3σ+|mean| from N_FULL runs on, and below that its one-sided 90 % upper confidence
    bound (σ by chi-square). With `extras`, informational rows beside it (not spec rows):
    'offset_3sigma.sigma', '.sigma_upper' (the bound on σ), '.mean', '.point' (3σ+|mean| of the
    sample) (mV) and, with `decision`, 'offset_3sigma.decision' (3σ+|mean| of the track-to-hold
    decision offset, mV)."""
    n = int(n or runs or (N_DEFAULT if short else N_FULL))
    # the decision offset (informational, bisection transients) runs in the full form unless asked for
    decision = (not short if decision is None else decision) and extras
    if n < 2:
        raise ValueError("offset MC needs at least 2 runs for a standard deviation")
    name, entry = resolve(topology)
    cs = corners_of(corners, ROW)
    jobs = []
    for c in cs:
        jobs.append(("static", c, static_decks(entry, c, n, view, chunk, bias, clock)))
        if decision:
            # informational: its bisection transients cost ~20x a static run, so N_DEFAULT runs at most
            jobs.append(("decision", c, decision_decks(entry, c, min(n, N_DEFAULT), view, bias=bias, clock=clock)))
    results = runner.run([d for _, _, ds in jobs for d in ds])
    out, k = [], 0
    per_corner: dict[str, dict] = {}
    for kind, c, ds in jobs:
        res = results[k:k + len(ds)]
        k += len(ds)
        per_corner.setdefault(str(c), {})[kind] = static_offsets(res) if kind == "static" else decision_offsets(res)
    for c in cs:
        got = per_corner[str(c)]
        st = got["static"]
        if len(st) != n:
            raise RuntimeError(f"offset MC {name} {c}: {len(st)} of {n} runs returned a sweep")
        s = summarize(list(st.values()))
        seeds = f"seeds {SEED0}..{SEED0 + n - 1}"
        how = ("3sigma+|mean|" if n >= N_FULL else
               f"{CONFIDENCE:.0%} upper bound of 3sigma+|mean| (sigma <= {s['sigma_upper_mV']:.2f} mV by chi-square; "
               f"the sample's 3sigma+|mean| {s['point_mV']:.2f} mV)")
        note = (f"mismatch MC ({c.process}_mm) N={n} {seeds}: mean {s['mean_mV']:+.2f} mV, "
                f"sigma {s['sigma_mV']:.2f} mV; figure: {how}; static track-mode DC sweep; {divider.bias_note(bias)}; "
                f"{divider.clock_note(divider.make_clock(clock, entry, view))}")
        out.append(Measurement(ROW, name, str(c), s["figure_mV"], view, note))
        if extras:
            out.append(Measurement(ROW + ".mean", name, str(c), s["mean_mV"], view, f"N={n} {seeds}"))
            out.append(Measurement(ROW + ".sigma", name, str(c), s["sigma_mV"], view, f"N={n} {seeds}"))
            out.append(Measurement(ROW + ".sigma_upper", name, str(c), s["sigma_upper_mV"], view,
                                   f"one-sided {CONFIDENCE:.0%} upper bound of sigma, chi-square, N={n}"))
            out.append(Measurement(ROW + ".point", name, str(c), s["point_mV"], view,
                                   f"3sigma+|mean| of the N={n} sample"))
        dec_mv = None
        if "decision" in got:
            dec = got["decision"]
            d = summarize(list(dec.values()))
            dec_mv = np.array(list(dec.values())) * 1e3
            # a run still at the bisection bound did not decide inside +-SPAN
            stuck = int(np.sum(np.abs(dec_mv) > 1e3 * SPAN * (1 - 2.0 ** (1 - BISECT))))
            out.append(Measurement(ROW + ".decision", name, str(c), d["figure_mV"], view,
                                   f"track-to-hold decision offset, N={len(dec)}: mean {d['mean_mV']:+.2f} mV, "
                                   f"sigma {d['sigma_mV']:.2f} mV (bisection over +-{SPAN*1e3:g} mV, {BISECT} steps"
                                   + (f"; {stuck} run(s) at the bound: the hold decided against every input)"
                                      if stuck else ")")))
        if plot:
            p = PLOTS / f"offset_{name}_{view}_{c.name}_N{n}.png"
            histogram(np.array(list(st.values())) * 1e3,
                      f"{name} {view} {c}: N={n} seeds {SEED0}..{SEED0 + n - 1}\nstatic: mean {s['mean_mV']:+.2f} mV, "
                      f"sigma {s['sigma_mV']:.2f} mV, 3sigma+|mean| {s['point_mV']:.2f} mV, "
                      f"{CONFIDENCE:.0%} bound {s['bound_mV']:.2f} mV", p, dec_mv)
            print(f"  offset histogram: {p}")
    return out


def main(argv=None) -> int:
    """python -m dicml.benches.offset [--topology conventional] [-n 200] [--view schematic] [--no-decision]"""
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--topology", default="conventional")
    ap.add_argument("-n", "--runs", type=int, default=N_DEFAULT,
                    help=f"Monte Carlo runs (below {N_FULL} the figure is the {CONFIDENCE:.0%} upper bound)")
    ap.add_argument("--view", default="schematic")
    ap.add_argument("--corners", default=None)
    ap.add_argument("--no-decision", action="store_true")
    a = ap.parse_args(argv)
    from dicml.spec import load_spec
    row = load_spec().rows[ROW]
    for m in run(a.topology, a.corners, a.view, n=a.runs, decision=not a.no_decision):
        lim = row.limit_text() if m.row == ROW else ""
        ok = ("PASS" if row.check(m.value)[0] else "FAIL") if m.row == ROW else ""
        print(f"{m.block:28} {m.corner:14} {m.row:24} {m.value:9.3f} mV {lim:10} {ok:4}  {m.note}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
