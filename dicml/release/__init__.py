"""Release views of the winning latch and the bias block, all generated from the design:

    symbol.py   xschem symbols (.sym) from Circuit.pins, and the divide-by-2 test-bench schematic
    lef.py      LEF abstracts from build/gds/<cell>.gds, and a read-back through KLayout's LEF reader
    verilog.py  behavioural Verilog (dicml_latch, dicml_bias)

`python -m dicml.release` (what `make release` runs) writes them all under build/release/:

    build/release/xschem/<cell>.sym, dicml_bias.sym, tb_divider.sch, tb_divider.spice (xschem netlist)
    build/release/spice/<cell>.spice, dicml_bias.spice   subckt netlists (Circuit.spice())
    build/release/lef/<cell>.lef, dicml_bias.lef
    build/release/verilog/dicml_latch.v, dicml_bias.v

This module holds the steps that need tools (xschem netlisting, ngspice, iverilog) and the
divide-by-2 checks on their outputs.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

from dicml import BUILD, ROOT, tools
from dicml.pdk import pdk_root     # $PDK_ROOT/sky130A; PdkError names PDK_ROOT when the kit is missing

OUT = BUILD / "release"
VERILOG_TB = ROOT / "verilog" / "tb_divider.v"


class ReleaseError(RuntimeError):
    pass


def _need(tool: str) -> str:
    path = shutil.which(tool)
    if not path:
        raise ReleaseError(f"{tool} not found on PATH")
    return path


# ------------------------------------------------------------------ xschem + ngspice
def xschem_netlist(sch: Path, outdir: Path) -> Path:
    """Netlist a schematic headless (TOOLCHAIN.md §7). Returns <outdir>/<stem>.spice."""
    xschemrc = pdk_root() / "libs.tech" / "xschem" / "xschemrc"
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    out = outdir / f"{Path(sch).stem}.spice"
    if out.exists():
        out.unlink()
    r = subprocess.run([_need("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(xschemrc), "-o", str(outdir),
                        str(Path(sch).resolve())], capture_output=True, text=True, stdin=subprocess.DEVNULL,
                       cwd=Path(sch).resolve().parent, env=tools.tool_env(outdir))
    # xschem's exit code is not a netlist status (3.4.7 returns 10 for some clean netlists, with no
    # message): judge by the fresh netlist and the absence of error messages.
    if not out.exists() or re.search(r"error", r.stdout + r.stderr, re.I):
        raise ReleaseError(f"xschem failed on {sch} (rc {r.returncode}):\n{r.stdout}\n{r.stderr}")
    return out


def run_ngspice(deck: Path) -> str:
    """Run ngspice -n -b in the deck's folder (the deck writes its wave file there), through
    dicml.tools.run_ngspice: the project's environment, a deck with one thread."""
    deck = Path(deck).resolve()
    _need("ngspice")
    try:
        r = tools.run_ngspice(deck)
    except tools.ToolError as e:
        raise ReleaseError(str(e)) from e
    log = r.stdout
    (deck.parent / f"{deck.stem}.log").write_text(log)
    if r.returncode != 0:
        raise ReleaseError(f"ngspice failed on {deck} (rc {r.returncode}); see {deck.stem}.log:\n{log[-2000:]}")
    return log


def edges(t, v, thr: float, rising: bool = True) -> list[float]:
    """Times of threshold crossings with hysteresis ±thr around 0 (rising: from < -thr to > +thr)."""
    out, state = [], None
    for ti, vi in zip(t, v):
        if vi > thr:
            if state is False and rising:
                out.append(ti)
            state = True
        elif vi < -thr:
            if state is True and not rising:
                out.append(ti)
            state = False
    return out


def divide_check(wave: Path, f_clk: float, thr: float = 0.05, t_skip: float = 2e-9) -> dict:
    """Read the tb's wrdata file (t, v(ck)-v(ckb), t, v(q)-v(qb)); Q divides by 2 if, after t_skip,
    q crosses ±thr on every other clock period: at least 3 rising q edges, each q period within 5 %
    of 2/f_clk, and one rising q edge per two rising clock edges."""
    import numpy as np
    d = np.loadtxt(wave)
    t, ck, q = d[:, 0], d[:, 1], d[:, 3]
    m = t >= t_skip
    ck_up = edges(t[m], ck[m], thr)
    q_up = edges(t[m], q[m], thr)
    q_dn = edges(t[m], q[m], thr, rising=False)
    periods = list(np.diff(q_up)) if len(q_up) > 1 else []
    want = 2.0 / f_clk
    ok = (len(q_up) >= 3 and all(abs(p - want) <= 0.05 * want for p in periods)
          and abs(len(ck_up) - 2 * len(q_up)) <= 2 and abs(len(q_up) - len(q_dn)) <= 1)
    return {"ok": bool(ok), "clock_edges": len(ck_up), "q_rising": len(q_up), "q_falling": len(q_dn),
            "q_period_s": float(np.mean(periods)) if periods else None, "want_period_s": want,
            "q_swing_v": float(q[m].max() - q[m].min()) if m.any() else 0.0}


# ------------------------------------------------------------------ iverilog
def run_verilog_tb(models: list[Path], outdir: Path, tb: Path = VERILOG_TB) -> dict:
    """Compile with iverilog -g2012 and run with vvp. Returns {'ok', 'pass', 'fail', 'log'}."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    vvp_file = outdir / "tb_divider.vvp"
    r = subprocess.run([_need("iverilog"), "-g2012", "-o", str(vvp_file), str(tb), *map(str, models)],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL, env=tools.tool_env(outdir))
    if r.returncode != 0:
        return {"ok": False, "pass": 0, "fail": 0, "log": "iverilog:\n" + r.stdout + r.stderr}
    r = subprocess.run([_need("vvp"), "-n", str(vvp_file)], capture_output=True, text=True, stdin=subprocess.DEVNULL,
                       env=tools.tool_env(outdir))
    log = r.stdout + r.stderr
    (outdir / "tb_divider.log").write_text(log)
    n_ok = len(re.findall(r"^ok ", log, re.M))
    n_fail = len(re.findall(r"^FAIL ", log, re.M))
    ok = r.returncode == 0 and "RESULT PASS" in log and n_fail == 0 and n_ok > 0
    return {"ok": ok, "pass": n_ok, "fail": n_fail, "log": log}
