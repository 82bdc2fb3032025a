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
