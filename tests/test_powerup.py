# ------------------------------------------------------------------
# test_powerup.py   rectifier power-up bench measurement
# ------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import pytest

from ribbon_tally.measure import powerup
from ribbon_tally.measure.powerup import MeasureError, figures, post

CASES = Path(__file__).parent / "cases"
RSSI = Path(__file__).parents[1] / "signoff/rssi.toml"

VDD    = 1.8
VB     = 0.211
RAMP   = 10e-6
ENABLE = RAMP + 950e-6
STOP   = RAMP + 2.01e-3


def bound_mv():
    rows = tomllib.loads(RSSI.read_text())["spec"]
    return next(row for row in rows if row["figure"] == "rectifier_powerup.gate_error_mv")["max"]


# ------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------

def write_run(folder, finals=None, stop=STOP, enable=ENABLE, first=0.0, headroom=0.66, header=powerup.RAMP_COLUMNS,
              line=None, carried=0.0):
    """A supply ramp, vb rising to VB, and each gate reaching VB plus its final error once en rises.

    carried is a step that every anode takes as en rises and that the
    gates take with it, as the discharge switches' charge gives.
    """
    finals = finals or {}
    (folder / powerup.OP_FILE).write_text(f"vdd vb headroom pump1 pump10 input10\n"
                                          f"{VDD} {VB + 0.6e-3} {headroom} 1e-6 1e-6 1e-6\n")
    (folder / powerup.VB_FILE).write_text("frequency vb_share\n9e8 0.036\n")
    lines = [" ".join(header)]
    steps = 8000
    for index in range(steps + 1):
        moment = stop * index / steps
        supply = VDD * min(moment / RAMP, 1.0)
        vb = VB * min(moment / (5 * RAMP), 1.0)
        enabled = VDD if moment >= enable else 0.0
        step = carried if moment >= enable else 0.0
        gates = [vb + (finals.get(gate, 0.0) if moment >= enable else 0.0)
                 + (step if powerup.ANODE_OF[gate] else 0.0) for gate in powerup.GATES]
        anodes = [1e-6 + step] * len(powerup.ANODES)
        values = [moment, supply, enabled, vb, *gates, *anodes]
        if index == 0:
            values[4] = first
        lines.append(" ".join(f"{value:.12e}" for value in values[:len(header)]))
    if line is not None:
        lines[len(lines) // 2] = line
    (folder / powerup.RAMP_FILE).write_text("\n".join(lines) + "\n")
    return folder


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def test_gates_at_their_level_pass(tmp_path):
    found = figures(write_run(tmp_path))
    assert found["gate_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["gate_error_mv"] < bound_mv()
    assert found["enable_us"] == pytest.approx(950, abs=1)
    assert found["vb_swing_m10dbm_uv"] == pytest.approx(0.036 * 0.2 * 1e6, rel=1e-3)


def test_gate_just_outside_the_bound_fails_the_row(tmp_path):
    bound = bound_mv()
    found = figures(write_run(tmp_path, {"gate_s10": (bound + 0.05) * 1e-3}))
    assert found["gate_error_mv"] == pytest.approx(bound + 0.05, rel=1e-6)
    assert found["gate_error_mv"] > bound
    assert found["gate_step_mv"] == pytest.approx(bound + 0.05, rel=1e-6)


def test_gate_just_inside_the_bound_passes_the_row(tmp_path):
    bound = bound_mv()
    found = figures(write_run(tmp_path, {"gate_d1": -(bound - 0.05) * 1e-3}))
    assert found["gate_error_mv"] == pytest.approx(bound - 0.05, rel=1e-6)
    assert found["gate_d1_error_mv"] < 0


@pytest.mark.parametrize("finals, chosen", [({"gate_d1": 2e-3, "gate_s10": -1e-3}, 2.0),
                                            ({"gate_d1": -1e-3, "gate_s10": 2e-3}, 2.0),
                                            ({"gate_s1": -3e-3, "gate_d10": 1e-3}, 3.0),
                                            ({"gate_s1": 1e-3, "gate_d10": -3e-3}, 3.0)])
def test_largest_distance_in_either_order(tmp_path, finals, chosen):
    assert figures(write_run(tmp_path, finals))["gate_error_mv"] == pytest.approx(chosen, rel=1e-6)


def test_step_that_anode_and_gate_share_is_no_error(tmp_path):
    found = figures(write_run(tmp_path, carried=-4e-3))
    assert found["gate_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["gate_level_mv"] == pytest.approx(4.0, rel=1e-3)


# ------------------------------------------------------------------
# Rate estimate
# ------------------------------------------------------------------

def test_rate_follows_the_mean_gate_error(tmp_path):
    finals = {"gate_d1": -4e-3, "gate_s1": -2e-3, "gate_d10": 0.0, "gate_s10": 2e-3}
    found = figures(write_run(tmp_path, finals))
    assert found["rate_m25dbm_pct"] == pytest.approx(100 * math.exp(powerup.RATE_PER_VOLT * -1e-3), rel=1e-6)
    assert found["gate_error_mv"] == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("shift, below", [(-0.275, 0.1), (0.0, 100.01)])
def test_rate_of_gates_far_below_vanishes(tmp_path, shift, below):
    finals = {gate: shift for gate in powerup.GATES}
    assert figures(write_run(tmp_path, finals))["rate_m25dbm_pct"] < below


def test_run_that_ends_early_fails(tmp_path):
    with pytest.raises(MeasureError, match="short of the read"):
        figures(write_run(tmp_path, stop=RAMP + 0.9e-3, enable=RAMP + 0.5e-3))


def test_run_not_from_nil_fails(tmp_path):
    with pytest.raises(MeasureError, match="every node at 0 V"):
        figures(write_run(tmp_path, first=0.05))


def test_en_that_never_rises_fails(tmp_path):
    with pytest.raises(MeasureError, match="never rises"):
        figures(write_run(tmp_path, enable=2 * STOP))


def test_en_after_the_read_fails(tmp_path):
    with pytest.raises(MeasureError, match="outside the span"):
        figures(write_run(tmp_path, enable=RAMP + 1.005e-3))


def test_dead_bias_fails(tmp_path):
    with pytest.raises(MeasureError, match="zero-current point"):
        figures(write_run(tmp_path, headroom=0.05))


def test_missing_node_fails(tmp_path):
    header = powerup.RAMP_COLUMNS[:-4] + ("gate_s11",) + powerup.ANODES
    with pytest.raises(MeasureError, match="header"):
        figures(write_run(tmp_path, header=header))


@pytest.mark.parametrize("line", ["Error: timestep too small", "5.0e-4 1.8 0 0.2 nan 0.2 0.2 0.2 0 0 0", "5.0e-4 1.8 0"])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(MeasureError, match="cannot be read"):
        figures(write_run(tmp_path, line=line))


def test_missing_operating_point_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / powerup.OP_FILE).unlink()
    with pytest.raises(MeasureError, match="missing"):
        figures(tmp_path)


def test_run_that_stops_before_vb_settles_fails(tmp_path):
    with pytest.raises(MeasureError, match="settled level"):
        figures(write_run(tmp_path, stop=RAMP + 1.99e-3))


def test_truncated_case_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / powerup.RAMP_FILE).write_text((CASES / "powerup_truncated.txt").read_text())
    with pytest.raises(MeasureError, match="short of the read"):
        figures(tmp_path)


def test_post_prints_figures(tmp_path, capsys):
    write_run(tmp_path, {"gate_d10": 1e-3})
    assert post(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gate_error_mv"]) == pytest.approx(1.0, rel=1e-6)


def test_post_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
