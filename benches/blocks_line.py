"""Line, taps and tree of okaskew at a corner, for the model's fit (the blocks dict's line part).

measure_line(e) returns path_ps, tree_ps, taps_ps and snapshot_clock_ps from five short runs, one
at a time:

- line: the tracking path as the open-loop deck joins it (okaskew_track with the taps' 4 fF loads,
  REF's divider and detector; CLK_OUT on the bench tree's root stage; the blocks it does not read
  as their loads, bench_blocks) at CT 27, FT 0, INV 0, the latches held as a running clock leaves
  them: two edges ahead, then a taken rising and falling edge; each one's arrival at the 54 taps
  gives the path at every CT (coarse_delays). Then TDC mode, where cell 0 turns as at CT 0: CT 0's
  rising and falling edge.
- treein: out_buf and the whole bench tree, every bank load on, behind the line run's mux_y
  replayed: the tree's delay as the line drives it.
- taps: TDC mode as okaskew_tdc has it (the snapshot on the taps, its arm gate on rx(CLK_IN), the
  fine TDC and the detector on REF and FBR, the last two as their input stages): one FBR rising
  edge down the line, then one REF rising edge that clocks the snapshot after the last tap:
  taps_ps and snapshot_clock_ps.
- fine: the fine line, inv_mux and out_buf behind two coarse cells that drive cout as the line's
  last return stages do, 800 MHz, FT 0 to 16 three edges each (fine_plan), then INV 1: the fine
  line's delay at each FT and the inverting leg's difference from the true one.
- tree: the bench tree behind out_buf, 800 MHz, bank and jump loads switched and held two periods;
  its delay with every load on is the treein run's.

path_ps rows: every CT at FT 0, INV 0; FT 1 to 16 at CT 13 (CT 13's path with the fine run's
delay over FT 0); INV 1 at CT 0 and 13 (the line's edge of the other direction and the inverting
leg). By hand, benches/blocks_line_check.py compares them with the steady open-loop deck.
"""
import json
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import deck  # noqa: E402
import edges  # noqa: E402
import standin  # noqa: E402

FREQ = 800e6
PERIOD = 1.0 / FREQ
EDGE = 50e-12                  # 0 to 100 % edges of the 50 ohm sources
LAST = deck.N_CT - 1           # CT 27: every cell passes but the last, which turns
FINE_MAX = deck.N_FT           # FT 16
SWEEP_CT = 13                  # the CT of the FT sweep and of the second INV 1 entry

# Maximum time steps, each deck's own (design review A2). Halving check at tt (schematic, every step
# halved, benches/blocks_line.py with BLOCKS_*_STEP set; 183 s of CPU against 297 s): path_ps moved
# by 1.67 ps at most (CT 27; 1.1 ps at CT 13, 0.6 ps at CT 0 to 2), the fine line's span by 0.27 ps,
# taps_ps by 1.2 ps (tap 53), snapshot_clock_ps by 0.01 ps, the tree's delays by 1.0 ps and its
# jumps by 0.1 ps. That is under the 2 ps the model's fit asks but not under a tenth of it, which
# no step this budget allows reaches: the line and taps decks pass an edge through 54 to 60 NAND
# stages, and the trapezoidal error grows with the stages (about 0.13 ps a stage at 10 ps, 0.03 ps
# at 5 ps). At 10 ps the line deck read CT 27 8 ps late.
LINE_STEP = float(os.environ.get("BLOCKS_LINE_STEP", "5e-12"))
TAPS_STEP = float(os.environ.get("BLOCKS_TAPS_STEP", "5e-12"))
FINE_STEP = float(os.environ.get("BLOCKS_FINE_STEP", "10e-12"))
TREE_STEP = float(os.environ.get("BLOCKS_TREE_STEP", "10e-12"))
# Trap and KLU as deck.OPTIONS. Newton tolerances: abstol and vntol far under the line's milliampere
# and 1.8 V swings; the defaults (1 pA, 1 uV) cost a quarter more CPU and moved no edge by 1 ps.
# Bypass skips a device's evaluation while its voltages and currents stand within the tolerances,
# which in these decks, one edge running through a line at a time, is most devices at most steps:
# it cut the load time of a Newton iteration by about a quarter in the line and taps decks and a
# fifth in the tree deck (tt, side by side). Against the runs without bypass, the line deck read
# CT 27 1.1 ps early at reltol 1e-3 (tt) and 1.3 ps early at 5e-4 (ss_hot, the slowest edges);
# at 2.5e-4 its taps, CT 0 and CT 27 moved by 0.32 ps at most at ss_hot, for 0.87 times the CPU.
# The fine, tree and treein decks pass an edge through a dozen stages, not 54: at 5e-4 the fine
# line's delays moved by 0.38 ps at most and the tree's by 0.15 ps (ss_hot).
OPTIONS = "method=trap klu bypass=1 abstol=1e-10 vntol=1e-5"
RELTOL = {"line": 2.5e-4, "taps": 2.5e-4, "fine": 5e-4, "tree": 5e-4, "treein": 5e-4}
# The fine deck's operating point at ff_cold fails with bypass: source stepping fails, gmin
# stepping "completes" with the fine line's nodes near vdd/2 (skipped device loads), and
# ngspice's transient operating point left FT 0 reading 1.8 ps apart before and after the sweep.
# It runs without bypass there, at the default reltol. (The line deck's did too, until line_ic
# held the taps.) The line deck at another CT (a check by hand, linect) keeps the options of the
# line deck before bypass.
OPTIONS_NO_BYPASS = "method=trap klu bypass=0 abstol=1e-10 vntol=1e-5"
NO_BYPASS = {("fine", "ff_cold"), ("linect", "tt"), ("linect", "ss_hot"), ("linect", "ff_cold")}
# Operating point by deck and corner: at ff_cold dynamic gmin stepping failed on the line deck
# without bypass and true gmin stepping took 2,700 iterations (22 s of CPU), where source stepping
# at once took 800 (linect still does so; it passes on the fine and tree decks); with bypass and
# the taps held (line_ic) dynamic gmin stepping passes there. At tt source stepping fails on the
# line deck, and at ff_cold on the taps deck, where dynamic gmin stepping passes.
SOURCE_STEPPING = {("linect", "ff_cold"), ("fine", "ff_cold"), ("tree", "ff_cold"), ("treein", "ff_cold")}

# Upper estimates by corner (s): CLK_IN to cout at CT 27 (the falling edge must have left the
# coarse line before TDC mode holds its return out), CLK_IN to CLK_OUT at CT 0, CLK_OUT to CLK_FB
# with every bank load on, and FBR to the last tap in TDC mode. They set when each run switches
# and ends; a low one fails the run.
ESTIMATE = {"tt": {"cout27": 3.98e-9, "tdc_settle": 0.35e-9, "path0": 1.12e-9, "tree": 1.05e-9, "fine_change": 0.3e-9, "inv_periods": 5, "tdc_span": 3.30e-9, "snap": 0.42e-9},
            "ss_hot": {"cout27": 5.45e-9, "tdc_settle": 0.45e-9, "path0": 1.5e-9, "tree": 1.5e-9, "fine_change": 0.4e-9, "inv_periods": 7, "tdc_span": 4.35e-9, "snap": 0.62e-9},
            "ff_cold": {"cout27": 3.2e-9, "tdc_settle": 0.3e-9, "path0": 0.95e-9, "tree": 0.82e-9, "fine_change": 0.25e-9, "inv_periods": 4, "tdc_span": 2.6e-9, "snap": 0.36e-9}}

# Memory pool share of each deck (deck.memory rounds up), from max resident sizes at tt (wait4's
# ru_maxrss, as /usr/bin/time): taps 2.3 GB (3.7 GB with okaskew_tdc and the detector whole), line
# 1.75 GB (2.35 GB with them and the bench tree), fine 0.5 GB, tree and treein 0.3 GB
DECK_GB = {"line": 1.8, "linect": 1.8, "treein": 0.3, "taps": 2.4, "fine": 0.6, "tree": 0.3}

KIT_USED = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_16"]


class Runs:
    """The runs of one measure_line call: folder, kit cells, CPU by run."""

    def __init__(self, e):
        self.e = e
        self.dir = Path(e["dir"])
        self.vdd = float(e["vdd"])
        self.corner = e["corner"]
        if self.corner not in ESTIMATE:
            raise deck.BenchError(f"no delay estimates for corner {self.corner}")
        self.estimate = ESTIMATE[self.corner]
        self.kit = kit_cells(e, KIT_USED)
        self.cpu = {}

    def head(self, title):
        lines = [f"* {title}", f".include {self.e['header']}", f".include {self.kit}",
                 f".include {self.e['netlist']}"]
        return lines + [f".include {deck.ROOT / p}" for p in deck.PARENTS]

    def run(self, name, lines, saved, step, stop):
        """Run a deck to stop at a maximum step; return time and the saved nodes' waveforms."""
        kind = re.match(r"[a-z]+", name).group(0)
        lines = list(lines) + [
            f".options {OPTIONS_NO_BYPASS if (kind, self.corner) in NO_BYPASS else f'{OPTIONS} reltol={RELTOL[kind]:g}'}"
            + (" gminsteps=0" if (kind, self.corner) in SOURCE_STEPPING else ""),
            ".save " + " ".join(f"v({n})" for n in saved),
            ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
            f"tran {step:.4e} {stop:.5e} 0 {step:.4e}",
            f"wrdata {name}.txt " + " ".join(f"v({n})" for n in saved),
            "rusage all", "quit", ".endc", ".end"]
        self.dir.mkdir(parents=True, exist_ok=True)
        (self.dir / ".spiceinit").write_text(deck.SPICEINIT)
        (self.dir / f"{name}.sp").write_text("\n".join(lines) + "\n")
        log = self.dir / f"{name}.log"
        with open(log, "w") as handle:
            code, self.cpu[name] = deck.ngspice(["-b", f"{name}.sp"], self.dir, handle, DECK_GB[kind])
        deck.progress(f"run {name}: {self.cpu[name]:.1f} s of CPU")
        text = log.read_text(errors="replace")
        lowered = text.lower()
        if code != 0 or "simulation interrupted" in lowered or "fatal" in lowered or "timestep too small" in lowered:
            tail = "\n".join(text.splitlines()[-20:])
            raise deck.BenchError(f"ngspice failed on {name}.sp (exit {code}):\n{tail}")
        table = edges.read_table(self.dir / f"{name}.txt")
        missing = [n for n in saved if f"v({n.lower()})" not in table]
        if missing:
            raise deck.BenchError(f"{name}: no column for {', '.join(missing[:5])}")
        return table["time"], {n: table[f"v({n.lower()})"] for n in saved}


def cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def kit_cells(e, used):
    """The kit's standard cells that the decks use and the netlist lacks, cut from the kit's
    library into the run folder: the whole library costs seconds of CPU a deck to read."""
    netlist = Path(e["netlist"]).read_text()
    have = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist, re.M | re.I)}
    wanted = set(used)
    for parent in deck.PARENTS:
        wanted |= set(re.findall(r"sky130_fd_sc_hd__\w+", (deck.ROOT / parent).read_text()))
    if not deck.KIT_CELLS.exists():
        raise deck.BenchError(f"kit cells not found: {deck.KIT_CELLS}")
    kit = deck.KIT_CELLS.read_text()
    blocks = []
    for name in sorted(n for n in wanted if n.lower() not in have):
        match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends\b[^\n]*$", kit, re.M | re.I | re.S)
        if not match:
            raise deck.BenchError(f"kit cell {name} not found in {deck.KIT_CELLS}")
        blocks.append(match.group(0).strip() + "\n")
    path = Path(e["dir"]) / "kit_cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* kit cells of the blocks_line decks\n" + "".join(blocks))
    return path


# ---------------------------------------------------------------- pure helpers (tests/test_blocks_line.py)

def pwl(points):
    """ngspice pwl() text from (time s, value V) points; times must increase."""
    times = [t for t, _ in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError("pwl times must increase")
    return "pwl(" + " ".join(f"{t:.5e} {v:.4f}" for t, v in points) + ")"


def clock_points(edges_at, vdd, start_high=False, ramp=EDGE):
    """PWL points of a clock with its edges (0 to 100 % ramps) starting at edges_at, alternating
    from the starting level."""
    level = vdd if start_high else 0.0
    points = [(0.0, level)]
    for when in edges_at:
        if when <= points[-1][0]:
            raise ValueError(f"edge at {when:.4g} s overlaps the previous one")
        level_after = 0.0 if level else vdd
        points += [(when, level), (when + ramp, level_after)]
        level = level_after
    return points


def transitions(t, v, level):
    """Crossings of level in time order: (time, +1 rising or -1 falling)."""
    up = edges.crossings(t, v, level, True)
    down = edges.crossings(t, v, level, False)
    merged = sorted([(float(x), 1) for x in up] + [(float(x), -1) for x in down])
    return merged


def crossings_between(found, start, stop, count, name):
    """Exactly count crossings of found (from transitions) in (start, stop), alternating in
    direction; else the run went wrong."""
    inside = [c for c in found if start < c[0] < stop]
    if len(inside) != count:
        raise deck.BenchError(f"{name}: {len(inside)} crossings between {start * 1e9:.3f} and "
                              f"{stop * 1e9:.3f} ns, expected {count}")
    for a, b in zip(inside, inside[1:]):
        if a[1] == b[1]:
            raise deck.BenchError(f"{name}: two crossings in the same direction")
    return inside


def coarse_delays(start, taps, out):
    """Path delay at every CT from one edge pair at CT 27.

    start: {edge: time of the CLK_IN edge}; taps: {edge: 54 arrival times}; out: {edge: CLK_OUT's
    edge}, for edge "rise" and "fall" (CLK_IN's direction). At CT c (2 to 26) an edge runs the
    same forward cells as at CT 27 to cell c's input (tap c-1), turns in cell c as it turns in
    cell 27 (tap 26 to tap 27: the same cell, the same loads and static inputs), and returns from
    cell c's return node (tap 54-c) as at CT 27. The forward and return parts keep the edge's
    direction (an even number of inversions apart); cell c sees at its input the direction that
    cell 27 sees under the same CLK_IN edge for odd c, the other for even c (the turning edge).
    Two neighbours differ from CT 27's, and each difference is read in the same run, on the
    turning edge:
    - into cell c's input, the stage drives a turning cell (its turn NAND switches a light node):
      tap 25 to 26 less tap 23 to 24 (under 0.1 ps at tt);
    - out of cell c's return node, driven through the turn side (its wider pfet): tap 27 to 28 less
      tap 29 to 30 (-1.4 and -2.2 ps at tt).
    At CT 1 the return node (tap 53) carries the return join's input alone, no dummy NAND, and the
    join follows it: the turn's difference from cell 27's is taken as the return stage's into
    tap 53 against the one into tap 51 (tap 52 to 53 less tap 50 to 51, the CLK_IN edge's), with
    neither of the two above, which moved CT 1 further from the direct run (benches/blocks_line_check.py;
    the report of this bench). Returns {edge: 28 delays, CT 0 left None}.
    """
    other = {"rise": "fall", "fall": "rise"}
    for table in (start, taps, out):
        if set(table) != {"rise", "fall"}:
            raise ValueError("each table needs a rise and a fall entry")
    for edge in ("rise", "fall"):
        if len(taps[edge]) != deck.N_Q or not np.all(np.isfinite(taps[edge])):
            raise ValueError(f"{edge}: need {deck.N_Q} finite tap times")
        if not start[edge] < min(taps[edge]) or not max(taps[edge]) < out[edge]:
            raise ValueError(f"{edge}: tap times not between the CLK_IN edge and CLK_OUT's")

    def step(edge, k):
        return taps[edge][k] - taps[edge][k - 1]

    result = {}
    for edge in ("rise", "fall"):
        delays = [None] * deck.N_CT
        for c in range(1, deck.N_CT):
            turning = edge if c % 2 == 1 else other[edge]
            forward = taps[edge][c - 1] - start[edge]
            back = out[edge] - taps[edge][deck.N_Q - c]
            delays[c] = forward + step(turning, LAST) + back
            if 1 < c < LAST:
                delays[c] += step(turning, LAST - 1) - step(turning, LAST - 3)      # into a turning cell
                delays[c] += step(turning, LAST + 1) - step(turning, LAST + 3)      # out of a turned node
            if c == 1:
                delays[c] += step(edge, deck.N_Q - 1) - step(edge, deck.N_Q - 3)    # tap 53's light load
        result[edge] = delays
    return result


def tap_directions_ok(directions):
    """Tap k's direction alternates with k along the forward and the return path and repeats
    across the turn (taps 26 and 27 are two gates apart)."""
    if len(directions) != deck.N_Q:
        return False
    for k in range(deck.N_Q - 1):
        same = directions[k + 1] == directions[k]
        if same != (k == LAST - 1):
            return False
    return True


def path_entries(coarse, zero, fine, legs):
    """The blocks dict's path_ps rows.

    coarse: {edge: 28 delays at FT 0, INV 0 (CT 0 may be None)}; zero: {edge: CT 0 delay};
    fine: {"rise"/"fall": 17 delays of the fine line, cout to fout, for cout's rising / falling
    edge}; legs: {"rise"/"fall": INV 1's leg less INV 0's, fout to CLK_OUT, for fout's rising /
    falling edge}. Times in s; rows in ps.
    """
    if len(fine["rise"]) != FINE_MAX + 1 or len(fine["fall"]) != FINE_MAX + 1:
        raise ValueError(f"need {FINE_MAX + 1} fine delays a direction")
    rows = []
    base = {edge: [zero[edge]] + list(coarse[edge][1:]) for edge in ("rise", "fall")}

    def row(ct, ft, inv, rise, fall):
        if not (np.isfinite(rise) and np.isfinite(fall)):
            raise ValueError(f"CT {ct} FT {ft} INV {inv}: not finite")
        rows.append({"ct": ct, "ft": ft, "inv": inv, "rise": round(rise * 1e12, 3), "fall": round(fall * 1e12, 3)})

    for ct in range(deck.N_CT):
        row(ct, 0, 0, base["rise"][ct], base["fall"][ct])
    for ft in range(1, FINE_MAX + 1):
        row(SWEEP_CT, ft, 0, base["rise"][SWEEP_CT] + fine["rise"][ft] - fine["rise"][0],
            base["fall"][SWEEP_CT] + fine["fall"][ft] - fine["fall"][0])
    # INV 1: CLK_OUT rises after CLK_IN falls, through the line's falling edge and the inverting leg
    for ct in (0, SWEEP_CT):
        row(ct, 0, 1, base["fall"][ct] + legs["fall"], base["rise"][ct] + legs["rise"])
    return rows


def settled(values, tolerance, name):
    """The last of values, once the last two agree within tolerance."""
    if len(values) < 2:
        raise deck.BenchError(f"{name}: fewer than two edges")
    if abs(values[-1] - values[-2]) > tolerance:
        raise deck.BenchError(f"{name}: not settled ({values[-2] * 1e12:.2f} then {values[-1] * 1e12:.2f} ps)")
    return values[-1]


# ---------------------------------------------------------------- runs

PRESET_RELEASE = 30e-12        # presets let go well before the first edge reaches a latch


def preset(nodes, vdd):
    """Latch states held by switches to the rails through the operating point and released at
    PRESET_RELEASE, as .ic would; .ic made the operating point of the line deck take 64 s of CPU at
    ff_cold and still end near vdd/2 (gmin stepping), a held node takes none. Nodes are subcircuit
    paths (ngspice joins a top-level element to a flattened node by its full name)."""
    lines = [f".model bl_preset sw vt={vdd / 2:.4f} vh=0 ron=100 roff=1e12",
             f"vpreset preset_on 0 {pwl([(0, vdd), (PRESET_RELEASE, vdd), (PRESET_RELEASE + 10e-12, 0)])}"]
    for k, (node, value) in enumerate(nodes.items()):
        lines.append(f"spreset{k} {node} {'vdd_ip' if value > vdd / 2 else '0'} preset_on 0 bl_preset")
    return lines


def supplies():
    return ["vdd_ip vdd_ip 0 {vdd}", "vdd_aux vdd_aux 0 {vdd}", "vdd_tree vdd_tree 0 {vdd}",
            "vhi hi_src 0 {vdd}", "vlo lo_src 0 0"]


def held(codes):
    """Held control levels through kit buffers, as the controller's outputs enter the deck: one
    buffer a level drives every input held at it (the codes do not move)."""
    lines = []
    for level in sorted(set(codes.values())):
        names = [name for name, value in codes.items() if value == level]
        lines.append(f"xb_{level} {level}_src 0 0 vdd_aux vdd_aux {level}_held sky130_fd_sc_hd__buf_2")
        lines += [f"r_{name} {level}_held {name} 1" for name in names]
    return lines


def pin(name, points):
    """A clock pin from a 50 ohm source into the loop deck's 150 fF pad."""
    return [f"v{name} {name}_src 0 {pwl(points)}", f"r{name} {name}_src {name} 50", f"cpad_{name} {name} 0 150f"]


def line_ic(prefix, vdd, ct=LAST):
    """Latches of okaskew_track at code ct, INV 0, with REF and fout low, as a running clock leaves
    them: where a latch is shut at that level its state is set. Along the passing cells the inputs
    alternate from low (cell 0, REF; cell 1, REF through the fb join): cell 0 and the odd cells
    hold their masters (their slaves open), the even cells their slaves. The turning cell is set
    alike to 0; the cells past it have open slaves (their previous select is low). The hold latch's
    second stage passes a low tdc; the mux's flops are set for leg A. (CLK_IN high at the
    operating point would need the arm gates' kit latches set as well: they hold while it is high.)"""
    ic = {}
    for i in range(min(ct, LAST - 1) + 1):
        ic[f"{prefix}.xline.xc{i}.{'xm' if i == 0 or i % 2 else 'xs'}"] = vdd if i < ct else 0.0
    ic[f"{prefix}.xline.hc"] = vdd
    ic.update(mux_preset(f"{prefix}.xmux", 0, False, vdd))
    if ct == LAST:
        # With bypass, the operating point at ff_cold "completed" gmin stepping with every tap, cout
        # and holdb near vdd/2 (skipped device loads). At rest at CT 27 the forward taps alternate
        # from tap 0 low (REF low through cell 0's NAND and the join), tap 27 repeats tap 26 and the
        # return taps alternate on; cout is low, holdb high (tdc low). Held there, the operating
        # point is the run's without bypass (within 0.1 uV).
        for k in range(deck.N_Q):
            ic[f"tap{k}"] = 0.0 if (k % 2 == 0 if k <= LAST - 1 else (k - LAST) % 2 == 0) else vdd
        ic[f"{prefix}.cout"] = 0.0
        ic[f"{prefix}.xline.holdb"] = vdd
    return preset(ic, vdd)


def line_run(r, ct=LAST):
    """The open-loop deck at CT 27: from the operating point a rising and a falling edge that set
    every stage's last two transitions as a running clock does, then the taken rising and falling
    edges. Against the steady 800 MHz deck (benches/blocks_line_check.py) the first edge from the
    operating point read 8 ps late at CT 27 (tt), the second 5 ps; with two ahead the rising edge
    is within 1.1 ps and the falling one within 1.6 ps up to CT 14 and 5.8 ps at CT 27 (a rising
    edge behind them moved each by about 1 ps, either way). Then TDC mode, where cell 0 turns as
    at CT 0, and a rising, a falling and a rising edge, the last two taken (CT 0: within 1.1 ps).
    CLK_OUT carries the bench tree's root stage (bench_blocks); tree_in_run runs the whole tree on
    this run's mux_y. Another ct (for the check of the composition) gives its own delay, not the
    taps'."""
    vdd, est = r.vdd, r.estimate
    first = [0.05e-9 + k * PERIOD / 2 for k in range(4)]
    # tdc's buffer drives every cell and the hold latch: holdb falls about 0.25 ns after the buffer's
    # input (tt) and cell 0's select about 0.45 ns after it; the taken falling edge must have left
    # the coarse line by then
    t_tdc = first[3] + est["cout27"] - 0.15e-9
    t_zero = t_tdc + est["tdc_settle"]
    zero_edges = [t_zero + k * PERIOD / 2 for k in range(3)]
    stop = zero_edges[-1] + est["path0"]
    lines = r.head(f"blocks_line: path at CT {ct}, then CT 0 (TDC mode)")
    lines.append(f".include {bench_blocks(r)}")
    lines += supplies()
    lines += pin("clk_in", clock_points(first + zero_edges, vdd))
    track = deck.track_instance()
    if ct == LAST:
        # cells 1 to 26 pass throughout (checked below): the marker's static stages go (bench_blocks)
        track[0] = track[0].replace(" okaskew_track", " okaskew_track_line")
    lines += track
    lines += root_load(vdd)
    codes = {f"ct{i}": "hi" if i < ct else "lo" for i in range(deck.N_CT)}
    codes.update({name: "lo" for name in deck.bus("ft", deck.N_FT) + ["inv", "off", "fb_clr", "fhold"]})
    lines += held(codes)
    lines += [f"vtdc tdc_src 0 {pwl([(0, 0), (t_tdc, 0), (t_tdc + 20e-12, vdd)])}",
              "xb_tdc tdc_src 0 0 vdd_aux vdd_aux tdc sky130_fd_sc_hd__buf_2"]
    lines += line_ic("xtrack", vdd, ct)
    nodes = {"in": "clk_in", "ref": "ref", "cout": "xtrack.cout", "fout": "xtrack.fout",
             "mux_y": "xtrack.mux_y", "out": "clk_out"}
    selects = ([f"xtrack.xline.p{i}" for i in range(deck.N_CT)]
               + ["xtrack.xmux.en_a", "xtrack.xmux.en_b", "xtrack.xline.holdb"])
    taps = deck.bus("tap", deck.N_Q)
    name = "line" if ct == LAST else f"linect{ct}"
    t, w = r.run(name, lines, list(nodes.values()) + taps + selects, LINE_STEP, stop)

    level = vdd / 2
    # latches as preset: cells 0 to ct-1 pass, ct turns, leg A on, until TDC mode
    for i in range(deck.N_CT):
        if np.any((w[f"xtrack.xline.p{i}"][t < t_tdc] > level) != (i < ct)):
            raise deck.BenchError(f"line run: cell {i}'s select left its preset before TDC mode")
    if not (np.all(w["xtrack.xmux.en_a"] > level) and np.all(w["xtrack.xmux.en_b"] < level)):
        raise deck.BenchError("line run: inv_mux left leg A (INV 0)")
    found = {key: transitions(t, w[node], level) for key, node in nodes.items()}
    pattern = [1, -1, 1, -1, 1, -1, 1]
    pin_edges = crossings_between(found["in"], 0, stop, 7, "CLK_IN")
    if [c[1] for c in pin_edges] != pattern:
        raise deck.BenchError("line run: CLK_IN's edges are not the planned ones")
    start = {"rise": pin_edges[2][0], "fall": pin_edges[3][0]}
    zero_start = {"fall": pin_edges[5][0], "rise": pin_edges[6][0]}
    # each node passes seven edges: CT 27's four, then CT 0's three
    times, zero = {}, {}
    for key in ("ref", "cout", "fout", "mux_y", "out"):
        seven = [c for c in found[key] if c[0] > 0]
        if len(seven) != 7 or [c[1] for c in seven] != pattern or seven[4][0] < t_zero:
            raise deck.BenchError(f"line run: {key}'s edges are not CT {ct}'s and then CT 0's")
        times[key] = {"rise": seven[2][0], "fall": seven[3][0]}
        zero[key] = {"fall": seven[5][0], "rise": seven[6][0]}
        if key == "ref":
            ref_zero = seven[4][0]
    held_out = edges.crossings(t, w["xtrack.xline.holdb"], level, False)
    if held_out.size != 1 or held_out[0] < times["cout"]["fall"]:
        raise deck.BenchError(f"line run: TDC mode held the return out before CT {ct}'s falling edge left it "
                              f"(cout fell at {times['cout']['fall'] * 1e9:.3f} ns): raise ESTIMATE['{r.corner}']['cout27']")
    if np.any(w["xtrack.xline.p0"][t > ref_zero - 0.02e-9] > level):
        raise deck.BenchError(f"line run: cell 0 still passed at REF's CT 0 edges: raise ESTIMATE['{r.corner}']['tdc_settle']")
    out = {edge: times["out"][edge] for edge in ("rise", "fall")}
    result = {"direct": {edge: out[edge] - start[edge] for edge in ("rise", "fall")},
              "mux_y": (t, w["xtrack.mux_y"]), "out_rise": out["rise"]}
    if ct == LAST:
        for i in range(1, LAST):
            if np.any(w[f"xtrack.xline.p{i}"] < level):
                raise deck.BenchError(f"line run: cell {i} closed")
        # CLK_FB rests low (the tree's root stage alone): the taps pass CLK_IN's four CT 27 edges
        arrivals = {"rise": [], "fall": []}
        directions = []
        for k, tap in enumerate(taps):
            four = crossings_between(transitions(t, w[tap], level), 0, stop, 4, f"tap {k}")
            arrivals["rise"].append(four[2][0])
            arrivals["fall"].append(four[3][0])
            directions.append(four[2][1])
        if not tap_directions_ok(directions):
            raise deck.BenchError(f"line run: tap directions {directions} do not alternate as the line's")
        result["coarse"] = coarse_delays(start, arrivals, out)
        result["taps"] = {edge: [a - start[edge] for a in arrivals[edge]] for edge in ("rise", "fall")}
    segments = {}
    for label, first, table in (("ct27", start, times), ("ct0", zero_start, zero)):
        segments[label] = {edge: {key: table[key][edge] - first[edge] for key in table} for edge in ("rise", "fall")}
    result["zero"] = {edge: zero["out"][edge] - zero_start[edge] for edge in ("rise", "fall")}
    result["segments"] = segments
    return result


def root_load(vdd, leaf="clk_fb"):
    """CLK_OUT's load: the bench tree's root stage, every bank load on (bench_blocks). The leaf has
    no driver in the root stage: it rests low."""
    lines = deck.tree_lines(["0"] * 3, [f"{vdd:.3f}"] * deck.N_BANK)
    lines[0] = lines[0].replace(" clk_fb ", f" {leaf} ", 1).replace(" bench_tree", " bench_tree_root")
    return lines + [f"vleaf {leaf} 0 0"]


# The replayed mux_y keeps a point where a straight line from the last one kept would miss the
# waveform by more than this. Every point of a PWL is a breakpoint: with all the line run's points
# (5 ps apart) the replay at tt took 2306 steps for 2.5 ns against 1205, and read the tree 0.35 ps
# faster.
REPLAY_TOLERANCE = 0.2e-3


def thinned(times, values, tolerance):
    """The points of a polyline that keep every dropped point within tolerance of the straight
    line between its kept neighbours (first and last kept)."""
    kept = [0]
    for k in range(1, len(times) - 1):
        a = kept[-1]
        span = slice(a + 1, k + 2)
        line = values[a] + (values[k + 1] - values[a]) * (times[span] - times[a]) / (times[k + 1] - times[a])
        if np.max(np.abs(values[span] - line)) > tolerance:
            kept.append(k)
    kept.append(len(times) - 1)
    return times[kept], values[kept]


def tree_in_run(r, line):
    """The bench tree as the line run drives it: out_buf and the whole tree behind the line run's
    own mux_y, replayed from before its first edge (the tree rests at its operating point until
    then, as in the line run), at the line run's step. The taken rising edge's CLK_OUT to its own
    CLK_FB edge, paired by order (the tree's delay passes a period at ss_hot), the leaf loaded by
    CLK_FB's receiver as in the loop."""
    vdd, est = r.vdd, r.estimate
    t, v = line["mux_y"]
    moves = [c[0] for c in transitions(t, v, vdd / 2)]
    if len(moves) < 4:
        raise deck.BenchError(f"tree_in run: the line run's mux_y has {len(moves)} edges, not CT 27's four")
    t0 = 0.05e-9
    begin = moves[0] - 0.1e-9
    taken = t0 + line["out_rise"] - begin        # the line run's taken CLK_OUT edge, replay time
    stop = taken + est["tree"]
    keep = (t >= begin) & (t <= begin + stop)
    times, values = thinned(np.concatenate(([0.0], t0 + t[keep] - begin)),
                            np.concatenate(([np.interp(begin, t, v)], v[keep])), REPLAY_TOLERANCE)
    pairs = [f"{a:.9e} {b:.6f}" for a, b in zip(times, values)]
    points = "\n+ ".join(" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8))
    lines = r.head("blocks_line: the bench tree behind the line run's mux_y")
    lines.append(f".include {bench_blocks(r)}")
    lines += supplies()
    lines += [f"vmux mux_y 0 pwl({points})", "xout mux_y clk_out vdd_ip 0 out_buf"]
    lines += deck.tree_lines(["0"] * 3, [f"{vdd:.3f}"] * deck.N_BANK)
    # the leaf drives CLK_FB's receiver (about 15 fF): without it the tree read 26 ps faster (tt).
    # okaskew_track as its receiver on CLK_FB, the other pins grounded
    ports = deck.track_instance()[0].split()[1:-1]
    lines.append("xfb_rx " + " ".join(n if n in ("clk_fb", "vdd_ip") else "0" for n in ports) + " okaskew_track_fbin")
    tr, wr = r.run("treein", lines, ["clk_out", "clk_fb"], LINE_STEP, stop)
    out_rises = edges.crossings(tr, wr["clk_out"], vdd / 2, True)
    fb_rises = edges.crossings(tr, wr["clk_fb"], vdd / 2, True)
    if out_rises.size < 2 or fb_rises.size < 2:
        raise deck.BenchError(f"tree_in run: {out_rises.size} CLK_OUT and {fb_rises.size} CLK_FB rising edges "
                              f"by {stop * 1e9:.3f} ns: raise ESTIMATE['{r.corner}']['tree']")
    # the replay's CLK_OUT behind the whole tree against the line run's behind its root stage
    if abs(out_rises[1] - taken) > 0.5e-12:
        raise deck.BenchError(f"tree_in run: CLK_OUT rises {(out_rises[1] - taken) * 1e12:.2f} ps from the line run's")
    delay = fb_rises[1] - out_rises[1]
    if not 0.2e-9 < delay < 3e-9:
        raise deck.BenchError(f"tree_in run: the tree's delay reads {delay * 1e12:.0f} ps")
    return {"tree_in_deck": float(delay), "out_shift": float(out_rises[1] - taken)}


def subckt_lines(source, name):
    """The lines of subcircuit name in analog/source, continuations joined."""
    text = (deck.ROOT / "analog" / source).read_text()
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b", text, re.M | re.S | re.I)
    if not match:
        raise deck.BenchError(f"{name} not found in analog/{source}")
    return match.group(0).replace("\n+", " ").splitlines()


def renamed(lines, name, models, instances=None):
    """Subcircuit lines under a new name, instances of the models given (or the instances named)
    turned to their stand-ins."""
    instances = instances or {}
    out = [lines[0].replace(lines[0].split()[1], name, 1)]
    for line in lines[1:]:
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("x") and (words[-1] in models or words[0] in instances):
            body, _, comment = line.partition("$")
            head, _, _ = body.rstrip().rpartition(" ")
            line = f"{head} {instances.get(words[0]) or models[words[-1]]}" + (f" ${comment}" if comment else "")
        out.append(line)
    return out


def line_held(lines):
    """coarse_line's lines less the carry marker's stages 1 to 26, mk1 tied high.

    The marker copies the return path: mk<j> = nand(p<j>, mk<j+1>), driven by the selects alone.
    With cells 1 to 26 passing throughout a run (p1 to p26 high, which each run checks), stages 26
    to 1 rest at alternate levels, mk1 high, and their gates are static loads on static selects:
    179 transistors and 26 MIM capacitors that do not move. Stage 0 (p0 turns with TDC mode) and
    mark's stage stay."""
    stage = re.compile(r"\s*(x(mk|md|mc)|cw_(mk|md))(\d+)(_|\s)", re.I)
    kept, dropped = [], 0
    for line in lines:
        match = stage.match(line)
        if match and int(match.group(4)) >= 1:
            dropped += not line.lstrip().lower().startswith("cw_")
            continue
        if not line.lstrip().startswith((".", "*")):
            body, _, comment = line.partition("$")
            line = re.sub(r"(?<=\s)mk1(?=\s|$)", "vdd", body) + (f"${comment}" if comment else "")
        kept.append(line)
    left = " ".join(x.split("$")[0] for x in kept[1:] if not x.lstrip().startswith("*"))
    if dropped != 205 or re.search(r"\b(mk[1-9]\d*|md[1-9]\d*)(_m)?\b", left):
        raise deck.BenchError(f"coarse_line's carry marker is no longer the 205 elements of stages 1 to 26 "
                              f"that line_held drops ({dropped} found)")
    return kept


def bench_blocks(r):
    """Bench variants of okaskew_track, okaskew_tdc and the bench tree, in one file of the run
    folder. Each block whose outputs a run does not read keeps the load it puts on the timed nets:
    - okaskew_track_line (line run): the carry marker's static stages go (line_held, 179
      transistors); window_pd (268 transistors, on REF and FBR) and fb_seen's kit flop (28, on
      FBR) keep their input stages, the gates behind them as capacitors (benches/standin.py): 12
      and 2 transistors.
    - okaskew_track_tdc (taps run): as okaskew_track_line, less the fine line, mux and output
      buffer (TDC mode holds cout static but for REF's edges, which need no CLK_OUT); cout and
      mark keep the fine line's input loads as estimates.
    - okaskew_tdc_taps (taps run): the snapshot whole (its flops load the taps, and its clock is
      read); the fine TDC (1442 transistors on REF and FBR, held disarmed) keeps its input stage:
      44 transistors.
    - bench_tree_root (line run): the bench tree (400 transistors) as its root stage on CLK_OUT, 5
      transistors; tree_in_run runs the whole tree on the line run's mux_y, its leaf loaded by
      okaskew_track's input stage on CLK_FB (okaskew_track_fbin: the receiver, 8 transistors).
    The taps run holds 3003 transistors where okaskew_track and okaskew_tdc hold 5280, the line run
    2270 where okaskew_track and the bench tree hold 3126."""
    lib = standin.project_library(deck.ROOT, deck.KIT_CELLS, deck.ROOT / "benches/tree.spice")
    text = ["* bench variants of the blocks_line runs (benches/blocks_line.py, bench_blocks)"]
    for name, inputs, new_name in (("window_pd", ("ref", "fb"), "window_pd_inputs"),
                                   ("fine_tdc", ("start", "stop"), "fine_tdc_inputs"),
                                   ("sky130_fd_sc_hd__dfrtp_1", ("CLK",), "sky130_fd_sc_hd__dfrtp_1_inputs"),
                                   ("bench_tree", ("root",), "bench_tree_root"),
                                   ("sky130_fd_sc_hd__clkbuf_16", ("A",), "sky130_fd_sc_hd__clkbuf_16_inputs"),
                                   ("okaskew_track", ("clk_fb",), "okaskew_track_fbin")):
        stage, _ = standin.input_stage(lib, name, inputs, new_name, reason="its outputs are not read in these runs")
        text.append(stage)
    text += ["* coarse_line, the carry marker's static stages left out"]
    text += renamed(line_held(subckt_lines("coarse_line.spice", "coarse_line")), "coarse_line_held", {}) + [""]
    track = subckt_lines("okaskew_track.spice", "okaskew_track")
    models = {"coarse_line": "coarse_line_held", "window_pd": "window_pd_inputs"}
    loads = {"xfbseen": "sky130_fd_sc_hd__dfrtp_1_inputs"}
    text += ["* okaskew_track with the held marker and the input stages of the detector and fb_seen's flop"]
    text += renamed(track, "okaskew_track_line", models, loads) + [""]
    dropped = ("fine_line", "inv_mux", "out_buf")
    kept, gone = [], set()
    for x in track:
        words = x.split("$")[0].split()
        if words and words[0].lower().startswith("x") and words[-1] in dropped:
            gone |= set(words[1:-1])
            continue
        # wires that only the dropped blocks joined (fout, mux_y) would float
        if words and words[0].lower().startswith("cw_") and words[1] in ("fout", "mux_y"):
            continue
        kept.append(x)
    if not {"cout", "mark"} <= gone:
        raise deck.BenchError("okaskew_track's fine line no longer joins cout and mark")
    kept.insert(-1, "Cfine_in cout vss 3f $ fine line's two input inverters, estimate")
    kept.insert(-1, "Cfine_mark mark vss 4f $ fine line's carry enable input, estimate")
    text += ["* okaskew_track_line without fine line, mux and output buffer"]
    text += renamed(kept, "okaskew_track_tdc", models, loads) + [""]
    text += ["* okaskew_tdc with the fine TDC's input stage"]
    text += renamed(subckt_lines("okaskew_tdc.spice", "okaskew_tdc"), "okaskew_tdc_taps",
                    {"fine_tdc": "fine_tdc_inputs"})
    path = r.dir / "bench_blocks.spice"
    path.write_text("\n".join(text) + "\n")
    return path


def taps_preset(prefix, vdd):
    """TDC mode with REF and FBR low: every even cell from 2 has its slave shut (its input high,
    the previous cell passing) and passes; the rest take their state through open slaves. Entering
    TDC mode from CT 0 instead ripples down the line for about 1.3 ns at tt (tdc's buffer drives
    every cell), which costs about as much as the operating point with these nodes set; .nodeset
    left cell 2 shut at ss_hot."""
    return preset({f"{prefix}.xline.xc{i}.xs": vdd for i in range(2, LAST, 2)}, vdd)


def taps_run(r, repeat=False):
    """TDC mode, preset, then one FBR rising edge down the line (with repeat, a rising, a falling and
    a rising edge T/2 apart, the last one taken), and one REF rising edge (the snapshot's clock)
    timed to reach the flops just after the edge has reached the last tap."""
    vdd, est = r.vdd, r.estimate
    fb_edges = [0.05e-9 + k * PERIOD / 2 for k in range(3 if repeat else 1)]
    # CLK_FB to FBR and CLK_IN to the snapshot clock are about equal (0.28 and 0.33 ns at tt)
    t_ref = fb_edges[-1] + est["tdc_span"] + 0.02e-9
    stop = t_ref + est["snap"]
    blocks = bench_blocks(r)
    lines = r.head("blocks_line: taps in TDC mode, snapshot clock")
    lines.append(f".include {blocks}")
    lines += supplies()
    lines += pin("clk_in", clock_points([t_ref], vdd))
    lines += pin("clk_fb", clock_points(fb_edges, vdd))
    taps = deck.bus("tap", deck.N_Q)
    ports = (["clk_in", "clk_fb", "0", "clk_ctl", "ref", "ref_in", "fbr", "fb_seen", "fe", "fl", "ce", "cl"]
             + taps + deck.bus("ct", deck.N_CT) + ["0"] * deck.N_FT + ["0", "0", "tdc", "fb_clr", "0", "vdd_ip", "0"])
    lines.append("xtrack " + " ".join(ports) + " okaskew_track_tdc")
    lines.append("xtdc ref ref_in fbr arm_c arm_f " + " ".join(taps) + " " + " ".join(deck.bus("q", deck.N_Q))
                 + " " + " ".join(deck.bus("fdc", deck.N_FDC)) + " vdd_ip 0 okaskew_tdc_taps")
    codes = {f"ct{i}": "lo" for i in range(deck.N_CT)}
    codes.update({"fb_clr": "lo", "arm_c": "hi", "arm_f": "lo", "tdc": "hi"})
    lines += held(codes)
    lines += taps_preset("xtrack", vdd)
    selects = [f"xtrack.xline.p{i}" for i in range(deck.N_CT)]
    saved = ["clk_in", "clk_fb", "ref", "fbr", "xtdc.xsnap.snap_clk"] + taps + selects
    name = "taps_repeat" if repeat else "taps"
    t, w = r.run(name, lines, saved, TAPS_STEP, stop)
    level = vdd / 2
    for i in range(deck.N_CT):
        want = 0 < i < LAST
        if np.any((w[f"xtrack.xline.p{i}"] > level) != want):
            raise deck.BenchError(f"taps run: cell {i}'s select is not TDC mode's throughout")
    found = {n: transitions(t, w[n], level) for n in saved}
    fbr_all = crossings_between(found["fbr"], 0, t_ref, len(fb_edges), "FBR")
    fbr = fbr_all[-1]
    if fbr[1] != 1:
        raise deck.BenchError("taps run: FBR does not rise")
    clocks = [c for c in found["xtdc.xsnap.snap_clk"] if c[0] > t_ref]
    if len(clocks) != 1:
        raise deck.BenchError(f"taps run: {len(clocks)} snapshot clock edges after REF's: raise ESTIMATE['{r.corner}']['snap']")
    clock = clocks[0]
    arrivals, directions = [], []
    for k, tap in enumerate(taps):
        if len([c for c in found[tap] if c[0] < fbr[0]]) != len(fb_edges) - 1:
            raise deck.BenchError(f"taps run: tap {k} moved before FBR's edges")
        arrival = crossings_between(found[tap], fbr[0], stop, 1, f"tap {k} in TDC mode")[0]
        if arrival[0] > clock[0]:
            raise deck.BenchError(f"taps run: tap {k} moved after the snapshot's clock: raise "
                                  f"ESTIMATE['{r.corner}']['tdc_span']")
        arrivals.append(arrival[0] - fbr[0])
        directions.append(arrival[1])
    if not tap_directions_ok(directions) or directions[0] != 1:
        raise deck.BenchError(f"taps run: tap directions {directions} are not FBR's along the line")
    ref = crossings_between(found["ref"], t_ref, stop, 1, "REF")[0]
    if ref[1] != 1 or clock[1] != 1:
        raise deck.BenchError("taps run: REF or the snapshot clock does not rise")
    pins = {"in": crossings_between(found["clk_in"], t_ref - 0.1e-9, stop, 1, "CLK_IN")[0][0],
            "fb": crossings_between(found["clk_fb"], 0, t_ref, len(fb_edges), "CLK_FB")[-1][0]}
    return {"taps": arrivals, "snapshot_clock": clock[0] - ref[0],
            "ref_from_pin": ref[0] - pins["in"], "fbr_from_pin": fbr[0] - pins["fb"],
            "clock_from_pin": clock[0] - pins["in"], "clock_after_last_tap": clock[0] - fbr[0] - arrivals[-1]}


def mux_preset(prefix, inv, out_high, vdd):
    """inv_mux's four flops as a running clock leaves them with leg A (INV 0) or B (INV 1) on; fout
    at rest high or low. Each leg's flops are clocked by its own phase of fout (A by ab, B by at):
    the shut latch of each flop is set (master while its clock is high, slave while it is low)."""
    on, off = ("a", "b") if inv == 0 else ("b", "a")
    clock_high = {"a": not out_high, "b": out_high}          # ab = not fout, at = fout
    preset = {}
    for leg, active in ((on, True), (off, False)):
        for flop in ("1", "2"):
            if clock_high[leg]:
                preset[f"{prefix}.f{leg}{flop}_m"] = vdd if active else 0.0
            else:
                preset[f"{prefix}.f{leg}{flop}_s"] = 0.0 if active else vdd
    return preset


def fine_plan(inv_periods):
    """(FT, INV, measured) for each edge of the source (two a period). The first edge after a code
    change reads apart (by up to 4 ps on a falling edge at FT 16, tt: the new load's switch is
    still settling), the next ones within 0.2 ps: each code holds three edges and the last two, a
    rising and a falling one, are taken. INV 0 from the preset: FT 0, 1 to 16, and 0 again (five
    edges, the last two taken); then
    INV 1 at FT 0 once the mux has changed legs (its flops hand over in a few periods), the last two
    periods taken. The fine line's falling edge reads 1.4 ps later with leg B on than with leg A
    (tt), so each INV's figures come from edges with that leg settled."""
    plan = [(0, 0, False), (0, 0, False), (0, 0, True), (0, 0, True)]
    for ft in range(1, FINE_MAX + 1):
        plan += [(ft, 0, False), (ft, 0, True), (ft, 0, True)]
    # back to FT 0: sixteen loads let go at once settle slower (1.7 ps off on the second edge at ss_hot)
    plan += [(0, 0, False)] * 3 + [(0, 0, True)] * 2
    if len(plan) % 2:
        plan.append((0, 0, False))
    plan += [(0, 1, False)] * (2 * inv_periods) + [(0, 1, True)] * 4
    return plan


def fine_run(r):
    """The fine line, inv_mux and out_buf behind two coarse cells that drive cout as the line's
    last return stage does (a turning cell into a passing cell's return input), 800 MHz, codes
    changed while n1 and n2 rest (fine_plan)."""
    vdd = r.vdd
    plan = fine_plan(r.estimate["inv_periods"])
    t0 = 0.05e-9
    source = [t0 + k * PERIOD / 2 for k in range(len(plan))]
    stop = source[-1] + PERIOD     # the last edge through the fine line, mux and buffer
    # a code changes while its first edge (not taken) runs through the fine line: after the last
    # taken edge of the code before has left n2 (FT 16 loads it most; cout lags the source by
    # 0.26 ns at tt) and well before the second edge reaches n1; the buffer and the latch take
    # about 0.17 ns
    change = [0.0] + [when + r.estimate["fine_change"] for when in source[1:]]
    lines = r.head("blocks_line: fine line and mux legs")
    lines.append(f".include {bench_blocks(r)}")
    lines += supplies()
    lines += [f"vclk clk_src 0 {pwl(clock_points(source, vdd))}", "rclk clk_src clk_in 50",
              "xdrv clk_in 0 0 vdd_aux vdd_aux fin1 sky130_fd_sc_hd__buf_2",
              "xfin1_load fin1 0 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 $ a tap's load, as on a cell input",
              "Cw_fin1 fin1 0 1f",
              "* turning cell (as cell c at CT c) into a passing cell's return input (as rj into cell 0)",
              "xd1 fin1 fout1 vdd_ip r1 t1 t1 ct_lo tdc_lo 0 p0 p1 vdd_ip 0 coarse_cell",
              "xd0 fin0 fout0 r1 cout t0 t0 ct_hi tdc_lo 0 vdd_ip p0 vdd_ip 0 coarse_cell",
              "Cw_fout1 fout1 0 1f", "Cw_fout0 fout0 0 1f", "Cw_p1 p1 0 1f", "Cw_p0 p0 0 1f", "Cw_r1 r1 0 0.5f",
              "Cw_t1 t1 0 1f", "Cw_t0 t0 0 1f",
              "xfine cout fout " + " ".join(deck.bus("ft", deck.N_FT)) + " fhold mark vdd_ip 0 fine_line",
              "xmux fout inv off mux_y vdd_ip 0 inv_mux",
              "xout mux_y clk_out vdd_ip 0 out_buf",
              "Cw_cout cout 0 1f", "Cw_mark mark 0 1f", "Cw_fout fout 0 1f", "Cw_mux_y mux_y 0 1f",
              "* CLK_OUT: an earlier bench tree's root buffer, clkbuf_16, as its input stage (8 of 40 transistors)",
              "xroot clk_out 0 0 vdd_tree vdd_tree root_y sky130_fd_sc_hd__clkbuf_16_inputs"]
    lines += held({"ct_lo": "lo", "tdc_lo": "lo", "fin0": "lo", "ct_hi": "hi", "fhold": "lo", "mark": "lo", "off": "lo"})
    for name, values in [(f"ft{i}", [int(i < ft) for ft, _, _ in plan]) for i in range(deck.N_FT)] + \
                        [("inv", [inv for _, inv, _ in plan])]:
        points = [(0.0, values[0] * vdd)]
        for k in range(1, len(plan)):
            if values[k] != values[k - 1]:
                points += [(change[k], values[k - 1] * vdd), (change[k] + 20e-12, values[k] * vdd)]
        lines += [f"v{name} {name}_src 0 {pwl(points)}",
                  f"xb_{name} {name}_src 0 0 vdd_aux vdd_aux {name} sky130_fd_sc_hd__buf_2"]
    # at rest the source is low, cout high, fout high
    lines += preset(mux_preset("xmux", 0, True, vdd), vdd)
    gates = [f"xfine.b{i}" for i in range(deck.N_FT)]
    saved = ["clk_in", "cout", "fout", "mux_y", "clk_out", "xfine.n1", "xfine.n2", "xmux.en_a", "xmux.en_b"] + gates
    t, w = r.run("fine", lines, saved, FINE_STEP, stop)
    level = vdd / 2
    found = {n: transitions(t, w[n], level) for n in saved}
    fine = {"rise": [None] * (FINE_MAX + 1), "fall": [None] * (FINE_MAX + 1)}
    zero_again = {}
    through = {0: {"rise": [], "fall": []}, 1: {"rise": [], "fall": []}}     # cout to CLK_OUT at FT 0
    busy = []
    for k, (ft, inv, measured) in enumerate(plan):
        if not measured:
            continue
        edge_cout = crossings_between(found["cout"], source[k], source[k] + PERIOD / 2, 1, f"cout after edge {k}")[0]
        direction = "rise" if edge_cout[1] == 1 else "fall"
        # at ss_hot and high FT the fine line takes longer than half a period: the next fout
        # crossing may be the previous edge's, so each edge pairs with the next one of its direction
        after = [c for c in found["fout"] if c[0] > edge_cout[0] and c[1] == edge_cout[1]]
        if not after or after[0][0] - edge_cout[0] > PERIOD * 0.9:
            raise deck.BenchError(f"fine run: fout does not follow cout's edge after edge {k}")
        delay = after[0][0] - edge_cout[0]
        busy.append((edge_cout[0], after[0][0]))
        if inv == 0 and fine[direction][ft] is None:
            fine[direction][ft] = delay
        elif inv == 0:
            zero_again[direction] = delay
        if ft == 0:
            want = after[0][1] if inv == 0 else -after[0][1]
            out = [c for c in found["clk_out"] if c[0] > after[0][0] and c[1] == want]
            if not out or out[0][0] - after[0][0] > PERIOD / 2:
                raise deck.BenchError(f"fine run: CLK_OUT does not follow fout's edge after edge {k} (INV {inv})")
            through[inv][direction].append(out[0][0] - edge_cout[0])
    # no load switch may move while a taken edge runs from cout to fout
    switched = sorted(c[0] for gate in gates for c in found[gate])
    for start, end in busy:
        inside = [g for g in switched if start - 20e-12 < g < end + 20e-12]
        if inside:
            raise deck.BenchError(f"fine run: an FT load switched at {inside[0] * 1e9:.3f} ns while a taken edge "
                                  f"ran through the fine line: move ESTIMATE['{r.corner}']['fine_change']")
    inv_from = source[plan.index((0, 1, True))]
    if not np.all(w["xmux.en_b"][t > inv_from] > level) or not np.all(w["xmux.en_a"][t > inv_from] < level):
        raise deck.BenchError(f"fine run: inv_mux not settled on leg B (INV 1): raise ESTIMATE['{r.corner}']['inv_periods']")
    sweep_end = source[plan.index((0, 1, False))]
    if not np.all(w["xmux.en_a"][t < sweep_end] > level):
        raise deck.BenchError("fine run: inv_mux left leg A (INV 0) during the FT sweep")
    for direction in ("rise", "fall"):
        if abs(zero_again[direction] - fine[direction][0]) > 0.3e-12:
            raise deck.BenchError(f"fine run: FT 0 reads {fine[direction][0] * 1e12:.2f} ps before the sweep and "
                                  f"{zero_again[direction] * 1e12:.2f} ps after it ({direction})")
    legs = {}
    for direction in ("rise", "fall"):
        true_leg = through[0][direction]
        inv_leg = settled(through[1][direction], 0.5e-12, f"fine run, INV 1 {direction}")
        if abs(true_leg[0] - true_leg[-1]) > 0.3e-12:
            raise deck.BenchError(f"fine run: INV 0 at FT 0 reads {true_leg[0] * 1e12:.2f} and {true_leg[-1] * 1e12:.2f} ps")
        legs[direction] = inv_leg - true_leg[0]
    return {"fine": fine, "legs": legs, "through": through}


BANK_COUNTS = list(range(0, deck.N_BANK + 1, 8))
# Periods a load set is held: the first rising edge sees the switch, the second is taken. Held three
# periods (commit 2ed8f1b), the second and third edges of every level agreed within 0.04 ps at tt,
# ss_hot and ff_cold (the first read up to 6.6 ps apart at ff_cold).
TREE_HOLD = 2


def tree_levels():
    """(jump loads on, bank loads on) for each held level: the bank counts, then 1 to 3 jump loads
    with the whole bank on."""
    return [(0, n) for n in BANK_COUNTS] + [(j, deck.N_BANK) for j in (1, 2, 3)]


def tree_run(r):
    """The bench tree from CLK_OUT (out_buf behind a kit buffer, 50 % clock) to CLK_FB, load sets
    switched a quarter period after a rising edge (the tree is never idle: that edge and the next
    falling one see the switch) and held TREE_HOLD periods each."""
    vdd = r.vdd
    levels = tree_levels()
    t0 = 0.05e-9
    periods = 1 + len(levels) * TREE_HOLD       # the first from the operating point reads apart (27 ps at tt)
    rises = [t0 + k * PERIOD for k in range(periods)]
    source = [x for k in range(periods) for x in (rises[k], rises[k] + PERIOD / 2)]
    starts = [rises[1 + i * TREE_HOLD] for i in range(len(levels))]
    stop = rises[-1] + 2.2e-9      # the last rising edge through the tree (1.5 ns at ss_hot, every load on)

    def steps(values):
        points = [(0.0, values[0])]
        for i in range(1, len(values)):
            if values[i] != values[i - 1]:
                when = starts[i] + 0.25 * PERIOD
                points += [(when, values[i - 1]), (when + EDGE, values[i])]
        return pwl(points)

    jumps = [steps([vdd * (j > k) for j, _ in levels]) for k in range(3)]
    bank = [steps([vdd * (k < n) for _, n in levels]) for k in range(deck.N_BANK)]
    lines = r.head("blocks_line: bench tree by load set")
    lines += supplies()
    lines += [f"vclk clk_src 0 {pwl(clock_points(source, vdd))}", "rclk clk_src clk_in 50",
              "xdrive clk_in 0 0 vdd_aux vdd_aux mux_y sky130_fd_sc_hd__buf_2",
              "xout mux_y clk_out vdd_ip 0 out_buf", "Cw_mux_y mux_y 0 1f"]
    lines += deck.tree_lines(jumps, bank)
    t, w = r.run("tree", lines, ["clk_out", "clk_fb"], TREE_STEP, stop)
    root = edges.crossings(t, w["clk_out"], vdd / 2, True)
    leaf = edges.crossings(t, w["clk_fb"], vdd / 2, True)
    # the tree rests before the first edge and loses none: the k-th leaf edge is the k-th root edge's
    # (at ss_hot the delay passes a period with the bank on)
    if root.size != periods or leaf.size < periods - 1:
        raise deck.BenchError(f"tree run: {root.size} CLK_OUT and {leaf.size} CLK_FB rising edges, "
                              f"expected {periods}")
    delay_all = leaf[:root.size] - root[:leaf.size] if leaf.size < root.size else leaf[:root.size] - root
    if np.any(delay_all <= 0) or np.any(delay_all > 2 * PERIOD):
        raise deck.BenchError("tree run: a CLK_FB edge out of order with CLK_OUT's")
    delays = []
    for i, start in enumerate(starts):
        index = np.nonzero((root > start) & (root < start + TREE_HOLD * PERIOD))[0]
        if index.size != TREE_HOLD or index[-1] >= delay_all.size:
            raise deck.BenchError(f"tree run: level {i} has {index.size} CLK_OUT edges with their CLK_FB edges")
        delays.append(float(delay_all[index[-1]]))
    count = len(BANK_COUNTS)
    bank_delay = delays[:count]
    if any(b <= a for a, b in zip(bank_delay, bank_delay[1:])):
        raise deck.BenchError("tree run: the delay does not grow with the bank count")
    return {"bank_counts": BANK_COUNTS, "delay": bank_delay,
            "jump": [d - bank_delay[-1] for d in delays[count:]]}


def measure_line(e, taps=True):
    """The blocks dict's line part at e's corner: path_ps, tree_ps, taps_ps, snapshot_clock_ps
    (the last two left out with taps False: the snapshot's run serves the TDC alone).
    One run at a time, each holding its share of the memory pool (DECK_GB): CI runs benches side
    by side."""
    r = Runs(e)
    line = line_run(r)
    tree_in = tree_in_run(r, line)
    snapshot = taps_run(r) if taps else None
    fine = fine_run(r)
    tree = tree_run(r)
    path = path_entries(line["coarse"], line["zero"], fine["fine"], fine["legs"])
    # The tree alone (out_buf behind a kit buffer, a 50 % clock, its leaf unloaded) reads 24 ps
    # faster at tt than behind the line run's mux_y with CLK_FB's receiver on its leaf, as in the
    # loop: the tree run gives the bank's and the jump's steps, tree_in_run the delay with every
    # load on.
    shift = tree_in["tree_in_deck"] - tree["delay"][-1]
    tree["delay"] = [d + shift for d in tree["delay"]]
    deck.progress(f"tree behind the line run {tree_in['tree_in_deck'] * 1e12:.1f} ps with every load on, "
                  f"{shift * 1e12:+.1f} ps from the tree run")
    line.pop("mux_y")
    deck.progress("CPU by run: " + ", ".join(f"{name} {cpu:.1f} s" for name, cpu in r.cpu.items())
                  + f"; {sum(r.cpu.values()):.1f} s in all")
    result = {
        "path_ps": path,
        "tree_ps": {"bank_counts": list(tree["bank_counts"]),
                    "delay": [round(d * 1e12, 3) for d in tree["delay"]],
                    "jump": [round(d * 1e12, 3) for d in tree["jump"]]},
    }
    if snapshot is not None:
        result["taps_ps"] = [round(a * 1e12, 3) for a in snapshot["taps"]]
        result["snapshot_clock_ps"] = round(snapshot["snapshot_clock"] * 1e12, 3)
    return result, {"cpu": dict(r.cpu), "line": line, "tree_in": tree_in, "taps": snapshot, "fine": fine,
                    "tree": tree}


def summary(blocks):
    """Scalars printed for the configuration's rows and the reader: figures of the dict."""
    rows = {(p["ct"], p["ft"], p["inv"]): p for p in blocks["path_ps"]}
    coarse = [rows[(c, 0, 0)]["rise"] for c in range(deck.N_CT)]
    fine = [rows[(SWEEP_CT, f, 0)]["rise"] for f in range(FINE_MAX + 1)]
    return {
        "path_ct0_rise_ps": rows[(0, 0, 0)]["rise"], "path_ct0_fall_ps": rows[(0, 0, 0)]["fall"],
        "path_ct27_rise_ps": rows[(LAST, 0, 0)]["rise"], "path_ct27_fall_ps": rows[(LAST, 0, 0)]["fall"],
        "coarse_step_mean_ps": (coarse[LAST] - coarse[1]) / (LAST - 1),
        "fine_span_rise_ps": fine[-1] - fine[0],
        "inv1_rise_ct0_ps": rows[(0, 0, 1)]["rise"],
        "tree_bank_full_ps": blocks["tree_ps"]["delay"][-1],
        "tree_jump1_ps": blocks["tree_ps"]["jump"][0],
        "tap53_ps": blocks["taps_ps"][-1],
        "snapshot_clock_ps": blocks["snapshot_clock_ps"],
    }


def main():
    e = deck.env()
    e["dir"].mkdir(parents=True, exist_ok=True)
    wall = time.time()
    blocks, detail = measure_line(e)
    for name, value in summary(blocks).items():
        if not math.isfinite(value):
            raise deck.BenchError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")
    cpu = sum(detail["cpu"].values())
    deck.progress(f"{cpu:.1f} s of CPU in the runs, {time.time() - wall:.0f} s wall; children's CPU "
                  f"{cpu_children():.1f} s")
    print(f"cpu_s = {cpu:.1f}")
    (e["dir"] / "blocks_line.json").write_text(json.dumps(blocks, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (deck.BenchError, edges.EdgeError, ValueError) as error:
        print(f"blocks_line bench failed: {error}", file=sys.stderr)
        sys.exit(1)
