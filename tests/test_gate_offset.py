# ------------------------------------------------------------------
# test_gate_offset.py   gate offset bench and balanced pseudo-resistor
# ------------------------------------------------------------------

import math

import klayout.db as kdb
import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import i0

from ribbon_tally.drawing import Library
from ribbon_tally.measure import gate_offset
from ribbon_tally.measure.gate_offset import Characteristic, MeasureError, main
from ribbon_tally.primitives.mos import balanced_pseudo_resistor
from ribbon_tally.technology import ParameterError, rule

CYCLES = 40
READ = 20
THERMAL = 0.025852          # V at 27 C
SATURATION = 1e-15          # A, the diode from the gate to the middle node
LEAK = 1e-12                # S, the resistor from the middle node to the bias line
SWINGS = {"gd1": (-3e-3, 0.0278), "gd10": (-5e-3, 0.0265), "gs1": (2e-4, 0.0021), "gs10": (4e-4, 0.0019)}


# ------------------------------------------------------------------
# Synthetic outputs
# ------------------------------------------------------------------

def write_waveform(path, swings=SWINGS, cycles=CYCLES, header=gate_offset.WAVEFORM_COLUMNS, line=None):
    """Each node at its DC plus its amplitude at 900 MHz, with a second harmonic and an uneven step."""
    step = gate_offset.PERIOD / 41.7
    lines = [" ".join(header)]
    for index in range(int(cycles * gate_offset.PERIOD / step) + 2):
        moment = index * step
        phase = 2 * math.pi * gate_offset.RF_HZ * moment
        values = [dc + amplitude * math.sin(phase + 0.3) + 0.1 * amplitude * math.sin(2 * phase)
                  for dc, amplitude in swings.values()]
        lines.append(" ".join(f"{value:.12e}" for value in [moment, *values]))
    if line is not None:
        lines[len(lines) // 2] = line
    path.write_text("\n".join(lines) + "\n")
    return path


def diode_currents(gate, mid):
    """A diode from the gate to the middle node, and a resistor from the middle node to the bias line."""
    diode = SATURATION * np.expm1((gate - mid) / THERMAL)
    return diode, LEAK * mid - diode


def write_table(path, reach=0.45, step=0.005, currents=diode_currents, drop=0):
    levels = np.round(np.arange(-reach, reach + step / 2, step), 9)
    lines = [" ".join(gate_offset.TABLE_COLUMNS)]
    for mid in levels:
        for gate in levels:
            gate_current, mid_current = currents(gate, mid)
            lines.append(f"{gate:.9e} {mid:.9e} {gate_current:.12e} {mid_current:.12e}")
    path.write_text("\n".join(lines[:len(lines) - drop]) + "\n")
    return path


def write_share(path, share=0.0):
    path.write_text(f"frequency mid_share\n9.0e+08 {share:.9e}\n")
    return path


def diode_offset(amplitude, share=0.0):
    """The gate DC at which the diode passes no average current, where the resistor carries none."""
    return -THERMAL * math.log(i0((1 - share) * amplitude / THERMAL))


@pytest.fixture(scope="module")
def diode(tmp_path_factory):
    return Characteristic.read(write_table(tmp_path_factory.mktemp("table") / gate_offset.TABLE_FILE))


def run_folder(path, powers=(-25, -10)):
    write_table(path / gate_offset.TABLE_FILE)
    write_share(path / gate_offset.SHARE_FILE, 0.01)
    for dbm in powers:
        write_waveform(path / f"gate_offset_{gate_offset.power_tag(dbm)}.txt")
    return path


# ------------------------------------------------------------------
# Swing
# ------------------------------------------------------------------

def test_waveform_gives_its_amplitudes_and_dc(tmp_path):
    found = gate_offset.swings(write_waveform(tmp_path / "run.txt"), CYCLES, READ)
    for node, (dc, amplitude) in SWINGS.items():
        assert found[node][0] == pytest.approx(dc, rel=0.01)
        assert found[node][1] == pytest.approx(amplitude, rel=0.01)


def test_missing_node_fails(tmp_path):
    path = write_waveform(tmp_path / "run.txt", header=("time", "gd1", "gd10", "gs1", "gs11"))
    with pytest.raises(MeasureError, match="header"):
        gate_offset.swings(path, CYCLES, READ)


@pytest.mark.parametrize("line", ["Error: timestep too small", "1.0e-9 2.0e-3 nan 1.0e-3 1.0e-3", "1.0e-9 2.0e-3"])
def test_garbled_line_fails(tmp_path, line):
    path = write_waveform(tmp_path / "run.txt", line=line)
    with pytest.raises(MeasureError, match="cannot be read"):
        gate_offset.swings(path, CYCLES, READ)


def test_missing_or_empty_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        gate_offset.swings(tmp_path / "run.txt", CYCLES, READ)
    (tmp_path / "run.txt").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        gate_offset.swings(tmp_path / "run.txt", CYCLES, READ)


def test_run_shorter_than_asked_fails(tmp_path):
    path = write_waveform(tmp_path / "run.txt", cycles=CYCLES - 1)
    with pytest.raises(MeasureError, match="ends after"):
        gate_offset.swings(path, CYCLES, READ)


@pytest.mark.parametrize("read", [0, CYCLES + 1])
def test_read_span_past_the_run_fails(tmp_path, read):
    with pytest.raises(MeasureError, match="cannot read"):
        gate_offset.swings(write_waveform(tmp_path / "run.txt"), CYCLES, read)


def test_whole_run_can_be_read(tmp_path):
    found = gate_offset.swings(write_waveform(tmp_path / "run.txt"), CYCLES, CYCLES)
    assert found["gd1"][1] == pytest.approx(SWINGS["gd1"][1], rel=0.01)


# ------------------------------------------------------------------
# Characteristic
# ------------------------------------------------------------------

@pytest.mark.parametrize("amplitude, share", [(0.0278, 0.0), (0.1566, 0.0), (0.1566, 0.2)])
def test_offset_matches_the_diode(diode, amplitude, share):
    found = gate_offset.gate_offset(diode, amplitude, share)
    assert found == pytest.approx(diode_offset(amplitude, share), rel=0.01)


def test_middle_node_finds_its_level(diode):
    """With the gate held at the bias line, the resistor carries what the diode rectifies."""
    amplitude = 0.0278
    bessel = i0(amplitude / THERMAL)
    level = brentq(lambda mid: LEAK * mid - SATURATION * (math.exp(-mid / THERMAL) * bessel - 1), -0.2, 0.2, xtol=1e-12)
    assert gate_offset.mid_level(diode, 0.0, amplitude, 0.0) == pytest.approx(level, rel=0.01)
    assert gate_offset.gate_current(diode, 0.0, amplitude, 0.0) == pytest.approx(LEAK * level, rel=0.01)


def test_balanced_pair_has_no_offset(diode):
    assert abs(gate_offset.gate_current(diode, 0.0, 0.1566, 0.0, balanced=True)) < 1e-9 * SATURATION
    assert abs(gate_offset.gate_offset(diode, 0.1566, 0.0, balanced=True)) < 1e-6


def test_zero_bias_resistance_of_a_resistor(tmp_path):
    ohms = 5e13

    def resistor(gate, mid):
        return gate / ohms, mid / ohms

    characteristic = Characteristic.read(write_table(tmp_path / "table.txt", currents=resistor))
    assert gate_offset.zero_bias_resistance(characteristic) == pytest.approx(ohms, rel=0.01)
    assert gate_offset.zero_bias_resistance(characteristic, balanced=True) == pytest.approx(ohms / 2, rel=0.01)


def test_swing_just_inside_the_characteristic_passes_and_just_past_fails(diode):
    reach = diode.gates[-1]
    assert gate_offset.averages(diode, 0.0, 0.0, reach, 0.0)[0] > 0
    with pytest.raises(MeasureError, match="reaches past"):
        gate_offset.averages(diode, 0.0, 0.0, reach + 1e-6, 0.0)


def test_offset_beyond_the_characteristic_fails(tmp_path):
    characteristic = Characteristic.read(write_table(tmp_path / "table.txt", reach=0.2))
    with pytest.raises(MeasureError, match="no level"):
        gate_offset.gate_offset(characteristic, 0.15, 0.0)


def test_incomplete_grid_fails(tmp_path):
    with pytest.raises(MeasureError, match="full grid"):
        Characteristic.read(write_table(tmp_path / "table.txt", drop=1))


def test_one_sided_grid_fails(tmp_path):
    def shifted(gate, mid):
        return diode_currents(gate + 0.5, mid)

    path = tmp_path / "table.txt"
    write_table(path, currents=shifted)
    text = path.read_text().splitlines()
    rows = [text[0]] + [" ".join([f"{float(word) + 0.5:.9e}" if index == 0 else word
                                  for index, word in enumerate(line.split())]) for line in text[1:]]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="either side"):
        Characteristic.read(path)


@pytest.mark.parametrize("text", ["frequency mid_share\n9e8 1.2\n", "frequency mid_share\n9e8 0.01\n9e8 0.02\n"])
def test_share_out_of_range_or_repeated_fails(tmp_path, text):
    (tmp_path / "share.txt").write_text(text)
    with pytest.raises(MeasureError, match="one middle-node share"):
        gate_offset.read_share(tmp_path / "share.txt")


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

@pytest.mark.parametrize("values, chosen", [([-3.0, 2.0], -3.0), ([2.0, -3.0], -3.0), ([3.0, -2.0], 3.0), ([-2.0, 3.0], 3.0)])
def test_worst_keeps_the_largest_in_either_order(values, chosen):
    assert gate_offset.worst(values) == chosen


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        gate_offset.worst([])


def test_command_prints_figures(tmp_path, capsys):
    run_folder(tmp_path)
    assert main(["--measure-only", "--folder", str(tmp_path), "-25", "-10"]) == 0
    printed = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["gd1_amplitude_m25dbm_mv"] == pytest.approx(SWINGS["gd1"][1] * 1e3, rel=0.01)
    assert printed["mid_share_pct"] == pytest.approx(1.0, rel=1e-6)
    offsets = [value for name, value in printed.items() if name.endswith("_offset_m25dbm_mv") or name.endswith("_offset_m10dbm_mv")]
    assert len(offsets) == 8
    assert printed["gate_offset_mv"] == min(offsets)
    assert printed["gd1_offset_m25dbm_mv"] == pytest.approx(diode_offset(SWINGS["gd1"][1], 0.01) * 1e3, rel=0.01)
    assert printed["gate_current_fa"] < 0


def test_command_prints_nothing_when_a_power_is_missing(tmp_path, capsys):
    run_folder(tmp_path, powers=(-25,))
    assert main(["--measure-only", "--folder", str(tmp_path), "-25", "-10"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "gate_offset_m10dbm.txt is missing" in captured.err


def test_command_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["-25"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_command_without_netlist_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main(["--folder", str(tmp_path), "-25"]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def test_source_amplitudes():
    assert gate_offset.emf(-25) == pytest.approx(35.5656e-3, rel=1e-5)
    assert gate_offset.emf(-10) == pytest.approx(0.2, rel=1e-9)


@pytest.mark.parametrize("netlist, name", [(".subckt rectifier_stage rf in out vb dchg vss\n", "xdut.x10.gd"),
                                           (".subckt rectifier rf out dchg vb vss\n", "xdut.x10_gd")])
def test_probe_follows_the_netlist(tmp_path, netlist, name):
    path = tmp_path / "cells.spice"
    path.write_text(netlist)
    deck = gate_offset.swing_deck("header.spice", path, [-25, -10], CYCLES)
    assert f"let gd10 = v({name}) - v(vb)" in deck
    assert "wrdata gate_offset_m10dbm.txt gd1 gd10 gs1 gs10" in deck
    assert "sin = [ 0 200m 900meg ]" in deck


# ------------------------------------------------------------------
# Balanced pseudo-resistor
# ------------------------------------------------------------------

def test_balanced_halves_are_mirror_images():
    part = balanced_pseudo_resistor(Library(), "pfet_01v8", 0.42, 1.0)
    netlist = part.subcircuit.netlist()
    assert "XR1 d s s pseudo_pfet_01v8_w0p42_l1" in netlist
    assert "XR2 s d d pseudo_pfet_01v8_w0p42_l1" in netlist
    assert set(part.terminals) == {"d", "s"}


def test_balanced_wells_are_apart():
    library = Library()
    part = balanced_pseudo_resistor(library, "pfet_01v8", 0.42, 1.0)
    wells = kdb.Region(part.cell.begin_shapes_rec(library.indices["nwell"])).merged()
    assert wells.count() == 2
    assert wells.space_check(rule("nwell.space")).is_empty()


def test_balanced_needs_pfets():
    with pytest.raises(ParameterError, match="n-wells"):
        balanced_pseudo_resistor(Library(), "nfet_01v8", 0.42, 1.0)


# ------------------------------------------------------------------
# Burst sequence
# ------------------------------------------------------------------

def linear(target, time_constant):
    return lambda level: (target - level) / time_constant


def test_burst_sequence_matches_the_closed_form():
    on_target, on_tau, off_tau = -0.1, 2e-3, 30e-3
    first, last = gate_offset.burst_offsets(linear(on_target, on_tau), linear(0.0, off_tau))
    level, ends = 0.0, []
    for _ in range(gate_offset.BURSTS):
        level = on_target + (level - on_target) * math.exp(-gate_offset.BURST_ON / on_tau)
        ends.append(level)
        level *= math.exp(-(gate_offset.BURST_PERIOD - gate_offset.BURST_ON) / off_tau)
    assert first == pytest.approx(ends[0], rel=1e-4)
    assert last == pytest.approx(ends[-1], rel=1e-4)
    assert abs(last) > abs(first)


@pytest.mark.parametrize("bursts, on, period", [(0, 1e-3, 10e-3), (10, 10e-3, 10e-3), (10, 0.0, 10e-3)])
def test_impossible_burst_timing_fails(bursts, on, period):
    with pytest.raises(MeasureError, match="cannot be run"):
        gate_offset.burst_offsets(linear(0.0, 1.0), linear(0.0, 1.0), bursts, on, period)


def test_gate_rate_follows_the_diode(diode):
    rate = gate_offset.GateRate(diode, 0.15, 0.0, 130e-15)
    level = -0.02
    expected = -gate_offset.gate_current(diode, level, 0.15, 0.0) / 130e-15
    assert rate(level) == pytest.approx(expected, rel=1e-3)
    assert rate(0.0) < 0 < rate(-0.25)


def test_gate_rate_past_its_reach_fails(diode):
    rate = gate_offset.GateRate(diode, 0.15, 0.0, 130e-15)
    with pytest.raises(MeasureError, match="past the characteristic"):
        rate(0.4)


def test_gate_rate_without_capacitance_fails(diode):
    with pytest.raises(MeasureError, match="cannot hold"):
        gate_offset.GateRate(diode, 0.15, 0.0, 0.0)


WIRED = """\
.subckt rectifier rf out dchg vb en vss
C1 x1_gd x1_pump 4.98f
C2 x1_gd__a_1_2t0 vss 0.87f
C3 x1_gd__a_1_2t0 x1_gd 5f
C4 x10_gd vss 2f
C5 x1_gs vss 1f
R1 x1_gd x1_gd__a_1_2t0 10
.ends rectifier
"""


def test_wiring_counts_every_piece_of_the_net_and_nothing_else():
    assert gate_offset.wiring_capacitance(WIRED, 1, "gd") == pytest.approx(5.85e-15)
    assert gate_offset.wiring_capacitance(WIRED, 10, "gd") == pytest.approx(2e-15)
    assert gate_offset.wiring_capacitance("* schematic\n.subckt rectifier rf out\n.ends\n", 1, "gd") == 0.0


@pytest.mark.parametrize("text", ["frequency drain_gate source_gate\n1e6 130e-15\n",
                                  "frequency drain_gate source_gate\n1e6 130e-15 2e-12\n",
                                  "frequency drain_gate source_gate\n1e6 nan 100e-15\n"])
def test_garbled_or_implausible_capacitance_fails(tmp_path, text):
    path = tmp_path / gate_offset.CAPACITANCE_FILE
    path.write_text(text)
    with pytest.raises(MeasureError):
        gate_offset.read_capacitance(path)


def burst_folder(path, loud):
    """A run folder whose -10 dBm swings are the given ones, with gate capacitances and a wired netlist."""
    run_folder(path, powers=(-25,))
    swings = {node: (0.0, amplitude) for node, amplitude in loud.items()}
    write_waveform(path / f"gate_offset_{gate_offset.power_tag(-10)}.txt", swings=swings)
    (path / gate_offset.CAPACITANCE_FILE).write_text("frequency drain_gate source_gate\n1e6 130e-15 100e-15\n")
    (path / "netlist.spice").write_text(WIRED)
    return path


@pytest.mark.parametrize("first, tenth", [(0.18, 0.12), (0.12, 0.18)])
def test_burst_figure_keeps_the_worse_stage_in_either_order(tmp_path, capsys, first, tenth):
    burst_folder(tmp_path, {"gd1": first, "gd10": tenth, "gs1": 0.002, "gs10": 0.002})
    assert main(["--measure-only", "--folder", str(tmp_path), "--burst", "-10",
                 "--netlist", str(tmp_path / "netlist.spice"), "-25", "-10"]) == 0
    printed = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    worse = "gd1" if first > tenth else "gd10"
    assert printed["burst_offset_mv"] == printed[f"{worse}_burst10_mv"]
    assert printed["burst_offset_mv"] < 0
    assert abs(printed[f"{worse}_burst10_mv"]) > abs(printed[f"{worse}_burst1_mv"])
    assert printed["gd1_capacitance_ff"] == pytest.approx(135.85, rel=1e-6)


def test_burst_at_a_power_not_run_fails(tmp_path, capsys):
    burst_folder(tmp_path, {"gd1": 0.18, "gd10": 0.12, "gs1": 0.002, "gs10": 0.002})
    assert main(["--measure-only", "--folder", str(tmp_path), "--burst", "-5",
                 "--netlist", str(tmp_path / "netlist.spice"), "-25", "-10"]) == 1
    assert "not among the powers run" in capsys.readouterr().err


def test_burst_without_netlist_fails(tmp_path, monkeypatch, capsys):
    burst_folder(tmp_path, {"gd1": 0.18, "gd10": 0.12, "gs1": 0.002, "gs10": 0.002})
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main(["--measure-only", "--folder", str(tmp_path), "--burst", "-10", "-25", "-10"]) == 1
    assert "needs the netlist" in capsys.readouterr().err
