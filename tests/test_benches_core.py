"""Core benches: measure functions on synthetic waveforms, and a planted fault caught by a row."""
import numpy as np
import pytest

from dicml.benches import clk_to_q, swing, toggle
from dicml.circuits import registry
from dicml.spec import load_spec


def _square(t, period, delay=0.0, amp=1.0, edge=10e-12):
    ph = ((t - delay) % period) / period
    return np.where(ph < 0.5, amp, -amp)


def test_clk_to_q_on_synthetic_waveform():
    t = np.arange(0, 8e-9, 0.5e-12)
    per = 1e-9
    vck = np.interp(t % per, [0, 10e-12, 0.5e-9, 0.51e-9, per], [-0.4, 0.4, 0.4, -0.4, -0.4])
    # Q changes 40 ps (rising) / 55 ps (falling) after the opening edges at 3 ns and 5 ns
    vq = np.full_like(t, -0.2)
    vq[t >= 3e-9 + 5e-12 + 40e-12] = 0.2
    vq[t >= 5e-9 + 5e-12 + 55e-12] = -0.2
    rise, fall = clk_to_q.clk_to_q_delays(t, vck, vq)
    assert rise.size == 1 and fall.size == 1
    assert abs(rise[0] - 40e-12) < 1e-12 and abs(fall[0] - 55e-12) < 1e-12


def test_toggle_errors_synthetic():
    f = 2e9
    t = np.arange(0, 40e-9, 1e-12)
    good = 0.2 * np.sin(2 * np.pi * (f / 2) * t)
    assert toggle.toggle_errors(t, good, f, 4e-9, 16) == 0
    assert toggle.toggle_errors(t, 0.2 * np.sin(2 * np.pi * f * t), f, 4e-9, 16) == 16   # divides by 1
    assert toggle.toggle_errors(t, 0.05 * np.sin(2 * np.pi * (f / 2) * t), f, 4e-9, 16) == 16  # too small
    assert toggle.toggle_errors(t, np.full_like(t, 0.2), f, 4e-9, 16) == 16                  # stuck


def _from_edges(t, rises, falls, amp=0.2):
    """±amp square wave, low before the first edge, flipping at the given rising/falling times."""
    edges = np.sort(np.concatenate([rises, falls]))
    n = np.searchsorted(edges, t, side="right")
    return np.where(n % 2 == 1, amp, -amp)


def test_toggle_errors_is_the_union_of_window_and_period_tests():
    """The one toggle test holds both the fixed 2T windows and each period's length: a single
    period 0.4 T short (the next one 0.4 T long, so the edges stay on the 2T grid) passes the windows
    but not the period test; a divide-by-2.15 passes every period (within 0.2 T) but drifts off the
    windows. Either way the periods are errors."""
    f, per = 2e9, 0.5e-9
    t = np.arange(0, 30e-9, 1e-12)
    k = np.arange(24)
    r0 = 4.3e-9
    rises = r0 + 2 * per * k
    falls = rises + per
    assert toggle.toggle_errors(t, _from_edges(t, rises, falls), f, 4e-9, 16) == 0
    short = rises.copy()
    short[5] -= 0.4 * per                               # periods 4 and 5: 1.6 T and 2.4 T
    assert toggle.toggle_errors(t, _from_edges(t, short, falls), f, 4e-9, 16) == 2
    slow = r0 + 2.15 * per * k                          # every period 2.15 T: within 0.2 T of 2 T
    errs = toggle.toggle_errors(t, _from_edges(t, slow, slow + 1.075 * per), f, 4e-9, 16)
    assert 0 < errs < 16                                # the first periods sit in their windows, later ones not


@pytest.mark.parametrize("clock", ["sine", "pulse"])
def test_swing_levels_synthetic(clock):
    t = np.arange(0, 24e-9, 5e-12)
    ck = np.sin(2 * np.pi * 250e6 * t)                         # CK-CKB falls through zero at 2, 6, 10 ... ns
    vck = ck if clock == "sine" else 0.4 * np.sign(ck)
    # settles after each slave opening (CK falling) and is still moving for the first 0.5 ns
    since = (t - 2e-9) % 4e-9
    settled = np.where(((t - 2e-9) % 8e-9) < 4e-9, 0.2, -0.19)
    v = np.where(since < 0.5e-9, 0.0, settled)
    hi, lo = swing.swing_levels(t, v, vck)
    assert abs(hi - 0.2) < 1e-9 and abs(lo + 0.19) < 1e-9
    # sampled at the clock's rising crossings instead, the levels would be read mid-transition
    hi2, lo2 = swing.swing_levels(t, v, -vck)
    assert abs(hi2 - 0.2) < 1e-9 and abs(lo2 + 0.19) < 1e-9   # a quarter period before: settled either way
    bad_hi, bad_lo = swing.swing_levels(t, np.where(since > 2.5e-9, 0.0, settled), vck)  # gone by the sample
    assert bad_hi - bad_lo == 0


def test_planted_fault_tail_half_width_fails_swing():
    topo = registry.get("conventional")
    sizes = topo.load_sizes()
    row = load_spec().rows["diff_swing"]
    good = [m for m in swing.run("conventional", ["tt"], sizes=sizes) if m.row == "diff_swing"][0]
    assert row.check(good.value)[0], good
    bad_sizes = dict(sizes, tail_ratio=sizes.get("tail_ratio", 4) // 2)   # tail device at half width
    bad = [m for m in swing.run("conventional", ["tt"], sizes=bad_sizes) if m.row == "diff_swing"][0]
    assert not row.check(bad.value)[0], bad


def test_swing_on_the_bias_block_measures_its_tail_current():
    """The latch on one dicml_bias block (tail gates on VBN0/VBN1): swing within the row, the tail
    current is the latch's whole VSS current as the block sets it, and the note names the bias."""
    from dicml.benches.divider import BlockBias
    ms = {m.row: m for m in swing.run("conventional", ["tt"], bias=BlockBias())}
    sw, tail = ms["diff_swing"], ms["tail_current"]
    assert load_spec().rows["diff_swing"].check(sw.value)[0], sw
    assert "dicml_bias" in sw.note and "dicml_bias" in tail.note
    assert 70 < tail.value < 100


def test_swing_deck_is_the_same_in_both_forms():
    """CI's short check and the study's full one hold the same unmet list: at a corner both forms run
    the same swing deck (8 measured periods), so a figure at its limit cannot land on two sides."""
    from dicml.benches import swing
    from dicml.corners import parse_corner
    c = parse_corner("ff:1.62:125")
    assert swing.make_deck("conventional", c, short=True) == swing.make_deck("conventional", c, short=False)
    assert f"tran 5e-12 {(swing.SETTLE_PERIODS + 8) / swing.F_CLK:g} 0" in swing.make_deck("conventional", c)
