# ------------------------------------------------------------------
# test_model_window.py   sizing rules, conditions and the choice
# ------------------------------------------------------------------

import math

import pytest

from ribbon_tally.model import study
from ribbon_tally.model.ladder import Ladder, ModelError, load_kit
from ribbon_tally.model.window import (BOTTOM_COUNT, CONFORMANCE_LIMIT, OPEN_CIRCUIT_SHARE, ConditionResult, Design,
                                       Evaluator, WindowResult, broken_rules, card_drift, conditions)


@pytest.fixture(scope="module")
def kit():
    return load_kit()


# ------------------------------------------------------------------
# Rules, each just inside and just past its limit
# ------------------------------------------------------------------

def result_with(bottom=20, top_share=0.1, noise_margin=1.2):
    return ConditionResult(code=16, error_db=0.5, counts=[bottom, 60, 200, 600, 2000],
                           top_share=top_share, noise_margin=noise_margin)


def test_bottom_count_rule():
    assert broken_rules("tt", result_with(bottom=BOTTOM_COUNT)) == []
    assert len(broken_rules("tt", result_with(bottom=BOTTOM_COUNT - 1))) == 1


def test_open_circuit_share_rule():
    assert broken_rules("tt", result_with(top_share=OPEN_CIRCUIT_SHARE)) == []
    assert len(broken_rules("tt", result_with(top_share=OPEN_CIRCUIT_SHARE * (1 + 1e-9)))) == 1


def test_noise_floor_rule():
    assert broken_rules("tt", result_with(noise_margin=1.0)) == []
    assert len(broken_rules("tt", result_with(noise_margin=1 - 1e-9))) == 1


def test_rule_with_a_missing_figure_breaks():
    assert len(broken_rules("tt", result_with(top_share=math.nan, noise_margin=math.nan))) == 2


def test_bottom_count_is_the_least_in_both_orders():
    window = WindowResult(-30.0, 20.0, Design())
    window.results = {"tt": result_with(bottom=21), "ff_hot": result_with(bottom=12)}
    assert window.bottom_count == 12
    window.results = {"ff_hot": result_with(bottom=12), "tt": result_with(bottom=21)}
    assert window.bottom_count == 12


# ------------------------------------------------------------------
# Choice among windows
# ------------------------------------------------------------------

def row(bottom, error, failures=()):
    return (20, bottom, {"trip": 2.5e-3}, error, "ff_cold", 20, [10, 24], list(failures))


def test_best_candidate_of_a_window_in_both_orders():
    low, high = row(-30, 0.6), row(-30, 0.9)
    assert study.best_per_window([low, high])[0][3] == 0.6
    assert study.best_per_window([high, low])[0][3] == 0.6


def test_candidate_that_breaks_a_rule_loses_to_a_clean_one():
    broken, clean = row(-30, 0.3, ["tt: 7 toggles at the bottom"]), row(-30, 0.9)
    assert study.best_per_window([broken, clean])[0][3] == 0.9
    assert study.best_per_window([clean, broken])[0][3] == 0.9


def test_choice_takes_the_least_error_in_both_orders():
    assert study.choose([row(-31, 0.9), row(-30, 0.7)])[1] == -30
    assert study.choose([row(-30, 0.7), row(-31, 0.9)])[1] == -30


def test_choice_holds_at_the_limit_and_not_just_past_it():
    assert study.choose([row(-30, CONFORMANCE_LIMIT)]) is not None
    assert study.choose([row(-30, CONFORMANCE_LIMIT * (1 + 1e-9))]) is None
    assert study.choose([row(-30, 0.5, ["ss_cold: the trim search ends on end code 31"])]) is None


# ------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------

def test_dead_time_spread_by_condition(kit):
    found = conditions(kit)
    factors = {name: found[name].dead_factor(0.3) for name in ("tt", "ss_cold", "ff_hot", "ss_hot", "tt_cold")}
    assert factors == pytest.approx({"tt": 1.0, "ss_cold": 1.3, "ff_hot": 0.7, "ss_hot": 1.0, "tt_cold": 1.15})


def test_reference_current_by_hand(kit):
    # PTAT over the resistor: (n T) at ff_hot over (n T) at tt, times R at tt over R at ll, 85 C
    law, typical = kit.laws["ff_hot"], kit.laws["tt"]
    expected = (law.slope_factor * 358.15) / (typical.slope_factor * 300.15) \
        * kit.resistors["ohm_tt_27"] / kit.resistors["ohm_ll_85"]
    assert conditions(kit)["ff_hot"].reference == pytest.approx(expected, rel=1e-9)


def test_model_card_drift_by_hand():
    # tc1 = -1.47e-3 - 5e-7 * 2000 = -2.47e-3 and tc2 = 2.7e-6 about 25 C
    assert card_drift("tt", 85) == pytest.approx(1 - 2.47e-3 * 60 + 2.7e-6 * 3600)
    assert card_drift("hh", 25) == 1.0


def test_correction_outside_the_kit_table_fails(kit):
    law = kit.laws["tt"]
    assert law.corrected(law.amplitude[0]) == pytest.approx(law.correction[0])
    with pytest.raises(ModelError):
        law.corrected(law.amplitude[-1] * 1.01)
    with pytest.raises(ModelError):
        law.corrected(law.amplitude[0] * 0.99)


def test_replica_outside_its_sweep_fails(kit):
    law = kit.laws["tt"]
    assert law.replica_gate(1e-9) > law.replica_gate(0.5e-9)
    with pytest.raises(ModelError):
        law.replica_gate(law.replica_current[-1] * 2)


def test_design_load_reaches_the_curves(kit):
    evaluator = Evaluator(kit)
    light = evaluator.count(evaluator.conditions["tt"], Design(), -20.0, 2.5e-3).count
    heavy = evaluator.count(evaluator.conditions["tt"], Design(load_farad=1e-12), -20.0, 2.5e-3).count
    assert heavy < light / 2


def test_repeated_first_cycle_matches_the_single_charge(kit):
    law = kit.laws["tt"]
    ladder = Ladder(law, kit.coupling, law.reference_gate)
    times = ladder.repeated(0.06, 2e-3, 100e-9, 3)
    assert times[0] == pytest.approx(ladder.charge(0.06, 2e-3, 1e-3).end, rel=1e-3)
    assert times[2] < times[0]
    with pytest.raises(ModelError):
        ladder.repeated(0.06, 2e-3, 100e-9, 0)
