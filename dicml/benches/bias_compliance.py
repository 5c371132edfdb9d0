"""Reference-pin compliance (row iref_compliance).

The IREF pin expects a current *sourced into* it from VDD (a pfet mirror output or a cascoded pfet
source of an on-chip reference; docs/architecture.md, bias contract). Such a source needs its output
to stay some 250 mV (one or two pfet saturation voltages) below VDD. Figure: VDD - V(IREF) at the DC
operating point, the block driving its eight latch loads (the bias_psrr frame) with IREF at its
nominal bandgap-model value; the larger the better. One op per corner (cheap), so the check holds it
at every corner of the row, including the hh/ll and low-supply corners where other benches run the
block.
"""
from __future__ import annotations

from dicml import runner
from dicml.benches.bias_psrr import frame
from dicml.benches.common import Measurement, deck
from dicml.circuits import bias
from dicml.corners import CHECK_CORNERS, parse_corners

ROW = "iref_compliance"


def decks(corners, sizes, view="schematic", topology="standin"):
    out = []
    for c in corners:
        sub, body = frame(c, sizes, view, topology=topology)
        ctl = "op\nlet vpin = v(iref)\nlet ipin = i(vambg)\nprint vpin ipin\n"
        out.append(runner.Deck(f"iref_compliance {c} {view}", deck("iref compliance", c, sub, body, ctl)))
    return out


def run(corners=None, view: str = "schematic", short: bool = True, sizes: dict | None = None,
        topology: str = "standin") -> list[Measurement]:
    corners = parse_corners(corners) if corners else list(CHECK_CORNERS)
    sizes = sizes or bias.load_sizes()
    out = []
    for c, r in zip(corners, runner.run(decks(corners, sizes, view, topology))):
        vpin = r.value("vpin")
        out.append(Measurement(ROW, bias.NAME, str(c), c.vdd - vpin, view,
                               f"V(IREF) {vpin:.3f} V at IREF {1e6 * abs(r.value('ipin')):.1f} uA sourced into the pin"))
    return out
