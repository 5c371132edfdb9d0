"""No release is cut while specs/unmet.yaml holds an entry; `--review` builds the views anyway and
says it is not a release."""
from pathlib import Path

import yaml

from dicml import unmet
from dicml.release.__main__ import main as release_main
from dicml.spec import load_spec

REPO = Path(__file__).resolve().parents[1]
ROW = "clk_to_q_tt"


def _list(tmp_path, entries):
    path = tmp_path / "unmet.yaml"
    path.write_text(yaml.safe_dump({"unmet": entries}, allow_unicode=True))
    return path


def _entry():
    return {"block": "conventional", "row": ROW, "view": "extracted", "corners": ["tt:1.8:27"], "measured": [61.0],
            "limit": load_spec().rows[ROW].limit_text(), "why": "planted for the test", "issue": 13}


def test_release_refuses_while_the_list_holds_an_entry(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(unmet, "UNMET", _list(tmp_path, [_entry()]))
    rc = release_main(["--topology", "conventional", "--no-sim", "--gds-dir", str(tmp_path / "nogds"),
                       "--out", str(tmp_path / "out")])
    out = capsys.readouterr().out
    assert rc == 1
    assert "conventional clk_to_q_tt (extracted): tt:1.8:27 61 ps" in out
    assert "RELEASE FAIL: specs/unmet.yaml holds 1 entry" in out
    assert not (tmp_path / "out").exists()          # nothing was built


def test_review_builds_past_the_gate_and_is_not_a_release(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(unmet, "UNMET", _list(tmp_path, [_entry()]))
    # past the gate it stops at the next prerequisite (no GDS here): the gate did not stop it
    rc = release_main(["--topology", "conventional", "--no-sim", "--review", "--gds-dir", str(tmp_path / "nogds"),
                       "--out", str(tmp_path / "out")])
    assert rc == 2 and "missing prerequisite" in capsys.readouterr().err
    assert release_main(["--topology", "conventional", "--review", "--copy-to", str(tmp_path / "rel")]) == 2


def test_an_empty_list_lets_the_release_through_the_gate(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(unmet, "UNMET", _list(tmp_path, []))
    rc = release_main(["--topology", "conventional", "--no-sim", "--gds-dir", str(tmp_path / "nogds"),
                       "--out", str(tmp_path / "out")])
    assert rc == 2 and "missing prerequisite" in capsys.readouterr().err


def test_make_release_checks_the_list_before_it_builds_anything():
    mk = (REPO / "mk" / "release.mk").read_text()
    assert "release: venv release-unmet release-gds" in mk
    assert "-m dicml unmet --require-empty" in mk
    assert "review-views:" in mk and "--review" in mk
