"""Tests of the tdc bench's reading (the operation table's acquisition arithmetic)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import tdcdecode as d  # noqa: E402


def snapshot(first, second=None, polarity=1):
    """Polarity-corrected q: taps 0..first-1 agree with q[0], then the other level up to second."""
    q = []
    for i in range(54):
        differs = i >= first and (second is None or i < second)
        q.append(polarity ^ int(differs))
    return q


def test_div_rounds_halves_away_from_zero():
    assert d.div(5, 2) == 3
    assert d.div(-5, 2) == -3
    assert d.div(4, 3) == 1
    assert d.div(-4, 3) == -1
    assert d.div(88, 11) == 8
    assert d.div(7, -2) == -4


def test_whole_steps_half_up_and_clamp():
    # taps_before = tap - 1; N = (taps_before + 1) >> 1
    assert [d.whole_steps(t) for t in (1, 2, 3, 4, 5)] == [0, 1, 1, 2, 2]
    assert d.whole_steps(60) == 27


def test_transitions_ignore_single_bubbles():
    q = snapshot(10, 30)
    assert d.transitions(q) == (10, 30)
    q[5] ^= 1   # a bubble before the edge
    assert d.transitions(q) == (10, 30)


def test_decode_prefers_newest_inside_margin():
    assert d.decode_snapshot(snapshot(10, 30, polarity=1)) == (5, 0)
    assert d.decode_snapshot(snapshot(10, 30, polarity=0)) == (5, 1)


def test_decode_takes_previous_when_newest_is_near_the_start():
    # newest at N 1 (outside 2..25), previous at N 12: INV = q[0]
    assert d.decode_snapshot(snapshot(3, 25, polarity=1)) == (12, 1)


def test_decode_flip_takes_other_polarity():
    q = snapshot(10, 30, polarity=1)
    assert d.decode_snapshot(q, flip=True, previous_inv=0) == (15, 1)
    assert d.decode_snapshot(q, flip=True, previous_inv=1) == (5, 0)


def test_no_transition_is_range_error():
    with pytest.raises(d.RangeError):
        d.decode_snapshot([1] * 54)


def test_settle_cycles():
    assert d.settle_cycles(0) == 0
    assert d.settle_cycles(22) == 1
    assert d.settle_cycles(23) == 1
    assert d.settle_cycles(24) == 2
    assert d.settle_cycles(27) == 2


def test_count_and_signed():
    assert d.count([1] * 16 + [0] * 16) == 16
    assert d.signed(16) == 0 and d.signed(20) == 4
    assert d.saturated(0) and d.saturated(32) and not d.saturated(31)
    with pytest.raises(ValueError):
        d.count([1] * 16)


def test_residue_move():
    assert d.residue_move(32) == 16
    assert d.residue_move(0) == 0
    assert d.residue_move(15) is None


def test_fine_and_k():
    ft, moved = d.fine(8, 11)           # 11 LSBs at K 1.375: 8 fine steps
    assert (ft, moved) == (16, 8)
    ft, moved = d.fine(8, -4)           # div(-32, 11) = -3
    assert (ft, moved) == (5, -3)
    # fine load removed 11 LSBs for 8 steps: K8 11
    assert d.calibrate_k(11, 0, 8) == (11, False)
    assert d.calibrate_k(2, 1, 2) == (11, False)       # under 3 steps: K0
    assert d.calibrate_k(11, 12, 8) == (11, True)      # wrong sign: CAL_ERR
    assert d.calibrate_k(30, 0, 8) == (11, True)       # K8 30 > 2 K0


def test_trial_carry_and_m():
    assert d.trial_carry(5, 12) == (6, 4, 1, -8)
    assert d.trial_carry(5, 3) == (4, 11, -1, 8)
    assert d.trial_carry(27, 12) == (26, 16, -1, 4)    # at the top end: down
    assert d.trial_carry(5, 12, m0=11) == (6, 1, 1, -11)
    # up: FT 12 -> 1 (moved -11); the coarse step added 12 fine steps, so r3 = r2 - 1 step
    k8 = 11
    r2 = 0
    r3 = -d.div(1 * k8, 8)      # one fine step late (about 1.4 LSB, rounded)
    m, err = d.calibrate_m(r2, r3, k8, 1, -11, m0=11)
    assert (m, err) == (12, False)
    assert d.calibrate_m(0, 40, 11, 1, -11) == (8, True)
    assert d.calibrate_m(r2, r3, k8, 1, -11, m0=7) == (12, False)
    assert d.calibrate_m(r2, r3, k8, 1, -11, m0=5) == (5, True)   # over 2 M0
    assert d.calibrate_m(r2, -d.div(6 * k8, 8), k8, 1, -11, m0=11) == (11, True)   # 17: over FT's range


def test_correct():
    assert d.correct(6, 1, 0, 11, 12) == (6, 1)
    assert d.correct(6, 1, 11, 11, 12) == (6, 9)
    assert d.correct(6, 1, -11, 11, 12) == (5, 5)     # FT_t -7: carry down
    assert d.correct(6, 14, 11, 11, 12) == (7, 10)    # FT_t 22: carry up
