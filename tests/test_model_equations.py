# ------------------------------------------------------------------
# test_model_equations.py   rectifier equations against direct averages
# ------------------------------------------------------------------

import inspect
import math

import numpy as np
import pytest
import sympy as sp
from scipy.optimize import brentq

from ribbon_tally.model import equations as eq

PHASES = 2 * np.pi * np.arange(64) / 64
SLOPE_FACTOR = 1.3
THERMAL = eq.thermal_voltage(300.15)
PER_DB_SQUARE = math.log(10) / 20
PER_DB_SINUSOID = math.log(10) / 10


def cycle_average(function):
    """Trapezoid over 64 phases, spectrally exact for these periodic laws."""
    return np.mean(function(np.cos(PHASES)))


def symmetric_law(gate, source, drain, slope_factor, thermal, drain_factor=0.0):
    gate_factor, source_factor = 1 / (slope_factor * thermal), 1 / thermal
    return np.exp(gate_factor * gate) * (np.exp(-source_factor * source + drain_factor * drain)
                                         - np.exp(-source_factor * drain + drain_factor * source))


def solved_stage(amplitude, first_share, second_share, slope_factor, thermal, drain_factor=0.0,
                 gate_bias=0.2, input_voltage=0.0, output_voltage=0.0):
    """Pump DC and stage current from both devices averaged over the cycle."""

    def currents(pump):
        first = cycle_average(lambda swing: symmetric_law(gate_bias + input_voltage + first_share * amplitude * swing,
                                                          pump + amplitude * swing, input_voltage,
                                                          slope_factor, thermal, drain_factor))
        second = cycle_average(lambda swing: symmetric_law(gate_bias + pump + second_share * amplitude * swing,
                                                           output_voltage, pump + amplitude * swing,
                                                           slope_factor, thermal, drain_factor))
        return first, second

    pump = brentq(lambda pump: np.subtract(*currents(pump)), input_voltage - 0.1, input_voltage + 0.1,
                  xtol=1e-16, rtol=1e-14)
    return pump - input_voltage, currents(pump)[0]


# ------------------------------------------------------------------
# Square wave
# ------------------------------------------------------------------

def test_paper_slope_is_ln10_over_20():
    assert sp.simplify(eq.paper_slope_expression() - sp.log(10) / 20) == 0
    assert sp.simplify(sp.limit(eq.square_wave_slope_expression(), eq.V_A, 0) - sp.log(10) / 20) == 0
    assert eq.square_wave_slope_per_db(1e-6, SLOPE_FACTOR, THERMAL) == pytest.approx(PER_DB_SQUARE, rel=1e-4)


def test_equation_3_drops_reverse_leakage_and_is_square_law_with_it():
    exact = eq.square_wave_average_expression().subs(eq.V_O, 0)
    dropped = eq.square_wave_current_expression() * eq.square_wave_neglected_factor_expression()
    assert sp.simplify(exact - dropped) == 0

    leading = sp.series(exact, eq.V_A, 0, 3).removeO()
    assert sp.simplify(leading - eq.I_ST * (eq.k * eq.V_A) ** 2 / (2 * eq.eta * eq.V_t**2)) == 0


def test_equation_6_intercept():
    log_time = eq.log_rectifier_time_expression()
    intercept = log_time.subs(eq.P, 0)
    expected = (sp.log(2 * eq.C * eq.V_sw * eq.eta * eq.V_t / (eq.I_S * eq.k * eq.k_stage))
                + eq.V_TH / (eq.eta * eq.V_t) - sp.log(2 * eq.R_in / 1000) / 2)
    assert sp.simplify(sp.expand_log(intercept - expected, force=True)) == 0


# ------------------------------------------------------------------
# Sinusoid
# ------------------------------------------------------------------

def test_sinusoid_is_square_law_at_small_signal():
    series = eq.sinusoid_series_expression(order=3)
    expected = (eq.I_ST * sp.exp(eq.V_b / (eq.eta * eq.V_t)) * (eq.V_A / eq.V_t) ** 2
                * (eq.k_g / eq.eta - sp.Rational(1, 2)) / 2)
    assert sp.simplify(series - expected) == 0
    assert sp.simplify(sp.limit(eq.sinusoid_slope_expression(), eq.V_A, 0) - sp.log(10) / 10) == 0


def test_local_slope_rises_from_ln10_over_10():
    amplitudes = np.array([1e-7, 0.3, 1.0, 3.0]) * SLOPE_FACTOR * THERMAL
    slopes = eq.local_slope_per_db(amplitudes, SLOPE_FACTOR, THERMAL)
    assert slopes[0] == pytest.approx(PER_DB_SINUSOID, rel=1e-9)
    assert np.all(np.diff(slopes) > 0)
    assert eq.local_slope_per_db(0.0, SLOPE_FACTOR, THERMAL) == pytest.approx(PER_DB_SINUSOID)


@pytest.mark.parametrize("gate_bias, gate_share, output_voltage", [(0.0, 1.0, 0.0), (0.25, 0.9, 0.01)])
def test_bessel_average_matches_cycle_average(gate_bias, gate_share, output_voltage):
    amplitude = 3 * SLOPE_FACTOR * THERMAL
    specific = 1e-12

    def law(swing):
        gate_source = gate_bias + gate_share * amplitude * swing - output_voltage
        drain_source = amplitude * swing - output_voltage
        return specific * np.exp(gate_source / (SLOPE_FACTOR * THERMAL)) * -np.expm1(-drain_source / THERMAL)

    found = eq.sinusoid_current(amplitude, SLOPE_FACTOR, THERMAL, specific, gate_bias, gate_share, output_voltage)
    assert found == pytest.approx(cycle_average(law), rel=1e-9)


def test_symmetric_average_matches_cycle_average():
    voltages = dict(gate=0.3, source=0.02, drain=0.05)
    swings = dict(gate_amplitude=0.05, source_amplitude=0.08, drain_amplitude=0.01)
    drain_factor = 2.0

    def law(swing):
        return 1e-12 * symmetric_law(voltages["gate"] + swings["gate_amplitude"] * swing,
                                     voltages["source"] + swings["source_amplitude"] * swing,
                                     voltages["drain"] + swings["drain_amplitude"] * swing,
                                     SLOPE_FACTOR, THERMAL, drain_factor)

    found = eq.symmetric_average_current(**voltages, **swings, slope_factor=SLOPE_FACTOR, thermal_voltage=THERMAL,
                                         specific_current=1e-12, drain_factor=drain_factor)
    assert found == pytest.approx(cycle_average(law), rel=1e-9)


# ------------------------------------------------------------------
# Doubler stage
# ------------------------------------------------------------------

def test_stage_textbook_limits():
    current = eq.textbook_limit(eq.stage_current_expression().subs({eq.V_i: 0, eq.V_o: 0}))
    expected = eq.I_0 * sp.exp(eq.V_b / (eq.n * eq.V_t)) * (eq.a / eq.V_t) ** 2 * (eq.k_2 - eq.k_1) / (4 * eq.n)
    assert sp.simplify(current - expected) == 0
    voltage = eq.textbook_limit(eq.open_circuit_expression())
    assert sp.simplify(voltage - eq.a**2 * (eq.k_2 - eq.k_1) / (2 * eq.n * eq.V_t)) == 0


@pytest.mark.parametrize("first_share, second_share, slope_factor, drain_factor, input_voltage, step", [
    (0.0, 1.0,  1.3, 0.0, 0.0,  0.0),
    (0.05, 0.9, 1.5, 2.0, 0.0,  0.0),
    (0.0, 0.95, 1.3, 1.0, 0.1,  0.0),
    (0.0, 1.0,  1.3, 0.0, 0.0,  0.5),
])
def test_stage_against_solved_pump(first_share, second_share, slope_factor, drain_factor, input_voltage, step):
    amplitude = 0.2 * THERMAL
    shares = dict(first_share=first_share, second_share=second_share, slope_factor=slope_factor,
                  thermal_voltage=THERMAL, drain_factor=drain_factor)
    output_voltage = input_voltage + step * eq.open_circuit_voltage(amplitude, **shares)
    offset, current = solved_stage(amplitude, first_share, second_share, slope_factor, THERMAL, drain_factor,
                                   input_voltage=input_voltage, output_voltage=output_voltage)

    voltages = dict(input_voltage=input_voltage, output_voltage=output_voltage)
    assert eq.pump_offset(amplitude, **shares, **voltages) == pytest.approx(offset, rel=0.02)
    found = eq.stage_current(amplitude, **shares, specific_current=1.0, gate_bias=0.2, **voltages)
    assert found == pytest.approx(current, rel=0.02)


def test_open_circuit_against_solved_pump():
    amplitude = 0.2 * THERMAL
    solved = brentq(lambda output: solved_stage(amplitude, 0.0, 1.0, SLOPE_FACTOR, THERMAL,
                                                output_voltage=output)[1], -0.01, 0.01, xtol=1e-15)
    assert eq.open_circuit_voltage(amplitude, 0.0, 1.0, SLOPE_FACTOR, THERMAL) == pytest.approx(solved, rel=0.02)


@pytest.mark.parametrize("first_share, second_share", [(0.6, 0.4), (0.4, 0.6)])
def test_stage_current_sign_follows_shares(first_share, second_share):
    amplitude = 0.2 * THERMAL
    found = eq.stage_current(amplitude, first_share, second_share, SLOPE_FACTOR, THERMAL, 1.0)
    solved = solved_stage(amplitude, first_share, second_share, SLOPE_FACTOR, THERMAL)[1]
    assert np.sign(found) == np.sign(solved) == np.sign(second_share - first_share)


# ------------------------------------------------------------------
# Temperature
# ------------------------------------------------------------------

def test_replica_bias_tracks_reference_over_square_thermal_voltage():
    reference_temperature, coefficient, ratio = 300.15, -2e-4, 0.5
    rates = []
    for temperature in (233.15, 358.15):
        thermal = eq.thermal_voltage(temperature)
        specific = 1e-7 * math.exp(-(0.4 - 1e-3 * (temperature - reference_temperature)) / (SLOPE_FACTOR * thermal))
        reference = SLOPE_FACTOR * thermal * math.log(8) / (37e6 * (1 + coefficient * (temperature - 300.15)))
        bias = eq.replica_gate_bias(ratio * reference, SLOPE_FACTOR, thermal, specific)
        found = eq.stage_current(0.01, 0.0, 1.0, SLOPE_FACTOR, thermal, specific, gate_bias=bias)
        rates.append((found, reference / thermal**2))
    (cold, cold_closed), (hot, hot_closed) = rates
    assert hot / cold == pytest.approx(hot_closed / cold_closed, rel=1e-12)

    shift = eq.replica_bias_shift_db(233.15, 358.15, 0.25, coefficient, reference_temperature)
    assert shift == pytest.approx(math.log(hot / cold) / 0.25, rel=1e-12)

    drift = eq.replica_bias_drift_expression()
    closed = sp.diff(sp.log(eq.reference_current_expression() / eq.thermal_voltage_expression() ** 2), eq.T)
    assert sp.simplify(drift - closed) == 0
    assert not drift.has(eq.V_TH0, eq.kappa)


def test_fixed_bias_shift_against_stage_current():
    settings = dict(gate_bias=0.25, threshold=0.4, threshold_coefficient=-1e-3, slope_factor=SLOPE_FACTOR)
    currents = []
    for temperature in (233.15, 358.15):
        thermal = eq.thermal_voltage(temperature)
        threshold = settings["threshold"] + settings["threshold_coefficient"] * (temperature - 300.15)
        specific = 1e-7 * math.exp(-threshold / (SLOPE_FACTOR * thermal))
        currents.append(eq.stage_current(0.01, 0.0, 1.0, SLOPE_FACTOR, thermal, specific, gate_bias=0.25))
    shift = eq.fixed_bias_shift_db(233.15, 358.15, 0.25, **settings)
    assert shift == pytest.approx(math.log(currents[1] / currents[0]) / 0.25, rel=1e-12)


# ------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------

VALID = {
    eq.thermal_voltage:            dict(temperature=300.0),
    eq.input_power_dbm:            dict(amplitude=0.01, input_resistance=50.0),
    eq.input_amplitude:            dict(power_dbm=-25.0, input_resistance=50.0),
    eq.square_wave_current:        dict(amplitude=0.01, slope_factor=1.3, thermal_voltage=THERMAL,
                                        specific_current=1e-12),
    eq.paper_square_wave_current:  dict(amplitude=0.01, slope_factor=1.3, thermal_voltage=THERMAL,
                                        specific_current=1e-12),
    eq.rectifier_time:             dict(amplitude=0.01, capacitance=2e-13, switching_voltage=1e-3,
                                        slope_factor=1.3, thermal_voltage=THERMAL, specific_current=1e-12,
                                        stage_factor=8.0),
    eq.square_wave_slope_per_db:   dict(amplitude=0.01, slope_factor=1.3, thermal_voltage=THERMAL),
    eq.sinusoid_current:           dict(amplitude=0.01, slope_factor=1.3, thermal_voltage=THERMAL,
                                        specific_current=1e-12),
    eq.local_slope_per_db:         dict(amplitude=0.01, slope_factor=1.3, thermal_voltage=THERMAL),
    eq.symmetric_average_current:  dict(gate=0.3, source=0.0, drain=0.01, gate_amplitude=0.01,
                                        source_amplitude=0.01, drain_amplitude=0.0, slope_factor=1.3,
                                        thermal_voltage=THERMAL, specific_current=1e-12),
    eq.pump_offset:                dict(amplitude=0.01, first_share=0.0, second_share=1.0, slope_factor=1.3,
                                        thermal_voltage=THERMAL),
    eq.stage_current:              dict(amplitude=0.01, first_share=0.0, second_share=1.0, slope_factor=1.3,
                                        thermal_voltage=THERMAL, specific_current=1e-12),
    eq.open_circuit_voltage:       dict(amplitude=0.01, first_share=0.0, second_share=1.0, slope_factor=1.3,
                                        thermal_voltage=THERMAL),
    eq.replica_gate_bias:          dict(current=1e-9, slope_factor=1.3, thermal_voltage=THERMAL,
                                        specific_current=1e-7),
    eq.fixed_bias_shift_db:        dict(first_temperature=233.15, second_temperature=358.15, slope_per_db=0.25,
                                        gate_bias=0.25, threshold=0.4, threshold_coefficient=-1e-3,
                                        slope_factor=1.3),
    eq.replica_bias_shift_db:      dict(first_temperature=233.15, second_temperature=358.15, slope_per_db=0.25,
                                        resistor_coefficient=-2e-4),
}

GARBLES = {
    "amplitude":          (-1e-6,),
    "gate_amplitude":     (-1e-6,),
    "thermal_voltage":    (0.0, -THERMAL),
    "temperature":        (0.0, -1.0),
    "first_temperature":  (0.0,),
    "slope_factor":       (0.999,),
    "first_share":        (-0.01, 1.01),
    "slope_per_db":       (0.0,),
}


def garbled_cases():
    for helper, valid in VALID.items():
        assert set(valid) <= set(inspect.signature(helper).parameters)
        for name in valid:
            for value in (math.nan, "0.1") + GARBLES.get(name, ()):
                yield pytest.param(helper, {**valid, name: value}, id=f"{helper.__name__}-{name}-{value}")


@pytest.mark.parametrize("helper, arguments", list(garbled_cases()))
def test_garbled_input_raises(helper, arguments):
    with pytest.raises(ValueError):
        helper(**arguments)


@pytest.mark.parametrize("helper, valid", list(VALID.items()), ids=lambda item: getattr(item, "__name__", ""))
def test_valid_input_at_the_limits_passes(helper, valid):
    edges = {"amplitude": 0.0, "slope_factor": 1.0, "first_share": 1.0}
    assert not np.any(np.isnan(helper(**{**valid, **{name: edges[name] for name in valid if name in edges}})))
