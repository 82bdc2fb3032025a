#!/usr/bin/env python3
"""tdc bench (design review R19, A3): the two-step TDC's reading on known delays, in fine steps.

Per sample (architecture.md, Benches), each step a short ngspice run of only the blocks it needs,
the known delays one segment each of one transient:
  1. snapshot run: CLK_IN and CLK_FB from 50 ohm sources (800 MHz, CLK_FB leading by the known
     delay) through rx, the arm gates, coarse_line in TDC mode and the snapshot (saff):
     q -> N, INV (tdcdecode.decode_snapshot);
  2. line run: coarse_line, fine_line and inv_mux at static codes: the delay each code adds over
     CT 0, FT 8 (INV 0), the fine step (FT 16 less FT 0, over 16) and the coarse step at N;
  3. Vernier runs: fine_tdc between REF and FBR, the fine line in the FB path, CLK_FB's source
     shifted by what the line leaves of the known delay at CT N: r1 at FT 8, r2 at the FINE code,
     r3 after the trial carry; counts -> K, M, the final CT and FT (tdcdecode);
  4. a second line run at the final codes: their delay against the known delay, in fine steps.
Only counts (q and fdc bits) pass from a run into the reading; the line runs' delays only place the
Vernier runs' sources and judge the result. Prints error_fine_steps, lsb_ps, fine_step_ps and
coarse_step_ps; exits non-zero on any failed run or unread value.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import edges  # noqa: E402
import tdcdecode as dec  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELLS = ("rx", "arm_gate", "coarse_cell", "fine_line", "saff", "fine_tdc", "inv_mux")
PARENTS = ("analog/coarse_line.spice", "analog/snapshot.spice")
N_CT, N_FT, N_TAP = 28, 16, 54

PERIOD_PS = 1250.0              # 800 MHz
EDGE_PS = 31.0                  # source edges, 0 to 100 %
START_PS = 1500.0               # first CLK_IN edge: CLK_FB's first edge leads it by up to 1.0 ns
# CLK_FB's lead over CLK_IN at the pins. The decoder takes the newest edge (INV 0) where it lies two
# coarse steps or more into the line; 0.10 ns is under two steps at every corner (57 to 170 ps), so
# that delay reads the previous edge (INV 1), the others the newest.
DELAYS_PS = (100.0, 400.0, 700.0, 1000.0)

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
OPTIONS = ".options method=trap klu bypass=1"
# Largest time step of every deck: halving it moves no figure by a tenth of its margin (0.1 fine
# step). Checked once at tt nominal (schematic, the 32-output fine_tdc of branch vernier32 before
# its first commit), errors of the four delays in fine steps:
#   10 ps: -4.091 +0.288 -0.722 +0.398, fine step 16.597 ps, LSB 10.214 ps, 724 s of CPU
#    5 ps: -4.157 +0.259 -0.753 +0.388, fine step 16.618 ps, LSB 10.227 ps, 1269 s of CPU
# (largest move 0.066 step; the same counts but one LSB of one r1, and the same final codes).
# At 20 ps the line's added delays moved by up to 5.5 ps (0.33 fine step) against 10 ps.
MAX_STEP_PS = float(os.environ.get("TDC_MAX_STEP_PS", "10"))

# snapshot: periods a delay is held; q is read after the last REF edge of each
SNAP_PERIODS = 2
SNAP_LEAD_PERIODS = 1
READ_PHASE = 0.75               # of a period after the source edge that clocked the flops
# line run: codes change this far into a period (after a rising input edge); edges are taken from
# SKIP periods after the change plus half a period a coarse cell the select chain opens
CHANGE_PHASE = 0.6
SKIP_PERIODS = 1.3
# edges taken at a held code; the last two must agree within SETTLE_PS, and their mean is its
# delay. With two, FT 16 at CT 0 at ss_hot read 1188.4 then 1191.6 ps after the change from FT 0.
EDGES_TAKEN = 3
SETTLE_PS = 1.0
# inv_mux changes legs through OFF by handshake: its output rested for about three periods at tt
INV_PERIODS = 3
# Upper estimates of the base code's delay (REF to inv_mux's output at CT 0, FT 8) and of a coarse
# step, for the line runs' segment lengths and the pairing of edges (a quarter period either way)
BASE_GUESS_PS = {"tt": 850.0, "ss_hot": 1150.0, "ff_cold": 700.0}
COARSE_GUESS_PS = {"tt": 115.0, "ss_hot": 170.0, "ff_cold": 80.0}
FINE_GUESS_PS = 10.0
# Vernier: periods a case is held. The first FB edge of a case reads apart from the next ones (the
# fine line's new code and the chains' last edges; 3 LSB at tt); its later edges agree.
VERNIER_PERIODS = 3
# fdc is read this long after the last source edge of a case: the flops of the last stages decide up
# to about 0.8 period after it at tt (REF's rx and gate, then the stop chain); before the next REF edge
# reaches the first flop, each flop holds the last or the next-to-last edge of the case
VERNIER_READ = 1.1

SPICE_ERROR = re.compile(r"^\s*(error|fatal)|timestep too small|simulation interrupted", re.I | re.M)
# On the way to the operating point, a singular matrix (inv_mux's node ab at ss_hot) or a failed
# dynamic gmin stepping (the snapshot deck at ff_cold) are warnings when a later method completes
# and the transient starts; a singular matrix in the transient voids the run
SINGULAR = re.compile(r"singular", re.I)
TRANSIENT = "Initial Transient Solution"


class BenchError(RuntimeError):
    pass


def progress(message):
    print(f"tdc: {message}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------- pure helpers (tests/test_tdc.py)

def q_from_flop(k):
    """True where the controller's q[k] is snapshot flop k's q, False where it is its qb.

    As analog/okaskew_tdc.spice wires them: taps 0..26 carry fb at even k and its complement at
    odd k, taps 27..53 its complement at even k and fb at odd k (coarse_line.spice), and each q
    is fb's level at its tap (the decoder's polarity-corrected snapshot)."""
    if not 0 <= k < N_TAP:
        raise ValueError(f"tap {k} outside 0..{N_TAP - 1}")
    return k % 2 == 0 if k <= 26 else k % 2 == 1


def thermometer(code, width):
    """Bits 0..width-1 of a thermometer code: the low code bits set."""
    if not 0 <= code <= width:
        raise ValueError(f"code {code} outside 0..{width}")
    return [1 if i < code else 0 for i in range(width)]


def clock_pwl(rises, period, vdd, edge=EDGE_PS):
    """PWL points (ps, V) of a 50 % clock from its rising edges' starts in ps, starting low.

    Each pulse lasts half a period; a rise must come after the previous fall has ended."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + period / 2
        if rise < points[-1][0] + 1.0:
            raise ValueError(f"edge at {rise:.1f} ps overlaps the previous one")
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    return points


def pwl_text(points):
    return "pwl(" + " ".join(f"{t:.3f}p {v:.4g}" for t, v in points) + ")"


def levels_pwl(levels, times_ps, high, edge=30.0):
    """PWL of a level that takes levels[i] * high from times_ps[i] (the first from 0)."""
    points = [(0.0, levels[0] * high)]
    for when, before, after in zip(times_ps[1:], levels[:-1], levels[1:]):
        if before != after:
            points += [(when, before * high), (when + edge, after * high)]
    return points


def paired_delay(starts, stops, expected, period):
    """Delay of each start edge to the stop edge nearest start + expected, where it is within a
    quarter period of it (else an error: the pairing would be ambiguous)."""
    stops = np.asarray(stops, dtype=float)
    if stops.size == 0:
        raise BenchError("no output edge")
    delays = []
    for start in starts:
        stop = stops[np.argmin(np.abs(stops - start - expected))]
        if abs(stop - start - expected) > period / 4:
            raise BenchError(f"no output edge within a quarter period of {expected:.0f} ps after "
                             f"{start:.0f} ps")
        delays.append(stop - start)
    return np.array(delays)


def needed_delay(known, inv, period):
    """Delay the line must add over CT 0, FT 8 (INV 0) for a CLK_FB lead of known: with INV 1
    the line's falling edge makes CLK_OUT's rise, half a period on."""
    return known + (period / 2 if inv else 0.0)


def residual_shift(known, added, inv, period):
    """CLK_FB source shift in the Vernier runs: where its edge lands against CLK_IN's when the line
    adds `added` over its base for a lead of `known`, as a lead taken between -T/2 and T/2
    (positive: CLK_FB later than CLK_IN's edge... i.e. the source is delayed by it)."""
    shift = added - needed_delay(known, inv, period)
    return shift


# ---------------------------------------------------------------- environment and runs

def environment():
    e = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
        e[name] = os.environ[name]
    e["corner"] = os.environ.get("SIGNOFF_CORNER", "tt")
    e["seed"] = os.environ.get("SIGNOFF_SEED", "")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", open(e["SIGNOFF_HEADER"]).read(), re.M)
        if not match:
            raise BenchError("no SIGNOFF_VDD and no .param vdd in the header")
        vdd = match.group(1)
    e["vdd"] = float(vdd)
    e["dir"] = Path(e["SIGNOFF_DIR"])
    return e


def subcircuit(text, name):
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends\b[^\n]*$", text, re.M | re.I | re.S)
    if not match:
        raise BenchError(f"kit cell {name} not found")
    return match.group(0).strip() + "\n"


def prepare(e):
    """Check the netlist holds every cell; cut the kit cells the decks use from the kit library."""
    text = open(e["SIGNOFF_NETLIST"]).read()
    for cell in CELLS:
        if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.M | re.I):
            raise BenchError(f"subcircuit {cell} is not in {e['SIGNOFF_NETLIST']}")
    width = fdc_width(e)
    if width != dec.N_FDC:
        raise BenchError(f"fine_tdc has {width} outputs; the reading takes {dec.N_FDC} (fdc0..fdc{dec.N_FDC - 1})")
    used = set(re.findall(r"sky130_fd_sc_hd__\w+", text))
    for parent in PARENTS:
        used |= set(re.findall(r"sky130_fd_sc_hd__\w+", (ROOT / parent).read_text()))
    kit = KIT_CELLS.read_text()
    path = e["dir"] / "kit_cells.spice"
    path.write_text("".join(subcircuit(kit, name) for name in sorted(used)))
    e["kit"] = str(path)


CPU = []


def run(e, name, deck, table):
    """Run a deck in its own folder; return its table's time and columns. Records its CPU time."""
    folder = e["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["nice", "-n", "5", "ngspice", "-b", f"{name}.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    CPU.append((name, cpu))
    progress(f"run {name}: {cpu:.1f} s CPU")
    text = (folder / f"{name}.log").read_text(errors="replace")
    bad = SPICE_ERROR.search(text) or SINGULAR.search(text.split(TRANSIENT, 1)[-1])
    operating = text.split(TRANSIENT, 1)[0]
    if TRANSIENT not in text or ("stepping failed" in operating and "stepping completed" not in
                                 operating.rsplit("stepping failed", 1)[-1]):
        bad = bad or re.search(r"stepping failed|singular|$", operating)
    if process.returncode != 0 or bad:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice {name} failed (exit {process.returncode}"
                         f"{', ' + bad.group(0).strip() if bad else ''}):\n{tail}")
    path = folder / table
    if not path.exists():
        raise BenchError(f"{name}: no table {table}")
    data = edges.read_table(path)
    return data


def head(e, title):
    # A sample's header (signoff) holds MC_MM_SWITCH=1 and its seed. By hand, with a nominal header
    # and SIGNOFF_SEED set, mismatch is switched on after it and the seed is set before it: a seed
    # option after the header's own .option seed=1 did not change the draws here.
    lines = [f"* tdc bench: {title}"]
    if e["seed"]:
        lines.append(f".option seed={int(e['seed'])}")
    lines.append(f".include {e['SIGNOFF_HEADER']}")
    if e["seed"]:
        lines.append(".param MC_MM_SWITCH=1")
    lines += [f".include {e['kit']}", f".include {e['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / p}" for p in PARENTS]
    # The supply node is vp, not vdd: with the header's .param vdd, ngspice left a subcircuit
    # instance of 99 nodes or more that is passed a node named vdd with that node at 0 V
    # (the snapshot's 166 ports; seen here with ngspice of this machine).
    lines += [OPTIONS, f"Vsupply vp 0 {e['vdd']}"]
    return lines


def tail(stop_ps, saved, table):
    step = MAX_STEP_PS
    return [
        ".save " + " ".join(f"v({n})" for n in saved),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"tran {step:.3f}p {stop_ps:.1f}p 0 {step:.3f}p",
        f"wrdata {table} " + " ".join(f"v({n})" for n in saved),
        "quit",
        ".endc",
        ".end",
    ]


def pads(inputs):
    """50 ohm sources into the pins with their pad capacitance, and the receivers."""
    lines = []
    for pin, out in inputs:
        lines += [f"R{pin} {pin}_src {pin} 50", f"C{pin}_pad {pin} 0 150f $ pad",
                  f"xrx_{pin} {pin} {out} vp 0 rx"]
    return lines


def ref_fbr(lines_only_gates=False):
    """REF and FBR from ref_in and fb_in through their arm gates (held open), with the snapshot gate's
    twin on fb_in, loaded as okaskew_track loads them. REF's trim on ref_in is left out: both pins
    are driven alike here, where the trim stands for the tree leaf's slower edge on CLK_FB."""
    return [
        "xref_gate ref_in vp ref vp 0 arm_gate",
        "xfbr_gate fb_in vp fbr vp 0 arm_gate",
        "xsnap_twin fb_in 0 snap_twin vp 0 arm_gate",
        "Cw_ref ref 0 10f", "Cw_fbr fbr 0 10f",
        "Cw_ref_in ref_in 0 4f", "Cw_fb_in fb_in 0 4f", "Cw_snap_twin snap_twin 0 5f",
        "* REF's divider and detector, FBR's detector and fb_seen flop: equal estimates, so the",
        "* track's 4 fF trim on FBR (for REF's divider and retiming gates) is left out with them",
        "Cref_rest ref 0 20f $ estimate", "Cfbr_rest fbr 0 20f $ estimate",
    ]


# ---------------------------------------------------------------- 1. snapshot

def snapshot_run(e, delays):
    """q of the snapshot after the last REF edge of each delay's segment: list of 54-bit lists."""
    vdd, T = e["vdd"], PERIOD_PS
    count = SNAP_LEAD_PERIODS + SNAP_PERIODS * len(delays)
    rises = [START_PS + k * T for k in range(count)]
    lead = [delays[0]] * SNAP_LEAD_PERIODS + [d for d in delays for _ in range(SNAP_PERIODS)]
    fb_rises = [r - d for r, d in zip(rises, lead)]
    captures = [rises[SNAP_LEAD_PERIODS + SNAP_PERIODS * (i + 1) - 1] for i in range(len(delays))]
    reads = [capture + READ_PHASE * T for capture in captures]
    stop = reads[-1] + 10.0
    taps = " ".join(f"tap{k}" for k in range(N_TAP))
    qs = [f"q{k}" if q_from_flop(k) else f"nq{k}" for k in range(N_TAP)]
    qbs = [f"nq{k}" if q_from_flop(k) else f"q{k}" for k in range(N_TAP)]
    lines = head(e, "snapshot run")
    lines += [f"Vclk_in clk_in_src 0 {pwl_text(clock_pwl(rises, T, vdd))}",
              f"Vclk_fb clk_fb_src 0 {pwl_text(clock_pwl(fb_rises, T, vdd))}"]
    lines += pads([("clk_in", "ref_in"), ("clk_fb", "fb_in")])
    lines += ref_fbr()
    lines += [
        "* coarse line in TDC mode: CT 0, FBR into cell 1",
        "xline ref cout fbr " + " ".join(["0"] * N_CT) + f" vp {taps} mark vp 0 coarse_line",
        "Ccout cout 0 5f $ fine_line input and wire",
        "Cmark mark 0 5f $ fine_line's carry enable and wire",
        "* snapshot, clocked by its armed gate on ref_in, arm held high: every REF edge samples",
        "* and the last one of each segment is read (arming one edge a segment saved no CPU)",
        f"xsnap ref_in vp {taps} " + " ".join(qs) + " " + " ".join(qbs) + " vp 0 snapshot",
    ]
    saved = [f"q{k}" for k in range(N_TAP)]
    lines += tail(stop, saved, "snap.txt")
    data = run(e, "snapshot", "\n".join(lines) + "\n", "snap.txt")
    t = data["time"] * 1e12
    result = []
    for i, when in enumerate(reads):
        bits, open_bits = read_bits(data, t, [f"q{k}" for k in range(N_TAP)], when, vdd)
        if open_bits:
            # a flop still deciding: the controller takes either level; the reading must not
            # depend on which
            readings = set()
            for k in open_bits:
                for level in (0, 1):
                    trial = list(bits)
                    trial[k] = level
                    try:
                        readings.add(dec.decode_snapshot(trial))
                    except dec.RangeError:
                        readings.add(None)
            if len(readings) > 1:
                raise BenchError(f"snapshot at {when:.0f} ps: undecided q{open_bits} change N or INV")
            progress(f"snapshot at {when:.0f} ps: q{open_bits} undecided, taken at vdd/2; N and INV do not depend on it")
        result.append(bits)
    return result


def read_bits(data, t, names, when, vdd):
    """Levels of the named nodes at time when (ps), at vdd/2, and the indices of those that lie
    within 0.3 vdd of it (a flop still deciding)."""
    index = int(np.searchsorted(t, when))
    if index >= t.size:
        raise BenchError(f"no data at {when:.0f} ps")
    bits, open_bits = [], []
    for k, name in enumerate(names):
        value = data[f"v({name})"][index]
        if abs(value - vdd / 2) < 0.3 * vdd:
            open_bits.append(k)
        bits.append(1 if value > vdd / 2 else 0)
    return bits, open_bits


# ---------------------------------------------------------------- 2. line runs

def line_plan(codes, base_ps):
    """Segments of a line run from codes [(ct, ft, inv, added ps)] in the given order: each
    (ct, ft, inv, expected delay, change time, first taken input edge index, end time), in ps,
    the expected delay base_ps + added.

    Codes change CHANGE_PHASE into a period; an edge is taken from SKIP_PERIODS after the change
    plus half a period for each coarse cell the select chain has to open (two cells a period)."""
    T = PERIOD_PS
    plan, previous_ct, previous_inv = [], 0, 0
    when = START_PS + (1 + CHANGE_PHASE) * T       # the first code is in force from the start
    for index, (ct, ft, inv, added) in enumerate(codes):
        expected = base_ps + added
        opening = max(0, ct - previous_ct) / 2 if index else 0.0
        if inv != previous_inv:
            opening += INV_PERIODS
        first = int(np.ceil((when + (SKIP_PERIODS + opening) * T - START_PS) / T))
        last = first + EDGES_TAKEN - 1
        end = START_PS + last * T + (T / 2 if inv else 0.0) + expected + T / 3
        end = START_PS + (np.ceil((end - START_PS) / T - CHANGE_PHASE) + CHANGE_PHASE) * T
        plan.append((ct, ft, inv, expected, when, first, end))
        when, previous_ct, previous_inv = end, ct, inv
    return plan


def line_run(e, name, codes):
    """Delay from the line's input (REF) to inv_mux's output at each code of codes
    [(ct, ft, inv, added ps)], the first CT 0, FT 8, INV 0 (the base): from a rising input edge for
    INV 0 and a falling one for INV 1 to the output's rise. added is the expected delay over the
    base, which pairs each input edge with its output edge (within a quarter period). Returns
    the delays less the base's, in ps, and the base."""
    if tuple(codes[0][:3]) != (0, 8, 0):
        raise BenchError("a line run starts at its base code")
    vdd, T = e["vdd"], PERIOD_PS
    plan = line_plan(codes, BASE_GUESS_PS.get(e["corner"], max(BASE_GUESS_PS.values())))
    stop = plan[-1][6]
    count = int((stop - START_PS) / T) + 2
    rises = [START_PS + k * T for k in range(count)]
    times = [0.0] + [segment[4] for segment in plan[1:]]
    taps = " ".join(f"tap{k}" for k in range(N_TAP))
    lines = head(e, f"line run {name}")
    lines += [f"Vclk_in clk_in_src 0 {pwl_text(clock_pwl(rises, T, vdd))}"]
    lines += pads([("clk_in", "ref_in")])
    lines += [
        "xref_gate ref_in vp ref vp 0 arm_gate",
        "Cw_ref ref 0 10f", "Cw_ref_in ref_in 0 4f",
        "Cref_rest ref 0 20f $ estimate: divider, detector, fine TDC stop",
        "* lines as okaskew_track joins them: TDC mode off, fb parked, hold low (latches open)",
        "xline ref cout 0 " + " ".join(f"ct{i}" for i in range(N_CT)) + f" 0 {taps} mark vp 0 coarse_line",
        "xfine cout fout " + " ".join(f"ft{i}" for i in range(N_FT)) + " 0 mark vp 0 fine_line",
        "xmux fout inv 0 y vp 0 inv_mux",
        "Cw_cout cout 0 1f", "Cw_mark mark 0 1f", "Cw_fout fout 0 1f",
        "Cy y 0 7f $ out_buf's input and wire",
        "* a snapshot saff input and its wire on each tap",
    ]
    lines += [f"xtapload{k} tap{k} 0 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3" for k in range(N_TAP)]
    for i in range(N_CT):
        levels = [1 if segment[0] > i else 0 for segment in plan]
        lines.append(f"Vct{i} ct{i} 0 {pwl_text(levels_pwl(levels, times, vdd))}")
    for i in range(N_FT):
        levels = [1 if segment[1] > i else 0 for segment in plan]
        lines.append(f"Vft{i} ft{i} 0 {pwl_text(levels_pwl(levels, times, vdd))}")
    lines.append(f"Vinv inv 0 {pwl_text(levels_pwl([segment[2] for segment in plan], times, vdd))}")
    lines += tail(stop, ["ref", "y"], f"{name}.txt")
    data = run(e, name, "\n".join(lines) + "\n", f"{name}.txt")
    t = data["time"] * 1e12
    out = edges.crossings(t, data["v(y)"], vdd / 2, rising=True)
    delays, base = [], None
    for ct, ft, inv, _, _, first, end in plan:
        starts = edges.crossings(t, data["v(ref)"], vdd / 2, rising=not inv)
        nominal = START_PS + first * T + (T / 2 if inv else 0.0)
        taken = [s for s in starts if s >= nominal - T / 4][:EDGES_TAKEN]
        if len(taken) < EDGES_TAKEN:
            raise BenchError(f"{name}: too few input edges at CT {ct} FT {ft} INV {inv}")
        if base is None:
            found = np.array([out[out > s][0] - s if np.any(out > s) else np.inf for s in taken])
            if not np.all(found < T):
                raise BenchError(f"{name}: the base code's delay is not under a period")
        else:
            found = paired_delay(taken, out, base + codes[len(delays)][3], T)
        if taken[-1] + found[-1] > end:
            raise BenchError(f"{name}: CT {ct} FT {ft} INV {inv}: the last edge leaves after its segment")
        if np.ptp(found[-2:]) > SETTLE_PS:
            raise BenchError(f"{name}: CT {ct} FT {ft} INV {inv}: delays {found} not settled")
        if base is None:
            base = float(np.mean(found[-2:]))
        delays.append(float(np.mean(found[-2:])) - base)
    return delays, base


# ---------------------------------------------------------------- 3. Vernier runs

def fdc_width(e):
    """Number of fdc ports of fine_tdc in the netlist."""
    text = open(e["SIGNOFF_NETLIST"]).read()
    match = re.search(r"^\s*\.subckt\s+fine_tdc\s+([^\n]*(?:\n\+[^\n]*)*)", text, re.M | re.I)
    if not match:
        raise BenchError("fine_tdc not in the netlist")
    ports = match.group(1).replace("\n+", " ").split()
    return sum(1 for p in ports if re.fullmatch(r"fdc\d+", p, re.I))


def vernier_run(e, name, cases):
    """fdc bits of the fine TDC for each case (CLK_FB source shift in ps, FT of the FB path's fine
    line): one segment each. REF: CLK_IN's source through a twin fine line held at FT 8, rx and arm
    gate; FBR: CLK_FB's source shifted, through the fine line at FT, rx and arm gate."""
    vdd, T = e["vdd"], PERIOD_PS
    width = fdc_width(e)
    if width != dec.N_FDC:
        raise BenchError(f"fine_tdc has {width} outputs; the reading takes {dec.N_FDC}")
    count = 2 + VERNIER_PERIODS * len(cases)
    rises = [START_PS + k * T for k in range(count)]
    shifts = [cases[0][0]] + [shift for shift, _ in cases for _ in range(VERNIER_PERIODS)]
    fb_rises = [r + s for r, s in zip(rises, shifts)]
    reads = [rises[VERNIER_PERIODS * (i + 1)] + VERNIER_READ * T for i in range(len(cases))]
    # FT changes after the previous case's read, 0.2 period before its first REF edge; with
    # shifts within a quarter period, the case's last FB edge and all its flops see the new code
    changes = [0.0] + [rises[1 + VERNIER_PERIODS * i] - 0.2 * T for i in range(1, len(cases))]
    stop = reads[-1] + 10.0
    fdc = " ".join(f"fdc{i}" for i in range(width))
    lines = head(e, f"Vernier run {name}")
    lines += [f"Vclk_in clk_in_src 0 {pwl_text(clock_pwl(rises, T, vdd))}",
              f"Vclk_fb clk_fb_src 0 {pwl_text(clock_pwl(fb_rises, T, vdd))}",
              "Rclk_in clk_in_src clk_in 50", "Rclk_fb clk_fb_src clk_fb 50",
              "* the fine line in the FB path, and its twin at FT 8 in CLK_IN's",
              "xfine_fb clk_fb fb_pin " + " ".join(f"ft{i}" for i in range(N_FT)) + " 0 0 vp 0 fine_line",
              "xfine_in clk_in in_pin " + " ".join(["vp"] * 8 + ["0"] * 8) + " 0 0 vp 0 fine_line",
              "xrx_in in_pin ref_in vp 0 rx", "xrx_fb fb_pin fb_in vp 0 rx"]
    lines += ref_fbr()
    lines += [f"xtdc fbr ref vp {fdc} vp 0 fine_tdc"]
    for i in range(N_FT):
        levels = [1 if ft > i else 0 for _, ft in cases]
        lines.append(f"Vft{i} ft{i} 0 {pwl_text(levels_pwl(levels, changes, vdd))}")
    lines += tail(stop, [f"fdc{i}" for i in range(width)], f"{name}.txt")
    data = run(e, name, "\n".join(lines) + "\n", f"{name}.txt")
    t = data["time"] * 1e12
    result = []
    for when in reads:
        bits, open_bits = read_bits(data, t, [f"fdc{i}" for i in range(width)], when, vdd)
        if len(open_bits) > 1:
            raise BenchError(f"{name}: fdc{open_bits} undecided at {when:.0f} ps")
        if open_bits:
            # one flop at its flip: the count moves by one either way, as the controller's would
            progress(f"{name}: fdc{open_bits} undecided at {when:.0f} ps, taken at vdd/2")
        result.append(bits)
    return result


# ---------------------------------------------------------------- the reading and its error

def wrap(value, period=PERIOD_PS):
    """value taken into [-T/2, T/2)."""
    return (value + period / 2) % period - period / 2


class Delay:
    """One known delay through the reading: codes, counts and the line's delays."""

    def __init__(self, known):
        self.known = known
        self.n = self.inv = None
        self.range_error = None
        self.codes = {}          # (ct, ft) -> added delay over the base, ps (this delay's INV)

    @property
    def needed(self):
        return (self.known + (PERIOD_PS / 2 if self.inv else 0.0)) % PERIOD_PS


def main():
    started = os.times()
    try:
        e = environment()
        e["dir"].mkdir(parents=True, exist_ok=True)
        prepare(e)
        T = PERIOD_PS
        progress(f"corner {e['corner']}, seed {e['seed'] or 'none (nominal)'}, vdd {e['vdd']}, "
                 f"maximum step {MAX_STEP_PS} ps")
        coarse_guess = COARSE_GUESS_PS.get(e["corner"], max(COARSE_GUESS_PS.values()))
        cases = [Delay(known) for known in DELAYS_PS]

        # 1. snapshot: N and INV
        for case, q in zip(cases, snapshot_run(e, DELAYS_PS)):
            try:
                case.n, case.inv = dec.decode_snapshot(q)
            except dec.RangeError as error:
                case.range_error = f"snapshot: {error}"
                case.n, case.inv = 0, 0
            progress(f"{case.known:.0f} ps: q {''.join(map(str, q))} -> N {case.n}, INV {case.inv}, "
                     f"needed {case.needed:.0f} ps")

        # 2. line run at N, FT 8 for each delay (by INV, then CT upwards: inv_mux changes legs
        # once, and the line opens a few cells a time)
        def line_codes(pairs):
            """Codes [(ct, 8, inv, expected added delay)] for (ct, inv, case) pairs, after the base."""
            codes = [(0, 8, 0, 0.0)]
            for ct, inv in sorted({(ct, inv) for ct, inv, _ in pairs}, key=lambda code: (code[1], code[0])):
                near = min((c for c_ct, c_inv, c in pairs if c_inv == inv), key=lambda c: abs(c.n - ct))
                codes.append((ct, 8, inv, near.needed + (ct - near.n) * coarse_guess))
            return codes

        codes = line_codes([(c.n, c.inv, c) for c in cases])
        added, base = line_run(e, "line_n", codes)
        at_n = {(ct, inv): a for (ct, _, inv, _), a in zip(codes, added)}
        progress(f"line_n: base {base:.1f} ps; added " + ", ".join(
            f"CT {ct} INV {inv} {a:.1f} ps" for (ct, inv), a in at_n.items()))

        # 3. Vernier runs. The FB source is shifted by what the line adds over the needed delay
        # (positive: CLK_FB late, a negative count)
        live = [c for c in cases if c.range_error is None]
        for case in live:
            case.ft_base = dec.FT_RESET
            case.shift_n = wrap(at_n[(case.n, case.inv)] - case.needed)
        counts = vernier_run(e, "r1", [(c.shift_n, c.ft_base) for c in live]) if live else []
        again = []
        for case, bits in zip(live, counts):
            case.c1 = dec.count(bits)
            moved = dec.residue_move(case.c1)
            if moved is not None:
                case.ft_base = moved
                again.append(case)
        if again:
            progress("saturated r1 for " + ", ".join(f"{c.known:.0f} ps (c {c.c1})" for c in again)
                     + ": FT moved, read once more")
            for case, bits in zip(again, vernier_run(e, "r1b", [(c.shift_n, c.ft_base) for c in again])):
                case.c1 = dec.count(bits)
                if dec.saturated(case.c1):
                    case.range_error = f"r1 saturated twice (c {case.c1})"
        live = [c for c in live if c.range_error is None]
        for case in live:
            case.r1 = dec.signed(case.c1)
            case.ft2, case.moved1 = dec.fine(case.ft_base, case.r1)
            # the trial carry depends on N and the FINE code alone
            case.ct_t, case.ft_t, case.s, case.moved2 = dec.trial_carry(case.n, case.ft2)
        # r2 and the line at the trial's coarse codes are independent: run them side by side
        with ThreadPoolExecutor(max_workers=int(os.environ.get("TDC_RUNS_AT_ONCE", "2"))) as pool:
            r2_job = pool.submit(vernier_run, e, "r2", [(c.shift_n, c.ft2) for c in live]) if live else None
            trial_codes = line_codes([(c.ct_t, c.inv, c) for c in live]) if live else None
            line_job = pool.submit(line_run, e, "line_trial", trial_codes) if live else None
            counts = r2_job.result() if live else []
            added_t = line_job.result()[0] if live else []
        at_trial = {(ct, inv): a for (ct, _, inv, _), a in zip(trial_codes or [], added_t)}
        steps = []
        for case, bits in zip(live, counts):
            case.r2 = dec.signed(dec.count(bits))
            case.k8, case.k_err = dec.calibrate_k(case.r1, case.r2, case.moved1)
            case.shift_t = wrap(at_trial[(case.ct_t, case.inv)] - case.needed)
            steps.append(case.s * (at_trial[(case.ct_t, case.inv)] - at_n[(case.n, case.inv)]))
        if not steps:
            raise BenchError("no delay reached the trial carry: the coarse step is not measured")
        coarse_step = float(np.mean(steps))
        counts = vernier_run(e, "r3", [(c.shift_t, c.ft_t) for c in live]) if live else []
        for case, bits in zip(live, counts):
            case.r3 = dec.signed(dec.count(bits))
            case.m, case.m_err = dec.calibrate_m(case.r2, case.r3, case.k8, case.s, case.moved2)
            case.final = dec.correct(case.ct_t, case.ft_t, case.r3, case.k8, case.m)
            progress(f"{case.known:.0f} ps: r1 {case.r1} (FT {case.ft_base}) r2 {case.r2} (FT {case.ft2}) "
                     f"K8 {case.k8}{' CAL_ERR' if case.k_err else ''}, trial CT {case.ct_t} FT {case.ft_t}: "
                     f"r3 {case.r3}, M {case.m}{' CAL_ERR' if case.m_err else ''} -> CT {case.final[0]} "
                     f"FT {case.final[1]}")
        for case in cases:
            if case.range_error is not None:
                # RANGE_ERR: the codes in force stay; their error is what the bench reports
                case.final = (case.n, getattr(case, "ft_base", dec.FT_RESET))
                progress(f"{case.known:.0f} ps: RANGE_ERR ({case.range_error}); codes CT {case.final[0]} "
                         f"FT {case.final[1]} stay")

        # 4. the final codes on the line, and the fine step (FT 16 less FT 0 at CT 0, over 16)
        codes = [(0, 8, 0, 0.0), (0, 0, 0, -8 * FINE_GUESS_PS), (0, 16, 0, 8 * FINE_GUESS_PS)] + sorted(
            {(c.final[0], c.final[1], c.inv, c.needed) for c in cases}, key=lambda code: (code[2], code[0]))
        added, _ = line_run(e, "line_final", codes)
        final = {code[:3]: a for code, a in zip(codes[3:], added[3:])}
        fine_step = (added[2] - added[1]) / dec.FT_MAX
        if not 0 < fine_step < 50:
            raise BenchError(f"fine step {fine_step:.2f} ps")
        progress(f"line_final: fine step {fine_step:.3f} ps, coarse step {coarse_step:.2f} ps")
        errors = []
        for case in cases:
            error = wrap(final[(case.final[0], case.final[1], case.inv)] - case.needed) / fine_step
            errors.append(error)
            progress(f"{case.known:.0f} ps: needed {case.needed:.1f} ps, set "
                     f"{final[(case.final[0], case.final[1], case.inv)]:.1f} ps: error {error:+.3f} fine steps")
        moved = sum(abs(c.moved1) for c in live if c.moved1 and c.r1 != c.r2)
        lsbs = sum(abs(c.r1 - c.r2) for c in live if c.moved1 and c.r1 != c.r2)
        if not moved or not lsbs:
            raise BenchError("no reading moved the fine line: the LSB is not measured")
        lsb = moved * fine_step / lsbs
    except (BenchError, edges.EdgeError, ValueError, OSError) as error:
        progress(f"FAILED: {error}")
        sys.exit(1)
    print(f"error_fine_steps = {max(abs(x) for x in errors):.4f}")
    print(f"lsb_ps = {lsb:.3f}")
    print(f"fine_step_ps = {fine_step:.3f}")
    print(f"coarse_step_ps = {coarse_step:.3f}")
    used = os.times()
    progress("CPU by run: " + ", ".join(f"{name} {cpu:.1f} s" for name, cpu in CPU)
             + f"; in all {sum(cpu for _, cpu in CPU):.1f} s of ngspice, "
             f"{used.user - started.user + used.system - started.system:.1f} s of Python")


if __name__ == "__main__":
    main()
