# ------------------------------------------------------------------
# test_primitives.py   generators draw what their netlists say
# ------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from layout_devices import drawn_devices, netlist_devices
from ribbon_tally.blocks.rectifier import rectifier
from ribbon_tally.drawing import Box, Library
from ribbon_tally.primitives.guard import ptap_ring
from ribbon_tally.primitives.mim import mim
from ribbon_tally.primitives.mos import mos, pseudo_resistor, reset_pseudo_resistor, series
from ribbon_tally.primitives.rectifier_stage import rectifier_stage
from ribbon_tally.primitives.sweep import mim_cases, mim_test, mos_cases, mos_test, swept_names
from ribbon_tally.technology import LAYERS, ParameterError, rule

ROOT = Path(__file__).resolve().parents[1]


# ------------------------------------------------------------------
# Legal cases
# ------------------------------------------------------------------

@pytest.mark.parametrize("case", mos_cases(), ids=lambda case: "_".join(map(str, case)))
def test_mos_netlist_matches_drawing(case):
    part = mos_test(Library(), *case)
    kind, w, l, fingers = case
    assert netlist_devices(part) == drawn_devices(part)
    assert sum(drawn_devices(part).values()) == fingers


@pytest.mark.parametrize("case", mim_cases(), ids=lambda case: f"{case[0]}x{case[1]}")
def test_mim_netlist_matches_drawing(case):
    part = mim_test(Library(), *case)
    assert netlist_devices(part) == drawn_devices(part)


def test_series_and_pseudo_resistor_match_drawing():
    library = Library()
    for part in (series(library, "nfet_01v8", 0.42, 0.15, 3),
                 pseudo_resistor(library, "pfet_01v8", 0.42, 1.0)):
        assert netlist_devices(part) == drawn_devices(part)
    stack = library.find("nfet_01v8_w0p42_l0p15_s3").subcircuit
    assert [element.nodes for element in stack.elements] == [
        ("d", "g", "n1", "b"), ("n1", "g", "n2", "b"), ("n2", "g", "s", "b")]


def test_low_threshold_pfet_matches_drawing():
    part = mos(Library(), "pfet_01v8_lvt", 0.42, 0.35)
    assert netlist_devices(part) == drawn_devices(part)
    assert drawn_devices(part) == {("sky130_fd_pr__pfet_01v8_lvt", 0.42, 0.35): 1}


def _merged(library, part, layer):
    return kdb.Region(part.cell.begin_shapes_rec(library.layout.find_layer(*LAYERS[layer]))).merged()


@pytest.mark.parametrize("switch_kind, switch_l, name", [
    ("pfet_01v8", 0.15, "reset_pfet_01v8_w0p42_l1_pfet_01v8_l0p15"),
    ("pfet_01v8_lvt", 0.35, "reset_pfet_01v8_w0p42_l1_pfet_01v8_lvt_l0p35"),
])
def test_reset_switch_shares_the_gate_end_diffusion(switch_kind, switch_l, name):
    library = Library()
    part = reset_pseudo_resistor(library, "pfet_01v8", 0.42, 1.0, switch_l, switch_kind)
    assert part.name == name
    assert netlist_devices(part) == drawn_devices(part)
    assert drawn_devices(part)[(f"sky130_fd_pr__{switch_kind}", 0.42, switch_l)] == 1
    assert list(part.subcircuit.ports) == ["d", "s", "g", "b"]
    assert _merged(library, part, "diff").count() == 1


def test_low_threshold_reset_switch_keeps_its_lvtn_off_the_pseudo_resistor():
    library = Library()
    part = reset_pseudo_resistor(library, "pfet_01v8", 0.42, 1.0, 0.35, "pfet_01v8_lvt")
    lvtn = _merged(library, part, "lvtn")
    gates = _merged(library, part, "diff") & _merged(library, part, "poly")
    low, plain = gates & lvtn, gates - lvtn
    assert low.count() == 1 and plain.count() == 2
    assert lvtn.enclosing_check(low, rule("lvtn.gate_enclosure")).is_empty()
    assert lvtn.separation_check(plain, rule("lvtn.fet_sd_space") - rule("lvtn.gate_enclosure")).is_empty()
    assert low.separation_check(plain, rule("lvtn.fet_sd_space")).is_empty()
    assert not low.separation_check(plain, rule("lvtn.fet_sd_space") + 5).is_empty()


@pytest.mark.parametrize("kind, switch_kind, message", [
    ("nfet_01v8", None, "n-well"),
    ("pfet_01v8", "nfet_01v8", "n-well"),
    ("pfet_01v8_lvt", "pfet_01v8", "lvtn of the pseudo-resistor would reach over"),
])
def test_reset_pseudo_resistor_refuses(kind, switch_kind, message):
    with pytest.raises(ParameterError, match=message):
        reset_pseudo_resistor(Library(), kind, 0.42, 1.0, 0.35, switch_kind)


def test_rectifier_matches_drawing():
    library = Library()
    block = rectifier(library)
    stage = library.find("rectifier_stage")
    assert netlist_devices(stage) == drawn_devices(stage)
    assert netlist_devices(block) == drawn_devices(block)
    assert sum(drawn_devices(block).values()) == 10 * 14
    assert ("sky130_fd_pr__nfet_01v8_lvt", 4.0, 0.15) in drawn_devices(block)
    assert drawn_devices(stage)[("sky130_fd_pr__pfet_01v8_lvt", 0.42, 0.35)] == 2


def test_netlists_repeat_instances_instead_of_multiplying():
    library = Library()
    text = rectifier(library).subcircuit.netlist()
    assert not re.search(r"(?i)\bm\s*=", text)
    assert len(re.findall(r"(?m)^X\d+ .* rectifier_stage$", text)) == 10


def test_sweep_configuration_lists_every_swept_cell():
    configuration = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert configuration["library"]["cells"] == swept_names()


# ------------------------------------------------------------------
# Illegal cases
# ------------------------------------------------------------------

@pytest.mark.parametrize("kind, w, l, fingers, message", [
    ("nfet_01v8_lvt", 0.41, 0.15, 1, r"w = 0\.41 um is outside 0\.42 um to 100 um"),
    ("nfet_01v8", 0.42, 0.14, 1, r"l = 0\.14 um is outside 0\.15 um to 20 um"),
    ("pfet_01v8", 0.42, 20.5, 1, r"l = 20\.5 um is outside 0\.15 um to 20 um"),
    ("pfet_01v8", 100.5, 1.0, 1, r"w = 100\.5 um is outside"),
    ("pfet_01v8_lvt", 0.42, 0.15, 1, r"l = 0\.15 um is outside 0\.35 um to 20 um"),
    ("nfet_01v8", 0.4225, 0.15, 1, r"w = 0\.4225 um is off the 5 nm grid"),
    ("nfet_01v8", "wide", 0.15, 1, r"w = .wide. is not a number of um"),
    ("nfet_01v8", 1.0, 0.15, 0, r"fingers = 0 is not a whole number from 1 to 64"),
    ("nfet_01v8", 1.0, 0.15, True, r"fingers = True is not a whole number from 1 to 64"),
    ("nokit", 1.0, 0.15, 1, r"device 'nokit' is not one of"),
])
def test_mos_refuses(kind, w, l, fingers, message):
    with pytest.raises(ParameterError, match=message):
        mos(Library(), kind, w, l, fingers)


@pytest.mark.parametrize("w, l, message", [
    (0.99, 2.0, r"w = 0\.99 um is outside 1 um to 30 um"),
    (2.0, 30.5, r"l = 30\.5 um is outside 1 um to 30 um"),
])
def test_mim_refuses(w, l, message):
    with pytest.raises(ParameterError, match=message):
        mim(Library(), w, l)


def test_series_needs_two_fingers():
    with pytest.raises(ParameterError, match="count = 1 is not a whole number from 2 to 64"):
        series(Library(), "nfet_01v8", 0.42, 0.15, 1)


def test_ring_refuses_a_box_smaller_than_itself():
    library = Library()
    drawing = library.new("small", ["b"])
    with pytest.raises(ParameterError, match="smaller than 580 nm across"):
        ptap_ring(drawing, Box(0, 0, 500, 2000))


def test_a_cell_is_drawn_once():
    library = Library()
    first = rectifier_stage(library)
    assert rectifier_stage(library) is first
    with pytest.raises(ValueError, match="drawn twice"):
        library.new("rectifier_stage", ["a"])


def test_read_back_sees_a_netlist_that_differs():
    part = mos_test(Library(), "nfet_01v8", 0.42, 0.15, 1)
    device = part.subcircuit.children[0].elements[0]
    device.parameters["w"] = 0.84
    assert netlist_devices(part) != drawn_devices(part)
