"""Issue 27: does every mismatch-bearing device of the extracted netlist draw its own sample, as the
schematic's do? Both views of the conventional latch, the kit's tt_mm models, 40 fixed seeds (the
offset bench's `setseed` + `mc_source` loop): each transistor's threshold voltage is printed per
seed. Every device must move from seed to seed, no two may move together, and the spread of each
device geometry must be the schematic's (a device drawn without mismatch, or with one draw shared
by the fingers of a device, changes the pooled spread or leaves a device still)."""
from __future__ import annotations

import re

import numpy as np
import pytest
from conftest import needs

from dicml import runner
from dicml.benches.common import deck, expand_multipliers
from dicml.circuits.registry import TOPOLOGIES
from dicml.corners import parse_corner

SEEDS = range(100, 140)
BODY = """XD d db ck ckb q qb vbn vdd 0 {name}
VDD vdd 0 1.8
Vd d 0 1.7
Vdb db 0 1.6
Vck ck 0 1.55
Vckb ckb 0 1.15
Vvbn vbn 0 0.75"""


def _mos(subckt: str) -> list[tuple[str, str, float, float]]:
    """(instance, model, w, l) of every MOS line of the subcircuit."""
    out = []
    for line in subckt.splitlines():
        m = re.match(r"(X\S+) .*?(sky130_fd_pr__[np]fet_01v8\S*) .*?\bw=([\d.e+-]+) .*?\bl=([\d.e+-]+)", line)
        if m:
            out.append((m.group(1), m.group(2), float(m.group(3)), float(m.group(4))))
    return out


def _vth_per_seed(name: str, subckt: str, tag: str) -> tuple[list, np.ndarray]:
    devs = _mos(subckt)
    lets = "".join(f"  let v{k} = @m.xd.{x.lower()}.m{model}[vth]\n" for k, (x, model, _, _) in enumerate(devs))
    echo = " ".join(f"$&v{k}" for k in range(len(devs)))
    ctrl = (f"let run = {SEEDS[0]}\nwhile run < {SEEDS[-1] + 1}\n  let s = run\n  setseed $&s\n  mc_source\n  op\n"
            f"{lets}  echo \"VTH $&s {echo}\"\n  let run = run + 1\nend")
    text = deck(f"mismatch draws {name} ({tag})", parse_corner("tt:1.8:27"), subckt, BODY.format(name=name), ctrl,
                mismatch=True)
    r = runner.run([runner.Deck(f"mismatch draws {name} {tag}", text)], progress=False)[0]
    rows = np.array([l.split()[2:] for l in r.stdout.splitlines() if l.startswith("VTH ")], float)
    assert rows.shape == (len(SEEDS), len(devs)), f"{tag}: {rows.shape} draws for {len(devs)} devices"
    return devs, rows


@pytest.fixture(scope="module")
def draws(tmp_path_factory):
    from dicml.layout.cells import build
    from dicml.verify import pex
    c = TOPOLOGIES["conventional"].circuit()
    sch = _vth_per_seed(c.name, expand_multipliers(c.spice()), "schematic")
    d = tmp_path_factory.mktemp("mm_pex")
    gds, top = build("conventional", d)
    r = pex.run_pex(gds, top, gds.with_suffix(".spice"), outdir=d / "out", simulate=False)
    assert r.passed, r.line()
    ext = _vth_per_seed(c.name, r.netlist.read_text(), "extracted")
    return {"schematic": sch, "extracted": ext}


def _problems(devs, v) -> list[str]:
    """What is wrong with the draws: devices whose V_TH does not move over the seeds (no mismatch
    drawn), pairs that move together (one draw shared). 40 independent samples keep |r| over the
    ~400 pairs below ~0.55; a shared draw gives r = 1."""
    out = []
    sd = v.std(axis=0, ddof=1)
    out += [f"{devs[k][0]} does not move (sigma {sd[k]*1e3:.3f} mV)" for k in range(len(devs)) if sd[k] < 0.3e-3]
    with np.errstate(invalid="ignore", divide="ignore"):
        c = np.nan_to_num(np.corrcoef(v.T))
    np.fill_diagonal(c, 0.0)
    a, b = np.nonzero(np.triu(np.abs(c) >= 0.7))
    out += [f"{devs[i][0]} and {devs[j][0]} move together (r = {c[i, j]:.2f})" for i, j in zip(a, b)]
    return out


def test_the_draw_check_catches_a_still_device_and_a_shared_draw():
    """Planted faults on synthetic draws: a device without mismatch, two devices on one draw."""
    rng = np.random.default_rng(3)
    v = 0.8 + 0.01 * rng.standard_normal((len(SEEDS), 4))
    devs = [(f"X{k}", "m", 1.0, 0.15) for k in range(4)]
    assert _problems(devs, v) == []
    still = v.copy()
    still[:, 1] = 0.8
    assert _problems(devs, still) == ["X1 does not move (sigma 0.000 mV)"]
    shared = v.copy()
    shared[:, 3] = shared[:, 2]
    assert _problems(devs, shared) == ["X2 and X3 move together (r = 1.00)"]


@needs("ngspice", "magic", "netgen")
@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_every_device_draws_its_own_sample(draws, view):
    devs, v = draws[view]
    assert _problems(devs, v) == [], view


@needs("ngspice", "magic", "netgen")
def test_extracted_spread_per_geometry_is_the_schematics(draws):
    def pooled(view):
        devs, v = draws[view]
        groups = {}
        for k, (_, _, w, l) in enumerate(devs):
            groups.setdefault((round(w, 3), round(l, 3)), []).append(v[:, k] - v[:, k].mean())
        return {g: (float(np.sqrt(np.mean(np.concatenate(x) ** 2))), len(x)) for g, x in groups.items()}
    s, e = pooled("schematic"), pooled("extracted")
    common = set(s) & set(e)
    assert {(1.875, 0.15), (2.125, 0.15), (2.0, 0.15), (6.5, 1.5)} <= common, sorted(common)
    for g in sorted(common):
        # pooled over 40 seeds x 2-4 devices (>= 80 samples): the spread's sampling error is under 10 %
        assert e[g][0] == pytest.approx(s[g][0], rel=0.25), \
            f"w/l {g}: extracted sigma(V_TH) {e[g][0]*1e3:.2f} mV over {e[g][1]} devices, schematic {s[g][0]*1e3:.2f} mV"
