# Edge timing from ngspice tables
import numpy as np


class EdgeError(ValueError):
    pass


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as table:
            header = table.readline().split()
            rows = [line.split() for line in table if line.strip()]
    except OSError as error:
        raise EdgeError(f"cannot read {path}: {error}") from error
    if len(header) < 2 or not rows:
        raise EdgeError(f"{path}: no header or no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise EdgeError(f"{path}: garbled data") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise EdgeError(f"{path}: {data.shape} does not match {len(header)} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise EdgeError(f"{path}: non-finite values or time not increasing")
    return {name.lower(): data[:, k] for k, name in enumerate(header)}


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise EdgeError("time and value must be equal arrays of two or more points")
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def paired_delays(start, stop):
    """Delay of the k-th stop edge after the k-th start edge (a pipeline without lost edges)."""
    start = np.asarray(start, dtype=float)
    stop = np.asarray(stop, dtype=float)
    count = min(start.size, stop.size)
    if count == 0:
        raise EdgeError("no edges to pair")
    delay = stop[:count] - start[:count]
    if np.any(delay <= 0):
        raise EdgeError("a stop edge precedes its start edge")
    return delay


def delay_at(start, delay, window, settled=1e-12):
    """Mean delay of the start edges inside window (t0, t1); they must agree within settled."""
    start = np.asarray(start, dtype=float)[: len(delay)]
    chosen = np.asarray(delay)[(start > window[0]) & (start < window[1])]
    if chosen.size == 0:
        raise EdgeError(f"no edge in window {window}")
    if np.ptp(chosen) > settled:
        raise EdgeError(f"delay not settled in window {window}: spread {np.ptp(chosen):.3g}")
    return float(np.mean(chosen))


def steps(delays):
    """Steps between consecutive codes."""
    delays = np.asarray(delays, dtype=float)
    if delays.size < 2:
        raise EdgeError("need two or more codes for a step")
    return np.diff(delays)


def worst_steps(delays):
    """Largest and smallest step; a non-monotonic line shows as a negative smallest step."""
    step = steps(delays)
    return float(np.max(step)), float(np.min(step))


def jitter_pp(times):
    """Peak-to-peak deviation of edge times from a fitted straight line (mean period removed)."""
    times = np.asarray(times, dtype=float)
    if times.size < 3:
        raise EdgeError("need three or more edges for jitter")
    index = np.arange(times.size)
    slope, offset = np.polyfit(index, times, 1)
    residual = times - (slope * index + offset)
    return float(np.ptp(residual)), float(slope)


def held_delays(start, delay, begin, end, least=2):
    """Delays of the edges that enter at or after begin and leave by end, with their start times."""
    start = np.asarray(start, dtype=float)[: len(delay)]
    delay = np.asarray(delay, dtype=float)[: start.size]
    chosen = (start >= begin) & (start + delay <= end)
    if np.count_nonzero(chosen) < least:
        raise EdgeError(f"{np.count_nonzero(chosen)} edges enter after {begin:.4g} s and leave by "
                        f"{end:.4g} s; {least} needed")
    return delay[chosen], start[chosen]


def settled(delays, tolerance):
    """Mean of delays that must agree within tolerance."""
    delays = np.asarray(delays, dtype=float)
    if delays.size == 0:
        raise EdgeError("no delays")
    if np.ptp(delays) > tolerance:
        raise EdgeError(f"delays spread by {np.ptp(delays):.3g}, over {tolerance:.3g}")
    return float(np.mean(delays))


def displacement(delays, before, after):
    """Largest distance of any delay outside the range between the steady delays before and after."""
    delays = np.asarray(delays, dtype=float)
    if delays.size == 0:
        raise EdgeError("no delays")
    low, high = min(before, after), max(before, after)
    return float(np.max(np.maximum(low - delays, delays - high).clip(min=0)))


def mean_power(time, voltage, current, begin, end):
    """Mean power delivered by a source over (begin, end); ngspice's source current is negative."""
    time = np.asarray(time, dtype=float)
    inside = (time >= begin) & (time <= end)
    if end <= begin or time[0] > begin or time[-1] < end or np.count_nonzero(inside) < 3:
        raise EdgeError(f"no samples to integrate over {begin:.4g} to {end:.4g} s")
    power = -np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float)
    grid = np.concatenate(([begin], time[inside], [end]))
    value = np.interp(grid, time, power)
    return float(np.trapezoid(value, grid) / (end - begin))
