"""Bias-block benches' shared frame, and the PSRR bench (row bias_psrr).

Frame: the block `dicml_bias` (through block_netlist, so the extracted view drops in), an ideal
supply, the reference current and eight latch loads, output VBNk gating latch k's tail (the VBN pin
takes no DC current), each latch's VSS through an ammeter (VSSk: that latch's whole tail current).

IREF models the on-chip reference as a bandgap current V_BG/R_poly: an ideal V_BG across a bench
res_high_po resistor (N_BG series units of the latch load), copied by a CCCS into IREF. So IREF
moves with the poly sheet resistance and temperature like a real V_BG/R reference, and the block's
reference drop 4*IREF*RL = 4*V_BG/N_BG does not. V_BG is chosen for swing_se_mv; with the latch's RL
(2.3 kΩ) that makes IREF about 23 µA at tt. iref='const' gives that current as a fixed ideal source
instead. Both are bench elements; the block itself has no ideal element.

Latch loads (bias rows): "a latch's tail driven by the block", i.e. the stand-in of
dicml.circuits.bias.standin_latch (the latch's tail gated by VBN, a steered pair of the latch's data
device, RL loads). frame(topology=...) puts the real latch there instead (dicml/circuits/registry.py);
swing_tracking and shift_register use the real latches.
"""
from __future__ import annotations

import math

import numpy as np

from dicml import BUILD, one_plot_at_a_time, runner
from dicml.benches.common import Measurement, block_netlist, deck
from dicml.circuits import bias
from dicml.corners import CHECK_CORNERS, Corner, parse_corners

N_BG = 20                       # bench reference resistor: N_BG latch-load units in series
DEFAULT_TOPOLOGY = "conventional"


def latch_circuit(topology: str | None, sizes: dict):
    """(circuit, clock_cm function or None). The real latch of `topology` (default conventional) if
    dicml/circuits/registry.py exists; topology='standin' or no registry: the stand-in."""
    topology = topology or DEFAULT_TOPOLOGY
    if topology != "standin":
        try:
            from dicml.circuits.registry import TOPOLOGIES  # noqa: PLC0415
        except ImportError:
            TOPOLOGIES = None
        if TOPOLOGIES is not None:
            entry = TOPOLOGIES[topology]
            return entry.circuit(), getattr(entry, "clock_cm", None)
    return bias.standin_latch(sizes), None


def unit_r_nom(sizes: dict) -> float:
    """One res_unit at tt/27 °C: 325 Ω/sq body plus ~525 Ω of heads at w = 0.69 µm (scaled by width)."""
    u = sizes["res_unit"]
    w, l = float(u["w"]), float(u["l"])
    return 325.0 * l / w + 525.0 * 0.69 / w


def iref_nominal_a(sizes: dict) -> float:
    """The reference current for a swing_se_mv single-ended swing at tt: drop = 4 * IREF * RL."""
    return float(sizes.get("swing_se_mv", 200)) * 1e-3 / (4 * unit_r_nom(sizes))


def iref_lines(sizes: dict, iref: str = "vbg", node: str = "iref", prefix: str = "") -> str:
    """The bench's reference current into `node` (element names get `prefix` after their type letter
    and internal nodes its lower case, so a second copy can sit in a deck that has one already)."""
    i_nom = iref_nominal_a(sizes)
    if iref == "const":
        return f"I{prefix}REF0 0 {node} {i_nom:.6g}"
    u = sizes["res_unit"]
    model = bias.Device("x", "res", ("a", "b", "c"), float(u["w"]), float(u["l"])).model
    vbg = float(sizes.get("swing_se_mv", 200)) * 1e-3 * N_BG / 4      # drop = 4*VBG/N_BG, sheet-free
    p = prefix.lower()
    nets = [f"{p}nbg"] + [f"{p}nbg{i}" for i in range(1, N_BG)] + [f"{p}nbgm"]
    lines = [f"V{prefix}BG {p}nbg 0 {vbg:g}"]
    lines += [f"X{prefix}RBG{i} {nets[i]} {nets[i+1]} 0 {model} l={float(u['l']):g}" for i in range(N_BG)]
    lines += [f"V{prefix}AMBG {p}nbgm 0 0", f"F{prefix}IREF 0 {node} V{prefix}AMBG 1"]
    return "\n".join(lines)


def frame(corner: Corner, sizes: dict, view: str, *, topology: str | None = "standin", iref: str = "vbg",
          vdd_src: str | None = None, latch_vdd: str = "vdd", block=None, extra_pins: str = "",
          block_text: str | None = None) -> tuple[str, str]:
    """(subckts, body). vdd_src overrides the block supply source line; latch_vdd names the net
    that feeds the latches' VDD (a separate quiet supply 'vddl' is added when it is not 'vdd').
    block_text: the block's subckt text (instead of `block` in `view`)."""
    blk = block or bias.bias_block(sizes)
    lat, clock_cm = latch_circuit(topology, sizes)
    subckts = (block_text or block_netlist(blk, view)) + lat.spice()
    v = corner.vdd
    body = [vdd_src or f"VDD vdd 0 {v:g}"]
    if latch_vdd != "vdd":
        body.append(f"VDDL {latch_vdd} 0 {v:g}")
    body.append(iref_lines(sizes, iref))
    # static CML levels: D high (VDD) / DB low (VDD - 0.2), clock in track around its common mode
    cm = clock_cm(v) if clock_cm else v - 0.1
    # Data (and a high-CM clock) come from CML stages whose loads hang on VDD: referenced to VDD,
    # so they move with the supply as on chip. A low clock common mode is referenced to VSS.
    lv = latch_vdd
    body += [f"VDH {lv} dh 0", f"VDL {lv} dl 0.2"]
    if cm > v / 2:
        body += [f"VCKH {lv} ckh {v - cm - 0.1:g}", f"VCKL {lv} ckl {v - cm + 0.1:g}"]
    else:
        body += [f"VCKH ckh 0 {cm + 0.1:g}", f"VCKL ckl 0 {cm - 0.1:g}"]
    pins = " ".join(["iref"] + [f"vbn{k}" for k in range(bias.N_OUT)] + ["vdd", "0"]) + (" " + extra_pins if extra_pins else "")
    body.append(f"XB {pins} {blk.name}")
    for k in range(bias.N_OUT):
        body.append(f"VSS{k} ls{k} 0 0")
        # D DB CK CKB Q QB VBN VDD VSS; clock held in track (CK high), D steered
        body.append(f"XL{k} dh dl ckh ckl q{k} qb{k} vbn{k} {latch_vdd} ls{k} {lat.name}")
    return subckts, "\n".join(body)


def ac_decks(corners, sizes, view, topology):
    decks = []
    for c in corners:
        # latches on their own quiet supply: their input mirror and tail held at the operating point,
        # so the figure is the block's (the latch tail's own drain sensitivity is the latch's row)
        sub, body = frame(c, sizes, view, topology=topology, vdd_src=f"VDD vdd 0 dc {c.vdd:g} ac 1",
                          latch_vdd="vddl")
        ctl = f"""
op
let itail0 = i(vss0)
let vbn0_op = v(vbn0)
print itail0 vbn0_op
ac dec 20 1k 1G
let rel = mag(i(vss0))/abs(op1.itail0)*{c.vdd:g}
let psrr = -20*log10(rel)
let vbn_db = 20*log10(mag(v(vbn0)))
wrdata psrr.txt psrr vbn_db
meas ac psrr10m find psrr at=10e6
meas ac vbn10m find vbn_db at=10e6
"""
        decks.append(runner.Deck(f"bias_psrr {c}", deck("bias psrr", c, sub, body, ctl)))
    return decks


MC_RUNS = 30
MC_SEED0 = 100


def mc_decks(corner, sizes, view="schematic", n=MC_RUNS, chunk=10, topology="standin", block=None):
    """The PSRR deck under the fixed-seed mismatch Monte Carlo (`<process>_mm`, seeds 100..): per run
    an op and a single-frequency .ac at 10 MHz; prints 'PSRRMC <seed> <dB>'."""
    sub, body = frame(corner, sizes, view, topology=topology, vdd_src=f"VDD vdd 0 dc {corner.vdd:g} ac 1",
                      latch_vdd="vddl", block=block)
    out = []
    for start in range(MC_SEED0, MC_SEED0 + n, chunk):
        stop = min(start + chunk, MC_SEED0 + n)
        ctl = f"""
let s = {start}
while s < {stop}
  setseed $&s
  mc_source
  op
  let it0 = i(vss0)
  echo PSRROP $&s $&it0
  ac lin 1 10e6 10e6
  let m = mag(i(vss0))
  echo PSRRAC $&s $&m
  let s = s + 1
end
"""
        out.append(runner.Deck(f"bias_psrr mc {corner} seeds {start}-{stop-1}",
                               deck("bias psrr mc", corner, sub, body, ctl, mismatch=True)))
    return out


def run_mc(corner, sizes: dict | None = None, view: str = "schematic", n: int = MC_RUNS, block=None) -> list[Measurement]:
    """Informational lines beside bias_psrr: min, mean and sigma of the 10 MHz PSRR over the MC."""
    sizes = sizes or bias.load_sizes()
    ops, acs = {}, {}
    for r in runner.run(mc_decks(corner, sizes, view, n, block=block)):
        for line in r.stdout.splitlines():
            f = line.split()
            if len(f) >= 3 and f[0] in ("PSRROP", "PSRRAC"):
                (ops if f[0] == "PSRROP" else acs)[int(float(f[1]))] = float(f[2])
    # the PSRR definition: -20 log10(|i_tail / I_tail| / |v_dd / V_DD|), v_dd = 1 V
    vals = {k: -20 * math.log10(acs[k] / abs(ops[k]) * corner.vdd) for k in acs if k in ops}
    if len(vals) != n:
        raise RuntimeError(f"bias_psrr MC {corner}: {len(vals)} of {n} runs reported")
    a = np.array([vals[k] for k in sorted(vals)])
    note = f"{n}-run {corner.process}_mm MC seeds {MC_SEED0}..: mean {a.mean():.1f} dB, sigma {a.std(ddof=1):.2f} dB"
    return [Measurement("bias_psrr.mc_min", bias.NAME, str(corner), float(a.min()), view, note),
            Measurement("bias_psrr.mc_mean", bias.NAME, str(corner), float(a.mean()), view, note)]


def run(corners=None, view: str = "schematic", short: bool = True, topology: str | None = None,
        sizes: dict | None = None, plot: bool = True, mc: int | None = None) -> list[Measurement]:
    """bias_psrr at each corner; with `mc` runs (default: MC_RUNS in the full form, none in the
    short form), informational MC lines at the first corner (bias_psrr.mc_min / .mc_mean)."""
    topology = topology or "standin"
    corners = parse_corners(corners) if corners else list(CHECK_CORNERS)
    sizes = sizes or bias.load_sizes()
    results = runner.run(ac_decks(corners, sizes, view, topology))
    out, curves = [], []
    for c, r in zip(corners, results):
        val = r.value("psrr10m")
        out.append(Measurement("bias_psrr", bias.NAME, str(c), val, view,
                               f"latch 0 tail (gate VBN0, {1e6 * r.value('itail0'):.1f} uA) vs VDD, .ac; "
                               f"v(VBN0)/v(VDD) {r.value('vbn10m'):.1f} dB at 10 MHz"))
        d = np.loadtxt(r.file("psrr.txt"))
        curves.append((str(c), d[:, 0], d[:, 1]))
    if plot:
        write_plot(curves, BUILD / "plots" / f"bias_psrr_{view}.png")
    n_mc = (0 if short else MC_RUNS) if mc is None else mc
    if n_mc:
        out += run_mc(corners[0], sizes, view, n_mc)
    return out


@one_plot_at_a_time
def write_plot(curves, path):
    import matplotlib  # noqa: PLC0415
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt  # noqa: PLC0415
    path.parent.mkdir(parents=True, exist_ok=True)
    fig, ax = plt.subplots(figsize=(7, 4))
    for name, f, p in curves:
        ax.semilogx(f, p, label=name)
    from dicml.spec import load_spec  # noqa: PLC0415
    row = load_spec().rows["bias_psrr"]
    ax.axhline(row.min, color="k", ls="--", lw=0.8, label=f"limit {row.min:g} dB (brief {row.brief_min:g} dB)")
    ax.axvline(10e6, color="gray", ls=":", lw=0.8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("tail-current PSRR (dB)")
    ax.set_title("dicml_bias: tail-current PSRR")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path
