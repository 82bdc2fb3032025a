"""Flip-point search for the window detector bench.

Each output of the window detector reads 0 while fb is early and 1 once fb
is later than its flip point. The bench probes a set of skews per run, reads
one bit per probe, brackets the flip between the last 0 and the first 1, and
probes inside the bracket in the next run.
"""
import math
import re

MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def parse_measures(text, names):
    """Values of the named .meas results in ngspice output; a failed or missing one raises."""
    found = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if name not in names:
            continue
        if "failed" in line.lower():
            raise ValueError(f"measure {name} failed: {line.strip()}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"measure {name} unreadable: {line.strip()}") from None
        if not math.isfinite(value):
            raise ValueError(f"measure {name} not finite: {line.strip()}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"measures missing: {', '.join(missing[:5])}")
    return found


def level_to_bit(volts, vdd):
    """Logic value of a settled output; a level between 30 % and 70 % of vdd raises."""
    if not (vdd > 0 and math.isfinite(volts)):
        raise ValueError(f"bad level {volts} V or vdd {vdd} V")
    if volts > 0.7 * vdd:
        return 1
    if volts < 0.3 * vdd:
        return 0
    raise ValueError(f"output not settled: {volts:.3f} V at vdd {vdd} V")


def split_unsettled(skews, volts, vdd):
    """(skews, bits) of the settled probes and the skews of unsettled ones.

    A sampler decides slowly when its data crosses right at its aperture: such a
    probe lies at the flip and reads neither level when the bench reads it.
    A bad level or vdd raises, as in level_to_bit.
    """
    if len(skews) != len(volts):
        raise ValueError("unequal lists of skews and levels")
    settled, bits, unsettled = [], [], []
    for skew, level in zip(skews, volts):
        if not (vdd > 0 and math.isfinite(level) and math.isfinite(skew)):
            raise ValueError(f"bad probe ({skew}, {level}) or vdd {vdd}")
        if 0.3 * vdd <= level <= 0.7 * vdd:
            unsettled.append(skew)
        else:
            settled.append(skew)
            bits.append(level_to_bit(level, vdd))
    return settled, bits, unsettled


def bracket(skews, bits, tolerance=0.0):
    """(last skew reading 0, first skew reading 1) for an output rising with skew.

    Probes may come in any order. A flop right at its flip may resolve either
    way with the previous cycle's history: a 1 below a 0 by at most tolerance
    widens the bracket to hold both. Raises when the input is empty, of unequal
    length, not 0/1, not monotonic beyond tolerance, or when the flip lies
    outside the probes.
    """
    if len(skews) == 0 or len(skews) != len(bits):
        raise ValueError("bracket needs equal, non-empty lists of skews and bits")
    pairs = sorted(zip(skews, bits))
    for skew, bit in pairs:
        if bit not in (0, 1) or not math.isfinite(skew):
            raise ValueError(f"bad probe ({skew}, {bit})")
    ones = [skew for skew, bit in pairs if bit == 1]
    zeros = [skew for skew, bit in pairs if bit == 0]
    if not ones or not zeros:
        raise ValueError("flip not bracketed: every probe reads the same")
    low, high = max(zeros), min(ones)
    if low >= high:
        if low - high > tolerance or not tolerance >= 0:
            raise ValueError(f"not monotonic: 0 at {low} with 1 at {high}")
        # the flip lies among the mixed probes: from the probe below the first 1
        # to the probe above the last 0
        below = [skew for skew, _ in pairs if skew < high]
        above = [skew for skew, _ in pairs if skew > low]
        if not below or not above:
            raise ValueError("flip not bracketed: mixed probes at the end of the range")
        return max(below), min(above)
    return low, high


def probes_between(low, high, count):
    """count evenly spaced skews strictly inside (low, high)."""
    if not high > low or count < 1:
        raise ValueError(f"bad interval ({low}, {high}) or count {count}")
    step = (high - low) / (count + 1)
    return [low + step * (k + 1) for k in range(count)]


def flip_point(low, high):
    """Flip estimate: middle of the final bracket."""
    if not high > low:
        raise ValueError(f"bad bracket ({low}, {high})")
    return 0.5 * (low + high)


def window(early_flip, late_flip):
    """(centre, width) of a window from its two flips.

    early_flip: where the output that flips first (fl or cl, at -w/2) reads 1;
    late_flip: where the output that flips last (fe or ce, at +w/2) reads 1.
    The width keeps its sign: a closed window comes out negative.
    """
    for value in (early_flip, late_flip):
        if not math.isfinite(value):
            raise ValueError(f"bad flip {value}")
    return 0.5 * (early_flip + late_flip), late_flip - early_flip


def _check_sweep(delays):
    """Raise unless delays is a sweep of at least two finite delays."""
    if len(delays) < 2:
        raise ValueError("a step needs at least two delays")
    for value in delays:
        if not math.isfinite(value):
            raise ValueError(f"bad delay {value}")


def largest_step(delays):
    """Largest absolute difference between successive delays (a code sweep)."""
    _check_sweep(delays)
    return max(abs(b - a) for a, b in zip(delays[:-1], delays[1:]))


def mean_step(delays):
    """Span of a code sweep over its number of steps; raises unless the delay grows."""
    _check_sweep(delays)
    step = (delays[-1] - delays[0]) / (len(delays) - 1)
    if not step > 0:
        raise ValueError(f"delay does not grow with the code ({delays[0]} to {delays[-1]})")
    return step


def smallest_margin(clock_times, data_falls):
    """Worst time by which a data pulse has ended before the clock that must read it low.

    clock_times and data_falls pair up; a negative result means some clock met its data still high.
    """
    if len(clock_times) == 0 or len(clock_times) != len(data_falls):
        raise ValueError("margin needs equal, non-empty lists of clock and data times")
    margins = []
    for clock, fall in zip(clock_times, data_falls):
        if not (math.isfinite(clock) and math.isfinite(fall)):
            raise ValueError(f"bad time ({clock}, {fall})")
        margins.append(clock - fall)
    return min(margins)


def half_period_ok(early, late):
    """1 when every half-period probe reads the fourth pattern (fe, fl) = (1, 0), else 0.

    early: fe bits, late: fl bits, one a probe.
    """
    if len(early) == 0 or len(early) != len(late):
        raise ValueError("pattern needs equal, non-empty lists of fe and fl bits")
    for bit in list(early) + list(late):
        if bit not in (0, 1):
            raise ValueError(f"bad bit {bit}")
    return int(all(fe == 1 and fl == 0 for fe, fl in zip(early, late)))
