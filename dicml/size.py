"""Size a latch topology against the spec: hand-analysis start, then a short simulation-driven search.

    python -m dicml.size --topology conventional [--spec specs/dicml.yaml]
                         [--corners tt,ss:1.62:125,ff:1.98:-40] [--iters 12] [--write]

Free parameters (few, on purpose): the load length RL (res_high_po 0.69 µm wide), the data-pair,
hold-pair and clock-pair widths. Everything else (mirror unit, ratios, lengths) comes from the
committed designs/<topology>.yaml (or the hand defaults below when there is none).

Each evaluation runs, in parallel: the swing bench at the given corners, clock-to-Q and the 2 GHz
toggle at the first corner of rows clk_to_q_tt, clk_to_q_ss and toggle_2ghz in the spec (tt,
ss:1.62:125 and ss:1.62:125 in specs/dicml.yaml; short forms). The cost is the sum of normalised
violations of the rows (with a small margin) plus a small width penalty; scipy's Nelder-Mead walks
the widths, and RL is re-centred from the measured swings after every step (swing ∝ RL to first
order), so RL is solved rather than searched.

Output: build/size/<topology>.yaml always; designs/<topology>.yaml only with --write (it is a
committed, possibly hand-edited file). The report lists each row's worst measured value, limit and
margin, and names every row it could not meet, by how much.
"""
from __future__ import annotations

import argparse
import copy
import math
import sys
from pathlib import Path

import numpy as np
import yaml

from dicml import BUILD
from dicml.circuits import registry
from dicml.corners import parse_corners
from dicml.runner import SimError

OUT_DIR = BUILD / "size"
# res_high_po 0.69 µm: R ≈ R_HEADS + R_PER_UM · l (tt, 27 °C; measured with ngspice, see report)
R_HEADS_OHM = 525.0
R_PER_UM_OHM = 471.0
WIDTH_KEYS = ("data", "hold", "clock")
SWING_TARGET_MV = 395.0     # geometric centre of the measured spread is steered here
C2Q_MARGIN = 0.9            # aim at 90 % of the delay limits


def rl_for(r_ohm: float) -> float:
    return max(0.5, (r_ohm - R_HEADS_OHM) / R_PER_UM_OHM)


def r_of(l_um: float) -> float:
    return R_HEADS_OHM + R_PER_UM_OHM * l_um


def hand_rl(iss_a: float = 100e-6, swing_se_v: float = 0.2) -> float:
    """Iss·RL = swing per side -> res_high_po length."""
    return rl_for(swing_se_v / iss_a)


def _load_spec(path):
    from dicml.spec import load_spec
    return load_spec(path) if path else load_spec()


def _corner(spec, key: str):
    """The corner a sized row is evaluated at: the first of its corners in the spec table."""
    return spec.rows[key].corners[0]


def _snap_w(w: float, nf: int) -> float:
    # per-finger width on a 0.25 µm grid, at least 0.5 µm
    wf = max(0.5, round(w / nf / 0.25) * 0.25)
    return wf * nf


def apply(sizes: dict, x: np.ndarray, keys=WIDTH_KEYS) -> dict:
    s = copy.deepcopy(sizes)
    for k, w in zip(keys, x):
        if k in s:
            s[k]["w"] = _snap_w(float(w), int(s[k].get("nf", 1)))
    return s


def evaluate(topology: str, sizes: dict, swing_corners, spec) -> dict:
    """Run the short benches; return {'swing': [mV...], 'c2q_tt', 'c2q_ss', 'toggle_errors', 'tail'}."""
    from dicml import runner
    from dicml.benches import clk_to_q, swing, toggle
    from dicml.benches.divider import read_wrdata
    tt, ss, tog = (_corner(spec, k) for k in ("clk_to_q_tt", "clk_to_q_ss", "toggle_2ghz"))
    decks = [runner.Deck(f"size swing {c}", swing.make_deck(topology, c, sizes=sizes)) for c in swing_corners]
    decks += [runner.Deck(f"size c2q {c}", clk_to_q.make_deck(topology, c, sizes=sizes)) for c in (tt, ss)]
    decks.append(runner.Deck(f"size toggle {tog}", toggle.make_deck(topology, tog, sizes=sizes)))
    res = runner.run(decks, progress=False)
    n = len(swing_corners)
    sw, tail = [], []
    for r in res[:n]:
        t, v, i, vck = swing.read(r)
        hi, lo = swing.swing_levels(t, v, vck)
        sw.append(1e3 * (hi - lo))
        m = t >= swing.SETTLE_PERIODS / swing.F_CLK
        tail.append(1e6 * (float(np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0])) - 25e-6))
    c2q = []
    for r in res[n:n + 2]:
        t, (vck, vq) = read_wrdata(r.file("c2q.txt"), 2)
        rise, fall = clk_to_q.clk_to_q_delays(t, vck, vq)
        c2q.append(1e12 * max(rise.max(), fall.max()) if rise.size and fall.size else 1e3)
    t, (v,) = read_wrdata(res[-1].file("toggle.txt"), 1)
    # row toggle_2ghz's test, its amplitude limit from the spec being sized against (--spec)
    errs = toggle.toggle_errors(t, v, min_pp_v=toggle.min_pp(spec))
    return {"swing": sw, "c2q_tt": c2q[0], "c2q_ss": c2q[1], "toggle_errors": errs, "tail": tail}


def cost(m: dict, spec, widths: np.ndarray) -> float:
    r = spec.rows
    lo, hi = r["diff_swing"].min, r["diff_swing"].max
    sw = np.array(m["swing"])
    c = 0.0
    c += np.sum(np.clip(lo * 1.03 - sw, 0, None)) / lo * 10
    c += np.sum(np.clip(sw - hi * 0.97, 0, None)) / hi * 10
    c += max(0.0, m["c2q_tt"] - C2Q_MARGIN * r["clk_to_q_tt"].max) / r["clk_to_q_tt"].max * 10
    c += max(0.0, m["c2q_ss"] - C2Q_MARGIN * r["clk_to_q_ss"].max) / r["clk_to_q_ss"].max * 10
    c += m["toggle_errors"]
    # spread of the swing across corners cannot be fixed by RL: penalise it
    if sw.min() > 0:
        c += 2.0 * math.log(sw.max() / sw.min())
    c += 0.002 * float(np.sum(widths))
    return float(c)


def recentre_rl(sizes: dict, swings: list[float]) -> dict:
    s = copy.deepcopy(sizes)
    sw = np.array([x for x in swings if x > 1])
    if sw.size == 0:
        return s
    centre = math.sqrt(sw.min() * sw.max())
    # swing ≈ k·RL: scale RL (not the heads-only length) to move the centre to the target
    r_new = r_of(s["rl"]["l"]) * SWING_TARGET_MV / centre
    s["rl"]["l"] = round(min(20.0, rl_for(r_new)), 2)
    return s


def optimise(topology: str, sizes: dict, swing_corners, spec, iters: int = 12, log=print) -> tuple[dict, dict]:
    from scipy.optimize import minimize
    keys = [k for k in WIDTH_KEYS if k in sizes]
    x0 = np.array([sizes[k]["w"] for k in keys], float)
    state = {"sizes": copy.deepcopy(sizes), "best": (math.inf, None, None)}

    def f(x):
        x = np.clip(x, 1.0, 40.0)
        s = apply(state["sizes"], x, keys)
        try:
            m = evaluate(topology, s, swing_corners, spec)
        except SimError as e:
            log(f"  {dict(zip(keys, np.round(x, 2)))}: simulation failed ({str(e).splitlines()[0][:100]})")
            return 1e3
        cst = cost(m, spec, x)
        log(f"  {dict(zip(keys, [s[k]['w'] for k in keys]))} rl.l={s['rl']['l']}: swing {min(m['swing']):.0f}.."
            f"{max(m['swing']):.0f} mV, c2q {m['c2q_tt']:.1f}/{m['c2q_ss']:.1f} ps, toggle errors "
            f"{m['toggle_errors']}, cost {cst:.3f}")
        if cst < state["best"][0]:
            state["best"] = (cst, s, m)
        # RL follows the swing (solved, not searched)
        state["sizes"] = recentre_rl(state["sizes"], m["swing"])
        return cst

    f(x0)
    if iters > 1:
        minimize(f, x0, method="Nelder-Mead",
                 options={"maxfev": iters - 1, "initial_simplex": _simplex(x0), "xatol": 0.25, "fatol": 1e-3})
    _, best_s, best_m = state["best"]
    # final RL centring at the best widths, checked by one more evaluation
    s2 = recentre_rl(best_s, best_m["swing"])
    if s2["rl"]["l"] != best_s["rl"]["l"]:
        try:
            m2 = evaluate(topology, s2, swing_corners, spec)
            if cost(m2, spec, np.zeros(1)) <= cost(best_m, spec, np.zeros(1)):
                best_s, best_m = s2, m2
        except SimError:
            pass
    return best_s, best_m


def _simplex(x0):
    pts = [x0]
    for i in range(len(x0)):
        p = x0.copy()
        p[i] *= 0.6
        pts.append(p)
    return np.array(pts)


def report(topology: str, m: dict, spec) -> list[str]:
    r = spec.rows
    rows = [("diff_swing", min(m["swing"]), "min over corners"), ("diff_swing", max(m["swing"]), "max over corners"),
            ("tail_current", max(m["tail"]), "max over corners"),
            ("clk_to_q_tt", m["c2q_tt"], str(_corner(spec, "clk_to_q_tt"))),
            ("clk_to_q_ss", m["c2q_ss"], str(_corner(spec, "clk_to_q_ss"))),
            ("toggle_2ghz", m["toggle_errors"], str(_corner(spec, "toggle_2ghz")))]
    lines, unmet = [], []
    for key, val, where in rows:
        ok, margin = r[key].check(val)
        lines.append(f"  {key:13s} {where:17s} {val:9.1f} {r[key].unit:6s} limit {r[key].limit_text():14s} "
                     f"{'pass' if ok else 'FAIL'} (margin {margin:+.1f})")
        if not ok:
            unmet.append(f"{key} at {where}: {val:.1f} {r[key].unit}, misses {r[key].limit_text()} by {-margin:.1f}")
    return lines + ([f"  cannot meet: {u}" for u in unmet] or ["  all sized rows met"])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="dicml size", description=__doc__.splitlines()[0])
    ap.add_argument("--topology", required=True, choices=sorted(registry.TOPOLOGIES))
    ap.add_argument("--spec", default=None)
    ap.add_argument("--corners", default="tt,ss:1.62:125,ff:1.98:-40,tt:1.8:125,ff:1.62:125",
                    help="swing corners used during the search")
    ap.add_argument("--iters", type=int, default=12, help="evaluations (each ~10 s on 8 cores)")
    ap.add_argument("--from", dest="start", default=None, help="start sizes yaml (default designs/<T>.yaml)")
    ap.add_argument("--write", action="store_true", help="also replace designs/<T>.yaml")
    a = ap.parse_args(argv)
    spec = _load_spec(a.spec)
    topo = registry.get(a.topology)
    sizes = topo.load_sizes(Path(a.start) if a.start else None)
    corners = parse_corners(a.corners)
    print(f"sizing {a.topology}: hand RL for 2·Iss·RL = 400 mV at 100 µA: l = {hand_rl():.2f} µm "
          f"(R = {r_of(hand_rl()):.0f} Ω); committed l = {sizes['rl']['l']} µm")
    best, m = optimise(a.topology, sizes, corners, spec, a.iters)
    print("\n".join(report(a.topology, m, spec)))
    OUT_DIR.mkdir(parents=True, exist_ok=True)
    out = OUT_DIR / f"{a.topology}.yaml"
    text = (f"# dicml {a.topology} CML latch sizes (µm), written by `python -m dicml.size` "
            f"(corners {a.corners}).\n" + yaml.safe_dump({"topology": a.topology, "sizes": best},
                                                          default_flow_style=None, sort_keys=False))
    out.write_text(text)
    print(f"wrote {out}")
    if a.write:
        topo.sizes_path.write_text(text)
        print(f"replaced {topo.sizes_path}")
    else:
        print(f"designs/{a.topology}.yaml unchanged (use --write to replace it)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
