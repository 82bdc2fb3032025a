"""Closed loop on transistors at 800 MHz, from preset codes with a phase error.

Four runs at the corner: the tracking path open loop at code 0 for both
polarities (where the lock codes lie), the bench tree alone with CLK_OUT's high
phase of the chosen polarity (its jump and drift loads), the open loop at that
polarity near the lock code (fine step, carry ratio M, lock code), then the
closed loop with the controller in d_cosim.
"""
import json
import math
import os
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

import deck
import loopmeasure as lm

FREQ = 800e6
PERIOD = 1.0 / FREQ
FRAME = 8 * PERIOD                 # one controller cycle
FINE_MAX = 16
COARSE_MAX = 27
PRESET_ERROR_STEPS = 3             # the preset lies this many fine steps above the lock code
# Approached from above, the loop rests at the first code where the detector reads inside: FCODE
# floor(null + e_up), where null is the fine code that nulls the error at the pins and e_up the
# window's upper edge at the pins (its offset and half its width, in fine steps). The null is aimed
# at half the jump less e_up, so the loop rests at FCODE 0 or above, and the tree jump (three fine
# steps or more of delay) takes the first inside code under 0: a carry down in the held window.
# Plans that took the window as centred on the pins missed: before REF's trim the window sat 12 ps
# (tt) to 30 ps (ss_hot) early, and the rest lay -0.9 to +1.3 steps from the aim (doc/failures.md).
DRIFT_RATE = 0.9                   # fine steps a controller cycle, under one
CARRY_MARGIN = 1.0                 # fine steps of drift beyond the carry up
# Nominal fine window of the detector and its centre at the pins (CLK_FB later is positive), from
# the pd bench's nominal runs with the leaf replica and REF's trim (schematic), for placing the lock
WINDOW_PS = {"tt": 57e-12, "ss_hot": 51e-12, "ff_cold": 57e-12}
OFFSET_PS = {"tt": 1.0e-12, "ss_hot": -4.9e-12, "ff_cold": 2.9e-12}
HELD_CYCLES = 22                   # the run ends this many cycles after the expected LOCK at least
# after the drift, before the last phase-error reading: the loop trails the drift by a step or
# two and carries up about a cycle after the drift ends, then takes three cycles to settle
# (with 2, the tt run ended while FCODE still climbed after the carry, and read -42 ps)
SETTLE_CYCLES = 5
# The register script's transfer leaves at 81 ns, and the controller takes the preset at 125 to
# 130 ns whenever its first CLK_CTL edge comes by 80 ns, five CLK_CTL cycles after it when later
# (Icarus run of the controller and the script). CLK_IN starts as late as that allows: before
# it the deck is static, after it the whole tracking path runs.
T_START = 68e-9
PRESET_AT = 130e-9
JUMP_MIN_STEPS = 3.0               # the tree jump, in fine steps of the corner
# The jump takes the fewest of the bench tree's three jump gates (jump, then jumpx, then jumpy) that
# give this many fine steps, a tenth of a step above three for the tree run's estimate, and no more
# jump delay than JUMP_MAX_PS. The bench tree carries all three at full swing with CLK_OUT's high
# phase kept within 2 % of T at every corner (tree bench: 70 / 103 / 50 ps at tt / ss_hot /
# ff_cold, 4.0 / 4.0 / 3.4 fine steps; this bench's tree run: 30 / 53 / 70 ps for one, two and
# three gates at tt, 44 / 80 / 104 ps at ss_hot); the cap keeps the jump inside the detector's
# coarse half-window (141 ps at ss_hot). The earlier tree lost CLK_FB's swing at ss_hot beyond 61 ps,
# hence the 65 ps cap of the runs before it. Where no gate set meets both, the largest jump under
# the cap is taken and the bench reports it (listed as loop_jump).
JUMP_AIM_STEPS = 3.2
JUMP_MAX_PS = 120e-12

# Maximum time step (design review A2): the largest whose figures move by under a
# tenth of their margin when halved, shown at tt (see the report of this bench)
TMAX = 20e-12
TMAX_SURVEY = 20e-12               # the survey only places the codes to about 20 ps
# CLK_OUT's high phase in the tree run, by INV: about 53 % of T with INV 0 at every corner (open
# loop, rx to out_buf), and REF's low phase, 47 %, with INV 1
TREE_HIGH = {0: 0.53, 1: 0.47}


@dataclass
class Segment:
    """Open-loop codes held for a number of REF periods."""
    coarse: int
    fine: int
    inv: int
    periods: int


def code_sources(segments, vddx):
    """PWL sources for the controller's outputs in the open-loop runs, each through a kit buffer."""
    lines = []
    names = deck.bus("ct", deck.N_CT) + deck.bus("ft", deck.N_FT) + ["inv", "off", "tdc", "fb_clr", "fhold"]
    starts = segment_starts(segments)
    for name in names:
        levels = []
        for segment in segments:
            if name.startswith("ct"):
                levels.append(int(int(name[2:]) < segment.coarse) * vddx)
            elif name.startswith("ft"):
                levels.append(int(int(name[2:]) < segment.fine) * vddx)
            elif name == "inv":
                levels.append(segment.inv * vddx)
            else:
                levels.append(0.0)
        # changes in REF's first high phase: cells retime on their own input
        lines.append(f"vs_{name} s_{name} 0 {steps_pwl(levels, starts[:-1], 0.3 * PERIOD)}")
        lines.append(f"xbuf_{name} s_{name} 0 0 vdd_aux vdd_aux {name} sky130_fd_sc_hd__buf_2")
    return lines


def segment_starts(segments):
    starts, time = [], 0.0
    for segment in segments:
        starts.append(time)
        time += segment.periods * PERIOD
    return starts + [time]


def open_loop(e, vddx, segments, tree, name, tmax, judged=3, tolerance=2e-12, probes=(), optional=()):
    """Skew of CLK_FB's rising edges after CLK_IN's, in [0, T), at the end of each segment.

    Only the last `judged` CLK_FB edges of a segment count: each segment is long
    enough that they left the line after its code settled (a parallel load opens
    about two cells a period, design review A9), and they must agree within
    tolerance (successive edges differ by about 0.5 ps at a 10 ps step, 3 ps at 20 ps).
    A segment listed in optional that gives no regular CLK_FB reads None.
    """
    starts = segment_starts(segments)
    lines = [f"* okaskew open loop ({name})"] + deck.includes(e)
    lines += deck.source_lines(FREQ, vddx, start=0.0)
    lines += list(tree)
    lines += code_sources(segments, vddx)
    lines += deck.track_instance()
    lines += [deck.OPTIONS, deck.tran_line(starts[-1], tmax),
              ".save v(clk_in) v(clk_fb)" + "".join(f" v({p})" for p in probes),
              ".control", "run",
              f"wrdata {name}.txt v(clk_in) v(clk_fb)" + "".join(f" v({p})" for p in probes),
              ".endc", ".end"]
    deck.run_ngspice("\n".join(lines) + "\n", e["dir"], name)
    t, w = deck.read_table(e["dir"] / f"{name}.txt", ["in", "fb"] + list(probes))
    level = vddx / 2
    up_in = lm.crossings(t, w["in"], level)
    up_fb = lm.crossings(t, w["fb"], level)
    skews = []
    for index, (first, last) in enumerate(zip(starts[:-1], starts[1:])):
        try:
            window = up_fb[(up_fb > first) & (up_fb < last)][-judged:]
            if window.size < judged or last - window[-1] > 1.1 * PERIOD or np.ptp(window) > (judged - 0.9) * PERIOD:
                raise deck.BenchError(f"open loop {name}: segment {index} ends without a regular CLK_FB "
                                      f"(edges at {', '.join(f'{x * 1e9:.2f}' for x in window)} ns, "
                                      f"segment ends at {last * 1e9:.2f} ns)")
            each = lm.skews_after(window, up_in, PERIOD)
            if lm.circular_spread(each, PERIOD) > tolerance:      # a skew near 0 reads near T too
                raise deck.BenchError(f"open loop {name}: segment {index} did not settle "
                                      f"({', '.join(f'{x * 1e12:.1f}' for x in each)} ps)")
        except deck.BenchError as error:
            if index not in optional:
                raise
            deck.progress(str(error))
            skews.append(None)
            continue
        skews.append(lm.circular_mean(each, PERIOD))
    return skews


def tree_run(e, vddx, levels, name="tree", periods=6, high=TREE_HIGH[0]):
    """Bench tree alone, root driven through out_buf: leaf rising-edge delay at each level.

    A level is (jump gates on, bank loads on): the jump's gates switch on in the
    order jump, jumpx, jumpy, the bank's from bank0. Gives the jump and the delay against
    the bank count, from which the bench places the lock fine code and paces the drift.
    """
    starts = [index * periods * PERIOD for index in range(len(levels))]
    jumps = [steps_pwl([(j > k) * vddx for j, _ in levels], starts, 0.25 * PERIOD) for k in range(3)]
    bank = [steps_pwl([(k < count) * vddx for _, count in levels], starts, 0.25 * PERIOD)
            for k in range(deck.N_BANK)]
    t_end = len(levels) * periods * PERIOD
    lines = [f"* bench tree alone ({name})"] + deck.includes(e)
    lines += [
        "vdd_ip vdd_ip 0 {vdd}", "vdd_aux vdd_aux 0 {vdd}", "vdd_tree vdd_tree 0 {vdd}",
        # CLK_OUT's high phase is about 53 % of T at every corner (open loop, rx to out_buf)
        f"vclk clk_src 0 pulse(0 {{vdd}} 0 50p 50p {high * PERIOD - 50e-12:.6e} {PERIOD:.6e})",
        "rclk clk_src clk_in 50",
        "xdrive clk_in 0 0 vdd_aux vdd_aux mux_y sky130_fd_sc_hd__buf_2",
        "xout mux_y clk_out vdd_ip 0 out_buf",
    ]
    lines += deck.tree_lines(jumps, bank)
    lines += [deck.OPTIONS, deck.tran_line(t_end, TMAX / 2), ".save v(clk_out) v(clk_fb)", ".control", "run",
              f"wrdata {name}.txt v(clk_out) v(clk_fb)", ".endc", ".end"]
    deck.run_ngspice("\n".join(lines) + "\n", e["dir"], name)
    t, w = deck.read_table(e["dir"] / f"{name}.txt", ["root", "leaf"])
    root = lm.crossings(t, w["root"], vddx / 2)
    leaf = lm.crossings(t, w["leaf"], vddx / 2)
    count = min(root.size, leaf.size)
    if count < periods * len(levels) - 2:
        raise deck.BenchError(f"tree run: {root.size} root and {leaf.size} leaf edges")
    delays = leaf[:count] - root[:count]       # the tree rests before the first edge
    result = []
    for index in range(len(levels)):
        end = (index + 1) * periods * PERIOD
        last = delays[root[:count] < end - 1.2 * PERIOD]
        if last.size < 2:
            raise deck.BenchError(f"tree run: too few edges at level {index}")
        if abs(last[-1] - last[-2]) > 1e-12:
            raise deck.BenchError(f"tree run: level {index} did not settle "
                                  f"({last[-2] * 1e12:.1f}, {last[-1] * 1e12:.1f} ps)")
        result.append(float(last[-1]))
    return result


def steps_pwl(levels, starts, offset, edge=50e-12):
    """PWL holding levels[k] from starts[k] + offset, with edge-long transitions."""
    points = [f"0 {levels[0]:.4f}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = starts[index] + offset
            points.append(f"{start:.4e} {levels[index - 1]:.4f} {start + edge:.4e} {levels[index]:.4f}")
    return "pwl(" + " ".join(points) + ")"


def survey(e, vddx, tree):
    """Skews at code 0 for both polarities and a coarse step estimate over six steps.

    One run: code 0, code 6, then code 6 with INV 1. The survey places codes only,
    so it is judged at a 20 ps step with a 12 ps tolerance. Where CLK_OUT with INV 1
    does not pass the bench tree (its high phase is REF's low phase), only INV 0 is offered.
    """
    # At ss_hot, the slowest corner, CLK_FB's skew was settled from the edge 6.2 periods into
    # the first segment (inv_mux leaves its power-up state), 8.1 periods after the code step and
    # 6.6 after the INV change (survey runs of 190eb06 and 2eb2616 with 12, 14 and 14 periods);
    # each segment judges its last three edges and keeps one settled edge to spare.
    segments = [Segment(0, 0, 0, 10), Segment(6, 0, 0, 12), Segment(6, 0, 1, 10)]
    skew = open_loop(e, vddx, segments, tree, "survey", TMAX_SURVEY, tolerance=12e-12, optional=(2,))
    coarse_step = ((skew[1] - skew[0]) % PERIOD) / 6
    found = {0: skew[0]}
    if skew[2] is None:
        deck.progress("INV 1 not available")
    else:
        found[1] = (skew[2] - 6 * coarse_step) % PERIOD
    return found, coarse_step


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


def exact(e, vddx, tree, inv, coarse):
    """Open loop at coarse-1 (fine 0 and 8) and coarse (fine 0): fine step, M, need at coarse.

    The fine step is taken over eight codes: at ss_hot CLK_FB stopped with FCODE 16.
    """
    half = FINE_MAX // 2
    segments = [Segment(coarse - 1, 0, inv, 18), Segment(coarse - 1, half, inv, 8),
                Segment(coarse, 0, inv, 12)]
    skew = open_loop(e, vddx, segments, tree, "exact", TMAX, judged=4, tolerance=10e-12)
    fine_step = ((skew[1] - skew[0]) % PERIOD) / half
    coarse_step = (skew[2] - skew[0]) % PERIOD
    need = (-skew[2]) % PERIOD                    # line delay to add at (coarse, 0)
    if need > PERIOD / 2:
        need -= PERIOD
    return fine_step, coarse_step, need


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


def bank_delay(counts, delays):
    """Tree delay against bank loads on, interpolated from the tree run."""
    return lambda n: float(np.interp(n, counts, delays))


def make_plan(fine_step, coarse_step, need, inv, coarse, tree_delay, jump, window, offset=0.0, jump_loads=1):
    """Preset codes and the bank loads on at the start and at the end of the drift.

    ideal(c, n) is the fine code that nulls the error at coarse code c with n bank
    loads on; need is the line delay to add at (coarse, 0) with every load on, and a
    coarse step more moves ideal down by M. window and offset are the detector's fine
    window and its centre at the pins. The start puts ideal + e_up at half the jump, so
    the loop rests at FCODE 0 or above and the jump carries down to CCODE c-1 with FT + M.
    The drift then switches loads off until ideal passes 16 by the window's lower edge
    and a margin: the carry up. Coarse codes c, c+1, c-1, c+2 are tried for a start and
    an end that the bank can reach.
    """
    carry_measured = coarse_step / fine_step
    carry = int(round(carry_measured))
    if carry > FINE_MAX:
        raise deck.BenchError(f"M {carry_measured:.1f} is above {FINE_MAX}: the fine line spans less than a coarse step")
    half = window / 2 / fine_step
    upper = (window / 2 + offset) / fine_step          # window edges from the null, fine steps
    lower = (window / 2 - offset) / fine_step
    jump_steps = jump / fine_step
    start_ideal = jump_steps / 2 - upper
    # after the jump and the carry down, ideal is start_ideal - jump + M; trailing the drift
    # from below, the loop carries up once ideal passes 16 by the lower edge
    drift_steps = FINE_MAX + lower + CARRY_MARGIN - (start_ideal - jump_steps + carry_measured)
    full = tree_delay(deck.N_BANK)
    counts = np.arange(deck.N_BANK + 1)
    tried = []
    for c in (coarse, coarse + 1, coarse - 1, coarse + 2):
        if not 2 <= c <= COARSE_MAX - 2:
            continue
        ideal = np.array([(need - (c - coarse) * coarse_step + full - tree_delay(n)) / fine_step for n in counts])
        start = int(np.argmin(np.abs(ideal - start_ideal)))
        reach = ideal[:start + 1] >= start_ideal + drift_steps
        tried.append(f"CCODE {c}: ideal {ideal[-1]:.1f} to {ideal[0]:.1f}")
        if abs(ideal[start] - start_ideal) > 0.35 or not reach.any():
            continue
        end = int(np.nonzero(reach)[0][-1])
        preset = int(math.ceil(ideal[start] + PRESET_ERROR_STEPS))
        return Plan(inv=inv, coarse=c, lock_fine=float(ideal[start]), preset_fine=preset, carry=carry,
                    carry_measured=carry_measured, fine_step=fine_step, window_half=half,
                    bank_start=int(start), bank_end=int(end), drift_steps=drift_steps, jump=jump,
                    jump_loads=jump_loads)
    raise deck.BenchError(f"the bench tree's bank cannot place the lock at FCODE {start_ideal:.1f} and drift "
                          f"{drift_steps:.1f} fine steps for the carry up ({'; '.join(tried)} fine steps "
                          f"from every load on to none)")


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


def option(name):
    """Value of a command-line option, or None."""
    return sys.argv[sys.argv.index(name) + 1] if name in sys.argv else None


def main():
    """Plan the closed run from the open-loop runs, or take a plan that an earlier run wrote.

    --tmax PS and --plan FILE are for the step-halving check, outside CI: the halved
    run takes the plan of the run it is compared with (its plan.json), so that the
    two differ in the step alone.
    """
    global TMAX
    if option("--tmax"):
        TMAX = float(option("--tmax")) * 1e-12
    e = deck.env()
    if os.environ.get("OKASKEW_FILES_ONLY"):       # make acquire: signoff's corner files alone
        deck.progress("corner files laid out; no run")
        return
    vddx = e["vdd"]
    if option("--plan"):
        kept = json.loads(Path(option("--plan")).read_text())
        plan, counts, delays = Plan(**kept["plan"]), kept["counts"], kept["delays"]
        deck.progress(f"plan taken from {option('--plan')}: preset CCODE {plan.coarse} FCODE "
                      f"{plan.preset_fine} INV {plan.inv} M {plan.carry}; maximum step {TMAX * 1e12:g} ps")
    else:
        plan, counts, delays = make_run_plan(e, vddx)
        (e["dir"] / "plan.json").write_text(json.dumps(
            {"written_by": "benches/loop.py", "plan": asdict(plan), "counts": list(counts),
             "delays": [float(d) for d in delays]}, indent=1) + "\n")
    result = closed(e, vddx, plan, bank_delay(counts, delays))
    report(plan, result)


def make_run_plan(e, vddx):
    """Tree runs, survey and open loop near the lock: the plan, bank counts and tree delays."""
    corner = e["corner"]
    all_on = [vddx] * deck.N_BANK
    deck.progress(f"corner {corner}: open loop at code 0, both polarities (tree with every bank load on)")
    tree_ref = deck.tree_lines(["0"] * 3, all_on)
    skew0, coarse_estimate = survey(e, vddx, tree_ref)
    deck.progress("skew " + ", ".join(f"INV {k} {v * 1e12:.1f} ps" for k, v in skew0.items())
                  + f"; coarse step about {coarse_estimate * 1e12:.1f} ps")
    # aim the lock half a coarse step into the bank's range: the survey is good to about 20 ps
    found = solutions(skew0, coarse_estimate, -0.5 * coarse_estimate)
    if not found:
        raise deck.BenchError("neither polarity has a lock code 2 coarse steps from both ends")
    inv = min(found, key=lambda k: found[k][0])
    coarse = found[inv][1]
    deck.progress("solutions: " + ", ".join(f"INV {k} CCODE {c} (need {n * 1e12:.0f} ps)"
                                            for k, (n, c) in sorted(found.items()))
                  + f"; the decoder's rule takes INV {inv}")

    # the bench tree alone, for the chosen polarity only
    deck.progress(f"bench tree alone, INV {inv}")
    counts = [0, 8, 16, 24, 32, 40, 48, 56, deck.N_BANK]
    levels = [(0, n) for n in counts] + [(j, deck.N_BANK) for j in (1, 2, 3)]
    tree = tree_run(e, vddx, levels, name="tree" if inv == 0 else "tree_low", high=TREE_HIGH[inv])
    per_load = np.diff(tree[:-3]) / np.diff(counts)
    if np.any(per_load <= 0):
        raise deck.BenchError("bench tree: delay does not grow with the bank count")
    deck.progress(f"tree with a {TREE_HIGH[inv] * 100:.0f} % high phase: {tree[0] * 1e12:.1f} ps bare, "
                  f"jump {', '.join(f'{(d - tree[-4]) * 1e12:.1f}' for d in tree[-3:])} ps with 1, 2, 3 "
                  f"loads, bank {(tree[-4] - tree[0]) * 1e12:.1f} ps "
                  f"in all ({per_load.min() * 1e12:.2f} to {per_load.max() * 1e12:.2f} ps a load)")
    delays = tree[:-3]
    jumps = [d - tree[-4] for d in tree[-3:]]
    for _ in range(2):
        deck.progress(f"open loop near CCODE {coarse}, INV {inv}")
        fine_step, coarse_step, need = exact(e, vddx, tree_ref, inv, coarse)
        loads = choose_jump(jumps, fine_step)
        jump = jumps[loads - 1]
        plan = make_plan(fine_step, coarse_step, need, inv, coarse, bank_delay(counts, delays), jump,
                         WINDOW_PS[corner], OFFSET_PS[corner], loads)
        if plan.coarse == coarse:
            break
        coarse = plan.coarse                       # measure again where the plan starts
    else:
        raise deck.BenchError(f"the plan moved the coarse code twice (to CCODE {plan.coarse})")
    if jump / fine_step < JUMP_MIN_STEPS:
        deck.progress(f"the tree jump is {jump / fine_step:.2f} fine steps, under {JUMP_MIN_STEPS:g} "
                      "(listed as loop_jump in signoff/pending)")
    deck.progress(f"fine step {fine_step * 1e12:.2f} ps, coarse step {coarse_step * 1e12:.1f} ps, "
                  f"M {plan.carry_measured:.2f}, jump {jump / fine_step:.2f} fine steps"
                  f" ({plan.jump_loads} of the tree's jump loads), half window "
                  f"{plan.window_half:.2f}; error nulled at FCODE {plan.lock_fine:.2f} with {plan.bank_start} "
                  f"bank loads on; drift of {plan.drift_steps:.1f} fine steps to {plan.bank_end} loads; "
                  f"preset CCODE {plan.coarse} FCODE {plan.preset_fine} INV {inv} M {plan.carry}")
    return plan, counts, delays


def schedule(plan, tree_delay):
    """Times of the closed run: CLK_IN start, jump, each bank load's switch-off, end.

    The controller takes the preset at PRESET_AT (the register transfer and the
    crossing into CLK_CTL's domain: 127 ns in the CI run of 12aebc0), walks
    the preset error in up to PRESET_ERROR_STEPS + 2 cycles (the preset is rounded up,
    and the rest lies up to a step under the null) and locks after two more in its
    window; the jump comes after that, so that it falls inside the held window, the
    drift once the carry down has settled, and the run ends a few cycles after it.
    The carry down after the jump takes up to seven cycles: the steps to FCODE 0, a
    cycle that raises fhold before the carry, the carry and the steps after it.
    """
    start = T_START
    lock = PRESET_AT + (1 + PRESET_ERROR_STEPS + 2 + 2) * FRAME
    jump = lock + 1.5 * FRAME
    drift = jump + 7 * FRAME
    switch_off = [(plan.bank_start, drift)]        # (load, time): the first entry only marks the start
    time = drift
    for n in range(plan.bank_start, plan.bank_end, -1):
        step = (tree_delay(n) - tree_delay(n - 1)) / plan.fine_step
        time += step / DRIFT_RATE * FRAME
        switch_off.append((n - 1, time))
    end = max(time + (SETTLE_CYCLES + 1) * FRAME, lock + HELD_CYCLES * FRAME)
    return start, jump, switch_off, end


def closed(e, vddx, plan, tree_delay):
    """The closed loop with the controller in d_cosim; returns the waveforms and the schedule."""
    start, jump, switch_off, end = schedule(plan, tree_delay)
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
    jump_pwl = f"pwl(0 0 {jump:.4e} 0 {jump + 50e-12:.4e} {vddx:.3f})"
    jump_gates = [jump_pwl if k < plan.jump_loads else "0" for k in range(3)]
    defines = {"MANUAL_PRESET": None, "PRESET_CCODE": plan.coarse, "PRESET_FCODE": plan.preset_fine,
               "PRESET_INV": plan.inv, "PRESET_CARRY": plan.carry}
    deck.progress(f"closed loop to {end * 1e9:.0f} ns: jump at {jump * 1e9:.1f} ns, drift of "
                  f"{len(switch_off) - 1} loads from {switch_off[0][1] * 1e9:.1f} to {switch_off[-1][1] * 1e9:.1f} ns")
    t, w = deck.closed_loop(e, vddx, FREQ, defines, end, "loop", start, deck.tree_lines(jump_gates, bank),
                            TMAX, full=False)
    return {"t": t, "w": w, "start": start, "jump": jump, "drift_start": switch_off[0][1],
            "end": end, "dir": e["dir"]}


def write_trace(path, sample, coarse, fine, lock, inv, in_edges, fb_edges):
    """One row a controller cycle: codes and the mean phase error at the pins over that cycle."""
    rows = ["# loop bench trace, written by benches/loop.py: one row a controller cycle",
            "time_ns,ccode,fcode,inv,lock,phase_error_ps"]
    for k, time in enumerate(sample):
        edges = in_edges[(in_edges > time - FRAME) & (in_edges <= time)]
        error = lm.phase_error(edges, fb_edges, PERIOD) * 1e12 if edges.size else float("nan")
        rows.append(f"{time * 1e9:.3f},{coarse[k]},{fine[k]},{int(inv[k])},{int(lock[k])},{error:.2f}")
    path.write_text("\n".join(rows) + "\n")


def report(plan, result):
    """Judge the closed run and print the figures."""
    t, w = result["t"], result["w"]
    vddx = float(np.max(w["clk_in"]))
    level = vddx / 2
    if not np.any(w["m_preset_applied"] > level):
        if not np.any(w["m_preset_failed"] > level):
            raise deck.BenchError("the register script never confirmed the preset")
        # the script reads CCODE once STATE reads TRACK, a few cycles late: tracking may have
        # moved it by then; the codes of the first tracking cycle are checked below instead
        deck.progress("the register read-back of CCODE differed from the preset (read after "
                      "tracking began); the first tracking cycle's codes are checked instead")
    clk_edges = lm.crossings(t, w["clk_ctl"], level)
    if clk_edges.size < 20:
        raise deck.BenchError(f"CLK_CTL gave only {clk_edges.size} edges")
    sample = clk_edges + 0.5 * FRAME               # mid-cycle, away from the registered outputs' edges
    sample = sample[sample < t[-1]]
    lock = lm.sample_at(t, w["m_lock"], sample) > level
    coarse = lm.bits_to_code([lm.sample_at(t, w[f"m_ccode{i}"], sample) for i in range(5)])
    fine = lm.bits_to_code([lm.sample_at(t, w[f"m_fcode{i}"], sample) for i in range(5)])
    inv = lm.sample_at(t, w["inv"], sample) > level
    tracking = np.nonzero(lm.sample_at(t, w["off"], sample) < level)[0]
    if tracking.size == 0:
        raise deck.BenchError("CLK_OUT was never released (off stayed high)")
    first = tracking[0]
    if coarse[first] != plan.coarse or abs(int(fine[first]) - plan.preset_fine) > 1 or inv[first] != plan.inv:
        raise deck.BenchError(f"the preset did not reach the codes: CCODE {coarse[first]} FCODE "
                              f"{fine[first]} INV {int(inv[first])} in the first tracking cycle")
    deck.progress("codes by cycle: " + " ".join(
        f"{c}/{f}{'L' if k else ''}" for c, f, k in zip(coarse[first:], fine[first:], lock[first:])))
    held = lm.final_run(lock)
    updates = lm.changes_within(coarse * 32 + fine, lock)
    if held >= 2:
        window = slice(len(lock) - held, len(lock))
        up, down = lm.carries(coarse[window], fine[window])
    else:
        # lock not held at the end: power and duty are judged over the tracking cycles
        deck.progress("lock is not held at the end of the run")
        window = slice(first, len(lock))
        up, down = 0, 0

    released = sample[first] - 0.5 * FRAME
    # a glitch is a phase under 40 % of T at vdd/2, or a runt that leaves a rail region (10 / 90 %
    # of vdd) and returns without reaching the other, which vdd/2 alone does not see;
    # a lost pulse makes a phase of a period or more instead
    short = lm.short_phases(t, w["clk_out"], level, PERIOD, start=released)
    runts = lm.runts(t, w["clk_out"], 0.1 * vddx, 0.9 * vddx, start=released)
    glitches = short + runts
    dropped = lm.long_phases(t, w["clk_out"], level, PERIOD, start=released)
    held_from = sample[window][0] - 0.5 * FRAME    # the CLK_CTL edge that first registered LOCK
    jump_inside = held >= 2 and held_from < result["jump"]

    in_edges = lm.crossings(t, w["clk_in"], level)
    fb_edges = lm.crossings(t, w["clk_fb"], level)
    # one cycle of CLK_IN edges before the jump, before the drift (the jump settled), and at the end
    readings = []
    for finish in (result["jump"], result["drift_start"], result["end"] - 4 * PERIOD):
        edges = in_edges[(in_edges > finish - FRAME) & (in_edges < finish)]
        readings.append(lm.phase_error(edges, fb_edges, PERIOD))
    error_before, error_after, error_end = readings

    locked = (t > sample[window][0] - 0.5 * FRAME) & (t < sample[window][-1] + 0.5 * FRAME)
    power = float(np.trapezoid(-w["i_vdd"][locked], t[locked]) / (t[locked][-1] - t[locked][0]) * vddx)

    duty = lm.high_fraction(t, w["clk_out"], level, PERIOD, sample[window][0], t[-1] - PERIOD)
    # largest CLK_OUT interval deviation over the held window, each polarity: a code update
    # reads one fine step, a seamless carry |coarse step - M fine steps| (design review B4)
    deck.progress(f"CLK_OUT after the release: {short} short phases, {runts} runts")
    if not plan.fine_step > 0:
        raise deck.BenchError(f"the plan's fine step is {plan.fine_step}: no unit for the displacement")
    # a lost or extra edge leaves no displacement to measure: that figure alone is left unprinted
    # (its row fails), while glitches and dropped_pulses count the edge
    try:
        displacement = max(lm.largest_interval_deviation(lm.crossings(t, w["clk_out"], level, rising), PERIOD,
                                                         held_from, t[-1] - PERIOD) for rising in (True, False))
    except lm.MeasureError as error:
        deck.progress(f"no displacement figure: {error}")
        displacement = None

    steady = len(coarse) >= 3 and len(set(zip(coarse[-3:], fine[-3:]))) == 1
    deck.progress("codes " + ("steady" if steady else "still moving") + " over the last three cycles: "
                  "the reading after the drift is " + ("static" if steady else "not yet static"))
    write_trace(result["dir"] / "loop_trace.csv", sample, coarse, fine, lock, inv, in_edges, fb_edges)
    deck.progress(f"phase error before the jump {error_before * 1e12:.1f} ps, after it {error_after * 1e12:.1f} ps, "
                  f"after the drift {error_end * 1e12:.1f} ps; "
                  + ("" if displacement is None else
                     f"largest CLK_OUT interval deviation in the held window {displacement * 1e12:.1f} ps"))
    print(f"held_cycles = {held}")
    print(f"updates_in_lock = {updates}")
    print(f"glitches = {glitches}")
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


if __name__ == "__main__":
    try:
        main()
    except (deck.BenchError, lm.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
