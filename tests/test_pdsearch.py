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


def test_search_converges_on_known_flip():
    flip = -7.3
    low, high = -200.0, 200.0
    for _ in range(3):
        probes = [low] + pdsearch.probes_between(low, high, 31) + [high]
        low, high = pdsearch.bracket(probes, [int(s > flip) for s in probes])
    assert abs(pdsearch.flip_point(low, high) - flip) < 0.05


def test_window_centre_and_width():
    centre, width = pdsearch.window(-8.0, 12.0)
    assert centre == pytest.approx(2.0)
    assert width == pytest.approx(20.0)
    centre, width = pdsearch.window(12.0, -8.0)
    assert centre == pytest.approx(2.0)
    assert width == pytest.approx(-20.0)


def test_probes_inside():
    probes = pdsearch.probes_between(0.0, 8.0, 3)
    assert probes == pytest.approx([2.0, 4.0, 6.0])


def test_level_to_bit():
    assert pdsearch.level_to_bit(1.75, 1.8) == 1
    assert pdsearch.level_to_bit(0.02, 1.8) == 0
    with pytest.raises(ValueError):
        pdsearch.level_to_bit(0.9, 1.8)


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


def test_parse_measures():
    text = "tr_1 = 1.25e-09\nfe_1 = 1.79e+00\nsome line\n"
    values = pdsearch.parse_measures(text, ["tr_1", "fe_1"])
    assert values["tr_1"] == pytest.approx(1.25e-9)
    with pytest.raises(ValueError):
        pdsearch.parse_measures(text, ["tr_1", "fe_2"])
    with pytest.raises(ValueError):
        pdsearch.parse_measures("tr_1 = failed\n", ["tr_1"])
    with pytest.raises(ValueError):
        pdsearch.parse_measures("tr_1 = 1.2.3x\n", ["tr_1"])
    with pytest.raises(ValueError):
        pdsearch.window(float("nan"), 1.0)


def test_split_unsettled():
    skews, bits, unsettled = pdsearch.split_unsettled([-2.0, 0.0, 2.0], [0.01, 0.95, 1.78], 1.8)
    assert skews == [-2.0, 2.0] and bits == [0, 1] and unsettled == [0.0]
    assert pdsearch.bracket(skews, bits) == (-2.0, 2.0)
    with pytest.raises(ValueError):
        pdsearch.split_unsettled([0.0, 1.0], [0.0], 1.8)
    with pytest.raises(ValueError):
        pdsearch.split_unsettled([0.0], [float("nan")], 1.8)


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
