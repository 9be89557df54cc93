bias operating point bench
* ------------------------------------------------------------------
* bias.sp   bias operating points in standby, boost and fast charge
* ------------------------------------------------------------------
*
* command: python3 -m ribbon_tally.measure.bias dc
*
* The command puts the corner's header and the probed cell ahead of this
* deck. Node xdut.probe_NAME carries, as volts, the amperes through the
* series sources of one group of devices inside the cell.

* The start-up and standby figures are picoamperes, far above abstol. The
* default gmin of 1 pS across each junction adds up to 2 pA a junction and
* moves the reference by 1.7 % at tt, so it is lowered to 10 fS. At 1 fS
* the extracted cell's operating point did not converge at tt, -40 C and
* 1.98 V.
.options abstol=1e-16 reltol=1e-6 vntol=1e-9 gmin=1e-14

* ------------------------------------------------------------------
* Supply and ports
* ------------------------------------------------------------------

* The current outputs feed nfet diodes whose gates sit a few hundred
* millivolts up, and i_boost feeds a node that the comparator holds. Half
* the supply lies inside the compliance of both the pfet outputs and the
* boost switch at every corner, so each is held there.
vvdd     vdd      0   {vdd}
vfirst   i_first  0   {vdd / 2}
vcs      i_cs     0   {vdd / 2}
vinv     i_inv    0   {vdd / 2}
vboost   i_boost  0   {vdd / 2}
vburst   burst    0   0
vfast    fast     0   0

xdut vdd 0 vb i_first i_cs i_inv i_boost burst fast bias

* ------------------------------------------------------------------
* Live state
* ------------------------------------------------------------------

* The zero-current state also solves the core, so the operating point is
* started near the live one, measured on the schematic at tt. The command
* refuses an operating point whose reference is not live.
.nodeset v(xdut.pg)={vdd - 0.66} v(xdut.ng)=0.31 v(xdut.rs)=0.066 v(xdut.kick)=0.067 v(vb)=0.21

* ------------------------------------------------------------------
* Operating points
* ------------------------------------------------------------------

.control
set num_threads=1

* Standby, burst low
op
let iref_na          = v(xdut.probe_iref) * 1e9
let ipair_na         = v(xdut.probe_pair) * 1e9
let i_first_na       = i(vfirst) * 1e9
let i_cs_na          = i(vcs) * 1e9
let i_inv_na         = i(vinv) * 1e9
let boost_standby_na = -i(vboost) * 1e9
let ireplica_na      = v(xdut.probe_replica) * 1e9
let vb_mv            = v(vb) * 1e3
let supply_na        = -i(vvdd) * 1e9
let power_nw         = v(vdd) * (supply_na - i_first_na - i_cs_na - i_inv_na)
let startup_pa       = (v(xdut.probe_injector) + v(xdut.probe_chain)) * 1e12
print iref_na ipair_na i_first_na i_cs_na i_inv_na boost_standby_na ireplica_na vb_mv supply_na power_nw startup_pa
set standby = $curplot

* Boost, burst high
let supply = v(vdd)
alter vburst dc = $&supply
op
let i_boost_na = -i(vboost) * 1e9
print i_boost_na

* Fast branch, burst low and fast high. Each op opens a plot of its own,
* so the shift reads the standby vb_mv from its plot by name.
let supply = v(vdd)
alter vburst dc = 0
alter vfast dc = $&supply
op
let fast_vb_shift_mv = v(vb) * 1e3 - {$standby}.vb_mv
let fast_current_na  = (v(xdut.probe_replica) + v(xdut.probe_fast)) * 1e9
print fast_vb_shift_mv fast_current_na
.endc

.end
