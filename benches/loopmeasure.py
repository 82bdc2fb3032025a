"""Loop measurements: edges, lock, updates, glitches, phase error."""
import numpy as np


class MeasureError(ValueError):
    pass


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal-length 1-D arrays of at least two points")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError("waveform holds non-finite values")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def crossings(t, v, level, rising=True):
    """Times where v crosses level, by linear interpolation."""
    t, v = _check(t, v)
    above = v > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def short_phases(t, v, level, period, start=0.0, fraction=0.4):
    """Count high or low phases shorter than fraction of period after start.

    A phase is the time between two successive opposite crossings; the
    partial phases at the start and end of the record are not judged.
    """
    if period <= 0:
        raise MeasureError("period must be positive")
    up = crossings(t, v, level, True)
    down = crossings(t, v, level, False)
    edges = np.sort(np.concatenate([up, down]))
    edges = edges[edges >= start]
    if edges.size < 2:
        return 0
    widths = np.diff(edges)
    return int(np.count_nonzero(widths < fraction * period))


def sample_at(t, v, times):
    """Values of v at the given times (linear interpolation)."""
    t, v = _check(t, v)
    return np.interp(times, t, v)


def final_run(flags):
    """Length of the run of true flags that reaches the last sample."""
    flags = np.asarray(flags, dtype=bool)
    if flags.size == 0:
        raise MeasureError("no samples")
    count = 0
    for value in flags[::-1]:
        if not value:
            break
        count += 1
    return count


def changes_within(codes, flags):
    """Count sample-to-sample code changes while the flag is held in the final run."""
    codes = np.asarray(codes)
    run = final_run(flags)
    if run < 2:
        return 0
    tail = codes[-run:]
    return int(np.count_nonzero(tail[1:] != tail[:-1]))


def phase_error(in_edges, fb_edges, period):
    """Mean skew of fb against in, each in-edge paired with its nearest fb-edge, wrapped to +-T/2."""
    in_edges = np.asarray(in_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if in_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no edges to pair")
    skews = []
    for edge in in_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        skew = (nearest - edge + period / 2) % period - period / 2
        skews.append(skew)
    return float(np.mean(skews))


def edges_between(edges, first, last):
    """Count of edges in [first, last)."""
    edges = np.asarray(edges, dtype=float)
    return int(np.count_nonzero((edges >= first) & (edges < last)))


def bits_to_code(bits):
    """Binary code from a list of 0/1 arrays, LSB first."""
    code = np.zeros_like(np.asarray(bits[0]), dtype=int)
    for weight, bit in enumerate(bits):
        code += (np.asarray(bit) > 0.5).astype(int) << weight
    return code
