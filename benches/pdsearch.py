"""Flip-point search for the window detector bench."""
import bisect
import copy
import math


class Pending(Exception):
    """The next probe needs a reading that has not landed yet."""


def _finite(*values):
    return all(isinstance(value, (int, float)) and math.isfinite(value) for value in values)


def level_to_bit(volts, vdd):
    """Logic value of a settled output; a level between 30 % and 70 % of vdd raises."""
    bit = classify(volts, vdd)
    if bit is None:
        raise ValueError(f"output not settled: {volts:.3f} V at vdd {vdd} V")
    return bit


def classify(volts, vdd):
    """1 above 70 % of vdd, 0 below 30 %, None between: a decision still resolving."""
    if not (_finite(volts, vdd) and vdd > 0):
        raise ValueError(f"bad level {volts} V or vdd {vdd} V")
    if volts > 0.7 * vdd:
        return 1
    if volts < 0.3 * vdd:
        return 0
    return None


def value_at(times, values, at):
    """Waveform value at time at, by linear interpolation; at must lie inside the record."""
    if len(times) < 2 or len(times) != len(values):
        raise ValueError("a waveform needs equal lists of at least two times and values")
    if not (_finite(at) and times[0] <= at <= times[-1]):
        raise ValueError(f"time {at} lies outside the record ({times[0]}, {times[-1]})")
    high = min(max(bisect.bisect_right(times, at), 1), len(times) - 1)
    t0, t1, v0, v1 = times[high - 1], times[high], values[high - 1], values[high]
    if t1 == t0:
        return float(v1)
    return float(v0 + (v1 - v0) * (at - t0) / (t1 - t0))


def crossing_after(times, values, level, after, rising=True):
    """First time after `after` at which the waveform crosses level in the given sense."""
    if len(times) < 2 or len(times) != len(values):
        raise ValueError("a waveform needs equal lists of at least two times and values")
    if not _finite(level, after):
        raise ValueError(f"bad level {level} or time {after}")
    for index in range(max(bisect.bisect_right(times, after), 1), len(times)):
        v0, v1 = values[index - 1], values[index]
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            t0, t1 = times[index - 1], times[index]
            crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if crossing > after:
                return float(crossing)
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


def bracket(skews, bits, tolerance=0.0):
    """(last skew reading 0, first skew reading 1) for an output rising with skew.

    Probes may come in any order. A flop right at its flip may resolve either
    way: a 1 below a 0 by at most tolerance widens the bracket to hold both.
    Raises when the input is empty, of unequal length, not 0/1, not monotonic
    beyond tolerance, or when the flip lies outside the probes.
    """
    if len(skews) == 0 or len(skews) != len(bits):
        raise ValueError("bracket needs equal, non-empty lists of skews and bits")
    pairs = sorted(zip(skews, bits))
    for skew, bit in pairs:
        if bit not in (0, 1) or not _finite(skew):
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


def resolution(low, high, unsettled):
    """Uncertainty of a flip: the bracket, or half of it when an unresolved probe splits it."""
    if not high > low:
        raise ValueError(f"bad bracket ({low}, {high})")
    if any(low < skew < high for skew in unsettled):
        return 0.5 * (high - low)
    return high - low


class FlipSearch:
    """Probes for one output's flip, placed one at a time from the readings so far.

    The first probe goes to the prior; while every reading agrees, each next
    probe steps on in the same direction by a step that doubles, and once both
    levels are seen each probe halves the bracket. A reading between the levels
    (a decision still resolving) counts as lying at the flip.
    """

    def __init__(self, name, prior, step, target, reach, tolerance=0.0, max_probes=12):
        if not (_finite(prior, step, target, reach, tolerance) and step > 0 and target > 0 and reach > abs(prior)):
            raise ValueError(f"{name}: bad search settings")
        self.name, self.prior, self.step, self.target = name, prior, step, target
        self.reach, self.tolerance, self.max_probes = reach, tolerance, max_probes
        self.skews, self.bits, self.unsettled = [], [], []
        self.pending = None

    def add(self, skew, bit):
        """Record the reading of a probe: 0, 1 or None (unresolved)."""
        if not _finite(skew) or bit not in (0, 1, None):
            raise ValueError(f"{self.name}: bad reading ({skew}, {bit})")
        if bit is None:
            self.unsettled.append(skew)
        else:
            self.skews.append(skew)
            self.bits.append(bit)
        self.pending = None

    def bracket(self):
        """(low, high) around the flip, or None while every settled reading agrees."""
        if 0 in self.bits and 1 in self.bits:
            return bracket(self.skews, self.bits, self.tolerance)
        return None

    def width(self):
        found = self.bracket()
        return math.inf if found is None else resolution(*found, self.unsettled)

    def done(self):
        return self.width() <= self.target + 1e-9

    def flip(self):
        """Middle of the final bracket."""
        if not self.done():
            raise ValueError(f"{self.name}: flip not resolved to {self.target} ps "
                             f"(bracket {self.bracket()}, {len(self.skews) + len(self.unsettled)} probes)")
        low, high = self.bracket()
        return 0.5 * (low + high)

    def propose(self):
        """Skew of the next probe from the readings so far; raises Pending while a probe is unread."""
        if self.pending is not None:
            raise Pending(self.name)
        count = len(self.skews) + len(self.unsettled)
        if count >= self.max_probes:
            raise ValueError(f"{self.name}: no {self.target} ps bracket after {count} probes "
                             f"(bracket {self.bracket()})")
        found = self.bracket()
        if found is None:
            return self._step_out(count)
        low, high = found
        cuts = sorted([low, high] + [skew for skew in self.unsettled if low < skew < high])
        _, a, b = max((b - a, a, b) for a, b in zip(cuts[:-1], cuts[1:]))
        return 0.5 * (a + b)

    def next(self):
        """propose(), and mark that probe as unread."""
        self.pending = self.propose()
        return self.pending

    def outcomes(self):
        """Skews the next probe may take, whatever the unread probe reads; empty once it is sure to end."""
        if self.pending is None:
            return [] if self.done() else [self.propose()]
        found = []
        for bit in (0, 1, None):
            trial = copy.deepcopy(self)
            trial.add(self.pending, bit)
            try:
                if not trial.done():
                    found.append(trial.propose())
            except ValueError:
                pass          # that reading would end the search with an error of its own
        return found

    def _step_out(self, count):
        if count == 0:
            return self.prior
        probed = self.skews + self.unsettled
        if not self.skews:
            # only unresolved readings: the flip lies among them; look either side
            return min(probed) - self.target if len(self.unsettled) % 2 else max(probed) + self.target
        rising = self.bits[0] == 0          # every reading 0: the flip lies above
        edge = max(self.skews) if rising else min(self.skews)
        if abs(edge) >= self.reach:
            side = "above" if rising else "below"
            raise ValueError(f"{self.name}: flip {side} the search range (every probe to {edge:.1f} ps reads "
                             f"{self.bits[0]})")
        beyond = sum(1 for skew in self.skews if (skew > self.prior if rising else skew < self.prior))
        skew = edge + (1 if rising else -1) * self.step * 2 ** beyond
        return max(-self.reach, min(self.reach, skew))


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
        if not _finite(value):
            raise ValueError(f"bad flip {value}")
    return 0.5 * (early_flip + late_flip), late_flip - early_flip


def _check_sweep(delays):
    """Raise unless delays is a sweep of at least two finite delays."""
    if len(delays) < 2:
        raise ValueError("a step needs at least two delays")
    for value in delays:
        if not _finite(value):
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
        if not _finite(clock, fall):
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
