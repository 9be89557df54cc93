# ------------------------------------------------------------------
# test_model_window.py   sizing rules, conditions and the choice
# ------------------------------------------------------------------

import math
from dataclasses import replace

import numpy as np
import pytest

from ribbon_tally.model import ladder as ladder_module
from ribbon_tally.model import study
from ribbon_tally.model.ladder import KIT_LAW, Ladder, ModelError, load_kit
from ribbon_tally.model.timing import BURST, CENTRE_CODE, CODES
from ribbon_tally.model.window import (BENCH_RATE, BOTTOM_COUNT, CONFORMANCE_LIMIT, OPEN_CIRCUIT_SHARE, SPARE_CODES,
                                       ConditionResult, Design, Evaluator, WindowResult, bench_codes, broken_rules,
                                       card_drift, conditions, least_trim_ratio, trim_shortfall)

from test_model_kit_bias import bias_path, neutral_bias


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    return load_kit(KIT_LAW, neutral_bias(tmp_path_factory.mktemp("bias") / "kit_bias.toml"))


@pytest.fixture(scope="module")
def real(request):
    return load_kit(KIT_LAW, bias_path(request.config.cache))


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


def test_conditions_need_the_mim_corners():
    with pytest.raises(ModelError, match="make model measures it"):
        conditions(load_kit())


def test_conditions_take_the_plates_of_their_passive_section(real):
    found = conditions(real)
    typical = real.coupling.output_farad
    assert found["tt_hot"].coupling.output_farad == pytest.approx(typical)
    assert found["ss_cold"].coupling.output_farad > typical > found["ff"].coupling.output_farad
    assert found["ss"].coupling == found["ss_hot"].coupling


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


# ------------------------------------------------------------------
# Trim range from the benches
# ------------------------------------------------------------------

def test_least_trim_ratio_by_hand():
    # ff_hot sits ln(537.4 / 336.4) / ln(r) codes above tt, and at most 13 codes may lie above the centre
    assert least_trim_ratio() == pytest.approx(1.037)
    assert math.exp(math.log(537.4 / 336.4) / (CODES - 1 - SPARE_CODES - CENTRE_CODE)) == pytest.approx(1.0367, abs=1e-4)


def test_trim_range_just_short_of_the_spread_fails_on_either_side():
    fast = math.exp(math.log(BENCH_RATE["ff_hot"]) / 13)
    assert trim_shortfall(fast * (1 + 1e-9)) == ""
    assert "ff_hot" in trim_shortfall(fast * (1 - 1e-9))
    slow = {"ss_cold": 0.5}
    edge = math.exp(math.log(2.0) / (CENTRE_CODE - SPARE_CODES))
    assert trim_shortfall(edge * (1 + 1e-9), slow) == ""
    assert "ss_cold" in trim_shortfall(edge * (1 - 1e-9), slow)


def test_bench_codes_fall_on_both_sides_of_the_centre():
    codes = bench_codes(1.04)
    assert codes["ss_cold"] < CENTRE_CODE < codes["ff_hot"]
    with pytest.raises(ModelError):
        bench_codes(1.0)


def test_design_whose_trim_falls_short_breaks_a_rule(kit):
    result = Evaluator(kit).evaluate(Design(trim_ratio=1.03), -30.0, 20.0, names=["tt"])
    assert result.failures and result.failures[0].startswith("trim:")
    assert not result.holds


# ------------------------------------------------------------------
# Pump charge carried from cycle to cycle
# ------------------------------------------------------------------

def test_carried_pump_charge_raises_every_count(kit):
    evaluator = Evaluator(kit)
    condition = evaluator.conditions["tt"]
    design = Design(trip=2.75e-3, trim_ratio=1.037)
    for power in (-30.0, -20.0, -10.0):
        reset = evaluator.count(condition, design, power, design.trip)
        carried = evaluator.count(condition, replace(design, pump_reset=False), power, design.trip)
        assert carried.first == reset.first
        assert carried.count > reset.count


@pytest.mark.parametrize("power", [-30.0, -20.0])
def test_carried_count_matches_a_burst_run_cycle_by_cycle(kit, monkeypatch, power):
    """With the high-pass held, every cycle of the burst run one by one gives the count that the settled curve gives."""
    evaluator = Evaluator(kit)
    condition = evaluator.conditions["tt"]
    design = Design(trip=3e-3, trim_ratio=1.037, highpass=1e9, pump_reset=False)
    found = evaluator.count(condition, design, power, design.trip)
    bank, gate = evaluator.bank(design), evaluator.gate(condition, design)
    dead = design.dead_time * condition.dead_factor(design.dead_spread)
    monkeypatch.setattr(ladder_module, "CARRY_TOLERANCE", 0.0)
    curves = bank.ladder(condition.law, gate).carried(bank.amplitude(condition.law, power), design.trip, dead,
                                                      2.5 * design.trip, found.first, BURST)
    moment, count = found.first, 1
    for times, output in curves:
        moment += dead + float(np.interp(design.trip, output, times))
        if moment > BURST:
            break
        count += 1
    assert found.count == pytest.approx(count, abs=1)


def test_carried_cycles_match_the_repeated_charge_times(kit):
    law = kit.laws["tt"]
    ladder = Ladder(law, kit.coupling, law.reference_gate)
    amplitude, trip, dead = 0.03, 2e-3, 100e-9
    times = ladder.repeated(amplitude, trip, dead, 6)
    curves = ladder.carried(amplitude, trip, dead, 3 * trip, times[0], BURST)
    crossings = [float(np.interp(trip, output, moments)) for moments, output in curves[:5]]
    assert crossings == pytest.approx(times[1:], rel=1e-3)


def test_carried_cycles_stop_once_settled_or_once_the_burst_is_full(kit):
    law = kit.laws["tt"]
    ladder = Ladder(law, kit.coupling, law.reference_gate)
    settled = ladder.carried(0.1, 2e-3, 100e-9, 6e-3, 1e-6, BURST)
    assert 2 < len(settled) < 100
    short = ladder.carried(0.1, 2e-3, 100e-9, 6e-3, 1e-6, 1.2e-6)
    assert len(short) <= 2


@pytest.mark.parametrize("trip, dead, first", [(3e-3, 0.0, 1e-6), (2e-3, -1e-9, 1e-6), (2e-3, 0.0, 2 * BURST),
                                               (2e-3, 0.0, 0.0)])
def test_garbled_carried_cycles_fail(kit, trip, dead, first):
    law = kit.laws["tt"]
    with pytest.raises(ModelError):
        Ladder(law, kit.coupling, law.reference_gate).carried(0.05, trip, dead, 3e-3, first, BURST)


def test_repeated_first_cycle_matches_the_single_charge(kit):
    law = kit.laws["tt"]
    ladder = Ladder(law, kit.coupling, law.reference_gate)
    times = ladder.repeated(0.06, 2e-3, 100e-9, 3)
    assert times[0] == pytest.approx(ladder.charge(0.06, 2e-3, 1e-3).end, rel=1e-3)
    assert times[2] < times[0]
    with pytest.raises(ModelError):
        ladder.repeated(0.06, 2e-3, 100e-9, 0)
