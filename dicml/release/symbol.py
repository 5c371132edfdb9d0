"""xschem symbol (.sym, file format of xschem 3.4) and the divide-by-2 test-bench schematic (.sch),
both generated from a `Circuit` (its .name and .pins); nothing here is drawn by hand.

Pin placement: inputs on the left, outputs on the right, VDD on top, VSS at the bottom. The symbol
is `type=subcircuit` with `format="@name @pinlist @symname"`, so xschem netlists an instance as
`x1 <nets in Circuit.pins order> <cell>`; the pin boxes are written in Circuit.pins order, which is
the order @pinlist uses.
"""
from __future__ import annotations

import re
from pathlib import Path

from dicml.benches.common import THREADS

XSCHEM_HEADER = "v {xschem version=3.4.7 file_version=1.2}"
GRID = 20           # pin pitch
STUB = 20           # pin line length outside the body
PIN_HALF = 2.5      # pin box half size (xschem convention)

SUPPLY_TOP = ("VDD", "VPWR", "VCC")
SUPPLY_BOTTOM = ("VSS", "VGND", "GND")


def pin_direction(pin: str) -> str:
    """Direction of a dicml pin: 'in', 'out', 'inout' (analog current pins) or 'supply'/'ground'.

    Latch: D DB CK CKB VBN in (VBN: the tail gate voltage), Q QB out. Bias block: IREF inout (a
    current input), VBN0..VBN7 out (tail gate voltages)."""
    p = pin.upper()
    if p in SUPPLY_TOP:
        return "supply"
    if p in SUPPLY_BOTTOM:
        return "ground"
    if p in ("Q", "QB") or re.fullmatch(r"VBN\d+", p):
        return "out"
    if p == "IREF":
        return "inout"
    return "in"


def pin_side(pin: str) -> str:
    d = pin_direction(pin)
    return {"supply": "top", "ground": "bottom", "out": "right"}.get(d, "left")


def _xschem_dir(pin: str) -> str:
    d = pin_direction(pin)
    return "inout" if d in ("supply", "ground") else d


def symbol_geometry(pins: list[str]) -> dict:
    """Pin end points (x, y) in symbol coordinates and the body box."""
    sides = {s: [p for p in pins if pin_side(p) == s] for s in ("left", "right", "top", "bottom")}
    nrows = max(len(sides["left"]), len(sides["right"]), 1)
    ncols = max(len(sides["top"]), len(sides["bottom"]), 1)
    h = (nrows + 1) * GRID
    w = max(4, ncols + 1) * GRID
    # body: x in [-w/2, w/2], y in [-h/2, h/2], snapped to the grid
    x0, x1 = -w // 2 // GRID * GRID, w // 2 // GRID * GRID + (GRID if w % (2 * GRID) else 0)
    y0 = -(h // 2) // GRID * GRID
    y1 = y0 + h
    pts = {}
    for i, p in enumerate(sides["left"]):
        pts[p] = (x0 - STUB, y0 + GRID * (i + 1))
    for i, p in enumerate(sides["right"]):
        pts[p] = (x1 + STUB, y0 + GRID * (i + 1))
    for i, p in enumerate(sides["top"]):
        pts[p] = (x0 + GRID * (i + 1), y0 - STUB)
    for i, p in enumerate(sides["bottom"]):
        pts[p] = (x0 + GRID * (i + 1), y1 + STUB)
    return {"pins": pts, "body": (x0, y0, x1, y1), "sides": sides}


def symbol_text(name: str, pins: list[str], description: str = "") -> str:
    """The .sym text of a subcircuit symbol for a cell `name` with `pins` (netlist order)."""
    g = symbol_geometry(pins)
    x0, y0, x1, y1 = g["body"]
    out = [XSCHEM_HEADER, "G {}",
           "K {type=subcircuit\n"
           'format="@name @pinlist @symname"\n'
           'template="name=x1"\n'
           # no schematic behind the symbol: without this xschem writes an empty .subckt for it;
           # the cell's subckt comes from its netlist (.include build/release/spice/<cell>.spice)
           f'spice_sym_def="** {name}: subckt from the cell netlist ({name}.spice), .include it"\n'
           + (f'description="{description}"\n' if description else "") + "}",
           "V {}", "S {}", "E {}"]
    # body outline
    out += [f"L 4 {x0} {y0} {x1} {y0} {{}}", f"L 4 {x1} {y0} {x1} {y1} {{}}",
            f"L 4 {x1} {y1} {x0} {y1} {{}}", f"L 4 {x0} {y1} {x0} {y0} {{}}"]
    lines, texts, boxes = [], [], []
    for p in pins:                      # boxes in Circuit.pins order: @pinlist follows it
        px, py = g["pins"][p]
        side = pin_side(p)
        boxes.append(f"B 5 {px - PIN_HALF} {py - PIN_HALF} {px + PIN_HALF} {py + PIN_HALF} "
                     f"{{name={p} dir={_xschem_dir(p)}}}")
        if side == "left":
            lines.append(f"L 4 {px} {py} {x0} {py} {{}}")
            texts.append(f"T {{{p}}} {x0 + 4} {py - 6} 0 0 0.2 0.2 {{}}")
        elif side == "right":
            lines.append(f"L 4 {x1} {py} {px} {py} {{}}")
            texts.append(f"T {{{p}}} {x1 - 4} {py - 6} 0 1 0.2 0.2 {{}}")
        elif side == "top":
            lines.append(f"L 4 {px} {py} {px} {y0} {{}}")
            texts.append(f"T {{{p}}} {px - 6} {y0 + 4} 1 0 0.2 0.2 {{}}")   # rotated 90°
        else:
            lines.append(f"L 4 {px} {y1} {px} {py} {{}}")
            texts.append(f"T {{{p}}} {px + 6} {y1 - 4} 3 0 0.2 0.2 {{}}")
    out += lines + boxes + texts
    out.append(f"T {{@symname}} {x0} {y1 + 4} 0 0 0.25 0.25 {{}}")
    out.append(f"T {{@name}} {x0} {y0 - 26} 0 0 0.25 0.25 {{}}")
    return "\n".join(out) + "\n"


def write_symbol(circuit, outdir: Path, description: str = "") -> Path:
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    path = outdir / f"{circuit.name}.sym"
    path.write_text(symbol_text(circuit.name, list(circuit.pins), description))
    return path


# ------------------------------------------------------------------ divide-by-2 test bench (.sch)
DEVICES = "devices"   # xschem's own device library (on XSCHEM_LIBRARY_PATH through the kit's xschemrc)


def _lab(net: str, x: float, y: float, side: str, k: int) -> str:
    """A lab_pin whose connection point is (x, y). lab_pin's pin is at its origin; rotation 2
    (flip) points the label text left for left-side pins."""
    rot, flip = (0, 1) if side == "right" else (0, 0)
    if side in ("top", "bottom"):
        rot, flip = (3, 0) if side == "top" else (1, 0)
    return f"C {{devices/lab_pin.sym}} {x} {y} {rot} {flip} {{name=l{k} sig_type=std_logic lab={net}}}"


def _bias_diodes(nets: list[str]) -> list[str]:
    """Netlist lines of the ideal bias's bench diodes (one tail unit, diode-connected) on `nets`."""
    from dicml.circuits import bias  # noqa: PLC0415
    u = bias.tail_unit()
    from dicml.benches.divider import IDEAL_DIODE_UNITS  # noqa: PLC0415
    d = bias.Device("XDREF", "nfet", ("n", "n", "0", "0"), round(float(u["w"]) * IDEAL_DIODE_UNITS, 4), float(u["l"]), 1,
                    "tail")
    return [d.spice().replace("XDREF n n 0 0", f"XDREF_{n} {n} {n} 0 0", 1) for n in nets]


def divider_schematic(cell: str, pins: list[str], include: str, *, vdd: float, clock_cm: float,
                      data_cm: float, f_clk: float = 1e9, ibias_a: float = 25e-6,
                      clock_diff_pp: float = 0.4, edge_s: float = 10e-12, t_stop_s: float = 12e-9,
                      corner: str = "tt", wave_file: str = "divider.wave") -> str:
    """A divide-by-2 of two `cell` symbols: master XM (D=qb DB=q CK=ck CKB=ckb Q=mq QB=mqb), slave XS
    (D=mq DB=mqb CK=ckb CKB=ck Q=q QB=qb), ideal vsource/isource from xschem's devices library, and a
    code block with the model .lib, the .include of the cell's subckt netlist and a .control script
    that writes v(ck)-v(ckb) and v(q)-v(qb) to `wave_file`. The VBN nets get the ideal bias of the
    benches (dicml.benches.divider.ideal_bias): an isource of `ibias_a` into a diode-connected tail
    unit each (the diodes are netlist lines in the code block: xschem's devices library has no
    sky130 symbol)."""
    want = ["D", "DB", "CK", "CKB", "Q", "QB", "VBN", "VDD", "VSS"]
    if sorted(pins) != sorted(want):
        raise ValueError(f"{cell}: pins {pins} are not the latch contract {want}")
    conn = {
        "x1": {"D": "qb", "DB": "q", "CK": "ck", "CKB": "ckb", "Q": "mq", "QB": "mqb",
               "VBN": "vbn0", "VDD": "vdd", "VSS": "0"},
        "x2": {"D": "mq", "DB": "mqb", "CK": "ckb", "CKB": "ck", "Q": "q", "QB": "qb",
               "VBN": "vbn1", "VDD": "vdd", "VSS": "0"},
    }
    g = symbol_geometry(pins)
    out = [XSCHEM_HEADER, "G {}", "K {}", "V {}", "S {}", "E {}"]
    k = 0
    for i, inst in enumerate(("x1", "x2")):
        ox, oy = 400 * i, 0
        out.append(f"C {{{cell}.sym}} {ox} {oy} 0 0 {{name={inst}}}")
        for p in pins:
            px, py = g["pins"][p]
            out.append(_lab(conn[inst][p], ox + px, oy + py, pin_side(p), k))
            k += 1
    per = 1.0 / f_clk
    a = clock_diff_pp / 4
    pw = per / 2 - edge_s
    ck = f"pulse({clock_cm - a:.6g} {clock_cm + a:.6g} 0 {edge_s:g} {edge_s:g} {pw:.6g} {per:.6g})"
    ckb = f"pulse({clock_cm + a:.6g} {clock_cm - a:.6g} 0 {edge_s:g} {edge_s:g} {pw:.6g} {per:.6g})"
    # sources: vsource/isource pins p (top, y-30) and m (bottom, y+30)
    srcs = [("vsource", "VDD1", f"{vdd:g}", "vdd", "0"),
            ("vsource", "VCK", f'"{ck}"', "ck", "0"),
            ("vsource", "VCKB", f'"{ckb}"', "ckb", "0"),
            ("vsource", "VBSUP", f"{vdd:g}", "vbsup", "0"),
            # isource: current flows from p through the source to m, i.e. into the bench diode on VBN
            ("isource", "IB0", f"{ibias_a:g}", "vbsup", "vbn0"),
            ("isource", "IB1", f"{ibias_a:g}", "vbsup", "vbn1")]
    for j, (sym, name, value, np_, nm) in enumerate(srcs):
        x, y = 120 * j, 400
        out.append(f"C {{{DEVICES}/{sym}.sym}} {x} {y} 0 0 {{name={name} value={value}}}")
        out.append(_lab(np_, x, y - 30, "top", k)); k += 1
        out.append(_lab(nm, x, y + 30, "bottom", k)); k += 1
    ic = (f".ic v(q)={data_cm - 0.1:.4g} v(qb)={data_cm + 0.1:.4g} "
          f"v(mq)={data_cm - 0.1:.4g} v(mqb)={data_cm + 0.1:.4g}")
    code = "\n".join([
        f".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
        f".include {include}",
        *_bias_diodes(["vbn0", "vbn1"]),
        ".option method=gear reltol=1e-4",
        ic,
        ".control",
        THREADS,
        f"tran 2p {t_stop_s:g}",
        f"wrdata {wave_file} v(ck)-v(ckb) v(q)-v(qb)",
        ".endc",
    ])
    out.append(f'C {{{DEVICES}/code_shown.sym}} 0 560 0 0 {{name=s1 only_toplevel=false value="{code}"}}')
    return "\n".join(out) + "\n"
