"""div8 in its front end: controller clock periods and the strobe at one frequency."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import loopmeasure as lm  # noqa: E402

RATIO = 8                   # REF periods a controller period
WARM_PERIODS = 2            # controller periods from the operating point before the count
COUNTED_PERIODS = 4         # controller periods judged
# Largest time step. Halved at ss, 1.71 V, -40 C, 800 MHz (schematic): the strobe's slack moved
# 331.2 -> 332.1 ps from 10 to 5 ps and 328.8 -> 331.2 ps from 20 to 10 ps, its delay by under
# 1 ps, every count the same; a tenth of the slack's margin is 33 ps. 20 ps took 19 s of CPU,
# 10 ps 32 s.
TMAX_PS = 20.0
START = 1e-9                # first CLK_IN source edge
SAVED = ("ref", "clk_ctl", "strobe", "xdiv.decode")


# ---------------------------------------------------------------- pure helpers (tests/test_div8.py)

def divider_periods(ref_rises, ctl_rises, start, stop):
    """REF rising edges in each controller period that starts and ends inside (start, stop).

    A controller period runs from one CLK_CTL rising edge to the next; it holds the REF rising
    edges at or after its first edge and before its last.
    """
    ref_rises = np.asarray(ref_rises, dtype=float)
    ctl = np.asarray(ctl_rises, dtype=float)
    if stop <= start or not np.all(np.isfinite(ref_rises)) or not np.all(np.isfinite(ctl)):
        raise lm.MeasureError("bad window or edge times")
    ctl = ctl[(ctl >= start) & (ctl <= stop)]
    counts = []
    for first, last in zip(ctl[:-1], ctl[1:]):
        counts.append(int(np.count_nonzero((ref_rises >= first) & (ref_rises < last))))
    return counts


def bad_periods(ref_rises, ctl_rises, start, stop, ratio=RATIO):
    """Controller periods inside (start, stop) that are not exactly ratio REF periods, and the
    periods that are missing: the window holds (REF edges in it) // ratio - 1 whole periods of a
    divider that divides, whatever its phase."""
    ref_rises = np.asarray(ref_rises, dtype=float)
    counts = divider_periods(ref_rises, ctl_rises, start, stop)
    in_window = int(np.count_nonzero((ref_rises >= start) & (ref_rises <= stop)))
    expected = in_window // ratio - 1
    if expected < 1:
        raise lm.MeasureError(f"{in_window} REF edges in the window: too few to judge a divide by {ratio}")
    wrong = sum(1 for c in counts if c != ratio)
    right = len(counts) - wrong
    return wrong + max(0, expected - right - wrong), counts


def strobe_delay(ref_falls, strobe_rises, start):
    """Mean time from the REF falling edge that retimes the strobe to its rising edge, from
    start on (the last REF falling edge before each strobe edge)."""
    ref_falls = np.asarray(ref_falls, dtype=float)
    delays = []
    for edge in np.asarray(strobe_rises, dtype=float):
        if edge < start:
            continue
        cause = ref_falls[ref_falls < edge]
        if cause.size == 0:
            raise lm.MeasureError("a strobe edge before any REF falling edge")
        delays.append(edge - cause[-1])
    if not delays:
        raise lm.MeasureError("no strobe edge after the start")
    return float(np.mean(delays))


def strobe_slack(ref_rises, ref_falls, decode_edges):
    """Least time from an edge of the frame decode to the REF falling edge that samples it.

    The decode moves one stage delay after a REF rising edge, and the retiming flop samples it at
    the REF falling edge that follows that rising edge: the slack is negative when the decode
    settles after it.
    """
    ref_rises = np.asarray(ref_rises, dtype=float)
    ref_falls = np.asarray(ref_falls, dtype=float)
    slacks = []
    for edge in np.asarray(decode_edges, dtype=float):
        cause = ref_rises[ref_rises <= edge]
        if cause.size == 0:
            continue
        sample = ref_falls[ref_falls > cause[-1]]
        if sample.size == 0:
            continue
        slacks.append(sample[0] - edge)
    if not slacks:
        raise lm.MeasureError("no decode edge with a REF falling edge after it")
    return float(min(slacks))


# ---------------------------------------------------------------- deck

def build_deck(e, freq_hz, t_end, tmax_ps):
    """CLK_IN from a 50 ohm source with 50 ps ramps into the 150 fF pad, rx and REF's arm gate,
    and div8 driving window_pd's strobe and the controller's clock input. The front end is wired
    and loaded as okaskew_track and okaskew_tdc wire it, but for two kit MIM capacitors on REF in
    place of the coarse line's entry and the fine TDC's stop."""
    period = 1.0 / freq_hz
    lines = [f"* div8 in its front end, {freq_hz / 1e6:.0f} MHz"] + deck.includes(e)
    lines += deck.source_lines(freq_hz, e["vdd"], start=START)
    # CLK_FB: the same clock from its own 50 ohm source, so FBR runs as in lock
    lines += [f"vfb fb_src 0 pulse(0 {{vdd}} {START:.4e} 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})",
              "rfb fb_src clk_fb 50", "cfbpad clk_fb 0 150f"]
    lines += [
        # receivers, REF and FBR, the snapshot's twin on fb_in and its own gate on ref_in, disarmed
        "xrx_in clk_in ref_in vdd_ip 0 rx",
        "xrx_fb clk_fb fb_in vdd_ip 0 rx",
        "xref_gate ref_in vdd_ip ref vdd_ip 0 arm_gate",
        "xfbr_gate fb_in vdd_ip fbr vdd_ip 0 arm_gate",
        "xsnap_twin fb_in 0 snap_twin vdd_ip 0 arm_gate",
        "xsnap_gate ref_in 0 snap_clk vdd_ip 0 arm_gate",
        # divider and detector
        "xdiv ref clk_ctl strobe vdd_ip 0 div8",
        "xpd ref fbr strobe fe fl ce cl vdd_ip 0 window_pd",
        # trim and wire estimates of okaskew_track
        "xtrim_ref_in ref_in 0 sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75",
        "cw_ref ref 0 10f",
        "cw_fbr fbr 0 10f",
        "ctrim_fbr fbr 0 4f",
        "cw_ref_in ref_in 0 4f",
        "cw_fb_in fb_in 0 4f",
        "cw_snap_twin snap_twin 0 5f",
        "cw_snap_clk snap_clk 0 5f",
        "cw_strobe strobe 0 3f",
        # REF's other loads. The coarse line's entry (cell 0 and the hold release) and the fine
        # TDC's stop entry cost 170 s and 160 s of CPU in this deck; these capacitors give REF the
        # same edges within 0.5 ps (ss, 1.71 V, -40 C, 800 MHz, against the deck with both blocks)
        "xline_entry ref 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1",
        "xtdc_stop ref 0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2",
        # the controller's clock input: a kit clock buffer and its net
        "xctl_in clk_ctl 0 0 vdd_aux vdd_aux ctl_clk sky130_fd_sc_hd__clkbuf_4",
        "cw_ctl clk_ctl 0 30f",
        "cw_ctl_clk ctl_clk 0 20f",
    ]
    lines += [f"cout_{n} {n} 0 1f" for n in ("fe", "fl", "ce", "cl")]
    lines += [
        deck.OPTIONS,
        deck.tran_line(t_end, tmax_ps * 1e-12),
        ".save " + " ".join(f"v({n})" for n in SAVED),
        ".control", "run",
        "wrdata div8.txt " + " ".join(f"v({n})" for n in SAVED),
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    e = deck.env()
    freq_hz = float(os.environ.get("SIGNOFF_FREQ", "800e6"))
    if not 100e6 <= freq_hz <= 2e9:
        raise deck.BenchError(f"frequency {freq_hz} Hz is outside the bench's range")
    tmax_ps = float(os.environ.get("DIV8_TMAX_PS", TMAX_PS))
    period = 1.0 / freq_hz
    t_end = START + (WARM_PERIODS + COUNTED_PERIODS + 1) * RATIO * period
    deck.progress(f"{e['corner']}, {os.environ.get('SIGNOFF_TEMP', '?')} C, {e['vdd']} V, "
                  f"{freq_hz / 1e6:.0f} MHz: running ngspice to {t_end * 1e9:.1f} ns")
    deck.run_ngspice(build_deck(e, freq_hz, t_end, tmax_ps), e["dir"], "div8", gigabytes=1)
    t, w = deck.read_table(e["dir"] / "div8.txt", SAVED)

    # edges at half supply
    level = e["vdd"] / 2
    ref_rises = lm.crossings(t, w["ref"], level, True)
    ref_falls = lm.crossings(t, w["ref"], level, False)
    ctl_rises = lm.crossings(t, w["clk_ctl"], level, True)
    strobe_rises = lm.crossings(t, w["strobe"], level, True)
    decode = w["xdiv.decode"]
    decode_edges = np.sort(np.concatenate([lm.crossings(t, decode, level, True),
                                           lm.crossings(t, decode, level, False)]))

    # judge the counted periods
    start = START + WARM_PERIODS * RATIO * period
    bad, counts = bad_periods(ref_rises, ctl_rises, start, t_end)
    strobe_bad, strobe_counts = bad_periods(ref_rises, strobe_rises, start, t_end)
    deck.progress(f"REF periods a controller period: {counts}; between strobes: {strobe_counts}")
    print(f"bad_periods = {bad}")
    print(f"strobe_errors = {strobe_bad}")
    print(f"ctl_periods = {len(counts)}")
    if strobe_bad == 0:
        print(f"strobe_delay_ps = {strobe_delay(ref_falls, strobe_rises, start) * 1e12:.1f}")
        slack_edges = decode_edges[decode_edges >= start]
        print(f"strobe_slack_ps = {strobe_slack(ref_rises, ref_falls, slack_edges) * 1e12:.1f}")
    else:
        deck.progress("the strobe does not come every 8 REF periods: no delay or slack figure")


if __name__ == "__main__":
    try:
        main()
    except (deck.BenchError, lm.MeasureError) as error:
        sys.exit(f"div8 bench: {error}")
