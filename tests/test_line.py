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
    assert line.interval_deviation(times, T, 0.0, 20e-9) == pytest.approx(40e-12, abs=1e-15)


def test_deviation_either_sign_and_largest():
    early = clock(12, [(3, -25e-12), (8, 60e-12)])
    late = clock(12, [(3, 60e-12), (8, -25e-12)])
    assert line.interval_deviation(early, T, 0.0, 20e-9) == pytest.approx(60e-12, abs=1e-15)
    assert line.interval_deviation(late, T, 0.0, 20e-9) == pytest.approx(60e-12, abs=1e-15)


def test_deviation_only_inside_window():
    times = clock(12, [(2, 90e-12), (9, 10e-12)])
    assert line.interval_deviation(times, T, times[4] - 1e-12, 20e-9) == pytest.approx(10e-12, abs=1e-15)


def test_deviation_lost_edge_fails():
    times = np.delete(clock(12), 6)
    with pytest.raises(loopmeasure.MeasureError):
        line.interval_deviation(times, T, 0.0, 20e-9)


@pytest.mark.parametrize("bad", [np.array([]), np.array([1e-9, np.nan, 3e-9]), np.array([3e-9, 2e-9, 1e-9])])
def test_deviation_garbled_fails(bad):
    with pytest.raises(loopmeasure.MeasureError):
        line.interval_deviation(bad, T, 0.0, 20e-9)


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
    segments = line.plans("tt")["line"]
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


def test_carry_ratio_known_answer():
    coarse = np.arange(28) * 130e-12 + 450e-12
    assert line.carry_ratio(coarse, 16 * 17e-12) == 8
    assert line.carry_ratio(coarse, 16 * 8.5e-12) == 15


@pytest.mark.parametrize("coarse, span", [([1e-9], 2.7e-10), (np.arange(28) * -1e-10, 2.7e-10),
                                          (np.arange(28) * 1e-10, 0.0), ([1e-9, np.nan, 1.2e-9], 2.7e-10)])
def test_carry_ratio_garbled_fails(coarse, span):
    with pytest.raises(edges.EdgeError):
        line.carry_ratio(coarse, span)


WRITE_SEGMENTS = [("step", 13, 16, 0, 3, 10), ("carry", 14, 8, 0, 3, 7), ("return", 13, 16, 0, 3, 10),
                  ("supply_high", 27, 16, 0, 2, 8)]


def ramps(t, toggles, start, vdd, edge=10e-12):
    """A level that starts at start and toggles at each time, each crossing vdd/2 at that time."""
    points, levels, level = [0.0], [start], start
    for when in toggles:
        points += [when - edge / 2, when + edge / 2]
        levels += [level, vdd - level]
        level = vdd - level
    points.append(t[-1])
    levels.append(level)
    return np.interp(t, points, levels)


def write_table(pulses, vdd=1.8):
    """(old edge before, pulse width, new edge after) for the carry and the return, from each change + 2 ns."""
    times, stop = line.change_times(WRITE_SEGMENTS)
    (rise, fall), = line.hold_windows(WRITE_SEGMENTS, times)
    t = np.arange(0.0, stop, 1e-12)
    en_toggles, n1_toggles, n2_toggles = [rise], [], []
    for index, (before, width, after) in zip((1, 2), pulses):
        up = times[index] + 2e-9
        en_toggles += [up, up + width]
        n2_toggles.append(up - before)
        n1_toggles.append(up + width + after)
    en_toggles.append(fall)
    table = {"time": t, "v(xfine.en)": ramps(t, en_toggles, vdd, vdd),
             "v(xfine.n1)": ramps(t, n1_toggles, 0.0, vdd), "v(xfine.n2)": ramps(t, n2_toggles, 0.0, vdd)}
    # every gate flat but b5 and g5, which switch 100 and 130 ps after each pulse starts
    for node in line.GATE_PROBES:
        table[f"v({node})"] = np.zeros_like(t)
    starts = [times[index] + 2e-9 for index in (1, 2)]
    table["v(xfine.b5)"] = ramps(t, [up + 100e-12 for up in starts], 0.0, vdd)
    table["v(xfine.g5)"] = ramps(t, [up + 130e-12 for up in starts], vdd, vdd)
    return table, times, stop


def test_write_timing_known_answer_and_smallest_either_order():
    table, times, stop = write_table([(200e-12, 150e-12, 250e-12), (120e-12, 150e-12, 90e-12)])
    timings = line.write_timing(table, 1.8, WRITE_SEGMENTS, times, stop)
    assert [timing[:2] for timing in timings] == [("carry", 14), ("return", 13)]
    assert timings[0][2:] == pytest.approx((200e-12, 400e-12, 600e-12, 270e-12), abs=1e-13)
    assert timings[1][2:] == pytest.approx((120e-12, 240e-12, 360e-12, 110e-12), abs=1e-13)
    assert line.smallest_write_margin(timings) == pytest.approx(110e-12, abs=1e-13)
    table, times, stop = write_table([(220e-12, 150e-12, 300e-12), (95e-12, 150e-12, 180e-12)])
    assert line.smallest_write_margin(line.write_timing(table, 1.8, WRITE_SEGMENTS, times, stop)) == \
        pytest.approx(95e-12, abs=1e-13)
    # the write's end decides when it is the smaller: here 150 + 60 - 130 = 80 ps
    table, times, stop = write_table([(220e-12, 150e-12, 300e-12), (95e-12, 150e-12, 60e-12)])
    assert line.smallest_write_margin(line.write_timing(table, 1.8, WRITE_SEGMENTS, times, stop)) == \
        pytest.approx(80e-12, abs=1e-13)


def test_write_timing_missing_probe_or_pulse_fails():
    table, times, stop = write_table([(200e-12, 150e-12, 250e-12), (120e-12, 150e-12, 90e-12)])
    lacking = dict(table)
    del lacking["v(xfine.n2)"]
    with pytest.raises(edges.EdgeError):
        line.write_timing(lacking, 1.8, WRITE_SEGMENTS, times, stop)
    (rise, fall), = line.hold_windows(WRITE_SEGMENTS, times)
    flat = dict(table, **{"v(xfine.en)": ramps(table["time"], [rise, fall], 1.8, 1.8)})
    with pytest.raises(edges.EdgeError):
        line.write_timing(flat, 1.8, WRITE_SEGMENTS, times, stop)
    with pytest.raises(edges.EdgeError):
        line.smallest_write_margin([])
    gateless = dict(table)
    del gateless["v(xfine.g9)"]
    with pytest.raises(edges.EdgeError):
        line.write_timing(gateless, 1.8, WRITE_SEGMENTS, times, stop)
    still = dict(table, **{"v(xfine.b5)": np.zeros_like(table["time"]), "v(xfine.g5)": np.zeros_like(table["time"])})
    with pytest.raises(edges.EdgeError):
        line.write_timing(still, 1.8, WRITE_SEGMENTS, times, stop)


def test_output_before_the_first_input_is_dropped():
    start = np.array([0.7e-9, 1.95e-9, 3.2e-9])
    stop = np.array([0.05e-9, 2.6e-9, 3.9e-9])
    assert list(line.after_first_input(start, stop)) == [2.6e-9, 3.9e-9]
    assert list(line.after_first_input(start, stop[1:])) == [2.6e-9, 3.9e-9]
    with pytest.raises(edges.EdgeError):
        line.after_first_input(np.array([]), stop)


def test_reach_takes_edges_that_entered_in_time():
    start = np.arange(8) * T
    delay = np.full(8, 3e-9) + np.arange(8) * 1e-12
    # leave-by: entering at or after 1 ns and leaving by 8 ns takes starts 1.25 .. 3.75 ns
    assert list(line.held_delays(start, delay, 1e-9, 8e-9, 2)) == pytest.approx(list(delay[1:4]))
    # reach 1.5 ns: entering by 6.5 ns takes starts 1.25 .. 6.25 ns
    assert list(line.held_delays(start, delay, 1e-9, 8e-9, 2, 1.5e-9)) == pytest.approx(list(delay[1:6]))
    with pytest.raises(edges.EdgeError):
        line.held_delays(start, delay, 1e-9, 8e-9, 6, 1.5e-9)


def test_reach_plans_shorter_holds_and_grows_with_the_code():
    for corner in line.ESTIMATE:
        assert line.reach_time(corner, 20) > line.reach_time(corner, 3) > 0
        assert line.periods(corner, 20, 0, 2, reach=True) < line.periods(corner, 20, 0, 2)
    plan = line.plans("tt")["line"]
    reached = [segment[1] for segment in plan if segment[6] > 0]
    # only coarse codes followed by the next code up at FT 0 may change early
    for segment, following in zip(plan, plan[1:]):
        if segment[6] > 0:
            assert segment[0] == following[0] == "coarse" and following[1] == segment[1] + 1
            assert segment[2] == following[2] == 0
    assert plan[-1][6] == 0
    assert reached == [c for c in range(line.LAST) if c not in line.CARRY_CODES]


def test_one_run_holds_every_code_once_and_the_carries_on_the_way():
    for corner in line.ESTIMATE:
        plan = line.plans(corner)["line"]
        assert sorted(s[1] for s in plan if s[0] == "coarse") == list(range(line.COARSE_CELLS))
        assert [s[0] for s in plan[:2]] == ["fine", "fine"] and [s[0] for s in plan[-2:]] == ["supply_high", "supply_low"]
        steps = [index for index, s in enumerate(plan) if s[0] == "step"]
        assert len(steps) == len(line.CARRY_CODES)
        for index, code in zip(steps, line.CARRY_CODES):
            assert [s[:3] for s in plan[index - 1:index + 4]] == [
                ("coarse", code, 0), ("step", code, line.FINE_BITS),
                ("carry", code + 1, line.FINE_BITS - line.CARRY_RATIO[corner]),
                ("return", code, line.FINE_BITS), ("coarse", code + 1, 0)]
        times, stop = line.change_times(plan)
        assert len(line.hold_windows(plan, times)) == len(line.CARRY_CODES)


def test_the_first_hold_skips_no_change():
    assert line.periods("tt", 0, 8, 3, first=True) < line.periods("tt", 0, 8, 3)
    plan = line.plans("tt")["line"]
    assert plan[0][5] == line.periods("tt", 0, 8, line.FINE_EDGES, first=True)


def test_carries_alone_take_the_measured_ratio():
    plan = line.plans("ss_hot", 8)["carries"]
    assert [(s[0], s[1], s[2]) for s in plan] == [
        ("step", 13, 16), ("carry", 14, 8), ("return", 13, 16), ("step", 26, 16), ("carry", 27, 8), ("return", 26, 16)]
    # each step waits for the line to open from the code before it, about two cells a period
    assert plan[0][5] >= line.periods("ss_hot", 13, 16, line.SETTLE_EDGES) + 7
    assert plan[3][5] >= line.periods("ss_hot", 26, 16, line.SETTLE_EDGES) + 7
    times, _ = line.change_times(plan)
    assert len(line.hold_windows(plan, times)) == 2


@pytest.mark.parametrize("corner", list(line.ESTIMATE))
def test_reach_window_holds_its_edges_at_any_phase(corner):
    for coarse in range(line.COARSE_CELLS):
        held = line.periods(corner, coarse, 0, line.SWEEP_EDGES, reach=True) * T
        reach = line.reach_time(corner, coarse)
        for phase in np.linspace(0.0, 1.0, 41)[:-1]:
            for polarity in (0.0, 0.5):
                start = (np.arange(-2, 20) + phase + polarity) * T
                inside = (start >= line.SKIP * T) & (start + reach <= held)
                assert np.count_nonzero(inside) >= line.SWEEP_EDGES
