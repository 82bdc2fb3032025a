"""Tests of the tdc bench's decode."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import tdcdecode as d  # noqa: E402


def snapshot(lead_positions, rising=True):
    """q of a line whose newest fb edge has passed taps at positions < lead_positions."""
    q = []
    for k in range(54):
        passed = d.tap_position(k) < lead_positions
        level = passed if rising else not passed  # fb level, polarity corrected
        q.append(int(level) ^ int(d.tap_inverted(k)))
    return q


def test_last_passed_tap_both_edges_and_classes():
    # tap 5 is odd (inverted) and fb rose: raw level after the edge is 0
    assert d.last_passed_tap(snapshot(5.5)) == (5, 0)
    # even tap 6 carries fb as it is
    assert d.last_passed_tap(snapshot(6.5)) == (6, 1)


def test_pol_is_raw_level_and_flips_with_edge():
    for lead in (3.5, 4.5, 30.5, 31.5):
        for rising in (True, False):
            q = snapshot(lead, rising)
            p, pol = d.last_passed_tap(q)
            assert d.tap_position(p) == int(lead)
            assert pol == q[p]
    # even tap 4 carries fb as it is: a rising fb edge is a rising edge there
    assert d.last_passed_tap(snapshot(4.5, True))[1] == 1
    assert d.last_passed_tap(snapshot(4.5, False))[1] == 0


def test_turn_adds_half_step():
    assert d.tap_position(26) == 26
    assert d.tap_position(27) == 28
    q = snapshot(29.5)
    assert d.last_passed_tap(q)[0] == 28  # position 29


def test_no_transition_raises():
    with pytest.raises(ValueError):
        d.last_passed_tap(snapshot(100))


def test_garbled_snapshot_raises():
    with pytest.raises(ValueError):
        d.last_passed_tap([1, 0, 2] + [0] * 51)
    with pytest.raises(ValueError):
        d.last_passed_tap([1, 0])


def test_levels():
    assert d.logic_levels([0.01, 1.79, 0.2], 1.8, "x").tolist() == [0, 1, 0]
    with pytest.raises(ValueError):
        d.logic_levels([0.0, 0.9], 1.8, "x")
    with pytest.raises(ValueError):
        d.logic_levels([], 1.8, "x")
    with pytest.raises(ValueError):
        d.logic_levels([0.0, float("nan")], 1.8, "x")


def test_thermometer():
    assert d.thermometer_count([1] * 5 + [0] * 11) == 5
    with pytest.raises(ValueError):
        d.thermometer_count([1] * 5)


def ramp_chain(t0, step, n, t):
    """n nodes whose rising edges come step apart from t0 (20 ps ramps)."""
    return [np.clip((t - (t0 + i * step)) / 20e-12 + 0.5, 0, 1) * 1.8 for i in range(n)]


def test_units_known_answer():
    t = np.arange(0, 3e-9, 1e-12)
    taps = list(range(0, 27))
    waves = ramp_chain(0.5e-9, 40e-12, len(taps), t)
    times = d.follow_edge(t, waves, 0.9, 0.4e-9)
    assert d.tap_delay(times, taps) == pytest.approx(40e-12, rel=1e-3)
    start = d.follow_edge(t, ramp_chain(0.3e-9, 80e-12, 16, t), 0.9, 0.2e-9)
    stop = d.follow_edge(t, ramp_chain(0.35e-9, 74e-12, 16, t), 0.9, 0.2e-9)
    assert d.vernier_lsb(start, stop) == pytest.approx(6e-12, rel=1e-3)
    # a swapped pair (stop slower) is refused, not read as a negative LSB
    with pytest.raises(ValueError):
        d.vernier_lsb(stop, start)


def test_falling_edges_followed():
    t = np.arange(0, 2e-9, 1e-12)
    waves = [1.8 - w for w in ramp_chain(0.5e-9, 30e-12, 5, t)]
    times = d.follow_edge(t, waves, 0.9, 0.0)
    assert np.allclose(np.diff(times), 30e-12, rtol=1e-3)


def test_missing_waveform_raises():
    with pytest.raises(ValueError):
        d.crossings([], [], 0.9, True)
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        d.follow_edge(t, [np.zeros_like(t)], 0.9, 0.0)


def test_reading_to_delay_known_answer():
    # tap 10 at 40 ps, 3 counts of 6 ps: 418 ps
    assert d.reading_to_delay(10, 3, 40e-12, 6e-12) == pytest.approx(418e-12)
    # past the turn: tap 27 sits at 28 half steps
    assert d.reading_to_delay(27, 0, 40e-12, 6e-12) == pytest.approx(1120e-12)
    with pytest.raises(ValueError):
        d.reading_to_delay(10, 3, -40e-12, 6e-12)


def test_worst_error_picks_worst_in_both_orders():
    true = [100.0, 200.0, 300.0]
    a = [105.0, 203.0, 301.0]   # errors 5, 3, 1: mean 3, worst 2
    assert d.worst_error(a, true) == pytest.approx((3.0, 2.0))
    b = list(reversed(a))
    assert d.worst_error(b, list(reversed(true))) == pytest.approx((3.0, 2.0))
    c = [100.0, 190.0, 300.0]   # errors 0, -10, 0: mean -10/3, worst 20/3
    off, worst = d.worst_error(c, true)
    assert off == pytest.approx(-10 / 3)
    assert worst == pytest.approx(20 / 3)
    # a sign swap of one error changes the answer
    assert d.worst_error([95.0, 203.0, 301.0], true)[1] != pytest.approx(2.0)


def test_worst_error_bad_input():
    with pytest.raises(ValueError):
        d.worst_error([1.0], [1.0])
    with pytest.raises(ValueError):
        d.worst_error([1.0, 2.0], [1.0])
    with pytest.raises(ValueError):
        d.worst_error([1.0, float("nan")], [1.0, 2.0])
