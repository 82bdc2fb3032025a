# Window detector bench: the probe schedule, the readings and the ports of the fine line
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import pd  # noqa: E402

VDD = 1.8
ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": ".",
       "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": str(VDD), "SIGNOFF_SEED": "3"}
FLIPS = {"fl": -30.2, "fe": 24.3, "cl": -96.0, "ce": 108.0}


def schedule(nominal=False, flips=FLIPS):
    """Plan a whole run as the bench does, a flop reading 1 above its flip; readings land two cycles late."""
    run = pd.SearchRun(None, ENV, [], nominal)
    run.lead_measured = run.lead
    run.cycles = [pd.Cycle("warm", 0.0, run.lead), pd.Cycle("warm", 0.0, run.lead)]
    read = 0
    while True:
        while read < len(run.cycles) - 1:
            cycle = run.cycles[read]
            if cycle.kind == "probe":
                run.searches[cycle.search].add(cycle.skew, int(cycle.skew > flips[cycle.search]))
            read += 1
        cycle = run.plan_next()
        if cycle is None:
            return run
        run.cycles.append(cycle)
        assert len(run.cycles) < pd.MAX_CYCLES


def test_searches_end_on_brackets_round_the_flips():
    run = schedule()
    for name in pd.FINE:
        low, high = run.searches[name].bracket()
        assert low < FLIPS[name] < high and high - low <= pd.FINE_RESOLUTION_PS
    assert "cl" not in run.searches                 # a mismatch sample searches the fine flops only


def test_every_probe_follows_a_cycle_that_leaves_its_flop_at_0():
    run = schedule()
    for previous, cycle in zip(run.cycles, run.cycles[1:]):
        if cycle.kind == "probe" and cycle.search == "fl":
            assert previous.kind == "condition"
            assert cycle.skew - previous.skew >= pd.CONDITION_PS - 1e-9
        if cycle.kind == "probe" and cycle.search == "fe":
            assert previous.skew < FLIPS["fe"] - 20.0


def test_half_period_probes_end_a_sample_with_a_tail():
    run = schedule()
    kinds = [c.kind for c in run.cycles]
    assert kinds[-3:] == ["half", "half", "tail"]
    assert [c.skew for c in run.cycles[-3:]] == pytest.approx([525.0, 725.0, 725.0])
    nominal = schedule(nominal=True)
    kinds = [c.kind for c in nominal.cycles if c.kind != "bridge"]
    assert kinds[-6:] == ["half"] * 4 + ["tail", "hold"]
    assert [c.skew for c in nominal.cycles if c.kind == "half"] == pytest.approx([525.0, 585.0, 665.0, 725.0])
    for name in pd.COARSE:
        low, high = nominal.searches[name].bracket()
        assert low < FLIPS[name] < high and high - low <= pd.COARSE_RESOLUTION_PS


def test_half_period_probes_are_read_a_period_later():
    run = schedule()
    half = next(k for k, c in enumerate(run.cycles) if c.kind == "half")
    probe = half - 1
    assert run.read_times(half)[0] - run.read_times(probe)[0] == pytest.approx(2 * pd.PERIOD_PS)


def test_a_jump_too_far_back_for_its_stop_gets_a_bridge():
    run = schedule(nominal=True)
    bridges = [k for k, c in enumerate(run.cycles) if c.kind == "bridge"]
    assert bridges                                   # the tail at 725 ps before the hold at 0
    for k in range(1, len(run.cycles)):
        floor = max(0.0, run.cycles[k - 1].skew) + pd.READ_AFTER_PS + run.lead - pd.PERIOD_PS / 2
        assert run.cycles[k].skew > floor


def test_shift_must_follow_the_source():
    run = schedule()
    for k, cycle in enumerate(run.cycles):
        cycle.realized = cycle.skew
        cycle.pins = cycle.skew + 0.3
    assert run.shift() == pytest.approx(0.3)
    run.cycles[3].pins += 1.5
    with pytest.raises(pd.SpiceError):
        run.shift()


def half_period_run(monkeypatch, margins):
    """A sample's run whose half-period probes have the given (flop A, flop B) margins, one pair a probe."""
    run = schedule()
    halves = [k for k, c in enumerate(run.cycles) if c.kind == "half"]
    times = {}
    for k, (margin_a, margin_b) in zip(halves, margins):
        run.cycles[k].pins = run.cycles[k].skew
        run.cycles[k].levels = {"fe": VDD, "fl": 0.0, "ce": 0.0, "cl": 0.0}
        fb, ref, next_ref = run.fb_rise(k), run.ref_rise(k), run.ref_rise(k + 1)
        times[("xdut.ffclk", fb)] = fb + 500.0
        times[("xdut.rdfd", ref)] = fb + 500.0 - margin_a
        times[("xdut.rfclk", next_ref)] = next_ref + 300.0
        times[("xdut.fdfd", fb)] = next_ref + 300.0 - margin_b
    run.waves = {name: name for name in pd.SAVED}
    run.waves["time"] = [0.0, 1.0]
    monkeypatch.setattr(pd.pdsearch, "crossing_after", lambda t, v, level, after, rising=True: times[(v, after)])
    return run, halves


def test_half_period_takes_the_worst_margin_in_either_order(monkeypatch):
    run, _ = half_period_run(monkeypatch, [(100.0, 250.0), (300.0, 60.0)])
    assert run.half_period() == (1, pytest.approx(60.0))
    run, _ = half_period_run(monkeypatch, [(300.0, 60.0), (40.0, 250.0)])
    assert run.half_period() == (1, pytest.approx(40.0))
    run, _ = half_period_run(monkeypatch, [(100.0, 250.0), (300.0, -20.0)])
    assert run.half_period()[1] == pytest.approx(-20.0)


def test_half_period_pattern_and_unsettled_outputs(monkeypatch):
    run, halves = half_period_run(monkeypatch, [(100.0, 250.0), (300.0, 60.0)])
    run.cycles[halves[1]].levels["fl"] = VDD
    assert run.half_period()[0] == 0
    run.cycles[halves[1]].levels["fl"] = 0.9
    with pytest.raises(ValueError):
        run.half_period()


def test_unresolved_probes_must_lie_at_the_flip():
    run = schedule()
    run.searches["fl"].unsettled = [FLIPS["fl"] + 0.2]
    run.check_unresolved()
    run.searches["fl"].unsettled = [FLIPS["fl"] + 9.0]
    with pytest.raises(pd.SpiceError):
        run.check_unresolved()
    run.searches["fl"].unsettled = [FLIPS["fl"]] * 3
    with pytest.raises(pd.SpiceError):
        run.check_unresolved()


def test_fine_line_ports(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    bits = " ".join(f"ft{i}" for i in range(16))
    netlist.write_text(f".subckt fine_line in out {bits} vdd vss\n.ends\n")
    assert pd.fine_line_ports(str(netlist)) == ["line_in", "line_out"] + bits.split() + ["vdd", "0"]
    netlist.write_text(f".subckt fine_line in out {bits}\n+ fhold vdd vss\n.ends\n")
    assert pd.fine_line_ports(str(netlist))[-3:] == ["0", "vdd", "0"]
    assert "fhold is held low" in capsys.readouterr().err
    netlist.write_text(".subckt fine_line in out ft0 vdd vss\n.ends\n")
    with pytest.raises(SystemExit):
        pd.fine_line_ports(str(netlist))


def test_leaf_cell_is_cut_from_the_library():
    library = (".subckt buf_1 A VGND VNB VPB VPWR X\nX0 X A VGND VNB nfet w=1 l=1\n.ends\n"
               "* between\n.SUBCKT clkbuf_4 A VGND VNB VPB VPWR X\nX0 X A VGND VNB nfet w=2 l=1\n"
               "X1 X A VPWR VPB pfet w=3 l=1\n.ENDS clkbuf_4\n.subckt inv_2 A Y\n.ends\n")
    block = pd.subcircuit(library, "clkbuf_4")
    assert block.splitlines() == [".SUBCKT clkbuf_4 A VGND VNB VPB VPWR X", "X0 X A VGND VNB nfet w=2 l=1",
                                  "X1 X A VPWR VPB pfet w=3 l=1", ".ENDS clkbuf_4"]
    assert pd.subcircuit(library, "buf_1").count("\n") == 3
    with pytest.raises(ValueError):
        pd.subcircuit(library, "clkbuf_2")
    with pytest.raises(ValueError):
        pd.subcircuit(".subckt clkbuf_4 A X\nX0 X A 0 0 nfet\n.subckt inv_2 A Y\n.ends\n", "clkbuf_4")


def test_cell_files_write_the_leaf_cell(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in pd.CELLS))
    library = tmp_path / "kit.spice"
    library.write_text(f".subckt {pd.LEAF_CELL} A VGND VNB VPB VPWR X\nX0 X A VGND VNB nfet\n.ends\n")
    monkeypatch.setattr(pd, "KIT_CELLS", str(library))
    files = pd.cell_files(str(netlist), str(tmp_path))
    assert files[0] == str(netlist)
    assert open(files[1]).read().startswith(f".subckt {pd.LEAF_CELL} ")
    library.write_text(".subckt other A X\n.ends\n")
    with pytest.raises(SystemExit):
        pd.cell_files(str(netlist), str(tmp_path))
    netlist.write_text(".subckt rx a b\n.ends\n")
    with pytest.raises(SystemExit):
        pd.cell_files(str(netlist), str(tmp_path))


def test_a_sample_ends_without_reading_its_tail(monkeypatch):
    run = schedule()
    tail = len(run.cycles) - 1
    assert run.cycles[tail].kind == "tail"
    read = []
    monkeypatch.setattr(run, "_take", lambda k: read.append(k))
    run.waves = {"time": [0.0, max(run.read_times(tail)) + 1.0]}
    assert run._take_landed(0, tail) == tail
    assert read == list(range(tail))
    # the last half-period probe's readings land before the tail's
    assert max(run.read_times(tail - 1)) < max(run.read_times(tail))
    run.unread_tail = True
    run.cycles[tail].levels = {output: 0.9 for output in pd.OUTPUTS}
    run.waves = {name: [0.0, 0.0] for name in pd.SAVED}
    run.waves["time"] = [0.0, 1.0]
    run.check_settled_end()
    run.unread_tail = False
    with pytest.raises(pd.SpiceError):
        run.check_settled_end()
