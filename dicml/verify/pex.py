"""PEX: Magic R-C extraction to a subcircuit that benches swap in for the schematic one.

    python -m dicml.verify.pex --gds build/gds/X.gds --top X --schematic build/netlists/X.spice

Flow (files under build/pex/<cell>/):
  1. Magic (tcl/rc.tcl): `extract do resistance/capacitance/coupling`, `extract all`, `ext2sim`,
     `extresist tolerance 10`, `extresist ignore <supply ports>` (unless --supply-r),
     `extresist all`, then `ext2spice hierarchy off`,
     `subcircuit top on`, `cthresh 0`, `extresist on` -> <cell>.rc.raw.spice (flat: every device,
     every coupling C (fF), the extresist R networks).
  2. Post-processing -> <cell>.pex.spice:
     - the `.subckt <cell>` port list is put in the schematic's order (Magic orders ports as it
       finds the labels), so `X... <cell>` lines written for the schematic work unchanged;
     - every device model must be one the combined ngspice lib defines
       (sky130_fd_pr__nfet_01v8 / pfet_01v8 / res_high_po_0pXX ...);
     - units: the kit magicrc sets `ext2spice scale off` and the extract style has `lambda 1E6`,
       so Magic writes w/l/pd/ps in µm and ad/as in µm² (w=1, ad=0.53), which is what the model
       lib's `.option scale=1.0u` expects. Should a netlist come out in SI units (w=1e-06, e.g.
       extract style ngspice(si)), lengths are multiplied by 1e6 and areas by 1e12 and the
       fix is noted in the header.
  3. ngspice check: a tiny `op` deck (`.lib <combined>/sky130.lib.spice tt`) instantiates the
     PEX subckt with supply pins tied to 0 / VDD and every other pin driven to VDD/2 through
     10 kΩ; it must converge. With a schematic, the same deck runs on the schematic subckt too
     and the source currents are compared (reported, not judged).

Ends with one line: `PEX PASS <cell>: <n> devices, <r> R, <c> C, ...` or `PEX FAIL <cell>: <reason>`.
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from dicml import pdk
from dicml.benches.common import THREADS
from dicml.tools import ToolError, locked, run_ngspice
from dicml.verify.lvs import REPO, VerifyError, run_magic, spice_lines, subckt_pins, unlink

GROUND_PINS = {"vss", "gnd", "vgnd", "vnb", "sub", "0", "vsubs", "avss", "dvss"}
SUPPLY_PINS = {"vdd", "vpwr", "vpb", "vcc", "avdd", "dvdd"}
VDD_NOMINAL = 1.8
LEN_PARAMS = ("w", "l", "pd", "ps")
AREA_PARAMS = ("ad", "as")


@dataclass
class PexResult:
    cell: str
    passed: bool
    reason: str = ""
    netlist: Path | None = None
    raw_netlist: Path | None = None
    ports: list[str] = field(default_factory=list)
    n_devices: int = 0
    n_r: int = 0
    n_c: int = 0
    c_total_ff: float = 0.0
    r_total_ohm: float = 0.0
    models: dict[str, int] = field(default_factory=dict)
    unit_fix: str = ""
    warnings: list[str] = field(default_factory=list)
    sim_ok: bool = False
    sim_currents: dict[str, float] = field(default_factory=dict)
    sch_currents: dict[str, float] = field(default_factory=dict)
    seconds: float = 0.0

    def line(self) -> str:
        if not self.passed:
            return f"PEX FAIL {self.cell}: {self.reason}"
        s = (f"PEX PASS {self.cell}: {self.n_devices} devices, {self.n_r} R, {self.n_c} C "
             f"(total C {self.c_total_ff:.3f} fF), ngspice op ok")
        d = self.max_current_delta()
        if d is not None:
            s += f", max |ΔI| vs schematic {d * 1e6:.3g} µA"
        return s

    def max_current_delta(self) -> float | None:
        keys = set(self.sim_currents) & set(self.sch_currents)
        if not keys:
            return None
        return max(abs(self.sim_currents[k] - self.sch_currents[k]) for k in keys)

    def __bool__(self) -> bool:
        return self.passed


# ---------------------------------------------------------------- model library

_LIB_MODELS: set[str] | None = None


def lib_models() -> set[str]:
    """Subcircuit names the combined ngspice library (tt section files) defines, lower case."""
    global _LIB_MODELS
    if _LIB_MODELS is None:
        root = pdk.model_lib().parent
        names: set[str] = set()
        files = list((root / "continuous").glob("*.spice")) + list((root / "rescap").glob("*.spice"))
        files += [root / "corners" / "tt.spice"] + list((root / "corners" / "tt").glob("*.spice"))
        pat = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
        for f in files:
            try:
                names.update(m.group(1).lower() for m in pat.finditer(f.read_text(errors="replace")))
            except OSError:
                pass
        _LIB_MODELS = names
    return _LIB_MODELS


def _num(v: str) -> float:
    """SPICE number with optional scale suffix."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?\w*", v.strip().lower())
    if not m:
        raise ValueError(v)
    mult = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18, None: 1.0}[m.group(2)]
    return float(m.group(1)) * mult


# ---------------------------------------------------------------- post-processing

JUNCTION_PARAMS = {"ad": ("pd", 0), "as": ("ps", 2), "pd": ("ad", 0), "ps": ("as", 2)}
_NODE_SUFFIX = re.compile(r"\.(?:n|t)\d+$")


def _junction_guard(line: str, names: list[str], stats: dict) -> str:
    """Negative junction area / perimeter (ad, as, pd, ps) on a fet line from ext2spice.

    Magic (ext2spice, hierarchy off) shares a node's junction area and perimeter out among the
    devices on it and can leave one device a negative share (seen on the bias block: a VSS dummy
    with `as=-76.7 ps=-329.7`). ngspice takes it as a negative junction capacitance.
    - Clamped to 0 (and listed in stats["clamped"], a warning of the run) when that terminal is
      on the device's body net: the junction is then shorted, so its capacitance changes nothing
      the netlist can show (every tied dummy, D = S = G = bulk rail).
    - Anywhere else the figure of a signal net would be wrong (too little capacitance, optimistic
      delays) and the true share is unknown: the extraction FAILS loudly (VerifyError), naming the
      device, the terminal net and the values.
    names: the line's nodes and model (d, g, s, b, model), without the device name."""
    tok = line.split()
    params = {t.split("=", 1)[0].lower(): i for i, t in enumerate(tok) if "=" in t}
    neg = {}
    for k, i in params.items():
        if k in JUNCTION_PARAMS:
            try:
                v = _num(tok[i].split("=", 1)[1])
            except ValueError:
                continue
            if v < 0:
                neg[k] = v
    if not neg:
        return line
    if len(names) < 5:
        raise VerifyError(f"negative junction parameter on a line without d g s b nodes: {line}")
    dev, d, s, b = tok[0], names[0], names[2], names[3]
    bare = lambda n: _NODE_SUFFIX.sub("", n).lower()  # noqa: E731
    for k in neg:
        node = d if JUNCTION_PARAMS[k][1] == 0 else s
        if bare(node) != bare(b):
            raise VerifyError(
                f"Magic wrote a negative junction {k}={neg[k]:g} on {dev} ({'drain' if node == d else 'source'} "
                f"net {node}, body {b}): a signal junction's capacitance would be wrong; not clamped")
    for k in neg:
        i = params[k]
        tok[i] = f"{tok[i].split('=', 1)[0]}=0"
    stats["clamped"].append(f"{dev}: " + " ".join(f"{k}={v:g}" for k, v in sorted(neg.items()))
                            + f" -> 0 (terminal on its body net {b}: shorted junction)")
    return " ".join(tok)


def postprocess(raw_text: str, top: str, pins: list[str] | None, src: str = "") -> tuple[str, dict]:
    """Return (netlist text, stats). Raises VerifyError for a netlist that cannot be used."""
    lines = raw_text.splitlines()
    # join continuations so each element is one line
    joined: list[str] = []
    for ln in lines:
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:].strip()
        else:
            joined.append(ln)
    stats = dict(n_r=0, n_c=0, n_dev=0, c_ff=0.0, r_ohm=0.0, models={}, unit_fix="", ports=[], clamped=[])
    si_units = None
    out: list[str] = []
    found = False
    known = lib_models()
    for ln in joined:
        s = ln.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            tok = s.split()
            if len(tok) > 1 and tok[1].lower() == top.lower():
                found = True
                ports = tok[2:]
                if pins is not None:
                    lp = {p.lower(): p for p in ports}
                    missing = [p for p in pins if p.lower() not in lp]
                    extra = [p for p in ports if p.lower() not in {q.lower() for q in pins}]
                    if missing or extra:
                        raise VerifyError(
                            "ports differ from schematic pins"
                            + (f"; missing in layout: {' '.join(missing)}" if missing else "")
                            + (f"; extra in layout: {' '.join(extra)}" if extra else ""))
                    ports = [lp[p.lower()] for p in pins]
                stats["ports"] = ports
                out.append(f".subckt {top} {' '.join(ports)}")
                continue
            raise VerifyError(f"unexpected nested .subckt in flat PEX netlist: {s}")
        if not s or s.startswith("*") or low.startswith(".ends") or low.startswith("."):
            out.append(ln)
            continue
        kind = low[0]
        tok = s.split("$")[0].split()
        if kind == "r":
            stats["n_r"] += 1
            try:
                stats["r_ohm"] += _num(tok[3])
            except (IndexError, ValueError):
                pass
        elif kind == "c":
            stats["n_c"] += 1
            try:
                stats["c_ff"] += _num(tok[3]) * 1e15
            except (IndexError, ValueError):
                pass
        elif kind == "x":
            stats["n_dev"] += 1
            names = [t for t in tok[1:] if "=" not in t]
            model = names[-1] if names else "?"
            if model.lower() not in known:
                raise VerifyError(f"device model {model} is not defined by the combined ngspice lib ({s})")
            stats["models"][model] = stats["models"].get(model, 0) + 1
            params = {k.lower(): v for k, v in (t.split("=", 1) for t in tok if "=" in t)}
            if "w" in params or "l" in params:
                try:
                    ref = _num(params.get("l") or params.get("w"))
                except ValueError:
                    raise VerifyError(f"cannot read l/w of {s}")
                is_si = ref < 1e-3
                if si_units is None:
                    si_units = is_si
                elif si_units != is_si:
                    raise VerifyError(f"mixed units among devices ({s})")
                if is_si:
                    new = []
                    for t in tok:
                        if "=" in t:
                            k, v = t.split("=", 1)
                            if k.lower() in LEN_PARAMS:
                                t = f"{k}={_num(v) * 1e6:.6g}"
                            elif k.lower() in AREA_PARAMS:
                                t = f"{k}={_num(v) * 1e12:.6g}"
                        new.append(t)
                    ln = " ".join(new)
                ln = _junction_guard(ln, names, stats)
        elif kind in "mqd":
            raise VerifyError(f"primitive device line {s}: the kit models are subcircuits (X)")
        out.append(ln)
    if not found:
        raise VerifyError(f"no .subckt {top} in the extracted netlist")
    if si_units:
        stats["unit_fix"] = "SI lengths (m) converted to µm (x1e6), areas to µm² (x1e12)"
    head = [f"* dicml PEX of {top}: Magic R-C extraction (coupling C, extresist R), flat",
            f"* source: {src}",
            f"* ports in schematic order; units µm/µm² for `.option scale=1.0u` (combined lib)",
            f"* {stats['n_dev']} devices, {stats['n_r']} R, {stats['n_c']} C"]
    if stats["unit_fix"]:
        head.append(f"* unit fix: {stats['unit_fix']}")
    return "\n".join(head + out) + "\n", stats


# ---------------------------------------------------------------- ngspice check

def op_deck(top: str, ports: list[str], include: Path, vdd: float = VDD_NOMINAL, corner: str = "tt",
            bias: dict[str, float] | None = None) -> str:
    """op deck: pins named in `bias` are driven hard to that voltage; ground/supply names to 0/vdd;
    every other pin to vdd/2 through 10 kΩ."""
    bias = {k.lower(): v for k, v in (bias or {}).items()}
    lines = [f"* dicml PEX op check of {top}", f".lib {pdk.model_lib()} {corner}", f".include {include}"]
    nodes = []
    for i, p in enumerate(ports):
        n = f"n_{i}"
        nodes.append(n)
        pl = p.lower()
        if pl in bias:
            lines.append(f"Vp{i} {n} 0 {bias[pl]}")
        elif pl in GROUND_PINS:
            lines.append(f"Vp{i} {n} 0 0")
        elif pl in SUPPLY_PINS:
            lines.append(f"Vp{i} {n} 0 {vdd}")
        else:
            lines.append(f"Rp{i} {n} m_{i} 10k")
            lines.append(f"Vp{i} m_{i} 0 {vdd / 2}")
    lines.append(f"Xdut {' '.join(nodes)} {top}")
    lines += [".control", THREADS, "op"] + [f"print i(vp{i})" for i in range(len(ports))] + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_op(deck: Path, ports: list[str]) -> dict[str, float]:
    log = deck.with_suffix(".log")
    unlink(log)
    try:
        p = run_ngspice(deck)
    except ToolError as e:
        raise VerifyError(str(e)) from e
    log.write_text(p.stdout)
    cur = {}
    for i, port in enumerate(ports):
        m = re.search(rf"^i\(vp{i}\)\s*=\s*(\S+)", p.stdout, re.M | re.I)
        if m:
            cur[port] = float(m.group(1))
    bad = re.search(r"^(?:Error|.*fatal|.*singular matrix|.*Timestep too small|"
                    r".*unknown subckt|.*could not find a valid modelname).*$", p.stdout, re.M | re.I)
    if bad or len(cur) != len(ports):
        why = bad.group(0).strip() if bad else f"op printed {len(cur)} of {len(ports)} currents"
        raise VerifyError(f"ngspice op failed: {why} (see {log})")
    return cur


# ---------------------------------------------------------------- entry point

@locked("pex")
def run_pex(gds, top: str, schematic_spice=None, outdir=None, *, simulate: bool = True,
            rtol: float = 10, magic: str = "magic", bias: dict[str, float] | None = None,
            tie_substrate: bool = True, supply_r: bool = False) -> PexResult:
    t_start = time.time()
    out = Path(outdir) if outdir else REPO / "build" / "pex" / top
    out.mkdir(parents=True, exist_ok=True)
    res = PexResult(cell=top, passed=False)
    res.netlist = out / f"{top}.pex.spice"
    res.raw_netlist = out / f"{top}.rc.raw.spice"
    unlink(res.netlist, res.raw_netlist)

    def fail(reason: str) -> PexResult:
        res.reason = reason
        res.seconds = time.time() - t_start
        return res

    pins = None
    if schematic_spice is not None:
        sch = Path(schematic_spice)
        if not sch.is_file():
            return fail(f"no schematic netlist at {sch}")
        pins = subckt_pins(sch.read_text(errors="replace"), top)
        if pins is None:
            return fail(f"schematic {sch} has no .subckt {top}")
    env = {"DICML_RTOL": str(rtol)}
    if not supply_r:
        # Supply nets get no extresist network: their R is irrelevant to the benches (the supplies
        # are ideal sources at the ports and carry DC), yet on the rings and taps it was 98 % of the
        # R elements (conventional latch: 1538 of 1566) and each R split its coupling C into
        # per-node pieces. Measured on the conventional latch (docs/notes.md): clock-to-Q 76.436 ps
        # at tt and 84.264 ps at ss:1.62:125 either way; one clk_to_q deck 165 s -> 18 s.
        ports = pins if pins is not None else []
        sup = [p for p in ports if p.lower() in GROUND_PINS | SUPPLY_PINS]
        if sup:
            env["DICML_RIGNORE"] = " ".join(sup)
    try:
        run_magic("rc.tcl", Path(gds), top, res.raw_netlist, out / "ext", out / "magic_rc.log", magic=magic,
                  extra_env=env)
        text, st = postprocess(res.raw_netlist.read_text(errors="replace"), top, pins, src=str(gds))
    except VerifyError as e:
        return fail(str(e))
    res.ports, res.n_r, res.n_c, res.n_devices = st["ports"], st["n_r"], st["n_c"], st["n_dev"]
    res.c_total_ff, res.r_total_ohm, res.models, res.unit_fix = st["c_ff"], st["r_ohm"], st["models"], st["unit_fix"]
    log = (out / "magic_rc.log").read_text(errors="replace")
    res.warnings = sorted(set(re.findall(r"^Error in extracting node \S+", log, re.M)))
    res.warnings += [f"negative junction clamped: {c}" for c in st["clamped"]]
    if tie_substrate and "vsubs" not in {p.lower() for p in res.ports} and re.search(r"\bVSUBS\b", text):
        # Magic's substrate node with no labelled tap: in a flat subckt it would float (singular
        # matrix in op). The chip substrate is ground, so tie it to the global node 0.
        text = re.sub(r"(?<=\s)VSUBS(?=\s|$)", "0", text, flags=re.M)
        res.warnings.append("substrate node VSUBS is not a port (no labelled p-tap): tied to global 0")
    res.netlist.write_text(text)
    if res.n_devices == 0:
        return fail("no devices extracted")
    if simulate:
        simdir = out / "sim"
        simdir.mkdir(exist_ok=True)
        deck = simdir / "op_pex.sp"
        deck.write_text(op_deck(top, res.ports, res.netlist.resolve(), bias=bias))
        try:
            res.sim_currents = run_op(deck, res.ports)
        except VerifyError as e:
            return fail(str(e))
        res.sim_ok = True
        if schematic_spice is not None:
            deck = simdir / "op_sch.sp"
            deck.write_text(op_deck(top, res.ports, Path(schematic_spice).resolve(), bias=bias))
            try:
                res.sch_currents = run_op(deck, res.ports)
            except VerifyError as e:
                return fail(f"schematic op (for comparison): {e}")
    res.passed = True
    res.seconds = time.time() - t_start
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m dicml.verify.pex", description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--schematic", default=None, help="SPICE file with .subckt <top> (port order, op compare)")
    ap.add_argument("--outdir", default=None, help="default build/pex/<top>")
    ap.add_argument("--no-sim", action="store_true", help="skip the ngspice op check")
    ap.add_argument("--bias", action="append", default=[], metavar="PIN=V",
                    help="drive PIN to V volts in the op check (repeatable)")
    ap.add_argument("--rtol", type=float, default=10, help="extresist tolerance (default 10)")
    ap.add_argument("--supply-r", action="store_true",
                    help="also resistance-extract the supply nets (default: they are left lumped)")
    a = ap.parse_args(argv)
    try:
        bias = {k: float(v) for k, v in (b.split("=", 1) for b in a.bias)}
        res = run_pex(a.gds, a.top, a.schematic, a.outdir, simulate=not a.no_sim, rtol=a.rtol, bias=bias,
                      supply_r=a.supply_r)
    except pdk.PdkError as e:
        res = PexResult(cell=a.top, passed=False, reason=str(e))
    if res.netlist and res.netlist.exists():
        print(f"netlist: {res.netlist}")
        print(f"models: {', '.join(f'{k} x{v}' for k, v in sorted(res.models.items()))}")
        if res.unit_fix:
            print(f"unit fix: {res.unit_fix}")
    for w in res.warnings:
        print(f"warning: {w}")
    for k, v in res.sim_currents.items():
        ref = res.sch_currents.get(k)
        print(f"  I({k}) pex {v:.6g} A" + (f"  schematic {ref:.6g} A" if ref is not None else ""))
    print(res.line())
    return 0 if res.passed else 1


if __name__ == "__main__":
    sys.exit(main())


# ---------------------------------------------------------------- per-net parasitics
# Used to judge a layout (wiring C of the critical nets, drain junction area) and by the tests that
# hold it to a bound. Magic names only labelled nets; the others (ST, SH, TAIL, ...) are found by
# matching the extracted devices against the schematic ones (model, w, l, known terminals).

_RES_SUFFIX = re.compile(r"\.(?:n|t)\d+$")


def _elements(text: str) -> list[list[str]]:
    out: list[list[str]] = []
    for ln in spice_lines(text):
        s = ln.strip()
        if s and not s.startswith("*") and not s.startswith("."):
            out.append(s.split("$")[0].split())
    return out


def _devices(text: str) -> list[dict]:
    """X lines as {nodes: [...], model, params}; fets have nodes d g s b, resistors a b body."""
    devs = []
    for tok in _elements(text):
        if tok[0][0].lower() != "x":
            continue
        names = [t for t in tok[1:] if "=" not in t]
        params = {k.lower(): v for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t)}
        devs.append(dict(nodes=names[:-1], model=names[-1].lower(), params=params))
    return devs


def _key(d: dict) -> tuple:
    p = d["params"]
    return (d["model"], round(_num(p.get("w", "0")), 3), round(_num(p.get("l", "0")), 3))


def net_map(pex_text: str, schematic_text: str, top: str | None = None) -> dict[str, str]:
    """Extracted node (extresist suffix stripped) -> schematic net name, for every node that the
    device terminals identify. Named nodes map to themselves."""
    sch = [d for d in _devices(schematic_text)]
    if top is not None:
        pass
    ext = _devices(pex_text)
    known: dict[str, str] = {}
    for d in ext:
        for n in d["nodes"]:
            b = _RES_SUFFIX.sub("", n)
            if "#" not in b and not b.startswith(("a_", "m1_", "m2_", "li_", "w_")):
                known[b] = b
    by_key: dict[tuple, list[dict]] = {}
    for d in sch:
        by_key.setdefault(_key(d), []).append(d)

    def options(d):
        """Candidate assignments {ext node: sch net} consistent with what is known."""
        nodes = [_RES_SUFFIX.sub("", n) for n in d["nodes"]]
        out = []
        for s in by_key.get(_key(d), []):
            sn = s["nodes"]
            perms = [sn]
            if "fet" in d["model"]:
                perms.append([sn[2], sn[1], sn[0]] + sn[3:])     # drain/source swapped
            else:
                perms.append([sn[1], sn[0]] + sn[2:])
            for p in perms:
                asg, ok = {}, True
                for e, n in zip(nodes, p):
                    want = known.get(e, asg.get(e))
                    if want is None:
                        asg[e] = n
                    elif want != n:
                        ok = False
                        break
                if ok:
                    out.append(asg)
        return out

    changed = True
    while changed:
        changed = False
        for d in ext:
            opts = options(d)
            if not opts:
                continue
            for e in set(opts[0]):
                vals = {o.get(e) for o in opts}
                if len(vals) == 1 and None not in vals and e not in known:
                    known[e] = vals.pop()
                    changed = True
    return known


GROUND_NODES = {"0", "gnd", "vsubs"}


def net_parasitics(pex_text: str, schematic_text: str) -> dict[str, dict]:
    """Per schematic net: `c_ff` (all extracted C from the net to any other net or ground, fF),
    `to` (fF per other net), `ad` / `pd` (µm², µm: drain/source junction area and perimeter on the
    net, summed over the devices)."""
    m = net_map(pex_text, schematic_text)

    def net(n):
        b = _RES_SUFFIX.sub("", n)
        if b.lower() in GROUND_NODES:
            return "0"
        return m.get(b, b)

    out: dict[str, dict] = {}

    def rec(n):
        return out.setdefault(n, dict(c_ff=0.0, to={}, ad=0.0, pd=0.0))

    for tok in _elements(pex_text):
        if tok[0][0].lower() == "c" and len(tok) >= 4:
            a, b = net(tok[1]), net(tok[2])
            if a == b:
                continue
            v = _num(tok[3]) * 1e15
            for x, y in ((a, b), (b, a)):
                if x != "0":
                    r = rec(x)
                    r["c_ff"] += v
                    r["to"][y] = r["to"].get(y, 0.0) + v
    for d in _devices(pex_text):
        if "fet" not in d["model"]:
            continue
        p = d["params"]
        for node, a, pp in ((d["nodes"][0], "ad", "pd"), (d["nodes"][2], "as", "ps")):
            r = rec(net(node))
            r["ad"] += _num(p.get(a, "0"))
            r["pd"] += _num(p.get(pp, "0"))
    return out
