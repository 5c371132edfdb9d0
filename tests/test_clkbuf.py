"""The clock buffers that drive every latch bench (issue 14): known answers of their output swing and
common mode at each check corner against the hand values (dicml.hand.clock_buffer_levels with the
tail current and the load resistors measured in ngspice), the sense of the output, and the clock
each topology's latch expects at its clock pins."""
from __future__ import annotations

import pytest

from dicml import hand, runner
from dicml.benches.common import deck
from dicml.benches.divider import CLOCK_DIFF_PP, BlockBias, make_clock
from dicml.circuits import clkbuf, registry
from dicml.circuits.netlist import Device
from dicml.corners import parse_corner
from dicml.spec import load_spec

CHECK_CORNERS = ["tt:1.8:27", "ss:1.62:125", "ff:1.98:-40"]


def _op(name: str, corner, sign: int = +1):
    """The buffer with its input held at ±0.4 V differential (full steering), VBN from a dicml_bias
    output; prints its outputs, its tail current (the VSS pin's: resistor bodies and gates carry no
    DC) and the resistance of a lone copy of each resistor at this corner (1 V across it)."""
    buf = clkbuf.get(name)
    c = buf.circuit()
    cm = buf.input_cm(corner.vdd)
    a = CLOCK_DIFF_PP / 4
    res = {d.name: d for d in c.devices if d.kind == "res"}
    lines = [f"VDD vdd 0 {corner.vdd:g}", BlockBias()(["vbn0"], corner),
             f"VIN in 0 {cm + sign * a:g}", f"VINB inb 0 {cm - sign * a:g}",
             f"XB in inb out outb vbn0 vdd vssb {c.name}", "VSSB vssb 0 0"]
    ctrl = ["op", "let vout = v(out)", "let voutb = v(outb)", "let itail = i(VSSB)", "print vout voutb itail"]
    feed = [d for d in c.devices if d.nets[1] == "VBN" and d.role != "tail"]
    for k, d in enumerate(feed):
        # a lone copy of a VBN-gated feed (the pfet tail's reference), drain about where PB sits: its
        # current reaches VSS beside the tail's and is taken off it
        lines += [d.spice().replace(f"X{d.name} {' '.join(d.nets)}", f"XFC{k} fc{k} vbn0 0 0", 1),
                  f"VFC{k} fcs{k} fc{k} 0", f"VFCS{k} fcs{k} 0 {corner.vdd - 0.9:g}"]
        ctrl += [f"let ifeed{k} = i(VFC{k})", f"print ifeed{k}"]
    for k, (n, d) in enumerate(sorted(res.items())):
        lone = Device(f"RX{k}", "res", (f"r{k}", "0", "0"), d.w, d.l)
        lines += [lone.spice(), f"VR{k} r{k} 0 1"]
        ctrl += [f"let r_{n.lower()} = -1 / i(VR{k})", f"print r_{n.lower()}"]
    text = deck(f"clkbuf op {name}", corner, c.spice(), "\n".join(lines), "\n".join(ctrl))
    return runner.Deck(f"clkbuf op {name} {corner} {sign}", text)


@pytest.mark.parametrize("name", list(clkbuf.BUFFERS))
def test_buffer_swing_and_common_mode_are_the_hand_values(name):
    corners = [parse_corner(c) for c in CHECK_CORNERS]
    results = runner.run([_op(name, c) for c in corners] + [_op(name, corners[0], -1)], progress=False)
    for c, r in zip(corners, results):
        v = r.values
        i = v["itail"] - sum(x for k, x in v.items() if k.startswith("ifeed"))
        pp_hand, cm_hand = hand.clock_buffer_levels(i, v["r_rl1"], c.vdd, rc=v.get("r_rc", 0.0), low=name == clkbuf.LOW)
        pp, cm = 2 * (v["vout"] - v["voutb"]), (v["vout"] + v["voutb"]) / 2
        i_max = load_spec().rows["tail_current"].brief_max * 1e-6      # the brief's per-latch 100 µA
        assert 60e-6 <= v["itail"] <= i_max, f"{name} at {c}: {v['itail']*1e6:.1f} uA (all of it ≤ {i_max*1e6:g} uA)"
        # 2·I·RL assumes the tail fully steered; at ss:1.62:125 the low buffer's off pfet (|Vgs| ~0.6 V)
        # still leaks ~2.5 % of the tail, which takes 5-6 % off the swing: 7 % holds that and still
        # catches a factor of 2, a swapped output or the common mode of the other buffer
        assert pp == pytest.approx(pp_hand, rel=0.07), f"{name} at {c}: swing {pp:.3f} V, hand 2·I·RL {pp_hand:.3f} V"
        assert cm == pytest.approx(cm_hand, abs=0.01), f"{name} at {c}: common mode {cm:.3f} V, hand {cm_hand:.3f} V"
    # the sense: OUT follows IN (a buffer with its outputs swapped flips the latch's track and hold)
    v = results[-1].values
    assert v["vout"] < v["voutb"]
    assert results[0].values["vout"] > results[0].values["voutb"]


@pytest.mark.parametrize("topology", list(registry.TOPOLOGIES))
def test_each_topology_gets_the_clock_its_clock_pair_expects(topology):
    """The buffer's levels at the check corners are those of the ideal clock the latch was designed
    on: differential peak-to-peak CLOCK_DIFF_PP within 15 %, common mode within 60 mV of clock_cm."""
    topo = registry.get(topology)
    name = topo.clock_buffer
    corners = [parse_corner(c) for c in CHECK_CORNERS]
    for c, r in zip(corners, runner.run([_op(name, c) for c in corners], progress=False)):
        v = r.values
        pp, cm = 2 * (v["vout"] - v["voutb"]), (v["vout"] + v["voutb"]) / 2
        assert pp == pytest.approx(CLOCK_DIFF_PP, rel=0.15), f"{topology} at {c}: clock {pp:.3f} V p-p"
        assert cm == pytest.approx(topo.clock_cm(c.vdd), abs=0.06), f"{topology} at {c}: clock CM {cm:.3f} V"
    assert make_clock("real", topology).buffer.name == name


def test_known_answer_of_the_hand_levels():
    pp, cm = hand.clock_buffer_levels(100e-6, 4e3, 1.8, rc=2.5e3)
    assert pp == pytest.approx(0.8) and cm == pytest.approx(1.8 - 0.25 - 0.2)
    pp, cm = hand.clock_buffer_levels(90e-6, 4e3, 1.8, low=True)
    assert pp == pytest.approx(0.72) and cm == pytest.approx(0.18)


def test_a_buffer_sized_off_the_vbn_contract_is_refused():
    buf = clkbuf.get(clkbuf.HIGH)
    sizes = {**buf.load_sizes(), "mirror": {"w": 6.5, "l": 1.0, "nf": 1}}
    with pytest.raises(ValueError, match="VBN-gated device M0"):
        buf.circuit(sizes)
    with pytest.raises(ValueError, match="tail_ratio"):
        buf.circuit({**buf.load_sizes(), "tail_ratio": 0})
