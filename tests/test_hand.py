"""Hand analysis: the paper's worked example, and device quantities read from real ngspice op runs."""
import pytest

from dicml import hand, runner
from dicml.benches.common import deck
from dicml.corners import parse_corners


def test_worked_example_of_the_lvf_paper():
    # eq. (12): V_DD,min = 0.6/4 + 0.35 + 2·0.05 = 0.6 V
    assert hand.vdd_min(0.6, 0.35, 0.05) == pytest.approx(0.6, abs=1e-12)


def test_swing_and_regeneration():
    assert hand.swing(100e-6, 2e3) == pytest.approx(0.4)
    assert hand.regenerates(600e-6, 2e3) == (True, pytest.approx(1.2))
    assert hand.regenerates(400e-6, 2e3)[0] is False


def test_nfet_op_point_at_two_corners_from_ngspice():
    """A real ngspice op of nfet_01v8 W/L = 2/0.5 at tt and ss:1.62:125."""
    decks = []
    for c in parse_corners("tt,ss:1.62:125"):
        body = "XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1\nVd d 0 0.9\nVg g 0 0.9"
        ctl = ("op\nlet vth=@m.xm1.msky130_fd_pr__nfet_01v8[vth]\n"
               "let idrain=@m.xm1.msky130_fd_pr__nfet_01v8[id]\nprint vth idrain")
        decks.append(runner.Deck(f"nfet op {c}", deck("nfet op", c, "", body, ctl)))
    tt, ss = runner.run(decks)
    # TOOLCHAIN.md: tt vth 0.6328 V, id 36.2 µA at Vgs = Vds = 0.9 V.
    assert tt.value("vth") == pytest.approx(0.6328, abs=2e-3)
    assert tt.value("idrain") == pytest.approx(36.2e-6, rel=0.03)
    # Hot: the threshold falls (-1 mV/K class) and so does the current (mobility).
    assert ss.value("vth") < tt.value("vth") - 0.03
    assert ss.value("idrain") < tt.value("idrain")


def test_a_deck_that_fails_is_an_error_with_its_path():
    bad = runner.Deck("broken", deck("broken", parse_corners("tt")[0], "", "XM1 d g 0 0 no_such_model w=1 l=1\nVd d 0 1",
                                     "op\nprint v(d)"))
    with pytest.raises(runner.SimError, match=r"build/sim/.*deck.sp \(broken\): ngspice reported"):
        runner.run([bad], use_cache=False)
