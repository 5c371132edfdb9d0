"""The offset/clock-to-Q trade tool (dicml.tradeoff): each point is a renamed copy of the committed
latch with the data pair resized, and the committed CSV is what the tool writes."""
from __future__ import annotations

import csv

import pytest

from dicml import tradeoff
from dicml.circuits import registry


def test_a_point_is_the_latch_resized_under_its_own_cell_name():
    key, sizes = tradeoff.variant(7, {"data": {"w": 6.0, "l": 0.3, "nf": 2}})
    try:
        c = registry.get(key).circuit()
        assert c.name == "dicml_latch_conventional_to7"
        data = [d for d in c.devices if d.role == "data"]
        assert {(d.w, d.l, d.nf) for d in data} == {(6.0, 0.3, 2)}
        base = registry.get("conventional").circuit()
        assert base.name == "dicml_latch_conventional"               # the committed latch is untouched
        assert {d.w for d in base.devices if d.role == "data"} == {3.75}
    finally:
        registry.TOPOLOGIES.pop(key, None)


def test_committed_csv_has_every_grid_point_and_the_committed_latch():
    rows = list(csv.DictReader(tradeoff.OUT_CSV.open()))
    assert [r["point"] for r in rows] == [label for label, _ in tradeoff.GRID]
    assert list(rows[0]) == tradeoff.FIELDS
    for r in rows:
        assert float(r["data_wl_um2"]) == pytest.approx(float(r["data_w_um"]) * float(r["data_l_um"]), rel=1e-3)
        assert 5 < float(r["offset_3sigma_mV"]) < 100 and 20 < float(r["clk_to_q_tt_ps"]) < 200
    # a larger data pair averages its mismatch: the largest W·L has a smaller σ than the committed one
    big = max(rows, key=lambda r: float(r["data_wl_um2"]))
    assert float(big["sigma_mV"]) < float(rows[0]["sigma_mV"])
    assert tradeoff.OUT_PNG.exists()


def test_bad_arguments_are_refused(capsys):
    with pytest.raises(SystemExit):
        tradeoff.main(["--runs", "1"])
    assert "--runs must be at least 2" in capsys.readouterr().err


def _row(w, l, sigma, c2q, hold=4.25, rl=3.85):
    return {"data_w_um": w, "data_l_um": l, "sigma_mV": sigma, "clk_to_q_tt_ps": c2q, "hold_w_um": hold, "rl_l_um": rl}


def test_offset_speed_bound_known_answer():
    """Two points at one length: A = σ·sqrt(W·L) = 10 mV·µm (σ 10 mV at W·L 1 µm²), 20 mV at 3σ needs
    W·L = (30/20)² = 2.25 µm², W = 4.5 µm at L 0.5; the line 50 ps + 4 ps/µm from W 2 gives 60 ps."""
    from dicml import hand
    rows = [_row(2.0, 0.5, 10.0, 50.0), _row(3.0, 0.5, 10 / 1.5 ** 0.5, 54.0),
            _row(9.0, 0.5, 1.0, 10.0, hold=3.0)]             # another hold width: not this family
    b = hand.offset_speed_bound(rows, 20.0, 4.25, 3.85)
    assert b["length_um"] == 0.5
    assert b["per_length"][0.5]["w_needed_um"] == pytest.approx(4.5, rel=1e-6)
    assert b["clk_to_q_ps"] == pytest.approx(54.0 + 4.0 * 1.5, rel=1e-6)
    # half the limit needs four times the area: W 18 µm, 54 + 4·15 = 114 ps (not 57: a factor 2 shows)
    assert hand.offset_speed_bound(rows, 10.0, 4.25, 3.85)["clk_to_q_ps"] == pytest.approx(114.0, rel=1e-6)
    with pytest.raises(ValueError, match="no data length with two points"):
        hand.offset_speed_bound(rows, 20.0, 5.0, 3.85)


def test_offset_bound_in_the_unmet_list_is_what_the_committed_curve_gives():
    """The conventional latch's extracted offset entry cites hand.offset_speed_bound on the committed
    CSV at the committed hold and load: its clock-to-Q is past the row's limit, and the entry says so."""
    from dicml import hand, unmet
    from dicml.spec import load_spec
    sizes = registry.get("conventional").load_sizes()
    rows = list(csv.DictReader(tradeoff.OUT_CSV.open()))
    spec = load_spec()
    b = hand.offset_speed_bound(rows, spec.rows["offset_3sigma"].max, float(sizes["hold"]["w"]), float(sizes["rl"]["l"]))
    assert b["clk_to_q_ps"] > spec.rows["clk_to_q_tt"].max
    entry = [e for e in unmet.load() if getattr(e, "row", "") == "offset_3sigma" and e.block == "conventional"
             and e.view == "extracted"][0]
    assert entry.bound is not None and entry.bound.function == "offset_speed_bound"
    assert f"{b['clk_to_q_ps']:.1f} ps" in entry.bound.analysis
