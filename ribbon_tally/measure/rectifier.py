# ------------------------------------------------------------------
# rectifier.py   rectifier bench measurements
# ------------------------------------------------------------------
#
# From the discharged state the output does not ramp at a constant rate.
# The biased devices also conduct backwards as the output rises, so it
# charges along an exponential. The slope is therefore given at the start
# of charging, from that curve fitted to whole-cycle averages of the
# output after the first third of the run, together with its decay rate.

import argparse
import math
import os
import sys
from bisect import bisect_right
from pathlib import Path

RF_HZ = 900e6
PERIOD = 1 / RF_HZ
COLUMNS = ("time", "output", "pump1", "pump10")

MINIMUM_CYCLES = 90
SETTLE_LIMIT_PCT = 2.0
CONVERGENCE_LIMIT_PCT = 2.0

# Decay rates tried before the fine search, in units of 1 / (window end)
RATE_STEPS = (-4, -2, -1, -0.5, -0.25, 0, 0.25, 0.5, 1, 2, 4, 8, 16)
GOLDEN = (math.sqrt(5) - 1) / 2


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------

def power_tag(dbm):
    text = f"{abs(dbm):g}".replace(".", "p")
    return f"m{text}dbm" if dbm < 0 else f"{text}dbm"


def read_waveform(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing, so ngspice wrote no waveform for this run")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = tuple(lines[0].split())
    if names != COLUMNS:
        raise MeasureError(f"{path} has the header '{' '.join(names)}', not '{' '.join(COLUMNS)}'")

    columns = [[] for _ in COLUMNS]
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}, line {number}, cannot be read: '{line.strip()[:60]}'")
        for column, value in zip(columns, values):
            column.append(value)

    time = columns[0]
    if len(time) < 2 or time[0] != 0:
        raise MeasureError(f"{path} does not start at t = 0")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path} has a time that does not increase")
    return dict(zip(COLUMNS, columns))


def cycle_averages(time, values, cycles):
    """The mean of a piecewise-linear waveform over each RF cycle from t = 0."""
    integral = [0.0]
    for index in range(1, len(time)):
        integral.append(integral[-1] + (time[index] - time[index - 1]) * (values[index] + values[index - 1]) / 2)

    def area(moment):
        index = min(max(bisect_right(time, moment) - 1, 0), len(time) - 2)
        fraction = (moment - time[index]) / (time[index + 1] - time[index])
        value = values[index] + fraction * (values[index + 1] - values[index])
        return integral[index] + (moment - time[index]) * (values[index] + value) / 2

    edges = [area(cycle * PERIOD) for cycle in range(cycles + 1)]
    return [(later - earlier) / PERIOD for earlier, later in zip(edges, edges[1:])]


# ------------------------------------------------------------------
# Charging curve
# ------------------------------------------------------------------

def charging_curve(times, values, rate):
    """Offset and initial slope of values = offset + slope * (1 - exp(-rate t)) / rate, and the residual."""
    shapes = [moment if rate == 0 else -math.expm1(-rate * moment) / rate for moment in times]
    mean_shape = sum(shapes) / len(shapes)
    mean_value = sum(values) / len(values)
    spread = sum((shape - mean_shape) ** 2 for shape in shapes)
    slope = sum((shape - mean_shape) * (value - mean_value) for shape, value in zip(shapes, values)) / spread
    offset = mean_value - slope * mean_shape
    residual = sum((value - offset - slope * shape) ** 2 for shape, value in zip(shapes, values))
    return slope, offset, residual


def fit_charging(times, values):
    """Initial slope (V/s) and decay rate (1/s) of the charging curve through the points."""
    end = times[-1]
    rates = [step / end for step in RATE_STEPS]
    residuals = [charging_curve(times, values, rate)[2] for rate in rates]
    best = residuals.index(min(residuals))
    if best in (0, len(rates) - 1):
        raise MeasureError(f"the output does not follow one charging curve between {times[0] * 1e9:.0f} ns "
                           f"and {end * 1e9:.0f} ns")

    # golden-section search between the neighbours of the best rate
    low, high = rates[best - 1], rates[best + 1]
    inner_low, inner_high = high - GOLDEN * (high - low), low + GOLDEN * (high - low)
    residual_low = charging_curve(times, values, inner_low)[2]
    residual_high = charging_curve(times, values, inner_high)[2]
    for _ in range(60):
        if residual_low < residual_high:
            high, inner_high, residual_high = inner_high, inner_low, residual_low
            inner_low = high - GOLDEN * (high - low)
            residual_low = charging_curve(times, values, inner_low)[2]
        else:
            low, inner_low, residual_low = inner_low, inner_high, residual_high
            inner_high = low + GOLDEN * (high - low)
            residual_high = charging_curve(times, values, inner_high)[2]

    rate = (low + high) / 2
    return charging_curve(times, values, rate)[0], rate


def settled_slope(averages):
    """Slope at the start of charging and its decay rate, from the output's cycle averages.

    The first third of the run is left for the pump nodes to settle. The
    rest is split in two windows, and each must extrapolate to the same
    initial slope within SETTLE_LIMIT_PCT before both are fitted together.
    A settling term much slower than the run looks like the charging curve
    itself and passes, so the deck's cycle count must outlast the settling.
    """
    cycles = len(averages)
    if cycles < MINIMUM_CYCLES:
        raise MeasureError(f"the run has {cycles} RF cycles, fewer than the {MINIMUM_CYCLES} that the settling rule needs")
    times = [(cycle + 0.5) * PERIOD for cycle in range(cycles)]
    start = cycles // 3
    middle = start + (cycles - start) // 2

    early, _ = fit_charging(times[start:middle], averages[start:middle])
    late, _ = fit_charging(times[middle:], averages[middle:])
    if difference_pct(early, late) > SETTLE_LIMIT_PCT:
        raise MeasureError(f"the output has not settled: cycles {start} to {middle} give {early:.4g} V/s and cycles "
                           f"{middle} to {cycles} give {late:.4g} V/s, more than {SETTLE_LIMIT_PCT:g}% apart")
    return fit_charging(times[start:], averages[start:])


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def difference_pct(first, second):
    """The larger of the two relative differences, in percent. Infinite for a zero slope."""
    if first == 0 or second == 0:
        return math.inf
    return 100 * max(abs(first / second - 1), abs(second / first - 1))


def converged(slope_a, slope_b, limit_pct=CONVERGENCE_LIMIT_PCT):
    """Both ratios of the slopes are held to the limit, so their order does not matter."""
    return difference_pct(slope_a, slope_b) <= limit_pct


def convergence_pct(slope_normal, slope_tight):
    if slope_normal == 0 or not math.isfinite(slope_normal) or not math.isfinite(slope_tight):
        raise MeasureError(f"no convergence figure from the slopes {slope_normal:g} V/s and {slope_tight:g} V/s")
    return 100 * abs(slope_tight / slope_normal - 1)


def measure(path, cycles):
    """Slope, decay rate and pump-node DC of one run, keyed by figure name less the power."""
    waveform = read_waveform(path)
    covered = waveform["time"][-1] / PERIOD
    if covered < cycles * (1 - 1e-9):
        raise MeasureError(f"{path} ends after {covered:.1f} RF cycles, not {cycles}")

    averages = {name: cycle_averages(waveform["time"], waveform[name], cycles) for name in COLUMNS[1:]}
    slope, rate = settled_slope(averages["output"])
    late = averages["pump1"][cycles // 3:], averages["pump10"][cycles // 3:]
    return {
        "slope_{}":          slope,
        "decay_{}_per_us":   rate * 1e-6,
        "pump1_dc_{}_mv":    sum(late[0]) / len(late[0]) * 1e3,
        "pump10_dc_{}_mv":   sum(late[1]) / len(late[1]) * 1e3,
    }


def figures(folder, powers, cycles):
    found = {}
    for dbm in powers:
        tag = power_tag(dbm)
        for name, value in measure(Path(folder) / f"rectifier_{tag}.txt", cycles).items():
            found[name.format(tag)] = value
    return found


def convergence_figures(folder, dbm, cycles):
    tag = power_tag(dbm)
    normal = measure(Path(folder) / f"rectifier_{tag}_normal.txt", cycles)["slope_{}"]
    tight = measure(Path(folder) / f"rectifier_{tag}_tight.txt", cycles)["slope_{}"]
    return {
        f"slope_{tag}_normal":  normal,
        f"slope_{tag}_tight":   tight,
        "convergence_pct":      convergence_pct(normal, tight),
    }


# ------------------------------------------------------------------
# Post
# ------------------------------------------------------------------

def post(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ribbon_tally.measure.rectifier",
                                     description="Print the rectifier bench figures from the waveforms of a run.")
    parser.add_argument("powers", nargs="+", type=float, help="input powers in dBm, as the deck ran them")
    parser.add_argument("--cycles", type=int, required=True, help="RF cycles that each run covers")
    parser.add_argument("--convergence", action="store_true", help="compare the normal and the tight run of one power")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", ""), help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.folder:
            raise MeasureError("SIGNOFF_DIR is not set and no --folder was given, so the run folder is unknown")
        if arguments.convergence and len(arguments.powers) != 1:
            raise MeasureError("the convergence check takes one power")
        if arguments.convergence:
            found = convergence_figures(arguments.folder, arguments.powers[0], arguments.cycles)
        else:
            found = figures(arguments.folder, arguments.powers, arguments.cycles)
    except MeasureError as error:
        print(f"rectifier bench: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(post())
