# Loop bench measurements
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import deck  # noqa: E402
import loop  # noqa: E402
import loopmeasure as lm  # noqa: E402

T = 1.25e-9


def clock(period, count, delay=0.0, high=0.5, edge=40e-12, step=2e-12):
    time = np.arange(0, period * count, step)
    phase = np.mod(time - delay, period)
    value = np.clip(phase / edge, 0, 1) - np.clip((phase - high * period) / edge, 0, 1)
    value[time < delay] = 0
    return time, 1.8 * value


def test_crossings_known_times():
    t, v = clock(T, 4, delay=100e-12)
    assert np.allclose(lm.crossings(t, v, 0.9), 120e-12 + T * np.arange(4), atol=1e-14)
    assert np.allclose(lm.crossings(t, v, 0.9, rising=False), 120e-12 + T / 2 + T * np.arange(4), atol=1e-14)


def test_skews_after_sign_and_wrap():
    ins = T * np.arange(10)
    assert np.allclose(lm.skews_after(ins[3:6] + 100e-12, ins, T), 100e-12)
    # fb a little before CLK_IN reads as nearly a whole period, not as negative
    assert np.allclose(lm.skews_after(ins[3:6] - 100e-12, ins, T), T - 100e-12)
    with pytest.raises(lm.MeasureError):
        lm.skews_after([-1e-9], ins, T)
    with pytest.raises(lm.MeasureError):
        lm.skews_after([5e-9], np.array([0, T, 3 * T]), T)


def test_circular_mean_across_the_wrap():
    assert lm.circular_mean([1e-12, T - 1e-12], T) == pytest.approx(0.0, abs=1e-15) or \
        lm.circular_mean([1e-12, T - 1e-12], T) == pytest.approx(T, abs=1e-15)
    assert lm.circular_mean([300e-12, 310e-12], T) == pytest.approx(305e-12, abs=1e-16)
    with pytest.raises(lm.MeasureError):
        lm.circular_mean([], T)


def test_delays_to_next():
    start = np.array([0.0, 1e-9, 2e-9])
    assert np.allclose(lm.delays_to_next(start, start + 300e-12, T), 300e-12)
    with pytest.raises(lm.MeasureError):
        lm.delays_to_next(start, start + 1.3e-9, T)


def test_carries_each_way_and_not_plain_steps():
    coarse = [5, 5, 5, 4, 4, 4, 5, 5]
    fine = [2, 1, 0, 11, 12, 16, 5, 6]
    assert lm.carries(coarse, fine) == (1, 1)
    assert lm.carries([5, 6, 5], [3, 3, 3]) == (0, 0)            # coarse moves alone are no carries
    assert lm.carries(coarse[::-1], fine[::-1]) == (1, 1)
    with pytest.raises(lm.MeasureError):
        lm.carries([1, 2], [1])


def test_short_phases_counts_a_runt():
    t, v = clock(T, 8)
    assert lm.short_phases(t, v, 0.9, T) == 0
    t2, v2 = clock(T, 8, high=0.3)
    assert lm.short_phases(t2, v2, 0.9, T) == 7 or lm.short_phases(t2, v2, 0.9, T) == 8


def test_long_phases_counts_a_dropped_pulse():
    t, v = clock(T, 10)
    assert lm.long_phases(t, v, 0.9, T) == 0
    t2 = t.copy()
    v2 = np.where((t2 > 4 * T) & (t2 < 5 * T), 0.0, v)   # the fifth pulse is lost
    assert lm.long_phases(t2, v2, 0.9, T) == 1
    with pytest.raises(lm.MeasureError):
        lm.long_phases(t, np.zeros_like(t), 0.9, T)


def test_circular_spread_across_the_wrap():
    # the ss_hot open loop read 0.6, 1248.9, 1248.6 and 1249.2 ps: a skew near 0
    values = np.array([0.6, 1248.9, 1248.6, 1249.2]) * 1e-12
    assert lm.circular_spread(values, T) == pytest.approx(2.0e-12, abs=1e-15)
    assert lm.circular_spread(np.array([10.0, 12.0]) * 1e-12, T) == pytest.approx(2.0e-12, abs=1e-15)


def test_final_run_and_updates():
    lock = [0, 1, 0, 1, 1, 1, 1]
    codes = [1, 2, 3, 3, 4, 4, 5]
    assert lm.final_run(lock) == 4
    assert lm.changes_within(codes, lock) == 2
    assert lm.final_run([1, 1, 0]) == 0
    with pytest.raises(lm.MeasureError):
        lm.final_run([])


def test_phase_error_sign():
    ins = T * np.arange(8)
    assert lm.phase_error(ins, ins + 20e-12, T) == pytest.approx(20e-12)
    assert lm.phase_error(ins, ins - 20e-12, T) == pytest.approx(-20e-12)
    with pytest.raises(lm.MeasureError):
        lm.phase_error([], ins, T)


def test_short_phases_fails_without_edges():
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(lm.MeasureError):
        lm.short_phases(t, np.zeros_like(t), 0.9, 1.25e-9)


def test_high_fraction_reads_the_duty():
    t, v = clock(T, 12, high=0.53)
    assert lm.high_fraction(t, v, 0.9, T, 2 * T, 11 * T) == pytest.approx(0.53, abs=0.005)
    t2, v2 = clock(T, 12, high=0.3)
    assert lm.high_fraction(t2, v2, 0.9, T, 2 * T, 11 * T) == pytest.approx(0.3, abs=0.005)
    # an inverted clock reads the other phase
    assert lm.high_fraction(t2, 1.8 - v2, 0.9, T, 2 * T, 11 * T) == pytest.approx(0.7, abs=0.005)


def test_high_fraction_fails_without_whole_phases():
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(lm.MeasureError):
        lm.high_fraction(t, np.zeros_like(t), 0.9, T, 0.0, 10e-9)


# ---- edge displacement at a code update (design review B4)

def test_interval_deviation_known_displacement():
    edges = T * np.arange(12)
    edges[6] += 40e-12                        # one edge moved alone: intervals T + 40 and T - 40 ps
    assert lm.largest_interval_deviation(edges, T, 0.0, edges[-1]) == pytest.approx(40e-12, abs=1e-15)
    edges = T * np.arange(12)
    edges[4:7] -= 150e-12                     # three edges out by a coarse step (a carry that is not seamless)
    assert lm.largest_interval_deviation(edges, T, 0.0, edges[-1]) == pytest.approx(150e-12, abs=1e-15)


def test_interval_deviation_of_a_one_step_update_either_way():
    step = 12.5e-12
    for sign in (1, -1):
        edges = T * np.arange(12)
        edges[6:] += sign * step              # a code update moves every later edge
        assert lm.largest_interval_deviation(edges, T, 0.0, edges[-1]) == pytest.approx(step, abs=1e-15)


def test_interval_deviation_larger_first_or_last():
    base = T * np.arange(12)
    early = base.copy()
    early[1:] += 50e-12                       # first interval of the window
    early[10:] -= 30e-12
    late = base.copy()
    late[2:] += 30e-12
    late[11:] -= 50e-12                       # last interval of the window
    for edges in (early, late):
        assert lm.largest_interval_deviation(edges, T, edges[0], edges[-1]) == pytest.approx(50e-12, abs=1e-15)


def test_interval_deviation_keeps_to_its_window():
    edges = T * np.arange(12)
    edges[1:] += 80e-12                       # an update before the window opens
    edges[8:] += 10e-12
    assert lm.largest_interval_deviation(edges, T, edges[1], edges[-1]) == pytest.approx(10e-12, abs=1e-15)
    assert lm.largest_interval_deviation(edges, T, edges[0], edges[-1]) == pytest.approx(80e-12, abs=1e-15)
    # an interval with one edge outside the window is not judged
    assert lm.largest_interval_deviation(edges, T, edges[0], edges[-1] - 1e-12) == pytest.approx(80e-12, abs=1e-15)
    assert lm.largest_interval_deviation(edges, T, edges[0] + 1e-12, edges[-1]) == pytest.approx(10e-12, abs=1e-15)


@pytest.mark.parametrize("edges", [
    np.array([]),
    np.array([0.0]),
    np.array([0.0, T, np.nan, 3 * T]),
    np.array([0.0, 2 * T, T, 3 * T]),                  # unsorted
    np.array([0.0, T, T, 2 * T]),                      # a repeated edge
    np.delete(T * np.arange(8), 4),                    # a lost edge
    np.sort(np.append(T * np.arange(8), 3.3 * T)),     # an extra edge
    np.array([[0.0, T], [2 * T, 3 * T]]),              # not 1-D
])
def test_interval_deviation_fails_on_garbled_edges(edges):
    with pytest.raises(lm.MeasureError):
        lm.largest_interval_deviation(edges, T, 0.0, 10 * T)


def test_interval_deviation_fails_without_two_edges_in_the_window():
    edges = T * np.arange(8)
    with pytest.raises(lm.MeasureError):
        lm.largest_interval_deviation(edges, T, 6.5 * T, 20 * T)
    with pytest.raises(lm.MeasureError):
        lm.largest_interval_deviation(edges, T, 5 * T, 2 * T)        # window backwards
    with pytest.raises(lm.MeasureError):
        lm.largest_interval_deviation(edges, 0.0, 0.0, 8 * T)


# ---- runts: excursions that leave a rail region and return without reaching the other

LOW, HIGH = 0.18, 1.62                        # 10 and 90 % of 1.8 V


def with_bump(t, v, centre, level, width=60e-12):
    """v with a triangular excursion to level, centred on centre (inside a flat phase)."""
    base = np.interp(centre, t, v)
    shape = np.clip(1 - np.abs(t - centre) / (width / 2), 0, None)
    return v + shape * (level - base)


def test_runts_clean_clock_has_none():
    t, v = clock(T, 10)
    assert lm.runts(t, v, LOW, HIGH) == 0
    t, v = clock(T, 10, edge=300e-12)         # slow edges: many samples between the rails
    assert lm.runts(t, v, LOW, HIGH) == 0


def test_runt_high_and_low_each_count_once():
    t, v = clock(T, 10)
    high_runt = with_bump(t, v, 4 * T + 0.8 * T, 0.6 * 1.8)       # in a low phase, peaks at 0.6 vdd
    low_runt = with_bump(t, v, 6 * T + 0.25 * T, 0.4 * 1.8)       # in a high phase, dips to 0.4 vdd
    assert lm.runts(t, high_runt, LOW, HIGH) == 1
    assert lm.runts(t, low_runt, LOW, HIGH) == 1
    both = with_bump(t, high_runt, 6 * T + 0.25 * T, 0.4 * 1.8)
    assert lm.runts(t, both, LOW, HIGH) == 2
    assert lm.runts(t, both, LOW, HIGH, start=5 * T) == 1           # the first lies before the start


def test_runt_of_one_sample_under_half_vdd():
    t, v = clock(T, 10, step=20e-12)
    k = np.searchsorted(t, 3 * T + 0.75 * T)
    v = v.copy()
    v[k] = 0.3 * 1.8                          # one sample at 30 % of vdd: never crosses vdd/2
    assert lm.short_phases(t, v, 0.9, T) == 0
    assert lm.runts(t, v, LOW, HIGH) == 1


@pytest.mark.parametrize("case", ["empty", "nan", "unsorted", "lengths", "levels", "mid-rail", "late start"])
def test_runts_fail_on_garbled_traces(case):
    t, v = clock(T, 6)
    low, high, start = LOW, HIGH, 0.0
    if case == "empty":
        t, v = np.array([]), np.array([])
    elif case == "nan":
        v = v.copy()
        v[100] = np.nan
    elif case == "unsorted":
        t = t.copy()
        t[[100, 200]] = t[[200, 100]]
    elif case == "lengths":
        v = v[:-1]
    elif case == "levels":
        low, high = HIGH, LOW
    elif case == "mid-rail":
        v = np.full_like(t, 0.9)
    elif case == "late start":
        start = t[-1]
    with pytest.raises(lm.MeasureError):
        lm.runts(t, v, low, high, start)


# ---- the loop bench's report on a synthetic closed run

VDD = 1.8
FINE_STEP = 12e-12
COARSE_STEP = 150e-12               # M = 12.5
CYCLES = 24
CTL_DELAY = 120e-12                 # CLK_CTL's rise after the frame boundary
# locked from cycle 6; one-step updates at 8, 10, 14 and 17, a carry down at 12 (+12 fine steps,
# -1 coarse step: the delay moves by -6 ps, half a fine step)
FINE_CODES = [5, 5, 5, 4, 3, 3, 3, 3, 2, 2, 3, 3, 15, 15, 16, 16, 16, 15, 15, 15, 15, 15, 15, 15]
COARSE_CODES = [10] * 12 + [9] * 12


def step_wave(t, values, times):
    """values[k] from times[k] on."""
    return np.asarray(values, dtype=float)[np.maximum(np.searchsorted(times, t, side="right") - 1, 0)]


def ramp_wave(t, rises, falls, extra=(), edge=30e-12):
    points = [(0.0, 0.0)]
    points += [p for r in rises for p in ((r - edge / 2, 0.0), (r + edge / 2, VDD))]
    points += [p for f in falls for p in ((f - edge / 2, VDD), (f + edge / 2, 0.0))]
    times, values = zip(*sorted(points + list(extra)))
    return np.interp(t, times, values)


def synthetic_run(tmp_path, displaced=0, shift=0.0, bump=None):
    """A closed run whose CLK_OUT delay follows the codes from the first REF edge after each CLK_CTL edge.

    displaced: that many CLK_OUT edges after the carry leave shift late (a carry that is not seamless).
    bump: (cycle, peak in V, width) of a triangular pulse in a low phase of CLK_OUT.
    """
    t = np.arange(0.0, CYCLES * loop.FRAME, 5e-12)
    frames = np.arange(CYCLES) * loop.FRAME + CTL_DELAY
    in_rises = np.arange(CYCLES * 8) * loop.PERIOD + 100e-12
    cycle = np.maximum(np.searchsorted(frames, in_rises, side="right") - 1, 0)
    out_rises = (in_rises + 300e-12 + np.array(COARSE_CODES)[cycle] * COARSE_STEP
                 + np.array(FINE_CODES)[cycle] * FINE_STEP)
    carry = np.searchsorted(in_rises, frames[12])
    out_rises[carry:carry + displaced] += shift
    extra = []
    if bump:
        at, peak, width = bump
        centre = out_rises[at * 8 + 3] + 0.77 * loop.PERIOD
        extra = [(centre - width / 2, 0.0), (centre, peak), (centre + width / 2, 0.0)]
    w = {"clk_in": ramp_wave(t, in_rises, in_rises + loop.PERIOD / 2),
         "clk_fb": ramp_wave(t, in_rises + 20e-12, in_rises + 20e-12 + loop.PERIOD / 2),
         "clk_out": ramp_wave(t, out_rises, out_rises + 0.53 * loop.PERIOD, extra),
         "clk_ctl": ramp_wave(t, frames, frames + loop.FRAME / 2),
         "m_preset_applied": np.full_like(t, VDD), "m_preset_failed": np.zeros_like(t),
         "inv": np.zeros_like(t), "i_vdd": np.full_like(t, -2e-3),
         "off": step_wave(t, [VDD] * 2 + [0.0] * (CYCLES - 2), frames),
         "m_lock": step_wave(t, [0.0] * 6 + [VDD] * (CYCLES - 6), frames)}
    for i in range(5):
        w[f"m_ccode{i}"] = step_wave(t, [((c >> i) & 1) * VDD for c in COARSE_CODES], frames)
        w[f"m_fcode{i}"] = step_wave(t, [((f >> i) & 1) * VDD for f in FINE_CODES], frames)
    plan = loop.Plan(inv=0, coarse=10, lock_fine=3.2, preset_fine=5, carry=12,
                     carry_measured=COARSE_STEP / FINE_STEP, fine_step=FINE_STEP, window_half=2.3,
                     bank_start=40, bank_end=20, drift_steps=12.0, jump=36e-12)
    switch_off = [(40, 15 * loop.FRAME), (39, 16 * loop.FRAME)]
    return plan, t, w, 9.5 * loop.FRAME, switch_off, t[-1], VDD, tmp_path


def printed(capsys):
    out = capsys.readouterr().out
    return {k.strip(): float(v) for k, v in
            (line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("["))}


def test_report_reads_one_step_updates_and_a_seamless_carry(tmp_path, capsys):
    loop.report(*synthetic_run(tmp_path))
    got = printed(capsys)
    assert got["displacement_fine_steps"] == pytest.approx(1.0, abs=0.01)
    assert got["displacement_ps"] == pytest.approx(12.0, abs=0.1)
    assert got["glitches"] == 0
    assert (got["held_cycles"], got["carries_down"], got["carries_up"]) == (18, 1, 0)


def test_report_reads_a_carry_that_displaces_edges(tmp_path, capsys):
    # 70 ps late leaves a low phase of 40.9 % of T: no glitch at vdd/2 (B4's case, 80 ps at ff_cold)
    loop.report(*synthetic_run(tmp_path, displaced=2, shift=70e-12))
    got = printed(capsys)
    assert got["displacement_fine_steps"] == pytest.approx(70 / 12, abs=0.01)
    assert got["glitches"] == 0


def test_report_counts_a_runt_under_half_vdd(tmp_path, capsys):
    loop.report(*synthetic_run(tmp_path, bump=(20, 0.4 * VDD, 60e-12)))
    got = printed(capsys)
    assert got["glitches"] == 1
    assert got["displacement_fine_steps"] == pytest.approx(1.0, abs=0.01)


def test_report_counts_an_extra_edge_and_leaves_out_the_displacement(tmp_path, capsys):
    loop.report(*synthetic_run(tmp_path, bump=(20, VDD, 100e-12)))
    figures = printed(capsys)
    assert figures["glitches"] >= 1
    assert "displacement_fine_steps" not in figures
    assert "held_cycles" in figures


def test_report_leaves_out_a_runt_before_the_release(tmp_path, capsys):
    loop.report(*synthetic_run(tmp_path, bump=(1, 0.4 * VDD, 60e-12)))
    assert printed(capsys)["glitches"] == 0


def test_smallest_swing_finds_the_weak_period():
    t, v = clock(T, 8)
    assert lm.smallest_swing(t, v, T, 0, 8 * T) == pytest.approx(1.8, rel=1e-6)
    weak = v.copy()
    weak[(t >= 3 * T) & (t < 4 * T)] *= 0.5
    assert lm.smallest_swing(t, weak, T, 0, 8 * T) == pytest.approx(0.9, rel=1e-6)
    with pytest.raises(lm.MeasureError):
        lm.smallest_swing(t, v, T, 0, 0.5 * T)


def test_settling_area_of_a_stepped_return():
    frame = 10e-9
    times = frame * np.arange(1, 11)
    errors = np.array([0, 0, 0, 30, 20, 10, 0, 0, 0, 0], dtype=float) * 1e-12
    area = lm.settling_area(times, errors, 2 * frame, 10 * frame)
    assert area == pytest.approx(60e-12 * frame)
    # a larger jump reads a larger area, a final offset is removed
    assert lm.settling_area(times, 2 * errors, 2 * frame, 10 * frame) == pytest.approx(2 * area)
    assert lm.settling_area(times, errors + 5e-12, 2 * frame, 10 * frame) == pytest.approx(area)
    with pytest.raises(lm.MeasureError):
        lm.settling_area(times, errors, 9 * frame, 10 * frame)
    bad = errors.copy()
    bad[4] = np.nan
    with pytest.raises(lm.MeasureError):
        lm.settling_area(times, bad, 2 * frame, 10 * frame)


def test_agreement_both_orders():
    assert lm.agreement_pct(90.0, 100.0) == pytest.approx(10.0)
    assert lm.agreement_pct(110.0, 100.0) == pytest.approx(10.0)
    assert lm.agreement_pct(100.0, 90.0) == pytest.approx(100 / 9)
    with pytest.raises(lm.MeasureError):
        lm.agreement_pct(1.0, 0.0)


def test_report_fails_a_run_whose_feedback_loses_its_swing(tmp_path):
    run = list(synthetic_run(tmp_path))
    w = dict(run[2])
    w["clk_fb"] = 0.55 + 0.5 * w["clk_fb"]       # 0.9 V of swing about the threshold
    run[2] = w
    with pytest.raises(deck.BenchError):
        loop.report(*run)


def test_period_swings_tell_held_periods_from_weak_ones():
    t, v = clock(T, 8)
    held = v.copy()
    held[(t >= 2 * T) & (t < 4 * T)] = 0.0
    swings = lm.period_swings(t, held, T, 0, 8 * T)
    assert swings.shape == (8,)
    assert swings[2] == swings[3] == 0.0
    assert swings[[0, 1, 4, 5, 6, 7]] == pytest.approx(1.8, rel=1e-6)
