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
   * - ``fast_source``, the fast branch
     - 7
     - 3.5 nA while ``fast`` is high

All branches share one row in common-centroid order, with a dummy finger
at each end, and the ``vb`` unit and the middle unit of ``fast_source``
share its centre. The pair bank (eight ``pg`` units and one sense unit)
and the boost bank (the ``ng`` diode and eight boost units) are
common-centroid rows of their own, of nfet_01v8 4 µm / 2 µm fingers. The
``ng`` diode and the pair therefore sit in different rows. Their offset
moves the reference current but no ratio between two outputs, and the
Monte Carlo run of section 4 carries it.

The replica is a diode-connected nfet_01v8_lvt of 4 µm by 0.15 µm, the size
of the rectifier's devices, fed by one unit of the bank. Its gate-source
voltage is ``vb``. Because its current follows the reference, the
rectifier's saturation current follows the reference current instead of the
threshold voltage (ribbon-tally architecture, section 4.1). The Rectifier
and timing model, section 7, chose 0.5 nA PTAT for it.

At power-up the rectifier's reset switches join its twenty gate
capacitors, about 3 pF, to ``vb``. The replica's 0.33 nA at ss_cold would
take about 3 ms to charge them, where the detector allows 950 µs. While the
input ``fast`` is high, seven more units of the bank and seven more replica
devices of the same size join ``vb``. The line then carries eight times
the current at the same current density, so it settles at the same level
and charges the gates eight times faster. The seven units' drains meet on
``fast_source``, which an nfet_01v8 switch of 0.42 µm by 1 µm on ``fast``
joins to ``vb``. The seven replica devices are the fingers of one
nfet_01v8_lvt, each 4 µm by 0.15 µm, with their gates on ``vb``, their
sources on vss and their drains on ``fast_sink``, which a second switch of
the same size joins to ``vb``. With ``fast`` low, ``fast_source`` rises to
vdd and the seven units carry nothing, while the fingers' own channels pull
``fast_sink`` to vss and carry only the switch's leakage. When ``fast``
falls, the single replica sets ``vb`` again.

The second switch sits in the fingers' drains, so that with ``fast`` low
no node of the branch is held by leakage alone. With the switch in their
sources, ``fast_sink`` floated, and the operating point of the extracted
cell at -40 °C converged only at a gmin of 1 pS, which moves the reference.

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
   * - ``fast``
     - in
     - fast charge of ``vb``, high while the rectifier's gates charge at power-up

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

4. Results
==========

The bench ``bias`` (``python3 -m ribbon_tally.measure.bias dc``) runs the
extracted cell, R+C extraction by Magic through ``signoff``, at each
corner and at -40 °C, 27 °C and 85 °C and 1.62 V, 1.80 V and 1.98 V. It
holds the three sourced outputs and ``i_boost`` at half the supply, starts
the operating point from a nodeset on the live state, and refuses one
whose reference is under 0.1 nA. After the boost's operating point,
``burst`` falls and ``fast`` rises, and a third operating point gives the
shift of ``vb`` from its standby level and the current of the replica and
the seven fast replicas together. The currents inside the cell (the ``ng``
diode, the pair, the replica, the fast replicas, the injector and the
chain) are read through 0 V sources that the command puts in series with
those devices in a copy of the netlist. Where no operating point
converges, the command runs again at a gmin of 1 pS, and then settles the
cell from a supply ramp (``benches/bias_settle.sp``). On the clean cell
every operating point of the run below converged at the deck's own gmin.
The bench ``bias_powerup`` ramps the supply from 0 V in 10 µs and in 1 ms
and compares the ``ng`` diode's current 1.5 ms after each ramp with the
live operating point.

The figures below come from ``signoff sim signoff/rssi.toml bias --corner
C`` and ``signoff sim signoff/rssi.toml bias_powerup --corner C`` with C
each of tt, ss_cold and ff_hot, at each corner's own temperature and
supply, from the logs under ``build/signoff/rssi.sim.bias/spec/bias/`` and
``build/signoff/rssi.sim.bias_powerup/spec/bias_powerup/``.

.. list-table:: Bias figures on the extracted cell
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Row
   * - reference, ``ng`` diode (nA)
     - 2.010
     - 1.316
     - 2.931
     -
   * - ``i_first`` (nA)
     - 3.973
     - 2.606
     - 5.786
     -
   * - ``i_cs`` and ``i_inv`` (nA)
     - 0.993
     - 0.652
     - 1.447
     -
   * - ``i_boost``, burst high (nA)
     - 18.01
     - 11.51
     - 26.75
     -
   * - ``i_boost``, burst low (nA)
     - 9.2e-5
     - 8.3e-6
     - 3.4e-3
     - at most 0.1
   * - replica current (nA)
     - 0.503
     - 0.329
     - 0.732
     -
   * - ``vb`` (mV)
     - 210.8
     - 367.5
     - 78.8
     -
   * - ``vb`` with ``fast`` high less ``vb`` (mV)
     - 0.008
     - 0.002
     - 0.181
     - -1.45 to 1.45
   * - replica and fast replicas, ``fast`` high (nA)
     - 4.026
     - 2.634
     - 5.874
     - at least 1.2
   * - supply current (nA)
     - 10.45
     - 6.857
     - 15.21
     -
   * - own supply power (nW)
     - 8.08
     - 4.78
     - 12.93
     - at most 14.26
   * - start-up current, live (pA)
     - 0.43
     - 0.009
     - 18.7
     - at most 64
   * - live after the 10 µs ramp (%)
     - 100.07
     - 99.73
     - 99.72
     - 95 to 105
   * - live after the 1 ms ramp (%)
     - 99.97
     - 99.97
     - 100.00
     - 95 to 105
   * - peak injection, 10 µs ramp (µA)
     - 11.5
     - 8.13
     - 14.4
     - at least 0.5

The own supply power is the supply current less the three sourced
outputs, times the supply. The ribbon-tally architecture, section 4.4,
gives the reference core 6.4 nA at ff_hot and the replica 0.5 nA of the
3 nA line at tt, 0.8 nA at ff_hot, so the bias's share is
(6.4 nA + 0.8 nA) × 1.98 V = 14.26 nW, with the bias's own leakage inside
it. Over all 27 conditions of each corner the power is largest at ff_hot,
85 °C and 1.98 V (12.93 nW) and smallest at ss_cold, -40 °C and 1.62 V
(4.78 nW). At tt and 1.80 V the reference rises with temperature from
1.556 nA at -40 °C to 2.440 nA at 85 °C, and ``vb`` falls from 326.9 mV to
114.7 mV, which is the replica cancelling the threshold's drift.

The row ``bias_fast_level`` holds the shift of ``vb`` with ``fast`` high
within the 1.45 mV that the row ``rectifier_powerup_gates`` allows the
rectifier's gates. The row ``bias_fast_current`` asks for 1.2 nA, which
charges 3 pF of gate capacitors to ss_cold's 367.5 mV of ``vb`` in
950 µs. Over the 27 conditions of each corner the shift is largest at
ss_cold, 85 °C and 1.62 V (0.211 mV), and the current is smallest at
ss_cold, -40 °C and 1.62 V (2.634 nA).

The Monte Carlo run draws 40 fixed-seed mismatch samples at tt. The
standard deviation over the mean is 2.55 % for ``i_first`` (3.799 nA to
4.236 nA) and 3.18 % for the replica current (0.485 nA to 0.542 nA),
against a bound of 5 % for each (rows ``bias_first_mismatch`` and
``bias_replica_mismatch``), since the Rectifier and timing model gives no
bound of its own yet. The replica's single unit against the diode's four
sets most of its spread, about 3.4 % by hand from the pfet's threshold
matching over 32 µm² a unit. The runs at ss_cold and ff_hot draw their 40
samples at those corners, and give 2.94 % and 2.19 % for ``i_first`` and
3.57 % and 2.76 % for the replica current.

Under mismatch the shift of ``vb`` with ``fast`` high has a standard
deviation of 4.54 mV over the same samples (-10.6 mV to 10.0 mV), because
the eight replicas and units set ``vb`` at their average, where the single
replica sets it at its own. It is 4.69 mV at ss_cold and 3.94 mV at
ff_hot. The row on the shift judges only the nominal cell. When ``fast``
falls, the gates must follow ``vb`` from the one level to the other
through their reset switches before ``en`` rises.

5. Rectifier with its V_b
=========================

The rectifier bench now takes ``vb`` from the extracted bias at every
corner (Rectifier bench, section 3). The settled slopes of the present
cells (``signoff run signoff/rssi.toml -j 6``) are 337.6 V/s and
31.33 V/s at tt, 235.5 V/s and 21.46 V/s at ss_cold, and 539.2 V/s and
50.39 V/s at ff_hot, at -25 dBm and -35 dBm. Every corner settles at both
powers. The corners spread by 3.48 dB of input at
-25 dBm (``make spread``), inside the 9 dB of trim. With the bias in the
deck, one microsecond of RF costs about 745 CPU seconds at -25 dBm at tt
over runs of 360 cycles,
against 246 s with a bench source, because the bias adds 155 devices to
the 120 of the rectifier.

6. PTAT-open fault
==================

The patch ``tests/faults/ptat_open.patch``, marked as a deliberate test
bug, leaves out the strap from the resistor's head to ``rs`` and ties the
head to a net of its own in the netlist. The sense unit's source then
floats, ``kick`` stays high and the injector runs without end. On the
schematic at ss_cold, -40 °C and 1.62 V the bias then draws 88 nA, and on
the extracted cell at ss_cold, -40 °C and 1.8 V it draws 61 µA, against its
share of 14.26 nW. It is entered as a ``[[fault]]`` against the row
``bias_power``, and ``signoff run signoff/rssi.toml -j 4`` caught it. The
entries against the specification's standby and temperature rows stay in
``signoff/pending`` until those benches exist.

With the fast branch in the cell the fault still fails the row
``bias_power`` (``signoff run signoff/rssi.toml -j 6``, group faults).

7. Not run
==========

The comparator load on the outputs, a power-up run over temperature and
supply other than each corner's own, noise of the outputs, and supply
rejection were not run. The ``ng`` diode and the pair sit in different
rows, so their offset is carried by the Monte Carlo run but not cancelled
by the drawing. The cell measures
10898 µm² by its LVS figure (``signoff run signoff/rssi.toml --only
drc,lvs``), against the 8000 µm² target of the ribbon-tally architecture,
section 4.4, mostly for the 51 µm by 80 µm resistor and the bank of 28
units, 134 µm long. The start-up chain and the kick capacitor sit in a
ring of their own under the bank's right end.
