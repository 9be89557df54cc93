bias power-up bench
* ------------------------------------------------------------------
* bias_powerup.sp   bias start-up from a ramped supply
* ------------------------------------------------------------------
*
* command: python3 -m ribbon_tally.measure.bias powerup
*
* The command puts the corner's header and the probed cell ahead of this
* deck. Node xdut.probe_NAME carries, as volts, the amperes through the
* series sources of one group of devices inside the cell.

* Tolerances of the operating-point bench
.options abstol=1e-16 reltol=1e-6 vntol=1e-9 gmin=1e-14

* ------------------------------------------------------------------
* Supply and ports
* ------------------------------------------------------------------

* The supply rises from nil to the corner's vdd over the time ramp and
* then holds. Its dc value serves the reference operating point alone.
.param ramp = 10u
vvdd     vdd      0   dc {vdd} pwl(0 0 {ramp} {vdd})

* Each output follows half the supply, as the operating-point bench holds
* it, so that no drain is driven above a rising source.
efirst   i_first  0   vdd  0  0.5
ecs      i_cs     0   vdd  0  0.5
einv     i_inv    0   vdd  0  0.5
eboost   i_boost  0   vdd  0  0.5
vburst   burst    0   0
vfast    fast     0   0

xdut vdd 0 vb i_first i_cs i_inv i_boost burst fast bias

* ------------------------------------------------------------------
* Reference state
* ------------------------------------------------------------------

* The nodeset serves the reference operating point. A transient starts
* from the supply's value at t = 0, which is nil, and the core's only
* solution there is the dead state, so the ramps start from it. The
* command checks that each run's first point carries no current.
.nodeset v(xdut.pg)={vdd - 0.66} v(xdut.ng)=0.31 v(xdut.rs)=0.066 v(xdut.kick)=0.067 v(vb)=0.21

* ------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* Reference
op
let reference_na = v(xdut.probe_iref) * 1e9
print reference_na

* Ramp over 10 us. The core settles a few hundred microseconds after the
* ramp at ss_cold, so the supply holds for 1.5 ms.
*
* ngspice parses ITL5 and ignores it, so only a breakpoint bounds the
* count of time steps. A run that meets it is halted short of its end,
* and the command then refuses it. reset clears it, so each run sets it.
stop after 20000
save v(xdut.probe_iref) v(xdut.probe_injector)
tran 100n 1.5m 0 2u
let iref     = v(xdut.probe_iref)
let injector = v(xdut.probe_injector)
wrdata bias_powerup_10us.txt iref injector

* Ramp over 1 ms, then 1.5 ms held
alterparam ramp = 1m
reset
stop after 20000
save v(xdut.probe_iref) v(xdut.probe_injector)
tran 100n 2.5m 0 2u
let iref     = v(xdut.probe_iref)
let injector = v(xdut.probe_injector)
wrdata bias_powerup_1ms.txt iref injector
.endc

.end
