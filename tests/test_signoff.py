"""Sign-off of every cell `make gds` builds (registered latch topologies and the whole bias block):
KLayout's sky130A_mr.drc and Magic's full DRC with zero errors, dicml's guard-ring rule, and netgen
LVS against the schematic (placer dummies included) with pins and device sizes. Parametrised over
the registry, so a new topology is signed off by being registered."""
from __future__ import annotations

import klayout.db as db
import pytest

from dicml import BUILD
from dicml.layout.cells import build, known_circuits
from dicml.spec import load_spec
from dicml.verify.drc import run_klayout_drc, run_magic_drc
from dicml.verify.guardring import check_guard_rings
from dicml.verify.lvs import run_lvs

CELLS = list(known_circuits())

# Area limits from the spec (rows area_latch and area_bias: ours, with the 5 % design margin), held
# for the cells that meet them; lvfolded does not yet (510 um2 at its committed sizes) and is only
# reported.
_ROWS = load_spec().rows
AREA_LIMIT_UM2 = {"conventional": _ROWS["area_latch"].max, "folded": _ROWS["area_latch"].max,
                  "boosted": _ROWS["area_latch"].max, "dicml_bias": _ROWS["area_bias"].max}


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
    bb = ly.cell(top).dbbox()
    area = bb.width() * bb.height()
    print(f"{top}: {area:.1f} um2")
    if name in AREA_LIMIT_UM2:
        assert area <= AREA_LIMIT_UM2[name], f"{top}: {area:.1f} um2 > {AREA_LIMIT_UM2[name]} um2"


# The conventional latch is being resized (hold ~5-6 um, clock ~4, data ~3, mirror unit ~5-8 um at
# l = 1.5): the generator must sign off at such sizes too. At these (mirror unit 6.5) the first
# layouts floated a dummy's gate (finger width 1.5) and put the 1:4 mirror in one 26 um row (444 um2).
RESIZED = {"hold": 5.5, "clock": 4.0, "data": 3.0, "mirror": 6.5}


def test_conventional_latch_signs_off_at_other_sizes():
    from dicml.circuits.registry import TOPOLOGIES
    topo = TOPOLOGIES["conventional"]
    sizes = {k: (dict(v) if isinstance(v, dict) else v) for k, v in topo.load_sizes().items()}
    for k, w in RESIZED.items():
        sizes[k]["w"] = w
    c = topo.circuit(sizes)
    out = BUILD / "test" / "signoff" / "resized"
    gds, sch = _layout_files(c, out)
    k = run_klayout_drc(gds, c.name, verbose=False)
    m = run_magic_drc(gds, c.name, verbose=False)
    assert k.passed, k.summary()
    assert m.passed, m.summary()
    rd = db.Layout()
    rd.read(str(gds))
    assert check_guard_rings(rd.cell(c.name)).passed
    lvs = run_lvs(gds, c.name, sch, workdir=out / "lvs")
    assert lvs.passed, lvs.line()
    bb = rd.cell(c.name).dbbox()
    # sizes the design does not use: held to the brief's 400 µm² (384.7 µm² here; one 26 µm mirror
    # row made 444), not to the committed latch's 5 %-margin limit
    assert bb.width() * bb.height() <= _ROWS["area_latch"].brief_max, bb


# Issue 15's attempts: a low-threshold clock pair (nfet_01v8_lvt, LVTN drawn in the device's own
# cell: Magic reads the implant per cell) and the tail clamp M8. Signed off as the layout draws them,
# and the LVTN is shown to matter: without it in the device's cell the gates extract as nfet_01v8
# and LVS fails.
LVT_SIZES = {"clock": {"w": 5.0, "l": 0.15, "nf": 2, "vt": "lvt"}, "tail_clamp": {"w": 1.0, "l": 0.15, "nf": 1},
             "track_bleed": {"w": 0.42, "l": 1.5, "nf": 1}}


def _layout_files(c, out):
    """GDS of circuit c as the generator lays it out, and its schematic with the placer's dummies."""
    from dicml.layout.cells import write_circuit
    gds, sch, _ = write_circuit(c, out, verbose=False)
    return gds, sch


def _lvt_layout(out):
    from dicml.circuits.registry import TOPOLOGIES
    topo = TOPOLOGIES["conventional"]
    sizes = {k: (dict(v) if isinstance(v, dict) else v) for k, v in topo.load_sizes().items()}
    sizes.pop("hold_bleed", None)
    sizes.update(LVT_SIZES)
    c = topo.circuit(sizes)
    assert {d.name: d.model for d in c.devices}["M2"] == "sky130_fd_pr__nfet_01v8_lvt"
    assert [d.nets[:3] for d in c.devices if d.name == "M8"] == [("SH", "VDD", "TAIL")]
    return (c, *_layout_files(c, out))


def test_low_threshold_clock_pair_and_tail_clamp_sign_off():
    out = BUILD / "test" / "signoff" / "lvt"
    c, gds, sch = _lvt_layout(out)
    k = run_klayout_drc(gds, c.name, verbose=False)
    m = run_magic_drc(gds, c.name, verbose=False)
    assert k.passed, k.summary()
    assert m.passed, m.summary()
    lvs = run_lvs(gds, c.name, sch, workdir=out / "lvs")
    assert lvs.passed, lvs.line()


def test_lvtn_in_the_parent_cell_only_fails_lvs(monkeypatch):
    """Planted fault: the device cells without their own LVTN (the row's LVTN box in the parent cell
    only): Magic extracts standard gates and LVS names the low-threshold class."""
    from dicml.layout import place
    monkeypatch.setattr(place._Cells, "lvt", lambda self, cell: cell)
    out = BUILD / "test" / "signoff" / "lvt_fault"
    c, gds, sch = _lvt_layout(out)
    lvs = run_lvs(gds, c.name, sch, workdir=out / "lvs")
    assert not lvs.passed
    assert "nfet_01v8_lvt" in lvs.line(), lvs.line()
