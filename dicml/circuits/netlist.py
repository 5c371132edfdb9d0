"""The one circuit data model: devices with named nets, written out as a SPICE subcircuit.

Schematic netlists, layout generators and LVS all start from a `Circuit`. Sizes are in µm
(the kit's model library sets `.option scale=1.0u`).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from dicml import pdk
from dicml.layout import rules as _rules

# One shared diffusion column between two gates: licon (licon.1) plus licon-to-gate space on both
# sides (licon.11): 0.17 + 2 x 0.055 = 0.28 µm.
DIFF_COLUMN_UM = _rules.LICON_W + 2 * _rules.LICON_S_GATE


@dataclass(frozen=True)
class Device:
    """One transistor or resistor.

    kind: 'nfet' | 'pfet' | 'res'.
    nets: for MOS (d, g, s, b); for res (a, b, body).
    w, l: µm (for res: w is one of pdk.RES_HIGH_PO_WIDTHS_UM, l is the body length).
    nf: fingers (MOS only); w is the total width over all fingers.
    role: a placement hint used by layout ('tail', 'clock', 'data', 'hold', 'load', 'mirror', ...);
          devices that share a role and size form matched groups (pairs, common centroid).
    vt: threshold flavour of an nfet: '' (nfet_01v8) or 'lvt' (nfet_01v8_lvt: drawn under the LVTN
        implant layer, threshold about 0.2 V lower; only for nfets).
    """

    name: str
    kind: str
    nets: tuple[str, ...]
    w: float
    l: float
    nf: int = 1
    role: str = ""
    vt: str = ""

    def __post_init__(self):
        if self.kind not in ("nfet", "pfet", "res"):
            raise ValueError(f"device {self.name}: unknown kind {self.kind!r}")
        want = 3 if self.kind == "res" else 4
        if len(self.nets) != want:
            raise ValueError(f"device {self.name}: {self.kind} needs {want} nets, got {self.nets}")
        if self.vt not in ("", "lvt") or (self.vt and self.kind != "nfet"):
            raise ValueError(f"device {self.name}: threshold flavour {self.vt!r} for a {self.kind}: expected '' "
                             f"or 'lvt' (nfet only)")
        if self.kind != "res" and (self.w / self.nf < pdk.MOS_MIN_W_UM - 1e-9 or self.l < pdk.MOS_MIN_L_UM - 1e-9):
            raise ValueError(f"device {self.name}: finger {self.w / self.nf:g}/{self.l:g} µm is below the kit's "
                             f"smallest {pdk.MOS_MIN_W_UM}/{pdk.MOS_MIN_L_UM} µm (no model bin)")

    @property
    def model(self) -> str:
        if self.kind == "nfet":
            return pdk.NFET_LVT if self.vt == "lvt" else pdk.NFET
        if self.kind == "pfet":
            return pdk.PFET
        return pdk.res_model_name(self.w)

    def spice(self) -> str:
        nets = " ".join(self.nets)
        if self.kind == "res":
            # Fixed-width model name, as Magic extracts it; only l is a parameter.
            return f"X{self.name} {nets} {self.model} l={self.l:g}"
        # Fingers as m parallel devices of the finger width: this is what Magic extracts, and the
        # kit's binned models give the same current for it (the `w=total nf=N` form differs by up to
        # 12 %, and at ff/-40 °C lands in a bin with negative u0; see docs/notes.md).
        wf = self.w / self.nf
        return (f"X{self.name} {nets} {self.model} w={wf:g} l={self.l:g} nf=1 m={self.nf} "
                + junction_params(wf, self.nf))


def junction_params(w_finger: float, nf: int) -> str:
    """Pre-layout drain/source junction estimate per finger instance (µm, µm²), as xschem's sky130
    symbols write it: the nf fingers of one device share diffusion columns (S D S D ... S), so the
    device has int((nf+1)/2) drain and int(nf/2)+1 source columns, each DIFF_COLUMN long; the
    totals are divided over the nf instances of the `m=nf` form. Without them the schematic has no
    junction capacitance at all (ad=as=0), which made the pre-layout clock-to-Q ~17 ps optimistic."""
    col = DIFF_COLUMN_UM
    n_d, n_s = (nf + 1) // 2, nf // 2 + 1
    ad, as_ = n_d * w_finger * col / nf, n_s * w_finger * col / nf
    pd, ps = 2 * n_d * (w_finger + col) / nf, 2 * n_s * (w_finger + col) / nf
    return f"ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}"


@dataclass
class Circuit:
    name: str
    pins: list[str]
    devices: list[Device] = field(default_factory=list)
    instances: list[tuple[str, str, tuple[str, ...]]] = field(default_factory=list)  # (name, subckt, nets)

    def add(self, *devices: Device) -> None:
        self.devices.extend(devices)

    def nets(self) -> set[str]:
        out = set(self.pins)
        for d in self.devices:
            out.update(d.nets)
        return out

    def spice(self) -> str:
        lines = [f".subckt {self.name} {' '.join(self.pins)}"]
        lines += [d.spice() for d in self.devices]
        lines += [f"X{n} {' '.join(nets)} {sub}" for n, sub, nets in self.instances]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"
