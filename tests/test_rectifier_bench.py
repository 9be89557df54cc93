# ------------------------------------------------------------------
# test_rectifier_bench.py   rectifier bench measurements
# ------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import pytest

from ribbon_tally.measure import rectifier
from ribbon_tally.measure.rectifier import MeasureError, converged, measure, post

CASES = Path(__file__).parent / "cases"
RSSI = Path(__file__).parents[1] / "signoff/rssi.toml"
CYCLES = 360
SLOPE = 900.0

# Synthetic node levels
PUMP_SWING  = 30e-3
GATE_DC     = 0.25
CENTRE1     = 1e-3
CENTRE10    = 2e-3
HOLD1_SHARE = 0.1
HOLD9_SHARE = 0.9


def write_waveform(path, cycles=CYCLES, slope=SLOPE, settle_slope=SLOPE, settle_ns=4.0, ripple=0.3e-3,
                   shares=(93.0, 96.0), swings=(PUMP_SWING, 0.9 * PUMP_SWING), drift10=0.0):
    """A ramp with a settling term whose initial slope is settle_slope, and 900 MHz swings on every node.

    Each pump sits a fixed level above the mean of its input and output, the
    hold nodes charge as shares of the output, and the pump of stage 10 moves
    by drift10 over the run. Each gate carries its share of its pump's swing about GATE_DC.
    """
    settle = settle_ns * 1e-9
    step = rectifier.PERIOD / 37.3
    end = cycles * rectifier.PERIOD
    lines = [" ".join(rectifier.COLUMNS)]
    for index in range(int(end / step) + 2):
        moment = index * step
        phase = 2 * math.pi * rectifier.RF_HZ * moment
        charge = slope * moment + settle_slope * settle * -math.expm1(-moment / settle)
        output = charge + ripple * math.sin(phase)
        wave = math.sin(phase + 0.4)
        hold1, hold9 = HOLD1_SHARE * charge, HOLD9_SHARE * charge
        pump1 = CENTRE1 + hold1 / 2 + swings[0] * wave
        pump10 = CENTRE10 + drift10 * moment / end + (hold9 + charge) / 2 + swings[1] * wave
        gate1 = GATE_DC + shares[0] / 100 * swings[0] * wave
        gate10 = GATE_DC + shares[1] / 100 * swings[1] * wave
        values = (moment, output, pump1, gate1, hold1, pump10, gate10, hold9)
        lines.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# ------------------------------------------------------------------
# Settling rule
# ------------------------------------------------------------------

def test_settled_ramp_gives_its_slope(tmp_path):
    found = measure(write_waveform(tmp_path / "run.txt"), CYCLES)
    assert found["slope_{}"] == pytest.approx(SLOPE, rel=0.01)


def test_charging_curve_gives_initial_slope():
    rate = 1 / 10e-6
    times = [(cycle + 0.5) * rectifier.PERIOD for cycle in range(CYCLES)]
    averages = [SLOPE * -math.expm1(-rate * moment) / rate for moment in times]
    slope, found_rate = rectifier.settled_slope(averages, rectifier.span_start(CYCLES))
    assert slope == pytest.approx(SLOPE, rel=1e-4)
    assert found_rate == pytest.approx(rate, rel=0.01)


@pytest.mark.parametrize("settle_slope", [SLOPE, -0.5 * SLOPE])
def test_unsettled_run_fails(tmp_path, settle_slope):
    path = write_waveform(tmp_path / "run.txt", settle_slope=settle_slope, settle_ns=100.0)
    with pytest.raises(MeasureError, match="not settled"):
        measure(path, CYCLES)


def kinked_line(cycles, early_slope, late_slope, start):
    """Cycle averages that bend from one slope to another where the late window starts."""
    middle = start + (cycles - start) // 2
    bend = middle * rectifier.PERIOD
    times = [(cycle + 0.5) * rectifier.PERIOD for cycle in range(cycles)]
    return [early_slope * moment if moment < bend else early_slope * bend + late_slope * (moment - bend)
            for moment in times]


@pytest.mark.parametrize("start", [rectifier.span_start(CYCLES), CYCLES // 3])
@pytest.mark.parametrize("ratio", [1.0201, 1 / 1.0201])
def test_windows_just_past_limit_fail(ratio, start):
    line = kinked_line(CYCLES, SLOPE, SLOPE * ratio, start)
    with pytest.raises(MeasureError, match="not settled"):
        rectifier.settled_slope(line, start)


@pytest.mark.parametrize("start", [rectifier.span_start(CYCLES), CYCLES // 3])
@pytest.mark.parametrize("ratio", [1.0199, 1 / 1.0199])
def test_windows_just_under_limit_pass(ratio, start):
    line = kinked_line(CYCLES, SLOPE, SLOPE * ratio, start)
    slope, _ = rectifier.settled_slope(line, start)
    assert slope == pytest.approx(SLOPE, rel=0.05)


def test_fewest_cycles_pass_and_one_less_fails():
    fewest = rectifier.MINIMUM_CYCLES
    line = kinked_line(fewest, SLOPE, SLOPE, rectifier.span_start(fewest))
    slope, _ = rectifier.settled_slope(line, rectifier.span_start(fewest))
    assert slope == pytest.approx(SLOPE, rel=1e-6)
    with pytest.raises(MeasureError, match="fewer than"):
        rectifier.settled_slope(line[:-1], rectifier.span_start(fewest - 1))


def test_too_few_cycles_fail(tmp_path):
    path = write_waveform(tmp_path / "run.txt", cycles=60)
    with pytest.raises(MeasureError, match="fewer than"):
        measure(path, 60)


def test_run_shorter_than_asked_fails(tmp_path):
    path = write_waveform(tmp_path / "run.txt", cycles=200)
    with pytest.raises(MeasureError, match="ends after"):
        measure(path, CYCLES)


def test_run_not_starting_discharged_fails(tmp_path):
    path = write_waveform(tmp_path / "run.txt")
    lines = path.read_text().splitlines()
    words = lines[1].split()
    words[1] = f"{2 * rectifier.DISCHARGED_LIMIT:.12e}"
    lines[1] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not discharged"):
        measure(path, CYCLES)


# ------------------------------------------------------------------
# Amplitudes, DC and gate share
# ------------------------------------------------------------------

def test_synthetic_run_gives_amplitudes_dc_and_share(tmp_path):
    found = measure(write_waveform(tmp_path / "run.txt", shares=(93.0, 96.0), swings=(30e-3, 27e-3)), CYCLES)
    assert found["pump1_amplitude_{}_mv"] == pytest.approx(30.0, rel=0.01)
    assert found["gate1_amplitude_{}_mv"] == pytest.approx(0.93 * 30.0, rel=0.01)
    assert found["pump10_amplitude_{}_mv"] == pytest.approx(27.0, rel=0.01)
    assert found["gate10_amplitude_{}_mv"] == pytest.approx(0.96 * 27.0, rel=0.01)
    assert found["gate1_share_{}_pct"] == pytest.approx(93.0, rel=0.01)
    assert found["gate10_share_{}_pct"] == pytest.approx(96.0, rel=0.01)
    assert found["gate1_dc_{}_mv"] == pytest.approx(GATE_DC * 1e3, rel=0.01)
    assert found["gate10_dc_{}_mv"] == pytest.approx(GATE_DC * 1e3, rel=0.01)
    assert found["pump1_centre_{}_mv"] == pytest.approx(CENTRE1 * 1e3, rel=0.01)
    assert found["pump10_centre_{}_mv"] == pytest.approx(CENTRE10 * 1e3, rel=0.01)


def test_pump_dc_is_relative_to_the_anode(tmp_path):
    found = measure(write_waveform(tmp_path / "run.txt"), CYCLES)
    start = rectifier.span_start(CYCLES)
    middle_output = SLOPE * (start + CYCLES) / 2 * rectifier.PERIOD
    assert found["pump1_dc_{}_mv"] == pytest.approx((CENTRE1 + HOLD1_SHARE * middle_output / 2) * 1e3, rel=1e-3)
    anode10 = CENTRE10 + (1 - HOLD9_SHARE) * middle_output / 2
    assert found["pump10_dc_{}_mv"] == pytest.approx(anode10 * 1e3, rel=1e-3)


def gate_share_row():
    rows = tomllib.loads(RSSI.read_text())["spec"]
    return next(row for row in rows if row["figure"] == "rectifier.gate_share_pct")


def test_gate_share_row_binds_every_corner():
    row = gate_share_row()
    assert not row.get("stretch", False)
    assert "corners" not in row


@pytest.mark.parametrize("offset", [-0.05, 0.05])
def test_share_either_side_of_the_row(tmp_path, capsys, offset):
    least = gate_share_row()["min"]
    write_waveform(tmp_path / "rectifier_m25dbm.txt", shares=(least + 1.0, least + offset))
    write_waveform(tmp_path / "rectifier_m35dbm.txt", slope=SLOPE / 10, settle_slope=SLOPE / 10,
                   shares=(least + 2.0, least + 1.5))
    assert post(["--folder", str(tmp_path), "--cycles", str(CYCLES), "-25", "-35"]) == 0
    share = printed_figures(capsys)["gate_share_pct"]
    assert share == pytest.approx(least + offset, abs=0.005)
    assert (share < least) == (offset < 0)


@pytest.mark.parametrize("shares", [(96.0, 97.0), (97.0, 96.0)])
def test_lesser_share_is_picked_in_either_order(tmp_path, capsys, shares):
    write_waveform(tmp_path / "rectifier_m25dbm.txt", shares=shares)
    assert post(["--folder", str(tmp_path), "--cycles", str(CYCLES), "-25"]) == 0
    assert printed_figures(capsys)["gate_share_pct"] == pytest.approx(96.0, abs=0.01)


@pytest.mark.parametrize("shares", [[96.0, 97.0], [97.0, 96.0]])
def test_least_share_in_either_order(shares):
    assert rectifier.least_share(shares) == 96.0


@pytest.mark.parametrize("shares", [[], [96.0, math.nan]])
def test_no_least_share_fails(shares):
    with pytest.raises(MeasureError, match="no least gate share"):
        rectifier.least_share(shares)


def test_swing_from_too_few_samples_fails():
    per_cycle = rectifier.MINIMUM_POINTS_PER_CYCLE - 1
    time = [index * rectifier.PERIOD / per_cycle for index in range(10 * per_cycle + 1)]
    values = [math.sin(2 * math.pi * rectifier.RF_HZ * moment) for moment in time]
    with pytest.raises(MeasureError, match="too few for the RF swing"):
        rectifier.fundamental(time, values, 0, 10)


def test_swing_from_the_fewest_samples_passes():
    per_cycle = rectifier.MINIMUM_POINTS_PER_CYCLE
    time = [index * rectifier.PERIOD / per_cycle for index in range(10 * per_cycle + 1)]
    values = [0.01 * math.sin(2 * math.pi * rectifier.RF_HZ * moment + 0.4) for moment in time]
    assert rectifier.fundamental(time, values, 0, 10) == pytest.approx(0.01, rel=0.01)


def test_pump_without_swing_fails():
    with pytest.raises(MeasureError, match="no RF swing"):
        rectifier.share_pct(1e-3, 0.0, 10)


# ------------------------------------------------------------------
# Pump drift
# ------------------------------------------------------------------

def stepped_levels(level, drift, cycles=CYCLES):
    """Centred pump DC that steps by drift between the halves of the span, about its level."""
    start = rectifier.span_start(cycles)
    middle = start + (cycles - start) // 2
    return [level - drift / 2 if cycle < middle else level + drift / 2 for cycle in range(cycles)]


@pytest.mark.parametrize("level", [1e-3, 1e-6])
@pytest.mark.parametrize("sign", [1, -1])
def test_drift_just_past_bound_fails(level, sign):
    bound = rectifier.drift_bound(level)
    with pytest.raises(MeasureError, match="stage 10 drifts"):
        rectifier.pump_drift(10, stepped_levels(level, sign * 1.01 * bound), rectifier.span_start(CYCLES))


@pytest.mark.parametrize("level", [1e-3, 1e-6])
@pytest.mark.parametrize("sign", [1, -1])
def test_drift_just_inside_bound_passes(level, sign):
    bound = rectifier.drift_bound(level)
    found_level, drift = rectifier.pump_drift(1, stepped_levels(level, sign * 0.99 * bound),
                                              rectifier.span_start(CYCLES))
    assert found_level == pytest.approx(level, rel=0.05)
    assert drift == pytest.approx(sign * 0.99 * bound, rel=1e-6)


def test_bound_is_a_share_of_the_level_above_the_floor():
    level = 1e-3
    assert rectifier.drift_bound(level) == pytest.approx(rectifier.DRIFT_SHARE_PCT / 100 * level)
    assert rectifier.drift_bound(-level) == rectifier.drift_bound(level)
    assert rectifier.drift_bound(0.0) == rectifier.DRIFT_FLOOR


def test_drifting_pump_fails_the_run(tmp_path):
    path = write_waveform(tmp_path / "run.txt", drift10=4 * rectifier.drift_bound(CENTRE10))
    with pytest.raises(MeasureError, match="stage 10 drifts"):
        measure(path, CYCLES)


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure(tmp_path / "rectifier_m25dbm.txt", CYCLES)


@pytest.mark.parametrize("case, message", [
    ("rectifier_gates_text_line.txt",  "cannot be read"),
    ("rectifier_gates_truncated.txt",  "cannot be read"),
    ("rectifier_gates_nan.txt",        "cannot be read"),
    ("rectifier_no_gate10.txt",        "no column gate10"),
    ("rectifier_text_line.txt",        "no column gate1, hold1, gate10, hold9"),
    ("rectifier_truncated.txt",        "no column gate1, hold1, gate10, hold9"),
    ("rectifier_nan.txt",              "no column gate1, hold1, gate10, hold9"),
    ("rectifier_empty.txt",            "empty"),
    ("rectifier_header.txt",           "header"),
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
    printed = printed_figures(capsys)
    assert printed["slope_m25dbm"] == pytest.approx(SLOPE, rel=0.01)
    assert printed["slope_m35dbm"] == pytest.approx(SLOPE / 10, rel=0.01)
    assert {"pump1_dc_m25dbm_mv", "pump10_dc_m35dbm_mv", "decay_m25dbm_per_us", "gate10_amplitude_m35dbm_mv",
            "gate1_share_m25dbm_pct", "pump10_drift_m35dbm_uv", "gate_share_pct"} <= set(printed)


def test_post_prints_nothing_when_one_power_fails(tmp_path, capsys):
    write_waveform(tmp_path / "rectifier_m25dbm.txt")
    assert post(["--folder", str(tmp_path), "--cycles", str(CYCLES), "-25", "-35"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "rectifier_m35dbm.txt is missing" in captured.err


def test_post_gives_no_slope_when_a_pump_drifts(tmp_path, capsys):
    write_waveform(tmp_path / "rectifier_m25dbm.txt", drift10=4 * rectifier.drift_bound(CENTRE10))
    assert post(["--folder", str(tmp_path), "--cycles", str(CYCLES), "-25"]) == 0
    captured = capsys.readouterr()
    assert "not measured at -25 dBm" in captured.out and "stage 10 drifts" in captured.out
    printed = {line.split(" = ")[0] for line in captured.out.splitlines() if " = " in line}
    assert not printed & {"slope_m25dbm", "decay_m25dbm_per_us", "pump1_dc_m25dbm_mv", "pump10_centre_m25dbm_mv"}
    assert {"gate_share_pct", "gate1_share_m25dbm_pct", "gate10_amplitude_m25dbm_mv"} <= printed


def test_convergence_fails_when_a_pump_drifts(tmp_path, capsys):
    for run in ("normal", "tight"):
        write_waveform(tmp_path / f"rectifier_m25dbm_{run}.txt", drift10=4 * rectifier.drift_bound(CENTRE10))
    assert post(["--folder", str(tmp_path), "--cycles", str(CYCLES), "--convergence", "-25"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "stage 10 drifts" in captured.err


def test_post_prints_convergence_at_each_power(tmp_path, capsys):
    for tag, slope in (("m25dbm", SLOPE), ("m35dbm", SLOPE / 10)):
        write_waveform(tmp_path / f"rectifier_{tag}_normal.txt", slope=slope, settle_slope=slope)
        write_waveform(tmp_path / f"rectifier_{tag}_tight.txt", slope=slope * 1.01, settle_slope=slope * 1.01)
    assert post(["--folder", str(tmp_path), "--cycles", str(CYCLES), "--convergence", "-25", "-35"]) == 0
    printed = printed_figures(capsys)
    assert printed["convergence_m25dbm_pct"] == pytest.approx(1.0, abs=0.2)
    assert printed["convergence_m35dbm_pct"] == pytest.approx(1.0, abs=0.2)
    assert printed["pump_scatter_m35dbm_uv"] == pytest.approx(0.0, abs=0.01)


def test_convergence_without_tight_run_fails(tmp_path, capsys):
    for tag in ("m25dbm_normal", "m25dbm_tight", "m35dbm_normal"):
        write_waveform(tmp_path / f"rectifier_{tag}.txt")
    assert post(["--folder", str(tmp_path), "--cycles", str(CYCLES), "--convergence", "-25", "-35"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "rectifier_m35dbm_tight.txt is missing" in captured.err


def test_post_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post(["--cycles", str(CYCLES), "-25"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# ------------------------------------------------------------------
# Deck tolerances
# ------------------------------------------------------------------

BENCHES = Path(__file__).parents[1] / "benches"
RF_OPTIONS = {"reltol": 1e-5, "abstol": 1e-16, "chgtol": 1e-18, "vntol": 1e-9}


def deck_options(text):
    """Values of the .options lines of a deck, in the order they stand."""
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".options"):
            for word in line.split()[1:]:
                if "=" in word:
                    name, value = word.split("=", 1)
                    found[name.lower()] = float(value)
    return found


@pytest.mark.parametrize("deck", ["rectifier.sp", "rectifier_convergence.sp"])
def test_rf_decks_set_every_tolerance(deck):
    options = deck_options((BENCHES / deck).read_text())
    assert {name: options.get(name) for name in RF_OPTIONS} == RF_OPTIONS


def test_tight_runs_halve_reltol_and_vntol():
    lines = [line.split() for line in (BENCHES / "rectifier_convergence.sp").read_text().splitlines()
             if line.startswith("option ")]
    assert lines == [["option", "reltol=5e-6", "vntol=5e-10"]] * 2


def test_deck_without_vntol_is_caught():
    text = (BENCHES / "rectifier.sp").read_text().replace(".options vntol=1e-9", "")
    assert deck_options(text).get("vntol") is None
