"""Hold measured figures against the spec table; one table, one exit code.

Every figure carries its row key; the row supplies our limit and the brief's figure. A figure
without a row, or a required (row, corner) with no measurement, is a failure, never a skip.
"""
from __future__ import annotations

import importlib
import math
import inspect
import json
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

from dicml import BUILD
from dicml.benches.common import Measurement
from dicml.circuits.bias import NAME as BIAS_NAME
from dicml.corners import Corner, parse_corner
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
BIASES = ("block", "ideal")
CLOCKS = ("real", "ideal")
# swing_tracking and shift_register run latches of a topology on the bias block
TRACKING_BENCHES = {"swing_tracking": ("swing_tracking",), "shift_register": ("shift_register",)}
BIAS_BLOCK = BIAS_NAME     # the bias block's rows are measured under its cell name
BEYOND = "beyond the spec's corners"


def all_bench_names() -> set[str]:
    return set(LATCH_BENCHES) | set(BIAS_BENCHES) | set(TRACKING_BENCHES)


def bench_corners(spec: Spec, rows, only: list[Corner] | None) -> list[Corner]:
    """The corners a bench runs at. Without `only`: the union of its rows' corners, in spec order
    (every corner the spec lists for each row). With `only` (an explicit --corners): exactly those,
    for every bench, including corners the spec lists for none of its rows (measured, and reported
    as beyond the spec's corners)."""
    if only is not None:
        return list(dict.fromkeys(only))
    out: list[Corner] = []
    for r in rows:
        for c in spec.rows[r].corners:
            if c not in out:
                out.append(c)
    return out


def left_out(spec: Spec, rows, only: list[Corner] | None) -> list[tuple[str, str]]:
    """(row, corner) pairs the spec lists for these rows that a run restricted to `only` does not
    measure (none without a restriction)."""
    if only is None:
        return []
    return [(r, str(c)) for r in rows for c in spec.rows[r].corners if c not in only]


def extracted_cells() -> list[str]:
    """Every cell the extracted check extracts and measures with: each registered latch topology,
    the bias block, and the clock buffers the topologies' benches are driven by."""
    from dicml.circuits.registry import TOPOLOGIES
    return list(TOPOLOGIES) + [BIAS_BLOCK] + list(dict.fromkeys(t.clock_buffer for t in TOPOLOGIES.values()))


_LAYOUT_LOCK = threading.Lock()    # the layout generator keeps its last placement in a function attribute


def extract_one(name: str, k: int = 1, n: int = 1, rtol: float = 10) -> None:
    """Lay out and R-C extract one cell (latch topology, clock buffer or 'dicml_bias') into
    build/pex/<cell>/, the netlist the benches' extracted view reads. Rebuilt every time: the designs
    may have moved. The layout (Python) runs one cell at a time; Magic's extraction runs beside the
    benches."""
    from dicml.layout import cells as layout
    from dicml.verify.pex import run_pex
    print(f"extract {k}/{n}: {name}", flush=True)
    with _LAYOUT_LOCK:
        gds, cell = layout.build(name, BUILD / "gds")
    res = run_pex(gds, cell, gds.with_suffix(".spice"), simulate=False, rtol=rtol)
    print(res.line(), flush=True)
    if not res.passed:
        raise RuntimeError(f"R-C extraction of {cell} failed: {res.reason}")


def selected(benches: set | None, with_latch: bool = True, with_bias: bool = True) -> list[tuple[str, str, tuple]]:
    """(bench, kind, rows) of a run, in the order the benches run."""
    groups = [(LATCH_BENCHES, "latch", with_latch), (TRACKING_BENCHES, "tracking", with_latch),
              (BIAS_BENCHES, "bias", with_bias)]
    return [(name, kind, rows) for table, kind, on in groups if on for name, rows in table.items()
            if benches is None or name in benches]


def run_all(spec: Spec, jobs: list[tuple[str | None, list]], view: str, short: bool, only: list[Corner] | None,
            bias: str = "block", clock: str = "real", extract: dict | None = None,
            side_by_side: bool = True) -> list[list[Measurement]]:
    """Every bench of every (topology, plan) of `jobs` (plan from `selected`; topology None for a plan
    of bias benches) at every corner the spec lists for its rows, or at the corners `only` when given
    (see bench_corners). The latch benches take their tail gate bias VBN from `bias`: 'block' (one
    dicml_bias instance, IREF from the bench: the default) or 'ideal' (per VBN net, an ideal 25 µA
    into a bench diode of 1.04 tail units, for comparison), and their clock from `clock`: 'real' (the
    default: a sine, the VCO, into the topology's clock buffer on the latches' VDD, in `view`) or
    'ideal' (the project's 10 ps pulse clock straight onto the clock pins).

    The benches run side by side (issue 31): each in a thread of its own, handing its decks to the
    runner's one pool, so the workers stay busy while a bench waits on its slowest deck or its next
    search round. `extract` maps a cell to the future
    of its extraction: a bench waits only for the cells it measures with (its topology, its clock
    buffer under the real clock, the bias block), so extraction overlaps the other benches. Returns
    each job's measurements in the order of `jobs` and of its plan, as the benches ran one after
    another before (side_by_side=False still runs them so, for comparison)."""
    from dicml.benches.divider import make_bias
    from dicml.circuits.registry import TOPOLOGIES
    bias_fn = make_bias(bias)
    extract = extract or {}
    tasks = []
    for topology, plan in jobs:
        for k, (name, kind, rows) in enumerate(plan, 1):
            corners = bench_corners(spec, rows, only)
            print(f"bench {k}/{len(plan)} {name} ({kind}{', ' + topology if topology and kind != 'bias' else ''}, "
                  f"{view}, {'short' if short else 'full'}) at {len(corners)} corner(s): "
                  f"{', '.join(map(str, corners))}", flush=True)
            needs = [BIAS_BLOCK] if kind != "latch" or bias == "block" else []
            if kind != "bias":
                needs.append(topology)
                if clock == "real":
                    needs.append(TOPOLOGIES[topology].clock_buffer)
            tasks.append((topology, name, kind, corners, [extract[c] for c in needs if c in extract]))

    def one(task) -> list[Measurement]:
        topology, name, kind, corners, waits = task
        for w in waits:
            w.result()                  # its cells are extracted (an extraction error is raised here)
        module, _, func = name.partition(".")
        fn = getattr(importlib.import_module(f"dicml.benches.{module}"), func or "run")
        params = inspect.signature(fn).parameters
        kw = {"clock": clock} if "clock" in params else {}
        if kind == "bias":
            return fn(corners, view=view, short=short)
        if kind == "latch" and "bias" in params:
            return fn(topology, corners, view=view, short=short, bias=bias_fn, **kw)
        return fn(topology, corners, view=view, short=short, **kw)

    if side_by_side:
        # the bench threads mostly wait on the pool: one each, so none waits for another to finish
        with ThreadPoolExecutor(max_workers=max(1, len(tasks)), thread_name_prefix="bench") as benches:
            futures = [benches.submit(one, task) for task in tasks]
            results = [f.result() for f in futures]
    else:
        results = [one(task) for task in tasks]
    out, i = [], 0
    for _, plan in jobs:
        ms: list[Measurement] = []
        for _ in plan:
            ms += results[i]
            i += 1
        out.append(ms)
    return out


def _judged(spec: Spec, m: Measurement) -> tuple[bool, float, str]:
    """(passed, margin, why) of a measurement against its row; a corner the row does not list is
    still judged, and said to be beyond the spec's corners."""
    row = spec.rows[m.row]
    passed, margin = row.check(m.value)
    why = "" if m.corner == "mc" or parse_corner(m.corner) in row.corners else BEYOND
    return passed, margin, why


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
        passed, margin, why = _judged(spec, m)
        lines.append({**asdict(m), "unit": row.unit, "limit": row.limit_text(), "brief": row.brief_text(),
                      "margin": margin, "passed": passed, "why": why})
    return lines


def is_judged(line: dict) -> bool:
    """A line held against a limit (not an informational or reference figure)."""
    return line.get("limit") not in ("(info)", "(reference)")


def has_value(line: dict) -> bool:
    """The line carries a measured number (a missing line's value is NaN)."""
    v = line["value"]
    return isinstance(v, (int, float)) and not math.isnan(v)


def missing(spec: Spec, measurements: list[Measurement], rows, only: list[Corner] | None, block: str,
            view: str = "") -> list[dict]:
    """Required (row, corner) pairs of one bench (`rows`) with no measurement of `block`: each is a
    failure line. Required: every corner the spec lists for each row, or with `only` those of them
    in `only`; a corner of `only` that none of the rows lists needs a line of any of the rows. A
    measurement counts only for its own corner."""
    have = {(m.row, m.corner) for m in measurements if m.block == block}
    need = [(r, c, "") for r in rows for c in spec.rows[r].corners if only is None or c in only]
    if only is not None:
        listed = {c for r in rows for c in spec.rows[r].corners}
        need += [(rows[0], c, BEYOND) for c in dict.fromkeys(only) if c not in listed
                 and not any((r, str(c)) in have for r in rows)]
    out = []
    for r, c, beyond in need:
        if (r, str(c)) in have:
            continue
        row = spec.rows[r]
        out.append({"row": r, "block": block, "corner": str(c), "value": float("nan"), "view": view,
                    "note": "", "unit": row.unit, "limit": row.limit_text(), "brief": row.brief_text(),
                    "margin": float("nan"), "passed": False,
                    "why": "not measured" + (f" ({beyond})" if beyond else "")})
    return out


def format_table(lines: list[dict]) -> str:
    head = ["block", "view", "figure", "our limit", "brief's figure", "corner", "measured", "margin", "result"]
    rows = [head]
    for l in lines:
        rows.append([l["block"], l["view"], l["row"], l["limit"], l["brief"], l["corner"],
                     f"{l['value']:.4g} {l.get('unit', '')}".strip(), f"{l['margin']:.3g}",
                     f"{'PASS' if l['passed'] else 'FAIL'} {l.get('why', '')}".strip()])
    widths = [max(len(str(r[i])) for r in rows) for i in range(len(head))]
    return "\n".join("  ".join(str(c).ljust(w) for c, w in zip(r, widths)) for r in rows)


def save(lines: list[dict], name: str) -> Path:
    """Keep the measured lines under build/ for the report (never in git). Each save takes the next
    number of a counter kept beside the files (build/check/run_seq) and stamps it on its lines as
    `run_seq`: the report orders runs by it, not by a file's time (issue 17)."""
    path = BUILD / "check" / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    counter = path.parent / "run_seq"
    seq = (int(counter.read_text()) if counter.exists() else 0) + 1
    counter.write_text(f"{seq}\n")
    path.write_text(json.dumps([{**l, "run_seq": seq} for l in lines], indent=1, default=str))
    return path
