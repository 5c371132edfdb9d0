"""LVS: Magic extracts the GDS, netgen compares it with the schematic subcircuit.

    python -m dicml.verify.lvs --gds build/gds/X.gds --top X --schematic build/netlists/X.spice

Flow (files under build/lvs/<cell>/ unless told otherwise):
  1. Magic (`-dnull -noconsole`, the kit's sky130A.magicrc, tcl/ext.tcl): `extract all`,
     `ext2spice lvs` -> <cell>.lvs.spice (µm units: the kit magicrc sets `ext2spice scale off`).
  2. netgen `-batch lvs` with the kit's sky130A_setup.tcl (via tcl/lvs.tcl) -> <cell>.lvs.report.
     netgen always exits 0, so the old report is deleted first and only a report written after the
     run started is read.
  3. PASS only if: "Final result: Circuits match uniquely.", no property errors (W, L, resistor l),
     the extracted top-cell ports equal the schematic pins by name, the top-level pin lists are
     equivalent, and nothing but kit devices (sky130_fd_pr__*) is a black box.

Fingers: the kit setup merges parallel MOS devices with `w add` and deletes `nf`, so a schematic
`XM1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2` (w = total width) matches Magic's two
extracted w=1 fingers. Resistors: Magic names a res_high_po by its width
(sky130_fd_pr__res_high_po_0p69 l=<body length>), as dicml.circuits.netlist writes it.

Ends with one line: `LVS PASS <cell>` or `LVS FAIL <cell>: <reason>`; exit code 0 / 1.
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from dicml import pdk
from dicml.tools import locked, tool_env

TCL_DIR = Path(__file__).resolve().parent / "tcl"
REPO = Path(__file__).resolve().parents[2]
KIT_DEVICE_PREFIX = "sky130_fd_pr__"


class VerifyError(RuntimeError):
    pass


@dataclass
class LvsResult:
    cell: str
    passed: bool
    reason: str = ""
    report: Path | None = None
    layout_netlist: Path | None = None
    property_errors: list[str] = field(default_factory=list)
    black_boxes: list[str] = field(default_factory=list)
    layout_ports: list[str] = field(default_factory=list)
    schematic_pins: list[str] = field(default_factory=list)
    seconds: float = 0.0

    def line(self) -> str:
        return f"LVS PASS {self.cell}" if self.passed else f"LVS FAIL {self.cell}: {self.reason}"

    def __bool__(self) -> bool:
        return self.passed


# ---------------------------------------------------------------- helpers shared with pex.py

def spice_lines(text: str) -> list[str]:
    """Logical SPICE lines: '+' continuations joined, comments and blank lines dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def subckt_pins(spice_text: str, name: str) -> list[str] | None:
    """Port list of `.subckt name ...` (case-insensitive name), or None if absent."""
    for ln in spice_lines(spice_text):
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == name.lower():
            return [t for t in tok[2:] if "=" not in t]
    return None


def unlink(*paths: Path) -> None:
    for p in paths:
        try:
            p.unlink()
        except FileNotFoundError:
            pass


def run_magic(script: str, gds: Path, top: str, out: Path, extdir: Path, log: Path,
              magic: str = "magic", extra_env: dict[str, str] | None = None) -> None:
    """Run one of tcl/<script> in Magic; raise VerifyError unless it wrote `out` (deleted first)."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise VerifyError(f"no GDS at {gds}")
    out.parent.mkdir(parents=True, exist_ok=True)
    extdir.mkdir(parents=True, exist_ok=True)
    unlink(out, log)
    env = tool_env(extdir, dict(DICML_GDS=str(gds), DICML_CELL=top, DICML_OUT=str(out.resolve()),
                                DICML_EXTDIR=str(extdir.resolve()), **(extra_env or {})))
    cmd = [magic, "-dnull", "-noconsole", "-rcfile", str(pdk.magicrc()), str(TCL_DIR / script)]
    try:
        p = subprocess.run(cmd, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           env=env, cwd=str(extdir), text=True, errors="replace")
    except FileNotFoundError as e:
        raise VerifyError(f"magic not found: {e}") from e
    log.write_text(p.stdout)
    m = re.search(r"DICML_ERROR: (.*)", p.stdout)
    if m:
        raise VerifyError(m.group(1).strip())
    if "DICML_EXT_DONE" not in p.stdout or not out.exists():
        raise VerifyError(f"magic wrote no new netlist {out} (rc {p.returncode}, see {log})")


# ---------------------------------------------------------------- netgen report

def parse_report(text: str, top: str) -> tuple[bool, str, list[str], list[str]]:
    """Judge a netgen report. Returns (passed, reason, property_errors, black_boxes)."""
    finals = re.findall(r"^Final result:\s*(.*)$", text, re.M)
    props: list[str] = []
    # property error blocks: "dev:inst vs. dev:inst:" followed by indented " w circuit1: ..." lines
    for m in re.finditer(r"^(\S+ vs\. \S+):?\s*\n((?:[ \t]+\S.*\n?)+)", text, re.M):
        for ln in m.group(2).splitlines():
            if "circuit1:" in ln or "circuit2:" in ln or "delta" in ln:
                props.append(f"{m.group(1).rstrip(':')} {' '.join(ln.split())}")
    boxes: set[str] = set()
    for m in re.finditer(r"Circuit 1 cell (\S+) and Circuit 2 cell (\S+) are black boxes", text):
        boxes.update(m.groups())
    for m in re.finditer(r"cell (\S+) is a placeholder", text):
        boxes.add(m.group(1))
    own_boxes = sorted(b for b in boxes if not b.startswith(KIT_DEVICE_PREFIX))
    if not finals:
        return False, "netgen report has no 'Final result' line", props, own_boxes
    final = finals[-1].strip()
    if own_boxes:
        return False, f"black box of own cell(s): {', '.join(own_boxes)}", props, own_boxes
    if "Top level cell failed pin matching" in text:
        detail = _mismatch_summary(text)
        return False, f"top level cell failed pin matching{'; ' + detail if detail else ''}", props, own_boxes
    if not final.startswith("Circuits match uniquely"):
        why = final.rstrip(".")
        detail = _mismatch_summary(text)
        return False, f"{why}{'; ' + detail if detail else ''}", props, own_boxes
    if "Property errors were found" in text or props or "with property errors" in text:
        shown = "; ".join(props[:4]) + (f" (+{len(props) - 4} more)" if len(props) > 4 else "")
        return False, f"property errors: {shown or 'see report'}", props, own_boxes
    return True, "", props, own_boxes


def _mismatch_summary(text: str) -> str:
    """From the last (top-cell) subcircuit summary and mismatch lists: counts and unmatched names."""
    parts = []
    i = text.rfind("Subcircuit summary:")
    block = text[i:] if i >= 0 else text
    dev = re.search(r"Number of devices:\s*(\d+)[^|]*\|Number of devices:\s*(\d+)", block)
    nets = re.search(r"Number of nets:\s*(\d+)[^|]*\|Number of nets:\s*(\d+)", block)
    if dev and dev.group(1) != dev.group(2):
        parts.append(f"devices layout {dev.group(1)} vs schematic {dev.group(2)}")
    if nets and nets.group(1) != nets.group(2):
        parts.append(f"nets layout {nets.group(1)} vs schematic {nets.group(2)}")
    lonely = []
    for m in re.finditer(r"^(?:Net|Instance): (\S+)\s*\|\(no matching (?:net|instance)\)", block, re.M):
        lonely.append(f"layout {m.group(1)}")
    for m in re.finditer(r"^\(no matching (?:net|instance)\)\s*\|(?:Net|Instance): (\S+)", block, re.M):
        lonely.append(f"schematic {m.group(1)}")
    for m in re.finditer(r"^(\S.*?) \(\d+(?:->\d+)?\)\s*\|\(no matching element\)", block, re.M):
        lonely.append(f"layout-only device class {m.group(1)}")
    for m in re.finditer(r"^\(no matching element\)\s*\|(\S.*?) \(\d+", block, re.M):
        lonely.append(f"schematic-only device class {m.group(1)}")
    if lonely:
        parts.append("unmatched: " + ", ".join(lonely[:6]) + (" ..." if len(lonely) > 6 else ""))
    return "; ".join(parts)


def undefined_subckts(path: Path, _seen=None) -> set[str]:
    """Subcircuits instantiated (X lines) but defined nowhere in the file or its .include files,
    leaving out kit devices/cells (sky130_fd_*): those would be netgen black boxes."""
    defined, used = set(), set()
    seen = _seen if _seen is not None else set()

    def scan(p: Path):
        p = p.resolve()
        if p in seen or not p.is_file():
            return
        seen.add(p)
        for ln in spice_lines(p.read_text(errors="replace")):
            tok = ln.split()
            key = tok[0].lower()
            if key == ".subckt" and len(tok) > 1:
                defined.add(tok[1].lower())
            elif key == ".include" and len(tok) > 1:
                scan((p.parent / tok[1].strip("'\"")))
            elif key[0] == "x":
                names = [t for t in tok[1:] if "=" not in t]
                if names:
                    used.add(names[-1])
    scan(Path(path))
    return {u for u in used if u.lower() not in defined and not u.lower().startswith("sky130_fd_")}


def run_netgen(layout_spice: Path, schematic_spice: Path, top: str, report: Path, log: Path,
               netgen: str = "netgen") -> None:
    """Run netgen after deleting the old report: a report that exists afterwards is this run's."""
    unlink(report, log, report.with_suffix(".json"))
    env = tool_env(report.parent, {"DICML_NETGEN_SETUP": str(pdk.netgen_setup())})
    cmd = [netgen, "-batch", "lvs", f"{Path(layout_spice).resolve()} {top}",
           f"{Path(schematic_spice).resolve()} {top}", str(TCL_DIR / "lvs.tcl"), str(report.resolve())]
    try:
        p = subprocess.run(cmd, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           env=env, cwd=str(report.parent), text=True, errors="replace")
    except FileNotFoundError as e:
        raise VerifyError(f"netgen not found: {e}") from e
    log.write_text(p.stdout)


# ---------------------------------------------------------------- entry point

@locked("lvs")
def run_lvs(gds, top: str, schematic_spice, workdir=None, *, magic: str = "magic",
            netgen: str = "netgen") -> LvsResult:
    """Extract `top` from `gds` with Magic and compare with `.subckt top` in `schematic_spice`.

    Never raises for a design or tool problem: returns LvsResult(passed=False, reason=...).
    """
    t_start = time.time()
    gds, schematic_spice = Path(gds), Path(schematic_spice)
    work = Path(workdir) if workdir else REPO / "build" / "lvs" / top
    work.mkdir(parents=True, exist_ok=True)
    res = LvsResult(cell=top, passed=False)
    res.report = work / f"{top}.lvs.report"
    res.layout_netlist = work / f"{top}.lvs.spice"
    # Old results go first, so nothing from an earlier run can be read as this run's.
    unlink(res.report, res.layout_netlist)

    def fail(reason: str) -> LvsResult:
        res.reason = reason
        res.seconds = time.time() - t_start
        return res

    if not schematic_spice.is_file():
        return fail(f"no schematic netlist at {schematic_spice}")
    pins = subckt_pins(schematic_spice.read_text(errors="replace"), top)
    if pins is None:
        return fail(f"schematic {schematic_spice} has no .subckt {top}")
    res.schematic_pins = pins
    bb = sorted(undefined_subckts(schematic_spice))
    if bb:
        res.black_boxes = bb
        return fail(f"black box of own cell(s) in schematic (no .subckt): {', '.join(bb)}")
    try:
        run_magic("ext.tcl", gds, top, res.layout_netlist, work / "ext", work / "magic_ext.log", magic=magic)
    except VerifyError as e:
        return fail(f"extraction: {e}")
    ports = subckt_pins(res.layout_netlist.read_text(errors="replace"), top)
    if ports is None:
        return fail(f"extracted netlist has no .subckt {top}")
    res.layout_ports = ports
    bb = sorted(undefined_subckts(res.layout_netlist))
    if bb:
        res.black_boxes = bb
        return fail(f"black box of own cell(s) in layout extraction (no .subckt): {', '.join(bb)}")
    # Pins by name: every schematic pin must be a labelled port of the layout, and no extra ones.
    lp = {p.lower() for p in ports}
    sp = {p.lower() for p in pins}
    pin_msg = ""
    if lp != sp:
        missing = [p for p in pins if p.lower() not in lp]
        extra = [p for p in ports if p.lower() not in sp]
        bits = []
        if missing:
            bits.append(f"schematic pins not ports in layout (unlabelled, or shorted to another pin): "
                        f"{' '.join(missing)}")
        if extra:
            bits.append(f"layout ports not in schematic: {' '.join(extra)}")
        pin_msg = "pin mismatch: " + "; ".join(bits)
    try:
        run_netgen(res.layout_netlist, schematic_spice, top, res.report, work / "netgen.log", netgen=netgen)
    except VerifyError as e:
        return fail(f"netgen: {e}")
    if not res.report.exists():         # deleted before the run: one that exists is this run's
        return fail(f"netgen wrote no report {res.report}")
    ok, reason, res.property_errors, res.black_boxes = parse_report(res.report.read_text(errors="replace"), top)
    if not ok:
        return fail(reason + (f"; {pin_msg}" if pin_msg else ""))
    if pin_msg:
        return fail(pin_msg)
    res.passed = True
    res.seconds = time.time() - t_start
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m dicml.verify.lvs", description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--schematic", required=True, help="SPICE file holding .subckt <top>")
    ap.add_argument("--workdir", default=None, help="default build/lvs/<top>")
    a = ap.parse_args(argv)
    try:
        res = run_lvs(a.gds, a.top, a.schematic, a.workdir)
    except pdk.PdkError as e:
        res = LvsResult(cell=a.top, passed=False, reason=str(e))
    if res.report and res.report.exists():
        print(f"report: {res.report}")
    for pe in res.property_errors:
        print(f"  property: {pe}")
    print(res.line())
    return 0 if res.passed else 1


if __name__ == "__main__":
    sys.exit(main())
