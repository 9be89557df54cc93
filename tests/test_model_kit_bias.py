# ------------------------------------------------------------------
# test_model_kit_bias.py   kit's stage over gate offsets, MIM corners
# ------------------------------------------------------------------

import hashlib
import math
import os
from pathlib import Path

import numpy as np
import pytest

from ribbon_tally.model import characterise
from ribbon_tally.model.characterise import GATE_OFFSETS, MIM_SECTIONS, CharacteriseError
from ribbon_tally.model.ladder import (BIAS_AGREEMENT, KIT_LAW, Coupling, Ladder, Mim, ModelError, at_cap_corner,
                                       load_kit)
from ribbon_tally.primitives.rectifier_stage import STARTING

# ------------------------------------------------------------------
# Tables for the other model tests
# ------------------------------------------------------------------


def bias_path(cache):
    """The bias table from the kit, run once and kept in pytest's cache under the inputs that made it."""
    inputs = hashlib.sha256()
    for part in (KIT_LAW.read_bytes(), Path(characterise.__file__).read_bytes(),
                 os.environ.get("PDK_ROOT", "").encode(), repr(STARTING).encode()):
        inputs.update(part)
    path = cache.mkdir("ribbon_tally_kit_bias") / f"{inputs.hexdigest()[:16]}.toml"
    if not path.is_file():
        characterise.write_bias(path)
    return path


def neutral_bias(path, gate_scale=1.0, centre_scale=1.0, mims=None):
    """A bias table whose every row repeats the kit law's own, with the typical plates at every section.

    gate_scale multiplies the kit's current in the rows off the 1 nA gate,
    and centre_scale that in tt's row at it.
    """
    kit = load_kit()
    rows = {}
    for name, law in kit.laws.items():
        law_current = [1e-9 * amplitude ** 2 for amplitude in law.amplitude]
        law_pump = [1e-3 * amplitude ** 2 for amplitude in law.amplitude]
        found = {"kit_current": [], "law_current": [], "kit_pump": [], "law_pump": []}
        for offset in GATE_OFFSETS:
            scale = gate_scale if offset else centre_scale if name == "tt" else 1.0
            found["kit_current"].append([ratio * current * scale for ratio, current in zip(law.correction, law_current)])
            found["law_current"].append(law_current)
            found["kit_pump"].append([pump + shift for pump, shift in zip(law_pump, law.pump_shift)])
            found["law_pump"].append(law_pump)
        rows[name] = found
    typical = Mim(200e-15, 200e-15, 100e-15)
    mims = mims or {section: typical for section in MIM_SECTIONS}
    Path(path).write_text(characterise.format_bias(kit, rows, mims))
    return path


@pytest.fixture(scope="module")
def real(request):
    return load_kit(KIT_LAW, bias_path(request.config.cache))


@pytest.fixture
def neutral(tmp_path):
    return neutral_bias(tmp_path / "kit_bias.toml")


# ------------------------------------------------------------------
# Deck and table
# ------------------------------------------------------------------

def test_bias_deck_holds_one_stage_per_offset_and_swing():
    condition = characterise.CONDITIONS[1]
    lines, names = characterise.bias_deck(condition, 0.25, offsets=(-0.02, 0.0), amplitudes=(0.01, 0.02, 0.04))
    assert len(names) == 2 * 2 * 3
    assert sum(line.startswith("vout") for line in lines) == 6
    assert sum(line.startswith("xa") for line in lines) == 6 * characterise.PHASES
    gates = [line for line in lines if line.startswith("vga0_0_0 ")]
    assert gates and gates[0].endswith(f"{0.23 + characterise.CHECK_SHARES[0] * 0.01:.9e}")


def test_neutral_table_reads_back(neutral):
    kit = load_kit(KIT_LAW, neutral)
    law = kit.laws["tt"]
    assert law.gate_offsets == pytest.approx(GATE_OFFSETS)
    assert kit.mim["hh"] == Mim(200e-15, 200e-15, 100e-15)
    amplitude = law.amplitude[4]
    assert law.corrected(amplitude, law.reference_gate - 0.05) == pytest.approx(law.correction[4], rel=1e-6)
    assert law.shifted(amplitude, law.reference_gate + 0.05) == pytest.approx(law.pump_shift[4], rel=1e-6)


def test_ratio_between_offsets_is_linear(tmp_path):
    kit = load_kit(KIT_LAW, neutral_bias(tmp_path / "bias.toml", gate_scale=0.9))
    law = kit.laws["ss_cold"]
    amplitude = law.amplitude[5]
    centre = law.correction[5]
    assert law.corrected(amplitude, law.reference_gate - 0.02) == pytest.approx(0.9 * centre, rel=1e-7)
    assert law.corrected(amplitude, law.reference_gate - 0.01) == pytest.approx(0.95 * centre, rel=1e-7)


def test_gate_just_past_the_table_fails_and_its_edge_reads(neutral):
    law = load_kit(KIT_LAW, neutral).laws["tt"]
    amplitude = law.amplitude[3]
    edge = law.reference_gate + GATE_OFFSETS[-1]
    assert law.corrected(amplitude, edge) == pytest.approx(law.correction[3])
    with pytest.raises(ModelError, match="outside the kit's bias table"):
        law.corrected(amplitude, edge + 1e-4)
    with pytest.raises(ModelError, match="outside the kit's bias table"):
        law.shifted(amplitude, law.reference_gate + GATE_OFFSETS[0] - 1e-4)


def test_law_without_the_table_refuses_a_gate_off_the_reference():
    law = load_kit().laws["tt"]
    amplitude = law.amplitude[3]
    assert law.corrected(amplitude, law.reference_gate) == pytest.approx(law.correction[3])
    with pytest.raises(ModelError, match="needs the kit's bias table"):
        law.corrected(amplitude, law.reference_gate - 0.01)


def test_shift_is_exact_at_the_kit_swings_and_grows_with_the_square_between():
    law = load_kit().laws["tt"]
    for index in (0, 4, 11):
        assert law.shifted(law.amplitude[index]) == pytest.approx(law.pump_shift[index], rel=1e-9)
    low, high = law.amplitude[2], law.amplitude[3]
    middle = math.sqrt(low * high)
    per_square = (law.pump_shift[2] / low ** 2 + law.pump_shift[3] / high ** 2) / 2
    assert law.shifted(middle) == pytest.approx(per_square * middle ** 2, rel=1e-9)


def garbled_table(tmp_path, old, new):
    path = neutral_bias(tmp_path / "bias.toml")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new", [
    ("[mim.tt]", "[mims.tt]"),
    ("[mim.tt]", "[mim.typical]"),
    ("gate_farad     = ", "gate_farad     = -"),
    ("[condition.tt]", "[condition.tt_warm]"),
    ("gate_offset = [-0.08, -0.06", "gate_offset = [-0.06, -0.08"),
    ("-0.02, 0, 0.02", "-0.02, 0.01, 0.02"),
    ("amplitude   = [0.002", "amplitude   = [0.0021"),
    ("kit_current = [\n    [", "kit_current = [\n    [-"),
    ("law_pump    = [\n    [", "law_pump    = [\n    [\"x\", "),
])
def test_garbled_bias_table_fails(tmp_path, old, new):
    with pytest.raises(ModelError):
        load_kit(KIT_LAW, garbled_table(tmp_path, old, new))


def test_missing_or_unreadable_bias_table_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read the kit's bias table"):
        load_kit(KIT_LAW, tmp_path / "absent.toml")
    path = tmp_path / "bias.toml"
    path.write_bytes(b"[mim.tt]\ncoupling_farad = \xff\n")
    with pytest.raises(ModelError):
        load_kit(KIT_LAW, path)


@pytest.mark.parametrize("factor, holds", [(1 + 0.9 * BIAS_AGREEMENT, True), (1 + 1.1 * BIAS_AGREEMENT, False),
                                           (1 - 0.9 * BIAS_AGREEMENT, True), (1 - 1.1 * BIAS_AGREEMENT, False)])
def test_row_at_the_reference_must_repeat_the_kit_law(tmp_path, factor, holds):
    path = neutral_bias(tmp_path / "bias.toml", centre_scale=factor)
    if holds:
        load_kit(KIT_LAW, path)
    else:
        with pytest.raises(ModelError, match="another kit law"):
            load_kit(KIT_LAW, path)


# ------------------------------------------------------------------
# MIM corner
# ------------------------------------------------------------------

COUPLING = Coupling(pump_share=0.919, gate_share=0.967, gate_leak_share=0.028, output_farad=217e-15,
                    pump_farad=229e-15, pin_share=0.998)


def test_plates_at_their_typical_value_leave_the_coupling():
    typical = Mim(200e-15, 200e-15, 100e-15)
    moved = at_cap_corner(COUPLING, typical, typical)
    for name in Coupling.__dataclass_fields__:
        assert getattr(moved, name) == pytest.approx(getattr(COUPLING, name), rel=1e-12)


def test_larger_plates_by_hand():
    moved = at_cap_corner(COUPLING, Mim(200e-15, 200e-15, 100e-15), Mim(220e-15, 210e-15, 110e-15))
    to_rf = 0.919 / 0.998 * 229e-15
    assert moved.pump_share == pytest.approx(0.998 * (to_rf + 20e-15) / 249e-15)
    assert moved.pump_farad == pytest.approx(249e-15)
    assert moved.output_farad == pytest.approx(227e-15)
    rest = 100e-15 * (1 / 0.967 - 1)
    assert moved.gate_share == pytest.approx(110e-15 / (110e-15 + rest))
    assert moved.gate_leak_share == pytest.approx(0.028 / 1.1)


def test_corner_coupling_needs_the_sections(neutral):
    kit = load_kit(KIT_LAW, neutral)
    assert kit.corner_coupling(COUPLING, "hh").output_farad == pytest.approx(COUPLING.output_farad)
    with pytest.raises(ModelError, match="no MIM capacitance at section xx"):
        kit.corner_coupling(COUPLING, "xx")
    with pytest.raises(ModelError, match="at section tt, hh; make model measures it"):
        load_kit().corner_coupling(COUPLING, "hh")
    with pytest.raises(ModelError, match="at section tt; make model measures it"):
        load_kit().corner_coupling(COUPLING, "tt")


# ------------------------------------------------------------------
# Kit runs
# ------------------------------------------------------------------

def test_plates_follow_the_kits_area_and_edge_terms(real):
    # C = ca (w + dw)(l + dw): 2.0 fF/um2 and 0.15 um typical, 2.23 and 0.245 high, 1.78 and 0.055 low
    side, width, length = STARTING.coupling_side, STARTING.gate_width, STARTING.gate_length
    for section, area, edge in (("tt", 2.0e-15, 0.15), ("hh", 2.23e-15, 0.245), ("ll", 1.78e-15, 0.055)):
        assert real.mim[section].coupling_farad == pytest.approx(area * (side + edge) ** 2, rel=1e-4)
        assert real.mim[section].gate_farad == pytest.approx(area * (width + edge) * (length + edge), rel=1e-4)


def test_cold_law_overstates_the_kit_below_the_reference_gate(real):
    law = real.laws["ss_cold"]
    amplitude = 0.0327
    ratio = law.corrected(amplitude, 0.368) / law.corrected(amplitude)
    assert ratio == pytest.approx(0.955, abs=0.01)
    warm = real.laws["ff_hot"]
    assert warm.corrected(amplitude, 0.0796) / warm.corrected(amplitude) == pytest.approx(1.0, abs=0.01)


def test_kit_pump_lies_above_the_law_at_the_bench_swing(real):
    for name, gate in (("tt", 0.2114), ("ss_cold", 0.368), ("ff_hot", 0.0796)):
        law = real.laws[name]
        assert 20e-6 < law.shifted(0.0327, gate) < 200e-6


def test_mim_run_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CharacteriseError):
        characterise.mim_capacitances(tmp_path, "hh")


def test_gate_origin_of_the_wrong_length_fails(real):
    law = real.laws["tt"]
    ladder = Ladder(law, COUPLING, 0.2114, gate_origin=(1e-3,) * 9)
    with pytest.raises(ModelError, match="9 levels for 10 stages"):
        ladder.pump_levels(0.03)


def test_stage_with_its_gate_on_its_pump_matches_the_kit_check(real):
    """At the check's shares the mended stage settles at the kit's pump DC and carries the kit's current."""
    law = real.laws["ss_cold"]
    low, high = characterise.CHECK_SHARES
    coupling = Coupling(pump_share=1.0, gate_share=high, gate_leak_share=low, output_farad=2e-13, pump_farad=2e-13)
    amplitude, gate = law.amplitude[4], law.reference_gate + GATE_OFFSETS[2]
    ladder = Ladder(law, coupling, gate, stages=1)
    pump = ladder.pump_levels(amplitude)[0]
    parameters = (law.offset, law.gate_factor, law.source_factor, law.drain_factor)
    law_pump, law_current = characterise.law_stage(parameters, gate, amplitude)
    shift = law.shifted(amplitude, gate)
    assert pump == pytest.approx(law_pump + shift, rel=0.01)
    current = ladder.currents(np.array([pump]), np.zeros(1), amplitude)[1][0]
    assert current == pytest.approx(law_current * law.corrected(amplitude, gate), rel=0.01)
