"""Two-step TDC decode for the tdc bench: snapshot to tap, waveforms to units, reading to delay."""
import numpy as np

# taps that carry fb inverted in TDC mode (coarse_line): odd k <= 26, even k >= 27
N_TAPS = 54


def tap_inverted(k):
    return (k % 2 == 1) if k <= 26 else (k % 2 == 0)


def tap_position(k):
    """Position of tap k along the TDC path in half coarse steps.

    The turn at cell 27 adds one NAND between tap 26 and tap 27 (turn gate then return gate),
    so taps 27..53 sit one half step further than their index."""
    if not 0 <= k < N_TAPS:
        raise ValueError(f"tap {k} out of range")
    return k if k <= 26 else k + 1


def logic_levels(volts, vdd, what):
    """Volts to bits; a level between 20 % and 80 % of vdd is an unresolved reading."""
    v = np.asarray(volts, dtype=float)
    if v.ndim != 1 or v.size == 0 or not np.all(np.isfinite(v)):
        raise ValueError(f"{what}: missing or non-numeric levels")
    if np.any((v > 0.2 * vdd) & (v < 0.8 * vdd)):
        raise ValueError(f"{what}: level between the rails {np.round(v, 3).tolist()}")
    return (v > 0.5 * vdd).astype(int)


def last_passed_tap(q):
    """Snapshot bits q (q_k = level of tap k) to (p, pol), as tap_select does.

    After polarity correction every tap up to p agrees with tap 0; p is the last of that run.
    pol = 1 when the raw edge at tap p rises."""
    q = [int(x) for x in q]
    if len(q) != N_TAPS or any(x not in (0, 1) for x in q):
        raise ValueError("snapshot must be 54 bits")
    c = [q[k] ^ int(tap_inverted(k)) for k in range(N_TAPS)]
    for k in range(N_TAPS - 1):
        if c[k + 1] != c[0]:
            return k, q[k]
    raise ValueError("snapshot has no transition (range error)")


def thermometer_count(bits):
    """Ones in fdc; a bubble is counted, not rejected (bit i = start still leads after i+1 stages)."""
    b = [int(x) for x in bits]
    if len(b) != 16 or any(x not in (0, 1) for x in b):
        raise ValueError("fdc must be 16 bits")
    return sum(b)


def crossings(t, v, level, rising):
    """Times where v crosses level in the given direction (linear interpolation)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape:
        raise ValueError("waveform missing")
    s = v - level
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def first_after(times, t0):
    later = times[times > t0]
    if later.size == 0:
        raise ValueError(f"no crossing after {t0:.4e} s")
    return later[0]


def follow_edge(t, waves, level, t_start):
    """Crossing times of one edge followed along a chain of nodes (each node's first crossing
    after the previous node's), either direction. waves: list of arrays in path order."""
    out = []
    t_prev = t_start
    for v in waves:
        both = np.sort(np.concatenate([crossings(t, v, level, True), crossings(t, v, level, False)]))
        t_prev = first_after(both, t_prev)
        out.append(t_prev)
    return np.array(out)


def tap_delay(tap_times, taps):
    """Mean tap interval: least-squares slope of crossing time against tap position."""
    pos = np.array([tap_position(k) for k in taps], dtype=float)
    tt = np.asarray(tap_times, dtype=float)
    if tt.size != pos.size or tt.size < 2 or np.any(np.diff(tt) <= 0):
        raise ValueError("tap crossing times must increase along the path")
    return np.polyfit(pos, tt, 1)[0]


def vernier_lsb(start_times, stop_times):
    """LSB = mean start stage delay minus mean stop stage delay over the same stages."""
    a = np.asarray(start_times, dtype=float)
    b = np.asarray(stop_times, dtype=float)
    if a.size != b.size or a.size < 2 or np.any(np.diff(a) <= 0) or np.any(np.diff(b) <= 0):
        raise ValueError("stage times must increase along each chain")
    n = a.size - 1
    lsb = (a[-1] - a[0]) / n - (b[-1] - b[0]) / n
    if lsb <= 0:
        raise ValueError(f"start stages not slower than stop stages (LSB {lsb:.3e} s)")
    return lsb


def reading_to_delay(p, count, t_tap, lsb):
    """Lead of the newest fb edge over REF: coarse part from the tap, fine part from the Vernier."""
    if t_tap <= 0 or lsb <= 0:
        raise ValueError("units must be positive")
    return tap_position(p) * t_tap + count * lsb


def worst_error(measured, true):
    """Errors after removing their mean (the offset that RESIDUE removes in the loop).
    Returns (offset, worst |error|)."""
    m = np.asarray(measured, dtype=float)
    r = np.asarray(true, dtype=float)
    if m.size != r.size or m.size < 2 or not np.all(np.isfinite(m)) or not np.all(np.isfinite(r)):
        raise ValueError("need the same number (>= 2) of measured and true delays")
    e = m - r
    off = e.mean()
    return off, np.max(np.abs(e - off))
