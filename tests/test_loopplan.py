"""Loop bench plan: where the closed run starts and how far the bench tree drifts."""
import os
import sys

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
    assert abs(start - (-2.0 + loop.LOCK_INSIDE)) <= 0.5
    assert plan.preset_fine - start >= loop.PRESET_ERROR_STEPS
    # drift: from -1.3 less the jump, plus M after the carry down, past 16 by the half window
    assert plan.drift_steps == pytest.approx(16 + 2 + loop.CARRY_MARGIN - (-1.3 - 2.5 + 8.4))
    assert ideal(plan, need, 10, tree, plan.bank_end) - start >= plan.drift_steps
    assert plan.bank_end < plan.bank_start
    assert plan.carry == 8


def test_plan_moves_the_coarse_code_when_the_bank_cannot_reach():
    tree = linear_tree(6.5e-12)
    need = 3 * FINE                              # at CCODE 10 every load on still leaves FCODE 3
    plan = loop.make_plan(FINE, COARSE, need, 0, 10, tree, 2.5 * FINE, WINDOW)
    assert plan.coarse == 11                     # one coarse step more: FCODE 3 - 8.4


def test_short_bank_fails():
    tree = linear_tree(2e-12)                    # 8.5 fine steps in all
    with pytest.raises(deck.BenchError):
        loop.make_plan(FINE, COARSE, -6 * FINE, 0, 10, tree, 2.5 * FINE, WINDOW)


def test_fine_line_shorter_than_a_coarse_step_fails():
    with pytest.raises(deck.BenchError):
        loop.make_plan(FINE, 20 * FINE, -6 * FINE, 0, 10, linear_tree(6.5e-12), 2.5 * FINE, WINDOW)
