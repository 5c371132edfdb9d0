"""No release is cut while specs/unmet.yaml holds an entry that is not built or has no bound (only an
entry out of reach may stand); `--review` builds the views anyway and says it is not a release."""
from pathlib import Path

import pytest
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


def _entry(n_attempts=0, bound=False):
    e = {"status": "unmet", "block": "conventional", "row": ROW, "view": "extracted", "corners": ["tt:1.8:27"],
         "measured": [61.0], "limit": load_spec().rows[ROW].limit_text(), "why": "planted for the test", "issue": 27}
    if n_attempts:
        e["attempts"] = [{"change": f"try {k}", "figure": 61.0 - 0.1 * k, "commit": "443fa08"} for k in range(n_attempts)]
    if bound:
        e["bound"] = {"analysis": "14 fF on the driving output puts clock-to-Q at 70 ps", "function": "offset_estimate",
                      "best": 60.8}
    return e


def _not_built():
    return {"status": "not built", "block": "dicml_cml2cmos", "part": "circuit", "what": "the converter", "issue": 28}


def _release(tmp_path):
    return release_main(["--topology", "conventional", "--no-sim", "--gds-dir", str(tmp_path / "nogds"),
                         "--out", str(tmp_path / "out")])


@pytest.mark.parametrize("entries, names", [
    ([_entry(2)], "conventional clk_to_q_tt (extracted): tt:1.8:27 61 ps"),       # two attempts, no bound
    ([_entry(3)], "conventional clk_to_q_tt (extracted): tt:1.8:27 61 ps"),       # three attempts, no bound
    ([_not_built()], "dicml_cml2cmos circuit: the converter [issue 28]"),        # not built
    ([_entry(3, bound=True), _not_built()], "dicml_cml2cmos circuit: the converter [issue 28]"),
])
def test_release_refuses_an_entry_not_built_or_without_a_bound(tmp_path, monkeypatch, capsys, entries, names):
    monkeypatch.setattr(unmet, "UNMET", _list(tmp_path, entries))
    assert _release(tmp_path) == 1
    out = capsys.readouterr().out
    assert names in out
    assert "RELEASE FAIL: specs/unmet.yaml holds 1 entry not built or without a bound" in out
    assert not (tmp_path / "out").exists()          # nothing was built


def test_three_attempts_and_a_bound_let_the_release_through_the_gate(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(unmet, "UNMET", _list(tmp_path, [_entry(3, bound=True)]))
    # past the gate it stops at the next prerequisite (no GDS here): the gate did not stop it
    assert _release(tmp_path) == 2 and "missing prerequisite" in capsys.readouterr().err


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
    assert "-m dicml unmet --release-gate" in mk
    assert "review-views:" in mk and "--review" in mk
