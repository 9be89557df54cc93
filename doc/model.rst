============================
Rectifier and timing model
============================

1. Design
=========

The model predicts the toggle count N of ``rssi`` in a 1 ms burst from the
input power, so that the conformance window, V_b, V_trip and the dead time
can be chosen before the comparator and the bias are sized. It has four
layers, each in ``ribbon_tally/model/``.

.. list-table:: Layers of the model
   :header-rows: 1

   * - Module
     - Content
   * - ``equations``
     - The paper's equations 3 to 6 and their sinusoidal counterparts in
       sympy, the doubler stage to second order, and the temperature terms.
   * - ``characterise``
     - Runs of the kit that fit the device law of nfet_01v8_lvt at nine
       conditions, check its cycle average against the kit's own at the
       1 nA gate and over gate offsets, and measure the coupling of the
       drawn stage, its MIM plates at each passive section and the
       reference resistor.
   * - ``ladder``
     - The ten drawn stages as a network of averaged devices and capacitors,
       charging from the discharged state or from given pump levels.
   * - ``timing``, ``window``, ``study``
     - The comparator seen from the rectifier output, the integer count with
       or without a pump reset, the one-point trim, the conformance error
       and the window study.

``make model`` first runs the kit's averaged stage over gate offsets and
reads the stage's MIM plates (section 3), which takes about a minute on
three cores. It then runs the comparison of section 5 and the study of
section 6 from the committed device law and that table. It writes
``build/model/kit_bias.toml``, ``build/model/compare.txt`` and
``build/model/window.txt``, and regenerates the tables of section 6. The
whole run takes about 30 minutes on three cores, and it fails when the
comparison misses its limit. ``make model-kit`` refits the device law
(about nine minutes), and ``make model-coupling`` records the coupling of
the extracted rectifier from the ``rectifier_coupling`` bench. Every figure
below comes from one of these three runs unless it names another.

2. Equations
============

The paper (A ±0.5 dB, 6 nW RSSI Circuit With RF Power-to-Digital Conversion
Technique, section III-A) replaces the sinusoid by a square wave of
amplitude k·V_A. Its equation 3, I_O = (I_ST/2)(e^(kV_A/ηV_t) − 1), drops the
factor 1 − e^(−kV_A/V_t) of the exact square-wave integral, which is only
valid for kV_A ≫ V_t, and its equation 4 then expands for kV_A ≪ ηV_t. The
linear term that gives A = ln(10)/20 per dB comes from that step. Kept whole,
the square wave also rectifies as V_A² at small signal.

For the sinusoid the cycle mean of exp(u·cos ωt) is I0(u), so every term of
the weak-inversion current averages to a modified Bessel function. For a
diode-connected device or a gate held V_b above its anode, the rectified
current grows as V_A² at small signal, and the slope of ln N is ln(10)/10
per dB. It rises above that as V_A approaches ηV_t.

The project's stage floats its pump node, so the pump DC settles where the
two devices carry equal averaged currents. With the law
I = I0·e^(g·V_G)·[e^(−s·V_S + d·V_D) − e^(−s·V_D + d·V_S)] referred to the
bulk, the second-order results for a pump swing a are listed below. Here k2
is the share of the pump swing on the gate of M2 and k1 the share that leaks
onto the gate of M1.

.. list-table:: Doubler stage to second order in a
   :header-rows: 1

   * - Quantity
     - Expression
   * - pump DC above the input
     - (a²/4)·(s − d − g(k1 + k2)) + (V_o − V_i)/2
   * - stage current
     - I0·e^(g·V_b)·e^((g − s + d)·V_i)·(s + d)·[g(k2 − k1)·a²/4 − (V_o − V_i)/2]
   * - open-circuit voltage of a stage
     - g·(k2 − k1)·a²/2

In textbook terms (g = 1/nV_t, s = 1/V_t, d = 0) the stage current at zero
output is I0·e^(V_b/nV_t)·(a/V_t)²·(k2 − k1)/(4n), and the open-circuit
voltage a²(k2 − k1)/(2nV_t). The stage therefore depends on the gate share
as k2 − k1, not as the (k/n − 1/2) of a single device between fixed nodes.

With V_b taken from a replica that carries the PTAT reference current, the
threshold drops out and the rectified current goes as I_ref/V_t². Since I_ref
grows as T over the resistor, the rate falls only as 1/T at a fixed
resistor, where a fixed V_b would move it by decades.

3. Device law from the kit
==========================

``characterise`` sweeps a 4 µm / 0.15 µm nfet_01v8_lvt in DC with source and
drain between -80 mV and 80 mV and the gate from 0.1 V below to 0.15 V above
the gate at which it carries 1 nA, and fits g, s, d and I0 at each of nine
conditions (tt, ss and ff at -40 °C, 27 °C and 85 °C). The fitted slope
factor 1/(g·V_t) lies between 1.54 and 1.59, and the source factor s·V_t
between 0.79 and 0.80, well below the textbook 1. The fit leaves 1.7 % to
5.8 % RMS on the forward current.

The fit is then checked where it matters. Sixteen copies of the kit device,
each offset by the RF swing at one phase, give the kit's own cycle average
of a doubler stage (M2's gate at 0.95 of the swing, M1's at 0.03) with its
pump DC solved by the operating point. Over pump swings from 2 mV to 181 mV
the kit's stage current lies within 0.94 to 1.07 of the law's at every
condition. Above that the law overstates the kit, most on the cold
conditions, where the kit gives 0.74 of the law at 256 mV and 0.14 at
400 mV. The model multiplies the law by this ratio, interpolated
in the swing, so that at the check's gate shares its averaged stage equals
the kit's at zero output. A swing outside the table is refused.

That check is made at the 1 nA gate, while the replica puts V_b between
72 mV below and 71 mV above it over the window study's replica currents and
conditions. ``make model`` therefore repeats the kit's cycle average at nine
gate offsets, from 80 mV below the 1 nA gate to 80 mV above it in steps of
20 mV, at every swing and condition, all stages of a condition in one
operating point. It writes the kit-to-law ratio of the stage current and
the kit's pump DC less the law's as the bias table. The table's row at the
1 nA gate must repeat the kit law's own check within 0.2 %, or it is
refused. The ladder reads the ratio and the pump shift at its own V_b and
swing, and a gate outside the table is refused.

Two things follow from the table. Below the 1 nA gate the law's e^(g·V_b)
overstates the kit's stage, most at cold, where the fit is weakest. The
kit's pump DC also lies above the law's at the swings of the window, which
the model had not used. Both are listed below at the rectifier bench's V_b
and pump swings, the ratio taken relative to that at the 1 nA gate.

.. list-table:: Kit against the law at the rectifier bench's V_b
   :header-rows: 1

   * - Corner
     - V_b below the 1 nA gate
     - Current ratio, -25 dBm
     - Current ratio, -35 dBm
     - Pump shift, -25 dBm
     - Pump shift, -35 dBm
   * - tt
     - 39 mV
     - 0.985
     - 0.983
     - 85.8 µV
     - 10.6 µV
   * - ss_cold
     - 52 mV
     - 0.955
     - 0.950
     - 152.6 µV
     - 19.0 µV
   * - ff_hot
     - 14 mV
     - 0.997
     - 0.996
     - 37.2 µV
     - 5.3 µV

The same run sweeps the diode-connected replica, a 4 µm / 0.15 µm
nfet_01v8_lvt, from 0.05 nA to 20 nA at each condition, and the model reads
V_b from that sweep rather than from the law, whose drain term was fitted
only within 80 mV of the source. It also measures the drawn rectifier's
small-signal coupling at 900 MHz on the schematic, and the
``rectifier_coupling`` bench measures it on the extracted netlist. The
coupling is listed below (tt, 27 °C).

.. list-table:: Coupling of the rectifier stage
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - pump swing over the source EMF
     - 0.977
     - 0.921 (stage 1), 0.916 (stage 10)
   * - gate of M2 over the pump swing, k2
     - 0.986
     - 0.964 (stage 1), 0.971 (stage 10)
   * - gate of M1 over the pump swing, k1
     - 0.013
     - 0.009 (stage 1), 0.036 (stage 10)
   * - hold node capacitance
     - 201.7 fF
     - 217.2 fF
   * - pump node capacitance
     - 204.7 fF
     - 229.4 fF

The figures are those of the present stage, with its gate reset switches
and its 130 fF gate MIM on M2, as ``make model-kit`` and
``make model-coupling`` recorded them. The stage that the study of section 6
used, before the switches, gave 0.982 for k2 on the schematic and 0.919,
0.967, 0.020, 217.3 fF and 228.7 fF extracted. Before the gate capacitors
were redrawn against their devices the extracted figures were 0.870, 0.908,
0.070, 221.4 fF and 240.5 fF. The sign-off run of
``signoff/rssi.toml`` prints the first stage's k2 at every corner as the
stretch row ``rectifier_gate_share_ac``, a second simulation of the gating
row ``rectifier_gate_share`` of the rectifier bench.
``signoff run signoff/rssi.toml -j 6`` gives 97.1 % at tt, 97.0 % at
ss_cold and 96.7 % at ff_hot with the low-threshold reset switches.

As a hand check, the pump share equals the coupling MIM over the pump
node's capacitance, 200 fF / 204.6 fF = 0.978 on the schematic against 0.977
measured, and the hold node's 201.7 fF is the 200 fF hold MIM with the
devices' junctions.

The coupling is measured at tt only, while the kit's cap_mim_m3_1 takes its
area density and its edge term from the passive section, high at ss_cold
and low at ff_hot (ribbon-tally architecture, section 8). ``make model``
reads the stage's plates in each section with a small-signal run of the kit
device, listed below.

.. list-table:: MIM plates of the stage by passive section
   :header-rows: 1

   * - Section
     - Coupling and hold plates, 9.85 µm × 9.85 µm
     - Gate plate, 9.85 µm × 4.85 µm
   * - tt
     - 200.00 fF
     - 100.00 fF
   * - hh
     - 227.26 fF
     - 114.70 fF
   * - ll
     - 174.63 fF
     - 86.48 fF

The model moves the coupling onto a section's plates through the pump
node's divider. The coupling plate adds to the pump node's capacitance to
``rf``, the hold plate to the hold node, and the gate plate to its share
against the rest of the gate node, which also sets the leak onto M1's gate.
The wiring, the junctions and the pin's own share keep their typical
values. For the benched layout, the present stage, this gives the figures
below (the mean of stages 1 and 10), and it puts k2 at 97.2 % at ss_cold
and 96.3 % at ff_hot, where the sign-off simulation gives 97.3 % and
96.7 % for stage 1.

.. list-table:: Extracted coupling of the benched layout on each corner's plates
   :header-rows: 1

   * - Corner
     - Pump share
     - k2
     - k1
     - Hold node
     - Pump node
   * - tt
     - 0.918
     - 0.968
     - 0.023
     - 217.2 fF
     - 229.4 fF
   * - ss_cold
     - 0.927
     - 0.972
     - 0.020
     - 244.5 fF
     - 256.6 fF
   * - ff_hot
     - 0.908
     - 0.963
     - 0.026
     - 191.9 fF
     - 204.0 fF

ngspice gives the kit's res_xhigh_po no temperature drift, because the
model card's tc1 and tc2 do not act on a resistor whose value is an
expression. 100 µm of the 0.35 µm resistor reads 737.4 kΩ, 848.0 kΩ and
626.8 kΩ in the kit's tt, hh and ll sections, the same at -40 °C, 27 °C and
85 °C. The model follows ngspice, since the benches do, and section 8 shows
the chosen design with the card's drift as well.

4. Ladder, comparator and count
===============================

The ladder holds the pump DC and output of each of the ten stages as
states. Each gate follows its coupled node's DC with its share, and the last
hold node carries the comparator's coupling network, taken as 48 fF (a 1 pF
coupling capacitor in series with 50 fF at the first stage, which passes
0.95 of the output to the input). From the discharged state the output
follows a charging curve whose slope falls as the last stage approaches its
own open-circuit voltage, long before the ladder's.

Each stage carries the kit's current ratio and pump shift at the ladder's
V_b and swing (section 3). The law sees each pump node lower by the shift,
and with it the gate of M2, which rides on its pump through the gate
plate, since the kit's check was made with that gate tied to its pump. The
stage then settles at the kit's pump DC and carries the kit's current, and
a unit test holds both within 1 % at the check's gate shares. Each
condition takes the coupling on the plates of its passive section, the slow
process with the high section and the fast one with the low section, as
the locked corners pair them.

Each gate follows its node from where its bias was set. In the window study
that is the discharged state. The rectifier bench instead sets its pump
nodes by ``.ic`` while its operating point holds the gates at V_b, and the
comparison of section 5 starts the ladder in the same way.

The comparator is seen from the rectifier output. Its input high-pass has
τ = 10 ms, the least that the ribbon-tally architecture, section 4.2, allows.
The first trip of a burst comes through the standby pole of the first
stage, 5.5 µs at tt, which scales inversely with the reference current. Every
later cycle trips when the high-passed output has risen by V_trip, and then
loses the dead time. The baseline that the sawtooth leaves on the coupling
capacitor is carried from cycle to cycle, and N is the integer count of
trips that fall in the burst. For a ramp through the high-pass the charge
time is the root of S·τ·(1 − e^(−t/τ)) = V_trip, and for a constant period
the count is 1 + floor((1 ms − t1)/t_toggle), both of which the unit tests
check.

With the pump reset of the starting sizing, every cycle after the first
charges from the discharged state along the same curve. Without it, each
discharge empties the hold nodes but not the pump nodes. The first cycle is
then discharged at the first toggle, the pump nodes drain through the dead
time with the outputs held at zero, and the next cycle charges from what is
left until its output reaches V_trip. The model runs these cycles one by
one until their charge time moves by less than 10⁻⁴ from one cycle to the
next, and the last serves every later cycle, with the baseline carried
through them all. A unit test runs a whole burst cycle by cycle against
this count.

The reference current is PTAT over the resistor, so at each condition it is
the typical current times n·T/(n·T)_tt times R_tt/R. The dead time is the
value at tt times 1 + 0.15 for each of a slow process or a cold temperature
and 1 − 0.15 for each of a fast process or a hot one, so that it spans
±30 % over the conditions with the slow and cold ones slowest. The noise
floor of V_trip is 1.3 mV at the first stage at 27 °C (six times its RMS
noise, ribbon-tally architecture, section 4.2), scaled as √T and referred to
the output.

The trim code t[4:0] scales V_trip by a fixed ratio per code about code 16.
The datasheet line α·P + β is fitted to ln N at tt on code 16 at the five
powers of the window. At every other condition the code whose count at the
window centre lies closest to the line is chosen, and a search that ends on
code 0 or 31 fails. The search halves the codes, since the count falls as
the code rises, and a unit test holds it to the search over every code. The
error of a condition is the largest distance of ln N from the line over the
five powers, divided by α.

The trim range is sized from the benches, not from the model. With tt on
code 16 and two codes to spare at each end, the trim must reach the rates of
the other locked corners, which the rectifier bench measures at 235.3/336.4
of tt at ss_cold and 537.4/336.4 at ff_hot at -25 dBm (Rectifier bench,
section 3), 3.46 dB of input from the rectifier alone. One code moves ln N
by the log of the ratio, so ss_cold must sit at or above code 2 and ff_hot
at or below code 29. The least ratio on a 0.001 grid that allows this is
1.037 per code.

A candidate breaks a rule when its trim ratio falls short of that, when a
count at the bottom is below eight, when V_trip at code 31 exceeds 0.15 of
the ladder's open-circuit voltage at the bottom at any condition, or when
V_trip at code 0 lies below the noise floor.

5. Comparison with the rectifier bench
======================================

The model is run at the rectifier bench's conditions at each locked corner.
It takes V_b from the extracted bias as the bench read it, the corner's
device law and bias table, and the extracted coupling of the benched layout
on the corner's plates. Its pump nodes start at the levels of the committed
warm start (Rectifier bench, section 1) with the gates of M2 at V_b there,
and its outputs start discharged. Its output over 240 RF cycles is fitted
exactly as the bench fits its run, from cycle 24. The comparison fails
when the model lies more than 10 % from the bench at either power at any
locked corner. The results (``make model``, ``build/model/compare.txt``)
are listed below against the bench figures of the rectifier bench report,
section 3, from ``signoff run signoff/rssi.toml -j 5`` on the present stage
with its gate reset switches. The same comparison against the stage before
the switches, as the mend was made, gave +3.0 %, +3.2 % and +2.8 % at
-25 dBm and +4.3 %, +4.1 % and +4.0 % at -35 dBm.

.. list-table:: Initial slope S, model against bench, V_b from the extracted bias, 240 cycles
   :header-rows: 1

   * - Corner
     - V_b
     - Bench, -25 dBm (V/s)
     - Model, -25 dBm (V/s)
     - Difference
     - Bench, -35 dBm (V/s)
     - Model, -35 dBm (V/s)
     - Difference
   * - tt
     - 211.4 mV
     - 338.3
     - 346.6
     - +2.4 %
     - 31.32
     - 32.46
     - +3.6 %
   * - ss_cold
     - 368.0 mV
     - 236.4
     - 242.9
     - +2.7 %
     - 21.48
     - 22.26
     - +3.7 %
   * - ff_hot
     - 79.6 mV
     - 541.1
     - 552.6
     - +2.1 %
     - 50.43
     - 52.10
     - +3.3 %

The comparison was not run again after the reset switches became
pfet_01v8_lvt and the bias gained its fast branch. The bench's slopes then
moved by 0.5 % or less (Rectifier bench, section 3), and the recorded
coupling was measured again on the new stage. The model holds all six
figures within 10 %. Its slope of ln S against
power lies within 0.6 % of the bench's at every corner, and it puts the
ff_hot rate at 2.275 times the ss_cold rate at -25 dBm, against 2.289 on
the bench, which differ by 0.03 dB of input. The bench's earlier runs with
V_b at 0.25 V from a source (360 cycles at ngspice's default vntol) are
printed beside these and not judged. The model lies 3.1 % and 3.9 % above
them on the extracted netlist and 4.3 % and 5.6 % above them on the
schematic.

Before the mend the model read 9.1 % high at tt, 26.5 % high at ss_cold and
3.7 % low at ff_hot at -25 dBm, and spread the corners by 2.3 dB where the
bench spreads them by 3.46 dB. The comparison also prints the model as each
part of the mend is added, and the differences from the present bench are
listed below.

.. list-table:: The model's difference from the bench as the mend is added, -25 dBm and -35 dBm
   :header-rows: 1

   * - Step
     - tt
     - ss_cold
     - ff_hot
   * - typical plates, the kit's ratio at the 1 nA gate, pumps at the law's level
     - +9.0 %, +8.1 %
     - +26.6 %, +24.0 %
     - -3.9 %, -4.2 %
   * - with each corner's MIM plates
     - +9.0 %, +8.1 %
     - +15.6 %, +13.1 %
     - +5.4 %, +5.2 %
   * - and the kit's ratio at V_b
     - +7.4 %, +6.2 %
     - +10.4 %, +7.4 %
     - +5.1 %, +4.8 %
   * - and the kit's pump DC, pumps at their level
     - +7.4 %, +6.2 %
     - +10.4 %, +7.4 %
     - +5.1 %, +4.8 %
   * - and the bench's start
     - +2.4 %, +3.6 %
     - +2.7 %, +3.7 %
     - +2.1 %, +3.3 %

Three causes came out of kit runs, and none of them is fitted to the bench.
The largest is the MIM corner. The model held the typical plates at every
corner, while the kit's high section makes the plates 13.6 % larger at
ss_cold and its low section 12.7 % smaller at ff_hot. The larger hold node
outweighs the larger pump share, so the plates alone slow ss_cold's rate by
8.6 % and speed ff_hot's by 9.6 % at -25 dBm. The second is the law below
the 1 nA gate, which overstates the kit by 4.5 % at ss_cold, where the
bench's V_b lies 52 mV below that gate (section 3). The third is the
bench's start. The warm start put the pump nodes at the law's level, below
the kit's pump DC, and the bench's operating point holds the gates of M2 at
V_b there rather than risen with their pumps. The bench's output therefore
charges while its pumps are still rising, and the model started the same
way loses another 0.9 % to 6.6 % of its rate. Started at their own level,
the kit's pump DC leaves the model's slope unchanged.

What remains, 2.1 % to 3.7 %, is about the same at every corner and with
V_b at 0.25 V, so it does not come from the corners. Its cause was not
found. It is kept and lies under the limit.

The model predicts from the coupling alone that extraction costs 19.7 % of
the rate at -25 dBm (a²·(k2 − k1)/C falls from 0.954·0.969/201.7 fF to
0.845·0.946/217.3 fF with the stage 1 figures), against the 19.1 % that the
bench measures between its schematic and extracted runs with V_b at 0.25 V.
Both slopes of ln S sit near the sinusoid's small-signal ln(10)/10 =
0.2303 per dB, twice the paper's square-wave A = 0.1151 per dB.

6. Window study
===============

The study (``make model``) evaluates 8874 candidates with the pump reset.
They are 20 dB windows with bottoms from -36 dBm to -26 dBm and 26 dB
windows from -38 dBm to -30 dBm, each over the replica current at tt,
V_trip at code 16 from 2.5 mV to 4 mV, the dead time at tt and three trim
ratios. The ratios are 1.037 per code, the least that covers the benches'
corner spread (section 4), 1.045, and 1.055, which spans about 6 dB over the
32 codes, the range that the ribbon-tally architecture, section 4.2, plans
once the comparator adds its own spread. Each candidate is judged at all
nine conditions.

Without a pump reset every count runs the ladder cycle by cycle until the
cycles settle, so the two ways are also compared over a smaller grid of
486 candidates each. It holds the 20 dB windows with bottoms from -34 dBm to
-26 dBm, replica currents of 0.5 nA, 1 nA and 2 nA, V_trip of 2.75 mV, 3 mV
and 3.5 mV, dead times from 50 ns to 300 ns and the trim ratio of 1.037.

The best candidate of each window is listed in the tables below, which
``make model`` writes.

.. include:: model_tables.rst

7. Choice
=========

The rectifier carries its pump charge from cycle to cycle, since carrying
it gives the smaller worst error (section 8), and it has no pump reset.
The window is -30 dBm to -10 dBm. Over the smaller grid of section 6 the
best design with the charge carried holds the model's error to 0.78 dB at
its worst condition (tt_cold), with 0.5 nA, V_trip of 3 mV at code 16, a
dead time of 100 ns at tt and 1.037 per code. The full grid was run only
with the pump reset, and the rest of this section describes that run. There
the best window is -29 dBm to -9 dBm, with 0.91 dB at ff_cold and no rule
broken. Its neighbour at -30 dBm also holds 0.91 dB, so the choice does not
rest on one grid point, while the one at -28 dBm gives 1.15 dB. No window with its
bottom at or below -31 dBm holds 1 dB without breaking a rule. Lower down,
the ladder's open-circuit voltage at the bottom is too small for a V_trip
that stays both under 0.15 of it at code 31 and above the noise floor at
code 0, and the bottom of the line bends down. From -28 dBm up, the
exponential growth at the top outruns the dead-time compression.

The mend moved the choice. With the reset, the window rose by 1 dB from
-30 dBm to -10 dBm, V_trip at code 16 rose from 2.5 mV to 3.5 mV, and the
trim ratio rose from 1.03 to 1.045 per code, and the datasheet slope is
α = 0.2924 per dB. With the charge carried the window stays at -30 dBm to
-10 dBm and V_trip rises to 3 mV. The replica current of 0.5 nA and the
dead time of 100 ns at tt stay either way.

The trim is sized from the benches. At 1.045 per code the benched corners
would sit on code 7.9 (ss_cold) and code 26.6 (ff_hot), inside codes 2 to
29, and the 32 codes take V_trip from 1.73 mV to 6.77 mV, 4.7 dB of input at
α. The conditions of the model use codes 9 to 24. The least covering ratio,
1.037, gives 0.99 dB with no rule broken. The 6 dB that the architecture
plans, at 1.055 per code, gives 0.95 dB but breaks both bounds at the three
hot conditions, V_trip at code 0 falling below the noise floor and V_trip
at code 31 rising above 0.15 of the open-circuit voltage at the bottom.
With this V_trip the trim alone therefore cannot also take the comparator's
own spread, and part of the intercept would then be trimmed elsewhere, as
the ribbon-tally architecture, section 4.2, provides.

The dead time is the design value that shapes the top. At the chosen design
it must lie between about 90 ns and 128 ns at tt (0.91 dB at 100 ns,
1.14 dB at 75 ns and 1.07 dB at 150 ns, interpolated between the sweep's
points), where 85 ns to 120 ns was allowed before. The study spreads it by
±30 % over the conditions with the slow and cold ones slowest, as a delay
set by the bias current is. The same design with the spread reversed fails
at ss_cold, so the comparator's dead time must keep that order.

The starting sizing is listed below.

.. list-table:: Starting sizing from the model
   :header-rows: 1

   * - Item
     - Value
   * - window
     - -30 dBm to -10 dBm, five powers 5 dB apart
   * - rectifying devices, coupling and hold MIMs
     - nfet_01v8_lvt 4 µm / 0.15 µm and 200 fF, as drawn
   * - gate share k2 after extraction
     - 0.95 or more
   * - pump reset
     - none, the pump charge is carried from cycle to cycle (section 8)
   * - replica and V_b
     - nfet_01v8_lvt 4 µm / 0.15 µm, diode-connected, 0.5 nA at tt (PTAT),
       V_b = 0.211 V at tt, 0.368 V at ss_cold and 0.078 V at ff_hot
   * - V_trip at code 16, at the rectifier output
     - 3 mV (2.85 mV at the first stage)
   * - trim
     - 32 codes, V_trip times 1.037 per code, the least that covers the
       benches' corner spread
   * - dead time at tt
     - 100 ns, longest at slow and cold corners, within ±30 %
   * - input high-pass τ
     - 10 ms or more at every corner
   * - comparator coupling network on ``out``
     - 48 fF, passing 0.95 of the output

The figures of this paragraph come from the full-grid design with the
reset. Time to the first toggle at -25 dBm is 18 µs to 23 µs at every condition,
far inside the 1000 µs of the sensitivity row. At -38 dBm it is 1992 µs at
tt, at least 1430 µs at every condition and beyond the burst at ff_hot, so
the stretch sensitivity row at -38 dBm fails in the model, mostly because
V_trip rose.

8. Findings
===========

The runs above give six findings for the plan.

Carrying the pump charge gives a smaller worst error than resetting it.
Over the smaller grid of section 6, the best design with the pump reset
holds 0.91 dB at ff_cold, and the best with the pump charge carried holds
0.78 dB at tt_cold. Both take the window -30 dBm to -10 dBm with 0.5 nA,
100 ns and 1.037 per code, the first with V_trip at 2.75 mV and the second
at 3 mV. The margin holds only for a design sized without the reset. The
chosen design of section 7, sized with it, gives 1.14 dB at ff_cold when
the charge is carried, and at the window -29 dBm to -9 dBm the two ways
trade places (0.98 dB with the reset, 1.06 dB carried). The rectifier is
therefore drawn without a pump reset, which also keeps two devices and
their junctions off each pump node, and a whole-burst baseband run is to
confirm the choice before the layout freezes. The charge left on the pump nodes shortens the eighth
cycle to 0.64 to 0.80 of the first (the charge-time table of section 6),
and the model now counts it in full, so that bend is inside both figures.

The committed warm start lies below the mended model's pump levels. The
model's levels, with each gate risen with its pump as the deck intends, and
the written levels are listed below for stage 1 (``make model``,
``build/model/compare.txt``). The present layout's column is what
``make warm-start`` would write from the present coupling.

.. list-table:: Stage 1 pump level of the warm start, deck against the mended model
   :header-rows: 1

   * - Corner, power
     - Deck
     - Model, benched layout
     - Model, present layout
     - Model with the gates held at V_b, benched layout
   * - tt, -25 dBm
     - 1.1552 mV
     - 1.2422 mV (+7.5 %)
     - 1.2357 mV (+7.0 %)
     - 1.3298 mV (+15.1 %)
   * - tt, -35 dBm
     - 0.1247 mV
     - 0.1354 mV (+8.6 %)
     - 0.1346 mV (+7.9 %)
     - 0.1364 mV (+9.4 %)
   * - ss_cold, -25 dBm
     - 1.4011 mV
     - 1.5710 mV (+12.1 %)
     - 1.5645 mV (+11.7 %)
     - 1.7527 mV (+25.1 %)
   * - ss_cold, -35 dBm
     - 0.1582 mV
     - 0.1795 mV (+13.5 %)
     - 0.1786 mV (+12.9 %)
     - 0.1818 mV (+14.9 %)
   * - ff_hot, -25 dBm
     - 0.9527 mV
     - 0.9759 mV (+2.4 %)
     - 0.9698 mV (+1.8 %)
     - 1.0226 mV (+7.3 %)
   * - ff_hot, -35 dBm
     - 0.1006 mV
     - 0.1043 mV (+3.6 %)
     - 0.1036 mV (+2.9 %)
     - 0.1048 mV (+4.2 %)

The bench's operating point holds each gate at V_b under its pump's
``.ic``, so even at the model's levels its pumps would start below the
level at which they hold with the gates there, the last column. A bench run
that starts at the settled state needs the gates' own ``.ic`` at
V_b + k2 times the pump level as well.

The extracted coupling costs the chosen design its margin. With the
coupling of the present extracted layout on each condition's plates, the
design gives 1.11 dB at ff_cold and breaks three rules, the first being
V_trip at code 31 at 0.167 of the open-circuit voltage at the bottom at
tt_hot. The extracted pump swing, 0.92 of the EMF against 0.98 on the
schematic, lowers the open-circuit voltage at the bottom of the window.

The dead time must be longest at the slow and cold corners. Reversed, the
chosen design gives 1.78 dB at ss_cold.

ngspice leaves out the resistor's temperature drift. With the drift of the
kit's model card the chosen design gives 1.02 dB at ff_cold, just over the
limit, with trim codes 7 to 26. The benches will not see this, since they
run ngspice.

The 26 dB stretch row is out of reach in the model. Its best window
(-34 dBm to -8 dBm) gives 1.12 dB with rules broken, against the row's
0.5 dB.

9. Not run
==========

The study uses the schematic coupling of the stage before its gate reset
switches (k2 = 0.982), and was not rerun with the present stage's 0.986.
With the present coupling the chosen full-grid design gives 0.92 dB at
ff_cold, against the 0.91 dB of section 7 (a unit test of the model).
It uses the extracted coupling only as a variant (section 8). No study was run on the extracted coupling. The
extracted coupling at ss_cold and ff_hot was not measured. The model moves
the tt figures onto each corner's plates (section 3), and the
``rectifier_coupling`` bench at those corners would check the pump share
and the node capacitances that way. The 2.1 % to 3.7 % that the model still
lies above the bench at every corner was not traced. The warm start was not
rewritten, and the bench was not rerun from the model's levels.

The two ways of handling the pump charge were compared over the smaller
grid only. The pump state at the end of a carried cycle is taken where the
output reaches V_trip, without the few percent that the high-pass baseline
adds, and the gates' slow pull back to V_b through their pseudo-resistors
during a burst is not in the model. The dead-time spread, the standby pole,
τ, the noise floor and the comparator's coupling network are the plan's
values, not those of a drawn comparator. Mismatch, the 1.62 V to 1.98 V
supply (which the rectifier does not see) and the rectified offsets of the
gate pseudo-resistors are not in the model. No baseband or RF burst was run
to check the count, and the pump reset switch was modelled as ideal. The
top of the chosen window (a pump swing of about 220 mV) lies between the
kit table's points at 181 mV and 256 mV, where the kit and the law part on
the cold conditions, so the count there rests on that interpolation.
