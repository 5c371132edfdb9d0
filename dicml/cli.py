"""dicml <verb>: the command line. Each verb is a thin wrapper over one module."""
from __future__ import annotations

import argparse
import sys

from dataclasses import dataclass
from pathlib import Path

from dicml.corners import CornerError, parse_corners
from dicml.spec import DEFAULT_SPEC, SpecError, load_spec
from dicml.unmet import UNMET as UNMET_DEFAULT, UnmetError

ALL = "all"


def _topologies(name: str) -> list[str]:
    from dicml.circuits.registry import TOPOLOGIES
    if name == ALL:
        return list(TOPOLOGIES)
    if name not in TOPOLOGIES:
        raise SystemExit(f"dicml: unknown topology {name!r}; expected one of {', '.join(TOPOLOGIES)} or all")
    return [name]


def cmd_hand(args) -> int:
    from dicml import hand
    from dicml.circuits.registry import TOPOLOGIES
    corners = parse_corners(args.corners)
    for name in _topologies(args.topology):
        entry = TOPOLOGIES[name]
        points = hand.op_points(entry.circuit(), corners, entry.clock_cm, entry.data_cm)
        print(hand.format_table(name, hand.table(name, points)))
        print()
    return 0


@dataclass
class CheckPlan:
    """What one `dicml check` measures: its spec and unmet list, corners, topologies and benches
    (jobs: (topology or None for the bias block, plan)), and the cells its extracted view needs."""
    spec: object
    entries: list
    only: list | None
    jobs: list
    cells: list


def check_plan(args) -> CheckPlan | int:
    """Read and validate a check's arguments; an int is the exit code of a refused run."""
    from dicml import check, unmet
    spec = load_spec(args.spec)
    entries = unmet.load(args.unmet, spec)
    only = parse_corners(args.corners, "--corners") if args.corners is not None else None
    benches = set(args.bench.split(",")) if args.bench else None
    known = check.all_bench_names()
    if benches is not None and benches - known:
        print(f"dicml check: unknown bench {', '.join(sorted(benches - known))}; expected some of "
              f"{', '.join(sorted(known))}", file=sys.stderr)
        return 2
    names = _topologies(args.topology)
    # the bias block's benches run once per check; its lines come after the latches'
    runs = [(n, False) for n in names] + [(None, True)]
    jobs = [(name, plan) for name, bias_only in runs
            if (plan := check.selected(benches, with_latch=not bias_only, with_bias=bias_only))]
    cells = []
    if args.view == "extracted":
        wanted = check.selected(benches)
        cells = names + ([check.BIAS_BLOCK] if any(kind != "latch" for _, kind, _ in wanted) else [])
        if args.clock == "real" and any(kind != "bias" for _, kind, _ in wanted):
            from dicml.circuits.registry import TOPOLOGIES
            cells += list(dict.fromkeys(TOPOLOGIES[n].clock_buffer for n in names))
    return CheckPlan(spec, entries, only, jobs, cells)


def _check_measure(args, plan: CheckPlan, extract: dict) -> list:
    """Run every bench of the plan side by side on the runner's one pool (dicml.check.run_all);
    `extract` maps each cell the extracted view needs to the future of its extraction."""
    from dicml import check, runner
    print(f"=== check {', '.join(n or check.BIAS_BLOCK for n, _ in plan.jobs)} ({args.view}, {args.clock} clock): "
          f"every bench side by side, {runner.pool().jobs} ngspice workers ===", flush=True)
    return check.run_all(plan.spec, plan.jobs, args.view, not args.full, plan.only, bias=args.bias,
                         clock=args.clock, extract=extract if args.view == "extracted" else {})


def measure(checks: list[tuple]) -> list[list]:
    """Measure the (args, plan) of each check, all side by side on the runner's one pool (issue 31):
    the cells their extracted views need are laid out and extracted once, beside the benches that
    do not need them; each check's measurements in the order of `checks`. Ends with the run's
    parallel efficiency (summed ngspice time over wall time × workers)."""
    from concurrent.futures import ThreadPoolExecutor

    from dicml import check, runner
    cells = list(dict.fromkeys(c for _, plan in checks for c in plan.cells))
    with ThreadPoolExecutor(max_workers=4, thread_name_prefix="extract") as extractor:
        extract = {c: extractor.submit(check.extract_one, c, k, len(cells)) for k, c in enumerate(cells, 1)}
        with ThreadPoolExecutor(max_workers=len(checks), thread_name_prefix="check") as pool:
            futures = [pool.submit(_check_measure, a, p, extract) for a, p in checks]
            results = [f.result() for f in futures]
        for f in extract.values():
            f.result()                  # an extraction no bench waited for still fails the run
    busy, wall, eff = runner.pool().efficiency()
    print(f"ngspice {busy:.0f} s over {wall:.0f} s wall on {runner.pool().jobs} workers: parallel efficiency "
          f"{100 * eff:.0f} % (summed ngspice time / (wall time x workers), this process)", flush=True)
    return results


def cmd_check(args) -> int:
    plan = check_plan(args)
    if isinstance(plan, int):
        return plan
    return check_finish(args, plan, measure([(args, plan)])[0])


def check_finish(args, plan: CheckPlan, results: list) -> int:
    """Judge, save and print one check's lines, and hold the unmet list against them."""
    from dicml import check, unmet
    spec, entries, only, jobs = plan.spec, plan.entries, plan.only, plan.jobs
    all_lines, skipped_pairs = [], []
    for (name, plan), ms in zip(jobs, results):
        lines = check.evaluate(spec, ms)
        block = name or check.BIAS_BLOCK
        for bench, _, rows in plan:
            view = "layout" if bench.startswith("area") else args.view
            lines += check.missing(spec, ms, rows, only, block, view)
            skipped_pairs += [(block, r, c) for r, c in check.left_out(spec, rows, only)]
        for l in lines:
            l["bias"] = args.bias
            l["clock"] = args.clock
        all_lines += lines
    subset = f"-{args.bench.replace(',', '+')}" if args.bench else ""
    tag = ("" if args.bias == "block" else f"-{args.bias}bias") + ("" if args.clock == "real" else f"-{args.clock}clock")
    path = check.save(all_lines, f"check-{args.view}-{args.topology}{subset}{tag}")
    print(check.format_table(all_lines))
    print(f"(measured lines kept in {path})")
    if skipped_pairs:
        print(f"--corners left out {len(skipped_pairs)} (row, corner) pair(s) the spec lists: " +
              ", ".join(f"{b} {r}@{c}" for b, r, c in skipped_pairs))
    beyond = [l for l in all_lines if check.BEYOND in l.get("why", "")]
    if beyond:
        print(f"{len(beyond)} line(s) measured {check.BEYOND}: " +
              ", ".join(sorted({f"{l['row']}@{l['corner']}" for l in beyond})))
    if not all_lines:
        # nothing measured (e.g. no bench row has a corner among --corners) is not a pass
        print("CHECK FAIL: nothing was measured")
        return 1
    judged = [l for l in all_lines if check.is_judged(l)]
    if args.clock == "ideal":
        # a comparison run: the list holds the real drive's figures, so it is not held here
        failed = [l for l in judged if not l["passed"]]
        print(f"COMPARISON (ideal clock): {len(judged) - len(failed)} met, {len(failed)} unmet under the ideal "
              f"10 ps pulse clock; reported beside the real drive's figures, not held against "
              f"{unmet.shown(args.unmet)} (the real drive's run holds it)")
        return 0
    held = unmet.hold(entries, all_lines)
    print(unmet.format_holding(held, Path(args.unmet)))
    if held.unlisted:
        d = check.BUILD / "check" / f"unmet-draft-{path.stem}.yaml"
        d.write_text(unmet.draft(held.unlisted))
        print(f"(draft entries for the unlisted lines, to complete by hand: {d})")
    failed = [l for l in judged if not l["passed"]]
    counts = f"{len(judged) - len(failed)} met, {len(failed)} unmet"
    if held.held:
        print(f"CHECK PASS: {counts}" + (f" (each listed in {unmet.shown(args.unmet)})" if failed else ""))
        return 0
    print(f"CHECK FAIL: {counts}; {len(held.unlisted)} unmet line(s) not listed in {unmet.shown(args.unmet)}, "
          f"{len(held.stale)} stale entr{'y' if len(held.stale) == 1 else 'ies'}, "
          f"{len(held.built)} built part(s) listed as not built")
    return 1


def cmd_unmet(args) -> int:
    from dicml import unmet
    return unmet.main(["--file", args.file] + (["--release-gate"] if args.release_gate else []))


def cmd_size(args) -> int:
    from dicml import size
    return size.main(args.rest)


def cmd_report(args) -> int:
    from dicml import report
    return report.main(args)


def cmd_fault(args) -> int:
    from dicml import faults
    return faults.main(args.rest)


def cmd_datasheet(args) -> int:
    from dicml import datasheet
    return datasheet.main(["--block", args.block])


def cmd_review(args) -> int:
    from dicml import review
    print(f"wrote {review.write(spec_path=args.spec)}")
    return 0


def cmd_study(args) -> int:
    from dicml import report
    return report.study(args)


def cmd_mc(args) -> int:
    from dicml import check
    from dicml.benches import offset
    spec = load_spec(args.spec)
    lines = []
    for name in _topologies(args.topology):
        lines += check.evaluate(spec, offset.run(name, list(spec.rows["offset_3sigma"].corners), short=False, n=args.runs))
    print(check.format_table(lines))
    return 0 if all(l["passed"] for l in lines) else 1


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    try:
        return args.fn(args)
    except (SpecError, CornerError, UnmetError) as e:
        print(f"dicml: {e}", file=sys.stderr)
        return 2


def parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="dicml", description="CML latches and their replica bias on SKY130")
    ap.add_argument("--spec", default=str(DEFAULT_SPEC), help="spec YAML (default: specs/dicml.yaml)")
    sub = ap.add_subparsers(dest="verb", required=True)

    p = sub.add_parser("hand", help="hand-analysis table with V_TH, V_ov, gm from ngspice op")
    p.add_argument("--topology", required=True)
    p.add_argument("--corners", default="tt,ss:1.62:125,ff:1.98:-40")
    p.set_defaults(fn=cmd_hand)

    p = sub.add_parser("check", help="hold measured figures against the spec; non-zero exit on any failure")
    p.add_argument("--topology", default="conventional", help="a registered topology, or all (default conventional)")
    p.add_argument("--view", choices=("schematic", "extracted"), default="schematic")
    p.add_argument("--unmet", default=str(UNMET_DEFAULT), help="the list of unmet figures held against the run (default specs/unmet.yaml)")
    p.add_argument("--corners", help="comma-separated corners (PROCESS[:VDD[:TEMP_C]]): every bench runs at exactly "
                   "these, the (row, corner) pairs of the spec left out are printed; default: every corner the spec lists for each row")
    p.add_argument("--full", action="store_true", help="full form of every bench (default: short)")
    p.add_argument("--bench", help="comma-separated bench names (default: all)")
    p.add_argument("--bias", choices=("block", "ideal"), default="block",
                   help="VBN of the latch benches: one dicml_bias block (default) or ideal (25 µA into a bench diode of 1.04 tail units)")
    p.add_argument("--clock", choices=("real", "ideal"), default="real",
                   help="clock of the latch benches: real (default: a sine, the VCO, into the topology's clock buffer "
                        "on the latches' VDD) or ideal (10 ps pulse edges straight onto the clock pins, for comparison)")
    p.set_defaults(fn=cmd_check)

    p = sub.add_parser("size", help="size a topology to the table (see dicml.size)")
    p.add_argument("rest", nargs=argparse.REMAINDER)
    p.set_defaults(fn=cmd_size)

    p = sub.add_parser("report", help="write reports/comparison.md from the measured figures")
    p.add_argument("--out", default=None)
    p.set_defaults(fn=cmd_report)

    p = sub.add_parser("fault", help="plant a fault into a copy under build/faults and check it (see dicml.faults)")
    p.add_argument("rest", nargs=argparse.REMAINDER)
    p.set_defaults(fn=cmd_fault)

    p = sub.add_parser("datasheet", help="write docs/datasheet-<cell>.md from the last checks")
    p.add_argument("--block", required=True, help="topology name or dicml_bias")
    p.set_defaults(fn=cmd_datasheet)

    p = sub.add_parser("review", help="write docs/spec-review.md from the hand-analysis code")
    p.set_defaults(fn=cmd_review)

    p = sub.add_parser("study", help="the default study: every topology, every bench (full), check and report")
    p.add_argument("--short", action="store_true")
    p.set_defaults(fn=cmd_study)

    p = sub.add_parser("unmet", help="print specs/unmet.yaml in three groups (not built, unmet, out of reach); "
                       "--release-gate exits 1 while an entry is not built or has no bound")
    p.add_argument("--file", default=str(UNMET_DEFAULT))
    p.add_argument("--release-gate", action="store_true")
    p.set_defaults(fn=cmd_unmet)

    p = sub.add_parser("mc", help="offset Monte Carlo with more runs")
    p.add_argument("--runs", type=int, default=200)
    p.add_argument("--topology", default=ALL)
    p.set_defaults(fn=cmd_mc)

    return ap
