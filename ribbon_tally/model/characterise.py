# ------------------------------------------------------------------
# characterise.py   kit runs behind the model's device law
# ------------------------------------------------------------------

import argparse
import math
import multiprocessing
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from ..primitives.rectifier_stage import STARTING
from .ladder import (BOLTZMANN_OVER_Q, COUPLING_FIGURES, KIT_BIAS, KIT_LAW, Coupling, DeviceLaw, Mim, ModelError,
                     coupling_from_figures, load_kit)

ROOT           = Path(__file__).resolve().parents[2]
OUTPUT         = Path(__file__).with_name("kit_law.toml")
COUPLING_BENCH = ROOT / "benches/rectifier_coupling.sp"

DEVICE   = "sky130_fd_pr__nfet_01v8_lvt"
WIDTH    = 4.0
LENGTH   = 0.15
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"

# Grid levels near zero, where the rectifier's nodes sit
TERMINAL_LEVELS   = (-0.08, -0.04, -0.02, -0.01, 0.0, 0.01, 0.02, 0.04, 0.08)
GATE_START        = -0.2
GATE_STOP         = 0.7
GATE_STEP         = 0.01
FIT_BELOW         = 0.10
FIT_ABOVE         = 0.15
REFERENCE_CURRENT = 1e-9

# Phase copies for the kit's own cycle average
PHASES         = 16
CHECK_SHARES   = (0.03, 0.95)
AMPLITUDES     = (0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.0905, 0.128, 0.181, 0.256, 0.32, 0.4)
OUTPUT_OFFSETS = (0.0005, 0.002)

# Replica currents for V_b, and temperatures for the resistor
REPLICA_CURRENTS = (0.05e-9, 0.1e-9, 0.2e-9, 0.5e-9, 1e-9, 2e-9, 5e-9, 10e-9, 20e-9)
TEMPERATURES     = (-40, 27, 85)

# Gate offsets from the 1 nA gate for the bias table. The replica puts V_b
# between 72 mV below and 71 mV above that gate over the window study's
# replica currents and conditions.
GATE_OFFSETS = (-0.08, -0.06, -0.04, -0.02, 0.0, 0.02, 0.04, 0.06, 0.08)

# Passive sections of the kit, and the frequency at which a MIM is read
MIM_SECTIONS  = ("tt", "hh", "ll")
MIM_FREQUENCY = 100e6
BIAS_WORKERS  = 3


@dataclass(frozen=True)
class Condition:
    name:     str
    process:  str
    temp:     float
    passives: str

    @property
    def thermal_voltage(self):
        return BOLTZMANN_OVER_Q * (self.temp + 273.15)


CONDITIONS = (
    Condition("tt_cold", "tt", -40, "tt"),
    Condition("tt",      "tt",  27, "tt"),
    Condition("tt_hot",  "tt",  85, "tt"),
    Condition("ss_cold", "ss", -40, "hh"),
    Condition("ss",      "ss",  27, "hh"),
    Condition("ss_hot",  "ss",  85, "hh"),
    Condition("ff_cold", "ff", -40, "ll"),
    Condition("ff",      "ff",  27, "ll"),
    Condition("ff_hot",  "ff",  85, "ll"),
)


class CharacteriseError(RuntimeError):
    pass


# ------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------

def library_line(section):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise CharacteriseError(f"no model library at {path}")
    return f".lib {path} {section}"


def run_deck(folder, name, lines):
    deck = Path(folder, f"{name}.sp")
    deck.write_text("\n".join(lines) + "\n")
    Path(folder, ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    Path(folder, f"{name}.log").write_text(log)
    flagged = [line for line in log.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if done.returncode != 0 or flagged:
        raise CharacteriseError(f"ngspice failed on {deck}; see {name}.log")
    return log


def printed_values(log, names):
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in names:
            try:
                value = float(words[2])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise CharacteriseError(f"ngspice printed {words[2]} for {words[0]}")
            found[words[0]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError(f"ngspice printed no value for {', '.join(missing)}")
    return found


# ------------------------------------------------------------------
# DC grid and law fit
# ------------------------------------------------------------------

def terminal_pairs():
    return [(source, drain) for source in TERMINAL_LEVELS for drain in TERMINAL_LEVELS if source != drain]


def measure_grid(condition, folder):
    pairs = terminal_pairs()
    lines = ["* device grid", library_line(condition.process), f".temp {condition.temp}", "vg g 0 0"]
    for index, (source, drain) in enumerate(pairs):
        lines += [f"vs{index} s{index} 0 {source}",
                  f"vd{index} d{index} 0 {drain}",
                  f"xm{index} d{index} g s{index} 0 {DEVICE} w={WIDTH} l={LENGTH}"]
    currents = " ".join(f"i(vd{index})" for index in range(len(pairs)))
    lines += [".control", "set wr_singlescale", "set numdgt=12",
              f"dc vg {GATE_START} {GATE_STOP} {GATE_STEP}", f"wrdata grid.txt {currents}", ".endc", ".end"]
    run_deck(folder, "grid", lines)
    table = np.loadtxt(Path(folder, "grid.txt"))
    if table.ndim != 2 or table.shape[1] != len(pairs) + 1:
        raise CharacteriseError("the device grid has the wrong number of columns")
    return pairs, table[:, 0], -table[:, 1:]


def device(parameters):
    """The fitted law alone, with no kit table behind it."""
    offset, gate_factor, source_factor, drain_factor = parameters
    return DeviceLaw(name="fit", process="tt", temp=27.0, offset=offset, gate_factor=gate_factor,
                     source_factor=source_factor, drain_factor=drain_factor, reference_gate=0.0,
                     amplitude=(), correction=())


def law(parameters, gate, source, drain):
    return device(parameters).averaged(gate, source, drain, 0.0, 0.0, 0.0)


def fit_law(condition, pairs, gate, current):
    saturated = pairs.index((0.0, max(TERMINAL_LEVELS)))

    # Below a picoampere the sweep reads leakage, so the gate is found above it.
    column = current[:, saturated]
    usable = column >= REFERENCE_CURRENT * 1e-3
    if not usable.any() or not np.all(usable[int(np.argmax(usable)):]):
        raise CharacteriseError(f"{condition.name}: the saturation current does not rise with the gate")
    logarithm = np.log(column[usable])
    if not np.all(np.diff(logarithm) > 0):
        raise CharacteriseError(f"{condition.name}: the saturation current does not rise with the gate")
    if not logarithm[0] < math.log(REFERENCE_CURRENT) < logarithm[-1]:
        raise CharacteriseError(f"{condition.name}: the gate sweep does not reach {REFERENCE_CURRENT:g} A")
    reference_gate = float(np.interp(math.log(REFERENCE_CURRENT), logarithm, gate[usable]))
    chosen = (gate >= reference_gate - FIT_BELOW) & (gate <= reference_gate + FIT_ABOVE)
    gates, sources, drains, currents = [], [], [], []
    for column, (source, drain) in enumerate(pairs):
        gates.append(gate[chosen])
        sources.append(np.full(chosen.sum(), source))
        drains.append(np.full(chosen.sum(), drain))
        currents.append(current[chosen, column])
    gates, sources, drains, currents = map(np.concatenate, (gates, sources, drains, currents))

    # Each point is weighted by its forward term, so points near V_DS = 0 count as much as saturated ones.
    thermal = condition.thermal_voltage
    forward = np.abs(currents) / np.abs(-np.expm1(-np.abs(drains - sources) / thermal))
    start = (math.log(REFERENCE_CURRENT) - reference_gate / (1.5 * thermal), 1 / (1.5 * thermal), 1 / thermal, 0.0)
    fit = least_squares(lambda p: (law(p, gates, sources, drains) - currents) / forward, start)
    if not fit.success:
        raise CharacteriseError(f"{condition.name}: the law fit did not converge")
    residual = (law(fit.x, gates, sources, drains) - currents) / forward
    return fit.x, reference_gate, float(np.sqrt(np.mean(residual ** 2))), float(np.max(np.abs(residual)))


# ------------------------------------------------------------------
# Kit's own cycle average of the doubler stage
# ------------------------------------------------------------------

def averaged_stage_deck(condition, bias, amplitude, output):
    low, high = CHECK_SHARES
    # The stage current falls to femtoamperes at the smallest swing, so gmin and abstol sit far below it.
    lines = ["* averaged doubler stage", library_line(condition.process), f".temp {condition.temp}",
             ".options gmin=1e-18 abstol=1e-18 reltol=1e-7 vntol=1e-10",
             "vin in 0 0", f"vout out 0 {output}"]
    for phase in range(PHASES):
        swing = amplitude * math.cos(2 * math.pi * phase / PHASES)
        lines += [f"vp{phase} p{phase} p {swing:.9e}",
                  f"vg{phase}a ga{phase} 0 {bias + low * swing:.9e}",
                  f"vg{phase}b gb{phase} p {bias + high * swing:.9e}",
                  f"xa{phase} in ga{phase} p{phase} 0 {DEVICE} w={WIDTH} l={LENGTH}",
                  f"xb{phase} p{phase} gb{phase} out 0 {DEVICE} w={WIDTH} l={LENGTH}"]
    lines += [".nodeset v(p)=0", ".control", "op", "print v(p) i(vout)", ".endc", ".end"]
    return lines


def kit_stage(condition, folder, bias, amplitude, output=0.0):
    log = run_deck(folder, "stage", averaged_stage_deck(condition, bias, amplitude, output))
    values = printed_values(log, ("v(p)", "i(vout)"))
    return values["v(p)"], values["i(vout)"] / PHASES


def law_stage(parameters, bias, amplitude, output=0.0):
    low, high = CHECK_SHARES
    averaged = device(parameters).averaged

    def first(pump):
        return averaged(bias, pump, 0.0, low * amplitude, amplitude, 0.0)

    def second(pump):
        return averaged(bias + pump, output, pump, high * amplitude, 0.0, amplitude)

    pump = brentq(lambda value: first(value) - second(value), -0.5, 0.5, xtol=1e-12)
    return pump, float(second(pump))


# ------------------------------------------------------------------
# Coupling of the drawn stage
# ------------------------------------------------------------------

def coupling(folder, schematic):
    """The rectifier_coupling bench on the schematic at tt, as signoff would run it."""
    if not Path(schematic).is_file():
        raise CharacteriseError(f"no rectifier netlist at {schematic}; run make build first")
    bench = COUPLING_BENCH.read_text().splitlines()[1:]
    lines = ["* rectifier coupling", library_line("tt"), ".temp 27", ".param vdd=1.8", f".include {schematic}"] + bench
    names = [name for pair in COUPLING_FIGURES.values() for name in pair] + ["output_ff", "pump_ff"]
    try:
        return coupling_from_figures(printed_values(run_deck(folder, "coupling", lines), names), str(schematic))
    except ModelError as error:
        raise CharacteriseError(str(error)) from error


# ------------------------------------------------------------------
# Replica and reference resistor
# ------------------------------------------------------------------

def replica_gates(condition, folder):
    """Gate-source voltage of the diode-connected replica at each current."""
    lines = ["* replica", library_line(condition.process), f".temp {condition.temp}"]
    names = []
    for index, current in enumerate(REPLICA_CURRENTS):
        lines += [f"i{index} 0 r{index} {current:g}", f"xm{index} r{index} r{index} 0 0 {DEVICE} w={WIDTH} l={LENGTH}"]
        names.append(f"v(r{index})")
    lines += [".control", "op", "print " + " ".join(names), ".endc", ".end"]
    values = printed_values(run_deck(folder, "replica", lines), names)
    gates = [values[name] for name in names]
    if any(later <= earlier for earlier, later in zip(gates, gates[1:])):
        raise CharacteriseError(f"{condition.name}: the replica's gate does not rise with its current")
    return gates


def resistance(folder, passives, temp):
    lines = ["* reference resistor", library_line(passives), f".temp {temp}", "v1 a 0 1",
             f"xr a 0 0 {RESISTOR} l=100", ".control", "op", "print -1/i(v1)", ".endc", ".end"]
    log = run_deck(folder, f"resistor_{passives}", lines)
    return printed_values(log, ("-1/i(v1)",))["-1/i(v1)"]


# ------------------------------------------------------------------
# Bias table: the averaged stage over gate offsets
# ------------------------------------------------------------------

def bias_deck(condition, reference_gate, offsets=GATE_OFFSETS, amplitudes=AMPLITUDES):
    """Every gate offset and swing in one deck, each stage with its own pump node and output source."""
    low, high = CHECK_SHARES
    lines = ["* averaged doubler stages over gate offsets", library_line(condition.process), f".temp {condition.temp}",
             ".options gmin=1e-18 abstol=1e-18 reltol=1e-7 vntol=1e-10", "vin in 0 0"]
    names, nodesets = [], []
    for row, offset in enumerate(offsets):
        bias = reference_gate + offset
        for column, amplitude in enumerate(amplitudes):
            tag = f"{row}_{column}"
            lines.append(f"vout{tag} out{tag} 0 0")
            for phase in range(PHASES):
                swing = amplitude * math.cos(2 * math.pi * phase / PHASES)
                copy = f"{tag}_{phase}"
                lines += [f"vp{copy} p{copy} p{tag} {swing:.9e}",
                          f"vga{copy} ga{copy} 0 {bias + low * swing:.9e}",
                          f"vgb{copy} gb{copy} p{tag} {bias + high * swing:.9e}",
                          f"xa{copy} in ga{copy} p{copy} 0 {DEVICE} w={WIDTH} l={LENGTH}",
                          f"xb{copy} p{copy} gb{copy} out{tag} 0 {DEVICE} w={WIDTH} l={LENGTH}"]
            names += [f"v(p{tag})", f"i(vout{tag})"]
            nodesets.append(f"v(p{tag})=0")
    lines += [".nodeset " + " ".join(nodesets), ".control", "op"] + [f"print {name}" for name in names]
    return lines + [".endc", ".end"], names


def kit_bias(condition, folder, law, offsets=GATE_OFFSETS):
    """Pump DC and stage current of the kit and of the law at each gate offset and swing."""
    lines, names = bias_deck(condition, law.reference_gate, offsets, law.amplitude)
    values = printed_values(run_deck(folder, f"bias_{condition.name}", lines), names)
    parameters = (law.offset, law.gate_factor, law.source_factor, law.drain_factor)
    rows = {key: [] for key in ("kit_pump", "kit_current", "law_pump", "law_current")}
    for row, offset in enumerate(offsets):
        found = {key: [] for key in rows}
        for column, amplitude in enumerate(law.amplitude):
            kit_current = values[f"i(vout{row}_{column})"] / PHASES
            law_pump, law_current = law_stage(parameters, law.reference_gate + offset, amplitude)
            if kit_current <= 0 or law_current <= 0:
                raise CharacteriseError(f"{condition.name}: no rectified current at {amplitude} V and a gate "
                                        f"{offset * 1e3:+g} mV from the 1 nA gate")
            found["kit_pump"].append(values[f"v(p{row}_{column})"])
            found["kit_current"].append(kit_current)
            found["law_pump"].append(law_pump)
            found["law_current"].append(law_current)
        for key in rows:
            rows[key].append(found[key])
    return rows


def mim_capacitances(folder, section, sizing=STARTING):
    """The stage's coupling, hold and gate plates as the kit's section gives them, read at 100 MHz."""
    plates = {"coupling_farad": (sizing.coupling_side, sizing.coupling_side),
              "hold_farad":     (sizing.hold_side, sizing.hold_side),
              "gate_farad":     (sizing.gate_width, sizing.gate_length)}
    lines = ["* stage MIM plates", library_line(section)]
    names = []
    for index, (name, (width, length)) in enumerate(plates.items()):
        lines += [f"i{index} 0 n{index} dc 0 ac 1", f"r{index} n{index} 0 1e15",
                  f"xc{index} n{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}"]
        names.append(f"c{index}")
    lines += [".control", f"ac lin 1 {MIM_FREQUENCY:g} {MIM_FREQUENCY:g}"]
    lines += [f"let c{index} = 1 / (2 * pi * {MIM_FREQUENCY:g} * abs(v(n{index})))" for index in range(len(plates))]
    lines += ["print " + " ".join(names), ".endc", ".end"]
    values = printed_values(run_deck(folder, f"mim_{section}", lines), names)
    farads = {name: values[f"c{index}"] for index, name in enumerate(plates)}
    if not all(value > 0 for value in farads.values()):
        raise CharacteriseError(f"section {section}: a MIM plate reads no capacitance")
    return Mim(**farads)


def _bias_job(job):
    condition, law = job
    with tempfile.TemporaryDirectory(prefix="ribbon_tally_bias_") as folder:
        return condition.name, kit_bias(condition, folder, law)


def bias_table(kit, workers=BIAS_WORKERS):
    """The bias table of every condition of the kit law, and the MIM plates at every passive section."""
    jobs = [(condition, kit.laws[condition.name]) for condition in CONDITIONS if condition.name in kit.laws]
    missing = [name for name in kit.laws if name not in {condition.name for condition, _ in jobs}]
    if missing:
        raise CharacteriseError(f"no kit condition for {', '.join(missing)}")
    if workers == 1:
        rows = dict(map(_bias_job, jobs))
    else:
        with multiprocessing.get_context("fork").Pool(workers) as pool:
            rows = dict(pool.map(_bias_job, jobs, chunksize=1))
    with tempfile.TemporaryDirectory(prefix="ribbon_tally_mim_") as folder:
        mims = {section: mim_capacitances(folder, section) for section in MIM_SECTIONS}
    return rows, mims


def format_bias(kit, rows, mims, offsets=GATE_OFFSETS):
    lines = ["# ------------------------------------------------------------------",
             "# kit_bias.toml   averaged stage over gate offsets, and MIM corners",
             "# ------------------------------------------------------------------",
             "#",
             "# Generated by python -m ribbon_tally.model.characterise --bias (make model)",
             "# from the kit law. Do not edit by hand.", ""]
    for section, mim in mims.items():
        lines += [f"[mim.{section}]"] + [f"{name:<15}= {getattr(mim, name):.6e}" for name in Mim.__dataclass_fields__]
        lines += [""]

    def matrix(values, digits):
        return "[\n" + ",\n".join("    [" + ", ".join(f"{value:.{digits}g}" for value in row) + "]"
                                    for row in values) + "]"

    for name, found in rows.items():
        lines += [f"[condition.{name}]",
                  "gate_offset = [" + ", ".join(f"{offset:g}" for offset in offsets) + "]",
                  "amplitude   = [" + ", ".join(f"{value:.4g}" for value in kit.laws[name].amplitude) + "]"]
        lines += [f"{key:<11} = {matrix(found[key], 8)}" for key in ("kit_current", "law_current", "kit_pump", "law_pump")]
        lines += [""]
    return "\n".join(lines)


def write_bias(out, kit_path=KIT_LAW, workers=BIAS_WORKERS):
    """Runs the bias table and writes it, refusing one that does not read back against the kit law."""
    kit = load_kit(kit_path)
    rows, mims = bias_table(kit, workers)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    staged = out.with_suffix(".partial")
    staged.write_text(format_bias(kit, rows, mims))
    try:
        load_kit(kit_path, staged)
    except ModelError as error:
        raise CharacteriseError(str(error)) from error
    staged.replace(out)
    return out


# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------

def characterise_condition(condition, folder):
    pairs, gate, current = measure_grid(condition, folder)
    parameters, reference_gate, rms, worst = fit_law(condition, pairs, gate, current)
    rows = []
    for amplitude in AMPLITUDES:
        kit_pump, kit_current = kit_stage(condition, folder, reference_gate, amplitude)
        law_pump, law_current = law_stage(parameters, reference_gate, amplitude)
        if kit_current <= 0 or law_current <= 0:
            raise CharacteriseError(f"{condition.name}: no rectified current at {amplitude} V")
        rows.append((amplitude, kit_current, law_current, kit_pump, law_pump))
    offsets = []
    for output in OUTPUT_OFFSETS:
        amplitude = AMPLITUDES[5]
        kit_current = kit_stage(condition, folder, reference_gate, amplitude, output)[1]
        law_current = law_stage(parameters, reference_gate, amplitude, output)[1]
        offsets.append((output, amplitude, kit_current, law_current))
    return parameters, reference_gate, rms, worst, rows, offsets, replica_gates(condition, folder)


def format_table(results, shares, resistances):
    lines = ["# ------------------------------------------------------------------",
             "# kit_law.toml   device law and coupling of the rectifier model",
             "# ------------------------------------------------------------------",
             "#",
             "# Generated by python -m ribbon_tally.model.characterise (make model-kit).",
             "# Do not edit by hand.", ""]
    lines += ["[coupling]"] + [f"{name:<16}= {getattr(shares, name):.6g}" for name in Coupling.__dataclass_fields__]
    lines += [""]
    lines += ["[resistor]"] + [f"{name:<16}= {value:.6g}" for name, value in resistances.items()] + [""]
    lines += ["[replica]", "current         = [" + ", ".join(f"{value:g}" for value in REPLICA_CURRENTS) + "]", ""]
    for condition, (parameters, reference_gate, rms, worst, rows, offsets, gates) in results.items():
        offset, gate_factor, source_factor, drain_factor = parameters
        lines += [f"[condition.{condition.name}]",
                  f"process         = \"{condition.process}\"",
                  f"passives        = \"{condition.passives}\"",
                  f"temp            = {condition.temp}",
                  f"offset          = {offset:.8g}",
                  f"gate_factor     = {gate_factor:.8g}",
                  f"source_factor   = {source_factor:.8g}",
                  f"drain_factor    = {drain_factor:.8g}",
                  f"reference_gate  = {reference_gate:.6g}",
                  f"fit_rms         = {rms:.4g}",
                  f"fit_worst       = {worst:.4g}",
                  "amplitude       = [" + ", ".join(f"{row[0]:.4g}" for row in rows) + "]",
                  "kit_current     = [" + ", ".join(f"{row[1]:.6g}" for row in rows) + "]",
                  "law_current     = [" + ", ".join(f"{row[2]:.6g}" for row in rows) + "]",
                  "kit_pump        = [" + ", ".join(f"{row[3]:.6g}" for row in rows) + "]",
                  "law_pump        = [" + ", ".join(f"{row[4]:.6g}" for row in rows) + "]",
                  "offset_output   = [" + ", ".join(f"{row[0]:.4g}" for row in offsets) + "]",
                  "offset_kit      = [" + ", ".join(f"{row[2]:.6g}" for row in offsets) + "]",
                  "offset_law      = [" + ", ".join(f"{row[3]:.6g}" for row in offsets) + "]",
                  "replica_gate    = [" + ", ".join(f"{gate:.6g}" for gate in gates) + "]",
                  ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the rectifier model's device law to the kit")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--schematic", type=Path, default=ROOT / "build/spice/rectifier.spice")
    parser.add_argument("--bias", type=Path, nargs="?", const=KIT_BIAS,
                        help="write only the bias table and the MIM corners, from the committed kit law")
    parser.add_argument("--workers", type=int, default=BIAS_WORKERS)
    arguments = parser.parse_args(argv)
    if arguments.bias is not None:
        try:
            print(f"wrote {write_bias(arguments.bias, workers=arguments.workers)}")
        except CharacteriseError as error:
            print(f"characterise: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        with tempfile.TemporaryDirectory(prefix="ribbon_tally_kit_") as folder:
            shares = coupling(folder, arguments.schematic.resolve())
            resistances = {f"ohm_{section}_{temp}".replace("-", "m"): resistance(folder, section, temp)
                           for section in ("tt", "hh", "ll") for temp in TEMPERATURES}
            results = {}
            for condition in CONDITIONS:
                results[condition] = characterise_condition(condition, folder)
                print(f"{condition.name}: law fitted, rms {results[condition][2]:.3f}", flush=True)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(format_table(results, shares, resistances))
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
