"""Closed loop at 800 MHz as the specification's two runs (design review C5).

The blocks are measured at the corner (benches/blocks.py) and the edge-by-edge model (model/) is
fitted to them. The model settles the loop from preset codes with a phase error; the tracking
deck on transistors then starts at the codes the model gives, with the controller in d_cosim and
the preset as its reset state, takes the tree jump (a carry down) and a drift (a carry up) where
the plan places them, and holds lock across those updates. The model runs the same case, and
the settling after the jump is compared.
"""
import json
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

import blocks
import deck
import loopmeasure as lm

FREQ = 800e6
PERIOD = 1.0 / FREQ
FRAME = 8 * PERIOD                 # one controller cycle
FINE_MAX = 16
COARSE_MAX = 27
PRESET_ERROR_STEPS = 3             # the model's settling run starts this many fine steps above the lock
# Approached from above, the loop rests at the first code where the detector reads inside: FCODE
# floor(null + e_up), where null is the fine code that nulls the error at the pins and e_up the
# window's upper edge at the pins (its offset and half its width, in fine steps). The null is aimed
# at half the jump less e_up, so the loop rests at FCODE 0 or above, and the tree jump (three fine
# steps or more of delay) takes the first inside code under 0: a carry down in the held window.
DRIFT_RATE = 0.9                   # fine steps a controller cycle, under one
# fine steps of drift beyond the carry up: at 0.5 the tt run (transistors resting a code under the
# model) ended at FCODE 16 without the carry up
CARRY_MARGIN = 1.5
START_MARGIN = 0.4                 # fine steps kept from the ends of the start's range
HELD_CYCLES = 21                   # the run ends this many cycles after the expected LOCK at least
SETTLE_CYCLES = 3                  # after the drift: the carry up and two readings
# CLK_IN starts at once; the controller leaves its synchronised reset on its second CLK_CTL edge
# and takes the preset there, so CLK_OUT runs from about two controller cycles on (released at
# 18.5 / 18.9 / 10.7 ns at tt / ss_hot / ff_cold in the CI run by hand of commit af157f2, LOCK
# registered on the third CLK_CTL edge after it)
T_START = 1e-9
RELEASE_BY = T_START + 2.5 * FRAME
LOCK_BY = RELEASE_BY + 3 * FRAME   # the line fills, then two readings inside the window
JUMP_AFTER_LOCK = 0.5              # controller cycles
# The steps to FCODE 0 (up to three), fhold's cycle, the carry, the steps after it (up to two, M
# rounded up), and two cycles at rest for the reading before the drift. At 6 the tt run of the CI
# run by hand of commit ced1dbb read the error before the drift while still stepping after the
# carry down (54.8 ps at 3/7, resting at 3/6 a cycle after the drift began).
DRIFT_AFTER_JUMP = 9
PLAN_ROUNDS = 3                    # plan and model settling rounds (plan_on_model)
JUMP_MIN_STEPS = 3.0               # the tree jump, in fine steps of the corner
# The jump takes the fewest of the bench tree's three jump gates (jump, then jumpx, then jumpy) that
# give JUMP_AIM_STEPS, and no more jump delay than JUMP_MAX_PS. The bench tree carries all three
# at full swing with CLK_OUT's high phase kept within 2 % of T at every corner (tree bench: 70 /
# 103 / 50 ps at tt / ss_hot / ff_cold); the cap keeps the jump inside the detector's coarse
# half-window (141 ps at ss_hot). The earlier tree lost CLK_FB's swing at ss_hot beyond 61 ps.
JUMP_AIM_STEPS = 3.2
JUMP_MAX_PS = 120e-12
# Maximum time step (design review A2): the largest whose figures move by under a tenth of their
# margin when halved, shown at tt (doc/datasheet.md, step-halving table; loop_time_step)
TMAX = float(os.environ.get("LOOP_TMAX", "20e-12"))   # LOOP_TMAX: the halving check's override


def solutions(skew_at_zero, coarse_step, target_fine_delay):
    """Lock codes for each polarity by the decoder's rule: at least 2 coarse steps from both ends.

    The need is the line delay to add at code 0 (modulo T); of its solutions the
    shortest that qualifies. Returns {inv: (need, coarse)}.
    """
    found = {}
    for inv, skew in skew_at_zero.items():
        need = (-skew) % PERIOD
        while need < COARSE_MAX * coarse_step:
            coarse = int(math.floor((need - target_fine_delay) / coarse_step + 0.5))
            if 2 <= coarse <= COARSE_MAX - 2:
                found[inv] = (need, coarse)
                break
            need += PERIOD
    return found




@dataclass
class Plan:
    """Where the closed loop starts and what the bench tree does in it."""
    inv: int
    coarse: int               # preset coarse code
    lock_fine: float          # fine code that nulls the error at the start (may be under 0)
    preset_fine: int
    carry: int                # M written to the CARRY register
    carry_measured: float     # fine steps in a coarse step, measured open loop
    fine_step: float
    window_half: float        # detector's half window, fine steps (nominal)
    bank_start: int           # bank loads on at the start
    bank_end: int             # bank loads on once the drift is over
    drift_steps: float        # fine steps the drift must move the lock code for the carry up
    jump: float               # tree delay of the jump, s
    jump_loads: int = 1       # the jump gates switched on: 1 (jump), 2 (and jumpx) or 3 (and jumpy)
    drift_short: float = 0.0  # fine steps by which the bank's drift falls short of the carry up
    rest_fine: int = 0        # FCODE where the loop should rest at the start, approached from above




def bank_delay(counts, delays):
    """Tree delay against bank loads on, interpolated from the tree run."""
    return lambda n: float(np.interp(n, counts, delays))




def make_plan(fine_step, coarse_step, need, inv, coarse, tree_delay, jump, window, offset=0.0, jump_loads=1):
    """Preset codes and the bank loads on at the start and at the end of the drift.

    ideal(c, n) is the fine code that nulls the error at coarse code c with n bank loads on;
    need is the line delay to add at (coarse, 0) with every load on, and a coarse step more
    moves ideal down by M. window and offset are the detector's fine window and its centre at
    the pins, e_up and e_low its edges from the null in fine steps. Walking down, the loop rests
    at floor(ideal + e_up), so a start with ideal in [-e_up, jump - e_up) rests at FCODE 0 or
    above and the jump carries down to CCODE c-1 with FT + M; the start keeps START_MARGIN from
    both ends of that range for the block runs' error. The drift then switches loads off, and
    the jump's loads switch off again at its end: the loop carries up once ideal passes 16 by
    e_low and CARRY_MARGIN. Of the coarse codes c, c+1, c-1, c+2 and the bank counts that place
    the start, the one with the most drift to spare is taken; where none reaches the carry up,
    the one that comes nearest, and drift_short says by how much.
    """
    carry_measured = coarse_step / fine_step
    # The block runs take the coarse step at a 5 ps step; the loop's deck at its 20 ps step reads
    # it about 6 % longer (loop_time_step), so the deck's own ratio lies about 0.4 higher. With
    # M 7 from 7.46 the carry down at tt moved a CLK_OUT edge by 1.80 fine steps.
    carry = int(math.floor(carry_measured + 0.6))
    if carry > FINE_MAX:
        raise deck.BenchError(f"M {carry_measured:.1f} is above {FINE_MAX}: the fine line spans less than a coarse step")
    half = window / 2 / fine_step
    upper = (window / 2 + offset) / fine_step          # window edges from the null, fine steps
    lower = (window / 2 - offset) / fine_step
    jump_steps = jump / fine_step
    low, high = -upper + START_MARGIN, jump_steps - upper - START_MARGIN
    if low > high:
        low = high = jump_steps / 2 - upper
    full = tree_delay(deck.N_BANK)
    counts = np.arange(deck.N_BANK + 1)
    middle = (low + high) / 2
    best, tried = None, []
    for c in (coarse, coarse + 1, coarse - 1, coarse + 2):
        if not 2 <= c <= COARSE_MAX - 2:
            continue
        ideal = np.array([(need - (c - coarse) * coarse_step + full - tree_delay(n)) / fine_step for n in counts])
        tried.append(f"CCODE {c}: ideal {ideal[-1]:.1f} to {ideal[0]:.1f}")
        for start in np.nonzero((ideal >= low - 1e-9) & (ideal <= high + 1e-9))[0]:
            x = ideal[start]
            # after the carry down ideal is x - jump + M; the drift and the jump's return lift it
            drift = FINE_MAX + lower + CARRY_MARGIN - (x + carry_measured)
            spare = ideal[0] - x - drift
            key = (round(spare, 6), -abs(x - middle))
            if best is None or key > best[0]:
                best = (key, c, int(start), ideal, drift)
    if best is None:
        raise deck.BenchError(f"the bench tree's bank cannot place the lock between FCODE {low:.1f} and "
                              f"{high:.1f} ({'; '.join(tried)} fine steps from every load on to none)")
    (spare, _), c, start, ideal, drift = best
    reach = np.nonzero(ideal[:start + 1] >= ideal[start] + drift)[0]
    end = int(reach[-1]) if reach.size else 0
    preset = int(math.ceil(ideal[start] + PRESET_ERROR_STEPS))
    return Plan(inv=inv, coarse=c, lock_fine=float(ideal[start]), preset_fine=preset, carry=carry,
                carry_measured=carry_measured, fine_step=fine_step, window_half=half,
                bank_start=start, bank_end=end, drift_steps=drift, jump=jump, jump_loads=jump_loads,
                drift_short=max(0.0, -spare), rest_fine=int(math.floor(ideal[start] + upper)))


def choose_jump(jumps, fine_step):
    """The fewest jump gates (1 to 3) whose jump is JUMP_AIM_STEPS or more and JUMP_MAX_PS or
    less; where none is, the most gates under the cap. A tree run whose jump does not grow
    with each gate, or whose first gate already passes the cap, stops the bench."""
    if jumps[0] <= 0 or any(later <= earlier for earlier, later in zip(jumps, jumps[1:])):
        raise deck.BenchError("bench tree: the jump does not grow with each of its loads ("
                              + ", ".join(f"{j * 1e12:.1f}" for j in jumps) + " ps)")
    if jumps[0] > JUMP_MAX_PS:
        raise deck.BenchError(f"bench tree: the jump gate alone gives {jumps[0] * 1e12:.1f} ps, over the "
                              f"{JUMP_MAX_PS * 1e12:.0f} ps cap")
    allowed = [k + 1 for k, jump in enumerate(jumps) if jump <= JUMP_MAX_PS]
    for loads in allowed:
        if jumps[loads - 1] / fine_step >= JUMP_AIM_STEPS:
            return loads
    return allowed[-1]







class PathDelays:
    """CLK_IN pin to CLK_FB's rising edge at any codes, from the block measurements.

    The coarse delay is interpolated over the measured coarse codes at FT 0, the fine delay
    over the fine sweep's codes (taken as the same at every coarse code), and INV 1 adds half a
    period (CLK_OUT's rising edge comes from CLK_IN's falling edge) and its leg's difference.
    correction is taken off every skew: the model's settling sets it where these sums and the
    model's edge-by-edge run part (make_run_plan).
    """

    def __init__(self, raw, correction=0.0):
        self.correction = correction
        path = raw["path_ps"]
        base = sorted((p["ct"], p["rise"]) for p in path if p["ft"] == 0 and p["inv"] == 0)
        if len(base) < 3:
            raise deck.BenchError("the block measurements hold fewer than three coarse codes at FT 0")
        self.coarse_codes = np.array([c for c, _ in base], dtype=float)
        self.coarse_ps = np.array([d for _, d in base])
        sweep_ct = [p["ct"] for p in path if p["ft"] == FINE_MAX and p["inv"] == 0]
        if not sweep_ct:
            raise deck.BenchError("the block measurements hold no fine sweep")
        self.sweep_ct = sweep_ct[0]
        fine = sorted((p["ft"], p["rise"]) for p in path if p["ct"] == self.sweep_ct and p["inv"] == 0)
        self.fine_codes = np.array([f for f, _ in fine], dtype=float)
        self.fine_ps = np.array([d for _, d in fine]) - fine[0][1]
        legs = sorted((p["ct"], p["rise"]) for p in path if p["ft"] == 0 and p["inv"] == 1)
        if not legs:
            raise deck.BenchError("the block measurements hold no INV 1 path")
        self.leg_codes = np.array([c for c, _ in legs], dtype=float)
        self.leg_ps = np.array([d - self.coarse(c) * 1e12 for c, d in legs])
        tree = raw["tree_ps"]
        self.bank_counts = np.array(tree["bank_counts"], dtype=float)
        self.bank_ps = np.array(tree["delay"], dtype=float)
        self.jumps = [j * 1e-12 for j in tree["jump"]]
        if np.any(np.diff(self.bank_counts) <= 0) or np.any(np.diff(self.bank_ps) <= 0):
            raise deck.BenchError("the tree's delay does not grow with its bank count")

    def coarse(self, ct):
        return float(np.interp(ct, self.coarse_codes, self.coarse_ps)) * 1e-12

    def fine(self, ft):
        return float(np.interp(ft, self.fine_codes, self.fine_ps)) * 1e-12

    def leg(self, ct):
        return float(np.interp(ct, self.leg_codes, self.leg_ps)) * 1e-12

    def tree(self, n):
        return float(np.interp(n, self.bank_counts, self.bank_ps)) * 1e-12

    def skew(self, ct, ft, inv, n):
        """CLK_FB's rising edge after the CLK_IN rising edge that launched it (not wrapped)."""
        return (self.coarse(ct) + self.fine(ft) + inv * (PERIOD / 2 + self.leg(ct)) + self.tree(n)
                - self.correction)


def wrap(skew):
    """Skew in (-T/2, T/2]."""
    value = skew % PERIOD
    return value - PERIOD if value > PERIOD / 2 else value


def make_run_plan(raw, correction=0.0, inv=None):
    """The plan from the block measurements: polarity, codes, bank counts, jump loads. correction
    (s) is taken off the path's skew (PathDelays); inv, where given, fixes the polarity."""
    delays = PathDelays(raw, correction)
    pd = raw["pd"]
    window, offset = pd["window_ps"] * 1e-12, pd["offset_ps"] * 1e-12
    full = deck.N_BANK
    fine_step = delays.fine(8) / 8
    coarse_estimate = (delays.coarse(6) - delays.coarse(0)) / 6
    skew0 = {inv: delays.skew(0, 0, inv, full) % PERIOD for inv in (0, 1)}
    found = solutions(skew0, coarse_estimate, -0.5 * coarse_estimate)
    if not found:
        raise deck.BenchError("neither polarity has a lock code 2 coarse steps from both ends")
    if inv is None:
        inv = min(found, key=lambda k: found[k][0])
    elif inv not in found:
        raise deck.BenchError(f"INV {inv} has no lock code 2 coarse steps from both ends")
    coarse = found[inv][1]
    deck.progress("solutions: " + ", ".join(f"INV {k} CCODE {c} (need {n * 1e12:.0f} ps)"
                                            for k, (n, c) in sorted(found.items()))
                  + f"; the decoder's rule takes INV {inv}")
    loads = choose_jump(delays.jumps, fine_step)
    jump = delays.jumps[loads - 1]
    for _ in range(3):
        coarse_step = delays.coarse(coarse) - delays.coarse(coarse - 1)
        need = -wrap(delays.skew(coarse, 0, inv, full))
        plan = make_plan(fine_step, coarse_step, need, inv, coarse, delays.tree, jump, window, offset, loads)
        if plan.coarse == coarse:
            break
        coarse = plan.coarse
    else:
        raise deck.BenchError(f"the plan moved the coarse code three times (to CCODE {plan.coarse})")
    if jump / fine_step < JUMP_MIN_STEPS:
        deck.progress(f"the tree jump is {jump / fine_step:.2f} fine steps, under {JUMP_MIN_STEPS:g}")
    deck.progress(f"fine step {fine_step * 1e12:.2f} ps, coarse step {coarse_step * 1e12:.1f} ps, "
                  f"M {plan.carry_measured:.2f}, jump {jump / fine_step:.2f} fine steps ({loads} jump loads), "
                  f"half window {plan.window_half:.2f}; error nulled at FCODE {plan.lock_fine:.2f} with "
                  f"{plan.bank_start} bank loads on; drift of {plan.drift_steps:.1f} fine steps to "
                  f"{plan.bank_end} loads, then the jump's return"
                  + (f"; the bank falls {plan.drift_short:.1f} fine steps short of the carry up"
                     if plan.drift_short > 0 else ""))
    return plan, delays


def schedule(plan, tree_delay, lock_by=LOCK_BY):
    """Times of the transistor run: the jump, each bank load's switch-off, the jump's return, the end.

    The loads go off at one interval, set so that the drift's mean pace is DRIFT_RATE fine
    steps a cycle, and the jump's loads switch off a cycle after the last; the model's run of
    the same case switches its loads at the same times."""
    jump = lock_by + JUMP_AFTER_LOCK * FRAME
    drift = jump + DRIFT_AFTER_JUMP * FRAME
    loads = max(plan.bank_start - plan.bank_end, 1)
    per_load = (tree_delay(plan.bank_start) - tree_delay(plan.bank_start - loads)) / loads / plan.fine_step
    every = per_load / DRIFT_RATE * FRAME
    switch_off = [(plan.bank_start, drift)]        # (load, time): the first entry marks the start
    for k in range(1, plan.bank_start - plan.bank_end + 1):
        switch_off.append((plan.bank_start - k, drift + k * every))
    jump_off = switch_off[-1][1] + FRAME
    # the loop follows the jump's return a step a cycle, raises fhold and carries, then reads twice
    after = math.ceil(plan.jump / plan.fine_step) + SETTLE_CYCLES + 1
    end = max(jump_off + after * FRAME, lock_by + HELD_CYCLES * FRAME)
    return jump, jump_off, switch_off, end


def bank_sources(plan, switch_off, vddx):
    gate_fall = FRAME                              # each load's gate ramps down over a cycle
    bank = []
    off_at = dict(switch_off[1:])
    for k in range(deck.N_BANK):
        if k >= plan.bank_start:
            bank.append("0")
        elif k in off_at:
            t0 = off_at[k] - gate_fall / 2
            bank.append(f"pwl(0 {vddx:.3f} {t0:.4e} {vddx:.3f} {t0 + gate_fall:.4e} 0)")
        else:
            bank.append(f"{vddx:.3f}")
    return bank


def closed(e, vddx, plan, start_codes, jump, jump_off, switch_off, end):
    """The tracking deck on transistors from the model's codes, controller in d_cosim."""
    jump_pwl = (f"pwl(0 0 {jump:.4e} 0 {jump + 50e-12:.4e} {vddx:.3f} {jump_off:.4e} {vddx:.3f} "
                f"{jump_off + 50e-12:.4e} 0)")
    jump_gates = [jump_pwl if k < plan.jump_loads else "0" for k in range(3)]
    coarse, fine, inv = start_codes
    defines = {"PRESET_AT_RESET": None, "PRESET_CCODE": coarse, "PRESET_FCODE": fine,
               "PRESET_INV": inv, "PRESET_CARRY": plan.carry}
    deck.progress(f"transistors to {end * 1e9:.0f} ns from CCODE {coarse} FCODE {fine} INV {inv} M {plan.carry}: "
                  f"jump at {jump * 1e9:.1f} ns, drift of {len(switch_off) - 1} loads from "
                  f"{switch_off[0][1] * 1e9:.1f} to {switch_off[-1][1] * 1e9:.1f} ns, the jump's return at "
                  f"{jump_off * 1e9:.1f} ns")
    stimulus = deck.tree_lines(jump_gates, bank_sources(plan, switch_off, vddx))
    return deck.closed_loop(e, vddx, FREQ, defines, end, "loop", T_START, stimulus, TMAX, full=False)


def cycle_errors(ends, in_edges, fb_edges):
    """Mean phase error at the pins over the CLK_IN edges of each controller cycle ending at ends."""
    errors = []
    for time in ends:
        edges = in_edges[(in_edges > time - FRAME) & (in_edges <= time)]
        try:
            errors.append(lm.phase_error(edges, fb_edges, PERIOD) if edges.size else float("nan"))
        except lm.MeasureError:
            errors.append(float("nan"))
    return np.array(errors)


def write_trace(path, sample, coarse, fine, lock, inv, errors, source):
    rows = [f"# loop bench trace ({source}), written by benches/loop.py: one row a controller cycle",
            "time_ns,ccode,fcode,inv,lock,phase_error_ps"]
    for k, time in enumerate(sample):
        rows.append(f"{time * 1e9:.3f},{coarse[k]},{fine[k]},{int(inv[k])},{int(lock[k])},{errors[k] * 1e12:.2f}")
    path.write_text("\n".join(rows) + "\n")


def rest_shift(plan, codes):
    """Fine steps by which the model's rest lies above the plan's (the coarse code at M)."""
    coarse, fine, _ = codes
    return (coarse - plan.coarse) * plan.carry_measured + fine - plan.rest_fine


def plan_on_model(raw, folder, loopmodel):
    """The plan, with the model's settling from its preset as the judge of where the loop rests.

    The plan sums the path's delays from the block runs (PathDelays); the model runs the same
    blocks edge by edge, both edges of each cell and the inverting leg as they are. Where the
    model rests more than a fine step from the plan's rest (at ff_cold with INV 1 in the CI run
    by hand of commit ced1dbb, 5.3 fine steps under it, so the jump carried nothing), the path's
    skew is corrected by that many fine steps and the plan made again, with the polarity kept.
    The decoder's polarity comes first; where its plan leaves the drift short of the carry up,
    the other polarity is planned too, and the one nearer the carry up is taken."""
    first = make_run_plan(raw)[0].inv
    best = None
    for inv in (first, 1 - first):
        correction = 0.0
        for round_ in range(1, PLAN_ROUNDS + 1):
            try:
                plan, delays = make_run_plan(raw, correction, inv)
            except deck.BenchError as error:
                if inv == first:
                    raise
                deck.progress(f"INV {inv}: no plan ({error})")
                plan = None
                break
            # the settling from the preset, three fine steps above the lock, on the model
            settle = loopmodel.settle_from_preset(raw, plan, folder / f"inv{inv}_round{round_}")
            if settle["codes"][2] != plan.inv:
                raise deck.BenchError("the model's settling changed the polarity")
            shift = rest_shift(plan, settle["codes"])
            deck.progress(f"INV {inv} plan round {round_}: the model rests at CCODE {settle['codes'][0]} "
                          f"FCODE {settle['codes'][1]}, {shift:+.2f} fine steps from the plan's FCODE "
                          f"{plan.rest_fine} at CCODE {plan.coarse}")
            if abs(shift) <= 1.0:
                break
            correction += shift * plan.fine_step
        else:
            deck.progress(f"INV {inv}: the plan and the model still differ by {shift:+.2f} fine steps "
                          f"after {PLAN_ROUNDS} rounds")
        if plan is None:
            continue
        key = (abs(shift) <= 1.0, -plan.drift_short)
        if best is None or key > best[0]:
            best = (key, plan, delays, settle, shift, correction)
        if key == (True, 0.0):
            break
    _, plan, delays, settle, shift, correction = best
    if plan.inv != first:
        deck.progress(f"INV {plan.inv} taken: the decoder's INV {first} leaves the drift short of the carry up")
    if plan.drift_short > 0:
        deck.progress(f"the bank falls {plan.drift_short:.1f} fine steps short of the carry up")
    print(f"plan_rest_shift_steps = {shift:.2f}")
    print(f"plan_correction_ps = {correction * 1e12:.1f}")
    return plan, delays, settle


def main():
    e = deck.env()
    if os.environ.get("OKASKEW_FILES_ONLY"):       # make acquire: signoff's corner files alone
        deck.progress("corner files laid out; no run")
        return
    import loopmodel

    vddx = e["vdd"]
    deck.progress(f"corner {e['corner']}: block runs for the model (tracking blocks; the model here "
                  f"never runs the two-step TDC)")
    raw = blocks.measure(e, tdc=False)
    (e["dir"] / "blocks.json").write_text(json.dumps(raw, indent=1) + "\n")
    plan, delays, settle = plan_on_model(raw, e["dir"], loopmodel)
    start_codes = settle["codes"]
    deck.progress(f"model: from CCODE {plan.coarse} FCODE {plan.preset_fine} INV {plan.inv} the loop locks in "
                  f"{settle['lock_cycles']} cycles at CCODE {start_codes[0]} FCODE {start_codes[1]} "
                  f"INV {start_codes[2]}")
    print(f"model_lock_cycles = {settle['lock_cycles']}")

    # the transistor run from the model's codes
    jump, jump_off, switch_off, end = schedule(plan, delays.tree)
    t, w = closed(e, vddx, plan, start_codes, jump, jump_off, switch_off, end)
    result = report(plan, t, w, jump, switch_off, end, vddx, e["dir"])

    # the same case on the model, timed from the release, and the settling after the jump
    drift_at = switch_off[0][1]
    every = switch_off[2][1] - switch_off[1][1] if len(switch_off) > 2 else FRAME
    trace = loopmodel.same_case(raw, plan, start_codes, result["released"], jump, jump_off, drift_at + every,
                                every, len(switch_off) - 1, end, e["dir"])
    model_area = lm.settling_area(trace["time"], trace["error"], jump, drift_at)
    tran_area = result["settle_area"]
    deck.progress("model by cycle: " + " ".join(
        f"{x['ct']}/{x['ft']}{'L' if x['lock'] else ''}" for x in trace["result"]["trace"]
        if x["t_ns"] * 1e-9 >= trace["release"]))
    print(f"settle_area_model_ps_ns = {model_area * 1e21:.1f}")
    print(f"settle_area_ps_ns = {tran_area * 1e21:.1f}")
    print(f"settle_error_pct = {lm.agreement_pct(model_area, tran_area):.1f}")


def report(plan, t, w, jump, switch_off, end, vddx, folder):
    """Judge the transistor run and print its figures."""
    level = vddx / 2
    clk_edges = lm.crossings(t, w["clk_ctl"], level)
    if clk_edges.size < 10:
        raise deck.BenchError(f"CLK_CTL gave only {clk_edges.size} edges")
    sample = clk_edges + 0.5 * FRAME               # mid-cycle, away from the registered outputs' edges
    sample = sample[sample < t[-1]]
    lock = lm.sample_at(t, w["m_lock"], sample) > level
    coarse = lm.bits_to_code([lm.sample_at(t, w[f"m_ccode{i}"], sample) for i in range(5)])
    fine = lm.bits_to_code([lm.sample_at(t, w[f"m_fcode{i}"], sample) for i in range(5)])
    inv = lm.sample_at(t, w["inv"], sample) > level
    released_at = lm.crossings(t, w["off"], level, False)
    if released_at.size == 0:
        raise deck.BenchError("CLK_OUT was never released (off stayed high)")
    released = float(released_at[0])
    if released > RELEASE_BY:
        raise deck.BenchError(f"the controller released CLK_OUT at {released * 1e9:.1f} ns, after the "
                              f"{RELEASE_BY * 1e9:.1f} ns that the schedule allows")
    first = int(np.searchsorted(sample, released))
    deck.progress(f"released at {released * 1e9:.2f} ns; codes by cycle: " + " ".join(
        f"{c}/{f}{'L' if k else ''}" for c, f, k in zip(coarse[first:], fine[first:], lock[first:])))

    # a CLK_FB near rx's threshold is no evidence of lock (design review C4)
    fb_from = released + 6 * PERIOD
    swing = lm.smallest_swing(t, w["clk_fb"], PERIOD, fb_from, t[-1] - PERIOD)
    print(f"fb_swing_pct = {swing / vddx * 100:.1f}")
    if swing < 0.9 * vddx:
        raise deck.BenchError(f"CLK_FB swings only {swing:.3f} V, under 90 % of vdd")

    held = lm.final_run(lock)
    updates = lm.changes_within(coarse * 32 + fine, lock)
    if held >= 2:
        window = slice(len(lock) - held, len(lock))
        up, down = lm.carries(coarse[window], fine[window])
    else:
        deck.progress("lock is not held at the end of the run")
        window = slice(first, len(lock))
        up, down = 0, 0

    short = lm.short_phases(t, w["clk_out"], level, PERIOD, start=released)
    runts = lm.runts(t, w["clk_out"], 0.1 * vddx, 0.9 * vddx, start=released)
    dropped = lm.long_phases(t, w["clk_out"], level, PERIOD, start=released)
    held_from = sample[window][0] - 0.5 * FRAME    # the CLK_CTL edge that first registered LOCK
    jump_inside = held >= 2 and held_from < jump

    in_edges = lm.crossings(t, w["clk_in"], level)
    fb_edges = lm.crossings(t, w["clk_fb"], level)
    readings, moving = [], []
    code = coarse * 32 + fine
    for finish in (jump, switch_off[0][1], end - 4 * PERIOD):
        edges = in_edges[(in_edges > finish - FRAME) & (in_edges < finish)]
        readings.append(lm.phase_error(edges, fb_edges, PERIOD))
        # a static reading: the codes held over its frame and the one before
        # (fewer than two controller cycles sampled there cannot show a rest, so it counts as moving)
        near = code[(sample > finish - 2.5 * FRAME) & (sample < finish)]
        if near.size < 2 or np.any(near != near[-1]):
            moving.append(f"{finish * 1e9:.0f} ns")
    if moving:
        deck.progress("the codes still moved before the reading at " + ", ".join(moving)
                      + ": that reading is not of a loop at rest")
    print(f"readings_at_rest = {3 - len(moving)}")
    errors = cycle_errors(sample, in_edges, fb_edges)
    # the settling over whole cycles, CLK_CTL edge to edge, as the model counts them
    ends = clk_edges[1:]
    settle_area = lm.settling_area(ends, cycle_errors(ends, in_edges, fb_edges), jump, switch_off[0][1])

    locked = (t > sample[window][0] - 0.5 * FRAME) & (t < sample[window][-1] + 0.5 * FRAME)
    power = float(np.trapezoid(-w["i_vdd"][locked], t[locked]) / (t[locked][-1] - t[locked][0]) * vddx)
    duty = lm.high_fraction(t, w["clk_out"], level, PERIOD, sample[window][0], t[-1] - PERIOD)
    deck.progress(f"CLK_OUT after the release: {short} short phases, {runts} runts")
    # a lost or extra edge leaves no displacement to measure: that figure alone is left unprinted
    try:
        displacement = max(lm.largest_interval_deviation(lm.crossings(t, w["clk_out"], level, rising), PERIOD,
                                                         held_from, t[-1] - PERIOD) for rising in (True, False))
    except lm.MeasureError as error:
        deck.progress(f"no displacement figure: {error}")
        displacement = None
    write_trace(folder / "loop_trace.csv", sample, coarse, fine, lock, inv, errors, "transistors")
    deck.progress(f"phase error before the jump {readings[0] * 1e12:.1f} ps, before the drift "
                  f"{readings[1] * 1e12:.1f} ps, at the end {readings[2] * 1e12:.1f} ps")
    print(f"held_cycles = {held}")
    print(f"updates_in_lock = {updates}")
    print(f"glitches = {short + runts}")
    print(f"phase_error_ps = {max(abs(x) for x in readings) * 1e12:.2f}")
    print(f"inverted = {int(inv[-1] and lock[-1])}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"dropped_pulses = {dropped}")
    print(f"jump_in_window = {int(jump_inside)}")
    print(f"carries_up = {up}")
    print(f"carries_down = {down}")
    print(f"carry_ratio = {plan.carry_measured:.2f}")
    print(f"fine_step_ps = {plan.fine_step * 1e12:.3f}")
    print(f"jump_steps = {plan.jump / plan.fine_step:.2f}")
    if displacement is not None:
        print(f"displacement_ps = {displacement * 1e12:.2f}")
        print(f"displacement_fine_steps = {displacement / plan.fine_step:.3f}")
    print(f"clk_out_high_pct = {duty * 100:.2f}")
    return {"released": released, "settle_area": settle_area}


if __name__ == "__main__":
    try:
        main()
    except (deck.BenchError, lm.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
