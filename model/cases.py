"""Model cases: their defaults, and the lock-time sweep."""
import dataclasses
import importlib.util
from pathlib import Path

from .analog import Controls, Loop, make_tree, wrap

ROOT = Path(__file__).resolve().parent.parent
KINDS = ("acquisition", "preset", "tdc")
REG_CLK_HZ = 50e6

COMMON = {
    "kind": None,
    "name": "",
    "freq_hz": 8e8,
    "seed": 1,
    "start_ps": 0.0,            # CLK_IN's first rising edge after the case's reset
    "banks": None,              # bank loads on in the tree (None: every one)
    "tree_ps": None,            # CLK_OUT to CLK_FB instead of the bank loads
    "phase_ps": None,           # CLK_FB less CLK_IN at the pins at the starting codes (wire added to the tree)
    "reg_clk_hz": REG_CLK_HZ,
    "max_cycles": 200,          # controller cycles from the case's reset
    "hold_cycles": 6,           # cycles run after LOCK
    # tree jump: by ps, by the tree's jump loads or by fine steps; at a time or after LOCK
    "jump_ps": None, "jump_loads": 0, "jump_steps": None,
    "jump_at_ns": None, "jump_after_lock": 6, "jump_off_at_ns": None,
    # drift: bank loads switched off one at a time; at a time or after the jump
    "drift_loads": 0, "drift_every_ns": None, "drift_at_ns": None, "drift_after_jump": 14,
    "after_drift": 10,          # cycles run after the drift's last load
}
KIND_DEFAULTS = {
    "acquisition": {},
    "tdc": {"tdc_ps": None, "hold_cycles": 2},
    "preset": {"ct": None, "ft": None, "inv": 0, "m": 8, "cycles": 40},
}


def normalise(case):
    """A case with every key; unknown keys or kinds raise ValueError."""
    if not isinstance(case, dict) or case.get("kind") not in KINDS:
        raise ValueError(f"case kind must be one of {', '.join(KINDS)}: {case!r}")
    known = dict(COMMON, **KIND_DEFAULTS[case["kind"]])
    unknown = [key for key in case if key not in known]
    if unknown:
        raise ValueError(f"{case['kind']} case: unknown keys {', '.join(unknown)}")
    full = dict(known, **case)
    if full["kind"] == "tdc" and full["tdc_ps"] is None:
        raise ValueError("tdc case: tdc_ps is required")
    if full["kind"] == "preset" and (full["ct"] is None or full["ft"] is None):
        raise ValueError("preset case: ct and ft are required")
    if not 1e8 <= float(full["freq_hz"]) <= 2e9:
        raise ValueError(f"freq_hz {full['freq_hz']} out of range")
    return full


def tdc_decode():
    """benches/tdcdecode.py: the decoder's rule as the RTL implements it."""
    spec = importlib.util.spec_from_file_location("tdcdecode", ROOT / "benches" / "tdcdecode.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def snapshot_at(blocks, freq_hz, phase_ps, cycles=4):
    """The snapshot with no metastable flop, CLK_FB at `phase_ps` from CLK_IN at CT 0, FT 8."""
    quiet = dataclasses.replace(blocks, saff_band_ps=0.0)
    period = 1e12 / freq_hz
    loop = Loop(quiet, freq_hz, make_tree(quiet, tree_ps=0.0))
    rise = quiet.path(0, 8, 0)[0]
    loop.tree.start_ps = (phase_ps - rise) % period + 2 * period
    running = Controls(ct=0, ft=8, inv=0, off=0, tdc=1, fb_clr=0)
    for k in range(cycles):
        loop.cycle(k, running)
    loop.cycle(cycles, dataclasses.replace(running, arm_c=1))
    return [(loop.readings.q >> tap) & 1 for tap in range(54)]


def decoded(blocks, freq_hz, phase_ps, decode):
    """(N, INV) that the decoder takes, or None for a snapshot with no transition."""
    try:
        return decode.decode_snapshot(snapshot_at(blocks, freq_hz, phase_ps))
    except decode.RangeError:
        return None


def decode_boundaries(blocks, freq_hz):
    """Pin skews at CT 0 where an FBR edge meets a tap at the snapshot clock and the decode changes."""
    blocks.need_tdc("the decode boundaries")
    period = 1e12 / freq_hz
    rise, fall = blocks.path(0, 8, 0)
    fall_lag = fall - rise + blocks.tree_fall_less_rise_ps
    candidates = []
    for tap in range(54):
        candidates.append(blocks.snapshot_clock_ps - blocks.pair_skew_ps - blocks.taps_ps[tap])
        candidates.append(blocks.rx_rise_ps + blocks.snapshot_clock_ps - period / 2.0 - fall_lag
                          - blocks.rx_fall_ps - blocks.pair_skew_ps - blocks.taps_fall_ps[tap])
    decode = tdc_decode()
    found = []
    for skew in sorted(wrap(x, period) for x in candidates):
        if found and skew - found[-1] < 0.5:
            continue
        if decoded(blocks, freq_hz, skew - 1.0, decode) != decoded(blocks, freq_hz, skew + 1.0, decode):
            found.append(round(skew, 3))
    return found


def sweep_cases(freqs, phases, boundaries=True, blocks=None, seed=1, **options):
    """Acquisition cases: every frequency by `phases` initial phases (a count spread over a
    period, or a list of fractions of it), and each decode boundary at -1 and +1 ps."""
    if isinstance(phases, int):
        phases = [i / phases for i in range(phases)]
    cases = []
    for freq in freqs:
        period = 1e12 / freq
        for fraction in phases:
            skew = wrap(fraction * period, period)
            cases.append(dict(kind="acquisition", name=f"{freq / 1e6:.0f}MHz phase {fraction:.4f}",
                              freq_hz=freq, phase_ps=round(skew, 3), seed=seed, **options))
        if boundaries:
            if blocks is None:
                raise ValueError("decode boundaries need the blocks")
            for skew in decode_boundaries(blocks, freq):
                for side in (-1.0, 1.0):
                    cases.append(dict(kind="acquisition",
                                      name=f"{freq / 1e6:.0f}MHz boundary {skew:+.1f} ps {side:+.0f}",
                                      freq_hz=freq, phase_ps=round(wrap(skew + side, period), 3),
                                      seed=seed, **options))
    return cases


def frequencies(count=9, low=4e8, high=8e8):
    return [low + i * (high - low) / (count - 1) for i in range(count)]


def needs_inversion(blocks, freq_hz, phase_ps):
    """True where the decode takes the falling edge (INV 1)."""
    result = decoded(blocks, freq_hz, phase_ps, tdc_decode())
    return bool(result and result[1])

