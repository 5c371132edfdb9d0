"""dicml <verb>: the command line. Each verb is a thin wrapper over one module."""
from __future__ import annotations

import argparse
import sys

from dicml.corners import CHECK_CORNERS, CornerError, parse_corners
from dicml.spec import DEFAULT_SPEC, SpecError, load_spec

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


def cmd_check(args) -> int:
    from dicml import check
    spec = load_spec(args.spec)
    only = parse_corners(args.corners) if args.corners else list(CHECK_CORNERS)
    benches = set(args.bench.split(",")) if args.bench else None
    known = check.all_bench_names()
    if benches is not None and benches - known:
        print(f"dicml check: unknown bench {', '.join(sorted(benches - known))}; expected some of "
              f"{', '.join(sorted(known))}", file=sys.stderr)
        return 2
    all_lines = []
    for name in _topologies(args.topology):
        ms = check.run_benches(spec, name, args.view, not args.full, only, benches, bias=args.bias,
                               default_corners=not args.corners)
        lines = check.evaluate(spec, ms)
        for l in lines:
            l["bias"] = args.bias
        if not args.bench:
            rows = [r for tbl in (check.LATCH_BENCHES, check.TRACKING_BENCHES) for rs in tbl.values() for r in rs]
            lines += check.missing(spec, ms, rows, only, name)
        all_lines += lines
    subset = f"-{args.bench.replace(',', '+')}" if args.bench else ""
    tag = "" if args.bias == "block" else f"-{args.bias}bias"
    path = check.save(all_lines, f"check-{args.view}-{args.topology}{subset}{tag}")
    print(check.format_table(all_lines))
    failed = [l for l in all_lines if not l["passed"]]
    print(f"(measured lines kept in {path})")
    if not all_lines:
        # nothing measured (e.g. no bench row has a corner among --corners) is not a pass
        print("CHECK FAIL: nothing was measured")
        return 1
    print(f"CHECK {'FAIL' if failed else 'PASS'}: {len(all_lines) - len(failed)} passed, {len(failed)} failed")
    return 1 if failed else 0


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
    ap = argparse.ArgumentParser(prog="dicml", description="CML latches and their replica bias on SKY130")
    ap.add_argument("--spec", default=str(DEFAULT_SPEC), help="spec YAML (default: specs/dicml.yaml)")
    sub = ap.add_subparsers(dest="verb", required=True)

    p = sub.add_parser("hand", help="hand-analysis table with V_TH, V_ov, gm from ngspice op")
    p.add_argument("--topology", required=True)
    p.add_argument("--corners", default="tt,ss:1.62:125,ff:1.98:-40")
    p.set_defaults(fn=cmd_hand)

    p = sub.add_parser("check", help="hold measured figures against the spec; non-zero exit on any failure")
    p.add_argument("--topology", default="conventional")
    p.add_argument("--view", choices=("schematic", "extracted"), default="schematic")
    p.add_argument("--corners", help="restrict to these corners (default: tt, ss:1.62:125, ff:1.98:-40)")
    p.add_argument("--full", action="store_true", help="full form of every bench (default: short)")
    p.add_argument("--bench", help="comma-separated bench names (default: all)")
    p.add_argument("--bias", choices=("block", "ideal"), default="block",
                   help="VBN of the latch benches: one dicml_bias block (default) or ideal (25 µA into a bench diode of 1.04 tail units)")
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

    p = sub.add_parser("mc", help="offset Monte Carlo with more runs")
    p.add_argument("--runs", type=int, default=200)
    p.add_argument("--topology", default=ALL)
    p.set_defaults(fn=cmd_mc)

    args = ap.parse_args(argv)
    try:
        return args.fn(args)
    except (SpecError, CornerError) as e:
        print(f"dicml: {e}", file=sys.stderr)
        return 2
