"""Hold measured figures against the spec table; one table, one exit code.

Every figure carries its row key; the row supplies our limit and the brief's figure. A figure
without a row, or a required (row, corner) with no measurement, is a failure, never a skip.
"""
from __future__ import annotations

import importlib
import inspect
import json
from dataclasses import asdict
from pathlib import Path

from dicml import BUILD
from dicml.benches.common import Measurement
from dicml.corners import Corner
from dicml.spec import Spec

# bench module -> the spec rows it measures. Latch benches take a topology; bias benches do not.
LATCH_BENCHES = {
    "swing": ("diff_swing", "tail_current"),
    "toggle": ("toggle_2ghz",),
    "clk_to_q": ("clk_to_q_tt", "clk_to_q_ss"),
    "offset": ("offset_3sigma",),
    "supply_current": ("supply_current_ripple",),
    "line_rejection": ("line_rejection",),
    "vmin": ("supply_voltage",),
    "area": ("area_latch",),
}
BIAS_BENCHES = {
    "bias_psrr": ("bias_psrr",),
    "bias_loop": ("bias_phase_margin",),
    "bias_startup": ("bias_startup",),
    "bias_matching": ("tail_matching",),
    "area.run_bias": ("area_bias",),
    "bias_compliance": ("iref_compliance",),
}
# Cheap DC benches held at every corner of their row even when the check is restricted to its
# default corners (the compliance must hold wherever a bench runs the block).
EVERY_ROW_CORNER = {"bias_compliance"}
BIASES = ("block", "ideal")
# swing_tracking and shift_register run latches of a topology on the bias block
TRACKING_BENCHES = {"swing_tracking": ("swing_tracking",), "shift_register": ("shift_register",)}


def all_bench_names() -> set[str]:
    return set(LATCH_BENCHES) | set(BIAS_BENCHES) | set(TRACKING_BENCHES)


def bench_corners(spec: Spec, rows, only: list[Corner] | None) -> list[Corner]:
    """Union of the rows' corners, in spec order; restricted to `only` when given."""
    out: list[Corner] = []
    for r in rows:
        for c in spec.rows[r].corners:
            if c not in out and (only is None or c in only):
                out.append(c)
    return out


def prepare_extracted(cells: list[str], rtol: float = 10) -> None:
    """Lay out and R-C extract each cell (latch topology or 'dicml_bias') into build/pex/<cell>/,
    the netlist the benches' extracted view reads. Rebuilt every time: the designs may have moved."""
    from dicml.layout import cells as layout
    from dicml.verify.pex import run_pex
    for i, name in enumerate(cells, 1):
        print(f"extract {i}/{len(cells)}: {name}", flush=True)
        gds, cell = layout.build(name, BUILD / "gds")
        res = run_pex(gds, cell, gds.with_suffix(".spice"), simulate=False, rtol=rtol)
        print(res.line(), flush=True)
        if not res.passed:
            raise RuntimeError(f"R-C extraction of {cell} failed: {res.reason}")


def run_benches(spec: Spec, topology: str, view: str, short: bool, only: list[Corner] | None,
                benches: dict | None = None, bias: str = "block", default_corners: bool = False) -> list[Measurement]:
    """Every bench (or those in `benches`) at the rows' corners restricted to `only`. The latch
    benches take their tail gate bias VBN from `bias`: 'block' (one dicml_bias instance, schematic view,
    IREF from the bench: the default) or 'ideal' (per VBN net, an ideal 25 µA into a bench diode of
    1.04 tail units, for comparison). `default_corners`:
    `only` is the checker's default set, so EVERY_ROW_CORNER benches run at all their row's corners."""
    from dicml.benches.divider import make_bias
    bias_fn = make_bias(bias)
    out: list[Measurement] = []
    if view == "extracted":
        wants_bias = benches is None or any(b in benches for b in (*BIAS_BENCHES, *TRACKING_BENCHES))
        prepare_extracted([topology] + (["dicml_bias"] if wants_bias else []))
    groups = [(LATCH_BENCHES, "latch"), (TRACKING_BENCHES, "tracking"), (BIAS_BENCHES, "bias")]
    for table, kind in groups:
        for name, rows in table.items():
            if benches is not None and name not in benches:
                continue
            corners = bench_corners(spec, rows, None if (default_corners and name in EVERY_ROW_CORNER) else only)
            if not corners:
                continue
            print(f"bench {name} ({kind}, {view}, {'short' if short else 'full'}) at {len(corners)} corner(s)", flush=True)
            module, _, func = name.partition(".")
            fn = getattr(importlib.import_module(f"dicml.benches.{module}"), func or "run")
            if kind == "bias":
                out += fn(corners, view=view, short=short)
            elif kind == "latch" and "bias" in inspect.signature(fn).parameters:
                out += fn(topology, corners, view=view, short=short, bias=bias_fn)
            else:
                out += fn(topology, corners, view=view, short=short)
    return out


def evaluate(spec: Spec, measurements: list[Measurement]) -> list[dict]:
    lines = []
    # benches may hand numpy scalars: make every figure a plain float so the kept JSON is exact
    measurements = [Measurement(m.row, m.block, m.corner, float(m.value), m.view, m.note) for m in measurements]
    for m in measurements:
        base = m.row.split(".")[0]
        if m.block.startswith("sky130_fd_sc_hd"):
            # the standard-cell latch is the comparison reference the customer asked for, not our block
            lines.append({**asdict(m), "unit": spec.rows[base].unit if "." not in m.row else "", "limit": "(reference)",
                          "brief": "-", "margin": float("nan"), "passed": True, "why": ""})
            continue
        if m.row not in spec.rows and base in spec.rows:
            # an informational figure beside a row (e.g. 'offset_3sigma.sigma'): shown, not judged
            lines.append({**asdict(m), "unit": "", "limit": "(info)", "brief": "-",
                          "margin": float("nan"), "passed": True, "why": ""})
            continue
        if m.row not in spec.rows:
            lines.append({**asdict(m), "limit": "-", "brief": "-", "margin": float("nan"), "passed": False,
                          "why": f"no spec row {m.row!r}"})
            continue
        row = spec.rows[m.row]
        passed, margin = row.check(m.value)
        lines.append({**asdict(m), "unit": row.unit, "limit": row.limit_text(), "brief": row.brief_text(),
                      "margin": margin, "passed": passed, "why": ""})
    return lines


def missing(spec: Spec, measurements: list[Measurement], rows, only: list[Corner] | None, block: str) -> list[dict]:
    """Required (row, corner) pairs with no measurement: each is a failure line."""
    have = {(m.row, m.corner) for m in measurements if m.block == block}
    out = []
    for r in rows:
        for c in spec.rows[r].corners:
            if (only is None or c in only) and (r, str(c)) not in have and (r, "mc") not in have:
                out.append({"row": r, "block": block, "corner": str(c), "value": float("nan"), "view": "",
                            "note": "", "unit": spec.rows[r].unit, "limit": spec.rows[r].limit_text(),
                            "brief": spec.rows[r].brief_text(), "margin": float("nan"), "passed": False,
                            "why": "not measured"})
    return out


def format_table(lines: list[dict]) -> str:
    head = ["block", "view", "figure", "our limit", "brief's figure", "corner", "measured", "margin", "result"]
    rows = [head]
    for l in lines:
        rows.append([l["block"], l["view"], l["row"], l["limit"], l["brief"], l["corner"],
                     f"{l['value']:.4g} {l.get('unit', '')}".strip(), f"{l['margin']:.3g}",
                     "PASS" if l["passed"] else f"FAIL {l['why']}".strip()])
    widths = [max(len(str(r[i])) for r in rows) for i in range(len(head))]
    return "\n".join("  ".join(str(c).ljust(w) for c, w in zip(r, widths)) for r in rows)


def save(lines: list[dict], name: str) -> Path:
    """Keep the measured lines under build/ for the report (never in git)."""
    path = BUILD / "check" / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(lines, indent=1, default=str))
    return path
