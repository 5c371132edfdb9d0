"""The conventional latch's offset against its clock-to-Q (issue 27, item 2), on the extracted view.

Offset and clock-to-Q pull against each other through the data pair's area: a larger pair averages
its threshold mismatch (the kit's σ(V_TH) = 3.356 mV·µm/sqrt(W·L) per finger, plus voff's 7 mV·µm
term that matters below strong inversion: `sky130_fd_pr__nfet_01v8.pm3.spice`, fingers each drawing
their own) but hangs its gate capacitance on the driving latch's output. Each point of GRID is the
committed latch with the data pair resized: laid out (`dicml.layout.cells.layout_circuit`), extracted
(Magic R-C, `dicml.verify.pex`), then measured by the benches the check runs, on the bias block and
under the real clock: offset_3sigma from 200 fixed-seed runs (3σ + |mean|) and clk_to_q at tt.

    python -m dicml.tradeoff           (make tradeoff)  ->  reports/offset_tradeoff.csv, .png

Each variant is a registry-like entry under its own cell name (so its extracted netlist has its own
folder under build/pex/); nothing is written to designs/.
"""
from __future__ import annotations

import argparse
import csv
import dataclasses
from pathlib import Path

from dicml import BUILD, ROOT, one_plot_at_a_time

# (label, overrides of designs/conventional.yaml): the data pair's width, length and fingers
GRID = [
    ("committed", {}),
    ("W6", {"data": {"w": 6.0, "l": 0.15, "nf": 2}}),
    ("W9", {"data": {"w": 9.0, "l": 0.15, "nf": 4}}),
    ("L0.3", {"data": {"w": 3.75, "l": 0.3, "nf": 2}}),
    ("W6 L0.3", {"data": {"w": 6.0, "l": 0.3, "nf": 2}}),
    ("W9 L0.3", {"data": {"w": 9.0, "l": 0.3, "nf": 4}}),
    # the hold pair loads Q/QB too: a smaller one buys clock-to-Q to spend on the data pair, but
    # at 3.0 µm it no longer holds the divider's swing through the sine clock's slow crossings
    # (schematic: 0 mV at ss:1.62:125 and ll:1.8:125), so these points map the trade only
    ("hold3", {"hold": {"w": 3.0, "l": 0.15, "nf": 2}}),
    ("hold3 W4.5", {"hold": {"w": 3.0, "l": 0.15, "nf": 2}, "data": {"w": 4.5, "l": 0.15, "nf": 2}}),
    ("hold3 L0.25", {"hold": {"w": 3.0, "l": 0.15, "nf": 2}, "data": {"w": 3.75, "l": 0.25, "nf": 2}}),
    ("hold3 W4.5 L0.3", {"hold": {"w": 3.0, "l": 0.15, "nf": 2}, "data": {"w": 4.5, "l": 0.3, "nf": 2}}),
    ("hold5.5", {"hold": {"w": 5.5, "l": 0.15, "nf": 2}}),
    # a shorter load under the committed block (its replica keeps the committed RL): faster, but
    # the swing falls as RL, about 14 % (under 357 mV)
    ("RL3.3", {"rl": {"w": 0.69, "l": 3.3}}),
]
RUNS = 200
OUT_CSV = ROOT / "reports" / "offset_tradeoff.csv"
OUT_PNG = ROOT / "reports" / "offset_tradeoff.png"
FIELDS = ["point", "data_w_um", "data_l_um", "data_nf", "data_wl_um2", "hold_w_um", "rl_l_um", "offset_3sigma_mV",
          "sigma_mV", "mean_mV", "clk_to_q_tt_ps", "area_um2"]


def variant(k: int, overrides: dict):
    """Register point k: the conventional topology with `overrides`, its cell renamed; returns the
    registry key and the sizes."""
    from dicml.circuits import registry
    base = registry.get("conventional")
    sizes = {key: (dict(v) if isinstance(v, dict) else v) for key, v in base.load_sizes().items()}
    sizes.update(overrides)
    name = f"conventional_to{k}"

    def build(_sizes=None):
        c = base.build(sizes)
        c.name = f"dicml_latch_{name}"
        return c
    # the entry keeps the topology's name (its sizes file, its clock) and is registered under its own
    # key: the benches look topologies up by key (this process only)
    registry.TOPOLOGIES[name] = dataclasses.replace(base, build=build)
    return name, sizes


def extract(key: str) -> float:
    """Lay out and extract the variant; returns its area (µm²)."""
    from dicml.circuits import registry
    from dicml.layout.cells import write_circuit
    from dicml.verify import pex
    c = registry.get(key).circuit()
    gds, sch, area = write_circuit(c, BUILD / "tradeoff" / c.name, verbose=False)
    r = pex.run_pex(gds, c.name, sch, outdir=BUILD / "pex" / c.name, simulate=False)
    if not r.passed:
        raise RuntimeError(f"{c.name}: {r.line()}")
    return area


def measure(k: int, label: str, overrides: dict, runs: int = RUNS) -> dict:
    from dicml.benches import clk_to_q, offset
    from dicml.benches.divider import BlockBias
    key, sizes = variant(k, overrides)
    area = extract(key)
    print(f"tradeoff {k + 1}/{len(GRID)} {label}: offset ({runs} runs) and clock-to-Q, extracted", flush=True)
    off = {m.row: m.value for m in offset.run(key, ["tt:1.8:27"], "extracted", short=False, n=runs,
                                                decision=False, plot=False, bias=BlockBias())}
    c2q = [m.value for m in clk_to_q.run(key, "tt:1.8:27", "extracted", bias=BlockBias())
           if m.row == "clk_to_q_tt"][0]
    d = sizes["data"]
    return {"point": label, "data_w_um": d["w"], "data_l_um": d["l"], "data_nf": d.get("nf", 1),
            "data_wl_um2": round(float(d["w"]) * float(d["l"]), 4), "hold_w_um": sizes["hold"]["w"],
            "rl_l_um": sizes["rl"]["l"],
            "offset_3sigma_mV": round(off["offset_3sigma"], 2), "sigma_mV": round(off["offset_3sigma.sigma"], 2),
            "mean_mV": round(off["offset_3sigma.mean"], 2), "clk_to_q_tt_ps": round(c2q, 2), "area_um2": round(area, 1)}


@one_plot_at_a_time
def plot(rows: list[dict], path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from dicml.spec import load_spec
    spec = load_spec()
    fig, ax = plt.subplots(figsize=(6.5, 4.5))
    from dicml.circuits import registry
    sizes = registry.get("conventional").load_sizes()
    # the committed hold pair and load keep the swing; a smaller hold pair or a shorter load do not
    keeps = [float(r["hold_w_um"]) >= float(sizes["hold"]["w"]) and float(r["rl_l_um"]) == float(sizes["rl"]["l"])
             for r in rows]
    for ok, label in ((True, "keeps the swing"), (False, "loses the swing (hold 3.0 µm, RL 3.3 µm)")):
        pts = [r for r, k in zip(rows, keeps) if k == ok]
        ax.plot([r["clk_to_q_tt_ps"] for r in pts], [r["offset_3sigma_mV"] for r in pts], "o",
                mfc=None if ok else "none", color="C0", label=label)
    for r in rows:
        ax.annotate(r["point"], (r["clk_to_q_tt_ps"], r["offset_3sigma_mV"]), fontsize=8, xytext=(4, 3),
                    textcoords="offset points")
    c2q, off = spec.rows["clk_to_q_tt"], spec.rows["offset_3sigma"]
    ax.axvline(c2q.max, color="r", ls="--", lw=1, label=f"clk_to_q_tt, ours {c2q.max:g} ps")
    if c2q.brief_max != c2q.max:
        ax.axvline(c2q.brief_max, color="r", ls=":", lw=1, label=f"clk_to_q_tt, brief {c2q.brief_max:g} ps")
    ax.axhline(off.max, color="m", ls="--", lw=1, label=f"offset_3sigma {off.max:g} mV")
    ax.set_xlabel("clock-to-Q at tt:1.8:27, extracted (ps)")
    ax.set_ylabel("offset 3σ + |mean|, 200 runs, extracted (mV)")
    ax.set_title("conventional latch: data pair W, L against offset and clock-to-Q")
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m dicml.tradeoff", description=__doc__.splitlines()[0])
    ap.add_argument("--runs", type=int, default=RUNS, help="Monte Carlo runs per point (default 200)")
    ap.add_argument("--points", type=int, default=len(GRID), help="the first N points of GRID")
    a = ap.parse_args(argv)
    if a.runs < 2 or a.points < 1:
        ap.error("--runs must be at least 2 and --points at least 1")
    rows = [measure(k, label, ov, a.runs) for k, (label, ov) in enumerate(GRID[:a.points])]
    OUT_CSV.parent.mkdir(parents=True, exist_ok=True)
    with OUT_CSV.open("w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=FIELDS)
        w.writeheader()
        w.writerows(rows)
    plot(rows, OUT_PNG)
    for r in rows:
        print("  ".join(f"{k}={r[k]}" for k in FIELDS))
    print(f"wrote {OUT_CSV} and {OUT_PNG}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
