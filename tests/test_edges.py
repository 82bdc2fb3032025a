# Edge timing tests
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import edges  # noqa: E402


def ramp_clock(period, count, delay=0.0, edge=40e-12, step=1e-12):
    time = np.arange(0, period * count, step)
    phase = np.mod(time - delay, period)
    value = np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1)
    value[time < delay] = 0
    return time, 1.8 * value


def test_crossings_known_times():
    time, value = ramp_clock(1e-9, 4, delay=100e-12)
    rise = edges.crossings(time, value, 0.9, rising=True)
    fall = edges.crossings(time, value, 0.9, rising=False)
    assert np.allclose(rise, 120e-12 + 1e-9 * np.arange(4), atol=1e-14)
    assert np.allclose(fall, 620e-12 + 1e-9 * np.arange(4), atol=1e-14)


def test_paired_delay_sign_and_size():
    time, start = ramp_clock(1e-9, 5)
    _, stop = ramp_clock(1e-9, 5, delay=1.3e-9)
    delay = edges.paired_delays(edges.crossings(time, start, 0.9), edges.crossings(time, stop, 0.9))
    assert delay.size == 4
    assert np.allclose(delay, 1.3e-9, atol=1e-14)


def test_swapped_edges_fail():
    with pytest.raises(edges.EdgeError):
        edges.paired_delays([1e-9, 2e-9], [0.5e-9, 1.5e-9])


def test_worst_steps_both_orders():
    assert edges.worst_steps([0, 10, 18, 30]) == (12, 8)
    assert edges.worst_steps([0, 12, 20, 30]) == (12, 8)
    assert edges.worst_steps([30, 20, 12, 0])[1] == -12


def test_delay_at_unsettled_fails():
    start = np.array([0.0, 1.0, 2.0, 3.0])
    delay = np.array([5.0, 5.0, 6.0, 6.0])
    assert edges.delay_at(start, delay, (1.5, 3.5)) == 6.0
    with pytest.raises(edges.EdgeError):
        edges.delay_at(start, delay, (0.5, 3.5))
    with pytest.raises(edges.EdgeError):
        edges.delay_at(start, delay, (10, 11))


def test_jitter_removes_mean_period():
    index = np.arange(400)
    times = 2.5e-9 * index + 7e-12 * np.sin(2 * np.pi * index / 400)
    pp, period = edges.jitter_pp(times)
    assert pp == pytest.approx(14e-12, rel=0.02)
    assert period == pytest.approx(2.5e-9, rel=1e-6)


def test_table_round_trip(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time v(a) v(b)\n 0 0 1\n 1e-12 0.5 1.5\n")
    table = edges.read_table(path)
    assert np.allclose(table["v(b)"], [1, 1.5])


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 x\n", " time v(a)\n 0 1 2\n",
                                  " time v(a)\n 1 0\n 0 1\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(edges.EdgeError):
        edges.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(edges.EdgeError):
        edges.read_table(tmp_path / "absent.txt")


def test_held_delays_take_only_edges_inside():
    start = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    delay = np.array([1.5, 1.5, 1.7, 1.7, 1.7])
    held, entered = edges.held_delays(start, delay, 2.0, 5.0)
    assert np.allclose(held, [1.7, 1.7])
    assert np.allclose(entered, [2.0, 3.0])
    with pytest.raises(edges.EdgeError):
        edges.held_delays(start, delay, 2.0, 4.0)


def test_settled_mean_and_spread():
    assert edges.settled([10.0, 10.5, 10.25], 1.0) == pytest.approx(10.25)
    with pytest.raises(edges.EdgeError):
        edges.settled([10.0, 12.5], 1.0)
    with pytest.raises(edges.EdgeError):
        edges.settled([], 1.0)


def test_displacement_outside_steady_range():
    assert edges.displacement([100.0, 102.0, 101.0], 100.0, 102.0) == 0.0
    assert edges.displacement([100.0, 220.0, 102.0], 100.0, 102.0) == pytest.approx(118.0)
    assert edges.displacement([100.0, 220.0, 102.0], 102.0, 100.0) == pytest.approx(118.0)
    assert edges.displacement([100.0, -20.0, 102.0], 100.0, 102.0) == pytest.approx(120.0)
    with pytest.raises(edges.EdgeError):
        edges.displacement([], 1.0, 2.0)


def test_mean_power_of_known_waveform():
    time = np.linspace(0, 2e-9, 2001)
    current = -1e-3 * (1 + np.sin(2 * np.pi * time / 1e-9))
    voltage = np.full_like(time, 1.8)
    assert edges.mean_power(time, voltage, current, 0.5e-9, 1.5e-9) == pytest.approx(1.8e-3, rel=1e-4)
    with pytest.raises(edges.EdgeError):
        edges.mean_power(time, voltage, current, 1.5e-9, 3e-9)
    with pytest.raises(edges.EdgeError):
        edges.mean_power(time, voltage, current, 1.5e-9, 0.5e-9)
