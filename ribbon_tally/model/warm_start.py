# ------------------------------------------------------------------
# warm_start.py   pump levels that start the rectifier bench's runs
# ------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .ladder import KIT_BIAS, KIT_LAW, STAGES, Ladder, ModelError, emf_amplitude, load_kit, read_coupling
from .window import Design, conditions

ROOT     = Path(__file__).resolve().parents[2]
LIMITS   = ROOT / "signoff/rssi.limits.toml"
COUPLING = Path(__file__).with_name("coupling_extracted.txt")
DECK     = ROOT / "benches/rectifier_warm_start.spice"
COMMAND  = "make warm-start (python -m ribbon_tally.model.warm_start)"

INSTANCE   = "xdut"
HOLD_NODES = [f"{INSTANCE}.s{index}" for index in range(1, STAGES)] + ["out"]

# The deck tells the corners apart by the vdd of signoff's header alone,
# and the powers by the parameter that the deck alters between its runs.
VDD_TOLERANCE   = 0.005
POWER_TOLERANCE = 0.005
POWER_PARAMETER = "power_dbm"

# Replica current at tt, from the starting sizing of the window study
REPLICA_CURRENT = Design().replica_current

# The rectifier bench's two powers (dBm)
POWERS = (-25, -35)

# Passive section of the kit for a corner's resistor and capacitor corner
SECTIONS = {"typ": "tt", "high": "hh", "low": "ll"}


@dataclass(frozen=True)
class Corner:
    name:     str
    process:  str
    temp:     float
    vdd:      float
    passives: str = "tt"


@dataclass(frozen=True)
class Start:
    corner:  Corner
    law:     str
    power:   float
    pumps:   tuple
    gate:    float
    replica: float = REPLICA_CURRENT


# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------

def read_corners(path=LIMITS):
    """The sign-off corners of a limits file, by name."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read the corners in {path}: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path} is not readable TOML: {error}") from error
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise ModelError(f"{path} holds no [[corner]] entries")

    found = {}
    for entry in entries:
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["temp"]), float(entry["vdd"]))
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"{path}: a corner lacks a name, process, temp or vdd: {entry}") from error
        resistor, capacitor = entry.get("res", "typ"), entry.get("cap", "typ")
        if resistor != capacitor or capacitor not in SECTIONS:
            raise ModelError(f"{path}: corner {corner.name} takes res {resistor!r} and cap {capacitor!r}; "
                             "the kit moves both together, as typ, low or high")
        found[corner.name] = Corner(corner.name, corner.process, corner.temp, corner.vdd, SECTIONS[capacitor])

    levels = sorted(corner.vdd for corner in found.values())
    if any(later - earlier <= 2 * VDD_TOLERANCE for earlier, later in zip(levels, levels[1:])):
        raise ModelError(f"{path}: two corners share a vdd within {VDD_TOLERANCE * 1e3:g} mV, "
                         "so the deck cannot tell them apart")
    return found


def corner_law(kit, corner):
    """The kit law's condition at the corner's process and temperature."""
    for law in kit.laws.values():
        if law.process == corner.process and abs(law.temp - corner.temp) < 0.01:
            return law
    raise ModelError(f"the kit law has no condition at {corner.process}, {corner.temp:g} C for corner {corner.name}")


def replica_bias(kit, law, replica_current=REPLICA_CURRENT):
    """V_b of the diode-connected replica at the law's condition, fed the PTAT reference scaled from tt."""
    condition = conditions(kit)[law.name]
    return law.replica_gate(replica_current * condition.reference)


# ------------------------------------------------------------------
# Pump levels
# ------------------------------------------------------------------

def warm_starts(corner_names=None, powers=POWERS, kit_path=KIT_LAW, coupling_path=COUPLING, limits_path=LIMITS,
                replica_current=REPLICA_CURRENT, bias_path=KIT_BIAS):
    """The pump and gate DC of every stage at each corner and bench power, at the corner's replica V_b.

    The extracted coupling is measured at tt, and each corner moves it to
    its own MIM plates.
    """
    corners = read_corners(limits_path)
    names = list(corners) if corner_names is None else list(corner_names)
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise ModelError(f"no sign-off corner {', '.join(unknown)}; the corners are {', '.join(corners)}")
    strange = [power for power in powers if not any(abs(power - known) < POWER_TOLERANCE for known in POWERS)]
    if strange:
        raise ModelError(f"the rectifier bench runs {', '.join(f'{power:g}' for power in POWERS)} dBm, "
                         f"not {', '.join(f'{power:g}' for power in strange)} dBm")

    kit = load_kit(kit_path, bias_path)
    typical = read_coupling(coupling_path)
    starts = []
    for name in names:
        corner = corners[name]
        law = corner_law(kit, corner)
        bias = replica_bias(kit, law, replica_current)
        coupling = kit.corner_coupling(typical, corner.passives)
        ladder = Ladder(law, coupling, bias)
        for power in powers:
            amplitude = emf_amplitude(power) * coupling.pump_share
            starts.append(Start(corner, law.name, power, ladder.pump_levels(amplitude), bias, replica_current))
    return starts


# ------------------------------------------------------------------
# Include file
# ------------------------------------------------------------------

def selection(cases, values):
    """A parameter expression that picks one value per case number, and 0 for none."""
    terms = [f"warm_case == {case} ? {value:.6e}" for case, value in zip(cases, values)]
    return "{" + " : ".join(terms + ["0"]) + "}"


def deck_text(starts):
    corners = list(dict.fromkeys(start.corner for start in starts))
    powers = list(dict.fromkeys(start.power for start in starts))
    if len(starts) != len(corners) * len(powers):
        raise ModelError("the warm start needs every power at every corner")
    number = {(start.corner, start.power): 1 + corners.index(start.corner) * len(powers) + powers.index(start.power)
              for start in starts}
    ordered = sorted(starts, key=lambda start: number[start.corner, start.power])
    cases = [number[start.corner, start.power] for start in ordered]
    stages = len(ordered[0].pumps)
    replicas = {start.replica for start in starts}
    if len(replicas) != 1:
        raise ModelError("the warm start needs one replica current at every corner")
    replica = replicas.pop()

    corner_terms = [f"abs(vdd - {corner.vdd:g}) < {VDD_TOLERANCE:g} ? {index}" for index, corner in enumerate(corners, 1)]
    power_terms = [f"abs({POWER_PARAMETER} - ({power:g})) < {POWER_TOLERANCE:g} ? {index}"
                   for index, power in enumerate(powers, 1)]
    lines = [
        "* ------------------------------------------------------------------",
        "* rectifier_warm_start.spice   pump levels that start each RF run",
        "* ------------------------------------------------------------------",
        "*",
        f"* Written by {COMMAND}",
        "* from the kit law, the extracted coupling and the sign-off corners.",
        "* Do not edit by hand.",
        "*",
        "* Each pump node starts where M1's averaged current into it equals M2's",
        "* out of it with every output discharged and each gate of M2 risen with",
        "* its pump, at the V_b that the bias's replica gives at the corner when",
        f"* fed {replica * 1e9:g} nA PTAT at tt, read from the kit's own replica sweep. The",
        "* model takes the kit's pump DC at that V_b and the corner's MIM plates.",
        "* The model holds no rectified gate offset, so the gates keep their",
        "* operating point at V_b and take no .ic. Without their own .ic the",
        "* operating point would lift the hold nodes to the pump level, so they",
        "* start at 0 V.",
        "*",
        "* case  corner    vdd (V)  law       V_b (mV)  power (dBm)  pump, stage 1 (mV)  pump, stage 10 (mV)",
    ]
    for case, start in zip(cases, ordered):
        lines.append(f"* {case:<4}  {start.corner.name:<8}  {start.corner.vdd:<7.2f}  {start.law:<8}  "
                     f"{start.gate * 1e3:<8.1f}  {start.power:<11g}  {start.pumps[0] * 1e3:<18.4f}  "
                     f"{start.pumps[-1] * 1e3:.4f}")
    lines += [
        "",
        "* ------------------------------------------------------------------",
        "* Corner and power of the run",
        "* ------------------------------------------------------------------",
        "",
        ".param warm_corner = {" + " : ".join(corner_terms + ["0"]) + "}",
        ".param warm_power  = {" + " : ".join(power_terms + ["0"]) + "}",
        f".param warm_case   = {{warm_corner > 0 && warm_power > 0 ? {len(powers)} * (warm_corner - 1) + warm_power : 0}}",
        ".csparam warm_known = {warm_case > 0 ? 1 : 0}",
        "",
        "* ------------------------------------------------------------------",
        "* Pump levels (V), by case",
        "* ------------------------------------------------------------------",
        "",
    ]
    for stage in range(stages):
        name = f"warm_pump{stage + 1}"
        lines.append(f".param {name:<11} = {selection(cases, [start.pumps[stage] for start in ordered])}")
    lines += [""]
    for stage in range(stages):
        node = f"v({INSTANCE}.x{stage + 1}.pump)"
        lines.append(f".ic {node:<20} = {{warm_pump{stage + 1}}}")
    lines += ["", "* hold nodes discharged"]
    for node in HOLD_NODES:
        lines.append(f".ic {f'v({node})':<20} = 0")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Reading a written deck back
# ------------------------------------------------------------------

_TERM = re.compile(r"abs\((\w+) - \(?(-?[0-9.]+)\)?\) < [0-9.e-]+ \? (\d+)")


def _parameter(text, name, path):
    found = re.findall(rf"(?m)^\.param {name} *= *\{{(.*)\}} *$", text)
    if len(found) != 1:
        raise ModelError(f"{path} sets {name} {len(found)} times, not once")
    return found[0]


def read_deck(path=DECK):
    """The pump levels of a written deck, by corner vdd and power."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read the warm start {path}: {error}") from error
    corners = {int(index): float(value) for name, value, index in _TERM.findall(_parameter(text, "warm_corner", path))
               if name == "vdd"}
    powers = {int(index): float(value) for name, value, index in _TERM.findall(_parameter(text, "warm_power", path))
              if name == POWER_PARAMETER}
    if not corners or not powers:
        raise ModelError(f"{path} names no corner by vdd or no power by {POWER_PARAMETER}")
    cases = {len(powers) * (corner - 1) + power: (vdd, level)
             for corner, vdd in corners.items() for power, level in powers.items()}

    levels = {}
    for stage in range(1, STAGES + 1):
        terms = re.findall(r"warm_case == (\d+) \? ([-+0-9.eE]+)", _parameter(text, f"warm_pump{stage}", path))
        found = {int(case): float(value) for case, value in terms}
        if sorted(found) != sorted(cases):
            raise ModelError(f"{path}: warm_pump{stage} holds cases {sorted(found)}, not {sorted(cases)}")
        for case, value in found.items():
            levels.setdefault(cases[case], [0.0] * STAGES)[stage - 1] = value
    return {key: tuple(value) for key, value in levels.items()}


def write(path=DECK, **options):
    starts = warm_starts(**options)
    Path(path).write_text(deck_text(starts))
    return starts


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the pump levels that start the rectifier bench's RF runs")
    parser.add_argument("--kit", type=Path, default=KIT_LAW)
    parser.add_argument("--extracted", type=Path, default=COUPLING,
                        help="printed output of a rectifier_coupling run on the extracted netlist")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--bias", type=Path, default=KIT_BIAS, help="the kit's bias table, written by make model")
    parser.add_argument("--out", type=Path, default=DECK)
    arguments = parser.parse_args(argv)
    try:
        starts = write(arguments.out, kit_path=arguments.kit, coupling_path=arguments.extracted,
                       limits_path=arguments.limits, bias_path=arguments.bias)
    except ModelError as error:
        print(f"warm start: {error}", file=sys.stderr)
        return 1
    for start in starts:
        levels = " ".join(f"{level * 1e3:.4f}" for level in start.pumps)
        print(f"{start.corner.name:<8} {start.power:>4g} dBm  pump DC (mV) {levels}  gates {start.gate * 1e3:.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
