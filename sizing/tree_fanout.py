#!/usr/bin/env python3
"""Bench tree fanout: the load on each driven node against its driver's input capacitance.

Reads benches/tree.spice. A node's load is the input capacitance of the kit cells it
drives (pin A, from the typical Liberty file), its fixed MIM capacitors (nominal: 2 fF/um2
over (w + 0.15 um)(l + 0.15 um)), each switch's junction (about 0.85 fF/um of width), and
for each switched load that is on, its whole MIM capacitor and half its switch's gate
(about 0.65 fF/um). A MIM capacitor behind an nfet that passes only vdd - Vt still counts
whole. Prints each node with its driver, the load with the bank and jump loads on and off,
and the fanout (load over the driver's input capacitance); exits 1 where a fanout exceeds 4.

    python3 sizing/tree_fanout.py [tree file]
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
           / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
MIM_FF_UM2, MIM_DW_UM = 2.0, 0.15
JUNCTION_FF_UM = 0.85
HALF_GATE_FF_UM = 0.65
FANOUT_MAX = 4.0


def input_caps(cells, liberty=LIBERTY):
    """Pin A capacitance in fF of each named kit cell, from the Liberty file."""
    text = Path(liberty).read_text()
    caps = {}
    for cell in cells:
        start = text.find(f'cell ("{cell}")')
        if start < 0:
            raise SystemExit(f"tree_fanout: {cell} not in {liberty}")
        pin = text.find('pin ("A")', start)
        match = re.search(r"capacitance\s*:\s*([\d.]+)", text[pin:pin + 3000])
        caps[cell] = float(match.group(1)) * 1e3
    return caps


def mim(params):
    w, l = float(params["w"]), float(params["l"])
    return MIM_FF_UM2 * (w + MIM_DW_UM) * (l + MIM_DW_UM)


def parse(text):
    """Cells (name, in, out, cell), MIMs (a, b, fF) and switches (node, gate, other, w) of bench_tree."""
    body = re.search(r"^\.subckt\s+bench_tree\b(.*?)^\.ends", text, re.S | re.M | re.I).group(1)
    cells, mims, switches = [], [], []
    for line in body.splitlines():
        line = line.split("$")[0].strip()
        if not line.lower().startswith("x"):
            continue
        tokens = line.split()
        params = dict(t.split("=", 1) for t in tokens if "=" in t)
        plain = [t for t in tokens if "=" not in t]
        model = plain[-1]
        if model.startswith("sky130_fd_sc_hd__"):
            cells.append((plain[0], plain[1], plain[-2], model))
        elif model == "sky130_fd_pr__cap_mim_m3_1":
            mims.append((plain[1], plain[2], mim(params)))
        elif model.startswith("sky130_fd_pr__") and "fet" in model:
            switches.append((plain[1], plain[2], plain[3], float(params["w"])))
    return cells, mims, switches


def loads(text):
    """Rows (node, driver cell, load off fF, load on fF, fanout on) for every driven node."""
    cells, mims, switches = parse(text)
    caps = input_caps({c[3] for c in cells})
    behind = {}                      # a switch's far node -> its MIM capacitance
    for a, b, c in mims:
        for node in (a, b):
            behind[node] = behind.get(node, 0.0) + c
    rows = []
    for name, _, out, cell in cells:
        gates = sum(caps[c[3]] for c in cells if c[1] == out)
        fixed = sum(c for a, b, c in mims if out in (a, b) and "vss" in (a, b))
        junction = sum(w * JUNCTION_FF_UM for node, _, _, w in switches if node == out)
        switched = sum(behind.get(other, 0.0) + w * HALF_GATE_FF_UM
                       for node, _, other, w in switches if node == out)
        # a pass gate's two devices share one MIM: count it once
        shared = {}
        for node, _, other, w in switches:
            if node == out:
                shared[other] = shared.get(other, 0) + 1
        switched -= sum(behind.get(o, 0.0) * (n - 1) for o, n in shared.items())
        off = gates + fixed + junction
        on = off + switched
        rows.append((out, cell.replace("sky130_fd_sc_hd__", ""), caps[cell], off, on, on / caps[cell]))
    return rows


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "benches/tree.spice"
    rows = loads(path.read_text())
    print(f"{'node':6} {'driver':10} {'Cin fF':>7} {'off fF':>7} {'on fF':>7} {'fanout on':>9}")
    worst = 0.0
    for node, cell, cin, off, on, fanout in rows:
        # a clkbuf is two stages: its output stage's own input is inside the cell, so the
        # leaf buffer and the sibling leaves are listed but not judged
        judged = cell.startswith("clkinv")
        print(f"{node:6} {cell:10} {cin:7.1f} {off:7.1f} {on:7.1f} {fanout:9.2f}"
              + ("" if judged else "  (buffer, not judged)"))
        if judged:
            worst = max(worst, fanout)
    print(f"largest fanout {worst:.2f} (limit {FANOUT_MAX:g})")
    sys.exit(0 if worst <= FANOUT_MAX else 1)


if __name__ == "__main__":
    main()
