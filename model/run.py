"""Run the okaskew model: one case, or the lock-time sweep."""
import argparse
import collections
import json
import shutil
import sys
import tempfile
import time
from pathlib import Path

from .blocks import BlocksError, describe, load
from .cases import frequencies, sweep_cases
from .cosim import CosimError, run_cases

ROOT = Path(__file__).resolve().parent.parent


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.run", description=__doc__)
    parser.add_argument("--blocks", help="block measurements (JSON); default tests/cases/blocks_CORNER.json")
    parser.add_argument("--corner", default="tt", help="the corner the blocks file must hold")
    parser.add_argument("--freq", type=float, default=800.0, help="CLK_IN in MHz")
    phase = parser.add_mutually_exclusive_group()
    phase.add_argument("--phase-ps", type=float, help="CLK_FB less CLK_IN at the pins at the starting codes")
    phase.add_argument("--phase-deg", type=float, help="the same in degrees of CLK_IN")
    parser.add_argument("--tree-ps", type=float, help="CLK_OUT to CLK_FB, instead of the bank loads")
    parser.add_argument("--banks", type=int, help="bank loads on (default: every one)")
    parser.add_argument("--jump-steps", type=float, help="tree jump in fine steps, 6 cycles after LOCK")
    parser.add_argument("--drift-loads", type=int, default=0, help="bank loads switched off after the jump")
    parser.add_argument("--preset", type=int, nargs=3, metavar=("CT", "FT", "INV"),
                        help="start from preset codes through the register port")
    parser.add_argument("--m", type=int, default=8, help="CARRY register with --preset")
    parser.add_argument("--tdc-ps", type=float, help="TDC mode: the tree delay whose reading is checked")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--sweep", action="store_true", help="the lock-time sweep instead of one case")
    parser.add_argument("--phases", type=int, default=64, help="initial phases a frequency (--sweep)")
    parser.add_argument("--freqs", type=int, default=9, help="frequencies from 400 to 800 MHz (--sweep)")
    parser.add_argument("--no-boundaries", action="store_true", help="leave out the decode boundaries (--sweep)")
    parser.add_argument("--workdir", help="keep the build and run files here (default: a temporary folder)")
    parser.add_argument("--json", help="write the results here")
    return parser.parse_args(argv)


def blocks_file(options):
    path = Path(options.blocks) if options.blocks else ROOT / "tests" / "cases" / f"blocks_{options.corner}.json"
    blocks = load(path)
    if blocks.corner != options.corner:
        raise BlocksError(f"{path} holds corner {blocks.corner}, not {options.corner}")
    return path, blocks


def single_case(options, blocks):
    freq = options.freq * 1e6
    period = 1e6 / options.freq
    case = {"freq_hz": freq, "seed": options.seed, "name": "single"}
    if options.phase_deg is not None:
        case["phase_ps"] = options.phase_deg / 360.0 * period
    elif options.phase_ps is not None:
        case["phase_ps"] = options.phase_ps
    if options.tdc_ps is not None:
        case.update(kind="tdc", tdc_ps=options.tdc_ps)
    else:
        case["kind"] = "preset" if options.preset else "acquisition"
        if options.tree_ps is not None:
            case["tree_ps"] = options.tree_ps
    if options.banks is not None:
        case["banks"] = options.banks
    if options.preset:
        case.update(ct=options.preset[0], ft=options.preset[1], inv=options.preset[2], m=options.m)
    if options.jump_steps is not None:
        case["jump_steps"] = options.jump_steps
    if options.drift_loads:
        case["drift_loads"] = options.drift_loads
    return case


def report(result, blocks):
    print(f"tree {result['tree_ps']:.1f} ps: CLK_FB {result['start_skew_ps']:+.1f} ps from CLK_IN at the starting codes")
    if "snapshot" in result:
        print(f"snapshot: N {result['snapshot']['n']}, INV {result['snapshot']['inv']}")
    if "reading" in result:
        reading = result["reading"]
        print(f"two-step reading: CT {reading['ct']} FT {reading['ft']} INV {reading['inv']}, "
              f"{reading['error_ps']:+.1f} ps at the pins ({reading['error_steps']:+.2f} fine steps)")
    if result["locked"]:
        line = f"LOCK: {result['lock_cycles']} controller cycles from the first CLK_FB edge"
        line += f" (sequencer {result['lock_cycles_rtl']}, LOCK_CYCLES {result['lock_cycles_reg']})"
        if result["kind"] == "preset":
            line += f", {result['lock_from_preset']} cycles after the preset"
        print(line)
    else:
        print(f"no LOCK in {result['cycles_run']} cycles")
    print(f"codes at the end: CT {result['ct']} FT {result['ft']} INV {result['inv']}, LOCK {result['lock']}; "
          f"RANGE_ERR {int(result['range_err'])} CAL_ERR {int(result['cal_err'])} LOL {int(result['lol'])}")
    if result["phase_error_ps"] is not None:
        print(f"phase error at the pins while locked: {result['phase_error_ps']:+.2f} ps (mean)")
    print(f"CLK_OUT: shortest phase {result['min_phase_pct']} % of T, largest edge move "
          f"{result['max_displacement_steps']} fine steps ({result['max_displacement_locked_steps']} in lock)")
    settle = result["settling"]
    if settle:
        if "settle_cycles" in settle:
            print(f"jump of {settle['jump_ps']:.1f} ps at {settle['jump_t_ns']:.1f} ns (cycle {settle['jump_cycle']}): "
                  f"codes settled after {settle['settle_cycles']} cycles, area {settle['area_ps_ns']:.1f} ps*ns, "
                  f"peak {settle['peak_error_ps']:.1f} ps, final error {settle['final_error_ps']:+.2f} ps"
                  + ("" if settle["complete"] else " (not settled inside its window)"))
        else:
            print("jump: the run ended before the settling window")
    for carry in result["carries"]:
        print(f"carry {carry['direction']} at cycle {carry['cycle']} ({carry['t_ns']:.1f} ns): "
              f"CT/FT {carry['from'][0]}/{carry['from'][1]} to {carry['to'][0]}/{carry['to'][1]}")


def sweep_report(results, cpu):
    by_freq = collections.defaultdict(list)
    for result in results:
        by_freq[result["freq_hz"]].append(result)
    worst = max((r["lock_cycles"] if r["locked"] and r["lock_cycles"] is not None else 999) for r in results)
    for freq, group in sorted(by_freq.items()):
        counts = collections.Counter(r["lock_cycles"] if r["locked"] else None for r in group)
        text = ", ".join(f"{k if k is not None else 'none'}: {v}" for k, v in
                         sorted(counts.items(), key=lambda kv: 999 if kv[0] is None else kv[0]))
        print(f"{freq / 1e6:.0f} MHz, {len(group)} cases: LOCK cycles {text}")
    flagged = sum(1 for r in results if r["range_err"] or r["cal_err"] or r["lol"])
    inverted = sum(1 for r in results if r["inv"])
    errors = [abs(r["phase_error_ps"]) for r in results if r["phase_error_ps"] is not None]
    moves = max(r["max_displacement_steps"] for r in results)
    phases = [r["min_phase_pct"] for r in results if r["min_phase_pct"] is not None]
    # a sweep where no case locks (a broken block) has no phase error or phase to report
    largest = f"{max(errors):.1f} ps" if errors else "none (no case locked)"
    shortest = f"{min(phases):.1f} % of T" if phases else "none"
    print(f"{inverted} of {len(results)} cases lock with INV 1; largest phase error while locked "
          f"{largest}; largest CLK_OUT edge move {moves:.2f} fine steps; shortest "
          f"CLK_OUT phase {shortest}")
    print(f"worst LOCK {worst if worst < 999 else 'none'} cycles over {len(results)} cases; "
          f"{flagged} with RANGE_ERR, CAL_ERR or LOL; {cpu:.1f} s of CPU")


def main(argv=None):
    options = arguments(argv)
    try:
        path, blocks = blocks_file(options)
    except BlocksError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 2
    print(f"blocks {path}: {describe(blocks)}", flush=True)

    start = time.process_time()
    if options.sweep:
        print("building the sweep's cases", flush=True)
        cases = sweep_cases(frequencies(options.freqs), options.phases,
                            boundaries=not options.no_boundaries, blocks=blocks, seed=options.seed)
        print(f"{len(cases)} cases", flush=True)
    else:
        cases = [single_case(options, blocks)]

    workdir = Path(options.workdir) if options.workdir else Path(tempfile.mkdtemp(prefix="okaskew_model_"))
    print(f"running the controller under cocotb in {workdir}", flush=True)
    try:
        results = run_cases(str(path), cases, workdir, log=lambda line: print(line, flush=True))
    except (CosimError, ValueError) as error:
        print(f"model run failed: {error}", file=sys.stderr)
        return 1
    finally:
        if not options.workdir:
            shutil.rmtree(workdir, ignore_errors=True)
    cpu = time.process_time() - start + (run_cases.last_cpu_s or 0.0)

    if options.json:
        Path(options.json).write_text(json.dumps(results, indent=1))
    if options.sweep:
        sweep_report(results, cpu)
        return 0
    report(results[0], blocks)
    return 0 if results[0]["locked"] else 1


if __name__ == "__main__":
    sys.exit(main())
