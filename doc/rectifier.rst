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

Beside each pseudo-resistor sits a reset switch, a pfet_01v8_lvt of 0.42 µm
by 0.35 µm from the gate to ``vb`` whose gate is ``en``. It is closed while
the detector is disabled and open while ``en`` is high. The switch and the
pseudo-resistor share the diffusion at the gate end
(``reset_pseudo_resistor`` in Layout primitives, section 2), so the switch
adds no junction of its own to the gate. The shared diffusion is 0.415 µm
long between the two gates, since the switch's lvtn layer must keep its
distance from the pseudo-resistor's gate, and Magic gives it 0.174 µm² of
area. In the well on ``vb`` the switch's drain junction sits at zero bias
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

The gate MIM of M2 is the larger of the two because the reset switch, its
gate line and the ``en`` rail load ``gd``. With the MIMs and the rails
as above the rectifier bench measures a gate share of 96.8 %, 97.2 % and
96.3 % at tt, ss_cold and ff_hot (``signoff run signoff/rssi.toml -j 6``,
row ``rectifier_gate_share``).

The rectifier has no pump reset. The Rectifier and timing model, section
8, finds that carrying the pump charge from one cycle to the next gives a
smaller worst error than resetting it on ``dchg``, 0.78 dB against 0.91 dB,
and a reset would put two more devices and their junctions on each pump
node.

The stage is 13.37 µm by 44.67 µm, 597.2 µm², and the rectifier 6597.8 µm²
(``signoff run signoff/rssi.toml``, figures ``rectifier_stage.area_um2``
and ``rectifier.area_um2``). Both are clean in DRC and LVS.

2. Enable sequence
==================

The top cell drives ``en`` and ``dchg`` on the rectifier and ``fast`` on
the bias. From power-up it holds ``fast`` high until 200 µs after the
supply reaches its level, and ``en`` low with ``dchg`` high until 950 µs
after it, whatever the user's ``en`` does. Afterwards ``dchg`` is the
complement of ``en`` at each edge of ``en``, and ``fast`` stays low.

While ``en`` is low the reset switches carry each gate to ``vb``. The
twenty gates hold about 3 pF, and the replica alone, 0.33 nA at ss_cold,
would take about 3 ms to bring them to V_b. While ``fast`` is high, seven
more units of current and seven more replica devices join ``vb`` in the
bias (Bias, section 1), so ``vb`` keeps its level and charges the gates
eight times as fast. When ``fast`` falls, the single replica takes ``vb``
back to its own level, which lies a few millivolts away under mismatch,
and the gates follow it through the switches for the remaining 750 µs. The
small-signal time constant of ``vb`` with the gates on it is about 250 µs
at ss_cold, C·ηV_t/I with C = 3 pF, ηV_t = 28 mV and I = 0.33 nA.

A reset switch with its gate at 0 V and its source at ``vb`` is driven by
V_b alone, 368 mV at ss_cold, where a pfet_01v8 has a threshold of about
0.6 V and would carry almost nothing. The switch is therefore a
pfet_01v8_lvt, whose lower threshold lets it follow ``vb`` at every
corner.

3. Power-up
===========

The bench ``rectifier_powerup`` (``benches/rectifier_powerup.sp`` with
``python3 -m ribbon_tally.measure.powerup`` as its post) runs the
extracted ``rectifier`` fed by the extracted ``bias`` with ``rf`` on 50 Ω
and no RF. The supply rises from 0 V in 10 µs, 100 µs or 1 ms, every node
starting at 0 V (``uic``, no operating point). ``fast`` falls 200 µs and
``en`` rises 950 µs after the ramp, and the run is bounded by a count of
40000 time steps at gmin 1e-30. The post reads the gates 1 ms after the
ramp. The row ``rectifier_powerup_gates`` runs the three ramps at the three
corners, and the row ``rectifier_powerup_gates_cold`` runs them at 1.62 V
and -40 °C with tt and ff transistors, since ss_cold is that crossing
already. The power-up figures hold for supply ramps from 10 µs to 1 ms,
the ramps that the bench runs.

No DC current flows through a gate's pseudo-resistor at the operating
point, so each gate's level is ``vb``'s. The operating point of the whole
circuit converges only at ngspice's default gmin of 1 pS, which moves the
bias's reference by about 0.6 mV of ``vb``, so ``vb``'s level is read from
the same run 2 ms after the ramp, where it has settled at gmin 1e-30. When ``en`` rises,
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

The figures are listed below (``signoff run signoff/rssi.toml -j 6``, rows
``rectifier_powerup_gates`` and ``rectifier_powerup_gates_cold``; the row
at ff_hot was run again with ``signoff sim`` after the operating point's
tolerance was loosened, as the deck's comment gives). Each entry is the
largest gate bias error 1 ms after the supply ramp.

.. list-table:: Largest gate bias error 1 ms after the supply (mV)
   :header-rows: 1

   * - Condition
     - 10 µs ramp
     - 100 µs ramp
     - 1 ms ramp
   * - tt
     - 0.11
     - 0.23
     - 0.34
   * - ss_cold
     - 0.77
     - 0.19
     - 0.39
   * - ff_hot
     - 0.22
     - 0.24
     - 0.24
   * - tt, 1.62 V, -40 °C
     - 0.12
     - 0.28
     - 0.34
   * - ff, 1.62 V, -40 °C
     - 0.32
     - 0.34
     - 0.34

Every gate reaches its level within the bound after every ramp. Before
``en`` rises each gate lies within 0.014 mV of ``vb``. The en edge moves
the gates' bias by at most 0.21 mV, and ``vb`` itself is still 1.3 mV to
3.4 mV over its level at the read, recovering from the charge that the
edge brings through the twenty switches while the gates no longer see it.
The plain distance of a gate from ``vb``'s level is 3.1 mV to 4.9 mV, the
charge that the discharge switches leave on the anodes when ``dchg``
falls, which the gate MIMs carry along. The RF swing on ``vb`` at -10 dBm,
small signal, is 10.3 mV, 10.4 mV and 10.1 mV at tt, ss_cold and ff_hot.

The post also prints the rate at -25 dBm that the gates' state gives,
against the gates at their level, as the model's estimate from its
sensitivity to a common gate shift (33.0 per volt) and the mean bias error
of the four gates read. It lies between 98.9 % and 102.5 % in the runs
above. It is no run under RF.

The bench runs the nominal cells. Under mismatch ``vb`` with ``fast`` high
lies 4.7 mV (one standard deviation) from ``vb`` without it at ss_cold
(Bias, section 4), and the gates must follow the difference after
``fast`` falls, with the time constant of section 2. Twelve mismatch
samples of the schematic views at ss_cold after a 100 µs ramp, with a
trial version of the fast branch whose second switch sat in the replicas'
sources, left the largest gate bias error at 1.33 mV. They were run outside
the repository.

``make powerup-crossings`` runs the bench at every crossing of 1.62 V and
1.98 V with -40 °C, 27 °C and 85 °C for each corner's transistors, at the
three ramps. All 54 runs hold the bound. The largest error is 1.43 mV,
with ss transistors at 85 °C and 1.98 V after the 10 µs ramp, 0.02 mV
inside it, and the next are 1.35 mV and 1.07 mV at the same corner's other
warm crossings after that ramp. With tt and ff transistors no run exceeds
0.43 mV. The runs at 27 °C and 85 °C of tt and ss transistors and all
those of ff transistors were made after the operating point's tolerance
was loosened, the others before it. This target is not part of CI.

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
     - −15.8 / −8.20
     - −118.0 / −118.6
   * - ss_cold
     - −1.5e-3 / −8.0e-4
     - −130.2 / −131.0
   * - ff_hot
     - −3343 / −1739
     - −107.7 / −108.3

The switch rectifies nothing of its own, and the rectified current falls
by 45 % to 48 %, as the shared diffusion's shorter field edge predicts. The
steady offset stays where the pseudo-resistor's own off current sets it.

From power-up, with the gate at its level, the same bench follows the
gate's DC through ten bursts of 1 ms at -10 dBm, 10 ms apart. The gate's DC
moves at its average current under the measured swing over its capacitance,
the gate MIM and the rectifying device from the kit at the corner plus the
extracted wiring, and at the pseudo-resistor's average current without
swing between bursts. A unit test runs the pseudo-resistor and its switch
at ff_hot on the kit, driven at 10 kHz in the same bursts, where the
devices are still quasi-static. The run ends the first burst at −6.40 mV
against −8.11 mV calculated, 21 % short, since the middle node takes about
half a millisecond there to reach the level that the calculation gives it
at once, and the tenth at −25.97 mV against −26.18 mV. The test allows
20 % on the first burst, so that comparison is a listed miss.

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
     - −0.058
     - −5.0e-6
     - −11.9
   * - after ten bursts (mV)
     - −0.571
     - −5.0e-5
     - −35.0

The gate capacitance is that of stage 1. Stage 1 lies within 0.1 mV of
stage 10 at every corner, and the gates of M1, which swing with 2 % to 4 %
of the pump's amplitude, stay within 0.05 mV.

The row ``rectifier_burst_offset`` holds the offset to the power-up bound,
1.45 mV. It holds at tt and ss_cold and misses at ff_hot, where the
pseudo-resistor's time constant is 32 ms and one burst moves the gate by
12 mV. The miss is listed. While ``en`` is low between bursts the reset
switches take every gate back to ``vb`` within about 20 µs at ff_hot, so a
user who lowers ``en`` between bursts leaves each burst only its own
offset.

5. Not run
==========

The rectifier's own RF bench at powers above -25 dBm, the power-up bench
with RF present, overload, and the power-up of the extracted cells under
mismatch were not run. The schematic was not run under RF with the
low-threshold switches. The top cell that drives ``en``, ``dchg`` and
``fast`` is not built, so the enable sequence of section 2 is a
requirement on it.
