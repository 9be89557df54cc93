# ------------------------------------------------------------------
# test_model_timing.py   toggle count, trim search and window rules
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from ribbon_tally.model.ladder import ModelError
from ribbon_tally.model.timing import (BURST, Comparator, TrimError, _first_order, burst_count, conformance_error,
                                       first_toggle, fit_line, ramp_charge_time, search_trim, search_trim_falling,
                                       toggle_count, trim_steps, worst)
from ribbon_tally.model.window import ConditionResult, Design, WindowResult


# ------------------------------------------------------------------
# Count at a boundary
# ------------------------------------------------------------------

def test_count_on_an_integer_boundary():
    assert toggle_count(0.1e-3, 0.1e-3) == 10


def test_count_just_either_side_of_the_boundary():
    assert toggle_count(0.1e-3 * (1 + 1e-9), 0.1e-3) == 9
    assert toggle_count(0.1e-3 * (1 - 1e-9), 0.1e-3) == 10


def test_count_with_the_period_just_either_side():
    assert toggle_count(0.1e-3, 0.1e-3 * (1 + 1e-9)) == 9
    assert toggle_count(0.1e-3, 0.1e-3 * (1 - 1e-9)) == 10


def test_first_toggle_at_the_burst_end_counts_once():
    assert toggle_count(BURST, 1e-6) == 1
    assert toggle_count(BURST * (1 + 1e-9), 1e-6) == 0


@pytest.mark.parametrize("first, period", [(-1e-6, 1e-6), (1e-6, 0.0), (math.nan, 1e-6), ("1e-6", 1e-6)])
def test_count_refuses_garbled_times(first, period):
    with pytest.raises(ModelError):
        toggle_count(first, period)


# ------------------------------------------------------------------
# Ramp through the input high-pass
# ------------------------------------------------------------------

def test_ramp_charge_time_by_hand():
    # S = 1 V/s, tau = 10 ms, V_trip = 1 mV: t = -tau ln(1 - 0.1) = 1.0536 ms, not the 1 ms of a bare ramp
    assert ramp_charge_time(1.0, 1e-3, 10e-3) == pytest.approx(1.05361e-3, rel=1e-5)


def test_ramp_that_droops_below_the_trip_never_trips():
    assert ramp_charge_time(0.1 * (1 - 1e-6), 1e-3, 10e-3) == math.inf
    assert math.isfinite(ramp_charge_time(0.1 * (1 + 1e-6), 1e-3, 10e-3))


def ramp(slope, end=BURST, points=20001):
    times = np.linspace(0.0, end, points)
    return times, slope * times


def test_burst_of_a_ramp_matches_the_closed_count():
    times, output = ramp(1000.0)
    found = burst_count(times, output, Comparator(trip=1e-3, dead_time=0.1e-6, highpass=1e9, standby_pole=0))
    assert found.first == pytest.approx(1e-6, rel=1e-6)
    assert found.period == pytest.approx(1.1e-6, rel=1e-6)
    assert found.count == toggle_count(1e-6, 1.1e-6) == 909


def test_filters_start_settled_on_a_constant():
    constant = np.full(50, 0.7)
    assert _first_order(constant, 1e-6, 5e-6, "lowpass") == pytest.approx(constant, rel=1e-12)
    assert _first_order(constant, 1e-6, 5e-6, "highpass") == pytest.approx(np.zeros(50), abs=1e-15)


def test_curve_that_starts_charged_fails():
    times, output = ramp(1000.0)
    with pytest.raises(ModelError):
        burst_count(times, output + 1e-4, Comparator(trip=1e-3, dead_time=0.0))


def test_high_pass_baseline_lowers_the_count():
    times, output = ramp(1000.0)
    held = burst_count(times, output, Comparator(trip=1e-3, dead_time=0.1e-6, highpass=1e9, standby_pole=0))
    drifting = burst_count(times, output, Comparator(trip=1e-3, dead_time=0.1e-6, highpass=1e-3, standby_pole=0))
    assert drifting.count < held.count
    assert drifting.first == pytest.approx(ramp_charge_time(1000.0, 1e-3, 1e-3), rel=1e-4)


def test_standby_pole_delays_the_first_toggle_by_its_time_constant():
    times, output = ramp(1000.0, end=50e-6)
    found = burst_count(times, output, Comparator(trip=20e-3, dead_time=0.0, highpass=1e9, standby_pole=1e-6))
    assert found.first == pytest.approx(21e-6, rel=1e-3)


def test_speed_scales_the_time_axis():
    times, output = ramp(1000.0)
    slow = burst_count(times, output, Comparator(trip=1e-3, dead_time=0.0, highpass=1e9, standby_pole=0))
    fast = burst_count(times, output, Comparator(trip=1e-3, dead_time=0.0, highpass=1e9, standby_pole=0), speed=2.0)
    assert fast.period == pytest.approx(slow.period / 2, rel=1e-6)


def test_curve_that_never_reaches_the_trip_gives_no_toggle():
    times, output = ramp(1.0)
    found = burst_count(times, output, Comparator(trip=1e-3 * 2, dead_time=0.0, highpass=1e9, standby_pole=0))
    assert found.count == 0


@pytest.mark.parametrize("times, output", [
    (np.linspace(0, 1e-3, 10), np.linspace(0, 1, 9)),
    (np.linspace(1e-6, 1e-3, 10), np.linspace(0, 1, 10)),
    (np.array([0.0, 1e-6, 3e-6, 4e-6]), np.array([0.0, 1e-3, 2e-3, 3e-3])),
    (np.linspace(0, 1e-3, 10), np.array([0.0] * 5 + [math.nan] + [1.0] * 4)),
])
def test_garbled_curve_fails(times, output):
    with pytest.raises(ModelError):
        burst_count(times, output, Comparator(trip=1e-3, dead_time=0.0))


@pytest.mark.parametrize("values", [dict(trip=0.0, dead_time=0.0), dict(trip=1e-3, dead_time=-1e-9),
                                    dict(trip=1e-3, dead_time=0.0, highpass=math.nan)])
def test_garbled_comparator_fails(values):
    with pytest.raises(ModelError):
        Comparator(**values)


# ------------------------------------------------------------------
# Later cycles along their own curves
# ------------------------------------------------------------------

HELD = dict(highpass=1e9, standby_pole=0)


def test_later_curve_equal_to_the_first_changes_nothing():
    times, output = ramp(1000.0)
    comparator = Comparator(trip=1e-3, dead_time=0.1e-6, **HELD)
    assert burst_count(times, output, comparator, later=[(times, output)]) == burst_count(times, output, comparator)


def test_faster_later_cycles_by_hand():
    # first at 1 mV / 1000 V/s = 1 us, then 1 mV / 2000 V/s + 0.1 us = 0.6 us a cycle
    times, output = ramp(1000.0)
    fast = ramp(2000.0)
    found = burst_count(times, output, Comparator(trip=1e-3, dead_time=0.1e-6, **HELD), later=[fast])
    assert found.first == pytest.approx(1e-6, rel=1e-6)
    assert found.period == pytest.approx(0.6e-6, rel=1e-6)
    assert found.count == toggle_count(1e-6, 0.6e-6)


def test_transitional_cycles_each_take_their_own_curve():
    # 1 us, then one cycle of 1 mV / 1500 V/s + 0.1 us, then 0.6 us cycles
    times, output = ramp(1000.0)
    comparator = Comparator(trip=1e-3, dead_time=0.1e-6, **HELD)
    found = burst_count(times, output, comparator, later=[ramp(1500.0), ramp(2000.0)])
    second = 1e-3 / 1500.0 + 0.1e-6
    assert found.count == 1 + toggle_count(1e-6 + second, 0.6e-6)


def test_transitional_cycle_that_never_trips_ends_the_burst():
    times, output = ramp(1000.0)
    comparator = Comparator(trip=1e-3, dead_time=0.1e-6, **HELD)
    assert burst_count(times, output, comparator, later=[ramp(0.5), ramp(2000.0)]).count == 1


def test_garbled_later_curve_fails():
    times, output = ramp(1000.0)
    with pytest.raises(ModelError):
        burst_count(times, output, Comparator(trip=1e-3, dead_time=0.0), later=[(times, output + 1e-4)])


def test_first_toggle_leaves_the_high_pass_deficit():
    times, output = ramp(1000.0)
    first, level = first_toggle(times, output, Comparator(trip=1e-3, dead_time=0.0, highpass=1e-3, standby_pole=0))
    assert first == pytest.approx(ramp_charge_time(1000.0, 1e-3, 1e-3), rel=1e-4)
    assert level == pytest.approx(1e-3 - 1000.0 * first, rel=1e-3)


# ------------------------------------------------------------------
# Worst corner
# ------------------------------------------------------------------

def test_worst_picks_the_larger_error_in_both_orders():
    assert worst({"ss_cold": 1.2, "ff_hot": 0.7}) == ("ss_cold", 1.2)
    assert worst({"ff_hot": 0.7, "ss_cold": 1.2}) == ("ss_cold", 1.2)


def test_worst_refuses_a_missing_error():
    with pytest.raises(ModelError):
        worst({"tt": 0.4, "ss_cold": math.nan})
    with pytest.raises(ModelError):
        worst({})


def window_with(errors, failures=()):
    result = WindowResult(-35.0, 20.0, Design())
    result.results = {name: ConditionResult(error_db=value, counts=[20, 60, 200, 600, 2000])
                      for name, value in errors.items()}
    result.failures = list(failures)
    return result


def test_window_holds_at_the_limit_and_not_just_past_it():
    assert window_with({"tt": 0.3, "ff_hot": 1.0}).holds
    assert not window_with({"tt": 0.3, "ff_hot": 1.0 + 1e-6}).holds
    assert not window_with({"ff_hot": 1.0 + 1e-6, "tt": 0.3}).holds


def test_window_with_a_broken_rule_does_not_hold():
    assert not window_with({"tt": 0.3}, ["ss_cold: the trim search ends on end code 31"]).holds


# ------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------

def counts_by_code(best):
    """Counts that fall with the code and put the datasheet line exactly on the given code."""
    return lambda code: round(1000 * math.exp(-0.1 * (code - best)))


def test_trim_search_finds_the_code_on_the_line():
    line = (0.25, math.log(1000) + 0.25 * 30)
    assert search_trim(counts_by_code(12), -30.0, *line) == 12


@pytest.mark.parametrize("best", [0, 31, -4, 40])
def test_trim_search_that_ends_on_an_end_code_fails(best):
    line = (0.25, math.log(1000) + 0.25 * 30)
    with pytest.raises(TrimError):
        search_trim(counts_by_code(best), -30.0, *line)


@pytest.mark.parametrize("best", [1, 30])
def test_trim_search_next_to_an_end_code_passes(best):
    line = (0.25, math.log(1000) + 0.25 * 30)
    assert search_trim(counts_by_code(best), -30.0, *line) == best


def counts_with_two_dips(first, second, first_miss, second_miss):
    """Counts on the line nowhere except near two codes, each missing it by its own amount in ln N."""
    def count_at(code):
        miss = {first: first_miss, second: second_miss}.get(code, 2.0)
        return math.exp(math.log(1000) + miss)
    return count_at


def test_trim_search_picks_the_smaller_miss_in_both_orders():
    line = (0.25, math.log(1000) + 0.25 * 30)
    assert search_trim(counts_with_two_dips(10, 20, 0.05, 0.02), -30.0, *line) == 20
    assert search_trim(counts_with_two_dips(10, 20, 0.02, 0.05), -30.0, *line) == 10


def test_trim_search_ties_favour_the_centre_at_both_ends():
    line = (0.25, math.log(1000) + 0.25 * 30)
    assert search_trim(counts_with_two_dips(0, 1, 0.03, 0.03), -30.0, *line) == 1
    assert search_trim(counts_with_two_dips(30, 31, 0.03, 0.03), -30.0, *line) == 30


def test_trim_search_refuses_a_count_that_is_not_a_number():
    with pytest.raises(ModelError):
        search_trim(lambda code: math.nan if code == 5 else 100, -30.0, 0.25, 10.0)


def falling_counts(values):
    return lambda code: values[code]


@pytest.mark.parametrize("best", [1, 7, 16, 30])
def test_falling_search_finds_the_code_on_the_line(best):
    line = (0.25, math.log(1000) + 0.25 * 30)
    assert search_trim_falling(counts_by_code(best), -30.0, *line) == best == search_trim(counts_by_code(best),
                                                                                          -30.0, *line)


@pytest.mark.parametrize("best", [0, 31, -4, 40])
def test_falling_search_that_ends_on_an_end_code_fails(best):
    line = (0.25, math.log(1000) + 0.25 * 30)
    with pytest.raises(TrimError):
        search_trim_falling(counts_by_code(best), -30.0, *line)


def test_falling_search_ties_favour_the_centre_at_both_ends():
    line = (0.25, math.log(1000) + 0.25 * 30)
    low = [2000] * 3 + [1000] * 6 + [500] * 23
    high = [2000] * 24 + [1000] * 6 + [500] * 2
    assert search_trim_falling(falling_counts(low), -30.0, *line) == 8 == search_trim(falling_counts(low), -30.0,
                                                                                       *line)
    assert search_trim_falling(falling_counts(high), -30.0, *line) == 24 == search_trim(falling_counts(high), -30.0,
                                                                                         *line)


def test_falling_search_reads_few_codes():
    line = (0.25, math.log(1000) + 0.25 * 30)
    read = []

    def count_at(code):
        read.append(code)
        return counts_by_code(11)(code)

    assert search_trim_falling(count_at, -30.0, *line) == 11
    assert len(set(read)) <= 9


def test_rising_counts_seen_by_the_search_send_it_back_to_the_full_one():
    line = (0.25, math.log(3000) + 0.25 * 30)
    values = [5000 - 100 * code for code in range(32)]
    values[24] = 9000
    assert search_trim_falling(falling_counts(values), -30.0, *line) == 20 == search_trim(falling_counts(values),
                                                                                           -30.0, *line)


def test_falling_search_refuses_a_count_that_is_not_a_number_or_no_toggle():
    with pytest.raises(ModelError):
        search_trim_falling(lambda code: math.nan if code == 16 else 100, -30.0, 0.25, 10.0)
    with pytest.raises(TrimError):
        search_trim_falling(lambda code: 0, -30.0, 0.25, 10.0)


def test_trim_steps_need_a_ratio_above_one():
    with pytest.raises(ModelError):
        trim_steps(2.5e-3, 1.0)
    steps = trim_steps(2.5e-3, 1.0001)
    assert steps[16] == 2.5e-3 and steps[17] > steps[16]


def test_trim_search_with_no_toggle_fails():
    with pytest.raises(TrimError):
        search_trim(lambda code: 0, -30.0, 0.25, 10.0)


# ------------------------------------------------------------------
# Line and error
# ------------------------------------------------------------------

def test_error_of_a_point_off_the_line_by_hand():
    powers = [-35.0, -30.0, -25.0, -20.0, -15.0]
    counts = [round(math.exp(0.25 * power + 16)) for power in powers]
    slope, intercept = fit_line(powers, counts)
    assert slope == pytest.approx(0.25, rel=1e-3)
    assert intercept == pytest.approx(16.0, rel=1e-3)
    shifted = counts[:4] + [round(counts[4] * math.exp(0.25))]
    assert conformance_error(powers, shifted, 0.25, 16.0) == pytest.approx(1.0, abs=0.01)


def test_error_is_the_same_with_the_stray_point_first_or_last():
    powers = [-35.0, -30.0, -25.0, -20.0, -15.0]
    counts = [round(math.exp(0.25 * power + 16)) for power in powers]
    last = counts[:4] + [round(counts[4] * math.exp(0.25))]
    first = [round(counts[0] * math.exp(0.25))] + counts[1:]
    assert conformance_error(powers, last, 0.25, 16.0) == pytest.approx(conformance_error(powers, first, 0.25, 16.0),
                                                                         abs=0.01)


@pytest.mark.parametrize("position", [0, 4])
def test_count_that_is_not_a_number_fails_first_or_last(position):
    powers = [-35.0, -30.0, -25.0, -20.0, -15.0]
    counts = [10, 30, 100, 300, 1000]
    counts[position] = math.nan
    with pytest.raises(ModelError):
        conformance_error(powers, counts, 0.23, 10.0)
    with pytest.raises(ModelError):
        fit_line(powers, counts)


def test_window_whose_bottom_count_is_below_one_fails():
    powers = [-40.0, -35.0, -30.0, -25.0, -20.0]
    with pytest.raises(ModelError):
        fit_line(powers, [0, 3, 10, 30, 100])
    with pytest.raises(ModelError):
        conformance_error(powers, [0, 3, 10, 30, 100], 0.23, 10.0)


def test_line_refuses_unequal_lists():
    with pytest.raises(ModelError):
        fit_line([-30.0, -25.0], [10])
