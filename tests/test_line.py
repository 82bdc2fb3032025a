# Line bench measurement tests
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import edges  # noqa: E402
import line  # noqa: E402
import loopmeasure  # noqa: E402

T = line.PERIOD


def clock(count, moves=()):
    """Edge times one period apart; moves holds (index, shift): every edge from index on moves."""
    times = np.arange(count) * T + 0.3e-9
    for index, shift in moves:
        times[index:] += shift
    return times


def test_deviation_known_step():
    times = clock(12, [(5, 40e-12)])
    assert line._interval_deviation(times, T, 0.0, 20e-9) == pytest.approx(40e-12, abs=1e-15)


def test_deviation_either_sign_and_largest():
    early = clock(12, [(3, -25e-12), (8, 60e-12)])
    late = clock(12, [(3, 60e-12), (8, -25e-12)])
    assert line._interval_deviation(early, T, 0.0, 20e-9) == pytest.approx(60e-12, abs=1e-15)
    assert line._interval_deviation(late, T, 0.0, 20e-9) == pytest.approx(60e-12, abs=1e-15)


def test_deviation_only_inside_window():
    times = clock(12, [(2, 90e-12), (9, 10e-12)])
    assert line._interval_deviation(times, T, times[4] - 1e-12, 20e-9) == pytest.approx(10e-12, abs=1e-15)


def test_deviation_lost_edge_fails():
    times = np.delete(clock(12), 6)
    with pytest.raises(loopmeasure.MeasureError):
        line._interval_deviation(times, T, 0.0, 20e-9)


@pytest.mark.parametrize("bad", [np.array([]), np.array([1e-9, np.nan, 3e-9]), np.array([3e-9, 2e-9, 1e-9])])
def test_deviation_garbled_fails(bad):
    with pytest.raises(loopmeasure.MeasureError):
        line._interval_deviation(bad, T, 0.0, 20e-9)


def test_carry_displacement_in_fine_steps_both_polarities():
    rise = clock(20, [(6, 30e-12)])
    fall = clock(20, [(7, -45e-12)]) + T / 2
    windows = [(1e-9, 12e-9), (13e-9, 24e-9)]
    assert line.carry_displacement([rise, fall], windows, 15e-12) == pytest.approx(3.0, abs=1e-9)
    assert line.carry_displacement([fall, rise], windows, 15e-12) == pytest.approx(3.0, abs=1e-9)


def test_carry_displacement_needs_a_window_and_a_step():
    rise = clock(20)
    with pytest.raises(edges.EdgeError):
        line.carry_displacement([rise, rise], [], 15e-12)
    with pytest.raises(edges.EdgeError):
        line.carry_displacement([rise, rise], [(0.0, 20e-9)], 0.0)


def test_carry_windows_span_carry_and_return():
    segments = [("step", 13, 16, 0, 3, 9), ("carry", 14, 8, 0, 3, 7), ("return", 13, 16, 0, 3, 9),
                ("supply_high", 27, 16, 0, 2, 8)]
    times, stop = line.change_times(segments)
    assert line.carry_windows(segments, times, stop) == [(times[1], times[3])]
    with pytest.raises(edges.EdgeError):
        line.carry_windows(segments[:2], times[:2], times[2])


def test_hold_window_leads_and_lags_by_a_controller_cycle():
    segments = line.plans("tt")["holds"]
    times, _ = line.change_times(segments)
    windows = line.hold_windows(segments, times)
    carries = [times[i] for i, s in enumerate(segments) if s[0] == "carry"]
    returns = [times[i] for i, s in enumerate(segments) if s[0] == "return"]
    assert len(windows) == len(line.CARRY_CODES)
    for (rise, fall), carry, back in zip(windows, carries, returns):
        assert carry - rise == pytest.approx(line.HOLD_LEAD)
        assert fall - back == pytest.approx(line.HOLD_LAG)


def test_hold_window_that_does_not_fit_fails():
    segments = [("step", 13, 16, 0, 3, 3), ("carry", 14, 8, 0, 3, 7), ("return", 13, 16, 0, 3, 9)]
    times, _ = line.change_times(segments)
    with pytest.raises(ValueError):
        line.hold_windows(segments, times)
