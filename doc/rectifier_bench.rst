===============
Rectifier bench
===============

1. Bench
========

The bench drives the extracted ``rectifier`` (ten ``rectifier_stage`` cells,
R+C extraction by Magic through ``signoff``) at 900 MHz from a 50 Ω source,
holds ``dchg`` at 0 V and ``en`` at the supply, so that the gate reset
switches are open, and takes ``vb`` from the extracted ``bias`` cell,
whose replica sets it at each corner (Bias, section 1). The bias is fed
from the corner's supply, its current outputs are held at half the supply
and ``burst`` is low. The
comparator input network that the ribbon-tally architecture, section 7.1,
puts on ``out`` is not built yet, so the output carries only its own hold
capacitor. Each power runs for 240 RF cycles (266.7 ns). The time step is
capped at a fiftieth of the RF period, and the tolerances are
reltol = 1e-5, abstol = 1e-16, chgtol = 1e-18 and vntol = 1e-9. The output
rises by only about 100 µV in a run, and at ngspice's default vntol of
1 µV its curve carried solver errors of a few hundred nanovolts.

The pump nodes take microseconds to settle from the discharged state,
longer than a run, so each run starts warm. The hold nodes start
discharged, and each pump node starts at the level where M1's averaged
current into it equals M2's out of it, from the Rectifier and timing model
with the kit law of the corner and the extracted coupling. The levels are
written by ``make warm-start`` into ``benches/rectifier_warm_start.spice``,
which the deck includes. The deck picks the corner by the supply that the
sign-off header sets (1.80 V, 1.62 V and 1.98 V) and the power by a
parameter that it alters between its two runs, and it stops with an error
for any other. The gates start at their operating point at V_b, because
the model holds no gate offset. The levels at tt are 1.155 mV at -25 dBm
and 0.125 mV at -35 dBm.

The decks are ``benches/rectifier.sp`` (-25 dBm and -35 dBm) and
``benches/rectifier_convergence.sp`` (each power twice, the second time
with reltol, vntol and the maximum step halved). The rectifier bench saves the
output, the pump node and the gate of M2 of stages 1 and 10, and the
outputs of stages 1 and 9.

2. Measurement
==============

The output never ramps at a constant rate. As it rises, the biased devices
also conduct backwards, so the output follows a charging curve whose slope
falls from the first cycle on. The post script
(``ribbon_tally.measure.rectifier``) therefore averages the output over each
whole RF cycle, reads the run from cycle 24 (a tenth of it, past the step
that the start of RF leaves in the first cycle), and fits
a + S·(1 − e^(−λt))/λ. S is the slope at the start of charging and λ its
decay rate. The two halves of the span read must give the same S within
2 %, or the run gives no slope.

The pump DC of a stage, less the mean of its input and output, stays
constant once the pump has settled (Rectifier and timing model, section 2).
The post forms it for stages 1 and 10 and gives no slope when its mean over
the two halves of the span differs by more than 10 % of its level or 2 µV,
whichever is larger. Warm-started runs at tt move by 2 % to 5 %, and a run
from the discharged state would move by about 78 %.

The RF swing of each saved pump and gate node is the 900 MHz fundamental,
fitted by least squares beside a DC and a linear trend to the solver's own
samples over the span read. The gate share of a stage is the swing of M2's
gate over its pump's swing, and ``gate_share_pct`` is the least share of
stages 1 and 10 over both powers. A run that gives no slope still prints
its swings and shares, and prints which figures it could not measure, so a
row that reads a missing figure fails.

The convergence check reruns both powers at tt with reltol, vntol and the
maximum step halved, and fails when the slope moves by more than 2 %.

3. Results
==========

The figures below come from ``signoff run signoff/rssi.toml -j 6`` (post
logs under ``build/signoff/rssi/spec/rectifier/``) for the extracted
netlist of the present stage, with its low-threshold gate reset switches
(Rectifier, section 1), ``vb`` from the extracted bias with its fast
branch off, vntol at 1 nV and runs of 240
cycles. The rows marked as before the switches come from
``signoff run signoff/rssi.toml -j 6`` on the stage without them. The
earlier rows, with ``vb`` from a bench source at 0.25 V, are from the same
command before the bias was built, at the default vntol and with runs of
360 cycles.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_b
     - S at -25 dBm (V/s)
     - S at -35 dBm (V/s)
     - λ at -25 dBm (1/µs)
   * - tt
     - bias, 211.3 mV
     - 337.6
     - 31.33
     - 0.060
   * - ss_cold
     - bias, 367.9 mV
     - 235.5
     - 21.46
     - 0.033
   * - ff_hot
     - bias, 79.4 mV
     - 539.2
     - 50.39
     - 0.113
   * - tt, before the switches
     - bias, 211.4 mV
     - 336.4
     - 31.11
     - 0.060
   * - ss_cold, before the switches
     - bias, 368.0 mV
     - 235.3
     - 21.39
     - 0.032
   * - ff_hot, before the switches
     - bias, 79.6 mV
     - 537.4
     - 50.06
     - 0.110
   * - tt
     - 0.25 V
     - 893.9
     - 83.30
     - 0.176
   * - ss_cold
     - 0.25 V
     - 4.48
     - no slope
     -
   * - ff_hot
     - 0.25 V
     - no slope
     - no slope
     -

With V_b from the replica every corner settles at both powers, and the
slopes at -25 dBm lie within a factor of 2.3 of each other, where a fixed
0.25 V spread them over more than three decades. The local slope of
ln(S) is 0.238, 0.240 and 0.237 per dB at tt, ss_cold and ff_hot, so the
corners spread by 3.48 dB of input at -25 dBm (``make spread``, from the
same run), against 3.46 dB before the switches, well inside the 9 dB that
the trim of the ribbon-tally architecture, section 4.2, covers. The gate
share holds at 96.8 %, 97.2 % and 96.3 % at tt, ss_cold and ff_hot. The
present stage's rates lie within 0.4 % of those before the switches, since
its larger gate MIM on M2 makes up what the switches cost the gate share.

The convergence check on the present stage gives 0.05 % at -25 dBm and
0.002 % at -35 dBm (``signoff run signoff/rssi.toml -j 6``). Before the
switches, with ``vb`` from the bias, it gave 0.05 % at -25 dBm
(336.4 V/s against 336.6 V/s) and 0.17 % at -35 dBm (31.11 V/s against
31.17 V/s), and the centred pump levels move by
0.008 µV and 0.058 µV. These are the scatters at the settings of every RF
comparison that the benches make, all at tt, and both lie under the 2 %
bound. The post's two half-span fits, applied again to the same
waveforms, agree within 0.15 % in every run. An earlier run of the same
command with runs of 360 cycles at vntol 1 nV gave the same slopes within
0.03 %, and its halves agreed within 0.3 %. With ``vb`` at 0.25 V the same
check gave 0.11 % and 0.28 %. The earlier bench, started cold and read
from the first third, gave 0.44 % at -25 dBm.

At the default vntol, ``.ci/run`` on a clean clone gave 338.1 V/s at tt
and -25 dBm with λ = 0.099 per µs, and its run with reltol and the step halved
failed the settling rule, the halves giving 337.3 V/s and 330.4 V/s
(2.09 %). The two runs' outputs differed by up to 67 nV, as much as the
curvature that each half's fit reads, so the decay rate fitted in each half
and with it each half's initial slope followed the solver's error. Copies
of that run's deck with vntol at 1 nV, run outside the repository, moved
the slope by 0.5 % and λ by 40 %, and brought the halves of the tightened
run within 0.04 %.

The warm start raised the slopes. On the stage as first drawn it gave
670.0 V/s and 63.30 V/s at tt, against 507.8 V/s and 47.14 V/s started
cold, because the pump nodes had not settled within a cold run.

4. Second simulation and the gap to the schematic
=================================================

The architecture's starting measurement gives +760 V/s at tt, -25 dBm, for
a bare rectifier whose gates sit 0.25 V above their anodes. Under this
bench, warm-started with the levels of tt, the same bare circuit
(``benches/bare_rectifier.spice``, run by ``make compare-bare``) gives
S = 1197.6 V/s at -25 dBm and 107.6 V/s at -35 dBm over 240 cycles. At
the default vntol over 360 cycles it gave 1194.8 V/s and 107.2 V/s. The
rest of this section and its diagnostic runs used the default vntol, and
it compares with 1194.8 V/s.
Started cold the bare circuit gave 983.6 V/s, whose curve reaches 760 V/s
about 2.5 µs after RF starts, so the architecture's figure was read later
on the same curve. The schematic of
``rectifier_stage`` gives 7.6 % less than the bare circuit, because its
gate capacitors let each gate follow its anode only in part.

The stage was redrawn so that each gate capacitor sits against the device
that it drives. The capacitors are now 9.85 µm by 4.85 µm (100 fF, as
before) and span the stage's width. Each top plate, the gate side, reaches
its gate through about 2 µm of metal 4 and one via stack, and each
pseudo-resistor's drain sits level with its gate pad. The stage shrank from
924.65 µm² to 529.70 µm², and the rectifier from 9776.5 µm² to 5881.5 µm².
The coupling of the extracted stage moved as listed below, from
``signoff sim signoff/rssi.toml rectifier_coupling --corner tt``.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - First drawing
     - Redrawn
     - Schematic
   * - gate of M2 over the pump swing, stage 1 / 10 (%)
     - 90.76 / 90.85
     - 96.66 / 96.66
     - 98.2
   * - gate of M1 over the pump swing, stage 1 / 10 (%)
     - 4.60 / 9.38
     - 2.03 / 3.61
     - 0.78 / 1.86
   * - pump swing over the source EMF (%)
     - 86.9
     - 91.9
     - 97.7
   * - hold and pump node capacitance (fF)
     - 221.4 / 240.5
     - 217.3 / 228.7
     - 201.7 / 204.6

The extracted slope at tt is 19.1 % under the schematic's at -25 dBm and
18.2 % under it at -35 dBm, against the 15 % that the stage is to reach,
so this is a miss and stays on the pending list. The present stage, with
its gate reset switches and ``vb`` from the bias, gave 338.3 V/s and
31.32 V/s extracted against 420.3 V/s and 38.74 V/s on the schematic
(``signoff sim signoff/rssi.toml rectifier --schematic --corner tt``),
19.5 % and 19.1 % under it, before the switches became pfet_01v8_lvt. The
schematic was not run again with them, and the extracted rates moved by
0.2 % (337.6 V/s and 31.33 V/s). Diagnostic runs at tt,
-25 dBm, on edited copies of the netlists outside the repository, started
cold, locate the rest. Adding to the schematic only the parasitics that
Magic gives an isolated MIM of each size and the drawn devices' junction
areas costs 15.9 % (926.9 V/s to 779.7 V/s). Magic adds 8.8 fF of
plate-to-plate fringe to each 200 fF MIM, which the kit's model already
covers with its width correction (Layout primitives, section 10, shows the
same on the swept MIMs). Removing the extracted wiring capacitors restores
882.9 V/s, and removing the junction areas gives 758.8 V/s. So the
primitives as extracted account for about 16 % and the routing for about
8 %. Turning the coupling capacitor over, so that its bottom plate's
parasitic sits on ``rf``, gained only 1.6 % and was not taken.

The Rectifier and timing model, section 5, compares its slope with these
warm-started figures.

5. Cost
=======

The CPU time of one ngspice thread per simulated microsecond is listed
below. Each run also spends 4 s to 5 s loading models and finding its
operating point. The machine carried other simulations during these runs,
so the figures are good to about 20 %.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Run
     - -25 dBm (s/µs)
     - -35 dBm (s/µs)
   * - extracted, first drawing
     - earlier bench, started cold
     - 362
     - 260
   * - extracted, redrawn
     - earlier bench, started cold
     - 190
     - 149
   * - extracted, redrawn
     - this bench, ``vb`` at 0.25 V, ``signoff run signoff/rssi.toml -j 2``
     - 246
     - 157
   * - extracted, redrawn, with the bias
     - this bench, vntol at 1 nV, 360 cycles, ``signoff run signoff/rssi.toml -j 6``
     - 745
     - 498
   * - schematic
     - this bench
     - 41
     - 37

The convergence bench's four runs of 360 cycles took 298 s, 713 s, 189 s
and 469 s in a ``-j 6`` run, about 28 minutes together, which is near the
default 30-minute time-out of a run. On two shared cores the run passed
it, so its time-out is set to 60 minutes and its rows come first, which
starts it first. Runs of 240 cycles took 277 s, 743 s, 159 s and 398 s
with eight jobs on the machine, so the shorter run saves little: the
first 100 ns, where the RF starts, take most of the steps.

The first two rows come from ``signoff sim signoff/rssi.toml rectifier
--corner tt -j 1`` on each drawing, run one after the other. The first
drawing's extracted netlist held 3177 resistors, 2591 of them on vss, and
1289 capacitors. Runs of 100 ns at -25 dBm on edited copies of that
netlist, outside the repository, split its cost as listed below.

.. list-table::
   :header-rows: 1

   * - Edit of the first drawing's netlist
     - CPU (s/µs)
     - Slope change
   * - as extracted
     - 321
     -
   * - vss pieces merged into one node
     - 106
     - +0.22 %
   * - signal-net resistors merged
     - 212
     - +0.12 %
   * - all resistors removed
     - 49
     - +0.37 %
   * - capacitors to vss lumped per net, coupling kept
     - 375
     - −0.34 %
   * - all wiring capacitors dropped
     - 179
     - +72 %

The vss mesh took about two thirds of the time and the signal-net
resistors about a third. The capacitors cost little on their own, but they
are the only part whose removal changes the answer. Merging reduces the
cost per iteration, not the number of steps, which the RF step cap sets.
The vss resistors came from the block's p-tap ring, which Magic's
resistance extraction joined through the open substrate to every stage's
ring, so that vss reduced to a dense mesh. Wider vss straps would change
the resistors' values, not their count.

The redrawn rectifier therefore has an n-well band ring on ``vb`` just
inside its p-tap ring, which breaks those substrate links. Its extracted
netlist holds 1266 resistors, 710 of them on vss, and 1222 capacitors,
and it still shows every wire's resistance and capacitance. The remaining
vss resistors link neighbouring stage rings through the substrate. An
n-well wall between the stages would cut them to about 335, but it costs
about 0.7 µm a stage and saved about 2 % of the time in a 10 ns probe, so
it was not drawn. The band adds about 34 fF of well capacitance to ``vb``.

6. Gate offsets
===============

The gate of each stage's second device (node ``gd``) swings with about
0.96 of its pump's RF amplitude against ``vb``, and the gate of the first
(``gs``) with a few percent of its input's. Each gate reaches ``vb``
through a pseudo-resistor of two pfet_01v8 of 0.42 µm by 1 µm whose gates
sit on the diffusion between them, in an n-well on ``vb``. The gate's own
p+ diffusion in that well is a diode to ``vb`` that conducts when the gate
rises above ``vb``, while below it only the off current of one device
flows. The swing is therefore rectified into a DC current that pulls the
gate below ``vb`` until the pseudo-resistor's average current is zero.

The command bench ``gate_offset`` (``python3 -m
ribbon_tally.measure.gate_offset``) measures it. It runs the extracted
rectifier for 40 RF cycles at -25 dBm and -10 dBm, the top of the window,
and takes the fundamental of ``gd`` and ``gs`` less ``vb`` at stages 1 and
10 over the last 20 cycles. A DC sweep of the stage's pseudo-resistor
devices, with their drawn junction areas, gives the characteristic. The
pseudo-resistor's middle node cannot follow the RF (its conductance is
about 1e-14 S against 1e-5 S of its few femtofarads at 900 MHz), and the
kit's models are quasi-static, so the DC current is the cycle average of
the characteristic under the measured swing, and the offset is the level
where that average is zero. The bench prints the current into each gate
held at ``vb`` and the offset, with the worst of each as
``gate_current_fa`` and ``gate_offset_mv``. The stretch row
``rectifier_gate_offset`` prints the worst offset against -3 mV.

The figures of ``signoff sim signoff/rssi.toml gate_offset --corner C`` on
the extracted rectifier are listed below for ``gd`` of stage 1, on the stage
as drawn before its gate reset switches. Stage 10 lies within 0.5 mV. The
Rectifier document, section 4, gives those of the present stage, whose
switch shares the gate's diffusion and cuts the rectified current by about
40 %, and follows the gate through a sequence of bursts.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing at -25 / -10 dBm (mV)
     - Current into the gate at -25 / -10 dBm (fA)
     - Offset at -25 / -10 dBm (mV)
     - Worst ``gs`` offset (mV)
   * - tt
     - 31.5 / 177.3
     - −0.124 / −15.8
     - −6.82 / −118.0
     - −0.26
   * - ss_cold
     - 32.0 / 179.7
     - −5.4e-6 / −1.5e-3
     - −8.82 / −130.2
     - −0.22
   * - ff_hot
     - 31.0 / 174.2
     - −39.8 / −3343
     - −5.59 / −107.7
     - −0.29

The offsets are steady values. The
pseudo-resistor's small-signal resistance is 61 TΩ at tt, 2e18 Ω at
ss_cold and 151 GΩ at ff_hot, so with about 115 fF on the gate the offset
builds over 7 s, 2e5 s and 17 ms. Within one 1 ms burst from ``vb`` the
gate of stage 1 moves by −0.08 mV at tt and -10 dBm, and by −0.27 mV at
-25 dBm and −15.7 mV at -10 dBm at ff_hot. With RF on 10 % of the time at
-10 dBm the gate settles at −34 mV, −50 mV and −25 mV at tt, ss_cold and
ff_hot. These burst and duty figures come from the study runs of the first
drawing, whose gate swing was 12 % smaller; the redrawn stage's larger
swing makes them somewhat larger.

Two transient runs of the pseudo-resistor alone check the calculation,
driven at 10 kHz through 1 fF, where the device is still quasi-static and
the small capacitor shortens the settling without changing the offset. A
swing of 27.6 mV settles at −5.269 mV against −5.262 mV calculated, and a
swing of 156.5 mV at −99.26 mV against −99.57 mV. At 900 MHz through the
kit's 100 fF MIM at ff_hot, with a swing of 157.3 mV, the gate drifts at
−23.94 V/s against −23.74 V/s from the calculated 2.37 pA. These runs were
made outside the repository and are not repeated by the bench.

A pseudo-resistor whose current is odd in its voltage removes the
rectification. ``balanced_pseudo_resistor`` (Layout primitives, section 2)
puts the present one in parallel with its mirror image, each half in an
n-well ring of its own tied to its own end. Its rectified current is zero by
construction, and a one-sigma threshold mismatch of 9 mV in one half leaves
at most 0.17 mV. The well tied to the gate leaks into the substrate,
though, 9.8e-17 A at tt and 2.9e-13 A at ff_hot in the kit's n-well diode
model, and holds the gate below ``vb``. Its residual offsets on ``gd`` are
listed below.

.. list-table::
   :header-rows: 1

   * - ``gd``, balanced
     - tt (mV)
     - ss_cold (mV)
     - ff_hot (mV)
   * - no RF
     - −3.0
     - −0.11
     - −20.7
   * - -25 dBm
     - −2.56
     - −0.09
     - −18.7
   * - -10 dBm
     - −0.18
     - 0.00
     - −1.85

At ff_hot the leak times the time constant over the gate capacitance costs
about 2.5 mV for each millisecond of time constant, so a long time
constant and a gate held within a few mV of ``vb`` cannot both hold there.
The well would also add 3 fF to 10 fF to ``gd`` and cost 2.5 to 8 points of
gate share, and about 23 µm² a stage. The stage therefore keeps the present
pseudo-resistor, and the choice stays on the pending list. An n-well tied
to the middle node was also tried and gave larger offsets (−10.5 mV and
−100.7 mV at tt), since its well capacitance pins the middle node.

The bench's characteristic copies the drawn diffusion areas of the
pseudo-resistor by hand and must follow any change to its layout. With
ngspice's default gmin of 1e-12 S on every junction, the 27.6 mV run
settles at −7.46 mV instead of −5.27 mV, because the gates are then held at
about 1 TΩ. The characteristic deck runs at a gmin of 1e-30.

7. Not run
==========

The comparator load on ``out``, mismatch samples, powers other than -25 dBm
and -35 dBm for the slope, the convergence check at ss_cold and ff_hot, and
the balanced pseudo-resistor inside the stage were not run. The gate-offset
and small-signal coupling benches still hold ``vb`` at 0.25 V from a bench
source. The gate offsets hold no
mismatch, and the swing runs of the gate-offset bench start discharged.
