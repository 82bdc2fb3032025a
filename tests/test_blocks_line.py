# blocks_line measurement tests
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import blocks_line as bl  # noqa: E402
import deck  # noqa: E402
import edges  # noqa: E402

PS = 1e-12


def synthetic_line(forward=60 * PS, back=62 * PS, turn=None, front=400 * PS, rear=900 * PS):
    """Tap and CLK_OUT times of one edge pair at CT 27 for a line of uniform cells: forward and
    back per cell, a turn by the direction at cell 27's input."""
    turn = turn or {"rise": 70 * PS, "fall": 80 * PS}
    start = {"rise": 1e-9, "fall": 1e-9 + bl.PERIOD / 2}
    taps, out = {}, {}
    for edge in ("rise", "fall"):
        forward_taps = [start[edge] + front + k * forward for k in range(27)]
        tap27 = forward_taps[-1] + turn[edge]
        taps[edge] = forward_taps + [tap27 + m * back for m in range(27)]
        out[edge] = taps[edge][-1] + rear
    return start, taps, out


def test_coarse_delays_known_answer():
    start, taps, out = synthetic_line()
    delays = bl.coarse_delays(start, taps, out)
    for c in range(1, 28):
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            # cell c sees at its input CLK_IN's direction at tap 26 for odd c, the other for even c
            turn = {"rise": 70 * PS, "fall": 80 * PS}[edge if c % 2 else other]
            expected = 400 * PS + 900 * PS + (c - 1) * (60 + 62) * PS + turn
            assert delays[edge][c] == pytest.approx(expected, abs=1e-16)
    assert delays["rise"][0] is None


def test_coarse_delays_last_code_is_the_run_itself():
    start, taps, out = synthetic_line(forward=57 * PS, back=66 * PS)
    delays = bl.coarse_delays(start, taps, out)
    for edge in ("rise", "fall"):
        assert delays[edge][27] == pytest.approx(out[edge] - start[edge], abs=1e-16)


@pytest.mark.parametrize("garble", ["short", "nan", "order", "missing"])
def test_coarse_delays_garbled_fails(garble):
    start, taps, out = synthetic_line()
    if garble == "short":
        taps["rise"] = taps["rise"][:-1]
    elif garble == "nan":
        taps["fall"][5] = float("nan")
    elif garble == "order":
        out["rise"] = taps["rise"][10]
    else:
        del out["fall"]
    with pytest.raises(ValueError):
        bl.coarse_delays(start, taps, out)


def test_tap_directions():
    good = [1 if k % 2 == 0 else -1 for k in range(27)]
    good += [good[-1] * (1 if m % 2 == 0 else -1) for m in range(27)]
    assert bl.tap_directions_ok(good)
    flipped = list(good)
    flipped[27] = -flipped[27]
    assert not bl.tap_directions_ok(flipped)
    assert not bl.tap_directions_ok(good[:-1])


def test_transitions_and_count():
    t = np.linspace(0, 4e-9, 4001)
    v = np.where((t > 1e-9) & (t < 2.5e-9), 1.8, 0.0)
    found = bl.transitions(t, v, 0.9)
    assert [d for _, d in found] == [1, -1]
    assert found[0][0] == pytest.approx(1e-9, abs=2e-12)
    assert bl.crossings_between(found, 0, 4e-9, 2, "x")[1][0] == pytest.approx(2.5e-9, abs=2e-12)
    with pytest.raises(deck.BenchError):
        bl.crossings_between(found, 0, 4e-9, 3, "x")
    with pytest.raises(deck.BenchError):
        bl.crossings_between([(1e-9, 1), (2e-9, 1)], 0, 4e-9, 2, "x")


def test_transitions_garbled_fails():
    with pytest.raises(edges.EdgeError):
        bl.transitions(np.arange(5.0), np.arange(4.0), 0.5)


def test_settled_both_orders():
    assert bl.settled([500 * PS, 520 * PS, 520.1 * PS], 0.3 * PS, "x") == pytest.approx(520.1 * PS)
    for values in ([520 * PS, 521 * PS], [521 * PS, 520 * PS]):
        with pytest.raises(deck.BenchError):
            bl.settled(values, 0.3 * PS, "x")
    with pytest.raises(deck.BenchError):
        bl.settled([520 * PS], 0.3 * PS, "x")


def test_clock_points_and_pwl():
    points = bl.clock_points([1e-9, 1.625e-9], 1.8)
    assert points == [(0.0, 0.0), (1e-9, 0.0), (1e-9 + bl.EDGE, 1.8), (1.625e-9, 1.8), (1.625e-9 + bl.EDGE, 0.0)]
    assert bl.pwl(points).startswith("pwl(0.00000e+00 0.0000 1.00000e-09 0.0000")
    with pytest.raises(ValueError):
        bl.clock_points([1e-9, 1.02e-9], 1.8)
    with pytest.raises(ValueError):
        bl.pwl([(0.0, 0.0), (1e-9, 1.0), (1e-9, 0.0)])


def test_path_entries_compose():
    coarse = {"rise": [None] + [1e-9 + c * 130 * PS for c in range(1, 28)],
              "fall": [None] + [1.01e-9 + c * 131 * PS for c in range(1, 28)]}
    zero = {"rise": 0.9e-9, "fall": 0.91e-9}
    fine = {"rise": [250 * PS + f * 16 * PS for f in range(17)], "fall": [255 * PS + f * 18 * PS for f in range(17)]}
    legs = {"rise": -3 * PS, "fall": 15 * PS}
    rows = {(r["ct"], r["ft"], r["inv"]): r for r in bl.path_entries(coarse, zero, fine, legs)}
    assert len(rows) == 28 + 16 + 2
    assert rows[(0, 0, 0)]["rise"] == pytest.approx(900.0)
    assert rows[(13, 16, 0)]["rise"] == pytest.approx(1000 + 13 * 130 + 16 * 16, abs=1e-6)
    assert rows[(13, 16, 0)]["fall"] == pytest.approx(1010 + 13 * 131 + 16 * 18, abs=1e-6)
    # INV 1: CLK_OUT's rise comes from the line's falling edge and the inverting leg
    assert rows[(13, 0, 1)]["rise"] == pytest.approx(1010 + 13 * 131 + 15, abs=1e-6)
    assert rows[(0, 0, 1)]["fall"] == pytest.approx(900 - 3, abs=1e-6)


def test_path_entries_garbled_fails():
    coarse = {"rise": [None] + [1e-9] * 27, "fall": [None] + [1e-9] * 27}
    zero = {"rise": 0.9e-9, "fall": 0.9e-9}
    with pytest.raises(ValueError):
        bl.path_entries(coarse, zero, {"rise": [0.0] * 16, "fall": [0.0] * 17}, {"rise": 0.0, "fall": 0.0})
    coarse["rise"][5] = float("nan")
    with pytest.raises(ValueError):
        bl.path_entries(coarse, zero, {"rise": [0.0] * 17, "fall": [0.0] * 17}, {"rise": 0.0, "fall": 0.0})


def test_fine_plan_holds_each_code_three_edges():
    plan = bl.fine_plan(5)
    assert len(plan) % 2 == 0
    codes = [(ft, inv) for ft, inv, _ in plan]
    for ft in range(1, 17):
        run = [k for k, code in enumerate(codes) if code == (ft, 0)]
        assert len(run) == 3 and [plan[k][2] for k in run] == [False, True, True]
    assert [m for _, inv, m in plan if inv == 1] == [False] * 10 + [True] * 4


def test_mux_preset_sets_the_shut_latches():
    # fout high: leg A's clock ab is low (its slaves shut), leg B's at is high (its masters shut)
    preset = bl.mux_preset("x", 0, True, 1.8)
    assert preset == {"x.fa1_s": 0.0, "x.fa2_s": 0.0, "x.fb1_m": 0.0, "x.fb2_m": 0.0}
    preset = bl.mux_preset("x", 1, False, 1.8)
    assert preset == {"x.fb1_s": 0.0, "x.fb2_s": 0.0, "x.fa1_m": 0.0, "x.fa2_m": 0.0}


def test_tree_levels():
    levels = bl.tree_levels()
    assert levels[0] == (0, 0) and levels[len(bl.BANK_COUNTS) - 1] == (0, deck.N_BANK)
    assert levels[-3:] == [(1, deck.N_BANK), (2, deck.N_BANK), (3, deck.N_BANK)]


def test_line_held_drops_the_static_marker_stages():
    lines = bl.subckt_lines("coarse_line.spice", "coarse_line")
    held = bl.line_held(lines)
    text = "\n".join(held)
    assert "xmk26_na" not in text and "xmk1_na" not in text and "xmc1 " not in text
    # stage 0 stays, its mk1 input tied high; mark's stage stays
    stage0 = [x for x in held if x.startswith("xmk0_na")][0]
    assert stage0.split()[2] == "vdd"
    assert any(x.startswith("xmo_na") for x in held)
    assert len(lines) - len(held) == 205 + 26        # the devices and their wires Cw_mk1..Cw_mk26


def test_bench_blocks(tmp_path):
    class R:
        dir = tmp_path
    path = bl.bench_blocks(R())
    import standin
    lib = standin.library(path.read_text(), *[p.read_text() for p in sorted((deck.ROOT / "analog").glob("*.spice"))],
                          deck.KIT_CELLS.read_text(), (deck.ROOT / "benches/tree.spice").read_text())
    count = lambda *names: sum(standin.transistors(lib, n) for n in names)  # noqa: E731
    marker = 179                # stages 1 to 26: four NAND and three dummy transistors each, stage 1 no dummy
    stages = 268 - 12 + 28 - 2  # window_pd and fb_seen's flop less their input stages
    assert count("okaskew_track") - count("okaskew_track_line") == marker + stages
    assert count("okaskew_tdc") - count("okaskew_tdc_taps") == 1442 - 44
    assert count("bench_tree") - count("bench_tree_root") == 400 - 5      # the root clkinv_2 stays
    assert count("okaskew_track") - count("okaskew_track_tdc") == 310 + 104 + 4 + marker + stages
    assert count("okaskew_track_tdc", "okaskew_tdc_taps") == 3003       # the taps run
    assert count("okaskew_track_line", "bench_tree_root") == 2270       # the line run
    # the variants keep their parents' ports
    for variant, parent in (("okaskew_track_line", "okaskew_track"), ("okaskew_track_tdc", "okaskew_track"),
                            ("okaskew_tdc_taps", "okaskew_tdc"), ("coarse_line_held", "coarse_line"),
                            ("bench_tree_root", "bench_tree"), ("okaskew_track_fbin", "okaskew_track")):
        assert lib[variant][0] == lib[parent][0]


def test_line_ic_holds_the_taps_at_rest():
    lines = bl.line_ic("xtrack", 1.8)
    rails = {line.split()[1]: line.split()[2] for line in lines if line.startswith("spreset")}
    levels = "".join("1" if rails[f"tap{k}"] == "vdd_ip" else "0" for k in range(54))
    # the operating point of the deck without bypass at ff_cold
    assert levels == "010101010101010101010101010010101010101010101010101010"
    assert rails["xtrack.cout"] == "0" and rails["xtrack.xline.holdb"] == "vdd_ip"
    assert not any(line.split()[1].startswith("tap") for line in bl.line_ic("xtrack", 1.8, ct=13)
                   if line.startswith("spreset"))
