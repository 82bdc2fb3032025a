"""model bench: lock time on the edge-by-edge model fitted to the corner's block runs.

The blocks are measured at the corner on transistors (benches/blocks.py), the model is fitted to
them, and the controller's RTL runs under cocotb against it from reset: 9 frequencies from 400
to 800 MHz by 64 initial phases of CLK_FB, and each snapshot decode boundary at -1 and +1 ps, so
trees that need inversion and trees that do not are both swept. Prints lock_cycles_max and the
worst case's frequency and phase.
"""
import json
import sys
from pathlib import Path

import blocks
import deck

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import cases as model_cases  # noqa: E402
from model import cosim  # noqa: E402
from model.blocks import fit  # noqa: E402

FREQUENCIES = 9
PHASES = 64
NO_LOCK = 99                   # lock cycles printed for a case that never locks


def main():
    e = deck.env()
    deck.progress(f"corner {e['corner']}: block runs for the model")
    raw = blocks.measure(e)
    (e["dir"] / "blocks.json").write_text(json.dumps(raw, indent=1) + "\n")
    fitted = fit(raw)
    cases = model_cases.sweep_cases(model_cases.frequencies(FREQUENCIES), PHASES, boundaries=True, blocks=fitted)
    deck.progress(f"{len(cases)} acquisition cases on the model")
    results = cosim.run_cases(raw, cases, e["dir"] / "model", log=deck.progress)
    if len(results) != len(cases):
        raise deck.BenchError(f"the model returned {len(results)} results for {len(cases)} cases")

    worst, worst_cycles, unlocked, inverted = None, -1, 0, 0
    for case, result in zip(cases, results):
        cycles = result.get("lock_cycles")
        if cycles is None:
            unlocked += 1
            cycles = NO_LOCK
        inverted += int(bool(result.get("inv")))
        if cycles > worst_cycles:
            worst, worst_cycles = case, cycles
    deck.progress(f"worst case: {worst['name']}, {worst_cycles} cycles; {unlocked} cases never locked; "
                  f"{inverted} of {len(cases)} locked with INV 1")
    print(f"lock_cycles_max = {worst_cycles}")
    print(f"worst_freq_mhz = {worst['freq_hz'] / 1e6:.1f}")
    print(f"worst_phase_ps = {worst['phase_ps']:.1f}")
    print(f"cases = {len(cases)}")
    print(f"unlocked_cases = {unlocked}")
    print(f"inverted_cases = {inverted}")
    print(f"fine_step_ps = {fitted.fine_step_ps:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (deck.BenchError, cosim.CosimError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
