# ------------------------------------------------------------------
# compare.py   model slope against the rectifier bench
# ------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from ..measure.rectifier import PERIOD, settled_slope, span_start
from . import equations
from .ladder import (KIT_BIAS, KIT_LAW, Ladder, ModelError, coupling_from_text, emf_amplitude, load_kit,
                     read_coupling)
from .warm_start import COUPLING, DECK, LIMITS, POWERS, corner_law, read_corners, read_deck, replica_bias

LIMIT_PCT = 10.0

# ------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------

# Coupling of the drawn rectifier that the runs below measured, as
# make model-coupling recorded it from that layout
BENCH_LAYOUT = ("rectifier_coupling tt: pin_share_pct=99.803, pump1_share_pct=92.054, pump10_share_pct=91.595, "
                "gate1_share_pct=96.395, gate10_share_pct=97.124, leak1_share_pct=0.93014, "
                "leak10_share_pct=3.6061, output_ff=217.22, pump_ff=229.38")


@dataclass(frozen=True)
class BenchRun:
    case:    str
    corner:  str
    bias:    float
    slopes:  tuple
    cycles:  int
    netlist: str
    run:     str
    judged:  bool = True


# Rectifier bench figures (S in V/s at -25 and -35 dBm) from the runs that
# the rectifier bench report names in its section 3. The judged rows take
# V_b from the extracted bias at each locked corner. The earlier rows held
# V_b at 0.25 V from a source, ran 360 cycles at ngspice's default vntol,
# and are printed beside them.
BENCH = (
    BenchRun("tt",      "tt",      0.2114, (338.3, 31.32), 240, "extracted", "signoff run signoff/rssi.toml -j 5"),
    BenchRun("ss_cold", "ss_cold", 0.3680, (236.4, 21.48), 240, "extracted", "signoff run signoff/rssi.toml -j 5"),
    BenchRun("ff_hot",  "ff_hot",  0.0796, (541.1, 50.43), 240, "extracted", "signoff run signoff/rssi.toml -j 5"),
    BenchRun("tt, 0.25 V", "tt", 0.25, (893.9, 83.30), 360, "extracted", "signoff run signoff/rssi.toml -j 2",
             judged=False),
    BenchRun("tt, 0.25 V, schematic", "tt", 0.25, (1104.5, 101.81), 360, "schematic",
             "signoff sim signoff/rssi.toml rectifier --schematic --corner tt", judged=False),
)


@dataclass
class Row:
    bench:   BenchRun
    model:   tuple
    decay:   tuple

    @property
    def differences_pct(self):
        return tuple(100 * (model / bench - 1) for model, bench in zip(self.model, self.bench.slopes))

    @property
    def worst_pct(self):
        return max(self.differences_pct, key=abs)

    @property
    def met(self):
        return all(abs(model - bench) <= LIMIT_PCT / 100 * bench for model, bench in zip(self.model, self.bench.slopes))

    @staticmethod
    def slope_per_db(slopes):
        return math.log(slopes[0] / slopes[1]) / (POWERS[0] - POWERS[1])


# ------------------------------------------------------------------
# Model under the bench's conditions
# ------------------------------------------------------------------

def bench_ladder(law, coupling, bias, pumps):
    """The ladder as the bench starts it: pump nodes at the warm start, gates at V_b there, outputs discharged."""
    return Ladder(law, coupling, bias, gate_origin=tuple(pumps))


def model_slope(law, coupling, bias, power, pumps, cycles, held=True):
    """Initial slope and decay rate of the model's output, started and fitted as the rectifier bench does.

    With held the gates of M2 sit at V_b at the starting pump levels, as the
    bench's operating point leaves them, and otherwise they have risen with
    their pumps from the discharged state.
    """
    ladder = bench_ladder(law, coupling, bias, pumps) if held else Ladder(law, coupling, bias)
    amplitude = emf_amplitude(power) * coupling.pump_share
    curve = ladder.charge(amplitude, 1.0, cycles * PERIOD, pumps=pumps)
    midpoints = (np.arange(cycles) + 0.5) * PERIOD
    return settled_slope(list(curve.dense(midpoints)[-1]), span_start(cycles))


class Setting:
    """The kit, the corners and the warm start that the comparison reads."""

    def __init__(self, kit_path=KIT_LAW, bias_path=KIT_BIAS, limits_path=LIMITS, deck_path=DECK):
        self.kit = load_kit(kit_path, bias_path)
        self.corners = read_corners(limits_path)
        self.starts = read_deck(deck_path)
        self.layout = coupling_from_text(BENCH_LAYOUT, "the coupling of the bench's layout")

    def corner(self, name):
        if name not in self.corners:
            raise ModelError(f"no sign-off corner {name}")
        return self.corners[name]

    def coupling(self, bench):
        corner = self.corner(bench.corner)
        typical = self.layout if bench.netlist == "extracted" else self.kit.coupling
        return self.kit.corner_coupling(typical, corner.passives)

    def warm_start(self, corner, power):
        for (vdd, level), pumps in self.starts.items():
            if math.isclose(vdd, corner.vdd, abs_tol=1e-6) and math.isclose(level, power, abs_tol=1e-6):
                return pumps
        raise ModelError(f"the warm start holds no pump levels for {corner.name} at {power:g} dBm")

    def row(self, bench):
        corner = self.corner(bench.corner)
        law = corner_law(self.kit, corner)
        coupling = self.coupling(bench)
        found = [model_slope(law, coupling, bench.bias, power, self.warm_start(corner, power), bench.cycles)
                 for power in POWERS]
        return Row(bench, tuple(slope for slope, _ in found), tuple(decay for _, decay in found))


def rows(setting, runs=None):
    return [setting.row(bench) for bench in (BENCH if runs is None else runs)]


# ------------------------------------------------------------------
# The model step by step
# ------------------------------------------------------------------

def flat_law(law):
    """The law as the model held it before the bias table: the kit's ratio at the 1 nA gate for every gate."""
    flat = (law.correction, law.correction)
    zero = tuple(0.0 for _ in law.amplitude)
    return replace(law, gate_offsets=(-1.0, 1.0), bias_correction=flat, bias_shift=(zero, zero), pump_shift=zero)


def unshifted_law(law):
    zero = tuple(0.0 for _ in law.amplitude)
    return replace(law, bias_shift=tuple(zero for _ in law.gate_offsets), pump_shift=zero)


STEPS = ("typical plates, the kit's ratio at the 1 nA gate, pumps at the law's level",
         "with each corner's MIM plates",
         "and the kit's ratio at V_b",
         "and the kit's pump DC, pumps at their level",
         "and the bench's start, pumps at the warm start with the gates of M2 at V_b")


def steps(setting, bench):
    """S at both powers as each part of the mend is added, the last being the compared model."""
    corner = setting.corner(bench.corner)
    law = corner_law(setting.kit, corner)
    typical = setting.layout if bench.netlist == "extracted" else setting.kit.coupling
    moved = setting.coupling(bench)
    cases = [(flat_law(law), typical, False), (flat_law(law), moved, False), (unshifted_law(law), moved, False),
             (law, moved, False), (law, moved, True)]
    found = []
    for case_law, coupling, warm in cases:
        slopes = []
        for power in POWERS:
            amplitude = emf_amplitude(power) * coupling.pump_share
            if warm:
                pumps = setting.warm_start(corner, power)
            else:
                pumps = Ladder(case_law, coupling, bench.bias).pump_levels(amplitude)
            slopes.append(model_slope(case_law, coupling, bench.bias, power, pumps, bench.cycles, held=warm)[0])
        found.append(tuple(slopes))
    return found


def kit_terms(setting, bench):
    """The kit's ratio to the law at V_b over that at the 1 nA gate, and its pump shift at V_b, at both powers."""
    corner = setting.corner(bench.corner)
    law = corner_law(setting.kit, corner)
    coupling = setting.coupling(bench)
    terms = []
    for power in POWERS:
        amplitude = emf_amplitude(power) * coupling.pump_share
        terms.append((law.corrected(amplitude, bench.bias) / law.corrected(amplitude),
                      law.shifted(amplitude, bench.bias)))
    return terms


# ------------------------------------------------------------------
# Warm-start levels of the mended model
# ------------------------------------------------------------------

def level_moves(setting, typical):
    """Stage-1 pump level of the written warm start against the model's, settled and with the gates held."""
    found = []
    for name, corner in setting.corners.items():
        law = corner_law(setting.kit, corner)
        bias = replica_bias(setting.kit, law)
        for coupling_name, base in (("bench layout", setting.layout), ("present layout", typical)):
            coupling = setting.kit.corner_coupling(base, corner.passives)
            ladder = Ladder(law, coupling, bias)
            for power in POWERS:
                amplitude = emf_amplitude(power) * coupling.pump_share
                written = setting.warm_start(corner, power)[0]
                settled = ladder.pump_levels(amplitude)[0]
                held = ladder.pump_levels(amplitude, held=True)[0]
                found.append((name, coupling_name, power, written, settled, held))
    return found


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def report(setting, found, typical=None):
    lines = [f"Model against the rectifier bench, initial slope S in V/s, limit {LIMIT_PCT:g} % at the locked corners",
             "",
             f"{'case':<24} {'V_b (V)':>7} {'cycles':>6} {'bench -25':>10} {'model -25':>10} {'diff %':>7} "
             f"{'bench -35':>10} {'model -35':>10} {'diff %':>7} {'bench /dB':>10} {'model /dB':>10}  verdict"]
    for row in found:
        first, second = row.differences_pct
        verdict = ("met" if row.met else "MISS") if row.bench.judged else "not judged"
        lines.append(f"{row.bench.case:<24} {row.bench.bias:>7.4f} {row.bench.cycles:>6} "
                     f"{row.bench.slopes[0]:>10.4g} {row.model[0]:>10.4g} {first:>+7.1f} "
                     f"{row.bench.slopes[1]:>10.4g} {row.model[1]:>10.4g} {second:>+7.1f} "
                     f"{Row.slope_per_db(row.bench.slopes):>10.4f} {Row.slope_per_db(row.model):>10.4f}  {verdict}")
    lines += ["", "Model decay rate of the charging curve (1/us)"]
    for row in found:
        lines.append(f"  {row.bench.case:<24} {row.decay[0] * 1e-6:.3f} at -25 dBm  {row.decay[1] * 1e-6:.3f} at -35 dBm")

    lines += ["", "The model step by step at the locked corners, S in V/s and its difference from the bench"]
    for row in found:
        if not row.bench.judged:
            continue
        lines.append(f"  {row.bench.case}")
        for label, slopes in zip(STEPS, steps(setting, row.bench)):
            differences = [100 * (model / bench - 1) for model, bench in zip(slopes, row.bench.slopes)]
            lines.append(f"    {slopes[0]:>8.4g} {differences[0]:>+6.1f} %  {slopes[1]:>8.4g} {differences[1]:>+6.1f} %  "
                         f"{label}")

    lines += ["", "Kit against law at the bench's V_b: current ratio over that at the 1 nA gate, pump shift (uV)"]
    for row in found:
        if not row.bench.judged:
            continue
        (first_ratio, first_shift), (second_ratio, second_shift) = kit_terms(setting, row.bench)
        lines.append(f"  {row.bench.case:<8} -25 dBm {first_ratio:.3f} {first_shift * 1e6:7.1f}   "
                     f"-35 dBm {second_ratio:.3f} {second_shift * 1e6:7.1f}")
    mims = setting.kit.mim
    lines += ["", "MIM plates of the stage by the kit's passive section (fF): coupling, hold, gate"]
    for section, mim in mims.items():
        lines.append(f"  {section}  {mim.coupling_farad * 1e15:7.2f} {mim.hold_farad * 1e15:7.2f} "
                     f"{mim.gate_farad * 1e15:7.2f}")
    lines += ["", "Coupling of the bench's layout on each corner's plates: pump share, k2, k1 (%), hold and pump (fF)"]
    for row in found:
        if not row.bench.judged:
            continue
        moved = setting.coupling(row.bench)
        lines.append(f"  {row.bench.case:<8} {100 * moved.pump_share:6.2f} {100 * moved.gate_share:6.2f} "
                     f"{100 * moved.gate_leak_share:5.2f} {moved.output_farad * 1e15:7.2f} "
                     f"{moved.pump_farad * 1e15:7.2f}")

    law = setting.kit.laws["tt"]
    amplitude = emf_amplitude(-30) * setting.kit.coupling.pump_share
    local = equations.local_slope_per_db(amplitude, law.slope_factor, law.thermal_voltage,
                                         gate_share=setting.kit.coupling.gate_share)
    lines += ["",
              f"paper's square-wave slope A, ln(10)/20   {math.log(10) / 20:.4f} per dB",
              f"sinusoid, small-signal limit ln(10)/10   {math.log(10) / 10:.4f} per dB",
              f"sinusoid, one device at -30 dBm, tt      {local:.4f} per dB"]

    if typical is not None:
        lines += ["",
                  "Warm start, stage 1 pump level (mV): the written deck against the model's level with each gate",
                  "risen with its pump (the deck's definition) and with each gate held at V_b (the bench's operating point)",
                  "",
                  f"{'corner':<8} {'coupling':<15} {'power':>6} {'deck':>8} {'settled':>8} {'move %':>7} "
                  f"{'held':>8} {'move %':>7}"]
        for name, coupling_name, power, written, settled, held in level_moves(setting, typical):
            lines.append(f"{name:<8} {coupling_name:<15} {power:>6g} {written * 1e3:>8.4f} {settled * 1e3:>8.4f} "
                         f"{100 * (settled / written - 1):>+7.1f} {held * 1e3:>8.4f} {100 * (held / written - 1):>+7.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the model's rectifier slope with the rectifier bench")
    parser.add_argument("--extracted", type=Path, default=COUPLING,
                        help="printed output of a rectifier_coupling run on the present extracted netlist")
    parser.add_argument("--kit", type=Path, default=KIT_LAW)
    parser.add_argument("--bias", type=Path, default=KIT_BIAS, help="the kit's bias table, written by make model")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--warm-start", type=Path, default=DECK)
    parser.add_argument("--out", type=Path, help="also write the report here")
    arguments = parser.parse_args(argv)
    try:
        setting = Setting(arguments.kit, arguments.bias, arguments.limits, arguments.warm_start)
        typical = read_coupling(arguments.extracted)
        found = rows(setting)
        text = report(setting, found, typical)
    except ModelError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print(text)
    if arguments.out:
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        arguments.out.write_text(text + "\n")
    missed = [row.bench.case for row in found if row.bench.judged and not row.met]
    if missed:
        print(f"compare: the model lies more than {LIMIT_PCT:g} % from the bench at {', '.join(missed)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
