# ------------------------------------------------------------------
# rectifier.py   rectifier bench measurements
# ------------------------------------------------------------------
#
# From the discharged state the output does not ramp at a constant rate.
# The biased devices also conduct backwards as the output rises, so it
# charges along an exponential. The slope is therefore given at the start
# of charging, from that curve fitted to whole-cycle averages of the
# output over the span read, together with its decay rate.

import argparse
import math
import os
import sys
from bisect import bisect_right
from pathlib import Path

import numpy as np

RF_HZ = 900e6
PERIOD = 1 / RF_HZ
COLUMNS = ("time", "output", "pump1", "gate1", "hold1", "pump10", "gate10", "hold9")

MINIMUM_CYCLES        = 90
SETTLE_LIMIT_PCT      = 2.0
CONVERGENCE_LIMIT_PCT = 2.0

# The bench starts its pump nodes warm, and the step that the start of the
# RF leaves on them is over within the first cycle. The span read therefore
# begins after a tenth of the run rather than a third, which leaves margin
# for slower corners and fits the charging curve closer to its start.
SPAN_START_SHARE = 0.1

# A stage's pump DC less the mean of its input and output may move between
# the halves of the span by a share of its level. Warm-started runs at tt
# move by 2 % to 5 %, and the model puts a run from the discharged state at
# about 78 %. The floor serves levels near zero and lies four times above
# the largest change of a drift when reltol and the step are halved (0.5 uV).
DRIFT_SHARE_PCT = 10.0
DRIFT_FLOOR     = 2e-6

# The hold nodes start discharged, so the output's first sample is held to this.
DISCHARGED_LIMIT = 1e-6

# Fewest solver samples per RF cycle for the 900 MHz fundamental
MINIMUM_POINTS_PER_CYCLE = 8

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
        absent = [name for name in COLUMNS if name not in names]
        detail = f", with no column {', '.join(absent)}" if absent else ""
        raise MeasureError(f"{path} has the header '{' '.join(names)}'{detail}, not '{' '.join(COLUMNS)}'")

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


def span_start(cycles):
    return int(cycles * SPAN_START_SHARE)


def mean(values):
    return sum(values) / len(values)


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


def settled_slope(averages, start):
    """Slope at the start of charging and its decay rate, from the output's cycle averages.

    The fit begins at cycle start. The span is split in two windows, and
    each must extrapolate to the same initial slope within SETTLE_LIMIT_PCT
    before both are fitted together. A settling term much slower than the
    run looks like the charging curve itself and passes, so the deck's
    cycle count must outlast the settling.
    """
    cycles = len(averages)
    if cycles < MINIMUM_CYCLES:
        raise MeasureError(f"the run has {cycles} RF cycles, fewer than the {MINIMUM_CYCLES} that the settling rule needs")
    times = [(cycle + 0.5) * PERIOD for cycle in range(cycles)]
    middle = start + (cycles - start) // 2

    early, _ = fit_charging(times[start:middle], averages[start:middle])
    late, _ = fit_charging(times[middle:], averages[middle:])
    if difference_pct(early, late) > SETTLE_LIMIT_PCT:
        raise MeasureError(f"the output has not settled: cycles {start} to {middle} give {early:.4g} V/s and cycles "
                           f"{middle} to {cycles} give {late:.4g} V/s, more than {SETTLE_LIMIT_PCT:g}% apart")
    return fit_charging(times[start:], averages[start:])


# ------------------------------------------------------------------
# Pump drift
# ------------------------------------------------------------------

def drift_bound(level):
    return max(DRIFT_SHARE_PCT / 100 * abs(level), DRIFT_FLOOR)


def pump_drift(stage, centred, start):
    """Level over the span and its move between the span's halves, of a stage's centred pump DC.

    centred holds cycle averages of the pump node less the mean of the
    stage's input and output, from t = 0. Once the pump has settled this
    stays constant while the outputs charge.
    """
    cycles = len(centred)
    middle = start + (cycles - start) // 2
    level = mean(centred[start:])
    drift = mean(centred[middle:]) - mean(centred[start:middle])
    bound = drift_bound(level)
    if abs(drift) > bound:
        raise MeasureError(f"the pump of stage {stage} drifts: its DC less the mean of its input and output moves by "
                           f"{drift * 1e6:+.4g} uV from cycles {start} to {middle} to cycles {middle} to {cycles}, "
                           f"more than the {bound * 1e6:.4g} uV allowed at its level of {level * 1e3:.4g} mV")
    return level, drift


# ------------------------------------------------------------------
# RF amplitudes
# ------------------------------------------------------------------

def fundamental(time, values, start, stop):
    """Amplitude of the 900 MHz fundamental over whole cycles start to stop, beside a DC and a linear trend.

    The fit takes the solver's own samples, each weighted by the time it
    stands for. Resampling the piecewise-linear waveform instead would read
    the swing 0.13 % low at fifty steps per cycle.
    """
    moments, samples = np.asarray(time), np.asarray(values)
    inside = (moments >= start * PERIOD) & (moments <= stop * PERIOD)
    moments, samples = moments[inside], samples[inside]
    if len(moments) < MINIMUM_POINTS_PER_CYCLE * (stop - start):
        raise MeasureError(f"cycles {start} to {stop} hold {len(moments)} samples, fewer than "
                           f"{MINIMUM_POINTS_PER_CYCLE} per cycle, too few for the RF swing")
    weights = np.sqrt(np.gradient(moments))
    phase = 2 * math.pi * RF_HZ * moments
    basis = np.column_stack((np.ones(len(moments)), moments - moments.mean(), np.cos(phase), np.sin(phase)))
    coefficients = np.linalg.lstsq(basis * weights[:, None], samples * weights, rcond=None)[0]
    return float(math.hypot(coefficients[2], coefficients[3]))


def share_pct(gate, pump, stage):
    if not pump > 0:
        raise MeasureError(f"the pump node of stage {stage} carries no RF swing, so its gate share is undefined")
    return 100 * gate / pump


def least_share(shares):
    if not shares or not all(math.isfinite(share) for share in shares):
        raise MeasureError(f"no least gate share from {shares}")
    return min(shares)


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


def read_run(path, cycles):
    waveform = read_waveform(path)
    time = waveform["time"]
    covered = time[-1] / PERIOD
    if covered < cycles * (1 - 1e-9):
        raise MeasureError(f"{path} ends after {covered:.1f} RF cycles, not {cycles}")
    if abs(waveform["output"][0]) > DISCHARGED_LIMIT:
        raise MeasureError(f"{path} starts with the output at {waveform['output'][0] * 1e3:.4g} mV, not discharged")
    averages = {name: cycle_averages(time, waveform[name], cycles) for name in COLUMNS[1:]}
    return waveform, averages, span_start(cycles)


def swings(waveform, averages, start, cycles):
    """RF swings, gate shares and gate DC over the span read, keyed by figure name less the power."""
    time = waveform["time"]
    swing = {name: fundamental(time, waveform[name], start, cycles) for name in ("pump1", "gate1", "pump10", "gate10")}
    return {
        "gate1_dc_{}_mv":          mean(averages["gate1"][start:]) * 1e3,
        "gate10_dc_{}_mv":         mean(averages["gate10"][start:]) * 1e3,
        "pump1_amplitude_{}_mv":   swing["pump1"] * 1e3,
        "gate1_amplitude_{}_mv":   swing["gate1"] * 1e3,
        "pump10_amplitude_{}_mv":  swing["pump10"] * 1e3,
        "gate10_amplitude_{}_mv":  swing["gate10"] * 1e3,
        "gate1_share_{}_pct":      share_pct(swing["gate1"], swing["pump1"], 1),
        "gate10_share_{}_pct":     share_pct(swing["gate10"], swing["pump10"], 10),
    }


def charging(averages, start):
    """Slope, decay and pump DC, keyed by figure name less the power; fails on an unsettled run."""
    slope, rate = settled_slope(averages["output"], start)

    # pump DC relative to the anode, and centred between input and output
    above1 = averages["pump1"]
    above10 = [pump - hold for pump, hold in zip(averages["pump10"], averages["hold9"])]
    centred1 = [pump - hold / 2 for pump, hold in zip(averages["pump1"], averages["hold1"])]
    centred10 = [pump - (hold + output) / 2
                 for pump, hold, output in zip(averages["pump10"], averages["hold9"], averages["output"])]
    level1, drift1 = pump_drift(1, centred1, start)
    level10, drift10 = pump_drift(10, centred10, start)
    return {
        "slope_{}":                slope,
        "decay_{}_per_us":         rate * 1e-6,
        "pump1_dc_{}_mv":          mean(above1[start:]) * 1e3,
        "pump10_dc_{}_mv":         mean(above10[start:]) * 1e3,
        "pump1_centre_{}_mv":      level1 * 1e3,
        "pump10_centre_{}_mv":     level10 * 1e3,
        "pump1_drift_{}_uv":       drift1 * 1e6,
        "pump10_drift_{}_uv":      drift10 * 1e6,
    }


def measure(path, cycles):
    """Every figure of one run, keyed by figure name less the power."""
    waveform, averages, start = read_run(path, cycles)
    return {**charging(averages, start), **swings(waveform, averages, start, cycles)}


def figures(folder, powers, cycles):
    """The figures of every run, and what could not be measured.

    A run whose output or pump has not settled gives no slope and no pump
    DC, which fails every row that reads them, while its swings and gate
    shares still stand.
    """
    found, shares, problems = {}, [], []
    for dbm in powers:
        tag = power_tag(dbm)
        waveform, averages, start = read_run(Path(folder) / f"rectifier_{tag}.txt", cycles)
        run = swings(waveform, averages, start, cycles)
        try:
            run.update(charging(averages, start))
        except MeasureError as error:
            problems.append(f"{dbm:g} dBm: {error}")
        shares += [run["gate1_share_{}_pct"], run["gate10_share_{}_pct"]]
        for name, value in run.items():
            found[name.format(tag)] = value
    found["gate_share_pct"] = least_share(shares)
    return found, problems


def convergence_figures(folder, powers, cycles):
    """Slope change with reltol, vntol and the maximum step halved, and the pump levels' change, at each power."""
    found = {}
    for dbm in powers:
        tag = power_tag(dbm)
        normal = measure(Path(folder) / f"rectifier_{tag}_normal.txt", cycles)
        tight = measure(Path(folder) / f"rectifier_{tag}_tight.txt", cycles)
        found[f"slope_{tag}_normal"] = normal["slope_{}"]
        found[f"slope_{tag}_tight"] = tight["slope_{}"]
        found[f"convergence_{tag}_pct"] = convergence_pct(normal["slope_{}"], tight["slope_{}"])
        found[f"pump_scatter_{tag}_uv"] = 1e3 * max(abs(tight[name] - normal[name])
                                                    for name in ("pump1_centre_{}_mv", "pump10_centre_{}_mv"))
    return found


# ------------------------------------------------------------------
# Post
# ------------------------------------------------------------------

def post(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ribbon_tally.measure.rectifier",
                                     description="Print the rectifier bench figures from the waveforms of a run.")
    parser.add_argument("powers", nargs="+", type=float, help="input powers in dBm, as the deck ran them")
    parser.add_argument("--cycles", type=int, required=True, help="RF cycles that each run covers")
    parser.add_argument("--convergence", action="store_true", help="compare the normal and the tight run of each power")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", ""), help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.folder:
            raise MeasureError("SIGNOFF_DIR is not set and no --folder was given, so the run folder is unknown")
        if arguments.convergence:
            found, problems = convergence_figures(arguments.folder, arguments.powers, arguments.cycles), []
        else:
            found, problems = figures(arguments.folder, arguments.powers, arguments.cycles)
    except MeasureError as error:
        print(f"rectifier bench: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    for problem in problems:
        print(f"rectifier bench: not measured at {problem}")
    return 0


if __name__ == "__main__":
    sys.exit(post())
