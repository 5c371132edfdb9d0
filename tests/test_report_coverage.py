"""The report and the datasheets print the unmet list and, per row, how many of its spec corners
were measured; the datasheet's operating conditions come from the corners actually measured."""
import json

from dicml import datasheet, report, unmet
from dicml.spec import load_spec

SPEC = load_spec()


def line(block, row, corner, value, view="extracted", passed=True):
    return {"block": block, "row": row, "corner": corner, "value": value, "view": view, "passed": passed,
            "limit": SPEC.rows[row].limit_text(), "brief": "", "margin": 1.0, "unit": SPEC.rows[row].unit, "note": ""}


def test_coverage_counts_only_spec_corners_with_a_value():
    lines = [line("conventional", "diff_swing", "tt:1.8:27", 395.0),
             line("conventional", "diff_swing", "ss:1.62:125", float("nan"), passed=False),   # not measured
             line("conventional", "diff_swing", "sf:1.8:27", 390.0),                          # beyond the spec
             line("folded", "diff_swing", "ff:1.98:-40", 300.0)]                              # another block
    cov = {r: (n, m, miss) for r, n, m, miss in report.coverage(SPEC, lines, "conventional", "latch")}
    n, m, miss = cov["diff_swing"]
    assert (n, m) == (13, 1) and "ss:1.62:125" in miss and "tt:1.8:27" not in miss
    assert cov["clk_to_q_tt"][:2] == (1, 0)
    assert "bias_psrr" not in cov and "swing_tracking" in cov
    bias = {r for r, *_ in report.coverage(SPEC, lines, "dicml_bias", "bias")}
    assert "bias_psrr" in bias and "iref_compliance" in bias and "diff_swing" not in bias


def test_report_prints_the_unmet_list_and_the_corner_counts(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "BUILD", tmp_path)
    (tmp_path / "check").mkdir()
    (tmp_path / "check" / "check-extracted-all.json").write_text(json.dumps(
        [line("conventional", "diff_swing", c, 390.0) for c in ("tt:1.8:27", "ss:1.62:125")]))
    (tmp_path / "check" / "check-schematic-all.json").write_text(json.dumps(
        [line("conventional", "diff_swing", "tt:1.8:27", 391.0, view="schematic")]))
    out = report.write(tmp_path / "comparison.md").read_text()
    entries = unmet.load()
    assert "## Figures not yet met" in out
    assert f"{len(entries)} entr" in out
    g = unmet.groups(entries)
    assert (f"{len(entries)} entries in `specs/unmet.yaml`: {len(g['not built'])} not built, {len(g['unmet'])} unmet, "
            f"{len(g['out of reach'])} out of reach") in out
    assert "**Not built** (" in out and "**Unmet** (" in out
    for e in entries:
        assert f"- {e.line(SPEC)}" in out
    assert "| conventional | diff_swing | 13 | 1/13 (not: " in out and " | 2/13 (not: " in out


def test_datasheet_conditions_are_the_measured_corners():
    lines = [line("conventional", "diff_swing", "tt:1.8:27", 395.0),
             line("conventional", "diff_swing", "ss:1.62:125", 348.0),
             line("conventional", "diff_swing", "ff:1.98:-40", float("nan"), passed=False),   # not measured
             {**line("conventional", "diff_swing", "hh:1.8:150", 1.0), "limit": "(info)"}]    # not judged
    text = datasheet.conditions(lines)
    assert text.startswith("process ss, tt; supply 1.62-1.8 V; 27 to 125 °C (2 corners")
    assert "ff" not in text and "150" not in text
    assert datasheet.conditions([]) == "not measured"
