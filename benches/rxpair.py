"""The receiver pair against the edges they meet: CLK_IN's source edge and the tree leaf's.

Two short decks at the corner:
- rx alone, from a 50 ohm source with 50 ps ramps into the loop deck's 150 fF pad,
  and from ideal ramps of 120, 200 and 300 ps (0 to 100 %): rx's delay and how
  much later it passes a slower edge (slow_edge_lag_ps, for 200 ps);
- the pd bench's front end (rx pair, REF's trim, arm gates and loads), CLK_IN from
  the source and CLK_FB from the replica of the bench tree's leaf, three cycles:
  FBR less REF against CLK_FB less CLK_IN at the pins, on rising edges
  (pair_skew_ps, which the detector sees as an offset), and the leaf's 20-80 % edges.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pd  # noqa: E402

PERIOD_PS = 1250.0
RAMPS_PS = (120, 200, 300)
JUDGED = 3          # the third cycle's edges: the first two settle the front end
MAX_STEP_PS = 2     # timing to 0.1 ps on edges of 30 ps and more


def fail(message):
    sys.exit(f"rxpair bench: {message}")


def run(work, name, lines):
    (work / f"{name}.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"ngspice failed in {name} (see {name}.log)")
    values = {}
    for key, number in re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)", result.stdout, re.M):
        values[key.lower()] = float(number)
    return values


def crossing(name, node, level, edge, after):
    return f".meas tran {name} when v({node})={level:.4f} {edge}=1 td={after:.1f}p"


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        work = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        fail(f"{missing} is not set")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    half = vdd / 2
    start = 500.0
    after = start + (JUDGED - 1) * PERIOD_PS - 100.0
    stop = start + JUDGED * PERIOD_PS

    # rx alone
    lines = ["* rx against input ramps", f".include {header}", f".include {netlist}", "vdd vdd 0 {vdd}",
             f"vfast src 0 pulse(0 {vdd} {start}p 50p 50p {PERIOD_PS / 2 - 50}p {PERIOD_PS}p)",
             "rfast src in_fast 50", "cfast in_fast 0 150f",
             "xfast in_fast out_fast vdd 0 rx", "cload_fast out_fast 0 20f"]
    names = [("fast", "in_fast", "out_fast")]
    for ramp in RAMPS_PS:
        lines += [f"v{ramp} in_{ramp} 0 pulse(0 {vdd} {start}p {ramp}p {ramp}p {PERIOD_PS / 2 - ramp}p {PERIOD_PS}p)",
                  f"x{ramp} in_{ramp} out_{ramp} vdd 0 rx", f"cload_{ramp} out_{ramp} 0 20f"]
        names.append((str(ramp), f"in_{ramp}", f"out_{ramp}"))
    for tag, node_in, node_out in names:
        for edge in ("rise", "fall"):
            lines += [crossing(f"i_{tag}_{edge}", node_in, half, edge, after),
                      crossing(f"o_{tag}_{edge}", node_out, half, edge, after)]
    lines += [".options method=trap", f".tran 1p {stop:.1f}p 0 {MAX_STEP_PS}p", ".end"]
    v = run(work, "rx_ramps", lines)
    try:
        delay = {(tag, edge): (v[f"o_{tag}_{edge}"] - v[f"i_{tag}_{edge}"]) * 1e12
                 for tag, _, _ in names for edge in ("rise", "fall")}
    except KeyError as missing:
        fail(f"rx_ramps: measure {missing} failed")
    for ramp in RAMPS_PS:
        lags = [delay[(str(ramp), edge)] - delay[("fast", edge)] for edge in ("rise", "fall")]
        print(f"[rxpair] rx passes a {ramp} ps ramp {lags[0]:+.1f} ps (rise) and {lags[1]:+.1f} ps (fall) "
              "later than the source edge", file=sys.stderr)
    print(f"rx_delay_ps = {delay[('fast', 'rise')]:.2f}")
    print(f"slow_edge_lag_ps = {delay[('200', 'rise')] - delay[('fast', 'rise')]:.2f}")

    # the front end with the leaf replica
    if not os.path.exists(pd.KIT_CELLS):
        fail(f"kit cells not found: {pd.KIT_CELLS}")
    files = [netlist, pd.KIT_CELLS]
    edges = [(start + k * PERIOD_PS, start + (k + 0.5) * PERIOD_PS) for k in range(JUDGED)]
    lines = ["* receiver pair with the leaf replica", f".include {header}"] + [f".include {f}" for f in files]
    lines += [f"vsupply vdd 0 {vdd}",
              f"vref_source ref_source 0 pwl({pd.pwl(edges, vdd)})",
              f"vfb_source fb_source 0 pwl({pd.pwl(edges, vdd, pd.LEAF_RAMP_PS)})"]
    lines += pd.front_end(vdd)
    lines += [crossing("ref_pin", "ref_pad", half, "rise", after), crossing("fb_pin", "fb_pad", half, "rise", after),
              crossing("ref_in", "ref", half, "rise", after), crossing("fbr_in", "fb", half, "rise", after),
              crossing("leaf_r20", "fb_pad", 0.2 * vdd, "rise", after),
              crossing("leaf_r80", "fb_pad", 0.8 * vdd, "rise", after),
              crossing("leaf_f80", "fb_pad", 0.8 * vdd, "fall", after),
              crossing("leaf_f20", "fb_pad", 0.2 * vdd, "fall", after),
              ".options method=trap", f".tran 1p {stop:.1f}p 0 {MAX_STEP_PS}p", ".end"]
    v = run(work, "pair", lines)
    try:
        pins = v["fb_pin"] - v["ref_pin"]
        inner = v["fbr_in"] - v["ref_in"]
        leaf_rise = v["leaf_r80"] - v["leaf_r20"]
        leaf_fall = v["leaf_f20"] - v["leaf_f80"]
    except KeyError as missing:
        fail(f"pair: measure {missing} failed")
    print(f"[rxpair] CLK_FB {pins * 1e12:.1f} ps after CLK_IN at the pins, FBR {inner * 1e12:.1f} ps after REF",
          file=sys.stderr)
    print(f"pair_skew_ps = {(inner - pins) * 1e12:.2f}")
    print(f"leaf_rise_2080_ps = {leaf_rise * 1e12:.2f}")
    print(f"leaf_fall_2080_ps = {leaf_fall * 1e12:.2f}")


if __name__ == "__main__":
    main()
