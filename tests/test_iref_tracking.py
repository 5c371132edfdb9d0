"""Issue 27 item 5: what IREF must be. The swing_tracking bench's rows against known answers from the
resistor alone: with a constant IREF the tail current stays put and the swing follows RL's sheet
resistance; with the bandgap-model IREF (V_BG over a poly resistor) the swing stays put and the tail
current moves against the sheet. RL's value at each corner comes from a lone res_high_po in ngspice."""
from __future__ import annotations

import pytest
from conftest import needs

from dicml import hand
from dicml.benches import swing_tracking
from dicml.circuits import registry
from dicml.corners import parse_corners

CORNERS = ["tt:1.8:27", "hh:1.8:-40", "ll:1.8:-40"]     # the cold end: no race at the slow crossings


def test_resistor_corner_known_answers():
    # swing I·RL held: 100 µA at 2 kΩ is 125 µA at 1.6 kΩ; under 100 µA at 1.6 kΩ needs 80 µA at 2 kΩ
    assert hand.resistor_corner_current(100e-6, 2000.0, 1600.0) == pytest.approx(125e-6)
    assert hand.nominal_current_for(100e-6, 2000.0, 1600.0) == pytest.approx(80e-6)
    assert hand.resistor_corner_current(hand.nominal_current_for(100e-6, 2000.0, 1600.0), 2000.0, 1600.0) == \
        pytest.approx(100e-6)


@needs("ngspice")
def test_constant_iref_moves_the_swing_and_the_bandgap_iref_moves_the_tail():
    ms = swing_tracking.run("conventional", ",".join(CORNERS), with_ideal=False)
    v = {(m.row, m.corner): m.value for m in ms}
    rl = registry.get("conventional").load_sizes()["rl"]
    r = hand.rl_values(float(rl["w"]), float(rl["l"]), parse_corners(",".join(CORNERS)))
    tt = CORNERS[0]
    for c in CORNERS[1:]:
        ratio = r[c] / r[tt]
        assert abs(ratio - 1) > 0.08, f"{c}: RL moves only {ratio:.3f}: not a resistor corner"
        # constant IREF: the replica holds the tail current, whatever the sheet
        assert v[("swing_tracking.const_iref_tail", c)] / v[("swing_tracking.const_iref_tail", tt)] == \
            pytest.approx(1.0, abs=0.04)
        # V_BG/R IREF: the tail current moves against RL, and the swing stays (within the steering's
        # few per cent: more of the tail reaches the on side cold)
        assert v[("swing_tracking.tail", c)] * 1e-6 == pytest.approx(
            hand.resistor_corner_current(v[("swing_tracking.tail", tt)] * 1e-6, r[tt], r[c]), rel=0.06)
        assert v[("swing_tracking", c)] / v[("swing_tracking", tt)] == pytest.approx(1.0, abs=0.08)
        # constant IREF: the swing follows RL, in its direction, by 1 to 2.5 times its relative change
        # (the keep-alives' few µA do not steer, so the swing moves a little more than I·RL)
        moved = v[("swing_tracking.const_iref", c)] / v[("swing_tracking", c)] - 1
        assert 1.0 <= moved / (ratio - 1) <= 2.5, (c, moved, ratio)
