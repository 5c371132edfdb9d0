"""Hold test: does the latch keep its state while the opposite data sits on D?

Used after extraction (a latch whose cross-coupled gates are opened in layout still tracks, but
cannot hold) and on the schematic as its reference. Not a row of the spec table: a pass/fail test
whose threshold comes from the diff_swing row.

Stimulus (DUT latch loaded by an identical latch's D input, ideal bias on VBN, clock on the
topology's clock common mode, data levels data_cm ± Iss·RL/2 as in every bench), two phases. It
keeps the ideal step clock (10 ps edges straight onto the clock pins) on purpose, unlike the spec
benches: it is the planted-fault test of the layout's cross-coupling, and a clean step isolates the
hold pair's work from the clock's shape:

  phase +: track with D > DB (Q-QB > 0), close the latch (CK < CKB), 0.2 ns later flip D to D < DB,
           hold for HOLD_S = 5 ns;
  phase -: the same with every sign reversed.

Both phases are needed: an opened hold gate fails only for the state that gate has to keep.
The test passes if, over the whole HOLD_S window after the data flip, Q-QB keeps the sign it had
when the latch closed and |Q-QB| stays >= 70 % of the held level of a latch swinging at the
diff_swing row's minimum: half the toggle test's amplitude limit, toggle.min_pp() / 2 =
KEEP_FRACTION · diff_swing.min / 2 (the row's swing is peak-to-peak differential, high minus low, so
one held state is half of it), read from the spec table: an unreadable spec raises its SpecError.
The static swing (held level + minus held level -, at the end of each window) is reported too: it
is the diff_swing figure measured in hold, which is how a short on an output shows up.

The block comes from the schematic (view="schematic"), from build/pex/<cell>/ (view="extracted"),
or from any extracted netlist file (`netlist=`, e.g. the PEX of a fault under build/faults/). The
subckt must have the latch pin order (D DB CK CKB Q QB VBN VDD VSS), which dicml.verify.pex writes.
`.option rshunt` gives a node that has no DC path (a gate cut off in layout) a defined voltage.

    python -m dicml.benches.hold --topology conventional [--netlist X.pex.spice] [--corners tt]
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dicml import runner
from dicml.benches.common import OPTIONS, block_netlist, deck
from dicml.benches.divider import CLOCK_DIFF_PP, ideal_bias, read_wrdata
from dicml.benches.toggle import KEEP_FRACTION, min_pp
from dicml.circuits import registry
from dicml.corners import Corner, TYPICAL, CHECK_CORNERS, parse_corners

HOLD_S = 5e-9          # hold window after the data flip
TRACK_S = 1.0e-9       # track time before each close
FLIP_AFTER_S = 0.2e-9  # data flips this long after the latch closes
EDGE_S = 10e-12
RSHUNT = 1e12          # ohm, every node to ground (only matters for nodes with no DC path)


@dataclass
class HoldResult:
    block: str
    corner: str
    view: str
    passed: bool
    threshold_mv: float
    min_kept_mv: dict = field(default_factory=dict)   # phase '+'/'-' -> min of sign·(Q-QB) over the window
    level_mv: dict = field(default_factory=dict)      # phase -> held Q-QB at the end of the window
    static_swing_mv: float = float("nan")             # level(+) - level(-)
    reason: str = ""
    deck: Path | None = None

    def line(self) -> str:
        head = f"HOLD {'PASS' if self.passed else 'FAIL'} {self.block} {self.corner} ({self.view})"
        return head + (f": {self.reason}" if self.reason else
                       f": kept >= {min(self.min_kept_mv.values()):.0f} mV (threshold {self.threshold_mv:.0f} mV)")


def threshold_v(spec=None) -> float:
    """The held level |Q-QB| must keep, in V: one held state of a latch at the toggle test's amplitude
    limit, toggle.min_pp() / 2 (KEEP_FRACTION · diff_swing.min / 2). No fallback figure."""
    return min_pp(spec) / 2


def _pwl(points) -> str:
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def _schedule():
    """Times: (close+, flip+, end+, open-, close-, flip-, end-)."""
    c1 = TRACK_S
    f1 = c1 + FLIP_AFTER_S
    e1 = f1 + HOLD_S
    o2 = e1 + 0.2e-9
    c2 = o2 + TRACK_S
    f2 = c2 + FLIP_AFTER_S
    e2 = f2 + HOLD_S
    return c1, f1, e1, o2, c2, f2, e2


def stimulus(corner: Corner, clock_cm: float, data_cm: float, swing_se: float = registry.SWING_SE) -> str:
    c1, f1, e1, o2, c2, f2, e2 = _schedule()
    a = CLOCK_DIFF_PP / 4
    e = EDGE_S
    # CK - CKB: +2a (track) until c1, -2a (hold) until o2, track until c2, hold to the end
    ck = [(0, clock_cm + a), (c1, clock_cm + a), (c1 + e, clock_cm - a), (o2, clock_cm - a),
          (o2 + e, clock_cm + a), (c2, clock_cm + a), (c2 + e, clock_cm - a)]
    ckb = [(t, 2 * clock_cm - v) for t, v in ck]
    hi, lo = data_cm + swing_se / 2, data_cm - swing_se / 2
    # D: high (phase + tracks Q-QB > 0), flips low at f1, stays low through phase - track, flips high at f2
    d = [(0, hi), (f1, hi), (f1 + e, lo), (f2, lo), (f2 + e, hi)]
    db = [(t, 2 * data_cm - v) for t, v in d]
    return "\n".join([
        f"VDD vdd 0 {corner.vdd:g}", "VSS0 vss0 0 0", "VSS1 vss1 0 0",
        ideal_bias(["vbn0", "vbn1"], corner),
        f"VCK ck 0 {_pwl(ck)}", f"VCKB ckb 0 {_pwl(ckb)}",
        f"VD d 0 {_pwl(d)}", f"VDB db 0 {_pwl(db)}",
    ])


CONTROL = """
tran {tstep:g} {tstop:g} 0 {tmax:g}
let vq = v(q) - v(qb)
wrdata hold.txt vq
"""


def subckt_name(text: str) -> str:
    m = re.search(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)
    if not m:
        raise ValueError("netlist has no .subckt")
    return m.group(1)


def make_deck(subckt_text: str, corner: Corner, clock_cm: float, data_cm: float, title: str) -> str:
    name = subckt_name(subckt_text)
    body = "\n".join([
        stimulus(corner, clock_cm, data_cm),
        f"XD d db ck ckb q qb vbn0 vdd vss0 {name}",
        f"XL q qb ck ckb lq lqb vbn1 vdd vss1 {name}",
    ])
    tstop = _schedule()[-1] + 0.05e-9
    return deck(title, corner, subckt_text, body, CONTROL.format(tstep=10e-12, tstop=tstop, tmax=20e-12),
                options=OPTIONS + f" rshunt={RSHUNT:g}")


def measure(t, vq, thr: float) -> tuple[dict, dict, list[str]]:
    c1, f1, e1, o2, c2, f2, e2 = _schedule()
    kept, level, why = {}, {}, []
    for ph, sign, (a, b) in (("+", 1, (f1, e1)), ("-", -1, (f2, e2))):
        m = (t >= a) & (t <= b)
        s = sign * vq[m]
        kept[ph] = 1e3 * float(s.min())
        level[ph] = 1e3 * float(np.interp(b, t, vq))
        if s.min() <= 0:
            tf = float(t[m][np.argmax(s <= 0)])
            when = ("already at the data flip, i.e. on closing" if tf - a < 1e-12 else
                    f"{1e9 * (tf - a):.2f} ns after the data flip")
            why.append(f"state {ph} lost: Q-QB changed sign {when} (held {level[ph]:+.0f} mV at the end)")
        elif s.min() < thr:
            why.append(f"state {ph} weak: |Q-QB| fell to {1e3 * s.min():.0f} mV < {1e3 * thr:.0f} mV "
                       f"({100 * KEEP_FRACTION:.0f} % of diff_swing min / 2)")
    return kept, level, why


def hold_test(subckt_text: str, corner: Corner, clock_cm: float, data_cm: float, block: str,
              view: str) -> HoldResult:
    title = f"hold {block} {view}"
    thr = threshold_v()     # before the simulation: a spec that cannot be read stops here
    text = make_deck(subckt_text, corner, clock_cm, data_cm, title)
    d = runner.Deck(f"hold {block} {corner} {view}", text)
    r = runner.run([d], progress=False)[0]
    t, (vq,) = read_wrdata(r.file("hold.txt"), 1)
    kept, level, why = measure(t, vq, thr)
    res = HoldResult(block, str(corner), view, not why, 1e3 * thr, kept, level,
                     level["+"] - level["-"], "; ".join(why), r.path)
    return res


def run(topology: str = "conventional", corners=None, view: str = "schematic", short: bool = True,
        netlist: str | Path | None = None, sizes: dict | None = None) -> list[HoldResult]:
    """Hold test per corner (default: tt if short, else tt/ss/ff check corners). With `netlist`, the
    latch subckt is read from that file (view label 'extracted' unless told otherwise)."""
    topo = registry.get(topology)
    if corners is None:
        cs = [TYPICAL] if short else list(CHECK_CORNERS)
    elif isinstance(corners, Corner):
        cs = [corners]
    else:
        cs = [c if isinstance(c, Corner) else None for c in corners]
        cs = cs if all(cs) else parse_corners(corners)
    if netlist is not None:
        text = Path(netlist).read_text()
        block = subckt_name(text)
        if view == "schematic":
            view = "extracted"
    else:
        c = topo.circuit(sizes)
        text = block_netlist(c, view)
        block = c.name
    return [hold_test(text, c, topo.clock_cm(c.vdd), topo.data_cm(c.vdd), block, view) for c in cs]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m dicml.benches.hold", description=__doc__.splitlines()[0])
    ap.add_argument("--topology", default="conventional")
    ap.add_argument("--netlist", default=None, help="extracted netlist file (.subckt in latch pin order)")
    ap.add_argument("--view", default="schematic", choices=("schematic", "extracted"))
    ap.add_argument("--corners", default=None)
    ap.add_argument("--full", action="store_true", help="tt, ss and ff check corners")
    a = ap.parse_args(argv)
    res = run(a.topology, a.corners, a.view, short=not a.full, netlist=a.netlist)
    for r in res:
        print(f"  {r.corner}: levels +{r.level_mv['+']:.0f}/{r.level_mv['-']:.0f} mV, static swing "
              f"{r.static_swing_mv:.0f} mV, deck {r.deck}")
        print(r.line())
    return 0 if all(r.passed for r in res) else 1


if __name__ == "__main__":
    sys.exit(main())
