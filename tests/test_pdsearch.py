import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import pdsearch  # noqa: E402


def test_bracket_known_flip_any_order():
    skews = [-20.0, -10.0, 0.0, 10.0, 20.0]
    bits = [0, 0, 0, 1, 1]
    assert pdsearch.bracket(skews, bits) == (0.0, 10.0)
    assert pdsearch.bracket(skews[::-1], bits[::-1]) == (0.0, 10.0)


def run_search(search, flip, unresolved=()):
    """Feed a search the readings of a flop with the given flip until it ends; the probes in order."""
    probes = []
    while not search.done():
        skew = search.next()
        probes.append(skew)
        search.add(skew, None if any(abs(skew - u) < 1e-9 for u in unresolved) else int(skew > flip))
    return probes


@pytest.mark.parametrize("flip", [-27.3, -27.5 + 3.7, -27.5 - 11.2, -27.5 + 40.1])
def test_search_brackets_a_known_flip_either_side_of_the_prior(flip):
    search = pdsearch.FlipSearch("fl", -27.5, 4.0, 1.0, 150.0)
    probes = run_search(search, flip)
    low, high = search.bracket()
    assert low < flip < high and high - low <= 1.0
    assert search.flip() == pytest.approx(flip, abs=0.5)
    # the probes go out in doubling steps from the prior, then halve the bracket
    assert probes[0] == -27.5
    assert abs(probes[1] - probes[0]) == pytest.approx(4.0)


def test_search_fails_for_a_flip_beyond_its_reach():
    search = pdsearch.FlipSearch("fe", 29.5, 4.0, 1.0, 60.0)
    with pytest.raises(ValueError, match="above the search range"):
        run_search(search, 75.0)
    search = pdsearch.FlipSearch("fe", 29.5, 4.0, 1.0, 60.0)
    with pytest.raises(ValueError, match="below the search range"):
        run_search(search, -75.0)


def test_search_fails_on_readings_that_do_not_settle_to_a_bracket():
    # a 1 well below a 0 is no flip; so is a bracket that never closes within the probes allowed
    search = pdsearch.FlipSearch("fl", 0.0, 4.0, 1.0, 150.0, tolerance=0.5)
    for skew, bit in ((0.0, 0), (4.0, 1), (2.0, 0)):
        search.next()
        search.add(skew, bit)
    search.next()
    search.add(-1.0, 1)
    with pytest.raises(ValueError, match="not monotonic"):
        search.done()
    search = pdsearch.FlipSearch("fl", 0.0, 4.0, 0.01, 150.0, max_probes=5)
    with pytest.raises(ValueError, match="after 5 probes"):
        run_search(search, 1.234)


def test_search_counts_an_unresolved_probe_at_the_flip():
    search = pdsearch.FlipSearch("fl", -27.5, 4.0, 1.0, 150.0)
    run_search(search, -25.9, unresolved=(-25.5,))
    assert search.unsettled == [-25.5]
    low, high = search.bracket()
    assert low < -25.5 < high and pdsearch.resolution(low, high, search.unsettled) <= 1.0


def test_search_waits_for_its_last_reading():
    search = pdsearch.FlipSearch("fl", -27.5, 4.0, 1.0, 150.0)
    search.next()
    with pytest.raises(pdsearch.Pending):
        search.next()
    # the skews the next probe may take, whatever the unread probe reads
    assert sorted(search.outcomes()) == pytest.approx([-31.5, -28.5, -23.5])
    search.add(-27.5, 0)
    assert search.outcomes() == [pytest.approx(-23.5)]


def test_search_rejects_bad_settings_and_readings():
    with pytest.raises(ValueError):
        pdsearch.FlipSearch("fl", 200.0, 4.0, 1.0, 150.0)
    with pytest.raises(ValueError):
        pdsearch.FlipSearch("fl", 0.0, -4.0, 1.0, 150.0)
    search = pdsearch.FlipSearch("fl", 0.0, 4.0, 1.0, 150.0)
    with pytest.raises(ValueError):
        search.add(float("nan"), 0)
    with pytest.raises(ValueError):
        search.add(0.0, 2)
    with pytest.raises(ValueError):
        search.flip()


def test_waveform_readings():
    times = [0.0, 10.0, 20.0, 30.0, 40.0]
    volts = [0.0, 0.0, 1.8, 1.8, 0.0]
    assert pdsearch.value_at(times, volts, 15.0) == pytest.approx(0.9)
    assert pdsearch.crossing_after(times, volts, 0.45, 0.0) == pytest.approx(12.5)
    assert pdsearch.crossing_after(times, volts, 0.45, 0.0, rising=False) == pytest.approx(37.5)
    # a crossing before `after` does not count
    with pytest.raises(ValueError):
        pdsearch.crossing_after(times, volts, 0.45, 13.0)
    with pytest.raises(ValueError):
        pdsearch.value_at(times, volts, 41.0)
    with pytest.raises(ValueError):
        pdsearch.value_at(times[:-1], volts, 5.0)


def test_window_centre_and_width():
    centre, width = pdsearch.window(-8.0, 12.0)
    assert centre == pytest.approx(2.0)
    assert width == pytest.approx(20.0)
    centre, width = pdsearch.window(12.0, -8.0)
    assert centre == pytest.approx(2.0)
    assert width == pytest.approx(-20.0)


def test_level_to_bit():
    assert pdsearch.level_to_bit(1.75, 1.8) == 1
    assert pdsearch.level_to_bit(0.02, 1.8) == 0
    assert pdsearch.classify(0.9, 1.8) is None
    with pytest.raises(ValueError):
        pdsearch.level_to_bit(0.9, 1.8)
    with pytest.raises(ValueError):
        pdsearch.classify(float("nan"), 1.8)


@pytest.mark.parametrize("skews,bits", [
    ([], []),
    ([0.0, 1.0], [0]),
    ([0.0, 1.0, 2.0], [0, 1, 0]),
    ([0.0, 1.0], [1, 1]),
    ([0.0, 1.0], [0, 2]),
    ([0.0, float("nan")], [0, 1]),
])
def test_bracket_rejects_bad_input(skews, bits):
    with pytest.raises(ValueError):
        pdsearch.bracket(skews, bits)


def test_bracket_tolerates_a_mixed_flip():
    skews = [-20.0, -19.0, -18.0, -17.0]
    bits = [0, 1, 0, 1]
    assert pdsearch.bracket(skews, bits, tolerance=2.0) == (-20.0, -17.0)
    assert pdsearch.bracket(skews[::-1], bits[::-1], tolerance=2.0) == (-20.0, -17.0)
    with pytest.raises(ValueError):
        pdsearch.bracket(skews, bits)
    with pytest.raises(ValueError):
        pdsearch.bracket([0.0, 5.0, 10.0, 15.0], [0, 1, 0, 1], tolerance=2.0)


def test_fine_steps_from_a_sweep():
    delays = [100.0, 108.0, 116.0, 130.0, 138.0]
    assert pdsearch.largest_step(delays) == pytest.approx(14.0)
    assert pdsearch.largest_step(delays[::-1]) == pytest.approx(14.0)
    assert pdsearch.mean_step(delays) == pytest.approx(9.5)
    with pytest.raises(ValueError):
        pdsearch.mean_step(delays[::-1])
    with pytest.raises(ValueError):
        pdsearch.largest_step([100.0])
    with pytest.raises(ValueError):
        pdsearch.largest_step([100.0, float("nan")])


def test_smallest_margin_picks_the_worst_and_keeps_its_sign():
    clocks = [1000.0, 2000.0]
    falls = [900.0, 1950.0]
    assert pdsearch.smallest_margin(clocks, falls) == pytest.approx(50.0)
    assert pdsearch.smallest_margin(clocks[::-1], falls[::-1]) == pytest.approx(50.0)
    assert pdsearch.smallest_margin([1000.0], [1030.0]) == pytest.approx(-30.0)
    with pytest.raises(ValueError):
        pdsearch.smallest_margin([1000.0], [])
    with pytest.raises(ValueError):
        pdsearch.smallest_margin([1000.0], [float("nan")])


def test_half_period_pattern():
    assert pdsearch.half_period_ok([1, 1], [0, 0]) == 1
    assert pdsearch.half_period_ok([1, 0], [0, 1]) == 0
    assert pdsearch.half_period_ok([0, 1], [1, 0]) == 0
    with pytest.raises(ValueError):
        pdsearch.half_period_ok([1], [0, 0])
    with pytest.raises(ValueError):
        pdsearch.half_period_ok([1, 2], [0, 0])
