"""Topology registry: name -> how to build it, where its committed sizes live, and the bench stimulus
common modes it wants. Tests and benches iterate over TOPOLOGIES, so a new topology is tested by
registering it here.

Roles on devices (Device.role), for layout: 'tail', 'clock', 'data', 'hold', 'load', 'bias_mirror',
plus 'mirror', 'fold_tail', 'equalizer' (folded types), 'boost' (boosted) and 'bleed' (conventional's
hold keep-alive). Devices with the same
role and size are one matched group (pairs -> common centroid with dummies).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import yaml

from dicml import ROOT
from dicml.circuits import latches
from dicml.circuits.netlist import Circuit

DESIGNS = ROOT / "designs"
# Nominal single-ended swing Iss·RL (V); the data common mode of a CML stage is VDD - swing/2 per side
# average, i.e. VDD - Vswing_diff/4 (paper eq. 5).
SWING_SE = 0.2


def data_cm_default(vdd: float) -> float:
    return vdd - SWING_SE / 2


@dataclass(frozen=True)
class Topology:
    name: str
    build: Callable[[dict], Circuit]
    clock_cm: Callable[[float], float]
    data_cm: Callable[[float], float] = data_cm_default
    description: str = ""
    vbn_check: bool = True      # hold circuit() to the VBN contract (off only for planted faults)
    # the clock buffer (dicml.circuits.clkbuf) that drives its clock pins in every bench by default:
    # its output common mode is the one clock_cm names (clock_cm drives the ideal clock, --clock ideal)
    clock_buffer: str = "dicml_clkbuf"

    @property
    def sizes_path(self) -> Path:
        return DESIGNS / f"{self.name}.yaml"

    def load_sizes(self, path: Path | None = None) -> dict:
        path = Path(path) if path else self.sizes_path
        if not path.exists():
            raise FileNotFoundError(f"{path}: no sizes for topology {self.name}; run `python -m dicml.size --topology {self.name}`")
        doc = yaml.safe_load(path.read_text()) or {}
        sizes = doc.get("sizes", doc)
        if not isinstance(sizes, dict):
            raise ValueError(f"{path}: expected a mapping under 'sizes'")
        latches.check_sizes(sizes, f"{path}: sizes")
        return sizes

    def circuit(self, sizes: dict | None = None) -> Circuit:
        """The latch Circuit, held to the VBN contract (latches.check_vbn_devices: every VBN-gated
        device has the bias block's tail-unit length, tail devices are whole units). Errors of the
        committed sizes file name it."""
        if sizes is not None:
            c = self.build(sizes)
        else:
            try:
                c = self.build(self.load_sizes())
            except (KeyError, ValueError) as e:
                msg = str(e)
                raise ValueError(msg if str(self.sizes_path) in msg else f"{self.sizes_path}: {msg}") from None
        if self.vbn_check:
            from dicml.circuits import bias  # noqa: PLC0415 (bias -> registry at call time only)
            u = bias.tail_unit()
            where = f"{self.sizes_path}" if sizes is None else f"sizes of topology {self.name}"
            latches.check_vbn_devices(c, float(u["w"]), float(u["l"]), where)
        return c


TOPOLOGIES: dict[str, Topology] = {
    "conventional": Topology(
        "conventional", latches.conventional,
        # clock pair sources must leave the mirror tail its Vdsat, its drains their own Vdsat under the
        # data/hold pairs' sources. VDD - 0.45 (was - 0.55): with the wider 6.5/1.5 mirror unit the
        # tail needs less, and the extracted swing at ss:1.62:125 is 10-20 mV higher than at - 0.55.
        clock_cm=lambda vdd: vdd - 0.45,
        description="clock pair under track and hold pairs, nfet tail (paper Fig. 1)"),
    "folded": Topology(
        "folded", latches.folded,
        clock_cm=lambda vdd: 0.2,          # paper eq. 6 wants Vswing/4 = 0.1 V; 0.2 keeps the ±0.2 V clock above VSS
        description="pfet clock pair steering the tail into nfet mirrors (paper Fig. 2)",
        clock_buffer="dicml_clkbuf_low"),
    "lvfolded": Topology(
        "lvfolded", latches.lvfolded,
        clock_cm=lambda vdd: 0.2,
        description="folded + Vds-equalising M14/M15 and stacked mirror outputs (paper Fig. 3)",
        clock_buffer="dicml_clkbuf_low"),
    "boosted": Topology(
        "boosted", latches.boosted,
        # the stacked latches share one clock buffer (dicml_clkbuf), whose level-shift resistor puts
        # the clock at VDD - 0.45 (issue 14; was VDD - 0.55 under the ideal clock)
        clock_cm=lambda vdd: vdd - 0.45,
        description="conventional buffer + clocked boost of the regenerating pair's tail (sky130 note)"),
}


def get(name: str) -> Topology:
    try:
        return TOPOLOGIES[name]
    except KeyError:
        raise KeyError(f"unknown topology {name!r}; expected one of {', '.join(TOPOLOGIES)}") from None
