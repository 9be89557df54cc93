# ------------------------------------------------------------------
# test_gate_offset_run.py   burst sequence against a kit transient
# ------------------------------------------------------------------

import os
from pathlib import Path

import numpy as np
import pytest

from ribbon_tally.measure import gate_offset
from ribbon_tally.measure.gate_offset import Characteristic, GateRate, burst_offsets, simulate

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = Path(PDK_ROOT) / "sky130A/libs.tech/combined/sky130.lib.spice"

GATE_SWING = 0.157       # V, the gate of stage 1 at -10 dBm, ff_hot
COUPLING   = 100e-15     # F, from the drive to the gate
GROUND     = 30e-15      # F, from the gate to ground
DRIVE_HZ   = 1e4
VB         = 0.25

# The pseudo-resistor and its reset switch as the characteristic deck
# copies them, their gate driven at 10 kHz, where the devices are still
# quasi-static, in 1 ms bursts 10 ms apart from a gate at vb.
TRANSIENT_DECK = """\
burst sequence of the reset pseudo-resistor at 10 kHz
.include {header}
.options gmin=1e-30 abstol=1e-20 reltol=1e-6

vcopy   copy_vb    0         {vb}
ven     copy_en    0         {vdd}
bdrive  drive      copy_vb   v = {drive} * sin(2 * pi * {frequency} * time) * ((time - {period} * floor(time / {period})) < {on})
cdrive  drive      copy_gate {coupling}
cground copy_gate  0         {ground}

{copies}
.ic v(copy_gate)={vb} v(copy_mid)={vb} v(drive)={vb}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(copy_gate) v(copy_vb)
tran 2u {stop} 0 2u uic
let offset = v(copy_gate) - v(copy_vb)
wrdata sequence.txt offset
.endc

.end
"""


@pytest.fixture(scope="module")
def sequence(tmp_path_factory):
    """The calculated and the simulated gate DC after the first and the tenth burst."""
    folder = tmp_path_factory.mktemp("sequence")
    header = folder / "header.spice"
    header.write_text(f"* ff_hot\n.lib {LIBRARY} ff\n.temp 85\n.param vdd=1.98\n")

    # calculation
    simulate(folder, "characteristic", gate_offset.characteristic_deck(header))
    characteristic = Characteristic.read(folder / gate_offset.TABLE_FILE)
    share = gate_offset.read_share(folder / gate_offset.SHARE_FILE)
    capacitance = COUPLING + GROUND
    first, last = burst_offsets(GateRate(characteristic, GATE_SWING, share, capacitance),
                                GateRate(characteristic, 0.0, share, capacitance))

    # transient
    stop = (gate_offset.BURSTS - 1) * gate_offset.BURST_PERIOD + gate_offset.BURST_ON
    deck = TRANSIENT_DECK.format(header=header, vb=VB, vdd=1.98, drive=GATE_SWING * capacitance / COUPLING,
                                 frequency=DRIVE_HZ, period=gate_offset.BURST_PERIOD, on=gate_offset.BURST_ON,
                                 coupling=COUPLING, ground=GROUND, stop=stop,
                                 copies=gate_offset.COPIES)
    simulate(folder, "sequence", deck)
    table = gate_offset.read_columns(folder / "sequence.txt", ("time", "offset"))
    ran_first = float(np.interp(gate_offset.BURST_ON, table["time"], table["offset"]))
    ran_last = float(np.interp(stop, table["time"], table["offset"]))
    return first, last, ran_first, ran_last


# Each burst ends where the drive crosses nil, so the gate there sits at
# its DC. The calculation puts the middle node at its level at once, while
# in the run it takes about half a millisecond at ff_hot to get there, so
# the first burst ends short of the calculation and the tenth close to it.
def test_tenth_burst_matches_a_transient_at_ff_hot(sequence):
    first, last, _, ran_last = sequence
    assert first < 0 and last < first
    assert ran_last == pytest.approx(last, rel=0.05)


@pytest.mark.xfail(strict=True, reason="listed miss: with the low-threshold switch the first burst ends about "
                                       "21 % short of the calculation (signoff/pending, plan:rectifier:first_burst)")
def test_first_burst_matches_a_transient_at_ff_hot(sequence):
    first, _, ran_first, _ = sequence
    assert ran_first == pytest.approx(first, rel=0.2)
