"""Build every release view into build/release/ (what `make release` runs).

    python -m dicml.release [--topology conventional] [--gds-dir build/gds] [--out build/release]
                            [--copy-to release] [--no-sim] [--clock-pp 0.4] [--f-clk 1e9]

Needs build/gds/<cell>.gds of the latch and the bias block for the LEF (`make gds`); fails naming
the missing file otherwise. Ends with one line: RELEASE PASS or RELEASE FAIL.
"""
from __future__ import annotations

import argparse
import os
import shutil
import sys
from pathlib import Path

from dicml import BUILD, ROOT
from dicml import release as R
from dicml.release import lef, symbol, verilog


def latch_and_bias(topology: str):
    from dicml.circuits import bias, registry
    topo = registry.get(topology)
    return topo, topo.circuit(), bias.bias_block()


def build_xschem(topo, latch, blk, out: Path, *, clock_pp: float, f_clk: float, corner: str = "tt",
                 vdd: float = 1.8, t_stop: float | None = None) -> dict:
    """Symbols, subckt netlists, the divide-by-2 .sch and its xschem netlist."""
    xdir, sdir = out / "xschem", out / "spice"
    sdir.mkdir(parents=True, exist_ok=True)
    for c in (latch, blk):
        symbol.write_symbol(c, xdir)
        (sdir / f"{c.name}.spice").write_text(c.spice())
    # the cell netlist the bench includes: build/netlists/<cell>.spice when someone wrote it,
    # else the release copy just written (Circuit.spice() either way)
    inc = BUILD / "netlists" / f"{latch.name}.spice"
    if not inc.exists():
        inc = sdir / f"{latch.name}.spice"
    sch = xdir / "tb_divider.sch"
    # relative to the netlist's folder, where ngspice runs (keeps build/release relocatable)
    inc_rel = os.path.relpath(inc.resolve(), xdir.resolve())
    sch.write_text(symbol.divider_schematic(
        latch.name, list(latch.pins), inc_rel, vdd=vdd, clock_cm=topo.clock_cm(vdd),
        data_cm=topo.data_cm(vdd), f_clk=f_clk, clock_diff_pp=clock_pp, corner=corner,
        t_stop_s=t_stop or 12 / f_clk))
    net = R.xschem_netlist(sch, xdir)
    return {"sch": sch, "netlist": net, "include": inc}


def main(argv=None) -> int:
    from dicml.benches.divider import CLOCK_DIFF_PP
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--topology", default="conventional")
    ap.add_argument("--gds-dir", default=str(BUILD / "gds"))
    ap.add_argument("--out", default=str(R.OUT))
    ap.add_argument("--copy-to", help="also copy the small views (.sym .lef .v) to this folder")
    ap.add_argument("--no-sim", action="store_true", help="skip the ngspice and iverilog runs")
    ap.add_argument("--clock-pp", type=float, default=CLOCK_DIFF_PP, help="CK-CKB differential p-p (V)")
    ap.add_argument("--f-clk", type=float, default=1e9)
    ap.add_argument("--review", action="store_true",
                    help="build the views for review only: NOT a release (allowed while specs/unmet.yaml holds "
                         "entries not built or without a bound; copies nothing)")
    a = ap.parse_args(argv)
    out = Path(a.out)
    # No release is cut while the list holds an entry not built or without a bound (issues 13, 26).
    from dicml import unmet
    entries = unmet.load()
    if a.review and a.copy_to:
        print("RELEASE FAIL: --review builds views for review only and copies nothing; drop --copy-to", file=sys.stderr)
        return 2
    stop = unmet.blocking(entries)
    if stop and not a.review:
        print(unmet.format_list(entries))
        print(f"RELEASE FAIL: specs/unmet.yaml holds {len(stop)} entr{'y' if len(stop) == 1 else 'ies'} not built or "
              f"without a bound (above): only an entry out of reach (a bound on {unmet.MIN_ATTEMPTS} attempts) may "
              "stand at a release; `make review-views` builds the views for review")
        return 1
    topo, latch, blk = latch_and_bias(a.topology)
    fails = []

    x = build_xschem(topo, latch, blk, out, clock_pp=a.clock_pp, f_clk=a.f_clk)
    print(f"SYM {out / 'xschem' / (latch.name + '.sym')}, {out / 'xschem' / (blk.name + '.sym')}")
    print(f"SCH {x['sch']} -> {x['netlist']}")

    lefs = []
    for c in (latch, blk):
        gds = Path(a.gds_dir) / f"{c.name}.gds"
        if not gds.exists():
            print(f"RELEASE FAIL: missing prerequisite {gds}: run `make gds TOP={c.name}` "
                  f"(the LEF is written from the layout)", file=sys.stderr)
            return 2
        p = lef.write_lef(gds, out / "lef" / f"{c.name}.lef", c.name, pin_order=list(c.pins))
        back = lef.read_back(p).get(c.name)
        a_gds = lef.abstract_from_gds(gds, c.name)
        good = (back is not None and set(back["pins"]) == set(c.pins)
                and abs(back["size"][0] - a_gds.width) < 1e-3 and abs(back["size"][1] - a_gds.height) < 1e-3)
        print(f"LEF {p}: {a_gds.width:.3f} x {a_gds.height:.3f} um, {len(a_gds.pins)} pins, "
              f"read back {'ok' if good else 'MISMATCH'}")
        if not good:
            fails.append(f"LEF {c.name}")
        lefs.append(p)

    vdir = out / "verilog"
    models = [verilog.write_verilog(latch, vdir / "dicml_latch.v"),
              verilog.write_verilog(blk, vdir / "dicml_bias.v")]
    print(f"V   {models[0]}, {models[1]}")

    if not a.no_sim:
        v = R.run_verilog_tb(models, vdir)
        print(f"VERILOG tb_divider: {v['pass']} ok, {v['fail']} FAIL -> {'PASS' if v['ok'] else 'FAIL'}")
        if not v["ok"]:
            fails.append("verilog tb")
        R.run_ngspice(x["netlist"])
        d = R.divide_check(x["netlist"].parent / "divider.wave", a.f_clk)
        per = f"{d['q_period_s'] * 1e9:.3f} ns" if d["q_period_s"] else "-"
        print(f"XSCHEM tb_divider (ngspice, tt, {a.f_clk / 1e9:g} GHz, clock {a.clock_pp:g} V p-p): "
              f"{d['clock_edges']} clock edges, {d['q_rising']} Q edges, Q period {per} "
              f"(want {d['want_period_s'] * 1e9:.3f} ns), Q-QB swing {d['q_swing_v'] * 1e3:.0f} mV p-p "
              f"-> {'DIVIDES' if d['ok'] else 'DOES NOT DIVIDE'}")
        if not d["ok"]:
            fails.append("xschem divide-by-2")

    if a.copy_to:
        dst = Path(a.copy_to)
        dst.mkdir(parents=True, exist_ok=True)
        for f in [out / "xschem" / f"{latch.name}.sym", out / "xschem" / f"{blk.name}.sym", *lefs, *models]:
            shutil.copy2(f, dst / f.name)
        print(f"COPY small views -> {dst}")

    if a.review:
        print(f"REVIEW {'PASS' if not fails else 'FAIL: ' + ', '.join(fails)}: views built in {out} for review; "
              f"NOT A RELEASE ({len(stop)} entr{'y' if len(stop) == 1 else 'ies'} of specs/unmet.yaml not built or "
              "without a bound)")
        return 0 if not fails else 1
    print("RELEASE PASS" if not fails else f"RELEASE FAIL: {', '.join(fails)}")
    return 0 if not fails else 1


if __name__ == "__main__":
    raise SystemExit(main())
