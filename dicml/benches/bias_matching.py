"""Tail matching (row tail_matching): fixed-seed mismatch Monte Carlo (tt_mm; setseed + mc_source,
seeds 100..), 30 runs (short and full alike; `n=` for more). Each run: op of the block driving eight
latch stand-ins (the latch's tail gated by VBNk, see bias_psrr.frame). Figure: standard deviation over
the mean of the eight tail currents, pooled over the runs (each current taken relative to its own
run's mean), in %. Now that the block distributes a gate voltage, the spread is each latch's own tail
devices' mismatch plus whatever the tree adds (its branches carry no DC current, so the eight VBNk
should be equal); reported beside it: the worst single deviation and the spread of the eight VBNk
voltages (the tree's share), in mV.
"""
from __future__ import annotations

import numpy as np

from dicml import runner
from dicml.benches.bias_psrr import frame
from dicml.benches.common import Measurement, deck
from dicml.circuits import bias
from dicml.corners import TYPICAL, parse_corners

N_RUNS = 30
CHUNK = 10
SEED0 = 100


def decks(corner, sizes, view="schematic", n=N_RUNS, topology="standin"):
    sub, body = frame(corner, sizes, view, topology=topology)
    out = []
    for start in range(SEED0, SEED0 + n, CHUNK):
        stop = min(start + CHUNK, SEED0 + n)
        lets = "\n".join(f"  let t{k} = i(vss{k})\n  let b{k} = v(vbn{k})" for k in range(bias.N_OUT))
        echo = "  echo MCROW $&s " + " ".join(f"$&t{k}" for k in range(bias.N_OUT)) + " " + \
               " ".join(f"$&b{k}" for k in range(bias.N_OUT))
        ctl = f"""
let s = {start}
while s < {stop}
  setseed $&s
  mc_source
  op
{lets}
{echo}
  let s = s + 1
end
"""
        out.append(runner.Deck(f"bias_matching {corner} seeds {start}-{stop-1}",
                               deck("bias matching mc", corner, sub, body, ctl, mismatch=True)))
    return out


def parse(results):
    rows = {}
    for r in results:
        for line in r.stdout.splitlines():
            if line.startswith("MCROW"):
                f = line.split()
                rows[int(float(f[1]))] = [float(x) for x in f[2:]]
    a = np.array([rows[k] for k in sorted(rows)])
    return a[:, :bias.N_OUT], a[:, bias.N_OUT:]


def stats(x):
    rel = x / x.mean(axis=1, keepdims=True) - 1
    return 100 * rel.std(ddof=1), 100 * np.abs(rel).max()


def run(corners=None, view: str = "schematic", short: bool = True, sizes: dict | None = None, n: int = N_RUNS,
        topology: str = "standin") -> list[Measurement]:
    corners = parse_corners(corners) if corners else [TYPICAL]
    sizes = sizes or bias.load_sizes()
    out = []
    for c in corners:
        tails, vbns = parse(runner.run(decks(c, sizes, view, n, topology)))
        if len(tails) != n:
            raise RuntimeError(f"bias_matching {c}: {len(tails)} of {n} Monte Carlo runs reported")
        s_t, w_t = stats(tails)
        spread_mv = 1e3 * float((vbns.max(axis=1) - vbns.min(axis=1)).max())
        out.append(Measurement("tail_matching", bias.NAME, str(c), s_t, view,
                               f"{n}-run tt_mm MC seeds {SEED0}..; worst tail {w_t:.2f} %; the eight VBNk "
                               f"differ by at most {spread_mv:.3f} mV (the tree's share)"))
    return out
