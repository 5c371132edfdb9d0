"""Runs that cannot disturb each other (issue 17): the project's own HOME for every tool, one thread
per ngspice, one run folder per worker published by one rename, runs ordered by count, not time."""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from dicml import ROOT, runner, tools
from dicml.benches.common import THREADS

# a diode at 1 mA: its forward voltage moves about -2 mV/K, so a start-up file that sets another
# temperature moves the printed figure by ~0.2 V
PROBE = """* spiceinit probe
D1 a 0 dmod
.model dmod d is=1e-14
I1 0 a 1m
.control
{threads}
op
let va = v(a)
print va
.endc
.end
"""
PLANT = "option temp=150\n"


def _va(text: str) -> float:
    """The probe's printed figure."""
    return float(re.search(r"^va\s*=\s*(\S+)", text, re.M).group(1))


def _bare_ngspice(deck: Path, home: Path) -> float:
    """ngspice as a user would call it, with `home` as HOME: the control that the plant works."""
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                       env={**os.environ, "HOME": str(home)})
    return _va(p.stdout)


def test_a_planted_spiceinit_in_home_changes_no_figure(tmp_path, monkeypatch):
    text = PROBE.format(threads=THREADS)
    clean_home, planted_home = tmp_path / "clean", tmp_path / "planted"
    clean_home.mkdir()
    planted_home.mkdir()
    (planted_home / ".spiceinit").write_text(PLANT)
    (tmp_path / "bare").mkdir()
    deck = tmp_path / "bare" / "probe.sp"
    deck.write_text(text)
    v_clean, v_planted = _bare_ngspice(deck, clean_home), _bare_ngspice(deck, planted_home)
    assert abs(v_planted - v_clean) > 0.1, (v_clean, v_planted)   # the plant would change the figure
    # the runner, started from the planted HOME, gives the clean figure
    monkeypatch.setenv("HOME", str(planted_home))
    monkeypatch.setattr(runner, "SIM_DIR", tmp_path / "sim")
    res = runner.run([runner.Deck("spiceinit probe", text)], use_cache=False, progress=False)[0]
    assert res.value("va") == pytest.approx(v_clean, abs=1e-6)
    # and so does the PEX/release entry point
    (tmp_path / "own").mkdir()
    own = tmp_path / "own" / "probe.sp"
    own.write_text(text)
    out = tools.run_ngspice(own).stdout
    assert _va(out) == pytest.approx(v_clean, abs=1e-6)
    # a .spiceinit beside the deck is not read either (ngspice -n)
    (tmp_path / "own" / ".spiceinit").write_text(PLANT)
    out = tools.run_ngspice(own).stdout
    assert _va(out) == pytest.approx(v_clean, abs=1e-6)


def test_tool_env_points_home_and_config_into_the_run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", "/nonexistent-user-home")
    monkeypatch.setenv("SPICE_SCRIPTS", "/somewhere")
    env = tools.tool_env(tmp_path / "run")
    for key in ("HOME", "XDG_CONFIG_HOME", "XDG_CACHE_HOME", "XDG_DATA_HOME", "MPLCONFIGDIR"):
        assert Path(env[key]).is_relative_to(tmp_path / "run"), key
    assert "SPICE_SCRIPTS" not in env and env["OMP_NUM_THREADS"] == "1"
    assert Path(env["PDK_ROOT"], env["PDK"]).is_dir() and env["PDK"] == "sky130A"
    # matplotlib, inside our own process, keeps its files under build/
    assert Path(os.environ["MPLCONFIGDIR"]).is_relative_to(ROOT / "build")


def test_a_deck_without_one_thread_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "SIM_DIR", tmp_path / "sim")
    with pytest.raises(tools.ToolError, match="no 'set num_threads=1' line"):
        runner.run([runner.Deck("no threads", PROBE.format(threads=""))], use_cache=False, progress=False)
    deck = tmp_path / "probe.sp"
    deck.write_text(PROBE.format(threads="* set num_threads=1 (a comment is not the line)"))
    with pytest.raises(tools.ToolError, match="no 'set num_threads=1' line"):
        tools.run_ngspice(deck)


def test_the_deck_builders_outside_the_benches_have_one_thread(tmp_path):
    """The PEX operating point and the release test bench write their decks themselves."""
    from dicml.release.symbol import divider_schematic
    from dicml.verify.pex import op_deck
    assert THREADS in op_deck("x", ["VDD", "VSS", "Q"], tmp_path / "x.spice").splitlines()
    sch = divider_schematic("cell", ["D", "DB", "CK", "CKB", "Q", "QB", "VBN", "VDD", "VSS"], "cell.spice",
                            vdd=1.8, clock_cm=1.5, data_cm=1.7)
    assert THREADS in sch


def test_ngspice_is_started_only_by_the_two_entry_points():
    """Every ngspice the project starts goes through dicml.runner or dicml.tools.run_ngspice (both
    refuse a deck without the thread line); no other module calls the binary."""
    callers = []
    for path in (ROOT / "dicml").rglob("*.py"):
        for k, line in enumerate(path.read_text().splitlines(), 1):
            if re.search(r"""["']ngspice["']\s*,|["']ngspice -""", line) and path.name != "tools.py":
                callers.append(f"{path.relative_to(ROOT)}:{k}: {line.strip()}")
    assert callers == [], callers


# --- one run folder per worker, published by one rename ------------------------------------------

def test_publish_keeps_the_winners_folder_and_drops_the_losers(tmp_path):
    cache = tmp_path / "sim" / "abc"
    winner = tmp_path / "sim" / "abc.w1"
    loser = tmp_path / "sim" / "abc.w2"
    for d, mark in ((winner, "winner"), (loser, "loser")):
        d.mkdir(parents=True)
        (d / "ok").write_text("")
        (d / "stdout.txt").write_text(mark)
    assert runner.publish(winner, cache) == cache
    assert runner.publish(loser, cache) == cache                # the first one in stays
    assert (cache / "stdout.txt").read_text() == "winner" and not loser.exists()


def test_publish_moves_an_unfinished_leftover_aside(tmp_path):
    cache = tmp_path / "sim" / "abc"
    (cache).mkdir(parents=True)
    (cache / "deck.sp").write_text("killed before it finished: no ok")
    work = tmp_path / "sim" / "abc.w1"
    work.mkdir()
    (work / "ok").write_text("")
    assert runner.publish(work, cache) == cache and (cache / "ok").exists()
    assert any(p.name.startswith("abc.stale.") for p in (tmp_path / "sim").iterdir())


RACE = """
import sys
from pathlib import Path
from dicml import runner
runner.SIM_DIR = Path(sys.argv[1])
r = runner.run([runner.Deck("race", Path(sys.argv[2]).read_text())], progress=False)[0]
print("RESULT", r.value("va"), r.folder)
"""


def test_the_same_deck_from_two_processes_both_get_the_result(tmp_path):
    """Two processes start the same (slow enough) deck at once: both get its figure, and one
    finished folder stays in the cache."""
    text = PROBE.format(threads=THREADS).replace("op\n", "tran 1n 20u\nop\n")
    deck = tmp_path / "race.sp"
    deck.write_text(text)
    sim = tmp_path / "sim"
    procs = [subprocess.Popen([sys.executable, "-c", RACE, str(sim), str(deck)], stdout=subprocess.PIPE,
                              stderr=subprocess.PIPE, text=True, cwd=ROOT) for _ in range(2)]
    outs = [p.communicate() for p in procs]
    assert all(p.returncode == 0 for p in procs), outs
    results = [re.search(r"^RESULT (\S+) (\S+)$", o, re.M) for o, _ in outs]
    assert all(results), outs
    assert results[0].group(1) == results[1].group(1)
    key = runner.Deck("race", text).key
    assert {Path(m.group(2)) for m in results} == {sim / key}     # both read the one published folder
    assert (sim / key / "ok").exists()
    assert not [p for p in sim.iterdir() if p.name.startswith(f"{key}.") and "stale" not in p.name]


# --- runs ordered by count, never by a file's time --------------------------------------------------

def test_the_report_takes_the_later_run_by_its_number_not_its_file_time(tmp_path, monkeypatch):
    from dicml import check, report
    monkeypatch.setattr(check, "BUILD", tmp_path)
    monkeypatch.setattr(report, "BUILD", tmp_path)
    line = {"block": "conventional", "row": "clk_to_q_tt", "corner": "tt:1.8:27", "value": 50.0}
    first = check.save([{**line, "value": 50.0}], "check-extracted-zz-first")
    second = check.save([{**line, "value": 55.0}], "check-extracted-aa-second")
    os.utime(first, (2_000_000_000, 2_000_000_000))             # the earlier run's file looks newer
    os.utime(second, (1_000_000_000, 1_000_000_000))
    assert [l["value"] for l in report.load_lines("extracted")] == [55.0]
    assert json.loads(second.read_text())[0]["run_seq"] == json.loads(first.read_text())[0]["run_seq"] + 1


# --- two runs on one cell wait for each other ---------------------------------------------------------

TRY_LOCK = """
import fcntl, sys
with open(sys.argv[1], "w") as f:
    try:
        fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
        print("GOT")
    except BlockingIOError:
        print("BUSY")
"""


def test_a_cell_lock_makes_a_second_run_on_the_same_cell_wait(tmp_path, monkeypatch):
    import dicml
    monkeypatch.setattr(dicml, "BUILD", tmp_path)
    lock = tmp_path / "locks" / "lvs-cellx.lock"

    def other() -> str:
        return subprocess.run([sys.executable, "-c", TRY_LOCK, str(lock)], capture_output=True, text=True).stdout.strip()

    with tools.cell_lock("lvs", "cellx"):
        assert other() == "BUSY"                    # another process must wait for this cell
        with tools.cell_lock("lvs", "cellx"):       # re-entrant in this thread (check_fault -> plant)
            pass
        assert other() == "BUSY"
        with tools.cell_lock("lvs", "celly"):       # another cell does not wait
            pass
    assert other() == "GOT"


def test_verification_steps_and_layout_take_the_cell_lock():
    from dicml import faults
    from dicml.layout import cells
    from dicml.verify import drc, lvs, pex
    for fn in (drc.run_klayout_drc, drc.run_magic_drc, lvs.run_lvs, pex.run_pex):
        assert getattr(fn, "__wrapped__", None) is not None, fn.__name__      # tools.locked
    import inspect
    assert 'cell_lock("gds"' in inspect.getsource(cells.build)
    assert 'cell_lock("fault"' in inspect.getsource(faults.plant)
    assert 'cell_lock("fault"' in inspect.getsource(faults.check_fault)
