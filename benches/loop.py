"""Closed loop on transistors at 800 MHz, from preset codes with a phase error."""
import argparse
import sys

import numpy as np

import deck
import loopmeasure as lm

FREQ = 800e6
PERIOD = 1.0 / FREQ
FRAME = 8 * PERIOD
PHASE_ERROR_STEPS = 4        # preset this many fine steps off the lock code
T_START = 55e-9             # CLK_IN starts once the register writes are in
T_JUMP = 250e-9
T_END = 370e-9


def code_sources(segments, vddx):
    """PWL sources for ct, ft, inv in the open-loop run; each goes through a kit buffer."""
    lines = []
    names = deck.bus("ct", deck.N_CT) + deck.bus("ft", deck.N_FT) + ["inv", "off", "tdc", "fb_clr"]
    for name in names:
        points = []
        for start, (coarse, fine, inv, _) in zip(segment_starts(segments), segments):
            if name.startswith("ct"):
                level = int(int(name[2:]) < coarse)
            elif name.startswith("ft"):
                level = int(int(name[2:]) < fine)
            elif name == "inv":
                level = inv
            else:
                level = 0
            start += 0.5e-9
            points.append(f"{start:.4e} {level * vddx:.3f} {start + 50e-12:.4e} {level * vddx:.3f}")
        lines.append(f"vs_{name} s_{name} 0 pwl(0 0 {' '.join(points)})")
        lines.append(f"xbuf_{name} s_{name} 0 0 vdd_aux vdd_aux {name} sky130_fd_sc_hd__buf_2")
    return lines


def segment_starts(segments):
    starts, time = [], 0.0
    for *_, cycles in segments:
        starts.append(time)
        time += cycles * PERIOD
    return starts + [time]


def open_loop(e, vddx):
    """Measure the loop delay at a few codes to place the preset.

    The first segment is long because inv_mux leaves its power-up state only
    after its synchronisers have seen a few edges, and the inversion comes
    last because changing legs takes as long.
    """
    segments = [(0, 0, 0, 24), (4, 0, 0, 10), (4, 16, 0, 10), (4, 16, 1, 16)]
    starts = segment_starts(segments)
    lines = ["* okaskew open-loop characterisation"] + deck.includes(e)
    lines += deck.source_lines(FREQ, vddx)
    lines += code_sources(segments, vddx)
    lines += ["vjump jump 0 0"] + deck.track_instance()
    lines += [
        deck.OPTIONS,
        f".tran 5p {starts[-1]:.4e}",
        ".control", "run",
        "wrdata open.txt v(clk_in) v(clk_fb)",
        ".endc", ".end",
    ]
    deck.run_ngspice("\n".join(lines) + "\n", e["dir"], "open")
    t, w = deck.read_table(e["dir"] / "open.txt", ["in", "fb"])
    level = vddx / 2
    up_in = lm.crossings(t, w["in"], level)
    up_fb = lm.crossings(t, w["fb"], level)
    skews = []
    for index, last in enumerate(starts[1:]):
        window = up_in[(up_in > last - 5 * PERIOD) & (up_in < last - PERIOD)]
        if window.size < 3:
            raise deck.BenchError(f"open loop: too few CLK_IN edges in segment {index}")
        each = [lm.phase_error([edge], up_fb, PERIOD) for edge in window]
        if max(each) - min(each) > 5e-12:
            raise deck.BenchError(f"open loop: segment {index} did not settle "
                                  f"({', '.join(f'{x * 1e12:.1f}' for x in each)} ps)")
        skews.append(float(np.mean(each)) % PERIOD)
    coarse_step = ((skews[1] - skews[0]) % PERIOD) / 4
    fine_step = ((skews[2] - skews[1]) % PERIOD) / 16
    skew_inverted = (skews[0] + skews[3] - skews[2]) % PERIOD
    if coarse_step <= 0 or fine_step <= 0:
        raise deck.BenchError(f"open loop: steps not positive (coarse {coarse_step}, fine {fine_step})")
    return skews[0], skew_inverted, coarse_step, fine_step


def choose_codes(skew_plain, skew_inverted, coarse_step, fine_step):
    """Both solutions, as the decoder takes them: 2 coarse steps from either end, the shorter."""
    options = []
    for inv, skew in ((0, skew_plain), (1, skew_inverted)):
        need = (-skew) % PERIOD
        coarse = int(need // coarse_step)
        fine = int(round((need - coarse * coarse_step) / fine_step))
        if 2 <= coarse <= 25 and fine <= 16:
            options.append((need, coarse, fine, inv))
    if not options:
        raise deck.BenchError("no preset solution lies inside the code range")
    return min(options)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--preset", nargs=3, type=int, metavar=("CCODE", "FCODE", "INV"),
                        help="skip the open-loop run and start from these codes")
    args = parser.parse_args()
    e = deck.env()
    vddx = e["vdd"]
    if args.preset:
        coarse, fine_preset, inv = args.preset
        coarse_step = fine_step = None
    else:
        deck.progress(f"corner {e['corner']}: open-loop characterisation")
        skew0, skew1, coarse_step, fine_step = open_loop(e, vddx)
        deck.progress(f"skew {skew0 * 1e12:.1f} ps (inv {skew1 * 1e12:.1f} ps), coarse step "
                      f"{coarse_step * 1e12:.1f} ps, fine step {fine_step * 1e12:.2f} ps")
        need, coarse, fine, inv = choose_codes(skew0, skew1, coarse_step, fine_step)
        fine_preset = fine - PHASE_ERROR_STEPS if fine >= PHASE_ERROR_STEPS else fine + PHASE_ERROR_STEPS
        deck.progress(f"lock near CCODE {coarse} FCODE {fine} INV {inv}; preset FCODE {fine_preset}")

    defines = {"MANUAL_PRESET": None, "PRESET_CCODE": coarse, "PRESET_FCODE": fine_preset, "PRESET_INV": inv}
    deck.progress("closed loop: running ngspice with the controller in d_cosim")
    t, w = deck.closed_loop(e, vddx, FREQ, defines, T_END, T_JUMP, "loop", T_START, full=False)

    level = vddx / 2
    clk_edges = lm.crossings(t, w["clk_ctl"], level)
    if clk_edges.size < 20:
        raise deck.BenchError(f"CLK_CTL gave only {clk_edges.size} edges")
    sample = clk_edges + 0.5 * FRAME      # mid-cycle, away from the registered outputs' edges
    sample = sample[sample < t[-1]]
    lock = lm.sample_at(t, w["m_lock"], sample) > level
    code = (lm.bits_to_code([lm.sample_at(t, w[f"m_ccode{i}"], sample) for i in range(5)]) * 32
            + lm.bits_to_code([lm.sample_at(t, w[f"m_fcode{i}"], sample) for i in range(5)]))
    if not np.any((code // 32 == coarse) | lock):
        raise deck.BenchError(f"the preset CCODE {coarse} never reached the controller's outputs")
    held = lm.final_run(lock)
    updates = lm.changes_within(code, lock)

    out_start = clk_edges[0]
    glitches = lm.short_phases(t, w["clk_out"], level, PERIOD, start=out_start)

    in_edges = lm.crossings(t, w["clk_in"], level)
    fb_edges = lm.crossings(t, w["clk_fb"], level)
    before = in_edges[(in_edges > T_JUMP - 10 * PERIOD) & (in_edges < T_JUMP)]
    after = in_edges[(in_edges > T_END - 10 * PERIOD) & (in_edges < T_END - PERIOD)]
    error_before = lm.phase_error(before, fb_edges, PERIOD)
    error_after = lm.phase_error(after, fb_edges, PERIOD)
    phase_error = max(abs(error_before), abs(error_after))

    inverted = int(lm.sample_at(t, w["inv"], [t[-1]])[0] > level)

    window = (t > T_JUMP - 5 * FRAME) & (t < T_JUMP)
    if not lock[(sample > T_JUMP - 5 * FRAME) & (sample < T_JUMP)].all():
        deck.progress("note: lock was not held through the power window")
    power = float(np.trapezoid(-w["i_vdd"][window], t[window]) / (t[window][-1] - t[window][0]) * vddx)

    deck.progress(f"phase error before jump {error_before * 1e12:.1f} ps, after {error_after * 1e12:.1f} ps")
    print(f"held_cycles = {held}")
    print(f"updates_in_lock = {updates}")
    print(f"glitches = {glitches}")
    print(f"phase_error_ps = {phase_error * 1e12:.2f}")
    print(f"inverted = {inverted}")
    print(f"power_mw = {power * 1e3:.3f}")
    if coarse_step is not None:
        print(f"coarse_step_ps = {coarse_step * 1e12:.2f}")
        print(f"fine_step_ps = {fine_step * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (deck.BenchError, lm.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
