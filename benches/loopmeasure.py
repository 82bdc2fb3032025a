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


def phase_widths(t, v, level, period, start=0.0):
    """Widths of the high and low phases after start, in order.

    A phase is the time between two successive opposite crossings; the
    partial phases at the start and end of the record are not included.
    """
    if period <= 0:
        raise MeasureError("period must be positive")
    up = crossings(t, v, level, True)
    down = crossings(t, v, level, False)
    edges = np.sort(np.concatenate([up, down]))
    edges = edges[edges >= start]
    if edges.size < 2:
        raise MeasureError("fewer than two CLK_OUT edges after the start: no phase to judge")
    return np.diff(edges)


def short_phases(t, v, level, period, start=0.0, fraction=0.4):
    """Count high or low phases shorter than fraction of period after start: glitches."""
    return int(np.count_nonzero(phase_widths(t, v, level, period, start) < fraction * period))


def long_phases(t, v, level, period, start=0.0, fraction=0.9):
    """Count high or low phases longer than fraction of period after start: dropped pulses.

    A clock whose phases lie near half a period has none; a pulse lost in a line
    joins two phases into one of about a period or more.
    """
    return int(np.count_nonzero(phase_widths(t, v, level, period, start) > fraction * period))


def high_fraction(t, v, level, period, start, stop):
    """Median high phase between start and stop, as a fraction of period.

    Each high phase runs from a rising crossing to the next falling one; the
    median keeps one displaced pulse (a carry's) from moving the figure.
    """
    if period <= 0:
        raise MeasureError("period must be positive")
    up = crossings(t, v, level, True)
    down = crossings(t, v, level, False)
    up = up[(up >= start) & (up < stop)]
    widths = []
    for edge in up:
        after = down[down > edge]
        if after.size and after[0] < stop:
            widths.append(after[0] - edge)
    if len(widths) < 2:
        raise MeasureError("fewer than two whole high phases between start and stop")
    return float(np.median(widths) / period)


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


def skews_after(fb_edges, in_edges, period):
    """Delay of each fb edge after the latest in edge before it, in [0, period)."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    in_edges = np.asarray(in_edges, dtype=float)
    if fb_edges.size == 0 or in_edges.size == 0:
        raise MeasureError("no edges to pair")
    index = np.searchsorted(in_edges, fb_edges, side="right") - 1
    if np.any(index < 0):
        raise MeasureError("an fb edge comes before the first in edge")
    gaps = np.diff(in_edges)
    if gaps.size and (np.max(gaps) > 1.1 * period or np.min(gaps) < 0.9 * period):
        raise MeasureError("in edges are not one period apart")
    return np.mod(fb_edges - in_edges[index], period)


def circular_mean(values, period):
    """Mean of values taken modulo period (so 1 ps and period - 1 ps average to 0), in [0, period)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    angle = 2 * np.pi * values / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return float(np.mod(mean * period / (2 * np.pi), period))


def circular_spread(values, period):
    """Largest less smallest of values taken modulo period, about their circular mean.

    1 ps and period - 1 ps spread by 2 ps, not by a period less 2 ps.
    """
    values = np.asarray(values, dtype=float)
    centre = circular_mean(values, period)
    deviation = np.mod(values - centre + period / 2, period) - period / 2
    return float(np.ptp(deviation))


def delays_to_next(start, stop, period):
    """Delay from each start edge to the first stop edge after it; each must be under period."""
    start = np.asarray(start, dtype=float)
    stop = np.asarray(stop, dtype=float)
    if start.size == 0 or stop.size == 0:
        raise MeasureError("no edges to pair")
    index = np.searchsorted(stop, start, side="right")
    keep = index < stop.size
    delays = stop[index[keep]] - start[keep]
    if np.any(delays >= period):
        raise MeasureError("a stop edge lies a period or more after its start edge")
    return delays


def carries(coarse, fine):
    """Carries up and down between successive samples: coarse +-1 with fine moving the other way."""
    coarse = np.asarray(coarse, dtype=int)
    fine = np.asarray(fine, dtype=int)
    if coarse.shape != fine.shape:
        raise MeasureError("coarse and fine codes differ in length")
    dc, df = np.diff(coarse), np.diff(fine)
    up = int(np.count_nonzero((dc == 1) & (df < 0)))
    down = int(np.count_nonzero((dc == -1) & (df > 0)))
    return up, down


def largest_interval_deviation(edges, period, start, stop):
    """Largest |interval - period| between successive edges both in [start, stop], in seconds.

    edges are same-polarity crossings of a clock whose reference has this period.
    A code update that moves the delay by d makes one interval read period + d;
    an edge displaced alone by d makes two intervals read period +- d.
    """
    edges = np.asarray(edges, dtype=float)
    if not (np.isfinite(period) and period > 0):
        raise MeasureError("period must be positive")
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise MeasureError("the window must run forward between finite times")
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("edges must be a 1-D array of finite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not in increasing order")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise MeasureError(f"{inside.size} edge(s) between {start * 1e9:.3f} and {stop * 1e9:.3f} ns: "
                           "no interval to judge")
    intervals = np.diff(inside)
    # a lost or extra edge is a glitch, not a displacement
    bad = np.nonzero((intervals <= 0.5 * period) | (intervals >= 1.5 * period))[0]
    if bad.size:
        k = bad[0]
        raise MeasureError(f"an interval of {intervals[k] / period:.3f} periods after the edge at "
                           f"{inside[k] * 1e9:.3f} ns: a lost or extra edge")
    return float(np.max(np.abs(intervals - period)))


def runts(t, v, low, high, start=0.0):
    """Count excursions after start that leave one rail region and return to it.

    The rail regions are v <= low and v >= high. A rise through low that falls
    back through low without reaching high is one runt, as is a fall through
    high that rises back without reaching low; a pulse of one sample counts.
    The partial excursion before the first rail sample after start and the one
    still open at the record's end are not judged.
    """
    t, v = _check(t, v)
    if not low < high:
        raise MeasureError("low must lie under high")
    v = v[t >= start]
    if v.size < 2:
        raise MeasureError("fewer than two samples after the start")
    region = np.where(v <= low, -1, np.where(v >= high, 1, 0))
    at_rail = np.nonzero(region)[0]
    if at_rail.size == 0:
        raise MeasureError("the waveform never reaches a rail region after the start")
    # two successive rail samples with mid-rail samples between, on the same rail
    same = region[at_rail[1:]] == region[at_rail[:-1]]
    apart = np.diff(at_rail) > 1
    return int(np.count_nonzero(same & apart))


def smallest_swing(t, v, period, start, stop):
    """Smallest max - min of v over whole periods in [start, stop]: a clock that loses its
    swing anywhere in the window reads low."""
    return float(period_swings(t, v, period, start, stop).min())


def period_swings(t, v, period, start, stop):
    """max - min of v over each whole period in [start, stop]."""
    t, v = _check(t, v)
    if not (period > 0 and start < stop):
        raise MeasureError("the window must run forward over a positive period")
    count = int((stop - start) // period)
    if count < 1:
        raise MeasureError("the window holds no whole period")
    swings = []
    for k in range(count):
        inside = (t >= start + k * period) & (t < start + (k + 1) * period)
        if np.count_nonzero(inside) < 4:
            raise MeasureError(f"period {k} of the window holds fewer than four samples")
        swings.append(np.ptp(v[inside]))
    return np.array(swings)


def settling_area(times, errors, start, stop, final=None):
    """Area under |error - final| over the cycles in [start, stop), each held for its cycle.

    times are the cycles' end times, errors the mean phase error over each cycle; final
    defaults to the mean error of the last two cycles in the window. A quantised loop
    that removes a jump step by step leaves an area of about the jump times the cycles
    it took; the figure is continuous in the jump and the step.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or times.size < 3:
        raise MeasureError("times and errors must be equal 1-D arrays of at least three cycles")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("cycle times must increase")
    inside = (times > start) & (times <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"{np.count_nonzero(inside)} cycles between {start * 1e9:.2f} and "
                           f"{stop * 1e9:.2f} ns: too few to judge settling")
    e = errors[inside]
    if not np.all(np.isfinite(e)):
        raise MeasureError("a cycle in the settling window has no phase error reading")
    if final is None:
        final = float(np.mean(e[-2:]))
    widths = np.diff(np.concatenate([[start], times[inside]]))
    return float(np.sum(np.abs(e - final) * widths))


def agreement_pct(model, transistor):
    """|model - transistor| in % of the transistor figure."""
    if not (np.isfinite(model) and np.isfinite(transistor)) or transistor <= 0:
        raise MeasureError(f"no agreement figure for model {model} and transistors {transistor}")
    return float(abs(model - transistor) / transistor * 100)
