"""The check as one job queue (issue 31): every bench side by side on the runner's one pool gives
exactly the figures the benches give one after another, in the same order."""
from __future__ import annotations

import math

from dicml import check, runner
from dicml.corners import parse_corner
from dicml.spec import load_spec


def _figures(ms):
    return [(m.row, m.corner, None if isinstance(m.value, float) and math.isnan(m.value) else m.value) for m in ms]


def test_side_by_side_gives_the_figures_one_after_another_gives(tmp_path, monkeypatch):
    spec = load_spec()
    only = [parse_corner("tt:1.8:27")]
    jobs = [("conventional", check.selected({"swing", "clk_to_q"}, with_latch=True, with_bias=False)),
            ("boosted", check.selected({"swing", "clk_to_q"}, with_latch=True, with_bias=False)),
            (None, check.selected({"bias_loop"}, with_latch=False, with_bias=True))]
    got = {}
    before = runner.pool().finished
    for way in (False, True):
        # each way simulates from scratch: its own cache folder
        monkeypatch.setattr(runner, "SIM_DIR", tmp_path / f"sim-{way}")
        got[way] = check.run_all(spec, jobs, "schematic", True, only, side_by_side=way)
    assert [len(ms) for ms in got[True]] == [len(ms) for ms in got[False]] and all(got[True])
    for a, b in zip(got[True], got[False]):
        assert _figures(a) == _figures(b)
    # and the decks of both ways went through the one pool, which counted them
    busy, wall, eff = runner.pool().efficiency()
    ran = runner.pool().finished - before
    assert ran >= 2 * sum(len(ms) > 0 for ms in got[True]) and ran % 2 == 0 and busy > 0 and 0 < eff


def test_progress_counts_over_the_whole_run(tmp_path, monkeypatch, capsys):
    """Two run() calls from two benches count on one k/N."""
    monkeypatch.setattr(runner, "SIM_DIR", tmp_path / "sim")
    pool = runner.pool()
    before = pool.finished
    deck = ("* probe\nR1 a 0 1k\nI1 0 a 1m\n.control\nset num_threads=1\nop\nlet va = v(a)\nprint va\n"
            ".endc\n.end\n")
    runner.run([runner.Deck("probe a", deck)], use_cache=False)
    runner.run([runner.Deck("probe b", deck.replace("1k", "2k"))], use_cache=False)
    err = capsys.readouterr().err
    assert f"[{before + 1}/" in err and f"[{before + 2}/" in err
