# ------------------------------------------------------------------
# powerup.py   rectifier gate levels after a supply ramp
# ------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .gate_offset import emf, read_columns
from .rectifier import MeasureError

GATES          = ("gate_d1", "gate_s1", "gate_d10", "gate_s10")
ANODES         = ("pump1", "pump10", "input10")
OP_COLUMNS     = ("vdd", "vb", "headroom") + ANODES
VB_COLUMNS     = ("frequency", "vb_share")
RAMP_COLUMNS   = ("time", "supply", "enable", "vb") + GATES + ANODES
OP_FILE        = "rectifier_powerup_op.txt"
VB_FILE        = "rectifier_powerup_vb.txt"
RAMP_FILE      = "rectifier_powerup.txt"

# The anode of each gate's device, which its gate MIM also couples it to.
# The first stage's input is vss.
ANODE_OF = {"gate_d1": "pump1", "gate_s1": None, "gate_d10": "pump10", "gate_s10": "input10"}

READ_AFTER     = 1e-3      # s after the supply reaches its level
SETTLED_AFTER  = 2e-3      # s after the supply reaches its level, where vb has settled
SETTLED_SHARE  = 0.999     # of the final supply, where the ramp ends
START_LIMIT    = 1e-3      # V, every node at the run's first point
EDGE_WINDOW    = 2e-6      # s either side of the en edge, for the step it leaves
SWING_POWER    = -10       # dBm, the top of the window

# d(ln S)/dV for a shift common to every gate at -25 dBm, the largest of
# the model's three corners (ss_cold, make gate-bound). The rate estimate
# applies it to the mean bias error of the four gates read, so it is the
# model's figure, not a run under RF.
RATE_PER_VOLT  = 33.0

# pg of the bias lies 0.53 V to 0.82 V below vdd at its live point and near
# vdd at its zero-current point, as the rectifier bench checks.
HEADROOM_FLOOR = 0.3


# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------

def one_row(path, names):
    table = read_columns(path, names)
    if len(table[names[0]]) != 1:
        raise MeasureError(f"{path} holds {len(table[names[0]])} rows, not the one of an operating point")
    return {name: float(values[0]) for name, values in table.items()}


def live(headroom, where):
    if headroom < HEADROOM_FLOOR:
        raise MeasureError(f"{where} leaves pg {headroom * 1e3:.0f} mV below vdd, so the bias sits at its "
                           f"zero-current point")


def anode(levels, gate):
    name = ANODE_OF[gate]
    return 0.0 if name is None else levels[name]


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"the run covers {time[0] * 1e6:.1f} us to {time[-1] * 1e6:.1f} us, not {moment * 1e6:.1f} us")
    return float(np.interp(moment, time, values))


# ------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------

def ramp_end(time, supply):
    """First moment at which the supply reaches its final level."""
    final = supply[-1]
    if final <= 0:
        raise MeasureError("the supply never rises")
    reached = np.nonzero(supply >= SETTLED_SHARE * final)[0]
    return float(time[reached[0]])


def enable_edge(time, enable, supply):
    """First moment at which en crosses half the supply."""
    above = np.nonzero(enable > 0.5 * supply)[0]
    if not len(above):
        raise MeasureError("en never rises, so the run never enables the rectifier")
    return float(time[above[0]])


def started_at_nil(waveform):
    for name in ("supply", "vb") + GATES:
        first = waveform[name][0]
        if abs(first) > START_LIMIT:
            raise MeasureError(f"{name} starts at {first * 1e3:.2f} mV, so the run did not start with every node at 0 V")


def figures(folder):
    folder = Path(folder)
    operating = one_row(folder / OP_FILE, OP_COLUMNS)
    live(operating["headroom"], "the operating point")
    share = one_row(folder / VB_FILE, VB_COLUMNS)["vb_share"]
    waveform = read_columns(folder / RAMP_FILE, RAMP_COLUMNS)
    time = waveform["time"]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{folder / RAMP_FILE}: the time does not increase")
    started_at_nil(waveform)

    ready = ramp_end(time, waveform["supply"])
    edge = enable_edge(time, waveform["enable"], waveform["supply"])
    read = ready + READ_AFTER
    settled = ready + SETTLED_AFTER
    if time[-1] < settled:
        raise MeasureError(f"the run stops at {time[-1] * 1e6:.1f} us, short of the read at {read * 1e6:.1f} us "
                           f"and of vb's settled level at {settled * 1e6:.1f} us")
    level_vb = value_at(time, waveform["vb"], settled)
    if not ready < edge < read:
        raise MeasureError(f"en rises at {edge * 1e6:.1f} us, outside the span from the supply's level at "
                           f"{ready * 1e6:.1f} us to the read at {read * 1e6:.1f} us")
    before, after = edge - EDGE_WINDOW, edge + EDGE_WINDOW

    # Each gate's bias, its level less its anode's, against vb's settled
    # level less the anode's operating level. The anodes take the discharge
    # switches' charge as dchg falls with en, and the gate MIMs carry the
    # gates along.
    found = {"enable_us": (edge - ready) * 1e6}
    errors, levels, resets, steps = [], [], [], []
    for gate in GATES:
        values = waveform[gate]
        anodes = np.zeros_like(time) if ANODE_OF[gate] is None else waveform[ANODE_OF[gate]]
        bias = values - anodes
        error = value_at(time, bias, read) - (level_vb - anode(operating, gate))
        level = value_at(time, values, read) - level_vb
        reset = value_at(time, values, before) - value_at(time, waveform["vb"], before)
        step = value_at(time, bias, after) - value_at(time, bias, before)
        found[f"{gate}_error_mv"] = error * 1e3
        found[f"{gate}_level_mv"] = level * 1e3
        errors.append(abs(error) * 1e3)
        levels.append(abs(level) * 1e3)
        resets.append(abs(reset) * 1e3)
        steps.append(abs(step) * 1e3)
    found["gate_error_mv"] = max(errors)
    mean_error = sum(found[f"{gate}_error_mv"] for gate in GATES) / len(GATES)
    found["rate_m25dbm_pct"] = 100 * math.exp(RATE_PER_VOLT * mean_error * 1e-3)
    found["gate_level_mv"] = max(levels)
    found["gate_reset_mv"] = max(resets)
    found["gate_step_mv"] = max(steps)
    found["vb_error_mv"] = (value_at(time, waveform["vb"], read) - level_vb) * 1e3
    found["vb_swing_m10dbm_uv"] = share * emf(SWING_POWER) * 1e6
    return found


# ------------------------------------------------------------------
# Post
# ------------------------------------------------------------------

def post(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ribbon_tally.measure.powerup",
                                     description="Print how far the rectifier's gates lie from their operating "
                                                 "levels 1 ms after a supply ramp from 0 V.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", ""), help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.folder:
            raise MeasureError("SIGNOFF_DIR is not set and no --folder was given, so the run folder is unknown")
        found = figures(arguments.folder)
    except MeasureError as error:
        print(f"rectifier power-up bench: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        if not math.isfinite(value):
            print(f"rectifier power-up bench: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(post())
