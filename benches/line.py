#!/usr/bin/env python3
# Delay line bench
import os
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import edges  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COARSE_CELLS = 28
COARSE_CODES = 28
FINE_BITS = 16
TAPS = 54

STEP_PERIOD = 1.25e-9
HOLD_CYCLES = 4
STARTUP_CYCLES = 4
MEASURED_CYCLES = 2
JITTER_PERIOD = 2.5e-9
TONE_PP = 10e-3
JITTER_SETTLE = 10e-9

# A 1 us tone period of this 2000-device deck takes about 40 min, so the bench runs the tone at
# 12.5 MHz. The lines have no supply network of their own and their delay (under 5 ns) is short
# against either period, so the response is quasi-static: the error is under 0.5 %. The 1 MHz
# tone itself runs with --full-tone.
TONE_FREQUENCY = 1e6 if "--full-tone" in sys.argv else 12.5e6


def fail(message):
    print(f"line bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def pwl(levels, times):
    """A PWL source stepping between 0 and vdd, 20 ps transitions."""
    points = [f"0 {{vdd*{levels[0]}}}"]
    for when, (before, after) in zip(times, zip(levels[:-1], levels[1:])):
        if before != after:
            points.append(f"{when:.4e} {{vdd*{before}}} {when + 20e-12:.4e} {{vdd*{after}}}")
    return "pwl(" + " ".join(points) + ")"


def deck(env, period, stop, step, codes, change_times, line_supply, table):
    ct = " ".join(f"ct{i}" for i in range(COARSE_CELLS))
    ft = " ".join(f"ft{i}" for i in range(FINE_BITS))
    taps = " ".join(f"tap{k}" for k in range(TAPS))
    lines = [
        "* delay line bench",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {os.path.join(ROOT, 'analog', 'coarse_line.spice')}",
        ".options method=trap",
        "",
        "* supplies; the lines have their own",
        "Vdd vdd 0 {vdd}",
        f"Vline vline 0 {line_supply}",
        "",
        "* clock: 50 ohm source with 50 ps edges, kit inverter",
        f"Vclock clock_src 0 pulse(0 {{vdd}} 0 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})",
        "Rclock clock_src clock 50",
        "xdrive_n cin clock 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xdrive_p cin clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Cw_cin cin 0 1f",
        "",
        "* lines: TDC mode off, fb parked",
        f"xcoarse cin cout 0 {ct} 0 {taps} vline 0 coarse_line",
        f"xfine cout fout {ft} vline 0 fine_line",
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
        "* codes",
    ]
    for i in range(COARSE_CELLS):
        levels = [1 if c > i else 0 for c, _ in codes]
        lines.append(f"Vct{i} ct{i} 0 " + pwl(levels, change_times))
    for i in range(FINE_BITS):
        levels = [1 if f > i else 0 for _, f in codes]
        lines.append(f"Vft{i} ft{i} 0 " + pwl(levels, change_times))
    lines += [
        "",
        ".save v(cin) v(fout)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        "rusage time",
        f"wrdata {table} v(cin) v(fout)",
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
    started = time.time()
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr.replace("warning", ""):
        errors = [line for line in (result.stdout + result.stderr).splitlines() if "rror" in line]
        fail(f"ngspice {name} exited {result.returncode}: " + "; ".join(errors[:3]))
    print(f"{name} run took {time.time() - started:.0f} s", flush=True)


def edge_times(env, table_name, vdd):
    table = edges.read_table(os.path.join(env["SIGNOFF_DIR"], table_name))
    if "v(cin)" not in table or "v(fout)" not in table:
        fail(f"{table_name} lacks v(cin) or v(fout)")
    t = table["time"]
    # the clock driver inverts: the line input edge of a rising output is cin rising
    start_rise = edges.crossings(t, table["v(cin)"], vdd / 2, rising=True)
    stop_rise = edges.crossings(t, table["v(fout)"], vdd / 2, rising=True)
    start_fall = edges.crossings(t, table["v(cin)"], vdd / 2, rising=False)
    stop_fall = edges.crossings(t, table["v(fout)"], vdd / 2, rising=False)
    return (start_rise, stop_rise), (start_fall, stop_fall)


def step_run(env, vdd):
    codes = [(c, 0) for c in range(COARSE_CODES)] + [(COARSE_CODES - 1, f) for f in range(1, FINE_BITS + 1)]
    hold = HOLD_CYCLES * STEP_PERIOD
    startup = STARTUP_CYCLES * STEP_PERIOD
    change_times = [startup + 0.3 * STEP_PERIOD + hold * (k + 1) for k in range(len(codes) - 1)]
    stop = startup + hold * len(codes) + 6e-9
    print(f"step run: {len(codes)} codes, {HOLD_CYCLES} cycles each at {1e-6 / STEP_PERIOD:.0f} MHz", flush=True)
    run(env, "line_steps", deck(env, STEP_PERIOD, stop, STEP_PERIOD / 50, codes, change_times, "{vdd}",
                                "line_steps.txt"))
    results = {}
    for edge, (start, stop_edges) in zip(("rise", "fall"), edge_times(env, "line_steps.txt", vdd)):
        delay = edges.paired_delays(start, stop_edges)
        settled = []
        for k in range(len(codes)):
            end = startup + hold * (k + 1) + 0.3 * STEP_PERIOD
            window = (end - MEASURED_CYCLES * STEP_PERIOD, end)
            settled.append(edges.delay_at(start, delay, window, settled=5e-12))
        results[edge] = np.array(settled) * 1e12
    return codes, results


def jitter_run(env, vdd):
    settle_cycles = int(round(JITTER_SETTLE / JITTER_PERIOD))
    stop = JITTER_SETTLE + 1.0 / TONE_FREQUENCY + 3 * JITTER_PERIOD
    step = JITTER_PERIOD / 50
    print(f"jitter run: {stop * 1e9:.0f} ns at {1e-6 / JITTER_PERIOD:.0f} MHz, step {step * 1e12:.0f} ps", flush=True)
    codes = [(COARSE_CODES - 1, FINE_BITS)]
    tone = f"sin({{vdd}} {TONE_PP / 2:g} {TONE_FREQUENCY:g} {JITTER_SETTLE:.4e})"
    run(env, "line_jitter", deck(env, JITTER_PERIOD, stop, step, codes, [], tone, "line_jitter.txt"))
    (start, stop_edges), _ = edge_times(env, "line_jitter.txt", vdd)
    delay = edges.paired_delays(start, stop_edges)
    chosen = (start[: delay.size] >= JITTER_SETTLE) & (start[: delay.size] < JITTER_SETTLE + 1.0 / TONE_FREQUENCY)
    out_times = stop_edges[: delay.size][chosen]
    if out_times.size < 0.95 / (TONE_FREQUENCY * JITTER_PERIOD):
        fail(f"only {out_times.size} output edges in the tone period")
    pp, period = edges.jitter_pp(out_times)
    if abs(period - JITTER_PERIOD) > 1e-13:
        fail(f"output period {period} differs from the clock")
    print(f"jitter: {out_times.size} edges, delay {np.mean(delay[: chosen.size][chosen]) * 1e12:.1f} ps", flush=True)
    return pp * 1e12


def main():
    env = environment()
    os.makedirs(env["SIGNOFF_DIR"], exist_ok=True)
    with open(os.path.join(env["SIGNOFF_DIR"], ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    vdd = float(os.environ.get("SIGNOFF_VDD") or {"tt": 1.8, "ss_hot": 1.71, "ff_cold": 1.89}[env["SIGNOFF_CORNER"]])
    print(f"line bench at {env['SIGNOFF_CORNER']}, vdd {vdd} V", flush=True)

    codes, delays = step_run(env, vdd)
    coarse = slice(0, COARSE_CODES)
    fine = slice(COARSE_CODES - 1, len(codes))
    figures = {}
    coarse_max = []
    fine_span = []
    for edge in ("rise", "fall"):
        d = delays[edge]
        cmax, cmin = edges.worst_steps(d[coarse])
        fmax, fmin = edges.worst_steps(d[fine])
        coarse_max.append(cmax)
        fine_span.append(d[fine][-1] - d[fine][0])
        print(f"{edge}: delay at 0/0 {d[0]:.1f} ps, coarse steps {cmin:.1f} to {cmax:.1f} ps, "
              f"fine steps {fmin:.2f} to {fmax:.2f} ps, fine span {fine_span[-1]:.1f} ps", flush=True)
        print(f"{edge} coarse delays: " + " ".join(f"{x:.1f}" for x in d[coarse]), flush=True)
        print(f"{edge} fine delays: " + " ".join(f"{x:.1f}" for x in d[fine]), flush=True)
        for name, value in (("coarse_step_max_ps", cmax), ("fine_step_max_ps", fmax)):
            figures[name] = max(figures.get(name, -np.inf), value)
        for name, value in (("coarse_step_min_ps", cmin), ("fine_step_min_ps", fmin)):
            figures[name] = min(figures.get(name, np.inf), value)
        for name, value in (("coarse_span_ps", d[COARSE_CODES - 1] - d[0]), ("total_span_ps", d[-1] - d[0])):
            figures[name] = min(figures.get(name, np.inf), value)
    figures["fine_over_coarse"] = min(fine_span) / max(coarse_max)

    figures["supply_jitter_pp_ps"] = jitter_run(env, vdd)

    for name in ("coarse_step_max_ps", "coarse_step_min_ps", "fine_step_max_ps", "fine_step_min_ps",
                 "coarse_span_ps", "total_span_ps", "fine_over_coarse", "supply_jitter_pp_ps"):
        value = figures[name]
        if not np.isfinite(value):
            fail(f"{name} is not finite")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except edges.EdgeError as error:
        fail(str(error))
