# ------------------------------------------------------------------
# ladder.py   averaged ten-stage rectifier charging from discharge
# ------------------------------------------------------------------

import math
import re
import tomllib
import warnings
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq
from scipy.special import i0e


KIT_LAW          = Path(__file__).with_name("kit_law.toml")
KIT_BIAS         = Path(__file__).resolve().parents[2] / "build/model/kit_bias.toml"
BOLTZMANN_OVER_Q = 8.617333262e-5
STAGES     = 10
SOURCE_OHM = 50.0
MILLIWATT  = 1e-3

# A gate this close to the end of the kit's offsets still reads the end row.
OFFSET_TOLERANCE = 1e-6

# The bias table's row at the 1 nA gate must repeat the kit law's own table.
BIAS_AGREEMENT = 2e-3


class ModelError(ValueError):
    pass


def emf_amplitude(power_dbm):
    """Peak open-circuit amplitude of a 50 ohm source of available power P."""
    if not math.isfinite(power_dbm):
        raise ModelError(f"input power {power_dbm!r} is not a number")
    return math.sqrt(8 * SOURCE_OHM * MILLIWATT * 10 ** (power_dbm / 10))


# ------------------------------------------------------------------
# Device law
# ------------------------------------------------------------------

@dataclass(frozen=True)
class DeviceLaw:
    name:           str
    process:        str
    temp:           float
    offset:         float
    gate_factor:    float
    source_factor:  float
    drain_factor:   float
    reference_gate: float
    amplitude:      tuple
    correction:     tuple
    replica_current: tuple = ()
    replica_gates:   tuple = ()
    pump_shift:      tuple = ()
    gate_offsets:    tuple = (0.0,)
    bias_correction: tuple = ()
    bias_shift:      tuple = ()

    @property
    def thermal_voltage(self):
        return BOLTZMANN_OVER_Q * (self.temp + 273.15)

    @property
    def slope_factor(self):
        return 1 / (self.gate_factor * self.thermal_voltage)

    def _table_swing(self, amplitude):
        """The swing, inside the kit's table only."""
        if not self.amplitude[0] <= amplitude <= self.amplitude[-1]:
            raise ModelError(f"a pump swing of {amplitude * 1e3:.3g} mV lies outside the kit's table, "
                             f"{self.amplitude[0] * 1e3:g} mV to {self.amplitude[-1] * 1e3:g} mV")
        return amplitude

    def _table_offset(self, gate):
        """The gate's distance from the 1 nA gate, inside the kit's table of gate offsets only."""
        offset = 0.0 if gate is None else gate - self.reference_gate
        low, high = self.gate_offsets[0], self.gate_offsets[-1]
        if not low - OFFSET_TOLERANCE <= offset <= high + OFFSET_TOLERANCE:
            if low == high:
                raise ModelError(f"{self.name}: a gate {offset * 1e3:+.1f} mV from the 1 nA gate needs the kit's "
                                 "bias table, which make model measures")
            raise ModelError(f"{self.name}: a gate {offset * 1e3:+.1f} mV from the 1 nA gate lies outside the kit's "
                             f"bias table, {low * 1e3:+g} mV to {high * 1e3:+g} mV")
        return min(max(offset, low), high)

    def _interpolated(self, rows, amplitude, gate, squared=False):
        """A table value, linear in the log of the swing and in the gate offset."""
        position = math.log(self._table_swing(amplitude))
        offset = self._table_offset(gate)
        logs = np.log(self.amplitude)
        weight = np.asarray(self.amplitude) ** 2 if squared else 1.0
        values = [float(np.interp(position, logs, np.asarray(row) / weight)) for row in rows]
        value = float(np.interp(offset, self.gate_offsets, values)) if len(values) > 1 else values[0]
        return value * amplitude ** 2 if squared else value

    def corrected(self, amplitude, gate=None):
        """Kit-to-law ratio of the averaged stage current at this swing and gate, inside the kit's table only."""
        rows = self.bias_correction or (self.correction,)
        return self._interpolated(rows, amplitude, gate)

    def shifted(self, amplitude, gate=None):
        """How far the kit's pump DC lies above the law's at this swing and gate, inside the kit's table only.

        The shift is interpolated over the square of the swing, as the pump
        DC itself grows.
        """
        rows = self.bias_shift or (self.pump_shift,)
        if not rows[0]:
            raise ModelError(f"{self.name}: the kit law holds no pump DC of the kit's averaged stage")
        return self._interpolated(rows, amplitude, gate, squared=True)

    def averaged(self, gate, source, drain, gate_swing, source_swing, drain_swing):
        """Drain-to-source current averaged over one RF cycle, all swings in phase."""
        forward_swing = self.gate_factor * gate_swing - self.source_factor * source_swing + self.drain_factor * drain_swing
        reverse_swing = self.gate_factor * gate_swing - self.source_factor * drain_swing + self.drain_factor * source_swing
        base = self.offset + self.gate_factor * gate
        forward = np.exp(base - self.source_factor * source + self.drain_factor * drain + np.abs(forward_swing))
        reverse = np.exp(base - self.source_factor * drain + self.drain_factor * source + np.abs(reverse_swing))
        return forward * i0e(forward_swing) - reverse * i0e(reverse_swing)

    def replica_gate(self, current):
        """Gate of the diode-connected replica at this current, from the kit's own sweep."""
        if not self.replica_current:
            raise ModelError(f"{self.name}: the kit law has no replica sweep")
        if not self.replica_current[0] <= current <= self.replica_current[-1]:
            raise ModelError(f"a replica current of {current:g} A lies outside the kit's sweep, "
                             f"{self.replica_current[0]:g} A to {self.replica_current[-1]:g} A")
        return float(np.interp(math.log(current), np.log(self.replica_current), self.replica_gates))


@dataclass(frozen=True)
class Coupling:
    pump_share:      float
    gate_share:      float
    gate_leak_share: float
    output_farad:    float
    pump_farad:      float
    pin_share:       float = 1.0


@dataclass(frozen=True)
class Mim:
    """The stage's cap_mim_m3_1 plates as the kit gives them at one passive section."""
    coupling_farad: float
    hold_farad:     float
    gate_farad:     float


# Passive section of the kit for each process, as the locked corners pair them
PASSIVES = {"tt": "tt", "ss": "hh", "ff": "ll"}


@dataclass(frozen=True)
class Kit:
    laws:      dict
    coupling:  Coupling
    resistors: dict = field(default_factory=dict)
    mim:       dict = field(default_factory=dict)

    def corner_coupling(self, coupling, section):
        """The coupling moved from the typical plates to those of a passive section."""
        missing = [name for name in dict.fromkeys(("tt", section)) if name not in self.mim]
        if missing:
            raise ModelError(f"the kit holds no MIM capacitance at section {', '.join(missing)}; "
                             "make model measures it")
        return at_cap_corner(coupling, self.mim["tt"], self.mim[section])


def at_cap_corner(coupling, nominal, corner):
    """The coupling of the stage when its MIM plates move from nominal to corner.

    The pump node holds the coupling plate to rf and the rest to ground, and
    the share of the pin swing that reaches it is their divider. Only the
    plates move. The wiring and the junctions keep their typical
    capacitance, and so does the pin's own share.
    """
    step = corner.coupling_farad - nominal.coupling_farad
    to_rf = coupling.pump_share / coupling.pin_share * coupling.pump_farad
    pump = coupling.pump_farad + step
    ratio = corner.gate_farad / nominal.gate_farad
    gate_rest = nominal.gate_farad * (1 / coupling.gate_share - 1)
    values = dict(pump_share=coupling.pin_share * (to_rf + step) / pump,
                  gate_share=ratio * nominal.gate_farad / (ratio * nominal.gate_farad + gate_rest),
                  gate_leak_share=coupling.gate_leak_share / ratio,
                  output_farad=coupling.output_farad + corner.hold_farad - nominal.hold_farad,
                  pump_farad=pump, pin_share=coupling.pin_share)
    return checked_coupling(values, "the coupling at the MIM corner")


def _number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {key} is missing or not a number")
    return float(value)


def _numbers(table, key, where, length=None):
    values = table.get(key)
    if not isinstance(values, list) or not values:
        raise ModelError(f"{where}: {key} is missing or empty")
    result = tuple(_number({key: value}, key, where) for value in values)
    if length is not None and len(result) != length:
        raise ModelError(f"{where}: {key} has {len(result)} entries, not {length}")
    return result


def _rising(values, what, where):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ModelError(f"{where}: {what} must rise")


def load_kit(path=KIT_LAW, bias=None):
    """The kit law, and with bias the kit's table over gate offsets and its MIM corners."""
    kit = _load_law(path)
    return kit if bias is None else with_bias(kit, bias)


def _load_law(path):
    table = _read_toml(path, "the kit law")
    replica = table.get("replica")
    if not isinstance(replica, dict):
        raise ModelError(f"{path} has no [replica] table")
    replica_current = _numbers(replica, "current", f"{path} [replica]")
    if any(value <= 0 for value in replica_current):
        raise ModelError(f"{path} [replica]: currents must be positive")
    _rising(replica_current, "replica currents", f"{path} [replica]")
    conditions = table.get("condition")
    if not isinstance(conditions, dict) or not conditions:
        raise ModelError(f"{path} holds no [condition] tables")
    laws = {}
    for name, entry in conditions.items():
        where = f"{path} [condition.{name}]"
        amplitude = _numbers(entry, "amplitude", where)
        kit_current = _numbers(entry, "kit_current", where, len(amplitude))
        law_current = _numbers(entry, "law_current", where, len(amplitude))
        kit_pump = _numbers(entry, "kit_pump", where, len(amplitude))
        law_pump = _numbers(entry, "law_pump", where, len(amplitude))
        if any(value <= 0 for value in amplitude + kit_current + law_current):
            raise ModelError(f"{where}: amplitudes and currents must be positive")
        _rising(amplitude, "amplitudes", where)
        replica_gates = _numbers(entry, "replica_gate", where, len(replica_current))
        _rising(replica_gates, "replica gates", where)
        process = entry.get("process")
        if process not in ("tt", "ss", "ff"):
            raise ModelError(f"{where}: process {process!r} is not tt, ss or ff")
        laws[name] = DeviceLaw(
            name=name, process=process, temp=_number(entry, "temp", where),
            offset=_number(entry, "offset", where), gate_factor=_number(entry, "gate_factor", where),
            source_factor=_number(entry, "source_factor", where), drain_factor=_number(entry, "drain_factor", where),
            reference_gate=_number(entry, "reference_gate", where), amplitude=amplitude,
            correction=tuple(kit / law for kit, law in zip(kit_current, law_current)),
            replica_current=replica_current, replica_gates=replica_gates,
            pump_shift=tuple(kit - law for kit, law in zip(kit_pump, law_pump)))
    shares = table.get("coupling")
    if not isinstance(shares, dict):
        raise ModelError(f"{path} has no [coupling] table")
    coupling = checked_coupling(
        {key: _number(shares, key, f"{path} [coupling]") for key in Coupling.__dataclass_fields__
         if key != "pin_share" or key in shares}, f"{path} [coupling]")
    resistors = table.get("resistor")
    if not isinstance(resistors, dict) or not resistors:
        raise ModelError(f"{path} has no [resistor] table")
    ohms = {key: _number(resistors, key, f"{path} [resistor]") for key in resistors}
    if any(value <= 0 for value in ohms.values()):
        raise ModelError(f"{path} [resistor]: resistances must be positive")
    return Kit(laws=laws, coupling=coupling, resistors=ohms)


def _read_toml(path, what):
    try:
        text = Path(path).read_bytes()
    except OSError as error:
        raise ModelError(f"cannot read {what} {path}: {error}") from error
    try:
        return tomllib.loads(text.decode())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path} is not readable TOML: {error}") from error


def _rows(table, key, where, count, length):
    rows = table.get(key)
    if not isinstance(rows, list) or len(rows) != count:
        raise ModelError(f"{where}: {key} needs {count} rows")
    return tuple(_numbers({key: row}, key, where, length) for row in rows)


def with_bias(kit, path):
    """The kit with the bias table of make model: the averaged stage over gate offsets, and the MIM corners."""
    table = _read_toml(path, "the kit's bias table")
    mims = table.get("mim")
    if not isinstance(mims, dict) or not mims:
        raise ModelError(f"{path} has no [mim] tables")
    mim = {}
    for section, entry in mims.items():
        where = f"{path} [mim.{section}]"
        if not isinstance(entry, dict):
            raise ModelError(f"{where} is not a table")
        values = {key: _number(entry, key, where) for key in Mim.__dataclass_fields__}
        if any(value <= 0 for value in values.values()):
            raise ModelError(f"{where}: capacitances must be positive")
        mim[section] = Mim(**values)
    if "tt" not in mim:
        raise ModelError(f"{path} holds no MIM capacitance at the typical section")

    conditions = table.get("condition")
    if not isinstance(conditions, dict):
        raise ModelError(f"{path} holds no [condition] tables")
    laws = {}
    for name, law in kit.laws.items():
        entry = conditions.get(name)
        where = f"{path} [condition.{name}]"
        if not isinstance(entry, dict):
            raise ModelError(f"{where} is missing")
        offsets = _numbers(entry, "gate_offset", where)
        _rising(offsets, "gate offsets", where)
        if 0.0 not in offsets:
            raise ModelError(f"{where}: the gate offsets must hold the 1 nA gate, 0")
        amplitude = _numbers(entry, "amplitude", where)
        if len(amplitude) != len(law.amplitude) or any(
                not math.isclose(found, known, rel_tol=1e-9) for found, known in zip(amplitude, law.amplitude)):
            raise ModelError(f"{where}: the swings differ from the kit law's")
        size = (len(offsets), len(amplitude))
        kit_current, law_current, kit_pump, law_pump = (_rows(entry, key, where, *size) for key in
                                                         ("kit_current", "law_current", "kit_pump", "law_pump"))
        if any(value <= 0 for row in kit_current + law_current for value in row):
            raise ModelError(f"{where}: currents must be positive")
        correction = tuple(tuple(kit / modelled for kit, modelled in zip(*pair)) for pair in zip(kit_current, law_current))
        shift = tuple(tuple(kit - modelled for kit, modelled in zip(*pair)) for pair in zip(kit_pump, law_pump))

        # The table's row at the 1 nA gate repeats the kit law's own runs.
        centre = offsets.index(0.0)
        agree = all(math.isclose(found, known, rel_tol=BIAS_AGREEMENT)
                    for found, known in zip(correction[centre], law.correction))
        agree = agree and all(abs(found - known) <= BIAS_AGREEMENT * abs(known) + 1e-9
                              for found, known in zip(shift[centre], law.pump_shift))
        if not agree:
            raise ModelError(f"{where}: the row at the 1 nA gate differs from the kit law's own table by more "
                             f"than {BIAS_AGREEMENT:.1%}, so the table was made from another kit law")
        laws[name] = replace(law, gate_offsets=offsets, bias_correction=correction, bias_shift=shift)
    return replace(kit, laws=laws, mim=mim)


def read_coupling(path):
    """Coupling of the extracted rectifier from the printed summary of a rectifier_coupling run."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    return coupling_from_text(text, str(path))


def coupling_from_text(text, where):
    figures = {name: float(value) for name, value in re.findall(r"(\w+)=(-?[0-9.]+(?:[eE][-+]?\d+)?)", text)}
    return coupling_from_figures(figures, where)


# Figures of the rectifier_coupling bench behind each share, stages 1 and 10
COUPLING_FIGURES = {
    "pump_share":      ("pump1_share_pct", "pump10_share_pct"),
    "gate_share":      ("gate1_share_pct", "gate10_share_pct"),
    "gate_leak_share": ("leak1_share_pct", "leak10_share_pct"),
}


def coupling_from_figures(figures, where):
    """Coupling from the figures that the rectifier_coupling bench prints, in percent and fF."""
    needed = [name for pair in COUPLING_FIGURES.values() for name in pair] + ["output_ff", "pump_ff"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise ModelError(f"{where} gives no {', '.join(missing)}")
    values = {key: (figures[first] + figures[second]) / 200 for key, (first, second) in COUPLING_FIGURES.items()}
    values.update(output_farad=figures["output_ff"] * 1e-15, pump_farad=figures["pump_ff"] * 1e-15)
    if "pin_share_pct" in figures:
        values["pin_share"] = figures["pin_share_pct"] / 100
    return checked_coupling(values, where)


def checked_coupling(values, where):
    """A coupling whose shares lie in (0, 1] and whose capacitances are positive."""
    values = {"pin_share": 1.0, **values}
    for key in ("pump_share", "gate_share", "gate_leak_share", "pin_share"):
        if not 0 < values[key] <= 1:
            raise ModelError(f"{where}: {key} of {values[key]:g} lies outside (0, 1]")
    for key in ("output_farad", "pump_farad"):
        if not values[key] > 0:
            raise ModelError(f"{where}: {key} of {values[key]:g} is not positive")
    return Coupling(**{key: values[key] for key in Coupling.__dataclass_fields__})


# ------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------

# Pump levels are searched within this distance of the anode.
PUMP_BRACKET    = 0.2
PUMP_BISECTIONS = 80

# Cycles with the pump charge carried stop once the time to the trip moves
# by less than this share from one cycle to the next, and fail past a
# count of cycles.
CARRY_TOLERANCE = 1e-4
CARRY_LIMIT     = 2000
CARRY_POINTS    = 4001


@dataclass(frozen=True)
class Ladder:
    """The drawn stage repeated, with the comparator's load on the last hold node.

    Each gate is coupled to its node and follows it from where its bias was
    set, the discharged state unless gate_origin gives the pump levels at
    which the gates of M2 sat at V_b. The law sees each pump node, and the
    gate of M2 that rides on it, lower by the kit's pump shift, as the kit's
    averaged stage was matched with that gate tied to its pump. The stage
    then settles at the kit's pump DC and carries the kit's current.
    """
    law:          DeviceLaw
    coupling:     Coupling
    gate_bias:    float
    load_farad:   float = 0.0
    stages:       int = STAGES
    gate_origin:  tuple = None

    def shift(self, amplitude):
        return self.law.shifted(amplitude, self.gate_bias)

    def first(self, anodes, pumps, amplitude, shift=None):
        """Averaged current of M1, from its anode (the stage input) into the pump node."""
        shift = self.shift(amplitude) if shift is None else shift
        return self.law.averaged(self.gate_bias + self.coupling.gate_share * anodes, pumps - shift, anodes,
                                 self.coupling.gate_leak_share * amplitude, amplitude, 0.0)

    def second(self, pumps, outputs, amplitude, shift=None, origin=None):
        """Averaged current of M2, from the pump node into the stage output."""
        shift = self.shift(amplitude) if shift is None else shift
        if origin is None:
            origin = 0.0 if self.gate_origin is None else np.asarray(self.gate_origin)
        return self.law.averaged(self.gate_bias + self.coupling.gate_share * (pumps - origin) - shift, outputs,
                                 pumps - shift, self.coupling.gate_share * amplitude, 0.0, amplitude)

    def currents(self, pumps, outputs, amplitude, terms=None):
        """Averaged current into each pump node through M1 and out of it through M2."""
        scale, shift = self.terms(amplitude) if terms is None else terms
        inputs = np.concatenate(([0.0], outputs[:-1]))
        return (self.first(inputs, pumps, amplitude, shift) * scale,
                self.second(pumps, outputs, amplitude, shift) * scale)

    def terms(self, amplitude):
        """The kit's current ratio and pump shift at this swing and the ladder's gate bias."""
        if self.gate_origin is not None and len(self.gate_origin) != self.stages:
            raise ModelError(f"the gate origin holds {len(self.gate_origin)} levels for {self.stages} stages")
        return self.law.corrected(amplitude, self.gate_bias), self.shift(amplitude)

    def derivative(self, amplitude):
        pump_farad = self.coupling.pump_farad
        hold = np.full(self.stages, self.coupling.output_farad)
        hold[-1] += self.load_farad
        terms = self.terms(amplitude)

        def rate(_, state):
            pumps, outputs = state[:self.stages], state[self.stages:]
            first, second = self.currents(pumps, outputs, amplitude, terms)
            drawn = np.concatenate((first[1:], [0.0]))
            return np.concatenate(((first - second) / pump_farad, (second - drawn) / hold))

        return rate

    def pump_levels(self, amplitude, held=False):
        """Each stage's pump DC where M1 feeds it as much as M2 draws from it, every output discharged.

        With held, each gate of M2 stays at V_b whatever its pump's level, as
        an operating point leaves it under a pump node set by .ic.
        """
        outputs = np.zeros(self.stages)
        inputs = np.zeros(self.stages)
        scale, shift = self.terms(amplitude)

        def surplus(pumps):
            origin = pumps if held else None
            return self.first(inputs, pumps, amplitude, shift) - self.second(pumps, outputs, amplitude, shift, origin)

        low, high = np.full(self.stages, -PUMP_BRACKET), np.full(self.stages, PUMP_BRACKET)
        if not (np.all(surplus(low) > 0) and np.all(surplus(high) < 0)):
            raise ModelError(f"no pump level within {PUMP_BRACKET * 1e3:g} mV of the anode at a swing of "
                             f"{amplitude * 1e3:.3g} mV")
        for _ in range(PUMP_BISECTIONS):
            middle = (low + high) / 2
            rising = surplus(middle) > 0
            low, high = np.where(rising, middle, low), np.where(rising, high, middle)
        return tuple(float(level) for level in (low + high) / 2)

    def open_circuit(self, amplitude):
        """Output of the unloaded ladder once every stage current has fallen to zero."""
        level = 0.0
        shift = self.shift(amplitude)
        for _ in range(self.stages):
            anode = level
            pump = brentq(lambda value: self.first(anode, value, amplitude, shift), anode - 0.5, anode + 0.5,
                          xtol=1e-13)
            level = brentq(lambda value: self.second(pump, value, amplitude, shift), pump - 0.5, pump + 0.5,
                           xtol=1e-13)
        return level

    def charge(self, amplitude, level, horizon, pumps=None):
        """Output against time from discharged outputs, until it reaches the level or the horizon.

        The pump nodes start at pumps, or discharged when none are given.
        """
        if not amplitude > 0 or not level > 0 or not horizon > 0:
            raise ModelError("amplitude, level and horizon must be positive")

        def reached(_, state):
            return state[-1] - level

        reached.terminal = True
        reached.direction = 1
        # BDF's Newton steps can overflow the exponentials at the largest
        # swings, where LSODA still integrates.
        for method in ("BDF", "LSODA"):
            with np.errstate(over="ignore", invalid="ignore"), warnings.catch_warnings():
                warnings.simplefilter("ignore", RuntimeWarning)
                try:
                    start = np.zeros(2 * self.stages)
                    if pumps is not None:
                        start[:self.stages] = pumps
                    solution = solve_ivp(self.derivative(amplitude), (0.0, horizon), start,
                                         method=method, rtol=1e-6, atol=1e-11, events=reached, dense_output=True)
                except ValueError:
                    continue
            if solution.status >= 0:
                break
        else:
            raise ModelError(f"the ladder did not integrate at a swing of {amplitude * 1e3:.1f} mV")
        return Curve(solution.t[-1], solution.sol, level, solution.status == 1)

    def repeated(self, amplitude, level, dead_time, cycles, horizon=40e-3):
        """Charge time of each cycle when every discharge empties the hold nodes but not the pump nodes.

        During the dead time the switches hold every output at zero while the
        pump nodes drain through the devices, and charging then resumes from
        what is left on them.
        """
        if cycles < 1 or not dead_time >= 0:
            raise ModelError("repeated charging needs one cycle or more and a dead time of zero or more")
        rate = self.derivative(amplitude)

        def clamped(moment, state):
            change = rate(moment, state)
            change[self.stages:] = 0.0
            return change

        def reached(_, state):
            return state[-1] - level

        reached.terminal = True
        reached.direction = 1
        state = np.zeros(2 * self.stages)
        times = []
        for _ in range(cycles):
            charged = solve_ivp(rate, (0.0, horizon), state, method="LSODA", rtol=1e-6, atol=1e-11, events=reached)
            if charged.status < 0:
                raise ModelError(f"the ladder did not integrate: {charged.message}")
            if charged.status != 1:
                times.append(math.inf)
                break
            times.append(float(charged.t[-1]))
            state = charged.y[:, -1].copy()
            state[self.stages:] = 0.0
            if dead_time > 0:
                drained = solve_ivp(clamped, (0.0, dead_time), state, method="LSODA", rtol=1e-6, atol=1e-11)
                if drained.status != 0:
                    raise ModelError(f"the pump nodes did not integrate through the dead time: {drained.message}")
                state = drained.y[:, -1].copy()
        return times


    def carried(self, amplitude, trip, dead_time, ceiling, first_end, burst, horizon=40e-3, points=CARRY_POINTS):
        """Charging curves of the second cycle on, when each discharge empties the hold nodes but not the pump nodes.

        The first cycle charges from the discharged state and is discharged
        at first_end. Each later one starts from the pump state that the one
        before left, drained through the dead time with the outputs held at
        zero, and is discharged when its output reaches the trip. Each curve
        is sampled up to the ceiling. The curves stop once the time to the
        trip settles, once the cycles fill the burst or once a cycle does not
        reach the trip, and the last serves every cycle after it.
        """
        if not 0 < trip < ceiling or not dead_time >= 0 or not 0 < first_end <= burst:
            raise ModelError("carried cycles need 0 < trip < ceiling, a dead time of zero or more and a first "
                             "discharge within the burst")
        rate = self.derivative(amplitude)

        def clamped(moment, state):
            change = rate(moment, state)
            change[self.stages:] = 0.0
            return change

        def integrate(function, span, state, **options):
            found = solve_ivp(function, span, state, method="LSODA", rtol=1e-6, atol=1e-11, **options)
            if found.status < 0:
                raise ModelError(f"the ladder did not integrate: {found.message}")
            return found

        def reached(_, state):
            return state[-1] - trip

        def full(_, state):
            return state[-1] - ceiling

        full.terminal = True
        full.direction = 1
        reached.direction = 1

        state = integrate(rate, (0.0, first_end), np.zeros(2 * self.stages)).y[:, -1]
        moment = first_end
        curves, previous = [], math.inf
        for _ in range(CARRY_LIMIT):
            state = state.copy()
            state[self.stages:] = 0.0
            if dead_time > 0:
                state = integrate(clamped, (0.0, dead_time), state).y[:, -1].copy()
            moment += dead_time
            charged = integrate(rate, (0.0, horizon), state, events=(reached, full), dense_output=True)
            end = float(charged.t[-1])
            times = np.linspace(0.0, end, points)
            output = np.maximum.accumulate(charged.sol(times)[-1])
            output[0] = 0.0
            curves.append((times, output))
            if not len(charged.t_events[0]):
                return curves
            charge = float(charged.t_events[0][0])
            state = charged.sol(charge)
            moment += charge
            if abs(charge - previous) <= CARRY_TOLERANCE * charge or moment >= burst:
                return curves
            previous = charge
        raise ModelError(f"the pump charge did not settle within {CARRY_LIMIT} cycles at a swing of "
                         f"{amplitude * 1e3:.3g} mV")


@dataclass(frozen=True)
class Curve:
    end:     float
    dense:   object
    level:   float
    reached: bool

    def sample(self, points=4001):
        times = np.linspace(0.0, self.end, points)
        return times, np.maximum.accumulate(self.dense(times)[-1])
