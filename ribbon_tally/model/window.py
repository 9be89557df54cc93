# ------------------------------------------------------------------
# window.py   conformance window study over temperature and process
# ------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from .ladder import PASSIVES, Ladder, ModelError, emf_amplitude
from .timing import (BURST, CENTRE_CODE, CODES, Comparator, burst_count, conformance_error, first_toggle, fit_line,
                     search_trim_falling, trim_steps, worst)

TYPICAL           = "tt"
LOCKED            = ("tt", "ss_cold", "ff_hot")
POWERS_PER_WINDOW = 5
CURVE_POINTS      = 20001
CURVE_HORIZON     = 40e-3
CURVE_CEILING     = 0.09
CONFORMANCE_LIMIT = 1.0

# Curves of cycles that start with the pump charge carried run to this
# multiple of the trip step, above the highest crossing that the input
# high-pass's baseline can ask for.
CARRY_HEADROOM = 2.5

# Six times the first stage's input-referred RMS noise at 27 C, scaled
# with temperature as kT/C noise is.
NOISE_FLOOR = 1.3e-3
NOISE_TEMP  = 300.15

# V_trip at the highest code must stay at or below this share of the
# ladder's open-circuit voltage at the bottom of the window.
OPEN_CIRCUIT_SHARE = 0.15
BOTTOM_COUNT       = 8

CHOSEN_BOTTOM = -29.0
CHOSEN_WIDTH  = 20.0

# The trim must cover the corners' spread of the rectifier's rate as the
# benches measure it, with two codes to spare at each end and tt on the
# centre code. These are S at -25 dBm over that at tt (Rectifier bench,
# section 3), 3.46 dB of input from the rectifier alone. One code moves
# ln N by the log of the trim ratio.
BENCH_RATE  = {"ss_cold": 235.3 / 336.4, "ff_hot": 537.4 / 336.4}
SPARE_CODES = 2

# Temperature coefficients on the kit's res_xhigh_po model card, which
# ngspice does not apply to a resistor whose value is an expression
CARD_TC1_BASE  = -1.47e-3
CARD_TC1_SHEET = -5e-7
CARD_TC2       = 2.7e-6
CARD_TNOM      = 25.0
CARD_SHEET     = {"tt": 2000.0, "hh": 2300.0, "ll": 1700.0}


# Defaults are the starting sizing that the window study chose
@dataclass(frozen=True)
class Design:
    replica_current: float = 0.5e-9
    trip:            float = 3.5e-3
    trim_ratio:      float = 1.045
    dead_time:       float = 100e-9
    dead_spread:     float = 0.3
    highpass:        float = 10e-3
    standby_pole:    float = 5.5e-6
    load_farad:      float = 48e-15
    coupling_share:  float = 0.95
    pump_reset:      bool = True


# ------------------------------------------------------------------
# Trim range
# ------------------------------------------------------------------

def bench_codes(ratio, rates=BENCH_RATE):
    """The trim code at which each benched corner would sit, with tt on the centre code."""
    if not ratio > 1:
        raise ModelError(f"trim ratio {ratio!r} must exceed 1")
    return {name: CENTRE_CODE + math.log(rate) / math.log(ratio) for name, rate in rates.items()}


def trim_shortfall(ratio, rates=BENCH_RATE):
    """Why the trim range does not cover the benches' corner spread, or an empty string when it does."""
    low, high = SPARE_CODES, CODES - 1 - SPARE_CODES
    for name, code in bench_codes(ratio, rates).items():
        if not low <= code <= high:
            return (f"the trim at {ratio:g} per code puts {name} on code {code:.1f}, outside codes {low} to {high} "
                    "that leave two to spare at each end")
    return ""


def least_trim_ratio(rates=BENCH_RATE, step=1e-3):
    """The smallest trim ratio on a grid of step that covers the benches' corner spread."""
    ratio = 1 + step
    while trim_shortfall(ratio, rates):
        ratio = round(ratio + step, 9)
    return ratio


# ------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Condition:
    name:      str
    law:       object
    reference: float
    coupling:  object = None

    @property
    def process_sign(self):
        return {"ss": 1, "tt": 0, "ff": -1}[self.law.process]

    @property
    def temperature_sign(self):
        return (self.law.temp < 0) - (self.law.temp > 50)

    def dead_factor(self, spread):
        """Slow or cold conditions lengthen the dead time, fast or hot ones shorten it."""
        return 1 + spread * (self.process_sign + self.temperature_sign) / 2

    def noise_floor(self, design):
        return NOISE_FLOOR * math.sqrt((self.law.temp + 273.15) / NOISE_TEMP) / design.coupling_share


def resistor_key(passives, temp):
    return f"ohm_{passives}_{temp:g}".replace("-", "m")


def card_drift(passives, temp):
    """Resistance over its 25 C value by the model card's tc1 and tc2."""
    tc1 = CARD_TC1_BASE + CARD_TC1_SHEET * CARD_SHEET[passives]
    step = temp - CARD_TNOM
    return 1 + tc1 * step + CARD_TC2 * step ** 2


def conditions(kit, resistor_drift=False, coupling=None):
    """Each condition of the kit law, with its reference current relative to the typical one and its coupling.

    The reference is PTAT over the resistor, I = n V_t ln(K) / R. The resistor
    is read at each condition's section and temperature. With resistor_drift
    the model card's temperature coefficients are applied on top. The
    coupling, the kit's schematic one unless another is given, is moved to
    the MIM plates of the condition's passive section.
    """
    if TYPICAL not in kit.laws:
        raise ModelError("the kit law has no typical condition")

    def ohms(law):
        key = resistor_key(PASSIVES[law.process], law.temp)
        if key not in kit.resistors:
            raise ModelError(f"the kit law has no resistance {key}")
        drift = card_drift(PASSIVES[law.process], law.temp) if resistor_drift else 1.0
        return kit.resistors[key] * drift

    base = kit.coupling if coupling is None else coupling
    typical = kit.laws[TYPICAL]
    found = {}
    for name, law in kit.laws.items():
        ratio = (law.thermal_voltage * law.slope_factor) / (typical.thermal_voltage * typical.slope_factor)
        moved = kit.corner_coupling(base, PASSIVES[law.process])
        found[name] = Condition(name, law, ratio * ohms(typical) / ohms(law), moved)
    return found


# ------------------------------------------------------------------
# Charging curves
# ------------------------------------------------------------------

class CurveBank:
    """Charging curves at each condition, power and gate bias, and the open-circuit voltage of each ladder."""

    def __init__(self, conditions, load_farad):
        self.conditions = conditions
        self.load_farad = load_farad
        self.curves = {}
        self.open = {}

    def ladder(self, law, gate=None):
        coupling = self.conditions[law.name].coupling
        return Ladder(law, coupling, law.reference_gate if gate is None else gate, load_farad=self.load_farad)

    def amplitude(self, law, power):
        return emf_amplitude(power) * self.conditions[law.name].coupling.pump_share

    def open_circuit(self, law, power):
        """The ladder's open-circuit output, which the gate bias does not move."""
        key = (law.name, power)
        if key not in self.open:
            self.open[key] = self.ladder(law).open_circuit(self.amplitude(law, power))
        return self.open[key]

    def curve(self, law, power, gate=None):
        key = (law.name, power, gate)
        if key not in self.curves:
            level = min(CURVE_CEILING, 0.9 * self.open_circuit(law, power))
            charged = self.ladder(law, gate).charge(self.amplitude(law, power), level, CURVE_HORIZON)
            self.curves[key] = charged.sample(CURVE_POINTS)
        return self.curves[key]

    def carried(self, law, power, gate, trip, dead_time, first_end):
        """Curves of the second cycle on when no reset empties the pump nodes."""
        ceiling = min(CURVE_CEILING, 0.9 * self.open_circuit(law, power), CARRY_HEADROOM * trip)
        if not trip < ceiling:
            return []
        return self.ladder(law, gate).carried(self.amplitude(law, power), trip, dead_time, ceiling, first_end, BURST,
                                              horizon=CURVE_HORIZON)


# ------------------------------------------------------------------
# One design over one window
# ------------------------------------------------------------------

@dataclass
class ConditionResult:
    code:          int = -1
    error_db:      float = math.inf
    counts:        list = field(default_factory=list)
    trip:          float = math.nan
    top_share:     float = math.nan
    noise_margin:  float = math.nan
    failure:       str = ""


@dataclass
class WindowResult:
    bottom:      float
    width:       float
    design:      Design
    slope:       float = math.nan
    intercept:   float = math.nan
    results:     dict = field(default_factory=dict)
    failures:    list = field(default_factory=list)

    @property
    def powers(self):
        return window_powers(self.bottom, self.width)

    @property
    def worst(self):
        return worst({name: result.error_db for name, result in self.results.items()})

    @property
    def bottom_count(self):
        counts = [result.counts[0] for result in self.results.values() if result.counts]
        return min(counts) if counts else 0

    @property
    def codes(self):
        return sorted(result.code for result in self.results.values() if result.code >= 0)

    @property
    def holds(self):
        return not self.failures and self.worst[1] <= CONFORMANCE_LIMIT


def window_powers(bottom, width, points=POWERS_PER_WINDOW):
    return [bottom + width * index / (points - 1) for index in range(points)]


class Evaluator:
    def __init__(self, kit, resistor_drift=False, coupling=None):
        self.kit = kit
        self.conditions = conditions(kit, resistor_drift, coupling)
        self.banks = {}
        self.counts = {}

    def bank(self, design):
        if design.load_farad not in self.banks:
            self.banks[design.load_farad] = CurveBank(self.conditions, design.load_farad)
        return self.banks[design.load_farad]

    def gate(self, condition, design):
        return condition.law.replica_gate(design.replica_current * condition.reference)

    def comparator(self, condition, design, trip):
        scale = 1 / condition.reference
        return Comparator(trip=trip,
                          dead_time=design.dead_time * condition.dead_factor(design.dead_spread),
                          highpass=design.highpass, standby_pole=design.standby_pole * scale)

    def count(self, condition, design, power, trip):
        """Toggles in a burst, with each pump node reset on dchg or, without the reset, its charge carried."""
        if design.pump_reset:
            return self._count(condition, design, power, trip)

        # Carried cycles cost a ladder run each, so their counts are kept.
        key = (condition.name, design, power, trip)
        if key not in self.counts:
            self.counts[key] = self._count(condition, design, power, trip)
        return self.counts[key]

    def _count(self, condition, design, power, trip):
        bank, gate = self.bank(design), self.gate(condition, design)
        times, output = bank.curve(condition.law, power, gate)
        comparator = self.comparator(condition, design, trip)
        later = []
        if not design.pump_reset:
            first, _ = first_toggle(times, output, comparator)
            if first <= comparator.burst:
                later = bank.carried(condition.law, power, gate, trip, comparator.dead_time, first)
                if not later:
                    raise ModelError(f"{condition.name}: a trip step of {trip * 1e3:.3g} mV leaves no room below "
                                     f"the curve's ceiling at {power:g} dBm")
        return burst_count(times, output, comparator, later=later)

    def evaluate(self, design, bottom, width, names=None):
        result = WindowResult(bottom, width, design)
        shortfall = trim_shortfall(design.trim_ratio)
        if shortfall:
            result.failures.append(f"trim: {shortfall}")
        powers = result.powers
        steps = trim_steps(design.trip, design.trim_ratio)
        typical = self.conditions[TYPICAL]
        counts = []
        try:
            counts = [self.count(typical, design, power, design.trip).count for power in powers]
            result.slope, result.intercept = fit_line(powers, counts)
        except ModelError as error:
            result.failures.append(f"{TYPICAL}: {error}")
            result.results[TYPICAL] = ConditionResult(counts=counts, failure=str(error))
            return result
        centre = powers[len(powers) // 2]
        for name in names or self.conditions:
            found = ConditionResult()
            result.results[name] = found
            try:
                self.judge(name, design, result, steps, centre, found)
            except ModelError as error:
                found.failure = str(error)
                result.failures.append(f"{name}: {error}")
                continue
            result.failures += broken_rules(name, found)
        return result

    def judge(self, name, design, result, steps, centre, found):
        """Trim code, counts and error of one condition, filled into found."""
        condition = self.conditions[name]
        cache = {}

        def count_at(code):
            if code not in cache:
                cache[code] = self.count(condition, design, centre, steps[code]).count
            return cache[code]

        found.code = (CENTRE_CODE if name == TYPICAL
                      else search_trim_falling(count_at, centre, result.slope, result.intercept))
        found.trip = steps[found.code]
        found.counts = [self.count(condition, design, power, found.trip).count for power in result.powers]
        open_circuit = self.bank(design).open_circuit(condition.law, result.powers[0])
        found.top_share = steps[-1] / open_circuit
        found.noise_margin = steps[0] / condition.noise_floor(design)
        found.error_db = conformance_error(result.powers, found.counts, result.slope, result.intercept)


def broken_rules(name, found):
    """The sizing rules that one condition's result breaks."""
    broken = []
    if found.counts[0] < BOTTOM_COUNT:
        broken.append(f"{name}: {found.counts[0]} toggles at the bottom, fewer than {BOTTOM_COUNT}")
    if not found.top_share <= OPEN_CIRCUIT_SHARE:
        broken.append(f"{name}: the highest trip step is {found.top_share:.3f} of the open-circuit voltage "
                      f"at the bottom, above {OPEN_CIRCUIT_SHARE}")
    if not found.noise_margin >= 1:
        broken.append(f"{name}: the lowest trip step is below six times the noise")
    return broken
