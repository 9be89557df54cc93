# ------------------------------------------------------------------
# test_bias_bench.py   bias operating-point and power-up benches
# ------------------------------------------------------------------

import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from ribbon_tally.blocks.bias import STARTING, bias
from ribbon_tally.drawing import Library
from ribbon_tally.measure import bias as bench
from ribbon_tally.measure.bias import MeasureError, main
from ribbon_tally.primitives.resistor import resistance_ohm, resistor_name

CASES = Path(__file__).parent / "cases"
RSSI = Path(__file__).parents[1] / "signoff/rssi.toml"
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
THERMAL_27C = 0.025865      # V, kT/q at 300.15 K
BOUND = bench.step_bound(bench.POWERUP_DECK.read_text())


def row(figure):
    rows = tomllib.loads(RSSI.read_text()).get("spec", [])
    found = [entry for entry in rows if entry.get("figure") == figure]
    if len(found) != 1:
        pytest.fail(f"signoff/rssi.toml holds {len(found)} rows on {figure}, not one")
    return found[0]


def schematic_text():
    return bias(Library()).subcircuit.netlist()


def probes(text):
    """Each series source of the probed netlist as its group and the net it hangs from."""
    return re.findall(r"(?m)^vprobe_(\w+?)_\d+ (\S+) ", text)


def header(folder):
    path = folder / "header.spice"
    path.write_text(f".lib {MODELS} tt\n.temp 27\n.param vdd=1.8\n")
    return path


# ------------------------------------------------------------------
# Finding the devices
# ------------------------------------------------------------------

DESIGN_COUNTS = {"iref": 2, "pair": 16, "replica": 1, "fast": 7, "injector": 1, "chain": 1}
PROBE_NETS    = {"iref": "ng", "pair": "pg", "replica": "vb", "fast": "fast_sink", "injector": "pg", "chain": "vdd"}


def test_design_counts_follow_the_sizing():
    assert {group.name: group.count for group in bench.groups()} == DESIGN_COUNTS
    widths = {group.name: group.width for group in bench.groups()}
    assert widths["pair"] == pytest.approx(64.0)
    assert widths["iref"] == pytest.approx(8.0)
    assert widths["replica"] == pytest.approx(STARTING.replica[0])
    assert widths["fast"] == pytest.approx(7 * STARTING.replica[0])


def test_schematic_devices_are_found():
    found = probes(bench.probed_netlist(schematic_text()))
    for group, count in DESIGN_COUNTS.items():
        nets = [net for name, net in found if name == group]
        assert nets == [PROBE_NETS[group]] * count


def test_schematic_is_flattened_as_extraction_names_nets():
    text = bench.probed_netlist(schematic_text())
    assert text.count(".subckt") == 1
    assert re.search(r"(?m)^xr_xr1 rs xr_n1 vss ", text)
    assert re.search(r"(?m)^xc1_xm1 c1 c1 probe_chain_1 vdd ", text)


def test_extracted_devices_are_found_on_their_pieces():
    text = bench.probed_netlist((CASES / "bias_extracted.txt").read_text())
    found = probes(text)
    for group, count in DESIGN_COUNTS.items():
        nets = [bench.base_net(net) for name, net in found if name == group]
        assert nets == [PROBE_NETS[group]] * count
    assert re.search(r"(?m)^x0 rs__a_6869_11047t0 ng__a_n2355_11021t0 probe_pair_1 ", text)
    assert re.search(r"(?m)^x1 probe_pair_2 ng__a_n2355_11021t1 rs__a_6869_11047t1 ", text)
    assert "vprobe_pair_1 pg__a_2716_13439t0 probe_pair_1 0" in text
    assert re.search(r"(?m)^bprobe_iref probe_iref 0 v = i\(vprobe_iref_1\) \+ i\(vprobe_iref_2\)$", text)


def test_boost_mirror_and_sense_unit_are_left_alone():
    text = bench.probed_netlist((CASES / "bias_extracted.txt").read_text())
    assert re.search(r"(?m)^x16 kick__a_11449_11047t0 ", text)
    assert re.search(r"(?m)^x21 boost__a_n9000_11021t0 ", text)


def test_missing_replica_fails():
    with pytest.raises(MeasureError, match="no replica"):
        bench.probed_netlist((CASES / "bias_no_replica.txt").read_text())


def test_second_replica_fails():
    with pytest.raises(MeasureError, match="2 replica devices, 8 um wide in all.*has 1 of 4 um"):
        bench.probed_netlist((CASES / "bias_two_replicas.txt").read_text())


@pytest.mark.parametrize("found, expected, passes", [(1.0101, 1.0, False), (1.0099, 1.0, True),
                                                      (0.9899, 1.0, False), (0.9901, 1.0, True)])
def test_size_just_past_tolerance_fails(found, expected, passes):
    assert bench.close(found, expected) == passes


def test_wider_injector_fails():
    text = (CASES / "bias_extracted.txt").read_text().replace("w=0.42 l=2", "w=0.43 l=2")
    with pytest.raises(MeasureError, match="injector"):
        bench.probed_netlist(text)


def test_pair_finger_of_another_length_fails():
    text = (CASES / "bias_extracted.txt").read_text()
    text = text.replace("ps=4.29 w=4 l=2\nX1 ", "ps=4.29 w=4 l=2.5\nX1 ")
    with pytest.raises(MeasureError, match="16 pair devices.*x0 of another length"):
        bench.probed_netlist(text)


def test_finger_multiplier_counts_in_the_width():
    text = (CASES / "bias_extracted.txt").read_text().replace("w=4 l=0.15", "w=4 l=0.15 m=2")
    with pytest.raises(MeasureError, match="1 replica device, 8 um wide"):
        bench.probed_netlist(text)


def test_garbled_width_fails():
    text = (CASES / "bias_extracted.txt").read_text().replace("w=4 l=0.15", "w=four l=0.15")
    with pytest.raises(MeasureError, match="'four' is not a number"):
        bench.probed_netlist(text)


def test_device_without_width_fails():
    text = (CASES / "bias_extracted.txt").read_text().replace("w=4 l=0.15", "l=0.15")
    with pytest.raises(MeasureError, match="x25 gives no w"):
        bench.probed_netlist(text)


def test_replica_off_vb_fails():
    text = (CASES / "bias_extracted.txt").read_text().replace("X25 vb__label5xt3", "X25 i_cs__label5xt3")
    with pytest.raises(MeasureError, match=r"no replica \(nfet_01v8_lvt, gate any, diffusions on vb\)"):
        bench.probed_netlist(text)


def test_injector_off_pg_fails():
    text = (CASES / "bias_extracted.txt").read_text().replace("X26 pg__a_2716_13439t40", "X26 i_cs__a_2716_13439t40")
    with pytest.raises(MeasureError, match="injector x26 has no diffusion on pg"):
        bench.probed_netlist(text)


def test_fast_replica_short_of_a_finger_fails():
    text = (CASES / "bias_extracted.txt").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("X47 ")) + "\n"
    with pytest.raises(MeasureError, match="6 fast replica devices, 24 um wide in all.*has 7 of 28 um"):
        bench.probed_netlist(text)


def test_fast_finger_on_vb_is_a_second_replica():
    text = (CASES / "bias_extracted.txt").read_text().replace("X41 fast_sink ", "X41 vb__label5xt40 ")
    with pytest.raises(MeasureError, match="2 replica devices"):
        bench.probed_netlist(text)


def test_netlist_without_the_cell_fails():
    text = (CASES / "bias_extracted.txt").read_text().replace(".subckt bias ", ".subckt rectifier ")
    with pytest.raises(MeasureError, match="no subcircuit bias"):
        bench.probed_netlist(text)


@pytest.mark.parametrize("text, message", [("", "no subcircuit bias"),
                                           ("+ w=4\n", "opens with a continuation"),
                                           (".subckt bias a b\nX1 a\n.ends\n", "names no nodes"),
                                           (".subckt bias a b\nR1 a b 1k\n", "has no .ends"),
                                           (".subckt bias a b\nZ1 a b 1k\n.ends\n", "kind this bench cannot read")])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        bench.probed_netlist(text)


def test_instance_with_too_few_nodes_fails():
    text = schematic_text().replace("XK kick vdd mim_w5_l5", "XK kick mim_w5_l5")
    with pytest.raises(MeasureError, match="gives 1 nodes to mim_w5_l5, which has 2 ports"):
        bench.probed_netlist(text)


def test_spice_numbers_take_their_scale():
    assert bench.spice_number("4u") == pytest.approx(4e-6)
    assert bench.spice_number("2meg") == pytest.approx(2e6)
    assert bench.spice_number("0.42") == pytest.approx(0.42)
    assert bench.spice_number("1.5e-1") == pytest.approx(0.15)


# ------------------------------------------------------------------
# Operating-point figures
# ------------------------------------------------------------------

def dc_log(folder, text):
    (folder / "bias_dc.log").write_text(text)
    return folder


def replaced(name, value):
    text = (CASES / "bias_dc_log.txt").read_text()
    return re.sub(rf"(?m)^{name} = .*$", f"{name} = {value}", text)


def printed(capsys):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out)}


def test_log_gives_every_figure(tmp_path, capsys):
    dc_log(tmp_path, (CASES / "bias_dc_log.txt").read_text())
    assert main(["dc", "--measure-only", "--folder", str(tmp_path)]) == 0
    found = printed(capsys)
    assert list(found) == list(bench.DC_FIGURES)
    assert found["power_nw"] == pytest.approx(8.07856)
    assert found["i_boost_na"] == pytest.approx(18.0058)


def test_missing_figure_fails(tmp_path, capsys):
    dc_log(tmp_path, (CASES / "bias_dc_missing.txt").read_text())
    assert main(["dc", "--measure-only", "--folder", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "printed no i_boost_na" in output.err


@pytest.mark.parametrize("text, message", [((CASES / "bias_dc_garbled.txt").read_text(), "power_nw as '8.078561e\\+0O'"),
                                           (replaced("vb_mv", "nan"), "vb_mv as nan"),
                                           (replaced("startup_pa", ""), "startup_pa as ''"),
                                           (replaced("iref_na", "2.0\niref_na = 2.1"), "iref_na 2 times"),
                                           (replaced("fast_current_na", "4.0l"), "fast_current_na as '4.0l'"),
                                           (replaced("fast_vb_shift_mv", "inf"), "fast_vb_shift_mv as inf")])
def test_garbled_figure_fails(tmp_path, capsys, text, message):
    dc_log(tmp_path, text)
    assert main(["dc", "--measure-only", "--folder", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert re.search(message, output.err)


def test_missing_fast_run_fails(tmp_path, capsys):
    text = (CASES / "bias_dc_log.txt").read_text()
    dc_log(tmp_path, text[:text.index("fast_vb_shift_mv")] + "doAnalyses: iteration limit reached\n")
    assert main(["dc", "--measure-only", "--folder", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "printed no fast_vb_shift_mv" in output.err


def test_transient_fallback_fails(tmp_path, capsys):
    text = (CASES / "bias_dc_log.txt").read_text()
    fallback = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    dc_log(tmp_path, fallback + text)
    assert main(["dc", "--measure-only", "--folder", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "transient fallback" in output.err


def test_missing_log_fails(tmp_path, capsys):
    assert main(["dc", "--measure-only", "--folder", str(tmp_path)]) == 1
    assert "bias_dc.log is missing" in capsys.readouterr().err


@pytest.mark.parametrize("power", [14.27, 14.25])
def test_power_either_side_of_the_row(tmp_path, capsys, power):
    limit = row("bias.power_nw")["max"]
    dc_log(tmp_path, replaced("power_nw", f"{power:.6e}"))
    assert main(["dc", "--measure-only", "--folder", str(tmp_path)]) == 0
    found = printed(capsys)["power_nw"]
    assert found == pytest.approx(power)
    assert (found > limit) == (power > 14.26)


@pytest.mark.parametrize("shift", [-1.46, -1.44, 1.44, 1.46])
def test_fast_shift_either_side_of_the_row(tmp_path, capsys, shift):
    limits = row("bias.fast_vb_shift_mv")
    dc_log(tmp_path, replaced("fast_vb_shift_mv", f"{shift:.6e}"))
    assert main(["dc", "--measure-only", "--folder", str(tmp_path)]) == 0
    found = printed(capsys)["fast_vb_shift_mv"]
    assert found == pytest.approx(shift)
    assert (limits["min"] <= found <= limits["max"]) == (abs(shift) < 1.45)


@pytest.mark.parametrize("current", [1.19, 1.21])
def test_fast_current_either_side_of_the_row(tmp_path, capsys, current):
    limit = row("bias.fast_current_na")["min"]
    dc_log(tmp_path, replaced("fast_current_na", f"{current:.6e}"))
    assert main(["dc", "--measure-only", "--folder", str(tmp_path)]) == 0
    found = printed(capsys)["fast_current_na"]
    assert found == pytest.approx(current)
    assert (found >= limit) == (current > 1.2)


@pytest.mark.parametrize("level, live", [(0.0999, False), (0.1001, True), (3e-6, False), (-2e-7, False)])
def test_reference_just_under_the_live_floor_fails(level, live):
    text = replaced("iref_na", f"{level:.6e}")
    if live:
        assert bench.dc_figures(text)["iref_na"] == pytest.approx(level)
    else:
        with pytest.raises(MeasureError, match="did not hold it in its live state"):
            bench.dc_figures(text)


# ------------------------------------------------------------------
# Power-up figures
# ------------------------------------------------------------------

RAMP_END = {"10us": 10e-6, "1ms": 1e-3}
STOP     = {"10us": 1.5e-3, "1ms": 2.5e-3}


def write_run(path, ramp, final=2.0e-9, start=0.0, peaks=((10e-6, 9.8e-6),), points=1501):
    """The ng diode's current rising after the ramp to final, and the injector's pulses at (time, amperes)."""
    lines = [" ".join(bench.WAVEFORM_COLUMNS)]
    for index in range(points):
        moment = STOP[ramp] * index / (points - 1)
        level = start + (final - start) * (1 - math.exp(-moment / (RAMP_END[ramp] / 5 + 20e-6)))
        injection = sum(height * math.exp(-((moment - centre) / 1e-6) ** 2) for centre, height in peaks)
        lines.append(f"{moment:.12e} {level:.12e} {injection:.12e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def powerup_folder(folder, reference="2.010173e+00", **runs):
    (folder / "bias_powerup.log").write_text(f"No. of Data Rows : 1\nreference_na = {reference}\n")
    for ramp in bench.RAMPS:
        write_run(folder / bench.waveform_file(ramp), ramp, **runs.get(ramp, {}))
    return folder


def test_live_runs_give_percentages_and_injection(tmp_path, capsys):
    powerup_folder(tmp_path, **{"1ms": {"final": 1.99e-9, "peaks": ((400e-6, 2.4e-8),)}})
    assert main(["powerup", "--measure-only", "--folder", str(tmp_path)]) == 0
    found = printed(capsys)
    assert list(found) == ["powerup_10us_pct", "injection_ua", "powerup_1ms_pct"]
    assert found["powerup_10us_pct"] == pytest.approx(100 * 2.0 / 2.010173, rel=1e-4)
    assert found["powerup_1ms_pct"] == pytest.approx(100 * 1.99 / 2.010173, rel=1e-4)
    assert found["injection_ua"] == pytest.approx(9.8, rel=1e-3)


def test_run_ending_dead_gives_a_failing_figure(tmp_path, capsys):
    powerup_folder(tmp_path)
    (tmp_path / bench.waveform_file("1ms")).write_text((CASES / "bias_powerup_dead.txt").read_text())
    assert main(["powerup", "--measure-only", "--folder", str(tmp_path)]) == 0
    percentage = printed(capsys)["powerup_1ms_pct"]
    assert 0 <= percentage < 1e-3
    assert percentage < row("bias_powerup.powerup_1ms_pct")["min"]


@pytest.mark.parametrize("peaks", [((3e-6, 2e-6), (9e-6, 5e-6)), ((3e-6, 5e-6), (9e-6, 2e-6))])
def test_injection_peak_in_either_order(tmp_path, capsys, peaks):
    powerup_folder(tmp_path, **{"10us": {"peaks": peaks}})
    assert main(["powerup", "--measure-only", "--folder", str(tmp_path)]) == 0
    assert printed(capsys)["injection_ua"] == pytest.approx(5.0, rel=1e-3)


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_peak_in_either_order(values):
    assert bench.peak(values) == 3.0


def test_peak_of_nothing_fails():
    with pytest.raises(MeasureError, match="no value"):
        bench.peak([])


@pytest.mark.parametrize("points, halted", [(BOUND, True), (BOUND - 1, False)])
def test_run_halted_at_its_step_bound_fails(tmp_path, points, halted):
    path = write_run(tmp_path / "run.txt", "10us", points=points)
    if halted:
        with pytest.raises(MeasureError, match=f"halted at its bound of {BOUND} steps"):
            bench.powerup_run(path, BOUND)
    else:
        assert bench.powerup_run(path, BOUND)[0] == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("start, live", [(0.1001e-9, True), (0.0999e-9, False)])
def test_run_starting_live_fails(tmp_path, start, live):
    path = write_run(tmp_path / "run.txt", "10us", start=start)
    if live:
        with pytest.raises(MeasureError, match="tests no start-up"):
            bench.powerup_run(path, BOUND)
    else:
        bench.powerup_run(path, BOUND)


def test_dead_reference_fails(tmp_path, capsys):
    powerup_folder(tmp_path, reference="4.2e-06")
    assert main(["powerup", "--measure-only", "--folder", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "reference operating point" in output.err


def test_missing_or_garbled_waveform_fails(tmp_path, capsys):
    powerup_folder(tmp_path)
    (tmp_path / bench.waveform_file("1ms")).unlink()
    assert main(["powerup", "--measure-only", "--folder", str(tmp_path)]) == 1
    assert "bias_powerup_1ms.txt is missing" in capsys.readouterr().err

    lines = (tmp_path / bench.waveform_file("10us")).read_text().splitlines()
    lines[40] = "Warning: timestep too small"
    (tmp_path / bench.waveform_file("1ms")).write_text("\n".join(lines) + "\n")
    assert main(["powerup", "--measure-only", "--folder", str(tmp_path)]) == 1
    assert "line 41, cannot be read" in capsys.readouterr().err


def test_deck_bounds_each_run():
    assert BOUND == 20000
    assert bench.POWERUP_DECK.read_text().count(f"stop after {BOUND}") == len(bench.RAMPS)


@pytest.mark.parametrize("deck, message", [
    ("op\n", "sets no 'stop after'"),
    ("op\ntran 1n 1u\n", "has no 'stop after' bound"),
    ("stop after 10\ntran 1n 1u\nreset\ntran 1n 1u\n", "has no 'stop after' bound"),
    ("stop after 10\ntran 1n 1u\nreset\nstop after 20\ntran 1n 1u\n", "2 different counts"),
])
def test_unbounded_deck_fails(deck, message):
    with pytest.raises(MeasureError, match=message):
        bench.step_bound(deck)


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

def test_command_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["dc", "--folder", ""]) == 1
    assert "run folder is unknown" in capsys.readouterr().err


def test_command_without_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(header(tmp_path)))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main(["dc", "--folder", str(tmp_path)]) == 1
    assert "$SIGNOFF_NETLIST names no file" in capsys.readouterr().err


def test_deck_without_title_fails():
    with pytest.raises(MeasureError, match="title line"):
        bench.compose("* bias\nop\n", "header.spice", "cell.spice")


def test_deck_without_end_fails():
    with pytest.raises(MeasureError, match=r"\.end"):
        bench.compose("bias\nop\n", "header.spice", "cell.spice", retry=True)


def test_retry_sets_gmin_after_the_deck_options():
    deck = bench.compose("bias\n.options gmin=1e-14\n.control\nop\n.endc\n.end\n", "h", "c", retry=True)
    lines = deck.splitlines()
    assert lines.index(bench.RETRY_OPTIONS) > lines.index(".options gmin=1e-14")
    assert lines.index(bench.RETRY_OPTIONS) == lines.index(".end") - 1
    assert bench.RETRY_OPTIONS not in bench.compose("bias\n.end\n", "h", "c")


@pytest.mark.parametrize("first, second, settled, runs", [
    (False, False, True, [("dc", False)]),
    (True, False, True, [("dc", False), ("dc", True)]),
    (True, True, True, [("dc", False), ("dc", True), ("settle", False)]),
    (True, True, False, [("dc", False), ("dc", True), ("settle", False)]),
    ("dead", "dead", True, [("dc", False), ("settle", False)]),
])
def test_fallback_runs_again_then_settles(tmp_path, monkeypatch, capsys, first, second, settled, runs):
    for name in ("header.spice", "cell.spice"):
        (tmp_path / name).write_text("* placeholder\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cell.spice"))
    text = (CASES / "bias_dc_log.txt").read_text()
    fallback = "Note: Transient op started\nNote: Transient op finished successfully\n"
    made = []

    def fake_run(kind, folder, header, netlist, retry=False):
        made.append((kind, retry))
        if kind == "settle":
            log = text if settled else text.replace("power_nw", "power")
        else:
            state = second if retry else first
            log = (fallback if state is True else "") + text
            if state == "dead":
                log = re.sub(r"(?m)^iref_na = .*$", "iref_na = 0.05", log)
        (Path(folder) / f"bias_{kind}.log").write_text(log)

    monkeypatch.setattr(bench, "simulate_bench", fake_run)
    code = main(["dc", "--folder", str(tmp_path)])
    assert made == runs
    assert code == (0 if settled else 1)
    if settled:
        assert "power_nw = " in capsys.readouterr().out


def test_settle_deck_prints_every_figure():
    deck = bench.SETTLE_DECK.read_text()
    for name in bench.DC_FIGURES + ("i_boost_na",):
        assert re.search(rf"(?m)^let {name}\s+=", deck)
    assert "stop after" in deck


def test_failing_ngspice_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "cell.spice").write_text(schematic_text())
    (tmp_path / "header.spice").write_text(f".lib {MODELS} nokit\n.param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cell.spice"))
    assert main(["dc", "--folder", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "the bias_dc run failed" in output.err


def test_schematic_operating_point(tmp_path, monkeypatch, capsys):
    (tmp_path / "cell.spice").write_text(schematic_text())
    monkeypatch.setenv("SIGNOFF_HEADER", str(header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cell.spice"))
    assert main(["dc", "--folder", str(tmp_path)]) == 0
    found = printed(capsys)
    assert list(found) == list(bench.DC_FIGURES)

    # mirror ratios against the four units of the ng branch
    assert found["i_first_na"] / found["iref_na"] == pytest.approx(2.0, rel=0.03)
    assert found["i_cs_na"] / found["iref_na"] == pytest.approx(0.5, rel=0.03)
    assert found["ireplica_na"] / found["iref_na"] == pytest.approx(0.25, rel=0.03)
    assert found["i_boost_na"] / found["iref_na"] == pytest.approx(8.0, rel=0.15)
    assert found["fast_current_na"] / found["ireplica_na"] == pytest.approx(8.0, rel=0.03)
    assert abs(found["fast_vb_shift_mv"]) < 0.5
    own = found["supply_na"] - found["i_first_na"] - found["i_cs_na"] - found["i_inv_na"]
    assert found["power_nw"] == pytest.approx(1.8 * own, rel=1e-4)


# ------------------------------------------------------------------
# Hand check of the reference
# ------------------------------------------------------------------

HAND_DECK = """\
hand check of the bias reference
.lib {models} tt
.temp 27
.param vdd=1.8
.include cell.spice
.include resistor.spice
.options abstol=1e-16 reltol=1e-6 vntol=1e-9 gmin=1e-14

vvdd     vdd      0   {{vdd}}
vfirst   i_first  0   {{vdd / 2}}
vcs      i_cs     0   {{vdd / 2}}
vinv     i_inv    0   {{vdd / 2}}
vboost   i_boost  0   {{vdd / 2}}
vburst   burst    0   0
vfast    fast     0   0
xdut vdd 0 vb i_first i_cs i_inv i_boost burst fast bias
.nodeset v(xdut.pg)={{vdd - 0.66}} v(xdut.ng)=0.31 v(xdut.rs)=0.066 v(xdut.kick)=0.067 v(vb)=0.21

* the serpentine alone, across the same level
vforce   force    0   0
xcopy    force    0   0   {resistor}

.control
set num_threads=1
op
let reference = v(xdut.probe_iref)
let pair      = v(xdut.probe_pair)
let drain     = {diode}[id]
let slope     = {diode}[gm]
let level     = v(xdut.rs)
print reference pair drain slope level
alter vforce dc = $&level
op
let resistance = v(force) / -i(vforce)
print resistance
.endc
.end
"""


def test_reference_against_the_weak_inversion_law(tmp_path):
    """The ng diode's current against eta V_t ln(8) / R, eta = I / (g_m V_t) of the diode itself.

    The law is an upper bound here. The pair's bulk is vss, and with its
    source R I up, the body effect takes back part of eta, so the current
    lies between V_t ln(8) / R and eta V_t ln(8) / R. The resistance is
    read from the serpentine alone and the pair's current from R's drop.
    """
    library = Library()
    text = bias(library).subcircuit.netlist()
    name = resistor_name(*STARTING.resistor)
    (tmp_path / "cell.spice").write_text(bench.probed_netlist(text))
    (tmp_path / "resistor.spice").write_text(library.find(name).subcircuit.netlist())
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    diode = "@m.xdut.xb_xm10.msky130_fd_pr__nfet_01v8"
    assert re.search(r"(?m)^xb_xm10 probe_iref_\d ng vss vss ", (tmp_path / "cell.spice").read_text())
    (tmp_path / "hand.sp").write_text(HAND_DECK.format(models=MODELS, resistor=name, diode=diode))
    run = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", run.stdout))
    wanted = ("reference", "pair", "drain", "slope", "level", "resistance")
    if run.returncode or not all(key in values for key in wanted):
        raise RuntimeError(f"ngspice gave no hand check figures:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    reference, pair, drain, slope, level, resistance = (float(values[key]) for key in wanted)

    eta = drain / (slope * THERMAL_27C)
    law = eta * THERMAL_27C * math.log(8) / resistance
    floor = THERMAL_27C * math.log(8) / resistance
    print(f"\nbias reference at tt: simulated {reference * 1e9:.4f} nA, eta V_t ln(8) / R {law * 1e9:.4f} nA "
          f"(eta {eta:.4f}, R {resistance * 1e-6:.4f} Mohm), V_t ln(8) / R {floor * 1e9:.4f} nA")

    assert resistance == pytest.approx(resistance_ohm(*STARTING.resistor), rel=1e-3)
    assert pair == pytest.approx(level / resistance, rel=5e-3)
    assert floor < reference < law
