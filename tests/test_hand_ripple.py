"""Issue 15: the hand analysis of the supply-current ripple and the line sensitivity under the real
clock drive (dicml.hand: tail_dip, tail_displacement_pp, line_static_pct, commutation_points),
checked against a transient of the divide-by-2 as the ripple bench runs it."""
from __future__ import annotations

import math
import re

import numpy as np
import pytest

from dicml import hand, runner
from dicml.benches import divider, supply_current
from dicml.circuits import registry
from dicml.corners import parse_corner
from dicml.spec import load_spec

CORNERS = ["tt:1.8:27", "ss:1.62:125", "ff:1.98:-40"]


def test_tail_dip_and_displacement_known_answers():
    # a 0.25 V clock amplitude, V_GS 0.80 V at I and 0.75 V at I/2: the tail dips 0.20 V
    assert hand.tail_dip(0.25, 0.80, 0.75) == pytest.approx(0.20)
    assert hand.tail_dip(0.05, 0.80, 0.70) == 0.0            # never a rise
    # |sin| dip of 0.1 V on 15 fF at 2 GHz: slope ±ΔV·ω, so 2·C·ΔV·ω peak to peak per latch
    pp = hand.tail_displacement_pp(15e-15, 0.1, 2e9)
    assert pp == pytest.approx(2 * 15e-15 * 0.1 * 2 * math.pi * 2e9)
    assert hand.tail_displacement_pp(15e-15, 0.1, 2e9, n_latches=2) == pytest.approx(2 * pp)
    assert hand.line_static_pct(99e-6, 101e-6) == pytest.approx(2.0)
    assert hand.line_static_pct(101e-6, 99e-6) == pytest.approx(2.0)


def _divider_with_tail_sense(corner):
    """The ripple bench's deck of the committed conventional divider (block bias and clock buffer on
    their own supplies), with a 0 V source in series with the master's tail device: its current,
    the master's tail node and the clock are written beside the supply current."""
    entry = registry.get("conventional")
    bias = divider.BlockBias().separate()
    clock = divider.make_clock("real", entry, "schematic").separate()
    d = supply_current.cml_deck(entry, corner, "schematic", supply_current.F_CLK, bias, clock)
    text, n = re.subn(r"\nXM1 TAIL VBN VSS VSS", "\nVSM1 TAIL TAILS 0\nXM1 TAILS VBN VSS VSS", d.text)
    assert n == 1, "the latch's tail device M1 is not where the test expects it"
    text = text.replace("wrdata supply.txt isup vout\n",
                        "wrdata supply.txt isup vout\nwrdata tail.txt i(v.xm.vsm1) v(xm.tail)\n")
    return runner.Deck(f"hand ripple check {corner}", text)


@pytest.fixture(scope="module")
def measured():
    corners = [parse_corner(c) for c in CORNERS]
    points = hand.commutation_points("conventional", corners)
    results = runner.run([_divider_with_tail_sense(c) for c in corners], progress=False)
    out = []
    for c, p, r in zip(corners, points, results):
        a = np.loadtxt(r.file("tail.txt"))
        t = a[:, 0]
        m = (t >= supply_current.SETTLE_S) & (t <= supply_current.SETTLE_S + supply_current.N_WINDOW / supply_current.F_CLK)
        out.append((c, p, float(np.ptp(a[m, 1])), float(np.ptp(a[m, 2]))))
    return out


def test_tail_node_dips_as_the_op_points_say(measured):
    """The tail node's swing in the toggling divider against the difference of its DC level with the
    clock steered and at its crossing (buffer input held, op): the quasi-static dip. The node lags
    the clock where the clock pair is slow (0.73 of it at ss:1.62:125) and overshoots where it is
    fast (1.03 at tt, 1.19 at ff:1.98:-40): within 0.65 to 1.3 of it, which still catches a factor
    of 2."""
    for c, p, _, dip_sim in measured:
        assert p.dv_tail > 0.05, f"{c}: the op points show no dip ({p.dv_tail*1e3:.0f} mV)"
        assert 0.65 * p.dv_tail <= dip_sim <= 1.3 * p.dv_tail, \
            f"{c}: hand (quasi-static) dip {p.dv_tail*1e3:.0f} mV, simulated {dip_sim*1e3:.0f} mV"


def test_tail_displacement_is_the_hand_charge_times_omega(measured):
    """The tail device's current swings by 2·C_T·ΔV_T·ω (C_T = capbd + cgdo from the op) as the
    node dips at each crossing: within 35 % of the simulated peak to peak, which catches a factor
    of 2 or a missing ω."""
    for c, p, ipp_sim, _ in measured:
        ipp_hand = hand.tail_displacement_pp(p.c_tail, p.dv_tail, supply_current.F_CLK)
        assert ipp_hand == pytest.approx(ipp_sim, rel=0.35), \
            f"{c}: hand {ipp_hand*1e6:.1f} uA p-p, simulated {ipp_sim*1e6:.1f} uA"
        # and it is a large part of the limit: the divider's two tails alone exceed the row's limit
        # (the brief's 15 %) of their 2·I
        limit = load_spec().rows["supply_current_ripple"].brief_max / 100
        assert 2 * ipp_hand > limit * 2 * p.i_tail


def test_static_line_sensitivity_is_small(measured):
    """With the clock's common mode following VDD the tail node follows it; the tail current then
    moves by g_ds·100 mV, well under the measured line rejection (the rest is the 2 GHz settling):
    the op points at VDD ∓ 50 mV agree with g_ds·0.1 V within a factor of 2."""
    for c, p, _, _ in measured:
        static = hand.line_static_pct(p.i_tail_lo, p.i_tail_hi)
        by_gds = 100 * p.gds_tail * 0.1 / p.i_tail
        assert static < 3.0, f"{c}: static line sensitivity {static:.2f} %"
        assert 0.5 * by_gds <= static <= 2.0 * by_gds, f"{c}: {static:.2f} % against g_ds·0.1 V/I {by_gds:.2f} %"
