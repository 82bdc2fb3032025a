"""Tests of the front block measurements' pure helpers (benches/blocks_front.py)."""
import math
import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import blocks_front as bf  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


# --- flips

def test_flip_bracket_known_answer_any_order():
    skews = [-30.0, -29.0, -28.0, -27.0, -26.0]
    bits = [0, 0, 0, 1, 1]
    assert bf.flip_bracket(skews, bits) == (-28.0, -27.0)
    assert bf.flip_bracket(skews[::-1], bits[::-1]) == (-28.0, -27.0)


def test_flip_bracket_closes_on_an_unresolved_probe():
    assert bf.flip_bracket([1.0, 2.0, 3.0], [0, None, 1]) == (2.0, 2.0)


def test_flip_bracket_outside_gives_its_direction():
    with pytest.raises(bf.FlipOutside) as above:
        bf.flip_bracket([1.0, 2.0], [0, 0])
    assert above.value.direction == +1
    with pytest.raises(bf.FlipOutside) as below:
        bf.flip_bracket([1.0, 2.0], [1, 1])
    assert below.value.direction == -1


@pytest.mark.parametrize("skews, bits", [
    ([1.0, 2.0, 3.0], [0, 1, 0]),            # a 0 above a 1
    ([1.0, 2.0, 3.0], [1, None, 0]),         # falls, not rises
    ([1.0, 2.0], [0, 2]),                    # not a bit
    ([1.0, float("nan")], [0, 1]),           # not a skew
    ([1.0, 2.0], [0]),                       # unequal lists
    ([], []),
    ([1.0, 2.0, 3.0], [None, None, 1]),      # two unresolved
])
def test_flip_bracket_rejects_garbled_readings(skews, bits):
    with pytest.raises(bf.MeasureError):
        bf.flip_bracket(skews, bits)


def synthetic_times(skews, flip, tau=30.0, t1=150.0, low_side=0.0):
    """Resolution times of the log law about a flip, the 0 side shifted by low_side."""
    return [t1 - tau * math.log(abs(s - flip)) + (low_side if s < flip else 0.0) for s in skews]


@pytest.mark.parametrize("flip", [-28.9, -28.5, -28.05])
def test_refine_flip_finds_a_flip_inside_the_bracket(flip):
    skews = [-31.375, -30.125, -29.075, -27.625, -26.375]
    bits = [int(s > flip) for s in skews]
    times = synthetic_times(skews, flip)
    assert bf.refine_flip(skews, bits, times) == pytest.approx(flip, abs=0.02)
    # any order
    assert bf.refine_flip(skews[::-1], bits[::-1], times[::-1]) == pytest.approx(flip, abs=0.02)


def test_refine_flip_stays_inside_the_bracket_when_the_sides_differ():
    skews = [-2.0, -1.0, 0.0, 1.0, 2.0]
    flip = 0.3
    bits = [int(s > flip) for s in skews]
    # the 0 side resolves 20 ps slower at a given distance: the estimate moves but stays inside
    value = bf.refine_flip(skews, bits, synthetic_times(skews, flip, low_side=20.0))
    assert 0.0 < value < 1.0


def test_refine_flip_needs_times_at_the_bracket():
    with pytest.raises(bf.MeasureError):
        bf.refine_flip([0.0, 1.0, 2.0], [0, 1, 1], [None, 100.0, 90.0])


# --- agreement of repeated figures

def test_mean_agreeing():
    assert bf.mean_agreeing([299.0, 299.2, 298.9], 2.0, "rx") == pytest.approx(299.0333, abs=1e-3)
    with pytest.raises(bf.MeasureError):
        bf.mean_agreeing([299.0, 302.0], 2.0, "rx")
    with pytest.raises(bf.MeasureError):
        bf.mean_agreeing([], 2.0, "rx")
    with pytest.raises(bf.MeasureError):
        bf.mean_agreeing([1.0, float("inf")], 2.0, "rx")


# --- the Vernier fit

def ideal_counts(leads, zero, lsb):
    """A thermometer that steps from 15 to 16 at zero, one count every lsb, clamped to 0..32."""
    return [min(32, max(0, 16 + math.floor((lead - zero) / lsb))) for lead in leads]


def test_vernier_fit_known_answer_any_order():
    zero, lsb = -3.3, 13.3
    leads = [-140.1, -70.7, -5.5, -3.0, -0.5, 66.2, 136.9, -105.3, 101.4, 33.3, -36.8]
    counts = ideal_counts(leads, zero, lsb)
    fitted, centre, (low, high) = bf.vernier_fit(leads, counts)
    assert fitted == pytest.approx(lsb, rel=0.03)
    assert (low, high) == (-5.5, -3.0) and centre == pytest.approx(-4.25)
    again = bf.vernier_fit(leads[::-1], counts[::-1])
    assert again[0] == pytest.approx(fitted) and again[1] == pytest.approx(centre)


def test_vernier_fit_leaves_saturated_counts_out_of_the_slope():
    zero, lsb = 0.0, 10.0
    leads = [-400.0, -100.0, -50.5, -1.0, 1.0, 50.5, 100.0, 400.0]
    counts = ideal_counts(leads, zero, lsb)
    assert counts[0] == 0 and counts[-1] == 32
    assert bf.vernier_fit(leads, counts)[0] == pytest.approx(lsb, rel=0.05)


def test_vernier_fit_step_outside_the_leads():
    with pytest.raises(bf.FlipOutside) as error:
        bf.vernier_fit([-50.0, -20.0, -10.0], [12, 14, 15])
    assert error.value.direction == +1
    with pytest.raises(bf.FlipOutside) as error:
        bf.vernier_fit([10.0, 20.0, 50.0], [16, 17, 19])
    assert error.value.direction == -1


@pytest.mark.parametrize("leads, counts", [
    ([-50.0, 0.0, 50.0], [12, 17, 15]),          # count falls as the lead grows
    ([-50.0, 0.0, 50.0], [12, 16.5, 20]),        # not a count
    ([-50.0, 0.0, 50.0], [12, 16, 33]),          # beyond the word
    ([-50.0, 0.0], [12, 16]),                    # too few leads
    ([-50.0, 0.0, 50.0], [0, 16, 32]),           # one unsaturated lead only
    ([-50.0, float("nan"), 50.0], [12, 16, 20]),
])
def test_vernier_fit_rejects_garbled_readings(leads, counts):
    with pytest.raises(bf.MeasureError):
        bf.vernier_fit(leads, counts)


def test_fdc_clocks_follow_the_fine_tdc_netlist():
    """Each fdc bit's clock node is the fast-chain stage that clocks its flop in analog/fine_tdc.spice."""
    text = open(os.path.join(ROOT, "analog", "fine_tdc.spice")).read()
    for flop in re.finditer(r"^xq([ab])(\d+) (\w+) \w+ \w+ (\w+) (\w+) vdd vss saff", text, re.M):
        arm, index, clock, q, qb = flop.groups()
        bit = q if arm == "a" else qb
        assert bit.startswith("fdc")
        assert bf.fdc_clock(int(bit[3:])) == f"xtdc.{clock}"
    with pytest.raises(ValueError):
        bf.fdc_clock(32)


# --- probes and the flop's zone

def test_probe_grid():
    assert bf.probe_grid(0.0, 1.0, 3) == pytest.approx([0.25, 0.5, 0.75])
    with pytest.raises(bf.MeasureError):
        bf.probe_grid(1.0, 0.0, 3)
    with pytest.raises(bf.MeasureError):
        bf.probe_grid(0.0, 1.0, 1)


def test_detector_plan_ascends_after_warm_cycles():
    plan = bf.detector_plan([("fe", 30.0), ("fl", -28.0), ("fl", -29.0)])
    assert plan[:bf.PD_WARM] == [(None, -29.0 - bf.PD_WARM_BELOW_PS)] * bf.PD_WARM
    assert [s for _, s in plan[bf.PD_WARM:]] == [-29.0, -28.0, 30.0]


def test_mixed_zone_monotonic_copies():
    # q = 1 for data early: copy lo flips at 29.52, copy hi at 29.59, both probed at the same skews
    skews = [29.50, 29.54, 29.58, 29.62]
    lo = [int(s < 29.52) for s in skews]
    hi = [int(s < 29.59) for s in skews]
    zone, inner, outer = bf.mixed_zone(skews * 2, lo + hi)
    assert zone == (29.54, 29.58)          # earliest 0 (lo), latest 1 (hi)
    assert inner == (29.50, 29.54) and outer == (29.58, 29.62)
    # any order
    assert bf.mixed_zone((skews * 2)[::-1], (lo + hi)[::-1]) == (zone, inner, outer)


def test_mixed_zone_single_flip_is_empty_and_unresolved_reads_both():
    zone, inner, outer = bf.mixed_zone([1.0, 2.0, 3.0, 4.0], [1, 1, 0, 0])
    assert zone == (3.0, 2.0) and inner == outer == (2.0, 3.0)
    zone, _, _ = bf.mixed_zone([1.0, 2.0, 3.0, 4.0], [1, None, 0, 0])
    assert zone == (2.0, 2.0)


def test_mixed_zone_outside_and_garbled():
    with pytest.raises(bf.FlipOutside) as error:
        bf.mixed_zone([1.0, 2.0], [1, 1])
    assert error.value.direction == +1
    with pytest.raises(bf.FlipOutside) as error:
        bf.mixed_zone([1.0, 2.0], [0, 0])
    assert error.value.direction == -1
    with pytest.raises(bf.FlipOutside):
        bf.mixed_zone([1.0, 2.0, 3.0], [0, 1, 0])     # a 0 at the earliest probe
    with pytest.raises(bf.MeasureError):
        bf.mixed_zone([1.0, 2.0], [1, 3])
    with pytest.raises(bf.MeasureError):
        bf.mixed_zone([1.0], [])


def test_scalars_flatten_the_dict():
    result = {"rx_ps": {"rise": 299.0, "fall": 309.9}, "pair_skew_ps": 0.18, "corner": "tt"}
    assert bf.scalars(result) == [("rx_ps_rise", 299.0), ("rx_ps_fall", 309.9), ("pair_skew_ps", 0.18)]
