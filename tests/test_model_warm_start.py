# ------------------------------------------------------------------
# test_model_warm_start.py   pump levels that start the rectifier bench
# ------------------------------------------------------------------

import re
from dataclasses import replace

import pytest

from ribbon_tally.model import warm_start
from ribbon_tally.model.ladder import KIT_LAW, Ladder, ModelError, emf_amplitude, load_kit, read_coupling
from ribbon_tally.model.warm_start import POWERS
from ribbon_tally.model.window import conditions

from test_model_kit_bias import bias_path

CORNERS = {"tt": 1.80, "ss_cold": 1.62, "ff_hot": 1.98}

# V_b of the replica at each corner, Rectifier and timing model, section 7
REPLICA_BIAS = {"tt": 0.211, "ss_cold": 0.368, "ff_hot": 0.078}


@pytest.fixture(scope="module")
def bias(request):
    return bias_path(request.config.cache)


@pytest.fixture(scope="module")
def kit(bias):
    return load_kit(KIT_LAW, bias)


@pytest.fixture(scope="module")
def starts(bias):
    return warm_starts_by_case(warm_start.warm_starts(bias_path=bias))


def warm_starts_by_case(found):
    return {(start.corner.name, start.power): start for start in found}


def write_limits(path, corners, passives=""):
    lines = []
    for name, process, temp, vdd in corners:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"temp = {temp}", f"vdd = {vdd}",
                  passives, ""]
    path.write_text("\n".join(lines))
    return path


def corner_coupling(kit, corner):
    return kit.corner_coupling(read_coupling(warm_start.COUPLING), warm_start.read_corners()[corner].passives)


# ------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------

def test_every_corner_and_power_has_ten_levels(starts):
    assert set(starts) == {(corner, power) for corner in CORNERS for power in POWERS}
    for start in starts.values():
        assert len(start.pumps) == 10


@pytest.mark.parametrize("corner", list(CORNERS))
def test_each_corner_starts_at_its_own_replica_bias(starts, kit, corner):
    law = kit.laws[corner]
    expected = law.replica_gate(warm_start.REPLICA_CURRENT * conditions(kit)[corner].reference)
    for power in POWERS:
        assert starts[corner, power].gate == pytest.approx(expected, rel=1e-12)
        assert starts[corner, power].gate == pytest.approx(REPLICA_BIAS[corner], abs=1e-3)


def test_no_corner_starts_at_the_old_fixed_bias(starts):
    gates = {corner: starts[corner, POWERS[0]].gate for corner in CORNERS}
    assert gates["ff_hot"] < gates["tt"] < gates["ss_cold"]
    assert all(abs(gate - 0.25) > 0.03 for gate in gates.values())


@pytest.mark.parametrize("corner", list(CORNERS))
def test_each_level_balances_the_two_devices(starts, kit, corner):
    coupling = corner_coupling(kit, corner)
    start = starts[corner, -25]
    ladder = Ladder(kit.laws[corner], coupling, start.gate, stages=1)
    amplitude = emf_amplitude(-25) * coupling.pump_share
    into = ladder.first(0.0, start.pumps[0], amplitude)
    out_of = ladder.second(start.pumps[0], 0.0, amplitude)
    assert into == pytest.approx(out_of, rel=1e-6)


def test_levels_follow_the_kits_pump_dc_at_their_own_bias(starts, kit):
    """The kit's pump DC moves with the gate bias, so a corner's level is not the one that 0.25 V gives."""
    coupling = corner_coupling(kit, "ff_hot")
    amplitude = emf_amplitude(-25) * coupling.pump_share
    law = kit.laws["ff_hot"]
    start = starts["ff_hot", -25]
    fixed = Ladder(law, coupling, law.reference_gate).pump_levels(amplitude)
    moved = law.shifted(amplitude, start.gate) - law.shifted(amplitude)
    assert start.pumps[0] - fixed[0] == pytest.approx(moved, rel=0.02)


def test_levels_follow_the_second_order_form_and_the_kits_shift(starts, kit):
    """pump DC above the input is (a^2/4)(s - d - g(k1 + k2)) with the outputs discharged, plus the kit's shift."""
    coupling = corner_coupling(kit, "tt")
    law = kit.laws["tt"]
    amplitude = emf_amplitude(-35) * coupling.pump_share
    shares = coupling.gate_share + coupling.gate_leak_share
    expected = amplitude ** 2 / 4 * (law.source_factor - law.drain_factor - law.gate_factor * shares)
    start = starts["tt", -35]
    assert start.pumps[0] == pytest.approx(expected + law.shifted(amplitude, start.gate), rel=0.02)


def test_corners_take_their_own_mim_plates(starts, kit):
    assert warm_start.read_corners()["ss_cold"].passives == "hh"
    assert warm_start.read_corners()["ff_hot"].passives == "ll"
    assert corner_coupling(kit, "ss_cold").pump_share > corner_coupling(kit, "tt").pump_share


def test_corner_takes_the_law_at_its_process_and_temperature(starts):
    assert starts["ss_cold", -25].law == "ss_cold"
    assert starts["ff_hot", -35].law == "ff_hot"


# ------------------------------------------------------------------
# Include file
# ------------------------------------------------------------------

def test_include_file_selects_corner_by_vdd_and_sets_every_pump(starts):
    text = warm_start.deck_text(list(starts.values()))
    for vdd in CORNERS.values():
        assert f"abs(vdd - {vdd:g}) < " in text
    assert ".csparam warm_known" in text
    for stage in range(1, 11):
        assert re.search(rf"(?m)^\.ic v\(xdut\.x{stage}\.pump\) += \{{warm_pump{stage}\}}$", text)
    for node in ["xdut.s1", "xdut.s9", "out"]:
        assert re.search(rf"(?m)^\.ic v\({re.escape(node)}\) += 0$", text)
    assert not re.search(r"(?m)^\.ic .*\.g[ds]\)", text)


def test_include_file_holds_each_case_once(starts):
    text = warm_start.deck_text(list(starts.values()))
    line = next(line for line in text.splitlines() if line.startswith(".param warm_pump1 "))
    level = starts["ss_cold", -35].pumps[0]
    assert line.count("warm_case ==") == len(starts)
    assert f"{level:.6e}" in line


@pytest.mark.xfail(strict=True, reason="listed miss: the committed warm start predates the kit's pump DC and MIM "
                                        "corners of the model; it is rewritten by make warm-start when the bench "
                                        "takes the new levels")
def test_committed_include_file_is_the_writers_output(starts):
    assert warm_start.DECK.read_text() == warm_start.deck_text(list(starts.values()))


# ------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------

@pytest.mark.parametrize("current", [0.9 * 0.05e-9, 1.1 * 20e-9])
def test_replica_current_outside_the_kit_sweep_is_refused(bias, current):
    with pytest.raises(ModelError, match="outside the kit's sweep"):
        warm_start.warm_starts(["tt"], replica_current=current, bias_path=bias)


def test_replica_current_just_inside_the_kit_sweep_is_read(kit, bias):
    lowest = kit.laws["tt"].replica_current[0]
    assert kit.laws["tt"].replica_gate(1.001 * lowest) < kit.laws["tt"].replica_gate(2 * lowest)
    with pytest.raises(ModelError, match="outside the kit's bias table"):
        warm_start.warm_starts(["tt"], replica_current=1.001 * lowest, bias_path=bias)
    found = warm_start.warm_starts(["tt"], replica_current=0.25e-9, bias_path=bias)
    assert found[0].gate == pytest.approx(kit.laws["tt"].replica_gate(0.25e-9))


def test_starts_with_two_replica_currents_are_refused(starts):
    found = list(starts.values())
    found[0] = replace(found[0], replica=2 * found[0].replica)
    with pytest.raises(ModelError, match="one replica current"):
        warm_start.deck_text(found)


def test_include_file_names_each_corners_bias(starts):
    text = warm_start.deck_text(list(starts.values()))
    assert "at V_b = 0.25 V" not in text
    for corner in CORNERS:
        row = next(line for line in text.splitlines() if re.match(rf"\* \d+ +{corner} ", line))
        assert f"{starts[corner, POWERS[0]].gate * 1e3:.1f}" in row.split()


def test_unknown_corner_is_refused(bias):
    with pytest.raises(ModelError, match="no sign-off corner tt_hot"):
        warm_start.warm_starts(["tt", "tt_hot"], bias_path=bias)


@pytest.mark.parametrize("power", [-30.0, -25.1])
def test_unknown_power_is_refused(bias, power):
    with pytest.raises(ModelError, match="runs -25, -35 dBm"):
        warm_start.warm_starts(["tt"], powers=[-25.0, power], bias_path=bias)


def test_missing_kit_file_is_refused(bias, tmp_path):
    with pytest.raises(ModelError, match="cannot read the kit law"):
        warm_start.warm_starts(["tt"], kit_path=tmp_path / "kit_law.toml", bias_path=bias)


def test_missing_bias_table_is_refused(tmp_path):
    with pytest.raises(ModelError, match="cannot read the kit's bias table"):
        warm_start.warm_starts(["tt"], bias_path=tmp_path / "kit_bias.toml")


def test_missing_coupling_file_is_refused(bias, tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        warm_start.warm_starts(["tt"], coupling_path=tmp_path / "coupling.txt", bias_path=bias)


def test_missing_limits_file_is_refused(bias, tmp_path):
    with pytest.raises(ModelError, match="cannot read the corners"):
        warm_start.warm_starts(["tt"], limits_path=tmp_path / "limits.toml", bias_path=bias)


def test_corner_without_a_law_is_refused(bias, tmp_path):
    limits = write_limits(tmp_path / "limits.toml", [("tt", "tt", 27, 1.80), ("tt_warm", "tt", 50, 1.90)])
    with pytest.raises(ModelError, match="no condition at tt, 50 C"):
        warm_start.warm_starts(["tt_warm"], limits_path=limits, bias_path=bias)


@pytest.mark.parametrize("passives", ['res = "high"\ncap = "low"', 'res = "mid"\ncap = "mid"', 'cap = "high"'])
def test_corner_whose_passives_the_kit_cannot_pair_is_refused(tmp_path, passives):
    limits = write_limits(tmp_path / "limits.toml", [("ss_cold", "ss", -40, 1.62)], passives)
    with pytest.raises(ModelError, match="moves both together"):
        warm_start.read_corners(limits)


def test_corner_with_both_passives_high_takes_the_high_section(tmp_path):
    limits = write_limits(tmp_path / "limits.toml", [("ss_cold", "ss", -40, 1.62)], 'res = "high"\ncap = "high"')
    assert warm_start.read_corners(limits)["ss_cold"].passives == "hh"


@pytest.mark.parametrize("second", [1.809, 1.791])
def test_corners_the_deck_cannot_tell_apart_are_refused(tmp_path, second):
    limits = write_limits(tmp_path / "limits.toml", [("tt", "tt", 27, 1.80), ("tt_hot", "tt", 85, second)])
    with pytest.raises(ModelError, match="cannot tell them apart"):
        warm_start.read_corners(limits)


def test_corners_just_far_enough_apart_are_read(tmp_path):
    limits = write_limits(tmp_path / "limits.toml", [("tt", "tt", 27, 1.80), ("tt_hot", "tt", 85, 1.811)])
    assert set(warm_start.read_corners(limits)) == {"tt", "tt_hot"}


def test_writer_reports_refusal_and_writes_nothing(bias, tmp_path, capsys):
    out = tmp_path / "warm.spice"
    assert warm_start.main(["--kit", str(tmp_path / "kit_law.toml"), "--bias", str(bias), "--out", str(out)]) == 1
    assert "cannot read the kit law" in capsys.readouterr().err
    assert not out.exists()
