# Loop bench measurements
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loopmeasure as lm  # noqa: E402

T = 1.25e-9


def clock(period, count, delay=0.0, high=0.5, edge=40e-12, step=2e-12):
    time = np.arange(0, period * count, step)
    phase = np.mod(time - delay, period)
    value = np.clip(phase / edge, 0, 1) - np.clip((phase - high * period) / edge, 0, 1)
    value[time < delay] = 0
    return time, 1.8 * value


def test_crossings_known_times():
    t, v = clock(T, 4, delay=100e-12)
    assert np.allclose(lm.crossings(t, v, 0.9), 120e-12 + T * np.arange(4), atol=1e-14)
    assert np.allclose(lm.crossings(t, v, 0.9, rising=False), 120e-12 + T / 2 + T * np.arange(4), atol=1e-14)


def test_skews_after_sign_and_wrap():
    ins = T * np.arange(10)
    assert np.allclose(lm.skews_after(ins[3:6] + 100e-12, ins, T), 100e-12)
    # fb a little before CLK_IN reads as nearly a whole period, not as negative
    assert np.allclose(lm.skews_after(ins[3:6] - 100e-12, ins, T), T - 100e-12)
    with pytest.raises(lm.MeasureError):
        lm.skews_after([-1e-9], ins, T)
    with pytest.raises(lm.MeasureError):
        lm.skews_after([5e-9], np.array([0, T, 3 * T]), T)


def test_circular_mean_across_the_wrap():
    assert lm.circular_mean([1e-12, T - 1e-12], T) == pytest.approx(0.0, abs=1e-15) or \
        lm.circular_mean([1e-12, T - 1e-12], T) == pytest.approx(T, abs=1e-15)
    assert lm.circular_mean([300e-12, 310e-12], T) == pytest.approx(305e-12, abs=1e-16)
    with pytest.raises(lm.MeasureError):
        lm.circular_mean([], T)


def test_delays_to_next():
    start = np.array([0.0, 1e-9, 2e-9])
    assert np.allclose(lm.delays_to_next(start, start + 300e-12, T), 300e-12)
    with pytest.raises(lm.MeasureError):
        lm.delays_to_next(start, start + 1.3e-9, T)


def test_carries_each_way_and_not_plain_steps():
    coarse = [5, 5, 5, 4, 4, 4, 5, 5]
    fine = [2, 1, 0, 11, 12, 16, 5, 6]
    assert lm.carries(coarse, fine) == (1, 1)
    assert lm.carries([5, 6, 5], [3, 3, 3]) == (0, 0)            # coarse moves alone are no carries
    assert lm.carries(coarse[::-1], fine[::-1]) == (1, 1)
    with pytest.raises(lm.MeasureError):
        lm.carries([1, 2], [1])


def test_largest_displacement():
    edges = T * np.arange(12)
    edges[6] += 30e-12
    assert lm.largest_displacement(edges, T) == pytest.approx(30e-12, abs=1e-16)
    edges[3] -= 50e-12
    assert lm.largest_displacement(edges, T) == pytest.approx(50e-12, abs=1e-16)
    with pytest.raises(lm.MeasureError):
        lm.largest_displacement(np.delete(T * np.arange(12), 5), T)     # a missing edge


def test_short_phases_counts_a_runt():
    t, v = clock(T, 8)
    assert lm.short_phases(t, v, 0.9, T) == 0
    t2, v2 = clock(T, 8, high=0.3)
    assert lm.short_phases(t2, v2, 0.9, T) == 7 or lm.short_phases(t2, v2, 0.9, T) == 8


def test_long_phases_counts_a_dropped_pulse():
    t, v = clock(T, 10)
    assert lm.long_phases(t, v, 0.9, T) == 0
    t2 = t.copy()
    v2 = np.where((t2 > 4 * T) & (t2 < 5 * T), 0.0, v)   # the fifth pulse is lost
    assert lm.long_phases(t2, v2, 0.9, T) == 1
    with pytest.raises(lm.MeasureError):
        lm.long_phases(t, np.zeros_like(t), 0.9, T)


def test_circular_spread_across_the_wrap():
    # the ss_hot open loop read 0.6, 1248.9, 1248.6 and 1249.2 ps: a skew near 0
    values = np.array([0.6, 1248.9, 1248.6, 1249.2]) * 1e-12
    assert lm.circular_spread(values, T) == pytest.approx(2.0e-12, abs=1e-15)
    assert lm.circular_spread(np.array([10.0, 12.0]) * 1e-12, T) == pytest.approx(2.0e-12, abs=1e-15)


def test_final_run_and_updates():
    lock = [0, 1, 0, 1, 1, 1, 1]
    codes = [1, 2, 3, 3, 4, 4, 5]
    assert lm.final_run(lock) == 4
    assert lm.changes_within(codes, lock) == 2
    assert lm.final_run([1, 1, 0]) == 0
    with pytest.raises(lm.MeasureError):
        lm.final_run([])


def test_phase_error_sign():
    ins = T * np.arange(8)
    assert lm.phase_error(ins, ins + 20e-12, T) == pytest.approx(20e-12)
    assert lm.phase_error(ins, ins - 20e-12, T) == pytest.approx(-20e-12)
    with pytest.raises(lm.MeasureError):
        lm.phase_error([], ins, T)


def test_short_phases_fails_without_edges():
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(lm.MeasureError):
        lm.short_phases(t, np.zeros_like(t), 0.9, 1.25e-9)


def test_high_fraction_reads_the_duty():
    t, v = clock(T, 12, high=0.53)
    assert lm.high_fraction(t, v, 0.9, T, 2 * T, 11 * T) == pytest.approx(0.53, abs=0.005)
    t2, v2 = clock(T, 12, high=0.3)
    assert lm.high_fraction(t2, v2, 0.9, T, 2 * T, 11 * T) == pytest.approx(0.3, abs=0.005)
    # an inverted clock reads the other phase
    assert lm.high_fraction(t2, 1.8 - v2, 0.9, T, 2 * T, 11 * T) == pytest.approx(0.7, abs=0.005)


def test_high_fraction_fails_without_whole_phases():
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(lm.MeasureError):
        lm.high_fraction(t, np.zeros_like(t), 0.9, T, 0.0, 10e-9)
