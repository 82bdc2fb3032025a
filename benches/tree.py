"""Bench tree alone at the corner, 800 MHz: swing, high phase, slews, jump and drift span.

One deck of eleven copies of the tree (benches/tree.spice), each driven as in the
loop: a 50 ohm source into a kit buf_2 into out_buf, whose output is the root
(CLK_OUT). CLK_OUT's high phase is 40, 50 or 60 % of T; the gates of the jump's
loads and the drift bank's loads are static in each copy:

- 40 % and 60 %: bank all on or all off, each with the jump's loads off and on;
- 50 %: bank on with the jump off and on, and bank off with the jump off
  (the delays that the loop places the lock and paces the drift with).

The tree rests before the first edge, so the k-th CLK_FB rising edge belongs to
the k-th root rising edge. Root edges after the first SETTLE periods are judged, and
CLK_FB and the tree's nodes from the leaf edge of the first judged root edge on.
Figures (stdout): fb_swing_pct, high_change_pct, slew_max_pct, delay_ps, jump_ps,
bank_span_ps, delay_off_ps.
"""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import loopmeasure as lm  # noqa: E402

FREQ = 800e6
PERIOD = 1.0 / FREQ
PERIODS = 4                 # simulated periods a case
SETTLE = 1                  # periods left out: the first edge crosses a tree at rest (its switched
                            # loads empty); the second was within 0.1 ps of the later ones at each corner
# Maximum time step by the halving rule (known-here.md): against a 5 ps run each row's figure
# moved by under a tenth of its margin at tt, ss_hot and ff_cold, the delays by 2.3 ps at most
# and the jump by 0.4 ps (doc/datasheet.md, Bench tree)
TMAX = 10e-12
TREE_FILE = deck.ROOT / "benches/tree.spice"
N_JUMP = 3                  # jump gates: jump, jumpx, jumpy, each with its complementary port
CASES = [  # (name, CLK_OUT high phase as a fraction of T, bank on, jump on)
    ("h50_bank_on", 0.50, True, False),
    ("h50_bank_on_jump", 0.50, True, True),
    ("h50_bank_off", 0.50, False, False),
    ("h40_bank_on", 0.40, True, False),
    ("h40_bank_on_jump", 0.40, True, True),
    ("h40_bank_off", 0.40, False, False),
    ("h40_bank_off_jump", 0.40, False, True),
    ("h60_bank_on", 0.60, True, False),
    ("h60_bank_on_jump", 0.60, True, True),
    ("h60_bank_off", 0.60, False, False),
    ("h60_bank_off_jump", 0.60, False, True),
]
EDGE = 50e-12               # the source's ramps, as in the loop's tree run


class TreeError(deck.BenchError):
    pass


def tree_cells(text):
    """Kit clock cells (clkinv, clkbuf) inside subckt bench_tree: (input, output, inverting) each.

    Other kit cells (the switches' static gate inverters) are left out. A kit cell's pins are
    A VGND VNB VPB VPWR Y: the input is the first node, the output the last before the cell name.
    """
    body = re.search(r"^\.subckt\s+bench_tree\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise TreeError("no subckt bench_tree in the tree file")
    cells = []
    for line in body.group(1).splitlines():
        line = line.split("$")[0].strip()
        if not line.lower().startswith("x"):
            continue
        tokens = line.split()
        found = [k for k, token in enumerate(tokens) if token.lower().startswith("sky130_fd_sc_hd__")]
        if found and tokens[found[0]].lower().startswith("sky130_fd_sc_hd__clk"):
            if found[0] != 7:
                raise TreeError(f"kit cell with {found[0] - 1} pins, not 6: {line}")
            name = tokens[found[0]].lower()
            if not (name.startswith("sky130_fd_sc_hd__clkinv") or name.startswith("sky130_fd_sc_hd__clkbuf")):
                raise TreeError(f"clock cell of unknown polarity: {name}")
            cells.append((tokens[1].lower(), tokens[6].lower(), name.startswith("sky130_fd_sc_hd__clkinv")))
    outputs = [out for _, out, _ in cells]
    if not outputs or len(set(outputs)) != len(outputs):
        raise TreeError(f"the tree's cell outputs are missing or repeated: {outputs}")
    if "leaf" not in outputs:
        raise TreeError("no kit cell drives leaf")
    return cells


def tree_nodes(text):
    """The nodes that carry the clock (the clock cells' outputs), leaf included."""
    return [out for _, out, _ in tree_cells(text)]


def rest_levels(cells):
    """Each clock node's level (0 or 1) with the root low: the operating point the bench expects."""
    level = {"root": 0}
    pending = list(cells)
    while pending:
        ready = [c for c in pending if c[0] in level]
        if not ready:
            raise TreeError(f"clock cells not reached from root: {[c[1] for c in pending]}")
        for cell in ready:
            level[cell[1]] = 1 - level[cell[0]] if cell[2] else level[cell[0]]
            pending.remove(cell)
    return level


def swing(t, v, start):
    """Largest less smallest value at or after start."""
    t, v = lm._check(t, v)
    v = v[t >= start]
    if v.size < 2:
        raise lm.MeasureError("fewer than two samples after the start")
    return float(np.max(v) - np.min(v))


def high_phases(t, v, level, start):
    """Widths of the whole high phases (rising to next falling crossing) that begin at or after start."""
    up = lm.crossings(t, v, level, True)
    down = lm.crossings(t, v, level, False)
    widths = []
    for edge in up[up >= start]:
        after = down[down > edge]
        if after.size:
            widths.append(after[0] - edge)
    return np.array(widths)


def high_change(t, out, fb, level, out_start, fb_start, period, count):
    """Largest |CLK_FB high phase - mean CLK_OUT high phase| as a fraction of period.

    CLK_OUT's high phases that begin at or after out_start and CLK_FB's that begin at or after
    fb_start (the leaf edge of the first judged root edge) are compared; each signal must show
    at least count whole high phases, CLK_OUT's within 1 % of T of one another (a steady input).
    """
    w_out = high_phases(t, out, level, out_start)
    w_fb = high_phases(t, fb, level, fb_start)
    if w_out.size < count or w_fb.size < count:
        raise lm.MeasureError(f"{w_out.size} CLK_OUT and {w_fb.size} CLK_FB high phases after the start, "
                              f"fewer than {count}")
    if np.ptp(w_out) > 0.01 * period:
        raise lm.MeasureError("CLK_OUT's high phases are not steady")
    return float(np.max(np.abs(w_fb - np.mean(w_out))) / period)


def slews(t, v, low, high, start):
    """Largest 20-80 % rise and fall times after start: (rise, fall), in seconds.

    A rise runs from the last rising crossing of low to the rising crossing of high
    that follows it; a fall from the last falling crossing of high to the falling
    crossing of low. Each must be present at least once.
    """
    result = []
    for rising, first, second in ((True, low, high), (False, high, low)):
        a = lm.crossings(t, v, first, rising)
        b = lm.crossings(t, v, second, rising)
        b = b[b >= start]
        times = []
        for edge in b:
            before = a[a < edge]
            if before.size:
                times.append(edge - before[-1])
        if not times:
            raise lm.MeasureError(f"no whole {'rise' if rising else 'fall'} between "
                                  f"{low:.3f} and {high:.3f} V after the start")
        result.append(max(times))
    return tuple(result)


def judged_edges(root, leaf, start):
    """Pairs (root edge, leaf edge), k-th to k-th, for the root's rising edges at or after start.

    The tree rests before the first edge, so the k-th leaf edge belongs to the k-th root edge;
    a leaf edge of a root edge still in flight at the end is left out. More leaf edges than
    root edges, or a leaf edge before its root edge, fail.
    """
    root = np.asarray(root, dtype=float)
    leaf = np.asarray(leaf, dtype=float)
    if leaf.size > root.size or leaf.size == 0:
        raise lm.MeasureError(f"{root.size} root and {leaf.size} leaf rising edges")
    pairs = [(r, l) for r, l in zip(root, leaf) if r >= start]
    if len(pairs) < 2:
        raise lm.MeasureError("fewer than two leaf edges of root edges after the start")
    if any(l <= r for r, l in pairs):
        raise lm.MeasureError("a leaf edge precedes its root edge")
    return pairs


def edge_delay(pairs, settled=1e-12):
    """Delay of the last judged pair; the last two delays must agree within settled."""
    delays = [l - r for r, l in pairs]
    if len(delays) < 2:
        raise lm.MeasureError("fewer than two judged edges")
    if abs(delays[-1] - delays[-2]) > settled:
        raise lm.MeasureError(f"delay not settled ({delays[-2] * 1e12:.2f}, {delays[-1] * 1e12:.2f} ps)")
    return float(delays[-1])


def worst(values, key=max):
    """The worst of named values, (name, value); fails on none or a non-finite value."""
    items = list(values.items()) if isinstance(values, dict) else list(values)
    if not items:
        raise lm.MeasureError("nothing to judge")
    for name, value in items:
        if value is None or not np.isfinite(value):
            raise lm.MeasureError(f"{name}: no finite value")
    return key(items, key=lambda item: item[1])


def deck_lines(e, vddx, nodes):
    """The eleven copies with their drivers, and what each saves."""
    lines = ["* bench tree alone, eleven cases", f".include {e['header']}", f".include {deck.KIT_CELLS}",
             f".include {e['netlist']}", f".include {TREE_FILE}",
             "vdd_ip vdd_ip 0 {vdd}", "vdd_aux vdd_aux 0 {vdd}", "vdd_tree vdd_tree 0 {vdd}"]
    for high in sorted({case[1] for case in CASES}):
        tag = f"{round(high * 100)}"
        lines.append(f"vclk{tag} src{tag} 0 pulse(0 {{vdd}} 0 {EDGE * 1e12:g}p {EDGE * 1e12:g}p "
                     f"{high * PERIOD - EDGE:.6e} {PERIOD:.6e})")
    saved = []
    for k, (name, high, bank_on, jump_on) in enumerate(CASES):
        tag = f"{round(high * 100)}"
        on, off = ("vdd_tree", "0") if jump_on else ("0", "vdd_tree")
        jumps = " ".join(f"{on} {off}" for _ in range(N_JUMP))
        bank = " ".join(["vdd_tree" if bank_on else "0"] * deck.N_BANK)
        lines += [f"* case {k}: {name}",
                  f"rclk{k} src{tag} in{k} 50",
                  f"xdrive{k} in{k} 0 0 vdd_aux vdd_aux mux{k} sky130_fd_sc_hd__buf_2",
                  f"xout{k} mux{k} root{k} vdd_ip 0 out_buf",
                  f"xt{k} root{k} leaf{k} {jumps} {bank} vdd_tree 0 bench_tree"]
        saved += [f"v(root{k})", f"v(leaf{k})"] + [f"v(xt{k}.{n})" for n in nodes if n != "leaf"]
    # gmin stepping at ff_cold "completed" with every node near mid-rail (root too); source
    # stepping finds the rest state (2.5 s at ff_cold; with .nodeset on the clock nodes, 32 s).
    # measure() checks every clock node's first value against its rest level
    lines += [deck.OPTIONS, ".options gminsteps=0", deck.tran_line(PERIODS * PERIOD, TMAX),
              ".save " + " ".join(saved),
              ".control", "run", "wrdata tree.txt " + " ".join(saved), ".endc", ".end"]
    return lines, saved


def at_rest(values, levels, vddx, margin=0.1):
    """Names of the nodes whose first value lies more than margin * vddx from its rest level."""
    return [name for name, value in values.items() if abs(value - levels[name] * vddx) > margin * vddx]


def measure(t, w, vddx, nodes, levels):
    """Per-case figures from the waveforms: dict name -> dict."""
    start = SETTLE * PERIOD
    level = vddx / 2
    results = {}
    for k, (name, high, bank_on, jump_on) in enumerate(CASES):
        root, leaf = w[f"v(root{k})"], w[f"v(leaf{k})"]
        first = {n: (leaf if n == "leaf" else w[f"v(xt{k}.{n})"])[0] for n in nodes}
        first["root"] = root[0]
        wrong = at_rest(first, levels, vddx)
        if wrong:
            raise TreeError(f"case {name}: the operating point left {', '.join(wrong)} away from rest")
        try:
            pairs = judged_edges(lm.crossings(t, root, level), lm.crossings(t, leaf, level), start)
            settled = pairs[0][1]          # the leaf edge of the first judged root edge
            fb_swing = swing(t, leaf, settled) / vddx
            change = high_change(t, root, leaf, level, start, settled, PERIOD, 2)
            delay = edge_delay(pairs)
            # every node has carried the first judged root edge by its leaf edge: the edges after
            # it are those of later, settled root edges
            node_slews = {}
            for node in nodes:
                wave = leaf if node == "leaf" else w[f"v(xt{k}.{node})"]
                node_slews[node] = max(slews(t, wave, 0.2 * vddx, 0.8 * vddx, settled))
        except lm.MeasureError as error:
            raise TreeError(f"case {name}: {error}")
        slow = worst(node_slews)
        results[name] = {"swing": fb_swing, "change": change, "delay": delay, "slew": slow[1],
                         "slew_node": slow[0]}
        deck.progress(f"{name}: CLK_FB swing {fb_swing * 100:.1f} % of vdd, high phase change "
                      f"{change * 100:.2f} % of T, delay {delay * 1e12:.1f} ps, slowest 20-80 % edge "
                      f"{slow[1] * 1e12:.1f} ps at {slow[0]}")
    return results


def figures(results):
    """The bench's figures from the per-case results."""
    missing = [name for name, *_ in CASES if name not in results]
    if missing:
        raise TreeError(f"no result for {', '.join(missing)}")
    swing_case = worst({n: r["swing"] for n, r in results.items()}, key=min)
    change_case = worst({n: r["change"] for n, r in results.items()})
    slew_case = worst({n: r["slew"] for n, r in results.items()})
    delay = results["h50_bank_on"]["delay"]
    return {
        "fb_swing_pct": (swing_case[1] * 100, swing_case[0]),
        "high_change_pct": (change_case[1] * 100, change_case[0]),
        "slew_max_pct": (slew_case[1] / PERIOD * 100, f"{slew_case[0]} at {results[slew_case[0]]['slew_node']}"),
        "delay_ps": (delay * 1e12, "h50_bank_on"),
        "jump_ps": ((results["h50_bank_on_jump"]["delay"] - delay) * 1e12, "h50 bank on"),
        "bank_span_ps": ((delay - results["h50_bank_off"]["delay"]) * 1e12, "h50 jump off"),
        "delay_off_ps": (results["h50_bank_off"]["delay"] * 1e12, "h50_bank_off"),
    }


def main():
    global TMAX
    if "--tmax" in sys.argv:                  # the step-halving check, by hand
        TMAX = float(sys.argv[sys.argv.index("--tmax") + 1]) * 1e-12
    e = deck.env()
    vddx = e["vdd"]
    cells = tree_cells(TREE_FILE.read_text())
    nodes = [out for _, out, _ in cells]
    deck.progress(f"corner {e['corner']}, vdd {vddx:.3f} V: {len(CASES)} cases, {PERIODS} periods at "
                  f"800 MHz, maximum step {TMAX * 1e12:g} ps; tree nodes {', '.join(nodes)}")
    lines, saved = deck_lines(e, vddx, nodes)
    deck.run_ngspice("\n".join(lines) + "\n", e["dir"], "tree")
    t, w = deck.read_table(e["dir"] / "tree.txt", saved)
    results = measure(t, w, vddx, nodes, rest_levels(cells))
    for name, (value, where) in figures(results).items():
        deck.progress(f"{name} {value:.2f} ({where})")
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (deck.BenchError, lm.MeasureError) as error:
        print(f"tree bench failed: {error}", file=sys.stderr)
        sys.exit(1)
