"""Replica-loop phase margin (row bias_phase_margin).

The block is netlisted with loop_break=True: the replica node VR (driven by RL, 2 kΩ) and the OTA
input gate VRI (a gate: pure capacitance) become two pins, so the break loads neither side. The bench
closes them with a 1 GH inductor (DC closed, AC open) and injects a 1 V AC source into VRI through a
1 F capacitor (AC closed, DC open). The loop gain is T = -V(VR)/V(VRI); unity-gain frequency where |T| = 1, phase margin = 180° + arg(T) there.
Bench-only ideal elements; the block keeps its transistors.

The extracted view has no break point: this bench runs on the schematic only (view='extracted'
raises).
"""
from __future__ import annotations

import numpy as np

from dicml import runner
from dicml.benches.bias_psrr import frame
from dicml.benches.common import Measurement, deck
from dicml.circuits import bias
from dicml.corners import CHECK_CORNERS, parse_corners


def decks(corners, sizes, view="schematic"):
    if view != "schematic":
        raise ValueError("bias_loop: the loop can only be broken in the schematic view")
    blk = bias.bias_block(sizes, loop_break=True)
    out = []
    for c in corners:
        sub, body = frame(c, sizes, view, block=blk, extra_pins="vr vri")
        body += "\nLBRK vr vri 1G\nCINJ pinj vri 1\nVINJ pinj 0 dc 0 ac 1\n"
        ctl = """
op
ac dec 40 1 10G
let tre = real(-v(vr)/v(vri))
let tim = imag(-v(vr)/v(vri))
wrdata loop.txt tre tim
"""
        out.append(runner.Deck(f"bias_loop {c}", deck("bias loop gain", c, sub, body, ctl)))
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
