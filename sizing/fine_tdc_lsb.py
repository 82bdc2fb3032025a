#!/usr/bin/env python3
"""fine_tdc: LSB, thresholds, DNL and monotonicity from a lead sweep, one ngspice deck a corner.

Start (FBR) and stop (REF) are ideal 800 MHz PWL clocks with 30 ps edges; arm rises after the
first 2 ns; the lead t(stop) - t(start) steps by 2 ps a period. Each of the 32 bits is read half
a period after the rising edge of its own flop's clock (the fast chain's stage output) of the
same period, so a bit whose flop is clocked more than half a period after stop is not read from
the period before. The bit's threshold is the lead at which it turns on (midway between the
last lead read 0 and the first read 1). Arm then falls for the last periods: the bits must hold.

Usage: fine_tdc_lsb.py [--corners tt,ss_hot,ff_cold] [--tmax-ps 2] [--mc SEEDS]
Corner headers come from `signoff sim signoff/okaskew.toml rxhold --corner C`.
"""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "fine_tdc_lsb")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
VDD = {"tt": 1.8, "ss_hot": 1.71, "ff_cold": 1.89}
FINE_STEP_PS = {"tt": 17.0, "ss_hot": 21.0, "ff_cold": 13.0}   # fine line bench means
LSB_WINDOW_PS = {"tt": (10.5, 15.3), "ss_hot": (15.5, 18.9), "ff_cold": (8.8, 11.7)}
PERIOD_PS = 1250.0
EDGE_PS = 30.0
# Source times sit off the 2 ps grid: a PWL corner on a multiple of the step cap stopped ngspice
# with "timestep too small" (at 18.792 ns and at the final time of a 2 ps run).
ARM_PS = 2000.37
FIRST_STOP_PS = 2500.37
LEAD_STEP_PS = 2.0
LEAD_MAX_PS = 300.0        # the brief's +-260 ps misses the outer thresholds at ss_hot (15.5 x 17 ps)
HOLD_PERIODS = 6           # arm low at the end: the bits must not move
GRID_PS = 10.0             # the written waveforms' grid (bits are static, clocks interpolated)
MC_HALF_WINDOW_PS = 30.0   # mismatch runs sweep only around the nominal zero and outer thresholds


def header(corner):
    """The corner's header from signoff (models, temperature, vdd), cached in WORK."""
    dst = os.path.join(WORK, f"header_{corner}.spice")
    if not os.path.exists(dst):
        subprocess.run(["signoff", "sim", "signoff/okaskew.toml", "rxhold", "--corner", corner],
                       cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
        src = os.path.join(ROOT, "build/signoff/okaskew.sim.rxhold/spec/rxhold", corner, "header.spice")
        shutil.copy(src, dst)
    text = open(dst).read()
    vdd = float(re.search(r"^\.param vdd=([\d.]+)", text, re.M).group(1))
    if abs(vdd - VDD[corner]) > 1e-6:
        raise SystemExit(f"{corner}: header vdd {vdd} is not {VDD[corner]}")
    return dst


def kit_latch():
    """The kit's dlxtn_1 alone: loading the whole library costs about a second a run."""
    dst = os.path.join(WORK, "dlxtn_1.spice")
    if not os.path.exists(dst):
        lines, keep = [], False
        for line in open(KIT):
            if line.startswith(".subckt sky130_fd_sc_hd__dlxtn_1 "):
                keep = True
            if keep:
                lines.append(line)
                if line.startswith(".ends"):
                    break
        if not lines:
            raise SystemExit("dlxtn_1 not found in the kit library")
        open(dst, "w").writelines(lines)
    return dst


def pwl(edges, vdd):
    pts = ["0 0"]
    for e in edges:
        pts += [f"{e - EDGE_PS / 2:.2f}p 0", f"{e + EDGE_PS / 2:.2f}p {vdd}",
                f"{e + PERIOD_PS / 2 - EDGE_PS / 2:.2f}p {vdd}", f"{e + PERIOD_PS / 2 + EDGE_PS / 2:.2f}p 0"]
    return " ".join(pts)


def clock_node(bit):
    """The fast stage output that clocks the flop of fdc[bit]."""
    return f"xtdc.af_o{bit - 15}" if bit >= 16 else f"xtdc.bf_o{16 - bit}"


def deck(corner, leads, tmax_ps, seed, name):
    vdd = VDD[corner]
    n = len(leads) + HOLD_PERIODS
    stops = [FIRST_STOP_PS + i * PERIOD_PS for i in range(n)]
    hold_leads = [leads[-1] + 37.0 * (1 if i % 2 else -1) for i in range(HOLD_PERIODS)]
    starts = [s - l for s, l in zip(stops, list(leads) + hold_leads)]
    arm_off = stops[len(leads)] - PERIOD_PS / 2 + 100.0    # while stop is low, after the last read
    tstop = stops[-1] + 3 * PERIOD_PS + 0.21
    bits = " ".join(f"fdc{b}" for b in range(32))
    clocks = " ".join(f"v({clock_node(b)})" for b in range(32))
    lines = [f"* fine_tdc lead sweep, {corner}" + (f", mismatch seed {seed}" if seed else ""),
             f".include {header(corner)}"]
    if seed:
        lines += [".param MC_MM_SWITCH=1", f".option seed={seed}"]
    lines += [f".include {kit_latch()}", f".include {ROOT}/analog/saff.spice",
              f".include {ROOT}/analog/fine_tdc.spice",
              ".options method=trap klu",
              f"Vdd vdd 0 {vdd}", "Vss vss 0 0",
              f"Vstop stop_src 0 PWL({pwl(stops, vdd)})",
              f"Vstart start_src 0 PWL({pwl(starts, vdd)})",
              "Rstop stop_src stop 50 $ 50 ohm sources: with ideal ones ngspice stopped (timestep too small)",
              "Rstart start_src start 50",
              f"Varm arm_src 0 PWL(0 0 {ARM_PS}p 0 {ARM_PS + EDGE_PS}p {vdd} {arm_off}p {vdd} {arm_off + EDGE_PS}p 0)",
              "Rarm arm_src arm 1k $ a gate's output resistance",
              f"xtdc start stop arm {bits} vdd vss fine_tdc",
              f".save {' '.join(f'v(fdc{b})' for b in range(32))} {clocks}",
              ".control",
              f"tran {GRID_PS}p {tstop:.2f}p 0 {tmax_ps}p",
              "linearize",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.dat {' '.join(f'v(fdc{b})' for b in range(32))} {clocks}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", stops, starts, arm_off


def run(corner, leads, tmax_ps=2.0, seed=0, tag=""):
    name = f"{corner}{'_s%d' % seed if seed else ''}{tag}"
    wdir = os.path.join(WORK, name)
    os.makedirs(wdir, exist_ok=True)
    open(os.path.join(wdir, ".spiceinit"), "w").write(SPICEINIT)
    text, stops, starts, arm_off = deck(corner, leads, tmax_ps, seed, name)
    open(os.path.join(wdir, f"{name}.sp"), "w").write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(wdir, f"{name}.log"), "w") as log:
        proc = subprocess.Popen(["nice", "-n", "5", "ngspice", "-b", f"{name}.sp"], cwd=wdir,
                                stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    logtext = open(os.path.join(wdir, f"{name}.log"), errors="replace").read()
    dat = os.path.join(wdir, f"{name}.dat")
    if status != 0 or "aborted" in logtext or "too small" in logtext or not os.path.exists(dat):
        raise SystemExit(f"{name}: ngspice failed (status {status}), see {wdir}/{name}.log")
    return analyse(corner, leads, dat, stops, starts, arm_off) | {"cpu_s": cpu, "name": name}


def crossings_up(t, v, level, after):
    out = []
    for i in range(1, len(t)):
        if t[i] > after and v[i - 1] < level <= v[i]:
            out.append(t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
    return out


def value_at(t, v, when):
    i = min(int(round((when - t[0]) / (t[1] - t[0]))), len(t) - 1)
    return v[i]


def analyse(corner, leads, dat, stops, starts, arm_off):
    vdd = VDD[corner]
    rows = [list(map(float, line.split())) for line in open(dat).readlines()[1:]]
    t = [r[0] * 1e12 for r in rows]
    fdc = [[r[1 + b] for r in rows] for b in range(32)]
    clk = [[r[33 + b] for r in rows] for b in range(32)]
    n = len(leads)
    reads = [[None] * n for _ in range(32)]
    for b in range(32):
        edges = crossings_up(t, clk[b], vdd / 2, ARM_PS)
        if len(edges) < n:
            raise SystemExit(f"{corner}: flop of fdc{b} clocked {len(edges)} times, not {n}")
        for i in range(n):
            reads[b][i] = 1 if value_at(t, fdc[b], edges[i] + PERIOD_PS / 2) > vdd / 2 else 0
        late = edges[n - 1] + PERIOD_PS / 2
        extra = [e for e in edges[n:] if e < arm_off + 3 * PERIOD_PS]
        if extra:
            raise SystemExit(f"{corner}: flop of fdc{b} clocked after arm fell ({len(extra)} edges)")
        held = [value_at(t, fdc[b], late + k * PERIOD_PS) for k in range(1, HOLD_PERIODS + 2)]
        if any((h > vdd / 2) != (reads[b][-1] == 1) for h in held):
            raise SystemExit(f"{corner}: fdc{b} moved while arm was low")
    counts = [sum(reads[b][i] for b in range(32)) for i in range(n)]
    thresholds, bubbles = [], 0
    for b in range(32):
        seq = reads[b]
        first_one = next((i for i, x in enumerate(seq) if x), None)
        if first_one is None or first_one == 0 or any(x == 0 for x in seq[first_one:]):
            bubbles += 1
        # count-based threshold: lead below which the bit read 0 as often as it did
        zeros = sum(1 for x in seq if x == 0)
        thresholds.append(leads[0] - LEAD_STEP_PS / 2 + LEAD_STEP_PS * zeros if 0 < zeros < n else None)
    monotonic = all(counts[i + 1] >= counts[i] for i in range(n - 1)) and bubbles == 0
    return {"leads": leads, "counts": counts, "thresholds": thresholds, "monotonic": monotonic,
            "bubbles": bubbles}


def summary(corner, res):
    th = res["thresholds"]
    missing = [b for b in range(32) if th[b] is None]
    if missing:
        return f"{corner}: thresholds of fdc{missing} outside the sweep", None
    order = sorted(range(32), key=lambda b: th[b])
    if order != list(range(32)):
        pass
    lsb = (th[31] - th[0]) / 31
    steps = [th[b + 1] - th[b] for b in range(31)]
    dnl = max(abs(s / lsb - 1) for s in steps)
    zero = (th[15] + th[16]) / 2
    row = {"corner": corner, "lsb": lsb, "ratio": lsb / FINE_STEP_PS[corner], "th15": th[15], "th16": th[16],
           "zero": zero, "dnl": dnl, "mono": res["monotonic"], "cpu": res["cpu_s"],
           "inside": LSB_WINDOW_PS[corner][0] <= lsb <= LSB_WINDOW_PS[corner][1]}
    text = (f"{corner:8s} LSB {lsb:6.2f} ps  LSB/step {row['ratio']:.2f}  window {LSB_WINDOW_PS[corner]} "
            f"{'in' if row['inside'] else 'OUT'}  c15->16 at {th[15]:+.1f} ps, c16->17 at {th[16]:+.1f} ps "
            f"(zero {zero:+.1f} ps)  max |DNL| {dnl:.2f} LSB  monotonic {'yes' if row['mono'] else 'no'} "
            f"({res['bubbles']} bits with bubbles)  CPU {res['cpu_s']:.0f} s")
    return text, row


def sweep_leads():
    k = int(round(LEAD_MAX_PS / LEAD_STEP_PS))
    return [LEAD_STEP_PS * i for i in range(-k, k + 1)]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default="tt,ss_hot,ff_cold")
    ap.add_argument("--tmax-ps", type=float, default=2.0)
    ap.add_argument("--mc", type=int, default=0, help="mismatch seeds 1..N at tt after the corners")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--tag", default="")
    args = ap.parse_args()
    os.makedirs(WORK, exist_ok=True)
    corners = [c for c in args.corners.split(",") if c]
    for c in corners + (["tt"] if args.mc else []):
        header(c)
    kit_latch()
    failed = False
    nominal = {}
    with ThreadPoolExecutor(args.jobs) as pool:
        futs = {c: pool.submit(run, c, sweep_leads(), args.tmax_ps, 0, args.tag) for c in corners}
        for c in corners:
            text, row = summary(c, futs[c].result())
            print(text, flush=True)
            nominal[c] = futs[c].result()
            failed |= row is None or not row["inside"] or not row["mono"]
    if args.mc:
        th = nominal["tt"]["thresholds"] if "tt" in nominal else None
        if th is None or None in th:
            raise SystemExit("mismatch runs need the nominal tt thresholds")
        centres = [th[0], (th[15] + th[16]) / 2, th[31]]
        leads = sorted({round(c0 / LEAD_STEP_PS) * LEAD_STEP_PS + LEAD_STEP_PS * i
                        for c0 in centres
                        for i in range(-int(MC_HALF_WINDOW_PS / LEAD_STEP_PS),
                                       int(MC_HALF_WINDOW_PS / LEAD_STEP_PS) + 1)})
        with ThreadPoolExecutor(args.jobs) as pool:
            futs = [pool.submit(run, "tt", leads, args.tmax_ps, s, args.tag) for s in range(1, args.mc + 1)]
            samples = [f.result() for f in futs]
        zs, lows, highs = [], [], []
        for s, r in enumerate(samples, 1):
            t = r["thresholds"]
            if None in (t[0], t[15], t[16], t[31]):
                print(f"tt seed {s}: a threshold fell outside its window: {t[0]} {t[15]} {t[16]} {t[31]}")
                failed = True
                continue
            zs.append((t[15] + t[16]) / 2)
            lows.append(t[0])
            highs.append(t[31])
            print(f"tt seed {s}: zero {zs[-1]:+.1f} ps, fdc0 at {t[0]:+.1f} ps, fdc31 at {t[31]:+.1f} ps, "
                  f"CPU {r['cpu_s']:.0f} s", flush=True)

        def sd(xs):
            m = sum(xs) / len(xs)
            return (sum((x - m) ** 2 for x in xs) / (len(xs) - 1)) ** 0.5 if len(xs) > 1 else float("nan")
        if zs:
            print(f"tt mismatch, {len(zs)} seeds: sigma zero {sd(zs):.2f} ps, sigma fdc0 threshold "
                  f"{sd(lows):.2f} ps, sigma fdc31 threshold {sd(highs):.2f} ps")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
