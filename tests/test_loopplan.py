"""Loop bench plan: where the closed run starts and how far the bench tree drifts."""
import json
import math
import os
import sys
from dataclasses import asdict

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import deck  # noqa: E402
import loop  # noqa: E402

FINE = 15e-12
COARSE = 126e-12             # M = 8.4
WINDOW = 60e-12              # half window 2 fine steps


def linear_tree(per_load):
    return lambda n: 700e-12 + n * per_load


def ideal(plan, need, coarse, tree, n):
    """Fine code that nulls the error at the plan's coarse code with n loads on."""
    full = tree(deck.N_BANK)
    return (need - (plan.coarse - coarse) * COARSE + full - tree(n)) / FINE


def test_plan_places_the_lock_and_reaches_the_carry_up():
    tree = linear_tree(6.5e-12)                  # 27.7 fine steps of bank
    need = -6 * FINE                             # every load on: error nulled at FCODE -6
    plan = loop.make_plan(FINE, COARSE, need, 0, 10, tree, 2.5 * FINE, WINDOW)
    start = ideal(plan, need, 10, tree, plan.bank_start)
    # the start rests at FCODE 0 or above and the jump takes it under 0, with the margin kept
    assert -2.0 + loop.START_MARGIN - 1e-9 <= start <= 2.5 - 2.0 - loop.START_MARGIN + 1e-9
    assert plan.preset_fine - start >= loop.PRESET_ERROR_STEPS
    # drift: from the null plus M after the carry down, past 16 by the lower edge, the jump's
    # return giving the rest
    assert plan.drift_steps == pytest.approx(16 + 2 + loop.CARRY_MARGIN - (start + 8.4))
    assert ideal(plan, need, 10, tree, plan.bank_end) - start >= plan.drift_steps
    assert plan.bank_end < plan.bank_start
    assert plan.drift_short == 0
    assert plan.carry == 9                        # M 8.4 with the deck's 0.4 more, rounded


def test_plan_moves_the_coarse_code_when_the_bank_cannot_reach():
    tree = linear_tree(6.5e-12)
    need = 3 * FINE                              # at CCODE 10 every load on still leaves FCODE 3
    plan = loop.make_plan(FINE, COARSE, need, 0, 10, tree, 2.5 * FINE, WINDOW)
    assert plan.coarse == 11                     # one coarse step more: FCODE 3 - 8.4


def test_rest_before_and_after_the_jump():
    """Walking down from the preset, the loop rests at floor(null + upper edge): FCODE 0 or
    above before the jump, and the jump takes that code under 0 (the carry down), for a
    placement within 0.35 step of the aim and an upper edge off by up to 0.4 step."""
    for jump in (2.3, 2.5, 2.7):
        for error in (-0.75, 0.0, 0.75):
            x = jump / 2 + error                 # null plus upper edge at the start
            assert math.floor(x) >= 0
            assert math.floor(x - jump) < 0


def test_offset_moves_the_aim():
    tree = linear_tree(2e-12)                    # fine placement: 0.13 fine steps a load
    centred = loop.make_plan(FINE, COARSE, -6 * FINE, 0, 10, tree, 4 * FINE, WINDOW)
    early = loop.make_plan(FINE, COARSE, -6 * FINE, 0, 10, tree, 4 * FINE, WINDOW, offset=-15e-12)
    # a window 15 ps early (one fine step) has its upper edge a step lower: the start's range
    # [-e_up + margin, jump - e_up - margin] lies a step higher
    margin = loop.START_MARGIN
    assert -2 + margin - 1e-9 <= centred.lock_fine <= 4 - 2 - margin + 1e-9
    assert -1 + margin - 1e-9 <= early.lock_fine <= 4 - 1 - margin + 1e-9


def test_jump_after_the_expected_lock():
    tree = linear_tree(6.5e-12)
    plan = loop.make_plan(FINE, COARSE, -6 * FINE, 0, 10, tree, 2.5 * FINE, WINDOW)
    jump, jump_off, switch_off, end = loop.schedule(plan, tree)
    # the release, the line's fill and two readings inside, then the jump in the held window
    assert loop.T_START < loop.RELEASE_BY < loop.LOCK_BY < jump
    assert switch_off[0][1] >= jump + loop.DRIFT_AFTER_JUMP * loop.FRAME - 1e-15
    assert jump_off == pytest.approx(switch_off[-1][1] + loop.FRAME)
    assert end >= jump_off + loop.SETTLE_CYCLES * loop.FRAME - 1e-15
    assert end >= loop.LOCK_BY + loop.HELD_CYCLES * loop.FRAME - 1e-15
    # each load's switch-off paces the drift at DRIFT_RATE fine steps a cycle
    times = [time for _, time in switch_off]
    assert np.allclose(np.diff(times), 6.5e-12 / FINE / loop.DRIFT_RATE * loop.FRAME)


def blocks_dict(tree_per_load=6.5e-12, inv_leg=5.0):
    """A block measurement whose path is linear: 100 ps + 126 ps a coarse code + 15 ps a fine code."""
    path = [{"ct": c, "ft": 0, "inv": 0, "rise": 300.0 + 126.0 * c, "fall": 300.0 + 126.0 * c} for c in range(28)]
    path += [{"ct": 13, "ft": f, "inv": 0, "rise": 300.0 + 126.0 * 13 + 15.0 * f, "fall": 0.0} for f in range(1, 17)]
    path += [{"ct": c, "ft": 0, "inv": 1, "rise": 300.0 + 126.0 * c + inv_leg, "fall": 0.0} for c in (0, 13)]
    counts = list(range(0, deck.N_BANK + 1, 8))
    return {"path_ps": path,
            "tree_ps": {"bank_counts": counts, "delay": [700.0 + n * tree_per_load * 1e12 for n in counts],
                        "jump": [30.0, 52.0, 75.0]},
            "pd": {"offset_ps": 0.0, "window_ps": 60.0, "coarse_window_ps": 200.0}}


def test_path_delays_from_the_blocks():
    delays = loop.PathDelays(blocks_dict())
    assert delays.coarse(10) == pytest.approx((300 + 1260) * 1e-12)
    assert delays.fine(8) == pytest.approx(120e-12)
    assert delays.leg(5) == pytest.approx(5e-12)
    assert delays.tree(4) == pytest.approx(726e-12)
    skew = 1560e-12 + 45e-12 + loop.PERIOD / 2 + 5e-12 + 700e-12
    assert delays.skew(10, 3, 1, 0) == pytest.approx(skew)


def test_path_delays_refuse_a_short_measurement():
    raw = blocks_dict()
    raw["path_ps"] = [p for p in raw["path_ps"] if p["ft"] != 16]
    with pytest.raises(deck.BenchError):
        loop.PathDelays(raw)
    raw = blocks_dict()
    raw["tree_ps"]["delay"][3] = 0.0
    with pytest.raises(deck.BenchError):
        loop.PathDelays(raw)


def test_run_plan_nulls_the_error_at_the_lock():
    raw = blocks_dict()
    plan, delays = loop.make_run_plan(raw)
    assert 2 <= plan.coarse <= 25
    # the fine line extends linearly below FCODE 0 for the null
    error = loop.wrap(delays.skew(plan.coarse, 0, plan.inv, plan.bank_start)) + plan.lock_fine * FINE
    assert abs(error) < 1e-13
    assert plan.jump_loads == 2                  # 52 ps is 3.47 fine steps, the fewest over 3.2


def test_short_bank_reports_the_shortfall():
    tree = linear_tree(2e-12)                    # 8.5 fine steps in all
    plan = loop.make_plan(FINE, COARSE, -6 * FINE, 0, 10, tree, 2.5 * FINE, WINDOW)
    assert plan.drift_short > 0
    assert plan.bank_end == 0                    # every load off: as far as the bank goes


def test_fine_line_shorter_than_a_coarse_step_fails():
    with pytest.raises(deck.BenchError):
        loop.make_plan(FINE, 20 * FINE, -6 * FINE, 0, 10, linear_tree(6.5e-12), 2.5 * FINE, WINDOW)


def test_plan_survives_json():
    """The step-halving check reads the plan back from plan.json."""
    plan = loop.make_plan(FINE, COARSE, -6 * FINE, 0, 10, linear_tree(6.5e-12), 2.5 * FINE, WINDOW)
    assert loop.Plan(**json.loads(json.dumps(asdict(plan)))) == plan


# Jump delays with 1, 2 and 3 loads from the tree runs of the CI run of commit 82aff51 (s)
def test_choose_jump_fewest_loads_over_the_aim():
    assert loop.choose_jump([39.7e-12, 56.3e-12, 73.1e-12], 17.46e-12) == 2      # tt
    assert loop.choose_jump([29.5e-12, 39.7e-12, 50.1e-12], 14.57e-12) == 3      # ff_cold


def test_choose_jump_keeps_under_the_cap():
    # three gates would give 134.7 ps, over the 120 ps cap: two gates, 3.64 steps
    assert loop.choose_jump([61.2e-12, 93.7e-12, 134.7e-12], 25.77e-12) == 2
    # two gates under the aim and three over the cap: the two, the most under the cap
    assert loop.choose_jump([40e-12, 70e-12, 125e-12], 25.77e-12) == 2


def test_choose_jump_with_the_bench_tree():
    # the loop bench's tree run on benches/tree.spice at tt (INV 0) / ss_hot / ff_cold (INV 1),
    # against the fine steps of the CI run of commit de5f033: every corner takes all three gates
    assert loop.choose_jump([30.2e-12, 53.4e-12, 69.7e-12], 17.47e-12) == 3
    assert loop.choose_jump([44.3e-12, 79.5e-12, 103.7e-12], 25.77e-12) == 3
    assert loop.choose_jump([22.3e-12, 38.3e-12, 50.2e-12], 14.57e-12) == 3


def test_choose_jump_stops_on_a_broken_tree_run():
    with pytest.raises(deck.BenchError):
        loop.choose_jump([40e-12, 38e-12, 50e-12], 17e-12)
    with pytest.raises(deck.BenchError):
        loop.choose_jump([0.0, 10e-12, 20e-12], 17e-12)
    with pytest.raises(deck.BenchError):
        loop.choose_jump([130e-12, 140e-12, 150e-12], 17e-12)


class _Model:
    """A stand-in for loopmodel: its loop rests offsets[k] fine steps from the plan's rest at call k."""

    def __init__(self, *offsets):
        self.offsets, self.calls, self.codes = list(offsets), [], []

    def settle_from_preset(self, raw, plan, folder):
        offset = self.offsets[min(len(self.calls), len(self.offsets) - 1)]
        self.calls.append(plan)
        fine, coarse = plan.rest_fine + offset, plan.coarse
        while fine < 0:
            fine, coarse = fine + round(plan.carry_measured), coarse - 1
        self.codes.append((coarse, fine, plan.inv))
        return {"codes": self.codes[-1], "lock_cycles": 3, "trace": []}


def test_plan_on_model_agrees_at_once(tmp_path):
    model = _Model(0)
    plan, _, settle = loop.plan_on_model(blocks_dict(), tmp_path, model)
    assert len(model.calls) == 1 and settle["codes"][:2] == (plan.coarse, plan.rest_fine)


def test_plan_on_model_corrects_the_sums(tmp_path, capsys):
    """A model resting 5 fine steps under the plan moves the plan's skew by 5 fine steps."""
    model = _Model(-5, 0)
    plan, _, _ = loop.plan_on_model(blocks_dict(), tmp_path, model)
    printed = capsys.readouterr().out
    assert len(model.calls) == 2
    shift = loop.rest_shift(model.calls[0], model.codes[0])
    assert shift == pytest.approx(-5, abs=0.5)
    assert f"plan_correction_ps = {shift * model.calls[0].fine_step * 1e12:.1f}" in printed
    assert "plan_rest_shift_steps = 0.00" in printed
