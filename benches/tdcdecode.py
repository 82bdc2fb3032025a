"""The tdc bench's reading, formed from counts only with the controller's steps.

The rule is the acquisition arithmetic of the operation table (the RTL's sequencer and decoder
implement it): snapshot to N and INV in whole coarse steps; residue r1 to FT; CAL's r2 to K;
the trial carry's r3 to M; CORRECT's final CT and FT. Nothing here reads a waveform or a time.
"""

N_TAPS = 54
CT_MAX = 27
FT_MAX = 16
FT_RESET = 8
N_FDC = 32
FDC_ZERO = 16            # ones at zero skew (half-range offset)
K0 = 11                  # LSBs a fine step in eighths (CONFIG reset)
M0 = 8                   # fine steps a coarse step (CARRY reset)


class RangeError(ValueError):
    """The controller would set RANGE_ERR."""


def div(a, b):
    """a / b rounded to nearest, halves away from zero (integers only)."""
    if b == 0:
        raise ZeroDivisionError("div by zero")
    negative = (a < 0) != (b < 0)
    q, r = divmod(abs(a), abs(b))
    if 2 * r >= abs(b):
        q += 1
    return -q if negative else q


def clamp(value, low, high):
    return max(low, min(high, value))


def transitions(q):
    """(first, second) as the decoder finds them in the polarity-corrected snapshot q[0..53].

    first: the first tap i >= 1 where q[i] and q[i+1] both differ from q[0] (the newest edge
    has not passed them); second: the first tap after that where both agree with q[0] again
    (the previous, opposite edge's end). Single-tap bubbles are ignored; q[54] repeats q[53].
    None where not found."""
    q = [int(x) for x in q]
    if len(q) != N_TAPS or any(x not in (0, 1) for x in q):
        raise ValueError("snapshot must be 54 bits")
    padded = q + [q[-1]]
    polarity = q[0]
    first = second = None
    for i in range(1, N_TAPS):
        if first is None:
            if padded[i] != polarity and padded[i + 1] != polarity:
                first = i
        elif second is None and padded[i] == polarity and padded[i + 1] == polarity:
            second = i
    return first, second


def whole_steps(tap):
    """N from a transition tap: taps_before = tap - 1, N = (taps_before + 1) >> 1, clamped 0..27."""
    return clamp(tap >> 1, 0, CT_MAX)


def decode_snapshot(q, flip=False, previous_inv=0):
    """(N, INV) from the polarity-corrected snapshot q, the decoder's rule.

    Of the two solutions (newest edge: INV = not q[0]; previous edge: INV = q[0]) take one
    whose N lies in 2..25, the shorter where both do; after an end-of-range LOL (flip) the
    other polarity than previous_inv. No transition: RangeError."""
    first, second = transitions(q)
    if first is None:
        raise RangeError("snapshot has no transition")
    polarity = int(q[0])
    newest = (whole_steps(first), 1 - polarity)
    previous = (whole_steps(second), polarity) if second is not None else None

    def inside(n):
        return 2 <= n <= 25

    if flip and previous is not None and (1 - polarity) == previous_inv:
        return previous
    if flip and polarity == previous_inv:
        return newest
    if inside(newest[0]) or previous is None or not inside(previous[0]):
        return newest
    return previous


def settle_cycles(n):
    """SETTLE cycles after LOAD: N/2 + 5 REF periods from LOAD's edge, 8 periods a cycle."""
    periods = n // 2 + 5
    return -(-periods // 8) - 1


def count(fdc):
    """c = ones of the fine TDC's 32 flops (a bubble is counted)."""
    bits = [int(x) for x in fdc]
    if len(bits) != N_FDC or any(x not in (0, 1) for x in bits):
        raise ValueError(f"fdc must be {N_FDC} bits")
    return sum(bits)


def saturated(c):
    return c in (0, N_FDC)


def signed(c):
    """r = c - 16: LSBs by which FBR leads REF (> 0: more delay needed)."""
    if not 0 <= c <= N_FDC:
        raise ValueError(f"count {c} outside 0..{N_FDC}")
    return c - FDC_ZERO


def residue_move(c1):
    """FT after a first saturated residue: 16 if all ones, 0 if none; None when not saturated."""
    if c1 == N_FDC:
        return FT_MAX
    if c1 == 0:
        return 0
    return None


def fine(ft_base, r1, k0=K0):
    """FINE: FT = clamp(FT_base + div(8 r1, K0), 0, 16); returns (FT, moved1)."""
    ft = clamp(ft_base + div(8 * r1, k0), 0, FT_MAX)
    return ft, ft - ft_base


def calibrate_k(r1, r2, moved1, k0=K0):
    """CAL: K8 = div(8 (r1 - r2), moved1) where |moved1| >= 3; (K8, cal_err).

    Outside K0/2..2 K0, or over 31 (K's five bits), CAL_ERR and K0."""
    if abs(moved1) < 3:
        return k0, False
    k8 = div(8 * (r1 - r2), moved1)
    if k8 <= 0 or 2 * k8 < k0 or k8 > 2 * k0 or k8 > 31:
        return k0, True
    return k8, False


def trial_carry(ct, ft, m0=M0):
    """CARRY's trial: up (CT + 1, FT - M0) if FT >= 8, else down; the other way at an end.

    Returns (ct_after, ft_after, s, moved2)."""
    s = 1 if ft >= FT_RESET else -1
    if ct + s < 0 or ct + s > CT_MAX:
        s = -s
    ft_after = clamp(ft - s * m0, 0, FT_MAX)
    return ct + s, ft_after, s, ft_after - ft


def calibrate_m(r2, r3, k8, s, moved2, m0=M0):
    """M = s (div(8 (r2 - r3), K8) - moved2); outside M0/2..2 M0 or over FT's range 16:
    (M0, cal_err)."""
    m = s * (div(8 * (r2 - r3), k8) - moved2)
    if 2 * m < m0 or m > 2 * m0 or m > FT_MAX:
        return m0, True
    return m, False


def correct(ct, ft, r3, k8, m):
    """CORRECT: FT_t = FT + div(8 r3, K8); beyond 0..16 a carry at M; codes clamped."""
    ft_t = ft + div(8 * r3, k8)
    if ft_t > FT_MAX and ct < CT_MAX:
        ct, ft_t = ct + 1, ft_t - m
    elif ft_t < 0 and ct > 0:
        ct, ft_t = ct - 1, ft_t + m
    return clamp(ct, 0, CT_MAX), clamp(ft_t, 0, FT_MAX)
