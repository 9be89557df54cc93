# ------------------------------------------------------------------
# timing.py   toggle count, one-point trim and conformance error
# ------------------------------------------------------------------

import math
from bisect import bisect_left
from dataclasses import dataclass

import numpy as np
from scipy.signal import lfilter

from .ladder import ModelError

BURST           = 1e-3
CODES           = 32
CENTRE_CODE     = 16
SINGLE_CYCLES   = 20
BASELINE_SHARES = (0.0, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0)

# A trip that lands within this fraction of the burst end still counts,
# so that float rounding cannot drop a toggle that falls exactly on it.
TIME_TOLERANCE = 1e-12


class TrimError(ModelError):
    pass


def _positive(name, value, allow_zero=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} {value!r} is not a number")
    if value < 0 or (value == 0 and not allow_zero):
        raise ModelError(f"{name} {value!r} must be {'zero or ' if allow_zero else ''}positive")
    return float(value)


# ------------------------------------------------------------------
# Count
# ------------------------------------------------------------------

def toggle_count(first, period, burst=BURST):
    """Toggles in a burst: the first at t1, then one every period, each counted while it falls in the burst."""
    _positive("first toggle time", first, allow_zero=True)
    _positive("toggle period", period)
    _positive("burst", burst)
    if first > burst * (1 + TIME_TOLERANCE):
        return 0
    count = math.floor((burst - first) / period)
    if first + (count + 1) * period <= burst * (1 + TIME_TOLERANCE):
        count += 1
    elif first + count * period > burst * (1 + TIME_TOLERANCE):
        count -= 1
    return 1 + count


def ramp_charge_time(slope, trip, highpass):
    """Time for a ramp through the input high-pass to rise by the trip step: S tau (1 - exp(-t/tau)) = V_trip."""
    _positive("slope", slope, allow_zero=True)
    _positive("trip step", trip)
    _positive("high-pass time constant", highpass)
    ceiling = slope * highpass
    if ceiling <= trip:
        return math.inf
    return -highpass * math.log1p(-trip / ceiling)


# ------------------------------------------------------------------
# Comparator seen by the rectifier output
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Comparator:
    trip:         float
    dead_time:    float
    highpass:     float = 10e-3
    standby_pole: float = 5.5e-6
    burst:        float = BURST

    def __post_init__(self):
        _positive("trip step", self.trip)
        _positive("dead time", self.dead_time, allow_zero=True)
        _positive("high-pass time constant", self.highpass)
        _positive("standby pole", self.standby_pole, allow_zero=True)
        _positive("burst", self.burst)


def _first_order(values, step, tau, kind):
    """A one-pole high-pass or low-pass of a piecewise-linear waveform on a uniform grid, exact at the samples."""
    decay = math.exp(-step / tau)
    weight = tau / step * -math.expm1(-step / tau)
    if kind == "highpass":
        return lfilter([weight, -weight], [1.0, -decay], values, zi=[-weight * values[0]])[0]
    return lfilter([1 - weight, weight - decay], [1.0, -decay], values, zi=[weight * values[0]])[0]


def _crossing(times, values, level, start=0):
    """First time at or after index start where values reach level, linear between samples; inf if never."""
    above = values[start:] >= level
    if not above.any():
        return math.inf
    index = start + int(np.argmax(above))
    if index == 0:
        return float(times[0])
    low, high = values[index - 1], values[index]
    fraction = (level - low) / (high - low) if high > low else 1.0
    return float(times[index - 1] + fraction * (times[index] - times[index - 1]))


@dataclass
class BurstResult:
    count:  int
    first:  float
    period: float


def _curve(times, output, speed):
    """A charging curve checked and put on the burst's time axis."""
    times = np.asarray(times, dtype=float)
    output = np.asarray(output, dtype=float)
    if times.ndim != 1 or times.shape != output.shape or len(times) < 3:
        raise ModelError("the charging curve needs matching time and output arrays of three points or more")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(output)):
        raise ModelError("the charging curve holds a value that is not a number")
    if output[0] != 0:
        raise ModelError("the charging curve must start from the discharged output")
    step = times[1] - times[0]
    if times[0] != 0 or not step > 0 or not np.allclose(np.diff(times), step, rtol=1e-6, atol=0):
        raise ModelError("the charging curve must start at zero on a uniform grid")
    return times / speed, output, step / speed


class _Cycle:
    """One charging curve seen through the input high-pass, from a given baseline."""

    def __init__(self, times, output, step, comparator):
        self.times = times
        self.output = output
        self.comparator = comparator
        self.coupled = _first_order(output, step, comparator.highpass, "highpass")
        self.fall = np.exp(-times / comparator.highpass)
        self.decay_dead = math.exp(-comparator.dead_time / comparator.highpass)
        self.table = None

    def __call__(self, start_level):
        """Period and the baseline left for the next cycle, from the baseline at the start of this one."""
        trip = self.comparator.trip
        charge = _crossing(self.times, start_level * self.fall + self.coupled, trip)
        if not math.isfinite(charge):
            return math.inf, start_level
        after = (trip - float(np.interp(charge, self.times, self.output))) * self.decay_dead
        return charge + self.comparator.dead_time, after

    def tabulated(self, level):
        """The same, interpolated in a table over the baseline, since the baseline drifts slowly."""
        trip = self.comparator.trip
        levels = [-trip * share for share in BASELINE_SHARES]
        if self.table is None:
            self.table = [self(value) for value in levels]
        if level < levels[-1] or level > levels[0]:
            return self(level)
        index = bisect_left([-value for value in levels], -level)
        index = min(max(index, 1), len(levels) - 1)
        high, low = levels[index - 1], levels[index]
        (period_high, after_high), (period_low, after_low) = self.table[index - 1], self.table[index]
        if not (math.isfinite(period_high) and math.isfinite(period_low)):
            return self(level)
        fraction = (level - low) / (high - low)
        return (period_low + fraction * (period_high - period_low),
                after_low + fraction * (after_high - after_low))


def first_toggle(times, output, comparator, speed=1.0):
    """Time of the first toggle of a burst, through the standby pole, and the baseline that its discharge leaves."""
    times, output, step = _curve(times, output, speed)
    _positive("speed", speed)
    coupled = _first_order(output, step, comparator.highpass, "highpass")
    seen = coupled if comparator.standby_pole == 0 else _first_order(coupled, step, comparator.standby_pole, "lowpass")
    first = _crossing(times, seen, comparator.trip)
    if not math.isfinite(first):
        return first, 0.0
    deficit = float(np.interp(first, times, coupled) - np.interp(first, times, output))
    return first, deficit * math.exp(-comparator.dead_time / comparator.highpass)


def burst_count(times, output, comparator, speed=1.0, later=()):
    """Integer toggle count of a burst, from the rectifier's charging curve after each discharge.

    The curve runs from the discharged state on a uniform grid. speed scales
    its time axis, so one curve serves every bias that only scales the
    rectified current. The high-pass baseline is carried from cycle to
    cycle, and the first toggle comes through the standby pole. Every later
    cycle charges along the same curve, unless later gives the curves of
    the second cycle on, the last of which serves every cycle after it.
    """
    _positive("speed", speed)
    first, level = first_toggle(times, output, comparator, speed)
    if first > comparator.burst:
        return BurstResult(0, first, math.inf)
    cycles = [_Cycle(*_curve(curve_times, curve_output, speed), comparator)
              for curve_times, curve_output in (later or [(times, output)])]

    moment = first
    count = 1
    for cycle in cycles[:-1]:
        period, level = cycle(level)
        if not math.isfinite(period) or period > comparator.burst * (1 + TIME_TOLERANCE) - moment:
            return BurstResult(count, first, (moment - first) / (count - 1) if count > 1 else math.inf)
        moment += period
        count += 1

    steady = cycles[-1]
    while True:
        period, after = steady.tabulated(level)
        if not math.isfinite(period):
            break
        remaining = comparator.burst * (1 + TIME_TOLERANCE) - moment
        if period > remaining:
            break

        # The baseline moves little per cycle, so cycles are taken in groups
        # while many remain, and one by one near the burst end.
        group = max(1, int(remaining / period) // SINGLE_CYCLES)
        if group > 1:
            moment += group * period
            level += group * (after - level)
            count += group
        else:
            moment += period
            level = after
            count += 1
    mean_period = (moment - first) / (count - 1) if count > 1 else math.inf
    return BurstResult(count, first, mean_period)


# ------------------------------------------------------------------
# Trim and conformance
# ------------------------------------------------------------------

def trim_steps(centre_trip, ratio, codes=CODES, centre=CENTRE_CODE):
    """Trip step of each trim code, scaled by a fixed ratio per code around the centre code."""
    _positive("centre trip step", centre_trip)
    _positive("trim ratio", ratio)
    if ratio <= 1:
        raise ModelError(f"trim ratio {ratio!r} must exceed 1")
    return [centre_trip * ratio ** (code - centre) for code in range(codes)]


def _finite(powers, counts):
    for value in list(powers) + list(counts):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not math.isfinite(value):
            raise ModelError(f"power or count {value!r} is not a number")


def fit_line(powers, counts):
    """Least-squares slope and intercept of ln N against P."""
    if len(powers) != len(counts) or len(powers) < 2:
        raise ModelError("a line needs two or more powers, each with a count")
    _finite(powers, counts)
    if any(count < 1 for count in counts):
        bottom = min(counts)
        raise ModelError(f"a window with a count of {bottom} has no logarithm; every power needs a toggle")
    slope, intercept = np.polyfit(np.asarray(powers, float), np.log(np.asarray(counts, float)), 1)
    return float(slope), float(intercept)


def conformance_error(powers, counts, slope, intercept):
    """Largest distance of ln N from the datasheet line, in dB of input power."""
    if not slope > 0:
        raise ModelError(f"datasheet slope {slope!r} must be positive")
    if len(powers) != len(counts) or not powers:
        raise ModelError("every power needs a count")
    _finite(powers, counts)
    if any(count < 1 for count in counts):
        raise ModelError(f"the count at {powers[int(np.argmin(counts))]} dBm is {min(counts)}, below one toggle")
    return max(abs(math.log(count) - slope * power - intercept) / slope for power, count in zip(powers, counts))


def search_trim(count_at, centre_power, slope, intercept, codes=CODES):
    """Code whose count at the window centre lies closest to the datasheet line; an end code fails."""
    target = slope * centre_power + intercept
    misses = []
    for code in range(codes):
        count = count_at(code)
        _finite([], [count])
        misses.append(abs(math.log(count) - target) if count >= 1 else math.inf)

    # A tie goes to the code nearer the centre, so both ends are treated alike.
    best = min(range(codes), key=lambda code: (misses[code], abs(code - CENTRE_CODE)))
    if not math.isfinite(misses[best]):
        raise TrimError("no trim code gives a toggle at the window centre")
    if best in (0, codes - 1):
        raise TrimError(f"the trim search ends on end code {best}, so the trim range does not cover this corner")
    return best


def search_trim_falling(count_at, centre_power, slope, intercept, codes=CODES):
    """The code that search_trim finds, read from a few codes where the count falls with the code.

    The search halves the codes to the first one whose count lies on or
    below the line, and reads outward from it while the miss stays the
    least, so that ties go to the centre as in search_trim. A count seen to
    rise with the code sends the search back to search_trim.
    """
    target = slope * centre_power + intercept
    seen = {}

    def count(code):
        if code not in seen:
            seen[code] = count_at(code)
            _finite([], [seen[code]])
        return seen[code]

    def miss(code):
        value = count(code)
        return abs(math.log(value) - target) if value >= 1 else math.inf

    def below(code):
        value = count(code)
        return value < 1 or math.log(value) <= target

    low, high = 0, codes
    while low < high:
        middle = (low + high) // 2
        if below(middle):
            high = middle
        else:
            low = middle + 1
    near = [code for code in (low - 1, low) if 0 <= code < codes]
    least = min(miss(code) for code in near)
    if not math.isfinite(least):
        raise TrimError("no trim code gives a toggle at the window centre")
    tied = {code for code in near if miss(code) == least}
    for step in (-1, 1):
        code = min(tied) - 1 if step < 0 else max(tied) + 1
        while 0 <= code < codes and miss(code) == least:
            tied.add(code)
            code += step
    ordered = sorted(seen)
    if any(count(later) > count(earlier) for earlier, later in zip(ordered, ordered[1:])):
        return search_trim(count_at, centre_power, slope, intercept, codes)
    best = min(tied, key=lambda code: abs(code - CENTRE_CODE))
    if best in (0, codes - 1):
        raise TrimError(f"the trim search ends on end code {best}, so the trim range does not cover this corner")
    return best


def worst(errors):
    """Name and value of the largest error of a mapping."""
    if not errors:
        raise ModelError("no errors to compare")
    for name, value in errors.items():
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise ModelError(f"the error of {name} is {value!r}, not a number")
    name = max(errors, key=lambda key: errors[key])
    return name, errors[name]
