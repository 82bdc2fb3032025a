"""Edge-by-edge model: blocks fit, edges, TDCs, detector, and one cocotb acquisition."""
import copy
import dataclasses
import json
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import analog, blocks as blocks_module, cases, figures  # noqa: E402
import tdcdecode  # noqa: E402

BLOCKS_FILE = ROOT / "tests" / "cases" / "blocks_tt.json"
FREQ = 8e8
PERIOD = 1250.0


@pytest.fixture(scope="module")
def raw():
    return json.loads(BLOCKS_FILE.read_text())


@pytest.fixture(scope="module")
def blocks(raw):
    return blocks_module.fit(raw)


def held(blocks, tree_ps, controls, cycles=6, seed=1):
    """A Loop run at held codes; returns it after `cycles` controller cycles."""
    loop = analog.Loop(blocks, FREQ, analog.make_tree(blocks, tree_ps=tree_ps), seed=seed)
    for k in range(cycles):
        loop.cycle(k, controls)
    return loop


def running(ct=0, ft=0, inv=0, **more):
    return analog.Controls(ct=ct, ft=ft, inv=inv, off=0, fb_clr=0, **more)


def tree_for(blocks, skew_ps, ct=0, ft=0, inv=0):
    """A tree delay that puts FBR `skew_ps` after REF (rising edges) at held codes."""
    rise = blocks.path(ct, ft, inv)[0] + (PERIOD / 2.0 if inv else 0.0)
    return (skew_ps - rise - blocks.pair_skew_ps) % PERIOD + 2 * PERIOD


# Blocks fit
def test_fit_interpolates_missing_coarse_codes(raw, blocks):
    measured = {(e["ct"], e["ft"], e["inv"]): e for e in raw["path_ps"]}
    assert 3 not in blocks.coarse_measured
    expected = (measured[(2, 0, 0)]["rise"] + measured[(4, 0, 0)]["rise"]) / 2.0
    assert blocks.coarse_rise_ps[3] == pytest.approx(expected)
    assert blocks.path(13, 7, 0)[0] == pytest.approx(measured[(13, 7, 0)]["rise"])
    assert blocks.path(13, 7, 0)[1] == pytest.approx(measured[(13, 7, 0)]["fall"])


def test_fit_inverted_path_uses_the_other_edge(raw, blocks):
    measured = {(e["ct"], e["ft"], e["inv"]): e for e in raw["path_ps"]}
    for ct in (0, 13):
        rise, fall = blocks.path(ct, 0, 1)
        assert rise == pytest.approx(measured[(ct, 0, 1)]["rise"])
        assert fall == pytest.approx(measured[(ct, 0, 1)]["fall"])
    # INV 1 rises from the edge that falls at INV 0, so the fine line's falling span applies
    span = blocks.path(13, 16, 1)[0] - blocks.path(13, 0, 1)[0]
    assert span == pytest.approx(blocks.fine_fall_ps[16])
    assert span != pytest.approx(blocks.fine_rise_ps[16])


def test_fit_steps_and_tree(blocks):
    assert blocks.coarse_step_ps == pytest.approx(3504.0 / 27, abs=0.05)
    assert blocks.fine_step_ps == pytest.approx(266.0 / 16, abs=0.01)
    assert blocks.tree(40) == pytest.approx((1098.0 + 1194.0) / 2.0)


def garble(raw, change):
    broken = copy.deepcopy(raw)
    change(broken)
    return broken


@pytest.mark.parametrize("change", [
    lambda b: b.pop("taps_ps"),
    lambda b: b["taps_ps"].pop(),
    lambda b: b["taps_ps"].__setitem__(10, b["taps_ps"][9] - 1.0),
    lambda b: b["rx_ps"].__setitem__("rise", float("nan")),
    lambda b: b["rx_ps"].__setitem__("fall", "142"),
    lambda b: b.__setitem__("path_ps", [e for e in b["path_ps"] if e["ct"] != 14]),
    lambda b: b.__setitem__("path_ps", [e for e in b["path_ps"] if not (e["inv"] == 1 and e["ct"] == 13)]),
    lambda b: b.__setitem__("path_ps", [e for e in b["path_ps"] if e["ft"] != 9]),
    lambda b: b["path_ps"].append(dict(b["path_ps"][0])),
    lambda b: b["vernier"].__setitem__("lsb_ps", 0.0),
    lambda b: b["pd"].__setitem__("coarse_window_ps", 10.0),
    lambda b: b["tree_ps"].__setitem__("jump", [45.0, 56.3]),
    lambda b: b.__setitem__("corner", "typical"),
    lambda b: b.__setitem__("extra", 1),
])
def test_garbled_blocks_fail(raw, change):
    with pytest.raises(blocks_module.BlocksError):
        blocks_module.fit(garble(raw, change))


def test_garbled_or_missing_file_fails(tmp_path):
    broken = tmp_path / "blocks.json"
    broken.write_text(BLOCKS_FILE.read_text()[:-40])
    with pytest.raises(blocks_module.BlocksError):
        blocks_module.load(broken)
    with pytest.raises(blocks_module.BlocksError):
        blocks_module.load(tmp_path / "none.json")


# Edges
def test_edges_are_ordered_and_alternate(blocks):
    loop = held(blocks, 1100.0, running(ct=5, ft=3))
    assert loop.fbr_times == sorted(loop.fbr_times)
    assert all(a != b for a, b in zip(loop.fbr_levels, loop.fbr_levels[1:]))
    assert loop.fbr_levels[0] == 1
    assert [loop.ref(2 * n) for n in range(3)] == pytest.approx([142.6, 1392.6, 2642.6])
    assert loop.ref(1) == pytest.approx(625.0 + 139.0)
    assert loop.ctl(1) - loop.ctl(0) == pytest.approx(8 * PERIOD)


def test_known_delay_through_the_line(blocks):
    tree = 1100.0
    loop = held(blocks, tree, running(ct=5, ft=3))
    fb, error = loop.fb_pins[-1]
    rise = blocks.path(5, 3, 0)[0]
    assert (fb - rise - tree) % PERIOD == pytest.approx(0.0, abs=1e-6)
    assert error == pytest.approx(analog.wrap(rise + tree, PERIOD))

    # INV 1: CLK_FB rises from CLK_IN's falling edge
    loop = held(blocks, tree, running(ct=5, ft=3, inv=1))
    fb, error = loop.fb_pins[-1]
    rise = blocks.path(5, 3, 1)[0]
    assert error == pytest.approx(analog.wrap(PERIOD / 2.0 + rise + tree, PERIOD))
    assert error == pytest.approx(analog.steady_skew(blocks, PERIOD, tree, 5, 3, 1))


def test_fine_step_moves_the_edge_by_one_step(blocks):
    a = held(blocks, 1100.0, running(ct=5, ft=3)).fb_pins[-1][1]
    b = held(blocks, 1100.0, running(ct=5, ft=4)).fb_pins[-1][1]
    assert b - a == pytest.approx(blocks.fine_rise_ps[4] - blocks.fine_rise_ps[3])


def test_parallel_load_opens_a_cell_an_edge(blocks):
    loop = held(blocks, 1100.0, running(ct=0, ft=0), cycles=2)
    loop.cycle(2, running(ct=12, ft=0))
    assert loop.line_ct == 12
    loop = held(blocks, 1100.0, running(ct=0, ft=0), cycles=2)
    loop.update(running(ct=12, ft=0))
    for edge in range(loop.next_edge, loop.next_edge + 4):
        loop.launch(edge)
    assert loop.line_ct == 4


def test_fhold_holds_ft_until_the_carry(blocks):
    loop = held(blocks, 1100.0, running(ct=5, ft=3), cycles=3)
    loop.cycle(3, running(ct=5, ft=4, fhold=1))
    assert (loop.line_ct, loop.line_ft) == (5, 3)
    loop.update(running(ct=6, ft=0, fhold=1))
    loop.launch(loop.next_edge)
    assert (loop.line_ct, loop.line_ft) == (6, 0)
    loop.update(running(ct=6, ft=1))
    assert loop.line_ft == 1


def test_off_parks_clk_out_low(blocks):
    loop = held(blocks, 1100.0, running(ct=5, ft=3), cycles=3)
    count = len(loop.fbr_times)
    loop.cycle(3, dataclasses.replace(running(ct=5, ft=3), off=1))
    loop.cycle(4, dataclasses.replace(running(ct=5, ft=3), off=1))
    assert len(loop.fbr_times) - count <= 2
    assert loop.fbr_levels[-1] == 0


def test_tree_jump_and_drift(blocks):
    tree = analog.make_tree(blocks, jump_loads=2, jump_at_ps=1000.0, drift_at_ps=5000.0,
                            drift_every_ps=1000.0, drift_loads=3)
    start = blocks.tree(64)
    assert tree.delay(999.0) == pytest.approx(start)
    assert tree.delay(1000.0) == pytest.approx(start + 56.3)
    assert tree.delay(5500.0) == pytest.approx(blocks.tree(63) + 56.3)
    assert tree.delay(9000.0) == pytest.approx(blocks.tree(61) + 56.3)


# TDCs and detector
def snapshot_for(blocks, skew_ps):
    """q with FBR `skew_ps` after REF at CT 0 (TDC mode), from the last armed edge."""
    loop = held(blocks, tree_for(blocks, skew_ps, ft=8), running(ct=0, ft=8, tdc=1), cycles=4)
    loop.cycle(4, running(ct=0, ft=8, tdc=1, arm_c=1))
    return [(loop.readings.q >> tap) & 1 for tap in range(54)]


@pytest.mark.parametrize("tap", [3, 6, 8])
def test_decoder_input_for_a_known_skew(blocks, tap):
    # FBR's rising edge has passed taps 0..tap-1 at the snapshot clock, not tap
    arrival = (blocks.taps_ps[tap - 1] + blocks.taps_ps[tap]) / 2.0
    q = snapshot_for(blocks, blocks.snapshot_clock_ps - arrival)
    assert q[0] == 1
    first, second = tdcdecode.transitions(q)
    assert first == tap
    assert tdcdecode.decode_snapshot(q)[0] in (tap >> 1, second >> 1)


def test_decoder_input_falling_edge_half_a_period_on(blocks):
    # FBR's falling edge comes half a period after its rising edge plus the duty lag of the path and rx
    rise, fall = blocks.path(0, 8, 0)
    lag = PERIOD / 2.0 + fall - rise + blocks.rx_fall_ps - blocks.rx_rise_ps
    arrival = (blocks.taps_fall_ps[4] + blocks.taps_fall_ps[5]) / 2.0
    q = snapshot_for(blocks, blocks.snapshot_clock_ps - arrival - lag)
    assert q[0] == 0
    assert tdcdecode.transitions(q)[0] == 5


def vernier_count(blocks, lead_ps):
    loop = held(blocks, tree_for(blocks, -lead_ps, ct=3), running(ct=3, ft=0), cycles=4)
    loop.cycle(4, running(ct=3, ft=0, arm_f=1))
    return analog.count_ones(loop.readings.fdc)


@pytest.mark.parametrize("steps, count", [(3.5, 19), (-2.5, 13), (0.5, 16), (-0.5, 15), (30.0, 32), (-30.0, 0)])
def test_vernier_count_for_a_known_skew(blocks, steps, count):
    lead = blocks.vernier_zero_ps + steps * blocks.vernier_lsb_ps
    assert vernier_count(blocks, lead) == count
    assert analog.fdc_count(lead, blocks) == count


def detector_for(blocks, pins_ps):
    loop = held(blocks, tree_for(blocks, pins_ps + blocks.pair_skew_ps, ct=3), running(ct=3, ft=0))
    r = loop.readings
    return r.fe, r.fl, r.ce, r.cl


def test_detector_inside_and_outside(blocks):
    centre, half = blocks.pd_offset_ps, blocks.pd_window_ps / 2.0
    coarse = blocks.pd_coarse_window_ps / 2.0
    assert detector_for(blocks, centre) == (0, 1, 0, 1)
    assert detector_for(blocks, centre + half - 3.0) == (0, 1, 0, 1)
    assert detector_for(blocks, centre - half + 3.0) == (0, 1, 0, 1)
    assert detector_for(blocks, centre + half + 3.0) == (1, 1, 0, 1)
    assert detector_for(blocks, centre - half - 3.0) == (0, 0, 0, 1)
    assert detector_for(blocks, centre + coarse + 5.0) == (1, 1, 1, 1)
    assert detector_for(blocks, centre - coarse - 5.0) == (0, 0, 0, 0)


def test_detector_half_period_pattern(blocks):
    fe, fl, ce, cl = detector_for(blocks, PERIOD / 2.0)
    assert (fe, fl) == (1, 0)
    assert (ce, cl) == (1, 0)


def test_band_draws_are_seeded(blocks):
    band = dataclasses.replace(blocks, saff_band_ps=4.0)
    draws = [analog.Loop(band, FREQ, analog.make_tree(band), seed=7).decide(0.3) for _ in range(2)]
    assert draws[0] == draws[1]
    loop = analog.Loop(band, FREQ, analog.make_tree(band), seed=7)
    assert {loop.decide(0.0) for _ in range(200)} == {0, 1}
    assert loop.decide(2.5) == 1 and loop.decide(-2.5) == 0


def test_thermometer_code():
    assert analog.thermometer_code(0b111, 16) == 3
    with pytest.raises(ValueError):
        analog.thermometer_code(0b101, 16)


# Cases
def test_sweep_cases_count_and_boundaries(blocks):
    sweep = cases.sweep_cases([4e8, 8e8], 8, boundaries=True, blocks=blocks)
    grid = [case for case in sweep if "boundary" not in case["name"]]
    edges = [case for case in sweep if "boundary" in case["name"]]
    assert len(grid) == 16
    assert edges and len(edges) % 2 == 0
    decode = cases.tdc_decode()
    for below, above in zip(edges[::2], edges[1::2]):
        assert above["phase_ps"] - below["phase_ps"] == pytest.approx(2.0)
        assert (cases.decoded(blocks, below["freq_hz"], below["phase_ps"], decode)
                != cases.decoded(blocks, above["freq_hz"], above["phase_ps"], decode))
    inverted = [cases.needs_inversion(blocks, 8e8, case["phase_ps"]) for case in grid if case["freq_hz"] == 8e8]
    assert any(inverted) and not all(inverted)


def test_case_with_an_unknown_key_fails():
    with pytest.raises(ValueError):
        cases.normalise({"kind": "acquisition", "phase": 3})
    with pytest.raises(ValueError):
        cases.normalise({"kind": "tdc"})


# One acquisition through the RTL
@pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None, reason="needs Icarus")
def test_cocotb_acquisition_locks(tmp_path):
    from model.cosim import run_cases
    case = {"kind": "acquisition", "name": "tt 800 MHz", "freq_hz": 8e8, "phase_ps": 150.0,
            "jump_steps": 3.0}
    result, = run_cases(str(BLOCKS_FILE), [case], tmp_path / "run")
    assert result["locked"]
    assert result["lock_cycles"] <= 16
    assert result["lock_cycles"] == result["lock_cycles_rtl"] == result["lock_cycles_reg"]
    assert not (result["range_err"] or result["cal_err"] or result["lol"])
    assert abs(result["phase_error_ps"]) < 30.0
    assert result["settling"]["area_ps_ns"] > 0.0
    assert not math.isnan(result["settling"]["final_error_ps"])


# Figures of a run
def jump_run(blocks, excursions):
    """A loop whose CLK_FB edges after a jump at cycle 10 carry the given errors, then 10 ps."""
    loop = analog.Loop(blocks, FREQ, analog.make_tree(blocks, jump_ps=50.0))
    loop.tree.jump_at_ps = loop.ctl(10) + 300.0
    errors = list(excursions) + [10.0] * 200
    loop.fb_pins = [(loop.tree.jump_at_ps + 1.0 + i * PERIOD, error) for i, error in enumerate(errors)]
    trace = [{"cycle": k, "ct": 4, "ft": 3 if k < 11 else (2 if k < 12 else 1), "inv": 0, "lock": 1,
              "state": "TRACK", "error_ps": 0.0} for k in range(32)]
    return loop, trace


def test_settling_area_peak_and_cycles(blocks):
    loop, trace = jump_run(blocks, [50.0] * 8 + [20.0] * 16)
    settle = figures.settling(loop, trace)
    assert settle["final_error_ps"] == pytest.approx(10.0)
    assert settle["area_ps_ns"] == pytest.approx((8 * 40.0 + 16 * 10.0) * 1.25)
    assert settle["peak_error_ps"] == pytest.approx(40.0)
    assert settle["settle_cycles"] == 2
    assert settle["jump_cycle"] == 10 and settle["complete"]


def test_settling_peak_in_both_orders(blocks):
    first = figures.settling(*jump_run(blocks, [-20.0] * 8 + [50.0] * 8))
    second = figures.settling(*jump_run(blocks, [50.0] * 8 + [-20.0] * 8))
    assert first["peak_error_ps"] == second["peak_error_ps"] == pytest.approx(40.0)
    assert first["area_ps_ns"] == second["area_ps_ns"] == pytest.approx(8 * (30.0 + 40.0) * 1.25)


def test_no_jump_no_settling(blocks):
    loop, trace = jump_run(blocks, [])
    loop.tree.jump_ps = 0.0
    assert figures.settling(loop, trace) is None


def test_held_error_and_carries():
    trace = [{"cycle": k, "t_ns": 10.0 * k, "ct": 4, "ft": 16, "inv": 0, "lock": int(k >= 3),
              "state": "TRACK", "error_ps": float(k)} for k in range(8)]
    trace[5].update(ct=5, ft=8)
    trace[6].update(ct=5, ft=8)
    loop = type("Stub", (), {"tree": analog.Tree(0.0)})()
    assert figures.held_error(trace, 3, loop) == pytest.approx((4 + 5 + 6 + 7) / 4.0)
    assert figures.held_error(trace, None, loop) is None
    found = figures.carries(trace)
    assert [(c["cycle"], c["direction"]) for c in found] == [(5, "up"), (7, "down")]


def test_lock_count_from_the_first_clk_fb_edge(blocks):
    loop = analog.Loop(blocks, FREQ, analog.make_tree(blocks))
    loop.first_fb_ps = loop.ctl(14) + 10.0
    assert figures.lock_count(loop, 26) == 12
    loop.first_fb_ps = loop.ctl(14) - 10.0
    assert figures.lock_count(loop, 26) == 13
    assert figures.lock_count(loop, None) is None


def test_fit_keeps_a_small_backward_fine_step_and_refuses_a_large_one():
    fit, BlocksError = blocks_module.fit, blocks_module.BlocksError
    raw = json.load(open(ROOT / "tests/cases/blocks_tt.json"))
    rows = [p for p in raw["path_ps"] if p["inv"] == 0 and p["ft"] > 0]
    ct = rows[0]["ct"]
    top = next(p for p in raw["path_ps"] if (p["ct"], p["ft"], p["inv"]) == (ct, 16, 0))
    below = next(p for p in raw["path_ps"] if (p["ct"], p["ft"], p["inv"]) == (ct, 15, 0))
    small = copy.deepcopy(raw)
    next(p for p in small["path_ps"] if (p["ct"], p["ft"], p["inv"]) == (ct, 16, 0))["rise"] = below["rise"] - 2.0
    fit(small)
    large = copy.deepcopy(raw)
    next(p for p in large["path_ps"] if (p["ct"], p["ft"], p["inv"]) == (ct, 16, 0))["rise"] = below["rise"] - 12.0
    with pytest.raises(BlocksError):
        fit(large)
    assert top["rise"] > below["rise"]


def test_a_crossed_fine_window_is_kept(raw):
    """A detector whose fine flops' thresholds crossed (window under zero) is fitted as measured."""
    crossed = garble(raw, lambda b: b["pd"].__setitem__("window_ps", -8.6))
    assert blocks_module.fit(crossed).pd_window_ps == pytest.approx(-8.6)


def tracking_only(raw):
    return garble(raw, lambda b: [b.pop(key) for key in blocks_module.TDC_KEYS])


def test_blocks_without_the_tdc_fit_a_tracking_model(raw, blocks):
    """The loop bench's blocks leave out the TDC's runs: the fit keeps every tracking figure."""
    track = blocks_module.fit(tracking_only(raw))
    assert not track.has_tdc and blocks.has_tdc
    assert track.path(5, 8, 1) == blocks.path(5, 8, 1)
    assert track.pd_window_ps == blocks.pd_window_ps
    assert track.tree(40) == blocks.tree(40)


def test_a_tdc_reading_on_tracking_blocks_stops(raw):
    track = blocks_module.fit(tracking_only(raw))
    loop = analog.Loop(track, FREQ, analog.make_tree(track, tree_ps=tree_for(track, 0.0)))
    with pytest.raises(blocks_module.BlocksError, match="two-step TDC"):
        loop.snapshot(4)
    with pytest.raises(blocks_module.BlocksError, match="two-step TDC"):
        analog.fdc_count(10.0, track)
    with pytest.raises(blocks_module.BlocksError, match="two-step TDC"):
        cases.decode_boundaries(track, FREQ)


@pytest.mark.parametrize("key", ["taps_ps", "snapshot_clock_ps", "vernier"])
def test_a_partial_tdc_fails(raw, key):
    """The TDC's keys come together: one of them alone is a garbled file."""
    partial = garble(raw, lambda b: b.pop(key))
    with pytest.raises(blocks_module.BlocksError, match="come together"):
        blocks_module.fit(partial)
