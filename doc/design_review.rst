=============
Design review
=============

1. Reading the table
====================

``rssi`` counts the trips of a nanowatt comparator that is AC-coupled to a
threshold-compensated ten-stage Dickson rectifier, so that ln N of a burst
follows the input power in dBm. This record keeps the findings against that
plan in one table. Findings 1 to 10 are those of the Design review of the
architecture, in the same order. Findings 11 to 14 are the four cases of a
second review of the plan. Like the first, that review was made by reading
the plan and the specification, and nothing in it was simulated. Section 3
gives a hand check and a status for each of its cases. Findings 15 and 16
come from the runs of the first vertical slice. Findings 17 to 22 are
findings 15 to 20 of the Design review of the architecture, which it made of
the revised plan by reading, hand calculation and short DC sweeps of
nfet_01v8_lvt. Findings 23 and 24 are findings 21 and 22 of the Design
review of the architecture, from the review of the landed rectifier and
bias.

Each row gives the failing case with its figures, the severity, the fix now
in the plan or the reason there is none, and the test or run that covers the
finding. A finding blocks when a binding row of the specification, or CI
itself, cannot pass honestly without the fix. It degrades when the part still
works but a figure gets worse or a case is judged only outside CI.

The repository holds the first vertical slice. It comprises the layout
primitives (MOS, MIM and p-tap ring), the cells ``rectifier_stage`` and
``rectifier`` through DRC, LVS and extraction, and the rectifier bench of the
ribbon-tally architecture, section 7.1. That bench reports the output slope
at -35 dBm and -25 dBm with V_b from a bench source, the pump-node DC and the
convergence check. Apart from that bench and the measurement of CPU time per
simulated microsecond of the extracted rectifier, every covering test belongs
to a later part, and its row says so.

2. Findings
===========

The findings and their state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 10 28 14 26 18

   * - No.
     - Title
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - The log line bends above -25 dBm
     - At tt from -25 dBm to -5 dBm, the local slope of ln(rate) climbs from
       0.28 to 1.20 per dB in 5 dB steps, and the best single α is 4.5 dB
       off at the ends. At -40 °C an α taken from tt misses by 1.3 dB even
       on the lower half.
     - Blocks the log conformance row.
     - The window moves into the square-law region, roughly -45 dBm to
       -25 dBm, where the model error is about 0.24 dB. The model places it
       at -40, 27 and 85 °C with dead time and the integer count included.
       The rule that the window starts at or above -25 dBm is dropped.
     - The window study of the model (Rectifier and timing model, section 6)
       puts the window at -30 dBm to -10 dBm, 0.77 dB at its worst
       condition. The conformance bench is not built yet.
   * - 2
     - Slow edges cap the count
     - An edge driven by 1.5 nA into 5 fF over 0.9 V takes 3 µs at tt and
       4.7 µs at ss_cold. With charging at least 20 dead times long, N at
       the top of the window is 10 to 16, and the bottom of a 20 dB window
       gets 0.1 toggles.
     - Blocks the log conformance row.
     - The output stage and the ``dchg`` one-shot draw boosted bias only
       while a trip is in progress. The model budgets the dead time together
       with the window.
     - The model asks for 100 ns at tt, longest at slow and cold corners
       and within ±30 % (Rectifier and timing model, section 7). The dead
       time from the comparator bench at three corners comes with the
       comparator bench, not built yet.
   * - 3
     - A continuous count flatters the part
     - At α = ln(10)/10 per dB, the step from N = 1 to N = 2 spans 3 dB,
       which a continuous estimate of N hides.
     - Degrades the log conformance row.
     - The row is judged on the integer count
       1 + floor((1 ms − t1)/t_toggle), and the window sits where N ≥ 8 at
       the slowest corner.
     - The model counts whole toggles, and a unit test checks the count on a
       step boundary and on either side of it. The conformance bench is not
       built yet.
   * - 4
     - A high-pass trim tilts the line
     - With τ ≥ 10 t_charge, moving the high-pass corner shifts ln N by at
       most 0.054 (0.23 dB) at the bottom of the window and 10 to 200 times
       less at the top. The reference current alone spreads the intercept by
       9 dB over the corners.
     - Blocks the one-point trim, and with it the log conformance row.
     - t[4:0] sets the DC level at which the feedback loop holds the first
       stage, which scales V_trip evenly. The bench searches the code at
       each corner and fails when the search ends on an end code.
     - The model's trim search fails on an end code, with a unit test. The
       trim-code sweep and the search of the conformance bench come with the
       comparator and conformance benches, not built yet.
   * - 5
     - The coupling time constant spreads over corners
     - From tt to ff_hot the pseudo-resistance falls 100 to 160 times, so
       S·τ drops to 6 to 10 % of V_trip and the comparator never trips. A
       ramp composed over less than a microsecond shows no droop and passes.
     - Blocks the sensitivity row at ff_hot.
     - The pseudo-resistors take their bias from the reference, so τ tracks.
       The composition solves S·τ·(1 − e^(−t/τ)) = V_trip with τ measured
       per corner, and reports no trip when S·τ < V_trip.
     - The model's unit test with S·τ just under and just over V_trip. τ
       from the comparator bench at three corners comes with the comparator
       bench, not built yet.
   * - 6
     - The standby budget is open at ff_hot
     - K = 8 with 7 MΩ gives 10.8 nA a branch instead of 2 nA. Bias currents
       grow 1.60 times and leakage 100 to 160 times at ff_hot, for 96 nW to
       350 nW in all.
     - Blocks the standby row.
     - The reference runs at 2 nA a branch from about 37 MΩ (5000 µm² of
       resistor). Every budget line is stated at ff_hot with its own hand
       estimate. Static paths use long channels and stacks, and no
       nfet_01v8_lvt sits between the supplies outside the analog stages.
     - The standby bench at ff_hot and 85 °C, compared with the hand
       estimate. It comes with the bias and the standby bench, not built
       yet.
   * - 7
     - Direct checks overrun CI
     - Two direct toggles at the fastest power of each corner need about 42
       dead times each, 400 µs of RF in all. At 60 s of CPU per simulated
       microsecond, 25 minutes on two cores buy about 50 µs.
     - Blocks CI.
     - CI judges composed figures, shares ramp runs between benches and runs
       one direct check at one power at tt. The direct comparison at every
       corner and power moves to ``make bursts``.
     - The rectifier bench measured 362 s of CPU per simulated microsecond
       on the first drawing of the extracted rectifier at tt, -25 dBm, one
       thread, KLU solver, and 190 s on the redrawn one (Rectifier bench,
       section 5), three to six times the 60 s assumed here. The run counts of later benches follow from it. CI's recorded
       run time comes with the spec benches, not built yet.
   * - 8
     - Two planted faults cannot be caught as first planned
     - A switch ten times narrower is 0.042 µm wide, which has no model, so
       the run crashes and no catch is counted. Ten times longer, it still
       empties 200 fF in nanoseconds during a microsecond pulse. An open
       PTAT resistor switches the bias off, so standby falls and passes, and
       benches without a toggle voided their runs.
     - Blocks CI, through the fault catches.
     - The switch fault becomes a tenfold longer channel and stays a listed
       miss if the finished design does not feel it. The start-up injects at
       least 0.5 µA until the core runs, so a reference that cannot run
       fails standby. A bench with no toggle prints a bounded failing
       figure, and DC runs use a nodeset on the live state.
     - The ``[[fault]]`` entries, each added with the part it tests. None is
       built yet.
   * - 9
     - Overload and power-up push the input past the rails
     - A 0 dBm burst, or RF present while the bias starts, drives the
       AC-coupled input beyond the rails. It recovers over several τ, which
       is 60 ms or more at tt.
     - Degrades. No row fails, and the recovery time goes into the
       datasheet.
     - The two situations become cases of ``make bursts``, and the datasheet
       reports the recovery time.
     - The overload and power-up cases of ``make bursts``, not built yet.
   * - 10
     - Pump-node DC above the window
     - The pump-node DC reaches about 18 mV at -15 dBm and 73 mV at -5 dBm,
       which takes part of V_b away from the second device of each stage.
     - Degrades the gate compensation, above the window only.
     - None is needed, because inside the square-law window the pump-node DC
       stays near 2 mV.
     - The rectifier bench of the first vertical slice reports the pump-node
       DC at -35 dBm and -25 dBm. It does not run at -15 dBm or -5 dBm.
   * - 11
     - Rectifier charging is not a ramp at low power
     - At -45 dBm the ten stages reach only about 1.3 mV open-circuit, so
       V_trip = 5 mV is never met and V_trip = 1 mV is met far later than
       the ramp predicts. The bench composes with a straight ramp, and the
       one direct CI check must run at a power fast enough to simulate,
       where the two agree.
     - Blocks the log conformance row, which would pass while the part
       fails.
     - None in the plan yet. The composition must follow the rectifier's
       real charging curve up to V_trip, and the sizing model must use the
       same curve when it places the window and V_trip (section 3.1).
     - The conformance bench and the sizing model, not built yet. The
       rectifier bench of this slice reports the initial slope only.
   * - 12
     - The first stage is too slow for the top of the window
     - At 2 nA a side and a gain of 30 into 10 fF, the first-stage pole has
       a time constant of about 5.4 µs. A ramp due to trip at 1.25 µs trips
       at about 4.2 µs, so N at the top is about 220 instead of 800, about
       5.5 dB low.
     - Blocks the log conformance row at the top of the window.
     - None in the plan yet. The boost covers only the output stage and the
       ``dchg`` generator. The first stage needs more bias while toggling,
       and the sizing model needs its pole (section 3.2).
     - The comparator bench, not built yet.
   * - 13
     - The coupling baseline drifts during a burst
     - The mean of the sawtooth charges the coupling capacitor, so each ramp
       must climb further. With τ = 1.25 ms the real count is about 14 %
       (0.7 dB) under the composed one, and with τ = 5 ms about 0.2 dB.
     - Blocks the supply and temperature rows as judged, since a failing
       part can print a pass. Degrades conformance by up to 0.7 dB.
     - None in the plan yet. The count must be composed over the whole
       burst with the coupling charge carried from toggle to toggle
       (section 3.3).
     - The conformance bench and the supply and temperature benches, not
       built yet.
   * - 14
     - No load is stated for ``out``
     - The port table promises a CMOS pulse at vdd level with no load or
       width, and no bench loads ``out``. An edge boosted to 0.1 µs on 5 fF
       takes about 1 µs on 50 fF, against a 1.25 µs period at the top of
       the window.
     - Blocks the use of ``out`` at the top of the window, while every row
       passes unloaded.
     - None in the plan yet. The port table needs a maximum load and a
       minimum pulse width, and ``out`` needs a buffer outside the discharge
       loop (section 3.4).
     - The comparator bench and every spec bench with that load on ``out``,
       not built yet.
   * - 15
     - Gate wiring weakens the compensation
     - The extracted rectifier charges at 507.8 V/s at tt, -25 dBm, against
       926.8 V/s for its schematic. About 14 fF of wiring on each gate node
       lowers the share k of the anode swing that reaches the gate, and the
       rectified current of a compensated device goes as (k/n − 1/2).
     - Degrades sensitivity and shifts the window down in power.
     - Each gate capacitor sits against the device that it drives, so that
       each gate carries at least 95 % of its anode's swing after
       extraction (ribbon-tally architecture, section 4.1). The redrawn
       stage gives 95.5 % to 96.7 % over the corners, and its extracted
       slope at tt is 19.1 % under the schematic's, against the 15 % it is
       to reach.
     - The row ``rectifier_gate_share`` of the rectifier bench at every
       corner, and the bench on the extracted and the schematic netlist
       (Rectifier bench, sections 3 and 4). The slope gap stays on the
       pending list.
   * - 16
     - Extraction counts the MIM plates twice
     - Magic adds 84 aF/µm² of metal 4 to metal 3 overlap between the two
       plates on top of the kit's MIM model, so the 2 µm sweep plate reads
       5.2 % over the hand figure.
     - Degrades every extracted figure that rests on a MIM by about 4 %.
     - None in the layout. The sweep row of the 2 µm plate stays open as a
       tool item, and a unit test holds the kit's model alone to the hand
       figure.
     - The primitive sweep's MIM rows and the MIM model test.
   * - 17
     - V_trip sits too close to the ladder's limit
     - At -45 dBm the ladder's open-circuit voltage is 1.84 mV, 1.41 mV and
       1.16 mV at ss_cold, tt and ff_hot, so V_trip = 1 mV is 0.54 to 0.86
       of it and bends the bottom point by 1.6 dB to 3.6 dB. The first
       stage's noise puts the six-sigma floor at 1.28 mV, where ff_hot never
       trips at -45 dBm.
     - Blocks the log conformance row.
     - V_trip at the highest trim code stays at or below 0.15 of the
       ladder's open-circuit voltage at the bottom of the window at every
       corner, which puts the bottom near -38 dBm.
     - The window study applies the rule to every candidate, with a unit
       test just inside and just past the ratio, and places the window at
       -30 dBm to -10 dBm (Rectifier and timing model, sections 6 and 7).
       The conformance bench is not built yet.
   * - 18
     - A boost of 20 is too slow at ss_cold
     - The kit's res_xhigh_po puts the bias current at ss_cold at 0.569 of
       tt, so a boost of 20 leaves a pole of 0.48 µs, a third of the 1.25 µs
       period at the top of the window, which alone costs 1.06 dB.
     - Blocks the log conformance row at ss_cold.
     - The boost is sized at ss_cold so that the dead time stays at or below
       a tenth of the shortest toggle period at every corner, with a ratio
       near 100 or a boost that does not fall at cold.
     - The comparator bench's dead time at ss_cold, and the conformance
       bench, neither built yet.
   * - 19
     - Check bounds meet the solver's scatter
     - Converged settings scatter by up to ±5 % on the bare rectifier, so a
       2 % convergence bound or a 3 % comparison bound can pass or fail on
       solver settings alone.
     - Blocks CI.
     - Each comparison's bound is at least twice the scatter that the
       bench's own convergence check measures at the same settings, and at
       most 5 %.
     - The convergence check at the settings of every RF comparison of the
       rectifier bench (Rectifier bench, section 3).
   * - 20
     - A 400 ns run gives no settled slope at the bottom
     - At -45 dBm the slope over 1 µs to 4 µs is 2.3 times that over 4 µs to
       8 µs. A settled run needs about 8 µs, 51 CPU minutes a corner on the
       extracted rectifier.
     - Blocks CI.
     - Each RF run starts from the pump and gate DC levels that the model
       gives for its power and corner, is read over 400 ns, and fails when
       the pump DC still drifts in that span. Settled long runs belong to
       ``make bursts``.
     - The rectifier bench's warm start and drift check (Rectifier bench,
       sections 1 and 2).
   * - 21
     - RF on the gate pseudo-resistors is rectified
     - The gate of each stage's second device swings at about 0.95 of the
       anode's amplitude against ``vb``. A pseudo-resistor whose current is
       not odd in its voltage rectifies that into a DC gate offset near
       (k V_A)²/(4 V_t), 10.2 mV at -25 dBm, which scales the device current
       by 1.29. It builds over about 0.1 ms, so no short RF run and no
       baseband run shows it.
     - Degrades log conformance by about 1 dB at the top of the window,
       unseen by CI.
     - The rectifier bench reports the DC current into each gate, and a
       pseudo-resistor with a symmetric current is preferred, with its
       residual offset shown. The averaged equivalent must carry every
       element that carries RF.
     - The gate-offset study of the rectifier (Rectifier bench, section 6).
       The averaged equivalent of the conformance bench is not built yet.
   * - 22
     - The window needs a dead time of tens of nanoseconds
     - An independent model of the ladder, a device law fitted to DC sweeps
       averaged over the RF cycle, gives a worst-corner error of 0.89 dB at
       a 50 ns dead time, about 1.0 dB from 30 ns to 150 ns, 1.6 dB at
       200 ns and 3.3 dB at 500 ns. A high-pass τ of 1 ms loses 40 % of the
       count at the bottom of the window.
     - Blocks the log conformance row.
     - The boosted comparator detects a trip, fires ``dchg`` and empties the
       rectifier within tens of nanoseconds, held within about ±30 % over
       the corners, and τ is at least 10 ms at every corner.
     - The project's window study confirms the estimate: it asks for 100 ns
       at tt, held between about 85 ns and 120 ns, with τ = 10 ms
       (Rectifier and timing model, section 7). The comparator bench's dead
       time and τ at three corners are not built yet.
   * - 23
     - The gates never reach V_b after power-up
     - From every node at 0 V the gate pseudo-resistors pass only an off
       current while the gates sit below ``vb``, and 1 ms after the supply
       the gates of stage 1 sat at 4.5 mV to 9.9 mV against a ``vb`` of
       79 mV to 367 mV. The rectifier is then close to diode-connected.
     - Blocks the sensitivity row after every power-up.
     - A pfet_01v8_lvt reset switch beside each pseudo-resistor carries the
       gate to ``vb`` while ``en`` is low. The bias's fast branch gives
       ``vb`` eight times its current for 200 µs after the supply, and
       ``en`` rises 950 µs after it.
     - The rectifier power-up bench after supply ramps of 10 µs to 1 ms,
       at every corner and at 1.62 V, -40 °C (Rectifier, section 3).
   * - 24
     - The model understates the corners' spread
     - With V_b from the extracted bias the model's slope at -25 dBm was 9 %
       above the bench at tt, 26 % above it at ss_cold and 4 % below it at
       ff_hot, so it spread the corners by 2.3 dB where the bench measures
       3.46 dB, and a trim sized from it would be too narrow.
     - Blocks the log conformance row through the trim range.
     - The model is held within 10 % of the bench at every locked corner at
       both powers, and the trim range is sized from the benches.
     - The model's comparison at three corners (Rectifier and timing model,
       section 5).

3. Cases of the second review
=============================

The four cases are judged below by closed-form estimates made for this
record. None of them is a simulation. Each estimate states its assumptions,
so that the bench of the part concerned can replace it.

3.1 Rectifier charging at low power
-----------------------------------

A rectifying device in weak inversion, with its gate held at V_b above its
anode, carries I = I_s·exp((V_g − V_s)/(n V_t))·(1 − exp(−V_ds/V_t)). Setting
its mean current to zero under a sinusoid of amplitude V_A gives the
open-circuit voltage V_t·ln[I0(V_A/(n V_t)) / I0(V_A (n − 1)/(n V_t))], where
I0 is the modified Bessel function of order zero. For V_A well below n V_t
this is about V_A²(2 − n)/(4 n V_t), which at n = 1.3 is 0.54 times the
ideal-diode figure V_A²/(4 V_t). V_b scales I_s and so the charging current,
but it drops out of the limit.

The estimate at 27 °C with n = 1.3 is given below. It takes V_A as the
source amplitude V_emf, so the real pump-node amplitude, and with it the
limit, is lower. A stage holds two devices.

.. list-table::
   :header-rows: 1

   * - P (dBm)
     - V_A (mV)
     - per device (mV)
     - per stage (mV)
     - ten stages (mV)
   * - -45
     - 3.56
     - 0.066
     - 0.13
     - 1.3
   * - -35
     - 11.2
     - 0.65
     - 1.3
     - 13
   * - -25
     - 35.6
     - 6.1
     - 12
     - 123

At -45 dBm the ten-stage limit falls to 0.82 mV at n = 1.5 and to 1.1 mV at
85 °C. V_trip = 5 mV is therefore out of reach at the bottom of the window,
and V_trip = 1 mV lies at about three quarters of the limit, against two
fifths in the case. The stretch of the trip time over V_trip/S grows with
that fraction, so the error exceeds the case's 5 dB.

The bend is not confined to the bottom edge. When charging starts, each inner
stage passes on as much current as it receives, so only the last hold
capacitor rises, and it slows as it nears one stage's limit. The stages behind
it follow only as a slow RC ladder. The ramp is straight while the output is
small beside the per-stage figure. With V_trip between 1 mV and 5 mV, that
holds only near -25 dBm and for the low codes. At -35 dBm V_trip is already of
the same size as the per-stage limit. The starting measurements at -45 dBm fit
this reading (ribbon-tally architecture, section 3). There the slope falls
from 15 V/s to 6.6 V/s while the output is still below 0.1 mV, near half the
per-stage limit.

The rectifier bench of the first vertical slice bears this out at higher
power. At tt, -25 dBm, the extracted output already follows
a + S·(1 − e^(−λt))/λ with λ = 0.051 per µs, so its slope falls from the
first cycle on (Rectifier bench, section 3).

**Status.** The case holds for the plan. The fix goes into the conformance
bench, which must compose the trip time from the rectifier's real charging
curve up to V_trip, and into the sizing model of the ribbon-tally
architecture, section 9, which must carry the same curve and keep V_trip
well below one stage's limit when it places the window. The case stays on
the pending list until those parts are built.

3.2 First-stage speed at the top of the window
----------------------------------------------

At 2 nA a side in weak inversion the first-stage pair has gm = I/(n V_t),
about 55 nS at n = 1.4. A gain of 30 into 10 fF gives the output pole a time
constant τ_p of 30 × 10 fF / 55 nS, about 5.4 µs. A single-pole stage answers
an input ramp S·t with an output that follows t − τ_p(1 − e^(−t/τ_p)), so a
ramp that meets V_trip at 1.25 µs trips the stage after about 4.2 µs. With the
0.31 µs dead time added, N at the top is about 220 against 800, or 5.5 dB low.
At the bottom of the window the lag is about τ_p against 125 µs, or 0.2 dB, so
the error bends the line and the one-point trim cannot take it out. A pole of
0.3 µs at the same gain needs gm near 1 µS, about 70 nA in the pair, which is
over 200 nW at ff_hot if it flows all the time. The 10 fF is a low figure for
a node that also carries the next gate and the feedback network.

The composed conformance bench runs the extracted comparator on the ramp, so
it would show this loss rather than hide it. The case is a shortfall of the
circuit, not of the bench. The standby row is judged without RF, so a bias
raised by the first toggle and dropped when toggling stops costs no standby
power. Such a step moves the first stage's operating point, so V_trip must
hold at both bias levels, and the first toggle comes at the low bias.

**Status.** The case holds for the plan. The fix goes into the comparator,
with the first-stage pole added to the sizing model of the ribbon-tally
architecture, section 9. The case stays on the pending list until the
comparator is built.

3.3 Coupling baseline drift in a burst
--------------------------------------

The rectifier output is a sawtooth from zero to the peak that trips the
comparator, and the high-pass moves its baseline b toward the sawtooth's
mean. With straight ramps and a short dead time the peak is V_trip + b and
the mean is half of it, so db/dt = (V_trip − b)/(2τ) and
b = V_trip·(1 − e^(−t/(2τ))). At τ = 1.25 ms, the least the plan allows at
N = 8, b reaches 0.33 V_trip after 1 ms. The toggle rate goes as
1/(V_trip + b), and over a burst of length T the count is
(τ/T)·ln(2 e^(T/(2τ)) − 1) times the composed one. That is 0.856 (0.7 dB)
at τ = 1.25 ms and 0.954 (0.2 dB) at τ = 5 ms.

While each ramp is short beside τ, the loss hardly depends on power, so it
moves the intercept rather than bending the line. The trim code is searched
on composed counts and the row is judged against the datasheet intercept, so
the real part sits up to 0.7 dB off the line. The plan bounds τ only from
below, and a τ that differs between temperatures or supplies puts up to
0.5 dB straight into the shift rows. A real shift of 3.4 dB can then print
as 2.9 dB. The per-ramp formula of finding 5 restarts from the held level at
each ramp, and the one direct CI check covers too few toggles to see the
drift. Only the full bursts of ``make bursts`` would show it.

**Status.** The case holds for the plan. The fix goes into the conformance
bench, which must step through the whole 1 ms burst and carry the coupling
capacitor's charge from toggle to toggle, and the supply and temperature
benches must use the same count. The case stays on the pending list until
the conformance bench is built.

3.4 Load on ``out``
-------------------

Lifting 5 fF through 1.8 V in 0.1 µs takes 90 nA. The same current into
50 fF, a plausible short route to a counter, needs about 1 µs, against a
toggle period of 1.25 µs at the top of the window. Since the trip that drives
``out`` also starts the discharge, either the dead time grows and the top of
the line bends by several dB, or the self-timed ``dchg`` pulse ends the boost
before ``out`` is high and the counter misses the pulse. No bench loads
``out``, so every row passes regardless.

**Status.** The case holds for the plan. The fix goes into the port table of
the ribbon-tally architecture, section 1, as a maximum load and a minimum
pulse width for ``out``. ``out`` is then buffered outside the discharge loop
and the buffer's leakage enters the standby budget at ff_hot. Every bench
applies that load, and only full-level pulses are counted. The case stays on
the pending list until the comparator is built.
