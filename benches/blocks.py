"""Block measurements for the model at one corner: short transistor runs of each block."""
import resource

import deck


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


TRACKING_KEYS = ("rx_ps", "pair_skew_ps", "path_ps", "tree_ps", "pd", "saff_band_ps")
TDC_KEYS = ("taps_ps", "snapshot_clock_ps", "vernier")


def measure(e, tdc=True):
    """The blocks dict (model/README.md lists its keys) from the line's and the front end's runs.

    With tdc False the runs of the two-step TDC (the snapshot's taps and the Vernier) are left
    out: a model that only tracks from preset codes (the loop bench) never reads them, and they
    are about a third of the block runs' CPU (taps 32.5 s and Vernier 22.1 s of 148 s at tt)."""
    import blocks_front
    import blocks_line

    before = cpu_seconds()
    raw = {"written_by": "benches/blocks.py", "corner": e["corner"], "vdd": e["vdd"], "freq_hz": 800e6}
    line = blocks_line.measure_line(e, taps=tdc)
    raw.update(line[0] if isinstance(line, tuple) else line)     # (the dict, the runs' details)
    raw.update(blocks_front.measure_front(e, vernier=tdc))
    missing = [key for key in TRACKING_KEYS + (TDC_KEYS if tdc else ()) if key not in raw]
    if missing:
        raise deck.BenchError(f"the block runs left out {', '.join(missing)}")
    deck.progress(f"block runs took {cpu_seconds() - before:.0f} s of CPU")
    return raw
