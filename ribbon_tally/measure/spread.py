# ------------------------------------------------------------------
# spread.py   corner spread of the rectifier slope in dB
# ------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
from pathlib import Path

VALUES  = Path("build/signoff/rssi/spec/values.csv")
HEADER  = ("row", "where", "value", "unit", "netlist")
CORNERS = ("tt", "ss_cold", "ff_hot")
UNIT    = "V/s"
BENCH   = "rectifier"

# The row that carries each power's settled slope
ROWS = {
    -25.0: "rectifier_slope",
    -35.0: "rectifier_slope_m35dbm",
}

# Trim range, about 9 dB of intercept (ribbon-tally architecture, section 4.2)
LIMIT_DB = 9.0


class SpreadError(Exception):
    pass


# ------------------------------------------------------------------
# Values
# ------------------------------------------------------------------

def read_values(paths, rows=ROWS):
    """Slopes by (corner, power) and the netlist of each, from one or more values.csv files.

    Each signoff sim run writes its own file, so the corners may come from
    several. A figure given twice must agree.
    """
    powers = {name: power for power, name in rows.items()}
    slopes, netlists = {}, {}
    for path in paths:
        try:
            with open(path, newline="") as stream:
                lines = list(csv.reader(stream))
        except (OSError, UnicodeDecodeError, csv.Error) as error:
            raise SpreadError(f"cannot read {path}: {error}") from error
        if not lines or tuple(lines[0]) != HEADER:
            found = ",".join(lines[0]) if lines else "nothing"
            raise SpreadError(f"{path} begins with '{found}', not the header '{','.join(HEADER)}'")

        for number, line in enumerate(lines[1:], 2):
            if len(line) != len(HEADER):
                raise SpreadError(f"{path}, line {number}, holds {len(line)} fields, not {len(HEADER)}")
            row, where, text, unit, netlist = line
            if row not in powers:
                continue
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SpreadError(f"{path}, line {number}: {row} at {where} reads '{text}', not a number")
            if unit != UNIT:
                raise SpreadError(f"{path}, line {number}: {row} is in '{unit}', not {UNIT}")
            if not re.fullmatch(r"\w+", where):
                raise SpreadError(f"{path}, line {number}: {row} was measured at '{where}', not at a plain corner")

            key = (where, powers[row])
            if key in slopes and slopes[key] != value:
                raise SpreadError(f"{row} at {where} reads {slopes[key]:g} and {value:g} {UNIT} in different files")
            slopes[key] = value
            netlists[key] = netlist
    return slopes, netlists


def post_log(folder, corner):
    return Path(folder) / BENCH / corner / "post.log"


def power_tag(power):
    return f"m{abs(power):g}dbm".replace(".", "p")


def absence(folders, corner, power):
    """Why a figure is missing, from the bench's post log beside each values.csv."""
    for folder in folders:
        path = post_log(folder, corner)
        if not path.is_file():
            continue
        text = path.read_text(errors="replace")
        unsettled = re.search(rf"not measured at {power:g} dBm: (.*)", text)
        if unsettled:
            return f"unsettled: {unsettled.group(1).strip()}"
        printed = re.search(rf"(?m)^slope_{power_tag(power)} = (\S+)", text)
        if printed:
            return (f"absent, although {path} gives {printed.group(1)} {UNIT}; signoff keeps a row's values "
                    "only when every corner of the run gives one")
    return "missing, and no post log says why"


# ------------------------------------------------------------------
# Spread
# ------------------------------------------------------------------

def local_slope(upper, lower, powers):
    """d ln(slope) / dP between the two powers, per dB."""
    high, low = max(powers), min(powers)
    return (math.log(upper) - math.log(lower)) / (high - low)


def spread_db(slopes, corners=CORNERS, powers=tuple(ROWS)):
    """Spread of ln(slope) over the corners at the upper power, over their mean local slope.

    Returns the spread, the local slope of each corner and the corners at
    the top and bottom of the spread.
    """
    high, low = max(powers), min(powers)
    absent = [(corner, power) for corner in corners for power in (high, low) if (corner, power) not in slopes]
    if absent:
        raise SpreadError("no slope at " + ", ".join(f"{corner} {power:g} dBm" for corner, power in absent))
    for corner in corners:
        for power in (high, low):
            if not slopes[corner, power] > 0:
                raise SpreadError(f"the slope at {corner}, {power:g} dBm, is {slopes[corner, power]:g} {UNIT}; "
                                  "a spread in dB needs a positive one")

    local = {corner: local_slope(slopes[corner, high], slopes[corner, low], powers) for corner in corners}
    mean_local = sum(local.values()) / len(local)
    if not mean_local > 0:
        raise SpreadError(f"the corners' mean local slope is {mean_local:g} per dB, so no spread refers to the input")
    logs = {corner: math.log(slopes[corner, high]) for corner in corners}
    top = max(corners, key=logs.get)
    bottom = min(corners, key=logs.get)
    return (logs[top] - logs[bottom]) / mean_local, local, top, bottom


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ribbon_tally.measure.spread",
                                     description="Print the corner spread of the rectifier slope in dB of input.")
    parser.add_argument("values", nargs="*", type=Path, default=[VALUES],
                        help=f"values.csv of signoff runs (default {VALUES})")
    arguments = parser.parse_args(argv)

    try:
        slopes, netlists = read_values(arguments.values)
        folders = [path.parent for path in arguments.values]
        wanted = [(corner, power) for corner in CORNERS for power in ROWS]
        absent = [(corner, power) for corner, power in wanted if (corner, power) not in slopes]
        if absent:
            reasons = [f"{corner}, {power:g} dBm: {absence(folders, corner, power)}" for corner, power in absent]
            raise SpreadError("no settled slope at\n  " + "\n  ".join(reasons))
        kinds = {netlists[key] for key in wanted}
        if len(kinds) != 1:
            raise SpreadError(f"the slopes come from different netlists ({', '.join(sorted(kinds))})")
        spread, local, top, bottom = spread_db(slopes)
    except SpreadError as error:
        print(f"rectifier spread: {error}", file=sys.stderr)
        return 2

    high, low = max(ROWS), min(ROWS)
    print(f"{'corner':<8} {f'S at {high:g} dBm':>16} {f'S at {low:g} dBm':>16} {'d ln S / dP':>12}")
    for corner in CORNERS:
        print(f"{corner:<8} {slopes[corner, high]:>16.5g} {slopes[corner, low]:>16.5g} {local[corner]:>12.4f}")
    print(f"netlist {kinds.pop()}, widest pair {top} over {bottom}")
    print(f"rectifier_spread_db = {spread:.4f}")
    if spread > LIMIT_DB:
        print(f"rectifier spread: {spread:.2f} dB exceeds the {LIMIT_DB:g} dB of the trim range", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
