# Window detector bench: run layout and result split
import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import pd  # noqa: E402

VDD = 1.8
ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": ".",
       "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": str(VDD), "SIGNOFF_SEED": ""}
SEARCH = [-10.0, 0.0, 10.0]
HALVES = [525.0, 725.0]


def reads(text):
    """Read time in ps of each output measure in a deck."""
    return {name: float(at) for name, at in re.findall(r"\.meas tran (\w+) find v\(\w+\) at=([\d.]+)p", text)}


def fake_output(cycles, names, pin_shift=2.0, levels=None, drop=()):
    """ngspice output for a deck: pin skews follow the sources, outputs as given (default 0 V)."""
    lines = []
    for k, skew in enumerate(cycles):
        lines.append(f"tr{k} = {k * 1.25e-9:.6e}")
        lines.append(f"tf{k} = {k * 1.25e-9 + (skew + pin_shift) * 1e-12:.6e}")
    for name in names:
        if name.startswith(("tr", "tf")):
            continue
        match = re.match(r"(clock|data)_([ab])(\d+)", name)
        if match:
            # data ends 100 ps (flop a) and 60 ps (flop b) before its clock
            base = int(match.group(3)) * 1250.0
            early = {"a": 100.0, "b": 60.0}[match.group(2)]
            time = base if match.group(1) == "clock" else base - early
            lines.append(f"{name} = {time * 1e-12:.6e}")
            continue
        lines.append(f"{name} = {(levels or {}).get(name, 0.0):.6e}")
    return "\n".join(line for line in lines if line.split()[0] not in drop) + "\n"


def run_fake(monkeypatch, skews, hold=False, half_period=(), **fake):
    text, cycles, names = pd.deck(ENV, [], skews, hold, half_period)
    monkeypatch.setattr(pd, "run_ngspice", lambda env, name, deck_text: fake_output(cycles, names, **fake))
    return pd.simulate(ENV, [], 1, skews, hold, half_period)


def test_half_period_probes_end_the_run_and_read_one_period_later():
    text, cycles, names = pd.deck(ENV, [], SEARCH, half_period=HALVES)
    assert cycles == [0.0] + SEARCH + HALVES + [HALVES[-1]]
    at = reads(text)
    # fe: REF-clocked, read after the next REF edge, one period later for a half-period probe
    assert at["fe3"] - at["fe2"] == pytest.approx(1250.0)
    assert at["fe4"] - at["fe3"] == pytest.approx(2500.0)
    assert at["fe5"] - at["fe4"] == pytest.approx(1250.0)
    assert at["fe4"] == pytest.approx(pd.START_PS + 6 * 1250.0 + pd.READ_AFTER_PS)
    # no strobe drop and margins only for the half-period probes
    assert re.search(r"^Vstrobe strobe 0 1.8$", text, re.M)
    assert {name for name in names if name.startswith("clock_a")} == {"clock_a4", "clock_a5"}


def test_hold_run_drops_strobe_after_the_last_probe():
    text, cycles, names = pd.deck(ENV, [], SEARCH + [pd.SPAN_PS], hold=True)
    assert cycles == [0.0] + SEARCH + [pd.SPAN_PS] + [0.0] * pd.HOLD
    strobe = re.search(r"^Vstrobe strobe 0 pwl\(0 1.8 ([\d.]+)p 1.8", text, re.M)
    assert float(strobe.group(1)) == pytest.approx(pd.START_PS + 4 * 1250.0 + 1000.0)
    with pytest.raises(ValueError):
        pd.deck(ENV, [], SEARCH, hold=True, half_period=HALVES)


def test_split_keeps_search_and_half_period_apart(monkeypatch):
    levels = {"fe6": VDD, "fl6": 0.0, "fe5": VDD, "fe4": VDD}
    search, halves, values = run_fake(monkeypatch, SEARCH, half_period=HALVES, levels=levels)
    assert search["pins"] == pytest.approx([s + 2.0 for s in SEARCH])
    assert search["shift"] == pytest.approx(2.0)
    assert len(search["levels"]["fe"]) == len(SEARCH)
    assert halves["pins"] == pytest.approx([s + 2.0 for s in HALVES])
    assert halves["cycles"] == [4, 5]
    assert halves["levels"]["fe"] == [VDD, VDD]
    ok, margin = pd.half_period_result(ENV, halves, values)
    assert ok == 1
    assert margin == pytest.approx(60.0)


def test_half_period_result_takes_the_worst_margin_in_either_order(monkeypatch):
    search, halves, values = run_fake(monkeypatch, SEARCH, half_period=HALVES,
                                      levels={"fe4": VDD, "fe5": VDD})
    values["data_a5"] = values["clock_a5"] - 20e-12
    assert pd.half_period_result(ENV, halves, values)[1] == pytest.approx(20.0)
    values["data_a5"] = values["clock_a5"] - 200e-12
    values["data_b4"] = values["clock_b4"] - 15e-12
    assert pd.half_period_result(ENV, halves, values)[1] == pytest.approx(15.0)


def test_half_period_result_flags_a_wrong_pattern(monkeypatch):
    search, halves, values = run_fake(monkeypatch, SEARCH, half_period=HALVES, levels={"fe4": VDD})
    assert pd.half_period_result(ENV, halves, values)[0] == 0


def test_missing_measure_stops_the_run(monkeypatch):
    with pytest.raises(SystemExit):
        run_fake(monkeypatch, SEARCH, half_period=HALVES, drop=("fl3",))


def test_unsettled_warm_up_stops_the_run(monkeypatch):
    with pytest.raises(SystemExit):
        run_fake(monkeypatch, SEARCH, levels={"fe0": 0.9})


def test_output_change_with_strobe_low_stops_the_run(monkeypatch):
    skews = SEARCH + [pd.SPAN_PS]
    levels = {f"{output}4": VDD for output in pd.OUTPUTS}
    with pytest.raises(SystemExit):
        run_fake(monkeypatch, skews, hold=True, levels=levels)
    levels.update({f"{output}5": VDD for output in pd.OUTPUTS})
    search, halves, values = run_fake(monkeypatch, skews, hold=True, levels=levels)
    assert halves["pins"] == []


def test_fine_outputs_ignore_the_far_probes():
    settled = [-200.0, -150.0, 0.0, 150.0, 200.0]
    bits = [1, 0, 0, 1, 1]
    kept = pd.within_reach("fe", settled, bits, [-200.0, 10.0])
    assert kept == ([-150.0, 0.0, 150.0], [0, 0, 1], [10.0])
    # the coarse flops keep every probe, in order
    assert pd.within_reach("ce", settled, bits, [-200.0]) == (settled, bits, [-200.0])
