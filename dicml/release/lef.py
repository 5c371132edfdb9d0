"""LEF abstract of a laid-out cell, written from its GDS (build/gds/<cell>.gds) with klayout.db.

    MACRO <cell>  CLASS BLOCK, FOREIGN <cell>, ORIGIN 0 0, SIZE from the prBoundary (235/4) or the
                  cell's bounding box;
    PIN           one per pin label (layer/5 text) on li1/met1/met2, with its pin-purpose shapes
                  (layer/16) under the label; DIRECTION and USE from the pin name (VDD POWER,
                  VSS GROUND, CK/CKB CLOCK, current pins ANALOG);
    OBS           the drawn li1/met1/met2 (x/20) of the whole hierarchy minus the pin shapes.

Coordinates are shifted so that the lower-left corner of the boundary is the macro origin; FOREIGN
carries the GDS origin's position in that frame. Layer names are the sky130 tech LEF's.

    python -m dicml.release.lef --gds build/gds/X.gds [--top X] --out build/release/lef/X.lef
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from dicml.release.symbol import pin_direction

# LEF layer name -> (gds layer, drawing datatype, pin datatype, label datatype)
LAYERS = {
    "li1": (67, 20, 16, 5),
    "met1": (68, 20, 16, 5),
    "met2": (69, 20, 16, 5),
}
PR_BOUNDARY = (235, 4)


@dataclass
class LefPin:
    name: str
    direction: str       # INPUT OUTPUT INOUT
    use: str             # SIGNAL CLOCK ANALOG POWER GROUND
    shapes: dict = field(default_factory=dict)   # LEF layer -> list[db.DBox] (macro frame)


@dataclass
class Abstract:
    name: str
    width: float
    height: float
    origin: tuple[float, float]          # GDS origin in the macro frame (µm)
    pins: list[LefPin]
    obs: dict                            # LEF layer -> list[db.DBox]


def lef_direction_use(pin: str) -> tuple[str, str]:
    d = pin_direction(pin)
    if d == "supply":
        return "INOUT", "POWER"
    if d == "ground":
        return "INOUT", "GROUND"
    if pin.upper() in ("CK", "CKB"):
        return "INPUT", "CLOCK"
    if d == "inout":
        return "INOUT", "ANALOG"
    if d == "out" and pin.upper().startswith("VBN"):
        return "OUTPUT", "ANALOG"
    if pin.upper() == "VBN":          # the latch's tail gate bias: an analog voltage input
        return "INPUT", "ANALOG"
    return ("OUTPUT" if d == "out" else "INPUT"), "SIGNAL"


def _region(top: db.Cell, li: int) -> db.Region:
    return db.Region(top.begin_shapes_rec(li))


def _boxes(region: db.Region, dbu: float, shift: db.DVector) -> list[db.DBox]:
    """Manhattan region -> non-overlapping rectangles (µm, shifted into the macro frame)."""
    out = []
    for poly in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        bb = poly.bbox()
        if poly.num_points() != 4 or not poly.is_box():
            # non-Manhattan pieces do not occur in dicml layouts; keep their bbox (conservative for OBS)
            pass
        out.append(bb.to_dtype(dbu).moved(shift))
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))


def abstract_from_gds(gds: str | Path, top: str | None = None) -> Abstract:
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top) if top else ly.top_cell()
    if cell is None:
        raise ValueError(f"{gds}: no cell {top!r}")
    dbu = ly.dbu
    bnd_li = ly.find_layer(*PR_BOUNDARY)
    bbox = None
    if bnd_li is not None:
        r = _region(cell, bnd_li)
        if not r.is_empty():
            bbox = r.bbox()
    if bbox is None:
        bbox = cell.bbox()
    if bbox.empty():
        raise ValueError(f"{gds}: cell {cell.name} is empty")
    shift = db.DVector(-bbox.left * dbu, -bbox.bottom * dbu)
    pins: dict[str, LefPin] = {}
    obs = {}
    for lname, (lay, dt_draw, dt_pin, dt_lab) in LAYERS.items():
        pin_li = ly.find_layer(lay, dt_pin)
        lab_li = ly.find_layer(lay, dt_lab)
        pin_reg = _region(cell, pin_li) if pin_li is not None else db.Region()
        pin_reg.merge()
        if lab_li is not None:
            it = cell.begin_shapes_rec(lab_li)
            while not it.at_end():
                sh = it.shape()
                if sh.is_text():
                    t = sh.text.transformed(it.trans())
                    name = t.string
                    probe = db.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1)
                    hit = pin_reg.interacting(db.Region(probe))
                    if hit.is_empty():
                        raise ValueError(f"{gds}: label {name} on {lname} ({t.x * dbu:g}, {t.y * dbu:g}) "
                                         f"has no {lay}/{dt_pin} pin shape under it")
                    if name not in pins:
                        pins[name] = LefPin(name, *lef_direction_use(name))
                    pins[name].shapes.setdefault(lname, []).extend(_boxes(hit, dbu, shift))
                it.next()
        dli = ly.find_layer(lay, dt_draw)
        if dli is not None:
            o = _region(cell, dli) - pin_reg
            if not o.is_empty():
                obs[lname] = _boxes(o, dbu, shift)
    if not pins:
        raise ValueError(f"{gds}: no pin labels on li1/met1/met2 (layer/5) found")
    return Abstract(cell.name, bbox.width() * dbu, bbox.height() * dbu,
                    (shift.x, shift.y), list(pins.values()), obs)


def _rect(b: db.DBox) -> str:
    return f"RECT {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} ;"


def lef_text(a: Abstract, pin_order: list[str] | None = None) -> str:
    pins = a.pins
    if pin_order:
        rank = {p: i for i, p in enumerate(pin_order)}
        pins = sorted(pins, key=lambda p: rank.get(p.name, len(rank)))
    L = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
         "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
         f"MACRO {a.name}",
         "  CLASS BLOCK ;",
         f"  FOREIGN {a.name} {a.origin[0]:.3f} {a.origin[1]:.3f} ;",
         "  ORIGIN 0.000 0.000 ;",
         f"  SIZE {a.width:.3f} BY {a.height:.3f} ;",
         "  SYMMETRY X Y ;"]
    for p in pins:
        L += [f"  PIN {p.name}", f"    DIRECTION {p.direction} ;", f"    USE {p.use} ;"]
        L.append("    PORT")
        for lname, boxes in p.shapes.items():
            L.append(f"      LAYER {lname} ;")
            L += [f"        {_rect(b)}" for b in boxes]
        L += ["    END", f"  END {p.name}"]
    if a.obs:
        L.append("  OBS")
        for lname, boxes in a.obs.items():
            L.append(f"    LAYER {lname} ;")
            L += [f"      {_rect(b)}" for b in boxes]
        L.append("  END")
    L += [f"END {a.name}", "", "END LIBRARY", ""]
    return "\n".join(L)


def write_lef(gds: str | Path, out: str | Path, top: str | None = None,
              pin_order: list[str] | None = None) -> Path:
    a = abstract_from_gds(gds, top)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(lef_text(a, pin_order))
    return out


# ---------------------------------------------------------------- read-back check (KLayout's LEF reader)
def read_back(lef: str | Path, tech_lef: str | Path | None = None) -> dict:
    """Read a macro LEF with KLayout's LEF reader. Returns {macro: {'size': (w, h), 'pins': {name:
    [DBox, ...] (µm, macro frame)}}}. Pin shapes come from the reader's '<layer>.PIN' layers and the
    pin names from its '<layer>.LABEL' texts; the size from the OUTLINE layer (the reader draws SIZE
    as the macro outline)."""
    opt = db.LoadLayoutOptions()
    cfg = db.LEFDEFReaderConfiguration()
    cfg.produce_cell_outlines = True
    cfg.cell_outline_layer = "OUTLINE"
    cfg.produce_pins = True
    cfg.produce_labels = True
    cfg.produce_obstructions = True
    if tech_lef:
        cfg.lef_files = [str(tech_lef)]
    opt.lefdef_config = cfg
    ly = db.Layout()
    ly.read(str(lef), opt)
    dbu = ly.dbu
    out = {}
    for cell in ly.each_cell():
        info = {"size": None, "pins": {}, "layers": set()}
        for li in ly.layer_indexes():
            lname = ly.get_info(li).name or str(ly.get_info(li))
            shapes = list(cell.shapes(li).each())
            if not shapes:
                continue
            info["layers"].add(lname)
            if lname == "OUTLINE":
                bb = cell.bbox_per_layer(li)
                info["size"] = (bb.width() * dbu, bb.height() * dbu)
            elif lname.endswith(".PIN"):
                pass
        # pin name -> shapes: label texts sit on the pin shapes (same layer stem)
        for li in ly.layer_indexes():
            lname = ly.get_info(li).name or ""
            if not lname.endswith(".LABEL"):
                continue
            stem = lname[: -len(".LABEL")]
            pin_li = ly.find_layer(db.LayerInfo(stem + ".PIN"))
            pin_reg = db.Region(cell.shapes(pin_li)) if pin_li is not None else db.Region()
            for sh in cell.shapes(li).each():
                if not sh.is_text():
                    continue
                t = sh.text
                hit = pin_reg.interacting(db.Region(db.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1)))
                info["pins"].setdefault(t.string, []).extend(
                    p.bbox().to_dtype(dbu) for p in hit.each())
        if info["size"] or info["pins"]:
            out[cell.name] = info
    return out


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="Write a LEF abstract from a GDS")
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top")
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    p = write_lef(a.gds, a.out, a.top)
    print(f"LEF {p}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
