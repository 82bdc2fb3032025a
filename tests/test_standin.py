# Stand-in tests: a block cut to its input stage keeps its gates on the timed net
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import deck  # noqa: E402
import standin  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

BLOCK = f"""
.subckt cell a y vdd vss
xp y a vdd vdd {PFET} w=2 l=0.15
xn y a vss vss {NFET} w=1 l=0.15
.ends
.subckt block clk en d q vdd vss
* input inverter on clk, a NAND of clk and en whose stack is kept
xi_p ck clk vdd vdd {PFET} w=1.68 l=0.15 $ input
xi_n ck clk vss vss {NFET} w=0.84 l=0.15 $ input
xa_n nd clk ndm vss {NFET} w=1 l=0.15
xb_n ndm en vss vss {NFET} w=1 l=0.15
xa_p nd clk vdd vdd {PFET} w=1 l=0.15
xb_p nd en vdd vdd {PFET} w=1 l=0.15
Cw_ck ck vss 1f $ wire
* behind the stage: a subcircuit and a long-channel gate on ck, a gate on nd, a gate on en
xc1 ck mid vdd vss cell
xlong q2 ck vss vss {NFET} w=1 l=0.45
xo_n q nd vss vss {NFET} w=0.5 l=0.15
xe_n e2 en vss vss {NFET} w=0.42 l=0.15
xd_n d2 d vss vss {NFET} w=0.42 l=0.15
Cw_mid mid vss 1f
.ends
"""


def cut(inputs=("clk",)):
    lib = standin.library(BLOCK)
    return standin.input_stage(lib, "block", inputs, "block_in")


def capacitors(text):
    return {line.split()[1]: float(line.split()[3].rstrip("f")) for line in text.splitlines()
            if line.startswith("Cstandin_")}


def test_keeps_the_stage_and_its_stack():
    text, kept = cut()
    names = [line.split()[0] for line in text.splitlines() if line and line[0] in "xX"]
    assert sorted(names) == sorted(["xi_p", "xi_n", "xa_n", "xb_n", "xa_p", "xb_p"])
    assert kept == 6
    assert ".subckt block_in clk en d q vdd vss" in text
    assert "Cw_ck ck vss 1f" in text and "Cw_mid" not in text


def test_dropped_gates_become_capacitors():
    caps = capacitors(cut()[0])
    per_um = standin.GATE_FF_PER_UM2 * 0.15 + standin.GATE_FF_PER_UM
    # ck: cell's inverter (3 um at 0.15) and the long-channel gate (1 um at 0.45)
    assert caps["ck"] == pytest.approx(3 * per_um + 1 * (standin.GATE_FF_PER_UM2 * 0.45 + standin.GATE_FF_PER_UM), abs=0.01)
    assert caps["nd"] == pytest.approx(0.5 * per_um, abs=0.01)
    # the other ports keep the dropped gates on them: en (xe_n) and d (xd_n)
    assert caps["en"] == pytest.approx(0.42 * per_um, abs=0.01)
    assert caps["d"] == pytest.approx(0.42 * per_um, abs=0.01)


def test_gate_capacitance_per_um():
    # the calibration the module states: 1.26 fF/um at L 0.15, 2.69 at L 0.45
    assert standin.GATE_FF_PER_UM2 * 0.15 + standin.GATE_FF_PER_UM == pytest.approx(1.27, abs=0.02)
    assert standin.GATE_FF_PER_UM2 * 0.45 + standin.GATE_FF_PER_UM == pytest.approx(2.71, abs=0.03)


def test_undriven_gate_fails():
    lib = standin.library(BLOCK.replace("xb_n ndm en vss vss", "xb_n ndm inner vss vss"))
    with pytest.raises(standin.StandinError):
        standin.input_stage(lib, "block", ("clk",), "block_in")


def test_unknown_port_and_element_fail():
    lib = standin.library(BLOCK)
    with pytest.raises(standin.StandinError):
        standin.input_stage(lib, "block", ("nope",), "block_in")
    lib = standin.library(BLOCK.replace("Cw_mid mid vss 1f", "rbad mid vss 1k"))
    with pytest.raises(standin.StandinError):
        standin.input_stage(lib, "block", ("clk",), "block_in")


def test_numbers():
    assert standin.number("640000u") == pytest.approx(0.64)
    assert standin.number("1.68") == pytest.approx(1.68)
    assert standin.number("2meg") == pytest.approx(2e6)
    with pytest.raises(standin.StandinError):
        standin.number("w")


def test_project_blocks_cut():
    """The detector and the fine TDC of analog/ cut to the stages on their timed inputs."""
    lib = standin.project_library(deck.ROOT, deck.KIT_CELLS)
    text, kept = standin.input_stage(lib, "window_pd", ("ref", "fb"), "window_pd_inputs")
    assert kept == 12
    assert set(capacitors(text)) == {"fn", "fdn", "fsn", "rn", "rdn", "rsn", "strobe"}
    text, kept = standin.input_stage(lib, "fine_tdc", ("start", "stop"), "fine_tdc_inputs")
    assert kept == 10        # two kit latches and two NAND2s
    assert set(capacitors(text)) == {"na_start", "na_stop"}
