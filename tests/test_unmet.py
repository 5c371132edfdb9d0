"""specs/unmet.yaml, the one list of figures not yet met, and the checker that holds it true both ways.

The benches are replaced by a fake that returns a passing value for every (row, corner) it is asked
for, except where a test makes it fail or leaves it out; so these tests run `dicml check` itself
(corner planning, missing lines, the unmet holding, the exit code) without ngspice.
"""
from __future__ import annotations

import math
import types
from pathlib import Path

import pytest
import yaml

from dicml import check, cli, unmet
from dicml.benches.common import Measurement
from dicml.corners import parse_corner
from dicml.spec import load_spec

SPEC = load_spec()
TOPOLOGY = "conventional"


def passing_value(row) -> float:
    if row.compare == "lowest_working":
        return row.min - 0.1
    if row.min is not None and row.max is not None:
        return (row.min + row.max) / 2
    if row.max is not None:
        return row.max / 2
    return row.min * 2


class FakeBenches:
    """Stands in for dicml.benches.*: records the corners each bench was asked for and returns a
    measurement per (row, corner); `values` overrides a value, `drop` leaves a (row, corner) out."""

    def __init__(self, values=None, drop=()):
        self.values = values or {}
        self.drop = set(drop)
        self.calls: dict[str, list[str]] = {}

    def _rows(self, bench):
        for table in (check.LATCH_BENCHES, check.TRACKING_BENCHES, check.BIAS_BENCHES):
            if bench in table:
                return table[bench]
        raise KeyError(bench)

    def _measure(self, bench, block, corners, view):
        self.calls[bench] = [str(c) for c in corners]
        rows = self._rows(bench)
        out = []
        for c in corners:
            mine = [r for r in rows if c in SPEC.rows[r].corners] or [rows[0]]
            for r in mine:
                if (r, str(c)) in self.drop:
                    continue
                v = self.values.get((r, str(c)), passing_value(SPEC.rows[r]))
                out.append(Measurement(r, block, str(c), v, "layout" if r.startswith("area") else view))
        return out

    def import_module(self, modname):
        module = modname.rsplit(".", 1)[1]
        fake = self

        def latch(topology, corners, view="schematic", short=True, bias=None):
            return fake._measure(module, topology, corners, view)

        def bias_bench(bench):
            return lambda corners, view="schematic", short=True: fake._measure(bench, check.BIAS_BLOCK, corners, view)

        ns = types.SimpleNamespace(run=latch)
        for bench in check.BIAS_BENCHES:
            mod, _, func = bench.partition(".")
            if mod == module:
                setattr(ns, func or "run", bias_bench(bench))
        return ns


@pytest.fixture
def fake(monkeypatch, tmp_path):
    def make(values=None, drop=(), entries=()):
        f = FakeBenches(values, drop)
        monkeypatch.setattr(check, "importlib", f)
        monkeypatch.setattr(check, "BUILD", tmp_path / "build")
        path = tmp_path / "unmet.yaml"
        path.write_text(yaml.safe_dump({"unmet": list(entries)}, allow_unicode=True, sort_keys=False))
        return f, path
    return make


def entry(row, corners, measured, block=TOPOLOGY, view="schematic", why="a cause", issue=13):
    return {"block": block, "row": row, "view": view, "corners": corners, "measured": measured,
            "limit": SPEC.rows[row].limit_text(), "why": why, "issue": issue}


def run_check(path, *extra):
    return cli.main(["check", "--topology", TOPOLOGY, "--unmet", str(path), *extra])


# --- the list held both ways ---------------------------------------------------------------------

def test_everything_met_and_an_empty_list_passes(fake, capsys):
    _, path = fake()
    assert run_check(path) == 0
    out = capsys.readouterr().out
    assert "CHECK PASS:" in out and " 0 unmet" in out


def test_a_failing_figure_that_is_not_listed_fails_the_check(fake, capsys):
    _, path = fake(values={("clk_to_q_tt", "tt:1.8:27"): 60.5})     # just past ≤60 ps
    assert run_check(path) == 1
    out = capsys.readouterr().out
    assert "NOT LISTED: conventional clk_to_q_tt (schematic) at tt:1.8:27: 60.5 ps, limit ≤60 ps" in out
    assert "CHECK FAIL:" in out and "1 unmet line(s) not listed" in out


def test_a_failing_figure_that_is_listed_passes_and_is_counted_unmet(fake, capsys):
    _, path = fake(values={("clk_to_q_tt", "tt:1.8:27"): 60.5},
                   entries=[entry("clk_to_q_tt", ["tt:1.8:27"], [60.5])])
    assert run_check(path) == 0
    out = capsys.readouterr().out
    assert "1 unmet and listed, 0 unmet and NOT listed, 0 stale" in out
    assert "CHECK PASS:" in out and "1 unmet (each listed in" in out


def test_a_listed_entry_that_now_passes_fails_as_stale(fake, capsys):
    _, path = fake(values={("clk_to_q_tt", "tt:1.8:27"): 59.5},      # just inside: met
                   entries=[entry("clk_to_q_tt", ["tt:1.8:27"], [60.5])])
    assert run_check(path) == 1
    out = capsys.readouterr().out
    assert "STALE: conventional clk_to_q_tt (schematic) at tt:1.8:27: 59.5 ps meets ≤60 ps" in out
    assert "1 stale entry" in out


def test_a_min_limit_just_past_fails_and_just_inside_passes(fake, capsys):
    _, path = fake(values={("bias_psrr", "ss:1.62:125"): 29.9})
    assert run_check(path) == 1
    assert "NOT LISTED: dicml_bias bias_psrr (schematic) at ss:1.62:125: 29.9 dB" in capsys.readouterr().out
    _, path = fake(values={("bias_psrr", "ss:1.62:125"): 30.1})
    assert run_check(path) == 0


def test_a_row_not_measured_at_a_corner_must_be_listed(fake, capsys):
    _, path = fake(drop={("diff_swing", "ss:1.98:27")})
    assert run_check(path) == 1
    assert "NOT LISTED: conventional diff_swing (schematic) at ss:1.98:27: not measured" in capsys.readouterr().out
    _, path = fake(drop={("diff_swing", "ss:1.98:27")},
                   entries=[entry("diff_swing", ["ss:1.98:27"], ["not measured"])])
    assert run_check(path) == 0


def test_a_bias_row_not_measured_is_reported_missing(fake, capsys):
    _, path = fake(drop={("bias_psrr", "ff:1.98:-40")})
    assert run_check(path) == 1
    assert "NOT LISTED: dicml_bias bias_psrr (schematic) at ff:1.98:-40: not measured" in capsys.readouterr().out


def test_an_entry_of_another_view_is_not_held_by_this_run(fake, capsys):
    _, path = fake(entries=[entry("clk_to_q_tt", ["tt:1.8:27"], [61.0], view="extracted")])
    assert run_check(path) == 0
    assert "1 entry not measured by this run" in capsys.readouterr().out


def test_an_unlisted_failure_leaves_a_draft_the_loader_refuses_until_completed(fake, tmp_path, capsys):
    _, path = fake(values={("clk_to_q_ss", "ss:1.62:125"): 95.0})
    assert run_check(path) == 1
    draft = next((tmp_path / "build" / "check").glob("unmet-draft-*.yaml"))
    with pytest.raises(unmet.UnmetError, match="why: expected a one-line engineering cause"):
        unmet.load(draft)
    text = draft.read_text().replace('"TODO: the engineering cause, one line"', "slow corner").replace("issue: 0", "issue: 16")
    draft.write_text(text)
    (e,) = unmet.load(draft)
    assert (e.row, e.corners, e.measured) == ("clk_to_q_ss", ("ss:1.62:125",), (95.0,))


# --- every corner measured -----------------------------------------------------------------------

def test_without_corners_every_bench_runs_at_every_corner_of_its_rows(fake):
    f, path = fake()
    assert run_check(path) == 0
    for table in (check.LATCH_BENCHES, check.TRACKING_BENCHES, check.BIAS_BENCHES):
        for bench, rows in table.items():
            for r in rows:
                missing = {str(c) for c in SPEC.rows[r].corners} - set(f.calls[bench])
                assert not missing, f"{bench} did not run {r} at {missing}"
    # the rows the issue named: all nine swing corners, the hh/ll tracking corners
    assert len(f.calls["swing"]) == len(SPEC.rows["diff_swing"].corners) == 9
    assert {"hh:1.8:125", "ll:1.8:-40"} <= set(f.calls["swing_tracking"])


def test_corners_restrict_explicitly_and_name_what_they_leave_out(fake, capsys):
    f, path = fake()
    assert run_check(path, "--corners", "tt") == 0
    out = capsys.readouterr().out
    assert "--corners left out" in out and "conventional diff_swing@ss:1.98:27" in out
    assert "dicml_bias iref_compliance@ll:1.8:-40" in out
    assert all(calls == ["tt:1.8:27"] for calls in f.calls.values())


def test_a_corner_the_spec_does_not_list_is_measured_for_every_row_as_beyond(fake, capsys):
    f, path = fake()
    assert run_check(path, "--corners", "sf,fs:1.62:125") == 0
    out = capsys.readouterr().out
    assert all(calls == ["sf:1.8:27", "fs:1.62:125"] for calls in f.calls.values())
    assert f"measured {check.BEYOND}" in out
    assert "nothing was measured" not in out


def test_an_empty_corner_list_is_refused(fake, capsys):
    _, path = fake()
    assert run_check(path, "--corners", " ") == 2
    assert "--corners: empty corner list" in capsys.readouterr().err


def test_a_monte_carlo_line_counts_only_for_its_own_corner():
    ms = [Measurement("offset_3sigma", "t", "mc", 10.0)]
    lines = check.missing(SPEC, ms, ("offset_3sigma",), None, "t")
    assert [(l["row"], l["corner"]) for l in lines] == [("offset_3sigma", "tt:1.8:27")]


def test_a_figure_beyond_its_rows_corners_is_judged_and_said_so():
    (l,) = check.evaluate(SPEC, [Measurement("clk_to_q_tt", "t", "ff:1.98:-40", 61.0)])
    assert not l["passed"] and l["why"] == check.BEYOND


# --- the list itself ----------------------------------------------------------------------------

def test_the_committed_list_is_valid_and_prints_its_count_first(capsys):
    entries = unmet.load()
    assert unmet.main([]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith(f"UNMET: {len(entries)} entr")
    assert len(out) == 1 + len(entries)
    for e in entries:
        assert e.limit == SPEC.rows[e.row].limit_text()


def test_require_empty_names_every_entry(tmp_path, capsys):
    path = tmp_path / "unmet.yaml"
    path.write_text(yaml.safe_dump({"unmet": [entry("clk_to_q_tt", ["tt:1.8:27"], [61.0], issue=16)]}, allow_unicode=True))
    assert unmet.main(["--file", str(path), "--require-empty"]) == 1
    out = capsys.readouterr().out
    assert "conventional clk_to_q_tt (schematic): tt:1.8:27 61 ps" in out and "[issue 16]" in out
    assert "UNMET LIST NOT EMPTY: 1 entry" in out
    path.write_text("unmet: []\n")
    assert unmet.main(["--file", str(path), "--require-empty"]) == 0


GOOD = entry("clk_to_q_tt", ["tt:1.8:27"], [61.0])
DROP = object()


@pytest.mark.parametrize("change, message", [
    ({"colour": "red"}, "unknown key 'colour'"),
    ({"issue": DROP}, "missing key 'issue'"),
    ({"issue": 0}, "issue: expected the number of the issue"),
    ({"why": ""}, "why: expected a one-line engineering cause"),
    ({"why": "TODO later"}, "why: expected a one-line engineering cause"),
    ({"block": "nokit_latch"}, "block 'nokit_latch': expected one of"),
    ({"row": "jitter"}, "row 'jitter': not a row of"),
    ({"row": "bias_psrr", "limit": "≥30 dB"}, "row 'bias_psrr' does not apply to conventional"),
    ({"view": "gds"}, "view 'gds': expected one of schematic, extracted, layout"),
    ({"corners": []}, "corners: expected a non-empty list"),
    ({"corners": ["xx:1.8:27"]}, "unknown process 'xx'"),
    ({"measured": [61.0, 62.0]}, "measured: expected a list of 1 value(s)"),
    ({"measured": ["fast"]}, "measured: 'fast' is neither a number nor 'not measured'"),
    ({"limit": "≤45 ps"}, "is not the spec's limit of clk_to_q_tt ('≤60 ps')"),
])
def test_a_bad_entry_is_refused_naming_file_entry_and_key(tmp_path, change, message):
    path = tmp_path / "unmet.yaml"
    bad = {k: v for k, v in {**GOOD, **change}.items() if v is not DROP}
    path.write_text(yaml.safe_dump({"unmet": [bad]}, allow_unicode=True))
    with pytest.raises(unmet.UnmetError) as err:
        unmet.load(path)
    assert str(err.value).startswith(f"{path}: unmet entry 1: ")
    assert message in str(err.value)


def test_a_corner_listed_twice_is_refused(tmp_path):
    path = tmp_path / "unmet.yaml"
    path.write_text(yaml.safe_dump({"unmet": [GOOD, {**GOOD, "corners": ["tt"], "measured": [62.0]}]}, allow_unicode=True))
    with pytest.raises(unmet.UnmetError, match=r"unmet entry 2: conventional clk_to_q_tt \(schematic\) at tt:1.8:27 is listed already in entry 1"):
        unmet.load(path)


def test_a_list_that_is_not_a_list_is_refused(tmp_path):
    path = tmp_path / "unmet.yaml"
    path.write_text("unmet:\n  block: conventional\n")
    with pytest.raises(unmet.UnmetError, match="expected one top-level key 'unmet' holding a list"):
        unmet.load(path)
    with pytest.raises(unmet.UnmetError, match="no such file"):
        unmet.load(tmp_path / "none.yaml")
