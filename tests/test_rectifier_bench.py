# ------------------------------------------------------------------
# test_rectifier_bench.py   rectifier bench measurements
# ------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from ribbon_tally.measure import rectifier
from ribbon_tally.measure.rectifier import MeasureError, converged, measure, post

CASES = Path(__file__).parent / "cases"
CYCLES = 360
SLOPE = 900.0


def write_waveform(path, cycles=CYCLES, slope=SLOPE, settle_slope=SLOPE, settle_ns=20.0, ripple=0.3e-3):
    """A ramp with a settling term whose initial slope is settle_slope, and 900 MHz ripple on every node."""
    settle = settle_ns * 1e-9
    step = rectifier.PERIOD / 37.3
    lines = [" ".join(rectifier.COLUMNS)]
    for index in range(int(cycles * rectifier.PERIOD / step) + 2):
        moment = index * step
        wave = ripple * math.sin(2 * math.pi * rectifier.RF_HZ * moment + 0.4)
        output = slope * moment + settle_slope * settle * -math.expm1(-moment / settle) + wave
        lines.append(f"{moment:.12e} {output:.12e} {1e-3 + 100 * wave:.12e} {2e-3 + 100 * wave:.12e}")
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------
# Settling rule
# ------------------------------------------------------------------

def test_settled_ramp_gives_its_slope(tmp_path):
    found = measure(write_waveform(tmp_path / "run.txt"), CYCLES)
    assert found["slope_{}"] == pytest.approx(SLOPE, rel=0.01)
    assert found["pump1_dc_{}_mv"] == pytest.approx(1.0, abs=0.01)
    assert found["pump10_dc_{}_mv"] == pytest.approx(2.0, abs=0.01)


def test_charging_curve_gives_initial_slope():
    rate = 1 / 10e-6
    times = [(cycle + 0.5) * rectifier.PERIOD for cycle in range(CYCLES)]
    averages = [SLOPE * -math.expm1(-rate * moment) / rate for moment in times]
    slope, found_rate = rectifier.settled_slope(averages)
    assert slope == pytest.approx(SLOPE, rel=1e-4)
    assert found_rate == pytest.approx(rate, rel=0.01)


@pytest.mark.parametrize("settle_slope", [SLOPE, -0.5 * SLOPE])
def test_unsettled_run_fails(tmp_path, settle_slope):
    path = write_waveform(tmp_path / "run.txt", settle_slope=settle_slope, settle_ns=100.0)
    with pytest.raises(MeasureError, match="not settled"):
        measure(path, CYCLES)


def kinked_line(cycles, early_slope, late_slope):
    """Cycle averages that bend from one slope to another where the late window starts."""
    start = cycles // 3
    middle = start + (cycles - start) // 2
    bend = middle * rectifier.PERIOD
    times = [(cycle + 0.5) * rectifier.PERIOD for cycle in range(cycles)]
    return [early_slope * moment if moment < bend else early_slope * bend + late_slope * (moment - bend)
            for moment in times]


@pytest.mark.parametrize("ratio", [1.0201, 1 / 1.0201])
def test_windows_just_past_limit_fail(ratio):
    with pytest.raises(MeasureError, match="not settled"):
        rectifier.settled_slope(kinked_line(CYCLES, SLOPE, SLOPE * ratio))


@pytest.mark.parametrize("ratio", [1.0199, 1 / 1.0199])
def test_windows_just_under_limit_pass(ratio):
    slope, _ = rectifier.settled_slope(kinked_line(CYCLES, SLOPE, SLOPE * ratio))
    assert slope == pytest.approx(SLOPE, rel=0.05)


def test_fewest_cycles_pass_and_one_less_fails():
    slope, _ = rectifier.settled_slope(kinked_line(rectifier.MINIMUM_CYCLES, SLOPE, SLOPE))
    assert slope == pytest.approx(SLOPE, rel=1e-6)
    with pytest.raises(MeasureError, match="fewer than"):
        rectifier.settled_slope(kinked_line(rectifier.MINIMUM_CYCLES - 1, SLOPE, SLOPE))


def test_too_few_cycles_fail(tmp_path):
    path = write_waveform(tmp_path / "run.txt", cycles=60)
    with pytest.raises(MeasureError, match="fewer than"):
        measure(path, 60)


def test_run_shorter_than_asked_fails(tmp_path):
    path = write_waveform(tmp_path / "run.txt", cycles=200)
    with pytest.raises(MeasureError, match="ends after"):
        measure(path, CYCLES)


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure(tmp_path / "rectifier_m25dbm.txt", CYCLES)


@pytest.mark.parametrize("case, message", [
    ("rectifier_text_line.txt", "cannot be read"),
    ("rectifier_truncated.txt", "cannot be read"),
    ("rectifier_nan.txt",       "cannot be read"),
    ("rectifier_empty.txt",     "empty"),
    ("rectifier_header.txt",    "header"),
])
def test_garbled_output_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        measure(CASES / case, CYCLES)


# ------------------------------------------------------------------
# Convergence
# ------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [1.0201, 1 / 1.0201])
def test_change_past_limit_fails_in_both_orders(ratio):
    assert not converged(SLOPE, SLOPE * ratio)
    assert not converged(SLOPE * ratio, SLOPE)


@pytest.mark.parametrize("ratio", [1.0199, 1 / 1.0199])
def test_change_under_limit_passes_in_both_orders(ratio):
    assert converged(SLOPE, SLOPE * ratio)
    assert converged(SLOPE * ratio, SLOPE)


def test_zero_or_opposite_slopes_do_not_converge():
    assert not converged(0.0, 0.0)
    assert not converged(SLOPE, -SLOPE)
    assert not converged(math.nan, SLOPE)


# ------------------------------------------------------------------
# Post
# ------------------------------------------------------------------

def test_post_prints_figures(tmp_path, capsys):
    write_waveform(tmp_path / "rectifier_m25dbm.txt")
    write_waveform(tmp_path / "rectifier_m35dbm.txt", slope=SLOPE / 10, settle_slope=SLOPE / 10)
    assert post(["--folder", str(tmp_path), "--cycles", str(CYCLES), "-25", "-35"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["slope_m25dbm"]) == pytest.approx(SLOPE, rel=0.01)
    assert float(printed["slope_m35dbm"]) == pytest.approx(SLOPE / 10, rel=0.01)
    assert {"pump1_dc_m25dbm_mv", "pump10_dc_m35dbm_mv", "decay_m25dbm_per_us"} <= set(printed)


def test_post_prints_nothing_when_one_power_fails(tmp_path, capsys):
    write_waveform(tmp_path / "rectifier_m25dbm.txt")
    assert post(["--folder", str(tmp_path), "--cycles", str(CYCLES), "-25", "-35"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "rectifier_m35dbm.txt is missing" in captured.err


def test_post_prints_convergence(tmp_path, capsys):
    write_waveform(tmp_path / "rectifier_m25dbm_normal.txt")
    write_waveform(tmp_path / "rectifier_m25dbm_tight.txt", slope=SLOPE * 1.01, settle_slope=SLOPE * 1.01)
    assert post(["--folder", str(tmp_path), "--cycles", str(CYCLES), "--convergence", "-25"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["convergence_pct"]) == pytest.approx(1.0, abs=0.2)


def test_convergence_without_tight_run_fails(tmp_path, capsys):
    write_waveform(tmp_path / "rectifier_m25dbm_normal.txt")
    assert post(["--folder", str(tmp_path), "--cycles", str(CYCLES), "--convergence", "-25"]) == 1
    assert capsys.readouterr().out == ""


def test_post_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post(["--cycles", str(CYCLES), "-25"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
