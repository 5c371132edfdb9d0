"""Runner benchmark: the same decks through dicml's runner and as bare `ngspice -b` under
`xargs -P`, on the same cores, in one run. Prints the wall-time ratio (goal ≤ 1.05) and the
runner's speed-up from 1 core to all cores (goal ≥ 0.8 × cores). Nothing is asserted on times.
"""
from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import time

from dicml import BUILD, runner
from dicml.benches.common import deck
from dicml.corners import TYPICAL
from dicml.tools import ngspice_cmd, tool_env

CHAIN = """.subckt inv a y vdd
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
XN y a 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
.ends inv"""


def inverter_chain_deck(i: int, stages: int = 9) -> runner.Deck:
    nodes = [f"n{k}" for k in range(stages + 1)]
    body = "\n".join(f"X{k} {nodes[k]} {nodes[k+1]} vdd inv" for k in range(stages))
    body += f"\nVdd vdd 0 {TYPICAL.vdd}\nVin n0 0 pulse(0 {TYPICAL.vdd} 0.1n 20p 20p 0.5n 1n)"
    body += f"\nCload {nodes[-1]} 0 {2 + i * 0.1:.1f}f"   # a different load per deck: distinct decks
    control = f"tran 1p 6n\nmeas tran tpd trig v(n0) val=0.9 rise=2 targ v({nodes[-1]}) val=0.9 td=0 cross=3"
    return runner.Deck(f"bench inv chain {i}", deck("inverter chain", TYPICAL, CHAIN, body, control))


def timed(fn) -> float:
    t0 = time.monotonic()
    fn()
    return time.monotonic() - t0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="dicml bench", description=__doc__)
    ap.add_argument("--decks", type=int, default=32)
    ap.add_argument("--jobs", type=int, default=runner.default_jobs())
    ap.add_argument("--rounds", type=int, default=2,
                    help="alternate bare/runner this many times and keep each one's fastest wall time, so a "
                         "burst of load from elsewhere on the machine does not land on one side only")
    args = ap.parse_args(argv)
    decks = [inverter_chain_deck(i) for i in range(args.decks)]

    bare = BUILD / "benchmark" / "bare"
    shutil.rmtree(bare, ignore_errors=True)
    bare.mkdir(parents=True)
    for i, d in enumerate(decks):
        (bare / f"d{i:03d}").mkdir()
        (bare / f"d{i:03d}" / "deck.sp").write_text(d.text)
    dirs = "\n".join(str(bare / f"d{i:03d}") for i in range(len(decks)))

    def xargs(jobs: int, count: int = len(decks)):
        listing = "\n".join(dirs.splitlines()[:count])
        # the runner's command line and environment (dicml.tools), so only the runner's overhead differs
        cmd = " ".join(ngspice_cmd("deck.sp"))
        subprocess.run(["xargs", "-P", str(jobs), "-I{}", "sh", "-c", f"cd {{}} && {cmd} >out.txt 2>&1"],
                       input=listing, text=True, check=True, env=tool_env(bare))

    load = os.getloadavg()[0]
    print(f"{len(decks)} decks (9-stage inverter chain, 6 ns transient), {args.jobs} cores, "
          f"{args.rounds} alternating rounds; load average at start {load:.1f}"
          + ("  (the machine is busy: ratios are not representative)" if load > 0.5 else ""))
    # The 1-core runs take a subset (scaled to the full set) to keep the benchmark short. Bare ngspice
    # is run at 1 core too: its own speed-up is what the machine gives, the ceiling for any runner
    # (3.4x on 8 cores while ngspice ran its spinning OpenMP threads, 7.2x with one thread per deck:
    # docs/notes.md).
    subset = max(2, len(decks) // args.jobs * 2)
    t_bare = t_runner = t_bare_one = t_one = float("inf")
    for _ in range(args.rounds):
        t_bare = min(t_bare, timed(lambda: xargs(args.jobs)))
        t_runner = min(t_runner, timed(lambda: runner.run(decks, jobs=args.jobs, use_cache=False, progress=False)))
        t_bare_one = min(t_bare_one, timed(lambda: xargs(1, subset)) * len(decks) / subset)
        t_one = min(t_one, timed(lambda: runner.run(decks[:subset], jobs=1, use_cache=False, progress=False))
                    * len(decks) / subset)
    ratio = t_runner / t_bare
    speedup = t_one / t_runner
    ceiling = t_bare_one / t_bare
    print(f"bare ngspice -b under xargs -P{args.jobs}: {t_bare:6.2f} s")
    print(f"dicml runner, {args.jobs} jobs:          {t_runner:6.2f} s   ratio {ratio:.3f} (goal ≤ 1.05)")
    print(f"bare ngspice -b, 1 job (scaled):     {t_bare_one:6.2f} s   machine's speed-up {ceiling:.2f}× on {args.jobs} cores")
    print(f"dicml runner, 1 job (scaled):        {t_one:6.2f} s   speed-up {speedup:.2f}× on {args.jobs} cores "
          f"(goal ≥ {0.8 * args.jobs:.1f}×; {speedup / ceiling:.0%} of the machine's)")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
