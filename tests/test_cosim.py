# Co-simulation bridges and port layout
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import deck  # noqa: E402

VDD = 1.8
SLOT = 0.5e-9               # one input high a slot, walking
SLOTS = 94
EDGE = 20e-12

# Loop-back build of benches/ctrl_cosim.sv: each output and the inputs it copies
# (two inputs through an XOR where the inputs outnumber the outputs)
LOOPBACK = {}
for k in range(28):
    LOOPBACK[f"ct{k}"] = [f"q{k}", f"q{28 + k}"] if k < 14 else [f"q{k}"]
for k in range(16):
    LOOPBACK[f"ft{k}"] = [f"fdc{k}"] if k < 4 else [f"q{38 + k}", f"fdc{16 + k}"]
for out, source in zip(["inv", "off", "tdc", "arm_c", "arm_f", "fb_clr", "lock", "lol"],
                       ["clk_ctl", "rst_n", "fb_seen", "fe", "fl", "ce", "cl", "reg_clk"]):
    LOOPBACK[out] = [source]
LOOPBACK["fhold"] = ["clk_ctl", "reg_clk"]
for k in range(5):
    LOOPBACK[f"ccode{k}"] = [f"fdc{4 + k}"]
    LOOPBACK[f"fcode{k}"] = [f"fdc{9 + k}"]
LOOPBACK["preset_applied"] = ["fdc14"]
LOOPBACK["preset_failed"] = ["fdc15"]
for k in range(4):
    LOOPBACK[f"state{k}"] = [f"fdc{16 + k}"]


def pattern(index):
    """Input index is high in its own slot alone: an output shows which inputs reach it."""
    return [int(slot == index) for slot in range(SLOTS)]


def expected_bits(output):
    bits = np.zeros(SLOTS, dtype=int)
    for name in LOOPBACK[output]:
        bits ^= np.array(pattern(deck.CTRL_IN.index(name)))
    return bits


def routing_errors(samples):
    """Outputs whose sampled bits differ from the loop-back map; a missing output is an error."""
    errors = []
    for output in LOOPBACK:
        if output not in samples:
            errors.append(f"{output}: missing")
            continue
        got = (np.asarray(samples[output]) > VDD / 2).astype(int)
        want = expected_bits(output)
        if got.shape != want.shape or np.any(got != want):
            errors.append(f"{output}: {''.join(map(str, got))} against {''.join(map(str, want))}")
    return errors


def pwl(bits, edge=EDGE):
    points = ["0 0"]
    level = 0
    for slot, bit in enumerate(bits):
        start = slot * SLOT + 0.1e-9
        points.append(f"{start:.4e} {level * VDD}")
        points.append(f"{start + edge:.4e} {bit * VDD}")
        level = bit
    return " ".join(points)


def loopback_deck(edge=EDGE):
    lines = ["* cosim loop-back: known pattern through bridges and wrapper"]
    for index, name in enumerate(deck.CTRL_IN):
        lines.append(f"v_{name} {name} 0 pwl({pwl(pattern(index), edge)})")
    lines += deck.bridge_models(VDD)
    dig_in = {n: f"d_{n}" for n in deck.CTRL_IN}
    dig_out = {n: f"d_{n}" for n in deck.CTRL_OUT}
    in_nodes, out_nodes = deck.cosim_node_lists(dig_in, dig_out)
    lines.append(f"abin [{' '.join(deck.CTRL_IN)}] [{' '.join(dig_in[n] for n in deck.CTRL_IN)}] ctl_in")
    lines.append(f"actl [{' '.join(in_nodes)}] [{' '.join(out_nodes)}] ctl_model")
    lines.append(f"about [{' '.join(dig_out[n] for n in deck.CTRL_OUT)}] "
                 f"[{' '.join('o_' + n for n in deck.CTRL_OUT)}] ctl_out")
    lines += [f"cl_{n} o_{n} 0 5f" for n in deck.CTRL_OUT]
    lines += [f".tran 10p {SLOTS * SLOT:.4e} 0 10p", ".control", "run",
              "wrdata out.txt " + " ".join(f"v(o_{n})" for n in deck.CTRL_OUT), ".endc", ".end"]
    return "\n".join(lines) + "\n"


needs_tools = pytest.mark.skipif(not (shutil.which("ngspice") and shutil.which("iverilog")),
                                 reason="needs ngspice and iverilog")


@needs_tools
def test_pattern_passes_bridges_and_wrapper(tmp_path):
    deck.compile_controller(tmp_path, {"COSIM_LOOPBACK": None})
    deck.run_ngspice(loopback_deck(), tmp_path, "loopback")
    t, w = deck.read_table(tmp_path / "out.txt", deck.CTRL_OUT)
    # sample each slot near its end: bridge, cosim and dac delays are about 45 ps
    times = (np.arange(SLOTS) + 1) * SLOT - 0.1e-9
    samples = {n: np.interp(times, t, w[n]) for n in deck.CTRL_OUT}
    assert routing_errors(samples) == []


@needs_tools
def test_slow_edges_give_no_unknown(tmp_path):
    """A slow input edge must reach Verilog as one edge: 0 to x to 1 would be two rising edges."""
    deck.compile_controller(tmp_path, {"COSIM_LOOPBACK": None})
    deck.run_ngspice(loopback_deck(edge=300e-12), tmp_path, "slow")
    t, w = deck.read_table(tmp_path / "out.txt", deck.CTRL_OUT)
    fine = np.arange(0, SLOTS * SLOT, 1e-12)
    for name in ("inv", "ct0", "lol"):
        value = np.interp(fine, t, w[name])
        middle = np.count_nonzero(np.abs(value - VDD / 2) < 0.1 * VDD) * 1e-12
        # a 40 ps output ramp crosses the band in about 8 ps; an unknown sits in it for tens of ps
        toggles = np.count_nonzero(np.diff(np.concatenate([[0], expected_bits(name)])))
        assert middle < toggles * 14e-12, f"{name} spent {middle * 1e12:.0f} ps near vdd/2 in {toggles} edges"


def test_swapped_or_missing_bit_is_caught():
    good = {n: expected_bits(n) * VDD for n in LOOPBACK}
    assert routing_errors(good) == []
    swapped = dict(good)
    swapped["ct3"], swapped["ct4"] = good["ct4"], good["ct3"]
    assert len(routing_errors(swapped)) == 2
    stuck = dict(good)
    stuck["lol"] = np.zeros(SLOTS)
    assert routing_errors(stuck) == ["lol: " + "0" * SLOTS + " against " + "".join(map(str, expected_bits("lol")))]
    high = dict(good)
    high["ccode2"] = np.full(SLOTS, VDD)
    assert len(routing_errors(high)) == 1
    missing = dict(good)
    del missing["fcode4"]
    assert routing_errors(missing) == ["fcode4: missing"]


def test_every_input_reaches_an_output():
    used = {name for sources in LOOPBACK.values() for name in sources}
    assert used == set(deck.CTRL_IN)
    assert set(LOOPBACK) == set(deck.CTRL_OUT)
    codes = {tuple(pattern(i)) for i in range(len(deck.CTRL_IN))}
    assert len(codes) == len(deck.CTRL_IN)


def test_node_lists_msb_first():
    names = {n: n for n in deck.CTRL_IN}
    outs = {n: n for n in deck.CTRL_OUT}
    in_nodes, out_nodes = deck.cosim_node_lists(names, outs)
    assert in_nodes[:8] == ["reg_clk", "cl", "ce", "fl", "fe", "fb_seen", "rst_n", "clk_ctl"]
    assert in_nodes[8] == "q26" and in_nodes[34] == "q0" and in_nodes[35] == "q53"
    assert out_nodes[0] == "ct27" and out_nodes[28] == "ft15"
    assert out_nodes[44:53] == ["fhold", "lol", "lock", "fb_clr", "arm_f", "arm_c", "tdc", "off", "inv"]


def test_wide_or_reordered_port_fails(tmp_path):
    text = deck.COSIM_SOURCE.read_text()
    wide = tmp_path / "wide.sv"
    wide.write_text(text.replace("input  logic [26:0] in_q_low", "input  logic [40:0] in_q_low"))
    with pytest.raises(deck.BenchError):
        deck.check_layout(wide)
    swapped = tmp_path / "swapped.sv"
    swapped.write_text(text.replace("output logic [27:0] out_ct,       // ct[27:0]\n", "")
                       .replace("output logic [15:0] out_ft,       // ft[15:0]\n",
                                "output logic [15:0] out_ft,       // ft[15:0]\n  output logic [27:0] out_ct,\n"))
    with pytest.raises(deck.BenchError):
        deck.check_layout(swapped)
    deck.check_layout()
