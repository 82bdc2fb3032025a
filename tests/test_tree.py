# Bench tree measurements
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loopmeasure as lm  # noqa: E402
import tree  # noqa: E402

T = 1.25e-9
VDD = 1.8


def clock(count, delay=0.0, high=0.5, edge=100e-12, step=1e-12, low_v=0.0, high_v=VDD):
    """Trapezoidal clock: 0-100 % ramps of edge seconds, high phase measured at mid-ramp."""
    time = np.arange(0, T * count, step)
    phase = np.mod(time - delay, T)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - high * T) / edge, 0, 1)
    value = up - down
    value[time < delay] = 0
    return time, low_v + (high_v - low_v) * value


TREE_TEXT = """* a tree
.subckt bench_tree root leaf jump vdd vss
xa root vss vss vdd vdd n1 sky130_fd_sc_hd__clkinv_2 $ first
xb n1 vss vss vdd vdd b1 sky130_fd_sc_hd__clkbuf_4
xs n1 vss vss vdd vdd s1 sky130_fd_sc_hd__clkbuf_4 $ a sibling
xc b1 vss vss vdd vdd n2 sky130_fd_sc_hd__clkinv_8
xg jump vss vss vdd vdd jumpb sky130_fd_sc_hd__inv_1 $ not a clock cell
xsw n2 jump nj vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xl n2 vss vss vdd vdd leaf sky130_fd_sc_hd__clkbuf_4
.ends
"""


def test_tree_cells_and_rest_levels():
    cells = tree.tree_cells(TREE_TEXT)
    assert [c[1] for c in cells] == ["n1", "b1", "s1", "n2", "leaf"]
    assert tree.tree_nodes(TREE_TEXT) == ["n1", "b1", "s1", "n2", "leaf"]
    levels = tree.rest_levels(cells)
    assert levels == {"root": 0, "n1": 1, "b1": 1, "s1": 1, "n2": 0, "leaf": 0}
    # cells listed out of order are still reached from the root
    assert tree.rest_levels(cells[::-1]) == levels


def test_tree_cells_garbled():
    with pytest.raises(tree.TreeError):
        tree.tree_cells("* no subckt here\n")
    with pytest.raises(tree.TreeError):          # no cell drives leaf
        tree.tree_cells(TREE_TEXT.replace(" leaf sky130", " lx sky130"))
    with pytest.raises(tree.TreeError):          # a cell with a pin missing
        tree.tree_cells(TREE_TEXT.replace("xc b1 vss vss vdd vdd n2", "xc b1 vss vdd vdd n2"))
    with pytest.raises(tree.TreeError):          # a clock node not reached from the root
        tree.rest_levels(tree.tree_cells(TREE_TEXT.replace("xa root", "xa rootx")))


def test_at_rest():
    levels = {"root": 0, "n1": 1}
    assert tree.at_rest({"root": 0.01, "n1": 1.79}, levels, VDD) == []
    assert tree.at_rest({"root": 0.9, "n1": 1.79}, levels, VDD) == ["root"]
    assert tree.at_rest({"root": 0.0, "n1": 0.9}, levels, VDD) == ["n1"]


def test_swing():
    t, v = clock(4, low_v=0.2, high_v=1.5)
    assert tree.swing(t, v, 0.0) == pytest.approx(1.3)
    with pytest.raises(lm.MeasureError):
        tree.swing(t, v, t[-1] + 1e-12)
    with pytest.raises(lm.MeasureError):
        bad = v.copy()
        bad[10] = np.nan
        tree.swing(t, bad, 0.0)


def test_high_phases_and_change():
    t, out = clock(5, delay=50e-12, high=0.4)
    _, fb = clock(5, delay=650e-12, high=0.42)
    widths = tree.high_phases(t, out, VDD / 2, 1e-9)
    assert np.allclose(widths, 0.4 * T, atol=2e-12)
    change = tree.high_change(t, out, fb, VDD / 2, 1e-9, 1e-9, T, 2)
    assert change == pytest.approx(0.02, abs=0.002)
    # the other sign reads the same size
    change = tree.high_change(t, fb, out, VDD / 2, 1e-9, 1e-9, T, 2)
    assert change == pytest.approx(0.02, abs=0.002)


def test_high_change_garbled():
    t, out = clock(5, delay=50e-12, high=0.4)
    flat = np.zeros_like(out)                  # CLK_FB that never rises
    with pytest.raises(lm.MeasureError):
        tree.high_change(t, out, flat, VDD / 2, 1e-9, 1e-9, T, 2)
    # an unsteady CLK_OUT: its high phases differ by more than 1 % of T
    _, wide = clock(5, delay=50e-12, high=0.55)
    mixed = np.where(t < 2.5e-9, out, wide)
    with pytest.raises(lm.MeasureError):
        tree.high_change(t, mixed, mixed, VDD / 2, 0.0, 0.0, T, 2)


def test_slews_known_ramps():
    t, v = clock(4, edge=100e-12)
    rise, fall = tree.slews(t, v, 0.2 * VDD, 0.8 * VDD, 0.0)
    assert rise == pytest.approx(60e-12, abs=1e-12)
    assert fall == pytest.approx(60e-12, abs=1e-12)
    # the slower of two rises is picked, whichever comes first
    _, slow = clock(4, edge=200e-12)
    for first, second in ((v, slow), (slow, v)):
        both = np.where(t < 2 * T, first, second)
        rise, _ = tree.slews(t, both, 0.2 * VDD, 0.8 * VDD, 0.0)
        assert rise == pytest.approx(120e-12, abs=1e-12)


def test_slews_garbled():
    t, v = clock(4)
    runt = 0.5 * v                              # never reaches 80 % of vdd
    with pytest.raises(lm.MeasureError):
        tree.slews(t, runt, 0.2 * VDD, 0.8 * VDD, 0.0)


def test_judged_edges_and_delay():
    root = T * np.arange(4)
    leaf = root[:3] + 900e-12                    # the last root edge still in flight
    pairs = tree.judged_edges(root, leaf, T)
    assert [r for r, _ in pairs] == [T, 2 * T]
    assert tree.edge_delay(pairs) == pytest.approx(900e-12)


def test_judged_edges_garbled():
    root = T * np.arange(4)
    with pytest.raises(lm.MeasureError):         # more leaf edges than root edges
        tree.judged_edges(root, np.append(root, 5 * T) + 1e-10, 0.0)
    with pytest.raises(lm.MeasureError):         # no leaf edge
        tree.judged_edges(root, np.array([]), 0.0)
    with pytest.raises(lm.MeasureError):         # a leaf edge before its root edge
        tree.judged_edges(root, root - 1e-11, 0.0)
    with pytest.raises(lm.MeasureError):         # one judged pair only
        tree.judged_edges(root, root + 1e-10, 3 * T)
    with pytest.raises(lm.MeasureError):         # not settled
        tree.edge_delay([(0.0, 900e-12), (T, T + 905e-12)])


def test_worst_both_orders():
    assert tree.worst({"a": 1.0, "b": 3.0}) == ("b", 3.0)
    assert tree.worst({"b": 3.0, "a": 1.0}) == ("b", 3.0)
    assert tree.worst({"a": 1.0, "b": 3.0}, key=min) == ("a", 1.0)
    assert tree.worst({"b": 3.0, "a": 1.0}, key=min) == ("a", 1.0)
    with pytest.raises(lm.MeasureError):
        tree.worst({})
    with pytest.raises(lm.MeasureError):
        tree.worst({"a": 1.0, "b": float("nan")})
    with pytest.raises(lm.MeasureError):
        tree.worst({"a": None})


def result(swing, change, delay, slew):
    return {"swing": swing, "change": change, "delay": delay, "slew": slew, "slew_node": "n1"}


def test_figures_pick_the_worst_case_in_either_order():
    base = {name: result(1.0, 0.01, 900e-12, 50e-12) for name, *_ in tree.CASES}
    base["h50_bank_on_jump"] = result(1.0, 0.01, 970e-12, 50e-12)
    base["h50_bank_off"] = result(1.0, 0.01, 700e-12, 50e-12)
    for first, second in (("h40_bank_on", "h60_bank_off"), ("h60_bank_off", "h40_bank_on")):
        cases = dict(base)
        cases[first] = result(0.95, 0.015, 900e-12, 80e-12)
        cases[second] = result(0.92, 0.018, 900e-12, 90e-12)
        f = tree.figures(cases)
        assert f["fb_swing_pct"][0] == pytest.approx(92.0)
        assert f["high_change_pct"][0] == pytest.approx(1.8)
        assert f["slew_max_pct"][0] == pytest.approx(90e-12 / T * 100)
        assert f["delay_ps"][0] == pytest.approx(900.0)
        assert f["jump_ps"][0] == pytest.approx(70.0)
        assert f["bank_span_ps"][0] == pytest.approx(200.0)
    missing = dict(base)
    del missing["h50_bank_off"]
    with pytest.raises(tree.TreeError):
        tree.figures(missing)
