# ------------------------------------------------------------------
# study.py   window study over candidate designs
# ------------------------------------------------------------------

import argparse
import itertools
import math
import multiprocessing
import sys
import time
from dataclasses import replace
from pathlib import Path

from .ladder import KIT_BIAS, KIT_LAW, Ladder, ModelError, load_kit, read_coupling
from .timing import trim_steps
from .window import CONFORMANCE_LIMIT, LOCKED, Design, Evaluator, least_trim_ratio

ROOT = Path(__file__).resolve().parents[2]

# ------------------------------------------------------------------
# Candidate grids
# ------------------------------------------------------------------

# The least trim ratio covers the benches' corner spread with two codes to
# spare at each end. The largest gives about 6 dB over the 32 codes, the
# range that the ribbon-tally architecture, section 4.2, plans once the
# comparator adds its own spread.
TRIM_RATIOS = [least_trim_ratio(), 1.045, 1.055]

GRID = {
    20: {
        "bottom":          [-36, -35, -34, -33, -32, -31, -30, -29, -28, -27, -26],
        "replica_current": [0.25e-9, 0.5e-9, 1e-9, 2e-9, 4e-9],
        "trip":            [2.5e-3, 2.75e-3, 3e-3, 3.25e-3, 3.5e-3, 4e-3],
        "dead_time":       [0.0, 25e-9, 50e-9, 75e-9, 100e-9, 150e-9, 200e-9],
        "trim_ratio":      TRIM_RATIOS,
    },
    26: {
        "bottom":          [-38, -37, -36, -35, -34, -33, -32, -31, -30],
        "replica_current": [0.5e-9, 1e-9, 2e-9],
        "trip":            [2.5e-3, 2.75e-3, 3e-3, 3.25e-3, 3.5e-3, 4e-3],
        "dead_time":       [0.0, 25e-9, 50e-9, 100e-9],
        "trim_ratio":      TRIM_RATIOS,
    },
}

# Carried pump charge costs a ladder run for every cycle until the cycles
# settle, so both ways are compared over this smaller grid.
PUMP_GRID = {
    20: {
        "bottom":          [-34, -33, -32, -31, -30, -29, -28, -27, -26],
        "replica_current": [0.5e-9, 1e-9, 2e-9],
        "trip":            [2.75e-3, 3e-3, 3.5e-3],
        "dead_time":       [50e-9, 75e-9, 100e-9, 150e-9, 200e-9, 300e-9],
        "trim_ratio":      [least_trim_ratio()],
    },
}

DEAD_TIMES         = [0.0, 10e-9, 25e-9, 50e-9, 75e-9, 100e-9, 150e-9, 200e-9, 300e-9, 500e-9]
REPEATED_CYCLES    = 8
SENSITIVITY_POWERS = (-25, -38)
WORKERS            = 3

_EVALUATOR = None


def _start(kit_path, bias_path):
    global _EVALUATOR
    _EVALUATOR = Evaluator(load_kit(kit_path, bias_path))


def _evaluate(job):
    width, bottom, values = job
    design = Design(**values)
    try:
        result = _EVALUATOR.evaluate(design, bottom, width)
    except ModelError as error:
        return width, bottom, values, math.inf, "", 0, [], [str(error)]
    name, error = result.worst
    return width, bottom, values, error, name, result.bottom_count, result.codes, result.failures


def candidates(width, grid=GRID, **fixed):
    entry = grid[width]
    names = [key for key in entry if key != "bottom"]
    for bottom in entry["bottom"]:
        for combination in itertools.product(*(entry[name] for name in names)):
            yield width, bottom, {**dict(zip(names, combination)), **fixed}


def run(jobs, workers, kit_path, bias_path):
    """Every job's result, in the order given."""

    # Jobs that share a replica current share charging curves, so each
    # worker takes long runs of them.
    order = sorted(range(len(jobs)), key=lambda index: jobs[index][2]["replica_current"])
    ordered = [jobs[index] for index in order]
    if workers == 1:
        _start(kit_path, bias_path)
        found = [_evaluate(job) for job in ordered]
    else:
        chunk = max(1, len(ordered) // (workers * 16))
        with multiprocessing.get_context("fork").Pool(workers, initializer=_start,
                                                      initargs=(kit_path, bias_path)) as pool:
            found = pool.map(_evaluate, ordered, chunksize=chunk)
    rows = [None] * len(jobs)
    for index, row in zip(order, found):
        rows[index] = row
    return rows


def best_per_window(rows):
    """For each window, the candidate with the smallest worst-corner error, preferring those that break no rule."""
    best = {}
    for row in rows:
        width, bottom, values, error, name, bottom_count, codes, failures = row
        key = (width, bottom)
        score = (bool(failures), error)
        if key not in best or score < best[key][0]:
            best[key] = (score, row)
    return [best[key][1] for key in sorted(best)]


# ------------------------------------------------------------------
# Chosen design
# ------------------------------------------------------------------

def choose(best):
    """The 20 dB window whose best design breaks no rule and has the least worst-corner error."""
    held = [row for row in best if row[0] == 20 and not row[7] and row[3] <= CONFORMANCE_LIMIT]
    if not held:
        return None
    return min(held, key=lambda row: row[3])


def first_toggle(evaluator, design, name, code, power):
    condition = evaluator.conditions[name]
    trip = trim_steps(design.trip, design.trim_ratio)[code]
    return evaluator.count(condition, design, power, trip).first


def dead_time_sweep(evaluator, design, bottom, width):
    found = []
    for dead in DEAD_TIMES:
        result = evaluator.evaluate(replace(design, dead_time=dead), bottom, width)
        name, error = result.worst
        found.append((dead, error, name, result.failures))
    return found


def pump_residue(evaluator, design, result):
    """Charge time of the first cycle and of a later one when the pump nodes are not reset."""
    rows = []
    for name, found in result.results.items():
        if found.code < 0:
            continue
        condition = evaluator.conditions[name]
        gate = evaluator.gate(condition, design)
        ladder = Ladder(condition.law, condition.coupling, gate, load_farad=design.load_farad)
        dead = design.dead_time * condition.dead_factor(design.dead_spread)
        trip = trim_steps(design.trip, design.trim_ratio)[found.code]
        ratios = []
        for power in result.powers:
            times = ladder.repeated(evaluator.bank(design).amplitude(condition.law, power), trip, dead,
                                    REPEATED_CYCLES)
            ratios.append(times[-1] / times[0])
        rows.append((name, ratios))
    return rows


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def describe(values):
    return (f"I_rep {values['replica_current'] * 1e9:g} nA, V_trip {values['trip'] * 1e3:g} mV, "
            f"dead time {values['dead_time'] * 1e9:g} ns, trim ratio {values['trim_ratio']:g}")


def rst_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def error_text(error):
    return f"{error:.2f}" if math.isfinite(error) else "no count"


def window_tables(best, text, label=""):
    tables = []
    for width in sorted({row[0] for row in best}):
        table_rows = []
        text.append(f"{width} dB windows{label}: best candidate of each")
        for _, bottom, values, error, name, bottom_count, codes, failures in (row for row in best if row[0] == width):
            span = (max(codes) - min(codes)) if codes else 0
            rule = failures[0] if failures else "none"
            text.append(f"  {bottom:>4} to {bottom + width:>4} dBm  worst {error:6.2f} dB at {name or '-':8}  "
                        f"bottom N {bottom_count:>4}  codes {min(codes) if codes else '-'} to "
                        f"{max(codes) if codes else '-'}  {describe(values)}  broken: {len(failures)}")
            table_rows.append([f"{bottom} to {bottom + width}", error_text(error), name or "", bottom_count, span,
                               f"{values['replica_current'] * 1e9:g}", f"{values['trip'] * 1e3:g}",
                               f"{values['dead_time'] * 1e9:g}", f"{values['trim_ratio']:g}", rule])
        tables += rst_table(f"Best candidate of each {width} dB window{label}",
                            ["window (dBm)", "worst error (dB)", "worst condition", "least N at bottom",
                             "codes spanned", "I_rep (nA)", "V_trip (mV)", "dead time (ns)", "trim ratio",
                             "first rule broken"], table_rows)
        text.append("")
    return tables


def pump_reset_tables(ways, text):
    """Both ways over the smaller grid, window by window, and the least worst error of each."""
    table_rows = []
    text.append("Pump reset against carried pump charge, over the smaller grid")
    best = {label: {row[1]: row for row in best_per_window(rows)} for label, rows in ways.items()}
    reset, carried = best["with the pump reset"], best["with the pump charge carried"]
    for bottom in sorted(reset):
        cells = [f"{bottom} to {bottom + 20}"]
        for row in (reset[bottom], carried[bottom]):
            _, _, values, error, name, _, _, failures = row
            rule = "none" if not failures else "broken"
            cells += [error_text(error), name, f"{values['dead_time'] * 1e9:g}", rule]
        table_rows.append(cells)
        text.append("  " + "  ".join(str(cell) for cell in cells))
    tables = rst_table("Best candidate of each 20 dB window over the smaller grid, with the pump reset and "
                       "with the pump charge carried",
                       ["window (dBm)", "reset: worst error (dB)", "reset: worst condition", "reset: dead time (ns)",
                        "reset: rule broken", "carried: worst error (dB)", "carried: worst condition",
                        "carried: dead time (ns)", "carried: rule broken"], table_rows)
    summary = []
    for label, rows in ways.items():
        chosen = choose(best_per_window(rows))
        if chosen is None:
            text.append(f"  {label}: no window holds {CONFORMANCE_LIMIT:g} dB without breaking a rule")
            summary.append([label, "none", "", "", ""])
            continue
        width, bottom, values, error, name, *_ = chosen
        text.append(f"  {label}: least worst error {error:.2f} dB at {name}, window {bottom} to {bottom + width} dBm, "
                    f"{describe(values)}")
        summary.append([label, f"{bottom} to {bottom + width}", f"{error:.2f}", name, describe(values)])
    tables += rst_table("Least worst error over the smaller grid, each way",
                        ["pump nodes", "window (dBm)", "worst error (dB)", "worst condition", "design"], summary)
    return tables


def report(evaluator, rows, started, extracted=None, ways=None):
    best = best_per_window(rows)
    text = [f"Window study, {len(rows)} candidates with the pump reset", ""]
    tables = window_tables(best, text)

    chosen = choose(best)
    if chosen is None:
        text.append("No 20 dB window holds 1 dB at every condition without breaking a rule.")
        if ways is not None:
            tables += pump_reset_tables(ways, text)
        return "\n".join(text), tables
    width, bottom, values, *_ = chosen
    design = Design(**values)
    result = evaluator.evaluate(design, bottom, width)
    typical = evaluator.conditions["tt"]
    text += [f"Chosen window {bottom} to {bottom + width} dBm: {describe(values)}",
             f"  datasheet slope {result.slope:.4f} per dB, intercept {result.intercept:.3f}",
             f"  V_b at tt {evaluator.gate(typical, design):.4f} V"]
    detail = []
    for name, found in result.results.items():
        if found.code < 0:
            continue
        condition = evaluator.conditions[name]
        gate = evaluator.gate(condition, design)
        firsts = [first_toggle(evaluator, design, name, found.code, power) for power in SENSITIVITY_POWERS]
        locked = " (locked)" if name in LOCKED else ""
        text.append(f"  {name:8}{locked:9} V_b {gate:.4f} V  code {found.code:>2}  V_trip {found.trip * 1e3:.3f} mV  "
                    f"error {found.error_db:.2f} dB  counts {found.counts}  highest step / V_oc {found.top_share:.3f}  "
                    f"lowest step / noise {found.noise_margin:.2f}  t1 at -25 dBm {firsts[0] * 1e6:.2f} us  "
                    f"at -38 dBm {firsts[1] * 1e6:.1f} us")
        detail.append([name + locked, f"{gate * 1e3:.1f}", found.code, f"{found.trip * 1e3:.2f}",
                       f"{found.error_db:.2f}", " / ".join(str(count) for count in found.counts),
                       f"{found.top_share:.3f}", f"{found.noise_margin:.2f}", f"{firsts[0] * 1e6:.2f}",
                       f"{firsts[1] * 1e6:.0f}" if math.isfinite(firsts[1]) else "none"])
    tables += rst_table(f"Chosen design over the window {bottom} to {bottom + width} dBm",
                        ["condition", "V_b (mV)", "trim code", "V_trip (mV)", "error (dB)",
                         "N at the five powers", "highest step / V_oc", "lowest step / noise floor",
                         "t1 at -25 dBm (µs)", "t1 at -38 dBm (µs)"], detail)

    sweep_rows = []
    text.append("  dead time sweep")
    for dead, error, name, failures in dead_time_sweep(evaluator, design, bottom, width):
        text.append(f"    {dead * 1e9:5.0f} ns  worst {error:.2f} dB at {name}  broken {len(failures)}")
        sweep_rows.append([f"{dead * 1e9:g}", error_text(error), name, failures[0] if failures else "none"])
    tables += rst_table("Dead time at tt against the worst-condition error of the chosen design",
                        ["dead time at tt (ns)", "worst error (dB)", "worst condition", "first rule broken"],
                        sweep_rows)

    variants = [("the pump charge carried from cycle to cycle, no pump reset",
                 evaluator, replace(design, pump_reset=False)),
                ("the dead-time spread reversed, fast and hot conditions slowest",
                 evaluator, replace(design, dead_spread=-design.dead_spread)),
                ("no dead-time spread", evaluator, replace(design, dead_spread=0.0)),
                (f"the least trim that covers the benches' corner spread, {TRIM_RATIOS[0]:g} per code",
                 evaluator, replace(design, trim_ratio=TRIM_RATIOS[0])),
                (f"the trim of about 6 dB that the architecture plans, {TRIM_RATIOS[-1]:g} per code",
                 evaluator, replace(design, trim_ratio=TRIM_RATIOS[-1])),
                ("the resistor drift of the kit's model card, which ngspice does not apply",
                 Evaluator(evaluator.kit, resistor_drift=True), design)]
    if extracted is not None:
        variants.append(("the coupling of the present extracted layout",
                         Evaluator(evaluator.kit, coupling=extracted), design))
    variant_rows = []
    for label, judge, changed in variants:
        varied = judge.evaluate(changed, bottom, width)
        name, error = varied.worst
        codes = varied.codes
        text.append(f"  with {label}: worst {error:.2f} dB at {name}, codes {codes[0] if codes else '-'} to "
                    f"{codes[-1] if codes else '-'}, broken {len(varied.failures)}")
        variant_rows.append([label, error_text(error), name,
                             f"{codes[0]} to {codes[-1]}" if codes else "none",
                             varied.failures[0] if varied.failures else "none"])
    tables += rst_table("The chosen design under other assumptions",
                        ["case", "worst error (dB)", "worst condition", "trim codes", "first rule broken"],
                        variant_rows)

    residue_rows = []
    text.append(f"  pump residue: charge time of cycle {REPEATED_CYCLES} over cycle 1, no pump reset")
    for name, ratios in pump_residue(evaluator, design, result):
        text.append(f"    {name:8} " + "  ".join(f"{ratio:.3f}" for ratio in ratios))
        residue_rows.append([name] + [f"{ratio:.3f}" for ratio in ratios])
    tables += rst_table(f"Charge time of cycle {REPEATED_CYCLES} over that of cycle 1 without a pump reset",
                        ["condition"] + [f"{power:g} dBm" for power in result.powers], residue_rows)
    text.append("")

    if ways is not None:
        tables += pump_reset_tables(ways, text)
    text.append(f"Study time {time.time() - started:.0f} s")
    return "\n".join(text), tables


def main(argv=None):
    parser = argparse.ArgumentParser(description="window study of the rectifier and timing model")
    parser.add_argument("--out", type=Path, default=ROOT / "build/model")
    parser.add_argument("--tables", type=Path, default=ROOT / "doc/model_tables.rst")
    parser.add_argument("--kit", type=Path, default=KIT_LAW)
    parser.add_argument("--bias", type=Path, default=KIT_BIAS, help="the kit's bias table, written by make model")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--extracted", type=Path, help="printed output of a rectifier_coupling run on the extracted netlist")
    arguments = parser.parse_args(argv)
    started = time.time()
    try:
        evaluator = Evaluator(load_kit(arguments.kit, arguments.bias))
        extracted = read_coupling(arguments.extracted) if arguments.extracted else None
        jobs = [job for width in sorted(GRID) for job in candidates(width)]
        rows = run(jobs, arguments.workers, arguments.kit, arguments.bias)
        ways = {}
        for label, reset in (("with the pump reset", True), ("with the pump charge carried", False)):
            pump_jobs = [job for width in sorted(PUMP_GRID) for job in candidates(width, PUMP_GRID, pump_reset=reset)]
            ways[label] = run(pump_jobs, arguments.workers, arguments.kit, arguments.bias)
        text, tables = report(evaluator, rows, started, extracted, ways)
    except ModelError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "window.txt").write_text(text + "\n")
    header = [".. Generated by make model (python -m ribbon_tally.model.study) from",
              "   ribbon_tally/model/kit_law.toml and the kit's bias table. Do not edit by hand.", ""]
    arguments.tables.write_text("\n".join(header + tables))
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
