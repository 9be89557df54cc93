=========
Rectifier
=========

1. Design
=========

The cell ``rectifier`` is ten ``rectifier_stage`` cells in a row inside a
p-tap ring and an n-well band on ``vb``. Each stage is a voltage doubler
from its input to its output: a coupling MIM from ``rf`` to the pump node,
an nfet_01v8_lvt of 4 µm by 0.15 µm from the input to the pump node (M1),
a second from the pump node to the output (M2), a hold MIM from the output
to ``vss``, and a cascode discharge switch of two nfet_01v8 of 0.42 µm by
0.15 µm from the output to ``vss`` on ``dchg``. The first stage's input is
``vss``, and the last stage's output is ``out``.

Both rectifying devices are threshold-compensated. Each gate is coupled to
its device's anode by a MIM and held at ``vb`` through a pseudo-resistor of
two pfet_01v8 of 0.42 µm by 1 µm, whose gates sit on the diffusion between
them, in an n-well on ``vb``. The gate MIM of M2 (node ``gd``) is 9.85 µm
by 6.35 µm, about 130 fF, and that of M1 (node ``gs``) 9.85 µm by 4.85 µm,
about 100 fF.

Beside each pseudo-resistor sits a reset switch, a pfet_01v8 of 0.42 µm by
0.15 µm from the gate to ``vb`` whose gate is ``en``. It is closed while the
detector is disabled and open while ``en`` is high. The switch and the
pseudo-resistor share the diffusion at the gate end (``reset_pseudo_resistor``
in Layout primitives, section 2), so the switch adds no junction to the
gate. Magic gives the shared diffusion the area and perimeter that the
pseudo-resistor's end diffusion had alone. The end diffusion had field
edge on three sides and the shared one has it on two, so the gate's
junction to its well rectifies about 40 % less current than before (section
4). In the well on ``vb`` the switch's drain junction sits at zero bias
once the gate has its level, and with its gate at the supply the switch
conducts nothing that the pseudo-resistor does not already outweigh.

Rails of metal 3 cross each stage, from the bottom ``dchg``, ``en``,
``vss``, ``vb`` and ``dchg`` again. ``dchg`` falls as ``en`` rises, and a
``dchg`` rail runs nearest each gate island, where its edge cancels part of
the one that ``en`` brings through the reset switches. ``vss`` lies between
``en`` and ``vb``.

The ports are listed below.

.. list-table:: Ports of ``rectifier``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``rf``
     - in
     - RF input, the coupling MIMs of all ten stages on a metal 4 and 5 trunk
   * - ``out``
     - out
     - output of the tenth stage, about 218 fF to ``vss``
   * - ``dchg``
     - in
     - discharge, high empties every hold node
   * - ``vb``
     - in
     - gate bias from the bias cell's replica
   * - ``en``
     - in
     - low closes the gate reset switches, high opens them
   * - ``vss``
     - supply
     - ground, the p-tap rings and the discharge switches' sources

The gate MIM of M2 grew from 100 fF to 130 fF with the reset switches.
The switch, its gate line and the ``en`` rail took about 1.2 points of
``gd``'s share of its pump's swing, and at ff_hot the small-signal share
had fallen to 94.6 %. With the larger MIM and the rails in the order above
the rectifier bench measures 96.8 %, 97.2 % and 96.4 % at tt, ss_cold and
ff_hot (``signoff run signoff/rssi.toml -j 5``, row
``rectifier_gate_share``).

The rectifier has no pump reset. The Rectifier and timing model, section
8, finds that carrying the pump charge from one cycle to the next gives a
smaller worst error than resetting it on ``dchg``, 0.78 dB against 0.91 dB,
and a reset would put two more devices and their junctions on each pump
node.

The stage is 13.05 µm by 44.67 µm, 582.9 µm², and the rectifier 6444.9 µm²
(``signoff run signoff/rssi.toml``, figures ``rectifier_stage.area_um2``
and ``rectifier.area_um2``). Both are clean in DRC and LVS.

2. Enable sequence
==================

The top cell drives ``en`` and ``dchg``. From power-up it holds ``en`` low
and ``dchg`` high until 950 µs after the supply reaches its level, whatever
the user's ``en`` does, and afterwards ``dchg`` is the complement of ``en``
at each edge of ``en``. While ``en`` is low the reset switches carry each
gate to ``vb`` as the bias starts. The bias takes most of a millisecond to
settle: ``vb`` rises past its level in the first 10 µs (to 537 mV at tt and
627 mV at ss_cold) and then falls back to within about 0.8 mV of its level
by 950 µs at tt. The later ``en`` rises, the less of that tail the gates
keep.

A reset switch with its gate at 0 V and its source at ``vb`` is driven by
V_b alone. At tt and ff_hot that is enough: 155 MΩ and 21 MΩ for one
switch, a time constant of 22 µs and 3 µs on the gate. At ss_cold, where
V_b is 368 mV and the pfet_01v8 threshold about 0.6 V, one switch has
3.4 GΩ, a time constant of about 550 µs, and the gates follow ``vb``'s
fall from its start-up peak too slowly (section 3). The resistances come
from kit operating points of one switch at 1 mV across, run outside the
repository.

3. Power-up
===========

The bench ``rectifier_powerup`` (``benches/rectifier_powerup.sp`` with
``python3 -m ribbon_tally.measure.powerup`` as its post) runs the
extracted ``rectifier`` fed by the extracted ``bias`` with ``rf`` on 50 Ω
and no RF. The supply rises from 0 V in 10 µs, every node starting at 0 V
(``uic``, no operating point), ``en`` rises 950 µs after the ramp, and the
run is bounded by a count of 40000 time steps at gmin 1e-30. The post reads
the gates 1 ms after the ramp.

No DC current flows through a gate's pseudo-resistor at the operating
point, so each gate's level is ``vb``'s. The operating point of the whole
circuit converges only at ngspice's default gmin of 1 pS, which moves the
bias's reference by about 0.6 mV of ``vb``, so ``vb``'s level is read from
the same run at 4 ms, where it has settled at gmin 1e-30. When ``en`` rises,
``dchg`` falls, and the discharge switches leave 1 mV to 5 mV of charge on
the hold and pump nodes. The gate MIMs carry the gates with them, and the
rectified current does not change, since it depends on each gate's bias
against its device's anode. The bench therefore judges each gate's bias,
its level less its anode's, against ``vb`` less the anode's operating level,
and prints each gate's plain distance from ``vb`` beside it.

The bound is the gate error that moves the rate at -25 dBm by 0.2 dB. The
Rectifier and timing model gives the rate's sensitivity to a gate shift
common to all twenty gates, which is what a power-up leaves (``make
gate-bound``). At -25 dBm it is 25.4 per volt at tt, 33.0 at ss_cold and
21.0 at ff_hot. The model's slope of ln S is 0.239 per dB at ss_cold, so
0.2 dB is 0.048 of ln S, and the bound at the most sensitive corner is
0.048 / 33.0 per volt = 1.45 mV. A shift of ``gd`` alone moves the rate
half as much, so 1.45 mV on every gate is the case that the row judges.

The figures are listed below (``signoff run signoff/rssi.toml``, row
``rectifier_powerup_gates``).

.. list-table:: Power-up, 1 ms after a 10 µs supply ramp, en rising at 950 µs
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - largest gate bias error, the row (mV)
     - 1.01
     - 7.55
     - 0.31
   * - largest plain distance of a gate from vb's level (mV)
     - 3.33
     - 7.55
     - 4.58
   * - largest gate distance from vb just before en rises (mV)
     - 0.09
     - 6.36
     - 0.002
   * - largest step of a gate bias across the en edge (mV)
     - 0.10
     - 0.05
     - 0.18
   * - vb at the read against its level (mV)
     - −0.04
     - −0.04
     - −0.04
   * - RF swing on vb at -10 dBm, small signal (mV)
     - 12.0
     - 12.1
     - 11.9

At tt and ff_hot every gate reaches its level within the bound. What is
left at tt is ``vb``'s own tail at the moment ``en`` rises. At ss_cold the
gates of M1 still sit 7.5 mV above their level and those of M2 1.9 mV below
it. The gates followed ``vb`` up through its start-up peak and the switch
is too weak to bring them back down, and this is a listed miss. Three
ways past it were tried and are recorded here.

Forward body bias of the switch, with the pseudo-resistors' well switched
to ``vb`` by an nfet on ``en`` and left floating low while ``en`` is low,
brought the gates within 0.3 mV of ``vb`` at ss_cold by 900 µs. When the
well stepped to ``vb`` at the enable edge, though, the pseudo-resistors'
middle nodes followed it through their gate capacitance to the well and
kicked the gates by 5 mV at tt, and a floating well charged by ``vb``'s
start-up peak sat above ``vb`` and dumped into it. Three switch fingers
on two shared gate diffusions left a gate 148 mV short of V_b at 1 ms
against 288 mV for one, in kit runs of the switches alone with V_b
stepped and no start-up peak, but they double each gate's rectifying
junction, which the stage may not do. A wider switch of one finger does
not help in proportion, since a narrow pfet_01v8 has the lower threshold.
In the same runs 2 µm of width charged the gate about three times as fast
as 0.42 µm. These runs were made outside the repository.

4. Gate offsets and the burst sequence
======================================

The gate-offset bench of the Rectifier bench report, section 6, now copies
the reset switch beside the pseudo-resistor, with their extracted diffusion
areas, into its characteristic. Its figures are listed below for ``gd`` of
stage 1 at -10 dBm, against those of the stage without the switch, from
the same report (``signoff run signoff/rssi.toml``, bench ``gate_offset``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Current into the gate, without / with the switch (fA)
     - Steady offset, without / with the switch (mV)
   * - tt
     - −15.8 / −9.57
     - −118.0 / −118.6
   * - ss_cold
     - −1.5e-3 / −9.4e-4
     - −130.2 / −130.9
   * - ff_hot
     - −3343 / −2027
     - −107.7 / −108.3

The switch rectifies nothing of its own, and the rectified current falls
by about 40 %, as the shared diffusion's shorter field edge predicts. The
steady offset stays where the pseudo-resistor's own off current sets it.

From power-up, with the gate at its level, the same bench follows the
gate's DC through ten bursts of 1 ms at -10 dBm, 10 ms apart. The gate's DC
moves at its average current under the measured swing over its capacitance,
the gate MIM and the rectifying device from the kit at the corner plus the
extracted wiring, and at the pseudo-resistor's average current without
swing between bursts. A unit test runs the pseudo-resistor and its switch
at ff_hot on the kit, driven at 10 kHz in the same bursts, where the
devices are still quasi-static. The run ends the first burst at −7.9 mV
against −9.2 mV calculated, since the middle node takes about half a
millisecond there to reach the level that the calculation gives it at
once, and the tenth at −26.8 mV against −26.9 mV.

.. list-table:: Gate DC of M2, stage 10, through the burst sequence at -10 dBm
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - gate capacitance (fF)
     - 142.6
     - 160.7
     - 125.9
   * - after one burst (mV)
     - −0.067
     - −5.8e-6
     - −13.5
   * - after ten bursts (mV)
     - −0.665
     - −5.8e-5
     - −36.0

The gate capacitance is that of stage 1. Stage 1 lies within 0.1 mV of
stage 10 at every corner, and the gates of M1, which swing with 2 % to 4 %
of the pump's amplitude, stay within 0.05 mV.

The row ``rectifier_burst_offset`` holds the offset to the power-up bound,
1.45 mV. It holds at tt and ss_cold and misses at ff_hot, where the
pseudo-resistor's time constant is 32 ms and one burst moves the gate by
13 mV. The miss is listed. While ``en`` is low between bursts the reset
switches take every gate back to ``vb`` within about 20 µs at ff_hot, so a
user who lowers ``en`` between bursts leaves each burst only its own
offset.

5. Not run
==========

The rectifier's own RF bench at powers above -25 dBm, the power-up bench
with RF present, overload, mismatch of the reset switches and the power-up
at the crossings of the ribbon-tally architecture, section 7.8, were not
run. The top cell that drives ``en`` and ``dchg`` is not built, so the
enable sequence of section 2 is a requirement on it.
