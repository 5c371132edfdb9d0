"""The spec loader accepts the project's spec and names file, key and expectation for bad ones."""
from pathlib import Path

import pytest

from dicml.spec import BRIEF_ROWS, DEFAULT_SPEC, SpecError, load_spec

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
     "rows.supply_current_ripple: limit ≤25 % differs from the brief's ≤15 %: a 'reason' (hand analysis, with numbers) is required"),
    ("spec_bad_corner.yaml", "rows.clk_to_q_tt.corners: unknown process 'xx' in 'xx:1.8:27'"),
    ("spec_unknown_row.yaml", "rows.jitter_rms: unknown row"),
])
def test_bad_spec_is_an_error_naming_file_key_and_expectation(case, message):
    path = CASES / case
    with pytest.raises(SpecError) as err:
        load_spec(path)
    assert str(err.value).startswith(f"{path}: ")
    assert message in str(err.value)


def test_a_revised_limit_with_a_reason_is_accepted_and_keeps_the_brief_figure():
    row = load_spec(CASES / "spec_revised_with_reason.yaml").rows["supply_current_ripple"]
    assert row.revised and row.max == 25 and row.brief_max == 15
    assert row.brief_text() == "≤15 %"


def test_missing_file_is_named():
    with pytest.raises(SpecError, match="no_such.yaml: no such spec file"):
        load_spec(CASES / "no_such.yaml")


def test_check_margin_sign():
    row = load_spec(DEFAULT_SPEC).rows["diff_swing"]
    assert row.check(400) == (True, 60)
    ok, margin = row.check(480)
    assert not ok and margin == -20


def _spec_with(tmp_path, row, **limits):
    """The default spec with one row's limits changed, written to tmp_path."""
    import yaml
    data = yaml.safe_load(DEFAULT_SPEC.read_text(encoding="utf-8"))
    data["rows"][row].update(limits)
    data["rows"][row].setdefault("reason", "a written engineering reason with numbers")
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(data, allow_unicode=True, sort_keys=False), encoding="utf-8")
    return path


@pytest.mark.parametrize("row, limits, ok", [
    ("offset_3sigma", {"max": 40.0}, True),          # 2 x the brief's 20 mV: the most a revision may move
    ("offset_3sigma", {"max": 40.1}, False),         # just past a factor of 2, looser
    ("offset_3sigma", {"max": 45.0}, False),         # the revision issue 13 withdrew (2.25x)
    ("offset_3sigma", {"max": 10.0}, True),          # half: tighter by a factor of 2
    ("offset_3sigma", {"max": 9.9}, False),          # just past a factor of 2, tighter
    ("bias_psrr", {"min": 15.0}, True),              # half the brief's 30 dB
    ("bias_psrr", {"min": 14.9}, False),             # just past, on a min limit
    ("bias_psrr", {"min": 60.1}, False),             # just past, tighter on a min limit
    ("toggle_2ghz", {"max": 1.0}, False),            # a zero limit cannot be moved by a factor
])
def test_a_limit_moves_by_a_factor_of_two_at_most(tmp_path, row, limits, ok):
    path = _spec_with(tmp_path, row, **limits)
    if ok:
        assert load_spec(path).rows[row].revised
    else:
        with pytest.raises(SpecError, match=rf"{path}: rows\.{row}\.(min|max): .*(factor of 2 at most|moved off zero)"):
            load_spec(path)


def test_the_offset_limit_is_within_a_factor_of_two_of_the_brief_with_its_reason():
    row = load_spec().rows["offset_3sigma"]
    assert row.brief_max == 20 and row.max <= 40
    assert "40 mV" in row.reason and "factor of 2" in row.reason
