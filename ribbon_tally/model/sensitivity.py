# ------------------------------------------------------------------
# sensitivity.py   rate sensitivity to the gates' DC
# ------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass

from .compare import BENCH, Setting, model_slope
from .ladder import ModelError
from .warm_start import POWERS, corner_law

SHIFT       = 1e-3      # V, either side of V_b, on every gate
RATE_DB     = 0.2       # dB of input that the gate error may move the rate at -25 dBm
BOUND_POWER = -25       # dBm


@dataclass(frozen=True)
class Sensitivity:
    corner:      str
    per_volt:    float      # d(ln S)/dV_gate, every gate shifted alike
    per_db:      float      # d(ln S)/dP between the bench's two powers

    @property
    def bound_mv(self):
        return gate_bound_mv(self.per_db, self.per_volt)


def gate_bound_mv(per_db, per_volt, rate_db=RATE_DB):
    """The common gate shift that moves ln S as much as rate_db of input does."""
    if per_db <= 0 or per_volt <= 0:
        raise ModelError(f"a slope of {per_db:g} per dB and {per_volt:g} per volt give no bound")
    return 1e3 * rate_db * per_db / per_volt


def tightest(found):
    """The corner whose bound is smallest."""
    if not found:
        raise ModelError("no corner to take a bound from")
    return min(found, key=lambda item: item.bound_mv)


def sensitivities(setting):
    found = []
    for bench in (run for run in BENCH if run.judged):
        corner = setting.corner(bench.corner)
        law = corner_law(setting.kit, corner)
        coupling = setting.coupling(bench)

        def slope(power, bias):
            return model_slope(law, coupling, bias, power, setting.warm_start(corner, power), bench.cycles)[0]

        high, low = (slope(BOUND_POWER, bench.bias + sign * SHIFT) for sign in (1, -1))
        per_volt = math.log(high / low) / (2 * SHIFT)
        upper, lower = (slope(power, bench.bias) for power in POWERS)
        per_db = math.log(upper / lower) / (POWERS[0] - POWERS[1])
        found.append(Sensitivity(bench.corner, per_volt, per_db))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ribbon_tally.model.sensitivity",
                                     description="Print the rate's sensitivity to the gates' DC at -25 dBm and "
                                                 "the gate error that moves the rate by 0.2 dB of input.")
    parser.parse_args(argv)
    try:
        found = sensitivities(Setting())
        worst = tightest(found)
    except ModelError as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':<10} {'dlnS/dV (1/V)':>14} {'dlnS/dP (1/dB)':>15} {'bound (mV)':>11}")
    for item in found:
        print(f"{item.corner:<10} {item.per_volt:>14.2f} {item.per_db:>15.4f} {item.bound_mv:>11.3f}")
    print(f"tightest   {worst.corner}, {worst.bound_mv:.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
