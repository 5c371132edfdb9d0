"""Sign-off of every cell `make gds` builds (registered latch topologies and the whole bias block):
KLayout's sky130A_mr.drc and Magic's full DRC with zero errors, dicml's guard-ring rule, and netgen
LVS against the schematic (placer dummies included) with pins and device sizes. Parametrised over
the registry, so a new topology is signed off by being registered."""
from __future__ import annotations

import klayout.db as db
import pytest

from dicml import BUILD
from dicml.layout.cells import build, known_circuits
from dicml.verify.drc import run_klayout_drc, run_magic_drc
from dicml.verify.guardring import check_guard_rings
from dicml.verify.lvs import run_lvs

CELLS = list(known_circuits())


def test_every_topology_and_the_bias_block_are_signed_off():
    from dicml.circuits.registry import TOPOLOGIES
    assert set(TOPOLOGIES) <= set(CELLS) and "dicml_bias" in CELLS


@pytest.mark.parametrize("name", CELLS)
def test_cell_is_drc_and_lvs_clean(name):
    out = BUILD / "test" / "signoff"
    gds, top = build(name, out)
    k = run_klayout_drc(gds, top, verbose=False)
    m = run_magic_drc(gds, top, verbose=False)
    assert k.passed, k.summary()
    assert m.passed, m.summary()
    ly = db.Layout()
    ly.read(str(gds))
    assert check_guard_rings(ly.cell(top)).passed
    lvs = run_lvs(gds, top, gds.with_suffix(".spice"), workdir=out / "lvs" / top)
    assert lvs.passed, lvs.line()
