"""Block measurements for the model at one corner: short transistor runs of each block."""
import resource

import deck


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(e):
    """The blocks dict (model/README.md lists its keys) from the line's and the front end's runs."""
    import blocks_front
    import blocks_line

    before = cpu_seconds()
    raw = {"written_by": "benches/blocks.py", "corner": e["corner"], "vdd": e["vdd"], "freq_hz": 800e6}
    line = blocks_line.measure_line(e)
    raw.update(line[0] if isinstance(line, tuple) else line)     # (the dict, the runs' details)
    raw.update(blocks_front.measure_front(e))
    missing = [key for key in ("rx_ps", "pair_skew_ps", "path_ps", "tree_ps", "taps_ps", "snapshot_clock_ps",
                               "vernier", "pd", "saff_band_ps") if key not in raw]
    if missing:
        raise deck.BenchError(f"the block runs left out {', '.join(missing)}")
    deck.progress(f"block runs took {cpu_seconds() - before:.0f} s of CPU")
    return raw
