# ------------------------------------------------------------------
# test_model_sensitivity.py   gate error bound from the model
# ------------------------------------------------------------------

import pytest

from ribbon_tally.model.ladder import ModelError
from ribbon_tally.model.sensitivity import Sensitivity, gate_bound_mv, tightest


def test_bound_is_the_shift_that_moves_the_rate_by_the_input_step():
    assert gate_bound_mv(0.238, 31.8) == pytest.approx(1.4969, rel=1e-4)
    assert gate_bound_mv(0.238, 31.8, rate_db=0.4) == pytest.approx(2 * 1.4969, rel=1e-4)


@pytest.mark.parametrize("per_db, per_volt", [(0.0, 25.0), (0.24, 0.0), (-0.24, 25.0)])
def test_bound_without_a_rising_rate_fails(per_db, per_volt):
    with pytest.raises(ModelError):
        gate_bound_mv(per_db, per_volt)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_tightest_corner_in_either_order(order):
    found = [Sensitivity("tt", 25.0, 0.238), Sensitivity("ss_cold", 33.0, 0.239)]
    chosen = tightest([found[index] for index in order])
    assert chosen.corner == "ss_cold"
    assert chosen.bound_mv == pytest.approx(1e3 * 0.2 * 0.239 / 33.0)


def test_tightest_of_nothing_fails():
    with pytest.raises(ModelError):
        tightest([])
