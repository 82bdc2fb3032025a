"""Window detector bench: offset and fine window from a skew search, the half-period pattern."""
import ctypes
import ctypes.util
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pdsearch  # noqa: E402
from deck import memory  # noqa: E402

PERIOD_PS = 1250.0          # 800 MHz
RAMP_PS = 50.0              # source ramp, 0 to 100 % (40 ps 10-90 %)
LEAF_RAMP_PS = 150.0        # ramp into the leaf replica, about the bench tree's last branch node
START_PS = 500.0            # first reference edge
READ_AFTER_PS = 150.0       # an output is read this long after the next edge that clocks its flop
GUARD_PS = 30.0             # a stop lands this long before the next source edge it decides

# The search runs at reltol 1e-4: at 1e-3, 3e-4 and 2e-4 the flops decided 0.5 to 5 ps off
# and erratically, and the pads' crossings moved by 0.7 ps. It stays at 1e-4 through the low
# phases too: at 1e-3 from 400 ps after a cycle's later pin edge to 100 ps before the next
# source edge, a sample's window moved by 4 ps (tt sample 11). The fine line's steps need only
# ngspice's default 1e-3. KLU solves the same steps in less time.
# Bypass skips each device whose terminals moved less than those tolerances, and most of
# either deck rests at any instant: on the same 20 seeds a corner took 10 to 40 % less CPU
# (tt, ss_hot, ff_cold on a shared machine), 1 to 5 of its 40 fine flips moved by their 1 ps
# bracket and the fine step by at most 0.07 ps (design review B6). The fine line's operating point is found
# without it: with bypass, dynamic gmin stepping failed there in 7 of 20 samples at ff_cold.
OPTIONS = "klu"
BYPASS = "bypass=1"
SEARCH_RELTOL = 1e-4
FINE_RELTOL = 1e-3
# largest time step: halving it moves no figure by a tenth of its margin (design review A2).
# The search's edges set its steps: a 40 ps cap saved no CPU and moved fl by 0.9 ps.
MAX_STEP_PS = float(os.environ.get("PD_MAX_STEP_PS", "20"))
# the fine line's largest step moved by 0.4 % from reltol 1e-4 and a 7.5 ps cap at tt, and by
# 0.004 ps at a 10 ps cap; a 40 ps cap took it from 21.47 to 25.51 ps, and even at reltol 1e-4
# an 80 ps cap to 22.53 ps (tt sample 11), so the 20 ps cap stays though it sets 70 % of the
# deck's time points
FINE_MAX_STEP_PS = float(os.environ.get("PD_FINE_MAX_STEP_PS", "20"))

OUTPUTS = ("fe", "fl", "ce", "cl")
FINE = ("fl", "fe")
COARSE = ("cl", "ce")
REF_CLOCKED = ("fe", "ce")      # flops B and D, clocked by REF
FINE_SPAN_PS = 150.0            # fine flops are judged within this skew; beyond they read the next cycle
COARSE_SPAN_PS = 250.0
FINE_RESOLUTION_PS = 1.0
COARSE_RESOLUTION_PS = 5.0      # enough for a window one coarse step wide
FINE_FIRST_STEP_PS = 4.0        # two halvings of a first 4 ps bracket give 1 ps
COARSE_FIRST_STEP_PS = 16.0
MIXED_FLIP_PS = 2.0             # a flop at its flip may resolve either way
CONDITION_PS = 8.0
MAX_PROBES = 12
# The flops keep about 1 ps of memory of their last decision: at tt the fl flip read 1.1 ps
# lower in a sweep from above than from below. The flips are taken from below, as the
# earlier bench's ascending sweeps took them: each fl probe follows a cycle CONDITION_PS
# below it (a 0 at fl), and each fe probe follows the fl probe (a 0 at fe). Against sweeps
# in 0.1 ps steps these moved the fl flip by 0.1 to 0.2 ps and the fe flip by 0.15 ps (tt).
#
# half-period probes: CLK_FB this far either side of T/2. Each flop's margin grows
# towards one end (flop A's with skew, flop B's against it), so a mismatch sample needs
# only the two outer probes for the smallest margin; the nominal run takes all four
# for the pattern.
HALF_PERIOD_OFFSETS_PS = (-100.0, -40.0, 40.0, 100.0)
SAMPLE_HALF_PERIOD_OFFSETS_PS = (-100.0, 100.0)
MAX_CYCLES = 90
# Nominal flips at the pins (CLK_FB later is positive) and the leaf replica's lead over the
# pad, from the nominal runs of this bench; only where the search starts, never a result.
PRIORS = {
    "tt": {"fl": -27.5, "fe": 29.5, "cl": -101.0, "ce": 103.0, "lead": 208.1},
    "ss_hot": {"fl": -30.4, "fe": 20.6, "cl": -146.0, "ce": 136.0, "lead": 208.1},
    "ff_cold": {"fl": -25.6, "fe": 31.4, "cl": -67.0, "ce": 73.0, "lead": 208.1},
}
FINE_CODES = 16                 # fine_line: thermometer ft[15:0]
FINE_CLEAR_PS = 900.0           # the last edge needs up to 0.75 ns (ss_hot) to leave the fine line
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
# the leaf replica's buffer, cut from the kit's library: loading all of it took about 1 s a run
LEAF_CELL = "sky130_fd_sc_hd__clkbuf_4"
CELLS = ("rx", "saff", "window_pd", "arm_gate", "fine_line")
# Runs stop on this node's level: a stop on time itself sets a breakpoint, whose first-order
# step moved the detector's decisions by up to 1 ps wherever it fell among the edges.
TIMER = "Btimer timer 0 v=time*1e9"
SAVED = ("timer", "ref_pad", "fb_pad", "fe", "fl", "ce", "cl", "xdut.ffclk", "xdut.rdfd", "xdut.rfclk", "xdut.fdfd")
# stderr lines of ngspice that mean a run cannot be trusted
SPICE_ERROR = re.compile(r"error|no such|fail|cannot|can't|unknown|too small|abort|not found|singular", re.I)


def fail(message):
    sys.stderr.write(f"pd: {message}\n")
    sys.exit(1)


def progress(message):
    print(f"pd: {message}", file=sys.stderr, flush=True)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    env = {}
    for name in names:
        if not os.environ.get(name):
            fail(f"{name} is not set")
        env[name] = os.environ[name]
    env["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "")
    return env


def subcircuit(text, name):
    """The .subckt ... .ends block of name in a netlist's text; raises when it is missing or open."""
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends\b[^\n]*$", text, re.M | re.I | re.S)
    if not match:
        raise ValueError(f"subcircuit {name} not found")
    block = match.group(0)
    if len(re.findall(r"^\s*\.subckt\s", block, re.M | re.I)) != 1:
        raise ValueError(f"subcircuit {name} has no .ends of its own")
    return block.strip() + "\n"


def cell_files(netlist, folder):
    """Files to include: the netlist, which must hold every cell of the bench, and the leaf's kit cell."""
    text = open(netlist).read().lower()
    for cell in CELLS:
        if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.M):
            fail(f"subcircuit {cell} is not in the netlist")
    if not os.path.exists(KIT_CELLS):
        fail(f"kit cells not found: {KIT_CELLS}")
    try:
        block = subcircuit(open(KIT_CELLS).read(), LEAF_CELL)
    except ValueError as error:
        fail(f"{KIT_CELLS}: {error}")
    leaf = os.path.join(folder, "leaf_cell.spice")
    with open(leaf, "w") as handle:
        handle.write(block)
    return [netlist, leaf]


def pwl(edges, vdd, ramp=RAMP_PS):
    """PWL text for a clock from (rise time, fall time) pairs in ps, starting low."""
    points = ["0 0"]
    for rise, fall in edges:
        points += [f"{rise:.4f}p 0", f"{rise + ramp:.4f}p {vdd}",
                   f"{fall:.4f}p {vdd}", f"{fall + ramp:.4f}p 0"]
    return " ".join(points)


def front_end(vdd):
    """Sources, pads, receivers and the REF/FBR pair, loaded as in okaskew_track."""
    return [
        "Rref_source ref_source ref_pad 50",
        "Cref_pad ref_pad 0 150f",
        "* CLK_FB from a replica of the bench tree's leaf (benches/tree.spice)",
        "xleaf fb_source 0 0 vdd vdd fb_pad sky130_fd_sc_hd__clkbuf_4",
        "xleaf_wire fb_pad 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3",
        "xrx_ref ref_pad ref_in vdd 0 rx",
        "xrx_fb fb_pad fb_in vdd 0 rx",
        "Cw_ref_in ref_in 0 4f",
        "Cw_fb_in fb_in 0 4f",
        "xtrim_ref_in ref_in 0 sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75",
        "* REF and FBR: arm gates held open",
        "xref_gate ref_in vdd ref vdd 0 arm_gate",
        "xfbr_gate fb_in vdd fb vdd 0 arm_gate",
        "* the snapshot's armed gate on rx(CLK_IN), disarmed, and its twin on rx(CLK_FB)",
        "xsnap_gate ref_in 0 snap_clk vdd 0 arm_gate",
        "xsnap_twin fb_in 0 snap_twin vdd 0 arm_gate",
        "Csnap_clk snap_clk 0 5f",
        "Csnap_twin snap_twin 0 5f",
        "* the rest of REF's and FBR's loads in okaskew_track (line or its TDC entry,",
        "* divider or fb_seen flop, fine TDC, wire): about 35 fF each",
        "xref_load ref 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4",
        "xfb_load fb 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4",
    ]


def deck_head(env, title, files, vdd, options=OPTIONS):
    """Title, models, cells, the sample's seed, options and the supply."""
    lines = [f"* {title}", f".include {env['SIGNOFF_HEADER']}"]
    lines += [f".include {path}" for path in files]
    if env["SIGNOFF_SEED"]:
        lines.append(f".option seed={int(env['SIGNOFF_SEED'])}")
    lines += [f".options method=trap {options}", f"Vsupply vdd 0 {vdd}"]
    return lines


class SpiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_TEXT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Spice:
    """ngspice as a shared library, so that a run can stop, read its outputs and place its next edges.

    Sources are altered with their coming points only: ngspice drops an alter
    line of more than about a thousand characters without a word.
    """

    ALTER_LIMIT = 900

    def __init__(self, log_path):
        name = ctypes.util.find_library("ngspice")
        if not name:
            raise SpiceError("the ngspice shared library (libngspice) is not installed")
        self.lib = ctypes.CDLL(name)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.log_path = log_path
        self.output, self.checked = [], 0
        self._text = _TEXT(self._on_text)
        self._status = _TEXT(lambda text, ident, user: 0)
        self._exit = _EXIT(self._on_exit)
        self.lib.ngSpice_Init(self._text, self._status, self._exit, None, None, None, None)
        self.started = False
        for line in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"):
            self.command(line)

    def _on_text(self, text, ident, user):
        self.output.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.output.append(f"stderr ngspice exit request, status {status}")
        return 0

    def _check(self, what):
        new, self.checked = self.output[self.checked:], len(self.output)
        bad = [line for line in new if line.startswith("stderr") and SPICE_ERROR.search(line)
               and "redefinition" not in line]
        if bad:
            self.write_log()
            raise SpiceError(f"{what}: {bad[0][7:].strip()} (see {self.log_path})")

    def write_log(self):
        with open(self.log_path, "w") as handle:
            handle.write("\n".join(self.output) + "\n")

    def command(self, text):
        if self.lib.ngSpice_Command(text.encode()) != 0:
            self._check(text[:60])
            raise SpiceError(f"ngspice refused: {text[:60]}")
        self._check(text[:60])

    def load(self, lines):
        self.output.append("stdout * circuit: " + lines[0])
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        if self.lib.ngSpice_Circ(array) != 0:
            self._check("circuit")
            raise SpiceError("ngspice could not load the circuit")
        self._check("circuit")
        self.started = False

    def alter(self, source, points):
        """Replace a PWL source's points (time in ps, value) from the last one before now on."""
        now = self.now() if self.started else 0.0
        kept = [p for p in points if p[0] * 1e-12 >= now]
        kept = [p for p in points if p[0] * 1e-12 < now][-1:] + kept
        text = " ".join(f"{t * 1e-12:.7e} {v:.4g}" for t, v in kept)
        if len(text) > self.ALTER_LIMIT:
            raise SpiceError(f"alter of {source} holds too many points ({len(kept)})")
        self.command(f"alter @{source}[pwl] = [ {text} ]")

    def stop_when(self, condition):
        """Run or resume until condition holds (an ngspice stop condition)."""
        self.command("delete all")
        self.command(f"stop when {condition}")
        self.command("resume" if self.started else "run")
        self.started = True

    def run_to(self, time_ps):
        """Run or resume past time_ps; the circuit must hold TIMER."""
        self.stop_when(f"v(timer) > {time_ps * 1e-3:.6f}")
        if self.now() < time_ps * 1e-12:
            self.write_log()
            raise SpiceError(f"the run ended at {self.now() * 1e9:.3f} ns, before {time_ps / 1e3:.3f} ns")

    def vector(self, name, scale=1.0):
        """A vector of the current run as a list (time in s, node voltages in V), times scale."""
        pointer = self.lib.ngGet_Vec_Info(name.encode())
        if not pointer or not pointer.contents.v_realdata:
            raise SpiceError(f"no vector {name}")
        info = pointer.contents
        # a slice of the C array is a list of floats; numpy's import alone took 0.4 s of CPU a run
        values = info.v_realdata[:info.v_length]
        return values if scale == 1.0 else [value * scale for value in values]

    def now(self):
        pointer = self.lib.ngGet_Vec_Info(b"time")
        if not pointer or pointer.contents.v_length == 0:
            return 0.0
        info = pointer.contents
        return info.v_realdata[info.v_length - 1]

    def remove(self):
        self.command("remcirc")


class Cycle:
    """One REF period of the search run: CLK_FB's intended skew at the pins and what it is for."""

    def __init__(self, kind, skew, lead, search=None):
        self.kind, self.skew, self.lead, self.search = kind, skew, lead, search
        self.pins = self.realized = None
        self.levels = {}

    def __repr__(self):
        return f"{self.kind}{'/' + self.search if self.search else ''} {self.skew:.2f}"


class SearchRun:
    """The detector with its front end, each cycle's CLK_FB edge placed from the readings so far.

    Cycle k's REF source edge comes at START + kT; CLK_FB's at its skew less the leaf's
    lead, and it falls on the next cycle's skew, so that every CLK_FB rising edge
    follows a low phase of T/2. A stop after the next edges have clocked the flops
    reads cycle k-1 and places cycle k+1, so each search waits two cycles for a reading.
    """

    def __init__(self, spice, env, files, nominal):
        self.spice, self.env, self.files, self.nominal = spice, env, files, nominal
        self.vdd = float(env["SIGNOFF_VDD"])
        priors = PRIORS.get(env["SIGNOFF_CORNER"], PRIORS["tt"])
        self.lead = priors["lead"]
        self.lead_measured = None
        tolerance = MIXED_FLIP_PS
        self.searches = {name: pdsearch.FlipSearch(name, priors[name], FINE_FIRST_STEP_PS, FINE_RESOLUTION_PS,
                                                   FINE_SPAN_PS, tolerance, MAX_PROBES) for name in FINE}
        if nominal:
            self.searches.update({name: pdsearch.FlipSearch(name, priors[name], COARSE_FIRST_STEP_PS,
                                                            COARSE_RESOLUTION_PS, COARSE_SPAN_PS, tolerance,
                                                            MAX_PROBES) for name in COARSE})
        self.offsets = HALF_PERIOD_OFFSETS_PS if nominal else SAMPLE_HALF_PERIOD_OFFSETS_PS
        self.phases = ["fine"] + (["coarse"] if nominal else []) + ["half"] + (["hold"] if nominal else [])
        self.queue = []
        self.cycles = []
        self.fb_points = [(0.0, 0.0)]
        self.strobe_points = [(0.0, self.vdd)]
        self.waves = None
        self.unread_tail = False

    # --- deck

    @staticmethod
    def ref_edges(count):
        """REF source's (rise, fall) pairs in ps for the first count cycles."""
        return [(START_PS + k * PERIOD_PS, START_PS + (k + 0.5) * PERIOD_PS) for k in range(count)]

    def ref_points(self, count):
        """REF source's PWL points (time in ps, value) through cycle count-1's fall, low after it."""
        points = [(0.0, 0.0)]
        for rise, fall in self.ref_edges(count):
            points += [(rise, 0.0), (rise + RAMP_PS, self.vdd), (fall, self.vdd), (fall + RAMP_PS, 0.0)]
        return points

    def lines(self):
        vdd = self.vdd
        count = MAX_CYCLES
        ref_edges = self.ref_edges(count)
        stop = START_PS + count * PERIOD_PS
        lines = deck_head(self.env, "window_pd skew search", self.files, vdd, f"{OPTIONS} {BYPASS} reltol={SEARCH_RELTOL}")
        lines += [f"Vref_source ref_source 0 pwl({pwl(ref_edges, vdd)})",
                  "Vfb_source fb_source 0 pwl(0 0 1e-6 0)"]
        lines += front_end(vdd)
        lines += [f"Vstrobe strobe 0 pwl(0 {vdd} 1e-6 {vdd})",
                  "xdut ref fb strobe fe fl ce cl vdd 0 window_pd",
                  TIMER,
                  f".tran 1p {stop:.1f}p 0 {MAX_STEP_PS}p",
                  ".save " + " ".join(f"v({node})" for node in SAVED),
                  ".end"]
        return lines

    # --- times (ps)

    @staticmethod
    def ref_rise(k):
        return START_PS + k * PERIOD_PS

    def fb_rise(self, k):
        cycle = self.cycles[k]
        return self.ref_rise(k) + cycle.skew - cycle.lead

    def pin_skew(self, k):
        """Cycle k's skew at the pins as placed: its intended skew, corrected by the measured lead."""
        cycle = self.cycles[k]
        lead = self.lead_measured if self.lead_measured is not None else cycle.lead
        return cycle.skew - cycle.lead + lead

    def read_times(self, k):
        """Read times of cycle k's decisions: (REF-clocked, CLK_FB-clocked).

        A half-period probe's REF-clocked flops decide on the next REF edge, so they
        are read a period later. The last cycle's CLK_FB-clocked flops are read as if
        its skew repeated.
        """
        lag = 2 if self.cycles[k].kind in ("half", "tail") else 1
        following = k + 1 if k + 1 < len(self.cycles) else k
        return (self.ref_rise(k + lag) + READ_AFTER_PS,
                self.ref_rise(k + 1) + self.pin_skew(following) + READ_AFTER_PS)

    # --- schedule

    def _turn(self, phase):
        """The next block of cycles for the searches of the phase that are still open.

        A fine block is a conditioning cycle CONDITION_PS below every skew the fl probe
        may take, the fl probe, and the fe probe: each probed flop's last decision is
        then 0, as when the flip is approached from below. A coarse block probes one
        coarse flop the same way.
        """
        if phase == "fine":
            fl, fe = self.searches["fl"], self.searches["fe"]
            block = []
            outcomes = fl.outcomes()
            if outcomes:
                block += [Cycle("condition", min(outcomes) - CONDITION_PS, 0.0), Cycle("probe", None, 0.0, "fl")]
            if fe.outcomes():
                if not outcomes:
                    # the fe probe still follows a cycle at the fl flip
                    block.append(Cycle("filler", fl.bracket()[0], 0.0))
                block.append(Cycle("probe", None, 0.0, "fe"))
            return block
        for name in COARSE:
            outcomes = self.searches[name].outcomes()
            if outcomes:
                return [Cycle("condition", min(outcomes) - CONDITION_PS, 0.0), Cycle("probe", None, 0.0, name)]
        return []

    def _half_block(self):
        middle = PERIOD_PS / 2
        block = [Cycle("half", middle + offset, 0.0) for offset in self.offsets]
        return block + [Cycle("tail", middle + self.offsets[-1], 0.0)]

    def plan_next(self):
        """The cycle after the last planned one, or None when the run is complete."""
        while True:
            while not self.queue:
                if not self.phases:
                    return None
                phase = self.phases[0]
                if phase in ("fine", "coarse"):
                    self.queue = self._turn(phase)
                    if not self.queue:
                        self.phases.pop(0)
                else:
                    self.queue = self._half_block() if phase == "half" else [Cycle("hold", 0.0, 0.0)]
                    self.phases.pop(0)
            cycle = self.queue[0]
            if cycle.skew is None:
                search = self.searches[cycle.search]
                try:
                    if search.done():
                        # the reading that landed since the turn began resolved it
                        self.queue.pop(0)
                        continue
                    cycle.skew = search.propose()
                except pdsearch.Pending:
                    raise SpiceError(f"internal: {cycle.search} probe planned before its last reading landed")
            break
        # CLK_FB falls on this skew one cycle earlier: that fall must come after the stop
        lead = self.lead_measured
        floor = max(0.0, self.pin_skew(len(self.cycles) - 1)) + READ_AFTER_PS + lead - PERIOD_PS / 2 + GUARD_PS
        if cycle.skew < floor:
            return Cycle("bridge", floor + 1.0, lead)
        self.queue.pop(0)
        if cycle.kind == "probe":
            self.searches[cycle.search].next()
        cycle.lead = lead
        return cycle

    # --- run

    def ends_quiet(self, cycle):
        """True for a sample's tail, planned last: its run ends without its edges."""
        return cycle.kind == "tail" and not self.queue and not self.phases

    def _place(self, k, quiet=False):
        """CLK_FB points of cycle k's fall (on cycle k+1's skew) and of cycle k+1's rise (none if quiet)."""
        rise = self.fb_rise(k + 1)
        fall = self.ref_rise(k) + PERIOD_PS / 2 + self.cycles[k + 1].skew - self.cycles[k + 1].lead
        self.fb_points += [(fall, self.vdd), (fall + LEAF_RAMP_PS, 0.0)]
        if not quiet:
            self.fb_points += [(rise, 0.0), (rise + LEAF_RAMP_PS, self.vdd)]

    def run(self):
        spice = self.spice
        spice.load(self.lines())
        # cycles 0 and 1 settle the circuit from its operating point (a first probe on the
        # third cycle read 1 ps off); both take the lead from the table, later cycles the
        # lead measured on cycle 0
        self.cycles = [Cycle("warm", 0.0, self.lead), Cycle("warm", 0.0, self.lead)]
        rise0 = self.fb_rise(0)
        self.fb_points += [(rise0, 0.0), (rise0 + LEAF_RAMP_PS, self.vdd)]
        self._place(0)
        spice.alter("vfb_source", self.fb_points)
        spice.run_to(self.ref_rise(0) + PERIOD_PS / 2)
        self._read_waves()
        self._measure_lead()
        k, taken = 1, 0
        while True:
            # cycle k-1's flops have decided and been read once cycle k's edges are in
            spice.run_to(self.ref_rise(k) + max(0.0, self.pin_skew(k)) + READ_AFTER_PS + 1.0)
            self._read_waves()
            taken = self._take_landed(taken)
            cycle = self.plan_next()
            if cycle is None:
                break
            if len(self.cycles) >= MAX_CYCLES - 3:
                raise SpiceError(f"the search needs more than {MAX_CYCLES} cycles")
            self.cycles.append(cycle)
            if cycle.kind == "hold":
                # strobe falls 0.8 T after the last probe's REF source edge: after that
                # probe's edges reach the detector, before the hold cycle's
                fall = self.ref_rise(k) + 0.8 * PERIOD_PS
                self.strobe_points += [(fall, self.vdd), (fall + RAMP_PS, 0.0)]
                spice.alter("vstrobe", self.strobe_points)
            # A sample's last cycle, its tail, is never read: its edges only stood in for a next
            # clocking edge before the last half-period probe's reads. That probe's figures
            # come from edges before the tail's CLK_FB rise (its margins) and from levels that
            # hold until a next clocking edge (its reads), so the tail keeps REF's edge, on
            # which that probe's REF-clocked flops decide, and its fall, and drops the rest.
            # With the fine line deck's end on its last edge and vectors read without numpy:
            # 20 samples a corner side by side with commit 6f293e7 (run by hand with signoff's
            # headers, schematic), 23.48 to 22.20 s of CPU a sample at tt, 21.36 to 20.92 at
            # ss_hot, 28.69 to 27.96 at ff_cold (a loaded machine), every printed figure the same.
            quiet = self.ends_quiet(cycle)
            self._place(k, quiet)
            spice.alter("vfb_source", self.fb_points)
            if quiet:
                spice.alter("vref_source", self.ref_points(k + 2))
            k += 1
        last = len(self.cycles) - 1
        self.unread_tail = self.ends_quiet(self.cycles[last])
        if not self.unread_tail:
            # the last cycle's CLK_FB falls on its own skew; run until every reading has landed
            fall = self.ref_rise(last) + PERIOD_PS / 2 + self.cycles[last].skew - self.cycles[last].lead
            self.fb_points += [(fall, self.vdd), (fall + LEAF_RAMP_PS, 0.0)]
            spice.alter("vfb_source", self.fb_points)
        # a sample's run ends once its last half-period probe has been read
        read = last if self.unread_tail else last + 1
        end = max((max(self.read_times(index)) for index in range(taken, read)), default=self.waves["time"][-1])
        if self.cycles[last].kind == "hold":
            end = max(end, self.ref_rise(last + 1) + 2 * READ_AFTER_PS)
        spice.run_to(end + 1.0)
        self._read_waves()
        taken = self._take_landed(taken, read)
        if taken != read:
            raise SpiceError(f"internal: {read - taken} cycles unread at the end of the run")
        spice.write_log()

    def _take_landed(self, taken, count=None):
        """Read every cycle from `taken` on (before `count`) whose outputs have landed, in order; returns the next unread."""
        count = len(self.cycles) if count is None else count
        while taken < count and max(self.read_times(taken)) <= self.waves["time"][-1]:
            self._take(taken)
            taken += 1
        return taken

    def _read_waves(self):
        self.waves = {name: self.spice.vector(name) for name in SAVED}
        self.waves["time"] = self.spice.vector("time", scale=1e12)

    def _measure_lead(self):
        """The leaf replica's lead: its pad follows CLK_IN's by this much at zero source skew."""
        t, half = self.waves["time"], self.vdd / 2
        ref = pdsearch.crossing_after(t, self.waves["ref_pad"], half, self.ref_rise(0))
        fb = pdsearch.crossing_after(t, self.waves["fb_pad"], half, self.fb_rise(0))
        self.lead_measured = self.cycles[0].lead + (fb - ref) - self.cycles[0].skew
        progress(f"the leaf replica's pad follows CLK_IN's by {self.lead_measured:.1f} ps at zero source skew")

    def _take(self, k):
        """Pin skew and output levels of cycle k; a probe's reading goes to its search."""
        cycle, t, half = self.cycles[k], self.waves["time"], self.vdd / 2
        ref = pdsearch.crossing_after(t, self.waves["ref_pad"], half, self.ref_rise(k))
        fb = pdsearch.crossing_after(t, self.waves["fb_pad"], half, self.fb_rise(k))
        cycle.pins = fb - ref
        cycle.realized = self.pin_skew(k)
        read_ref, read_fb = self.read_times(k)
        for output in OUTPUTS:
            at = read_ref if output in REF_CLOCKED else read_fb
            cycle.levels[output] = pdsearch.value_at(t, self.waves[output], at)
        if cycle.kind == "probe":
            bit = pdsearch.classify(cycle.levels[cycle.search], self.vdd)
            if bit is None:
                progress(f"{cycle.search}: probe {cycle.realized:.2f} ps unresolved")
            self.searches[cycle.search].add(cycle.realized, bit)

    # --- results

    def shift(self):
        """Mean of pin skew less realized source skew over the probes; they must agree within 1 ps."""
        shifts = [c.pins - c.realized for c in self.cycles if c.kind in ("probe", "half")]
        if max(shifts) - min(shifts) > 1.0:
            raise SpiceError(f"pin skew does not follow the source skew ({min(shifts):.2f} to {max(shifts):.2f} ps)")
        return sum(shifts) / len(shifts)

    def check_unresolved(self):
        for name, search in self.searches.items():
            low, high = search.bracket()
            if len(search.unsettled) > 2:
                raise SpiceError(f"{name}: {len(search.unsettled)} unresolved probes")
            for skew in search.unsettled:
                if not low - 1.0 <= skew <= high + 1.0:
                    raise SpiceError(f"{name}: probe {skew:.2f} ps unresolved away from the flip ({low:.2f}, {high:.2f})")

    def half_period(self):
        """Pattern flag and the smallest data pulse margin of the half-period probes."""
        t, half = self.waves["time"], self.vdd / 2
        indices = [k for k, c in enumerate(self.cycles) if c.kind == "half"]
        clocks, falls, fe_bits, fl_bits = [], [], [], []
        for k in indices:
            cycle = self.cycles[k]
            fb_rise, next_ref = self.fb_rise(k), self.ref_rise(k + 1)
            clocks += [pdsearch.crossing_after(t, self.waves["xdut.ffclk"], half, fb_rise),
                       pdsearch.crossing_after(t, self.waves["xdut.rfclk"], half, next_ref)]
            falls += [pdsearch.crossing_after(t, self.waves["xdut.rdfd"], half, self.ref_rise(k), rising=False),
                      pdsearch.crossing_after(t, self.waves["xdut.fdfd"], half, fb_rise, rising=False)]
            bits = {output: pdsearch.level_to_bit(cycle.levels[output], self.vdd) for output in OUTPUTS}
            fe_bits.append(bits["fe"])
            fl_bits.append(bits["fl"])
            progress(f"half period: skew {cycle.pins:.1f} ps at the pins reads (fe, fl) = ({bits['fe']}, {bits['fl']}),"
                     f" (ce, cl) = ({bits['ce']}, {bits['cl']})")
        return pdsearch.half_period_ok(fe_bits, fl_bits), pdsearch.smallest_margin(clocks, falls)

    def check_settled_end(self):
        """The tail (and the hold) must read settled levels; with strobe low no output may change.

        A sample's tail is not read (SearchRun.run); half_period() reads the last
        half-period probe's four outputs as settled levels.
        """
        t = self.waves["time"]
        for k, cycle in enumerate(self.cycles):
            if cycle.kind == "tail" and self.unread_tail:
                continue
            if cycle.kind in ("tail", "hold"):
                for output in OUTPUTS:
                    try:
                        pdsearch.level_to_bit(cycle.levels[output], self.vdd)
                    except ValueError as error:
                        raise SpiceError(f"{cycle.kind} cycle {k} {output}: {error}")
            if cycle.kind == "hold":
                for output in OUTPUTS:
                    before = pdsearch.value_at(t, self.waves[output], self.ref_rise(k) + READ_AFTER_PS)
                    after = pdsearch.value_at(t, self.waves[output], self.ref_rise(k + 1) + 2 * READ_AFTER_PS)
                    if pdsearch.level_to_bit(before, self.vdd) != pdsearch.level_to_bit(after, self.vdd):
                        raise SpiceError(f"{output} changed with strobe low")


def fine_line_ports(netlist):
    """Port list of fine_line in the netlist; ports beyond in, out, ft0..ft15, vdd, vss are tied low."""
    text = open(netlist).read()
    match = re.search(r"^\s*\.subckt\s+fine_line\s+(.*?)$((?:\n\+.*$)*)", text, re.M | re.I)
    if not match:
        fail("subcircuit fine_line is not in the netlist")
    ports = (match.group(1) + " " + match.group(2).replace("+", " ")).split()
    known = {"in": "line_in", "out": "line_out", "vdd": "vdd", "vss": "0"}
    known.update({f"ft{bit}": f"ft{bit}" for bit in range(FINE_CODES)})
    nodes = []
    for port in ports:
        if port.lower() in known:
            nodes.append(known[port.lower()])
        else:
            progress(f"fine_line port {port} is held low in this bench")
            nodes.append("0")
    missing = set(known) - {port.lower() for port in ports}
    if missing:
        fail(f"fine_line lacks the ports {', '.join(sorted(missing))}")
    return nodes


def fine_step(spice, env):
    """Largest and mean step of fine_line over its 17 codes, rising and falling edges.

    A 50 ohm clock source with 50 ps edges at 800 MHz drives the line through a kit
    inverter, and the line drives an inv_mux input. Each code holds two periods and
    the second period's edges are timed. Codes change while the line input rests low,
    as the controller changes them. The steps depend on the clock's phases (a low phase
    57 ps short slowed the next falling edge by 3 ps), so the line runs as in the loop.
    The run ends once the last code's rising edge has left the line.
    """
    vdd = float(env["SIGNOFF_VDD"])
    ports = fine_line_ports(env["SIGNOFF_NETLIST"])
    hold = 2
    codes = list(range(FINE_CODES + 1))
    timed = [(index * hold + 1) * PERIOD_PS for index in codes]
    # the last code's rising edge enters at timed + T/2; it leaves within 0.75 ns (ss_hot)
    stop = timed[-1] + PERIOD_PS / 2 + FINE_CLEAR_PS
    lines = deck_head(env, "fine_line steps", [env["SIGNOFF_NETLIST"]], vdd, f"{OPTIONS} reltol={FINE_RELTOL}")
    lines += [
        f"Vclock clock_source 0 pulse(0 {vdd} 0 {RAMP_PS}p {RAMP_PS}p {PERIOD_PS / 2 - RAMP_PS}p {PERIOD_PS}p)",
        "Rclock clock_source clock 50",
        "xdrive_n line_in clock 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xdrive_p line_in clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Cw_line_in line_in 0 1f",
        f"xfine {' '.join(ports)} fine_line",
        "xnext_n next line_out 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        "xnext_p next line_out vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94",
        "Cw_line_out line_out 0 1f",
        "Cnext next 0 3f",
    ]
    # line_in rests low while the clock is high: codes change a quarter period in
    for bit in range(FINE_CODES):
        points = ["0 0"]
        for index, code in enumerate(codes):
            level = vdd if code > bit else 0.0
            start = index * hold * PERIOD_PS + PERIOD_PS / 4
            points.append(f"{start:.1f}p {points[-1].split()[1]}")
            points.append(f"{start + 20.0:.1f}p {level}")
        lines.append(f"Vft{bit} ft{bit} 0 pwl({' '.join(points)})")
    lines += [TIMER, f".tran 1p {stop:.1f}p 0 {FINE_MAX_STEP_PS}p", ".save v(line_in) v(line_out) v(timer)", ".end"]
    spice.load(lines)
    spice.run_to(1.0)
    spice.command(f"option {BYPASS}")
    # the run ends once the last code's rising edge has left the line, the last edge timed:
    # from just before it enters, wait for line_out to be low (at ss_hot the falling edge
    # before it may still be in the line), then for line_out to rise. A line that never
    # rises runs on to the deck's end and fails on its missing crossing below.
    spice.run_to(timed[-1] + PERIOD_PS / 2 - 20.0)
    half = vdd / 2
    if spice.vector("line_out")[-1] > half:
        spice.stop_when(f"v(line_out) < {half:.4f}")
    spice.stop_when(f"v(line_out) > {half:.4f}")
    spice.write_log()
    t = spice.vector("time", scale=1e12)
    line_in, line_out = spice.vector("line_in"), spice.vector("line_out")
    delays = {"rise": [], "fall": []}
    for index in codes:
        # the driver inverts: line_in falls on the clock's rise, rises on its fall
        for edge, start in (("fall", timed[index] - 20.0), ("rise", timed[index] + PERIOD_PS / 2 - 20.0)):
            rising = edge == "rise"
            entered = pdsearch.crossing_after(t, line_in, half, start, rising)
            left = pdsearch.crossing_after(t, line_out, half, start, rising)
            delays[edge].append(left - entered)
    spice.remove()
    largest, means = 0.0, []
    for edge in ("rise", "fall"):
        if max(delays[edge]) > FINE_CLEAR_PS:
            raise SpiceError(f"fine line {edge} delay {max(delays[edge]):.1f} ps, longer than the deck leaves it")
        progress(f"fine line {edge} delays " + " ".join(f"{d:.1f}" for d in delays[edge]))
        largest = max(largest, pdsearch.largest_step(delays[edge]))
        means.append(pdsearch.mean_step(delays[edge]))
    return largest, sum(means) / len(means)


def main():
    started = os.times()
    env = environment()
    os.makedirs(env["SIGNOFF_DIR"], exist_ok=True)
    os.chdir(env["SIGNOFF_DIR"])
    files = cell_files(env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"])
    nominal = not env["SIGNOFF_SEED"]
    progress(f"corner {env['SIGNOFF_CORNER']}, seed {env['SIGNOFF_SEED'] or 'none'}")
    # the shared library's run holds about 0.5 GB at tt: a token of the machine's ngspice pool,
    # held until this process ends (its lock file closes with it)
    pool = memory(1)
    pool.__enter__()
    try:
        spice = Spice(os.path.join(env["SIGNOFF_DIR"], "pd_spice.log"))
        search = SearchRun(spice, env, files, nominal)
        search.run()
        for name in search.searches:
            if not search.searches[name].done():
                raise SpiceError(f"{name}: flip not resolved")
        search.check_unresolved()
        search.check_settled_end()
        shift = search.shift()
        flips = {name: s.flip() + shift for name, s in search.searches.items()}
        probes = sum(1 for c in search.cycles if c.kind == "probe")
        progress(f"search: {len(search.cycles)} cycles, {probes} probes: "
                 + ", ".join(f"{name} {s.bracket()[0] + shift:.2f} to {s.bracket()[1] + shift:.2f} ps"
                             for name, s in search.searches.items()))
        offset, width = pdsearch.window(flips["fl"], flips["fe"])
        pattern_ok, margin = search.half_period()
        spice.remove()
        step, step_mean = fine_step(spice, env)
    except (SpiceError, ValueError) as error:
        fail(str(error))
    print(f"offset_ps = {offset:.3f}")
    print(f"window_ps = {width:.3f}")
    print(f"fine_step_ps = {step:.3f}")
    print(f"fine_step_mean_ps = {step_mean:.3f}")
    print(f"window_fine_steps = {width / step:.4f}")
    if nominal:
        coarse_offset, coarse_width = pdsearch.window(flips["cl"], flips["ce"])
        print(f"coarse_window_ps = {coarse_width:.3f}")
        print(f"coarse_offset_ps = {coarse_offset:.3f}")
    print(f"half_period_pattern_ok = {pattern_ok}")
    print(f"half_period_margin_ps = {margin:.3f}")
    used = os.times()
    progress(f"CPU {used.user - started.user + used.system - started.system:.1f} s")


if __name__ == "__main__":
    main()
