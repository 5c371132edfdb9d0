"""Swing tracking (row swing_tracking): the diff_swing measurement (dicml.benches.swing: divide-by-2
at a 250 MHz clock, settled hold levels) with the two latches' tails gated by outputs VBN0/VBN1 of the
bias block instead of the ideal bias (25 µA into a bench diode of 1.04 tail units per VBN net);
VBN2..VBN7 drive latch stand-ins. The same decks with the ideal
bias are run beside it, so the report shows what the replica loop buys at the hh/ll resistor corners.

IREF models a bandgap current V_BG/R_poly (see bias_psrr.iref_lines), so the block holds the swing
while RL's sheet resistance moves; iref='const' shows the fixed-current case.
"""
from __future__ import annotations

from dicml import runner
from dicml.benches import swing
from dicml.benches.bias_psrr import iref_lines
from dicml.benches.common import Measurement, block_netlist
from dicml.benches.divider import clock_note, ideal_bias, make_clock
from dicml.circuits import bias
from dicml.corners import parse_corners

DEFAULT_CORNERS = "tt:1.8:27,ss:1.62:125,ff:1.98:-40,hh:1.8:125,ll:1.8:-40"


def block_bias(sizes: dict, view: str = "schematic", iref: str = "vbg"):
    """A divider.BiasFn: the bias block drives the given VBN nets from VBN0.. ; the spare outputs
    feed latch stand-ins (D high, clock in track) from the same supply."""
    blk = bias.bias_block(sizes)
    std = bias.standin_latch(sizes)

    def fn(nets: list[str], corner) -> str:
        outs = list(nets) + [f"bsx_vbn{k}" for k in range(len(nets), bias.N_OUT)]
        lines = [block_netlist(blk, view).strip(), std.spice().strip(), iref_lines(sizes, iref),
                 f"XBIAS iref {' '.join(outs)} vdd 0 {blk.name}",
                 "VBSXH vdd bsx_dh 0", "VBSXL vdd bsx_dl 0.2"]
        for k in range(len(nets), bias.N_OUT):
            lines.append(f"XBSX{k} bsx_dh bsx_dl bsx_dh bsx_dl bsx_q{k} bsx_qb{k} bsx_vbn{k} vdd 0 {std.name}")
        return "\n".join(lines)
    return fn


def run(topology: str = "conventional", corners=None, view: str = "schematic", short: bool = True,
        sizes: dict | None = None, iref: str = "vbg", with_ideal: bool = True, with_const: bool = True,
        clock="real") -> list[Measurement]:
    """swing_tracking per corner; with `with_const` (and IREF the bandgap model), the same decks with a
    constant IREF of the same nominal value beside it, as informational rows
    'swing_tracking.const_iref' (mV) and 'swing_tracking.const_iref_tail' (one latch's mean tail
    current, µA): what the block would do fed from a reference that does not track the poly sheet."""
    corners = parse_corners(corners or DEFAULT_CORNERS)
    sizes = sizes or bias.load_sizes()
    fn = block_bias(sizes, view, iref)
    decks = [runner.Deck(f"swing_tracking {topology} {c} block",
                         swing.make_deck(topology, c, view, short, fn, clock=clock)) for c in corners]
    if with_ideal:
        decks += [runner.Deck(f"swing_tracking {topology} {c} ideal",
                              swing.make_deck(topology, c, view, short, ideal_bias, clock=clock)) for c in corners]
    const = with_const and iref != "const"
    if const:
        fc = block_bias(sizes, view, "const")
        decks += [runner.Deck(f"swing_tracking {topology} {c} const IREF",
                              swing.make_deck(topology, c, view, short, fc, clock=clock)) for c in corners]
    res = runner.run(decks)
    out = []
    k_const = len(corners) * (2 if with_ideal else 1)

    def tail_ua(result) -> float:
        t, _, itail, _ = swing.read(result)
        return 1e6 * swing.tail_current(t, itail)

    for i, c in enumerate(corners):
        out.append(Measurement("swing_tracking.tail", topology, str(c), tail_ua(res[i]), view,
                               f"one latch's mean tail current (uA) on the block, IREF {iref}"))
        if const:
            h3, l3 = swing.levels(res[k_const + i])
            out.append(Measurement("swing_tracking.const_iref", topology, str(c), 1e3 * (h3 - l3), view,
                                   "the same latch and block with a constant IREF (not tracking the poly sheet)"))
            out.append(Measurement("swing_tracking.const_iref_tail", topology, str(c), tail_ua(res[k_const + i]), view,
                                   "one latch's mean tail current (uA) with the constant IREF"))
        hi, lo = swing.levels(res[i])
        note = (f"latch {topology} on bias block VBN0/VBN1 (IREF {iref}); "
                f"{clock_note(make_clock(clock, topology, view))}")
        if with_ideal:
            h2, l2 = swing.levels(res[len(corners) + i])
            note += f"; ideal bias: {1e3*(h2-l2):.0f} mV"
        out.append(Measurement("swing_tracking", topology, str(c), 1e3 * (hi - lo), view, note))
    return out


# ---------------------------------------------------------------------------------------------
# Fast static check (tests, planted faults): one op of the block driving eight stand-ins.

def op_deck(corner, sizes, block=None, view="schematic"):
    """Deck printing the replica's set swing (2*(VDD-VR), the loop's target 2*Iss*RL), the
    reference swing 2*(VDD-VREF), every VBNk voltage and every stand-in's tail current."""
    from dicml.benches.bias_psrr import frame
    from dicml.benches.common import deck
    sub, body = frame(corner, sizes, view, block=block)
    lines = ["op", f"let swing_rep = 2*({corner.vdd:g} - v(xb.vr))", f"let swing_ref = 2*({corner.vdd:g} - v(xb.vref))",
             "print swing_rep", "print swing_ref"]
    for k in range(bias.N_OUT):
        lines += [f"let vbn{k}_v = v(vbn{k})", f"print vbn{k}_v", f"let tail{k}_a = i(vss{k})", f"print tail{k}_a"]
    return runner.Deck(f"bias op {corner} {block.name if block else bias.NAME}", deck("bias op", corner, sub, body, "\n".join(lines)))


def op_summary(result) -> dict:
    vbn = [result.value(f"vbn{k}_v") for k in range(bias.N_OUT)]
    tails = [result.value(f"tail{k}_a") for k in range(bias.N_OUT)]
    return {"swing_rep_mv": 1e3 * result.value("swing_rep"), "swing_ref_mv": 1e3 * result.value("swing_ref"),
            "vbn_mv": [1e3 * x for x in vbn], "tail_ua": [1e6 * x for x in tails]}


def static_tracking_ok(summary: dict, lo_mv: float | None = None, hi_mv: float | None = None) -> bool:
    """The replica holds 2*Iss*RL inside the swing limits (default: the swing_tracking row's) and
    equal to the reference."""
    if lo_mv is None or hi_mv is None:
        from dicml.spec import load_spec
        row = load_spec().rows["swing_tracking"]
        lo_mv = row.min if lo_mv is None else lo_mv
        hi_mv = row.max if hi_mv is None else hi_mv
    s = summary["swing_rep_mv"]
    return lo_mv <= s <= hi_mv and abs(s - summary["swing_ref_mv"]) < 5.0
