"""Replica-loop phase margin (row bias_phase_margin).

The block is netlisted with loop_break=True: the replica node VR (driven by RL, 2 kΩ) and the OTA
input gate VRI (a gate: pure capacitance) become two pins, so the break loads neither side. The bench
closes them with a 1 GH inductor (DC closed, AC open) and injects a 1 V AC source into VRI through a
1 F capacitor (AC closed, DC open). The loop gain is T = -V(VR)/V(VRI); unity-gain frequency where |T| = 1, phase margin = 180° + arg(T) there.
Bench-only ideal elements; the block keeps its transistors.

Extracted view: the R-C netlist has no break point, so `break_extracted` makes one in its text: the
replica node VR is found by structure (`break_extracted`: of the two latch loads on VDD, the one
not on the IREF-gated reference cascode's drain), together with everything parasitic resistors tie
to it; the gates on that network are the OTA input MIN2 (its fingers). Those gates are moved to a
new port VRI and the VR node becomes a port, as in the schematic's loop_break netlist.
"""
from __future__ import annotations

import numpy as np

from dicml import runner
from dicml.benches.bias_psrr import frame
from dicml.benches.common import Measurement, block_netlist, deck
from dicml.circuits import bias
from dicml.corners import CHECK_CORNERS, parse_corners


def _fets_and_res(lines):
    """(adjacency of parasitic R, fets [(line index, [d, g, s, b], w, l, model)], resistor devices
    [(line index, [a, b])]) of an extracted netlist's lines."""
    adj: dict[str, set] = {}
    fets, res = [], []
    for i, ln in enumerate(lines):
        f = ln.split()
        if not f:
            continue
        if f[0][:1] in "Rr" and len(f) >= 4:
            adj.setdefault(f[1], set()).add(f[2])
            adj.setdefault(f[2], set()).add(f[1])
        elif f[0][:1] in "Xx" and len(f) >= 6 and f[5].endswith(("nfet_01v8", "pfet_01v8")):
            p = dict(kv.split("=", 1) for kv in f[6:] if "=" in kv)
            fets.append((i, f[1:5], float(p.get("w", "nan")), float(p.get("l", "nan")), f[5]))
        elif f[0][:1] in "Xx" and len(f) >= 5 and "res_high_po" in f[4]:
            res.append((i, f[1:3]))
    return adj, fets, res


def _component(adj, node):
    comp, todo = {node}, [node]
    while todo:
        for n in adj.get(todo.pop(), ()):
            if n not in comp:
                comp.add(n)
                todo.append(n)
    return comp


def break_extracted(text: str, sizes: dict, name: str = bias.NAME) -> str:
    """The extracted `.subckt <name>` text with the replica loop broken at the OTA input (see the
    module doc): subckt renamed <name>_lb, ports + [VR node, VRI]. Raises ValueError naming what it
    could not find.

    VR is found by structure: the two latch loads hang from VDD (res_high_po with one end on VDD);
    the one whose other end (with everything parasitic R ties to it) is the drain of an nfet gated
    by the IREF pin is VREF, the other VR. The gates on VR (nfet, drain/source not both VSS, i.e.
    not a MOS capacitor) must be the OTA input's (length ota_in.l): they move to VRI."""
    lines = text.splitlines()
    adj, fets, res = _fets_and_res(lines)
    ends = [b if a == "VDD" else a for _, (a, b) in res if "VDD" in (a, b) and a != b]
    comps = [_component(adj, n) for n in ends]
    iref_gate = set()
    for _, (d, g, s_, _b), _w, _l, model in fets:
        if model.endswith("nfet_01v8") and _component(adj, g) & {"IREF"}:
            iref_gate |= {d, s_}
    vr_comps = [c for c in comps if not (c & iref_gate)]
    if len(comps) != 2 or len(vr_comps) != 1:
        raise ValueError(f"bias_loop extracted: expected two VDD loads, one on VREF (the IREF-gated cascode's "
                         f"drain) and one on VR; found {len(comps)} loads, {len(vr_comps)} not on VREF")
    comp = vr_comps[0]
    vr = sorted(comp, key=lambda n: (len(n), n))[0]
    gates = [d for d in fets if d[1][1] in comp and not (d[1][0] == d[1][2] == "VSS")
             and d[4].endswith("nfet_01v8")]
    if not gates or any(abs(d[3] - float(sizes["ota_in"]["l"])) > 1e-6 for d in gates):
        raise ValueError(f"bias_loop extracted: gates on VR other than the OTA input: {[lines[d[0]] for d in gates]}")
    for i, _nets, _w, _l, _m in gates:
        f = lines[i].split()
        f[2] = "VRI"
        lines[i] = " ".join(f)
    for i, ln in enumerate(lines):
        if ln.lower().startswith(f".subckt {name.lower()} "):
            lines[i] = ln.replace(f".subckt {name} ", f".subckt {name}_lb ", 1) + f" {vr} VRI"
        elif ln.lower().startswith(".ends"):
            lines[i] = f".ends {name}_lb"
    return "\n".join(lines) + "\n"


def decks(corners, sizes, view="schematic"):
    blk = bias.bias_block(sizes, loop_break=True)
    text = None
    if view == "extracted":
        text = break_extracted(block_netlist(bias.bias_block(sizes), view), sizes)
    elif view != "schematic":
        raise ValueError(f"bias_loop: view {view!r}")
    out = []
    for c in corners:
        sub, body = frame(c, sizes, view, block=blk, extra_pins="vr vri", block_text=text)
        body += "\nLBRK vr vri 1G\nCINJ pinj vri 1\nVINJ pinj 0 dc 0 ac 1\n"
        ctl = """
op
ac dec 40 1 10G
let tre = real(-v(vr)/v(vri))
let tim = imag(-v(vr)/v(vri))
wrdata loop.txt tre tim
"""
        out.append(runner.Deck(f"bias_loop {c} {view}", deck("bias loop gain", c, sub, body, ctl)))
    return out


def analyse(path):
    d = np.loadtxt(path)
    f, t = d[:, 0], d[:, 1] + 1j * d[:, 3]
    mag = np.abs(t)
    ph = np.degrees(np.unwrap(np.angle(t)))
    below = np.nonzero(mag < 1)[0]
    if len(below) == 0 or below[0] == 0:
        return dict(ugf=float("nan"), pm=float("nan"), dc_db=20 * np.log10(mag[0]))
    i = below[0]
    # interpolate in log f between i-1 and i
    x0, x1 = np.log10(f[i - 1]), np.log10(f[i])
    y0, y1 = np.log10(mag[i - 1]), np.log10(mag[i])
    x = x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
    p = ph[i - 1] + (ph[i] - ph[i - 1]) * (x - x0) / (x1 - x0)
    pm = 180.0 + p
    pm = (pm + 180.0) % 360.0 - 180.0
    return dict(ugf=10 ** x, pm=pm, dc_db=20 * np.log10(mag[0]))


def run(corners=None, view: str = "schematic", short: bool = True, sizes: dict | None = None) -> list[Measurement]:
    corners = parse_corners(corners) if corners else list(CHECK_CORNERS)
    sizes = sizes or bias.load_sizes()
    results = runner.run(decks(corners, sizes, view))
    out = []
    for c, r in zip(corners, results):
        a = analyse(r.file("loop.txt"))
        out.append(Measurement("bias_phase_margin", bias.NAME, str(c), a["pm"], view,
                               f"L/C break at OTA input; UGF {a['ugf']/1e6:.2f} MHz, DC loop gain {a['dc_db']:.0f} dB"))
    return out
