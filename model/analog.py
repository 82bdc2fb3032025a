"""Edge-by-edge model of the okaskew analog blocks."""
import bisect
import math
import random
from dataclasses import dataclass

from .blocks import N_TAPS

N_FDC = 32
FDC_ZERO = 16            # ones at the Vernier's zero
FRAME = 8                # REF periods a controller cycle
STROBE_EDGE = 6          # frame edge that strobes the detector
FT_REST = 8


@dataclass
class Tree:
    """CLK_OUT to CLK_FB against time: the loads at the start, a jump and a drift."""
    start_ps: float
    jump_ps: float = 0.0
    jump_at_ps: float = math.inf
    drift_at_ps: float = math.inf
    drift_every_ps: float = math.inf
    drift_ps: tuple = ()         # delay removed once the first i + 1 loads are off
    jump_off_at_ps: float = math.inf

    def delay(self, t):
        delay = self.start_ps
        if self.jump_at_ps <= t < self.jump_off_at_ps:
            delay += self.jump_ps
        if t >= self.drift_at_ps and self.drift_ps:
            off = min(int((t - self.drift_at_ps) // self.drift_every_ps) + 1, len(self.drift_ps))
            delay -= self.drift_ps[off - 1]
        return delay


def make_tree(blocks, banks=None, extra_ps=0.0, tree_ps=None, jump_loads=0, jump_ps=None,
              jump_at_ps=math.inf, drift_at_ps=math.inf, drift_every_ps=math.inf, drift_loads=0):
    """A Tree from bank loads (or a given delay), a jump by loads or by ps, and a drift."""
    banks = blocks.banks_max if banks is None else banks
    start = (blocks.tree(banks) if tree_ps is None else tree_ps) + extra_ps
    if jump_ps is None:
        jump_ps = blocks.tree_jump_ps[jump_loads - 1] if jump_loads else 0.0
    if drift_loads > banks:
        raise ValueError(f"a drift of {drift_loads} loads with {banks} on")
    drift = tuple(blocks.tree(banks) - blocks.tree(banks - off) for off in range(1, drift_loads + 1))
    return Tree(start, jump_ps, jump_at_ps, drift_at_ps, drift_every_ps, drift)


def wrap(x, period):
    """x into [-T/2, T/2)."""
    return (x + period / 2.0) % period - period / 2.0


def steady_skew(blocks, period, tree_ps, ct, ft, inv):
    """CLK_FB rising less CLK_IN rising at the pins, codes held, wrapped."""
    rise = blocks.path(ct, ft, inv)[0]
    launch = period / 2.0 if inv else 0.0
    return wrap(launch + rise + tree_ps, period)


def extra_for_skew(blocks, period, tree_ps, ct, ft, inv, skew_ps):
    """Extra tree delay in [0, T) that gives `skew_ps` at the pins at held codes."""
    return (skew_ps - steady_skew(blocks, period, tree_ps, ct, ft, inv)) % period


@dataclass
class Controls:
    """The controller's outputs after a CLK_CTL edge, codes as counts."""
    ct: int = 0
    ft: int = FT_REST
    inv: int = 0
    off: int = 1
    tdc: int = 0
    arm_c: int = 0
    arm_f: int = 0
    fb_clr: int = 1
    fhold: int = 0


@dataclass
class Readings:
    """The analog side's words at a CLK_CTL edge, as the controller's ports take them."""
    q: int = 0
    fdc: int = 0
    fe: int = 0
    fl: int = 0
    ce: int = 0
    cl: int = 0
    fb_seen: int = 0


class Loop:
    """REF, the lines, the tree, FBR and the TDCs and detector, one CLK_IN edge at a time.

    Edge i of CLK_IN is the rising edge of period i // 2 for even i and its falling edge for odd
    i. Each controller cycle k launches the edges whose REF crossing lies from CLK_CTL edge k plus
    the code delay to the same point of edge k + 1, at the codes of edge k, and returns the
    words for edge k + 1."""

    def __init__(self, blocks, freq_hz, tree, seed=0, start_ps=0.0):
        self.blocks = blocks
        self.period = 1e12 / freq_hz
        self.tree = tree
        self.start = start_ps
        self.random = random.Random(seed)

        # Line state at the edge being launched
        self.next_edge = 0
        self.line_ct = 0
        self.line_ft = FT_REST
        self.target_ct = 0
        self.pending_ft = None
        self.inv = 0
        self.off = 1
        self.release_edge = 0
        self.out_high = False
        self.controls = Controls()

        # FBR at the REF/FBR pair, CLK_FB rising at the pins
        self.fbr_times = []
        self.fbr_levels = []
        self.fbr_rising = []
        self.fb_pins = []
        self.errors = {}
        self.first_fb_ps = None

        # CLK_OUT's shortest phase and largest edge displacement (all, and since `locked` was set)
        self.last_out = None
        self.last_rise_delay = None
        self.min_phase_ps = math.inf
        self.max_displacement_ps = 0.0
        self.locked = False
        self.max_displacement_locked_ps = 0.0

        # Words held between strobes
        self.readings = Readings()
        self.fb_armed_ps = None
        self.fb_seen_ps = None

    # CLK_IN and REF, analytic
    def clk_in(self, edge):
        return self.start + (edge // 2) * self.period + (edge % 2) * self.period / 2.0

    def ref(self, edge):
        rx = self.blocks.rx_fall_ps if edge % 2 else self.blocks.rx_rise_ps
        return self.clk_in(edge) + rx

    def ctl(self, k):
        """CLK_CTL edge k: div8 out after REF rising 8 k."""
        return self.ref(2 * FRAME * k) + self.blocks.ctl_delay_ps

    def cycle_of(self, t):
        return math.floor((t - self.ctl(0)) / (FRAME * self.period))

    def ref_level(self, t):
        n = math.floor((t - self.start - self.blocks.rx_rise_ps) / self.period)
        if n < 0:
            return 0
        return int(t < self.ref(2 * n + 1) or t >= self.ref(2 * n + 2))

    def fbr_level(self, t):
        i = bisect.bisect_right(self.fbr_times, t)
        return self.fbr_levels[i - 1] if i else 0

    # Codes at the lines
    def update(self, controls):
        old = self.controls
        if controls.ct != self.target_ct:
            # CT and FT change together, on the first edge through the switched cell
            self.target_ct = controls.ct
            self.pending_ft = controls.ft
        elif not controls.fhold:
            # The fine latches follow FT at once while fhold is low, and stay shut while it is high
            self.line_ft = controls.ft
            self.pending_ft = None
        if old.off and not controls.off:
            self.release_edge = self.next_edge + 2 * self.blocks.mux_release_periods
        self.off = controls.off
        self.inv = controls.inv
        self.controls = controls

    def advance_line(self):
        """One REF edge through the line: a parallel load opens it a cell at a time."""
        if self.line_ct == self.target_ct:
            return
        per_edge = max(1, (self.blocks.open_cells_per_period + 1) // 2)
        step = max(-per_edge, min(per_edge, self.target_ct - self.line_ct))
        self.line_ct += step
        if self.pending_ft is not None:
            self.line_ft = self.pending_ft
            self.pending_ft = None

    def launch(self, edge):
        """CLK_OUT, CLK_FB and FBR from CLK_IN edge `edge`."""
        self.advance_line()
        rising = (edge % 2 == 0) != bool(self.inv)
        if rising and (self.off or edge < self.release_edge):
            self.last_rise_delay = None
            return
        if not rising and not self.out_high:
            return

        blocks = self.blocks
        rise, fall = blocks.path(self.line_ct, self.line_ft, self.inv)
        out = self.clk_in(edge) + (rise if rising else fall)
        fb = out + self.tree.delay(out) + (0.0 if rising else blocks.tree_fall_less_rise_ps)
        fbr = fb + (blocks.rx_rise_ps if rising else blocks.rx_fall_ps) + blocks.pair_skew_ps
        self.out_high = rising
        self.record_out(edge, out, rising)

        if self.fbr_times and fbr < self.fbr_times[-1]:
            at = bisect.bisect_right(self.fbr_times, fbr)
            self.fbr_times.insert(at, fbr)
            self.fbr_levels.insert(at, int(rising))
        else:
            self.fbr_times.append(fbr)
            self.fbr_levels.append(int(rising))
        if rising:
            bisect.insort(self.fbr_rising, fbr)
            self.record_pins(fb)

    def record_out(self, edge, out, rising):
        if self.last_out is not None:
            self.min_phase_ps = min(self.min_phase_ps, out - self.last_out)
        self.last_out = out
        if rising:
            delay = out - self.clk_in(edge)
            if self.last_rise_delay is not None:
                moved = abs(delay - self.last_rise_delay)
                self.max_displacement_ps = max(self.max_displacement_ps, moved)
                if self.locked:
                    self.max_displacement_locked_ps = max(self.max_displacement_locked_ps, moved)
            self.last_rise_delay = delay

    def record_pins(self, fb):
        """Phase error at the pins: CLK_FB rising less the nearest CLK_IN rising."""
        if self.first_fb_ps is None:
            self.first_fb_ps = fb
        n = round((fb - self.start) / self.period)
        error = fb - (self.start + n * self.period)
        self.fb_pins.append((fb, error))
        cycle = self.cycle_of(self.ref(2 * n))
        self.errors.setdefault(cycle, []).append(error)

    # Sense-amplifier flops
    def decide(self, margin):
        """A flop's decision for an input `margin` ps past its threshold; seeded inside the band."""
        band = self.blocks.saff_band_ps
        if margin >= band / 2.0:
            return 1
        if margin <= -band / 2.0:
            return 0
        return int(self.random.random() < 0.5 + margin / band)

    def tap_level(self, tap, t):
        """Snapshot flop k: FBR's level through tap k, polarity removed, sampled at t."""
        rise_delay = self.blocks.taps_ps[tap]
        fall_delay = self.blocks.taps_fall_ps[tap]
        half_band = self.blocks.saff_band_ps / 2.0
        i = bisect.bisect_right(self.fbr_times, t - min(rise_delay, fall_delay) + half_band)
        arrivals = sorted((self.fbr_times[j] + (rise_delay if self.fbr_levels[j] else fall_delay),
                           self.fbr_levels[j]) for j in range(max(0, i - 4), i))

        def level(x):
            latest = [value for arrival, value in arrivals if arrival <= x]
            if latest:
                return latest[-1]
            return 1 - arrivals[0][1] if arrivals else 0

        return self.sample(level, t, [arrival for arrival, value in arrivals])

    def sample(self, level, t, edges):
        """A flop taking `level` at t; an edge of it inside the band is a seeded draw."""
        half_band = self.blocks.saff_band_ps / 2.0
        earlier, settled = level(t - half_band), level(t + half_band)
        if earlier == settled:
            return settled
        edge = min((e for e in edges if t - half_band < e <= t + half_band), key=lambda e: abs(e - t))
        return settled if self.decide(t - edge) else earlier

    def snapshot(self, ref_edge):
        """q as the decoder takes it, from the REF rising edge `ref_edge`."""
        self.blocks.need_tdc("the snapshot")
        t = self.ref(ref_edge) + self.blocks.snapshot_clock_ps
        word = 0
        for tap in range(N_TAPS):
            word |= self.tap_level(tap, t) << tap
        return word

    def nearest_fbr_rising(self, t):
        i = bisect.bisect_left(self.fbr_rising, t)
        near = [self.fbr_rising[j] for j in (i - 1, i) if 0 <= j < len(self.fbr_rising)]
        near = [edge for edge in near if abs(edge - t) < self.period / 2.0]
        return min(near, key=lambda edge: abs(edge - t)) if near else None

    def vernier_lead(self, ref_edge):
        """FBR's lead over REF at the Vernier, ps, or None without an FBR edge near."""
        t = self.ref(ref_edge)
        fbr = self.nearest_fbr_rising(t)
        return None if fbr is None else t - fbr

    def vernier(self, ref_edge):
        """fdc: flop i is 1 where FBR leads REF by more than zero + (i - 15) LSB."""
        self.blocks.need_tdc("the Vernier")
        lead = self.vernier_lead(ref_edge)
        if lead is None:
            return 0
        lsb, zero = self.blocks.vernier_lsb_ps, self.blocks.vernier_zero_ps
        word = 0
        for i in range(N_FDC):
            word |= self.decide(lead - (zero + (i - FDC_ZERO + 1) * lsb)) << i
        return word

    def detector(self, ref_edge):
        """(fe, fl, ce, cl) after the strobed REF edge `ref_edge`; a flop not clocked holds."""
        blocks = self.blocks
        centre = blocks.pd_offset_ps + blocks.pair_skew_ps
        half = blocks.pd_window_ps / 2.0
        coarse_half = blocks.pd_coarse_window_ps / 2.0
        pulse = blocks.pd_pulse_ps
        ref = self.ref(ref_edge)
        fe, fl, ce, cl = (self.readings.fe, self.readings.fl, self.readings.ce, self.readings.cl)

        # B and D, clocked by REF: FBR's data pulse, FBR's level
        fbr = self.nearest_fbr_rising(ref)
        b = 0
        if fbr is not None:
            skew = fbr - ref
            if skew > centre - pulse:
                b = self.decide(centre + half - skew)
        fe = 1 - b
        ce = 1 - self.sample(self.fbr_level, ref + centre + coarse_half, self.fbr_times)

        # A and C, clocked by the FBR edge that passes the strobe latch
        first = bisect.bisect_left(self.fbr_rising, ref - self.period / 2.0)
        if first < len(self.fbr_rising) and self.fbr_rising[first] < ref + self.period / 2.0:
            fbr = self.fbr_rising[first]
            a = 0
            for rising in (ref_edge - 2, ref_edge, ref_edge + 2):
                skew = fbr - self.ref(rising)
                if skew < centre + pulse and skew > centre - half - blocks.saff_band_ps:
                    a = max(a, self.decide(skew - (centre - half)))
            fl = a
            sample_at = fbr - centre + coarse_half
            n = math.floor((sample_at - self.start) / self.period)
            ref_edges = [self.ref(edge) for edge in range(2 * n - 2, 2 * n + 4) if edge >= 0]
            cl = self.sample(self.ref_level, sample_at, ref_edges)
        return fe, fl, ce, cl

    def fb_seen(self, t):
        return int(self.fb_seen_ps is not None and self.fb_seen_ps < t)

    # One controller cycle
    def cycle(self, k, controls):
        """Run cycle k at the codes of CLK_CTL edge k; return the words for edge k + 1."""
        self.update(controls)
        horizon = self.ctl(k + 1) + self.blocks.code_delay_ps
        while self.ref(self.next_edge) < horizon:
            self.launch(self.next_edge)
            self.next_edge += 1

        # fb_seen: the kit flop, reset while fb_clr is high
        if controls.fb_clr:
            self.fb_armed_ps = None
            self.fb_seen_ps = None
        elif self.fb_armed_ps is None:
            self.fb_armed_ps = self.ctl(k) + self.blocks.code_delay_ps
        if self.fb_armed_ps is not None and self.fb_seen_ps is None:
            i = bisect.bisect_left(self.fbr_rising, self.fb_armed_ps)
            if i < len(self.fbr_rising):
                self.fb_seen_ps = self.fbr_rising[i]

        # Words at edge k + 1: the last armed REF edge's snapshot and count, the strobed detector
        last = 2 * FRAME * (k + 1)
        readings = self.readings
        if controls.arm_c:
            readings.q = self.snapshot(last)
        if controls.arm_f:
            readings.fdc = self.vernier(last)
        readings.fe, readings.fl, readings.ce, readings.cl = self.detector(2 * (FRAME * k + STROBE_EDGE))
        readings.fb_seen = self.fb_seen(self.ctl(k + 1))
        return readings

    def cycle_error(self, k):
        """Mean phase error at the pins over the CLK_FB edges of cycle k's REF edges, or None."""
        errors = self.errors.get(k)
        return sum(errors) / len(errors) if errors else None


def count_ones(word):
    return bin(word).count("1")


def thermometer_code(word, width):
    """Code of a thermometer word; ValueError if it is not one."""
    code = count_ones(word)
    if word != (1 << code) - 1 or code > width:
        raise ValueError(f"not a thermometer word: {word:#x}")
    return code


def fdc_count(lead_ps, blocks):
    """The Vernier's count for a lead outside every flop's band."""
    blocks.need_tdc("the Vernier's count")
    steps = math.floor((lead_ps - blocks.vernier_zero_ps) / blocks.vernier_lsb_ps)
    return max(0, min(N_FDC, FDC_ZERO + steps))

