# div8 bench measurements
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import div8  # noqa: E402
import loopmeasure as lm  # noqa: E402

T = 1.25e-9
REF = 1e-9 + T * np.arange(80)           # REF rising edges from 1 ns
REF_FALLS = REF + T / 2
START = 1e-9 + 16 * T
STOP = REF[-1] + 0.1e-9


def divided(ratio, lag=0.9e-9, first=3):
    """CLK_CTL rising edges every ratio REF edges, lag after REF edge first."""
    return REF[first::ratio] + lag


def test_divide_by_8_has_no_bad_period():
    bad, counts = div8.bad_periods(REF, divided(8), START, STOP)
    assert bad == 0
    assert counts == [8] * len(counts) and len(counts) == 7


def test_lag_over_a_period_changes_nothing():
    bad, _ = div8.bad_periods(REF, divided(8, lag=1.6e-9), START, STOP)
    assert bad == 0


def test_a_stopped_divider_misses_every_period():
    # CLK_CTL rose once before the window and stayed high
    bad, counts = div8.bad_periods(REF, np.array([4e-9]), START, STOP)
    assert counts == []
    assert bad == 7


def test_wrong_ratios_are_caught():
    # divide by 4: every period is wrong, and twice as many
    bad, counts = div8.bad_periods(REF, divided(4), START, STOP)
    assert set(counts) == {4} and bad == len(counts)
    # divide by 16: the periods that are there are wrong and half are missing
    bad, counts = div8.bad_periods(REF, divided(16), START, STOP)
    assert set(counts) == {16} and bad == 7


def test_one_swallowed_edge_is_one_bad_period():
    ctl = divided(8)
    ctl = np.concatenate([ctl[:4], ctl[4:] + T])   # one period of 9
    bad, counts = div8.bad_periods(REF, ctl, START, STOP)
    assert counts.count(9) == 1 and bad == 1


def test_too_short_a_window_fails():
    with pytest.raises(lm.MeasureError):
        div8.bad_periods(REF, divided(8), START, START + 5 * T)
    with pytest.raises(lm.MeasureError):
        div8.bad_periods(REF, divided(8), STOP, START)
    with pytest.raises(lm.MeasureError):
        div8.bad_periods(np.array([np.nan, 1e-9]), divided(8), START, STOP)


def test_strobe_delay_known_answer():
    strobe = REF_FALLS[5::8] + 80e-12
    assert div8.strobe_delay(REF_FALLS, strobe, START) == pytest.approx(80e-12)
    with pytest.raises(lm.MeasureError):
        div8.strobe_delay(REF_FALLS, strobe, STOP + 1e-9)


def test_strobe_slack_known_answer_and_sign():
    # decode edges 100 ps after REF rises: the falling edge T/2 after the rise samples them
    early = REF[[20, 28, 36]] + 100e-12
    assert div8.strobe_slack(REF, REF_FALLS, early) == pytest.approx(T / 2 - 100e-12)
    # one decode edge settles 50 ps after the sampling fall: negative slack, and the least wins
    late = np.sort(np.concatenate([early, [REF[44] + T / 2 + 50e-12]]))
    assert div8.strobe_slack(REF, REF_FALLS, late) == pytest.approx(-50e-12)
    # the worst is taken whichever order the edges come in
    assert div8.strobe_slack(REF, REF_FALLS, late[::-1]) == pytest.approx(-50e-12)


def test_strobe_slack_without_edges_fails():
    with pytest.raises(lm.MeasureError):
        div8.strobe_slack(REF, REF_FALLS, np.array([]))
    with pytest.raises(lm.MeasureError):
        div8.strobe_slack(REF, REF_FALLS, np.array([0.5e-9]))    # before any REF edge
