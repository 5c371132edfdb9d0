"""Shared bench fixtures: a divide-by-2 of two latches, and a single latch driving a load latch.

Both return the netlist *body* (instances + ideal stimulus) or a whole deck, around a latch's
subcircuit text taken through `block_netlist`, so the same fixture runs on the extracted view.

Nets of the divide-by-2 (`divider_body`):
  master XM: D=qb DB=q CK=ck CKB=ckb Q=mq QB=mqb VBN=vbn0 VSS=vss0
  slave  XS: D=mq DB=mqb CK=ckb CKB=ck Q=q QB=qb VBN=vbn1 VSS=vss1
  supply VDD: vdd (source `VDD`), each latch's VSS through its own 0 V source VSS0/VSS1 so a bench can
  read one latch's ground current as i(VSS0) (the VBN pin is a gate: that is the latch's whole current).
  The bias is a parameter: `bias(nets, corner) -> text` driving the VBN nets:
  `ideal_bias` (per net, an ideal 25 µA reference from its own ideal supply `vbsup` into a bench-side
  diode-connected copy of one tail unit: the old in-latch diode moved into the bench) or a
  `BlockBias` (one dicml_bias instance, IREF from the bench; what `dicml check` uses by default).
Single-latch fixture (`latch_with_load_body`): DUT XD (D=d DB=db, CK=ck CKB=ckb, Q=q QB=qb, vbn0, vss0)
  loaded by XL (D=q DB=qb, same clock, Q=lq QB=lqb, vbn1, vss1).
"""
from __future__ import annotations

from typing import Callable

from dicml.benches.common import block_netlist, deck
from dicml.circuits import registry
from dicml.corners import Corner

UNIT_CURRENT_A = 25e-6    # the ideal bias's reference current (docs/architecture.md, VBN contract)
# Width of the ideal bias's bench diode in tail units: the former in-latch IBIAS diode, moved into the
# bench as it was (conventional: diode_scale 1.04), so the ideal bias sets the same unit current as on
# main (25/1.04 = 24.0 uA). With a diode of exactly one unit the conventional latch drew 101.3 uA (tt
# op) and 102.6 uA (ff:1.98:-40 toggling): its 4 units + keep-alive are sized to ~24 uA per unit, as the
# block delivers (IREF = swing target / (4 RL), 22.7 uA at tt).
IDEAL_DIODE_UNITS = 1.04
CLOCK_DIFF_PP = 0.8      # V, CK-CKB peak-to-peak differential (each side ±0.2 V around the clock CM).
# 0.4 V p-p (each side ±0.1 V) does not steer the tail fully at 125 °C: the conventional latch's hold
# swing fell to 272 mV at ss:1.62:125 (the brief's minimum 340) with 0.4 V and is 369 mV with 0.8 V.
EDGE_S = 10e-12
BIAS_NOTE = "ideal bias: 25 µA into a bench diode (1.04 tail units) per VBN"

BiasFn = Callable[[list[str], Corner], str]


def ideal_bias(nets: list[str], corner: Corner) -> str:
    """Per VBN net: an ideal 25 µA reference from a separate ideal supply (kept out of i(VDD)) into a
    bench-side diode-connected nfet of IDEAL_DIODE_UNITS tail units (the bias block's unit, the device
    VBN is defined on; body and source at ground). So every VBN-gated tail unit of the latch carries
    about 25/1.04 = 24 µA, as the old in-latch diode made it."""
    from dicml.circuits import bias as B  # noqa: PLC0415
    u = B.tail_unit()
    diode = B.Device("x", "nfet", ("d", "d", "0", "0"), round(float(u["w"]) * IDEAL_DIODE_UNITS, 4), float(u["l"]), 1, "tail")
    lines = [f"VBSUP vbsup 0 {corner.vdd:g}"]
    for n in nets:
        lines.append(f"IREF_{n} vbsup {n} {UNIT_CURRENT_A:g}")
        lines.append(diode.spice().replace("Xx d d 0 0", f"XDREF_{n} {n} {n} 0 0", 1))
    return "\n".join(lines)


ideal_bias.note = BIAS_NOTE
ideal_bias.kind = "ideal"


def bias_note(bias) -> str:
    return getattr(bias, "note", "bias: " + getattr(bias, "__name__", "custom"))


class BlockBias:
    """A BiasFn: one dicml_bias instance biases the bench's latches, VBN net k from output VBNk;
    the unused outputs each drive a dummy load like a latch's VBN input (its tail device's gate).
    IREF is the bench's ideal reference (bandgap model, bias_psrr.iref_lines).

    own_supply=False: the block hangs on the latches' supply `vdd` (as on chip, so a disturbance on
    VDD reaches it). own_supply=True: it hangs on its own ideal source VBSUPB at the corner supply,
    so i(VDD) is the latches' current only ("bias source outside", row supply_current_ripple) and the
    block's own current is i(VBSUPB).

    The block is netlisted in `view` (default schematic: the extracted block is slow for the latch
    transients)."""

    kind = "block"
    SUPPLY_SOURCE = "VBSUPB"

    def __init__(self, sizes: dict | None = None, view: str = "schematic", iref: str = "vbg",
                 own_supply: bool = False):
        from dicml.circuits import bias as B
        self.sizes = sizes or B.load_sizes()
        self.view, self.iref, self.own_supply = view, iref, own_supply
        self._block = B.bias_block(self.sizes)
        self._dummy = B.vbn_dummy(self.sizes)

    def separate(self) -> "BlockBias":
        return BlockBias(self.sizes, self.view, self.iref, own_supply=True)

    @property
    def note(self) -> str:
        where = "own supply" if self.own_supply else "on VDD"
        v = "" if self.view == "schematic" else f" ({self.view})"
        return f"bias: dicml_bias{v} VBNk, {where}, IREF {self.iref}"

    def __call__(self, nets: list[str], corner: Corner) -> str:
        from dicml.benches.bias_psrr import iref_lines
        from dicml.circuits import bias as B
        if len(nets) > B.N_OUT:
            raise ValueError(f"{len(nets)} VBN nets but dicml_bias has {B.N_OUT} outputs")
        sup = "bk_vdd" if self.own_supply else "vdd"
        outs = list(nets) + [f"bk_spare{k}" for k in range(len(nets), B.N_OUT)]
        lines = [block_netlist(self._block, self.view).strip(), self._dummy.spice().strip()]
        if self.own_supply:
            lines.append(f"{self.SUPPLY_SOURCE} bk_vdd 0 {corner.vdd:g}")
        lines.append(iref_lines(self.sizes, self.iref, node="bk_iref", prefix="BK"))
        lines.append(f"XBKBIAS bk_iref {' '.join(outs)} {sup} 0 {self._block.name}")
        lines += [f"XBKD{k} bk_spare{k} 0 {self._dummy.name}" for k in range(len(nets), B.N_OUT)]
        return "\n".join(lines)


def make_bias(kind: str = "block", **kw):
    """'block' (default for dicml check): a BlockBias; 'ideal': ideal_bias."""
    if kind == "ideal":
        return ideal_bias
    if kind == "block":
        return BlockBias(**kw)
    raise ValueError(f"bias {kind!r}: expected 'block' or 'ideal'")


def clock_sources(cm: float, f_hz: float, delay_s: float = 0.0, diff_pp: float = CLOCK_DIFF_PP,
                  edge_s: float = EDGE_S, ck: str = "ck", ckb: str = "ckb") -> str:
    """Ideal differential clock; CK starts high (track) after `delay_s`."""
    per = 1.0 / f_hz
    a = diff_pp / 4          # each side swings ±a around cm, so CK-CKB swings ±2a
    pw = per / 2 - edge_s
    return (f"VCK {ck} 0 PULSE({cm - a:.6g} {cm + a:.6g} {delay_s:.6g} {edge_s:g} {edge_s:g} {pw:.6g} {per:.6g})\n"
            f"VCKB {ckb} 0 PULSE({cm + a:.6g} {cm - a:.6g} {delay_s:.6g} {edge_s:g} {edge_s:g} {pw:.6g} {per:.6g})")


# ---------------------------------------------------------------------------------------------
# The clock drive. Every latch bench takes a ClockFn: by default the real drive (BufferClock: an
# ideal differential sine, the VCO, into the topology's own clock buffer on the latches' VDD), or
# the project's ideal pulse clock (IdealClock, `--clock ideal`) for comparison. A ClockFn writes the
# clock sources onto nets ck/ckb in one of three shapes: running at f_hz (CK-CKB rising through zero
# at t = delay_s, so CK > CKB, track, for the first half period), static (level +1: track, -1:
# hold) or a step (track until step_at, then hold, 10 ps edges at the source). `vbn_nets` are the
# VBN nets it needs from the bench's bias (the buffer's tail), `defs()` its subcircuit text.
CLOCKS = ("real", "ideal")


class IdealClock:
    """Ideal sources straight onto the latch's clock pins: CK/CKB = clock_cm ± CLOCK_DIFF_PP/4,
    10 ps pulse edges, common mode fixed to ground."""

    kind = "ideal"
    note = "ideal clock: 10 ps pulse edges onto the latch"
    vbn_nets: tuple[str, ...] = ()

    def __init__(self, clock_cm: Callable[[float], float]):
        self.clock_cm = clock_cm

    def defs(self) -> str:
        return ""

    def sources(self, corner: Corner, *, f_hz: float | None = None, delay_s: float = 0.0, level: int | None = None,
                step_at: float | None = None, ck: str = "ck", ckb: str = "ckb", tag: str = "") -> str:
        cm = self.clock_cm(corner.vdd)
        return _clock_wave(f"VCK{tag}", f"VCKB{tag}", ck, ckb, cm, corner, f_hz, delay_s, level, step_at, pulse=True)


class BufferClock:
    """The real drive: an ideal differential sine (the VCO; CLOCK_DIFF_PP differential
    peak-to-peak around the buffer's input common mode) into the topology's clock buffer
    (dicml.circuits.clkbuf), whose outputs drive ck/ckb. The buffer hangs on the latches' `vdd`, so
    its output common mode follows VDD, or with own_supply=True on its own ideal source VCKSUP at
    the corner supply (the ripple row: its current is then outside i(VDD), reported beside). Its
    tail takes VBN net `vbn` from the bench's bias. Netlisted in `view` (the extracted view reads
    build/pex/<cell>/, as for the latches)."""

    kind = "real"
    SUPPLY_SOURCE = "VCKSUP"

    def __init__(self, buffer: str, view: str = "schematic", own_supply: bool = False, vbn: str = "vbnck"):
        from dicml.circuits import clkbuf
        self.buffer = clkbuf.get(buffer)
        self.view, self.own_supply = view, own_supply
        self.vbn_nets = (vbn,)
        self._circuit = self.buffer.circuit()

    def separate(self) -> "BufferClock":
        return BufferClock(self.buffer.name, self.view, own_supply=True, vbn=self.vbn_nets[0])

    @property
    def note(self) -> str:
        v = "" if self.view == "schematic" else f" ({self.view})"
        return (f"real clock: sine into {self.buffer.name}{v}, "
                f"{'own supply' if self.own_supply else 'on VDD'}")

    def defs(self) -> str:
        return block_netlist(self._circuit, self.view)

    @property
    def defs_name(self) -> str:
        """The buffer's subcircuit name (for further instances)."""
        return self._circuit.name

    def sources(self, corner: Corner, *, f_hz: float | None = None, delay_s: float = 0.0, level: int | None = None,
                step_at: float | None = None, ck: str = "ck", ckb: str = "ckb", tag: str = "",
                vbn: str | None = None) -> str:
        cm = self.buffer.input_cm(corner.vdd)
        sup = "ck_vdd" if self.own_supply else "vdd"
        lines = [_clock_wave(f"VCKIN{tag}", f"VCKINB{tag}", f"ckin{tag}", f"ckinb{tag}", cm, corner, f_hz, delay_s,
                             level, step_at, pulse=False)]
        if self.own_supply and not tag:
            lines.append(f"{self.SUPPLY_SOURCE} ck_vdd 0 {corner.vdd:g}")
        lines.append(f"XCKBUF{tag} ckin{tag} ckinb{tag} {ck} {ckb} {vbn or self.vbn_nets[0]} {sup} 0 {self._circuit.name}")
        return "\n".join(lines)


def _clock_wave(name: str, nameb: str, p: str, n: str, cm: float, corner: Corner, f_hz, delay_s, level, step_at,
                pulse: bool) -> str:
    """Differential sources p/n around cm, ±CLOCK_DIFF_PP/4 each: running (pulse, or sine when not
    `pulse`), static (level ±1) or a step (track until step_at, then hold)."""
    a = CLOCK_DIFF_PP / 4
    if level is not None:
        return f"{name} {p} 0 {cm + level * a:.6g}\n{nameb} {n} 0 {cm - level * a:.6g}"
    if step_at is not None:
        return (f"{name} {p} 0 PULSE({cm + a:.6g} {cm - a:.6g} {step_at:.6g} {EDGE_S:g} {EDGE_S:g} 10n 20n)\n"
                f"{nameb} {n} 0 PULSE({cm - a:.6g} {cm + a:.6g} {step_at:.6g} {EDGE_S:g} {EDGE_S:g} 10n 20n)")
    if f_hz is None:
        raise ValueError("a clock needs f_hz (running), level (static) or step_at (step)")
    if pulse:
        return clock_sources(cm, f_hz, delay_s, ck=p, ckb=n).replace("VCK ", f"{name} ", 1).replace("VCKB ", f"{nameb} ", 1)
    return (f"{name} {p} 0 SIN({cm:.6g} {a:.6g} {f_hz:.6g} {delay_s:.6g} 0 0)\n"
            f"{nameb} {n} 0 SIN({cm:.6g} {a:.6g} {f_hz:.6g} {delay_s:.6g} 0 180)")


def make_clock(kind, topology, view: str = "schematic"):
    """'real' (default of every latch bench): a BufferClock with the topology's clock buffer;
    'ideal': an IdealClock at the topology's clock_cm. A ClockFn passes through. `topology` is a
    registry name or a registry-like entry (clock_cm, clock_buffer)."""
    if not isinstance(kind, str):
        return kind
    entry = registry.get(topology) if isinstance(topology, str) else topology
    if kind == "real":
        return BufferClock(entry.clock_buffer, view)
    if kind == "ideal":
        return IdealClock(entry.clock_cm)
    raise ValueError(f"clock {kind!r}: expected one of {', '.join(CLOCKS)}")


def clock_note(clock) -> str:
    return getattr(clock, "note", "clock: " + str(clock))


def _circuit_text(topology: str, view: str, sizes: dict | None = None):
    topo = registry.get(topology)
    c = topo.circuit(sizes)
    return topo, c, block_netlist(c, view)


def divider_body(subckt: str, corner: Corner, clock_cm: float, f_clk: float, bias: BiasFn = ideal_bias,
                 vdd_source: str | None = None, clock_delay_s: float = 0.0, data_cm: float | None = None,
                 clock=None) -> str:
    """Instances and stimulus of a divide-by-2 (see module doc for nets). `vdd_source` replaces the
    plain `VDD vdd 0 <corner.vdd>` line (e.g. a supply square wave). `clock` is a ClockFn (default:
    an IdealClock at clock_cm; the benches pass the real drive)."""
    vdd = corner.vdd
    dcm = data_cm if data_cm is not None else registry.data_cm_default(vdd)
    clock = clock or IdealClock(lambda _v: clock_cm)
    lines = [
        vdd_source or f"VDD vdd 0 {vdd:g}",
        "VSS0 vss0 0 0",
        "VSS1 vss1 0 0",
        bias(["vbn0", "vbn1", *clock.vbn_nets], corner),
        clock.defs(),
        clock.sources(corner, f_hz=f_clk, delay_s=clock_delay_s),
        f"XM qb q ck ckb mq mqb vbn0 vdd vss0 {subckt}",
        f"XS mq mqb ckb ck q qb vbn1 vdd vss1 {subckt}",
        # break the symmetric start-up: slave outputs begin in one state
        f".ic v(q)={dcm - 0.1:.4g} v(qb)={dcm + 0.1:.4g} v(mq)={dcm - 0.1:.4g} v(mqb)={dcm + 0.1:.4g}",
    ]
    return "\n".join(l for l in lines if l)


def divider_deck(topology: str, corner: Corner, f_clk: float, control: str, view: str = "schematic",
                 bias: BiasFn = ideal_bias, vdd_source: str | None = None, sizes: dict | None = None,
                 title: str = "divide-by-2", clock="real") -> str:
    """A whole deck: the topology's latch (through block_netlist, so `view` selects schematic or
    extracted) in a divide-by-2 at f_clk, with the given .control script (no .control/.endc).
    `clock`: 'real' (the topology's clock buffer, in `view`), 'ideal', or a ClockFn."""
    topo, c, text = _circuit_text(topology, view, sizes)
    body = divider_body(c.name, corner, topo.clock_cm(corner.vdd), f_clk, bias, vdd_source,
                        data_cm=topo.data_cm(corner.vdd), clock=make_clock(clock, topo, view))
    return deck(f"{title} {topology} {view}", corner, text, body, control)


def data_driver(subckt: str, corner: Corner, clock, data_cm: float, data_period_s: float, data_delay_s: float,
                swing_se: float = registry.SWING_SE, vbn: str = "vbnd") -> str:
    """Data for a latch under test: with the real drive, from a CML stage on VDD, an identical latch
    XDRV held transparent (its clock static in track, through its own buffer) and driven by an ideal
    pulse, so D/DB carry the latch's own levels and edges and ride VDD; with the ideal clock, ideal
    ground-referenced pulses at data_cm ± swing/2 as before. Writes nets d/db."""
    pw = data_period_s / 2 - EDGE_S

    def pulses(name: str, p: str, n: str, a: float) -> list[str]:
        """Differential pulses p/n at data_cm ∓ a, rising p at data_delay_s, every data_period_s/2."""
        lo, hi = data_cm - a, data_cm + a
        timing = f"{data_delay_s:.6g} {EDGE_S:g} {EDGE_S:g} {pw:.6g} {data_period_s:.6g}"
        return [f"V{name} {p} 0 PULSE({lo:.6g} {hi:.6g} {timing})", f"V{name}B {n} 0 PULSE({hi:.6g} {lo:.6g} {timing})"]

    if clock.kind == "ideal":
        return "\n".join(pulses("D", "d", "db", swing_se / 2))
    # the driver's own input swings a full CML step (±0.2 V around the data common mode), so it settles
    return "\n".join([
        *pulses("DIN", "din", "dinb", 0.2),
        clock.sources(corner, level=+1, ck="dck", ckb="dckb", tag="D", vbn="vbndck"),
        f"XDRV din dinb dck dckb d db {vbn} vdd vssd {subckt}",
        "VSSD vssd 0 0"])


def latch_with_load_body(subckt: str, corner: Corner, clock_cm: float, data_cm: float, f_clk: float,
                         data_period_s: float, data_delay_s: float, swing_se: float = registry.SWING_SE,
                         bias: BiasFn = ideal_bias, clock=None) -> str:
    """DUT latch with settled differential data (data_driver: levels VDD-Iss·RL and VDD, i.e.
    data_cm ± swing/2) toggling every data_period_s/2 from data_delay_s, loaded by an identical
    latch's D input."""
    vdd = corner.vdd
    clock = clock or IdealClock(lambda _v: clock_cm)
    nets = ["vbn0", "vbn1", *clock.vbn_nets] + ([] if clock.kind == "ideal" else ["vbnd", "vbndck"])
    return "\n".join(l for l in [
        f"VDD vdd 0 {vdd:g}",
        "VSS0 vss0 0 0",
        "VSS1 vss1 0 0",
        bias(nets, corner),
        clock.defs(),
        clock.sources(corner, f_hz=f_clk),
        data_driver(subckt, corner, clock, data_cm, data_period_s, data_delay_s, swing_se),
        f"XD d db ck ckb q qb vbn0 vdd vss0 {subckt}",
        f"XL q qb ck ckb lq lqb vbn1 vdd vss1 {subckt}",
    ] if l)


def latch_with_load_deck(topology: str, corner: Corner, f_clk: float, data_period_s: float,
                         data_delay_s: float, control: str, view: str = "schematic",
                         bias: BiasFn = ideal_bias, sizes: dict | None = None, title: str = "latch+load",
                         clock="real") -> str:
    topo, c, text = _circuit_text(topology, view, sizes)
    body = latch_with_load_body(c.name, corner, topo.clock_cm(corner.vdd), topo.data_cm(corner.vdd),
                                f_clk, data_period_s, data_delay_s, bias=bias, clock=make_clock(clock, topo, view))
    return deck(f"{title} {topology} {view}", corner, text, body, control)


def op_deck(topology: str, corner: Corner, view: str = "schematic", sizes: dict | None = None,
            track: bool = True, extra_print: str = "", bias: BiasFn = ideal_bias, clock="real") -> str:
    """Single latch at its DC operating point: clock static (track if `track`), D high, loaded by a
    load latch (the fixture above with a static clock). Prints every node voltage."""
    topo, c, text = _circuit_text(topology, view, sizes)
    vdd = corner.vdd
    dcm = topo.data_cm(vdd)
    clk = make_clock(clock, topo, view)
    body = "\n".join(l for l in [
        f"VDD vdd 0 {vdd:g}", "VSS0 vss0 0 0", "VSS1 vss1 0 0", bias(["vbn0", "vbn1", *clk.vbn_nets], corner),
        clk.defs(), clk.sources(corner, level=1 if track else -1),
        f"VD d 0 {dcm + 0.1:.6g}", f"VDB db 0 {dcm - 0.1:.6g}",
        f"XD d db ck ckb q qb vbn0 vdd vss0 {c.name}",
        f"XL q qb ck ckb lq lqb vbn1 vdd vss1 {c.name}",
    ] if l)
    control = "op\nprint all\nlet ivss0 = i(VSS0)\nlet ivdd = -i(VDD)\nprint ivss0 ivdd\n" + extra_print
    return deck(f"op {topology} {view}", corner, text, body, control)


# ---------------------------------------------------------------------------------------------
# waveform helpers shared by the toggle / clk_to_q / swing benches

def read_wrdata(path, ncols: int):
    """ngspice `wrdata` file with `ncols` vectors -> (t, [v1..vn]) numpy arrays."""
    import numpy as np
    a = np.loadtxt(path, ndmin=2)
    if a.shape[1] < 2 * ncols:
        raise ValueError(f"{path}: expected {2 * ncols} columns (t,v pairs), got {a.shape[1]}")
    return a[:, 0], [a[:, 2 * k + 1] for k in range(ncols)]


def crossings(t, v, level: float = 0.0, direction: int = 0):
    """Linearly interpolated times where v crosses `level` (direction +1 rising, -1 falling, 0 both)."""
    import numpy as np
    t, v = np.asarray(t, float), np.asarray(v, float) - level
    up = (v[:-1] < 0) & (v[1:] >= 0)
    dn = (v[:-1] > 0) & (v[1:] <= 0)
    m = up if direction > 0 else dn if direction < 0 else (up | dn)
    i = np.nonzero(m)[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def spec_row(key: str):
    from dicml.spec import load_spec
    return load_spec().rows[key]


def row_corners(key: str):
    return list(spec_row(key).corners)
