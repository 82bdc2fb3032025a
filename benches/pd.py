"""Window detector bench: offset and window widths from a skew search, the half-period pattern.

CLK_IN comes from a 50 ohm source with 50 ps ramps at 800 MHz into the loop deck's
150 fF pad; CLK_FB from a replica of the bench tree's leaf (a kit clkbuf_4 into 18 fF
of wire), so that rx sees the tree's slow edge as in the loop. Both pass rx
receivers and the REF/FBR pair (arm_gate each, held open, and REF's trim on ref_in),
and reach the window detector as REF and FBR, each loaded like REF in the IP. A
short run at zero skew measures the leaf's lead over the pad, and every CLK_FB
source edge comes that much earlier, so that source skews are pin skews.
Each run is one transient in which every cycle carries one probe skew (CLK_FB
against CLK_IN at the pins). Three runs narrow each output's flip: a 25 ps
grid over +-100 ps with probes at +-150 and +-200 ps, then 4 probes inside each
bracket (5 ps), then 4 more inside the fine brackets (1 ps); the coarse flips
stop at 5 ps. Skews are reported at the pins.
The first run ends with the far probe (every output 1) and one cycle with
strobe low in which fb returns to zero skew (fe, ce would read 0: outputs must
not change).
The last run ends with CLK_FB near half a period from CLK_IN, on both sides;
the detector must read the fourth pattern (fe, fl) = (1, 0) there, which the
controller takes as a false lock (R3, A6).
The window is converted to fine steps with the largest step of the fine line,
measured in a short run of fine_line over its 17 codes.
"""
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pdsearch  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD_PS = 1250.0          # 800 MHz
RAMP_PS = 50.0              # source ramp, 0 to 100 % (40 ps 10-90 %)
LEAF_RAMP_PS = 150.0        # ramp into the leaf replica, about the bench tree's last branch node
START_PS = 500.0            # first reference edge
WARMUP = 1                  # cycle at zero skew before the probes
HOLD = 1                    # strobe-low cycle at the end of the first run
SPAN_PS = 200.0             # search range, either side of zero
FINE_SPAN_PS = 150.0        # the fine flops' search range
# first run: 25 ps apart over +-100 ps, where every fine flip lay at the three
# corners; +-150 and +-SPAN_PS bound a flip outside (the coarse window reaches
# about +-140 ps at ss_hot, past 150 in some samples), which later runs narrow
GRID_PS = [-SPAN_PS, -150.0] + [-100.0 + 25.0 * k for k in range(9)] + [150.0]
INNER = 4                   # probes inside each bracket in later runs
RUNS = 3
# reltol tighter than the default: timing decisions to 0.1 ps (2e-4 moved some
# flips by 1 ps); KLU solves the same steps in less time than the default solver
OPTIONS = "reltol=1e-4 klu"
# largest time step: halving it moves no figure by a tenth of its margin (A2)
MAX_STEP_PS = float(os.environ.get("PD_MAX_STEP_PS", "20"))
OUTPUTS = ("fe", "fl", "ce", "cl")
FINE = ("fe", "fl")
REF_CLOCKED = ("fe", "ce")      # flops B and D, clocked by REF
COARSE_RESOLUTION_PS = 5.0
# a flop at its flip may resolve either way with the last cycle's history
MIXED_FLIP_PS = 2.0
# half-period probes: CLK_FB this far either side of T/2
HALF_PERIOD_OFFSETS_PS = (-100.0, -40.0, 40.0, 100.0)
READ_AFTER_PS = 150.0
# fine line deck: its last edge needs up to 0.75 ns (ss_hot) to leave the line
FINE_CLEAR_PS = 900.0
# the fine line's delays are read from its output's crossings: a 10 ps cap
# moved its steps by 0.5 %, 7.5 ps by under 0.1 %
FINE_MAX_STEP_PS = 0.375 * MAX_STEP_PS
FINE_CODES = 16                 # fine_line: thermometer ft[15:0]
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
CELLS = ("rx", "saff", "window_pd", "arm_gate", "fine_line")


def fail(message):
    sys.stderr.write(f"pd: {message}\n")
    sys.exit(1)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    env = {}
    for name in names:
        if not os.environ.get(name):
            fail(f"{name} is not set")
        env[name] = os.environ[name]
    env["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "")
    return env


def cell_files(netlist):
    """Files to include: the netlist, which must hold every cell of the bench, and the kit's cells."""
    text = open(netlist).read().lower()
    for cell in CELLS:
        if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.M):
            fail(f"subcircuit {cell} is not in the netlist")
    if not os.path.exists(KIT_CELLS):
        fail(f"kit cells not found: {KIT_CELLS}")
    return [netlist, KIT_CELLS]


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


def deck_head(env, title, files, vdd):
    """Title, models, cells, the sample's seed, options and the supply."""
    lines = [f"* {title}", f".include {env['SIGNOFF_HEADER']}"]
    lines += [f".include {path}" for path in files]
    if env["SIGNOFF_SEED"]:
        lines.append(f".option seed={int(env['SIGNOFF_SEED'])}")
    lines += [f".options method=trap {OPTIONS}", f"Vsupply vdd 0 {vdd}"]
    return lines


def leaf_lead(env, files):
    """Time by which CLK_FB's pad follows CLK_IN's for sources at zero skew, in ps.

    Three cycles through the front end; the third cycle's rising crossings.
    """
    vdd = float(env["SIGNOFF_VDD"])
    edges = [(START_PS + k * PERIOD_PS, START_PS + (k + 0.5) * PERIOD_PS) for k in range(3)]
    lines = deck_head(env, "leaf replica lead", files, vdd)
    lines += [f"Vref_source ref_source 0 pwl({pwl(edges, vdd)})",
              f"Vfb_source fb_source 0 pwl({pwl(edges, vdd, LEAF_RAMP_PS)})"]
    lines += front_end(vdd)
    td = edges[2][0]
    lines += [f".tran 1p {START_PS + 3 * PERIOD_PS:.1f}p 0 {MAX_STEP_PS}p",
              f".meas tran lead_ref when v(ref_pad)={vdd / 2} rise=1 td={td:.1f}p",
              f".meas tran lead_fb when v(fb_pad)={vdd / 2} rise=1 td={td:.1f}p", ".end"]
    output_text = run_ngspice(env, "pd_lead", "\n".join(lines) + "\n")
    try:
        values = pdsearch.parse_measures(output_text, ["lead_ref", "lead_fb"])
    except ValueError as error:
        fail(f"leaf lead: {error}")
    return (values["lead_fb"] - values["lead_ref"]) * 1e12


def deck(env, files, skews, hold=False, half_period=(), lead=0.0):
    """Deck for one run; skews and half_period are the probe cycles' source skews in ps.

    hold: strobe drops after the last probe for HOLD cycles at zero skew.
    lead: CLK_FB's source edges come this much earlier (the leaf replica's lead).
    half_period: probes near T/2 after the search probes, so flop B's decision
    on each comes at the next REF edge; its outputs are read one period later,
    a last cycle repeats the last skew, and the data pulse margins are measured.
    """
    if hold and half_period:
        raise ValueError("a run ends either with the hold or with the half-period probes")
    vdd = float(env["SIGNOFF_VDD"])
    half_period = list(half_period)
    if hold:
        tail = [0.0] * HOLD
    elif half_period:
        tail = half_period[-1:]
    else:
        tail = []
    cycles = [0.0] * WARMUP + list(skews) + half_period + tail
    count = len(cycles)
    first_half = WARMUP + len(skews)
    halves = range(first_half, first_half + len(half_period))
    ref_edges = [(START_PS + k * PERIOD_PS, START_PS + (k + 0.5) * PERIOD_PS) for k in range(count)]
    # fb falls on the next cycle's skew: every fb rising edge follows a low phase
    # of T/2, as in the loop, where a sampled edge comes several cycles after a
    # code change
    following = list(cycles[1:]) + [cycles[-1]]
    fb_edges = [(START_PS + k * PERIOD_PS + s - lead, START_PS + (k + 0.5) * PERIOD_PS + n - lead)
                for k, (s, n) in enumerate(zip(cycles, following))]
    last = first_half - 1
    stop = START_PS + count * PERIOD_PS + READ_AFTER_PS + 400.0
    if hold:
        # 0.8 T after the last probe's REF edge at the source: the detector's
        # pins lag the sources by rx and the pair (0.25 to 0.6 ns), so strobe
        # lands after both of the last probe's edges there and before the
        # hold cycle's edges
        strobe_fall = START_PS + last * PERIOD_PS + 1000.0
        strobe = f"pwl(0 {vdd} {strobe_fall:.1f}p {vdd} {strobe_fall + RAMP_PS:.1f}p 0)"
    else:
        strobe = f"{vdd}"
    lines = deck_head(env, "window_pd skew search", files, vdd)
    lines += [
        f"Vref_source ref_source 0 pwl({pwl(ref_edges, vdd)})",
        f"Vfb_source fb_source 0 pwl({pwl(fb_edges, vdd, LEAF_RAMP_PS)})",
    ]
    lines += front_end(vdd)
    lines += [
        f"Vstrobe strobe 0 {strobe}",
        "xdut ref fb strobe fe fl ce cl vdd 0 window_pd",
        f".tran 1p {stop:.1f}p 0 {MAX_STEP_PS}p",
    ]
    half = vdd / 2
    names = []
    for k in range(count):
        # skew at the pins: pad crossings after each source edge
        lines.append(f".meas tran tr{k} when v(ref_pad)={half} rise=1 td={ref_edges[k][0]:.1f}p")
        lines.append(f".meas tran tf{k} when v(fb_pad)={half} rise=1 td={fb_edges[k][0]:.1f}p")
        names += [f"tr{k}", f"tf{k}"]
        # An output changes 0.4 to 1.1 ns after the source edge that clocks its
        # flop (rx, pair, detector): read it READ_AFTER_PS after the next such
        # edge (at its pin: the source edge plus the leaf's lead), before that
        # edge's decision lands. fb clocks fl and cl; REF
        # clocks fe and ce, which for the half-period probes decide on the
        # next REF edge, so they are read one period later.
        read_fb = fb_edges[k + 1][0] + lead + READ_AFTER_PS if k + 1 < count else stop - 10.0
        lag = 2 if k in halves else 1
        read_ref = min(START_PS + (k + lag) * PERIOD_PS + READ_AFTER_PS, stop - 10.0)
        for output in OUTPUTS:
            read = read_ref if output in REF_CLOCKED else read_fb
            lines.append(f".meas tran {output}{k} find v({output}) at={read:.1f}p")
            names.append(f"{output}{k}")
    # data pulse end against the clock that must read it low, both flops
    for k in halves:
        ref_rise, fb_rise = ref_edges[k][0], fb_edges[k][0]
        next_ref = START_PS + (k + 1) * PERIOD_PS
        lines += [
            f".meas tran clock_a{k} when v(xdut.ffclk)={half} rise=1 td={fb_rise:.1f}p",
            f".meas tran data_a{k} when v(xdut.rdfd)={half} fall=1 td={ref_rise:.1f}p",
            f".meas tran clock_b{k} when v(xdut.rfclk)={half} rise=1 td={next_ref:.1f}p",
            f".meas tran data_b{k} when v(xdut.fdfd)={half} fall=1 td={fb_rise:.1f}p",
        ]
        names += [f"clock_a{k}", f"data_a{k}", f"clock_b{k}", f"data_b{k}"]
    lines.append(".end")
    return "\n".join(lines) + "\n", cycles, names


def run_ngspice(env, name, text):
    """Write and run one deck; its log goes beside it. Returns ngspice's output in lower case."""
    path = os.path.join(env["SIGNOFF_DIR"], f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=env["SIGNOFF_DIR"],
                            capture_output=True, text=True)
    log = path.replace(".sp", ".log")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"ngspice failed in {name} (see {log})")
    for line in result.stdout.splitlines():
        if re.match(r"^\s*\w+\s+failed", line) or "measurement failed" in line.lower():
            fail(f"{name}: {line.strip()}")
    return result.stdout.lower()


def simulate(env, files, run, skews, hold=False, half_period=(), lead=0.0):
    """One run: pin skews and output levels of the search probes and of the half-period probes.

    Returns (search, halves, values): each of search and halves holds "pins"
    and "levels" (a list a output); search also holds "shift", the mean of pin
    skew less source skew over its probes.
    """
    text, cycles, names = deck(env, files, skews, hold, half_period, lead)
    output_text = run_ngspice(env, f"pd_run{run}", text)
    try:
        values = pdsearch.parse_measures(output_text, names)
    except ValueError as error:
        fail(f"run {run}: {error}")
    vdd = float(env["SIGNOFF_VDD"])
    pins, levels = [], {output: [] for output in OUTPUTS}
    for k in range(len(cycles)):
        pins.append((values[f"tf{k}"] - values[f"tr{k}"]) * 1e12)
        for output in OUTPUTS:
            levels[output].append(values[f"{output}{k}"])
    # settled levels: warm-up, and from the last probe on when the run ends
    # with the hold or the half-period probes
    last = WARMUP + len(skews) + len(half_period) - 1
    checked = list(range(WARMUP))
    if hold or half_period:
        checked += list(range(last, len(cycles)))
    bits = {}
    for output in OUTPUTS:
        for k in checked:
            try:
                pdsearch.level_to_bit(levels[output][k], vdd)
            except ValueError as error:
                fail(f"run {run} cycle {k} {output}: {error}")
        bits[output] = [1 if level > 0.5 * vdd else 0 for level in levels[output]]
    # hold: the strobe-low cycles must leave every output as the last probe set it
    if hold:
        for output in OUTPUTS:
            for k in range(last + 1, len(cycles)):
                if bits[output][k] != bits[output][last]:
                    fail(f"run {run}: {output} changed with strobe low")
    probes = list(skews) + list(half_period)
    span = slice(WARMUP, WARMUP + len(probes))
    shift = [p - s for p, s in zip(pins[span], probes)]
    if max(shift) - min(shift) > 1.0:
        fail(f"run {run}: pin skew does not follow the source skew ({min(shift):.2f} to {max(shift):.2f} ps)")
    split = WARMUP + len(skews)
    search = {"pins": pins[WARMUP:split],
              "levels": {output: levels[output][WARMUP:split] for output in OUTPUTS},
              "shift": sum(shift[:len(skews)]) / len(skews) if skews else 0.0}
    halves = {"pins": pins[split:split + len(half_period)],
              "levels": {output: levels[output][split:split + len(half_period)] for output in OUTPUTS},
              "cycles": list(range(split, split + len(half_period)))}
    return search, halves, values


def resolution(bracket, unresolved):
    """Uncertainty of a flip: the bracket, or half of it when an unresolved probe splits it."""
    low, high = bracket
    if any(low < skew < high for skew in unresolved):
        return 0.5 * (high - low)
    return high - low


def fine_step(env):
    """Largest and mean step of fine_line over its 17 codes, rising and falling edges.

    A 50 ohm clock source with 50 ps edges drives the line through a kit
    inverter, and the line drives an inv_mux input; each code holds two
    periods and the second period's edges are timed. Codes change while the
    line input rests low, as the controller changes them.
    """
    vdd = float(env["SIGNOFF_VDD"])
    hold = 2
    codes = list(range(FINE_CODES + 1))
    timed = [(index * hold + 1) * PERIOD_PS for index in codes]
    # the last code's rising edge enters at timed + T/2; it leaves within 0.75 ns
    stop = timed[-1] + PERIOD_PS / 2 + FINE_CLEAR_PS
    ft = " ".join(f"ft{i}" for i in range(FINE_CODES))
    lines = deck_head(env, "fine_line steps", [env["SIGNOFF_NETLIST"]], vdd)
    lines += [
        f"Vclock clock_source 0 pulse(0 {vdd} 0 {RAMP_PS}p {RAMP_PS}p {PERIOD_PS / 2 - RAMP_PS}p {PERIOD_PS}p)",
        "Rclock clock_source clock 50",
        "xdrive_n line_in clock 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xdrive_p line_in clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Cw_line_in line_in 0 1f",
        f"xfine line_in line_out {ft} 0 0 vdd 0 fine_line",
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
    lines.append(f".tran 1p {stop:.1f}p 0 {FINE_MAX_STEP_PS}p")
    half = vdd / 2
    names = []
    for index in codes:
        # the driver inverts: line_in falls on the clock's rise, rises on its fall
        for edge, td in (("fall", timed[index] - 20.0), ("rise", timed[index] + PERIOD_PS / 2 - 20.0)):
            name = f"d{edge}{index}"
            lines.append(f".meas tran {name} trig v(line_in) val={half} {edge}=1 td={td:.1f}p"
                         f" targ v(line_out) val={half} {edge}=1 td={td:.1f}p")
            names.append(name)
    lines.append(".end")
    output_text = run_ngspice(env, "pd_fine_line", "\n".join(lines) + "\n")
    try:
        values = pdsearch.parse_measures(output_text, names)
        largest, means = 0.0, []
        for edge in ("rise", "fall"):
            delays = [values[f"d{edge}{index}"] * 1e12 for index in codes]
            if max(delays) > FINE_CLEAR_PS:
                raise ValueError(f"{edge} delay {max(delays):.1f} ps, longer than the deck leaves it")
            print(f"pd: fine line {edge} delays " + " ".join(f"{d:.1f}" for d in delays), file=sys.stderr)
            largest = max(largest, pdsearch.largest_step(delays))
            means.append(pdsearch.mean_step(delays))
    except ValueError as error:
        fail(f"fine line run: {error}")
    return largest, sum(means) / len(means)


def half_period_result(env, halves, values):
    """Pattern flag and the worst data pulse margin of the half-period probes."""
    vdd = float(env["SIGNOFF_VDD"])
    try:
        bits = {output: [pdsearch.level_to_bit(level, vdd) for level in halves["levels"][output]]
                for output in OUTPUTS}
        clocks, falls = [], []
        for k in halves["cycles"]:
            for flop in ("a", "b"):
                clocks.append(values[f"clock_{flop}{k}"] * 1e12)
                falls.append(values[f"data_{flop}{k}"] * 1e12)
        margin = pdsearch.smallest_margin(clocks, falls)
        ok = pdsearch.half_period_ok(bits["fe"], bits["fl"])
    except (ValueError, KeyError) as error:
        fail(f"half-period probes: {error}")
    for skew, fe, fl, ce, cl in zip(halves["pins"], bits["fe"], bits["fl"], bits["ce"], bits["cl"]):
        print(f"pd: half period: skew {skew:.1f} ps at the pins reads (fe, fl) = ({fe}, {fl}),"
              f" (ce, cl) = ({ce}, {cl})", file=sys.stderr)
    return ok, margin


def within_reach(output, settled, bits, slow):
    """Probes an output is judged on: the fine flops only within +-FINE_SPAN_PS.

    Beyond it they read the neighbouring cycle's data pulse (fe read 1 at -200 ps
    at ff_cold); only the coarse flops, whose window reaches about +-140 ps at
    ss_hot, use the far probes.
    """
    if output not in FINE:
        return settled, bits, slow
    kept = [abs(skew) <= FINE_SPAN_PS for skew in settled]
    return ([x for x, k in zip(settled, kept) if k], [b for b, k in zip(bits, kept) if k],
            [x for x in slow if abs(x) <= FINE_SPAN_PS])


def main():
    env = environment()
    os.makedirs(env["SIGNOFF_DIR"], exist_ok=True)
    with open(os.path.join(env["SIGNOFF_DIR"], ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    files = cell_files(env["SIGNOFF_NETLIST"])
    corner = env["SIGNOFF_CORNER"]
    print(f"pd: corner {corner}, seed {env['SIGNOFF_SEED'] or 'none'}", file=sys.stderr)
    skews = GRID_PS + [SPAN_PS]
    half_period = [PERIOD_PS / 2 + offset for offset in HALF_PERIOD_OFFSETS_PS]
    probed = {output: ([], []) for output in OUTPUTS}
    unsettled = {output: [] for output in OUTPUTS}
    brackets, shifts = {}, []
    lead = leaf_lead(env, files)
    print(f"pd: the leaf replica's pad follows CLK_IN's by {lead:.1f} ps at zero source skew", file=sys.stderr)
    for run in range(1, RUNS + 1):
        # the far probe stays last in the first run: every output 1 before the hold
        if run > 1:
            skews = sorted(skews)
        search, halves, values = simulate(env, files, run, skews, hold=run == 1,
                                          half_period=half_period if run == RUNS else (), lead=lead)
        shifts.append(search["shift"])
        for output in OUTPUTS:
            try:
                settled, bits, slow = pdsearch.split_unsettled(
                    skews, search["levels"][output], float(env["SIGNOFF_VDD"]))
                for skew in slow:
                    print(f"pd: run {run} {output}: probe {skew:.2f} ps unresolved, dropped", file=sys.stderr)
                settled, bits, slow = within_reach(output, settled, bits, slow)
                unsettled[output].extend(slow)
                probed[output][0].extend(settled)
                probed[output][1].extend(bits)
                brackets[output] = pdsearch.bracket(*probed[output], tolerance=MIXED_FLIP_PS)
            except ValueError as error:
                fail(f"run {run} {output}: {error}")
        spans = {output: resolution(brackets[output], unsettled[output]) for output in OUTPUTS}
        widest = max(spans[output] for output in FINE)
        coarse = max(spans[output] for output in OUTPUTS if output not in FINE)
        print(f"pd: run {run} done, {len(skews)} probes, fine brackets <= {widest:.2f} ps,"
              f" coarse <= {coarse:.2f} ps", file=sys.stderr)
        skews = []
        for output, (low, high) in brackets.items():
            # coarse flips stop at COARSE_RESOLUTION_PS: enough for a window one coarse step wide
            if output in FINE or spans[output] > COARSE_RESOLUTION_PS:
                count = INNER
                if run == RUNS - 1:
                    # last run: probes close enough for the resolution even when
                    # the bracket still holds an unresolved probe
                    target = 1.0 if output in FINE else COARSE_RESOLUTION_PS
                    count = max(INNER, math.ceil((high - low) / target) - 1)
                skews += pdsearch.probes_between(low, high, count)
    if widest > 1.0:
        fail(f"fine search resolution {widest:.2f} ps, above 1 ps")
    if coarse > COARSE_RESOLUTION_PS:
        fail(f"coarse search resolution {coarse:.2f} ps, above {COARSE_RESOLUTION_PS} ps")
    # an unresolved probe must lie at its output's flip, and be rare
    for output in OUTPUTS:
        low, high = brackets[output]
        if len(unsettled[output]) > 2:
            fail(f"{output}: {len(unsettled[output])} unresolved probes")
        for skew in unsettled[output]:
            if not low - 1.0 <= skew <= high + 1.0:
                fail(f"{output}: probe {skew:.2f} ps unresolved away from the flip ({low:.2f}, {high:.2f})")
    # flips in source skew, moved to the pins by the receivers' mean skew
    shift = sum(shifts) / len(shifts)
    flips = {output: pdsearch.flip_point(*brackets[output]) + shift for output in OUTPUTS}
    offset, width = pdsearch.window(flips["fl"], flips["fe"])
    coarse_offset, coarse_width = pdsearch.window(flips["cl"], flips["ce"])
    pattern_ok, margin = half_period_result(env, halves, values)
    step, step_mean = fine_step(env)
    print(f"offset_ps = {offset:.3f}")
    print(f"window_ps = {width:.3f}")
    print(f"fine_step_ps = {step:.3f}")
    print(f"fine_step_mean_ps = {step_mean:.3f}")
    print(f"window_fine_steps = {width / step:.4f}")
    print(f"coarse_window_ps = {coarse_width:.3f}")
    print(f"coarse_offset_ps = {coarse_offset:.3f}")
    print(f"half_period_pattern_ok = {pattern_ok}")
    print(f"half_period_margin_ps = {margin:.3f}")


if __name__ == "__main__":
    main()
