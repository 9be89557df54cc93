# ------------------------------------------------------------------
# test_mim_model.py   kit MIM model against the hand figure
# ------------------------------------------------------------------
#
# This stands in for the sweep's 2 um MIM row while Magic's extraction
# counts metal 4 over metal 3 between the plates as well as the model.

import os
import re
import subprocess

import pytest

from ribbon_tally.primitives.sweep import mim_cases
from ribbon_tally.technology import MIM_MODEL, mim_capacitance_ff

MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")


def simulated_ff(folder, w, l):
    deck = folder / "mim.sp"
    deck.write_text(f"""kit MIM model alone
.lib {MODELS} tt
Xcap plate 0 {MIM_MODEL} w={w} l={l}
Vplate plate 0 dc 0 ac 1
.control
ac lin 1 1e6 1e6
let cap_ff = abs(imag(i(Vplate))) / (2 * pi * 1e6) * 1e15
print cap_ff
.endc
.end
""")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    found = re.search(r"^cap_ff\s*=\s*(\S+)", run.stdout, re.M)
    if run.returncode or not found:
        raise RuntimeError(f"ngspice gave no capacitance:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    return float(found[1])


@pytest.mark.parametrize("case", mim_cases(), ids=lambda case: f"{case[0]}x{case[1]}")
def test_kit_model_equals_hand_figure(tmp_path, case):
    w, l = case
    assert simulated_ff(tmp_path, w, l) == pytest.approx(mim_capacitance_ff(w, l), rel=0.005)


def test_hand_figure_is_density_times_corrected_area():
    assert mim_capacitance_ff(9.85, 9.85) == pytest.approx(200.0)
    assert mim_capacitance_ff(2.0, 2.0) == pytest.approx(2.0 * 2.15 * 2.15)
