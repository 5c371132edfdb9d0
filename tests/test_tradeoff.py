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
