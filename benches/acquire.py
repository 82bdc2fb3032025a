"""acquire bench: acquisition on transistors from reset, through the two-step TDC, to lock.

The whole deck (receivers, arm gates, coarse line with its snapshot, fine line, fine TDC, window
detector, div8, inv_mux, out_buf, bench tree) at 800 MHz with the controller in d_cosim, started
by the driver's one register write (CTRL: auto relock, start). The controller runs WAIT_FB, CTDC,
LOAD, SETTLE, RESIDUE, FINE, CAL, CARRY, CORRECT and TRACK on the deck's own counts
(architecture.md, operation table). The run stops a few ns after LOCK rises, or at T_END, which
leaves 20 controller cycles after the first CLK_FB edge: LOCK_LIMIT (16) raises LOL before that.

Prints lock_cycles (controller cycles from the first CLK_FB edge to LOCK, the controller's own
count being LOCK_CYCLES), glitches (CLK_OUT phases under 40 % of T and runts between 10 and 90 %
of vdd, from the release out of reset to the end), the codes at lock and the phase error after it.
"""
import sys

import deck
import loopmeasure as lm

FREQ = 800e6
PERIOD = 1.0 / FREQ
FRAME = 8 * PERIOD
# The start write: the register block leaves its reset on reg_clk edge 2 (100 MHz, from 1 ns), ID
# answers on edge 3, the script writes CTRL from edge 5 and the transfer starts on edge 7 (61 ns).
# CLK_CTL's first edge comes 7.35 ns after CLK_IN starts: edges 1 and 2 release the controller's
# reset, 4 and 5 synchronise the request, 6 takes the word and 7 starts WAIT_FB and releases
# CLK_OUT, at 92.35 ns (tests/rtl/tb_start.sv).
T_START = 25e-9             # CLK_IN starts once the start write is in (reg_clk 100 MHz)
TMAX = 20e-12               # the loop bench's cap on the same blocks (datasheet, step halving)
T_END = T_START + 30 * FRAME    # the start write's transfer, then 20 cycles after the first CLK_FB edge
# LOCK's rise then three CLK_IN edges of tracking, for the phase error: 6 ns gave four, -2.96 ps at
# tt (run of commit 6f293e7); the first three of them give -2.94 ps, and the run ends 2 ns sooner
STOP_AFTER_LOCK = 4e-9
PROBES = ["m_state0", "m_state1", "m_state2", "m_state3"]


def stop_lines(vddx):
    """An integrator of LOCK whose crossing stops the run STOP_AFTER_LOCK after LOCK rises."""
    current = 0.5 * 1e-12 / STOP_AFTER_LOCK      # 1 pF to 0.5 V in STOP_AFTER_LOCK
    return [f"blk 0 lk_int i={{v(m_lock) > {vddx / 2:.3f} ? {current:.4e} : 0}}",
            "clk_int lk_int 0 1p",
            "rlk_int lk_int 0 1e12"]


def main():
    e = deck.env()
    vddx = e["vdd"]
    deck.progress(f"corner {e['corner']}: acquisition from reset at 800 MHz, controller in d_cosim")
    tree = deck.tree_lines(["0"] * 3, [f"{vddx:.3f}"] * deck.N_BANK)   # every bank load on, no jump
    t, w = deck.closed_loop(e, vddx, FREQ, {}, T_END, "acquire", T_START, tree + stop_lines(vddx),
                            TMAX, full=True, probes=PROBES + ["lk_int"], stop="v(lk_int) > 0.5")
    judge(t, w, vddx)


def judge(t, w, vddx):
    """Judge the acquisition run's waveforms and print its figures."""
    level = vddx / 2
    clk_edges = lm.crossings(t, w["clk_ctl"], level)
    fb_edges = lm.crossings(t, w["clk_fb"], level)
    if clk_edges.size < 10:
        raise deck.BenchError(f"CLK_CTL gave only {clk_edges.size} edges")
    released = lm.crossings(t, w["off"], level, False)
    if released.size == 0:
        raise deck.BenchError("off never fell: the controller never released CLK_OUT")
    start = released[0]
    # Before the release CLK_OUT may pass one pulse: the deck's operating point is solved with
    # the controller's outputs at 0, so inv_mux starts with a leg enabled, and off (high from
    # reset) parks it at CLK_IN's first edges. Acquisition is judged from the release.
    early = lm.crossings(t, w["clk_out"], level)
    early = early[early < start]
    fb_after = fb_edges[fb_edges > start]
    if fb_after.size == 0:
        raise deck.BenchError(f"CLK_FB never rose after the release at {start * 1e9:.2f} ns")
    first_fb = fb_after[0]
    deck.progress(f"release at {start * 1e9:.2f} ns ({early.size} CLK_OUT edges before it); first CLK_FB "
                  f"edge after it at {first_fb * 1e9:.2f} ns; run ended at {t[-1] * 1e9:.2f} ns")

    # A CLK_FB near rx's threshold is no evidence of lock (design review C4). CLK_OUT is held low
    # through OFF while the TDC reads, so CLK_FB rests for whole periods then (8 periods at tt):
    # a period is held (under 10 % of vdd) or swings 90 % of vdd or more, and nothing between.
    swings = lm.period_swings(t, w["clk_fb"], PERIOD, first_fb + PERIOD, t[-1] - PERIOD)
    held = swings < 0.1 * vddx
    if held.all():
        raise deck.BenchError("CLK_FB rests through every period after its first edge")
    partial = swings[(~held) & (swings < 0.9 * vddx)]
    print(f"fb_swing_pct = {swings[~held].min() / vddx * 100:.1f}")
    print(f"fb_held_periods = {int(held.sum())}")
    if partial.size:
        raise deck.BenchError(f"CLK_FB swings only {partial.min():.3f} V in {partial.size} periods after its "
                              f"first edge, between 10 and 90 % of vdd")

    short = lm.short_phases(t, w["clk_out"], level, PERIOD, start=start)
    runts = lm.runts(t, w["clk_out"], 0.1 * vddx, 0.9 * vddx, start=start)
    deck.progress(f"CLK_OUT from the release: {short} short phases, {runts} runts")

    sample = clk_edges + 0.5 * FRAME
    sample = sample[sample < t[-1]]
    coarse = lm.bits_to_code([lm.sample_at(t, w[f"m_ccode{i}"], sample) for i in range(5)])
    fine = lm.bits_to_code([lm.sample_at(t, w[f"m_fcode{i}"], sample) for i in range(5)])
    inv = lm.sample_at(t, w["inv"], sample) > level
    state = lm.bits_to_code([lm.sample_at(t, w[f"m_state{i}"], sample) for i in range(4)])
    history = " ".join(f"{s}:{c}/{f}{'i' if v else ''}" for s, c, f, v in zip(state, coarse, fine, inv))
    deck.progress(f"state:CCODE/FCODE a controller cycle: {history}")

    print(f"glitches = {short + runts}")
    lock_rise = lm.crossings(t, w["m_lock"], level)
    if lock_rise.size == 0:
        raise deck.BenchError(f"no LOCK within {T_END * 1e9:.0f} ns; "
                              f"{lm.edges_between(clk_edges, first_fb, t[-1])} controller cycles "
                              "after the first CLK_FB edge")
    cycles = lm.edges_between(clk_edges, first_fb, lock_rise[0])
    deck.progress(f"LOCK at {lock_rise[0] * 1e9:.2f} ns: CCODE {coarse[-1]} FCODE {fine[-1]} INV {int(inv[-1])}")
    in_edges = lm.crossings(t, w["clk_in"], level)
    after = in_edges[(in_edges > lock_rise[0]) & (in_edges < t[-1] - PERIOD)]
    if after.size:
        print(f"phase_error_after_lock_ps = {lm.phase_error(after, fb_edges, PERIOD) * 1e12:.2f}")
    print(f"lock_cycles = {cycles}")
    print(f"first_fb_ns = {first_fb * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (deck.BenchError, lm.MeasureError) as error:
        print(f"acquire bench failed: {error}", file=sys.stderr)
        sys.exit(1)
