"""Area: the bounding box of the generated layout (guard rings included), rows area_latch and area_bias.

Not a simulation: the layout is placed and routed from the same Circuit the other benches simulate,
so a size change shows up here too. The GDS is written to build/gds/ as `make gds` does.
"""
from __future__ import annotations

from dicml import BUILD
from dicml.benches.common import Measurement
from dicml.corners import Corner


def _measure(name: str, row: str, corners: list[Corner]) -> list[Measurement]:
    import klayout.db as db
    from dicml.layout import cells
    gds, cell = cells.build(name, BUILD / "gds")
    ly = db.Layout()
    ly.read(str(gds))
    area = cells.area_um2(ly.cell(cell))
    return [Measurement(row, name if row == "area_latch" else cell, str(c), area, "layout",
                        "bounding box incl. guard rings") for c in corners]


def run(topology: str, corners: list[Corner], view: str = "schematic", short: bool = True) -> list[Measurement]:
    return _measure(topology, "area_latch", corners)


def run_bias(corners: list[Corner], view: str = "schematic", short: bool = True) -> list[Measurement]:
    return _measure("dicml_bias", "area_bias", corners)
