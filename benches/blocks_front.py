"""Front blocks at a corner for the model's fit: receivers, window detector, fine TDC, flop band.

measure_front(e) runs short transistor decks at the corner of e = deck.env() and returns the
keys rx_ps, pair_skew_ps, pd, vernier and saff_band_ps of the block measurements (benches/blocks.py
holds the schema). Times in ps at 50 % of vdd, 800 MHz.

1. Detector deck: pd bench's front end (CLK_IN from a 50 ohm source with 50 ps ramps into the
   150 fF pad, CLK_FB from the bench tree's leaf replica, the rx pair, REF's trim, the arm gates
   and their loads) with window_pd on REF and FBR as in okaskew_track, strobe held high through a
   kit buffer. CLK_FB's skew at the pins steps up through four fixed probes 1.25 ps apart about
   each flip (cl, fl, fe, ce in that order, so every probe follows one at a lower skew and each
   flop last decided 0, as the pd bench's conditioned search has it). A flip lies between the last
   probe read 0 and the first read 1, placed in that bracket by the two probes' resolution times
   (refine_flip); a flip outside its probes gets further decks of probes beyond them. The same
   deck gives rx (CLK_IN pad to REF, each edge), the pair's skew (FBR less REF against CLK_FB less
   CLK_IN at the pins, rising edges), averaged over the probe cycles, and the leaf's lead.
2. Vernier deck: the same front end with fine_tdc on REF (stop) and FBR (start), armed through
   a kit buffer, CLK_FB's source placed with the leaf's lead and pair skew of the detector deck.
   One lead a cycle: two wide leads (about +5 and +10 LSB) for the slope and two 2.5 ps apart
   about the count's step to 16. Each bit is read half a period after its own flop's
   clock; the count is the number of ones. lsb_ps is the inverse of
   the least-squares slope of the count against the lead (unsaturated counts); zero_ps is the
   midpoint between the leads that read 15 and 16.
3. Flop decks: saff alone, d, db and clk from 50 ohm sources with 50 ps ramps through kit
   buffers, two copies on their own supplies at vdd - 5 mV and vdd + 5 mV (the specification's
   10 mV peak-to-peak supply disturbance); a conditioning cycle that reads 0 before every probe.
   saff_band_ps is the data-to-clock skew range over which the decision is not fixed: from the
   earliest data that reads 0 in either copy to the latest that reads 1 in either, a decision not
   resolved half a REF period after the clock reading both. Rounds of probes narrow each end
   sevenfold a round to a few fs, and the final spacing is added. Where each copy has one clean
   flip this is the distance between the two copies' flips (the skews whose decision the supply
   disturbance can turn); at ss_hot the decisions also alternate within about 0.5 ps of the flip,
   and the band takes that range in.

Checks at tt (schematic), against longer, finer runs of the same decks:
- detector, each flip from an ascending sweep in 0.25 ps steps at a 10 ps step: offset 0.41,
  window 57.38, coarse window 203.19 ps, where this bench gives 0.43, 57.23 and 203.43; the pd
  bench's search (1 and 4 ps brackets) gives 0.53, 58 and 204;
- rx and the pair at a 2 ps step: 298.73 (rise), 309.38 (fall) and 0.085 ps, where this bench
  gives 299.01, 309.87 and 0.18; the rxpair bench's pair skew is 0.09 ps;
- Vernier at a 2.5 ps step with leads 0.25 ps apart: count 16 from -3.56 ps, where this bench
  gives -3.47 (its bracket -4.68 to -2.25); the least-squares slope of 51 leads from -185 to
  +180 ps (5 ps step) gives an lsb of 13.53 ps, where this bench gives 13.47 (the middle of the
  word is wider: over +-100 ps the slope gives 14.54). sizing/fine_tdc_lsb.py's mean threshold
  spacing with ideal sources is 13.35 ps.
CPU of the nominal runs (benches/blocks.py by hand, on a machine shared with other runs) at tt:
detector 20 s, Vernier 36 s (seven leads took 56 s side by side), flop decks 7 s; the same decks
varied by up to 25 % between runs.
"""
import json
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import loopmeasure as lm  # noqa: E402
import pd  # noqa: E402
import pdsearch  # noqa: E402

PERIOD_PS = 1250.0                  # 800 MHz
START_PS = 500.0                    # first CLK_IN source edge
READ_AFTER_PS = pd.READ_AFTER_PS    # a detector output is read this long after the next source edge

# --- detector deck
# Largest time step. Halved at tt (all three decks at half their step, schematic): offset 0.433 ->
# 0.485, window 57.231 -> 57.169, coarse window 203.431 -> 203.398, rx 299.011 -> 299.017 (rise)
# and 309.873 -> 309.796 (fall), pair 0.182 -> 0.167 ps: at most 0.08 ps, under a tenth of the
# 2 ps the model's fit needs. A 10 ps step took no less CPU than 20 ps here (the edges set the steps).
PD_TMAX_PS = 20.0
# reltol 1e-4, as the pd bench: at 1e-3 the fe flip moved by 1.5 ps and the resolution times
# turned erratic (tt, this deck)
PD_RELTOL = 1e-4
PD_WARM = 2                         # cycles from the operating point before the first probe
PD_WARM_BELOW_PS = 8.0              # warm cycles this far below the first flip's first probe
PD_OFFSETS_PS = (-1.875, -0.625, 0.625, 1.875)  # probes about each flip's prior, 1.25 ps apart
PD_ORDER = ("cl", "fl", "fe", "ce")             # ascending skew
PD_EXTRA_RUNS = 3                   # decks of further probes for a flip outside its probes
PD_STEP_PS = 1.25
PD_FURTHER_PS = (1.25, 2.5, 5.0, 10.0, 20.0, 40.0)  # probes beyond a flip outside the first ones
# Flips at the pins (CLK_FB later is positive) and the leaf replica's lead over the pad at zero
# source skew, from this bench's nominal runs (schematic); only where the probes go, never a result.
PD_PRIORS = {
    "tt": {"cl": -100.7, "fl": -28.2, "fe": 29.1, "ce": 102.55, "lead": 208.1},
    "ss_hot": {"cl": -145.1, "fl": -30.4, "fe": 20.7, "ce": 137.1, "lead": 266.4},
    "ff_cold": {"cl": -68.9, "fl": -26.1, "fe": 31.2, "ce": 74.3, "lead": 174.0},
}
# each flip's output, its flop (window_pd: A fl, B fe, C cl, D ce) and that flop's clock
PD_FLOP = {"cl": ("xsc", "fclk"), "fl": ("xsa", "ffclk"), "fe": ("xsb", "rfclk"), "ce": ("xsd", "rclk")}
RX_SPREAD_PS = 2.0                  # rx and pair figures of the probe cycles must agree within this

# --- Vernier deck
# Halved at tt (5 against 2.5 ps): lsb 13.473 -> 13.473, zero -3.466 -> -3.427 ps, every count the
# same. At 10 ps the leads at REF/FBR came out 0.1 to 0.7 ps off the 2.5 ps run (the counts agreed)
# and zero moved by 0.33 ps against 5 ps.
VERNIER_TMAX_PS = 5.0
# Each bit is read half a period after its flop's clock, which comes up to 1.31 T (tt), 1.69 T
# (ss_hot) and 1.04 T (ff_cold) after its REF source edge: the deck runs this long past the last
# edge. At tt 2.4 T took 8.5 s more CPU than 1.9 T.
VERNIER_TAIL_PERIODS = {"tt": 1.9, "ss_hot": 2.3, "ff_cold": 1.7}
VERNIER_TAIL_DEFAULT = 2.4
VERNIER_RELTOL = 1e-3
# wide leads, in LSBs from the prior zero: the slope; close leads, in ps from it: the 15 -> 16 step.
# Four leads, four periods of the deck. The seven of the first plan (wide leads also at -10.4 and
# -5.2 LSB, a close one also at +2.5 ps) gave the same counts at tt, ss_hot and ff_cold (5, 11,
# 15, 16, 16, 21, 26); these four give an lsb within 0.25 % of the seven's (arm A's thresholds
# alone set the slope: the arms are mirrors) and the same bracket of the step, which lies 1.25 ps
# under the prior zero, midway between the two close leads; a step outside them gets a further
# deck.
VERNIER_WIDE_LSB = (5.3, 10.5)
VERNIER_CLOSE_PS = (-2.5, 0.0)
VERNIER_EXTRA_RUNS = 2
VERNIER_BRACKET_PS = 3.0            # widest bracket of the 15 -> 16 step taken: zero to +-1.5 ps
# zero 1.25 ps above the 15 -> 16 step of this bench's nominal runs (tt -3.56, ss_hot about -6.8,
# ff_cold about -2.3 ps), so that the step falls midway between two close leads; lsb from those runs
VERNIER_PRIORS = {"tt": {"zero": -2.31, "lsb": 13.4}, "ss_hot": {"zero": -5.55, "lsb": 18.0},
                  "ff_cold": {"zero": -1.05, "lsb": 10.4}}
N_FDC = 32

# --- flop decks
SAFF_TMAX_PS = 20.0                 # halved at tt: the band moved from 0.075 to 0.085 ps
SAFF_RELTOL = 1e-4
SAFF_SUPPLY_STEP = 5e-3             # +-5 mV: the specification's 10 mV peak-to-peak disturbance
SAFF_CONDITION_PS = 150.0           # data this late reads 0
SAFF_FIRST = (-18.0, 18.0, 6.0)     # first round about the prior: from, to, step
SAFF_ROUNDS = 4                     # after the first: brackets of 6, 0.86, 0.12, 0.017, 0.0025 ps
SAFF_PROBES = 6                     # probes a later round about each end of the zone
SAFF_EXTRA_RUNS = 3                 # first rounds further out when the flip lies beyond the first
# flip (data later than clock at the sources) from this bench's nominal runs; only where the first
# round goes
SAFF_PRIORS = {"tt": 29.6, "ss_hot": 51.0, "ff_cold": 21.7}


class MeasureError(ValueError):
    """A reading that does not give the figure (the caller turns it into deck.BenchError)."""


class FlipOutside(MeasureError):
    """Every probe read the same: the flip lies beyond them (direction +1 above, -1 below)."""

    def __init__(self, message, direction):
        super().__init__(message)
        self.direction = direction


# ---------------------------------------------------------------- pure helpers (tests/test_blocks_front.py)

def _finite(*values):
    return all(isinstance(v, (int, float, np.floating)) and math.isfinite(v) for v in values)


def flip_bracket(skews, bits):
    """(last skew reading 0, first skew reading 1) for an output that turns 1 as the skew grows.

    Probes may come in any order. A bit of None is a decision not yet resolved: it lies at the
    flip, and the bracket closes on it. Raises FlipOutside when every probe reads the same, and
    MeasureError for unequal or empty lists, bad values or readings that are not monotonic.
    """
    if len(skews) == 0 or len(skews) != len(bits):
        raise MeasureError("a flip needs equal, non-empty lists of skews and bits")
    for skew, bit in zip(skews, bits):
        if bit not in (0, 1, None) or not _finite(skew):
            raise MeasureError(f"bad probe ({skew}, {bit})")
    pairs = sorted(zip(skews, bits), key=lambda p: p[0])
    order = [b for _, b in pairs]
    unresolved = [s for s, b in pairs if b is None]
    if len(unresolved) > 1:
        raise MeasureError(f"{len(unresolved)} unresolved probes")
    if unresolved:
        index = order.index(None)
        if any(b == 1 for b in order[:index]) or any(b == 0 for b in order[index + 1:]):
            raise MeasureError("not monotonic about the unresolved probe")
        return unresolved[0], unresolved[0]
    if all(b == 0 for b in order):
        raise FlipOutside(f"every probe up to {pairs[-1][0]:.2f} ps reads 0", +1)
    if all(b == 1 for b in order):
        raise FlipOutside(f"every probe from {pairs[0][0]:.2f} ps reads 1", -1)
    first_one = order.index(1)
    if any(b == 0 for b in order[first_one:]):
        raise MeasureError("not monotonic: a 0 above a 1")
    return pairs[first_one - 1][0], pairs[first_one][0]


def refine_flip(skews, bits, times, tau_range=(5.0, 200.0), iterations=20):
    """Flip between the bracketing probes, placed by their resolution times.

    A flop's resolution time near its flip rises as t = t1 - tau ln|s - s0| on either side, so
    the two probes that bracket the flip (s_a reads 0, s_b reads 1) give
    (s_b - s0) / (s0 - s_a) = exp((t_a - t_b) / tau), and s0 always lies inside the bracket.
    tau is fitted over all probes (at least three resolved), iterated with s0, and held within
    tau_range. With an unresolved probe the flip is that probe. Times of None are decisions
    whose resolution was not seen; the bracketing pair must have both.
    """
    low, high = flip_bracket(skews, bits)
    if low == high:
        return low
    timed = {s: t for s, t in zip(skews, times)}
    t_a, t_b = timed[low], timed[high]
    if t_a is None or t_b is None or not _finite(t_a, t_b) or t_a <= 0 or t_b <= 0:
        raise MeasureError(f"no resolution time at the bracketing probes ({t_a}, {t_b})")
    points = [(s, t) for s, t in zip(skews, times) if t is not None]
    flip = 0.5 * (low + high)
    for _ in range(iterations):
        distances = [abs(s - flip) for s, _ in points]
        if len(points) >= 3 and min(distances) > 0 and max(distances) / min(distances) >= 1.5:
            x = np.log(distances)
            t = np.array([p[1] for p in points])
            slope = float(np.sum((x - x.mean()) * (t - t.mean())) / np.sum((x - x.mean()) ** 2))
            tau = min(max(-slope, tau_range[0]), tau_range[1])
        else:
            tau = tau_range[0]
        ratio = math.exp(max(min((t_a - t_b) / tau, 50.0), -50.0))
        flip = (high + ratio * low) / (1.0 + ratio)
    return flip


def mean_agreeing(values, spread, what):
    """Mean of values that agree within spread; raises otherwise (a figure that moves is not one)."""
    values = [float(v) for v in values]
    if not values or not _finite(*values):
        raise MeasureError(f"{what}: no finite values")
    if max(values) - min(values) > spread:
        raise MeasureError(f"{what}: values from {min(values):.2f} to {max(values):.2f} ps "
                           f"differ by more than {spread} ps")
    return sum(values) / len(values)


def vernier_fit(leads, counts, width=N_FDC):
    """(lsb, zero, (low, high)) of a thermometer count against the lead.

    lsb: inverse of the least-squares slope of the count against the lead, over the leads whose
    count lies strictly between 0 and width; zero: midpoint of the bracket (last lead that reads
    under width/2, first that reads width/2 or more). The count must not fall as the lead grows.
    Raises FlipOutside when no lead reads on one side of the step, MeasureError otherwise.
    """
    if len(leads) < 3 or len(leads) != len(counts):
        raise MeasureError("the fit needs at least three leads with a count each")
    for lead, count in zip(leads, counts):
        if not _finite(lead) or not isinstance(count, (int, np.integer)) or not 0 <= count <= width:
            raise MeasureError(f"bad reading ({lead}, {count})")
    pairs = sorted(zip(leads, counts))
    for (l0, c0), (l1, c1) in zip(pairs, pairs[1:]):
        if c1 < c0:
            raise MeasureError(f"count falls from {c0} at {l0:.1f} ps to {c1} at {l1:.1f} ps")
    inside = [(lead, count) for lead, count in pairs if 0 < count < width]
    if len(inside) < 3 or len({c for _, c in inside}) < 2:
        raise MeasureError("fewer than three unsaturated leads, or one count for all")
    x = np.array([p[0] for p in inside])
    y = np.array([p[1] for p in inside], dtype=float)
    slope = float(np.sum((x - x.mean()) * (y - y.mean())) / np.sum((x - x.mean()) ** 2))
    if not slope > 0:
        raise MeasureError(f"count does not rise with the lead (slope {slope})")
    half = width // 2
    below = [lead for lead, count in pairs if count < half]
    above = [lead for lead, count in pairs if count >= half]
    if not below:
        raise FlipOutside(f"every lead from {pairs[0][0]:.1f} ps counts {half} or more", -1)
    if not above:
        raise FlipOutside(f"every lead up to {pairs[-1][0]:.1f} ps counts under {half}", +1)
    low, high = max(below), min(above)
    return 1.0 / slope, 0.5 * (low + high), (low, high)


def probe_grid(low, high, count):
    """count skews spaced evenly inside (low, high), the ends left out."""
    if not (_finite(low, high) and high > low and count >= 2):
        raise MeasureError(f"bad probe interval ({low}, {high})")
    step = (high - low) / (count + 1)
    return [low + step * (k + 1) for k in range(count)]


# ---------------------------------------------------------------- deck helpers

def kit_buffer(source_node, out, supply="vdd"):
    """A control input driven as the controller's: through the kit's buf_2."""
    return f"xbuf_{out} {source_node} 0 0 {supply} {supply} {out} sky130_fd_sc_hd__buf_2"


# Every deck's maximum step times this (0.5 for the halving check)
TMAX_SCALE = float(os.environ.get("BLOCKS_FRONT_TMAX_SCALE", "1"))


def tran_line(stop_ps, tmax_ps):
    """Transient with its maximum step set. The print step (TSTEP) is 1 ps: at TSTEP = TMAX the
    Vernier deck took 15 % more CPU for the same leads and counts, the detector deck 25 % more (tt)."""
    return f".tran 1p {stop_ps:.4f}p 0 {tmax_ps * TMAX_SCALE:.4g}p"


def deck_text(e, title, body, tmax_ps, stop_ps, reltol, saved, table):
    lines = [f"* {title}"] + deck.includes(e) + list(body)
    lines += [f"{deck.OPTIONS} reltol={reltol}",
              tran_line(stop_ps, tmax_ps),
              ".save " + " ".join(f"v({n})" for n in saved),
              ".control", "run", f"wrdata {table} " + " ".join(f"v({n})" for n in saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


CPU = []


# Memory pool share of a deck (deck.memory rounds up), from max resident sizes at tt (wait4's
# ru_maxrss, as /usr/bin/time): the Vernier deck 1.2 GB, the detector deck 0.33 GB, a flop deck
# 0.08 GB
DECK_GB = {"vernier": 1.2, "detector": 0.4, "saff": 0.1}


def run_deck(e, name, text, saved):
    """Run a deck; time in ps and the saved waveforms. Records the run's CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    deck.run_ngspice(text, e["dir"], name, gigabytes=DECK_GB[name.rstrip("0123456789_").split("_")[0]])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    CPU.append((name, cpu))
    deck.progress(f"{name}: {cpu:.1f} s of CPU")
    t, w = deck.read_table(e["dir"] / f"{name}.txt", list(saved))
    return t * 1e12, w


def crossing_after(t, v, level, after, rising=True):
    """First crossing of level after `after` (ps); raises BenchError when there is none."""
    edges = lm.crossings(t, v, level, rising)
    later = edges[edges > after]
    if later.size == 0:
        raise deck.BenchError(f"no {'rising' if rising else 'falling'} crossing after {after:.0f} ps")
    return float(later[0])


def level_at(t, v, when):
    if not t[0] <= when <= t[-1]:
        raise deck.BenchError(f"no data at {when:.0f} ps (record {t[0]:.0f} to {t[-1]:.0f} ps)")
    return float(np.interp(when, t, v))


def clock_sources(rises_ref, rises_fb, vdd, period=PERIOD_PS):
    """CLK_IN's and the leaf replica's source PWLs: CLK_IN 50 % from its rises; each CLK_FB rise
    follows a low phase of T/2 (its fall is placed T/2 before the next rise), as in the pd bench."""
    ref_edges = [(r, r + period / 2) for r in rises_ref]
    fb_edges = []
    for k, rise in enumerate(rises_fb):
        following = rises_fb[k + 1] if k + 1 < len(rises_fb) else rise + period
        fb_edges.append((rise, following - period / 2))
    return [f"vref_source ref_source 0 pwl({pd.pwl(ref_edges, vdd)})",
            f"vfb_source fb_source 0 pwl({pd.pwl(fb_edges, vdd, pd.LEAF_RAMP_PS)})"]


# ---------------------------------------------------------------- 1. detector deck

def detector_plan(probes):
    """Cycles of a detector deck from [(flip, pin skew)]: warm cycles below the first probe, then
    the probes in ascending skew, so that each probe follows one at a lower skew."""
    probes = sorted(probes, key=lambda p: p[1])
    return [(None, probes[0][1] - PD_WARM_BELOW_PS)] * PD_WARM + probes


def detector_run(e, name, plan, lead):
    vdd = e["vdd"]
    n = len(plan)
    rises_ref = [START_PS + k * PERIOD_PS for k in range(n + 1)]
    skews = [skew for _, skew in plan] + [plan[-1][1]]
    rises_fb = [r + s - lead for r, s in zip(rises_ref, skews)]
    body = [f"vsupply vdd 0 {vdd}"] + clock_sources(rises_ref, rises_fb, vdd) + pd.front_end(vdd)
    body += ["vstrobe_source strobe_source 0 {vdd}", kit_buffer("strobe_source", "strobe"),
             "xdut ref fb strobe fe fl ce cl vdd 0 window_pd"]
    saved = ["ref_pad", "fb_pad", "ref", "fb", "fe", "fl", "ce", "cl"]
    for flop, clock in PD_FLOP.values():
        saved += [f"xdut.{clock}", f"xdut.{flop}.ol", f"xdut.{flop}.or"]
    stop = rises_ref[n] + READ_AFTER_PS + 20.0
    text = deck_text(e, f"window_pd and receivers ({name})", body, PD_TMAX_PS, stop, PD_RELTOL, saved,
                     f"{name}.txt")
    t, w = run_deck(e, name, text, saved)
    half = vdd / 2
    cycles = []
    for k, (flip, skew) in enumerate(plan):
        ref_pad = crossing_after(t, w["ref_pad"], half, rises_ref[k] - 1.0)
        fb_pad = crossing_after(t, w["fb_pad"], half, rises_fb[k] - 1.0)
        ref = crossing_after(t, w["ref"], half, ref_pad)
        fbr = crossing_after(t, w["fb"], half, fb_pad)
        ref_pad_fall = crossing_after(t, w["ref_pad"], half, rises_ref[k] + PERIOD_PS / 2 - 1.0, False)
        ref_fall = crossing_after(t, w["ref"], half, ref_pad_fall, False)
        cycle = {"flip": flip, "intended": skew, "pins": fb_pad - ref_pad,
                 "rise": ref - ref_pad, "fall": ref_fall - ref_pad_fall,
                 "pair": (fbr - ref) - (fb_pad - ref_pad)}
        if flip is not None:
            read = rises_ref[k + 1] + READ_AFTER_PS
            cycle["bit"] = pdsearch.classify(level_at(t, w[flip], read), vdd)
            cycle["resolution"] = resolution_time(t, w, flip, read, vdd)
        cycles.append(cycle)
    return cycles


def resolution_time(t, w, flip, read, vdd):
    """Time from the flop's last clock edge before `read` to its latch's split (|ol - or|)
    passing vdd/2; None when it has not by `read`."""
    flop, clock = PD_FLOP[flip]
    edges = lm.crossings(t, w[f"xdut.{clock}"], vdd / 2, True)
    edges = edges[edges < read]
    if edges.size == 0:
        raise deck.BenchError(f"{flip}: the flop's clock has no edge before {read:.0f} ps")
    split = np.abs(w[f"xdut.{flop}.ol"] - w[f"xdut.{flop}.or"])
    settled = lm.crossings(t, split, vdd / 2, True)
    settled = settled[(settled > edges[-1]) & (settled < read)]
    return float(settled[0] - edges[-1]) if settled.size else None


def further_probes(found, outside):
    """Pin skews beyond the probes of a flip that lies outside them, in widening steps."""
    ends = [c["pins"] for c in found]
    edge = max(ends) if outside.direction > 0 else min(ends)
    return [edge + outside.direction * step for step in PD_FURTHER_PS]


def measure_detector(e, priors):
    """pd, rx_ps, pair_skew_ps and the leaf's lead (ps) from the detector deck (and decks of
    further probes)."""
    lead = priors["lead"]
    plan = detector_plan([(name, priors[name] + offset) for name in PD_ORDER for offset in PD_OFFSETS_PS])
    cycles = detector_run(e, "detector", plan, lead)
    # the leaf's lead as this deck found it: further decks place their probes with it
    lead += sum(c["pins"] - c["intended"] for c in cycles) / len(cycles)
    probes = {name: [c for c in cycles if c["flip"] == name] for name in PD_ORDER}
    flips = {}
    for name in PD_ORDER:
        for extra in range(PD_EXTRA_RUNS + 1):
            found = probes[name]
            skews, bits = [c["pins"] for c in found], [c["bit"] for c in found]
            try:
                low, high = flip_bracket(skews, bits)
                if high - low <= 1.5 * PD_STEP_PS:
                    flips[name] = refine_flip(skews, bits, [c["resolution"] for c in found])
                    break
                more = probe_grid(low, high, len(PD_OFFSETS_PS))
                deck.progress(f"{name}: between {low:.2f} and {high:.2f} ps; probes inside")
            except FlipOutside as outside:
                more = further_probes(found, outside)
                deck.progress(f"{name}: {outside}; probes from {min(more):.1f} to {max(more):.1f} ps")
            except MeasureError as error:
                raise deck.BenchError(f"{name}: {error}")
            if extra == PD_EXTRA_RUNS:
                raise deck.BenchError(f"{name}: no bracket within {PD_STEP_PS * 1.5} ps after "
                                      f"{PD_EXTRA_RUNS} further decks")
            got = detector_run(e, f"detector_{name}{extra + 1}", detector_plan([(name, x) for x in more]), lead)
            probes[name] = found + [c for c in got if c["flip"] == name]
        deck.progress(f"flip {name} between {low:.2f} and {high:.2f} ps at the pins, at {flips[name]:.2f} ps "
                      "by the resolution times")
    judged = [c for c in cycles if c["flip"] is not None]
    try:
        rise = mean_agreeing([c["rise"] for c in judged], RX_SPREAD_PS, "rx rise")
        fall = mean_agreeing([c["fall"] for c in judged], RX_SPREAD_PS, "rx fall")
        pair = mean_agreeing([c["pair"] for c in judged], RX_SPREAD_PS, "pair skew")
        offset, width = pdsearch.window(flips["fl"], flips["fe"])
        coarse_offset, coarse_width = pdsearch.window(flips["cl"], flips["ce"])
    except ValueError as error:
        raise deck.BenchError(str(error))
    deck.progress(f"coarse window centred at {coarse_offset:.2f} ps; the leaf's pad follows CLK_IN's "
                  f"by {lead:.1f} ps at zero source skew")
    return ({"offset_ps": offset, "window_ps": width, "coarse_window_ps": coarse_width},
            {"rise": rise, "fall": fall}, pair, lead)


# ---------------------------------------------------------------- 2. Vernier deck

def fdc_clock(bit):
    """The fast-chain node that clocks the flop of fdc[bit] (analog/fine_tdc.spice)."""
    if not 0 <= bit < N_FDC:
        raise ValueError(f"fdc{bit} outside 0..{N_FDC - 1}")
    return f"xtdc.ack{bit - 15}" if bit >= 16 else f"xtdc.bck{16 - bit}"


def vernier_plan(prior):
    wide = [prior["zero"] + k * prior["lsb"] for k in VERNIER_WIDE_LSB]
    close = [prior["zero"] + k for k in VERNIER_CLOSE_PS]
    return sorted(wide + close)


def vernier_run(e, name, leads, placement):
    """(lead at REF/FBR, count) for each lead; lead = t(REF) - t(FBR), FBR (start) leading is positive.

    placement: CLK_FB's source edge comes this long before CLK_IN's less the lead (the leaf's
    lead over the pad plus the pair's skew, as the detector deck measured them)."""
    vdd = e["vdd"]
    n = len(leads)
    rises_ref = [START_PS + k * PERIOD_PS for k in range(n)]
    rises_fb = [r - lead - placement for r, lead in zip(rises_ref, leads)]
    body = [f"vsupply vdd 0 {vdd}"] + clock_sources(rises_ref, rises_fb, vdd) + pd.front_end(vdd)
    # REF and FBR also carry the detector in okaskew_track; fine_tdc's entry (latch gate and
    # NAND input, about 7 fF) stands in for its three inverter inputs (about 8 fF)
    body += ["varm_source arm_source 0 {vdd}", kit_buffer("arm_source", "arm"),
             "xtdc fb ref arm " + " ".join(f"fdc{b}" for b in range(N_FDC)) + " vdd 0 fine_tdc"]
    bits = [f"fdc{b}" for b in range(N_FDC)]
    clocks = [fdc_clock(b) for b in range(N_FDC)]
    saved = ["ref", "fb"] + bits + clocks
    stop = rises_ref[-1] + VERNIER_TAIL_PERIODS.get(e["corner"], VERNIER_TAIL_DEFAULT) * PERIOD_PS
    text = deck_text(e, f"fine_tdc between REF and FBR ({name})", body, VERNIER_TMAX_PS, stop,
                     VERNIER_RELTOL, saved, f"{name}.txt")
    t, w = run_deck(e, name, text, saved)
    half = vdd / 2
    measured = []
    for k in range(n):
        ref = crossing_after(t, w["ref"], half, rises_ref[k] - 1.0)
        fbr = crossing_after(t, w["fb"], half, rises_fb[k] - 1.0)
        measured.append(ref - fbr)
    counts = [0] * n
    for b in range(N_FDC):
        edges = lm.crossings(t, w[clocks[b]], half, True)
        edges = edges[edges > START_PS - PERIOD_PS / 2]
        if edges.size != n:
            raise deck.BenchError(f"{name}: the flop of fdc{b} was clocked {edges.size} times, not {n}")
        for k, edge in enumerate(edges):
            level = level_at(t, w[bits[b]], edge + PERIOD_PS / 2)
            bit = pdsearch.classify(level, vdd)
            if bit is None:
                raise deck.BenchError(f"{name}: fdc{b} undecided ({level:.2f} V) half a period after "
                                      f"its clock, lead {measured[k]:.1f} ps")
            counts[k] += bit
    for lead, count in zip(measured, counts):
        deck.progress(f"{name}: lead {lead:7.2f} ps at REF/FBR, count {count}")
    return measured, counts


def measure_vernier(e, prior, placement):
    planned = vernier_plan(prior)
    leads, counts = vernier_run(e, "vernier", planned, placement)
    # further decks place their leads with the offset this one found
    placement -= sum(m - p for m, p in zip(leads, planned)) / len(planned)
    for extra in range(VERNIER_EXTRA_RUNS + 1):
        try:
            lsb, zero, (low, high) = vernier_fit(leads, counts)
            if high - low <= VERNIER_BRACKET_PS:
                deck.progress(f"Vernier: count 16 from {low:.2f} to {high:.2f} ps, lsb {lsb:.2f} ps")
                return {"lsb_ps": lsb, "zero_ps": zero}
            more = probe_grid(low, high, len(VERNIER_CLOSE_PS))
            deck.progress(f"Vernier: count 16 from {low:.2f} to {high:.2f} ps; leads inside")
        except FlipOutside as outside:
            close = [lead for lead, count in zip(leads, counts) if abs(count - N_FDC // 2) <= 1]
            edge = max(close or leads) if outside.direction > 0 else min(close or leads)
            more = [edge + outside.direction * k for k in (2.5, 5.0, 10.0)]
            deck.progress(f"Vernier: {outside}; leads {', '.join(f'{m:.1f}' for m in more)} ps")
        except MeasureError as error:
            raise deck.BenchError(f"Vernier: {error}")
        if extra == VERNIER_EXTRA_RUNS:
            raise deck.BenchError(f"Vernier: the 15 to 16 step not within {VERNIER_BRACKET_PS} ps after "
                                  f"{VERNIER_EXTRA_RUNS} further decks")
        got_leads, got_counts = vernier_run(e, f"vernier{extra + 1}", sorted(more), placement)
        leads, counts = leads + got_leads, counts + got_counts
    raise deck.BenchError("Vernier: internal, no result")


# ---------------------------------------------------------------- 3. flop decks

SAFF_COPIES = (("lo", -SAFF_SUPPLY_STEP), ("hi", +SAFF_SUPPLY_STEP))


def saff_run(e, name, skews):
    """(source skew, bit, resolution time) of every probe of each copy; skew = t(d) - t(clk) at
    the sources, each probe after a conditioning cycle that reads 0. A bit of None: q not
    resolved half a REF period after the clock."""
    vdd = e["vdd"]
    sequence = []
    for skew in skews:
        sequence += [SAFF_CONDITION_PS, skew]
    n = len(sequence)
    ramp = 50.0

    def pwl(points):
        return "pwl(" + " ".join(f"{when:.5f}p {value:.4g}" for when, value in points) + ")"

    clk, data, data_b = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, vdd)]
    for k, skew in enumerate(sequence):
        c = START_PS + k * PERIOD_PS
        clk += [(c, 0.0), (c + ramp, vdd), (c + PERIOD_PS / 2, vdd), (c + PERIOD_PS / 2 + ramp, 0.0)]
        r = c + skew
        data += [(r, 0.0), (r + ramp, vdd), (r + PERIOD_PS / 2, vdd), (r + PERIOD_PS / 2 + ramp, 0.0)]
        data_b += [(r, vdd), (r + ramp, 0.0), (r + PERIOD_PS / 2, 0.0), (r + PERIOD_PS / 2 + ramp, vdd)]
    body = [f"vsupply vdd 0 {vdd}",
            f"vclk clk_source 0 {pwl(clk)}", f"vd d_source 0 {pwl(data)}", f"vdb db_source 0 {pwl(data_b)}"]
    saved = []
    for copy, step in SAFF_COPIES:
        body += [f"vsupply_{copy} vdd_{copy} 0 {vdd + step:.4f}"]
        for pin in ("clk", "d", "db"):
            # each copy its own 50 ohm sources and kit buffers, on the nominal supply
            body += [f"r{pin}_{copy} {pin}_source {pin}_in_{copy} 50",
                     kit_buffer(f"{pin}_in_{copy}", f"{pin}_{copy}")]
        body += [f"xsaff_{copy} clk_{copy} d_{copy} db_{copy} q_{copy} qb_{copy} vdd_{copy} 0 saff",
                 f"cq_{copy} q_{copy} 0 2f $ a gate and its wire", f"cqb_{copy} qb_{copy} 0 2f"]
        saved += [f"clk_{copy}", f"q_{copy}", f"xsaff_{copy}.ol", f"xsaff_{copy}.or"]
    stop = START_PS + n * PERIOD_PS
    text = deck_text(e, f"saff alone ({name})", body, SAFF_TMAX_PS, stop, SAFF_RELTOL, saved, f"{name}.txt")
    t, w = run_deck(e, name, text, saved)
    half = vdd / 2
    result = {}
    for copy, step in SAFF_COPIES:
        edges = lm.crossings(t, w[f"clk_{copy}"], half, True)
        edges = edges[edges > START_PS - PERIOD_PS / 2]
        if edges.size != n:
            raise deck.BenchError(f"{name}: clk_{copy} has {edges.size} rising edges, not {n}")
        split = lm.crossings(t, np.abs(w[f"xsaff_{copy}.ol"] - w[f"xsaff_{copy}.or"]), half, True)
        rows = []
        for k, skew in enumerate(sequence):
            bit = pdsearch.classify(level_at(t, w[f"q_{copy}"], edges[k] + PERIOD_PS / 2), vdd + step)
            if k % 2 == 0:
                if bit != 0:
                    raise deck.BenchError(f"{name}: conditioning cycle {k} of copy {copy} did not read 0")
                continue
            settled = split[(split > edges[k]) & (split < edges[k] + PERIOD_PS / 2)]
            rows.append((float(skew), bit, float(settled[0] - edges[k]) if settled.size else None))
        result[copy] = rows
    return result


def mixed_zone(skews, bits):
    """The decision's uncertain range from probes (any order, several copies pooled).

    q is 1 for data early enough (low skew) and 0 for data late. Returns (zone, inner, outer):
    zone = (earliest skew that read 0, latest skew that read 1), which may be empty (its first
    end above its second) when every 1 lies below every 0; inner and outer are the probe intervals
    about the zone's ends that a further probe can narrow: (the probe below the earliest 0, that
    0) and (that latest 1, the probe above it). An unresolved probe (bit None) reads both.
    Raises FlipOutside when no probe reads 0 below a 1 can be found at the ends (the zone reaches
    the first or last probe), and MeasureError for bad input.
    """
    if len(skews) == 0 or len(skews) != len(bits):
        raise MeasureError("the zone needs equal, non-empty lists of skews and bits")
    for skew, bit in zip(skews, bits):
        if bit not in (0, 1, None) or not _finite(skew):
            raise MeasureError(f"bad probe ({skew}, {bit})")
    zeros = [s for s, b in zip(skews, bits) if b in (0, None)]
    ones = [s for s, b in zip(skews, bits) if b in (1, None)]
    every = sorted(set(float(s) for s in skews))
    if not zeros or (ones and max(ones) == every[-1]):
        raise FlipOutside(f"reads 1 up to the latest probe, {every[-1]:.4f} ps", +1)
    if not ones or min(zeros) == every[0]:
        raise FlipOutside(f"reads 0 from the earliest probe, {every[0]:.4f} ps", -1)
    first_zero, last_one = min(zeros), max(ones)
    below = max(s for s in every if s < first_zero)
    above = min(s for s in every if s > last_one)
    return (first_zero, last_one), (below, first_zero), (last_one, above)


def measure_saff(e, prior):
    """saff_band_ps: the data-to-clock skew range where the decision is not fixed.

    Two copies at vdd -+ 5 mV take the same probes; the band runs from the earliest data that
    reads 0 in either copy to the latest that reads 1 in either (a decision not resolved half a
    REF period after the clock reads both), each end narrowed to a few fs by rounds of probes,
    plus that final resolution. With a monotonic flip in each copy, this is the distance between
    the two copies' flips: the skews whose decision the supply disturbance can turn.
    """
    low, high, step = SAFF_FIRST
    skews = [prior + x for x in np.arange(low, high + step / 2, step)]
    probes = []
    rounds, extra = 0, 0
    while True:
        got = saff_run(e, f"saff{rounds}" + (f"_{extra}" if extra else ""), skews)
        probes += [row for copy, _ in SAFF_COPIES for row in got[copy]]
        try:
            zone, inner, outer = mixed_zone([p[0] for p in probes], [p[1] for p in probes])
        except FlipOutside as outside:
            extra += 1
            if extra > SAFF_EXTRA_RUNS:
                raise deck.BenchError(f"saff: {outside}, after {SAFF_EXTRA_RUNS} further rounds")
            every = [p[0] for p in probes]
            edge = max(every) if outside.direction > 0 else min(every)
            skews = [edge + outside.direction * (k + 1) * step for k in range(len(skews))]
            deck.progress(f"saff: {outside}; probes from {min(skews):.1f} to {max(skews):.1f} ps")
            continue
        except MeasureError as error:
            raise deck.BenchError(f"saff: {error}")
        resolution = max(inner[1] - inner[0], outer[1] - outer[0])
        if rounds == SAFF_ROUNDS:
            break
        skews = sorted(set(probe_grid(*inner, SAFF_PROBES) + probe_grid(*outer, SAFF_PROBES)))
        rounds += 1
    band = max(zone[1] - zone[0], 0.0) + resolution
    unresolved = sum(1 for p in probes if p[1] is None)
    slowest = max(p[2] for p in probes if p[2] is not None)
    deck.progress(f"saff: reads 0 from {zone[0]:.4f} ps and 1 up to {zone[1]:.4f} ps (data after clock at the "
                  f"sources, copies at vdd -+ 5 mV), ends to {resolution:.4f} ps; {unresolved} probes unresolved "
                  f"after T/2, slowest resolution {slowest:.0f} ps")
    if resolution > 0.2 * band:
        raise deck.BenchError(f"saff: zone ends found to {resolution:.4f} ps only, against a band of {band:.4f} ps")
    return band


# ---------------------------------------------------------------- the part

def measure_front(e, vernier=True):
    """rx_ps, pair_skew_ps, pd, vernier and saff_band_ps at e's corner (deck.env()); with vernier
    False the Vernier's run, which serves the TDC alone, is left out."""
    e["dir"].mkdir(parents=True, exist_ok=True)
    corner = e["corner"]
    if corner not in PD_PRIORS:
        deck.progress(f"no priors for corner {corner}: tt's place the probes")
    pd_priors = PD_PRIORS.get(corner, PD_PRIORS["tt"])
    try:
        window, rx, pair, lead = measure_detector(e, pd_priors)
        # the Vernier's CLK_FB source is placed with the leaf's lead and the pair's skew just measured
        fine_tdc = (measure_vernier(e, VERNIER_PRIORS.get(corner, VERNIER_PRIORS["tt"]), lead + pair)
                    if vernier else None)
        band = measure_saff(e, SAFF_PRIORS.get(corner, SAFF_PRIORS["tt"]))
    except ValueError as error:
        # a reading the helpers could not take (MeasureError, or a level pdsearch could not class)
        raise deck.BenchError(str(error))
    result = {"rx_ps": rx, "pair_skew_ps": pair, "pd": window, "saff_band_ps": band}
    if fine_tdc is not None:
        result["vernier"] = fine_tdc
    return result


def scalars(result, prefix=""):
    """(name, value) for every number in a nested dict, names joined by _."""
    out = []
    for key, value in result.items():
        name = f"{prefix}_{key}" if prefix else key
        if isinstance(value, dict):
            out += scalars(value, name)
        elif isinstance(value, (int, float)):
            out.append((name, float(value)))
    return out


def main():
    try:
        e = deck.env()
        result = measure_front(e)
    except deck.BenchError as error:
        sys.exit(f"blocks_front: {error}")
    for name, value in scalars(result):
        print(f"{name} = {value:.4f}")
    (e["dir"] / "blocks_front.json").write_text(json.dumps(result, indent=1) + "\n")
    total = sum(cpu for _, cpu in CPU)
    deck.progress("CPU " + ", ".join(f"{name} {cpu:.1f} s" for name, cpu in CPU) + f"; {total:.1f} s in all")


if __name__ == "__main__":
    main()
