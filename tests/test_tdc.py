"""Tests of the tdc bench's pure helpers (benches/tdc.py)."""
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import tdc  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_q_polarity_matches_okaskew_tdc():
    """The bench wires q as analog/okaskew_tdc.spice does: q[k] from flop k's q or its qb."""
    text = open(os.path.join(ROOT, "analog", "okaskew_tdc.spice")).read()
    line = re.search(r"^xsnap (.*)$", text, re.M).group(1).split()
    q_ports, qb_ports = line[2 + 54: 2 + 108], line[2 + 108: 2 + 162]
    for k in range(54):
        if tdc.q_from_flop(k):
            assert q_ports[k] == f"q{k}"
        else:
            assert qb_ports[k] == f"q{k}"


def test_q_polarity_range():
    with pytest.raises(ValueError):
        tdc.q_from_flop(54)


def test_thermometer():
    assert tdc.thermometer(3, 5) == [1, 1, 1, 0, 0]
    assert tdc.thermometer(0, 2) == [0, 0]
    with pytest.raises(ValueError):
        tdc.thermometer(6, 5)


def test_clock_pwl_half_period_pulses():
    points = tdc.clock_pwl([100.0, 1350.0], 1250.0, 1.8, edge=31.0)
    assert points[:5] == [(0.0, 0.0), (100.0, 0.0), (131.0, 1.8), (725.0, 1.8), (756.0, 0.0)]
    times = [t for t, _ in points]
    assert times == sorted(times)


def test_clock_pwl_rejects_overlap():
    with pytest.raises(ValueError):
        tdc.clock_pwl([100.0, 700.0], 1250.0, 1.8)


def test_levels_pwl_only_changes():
    points = tdc.levels_pwl([0, 0, 1, 0], [0.0, 10.0, 20.0, 30.0], 1.8, edge=1.0)
    assert points == [(0.0, 0.0), (20.0, 0.0), (21.0, 1.8), (30.0, 1.8), (31.0, 0.0)]


def test_paired_delay_takes_nearest_to_expected():
    stops = np.array([500.0, 1750.0, 3000.0])
    assert list(tdc.paired_delay([0.0], stops, 1800.0, 1250.0)) == [1750.0]
    with pytest.raises(tdc.BenchError):
        tdc.paired_delay([0.0], stops, 1100.0, 1250.0)


def test_wrap():
    assert tdc.wrap(700.0) == pytest.approx(-550.0)
    assert tdc.wrap(-100.0) == pytest.approx(-100.0)
    assert tdc.wrap(625.0) == pytest.approx(-625.0)


def test_needed_delay_inv():
    case = tdc.Delay(1000.0)
    case.inv = 1
    assert case.needed == pytest.approx(375.0)
    case.inv = 0
    assert case.needed == pytest.approx(1000.0)
    case = tdc.Delay(100.0)
    case.inv = 1
    assert case.needed == pytest.approx(725.0)


def test_line_plan_segments_follow_each_other():
    codes = [(0, 8, 0, 0.0), (0, 0, 0, -80.0), (12, 8, 0, 1000.0), (3, 8, 1, 375.0)]
    plan = tdc.line_plan(codes, 800.0)
    for before, after in zip(plan, plan[1:]):
        assert after[4] == before[6]
        assert after[5] * 1250.0 + tdc.START_PS > after[4]
    # the line opens two cells a period: the jump to CT 12 waits six periods more than a fine change
    skip_fine = plan[1][5] - (plan[1][4] - tdc.START_PS) / 1250.0
    skip_coarse = plan[2][5] - (plan[2][4] - tdc.START_PS) / 1250.0
    assert skip_coarse - skip_fine == pytest.approx(6.0, abs=1.0)
    for segment in plan:
        last_start = tdc.START_PS + (segment[5] + tdc.EDGES_TAKEN - 1) * 1250.0 + (625.0 if segment[2] else 0.0)
        assert last_start + segment[3] < segment[6]
