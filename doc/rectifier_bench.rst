===============
Rectifier bench
===============

1. Bench
========

The bench drives the extracted ``rectifier`` (ten ``rectifier_stage`` cells,
R+C extraction by Magic through ``signoff``) at 900 MHz from a 50 Ω source,
holds ``dchg`` at 0 V and takes ``vb`` from a bench source at 0.25 V. The
comparator input network that the ribbon-tally architecture, section 7.1,
puts on ``out`` is not built yet, so the output carries only its own hold
capacitor. Each power starts from the discharged operating point and runs
for 360 RF cycles (400 ns). The time step is capped at a fiftieth of the
RF period, and the tolerances are reltol = 1e-5, abstol = 1e-16 and
chgtol = 1e-18. The decks are ``benches/rectifier.sp`` (-25 dBm and
-35 dBm) and ``benches/rectifier_convergence.sp`` (-25 dBm twice, the second
time with reltol and the maximum step halved).

2. Measurement
==============

The output never ramps at a constant rate. As it rises, the biased devices
also conduct backwards, so the output follows a charging curve whose slope
falls from the first cycle on. The post script
(``ribbon_tally.measure.rectifier``) therefore averages the output over each
whole RF cycle, leaves the first third of the run for the pump nodes to
settle, and fits a + S·(1 − e^(−λt))/λ to the rest. S is the slope at the
start of charging and λ its decay rate. The two halves of the fitted span
must give the same S within 2 %, or the post fails and prints no figure.
The pump-node DC is the mean over the same span of the pump node of stage 1
and of stage 10, each relative to its anode.

The convergence check takes the -25 dBm point at tt and fails when the
slope moves by more than 2 % with reltol and the maximum step halved.

3. Results
==========

The figures below come from ``signoff run signoff/rssi.toml -j 2`` (post
logs under ``build/signoff/rssi/spec/rectifier/``) for the extracted
netlist and from ``signoff sim signoff/rssi.toml rectifier --schematic
--corner C`` for the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Netlist
     - S at -25 dBm (V/s)
     - S at -35 dBm (V/s)
     - λ at -25 dBm (1/µs)
     - Pump DC, stage 1 / 10, -25 dBm (mV)
   * - tt
     - extracted
     - 507.8
     - 47.14
     - 0.051
     - 0.091 / 0.184
   * - tt
     - schematic
     - 926.8
     - 83.67
     - 0.091
     - 0.092 / 0.245
   * - ss_cold
     - extracted
     - no figure
     - no figure
     -
     -
   * - ss_cold
     - schematic
     - 4.79
     - 0.403
     - about 0
     - -0.016 / -0.006
   * - ff_hot
     - extracted
     - no figure
     - no figure
     -
     -

The convergence check gives 0.44 % at tt on the extracted netlist (507.8 V/s
against 510.0 V/s). The extracted runs at ss_cold and ff_hot fail the
settling rule. At ss_cold the two halves give 2.21 V/s and 2.55 V/s at
-25 dBm, so with V_b at 0.25 V the rectifier barely rectifies there, as the
starting measurements of the architecture, section 3, predict. At ff_hot
they give 9688 V/s and 8888 V/s, since with V_b at 0.25 V the devices
conduct so well that the output leaves the single charging curve within
the run. Both corners wait for the bias block, which sets V_b from a
replica of the reference current.

4. Second simulation
====================

The architecture's starting measurement gives +760 V/s at tt, -25 dBm, for
a bare rectifier whose gates sit 0.25 V above their anodes. Under this
bench the same bare circuit (``benches/bare_rectifier.spice``, run by
``make compare-bare``) gives S = 983.6 V/s with λ = 0.101 per µs at -25 dBm
and 88.7 V/s at -35 dBm. The slope of that curve reaches 760 V/s about
2.5 µs after RF starts, so the architecture's figure was read later on the
same curve, not on a different one. Its -35 dBm figure of +77 V/s lies on
the curve about 1.8 µs in.

The schematic of ``rectifier_stage`` gives 5.8 % less than the bare
circuit, because its 100 fF gate capacitors let each gate follow its anode
only in part. The extracted rectifier gives 45 % less than the schematic.
Removing the extracted wiring capacitors restores 883 V/s, while removing
the junction areas of the devices or the wire resistance changes little
(535 V/s and 513 V/s). The gate nodes carry 13.5 fF (gs) and 15.2 fF (gd)
of wiring in the extracted stage, most of it from the long metal 2 tracks
to the gate capacitors. In the stage the rectified current goes as
a²·(k2 − k1), where k2 is the share of the pump swing on the gate of M2 and
k1 the share that reaches the gate of M1 (Rectifier and timing model,
section 2). The small-signal coupling of the extracted stage (k2 = 0.908,
k1 = 0.070, and a pump swing of 0.870 of the EMF against 0.977) predicts a
loss of 37 %, against the 45 % measured (Rectifier and timing model,
section 5). Shorter gate routes and gate capacitors against their devices
are the levers. The diagnostic runs used edited copies of the extracted
netlist and are not in the repository.

5. Cost
=======

The CPU time of one ngspice thread per simulated microsecond is listed
below. Each run also spends 4 s to 5 s loading models and finding its
operating point.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Solver
     - -25 dBm (s/µs)
     - -35 dBm (s/µs)
   * - extracted R+C
     - KLU
     - 385
     - 264
   * - extracted R+C, reltol and step halved
     - KLU
     - 507
     -
   * - extracted R+C
     - default sparse
     - about 1800
     -
   * - schematic
     - KLU
     - 55
     - 45

The extracted figures come from ``signoff sim signoff/rssi.toml rectifier
--corner tt -j 1`` and ``signoff sim signoff/rssi.toml
rectifier_convergence --corner tt -j 1``; the sparse solver figure from a
20 ns run of the same deck without ``.options klu``. The extracted netlist
has 3177 resistors, 2591 of them on vss, and the default solver spends most
of its time factoring that mesh, which is why the decks select KLU. KLU and
the default solver give the same schematic slope within 0.01 %. With
reltol and step halved the slope moves by 0.44 %.

At these rates one microsecond of RF on the extracted rectifier costs about
6.4 CPU minutes, more than six times the 60 s per µs that the design review
of the architecture, finding 7, assumed. The whole ``signoff run`` on
``signoff/rssi.toml`` took 9 min 31 s of wall time with two jobs (17 min
46 s of CPU). CI can afford a few more microseconds of RF in all, so later
benches compose their figures from short ramps and the baseband comparator,
and the direct burst checks belong to ``make bursts``.

6. Not run
==========

The comparator load on ``out``, mismatch samples, powers other than -25 dBm
and -35 dBm, the convergence check at ss_cold and ff_hot, and the extracted
netlist with a corner-dependent V_b were not run.
