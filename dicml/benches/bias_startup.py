"""Start-up (row bias_startup): VDD ramped from 0 V to the corner supply in 1 µs; at 5 µs each of
the eight latch tail currents is compared with its DC operating-point value; figure = worst
|I_tail(5 µs)/I_tail(op) - 1| in %. The supply source carries both a DC value (for the op) and the
ramp (for the transient), so one deck does both. Latch loads: the stand-in frame of bias_psrr (each
tail gated by its VBNk; its current is the latch's whole VSS current).
"""
from __future__ import annotations

from dicml import runner
from dicml.benches.bias_psrr import frame
from dicml.benches.common import Measurement, deck
from dicml.circuits import bias
from dicml.corners import CHECK_CORNERS, parse_corners

T_RAMP = 1e-6
T_MEAS = 5e-6


def decks(corners, sizes, view="schematic", topology="standin"):
    out = []
    for c in corners:
        sub, body = frame(c, sizes, view, topology=topology,
                          vdd_src=f"VDD vdd 0 dc {c.vdd:g} PWL(0 0 {T_RAMP:g} {c.vdd:g})")
        lines = ["op"]
        lines += [f"let op{k} = i(vss{k})" for k in range(bias.N_OUT)]
        lines += [f"print op{k}" for k in range(bias.N_OUT)]
        lines += [f"tran 2n {T_MEAS:g} 0 10n"]
        for k in range(bias.N_OUT):
            lines += [f"meas tran s{k} find i(vss{k}) at={T_MEAS:g}"]
        out.append(runner.Deck(f"bias_startup {c}", deck("bias startup", c, sub, body, "\n".join(lines))))
    return out


def run(corners=None, view: str = "schematic", short: bool = True, sizes: dict | None = None,
        topology: str = "standin") -> list[Measurement]:
    corners = parse_corners(corners) if corners else list(CHECK_CORNERS)
    sizes = sizes or bias.load_sizes()
    out = []
    for c, r in zip(corners, runner.run(decks(corners, sizes, view, topology))):
        errs = []
        for k in range(bias.N_OUT):
            i_op = r.value(f"op{k}")
            i_t = r.value(f"s{k}")
            errs.append(abs(i_t / i_op - 1) * 100)
        worst = max(errs)
        out.append(Measurement("bias_startup", bias.NAME, str(c), worst, view,
                               f"VDD 0->{c.vdd:g} V in 1 us; tail at 5 us vs op ({r.value('op0')*1e6:.1f} uA), worst of 8"))
    return out
