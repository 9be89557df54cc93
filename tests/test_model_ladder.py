# ------------------------------------------------------------------
# test_model_ladder.py   device law, ladder and kit table
# ------------------------------------------------------------------

import math
from pathlib import Path

import pytest
from scipy.optimize import brentq

from ribbon_tally.model import compare, equations
from ribbon_tally.model.ladder import KIT_LAW, Coupling, Ladder, ModelError, emf_amplitude, load_kit
from ribbon_tally.model.window import CHOSEN_BOTTOM, CHOSEN_WIDTH, Design, Evaluator

from test_model_kit_bias import bias_path

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture(scope="module")
def real(request):
    return load_kit(KIT_LAW, bias_path(request.config.cache))


def textbook(law):
    """The law's factors in the terms of the sympy module: V_t = 1/s, n = s/g."""
    return dict(slope_factor=law.source_factor / law.gate_factor, thermal_voltage=1 / law.source_factor,
                drain_factor=law.drain_factor)


# ------------------------------------------------------------------
# Law against the sympy module
# ------------------------------------------------------------------

def test_averaged_law_matches_the_bessel_form(kit):
    law = kit.laws["tt"]
    found = law.averaged(0.25, 0.003, -0.002, 0.05, 0.06, 0.01)
    expected = equations.symmetric_average_current(0.25, 0.003, -0.002, 0.05, 0.06, 0.01,
                                                    specific_current=math.exp(law.offset), **textbook(law))
    assert found == pytest.approx(expected, rel=1e-9)


def test_stage_current_matches_the_second_order_form(kit):
    law, coupling = kit.laws["tt"], Coupling(0.97, 1.0, 0.05, 200e-15, 200e-15)
    amplitude = 0.004
    ladder = Ladder(law, coupling, law.reference_gate, stages=1)
    pump = brentq(lambda value: ladder.first(0.0, value, amplitude) - ladder.second(value, 0.0, amplitude),
                  -0.1, 0.1, xtol=1e-15)
    expected = equations.stage_current(amplitude, 0.05, 1.0, specific_current=math.exp(law.offset),
                                       gate_bias=law.reference_gate, **textbook(law))
    assert ladder.second(pump, 0.0, amplitude) == pytest.approx(expected, rel=0.02)


def test_stage_open_circuit_matches_the_second_order_form(kit):
    law, coupling = kit.laws["tt"], Coupling(0.97, 1.0, 0.05, 200e-15, 200e-15)
    amplitude = 0.004
    found = Ladder(law, coupling, law.reference_gate, stages=1).open_circuit(amplitude)
    expected = equations.open_circuit_voltage(amplitude, 0.05, 1.0, **textbook(law))
    assert found == pytest.approx(expected, rel=0.02)


def test_ten_stages_give_ten_times_the_open_circuit_voltage_at_small_swing(kit):
    law, coupling = kit.laws["tt"], Coupling(0.97, 1.0, 0.05, 200e-15, 200e-15)
    one = Ladder(law, coupling, law.reference_gate, stages=1).open_circuit(0.004)
    ten = Ladder(law, coupling, law.reference_gate).open_circuit(0.004)
    assert ten == pytest.approx(10 * one, rel=0.02)


def test_gate_share_below_the_leak_share_rectifies_backwards(kit):
    law = kit.laws["tt"]
    coupling = Coupling(0.97, 0.02, 0.5, 200e-15, 200e-15)
    assert Ladder(law, coupling, law.reference_gate, stages=1).open_circuit(0.01) < 0


def test_source_amplitude_by_hand():
    # sqrt(8 * 50 ohm * 1 mW * 10^-2.5) = 35.5656 mV, the rectifier bench's EMF at -25 dBm
    assert emf_amplitude(-25) == pytest.approx(35.5656e-3, rel=1e-5)


# ------------------------------------------------------------------
# Second simulation: the rectifier bench
# ------------------------------------------------------------------

def test_model_slope_within_fifteen_percent_of_the_schematic_bench(request):
    setting = compare.Setting(bias_path=bias_path(request.config.cache))
    schematic = next(run for run in compare.BENCH if run.netlist == "schematic")
    assert setting.row(schematic).model[0] == pytest.approx(schematic.slopes[0], rel=0.15)


def test_coupling_of_the_benched_layout_is_read_from_its_run():
    coupling = compare.coupling_from_text(compare.BENCH_LAYOUT, "bench layout")
    assert coupling.gate_share == pytest.approx((96.395 + 97.124) / 200)
    assert coupling.output_farad == pytest.approx(217.22e-15)
    assert coupling.pin_share == pytest.approx(0.99803)


def test_present_extracted_coupling_reads_whole():
    coupling = compare.read_coupling(Path(compare.__file__).with_name("coupling_extracted.txt"))
    assert 0.95 <= coupling.gate_share <= 1 and coupling.pin_share < 1


def coupling_line(gate_share_pct):
    return (f"rectifier_coupling tt: pump1_share_pct=86.9, pump10_share_pct=87.1, gate1_share_pct={gate_share_pct}, "
            f"gate10_share_pct={gate_share_pct}, leak1_share_pct=4.6, leak10_share_pct=9.4, output_ff=221.4, "
            f"pump_ff=240.5")


def test_coupling_share_of_one_is_read_and_zero_fails(tmp_path):
    path = tmp_path / "coupling.txt"
    path.write_text(coupling_line(100))
    assert compare.read_coupling(path).gate_share == 1.0
    path.write_text(coupling_line(0))
    with pytest.raises(ModelError):
        compare.read_coupling(path)


@pytest.mark.parametrize("text", ["", "rectifier_coupling tt: pin_share_pct=99.6",
                                  "rectifier_coupling tt: pump1_share_pct=86.9, pump10_share_pct=87.1, "
                                  "gate1_share_pct=190.7, gate10_share_pct=190.8, leak1_share_pct=4.6, "
                                  "leak10_share_pct=9.4, output_ff=221.4, pump_ff=240.5"])
def test_garbled_coupling_run_fails(tmp_path, text):
    path = tmp_path / "coupling.txt"
    path.write_text(text)
    with pytest.raises(ModelError):
        compare.read_coupling(path)


@pytest.mark.parametrize("pin, holds", [(100.0, True), (100.001, False), (0.0, False)])
def test_pin_share_of_one_is_read_and_past_it_fails(tmp_path, pin, holds):
    path = tmp_path / "coupling.txt"
    path.write_text(coupling_line(96.7).replace("tt: ", f"tt: pin_share_pct={pin}, "))
    if holds:
        assert compare.read_coupling(path).pin_share == pin / 100
    else:
        with pytest.raises(ModelError):
            compare.read_coupling(path)


def test_missing_coupling_run_fails(tmp_path):
    with pytest.raises(ModelError):
        compare.read_coupling(tmp_path / "absent.txt")


# ------------------------------------------------------------------
# Kit table
# ------------------------------------------------------------------

def garbled(tmp_path, old, new):
    text = KIT_LAW.read_text()
    assert old in text
    path = tmp_path / "kit_law.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_committed_kit_law_holds_every_condition(kit):
    assert sorted(kit.laws) == sorted(f"{process}{temp}" for process in ("tt", "ss", "ff")
                                      for temp in ("_cold", "", "_hot"))


def test_missing_kit_law_fails(tmp_path):
    with pytest.raises(ModelError):
        load_kit(tmp_path / "absent.toml")


@pytest.mark.parametrize("old, new", [
    ("gate_factor     = ", "gate_factor     = nan\n# "),
    ("gate_factor     = ", "gate_factor     = \"fast\" # "),
    ("[coupling]", "[couplings]"),
    ("amplitude       = [0.002, 0.004", "amplitude       = [0.004, 0.002"),
    ("process         = \"tt\"", "process         = \"nokit\""),
    ("kit_current     = [", "kit_current     = [-"),
    ("[replica]", "[replicas]"),
    ("replica_gate    = [", "replica_gate    = [0.9, "),
    ("ohm_tt_27       = ", "ohm_tt_27       = -"),
    ("output_farad    = ", "output_farad    = -"),
    ("offset          = ", "offset_typo     = "),
])
def test_garbled_kit_law_fails(tmp_path, old, new):
    with pytest.raises(ModelError):
        load_kit(garbled(tmp_path, old, new))


def test_unreadable_kit_law_fails(tmp_path):
    path = tmp_path / "kit_law.toml"
    path.write_bytes(b"[condition.tt]\nprocess = \xff\n")
    with pytest.raises(ModelError):
        load_kit(path)


# ------------------------------------------------------------------
# Window below the ladder's reach
# ------------------------------------------------------------------

def test_window_whose_bottom_gives_no_toggle_fails(real):
    result = Evaluator(real).evaluate(Design(), -45.0, 20.0, names=["tt"])
    assert result.failures
    assert not result.holds
    assert "toggle" in result.failures[0]


def test_chosen_design_holds_at_tt_and_its_worst_condition(real):
    result = Evaluator(real).evaluate(Design(), CHOSEN_BOTTOM, CHOSEN_WIDTH, names=["tt", "ff_cold"])
    assert not result.failures
    assert result.worst[0] == "ff_cold"
    assert result.worst[1] == pytest.approx(0.92, abs=0.01)
    assert result.results["tt"].error_db == pytest.approx(0.16, abs=0.01)
