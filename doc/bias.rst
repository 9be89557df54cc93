====
Bias
====

1. Design
=========

The cell ``bias`` is a constant-gm reference whose pair runs in weak
inversion. A pfet_01v8 bank on the gate line ``pg`` mirrors one branch into
the other. The ``ng`` branch ends in an nfet_01v8 diode of one unit, and the
``pg`` branch in eight such units whose sources meet the res_xhigh_po
serpentine on ``rs``. The loop settles where the eight units carry the same
current as the diode, so the voltage across the resistor is
η·V_t·ln(8) and the branch current is

    I = η·V_t·ln(K) / R,    K = 8.

The resistor is 60 segments of 0.35 µm by 75 µm, 33.2 MΩ by the hand
figure of the Layout primitives document, section 4. The current is
proportional to absolute temperature apart from the resistor's own
coefficient, and 2.0 nA a branch at tt.

The same bank delivers the comparator's standby currents from its
unit fingers, 0.5 nA a unit at tt. Its branches are listed below.

.. list-table:: pMOS bank branches, pfet_01v8 8 µm / 2 µm fingers, two a unit
   :header-rows: 1

   * - Branch
     - Units
     - Current at tt
   * - ``pg``, the diode
     - 4
     - 2 nA
   * - ``ng``, into the nMOS diode
     - 4
     - 2 nA
   * - ``i_first``, comparator first stage
     - 8
     - 4 nA
   * - ``i_cs``, common-source stage
     - 2
     - 1 nA
   * - ``i_inv``, inverter
     - 2
     - 1 nA
   * - ``vb``, the replica
     - 1
     - 0.5 nA

All branches share one row in common-centroid order, with a dummy finger
at each end. The pair bank (eight ``pg`` units and one sense unit) and the
boost bank (the ``ng`` diode and eight boost units) are common-centroid
rows of their own, of nfet_01v8 4 µm / 2 µm fingers. The ``ng`` diode and
the pair therefore sit in different rows. Their offset moves the reference
current but no ratio between two outputs, and the Monte Carlo run of
section 4 carries it.

The replica is a diode-connected nfet_01v8_lvt of 4 µm by 0.15 µm, the size
of the rectifier's devices, fed by one unit of the bank. Its gate-source
voltage is ``vb``. Because its current follows the reference, the
rectifier's saturation current follows the reference current instead of the
threshold voltage (ribbon-tally architecture, section 4.1). The Rectifier
and timing model, section 7, chose 0.5 nA PTAT for it.

The comparator's burst boost takes its reference from a branch that only
the burst flag enables. Eight units mirror the ``ng`` diode, about 16 nA at
tt, into an nfet_01v8 switch whose gate is ``burst`` and whose drain is the
port ``i_boost``. With ``burst`` low the branch carries only the switch's
leakage, so the boost costs standby nothing, while a high-ratio output
that the comparator gated would draw its current through the bias whenever
the comparator's gate leaked or its switch sat at the wrong level. The
comparator multiplies the reference in its own boost mirrors to the
microamperes that the ribbon-tally architecture, section 4.2, expects, and
since the branch runs from the PTAT core, the boost falls to about 0.6 of
tt at ss_cold, where the comparator must be sized.

The start-up injects into ``pg`` through an nfet_01v8 of 0.42 µm by 2 µm
whose gate is ``kick``. Five diode-connected pfet_01v8 of 0.42 µm by 4 µm
hold ``kick`` near vdd while the core is dead, and a 53 fF MIM from ``kick``
to vdd lifts it with the supply at power-up. Once the core runs, a sense
unit of the pair bank, whose source is on ``rs`` like the pair's, pulls
``kick`` down to ``rs``, and the injector's gate sits some 66 mV above its
source. The sense unit conducts only while current flows in the resistor.
With the resistor open, the injector stays on and the bias draws
microamperes, which the PTAT-open fault of section 6 shows.

2. Ports
========

The ports are listed below. The three pMOS outputs source current from vdd
into the comparator, and ``i_boost`` sinks it.

.. list-table:: Ports of ``bias``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``
     - supply
     - 1.62 V to 1.98 V
   * - ``vss``
     - supply
     - ground and substrate
   * - ``vb``
     - out
     - gate-source voltage of the replica, the rectifier's ``vb`` line
   * - ``i_first``
     - out, sources
     - comparator first stage, 4 nA at tt
   * - ``i_cs``
     - out, sources
     - common-source stage, 1 nA at tt
   * - ``i_inv``
     - out, sources
     - inverter, 1 nA at tt
   * - ``i_boost``
     - out, sinks
     - reference for the comparator's burst boost, about 16 nA at tt while ``burst`` is high
   * - ``burst``
     - in
     - burst flag, high during a burst

3. Hand calculation
===================

At tt and 27 °C, V_t is 25.85 mV and ln(8) is 2.079. The hand figure of
the resistor is 33.18 MΩ, which a separate operating point on the same 60
segments gives within 0.1 %. The sense unit carries only the chain's
picoamperes in the live state, since ``kick`` sits less than a millivolt
above ``rs``, so the resistor carries the pair's current alone. With the
weak-inversion slope factor η = 1.3, the hand figure is

    I = 1.3 × 25.85 mV × 2.079 / 33.18 MΩ = 2.11 nA,

against 2.01 nA simulated on the schematic, 5 % apart. The slope factor
read from the ``ng`` diode as I/(g_m·V_t) is 1.48 and gives 2.39 nA, 19 %
high. The drop across the resistor is 65.9 mV, which is η·V_t·ln(8) with
η = 1.23. The pair's body sits on vss while its sources sit on ``rs``, and
its drains sit at ``pg``, 0.8 V above the diode's, so body effect and
drain-induced barrier lowering both shrink the pair's share of the
slope. The unit test ``test_reference_against_the_weak_inversion_law``
holds the simulated current between V_t·ln(8)/R and the figure with the
diode's η, and the pair's probed current equal to v(rs)/R within 0.5 %.
