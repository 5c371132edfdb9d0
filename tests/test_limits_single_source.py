"""Every limit comes from specs/dicml.yaml, through one function per figure (issue 17, item 5).

The toggle test's amplitude limit (toggle.min_pp: 70 % of the diff_swing row's minimum), the hold
test's threshold (half of it) and the toggle test itself (toggle.toggle_errors) exist once, and follow
the spec table: pointed at a spec whose diff_swing minimum differs, they move with it; pointed at a
spec that cannot be read, they raise its SpecError (naming the file) instead of falling back to a
retyped 340 mV. Likewise the kit is found by one pdk_root (dicml.pdk), which release uses.

How the code finds the spec: dicml.spec.load_spec(path=DEFAULT_SPEC), called with no argument by the
benches; DEFAULT_SPEC is bound as the default when spec.py is imported, so the test points the
default argument itself (load_spec.__defaults__) at its file. That reaches every caller, whether it
imported load_spec by name or through the module.
"""
from __future__ import annotations

import numpy as np
import pytest
import yaml

from dicml import pdk, spec as spec_mod
from dicml.benches import hold, line_rejection, supply_current, toggle, vmin
from dicml.spec import DEFAULT_SPEC, SpecError, load_spec

F_CLK = 2e9


def _point_spec_at(monkeypatch, path):
    monkeypatch.setattr(spec_mod.load_spec, "__defaults__", (path,))
    assert load_spec().path == path


def _spec_with_swing_min(tmp_path, new_min: float):
    """A copy of specs/dicml.yaml under tmp_path with diff_swing's min set to new_min (mV)."""
    data = yaml.safe_load(DEFAULT_SPEC.read_text())
    data["rows"]["diff_swing"]["min"] = new_min
    path = tmp_path / "dicml.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False, allow_unicode=True))
    assert load_spec(path).rows["diff_swing"].min == new_min      # still a valid spec
    return path


def _divider_wave(amp: float):
    """±amp divide-by-2 output of a 2 GHz clock, flipping 20 ps after each CK falling edge."""
    per = 1 / F_CLK
    t = np.arange(0, 16e-9, 1e-12)
    k = np.floor((t - per / 2 - 25e-12) / per)
    return t, amp * np.where(k.astype(int) % 2 == 0, 1.0, -1.0)


class _Result:
    """A runner result stand-in: vmin.errors_of reads vout.txt (t, V(Q)-V(QB)) through .file()."""

    def __init__(self, folder, t, v):
        self.path = folder
        np.savetxt(folder / "vout.txt", np.column_stack([t, v]))

    def file(self, name):
        return self.path / name


def test_one_toggle_test_and_one_amplitude_limit():
    """The benches that rely on 'toggles correctly' share toggle.py's test and limit: no copies."""
    for mod in (supply_current, vmin, line_rejection):
        assert mod.toggle_errors is toggle.toggle_errors, mod.__name__
        assert mod.min_pp is toggle.min_pp, mod.__name__
    assert hold.min_pp is toggle.min_pp and hold.KEEP_FRACTION is toggle.KEEP_FRACTION
    row = load_spec().rows["diff_swing"]
    assert toggle.min_pp() == pytest.approx(toggle.KEEP_FRACTION * row.min * 1e-3)
    assert hold.threshold_v() == pytest.approx(toggle.min_pp() / 2)


def test_limits_follow_the_spec_table(tmp_path, monkeypatch):
    row = load_spec().rows["diff_swing"]
    new_min = (row.min + row.max) / 2                      # a valid, stricter minimum than ours
    lim_ours = toggle.min_pp()
    lim_new = toggle.KEEP_FRACTION * new_min * 1e-3
    # a divider whose p-p swing lies between the two limits: passes ours, fails the new one
    t, v = _divider_wave((lim_ours + lim_new) / 4)
    n = 8
    assert toggle.toggle_errors(t, v, F_CLK, 4e-9, n) == 0
    (tmp_path / "ours").mkdir()
    assert vmin.errors_of(_Result(tmp_path / "ours", t, v), n) == 0

    _point_spec_at(monkeypatch, _spec_with_swing_min(tmp_path, new_min))
    assert toggle.min_pp() == pytest.approx(lim_new)
    assert hold.threshold_v() == pytest.approx(lim_new / 2)
    assert toggle.toggle_errors(t, v, F_CLK, 4e-9, n) == n
    (tmp_path / "new").mkdir()
    assert vmin.errors_of(_Result(tmp_path / "new", t, v), n) == n


@pytest.mark.parametrize("case", ["missing", "not_yaml", "no_swing_min"])
def test_an_unreadable_spec_raises_instead_of_falling_back(tmp_path, monkeypatch, case):
    path = tmp_path / "dicml.yaml"
    if case == "not_yaml":
        path.write_text("rows: [unclosed\n")
    elif case == "no_swing_min":
        data = yaml.safe_load(DEFAULT_SPEC.read_text())
        del data["rows"]["diff_swing"]["min"]
        path.write_text(yaml.safe_dump(data, sort_keys=False, allow_unicode=True))
    monkeypatch.setattr(spec_mod.load_spec, "__defaults__", (path,))
    t, v = _divider_wave(0.2)
    for call in (toggle.min_pp, hold.threshold_v, lambda: toggle.toggle_errors(t, v, F_CLK, 4e-9, 4)):
        with pytest.raises(SpecError) as e:
            call()
        assert str(e.value).startswith(f"{path}: "), str(e.value)
    (tmp_path / "r").mkdir()
    with pytest.raises(SpecError, match=str(path)):
        vmin.errors_of(_Result(tmp_path / "r", t, v), 4)
    # the hold test reads its threshold before it simulates: a bad spec stops it at once
    with pytest.raises(SpecError, match=str(path)):
        hold.run("conventional")


def test_release_finds_the_kit_through_dicml_pdk(tmp_path, monkeypatch):
    from dicml import release
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))     # a folder with no sky130A in it
    assert release.pdk_root is pdk.pdk_root
    with pytest.raises(pdk.PdkError) as e:
        release.pdk_root()
    assert "PDK_ROOT" in str(e.value) and "nokit" in str(e.value) and "sky130A" in str(e.value)
