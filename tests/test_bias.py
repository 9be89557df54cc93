# ------------------------------------------------------------------
# test_bias.py   the bias cell and its mirror banks
# ------------------------------------------------------------------

import re

import pytest

from layout_devices import drawn_devices, netlist_devices
from ribbon_tally.blocks.bias import PORTS, STARTING, bias, fast_units
from ribbon_tally.checks.guard_ring import check_cell
from ribbon_tally.drawing import Library
from ribbon_tally.primitives.mirror import bank
from ribbon_tally.technology import ParameterError


@pytest.fixture(scope="module")
def cell():
    return bias(Library())


def test_ports_and_labels(cell):
    assert list(cell.subcircuit.ports) == PORTS
    for port in PORTS:
        assert cell.terminal(port).layer.startswith("met")


def test_netlist_matches_drawing(cell):
    assert netlist_devices(cell) == drawn_devices(cell)


def test_no_multiplier_on_own_subcircuits(cell):
    assert not re.search(r"\bm\s*=", cell.subcircuit.netlist())


def test_unit_counts(cell):
    devices = cell.subcircuit.devices()
    pmos = [path for path, model, _ in devices if path.startswith("XP/") and model.endswith("pfet_01v8")]
    pair = [path for path, model, _ in devices if path.startswith("XN/") and model.endswith("nfet_01v8")]
    units = sum(count for _, count in STARTING.pmos_units)
    assert len(pmos) == 2 * units + 2
    assert len(pair) == 2 * sum(count for _, count in STARTING.pair_units) + 2


def test_replicas_are_the_rectifier_device(cell):
    replicas = [(path, parameters) for path, model, parameters in cell.subcircuit.devices() if model.endswith("_lvt")]
    assert [parameters for _, parameters in replicas] == [{"w": 4.0, "l": 0.15}] * (1 + fast_units(STARTING))
    assert [path for path, _ in replicas if not path.startswith("XF/")] == ["XM/XM1"]


def test_fast_branch_wiring(cell):
    elements = {element.name: element for element in cell.subcircuit.elements}
    assert elements["XFF"].nodes == ("fast_source", "fast", "vb", "vss")
    assert elements["XFR"].nodes == ("vb", "fast", "fast_sink", "vss")
    assert elements["XF"].nodes == ("fast_sink", "vb", "vss", "vss")
    assert elements["XFF"].model == elements["XFR"].model == elements["XS"].model
    assert dict(STARTING.pmos_units)["fast_source"] == fast_units(STARTING) == 7


def test_every_device_in_a_closed_ring(cell):
    result = check_cell(cell.cell.layout(), cell.cell)
    assert result.findings == []
    assert result.rings == 3


def test_bank_refuses_too_many_units():
    with pytest.raises(ParameterError, match="33 units"):
        bank(Library(), "pfet_01v8", 1, 1, {"a": 16, "c": 17}, "a", ["a", "c"], ["s"], "too_many")


def test_bank_refuses_a_zero_branch():
    with pytest.raises(ParameterError, match="units of c"):
        bank(Library(), "nfet_01v8", 1, 1, {"a": 2, "c": 0}, "g", ["a", "c"], ["s"], "empty_branch")


def test_bank_refuses_an_unknown_device():
    with pytest.raises(ParameterError, match="nokit"):
        bank(Library(), "nokit", 1, 1, {"a": 2}, "a", ["a"], ["s"], "no_kit")


def test_bank_with_its_own_gate_port():
    part = bank(Library(), "nfet_01v8", 1, 1, {"a": 2, "c": 1}, "g", ["a", "c"], ["s"], "gated")
    assert list(part.subcircuit.ports) == ["a", "c", "g", "s", "b"]
    assert "g" in part.terminals


def test_bank_refuses_a_branch_named_as_a_port():
    with pytest.raises(ParameterError, match="body port"):
        bank(Library(), "nfet_01v8", 1, 1, {"a": 2, "b": 1}, "g", ["a", "b"], ["s"], "clash")
