"""The spec loader accepts the project's spec and names file, key and expectation for bad ones."""
from pathlib import Path

import pytest

from dicml.spec import BRIEF_ROWS, DEFAULT_SPEC, SpecError, load_spec, looser

CASES = Path(__file__).parent / "cases"


def test_default_spec_has_every_brief_row_and_prints_the_brief_beside_ours():
    spec = load_spec()
    assert set(BRIEF_ROWS) <= set(spec.rows)
    for key in BRIEF_ROWS:
        row = spec.rows[key]
        assert row.brief.strip(), key
        assert row.brief_text() != "-", key
        assert row.revised == bool(row.reason), key


@pytest.mark.parametrize("case, message", [
    ("spec_missing_row.yaml", "rows.offset_3sigma: missing row"),
    ("spec_unknown_key.yaml", "rows.clk_to_q_tt.typo_limit: unknown key"),
    ("spec_wrong_unit.yaml", "rows.clk_to_q_tt.unit: expected 'ps', got 'ns'"),
    ("spec_revised_no_reason.yaml",
     "rows.supply_current_ripple: limit ≤10 % differs from the brief's ≤15 %: a 'reason' (hand analysis, with numbers) is required"),
    ("spec_eased_limit.yaml",
     "rows.supply_current_ripple.max: max 15.15 % is looser than the brief's max 15 %: no limit of the brief's table is eased"),
    ("spec_bad_corner.yaml", "rows.clk_to_q_tt.corners: unknown process 'xx' in 'xx:1.8:27'"),
    ("spec_unknown_row.yaml", "rows.jitter_rms: unknown row"),
])
def test_bad_spec_is_an_error_naming_file_key_and_expectation(case, message):
    path = CASES / case
    with pytest.raises(SpecError) as err:
        load_spec(path)
    assert str(err.value).startswith(f"{path}: ")
    assert message in str(err.value)


def test_a_stricter_limit_with_a_reason_is_accepted_and_keeps_the_brief_figure():
    row = load_spec(CASES / "spec_revised_with_reason.yaml").rows["supply_current_ripple"]
    assert row.revised and row.max == 10 and row.brief_max == 15
    assert row.brief_text() == "≤15 %"


def test_missing_file_is_named():
    with pytest.raises(SpecError, match="no_such.yaml: no such spec file"):
        load_spec(CASES / "no_such.yaml")


def test_check_margin_sign():
    row = load_spec(DEFAULT_SPEC).rows["diff_swing"]         # 357..437 mV: the brief's 340..460 less 5 %
    assert row.check(400) == (True, 37)
    assert row.check(370) == (True, 13)                     # the nearer limit is the lower one
    ok, margin = row.check(480)
    assert not ok and margin == -43
    ok, margin = row.check(350)                             # inside the brief's window, outside ours
    assert not ok and margin == -7


def _spec_with(tmp_path, row, **limits):
    """The default spec with one row's limits changed, written to tmp_path."""
    import yaml
    data = yaml.safe_load(DEFAULT_SPEC.read_text(encoding="utf-8"))
    data["rows"][row].update(limits)
    data["rows"][row].setdefault("reason", "a written engineering reason with numbers")
    if data["rows"][row]["reason"] is None:
        del data["rows"][row]["reason"]
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(data, allow_unicode=True, sort_keys=False), encoding="utf-8")
    return path


@pytest.mark.parametrize("row, limits", [
    ("offset_3sigma", {"max": 20.2}),                # max raised by 1 %
    ("offset_3sigma", {"max": 40.0}),                # the revision issue 26 withdrew
    ("bias_psrr", {"min": 29.7}),                    # min lowered by 1 %
    ("diff_swing", {"min": 336.6}),                  # the lower side of a window lowered by 1 %
    ("diff_swing", {"max": 464.6}),                  # the upper side raised by 1 %
    ("diff_swing", {"max": None}),                   # a side of the brief dropped
    ("toggle_2ghz", {"max": 1.0}),                   # a zero limit eased
    ("supply_voltage", {"min": 1.64}),               # lowest working supply: a higher bound is looser
    ("supply_voltage", {"min": 1.539}),              # and a lower one claims a wider range than the brief's
    ("supply_voltage", {"max": 2.0}),
])
def test_a_limit_looser_than_the_brief_is_refused_naming_file_and_row(tmp_path, row, limits):
    path = _spec_with(tmp_path, row, **limits)
    with pytest.raises(SpecError, match=rf"^{path}: rows\.{row}\.(min|max): .* is looser than the brief's .*"
                                         r"no limit of the brief's table is eased"):
        load_spec(path)


@pytest.mark.parametrize("row, limits, ok", [
    ("offset_3sigma", {"max": 19.8}, True),          # 1 % stricter, with its reason
    ("offset_3sigma", {"max": 10.0}, True),          # half: stricter by a factor of 2
    ("offset_3sigma", {"max": 9.9}, False),          # just past a factor of 2, stricter
    ("bias_psrr", {"min": 30.3}, True),              # 1 % stricter on a min limit
    ("bias_psrr", {"min": 60.0}, True),
    ("bias_psrr", {"min": 60.1}, False),             # just past, stricter on a min limit
    ("diff_swing", {"min": 343.4, "max": 455.4}, True),
])
def test_a_stricter_limit_with_a_reason_moves_by_a_factor_of_two_at_most(tmp_path, row, limits, ok):
    path = _spec_with(tmp_path, row, **limits)
    if ok:
        assert load_spec(path).rows[row].revised
    else:
        with pytest.raises(SpecError, match=rf"{path}: rows\.{row}\.(min|max): .*factor of 2 at most"):
            load_spec(path)


def test_a_stricter_limit_without_a_reason_is_refused(tmp_path):
    path = _spec_with(tmp_path, "offset_3sigma", max=19.8, reason=None)
    with pytest.raises(SpecError, match=rf"{path}: rows\.offset_3sigma: limit ≤19.8 mV differs from the brief's ≤20 mV: "
                                        r"a 'reason'"):
        load_spec(path)


def test_every_brief_row_of_the_committed_spec_is_at_least_as_strict_as_the_brief():
    spec = load_spec()
    for key in BRIEF_ROWS:
        row = spec.rows[key]
        for side in ("min", "max"):
            assert not looser(side, getattr(row, side), getattr(row, f"brief_{side}"), row.compare), (key, side)
    assert spec.rows["offset_3sigma"].max == 20 and not spec.rows["offset_3sigma"].revised


def test_design_margin_rows_are_the_briefs_limit_less_five_percent():
    """Issue 27: every brief row with a limit off zero holds 5 % of it to spare, except offset_3sigma,
    held at the brief's 20 mV (its trade is mapped and bounded instead), and supply_voltage, the
    brief's supply range as written (no bound of it may move). Neither a factor of 2 nor a swapped
    side gets through."""
    spec = load_spec(DEFAULT_SPEC)
    seen = 0
    for key, row in spec.rows.items():
        if row.origin != "brief" or key in ("offset_3sigma", "supply_voltage"):
            continue
        for side, factor in (("min", 1.05), ("max", 0.95)):
            theirs, ours = getattr(row, f"brief_{side}"), getattr(row, side)
            if theirs in (None, 0):
                assert ours == theirs, (key, side)
                continue
            want = theirs * factor
            assert ours == pytest.approx(want, rel=1e-9), (key, side, ours, want)
            assert "5 % design margin" in row.reason
            seen += 1
    assert seen == 10
    assert spec.rows["offset_3sigma"].max == spec.rows["offset_3sigma"].brief_max == 20
    supply = spec.rows["supply_voltage"]
    assert (supply.min, supply.max) == (supply.brief_min, supply.brief_max) == (1.62, 1.98) and not supply.revised
