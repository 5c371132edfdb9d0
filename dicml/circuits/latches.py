"""The four CML latch topologies, each `(sizes) -> Circuit`.

Pin contract (docs/architecture.md): ``D DB CK CKB Q QB VBN VDD VSS``. Transparent (track) while
CK > CKB. VBN is the tail gate bias, a voltage referenced to VSS from the bias block (one of its
VBN0..VBN7 outputs): every tail device of the latch is `ratio` copies of one tail unit (the `mirror`
group) gated by VBN, so a unit carries the unit current the block's replica sets (nominally 25 µA;
the block's replica tail is a copy of the conventional latch's tail). The latch has no bias diode
of its own. All tail currents together stay at or below 100 µA.

`sizes` is the dict of designs/<topology>.yaml (see `dicml.circuits.registry.load_sizes`). Each device
group is ``{w: µm total width, l: µm, nf: fingers}``; the load is ``rl: {w: 0.69, l: µm}`` (res_high_po,
fixed widths only). Current ratios are integers (the mirrored device is `ratio` copies of the unit).

Device names follow the paper's numbering where there is one (lvf-mcml-dlatch-45nm-paper, Fig. 1-3)
so a reviewer can read the netlist beside the captions. Roles (Device.role) are placement hints for
layout: devices sharing a role and size form a matched group (pairs -> common centroid).
"""
from __future__ import annotations

from dicml.circuits.netlist import Circuit, Device

PINS = ["D", "DB", "CK", "CKB", "Q", "QB", "VBN", "VDD", "VSS"]
UNIT_CURRENT_NOMINAL_UA = 25.0   # one tail unit at VBN (the ideal bench bias: 25 µA into a unit diode)

# Keys of the former current-input contract (IBIAS pin, per-latch bias diode). A sizes file that
# still sets one is refused: it no longer means anything, and silently ignoring it would change
# the currents without a word.
RETIRED_KEYS = {
    "diode_scale": "the latch has no bias diode any more (pin VBN is a gate voltage from the bias "
                   "block); the tail current is set by the block's replica loop. Remove the key",
    "bias_div": "the latch has no bias diode any more (pin VBN is a gate voltage); a VBN-gated device "
                "carries one unit current per mirror unit. Divide in the pfet mirror instead "
                "(folded types: pdiode_ratio). Remove the key",
}


def check_sizes(sizes: dict, where: str = "sizes") -> None:
    """Refuse keys of the retired IBIAS contract, naming the file (`where`) and the key."""
    for key, why in RETIRED_KEYS.items():
        if key in sizes:
            raise ValueError(f"{where}: key {key!r} is not accepted: {why}")


def _g(sizes: dict, key: str) -> tuple[float, float, int]:
    try:
        g = sizes[key]
        return float(g["w"]), float(g["l"]), int(g.get("nf", 1))
    except KeyError as e:
        raise KeyError(f"sizes: device group {key!r} needs w, l (and optional nf); missing {e}") from None


def _n(name, d, g, s, grp, role, mult=1.0, nfmult=1, vt=""):
    w, l, nf = grp
    return Device(name, "nfet", (d, g, s, "VSS"), round(w * mult, 4), l, nf * nfmult, role, vt)


def _vt(sizes: dict, key: str) -> str:
    """Threshold flavour of a device group: '' (nfet_01v8) or 'lvt' (key vt: lvt)."""
    return str(sizes[key].get("vt", ""))


def _p(name, d, g, s, grp, role, mult=1.0, nfmult=1):
    w, l, nf = grp
    return Device(name, "pfet", (d, g, s, "VDD"), round(w * mult, 4), l, nf * nfmult, role)


def _loads(c: Circuit, sizes: dict) -> None:
    rw, rl = float(sizes["rl"]["w"]), float(sizes["rl"]["l"])
    c.add(Device("RL1", "res", ("VDD", "QB", "VSS"), rw, rl, role="load"),
          Device("RL2", "res", ("VDD", "Q", "VSS"), rw, rl, role="load"))


def _vbn_tails(c: Circuit, sizes: dict, outputs: list[tuple[str, str, int]]) -> None:
    """Tail devices gated by VBN [(name, drain, ratio)], each `ratio` copies of the tail unit
    (the `mirror` group)."""
    check_sizes(sizes)
    unit = _g(sizes, "mirror")
    for name, drain, ratio in outputs:
        c.add(_n(name, drain, "VBN", "VSS", unit, "tail", ratio, ratio))


def check_vbn_devices(c: Circuit, unit_w: float, unit_l: float, where: str = "") -> None:
    """The VBN contract on a latch circuit: VBN is the gate voltage at which one tail unit (nfet
    w = unit_w per finger, l = unit_l: the bias block's replica unit) carries the unit current. So
    every VBN-gated nfet must have the unit's length (another length would carry an unknown current
    at that VBN), and every role-'tail' one must be made of whole units (finger width unit_w). Raises
    ValueError naming the device and `where` (the sizes file)."""
    gated = [d for d in c.devices if d.kind == "nfet" and d.nets[1] == "VBN"]
    if not gated:
        raise ValueError(f"{c.name}: no nfet gated by VBN")
    for d in gated:
        if abs(d.l - unit_l) > 1e-9 or (d.role == "tail" and abs(d.w / d.nf - unit_w) > 1e-9):
            what = f"finger w={d.w / d.nf:g} l={d.l:g}" if d.role == "tail" else f"l={d.l:g}"
            want = f"w={unit_w:g} l={unit_l:g}" if d.role == "tail" else f"l={unit_l:g}"
            raise ValueError(f"{where or c.name}: VBN-gated device {d.name} ({d.role}) has {what}; the VBN "
                             f"contract wants the bias block's tail unit ({want}: the conventional latch's "
                             f"`mirror`), or its current at VBN is not defined")


def _track_hold(c: Circuit, sizes: dict, src_track: str, src_hold: str) -> None:
    """Track (data) pair and cross-coupled hold pair onto the loads. Q = D when transparent."""
    c.add(_n("M4", "QB", "D", src_track, _g(sizes, "data"), "data"),
          _n("M5", "Q", "DB", src_track, _g(sizes, "data"), "data"),
          _n("M6", "QB", "Q", src_hold, _g(sizes, "hold"), "hold"),
          _n("M7", "Q", "QB", src_hold, _g(sizes, "hold"), "hold"))


def conventional(sizes: dict) -> Circuit:
    """Fig. 1: clock pair M2/M3 on the nfet tail M1, track pair M4/M5 and hold pair M6/M7 above; with
    sizes key `tail_clamp`, the tail clamp M8 (TAIL -> SH, gate VDD) that holds the tail node up at the
    clock crossings, and `vt: lvt` on the clock group for a low-threshold clock pair (issue 15)."""
    c = Circuit("dicml_latch_conventional", list(PINS))
    _loads(c, sizes)
    _track_hold(c, sizes, "ST", "SH")
    ck, ckvt = _g(sizes, "clock"), _vt(sizes, "clock")
    c.add(_n("M2", "ST", "CK", "TAIL", ck, "clock", vt=ckvt),
          _n("M3", "SH", "CKB", "TAIL", ck, "clock", vt=ckvt))
    _vbn_tails(c, sizes, [("M1", "TAIL", int(sizes.get("tail_ratio", 4)))])
    if "tail_clamp" in sizes:
        # Tail clamp (issue 15; an option the committed sizes do not use: specs/unmet.yaml, attempts 1
        # and 2 of supply_current_ripple). M8 from TAIL into SH, gate at VDD. Under a sine-like clock
        # the tail node follows the higher clock gate less a V_GS and dips at every crossing
        # (hand.tail_dip); M8, its gate above both clock gates there, takes the tail current over and
        # holds the node up, so the tail device's drain no longer trades C_T·ΔV_T with the loads. It
        # also takes a share while the clock is steered (into the hold pair, against the data pair),
        # unless the clock pair's threshold is lower (`vt: lvt` on the clock group).
        c.add(_n("M8", "SH", "VDD", "TAIL", _g(sizes, "tail_clamp"), "clamp"))
    if "hold_bleed" in sizes:
        # Keep-alive of the regenerating pair: a few µA from a VBN-gated device into SH in both phases.
        # In track the hold pair no longer floats off, so a supply step at 2 GHz (line rejection at
        # ss:1.62:125) leaves it regenerating from where it was; measured with ideal sources on the
        # schematic with the layout's parasitics: 3 µA took line rejection 6.2 -> 5.0 % for +1.5 ps
        # of clock-to-Q. It counts in tail_current (every branch to VSS).
        c.add(_n("MKH", "SH", "VBN", "VSS", _g(sizes, "hold_bleed"), "bleed"))
    if "track_bleed" in sizes:
        # The same for the track pair's source ST: in hold ST no longer floats up toward the data
        # input less a threshold (it would then give its charge back at the next opening edge, a dip
        # of the VDD current, and start the data pair from cut-off: slower clock-to-Q). It counts in
        # tail_current (every branch to VSS).
        c.add(_n("MKT", "ST", "VBN", "VSS", _g(sizes, "track_bleed"), "bleed"))
    return c


def _folded_core(c: Circuit, sizes: dict, lvf: bool) -> None:
    """Folded latch (Fig. 2): a pfet tail M13 and pfet clock pair M1/M2 (low clock common mode) steer
    the current into nfet diodes M7/M8, mirrored by M9/M10 into the track pair M3/M4 and the hold
    pair M5/M6. The pfet tail's gate comes from a pfet diode MPB fed by MN0: conv_ratio copies of
    the `pdiode_feed` nfet, gated by VBN (at the tail unit's length, so it carries the unit current
    times its width over the unit's width: 1.625/6.5 x 25 = 6.25 µA).
    lvf adds (Fig. 3) M14/M15 in series with the diodes (gates at VDD, near the data common mode) so
    the diodes' drains sit near the mirror outputs' drains (as far as headroom lets them: see the
    report), and stacks the mirror: outputs M16/M9 and M17/M10, diodes M7/M18 and M8/M19 (stacked
    tail devices sharing the mirror gate, so the mirror ratio is kept)."""
    _loads(c, sizes)
    # data pair M3/M4 onto track node, hold pair M5/M6 onto hold node (paper numbering)
    dg, hg = _g(sizes, "data"), _g(sizes, "hold")
    c.add(_n("M3", "QB", "D", "ST", dg, "data"), _n("M4", "Q", "DB", "ST", dg, "data"),
          _n("M5", "QB", "Q", "SH", hg, "hold"), _n("M6", "Q", "QB", "SH", hg, "hold"))
    # bias: VBN -> nfet MN0 (r0 copies of pdiode_feed) -> pfet diode MPB -> pfet tail M13 (rp units)
    check_sizes(sizes)
    r0 = int(sizes.get("conv_ratio", 1))
    rp = int(sizes.get("ptail_ratio", 1))
    c.add(_n("MN0", "PB", "VBN", "VSS", _g(sizes, "pdiode_feed"), "bias_feed", r0, r0))
    pm = _g(sizes, "pmirror")
    c.add(_p("MPB", "PB", "PB", "VDD", pm, "bias_mirror"),
          _p("M13", "PT", "PB", "VDD", pm, "tail", rp, rp))
    ck = _g(sizes, "clock")
    # CK high -> M1 (gate CKB, lower) conducts -> track diode M7 -> track tail M9
    c.add(_p("M1", "GT", "CKB", "PT", ck, "clock"), _p("M2", "GH", "CK", "PT", ck, "clock"))
    fm = _g(sizes, "fmirror")
    rf = int(sizes.get("fold_ratio", 1))
    if lvf:
        eq = _g(sizes, "equalizer")
        c.add(_n("M14", "GT", "VDD", "DT", eq, "equalizer"), _n("M15", "GH", "VDD", "DH", eq, "equalizer"))
        # diodes M7/M8 stacked on M18/M19, mirror outputs M16/M17 stacked on M9/M10: matched stacks
        c.add(_n("M7", "DT", "GT", "YT", fm, "mirror"), _n("M18", "YT", "GT", "VSS", fm, "mirror"),
              _n("M8", "DH", "GH", "YH", fm, "mirror"), _n("M19", "YH", "GH", "VSS", fm, "mirror"))
        c.add(_n("M16", "ST", "GT", "XT", fm, "fold_tail", rf, rf), _n("M9", "XT", "GT", "VSS", fm, "fold_tail", rf, rf),
              _n("M17", "SH", "GH", "XH", fm, "fold_tail", rf, rf), _n("M10", "XH", "GH", "VSS", fm, "fold_tail", rf, rf))
    else:
        c.add(_n("M7", "GT", "GT", "VSS", fm, "mirror"), _n("M8", "GH", "GH", "VSS", fm, "mirror"))
        c.add(_n("M9", "ST", "GT", "VSS", fm, "fold_tail", rf, rf), _n("M10", "SH", "GH", "VSS", fm, "fold_tail", rf, rf))


def folded(sizes: dict) -> Circuit:
    c = Circuit("dicml_latch_folded", list(PINS))
    _folded_core(c, sizes, lvf=False)
    return c


def lvfolded(sizes: dict) -> Circuit:
    c = Circuit("dicml_latch_lvfolded", list(PINS))
    _folded_core(c, sizes, lvf=True)
    return c


def boosted(sizes: dict) -> Circuit:
    """sky130-cml-latch-note: conventional buffer (clock pair on the main tail M1) plus a clocked
    boost: MBK (gate CKB) in series with mirror MT2 adds current to the regenerating (hold) pair's
    source node during hold. A lone clocked device on a mirrored source never turns off (its source
    follows its gate down), so the boost current is steered rather than switched: MBD (gate CK) takes it
    to VDD during track. Main tail tail_ratio + boost boost_ratio units of 25 µA, ≤ 100 µA, and the
    supply current stays constant."""
    c = Circuit("dicml_latch_boosted", list(PINS))
    _loads(c, sizes)
    _track_hold(c, sizes, "ST", "SH")
    ck = _g(sizes, "clock")
    c.add(_n("M2", "ST", "CK", "TAIL", ck, "clock"), _n("M3", "SH", "CKB", "TAIL", ck, "clock"))
    c.add(_n("MBK", "SH", "CKB", "BT", _g(sizes, "boost"), "boost"),
          _n("MBD", "VDD", "CK", "BT", _g(sizes, "boost"), "boost"))
    _vbn_tails(c, sizes, [("M1", "TAIL", int(sizes.get("tail_ratio", 3))),
                        ("MT2", "BT", int(sizes.get("boost_ratio", 1)))])
    return c
