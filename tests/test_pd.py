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
    run.quiet = []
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
        if run.ends_quiet(cycle):                   # as SearchRun.run judges it, once planned
            run.quiet.append(len(run.cycles))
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


def test_a_sample_s_tail_ends_the_run_without_its_edges():
    run = schedule()
    tail = len(run.cycles) - 1
    assert run.quiet == [tail]
    nominal = schedule(nominal=True)
    assert nominal.quiet == []                      # the nominal run's tail is read before the hold
    # the last half-period probe's CLK_FB falls on its own skew; the tail has no rising edge
    run.fb_points = []
    run._place(tail - 1, quiet=True)
    fall = run.ref_rise(tail - 1) + pd.PERIOD_PS / 2 + run.cycles[tail - 1].skew - run.cycles[tail].lead
    assert run.fb_points == [(pytest.approx(fall), VDD), (pytest.approx(fall + pd.LEAF_RAMP_PS), 0.0)]
    run._place(tail - 2)
    assert len(run.fb_points) == 6
    # REF keeps the tail's edges, on which the last probe's REF-clocked flops decide, and no more
    points = run.ref_points(tail + 1)
    assert points[-4:] == [(run.ref_rise(tail), 0.0), (run.ref_rise(tail) + pd.RAMP_PS, VDD),
                           (run.ref_rise(tail) + pd.PERIOD_PS / 2, VDD),
                           (run.ref_rise(tail) + pd.PERIOD_PS / 2 + pd.RAMP_PS, 0.0)]
    assert max(run.read_times(tail - 1)) < run.ref_rise(tail + 1) + pd.PERIOD_PS / 2
    # the deck's REF source is the same waveform
    assert pd.pwl(run.ref_edges(3), VDD).split()[:14:2] == [f"{t:.4f}p" if t else "0"
                                                           for t, _ in run.ref_points(3)[:7]]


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


class FineLineStandIn(pd.Spice):
    """A stand-in for ngspice on the fine line's deck: line_out is line_in delayed by a delay
    that grows with the code each edge enters with; runs stop as ngspice's stop conditions do."""

    STEP = 5.0

    def __init__(self, rise, fall, vdd=VDD):
        self.rise, self.fall, self.vdd = rise, fall, vdd
        self.output, self.checked, self.started = [], 0, False
        self.conditions, self.end = [], None
        self.t = 0.0

    def load(self, lines):
        tran = next(line for line in lines if line.startswith(".tran"))
        self.end = float(tran.split()[2].rstrip("p"))
        self.times = [k * self.STEP for k in range(int(self.end / self.STEP) + 1)]

    def command(self, text):
        pass

    def write_log(self):
        pass

    def remove(self):
        pass

    def _clock_in(self, t):
        """line_in: the clock inverted, 50 ps ramps; it falls at kT and rises at kT + T/2."""
        phase = t % pd.PERIOD_PS
        if phase < pd.RAMP_PS:
            level = 1.0 - phase / pd.RAMP_PS if t >= pd.PERIOD_PS else 1.0 - phase / pd.RAMP_PS
        elif phase < pd.PERIOD_PS / 2:
            level = 0.0
        elif phase < pd.PERIOD_PS / 2 + pd.RAMP_PS:
            level = (phase - pd.PERIOD_PS / 2) / pd.RAMP_PS
        else:
            level = 1.0
        return level * self.vdd

    def _code(self, t):
        return min(max(int((t - pd.PERIOD_PS / 4) // (2 * pd.PERIOD_PS)), 0), pd.FINE_CODES)

    def _line_out(self, t):
        level = self.vdd                                  # the operating point: line_in high
        for k in range(int(t // (pd.PERIOD_PS / 2)) + 1):
            enter = k * pd.PERIOD_PS / 2
            rising = k % 2 == 1
            delay = (self.rise if rising else self.fall)(self._code(enter))
            if t >= enter + delay:
                done = min(1.0, (t - enter - delay) / pd.RAMP_PS)
                level += ((self.vdd if rising else 0.0) - level) * done
        return level

    def _value(self, name, t):
        return {"timer": t * 1e-3, "line_in": self._clock_in(t), "line_out": self._line_out(t)}[name]

    def stop_when(self, condition):
        node, sense, level = condition.split()[0][2:-1], condition.split()[1], float(condition.split()[2])
        self.conditions.append(condition)
        start = self.times.index(self.t) + 1 if self.started else 0
        self.started = True
        for t in self.times[start:]:
            self.t = t
            value = self._value(node, t)
            if (value > level) if sense == ">" else (value < level):
                return

    def now(self):
        return self.t * 1e-12

    def vector(self, name, scale=1.0):
        times = [t for t in self.times if t <= self.t]
        if name == "time":
            return [t * 1e-12 * scale for t in times]
        return [self._value(name, t) * scale for t in times]


def fine_env(tmp_path):
    netlist = tmp_path / "cells.spice"
    bits = " ".join(f"ft{i}" for i in range(16))
    netlist.write_text(f".subckt fine_line in out {bits} vdd vss\n.ends\n")
    return dict(ENV, SIGNOFF_NETLIST=str(netlist))


@pytest.mark.parametrize("base", [230.0, 500.0])
def test_fine_line_run_ends_once_its_last_rising_edge_has_left(tmp_path, base):
    # 500 ps and up: the falling edge before the last rise is still in the line when it enters
    spice = FineLineStandIn(lambda code: base + 20.0 * code, lambda code: base + 10.0 + 19.0 * code)
    step, mean = pd.fine_step(spice, fine_env(tmp_path))
    assert step == pytest.approx(20.0, abs=1e-6)
    assert mean == pytest.approx(19.5, abs=1e-6)
    last_rise = (2 * pd.FINE_CODES + 1) * pd.PERIOD_PS + pd.PERIOD_PS / 2
    assert spice.t == pytest.approx(last_rise + base + 20.0 * pd.FINE_CODES + pd.RAMP_PS / 2, abs=spice.STEP)
    assert spice.t < spice.end
    waited_low = any("line_out) <" in condition for condition in spice.conditions)
    assert waited_low == (base + 10.0 + 19.0 * pd.FINE_CODES > pd.PERIOD_PS / 2 - 20.0)


def test_fine_line_that_never_rises_fails(tmp_path):
    spice = FineLineStandIn(lambda code: 5000.0 if code == pd.FINE_CODES else 230.0, lambda code: 240.0)
    with pytest.raises(ValueError):
        pd.fine_step(spice, fine_env(tmp_path))
    assert spice.t == spice.times[-1]                    # it ran on to the deck's end
