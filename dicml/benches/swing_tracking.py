"""Swing tracking (row swing_tracking): the diff_swing measurement (dicml.benches.swing: divide-by-2
at a 250 MHz clock, settled hold levels) with the two latches biased by outputs IB0/IB1 of the bias
block instead of ideal 25 µA sources; IB2..IB7 drive latch stand-ins. The same decks with the ideal
bias are run beside it, so the report shows what the replica loop buys at the hh/ll resistor corners.

IREF models a bandgap current V_BG/R_poly (see bias_psrr.iref_lines), so the block holds the swing
while RL's sheet resistance moves; iref='const' shows the fixed-current case.
"""
from __future__ import annotations

from dicml import runner
from dicml.benches import swing
from dicml.benches.bias_psrr import iref_lines
from dicml.benches.common import Measurement, block_netlist
from dicml.benches.divider import ideal_bias, read_wrdata
from dicml.circuits import bias
from dicml.corners import parse_corners

DEFAULT_CORNERS = "tt:1.8:27,ss:1.62:125,ff:1.98:-40,hh:1.8:125,ll:1.8:-40"


def block_bias(sizes: dict, view: str = "schematic", iref: str = "vbg"):
    """A divider.BiasFn: the bias block feeds the given IBIAS nets from IB0.. ; the spare outputs
    feed latch stand-ins (D high, clock in track) from the same supply."""
    blk = bias.bias_block(sizes)
    std = bias.standin_latch(sizes)

    def fn(nets: list[str], corner) -> str:
        outs = list(nets) + [f"bsx_ib{k}" for k in range(len(nets), bias.N_OUT)]
        lines = [block_netlist(blk, view).strip(), std.spice().strip(), iref_lines(sizes, iref),
                 f"XBIAS iref {' '.join(outs)} vdd 0 {blk.name}",
                 "VBSXH vdd bsx_dh 0", "VBSXL vdd bsx_dl 0.2"]
        for k in range(len(nets), bias.N_OUT):
            lines.append(f"XBSX{k} bsx_dh bsx_dl bsx_dh bsx_dl bsx_q{k} bsx_qb{k} bsx_ib{k} vdd 0 {std.name}")
        return "\n".join(lines)
    return fn


def run(topology: str = "conventional", corners=None, view: str = "schematic", short: bool = True,
        sizes: dict | None = None, iref: str = "vbg", with_ideal: bool = True) -> list[Measurement]:
    corners = parse_corners(corners or DEFAULT_CORNERS)
    sizes = sizes or bias.load_sizes()
    fn = block_bias(sizes, view, iref)
    decks = [runner.Deck(f"swing_tracking {topology} {c} block", swing.make_deck(topology, c, "schematic", short, fn))
             for c in corners]
    if with_ideal:
        decks += [runner.Deck(f"swing_tracking {topology} {c} ideal", swing.make_deck(topology, c, "schematic", short, ideal_bias))
                  for c in corners]
    res = runner.run(decks)
    out = []
    for i, c in enumerate(corners):
        t, (v, _) = read_wrdata(res[i].file("swing.txt"), 2)
        hi, lo = swing.swing_levels(t, v)
        note = f"latch {topology} on bias block IB0/IB1 (IREF {iref})"
        if with_ideal:
            t2, (v2, _) = read_wrdata(res[len(corners) + i].file("swing.txt"), 2)
            h2, l2 = swing.swing_levels(t2, v2)
            note += f"; ideal 25 uA: {1e3*(h2-l2):.0f} mV"
        out.append(Measurement("swing_tracking", topology, str(c), 1e3 * (hi - lo), view, note))
    return out
