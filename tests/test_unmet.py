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
        self.clocks: dict[str, str] = {}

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

        def latch(topology, corners, view="schematic", short=True, bias=None, clock="real"):
            fake.clocks[module] = clock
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


def entry(row, corners, measured, block=TOPOLOGY, view="schematic", why="a cause", issue=13, **extra):
    return {"status": "unmet", "block": block, "row": row, "view": view, "corners": corners, "measured": measured,
            "limit": SPEC.rows[row].limit_text(), "why": why, "issue": issue, **extra}


def not_built(block="dicml_nokit_cell", part="circuit", what="a cell the brief names", issue=28, **extra):
    return {"status": "not built", "block": block, "part": part, "what": what, "issue": issue, **extra}


def attempts(n, figure=61.0):
    return [{"change": f"attempt {k}: a size changed", "figure": figure + k, "commit": "0123abc"} for k in range(n)]


BOUND = {"analysis": "C_L = 14 fF at W·L 1.32 µm² puts clock-to-Q at 70 ps > 60 ps", "function": "offset_estimate",
         "best": 61.0}


def run_check(path, *extra):
    return cli.main(["check", "--topology", TOPOLOGY, "--unmet", str(path), *extra])


# --- the list held both ways ---------------------------------------------------------------------

def test_everything_met_and_an_empty_list_passes(fake, capsys):
    _, path = fake()
    assert run_check(path) == 0
    out = capsys.readouterr().out
    assert "CHECK PASS:" in out and " 0 unmet" in out


def test_a_failing_figure_that_is_not_listed_fails_the_check(fake, capsys):
    past = SPEC.rows["clk_to_q_tt"].max + 0.5                        # just past the row's limit
    _, path = fake(values={("clk_to_q_tt", "tt:1.8:27"): past})
    assert run_check(path) == 1
    out = capsys.readouterr().out
    assert (f"NOT LISTED: conventional clk_to_q_tt (schematic) at tt:1.8:27: {past:g} ps, "
            f"limit {SPEC.rows['clk_to_q_tt'].limit_text()}") in out
    assert "CHECK FAIL:" in out and "1 unmet line(s) not listed" in out


def test_a_failing_figure_that_is_listed_passes_and_is_counted_unmet(fake, capsys):
    past = SPEC.rows["clk_to_q_tt"].max + 0.5
    _, path = fake(values={("clk_to_q_tt", "tt:1.8:27"): past},
                   entries=[entry("clk_to_q_tt", ["tt:1.8:27"], [past])])
    assert run_check(path) == 0
    out = capsys.readouterr().out
    assert "1 unmet and listed, 0 unmet and NOT listed, 0 stale" in out
    assert "CHECK PASS:" in out and "1 unmet (each listed in" in out


def test_a_listed_entry_that_now_passes_fails_as_stale(fake, capsys):
    limit = SPEC.rows["clk_to_q_tt"].max
    _, path = fake(values={("clk_to_q_tt", "tt:1.8:27"): limit - 0.5},      # just inside: met
                   entries=[entry("clk_to_q_tt", ["tt:1.8:27"], [limit + 0.5])])
    assert run_check(path) == 1
    out = capsys.readouterr().out
    assert (f"STALE: conventional clk_to_q_tt (schematic) at tt:1.8:27: {limit - 0.5:g} ps meets "
            f"{SPEC.rows['clk_to_q_tt'].limit_text()}") in out
    assert "1 stale entry" in out


def test_a_min_limit_just_past_fails_and_just_inside_passes(fake, capsys):
    low = SPEC.rows["bias_psrr"].min
    _, path = fake(values={("bias_psrr", "ss:1.62:125"): low - 0.1})
    assert run_check(path) == 1
    assert f"NOT LISTED: dicml_bias bias_psrr (schematic) at ss:1.62:125: {low - 0.1:g} dB" in capsys.readouterr().out
    _, path = fake(values={("bias_psrr", "ss:1.62:125"): low + 0.1})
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
    text = draft.read_text().replace('"TODO: the engineering cause, one line"', "slow corner").replace("issue: 0", "issue: 27")
    draft.write_text(text)
    (e,) = unmet.load(draft)
    assert (e.row, e.corners, e.measured) == ("clk_to_q_ss", ("ss:1.62:125",), (95.0,))


# --- the clock drive ------------------------------------------------------------------------------

def test_every_latch_bench_gets_the_real_clock_by_default_and_the_ideal_one_on_request(fake, capsys):
    f, path = fake()
    assert run_check(path) == 0
    assert set(f.clocks) == set(check.LATCH_BENCHES) | set(check.TRACKING_BENCHES)
    assert set(f.clocks.values()) == {"real"}
    f, path = fake()
    assert run_check(path, "--clock", "ideal") == 0
    assert set(f.clocks.values()) == {"ideal"}


def test_an_ideal_clock_run_is_a_comparison_that_does_not_hold_the_list(fake, capsys):
    _, path = fake(values={("clk_to_q_tt", "tt:1.8:27"): 60.5})
    assert run_check(path, "--clock", "ideal") == 0
    out = capsys.readouterr().out
    assert "COMPARISON (ideal clock):" in out and "1 unmet under the ideal 10 ps pulse clock" in out
    assert "NOT LISTED" not in out
    assert run_check(path) == 1                    # the same figure under the real drive is held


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
    assert len(f.calls["swing"]) == len(SPEC.rows["diff_swing"].corners) == 13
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

def test_the_committed_list_is_valid_and_prints_three_groups_counts_first(capsys):
    entries = unmet.load()
    g = unmet.groups(entries)
    assert unmet.main([]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == (f"UNMET LIST specs/unmet.yaml: {len(entries)} entries: {len(g['not built'])} not built, "
                      f"{len(g['unmet'])} unmet, {len(g['out of reach'])} out of reach")
    assert [l.split(":")[0] for l in out if not l.startswith("  ")][1:] == ["NOT BUILT", "UNMET", "OUT OF REACH (bound stands)"]
    assert len(out) == 1 + 3 + len(entries)
    for e in unmet.figures(entries):
        assert e.limit == SPEC.rows[e.row].limit_text()


def test_the_committed_list_names_every_unbuilt_part_of_the_brief_and_none_that_exists():
    entries = unmet.load()
    labels = {e.label(): e.issue for e in unmet.groups(entries)["not built"]}
    # the phase-2 blocks, each part its own entry; the sweep; the paper's comparison column
    for block, issue in (("dicml_cml2cmos", 28), ("dicml_quad_div", 29)):
        assert labels[f"{block} circuit"] == issue
    for part in ("layout", "extracted"):
        assert labels[f"dicml_cml2cmos {part}"] == 28 and labels[f"dicml_quad_div {part}"] == 30
    assert labels["conventional bench toggle_sweep"] == 23
    assert labels["comparison_report column paper_45nm"] == 22
    for e in unmet.groups(entries)["not built"]:
        assert not unmet.built(e.part, e.block, e.name), f"{e.label()} exists: drop its not-built entry"


def test_every_recorded_attempt_names_a_commit_of_this_repository():
    import subprocess
    for e in unmet.figures(unmet.load()):
        for a in e.attempts:
            r = subprocess.run(["git", "cat-file", "-e", f"{a.commit}^{{commit}}"], cwd=unmet.ROOT, capture_output=True)
            assert r.returncode == 0, f"{e.block} {e.row} ({e.view}): attempt commit {a.commit} is not in this repository"


def test_a_figure_line_gives_its_best_figure_attempts_and_bound(tmp_path, capsys):
    path = tmp_path / "unmet.yaml"
    path.write_text(yaml.safe_dump({"unmet": [
        not_built(),
        entry("clk_to_q_tt", ["tt:1.8:27"], [63.0], attempts=attempts(2)),                    # best: 61 (attempt 0)
        entry("clk_to_q_ss", ["ss:1.62:125"], [95.0], attempts=attempts(3, 92.0), bound={**BOUND, "best": 91.5}),
    ]}, allow_unicode=True))
    assert unmet.main(["--file", str(path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].endswith("3 entries: 1 not built, 1 unmet, 1 out of reach")
    assert out[1] == "NOT BUILT: 1 (dicml_nokit_cell 1)"
    assert out[2] == "  1. dicml_nokit_cell circuit: a cell the brief names [issue 28]"
    assert out[3] == "UNMET: 1 (conventional 1)"
    assert out[4].startswith("  2. conventional clk_to_q_tt (schematic): tt:1.8:27 63 ps") and out[4].endswith(
        "best 61 ps; 2 attempts; no bound")
    assert out[5] == "OUT OF REACH (bound stands): 1 (conventional 1)"
    assert "; best 91.5 ps; 3 attempts; bound stands (offset_estimate: C_L = 14 fF" in out[6]


# --- the release gate: only entries out of reach may stand ---------------------------------------

@pytest.mark.parametrize("entries, passes", [
    ([], True),
    ([entry("clk_to_q_tt", ["tt:1.8:27"], [61.0], issue=16)], False),                          # no attempt, no bound
    ([entry("clk_to_q_tt", ["tt:1.8:27"], [61.0], attempts=attempts(2))], False),              # two attempts, no bound
    ([entry("clk_to_q_tt", ["tt:1.8:27"], [61.0], attempts=attempts(3))], False),              # three attempts, no bound
    ([entry("clk_to_q_tt", ["tt:1.8:27"], [61.0], attempts=attempts(3), bound=BOUND)], True),  # out of reach
    ([not_built()], False),                                                                     # not built
    ([entry("clk_to_q_tt", ["tt:1.8:27"], [61.0], attempts=attempts(3), bound=BOUND), not_built()], False),
])
def test_the_release_gate_passes_only_entries_out_of_reach(tmp_path, capsys, entries, passes):
    path = tmp_path / "unmet.yaml"
    path.write_text(yaml.safe_dump({"unmet": entries}, allow_unicode=True))
    assert unmet.main(["--file", str(path), "--release-gate"]) == (0 if passes else 1)
    out = capsys.readouterr().out
    if passes:
        assert "RELEASE GATE PASS" in out
    else:
        assert "RELEASE GATE FAIL" in out
        assert ("dicml_nokit_cell circuit (not built)" in out) == any(e["status"] == "not built" for e in entries)
        assert ("conventional clk_to_q_tt (schematic, no bound)" in out) == any("bound" not in e for e in entries
                                                                               if e["status"] == "unmet")


# --- attempts and bounds --------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    ({"attempts": attempts(2), "bound": BOUND}, "bound: a bound stands only on 3 recorded attempts; the entry has 2"),
    ({"bound": BOUND}, "bound: a bound stands only on 3 recorded attempts; the entry has 0"),
    ({"attempts": attempts(3), "bound": {**BOUND, "function": "nokit_bound"}},
     "bound: function: 'nokit_bound' is not a function of dicml/hand.py"),
    ({"attempts": attempts(3), "bound": {**BOUND, "analysis": "too big to fit"}}, "analysis: expected the analysis in numbers"),
    ({"attempts": attempts(3), "bound": {k: v for k, v in BOUND.items() if k != "best"}}, "bound: expected exactly the keys"),
    ({"attempts": attempts(3), "bound": {**BOUND, "best": "good"}}, "'good' is neither a number"),
    ({"attempts": [{"change": "wider", "figure": 60.5, "commit": "HEAD"}]}, "attempts[1]: commit: expected the commit's hash"),
    ({"attempts": [{"change": "wider", "figure": 60.5}]}, "attempts[1]: expected exactly the keys change, figure, commit"),
    ({"attempts": [{"change": "", "figure": 60.5, "commit": "0123abc"}]}, "attempts[1]: change: expected what was changed"),
    ({"attempts": {"change": "wider"}}, "attempts: expected a list"),
])
def test_a_bad_attempt_or_bound_is_refused_naming_the_key(tmp_path, change, message):
    assert message in refused(tmp_path, {**GOOD, **change})


def test_three_attempts_and_a_bound_make_an_entry_out_of_reach(tmp_path):
    path = tmp_path / "unmet.yaml"
    path.write_text(yaml.safe_dump({"unmet": [{**GOOD, "attempts": attempts(3), "bound": BOUND}]}, allow_unicode=True))
    (e,) = unmet.load(path)
    assert e.out_of_reach and len(e.attempts) == 3 and e.bound.function == "offset_estimate"
    assert unmet.blocking([e]) == []


# --- not-built entries --------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    ({"part": "schematic"}, "part 'schematic': expected one of circuit, layout, extracted, bench, column"),
    ({"what": ""}, "what: expected what the part is"),
    ({"block": "Bad Name"}, "block 'Bad Name': expected a cell or topology name"),
    ({"part": "bench"}, "missing key 'name'"),
    ({"part": "bench", "name": ""}, "name '': expected the bench's name"),
    ({"name": "x"}, "unknown key 'name' for a 'not built' entry"),
    ({"row": "diff_swing"}, "unknown key 'row' for a 'not built' entry"),
    ({"issue": 0}, "issue: expected the number of the issue"),
    ({"status": "later"}, "status 'later': expected one of 'unmet', 'not built'"),
])
def test_a_bad_not_built_entry_is_refused_naming_the_key(tmp_path, change, message):
    assert message in refused(tmp_path, {**not_built(), **change})


def test_a_part_listed_twice_is_refused(tmp_path):
    path = tmp_path / "unmet.yaml"
    path.write_text(yaml.safe_dump({"unmet": [not_built(), not_built(what="again")]}, allow_unicode=True))
    with pytest.raises(unmet.UnmetError, match="unmet entry 2: dicml_nokit_cell circuit is listed already in entry 1"):
        unmet.load(path)


def test_a_not_built_entry_of_a_part_that_does_not_exist_holds(fake, capsys):
    _, path = fake(entries=[not_built(), not_built(part="bench", name="nokit_sweep"),
                            not_built(block="comparison_report", part="column", name="nokit_column")])
    assert run_check(path) == 0
    assert "0 stale (built, yet listed as not built)" in capsys.readouterr().out


@pytest.mark.parametrize("part, block, name", [
    ("circuit", "conventional", None),      # a registered topology
    ("layout", "dicml_bias", None),         # a cell `make gds` draws
    ("layout", "dicml_latch_conventional", None),
    ("extracted", "folded", None),
    ("circuit", "dicml_clkbuf", None),      # the clock buffers (issue 14): drawn, and extracted by the check
    ("extracted", "dicml_clkbuf_low", None),
    ("bench", "conventional", "swing"),     # a bench dicml check has
    ("column", "comparison_report", "extracted"),   # a column the report has
])
def test_a_not_built_entry_whose_part_now_exists_fails_the_check_as_stale(fake, capsys, part, block, name):
    extra = {"name": name} if name else {}
    _, path = fake(entries=[not_built(block=block, part=part, **extra)])
    assert run_check(path) == 1
    out = capsys.readouterr().out
    label = f"{block} {part}" + (f" {name}" if name else "")
    assert f"STALE: {label} exists, yet is listed as not built under issue 28" in out
    assert "CHECK FAIL:" in out and "1 built part(s) listed as not built" in out


GOOD = entry("clk_to_q_tt", ["tt:1.8:27"], [61.0])
DROP = object()


@pytest.mark.parametrize("change, message", [
    ({"colour": "red"}, "unknown key 'colour' for a 'unmet' entry"),
    ({"status": DROP}, "status None: expected one of 'unmet', 'not built'"),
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
    ({"measured": ["fast"]}, "measured: 'fast' is neither a number (in ps) nor 'not measured'"),
    ({"limit": "≤45 ps"}, f"is not the spec's limit of clk_to_q_tt ('{SPEC.rows['clk_to_q_tt'].limit_text()}')"),
])
def test_a_bad_entry_is_refused_naming_file_entry_and_key(tmp_path, change, message):
    assert message in refused(tmp_path, {k: v for k, v in {**GOOD, **change}.items() if v is not DROP})


def refused(tmp_path, raw: dict) -> str:
    """The loader's error for a list holding the one entry `raw`; it must name the file and entry 1."""
    path = tmp_path / "unmet.yaml"
    path.write_text(yaml.safe_dump({"unmet": [raw]}, allow_unicode=True))
    with pytest.raises(unmet.UnmetError) as err:
        unmet.load(path)
    assert str(err.value).startswith(f"{path}: unmet entry 1: ")
    return str(err.value)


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
