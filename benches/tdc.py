#!/usr/bin/env python3
"""tdc bench: two-step TDC on known delays, one transient a sample.

Coarse line in TDC mode, 54 saff snapshot armed for one REF edge, tap_select and fine_tdc.
Each segment sets one lead of CLK_FB's newest edge over CLK_IN (two 50 ohm sources, 800 MHz),
takes one snapshot, lets the fine TDC measure one armed cycle and holds it. The reading is decoded with
this sample's own units: tap delay from the taps' crossing times, LSB from the Vernier's stage
delays, both in the same transient.
"""
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tdcdecode as dec  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
# nominal fine step a corner (ps), to be replaced by the line bench's figure
FINE_STEP_PS = {"tt": 8.0, "ss_hot": 13.0, "ff_cold": 5.0}

T = 1.25e-9             # 800 MHz
EDGE = 50e-12           # source edge, 0 to 100 %
T0 = 0.6e-9             # first REF edge
LEAD_IN = 2             # cycles before the first segment
SEG = 3                 # cycles a segment: phase change, snapshot, one armed cycle
# (lead of fb's newest edge over REF at the sources, that edge rises)
CASES = [(40e-12, True), (150e-12, True), (255e-12, False), (360e-12, True), (455e-12, True)]
CAL_TAPS = list(range(0, 21))   # taps crossed by the calibration edge
N_STAGES = 16


def log(msg):
    print(f"tdc: {msg}", flush=True)


def fail(msg):
    print(f"tdc: FAIL: {msg}", flush=True)
    sys.exit(1)


def ref_edge(n):
    return T0 + n * T


def seg_edges(j):
    n0 = LEAD_IN + j * SEG
    return dict(start=n0, snap=n0 + 1, arm=n0 + 2, read=n0 + 3)


def pulse_pwl(rises, width, vdd):
    """PWL of pulses with real edges; pulses closer than 30 % of T to the last are dropped."""
    pts = [(0.0, 0.0)]
    last_fall = -1.0
    for r in sorted(rises):
        if r < EDGE or r < last_fall + 0.3 * T:
            continue
        f = r + width
        pts += [(r, 0.0), (r + EDGE, vdd), (f, vdd), (f + EDGE, 0.0)]
        last_fall = f
    return "pwl(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in pts) + ")"


def windows_pwl(wins, vdd):
    pts = [(0.0, 0.0)]
    for a, b in wins:
        pts += [(a, 0.0), (a + EDGE, vdd), (b, vdd), (b + EDGE, 0.0)]
    return "pwl(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in pts) + ")"


def build(vdd, header, netlist):
    n_end = seg_edges(len(CASES) - 1)["read"] + 1
    t_stop = ref_edge(n_end)
    ref_rises = [ref_edge(n) for n in range(n_end + 1)]
    fb_rises = []
    for j, (lead, rising) in enumerate(CASES):
        e = seg_edges(j)
        for n in range(e["start"], e["start"] + SEG):
            newest = ref_edge(n) - lead
            fb_rises.append(newest if rising else newest - T / 2)
    # first cycles: the first case's phase
    lead, rising = CASES[0]
    for n in range(0, LEAD_IN):
        newest = ref_edge(n) - lead
        fb_rises.append(newest if rising else newest - T / 2)
    arm_c = [(ref_edge(seg_edges(j)["snap"]) - 0.3 * T, ref_edge(seg_edges(j)["snap"]) + 0.7 * T)
             for j in range(len(CASES))]
    # arm rises just after the REF edge (stop and start both low at the fine entry there) and
    # falls one period later, so one start edge and one stop edge enter
    arm_f = [(ref_edge(seg_edges(j)["arm"]) + 0.02 * T, ref_edge(seg_edges(j)["arm"]) + 1.02 * T)
             for j in range(len(CASES))]
    taps = " ".join(f"tap{k}" for k in range(54))
    qs = " ".join(f"q{k}" for k in range(54))
    fdc = " ".join(f"fdc{i}" for i in range(N_STAGES))
    lines = [
        "* tdc bench",
        f".include {header}",
        f".include {netlist}" if netlist else "",
        f".include {os.path.join(ROOT, 'analog', 'coarse_line.spice')}",
        f".include {KIT_CELLS}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "* two 50 ohm sources with real edges",
        f"vin_ref src_ref 0 {pulse_pwl(ref_rises, T / 2 - EDGE, vdd)}",
        f"vin_fb src_fb 0 {pulse_pwl(fb_rises, T / 2 - EDGE, vdd)}",
        "rs_ref src_ref pad_ref 50",
        "rs_fb src_fb pad_fb 50",
        "xrx_ref pad_ref ref vdd vss rx",
        "xrx_fb pad_fb fb vdd vss rx",
        "* coarse line in TDC mode",
        f"xline ref out fb {' '.join(['vss'] * 28)} vdd {taps} mark vdd vss coarse_line",
        "cout out vss 5f",
        "* snapshot: one armed REF edge; db at a NAND-shaped self-biased threshold",
        f"varm_c arm_c 0 {windows_pwl(arm_c, vdd)}",
        "xsnap_gate ref arm_c vss vss vdd vdd snap_g sky130_fd_sc_hd__and2_1",
        "xsnap_buf snap_g vss vss vdd vdd snap_clk sky130_fd_sc_hd__clkbuf_8",
        "xvr_p1 vref vref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
        "xvr_p2 vref vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
        "xvr_n1 vref vref vr_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
        "xvr_n2 vr_m vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
        "xvr_c vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20",
    ]
    for k in range(54):
        lines.append(f"xs{k} snap_clk tap{k} vref q{k} qb{k} vdd vss saff")
        lines.append(f"cq{k} qb{k} vss 1f")
    lines += [
        "* stop reference: REF through the same gate and buffer as the snapshot clock, same load",
        "xstop_gate ref vdd vss vss vdd vdd stop_g sky130_fd_sc_hd__and2_1",
        "xstop_buf stop_g vss vss vdd vdd stop_ref sky130_fd_sc_hd__clkbuf_8",
        "xstop_c stop_ref vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13",
        "* tap select and fine TDC",
        f"xsel {qs} {taps} stop_ref start stop vdd vss tap_select",
        f"varm_f arm_f 0 {windows_pwl(arm_f, vdd)}",
        f"xfine start stop arm_f {fdc} vdd vss fine_tdc",
    ]
    lines += [f"cfdc{i} fdc{i} vss 2f" for i in range(N_STAGES)]
    meas = []
    for j in range(len(CASES)):
        tr = ref_edge(seg_edges(j)["read"]) + 0.9 * T
        for k in range(54):
            meas.append(f".meas tran s{j}q{k} find v(q{k}) at={tr:.5e}")
        for i in range(N_STAGES):
            meas.append(f".meas tran s{j}f{i} find v(fdc{i}) at={tr:.5e}")
    saves = [f"v(tap{k})" for k in CAL_TAPS]
    saves += [f"v(xfine.ss{i})" for i in range(1, N_STAGES + 1)]
    saves += [f"v(xfine.ts{i})" for i in range(1, N_STAGES + 1)]
    saves += ["v(start)", "v(stop)", "v(stop_ref)", "v(ref)", "v(snap_clk)"]
    lines += [
        ".options method=trap",
        ".ic v(fb)=0",
        f".tran 20p {t_stop:.5e}",
        *meas,
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", t_stop


def parse_meas(text):
    out = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0].startswith("s"):
            try:
                out[parts[0].lower()] = float(parts[2])
            except ValueError:
                pass
    return out


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    header = os.environ.get("SIGNOFF_HEADER", f"/work/hdr/{corner}.spice")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    work = os.environ.get("SIGNOFF_DIR", os.getcwd())
    vdd = float(os.environ.get("SIGNOFF_VDD", {"tt": 1.8, "ss_hot": 1.71, "ff_cold": 1.89}.get(corner, 1.8)))
    if corner not in FINE_STEP_PS:
        fail(f"unknown corner {corner}")
    if not netlist:
        # own runs: the leaf cells straight from analog/
        netlist = os.path.join(work, "leaf_cells.spice")
        with open(netlist, "w") as f:
            for cell in ("rx", "coarse_cell", "saff", "tap_select", "fine_tdc"):
                f.write(f".include {os.path.join(ROOT, 'analog', cell + '.spice')}\n")
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\n")
    deck, t_stop = build(vdd, header, netlist)
    deck_path = os.path.join(work, "tdc.sp")
    with open(deck_path, "w") as f:
        f.write(deck)
    log(f"corner {corner}, seed {os.environ.get('SIGNOFF_SEED', 'none')}, {t_stop * 1e9:.1f} ns transient")
    r = subprocess.run(["ngspice", "-b", deck_path], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, "tdc.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        fail(f"ngspice exit {r.returncode} (see tdc.log)")
    if "failed" in r.stdout.lower():
        fail("a measure failed (see tdc.log)")
    m = parse_meas(r.stdout)
    try:
        data = np.loadtxt(os.path.join(work, "waves.txt"), skiprows=1)
    except (OSError, ValueError) as e:
        fail(f"waveforms missing: {e}")
    t = data[:, 0]
    cols = data[:, 1:]
    nt = len(CAL_TAPS)
    try:
        # units: tap delay from the first case's newest fb edge along the line
        lead, rising = CASES[0]
        n_cal = seg_edges(0)["start"] + 1
        t_edge = ref_edge(n_cal) - lead - (0 if rising else T / 2)
        tap_times = dec.follow_edge(t, [cols[:, i] for i in range(nt)], vdd / 2, t_edge)
        t_tap = dec.tap_delay(tap_times, CAL_TAPS)
        # LSB: the last armed stop edge of the first segment and the start edge ahead of it
        e0 = seg_edges(0)
        t_arm = ref_edge(e0["arm"])
        ss = [cols[:, nt + i] for i in range(N_STAGES)]
        ts = [cols[:, nt + N_STAGES + i] for i in range(N_STAGES)]
        stop_times = dec.follow_edge(t, ts, vdd / 2, t_arm)
        start1 = dec.crossings(t, ss[0], vdd / 2, True)
        start1 = start1[start1 < stop_times[0]]
        if start1.size == 0:
            raise ValueError("no start edge ahead of the stop edge")
        start_times = dec.follow_edge(t, ss, vdd / 2, start1[-1] - 1e-12)
        lsb = dec.vernier_lsb(start_times[1:], stop_times[1:])
        log(f"tap delay {t_tap * 1e12:.2f} ps, LSB {lsb * 1e12:.2f} ps")
        measured, true = [], []
        for j, (lead, rising) in enumerate(CASES):
            q = dec.logic_levels([m[f"s{j}q{k}"] for k in range(54)], vdd, f"snapshot {j}")
            bits = dec.logic_levels([m[f"s{j}f{i}"] for i in range(N_STAGES)], vdd, f"fdc {j}")
            p, pol = dec.last_passed_tap(q)
            count = dec.thermometer_count(bits)
            if count in (0, N_STAGES):
                raise ValueError(f"case {j}: fine reading {count} is at the end of its range")
            dly = dec.reading_to_delay(p, count, t_tap, lsb)
            # matching of the start path against the stop replica, clean armed cycle
            iw = nt + 2 * N_STAGES
            t_clean = ref_edge(seg_edges(j)["arm"])
            t_stop_in = dec.first_after(dec.crossings(t, cols[:, iw + 1], vdd / 2, True), t_clean)
            t_sref = dec.first_after(dec.crossings(t, cols[:, iw + 2], vdd / 2, True), t_clean)
            st = dec.crossings(t, cols[:, iw], vdd / 2, True)
            t_start_in = st[st < t_stop_in][-1]
            diag = f"fine input lead {(t_stop_in - t_start_in) * 1e12:.1f} ps"
            if p in CAL_TAPS:
                tp = dec.crossings(t, cols[:, CAL_TAPS.index(p)], vdd / 2, bool(pol))
                t_tap_p = tp[tp < t_start_in][-1]
                diag += (f", tap lead {(t_sref - t_tap_p) * 1e12:.1f} ps, start path minus replica "
                         f"{((t_start_in - t_tap_p) - (t_stop_in - t_sref)) * 1e12:.1f} ps")
            log(f"case {j}: {diag}")
            measured.append(dly)
            true.append(lead)
            log(f"case {j}: lead {lead * 1e12:.0f} ps {'rise' if rising else 'fall'}, tap {p} "
                f"(raw edge {'rising' if pol else 'falling'}), fdc {''.join(map(str, bits))} "
                f"count {count}, reading {dly * 1e12:.1f} ps")
        off, worst = dec.worst_error(measured, true)
        for j in range(len(CASES)):
            log(f"case {j}: error {(measured[j] - true[j] - off) * 1e12:+.2f} ps")
    except (KeyError, ValueError) as e:
        fail(str(e))
    step = FINE_STEP_PS[corner] * 1e-12
    print(f"error_fine_steps = {worst / step:.4f}")
    print(f"tap_delay_ps = {t_tap * 1e12:.4f}")
    print(f"lsb_ps = {lsb * 1e12:.4f}")
    print(f"offset_ps = {off * 1e12:.4f}")
    print(f"lsb_fine_steps = {lsb / step:.4f}")


if __name__ == "__main__":
    main()
