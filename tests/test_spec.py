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
