"""The controller's RTL against the edge-by-edge model, many cases in one Icarus run."""
import json
import math
import os
import time

import cocotb
from cocotb.triggers import ReadOnly, Timer

from .analog import Controls, Loop, extra_for_skew, make_tree, steady_skew, thermometer_code
from .blocks import fit
from .cases import normalise
from .figures import carries, held_error, lock_count, settling

IDENT = 0x4B
CTRL, STATUS, CCODE, FCODE, LOCK_CYCLES, CONFIG, ID, STATE, CARRY = range(9)
STATE_NAMES = ("IDLE", "WAIT_FB", "CTDC", "LOAD", "SETTLE", "RESIDUE", "FINE", "CAL", "CARRY",
               "CORRECT", "TRACK", "HALT")
TRACK = 10
RESET_CYCLES = 2
CASE_GAP_PS = 5000
INPUTS = ("q", "fdc", "fe", "fl", "ce", "cl", "fb_seen")


class Driver:
    """The register port as a driver works it: wait for ID, write, then poll STATUS and LOCK_CYCLES."""

    def __init__(self, writes):
        self.writes = list(writes)
        self.phase = "probe"
        self.address = ID
        self.data = 0
        self.enable = 0
        self.reads = {}

    def edge(self, read_data, t):
        """After a reg_clk rising edge: take the read of the address held through it, pick the next drive."""
        held = self.address
        if self.phase == "probe" and read_data == IDENT:
            self.phase = "write"
        elif self.phase == "poll":
            self.reads[held] = (t, read_data)
        self.enable = 0
        if self.phase == "write":
            if self.writes:
                (self.address, self.data), self.enable = self.writes.pop(0), 1
                return
            self.phase = "poll"
        if self.phase == "poll":
            self.address = LOCK_CYCLES if held == STATUS else STATUS

    def read_after(self, address, t):
        """The latest read of `address` taken after t, or None."""
        entry = self.reads.get(address)
        return entry[1] if entry and entry[0] > t else None


def writes_for(case):
    if case["kind"] != "preset":
        return [(CTRL, 0x05)]                      # auto relock, start
    control = 0x15 | (case["inv"] << 5)            # manual, auto relock, start, preset INV
    return [(CARRY, case["m"]), (CCODE, case["ct"]), (FCODE, case["ft"]), (CTRL, control)]


def starting_codes(case):
    """CT, FT, INV before the loop moves: the preset, or the TDC mode's CT 0 at FT 8."""
    return (case["ct"], case["ft"], case["inv"]) if case["kind"] == "preset" else (0, 8, 0)


def case_tree(blocks, case, period):
    """The case's tree at its start: bank loads or a given delay, and the wire that sets its phase."""
    given = case["tdc_ps"] if case["kind"] == "tdc" else case["tree_ps"]
    tree = make_tree(blocks, banks=case["banks"], tree_ps=given)
    if case["phase_ps"] is not None:
        tree.start_ps += extra_for_skew(blocks, period, tree.start_ps, *starting_codes(case), case["phase_ps"])

    # Jump and drift as the case gives them; times from LOCK are placed during the run
    if case["jump_steps"] is not None:
        tree.jump_ps = case["jump_steps"] * blocks.fine_step_ps
    elif case["jump_ps"] is not None:
        tree.jump_ps = case["jump_ps"]
    elif case["jump_loads"]:
        tree.jump_ps = blocks.tree_jump_ps[case["jump_loads"] - 1]
    if tree.jump_ps and case["jump_at_ns"] is not None:
        tree.jump_at_ps = case["jump_at_ns"] * 1e3
    if tree.jump_ps and case["jump_off_at_ns"] is not None:
        tree.jump_off_at_ps = case["jump_off_at_ns"] * 1e3
    if case["drift_loads"]:
        tree.drift_ps = make_tree(blocks, banks=case["banks"], drift_loads=case["drift_loads"]).drift_ps
        tree.drift_every_ps = 8 * period if case["drift_every_ns"] is None else case["drift_every_ns"] * 1e3
        if case["drift_at_ns"] is not None:
            tree.drift_at_ps = case["drift_at_ns"] * 1e3
    return tree


def place_events(case, loop, lock_cycle):
    """Jump and drift that the case times from LOCK."""
    tree = loop.tree
    if tree.jump_ps and math.isinf(tree.jump_at_ps):
        tree.jump_at_ps = loop.ctl(lock_cycle + case["jump_after_lock"]) + loop.blocks.code_delay_ps
    if tree.drift_ps and math.isinf(tree.drift_at_ps):
        start = lock_cycle + case["jump_after_lock"] + (case["drift_after_jump"] if tree.jump_ps else 0)
        tree.drift_at_ps = loop.ctl(start) + loop.blocks.code_delay_ps


def end_cycle(case, loop, lock_cycle, preset_cycle):
    """The last cycle the case needs, once LOCK (and a preset) are known."""
    tree = loop.tree
    end = lock_cycle + case["hold_cycles"]
    if case["kind"] == "preset":
        end = max(end, preset_cycle + case["cycles"])
    if tree.jump_ps:
        end = max(end, loop.cycle_of(tree.jump_at_ps) + case["drift_after_jump"])
    if not math.isinf(tree.jump_off_at_ps):
        end = max(end, loop.cycle_of(tree.jump_off_at_ps) + case["after_drift"])
    if tree.drift_ps:
        every = math.ceil(tree.drift_every_ps / (8 * loop.period))
        end = max(end, loop.cycle_of(tree.drift_at_ps) + len(tree.drift_ps) * every + case["after_drift"])
    return end


class Bench:
    """Handles and clocks shared by every case of the run."""

    def __init__(self, dut, blocks):
        self.dut = dut
        self.blocks = blocks
        self.now = 0
        self.inputs = {name: getattr(dut, name) for name in INPUTS}
        self.outputs = {name: getattr(dut, name) for name in
                        ("ct", "ft", "inv", "off", "tdc", "arm_c", "arm_f", "fb_clr", "fhold", "lock", "lol")}
        self.state = dut.state
        self.lock_cycles = dut.sequencer.lock_cycles

    async def until(self, t):
        step = max(1, t - self.now)
        await Timer(step, unit="step")
        self.now += step

    def read_controls(self):
        out = {name: handle.value for name, handle in self.outputs.items()}
        controls = Controls(ct=thermometer_code(out["ct"].to_unsigned(), 27),
                            ft=thermometer_code(out["ft"].to_unsigned(), 16),
                            inv=int(out["inv"]), off=int(out["off"]), tdc=int(out["tdc"]),
                            arm_c=int(out["arm_c"]), arm_f=int(out["arm_f"]),
                            fb_clr=int(out["fb_clr"]), fhold=int(out["fhold"]))
        return controls, int(out["lock"]), int(out["lol"]), self.state.value.to_unsigned()

    def drive(self, readings):
        for name in INPUTS:
            self.inputs[name].value = getattr(readings, name)


async def run_case(bench, case):
    """One case from reset; returns its result dict."""
    dut, blocks = bench.dut, bench.blocks
    cpu_start = time.process_time()
    period = 1e12 / case["freq_hz"]
    frame = 8 * period
    tree = case_tree(blocks, case, period)
    loop = Loop(blocks, case["freq_hz"], tree, seed=case["seed"], start_ps=case["start_ps"])
    driver = Driver(writes_for(case))
    reg_period = 1e12 / case["reg_clk_hz"]
    reg_phase = 0.37 * reg_period

    # Reset with the clocks low
    origin = bench.now + CASE_GAP_PS
    await bench.until(origin)
    dut.clk.value = 0
    dut.reg_clk.value = 0
    dut.reg_rst_n.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = ID
    dut.reg_wdata.value = 0
    bench.drive(loop.readings)

    trace = []
    lock_cycle = lol_seen = preset_cycle = lock_cycles_rtl = None
    last = None
    readings = loop.readings
    clk_event = reg_event = 0
    while True:
        # Next edge: controller rise k at CLK_CTL edge k and its fall half a cycle later, or reg_clk
        clk_t = loop.ctl(clk_event // 2) + (clk_event % 2) * frame / 2.0
        reg_t = reg_phase + (reg_event // 2) * reg_period + (reg_event % 2) * reg_period / 2.0
        if clk_t <= reg_t:
            await bench.until(origin + round(clk_t))
            k, falling = clk_event // 2, clk_event % 2
            clk_event += 1
            if falling:
                bench.drive(readings)
                if k + 1 == RESET_CYCLES:
                    dut.reg_rst_n.value = 1
                dut.clk.value = 0
                continue

            dut.clk.value = 1
            await ReadOnly()
            controls, lock, lol, state = bench.read_controls()
            if lock and lock_cycle is None:
                lock_cycle = k
                lock_cycles_rtl = bench.lock_cycles.value.to_unsigned()
            if lol and lol_seen is None:
                lol_seen = k
            if state == TRACK and preset_cycle is None:
                preset_cycle = k
            trace.append({"cycle": k, "t_ns": round(loop.ctl(k) / 1e3, 3), "state": STATE_NAMES[state],
                          "ct": controls.ct, "ft": controls.ft, "inv": controls.inv, "lock": lock,
                          "lol": lol, "off": controls.off})
            readings = loop.cycle(k, controls)

            if lock_cycle == k:
                loop.locked = True
                place_events(case, loop, k)
                last = end_cycle(case, loop, k, preset_cycle if preset_cycle is not None else k)
            if lock_cycle is not None and k >= last and read_back(case, driver, loop, lock_cycle):
                break
            if k + 1 >= case["max_cycles"]:
                break
        else:
            await bench.until(origin + round(reg_t))
            falling = reg_event % 2
            reg_event += 1
            if falling:
                dut.reg_clk.value = 0
                dut.reg_addr.value = driver.address
                dut.reg_wdata.value = driver.data
                dut.reg_we.value = driver.enable
            else:
                dut.reg_clk.value = 1
                await ReadOnly()
                driver.edge(dut.reg_rdata.value.to_unsigned(), bench.now - origin)

    result = summarise(case, blocks, loop, trace, driver, lock_cycle, lock_cycles_rtl, lol_seen,
                       preset_cycle, period)
    result["cpu_s"] = round(time.process_time() - cpu_start, 4)
    return result


def read_back(case, driver, loop, lock_cycle):
    """The driver has read STATUS with LOCK since LOCK rose, then LOCK_CYCLES (acquisition)."""
    if case["kind"] == "preset":
        return True
    status = driver.read_after(STATUS, loop.ctl(lock_cycle))
    return bool(status is not None and status & 1
                and driver.read_after(LOCK_CYCLES, driver.reads[STATUS][0]) is not None)


def summarise(case, blocks, loop, trace, driver, lock_cycle, lock_cycles_rtl, lol_seen, preset_cycle, period):
    last_complete = len(trace) - 2
    for entry in trace:
        error = loop.cycle_error(entry["cycle"]) if entry["cycle"] <= last_complete else None
        entry["error_ps"] = None if error is None else round(error, 2)

    status = driver.reads.get(STATUS, (None, 0))[1]
    final = trace[-1]
    result = {
        "name": case["name"], "kind": case["kind"], "freq_hz": case["freq_hz"], "seed": case["seed"],
        "phase_ps": case["phase_ps"], "tree_ps": round(loop.tree.start_ps, 3),
        "start_skew_ps": None,
        "cycles_run": len(trace),
        "locked": lock_cycle is not None,
        "lock_cycle": lock_cycle,
        "lock_cycles": lock_count(loop, lock_cycle),
        "lock_cycles_rtl": lock_cycles_rtl,
        "lock_cycles_reg": driver.reads.get(LOCK_CYCLES, (None, None))[1],
        "status_reg": status,
        "range_err": bool(status & 0x4), "cal_err": bool(status & 0x8),
        "lol": lol_seen is not None or bool(status & 0x2),
        "halts": sum(1 for entry in trace if entry["state"] == "HALT"),
        "ct": final["ct"], "ft": final["ft"], "inv": final["inv"], "lock": final["lock"],
        "phase_error_ps": held_error(trace, lock_cycle, loop),
        "first_fb_ns": None if loop.first_fb_ps is None else round(loop.first_fb_ps / 1e3, 3),
        "trace": trace,
    }

    # The acquisition's readings: snapshot (N, INV) and the codes CORRECT sets
    for entry in trace:
        if entry["state"] == "LOAD" and "snapshot" not in result:
            result["snapshot"] = {"n": entry["ct"], "inv": entry["inv"]}
        if entry["state"] == "CORRECT" and "reading" not in result:
            reading = {"ct": entry["ct"], "ft": entry["ft"], "inv": entry["inv"]}
            skew = steady_skew(blocks, period, loop.tree.start_ps, entry["ct"], entry["ft"], entry["inv"])
            reading["error_ps"] = round(skew, 2)
            reading["error_steps"] = round(skew / blocks.fine_step_at(entry["ft"]), 3)
            result["reading"] = reading
    result["start_skew_ps"] = round(steady_skew(blocks, period, loop.tree.start_ps, *starting_codes(case)), 2)
    if case["kind"] == "preset":
        result["preset_cycle"] = preset_cycle
        result["lock_from_preset"] = (None if lock_cycle is None or preset_cycle is None
                                      else lock_cycle - preset_cycle)
    result["settling"] = settling(loop, trace)
    result["carries"] = carries(trace)

    # CLK_OUT: shortest phase, largest rising-edge displacement between successive edges
    step = blocks.fine_step_ps
    result["min_phase_pct"] = (None if math.isinf(loop.min_phase_ps)
                               else round(100.0 * loop.min_phase_ps / period, 2))
    result["max_displacement_steps"] = round(loop.max_displacement_ps / step, 3)
    result["max_displacement_locked_steps"] = round(loop.max_displacement_locked_ps / step, 3)
    return result


@cocotb.test()
async def cases(dut):
    """Every case of $OKASKEW_CASES at the blocks of $OKASKEW_BLOCKS; results to $OKASKEW_RESULTS."""
    with open(os.environ["OKASKEW_BLOCKS"]) as handle:
        blocks = fit(json.load(handle))
    with open(os.environ["OKASKEW_CASES"]) as handle:
        all_cases = [normalise(case) for case in json.load(handle)]
    every = max(1, len(all_cases) // 20)
    bench = Bench(dut, blocks)
    results = []
    for i, case in enumerate(all_cases):
        result = await run_case(bench, case)
        results.append(result)
        if i % every == 0 or i == len(all_cases) - 1:
            print(f"case {i + 1}/{len(all_cases)} {case['kind']} {case['name']}: "
                  f"LOCK {result['lock_cycles']} cycles, CT {result['ct']} FT {result['ft']} "
                  f"INV {result['inv']}", flush=True)
    with open(os.environ["OKASKEW_RESULTS"], "w") as handle:
        json.dump(results, handle)
