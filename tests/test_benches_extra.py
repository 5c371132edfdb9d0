"""Offset MC, supply current, line rejection and Vmin benches: measure functions on synthetic
waveforms, plus short real simulations on a small stand-in latch (built here from Device/Circuit, so
these tests do not depend on any topology's committed sizes)."""
from __future__ import annotations

import numpy as np
import pytest
from conftest import needs

from dicml.benches import line_rejection, offset, supply_current, toggle, vmin
from dicml.circuits.netlist import Circuit, Device
from dicml.corners import Corner

needs_ngspice = needs("ngspice")
TT = Corner("tt", 1.8, 27)


class StandIn:
    """A small conventional stacked CML latch (pins D DB CK CKB Q QB VBN VDD VSS): a tail of four
    tail units (the bias block's unit) gated by VBN, clock pair, track and hold pairs, res_high_po loads.
    Toggles a 2 GHz divide-by-2 at tt with about 370 mV differential peak-to-peak."""
    name = "standin"
    clock_buffer = "dicml_clkbuf"     # a stacked latch: its clock rides VDD

    def circuit(self, sizes=None):
        from dicml.circuits.bias import tail_unit
        u = tail_unit()
        c = Circuit("dicml_test_standin", ["D", "DB", "CK", "CKB", "Q", "QB", "VBN", "VDD", "VSS"])
        c.add(Device("RL1", "res", ("VDD", "Q", "VSS"), 1.41, 8, role="load"),
              Device("RL2", "res", ("VDD", "QB", "VSS"), 1.41, 8, role="load"),
              Device("M4", "nfet", ("QB", "D", "T1", "VSS"), 3, 0.15, 2, "data"),
              Device("M5", "nfet", ("Q", "DB", "T1", "VSS"), 3, 0.15, 2, "data"),
              Device("M6", "nfet", ("QB", "Q", "T2", "VSS"), 5, 0.15, 2, "hold"),
              Device("M7", "nfet", ("Q", "QB", "T2", "VSS"), 5, 0.15, 2, "hold"),
              Device("M2", "nfet", ("T1", "CK", "TAIL", "VSS"), 16, 0.15, 4, "clock"),
              Device("M3", "nfet", ("T2", "CKB", "TAIL", "VSS"), 16, 0.15, 4, "clock"),
              Device("M1", "nfet", ("TAIL", "VBN", "VSS", "VSS"), 4 * float(u["w"]), float(u["l"]), 4, "tail"))
        return c

    def clock_cm(self, vdd):
        return vdd - 0.6

    def data_cm(self, vdd):
        return vdd - 0.1


# ------------------------------------------------------------------ synthetic: supply current

def test_ripple_of_a_sine():
    t = np.linspace(0, 10e-9, 20001)
    i = 200e-6 + 10e-6 * np.sin(2 * np.pi * 2e9 * t)
    assert supply_current.ripple_pct(t, i, 4e-9, 8e-9) == pytest.approx(10.0, rel=1e-3)
    assert supply_current.mean_current(t, i, 4e-9, 8e-9) == pytest.approx(200e-6, rel=1e-4)


def test_ripple_uses_only_the_window():
    t = np.linspace(0, 10e-9, 10001)
    i = np.where(t < 4e-9, 1e-3, 100e-6)       # a start-up spike before the window is ignored
    assert supply_current.ripple_pct(t, i, 4.1e-9, 8e-9) == pytest.approx(0.0, abs=1e-9)


def test_peak_didt_of_a_ramp_and_a_sine():
    t = np.linspace(0, 1e-9, 1001)
    assert supply_current.peak_didt(t, 1e-3 * t / 1e-9, 0.1e-9, 0.9e-9) == pytest.approx(1e6, rel=1e-6)
    # non-uniform raw points (as a simulator writes them) are interpolated onto the 1 ps grid
    tn = np.sort(np.concatenate([np.linspace(0, 4e-9, 300), np.linspace(1e-9, 1.2e-9, 500)]))
    a, f = 10e-6, 2e9
    got = supply_current.peak_didt(tn, a * np.sin(2 * np.pi * f * tn), 0.5e-9, 3.5e-9)
    assert got == pytest.approx(a * 2 * np.pi * f, rel=0.03)


# ------------------------------------------------------------------ synthetic: offset

def test_zero_crossing_linear_and_nearest():
    x = np.linspace(-0.1, 0.1, 401)
    assert offset.zero_crossing(x, 3.0 * (x - 0.0071)) == pytest.approx(0.0071, abs=1e-9)
    assert offset.zero_crossing(x, np.tanh(20 * (x + 0.004))) == pytest.approx(-0.004, abs=2e-5)
    # three crossings (a wiggly sweep): the one nearest zero input
    y = (x - 0.05) * (x - 0.002) * (x + 0.08)
    assert offset.zero_crossing(x, y) == pytest.approx(0.002, abs=1e-5)
    with pytest.raises(ValueError, match="no zero crossing"):
        offset.zero_crossing(x, x + 1.0)


def test_summarize_three_sigma_plus_mean():
    s = offset.summarize([0.001, 0.003, -0.001, 0.001], n_full=4)
    assert s["mean_mV"] == pytest.approx(1.0)
    assert s["sigma_mV"] == pytest.approx(np.std([1, 3, -1, 1], ddof=1))
    assert s["figure_mV"] == s["point_mV"] == pytest.approx(3 * s["sigma_mV"] + 1.0)


def test_sigma_upper_bound_known_answers():
    """One-sided 90 % chi-square bound on σ: s·sqrt((n-1)/χ²_0.10,n-1). Tabulated χ²_0.10: 19.768 for
    29 degrees of freedom, 173.90 for 199; a 30-run sample's σ is raised by 21 %, a 200-run one's
    by 7 %."""
    assert offset.sigma_upper(10.0, 30) == pytest.approx(10.0 * (29 / 19.768) ** 0.5, rel=1e-3)
    assert offset.sigma_upper(10.0, 200) == pytest.approx(10.0 * (199 / 173.90) ** 0.5, rel=1e-3)
    assert offset.sigma_upper(10.0, 30, confidence=0.5) == pytest.approx(10.0 * (29 / 28.336) ** 0.5, rel=1e-3)
    with pytest.raises(ValueError, match="at least 2 runs"):
        offset.sigma_upper(10.0, 1)


def test_below_the_full_form_the_figure_is_the_upper_bound():
    """30 runs: the figure is 3·σ_upper + |mean|, above the sample's own 3σ + |mean|; from 200 runs on
    it is the sample's. A latch whose 30-run sample just passes 20 mV on its point estimate
    fails the row on the bound."""
    from dicml.spec import load_spec
    row = load_spec().rows["offset_3sigma"]
    rng = np.random.default_rng(7)
    x = rng.standard_normal(30)
    x = (x - x.mean()) / x.std(ddof=1)          # sample mean 0, sample σ 1
    s = offset.summarize(list(x * 6.5e-3))      # σ 6.5 mV: 3σ = 19.5 mV
    assert s["point_mV"] == pytest.approx(19.5)
    assert s["figure_mV"] == s["bound_mV"] == pytest.approx(3 * 6.5 * (29 / 19.768) ** 0.5, rel=1e-3)
    assert row.check(s["point_mV"])[0] and not row.check(s["figure_mV"])[0]
    big = offset.summarize(list(np.resize(x, 200) * 6.5e-3))
    assert big["figure_mV"] == big["point_mV"]
    # just inside and just past the limit on the bound
    for sigma_mv, ok in ((20.0 / 3 / 1.2113 * 0.995, True), (20.0 / 3 / 1.2113 * 1.005, False)):
        f = offset.summarize(list(x * sigma_mv * 1e-3))["figure_mV"]
        assert row.check(f)[0] is ok, (sigma_mv, f)


def test_expand_multipliers_gives_one_instance_per_unit():
    text = (".subckt a D Q VSS\nXM1 Q D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=3\n"
            "XM2 Q D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=1\n"
            "XR1 D Q VSS sky130_fd_pr__res_high_po_0p69 l=3\n.ends a\n")
    got = offset.expand_multipliers(text).splitlines()
    assert got[1:4] == [f"XM1_{i} Q D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1" for i in (1, 2, 3)]
    assert got[4] == "XM2 Q D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1"
    assert got[5] == "XR1 D Q VSS sky130_fd_pr__res_high_po_0p69 l=3" and got[-1] == ".ends a"


def test_seed_chunks_cover_the_runs_once():
    assert offset.seed_chunks(12, 5) == [(100, 105), (105, 110), (110, 112)]
    seeds = [s for a, b in offset.seed_chunks(200) for s in range(a, b)]
    assert seeds == list(range(100, 300))


# ------------------------------------------------------------------ synthetic: divider waveforms

def _divider_wave(f_clk=2e9, t_end=24e-9, amp=lambda t: 0.2):
    """Ideal divide-by-2 output: flips 20 ps after each CK falling edge (T/2 + 5 ps + kT)."""
    per = 1 / f_clk
    t = np.arange(0, t_end, 1e-12)
    k = np.floor((t - per / 2 - 25e-12) / per)
    state = np.where(k.astype(int) % 2 == 0, 1.0, -1.0)
    return t, state * np.vectorize(amp)(t)


def test_toggle_errors_on_ideal_and_broken_outputs():
    """The one toggle test (toggle.toggle_errors, as vmin, line_rejection and supply_current call it:
    every argument given, the amplitude limit toggle.min_pp() from the spec table)."""
    lim = toggle.min_pp()
    assert 0.2 < lim < 0.4         # 70 % of diff_swing's min: between the 0.2 V and 0.4 V p-p waves below
    t, v = _divider_wave()
    assert toggle.toggle_errors(t, v, 2e9, 4e-9, 16, lim) == 0
    # too small a swing: every period fails the 70 % amplitude test
    assert toggle.toggle_errors(t, 0.5 * v, 2e9, 4e-9, 16, lim) == 16
    # divide-by-1 (output at the clock rate) and a stuck output
    t1 = np.arange(0, 24e-9, 1e-12)
    assert toggle.toggle_errors(t1, 0.2 * np.sign(np.sin(2 * np.pi * 2e9 * t1)), 2e9, 4e-9, 16, lim) == 16
    assert toggle.toggle_errors(t1, 0.2 + 0 * t1, 2e9, 4e-9, 16, lim) == 16


def test_half_period_swings_and_line_rejection():
    # swing 400 mV that steps to 420 mV while VDD is high (a 5 % line sensitivity)
    sq = lambda t: 0.21 if (t > 4e-9 and ((t - 4e-9) % 10e-9) < 5e-9) else 0.2
    t, v = _divider_wave(amp=sq)
    edges = supply_current.falling_edges(2e9, 4e-9, 24e-9) - 2e-12
    sw = line_rejection.half_period_swings(t, v, edges)
    assert len(sw) == len(edges) - 1
    assert set(np.round(sw * 1e3, 3)) <= {400.0, 410.0, 420.0}
    t0, v0 = _divider_wave()
    ref = line_rejection.half_period_swings(t0, v0, edges)
    assert line_rejection.line_rejection_pct(sw, ref) == pytest.approx(5.0, rel=1e-6)


def test_lowest_passing_needs_every_point_above():
    v = np.array([1.0, 1.1, 1.2, 1.3])
    assert vmin.lowest_passing(v, [False, True, True, True]) == 1.1
    assert vmin.lowest_passing(v, [True, False, True, True]) == 1.2   # a pass below a failure does not count
    assert vmin.lowest_passing(v, [True, True, True, False]) is None


def _sweep(threshold):
    """What a full sweep of the grid gives: the lowest supply from which every grid point up passes."""
    return vmin.lowest_passing(np.array(vmin.GRID), [v >= threshold for v in vmin.GRID])


@pytest.mark.parametrize("width", [2, 3, 8])
@pytest.mark.parametrize("threshold", [0.9, 0.904, 1.0, 1.271, 1.35, 1.5, 1.62, 1.795, 1.8])
def test_vmin_bisection_finds_what_the_full_sweep_finds(width, threshold):
    rounds = []

    def simulate(vdds):
        assert len(vdds) <= width and len(set(vdds)) == len(vdds)
        rounds.append(vdds)
        return [0 if v >= threshold else 3 for v in vdds]

    low, tried = vmin.search(None, simulate=simulate, width=width)
    assert low == _sweep(threshold)
    assert sum(map(len, rounds)) == len(tried)                     # no supply simulated twice
    assert len(rounds) <= {2: 6, 3: 5, 8: 3}[width]               # the point of it: few rounds


def test_vmin_bisection_top_failing_and_a_hole():
    low, tried = vmin.search(None, simulate=lambda vs: [1] * len(vs), width=4)
    assert low is None and len(tried) == 4                        # the top fails: one round, no vmin
    # a failure above a pass: only the supplies above the highest failure tried count
    low, _ = vmin.search(None, simulate=lambda vs: [0 if v >= 1.2 and v != 1.35 else 1 for v in vs], width=2)
    assert low == pytest.approx(1.36)


# ------------------------------------------------------------------ real simulations (short)

@needs_ngspice
def test_short_mc_has_spread_and_is_reproducible():
    """6 runs, split 3+3 and 6 in one deck: the same seeds give the same offsets, whatever the split."""
    from dicml import runner
    st = StandIn()
    split = offset.static_offsets(runner.run(offset.static_decks(st, TT, 6, chunk=3)))
    whole = offset.static_offsets(runner.run(offset.static_decks(st, TT, 6, chunk=6)))
    assert sorted(split) == list(range(100, 106))
    assert split == pytest.approx(whole, abs=1e-9)
    s = offset.summarize(list(split.values()))
    assert 0.1 < s["sigma_mV"] < 30
    assert len(set(np.round(list(split.values()), 9))) == 6


@needs_ngspice
def test_offset_run_reports_rows_and_plot(tmp_path, monkeypatch):
    monkeypatch.setattr(offset, "PLOTS", tmp_path)
    ms = offset.run(StandIn(), ["tt"], n=6, chunk=3, decision=False)
    rows = {m.row: m for m in ms}
    assert set(rows) == {"offset_3sigma", "offset_3sigma.mean", "offset_3sigma.sigma", "offset_3sigma.sigma_upper",
                         "offset_3sigma.point"}
    assert rows["offset_3sigma"].value > rows["offset_3sigma.point"].value     # 6 runs: the 90 % bound
    assert rows["offset_3sigma"].value == pytest.approx(3 * rows["offset_3sigma.sigma_upper"].value
                                                        + abs(rows["offset_3sigma.mean"].value))
    assert rows["offset_3sigma.point"].value == pytest.approx(3 * rows["offset_3sigma.sigma"].value
                                                              + abs(rows["offset_3sigma.mean"].value))
    assert list(tmp_path.glob("offset_standin_*N6.png"))
    # the checker's form: spec rows only, same decks (cached), same figure; `runs=` as cli.py passes it
    only = offset.run(StandIn(), ["tt"], runs=6, chunk=3, extras=False, plot=False)
    assert [m.row for m in only] == ["offset_3sigma"]
    assert only[0].value == rows["offset_3sigma"].value


@needs_ngspice
def test_stdcell_divider_simulates_and_toggles():
    from dicml import runner
    r = runner.run([supply_current.stdcell_deck(TT, settle_s=1e-9, n_window=4)])[0]
    m = supply_current.measure(r, settle_s=1e-9, n_window=4)
    assert toggle.toggle_errors(m["t"], m["vout"], 2e9, 1e-9, 1, 0.9) == 0     # rail to rail: 0.5·VDD p-p
    assert m["mean"] > 0 and m["ripple"] > 15 and m["didt"] > 0


@needs_ngspice
def test_cml_divider_supply_current():
    ms = supply_current.run(StandIn(), ["tt"], stdcell=False)
    rows = {m.row: m for m in ms}
    assert 0 < rows["supply_current_ripple"].value < 100
    assert rows["supply_current_ripple.didt"].value > 0
    assert "NOT TOGGLING" not in rows["supply_current_ripple"].note


@needs_ngspice
def test_cml_divider_supply_current_on_the_bias_block():
    """Block bias: the block sits on its own supply (not in i(VDD)); its current is reported beside
    the ripple, and the note says which bias was used."""
    from dicml.benches.divider import BlockBias
    ms = supply_current.run(StandIn(), ["tt"], stdcell=False, bias=BlockBias())
    rows = {m.row: m for m in ms}
    r = rows["supply_current_ripple"]
    assert 0 < r.value < 100 and "NOT TOGGLING" not in r.note
    assert "dicml_bias" in r.note and "own supply" in r.note and "not in i(VDD)" in r.note
    # reference stack (~23 uA) + reference and replica legs (~4 x 23 uA each) + OTA (a few uA)
    assert 150 < rows["supply_current_ripple.bias_block_ua"].value < 400


def test_line_rejection_and_vmin_decks_take_the_bias():
    from dicml.benches.divider import BlockBias
    b = BlockBias()
    d = line_rejection.decks(StandIn(), TT, bias=b)
    assert all("XBKBIAS " in x.text and "XBKBIAS bk_iref vbn0 " in x.text for x in d)
    assert "XBKBIAS " in vmin.toggle_deck(StandIn(), 1.5, 4, bias=b).text
    assert "XBKBIAS " not in vmin.toggle_deck(StandIn(), 1.5, 4).text
    st = offset.static_decks(StandIn(), TT, 2, chunk=2, bias=b)[0].text
    assert "XBKBIAS " in st and "XBKBIAS bk_iref vbn0 " in st
