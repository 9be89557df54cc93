# ------------------------------------------------------------------
# test_model_compare.py   model against the rectifier bench
# ------------------------------------------------------------------

import math
from dataclasses import replace

import numpy as np
import pytest

from ribbon_tally.model import compare, warm_start
from ribbon_tally.model.compare import LIMIT_PCT, BenchRun, Row
from ribbon_tally.model.ladder import KIT_LAW, STAGES, Ladder, ModelError, emf_amplitude

from test_model_kit_bias import bias_path


@pytest.fixture(scope="module")
def bias(request):
    return bias_path(request.config.cache)


@pytest.fixture(scope="module")
def setting(bias):
    return compare.Setting(bias_path=bias)


@pytest.fixture(scope="module")
def rows(setting):
    return {row.bench.case: row for row in compare.rows(setting)}


# ------------------------------------------------------------------
# The comparison at the locked corners
# ------------------------------------------------------------------

@pytest.mark.parametrize("case", ["tt", "ss_cold", "ff_hot"])
def test_model_within_ten_percent_of_the_bench_at_each_locked_corner(rows, case):
    row = rows[case]
    assert row.bench.judged
    for model, bench in zip(row.model, row.bench.slopes):
        assert model == pytest.approx(bench, rel=LIMIT_PCT / 100)


def test_model_spreads_the_corners_as_the_bench_does(rows):
    """The corners' spread of S at -25 dBm, in dB of input at the bench's local slope of 0.238 per dB."""
    def spread(slopes):
        return math.log(slopes["ff_hot"] / slopes["ss_cold"]) / 0.238

    model = spread({case: rows[case].model[0] for case in ("ss_cold", "ff_hot")})
    bench = spread({case: rows[case].bench.slopes[0] for case in ("ss_cold", "ff_hot")})
    assert bench == pytest.approx(3.46, abs=0.02)
    assert model == pytest.approx(bench, abs=0.2)


def test_every_locked_corner_is_judged_at_the_bench_conditions():
    judged = [run for run in compare.BENCH if run.judged]
    assert sorted(run.corner for run in judged) == ["ff_hot", "ss_cold", "tt"]
    assert all(run.cycles == 240 and run.netlist == "extracted" for run in judged)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_bench_pumps_rise_from_the_warm_start(setting, corner):
    """The deck's levels lie below where the pumps hold with their gates at V_b, so the model's pumps rise."""
    bench = next(run for run in compare.BENCH if run.case == corner)
    coupling = setting.coupling(bench)
    law = setting.kit.laws[corner]
    pumps = setting.warm_start(setting.corner(corner), -25)
    ladder = compare.bench_ladder(law, coupling, bench.bias, pumps)
    assert ladder.gate_origin == pumps
    amplitude = emf_amplitude(-25) * coupling.pump_share
    rate = ladder.derivative(amplitude)(0.0, np.concatenate((pumps, np.zeros(STAGES))))
    assert np.all(rate[:STAGES] > 0)
    assert ladder.pump_levels(amplitude, held=True)[0] > pumps[0]


# ------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------

def row_with(first, second):
    run = BenchRun("tt", "tt", 0.21, (100.0, 10.0), 240, "extracted", "run")
    return Row(run, (first, second), (0.0, 0.0))


@pytest.mark.parametrize("first, second, met", [
    (110.0, 10.0, True), (110.0 + 1e-9, 10.0, False), (90.0, 10.0, True), (90.0 - 1e-9, 10.0, False),
    (100.0, 11.0, True), (100.0, 11.0 + 1e-10, False), (100.0, 9.0 - 1e-10, False),
])
def test_limit_holds_at_ten_percent_and_not_just_past_it(first, second, met):
    assert row_with(first, second).met is met


def test_worst_difference_in_both_orders():
    assert row_with(105.0, 8.0).worst_pct == pytest.approx(-20.0)
    assert row_with(80.0, 10.5).worst_pct == pytest.approx(-20.0)


def test_report_marks_a_miss_and_leaves_the_earlier_rows_unjudged(setting):
    far = replace(compare.BENCH[0], slopes=(100.0, 10.0))
    earlier = compare.BENCH[3]
    text = compare.report(setting, [setting.row(far), setting.row(earlier)])
    assert "MISS" in text.splitlines()[3]
    assert text.splitlines()[4].endswith("not judged")


def test_main_fails_on_a_miss(monkeypatch, bias, tmp_path, capsys):
    far = replace(compare.BENCH[1], slopes=(100.0, 10.0))
    monkeypatch.setattr(compare, "BENCH", (compare.BENCH[0], far))
    out = tmp_path / "compare.txt"
    assert compare.main(["--bias", str(bias), "--out", str(out)]) == 1
    assert "from the bench at ss_cold" in capsys.readouterr().err
    assert "MISS" in out.read_text()


def test_main_passes_at_the_locked_corners(bias, tmp_path):
    out = tmp_path / "compare.txt"
    assert compare.main(["--bias", str(bias), "--out", str(out)]) == 0
    assert out.read_text().count(" met") == 3


@pytest.mark.parametrize("option", ["--bias", "--warm-start", "--limits", "--kit", "--extracted"])
def test_main_fails_on_a_missing_input(bias, tmp_path, capsys, option):
    arguments = ["--bias", str(bias), option, str(tmp_path / "absent")]
    assert compare.main(arguments) == 1
    assert "compare:" in capsys.readouterr().err


def test_warm_start_of_a_power_the_deck_lacks_fails(setting):
    with pytest.raises(ModelError, match="no pump levels for tt at -30 dBm"):
        setting.warm_start(setting.corner("tt"), -30)


# ------------------------------------------------------------------
# Warm-start levels
# ------------------------------------------------------------------

def test_held_level_balances_the_stage_with_its_gate_at_the_bias(setting):
    law = setting.kit.laws["tt"]
    ladder = Ladder(law, setting.layout, 0.2114)
    amplitude = emf_amplitude(-25) * setting.layout.pump_share
    held = ladder.pump_levels(amplitude, held=True)
    balanced = Ladder(law, setting.layout, 0.2114, gate_origin=held)
    inputs = np.zeros(STAGES)
    assert ladder.first(inputs, np.array(held), amplitude) == pytest.approx(
        balanced.second(np.array(held), inputs, amplitude), rel=1e-6)
    assert held[0] > ladder.pump_levels(amplitude)[0]


def test_level_moves_cover_every_corner_power_and_coupling(setting):
    found = compare.level_moves(setting, setting.layout)
    assert len(found) == len(setting.corners) * 2 * len(warm_start.POWERS)
    for _, _, _, written, settled, held in found:
        assert written > 0 and settled > 0 and held > 0


# ------------------------------------------------------------------
# Reading the written warm start
# ------------------------------------------------------------------

def written_deck(tmp_path, bias):
    starts = warm_start.warm_starts(bias_path=bias)
    path = tmp_path / "warm.spice"
    path.write_text(warm_start.deck_text(starts))
    return path, starts


def test_written_deck_reads_back(tmp_path, bias):
    path, starts = written_deck(tmp_path, bias)
    levels = warm_start.read_deck(path)
    for start in starts:
        assert levels[start.corner.vdd, start.power] == pytest.approx(start.pumps, rel=1e-6)


def test_committed_deck_reads_every_case():
    levels = warm_start.read_deck(warm_start.DECK)
    assert sorted(levels) == sorted((vdd, power) for vdd in (1.62, 1.8, 1.98) for power in (-35, -25))
    assert levels[1.8, -25][0] == pytest.approx(1.155167e-3)


@pytest.mark.parametrize("old, new", [
    (".param warm_pump3  =", "* .param warm_pump3  ="),
    ("warm_case == 4 ?", "warm_case == 7 ?"),
    (".param warm_corner =", ".param warm_corners ="),
    ("abs(power_dbm - (-25))", "abs(power - (-25))"),
])
def test_garbled_deck_fails(tmp_path, bias, old, new):
    path, _ = written_deck(tmp_path, bias)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ModelError):
        warm_start.read_deck(path)


def test_deck_that_sets_a_level_twice_fails(tmp_path, bias):
    path, _ = written_deck(tmp_path, bias)
    line = next(line for line in path.read_text().splitlines() if line.startswith(".param warm_pump2 "))
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(ModelError, match="sets warm_pump2 2 times"):
        warm_start.read_deck(path)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read the warm start"):
        warm_start.read_deck(tmp_path / "absent.spice")


def test_kit_law_path_reaches_the_setting(bias, tmp_path):
    with pytest.raises(ModelError, match="cannot read the kit law"):
        compare.Setting(kit_path=tmp_path / "kit_law.toml", bias_path=bias)
    assert compare.Setting(kit_path=KIT_LAW, bias_path=bias).kit.mim
