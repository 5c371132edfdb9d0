"""reports/comparison.md: every figure of every topology across corners, hand vs measured,
schematic vs extracted, the 45 nm paper's figures as a comparison column, and the winner.

Reads the measured lines that `dicml check` kept under build/check/ (so the report is exactly
what the checker saw) and the hand-analysis table (dicml.hand). `dicml study` runs the checks
for every topology first, then writes the report.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

from dicml import BUILD, ROOT
from dicml.spec import load_spec

OUT = ROOT / "reports" / "comparison.md"
TITLE = "# CML latch comparison on SKY130"

# lvf-mcml-dlatch-45nm-paper.txt, Table 2 (TT column) and Sec. 3: comparison only, never a limit.
PAPER_45NM = {
    "lvfolded": "4.385 µW, 85.62 ps, -167.5 dB noise, 0.6 V (Table 2, TT)",
    "folded": "11.31 µW, 165.32 ps, -132.8 dB noise (Table 2, TT, 'existing' [29])",
}
# The columns of the report's figures table. A column the brief asks for and the report lacks is a
# 'not built' entry of specs/unmet.yaml (part: column) until it is added here.
COLUMNS = ("topology", "figure", "our limit", "brief's figure", "corner", "schematic", "ideal bias", "ideal clock",
           "extracted", "ideal clock, extracted", "degradation", "result", "note")
# Rows whose figure is a cost: used for the winner's tie-break.
WINNER_RULE = ("meets every row at every corner the spec lists after extraction (the sign-off view, "
               "docs/architecture.md; schematic-only failures are listed, not disqualifying); then the lowest supply-current ripple "
               "(the customer's question: quiet next to sky130_fd_sc_hd logic); then the largest "
               "worst-case normalised margin")


def load_lines(view: str, bias: str = "block", clock: str = "real") -> list[dict]:
    """Every line the checks kept for this view, latch bias and clock ('block' and 'real': the
    default `dicml check`, latches biased by dicml_bias and clocked through their clock buffer;
    bias 'ideal': `dicml check --bias ideal`, kept in *-idealbias*.json; clock 'ideal':
    `dicml check --clock ideal`, kept in *-idealclock.json); where several runs measured the same
    (block, row, corner), the latest run wins (by the run number check.save stamps, not by file time)."""
    latest: dict[tuple, dict] = {}
    runs = []
    for path in sorted((BUILD / "check").glob(f"check-{view}-*.json")):
        if ("-idealbias" in path.stem) != (bias == "ideal") or path.stem.endswith("-idealclock") != (clock == "ideal"):
            continue
        lines = json.loads(path.read_text())
        runs.append((max((l.get("run_seq", 0) for l in lines), default=0), path.name, lines))
    for _, _, lines in sorted(runs, key=lambda r: r[:2]):     # in the order the checks ran (check.save)
        for line in lines:
            latest[(line["block"], line["row"], line["corner"])] = line
    return list(latest.values())


def choose_winner(lines: list[dict], topologies: list[str]) -> tuple[str | None, list[str]]:
    notes = []
    candidates = []
    for t in topologies:
        mine = [l for l in lines if l["block"] == t]
        fails = [l for l in mine if not l["passed"]]
        if not mine:
            notes.append(f"{t}: not measured")
            continue
        if fails:
            # each failing row once, at its worst corner, with the margin it misses by
            by_row: dict[str, dict] = {}
            for l in fails:
                m = l["margin"] if isinstance(l["margin"], (int, float)) and not math.isnan(l["margin"]) else -math.inf
                if l["row"] not in by_row or m < by_row[l["row"]]["_m"]:
                    by_row[l["row"]] = {**l, "_m": m}
            worst = ", ".join(f"{r} ({'not measured' if math.isinf(l['_m']) else format(l['_m'], '+.3g') + ' ' + l.get('unit', '')}"
                              f" at {l['corner']})".replace(" )", ")") for r, l in sorted(by_row.items()))
            notes.append(f"{t}: fails {len(fails)} line(s): {worst}")
            continue
        ripple = max((l["value"] for l in mine if l["row"] == "supply_current_ripple"), default=math.inf)
        margin = min(l["margin"] / max(abs(l["value"]), 1e-9) for l in mine if isinstance(l["margin"], (int, float)))
        candidates.append((ripple, -margin, t))
    if not candidates:
        return None, notes
    candidates.sort()
    return candidates[0][2], notes


def coverage(spec, lines: list[dict], block: str, kind: str) -> list[tuple[str, int, int, list[str]]]:
    """Per spec row of a block: (row, corners the spec lists, corners measured, the corners missed).
    A corner counts as measured when a judged line of the row has a value there."""
    from dicml import check
    tables = (check.BIAS_BENCHES,) if kind == "bias" else (check.LATCH_BENCHES, check.TRACKING_BENCHES)
    mine = {r for t in tables for rows in t.values() for r in rows}   # the rows measured under this block's name
    out = []
    for key, row in spec.rows.items():
        if key not in mine:
            continue
        got = {l["corner"] for l in lines if l["block"] == block and l["row"] == key and check.has_value(l)}
        listed = [str(c) for c in row.corners]
        out.append((key, len(listed), sum(c in got for c in listed), [c for c in listed if c not in got]))
    return out


def coverage_table(spec, views: dict[str, list[dict]], blocks: list[tuple[str, str]]) -> list[str]:
    """Markdown: how many of each row's spec corners every view measured, per block."""
    names = list(views)
    out = ["| block | figure | spec corners | " + " | ".join(f"measured, {v}" for v in names) + " |",
           "|---|---|---|" + "---|" * len(names)]
    for block, kind in blocks:
        cov = {v: {r: (n, m, miss) for r, n, m, miss in coverage(spec, ls, block, kind)} for v, ls in views.items()}
        for r, (n, _, _) in cov[names[0]].items():
            cells = []
            for v in names:
                _, m, miss = cov[v][r]
                cells.append(f"{m}/{n}" + (f" (not: {', '.join(miss)})" if 0 < m < n else ""))
            out.append(f"| {block} | {r} | {n} | " + " | ".join(cells) + " |")
    return out


def unmet_section(spec, block: str | None = None) -> list[str]:
    """Markdown of specs/unmet.yaml (or of one block's entries) in its three groups: not built,
    unmet, out of reach (a bound stands)."""
    from dicml import unmet
    entries = [e for e in unmet.load(spec=spec) if block is None or e.block == block]
    g = unmet.groups(entries)
    head = (f"{len(entries)} entr{'y' if len(entries) == 1 else 'ies'} in `specs/unmet.yaml`"
            + ("" if block is None else f" for {block}") + ": "
            + ", ".join(f"{len(es)} {name}" for name, es in g.items())
            + " (`dicml unmet` prints the list)" + (":" if entries else "."))
    out = [head]
    for name, es in g.items():
        if es:
            out += ["", f"**{unmet.GROUP_TITLES[name].capitalize()}** ({len(es)}):", ""]
            out += [f"- {e.line(spec)}" for e in es]
    return out


def write(path: Path = OUT) -> Path:
    from dicml.circuits.registry import TOPOLOGIES
    refuse_foreign(path)
    spec = load_spec()
    sch = load_lines("schematic")
    ext = load_lines("extracted")
    topologies = list(TOPOLOGIES)
    # the extracted view signs a block off (docs/architecture.md): a topology wins on its extracted
    # lines; what fails only in the schematic view is listed beside
    winner, notes = choose_winner(ext, topologies)
    notes = [n.replace(": fails", ": fails extracted", 1).replace(": not measured", ": not measured extracted", 1)
             for n in notes]
    for t in topologies:
        ext_fail = {(l["row"], l["corner"]) for l in ext if l["block"] == t and not l["passed"]}
        sch_only = sorted({f"{l['row']}@{l['corner']}" for l in sch
                           if l["block"] == t and not l["passed"] and (l["row"], l["corner"]) not in ext_fail})
        if sch_only:
            notes.append(f"{t}: fails in the schematic view only: {', '.join(sch_only)}")
    ext_index = {(l["block"], l["row"], l["corner"]): l for l in ext}
    ideal_index = {(l["block"], l["row"], l["corner"]): l for l in load_lines("schematic", "ideal")}
    iclock = {v: {(l["block"], l["row"], l["corner"]): l for l in load_lines(v, clock="ideal")}
              for v in ("schematic", "extracted")}
    out = [
        TITLE,
        "",
        "Produced by `dicml check --topology T [--view extracted] [--full]` per topology and view, then",
        "`dicml report` (`make study` runs the full form for every topology and writes this file).",
        "Every number below was measured by the benches in `dicml/benches/`; the limits and the brief's",
        "figures come from `specs/dicml.yaml`.",
        "",
        "**Clock:** every latch figure is measured under the real drive: an ideal differential sine (the VCO)",
        "into the topology's own CML clock buffer (`dicml_clkbuf`, or `dicml_clkbuf_low` for the folded",
        "latches) on the latches' VDD, extracted with them in the extracted view. The columns *ideal clock*",
        "repeat the figure with the project's ideal 10 ps pulse clock (`dicml check --clock ideal`): for",
        "comparison only, never held against the limits.",
        "",
        "**Bias:** the latch figures are measured with the latches biased by one `dicml_bias` block (IREF",
        "from the bench's bandgap model; the block on the latches' VDD, except for the supply-current",
        "ripple, whose definition keeps the bias source outside: there the block has its own supply and",
        "its current is reported beside the row). The column *ideal bias* repeats the schematic figure",
        "with the ideal bias (25 µA into a bench diode of 1.04 tail units per VBN net, `dicml check --bias ideal`)",
        "where that run exists.",
        "",
        f"**Winner rule:** {WINNER_RULE}.",
        "",
        f"**Winner:** {winner or 'none: no topology meets every row (see below)'}",
        "",
    ]
    out += [f"- {n}" for n in notes]
    from dicml.check import BIAS_BLOCK
    out += ["", "## Figures not yet met", ""] + unmet_section(spec)
    out += ["", "## Corners measured", "",
            "How many of the corners the spec lists for each row each view measured (a row not measured at a",
            "corner is a failing line, and must be in the list above).", ""]
    out += coverage_table(spec, {"schematic": sch, "extracted": ext},
                          [(t, "latch") for t in topologies] + [(BIAS_BLOCK, "bias")])
    out += ["", "## Figures", "", "| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for l in sch:
        e = ext_index.get((l["block"], l["row"], l["corner"]))
        ev = f"{e['value']:.4g}" if e else "—"
        i = ideal_index.get((l["block"], l["row"], l["corner"]))
        iv = f"{i['value']:.4g}" if i and i.get("bias") == "ideal" else "—"
        ic = [iclock[v].get((l["block"], l["row"], l["corner"])) for v in ("schematic", "extracted")]
        ics, ice = (f"{x['value']:.4g}" if x else "—" for x in ic)
        deg = (f"{100 * (e['value'] - l['value']) / l['value']:+.1f} %" if e and l["value"] else "—")
        res = "PASS" if l["passed"] and (e is None or e["passed"]) else "FAIL"
        out.append(f"| {l['block']} | {l['row']} | {l['limit']} | {l['brief']} | {l['corner']} | "
                   f"{l['value']:.4g} {l.get('unit', '')} | {iv} | {ics} | {ev} | {ice} | {deg} | {res} | "
                   f"{l.get('note', '')} {l.get('why', '')} |")
    out += ["", "## The 45 nm paper, for comparison only", ""]
    out += [f"- {t}: {v}" for t, v in PAPER_45NM.items()]
    out += ["", "Hand values beside measured ones: `docs/spec-review.md` (regenerate with `dicml review`).", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out) + "\n")
    return path


def refuse_foreign(path: Path) -> None:
    """A report replaces only an earlier report (its first line is TITLE), never another file."""
    if path.exists() and path.read_text(errors="replace").split("\n", 1)[0] != TITLE:
        raise SystemExit(f"dicml report: {path} exists and is not a dicml comparison report (its first line "
                         f"is not {TITLE!r}): refusing to overwrite it; name another --out")


def main(args) -> int:
    path = write(Path(args.out) if getattr(args, "out", None) else OUT)
    print(f"wrote {path}")
    return 0


def study(args) -> int:
    """The default study: every topology and the bias block checked in both views, schematic and
    extracted, at every corner the spec lists for each row (full form unless --short), the unmet
    list held against each check; then the same with the ideal clock, for the report's comparison
    columns; then the report. Exit 1 when a real-drive check does not hold the list (a figure
    failing that is not listed, or a listed one that now passes).

    One job queue (issue 31): the four checks' benches all run side by side on the runner's one
    pool, the cells are extracted once for the study (beside the schematic benches), and the four
    checks are then judged and printed one after another in the order above."""
    from dicml import cli
    runs = [(view, clock) for clock in ("real", "ideal") for view in ("schematic", "extracted")]
    argsets = [cli.parser().parse_args(["--spec", str(args.spec), "check", "--topology", "all", "--view", view,
                                        "--clock", clock] + ([] if args.short else ["--full"]))
               for view, clock in runs]
    plans = [cli.check_plan(a) for a in argsets]
    bad = [p for p in plans if isinstance(p, int)]
    if bad:
        return bad[0]
    print(f"=== study: {len(runs)} checks ({', '.join(f'{v}/{c} clock' for v, c in runs)}) side by side, "
          f"the cells extracted once ===", flush=True)
    results = cli.measure(list(zip(argsets, plans)))
    status = 0
    for i, ((view, clock), a, p, r) in enumerate(zip(runs, argsets, plans, results), 1):
        print(f"=== study {i}/{len(runs)}: every topology and dicml_bias, {view}, {clock} clock ===", flush=True)
        rc = cli.check_finish(a, p, r)
        # the ideal clock is a comparison: its figures are reported, and the unmet list holds the
        # real drive's (a figure that only the ideal clock fails or meets does not move the list)
        status = status or (rc if clock == "real" else 0)
    print(f"wrote {write()}")
    print(f"STUDY {'PASS' if status == 0 else 'FAIL'}: the unmet list {'held' if status == 0 else 'NOT held'} "
          f"in both views (see the CHECK lines above)")
    return status
