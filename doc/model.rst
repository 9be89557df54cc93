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
       conditions, check its cycle average against the kit's own, and
       measure the coupling of the drawn stage and the reference resistor.
   * - ``ladder``
     - The ten drawn stages as a network of averaged devices and capacitors,
       charging from the discharged state.
   * - ``timing``, ``window``, ``study``
     - The comparator seen from the rectifier output, the integer count, the
       one-point trim, the conformance error and the window study.

``make model`` runs the comparison of section 5 and the study of section 6
from the committed device law. It writes ``build/model/compare.txt`` and
``build/model/window.txt``, and regenerates the tables of section 6. It
takes about ten minutes on two cores. ``make model-kit`` refits the device
law (about nine minutes), and ``make model-coupling`` records the coupling of
the extracted rectifier from the ``rectifier_coupling`` bench. Every figure
below comes from one of these three runs.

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

The same run sweeps the diode-connected replica, a 4 µm / 0.15 µm
nfet_01v8_lvt, from 0.05 nA to 20 nA at each condition, and the model reads
V_b from that sweep rather than from the law, whose drain term was fitted
only within 80 mV of the source. It also measures the drawn rectifier's
small-signal coupling at
900 MHz on the schematic, and the ``rectifier_coupling`` bench measures it
on the extracted netlist. The coupling is listed below (tt, 27 °C).

.. list-table:: Coupling of the rectifier stage
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - pump swing over the source EMF
     - 0.977
     - 0.919
   * - gate of M2 over the pump swing, k2
     - 0.982
     - 0.967
   * - gate of M1 over the pump swing, k1
     - 0.013
     - 0.020 (stage 1), 0.036 (stage 10)
   * - hold node capacitance
     - 201.7 fF
     - 217.3 fF
   * - pump node capacitance
     - 204.6 fF
     - 228.7 fF

The extracted figures are those of the redrawn stage, whose gate
capacitors sit against their devices, recorded by ``make model-coupling``.
Before the redraw they were 0.870, 0.908, 0.070, 221.4 fF and 240.5 fF.
The sign-off run of ``signoff/rssi.toml`` prints the first stage's k2 at
every corner as the stretch row ``rectifier_gate_share_ac``, a second
simulation of the gating row ``rectifier_gate_share`` of the rectifier
bench. ``signoff sim signoff/rssi.toml rectifier_coupling --corner C`` gives
96.7 % at tt, 96.9 % at ss_cold and 96.2 % at ff_hot.

As a hand check, the pump share equals the coupling MIM over the pump
node's capacitance, 200 fF / 204.6 fF = 0.978 on the schematic against 0.977
measured, and the hold node's 201.7 fF is the 200 fF hold MIM with the
devices' junctions.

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

The comparator is seen from the rectifier output. Its input high-pass has
τ = 10 ms, the least that the ribbon-tally architecture, section 4.2, allows.
The first trip of a burst comes through the standby pole of the first
stage, 5.5 µs at tt, which scales inversely with the reference current. Every
later cycle charges from the discharged state, trips when the high-passed
output has risen by V_trip, and then loses the dead time. The baseline that
the sawtooth leaves on the coupling capacitor is carried from cycle to
cycle, and N is the integer count of trips that fall in the burst. For a
ramp through the high-pass the charge time is the root of
S·τ·(1 − e^(−t/τ)) = V_trip, and for a constant period the count is
1 + floor((1 ms − t1)/t_toggle), both of which the unit tests check.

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
code 0 or 31 fails. The error of a condition is the largest distance of
ln N from the line over the five powers, divided by α.

A candidate breaks a rule when a count at the bottom is below eight, when
V_trip at code 31 exceeds 0.15 of the ladder's open-circuit voltage at the
bottom at any condition, or when V_trip at code 0 lies below the noise
floor.

5. Comparison with the rectifier bench
======================================

The model was run at the rectifier bench's conditions (V_b = 0.25 V from a
source, no comparator load, 360 RF cycles from the bench's warm start, the
pump nodes at the levels of ``make warm-start`` and the outputs
discharged) and its output was fitted exactly as the bench fits its run,
from cycle 36. The results (``make model``, ``build/model/compare.txt``)
are listed below against the bench figures of the rectifier bench report,
section 3, both with the redrawn stage. Those bench runs used ngspice's
default vntol of 1 µV and 360 cycles. The bench now sets 1 nV, which moved S at tt,
-25 dBm, by 0.5 % with V_b from the bias. That is a tenth of the gaps
listed below, and the comparison was not rerun.

.. list-table:: Initial slope S at tt, model against bench
   :header-rows: 1

   * - Netlist
     - Bench, -25 dBm (V/s)
     - Model, -25 dBm (V/s)
     - Bench, -35 dBm (V/s)
     - Model, -35 dBm (V/s)
     - Bench d(ln S)/dP (1/dB)
     - Model d(ln S)/dP (1/dB)
   * - schematic
     - 1104.5
     - 1210
     - 101.81
     - 110.5
     - 0.2384
     - 0.2393
   * - extracted
     - 893.9
     - 954.9
     - 83.30
     - 87.67
     - 0.2373
     - 0.2388

The model runs 8.5 % to 9.5 % above the schematic bench and 5.2 % to 6.8 %
above the extracted one, and its slope of ln S against power lies within
0.7 % of the bench's on both. A factor of 2 or a swapped sign would show at
once. Both slopes sit near the sinusoid's small-signal ln(10)/10 =
0.2303 per dB, and twice the paper's square-wave A = 0.1151 per dB.

The model predicts from the coupling alone that extraction costs 19.7 % of
the rate at -25 dBm (a²·(k2 − k1)/C falls from 0.954·0.969/201.7 fF to
0.845·0.946/217.3 fF with the stage 1 figures), against the 19.1 % that the
bench measures. Before the redraw the same account gave 37 % against 45 %.

Started cold, the model and the bench both give lower slopes, since the
pump nodes do not settle within a run. The earlier comparison, cold and
with the first drawing, gave 970.8 V/s against 926.8 V/s on the schematic
and 559.0 V/s against 507.8 V/s extracted. At ss_cold the warm-started
schematic bench settles only at -25 dBm (5.69 V/s), so the comparison is
made at tt.

6. Window study
===============

The study (``make model``) evaluates 4714 candidates. They are 20 dB windows with
bottoms from -36 dBm to -26 dBm and 26 dB windows from -38 dBm to -30 dBm,
each over the replica current at tt, V_trip at code 16, the dead time at tt
and the trim ratio per code. Each candidate is judged at all nine
conditions. The best candidate of each window is listed in the tables
below, which ``make model`` writes.

.. include:: model_tables.rst

7. Choice
=========

The window is -30 dBm to -10 dBm. It holds the model's error to 0.77 dB at
its worst condition (ff_cold) with no rule broken, and its neighbours at
-31 dBm and -29 dBm also hold (0.97 dB and 0.88 dB), so the choice does not
rest on one grid point. No window with its bottom at or below -32 dBm holds
1 dB without breaking a rule. Lower down, the ladder's open-circuit voltage
at the bottom is too small for a V_trip that stays both under 0.15 of it at
code 31 and above the noise floor at code 0, and the bottom of the line
bends down. From -28 dBm up, the exponential growth at the top outruns the
dead-time compression. The window therefore lies higher than the -38 dBm
bottom that the ribbon-tally architecture, section 4.2, expected.

The datasheet slope is α = 0.2794 per dB, steeper than the square law,
because the top of the window is past it. The conditions use trim codes 11
to 26, about 1.6 dB of intercept, since the replica bias cancels most of
the reference current's spread. The 32 codes at 1.03 per code span 3.3 dB.

The dead time is the design value that shapes the top. At the chosen design
it must lie between about 85 ns and 120 ns at tt (0.77 dB at 100 ns,
1.12 dB at 75 ns and 1.32 dB at 150 ns). The study spreads it by ±30 % over
the conditions with the slow and cold ones slowest, as a delay set by the
bias current is. The same design with the spread reversed fails at ss_cold,
so the comparator's dead time must keep that order. The chosen design under
this and the other assumptions of the model is listed in the last tables of
section 6.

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
     - a cascode of two nfet_01v8 0.42 µm / 0.15 µm from each pump node to
       vss on ``dchg``, like the discharge switch
   * - replica and V_b
     - nfet_01v8_lvt 4 µm / 0.15 µm, diode-connected, 0.5 nA at tt (PTAT),
       V_b = 0.211 V at tt, 0.368 V at ss_cold and 0.078 V at ff_hot
   * - V_trip at code 16, at the rectifier output
     - 2.5 mV (2.38 mV at the first stage)
   * - trim
     - 32 codes, V_trip times 1.03 per code, 1.56 mV to 3.89 mV
   * - dead time at tt
     - 100 ns, longest at slow and cold corners, within ±30 %
   * - input high-pass τ
     - 10 ms or more at every corner
   * - comparator coupling network on ``out``
     - 48 fF, passing 0.95 of the output

Time to the first toggle at -25 dBm is 14 µs to 17 µs at every condition,
far inside the 1000 µs of the sensitivity row. At -38 dBm it is 925 µs at tt
and 1421 µs at ff_hot, so the stretch sensitivity row at -38 dBm holds at
tt by 8 % and would fail at tt_hot, ff and ff_hot.

8. Findings
===========

The runs above give five findings for the plan.

Charge left on the pump nodes shortens the next cycle. Without a pump
reset, the eighth cycle charges in 0.65 to 0.82 of the first cycle's time,
and the ratio moves by up to 0.16 across the window (the last table of
section 6). Where the charge time dominates the period, that would bend
ln N by up to 0.8 dB, which no trim removes. The model assumes the pump
reset of the starting sizing, which the ribbon-tally architecture,
section 4.1, keeps for this case. The stage has no such switch yet.

The redrawn stage's coupling is nearly enough. With the extracted coupling
of section 3 the chosen design's error is 1.01 dB at ff_cold, with trim
codes 11 to 26 and no rule broken. With the first drawing's coupling it was
1.09 dB, and the lowest trip code fell below the noise floor. The gate
share now exceeds 0.95, and the rest of the gap comes from the extracted
pump swing, 0.919 of the EMF against 0.977 on the schematic.

The dead time must be longest at the slow and cold corners. Reversed, the
chosen design gives 1.64 dB at ss_cold.

ngspice leaves out the resistor's temperature drift. With the drift of the
kit's model card the chosen design still holds (0.88 dB at ff_hot), but its
trim codes spread from 7 to 29, about 2.3 dB, two codes from the end. The
benches will not see this, since they run ngspice, so the trim range keeps
that margin. The conditions then spread far less than the 9 dB that the
architecture budgets, because the replica bias removes the threshold and
the PTAT reference nearly cancels the 1/V_t² of the square law.

The 26 dB stretch row is out of reach in the model. Its best window
(-34 dBm to -8 dBm) gives 1.04 dB with rules broken, against the row's
0.5 dB.

9. Not run
==========

The model uses the schematic coupling for the study. The dead-time spread,
the standby pole, τ, the noise floor and the comparator's coupling network
are the plan's values, not those of a drawn comparator. The MIM's cap
corners, mismatch, the 1.62 V to 1.98 V supply (which the rectifier does not
see) and the rectified offsets of the gate pseudo-resistors are not in the
model. No baseband or RF burst was run to check the count, and the pump
reset switch was modelled as ideal. The top of the chosen window (a pump
swing of 195 mV) lies between the kit table's points at 181 mV and 256 mV,
where the kit and the law part on the cold conditions, so the count there
rests on that interpolation.
