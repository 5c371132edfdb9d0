"""DRC with the kit's KLayout deck (sky130A_mr.drc) and with Magic's full DRC.

Each run deletes its old report, runs the tool, reads the new report and ends with ONE line
`DRC PASS <cell>` or `DRC FAIL <cell>: N violations` (`...: N violations; <error>` when the run
itself cannot be trusted: the top cell is not in the GDS or has no shapes, the tool exited non-zero,
the report is missing or names another cell; such a run never passes, whatever it counted).

    python -m dicml.verify.drc --gds build/gds/X.gds --top X [--magic] [--both]
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from dicml import pdk
from dicml.tools import locked, tool_env


@dataclass
class DrcResult:
    tool: str
    cell: str
    counts: Counter = field(default_factory=Counter)   # rule ID -> violations
    report: Path | None = None
    log: str = ""
    errors: list[str] = field(default_factory=list)    # why this run cannot pass, counts aside

    @property
    def total(self) -> int:
        return sum(self.counts.values())

    @property
    def passed(self) -> bool:
        return self.total == 0 and not self.errors

    def verdict(self) -> str:
        """`N violations`, then each error (`; klayout: ...`)."""
        return "; ".join([f"{self.total} violations"] + [f"{self.tool}: {e}" for e in self.errors])

    def summary(self, final: bool = True) -> str:
        lines = [f"  [{self.tool}] {rule:<28s} {n}" for rule, n in sorted(self.counts.items())]
        lines += [f"  [{self.tool}] ERROR {e}" for e in self.errors]
        if not final:
            pass
        elif self.passed:
            lines.append(f"DRC PASS {self.cell}")
        else:
            lines.append(f"DRC FAIL {self.cell}: {self.verdict()}")
        return "\n".join(lines)


def _report_dir(gds: Path, top: str) -> Path:
    """build/drc/<top>/ next to build/gds (or drc/<top>/ beside the GDS): a folder per cell."""
    gds = gds.resolve()
    base = gds.parent.parent if gds.parent.name == "gds" else gds.parent
    d = base / "drc" / top
    d.mkdir(parents=True, exist_ok=True)
    return d


def top_cell_problem(gds: Path, top: str) -> str:
    """Why `top` cannot be checked in `gds` (not there, or no shapes in it and below), or ''."""
    import klayout.db as kdb

    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        names = sorted(c.name for c in ly.each_cell())
        shown = ", ".join(names[:8]) + (", ..." if len(names) > 8 else "")
        return f"top cell {top} is not in {gds.name} (cells: {shown or 'none'})"
    if cell.bbox().empty():
        return f"top cell {top} in {gds.name} has no shapes"
    return ""


@locked("drc-klayout")
def run_klayout_drc(gds, top: str, report: Path | None = None, verbose: bool = True) -> DrcResult:
    """Full FEOL+BEOL KLayout DRC (offgrid, floating metal) of `top` in `gds`."""
    import klayout.rdb as rdb

    gds = Path(gds).resolve()
    if not gds.is_file():
        raise FileNotFoundError(gds)
    report = Path(report).resolve() if report else _report_dir(gds, top) / f"{top}.klayout.lyrdb"
    if report.exists():
        report.unlink()
    problem = top_cell_problem(gds, top)
    if problem:         # the deck would stop on a missing cell, or find nothing in an empty one
        res = DrcResult("klayout", top, report=report, errors=[problem])
        if verbose:
            print(res.summary())
        return res
    cmd = ["klayout", "-b", "-r", str(pdk.klayout_drc_deck()),
           "-rd", f"input={gds}", "-rd", f"report={report}", "-rd", f"top_cell={top}",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "floating_met=1"]
    proc = subprocess.run(cmd, capture_output=True, text=True, env=tool_env(report.parent), stdin=subprocess.DEVNULL)
    res = DrcResult("klayout", top, report=report, log=proc.stdout + proc.stderr)
    tail = _log_tail(res.log)
    if proc.returncode != 0:    # an aborted run: whatever report it left is not the whole check
        res.errors.append(f"KLayout exited with rc {proc.returncode}" + (f" ({tail})" if tail else ""))
    if not report.is_file():
        res.errors.append(f"KLayout wrote no report {report.name}")
    else:
        db = rdb.ReportDatabase("")
        db.load(str(report))
        if db.top_cell_name != top:
            res.errors.append(f"the report {report.name} is of cell {db.top_cell_name!r}, not {top}")
        for item in db.each_item():
            cat = db.category_by_id(item.category_id())
            res.counts[cat.name().strip("'")] += 1
    if verbose:
        print(f"[klayout] {report}")
        print(res.summary())
    return res


def _log_tail(log: str) -> str:
    """The last error line of a tool's log (else its last line), for the one-line verdict."""
    lines = [ln.strip() for ln in log.splitlines() if ln.strip()]
    errs = [ln for ln in lines if "error" in ln.lower()]
    return (errs or lines or [""])[-1][:300]


# Magic's `load` of a cell that the GDS does not hold makes a new empty cell (and its DRC finds
# nothing), so the script asks first whether `gds read` brought the cell in.
_MAGIC_TCL = """
gds read {gds}
if {{[cellname list exists {top}] == 0}} {{
    puts "DICMLDRC_NOCELL {top}"
    quit -noprompt
}}
load {top}
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
set why [drc listall why]
foreach {{msg boxes}} $why {{ puts "DICMLDRC [llength $boxes] $msg" }}
puts "DICMLDRC_TOTAL [drc list count total]"
quit -noprompt
"""


@locked("drc-magic")
def run_magic_drc(gds, top: str, report: Path | None = None, verbose: bool = True) -> DrcResult:
    """Magic full DRC (drc(full) style) of `top`; counts per rule message (rule ID in brackets)."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise FileNotFoundError(gds)
    rdir = _report_dir(gds, top)
    report = Path(report).resolve() if report else rdir / f"{top}.magic.drc.txt"
    if report.exists():
        report.unlink()
    work = rdir / f"{top}.magic"
    work.mkdir(exist_ok=True)
    script = work / "drc.tcl"
    script.write_text(_MAGIC_TCL.format(gds=gds, top=top))
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(pdk.magicrc()), str(script)]
    proc = subprocess.run(cmd, capture_output=True, text=True, cwd=work, env=tool_env(work),
                          stdin=subprocess.DEVNULL)
    out = proc.stdout + proc.stderr
    report.write_text(out)
    res = DrcResult("magic", top, report=report, log=out)
    if re.search(rf"^DICMLDRC_NOCELL {re.escape(top)}$", out, re.M):
        res.errors.append(f"top cell {top} is not in {gds.name} (Magic's gds read did not bring it in)")
        if verbose:
            print(f"[magic] {report}")
            print(res.summary())
        return res
    seen_total = False
    for line in out.splitlines():
        m = re.match(r"DICMLDRC (\d+) (.*)", line)
        if m:
            msg = m.group(2).strip()
            rid = re.search(r"\(([^()]*)\)\s*$", msg)
            res.counts[rid.group(1) if rid else msg] += int(m.group(1))
        elif line.startswith("DICMLDRC_TOTAL"):
            seen_total = True
    if not seen_total:
        raise RuntimeError(f"Magic DRC did not finish (rc {proc.returncode}):\n{out[-3000:]}")
    if proc.returncode != 0:
        res.errors.append(f"Magic exited with rc {proc.returncode} ({_log_tail(out)})")
    problem = top_cell_problem(gds, top)
    if problem:         # in the GDS but empty: nothing was checked
        res.errors.append(problem)
    if verbose:
        print(f"[magic] {report}")
        print(res.summary())
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--magic", action="store_true", help="run Magic's DRC instead of KLayout's")
    ap.add_argument("--both", action="store_true", help="run KLayout and Magic; pass only if both pass")
    a = ap.parse_args(argv)
    results = []
    if a.both or not a.magic:
        results.append(run_klayout_drc(a.gds, a.top, verbose=False))
    if a.both or a.magic:
        results.append(run_magic_drc(a.gds, a.top, verbose=False))
    if not a.both:
        print(results[0].summary())
    else:
        for r in results:
            print(f"[{r.tool}] {r.report}: {r.total} violations")
            s = r.summary(final=False)
            if s:
                print(s)
        total = sum(r.total for r in results)
        errors = [f"{r.tool}: {e}" for r in results for e in r.errors]
        if all(r.passed for r in results):
            print(f"DRC PASS {a.top}")
        else:
            print(f"DRC FAIL {a.top}: " + "; ".join([f"{total} violations"] + errors))
    return 0 if all(r.passed for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
