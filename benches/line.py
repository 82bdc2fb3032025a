#!/usr/bin/env python3
# Delay line bench
import math
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from deck import ngspice  # noqa: E402
import edges  # noqa: E402
import loopmeasure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COARSE_CELLS = 28
FINE_BITS = 16
TAPS = 54
PERIOD = 1.25e-9
# From the DC start the first edge of each polarity is a few ps off at tt (4.1 ps falling), and the
# next ones are settled to 0.1 ps; the first hold takes its edges after one period.
STARTUP_CYCLES = 1
# Codes change just after a rising input edge, as the controller's do. Edges that enter within
# SKIP periods of a change are not taken: the coarse selects take about a period to settle.
CHANGE_PHASE = 0.6
SKIP = 1.3

# The halving pair (20 against 10 ps at tt) is in the datasheet.
MAX_STEP = float(os.environ.get("LINE_MAX_STEP", "20e-12"))

# The last two edges of each polarity at a held code must agree within this; a code change that
# an edge missed moves it by a whole step (10 ps or more). The simulator's own spread grows with
# the step (2.5 ps at ff_cold at a 20 ps step), so the tolerance follows it.
SETTLE_TOLERANCE = max(2e-12, 0.2 * MAX_STEP)

# nodes the run saves, for where each carry's write lands
WRITE_PROBES = ("xfine.en", "xfine.n1", "xfine.n2")
# every load switch's gates, for when a write is done
GATE_PROBES = tuple(f"xfine.{node}{bit}" for bit in range(FINE_BITS) for node in ("b", "g"))

# Edges of each polarity taken at a held code. After a coarse step at FT 16 the fine line's loaded
# nodes move the delay for about three periods (by up to 16 ps at ss_hot): those holds take three
# edges; the first one's distance from the settled delay at a carry or return is fine_settle_ps.
SWEEP_EDGES = 2
FINE_EDGES = 3
SETTLE_EDGES = 3
SUPPLY_EDGES = 2

# Upper estimates of the delay at codes 0/0, the coarse and the fine step with 4 fF taps (about 8 % over
# the schematic's), which only set how long each code is held; a low one stops the bench.
ESTIMATE = {"tt": (0.48e-9, 0.14e-9, 0.018e-9), "ss_hot": (0.66e-9, 0.19e-9, 0.023e-9),
            "ff_cold": (0.37e-9, 0.115e-9, 0.014e-9)}

# The controller raises hold a controller cycle before a carry and drops it a cycle after.
HOLD_LEAD = 8 * PERIOD
HOLD_LAG = 8 * PERIOD
CARRY_LABELS = ("carry", "return")

# Fine steps in a coarse step (the controller's M) for the carry segments: the ratios the sweep
# measures with the circuits of commit 107f7f4 (carry_ratio). The carries come before CT 14 and 15
# in the one run, so they take these; where the run's own ratio differs, a second run repeats the
# carries with it.
CARRY_RATIO = {"tt": 7, "ss_hot": 9, "ff_cold": 7}

# The tt loop deck read CLK_FB 525 ps after CLK_IN with every code at 0, so the loop locks with
# 725 ps added by the lines (the shorter of the two solutions the decoder may take).
LOCK_ADDED_DELAY = 725e-12

# The tone is 10 mV pp at 1 MHz. Its period (1 us) is 200 times the longest line delay, so every
# edge sees a constant supply: the bench holds the supply at the tone's two extremes in turn.
TONE_PP = 10e-3

# M is the mean coarse step over CT 0 to RATIO_CODES - 1 at FT 0 (where a coarse step is not mixed
# with the fine line's settling), in fine steps.
RATIO_CODES = 16
LAST = COARSE_CELLS - 1
# a middle code and the last that can carry
CARRY_CODES = (13, LAST - 1)


def fail(message):
    print(f"line bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def periods(corner, coarse, fine, count, extra=0, reach=False, first=False):
    """Periods to hold a code: SKIP, count edges of each polarity, and the line's delay (or, with
    reach, the time an edge takes to reach the switched cell). The first hold has no change to
    skip: its edges are taken from STARTUP_CYCLES on."""
    base, coarse_step, fine_step = ESTIMATE[corner]
    if reach:
        # the entry deadline is the estimate itself, so the window must hold count edges of each
        # polarity at any phase: count periods after SKIP
        return math.ceil(SKIP + count + reach_time(corner, coarse) / PERIOD) + extra
    delay = base + coarse * coarse_step + fine * fine_step + 0.1e-9
    return math.ceil((0 if first else SKIP) + 0.65 + (count - 1) + delay / PERIOD) + extra


def reach_time(corner, coarse):
    """Upper estimate of the time from the line's input to cell coarse + 1's input.

    A step up from CT c to c + 1 switches cells c and c + 1 at the first fall of their inputs after
    the change, so an edge that has reached cell c + 1 by the change kept the old path; the bench
    changes a swept code once the taken edges are that far, not once they have left the line. The
    settling check catches an edge that took the new path (a whole coarse step off)."""
    base, coarse_step, _ = ESTIMATE[corner]
    return 0.5 * (base + (coarse + 1) * coarse_step) + 0.1e-9


def plans(corner, ratio=None):
    """Held codes, each (label, coarse, fine, supply offset, edges, periods, reach): reach is the
    time a taken edge needs before the next change (0: it must leave the line).

    "line" is the one run: the fine codes at CT 0, the coarse sweep at FT 0 with a carry and its
    return at each of CARRY_CODES on the way, and the supply steps. "carries" holds the carries
    alone, for a ratio other than the preset one."""
    ratio = CARRY_RATIO[corner] if ratio is None else ratio
    lead, lag = round(HOLD_LEAD / PERIOD) + 1, round(HOLD_LAG / PERIOD) + 1

    def hold(label, coarse, fine, count, offset=0.0, extra=0, least=0, first=False):
        return (label, coarse, fine, offset, count,
                max(least, periods(corner, coarse, fine, count, extra, first=first)), 0.0)

    def swept(coarse):
        """A coarse code at FT 0 followed by the next one up: edges need only reach the switched cell."""
        return ("coarse", coarse, 0, 0.0, SWEEP_EDGES, periods(corner, coarse, 0, SWEEP_EDGES, reach=True),
                reach_time(corner, coarse))

    # Each carry and its return share one hold window: hold rises a controller cycle before the carry
    # and falls a cycle after the return.
    def carry(coarse, extra=0):
        return [hold("step", coarse, FINE_BITS, SETTLE_EDGES, extra=extra, least=lead),
                hold("carry", coarse + 1, FINE_BITS - ratio, SETTLE_EDGES),
                hold("return", coarse, FINE_BITS, SETTLE_EDGES, least=lag)]

    # From the DC start and at each parallel load the line opens only about two cells a period, and
    # closing it loses the edges in flight (and the pairing of edges): codes only go up, but for a
    # carry's return.
    first, second = CARRY_CODES
    line = [hold("fine", 0, FINE_BITS // 2, FINE_EDGES, first=True), hold("fine", 0, FINE_BITS, FINE_EDGES)]
    line += [swept(c) for c in range(first)] + [hold("coarse", first, 0, SWEEP_EDGES)] + carry(first)
    line += [swept(c) for c in range(first + 1, second)] + [hold("coarse", second, 0, SWEEP_EDGES)]
    line += carry(second)
    line.append(hold("coarse", LAST, 0, SWEEP_EDGES))
    line.append(hold("supply_high", LAST, FINE_BITS, SUPPLY_EDGES, TONE_PP / 2, extra=1))
    line.append(hold("supply_low", LAST, FINE_BITS, SUPPLY_EDGES, -TONE_PP / 2))
    carries = carry(first, math.ceil(first / 2))
    carries += carry(second, math.ceil((second - first) / 2))
    return {"line": line, "carries": carries}


def change_times(segments):
    """Start of each segment, in whole periods plus the change phase; the first has the start-up."""
    times = [0.0]
    counts = [STARTUP_CYCLES + segments[0][5]] + [segment[5] for segment in segments[1:]]
    for count in counts[:-1]:
        times.append((math.floor(times[-1] / PERIOD) + count + CHANGE_PHASE) * PERIOD)
    stop = (math.floor(times[-1] / PERIOD) + counts[-1] + CHANGE_PHASE) * PERIOD
    return times, stop


def pwl(levels, times, scale, edge=20e-12):
    points = [f"0 {levels[0] * scale}"]
    for when, before, after in zip(times[1:], levels[:-1], levels[1:]):
        if before != after:
            points.append(f"{when:.5e} {before * scale} {when + edge:.5e} {after * scale}")
    return "pwl(" + " ".join(points) + ")"


def hold_windows(segments, times):
    """hold as the controller drives it: from HOLD_LEAD before the first of a run of carry and return
    segments to HOLD_LAG after the last one's start."""
    windows = []
    for index, segment in enumerate(segments):
        if segment[0] not in CARRY_LABELS:
            continue
        if windows and windows[-1][2] == index - 1:
            windows[-1][1:] = [times[index] + HOLD_LAG, index]
        else:
            windows.append([times[index] - HOLD_LEAD, times[index] + HOLD_LAG, index])
    for rise, fall, last in windows:
        if rise <= 0 or (last + 1 < len(times) and fall >= times[last + 1]):
            raise ValueError(f"hold from {rise:.4g} to {fall:.4g} s does not fit the held codes")
    return [(rise, fall) for rise, fall, _ in windows]


def hold_pwl(segments, times, vdd, edge=20e-12):
    points = ["0 0"]
    for rise, fall in hold_windows(segments, times):
        points.append(f"{rise:.5e} 0 {rise + edge:.5e} {vdd} {fall:.5e} {vdd} {fall + edge:.5e} 0")
    return "pwl(" + " ".join(points) + ")"


def deck(env, vdd, segments, times, stop, table, probes=()):
    ct = " ".join(f"ct{i}" for i in range(COARSE_CELLS))
    ft = " ".join(f"ft{i}" for i in range(FINE_BITS))
    taps = " ".join(f"tap{k}" for k in range(TAPS))
    kit_cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                             "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    supply = [vdd + segment[3] for segment in segments]
    lines = [
        "* delay line bench",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {kit_cells}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {os.path.join(ROOT, 'analog', 'coarse_line.spice')}",
        ".options method=trap klu bypass=1",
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
        f"xcoarse cin cout 0 {ct} 0 {taps} mark vcoarse 0 coarse_line",
        f"xfine cout fout {ft} hold mark vfine 0 fine_line",
        "Cw_cout cout 0 1f",
        "",
        "* snapshot flops on the taps, as the loop deck's",
    ]
    lines += [f"xtap{k} tap{k} 0 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3" for k in range(TAPS)]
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
        levels = [1 if segment[1] > i else 0 for segment in segments]
        lines.append(f"Vct{i} ct{i}_src 0 " + pwl(levels, times, vdd))
        lines.append(f"xbct{i} ct{i}_src 0 0 vdd vdd ct{i} sky130_fd_sc_hd__buf_2")
    for i in range(FINE_BITS):
        levels = [1 if segment[2] > i else 0 for segment in segments]
        lines.append(f"Vft{i} ft{i}_src 0 " + pwl(levels, times, vdd))
        lines.append(f"xbft{i} ft{i}_src 0 0 vdd vdd ft{i} sky130_fd_sc_hd__buf_2")
    lines.append(f"Vhold hold_src 0 {hold_pwl(segments, times, vdd)}")
    lines.append("xbhold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2")
    saved = " ".join(f"v({node})" for node in probes)
    lines += [
        "",
        f".save v(cin) v(fout) v(vcoarse) v(vfine) i(vcoarse) i(vfine) {saved}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"tran {MAX_STEP:.4e} {stop:.5e} 0 {MAX_STEP:.4e}",
        "rusage time",
        f"wrdata {table} v(cin) v(fout) v(vcoarse) v(vfine) i(vcoarse) i(vfine) {saved}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Each ngspice holds about 1.7 GB with the kit's models, and CI runs the three corners beside the
# closed loop, so a second run (the carries alone) waits for the first, and each run holds its
# share of the machine's ngspice memory pool (deck.memory).
LINE_DECK_GB = 2


def start(env, name, text):
    """Write a run's deck in its own folder, with its own start-up file, and run ngspice on it."""
    folder = os.path.join(env["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        code, _ = ngspice(["-b", path], folder, log, LINE_DECK_GB)
    return code


def finish(env, runs):
    """Fail if any of the runs (name: exit code) failed."""
    failures = []
    for name, code in runs.items():
        with open(os.path.join(env["SIGNOFF_DIR"], name, name + ".log")) as handle:
            output = handle.read()
        if code != 0 or "rror" in output.replace("warning", ""):
            errors = [line for line in output.splitlines() if "rror" in line]
            failures.append(f"ngspice {name} exited {code}: " + "; ".join(errors[:3]))
    if failures:
        fail("; ".join(failures))


def after_first_input(start, stop):
    """Output crossings after the first input crossing: from the DC start the output may settle
    through vdd/2 once before any edge has entered (seen at ff_cold, CT 16), which no input made."""
    start = np.asarray(start, dtype=float)
    stop = np.asarray(stop, dtype=float)
    if start.size == 0:
        raise edges.EdgeError("no input edge")
    return stop[stop > start[0]]


def held_delays(start, delay, begin, end, least, reach=0.0):
    """Delays of the edges that enter at or after begin and leave by end or, with a reach, that
    enter by end less the reach."""
    if reach <= 0:
        return edges.held_delays(start, delay, begin, end, least=least)[0]
    start = np.asarray(start, dtype=float)[: len(delay)]
    delay = np.asarray(delay, dtype=float)[: start.size]
    _, chosen = edges.held_delays(start, np.full(start.size, reach), begin, end, least=least)
    return delay[np.isin(start, chosen)]


def measure(table, vdd, segments, times, stop):
    """Settled delay of each held code, and the first taken edge less it, for both edges.

    The settled delay is the mean of the last two edges of each polarity, which must agree within
    SETTLE_TOLERANCE. Also the largest displacement of the edges that leave during a carry or its
    return from the settled delays before and after.
    """
    t = table["time"]
    for column in ("v(cin)", "v(fout)"):
        if column not in table:
            raise edges.EdgeError(f"table lacks {column}")
    ends = list(times[1:]) + [stop]
    result = {}
    # the clock driver inverts, so cin's rising edge is the line's rising input
    for edge, rising in (("rise", True), ("fall", False)):
        start = edges.crossings(t, table["v(cin)"], vdd / 2, rising=rising)
        delay = edges.paired_delays(start, after_first_input(start, edges.crossings(t, table["v(fout)"], vdd / 2,
                                                                                     rising=rising)))
        steady, first, carry = [], [], []
        for index, segment in enumerate(segments):
            begin = STARTUP_CYCLES * PERIOD if index == 0 else times[index] + SKIP * PERIOD
            held = held_delays(start, delay, begin, ends[index], segment[4], segment[6] if len(segment) > 6 else 0.0)
            value = edges.settled(held[-2:], SETTLE_TOLERANCE)
            steady.append(value)
            first.append(held[0] - value)
        for index, segment in enumerate(segments):
            if segment[0] in ("carry", "return"):
                leave = start[: delay.size] + delay
                moved = (leave > times[index]) & (leave <= ends[index])
                carry.append(edges.displacement(delay[moved], steady[index - 1], steady[index]))
        result[edge] = (np.array(steady), np.array(first), np.array(carry))
    return result


def carry_windows(segments, times, stop):
    """(start, stop) of each carry and its return: from the carry's change to the end of the return."""
    ends = list(times[1:]) + [stop]
    windows = []
    for index, segment in enumerate(segments):
        if segment[0] == "carry":
            if index + 1 >= len(segments) or segments[index + 1][0] != "return":
                raise edges.EdgeError(f"carry segment {index} has no return after it")
            windows.append((times[index], ends[index + 1]))
    return windows


interval_deviation = loopmeasure.largest_interval_deviation


def carry_displacement(output_edges, windows, fine_step):
    """Largest CLK_OUT interval deviation from T over the carry windows, both polarities, in fine steps.

    output_edges holds the line output's rising and the falling crossings; a seamless carry moves
    an edge by |coarse step - M fine steps|, an unaligned one by about a coarse step.
    """
    if not (np.isfinite(fine_step) and fine_step > 0):
        raise edges.EdgeError("the fine step must be positive")
    if not windows or len(output_edges) != 2:
        raise edges.EdgeError("no carry window, or not both edge polarities")
    largest = max(interval_deviation(crossings, PERIOD, start, stop)
                  for crossings in output_edges for start, stop in windows)
    return largest / fine_step


def carry_ratio(coarse_delays, fine_span):
    """M as the controller's trial carry finds it: the sweep's mean coarse step in fine steps, rounded.

    coarse_delays holds the delay at each coarse code at FT 0, fine_span the delay from FT 0 to
    FT 16 at CT 0, both in s.
    """
    coarse = np.asarray(coarse_delays, dtype=float)
    if coarse.ndim != 1 or coarse.size < 2 or not np.all(np.isfinite(coarse)):
        raise edges.EdgeError("need two or more finite coarse delays")
    if not (np.isfinite(fine_span) and fine_span > 0):
        raise edges.EdgeError("the fine span must be positive")
    step = (coarse[-1] - coarse[0]) / (coarse.size - 1)
    if step <= 0:
        raise edges.EdgeError("the coarse delays do not grow")
    return int(round(step / (fine_span / FINE_BITS)))


def sweep_ratio(env, vdd, schedule):
    """carry_ratio from the one run (CT 0 to RATIO_CODES - 1 and the fine span), both edge
    polarities averaged."""
    segments, times, stop = schedule["line"]
    table = edges.read_table(os.path.join(env["SIGNOFF_DIR"], "line", "line.txt"))
    measured = measure(table, vdd, segments, times, stop)
    steady = {segment[:3]: np.mean([measured[edge][0][index] for edge in measured])
              for index, segment in enumerate(segments)}
    coarse = [steady[("coarse", c, 0)] for c in range(RATIO_CODES)]
    return carry_ratio(coarse, steady[("fine", 0, FINE_BITS)] - steady[("coarse", 0, 0)])


def write_timing(table, vdd, segments, times, stop):
    """Where each carry's write pulse lands on the fine line's loaded nodes.

    For every carry and return segment: the first rise of the latch enable inside the hold window,
    the last crossing of n2 before it (the last old edge leaving the loaded nodes), the first
    crossing of n1 after it (the first new edge arriving) and the last crossing of a load switch's
    gate within a period of the rise (the write done); the latches must be written between the
    edges. Gives (label, coarse code, rise less the old edge, new edge less the rise, new edge less
    the old, new edge less the write's end), in s.
    """
    for column in ("time",) + tuple(f"v({node})" for node in WRITE_PROBES + GATE_PROBES):
        if column not in table:
            raise edges.EdgeError(f"table lacks {column}")
    t = table["time"]
    en, n1, n2 = (table[f"v({node})"] for node in WRITE_PROBES)
    rises = edges.crossings(t, en, vdd / 2, rising=True)
    falls = edges.crossings(t, en, vdd / 2, rising=False)
    n1_edges = np.sort(np.concatenate([edges.crossings(t, n1, vdd / 2, rising) for rising in (True, False)]))
    n2_edges = np.sort(np.concatenate([edges.crossings(t, n2, vdd / 2, rising) for rising in (True, False)]))
    windows = hold_windows(segments, times)
    ends = list(times[1:]) + [stop]
    result = []
    for index, segment in enumerate(segments):
        if segment[0] not in CARRY_LABELS:
            continue
        held = [(rise, fall) for rise, fall in windows if rise <= times[index] < fall]
        if not held:
            raise edges.EdgeError(f"segment {index} ({segment[0]}) lies outside every hold window")
        low, high = max(times[index], held[0][0] + 0.1e-9), min(ends[index], held[0][1])
        pulse = rises[(rises > low) & (rises < high)]
        if pulse.size == 0:
            raise edges.EdgeError(f"no write pulse in segment {index} ({segment[0]} to {segment[1]}/{segment[2]})")
        rise = pulse[0]
        old = n2_edges[n2_edges < rise]
        new = n1_edges[n1_edges > rise]
        if falls[falls > rise].size == 0 or old.size == 0 or new.size == 0:
            raise edges.EdgeError(f"segment {index}: the write pulse has no end, or no edge before or after it")
        done = [crossing for node in GATE_PROBES for rising in (True, False)
                for crossing in edges.crossings(t, table[f"v({node})"], vdd / 2, rising)
                if rise < crossing < rise + PERIOD]
        if not done:
            raise edges.EdgeError(f"segment {index}: no load switch changed after the write pulse")
        result.append((segment[0], segment[1], rise - old[-1], new[0] - rise, new[0] - old[-1], new[0] - max(done)))
    if not result:
        raise edges.EdgeError("no carry segment to time")
    return result


def smallest_write_margin(timings):
    """Smallest margin over every write, in s: the enable after the last old edge, and the write's end
    before the first new edge."""
    if not timings:
        raise edges.EdgeError("no write timings")
    return float(min(min(timing[2], timing[5]) for timing in timings))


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
    corner = env["SIGNOFF_CORNER"]
    if corner not in ESTIMATE:
        fail(f"no delay estimate for corner {corner}")
    vdd = float(os.environ.get("SIGNOFF_VDD") or {"tt": 1.8, "ss_hot": 1.71, "ff_cold": 1.89}[corner])
    schedule = {}
    wall = time.time()

    def run(name, segments):
        times, stop = change_times(segments)
        schedule[name] = (segments, times, stop)
        print(f"line bench at {corner}, vdd {vdd} V, run {name}: {len(segments)} held codes at "
              f"{1e-6 / PERIOD:.0f} MHz, {stop * 1e9:.0f} ns, maximum step {MAX_STEP * 1e12:g} ps", flush=True)
        probes = WRITE_PROBES + GATE_PROBES if any(segment[0] in CARRY_LABELS for segment in segments) else ()
        finish(env, {name: start(env, name, deck(env, vdd, segments, times, stop, name + ".txt", probes))})

    # The carries must use the ratio the sweep measures, as the controller's trial carry does. The
    # one run takes the preset ratio; a differing measured one repeats the carries in a run of their own.
    run("line", plans(corner)["line"])
    ratio = sweep_ratio(env, vdd, schedule)
    carries_from = "line"
    if ratio != CARRY_RATIO[corner]:
        print(f"the sweep's ratio M {ratio} is not the preset {CARRY_RATIO[corner]}: the carries run again "
              "with it", flush=True)
        run("carries", plans(corner, ratio)["carries"])
        carries_from = "carries"
    usage = os.times()
    print(f"runs took {time.time() - wall:.0f} s wall, {usage.children_user + usage.children_system:.0f} s "
          "of CPU in all", flush=True)

    # every held code by (label, coarse, fine); carry figures from the run with the measured ratio
    delay = {"rise": {}, "fall": {}}
    first = {"rise": {}, "fall": {}}
    carry = {"rise": [], "fall": []}
    power = {}
    carry_edges = []
    write_timings = []
    for name, (segments, times, stop) in schedule.items():
        table = edges.read_table(os.path.join(env["SIGNOFF_DIR"], name, name + ".txt"))
        measured = measure(table, vdd, segments, times, stop)
        carries = name == carries_from
        if carries:
            windows = carry_windows(segments, times, stop)
            timings = write_timing(table, vdd, segments, times, stop)
            write_timings += timings
            for label, code, early, late, window, done in timings:
                direction = "up" if label == "carry" else "down"
                print(f"write, carry {direction} at CT {code}: enable rises {early * 1e12:.1f} ps after the last "
                      f"old edge at n2 and {late * 1e12:.1f} ps before the first new edge at n1 (window "
                      f"{window * 1e12:.1f} ps); written {done * 1e12:.1f} ps before that edge", flush=True)
            output = [edges.crossings(table["time"], table["v(fout)"], vdd / 2, rising) for rising in (True, False)]
            carry_edges.append((output, windows))
        watts = powers(table, segments, times, stop) * 1e3
        for index, (label, coarse, fine) in enumerate(segment[:3] for segment in segments):
            key = (label, coarse, fine)
            if label in ("step",) + CARRY_LABELS and not carries:
                continue
            for edge in measured:
                delay[edge][key] = measured[edge][0][index] * 1e12
                first[edge][key] = measured[edge][1][index] * 1e12
            power[key] = watts[index]
        for edge in measured:
            carry[edge] += list(measured[edge][2] * 1e12) if carries else []

    figures = {}
    fine_spans, coarse_steps = [], []
    sweep_keys = [("coarse", c, 0) for c in range(COARSE_CELLS)]
    fine_keys = {0: ("coarse", 0, 0), FINE_BITS // 2: ("fine", 0, FINE_BITS // 2),
                 FINE_BITS: ("fine", 0, FINE_BITS)}
    # one-cell coarse steps at FT 16; a parallel load is still opening the line at its first edge
    settle_keys = [key for key in delay["rise"] if key[0] in ("carry", "return")]
    for edge in ("rise", "fall"):
        coarse = [delay[edge][key] for key in sweep_keys]
        fine = {f: delay[edge][key] for f, key in fine_keys.items()}
        coarse_step = np.diff(coarse)
        for step in list(coarse_step) + [fine[FINE_BITS] - fine[0]]:
            if abs(step) > PERIOD * 1e12 / 2:
                raise edges.EdgeError(f"{edge}: a step of half a period or more: edges were paired wrongly")
        fine_spans.append(fine[FINE_BITS] - fine[0])
        coarse_steps.append(np.max(coarse_step))
        high = delay[edge][("supply_high", LAST, FINE_BITS)]
        low = delay[edge][("supply_low", LAST, FINE_BITS)]
        # the tone's two extremes sit either side of vdd, equally
        longest = (high + low) / 2
        print(f"{edge}: delay at 0/0 {fine[0]:.1f} ps, at {LAST}/{FINE_BITS} {longest:.1f} ps, coarse steps "
              f"{np.min(coarse_step):.1f} to {np.max(coarse_step):.1f} ps, fine span {fine_spans[-1]:.1f} ps",
              flush=True)
        print(f"{edge} coarse delays (FT 0): " + " ".join(f"{c}:{x:.1f}" for c, x in enumerate(coarse)), flush=True)
        print(f"{edge} fine delays (CT 0): " + " ".join(f"{f}:{x:.1f}" for f, x in fine.items()), flush=True)
        print(f"{edge} first taken edge less the settled delay, coarse sweep: "
              f"{min(first[edge][key] for key in sweep_keys):.1f} to {max(first[edge][key] for key in sweep_keys):.1f}"
              " ps; after coarse steps at FT 16: " + " ".join(f"{key[0]} {key[1]}/{key[2]}:{first[edge][key]:.1f}"
                                                               for key in settle_keys), flush=True)
        print(f"{edge} carry displacements: " + " ".join(f"{x:.1f}" for x in carry[edge]), flush=True)
        maxima = [("coarse_step_max_ps", np.max(coarse_step)), ("carry_error_ps", max(carry[edge])),
                  ("supply_jitter_pp_ps", abs(high - low)),
                  ("fine_settle_ps", edges.largest_distance([first[edge][key] for key in settle_keys]))]
        minima = [("coarse_step_min_ps", np.min(coarse_step)), ("coarse_span_ps", coarse[LAST] - coarse[0]),
                  ("total_span_ps", longest - fine[0])]
        for name, value in maxima:
            figures[name] = max(figures.get(name, -np.inf), value)
        for name, value in minima:
            figures[name] = min(figures.get(name, np.inf), value)
    figures["fine_over_coarse"] = min(fine_spans) / max(coarse_steps)

    # carries: every CLK_OUT interval against T, in the mean fine step
    fine_step = float(np.mean(fine_spans)) / FINE_BITS
    if not carry_edges:
        fail("no run holds a carry")
    try:
        figures["carry_displacement_fine_steps"] = max(carry_displacement(output, windows, fine_step * 1e-12)
                                                       for output, windows in carry_edges)
    except loopmeasure.MeasureError as error:
        fail(f"carry segments: {error}")
    print(f"carry ratio M {ratio} (from the sweep), mean fine step {fine_step:.2f} ps", flush=True)
    figures["write_margin_ps"] = smallest_write_margin(write_timings) * 1e12

    print("coarse power by CT at FT 0, mW: " + " ".join(f"{key[1]}:{power[key][0]:.3f}" for key in sweep_keys),
          flush=True)
    print("fine power by FT at CT 0, mW: " + " ".join(f"{f}:{power[key][1]:.3f}" for f, key in fine_keys.items()),
          flush=True)

    # lock code: the added delay with the fine line at its middle code
    rise = delay["rise"]
    coarse_mean = (rise[sweep_keys[LAST]] - rise[sweep_keys[0]]) / LAST * 1e-12
    fine_half = (rise[fine_keys[FINE_BITS // 2]] - rise[fine_keys[0]]) * 1e-12
    lock_code = int(np.clip(round((LOCK_ADDED_DELAY - fine_half) / coarse_mean), 1, LAST))
    figures["coarse_power_mw"] = power[sweep_keys[lock_code]][0]
    figures["fine_power_mw"] = power[fine_keys[FINE_BITS // 2]][1]
    print(f"power at the lock code CT {lock_code} (FT 0), for {LOCK_ADDED_DELAY * 1e12:.0f} ps added with the "
          f"fine line at FT {FINE_BITS // 2}", flush=True)

    for name in ("coarse_step_max_ps", "coarse_step_min_ps", "coarse_span_ps", "total_span_ps",
                 "fine_over_coarse", "supply_jitter_pp_ps", "fine_settle_ps", "carry_error_ps",
                 "carry_displacement_fine_steps", "write_margin_ps",
                 "coarse_power_mw", "fine_power_mw"):
        value = figures[name]
        if not np.isfinite(value):
            fail(f"{name} is not finite")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except edges.EdgeError as error:
        fail(str(error))
