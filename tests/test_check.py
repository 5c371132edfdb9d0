"""The checker judges measured lines against the spec rows; the report's winner rule."""
import math

import pytest

from dicml import check, report
from dicml.benches.common import Measurement
from dicml.corners import CHECK_CORNERS
from dicml.spec import load_spec

SPEC = load_spec()


def test_pass_fail_and_margin_from_the_row():
    lines = check.evaluate(SPEC, [
        Measurement("clk_to_q_tt", "t", "tt:1.8:27", 55.0),
        Measurement("clk_to_q_tt", "t", "tt:1.8:27", 58.0),
    ])
    # our limit 57 ps (the brief's 60 ps less the 5 % design margin): 58 ps fails it by 1 ps
    assert [l["passed"] for l in lines] == [True, False]
    assert lines[1]["margin"] == -1.0 and lines[0]["margin"] == 2.0
    assert lines[0]["brief"] == "≤60 ps" and lines[0]["limit"] == "≤57 ps"


def test_minimum_supply_is_held_at_or_below_the_bottom_of_the_range():
    ok, bad = check.evaluate(SPEC, [Measurement("supply_voltage", "t", "tt:1.8:27", 1.33),
                                    Measurement("supply_voltage", "t", "tt:1.8:27", 1.70)])
    assert ok["passed"] and not bad["passed"]


def test_unknown_row_fails_and_informational_rows_are_not_judged():
    unknown, info, ref = check.evaluate(SPEC, [
        Measurement("jitter", "t", "tt:1.8:27", 1.0),
        Measurement("offset_3sigma.sigma", "t", "tt:1.8:27", 99.0),
        Measurement("supply_current_ripple", "sky130_fd_sc_hd__dlxtp_1", "tt:1.8:27", 335.0),
    ])
    assert not unknown["passed"] and "no spec row" in unknown["why"]
    assert info["passed"] and info["limit"] == "(info)"
    assert ref["passed"] and ref["limit"] == "(reference)"


def test_a_required_corner_without_a_measurement_is_a_failure():
    measured = [Measurement("clk_to_q_tt", "t", "tt:1.8:27", 50.0)]
    lines = check.missing(SPEC, measured, ["clk_to_q_tt", "clk_to_q_ss"], list(CHECK_CORNERS), "t")
    # ff:1.98:-40 was asked for and neither row lists it: one of the rows must be measured there too
    assert [(l["row"], l["corner"], l["why"]) for l in lines] == [
        ("clk_to_q_ss", "ss:1.62:125", "not measured"),
        ("clk_to_q_tt", "ff:1.98:-40", f"not measured ({check.BEYOND})")]
    assert not lines[0]["passed"] and math.isnan(lines[0]["value"])


def test_bench_corners_are_every_corner_of_the_rows_or_exactly_the_given_ones():
    corners = check.bench_corners(SPEC, ("clk_to_q_tt", "clk_to_q_ss"), None)
    assert [str(c) for c in corners] == ["tt:1.8:27", "ss:1.62:125"]
    corners = check.bench_corners(SPEC, ("clk_to_q_tt", "clk_to_q_ss"), list(CHECK_CORNERS))
    assert [str(c) for c in corners] == ["tt:1.8:27", "ss:1.62:125", "ff:1.98:-40"]
    assert check.left_out(SPEC, ("diff_swing",), list(CHECK_CORNERS)) == [
        ("diff_swing", c) for c in ("tt:1.8:-40", "tt:1.8:125", "ss:1.8:-40", "ss:1.98:27", "ff:1.62:125", "ff:1.8:27",
                                    "hh:1.8:-40", "hh:1.8:125", "ll:1.8:-40", "ll:1.8:125")]


def test_winner_rule_meets_every_row_then_lowest_ripple():
    def line(block, row, value, passed=True):
        return {"block": block, "row": row, "value": value, "margin": 1.0, "passed": passed, "corner": "tt:1.8:27"}
    lines = [line("a", "supply_current_ripple", 12.0), line("b", "supply_current_ripple", 8.0),
             line("c", "supply_current_ripple", 2.0), line("c", "clk_to_q_tt", 70.0, passed=False)]
    winner, notes = report.choose_winner(lines, ["a", "b", "c", "d"])
    assert winner == "b"
    assert any(n.startswith("c: fails 1 line") for n in notes) and "d: not measured" in notes


def test_every_latch_bench_but_area_takes_the_bias_and_block_bias_is_the_default():
    import importlib
    import inspect
    for name in check.LATCH_BENCHES:
        module, _, func = name.partition(".")
        fn = getattr(importlib.import_module(f"dicml.benches.{module}"), func or "run")
        takes = "bias" in inspect.signature(fn).parameters
        assert takes == (name != "area"), name
    assert inspect.signature(check.run_all).parameters["bias"].default == "block"
    assert check.BIASES == ("block", "ideal")


def test_compliance_is_held_at_every_row_corner_by_default():
    rows = check.BIAS_BENCHES["bias_compliance"]
    every = check.bench_corners(SPEC, rows, None)
    assert len(every) == len(SPEC.rows["iref_compliance"].corners) > 3
    assert {"hh:1.8:125", "ll:1.8:-40", "ss:1.62:-40"} <= {str(c) for c in every}


def test_report_keeps_ideal_bias_runs_apart(tmp_path, monkeypatch):
    import json
    monkeypatch.setattr(report, "BUILD", tmp_path)
    (tmp_path / "check").mkdir()
    line = {"block": "t", "row": "diff_swing", "corner": "tt:1.8:27", "value": 1.0}
    (tmp_path / "check" / "check-schematic-t.json").write_text(json.dumps([{**line, "bias": "block"}]))
    (tmp_path / "check" / "check-schematic-t-idealbias.json").write_text(json.dumps([{**line, "value": 2.0, "bias": "ideal"}]))
    assert [l["value"] for l in report.load_lines("schematic")] == [1.0]
    assert [l["value"] for l in report.load_lines("schematic", "ideal")] == [2.0]


def test_check_refuses_an_unknown_bench(capsys):
    """A misspelt bench (area_bias for area.run_bias) once printed CHECK PASS: 0 passed, 0 failed."""
    from dicml.cli import main
    assert main(["check", "--bench", "area_bias"]) == 2
    assert "unknown bench area_bias" in capsys.readouterr().err


def test_report_never_overwrites_a_file_that_is_not_a_report(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "BUILD", tmp_path)
    mine = tmp_path / "notes.md"
    mine.write_text("# my own notes\n")
    with pytest.raises(SystemExit, match=r"notes.md exists and is not a dicml comparison report"):
        report.write(mine)
    assert mine.read_text() == "# my own notes\n"
    earlier = tmp_path / "comparison.md"
    earlier.write_text(report.TITLE + "\nstale-report-body\n")
    assert report.write(earlier) == earlier          # an earlier report is replaced
    assert earlier.read_text().startswith(report.TITLE) and "stale-report-body" not in earlier.read_text()
