"""Planted faults (issue 7): every fault is planted into a copy under build/faults/<name>/ and the
named check fails on it with the expected reason, while the same check passes on the clean design
in the same run. Runs the same code as `make faults` (dicml.faults), one fault per parameter.

The two halves are separate tests so a red result says which side is wrong:
  test_fault_caught[...]       the check FAILS on the planted fault, with the expected reason;
  test_clean_passes[...]       the same check PASSES on the clean design (a design that misses its
                               spec fails here, not in the fault test).
"""
from __future__ import annotations

import hashlib
import os
import re
from pathlib import Path

import pytest
from conftest import require_pdk, require_tool

from dicml import faults

REPO = Path(__file__).resolve().parents[1]
TOOLS = {
    "tail_half_width": ("ngspice",),
    "cross_coupled_open": ("magic", "netgen", "ngspice"),
    "output_short_vdd": ("magic", "netgen", "ngspice"),
    "poly_spacing": ("klayout",),
    "guard_ring_deleted": (),
}
TOP = os.environ.get("DICML_FAULT_TOP", "conventional")

# the checks each fault must be caught by (exactly these, in this order)
CHECKS = {
    "tail_half_width": ["spec diff_swing", "spec toggle_2ghz", "spec clk_to_q_tt"],
    "cross_coupled_open": ["LVS", "hold test (PEX)"],
    "output_short_vdd": ["LVS", "spec diff_swing (PEX)"],
    "poly_spacing": ["KLayout DRC"],
    "guard_ring_deleted": ["guard-ring rule"],
}

_results: dict[str, list] = {}


def _sources_digest() -> str:
    h = hashlib.sha256()
    for p in sorted((REPO / "designs").glob("*.yaml")) + sorted((REPO / "dicml").rglob("*.py")):
        h.update(p.read_bytes())
    return h.hexdigest()


def rows_of(name: str):
    require_pdk()
    for tool in TOOLS[name]:
        require_tool(tool)
    if name not in _results:
        before = _sources_digest()
        p = faults.plant(name, TOP)
        assert _sources_digest() == before, "planting changed a source file"
        for f in (p.gds, p.sizes):
            if f is not None:
                assert faults.FAULT_DIR / name in f.parents, f"{f} is not under build/faults/{name}/"
        _results[name] = faults.check_fault(name, TOP, p)
    return _results[name]


@pytest.mark.parametrize("name", faults.FAULTS)
def test_fault_caught(name):
    rows = rows_of(name)
    assert [r.check for r in rows] == CHECKS[name]
    for r in rows:
        if not r.required:      # shown in the table only (dicml.faults.INFORMATIONAL says why)
            assert re.match(r"^\S+ [-\d.e+]+ ", r.fault_detail), r.fault_detail     # but measured
            continue
        assert r.fault_failed, f"{name}: {r.check} passed on the fault: {r.fault_detail}"
        pat = faults.EXPECTED[(name, r.check)]
        assert re.search(pat, r.fault_detail), f"{name}: {r.check}: reason {r.fault_detail!r} !~ {pat!r}"


@pytest.mark.parametrize("name", faults.FAULTS)
def test_clean_passes(name):
    rows = rows_of(name)
    for r in rows:
        if not r.required:
            continue
        assert r.clean_passed, f"{name}: {r.check} fails on the CLEAN design: {r.clean_detail}"


def test_expected_reasons_named():
    """The reasons the faults must produce, spelled out (the table in dicml.faults is what runs)."""
    E = faults.EXPECTED
    assert re.search(E[("poly_spacing", "KLayout DRC")], "DRC FAIL x: 1 violations (poly.2 x1)")
    assert not re.search(E[("poly_spacing", "KLayout DRC")], "DRC FAIL x: 1 violations (poly.1a x1)")
    g = E[("guard_ring_deleted", "guard-ring rule")]
    assert re.search(g, "GUARDRING FAIL c: c: GR.1 substrate ring: left side open at x<0.125 y=1..6")
    assert not re.search(g, "GUARDRING FAIL c: d: GR.1 substrate ring: left side open at x<0.125 y=1..6")
    assert re.search(E[("output_short_vdd", "LVS")], "LVS FAIL c: top level cell failed pin matching; pin "
                     "mismatch: schematic pins not ports in layout (unlabelled, or shorted to another pin): VDD")
    assert re.search(E[("cross_coupled_open", "hold test (PEX)")],
                     "HOLD FAIL c tt:1.8:27 (extracted): state + lost: Q-QB changed sign")
    from dicml.spec import load_spec
    rows = load_spec().rows
    swing, c2q = rows["diff_swing"].limit_text(), rows["clk_to_q_tt"].limit_text()
    assert re.search(E[("tail_half_width", "spec diff_swing")], f"diff_swing 165.2 mV outside {swing} (tt)")
    assert re.search(E[("tail_half_width", "spec clk_to_q_tt")], f"clk_to_q_tt 178.5 ps outside {c2q} (tt)")
    # a verdict against another limit (the brief's, before the 5 % margin) is not the expected reason
    assert not re.search(E[("tail_half_width", "spec diff_swing")], "diff_swing 165.2 mV outside 340..460 mV (tt)")
    assert not re.search(E[("tail_half_width", "spec clk_to_q_tt")], "clk_to_q_tt 178.5 ps outside ≤60 ps (tt)")
    assert re.search(E[("tail_half_width", "spec toggle_2ghz")], "toggle_2ghz 16 errors outside ≤0 errors (tt)")
    assert not re.search(E[("tail_half_width", "spec toggle_2ghz")], "toggle_2ghz 0 errors within ≤0 errors")
    # every required check has an expected reason; only the documented ones are informational
    assert faults.INFORMATIONAL <= set(E)


def test_table_and_verdicts():
    ok = faults.CheckRow("f", "c", "e", True, "", True, True, "")
    clean_bad = faults.CheckRow("f", "c", "e", False, "", True, True, "")
    missed = faults.CheckRow("f", "c", "e", True, "", False, False, "")
    assert ok.caught and not clean_bad.caught and not missed.caught
    t = faults.format_table([ok, clean_bad, missed])
    assert "CAUGHT" in t and "clean design fails" in t and "MISSED" in t
    assert t.splitlines()[0].split()[:2] == ["fault", "check"]
