# ------------------------------------------------------------------
# test_model_characterise.py   kit runs behind the device law
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from ribbon_tally.blocks.rectifier import rectifier
from ribbon_tally.drawing import Library
from ribbon_tally.model import characterise
from ribbon_tally.model.characterise import CharacteriseError, Condition
from ribbon_tally.model.ladder import Coupling, load_kit

TYPICAL = Condition("tt", "tt", 27, "tt")
PARAMETERS = (-27.0, 24.8, 30.7, 1.4)


def test_fit_recovers_the_law_it_was_given():
    pairs = characterise.terminal_pairs()
    gate = np.arange(0.0, 0.6, 0.01)
    current = np.column_stack([characterise.law(PARAMETERS, gate, source, drain) for source, drain in pairs])
    fitted, reference, rms, worst = characterise.fit_law(TYPICAL, pairs, gate, current)
    assert fitted == pytest.approx(PARAMETERS, rel=1e-4)
    assert rms < 1e-6 and worst < 1e-5
    offset, gate_factor, source_factor, drain_factor = PARAMETERS
    saturated = math.exp(drain_factor * 0.08) - math.exp(-source_factor * 0.08)
    expected = (math.log(1e-9) - offset - math.log(saturated)) / gate_factor
    assert reference == pytest.approx(expected, abs=1e-6)


def test_fit_refuses_a_current_that_does_not_rise():
    pairs = characterise.terminal_pairs()
    gate = np.arange(0.0, 0.6, 0.01)
    current = np.ones((len(gate), len(pairs))) * 1e-9
    with pytest.raises(CharacteriseError):
        characterise.fit_law(TYPICAL, pairs, gate, current)


def test_printed_value_that_is_missing_fails():
    log = "v(p) = 1.5e-3\nsomething else\n"
    assert characterise.printed_values(log, ("v(p)",)) == {"v(p)": 1.5e-3}
    with pytest.raises(CharacteriseError):
        characterise.printed_values(log, ("v(p)", "i(vout)"))


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CharacteriseError):
        characterise.library_line("tt")
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(CharacteriseError):
        characterise.library_line("tt")


def test_written_table_reads_back(tmp_path):
    rows = [(amplitude, 2e-12 * amplitude / 0.002, 2.1e-12 * amplitude / 0.002, 1e-5, 1e-5)
            for amplitude in characterise.AMPLITUDES]
    offsets = [(0.0005, 0.064, 1e-10, 1e-10)]
    gates = [0.15 + 0.025 * index for index in range(len(characterise.REPLICA_CURRENTS))]
    results = {TYPICAL: (PARAMETERS, 0.25, 0.02, 0.1, rows, offsets, gates)}
    shares = Coupling(pump_share=0.97, gate_share=0.98, gate_leak_share=0.01, output_farad=2e-13, pump_farad=2e-13)
    path = tmp_path / "kit_law.toml"
    path.write_text(characterise.format_table(results, shares, {"ohm_tt_27": 7.4e5}))
    kit = load_kit(path)
    assert kit.laws["tt"].gate_factor == pytest.approx(24.8)
    assert kit.laws["tt"].correction[0] == pytest.approx(2 / 2.1, rel=1e-5)
    assert kit.coupling.gate_share == pytest.approx(0.98)
    assert kit.laws["tt"].replica_gate(characterise.REPLICA_CURRENTS[1]) == pytest.approx(0.175)


def test_kit_average_agrees_with_the_committed_table(tmp_path):
    law = load_kit().laws["tt"]
    amplitude = 0.032
    index = law.amplitude.index(amplitude)
    _, current = characterise.kit_stage(TYPICAL, tmp_path, law.reference_gate, amplitude)
    parameters = (law.offset, law.gate_factor, law.source_factor, law.drain_factor)
    _, modelled = characterise.law_stage(parameters, law.reference_gate, amplitude)
    assert current / modelled == pytest.approx(law.correction[index], rel=0.005)


def test_schematic_coupling_from_the_bench_deck(tmp_path):
    netlist = tmp_path / "rectifier.spice"
    netlist.write_text(rectifier(Library()).subcircuit.netlist())
    found = characterise.coupling(tmp_path, netlist)
    committed = load_kit().coupling
    assert found.gate_share == pytest.approx(committed.gate_share, rel=1e-4)
    assert found.output_farad == pytest.approx(committed.output_farad, rel=1e-4)
