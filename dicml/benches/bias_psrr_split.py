"""Diagnostic (no spec row): where the bias block's 10 MHz tail-current PSRR error comes from.

The bias_psrr deck (same frame, latches on their own quiet supply) is run once per group of the
block's VDD connections: the bench supply carries no AC, and one 1 V AC source lifts only that
group's VDD terminals (source, body, resistor end). By superposition the groups' contributions to
the latch-0 tail current add up to the bias_psrr figure; each is printed as a complex number in
% of the tail current per volt, so the report shows which paths are large and which cancel.

Groups (schematic device names, trailing index dropped): RRL (replica load) + RREF (reference load)
= "sense" (VR against VREF: the OTA's common-mode input), MOS / MOC (OTA pfet sources and fold
cascodes, bodies included), MPBD (the PB diode), and any other device with a VDD terminal under its
own name. With the voltage-mode block (tt, 10 MHz, schematic): RRL and RREF each about 24 %/V and
opposite (the same VDD on both OTA inputs: the pair's common-mode rejection, matched by structure,
not by a trimmed capacitor), MOS against MPBD about 1.2 %/V each; what is left (about 0.09 %/V,
56 dB) is divided once more by the shared RC of the VBN distribution (designs/bias.yaml filter_rs,
filter_cs) on its way to the tails.

Schematic view only: the extracted netlist has no device names to group by.

    python -m dicml.benches.bias_psrr_split --corners tt,ss:1.62:125,ff:1.98:-40 [--freq 10e6]
"""
from __future__ import annotations

import argparse
import math
import re

from dicml import runner
from dicml.benches.bias_psrr import frame
from dicml.benches.common import deck
from dicml.circuits import bias
from dicml.corners import CHECK_CORNERS, parse_corners


def group_of(name: str) -> str:
    g = re.sub(r"\d+$", "", name[1:] if name[:1] in "Xx" else name)
    return g


def groups(text: str) -> dict[str, list[str]]:
    """group -> element names of the block's subckt lines with a VDD terminal."""
    out: dict[str, list[str]] = {}
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0][:1] in "Xx" and "VDD" in f[1:]:
            out.setdefault(group_of(f[0]), []).append(f[0])
    return out


def decks(corner, sizes: dict, freq: float = 10e6):
    blk = bias.bias_block(sizes)
    text = blk.spice()
    gs = groups(text)
    out = []
    for g, names in gs.items():
        lines = []
        for ln in text.splitlines():
            f = ln.split()
            if f and f[0] in names:
                ln = " ".join("VDDG" if x == "VDD" else x for x in f)
            lines.append(ln)
        t = "\n".join(lines) + "\n"
        i = t.rfind(".ends")
        t = t[:i] + "VGSPLIT VDDG VDD dc 0 ac 1\n" + t[i:]
        sub, body = frame(corner, sizes, "schematic", topology="standin", vdd_src=f"VDD vdd 0 dc {corner.vdd:g}",
                          latch_vdd="vddl", block=blk, block_text=t)
        ctl = f"""
op
let it = i(vss0)
ac lin 1 {freq:g} {freq:g}
let re_pct = 100*real(i(vss0)/op1.it)
let im_pct = 100*imag(i(vss0)/op1.it)
print re_pct im_pct
"""
        out.append((g, runner.Deck(f"bias_psrr_split {corner} {g}", deck("bias psrr split", corner, sub, body, ctl))))
    return out


def split(corners=None, sizes: dict | None = None, freq: float = 10e6) -> dict[str, dict[str, complex]]:
    """{corner: {group: contribution (% of I_tail per V of VDD), ..., 'total': sum}}."""
    corners = parse_corners(corners) if corners else list(CHECK_CORNERS)
    sizes = sizes or bias.load_sizes()
    res = {}
    for c in corners:
        ds = decks(c, sizes, freq)
        rs = runner.run([d for _, d in ds])
        parts = {g: complex(r.value("re_pct"), r.value("im_pct")) for (g, _), r in zip(ds, rs)}
        parts["total"] = sum(parts.values())
        res[str(c)] = parts
    return res


def psrr_db(total_pct_per_v: complex, vdd: float) -> float:
    return -20 * math.log10(abs(total_pct_per_v) / 100 * vdd)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default=None)
    ap.add_argument("--freq", type=float, default=10e6)
    a = ap.parse_args(argv)
    for c, parts in split(a.corners, freq=a.freq).items():
        vdd = parse_corners(c)[0].vdd
        fmt = lambda z: f"{z.real:+6.2f}{z.imag:+6.2f}j"  # noqa: E731
        sense = parts.get("RRL", 0) + parts.get("RREF", 0)
        print(f"{c}: total {fmt(parts['total'])} %/V -> PSRR {psrr_db(parts['total'], vdd):.1f} dB; "
              f"sense (RRL+RREF) {fmt(sense)}")
        for g, z in sorted(parts.items(), key=lambda kv: -abs(kv[1])):
            if g != "total":
                print(f"    {g:8s} {fmt(z)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
