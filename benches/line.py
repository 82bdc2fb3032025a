#!/usr/bin/env python3
# Delay line bench
import math
import os
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import edges  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COARSE_CELLS = 28
FINE_BITS = 16
TAPS = 54
PERIOD = 1.25e-9
STARTUP_CYCLES = 4
# Codes change just after a rising input edge, as the controller's do. The first edge of each
# polarity after a change is not taken for the held delay: it can differ by a few ps (printed).
CHANGE_PHASE = 0.6
SKIP = 1.3

# Halving this step moved no figure by more than a tenth of its margin at tt (see the datasheet).
MAX_STEP = float(os.environ.get("LINE_MAX_STEP", "5e-12"))

# Every edge measured at a held code must agree with the others within this; a code change that
# an edge missed moves it by a whole step (4.5 ps or more).
SETTLE_TOLERANCE = 2e-12

# Upper estimates of the delay at codes 0/0, the coarse and the fine step, which only set how long
# each code is held; a low estimate stops the bench with too few edges.
ESTIMATE = {"tt": (0.46e-9, 0.135e-9, 0.018e-9), "ss_hot": (0.62e-9, 0.18e-9, 0.021e-9),
            "ff_cold": (0.35e-9, 0.11e-9, 0.015e-9)}

# Fine steps in a coarse step (the controller's M) for the carry segments.
CARRY_RATIO = {"tt": 8, "ss_hot": 8, "ff_cold": 7}

# The tt loop deck read CLK_FB 525 ps after CLK_IN with every code at 0, so the loop locks with
# 725 ps added by the lines (the shorter of the two solutions the decoder may take).
LOCK_ADDED_DELAY = 725e-12
CARRY_CODES = (6, 20)

# The tone is 10 mV pp at 1 MHz. Its period (1 us) is 200 times the longest line delay, so every
# edge sees a constant supply: the bench holds the supply at the tone's two extremes in turn.
TONE_PP = 10e-3


def fail(message):
    print(f"line bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def plan(corner, fine_codes, coarse_codes):
    """The held codes in order: (label, coarse, fine, supply offset, cycles)."""
    base, coarse_step, fine_step = ESTIMATE[corner]

    def cycles(coarse, fine, extra=0):
        delay = base + coarse * coarse_step + fine * fine_step
        return math.ceil(2.95 + (delay + 0.1e-9) / PERIOD) + extra

    ratio = CARRY_RATIO[corner]
    segments = [("fine", 0, fine, 0.0, cycles(0, fine)) for fine in fine_codes]
    segments[0] = ("fine", 0, 0, 0.0, STARTUP_CYCLES + cycles(0, 0))
    previous = 0
    for coarse in coarse_codes:
        # a parallel load opens the line about two cells a period
        opening = math.ceil((coarse - previous - 1) / 2)
        segments.append(("coarse", coarse, FINE_BITS, 0.0, cycles(coarse, FINE_BITS, opening)))
        previous = coarse
        if coarse in CARRY_CODES:
            segments.append(("carry", coarse + 1, FINE_BITS - ratio, 0.0, cycles(coarse + 1, FINE_BITS, 2)))
            segments.append(("return", coarse, FINE_BITS, 0.0, cycles(coarse, FINE_BITS, 2)))
    last = COARSE_CELLS - 1
    segments.append(("supply_high", last, FINE_BITS, TONE_PP / 2, cycles(last, FINE_BITS, 1)))
    segments.append(("supply_low", last, FINE_BITS, -TONE_PP / 2, cycles(last, FINE_BITS, 1)))
    return segments


def change_times(segments):
    """Start of each segment, in whole periods plus the change phase."""
    times = [0.0]
    for _, _, _, _, count in segments[:-1]:
        times.append((math.floor(times[-1] / PERIOD) + count + CHANGE_PHASE) * PERIOD)
    stop = (math.floor(times[-1] / PERIOD) + segments[-1][4] + CHANGE_PHASE) * PERIOD
    return times, stop


def pwl(levels, times, scale, edge=20e-12):
    points = [f"0 {levels[0] * scale}"]
    for when, before, after in zip(times[1:], levels[:-1], levels[1:]):
        if before != after:
            points.append(f"{when:.5e} {before * scale} {when + edge:.5e} {after * scale}")
    return "pwl(" + " ".join(points) + ")"


def deck(env, vdd, segments, times, stop, table):
    ct = " ".join(f"ct{i}" for i in range(COARSE_CELLS))
    ft = " ".join(f"ft{i}" for i in range(FINE_BITS))
    taps = " ".join(f"tap{k}" for k in range(TAPS))
    kit_cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                             "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    supply = [vdd + offset for _, _, _, offset, _ in segments]
    lines = [
        "* delay line bench",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {kit_cells}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {os.path.join(ROOT, 'analog', 'coarse_line.spice')}",
        ".options method=trap klu",
        "",
        "* bench supply, and one supply a line for its power",
        "Vdd vdd 0 {vdd}",
        f"Vcoarse vcoarse 0 {pwl(supply, times, 1, edge=0.3e-9)}",
        f"Vfine vfine 0 {pwl(supply, times, 1, edge=0.3e-9)}",
        "",
        "* clock: 50 ohm source with 50 ps edges, kit inverter",
        f"Vclock clock_src 0 pulse(0 {{vdd}} 0 50p 50p {PERIOD / 2 - 50e-12:.4e} {PERIOD:.4e})",
        "Rclock clock_src clock 50",
        "xdrive_n cin clock 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xdrive_p cin clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Cw_cin cin 0 1f",
        "",
        "* lines: TDC mode off, fb parked",
        f"xcoarse cin cout 0 {ct} 0 {taps} vcoarse 0 coarse_line",
        f"xfine cout fout {ft} vfine 0 fine_line",
        "Cw_cout cout 0 1f",
        "",
        "* snapshot flops on the taps",
    ]
    lines += [f"Ctap{k} tap{k} 0 2f" for k in range(TAPS)]
    lines += [
        "",
        "* next stage: inv_mux input",
        "xnext_n next fout 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        "xnext_p next fout vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94",
        "Cw_fout fout 0 1f",
        "Cnext next 0 3f",
        "",
        "* codes from the controller through kit buffers",
    ]
    for i in range(COARSE_CELLS):
        levels = [1 if coarse > i else 0 for _, coarse, _, _, _ in segments]
        lines.append(f"Vct{i} ct{i}_src 0 " + pwl(levels, times, vdd))
        lines.append(f"xbct{i} ct{i}_src 0 0 vdd vdd ct{i} sky130_fd_sc_hd__buf_2")
    for i in range(FINE_BITS):
        levels = [1 if fine > i else 0 for _, _, fine, _, _ in segments]
        lines.append(f"Vft{i} ft{i}_src 0 " + pwl(levels, times, vdd))
        lines.append(f"xbft{i} ft{i}_src 0 0 vdd vdd ft{i} sky130_fd_sc_hd__buf_2")
    lines += [
        "",
        ".save v(cin) v(fout) v(vcoarse) v(vfine) i(vcoarse) i(vfine)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"tran {MAX_STEP:.4e} {stop:.5e} 0 {MAX_STEP:.4e}",
        "rusage time",
        f"wrdata {table} v(cin) v(fout) v(vcoarse) v(vfine) i(vcoarse) i(vfine)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(env, name, text):
    folder = env["SIGNOFF_DIR"]
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    wall = time.time()
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or "rror" in output.replace("warning", ""):
        errors = [line for line in output.splitlines() if "rror" in line]
        fail(f"ngspice {name} exited {result.returncode}: " + "; ".join(errors[:3]))
    cpu = os.times().children_user + os.times().children_system
    print(f"{name} run took {time.time() - wall:.0f} s, {cpu:.0f} s of CPU", flush=True)


def measure(table, vdd, segments, times, stop):
    """Held delays of both edges at each segment, and the edges around each carry."""
    t = table["time"]
    for column in ("v(cin)", "v(fout)"):
        if column not in table:
            raise edges.EdgeError(f"table lacks {column}")
    # the clock driver inverts, so cin's rising edge is the line's rising input
    result = {}
    for edge, rising in (("rise", True), ("fall", False)):
        start = edges.crossings(t, table["v(cin)"], vdd / 2, rising=rising)
        delay = edges.paired_delays(start, edges.crossings(t, table["v(fout)"], vdd / 2, rising=rising))
        ends = list(times[1:]) + [stop]
        steady, first_error, carry_error = [], [], []
        begin_first = STARTUP_CYCLES * PERIOD
        for index, (label, _, _, _, _) in enumerate(segments):
            begin = begin_first if index == 0 else times[index] + SKIP * PERIOD
            held, entered = edges.held_delays(start, delay, begin, ends[index])
            if label in ("carry", "return"):
                value = edges.settled(held[-2:], SETTLE_TOLERANCE)
            else:
                value = edges.settled(held, SETTLE_TOLERANCE)
            steady.append(value)
            if index == 0:
                first_error.append(0.0)
            else:
                first, _ = edges.held_delays(start, delay, times[index], ends[index], least=1)
                first_error.append(first[0] - value)
        for index, (label, _, _, _, _) in enumerate(segments):
            if label not in ("carry", "return"):
                continue
            leave = start[: delay.size] + delay
            moved = (leave > times[index]) & (leave <= ends[index])
            carry_error.append(edges.displacement(delay[moved], steady[index - 1], steady[index]))
        result[edge] = (np.array(steady), np.array(first_error), np.array(carry_error))
    return result


def powers(table, segments, times, stop):
    """Mean power of each line over the last whole period of each held code."""
    ends = list(times[1:]) + [stop]
    result = []
    for index in range(len(segments)):
        end = ends[index] - 0.05 * PERIOD
        result.append(tuple(edges.mean_power(table["time"], table[f"v({line})"], table[f"i({line})"],
                                             end - PERIOD, end) for line in ("vcoarse", "vfine")))
    return np.array(result)


def main():
    env = environment()
    os.makedirs(env["SIGNOFF_DIR"], exist_ok=True)
    with open(os.path.join(env["SIGNOFF_DIR"], ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    corner = env["SIGNOFF_CORNER"]
    if corner not in ESTIMATE:
        fail(f"no delay estimate for corner {corner}")
    vdd = float(os.environ.get("SIGNOFF_VDD") or {"tt": 1.8, "ss_hot": 1.71, "ff_cold": 1.89}[corner])
    # the short plan serves the time-step check: the ends of both lines and the carry codes
    short = "--short" in sys.argv
    fine_list = [0, FINE_BITS // 2, FINE_BITS] if short else list(range(FINE_BITS + 1))
    coarse_list = [1, 2, 3, 5, 6, 7, 20, 21, 26, 27] if short else list(range(1, COARSE_CELLS))
    segments = plan(corner, fine_list, coarse_list)
    times, stop = change_times(segments)
    print(f"line bench at {corner}, vdd {vdd} V: {len(segments)} held codes at {1e-6 / PERIOD:.0f} MHz, "
          f"{stop * 1e9:.0f} ns, maximum step {MAX_STEP * 1e12:g} ps", flush=True)
    run(env, "line_steps", deck(env, vdd, segments, times, stop, "line_steps.txt"))
    table = edges.read_table(os.path.join(env["SIGNOFF_DIR"], "line_steps.txt"))
    measured = measure(table, vdd, segments, times, stop)
    steady = {edge: measured[edge][0] for edge in measured}
    power = powers(table, segments, times, stop) * 1e3

    index = {(label, coarse, fine): k for k, (label, coarse, fine, _, _) in enumerate(segments)}
    fine_codes = {f: index[("fine", 0, f)] for f in fine_list}
    coarse_codes = {0: index[("fine", 0, FINE_BITS)]}
    coarse_codes.update({c: index[("coarse", c, FINE_BITS)] for c in coarse_list})
    last = COARSE_CELLS - 1
    high = index[("supply_high", last, FINE_BITS)]
    low = index[("supply_low", last, FINE_BITS)]

    figures = {}
    fine_spans, coarse_steps = [], []
    for edge in ("rise", "fall"):
        delay = steady[edge] * 1e12
        first_error = measured[edge][1] * 1e12
        coarse = {c: delay[k] for c, k in coarse_codes.items()}
        fine = {f: delay[k] for f, k in fine_codes.items()}
        coarse_step = [coarse[c] - coarse[c - 1] for c in coarse if c - 1 in coarse]
        fine_step = [fine[f] - fine[f - 1] for f in fine if f - 1 in fine]
        for step in coarse_step + fine_step:
            if abs(step) > PERIOD * 1e12 / 2:
                raise edges.EdgeError(f"{edge}: a step of half a period or more: edges were paired wrongly")
        fine_spans.append(fine[FINE_BITS] - fine[0])
        coarse_steps.append(max(coarse_step))
        print(f"{edge}: delay at 0/0 {fine[0]:.1f} ps, coarse steps {min(coarse_step):.1f} to "
              f"{max(coarse_step):.1f} ps, fine span {fine_spans[-1]:.1f} ps", flush=True)
        print(f"{edge}: first edge after a change, less the held delay: fine codes "
              f"{min(first_error[k] for k in fine_codes.values()):.1f} to "
              f"{max(first_error[k] for k in fine_codes.values()):.1f} ps, coarse codes "
              f"{min(first_error[coarse_codes[c]] for c in coarse_list):.1f} to "
              f"{max(first_error[coarse_codes[c]] for c in coarse_list):.1f} ps", flush=True)
        print(f"{edge} coarse delays (FT 16): " + " ".join(f"{c}:{x:.1f}" for c, x in coarse.items()), flush=True)
        print(f"{edge} fine delays (CT 0): " + " ".join(f"{f}:{x:.1f}" for f, x in fine.items()), flush=True)
        print(f"{edge} carry displacements: " + " ".join(f"{x:.1f}" for x in measured[edge][2] * 1e12), flush=True)
        maxima = [("coarse_step_max_ps", max(coarse_step)), ("carry_error_ps", np.max(measured[edge][2]) * 1e12),
                  ("supply_jitter_pp_ps", abs(delay[high] - delay[low]))]
        minima = [("coarse_step_min_ps", min(coarse_step)), ("coarse_span_ps", coarse[last] - coarse[0]),
                  ("total_span_ps", coarse[last] - fine[0])]
        if fine_step:
            maxima.append(("fine_step_max_ps", max(fine_step)))
            minima.append(("fine_step_min_ps", min(fine_step)))
        for name, value in maxima:
            figures[name] = max(figures.get(name, -np.inf), value)
        for name, value in minima:
            figures[name] = min(figures.get(name, np.inf), value)
    figures["fine_over_coarse"] = min(fine_spans) / max(coarse_steps)

    print("coarse power by CT at FT 16, mW: " + " ".join(f"{c}:{power[k, 0]:.3f}" for c, k in coarse_codes.items()),
          flush=True)
    print("fine power by FT at CT 0, mW: " + " ".join(f"{f}:{power[k, 1]:.3f}" for f, k in fine_codes.items()),
          flush=True)

    # lock code: the added delay with the fine line at its middle code
    rise = steady["rise"]
    coarse_mean = (rise[coarse_codes[last]] - rise[coarse_codes[0]]) / last
    fine_half = rise[fine_codes[FINE_BITS // 2]] - rise[fine_codes[0]]
    lock_code = int(np.clip(round((LOCK_ADDED_DELAY - fine_half) / coarse_mean), 1, last))
    if lock_code not in coarse_codes:
        raise edges.EdgeError(f"lock code {lock_code} was not held")
    figures["coarse_power_mw"] = power[coarse_codes[lock_code], 0]
    figures["fine_power_mw"] = power[fine_codes[FINE_BITS // 2], 1]
    print(f"power at the lock code CT {lock_code}, for {LOCK_ADDED_DELAY * 1e12:.0f} ps added with the "
          f"fine line at FT {FINE_BITS // 2}", flush=True)

    for name in ("coarse_step_max_ps", "coarse_step_min_ps", "fine_step_max_ps", "fine_step_min_ps",
                 "coarse_span_ps", "total_span_ps", "fine_over_coarse", "supply_jitter_pp_ps",
                 "carry_error_ps", "coarse_power_mw", "fine_power_mw"):
        if name not in figures:
            continue
        value = figures[name]
        if not np.isfinite(value):
            fail(f"{name} is not finite")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except edges.EdgeError as error:
        fail(str(error))
