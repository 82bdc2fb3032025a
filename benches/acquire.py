"""Acquisition on transistors from reset, through the two-step TDC, to lock at 800 MHz."""
import sys

import numpy as np

import deck
import loopmeasure as lm

FREQ = 800e6
PERIOD = 1.0 / FREQ
FRAME = 8 * PERIOD
T_START = 25e-9             # CLK_IN starts once the start write is in
TMAX = 20e-12               # as the loop bench
T_END = 240e-9


def main():
    e = deck.env()
    vddx = e["vdd"]
    deck.progress(f"corner {e['corner']}: acquisition from reset, controller in d_cosim")
    tree = deck.tree_lines(["0"] * 3, [f"{vddx:.3f}"] * deck.N_BANK)   # every bank load on, no jump
    t, w = deck.closed_loop(e, vddx, FREQ, {}, T_END, "acquire", T_START, tree, TMAX)

    level = vddx / 2
    clk_edges = lm.crossings(t, w["clk_ctl"], level)
    fb_edges = lm.crossings(t, w["clk_fb"], level)
    if clk_edges.size < 10:
        raise deck.BenchError(f"CLK_CTL gave only {clk_edges.size} edges")
    if fb_edges.size == 0:
        raise deck.BenchError("CLK_FB never rose: the output was never released")
    lock_rise = lm.crossings(t, w["m_lock"], level)
    first_fb = fb_edges[0]
    deck.progress(f"first CLK_FB edge at {first_fb * 1e9:.2f} ns")

    glitches = lm.short_phases(t, w["clk_out"], level, PERIOD, start=clk_edges[0])
    sample = clk_edges + 0.5 * FRAME
    sample = sample[sample < t[-1]]
    inv = lm.sample_at(t, w["inv"], sample) > level
    coarse = lm.bits_to_code([lm.sample_at(t, w[f"m_ccode{i}"], sample) for i in range(5)])
    fine = lm.bits_to_code([lm.sample_at(t, w[f"m_fcode{i}"], sample) for i in range(5)])
    deck.progress(f"final codes: CCODE {coarse[-1]} FCODE {fine[-1]} INV {int(inv[-1])}")
    print(f"glitches = {glitches}")
    if lock_rise.size == 0:
        raise deck.BenchError(f"no LOCK within {T_END * 1e9:.0f} ns; "
                              f"{lm.edges_between(clk_edges, first_fb, t[-1])} controller cycles "
                              "after the first CLK_FB edge")
    cycles = lm.edges_between(clk_edges, first_fb, lock_rise[0])
    in_edges = lm.crossings(t, w["clk_in"], level)
    after = in_edges[(in_edges > lock_rise[0]) & (in_edges < t[-1] - PERIOD)]
    if after.size:
        deck.progress(f"phase error after lock {lm.phase_error(after, fb_edges, PERIOD) * 1e12:.1f} ps")
    print(f"lock_cycles = {cycles}")
    print(f"first_fb_ns = {first_fb * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (deck.BenchError, lm.MeasureError) as error:
        print(f"acquire bench failed: {error}", file=sys.stderr)
        sys.exit(1)
