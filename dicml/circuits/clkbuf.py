"""The CML clock buffers that drive every latch bench as a chip does (issue 14).

A divider's clock comes from a VCO (close to a sine at 2 GHz) through a CML buffer whose outputs hang
on resistor loads: its edges are RC-limited, and its output common mode is set by its loads, so it
follows the supply the loads hang on. Each latch topology names the buffer that makes the clock
common mode its clock pair wants (`Topology.clock_buffer`):

* `dicml_clkbuf` (stacked latches: conventional, boosted; clock common mode near VDD): an nfet pair
  M1/M2 on an nfet tail M0 of `tail_ratio` tail units gated by VBN (a bias-block output, the same unit
  the latches use), res_high_po loads RL1/RL2 from a shared node VL, and a level-shift res_high_po RC
  from VDD to VL. With the tail current I steered fully:
      output single-ended swing      I·RL            (differential peak-to-peak 2·I·RL)
      output common mode             VDD - I·RC - I·RL/2
  so the clock rides VDD like every CML stage on the same supply.
* `dicml_clkbuf_low` (folded latches, pfet clock pair on a low common mode): a pfet pair M1/M2 on a
  pfet tail MPT (`ptail_ratio` copies of the pfet diode MPB, fed by MN0: `feed` gated by VBN), with
  res_high_po loads RL1/RL2 from the outputs to VSS:
      output single-ended swing      I·RL,   common mode  I·RL/2 above VSS.

Both track the bias block: I·RL is held by the block's replica against the latch loads (same
res_high_po, same tail unit), so the clock swing follows the latch swing over the resistor spread.

Pins: IN INB OUT OUTB VBN VDD VSS. OUT follows IN (OUT - OUTB has the sign of IN - INB). The sizes
are designs/<cell>.yaml. Only nfet_01v8, pfet_01v8 and res_high_po devices; no ideal element.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import yaml

from dicml import ROOT
from dicml.circuits.netlist import Circuit, Device

PINS = ["IN", "INB", "OUT", "OUTB", "VBN", "VDD", "VSS"]
HIGH, LOW = "dicml_clkbuf", "dicml_clkbuf_low"


def _g(sizes: dict, key: str, where: str) -> tuple[float, float, int]:
    try:
        g = sizes[key]
        return float(g["w"]), float(g["l"]), int(g.get("nf", 1))
    except (KeyError, TypeError) as e:
        raise ValueError(f"{where}: device group {key!r} needs w, l (and optional nf); missing {e}") from None


def _ratio(sizes: dict, key: str, where: str) -> int:
    v = sizes.get(key)
    if isinstance(v, bool) or not isinstance(v, int) or v < 1:
        raise ValueError(f"{where}: {key!r}: expected a whole number of units ≥ 1, got {v!r}")
    return v


def _mos(name, kind, d, g, s, grp, role, ratio=1):
    w, l, nf = grp
    body = "VSS" if kind == "nfet" else "VDD"
    return Device(name, kind, (d, g, s, body), round(w * ratio, 4), l, nf * ratio, role)


def high(sizes: dict, where: str = HIGH) -> Circuit:
    """The nfet-input buffer with the level-shift resistor (module doc)."""
    c = Circuit(HIGH, list(PINS))
    rw = float(sizes["rl"]["w"])
    c.add(Device("RC", "res", ("VDD", "VL", "VSS"), float(sizes["rc"]["w"]), float(sizes["rc"]["l"]), role="load"),
          Device("RL1", "res", ("VL", "OUTB", "VSS"), rw, float(sizes["rl"]["l"]), role="load"),
          Device("RL2", "res", ("VL", "OUT", "VSS"), rw, float(sizes["rl"]["l"]), role="load"))
    pair = _g(sizes, "pair", where)
    c.add(_mos("M1", "nfet", "OUTB", "IN", "TAIL", pair, "clock"),
          _mos("M2", "nfet", "OUT", "INB", "TAIL", pair, "clock"))
    c.add(_mos("M0", "nfet", "TAIL", "VBN", "VSS", _g(sizes, "mirror", where), "tail", _ratio(sizes, "tail_ratio", where)))
    return c


def low(sizes: dict, where: str = LOW) -> Circuit:
    """The pfet-input buffer with loads to VSS (module doc)."""
    c = Circuit(LOW, list(PINS))
    rw, rl = float(sizes["rl"]["w"]), float(sizes["rl"]["l"])
    c.add(Device("RL1", "res", ("OUTB", "VSS", "VSS"), rw, rl, role="load"),
          Device("RL2", "res", ("OUT", "VSS", "VSS"), rw, rl, role="load"))
    pm = _g(sizes, "pmirror", where)
    c.add(_mos("MN0", "nfet", "PB", "VBN", "VSS", _g(sizes, "feed", where), "bias_feed"),
          _mos("MPB", "pfet", "PB", "PB", "VDD", pm, "bias_mirror"),
          _mos("MPT", "pfet", "PT", "PB", "VDD", pm, "tail", _ratio(sizes, "ptail_ratio", where)))
    pair = _g(sizes, "pair", where)
    # a pfet conducts harder the lower its gate: IN > INB steers the tail into M2 (gate INB), whose
    # drain is OUT, so OUT goes high, as in the nfet buffer
    c.add(_mos("M1", "pfet", "OUTB", "IN", "PT", pair, "clock"),
          _mos("M2", "pfet", "OUT", "INB", "PT", pair, "clock"))
    return c


@dataclass(frozen=True)
class Buffer:
    name: str
    build: object
    description: str
    input_cm: object            # vdd -> the common mode the bench's VCO drives the buffer's input at

    @property
    def sizes_path(self) -> Path:
        return ROOT / "designs" / f"{self.name}.yaml"

    def load_sizes(self) -> dict:
        path = self.sizes_path
        if not path.exists():
            raise FileNotFoundError(f"{path}: no sizes for the clock buffer {self.name}")
        doc = yaml.safe_load(path.read_text()) or {}
        sizes = doc.get("sizes")
        if not isinstance(sizes, dict):
            raise ValueError(f"{path}: expected a mapping under 'sizes'")
        return sizes

    def circuit(self, sizes: dict | None = None) -> Circuit:
        """The buffer held to the VBN contract: every VBN-gated nfet has the bias block's tail-unit
        length, and the nfet tail is made of whole units."""
        from dicml.circuits import bias, latches
        where = str(self.sizes_path) if sizes is None else f"sizes of {self.name}"
        c = self.build(sizes if sizes is not None else self.load_sizes(), where)
        u = bias.tail_unit()
        latches.check_vbn_devices(c, float(u["w"]), float(u["l"]), where)
        return c


BUFFERS: dict[str, Buffer] = {
    HIGH: Buffer(HIGH, high, "nfet pair, res_high_po loads with a level-shift resistor to VDD: clock common mode "
                             "VDD - I·RC - I·RL/2 (stacked latches)",
                 input_cm=lambda vdd: vdd - 0.45),
    LOW: Buffer(LOW, low, "pfet pair on a mirrored pfet tail, res_high_po loads to VSS: clock common mode "
                          "I·RL/2 (folded latches)",
                input_cm=lambda vdd: 0.45),
}


def get(name: str) -> Buffer:
    try:
        return BUFFERS[name]
    except KeyError:
        raise KeyError(f"unknown clock buffer {name!r}; expected one of {', '.join(BUFFERS)}") from None
