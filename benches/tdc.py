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
import resource
import subprocess
import sys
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
# Largest time step of each deck: halving it moves no figure by a tenth of its margin (0.1 fine
# step). Check at tt nominal: see the comment at MAX_STEP_NOTE.
MAX_STEP_PS = float(os.environ.get("TDC_MAX_STEP_PS", "10"))
MAX_STEP_NOTE = "not yet checked"

# snapshot: periods a delay is held; q is read after the last REF edge of each
SNAP_PERIODS = 2
SNAP_LEAD_PERIODS = 1
READ_PHASE = 0.75               # of a period after the source edge that clocked the flops
# line run: codes change this far into a period (after a rising input edge); edges are taken from
# SKIP periods after the change plus half a period a coarse cell the select chain opens
CHANGE_PHASE = 0.6
SKIP_PERIODS = 1.3
EDGES_TAKEN = 2
SETTLE_PS = 1.0                 # the taken edges of a held code must agree within this
# Vernier: periods a reading is held
VERNIER_PERIODS = 3

SPICE_ERROR = re.compile(r"^\s*(error|fatal)|singular|timestep too small|simulation interrupted", re.I | re.M)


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
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["nice", "-n", "5", "ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    CPU.append((name, cpu))
    progress(f"run {name}: {cpu:.1f} s CPU")
    text = (folder / f"{name}.log").read_text(errors="replace")
    bad = SPICE_ERROR.search(text)
    if result.returncode != 0 or bad:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice {name} failed (exit {result.returncode}"
                         f"{', ' + bad.group(0).strip() if bad else ''}):\n{tail}")
    path = folder / table
    if not path.exists():
        raise BenchError(f"{name}: no table {table}")
    data = edges.read_table(path)
    return data


def head(e, title):
    lines = [f"* tdc bench: {title}", f".include {e['SIGNOFF_HEADER']}"]
    if e["seed"]:
        lines += [".param MC_MM_SWITCH=1", f".option seed={int(e['seed'])}"]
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
        "Cw_ref ref 0 10f", "Cw_fbr fbr 0 10f", "Ctrim_fbr fbr 0 4f",
        "Cw_ref_in ref_in 0 4f", "Cw_fb_in fb_in 0 4f", "Cw_snap_twin snap_twin 0 5f",
        "* REF's divider, detector and fine TDC stop; FBR's detector, fine TDC start and fb_seen flop",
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
    reads = [rises[SNAP_LEAD_PERIODS + SNAP_PERIODS * (i + 1) - 1] + READ_PHASE * T for i in range(len(delays))]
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
        "* snapshot, clocked by its armed gate on ref_in (arm held high: every REF edge samples)",
        f"xsnap ref_in vp {taps} " + " ".join(qs) + " " + " ".join(qbs) + " vp 0 snapshot",
    ]
    saved = [f"q{k}" for k in range(N_TAP)]
    lines += tail(stop, saved, "snap.txt")
    data = run(e, "snapshot", "\n".join(lines) + "\n", "snap.txt")
    t = data["time"] * 1e12
    result = []
    for i, when in enumerate(reads):
        index = int(np.searchsorted(t, when))
        bits = []
        for k in range(N_TAP):
            value = data[f"v(q{k})"][index]
            if abs(value - vdd / 2) < 0.3 * vdd:
                raise BenchError(f"snapshot q{k} at {value:.3f} V at {when:.0f} ps: not resolved")
            bits.append(1 if value > vdd / 2 else 0)
        result.append(bits)
    return result
