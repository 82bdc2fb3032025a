"""The loop bench's runs on the edge-by-edge model (model/)."""
import sys
from pathlib import Path

import numpy as np

import deck

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.cosim import CosimError, run_cases  # noqa: E402

FREQ = 800e6
FRAME = 8 / FREQ
SETTLE_CYCLES = 12                 # cycles run after the preset in the settling run


def settle_from_preset(raw, plan, folder):
    """The settling from the preset codes, three fine steps above the lock, on the model.

    Returns the codes where the loop rests once locked and the cycles it took."""
    case = {"kind": "preset", "name": "settling from the preset", "freq_hz": FREQ,
            "ct": plan.coarse, "ft": plan.preset_fine, "inv": plan.inv, "m": plan.carry,
            "banks": plan.bank_start, "cycles": SETTLE_CYCLES}
    result = one(raw, case, folder / "model_settle")
    if not result["locked"]:
        raise deck.BenchError(f"the model did not lock from CCODE {plan.coarse} FCODE {plan.preset_fine} "
                              f"INV {plan.inv}")
    return {"codes": (result["ct"], result["ft"], result["inv"]), "lock_cycles": result["lock_from_preset"],
            "trace": result["trace"]}


def same_case(raw, plan, start_codes, released, jump, jump_off, drift_at, drift_every, drift_loads, end, folder):
    """The transistor run's case on the model: its codes, jump and drift, timed from the release.

    The model takes its preset through the register port, so a first run finds the cycle where
    it enters tracking; the second places the jump and the drift as far after it as the
    transistor run placed them after its release. Returns cycle end times and mean errors (s)."""
    coarse, fine, inv = start_codes
    case = {"kind": "preset", "name": "the transistor run's case", "freq_hz": FREQ,
            "ct": coarse, "ft": fine, "inv": inv, "m": plan.carry, "banks": plan.bank_start,
            "cycles": 4}
    first = one(raw, case, folder / "model_case_release")
    release = model_release(first["trace"])
    span = end - released
    case.update({"jump_loads": plan.jump_loads, "jump_at_ns": (release + jump - released) * 1e9,
                 "jump_off_at_ns": (release + jump_off - released) * 1e9,
                 "drift_loads": drift_loads, "drift_every_ns": drift_every * 1e9,
                 "drift_at_ns": (release + drift_at - released) * 1e9,
                 "cycles": int(np.ceil(span / FRAME)) + 2, "drift_after_jump": 0, "after_drift": 2})
    result = one(raw, case, folder / "model_case")
    times, errors = [], []
    for entry in result["trace"]:
        if entry["error_ps"] is None:
            continue
        # cycle k's error is over the REF edges after its CLK_CTL edge: stamp it at the cycle's end,
        # on the transistor run's time base
        times.append(entry["t_ns"] * 1e-9 + FRAME - release + released)
        errors.append(entry["error_ps"] * 1e-12)
    return {"time": np.array(times), "error": np.array(errors), "result": result, "release": release}


def model_release(trace):
    """Time of the first CLK_CTL edge in TRACK: the controller leaves OFF on it."""
    for entry in trace:
        if entry["state"] == "TRACK":
            return entry["t_ns"] * 1e-9
    raise deck.BenchError("the model's preset never reached tracking")


def one(raw, case, folder):
    try:
        results = run_cases(raw, [case], folder, log=deck.progress)
    except (CosimError, ValueError) as error:
        raise deck.BenchError(f"model run failed: {error}")
    if len(results) != 1:
        raise deck.BenchError(f"the model returned {len(results)} results for one case")
    return results[0]
