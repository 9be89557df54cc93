=================
Layout primitives
=================

1. Design
=========

Every primitive of ribbon-tally is drawn with klayout.db by a Python
generator that also writes the SPICE subcircuit of what it drew, with the
kit's device names and sizes. The layout and its schematic therefore come
from one call and cannot drift apart. Layer numbers and rule values live in
``ribbon_tally/technology.py``, each rule named after the SkyWater SKY130
PDK documentation, section "Periphery rules". A generator refuses a size
that the kit does not offer or a device name that it does not know, with a
message that names the parameter and its legal range. No subcircuit of the
project uses ``m=``; parallel devices are repeated instances.

Each primitive is swept over its parameters in the sign-off configuration
``signoff/primitives.toml``. Every swept instance sits in a test cell that
ties its body, and every test cell must be clean in DRC and LVS and is
measured on its extraction by a row of the project's own. Section 10 gives
the sweep and the figures.

2. MOS devices
==============

``mos`` draws nfet_01v8, nfet_01v8_lvt, pfet_01v8 or pfet_01v8_lvt as equal
fingers on one diffusion, with the source columns joined on a metal 1 bus
below and the drain columns on one above. ``series`` draws fingers in
series on one diffusion with a common gate, as in the rectifier's cascode
discharge switch, and ``pseudo_resistor`` draws two fingers in series whose
gates are tied to the diffusion between them. ``reset_pseudo_resistor``
adds a reset switch beside a pseudo-resistor, turned over so that its drain
column is the pseudo-resistor's gate-end column, the two sharing that
diffusion. The switch may be another kind of pFET than the pseudo-resistor.
The rectifier stage uses a pfet_01v8_lvt switch of 0.42 µm by 0.35 µm
beside a pfet_01v8 pseudo-resistor of 0.42 µm by 1 µm. The switch's lvtn
reaches 0.18 µm past its gate and stops short of the pseudo-resistor's
gate, and the shared diffusion grows from 0.29 µm to 0.415 µm between the
two gates, the spacing that lvtn.3b and lvtn.4b set together.
``balanced_pseudo_resistor`` puts a pfet_01v8 pseudo-resistor in parallel
with its mirror image, each half in an n-tap ring of its own whose well is
tied to that half's source end, so that its current is an odd function of
the voltage across it (Rectifier bench, section 6). A finger is 0.42 µm to
100 µm wide and 0.15 µm to 20 µm long, the sizes for which the kit's models
are binned. A pfet_01v8_lvt finger is at least 0.35 µm long, its shortest
bin and its shortest gate in the rules.

3. MIM capacitor
================

``mim`` draws cap_mim_m3_1 from 1 µm to 30 µm a side, with the top plate on
metal 4 through a full via3 array and the bottom plate on metal 3. The
bottom plate reaches 0.7 µm past the top plate on one side to leave room
for vias that keep capm.5 and capm.8.

4. Poly resistor
================

``resistor`` draws res_xhigh_po in one of the kit's five widths, 0.35 µm,
0.69 µm, 1.41 µm, 2.85 µm and 5.73 µm, with a body length of 0.5 µm to
100 µm a segment and 1 to 64 segments. The shortest length is the one that
the kit's device generators in Magic and KLayout allow; the longest length
and the segment count are the project's own bounds. Each segment is one
straight poly body between two contact heads of 2 µm slots, so that no
bent poly is drawn. Segments in series stand side by side and are joined
across their heads on local interconnect. A row of two or more segments
has one dummy segment at each end, shorted along its length on metal 1 and
tied to ``sub``. The cell that places the resistor joins the dummies'
strips to its substrate tap. The subcircuit holds one kit device a segment,
named with its width suffix, for example sky130_fd_pr__res_xhigh_po_0p35,
and one shorted device a dummy.

The hand figure of the resistance follows the kit's model card for the
width-suffixed devices of the combined model library at the nominal corner.
It is 2000 Ω a square over an effective length of l − 0.0592 µm and an
effective width of w − 0.056 µm, less a further 0.0672 times the shortfall
of w under 0.69 µm, plus a head of 188.2/(w_eff + 1.41) Ω at each end of
every segment. For w = 0.35 µm and l = 20 µm this gives 73.54 squares,
147.08 kΩ of body and 112 Ω a head, 147.31 kΩ in all, which a test works by
hand and compares with the kit's model in ngspice. The ports are listed
below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Use
   * - ``r0``, ``r1``
     - metal 1
     - the ends of the series string
   * - ``sub``
     - metal 1 (``sub_left``, ``sub_right`` strips of the dummies)
     - the substrate under the resistor, tied to the cell's p-tap

5. Finger rows
==============

Mirrors and pairs are built on one row generator, ``draw_row``. A row is
one diffusion with vertical fingers, and each contact column carries one
net. Every column rises on metal 2 to its own horizontal metal 3 bus above
or below the row, so that metal 1 stays free for the gate lines. Real
fingers hang from a poly bar above or below the diffusion, contacted above
each finger and brought out on metal 1 to a gate pad at the left end of the
row. The dummy finger at each end of a row is tied through local
interconnect to its outer contact column, whose net is also that of the
next column, so each dummy is a shorted device that carries no current and
that LVS drops.

A unit is two fingers around one drain contact, with a source column on
each side. Units are laid out in common-centroid order, with half of each
branch's units on either side of the row's centre and the branches dealt in
turn so that they interleave. An odd unit goes to the centre.

6. Current mirror
=================

``mirror`` draws a diode-connected reference of ``units`` units and one or
more outputs of ratio times as many units, all of nfet_01v8,
nfet_01v8_lvt or pfet_01v8, in one row of at most 32 units. The reference
and output drains rise to buses above the row, the sources fall to a bus
below, and the gate pad joins the reference bus. A ratio that is not a
whole number of at least 1 is refused. With one reference unit and a ratio
of 4 the order is ``out out ref out out``, and with two reference units and
a ratio of 1 it is ``ref out out ref``. The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Use
   * - ``ref``
     - metal 3
     - reference current in (nMOS) or out (pMOS), and the common gate
   * - ``out``, or ``out1`` to ``outN``
     - metal 3
     - output drains
   * - ``s``
     - metal 3
     - common source
   * - ``b``
     - none in the cell
     - body, tied by the ring of the cell that places the mirror

The mirror copies its reference exactly only when each output's drain sits
at the reference's gate-source voltage. The sweep holds the outputs at
0.9 V, and section 10 shows what that costs each kind.

7. Common-centroid pair
=======================

``pair`` draws a differential pair of nfet_01v8 or pfet_01v8 with an even
number of units a side, from 2 to 16. Two units a side make one row in the
order ABBA. Four or more make two rows, ABBA and BAAB with half the units
a side in each, joined on metal 4 at the ends of the rows. Drain ``da``
rises to a bus above each row and drain ``db`` falls to a bus below it at
the same distance, so that each drain column of either side has the same
strap, the same vias and the same bus width. The common source has its
bus above the ``da`` bus. In two rows the metal 4 joins of ``da`` and
``db`` differ by 0.8 µm of metal 3. The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Use
   * - ``da``, ``db``
     - metal 3
     - drains of sides A and B
   * - ``ga``, ``gb``
     - metal 3
     - gates of sides A and B
   * - ``s``
     - metal 3
     - common source
   * - ``b``
     - none in the cell
     - body, tied by the ring of the cell that places the pair

The kit models mismatch as a threshold shift of each finger, A_VT/√(wl)
times a unit normal draw, from the matching constants of the SkyWater
SKY130 model library. For pfet_01v8, A_VT is 5.856 mV·µm in every bin. For
nfet_01v8 it is 3.356 mV·µm times (0.992 + 0.064/l)(0.965 + 0.245/w)
(0.999 + 0.056/(wl)), because the model scales its whole threshold shift by
that factor, which gives 5.053 mV·µm for a 1 µm by 0.5 µm finger and
3.958 mV·µm for a 2 µm by 1 µm finger. The hand figure of the pair's offset
is √2·A_VT/√(W·L) with W·L the gate area of one side, two fingers a unit.
The kit holds no mismatch of β or of the subthreshold slope, so silicon may
show more offset than these figures. nfet_01v8_lvt has no matching constant
in the project yet.

The offset bench, ``build/benches/pair_offset.sp``, runs each pair at 5 nA
a side in weak inversion, where the comparator runs its pair and where the
threshold term dominates the offset. The drains sit at the rail opposite
the body, gate A at half the supply for nfet_01v8 and at a third of it for
pfet_01v8, and a behavioural source drives gate B from the difference of
the drain currents, limited to 0.2 V from gate A. A second operating point
with 50 pA more into drain A gives the pair's transconductance, and the
balance figure is the current left between the drains over the current
that the offset moves.

8. Guard rings
==============

``guard.py`` draws three rings, each a closed loop of tap, licon, local
interconnect, mcon and metal 1 around an inner box. The p-tap ring ties the
substrate around nMOS devices and resistors. The n-tap ring sits in an
n-well that fills it and is the body of pMOS devices. The n-well ring sits
in an n-well band of 0.84 µm (nwell.1) under the ring alone and guards a
p-tap ring of nMOS devices, as around an island of analog devices.

9. Guard-ring check
===================

R+C extraction cannot see a missing or broken ring, so
``python -m ribbon_tally.checks.guard_ring FILE.gds ...`` reads each top
cell, flattened, and judges every ring in it. ``make check`` runs it on
every cell in ``build/gds``, and it prints one line a cell.

A tap polygon that is not a rectangle is a ring, and it is closed when it
has exactly one hole. Along the ring's centre line, tap, local interconnect
and metal 1 must run without a gap and the implant must cover it. An n-tap
ring must lie in n-well and a p-tap ring outside it. Every point of the
centre line must lie within 400 nm, along x and along y, of a licon over
tap and under local interconnect, and of an mcon under local interconnect
and metal 1. The rows that the ring generator draws leave at most 345 nm at
the corners, and two neighbouring contacts missing leave 425 nm or more.
Every MOS gate and every resistor body must lie inside the hole of a closed
ring, and the innermost ring around a gate must be an n-tap ring for a gate
in n-well and a p-tap ring otherwise. A cell with neither ring nor device,
such as a MIM test cell, passes and says so.

A failing line names the cell, the ring by number, kind and outer box, and
where the loop breaks, for example ``ring 1 (p-tap, ...) breaks in tap at
(168.945, 27.820) um``. The command exits with 1 when a cell fails and with
2 on a file that is missing or cannot be read.

The check does not see a single missing contact in a row, because its gap
leaves the centre line within 275 nm of the neighbours. It judges local
interconnect, metal 1, implant and well only along the centre line, so a
strap narrowed to a sliver passes and enclosures are left to DRC. Two
rings that share a side form one polygon with two holes and are reported as
not one loop. Whether a ring's metal reaches its supply is a matter for
LVS.

10. Sweep and results
=====================

The swept instances are listed below. Every one is clean in DRC and LVS in
``signoff run signoff/primitives.toml``, and every one that holds a ring
passes the guard-ring check in ``make guard-rings``.

.. list-table::
   :header-rows: 1

   * - Primitive
     - Swept instances
   * - MOS
     - nfet_01v8, nfet_01v8_lvt and pfet_01v8, 0.42/0.15 µm and 4/1 µm, 1 and 4 fingers
   * - MIM
     - 2 µm, 6.92 µm and 9.85 µm square, and 9.85 µm by 4.85 µm, the rectifier's gate capacitor
   * - resistor
     - 0.35 µm and 1.41 µm wide, straight (20 µm) and serpentine (4 × 10 µm)
   * - mirror
     - nfet_01v8, pfet_01v8 and nfet_01v8_lvt, 1 µm/2 µm units, 1:1 with two reference units and 1:4 with one, and a pfet_01v8 mirror of outputs 1, 2 and 4
   * - pair
     - nfet_01v8 and pfet_01v8, 1 µm/0.5 µm with 2 units a side and 2 µm/1 µm with 4 units a side
   * - balanced pseudo-resistor
     - pfet_01v8, 0.42 µm/1 µm and 1 µm/2 µm
   * - rings
     - p-tap, n-tap and n-well rings of 5 × 5 µm and 20 × 10 µm inside, each around one 0.42/0.15 µm device

The rows of the project's own are listed below with the worst figure of
``signoff run signoff/primitives.toml`` over the corners at which each is
judged.

.. list-table::
   :header-rows: 1

   * - Rows
     - Figure
     - Limit
     - Worst
   * - MOS, 12 rows, all corners
     - drain current at half the supply on the gate and the supply on the drain against the kit's device
     - ±5 %
     - −0.0024 %
   * - MIM, 4 rows, tt
     - capacitance against 2 fF/µm² times the corrected plate area
     - ±5 %
     - +5.15 % (2 µm, on the pending list)
   * - resistor, 4 rows, tt
     - resistance against the hand figure of section 4
     - ±5 %
     - −0.006 %
   * - mirror, 9 rows, all corners
     - output over reference current at 200 nA against the same fingers on the schematic
     - ±2 %
     - −0.00004 %
   * - pair offset, 4 rows, tt, 40 samples
     - standard deviation of the offset over the hand figure
     - 0.7 to 1.3
     - 0.911 (nfet_01v8, 2/1 µm, 4 units)
   * - pair balance, 4 rows, tt, 40 samples
     - current left between the drains over the current that the offset moves
     - 0.1 % at most
     - 0.00089 %

The resistor's figures at ss_cold and ff_hot read +15.0 % and −15.0 %,
which are the kit's resistor corners, and the rows are judged at tt only.
The mirror's own ratios at tt, with the outputs at 0.9 V, are listed below.
They come from the same run and show the drain-voltage error that section 6
describes, which the rows do not judge.

.. list-table::
   :header-rows: 1

   * - Mirror
     - Ratio at tt
   * - nfet_01v8 1:1, 1:4
     - 1.063, 4.203
   * - pfet_01v8 1:1, 1:4
     - 0.999, 3.996
   * - nfet_01v8_lvt 1:1, 1:4
     - 1.155, 4.507
   * - pfet_01v8 1, 2 and 4
     - 0.999, 1.998, 3.996

The pair offsets over 40 samples at tt are listed below with their hand
figures, from the same run.

.. list-table::
   :header-rows: 1

   * - Pair
     - Hand σ (mV)
     - Measured σ over hand σ
   * - nfet_01v8, 1/0.5 µm, 2 units a side
     - 5.053
     - 1.018
   * - nfet_01v8, 2/1 µm, 4 units a side
     - 1.399
     - 0.911
   * - pfet_01v8, 1/0.5 µm, 2 units a side
     - 5.856
     - 1.106
   * - pfet_01v8, 2/1 µm, 4 units a side
     - 2.070
     - 1.046

A sample standard deviation over 40 samples spreads by about 11 %, so the
±30 % bound holds about 2.7 of that spread. A run of 200 samples (``signoff
sim signoff/primitives.toml pair_offset --samples 200``) gave 1.015, 1.012,
0.994 and 1.049 in the same order. Any change to the order of the devices
in a cell redraws its samples. Two second simulations back the figure. For
one sample of the nfet_01v8 1/0.5 µm pair, its ten kit devices written
directly in a deck in the extracted order gave 4.498943 mV, the same as the
bench, and an open-loop sweep of gate B in 10 µV steps crossed equal
currents at 4.498976 mV. A Monte Carlo of 2000 single fingers, seed 11,
gave a threshold spread of 0.984 to 0.996 of the hand figure for the four
finger sizes, and a test repeats it with 300 fingers.

The planted guard-gap fault cuts 600 nm of tap and metal 1 out of the right
side of every ring that the generator draws. ``signoff run
signoff/primitives.toml`` shows it caught: the guard-ring check exits with
1 and prints "breaks" for every cell that holds a ring.

11. Not run
===========

The resistor widths 0.69 µm, 2.85 µm and 5.73 µm are drawn only in unit
tests, which compare the drawn bodies and slots with the netlist; they have
not been through DRC, LVS or simulation. The pair rows are judged at tt
only, where the kit samples mismatch. No planted fault guards the
resistor, the mirror or the pair beyond LVS and their rows. LVS does not
see the resistor's dummies, since shorted devices are dropped, so only a
unit test counts them. The extraction is C only, so the local interconnect
that joins resistor segments and the metal of the rows carry no resistance
in these figures.
