"""Pattern test (row shift_register): the PRBS7 source and the bit comparison catch a wrong bit, a
wrong pipeline delay and a stuck output (no ngspice: the bench itself runs in dicml check)."""
from __future__ import annotations

import numpy as np

from dicml.benches import shift_register as sr


def _wave(bits, per=1 / sr.F_CLK, delay=sr.DELAY_BITS):
    """A synthetic V(Q4)-V(QB4): bit m-delay during period m, ±0.2 V."""
    t = np.arange(0, len(bits) * per, per / 20)
    k = np.minimum((t / per).astype(int), len(bits) - 1)
    src = np.array([bits[i - delay] if i >= delay else 0 for i in range(len(bits))])
    return t, np.where(src[k] == 1, 0.2, -0.2)


def test_prbs7_has_period_127_and_balance():
    b = sr.prbs7(254)
    assert b[:127] == b[127:]
    assert sum(b[:127]) == 64


def test_clean_pattern_reads_back_with_zero_errors():
    bits = sr.prbs7(48)
    t, v = _wave(bits)
    err, n = sr.errors(sr.read_bits(t, v, len(bits)), bits)
    assert err == 0 and n == 48 - sr.SKIP - sr.DELAY_BITS


def test_one_flipped_bit_is_one_error():
    bits = sr.prbs7(48)
    t, v = _wave(bits)
    rd = sr.read_bits(t, v, len(bits))
    rd[20] ^= 1
    assert sr.errors(rd, bits)[0] == 1


def test_wrong_pipeline_delay_and_stuck_output_fail():
    bits = sr.prbs7(48)
    t, v = _wave(bits, delay=sr.DELAY_BITS + 1)
    assert sr.errors(sr.read_bits(t, v, len(bits)), bits)[0] > 5
    assert sr.errors(np.zeros(48, int), bits)[0] > 5
