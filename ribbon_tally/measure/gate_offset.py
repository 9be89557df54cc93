# ------------------------------------------------------------------
# gate_offset.py   rectified gate current and offset under RF
# ------------------------------------------------------------------
#
# A pseudo-resistor's middle node cannot follow the RF. Its conductance
# is picosiemens or less against a femtofarad or so, so from a few kHz
# up it moves only by the capacitive share of the gate swing. Its two
# devices are therefore averaged over the cycle with the gate at its DC
# plus the swing and the middle node at its own DC plus its share of the
# swing. Each DC is the level at which its node's average current is nil.

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import RectBivariateSpline
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from ..primitives.rectifier_stage import STARTING
from .rectifier import MeasureError, power_tag

RF_HZ    = 900e6
PERIOD   = 1 / RF_HZ
PHASES   = 128        # points on the RF cycle for each average
SAMPLES  = 64         # points per cycle when a waveform is resampled
SPLINE   = 3          # cubic in both directions
VB       = 0.25       # V, as the rectifier bench holds the bias line
STEP     = 1e-3       # V, either side of nil for the zero-bias slope
EDGE     = 1e-9       # V, rounding allowed at the characteristic's edges

# Below this many volts times the slope through nil, the characteristic
# is interpolated as it stands, and above it in logarithm.
SCALE_VOLTS = 0.025

NODES            = ("gd1", "gd10", "gs1", "gs10")
WAVEFORM_COLUMNS = ("time",) + NODES
TABLE_COLUMNS    = ("v-sweep", "mid", "gate_current", "mid_current")
SHARE_COLUMNS    = ("frequency", "mid_share")
TABLE_FILE       = "gate_offset_table.txt"
SHARE_FILE       = "gate_offset_share.txt"
CAPACITANCE_FILE = "gate_offset_capacitance.txt"
CAPACITANCE_COLUMNS = ("frequency", "drain_gate", "source_gate")


# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------

def emf(dbm):
    """Peak open-circuit amplitude of the 50 ohm source for an available power."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def read_columns(path, names):
    """The columns of a wrdata file, checked against the header that the deck writes."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing, so ngspice wrote nothing for this run")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    found = tuple(lines[0].split())
    if found != tuple(names):
        raise MeasureError(f"{path} has the header '{' '.join(found)}', not '{' '.join(names)}'")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}, line {number}, cannot be read: '{line.strip()[:60]}'")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path} holds a header and no values")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


# ------------------------------------------------------------------
# Swing
# ------------------------------------------------------------------

def fundamental(time, values, cycles, read, frequency=RF_HZ):
    """DC and amplitude of the fundamental over the last `read` of `cycles` whole cycles."""
    period = 1 / frequency
    if not 1 <= read <= cycles:
        raise MeasureError(f"cannot read {read} of {cycles} RF cycles")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("the waveform's time does not increase")
    end = cycles * period
    if time[-1] < end * (1 - 1e-9):
        raise MeasureError(f"the run ends after {time[-1] / period:.1f} RF cycles, not {cycles}")

    points = read * SAMPLES
    moments = end - read * period + (np.arange(points) + 0.5) * period / SAMPLES
    resampled = np.interp(moments, time, values)
    phase = 2 * np.pi * frequency * moments
    in_phase = 2 * np.mean(resampled * np.cos(phase))
    quadrature = 2 * np.mean(resampled * np.sin(phase))
    return float(np.mean(resampled)), float(math.hypot(in_phase, quadrature))


def swings(path, cycles, read):
    waveform = read_columns(path, WAVEFORM_COLUMNS)
    return {node: fundamental(waveform["time"], waveform[node], cycles, read) for node in NODES}


# ------------------------------------------------------------------
# Characteristic
# ------------------------------------------------------------------

class Characteristic:
    """Currents into a pseudo-resistor's gate terminal and middle node, each held by a source.

    Both are given against the gate and middle voltages relative to the
    bias line. The splines run through arcsinh(current / scale), which is
    linear near nil and logarithmic in either direction, so that currents
    over twenty decades keep their relative accuracy.
    """

    def __init__(self, gate, mid, gate_current, mid_current):
        # grid
        gates, mids = np.unique(gate), np.unique(mid)
        if len(gates) < SPLINE + 1 or len(mids) < SPLINE + 1:
            raise MeasureError(f"the characteristic holds {len(gates)} gate and {len(mids)} middle levels, "
                               f"fewer than the {SPLINE + 1} that the spline needs")
        if len(gate) != len(gates) * len(mids):
            raise MeasureError(f"the characteristic holds {len(gate)} points, not the "
                               f"{len(gates)} by {len(mids)} of a full grid")
        grid = {name: np.full((len(gates), len(mids)), np.nan) for name in ("gate", "mid")}
        rows, columns = np.searchsorted(gates, gate), np.searchsorted(mids, mid)
        grid["gate"][rows, columns] = gate_current
        grid["mid"][rows, columns] = mid_current
        if np.isnan(grid["gate"]).any():
            raise MeasureError("the characteristic repeats a point of its grid and misses another")
        if not (gates[0] < 0 < gates[-1] and mids[0] < 0 < mids[-1]):
            raise MeasureError("the characteristic does not reach either side of the bias line")

        # splines
        self.gates, self.mids = gates, mids
        self.scales = {"gate": self._scale(gates, grid["gate"][:, np.argmin(np.abs(mids))]),
                       "mid": self._scale(mids, grid["mid"][np.argmin(np.abs(gates)), :])}
        self.splines = {name: RectBivariateSpline(gates, mids, np.arcsinh(grid[name] / self.scales[name]),
                                                  kx=SPLINE, ky=SPLINE) for name in grid}

    @staticmethod
    def _scale(levels, currents):
        """The slope through the origin times SCALE_VOLTS, so that the spline turns logarithmic no sooner."""
        centre = int(np.argmin(np.abs(levels)))
        low, high = max(centre - 1, 0), min(centre + 1, len(levels) - 1)
        slope = abs(currents[high] - currents[low]) / (levels[high] - levels[low])
        return max(slope * SCALE_VOLTS, float(np.max(np.abs(currents[low:high + 1]))), 1e-45)

    @classmethod
    def read(cls, path):
        table = read_columns(path, TABLE_COLUMNS)
        return cls(table["v-sweep"], table["mid"], table["gate_current"], table["mid_current"])

    def currents(self, gate, mid):
        gate, mid = np.asarray(gate, float), np.asarray(mid, float)
        if (gate.min() < self.gates[0] - EDGE or gate.max() > self.gates[-1] + EDGE
                or mid.min() < self.mids[0] - EDGE or mid.max() > self.mids[-1] + EDGE):
            raise MeasureError(f"the swing reaches past the characteristic, which covers {self.gates[0]:g} V to "
                               f"{self.gates[-1]:g} V at the gate and {self.mids[0]:g} V to {self.mids[-1]:g} V "
                               f"at the middle node")
        return tuple(self.scales[name] * np.sinh(self.splines[name].ev(gate, mid)) for name in ("gate", "mid"))


# ------------------------------------------------------------------
# Cycle averages
# ------------------------------------------------------------------

SINE = np.sin(2 * np.pi * np.arange(PHASES) / PHASES)


def averages(characteristic, gate_dc, mid_dc, amplitude, share):
    gate, mid = characteristic.currents(gate_dc + amplitude * SINE, mid_dc + share * amplitude * SINE)
    return float(np.mean(gate)), float(np.mean(mid))


def mid_level(characteristic, gate_dc, amplitude, share):
    """The middle node's DC, where its average current is nil."""
    reach = abs(share) * amplitude
    low, high = characteristic.mids[0] + reach, characteristic.mids[-1] - reach

    def net(level):
        return averages(characteristic, gate_dc, level, amplitude, share)[1]

    if not low < high or net(low) > 0 or net(high) < 0:
        raise MeasureError(f"the middle node finds no level within the characteristic for a gate at {gate_dc * 1e3:.1f} mV "
                           f"and a swing of {amplitude * 1e3:.1f} mV")
    return brentq(net, low, high, xtol=1e-7)


def gate_current(characteristic, gate_dc, amplitude, share, balanced=False):
    """Average current from the gate into the pseudo-resistor with the gate's DC held.

    A balanced pseudo-resistor is this one in parallel with its mirror
    image, whose well sits on the gate, so it passes I(v) - I(-v).
    """
    level = mid_level(characteristic, gate_dc, amplitude, share)
    current = averages(characteristic, gate_dc, level, amplitude, share)[0]
    if balanced:
        level = mid_level(characteristic, -gate_dc, amplitude, share)
        current -= averages(characteristic, -gate_dc, level, amplitude, share)[0]
    return current


def gate_offset(characteristic, amplitude, share, balanced=False):
    """The gate DC, from the bias line, at which the pseudo-resistor passes no average current."""
    low, high = characteristic.gates[0] + amplitude, characteristic.gates[-1] - amplitude

    def net(level):
        return gate_current(characteristic, level, amplitude, share, balanced)

    if not low < high or net(low) > 0 or net(high) < 0:
        raise MeasureError(f"the gate finds no level within the characteristic for a swing of {amplitude * 1e3:.1f} mV")
    return brentq(net, low, high, xtol=1e-7)


def zero_bias_resistance(characteristic, balanced=False):
    """Small-signal resistance at nil across, from the DC characteristic."""
    rise = gate_current(characteristic, STEP, 0.0, 0.0, balanced) - gate_current(characteristic, -STEP, 0.0, 0.0, balanced)
    if rise <= 0:
        raise MeasureError("the characteristic does not rise through nil, so it has no resistance there")
    return 2 * STEP / rise


# ------------------------------------------------------------------
# Burst sequence
# ------------------------------------------------------------------

# Bursts of RF at the top of the window, each 1 ms long and 10 ms after the
# one before, from a gate at its level. The gate's DC moves at its average
# current over its capacitance, with the swing on while a burst lasts and
# off between bursts. The average is tabulated over the gate's reach and
# interpolated through arcsinh, as the characteristic is.
BURST_ON     = 1e-3      # s
BURST_PERIOD = 10e-3     # s
BURSTS       = 10
LEVELS       = 241       # points of the table of average current against gate DC
STEP_SHARE   = 0.01      # largest ODE step, as a share of a burst


class GateRate:
    """The gate's DC slope against its DC, for one swing."""

    def __init__(self, characteristic, amplitude, share, capacitance, balanced=False):
        if capacitance <= 0:
            raise MeasureError(f"a gate capacitance of {capacitance:g} F cannot hold a level")
        low = characteristic.gates[0] + amplitude + EDGE
        high = characteristic.gates[-1] - amplitude - EDGE
        if not low < 0 < high:
            raise MeasureError(f"a swing of {amplitude * 1e3:.1f} mV leaves no room in the characteristic")
        self.levels = np.linspace(low, high, LEVELS)
        currents = np.array([gate_current(characteristic, level, amplitude, share, balanced) for level in self.levels])
        self.scale = max(float(np.max(np.abs(currents))) * 1e-6, 1e-45)
        self.shaped = np.arcsinh(currents / self.scale)
        self.capacitance = capacitance

    def __call__(self, level):
        if not self.levels[0] <= level <= self.levels[-1]:
            raise MeasureError(f"the gate reaches {level * 1e3:.1f} mV, past the characteristic's reach")
        current = self.scale * np.sinh(np.interp(level, self.levels, self.shaped))
        return -current / self.capacitance


def burst_offsets(burst_rate, quiet_rate, bursts=BURSTS, on=BURST_ON, period=BURST_PERIOD):
    """Gate DC from the bias line at the end of the first burst and of the last."""
    if not 0 < on < period or bursts < 1:
        raise MeasureError(f"{bursts} bursts of {on * 1e3:g} ms every {period * 1e3:g} ms cannot be run")
    level, ends = 0.0, []
    for index in range(bursts):
        for rate, span in ((burst_rate, on), (quiet_rate, period - on)):
            solved = solve_ivp(lambda _, state: [rate(state[0])], (0.0, span), [level], method="LSODA",
                               max_step=STEP_SHARE * on, rtol=1e-6, atol=1e-9)
            if not solved.success:
                raise MeasureError(f"the gate's DC could not be followed through burst {index + 1}: {solved.message}")
            level = float(solved.y[0, -1])
            if rate is burst_rate:
                ends.append(level)
    return ends[0], ends[-1]


def wiring_capacitance(netlist_text, stage, net):
    """Extracted capacitance on a stage net's pieces, nil in a schematic netlist."""
    from .bias import logical_lines, spice_number

    name = f"x{stage}_{net}".lower()
    total = 0.0
    for line in logical_lines(netlist_text):
        words = line.lower().split()
        if not words[0].startswith("c") or len(words) < 4:
            continue
        ends = [node.split("__")[0] for node in words[1:3]]
        if name in ends and ends[0] != ends[1]:
            total += spice_number(words[3])
    return total


def read_capacitance(path):
    table = read_columns(path, CAPACITANCE_COLUMNS)
    values = {"gd": float(table["drain_gate"][0]), "gs": float(table["source_gate"][0])}
    for net, value in values.items():
        if not 10e-15 < value < 1e-12:
            raise MeasureError(f"{path} gives the {net} gate {value:g} F, not the tens to hundreds of femtofarads "
                               f"of its MIM")
    return values


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def worst(values):
    """The value of the largest magnitude, keeping its sign."""
    if not values:
        raise MeasureError("no value to choose a worst from")
    return max(values, key=abs)


def read_share(path):
    share = read_columns(path, SHARE_COLUMNS)["mid_share"]
    if len(share) != 1 or not 0 <= share[0] < 1:
        raise MeasureError(f"{path} does not hold one middle-node share between 0 and 1")
    return float(share[0])


def figures(folder, powers, cycles, read, balanced=False, burst=None, netlist_text=""):
    folder = Path(folder)
    characteristic = Characteristic.read(folder / TABLE_FILE)
    share = read_share(folder / SHARE_FILE)
    found = {
        "mid_share_pct":          100 * share,
        "pseudo_resistance_gohm": zero_bias_resistance(characteristic, balanced) * 1e-9,
    }
    if burst is not None and burst not in powers:
        raise MeasureError(f"the burst sequence runs at {burst:g} dBm, which is not among the powers run")

    # each gate at each power
    currents, offsets, amplitudes = [], [], {}
    for dbm in powers:
        tag = power_tag(dbm)
        for node, (_, amplitude) in swings(folder / f"gate_offset_{tag}.txt", cycles, read).items():
            current = -gate_current(characteristic, 0.0, amplitude, share, balanced)
            offset = gate_offset(characteristic, amplitude, share, balanced)
            found[f"{node}_amplitude_{tag}_mv"] = amplitude * 1e3
            found[f"{node}_current_{tag}_fa"] = current * 1e15
            found[f"{node}_offset_{tag}_mv"] = offset * 1e3
            currents.append(current * 1e15)
            offsets.append(offset * 1e3)
            amplitudes[(dbm, node)] = amplitude
    found["gate_current_fa"] = worst(currents)
    found["gate_offset_mv"] = worst(offsets)
    if burst is None:
        return found

    # each gate through the burst sequence
    kit = read_capacitance(folder / CAPACITANCE_FILE)
    sequence = []
    for node in NODES:
        net, stage = node[:2], int(node[2:])
        capacitance = kit[net] + wiring_capacitance(netlist_text, stage, net)
        quiet = GateRate(characteristic, 0.0, share, capacitance, balanced)
        loud = GateRate(characteristic, amplitudes[(burst, node)], share, capacitance, balanced)
        first, last = burst_offsets(loud, quiet)
        found[f"{node}_capacitance_ff"] = capacitance * 1e15
        found[f"{node}_burst1_mv"] = first * 1e3
        found[f"{node}_burst{BURSTS}_mv"] = last * 1e3
        sequence += [first * 1e3, last * 1e3]
    found["burst_offset_mv"] = worst(sequence)
    return found


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

SWING_DECK = """\
gate swing of the rectifier under RF
.include {header}
.include {netlist}

* The rectifier bench's RF tolerances, so that the swing is the one it sees
.options reltol=1e-5 abstol=1e-16 chgtol=1e-18
.options klu

vrf     source  0   sin(0 {first_emf} 900meg)
rrf     source  rf  50
vbias   vb      0   {vb}
vdchg   dchg    0   0
ven     en      0   {{vdd}}

xdut rf out dchg vb en 0 rectifier

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save {saved}
{runs}.endc

.end
"""

# Each run starts from the discharged state and lasts whole RF cycles at a
# fiftieth of the period. The swing settles within a few cycles, while the
# gate DC would take milliseconds to days, so only the swing is read.
SWING_RUN = """\
alter vrf sin = [ 0 {emf} 900meg ]
tran 22.2222p {stop} 0 22.2222p
{lets}
wrdata gate_offset_{tag}.txt {nodes}
rusage time
"""

# The stage's pseudo-resistor and the reset switch beside it, device by
# device, with the diffusion areas and perimeters that their layout
# extracts. The schematic netlist gives none, and the kit's pfet then
# leaks far more from its drain than the drawn diffusion does. The switch
# shares the gate end's diffusion and is held off by en at the supply.
# Gate and middle node are both held by sources, so no node floats. The
# inductor holds the middle node's DC and leaves it free at RF, where its
# share of the gate swing is set by capacitance.
COPIES = """\
xcopy1  copy_mid   copy_mid  copy_vb   copy_vb  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.0609 pd=0.71 as=0.1218 ps=1.42
xcopy2  copy_gate  copy_mid  copy_mid  copy_vb  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.08715 pd=0.835 as=0.0609 ps=0.71
xcopy3  copy_vb    copy_en   copy_gate copy_vb  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 pd=1.42 as=0.08715 ps=0.835
"""

# The currents are summed from each device's channel and junction
# currents. A source's own current carries a rounding floor near 1e-20 A,
# which is above the whole characteristic at ss_cold. The kit reports the
# channel current as flowing in at whichever end is higher, so it is
# signed here by the order of the ends.
CHARACTERISTIC_DECK = """\
characteristic of the rectifier stage's pseudo-resistor
.include {header}

* The currents are femtoamperes and far below. ngspice puts gmin, 1e-12 S
* unless told, across every junction, and that would swamp them.
.options gmin=1e-30 abstol=1e-30 reltol=1e-9

vcopy   copy_vb    0         {vb}
ven     copy_en    0         {{vdd}}
vgate   copy_gate  copy_vb   dc 0 ac 1
vmid    copy_hold  copy_vb   0
lmid    copy_hold  copy_mid  1e15

{copies}
* Each gate's capacitance without its wiring, the gate MIM with its other
* plate held and the rectifying device with its channel held
vdrain  cap_gd     0         dc {vb} ac 0
vsource cap_gs     0         dc {vb} ac 0
xmim1   cap_gd     0         sky130_fd_pr__cap_mim_m3_1 w={drain_mim_w} l={drain_mim_l}
xmim2   cap_gs     0         sky130_fd_pr__cap_mim_m3_1 w={source_mim_w} l={source_mim_l}
xdev1   0  cap_gd  0  0      sky130_fd_pr__nfet_01v8_lvt w={device_w} l={device_l}
xdev2   0  cap_gs  0  0      sky130_fd_pr__nfet_01v8_lvt w={device_w} l={device_l}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(copy_gate) v(copy_hold) v(copy_mid) v(copy_vb) i(vdrain) i(vsource) {saved}
dc vgate -{reach} {reach} {step} vmid -{reach} {reach} {step}
let mid          = v(copy_hold) - v(copy_vb)
let inner        = 2 * (v(copy_hold) ge v(copy_vb)) - 1
let outer        = 2 * (v(copy_gate) ge v(copy_hold)) - 1
let reset        = 2 * (v(copy_gate) ge v(copy_vb)) - 1
let gate_current = outer * {device2}[id] + {device2}[ibd] + reset * {device3}[id] + {device3}[ibs]
let mid_current  = inner * {device1}[id] + {device1}[ibd] - outer * {device2}[id] + {device2}[ibs]
wrdata {table} mid gate_current mid_current

* The share is read on ground at the default gmin, where it does not
* depend on gmin. At the bias level with gmin this small it comes out up
* to a tenth off.
alter vcopy dc = 0
option gmin=1e-12
ac lin 1 900meg 900meg
let mid_share = abs(v(copy_mid) - v(copy_vb))
wrdata {share} mid_share

* The two gates' copies are apart, so one run drives both.
alter vgate ac = 0
alter vdrain ac = 1
alter vsource ac = 1
ac lin 1 1meg 1meg
let drain_gate  = abs(i(vdrain)) / (2 * pi * 1e6)
let source_gate = abs(i(vsource)) / (2 * pi * 1e6)
wrdata {capacitance} drain_gate source_gate
.endc

.end
"""


def probe(netlist_text, stage, net):
    """A stage net as the netlist names it: nested in the schematic, flattened after extraction."""
    nested = ".subckt rectifier_stage" in netlist_text.lower()
    return f"xdut.x{stage}.{net}" if nested else f"xdut.x{stage}_{net}"


def swing_deck(header, netlist, powers, cycles, vb=VB):
    text = Path(netlist).read_text(errors="replace")
    probes = {f"{net}{stage}": probe(text, stage, net) for net in ("gd", "gs") for stage in (1, 10)}
    lets = "\n".join(f"let {node} = v({probes[node]}) - v(vb)" for node in NODES)
    runs = "".join(SWING_RUN.format(emf=f"{emf(dbm) * 1e3:.6g}m", stop=f"{cycles * PERIOD * 1e9:.9g}n", lets=lets,
                                    tag=power_tag(dbm), nodes=" ".join(NODES)) for dbm in powers)
    saved = " ".join(["v(vb)"] + [f"v({probes[node]})" for node in NODES])
    return SWING_DECK.format(header=header, netlist=netlist, first_emf=f"{emf(powers[0]) * 1e3:.6g}m", vb=vb,
                             saved=saved, runs=runs)


COPY_DEVICES = ("@m.xcopy1.msky130_fd_pr__pfet_01v8", "@m.xcopy2.msky130_fd_pr__pfet_01v8",
                "@m.xcopy3.msky130_fd_pr__pfet_01v8_lvt")


def characteristic_deck(header, vb=VB, reach=0.45, step=0.005, sizing=STARTING):
    saved = " ".join(f"{device}[{value}]" for device in COPY_DEVICES for value in ("id", "ibd", "ibs"))
    return CHARACTERISTIC_DECK.format(header=header, vb=vb, reach=reach, step=step, table=TABLE_FILE, share=SHARE_FILE,
                                      capacitance=CAPACITANCE_FILE, copies=COPIES, saved=saved, device1=COPY_DEVICES[0],
                                      device2=COPY_DEVICES[1], device3=COPY_DEVICES[2],
                                      drain_mim_w=sizing.gate_width, drain_mim_l=sizing.pump_gate_length,
                                      source_mim_w=sizing.gate_width, source_mim_l=sizing.gate_length,
                                      device_w=sizing.rectifier_w, device_l=sizing.rectifier_l)


def simulate(folder, name, deck):
    """Run one deck in batch mode in the run folder, one thread, its log beside it."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.lstrip().startswith("Error")]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"ngspice exited with {done.returncode}"
        raise MeasureError(f"the {name} run failed: {reason}; see {log}")


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

def signoff_inputs():
    """The header and netlist that signoff gives a command bench, each an existing file."""
    header, netlist = os.environ.get("SIGNOFF_HEADER", ""), os.environ.get("SIGNOFF_NETLIST", "")
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path or not Path(path).is_file():
            raise MeasureError(f"${name} names no file, so there is nothing to simulate")
    return header, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ribbon_tally.measure.gate_offset",
                                     description="Print the DC current that RF drives into the rectifier's gates "
                                                 "and the gate offset that it builds.")
    parser.add_argument("powers", nargs="+", type=float, help="input powers in dBm")
    parser.add_argument("--cycles", type=int, default=40, help="RF cycles in each run")
    parser.add_argument("--read", type=int, default=20, help="last cycles of each run that are read")
    parser.add_argument("--balanced", action="store_true", help="the gates carry balanced pseudo-resistors")
    parser.add_argument("--burst", type=float, help="power in dBm of the burst sequence, one of the powers run")
    parser.add_argument("--measure-only", action="store_true", help="read the outputs of earlier runs")
    parser.add_argument("--netlist", help="netlist whose wiring loads the gates (default $SIGNOFF_NETLIST)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", ""), help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.folder:
            raise MeasureError("SIGNOFF_DIR is not set and no --folder was given, so the run folder is unknown")
        # runs
        netlist = arguments.netlist
        if not arguments.measure_only:
            header, netlist = signoff_inputs()
            simulate(arguments.folder, "gate_swing", swing_deck(header, netlist, arguments.powers, arguments.cycles))
            simulate(arguments.folder, "characteristic", characteristic_deck(header))

        # figures
        netlist_text = ""
        if arguments.burst is not None:
            netlist = netlist or os.environ.get("SIGNOFF_NETLIST", "")
            if not netlist or not Path(netlist).is_file():
                raise MeasureError("the burst sequence needs the netlist whose wiring loads the gates, and none was found")
            netlist_text = Path(netlist).read_text(errors="replace")
        found = figures(arguments.folder, arguments.powers, arguments.cycles, arguments.read, arguments.balanced,
                        arguments.burst, netlist_text)
    except MeasureError as error:
        print(f"gate offset bench: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
