# ------------------------------------------------------------------
# equations.py   rectifier current and slope equations
# ------------------------------------------------------------------

import math
from functools import lru_cache

import numpy as np
import sympy as sp
from scipy import constants, special
from sympy.codegen.rewriting import optimize, optims_c99


# ------------------------------------------------------------------
# Symbols
# ------------------------------------------------------------------

theta   = sp.Symbol("theta", real=True)
t       = sp.Symbol("t", nonnegative=True)
T_RF    = sp.Symbol("T_RF", positive=True)

V_A     = sp.Symbol("V_A", positive=True)
V_O     = sp.Symbol("V_O", real=True)
V_GS    = sp.Symbol("V_GS", real=True)
V_DS    = sp.Symbol("V_DS", real=True)
V_TH    = sp.Symbol("V_TH", real=True)
V_t     = sp.Symbol("V_t", positive=True)
eta     = sp.Symbol("eta", positive=True)
I_S     = sp.Symbol("I_S", positive=True)
I_ST    = sp.Symbol("I_ST", positive=True)
k       = sp.Symbol("k", positive=True)
k_stage = sp.Symbol("k'", positive=True)
C       = sp.Symbol("C", positive=True)
V       = sp.Symbol("V", real=True)
V_sw    = sp.Symbol("V_sw", positive=True)
t_stage = sp.Symbol("t_stage", positive=True)
R_in    = sp.Symbol("R_in", positive=True)
P       = sp.Symbol("P", real=True)

V_b     = sp.Symbol("V_b", real=True)
k_g     = sp.Symbol("k_g", nonnegative=True)

I_0     = sp.Symbol("I_0", positive=True)
g       = sp.Symbol("g", positive=True)
s       = sp.Symbol("s", positive=True)
d       = sp.Symbol("d", nonnegative=True)
V_G     = sp.Symbol("V_G", real=True)
V_S     = sp.Symbol("V_S", real=True)
V_D     = sp.Symbol("V_D", real=True)
a_G     = sp.Symbol("a_G", nonnegative=True)
a_S     = sp.Symbol("a_S", nonnegative=True)
a_D     = sp.Symbol("a_D", nonnegative=True)
a       = sp.Symbol("a", positive=True)
V_i     = sp.Symbol("V_i", real=True)
V_p     = sp.Symbol("V_p", real=True)
V_o     = sp.Symbol("V_o", real=True)
k_1     = sp.Symbol("k_1", nonnegative=True)
k_2     = sp.Symbol("k_2", nonnegative=True)
n       = sp.Symbol("n", positive=True)

T       = sp.Symbol("T", positive=True)
T_0     = sp.Symbol("T_0", positive=True)
k_B     = sp.Symbol("k_B", positive=True)
q       = sp.Symbol("q", positive=True)
V_TH0   = sp.Symbol("V_TH0", real=True)
kappa   = sp.Symbol("kappa", real=True)
K       = sp.Symbol("K", positive=True)
R_0     = sp.Symbol("R_0", positive=True)
rho     = sp.Symbol("rho", real=True)
M       = sp.Symbol("M", positive=True)
I_ref   = sp.Symbol("I_ref", positive=True)

MILLIWATT = sp.Rational(1, 1000)

# Equal power: a square wave of k V_A carries the power of a sinusoid of V_A
SQUARE_SCALE = 1 / math.sqrt(2)

ROOM_TEMPERATURE = 300.15
BOLTZMANN_PER_CHARGE = constants.k / constants.e


# ------------------------------------------------------------------
# Shared steps
# ------------------------------------------------------------------

def cycle_mean(expression):
    """Mean over theta of a sum of exponentials each linear in cos(theta).

    The mean over one period of exp(u cos(theta)) is the modified Bessel
    function I0(u), so each term keeps its DC part and gains I0 of its
    swing in the exponent.
    """
    mean = sp.S.Zero
    for term in sp.Add.make_args(sp.expand(expression, power_exp=False)):
        factor, varying = term.as_independent(theta, as_Add=False)
        varying = sp.powsimp(varying, combine="exp")
        if varying == 1:
            mean += term
            continue
        if not isinstance(varying, sp.exp):
            raise ValueError(f"{varying} is not an exponential of cos(theta)")
        exponent = sp.expand(varying.args[0])
        swing = exponent.coeff(sp.cos(theta))
        rest = sp.expand(exponent - swing * sp.cos(theta))
        if rest.has(theta) or swing.has(theta):
            raise ValueError(f"{exponent} is not linear in cos(theta)")
        mean += factor * sp.exp(rest) * sp.besseli(0, swing)
    return mean


def input_power_expression():
    """Paper, section III-A: P_in in dBm for a peak amplitude V_A into R_in."""
    return 10 * sp.log(V_A**2 / (2 * R_in * MILLIWATT), 10)


def slope_per_db_expression(current):
    """d ln(current) / dP_in, the slope of ln N (or -ln t_rect) per dB."""
    return sp.simplify(sp.diff(sp.log(current), V_A) / sp.diff(input_power_expression(), V_A))


# ------------------------------------------------------------------
# Square wave, paper section III-A
# ------------------------------------------------------------------

def paper_law_expression(gate_source=V_GS, drain_source=V_DS):
    """Paper, equation 1."""
    return I_S * sp.exp((gate_source - V_TH) / (eta * V_t)) * (1 - sp.exp(-drain_source / V_t))


def threshold_scaling_expression():
    """I_ST of the paper, the saturation current at zero gate drive."""
    return I_S * sp.exp(-V_TH / (eta * V_t))


def _scaled_law(gate_source, drain_source):
    return I_ST * sp.exp(gate_source / (eta * V_t)) * (1 - sp.exp(-drain_source / V_t))


@lru_cache(maxsize=None)
def square_wave_average_expression():
    """Paper, equation 2 for a square wave of k V_A, before any limit.

    The device conducts forward with V_GS = V_DS = k V_A - V_O for half a
    period, and backwards with V_GS = 0 and V_DS = k V_A + V_O for the other.
    """
    forward = _scaled_law(k * V_A - V_O, k * V_A - V_O)
    reverse = _scaled_law(0, k * V_A + V_O)
    average = (sp.integrate(forward, (t, 0, T_RF / 2)) - sp.integrate(reverse, (t, T_RF / 2, T_RF))) / T_RF
    return sp.simplify(average)


def square_wave_neglected_factor_expression():
    """The factor that equation 3 sets to one, true only for k V_A >> V_t."""
    return 1 - sp.exp(-k * V_A / V_t)


@lru_cache(maxsize=None)
def square_wave_current_expression():
    """Paper, equation 3: the average at V_O = 0 without the reverse-leakage factor."""
    at_zero_output = square_wave_average_expression().subs(V_O, 0)
    return sp.simplify(at_zero_output / square_wave_neglected_factor_expression())


@lru_cache(maxsize=None)
def square_wave_taylor_expression():
    """Paper, equation 4."""
    return sp.series(square_wave_current_expression(), V_A, 0, 2).removeO()


@lru_cache(maxsize=None)
def stage_time_expression():
    """Paper, t_stage: C V_sw charged by the current of equation 4."""
    charge = sp.integrate(C, (V, 0, V_sw))
    delivered = sp.integrate(square_wave_taylor_expression(), (t, 0, t_stage))
    return sp.solve(sp.Eq(charge, delivered), t_stage)[0]


def rectifier_time_expression():
    """Paper, equation 5, with the stage factor k'."""
    return stage_time_expression() / k_stage


@lru_cache(maxsize=None)
def log_rectifier_time_expression():
    """Paper, equation 6: ln t_rect against P_in in dBm."""
    amplitude = sp.solve(sp.Eq(P, input_power_expression()), V_A)[0]
    time = rectifier_time_expression().subs(I_ST, threshold_scaling_expression()).subs(V_A, amplitude)
    return sp.expand(sp.expand_log(sp.log(time), force=True))


def paper_slope_expression():
    """A = -d ln(t_rect) / dP_in from equation 6."""
    return sp.simplify(-sp.diff(log_rectifier_time_expression(), P))


@lru_cache(maxsize=None)
def square_wave_slope_expression():
    """A at any V_A, from equation 3 charging at constant current."""
    return slope_per_db_expression(square_wave_current_expression())


# ------------------------------------------------------------------
# Sinusoid
# ------------------------------------------------------------------

@lru_cache(maxsize=None)
def sinusoid_current_expression():
    """Cycle average of equation 1 for an anode at V_A cos(theta).

    The gate sits V_b above the anode and carries the share k_g of its
    swing. The cathode is at V_O.
    """
    gate_source = V_b + k_g * V_A * sp.cos(theta) - V_O
    drain_source = V_A * sp.cos(theta) - V_O
    return sp.simplify(cycle_mean(_scaled_law(gate_source, drain_source)))


def diode_current_expression():
    """The diode-connected device, V_GS = V_DS = V_A cos(theta) - V_O."""
    return sinusoid_current_expression().subs({V_b: 0, k_g: 1})


def sinusoid_series_expression(order=4):
    """Small-signal expansion at V_O = 0, to V_A**(order - 1)."""
    expression = sinusoid_current_expression().subs(V_O, 0)
    return sp.expand(sp.series(expression, V_A, 0, order).removeO())


@lru_cache(maxsize=None)
def sinusoid_slope_expression():
    """Local slope of ln N per dB at V_O = 0 (V_b only scales the current)."""
    return slope_per_db_expression(sinusoid_current_expression().subs(V_O, 0))


# ------------------------------------------------------------------
# Bulk-referenced law and the doubler stage
# ------------------------------------------------------------------

def symmetric_law_expression(gate=V_G, source=V_S, drain=V_D):
    """Symmetric weak-inversion law, every voltage referred to the bulk."""
    return I_0 * sp.exp(g * gate) * (sp.exp(-s * source + d * drain) - sp.exp(-s * drain + d * source))


def symmetric_average_expression():
    """The law averaged with gate, source and drain swinging in phase."""
    swing = sp.cos(theta)
    return cycle_mean(symmetric_law_expression(V_G + a_G * swing, V_S + a_S * swing, V_D + a_D * swing))


def first_device_expression():
    """M1, stage input to pump node, averaged."""
    swing = a * sp.cos(theta)
    return cycle_mean(symmetric_law_expression(V_b + V_i + k_1 * swing, V_p + swing, V_i))


def second_device_expression():
    """M2, pump node to stage output, averaged."""
    swing = a * sp.cos(theta)
    return cycle_mean(symmetric_law_expression(V_b + V_p + k_2 * swing, V_o, V_p + swing))


@lru_cache(maxsize=None)
def _stage_second_order():
    """Both device currents to second order in a.

    The pump offset and the output step are of order a**2, so a scales
    with epsilon and both of them with epsilon**2.
    """
    epsilon = sp.Symbol("epsilon", positive=True)
    offset = sp.Symbol("delta", real=True)
    step = sp.Symbol("v", real=True)
    scaling = {a: epsilon * a, V_p: V_i + epsilon**2 * offset, V_o: V_i + epsilon**2 * step}

    currents = []
    for device in (first_device_expression(), second_device_expression()):
        expanded = sp.series(device.subs(scaling), epsilon, 0, 3).removeO()
        currents.append(sp.expand(sp.expand(expanded).coeff(epsilon, 2)))
    return currents, offset, step


@lru_cache(maxsize=None)
def pump_offset_expression():
    """V_p - V_i where the two averaged currents are equal."""
    (first, second), offset, step = _stage_second_order()
    found = sp.solve(sp.Eq(first, second), offset)[0]
    return sp.factor(found.subs(step, V_o - V_i))


@lru_cache(maxsize=None)
def stage_current_expression():
    """Current through the stage, to second order in a and first in V_o - V_i."""
    (first, second), offset, step = _stage_second_order()
    found = sp.solve(sp.Eq(first, second), offset)[0]
    current = sp.factor(sp.simplify(first.subs(offset, found)))
    return sp.powsimp(current.subs(step, V_o - V_i))


@lru_cache(maxsize=None)
def open_circuit_expression():
    """V_o - V_i at which the stage carries no current."""
    (first, second), offset, step = _stage_second_order()
    found = sp.solve([first, second], [offset, step], dict=True)[0]
    return sp.factor(found[step])


def textbook_limit(expression):
    """g = 1/(n V_t), s = 1/V_t and no drain-induced barrier lowering."""
    return sp.simplify(expression.subs({g: 1 / (n * V_t), s: 1 / V_t, d: 0}))


# ------------------------------------------------------------------
# Temperature
# ------------------------------------------------------------------

def thermal_voltage_expression():
    return k_B * T / q


def threshold_expression():
    return V_TH0 + kappa * (T - T_0)


def reference_current_expression():
    """PTAT reference, n V_t ln(K) / R(T) with a linear resistor coefficient."""
    return n * thermal_voltage_expression() * sp.log(K) / (R_0 * (1 + rho * (T - T_0)))


@lru_cache(maxsize=None)
def fixed_bias_current_expression():
    """Stage current against temperature with V_b held fixed."""
    current = textbook_limit(stage_current_expression().subs({V_i: 0, V_o: 0}))
    current = current.subs(I_0, I_S * sp.exp(-V_TH / (n * V_t)))
    return sp.powsimp(current.subs(V_TH, threshold_expression()).subs(V_t, thermal_voltage_expression()))


@lru_cache(maxsize=None)
def replica_bias_current_expression():
    """Stage current with V_b from a replica carrying M I_ref, I0 exp(g V_b) = M I_ref."""
    current = textbook_limit(stage_current_expression().subs({V_i: 0, V_o: 0}))
    current = current.subs(I_0, I_S * sp.exp(-V_TH / (n * V_t)))
    replica = sp.solve(sp.Eq(I_S * sp.exp((V_b - V_TH) / (n * V_t)), M * I_ref), V_b)[0]
    current = sp.simplify(current.subs(V_b, replica))
    current = current.subs(I_ref, reference_current_expression()).subs(V_t, thermal_voltage_expression())
    return sp.simplify(current)


def fixed_bias_drift_expression():
    """d ln(I_stage) / dT with V_b fixed."""
    return sp.simplify(sp.diff(sp.expand_log(sp.log(fixed_bias_current_expression()), force=True), T))


def replica_bias_drift_expression():
    """d ln(I_stage) / dT with V_b from the replica."""
    return sp.simplify(sp.diff(sp.expand_log(sp.log(replica_bias_current_expression()), force=True), T))


def _temperature_terms(current):
    terms = sp.Add.make_args(sp.expand(sp.expand_log(sp.log(current), force=True)))
    return sp.Add(*[term for term in terms if term.has(T)])


# ------------------------------------------------------------------
# Input guard
# ------------------------------------------------------------------

# Lower and upper bounds, each (value, inclusive); None leaves a side open
RULES = {
    "amplitude":             ((0.0, True),  None),
    "gate_amplitude":        ((0.0, True),  None),
    "source_amplitude":      ((0.0, True),  None),
    "drain_amplitude":       ((0.0, True),  None),
    "thermal_voltage":       ((0.0, False), None),
    "slope_factor":          ((1.0, True),  None),
    "drain_factor":          ((0.0, True),  None),
    "specific_current":      ((0.0, False), None),
    "current":               ((0.0, False), None),
    "input_resistance":      ((0.0, False), None),
    "capacitance":           ((0.0, False), None),
    "switching_voltage":     ((0.0, False), None),
    "stage_factor":          ((0.0, False), None),
    "square_scale":          ((0.0, False), (1.0, True)),
    "gate_share":            ((0.0, True),  (1.0, True)),
    "first_share":           ((0.0, True),  (1.0, True)),
    "second_share":          ((0.0, True),  (1.0, True)),
    "temperature":           ((0.0, False), None),
    "first_temperature":     ((0.0, False), None),
    "second_temperature":    ((0.0, False), None),
    "reference_temperature": ((0.0, False), None),
    "slope_per_db":          ((0.0, False), None),
    "power_dbm":             (None,         None),
    "gate_bias":             (None,         None),
    "gate":                  (None,         None),
    "source":                (None,         None),
    "drain":                 (None,         None),
    "input_voltage":         (None,         None),
    "output_voltage":        (None,         None),
    "threshold":             (None,         None),
    "threshold_coefficient": (None,         None),
    "resistor_coefficient":  (None,         None),
}


def check(**values):
    """Raise ValueError unless every value is finite and inside its bounds."""
    for name, value in values.items():
        lower, upper = RULES[name]
        if isinstance(value, (str, bytes)):
            raise ValueError(f"{name} is text, not a number: {value!r}")
        try:
            array = np.asarray(value, dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"{name} is not a number: {value!r}") from None
        if array.size == 0:
            raise ValueError(f"{name} is empty")
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name} must be finite, got {value!r}")
        if lower is not None:
            bound, inclusive = lower
            if not np.all(array >= bound if inclusive else array > bound):
                raise ValueError(f"{name} must be {'at least' if inclusive else 'above'} {bound:g}, got {value!r}")
        if upper is not None:
            bound, inclusive = upper
            if not np.all(array <= bound if inclusive else array < bound):
                raise ValueError(f"{name} must be {'at most' if inclusive else 'below'} {bound:g}, got {value!r}")


# ------------------------------------------------------------------
# Numeric forms
# ------------------------------------------------------------------

bessel_excess_function = sp.Function("bessel_excess")


def bessel_excess(value):
    """I0(x) - 1, kept accurate where I0(x) is close to one."""
    value = np.asarray(value, dtype=float)
    quarter_square = value**2 / 4
    term = np.ones_like(value)
    series = np.zeros_like(value)
    for order in range(1, 21):
        term = term * quarter_square / order**2
        series = series + term
    with np.errstate(over="ignore"):
        return np.where(np.abs(value) < 2, series, special.iv(0, value) - 1)


def _numeric(expression, arguments):
    # I0(x) - I0(y) loses every digit at small amplitudes, so the constant
    # parts of the two Bessel functions are cancelled before evaluation.
    expression = expression.replace(
        lambda part: isinstance(part, sp.besseli) and part.args[0] == 0,
        lambda part: 1 + bessel_excess_function(part.args[1]),
    )
    expression = optimize(expression, optims_c99)
    return sp.lambdify(arguments, expression, modules=[{"bessel_excess": bessel_excess}, "scipy", "numpy"])


def _factors(slope_factor, thermal_voltage):
    return 1 / (slope_factor * thermal_voltage), 1 / thermal_voltage


def _scalar(value):
    return float(value) if np.ndim(value) == 0 else value


def _fixed_bias_terms():
    terms = _temperature_terms(fixed_bias_current_expression())
    return terms.subs({k_B: BOLTZMANN_PER_CHARGE, q: 1})


def _replica_bias_terms():
    return _temperature_terms(replica_bias_current_expression()).subs({k_B: BOLTZMANN_PER_CHARGE, q: 1})


STAGE_ARGUMENTS = (a, k_1, k_2, g, s, d, V_i, V_o)

NUMERIC = {
    "square_wave_current":       (square_wave_average_expression, (V_A, eta, V_t, I_ST, k, V_O)),
    "paper_square_wave_current": (square_wave_current_expression, (V_A, eta, V_t, I_ST, k)),
    "square_wave_slope":         (square_wave_slope_expression,   (V_A, eta, V_t, k)),
    "rectifier_time":            (rectifier_time_expression,      (V_A, C, V_sw, eta, V_t, I_ST, k, k_stage)),
    "sinusoid_current":          (sinusoid_current_expression,    (V_A, eta, V_t, I_ST, V_b, k_g, V_O)),
    "sinusoid_slope":            (sinusoid_slope_expression,      (V_A, eta, V_t, k_g)),
    "symmetric_average":         (symmetric_average_expression,   (V_G, V_S, V_D, a_G, a_S, a_D, g, s, d, I_0)),
    "pump_offset":               (pump_offset_expression,         STAGE_ARGUMENTS),
    "stage_current":             (stage_current_expression,       STAGE_ARGUMENTS + (I_0, V_b)),
    "open_circuit":              (open_circuit_expression,        (a, k_1, k_2, g, s, d)),
    "fixed_bias_terms":          (_fixed_bias_terms,              (T, V_b, V_TH0, kappa, n, T_0)),
    "replica_bias_terms":        (_replica_bias_terms,            (T, rho, T_0)),
}


@lru_cache(maxsize=None)
def _compiled(name):
    build, arguments = NUMERIC[name]
    return _numeric(build(), arguments)


def _at_zero_amplitude(amplitude, values, limit):
    return _scalar(np.where(np.asarray(amplitude) == 0, limit, values))


# ------------------------------------------------------------------
# Numeric helpers
# ------------------------------------------------------------------

def thermal_voltage(temperature):
    check(temperature=temperature)
    return _scalar(BOLTZMANN_PER_CHARGE * np.asarray(temperature, dtype=float))


def input_power_dbm(amplitude, input_resistance):
    check(amplitude=amplitude, input_resistance=input_resistance)
    amplitude = np.asarray(amplitude, dtype=float)
    with np.errstate(divide="ignore"):
        return _scalar(10 * np.log10(amplitude**2 / (2 * input_resistance * 1e-3)))


def input_amplitude(power_dbm, input_resistance):
    check(power_dbm=power_dbm, input_resistance=input_resistance)
    return _scalar(np.sqrt(2 * input_resistance * 1e-3) * 10 ** (np.asarray(power_dbm, dtype=float) / 20))


def square_wave_current(amplitude, slope_factor, thermal_voltage, specific_current,
                        square_scale=SQUARE_SCALE, output_voltage=0.0):
    check(amplitude=amplitude, slope_factor=slope_factor, thermal_voltage=thermal_voltage,
          specific_current=specific_current, square_scale=square_scale, output_voltage=output_voltage)
    values = _compiled("square_wave_current")(amplitude, slope_factor, thermal_voltage,
                                              specific_current, square_scale, output_voltage)
    return _scalar(values)


def paper_square_wave_current(amplitude, slope_factor, thermal_voltage, specific_current,
                              square_scale=SQUARE_SCALE):
    check(amplitude=amplitude, slope_factor=slope_factor, thermal_voltage=thermal_voltage,
          specific_current=specific_current, square_scale=square_scale)
    values = _compiled("paper_square_wave_current")(amplitude, slope_factor, thermal_voltage,
                                                    specific_current, square_scale)
    return _scalar(values)


def rectifier_time(amplitude, capacitance, switching_voltage, slope_factor, thermal_voltage,
                   specific_current, stage_factor, square_scale=SQUARE_SCALE):
    check(amplitude=amplitude, capacitance=capacitance, switching_voltage=switching_voltage,
          slope_factor=slope_factor, thermal_voltage=thermal_voltage, specific_current=specific_current,
          stage_factor=stage_factor, square_scale=square_scale)
    with np.errstate(divide="ignore"):
        values = _compiled("rectifier_time")(np.asarray(amplitude, dtype=float), capacitance, switching_voltage,
                                             slope_factor, thermal_voltage, specific_current, square_scale,
                                             stage_factor)
    return _scalar(values)


def square_wave_slope_per_db(amplitude, slope_factor, thermal_voltage, square_scale=SQUARE_SCALE):
    check(amplitude=amplitude, slope_factor=slope_factor, thermal_voltage=thermal_voltage,
          square_scale=square_scale)
    with np.errstate(invalid="ignore", divide="ignore"):
        values = _compiled("square_wave_slope")(np.asarray(amplitude, dtype=float), slope_factor,
                                                thermal_voltage, square_scale)
    return _at_zero_amplitude(amplitude, values, math.log(10) / 20)


def sinusoid_current(amplitude, slope_factor, thermal_voltage, specific_current,
                     gate_bias=0.0, gate_share=1.0, output_voltage=0.0):
    check(amplitude=amplitude, slope_factor=slope_factor, thermal_voltage=thermal_voltage,
          specific_current=specific_current, gate_bias=gate_bias, gate_share=gate_share,
          output_voltage=output_voltage)
    values = _compiled("sinusoid_current")(np.asarray(amplitude, dtype=float), slope_factor, thermal_voltage,
                                           specific_current, gate_bias, gate_share, output_voltage)
    return _scalar(values)


def local_slope_per_db(amplitude, slope_factor, thermal_voltage, gate_share=1.0):
    check(amplitude=amplitude, slope_factor=slope_factor, thermal_voltage=thermal_voltage,
          gate_share=gate_share)
    with np.errstate(invalid="ignore", divide="ignore"):
        values = _compiled("sinusoid_slope")(np.asarray(amplitude, dtype=float), slope_factor,
                                             thermal_voltage, gate_share)
    return _at_zero_amplitude(amplitude, values, math.log(10) / 10)


def symmetric_average_current(gate, source, drain, gate_amplitude, source_amplitude, drain_amplitude,
                              slope_factor, thermal_voltage, specific_current, drain_factor=0.0):
    check(gate=gate, source=source, drain=drain, gate_amplitude=gate_amplitude,
          source_amplitude=source_amplitude, drain_amplitude=drain_amplitude, slope_factor=slope_factor,
          thermal_voltage=thermal_voltage, specific_current=specific_current, drain_factor=drain_factor)
    gate_factor, source_factor = _factors(slope_factor, thermal_voltage)
    values = _compiled("symmetric_average")(gate, source, drain, gate_amplitude, source_amplitude,
                                            drain_amplitude, gate_factor, source_factor, drain_factor,
                                            specific_current)
    return _scalar(values)


def pump_offset(amplitude, first_share, second_share, slope_factor, thermal_voltage,
                drain_factor=0.0, input_voltage=0.0, output_voltage=0.0):
    check(amplitude=amplitude, first_share=first_share, second_share=second_share,
          slope_factor=slope_factor, thermal_voltage=thermal_voltage, drain_factor=drain_factor,
          input_voltage=input_voltage, output_voltage=output_voltage)
    gate_factor, source_factor = _factors(slope_factor, thermal_voltage)
    values = _compiled("pump_offset")(np.asarray(amplitude, dtype=float), first_share, second_share,
                                      gate_factor, source_factor, drain_factor, input_voltage, output_voltage)
    return _scalar(values)


def stage_current(amplitude, first_share, second_share, slope_factor, thermal_voltage, specific_current,
                  gate_bias=0.0, drain_factor=0.0, input_voltage=0.0, output_voltage=0.0):
    check(amplitude=amplitude, first_share=first_share, second_share=second_share,
          slope_factor=slope_factor, thermal_voltage=thermal_voltage, specific_current=specific_current,
          gate_bias=gate_bias, drain_factor=drain_factor, input_voltage=input_voltage,
          output_voltage=output_voltage)
    gate_factor, source_factor = _factors(slope_factor, thermal_voltage)
    values = _compiled("stage_current")(np.asarray(amplitude, dtype=float), first_share, second_share,
                                        gate_factor, source_factor, drain_factor, input_voltage, output_voltage,
                                        specific_current, gate_bias)
    return _scalar(values)


def open_circuit_voltage(amplitude, first_share, second_share, slope_factor, thermal_voltage, drain_factor=0.0):
    check(amplitude=amplitude, first_share=first_share, second_share=second_share,
          slope_factor=slope_factor, thermal_voltage=thermal_voltage, drain_factor=drain_factor)
    gate_factor, source_factor = _factors(slope_factor, thermal_voltage)
    values = _compiled("open_circuit")(np.asarray(amplitude, dtype=float), first_share, second_share,
                                       gate_factor, source_factor, drain_factor)
    return _scalar(values)


def replica_gate_bias(current, slope_factor, thermal_voltage, specific_current):
    """V_b of a saturated diode-connected replica, from I0 exp(g V_b) = current.

    The replica's own factor 1 - exp(-V_b / V_t) is left out; at 0.2 V it
    is within 1e-3 of one.
    """
    check(current=current, slope_factor=slope_factor, thermal_voltage=thermal_voltage,
          specific_current=specific_current)
    return _scalar(slope_factor * thermal_voltage * np.log(np.asarray(current, dtype=float) / specific_current))


def fixed_bias_shift_db(first_temperature, second_temperature, slope_per_db, gate_bias, threshold,
                        threshold_coefficient, slope_factor, reference_temperature=ROOM_TEMPERATURE):
    """Change of ln N from the first temperature to the second, in dB of input, V_b fixed."""
    check(first_temperature=first_temperature, second_temperature=second_temperature,
          slope_per_db=slope_per_db, gate_bias=gate_bias, threshold=threshold,
          threshold_coefficient=threshold_coefficient, slope_factor=slope_factor,
          reference_temperature=reference_temperature)
    terms = _compiled("fixed_bias_terms")
    arguments = (gate_bias, threshold, threshold_coefficient, slope_factor, reference_temperature)
    change = terms(second_temperature, *arguments) - terms(first_temperature, *arguments)
    return _scalar(change / slope_per_db)


def replica_bias_shift_db(first_temperature, second_temperature, slope_per_db, resistor_coefficient,
                          reference_temperature=ROOM_TEMPERATURE):
    """Change of ln N from the first temperature to the second, in dB of input, V_b from the replica."""
    check(first_temperature=first_temperature, second_temperature=second_temperature,
          slope_per_db=slope_per_db, resistor_coefficient=resistor_coefficient,
          reference_temperature=reference_temperature)
    resistance = 1 + resistor_coefficient * (np.asarray([first_temperature, second_temperature], dtype=float)
                                             - reference_temperature)
    if np.any(resistance <= 0):
        raise ValueError(f"resistor_coefficient {resistor_coefficient!r} makes the resistance negative")
    terms = _compiled("replica_bias_terms")
    change = (terms(second_temperature, resistor_coefficient, reference_temperature)
              - terms(first_temperature, resistor_coefficient, reference_temperature))
    return _scalar(change / slope_per_db)
