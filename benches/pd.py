"""Window detector bench: offset and window widths from a skew search.

ref and fb come from 50 ohm sources with 50 ps ramps through rx receivers at
800 MHz. Each run is one transient in which every cycle carries one probe
skew (fb against ref); strobe stays high through the probes and a last probe at the far end
(every output 1), then drops for one hold cycle in which fb returns to zero
skew (fe, ce would read 0: outputs must not change).
Three runs narrow each output's flip: a 25 ps grid over +-150 ps, then 4
probes inside each bracket (5 ps), then 4 more inside the fine brackets
(1 ps); the coarse flips stop at 5 ps. Skews are reported at the window
detector's pins.
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pdsearch  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD_PS = 1250.0          # 800 MHz
RAMP_PS = 50.0              # source ramp, 0 to 100 % (40 ps 10-90 %)
START_PS = 2000.0           # first reference edge
WARMUP = 1                  # cycle at zero skew before the probes
HOLD = 1                    # strobe-low cycle at the end
SPAN_PS = 150.0             # search range, either side of zero
GRID = 13                   # probes in the first run, 25 ps apart
INNER = 4                   # probes inside each bracket in later runs
RUNS = 3
# tighter than the default: timing decisions to 0.1 ps
OPTIONS = "reltol=1e-4"
OUTPUTS = ("fe", "fl", "ce", "cl")
FINE = ("fe", "fl")
COARSE_RESOLUTION_PS = 5.0
# Nominal fine step per corner, the line bench's nominal value: to be replaced
# by the fine step the line bench measures.
FINE_STEP_PS = {"tt": 8.0, "ss_hot": 13.0, "ff_cold": 5.0}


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
    if env["SIGNOFF_CORNER"] not in FINE_STEP_PS:
        fail(f"no nominal fine step for corner {env['SIGNOFF_CORNER']}")
    return env


def cell_files(netlist):
    """Files to include: the netlist, plus window_pd and rx from analog/ when it lacks them."""
    text = open(netlist).read().lower()
    files = [netlist]
    for cell in ("window_pd", "rx"):
        if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.M):
            path = os.path.join(ROOT, "analog", f"{cell}.spice")
            if not os.path.exists(path):
                fail(f"subcircuit {cell} neither in the netlist nor in analog/")
            files.append(path)
    if not re.search(r"^\s*\.subckt\s+saff\s", text, re.M):
        fail("subcircuit saff is not in the netlist")
    return files


def pwl(edges, vdd):
    """PWL text for a clock from (rise time, fall time) pairs in ps, starting low."""
    points = ["0 0"]
    for rise, fall in edges:
        points += [f"{rise:.4f}p 0", f"{rise + RAMP_PS:.4f}p {vdd}",
                   f"{fall:.4f}p {vdd}", f"{fall + RAMP_PS:.4f}p 0"]
    return " ".join(points)


def deck(env, files, skews, hold_skew):
    """Deck for one run; skews are the probe cycles' source skews in ps."""
    vdd = float(env["SIGNOFF_VDD"])
    cycles = list([0.0] * WARMUP) + list(skews) + [hold_skew] * HOLD
    count = len(cycles)
    ref_edges = [(START_PS + k * PERIOD_PS, START_PS + (k + 0.5) * PERIOD_PS) for k in range(count)]
    # fb falls on the next cycle's skew: every fb rising edge follows a low phase
    # of T/2, as in the loop, where a sampled edge comes several cycles after a
    # code change (the strobe latches and the data replica settle slowly at ss_hot)
    following = list(cycles[1:]) + [cycles[-1]]
    fb_edges = [(START_PS + k * PERIOD_PS + s, START_PS + (k + 0.5) * PERIOD_PS + n)
                for k, (s, n) in enumerate(zip(cycles, following))]
    # strobe changes in REF's low phase, away from any probed fb edge
    strobe_fall = START_PS + (WARMUP + len(skews) - 1 + 0.5) * PERIOD_PS + 100.0
    stop = START_PS + count * PERIOD_PS + 300.0
    lines = ["* window_pd skew search", f".include {env['SIGNOFF_HEADER']}"]
    lines += [f".include {path}" for path in files]
    if env["SIGNOFF_SEED"]:
        lines.append(f".option seed={int(env['SIGNOFF_SEED'])}")
    lines += [
        f".options method=trap {OPTIONS}",
        "Vsupply vdd 0 {vdd}",
        f"Vref_source ref_source 0 pwl({pwl(ref_edges, vdd)})",
        "Rref_source ref_source ref_pad 50",
        f"Vfb_source fb_source 0 pwl({pwl(fb_edges, vdd)})",
        "Rfb_source fb_source fb_pad 50",
        "Cref_pad ref_pad 0 0.3p",
        "Cfb_pad fb_pad 0 0.3p",
        "xrx_ref ref_pad ref vdd 0 rx",
        "xrx_fb fb_pad fb vdd 0 rx",
        "Cw_ref ref 0 5f",
        "Cw_fb fb 0 5f",
        f"Vstrobe strobe 0 pwl(0 {vdd} {strobe_fall:.1f}p {vdd} {strobe_fall + RAMP_PS:.1f}p 0)",
        "xdut ref fb strobe fe fl ce cl vdd 0 window_pd",
        f".tran 20p {stop:.1f}p",
    ]
    half = vdd / 2
    names = []
    for k in range(count):
        lines.append(f".meas tran tr{k} when v(ref)={half} rise={k + 1}")
        lines.append(f".meas tran tf{k} when v(fb)={half} rise={k + 1}")
        names += [f"tr{k}", f"tf{k}"]
        # read just before the next fb edge at the pin
        if k + 1 < count:
            read = fb_edges[k + 1][0] - 20.0
        else:
            read = stop - 10.0
        for output in OUTPUTS:
            lines.append(f".meas tran {output}{k} find v({output}) at={read:.1f}p")
            names.append(f"{output}{k}")
    lines.append(".end")
    return "\n".join(lines) + "\n", cycles, names


def simulate(env, files, run, skews, hold_skew):
    text, cycles, names = deck(env, files, skews, hold_skew)
    path = os.path.join(env["SIGNOFF_DIR"], f"pd_run{run}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=env["SIGNOFF_DIR"],
                            capture_output=True, text=True)
    with open(path.replace(".sp", ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"ngspice failed in run {run} (see {path.replace('.sp', '.log')})")
    for line in result.stdout.splitlines():
        if re.match(r"^\s*\w+\s+failed", line) or "measurement failed" in line.lower():
            fail(f"run {run}: {line.strip()}")
    try:
        values = pdsearch.parse_measures(result.stdout.lower(), names)
    except ValueError as error:
        fail(f"run {run}: {error}")
    vdd = float(env["SIGNOFF_VDD"])
    pins, levels = [], {output: [] for output in OUTPUTS}
    for k in range(len(cycles)):
        pins.append((values[f"tf{k}"] - values[f"tr{k}"]) * 1e12)
        for output in OUTPUTS:
            levels[output].append(values[f"{output}{k}"])
    # warm-up, last probe and hold cycles must read settled levels
    last = WARMUP + len(skews) - 1
    bits = {}
    for output in OUTPUTS:
        for k in list(range(WARMUP)) + list(range(last, len(cycles))):
            try:
                pdsearch.level_to_bit(levels[output][k], vdd)
            except ValueError as error:
                fail(f"run {run} cycle {k} {output}: {error}")
        bits[output] = [1 if level > 0.5 * vdd else 0 for level in levels[output]]
    # hold: the strobe-low cycles must leave every output as the last probe set it
    for output in OUTPUTS:
        for k in range(last + 1, len(cycles)):
            if bits[output][k] != bits[output][last]:
                fail(f"run {run}: {output} changed with strobe low")
    probes = slice(WARMUP, WARMUP + len(skews))
    source = cycles[probes]
    pin = pins[probes]
    shift = [p - s for p, s in zip(pin, source)]
    if max(shift) - min(shift) > 1.0:
        fail(f"run {run}: pin skew does not follow the source skew ({min(shift):.2f} to {max(shift):.2f} ps)")
    return pin, {output: levels[output][probes] for output in OUTPUTS}, sum(shift) / len(shift)


def resolution(bracket, unresolved):
    """Uncertainty of a flip: the bracket, or half of it when an unresolved probe splits it."""
    low, high = bracket
    if any(low < skew < high for skew in unresolved):
        return 0.5 * (high - low)
    return high - low


def main():
    env = environment()
    os.makedirs(env["SIGNOFF_DIR"], exist_ok=True)
    with open(os.path.join(env["SIGNOFF_DIR"], ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    files = cell_files(env["SIGNOFF_NETLIST"])
    corner = env["SIGNOFF_CORNER"]
    print(f"pd: corner {corner}, seed {env['SIGNOFF_SEED'] or 'none'}", file=sys.stderr)
    skews = [-SPAN_PS + 2 * SPAN_PS * k / (GRID - 1) for k in range(GRID)]
    probed = {output: ([], []) for output in OUTPUTS}
    unsettled = {output: [] for output in OUTPUTS}
    brackets, shifts = {}, []
    for run in range(1, RUNS + 1):
        skews = sorted(skews)
        pin, levels, shift = simulate(env, files, run, skews + [SPAN_PS], 0.0)
        shifts.append(shift)
        for output in OUTPUTS:
            try:
                settled, bits, slow = pdsearch.split_unsettled(
                    skews + [SPAN_PS], levels[output], float(env["SIGNOFF_VDD"]))
                for skew in slow:
                    print(f"pd: run {run} {output}: probe {skew:.2f} ps unresolved, dropped", file=sys.stderr)
                unsettled[output].extend(slow)
                probed[output][0].extend(settled)
                probed[output][1].extend(bits)
                brackets[output] = pdsearch.bracket(*probed[output])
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
                skews += pdsearch.probes_between(low, high, INNER)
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
    print(f"offset_ps = {offset:.3f}")
    print(f"window_ps = {width:.3f}")
    print(f"window_fine_steps = {width / FINE_STEP_PS[corner]:.4f}")
    print(f"coarse_window_ps = {coarse_width:.3f}")
    print(f"coarse_offset_ps = {coarse_offset:.3f}")


if __name__ == "__main__":
    main()
