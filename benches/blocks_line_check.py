"""Reference runs for the blocks_line bench: the open-loop deck held at codes, steady at 800 MHz.

By hand, outside CI, at one corner (signoff's corner files, as for `make acquire`):

    python3 benches/blocks_line_check.py reference OUT.json [PART...]   the steady open-loop runs
    python3 benches/blocks_line_check.py compare OUT.json BLOCKS.json

The reference is the tracking-path deck of benches/loop.py's open_loop (okaskew_track, the taps'
4 fF loads, the bench tree with every bank load on, codes through kit buffers changed 0.3 T into
a segment), each code held until its last three CLK_OUT edges of each direction agree, at a
2.5 ps maximum step and reltol 1e-4. CLK_IN to CLK_OUT for each CLK_IN edge: rising for INV 0,
as the blocks dict's path_ps rows define it.
"""
import json
import sys
from pathlib import Path

import numpy as np

import deck
import edges
import loop
from blocks_line import PERIOD, transitions

REFERENCE_STEP = 2.5e-12
REFERENCE_OPTIONS = "reltol=1e-4"
JUDGED = 3
# Two runs, each from the operating point; segments (CT, FT, INV, periods) long enough for the
# line to open (about two cells a period), the mux to change legs and three edges to leave.
RUNS = {
    "low": [(0, 0, 0, 10), (0, 0, 1, 10), (1, 0, 0, 9), (2, 0, 0, 7), (13, 0, 0, 14), (13, 0, 1, 10)],
    "high": [(13, 0, 0, 16), (13, 8, 0, 6), (13, 16, 0, 8), (14, 0, 0, 7), (25, 0, 0, 14), (26, 0, 0, 7),
             (27, 0, 0, 8)],
}
# Upper guess of CLK_IN to CLK_OUT at a code (tt, s), to pair each CLK_IN edge with its own edge
GUESS = {"base": 1.02e-9, "coarse": 0.130e-9, "fine": 0.0165e-9}


def run_reference(e, name, plan):
    vdd = e["vdd"]
    segments = [loop.Segment(ct, ft, inv, periods) for ct, ft, inv, periods in plan]
    starts = loop.segment_starts(segments)
    lines = [f"* blocks_line reference ({name})"] + deck.includes(e)
    lines += deck.source_lines(loop.FREQ, vdd, start=0.0)
    lines += deck.tree_lines(["0"] * 3, [f"{vdd:.3f}"] * deck.N_BANK)
    lines += loop.code_sources(segments, vdd)
    lines += deck.track_instance()
    lines += [f"{deck.OPTIONS} {REFERENCE_OPTIONS}", deck.tran_line(starts[-1], REFERENCE_STEP),
              ".save v(clk_in) v(clk_out)", ".control", "run", f"wrdata {name}.txt v(clk_in) v(clk_out)",
              ".endc", ".end"]
    deck.run_ngspice("\n".join(lines) + "\n", e["dir"], name)
    t, w = deck.read_table(e["dir"] / f"{name}.txt", ["in", "out"])
    found_in = transitions(t, w["in"], vdd / 2)
    found_out = transitions(t, w["out"], vdd / 2)
    result = []
    for (ct, ft, inv, _), first, last in zip(plan, starts[:-1], starts[1:]):
        guess = GUESS["base"] + ct * GUESS["coarse"] + ft * GUESS["fine"]
        row = {"ct": ct, "ft": ft, "inv": inv}
        for edge, direction in (("rise", 1), ("fall", -1)):
            # INV 0: CLK_OUT's edge of CLK_IN's direction; INV 1: CLK_OUT's rise follows CLK_IN's fall
            in_dir = direction if inv == 0 else -direction
            taken = []
            for when, d in found_in:
                if d != in_dir or when < first:
                    continue
                near = [c for c in found_out if c[1] == direction and abs(c[0] - when - guess) < PERIOD / 3]
                if near and near[0][0] < last:
                    taken.append(near[0][0] - when)
            if len(taken) < JUDGED:
                raise deck.BenchError(f"{name}: CT {ct} FT {ft} INV {inv} {edge}: {len(taken)} edges")
            row[edge] = float(np.mean(taken[-JUDGED:])) * 1e12
            row[f"{edge}_spread"] = float(np.ptp(taken[-JUDGED:])) * 1e12
        result.append(row)
        deck.progress(f"{name}: CT {ct} FT {ft} INV {inv}: rise {row['rise']:.2f} ps, fall {row['fall']:.2f} ps")
    return result


def reference(out, parts):
    """Each part's rows are written to OUT less .json plus _PART.json as it ends; OUT gathers them."""
    from concurrent.futures import ThreadPoolExecutor
    e = deck.env()

    def part(name):
        rows = run_reference(e, f"reference_{name}", RUNS[name])
        Path(out).with_name(Path(out).stem + f"_{name}.json").write_text(json.dumps(rows, indent=1) + "\n")
        return rows

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(part, name) for name in parts]
        for job in jobs:
            job.result()
    rows = []
    for name in RUNS:
        kept = Path(out).with_name(Path(out).stem + f"_{name}.json")
        if kept.exists():
            rows += json.loads(kept.read_text())
    Path(out).write_text(json.dumps({"written_by": "benches/blocks_line_check.py", "corner": e["corner"],
                                     "step_s": REFERENCE_STEP, "rows": rows}, indent=1) + "\n")


def compare(reference_file, blocks_file):
    ref = json.loads(Path(reference_file).read_text())["rows"]
    blocks = json.loads(Path(blocks_file).read_text())
    bench = {(p["ct"], p["ft"], p["inv"]): p for p in blocks["path_ps"]}
    worst = 0.0
    print("CT FT INV  reference rise/fall ps   bench rise/fall ps   bench less reference")
    for row in ref:
        key = (row["ct"], row["ft"], row["inv"])
        if key not in bench:
            continue
        b = bench[key]
        diff = (b["rise"] - row["rise"], b["fall"] - row["fall"])
        worst = max(worst, abs(diff[0]), abs(diff[1]))
        print(f"{key[0]:2d} {key[1]:2d} {key[2]:2d}   {row['rise']:9.2f} {row['fall']:9.2f}   "
              f"{b['rise']:9.2f} {b['fall']:9.2f}   {diff[0]:+6.2f} {diff[1]:+6.2f}")
    print(f"largest difference = {worst:.2f}")


if __name__ == "__main__":
    if len(sys.argv) >= 3 and sys.argv[1] == "reference":
        reference(sys.argv[2], sys.argv[3:] or list(RUNS))
    elif len(sys.argv) == 4 and sys.argv[1] == "compare":
        compare(sys.argv[2], sys.argv[3])
    else:
        sys.exit(__doc__)
